//! Start-up bench on behavioural cells

use std::path::Path;
use std::sync::{Condvar, Mutex, OnceLock};

use puktrip::hyst::{self, HystFigures};
use puktrip::measure;
use puktrip::spec::{self, Spec};
use puktrip::startup::{self, FigureRow, StartupFigures};
use puktrip::wiring;

/// Supply of the start-up rows, the least of the specification, in V
const VDD: f64 = 3.5;
/// Largest distance of the band's middle from the loop's setting, in C
const TOLERANCE_C: f64 = 0.2;
/// Middle of CODE 01's band as the loop sets it: trip 175 C, width 15 C
const BAND_SET_C: f64 = 167.5;
/// Most ngspice runs at a time
const RUNS_MAX: usize = 2;

static RUNNING: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();
static BAND: OnceLock<f64> = OnceLock::new();

fn spec() -> Spec {
    spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
}

fn case_text(path: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases").join(path)).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// Behavioural models and the cases of a monitor and a bandgap
fn cells(monitor: &str, bandgap: &str) -> String {
    [case_text("startup/loop.spice"), case_text("bandgap/model.spice"), case_text(monitor), case_text(bandgap)].concat()
}

/// Put the supply and the cells after a generated bench's title
fn with_cells(bench: &str, cells: &str) -> String {
    let (title, body) = bench.split_once('\n').expect("title line");
    format!("{title}\n.param vdd={VDD}\n{cells}{body}")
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
    let folder = std::env::temp_dir().join(format!("puktrip-startup-{tag}-{}", std::process::id()));
    let result = measure::run_deck(&folder, deck);
    *RUNNING.lock().unwrap() -= 1;
    FREED.notify_one();
    let text = result.unwrap_or_else(|e| panic!("{tag}: {e}"));
    std::fs::remove_dir_all(&folder).ok();
    text
}

fn tag_of(monitor: &str, bandgap: &str) -> String {
    format!("{}-{}", monitor.replace(['/', '.'], "_"), bandgap.replace(['/', '.'], "_"))
}

/// The hyst bench on the hysteresis loop of the same trips and widths, with the good bandgap, at the start-up supply
///
/// The start-up loop holds no inner EN for the bench to force, so the band
/// comes from tests/cases/hyst/loop.spice, whose sensor, reference and step
/// it shares.
fn hyst_of(monitor: &str) -> HystFigures {
    let spec = spec();
    let prediction = hyst::Prediction {
        trip_c: spec.codes_c.clone(),
        release_c: spec.codes_c.iter().map(|code| code - spec.hysteresis_c).collect(),
        anchor_c: BAND_SET_C,
        step_v: spec.hysteresis_c * 1.76e-3,
    };
    let decks = hyst::decks(&spec, &prediction, wiring::MONITOR, &wiring::bandgap_instance(), "", "", &wiring::port_probes());
    let tag = format!("hyst-{}", tag_of(monitor, "bandgap/good.spice"));
    println!("startup loop: running the hyst bench on {monitor} at {VDD} V");
    let prelude = format!(".param vdd={VDD}\n{}{}{}{}", case_text("hyst/loop.spice"), case_text("bandgap/model.spice"), case_text(monitor), case_text("bandgap/good.spice"));
    let folder = std::env::temp_dir().join(format!("puktrip-startup-{tag}-{}", std::process::id()));
    let figures = hyst::run(&folder, &prelude, &decks, &spec.codes_c).unwrap_or_else(|e| panic!("{tag}: {e}")).figures;
    std::fs::remove_dir_all(&folder).ok();
    println!(
        "startup loop: {tag}: CODE 01 trips at {:.3} C and releases at {:.3} C, ok {}, {} checks failed",
        figures.codes[1].trip_c,
        figures.codes[1].release_c,
        figures.ok,
        figures.checks.len()
    );
    for check in figures.checks.iter().take(3) {
        println!("startup loop: {tag}: {check}");
    }
    figures
}

/// Middle of CODE 01's band, from the hyst bench on the good loop
fn band() -> f64 {
    *BAND.get_or_init(|| {
        let band = startup::band_middle(&hyst_of("hyst/plain.spice")).expect("band of the good loop");
        println!("startup loop: middle of CODE 01's band {band:.3} C");
        band
    })
}

/// Run the startup bench on a monitor case and a bandgap case, and read its figures
fn figures(monitor: &str, bandgap: &str) -> (StartupFigures, Vec<FigureRow>, Vec<String>) {
    let spec = spec();
    let band_c = band();
    let bench = startup::startup(&spec, wiring::MONITOR, "", &wiring::bandgap_instance(), &wiring::port_probes(), band_c);
    let rows = startup::rows(&spec, band_c);
    let tag = tag_of(monitor, bandgap);
    println!("startup loop: running {monitor} with {bandgap} at {VDD} V");
    let text = run(&tag, &with_cells(&bench, &cells(monitor, bandgap)));
    let figures = startup::read(&text, &rows).unwrap_or_else(|e| panic!("{tag}: {e}"));
    for line in text.lines().filter(|l| l.starts_with("startup run:")) {
        println!("startup loop: {tag}: {line}");
    }
    let failures = figures.failures(&rows);
    println!("startup loop: {tag}: {} figures, failing: {failures:?}", figures.values.len());
    (figures, rows, failures)
}

fn fails(failures: &[String], figure: &str) {
    assert!(failures.iter().any(|f| f.starts_with(&format!("{figure} = "))), "{figure} does not fail: {failures:?}");
}

#[test]
fn band_middle_comes_from_the_hyst_bench() {
    let band = band();
    assert!((band - BAND_SET_C).abs() <= TOLERANCE_C, "middle of the band {band} C against {BAND_SET_C} C set");
}

#[test]
fn good_cells_come_up_in_the_stated_states() {
    let (figures, rows, failures) = figures("startup/monitor.spice", "bandgap/good.spice");
    assert!(failures.is_empty(), "{failures:?}");
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    assert_eq!(figures.values.len(), rows.len());
    for (name, value) in &figures.values {
        println!("startup loop: {name} = {value}");
    }

    // Check the hold time by hand: IB passes 0.3 uA and VDD 2.8 V at 8 us, then 20 us x ln 2
    for tag in ["m40", "27", "vbglow"] {
        let hold = figures.value(&format!("hold_us_{tag}")).unwrap();
        assert!((hold - (8.0 + 20.0 * 2f64.ln() - 10.0)).abs() < 1.0, "hold_us_{tag} = {hold}");

        // Check VBG's move after the fall by hand: the core starts at 1.5 V of the ramp, 4.29 us, and settles with 2 us
        let fall_us = startup::RAMP_S * 1e6 + hold;
        let hand = 1200.0 * (-(fall_us - 1.5 / 3.5 * 10.0) / 2.0).exp();
        let settle = figures.value(&format!("vbg_settle_mv_{tag}")).unwrap();
        println!("startup loop: vbg_settle_mv_{tag} {settle:.4} mV, {hand:.4} mV by hand");
        assert!((settle / hand - 1.0).abs() < 0.1, "vbg_settle_mv_{tag} = {settle} against {hand} by hand");
    }
}

#[test]
fn hold_that_does_nothing_fails_with_vbg_held_low() {
    let (_, _, failures) = figures("startup/no_hold.spice", "bandgap/good.spice");
    fails(&failures, "tsd_hold_vbglow");
    fails(&failures, "hold_us_vbglow");
    fails(&failures, "tsd_end_band");
}

#[test]
fn hold_that_watches_vbg_fails_with_vbg_held_low() {
    let (_, _, failures) = figures("startup/watch_vbg.spice", "bandgap/good.spice");
    fails(&failures, "tsd_decided_vbglow");
    assert!(failures.iter().all(|f| f.contains("_vbglow = ")), "only the VBG-low run may fail: {failures:?}");
}

#[test]
fn hold_without_its_delay_fails() {
    let (_, _, failures) = figures("startup/no_delay.spice", "bandgap/good.spice");
    fails(&failures, "tsd_hold_m40");
    fails(&failures, "hold_us_m40");
    fails(&failures, "tsd_end_band");
}

#[test]
fn bandgap_slower_than_the_hold_fails() {
    let (figures, _, failures) = figures("startup/monitor.spice", "bandgap/slow.spice");
    for tag in ["m40", "27", "vbglow"] {
        fails(&failures, &format!("vbg_settle_mv_{tag}"));
    }
    assert!(figures.value("vbg_m40").unwrap() > 1.15, "VBG is not up at the end");
}

#[test]
fn bandgap_that_never_starts_fails() {
    let (_, _, failures) = figures("startup/monitor.spice", "bandgap/dead.spice");
    for tag in ["m40", "27", "200", "band", "vbglow"] {
        fails(&failures, &format!("vbg_{tag}"));
    }
    fails(&failures, "tsd_end_m40");
}

#[test]
fn supply_current_off_the_rails_fails_every_figure() {
    let (figures, rows, failures) = figures("startup/supply_load.spice", "bandgap/good.spice");
    assert_eq!(failures.len(), rows.len(), "{failures:?}");
    assert!(figures.checks.iter().all(|c| c.starts_with("rail check:")) && figures.checks.len() == 5, "{:?}", figures.checks);
}

#[test]
fn hold_just_inside_the_longest_passes_and_just_past_fails() {
    let (inside, _, failures) = figures("startup/hold_inside.spice", "bandgap/good.spice");
    assert!(failures.is_empty(), "{failures:?}");
    let (past, _, past_failures) = figures("startup/hold_past.spice", "bandgap/good.spice");
    for tag in ["m40", "27", "vbglow"] {
        let (short, long) = (inside.value(&format!("hold_us_{tag}")).unwrap(), past.value(&format!("hold_us_{tag}")).unwrap());
        println!("startup loop: hold_us_{tag} {short:.3} us inside, {long:.3} us past");
        assert!(short > 49.0 && short <= 50.0 && long > 50.0 && long < 51.0, "hold_us_{tag}: {short} and {long}");
        fails(&past_failures, &format!("hold_us_{tag}"));
    }
}
