* Behavioural monitor loop with the ports of tsd_monitor
*
* V_NTC falls 1.76 mV/K like the sensor's PNP. The reference of each code is
* the V_NTC of its trip temperature plus a share of the VBG pin's move from
* 1.2 V, and it rises by the width times 1.76 mV/K while TSD is high. The
* comparator is a tanh of high gain whose output feeds that step back, so the
* loop holds either state inside the band. Its finite gain narrows the width
* by about 0.05 C at 1e5 per volt.

.subckt hyst_loop VDD VSS VBG IB CODE0 CODE1 TSD share=0.39 gain=1e5 trip0=165 trip1=175 trip2=185 width0=15 width1=15 width2=15

* PNP-like sensor
Bntc ntc VSS V = 0.47 - 1.76e-3*(temper-175)

* IB pin, a 1 Mohm load from VDD
Rib VDD IB 1meg

* CODE decoder, 11 repeats 10
Bsel sel VSS V = v(CODE1) > v(VDD)/2 ? 2 : (v(CODE0) > v(VDD)/2 ? 1 : 0)

* Reference from the VBG pin and hysteresis step of the selected code
Bref ref VSS V = 0.47 - 1.76e-3*((v(sel) < 0.5 ? {trip0} : (v(sel) < 1.5 ? {trip1} : {trip2})) - 175) + {share}*(v(VBG) - 1.2)
Bstep step VSS V = 1.76e-3*(v(sel) < 0.5 ? {width0} : (v(sel) < 1.5 ? {width1} : {width2}))

* Comparator with the step fed back from TSD
Bcmp out VSS V = v(VDD)*(0.5 + 0.5*tanh({gain}*(v(ref) + v(step)*v(TSD)/v(VDD) - v(ntc))))
Rout out TSD 10k
Cout TSD VSS 1p
.ends hyst_loop
