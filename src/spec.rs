//! Specification reader

use std::path::{Path, PathBuf};

use toml::Value;

use crate::cells::RES_WIDTH;
use crate::kit::rules::{LICON_POLY_END_ENCLOSURE, RES_CONTACT_LENGTH, RES_SPACING};
use crate::sizer::ladder::STEP_MAX_V;
use crate::sizer::peak::{PeakUnits, BUDGET_A, CHECK_TEMPS_C, MIRROR_RATIOS, R1_SHARE_DESIGN, WORST_TEMP_C};

/// Lowest temperature the PNP was measured at, in C
pub const PNP_RANGE_MIN_C: f64 = -40.0;
/// Highest temperature the PNP was measured at, in C
pub const PNP_RANGE_MAX_C: f64 = 205.0;
/// Sweep window below the lowest code, in C
pub const WINDOW_BELOW_C: f64 = 35.0;
/// Sweep window above the highest code, in C
pub const WINDOW_ABOVE_C: f64 = 20.0;
/// Kits on this machine
pub const KITS: [&str; 1] = ["sky130"];

// Bounds of the inputs

/// Highest supply, in V, the rating of the kit's 5 V devices (g5v0d10v5)
pub const SUPPLY_MAX_V: f64 = 5.5;
/// Lowest supply, in V
///
/// The sensor's IB pin must stay 0.7 V above VSS at ss and -40 C for the
/// bandgap's sink. Its widest master reaches 0.683 V at 3.3 V and 0.703 V at
/// 3.35 V (`puktrip size` on tests/cases/spec/supply_min_inside.toml).
pub const SUPPLY_MIN_V: f64 = 3.35;
/// Lowest and highest VBG, in V, around the 1.32 V that a Kuijk reference on the
/// kit's W3p40L3p40 PNP gives with its TC zero near 175 C (puktrip size specs/tsd.toml)
pub const VBG_MIN_V: f64 = 1.1;
pub const VBG_MAX_V: f64 = 1.35;
/// Most ladder current, in A
///
/// VBG/3.8 mV units of the shortest 1 um unit (3.2 kohm) draw about 1.2 uA;
/// 1 uA leaves room for R4 and for the tap rounding.
pub const LADDER_CURRENT_MAX_A: f64 = 1e-6;
/// Share of the area limit that R1 or the ladder may each take
pub const RESISTOR_AREA_SHARE: f64 = 0.25;
/// Least I_HYST, in A
///
/// R4 grows as the width over I_HYST; at 0.25 uA a 30 C width needs about
/// 350 kohm, near the 380 kohm of the sizer's longest R4.
pub const IHYST_MIN_A: f64 = 0.25e-6;
/// Share by which the sized I_HYST may exceed its target after rounding to whole units
pub const IHYST_ROUNDING: f64 = 0.02;
/// Rise of IB and I_HYST with the kit's low resistors, 15 % below typical (puktrip size specs/tsd.toml)
pub const RES_LOW_FACTOR: f64 = 1.18;
/// V_SG2 that sets R1, at the lowest check temperature on ss, in V (puktrip size specs/tsd.toml)
pub const R1_VSG2_V: f64 = 0.82;
/// Narrowest hysteresis width, in C
///
/// R4 of two 1 um units (6 kohm) lifts a tap by up to about 4 C at the
/// largest I_HYST that the budget allows, so narrower widths need shorter units.
pub const HYSTERESIS_MIN_C: f64 = 5.0;
/// Widest hysteresis width, in C, which keeps the release 5 C inside the sweep window
pub const HYSTERESIS_MAX_C: f64 = WINDOW_BELOW_C - 5.0;
/// Least rise from one code to the next, in C, about one ladder step; closer codes share a tap
pub const CODE_SPACING_MIN_C: f64 = 2.0;
/// Relative slack at a bound, for the decimal scaling of unit prefixes
const BOUND_SLACK: f64 = 1e-9;

// Kit resistor, from the kit's res_xhigh_po model

/// Sheet resistance of res_xhigh_po, in ohm per square
pub const RES_SHEET_OHM: f64 = 2000.0;
/// Width that the model takes off the drawn width, in um
pub const RES_WIDTH_LOSS_UM: f64 = 0.056;
/// Further width lost per um of drawn width below 0.69 um, for current crowding
pub const RES_CROWDING: f64 = 0.0672;

/// One process, passive, supply and temperature corner
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub res: String,
}

/// Corners and area limit of a limits file
#[derive(Clone, Debug, PartialEq)]
pub struct Limits {
    pub path: PathBuf,
    pub corners: Vec<Corner>,
    /// Area limit of the monitor, in um2
    pub area_um2: f64,
}

/// The monitor's specification
#[derive(Clone, Debug, PartialEq)]
pub struct Spec {
    pub kit: String,
    pub codes_c: Vec<f64>,
    pub hysteresis_c: f64,
    pub vdd_min: f64,
    pub vdd_max: f64,
    pub ib_a: f64,
    pub ib_at_c: f64,
    pub ihyst_a: f64,
    /// Bandgap voltage at the top of the ladder, in V
    pub vbg: f64,
    /// Current the ladder draws from VBG, in A
    pub ladder_a: f64,
    pub corners: Vec<Corner>,
    /// Limits file that holds the corners
    pub limits: PathBuf,
    /// Path of the specification as given, and a hash of its text
    pub path: String,
    pub hash: String,
}

impl Spec {
    /// Sweep window of the hysteresis bench, in C
    pub fn window_c(&self) -> (f64, f64) {
        window_of(&self.codes_c)
    }

    /// Bias current at a temperature, PTAT through the given point
    pub fn ib_at(&self, temp_c: f64) -> f64 {
        self.ib_a * (temp_c + 273.15) / (self.ib_at_c + 273.15)
    }
}

/// Sweep window of a set of codes, in C
fn window_of(codes_c: &[f64]) -> (f64, f64) {
    let low = codes_c.iter().cloned().fold(f64::INFINITY, f64::min);
    let high = codes_c.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
    (low - WINDOW_BELOW_C, high + WINDOW_ABOVE_C)
}

