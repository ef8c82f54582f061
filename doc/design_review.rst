Design review findings
======================

This page lists every finding of the design review of the monitor's plan. For each one you find the case that fails, its severity, the fix or the reason there is none, and the test or run that covers it. Findings keep the numbers of the review. A finding that is only partly covered names the part that runs now and the part that waits, and an entry marked open names the part that will cover it.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - M3 works at a V_SD near VDD while M2 sits near 0.55 V, so the drawn S3/S2 is not the real ratio. I_HYST follows VDD, and ΔH then spans a ratio of 1.26 over supply and codes against the 1.22 that the width limit allows.
     - high
     - Cascode M3 and every bias mirror output in the sensor and the comparator tail. The sizer reads each ratio at the device's real V_SD.
     - Covered on ``tsd_peak`` by the ``peak`` bench, which prints ``ihyst_vdd_pct``, and by ``tests/peak_vs_ngspice.rs``, which holds the sizer within 5 % of ngspice on the schematic at 3.5, 4.5 and 5.5 V. Open with ``tsd_monitor``: the ``hyst`` width rows at all three supplies. Covered on ``tsd_comp``, whose tail is cascoded: its sizer refuses a tail more than 5 % from IB at any corner and common mode it solves, and ``tests/comp_vs_ngspice.rs`` holds the tail and the second stage within 5 % of ngspice (1.0007 against 1.000 µA, 0.6256 against 0.6285 µA). Open with ``tsd_sensor``: its cascoded mirror in a layout.
   * - 2
     - Cancelling the code spread with R1 by eq. 13 of the paper (Section II.C) forces x past 1. I_HYST then collapses at high supply, giving a ΔH of 9.6 °C at 5.5 V, and a falling M1 drive raises I_HYST, so TSD can sit between the rails.
     - high
     - Take I_IN from a switched NMOS mirror of IB, independent of VDD. Hold x between 0.9 and 1 and never above 1 at any corner. R1 is only the off-state pull-up, with V_SG2/R1 below 5 % of I_IN. Eq. 13 is printed with its residual and not used to cancel. The sizer refuses a code spread above 1.6 °C.
     - Covered on ``tsd_peak`` by the sizer's unit tests in ``src/sizer/peak.rs``. They refuse x just past 1 and pass x just inside it, refuse x below 0.9 at the design point, check the R1 share limit on both sides, and find the worst point in either order. Covered by ``derive/peak.py``, whose sympy run proves that at x = 1 the TC of I_HYST is 1/T0 − α whatever R1 is. ``make derive-check`` reruns it in ``make test``, and the unit test ``residual_at_peak_ignores_r1`` in ``src/equations.rs`` checks the same in Rust. Covered by the ladder sizer's spread gate in ``src/sizer/ladder.rs`` with the unit tests ``spread_just_past_the_limit_is_refused`` and ``spread_finds_the_codes_in_either_order``. The ``hyst`` bench fails any step that ends with TSD between 10 % and 90 % of VDD, The open-loop ``hyst`` bench fails a search with more than two points between 10 % and 90 % of VDD, which ``tsd_between_the_rails_fails_the_run`` in ``tests/hyst_loop.rs`` shows on a loop whose comparator gain is 20 per volt. On the schematic of ``tsd_monitor`` with ``tsd_bandgap`` at 5.5 V every code trips within +0.47 °C with widths of 14.57 to 16.16 °C at tt, ss and ff (``signoff sim signoff/tsd.toml hyst --schematic --samples 0``). Open: the same rows after extraction.
   * - 3
     - The current budget added nominal values and left out the IB reference branch. At the worst point, with IB set to 1 µA at 27 °C, the lines add to about 28 µA against 25 µA.
     - medium
     - Define IB as 1 µA at 175 °C and write every budget line at the worst point of the ``iq`` bench (5.5 V, 205 °C, ff with low resistors, tripped). The total is about 18 µA.
     - The specification reader's unit test holds IB at 1 µA at 175 °C. The ``iq`` bench of ``src/iq.rs`` reads both states from −40 to 205 °C with each branch printed. On behavioural cells, ``cargo test --release --test iq_loop`` reads 15.7537 µA at the worst point against 15.753 µA by hand, and fails 25.0574 µA while passing 24.9508 µA. Open with ``tsd_monitor``: the ``iq`` row at ff and the sizer test that sums the budget at that point.
   * - 4
     - The trip-error budget left out the bandgap opamp offset, which reaches the tap at about 1.7 °C per mV. With inputs of W/L 100 at L 0.5 µm, σ_trip is about 6.2 °C and the 40-sample yield about 89 % against 90 %.
     - medium
     - Size the bandgap opamp and the comparator for an offset σ of at most 1 mV, about 300 µm² of gate per 5 V PMOS input. The sizer prints σ_trip from the kit's mismatch data.
     - Covered for the comparator. ``puktrip size specs/tsd.toml`` prints the offset σ of ``tsd_comp`` from the spread of its devices in the kit's mismatch models, 0.698 mV for 26 input units of 20/1.5 µm a side. The row ``comp_offset_sigma`` holds the σ of 40 fixed-seed samples of the ``compmc`` bench to 1 mV after extraction, with 0.629 mV at tt as the worst corner (``signoff run signoff/tsd.toml``). ``tests/comp_vs_ngspice.rs`` reads 0.638 mV over 40 samples of its own on the schematic at tt and 175 °C, within 30 % of the sizer and within 40 % of 0.608 mV by hand from 12 mV·µm over the inputs' gate area (``make comp-check``). On the schematic of ``tsd_monitor`` with ``tsd_bandgap``, the 40 fixed-seed samples of the ``hyst`` bench at ss and 3.5 V all pass, ``mc_yield`` 1, with trip errors from −4.45 to +3.51 °C and σ(ΔH) of 0.820 °C at 175 °C (``signoff sim signoff/tsd.toml hyst --schematic --corner ss --at vdd=3.5 --samples 40``). Open: the same rows after extraction. Covered on ``tsd_bandgap`` by its sizer, which takes the fewest opamp input units that hold the input offset σ within 1 mV and σ(VBG) within 7.5 mV (36 units of 10/2.5 µm a side, 0.71 mV, 7.49 mV from ``puktrip size specs/tsd.toml``), with the unit tests ``offset_just_past_either_target_is_refused`` in ``src/sizer/bandgap.rs``. Covered by the own row ``vbg_sigma``, σ(VBG) of at most 10 mV over 40 fixed-seed samples of ``benches/bandgap_mc.sp``, and by ``sigma_matches_a_mismatch_run`` in ``tests/bandgap_vs_ngspice.rs``, which holds the sizer's σ within 30 % of its own 40-sample run. The trip budget of ``puktrip size specs/tsd.toml`` now takes σ(VBG) of the sized bandgap, 1.59 °C, and the offset σ of the sized comparator, 0.40 °C, in place of the plan's estimates.
   * - 5
     - The planted fault that flips the sign of the PNP TC could pass. The sizer sized R4 from an absolute slope, and the wrongly extrapolated V_NTC is off by only 37 mV at 165 and 185 °C, inside a 15 % tolerance.
     - medium
     - The sizer refuses a slope that is not negative. The test holds the slope within 10 % of the ngspice sweep and V_NTC at 165 and 185 °C within 5 mV, and every sizer tolerance is 5 % or 5 mV.
     - Covered by the unit test ``slope_of_zero_is_refused`` in ``src/sizer/ladder.rs`` and by ``tests/ladder_vs_ngspice.rs``, which holds the slope within 10 %, V_NTC at each code and each tap within 5 mV, and each tap rise within 5 % of the schematic. Covered by the ``pnp_tc_sign`` fault of ``signoff/tsd.toml``: its patch flips the slope's sign in a copy, and ``make ladder-check`` must then fail.
   * - 6
     - A fixed sweep window of 120 to 205 °C breaks for legal codes away from the defaults. With codes of 140, 150 and 160 °C at ss, a 130 °C trip releases near 115 °C, so the falling sweep ends still tripped and the rising sweep starts inside the band.
     - medium
     - The window runs from the lowest code minus 35 °C to the highest code plus 20 °C. The specification reader refuses codes whose window leaves the PNP's measured range of −40 to 205 °C and names the key.
     - Covered by the unit test ``window_edges`` in ``src/spec.rs``, which accepts a window ending on each edge of the range and refuses one a degree past it with the key named. Covered by ``tests/spec_cases.rs``, which runs every case in ``tests/cases/spec/``, among them ``codes_130.toml`` (accepted) and ``codes_200.toml`` (refused with the key named). The sizer sweeps the PNP over the same window and refuses a release that falls below it. Covered on a behavioural loop by ``tests/hyst_loop.rs``. It runs the ``hyst`` bench over the 95 to 170 °C window of ``codes_130.toml`` and reads every trip and width within 0.2 °C, and a trip or release 0.1 °C past either end of the default window prints its figures outside every limit. Open with ``tsd_monitor``: the ``hyst`` bench sweeping the accepted case through both edges.
   * - 7
     - Two numbers were wrong. Doubling R3 at fixed I_R3 leaves 37 % of I_HYST, not 74 %. The ``res_xhigh_po`` body TC is −1.47e-3 − 5e-7·rs, about −2.47e-3/K, not −1.47e-3/K.
     - low
     - Both are corrected in the plan.
     - Covered by the ``r3_twice`` fault of ``signoff/tsd.toml``, which ``tests/peak_vs_ngspice.rs`` catches through ``make peak-check``. With the fault's patch applied, ``make peak-check`` reads 0.493 µA on the schematic, 38 % of the sized current. Open with ``tsd_monitor``: the ``restc`` study, which uses the corrected TC.
   * - 8
     - The ``hyst`` bench relied on ``.dc temp`` keeping the state from point to point, which ngspice does not do. On a bistable behavioural loop with a 28 mV hysteresis step, the rising sweep trips and the falling sweep releases at the same 176.5 °C, although the tripped state holds down to about 162 °C.
     - high
     - First fixed with set-state transients. That bench could not run on the sized cells (finding 20 below), so the bench now forces the monitor's inner EN and finds each crossing open loop, where the loop has one state at every temperature.
     - Superseded by finding 20 below. Before it, covered by ``tests/hyst_loop.rs``, which runs the generated ``hyst`` bench on the behavioural loop of ``tests/cases/hyst/`` and holds every trip error and width within 0.2 °C of the value set. ``cargo test --release --test hyst_loop`` reads widths of 14.430, 14.942 and 15.746 °C against 14.5, 15 and 15.8 °C set, at 3.5, 4.5 and 5.5 V. On the sized sensor, ladder and peaking source with an ideal comparator and bandgap, ``cargo test --release --test hyst_cells`` ran with VBG at the bandgap's 1.3166 V at tt and 4.5 V. The bisections give trips of 165.14, 174.92 and 184.66 °C and widths of 14.32, 14.98 and 15.60 °C against 14.35, 14.98 and 15.63 °C from the sizer, but the first step of CODE 01 solves to a false operating point of the ladder's resistor chain, so the test lists the run as a miss. Open: the ``hyst`` rows on ``tsd_monitor`` with ``tsd_bandgap``, whose operating points the bench does not solve yet, as ``signoff/pending`` says.
   * - 13
     - The power-on hold would re-fire during the −500 mV set pulse of the ``hyst`` bench. The pulse puts about 0.7 V on the VBG pin, so a hold that judges VBG re-asserts, TSD stays high through the release pulse, and the bench reads a width of zero or fails every step.
     - high
     - The hold of ``tsd_comp`` watches only IB and a delay. A mirror of IB/8 charges the hold capacitor, and TSD and EN stay high until two inverters see it charged. The cell has no VBG pin.
     - Covered on ``tsd_comp`` by the rows ``comp_hold`` and ``comp_hold_time`` of the ``comp`` bench after extraction. With the supply ramped over 10 µs and IB from 20 µs, TSD stays high until the hold ends 11.6 to 27.3 µs after IB and then falls for a released input. It stays high throughout without IB and for a tripped input. ``tests/comp_vs_ngspice.rs`` holds the bench's hold within 15 % of the sizer's C·V/I (19.55 against 19.13 µs at tt). Covered by the ``hold_removed`` fault, which feeds VDD to the output gates in place of the hold and must fail ``comp_hold``. Covered on the schematic of ``tsd_monitor`` with ``tsd_bandgap`` by the ``startup_vbglow`` rows. With VBG held 500 mV low until 70 µs, the hold keeps TSD high and the comparator then releases it at tt, ss and ff (``tsd_decided`` at most 7.8e-8 of VDD, the hold ending 17.4 to 27.1 µs after the ramp, ``signoff sim signoff/tsd.toml startup_vbglow --schematic``). The fault ``hold_removed_startup`` applies the same patch and must fail ``startup_vbglow_tsd_hold``. The open-loop ``hyst`` bench no longer moves the VBG pin, so the case cannot arise there.

