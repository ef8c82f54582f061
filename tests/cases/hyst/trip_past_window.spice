* expect: no trip of CODE 10, which trips at 205.1 C, just past the window's 205 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en trip2=205.1
.ends tsd_monitor
