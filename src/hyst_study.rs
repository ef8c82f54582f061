//! Closed-loop check of the hysteresis bench

use std::path::Path;

use crate::flow::Context;
use crate::hyst::{self, HystFigures, Prediction};
use crate::measure::{self, ModelCorner};
use crate::restc_study;
use crate::spec::{self, Spec};
use crate::wiring;

/// How close to the open-loop crossing each closed-loop state must hold, in C
pub const HOLD_SHORT_C: f64 = 0.1;
/// Largest distance of the sizer's trip and width from the bench's, in C
pub const SIZER_TRIP_C: f64 = 1.0;
pub const SIZER_WIDTH_C: f64 = 0.5;
/// Step of each closed-loop sweep, and how far before the open-loop crossing it starts, in C
pub const SWEEP_STEP_C: f64 = 0.1;
pub const SWEEP_BEFORE_C: f64 = 0.5;

/// Direction of a closed-loop sweep: up from released, or down from tripped
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sweep {
    Up,
    Down,
}

impl Sweep {
    fn name(self) -> &'static str {
        match self {
            Sweep::Up => "trip",
            Sweep::Down => "release",
        }
    }

    /// Sign of the temperature step
    fn sign(self) -> f64 {
        match self {
            Sweep::Up => 1.0,
            Sweep::Down => -1.0,
        }
    }

    /// TSD's state throughout the sweep, 1 when tripped
    fn state(self) -> u8 {
        match self {
            Sweep::Up => 0,
            Sweep::Down => 1,
        }
    }
}

/// A closed-loop dc sweep of CODE 00 towards one crossing, ending HOLD_SHORT_C short of it
///
/// The deck holds no forcing source, so the comparator drives EN itself. Its
/// first point starts from the node guesses of a point in the sweep's state,
/// and every later point runs Newton from the one before. It prints
/// `closed_held` 1 when TSD stays in that state at every point.
///
/// The sweep stops short of the crossing because Newton fails where the
/// state ends, and ngspice's fresh solve there took 3.5 min of gmin stepping
/// at tt and 4.5 V, after which the next point failed again.
pub fn closed_loop_deck(monitor: &str, bandgap: &str, sweep: Sweep, open_c: f64) -> String {
    let start = open_c - sweep.sign() * SWEEP_BEFORE_C;
    let stop = open_c - sweep.sign() * HOLD_SHORT_C;
    let step = sweep.sign() * SWEEP_STEP_C;
    format!(
        "* hyst closed loop: CODE 00 of {monitor} swept {direction} towards its {name}
{circuit}
* Node guesses of a point in the sweep's state
.include {guess}

.control
* Sweep the temperature of the closed loop and check that TSD keeps its state
alter vbit1 dc = 0
alter vbit0 dc = 0
option temp={start}
dc temp {start} {stop} {step}
let count = length(v(tsd))
let above = v(tsd) gt 0.5*v(vdd)
let closed_held = vecmax(abs(above - {state})) eq 0
echo \"closed_held = $&closed_held\"
echo \"closed_points = $&count\"
.endc
.end
",
        direction = if sweep == Sweep::Up { "up" } else { "down" },
        name = sweep.name(),
        circuit = wiring::circuit("Vdd vdd 0 {vdd}", monitor, "", bandgap),
        guess = hyst::GUESS_FILE,
        start = hyst::number(start),
        stop = hyst::number(stop),
        step = hyst::number(step),
        state = sweep.state(),
    )
}

/// Points of a sweep that ngspice solved afresh rather than by Newton from the point before
const FALLBACK_NOTES: [&str; 3] = ["Starting dynamic gmin stepping", "Starting true gmin stepping", "Transient op started"];

/// One closed-loop sweep: whether the state held, over how many points, and how many fell back
#[derive(Clone, Debug, PartialEq)]
pub struct Closed {
    pub held: bool,
    pub points: usize,
    pub fallbacks: usize,
}