Second review
-------------

A second reading of the plan found three more cases. Each was checked with the shortest run that shows it, where one exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The current budget holds only because ngspice leaves ``res_xhigh_po`` flat over temperature. With the kit's declared tc1 and tc2, a resistor at 205 °C has 0.646 of its 27 °C value (an ngspice run of a plain resistor carrying them). Every current set by a resistor then grows by about 1.55, and a hand calculation on the plan's current budget puts the total at the ``iq`` bench's worst point near 27.5 µA against 25 µA.
     - medium
     - Run ``iq`` a second time at ff with the declared tc1 and tc2 applied, hold it to 25 µA too, and size IB and the branch currents so that both runs pass.
     - ``make restc`` runs ``iq`` at tt, ss and ff with every ``res_xhigh_po`` rewritten to carry the declared TC and holds it to 25 µA. On behavioural cells, ``cargo test --release --test restc_monitor`` reads a plain unit at 205 °C within 0.1 % of its hand value, and fails a monitor that reads 23.9993 µA with flat resistors and 25.3165 µA with the declared TC. Open with ``tsd_monitor`` and ``tsd_bandgap``, as the ``puktrip:study:restc`` row of ``signoff/pending`` says.
   * - C2
     - A ±100 mV set pulse at VBG can miss a hysteresis width that is too wide. The pulse moves a tap by its share of VBG, and where that is less than the true width, the bench reads a narrower band. With the sensor as ``puktrip size specs/tsd.toml`` sizes it (one W0p68L0p68), the 185 °C tap is 38 % of VBG, so the pulse reaches 21.7 °C against a predicted width of 15.7 °C. The case does not fail for this sizing, but an array of eight PNPs would make it fail.
     - high
     - First fixed with pulses of about ±500 mV. The open-loop bench of finding 20 sets no state by a pulse, so a pulse cannot fall short. Its own risk of that kind, a force that does not reach the peaking source, fails the run when forcing EN high raises V_REF of CODE 00 by less than half the tap rise that the sizer predicts.
     - Covered by ``a_force_that_does_not_reach_the_source_fails_the_run`` in ``tests/hyst_loop.rs``, on a loop whose step follows TSD instead of EN: every figure is printed outside its limits (``cargo test --release --test hyst_loop``). On the sized cells at tt and 4.5 V, forcing EN raises V_REF by 26.58 mV against the sizer's 26.76 mV (``signoff sim signoff/tsd.toml hyst --schematic``).
   * - C3
     - At power-up inside the hysteresis band, the state of TSD depends on whether V_REF or V_NTC settles first. A dip during a real shutdown can then re-enable the load before the die has cooled.
     - medium
     - State the power-up state, hold the comparator's feedback in it until VBG and IB have settled, and add a ``startup`` run at 165 °C with CODE 01.
     - The ``startup`` bench of ``src/startup.rs`` ramps VDD at −40, 27 and 200 °C, at the middle of CODE 01's band as ``hyst`` measures it, and there with VBG held 500 mV low past the longest hold. On behavioural cells, ``cargo test --release --test startup_loop`` passes a good hold and fails a hold that does nothing (``tsd_hold_vbglow`` 0 against at least 0.9), a hold that watches VBG (``tsd_decided_vbglow`` 1 against at most 0.1) and a hold without its delay. On the schematic of ``tsd_monitor`` with ``tsd_bandgap`` the fix does not hold yet (``signoff sim signoff/tsd.toml startup_hot --schematic``). The hold counts its delay from IB, and IB flows well before VBG has settled, so the comparator decides while VBG is still 27 to 311 mV below its end value. Inside the band TSD then releases at tt, ss and ff (``tsd_end`` 5.3e-8 of VDD against at least 0.9), and at 200 °C it falls and trips again at tt and ss. Open in ``signoff/pending``: a hold that outlasts VBG's settling, or a faster start of the bandgap.

