* expect: pass, a 4.6 kohm load on VDD draws 0.978 mA at 4.5 V, just inside the 1 mA that a point may draw
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en
Rload VDD VSS 4.6k
.ends tsd_monitor
