* deck for the restc rewrite
* Kit resistors in the monitor, the bandgap and the bench; the names in these comments do not count:
* XRX a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=40

.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD
XRL_0 VBG RL_n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_1 RL_n1 RL_n2 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRL_2 RL_n2 TAP VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XR4_0 TAP VSS VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.98
XM1 TSD TAP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
.ends tsd_monitor

.subckt tsd_bandgap VDD VSS VBG IB
XRP_0 VBG P VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
XRP_1 P VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
Vbg VBG VSS 1.2
Iib IB VSS 1u
.ends tsd_bandgap

Vdd vdd 0 5.5
Xdut vdd 0 vbg ib 0 0 tsd tsd_monitor
Xbandgap vdd 0 vbg ib tsd_bandgap
Xreference ref 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=40
Vref ref 0 1
.control
op
.endc
.end
