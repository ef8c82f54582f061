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
     - Covered on ``tsd_peak`` by the ``peak`` bench, which prints ``ihyst_vdd_pct``, and by ``tests/peak_vs_ngspice.rs``, which holds the sizer within 5 % of ngspice on the schematic at 3.5, 4.5 and 5.5 V. Open with ``tsd_monitor``: the ``hyst`` width rows at all three supplies. Open with ``tsd_sensor`` and ``tsd_comp``: their cascoded mirrors.
   * - 2
     - Cancelling the code spread with R1 by eq. 13 of the paper (Section II.C) forces x past 1. I_HYST then collapses at high supply, giving a ΔH of 9.6 °C at 5.5 V, and a falling M1 drive raises I_HYST, so TSD can sit between the rails.
     - high
     - Take I_IN from a switched NMOS mirror of IB, independent of VDD. Hold x between 0.9 and 1 and never above 1 at any corner. R1 is only the off-state pull-up, with V_SG2/R1 below 5 % of I_IN. Eq. 13 is printed with its residual and not used to cancel. The sizer refuses a code spread above 1.6 °C.
     - Covered on ``tsd_peak`` by the sizer's unit tests in ``src/sizer/peak.rs``. They refuse x just past 1 and pass x just inside it, refuse x below 0.9 at the design point, check the R1 share limit on both sides, and find the worst point in either order. Covered by ``derive/peak.py``, whose sympy run proves that at x = 1 the TC of I_HYST is 1/T0 − α whatever R1 is. ``make derive-check`` reruns it in ``make test``, and the unit test ``residual_at_peak_ignores_r1`` in ``src/equations.rs`` checks the same in Rust. Covered by the ladder sizer's spread gate in ``src/sizer/ladder.rs`` with the unit tests ``spread_just_past_the_limit_is_refused`` and ``spread_finds_the_codes_in_either_order``. Open with ``tsd_monitor``: the ``hyst`` bench at 5.5 V, failing any point with TSD between 10 % and 90 % of VDD.
   * - 3
     - The current budget added nominal values and left out the IB reference branch. At the worst point, with IB set to 1 µA at 27 °C, the lines add to about 28 µA against 25 µA.
     - medium
     - Define IB as 1 µA at 175 °C and write every budget line at the worst point of the ``iq`` bench (5.5 V, 205 °C, ff with low resistors, tripped). The total is about 18 µA.
     - The specification reader's unit test holds IB at 1 µA at 175 °C. Open with ``tsd_monitor``: the ``iq`` bench at ff up to 205 °C in both states with each branch current printed, and the sizer test that sums the budget at that point.
   * - 4
     - The trip-error budget left out the bandgap opamp offset, which reaches the tap at about 1.7 °C per mV. With inputs of W/L 100 at L 0.5 µm, σ_trip is about 6.2 °C and the 40-sample yield about 89 % against 90 %.
     - medium
     - Size the bandgap opamp and the comparator for an offset σ of at most 1 mV, about 300 µm² of gate per 5 V PMOS input. The sizer prints σ_trip from the kit's mismatch data.
     - Open with ``tsd_monitor``: the 40-sample ``hyst`` run at ss and 3.5 V. Open with ``tsd_bandgap``: its own 40-sample run with σ(VBG) of at most 10 mV.
   * - 5
     - The planted fault that flips the sign of the PNP TC could pass. The sizer sized R4 from an absolute slope, and the wrongly extrapolated V_NTC is off by only 37 mV at 165 and 185 °C, inside a 15 % tolerance.
     - medium
     - The sizer refuses a slope that is not negative. The test holds the slope within 10 % of the ngspice sweep and V_NTC at 165 and 185 °C within 5 mV, and every sizer tolerance is 5 % or 5 mV.
     - Covered by the unit test ``slope_of_zero_is_refused`` in ``src/sizer/ladder.rs`` and by ``tests/ladder_vs_ngspice.rs``, which holds the slope within 10 %, V_NTC at each code and each tap within 5 mV, and each tap rise within 5 % of the schematic. Covered by the ``pnp_tc_sign`` fault of ``signoff/tsd.toml``: its patch flips the slope's sign in a copy, and ``make ladder-check`` must then fail.
   * - 6
     - A fixed sweep window of 120 to 205 °C breaks for legal codes away from the defaults. With codes of 140, 150 and 160 °C at ss, a 130 °C trip releases near 115 °C, so the falling sweep ends still tripped and the rising sweep starts inside the band.
     - medium
     - The window runs from the lowest code minus 35 °C to the highest code plus 20 °C. The specification reader refuses codes whose window leaves the PNP's measured range of −40 to 205 °C and names the key.
     - Covered by the unit test ``window_edges`` in ``src/spec.rs``, which accepts a window ending on each edge of the range and refuses one a degree past it with the key named. Covered by ``tests/spec_cases.rs``, which runs every case in ``tests/cases/spec/``, among them ``codes_130.toml`` (accepted) and ``codes_200.toml`` (refused with the key named). The sizer sweeps the PNP over the same window and refuses a release that falls below it. Open with ``tsd_monitor``: the ``hyst`` bench sweeping the accepted case through both edges.
   * - 7
     - Two numbers were wrong. Doubling R3 at fixed I_R3 leaves 37 % of I_HYST, not 74 %. The ``res_xhigh_po`` body TC is −1.47e-3 − 5e-7·rs, about −2.47e-3/K, not −1.47e-3/K.
     - low
     - Both are corrected in the plan.
     - Covered by the ``r3_twice`` fault of ``signoff/tsd.toml``, which ``tests/peak_vs_ngspice.rs`` catches through ``make peak-check``. With the fault's patch applied, ``make peak-check`` reads 0.493 µA on the schematic, 38 % of the sized current. Open with ``tsd_monitor``: the ``restc`` study, which uses the corrected TC.
   * - 8
     - The ``hyst`` bench relied on ``.dc temp`` keeping the state from point to point, which ngspice does not do. On a bistable behavioural loop with a 28 mV hysteresis step, the rising sweep trips and the falling sweep releases at the same 176.5 °C, although the tripped state holds down to about 162 °C.
     - high
     - Run each temperature as a short transient whose state is first set by a pulse on a bench source in series with the VBG pin, with the amplitude given in C2 below. Find trip and release by bisection.
     - Open with the ``hyst`` bench: the same behavioural loop in ``tests/cases/`` run through the bench's method, which must report about 15 °C of hysteresis.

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
     - Not built yet. The rule is in the ``puktrip:bench:iq`` row of ``signoff/pending``.
   * - C2
     - A ±100 mV set pulse at VBG can miss a hysteresis width that is too wide. The pulse moves a tap by its share of VBG, and where that is less than the true width, the bench reads a narrower band. With the sensor as ``puktrip size specs/tsd.toml`` sizes it (one W0p68L0p68), the 185 °C tap is 38 % of VBG, so the pulse reaches 21.7 °C against a predicted width of 15.7 °C. The case does not fail for this sizing, but an array of eight PNPs would make it fail.
     - high
     - Set the state with pulses of about ±500 mV and fail any step in which TSD has not reached the intended state before the pulse ends.
     - Not built yet. The rule is in the ``puktrip:bench:hyst`` row of ``signoff/pending``.
   * - C3
     - At power-up inside the hysteresis band, the state of TSD depends on whether V_REF or V_NTC settles first. A dip during a real shutdown can then re-enable the load before the die has cooled.
     - medium
     - State the power-up state, hold the comparator's feedback in it until VBG and IB have settled, and add a ``startup`` run at 165 °C with CODE 01.
     - Not built yet. The rule is in the ``puktrip:bench:startup`` row of ``signoff/pending``.

These tables are updated as each part lands.
