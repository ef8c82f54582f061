//! Declared resistor TC of the kit

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::measure::{self, printed, ModelCorner};

/// Kit resistor whose body ngspice holds flat
pub const KIT_RESISTOR: &str = "sky130_fd_pr__res_xhigh_po";
/// Model card that the plain resistors of a transformed netlist use
pub const PLAIN_MODEL: &str = "puktrip_restc";
/// Temperature at which a plain resistor equals the kit unit, in C
pub const MATCH_TEMP_C: f64 = 27.0;

/// Temperature coefficients of a plain resistor
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResistorTc {
    pub tc1: f64,
    pub tc2: f64,
    pub tnom_c: f64,
}

impl ResistorTc {
    /// No change with temperature
    pub fn flat(tnom_c: f64) -> ResistorTc {
        ResistorTc { tc1: 0.0, tc2: 0.0, tnom_c }
    }

    /// Resistance at a temperature over that at tnom
    pub fn factor(&self, temp_c: f64) -> f64 {
        let delta = temp_c - self.tnom_c;
        1.0 + self.tc1 * delta + self.tc2 * delta * delta
    }

    /// The .model card of the plain resistors
    pub fn model_card(&self) -> String {
        format!(".model {PLAIN_MODEL} r tc1={:e} tc2={:e} tnom={}\n", self.tc1, self.tc2, self.tnom_c)
    }
}

/// The body's .model card as the kit writes it, expressions unevaluated
#[derive(Clone, Debug, PartialEq)]
pub struct DeclaredTc {
    pub body_model: String,
    pub tc1: String,
    pub tc2: String,
    pub tnom: String,
}

