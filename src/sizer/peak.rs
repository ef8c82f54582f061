//! Peaking source sizer

use crate::cells::PeakSizing;
use crate::circuit::ResWidth;
use crate::kit::rules::{res_length_on_grid, R3_MIN_LENGTH};
use crate::measure::{thermal_voltage, MosCurve};
use crate::spec::{shown, Spec, IHYST_ROUNDING, PNP_RANGE_MAX_C, PNP_RANGE_MIN_C};

/// Operating point of the peak, x = I_R3 R3 / (n V_T), at the design temperature
pub const X_TARGET: f64 = 0.95;
/// Lowest x allowed at the design temperature
pub const X_MIN: f64 = 0.9;
/// Highest x allowed anywhere
pub const X_MAX: f64 = 1.0;
/// Share of I_IN that R1 may take, sized with margin below the 5 % limit
pub const R1_SHARE_DESIGN: f64 = 0.04;
/// Share of I_IN that R1 may take at most
pub const R1_SHARE_MAX: f64 = 0.05;
/// Highest inversion coefficient counted as weak inversion
pub const IC_MAX: f64 = 0.1;
/// Temperatures at which x and the R1 share are always checked, in C
pub const CHECK_TEMPS_C: [f64; 5] = [120.0, 150.0, 175.0, 185.0, 205.0];
/// Widest step of the temperatures added below the check temperatures, in C
pub const TABLE_STEP_C: f64 = 25.0;
/// Distance of the neighbours of a design temperature off the check temperatures, in C
pub const SLOPE_OFFSET_C: f64 = 10.0;
/// Farthest temperature taken for dV_SG2/dT at the design point, in C
pub const SLOPE_SPAN_C: f64 = 40.0;
/// Most M2 units tried, in steps of two
pub const M2_UNITS_MAX: usize = 64;
/// Lowest V_SD of M2, M3 and the cascode MC2, in thermal voltages
pub const VSD_MIN_VT: f64 = 4.0;

/// NMOS mirror ratios tried for I_IN, as (I_IN units, IB diode units), largest I_IN first
pub const MIRROR_RATIOS: [(usize, usize); 4] = [(4, 5), (3, 4), (5, 7), (2, 3)];
/// Budget of I_IN and I_HYST of the tripped source at the worst point, in A
pub const BUDGET_A: f64 = 2.5e-6;
/// Worst point of the current budget: process, resistors low, temperature
pub const WORST_PROCESS: &str = "ff";
pub const WORST_TEMP_C: f64 = 205.0;
/// Most cascode bias diode units tried
pub const MCB_UNITS_MAX: usize = 16;
/// Most NMOS units of the cascode bias mirror tried
pub const BIAS_MIRROR_UNITS_MAX: usize = 4;

/// NMOS unit of the IB mirror, which the sensor's sink for the comparator shares
pub const NMOS_W_NM: i64 = 2000;
pub const NMOS_L_NM: i64 = 4000;

/// Fixed unit choices of the peaking source
#[derive(Clone, Debug, PartialEq)]
pub struct PeakUnits {
    pub pmos_w_nm: i64,
    pub pmos_l_nm: i64,
    pub bias_diode_w_nm: i64,
    pub bias_diode_l_nm: i64,
    pub nmos_w_nm: i64,
    pub nmos_l_nm: i64,
    pub switch_w_nm: i64,
    pub switch_l_nm: i64,
    /// NMOS units of the cascode bias mirror tried first
    pub bias_mirror_units: usize,
    pub r1_width: ResWidth,
    pub r1_l_nm: i64,
    pub r3_units: usize,
}

impl Default for PeakUnits {
    fn default() -> PeakUnits {
        PeakUnits {
            pmos_w_nm: 5000,
            pmos_l_nm: 1000,
            // Keep PMOS L below 3 um: the kit's long-channel PMOS bins give NaN above about 197 C
            bias_diode_w_nm: 500,
            bias_diode_l_nm: 2500,
            nmos_w_nm: NMOS_W_NM,
            nmos_l_nm: NMOS_L_NM,
            switch_w_nm: 2000,
            switch_l_nm: 1000,
            bias_mirror_units: 1,
            // Draw R1 at the narrowest width, since it grows to tens of Mohm
            r1_width: ResWidth::W035,
            r1_l_nm: 40000,
            r3_units: 2,
        }
    }
}

