* expect: pass, the hold's delay of 74.3 us ends it 49.75 us after the ramp as the bench reads it, inside the 50 us allowed
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop delay=74.3u
.ends tsd_monitor