/// Lines of a SPICE text with continuations joined and comments dropped
fn logical_lines(text: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for raw in text.lines() {
        let line = raw.split(';').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

/// Split "key = {expr} key = value" into pairs, keeping braces whole
fn pairs(text: &str) -> Result<Vec<(String, String)>, String> {
    let mut tokens: Vec<String> = Vec::new();
    let mut current = String::new();
    let mut depth = 0usize;
    for c in text.chars() {
        match c {
            '{' => {
                depth += 1;
                current.push(c);
            }
            '}' => {
                depth = depth.checked_sub(1).ok_or_else(|| format!("unbalanced braces in '{text}'"))?;
                current.push(c);
            }
            '=' if depth == 0 => {
                if !current.is_empty() {
                    tokens.push(std::mem::take(&mut current));
                }
                tokens.push("=".to_string());
            }
            c if c.is_whitespace() && depth == 0 => {
                if !current.is_empty() {
                    tokens.push(std::mem::take(&mut current));
                }
            }
            c => current.push(c),
        }
    }
    if depth != 0 {
        return Err(format!("unbalanced braces in '{text}'"));
    }
    if !current.is_empty() {
        tokens.push(current);
    }

    // Read key = value triples
    let mut found = Vec::new();
    let mut rest = tokens.as_slice();
    while !rest.is_empty() {
        match rest {
            [key, equals, value, tail @ ..] if equals == "=" && key != "=" && value != "=" => {
                found.push((key.to_lowercase(), value.clone()));
                rest = tail;
            }
            _ => return Err(format!("not a list of key = value: '{text}'")),
        }
    }
    Ok(found)
}

/// Accept a number or a braced expression, as ngspice reads it
fn value_text(key: &str, value: &str) -> Result<String, String> {
    if let Some(inner) = value.strip_prefix('{').and_then(|v| v.strip_suffix('}')) {
        if inner.trim().is_empty() {
            return Err(format!("{key} is an empty expression"));
        }
        return Ok(inner.trim().to_string());
    }
    value.parse::<f64>().map(|_| value.to_string()).map_err(|_| format!("{key} = '{value}' is neither a number nor an expression"))
}

/// Find the TC that the kit declares for the body of res_xhigh_po
///
/// The body is the one resistor of the kit subcircuit whose value depends on
/// a node voltage; its model card carries tc1, tc2 and tnom.
pub fn declared_tc(text: &str) -> Result<DeclaredTc, String> {
    let lines = logical_lines(text);

    // Cut out the kit subcircuit
    let head = format!(".subckt {KIT_RESISTOR}");
    let start = lines
        .iter()
        .position(|l| {
            let lower = l.to_lowercase();
            lower.split_whitespace().take(2).collect::<Vec<_>>() == head.split_whitespace().collect::<Vec<_>>()
        })
        .ok_or_else(|| format!("no subcircuit {KIT_RESISTOR}"))?;
    let length = lines[start..]
        .iter()
        .position(|l| l.to_lowercase().starts_with(".ends"))
        .ok_or_else(|| format!("subcircuit {KIT_RESISTOR} has no .ends"))?;
    let block = &lines[start + 1..start + length];

    // Find the behavioural body and its model
    let bodies: Vec<&String> =
        block.iter().filter(|l| l.to_lowercase().starts_with('r') && l.to_lowercase().contains("v(")).collect();
    let body = match bodies.as_slice() {
        [one] => *one,
        [] => return Err(format!("{KIT_RESISTOR} has no behavioural body resistor")),
        _ => return Err(format!("{KIT_RESISTOR} has {} behavioural resistors, expected one", bodies.len())),
    };
    let words: Vec<&str> = body.split_whitespace().collect();
    let model = match words.get(3) {
        Some(word) if word.chars().next().is_some_and(|c| c.is_ascii_alphabetic()) && !word.contains('=') && *word != "r" => {
            word.to_lowercase()
        }
        _ => return Err(format!("the body resistor names no model card: '{body}'")),
    };

    // Read tc1, tc2 and tnom from its card
    let card = block
        .iter()
        .find(|l| {
            let words: Vec<String> = l.split_whitespace().take(3).map(|w| w.to_lowercase()).collect();
            words.len() == 3 && words[0] == ".model" && words[1] == model && words[2] == "r"
        })
        .ok_or_else(|| format!("no .model card {model} in {KIT_RESISTOR}"))?;
    let rest = card.splitn(4, char::is_whitespace).nth(3).unwrap_or("");
    let found = pairs(rest).map_err(|e| format!(".model {model}: {e}"))?;
    let get = |key: &str| -> Result<String, String> {
        let value = found
            .iter()
            .find(|(k, _)| k == key)
            .map(|(_, v)| v.as_str())
            .ok_or_else(|| format!(".model {model} of {KIT_RESISTOR} declares no {key}"))?;
        value_text(key, value)
    };
    Ok(DeclaredTc { body_model: model.clone(), tc1: get("tc1")?, tc2: get("tc2")?, tnom: get("tnom")? })
}

/// Included model files of a corner
fn included_files(corner: &ModelCorner) -> Result<Vec<PathBuf>, String> {
    let files: Vec<PathBuf> = measure::model_lines(corner)?
        .iter()
        .filter_map(|line| line.strip_prefix(".include "))
        .map(|file| PathBuf::from(file.trim().trim_matches('"')))
        .collect();
    if files.is_empty() {
        return Err("the corner's section includes no model file".to_string());
    }
    Ok(files)
}

/// Find the one model file of a corner that defines the kit resistor
pub fn kit_model_file(corner: &ModelCorner) -> Result<(PathBuf, String), String> {
    let mut found = Vec::new();
    for file in included_files(corner)? {
        let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
        let head = format!(".subckt {KIT_RESISTOR} ");
        if text.lines().any(|l| l.trim_start().to_lowercase().starts_with(&head)) {
            found.push((file, text));
        }
    }
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(format!("no model file of corner {} defines {KIT_RESISTOR}", corner.tag())),
        count => Err(format!("{count} model files of corner {} define {KIT_RESISTOR}", corner.tag())),
    }
}

/// Parameter names in an expression, functions left out
fn parameter_names(expression: &str) -> Vec<String> {
    let mut names = Vec::new();
    let chars: Vec<char> = expression.chars().collect();
    let mut index = 0;
    while index < chars.len() {
        let c = chars[index];

        // Skip numbers with their exponents
        if c.is_ascii_digit() || (c == '.' && chars.get(index + 1).is_some_and(|d| d.is_ascii_digit())) {
            while index < chars.len() && (chars[index].is_ascii_digit() || chars[index] == '.') {
                index += 1;
            }
            if index < chars.len() && matches!(chars[index], 'e' | 'E') {
                index += 1;
                if index < chars.len() && matches!(chars[index], '+' | '-') {
                    index += 1;
                }
                while index < chars.len() && chars[index].is_ascii_digit() {
                    index += 1;
                }
            }
            continue;
        }

        // Keep a name unless a bracket follows it
        if c.is_ascii_alphabetic() || c == '_' {
            let start = index;
            while index < chars.len() && (chars[index].is_ascii_alphanumeric() || chars[index] == '_') {
                index += 1;
            }
            let name: String = chars[start..index].iter().collect();
            let called = chars[index..].iter().find(|c| !c.is_whitespace()) == Some(&'(');
            if !called && !names.contains(&name) {
                names.push(name);
            }
            continue;
        }
        index += 1;
    }
    names
}

/// The kit's declared TC, evaluated by ngspice at a corner
#[derive(Clone, Debug, PartialEq)]
pub struct KitTc {
    pub file: PathBuf,
    pub declared: DeclaredTc,
    pub tc: ResistorTc,
    /// Values of the parameters that the expressions name, such as the sheet resistance
    pub parameters: Vec<(String, f64)>,
}

/// Read the declared tc1, tc2 and tnom and let ngspice evaluate them at a corner
pub fn kit_tc(run: &Path, corner: &ModelCorner) -> Result<KitTc, String> {
    let (file, text) = kit_model_file(corner)?;
    let declared = declared_tc(&text).map_err(|e| format!("{}: {e}", file.display()))?;
    let mut names: Vec<String> = Vec::new();
    for expression in [&declared.tc1, &declared.tc2, &declared.tnom] {
        for name in parameter_names(expression) {
            if !names.contains(&name) {
                names.push(name);
            }
        }
    }

    // Evaluate each expression as the voltage of a source
    let mut deck = String::from("* declared TC of the kit resistor\n");
    deck.push_str(&measure::model_text(corner)?);
    let mut quantities: Vec<(String, String)> =
        vec![("tc1".into(), declared.tc1.clone()), ("tc2".into(), declared.tc2.clone()), ("tnom".into(), declared.tnom.clone())];
    for (index, name) in names.iter().enumerate() {
        quantities.push((format!("parameter{index}"), name.clone()));
    }
    for (index, (_, expression)) in quantities.iter().enumerate() {
        deck.push_str(&format!("Bq{index} q{index} 0 V = {{{expression}}}\nRq{index} q{index} 0 1\n"));
    }
    deck.push_str(".control\nop\n");
    for (index, (label, _)) in quantities.iter().enumerate() {
        deck.push_str(&format!("let {label} = v(q{index})\necho \"{label} = $&{label}\"\n"));
    }
    deck.push_str(".endc\n.end\n");
    let output = measure::run_deck(run, &deck)?;

    let tc = ResistorTc { tc1: printed(&output, "tc1")?, tc2: printed(&output, "tc2")?, tnom_c: printed(&output, "tnom")? };
    let mut parameters = Vec::new();
    for (index, name) in names.iter().enumerate() {
        parameters.push((name.clone(), printed(&output, &format!("parameter{index}"))?));
    }
    Ok(KitTc { file, declared, tc, parameters })
}

/// One kind of kit resistor unit in a netlist
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct KitUnit {
    /// Subcircuit name, such as sky130_fd_pr__res_xhigh_po_0p69
    pub model: String,
    /// Parameters as written, w and l, sorted
    pub parameters: Vec<(String, String)>,
}

impl KitUnit {
    /// The instance text of the unit after its nodes
    pub fn instance(&self) -> String {
        let mut text = self.model.clone();
        for (key, value) in &self.parameters {
            text.push_str(&format!(" {key}={value}"));
        }
        text
    }
}

/// One kit resistor instance of a netlist line
struct Instance {
    name: String,
    a: String,
    b: String,
    unit: KitUnit,
}

/// Read a line that names the kit resistor, or refuse it
fn instance(line: &str) -> Result<Instance, String> {
    let words: Vec<&str> = line.split_whitespace().collect();
    let garbled = |why: &str| format!("garbled {KIT_RESISTOR} line ({why}): '{line}'");
    if words.len() < 5 {
        return Err(garbled("expected Xname a b sub model l=..."));
    }
    if !words[0].to_lowercase().starts_with('x') || words[0].len() < 2 {
        return Err(garbled("not a subcircuit instance"));
    }
    let model = words[4].to_lowercase();
    let known = model == KIT_RESISTOR
        || model.strip_prefix(KIT_RESISTOR).and_then(|w| w.strip_prefix('_')).is_some_and(|w| {
            !w.is_empty() && w.chars().all(|c| c.is_ascii_alphanumeric())
        });
    if !known {
        return Err(garbled("the fifth word is not the kit resistor"));
    }

    // Accept only w and l, each a plain number
    let mut parameters = Vec::new();
    for word in &words[5..] {
        let (key, value) = word.split_once('=').ok_or_else(|| garbled("a parameter is not key=value"))?;
        let key = key.to_lowercase();
        if key != "l" && key != "w" {
            return Err(garbled(&format!("parameter {key} is not supported")));
        }
        match value.parse::<f64>() {
            Ok(number) if number > 0.0 && number.is_finite() => {}
            _ => return Err(garbled(&format!("{key} is not a positive number"))),
        }
        if parameters.iter().any(|(k, _)| *k == key) {
            return Err(garbled(&format!("{key} is given twice")));
        }
        parameters.push((key, value.to_string()));
    }
    if !parameters.iter().any(|(k, _)| k == "l") {
        return Err(garbled("no l"));
    }
    if model == KIT_RESISTOR && !parameters.iter().any(|(k, _)| k == "w") {
        return Err(garbled("no w"));
    }
    parameters.sort();
    Ok(Instance {
        name: words[0].to_string(),
        a: words[1].to_string(),
        b: words[2].to_string(),
        unit: KitUnit { model, parameters },
    })
}

/// Whether a line names the kit resistor outside a comment
fn names_kit_resistor(line: &str) -> bool {
    let trimmed = line.trim_start();
    !trimmed.starts_with('*') && trimmed.to_lowercase().contains(KIT_RESISTOR)
}

/// Every kind of kit resistor unit in a netlist
pub fn kit_units(netlist: &str) -> Result<Vec<KitUnit>, String> {
    let mut units: Vec<KitUnit> = Vec::new();
    for line in netlist.lines().filter(|l| names_kit_resistor(l)) {
        let unit = instance(line)?.unit;
        if !units.contains(&unit) {
            units.push(unit);
        }
    }
    units.sort();
    Ok(units)
}

/// Resistance of each unit at a temperature, measured in ngspice at a corner
///
/// Each unit sees 1 V with its substrate at its low end.
pub fn unit_ohms(run: &Path, corner: &ModelCorner, units: &[KitUnit], temp_c: f64) -> Result<Vec<f64>, String> {
    if units.is_empty() {
        return Err("no resistor unit to measure".to_string());
    }
    let mut deck = String::from("* kit resistor units\n");
    deck.push_str(&measure::model_text(corner)?);
    for (index, unit) in units.iter().enumerate() {
        deck.push_str(&format!("Vr{index} a{index} 0 1\nXr{index} a{index} 0 0 {}\n", unit.instance()));
    }
    deck.push_str(&format!(".control\noption temp={temp_c}\nop\n"));
    for index in 0..units.len() {
        deck.push_str(&format!("let ohm{index} = 1/abs(i(vr{index}))\necho \"ohm{index} = $&ohm{index}\"\n"));
    }
    deck.push_str(".endc\n.end\n");
    let output = measure::run_deck(run, &deck)?;
    (0..units.len())
        .map(|index| {
            let value = printed(&output, &format!("ohm{index}"))?;
            if value <= 0.0 {
                return Err(format!("{} measured {value} ohm", units[index].instance()));
            }
            Ok(value)
        })
        .collect()
}

/// Plain resistors that stand in for the kit resistor
#[derive(Clone, Debug, PartialEq)]
pub struct Replacement {
    pub tc: ResistorTc,
    /// Resistance of each unit at MATCH_TEMP_C
    pub ohms: BTreeMap<KitUnit, f64>,
}

impl Replacement {
    /// Measure every unit of the netlists at a corner
    pub fn measured(run: &Path, corner: &ModelCorner, tc: ResistorTc, netlists: &[&str]) -> Result<Replacement, String> {
        let mut units = Vec::new();
        for netlist in netlists {
            for unit in kit_units(netlist)? {
                if !units.contains(&unit) {
                    units.push(unit);
                }
            }
        }
        let values = unit_ohms(run, corner, &units, MATCH_TEMP_C)?;
        Ok(Replacement { tc, ohms: units.into_iter().zip(values).collect() })
    }

    /// Replace every kit resistor of a netlist; the model card comes separately
    pub fn apply(&self, netlist: &str) -> Result<String, String> {
        let taken: Vec<String> =
            netlist.lines().filter_map(|l| l.split_whitespace().next()).map(|w| w.to_lowercase()).collect();
        let lines: Vec<&str> = netlist.lines().collect();
        let mut out = String::new();
        for (index, line) in lines.iter().enumerate() {
            if !names_kit_resistor(line) {
                out.push_str(line);
                out.push('\n');
                continue;
            }
            let found = instance(line)?;
            if lines.get(index + 1).is_some_and(|next| next.trim_start().starts_with('+')) {
                return Err(format!("a continuation follows the resistor line '{line}'"));
            }

            // Keep the value at the matching temperature under the TC
            let ohms = self.ohms.get(&found.unit).ok_or_else(|| format!("no measured value for {}", found.unit.instance()))?;
            let nominal = ohms / self.tc.factor(MATCH_TEMP_C);
            let name = format!("R{}", &found.name[1..]);
            if taken.contains(&name.to_lowercase()) {
                return Err(format!("the plain resistor {name} would clash with an element of the netlist"));
            }
            out.push_str(&format!("{name} {} {} {PLAIN_MODEL} r={nominal:.6e}\n", found.a, found.b));
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(name: &str) -> String {
        let path = Path::new("tests/cases/restc").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
    }

    fn replacement(netlist: &str) -> Replacement {
        let ohms = kit_units(netlist).expect("units").into_iter().enumerate().map(|(i, u)| (u, 1000.0 * (i + 1) as f64)).collect();
        Replacement { tc: ResistorTc { tc1: -2.47e-3, tc2: 2.7e-6, tnom_c: 25.0 }, ohms }
    }

    #[test]
    fn declared_card_is_read() {
        let declared = declared_tc(&case("kit_model.spice")).expect("declared TC");
        assert_eq!(declared.body_model, "resbody");
        assert_eq!(declared.tc1, "-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs");
        assert_eq!(declared.tc2, "2.7e-6");
        assert_eq!(declared.tnom, "25");
        assert_eq!(parameter_names(&declared.tc1), vec!["sw_sky130_fd_pr__res_xhigh_po_rs"]);
    }

    #[test]
    fn missing_or_garbled_coefficients_are_refused() {
        let good = case("kit_model.spice");
        let no_tc2 = good.replace(" tc2 = 2.7e-6", "");
        assert!(declared_tc(&no_tc2).unwrap_err().contains("declares no tc2"));
        let no_tc1 = good.replace("tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}", "");
        assert!(declared_tc(&no_tc1).unwrap_err().contains("declares no tc1"));
        let no_tnom = good.replace(" tnom = 25\n\n.model reshead", "\n\n.model reshead");
        assert!(declared_tc(&no_tnom).unwrap_err().contains("declares no tnom"));
        let garbled = good.replace("tc2 = 2.7e-6", "tc2 = 2.7e-6x");
        assert!(declared_tc(&garbled).unwrap_err().contains("neither a number"));
        let dangling = good.replace("tc2 = 2.7e-6", "tc2 =");
        assert!(declared_tc(&dangling).unwrap_err().contains("key = value"));
        let no_card = good.replace(".model resbody", ".model resother");
        assert!(declared_tc(&no_card).unwrap_err().contains("no .model card resbody"));
        assert!(declared_tc("* empty\n").unwrap_err().contains("no subcircuit"));
    }

    #[test]
    fn body_card_follows_the_behavioural_element() {
        let swapped = case("kit_model.spice").replace("rbody t1 t2 resbody", "rbody t1 t2 reshead");
        let declared = declared_tc(&swapped).expect("declared TC");
        assert_eq!(declared.tc1, "-4.3e-4");
        let flat = case("kit_model.spice").replace("abs(v(t1,t2))", "1").replace("v(sub,r1)", "0");
        assert!(declared_tc(&flat).unwrap_err().contains("no behavioural body"));
    }

    #[test]
    fn every_kit_resistor_is_replaced_and_nothing_else() {
        let netlist = case("small.spice");
        let units = kit_units(&netlist).expect("units");
        assert_eq!(units.len(), 3, "{units:?}");
        let out = replacement(&netlist).apply(&netlist).expect("transform");
        assert!(out.lines().all(|l| !names_kit_resistor(l)), "a kit resistor is left");
        let before: Vec<&str> = netlist.lines().filter(|l| !names_kit_resistor(l)).collect();
        let after: Vec<&str> = out.lines().filter(|l| !l.starts_with("RR")).collect();
        assert_eq!(before, after, "lines without the kit resistor changed");
        let plain = out.lines().filter(|l| l.starts_with("RR")).count();
        let kit = netlist.lines().filter(|l| names_kit_resistor(l)).count();
        assert_eq!(plain, kit);
        assert!(out.contains("RRA_0 VDD RA_n1 puktrip_restc r="));
    }

    #[test]
    fn value_holds_at_the_matching_temperature() {
        let netlist = case("small.spice");
        let replacement = replacement(&netlist);
        let out = replacement.apply(&netlist).expect("transform");
        for line in out.lines().filter(|l| l.starts_with("RR")) {
            let nominal: f64 = line.split("r=").nth(1).unwrap().parse().unwrap();
            let at_match = nominal * replacement.tc.factor(MATCH_TEMP_C);
            assert!(replacement.ohms.values().any(|v| (v / at_match - 1.0).abs() < 1e-6), "{line}");
        }
        let tc = ResistorTc { tc1: -2.47e-3, tc2: 2.7e-6, tnom_c: 25.0 };
        assert!((tc.factor(205.0) / tc.factor(27.0) - 0.646).abs() < 5e-4);
        assert_eq!(ResistorTc::flat(25.0).factor(205.0), 1.0);
    }

    #[test]
    fn garbled_resistor_lines_are_refused() {
        let netlist = case("small.spice");
        let replacement = replacement(&netlist);
        for (bad, says) in [
            ("XRZ a b sky130_fd_pr__res_xhigh_po_0p69 l=10", "fifth word"),
            ("XRZ a b VSS sky130_fd_pr__res_xhigh_po_0p69", "no l"),
            ("XRZ a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=ten", "not a positive number"),
            ("XRZ a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=10 mult=2", "mult is not supported"),
            ("XRZ a b VSS sky130_fd_pr__res_xhigh_po l=10", "no w"),
            ("RZ a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=10", "not a subcircuit instance"),
            ("XRZ a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=10 l=12", "given twice"),
        ] {
            let text = format!("{netlist}{bad}\n");
            let error = replacement.apply(&text).unwrap_err();
            assert!(error.contains(says), "{bad}: {error}");
            assert!(kit_units(&text).is_err(), "{bad}");
        }
        let continued = netlist.replace("XRB_0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.98\n", "XRB_0 A B VSS sky130_fd_pr__res_xhigh_po_0p69 l=5.98\n+ mult=2\n");
        assert!(replacement.apply(&continued).unwrap_err().contains("continuation"));
        let clash = format!("{netlist}RRA_0 x y 1k\n");
        assert!(replacement.apply(&clash).unwrap_err().contains("clash"));
    }

    #[test]
    fn unmeasured_unit_is_refused() {
        let netlist = case("small.spice");
        let mut replacement = replacement(&netlist);
        let first = replacement.ohms.keys().next().unwrap().clone();
        replacement.ohms.remove(&first);
        assert!(replacement.apply(&netlist).unwrap_err().contains("no measured value"));
    }
}
