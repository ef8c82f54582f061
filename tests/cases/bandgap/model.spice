* Behavioural bandgap with the ports of tsd_bandgap
*
* The core starts once VDD passes 1.5 V and settles with a time constant of
* 2 us. VBG is a buffer of 1.2 V whose output current is drawn from VDD, as
* the real cell's opamp draws it. IB is a PTAT sink of 1 uA at 175 C that
* needs about 0.15 V at its drain. The core draws a PTAT 4 uA at 175 C from
* VDD. start=0 keeps the core at zero, as a cell whose start-up fails.

.subckt bandgap_model VDD VSS VBG IB vbg=1.2 ib=1u core=4u start=1 tau=2u

* Core, started by the supply
Bon on VSS V = {start}*(0.5 + 0.5*tanh(20*(v(VDD) - 1.5)))
Rcore on up {tau/1n}
Ccore up VSS 1n

* VBG buffer, its output current drawn from VDD
Bvbg inner VSS V = {vbg}*v(up)
Vout inner VBG 0
Fsupply VDD VSS Vout 1

* PTAT IB sink with its headroom
Bib IB VSS I = {ib}*(temper + 273.15)/448.15*v(up)*(0.5 + 0.5*tanh((v(IB) - 0.15)/0.03))

* Core current
Bcore VDD VSS I = {core}*(temper + 273.15)/448.15*v(up)
.ends bandgap_model
