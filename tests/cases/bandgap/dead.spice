* expect: fail, a bandgap whose start-up never fires: VBG and IB stay at zero
.subckt tsd_bandgap VDD VSS VBG IB
Xcore VDD VSS VBG IB bandgap_model start=0
.ends tsd_bandgap