/// Resistance per um of body of a res_xhigh_po unit of a drawn width, in ohm
pub fn res_ohm_per_um(width_nm: i64) -> f64 {
    let drawn = width_nm as f64 / 1000.0;
    let crowding = RES_CROWDING * (0.69 - drawn).max(0.0);
    RES_SHEET_OHM / (drawn - RES_WIDTH_LOSS_UM - crowding)
}

/// Poly of both heads of a resistor unit, in um
fn head_pair_um() -> f64 {
    2.0 * (RES_CONTACT_LENGTH + LICON_POLY_END_ENCLOSURE) as f64 / 1000.0
}

/// Least ladder current whose ladder fits in its share of the area, in A
///
/// The ladder has at least VBG over the largest step units, each a body and
/// two heads at the unit pitch.
pub fn ladder_current_min(vbg: f64, area_um2: f64) -> f64 {
    let pitch_um = (RES_WIDTH.nm() + RES_SPACING) as f64 / 1000.0;
    let units = (vbg / STEP_MAX_V).ceil();
    let body_um = RESISTOR_AREA_SHARE * area_um2 / pitch_um - units * head_pair_um();
    if body_um <= 0.0 {
        return f64::INFINITY;
    }
    vbg / (body_um * res_ohm_per_um(RES_WIDTH.nm()))
}

/// Least I_IN over IB among mirror ratios
fn least_ratio(ratios: &[(usize, usize)]) -> f64 {
    ratios.iter().map(|(input, diode)| *input as f64 / *diode as f64).fold(f64::INFINITY, f64::min)
}

/// Least I_IN over IB among the mirror ratios that the sizer tries
fn least_mirror_ratio() -> f64 {
    least_ratio(&MIRROR_RATIOS)
}

/// Area of R1 for a bias current, in um2
///
/// The sizer sets R1 so that V_SG2 takes R1_SHARE_DESIGN of I_IN at the
/// lowest check temperature with low resistors, for the least mirror ratio.
pub fn r1_area_um2(ib_a: f64, ib_at_c: f64) -> f64 {
    let units = PeakUnits::default();
    let coldest = CHECK_TEMPS_C.iter().cloned().fold(f64::INFINITY, f64::min);
    let i_in = least_mirror_ratio() * ib_a * (coldest + 273.15) / (ib_at_c + 273.15);
    let r1_ohm = R1_VSG2_V / (R1_SHARE_DESIGN * i_in) * RES_LOW_FACTOR;
    let body_um = r1_ohm / res_ohm_per_um(units.r1_width.nm());
    let unit_um = units.r1_l_nm as f64 / 1000.0;
    let pitch_um = (units.r1_width.nm() + RES_SPACING) as f64 / 1000.0;
    body_um * (1.0 + head_pair_um() / unit_um) * pitch_um
}

/// Rise of a current from its value at ib_at to the budget's worst point
fn worst_rise(ib_at_c: f64) -> f64 {
    (WORST_TEMP_C + 273.15) / (ib_at_c + 273.15) * RES_LOW_FACTOR
}

/// I_IN and I_HYST at the budget's worst point, for the least mirror ratio, in A
pub fn switched_worst(ib_a: f64, ib_at_c: f64, ihyst_a: f64) -> f64 {
    worst_rise(ib_at_c) * (least_mirror_ratio() * ib_a + (1.0 + IHYST_ROUNDING) * ihyst_a)
}

/// Value with a unit prefix and four significant digits
pub fn shown(value: f64, unit: &str) -> String {
    let size = value.abs();
    let (scale, prefix) = match unit {
        "A" | "V" if size > 0.0 && size < 1e-7 => (1e9, "n"),
        "A" | "V" if size > 0.0 && size < 1e-4 => (1e6, "u"),
        "A" | "V" if size > 0.0 && size < 1e-1 => (1e3, "m"),
        _ => (1.0, ""),
    };
    let scaled = value * scale;
    let digits = if scaled == 0.0 { 0 } else { (3 - scaled.abs().log10().floor() as i64).max(0) as usize };
    let mut number = format!("{scaled:.digits$}");
    if number.contains('.') {
        number = number.trim_end_matches('0').trim_end_matches('.').to_string();
    }
    format!("{number} {prefix}{unit}")
}

/// A quantity read from the file, with its key and its text as written
struct Input {
    key: String,
    text: String,
    value: f64,
    unit: &'static str,
}

impl Input {
    /// Refuse a value below a bound, giving the bound and its reason
    fn at_least(&self, bound: f64, reason: &str) -> Result<(), String> {
        if !(self.value >= bound - BOUND_SLACK * bound.abs()) {
            return Err(format!("{}: {} lies below {}, {reason}", self.key, self.text, shown(bound, self.unit)));
        }
        Ok(())
    }

    /// Refuse a value above a bound, giving the bound and its reason
    fn at_most(&self, bound: f64, reason: &str) -> Result<(), String> {
        if !(self.value <= bound + BOUND_SLACK * bound.abs()) {
            return Err(format!("{}: {} lies above {}, {reason}", self.key, self.text, shown(bound, self.unit)));
        }
        Ok(())
    }
}

/// Read a quantity written as "NUMBER UNIT" and scale it to base units
pub fn quantity(text: &str, unit: &str, key: &str) -> Result<f64, String> {
    let mut parts = text.split_whitespace();
    let number = parts.next().ok_or_else(|| format!("{key}: empty value, expected a number in {unit}"))?;
    let given = parts.next().ok_or_else(|| format!("{key}: '{text}' has no unit, expected {unit}"))?;
    if parts.next().is_some() {
        return Err(format!("{key}: '{text}' is not of the form NUMBER {unit}"));
    }
    let value: f64 = number.parse().map_err(|_| format!("{key}: '{number}' is not a number"))?;
    if !value.is_finite() {
        return Err(format!("{key}: '{number}' is not a finite number"));
    }

    // Accept the base unit with the usual prefixes
    let scale = match given.strip_suffix(unit) {
        Some("") => 1.0,
        Some("m") => 1e-3,
        Some("u") => 1e-6,
        Some("n") => 1e-9,
        Some("k") => 1e3,
        _ => return Err(format!("{key}: unit '{given}' is wrong, expected {unit}")),
    };
    if unit == "C" && scale != 1.0 {
        return Err(format!("{key}: unit '{given}' is wrong, expected C"));
    }
    Ok(value * scale)
}

