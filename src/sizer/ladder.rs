//! Sensor, ladder and R4 sizer

use crate::cells::{LadderSizing, SensorSizing, RES_WIDTH};
use crate::circuit::PnpKind;
use crate::measure::{linear, thermal_voltage, PnpCurve};
use crate::spec::Spec;

/// Largest ladder unit step, in V
pub const STEP_MAX_V: f64 = 3.8e-3;
/// Largest tap rounding, as a trip shift in C
pub const ROUNDING_MAX_C: f64 = 1.0;
/// Largest difference of the hysteresis width between codes, in C
pub const SPREAD_MAX_C: f64 = 1.6;
/// Ladder unit counts tried above the least one
pub const UNIT_COUNTS_TRIED: usize = 64;
/// Shortest resistor body the tiler draws, in nm
pub const UNIT_MIN_NM: i64 = 1000;
/// Units of R4 and the longest unit tried
pub const R4_UNITS: usize = 2;
pub const R4_LONGEST_NM: i64 = 60_000;
/// Temperature step of the PNP sweep, in C
pub const PNP_STEP_C: f64 = 1.0;
/// Sensor PNP and its count
pub const SENSOR_PNP: PnpKind = PnpKind::W068;
pub const SENSOR_PNP_COUNT: usize = 1;
/// Sensor mirror unit; PMOS of 3 um or longer give NaN above about 197 C, so
/// long devices are stacks of shorter units
pub const MIRROR_W_NM: i64 = 2000;
pub const MIRROR_L_NM: i64 = 2500;
/// Sensor cascode unit
pub const CASCODE_W_NM: i64 = 5000;
pub const CASCODE_L_NM: i64 = 1000;
/// Stack counts tried for the sensor mirror
pub const STACKS: [usize; 6] = [1, 2, 3, 4, 5, 6];
/// Largest trip sigma from the sensor mirror, in C
pub const MIRROR_SIGMA_MAX_C: f64 = 0.3;
/// Gate area of each comparator input device, in um2
pub const COMPARATOR_GATE_UM2: f64 = 300.0;
/// Bandgap opamp offset and its gain to the trip, until tsd_bandgap is sized
pub const BANDGAP_OFFSET_V: f64 = 1e-3;
pub const BANDGAP_GAIN_C_PER_MV: f64 = 1.7;
/// VBG bound over corners, until tsd_bandgap is sized, in C
pub const VBG_BOUND_C: f64 = 2.5;
/// Largest trip error allowed, in C
pub const TRIP_LIMIT_C: f64 = 10.0;

/// Kit mismatch coefficients
#[derive(Clone, Debug, PartialEq)]
pub struct Mismatch {
    /// 5 V PMOS threshold, V um
    pub pmos_vth: f64,
    /// res_xhigh_po body, relative for 1 um2
    pub res: f64,
    /// PNP saturation current, relative for one device
    pub pnp_is: f64,
}

/// Everything the sensor and ladder sizer measures
#[derive(Clone, Debug, PartialEq)]
pub struct LadderData {
    /// V_NTC of the sensor PNP at its PTAT bias over the sweep window, tt
    pub pnp: PnpCurve,
    /// For each stack count, |V_GS| at I/1.2, I and 1.2 I of the sensor current, tt
    pub stacks: Vec<(usize, [f64; 3])>,
    /// Temperature of the stack measurement, in C
    pub stack_temp_c: f64,
    pub mismatch: Mismatch,
    /// Largest relative change of a resistor from typical to its high or low corner
    pub res_corner: f64,
    /// Resistor per um of body and per head pair, at the bias temperature
    pub res_ohm_per_um: f64,
    pub res_head_ohm: f64,
}

/// Predicted behaviour of one code
#[derive(Clone, Debug, PartialEq)]
pub struct CodePoint {
    pub code_c: f64,
    pub vntc: f64,
    pub slope: f64,
    pub tap_v: f64,
    /// Trip shift from the tap rounding, in C
    pub rounding_c: f64,
    /// (R_T - R_k) / R_T
    pub factor: f64,
    pub trip_c: f64,
    pub release_c: f64,
    pub ihyst_release: f64,
    /// Tap rise at the release point, in V
    pub dv: f64,
    pub dh_c: f64,
}

