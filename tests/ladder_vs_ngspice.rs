//! Sensor and ladder sizer against ngspice

use std::path::{Path, PathBuf};

mod common;
use common::Measured;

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
/// Largest error of the IB pin voltage, in V
const PIN_TOLERANCE: f64 = 0.05;
/// Case far from the project's specification
const FAR_CASE: &str = "tests/cases/spec/far_from_shipped.toml";
/// Largest relative error of a tap rise for that case
const FAR_RISE_TOLERANCE: f64 = 0.01;
/// Largest relative error of the cascoded copy of IB for the peaking source
const PEAK_COPY_TOLERANCE: f64 = 0.01;
/// Largest relative error of the copy for the comparator
///
/// Its NMOS sink has no cascode, for headroom, and runs about 2.5 % high at
/// the IB pin's voltage; the comparator's tail sets only its speed.
const COMPARATOR_COPY_TOLERANCE: f64 = 0.05;
/// Largest relative error of a trip shift at a resistor corner
const SHIFT_TOLERANCE: f64 = 0.25;

struct Run {
    spec: Spec,
    design: ladder::LadderDesign,
    folder: PathBuf,
    text: String,
}

/// Size every cell of the project's specification once, with a run folder of this test's own
fn sized(tag: &str) -> (Spec, ladder::LadderDesign, PathBuf) {
    sized_from("specs/tsd.toml", tag)
}

/// Size every cell of a specification once per test binary, with a run folder of this test's own
fn sized_from(path: &str, tag: &str) -> (Spec, ladder::LadderDesign, PathBuf) {
    static MEASURED: Measured<(Spec, ladder::LadderDesign)> = Measured::new();
    let (spec, design) = MEASURED.get(path, || {
        let spec = spec::load(Path::new(path), Path::new("signoff/tsd.limits.toml"))?;
        let stem = Path::new(path).file_stem().ok_or("no file name")?.to_string_lossy().to_string();
        let folder = std::env::temp_dir().join(format!("puktrip-measure-{stem}-{}", std::process::id()));
        let units = peak::PeakUnits::default();
        println!("measuring kit devices for {path} in {}", folder.display());
        let data = sizer::measure_peak(&folder, &units, &spec).map_err(|e| format!("peak measurements: {e}"))?;
        let peak_design = peak::size(&spec, &units, &data).map_err(|e| format!("peak sizing: {e}"))?;
        let ladder_data = sizer::measure_ladder(&folder, &spec, &data).map_err(|e| format!("ladder measurements: {e}"))?;
        let design = ladder::size(&spec, &ladder_data, &sizer::ihyst_table(&peak_design)).map_err(|e| format!("ladder sizing: {e}"))?;
        std::fs::remove_dir_all(&folder).ok();
        Ok((spec, design))
    });
    let folder = std::env::temp_dir().join(format!("puktrip-{tag}-{}", std::process::id()));
    (spec, design, folder)
}

/// Size every cell afresh, then run the ladder bench on the schematic
fn run(tag: &str) -> Run {
    run_from("specs/tsd.toml", tag)
}

/// Size every cell of a specification afresh, then run the ladder bench on the schematic
fn run_from(path: &str, tag: &str) -> Run {
    let (spec, design, folder) = sized_from(path, tag);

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
    let failures = compare(&run, RISE_TOLERANCE);
    std::fs::remove_dir_all(&run.folder).ok();
    assert!(failures.is_empty(), "sizer against ngspice: {}", failures.join("; "));
}

/// Far from the project's specification, the ladder bench's tap rises match the sizer within 1 %
#[test]
fn far_case_taps_match_the_schematic() {
    let run = run_from(FAR_CASE, "ladder-far");
    println!("{FAR_CASE}: ladder bench at {} V, R4 {:.2} kohm", bench::typical_vdd(&run.spec), run.design.r4_ohm / 1e3);
    let failures = compare(&run, FAR_RISE_TOLERANCE);
    std::fs::remove_dir_all(&run.folder).ok();
    assert!(failures.is_empty(), "sizer against ngspice for {FAR_CASE}: {}", failures.join("; "));
}

