* small cell for the restc transform; XRA and XRB use sky130_fd_pr__res_xhigh_po_0p69

.subckt small VDD VSS A B
XM1 A B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
XRA_0 VDD RA_n1 VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRA_1 RA_n1 B VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
XRB_0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.98
XRC_0 A VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
R9 B VSS 1meg
.ends small
