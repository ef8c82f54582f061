* expect: fail, a comparator gain of 20 per volt leaves TSD between the rails over tens of degrees
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en gain=20
.ends tsd_monitor