/// Table at a dotted key
fn table<'a>(root: &'a Value, key: &str) -> Result<&'a toml::Table, String> {
    root.get(key)
        .ok_or_else(|| format!("{key}: missing"))?
        .as_table()
        .ok_or_else(|| format!("{key}: expected a table"))
}

/// String at KEY inside a table
fn text<'a>(parent: &'a toml::Table, prefix: &str, key: &str) -> Result<&'a str, String> {
    let full = if prefix.is_empty() { key.to_string() } else { format!("{prefix}.{key}") };
    parent
        .get(key)
        .ok_or_else(|| format!("{full}: missing"))?
        .as_str()
        .ok_or_else(|| format!("{full}: expected a string"))
}

/// Quantity at KEY inside a table, with its text
fn measure(parent: &toml::Table, prefix: &str, key: &str, unit: &'static str) -> Result<Input, String> {
    let full = format!("{prefix}.{key}");
    let written = text(parent, prefix, key)?;
    let value = quantity(written, unit, &full)?;
    Ok(Input { key: full, text: written.trim().to_string(), value, unit })
}

/// Refuse keys that the reader does not know
fn known(parent: &toml::Table, prefix: &str, keys: &[&str]) -> Result<(), String> {
    for key in parent.keys() {
        if !keys.contains(&key.as_str()) {
            let full = if prefix.is_empty() { key.clone() } else { format!("{prefix}.{key}") };
            return Err(format!("{full}: unknown key"));
        }
    }
    Ok(())
}

/// Corners of a specification written in units, each inside the supply range and the PNP's range
fn spec_corners(root: &Value, vdd_min: &Input, vdd_max: &Input) -> Result<Vec<Corner>, String> {
    let list = root
        .get("corner")
        .ok_or("corner: missing")?
        .as_array()
        .ok_or("corner: expected an array of tables")?;
    let mut corners = Vec::new();
    for (index, item) in list.iter().enumerate() {
        let prefix = format!("corner[{index}]");
        let entry = item.as_table().ok_or_else(|| format!("{prefix}: expected a table"))?;
        known(entry, &prefix, &["name", "process", "vdd", "temp", "res"])?;
        let vdd = measure(entry, &prefix, "vdd", "V")?;
        let range = format!("the supply range {} to {}", vdd_min.text, vdd_max.text);
        vdd.at_least(vdd_min.value, &format!("outside {range}"))?;
        vdd.at_most(vdd_max.value, &format!("outside {range}"))?;
        let temp = measure(entry, &prefix, "temp", "C")?;
        temp.at_least(PNP_RANGE_MIN_C, "the lowest temperature at which the PNP was measured")?;
        temp.at_most(PNP_RANGE_MAX_C, "the highest temperature at which the PNP was measured")?;
        corners.push(Corner {
            name: text(entry, &prefix, "name")?.to_string(),
            process: text(entry, &prefix, "process")?.to_string(),
            vdd: vdd.value,
            temp_c: temp.value,
            res: entry.get("res").and_then(|v| v.as_str()).unwrap_or("typical").to_string(),
        });
    }
    Ok(corners)
}

/// Corners and area limit of a limits file, written as plain numbers
pub fn read_limits(path: &Path) -> Result<Limits, String> {
    let body = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let root: Value = body.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
    let list = root
        .get("corner")
        .and_then(|v| v.as_array())
        .ok_or_else(|| format!("{}: corner: missing", path.display()))?;
    let number = |entry: &toml::Table, key: &str, what: &str| -> Result<f64, String> {
        match entry.get(key) {
            Some(Value::Integer(i)) => Ok(*i as f64),
            Some(Value::Float(f)) => Ok(*f),
            _ => Err(format!("{}: {what}.{key}: expected a number", path.display())),
        }
    };
    let mut corners = Vec::new();
    for item in list {
        let entry = item.as_table().ok_or_else(|| format!("{}: corner: expected a table", path.display()))?;
        let word = |key: &str| entry.get(key).and_then(|v| v.as_str()).map(|s| s.to_string());
        corners.push(Corner {
            name: word("name").ok_or_else(|| format!("{}: corner.name: missing", path.display()))?,
            process: word("process").ok_or_else(|| format!("{}: corner.process: missing", path.display()))?,
            vdd: number(entry, "vdd", "corner")?,
            temp_c: number(entry, "temp", "corner")?,
            res: word("res").unwrap_or_else(|| "typical".to_string()),
        });
    }

    // Find the area row
    let rows = root.get("spec").and_then(|v| v.as_array()).map(|v| v.as_slice()).unwrap_or(&[]);
    let area = rows
        .iter()
        .filter_map(|row| row.as_table())
        .find(|row| row.get("name").and_then(|v| v.as_str()) == Some("area"))
        .ok_or_else(|| format!("{}: spec row 'area': missing", path.display()))?;
    if area.get("unit").and_then(|v| v.as_str()) != Some("um2") {
        return Err(format!("{}: spec row 'area': unit: expected um2", path.display()));
    }
    let area_um2 = number(area, "max", "spec row 'area'")?;
    if !(area_um2 > 0.0) {
        return Err(format!("{}: spec row 'area': max: expected a positive area", path.display()));
    }
    Ok(Limits { path: path.to_path_buf(), corners, area_um2 })
}

/// Bounds of one specification row of a limits file
#[derive(Clone, Debug, PartialEq)]
pub struct RowLimits {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
}

impl RowLimits {
    /// Whether a figure lies inside the bounds; a value that is not a number does not
    pub fn holds(&self, value: f64) -> bool {
        value.is_finite() && self.min.is_none_or(|min| value >= min) && self.max.is_none_or(|max| value <= max)
    }
}

