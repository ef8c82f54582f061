* Ideal comparator and tap selector around the real sensor, ladder and peaking source
*
* The comparator is a tanh of high gain that draws IB from its IB pin through
* a 1 Mohm load, and drives TSD and EN together. The tap selector buffers the
* selected tap without loading the ladder.

.subckt tsd_comp VDD VSS IB VREF VNTC TSD EN gain=1e5
Rib VDD IB 1meg
Bcmp out VSS V = v(VDD)*(0.5 + 0.5*tanh({gain}*(v(VREF) - v(VNTC))))
Rout out TSD 10k
Cout TSD VSS 1p
Ben EN VSS V = v(TSD)
.ends tsd_comp

.subckt tsd_tapsel VDD VSS CODE0 CODE1 TAP0 TAP1 TAP2 VREF
Bsel VREF VSS V = v(CODE1) > v(VDD)/2 ? v(TAP2) : (v(CODE0) > v(VDD)/2 ? v(TAP1) : v(TAP0))
.ends tsd_tapsel
