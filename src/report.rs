//! Sizing reports

use crate::equations::{self, TcInputs};
use crate::measure::thermal_voltage;
use crate::sizer::{self, bandgap, comp, ladder, peak, tapsel};
use crate::spec::Spec;

/// Print the ported equations of the peaking source, then the committed eq. 13
pub fn equations() -> Result<(), String> {
    println!("Peaking source ported to MOS in weak inversion");
    println!("(\"Design Options for Thermal Shutdown Circuitry with Hysteresis Width");
    println!(" Independent on the Activation Temperature\", Section II.C, eq. 8 to 11)");
    println!("  I_IN   = k * IB                                  switched NMOS mirror");
    println!("  I_R3   = I_IN - V_SG2/R1                         ported eq. 10");
    println!("  V_SG3  = V_SG2 - I_R3*R3                         ported eq. 9");
    println!("  I_HYST = (S3/S2) * I_R3 * exp(-x),  x = I_R3*R3/(n*V_T)   eq. 8 and 9");
    println!("  R3     = x * n * kT/q / I_R3, peak of I_HYST at x = 1     ported eq. 11");
    let eq13 = equations::section(equations::DERIVATION, equations::EQ13_HEADING)?;
    println!("From derive/peak.txt (sympy):");
    println!("{eq13}");
    Ok(())
}

/// Print what the kit measurements give the peaking source
pub fn peak_measurements(spec: &Spec, data: &peak::PeakData) {
    println!("Measured on the kit (ngspice .dc sweeps)");
    let design_c = spec.ib_at_c;
    for process in &data.processes {
        if let Some(curve) = process.pmos.iter().find(|c| (c.temp_c - design_c).abs() < 1e-9) {
            if let Ok(n) = curve.slope_factor(1e-7) {
                println!("  PMOS unit, {}: n = {n:.3} at 100 nA and {design_c} C", process.process);
            }
        }

        // Print the V_SG slope over the widest pair of temperatures
        let (first, last) = (process.pmos.first(), process.pmos.last());
        if let (Some(cold), Some(hot)) = (first, last) {
            if let (Ok(low), Ok(high)) = (cold.drive_at(1e-7), hot.drive_at(1e-7)) {
                let slope = (high - low) / (hot.temp_c - cold.temp_c);
                println!(
                    "  PMOS unit, {}: dV_SG/dT = {:+.3} mV/K at 100 nA, {} to {} C",
                    process.process,
                    slope * 1e3,
                    cold.temp_c,
                    hot.temp_c
                );
            }
        }
    }
    println!("  res_xhigh_po_0p69: {:.1} ohm/um, heads {:.0} ohm", data.res_ohm_per_um, data.res_head_ohm);
    println!("  res_xhigh_po change from 27 to {design_c} C: {:+.3} %", 100.0 * data.res_tc_fraction);
}

