* expect: pass, iq_max 19.4 uA held tripped at -40 C, where the bias current of 2 uA at 175 C rises as T^-3
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor bias=2u power=-3
.ends tsd_monitor