/// Measured device data at one process corner
#[derive(Clone, Debug, PartialEq)]
pub struct ProcessData {
    pub process: String,
    /// PMOS unit at the design V_SD, one curve per temperature of `PeakData::temps_c`
    pub pmos: Vec<MosCurve>,
    /// Cascode unit with its source below the well
    pub cascode: Vec<MosCurve>,
    /// Cascode bias unit, diode connected
    pub bias: Vec<MosCurve>,
}

/// Everything the sizer measures before it sizes
#[derive(Clone, Debug, PartialEq)]
pub struct PeakData {
    /// Temperatures of every curve, rising, from `operating_temps`
    pub temps_c: Vec<f64>,
    /// Typical process first, then the others
    pub processes: Vec<ProcessData>,
    /// Resistance of the R1 unit at the design temperature, typical and low resistors, in ohm
    pub r1_unit_ohm: f64,
    pub r1_unit_low_ohm: f64,
    /// Typical over low resistance of a resistor unit, above 1
    pub res_low_ratio: f64,
    /// Resistor per um of body length and per head pair, at the design temperature
    pub res_ohm_per_um: f64,
    pub res_head_ohm: f64,
    /// Resistance change from 27 to 175 C, as a fraction
    pub res_tc_fraction: f64,
}

/// One checked operating point
#[derive(Clone, Debug, PartialEq)]
pub struct PeakPoint {
    pub process: String,
    pub temp_c: f64,
    pub i_in: f64,
    pub i_r3: f64,
    pub n: f64,
    pub x: f64,
    pub r1_share: f64,
    pub vsd2: f64,
    pub cascode_margin: f64,
    pub ihyst: f64,
}

/// The sized peaking source and the figures that justify it
#[derive(Clone, Debug, PartialEq)]
pub struct PeakDesign {
    pub sizing: PeakSizing,
    pub r1_ohm: f64,
    pub r3_ohm: f64,
    pub n_design: f64,
    pub ic_m2: f64,
    pub ic_m3: f64,
    /// Design temperature of x, n and the inversion coefficients, in C
    pub design_c: f64,
    /// I_HYST on tt at `bias.ib_at`, where the target holds
    pub ihyst_design: f64,
    /// I_IN, V_SG2 and x at the design point on tt
    pub i_in_design: f64,
    pub vsg2_design: f64,
    pub x_design: f64,
    /// dV_SG2/dT on tt along the operating current, in V/K
    pub dvsg2_dt: f64,
    pub points: Vec<PeakPoint>,
    /// I_HYST on tt at every measured temperature, (C, A), rising in temperature
    pub table: Vec<(f64, f64)>,
    /// R1 with low resistors, in ohm
    pub r1_low_ohm: f64,
    /// Operating point at the current budget's worst point
    pub worst: SupplyPoint,
}

/// Currents of the cell at the worst point of the budget
#[derive(Clone, Debug, PartialEq)]
pub struct SupplyPoint {
    pub ib: f64,
    pub i_in: f64,
    pub i_bias: f64,
    pub x: f64,
    pub ihyst: f64,
}

impl SupplyPoint {
    /// Supply current with EN high, the IB input included
    pub fn idd_on(&self) -> f64 {
        self.ib + self.i_bias + self.i_in + self.ihyst
    }

    /// Supply current with EN low, the IB input included
    pub fn idd_off(&self) -> f64 {
        self.ib + self.i_bias
    }

    /// The source's own share of the budget: I_IN and I_HYST
    pub fn switched(&self) -> f64 {
        self.i_in + self.ihyst
    }
}

/// Inversion coefficient from the measured slope, by the EKV interpolation
pub fn inversion_coefficient(curve: &MosCurve, current: f64, n_weak: f64) -> Result<f64, String> {
    let local = curve.slope_factor(current).or_else(|_| {
        // Past weak inversion the slope test refuses; take the raw slope instead
        let low = curve.drive_at(current / 1.2)?;
        let high = curve.drive_at(current * 1.2)?;
        Ok::<f64, String>((high - low) / (1.44f64.ln() * thermal_voltage(curve.temp_c)))
    })?;
    let g = n_weak / local;
    let root = 1.0 / g - 0.5;
    Ok((root * root - 0.25).max(0.0))
}

/// Curve measured at a temperature
fn at(curves: &[MosCurve], temp_c: f64) -> Result<&MosCurve, String> {
    curves
        .iter()
        .find(|c| (c.temp_c - temp_c).abs() < 1e-9)
        .ok_or_else(|| format!("no measured curve at {temp_c} C"))
}