/// Compare V_NTC, its slope, the taps and the tap rises with the bench, listing each miss
fn compare(run: &Run, rise_tolerance: f64) -> Vec<String> {
    let mut failures = Vec::new();

    // Compare the copies of IB for the peaking source and the comparator
    for (name, tolerance) in [("ibp_ratio", PEAK_COPY_TOLERANCE), ("ibc_ratio", COMPARATOR_COPY_TOLERANCE)] {
        let ratio = printed(&run.text, name).expect("IB copy");
        println!("{name}: {ratio:.4} of IB at {} C", run.spec.ib_at_c);
        if let Err(error) = within(name, ratio, 1.0, tolerance) {
            failures.push(error);
        }
    }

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
        match within(&format!("tap rise at {} C", code.code_c), rise, sized, rise_tolerance) {
            Ok(error) => println!("code {} C: tap rise {:+.2} % off the sizer", code.code_c, 100.0 * error),
            Err(error) => failures.push(error),
        }
    }
    failures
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

/// IB pin of the generated tsd_sensor netlist at the headroom corner, against the sizer
#[test]
fn ib_pin_matches_the_netlist() {
    let (spec, design, folder) = sized("ib-pin");
    let chosen = &design.sensor_choice.chosen;

    // Draw the PTAT IB out of the whole cell, cold, slow and at the least supply
    let corner = ModelCorner::new(ladder::PIN_PROCESS, "typical");
    let mut deck = String::from("* tsd_sensor IB pin\n");
    deck.push_str(&measure::model_text(&corner).expect("models"));
    deck.push_str(&cell_spice(&sensor_cell(&design.sensor), &[]));
    deck.push_str(&format!(
        "Vdd vdd 0 {vdd}\nVsense ib drawn 0\nBib drawn 0 I = {ib:e}*(temper+273.15)/{kelvin:.2}\nXsensor vdd 0 ib vntc ibp ibc tsd_sensor\nVibp ibp 0 0\nEibc ibhold 0 ib 0 1\nVibc ibhold ibc 0\n",
        vdd = spec.vdd_min,
        ib = spec.ib_a,
        kelvin = spec.ib_at_c + 273.15
    ));
    deck.push_str(&format!(
        ".control\noption temp={}\nop\nlet pin = v(ib)\nlet ib_ua = i(vsense)*1e6\nprint pin\nprint ib_ua\n.endc\n.end\n",
        ladder::PIN_TEMP_C
    ));
    println!("running the IB pin of tsd_sensor at {}, {} C, {} V", ladder::PIN_PROCESS, ladder::PIN_TEMP_C, spec.vdd_min);
    let text = measure::run_deck(&folder.join("pin"), &deck).expect("ngspice run");
    let pin = printed(&text, "pin").expect("pin voltage");
    let ib = printed(&text, "ib_ua").expect("IB");
    std::fs::remove_dir_all(&folder).ok();

    // Check the bias, then the pin against the sizer and its limit
    println!(
        "IB {ib:.5} uA drawn; IB pin {:.4} V sized, {pin:.4} V on the netlist (at least {} V)",
        chosen.pin_v,
        ladder::PIN_MIN_V
    );
    within("IB at the headroom corner", ib * 1e-6, sizer::ptat_ib(&spec, ladder::PIN_TEMP_C), 1e-3).expect("bias");
    assert!(
        (pin - chosen.pin_v).abs() <= PIN_TOLERANCE,
        "IB pin: {pin:.4} V on the netlist, {:.4} V sized, more than {PIN_TOLERANCE} V apart",
        chosen.pin_v
    );
    ladder::check_pin(pin).expect("IB pin of the netlist");
}

