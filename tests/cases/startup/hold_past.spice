* expect: fail, the hold's delay of 75.8 us ends it 50.75 us after the ramp as the bench reads it, past the 50 us allowed
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop delay=75.8u
.ends tsd_monitor