/// Temperatures at which the peaking source is measured, sized and checked
///
/// The check temperatures hold the design's usual codes and the budget's
/// worst point. Below them, temperatures from the foot of the sweep window
/// are added, since I_HYST sets the release there. A design temperature off
/// the check temperatures is added with a neighbour on each side inside the
/// PNP's measured range, for dV_SG2/dT.
pub fn operating_temps(window_c: (f64, f64), design_c: f64) -> Vec<f64> {
    let mut temps = CHECK_TEMPS_C.to_vec();
    let first = CHECK_TEMPS_C[0];

    // Add the window below the check temperatures
    let mut temp = window_c.0;
    while temp < first - 1e-6 {
        temps.push(temp);
        temp += TABLE_STEP_C;
    }

    // Add the design temperature and its neighbours
    if !CHECK_TEMPS_C.iter().any(|t| (t - design_c).abs() < 1e-6) {
        for candidate in [design_c - SLOPE_OFFSET_C, design_c, design_c + SLOPE_OFFSET_C] {
            if (PNP_RANGE_MIN_C..=PNP_RANGE_MAX_C).contains(&candidate) {
                temps.push(candidate);
            }
        }
    }
    temps.sort_by(f64::total_cmp);
    temps.dedup_by(|a, b| (*a - *b).abs() < 1e-6);
    temps
}

/// Temperatures at which the peaking source must hold its checks
///
/// I_HYST matters where it sets a release, inside the sweep window, so the
/// measured temperatures from one step below the window's foot to its top
/// are checked, together with the design temperature when it lies there.
pub fn checked_temps(measured: &[f64], window_c: (f64, f64)) -> Vec<f64> {
    let low = window_c.0 - TABLE_STEP_C;
    measured.iter().copied().filter(|t| *t >= low - 1e-6 && *t <= window_c.1 + 1e-6).collect()
}

/// Size the peaking source, trying each mirror ratio until one meets the budget
///
/// Each ratio is tried with the fewest NMOS units of the cascode bias first,
/// and more bias units only when no ratio sizes with fewer, since each adds
/// its current to the supply.
pub fn size(spec: &Spec, units: &PeakUnits, data: &PeakData) -> Result<PeakDesign, String> {
    let mut refusals = Vec::new();
    let mut key = "bias.ib";
    for bias_mirror_units in units.bias_mirror_units..=BIAS_MIRROR_UNITS_MAX.max(units.bias_mirror_units) {
        for (input_units, ib_mirror_units) in MIRROR_RATIOS {
            let result = size_with(spec, units, data, input_units, ib_mirror_units, bias_mirror_units)
                .and_then(|design| check_budget(&design.worst).map(|()| design));
            match result {
                Ok(design) => return Ok(design),
                Err(error) => {
                    println!("  tsd_peak with I_IN = {input_units}/{ib_mirror_units} IB and {bias_mirror_units} bias units refused: {error}");
                    key = key_of(&error).unwrap_or(key);
                    if bias_mirror_units == units.bias_mirror_units {
                        refusals.push(format!("I_IN = {input_units}/{ib_mirror_units} IB: {error}"));
                    }
                }
            }
        }
    }
    Err(format!(
        "{key}: no mirror ratio sizes the peaking source with {} to {BIAS_MIRROR_UNITS_MAX} bias units; with {}: {}",
        units.bias_mirror_units,
        units.bias_mirror_units,
        refusals.join("; ")
    ))
}

/// Specification key that a refusal starts with
pub fn key_of(error: &str) -> Option<&'static str> {
    SPEC_KEYS.iter().copied().find(|key| error.starts_with(&format!("{key}: ")))
}

/// Keys that the peaking source's refusals name
const SPEC_KEYS: [&str; 4] = ["bias.ib", "bias.ib_at", "peak.ihyst", "trip.codes"];

/// Refuse a source whose I_IN and I_HYST exceed the budget at the worst point
pub fn check_budget(worst: &SupplyPoint) -> Result<(), String> {
    if !(worst.switched() <= BUDGET_A) {
        return Err(format!(
            "peak.ihyst: I_IN and I_HYST draw {:.3} uA at {WORST_PROCESS}, low resistors and {WORST_TEMP_C} C (at most {:.2} uA); lower peak.ihyst or bias.ib",
            worst.switched() * 1e6,
            BUDGET_A * 1e6
        ));
    }
    Ok(())
}

