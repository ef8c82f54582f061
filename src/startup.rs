//! Start-up bench

use crate::bench::{Rails, FAILED_HIGH, FAILED_LOW};
use crate::hyst::{self, number, HystFigures, LOGIC_HIGH, LOGIC_LOW, PRINT_STEP_S, SET_EDGE_S, SET_PULSE_V, STEP_MAX_S, VBG_UP_SHARE};
use crate::measure::printed_all;
use crate::netlist::generated;
use crate::spec::Spec;
use crate::wiring;

/// Time in which VDD ramps from 0 to its full value, in s
pub const RAMP_S: f64 = 10e-6;
/// Least and most time for which the hold keeps TSD high after the ramp, in s
///
/// The least is a window in which every hold must still hold; the most
/// bounds the wait for the comparator's decision, and the VBG-low run holds
/// VBG low past it.
pub const HOLD_MIN_S: f64 = 2e-6;
pub const HOLD_MAX_S: f64 = 50e-6;
/// Time after the longest hold until the VBG-low run lets VBG up, in s
pub const VBG_LOW_MARGIN_S: f64 = 10e-6;
/// Length of each run, in s
pub const STOP_S: f64 = 100e-6;
/// Window over which the end of a run and the decision with VBG low are read, in s
pub const READING_S: f64 = 2e-6;
/// Temperatures of the fixed runs, in C: below every release, and above every trip
pub const COLD_TEMPS_C: [f64; 2] = [-40.0, 27.0];
pub const HOT_TEMP_C: f64 = 200.0;
/// Largest move of VBG after the comparator's decision, in mV
///
/// 5 mV moves the tap by about 2 mV, about 1 C.
pub const VBG_SETTLED_MV: f64 = 5.0;
/// Rail check group of each run
const RAIL_GROUP: &str = "run";
/// Solves of one run, each with half the last one's largest step
///
/// A point of the kit's res_xhigh_po chain can jump to a state that its
/// voltage coefficient allows only beyond about 18 V across a segment, and
/// a shorter step keeps the solver away from it.
pub const ATTEMPTS: usize = 3;

/// Time at which the ramp ends, the hold windows start from it
fn ramp_end_s() -> f64 {
    RAMP_S
}

/// Time at which the VBG-low run lets VBG up
pub fn vbg_release_s() -> f64 {
    ramp_end_s() + HOLD_MAX_S + VBG_LOW_MARGIN_S
}

/// State that a run must reach once the hold has ended
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Outcome {
    /// Below release: the hold ends and TSD falls once
    Released,
    /// Above trip, or inside the band: TSD stays high
    Tripped,
    /// VBG held low past the hold: the comparator sees a low reference and releases
    ReleasedWithVbgLow,
}

/// One run of the bench
#[derive(Clone, Debug, PartialEq)]
pub struct Run {
    /// Name part of its figures: m40, 27, 200, band, vbglow; empty in a sign-off deck
    pub tag: String,
    /// Temperature that the run sets, none where sign-off sets it
    pub temp_c: Option<f64>,
    pub outcome: Outcome,
}

impl Run {
    fn vbg_low(&self) -> bool {
        self.outcome == Outcome::ReleasedWithVbgLow
    }

    fn falls(&self) -> bool {
        self.outcome != Outcome::Tripped
    }

    /// Name of one of the run's figures
    fn figure(&self, kind: &str) -> String {
        if self.tag.is_empty() {
            kind.to_string()
        } else {
            format!("{kind}_{}", self.tag)
        }
    }

    /// Where the run stands, for its figures' words and progress lines
    fn place(&self) -> String {
        match (self.temp_c, self.tag.as_str()) {
            (_, "band" | "vbglow") => "the middle of CODE 01's band".to_string(),
            (Some(temp_c), _) => format!("{temp_c} C"),
            (None, _) => "each temperature of its rows".to_string(),
        }
    }
}

/// The runs at the given middle of CODE 01's band, in order
///
/// The band's middle is rounded to 1 mC, as the hyst bench rounds its steps.
pub fn runs(band_c: f64) -> Vec<Run> {
    let band_c = (band_c * 1000.0).round() / 1000.0;
    let mut runs: Vec<Run> =
        COLD_TEMPS_C.iter().map(|t| Run { tag: hyst::figure_tag(*t), temp_c: Some(*t), outcome: Outcome::Released }).collect();
    runs.push(Run { tag: hyst::figure_tag(HOT_TEMP_C), temp_c: Some(HOT_TEMP_C), outcome: Outcome::Tripped });
    runs.push(Run { tag: "band".into(), temp_c: Some(band_c), outcome: Outcome::Tripped });
    runs.push(Run { tag: "vbglow".into(), temp_c: Some(band_c), outcome: Outcome::ReleasedWithVbgLow });
    runs
}

