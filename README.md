# puktrip

puktrip sizes and lays out a thermal-shutdown monitor with its bandgap on the SKY130 process. It sizes every cell from closed-form equations and from slopes that it measures on the kit's devices in ngspice. It then writes a SPICE netlist per cell, ngspice testbenches, GDS and LEF. The design ports the peaking current source of "Design Options for Thermal Shutdown Circuitry with Hysteresis Width Independent on the Activation Temperature" (Section II.C) from bipolar transistors to 5 V PMOS in weak inversion.

This release lays out the peaking source `tsd_peak` and sizes the bandgap `tsd_bandgap`, the sensor `tsd_sensor` and the ladder `tsd_ladder` at schematic level. The other cells of the monitor, and the layouts still to come, are listed in `signoff/pending` until they are built.

## The peaking source

`tsd_peak` turns the bias current IB into the hysteresis current I_HYST while its enable input is high. The sizer places M2 and M3 in weak inversion and sets R3 so that x = I_R3·R3/(n·V_T) lies between 0.9 and 1.0, just below the peak of I_HYST. It refuses any sizing in which x exceeds 1 at any corner from 120 to 205 °C.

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
| `ihyst_vdd_pct` | 3.5 to 5.5 V | spread of I_HYST over supply |
| `ihyst_temp_pct` | 100 to 180 °C | spread of I_HYST over temperature |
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

## The hysteresis bench

`src/hyst.rs` writes the `hyst` bench of `tsd_monitor` with its bandgap. The bench waits for both cells, so `puktrip build` does not write it yet and sign-off does not run it. You can run its method on a behavioural loop with `cargo test --release --test hyst_loop`.

The bench finds the trip and the release of each code by bisection over the sweep window, which runs from the lowest code minus 35 °C to the highest code plus 20 °C. Each step is a 53 µs transient at one temperature. A source in series with the VBG pin first pulses by −500 mV to release TSD or by +500 mV to trip it, and then returns to zero. TSD at the end of the step tells whether the state holds. The trip is where a released start turns tripped, and the release is where a tripped start falls back. The bench takes the window's two ends and then 11 halvings, which resolve 0.04 °C over the 75 °C window of the default codes. A `.dc temp` sweep cannot do this, because ngspice solves each temperature afresh and keeps no state.

| Figure | Meaning |
|---|---|
| `trip_err_165`, `trip_err_175`, `trip_err_185` | trip temperature minus the code, in °C |
| `dh_165`, `dh_175`, `dh_185` | trip minus release temperature, in °C |
| `dh_spread` | width of the hottest code minus that of the coldest, in °C |
| `ok` | 1 when every code trips within ±10 °C with a width of 10 to 20 °C, else 0 |
| `trip_c_165`, `release_c_165` and so on | trip and release temperatures, in °C |

The names follow the codes of your specification. Each step runs four checks, and a step that fails one prints a line starting with `hyst check` or `rail check` and fails the whole run. Every figure of that run is then printed as 1e9 and `ok` as 0.

| Check | A step fails when |
|---|---|
| set state | TSD is not within 10 % of the rail of the set state during the last 2 µs of the pulse |
| decision | TSD ends between 10 % and 90 % of VDD |
| bandgap | VBG ends below 80 % of the specification's VBG, or IB below half of the specification's IB at the window's cold end |
| rails | the supply current exceeds 100 µA, or a probed node leaves ground or VDD by more than 0.1 V |

The set-state check matters most. A pulse that cannot move the comparator past the hysteresis step would otherwise read a narrower band. A code whose trip or release lies outside the window prints 1e9 for its own figures, and for `dh_spread` when it is the hottest or the coldest code.

### The behavioural loop

`tests/cases/hyst/loop.spice` has the monitor's ports. Its V_NTC falls 1.76 mV/K, its reference is a share of VBG, and its comparator is bistable, with a step of the width times 1.76 mV/K fed back while TSD is high. `cargo test --release --test hyst_loop` gave these figures at 3.5, 4.5 and 5.5 V alike.

| Code | Trip error set | Trip error read | Width set | Width read |
|---|---|---|---|---|
| 165 °C | +2 °C | +1.970 °C | 14.5 °C | 14.430 °C |
| 175 °C | −1 °C | −1.036 °C | 15 °C | 14.942 °C |
| 185 °C | +3 °C | +2.990 °C | 15.8 °C | 15.746 °C |

`dh_spread` reads 1.317 °C against 1.3 °C set. The loop's finite comparator gain narrows each width by about 0.05 °C. The same test runs the wrong circuits below, and each must fail as stated.