/// Print the sizing of the peaking source
pub fn peak_design(spec: &Spec, design: &peak::PeakDesign, data: &peak::PeakData) {
    let s = &design.sizing;
    let design_c = spec.ib_at_c;
    println!("tsd_peak sizing");
    println!("  M2 {} x {}/{} um, M3 {} x, S3/S2 = {:.3}", s.m2_units, s.pmos_w_nm as f64 / 1e3, s.pmos_l_nm as f64 / 1e3, s.m3_units, s.m3_units as f64 / s.m2_units as f64);
    println!("  MC2 {} x, MC3 {} x, MCB {} x {}/{} um", s.mc2_units, s.mc3_units, s.bias_diode_units, s.bias_diode_w_nm as f64 / 1e3, s.bias_diode_l_nm as f64 / 1e3);
    println!("  IB diodes {} x, I_IN mirror {} x, bias mirror {} x, NMOS unit {}/{} um", s.ib_mirror_units, s.input_units, s.bias_mirror_units, s.nmos_w_nm as f64 / 1e3, s.nmos_l_nm as f64 / 1e3);
    println!(
        "  R1 {} x {}/{} um = {:.2} Mohm ({:.2} Mohm with low resistors), R3 {} x {} um = {:.1} kohm",
        s.r1_units,
        s.r1_width.nm() as f64 / 1e3,
        s.r1_l_nm as f64 / 1e3,
        design.r1_ohm / 1e6,
        design.r1_low_ohm / 1e6,
        s.r3_units,
        s.r3_l_nm as f64 / 1e3,
        design.r3_ohm / 1e3
    );
    println!(
        "  I_IN = {}/{} IB, cascode bias {}/{} IB",
        s.input_units, s.ib_mirror_units, s.bias_mirror_units, s.ib_mirror_units
    );
    println!("  n = {:.3} at {design_c} C, V_T = {:.2} mV", design.n_design, thermal_voltage(design_c) * 1e3);
    println!("  inversion coefficient M2 {:.3}, M3 {:.3}", design.ic_m2, design.ic_m3);
    println!("  I_HYST at {design_c} C, tt: {:.3} uA", design.ihyst_design * 1e6);
    optimum(spec, design, data);
    supply(design);
    println!("  corner  temp   I_IN uA  I_R3 uA  n      x      R1 share  V_SD2 V  MC2 V  I_HYST uA");
    for p in &design.points {
        println!(
            "  {:6}  {:5.0}  {:7.3}  {:7.3}  {:.3}  {:.3}  {:6.2} %  {:7.3}  {:5.3}  {:8.3}",
            p.process, p.temp_c, p.i_in * 1e6, p.i_r3 * 1e6, p.n, p.x, 100.0 * p.r1_share, p.vsd2, p.cascode_margin, p.ihyst * 1e6
        );
    }
}

/// Print the cell's currents at the worst point of the current budget
fn supply(design: &peak::PeakDesign) {
    let w = &design.worst;
    println!(
        "  worst point of the budget, {}, low resistors, {} C: IB {:.3} uA, bias {:.3} uA, I_IN {:.3} uA, x {:.3}, I_HYST {:.3} uA",
        peak::WORST_PROCESS,
        peak::WORST_TEMP_C,
        w.ib * 1e6,
        w.i_bias * 1e6,
        w.i_in * 1e6,
        w.x,
        w.ihyst * 1e6
    );
    println!(
        "  supply current there, IB input included: {:.3} uA with EN high, {:.3} uA with EN low; I_IN and I_HYST {:.3} uA (at most {:.2} uA)",
        w.idd_on() * 1e6,
        w.idd_off() * 1e6,
        w.switched() * 1e6,
        peak::BUDGET_A * 1e6
    );
}

/// Print the re-derived eq. 13 optimum beside the chosen R1, with the residual TC
fn optimum(spec: &Spec, design: &peak::PeakDesign, data: &peak::PeakData) {
    let design_c = spec.ib_at_c;
    let inputs = TcInputs {
        n: design.n_design,
        temp_k: design_c + 273.15,
        i_in: design.i_in_design,
        vsg2: design.vsg2_design,
        dvsg2_dt: design.dvsg2_dt,
        res_tc: data.res_tc_fraction / (design_c - 27.0),
        x: design.x_design,
    };
    let optimum = equations::zero_tc_optimum(&inputs);
    let residual = equations::residual_tc(&inputs, design.r1_ohm);
    let verdict = if optimum.physical { "physical" } else { "not physical" };
    println!(
        "  eq. 13 inputs, tt at {design_c} C: n = {:.3}, dV_SG2/dT = {:+.3} mV/K, resistor TC = {:+.1} ppm/K, I_IN = {:.3} uA, V_SG2 = {:.4} V, x = {:.3}",
        inputs.n,
        inputs.dvsg2_dt * 1e3,
        inputs.res_tc * 1e6,
        inputs.i_in * 1e6,
        inputs.vsg2,
        inputs.x
    );
    println!(
        "  zero-TC optimum: R1 = {:.3} Mohm, R3/R1 = {:+.4}, V_SG2/R1 = {:.1} % of I_IN, {verdict}",
        optimum.r1_ohm / 1e6,
        optimum.r3_over_r1,
        100.0 * optimum.r1_share
    );
    println!(
        "  chosen:          R1 = {:.3} Mohm, R3/R1 = {:+.4}, V_SG2/R1 = {:.1} % of I_IN",
        design.r1_ohm / 1e6,
        design.r3_ohm / design.r1_ohm,
        100.0 * design.vsg2_design / design.r1_ohm / design.i_in_design
    );
    println!(
        "  residual TC of I_HYST at {design_c} C: {:+.4} %/K (at the peak, x = 1: {:+.4} %/K for any R1)",
        100.0 * residual,
        100.0 * equations::peak_tc(inputs.temp_k, inputs.res_tc)
    );
}