Second review of the plan
-------------------------

The second reading of the plan gave findings 9 to 16. The rows below are those that ``tsd_bandgap`` now covers. Findings 9 to 11 and 16 are covered by the rows R1 to R3 and R5 above, and findings 13 and 15 wait for ``tsd_monitor``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The IB pin has no headroom when cold. At ss, −40 °C and 3.5 V the sensor's master leaves 0.442 V, and a self-biased NMOS cascode sink needs about 1.1 V.
     - medium
     - A wide-swing cascode sink in the bandgap, good to 0.5 V, and a sensor master sized for at least 0.7 V at the pin.
     - The master is covered by row R4 above. Covered on ``tsd_bandgap`` by its wide-swing sink, whose cascode bias is a diode of two 0.5/16 µm units in series, and by the own row ``ib_compliance``, which holds the change of IB between a pin at 2 V and at 0.5 V to 1 % at every corner. Open with ``tsd_monitor``: the ``startup`` and ``iq`` benches at −40 °C with the real pin.
   * - 14
     - The declared resistor TC shifts the trip by +4 to +5.5 °C. IB and the core current rise 1.44 times at 175 °C and VBG rises by about 14 mV.
     - high
     - A systematic line in the trip budget, own rows in the ``restc`` study, and a zero-TC composite for the bandgap's PTAT resistor as the candidate cure.
     - Covered on ``tsd_bandgap`` by its sizer, which runs the cell at 175 °C with every ``res_xhigh_po`` replaced by a plain resistor carrying the kit's tc1 and tc2 and prints VBG 1.3312 V against 1.3166 V (+14.6 mV) and IB 1.444 µA against 1.003 µA (+44 %) (``puktrip size specs/tsd.toml``), and predicts 4.82 µA against the 6.2 µA budget line at the worst point. The sizer draws the plain resistor, so the shift stands. Open in ``signoff/pending``: the zero-TC composite and the ``restc`` rows of ``tsd_monitor``.
   * - 15
     - A ``startup`` row at a fixed 165 °C fails legal parts. A trip error of +5.5 °C with a ΔH of 15 °C puts the release at 165.5 °C, so the die is released after the hold although every specification row passes.
     - medium
     - Start up at the middle of the band that ``hyst`` measures at the same corner and supply.
     - Covered by ``startup::band_middle``, which takes the middle of CODE 01's band from a ``hyst`` run and refuses a run that failed or found no trip or release. ``cargo test --release --test startup_loop`` takes it from the open-loop ``hyst`` bench on the behavioural loop, 167.493 °C at 3.5 V against 167.5 °C set. Covered in part on ``tsd_monitor``: the ``startup_hot`` and ``startup_vbglow`` rows hold their runs at the middle that the sizer predicts at tt and 4.5 V, 167.467 °C, at every corner, and the unit test ``signoff_holds_every_figure_of_the_decks_to_the_bench_bounds`` holds ``signoff/tsd.toml`` to it. ``hyst`` now runs on the sized cells and puts the middle at 167.59 °C at tt and 4.5 V, 0.13 °C above the sizer's (``signoff sim signoff/tsd.toml hyst --schematic --samples 0``). Open: the rows' middle taken from ``hyst`` at each corner and supply.