| Case | Wrong circuit | Result |
|---|---|---|
| `weak_pulse.spice` | the pulse moves the reference by 15 mV against a 26.4 mV step | 38 steps fail the set-state check, every figure 1e9 |
| `soft.spice` | comparator gain of 20 per volt, so the loop has one state | TSD ends between the rails, every figure 1e9 |
| `supply_load.spice` | 10 kΩ across the supply | rail check, every figure 1e9 |
| `bias_no_ib.spice`, `bias_stuck.spice` | no IB, or a bandgap stuck at zero current | bandgap check, every figure 1e9 |
| `trip_past_window.spice`, `release_past_window.spice` | trip 0.1 °C above or release 0.1 °C below the window | that code's figures 1e9 |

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

The committed views in `cells/`, `benches/` and `lef/` are generated by puktrip. After you change the specification or the tool, run `make update` to copy the new views over them, and commit them with the change. Sign-off compares the committed views with the ones just built, so a stale view fails.

The peaking source's equations are derived in sympy by `derive/peak.py`, whose output `derive/peak.txt` is committed and built into the tool. After you change the script, run `make derive` and commit both files. The sizer prints the re-derived eq. 13 optimum of R1 beside the chosen R1, and the residual TC of I_HYST at the design point.

### Limits and refusals

A specification's corners must equal those of a limits file. By default this is the file given by `--limits`, the locked `signoff/tsd.limits.toml`, which holds `specs/tsd.toml`. A specification for another supply range names its own file with the key `limits`, a path relative to the specification's folder. That file holds the corners and an `area` row, as in `tests/cases/spec/supply_45_55.toml`.

The tool refuses a specification with a message that gives the key, the value as written and the bound. It writes nothing in that case, so the previous views stay intact. Besides a missing key, a wrong unit or a corner that differs from its limits file, it refuses any value outside these bounds.

| Key | Bound | Reason |
|---|---|---|
| `supply.max` | at most 5.5 V | rating of the kit's 5 V devices |
| `supply.min` | 3 V up to `supply.max` | the sensor's IB node sits two PMOS gate-source drops, about 2.4 V at ss and −40 °C, below VDD |
| `corner[i].vdd` | `supply.min` to `supply.max` | |
| `corner[i].temp`, `bias.ib_at` | −40 to 205 °C | range in which the PNP was measured |
| `trip.codes` | at least 2 °C apart, sweep window inside −40 to 205 °C | closer codes share a ladder tap |
| `trip.hysteresis` | 5 to 30 °C | R4 needs units shorter than 1 µm below, and the release nears the foot of the sweep window above |
| `ladder.vbg` | 1.1 to 1.35 V, and within 11 mV of the VBG that `puktrip size` predicts | what a bandgap on the kit's PNP gives |
| `ladder.current` | area bound up to 1 µA | the ladder takes at most a quarter of the area limit, and 1 µm units at the largest tap step carry about 1.2 µA |
| `bias.ib` | area bound up to the budget | R1 takes at most a quarter of the area limit |
| `peak.ihyst` | 0.25 µA up to the budget | R4 grows as the width over I_HYST |

The area bounds follow from the `area` row of the limits file and the kit's 2 kΩ/sq `res_xhigh_po`. The budget bound keeps I_IN, which is at least 2/3 of IB, and I_HYST, with 2 % added for whole units, within the peaking source's 2.5 µA at 205 °C with low resistors. For `specs/tsd.toml` the ladder current must be at least 52.6 nA, IB at least 0.5138 µA and I_HYST at most 1.293 µA (`cargo test --lib spec`).

### Runs and their outputs

Each step writes into a fresh folder inside `build/` and renames it into place only when the step has succeeded. A sizing that fails keeps the previous `build/measure/` and `build/size/`, and a view step that fails keeps the previous netlists, benches, GDS and LEF. The GDS carries fixed dates, so two builds of one specification give byte-identical files.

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

## Testing and sign-off

Run `make test`. It runs the unit and integration tests, checks that `derive/peak.txt` equals a fresh run of `derive/peak.py` (`make derive-check`), rebuilds every view from source, runs `signoff run signoff/tsd.toml` and prints `signoff/pending`. CI runs the same through `.ci/run`.

`signoff` is the sign-off command installed on the machine, and the project depends on it. It runs DRC, LVS, extraction and the LEF check on the layout, simulates every bench on the extracted netlists at every corner, and compares the committed views with the built ones. Its last line is the verdict. Only a last line of SIGNOFF PASS means that the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, each with its reason. CI fails on SIGNOFF FAIL and SIGNOFF ERROR.

While you design, `signoff sim signoff/tsd.toml peak --schematic` runs one bench on the schematic and prints its figures. `make peak-check` and `make ladder-check` compare the sizer with ngspice on the schematic of the peaking source and of the sensor with the ladder. `make bandgap-check` does the same for the bandgap. It holds VBG within 5 mV at 27, 175 and 205 °C, IB within 3 % and the supply current at the worst point within 10 %, compares ΔV_EB with V_T ln N, and runs 40 mismatch samples of its own, against which the sizer's σ(VBG) must lie within 30 %. The second uses `benches/ladder.sp`, which drives VBG and IB from bench sources and a bench current into R4.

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
