* Behavioural monitor with a supply current, for the iq bench
*
* The hysteresis loop of tests/cases/hyst/loop.spice, whose IB pin draws IB
* from VDD, with a ladder of 2 Mohm on the VBG pin and a PTAT bias current
* from VDD of `bias` at 175 C, plus `peak` while TSD is high. `power`
* raises the bias current's ratio to its 175 C value to that power, so a
* negative one makes the coldest point the worst.

.subckt iq_monitor VDD VSS VBG IB CODE0 CODE1 TSD bias=6u peak=2.5u share=0.39 trip0=165 power=1
Xloop VDD VSS VBG IB CODE0 CODE1 TSD hyst_loop share={share} trip0={trip0}
Rladder VBG VSS 2meg
Bbias VDD VSS I = {bias}*pwr((temper + 273.15)/448.15, {power}) + {peak}*v(TSD)/max(v(VDD), 0.1)*(temper + 273.15)/448.15
.ends iq_monitor
