//! Resistor TC study on behavioural cells

use std::path::{Path, PathBuf};
use std::sync::Mutex;

use puktrip::flow::Context;
use puktrip::iq;
use puktrip::measure::{self, printed, ModelCorner};
use puktrip::restc::{self, KitUnit, Replacement, ResistorTc};
use puktrip::restc_study;
use puktrip::spec::{self, Spec};
use puktrip::wiring;

/// The study runs two decks at a time itself, so the tests take turns
static TURN: Mutex<()> = Mutex::new(());

/// PTAT factor at 205 C against 175 C
const PTAT_205: f64 = (205.0 + 273.15) / (175.0 + 273.15);
/// Ladder units of the behavioural monitor
const LADDER_UNITS: f64 = 16.0;

fn spec() -> Spec {
    spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
}

fn case_text(path: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases").join(path)).unwrap_or_else(|e| panic!("{path}: {e}"))
}

/// Netlists of the behavioural monitor case and bandgap, as the build folder holds them
fn cells(monitor: &str) -> (String, String) {
    let monitor = [case_text("hyst/loop.spice"), case_text("restc/monitor.spice"), case_text(monitor)].concat();
    let bandgap = [case_text("bandgap/model.spice"), case_text("restc/bandgap.spice")].concat();
    (monitor, bandgap)
}

fn folder(tag: &str) -> PathBuf {
    std::env::temp_dir().join(format!("puktrip-restc-{tag}-{}", std::process::id()))
}

/// The kit unit of both behavioural cells
fn unit() -> KitUnit {
    KitUnit { model: "sky130_fd_pr__res_xhigh_po_0p69".into(), parameters: vec![("l".into(), "40".into())] }
}

/// Supply current at 205 C, held tripped with the pin at 2.7 V, by hand, in uA
///
/// Monitor: bias, peak and IB, PTAT. Bandgap: core, PTAT, the ladder's
/// current at the pin through 16 units, and the branch of 126.17 mV PTAT
/// across one unit. `unit_ohm` is a unit at 205 C.
fn iq_by_hand(bias_ua: f64, unit_ohm: f64) -> f64 {
    let pin = 1.2 + iq::TRIP_PULSE_V;
    (bias_ua + 2.5 + 1.0 + 4.0) * PTAT_205 + 1e6 * pin / (LADDER_UNITS * unit_ohm) + 1e6 * 0.12617 * PTAT_205 / unit_ohm
}

#[test]
fn plain_resistor_at_205_c_matches_the_hand_value() {
    let _turn = TURN.lock().unwrap_or_else(|e| e.into_inner());
    let run = folder("hand");
    let corner = ModelCorner::typical();

    // Check the declared coefficients by hand: tc1 = -1.47e-3 - 5e-7 x 2000
    let kit = restc::kit_tc(&run.join("kit_tc"), &corner).expect("declared TC");
    println!("restc monitor: tc1 {:e}, tc2 {:e}, tnom {} C", kit.tc.tc1, kit.tc.tc2, kit.tc.tnom_c);
    assert!((kit.tc.tc1 + 2.47e-3).abs() < 1e-9 && (kit.tc.tc2 - 2.7e-6).abs() < 1e-12 && kit.tc.tnom_c == 25.0);

    // Rewrite one unit with 1 V across and read it at 205 C
    let deck = "* hand check of one plain resistor\nVr a 0 1\nXR1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=40\n.control\noption temp=205\nop\nlet ohm = 1/abs(i(vr))\necho \"ohm205 = $&ohm\"\n.endc\n.end\n";
    let replacement = Replacement::measured(&run.join("units"), &corner, kit.tc, &[deck]).expect("unit");
    let kit_ohm = replacement.ohms[&unit()];
    let rewritten = replacement.rewrite_deck(deck).expect("rewrite");
    assert_eq!((restc::kit_instance_count(deck), restc::kit_instance_count(&rewritten), restc::plain_instance_count(&rewritten)), (1, 0, 1));
    let ohm205 = printed(&measure::run_deck(&run.join("plain"), &rewritten).expect("run"), "ohm205").expect("value");

    // 1 - 2.47e-3 x 180 + 2.7e-6 x 180^2 = 0.64288, over 1 - 2.47e-3 x 2 + 2.7e-6 x 4 = 0.9950708
    let hand = kit_ohm * 0.64288 / 0.9950708;
    println!("restc monitor: unit {kit_ohm:.1} ohm at 27 C, plain {ohm205:.1} ohm at 205 C, {hand:.1} ohm by hand");
    assert!((ohm205 / hand - 1.0).abs() < 1e-3, "{ohm205} ohm against {hand} ohm by hand");
    std::fs::remove_dir_all(&run).ok();
}