/// Read a closed-loop sweep's output
///
/// A missing or garbled figure fails the reading, and so does a sweep
/// with fewer points than `points`.
pub fn read_closed(text: &str, points: usize) -> Result<Closed, String> {
    let value = |name: &str| -> Result<f64, String> {
        let values = measure::printed_all(text, name)?;
        match values.as_slice() {
            [one] => Ok(*one),
            _ => Err(format!("the sweep printed {} values of {name}, expected one", values.len())),
        }
    };
    let held = value("closed_held")?;
    if held != 0.0 && held != 1.0 {
        return Err(format!("closed_held is {held}, neither 0 nor 1"));
    }
    let count = value("closed_points")?;
    if count != points as f64 {
        return Err(format!("the sweep solved {count} points of {points}"));
    }
    let fallbacks = text.lines().filter(|line| FALLBACK_NOTES.iter().any(|note| line.contains(note))).count();
    Ok(Closed { held: held == 1.0, points, fallbacks })
}

/// Whether a closed-loop sweep held its state to HOLD_SHORT_C of the open-loop crossing
///
/// A sweep with a point solved afresh is not counted.
pub fn agrees(closed: &Closed) -> Result<(), String> {
    if closed.fallbacks > 0 {
        return Err(format!("{} points fell back to a fresh solve, so the sweep is not counted", closed.fallbacks));
    }
    if !closed.held {
        return Err(format!("the closed loop changed state more than {HOLD_SHORT_C} C before the open loop"));
    }
    Ok(())
}

/// Distances of the sizer's trips and widths from the bench's, each held to its bound
pub fn against_sizer(prediction: &Prediction, figures: &HystFigures) -> Result<Vec<(f64, f64)>, String> {
    if prediction.trip_c.len() != figures.codes.len() {
        return Err(format!("the sizer predicts {} codes and the bench measured {}", prediction.trip_c.len(), figures.codes.len()));
    }
    let mut found = Vec::new();
    for (index, code) in figures.codes.iter().enumerate() {
        let trip = code.trip_c - prediction.trip_c[index];
        let width = code.dh_c - (prediction.trip_c[index] - prediction.release_c[index]);
        if !(trip.abs() <= SIZER_TRIP_C) {
            return Err(format!("{} C trips at {:.3} C, {trip:+.3} C from the sizer, past {SIZER_TRIP_C} C", code.code_c, code.trip_c));
        }
        if !(width.abs() <= SIZER_WIDTH_C) {
            return Err(format!("{} C is {:.3} C wide, {width:+.3} C from the sizer, past {SIZER_WIDTH_C} C", code.code_c, code.dh_c));
        }
        found.push((trip, width));
    }
    Ok(found)
}

/// Run the open-loop bench and both closed-loop sweeps at one corner and supply, and write the page
pub fn confirm(context: &Context, spec_path: &Path, report: &Path, corner_name: &str, vdd: f64) -> Result<(), String> {
    let spec: Spec = spec::load(spec_path, &context.limits)?;
    let sized = crate::flow::load_sized(context)?;
    let prediction = crate::cells::hyst_prediction(&sized)?;
    let corner = spec.corners.iter().find(|c| c.name == corner_name).ok_or_else(|| format!("the specification has no corner {corner_name}"))?;
    let netlists = restc_study::cell_netlists(&context.build)?;
    let cells: String = netlists.iter().map(|(_, text)| text.as_str()).collect::<Vec<_>>().join("\n");
    let models = measure::model_text(&ModelCorner::new(&corner.process, &corner.res))?;
    let prelude = format!("{models}.param vdd={vdd}\n{cells}\n");
    let folder = context.build.join("hyst_confirm");

    // Run the open-loop bench
    let decks = crate::cells::hyst_decks_for(&spec, &sized, &cells)?;
    println!("hyst confirm: running the open-loop bench at {corner_name}, {vdd} V");
    let open = hyst::run(&folder.join("open"), &prelude, &decks, &spec.codes_c)?;
    if open.figures.failed() {
        return Err(format!("the open-loop run failed: {:?}", open.figures.checks));
    }
    let code = &open.figures.codes[0];
    println!("hyst confirm: open loop: CODE 00 trips at {:.3} C and releases at {:.3} C", code.trip_c, code.release_c);

    // Sweep the closed loop through CODE 00's trip and release
    let mut closed = Vec::new();
    for (sweep, stage, file, open_c) in [
        (Sweep::Up, "trip", hyst::RELEASED_FILE, code.trip_c),
        (Sweep::Down, "release", hyst::TRIPPED_FILE, code.release_c),
    ] {
        let nodes_path = folder.join("open").join(stage).join(file);
        let nodes = std::fs::read_to_string(&nodes_path).map_err(|e| format!("the open-loop run wrote no {}: {e}", nodes_path.display()))?;
        let sweep_folder = folder.join(format!("closed_{}", sweep.name()));
        std::fs::create_dir_all(&sweep_folder).map_err(|e| format!("cannot create {}: {e}", sweep_folder.display()))?;
        std::fs::write(sweep_folder.join(hyst::GUESS_FILE), hyst::guesses_from(&nodes, &[])?).map_err(|e| format!("cannot write the guesses: {e}"))?;
        let deck = closed_loop_deck(wiring::MONITOR, &wiring::bandgap_instance(), sweep, open_c);
        let (title, body) = deck.split_once('\n').unwrap_or((&deck, ""));
        println!("hyst confirm: sweeping the closed loop {} towards the {}", if sweep == Sweep::Up { "up" } else { "down" }, sweep.name());
        let text = measure::run_deck(&sweep_folder, &format!("{title}\n{prelude}{body}"))?;
        let points = ((SWEEP_BEFORE_C - HOLD_SHORT_C) / SWEEP_STEP_C).round() as usize + 1;
        let result = read_closed(&text, points)?;
        println!("hyst confirm: closed loop towards the {}: held {} over {} points with {} fallbacks", sweep.name(), result.held, result.points, result.fallbacks);
        closed.push((sweep, open_c, result));
    }

    // Hold both to their bounds and write the page
    let sizer = against_sizer(&prediction, &open.figures);
    let verdicts: Vec<Result<(), String>> = closed.iter().map(|(_, _, result)| agrees(result)).collect();
    let page = page(corner_name, vdd, &prediction, &open.figures, &closed, &verdicts, &sizer);
    std::fs::write(report, page).map_err(|e| format!("cannot write {}: {e}", report.display()))?;
    println!("hyst confirm: wrote {}", report.display());
    for verdict in verdicts {
        verdict?;
    }
    sizer.map(|_| ())
}