/// One deck of the bench for sign-off: one run, at each temperature of its rows
///
/// Sign-off refuses a deck that sets one temperature of its own, and runs
/// each temperature of a row apart, so the corners and temperatures share
/// the cores.
#[derive(Clone, Debug, PartialEq)]
pub struct SignoffDeck {
    pub bench: &'static str,
    pub outcome: Outcome,
    pub temps_c: Vec<f64>,
}

impl SignoffDeck {
    pub fn run(&self) -> Run {
        Run { tag: String::new(), temp_c: None, outcome: self.outcome }
    }
}

/// The sign-off decks: released below release, tripped above trip and inside the band, and VBG held low
pub fn signoff_decks(band_c: f64) -> Vec<SignoffDeck> {
    let band_c = (band_c * 1000.0).round() / 1000.0;
    vec![
        SignoffDeck { bench: "startup_cold", outcome: Outcome::Released, temps_c: COLD_TEMPS_C.to_vec() },
        SignoffDeck { bench: "startup_hot", outcome: Outcome::Tripped, temps_c: vec![HOT_TEMP_C, band_c] },
        SignoffDeck { bench: "startup_vbglow", outcome: Outcome::ReleasedWithVbgLow, temps_c: vec![band_c] },
    ]
}

/// Bounds of one figure, as a specification row holds them
///
/// A released TSD reads a few nV below zero, so its rows carry a lower bound
/// too: sign-off fails a figure that meets a lone max only by being negative.
#[derive(Clone, Debug, PartialEq)]
pub struct FigureRow {
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    pub about: String,
}

impl FigureRow {
    fn new(figure: String, min: Option<f64>, max: Option<f64>, about: String) -> FigureRow {
        FigureRow { figure, min, max, about }
    }

    /// Value printed when the run cannot give the figure: outside every bound
    pub fn failed_value(&self) -> f64 {
        if self.max.is_some() {
            FAILED_HIGH
        } else {
            FAILED_LOW
        }
    }

    /// Whether a value lies inside the bounds
    pub fn holds(&self, value: f64) -> bool {
        value.is_finite() && self.min.is_none_or(|min| value >= min) && self.max.is_none_or(|max| value <= max)
    }
}

/// Figures of one run with their bounds
pub fn run_rows(spec: &Spec, run: &Run) -> Vec<FigureRow> {
    let at = run.place();
    let hold_us = (HOLD_MIN_S * 1e6, HOLD_MAX_S * 1e6);
    let mut rows = vec![FigureRow::new(
        run.figure("tsd_hold"),
        Some(LOGIC_HIGH),
        None,
        format!("least TSD over VDD in the {} us after the ramp at {at}", HOLD_MIN_S * 1e6),
    )];
    match run.outcome {
        Outcome::Released => rows.push(FigureRow::new(run.figure("tsd_end"), Some(-LOGIC_LOW), Some(LOGIC_LOW), format!("TSD over VDD at the end, released at {at}"))),
        Outcome::Tripped => rows.push(FigureRow::new(run.figure("tsd_end"), Some(LOGIC_HIGH), None, format!("TSD over VDD at the end, tripped at {at}"))),
        Outcome::ReleasedWithVbgLow => rows.push(FigureRow::new(
            run.figure("tsd_decided"),
            Some(-LOGIC_LOW),
            Some(LOGIC_LOW),
            format!("TSD over VDD just before VBG comes up, released by the comparator at {at}"),
        )),
    }
    let edges = if run.falls() { 1.0 } else { 0.0 };
    rows.push(FigureRow::new(run.figure("tsd_edges"), Some(edges), Some(edges), format!("TSD crossings of VDD/2 after the ramp at {at}")));
    if run.falls() {
        rows.push(FigureRow::new(run.figure("hold_us"), Some(hold_us.0), Some(hold_us.1), format!("time from the ramp's end until TSD falls at {at}, us")));
    }
    rows.push(FigureRow::new(run.figure("vbg"), Some(VBG_UP_SHARE * spec.vbg), None, format!("VBG at the end at {at}, V")));
    rows.push(FigureRow::new(
        run.figure("vbg_settle_mv"),
        None,
        Some(VBG_SETTLED_MV),
        format!("largest move of VBG after the comparator's decision at {at}, mV"),
    ));
    rows
}

