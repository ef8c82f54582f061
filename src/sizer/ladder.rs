//! Sensor, ladder and R4 sizer

use crate::cells::{LadderSizing, SensorSizing, RES_WIDTH};
use crate::circuit::PnpKind;
use crate::kit::rules::{res_length_on_grid, RES_LENGTH_GRID, RES_UNIT_MIN_LENGTH};
use crate::measure::{linear, thermal_voltage, MasterOption, PnpCurve};
use crate::spec::{shown, Spec};

/// Largest ladder unit step, in V
pub const STEP_MAX_V: f64 = 3.8e-3;
/// Largest tap rounding, as a trip shift in C
pub const ROUNDING_MAX_C: f64 = 1.0;
/// Largest difference of the hysteresis width between codes, in C
pub const SPREAD_MAX_C: f64 = 1.6;
/// Ladder unit counts tried above the least one
pub const UNIT_COUNTS_TRIED: usize = 64;
/// Units of R4 and the longest unit tried
pub const R4_UNITS: usize = 2;
pub const R4_LONGEST_NM: i64 = 80_000;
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
/// Most mirror stacks side by side tried
pub const PARALLEL_MAX: usize = 12;
/// Most cascode units side by side tried
pub const CASCODES_MAX: usize = 8;
/// Largest trip sigma from the sensor mirror, in C
pub const MIRROR_SIGMA_MAX_C: f64 = 0.3;
/// Lowest IB pin voltage, which the bandgap's wide-swing cascode sink needs
pub const PIN_MIN_V: f64 = 0.7;
/// Process and temperature of the headroom check, at the specification's least supply
pub const PIN_PROCESS: &str = "ss";
pub const PIN_TEMP_C: f64 = -40.0;
/// Source-to-well voltage of the cascode unit when swept, near the master's V_SG
pub const CASCODE_SWEEP_VSB: f64 = 1.0;
/// Budget lines that the sized bandgap and comparator add
const BANDGAP_MISMATCH_PART: &str = "bandgap mismatch";
const VBG_BOUND_PART: &str = "VBG over corners and window";
const COMPARATOR_PART: &str = "comparator offset";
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

/// |V_GS| of one mirror option at I/1.2, I and 1.2 I of the sensor current, tt
#[derive(Clone, Debug, PartialEq)]
pub struct MirrorDrives {
    pub stack: usize,
    pub parallel: usize,
    pub drives: [f64; 3],
}

/// IB pin voltage of one master option at the headroom corner
#[derive(Clone, Debug, PartialEq)]
pub struct PinPoint {
    pub option: MasterOption,
    pub volts: f64,
}

/// V_NTC of the sensor PNP at the middle code at one resistor corner
#[derive(Clone, Debug, PartialEq)]
pub struct BiasCorner {
    /// Resistor corner: typical, high or low
    pub res: String,
    /// Reference resistor unit at the middle code, in ohm
    pub res_ohm: f64,
    /// IB that tracks the resistor as the bandgap's PTAT current does, in A
    pub ib_tracking: f64,
    /// V_NTC at the specification's fixed IB and at the tracking IB, in V
    pub vntc_fixed: f64,
    pub vntc_tracking: f64,
}

/// Everything the sensor and ladder sizer measures
#[derive(Clone, Debug, PartialEq)]
pub struct LadderData {
    /// V_NTC of the sensor PNP at its PTAT bias over the sweep window, tt
    pub pnp: PnpCurve,
    /// Every mirror option of STACKS and up to PARALLEL_MAX side by side
    pub mirrors: Vec<MirrorDrives>,
    /// Temperature of the mirror measurement, in C
    pub stack_temp_c: f64,
    /// IB pin of every master option at PIN_PROCESS, PIN_TEMP_C and the least supply
    pub pins: Vec<PinPoint>,
    /// Supply of the headroom check, in V
    pub pin_vdd: f64,
    pub mismatch: Mismatch,
    /// V_NTC at the middle code at the typical, high and low resistor corners
    pub bias_corners: Vec<BiasCorner>,
    /// Middle code, at which the bias corners are measured, in C
    pub bias_corner_c: f64,
    /// Sensor devices swept over the sweep's temperatures at tt, ss and ff without a refusal
    pub swept: Vec<String>,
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

/// One master option with its trip sigma, IB pin and gate area
#[derive(Clone, Debug, PartialEq)]
pub struct MasterCandidate {
    pub option: MasterOption,
    pub sigma_c: f64,
    pub pin_v: f64,
    /// Gate area of both mirror sides and their cascodes, in um2
    pub area_um2: f64,
}

/// The chosen master and what it costs against the alternatives
#[derive(Clone, Debug, PartialEq)]
pub struct SensorChoice {
    pub sizing: SensorSizing,
    pub chosen: MasterCandidate,
    /// The least stack of single units within the sigma limit, as sized without the headroom check
    pub single: MasterCandidate,
    /// For each stack count, the least-area option that meets the pin limit
    pub per_stack: Vec<MasterCandidate>,
}

/// Trip shifts at the high and low resistor corners with a tracking IB, in C
#[derive(Clone, Debug, PartialEq)]
pub struct BiasShift {
    pub high_c: f64,
    pub low_c: f64,
    /// The same shifts at a fixed IB, for comparison
    pub fixed_high_c: f64,
    pub fixed_low_c: f64,
}

impl BiasShift {
    /// Greater of the two tracking shifts in size
    pub fn bound_c(&self) -> f64 {
        self.high_c.abs().max(self.low_c.abs())
    }
}

/// The sized sensor and ladder with the figures that justify them
#[derive(Clone, Debug, PartialEq)]
pub struct LadderDesign {
    pub sensor: SensorSizing,
    pub sensor_choice: SensorChoice,
    pub bias_shift: BiasShift,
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
    /// Add the sized bandgap's lines to the budget, in place of any earlier ones
    pub fn set_bandgap(&mut self, vbg: f64, sigma_vbg_v: f64, tolerance_v: f64) {
        let [mismatch, bound] = bandgap_lines(&self.codes, vbg, sigma_vbg_v, tolerance_v);
        self.budget.retain(|line| line.part != BANDGAP_MISMATCH_PART && line.part != VBG_BOUND_PART);
        self.budget.insert(0, mismatch);
        self.budget.push(bound);
    }

