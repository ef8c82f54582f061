//! Hysteresis bench on a behavioural loop

use std::path::Path;
use std::sync::{Condvar, Mutex};

use puktrip::bench::FAILED_HIGH;
use puktrip::hyst::{self, HystFigures, Prediction};
use puktrip::spec::{self, Spec};
use puktrip::wiring;

/// Folder of the loop and its cases
const CASES: &str = "tests/cases/hyst";
/// Supply of the runs, in V, unless a test names others
const VDD: f64 = 4.5;
/// Largest error of a trip or width against the loop's setting, in C
const TOLERANCE_C: f64 = 0.1;
/// Slope of the loop's V_NTC, in V/K
const LOOP_SLOPE_V: f64 = 1.76e-3;
/// Most runs at a time
const RUNS_MAX: usize = 2;

static RUNNING: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();

/// Specification of most runs
const SPEC: &str = "specs/tsd.toml";

fn spec(path: &str) -> Spec {
    spec::load(Path::new(path), Path::new("signoff/tsd.limits.toml")).expect("specification")
}

fn case_text(name: &str) -> String {
    let path = Path::new(CASES).join(format!("{name}.spice"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

/// What a sizer would predict for the loop: every code on its trip with the specified width
fn prediction(spec: &Spec) -> Prediction {
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    Prediction {
        trip_c: spec.codes_c.clone(),
        release_c: spec.codes_c.iter().map(|code| code - spec.hysteresis_c).collect(),
        anchor_c: middle - spec.hysteresis_c / 2.0,
        step_v: spec.hysteresis_c * LOOP_SLOPE_V,
    }
}

/// Run a case through the bench of a specification, two runs at a time
fn figures_for(spec_path: &str, case: &str, bias: &str, vdd: f64) -> HystFigures {
    let spec = spec(spec_path);
    let tag = format!("{case}-{bias}-{vdd}");
    println!("hyst loop: running {case} with {bias} at {vdd} V, window {:?} C", spec.window_c());
    let decks = hyst::decks(&spec, &prediction(&spec), wiring::MONITOR, &case_text(bias), "", "", &wiring::port_probes());
    let prelude = format!(".param vdd={vdd}\n{}{}", case_text("loop"), case_text(case));
    {
        let mut running = RUNNING.lock().unwrap();
        while *running >= RUNS_MAX {
            running = FREED.wait(running).unwrap();
        }
        *running += 1;
    }
    let folder = std::env::temp_dir().join(format!("puktrip-hyst-{tag}-{}", std::process::id()));
    let result = hyst::run(&folder, &prelude, &decks, &spec.codes_c);
    *RUNNING.lock().unwrap() -= 1;
    FREED.notify_one();
    let run = result.unwrap_or_else(|e| panic!("{tag}: {e}"));
    std::fs::remove_dir_all(&folder).ok();

    // Report the run as the bench prints it
    let figures = run.figures;
    for code in &figures.codes {
        println!(
            "hyst loop: {tag}: {} C trips at {:.3} C and releases at {:.3} C, trip error {:.3} C, width {:.3} C",
            code.code_c, code.trip_c, code.release_c, code.trip_err_c, code.dh_c
        );
    }
    println!("hyst loop: {tag}: dh_spread {:.3} C, ok {}, {} checks failed", figures.dh_spread_c, figures.ok, figures.checks.len());
    for check in figures.checks.iter().take(3) {
        println!("hyst loop: {tag}: {check}");
    }
    figures
}

fn figures(case: &str, bias: &str, vdd: f64) -> HystFigures {
    figures_for(SPEC, case, bias, vdd)
}

fn near(name: &str, measured: f64, set: f64) {
    assert!((measured - set).abs() <= TOLERANCE_C, "{name}: measured {measured:.3} C against {set} C set");
}

/// Check that every figure of a run is outside its limits
fn all_failed(figures: &HystFigures) {
    assert_eq!(figures.ok, 0.0);
    for code in &figures.codes {
        assert_eq!(code.trip_err_c, FAILED_HIGH, "{} C reads a trip error", code.code_c);
        assert_eq!(code.dh_c, FAILED_HIGH, "{} C reads a width", code.code_c);
    }
    assert_eq!(figures.dh_spread_c, FAILED_HIGH);
}

fn has_check(figures: &HystFigures, words: &str) {
    assert!(figures.checks.iter().any(|c| c.contains(words)), "no check says '{words}': {:?}", figures.checks);
}

#[test]
fn loop_reads_the_trips_and_widths_set() {
    let trip_errors = [2.0, -1.0, 3.0];
    let widths = [14.5, 15.0, 15.8];
    for vdd in [3.5, 4.5, 5.5] {
        let figures = figures("monitor", "bias", vdd);
        assert!(figures.checks.is_empty(), "{:?}", figures.checks);
        for (index, code) in figures.codes.iter().enumerate() {
            near(&format!("trip error of {} C", code.code_c), code.trip_err_c, trip_errors[index]);
            near(&format!("width of {} C", code.code_c), code.dh_c, widths[index]);
            assert!((code.trip_c - code.code_c - code.trip_err_c).abs() < 1e-9);
            assert!((code.trip_c - code.release_c - code.dh_c).abs() < 1e-9);
        }
        near("dh_spread", figures.dh_spread_c, widths[2] - widths[0]);
        assert_eq!(figures.ok, 1.0);
    }
}

#[test]
fn a_force_that_does_not_reach_the_source_fails_the_run() {
    let figures = figures("en_open", "bias", VDD);
    all_failed(&figures);
    has_check(&figures, "forcing source does not reach the peaking source");
}

#[test]
fn trip_just_past_the_window_prints_the_failing_value() {
    let figures = figures("trip_past_window", "bias", VDD);
    has_check(&figures, "CODE 10 (185 C) EN low is released up to 205 C");
    let hot = &figures.codes[2];
    assert_eq!((hot.trip_c, hot.trip_err_c, hot.dh_c), (FAILED_HIGH, FAILED_HIGH, FAILED_HIGH));
    assert_eq!(figures.dh_spread_c, FAILED_HIGH);
    assert_eq!(figures.ok, 0.0);

    // Check that the other codes still read their own figures
    for code in &figures.codes[..2] {
        near("trip error", code.trip_err_c, 0.0);
        near("width", code.dh_c, 15.0);
    }
}

#[test]
fn trip_just_inside_the_window_is_found() {
    let figures = figures("trip_inside_window", "bias", VDD);
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    near("trip error of 185 C", figures.codes[2].trip_err_c, 19.9);
    near("width of 185 C", figures.codes[2].dh_c, 15.0);
    assert_eq!(figures.ok, 0.0, "a trip error of 19.9 C passed");
}

#[test]
fn release_just_past_the_window_prints_the_failing_value() {
    let figures = figures("release_past_window", "bias", VDD);
    has_check(&figures, "CODE 00 (165 C) EN high is tripped down to 130 C");
    let cold = &figures.codes[0];
    assert_eq!((cold.release_c, cold.dh_c), (FAILED_HIGH, FAILED_HIGH));
    near("trip error of 165 C", cold.trip_err_c, 0.0);
    assert_eq!(figures.dh_spread_c, FAILED_HIGH);
    assert_eq!(figures.ok, 0.0);
}

#[test]
fn release_just_inside_the_window_is_found() {
    let figures = figures("release_inside_window", "bias", VDD);
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    near("width of 165 C", figures.codes[0].dh_c, 34.9);
    near("dh_spread", figures.dh_spread_c, 15.0 - 34.9);
    assert_eq!(figures.ok, 0.0, "a width of 34.9 C passed");
}

#[test]
fn tsd_between_the_rails_fails_the_run() {
    let figures = figures("soft", "bias", VDD);
    all_failed(&figures);
    has_check(&figures, "has TSD between the logic levels");
}

#[test]
fn supply_current_off_the_rails_fails_the_run() {
    let figures = figures("supply_load", "bias", VDD);
    all_failed(&figures);
    has_check(&figures, "rail check:");
}

#[test]
fn supply_current_just_inside_the_rails_passes() {
    let figures = figures("supply_inside", "bias", VDD);
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    assert_eq!(figures.ok, 1.0);
}

#[test]
fn bandgap_not_up_fails_the_run() {
    for bias in ["bias_no_ib", "bias_stuck"] {
        let figures = figures("monitor", bias, VDD);
        all_failed(&figures);
        has_check(&figures, "the bandgap is not up");
    }
}

#[test]
fn window_follows_codes_away_from_the_defaults() {
    let figures = figures_for("tests/cases/spec/codes_130.toml", "codes_130", "bias", VDD);
    assert!(figures.checks.is_empty(), "{:?}", figures.checks);
    for code in &figures.codes {
        near(&format!("trip error of {} C", code.code_c), code.trip_err_c, 0.0);
        near(&format!("width of {} C", code.code_c), code.dh_c, 15.0);
    }
    assert_eq!(figures.ok, 1.0);
}
