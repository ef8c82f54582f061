* expect: pass, iq_max 24.95 uA, just inside the limit of 25 uA
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor bias=14.62u
.ends tsd_monitor