/// Print the PNP and the resistor corners that the sensor is sized from
pub fn pnp(spec: &Spec, data: &ladder::LadderData) {
    let (low, high) = spec.window_c();
    println!(
        "  {}, {} x, PTAT bias {} uA at {} C, {low} to {high} C:",
        ladder::SENSOR_PNP.model(),
        ladder::SENSOR_PNP_COUNT,
        spec.ib_a * 1e6,
        spec.ib_at_c
    );
    for code in &spec.codes_c {
        if let (Ok(value), Ok(slope)) = (data.pnp.value_at(*code), data.pnp.slope_at(*code)) {
            println!("    V_NTC {value:.4} V, slope {:+.3} mV/K at {code} C", slope * 1e3);
        }
    }
    println!(
        "  V_NTC at {} C by resistor corner, fixed IB {:.3} uA against IB = {} uA x (T/T0) x R_typ/R as the bandgap's PTAT current gives:",
        data.bias_corner_c,
        sizer::ptat_ib(spec, data.bias_corner_c) * 1e6,
        spec.ib_a * 1e6
    );
    for corner in &data.bias_corners {
        println!(
            "    {:8} reference unit {:.2} kohm: {:.6} V at the fixed IB, {:.6} V at the tracking IB of {:.4} uA",
            corner.res,
            corner.res_ohm / 1e3,
            corner.vntc_fixed,
            corner.vntc_tracking,
            corner.ib_tracking * 1e6
        );
    }
    println!(
        "  kit mismatch: PMOS V_T {:.1} mV um, res_xhigh_po {:.2} % um, PNP I_S {:.2} %",
        data.mismatch.pmos_vth * 1e3,
        data.mismatch.res * 100.0,
        data.mismatch.pnp_is * 100.0
    );
}