    /// Add the sized comparator's line to the budget, in place of an earlier one
    pub fn set_comparator(&mut self, sigma_v: f64) {
        self.budget.retain(|line| line.part != COMPARATOR_PART);
        let after = self.budget.iter().position(|line| line.part == BANDGAP_MISMATCH_PART).map_or(0, |index| index + 1);
        self.budget.insert(after, comparator_line(&self.codes, sigma_v));
    }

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
        linear(&self.points, temp_c).ok_or_else(|| {
            let (first, last) = (self.points.first().map_or(f64::NAN, |p| p.0), self.points.last().map_or(f64::NAN, |p| p.0));
            format!("trip.codes: I_HYST is sized from {first} to {last} C, not at {temp_c:.1} C")
        })
    }
}

/// Refuse a PNP slope that is not negative anywhere in the sweep or at a code
pub fn check_slope(pnp: &PnpCurve, codes_c: &[f64]) -> Result<(), String> {
    for pair in pnp.points.windows(2) {
        let slope = (pair[1].1 - pair[0].1) / (pair[1].0 - pair[0].0);
        if slope.is_nan() || slope >= 0.0 {
            return Err(format!(
                "trip.codes: the PNP slope of {:+.3} mV/K from {} to {} C in the sweep window is not negative",
                slope * 1e3,
                pair[0].0,
                pair[1].0
            ));
        }
    }

    // Check the slope the sizer uses at each code too
    for (index, code) in codes_c.iter().enumerate() {
        let slope = pnp.slope_at(*code).map_err(|error| format!("trip.codes[{index}]: {error}"))?;
        if slope.is_nan() || slope >= 0.0 {
            return Err(format!(
                "trip.codes[{index}]: the PNP slope of {:+.3} mV/K at code {code} C is not negative",
                slope * 1e3
            ));
        }
    }
    Ok(())
}

/// Refuse a tap rounding past the limit at any code
pub fn check_rounding(codes: &[CodePoint]) -> Result<(), String> {
    let (index, worst) = codes
        .iter()
        .enumerate()
        .max_by(|a, b| a.1.rounding_c.abs().total_cmp(&b.1.rounding_c.abs()))
        .ok_or("trip.codes: no code to check")?;
    if !(worst.rounding_c.abs() <= ROUNDING_MAX_C) {
        return Err(format!(
            "trip.codes[{index}]: the tap of code {} C rounds by {:+.2} C, past {ROUNDING_MAX_C} C",
            worst.code_c, worst.rounding_c
        ));
    }
    Ok(())
}

/// Greatest width difference between two codes, refused past the limit
pub fn check_spread(codes: &[CodePoint]) -> Result<(f64, (f64, f64)), String> {
    let narrow = codes.iter().min_by(|a, b| a.dh_c.total_cmp(&b.dh_c)).ok_or("trip.hysteresis: no code to check")?;
    let wide = codes.iter().max_by(|a, b| a.dh_c.total_cmp(&b.dh_c)).ok_or("trip.hysteresis: no code to check")?;
    let spread = wide.dh_c - narrow.dh_c;
    if !(spread <= SPREAD_MAX_C) {
        return Err(format!(
            "trip.hysteresis: the width runs from {:.2} C at code {} C to {:.2} C at code {} C, a spread of {spread:.2} C past {SPREAD_MAX_C} C; narrow the width or the span of trip.codes",
            narrow.dh_c, narrow.code_c, wide.dh_c, wide.code_c
        ));
    }
    Ok((spread, (narrow.code_c, wide.code_c)))
}

/// Trip sigma of the mirror, in C, from its measured drives
///
/// The drives are those of one stack at its share of the current, so the
/// gate area counts every stack side by side.
pub fn mirror_sigma_c(drives: &[f64; 3], stack: usize, parallel: usize, temp_c: f64, vth: f64, slope: f64) -> f64 {
    let gm_over_i = 1.44f64.ln() / (drives[2] - drives[0]);
    let area = (stack * parallel) as f64 * (MIRROR_W_NM as f64 / 1e3) * (MIRROR_L_NM as f64 / 1e3);
    let current = gm_over_i * vth * 2f64.sqrt() / area.sqrt();
    thermal_voltage(temp_c) * current / slope.abs()
}

/// Refuse an IB pin below the limit
pub fn check_pin(volts: f64) -> Result<(), String> {
    if volts.is_nan() || volts < PIN_MIN_V {
        return Err(format!("supply.min: the IB pin sits at {volts:.3} V, below {PIN_MIN_V} V"));
    }
    Ok(())
}