/// Every figure of the bench with its bounds
pub fn rows(spec: &Spec, band_c: f64) -> Vec<FigureRow> {
    runs(band_c).iter().flat_map(|run| run_rows(spec, run)).collect()
}

/// Vector of the control language that holds each kind of figure, by the figure's name
///
/// VBG's settling comes before VBG, whose name begins it.
const VECTORS: [(&str, &str); 7] = [
    ("tsd_hold", "tsdhold"),
    ("tsd_end", "tsdend"),
    ("tsd_decided", "tsddecided"),
    ("tsd_edges", "edges"),
    ("hold_us", "holdus"),
    ("vbg_settle_mv", "vbgsettle"),
    ("vbg", "vbgend"),
];

/// Vector that holds a figure, tagged or not, empty for an unknown name
fn vector_of(figure: &str) -> &'static str {
    VECTORS
        .iter()
        .find(|(kind, _)| figure == *kind || figure.strip_prefix(kind).is_some_and(|rest| rest.starts_with('_')))
        .map_or("", |(_, vector)| vector)
}

/// Control lines of one run
fn run_lines(spec: &Spec, run: &Run, rails: &Rails) -> String {
    let at = match run.temp_c {
        Some(temp_c) => format!("{} at {temp_c} C", run.tag),
        None => "the run".to_string(),
    };
    let pulse = if run.vbg_low() {
        format!("[ -{SET_PULSE_V} 0 {} {SET_EDGE_S:e} {SET_EDGE_S:e} 1 2 ]", number(vbg_release_s()))
    } else {
        "[ 0 0 0 5e-7 5e-7 1 2 ]".to_string()
    };
    let ramp_end = number(ramp_end_s());
    let hold_end = number(ramp_end_s() + HOLD_MIN_S);
    let latest = number(ramp_end_s() + HOLD_MAX_S);
    let release = number(vbg_release_s());
    let mut text = format!(
        "
* Run {tag}: ramp VDD at {place}{vbg_note}
alter @{source}[pulse] = {pulse}
{temp}
* Solve the run, again with half the largest step while its end leaves the rails
let const.stepmax = {STEP_MAX_S:e}
let const.attempt = 0
while const.attempt lt {ATTEMPTS}
tran {PRINT_STEP_S:e} {stop} 0 $&const.stepmax
{inside}if railok eq 1
break
end
echo \"startup retry: {at} leaves the rails with steps up to $&const.stepmax s\"
let const.stepmax = const.stepmax/2
let const.attempt = const.attempt + 1
end
let last = length(time)-1
let supply = v(vdd)[last]
let share = v(tsd)/(v(vdd) + 1e-9)

* Read TSD in the hold's least window, at the end and before VBG comes up
let holdwindow = (time ge {ramp_end}) * (time le {hold_end})
let tsdhold = vecmin(share + 1e3*(1 - holdwindow))
let endwindow = time ge {end_start}
let tsdend = mean(share*endwindow)/mean(endwindow)
let decidedwindow = (time ge {decided_start}) * (time le {release})
let tsddecided = mean(share*decidedwindow)/mean(decidedwindow)

* Count TSD's crossings of VDD/2 after the ramp, and find its first fall
let above = v(tsd) gt 0.5*v(vdd)
let after = time[1,last] ge {ramp_end}
let edges = floor(mean(abs(above[1,last] - above[0,last-1])*after)*last + 0.5)
let falls = (above[0,last-1] gt 0.5) * (above[1,last] lt 0.5) * after
let falltime = vecmin(time[1,last] + 1e3*(1 - falls))
let fell = falltime lt 1
let holdus = {failed_high:e}
if fell eq 1
let holdus = (falltime - {ramp_end})*1e6
end

* Measure how far VBG moves after the decision: TSD's fall, else the latest end of a hold
let vbgend = mean(v({vbg_net})*endwindow)/mean(endwindow)
let decision = {latest}
if fell eq 1
let decision = falltime
end
let vbgsettle = vecmax(abs(v({vbg_net}) - vbgend)*(time ge decision))*1e3
let ibend = mean(i({ib_sense})*endwindow)/mean(endwindow)
{rails}
echo \"startup run: {at}, TSD ends at $&tsdend of VDD with $&edges crossings, VBG $&vbgend V, IB $&ibend A\"
",
        tag = if run.tag.is_empty() { "once" } else { &run.tag },
        place = run.place(),
        temp = run.temp_c.map_or(String::new(), |temp_c| format!("option temp={temp_c}\n")),
        vbg_note = if run.vbg_low() { format!(", VBG held {SET_PULSE_V} V low until {} us", vbg_release_s() * 1e6) } else { String::new() },
        source = wiring::SET_SOURCE,
        stop = number(STOP_S),
        end_start = number(STOP_S - READING_S),
        decided_start = number(vbg_release_s() - READING_S),
        failed_high = FAILED_HIGH,
        vbg_net = wiring::BANDGAP_VBG_NET,
        ib_sense = wiring::IB_SENSE,
        rails = rails.check_end(RAIL_GROUP, &at),
        inside = rails.inside_end(),
    );

    // Print the run's figures, failed when it left the rails
    text.push_str("if railok eq 0\n");
    let rows = run_rows(spec, run);
    for row in &rows {
        text.push_str(&format!("let {} = {:e}\n", vector_of(&row.figure), row.failed_value()));
    }
    text.push_str("end\n");
    for row in &rows {
        text.push_str(&format!("echo \"{} = $&{}\"\n", row.figure, vector_of(&row.figure)));
    }
    text.push_str("destroy all\n");
    text
}

