* expect: iq_max about 24.0 uA with flat resistors, which passes, and about 25.3 uA with the declared TC at tt, which fails
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF restc_monitor bias=12.74u
.ends tsd_monitor