/// Refuse a predicted I_HYST further from its target than whole units allow
pub fn check_target(predicted: f64, target: f64) -> Result<f64, String> {
    let miss = predicted / target - 1.0;
    if !(miss.abs() <= IHYST_ROUNDING) {
        return Err(format!(
            "peak.ihyst: whole units give {} against the target of {}, {:+.1} % off (at most {:.0} %)",
            shown(predicted, "A"),
            shown(target, "A"),
            100.0 * miss,
            100.0 * IHYST_ROUNDING
        ));
    }
    Ok(miss)
}

/// Sizing of the core for one M2 count: R1, R3 and the output unit at the design point
struct Core {
    m2_units: usize,
    r1_units: usize,
    r1_ohm: f64,
    r1_low_ohm: f64,
    r3_l_nm: i64,
    r3_ohm: f64,
    i_r3_design: f64,
    n_design: f64,
    x_design: f64,
    vsg2_design: f64,
    /// Current of one M3 unit where the target holds, in A
    unit_out: f64,
}

/// Find I_R3, n and V_SG2 of a process at a temperature, input current, R1 and M2 count
fn operating(process: &ProcessData, temp_c: f64, input: f64, r1: f64, m2_units: usize) -> Result<(f64, f64, f64), String> {
    let curve = at(&process.pmos, temp_c)?;
    let mut i_r3 = input;
    let mut vsg2 = 0.0;
    for _ in 0..4 {
        vsg2 = curve.drive_at(i_r3 / m2_units as f64)?;
        i_r3 = input - vsg2 / r1;
    }
    Ok((i_r3, curve.slope_factor(i_r3 / m2_units as f64)?, vsg2))
}

/// Design temperature of x, n and M2's inversion: the checked temperature nearest to `ib_at`
pub fn design_temp(checked: &[f64], ib_at_c: f64) -> Option<f64> {
    checked.iter().copied().min_by(|a, b| (a - ib_at_c).abs().total_cmp(&(b - ib_at_c).abs()))
}

