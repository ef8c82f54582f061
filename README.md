# puktrip

puktrip sizes and lays out a thermal-shutdown monitor with its bandgap on the SKY130 process. It sizes every cell from closed-form equations and from slopes that it measures on the kit's devices in ngspice. It then writes a SPICE netlist per cell, ngspice testbenches, GDS and LEF. The design ports the peaking current source of "Design Options for Thermal Shutdown Circuitry with Hysteresis Width Independent on the Activation Temperature" (Section II.C) from bipolar transistors to 5 V PMOS in weak inversion.

This release lays out the peaking source `tsd_peak`, the comparator `tsd_comp` and the tap selector `tsd_tapsel`, and sizes the bandgap `tsd_bandgap`, the sensor `tsd_sensor` and the ladder `tsd_ladder` at schematic level. The other cells of the monitor, and the layouts still to come, are listed in `signoff/pending` until they are built.

## The peaking source

`tsd_peak` turns the bias current IB into the hysteresis current I_HYST while its enable input is high. The sizer places M2 and M3 in weak inversion and sets R3 so that x = I_R3·R3/(n·V_T) lies between 0.9 and 1.0, just below the peak of I_HYST. It refuses any sizing in which x exceeds 1 at any corner and checked temperature.

The specification gives IB and the I_HYST target at one temperature, `bias.ib_at`, and the target holds there on tt. The sizer counts M2 and M3 units together so that the predicted I_HYST lies within 2 % of the target, and otherwise refuses `peak.ihyst` with the miss. It checks x, the share of R1 and the cascode margin from 25 °C below the sweep window's foot up to its top, at the foot, every 25 °C up to 120 °C, and at 120, 150, 175, 185 and 205 °C. It sets x and n at `bias.ib_at` when that lies among these temperatures, and otherwise at the nearest of them, and tabulates I_HYST over the whole window for the ladder.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.5 to 5.5 V |
| VSS | ground | |
| IB | input | PTAT bias current sunk into the cell, 1 µA at 175 °C |
| EN | input | high enables I_HYST (the comparator's output) |
| IHYST | output | hysteresis current into the top of R4, 1.25 µA at 175 °C |

The input mirror takes I_IN = 2/3 of IB, and M3 is five times as wide as M2 so that I_HYST still reaches 1.25 µA. Each MOS size of the cell is swept from -40 to 205 °C at tt, ss and ff as a diode at its source's distance from its body, as in the sensor and the bandgap, and a size whose model gives NaN or a current that falls as V_GS rises is refused. R1 is drawn at the kit's narrowest `res_xhigh_po` width of 0.35 µm. The sizer prints the cell's supply current at the budget's worst point (5.5 V, 205 °C, ff with low resistors), with the IB input counted, and refuses a sizing in which I_IN and I_HYST together exceed 2.5 µA there.

### The peak bench

`benches/peak.sp` drives IB from a PTAT voltage across a `res_xhigh_po` unit, as the bandgap does, and prints these figures.

| Figure | Point | Meaning |
|---|---|---|
| `ihyst_ua` | 175 °C, the corner's supply | I_HYST with EN high |
| `ihyst_vdd_pct` | 3.5 to 5.5 V | the largest minus the least I_HYST, in steps of 0.1 V at the run's temperature, in percent of I_HYST at 4.5 V |
| `ihyst_temp_pct` | 100 to 180 °C | the largest minus the least I_HYST, in steps of 5 °C at the corner's supply, in percent of I_HYST at 140 °C |
| `ihyst_off_na` | 5.5 V, 205 °C | I_HYST with EN low, in nA |
| `dihyst_dib` | 120, 175 and 205 °C | relative change of I_HYST over the relative change of IB, for IB stepped by ±5 % |
| `idd_on_ua`, `idd_off_ua` | 5.5 V, 205 °C | supply current with EN high and low, IB input included |

A positive `dihyst_dib` shows that the source works below its peak, where x < 1. Past the peak the figure turns negative, although I_HYST itself changes by less than 0.2 %.

Every operating point of the bench is checked against the rails. When the supply current exceeds 100 µA, or a node of the cell leaves −0.1 V to VDD + 0.1 V, the bench prints a line starting with `rail check` and sets the figures of that sweep to a value outside every limit. The bench keeps its `.nodeset` guesses, and the rail check makes a false operating point fail instead of passing unnoticed. The layout labels every inner net of the cell, so that the bench can probe the same nets in an extracted netlist, also under a layout fault.

`signoff run signoff/tsd.toml` gave these figures after extraction. The worst of three corners is shown.

| Figure | Limit | Worst | Corner |
|---|---|---|---|
| `ihyst_ua` | 1.125 to 1.375 µA | 1.2572 µA | tt |
| `ihyst_off_na` | at most 20 nA | 12.08 nA | ff |
| `dihyst_dib` | above 0 | 0.0538 | ss |
| `ihyst_vdd_pct` | at most 5 % (stretch) | 2.75 % | ss |
| `ihyst_temp_pct` | at most 5 % (stretch) | 19.4 %, unmet | ff |
| `idd_on_ua` | | 4.13 µA | ff |
| `idd_off_ua` | | 1.69 µA | ff |

The sizer predicts 4.082 µA with EN high and 1.674 µA with EN low at the worst point, within 1.3 % of the extracted bench.

## The bandgap

`tsd_bandgap` gives the ladder its VBG and draws the monitor's bias current IB out of the IB pin. It is a Kuijk cell on `sky130_fd_pr__pnp_05v5_W3p40L3p40` units. Q1 is one unit and Q2 is 24, each used as a diode with base and collector on the substrate. R1A and R1B run from the core node VC to the emitters, and R2 sits in series with Q2. An opamp with a PMOS input pair holds the two branches at equal voltage and drives VC through an NMOS source follower. The follower draws its current through a PMOS diode, so every PMOS with its gate on that diode carries a copy of the core's PTAT current. One copy feeds the opamp's tail, and another feeds the reference of a wide-swing NMOS cascode that sinks IB. A unity-gain buffer with its own follower drives the VBG pin, so the ladder's current never loads the core.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.5 to 5.5 V |
| VSS | ground | also the PNPs' base and collector |
| VBG | output | bandgap voltage for the ladder, 1.317 V |
| IB | output | PTAT current sunk from the pin, 1 µA at 175 °C, held from 0.5 V up |

The start-up lifts the opamp's output while the core sits at zero current. A chain of narrow `res_xhigh_po` units pulls node S towards VDD, and S drives an NMOS follower into the opamp's output. Once the IB reference carries current, an NMOS pulls S to ground and the follower turns off. Without the start-up the core stays at zero at -40, 27 and 205 °C.

### How the sizer sizes it

`puktrip size specs/tsd.toml` prints each step with its source. The sizer sweeps V_EB of Q1 and Q2 in ngspice from -40 to 205 °C, each at a PTAT current of half of IB. It sets R2 from ΔV_EB at the middle code and that current, in 8 units of 1.41 µm width. It then draws R1 in whole units so that the TC of VBG = V_EB1 + (R1/R2)·ΔV_EB crosses zero at the middle code. The ladder's taps are placed for the VBG that this gives, and the sizer refuses a specification whose `ladder.vbg` lies more than 11 mV from it, naming the key.

| Figure | Value | Source |
|---|---|---|
| ΔV_EB at 175 °C | 124.3 mV against V_T ln 24 = 122.7 mV | pair sweep |
| R2, R1 | 8 and 62 units of 1.41 × 21.05 µm, R1/R2 7.750 against 7.721 wanted | pair sweep |
| TC zero | 176.4 °C | pair sweep |
| VBG | 1.3166 V at 175 °C, 0.30 mV spread from 165 to 185 °C | pair sweep |
| IB | 1.000 µA at 175 °C | core current and mirror ratios |

The opamp's inputs are sized from the kit's mismatch data. The sizer adds the input pair, the opamp's mirrors referred to its input by their gm/I ratio, the PNPs, R1A against R1B, the ratio R1/R2 and the buffer. It multiplies the opamp's input offset by the gain to VBG, (V_T/I + R1)(1 + V_T/(I R1) + R2/R1)/R2, which is 9.42. It then takes the fewest input units of 10/2.5 µm that keep the input offset σ within 1 mV and σ(VBG) within 7.5 mV, below the 10 mV of the mismatch row. It chooses 36 units a side, 900 µm², for an offset σ of 0.71 mV and a σ(VBG) of 7.49 mV.

The sizer checks the supply current at the budget's worst point, 5.5 V, 205 °C, ff with low resistors, with the ladder left out. It predicts 3.11 µA against the budget line of 4 µA, and 4.82 µA against 6.2 µA with the kit's declared resistor TC. It refuses a sizing past either line. Each MOS size of the cell is swept from -40 to 205 °C at tt, ss and ff as a diode at its source's distance from its body, and a size whose model gives NaN or a current that falls as V_GS rises is refused with the cell and the device named.

ngspice holds `res_xhigh_po` flat over temperature. The sizer therefore runs the cell at 175 °C twice, once with the kit's resistors and once with every unit replaced by a plain resistor that carries the kit's declared tc1 and tc2.

| Resistors | VBG at 175 °C | IB at 175 °C |
|---|---|---|
| kit `res_xhigh_po`, flat in ngspice | 1.3166 V | 1.0031 µA |
| plain, with the declared tc1 and tc2 | 1.3312 V (+14.6 mV) | 1.4441 µA (+44 %) |
| zero-TC composite with a positive-TC kit resistor | as with flat resistors | as with flat resistors |

The sizer draws the plain resistor. The composite would remove the shift, and `signoff/pending` keeps it open.

### The bandgap bench

`benches/bandgap.sp` runs `tsd_bandgap` with the ladder's resistance on VBG and a source on the IB pin at 2 V. ngspice finds the cell's operating point from `.nodeset` guesses, and each point of the bench starts from the one before it. Temperature and supply are walked in steps of at most 10 °C and 0.1 V. Every point is checked against the rails as in the peak bench.

| Figure | Point | Meaning |
|---|---|---|
| `vbg_165`, `vbg_175`, `vbg_185` | the corner's supply | VBG at each code |
| `vbg_err_mv` | 165 to 185 °C in 5 °C steps | VBG less the value the taps were sized for, the deviation of largest size |
| `vbg_spread_mv` | the same | spread of VBG over the codes' window |
| `vbg_vdd_mv` | 3.5 to 5.5 V at 175 °C | spread of VBG over supply |
| `ib_ua` | 175 °C, pin at 2 V | IB |
| `ib_comp_pct` | 175 °C | change of IB between a pin at 2 V and at 0.5 V |
| `idd_ua` | 5.5 V, 205 °C | supply current, the ladder's current left out |
| `startup_pct` | -40, 27 and 205 °C | VBG 150 µs after a VDD ramp of 0 to 3.5 V in 10 µs, against its operating point, the worst of three |

`benches/bandgap_startup.sp` prints `startup_pct` alone, so that the start-up fault reruns only the ramps. `benches/bandgap_mc.sp` prints VBG at 175 °C once a run, for the 40-sample mismatch row.

`signoff run signoff/tsd.toml` gave these figures on the schematic. The worst of three corners is shown.

| Figure | Limit | Worst | Corner |
|---|---|---|---|
| `vbg_err_mv` | −11 to +11 mV | −1.24 mV | ss |
| `vbg_spread_mv` | | 0.35 mV | ff |
| `vbg_vdd_mv` | | 2.93 mV | ss |
| `ib_ua` | 0.8 to 1.2 µA | 1.183 µA (0.871 µA at ss) | ff |
| `ib_comp_pct` | at most 1 % | 0.35 % | ff |
| `startup_pct` | at most 1 % | 0.06 % | ff |
| `idd_ua` | at most 4 µA | 3.36 µA | ff |
| σ of `vbg_mid_mv`, 40 samples | at most 10 mV | 7.23 mV | tt |

IB follows the resistor corner, as the sensor's bias needs, so it moves by −13 % and +18 % at ss and ff. The sizer predicts 3.11 µA at the worst point, 7 % below the bench. The fault `bandgap_startup` leaves MST out, and sign-off then reads `startup_pct` as 100 % at every corner.


## The sensor and the ladder

`tsd_sensor` biases one substrate PNP (`sky130_fd_pr__pnp_05v5_W0p68L0p68`) from a cascoded PMOS mirror of IB, so V_NTC falls by about 1.76 mV/K near the trip codes (as `puktrip size specs/tsd.toml` measures it). In ngspice .dc sweeps of the kit's 5 V PMOS, the models give NaN above about 197 °C when L is 3 µm or more, so each mirror device is a series stack of 2/2.5 µm units. The sizer picks the shortest stack whose mismatch keeps the trip σ within 0.3 °C. It then adds stacks side by side and cascode units, least gate area first, until the IB pin stays at least 0.7 V above VSS at ss, −40 °C and 3.5 V, which the bandgap's wide-swing cascode sink needs. It reads the pin in ngspice and prints it with the trip σ that the widening costs. With the kit on this machine, `puktrip size specs/tsd.toml` chooses three stacks of four units side by side and six 5/1 µm cascode units. They hold the pin at 0.704 V, where single stacks of four units leave 0.442 V, and raise the mirror's trip σ from 0.22 to 0.23 °C. Each device size of the cell is swept from −40 to 205 °C at tt, ss and ff, and a size whose model gives NaN or a current that falls as V_GS rises is refused.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.5 to 5.5 V |
| VSS | ground | also the PNP's base and collector |
| IB | input | PTAT bias current drawn out of the cell, 1 µA at 175 °C |
| VNTC | output | the PNP's emitter-base voltage |
| IBP | output | copy of IB sourced into the peaking source's IB input |
| IBC | output | copy of IB sunk out of the comparator's IB input |

The stacked input diodes are the monitor's only IB master. Two more cascoded outputs of the same size copy IB, one into the peaking source and one into an NMOS mirror of two 2/4 µm units that sinks IB out of the comparator. The ladder bench holds IBC at the IB pin's voltage and checks both copies at `ib_at`. The copy for the peaking source is within 1 % of IB and the one for the comparator within 5 %, because that sink has no cascode, for headroom, and runs about 2.5 % high (`make ladder-check`). The fault `sensor_copy_uncascoded` puts the gate of the first copy's cascode on VSS, and the check then reads 1.0435 of IB at 175 °C against 1.0002 without it (`cargo test --release --test ladder_vs_ngspice` on a copy with the patch applied).

`tsd_ladder` divides VBG with equal `res_xhigh_po` units, with R4 at its foot. The sizer places each tap where V_NTC at its code equals the tap voltage, for the VBG that the bandgap sizer predicts, and reports the rounding in °C. It then sets R4 so that I_HYST injected at R4's top raises the tap of CODE k by

    ΔV_k = I_HYST · R4 · (R_T − R_k) / R_T = ΔH · |d(V_NTC − V_REF,k)/dT|

where R_T is the whole ladder and R_k the part below the tap. It predicts the hysteresis width of every code and refuses a sizing whose widths differ by more than 1.6 °C. `puktrip size` prints these figures and the trip-error budget from the kit's mismatch and corner data.

The kit sets the PNP's saturation current in its resistor corner files. At a fixed IB, V_NTC at 175 °C therefore moves the trip by +3.27 °C with high resistors and −3.83 °C with low ones. The bandgap's PTAT current follows the resistor and leaves −0.07 and +0.09 °C (both from `puktrip size specs/tsd.toml`). The sensor line of the trip budget takes that residue, with IB scaled by R_typ/R at each corner, and its last column says so. `make ladder-check` compares the IB pin and both corner shifts with the `tsd_sensor` netlist in ngspice.

| Port | Direction | Function |
|---|---|---|
| VBG | input | bandgap voltage, 1.317 V as `tsd_bandgap` gives it |
| VSS | ground | |
| HYST | input | top of R4, where I_HYST enters |
| TAP0, TAP1, TAP2 | output | taps of CODE 00, 01 and 10 |

## The comparator

`tsd_comp` compares V_NTC with V_REF and drives TSD and the peaking source's EN. A PMOS pair of 5 V devices, in the supply's well, works from a cascoded tail that mirrors IB one to one. Its NMOS mirror load drives an NMOS second stage with a PMOS current source of IB/2, and two inverters and a NAND gate for each output follow. TSD and EN are high while V_NTC is below V_REF.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.5 to 5.5 V |
| VSS | ground | |
| IB | input | PTAT bias current drawn out of the cell, 1 µA at 175 °C |
| VREF | input | the selected tap, 0.3 to 0.9 V |
| VNTC | input | the sensor's emitter-base voltage, 0.3 to 0.9 V |
| TSD | output | high while over temperature, and during the power-on hold |
| EN | output | the same decision, for the peaking source's switch |

The sizer reads the spread of V_GS over 160 instances of each device option in the kit's mismatch models. It then takes the least gate area whose offset σ stays within 0.7 mV, below the 1 mV limit so that a 40-sample run passes:

    σ_os = √2 · √(σ_in²/N + (σ_load²/P) · (gm_load/gm_in)²)

Here σ_in is the spread of one input unit, N the units on each side, σ_load the spread of one load stack and P the stacks side by side. The load runs in strong inversion as series stacks of 2/4 µm units, so its share stays small. Input units are 20/1.5 µm, because 5 V PMOS of 2 µm or longer misbehave in the models above about 167 °C. With the kit on this machine, `puktrip size specs/tsd.toml` chooses 26 input units a side and loads of 8 units in series, 2 side by side, 1816 µm² of gate, for a predicted σ of 0.698 mV. The sizer then solves the cell in ngspice at each corner at common modes of 0.35 and 0.9 V, cold at 3.5 V with V_NTC at 0.9 V, and at the budget's worst point. It refuses a candidate whose tail leaves IB by more than 5 %, whose input pair has less than 0.2 V of V_SD, whose IB pin falls below 0.7 V, or whose supply current exceeds 4 µA, a budget that scales with the specification's IB because every current of the cell mirrors it. Every device size is swept from −40 to 205 °C at tt, ss and ff at its own bias.

The power-on hold holds TSD and EN high until IB flows and a delay has run out. A mirror of IB/8 charges six 10/5 µm gates, and two inverters sense the node. Without IB the node stays low, so the hold also covers the supply ramp, since IB flows only once VDD lifts the master. The hold watches neither the VBG pin nor any other input. The sizer predicts the delay as C·V_sense/I_charger at each corner (19.1 µs at tt). For a large IB it adds capacitor units until the shortest delay is 1.3 times 5 µs, and it refuses a delay outside 5 to 100 µs with `bias.ib` named. The comparator adds no hysteresis of its own. A loss of IB while VDD stays up is not seen by the hold. A dip of VDD below 3.5 V need not restart the hold, and TSD can then read released for a while after the supply returns, with the die above every trip.

VDD may move within its range by 2 V in 50 µs or slower. While VDD ramps, VBG lags it, so the trip and the release move, the more the faster the ramp. A ramp of 2 V in 20 µs or faster can flip TSD either way, and can release a tripped monitor while the die is hot.

### The comp benches

`benches/comp.sp` drives IB from a PTAT voltage across a `res_xhigh_po` unit, as the peak bench does, and loads TSD and EN with 1 MΩ each to half the supply.

| Figure | Point | Meaning |
|---|---|---|
| `offset_mv` | common modes of 0.35, 0.5 and 0.9 V | V_NTC − V_REF where TSD crosses half the supply, by a coarse and a fine sweep |
| `decision_us` | 0.5 V | the slower of `decision_fall_us` and `decision_rise_us`, from a 4 mV step across the offset to TSD at half the supply |
| `level_mv` | ±20 mV of input | the largest distance of TSD or EN from its rail in either state |
| `idd_ua` | 5.5 V, 205 °C | supply current with the IB input, without the loads, the greater of both states |
| `hold_us` | VDD ramp of 10 µs, IB from 20 µs | time from IB to the fall of TSD |
| `hold_ok` | the same ramp | 1 when TSD stays high until the hold ends, at least 5 µs after IB, and then falls; stays high without IB; and stays high for a tripped input |

The fault `hold_removed` of `signoff/tsd.toml` feeds VDD to the NAND gates in place of the hold, and `hold_ok` must then fail. On the schematic at tt, TSD falls 3.3 µs after IB without the hold. The run without IB alone would not catch it, because the unbiased comparator rests tripped. The fault `hold_removed_startup` applies the same patch to the whole monitor and must fail `startup_vbglow_tsd_hold`, the least TSD in the 2 µs after the ramp with VBG held low.

`benches/compmc.sp` prints `offset_mv` at 0.5 V once, for the 40 mismatch samples of the sigma row. Every operating point and the end of every transient is checked against the rails, as in the peak bench, except the inner nets of series stacks, which float in an off stack.

`signoff run signoff/tsd.toml` gave these figures after extraction. The worst of three corners is shown.

| Figure | Limit | Worst | Corner |
|---|---|---|---|
| `offset_mv` | −0.5 to 0.5 mV | −0.125 mV | ss |
| `offset_mv` of `compmc`, σ of 40 samples | at most 1 mV | 0.629 mV | tt |
| `decision_us` | at most 10 µs | 5.96 µs | tt |
| `level_mv` | at most 100 mV | 25.2 mV | ss |
| `idd_ua` | at most 4 µA | 3.42 µA | ff |
| `hold_ok` | 1 | 1 | all |
| `hold_us` | 5 to 100 µs | 11.6 to 27.3 µs | ss, ff |

`make comp-check` compares the sizer with ngspice on the schematic at tt, 175 °C and 4.5 V. The tail carries 1.0007 µA against 1.000 µA sized and the second stage 0.6256 µA against 0.6285 µA. Over 40 seeded samples the offset σ is 0.638 mV, against 0.698 mV from the sizer and 0.608 mV by hand from 12 mV·µm over the inputs' 780 µm². The bench's hold lasts 19.55 µs against 19.13 µs predicted. The same target runs the bench's figures on behavioural cells in `tests/cases/comp/`. An offset of ±0.51 mV reads ±0.51 mV at every common mode, delays of 3 and 10.1 µs read 10.1 µs in either order, and a TSD stuck high prints every figure past its limit.

## The tap selector

`tsd_tapsel` decodes CODE1 and CODE0 with 5 V gates that the tiler draws and closes one of three NMOS switches from a tap to VREF.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.5 to 5.5 V |
| VSS | ground | |
| CODE0, CODE1 | input | VDD logic; 00 selects TAP0 (165 °C), 01 TAP1 (175 °C), 10 and 11 TAP2 (185 °C) |
| TAP0, TAP1, TAP2 | input | taps of `tsd_ladder` |
| VREF | output | the selected tap, to the comparator |

`benches/tapsel.sp` loads one `tsd_ladder` netlist with the selector and compares VREF with the same tap of a second, unloaded ladder at every code, at 205 °C and 5.5 V. The figure `tap_err_mv` is held to ±0.2 mV and is not met. Each n+ junction of a switch leaks about 1 nA into the substrate at 205 °C, and the taps stand up to 514 kΩ high, so VREF sits −2.66 mV from its tap at ss after extraction. The sizer draws the switches at the kit's narrowest 0.42 µm and predicts the error from the junctions as drawn (2.07 mV at ff, against 1.97 mV after extraction). The row stays in `signoff/pending`, and so does its fault, which swaps codes 00 and 01; `make tapsel-check` catches that fault meanwhile.

## The hysteresis bench

The `hyst` bench measures the trip and the release of every code of `tsd_monitor` with `tsd_bandgap`, open loop. A bench source forces the monitor's inner net EN, which drives the peaking source's switch, so the comparator cannot change the reference it compares with. With EN low, the trip of a code is the temperature at which TSD crosses half the supply. With EN high, the release is. `src/hyst.rs` writes the bench as three decks, `benches/hyst_anchor.sp`, `benches/hyst_trip.sp` and `benches/hyst_release.sp`, and `puktrip hyst-run` runs them for sign-off at the corner, supply and mismatch sample that sign-off names. You can run the method on a behavioural loop with `cargo test --release --test hyst_loop`.

The `hyst`, `iq` and `startup` benches wire the two cells alike, and `src/wiring.rs` holds that wiring in one place. The bandgap's ports are taken as `tsd_bandgap VDD VSS VBG IB`, with IB the drain of its sink.

| Bench net | Connects |
|---|---|
| `vdd` | the supply source |
| `vddmonitor`, `vddbandgap` | each cell's VDD, through a zero-volt source that reads its supply current |
| `vbg` | the monitor's VBG pin, behind the set source `vset` of the `iq` and `startup` benches |
| `vbgcore` | the bandgap's VBG, ahead of the set source |
| `ib`, `ibsink` | the monitor's and the bandgap's IB, joined by the sense source `vibsense` |
| `code0`, `code1`, `tsd` | the monitor's CODE inputs at VDD logic and its output |
| `xdut.en` | the monitor's inner EN, held at 0 V or at the supply by `venforce` |
| `xdut.vntc`, `xdut.vref` | the monitor's inner V_NTC and V_REF, which the bench reads |

### How a run proceeds

Each point is one operating point at one temperature. A point solved afresh on the sized cells costs about 1000 Newton iterations, while a point solved from the node voltages of a nearby point costs 15 to 50, so a run solves afresh only once.

1. The anchor solves CODE 00 with EN low at the middle of CODE 01's predicted band, from the node guesses of the peaking source and the bandgap. It checks the point and writes its node voltages.
2. The trip deck finds the trip of each code with EN low. Its guesses are the anchor's nodes, less the tap selector and V_REF, which change with the code.
3. The release deck first solves the anchor's point with EN high, then finds the release of each code. Its guesses also leave out the peaking source, which takes its own guesses for the on state.
4. `puktrip hyst-run` reads the crossings of both decks, checks that EN high raised V_REF of CODE 00 by at least half the tap rise that the sizer predicts, and prints the figures.

A search starts from a bracket of ±2.5 °C around the crossing that the sizer predicts. It checks that the bracket's hot end is tripped and its cold end released, and moves an end that is not to the end of the sweep window, which runs from the lowest code minus 35 °C to the highest code plus 20 °C. It then narrows the bracket to 0.04 °C and takes its middle. The first two points lie 0.02 °C below and above the temperature at which V_NTC − V_REF, drawn as a line between the bracket's ends, meets the comparator's threshold of the search before, so that with a known threshold four points find a crossing. Later points halve the bracket. The comparator's threshold on the sized cells lies at −0.17 to −0.24 mV of V_NTC − V_REF at tt and 4.5 V.

| Figure | Meaning |
|---|---|
| `trip_err_165`, `trip_err_175`, `trip_err_185` | trip temperature minus the code, in °C |
| `dh_165`, `dh_175`, `dh_185` | trip minus release temperature, in °C |
| `dh_spread` | width of the hottest code minus that of the coldest, in °C |
| `ok` | 1 when every code trips within ±10 °C with a width of 10 to 20 °C, else 0 |
| `trip_c_165`, `release_c_165` and so on | trip and release temperatures, in °C |

The names follow the codes of your specification. A point that fails a check prints a line starting with `hyst check` or `rail check` and fails the whole run, which then prints every figure as 1e9 and `ok` as 0. A code whose crossing lies outside the window prints 1e9 for its own figures, and for `dh_spread` when it is the hottest or the coldest code.

| Check | The run fails when |
|---|---|
| rails | at a point the supply current, less what the forcing source takes, exceeds 1 mA, a probed port leaves ground or VDD by more than 0.1 V, or V_REF leaves the range from ground to the VBG pin |
| bandgap | at a point VBG lies below 80 % of the specification's VBG, or IB below half of the specification's IB at the window's cold end |
| decision | more than two points of one search have TSD between 10 % and 90 % of VDD |
| enable | forcing EN high raises V_REF of CODE 00 at the anchor by less than half the tap rise that the sizer predicts |

A point inside the comparator's transition draws shoot-through current, up to 151 µA at tt and 5.5 V, so the supply limit is 1 mA. The false operating points of the kit's `res_xhigh_po` model drew 2.45 mA or more, and one put V_REF at 4 V, which the V_REF check catches.

A dc sweep of the forcing source between the two EN levels, which the plan names, failed Newton at most of its steps and fell back to gmin stepping. Solving the release deck's points from the EN-low anchor with the peaking source guessed anew costs about 20 iterations a point instead.

### Results on the schematic

`signoff sim signoff/tsd.toml hyst --schematic --samples 0` gave these figures, nine runs in 157 s of wall time and 830 s of CPU time on 8 cores.

| Corner | VDD | Trip errors (°C) | Widths (°C) | `dh_spread` (°C) |
|---|---|---|---|---|
| tt | 3.5 V | +0.698, +0.374, +0.174 | 14.275, 14.977, 15.762 | 1.487 |
| tt | 4.5 V | +0.430, +0.113, −0.084 | 14.332, 15.034, 15.779 | 1.447 |
| tt | 5.5 V | +0.312, +0.005, −0.146 | 14.574, 15.284, 16.111 | 1.537 |
| ss | 3.5 V | +0.611, +0.274, +0.056 | 14.228, 14.921, 15.659 | 1.431 |
| ss | 4.5 V | +0.297, −0.033, −0.209 | 14.223, 14.917, 15.726 | 1.503 |
| ss | 5.5 V | +0.213, −0.107, −0.309 | 14.564, 15.267, 16.050 | 1.486 |
| ff | 3.5 V | +0.847, +0.543, +0.375 | 14.400, 15.113, 15.918 | 1.518 |
| ff | 4.5 V | +0.553, +0.252, +0.112 | 14.384, 15.095, 15.924 | 1.540 |
| ff | 5.5 V | +0.468, +0.176, +0.012 | 14.636, 15.353, 16.156 | 1.520 |

The narrowest margin is the width of CODE 10 at ff and 5.5 V, 0.344 °C inside its 16.5 °C limit. These figures use the PDK's library as sign-off loads it, which holds `res_xhigh_po` flat over temperature. With the kit's declared resistor TC, the width of CODE 10 and the width difference fail at several corners and supplies, as described under the resistor TC study of the monitor.

The 40 fixed-seed mismatch samples at ss and 3.5 V all pass, so `mc_yield` is 1, with trip errors from −4.45 to +3.51 °C, widths from 12.40 to 17.52 °C and σ(ΔH) of 0.820 °C at 175 °C against the stretch row's 1.71 °C (`signoff sim signoff/tsd.toml hyst --schematic --corner ss --at vdd=3.5 --samples 40`). One sample solved its first anchor to a false point with VBG at 0.24 V, so the anchor is tried again 15 °C below and above the band's middle before a run fails. These samples use the same library, and with the declared TC the yield fails, as described under the resistor TC study of the monitor.

### The behavioural loop

`tests/cases/hyst/loop.spice` has the monitor's ports, and `hyst_loop_en` brings out EN, V_NTC and V_REF as inner nets of a monitor built on it. Its V_NTC falls 1.76 mV/K, its reference is a share of VBG, and its comparator drives TSD and, through a driver that draws from VDD, EN, which adds a step of the width times 1.76 mV/K to the reference. `cargo test --release --test hyst_loop` reads back the trip errors of +2, −1 and +3 °C and the widths of 14.5, 15 and 15.8 °C that `monitor.spice` sets within 0.1 °C, at 3.5, 4.5 and 5.5 V. The same test runs the wrong circuits below, and each must fail as stated.

| Case | Wrong circuit | Result |
|---|---|---|
| `en_open.spice` | the step follows TSD, so forcing EN does not reach it | enable check, every figure 1e9 |
| `soft.spice` | comparator gain of 20 per volt | decision check, every figure 1e9 |
| `supply_load.spice` | 4.4 kΩ across the supply, 1.023 mA | rail check, every figure 1e9; `supply_inside.spice` with 4.6 kΩ passes |
| `bias_no_ib.spice`, `bias_stuck.spice` | no IB, or a bandgap stuck at zero current | bandgap check, every figure 1e9 |
| `trip_past_window.spice`, `release_past_window.spice` | trip 0.1 °C above or release 0.1 °C below the window | that code's figures 1e9 |

The fault `r4_halved` of `signoff/tsd.toml` draws R4 as one unit where the sizer chose two. It must fail the own row `dh_175_tt`, a copy of `dh_175` at tt and 4.5 V alone, so that the fault simulates one corner and supply, and `signoff run signoff/tsd.toml` caught it there at 7.82 °C.

## The quiescent current bench

`src/iq.rs` writes the `iq` bench, which reads the supply current of `tsd_monitor` and `tsd_bandgap` in both states from −40 to 205 °C in 5 °C steps, with CODE 00 selected. It is not in `signoff/tsd.toml` yet, because its set pulses at the VBG pin lead the sized cells to the false operating points that retired the transient `hyst` bench, and `signoff/pending` names the bench with held states that replaces it. You can run it on behavioural cells with `cargo test --release --test iq_loop`.

At each temperature two transients run, each after a set pulse at the VBG pin. A pulse of −500 mV sets TSD released. A pulse of +1.5 V sets it tripped, because +500 mV moves the tap of CODE 00 by only about 0.2 V, while V_NTC at −40 °C lies about 0.36 V above its value at 165 °C. Each transient is read twice, in the last microsecond of the pulse, while the pulse holds the state, and in the last microsecond of the transient, when the pin is back at VBG and TSD is in the state that holds there. Each reading prints one `iq point` line with TSD and five branches.

| Branch | Current |
|---|---|
| `supply` | the whole supply current |
| `monitor`, `bandgap` | each cell's share of it |
| `ladder` | the current into the VBG pin |
| `ib` | the current drawn out of the IB pin |

During the tripped pulse the VBG pin stands 1.5 V high, so the ladder draws about 1.25 times more than at rest, and a bandgap that sources it from VDD raises that reading by as much. The figure `iq_max` is the largest supply current of all readings, in µA. A transient fails the run, and `iq_max` reads 1e9, when TSD has not reached the set state before the pulse ends, when TSD ends between 10 % and 90 % of VDD, when the bandgap is not up, or when a node leaves the rails. So does a sweep in which TSD ends tripped at no temperature or released at none. The reader checks that every temperature has its four readings, that the supply equals the sum of the two cells, and that `iq_max` is the largest supply printed.

### Behavioural cells

`tests/cases/iq/monitor_model.spice` puts a PTAT bias current, the peaking source's 2.5 µA while TSD is high and a 2 MΩ ladder on the loop of `hyst`. `tests/cases/bandgap/model.spice` is a bandgap whose VBG buffer draws its output current from VDD, with a PTAT IB and a PTAT core current of 4 µA at 175 °C. At 5.5 V `iq_max` reads 15.7537 µA, held tripped at 205 °C, against 15.753 µA by hand, and every one of the 200 readings lies within 0.2 % of its hand value.

| Case | Circuit | Result |
|---|---|---|
| `inside.spice`, `past.spice` | bias set for 24.95 and 25.06 µA at the worst point | `iq_max` 24.9508 µA passes, 25.0574 µA fails |
| `cold_worst.spice` | bias current that falls as T⁻³ | worst held tripped at −40 °C, 19.45 µA |
| `weak_pulse.spice` | the pulse moves the reference by 45 mV | tripped state not reached, `iq_max` 1e9 |
| `stuck_tripped.spice` | CODE 00 reference at the V_NTC of −100 °C | released state not reached, `iq_max` 1e9 |
| `supply_load.spice` | 10 kΩ across the supply | rail check, `iq_max` 1e9 |
| `bandgap/dead.spice` | a bandgap that never starts | bandgap check, `iq_max` 1e9 |

## The start-up bench

`src/startup.rs` writes the `startup` bench. Each run ramps VDD from 0 to the bench's supply in 10 µs with CODE 01 selected and lasts 100 µs. Because the supply starts at zero, no run needs an operating point of the sized cells, which is what keeps `iq` off them so far. You can run all five runs in one deck on behavioural cells with `cargo test --release --test startup_loop`.

For `tsd_monitor` with `tsd_bandgap`, `puktrip build` writes the bench as three decks of one run each. Sign-off sets each run's temperature from its rows and runs every temperature and corner apart, so the runs share the cores. You can run a deck on the sized cells with `signoff sim signoff/tsd.toml startup_cold --schematic`.

| Deck | Runs | Temperatures |
|---|---|---|
| `benches/startup_cold.sp` | `m40`, `27` | −40 and 27 °C |
| `benches/startup_hot.sp` | `200`, `band` | 200 °C and the middle of CODE 01's band |
| `benches/startup_vbglow.sp` | `vbglow` | the middle of CODE 01's band |

These decks print each figure without the run's name, and the row of figure `vbg` of `startup_hot` is `startup_hot_vbg`.

| Run | Temperature | TSD after the hold |
|---|---|---|
| `m40`, `27` | −40 and 27 °C | falls once, below release |
| `200` | 200 °C | stays high, above trip |
| `band` | the middle of CODE 01's band | stays high |
| `vbglow` | the middle of CODE 01's band, VBG held 500 mV low by the set source until 70 µs | falls once while VBG is still low |

You pass the middle of the band in. `startup::band_middle` takes it from a `hyst` run at the same corner and supply, and refuses a run that failed or found no trip or release of CODE 01. A fixed 165 °C would fail a legal part whose trip error exceeds ΔH − 10 °C. The rows of `startup_hot` and `startup_vbglow` still take the middle that the sizer predicts at tt and 4.5 V for every corner, 167.467 °C for `specs/tsd.toml`, and a unit test holds the rows of `signoff/tsd.toml` to it and to the bench's bounds. The `hyst` bench now measures the band at each corner and supply, with its middle at 167.59 °C at tt and 4.5 V (`signoff sim signoff/tsd.toml hyst --schematic --samples 0`), and taking the rows' middle from there is open.

The runs integrate by Gear's method with the KLU solver. A run whose last point leaves the rails is solved again with half the largest step, three solves at most, and each new solve prints a `startup retry:` line. The sized cells need this. At the comparator's decision a segment of the ladder's `res_xhigh_po` chain can jump to a second solution of the kit's model, whose resistance falls to zero at about 18 V across a 1.85 µm segment and then turns negative, so that the segment feeds about 3 mA into the supply. Only a run that still leaves the rails after its third solve prints its figures outside their bounds.

Each run prints its figures as `name = value` under the run's name, and `startup::rows` gives the bounds of each, so that each can stand as a row. TSD is read as a share of VDD.

| Figure | Runs | Bounds | Meaning |
|---|---|---|---|
| `tsd_hold_RUN` | all | at least 0.9 | least TSD in the 2 µs after the ramp |
| `tsd_end_RUN` | `m40`, `27` | −0.1 to 0.1 | TSD over the last 2 µs |
| `tsd_end_RUN` | `200`, `band` | at least 0.9 | TSD over the last 2 µs |
| `tsd_decided_vbglow` | `vbglow` | −0.1 to 0.1 | TSD in the 2 µs before VBG comes up |
| `tsd_edges_RUN` | all | 1 where TSD falls, else 0 | crossings of VDD/2 after the ramp |
| `hold_us_RUN` | `m40`, `27`, `vbglow` | 2 to 50 µs | time from the ramp's end until TSD falls |
| `vbg_RUN` | all | at least 0.8 of the specification's VBG | VBG at the bandgap's output over the last 2 µs |
| `vbg_settle_mv_RUN` | all | at most 5 mV | largest move of VBG from the comparator's decision to the end |

The decision is TSD's fall where it falls, and otherwise 60 µs, the end of the longest hold allowed. `hold_us` resolves the bench's largest time step of 0.2 µs. The released rows carry a lower bound as well, because a released TSD reads a few nV below zero, and sign-off fails a figure that meets a lone maximum only by being negative.

### Sized cells

On the schematic of `tsd_monitor` with `tsd_bandgap`, the power-on hold ends while VBG is still settling, so the comparator decides against a low reference. Inside the band TSD then comes up released, which is the outcome the hold is there to prevent. The hold counts its delay from IB, and IB flows well before VBG has settled. The table gives each row's worst figure from `signoff sim signoff/tsd.toml startup_cold --schematic` and its two siblings.

| Row | Worst figure | Where | Bound | Met |
|---|---|---|---|---|
| `startup_cold_hold_us` | 58.37 µs | ss, −40 °C | 2 to 50 µs | no |
| `startup_cold_vbg_settle_mv` | 85.1 mV | ss, −40 °C | at most 5 mV | no |
| `startup_hot_tsd_end` | 5.3e-8 of VDD | ss, band | at least 0.9 | no, at every corner |
| `startup_hot_tsd_edges` | 2 | tt, 200 °C | 0 | no, at tt and ss |
| `startup_hot_vbg_settle_mv` | 387 mV | ss, 200 °C | at most 5 mV | no |
| `startup_vbglow_tsd_decided` | 7.8e-8 of VDD | ff, band | −0.1 to 0.1 | yes |
| `startup_vbglow_hold_us` | 17.4 to 27.1 µs | ff and ss, band | 2 to 50 µs | yes |
| `startup_vbglow_vbg_settle_mv` | 331 mV | ss, band | at most 5 mV | no |

Every other row of the three decks is met at tt, ss and ff. The band is the sizer's middle, 167.467 °C.

### Behavioural cells

`tests/cases/startup/loop.spice` adds a power-on hold to the loop of `hyst`. The hold drives the comparator's output high until VDD is above 2.8 V, IB is above 0.3 µA and a delay of 20 µs·ln 2 has run out. The start-up loop has no inner EN for the open-loop `hyst` bench to force, so the test takes the band from `tests/cases/hyst/plain.spice`, the loop of `hyst` with the same trips and widths. The bench puts the middle of CODE 01's band there at 167.493 °C at 3.5 V against 167.5 °C set, and with it every figure of the good start-up loop holds. TSD falls 12.25 µs after the ramp against 11.86 µs by hand, and VBG moves by 0.148 mV after the fall against 0.151 mV by hand.

| Case | Wrong circuit | Figures that fail |
|---|---|---|
| `no_hold.spice` | the hold does nothing | `tsd_hold`, `tsd_edges` and `hold_us` of every falling run, `tsd_hold_band` and `tsd_end_band` |
| `watch_vbg.spice` | the hold also waits for 1 V at the VBG pin | `tsd_decided_vbglow`, `tsd_edges_vbglow` and `hold_us_vbglow` |
| `no_delay.spice` | the hold has no delay and ends before the ramp does | `tsd_hold` of every run but `200`, `tsd_edges` and `hold_us` of the falling runs, and `tsd_end_band` |
| `hold_past.spice`, `hold_inside.spice` | delays that end the hold 50.75 and 49.75 µs after the ramp | `hold_us` of the falling runs, and nothing |
| `bandgap/dead.spice` | a bandgap that never starts | `vbg` of every run, and every figure of the falling runs but `tsd_hold` and `vbg_settle_mv` |
| `bandgap/slow.spice` | a bandgap that settles with 20 µs | `vbg_settle_mv` of every run, `tsd_edges_200`, `tsd_end_band` and `tsd_edges_band` |
| `supply_load.spice` | 10 kΩ across the supply | every figure |

## The resistor TC study of the monitor

`make restc` runs `puktrip restc specs/tsd.toml`, which repeats `hyst` and `iq` with every `sky130_fd_pr__res_xhigh_po` instance of the monitor and the bandgap replaced by a plain resistor carrying the kit's declared tc1 and tc2. `Replacement::rewrite_deck` in `src/restc.rs` rewrites a whole deck, cells and bench, as `make peak-restc` does for the peaking source. It measures each unit at the corner at 27 °C, checks each plain resistor in ngspice against its unit and its TC, and refuses a deck that holds no kit resistor or keeps one after the rewrite.

At each corner of the specification, the study runs `hyst` at 3.5, 4.5 and 5.5 V and `iq` at 5.5 V, and holds `trip_err`, `dh`, `dh_spread` and `iq_max` to the limits of their locked rows. It writes `doc/restc.md`, then stops with an error when a row fails. It reads every netlist in `build/cells/` and the sizing in `build/size/`, and until `tsd_monitor` and `tsd_bandgap` are built it stops with a message that names the missing netlist. `--corner NAME` and `--vdd V` narrow the study to one corner or one supply, and `iq` runs only when its supply is among those taken. At tt and 4.5 V alone (`puktrip restc specs/tsd.toml --corner tt --vdd 4.5`) the sized monitor with its bandgap trips at +5.97, +6.38 and +7.04 °C with widths of 15.33, 16.21 and 17.22 °C, so `dh_185` fails its limit by 0.72 °C, against +0.43, +0.11 and −0.08 °C and 14.33, 15.03 and 15.78 °C with the kit's flat resistors. At other corners and supplies CODE 10's width fails as well, and there the width difference of CODE 10 and CODE 00 fails its 2 °C limit. The 40-sample Monte Carlo at ss and 3.5 V fails its yield with the declared TC, because CODE 10 trips late in some samples.

`cargo test --release --test restc_monitor` runs the study on behavioural cells with 17 kit units. At 205 °C a plain unit reads 81515.3 Ω in ngspice against 126172.0 Ω·0.646065 = 81515.3 Ω by hand. `iq_max` reads 18.1253, 17.7808 and 18.6067 µA at tt, ss and ff, each as the hand figure gives it, and a monitor whose `iq_max` is 23.9993 µA with flat resistors reads 25.3165 µA with the declared TC and fails the row.

## Requirements

You need Rust (cargo), ngspice, Magic, Netgen, KLayout, Python 3 with its venv module and the machine's `signoff` command on your PATH, and `PDK_ROOT` pointing at a folder that holds `sky130A`. The crate reads and writes layout with gds21 0.2.0 and lef21 0.2.0 from crates.io. The derivation installs the sympy and mpmath versions of `derive/requirements.txt` from PyPI into `build/venv`.

## Building

Run `make` from the project's root. It builds the tool, measures the kit's devices, sizes every cell from `specs/tsd.toml` and writes every view into `build/`.

| Output | Content |
|---|---|
| `build/size/tsd.toml` | the sizing that the view writers read |
| `build/cells/*.spice` | one netlist per cell |
| `build/benches/*.sp` | ngspice testbenches |
| `build/gds/*.gds` | layout |
| `build/lef/*.lef` | abstract views |
| `build/cache/` | every ngspice run of the sizer, the benches and the studies, kept under a hash of its deck and of every file the deck includes |

The committed views in `cells/`, `benches/` and `lef/` are generated by puktrip. After you change the specification or the tool, run `make update` to copy the new views over them, and commit them with the change. Sign-off compares the committed views with the ones just built, so a stale view fails.

The peaking source's equations are derived in sympy by `derive/peak.py`, whose output `derive/peak.txt` is committed and built into the tool. After you change the script, run `make derive` and commit both files. The sizer prints the re-derived eq. 13 optimum of R1 beside the chosen R1, and the residual TC of I_HYST at the design point.

### Limits and refusals

A specification's corners must equal those of a limits file. By default this is the file given by `--limits`, the locked `signoff/tsd.limits.toml`, which holds `specs/tsd.toml`. A specification for another supply range names its own file with the key `limits`, a path relative to the specification's folder. That file holds the corners and an `area` row, as in `tests/cases/spec/supply_45_55.toml`.

The tool refuses a specification with a message that gives the key, the value as written and the bound. It writes nothing in that case, so the previous views stay intact. Besides a missing key, a wrong unit or a corner that differs from its limits file, it refuses any value outside these bounds.

| Key | Bound | Reason |
|---|---|---|
| `supply.max` | at most 5.5 V | rating of the kit's 5 V devices |
| `supply.min` | 3.35 V up to `supply.max` | below it no sensor master keeps the IB pin 0.7 V above VSS at ss and −40 °C |
| `corner[i].vdd` | `supply.min` to `supply.max` | |
| `corner[i].temp`, `bias.ib_at` | −40 to 205 °C | range in which the PNP was measured |
| `trip.codes` | at least 2 °C apart, sweep window inside −40 to 205 °C | closer codes share a ladder tap |
| `trip.hysteresis` | 5 to 30 °C | R4 needs units shorter than 1 µm below, and the release nears the foot of the sweep window above |
| `ladder.vbg` | 1.1 to 1.35 V, and within 11 mV of the VBG that `puktrip size` predicts | what a bandgap on the kit's PNP gives |
| `ladder.current` | area bound up to 1 µA | the ladder takes at most a quarter of the area limit, and 1 µm units at the largest tap step carry about 1.2 µA |
| `bias.ib` | area bound up to the budget | R1 takes at most a quarter of the area limit |
| `peak.ihyst` | 0.25 µA up to the budget | R4 grows as the width over I_HYST |

The area bounds follow from the `area` row of the limits file and the kit's 2 kΩ/sq `res_xhigh_po`. The budget bound keeps I_IN, which is at least 2/3 of IB, and I_HYST, with 2 % added for whole units, within the peaking source's 2.5 µA at 205 °C with low resistors. For `specs/tsd.toml` the ladder current must be at least 58.8 nA, IB at least 0.5138 µA and I_HYST at most 1.293 µA (`cargo test --lib spec`).

### Runs and their outputs

Each step writes into a fresh folder inside `build/` and renames it into place only when the step has succeeded. A sizing that fails keeps the previous `build/measure/` and `build/size/`, and a view step that fails keeps the previous netlists, benches, GDS and LEF. The GDS carries fixed dates, so two builds of one specification give byte-identical files. A deck that ran before, with the same text and the same included files, takes its output and files from `build/cache/` instead of running again, so a second sizing of `specs/tsd.toml` made no ngspice run and took 1.1 s against 82 s, with 143 runs taken from the cache (`puktrip size specs/tsd.toml` twice). `puktrip size` prints both counts. `make clean` empties the cache.

The sizing in `build/size/tsd.toml` records the path of its specification and a hash of its text, and every generated file names that path in its header. `puktrip netlist` and `puktrip tile` refuse to write views from a sizing made from another specification, and tell you to run `puktrip size` on yours first.

You can also run each step alone.

| Command | Action |
|---|---|
| `puktrip derive` | print the ported eq. 11 and the re-derived eq. 13 |
| `puktrip size specs/tsd.toml` | measure the kit's devices and size every cell |
| `puktrip netlist specs/tsd.toml` | write netlists and benches from the last sizing |
| `puktrip tile specs/tsd.toml` | write GDS and LEF from the last sizing |
| `puktrip build specs/tsd.toml` | size, then write every view |
| `puktrip peak-restc specs/tsd.toml` | run the peak bench's temperature sweep with the kit's declared resistor TC and write `doc/peak_restc.md` (`make peak-restc`) |
| `puktrip restc specs/tsd.toml` | run the monitor's `hyst` and `iq` benches with the kit's declared resistor TC and write `doc/restc.md` (`make restc`) |
| `puktrip hyst-run` | run the `hyst` bench's three decks at the corner that sign-off names in its environment, and print the figures; sign-off runs it as the bench's command |

## Testing and sign-off

Run `make test`. It runs the unit and integration tests, checks that `derive/peak.txt` equals a fresh run of `derive/peak.py` (`make derive-check`), rebuilds every view from source, runs `signoff run signoff/tsd.toml` and prints `signoff/pending`. CI runs the same through `.ci/run`. The unit and integration tests run four test programs at a time, so their progress lines mix. On this machine, with 8 cores, `.ci/run` took 25 min 26 s on a fresh clone, of which `signoff run` took about 13 min.

`signoff` is the sign-off command installed on the machine, and the project depends on it. It runs DRC, LVS, extraction and the LEF check on the layout, simulates every bench on the extracted netlists at every corner, and compares the committed views with the built ones. Its last line is the verdict. Only a last line of SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each with its reason. CI fails on SIGNOFF FAIL and SIGNOFF ERROR.

While you design, `signoff sim signoff/tsd.toml peak --schematic` runs one bench on the schematic and prints its figures. `make peak-check`, `make ladder-check` and `make comp-check` compare the sizer with ngspice on the schematic of the peaking source, of the sensor with the ladder, and of the comparator. The second uses `benches/ladder.sp`, which drives VBG and IB from bench sources and a bench current into R4, at the supply of the typical corner. `make bandgap-check` does the same for the bandgap. It holds VBG within 5 mV at 27, 175 and 205 °C, IB within 3 % and the supply current at the worst point within 10 %, compares ΔV_EB with V_T ln N, and runs 40 mismatch samples of its own, against which the sizer's σ(VBG) must lie within 30 %.

## Adding a cell

Each cell is one entry of the list in `src/cells/mod.rs`, in its own file under `src/cells/`. The entry sizes the cell from the specification and the cells sized before it, prints its sizing, and returns its netlist, benches and layout views. Device groups are a type of the cell, such as `PeakDevice`, which both the netlist and the tiler use, so a renamed group fails at compile time.

## Files

| Path | Content |
|---|---|
| `specs/tsd.toml` | the input specification |
| `derive/` | the sympy derivation, its pinned requirements and its committed output |
| `signoff/tsd.limits.toml` | locked limits and corners, never edited |
| `signoff/tsd.toml` | sign-off configuration |
| `signoff/pending` | every figure not met yet and every part not built yet |
| `doc/design_review.rst` | the design review's findings and what covers each |
| `benches/bandgap.sp`, `benches/bandgap_mc.sp` | the bandgap's bench and its mismatch bench, generated by puktrip |
| `doc/peak_restc.md` | the declared resistor TC study of the peaking source, generated by `make peak-restc` |
| `tests/cases/` | test inputs |
