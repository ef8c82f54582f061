//! Comparator and tap selector bench figures on behavioural cells

use std::path::{Path, PathBuf};
use std::process::Command;

use puktrip::cells::{COMP_PORTS, TAPSEL_PORTS};
use puktrip::circuit::Cell;
use puktrip::comp_bench;
use puktrip::measure::{model_text, printed_all, ModelCorner};
use puktrip::spec::{self, Spec};
use puktrip::tapsel_bench;

fn spec() -> Spec {
    spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
}

/// Run a deck and return all it printed, errors included
///
/// A bench that meets a broken cell may print measure errors; the figures
/// it prints then must still fail their rows, which is what these tests read.
fn run(tag: &str, deck: &str) -> String {
    let folder: PathBuf = std::env::temp_dir().join(format!("puktrip-comp-figures-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join(".spiceinit"), "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n").unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new("ngspice")
        .arg("-b")
        .arg("deck.sp")
        .current_dir(&folder)
        .env("SPICE_USERINIT_DIR", &folder)
        .output()
        .expect("ngspice runs");
    let mut text = String::from_utf8_lossy(&output.stdout).to_string();
    text.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::remove_dir_all(&folder).ok();
    text
}

/// A behavioural case with its defaults replaced
fn case(file: &str, values: &[(&str, &str)]) -> String {
    let mut text = std::fs::read_to_string(Path::new("tests/cases").join(file)).expect("case file");
    for (name, value) in values {
        let default = text.lines().find(|l| l.starts_with(".subckt")).unwrap().split_whitespace().find(|w| w.starts_with(&format!("{name}="))).unwrap_or_else(|| panic!("{file} has no parameter {name}")).to_string();
        text = text.replacen(&default, &format!("{name}={value}"), 1);
    }
    text
}

/// The comp bench up to its output levels, on a cell netlist, at tt, 27 C and 4.5 V
fn comp_deck(netlist: &str) -> String {
    let cell = Cell::new("tsd_comp", &COMP_PORTS);
    let bench = comp_bench::comp(&spec(), &cell, 126_110.0);
    let end = bench.find("echo \"level_mv = $&level\"\n").expect("levels printed") + "echo \"level_mv = $&level\"\n".len();
    let body: String = bench[..end].lines().filter(|l| !l.starts_with(".nodeset")).map(|l| format!("{l}\n")).collect();
    let (title, rest) = body.split_once('\n').unwrap();
    let models = model_text(&ModelCorner::typical()).expect("models");
    format!("{title}\n.param vdd=4.5\n.temp 27\n{models}{netlist}{rest}.endc\n.end\n")
}

/// Every value of a figure, which must be printed
fn figure(text: &str, name: &str) -> Vec<f64> {
    printed_all(text, name).unwrap_or_else(|e| panic!("{e}\n{text}"))
}

#[test]
fn offset_just_past_the_limit_reads_past_it_at_every_common_mode() {
    for offset in [0.51e-3, -0.51e-3] {
        let netlist = case("comp/comp.spice", &[("offset", &format!("{offset:e}"))]);
        let text = run(&format!("offset{}", offset > 0.0), &comp_deck(&netlist));
        let values = figure(&text, "offset_mv");
        println!("offset set to {:.3} mV: offset_mv {values:?}", offset * 1e3);
        assert_eq!(values.len(), 3);
        for value in values {
            assert!((value - offset * 1e3).abs() < 0.005, "read {value} mV for {} mV", offset * 1e3);
        }
    }
}

#[test]
fn decision_picks_the_slower_edge_in_either_order() {
    // List fall and rise delays in us, each order and just past the 10 us limit
    let cases = [(6.0, 3.0), (3.0, 6.0), (10.1, 3.0), (3.0, 10.1)];
    for (fall, rise) in cases {
        let (short, long, join) = if fall < rise { (fall, rise, "0") } else { (rise, fall, "1") };
        let netlist = case(
            "comp/comp.spice",
            &[("short", &format!("{short}u")), ("long", &format!("{long}u")), ("join", join)],
        );
        let text = run(&format!("decision{fall}-{rise}"), &comp_deck(&netlist));
        let worst = figure(&text, "decision_us")[0];
        let falling = figure(&text, "decision_fall_us")[0];
        let rising = figure(&text, "decision_rise_us")[0];
        println!("fall {fall} us, rise {rise} us set: decision_fall_us {falling:.3}, decision_rise_us {rising:.3}, decision_us {worst:.3}");
        assert!((falling - fall).abs() < 0.05 && (rising - rise).abs() < 0.05, "{falling} {rising}");
        assert!((worst - fall.max(rise)).abs() < 0.05, "decision_us {worst} for {fall} and {rise}");
    }
}

#[test]
fn levels_pick_the_worst_output_in_either_order() {
    // Set each output's drop in V, the greater one on TSD high, then on EN low
    let cases = [
        ([("tsd_high", "0.12"), ("en_low", "0.05")], 120.0),
        ([("tsd_high", "0.05"), ("en_low", "0.12")], 120.0),
        ([("tsd_high", "0.101"), ("en_low", "0")], 101.0),
    ];
    for (index, (values, expected)) in cases.iter().enumerate() {
        let netlist = case("comp/comp.spice", values);
        let text = run(&format!("levels{index}"), &comp_deck(&netlist));
        let level = figure(&text, "level_mv")[0];
        println!("{values:?}: level_mv {level:.3}");
        assert!((level - expected).abs() < 1.0, "level_mv {level} against {expected}; 1 Mohm loads to half the supply draw little");
    }
}

#[test]
fn a_comparator_that_never_decides_fails_every_figure() {
    let text = run("stuck", &comp_deck(&case("comp/stuck.spice", &[])));
    let offsets = figure(&text, "offset_mv");
    println!("stuck TSD: offset_mv {offsets:?}");
    assert!(offsets.iter().all(|v| v.abs() >= 1e9), "{offsets:?}");
    let decision = figure(&text, "decision_us")[0];
    println!("stuck TSD: decision_us {decision:e}");
    assert!(decision >= 1e9);
    assert!(figure(&text, "level_mv")[0] > 1000.0, "a stuck TSD has the wrong level when released");
}

#[test]
fn the_sample_bench_fails_a_comparator_that_never_decides() {
    let cell = Cell::new("tsd_comp", &COMP_PORTS);
    let bench = comp_bench::offset_samples(&spec(), &cell, 126_110.0);
    let (title, rest) = bench.split_once('\n').unwrap();
    let models = model_text(&ModelCorner::typical()).expect("models");
    let netlist = case("comp/stuck.spice", &[]);
    let body: String = rest.lines().filter(|l| !l.starts_with(".nodeset")).map(|l| format!("{l}\n")).collect();
    let text = run("samples-stuck", &format!("{title}\n.param vdd=4.5\n.temp 27\n{models}{netlist}{body}"));
    let offsets = figure(&text, "offset_mv");
    println!("stuck TSD in compmc: offset_mv {offsets:?}");
    assert!(offsets.len() == 1 && offsets[0].abs() >= 1e9, "{offsets:?}");
    let good = run("samples-good", &format!("{title}\n.param vdd=4.5\n.temp 27\n{models}{}{body}", case("comp/comp.spice", &[("offset", "0.3e-3")])));
    let offset = figure(&good, "offset_mv");
    println!("offset of 0.3 mV in compmc: offset_mv {offset:?}");
    assert!(offset.len() == 1 && (offset[0] - 0.3).abs() < 0.005, "{offset:?}");
}

/// The tapsel bench on a cell netlist at ff, 205 C and 5.5 V, with the ladder's netlist
fn tapsel_deck(netlist: &str) -> String {
    let cell = Cell::new("tsd_tapsel", &TAPSEL_PORTS);
    let bench = tapsel_bench::tapsel(&spec(), &cell);
    let (title, rest) = bench.split_once('\n').unwrap();
    let models = model_text(&ModelCorner::new("ff", "low")).expect("models");
    let ladder = std::fs::read_to_string("cells/tsd_ladder.spice").expect("ladder netlist");
    format!("{title}\n.param vdd=5.5\n.temp 205\n{models}{ladder}{netlist}{rest}")
}

#[test]
fn tap_error_just_past_the_limit_reads_past_it_at_every_code() {
    for error in [0.21e-3, -0.21e-3] {
        let netlist = case("tapsel/tapsel.spice", &[("error", &format!("{error:e}"))]);
        let text = run(&format!("tap{}", error > 0.0), &tapsel_deck(&netlist));
        let values = figure(&text, "tap_err_mv");
        println!("error set to {:.3} mV: tap_err_mv {values:?}", error * 1e3);
        assert_eq!(values.len(), 4);
        assert!(values.iter().all(|v| (v - error * 1e3).abs() < 1e-3), "{values:?}");
    }
}

#[test]
fn a_selector_on_the_wrong_tap_fails_its_codes() {
    // Swap TAP0 and TAP1 in the behavioural selector
    let netlist = case("tapsel/tapsel.spice", &[]).replace("v(TAP1) : v(TAP0)", "v(TAP0) : v(TAP1)");
    let text = run("swapped", &tapsel_deck(&netlist));
    let values = figure(&text, "tap_err_mv");
    println!("CODE 00 and 01 swapped: tap_err_mv {values:?}");
    assert!(values[0] < -10.0 && values[1] > 10.0 && values[2].abs() < 1e-3, "{values:?}");
}

#[test]
fn a_missing_figure_fails_the_reader() {
    let text = run("garbled", "* no figures\n.control\necho \"offset_mv = x\"\n.endc\n.end\n");
    assert!(printed_all(&text, "offset_mv").is_err());
    assert!(printed_all(&text, "decision_us").is_err());
}
