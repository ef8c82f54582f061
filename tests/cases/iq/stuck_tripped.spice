* expect: fail, the CODE 00 reference sits at the V_NTC of -100 C, so TSD never leaves the tripped state
.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
Xmodel VDD VSS VBG IB CODE0 CODE1 TSD iq_monitor trip0=-100
.ends tsd_monitor