/// Gate area of both mirror sides and their cascodes, in um2
fn gate_area_um2(option: &MasterOption) -> f64 {
    let unit = (MIRROR_W_NM * MIRROR_L_NM) as f64 / 1e6;
    let cascode = (CASCODE_W_NM * CASCODE_L_NM) as f64 / 1e6;
    2.0 * ((option.stack * option.parallel) as f64 * unit + option.cascodes as f64 * cascode)
}

/// Every measured master option with its sigma, pin and area
fn candidates(data: &LadderData, slope: f64) -> Result<Vec<MasterCandidate>, String> {
    let mut list = Vec::new();
    for pin in &data.pins {
        let option = pin.option;
        let mirror = data
            .mirrors
            .iter()
            .find(|m| m.stack == option.stack && m.parallel == option.parallel)
            .ok_or_else(|| format!("bias.ib: no mirror drives for {} in series, {} side by side", option.stack, option.parallel))?;
        let sigma_c =
            mirror_sigma_c(&mirror.drives, option.stack, option.parallel, data.stack_temp_c, data.mismatch.pmos_vth, slope);
        if !sigma_c.is_finite() || !pin.volts.is_finite() {
            return Err(format!("bias.ib: the master of {option:?} has no finite sigma or pin"));
        }
        list.push(MasterCandidate { option, sigma_c, pin_v: pin.volts, area_um2: gate_area_um2(&option) });
    }
    if list.is_empty() {
        return Err("supply.min: no IB pin was measured".to_string());
    }
    Ok(list)
}

/// Least gate area first, then least sigma, then the highest pin
fn better(a: &MasterCandidate, b: &MasterCandidate) -> std::cmp::Ordering {
    a.area_um2
        .total_cmp(&b.area_um2)
        .then(a.sigma_c.total_cmp(&b.sigma_c))
        .then(b.pin_v.total_cmp(&a.pin_v))
}

/// Pick the sensor master: the stack for matching, then width and cascodes for the IB pin
///
/// The mirror runs in strong inversion, where the current mismatch at a
/// fixed current falls with the length alone, so the stack count sets the
/// trip sigma and widening costs little of it. The least stack of single
/// units within the sigma limit is kept, and stacks side by side and cascode
/// units are added, least gate area first, until the pin reaches its limit.
/// A longer stack is tried only where no width lifts the pin.
pub fn size_sensor(data: &LadderData, slope: f64) -> Result<SensorChoice, String> {
    let list = candidates(data, slope)?;

    // Find the least stack of single units within the sigma limit
    let single = list
        .iter()
        .filter(|c| c.option.parallel == 1 && c.option.cascodes == 1 && c.sigma_c <= MIRROR_SIGMA_MAX_C)
        .min_by_key(|c| c.option.stack)
        .cloned()
        .ok_or_else(|| {
            format!(
                "bias.ib: no sensor mirror stack up to {} units keeps its trip sigma within {MIRROR_SIGMA_MAX_C} C",
                STACKS[STACKS.len() - 1]
            )
        })?;

    // Widen that stack, or a longer one, until the pin meets its limit
    let fits = |c: &&MasterCandidate| c.sigma_c <= MIRROR_SIGMA_MAX_C && check_pin(c.pin_v).is_ok();
    let chosen = STACKS
        .iter()
        .filter(|stack| **stack >= single.option.stack)
        .find_map(|stack| list.iter().filter(|c| c.option.stack == *stack).filter(fits).min_by(|a, b| better(a, b)))
        .cloned()
        .ok_or_else(|| {
            let highest = list.iter().filter(|c| c.sigma_c <= MIRROR_SIGMA_MAX_C).map(|c| c.pin_v).fold(f64::NAN, f64::max);
            format!(
                "supply.min: no sensor master of {} to {} in series, up to {PARALLEL_MAX} side by side and {CASCODES_MAX} cascode units, lifts the IB pin to {PIN_MIN_V} V at {PIN_PROCESS}, {PIN_TEMP_C} C and {} within a trip sigma of {MIRROR_SIGMA_MAX_C} C; the highest pin is {highest:.3} V",
                single.option.stack,
                STACKS[STACKS.len() - 1],
                shown(data.pin_vdd, "V")
            )
        })?;

    // Keep the best option of each stack for the report
    let mut per_stack = Vec::new();
    for stack in STACKS {
        let best = list.iter().filter(|c| c.option.stack == stack && check_pin(c.pin_v).is_ok()).min_by(|a, b| better(a, b));
        per_stack.extend(best.cloned());
    }
    let sizing = SensorSizing {
        pnp: SENSOR_PNP,
        pnp_count: SENSOR_PNP_COUNT,
        unit_w_nm: MIRROR_W_NM,
        unit_l_nm: MIRROR_L_NM,
        stack: chosen.option.stack,
        parallel: chosen.option.parallel,
        cascode_w_nm: CASCODE_W_NM,
        cascode_l_nm: CASCODE_L_NM,
        cascodes: chosen.option.cascodes,
    };
    Ok(SensorChoice { sizing, chosen, single, per_stack })
}

