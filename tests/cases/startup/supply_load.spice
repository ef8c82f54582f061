* expect: fail, a 10 kohm load on VDD draws 350 uA at 3.5 V
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD startup_loop
Rload VDD VSS 10k
.ends tsd_monitor