/// The startup bench: VDD ramps from 0 with the monitor's power-on hold
///
/// `band_c` is the middle of CODE 01's band as the hyst bench measures it at
/// the same corner and supply. The runs ramp VDD at -40 and 27 C, where TSD
/// must fall once the hold ends, at 200 C and at `band_c`, where it must stay
/// high, and at `band_c` with VBG held 500 mV low past the longest hold, where
/// the hold must keep TSD high and then let the comparator release it.
pub fn startup(spec: &Spec, monitor: &str, guesses: &str, bandgap: &str, probes: &[String], band_c: f64) -> String {
    deck(spec, "startup", monitor, guesses, bandgap, probes, &runs(band_c))
}

/// One sign-off deck of the bench, whose rows set its temperature
pub fn signoff_deck(spec: &Spec, signoff: &SignoffDeck, monitor: &str, guesses: &str, bandgap: &str, probes: &[String]) -> String {
    deck(spec, signoff.bench, monitor, guesses, bandgap, probes, &[signoff.run()])
}

/// A deck of the given runs
fn deck(spec: &Spec, name: &str, monitor: &str, guesses: &str, bandgap: &str, probes: &[String], runs: &[Run]) -> String {
    let rails = Rails { source: wiring::SUPPLY_NET.into(), supply: wiring::SUPPLY_NET.into(), nodes: probes.to_vec() };
    let mut body = String::new();
    for run in runs {
        body.push_str(&run_lines(spec, run, &rails));
    }
    format!(
        "* {name}: power-up of {monitor} and {bandgap_name}
* {generated}

{circuit}
.control
* Each run ramps VDD from 0 to its full value in {ramp_us} us with CODE 01 selected.
* TSD must be high throughout the {hold_min_us} us after the ramp, then fall once
* within {hold_max_us} us below release and stay high above trip and inside the band.
* With VBG held {SET_PULSE_V} V low until {release_us} us, the comparator must release TSD
* once the hold has ended. VBG must move by at most {VBG_SETTLED_MV} mV after the decision.
* A run whose last point still leaves the rails after its last solve prints its figures
* outside every limit.

* Skip printing each transient's initial solution
option noinit

* Integrate by Gear's method with the KLU solver
* With the trapezoidal rule the sized cells' first run left the rails, and without KLU
* it had not ended after 13 minutes.
option klu
option method=gear
{setup}
* Keep each run's largest step and solve count in the constants plot
let stepmax = 0
let attempt = 0

* Select CODE 01
alter vbit1 dc = 0
alter vbit0 dc = 1
{body}.endc
.end
",
        bandgap_name = wiring::BANDGAP,
        generated = generated(&spec.path),
        circuit = wiring::circuit(&format!("Vdd vdd 0 PWL(0 0 {} {{vdd}})", number(RAMP_S)), monitor, guesses, bandgap),
        ramp_us = RAMP_S * 1e6,
        hold_min_us = HOLD_MIN_S * 1e6,
        hold_max_us = HOLD_MAX_S * 1e6,
        release_us = (vbg_release_s() * 1e6).round(),
        setup = rails.setup(&[RAIL_GROUP.to_string()]),
    )
}