/// One line of the trip-error budget
#[derive(Clone, Debug, PartialEq)]
pub struct BudgetLine {
    pub part: String,
    pub sigma_c: f64,
    pub bound_c: f64,
    pub source: String,
}

/// The sized sensor and ladder with the figures that justify them
#[derive(Clone, Debug, PartialEq)]
pub struct LadderDesign {
    pub sensor: SensorSizing,
    pub ladder: LadderSizing,
    pub unit_ohm: f64,
    pub r4_ohm: f64,
    pub total_ohm: f64,
    pub codes: Vec<CodePoint>,
    /// Greatest difference of the width between two codes, in C, and the codes
    pub spread_c: f64,
    pub spread_codes: (f64, f64),
    pub mirror_sigma_c: f64,
    pub budget: Vec<BudgetLine>,
}

impl LadderDesign {
    /// Root-sum-square sigma and summed bound of the budget
    pub fn budget_total(&self) -> (f64, f64) {
        let sigma = self.budget.iter().map(|l| l.sigma_c * l.sigma_c).sum::<f64>().sqrt();
        let bound = self.budget.iter().map(|l| l.bound_c).sum();
        (sigma, bound)
    }
}

/// I_HYST against temperature, interpolated between sized points
#[derive(Clone, Debug, PartialEq)]
pub struct CurrentTable {
    /// (temperature in C, current in A), rising in temperature
    pub points: Vec<(f64, f64)>,
}

impl CurrentTable {
    pub fn at(&self, temp_c: f64) -> Result<f64, String> {
        linear(&self.points, temp_c).ok_or_else(|| format!("I_HYST is not sized at {temp_c:.1} C"))
    }
}

/// Refuse a PNP slope that is not negative anywhere in the sweep or at a code
pub fn check_slope(pnp: &PnpCurve, codes_c: &[f64]) -> Result<(), String> {
    for pair in pnp.points.windows(2) {
        let slope = (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0);
        if slope.is_nan() || slope >= 0.0 {
            return Err(format!(
                "the PNP slope of {:+.3} mV/K from {} to {} C is not negative",
                slope * 1e3,
                pair[0].0,
                pair[1].0
            ));
        }
    }

    // Check the slope the sizer uses at each code too
    for code in codes_c {
        let slope = pnp.slope_at(*code)?;
        if slope.is_nan() || slope >= 0.0 {
            return Err(format!("the PNP slope of {:+.3} mV/K at code {code} C is not negative", slope * 1e3));
        }
    }
    Ok(())
}

/// Refuse a tap rounding past the limit at any code
pub fn check_rounding(codes: &[CodePoint]) -> Result<(), String> {
    let worst = codes
        .iter()
        .max_by(|a, b| a.rounding_c.abs().total_cmp(&b.rounding_c.abs()))
        .ok_or("no code to check")?;
    if worst.rounding_c.abs() > ROUNDING_MAX_C {
        return Err(format!(
            "the tap of code {} C rounds by {:+.2} C, past {ROUNDING_MAX_C} C",
            worst.code_c, worst.rounding_c
        ));
    }
    Ok(())
}

/// Greatest width difference between two codes, refused past the limit
pub fn check_spread(codes: &[CodePoint]) -> Result<(f64, (f64, f64)), String> {
    let narrow = codes.iter().min_by(|a, b| a.dh_c.total_cmp(&b.dh_c)).ok_or("no code to check")?;
    let wide = codes.iter().max_by(|a, b| a.dh_c.total_cmp(&b.dh_c)).ok_or("no code to check")?;
    let spread = wide.dh_c - narrow.dh_c;
    if spread > SPREAD_MAX_C {
        return Err(format!(
            "the hysteresis width spans {spread:.2} C between codes {} and {} C, past {SPREAD_MAX_C} C",
            narrow.code_c, wide.code_c
        ));
    }
    Ok((spread, (narrow.code_c, wide.code_c)))
}

/// Trip sigma of the mirror stack, in C, from its measured drives
pub fn mirror_sigma_c(drives: &[f64; 3], stack: usize, temp_c: f64, vth: f64, slope: f64) -> f64 {
    let gm_over_i = 1.44f64.ln() / (drives[2] - drives[0]);
    let area = stack as f64 * (MIRROR_W_NM as f64 / 1e3) * (MIRROR_L_NM as f64 / 1e3);
    let current = gm_over_i * vth * 2f64.sqrt() / area.sqrt();
    thermal_voltage(temp_c) * current / slope.abs()
}

