* expect: pass, TSD held high for about 12 us after the ramp, then the comparator's decision
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop
.ends tsd_monitor