/// Print the sizing of the sensor
pub fn sensor(data: &ladder::LadderData, design: &ladder::LadderDesign) {
    let s = &design.sensor;
    println!("tsd_sensor sizing");
    let choice = &design.sensor_choice;
    println!(
        "  mirror {} x {}/{} um in series, {} such stacks side by side on each side, cascodes {} x {}/{} um, PNP {} x",
        s.stack,
        s.unit_w_nm as f64 / 1e3,
        s.unit_l_nm as f64 / 1e3,
        s.parallel,
        s.cascodes,
        s.cascode_w_nm as f64 / 1e3,
        s.cascode_l_nm as f64 / 1e3,
        s.pnp_count
    );
    println!(
        "  IB pin {:.3} V at {}, {} C, {} V (at least {} V); mirror trip sigma {:.2} C (at most {} C); gate area {:.0} um2",
        choice.chosen.pin_v,
        ladder::PIN_PROCESS,
        ladder::PIN_TEMP_C,
        data.pin_vdd,
        ladder::PIN_MIN_V,
        choice.chosen.sigma_c,
        ladder::MIRROR_SIGMA_MAX_C,
        choice.chosen.area_um2
    );
    let single = &choice.single;
    println!(
        "  the headroom costs {:+.2} C of trip sigma against {} single units in series, which leave the pin at {:.3} V with sigma {:.2} C",
        choice.chosen.sigma_c - single.sigma_c,
        single.option.stack,
        single.pin_v,
        single.sigma_c
    );
    println!("  least-area master of each stack that lifts the pin to {} V, for comparison:", ladder::PIN_MIN_V);
    println!("    in series  side by side  cascodes  IB pin V  sigma C  gate um2");
    for candidate in &choice.per_stack {
        let o = &candidate.option;
        println!(
            "    {:9}  {:12}  {:8}  {:8.3}  {:7.2}  {:8.0}",
            o.stack, o.parallel, o.cascodes, candidate.pin_v, candidate.sigma_c, candidate.area_um2
        );
    }
    println!(
        "  swept from {} to {} C at tt, ss and ff, no NaN and a current rising with V_GS: {}",
        sizer::sweep::SWEEP_TEMPS_C.0,
        sizer::sweep::SWEEP_TEMPS_C.1,
        data.swept.join(", ")
    );
    let shift = &design.bias_shift;
    println!(
        "  trip shift at the high and low resistor corners: {:+.2} and {:+.2} C with a tracking IB, {:+.2} and {:+.2} C at a fixed IB",
        shift.high_c, shift.low_c, shift.fixed_high_c, shift.fixed_low_c
    );
}

/// Print the sizing of the ladder and R4
pub fn ladder(spec: &Spec, design: &ladder::LadderDesign) {
    let l = &design.ladder;
    println!("tsd_ladder sizing");
    println!(
        "  ladder ΔV_k = I_HYST * R4 * (R_T - R_k) / R_T = ΔH * |d(V_NTC - V_REF,k)/dT|"
    );
    println!(
        "  {} units x {} um = {:.2} kohm each, R_T {:.3} Mohm, {:.3} uA from {} V",
        l.units,
        l.unit_l_nm as f64 / 1e3,
        design.unit_ohm / 1e3,
        design.total_ohm / 1e6,
        spec.vbg / design.total_ohm * 1e6,
        spec.vbg
    );
    println!("  R4 {} x {} um = {:.2} kohm", l.r4_units, l.r4_l_nm as f64 / 1e3, design.r4_ohm / 1e3);
    println!("  code C  tap  V_tap V   rounding C  factor  release C  I_HYST uA  ΔV mV   ΔH C");
    for (code, tap) in design.codes.iter().zip(&l.taps) {
        println!(
            "  {:6.0}  {tap:3}  {:.4}   {:+.3}      {:.4}  {:8.2}   {:.3}      {:6.2}  {:.2}",
            code.code_c,
            code.tap_v,
            code.rounding_c,
            code.factor,
            code.release_c,
            code.ihyst_release * 1e6,
            code.dv * 1e3,
            code.dh_c
        );
    }
    println!(
        "  ΔH spread {:.2} C between codes {} and {} C (at most {} C)",
        design.spread_c,
        design.spread_codes.0,
        design.spread_codes.1,
        ladder::SPREAD_MAX_C
    );
}

/// Print the trip-error budget
pub fn budget(design: &ladder::LadderDesign) {
    println!("Trip-error budget");
    println!("  part                              sigma C  bound C  from");
    for line in &design.budget {
        println!("  {:32}  {:7.2}  {:7.2}  {}", line.part, line.sigma_c, line.bound_c, line.source);
    }
    let (sigma, bound) = design.budget_total();
    println!("  {:32}  {sigma:7.2}  {bound:7.2}  against ±{} C", "total", ladder::TRIP_LIMIT_C);
}