/// Middle of CODE 01's band from a hyst run at the same corner and supply, in C
pub fn band_middle(figures: &HystFigures) -> Result<f64, String> {
    if figures.failed() {
        return Err(format!("the hyst run failed ({} checks), so it gives no band", figures.checks.len()));
    }
    let code = figures.codes.get(1).ok_or_else(|| "the hyst run has no CODE 01".to_string())?;
    let (trip, release) = (code.trip_c, code.release_c);
    if !trip.is_finite() || !release.is_finite() || trip == FAILED_HIGH || release == FAILED_HIGH {
        return Err(format!("CODE 01 ({} C) has no trip or release", code.code_c));
    }
    if trip <= release {
        return Err(format!("CODE 01 ({} C) trips at {trip} C, not above its release at {release} C", code.code_c));
    }
    Ok(0.5 * (trip + release))
}

/// Figures that a startup run printed, with its failed checks
#[derive(Clone, Debug, PartialEq)]
pub struct StartupFigures {
    pub values: Vec<(String, f64)>,
    pub checks: Vec<String>,
}

impl StartupFigures {
    pub fn value(&self, figure: &str) -> Option<f64> {
        self.values.iter().find(|(name, _)| name == figure).map(|(_, value)| *value)
    }

    /// Figures outside their bounds, with their values
    pub fn failures(&self, rows: &[FigureRow]) -> Vec<String> {
        rows.iter()
            .filter_map(|row| {
                let value = self.value(&row.figure)?;
                (!row.holds(value)).then(|| format!("{} = {value}", row.figure))
            })
            .collect()
    }
}

