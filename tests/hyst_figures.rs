//! Hysteresis bench figures in ngspice

use std::path::Path;
use std::sync::{Condvar, Mutex};

use puktrip::bench::{Rails, FAILED_HIGH, RAIL_MARGIN_V, SUPPLY_MAX_A};
use puktrip::hyst::{self, HystFigures, OK_TRIP_C, OK_WIDTH_C};
use puktrip::measure::{self, printed};
use puktrip::spec::{self, Spec};

/// Most ngspice runs at a time
const RUNS_MAX: usize = 2;

static RUNNING: Mutex<usize> = Mutex::new(0);
static FREED: Condvar = Condvar::new();

fn spec() -> Spec {
    spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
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
    let folder = std::env::temp_dir().join(format!("puktrip-hyst-figures-{tag}-{}", std::process::id()));
    let result = measure::run_deck(&folder, deck);
    *RUNNING.lock().unwrap() -= 1;
    FREED.notify_one();
    let text = result.unwrap_or_else(|e| panic!("{tag}: {e}"));
    std::fs::remove_dir_all(&folder).ok();
    text
}

/// Results of the searches as the bench leaves them, one entry per code
#[derive(Clone)]
struct Results {
    trip: [f64; 3],
    release: [f64; 3],
    found_trip: [u8; 3],
    found_release: [u8; 3],
    failed: u32,
    off_rails: u32,
}

/// Every code on its trip with a width of 15 C
fn good() -> Results {
    Results {
        trip: [165.0, 175.0, 185.0],
        release: [150.0, 160.0, 170.0],
        found_trip: [1; 3],
        found_release: [1; 3],
        failed: 0,
        off_rails: 0,
    }
}

/// Print the bench's figures from given search results
fn figures_of(tag: &str, results: &Results) -> HystFigures {
    let spec = spec();
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: vec!["a".into()] };
    let mut deck = format!("* hyst figures: {tag}\nVdd vdd 0 1\nR1 vdd 0 1k\n.control\nop\nsetplot const\n{}", hyst::declarations(&spec, &rails));
    for index in 0..3 {
        deck.push_str(&format!(
            "let trip[{index}] = {}\nlet release[{index}] = {}\nlet found_trip[{index}] = {}\nlet found_release[{index}] = {}\n",
            results.trip[index], results.release[index], results.found_trip[index], results.found_release[index]
        ));
    }
    deck.push_str(&format!("let failed = {}\nlet rails_steps = {}\n", results.failed, results.off_rails));
    deck.push_str(&hyst::figures(&spec));
    deck.push_str(".endc\n.end\n");
    let text = run(tag, &deck);
    let figures = hyst::read(&text, &spec.codes_c).unwrap_or_else(|e| panic!("{tag}: {e}"));
    let errors: Vec<f64> = figures.codes.iter().map(|c| c.trip_err_c).collect();
    let widths: Vec<f64> = figures.codes.iter().map(|c| c.dh_c).collect();
    println!("hyst figures: {tag}: trip errors {errors:?}, widths {widths:?}, spread {}, ok {}", figures.dh_spread_c, figures.ok);
    figures
}

#[test]
fn good_results_pass() {
    let figures = figures_of("good", &good());
    assert_eq!(figures.ok, 1.0);
    for code in &figures.codes {
        assert_eq!((code.trip_err_c, code.dh_c), (0.0, 15.0));
    }
    assert_eq!(figures.dh_spread_c, 0.0);
}

#[test]
fn trip_error_just_past_each_limit_fails_the_sample() {
    for (offset, passes) in [(OK_TRIP_C - 0.01, true), (OK_TRIP_C + 0.01, false), (-OK_TRIP_C + 0.01, true), (-OK_TRIP_C - 0.01, false)] {
        let mut results = good();
        results.trip[1] = 175.0 + offset;
        results.release[1] = results.trip[1] - 15.0;
        let figures = figures_of(&format!("trip-error-{offset}"), &results);
        assert!((figures.codes[1].trip_err_c - offset).abs() < 1e-6);
        assert_eq!(figures.ok, if passes { 1.0 } else { 0.0 }, "trip error {offset}");
    }
}

#[test]
fn width_just_past_each_limit_fails_the_sample() {
    let (least, most) = OK_WIDTH_C;
    for (width, passes) in [(least + 0.01, true), (least - 0.01, false), (most - 0.01, true), (most + 0.01, false)] {
        let mut results = good();
        results.release[1] = 175.0 - width;
        let figures = figures_of(&format!("width-{width}"), &results);
        assert!((figures.codes[1].dh_c - width).abs() < 1e-6);
        assert_eq!(figures.ok, if passes { 1.0 } else { 0.0 }, "width {width}");
    }
}

