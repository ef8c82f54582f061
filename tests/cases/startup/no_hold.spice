* expect: fail, the hold does nothing, so TSD follows the comparator from the start
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop hold=0
.ends tsd_monitor