/// Print what the kit measurements give the comparator
pub fn comp_measurements(data: &comp::CompData) {
    let design_c = data.design_c;
    println!("tsd_comp measured on the kit (tt_mm, {} instances, seed {})", comp::MISMATCH_INSTANCES, comp::MISMATCH_SEED);
    println!(
        "  input unit {}/{} um, source {} V below the well, at {} C: sigma(V_SG) {:.3} mV, gm/I {:.2} /V",
        comp::IN_W_NM as f64 / 1e3,
        comp::IN_L_NM as f64 / 1e3,
        comp::INPUT_VSB,
        design_c,
        data.input.sigma * 1e3,
        data.input.gm_over_i()
    );
    println!(
        "  (the kit's 5 V PMOS coefficient of 12 mV um gives {:.3} mV for this unit by area alone)",
        12.0 / ((comp::IN_W_NM * comp::IN_L_NM) as f64 / 1e6).sqrt()
    );
    println!("  load stacks of {}/{} um units: in series, side by side, V_GS, sigma(V_GS) of one stack, gm/I", comp::N_W_NM as f64 / 1e3, comp::N_L_NM as f64 / 1e3);
    for load in &data.loads {
        println!(
            "    {:2} {:2}  {:.3} V  {:.3} mV  {:.2} /V",
            load.stack,
            load.parallel,
            load.spread.mean[1],
            load.spread.sigma * 1e3,
            load.spread.gm_over_i()
        );
    }
    println!(
        "  second-stage unit at the master's V_SG and V_SD = {} V: {:.3} of the master unit's current (tt, {design_c} C)",
        data.second_vdd, data.second_ratio
    );
    println!(
        "  swept from {} to {} C at tt, ss and ff, no NaN and a current rising with V_GS: {}",
        sizer::sweep::SWEEP_TEMPS_C.0,
        sizer::sweep::SWEEP_TEMPS_C.1,
        data.swept.join(", ")
    );
}

/// Print the sizing of the comparator
pub fn comp_design(spec: &Spec, design: &comp::CompDesign) {
    let s = &design.sizing;
    println!("tsd_comp sizing");
    println!("  offset sigma = sqrt(2) * sqrt(sigma_in^2/N + (sigma_load^2/P) * (gm_load/gm_in)^2)");
    println!(
        "  input pair {} x {}/{} um a side, load {} x {}/{} um in series, {} side by side, second stage {} in series, {} side by side, gate area {:.0} um2",
        s.in_units,
        s.in_w_nm as f64 / 1e3,
        s.in_l_nm as f64 / 1e3,
        s.load_stack,
        s.n_w_nm as f64 / 1e3,
        s.n_l_nm as f64 / 1e3,
        s.load_parallel,
        s.second_stack,
        s.second_parallel,
        design.gate_um2
    );
    println!(
        "  offset sigma {:.3} mV (inputs {:.3} mV, load {:.3} mV); aimed at {:.2} mV, at most {:.2} mV",
        design.sigma_v * 1e3,
        design.sigma_input_v * 1e3,
        design.sigma_load_v * 1e3,
        comp::SIGMA_TARGET_V * 1e3,
        comp::SIGMA_MAX_V * 1e3
    );
    println!("  no hysteresis of its own: nothing feeds TSD or EN back into the pair or its load, so the trip budget counts the offset alone");
    println!(
        "  master {} x, cascode diode {} x, tail {} x with {} cascode units, second stage {} x, all {}/{} um",
        s.master_units,
        s.cascode_units,
        s.tail_units,
        s.tail_cascode_units,
        s.second_units,
        s.p_w_nm as f64 / 1e3,
        s.p_l_nm as f64 / 1e3
    );
    println!(
        "  tail {:.3} uA and second stage {:.3} uA at {} C, tt, IB {} uA",
        design.tail_a * 1e6,
        design.second_a * 1e6,
        spec.ib_at_c,
        spec.ib_a * 1e6
    );
    println!(
        "  supply current at ff, 205 C, {} V, tripped: {:.3} uA predicted, {:.3} uA solved (budget {:.2} uA, the 4 uA of an IB of 1 uA scaled with IB: IB reference branch 1.3, tail and second stage 2.24, hold and logic 0.5)",
        spec.vdd_max,
        design.idd_predicted_a * 1e6,
        design.idd_checked_a * 1e6,
        comp::budget_a(spec) * 1e6
    );
    println!("  operating points solved in ngspice: tail over IB, input V_SD, IB pin, TSD");
    for point in &design.checks {
        println!(
            "    {:55} {:.3}  {:.3} V  {:.3} V  {:.3} V",
            point.label, point.tail_ratio, point.input_vsd, point.pin_v, point.tsd_v
        );
    }
    println!(
        "  hold: IB/{} charges {} x {}/{} um of gate; delay = C V_sense / I_charger",
        2 * s.charger_stack,
        s.cap_units,
        s.cap_w_nm as f64 / 1e3,
        s.cap_l_nm as f64 / 1e3
    );
    for hold in &design.holds {
        println!(
            "    {} ({} C, {} V): sense at {:.3} V, charger {:.1} nA, delay {:.1} us (from {} to {} us)",
            hold.corner,
            hold.temp_c,
            hold.vdd,
            hold.threshold_v,
            hold.charger_a * 1e9,
            hold.delay_s() * 1e6,
            comp::HOLD_MIN_S * 1e6,
            comp::HOLD_MAX_S * 1e6
        );
    }
}