/// Trip shifts at the high and low resistor corners from V_NTC at the middle code
pub fn bias_shift(corners: &[BiasCorner], slope: f64) -> Result<BiasShift, String> {
    let find = |res: &str| {
        corners.iter().find(|c| c.res == res).ok_or_else(|| format!("bias.ib: no V_NTC at the {res} resistor corner"))
    };
    let (typical, high, low) = (find("typical")?, find("high")?, find("low")?);
    if slope.is_nan() || slope >= 0.0 {
        return Err(format!("trip.codes: the PNP slope of {:+.3} mV/K at the middle code is not negative", slope * 1e3));
    }
    let shift = |value: f64, reference: f64| (value - reference) / slope.abs();
    let result = BiasShift {
        high_c: shift(high.vntc_tracking, typical.vntc_tracking),
        low_c: shift(low.vntc_tracking, typical.vntc_tracking),
        fixed_high_c: shift(high.vntc_fixed, typical.vntc_fixed),
        fixed_low_c: shift(low.vntc_fixed, typical.vntc_fixed),
    };
    let all = [result.high_c, result.low_c, result.fixed_high_c, result.fixed_low_c];
    if all.iter().any(|v| !v.is_finite()) {
        return Err("bias.ib: a V_NTC at a resistor corner is not a number".to_string());
    }
    Ok(result)
}

/// Resistance of one unit of a body length
fn unit_ohm(data: &LadderData, l_nm: i64) -> f64 {
    data.res_head_ohm + data.res_ohm_per_um * l_nm as f64 / 1000.0
}

/// Body length on the length grid for a unit resistance
fn unit_length(data: &LadderData, ohm: f64) -> i64 {
    res_length_on_grid((ohm - data.res_head_ohm) / data.res_ohm_per_um)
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

/// Nearest tap of each code, refusing codes that share a tap
fn place_taps(spec: &Spec, pnp: &PnpCurve, values: &Values) -> Result<Vec<usize>, String> {
    let taps = nearest_taps(spec, pnp, values)?;
    for index in 1..taps.len() {
        if taps[index] >= taps[index - 1] {
            return Err(format!(
                "trip.codes[{index}]: codes {} and {} C share a tap; the ladder unit is too coarse",
                spec.codes_c[index - 1],
                spec.codes_c[index]
            ));
        }
    }
    Ok(taps)
}

/// Nearest tap of each code on the ladder
fn nearest_taps(spec: &Spec, pnp: &PnpCurve, values: &Values) -> Result<Vec<usize>, String> {
    let mut taps = Vec::new();
    for (index, code) in spec.codes_c.iter().enumerate() {
        let vntc = pnp.value_at(*code).map_err(|error| format!("trip.codes[{index}]: {error}"))?;
        let wanted = vntc / spec.vbg * values.total();
        let tap = ((wanted - values.r4) / values.unit).round();
        if tap < 1.0 || tap >= values.units as f64 {
            return Err(format!("trip.codes[{index}]: the tap of code {code} C falls outside the ladder"));
        }
        taps.push(tap as usize);
    }
    Ok(taps)
}

/// Every code's predicted point, or the first code whose release lies below the sweep window
enum Prediction {
    Codes(Vec<CodePoint>),
    BelowWindow { index: usize, code_c: f64 },
}

/// Predict trip, release and width of every code
fn predict(spec: &Spec, pnp: &PnpCurve, ihyst: &CurrentTable, values: &Values, taps: &[usize]) -> Result<Prediction, String> {
    let (window_low, _) = spec.window_c();
    let mut codes = Vec::new();
    for (index, (code, tap)) in spec.codes_c.iter().zip(taps).enumerate() {
        let keyed = |error: String| format!("trip.codes[{index}]: {error}");
        let vntc = pnp.value_at(*code).map_err(keyed)?;
        let slope = pnp.slope_at(*code).map_err(keyed)?;
        let tap_v = values.tap_voltage(spec.vbg, *tap);
        let factor = 1.0 - values.below(*tap) / values.total();
        let trip_c = pnp.temp_at(tap_v).map_err(keyed)?;

        // Find the release by bisection between the window's foot and the trip
        let rise = |temp: f64| -> Result<f64, String> { Ok(ihyst.at(temp)? * values.r4 * factor) };
        let excess = |temp: f64| -> Result<f64, String> { Ok(pnp.value_at(temp).map_err(keyed)? - tap_v - rise(temp)?) };
        let (mut low, mut high) = (window_low, trip_c);
        if excess(low)? <= 0.0 {
            return Ok(Prediction::BelowWindow { index, code_c: *code });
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
            rounding_c: rounding_c(pnp, *code, tap_v).map_err(keyed)?,
            factor,
            trip_c,
            release_c,
            ihyst_release: ihyst.at(release_c)?,
            dv: rise(release_c)?,
            dh_c: trip_c - release_c,
        });
    }
    Ok(Prediction::Codes(codes))
}

/// Predicted codes, refusing a release below the sweep window
fn predicted_codes(spec: &Spec, prediction: Prediction) -> Result<Vec<CodePoint>, String> {
    match prediction {
        Prediction::Codes(codes) => Ok(codes),
        Prediction::BelowWindow { index, code_c } => Err(format!(
            "trip.hysteresis: the release of code {code_c} C (trip.codes[{index}]) lies below the sweep window at {} C",
            spec.window_c().0
        )),
    }
}

