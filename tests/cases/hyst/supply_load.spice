* expect: fail, a 4.4 kohm load on VDD draws 1.023 mA at 4.5 V, just past the 1 mA that a point may draw
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en
Rload VDD VSS 4.4k
.ends tsd_monitor