/// Print the sizing of the tap selector
pub fn tapsel(spec: &Spec, design: &tapsel::TapselDesign) {
    println!("tsd_tapsel sizing");
    let s = &design.sizing;
    println!(
        "  logic NMOS {}/{} um, PMOS {}/{} um, pass switches {}/{} um",
        s.logic_n_w_nm as f64 / 1e3,
        s.logic_n_l_nm as f64 / 1e3,
        s.logic_p_w_nm as f64 / 1e3,
        s.logic_p_l_nm as f64 / 1e3,
        s.switch_w_nm as f64 / 1e3,
        s.switch_l_nm as f64 / 1e3
    );
    let (area, perimeter) = tapsel::junction(s.switch_w_nm, s.switch_l_nm);
    println!(
        "  switch on-resistance {:.1} kohm at ss, {} C, {} V; leakage of one switch side as drawn ({area:.3} um2, {perimeter:.2} um) {:.3} nA at ff, {} C, {} V",
        design.on_ohm / 1e3,
        tapsel::LEAK_TEMP_C,
        spec.vdd_min,
        design.leak_a * 1e9,
        tapsel::LEAK_TEMP_C,
        spec.vdd_max
    );
    println!(
        "  VREF error = {} junctions x leakage x (R_on + R_tap), R_tap at most {:.1} kohm: {:.3} mV",
        tapsel::LOADING_JUNCTIONS,
        design.tap_ohm / 1e3,
        design.error_v * 1e3
    );
    if let Err(error) = tapsel::check_error(design.error_v) {
        println!("  not met: {error}");
    }
    println!("  swept from {} to {} C at tt, ss and ff, no NaN and a current rising with V_GS: {}", sizer::sweep::SWEEP_TEMPS_C.0, sizer::sweep::SWEEP_TEMPS_C.1, design.swept.join(", "));
}

