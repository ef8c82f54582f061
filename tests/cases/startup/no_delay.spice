* expect: fail, the hold has no delay, so it ends before VBG has settled
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop delay=10n
.ends tsd_monitor