/// Read the bounds of a named specification row of a limits file
pub fn read_row(path: &Path, name: &str) -> Result<RowLimits, String> {
    let body = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let root: Value = body.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
    let rows = root.get("spec").and_then(|v| v.as_array()).map(|v| v.as_slice()).unwrap_or(&[]);
    let row = rows
        .iter()
        .filter_map(|row| row.as_table())
        .find(|row| row.get("name").and_then(|v| v.as_str()) == Some(name))
        .ok_or_else(|| format!("{}: spec row '{name}': missing", path.display()))?;
    let bound = |key: &str| -> Result<Option<f64>, String> {
        match row.get(key) {
            None => Ok(None),
            Some(Value::Integer(i)) => Ok(Some(*i as f64)),
            Some(Value::Float(f)) if f.is_finite() => Ok(Some(*f)),
            Some(_) => Err(format!("{}: spec row '{name}': {key}: expected a number", path.display())),
        }
    };
    let figure = row
        .get("figure")
        .and_then(|v| v.as_str())
        .ok_or_else(|| format!("{}: spec row '{name}': figure: missing", path.display()))?;
    let limits = RowLimits { name: name.to_string(), figure: figure.to_string(), min: bound("min")?, max: bound("max")? };
    if limits.min.is_none() && limits.max.is_none() {
        return Err(format!("{}: spec row '{name}': neither min nor max", path.display()));
    }
    Ok(limits)
}

/// Parse and check a specification against the corners and area of its limits
pub fn parse(body: &str, limits: &Limits) -> Result<Spec, String> {
    let root: Value = body.parse().map_err(|e| format!("not valid TOML: {e}"))?;
    let top = root.as_table().ok_or("expected a table")?;
    known(top, "", &["kit", "limits", "trip", "supply", "bias", "peak", "ladder", "corner"])?;

    // Check the kit
    let kit = text(top, "", "kit")?.to_string();
    if !KITS.contains(&kit.as_str()) {
        return Err(format!("kit: '{kit}' is not a kit on this machine (known: {})", KITS.join(", ")));
    }

    // Read the trip codes
    let trip = table(&root, "trip")?;
    known(trip, "trip", &["codes", "hysteresis"])?;
    let codes = trip
        .get("codes")
        .ok_or("trip.codes: missing")?
        .as_array()
        .ok_or("trip.codes: expected an array")?;
    if codes.len() != 3 {
        return Err(format!("trip.codes: expected 3 codes, found {}", codes.len()));
    }
    let mut codes_c = Vec::new();
    let mut written = Vec::new();
    for (index, code) in codes.iter().enumerate() {
        let key = format!("trip.codes[{index}]");
        let code = code.as_str().ok_or_else(|| format!("{key}: expected a string"))?;
        codes_c.push(quantity(code, "C", &key)?);
        written.push(code.trim());
    }
    for index in 1..codes_c.len() {
        if codes_c[index] <= codes_c[index - 1] {
            return Err(format!("trip.codes[{index}]: codes must rise from CODE 00 to CODE 10"));
        }
        if codes_c[index] - codes_c[index - 1] < CODE_SPACING_MIN_C {
            return Err(format!(
                "trip.codes[{index}]: {} lies closer than {} to {}, about one ladder step",
                written[index],
                shown(CODE_SPACING_MIN_C, "C"),
                written[index - 1]
            ));
        }
    }

    // Keep the sweep window inside the PNP's measured range
    let (low, high) = window_of(&codes_c);
    if low < PNP_RANGE_MIN_C {
        return Err(format!(
            "trip.codes[0]: the sweep window starts at {low} C, below the PNP's measured {PNP_RANGE_MIN_C} C"
        ));
    }
    if high > PNP_RANGE_MAX_C {
        return Err(format!(
            "trip.codes[2]: the sweep window ends at {high} C, above the PNP's measured {PNP_RANGE_MAX_C} C"
        ));
    }
    let hysteresis = measure(trip, "trip", "hysteresis", "C")?;
    hysteresis.at_least(HYSTERESIS_MIN_C, "below which R4 needs units shorter than 1 um")?;
    hysteresis.at_most(HYSTERESIS_MAX_C, "which keeps the release 5 C inside the sweep window")?;

    // Read the supply range
    let supply = table(&root, "supply")?;
    known(supply, "supply", &["min", "max"])?;
    let vdd_min = measure(supply, "supply", "min", "V")?;
    let vdd_max = measure(supply, "supply", "max", "V")?;
    vdd_min.at_least(SUPPLY_MIN_V, "the least supply on which the cells' stacks work")?;
    vdd_max.at_most(SUPPLY_MAX_V, "the rating of the kit's 5 V devices")?;
    if vdd_min.value >= vdd_max.value {
        return Err(format!("supply.min: {} does not lie below supply.max {}", vdd_min.text, vdd_max.text));
    }

    // Read the ladder
    let ladder = table(&root, "ladder")?;
    known(ladder, "ladder", &["vbg", "current"])?;
    let vbg = measure(ladder, "ladder", "vbg", "V")?;
    vbg.at_least(VBG_MIN_V, "the lowest that a bandgap on the kit's PNP gives")?;
    vbg.at_most(VBG_MAX_V, "the highest that a bandgap on the kit's PNP gives")?;
    let ladder_a = measure(ladder, "ladder", "current", "A")?;
    let area_share = format!(
        "a quarter of the {} area limit of {}",
        shown(limits.area_um2, "um2"),
        limits.path.display()
    );
    ladder_a.at_least(
        ladder_current_min(vbg.value, limits.area_um2),
        &format!("the least at which the ladder from {} fits in {area_share}", vbg.text),
    )?;
    ladder_a.at_most(LADDER_CURRENT_MAX_A, "the most for a ladder of 1 um units at the largest tap step")?;

    // Read the bias, given inside the PNP's measured range
    let bias = table(&root, "bias")?;
    known(bias, "bias", &["ib", "ib_at"])?;
    let ib_at = measure(bias, "bias", "ib_at", "C")?;
    let range =
        format!("outside the PNP's measured {} to {}", shown(PNP_RANGE_MIN_C, "C"), shown(PNP_RANGE_MAX_C, "C"));
    ib_at.at_least(PNP_RANGE_MIN_C, &range)?;
    ib_at.at_most(PNP_RANGE_MAX_C, &range)?;
    let ib = measure(bias, "bias", "ib", "A")?;
    // Scale R1's area at 1 A, since it falls as 1/IB
    let ib_min = r1_area_um2(1.0, ib_at.value) / (RESISTOR_AREA_SHARE * limits.area_um2);
    ib.at_least(ib_min, &format!("the least at which R1 fits in {area_share}"))?;
    let ib_max = (BUDGET_A / worst_rise(ib_at.value) - (1.0 + IHYST_ROUNDING) * IHYST_MIN_A) / least_mirror_ratio();
    ib.at_most(
        ib_max,
        &format!("the most whose I_IN leaves the least I_HYST within the {} budget", shown(BUDGET_A, "A")),
    )?;

    // Read the peaking source's target within the budget
    let peak = table(&root, "peak")?;
    known(peak, "peak", &["ihyst"])?;
    let ihyst = measure(peak, "peak", "ihyst", "A")?;
    ihyst.at_least(IHYST_MIN_A, "below which R4 grows past its longest units")?;
    let ihyst_max =
        (BUDGET_A / worst_rise(ib_at.value) - least_mirror_ratio() * ib.value) / (1.0 + IHYST_ROUNDING);
    ihyst.at_most(
        ihyst_max,
        &format!(
            "the most that the {} budget of I_IN and I_HYST leaves at {} C with low resistors for bias.ib {}",
            shown(BUDGET_A, "A"),
            WORST_TEMP_C,
            ib.text
        ),
    )?;

    // Compare corners with the limits
    let corners = spec_corners(&root, &vdd_min, &vdd_max)?;
    let source = limits.path.display();
    for (index, corner) in corners.iter().enumerate() {
        match limits.corners.iter().find(|c| c.name == corner.name) {
            None => return Err(format!("corner[{index}].name: '{}' is not a corner of {source}", corner.name)),
            Some(lock) if lock != corner => {
                return Err(format!("corner[{index}]: '{}' differs from the corner of {source}", corner.name))
            }
            _ => {}
        }
    }
    for lock in &limits.corners {
        if !corners.iter().any(|c| c.name == lock.name) {
            return Err(format!("corner: corner '{}' of {source} is missing", lock.name));
        }
    }

    Ok(Spec {
        kit,
        codes_c,
        hysteresis_c: hysteresis.value,
        vdd_min: vdd_min.value,
        vdd_max: vdd_max.value,
        ib_a: ib.value,
        ib_at_c: ib_at.value,
        ihyst_a: ihyst.value,
        vbg: vbg.value,
        ladder_a: ladder_a.value,
        corners,
        limits: limits.path.clone(),
        path: String::new(),
        hash: text_hash(body),
    })
}