/// Print what the kit measurements give the bandgap
pub fn bandgap_measurements(spec: &Spec, data: &bandgap::BandgapData) {
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let pair = &data.pair;
    println!("Measured for tsd_bandgap (ngspice, tt)");
    println!(
        "  {} pair, {} and {} units, each at {:.3} uA x T/T0 with T0 = {} C:",
        bandgap::PNP.model(),
        bandgap::Q1_UNITS,
        bandgap::Q1_UNITS * bandgap::RATIO,
        pair.current_a * 1e6,
        pair.current_at_c
    );
    for temp in [-40.0, 27.0, middle, 205.0] {
        if let (Ok(veb), Ok(delta)) = (pair.veb1(temp), pair.delta(temp)) {
            println!(
                "    {temp:6.1} C: V_EB1 {veb:.4} V, ΔV_EB {:.3} mV (V_T ln N {:.3} mV)",
                delta * 1e3,
                thermal_voltage(temp) * (bandgap::RATIO as f64).ln() * 1e3
            );
        }
    }
    if let (Ok(s1), Ok(sd)) = (pair.veb1_slope(middle), pair.delta_slope(middle)) {
        println!("  at {middle} C: dV_EB1/dT {:+.4} mV/K, dΔV_EB/dT {:+.4} mV/K", s1 * 1e3, sd * 1e3);
    }
    println!(
        "  {}: {:.1} ohm/um, heads {:.0} ohm at {middle} C; {:.1} ohm/um with low resistors at {} C",
        bandgap::RES_WIDTH.model(),
        data.res_mid.ohm_per_um,
        data.res_mid.head_ohm,
        data.res_worst.ohm_per_um,
        bandgap::WORST_TEMP_C
    );
    let g = &data.gm;
    println!(
        "  gm/I at the groups' own currents, {middle} C: input {:.1}, NMOS mirror {:.1}, PMOS mirror {:.1}, buffer input {:.1}, buffer mirror {:.1} 1/V",
        g.input, g.n_mirror, g.p_mirror, g.buffer_input, g.buffer_load
    );
    let m = &data.mismatch;
    println!(
        "  kit mismatch: PMOS V_T {:.1} mV um, NMOS V_T {:.1} mV um (drawn twice), res_xhigh_po {:.2} % um, W3p40L3p40 I_S {:.3} %",
        m.pmos_vth * 1e3,
        m.nmos_vth * 1e3,
        m.res * 100.0,
        m.pnp_is * 100.0
    );
    println!(
        "  declared res_xhigh_po TC: tc1 {:.4e}/K, tc2 {:.3e}/K2 from {} C",
        data.declared.tc1, data.declared.tc2, data.declared.tnom_c
    );
    println!(
        "  swept from {} to {} C at tt, ss and ff, no NaN and a current rising with V_GS: {}",
        sizer::sweep::SWEEP_TEMPS_C.0,
        sizer::sweep::SWEEP_TEMPS_C.1,
        data.swept.join("; ")
    );
}