Review of the landed cells
--------------------------

A review re-simulated the landed ``tsd_peak``, ``tsd_sensor`` and ``tsd_ladder`` with its own decks. Its figures reproduced the project's to 0.1 %. The table lists what it found wrong. Figures after extraction come from ``signoff run signoff/tsd.toml``, and schematic figures from ``signoff sim signoff/tsd.toml peak --schematic --corner CORNER``.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ``peak`` bench tied EN to VDD, so the off state was never simulated. With MNK's drain moved from NZ to B, M1 is bypassed and the source is always on, and sign-off gave the same verdict as for the good cell.
     - high
     - The bench prints ``ihyst_off_na`` with EN low at 5.5 V and 205 °C, and the own row ``ihyst_off`` holds it to 20 nA at every corner. The layout labels every inner net, so that the bench probes the same nets in a faulted extraction.
     - Covered by the row ``ihyst_off``: 12.08 nA at ff after extraction, 1.91 nA at tt and 3.92 nA at ff on the schematic. Covered by the ``m1_bypass`` fault, which ``signoff run`` catches on that row with 1612 nA at ff.
   * - R2
     - A source past its peak differs from a good one by under 0.2 % in I_HYST, so the bench could not tell on which side of the peak it works. Only the sizer's model kept x below 1.
     - high
     - The bench prints ``dihyst_dib``, the relative change of I_HYST over that of IB for IB stepped by ±5 %, at 120, 175 and 205 °C. The own row ``dihyst_dib`` holds it above zero at every corner.
     - Covered by the row ``dihyst_dib``: 0.0538 at ss after extraction, the least of nine points. Covered by ``bench_figures_match_the_sizer`` in ``tests/peak_vs_ngspice.rs``, which holds the bench's figure at 175 °C within 30 % of the sizer's model with the same sign (0.0666 against 0.0527 at tt, where 1 − x is 0.0501).
   * - R3
     - Without its ``.nodeset``, ngspice could settle the ``peak`` bench in a false operating point with node B below VSS and the supply sinking milliamperes, and a bad point inside a sweep showed only as a missed stretch row.
     - high
     - Every point of the bench checks the supply current against 100 µA and every node of the cell against −0.1 V to VDD + 0.1 V. A point outside sets the figures of its sweep to a value outside every limit and prints a ``rail check`` line.
     - Covered by ``rail_check_judges_the_bench_points`` in ``tests/peak_vs_ngspice.rs``. It solves ss, 190 °C and 5.4 V with and without the guesses, finds both on the rails and equal within 0.1 %, and shows that a 40 kΩ load on VDD makes the check fire. Covered by ``rail_check_fires_just_past_each_bound``, which puts the supply current at 99 and 101 µA and a node at 0.9 and 1.1 times the margin past each rail. An 84-point scan of ss, tt and ff from −40 to 205 °C at 3.5 to 5.5 V found no false point without the guesses for the sized cell.
   * - R4
     - At ss, −40 °C and 3.5 V, the sensor's IB pin sat at 0.442 V, below the 0.7 V that the bandgap's wide-swing sink needs.
     - high
     - The sizer adds mirror stacks side by side and cascode units, least gate area first, until ngspice puts the pin at least 0.7 V above VSS at that point. It chose three stacks of four 2/2.5 µm units per side and six 5/1 µm cascode units, 180 µm² of gate. The widening costs 0.01 °C of trip σ (0.23 against 0.22 °C).
     - Covered by ``tests/ladder_vs_ngspice.rs``, which holds the sizer's pin voltage within 50 mV of ngspice on the ``tsd_sensor`` netlist (0.7038 V from both). The margin over 0.7 V is 3.8 mV. Covered by the ``pin_body_tied`` fault, which removes the cascode's body effect from the sizer's deck and must fail ``make ladder-check`` (0.8219 V sized against 0.4420 V on the netlist).
   * - R5
     - The trip budget's sensor line took V_NTC at a fixed IB, which moves by about ±3.5 °C between resistor corners because the kit sets the PNP's saturation current in its resistor corner files.
     - medium
     - The sensor line now takes V_NTC at 175 °C with IB scaled by the typical over the corner resistance, as the bandgap's PTAT current is, and the sizer's budget says which IB it assumes. The line's bound falls from 3.07 to 0.09 °C.
     - Covered by ``tests/ladder_vs_ngspice.rs``, which compares the line with ngspice on the netlist at the high and low resistor corners (−0.07 and +0.09 °C, against +3.27 and −3.83 °C at a fixed IB). Covered by the ``bias_tracking_inverted`` fault, which scales IB the wrong way and must fail that comparison.
   * - R6
     - The ``ihyst_temp`` pending reason blamed the resistor model alone.
     - low
     - The reason now says that the spread comes from the topology. I_HYST follows V_T/R3 at a fixed x, and ``derive/peak.txt`` shows that no physical R1 flattens it below the peak. ``make peak-restc`` runs the bench's temperature sweep on the schematic with every ``res_xhigh_po`` replaced by a plain resistor carrying the kit's declared tc1 and tc2.
     - Covered by ``doc/peak_restc.md``, which ``make peak-restc`` generates. At tt and 3.5 V the spread is 19.34 % with the kit's flat resistors, 39.37 % with the declared TC in the cell and the bench's IB resistor (39.08 % by hand) and 33.31 % in the cell only. The ``puktrip:figure:ihyst_temp`` row of ``signoff/pending`` quotes these figures and stays open until the positive-TC share of R3 is tried.
   * - R7
     - The ``pnp_tc_sign`` fault is caught by the sign guard only, not by the comparison with ngspice.
     - low
     - The header of ``pnp_tc_sign`` says that the sign guard catches it. The own fault ``pnp_slope_half`` halves the slope with its sign kept, which the guard lets through.
     - Covered by the ``pnp_slope_half`` fault of ``signoff/tsd.toml``, which ``signoff run`` catches through ``make ladder-check``: the simulated slope of −1.764 mV/K at 165 °C is 100 % off the predicted −0.882 mV/K against a tolerance of 10 %.
   * - R8
     - The landed cell drew 6.07 µA with EN high and 1.89 µA with EN low at 5.5 V, 205 °C, ff with low resistors, against a budget line of 2.5 µA for I_IN and I_HYST.
     - medium
     - The sizer tries I_IN mirror ratios from the largest I_IN down and keeps the first that meets the budget line with MC2 and M2 more than 4·V_T from the edge of saturation. It chose I_IN = 2/3 of IB with S3/S2 = 5 and R1 at 0.35 µm width, 41.3 MΩ.
     - Covered by the sizer, which prints 2.409 µA for I_IN and I_HYST at the worst point. Covered by ``bench_figures_match_the_sizer``, which holds the bench's supply current at that point within 5 % of the sizer (4.125 against 4.082 µA with EN high and 1.683 against 1.674 µA with EN low on the schematic). After extraction the bench gives 4.13 and 1.69 µA.

