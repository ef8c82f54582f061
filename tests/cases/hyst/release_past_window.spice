* expect: no release of CODE 00, which releases at 129.9 C, just past the window's 130 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en width0=35.1
.ends tsd_monitor
