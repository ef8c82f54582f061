//! Sensor and ladder sizer against ngspice

use std::path::{Path, PathBuf};

use puktrip::bench;
use puktrip::cells::{ladder_cell, sensor_cell, RES_WIDTH};
use puktrip::compare::within;
use puktrip::measure::{self, printed, ModelCorner};
use puktrip::netlist::cell_spice;
use puktrip::sizer::{self, ladder, peak};
use puktrip::spec::{self, Spec};

/// Largest relative error of the slope and of a tap rise
const SLOPE_TOLERANCE: f64 = 0.10;
const RISE_TOLERANCE: f64 = 0.05;
/// Largest error of V_NTC and of a tap voltage, in V
const VOLTAGE_TOLERANCE: f64 = 5e-3;

struct Run {
    spec: Spec,
    design: ladder::LadderDesign,
    folder: PathBuf,
    text: String,
}

/// Size every cell afresh, then run the ladder bench on the schematic
fn run(tag: &str) -> Run {
    let spec = spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification");
    let folder = std::env::temp_dir().join(format!("puktrip-{tag}-{}", std::process::id()));
    let units = peak::PeakUnits::default();
    println!("measuring kit devices in {}", folder.display());
    let data = sizer::measure_peak(&folder.join("measure"), &units, spec.ib_at_c).expect("peak measurements");
    let peak_design = peak::size(&spec, &units, &data).expect("peak sizing");
    let ladder_data = sizer::measure_ladder(&folder.join("measure"), &spec, &data).expect("ladder measurements");
    let design = ladder::size(&spec, &ladder_data, &sizer::ihyst_table(&peak_design)).expect("ladder sizing");

    // Assemble the bench with the typical models and both cells
    let mut deck = String::from("* ladder bench on the schematic\n");
    deck.push_str(&measure::model_text(&ModelCorner::typical()).expect("models"));
    deck.push_str(&cell_spice(&sensor_cell(&design.sensor), &[]));
    deck.push_str(&cell_spice(&ladder_cell(&design.ladder), &[]));
    deck.push_str(&bench::ladder(&spec, spec.ihyst_a));
    println!("running the ladder bench");
    let text = measure::run_deck(&folder.join("bench"), &deck).expect("ngspice run");
    Run { spec, design, folder, text }
}

#[test]
fn sensor_and_taps_match_the_schematic() {
    let run = run("ladder");
    let mut failures = Vec::new();
    for (index, code) in run.design.codes.iter().enumerate() {
        // Compare V_NTC, its slope and the tap
        let vntc = printed(&run.text, &format!("vntc_{index}")).expect("V_NTC");
        let slope = printed(&run.text, &format!("slope_{index}")).expect("slope") * 1e-3;
        let tap = printed(&run.text, &format!("tap_{index}")).expect("tap");
        println!(
            "code {} C: V_NTC {:.4} V sized, {vntc:.4} V simulated; slope {:+.3} sized, {:+.3} mV/K simulated; tap {:.4} sized, {tap:.4} V simulated",
            code.code_c,
            code.vntc,
            code.slope * 1e3,
            slope * 1e3,
            code.tap_v
        );
        if (vntc - code.vntc).abs() > VOLTAGE_TOLERANCE {
            failures.push(format!("V_NTC at {} C is off by {:.2} mV", code.code_c, (vntc - code.vntc) * 1e3));
        }
        if let Err(error) = within(&format!("V_NTC slope at {} C", code.code_c), slope, code.slope, SLOPE_TOLERANCE) {
            failures.push(error);
        }
        if (tap - code.tap_v).abs() > VOLTAGE_TOLERANCE {
            failures.push(format!("tap of {} C is off by {:.2} mV", code.code_c, (tap - code.tap_v) * 1e3));
        }

        // Compare the rise with the bench current
        let rise = printed(&run.text, &format!("dv_{index}")).expect("tap rise");
        let sized = run.spec.ihyst_a * run.design.r4_ohm * code.factor;
        println!("code {} C: tap rise {:.3} mV sized, {:.3} mV simulated", code.code_c, sized * 1e3, rise * 1e3);
        if let Err(error) = within(&format!("tap rise at {} C", code.code_c), rise, sized, RISE_TOLERANCE) {
            failures.push(error);
        }
    }
    std::fs::remove_dir_all(&run.folder).ok();
    assert!(failures.is_empty(), "sizer against ngspice: {}", failures.join("; "));
}

/// Tap rise of CODE 00 by hand from the netlist's unit counts, against ngspice
#[test]
fn tap_rise_by_hand() {
    let run = run("ladder-hand");
    let sizing = &run.design.ladder;

    // Measure one ladder unit and one R4 unit in ngspice
    let temps = [run.spec.ib_at_c];
    let typical = ModelCorner::typical();
    let unit = measure::resistor(&run.folder.join("unit"), &typical, RES_WIDTH, sizing.unit_l_nm, &temps).expect("unit")[0].1;
    let r4_unit = measure::resistor(&run.folder.join("r4"), &typical, RES_WIDTH, sizing.r4_l_nm, &temps).expect("R4 unit")[0].1;

    // Count units in the netlist: R4, then the units from R4's top to the tap and to VBG
    let netlist = cell_spice(&ladder_cell(sizing), &[]);
    let count = |prefix: &str| netlist.lines().filter(|l| l.starts_with(prefix)).count();
    let r4 = count("XR4_") as f64 * r4_unit;
    let above = count("XRL0_") as f64 * unit;
    let total = r4 + (count("XRL0_") + count("XRL1_") + count("XRL2_") + count("XRL3_")) as f64 * unit;

    // The current into R4's top splits between R4 and the ladder above it
    let current = run.spec.ihyst_a;
    let by_hand = current * r4 * above / total;
    let simulated = printed(&run.text, "dv_0").expect("tap rise");
    println!(
        "CODE 00 tap rise: {:.0} units above the tap, R4 {:.0} ohm, R_T {:.0} ohm: {:.3} mV by hand, {:.3} mV simulated",
        above / unit,
        r4,
        total,
        by_hand * 1e3,
        simulated * 1e3
    );
    std::fs::remove_dir_all(&run.folder).ok();
    within("CODE 00 tap rise", simulated, by_hand, 0.01).expect("hand calculation");
}