/// Size the peaking source for one NMOS mirror ratio
///
/// x, n and M2's inversion are set at the design temperature, inside the
/// checked range, and M3 at `bias.ib_at`, where the I_HYST target holds.
fn size_with(
    spec: &Spec,
    units: &PeakUnits,
    data: &PeakData,
    input_units: usize,
    ib_mirror_units: usize,
    bias_mirror_units: usize,
) -> Result<PeakDesign, String> {
    let target_c = spec.ib_at_c;
    let temps = &checked_temps(&data.temps_c, spec.window_c());
    let design_c = design_temp(temps, target_c).ok_or("trip.codes: no measured temperature in the sweep window")?;
    let typical = data.processes.first().ok_or("bias.ib: no measured process corner")?;
    let k_in = input_units as f64 / ib_mirror_units as f64;
    let i_in = |temp_c: f64| k_in * spec.ib_at(temp_c);

    // Name the bias in a refusal from the measured curves
    let bias = |error: String| {
        format!("bias.ib: {} at {} C drives a device outside its measured range: {error}", shown(spec.ib_a, "A"), target_c)
    };

    // Count M2 units for weak inversion at the design point
    let pmos_design = at(&typical.pmos, design_c).map_err(bias)?;
    let pmos_target = at(&typical.pmos, target_c).map_err(bias)?;
    let n_weak = pmos_design.slope_factor(i_in(design_c) / 400.0).map_err(bias)?;
    let mut least_m2 = 0;
    for count in (2..=M2_UNITS_MAX).step_by(2) {
        let ic = inversion_coefficient(pmos_design, i_in(design_c) / count as f64, n_weak).map_err(bias)?;
        if ic <= IC_MAX {
            least_m2 = count;
            break;
        }
    }
    if least_m2 == 0 {
        return Err(format!(
            "bias.ib: with {} M2 stays out of weak inversion (IC above {IC_MAX}) up to {M2_UNITS_MAX} units",
            shown(spec.ib_a, "A")
        ));
    }

    // Size R1 and R3 for one M2 count
    let core = |m2_units: usize| -> Result<Core, String> {
        // Size R1 with low resistors for the worst V_SG2 share
        let mut r1_needed: f64 = 0.0;
        for process in &data.processes {
            for &temp in temps {
                let vsg2 = at(&process.pmos, temp)?.drive_at(i_in(temp) / m2_units as f64)?;
                r1_needed = r1_needed.max(vsg2 / (R1_SHARE_DESIGN * i_in(temp)));
            }
        }
        let r1_units = (r1_needed / data.r1_unit_low_ohm).ceil() as usize;
        let r1_ohm = r1_units as f64 * data.r1_unit_ohm;

        // Set R3 by the ported eq. 11 at x = X_TARGET
        let (i_r3_design, n_design, _) = operating(typical, design_c, i_in(design_c), r1_ohm, m2_units)?;
        let r3_wanted = X_TARGET * n_design * thermal_voltage(design_c) / i_r3_design;
        let r3_body_um = (r3_wanted / units.r3_units as f64 - data.res_head_ohm) / data.res_ohm_per_um;
        let r3_l_nm = res_length_on_grid(r3_body_um);
        if r3_l_nm < R3_MIN_LENGTH {
            return Err(format!(
                "bias.ib: with {} R3 of {r3_wanted:.0} ohm needs units shorter than {} um",
                shown(spec.ib_a, "A"),
                R3_MIN_LENGTH as f64 / 1e3
            ));
        }
        let r3_ohm = units.r3_units as f64 * (data.res_head_ohm + data.res_ohm_per_um * r3_l_nm as f64 / 1000.0);

        // Find one M3 unit's current where the target holds
        let x_design = i_r3_design * r3_ohm / (n_design * thermal_voltage(design_c));
        let vsg2_design = pmos_design.drive_at(i_r3_design / m2_units as f64)?;
        let (i_r3_target, _, vsg2_target) = operating(typical, target_c, i_in(target_c), r1_ohm, m2_units)?;
        let unit_out = pmos_target.current_at(vsg2_target - i_r3_target * r3_ohm)?;
        Ok(Core {
            m2_units,
            r1_units,
            r1_ohm,
            r1_low_ohm: r1_units as f64 * data.r1_unit_low_ohm,
            r3_l_nm,
            r3_ohm,
            i_r3_design,
            n_design,
            x_design,
            vsg2_design,
            unit_out,
        })
    };

    // Widen M2 from the least count until whole M3 units meet the I_HYST target
    // A few M3 units of a small target round coarsely, so M2 and M3 are
    // chosen together; the least M2 whose M3 count lands close enough wins.
    let mut chosen = None;
    let mut nearest: Option<(f64, String)> = None;
    for m2_units in (least_m2..=M2_UNITS_MAX).step_by(2) {
        let sized = core(m2_units).map_err(|error| if key_of(&error).is_some() { error } else { bias(error) })?;
        let m3_units = (spec.ihyst_a / sized.unit_out).round().max(1.0) as usize;
        let predicted = m3_units as f64 * sized.unit_out;
        match check_target(predicted, spec.ihyst_a) {
            Ok(_) => {
                chosen = Some((sized, m3_units));
                break;
            }
            Err(error) => {
                let miss = (predicted / spec.ihyst_a - 1.0).abs();
                if nearest.as_ref().map_or(true, |(best, _)| miss < *best) {
                    let detail = format!("{error}, nearest with M2 {m2_units} x and M3 {m3_units} x, up to M2 {M2_UNITS_MAX} x tried");
                    nearest = Some((miss, detail));
                }
            }
        }
    }
    let Some((core, m3_units)) = chosen else {
        return Err(nearest.map(|(_, detail)| detail).unwrap_or_else(|| "peak.ihyst: no M2 count tried".to_string()));
    };
    let m2_units = core.m2_units;
    let (r1_ohm, r1_low_ohm, r3_ohm) = (core.r1_ohm, core.r1_low_ohm, core.r3_ohm);
    let ihyst_design = m3_units as f64 * core.unit_out;
    let operating = |process: &ProcessData, temp: f64, input: f64, r1: f64| operating(process, temp, input, r1, m2_units);

    // Take dV_SG2/dT on the nearby temperatures around the design point, one-sided where none is near
    let near = |t: &f64| (t - design_c).abs() <= SLOPE_SPAN_C;
    let cool = data.temps_c.iter().copied().filter(near).rev().find(|&t| t < design_c).unwrap_or(design_c);
    let hot = data.temps_c.iter().copied().filter(near).find(|&t| t > design_c).unwrap_or(design_c);
    if hot <= cool {
        return Err(format!("bias.ib_at: no measured temperature beside {design_c} C for dV_SG2/dT"));
    }
    let vsg2_at = |temp: f64| -> Result<f64, String> { Ok(operating(typical, temp, i_in(temp), r1_ohm)?.2) };
    let dvsg2_dt = (vsg2_at(hot).map_err(bias)? - vsg2_at(cool).map_err(bias)?) / (hot - cool);

    // Match the cascodes' current density so both drains sit at one V_SD
    let mc2_units = m2_units;
    let mc3_units = ((m3_units as f64) * (-core.x_design).exp()).round().max(1.0) as usize;

    // Pick the cascode bias diode count that keeps M2 and MC2 both above 4 V_T
    let k_cb = bias_mirror_units as f64 / ib_mirror_units as f64;
    let margin_at = |bias_diode_units: usize| -> Result<f64, String> {
        let mut worst = f64::INFINITY;
        for process in &data.processes {
            for &temp in temps {
                let (i_r3, n, vsg2) = operating(process, temp, i_in(temp), r1_ohm)?;
                let vt = thermal_voltage(temp);
                let vsg_cb = at(&process.bias, temp)?.drive_at(k_cb * spec.ib_at(temp) / bias_diode_units as f64)?;
                let vsg_c2 = at(&process.cascode, temp)?.drive_at(i_r3 / mc2_units as f64)?;
                let vsd2 = vsg_cb - vsg_c2;
                let low = vsd2 - VSD_MIN_VT * vt;
                let x = i_r3 * r3_ohm / (n * vt);
                let high = (vsg2 - x * n * vt) - vsd2 - VSD_MIN_VT * vt;
                worst = worst.min(low.min(high));
            }
        }
        Ok(worst)
    };
    let mut best: Option<(usize, f64)> = None;
    for bias_diode_units in 1..=MCB_UNITS_MAX {
        let worst = margin_at(bias_diode_units).map_err(bias)?;
        if best.map_or(true, |(_, margin)| worst > margin) {
            best = Some((bias_diode_units, worst));
        }
    }
    let (bias_diode_units, margin) = best.expect("at least one count tried");
    if !(margin >= 0.0) {
        let (low, high) = (temps.first().copied().unwrap_or(f64::NAN), temps.last().copied().unwrap_or(f64::NAN));
        return Err(format!(
            "trip.codes: no cascode bias keeps M2 and MC2 above {VSD_MIN_VT} V_T from {low} to {high} C with bias.ib {} (worst margin {margin:.3} V)",
            shown(spec.ib_a, "A")
        ));
    }

    // Check every corner and temperature, with R1's share at low resistors
    let mut points = Vec::new();
    for process in &data.processes {
        for &temp in temps {
            let point = || -> Result<PeakPoint, String> {
                let (i_r3, n, vsg2) = operating(process, temp, i_in(temp), r1_ohm)?;
                let vt = thermal_voltage(temp);
                let x = i_r3 * r3_ohm / (n * vt);
                let vsg_cb = at(&process.bias, temp)?.drive_at(k_cb * spec.ib_at(temp) / bias_diode_units as f64)?;
                let vsg_c2 = at(&process.cascode, temp)?.drive_at(i_r3 / mc2_units as f64)?;
                let vsd2 = vsg_cb - vsg_c2;
                let unit = at(&process.pmos, temp)?.current_at(vsg2 - i_r3 * r3_ohm)?;
                Ok(PeakPoint {
                    process: process.process.clone(),
                    temp_c: temp,
                    i_in: i_in(temp),
                    i_r3,
                    n,
                    x,
                    r1_share: vsg2 / r1_low_ohm / i_in(temp),
                    vsd2,
                    cascode_margin: (vsg2 - x * n * vt) - vsd2,
                    ihyst: m3_units as f64 * unit,
                })
            };
            points.push(point().map_err(bias)?);
        }
    }
    check_points(&points)?;
    check_design(core.x_design, design_c)?;

    // Tabulate I_HYST on tt at every measured temperature
    let mut table = Vec::new();
    for &temp in &data.temps_c {
        let ihyst = || -> Result<f64, String> {
            let (i_r3, _, vsg2) = operating(typical, temp, i_in(temp), r1_ohm)?;
            Ok(m3_units as f64 * at(&typical.pmos, temp)?.current_at(vsg2 - i_r3 * r3_ohm)?)
        };
        table.push((temp, ihyst().map_err(bias)?));
    }

    // Solve the worst point of the budget: fast, low resistors, hot
    let fast = data
        .processes
        .iter()
        .find(|p| p.process == WORST_PROCESS)
        .ok_or_else(|| format!("bias.ib: no measured process corner {WORST_PROCESS}"))?;
    let ib_worst = spec.ib_at(WORST_TEMP_C) * data.res_low_ratio;
    let worst_point = || -> Result<SupplyPoint, String> {
        let (i_r3, n, vsg2) = operating(fast, WORST_TEMP_C, k_in * ib_worst, r1_low_ohm)?;
        let r3_low_ohm = r3_ohm / data.res_low_ratio;
        let unit = at(&fast.pmos, WORST_TEMP_C)?.current_at(vsg2 - i_r3 * r3_low_ohm)?;
        Ok(SupplyPoint {
            ib: ib_worst,
            i_in: k_in * ib_worst,
            i_bias: k_cb * ib_worst,
            x: i_r3 * r3_low_ohm / (n * thermal_voltage(WORST_TEMP_C)),
            ihyst: m3_units as f64 * unit,
        })
    };
    let worst = worst_point().map_err(bias)?;

    // Report the inversion level of both devices
    let ic_m2 = inversion_coefficient(pmos_design, core.i_r3_design / m2_units as f64, n_weak).map_err(bias)?;
    let n_target = pmos_target.slope_factor(i_in(target_c) / 400.0).map_err(bias)?;
    let ic_m3 = inversion_coefficient(pmos_target, core.unit_out, n_target).map_err(bias)?;

    let sizing = PeakSizing {
        pmos_w_nm: units.pmos_w_nm,
        pmos_l_nm: units.pmos_l_nm,
        m2_units,
        m3_units,
        mc2_units,
        mc3_units,
        bias_diode_w_nm: units.bias_diode_w_nm,
        bias_diode_l_nm: units.bias_diode_l_nm,
        bias_diode_units,
        nmos_w_nm: units.nmos_w_nm,
        nmos_l_nm: units.nmos_l_nm,
        ib_mirror_units,
        input_units,
        bias_mirror_units,
        switch_w_nm: units.switch_w_nm,
        switch_l_nm: units.switch_l_nm,
        r1_width: units.r1_width,
        r1_l_nm: units.r1_l_nm,
        r1_units: core.r1_units,
        r3_l_nm: core.r3_l_nm,
        r3_units: units.r3_units,
    };
    Ok(PeakDesign {
        sizing,
        r1_ohm,
        r3_ohm,
        n_design: core.n_design,
        ic_m2,
        ic_m3,
        design_c,
        ihyst_design,
        i_in_design: i_in(design_c),
        vsg2_design: core.vsg2_design,
        x_design: core.x_design,
        dvsg2_dt,
        points,
        table,
        r1_low_ohm,
        worst,
    })
}

