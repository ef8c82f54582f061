* expect: fail, a comparator gain of 20 per volt leaves the loop monostable and TSD between the rails
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD hyst_loop gain=20
.ends tsd_monitor
