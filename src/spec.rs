//! Specification reader

use std::path::Path;

use toml::Value;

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

/// One process, passive, supply and temperature corner
#[derive(Clone, Debug, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp_c: f64,
    pub res: String,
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
}

impl Spec {
    /// Sweep window of the hysteresis bench, in C
    pub fn window_c(&self) -> (f64, f64) {
        let low = self.codes_c.iter().cloned().fold(f64::INFINITY, f64::min);
        let high = self.codes_c.iter().cloned().fold(f64::NEG_INFINITY, f64::max);
        (low - WINDOW_BELOW_C, high + WINDOW_ABOVE_C)
    }

    /// Bias current at a temperature, PTAT through the given point
    pub fn ib_at(&self, temp_c: f64) -> f64 {
        self.ib_a * (temp_c + 273.15) / (self.ib_at_c + 273.15)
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

/// Quantity at KEY inside a table
fn measure(parent: &toml::Table, prefix: &str, key: &str, unit: &str) -> Result<f64, String> {
    let full = format!("{prefix}.{key}");
    quantity(text(parent, prefix, key)?, unit, &full)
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

/// Corners of a specification written in units
fn spec_corners(root: &Value) -> Result<Vec<Corner>, String> {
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
        corners.push(Corner {
            name: text(entry, &prefix, "name")?.to_string(),
            process: text(entry, &prefix, "process")?.to_string(),
            vdd: measure(entry, &prefix, "vdd", "V")?,
            temp_c: measure(entry, &prefix, "temp", "C")?,
            res: entry.get("res").and_then(|v| v.as_str()).unwrap_or("typical").to_string(),
        });
    }
    Ok(corners)
}

/// Corners of the locked limits, written as plain numbers
pub fn locked_corners(path: &Path) -> Result<Vec<Corner>, String> {
    let body = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let root: Value = body.parse().map_err(|e| format!("{}: not valid TOML: {e}", path.display()))?;
    let list = root
        .get("corner")
        .and_then(|v| v.as_array())
        .ok_or_else(|| format!("{}: corner: missing", path.display()))?;
    let number = |entry: &toml::Table, key: &str| -> Result<f64, String> {
        match entry.get(key) {
            Some(Value::Integer(i)) => Ok(*i as f64),
            Some(Value::Float(f)) => Ok(*f),
            _ => Err(format!("{}: corner.{key}: expected a number", path.display())),
        }
    };
    let mut corners = Vec::new();
    for item in list {
        let entry = item.as_table().ok_or_else(|| format!("{}: corner: expected a table", path.display()))?;
        let word = |key: &str| entry.get(key).and_then(|v| v.as_str()).map(|s| s.to_string());
        corners.push(Corner {
            name: word("name").ok_or_else(|| format!("{}: corner.name: missing", path.display()))?,
            process: word("process").ok_or_else(|| format!("{}: corner.process: missing", path.display()))?,
            vdd: number(entry, "vdd")?,
            temp_c: number(entry, "temp")?,
            res: word("res").unwrap_or_else(|| "typical".to_string()),
        });
    }
    Ok(corners)
}

/// Parse and check a specification against the locked corners
pub fn parse(body: &str, locked: &[Corner]) -> Result<Spec, String> {
    let root: Value = body.parse().map_err(|e| format!("not valid TOML: {e}"))?;
    let top = root.as_table().ok_or("expected a table")?;
    known(top, "", &["kit", "trip", "supply", "bias", "peak", "ladder", "corner"])?;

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
    for (index, code) in codes.iter().enumerate() {
        let key = format!("trip.codes[{index}]");
        let code = code.as_str().ok_or_else(|| format!("{key}: expected a string"))?;
        codes_c.push(quantity(code, "C", &key)?);
    }
    for index in 1..codes_c.len() {
        if codes_c[index] <= codes_c[index - 1] {
            return Err(format!("trip.codes[{index}]: codes must rise from CODE 00 to CODE 10"));
        }
    }
    let hysteresis_c = measure(trip, "trip", "hysteresis", "C")?;
    if hysteresis_c <= 0.0 {
        return Err("trip.hysteresis: must be positive".to_string());
    }

    // Read supply, bias and peaking source
    let supply = table(&root, "supply")?;
    known(supply, "supply", &["min", "max"])?;
    let vdd_min = measure(supply, "supply", "min", "V")?;
    let vdd_max = measure(supply, "supply", "max", "V")?;
    if vdd_min <= 0.0 || vdd_max < vdd_min {
        return Err("supply.max: must not be below supply.min".to_string());
    }
    let bias = table(&root, "bias")?;
    known(bias, "bias", &["ib", "ib_at"])?;
    let ib_a = measure(bias, "bias", "ib", "A")?;
    let ib_at_c = measure(bias, "bias", "ib_at", "C")?;
    if ib_a <= 0.0 {
        return Err("bias.ib: must be positive".to_string());
    }
    let peak = table(&root, "peak")?;
    known(peak, "peak", &["ihyst"])?;
    let ihyst_a = measure(peak, "peak", "ihyst", "A")?;
    if ihyst_a <= 0.0 {
        return Err("peak.ihyst: must be positive".to_string());
    }
    let ladder = table(&root, "ladder")?;
    known(ladder, "ladder", &["vbg", "current"])?;
    let vbg = measure(ladder, "ladder", "vbg", "V")?;
    if !(0.5..=2.0).contains(&vbg) {
        return Err(format!("ladder.vbg: {vbg} V is no bandgap voltage (0.5 to 2 V)"));
    }
    let ladder_a = measure(ladder, "ladder", "current", "A")?;
    if ladder_a <= 0.0 {
        return Err("ladder.current: must be positive".to_string());
    }

    // Compare corners with the lock
    let corners = spec_corners(&root)?;
    for (index, corner) in corners.iter().enumerate() {
        match locked.iter().find(|c| c.name == corner.name) {
            None => return Err(format!("corner[{index}].name: '{}' is not a locked corner", corner.name)),
            Some(lock) if lock != corner => {
                return Err(format!("corner[{index}]: '{}' differs from the locked corner", corner.name))
            }
            _ => {}
        }
    }
    for lock in locked {
        if !corners.iter().any(|c| c.name == lock.name) {
            return Err(format!("corner: locked corner '{}' is missing", lock.name));
        }
    }

    let spec = Spec { kit, codes_c, hysteresis_c, vdd_min, vdd_max, ib_a, ib_at_c, ihyst_a, vbg, ladder_a, corners };

    // Keep the sweep window inside the PNP's measured range
    let (low, high) = spec.window_c();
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
    Ok(spec)
}

/// Read a specification file and the locked limits beside the project
pub fn load(path: &Path, limits: &Path) -> Result<Spec, String> {
    let locked = locked_corners(limits)?;
    let body = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    parse(&body, &locked).map_err(|e| format!("{}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lock() -> Vec<Corner> {
        locked_corners(Path::new("signoff/tsd.limits.toml")).expect("locked limits")
    }

    fn base() -> String {
        std::fs::read_to_string("specs/tsd.toml").expect("specs/tsd.toml")
    }

    #[test]
    fn reads_the_project_specification() {
        let spec = parse(&base(), &lock()).expect("valid");
        assert_eq!(spec.codes_c, vec![165.0, 175.0, 185.0]);
        assert_eq!(spec.window_c(), (130.0, 205.0));
        assert!((spec.ihyst_a - 1.25e-6).abs() < 1e-12);
        assert!((spec.ib_at(175.0) - 1e-6).abs() < 1e-15);
        assert!(spec.ib_at(27.0) < spec.ib_at(175.0));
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
}
