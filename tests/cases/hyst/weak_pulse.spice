* expect: fail, the 500 mV pulse moves the reference by 15 mV against a 26.4 mV step
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD hyst_loop share=0.03
.ends tsd_monitor
