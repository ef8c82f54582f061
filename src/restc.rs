//! Declared resistor TC of the kit

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::compare::within;
use crate::measure::{self, printed, ModelCorner};

/// Kit resistor whose body ngspice holds flat
pub const KIT_RESISTOR: &str = "sky130_fd_pr__res_xhigh_po";
/// Model card that the plain resistors of a transformed netlist use
pub const PLAIN_MODEL: &str = "puktrip_restc";
/// Temperature at which a plain resistor equals the kit unit, in C
pub const MATCH_TEMP_C: f64 = 27.0;
/// Temperature at which ngspice's plain resistor is held to its declared TC, in C
pub const CHECK_TEMP_C: f64 = 175.0;
/// Largest relative error of a plain resistor in ngspice
pub const PLAIN_TOLERANCE: f64 = 1e-3;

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

/// Whether a line opens the kit resistor's subcircuit, however it is spaced
fn opens_kit_subcircuit(line: &str) -> bool {
    let words: Vec<String> = line.split_whitespace().take(2).map(|w| w.to_lowercase()).collect();
    words.len() == 2 && words[0] == ".subckt" && words[1] == KIT_RESISTOR
}

/// Find the TC that the kit declares for the body of res_xhigh_po
///
/// The body is the one resistor of the kit subcircuit whose value depends on
/// a node voltage; its model card carries tc1, tc2 and tnom.
pub fn declared_tc(text: &str) -> Result<DeclaredTc, String> {
    let lines = logical_lines(text);

    // Cut out the kit subcircuit
    let start = lines.iter().position(|l| opens_kit_subcircuit(l)).ok_or_else(|| format!("no subcircuit {KIT_RESISTOR}"))?;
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
    let mut files = Vec::new();
    for file in included_files(corner)? {
        let text = std::fs::read_to_string(&file).map_err(|e| format!("cannot read {}: {e}", file.display()))?;
        files.push((file, text));
    }
    defining_file(files).map_err(|e| format!("corner {}: {e}", corner.tag()))
}

