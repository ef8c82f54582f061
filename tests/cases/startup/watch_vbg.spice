* expect: fail, the hold also waits for 1 V at the VBG pin, so it lasts while VBG is held low
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop watch_vbg=1
.ends tsd_monitor