/// Refuse a sizing past the peak or with too much current in R1
pub fn check_points(points: &[PeakPoint]) -> Result<(), String> {
    if points.is_empty() {
        return Err("bias.ib: no operating point to check".to_string());
    }

    // Find the worst point of each figure
    let worst_x = points.iter().max_by(|a, b| a.x.total_cmp(&b.x)).expect("not empty");
    if worst_x.x > X_MAX {
        return Err(format!(
            "bias.ib_at: x = {:.3} at {} and {} C is past the peak (at most {X_MAX}); a falling I_IN would raise I_HYST there",
            worst_x.x, worst_x.process, worst_x.temp_c
        ));
    }
    let worst_share = points.iter().max_by(|a, b| a.r1_share.total_cmp(&b.r1_share)).expect("not empty");
    if worst_share.r1_share >= R1_SHARE_MAX {
        return Err(format!(
            "bias.ib: V_SG2/R1 is {:.1} % of I_IN at {} and {} C (below {:.0} % required)",
            100.0 * worst_share.r1_share,
            worst_share.process,
            worst_share.temp_c,
            100.0 * R1_SHARE_MAX
        ));
    }

    Ok(())
}

/// Refuse an x at the design point below its range
pub fn check_design(x: f64, design_c: f64) -> Result<(), String> {
    if !(x >= X_MIN) {
        return Err(format!("bias.ib_at: x = {x:.3} at {design_c} C is below {X_MIN}"));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(process: &str, temp_c: f64, x: f64, share: f64) -> PeakPoint {
        PeakPoint {
            process: process.to_string(),
            temp_c,
            i_in: 2e-6,
            i_r3: 1.9e-6,
            n: 1.8,
            x,
            r1_share: share,
            vsd2: 0.3,
            cascode_margin: 0.3,
            ihyst: 1.25e-6,
        }
    }

    #[test]
    fn x_just_past_one_is_refused() {
        let points = vec![point("tt", 175.0, 0.95, 0.04), point("ss", 120.0, 1.001, 0.04)];
        let error = check_points(&points).unwrap_err();
        assert!(error.contains("x = 1.001") && error.contains("ss"), "{error}");
    }

    #[test]
    fn x_just_inside_one_passes() {
        let points = vec![point("tt", 175.0, 0.95, 0.04), point("ss", 120.0, 0.999, 0.04)];
        assert!(check_points(&points).is_ok());
    }

    #[test]
    fn worst_x_found_in_either_order() {
        let high = point("ff", 205.0, 1.02, 0.01);
        let low = point("tt", 175.0, 0.95, 0.01);
        for points in [vec![high.clone(), low.clone()], vec![low, high]] {
            assert!(check_points(&points).unwrap_err().contains("ff and 205"));
        }
    }

    #[test]
    fn r1_share_limit() {
        let inside = vec![point("tt", 175.0, 0.95, 0.0499)];
        assert!(check_points(&inside).is_ok());
        let past = vec![point("tt", 175.0, 0.95, 0.0501)];
        assert!(check_points(&past).unwrap_err().contains("V_SG2/R1"));
        let both = [point("tt", 175.0, 0.95, 0.02), point("ss", 120.0, 0.95, 0.06)];
        for points in [both.to_vec(), vec![both[1].clone(), both[0].clone()]] {
            assert!(check_points(&points).unwrap_err().contains("ss and 120"));
        }
    }

    fn supply(i_in: f64, ihyst: f64) -> SupplyPoint {
        SupplyPoint { ib: 1.26e-6, i_in, i_bias: 0.25e-6, x: 0.95, ihyst }
    }

    #[test]
    fn budget_just_past_the_limit_is_refused() {
        assert!(check_budget(&supply(0.9e-6, BUDGET_A - 0.9e-6 - 1e-9)).is_ok());
        let error = check_budget(&supply(0.9e-6, BUDGET_A - 0.9e-6 + 1e-9)).unwrap_err();
        assert!(error.contains("at most 2.50 uA"), "{error}");
        assert!(check_budget(&supply(f64::NAN, 1e-6)).is_err());
    }

    #[test]
    fn supply_current_counts_every_branch() {
        let point = supply(1.0e-6, 1.5e-6);
        assert!((point.idd_on() - 4.01e-6).abs() < 1e-15);
        assert!((point.idd_off() - 1.51e-6).abs() < 1e-15);
    }

    #[test]
    fn x_below_range_at_design_is_refused() {
        assert!(check_design(0.9, 175.0).is_ok());
        assert!(check_design(0.899, 175.0).unwrap_err().starts_with("bias.ib_at: x = 0.899 at 175 C is below"));
        assert!(check_design(f64::NAN, 175.0).is_err());
        assert!(check_points(&[]).is_err());
    }

    #[test]
    fn temperatures_cover_the_window_and_the_design_point() {
        // Keep the check temperatures alone for the project's window and design point
        assert_eq!(operating_temps((130.0, 205.0), 175.0), CHECK_TEMPS_C.to_vec());
        assert_eq!(checked_temps(&CHECK_TEMPS_C, (130.0, 205.0)), CHECK_TEMPS_C.to_vec());

        // Add the window's foot in steps, and a design point off the list with its neighbours
        let temps = operating_temps((95.0, 170.0), 27.0);
        assert_eq!(temps, vec![17.0, 27.0, 37.0, 95.0, 120.0, 150.0, 175.0, 185.0, 205.0]);
        assert_eq!(checked_temps(&temps, (95.0, 170.0)), vec![95.0, 120.0, 150.0]);
        let cold = operating_temps((-40.0, 35.0), -40.0);
        assert_eq!(&cold[..6], &[-40.0, -30.0, -15.0, 10.0, 35.0, 60.0]);
        assert_eq!(checked_temps(&cold, (-40.0, 35.0)), vec![-40.0, -30.0, -15.0, 10.0, 35.0]);

        // Drop neighbours outside the PNP's measured range
        assert_eq!(operating_temps((130.0, 205.0), 200.0), vec![120.0, 150.0, 175.0, 185.0, 190.0, 200.0, 205.0]);
    }
}
