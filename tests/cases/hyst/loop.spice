* Behavioural monitor loop with the ports of tsd_monitor
*
* V_NTC falls 1.76 mV/K like the sensor's PNP. The reference of each code is
* the V_NTC of its trip temperature plus a share of the VBG pin's move from
* 1.2 V, and it rises by the width times 1.76 mV/K while EN is high. The
* comparator is a tanh of high gain that drives TSD and, through a driver of
* its own that draws from VDD, EN, so a bench source on EN breaks the loop. hyst_loop_en brings
* EN, VNTC and VREF out as ports, so that a monitor built on it has them as
* inner nets, and hyst_loop keeps the ports of tsd_monitor alone. With
* en_reaches=0 the step follows TSD instead of EN, so forcing EN does nothing.

.subckt hyst_loop_en VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF share=0.39 gain=1e5 trip0=165 trip1=175 trip2=185 width0=15 width1=15 width2=15 en_reaches=1

* PNP-like sensor
Bntc VNTC VSS V = 0.47 - 1.76e-3*(temper-175)

* IB pin, a 1 Mohm load from VDD
Rib VDD IB 1meg

* CODE decoder, 11 repeats 10
Bsel sel VSS V = v(CODE1) > v(VDD)/2 ? 2 : (v(CODE0) > v(VDD)/2 ? 1 : 0)

* Reference from the VBG pin and hysteresis step of the selected code
Bref ref VSS V = 0.47 - 1.76e-3*((v(sel) < 0.5 ? {trip0} : (v(sel) < 1.5 ? {trip1} : {trip2})) - 175) + {share}*(v(VBG) - 1.2)
Bstep step VSS V = 1.76e-3*(v(sel) < 0.5 ? {width0} : (v(sel) < 1.5 ? {width1} : {width2}))
Bvref VREF VSS V = v(ref) + v(step)*({en_reaches}*v(EN) + (1 - {en_reaches})*v(TSD))/v(VDD)

* Comparator driving TSD, and EN through 10 kohm pulled up from VDD or down to VSS as an inverter's output
Bcmp out VSS V = v(VDD)*(0.5 + 0.5*tanh({gain}*(v(VREF) - v(VNTC))))
Rout out TSD 10k
Cout TSD VSS 1p
Benup VDD EN I = max(v(out) - v(EN), 0)/10k
Bendown EN VSS I = max(v(EN) - v(out), 0)/10k
Cen EN VSS 1p
.ends hyst_loop_en

.subckt hyst_loop VDD VSS VBG IB CODE0 CODE1 TSD share=0.39 gain=1e5 trip0=165 trip1=175 trip2=185 width0=15 width1=15 width2=15
Xinner VDD VSS VBG IB CODE0 CODE1 TSD EN VNTC VREF hyst_loop_en share={share} gain={gain} trip0={trip0} trip1={trip1} trip2={trip2} width0={width0} width1={width1} width2={width2}
.ends hyst_loop