/// Pick the one file that defines the kit resistor
fn defining_file(files: Vec<(PathBuf, String)>) -> Result<(PathBuf, String), String> {
    let mut found: Vec<(PathBuf, String)> =
        files.into_iter().filter(|(_, text)| text.lines().any(opens_kit_subcircuit)).collect();
    match found.len() {
        1 => Ok(found.remove(0)),
        0 => Err(format!("no model file defines {KIT_RESISTOR}")),
        count => Err(format!("{count} model files define {KIT_RESISTOR}")),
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

/// Spread of a set of values over the value at its middle point, in %
///
/// The same figure as the peak bench's ihyst_temp_pct.
pub fn spread_pct(values: &[f64]) -> Result<f64, String> {
    if values.len() < 3 {
        return Err(format!("a spread needs at least 3 values, got {}", values.len()));
    }
    if values.iter().any(|v| !v.is_finite() || *v <= 0.0) {
        return Err(format!("a spread needs positive values, got {values:?}"));
    }
    let highest = values.iter().copied().fold(f64::MIN, f64::max);
    let lowest = values.iter().copied().fold(f64::MAX, f64::min);
    Ok(100.0 * (highest - lowest) / values[values.len() / 2])
}

/// Spread of a current that follows V_T/R over temperatures, by hand, in %
///
/// This is I_HYST at a fixed x when IB comes through a resistor of the same kind.
pub fn tracking_spread_pct(tc: &ResistorTc, temps_c: &[f64]) -> Result<f64, String> {
    let values: Vec<f64> = temps_c.iter().map(|t| (t + 273.15) / tc.factor(*t)).collect();
    spread_pct(&values)
}

/// One plain resistor as ngspice gives it, against the kit unit and the declared TC
#[derive(Clone, Debug, PartialEq)]
pub struct PlainCheck {
    pub unit: KitUnit,
    /// Kit unit at MATCH_TEMP_C
    pub kit_ohm: f64,
    /// Plain resistor at MATCH_TEMP_C and at CHECK_TEMP_C
    pub at_match_ohm: f64,
    pub at_check_ohm: f64,
    /// Ratio of the two by hand from tc1, tc2 and tnom
    pub expected_ratio: f64,
}

impl PlainCheck {
    /// Resistance at CHECK_TEMP_C over that at MATCH_TEMP_C in ngspice
    pub fn ratio(&self) -> f64 {
        self.at_check_ohm / self.at_match_ohm
    }

    /// Refuse a plain resistor off the kit unit or off its declared TC
    pub fn check(&self) -> Result<(), String> {
        let name = self.unit.instance();
        within(&format!("plain {name} at {MATCH_TEMP_C} C against the kit unit"), self.at_match_ohm, self.kit_ohm, PLAIN_TOLERANCE)?;
        within(
            &format!("plain {name}, {CHECK_TEMP_C} C over {MATCH_TEMP_C} C, against the declared TC"),
            self.ratio(),
            self.expected_ratio,
            PLAIN_TOLERANCE,
        )?;
        Ok(())
    }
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

    /// Run every plain resistor in ngspice at MATCH_TEMP_C and CHECK_TEMP_C
    ///
    /// The resistors come from the transform itself, so a wrong value or card shows here.
    pub fn measure_plain(&self, run: &Path) -> Result<Vec<PlainCheck>, String> {
        if self.ohms.is_empty() {
            return Err("no resistor unit to check".to_string());
        }
        let units: Vec<&KitUnit> = self.ohms.keys().collect();

        // Transform one kit instance of each unit
        let mut kit = String::new();
        for (index, unit) in units.iter().enumerate() {
            kit.push_str(&format!("Xp{index} p{index} 0 0 {}\n", unit.instance()));
        }
        let mut deck = String::from("* plain resistors of the declared TC transform\n");
        deck.push_str(&self.tc.model_card());
        deck.push_str(&self.apply(&kit)?);
        for index in 0..units.len() {
            deck.push_str(&format!("Vp{index} p{index} 0 1\n"));
        }

        // Measure at both temperatures
        deck.push_str(".control\n");
        for (tag, temp_c) in [("match", MATCH_TEMP_C), ("check", CHECK_TEMP_C)] {
            deck.push_str(&format!("option temp={temp_c}\nop\n"));
            for index in 0..units.len() {
                deck.push_str(&format!("let {tag}{index} = 1/abs(i(vp{index}))\necho \"{tag}{index} = $&{tag}{index}\"\n"));
            }
        }
        deck.push_str(".endc\n.end\n");
        let output = measure::run_deck(run, &deck)?;
        self.read_plain(&output)
    }

    /// Read the plain resistors from the output of measure_plain, or refuse it
    fn read_plain(&self, output: &str) -> Result<Vec<PlainCheck>, String> {
        let expected_ratio = self.tc.factor(CHECK_TEMP_C) / self.tc.factor(MATCH_TEMP_C);
        self.ohms
            .iter()
            .enumerate()
            .map(|(index, (unit, kit_ohm))| {
                Ok(PlainCheck {
                    unit: unit.clone(),
                    kit_ohm: *kit_ohm,
                    at_match_ohm: printed(output, &format!("match{index}"))?,
                    at_check_ohm: printed(output, &format!("check{index}"))?,
                    expected_ratio,
                })
            })
            .collect()
    }
}

/// Kit resistor instances of a text, comments left out
pub fn kit_instance_count(text: &str) -> usize {
    text.lines().filter(|line| names_kit_resistor(line)).count()
}

/// Plain resistors of the transform in a text
pub fn plain_instance_count(text: &str) -> usize {
    text.lines()
        .filter(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 4 && words[0].to_lowercase().starts_with('r') && words[3] == PLAIN_MODEL
        })
        .count()
}

impl Replacement {
    /// Rewrite a whole deck, cells and bench, with the plain resistors' card under its title
    ///
    /// The deck must hold at least one kit resistor, and afterwards none, with
    /// one plain resistor for each. Model lines are added after the rewrite, so
    /// that no kit file is read as a netlist.
    pub fn rewrite_deck(&self, deck: &str) -> Result<String, String> {
        let before = kit_instance_count(deck);
        if before == 0 {
            return Err(format!("the deck holds no {KIT_RESISTOR} instance to rewrite"));
        }
        if plain_instance_count(deck) != 0 {
            return Err(format!("the deck already holds resistors of the model {PLAIN_MODEL}"));
        }
        let (title, body) = deck.split_once('\n').ok_or_else(|| "the deck has no title line".to_string())?;
        let text = format!("{title}\n{}{}", self.tc.model_card(), self.apply(body)?);
        let (left, plain) = (kit_instance_count(&text), plain_instance_count(&text));
        if left != 0 || plain != before {
            return Err(format!("the rewrite left {left} of {before} kit resistors and made {plain} plain ones"));
        }
        Ok(text)
    }
}

/// The kit's declared TC at a corner, with every unit of the texts measured and each plain resistor checked
///
/// Each plain resistor is run alone in ngspice and must equal its kit unit at
/// MATCH_TEMP_C and follow the declared TC at CHECK_TEMP_C.
pub fn declared_replacement(run: &Path, corner: &ModelCorner, texts: &[&str]) -> Result<(KitTc, Replacement, Vec<PlainCheck>), String> {
    let kit = kit_tc(&run.join("kit_tc"), corner)?;
    let replacement = Replacement::measured(&run.join("units"), corner, kit.tc, texts)?;
    let checks = replacement.measure_plain(&run.join("plain"))?;
    for check in &checks {
        check.check().map_err(|e| format!("corner {}: {e}", corner.tag()))?;
    }
    Ok((kit, replacement, checks))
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
    fn whole_deck_is_rewritten_once_with_its_card() {
        let deck = case("deck.spice");
        let replacement = replacement(&deck);
        let before = kit_instance_count(&deck);
        assert_eq!(before, 7, "the monitor's four, the bandgap's two and the bench's one");
        let out = replacement.rewrite_deck(&deck).expect("rewrite");
        assert_eq!((kit_instance_count(&out), plain_instance_count(&out)), (0, before));
        assert!(out.starts_with("* deck for the restc rewrite\n.model puktrip_restc r tc1=-2.47e-3 tc2=2.7e-6 tnom=25\n"));
        assert_eq!(out.matches(".model puktrip_restc").count(), 1);

        // Check that no other line changed
        let kept: Vec<&str> = deck.lines().filter(|l| !names_kit_resistor(l)).collect();
        let left: Vec<&str> = out.lines().skip(2).filter(|l| !l.contains(PLAIN_MODEL)).collect();
        assert_eq!(kept[1..], left[..]);
    }

    #[test]
    fn deck_without_kit_resistors_or_already_rewritten_is_refused() {
        let deck = case("deck.spice");
        let replacement = replacement(&deck);
        assert!(replacement.rewrite_deck("* empty\nR1 a 0 1k\n").unwrap_err().contains("no sky130_fd_pr__res_xhigh_po"));
        let twice = replacement.rewrite_deck(&deck).unwrap();
        assert!(replacement.rewrite_deck(&format!("{twice}XR9 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=40\n")).unwrap_err().contains("already holds"));
        assert!(replacement.rewrite_deck("XR9 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=40").unwrap_err().contains("no title"));
    }

    #[test]
    fn comments_are_not_counted() {
        assert_eq!(kit_instance_count("* XR1 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=40\nXR2 a b 0 sky130_fd_pr__res_xhigh_po_0p69 l=40\n"), 1);
        assert_eq!(plain_instance_count(".model puktrip_restc r tc1=0\nRR1 a b puktrip_restc r=1e3\n* RR2 a b puktrip_restc r=1\n"), 1);
    }

    #[test]
    fn kit_subcircuit_is_found_however_spaced() {
        assert!(opens_kit_subcircuit(".subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1"));
        assert!(opens_kit_subcircuit(".SUBCKT\tsky130_fd_pr__res_xhigh_po r0 r1 sub"));
        assert!(!opens_kit_subcircuit(".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1"));
        assert!(!opens_kit_subcircuit("* .subckt sky130_fd_pr__res_xhigh_po r0 r1 sub"));
        assert!(!opens_kit_subcircuit(".subckt"));
    }

    #[test]
    fn one_model_file_must_define_the_resistor() {
        let kit = (PathBuf::from("models_resistors.spice"), case("kit_model.spice"));
        let wrapper = (PathBuf::from("res.model.spice"), ".subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub\n.ends\n".to_string());
        let found = defining_file(vec![wrapper.clone(), kit.clone()]).expect("one file");
        assert_eq!(found.0, kit.0);
        let found = defining_file(vec![kit.clone(), wrapper.clone()]).expect("one file");
        assert_eq!(found.0, kit.0);
        assert!(defining_file(vec![wrapper.clone()]).unwrap_err().contains("no model file"));
        assert!(defining_file(Vec::new()).unwrap_err().contains("no model file"));
        assert!(defining_file(vec![kit.clone(), kit]).unwrap_err().contains("2 model files"));
    }

    #[test]
    fn broken_subcircuits_are_refused() {
        let good = case("kit_model.spice");
        let open = good.replace(".ends sky130_fd_pr__res_xhigh_po", "");
        assert!(declared_tc(&open).unwrap_err().contains("no .ends"));
        let twice = good.replace("\n.model resbody", "\nrbody2 t1 t2 resbody r = {1+v(t1,t2)}\n.model resbody");
        assert!(declared_tc(&twice).unwrap_err().contains("2 behavioural resistors"));
        let no_card = good.replace("rbody t1 t2 resbody r =", "rbody t1 t2 r =");
        assert!(declared_tc(&no_card).unwrap_err().contains("names no model card"));
        let empty = good.replace("tc2 = 2.7e-6", "tc2 = { }");
        assert!(declared_tc(&empty).unwrap_err().contains("empty expression"));
        let unbalanced = good.replace("tc2 = 2.7e-6", "tc2 = {2.7e-6");
        assert!(declared_tc(&unbalanced).unwrap_err().contains("unbalanced braces"));
    }

    #[test]
    fn parameter_names_skip_numbers_and_functions() {
        assert_eq!(parameter_names("-1.47e-3-5e-7*rs+max(a, b2)*1.5E+2"), vec!["rs", "a", "b2"]);
        assert_eq!(parameter_names("2.7e-6"), Vec::<String>::new());
    }

    #[test]
    fn declared_tc_by_hand() {
        // Kit values at tt: tc1 = -1.47e-3 - 5e-7 * 2000 = -2.47e-3
        let tc = ResistorTc { tc1: -2.47e-3, tc2: 2.7e-6, tnom_c: 25.0 };
        // 1 - 2.47e-3 * 150 + 2.7e-6 * 150^2 = 0.69025 over 1 - 2.47e-3 * 2 + 2.7e-6 * 4 = 0.9950708
        assert!((tc.factor(175.0) - 0.69025).abs() < 1e-9);
        assert!((tc.factor(27.0) - 0.9950708).abs() < 1e-9);
        assert!((tc.factor(175.0) / tc.factor(27.0) - 0.693669).abs() < 1e-6);
        assert_eq!(tc.model_card(), ".model puktrip_restc r tc1=-2.47e-3 tc2=2.7e-6 tnom=25\n");
    }

    #[test]
    fn spread_picks_highest_and_lowest_in_any_order() {
        assert!((spread_pct(&[1.0, 1.5, 1.2, 0.9, 1.1]).unwrap() - 50.0).abs() < 1e-9);
        assert!((spread_pct(&[1.1, 0.9, 1.2, 1.5, 1.0]).unwrap() - 50.0).abs() < 1e-9);
        assert!((spread_pct(&[1.0, 2.0, 3.0]).unwrap() - 100.0).abs() < 1e-9);
        assert!((spread_pct(&[3.0, 2.0, 1.0]).unwrap() - 100.0).abs() < 1e-9);
    }

    #[test]
    fn spread_refuses_broken_values() {
        assert!(spread_pct(&[1.0, 2.0]).unwrap_err().contains("at least 3"));
        assert!(spread_pct(&[1.0, f64::NAN, 2.0]).is_err());
        assert!(spread_pct(&[1.0, 0.0, 2.0]).is_err());
        assert!(spread_pct(&[1.0, 2.0, -1.0]).is_err());
    }

    #[test]
    fn tracking_spread_by_hand() {
        let temps = [100.0, 140.0, 180.0];
        // 80 K over 413.15 K
        let flat = tracking_spread_pct(&ResistorTc::flat(25.0), &temps).unwrap();
        assert!((flat - 19.363).abs() < 1e-3, "{flat}");
        // 453.15/0.68202 - 373.15/0.82994 over 413.15/0.75166
        let tc = ResistorTc { tc1: -2.47e-3, tc2: 2.7e-6, tnom_c: 25.0 };
        let declared = tracking_spread_pct(&tc, &temps).unwrap();
        assert!((declared - 39.08).abs() < 0.01, "{declared}");
    }

    fn plain(at_match_ohm: f64, ratio: f64) -> PlainCheck {
        let unit = KitUnit { model: "sky130_fd_pr__res_xhigh_po_0p69".into(), parameters: vec![("l".into(), "40".into())] };
        PlainCheck { unit, kit_ohm: 1e5, at_match_ohm, at_check_ohm: at_match_ohm * ratio, expected_ratio: 0.7 }
    }

    #[test]
    fn plain_resistor_just_inside_passes() {
        assert!(plain(1.00099e5, 0.7).check().is_ok());
        assert!(plain(0.99901e5, 0.7).check().is_ok());
        assert!(plain(1e5, 0.7 * 1.00099).check().is_ok());
        assert!(plain(1e5, 0.7 * 0.99901).check().is_ok());
    }

    #[test]
    fn plain_resistor_just_past_either_side_is_refused() {
        assert!(plain(1.00101e5, 0.7).check().unwrap_err().contains("against the kit unit"));
        assert!(plain(0.99899e5, 0.7).check().unwrap_err().contains("against the kit unit"));
        assert!(plain(1e5, 0.7 * 1.00101).check().unwrap_err().contains("against the declared TC"));
        assert!(plain(1e5, 0.7 * 0.99899).check().unwrap_err().contains("against the declared TC"));
    }

    #[test]
    fn plain_resistor_with_a_wrong_sense_or_no_value_is_refused() {
        assert!(plain(1e5, 1.0 / 0.7).check().is_err());
        assert!(plain(1e5, 1.0).check().is_err());
        assert!(plain(f64::NAN, 0.7).check().is_err());
        assert!(plain(0.0, 0.7).check().is_err());
    }

    #[test]
    fn plain_output_is_read_in_unit_order() {
        let replacement = replacement(&case("small.spice"));
        let output = "match0 = 1000\nmatch1 = 2000\nmatch2 = 3000\ncheck0 = 700\ncheck1 = 1400\ncheck2 = 2100\n";
        let checks = replacement.read_plain(output).expect("checks");
        assert_eq!(checks.len(), 3);
        for check in &checks {
            assert_eq!(check.at_match_ohm, check.kit_ohm);
            assert!((check.ratio() - 0.7).abs() < 1e-12);
        }
        let units: Vec<&KitUnit> = replacement.ohms.keys().collect();
        assert_eq!(&checks[2].unit, units[2]);
    }

    #[test]
    fn missing_or_garbled_plain_output_is_refused() {
        let replacement = replacement(&case("small.spice"));
        let good = "match0 = 1000\nmatch1 = 2000\nmatch2 = 3000\ncheck0 = 700\ncheck1 = 1400\ncheck2 = 2100\n";
        for (bad, says) in [
            (good.replace("check2 = 2100\n", ""), "no value of check2"),
            (good.replace("match1 = 2000", "match1 = 2k0"), "not a number"),
            (good.replace("check0 = 700", "check0 = inf"), "not finite"),
            ("Error: unknown subckt: xp0 p0 0 0 sky130_fd_pr__res_xhigh_po_0p69\n".to_string(), "no value of match0"),
        ] {
            let error = replacement.read_plain(&bad).unwrap_err();
            assert!(error.contains(says), "{says}: {error}");
        }
    }

    #[test]
    fn resistor_lengths_must_be_positive() {
        let netlist = case("small.spice");
        let replacement = replacement(&netlist);
        for bad in ["l=0", "l=-1", "l=inf"] {
            let text = format!("{netlist}XRZ a b VSS sky130_fd_pr__res_xhigh_po_0p69 {bad}\n");
            assert!(replacement.apply(&text).unwrap_err().contains("not a positive number"), "{bad}");
        }
        let tiny = "XRZ a b VSS sky130_fd_pr__res_xhigh_po_0p69 l=1e-3\n";
        assert_eq!(kit_units(tiny).expect("units").len(), 1);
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
