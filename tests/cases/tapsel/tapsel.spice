* Behavioural tap selector with the ports of tsd_tapsel
*
* VREF copies the tap that CODE selects, plus an error, and draws no
* current from the taps.

.subckt tsd_tapsel VDD VSS CODE0 CODE1 TAP0 TAP1 TAP2 VREF error=0
Bref VREF VSS V = (v(CODE1) > v(VDD)/2 ? v(TAP2) : (v(CODE0) > v(VDD)/2 ? v(TAP1) : v(TAP0))) + {error}
.ends tsd_tapsel
