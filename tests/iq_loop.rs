//! Quiescent current bench on behavioural cells

use std::path::Path;
use std::sync::{Condvar, Mutex};

use puktrip::bench::FAILED_HIGH;
use puktrip::iq::{self, IqFigures, Reading};
use puktrip::measure;
use puktrip::spec::{self, RowLimits, Spec};
use puktrip::wiring;

/// Supply of the row, in V
const VDD: f64 = 5.5;
/// Most ngspice runs at a time
const RUNS_MAX: usize = 2;

static RUNNING: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();

fn spec() -> Spec {
    spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
}

fn limit() -> RowLimits {
    spec::read_row(Path::new("signoff/tsd.limits.toml"), "iq").expect("iq row")
}

fn case_text(path: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases").join(path)).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// The generated bench with the behavioural models, a monitor case and a bandgap case
fn deck(monitor: &str, bandgap: &str) -> String {
    let spec = spec();
    let bench = iq::iq(&spec, wiring::MONITOR, "", &wiring::bandgap_instance(), &wiring::port_probes());
    let (title, body) = bench.split_once('\n').expect("title line");
    let models = [case_text("hyst/loop.spice"), case_text("iq/monitor_model.spice"), case_text("bandgap/model.spice")].concat();
    format!("{title}\n.param vdd={VDD}\n{models}{}{}{body}", case_text(monitor), case_text(bandgap))
}

/// Run a deck in a folder of its own, two at a time
fn run(tag: &str, deck: &str) -> String {
    {
        let mut running = RUNNING.lock().unwrap();
        while *running >= RUNS_MAX {
            running = FREED.wait(running).unwrap();
        }
        *running += 1;
    }
    let folder = std::env::temp_dir().join(format!("puktrip-iq-{tag}-{}", std::process::id()));
    let result = measure::run_deck(&folder, deck);
    *RUNNING.lock().unwrap() -= 1;
    FREED.notify_one();
    let text = result.unwrap_or_else(|e| panic!("{tag}: {e}"));
    std::fs::remove_dir_all(&folder).ok();
    text
}

/// Run a monitor case with a bandgap case and read its figures
fn figures(monitor: &str, bandgap: &str) -> IqFigures {
    let tag = format!("{}-{}", monitor.replace('/', "_"), bandgap.replace('/', "_"));
    println!("iq loop: running {monitor} with {bandgap} at {VDD} V");
    let text = run(&tag, &deck(monitor, bandgap));
    let figures = iq::read(&text).unwrap_or_else(|e| panic!("{tag}: {e}"));
    match figures.worst() {
        Some(worst) => println!(
            "iq loop: {tag}: iq_max {} uA, worst at {} C after the {} pulse, {:?}: monitor {} uA, bandgap {} uA, ladder {} uA, IB {} uA; {} points, {} checks failed",
            figures.iq_max_ua,
            worst.temp_c,
            if worst.pulse_tripped { "tripped" } else { "released" },
            worst.reading,
            worst.monitor_ua,
            worst.bandgap_ua,
            worst.ladder_ua,
            worst.ib_ua,
            figures.points.len(),
            figures.checks.len()
        ),
        None => println!("iq loop: {tag}: iq_max {} uA, no points, {} checks failed", figures.iq_max_ua, figures.checks.len()),
    }
    for check in figures.checks.iter().take(3) {
        println!("iq loop: {tag}: {check}");
    }
    figures
}

fn has_check(figures: &IqFigures, words: &str) {
    assert!(figures.checks.iter().any(|c| c.contains(words)), "no check says '{words}': {:?}", figures.checks);
}

/// Supply current of the behavioural cells by hand, in uA
///
/// Monitor: bias, peak while tripped and IB, all PTAT from 175 C. Bandgap:
/// core, PTAT, and the ladder's current at the VBG pin, 2 Mohm from the pin.
/// `power` raises the bias current's ratio to its 175 C value to that power.
fn by_hand(temp_c: f64, bias_ua: f64, power: f64, tripped: bool, pin_v: f64) -> f64 {
    let ptat = (temp_c + 273.15) / 448.15;
    let peak = if tripped { 2.5 } else { 0.0 };
    bias_ua * ptat.powf(power) + (peak + 1.0) * ptat + 4.0 * ptat + pin_v / 2.0
}

#[test]
fn good_cells_read_the_hand_figure() {
    let figures = figures("iq/monitor.spice", "bandgap/good.spice");
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    assert!(!figures.failed(limit().max.unwrap()));

    // Check the worst point and a few others against the hand figure
    let worst = figures.worst().unwrap();
    assert_eq!((worst.temp_c, worst.pulse_tripped, worst.reading), (205.0, true, Reading::Held));
    let hand = by_hand(205.0, 6.0, 1.0, true, 1.2 + iq::TRIP_PULSE_V);
    assert!((figures.iq_max_ua / hand - 1.0).abs() < 2e-3, "iq_max {} uA against {hand:.4} uA by hand", figures.iq_max_ua);
    for point in &figures.points {
        let pin = match (point.reading, point.pulse_tripped) {
            (Reading::End, _) => 1.2,
            (Reading::Held, true) => 1.2 + iq::TRIP_PULSE_V,
            (Reading::Held, false) => 1.2 - puktrip::hyst::SET_PULSE_V,
        };
        let tripped = point.tsd_v > 0.5 * VDD;
        let hand = by_hand(point.temp_c, 6.0, 1.0, tripped, pin);
        assert!((point.supply_ua / hand - 1.0).abs() < 2e-3, "{point:?}: {hand:.4} uA by hand");
        assert!((point.ladder_ua - pin / 2.0).abs() < 2e-3, "{point:?}");
        assert!((point.ib_ua - (point.temp_c + 273.15) / 448.15).abs() < 2e-3, "{point:?}");
    }

    // Check that the end readings hold released cold and tripped hot
    let end = |temp: f64, tripped: bool| {
        figures.points.iter().find(|p| p.temp_c == temp && p.pulse_tripped == tripped && p.reading == Reading::End).unwrap().tsd_v
    };
    assert!(end(-40.0, true) < 0.1 * VDD, "the tripped state holds at -40 C");
    assert!(end(205.0, false) > 0.9 * VDD, "the released state holds at 205 C");
    assert!(end(160.0, true) > 0.9 * VDD && end(160.0, false) < 0.1 * VDD, "both states hold inside the band");
}

#[test]
fn worst_at_the_coldest_point_is_picked() {
    let figures = figures("iq/cold_worst.spice", "bandgap/good.spice");
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    let worst = figures.worst().unwrap();
    assert_eq!((worst.temp_c, worst.pulse_tripped, worst.reading), (-40.0, true, Reading::Held));
    let hand = by_hand(-40.0, 2.0, -3.0, true, 1.2 + iq::TRIP_PULSE_V);
    assert!((figures.iq_max_ua / hand - 1.0).abs() < 2e-3, "iq_max {} uA against {hand:.4} uA by hand", figures.iq_max_ua);
    let hot = by_hand(205.0, 2.0, -3.0, true, 1.2 + iq::TRIP_PULSE_V);
    assert!(hot < hand - 5.0, "the hot end is not the lesser: {hot} uA");
}

#[test]
fn supply_just_inside_the_limit_passes_and_just_past_fails() {
    let max = limit().max.unwrap();
    for (case, passes) in [("iq/inside.spice", true), ("iq/past.spice", false)] {
        let figures = figures(case, "bandgap/good.spice");
        assert!(figures.checks.is_empty(), "{:?}", figures.checks);
        assert!((figures.iq_max_ua - max).abs() < 0.1, "{case}: iq_max {} uA is not within 0.1 uA of the limit", figures.iq_max_ua);
        assert_eq!(figures.failed(max), !passes, "{case}: iq_max {} uA", figures.iq_max_ua);
    }
}

#[test]
fn state_that_the_pulse_cannot_set_fails_the_run() {
    let figures = figures("iq/weak_pulse.spice", "bandgap/good.spice");
    assert_eq!(figures.iq_max_ua, FAILED_HIGH);
    has_check(&figures, "did not reach the tripped state");
}

#[test]
fn bandgap_that_never_starts_fails_the_run() {
    let figures = figures("iq/monitor.spice", "bandgap/dead.spice");
    assert_eq!(figures.iq_max_ua, FAILED_HIGH);
    has_check(&figures, "the bandgap is not up");
}

#[test]
fn supply_current_off_the_rails_fails_the_run() {
    let figures = figures("iq/supply_load.spice", "bandgap/good.spice");
    assert_eq!(figures.iq_max_ua, FAILED_HIGH);
    has_check(&figures, "rail check:");
}

#[test]
fn monitor_stuck_tripped_fails_the_run() {
    let figures = figures("iq/stuck_tripped.spice", "bandgap/good.spice");
    assert_eq!(figures.iq_max_ua, FAILED_HIGH);
    has_check(&figures, "did not reach the released state");
}