/// Pick the shortest mirror stack within the sigma limit
pub fn size_sensor(data: &LadderData, slope: f64) -> Result<(SensorSizing, f64), String> {
    for (stack, drives) in &data.stacks {
        let sigma = mirror_sigma_c(drives, *stack, data.stack_temp_c, data.mismatch.pmos_vth, slope);
        if sigma <= MIRROR_SIGMA_MAX_C {
            let sizing = SensorSizing {
                pnp: SENSOR_PNP,
                pnp_count: SENSOR_PNP_COUNT,
                unit_w_nm: MIRROR_W_NM,
                unit_l_nm: MIRROR_L_NM,
                stack: *stack,
                cascode_w_nm: CASCODE_W_NM,
                cascode_l_nm: CASCODE_L_NM,
            };
            return Ok((sizing, sigma));
        }
    }
    Err(format!("no sensor mirror stack up to {} units keeps its trip sigma within {MIRROR_SIGMA_MAX_C} C", STACKS.len()))
}

/// Resistance of one unit of a body length
fn unit_ohm(data: &LadderData, l_nm: i64) -> f64 {
    data.res_head_ohm + data.res_ohm_per_um * l_nm as f64 / 1000.0
}

/// Body length on the 10 nm grid for a unit resistance
fn unit_length(data: &LadderData, ohm: f64) -> i64 {
    (((ohm - data.res_head_ohm) / data.res_ohm_per_um) * 100.0).round() as i64 * 10
}

/// Ladder resistances: unit, R4 and the whole
#[derive(Clone, Copy)]
struct Values {
    unit: f64,
    r4: f64,
    units: usize,
}

impl Values {
    fn total(&self) -> f64 {
        self.r4 + self.units as f64 * self.unit
    }

    /// Resistance from a tap to ground
    fn below(&self, tap: usize) -> f64 {
        self.r4 + tap as f64 * self.unit
    }

    /// Voltage of a tap with no current into R4
    fn tap_voltage(&self, vbg: f64, tap: usize) -> f64 {
        vbg * self.below(tap) / self.total()
    }
}

/// Trip shift of a code from its tap voltage, in C
fn rounding_c(pnp: &PnpCurve, code_c: f64, tap_v: f64) -> Result<f64, String> {
    Ok((pnp.value_at(code_c)? - tap_v) / pnp.slope_at(code_c)?.abs())
}

/// Nearest tap of each code
fn place_taps(spec: &Spec, pnp: &PnpCurve, values: &Values) -> Result<Vec<usize>, String> {
    let mut taps = Vec::new();
    for code in &spec.codes_c {
        let wanted = pnp.value_at(*code)? / spec.vbg * values.total();
        let tap = ((wanted - values.r4) / values.unit).round();
        if tap < 1.0 || tap >= values.units as f64 {
            return Err(format!("the tap of code {code} C falls outside the ladder"));
        }
        taps.push(tap as usize);
    }
    if taps.windows(2).any(|t| t[1] >= t[0]) {
        return Err("two codes share a tap; the ladder unit is too coarse".to_string());
    }
    Ok(taps)
}

