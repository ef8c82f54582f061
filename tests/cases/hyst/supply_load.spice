* expect: fail, a 10 kohm load on VDD draws 450 uA at 4.5 V
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD hyst_loop
Rload VDD VSS 10k
.ends tsd_monitor
