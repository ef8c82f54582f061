* expect: CODE 00 releases at 130.1 C, just inside the window's 130 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en width0=34.9
.ends tsd_monitor
