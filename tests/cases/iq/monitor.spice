* expect: pass, iq_max 15.75 uA, held tripped at 205 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor
.ends tsd_monitor