#[test]
fn one_failing_code_fails_the_sample_first_or_last() {
    for index in [0, 2] {
        let mut results = good();
        results.trip[index] += 11.0;
        results.release[index] += 11.0;
        let figures = figures_of(&format!("failing-code-{index}"), &results);
        assert_eq!(figures.ok, 0.0, "a trip error of 11 C at code {index} passed");
    }
}

#[test]
fn spread_keeps_its_sign_in_both_orders() {
    for (widths, spread) in [([14.0, 15.0, 16.0], 2.0), ([16.0, 15.0, 14.0], -2.0)] {
        let mut results = good();
        for index in 0..3 {
            results.release[index] = results.trip[index] - widths[index];
        }
        let figures = figures_of(&format!("spread-{spread}"), &results);
        assert!((figures.dh_spread_c - spread).abs() < 1e-6, "widths {widths:?}");
    }
}

#[test]
fn search_without_a_result_fails_its_figures() {
    // Fail only the middle code's trip, which the spread does not use
    let mut results = good();
    results.found_trip[1] = 0;
    let figures = figures_of("no-trip-175", &results);
    assert_eq!((figures.codes[1].trip_err_c, figures.codes[1].dh_c), (FAILED_HIGH, FAILED_HIGH));
    assert_eq!(figures.codes[1].release_c, 160.0);
    assert_eq!(figures.dh_spread_c, 0.0);
    assert_eq!(figures.ok, 0.0);

    // Fail a release at either end of the spread
    for index in [0, 2] {
        let mut results = good();
        results.found_release[index] = 0;
        let figures = figures_of(&format!("no-release-{index}"), &results);
        assert_eq!(figures.codes[index].dh_c, FAILED_HIGH);
        assert_eq!(figures.codes[index].trip_err_c, 0.0);
        assert_eq!(figures.dh_spread_c, FAILED_HIGH);
        assert_eq!(figures.ok, 0.0);
    }
}

#[test]
fn failed_step_fails_every_figure() {
    for (failed, off_rails) in [(1, 0), (0, 1)] {
        let mut results = good();
        results.failed = failed;
        results.off_rails = off_rails;
        let figures = figures_of(&format!("failed-{failed}-{off_rails}"), &results);
        assert_eq!(figures.ok, 0.0);
        assert_eq!(figures.dh_spread_c, FAILED_HIGH);
        for code in &figures.codes {
            assert_eq!((code.trip_c, code.release_c, code.trip_err_c, code.dh_c), (FAILED_HIGH, FAILED_HIGH, FAILED_HIGH, FAILED_HIGH));
        }
        assert_eq!(figures.checks.len(), 1, "{:?}", figures.checks);
    }
}

/// Run the transient rail check on one point and return its count
fn rail_count(tag: &str, load_a: f64, node_v: f64) -> f64 {
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: vec!["n".into()] };
    let deck = format!(
        "* transient rail check: {tag}\nVdd vdd 0 5\nIload vdd 0 {load_a:e}\nVnode n 0 {node_v}\nRnode n 0 1e6\n.control\n{}tran 1e-7 1e-6\n{}setplot const\necho \"count = $&rails_point\"\n.endc\n.end\n",
        rails.setup(&["point".to_string()]),
        rails.check_end("point", "the point"),
    );
    printed(&run(tag, &deck), "count").expect("count printed")
}

#[test]
fn transient_rail_check_fires_just_past_each_bound() {
    let supply = SUPPLY_MAX_A;
    let margin = RAIL_MARGIN_V;
    let cases = [
        ("supply-inside", 0.99 * supply, 1.0, false),
        ("supply-past", 1.01 * supply, 1.0, true),
        ("supply-sinking-past", -1.01 * supply, 1.0, true),
        ("above-vdd-inside", 0.0, 5.0 + 0.9 * margin, false),
        ("above-vdd-past", 0.0, 5.0 + 1.1 * margin, true),
        ("below-ground-inside", 0.0, -0.9 * margin, false),
        ("below-ground-past", 0.0, -1.1 * margin, true),
    ];
    for (tag, load, node, fires) in cases {
        let count = rail_count(tag, load, node);
        println!("transient rail check: {tag}: count {count}");
        assert_eq!(count, if fires { 1.0 } else { 0.0 }, "{tag}");
    }
}
