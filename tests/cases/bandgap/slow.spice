* expect: fail, the core settles with a time constant of 20 us, so VBG still moves when the hold ends
.subckt tsd_bandgap VDD VSS VBG IB
Xcore VDD VSS VBG IB bandgap_model tau=20u
.ends tsd_bandgap
