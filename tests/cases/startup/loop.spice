* Behavioural monitor loop with a power-on hold and the ports of tsd_monitor
*
* The sensor, reference, hysteresis step and comparator are those of
* tests/cases/hyst/loop.spice. The hold drives the comparator's output high
* until VDD is above 2.8 V, IB is above 0.3 uA and a delay has run out, so
* the hysteresis step is on when the comparator takes over. The delay is a
* capacitor charged through `delay` while the conditions hold and emptied
* in about 50 ns when one fails. hold=0 removes the hold, and watch_vbg=1
* also makes it wait for 1 V at the VBG pin.

.subckt startup_loop VDD VSS VBG IB CODE0 CODE1 TSD share=0.39 gain=1e5 trip0=165 trip1=175 trip2=185 width0=15 width1=15 width2=15 hold=1 watch_vbg=0 delay=20u

* PNP-like sensor
Bntc ntc VSS V = 0.47 - 1.76e-3*(temper-175)

* IB pin, a 1 Mohm load from VDD
Rib VDD IB 1meg

* CODE decoder, 11 repeats 10
Bsel sel VSS V = v(CODE1) > v(VDD)/2 ? 2 : (v(CODE0) > v(VDD)/2 ? 1 : 0)

* Reference from the VBG pin and hysteresis step of the selected code
Bref ref VSS V = 0.47 - 1.76e-3*((v(sel) < 0.5 ? {trip0} : (v(sel) < 1.5 ? {trip1} : {trip2})) - 175) + {share}*(v(VBG) - 1.2)
Bstep step VSS V = 1.76e-3*(v(sel) < 0.5 ? {width0} : (v(sel) < 1.5 ? {width1} : {width2}))

* Hold conditions: supply up, IB present, and the VBG pin up when watched
Bok ok VSS V = (0.5 + 0.5*tanh((v(VDD) - 2.8)/0.02))*(0.5 + 0.5*tanh(((v(VDD) - v(IB))/1meg - 0.3u)/0.02u))*(1 - {watch_vbg}*(0.5 - 0.5*tanh((v(VBG) - 1)/0.02)))

* Delay, charged while the conditions hold
Bdelay VSS late I = v(ok)*(1 - v(late))*1n/{delay} - (1 - v(ok))*v(late)*1n/50n
Clate late VSS 1n

* Hold while the delay runs
Bhold hold VSS V = {hold}*(0.5 - 0.5*tanh((v(late) - 0.5)/0.01))

* Comparator with the step fed back from TSD, driven high by the hold
Bcmp cmp VSS V = 0.5 + 0.5*tanh({gain}*(v(ref) + v(step)*v(TSD)/max(v(VDD), 0.1) - v(ntc)))
Bout out VSS V = v(VDD)*max(v(cmp), v(hold))
Rout out TSD 10k
Cout TSD VSS 1p
.ends startup_loop
