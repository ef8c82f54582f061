* expect: fail, forcing EN does not reach the step, which follows TSD, so VREF does not move
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en en_reaches=0
.ends tsd_monitor