/// Read every figure of the rows from a startup run
///
/// A figure that is missing, printed twice or not a number fails the reading.
pub fn read(text: &str, rows: &[FigureRow]) -> Result<StartupFigures, String> {
    let mut values = Vec::new();
    for row in rows {
        let found = printed_all(text, &row.figure)?;
        if found.len() != 1 {
            return Err(format!("the run printed {} values of {}, expected one", found.len(), row.figure));
        }
        values.push((row.figure.clone(), found[0]));
    }
    let checks = text.lines().map(str::trim).filter(|line| line.starts_with("rail check:")).map(str::to_string).collect();
    Ok(StartupFigures { values, checks })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::hyst::CodeFigures;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    fn deck() -> String {
        startup(&spec(), wiring::MONITOR, "", &wiring::bandgap_instance(), &wiring::port_probes(), 167.5)
    }

    #[test]
    fn runs_cover_cold_hot_band_and_vbg_low() {
        let tags: Vec<(String, f64)> = runs(167.5).iter().map(|r| (r.tag.clone(), r.temp_c.unwrap())).collect();
        let expected = [("m40", -40.0), ("27", 27.0), ("200", 200.0), ("band", 167.5), ("vbglow", 167.5)];
        assert_eq!(tags, expected.iter().map(|(t, c)| (t.to_string(), *c)).collect::<Vec<_>>());
        let text = deck();
        for temp in ["-40", "27", "200", "167.5"] {
            assert!(text.contains(&format!("\noption temp={temp}\n")), "{temp}");
        }
        assert_eq!(text.matches("\ntran ").count(), 5);
    }

    #[test]
    fn vdd_ramps_and_code_01_is_selected() {
        let text = deck();
        assert!(text.contains("\nVdd vdd 0 PWL(0 0 1e-5 {vdd})\n"), "{text}");
        assert!(text.contains("\nXdut vddmonitor 0 vbg ib code0 code1 tsd tsd_monitor\n"));
        assert!(text.contains("\nXbandgap vddbandgap 0 vbgcore ibsink tsd_bandgap\n"));
        assert!(text.contains("\nalter vbit1 dc = 0\nalter vbit0 dc = 1\n"));
    }

    #[test]
    fn only_the_last_run_holds_vbg_low_past_the_longest_hold() {
        let text = deck();
        assert_eq!(text.matches("alter @vset[pulse] = [ 0 0 0 5e-7 5e-7 1 2 ]").count(), 4);
        let low = text.find("alter @vset[pulse] = [ -0.5 0 7e-5 5e-7 5e-7 1 2 ]").expect("VBG-low run");
        assert!(low > text.rfind("[ 0 0 0 5e-7").unwrap());
        assert!(vbg_release_s() > RAMP_S + HOLD_MAX_S);
        assert!(STOP_S > vbg_release_s() + READING_S);
    }

    #[test]
    fn each_run_is_solved_again_with_shorter_steps_while_it_leaves_the_rails() {
        let text = deck();
        assert!(text.contains("\noption klu\noption method=gear\n"), "{text}");
        let first = text.find("\ntran ").unwrap();
        assert!(text[..first].contains("\nlet stepmax = 0\nlet attempt = 0\n"), "the constants plot holds both before any analysis");
        assert_eq!(text.matches(&format!("let const.stepmax = {STEP_MAX_S:e}\n")).count(), 5);
        assert_eq!(text.matches(&format!("while const.attempt lt {ATTEMPTS}\n")).count(), 5);
        assert_eq!(text.matches("\ntran 1e-7 1e-4 0 $&const.stepmax\n").count(), 5);
        assert_eq!(text.matches("let const.stepmax = const.stepmax/2\n").count(), 5);

        // Check that the loop leaves on a run inside the rails, and that the counted check follows it
        let run = &text[text.find("* Run 27:").unwrap()..text.find("* Run 200:").unwrap()];
        let (solve, rest) = run.split_at(run.find("\nend\nlet last").expect("end of the loop"));
        assert!(solve.contains("if railok eq 1\nbreak\nend\n"), "{solve}");
        assert!(!solve.contains("rail check:"), "{solve}");
        assert!(rest.contains("echo \"rail check: 27 at 27 C is off the rails"), "{rest}");
    }

    /// A row of a sign-off file: name, figure, min, max and temperatures
    type Listed = (String, String, Option<f64>, Option<f64>, Vec<f64>);

    /// Rows of a sign-off file that read a startup deck
    fn signoff_rows(text: &str) -> Result<Vec<Listed>, String> {
        let table: toml::Table = toml::from_str(text).map_err(|e| e.to_string())?;
        let specs = table.get("spec").and_then(|v| v.as_array()).ok_or("no [[spec]] rows")?;
        let number = |v: &toml::Value| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)).ok_or(format!("{v} is not a number"));
        let mut rows = Vec::new();
        for row in specs {
            let row = row.as_table().ok_or("a row is not a table")?;
            let figure = row.get("figure").and_then(|v| v.as_str()).ok_or("a row has no figure")?;
            if !figure.starts_with("startup_") {
                continue;
            }
            let name = row.get("name").and_then(|v| v.as_str()).ok_or("a row has no name")?;
            let temps = match row.get("at").and_then(|at| at.get("temp")) {
                Some(toml::Value::Array(list)) => list.iter().map(number).collect::<Result<Vec<f64>, String>>()?,
                Some(value) => vec![number(value)?],
                None => Vec::new(),
            };
            let min = row.get("min").map(number).transpose()?;
            let max = row.get("max").map(number).transpose()?;
            rows.push((name.to_string(), figure.to_string(), min, max, temps));
        }
        Ok(rows)
    }

    /// Rows that the sign-off decks call for at the sized band's middle
    fn expected_rows(band_c: f64) -> Vec<Listed> {
        let spec = spec();
        let mut expected = Vec::new();
        for deck in signoff_decks(band_c) {
            for row in run_rows(&spec, &deck.run()) {
                expected.push((format!("{}_{}", deck.bench, row.figure), format!("{}.{}", deck.bench, row.figure), row.min, row.max, deck.temps_c.clone()));
            }
        }
        expected
    }

    /// Differences between the decks' rows and those of a sign-off file
    fn row_differences(text: &str, band_c: f64) -> Result<Vec<String>, String> {
        let listed = signoff_rows(text)?;
        let expected = expected_rows(band_c);
        let mut differences = Vec::new();
        for row in &expected {
            match listed.iter().find(|l| l.1 == row.1) {
                Some(found) if found == row => {}
                Some(found) => differences.push(format!("{found:?} against {row:?}")),
                None => differences.push(format!("{} has no row", row.1)),
            }
        }
        for found in &listed {
            if !expected.iter().any(|row| row.1 == found.1) {
                differences.push(format!("{} is no figure of the decks", found.1));
            }
        }
        Ok(differences)
    }

    /// Middle of CODE 01's band in the sizing case
    fn sized_band() -> f64 {
        let text = std::fs::read_to_string("tests/cases/bandgap/sized.toml").expect("sizing case");
        let sized: crate::cells::Sized = toml::from_str(&text).expect("sizing");
        crate::cells::band_middle(&sized).expect("band")
    }

    #[test]
    fn signoff_holds_every_figure_of_the_decks_to_the_bench_bounds() {
        let text = std::fs::read_to_string("signoff/tsd.toml").expect("sign-off file");
        let band = sized_band();
        assert!((band - 167.467).abs() < 1e-3, "{band}");
        assert_eq!(row_differences(&text, band).unwrap(), Vec::<String>::new());
        assert_eq!(expected_rows(band).len(), 6 + 5 + 6);
    }

    #[test]
    fn a_changed_missing_or_extra_signoff_row_is_found() {
        let text = std::fs::read_to_string("signoff/tsd.toml").expect("sign-off file");
        let band = sized_band();
        let widened = text.replacen("figure = \"startup_cold.hold_us\"\nmin = 2\nmax = 50", "figure = \"startup_cold.hold_us\"\nmin = 2\nmax = 51", 1);
        assert_ne!(widened, text);
        assert_eq!(row_differences(&widened, band).unwrap().len(), 1);
        let moved = text.replace("at = {temp = [200, 167.467]}", "at = {temp = [200, 165]}");
        assert_ne!(moved, text);
        assert_eq!(row_differences(&moved, band).unwrap().len(), 5);
        assert_eq!(row_differences(&text, band + 0.01).unwrap().len(), 5 + 6);
        let dropped = text.replacen("figure = \"startup_hot.vbg\"", "figure = \"peak.vbg\"", 1);
        assert!(row_differences(&dropped, band).unwrap()[0].contains("startup_hot.vbg has no row"));
        let extra = format!("{text}\n[[spec]]\nname = \"startup_spare\"\nfigure = \"startup_hot.spare\"\nmax = 1\n");
        assert!(row_differences(&extra, band).unwrap()[0].contains("spare is no figure"));
        assert!(row_differences("[[spec]]\nname = 3", band).is_err());
        assert!(row_differences("[[spec]\n", band).is_err());
    }

    #[test]
    fn signoff_decks_set_no_temperature_and_print_untagged_figures() {
        for deck in signoff_decks(167.467) {
            let text = signoff_deck(&spec(), &deck, wiring::MONITOR, "", &wiring::bandgap_instance(), &wiring::port_probes());
            assert!(!text.contains("option temp"), "{}", deck.bench);
            assert_eq!(text.matches("\ntran ").count(), 1);
            assert!(text.starts_with(&format!("* {}: power-up", deck.bench)));
            for row in run_rows(&spec(), &deck.run()) {
                assert!(!row.figure.ends_with('_'), "{}", row.figure);
                assert!(!vector_of(&row.figure).is_empty(), "{}", row.figure);
                assert_eq!(text.matches(&format!("echo \"{} = $&", row.figure)).count(), 1, "{}", row.figure);
            }
        }
        assert_eq!(vector_of("vbg_settle_mv"), "vbgsettle");
        assert_eq!(vector_of("vbg_settle_mv_27"), "vbgsettle");
        assert_eq!(vector_of("vbg"), "vbgend");
        assert_eq!(vector_of("vbgx"), "");
        assert_eq!(vector_of("tsd_endx_27"), "");
    }

    #[test]
    fn every_row_is_printed_once_and_failed_off_the_rails() {
        let text = deck();
        let rows = rows(&spec(), 167.5);
        assert_eq!(rows.len(), 5 * 5 + 3);
        for row in &rows {
            assert!(!vector_of(&row.figure).is_empty(), "{}", row.figure);
            assert_eq!(text.matches(&format!("echo \"{} = $&", row.figure)).count(), 1, "{}", row.figure);
        }
        assert_eq!(text.matches("if railok eq 0\n").count(), 5 * 2, "the rail check's own line and the figures' guard, per run");
    }

    #[test]
    fn rows_state_the_power_up_states() {
        let rows = rows(&spec(), 167.5);
        let row = |name: &str| rows.iter().find(|r| r.figure == name).unwrap_or_else(|| panic!("{name}")).clone();
        assert_eq!((row("tsd_end_m40").min, row("tsd_end_m40").max), (Some(-0.1), Some(0.1)));
        assert_eq!((row("tsd_end_200").min, row("tsd_end_200").max), (Some(0.9), None));
        assert_eq!((row("tsd_end_band").min, row("tsd_end_band").max), (Some(0.9), None));
        assert_eq!((row("tsd_decided_vbglow").min, row("tsd_decided_vbglow").max), (Some(-0.1), Some(0.1)));
        assert_eq!((row("tsd_edges_27").min, row("tsd_edges_27").max), (Some(1.0), Some(1.0)));
        assert_eq!((row("tsd_edges_band").min, row("tsd_edges_band").max), (Some(0.0), Some(0.0)));
        assert_eq!((row("hold_us_vbglow").min, row("hold_us_vbglow").max), (Some(2.0), Some(50.0)));
        assert!(rows.iter().all(|r| r.figure != "hold_us_band" && r.figure != "tsd_end_vbglow"));
        assert!((row("vbg_band").min.unwrap() - VBG_UP_SHARE * spec().vbg).abs() < 1e-12);
    }

    #[test]
    fn failed_values_lie_outside_each_bound() {
        for row in rows(&spec(), 167.5) {
            assert!(!row.holds(row.failed_value()), "{}", row.figure);
        }
    }

    #[test]
    fn bounds_hold_just_inside_and_fail_just_past() {
        let row = FigureRow::new("x".into(), Some(1.0), Some(1.0), String::new());
        assert!(row.holds(1.0) && !row.holds(0.0) && !row.holds(2.0));
        let high = FigureRow::new("x".into(), Some(0.9), None, String::new());
        assert!(high.holds(0.901) && !high.holds(0.899) && !high.holds(f64::NAN));
        let low = FigureRow::new("x".into(), None, Some(0.1), String::new());
        assert!(low.holds(0.099) && !low.holds(0.101));
    }

    fn hyst_figures(trip: f64, release: f64, ok: f64) -> HystFigures {
        let code = |code_c: f64, trip_c: f64, release_c: f64| CodeFigures {
            code_c,
            trip_c,
            release_c,
            trip_err_c: trip_c - code_c,
            dh_c: trip_c - release_c,
        };
        HystFigures {
            codes: vec![code(165.0, 165.0, 150.0), code(175.0, trip, release), code(185.0, 185.0, 170.0)],
            dh_spread_c: 0.0,
            ok,
            checks: Vec::new(),
        }
    }

    #[test]
    fn band_middle_comes_from_code_01() {
        assert_eq!(band_middle(&hyst_figures(176.0, 160.0, 1.0)).unwrap(), 168.0);
        assert!(band_middle(&hyst_figures(176.0, 160.0, 0.0)).unwrap_err().contains("failed"));
        assert!(band_middle(&hyst_figures(FAILED_HIGH, 160.0, 1.0)).unwrap_err().contains("no trip or release"));
        assert!(band_middle(&hyst_figures(160.0, 161.0, 1.0)).unwrap_err().contains("not above"));
        let mut one = hyst_figures(176.0, 160.0, 1.0);
        one.codes.truncate(1);
        assert!(band_middle(&one).unwrap_err().contains("no CODE 01"));
    }

    fn printed(rows: &[FigureRow]) -> String {
        rows.iter().map(|r| format!("{} = {}\n", r.figure, r.min.unwrap_or(0.0))).collect()
    }

    #[test]
    fn reader_takes_every_figure_and_judges_it() {
        let rows = rows(&spec(), 167.5);
        let figures = read(&printed(&rows), &rows).expect("figures");
        assert!(figures.failures(&rows).is_empty(), "{:?}", figures.failures(&rows));
        let text = printed(&rows).replace("tsd_end_band = 0.9\n", "tsd_end_band = 0.05\n");
        let failures = read(&text, &rows).unwrap().failures(&rows);
        assert_eq!(failures, vec!["tsd_end_band = 0.05".to_string()]);
    }

    #[test]
    fn reader_refuses_missing_garbled_and_repeated_figures() {
        let rows = rows(&spec(), 167.5);
        let text = printed(&rows);
        assert!(read("", &rows).unwrap_err().contains("no value of tsd_hold_m40"));
        assert!(read(&text.replace("hold_us_27 = 2\n", ""), &rows).unwrap_err().contains("hold_us_27"));
        let vbg = format!("vbg_200 = {}\n", VBG_UP_SHARE * spec().vbg);
        assert!(text.contains(&vbg), "{text}");
        assert!(read(&text.replace(&vbg, &vbg.replace('\n', "V\n")), &rows).unwrap_err().contains("not a number"));
        assert!(read(&text.replace(&vbg, "vbg_200 = nan\n"), &rows).unwrap_err().contains("not finite"));
        assert!(read(&format!("{text}tsd_edges_band = 0\n"), &rows).unwrap_err().contains("2 values of tsd_edges_band"));
    }
}