/// Pick the unit count with the least worst rounding for a given R4
fn choose_units(spec: &Spec, data: &LadderData, r4: f64) -> Result<(i64, Values), String> {
    let total = spec.vbg / spec.ladder_a;
    let least = (spec.vbg / STEP_MAX_V).ceil() as usize;
    let mut best: Option<(f64, i64, Values)> = None;
    for units in least..least + UNIT_COUNTS_TRIED {
        let l_nm = unit_length(data, (total - r4) / units as f64);
        if l_nm < RES_UNIT_MIN_LENGTH {
            continue;
        }
        let values = Values { unit: unit_ohm(data, l_nm), r4, units };
        if spec.vbg * values.unit / values.total() > STEP_MAX_V {
            continue;
        }
        let Ok(taps) = place_taps(spec, &data.pnp, &values) else { continue };
        let mut worst: f64 = 0.0;
        for (index, (code, tap)) in spec.codes_c.iter().zip(&taps).enumerate() {
            let shift = rounding_c(&data.pnp, *code, values.tap_voltage(spec.vbg, *tap))
                .map_err(|error| format!("trip.codes[{index}]: {error}"))?;
            worst = worst.max(shift.abs());
        }
        if best.as_ref().map_or(true, |(score, ..)| worst < *score) {
            best = Some((worst, l_nm, values));
        }
    }
    let (_, l_nm, values) = best.ok_or_else(|| {
        format!(
            "ladder.current: no ladder of {least} to {} units of at least {} um carries {} from {} within the {} mV unit step",
            least + UNIT_COUNTS_TRIED - 1,
            RES_UNIT_MIN_LENGTH as f64 / 1e3,
            shown(spec.ladder_a, "A"),
            shown(spec.vbg, "V"),
            STEP_MAX_V * 1e3
        )
    })?;
    Ok((l_nm, values))
}

/// Mean of the widest and narrowest code less the target for an R4 unit, in C,
/// or None when a release lies below the sweep window
///
/// The taps are placed afresh for every R4 tried. Close codes may share a
/// tap on a trial ladder; the unit count chosen after R4 parts them.
fn r4_trial(spec: &Spec, data: &LadderData, ihyst: &CurrentTable, ladder: &Values, r4_l_nm: i64) -> Result<Option<f64>, String> {
    let values = Values { r4: R4_UNITS as f64 * unit_ohm(data, r4_l_nm), ..*ladder };
    let taps = nearest_taps(spec, &data.pnp, &values)?;
    match predict(spec, &data.pnp, ihyst, &values, &taps)? {
        Prediction::BelowWindow { .. } => Ok(None),
        Prediction::Codes(codes) => {
            let low = codes.iter().map(|c| c.dh_c).fold(f64::INFINITY, f64::min);
            let high = codes.iter().map(|c| c.dh_c).fold(f64::NEG_INFINITY, f64::max);
            Ok(Some(0.5 * (low + high) - spec.hysteresis_c))
        }
    }
}

/// R4 unit length that centres the widest and narrowest code on the target
///
/// The search starts from the R4 that the width, I_HYST at the middle
/// code's release and the PNP slope give, and doubles or halves the unit
/// until the target lies between two trials. A trial whose release leaves
/// the sweep window counts as too wide, so that it steers the search to
/// shorter units.
fn choose_r4(spec: &Spec, data: &LadderData, ihyst: &CurrentTable, ladder: &Values) -> Result<i64, String> {
    let trial = |steps: i64| r4_trial(spec, data, ihyst, ladder, steps * RES_LENGTH_GRID);
    let too_wide = |steps: i64| -> Result<bool, String> { Ok(trial(steps)?.map_or(true, |centre| centre > 0.0)) };

    // Keep the lowest code's tap at least one unit above R4
    let lowest_v = spec.codes_c.iter().map(|c| data.pnp.value_at(*c)).collect::<Result<Vec<f64>, String>>()?;
    let ratio = lowest_v.iter().cloned().fold(f64::INFINITY, f64::min) / spec.vbg;
    let above = ladder.units as f64 * ladder.unit;
    let r4_cap = (ratio * above - ladder.unit) / (1.0 - ratio);
    let shortest = RES_UNIT_MIN_LENGTH / RES_LENGTH_GRID;
    let cap_nm = ((r4_cap / R4_UNITS as f64 - data.res_head_ohm) / data.res_ohm_per_um * 1000.0) as i64;
    let longest = R4_LONGEST_NM.min(cap_nm) / RES_LENGTH_GRID;
    if longest < shortest {
        return Err(format!(
            "ladder.current: R4 of {R4_UNITS} units of {} um leaves no tap for the hottest code on a ladder for {}",
            RES_UNIT_MIN_LENGTH as f64 / 1e3,
            shown(spec.ladder_a, "A")
        ));
    }

    // Guess from the middle code: ΔH |dV_NTC/dT| = I_HYST R4 (1 - V_NTC/VBG)
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let slope = data.pnp.slope_at(middle)?.abs();
    let factor = 1.0 - data.pnp.value_at(middle)? / spec.vbg;
    let release = (middle - spec.hysteresis_c).max(spec.window_c().0);
    let r4_guess = spec.hysteresis_c * slope / (ihyst.at(release)? * factor);
    let guess = (unit_length(data, r4_guess / R4_UNITS as f64) / RES_LENGTH_GRID).clamp(shortest, longest);

    // Halve or double from the guess until the target lies between two trials
    let width_at = |steps: i64| -> String {
        match trial(steps) {
            Ok(Some(centre)) => format!("{:.1} C", centre + spec.hysteresis_c),
            _ => "a release below the sweep window".to_string(),
        }
    };
    let (mut short, mut long) = (guess, guess);
    if too_wide(guess)? {
        loop {
            if short == shortest {
                return Err(format!(
                    "trip.hysteresis: {} lies below the width of {} that R4 of {R4_UNITS} units of {} um gives with peak.ihyst {}",
                    shown(spec.hysteresis_c, "C"),
                    width_at(shortest),
                    RES_UNIT_MIN_LENGTH as f64 / 1e3,
                    shown(spec.ihyst_a, "A")
                ));
            }
            long = short;
            short = (short / 2).max(shortest);
            if !too_wide(short)? {
                break;
            }
        }
    } else {
        loop {
            if long == longest {
                return Err(format!(
                    "trip.hysteresis: {} lies above the width of {} that R4 of {R4_UNITS} units of {} um gives with peak.ihyst {}; raise peak.ihyst",
                    shown(spec.hysteresis_c, "C"),
                    width_at(longest),
                    (longest * RES_LENGTH_GRID) as f64 / 1e3,
                    shown(spec.ihyst_a, "A")
                ));
            }
            short = long;
            long = (long * 2).min(longest);
            if too_wide(long)? {
                break;
            }
        }
    }

    // Bisect on the length grid, then keep the closer end
    while long - short > 1 {
        let middle = (short + long) / 2;
        if too_wide(middle)? {
            long = middle;
        } else {
            short = middle;
        }
    }
    let miss = |steps: i64| -> Result<f64, String> { Ok(trial(steps)?.map_or(f64::INFINITY, f64::abs)) };
    let closer = if miss(short)? <= miss(long)? { short } else { long };
    Ok(closer * RES_LENGTH_GRID)
}