/// Sensor line of the trip budget against the tsd_sensor netlist at the high and low resistor corners
///
/// IB comes from a PTAT voltage across a kit resistor unit, so it follows
/// the resistor corner as the bandgap's current does.
#[test]
fn sensor_bound_matches_the_resistor_corners() {
    let (spec, design, folder) = sized("bias-corners");
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let typical = ModelCorner::typical();
    let reference =
        measure::resistor(&folder.join("reference"), &typical, RES_WIDTH, bench::REFERENCE_L_NM, &[spec.ib_at_c]).expect("reference")[0].1;
    let volts = spec.ib_a * reference;

    // Solve the cell at the middle code at each corner, and beside it at typical for the slope
    let mut vntc = Vec::new();
    for res in ["typical", "high", "low"] {
        let mut deck = format!("* tsd_sensor with {res} resistors\n");
        deck.push_str(&measure::model_text(&ModelCorner::new("tt", res)).expect("models"));
        deck.push_str(&cell_spice(&sensor_cell(&design.sensor), &[]));
        deck.push_str(&format!(
            "Vdd vdd 0 {vdd}\nBptat ptat 0 V = {volts:.6e}*(temper+273.15)/{kelvin:.2}\nVsense ptat refer 0\nXreference refer 0 0 {model} l={length}\nFib ib 0 Vsense 1\nXsensor vdd 0 ib vntc ibp ibc tsd_sensor\nVibp ibp 0 0\nEibc ibhold 0 ib 0 1\nVibc ibhold ibc 0\n",
            vdd = bench::typical_vdd(&spec),
            kelvin = spec.ib_at_c + 273.15,
            model = RES_WIDTH.model(),
            length = puktrip::netlist::microns(bench::REFERENCE_L_NM)
        ));
        deck.push_str(".control\n");
        for (name, temp) in [("below", middle - 1.0), ("above", middle + 1.0), ("middle", middle)] {
            deck.push_str(&format!("option temp={temp}\nop\nlet {name} = v(vntc)\nprint {name}\n"));
        }
        deck.push_str("let ib_ua = i(vsense)*1e6\nprint ib_ua\n.endc\n.end\n");
        println!("running tsd_sensor at {middle} C with {res} resistors");
        let text = measure::run_deck(&folder.join(format!("bias_{res}")), &deck).expect("ngspice run");
        let value = printed(&text, "middle").expect("V_NTC");
        let slope = (printed(&text, "above").expect("V_NTC") - printed(&text, "below").expect("V_NTC")) / 2.0;
        let ib = printed(&text, "ib_ua").expect("IB");
        println!("{res} resistors: IB {ib:.4} uA, V_NTC {value:.6} V, slope {:+.3} mV/K", slope * 1e3);
        vntc.push((value, slope));
    }
    std::fs::remove_dir_all(&folder).ok();

    // Turn the corner moves into trip shifts at the typical slope
    let (base, slope) = vntc[0];
    assert!(slope < 0.0, "the V_NTC slope of the netlist is not negative");
    let high = (vntc[1].0 - base) / slope.abs();
    let low = (vntc[2].0 - base) / slope.abs();
    let shift = &design.bias_shift;
    let line = design.budget.iter().find(|l| l.part == "sensor bias and PNP").expect("sensor budget line");
    println!(
        "trip shift with high resistors {:+.3} C sized, {high:+.3} C on the netlist; with low resistors {:+.3} C sized, {low:+.3} C on the netlist; budget bound {:.3} C",
        shift.high_c, shift.low_c, line.bound_c
    );
    let mut failures = Vec::new();
    for (name, simulated, sized) in [
        ("trip shift with high resistors", high, shift.high_c),
        ("trip shift with low resistors", low, shift.low_c),
        ("sensor bound", high.abs().max(low.abs()), line.bound_c),
    ] {
        if let Err(error) = within(name, simulated, sized, SHIFT_TOLERANCE) {
            failures.push(error);
        }
    }
    assert!(failures.is_empty(), "sensor budget line against ngspice: {}", failures.join("; "));
}