/// The report page
fn page(
    corner: &str,
    vdd: f64,
    prediction: &Prediction,
    figures: &HystFigures,
    closed: &[(Sweep, f64, Closed)],
    verdicts: &[Result<(), String>],
    sizer: &Result<Vec<(f64, f64)>, String>,
) -> String {
    let mut page = String::from("# Closed-loop check of the hyst bench\n\n<!-- generated by puktrip hyst-confirm (make hyst-confirm); rerun it instead of editing -->\n\n");
    page.push_str(&format!(
        "This page compares the open-loop `hyst` bench on the schematic of `tsd_monitor` with `tsd_bandgap` at {corner} and {vdd} V with a second simulation and with the sizer's prediction. The second simulation sweeps the closed loop of CODE 00 up from a released point towards its trip and down from a tripped point towards its release, each point by Newton from the one before, and each state must hold to {HOLD_SHORT_C} °C short of the open-loop crossing with no point solved afresh. The sweeps stop there, because past the crossing Newton fails and ngspice's fresh solve takes minutes of gmin stepping, so the closed-loop crossings are bounded from one side only.\n\n"
    ));
    page.push_str("## Closed loop\n\n| Crossing | Open loop | Swept to | Points | Fallbacks | Verdict |\n|---|---|---|---|---|---|\n");
    for ((sweep, open_c, result), verdict) in closed.iter().zip(verdicts) {
        let end = open_c - sweep.sign() * HOLD_SHORT_C;
        let verdict = match verdict {
            Ok(()) => "held".to_string(),
            Err(why) => why.clone(),
        };
        page.push_str(&format!("| CODE 00 {} | {open_c:.3} °C | {end:.3} °C | {} | {} | {verdict} |\n", sweep.name(), result.points, result.fallbacks));
    }
    page.push_str("\n## Against the sizer\n\n| Code | Trip, bench | Trip, sizer | Width, bench | Width, sizer |\n|---|---|---|---|---|\n");
    for (index, code) in figures.codes.iter().enumerate() {
        page.push_str(&format!(
            "| {} °C | {:.3} °C | {:.3} °C | {:.3} °C | {:.3} °C |\n",
            code.code_c,
            code.trip_c,
            prediction.trip_c[index],
            code.dh_c,
            prediction.trip_c[index] - prediction.release_c[index]
        ));
    }
    page.push_str(&match sizer {
        Ok(_) => format!("\nEvery trip lies within {SIZER_TRIP_C} °C and every width within {SIZER_WIDTH_C} °C of the sizer.\n"),
        Err(why) => format!("\nThe sizer misses: {why}.\n"),
    });
    page
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::hyst::CodeFigures;

    #[test]
    fn the_sweep_ends_short_of_the_crossing() {
        let up = closed_loop_deck("tsd_monitor", "", Sweep::Up, 165.4);
        assert!(up.contains("\ndc temp 1.649e2 1.653e2 1e-1\n"), "{up}");
        assert!(up.contains("let closed_held = vecmax(abs(above - 0)) eq 0\n"));
        let down = closed_loop_deck("tsd_monitor", "", Sweep::Down, 151.1);
        assert!(down.contains("\ndc temp 1.516e2 1.512e2 -1e-1\n"), "{down}");
        assert!(down.contains("let closed_held = vecmax(abs(above - 1)) eq 0\n"));
        assert!(!up.contains("venforce"), "the closed loop is not forced");
    }

    fn output(held: &str, points: &str) -> String {
        format!("closed_held = {held}\nclosed_points = {points}\n")
    }

    #[test]
    fn closed_output_is_read_and_fallbacks_are_counted() {
        assert_eq!(read_closed(&output("1", "5"), 5).unwrap(), Closed { held: true, points: 5, fallbacks: 0 });
        assert!(!read_closed(&output("0", "5"), 5).unwrap().held);
        let noted = format!("Note: Starting dynamic gmin stepping\nNote: Transient op started\n{}", output("1", "5"));
        assert_eq!(read_closed(&noted, 5).unwrap().fallbacks, 2);
    }

    #[test]
    fn missing_short_or_garbled_closed_output_is_refused() {
        assert!(read_closed("", 5).is_err());
        assert!(read_closed(&output("x", "5"), 5).unwrap_err().contains("closed_held"));
        assert!(read_closed(&output("0.5", "5"), 5).unwrap_err().contains("neither 0 nor 1"));
        assert!(read_closed(&output("1", "4"), 5).unwrap_err().contains("4 points of 5"));
        assert!(read_closed(&format!("{}closed_held = 1\n", output("1", "5")), 5).unwrap_err().contains("2 values"));
    }

    #[test]
    fn a_sweep_that_changed_state_or_fell_back_does_not_agree() {
        assert!(agrees(&Closed { held: true, points: 5, fallbacks: 0 }).is_ok());
        assert!(agrees(&Closed { held: false, points: 5, fallbacks: 0 }).unwrap_err().contains("changed state"));
        assert!(agrees(&Closed { held: true, points: 5, fallbacks: 1 }).unwrap_err().contains("not counted"));
    }

    fn figures(trips: [f64; 3], widths: [f64; 3]) -> HystFigures {
        let codes = [165.0, 175.0, 185.0]
            .iter()
            .enumerate()
            .map(|(i, code)| CodeFigures { code_c: *code, trip_c: trips[i], release_c: trips[i] - widths[i], trip_err_c: trips[i] - code, dh_c: widths[i] })
            .collect();
        HystFigures { codes, dh_spread_c: widths[2] - widths[0], ok: 1.0, checks: vec![] }
    }

    fn prediction() -> Prediction {
        Prediction { trip_c: vec![165.0, 175.0, 185.0], release_c: vec![150.0, 160.0, 170.0], anchor_c: 167.5, step_v: 0.0268 }
    }

    #[test]
    fn sizer_bounds_fail_just_past_each_either_way() {
        assert!(against_sizer(&prediction(), &figures([166.0, 175.0, 185.0], [15.5, 15.0, 15.0])).is_ok());
        assert!(against_sizer(&prediction(), &figures([166.01, 175.0, 185.0], [15.0; 3])).unwrap_err().contains("165 C trips"));
        assert!(against_sizer(&prediction(), &figures([165.0, 173.99, 185.0], [15.0; 3])).unwrap_err().contains("175 C trips"));
        assert!(against_sizer(&prediction(), &figures([165.0, 175.0, 185.0], [15.0, 15.0, 15.51])).unwrap_err().contains("185 C is"));
        assert!(against_sizer(&prediction(), &figures([165.0, 175.0, 185.0], [14.49, 15.0, 15.0])).unwrap_err().contains("165 C is"));
        let mut short = prediction();
        short.trip_c.pop();
        assert!(against_sizer(&short, &figures([165.0, 175.0, 185.0], [15.0; 3])).unwrap_err().contains("predicts 2 codes"));
    }
}