/// Predict trip, release and width of every code
fn predict(spec: &Spec, pnp: &PnpCurve, ihyst: &CurrentTable, values: &Values, taps: &[usize]) -> Result<Vec<CodePoint>, String> {
    let (window_low, _) = spec.window_c();
    let mut codes = Vec::new();
    for (code, tap) in spec.codes_c.iter().zip(taps) {
        let vntc = pnp.value_at(*code)?;
        let slope = pnp.slope_at(*code)?;
        let tap_v = values.tap_voltage(spec.vbg, *tap);
        let factor = 1.0 - values.below(*tap) / values.total();
        let trip_c = pnp.temp_at(tap_v)?;

        // Find the release by bisection between the window's foot and the trip
        let rise = |temp: f64| -> Result<f64, String> { Ok(ihyst.at(temp)? * values.r4 * factor) };
        let excess = |temp: f64| -> Result<f64, String> { Ok(pnp.value_at(temp)? - tap_v - rise(temp)?) };
        let (mut low, mut high) = (window_low, trip_c);
        if excess(low)? <= 0.0 {
            return Err(format!("the release of code {code} C lies below the sweep window at {window_low} C"));
        }
        for _ in 0..60 {
            let middle = 0.5 * (low + high);
            if excess(middle)? > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        let release_c = 0.5 * (low + high);
        codes.push(CodePoint {
            code_c: *code,
            vntc,
            slope,
            tap_v,
            rounding_c: rounding_c(pnp, *code, tap_v)?,
            factor,
            trip_c,
            release_c,
            ihyst_release: ihyst.at(release_c)?,
            dv: rise(release_c)?,
            dh_c: trip_c - release_c,
        });
    }
    Ok(codes)
}

/// Pick the unit count with the least worst rounding for a given R4
fn choose_units(spec: &Spec, data: &LadderData, r4: f64) -> Result<(i64, Values), String> {
    let total = spec.vbg / spec.ladder_a;
    let least = (spec.vbg / STEP_MAX_V).ceil() as usize;
    let mut best: Option<(f64, i64, Values)> = None;
    for units in least..least + UNIT_COUNTS_TRIED {
        let l_nm = unit_length(data, (total - r4) / units as f64);
        if l_nm < UNIT_MIN_NM {
            continue;
        }
        let values = Values { unit: unit_ohm(data, l_nm), r4, units };
        if spec.vbg * values.unit / values.total() > STEP_MAX_V {
            continue;
        }
        let Ok(taps) = place_taps(spec, &data.pnp, &values) else { continue };
        let mut worst: f64 = 0.0;
        for (code, tap) in spec.codes_c.iter().zip(&taps) {
            worst = worst.max(rounding_c(&data.pnp, *code, values.tap_voltage(spec.vbg, *tap))?.abs());
        }
        if best.as_ref().map_or(true, |(score, ..)| worst < *score) {
            best = Some((worst, l_nm, values));
        }
    }
    let (_, l_nm, values) =
        best.ok_or_else(|| format!("no ladder of {least} to {} units meets the unit step", least + UNIT_COUNTS_TRIED))?;
    Ok((l_nm, values))
}

/// R4 unit length that centres the widest and narrowest code on the target
///
/// The taps are placed afresh for every R4 tried.
fn choose_r4(spec: &Spec, data: &LadderData, ihyst: &CurrentTable, ladder: &Values) -> Result<i64, String> {
    let centre = |r4_l_nm: i64| -> Result<f64, String> {
        let values = Values { r4: R4_UNITS as f64 * unit_ohm(data, r4_l_nm), ..*ladder };
        let taps = place_taps(spec, &data.pnp, &values)?;
        let codes = predict(spec, &data.pnp, ihyst, &values, &taps)?;
        let low = codes.iter().map(|c| c.dh_c).fold(f64::INFINITY, f64::min);
        let high = codes.iter().map(|c| c.dh_c).fold(f64::NEG_INFINITY, f64::max);
        Ok(0.5 * (low + high) - spec.hysteresis_c)
    };

    // Scale a first guess, since the width grows nearly in proportion to R4
    let first = 10_000;
    let width = centre(first)? + spec.hysteresis_c;
    if width <= 0.0 {
        return Err("R4 gives no hysteresis width".to_string());
    }
    let guess = unit_length(data, unit_ohm(data, first) * spec.hysteresis_c / width);

    // Bisect on the 10 nm grid around the guess
    let (mut short, mut long) = ((guess / 2).max(UNIT_MIN_NM) / 10, (guess * 2).min(R4_LONGEST_NM) / 10);
    if centre(short * 10)? > 0.0 || centre(long * 10)? < 0.0 {
        return Err(format!("no R4 unit from {} to {} nm gives the hysteresis width", short * 10, long * 10));
    }
    while long - short > 1 {
        let middle = (short + long) / 2;
        if centre(middle * 10)? > 0.0 {
            long = middle;
        } else {
            short = middle;
        }
    }
    let closer = if centre(short * 10)?.abs() <= centre(long * 10)?.abs() { short } else { long };
    Ok(closer * 10)
}

/// Size the sensor, the ladder and R4 from measured data and the sized I_HYST
pub fn size(spec: &Spec, data: &LadderData, ihyst: &CurrentTable) -> Result<LadderDesign, String> {
    check_slope(&data.pnp, &spec.codes_c)?;
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let slope_middle = data.pnp.slope_at(middle)?;
    let (sensor, mirror_sigma) = size_sensor(data, slope_middle)?;

    // Alternate the unit count and R4 until R4 settles
    let mut r4_l_nm = 0;
    let (mut unit_l_nm, mut values) = choose_units(spec, data, 0.0)?;
    for _ in 0..4 {
        let next = choose_r4(spec, data, ihyst, &values)?;
        if next == r4_l_nm {
            break;
        }
        r4_l_nm = next;
        (unit_l_nm, values) = choose_units(spec, data, R4_UNITS as f64 * unit_ohm(data, r4_l_nm))?;
    }
    let taps = place_taps(spec, &data.pnp, &values)?;

    // Check the final ladder
    let codes = predict(spec, &data.pnp, ihyst, &values, &taps)?;
    check_rounding(&codes)?;
    let (spread_c, spread_codes) = check_spread(&codes)?;

    let ladder = LadderSizing { unit_l_nm, units: values.units, taps: taps.clone(), r4_l_nm, r4_units: R4_UNITS };
    let budget = budget(spec, data, &sensor, &values, &taps, &codes, mirror_sigma, slope_middle);
    Ok(LadderDesign {
        sensor,
        ladder,
        unit_ohm: values.unit,
        r4_ohm: values.r4,
        total_ohm: values.total(),
        codes,
        spread_c,
        spread_codes,
        mirror_sigma_c: mirror_sigma,
        budget,
    })
}

/// Trip-error budget from the kit's mismatch and corner data
#[allow(clippy::too_many_arguments)]
fn budget(
    spec: &Spec,
    data: &LadderData,
    sensor: &SensorSizing,
    values: &Values,
    taps: &[usize],
    codes: &[CodePoint],
    mirror_sigma: f64,
    slope: f64,
) -> Vec<BudgetLine> {
    let per_mv = 1e-3 / slope.abs();
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let vt = thermal_voltage(middle);
    let mut lines = Vec::new();

    // Add the reference and comparator offsets
    lines.push(BudgetLine {
        part: "bandgap opamp offset".into(),
        sigma_c: BANDGAP_GAIN_C_PER_MV * BANDGAP_OFFSET_V * 1e3,
        bound_c: 0.0,
        source: "estimate until tsd_bandgap is sized".into(),
    });
    let offset = data.mismatch.pmos_vth * 2f64.sqrt() / COMPARATOR_GATE_UM2.sqrt();
    lines.push(BudgetLine {
        part: "comparator offset".into(),
        sigma_c: offset * 1e3 * per_mv,
        bound_c: 0.0,
        source: format!("{COMPARATOR_GATE_UM2} um2 inputs at the kit's PMOS mismatch"),
    });

    // Add the ladder's unit mismatch at the worst tap, and the rounding
    let area = RES_WIDTH.nm() as f64 / 1e3 * (values.unit - data.res_head_ohm) / data.res_ohm_per_um;
    let unit_sigma = data.mismatch.res / area.max(1e-3).sqrt();
    let mut ladder_sigma: f64 = 0.0;
    for (tap, code) in taps.iter().zip(codes) {
        let below = values.below(*tap);
        let above = values.total() - below;
        let spread_below = unit_sigma * values.unit * (*tap as f64).sqrt() / below;
        let spread_above = unit_sigma * values.unit * ((values.units - tap) as f64).sqrt() / above;
        let relative = code.factor * (spread_below.powi(2) + spread_above.powi(2)).sqrt();
        ladder_sigma = ladder_sigma.max(code.tap_v * relative / code.slope.abs());
    }
    let rounding = codes.iter().map(|c| c.rounding_c.abs()).fold(0.0, f64::max);
    lines.push(BudgetLine {
        part: "ladder mismatch and tap rounding".into(),
        sigma_c: ladder_sigma,
        bound_c: rounding,
        source: "kit resistor mismatch, sized taps".into(),
    });

    // Add the sensor bias: mirror and PNP mismatch, resistor corner of IB
    let pnp_sigma = vt * data.mismatch.pnp_is / (sensor.pnp_count as f64).sqrt() / slope.abs();
    lines.push(BudgetLine {
        part: "sensor bias and PNP".into(),
        sigma_c: (mirror_sigma.powi(2) + pnp_sigma.powi(2)).sqrt(),
        bound_c: vt * (1.0 + data.res_corner).ln() / slope.abs(),
        source: "kit PMOS and PNP mismatch, resistor corners".into(),
    });

    // Add VBG over corners
    lines.push(BudgetLine {
        part: "VBG over corners".into(),
        sigma_c: 0.0,
        bound_c: VBG_BOUND_C,
        source: "estimate until tsd_bandgap is sized".into(),
    });
    lines
}

#[cfg(test)]
mod tests {
    use super::*;

    fn code(code_c: f64, rounding_c: f64, dh_c: f64) -> CodePoint {
        CodePoint {
            code_c,
            vntc: 0.48,
            slope: -1.76e-3,
            tap_v: 0.48,
            rounding_c,
            factor: 0.6,
            trip_c: code_c,
            release_c: code_c - dh_c,
            ihyst_release: 1.2e-6,
            dv: 0.026,
            dh_c,
        }
    }

    #[test]
    fn slope_of_zero_is_refused() {
        let flat = PnpCurve::new(vec![(130.0, 0.55), (131.0, 0.548), (132.0, 0.548)]).unwrap();
        assert!(check_slope(&flat, &[131.0]).unwrap_err().contains("not negative"));
        let rising = PnpCurve::new(vec![(130.0, 0.55), (131.0, 0.552), (132.0, 0.554)]).unwrap();
        assert!(check_slope(&rising, &[131.0]).is_err());
        let falling = PnpCurve::new(vec![(130.0, 0.55), (131.0, 0.548), (132.0, 0.5479)]).unwrap();
        assert!(check_slope(&falling, &[131.0]).is_ok());
        assert!(check_slope(&falling, &[140.0]).is_err());
    }

    #[test]
    fn spread_just_past_the_limit_is_refused() {
        let step = 0.01;
        let inside = [code(165.0, 0.0, 14.2), code(185.0, 0.0, 14.2 + SPREAD_MAX_C)];
        assert!(check_spread(&inside).is_ok());
        let past = [code(165.0, 0.0, 14.2), code(185.0, 0.0, 14.2 + SPREAD_MAX_C + step)];
        assert!(check_spread(&past).unwrap_err().contains("between codes 165 and 185"));
    }

    #[test]
    fn spread_finds_the_codes_in_either_order() {
        let codes = [code(165.0, 0.0, 15.5), code(175.0, 0.0, 15.0), code(185.0, 0.0, 14.1)];
        let (spread, pair) = check_spread(&codes).unwrap();
        assert!((spread - 1.4).abs() < 1e-9 && pair == (185.0, 165.0));
        let reversed = [codes[2].clone(), codes[1].clone(), codes[0].clone()];
        assert_eq!(check_spread(&reversed).unwrap().1, (185.0, 165.0));
        assert!(check_spread(&[]).is_err());
    }

    #[test]
    fn rounding_past_one_degree_is_refused() {
        let inside = [code(165.0, 0.99, 15.0), code(185.0, -0.2, 15.0)];
        assert!(check_rounding(&inside).is_ok());
        let past = [code(165.0, 0.2, 15.0), code(185.0, -1.01, 15.0)];
        assert!(check_rounding(&past).unwrap_err().contains("185"));
        let reversed = [past[1].clone(), past[0].clone()];
        assert!(check_rounding(&reversed).unwrap_err().contains("185"));
        assert!(check_rounding(&[]).is_err());
    }

    #[test]
    fn current_table_interpolates_and_refuses() {
        let table = CurrentTable { points: vec![(150.0, 1.2e-6), (175.0, 1.3e-6)] };
        assert!((table.at(160.0).unwrap() - 1.24e-6).abs() < 1e-15);
        assert!(table.at(140.0).is_err());
    }

    #[test]
    fn mirror_sigma_falls_with_the_stack() {
        let drives = [1.0, 1.05, 1.1];
        let one = mirror_sigma_c(&drives, 1, 175.0, 12e-3, -1.76e-3);
        let four = mirror_sigma_c(&drives, 4, 175.0, 12e-3, -1.76e-3);
        assert!((one / four - 2.0).abs() < 1e-9);
    }
}
