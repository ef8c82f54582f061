* expect: fail, the 1.5 V pulse moves the reference by 45 mV, short of tripping at -40 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor share=0.03
.ends tsd_monitor
