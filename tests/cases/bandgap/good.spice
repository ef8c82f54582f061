* expect: pass, VBG 1.2 V and IB 1 uA at 175 C within 20 us of the supply
.subckt tsd_bandgap VDD VSS VBG IB
Xcore VDD VSS VBG IB bandgap_model
.ends tsd_bandgap