Third review
------------

The third review re-simulated the monitor at schematic level with the bandgap, tried ways to measure its trip and release, and ran the held-out and malformed specifications. Findings 17 to 26 keep its numbers. The rows that another part of the work covers say so.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The power-on hold ends before VBG has settled, so TSD comes up released inside the band.
     - high
     - A faster start-up of the bandgap, a READY output that rises once VBG has settled, and a hold that waits for it.
     - Open: the ``startup_*`` rows of ``signoff/pending`` hold the figures, and the bandgap's repair is not built yet.
   * - 18
     - The bandgap opamp's input pair runs out of V_SD when hot at ss.
     - medium
     - Keep at least 0.2 V of V_SD at ss, 205 °C and 3.5 V.
     - Open with the bandgap's repair.
   * - 19
     - The sign-off library drops the declared resistor TC, and the trip moves by up to +8.5 °C on silicon.
     - high
     - The ``restc`` rows under both libraries, and a zero-TC composite for the bandgap's PTAT resistors.
     - Open: ``make restc`` runs the open-loop ``hyst`` bench with the declared TC, and ``signoff/pending`` holds the composite.
   * - 20
     - Finding 8 was wrong in part, and the transient bench that it led to cannot run on the sized cells. ngspice's ``dc`` sweep runs Newton from the point before and loses the state only when Newton fails, while the set-state transients land on false points of the ``res_xhigh_po`` model and a run of 78 steps takes 35 minutes or more.
     - high
     - Measure open loop. A bench source forces the monitor's inner EN, each point is one operating point solved from the node voltages of one anchor, and each crossing is found from a bracket by a threshold line and halving.
     - Covered by the ``hyst`` bench, which ``puktrip hyst-run`` runs for sign-off. On the schematic every trip, width and spread row is met at tt, ss and ff and 3.5, 4.5 and 5.5 V: trip errors from −0.309 to +0.847 °C, widths from 14.223 to 16.156 °C and ``dh_spread`` from 1.431 to 1.540 °C, nine runs in 157 s on 8 cores (``signoff sim signoff/tsd.toml hyst --schematic --samples 0``). At tt and 4.5 V the trips are 165.43, 175.11 and 184.92 °C and the widths 14.33, 15.03 and 15.78 °C, against 165.42, 175.10 and 184.90 °C and 14.31, 14.99 and 15.77 °C from the review's study. Covered on a behavioural loop by ``tests/hyst_loop.rs``, which reads back the trips and widths set within 0.1 °C and fails a loop whose EN force does not reach the step. The second simulation is ``make hyst-confirm`` (``doc/hyst_confirm.md``): a closed-loop dc sweep of CODE 00 at tt and 4.5 V holds the released state by Newton up to 165.332 °C and the tripped state down to 151.201 °C, each 0.1 °C short of the open-loop crossing, with no point solved afresh, and the sizer's trips and widths lie within 0.23 and 0.18 °C of the bench. Open: the other side of each closed-loop crossing, where Newton fails and ngspice's fresh solve took 3.5 min of gmin stepping at one point, as ``signoff/pending`` says.
   * - 21
     - Every held-out specification is refused as written, because VBG is a required input that the user cannot know.
     - medium
     - Derive VBG in the sizer and keep the key as an optional check.
     - Open with the sizer's repair.
   * - 22
     - Waiting for READY alone would break the hold's own 50 µs bound with the landed bandgap.
     - medium
     - The faster start-up as the baseline, and a READY that waits a settle time after VBG's level.
     - Open with the bandgap's repair.
   * - 23
     - An ``iq`` bench that forces both states at every temperature cannot finish, because each point outside the band moves the solve to the other EN level.
     - high
     - Read each state only where it holds, continued in the closed loop, and both states inside the band that ``hyst`` measured.
     - Open: the ``iq`` bench with held states is not built, and ``signoff/pending`` keeps the ``iq`` row with its reason. The measurements that the fix rests on hold on the sized cells: a point solved from a same-level guess costs 15 to 50 iterations, and one from the other EN level without the peaking source guessed anew about 1000.
   * - 24
     - The CI budget used an unloaded point time.
     - medium
     - Budget from measured times, reach the second EN level without a fresh solve, and let ``r4_halved`` simulate only the rows it needs at one corner and supply.
     - A ``hyst`` run on the sized cells takes about 90 s of CPU time, 15 to 25 s of it the anchor's one fresh solve by gmin stepping (``signoff sim signoff/tsd.toml hyst --schematic --samples 0``, 830 s of user and sys time for nine runs). The release deck reaches EN high from the anchor's guesses with the peaking source guessed anew, about 20 iterations a point. ``r4_halved`` fails the own row ``dh_175_tt``, a copy of ``dh_175`` at tt and 4.5 V alone. The fault caught its row at 7.82 °C (``signoff run signoff/tsd.toml`` in CI). A clean-clone ``.ci/run`` with an empty HOME took 3983 s of wall time on 8 cores while other runs loaded the machine, 1526 s of it in sign-off's spec stage and 1375 s in its faults stage. Each ngspice run is now kept in ``build/cache`` under a hash of its deck and its included files, so a second sizing makes no ngspice run (1.1 s against 82 s for ``puktrip size specs/tsd.toml``) and the faults' rebuilds take their device sweeps from the cache.
   * - 25
     - Diffusion and n-well resistors cannot carry the composite's positive-TC share.
     - medium
     - ``res_high_po``, poly on oxide, at a share of about 0.75.
     - Open with the composite.
   * - 26
     - Two of the three tap-leakage cures cannot work.
     - low
     - A buffer on each tap ahead of the switches, or a lower tap resistance at its Iq cost.
     - Open: the ``tap_error`` row of ``signoff/pending``.

These tables are updated as each part lands.
