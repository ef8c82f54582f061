* Behavioural comparator with the ports of tsd_comp
*
* TSD is high while VNTC stands below VREF plus the offset. The decision
* passes through two delay lines, and TSD follows their minimum (join = 0)
* or maximum (join = 1): the minimum delays the rising edge by the longer
* line and the falling edge by the shorter, the maximum the other way round.
* Each output stands a given drop from its rail in either state.

.subckt tsd_comp VDD VSS IB VREF VNTC TSD EN offset=0 short=3u long=6u join=0 tsd_high=0 tsd_low=0 en_high=0 en_low=0

* IB pin, a 100 kohm load from VDD
Rib VDD IB 100k

* Decision, 1 while hot
Bhot hot VSS V = 0.5 - 0.5*tanh(1e6*(v(VNTC) - v(VREF) - {offset}))

* Two matched delay lines
Tshort hot VSS ds VSS Z0=50 TD={short}
Rshort ds VSS 50
Tlong hot VSS dl VSS Z0=50 TD={long}
Rlong dl VSS 50
Bstate state VSS V = {join} > 0.5 ? max(v(ds), v(dl)) : min(v(ds), v(dl))

* Outputs a drop from their rails
Btsd TSD VSS V = v(state)*(v(VDD) - {tsd_high}) + (1 - v(state))*{tsd_low}
Ben EN VSS V = v(state)*(v(VDD) - {en_high}) + (1 - v(state))*{en_low}
.ends tsd_comp
