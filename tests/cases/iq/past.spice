* expect: fail, iq_max 25.06 uA, just past the limit of 25 uA
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor bias=14.72u
.ends tsd_monitor
