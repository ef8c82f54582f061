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
     - Covered on ``tsd_peak`` by the sizer's unit tests in ``src/sizer/peak.rs``. They refuse x just past 1 and pass x just inside it, refuse x below 0.9 at the design point, check the R1 share limit on both sides, and find the worst point in either order. Open with ``tsd_monitor``: the ``hyst`` bench at 5.5 V, failing any point with TSD between 10 % and 90 % of VDD. Open with ``tsd_ladder``: the code-spread gate. Open with ``derive/``: the sympy check that at the peak d ln I_HYST/dT does not depend on R1.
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
     - Open with ``tsd_sensor``: the fault's patch in ``tests/faults/`` applied to a copy, after which ``cargo test`` must fail.
   * - 6
     - A fixed sweep window of 120 to 205 °C breaks for legal codes away from the defaults. With codes of 140, 150 and 160 °C at ss, a 130 °C trip releases near 115 °C, so the falling sweep ends still tripped and the rising sweep starts inside the band.
     - medium
     - The window runs from the lowest code minus 35 °C to the highest code plus 20 °C. The specification reader refuses codes whose window leaves the PNP's measured range of −40 to 205 °C and names the key.
     - Covered by the unit test ``window_edges`` in ``src/spec.rs``, which accepts a window ending on each edge of the range and refuses one a degree past it with the key named. Covered by ``tests/spec_cases.rs``, which runs every case in ``tests/cases/spec/``, among them ``codes_130.toml`` (accepted) and ``codes_200.toml`` (refused with the key named). Open with ``tsd_monitor``: the ``hyst`` bench sweeping the accepted case through both edges.
   * - 7
     - Two numbers were wrong. Doubling R3 at fixed I_R3 leaves 37 % of I_HYST, not 74 %. The ``res_xhigh_po`` body TC is −1.47e-3 − 5e-7·rs, about −2.47e-3/K, not −1.47e-3/K.
     - low
     - Both are corrected in the plan.
     - Open with ``tsd_peak``: the fault that sets R3 at twice its optimum and the sizer test on I_HYST that catches it. Open with ``tsd_monitor``: the ``restc`` study, which uses the corrected TC.
   * - 8
     - The ``hyst`` bench relied on ``.dc temp`` keeping the state from point to point, which ngspice does not do. On a bistable behavioural loop with a 28 mV hysteresis step, the rising sweep trips and the falling sweep releases at the same 176.5 °C, although the tripped state holds down to about 162 °C.
     - high
     - Run each temperature as a short transient whose state is first set by a pulse on a bench source in series with the VBG pin, with the amplitude given in B2 below. Find trip and release by bisection.
     - Open with the ``hyst`` bench: the same behavioural loop in ``tests/cases/`` run through the bench's method, which must report about 15 °C of hysteresis.

Bench review
------------

A later review of the benches found three more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The ``iq`` bench run with the kit's declared resistor TC at ff, where the resistors are low, could exceed the current budget. The plain run cannot show this, because ngspice does not apply the ``res_xhigh_po`` TC.
     - medium
     - The resistor-TC study repeats the ``iq`` bench as well as the hysteresis run.
     - Open with ``tsd_monitor``: the ``restc`` study.
   * - B2
     - A ±100 mV pulse at the comparator input can hide a hysteresis that is too wide, because the step does not settle.
     - high
     - The ``hyst`` bench steps by ±500 mV and fails any step that does not settle.
     - Open with ``tsd_monitor``: the ``hyst`` bench.
   * - B3
     - At power-up inside the hysteresis band, the state of TSD is a race.
     - medium
     - The specification names the power-up state. TSD is asserted until the first comparison settles.
     - Open with ``tsd_monitor`` and ``tsd_bandgap``: the ``startup`` bench.

These tables are updated as each part lands.
