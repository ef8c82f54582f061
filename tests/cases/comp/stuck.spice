* Behavioural comparator whose TSD never leaves VDD, with the ports of tsd_comp

.subckt tsd_comp VDD VSS IB VREF VNTC TSD EN
Rib VDD IB 100k
Btsd TSD VSS V = v(VDD)
Ben EN VSS V = v(VDD)
.ends tsd_comp