#[test]
fn study_holds_the_rows_of_behavioural_cells() {
    let _turn = TURN.lock().unwrap_or_else(|e| e.into_inner());
    let build = folder("study");
    std::fs::create_dir_all(build.join("cells")).unwrap();
    let (monitor, bandgap) = cells("restc/monitor_good.spice");
    std::fs::write(build.join("cells/tsd_monitor.spice"), &monitor).unwrap();
    std::fs::write(build.join("cells/tsd_bandgap.spice"), &bandgap).unwrap();
    std::fs::create_dir_all(build.join("size")).unwrap();
    std::fs::copy("tests/cases/bandgap/sized.toml", build.join("size/tsd.toml")).unwrap();
    let context = Context { limits: PathBuf::from("signoff/tsd.limits.toml"), build: build.clone() };
    let report = build.join("restc.md");
    let study = restc_study::restc(&context, Path::new("specs/tsd.toml"), &report, &restc_study::Selection::default()).expect("study");

    // Check the figures: 7 hyst rows at three supplies and iq, at three corners
    assert_eq!(study.figures.len(), 3 * (3 * 7 + 1));
    assert!(study.failures().is_empty());
    for figure in &study.figures {
        let name = figure.row.figure.as_str();
        if name.starts_with("hyst.trip_err") || name == "hyst.dh_spread" {
            assert!(figure.value.abs() < 0.2, "{name} = {} at {}, {} V", figure.value, figure.corner, figure.vdd);
        } else if name.starts_with("hyst.dh_") {
            assert!((figure.value - 15.0).abs() < 0.2, "{name} = {} at {}, {} V", figure.value, figure.corner, figure.vdd);
        }
    }

    // Check iq at each corner by hand from the corner's own unit and TC
    for corner in &study.corners {
        assert_eq!(corner.replacement.ohms.len(), 1);
        let ohm205 = corner.replacement.ohms[&unit()] * corner.kit.tc.factor(205.0) / corner.kit.tc.factor(restc::MATCH_TEMP_C);
        let hand = iq_by_hand(6.0, ohm205);
        let figure = study.figures.iter().find(|f| f.corner == corner.name && f.row.figure == "iq.iq_max").unwrap();
        println!("restc monitor: {}: iq_max {:.4} uA, {hand:.4} uA by hand", corner.name, figure.value);
        assert!((figure.value / hand - 1.0).abs() < 5e-3, "{}: {} uA against {hand} uA by hand", corner.name, figure.value);
    }
    let page = std::fs::read_to_string(&report).expect("page");
    assert!(page.contains("| iq | `iq.iq_max` | tt | 5.5 V | "), "{page}");
    std::fs::remove_dir_all(&build).ok();
}

#[test]
fn iq_that_holds_only_with_flat_resistors_fails_with_the_declared_tc() {
    let _turn = TURN.lock().unwrap_or_else(|e| e.into_inner());
    let run = folder("tight");
    let spec = spec();
    let corner = ModelCorner::typical();
    let (monitor, bandgap) = cells("restc/monitor_tight.spice");
    let cells = format!("{monitor}\n{bandgap}");
    let (kit, declared, _) = restc::declared_replacement(&run, &corner, &[&cells]).expect("declared TC");
    let flat = Replacement { tc: ResistorTc::flat(kit.tc.tnom_c), ohms: declared.ohms.clone() };
    let row = spec::read_row(&spec.limits, "iq").expect("iq row");
    let bench = iq::iq(&spec, wiring::MONITOR, "", &wiring::bandgap_instance(), &wiring::port_probes());
    let models = measure::model_text(&corner).expect("models");
    let unit_ohm = declared.ohms[&unit()];

    // Run both in turn and hold each to the row and to the hand figure
    for (tag, replacement, holds) in [("flat", &flat, true), ("declared", &declared, false)] {
        let deck = restc_study::assemble(&bench, spec.vdd_max, &cells, replacement, &models).expect("deck");
        let text = measure::run_deck(&run.join(tag), &deck).expect("run");
        let figures = iq::read(&text).expect("figures");
        let ohm205 = unit_ohm * replacement.tc.factor(205.0) / replacement.tc.factor(restc::MATCH_TEMP_C);
        let hand = iq_by_hand(12.74, ohm205);
        println!("restc monitor: {tag} resistors: iq_max {:.4} uA, {hand:.4} uA by hand", figures.iq_max_ua);
        assert!((figures.iq_max_ua / hand - 1.0).abs() < 5e-3, "{tag}: {} uA against {hand} uA by hand", figures.iq_max_ua);
        assert_eq!(row.holds(figures.iq_max_ua), holds, "{tag}: iq_max {} uA", figures.iq_max_ua);
    }
    std::fs::remove_dir_all(&run).ok();
}