/// Size the sensor, the ladder and R4 from measured data and the sized I_HYST
pub fn size(spec: &Spec, data: &LadderData, ihyst: &CurrentTable) -> Result<LadderDesign, String> {
    check_slope(&data.pnp, &spec.codes_c)?;
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let slope_middle = data.pnp.slope_at(middle).map_err(|error| format!("trip.codes: {error}"))?;
    let choice = size_sensor(data, slope_middle)?;
    let sensor = choice.sizing.clone();
    let mirror_sigma = choice.chosen.sigma_c;
    let shift = bias_shift(&data.bias_corners, slope_middle)?;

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
    let codes = predicted_codes(spec, predict(spec, &data.pnp, ihyst, &values, &taps)?)?;
    check_rounding(&codes)?;
    let (spread_c, spread_codes) = check_spread(&codes)?;

    let ladder = LadderSizing { unit_l_nm, units: values.units, taps: taps.clone(), r4_l_nm, r4_units: R4_UNITS };
    let budget = budget(spec, data, &sensor, &values, &taps, &codes, mirror_sigma, slope_middle, &shift);
    Ok(LadderDesign {
        sensor,
        sensor_choice: choice,
        bias_shift: shift,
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

/// Budget lines of a sized bandgap: its mismatch and the VBG row's tolerance
///
/// A change of VBG moves each tap by its share of VBG, so the trip moves by
/// that share over the V_NTC slope; the code with the largest ratio sets both.
pub fn bandgap_lines(codes: &[CodePoint], vbg: f64, sigma_vbg_v: f64, tolerance_v: f64) -> [BudgetLine; 2] {
    let per_volt = codes.iter().map(|c| c.tap_v / vbg / c.slope.abs()).fold(0.0, f64::max);
    [
        BudgetLine {
            part: BANDGAP_MISMATCH_PART.into(),
            sigma_c: sigma_vbg_v * per_volt,
            bound_c: 0.0,
            source: format!("sigma(VBG) {:.2} mV of the sized tsd_bandgap", sigma_vbg_v * 1e3),
        },
        BudgetLine {
            part: VBG_BOUND_PART.into(),
            sigma_c: 0.0,
            bound_c: tolerance_v * per_volt,
            source: format!("the vbg_window row's ±{:.0} mV about the sized {:.4} V", tolerance_v * 1e3, vbg),
        },
    ]
}

/// Budget line of a sized comparator, at the code of flattest slope
pub fn comparator_line(codes: &[CodePoint], sigma_v: f64) -> BudgetLine {
    let per_volt = codes.iter().map(|c| 1.0 / c.slope.abs()).fold(0.0, f64::max);
    BudgetLine {
        part: COMPARATOR_PART.into(),
        sigma_c: sigma_v * per_volt,
        bound_c: 0.0,
        source: format!("offset sigma {:.3} mV of the sized tsd_comp", sigma_v * 1e3),
    }
}

/// Trip-error budget of the sensor and the ladder from the kit's mismatch and corner data
///
/// The bandgap's and the comparator's lines join it once those cells are sized.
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
    shift: &BiasShift,
) -> Vec<BudgetLine> {
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let vt = thermal_voltage(middle);
    let mut lines = Vec::new();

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

    // Add the sensor bias: mismatch, and the resistor corners at a tracking IB
    // The PNP's saturation current moves with the resistor corner, and the
    // bandgap's PTAT current, which follows the resistor, cancels most of it.
    let pnp_sigma = vt * data.mismatch.pnp_is / (sensor.pnp_count as f64).sqrt() / slope.abs();
    lines.push(BudgetLine {
        part: "sensor bias and PNP".into(),
        sigma_c: (mirror_sigma.powi(2) + pnp_sigma.powi(2)).sqrt(),
        bound_c: shift.bound_c(),
        source: format!(
            "kit PMOS and PNP mismatch; V_NTC at {} C, high and low resistors, IB = {} uA x R_typ/R as the bandgap's PTAT current ({:+.2}, {:+.2} C)",
            data.bias_corner_c,
            spec.ib_a * 1e6,
            shift.high_c,
            shift.low_c
        ),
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
    fn bandgap_lines_take_the_code_of_largest_share_in_either_order() {
        let mut steep = code(165.0, 0.0, 15.0);
        steep.tap_v = 0.50;
        let mut flat = code(185.0, 0.0, 15.0);
        flat.tap_v = 0.45;
        flat.slope = -1.5e-3;
        // Check by hand: 0.45 V / 1.3 V / 1.5 mV/K = 230.8 C/V, above 0.50 / 1.3 / 1.76e-3 = 218.5 C/V
        for codes in [vec![steep.clone(), flat.clone()], vec![flat.clone(), steep.clone()]] {
            let [mismatch, bound] = bandgap_lines(&codes, 1.3, 7.5e-3, 11e-3);
            assert!((mismatch.sigma_c - 7.5e-3 * 230.769).abs() < 1e-3, "{}", mismatch.sigma_c);
            assert!((bound.bound_c - 11e-3 * 230.769).abs() < 1e-3, "{}", bound.bound_c);
            assert_eq!((mismatch.bound_c, bound.sigma_c), (0.0, 0.0));
        }
    }

    #[test]
    fn comparator_line_takes_the_flattest_slope_in_either_order() {
        let steep = code(165.0, 0.0, 15.0);
        let mut flat = code(185.0, 0.0, 15.0);
        flat.slope = -1.6e-3;
        // Check by hand: 0.7 mV over 1.6 mV/K is 0.4375 C, against 0.398 C at 1.76 mV/K
        for codes in [vec![steep.clone(), flat.clone()], vec![flat.clone(), steep.clone()]] {
            let line = comparator_line(&codes, 0.7e-3);
            assert!((line.sigma_c - 0.4375).abs() < 1e-9, "{}", line.sigma_c);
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
        let error = check_spread(&past).unwrap_err();
        assert!(error.starts_with("trip.hysteresis: ") && error.contains("at code 165 C to 15.81 C at code 185 C"), "{error}");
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
    fn mirror_sigma_falls_with_the_area() {
        let drives = [1.0, 1.05, 1.1];
        let one = mirror_sigma_c(&drives, 1, 1, 175.0, 12e-3, -1.76e-3);
        let four = mirror_sigma_c(&drives, 4, 1, 175.0, 12e-3, -1.76e-3);
        let wide = mirror_sigma_c(&drives, 2, 2, 175.0, 12e-3, -1.76e-3);
        assert!((one / four - 2.0).abs() < 1e-9);
        assert!((wide / four - 1.0).abs() < 1e-9);
    }

    const SLOPE: f64 = -1.761e-3;

    /// Drives of one mirror option that give a chosen trip sigma
    fn mirror(stack: usize, parallel: usize, sigma_c: f64) -> MirrorDrives {
        let area = (stack * parallel) as f64 * (MIRROR_W_NM * MIRROR_L_NM) as f64 / 1e6;
        let spread = thermal_voltage(175.0) * 1.44f64.ln() * 12e-3 * 2f64.sqrt() / (area.sqrt() * SLOPE.abs() * sigma_c);
        MirrorDrives { stack, parallel, drives: [1.0, 1.0 + spread / 2.0, 1.0 + spread] }
    }

    fn pin(stack: usize, parallel: usize, cascodes: usize, volts: f64) -> PinPoint {
        PinPoint { option: MasterOption { stack, parallel, cascodes }, volts }
    }

    fn corner(res: &str, fixed: f64, tracking: f64) -> BiasCorner {
        BiasCorner { res: res.into(), res_ohm: 126e3, ib_tracking: 1e-6, vntc_fixed: fixed, vntc_tracking: tracking }
    }

    fn data(mirrors: Vec<MirrorDrives>, pins: Vec<PinPoint>) -> LadderData {
        LadderData {
            pnp: PnpCurve::new(vec![(130.0, 0.55), (131.0, 0.548), (132.0, 0.546)]).unwrap(),
            mirrors,
            stack_temp_c: 175.0,
            pins,
            pin_vdd: 3.5,
            mismatch: Mismatch { pmos_vth: 12e-3, res: 0.0464, pnp_is: 0.0166 },
            bias_corners: vec![],
            bias_corner_c: 175.0,
            swept: vec![],
            res_ohm_per_um: 3155.0,
            res_head_ohm: -98.0,
        }
    }

    /// Stack 3 misses the sigma limit as single units; stack 4 meets it
    fn mirrors() -> Vec<MirrorDrives> {
        vec![mirror(3, 1, 0.35), mirror(3, 2, 0.29), mirror(4, 1, 0.22), mirror(4, 2, 0.22), mirror(4, 3, 0.22)]
    }

    #[test]
    fn pin_just_below_the_limit_is_refused() {
        assert!(check_pin(PIN_MIN_V).is_ok());
        assert!(check_pin(PIN_MIN_V - 1e-3).unwrap_err().contains("0.699 V, below 0.7 V"));
        assert!(check_pin(f64::NAN).is_err());
    }

    #[test]
    fn sensor_widens_the_matching_stack_to_lift_the_pin() {
        let pins = vec![
            pin(3, 2, 1, 0.75),
            pin(4, 1, 1, 0.44),
            pin(4, 2, 1, 0.699),
            pin(4, 2, 2, 0.71),
            pin(4, 3, 1, 0.70),
        ];
        let choice = size_sensor(&data(mirrors(), pins.clone()), SLOPE).unwrap();
        assert_eq!(choice.chosen.option, MasterOption { stack: 4, parallel: 2, cascodes: 2 });
        assert_eq!(choice.single.option, MasterOption { stack: 4, parallel: 1, cascodes: 1 });
        assert!((choice.chosen.sigma_c - 0.22).abs() < 1e-9);
        assert_eq!((choice.sizing.stack, choice.sizing.parallel, choice.sizing.cascodes), (4, 2, 2));

        // Pick the same in the other order
        let reversed: Vec<PinPoint> = pins.into_iter().rev().collect();
        let again = size_sensor(&data(mirrors(), reversed), SLOPE).unwrap();
        assert_eq!(again.chosen.option, choice.chosen.option);
    }

    #[test]
    fn sensor_pin_just_past_the_limit_moves_to_the_next_option() {
        let pins = vec![pin(4, 1, 1, 0.44), pin(4, 2, 2, PIN_MIN_V - 1e-4), pin(4, 3, 1, PIN_MIN_V)];
        let choice = size_sensor(&data(mirrors(), pins), SLOPE).unwrap();
        assert_eq!(choice.chosen.option, MasterOption { stack: 4, parallel: 3, cascodes: 1 });
    }

    #[test]
    fn sensor_sigma_just_past_the_limit_moves_to_the_next_option() {
        let inside = MIRROR_SIGMA_MAX_C - 1e-6;
        let past = MIRROR_SIGMA_MAX_C + 1e-4;

        // Lengthen the stack when its single units miss the limit
        let mirrors = vec![mirror(4, 1, past), mirror(5, 1, 0.25), mirror(5, 2, 0.25)];
        let pins = vec![pin(4, 1, 1, 0.8), pin(5, 1, 1, 0.6), pin(5, 2, 1, 0.72)];
        let choice = size_sensor(&data(mirrors, pins.clone()), SLOPE).unwrap();
        assert_eq!(choice.single.option.stack, 5);
        assert_eq!(choice.chosen.option, MasterOption { stack: 5, parallel: 2, cascodes: 1 });

        // Keep the shorter stack just inside the limit
        let mirrors = vec![mirror(4, 1, inside), mirror(5, 1, 0.25), mirror(5, 2, 0.25)];
        let choice = size_sensor(&data(mirrors, pins), SLOPE).unwrap();
        assert_eq!(choice.chosen.option, MasterOption { stack: 4, parallel: 1, cascodes: 1 });

        // Pass over a smaller widened option whose sigma is just past the limit
        let mirrors = vec![mirror(4, 1, 0.29), mirror(4, 2, past), mirror(4, 3, 0.29)];
        let pins = vec![pin(4, 1, 1, 0.6), pin(4, 2, 1, 0.75), pin(4, 3, 1, 0.72)];
        let choice = size_sensor(&data(mirrors, pins), SLOPE).unwrap();
        assert_eq!(choice.chosen.option, MasterOption { stack: 4, parallel: 3, cascodes: 1 });
    }

    #[test]
    fn sensor_without_headroom_or_data_is_refused() {
        let pins = vec![pin(4, 1, 1, 0.44), pin(4, 3, 1, 0.69)];
        assert!(size_sensor(&data(mirrors(), pins), SLOPE).unwrap_err().contains("the highest pin is 0.690 V"));
        assert!(size_sensor(&data(mirrors(), vec![]), SLOPE).unwrap_err().contains("no IB pin"));
        let unmatched = vec![pin(5, 1, 1, 0.8)];
        assert!(size_sensor(&data(mirrors(), unmatched), SLOPE).unwrap_err().contains("no mirror drives"));
        let flat = vec![MirrorDrives { stack: 4, parallel: 1, drives: [1.0, 1.0, 1.0] }];
        assert!(size_sensor(&data(flat, vec![pin(4, 1, 1, 0.8)]), SLOPE).unwrap_err().contains("no finite sigma"));
    }

    #[test]
    fn bias_shift_takes_the_greater_corner_in_either_order() {
        let corners = vec![
            corner("typical", 0.474253, 0.474253),
            corner("high", 0.480007, 0.474128),
            corner("low", 0.467511, 0.474412),
        ];
        let shift = bias_shift(&corners, SLOPE).unwrap();
        assert!((shift.high_c + 0.125e-3 / 1.761e-3).abs() < 1e-9);
        assert!((shift.low_c - 0.159e-3 / 1.761e-3).abs() < 1e-9);
        assert!((shift.bound_c() - shift.low_c).abs() < 1e-12);
        assert!((shift.fixed_high_c - 5.754e-3 / 1.761e-3).abs() < 1e-9);

        // Swap which corner moves more
        let swapped = vec![corners[0].clone(), corner("high", 0.48, 0.474453), corner("low", 0.4675, 0.474153)];
        let shift = bias_shift(&swapped, SLOPE).unwrap();
        assert!((shift.bound_c() - shift.high_c).abs() < 1e-12 && shift.high_c > 0.11);
    }

    #[test]
    fn bias_shift_refuses_missing_or_garbled_corners() {
        let typical = corner("typical", 0.474253, 0.474253);
        let high = corner("high", 0.480007, 0.474128);
        assert!(bias_shift(&[typical.clone(), high.clone()], SLOPE).unwrap_err().contains("low resistor corner"));
        let garbled = corner("low", 0.467511, f64::NAN);
        assert!(bias_shift(&[typical.clone(), high.clone(), garbled], SLOPE).is_err());
        let low = corner("low", 0.467511, 0.474412);
        assert!(bias_shift(&[typical, high, low], -SLOPE).unwrap_err().contains("not negative"));
    }
}
