* expect: trip errors +2, -1, +3 C and widths 14.5, 15, 15.8 C
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en trip0=167 trip1=174 trip2=188 width0=14.5 width1=15 width2=15.8
.ends tsd_monitor