/// Print the sizing of the bandgap
pub fn bandgap_design(spec: &Spec, design: &bandgap::BandgapDesign, declared: &bandgap::DeclaredFigures) {
    let s = &design.sizing;
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    println!("tsd_bandgap sizing");
    println!(
        "  core current {:.3} uA a branch at {middle} C, half of IB (bias.ib {} uA at {} C)",
        design.branch_a * 1e6,
        spec.ib_a * 1e6,
        spec.ib_at_c
    );
    println!(
        "  R2 {} units of {} x {} um = {:.1} kohm, from ΔV_EB / I",
        s.r2_units,
        s.res_width.nm() as f64 / 1e3,
        s.res_l_nm as f64 / 1e3,
        design.r2_ohm / 1e3
    );
    println!(
        "  R1 {} units = {:.1} kohm: R1/R2 {:.3} drawn, {:.3} for a zero TC at {middle} C (-dV_EB1/dT over dΔV_EB/dT); the TC crosses zero at {:.1} C",
        s.r1_units,
        design.r1_ohm / 1e3,
        design.ratio,
        design.ratio_wanted,
        design.tc_zero_c
    );
    println!("  VBG = V_EB1 + (R1/R2) ΔV_EB, from the pair sweep:");
    for code in &design.codes {
        println!("    {:5.0} C: {:.4} V", code.code_c, code.vbg_v);
    }
    println!(
        "  VBG {:.4} V at {middle} C for the ladder's taps, spread {:.3} mV over {} to {} C, farthest {:+.3} mV at {} C",
        design.vbg_v,
        design.spread_v * 1e3,
        spec.codes_c[0],
        spec.codes_c[spec.codes_c.len() - 1],
        design.worst_v * 1e3,
        design.worst_c
    );
    println!(
        "  IB {:.3} uA at {} C: core current x 2 x {}/{} stacks x {}/{} sink units",
        design.ib_a * 1e6,
        spec.ib_at_c,
        s.ib_stacks,
        s.core_stacks,
        s.sink_out,
        s.sink_ref
    );
    let o = &design.offset;
    println!(
        "  opamp inputs {} x {}/{} um a side, {:.0} um2; gain from the input offset to VBG {:.2}",
        s.inputs,
        s.in_w_nm as f64 / 1e3,
        s.in_l_nm as f64 / 1e3,
        (s.in_w_nm * s.in_l_nm) as f64 / 1e6 * s.inputs as f64,
        o.gain
    );
    println!("  mismatch budget from the kit's coefficients:");
    println!("    part                              input mV  VBG mV");
    for part in &o.parts {
        println!("    {:32}  {:8.3}  {:6.2}", part.part, part.input_v * 1e3, part.vbg_v * 1e3);
    }
    println!(
        "    opamp offset sigma {:.3} mV (at most {:.1} mV), sigma(VBG) {:.2} mV (target {:.1} mV, row 10 mV)",
        o.offset_v * 1e3,
        bandgap::OFFSET_MAX_V * 1e3,
        o.sigma_vbg_v * 1e3,
        bandgap::SIGMA_TARGET_V * 1e3
    );
    let b = &design.supply;
    println!(
        "  supply current at {} V, {} C, {} with {} resistors (branch {:.3} uA), the ladder left out:",
        bandgap::WORST_VDD,
        bandgap::WORST_TEMP_C,
        bandgap::WORST_PROCESS,
        bandgap::WORST_RES,
        b.branch_a * 1e6
    );
    for (line, value) in &b.lines {
        println!("    {line:20} {:.3} uA", value * 1e6);
    }
    let (line, declared_line) = bandgap::budget_lines(spec);
    println!(
        "    total {:.3} uA (at most {:.1}); {:.3} uA with the declared resistor TC (at most {:.1})",
        b.total_a * 1e6,
        line * 1e6,
        b.declared_a * 1e6,
        declared_line * 1e6
    );
    println!(
        "  at {} C on the schematic, tt, 4.5 V: VBG {:.4} V and IB {:.4} uA with the kit's res_xhigh_po (flat in ngspice)",
        declared.temp_c,
        declared.flat.0,
        declared.flat.1 * 1e6
    );
    println!(
        "    plain res_xhigh_po with the declared tc1 {:.4e} and tc2 {:.3e}: VBG {:.4} V ({:+.1} mV), IB {:.4} uA ({:+.1} %)",
        declared.tc.tc1,
        declared.tc.tc2,
        declared.declared.0,
        (declared.declared.0 - declared.flat.0) * 1e3,
        declared.declared.1 * 1e6,
        100.0 * (declared.declared.1 / declared.flat.1 - 1.0)
    );
    println!(
        "    zero-TC composite with a positive-TC kit resistor: VBG {:.4} V, IB {:.4} uA, as with flat resistors by construction",
        declared.flat.0,
        declared.flat.1 * 1e6
    );
    println!("    chosen: plain res_xhigh_po; the composite is listed in signoff/pending with the declared-TC shift");
}

/// Print the MOS sizes of a cell swept over temperature
pub fn swept(cell: &str, swept: &[String]) {
    println!(
        "  {cell} swept from {} to {} C at tt, ss and ff, no NaN and a current rising with V_GS: {}",
        sizer::sweep::SWEEP_TEMPS_C.0,
        sizer::sweep::SWEEP_TEMPS_C.1,
        swept.join("; ")
    );
}
