* expect: pass, iq_max about 18 uA with the declared TC at tt
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF restc_monitor
.ends tsd_monitor
