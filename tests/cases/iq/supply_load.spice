* expect: fail, a 10 kohm load on VDD draws 550 uA at 5.5 V
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor
Rload VDD VSS 10k
.ends tsd_monitor