/// FNV-1a hash of a text, as 16 hex digits
///
/// The standard library's hasher may change between Rust releases, and the
/// hash is saved with a sizing, so it is spelled out here.
pub fn text_hash(text: &str) -> String {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in text.bytes() {
        hash ^= byte as u64;
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    format!("{hash:016x}")
}

/// Limits file that a specification names, relative to its own folder, else the default
pub fn limits_path(body: &str, spec_path: &Path, default: &Path) -> Result<PathBuf, String> {
    let root: Value = body.parse().map_err(|e| format!("not valid TOML: {e}"))?;
    match root.get("limits") {
        None => Ok(default.to_path_buf()),
        Some(Value::String(name)) if !name.trim().is_empty() => {
            Ok(spec_path.parent().unwrap_or(Path::new("")).join(name))
        }
        Some(_) => Err("limits: expected the path of a limits file".to_string()),
    }
}

/// Read a specification file and the limits it names, by default those given
pub fn load(path: &Path, default_limits: &Path) -> Result<Spec, String> {
    let body = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let within = |e: String| format!("{}: {e}", path.display());
    let limits_file = limits_path(&body, path, default_limits).map_err(within)?;
    let limits = read_limits(&limits_file).map_err(|e| within(format!("limits: {e}")))?;
    let mut spec = parse(&body, &limits).map_err(within)?;
    spec.path = path.display().to_string();
    Ok(spec)
}
#[cfg(test)]
mod tests {
    use super::*;

    fn lock() -> Limits {
        read_limits(Path::new("signoff/tsd.limits.toml")).expect("locked limits")
    }

    fn base() -> String {
        std::fs::read_to_string("specs/tsd.toml").expect("specs/tsd.toml")
    }

    /// The project specification with each text replaced once
    fn with(changes: &[(&str, &str)]) -> String {
        let mut body = base();
        for (from, to) in changes {
            assert!(body.contains(from), "specs/tsd.toml has no '{from}'");
            body = body.replacen(from, to, 1);
        }
        body
    }

    /// Accept a changed specification against given limits
    fn accepts_with(changes: &[(&str, &str)], limits: &Limits) -> Spec {
        println!("accepting {changes:?}");
        parse(&with(changes), limits).unwrap_or_else(|error| panic!("{changes:?} refused: {error}"))
    }

    fn accepts(changes: &[(&str, &str)]) -> Spec {
        accepts_with(changes, &lock())
    }

    /// Refuse a changed specification against given limits, naming the key first
    fn refuses_with(changes: &[(&str, &str)], limits: &Limits, key: &str) -> String {
        println!("refusing {changes:?} with {key}");
        let error = parse(&with(changes), limits).expect_err(&format!("{changes:?} accepted"));
        assert!(error.starts_with(&format!("{key}: ")), "{changes:?}: '{error}' does not name {key}");
        error
    }

    fn refuses(changes: &[(&str, &str)], key: &str) -> String {
        refuses_with(changes, &lock(), key)
    }

    #[test]
    fn reads_the_project_specification() {
        let spec = parse(&base(), &lock()).expect("valid");
        assert_eq!(spec.codes_c, vec![165.0, 175.0, 185.0]);
        assert_eq!(spec.window_c(), (130.0, 205.0));
        assert!((spec.ihyst_a - 1.25e-6).abs() < 1e-12);
        assert!((spec.ib_at(175.0) - 1e-6).abs() < 1e-15);
        assert!(spec.ib_at(27.0) < spec.ib_at(175.0));
        assert_eq!(spec.limits, Path::new("signoff/tsd.limits.toml"));
    }

    #[test]
    fn quantity_scales_and_refuses() {
        assert!((quantity("1.25 uA", "A", "k").unwrap() - 1.25e-6).abs() < 1e-18);
        assert!(quantity("15 V", "C", "trip.hysteresis").unwrap_err().starts_with("trip.hysteresis: unit"));
        assert!(quantity("15", "C", "x").unwrap_err().contains("no unit"));
        assert!(quantity("abc C", "C", "x").unwrap_err().contains("not a number"));
        assert!(quantity("15 mC", "C", "x").is_err());
    }

    #[test]
    fn window_edges() {
        // 205 C exactly is inside, one degree more is out
        let at_edge = base().replace("\"185 C\"", "\"185 C\"");
        assert!(parse(&at_edge, &lock()).is_ok());
        let past = base().replace("\"185 C\"", "\"186 C\"");
        assert!(parse(&past, &lock()).unwrap_err().starts_with("trip.codes[2]"));
        let low_edge = base().replace("\"165 C\"", "\"-5 C\"");
        assert!(parse(&low_edge, &lock()).is_ok());
        let low_past = base().replace("\"165 C\"", "\"-6 C\"");
        assert!(parse(&low_past, &lock()).unwrap_err().starts_with("trip.codes[0]"));
    }

    #[test]
    fn window_takes_the_extreme_codes_in_any_order() {
        assert_eq!(window_of(&[165.0, 175.0, 185.0]), (130.0, 205.0));
        assert_eq!(window_of(&[185.0, 165.0, 175.0]), (130.0, 205.0));
    }

    #[test]
    fn least_ratio_in_any_order() {
        assert!((least_ratio(&[(4, 5), (2, 3), (3, 4)]) - 2.0 / 3.0).abs() < 1e-12);
        assert!((least_ratio(&[(2, 3), (3, 4), (4, 5)]) - 2.0 / 3.0).abs() < 1e-12);
        assert!(least_ratio(&[]).is_infinite());
    }

    #[test]
    fn shown_keeps_four_digits_and_a_prefix() {
        assert_eq!(shown(5.26e-8, "A"), "52.6 nA");
        assert_eq!(shown(2.5e-7, "A"), "0.25 uA");
        assert_eq!(shown(1.2932e-6, "A"), "1.293 uA");
        assert_eq!(shown(5.5, "V"), "5.5 V");
        assert_eq!(shown(40000.0, "um2"), "40000 um2");
        assert_eq!(shown(-40.0, "C"), "-40 C");
    }

    #[test]
    fn supply_max_is_the_device_rating() {
        accepts(&[("max = \"5.5 V\"", "max = \"5.5 V\"")]);
        let error = refuses(&[("max = \"5.5 V\"", "max = \"5.51 V\"")], "supply.max");
        assert!(error.contains("5.51 V") && error.contains("5.5 V"), "{error}");
        refuses(&[("max = \"5.5 V\"", "max = \"100 V\"")], "supply.max");
    }

    #[test]
    fn supply_min_has_a_floor_and_lies_below_the_max() {
        accepts(&[("min = \"3.5 V\"", "min = \"3.35 V\"")]);
        let error = refuses(&[("min = \"3.5 V\"", "min = \"3.34 V\"")], "supply.min");
        assert!(error.contains("3.34 V") && error.contains("3.35 V"), "{error}");
        refuses(&[("min = \"3.5 V\"", "min = \"0 V\"")], "supply.min");
        refuses(&[("min = \"3.5 V\"", "min = \"5.5 V\""), ("max = \"5.5 V\"", "max = \"3.5 V\"")], "supply.min");
        refuses(&[("min = \"3.5 V\"", "min = \"5.5 V\"")], "supply.min");
    }

    #[test]
    fn corner_vdd_lies_in_the_supply_range() {
        let error = refuses(&[("min = \"3.5 V\"", "min = \"3.6 V\"")], "corner[1].vdd");
        assert!(error.contains("3.5 V") && error.contains("3.6 V to 5.5 V"), "{error}");
        refuses(&[("max = \"5.5 V\"", "max = \"5.4 V\"")], "corner[2].vdd");
    }

    #[test]
    fn corner_temp_lies_in_the_pnp_range() {
        // Move the limits' corner along, so that only the range can refuse it
        let moved = |index: usize, temp_c: f64| {
            let mut limits = lock();
            limits.corners[index].temp_c = temp_c;
            limits
        };
        refuses_with(&[("temp = \"-40 C\"", "temp = \"-41 C\"")], &moved(2, -41.0), "corner[2].temp");
        accepts_with(&[("temp = \"190 C\"", "temp = \"205 C\"")], &moved(1, 205.0));
        refuses_with(&[("temp = \"190 C\"", "temp = \"206 C\"")], &moved(1, 206.0), "corner[1].temp");
    }

    #[test]
    fn corners_follow_the_named_limits() {
        let mut limits = lock();
        limits.corners[1].vdd = 3.6;
        let error = refuses_with(&[], &limits, "corner[1]");
        assert!(error.contains("signoff/tsd.limits.toml"), "{error}");
        accepts_with(&[("vdd = \"3.5 V\"", "vdd = \"3.6 V\"")], &limits);
    }

    #[test]
    fn vbg_is_a_bandgap_voltage() {
        accepts(&[("vbg = \"1.317 V\"", "vbg = \"1.1 V\"")]);
        refuses(&[("vbg = \"1.317 V\"", "vbg = \"1.09 V\"")], "ladder.vbg");
        accepts(&[("vbg = \"1.317 V\"", "vbg = \"1.35 V\"")]);
        refuses(&[("vbg = \"1.317 V\"", "vbg = \"1.36 V\"")], "ladder.vbg");
    }

    #[test]
    fn rows_are_read_from_the_limits_file() {
        let iq = read_row(Path::new("signoff/tsd.limits.toml"), "iq").expect("iq row");
        assert_eq!((iq.figure.as_str(), iq.min, iq.max), ("iq.iq_max", None, Some(25.0)));
        assert!(iq.holds(24.99) && iq.holds(25.0) && !iq.holds(25.01) && !iq.holds(f64::NAN));
        let dh = read_row(Path::new("signoff/tsd.limits.toml"), "dh_175").expect("dh_175 row");
        assert_eq!((dh.min, dh.max), (Some(13.5), Some(16.5)));
        assert!(!dh.holds(13.49) && dh.holds(13.51) && dh.holds(16.49) && !dh.holds(16.51));
    }

    #[test]
    fn missing_or_garbled_rows_are_refused() {
        let limits = Path::new("signoff/tsd.limits.toml");
        assert!(read_row(limits, "nothing").unwrap_err().contains("'nothing': missing"));
        assert!(read_row(Path::new("tests/cases/spec/limits_absent.toml"), "iq").is_err());
        assert!(read_row(Path::new("tests/cases/spec/limits_garbled.toml"), "iq").is_err());
        let folder = std::env::temp_dir().join(format!("puktrip-rows-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        for (body, says) in [
            ("[[spec]]\nname = \"iq\"\nfigure = \"iq.iq_max\"\nmax = \"25\"\n", "max: expected a number"),
            ("[[spec]]\nname = \"iq\"\nfigure = \"iq.iq_max\"\n", "neither min nor max"),
            ("[[spec]]\nname = \"iq\"\nmax = 25\n", "figure: missing"),
        ] {
            let path = folder.join("limits.toml");
            std::fs::write(&path, body).unwrap();
            assert!(read_row(&path, "iq").unwrap_err().contains(says), "{says}");
        }
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn ladder_current_bound_by_area_and_unit() {
        // Check the least current by hand: 316 units, 4.16 um of heads each, 1.17 um pitch
        let by_hand = 1.2 / (2000.0 / 0.634 * (0.25 * 40000.0 / 1.17 - 316.0 * 4.16));
        let least = ladder_current_min(1.2, 40000.0);
        assert!((least / by_hand - 1.0).abs() < 1e-3, "{least} against {by_hand}");
        assert!((least - 52.6e-9).abs() < 0.1e-9, "{least}");

        // Hold VBG at 1.2 V, for which the bounds above are worked out
        accepts(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"53 nA\"")]);
        let error = refuses(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"52 nA\"")], "ladder.current");
        assert!(error.contains("52 nA") && error.contains("52.6 nA"), "{error}");
        let error = refuses(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"1 nA\"")], "ladder.current");
        assert!(error.contains("1 nA lies below"), "{error}");
        accepts(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"1 uA\"")]);
        refuses(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"1.01 uA\"")], "ladder.current");

        // Follow the area limit of the named limits file
        let small = Limits { area_um2: 20000.0, ..lock() };
        accepts(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"0.1 uA\"")]);
        refuses_with(&[("vbg = \"1.317 V\"", "vbg = \"1.2 V\""), ("current = \"0.6 uA\"", "current = \"0.1 uA\"")], &small, "ladder.current");
    }

    #[test]
    fn r1_area_matches_the_shipped_r1() {
        // Compare with R1 of puktrip size specs/tsd.toml: 140 units of 0.35/40 um at 0.83 um pitch
        let shipped = 140.0 * (40.0 + 4.16) * 0.83;
        let estimate = r1_area_um2(1e-6, 175.0);
        assert!((estimate / shipped - 1.0).abs() < 0.02, "{estimate} against {shipped}");
        assert!(r1_area_um2(0.5e-6, 175.0) > r1_area_um2(1e-6, 175.0));
    }

    #[test]
    fn bias_current_bound_by_r1_area_and_budget() {
        accepts(&[("ib = \"1 uA\"", "ib = \"0.52 uA\"")]);
        let error = refuses(&[("ib = \"1 uA\"", "ib = \"0.51 uA\"")], "bias.ib");
        assert!(error.contains("0.51 uA") && error.contains("0.5138 uA"), "{error}");
        accepts(&[("ib = \"1 uA\"", "ib = \"2.59 uA\""), ("ihyst = \"1.25 uA\"", "ihyst = \"0.25 uA\"")]);
        let error =
            refuses(&[("ib = \"1 uA\"", "ib = \"2.6 uA\""), ("ihyst = \"1.25 uA\"", "ihyst = \"0.25 uA\"")], "bias.ib");
        assert!(error.contains("2.596 uA"), "{error}");
        refuses(&[("ib = \"1 uA\"", "ib = \"0 uA\"")], "bias.ib");
        refuses(&[("ib = \"1 uA\"", "ib = \"-1 uA\"")], "bias.ib");
    }

    #[test]
    fn bound_that_is_not_a_number_refuses() {
        let input = Input { key: "x".to_string(), text: "1 A".to_string(), value: 1.0, unit: "A" };
        assert!(input.at_least(f64::NAN, "r").is_err());
        assert!(input.at_most(f64::NAN, "r").is_err());
        assert!(input.at_least(1.0, "r").is_ok() && input.at_most(1.0, "r").is_ok());
    }

    #[test]
    fn bias_temperature_lies_in_the_pnp_range() {
        let error = refuses(&[("ib_at = \"175 C\"", "ib_at = \"-300 C\"")], "bias.ib_at");
        assert!(error.contains("-300 C") && error.contains("-40 C to 205 C"), "{error}");
        accepts(&[("ib_at = \"175 C\"", "ib_at = \"-40 C\""), ("ihyst = \"1.25 uA\"", "ihyst = \"0.3 uA\"")]);
        let past = [("ib_at = \"175 C\"", "ib_at = \"-41 C\""), ("ihyst = \"1.25 uA\"", "ihyst = \"0.3 uA\"")];
        refuses(&past, "bias.ib_at");
        accepts(&[("ib_at = \"175 C\"", "ib_at = \"205 C\"")]);
        refuses(&[("ib_at = \"175 C\"", "ib_at = \"206 C\"")], "bias.ib_at");
    }

    #[test]
    fn budget_estimate_matches_the_sizer() {
        // Check by hand: (2/3 of 1 uA + 1.02 * 1.25 uA) * 478.15/448.15 * 1.18
        let by_hand = (1e-6 * 2.0 / 3.0 + 1.02 * 1.25e-6) * 478.15 / 448.15 * 1.18;
        let estimate = switched_worst(1e-6, 175.0, 1.25e-6);
        assert!((estimate / by_hand - 1.0).abs() < 1e-9);

        // Stay within 3 % above the 2.409 uA that puktrip size specs/tsd.toml gives
        assert!(estimate >= 2.409e-6 && estimate < 2.409e-6 * 1.03, "{estimate}");
    }

    #[test]
    fn ihyst_bound_by_r4_and_budget() {
        accepts(&[("ihyst = \"1.25 uA\"", "ihyst = \"0.25 uA\"")]);
        refuses(&[("ihyst = \"1.25 uA\"", "ihyst = \"0.249 uA\"")], "peak.ihyst");
        accepts(&[("ihyst = \"1.25 uA\"", "ihyst = \"1.29 uA\"")]);
        let error = refuses(&[("ihyst = \"1.25 uA\"", "ihyst = \"1.3 uA\"")], "peak.ihyst");
        assert!(error.contains("1.3 uA") && error.contains("1.293 uA") && error.contains("bias.ib 1 uA"), "{error}");
        refuses(&[("ihyst = \"1.25 uA\"", "ihyst = \"1 A\"")], "peak.ihyst");
    }

    #[test]
    fn hysteresis_bounds() {
        accepts(&[("hysteresis = \"15 C\"", "hysteresis = \"5 C\"")]);
        refuses(&[("hysteresis = \"15 C\"", "hysteresis = \"4.9 C\"")], "trip.hysteresis");
        accepts(&[("hysteresis = \"15 C\"", "hysteresis = \"30 C\"")]);
        refuses(&[("hysteresis = \"15 C\"", "hysteresis = \"30.1 C\"")], "trip.hysteresis");
        refuses(&[("hysteresis = \"15 C\"", "hysteresis = \"-15 C\"")], "trip.hysteresis");
    }

    #[test]
    fn codes_keep_a_ladder_step_apart() {
        accepts(&[("\"175 C\", \"185 C\"", "\"167 C\", \"185 C\"")]);
        refuses(&[("\"175 C\", \"185 C\"", "\"166.9 C\", \"185 C\"")], "trip.codes[1]");
        refuses(&[("\"175 C\", \"185 C\"", "\"175 C\", \"176.9 C\"")], "trip.codes[2]");
    }

    #[test]
    fn missing_or_garbled_values_fail() {
        refuses(&[("min = \"3.5 V\"\n", "")], "supply.min");
        let error = refuses(&[("min = \"3.5 V\"", "min = \"abc V\"")], "supply.min");
        assert!(error.contains("not a number"), "{error}");
        refuses(&[("current = \"0.6 uA\"", "current = 0.6")], "ladder.current");
        refuses(&[("ib_at = \"175 C\"", "ib_at = \"175 K\"")], "bias.ib_at");
        refuses(&[("ihyst = \"1.25 uA\"", "ihyst = \"1.25 uA 2\"")], "peak.ihyst");
        refuses(&[("vdd = \"4.5 V\"", "vdd = \"4.5\"")], "corner[0].vdd");
        refuses(&[("kit = \"sky130\"", "kit = \"sky130\"\nlimit = \"x.toml\"")], "limit");
    }

    #[test]
    fn limits_path_is_relative_to_the_specification() {
        let spec = Path::new("tests/cases/spec/other.toml");
        let default = Path::new("signoff/tsd.limits.toml");
        assert_eq!(limits_path(&base(), spec, default).unwrap(), default);
        let named = with(&[("kit = \"sky130\"", "kit = \"sky130\"\nlimits = \"limits/other.limits.toml\"")]);
        assert_eq!(limits_path(&named, spec, default).unwrap(), Path::new("tests/cases/spec/limits/other.limits.toml"));
        for garbled in ["limits = 3", "limits = \"\"", "limits = [\"a\"]"] {
            let body = with(&[("kit = \"sky130\"", &format!("kit = \"sky130\"\n{garbled}"))]);
            assert!(limits_path(&body, spec, default).unwrap_err().starts_with("limits: "), "{garbled}");
        }
        assert!(limits_path("[supply", spec, default).unwrap_err().contains("not valid TOML"));
    }

    #[test]
    fn limits_file_needs_corners_and_an_area_row() {
        let locked = lock();
        assert_eq!(locked.corners.len(), 3);
        assert_eq!(locked.area_um2, 40000.0);
        let error = read_limits(Path::new("tests/cases/spec/limits/no_area.limits.toml")).unwrap_err();
        assert!(error.contains("spec row 'area': missing"), "{error}");
        assert!(read_limits(Path::new("tests/cases/spec/limits/absent.limits.toml")).is_err());
    }

    #[test]
    fn hash_follows_the_text() {
        assert_eq!(text_hash(""), "cbf29ce484222325");
        assert_eq!(text_hash("a"), "af63dc4c8601ec8c");
        assert_ne!(text_hash(&base()), text_hash(&with(&[("\"15 C\"", "\"16 C\"")])));
    }

    #[test]
    fn load_records_path_and_hash() {
        let spec = load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification");
        assert_eq!(spec.path, "specs/tsd.toml");
        assert_eq!(spec.hash, text_hash(&base()));
    }
}
