* expect: CODE 10 trips at 204.9 C, just inside the window's 205 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en trip2=204.9
.ends tsd_monitor
