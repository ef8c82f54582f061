* Behavioural bandgap for the restc study: the model of tests/cases/bandgap/model.spice with a PTAT branch set by a kit unit
*
* The branch puts a PTAT voltage of 126.17 mV at 175 C across one unit of
* about 126 kohm on tt and draws the current from VDD, as the core's PTAT
* current follows its resistor.

.subckt tsd_bandgap VDD VSS VBG IB
Xcore VDD VSS VBG IB bandgap_model
Bptat ptat VSS V = 0.12617*(temper + 273.15)/448.15
XRB_0 ptat rb VSS sky130_fd_pr__res_xhigh_po_0p69 l=40
Vrb rb VSS 0
Fbranch VDD VSS Vrb 1
.ends tsd_bandgap
