* Behavioural monitor for the restc study: the iq bench's monitor with its ladder drawn from 16 kit units
*
* Needs hyst_loop_en from tests/cases/hyst/loop.spice, and brings out its EN,
* VNTC and VREF for the hyst bench. Each unit is about
* 126 kohm on tt, so the ladder draws about 0.6 uA from 1.2 V.

.subckt restc_monitor VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF bias=6u
Xloop VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en
XRL_0 VBG RL_n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_1 RL_n1 RL_n2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_2 RL_n2 RL_n3 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_3 RL_n3 RL_n4 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_4 RL_n4 RL_n5 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_5 RL_n5 RL_n6 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_6 RL_n6 RL_n7 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_7 RL_n7 RL_n8 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_8 RL_n8 RL_n9 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_9 RL_n9 RL_n10 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_10 RL_n10 RL_n11 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_11 RL_n11 RL_n12 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_12 RL_n12 RL_n13 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_13 RL_n13 RL_n14 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_14 RL_n14 RL_n15 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_15 RL_n15 VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
Bbias VDD VSS I = ({bias} + 2.5u*v(TSD)/max(v(VDD), 0.1))*(temper + 273.15)/448.15
.ends restc_monitor
