//! Peak sizer against ngspice

use std::path::{Path, PathBuf};

use puktrip::cells::peak_cell;
use puktrip::compare::{within, worst};
use puktrip::measure::{self, printed, thermal_voltage, ModelCorner};
use puktrip::netlist::cell_spice;
use puktrip::sizer::{self, peak};
use puktrip::spec::{self, Spec};

/// Supplies at which the schematic is compared
const SUPPLIES: [f64; 3] = [3.5, 4.5, 5.5];
/// Largest error of a sized current against the schematic
const TOLERANCE: f64 = 0.05;

struct Sized {
    spec: Spec,
    data: peak::PeakData,
    design: peak::PeakDesign,
    folder: PathBuf,
}

/// Measure and size once, in a run folder of this test's own
fn sized(tag: &str) -> Sized {
    let spec = spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification");
    let folder = std::env::temp_dir().join(format!("puktrip-{tag}-{}", std::process::id()));
    let units = peak::PeakUnits::default();
    println!("measuring kit devices in {}", folder.display());
    let data = sizer::measure_peak(&folder.join("measure"), &units, spec.ib_at_c).expect("measurements");
    let design = peak::size(&spec, &units, &data).expect("sizing");
    Sized { spec, data, design, folder }
}

/// The cell's netlist with a zero-volt source in series with R3
fn sensed_cell(design: &peak::PeakDesign) -> String {
    let text = cell_spice(&peak_cell(&design.sizing), &[]);
    assert!(text.contains("XR3_0 A "), "R3 does not start at node A");
    let text = text.replace("XR3_0 A ", "XR3_0 A_SENSE ");
    text.replacen("\n.subckt tsd_peak VDD VSS IB EN IHYST\n", "\n.subckt tsd_peak VDD VSS IB EN IHYST\nVR3 A A_SENSE 0\n", 1)
}

#[test]
fn currents_match_the_schematic_at_each_supply() {
    let run = sized("peak-supply");
    let design_c = run.spec.ib_at_c;
    let point = run
        .design
        .points
        .iter()
        .find(|p| p.process == "tt" && (p.temp_c - design_c).abs() < 1e-9)
        .expect("typical point at the design temperature");

    // Drive IB with its design value and hold the output at the top of R4
    let models = measure::model_text(&ModelCorner::typical()).expect("models");
    let mut deck = format!("* tsd_peak at {design_c} C\n{models}{}", sensed_cell(&run.design));
    deck.push_str(&format!(
        "Vdd vdd 0 4.5\nIib vdd ib {ib}\nXdut vdd 0 ib vdd ihyst tsd_peak\nVout ihyst 0 {top}\n",
        ib = run.spec.ib_a,
        top = puktrip::bench::R4_TOP_V
    ));
    deck.push_str(&format!("\n.control\noption temp={design_c}\n"));
    for (index, vdd) in SUPPLIES.iter().enumerate() {
        deck.push_str(&format!(
            "alter vdd dc = {vdd}\nop\nlet ihyst{index} = abs(i(vout))\nlet ir3{index} = abs(i(v.xdut.vr3))\nlet vsd{index} = v(vdd)-v(xdut.s2)\nprint ihyst{index} ir3{index} vsd{index}\n"
        ));
    }
    deck.push_str(".endc\n.end\n");
    let text = measure::run_deck(&run.folder.join("supply"), &deck).expect("ngspice run");

    // Compare each supply with the one prediction
    let mut errors = Vec::new();
    for (index, vdd) in SUPPLIES.iter().enumerate() {
        let ihyst = printed(&text, &format!("ihyst{index}")).expect("I_HYST printed");
        let ir3 = printed(&text, &format!("ir3{index}")).expect("I_R3 printed");
        let vsd = printed(&text, &format!("vsd{index}")).expect("V_SD2 printed");
        println!(
            "VDD {vdd} V: I_HYST {:.4} uA (sized {:.4}), I_R3 {:.4} uA (sized {:.4}), V_SD2 {vsd:.3} V (sized {:.3})",
            ihyst * 1e6,
            point.ihyst * 1e6,
            ir3 * 1e6,
            point.i_r3 * 1e6,
            point.vsd2
        );
        errors.push((format!("I_HYST at {vdd} V"), within("I_HYST", ihyst, point.ihyst, TOLERANCE).unwrap()));
        errors.push((format!("I_R3 at {vdd} V"), within("I_R3", ir3, point.i_r3, TOLERANCE).unwrap()));

        // Check that the output ratio was measured near M2's real V_SD
        assert!(
            (vsd - sizer::PEAK_VSD).abs() < 0.1,
            "V_SD2 of {vsd:.3} V at {vdd} V is far from the {} V at which the ratio was measured",
            sizer::PEAK_VSD
        );
    }
    let (name, error) = worst(&errors).expect("errors");
    println!("worst: {name}, {:+.2} %", 100.0 * error);
    std::fs::remove_dir_all(&run.folder).ok();
}

#[test]
fn hand_calculation_matches_the_peak_bench() {
    let run = sized("peak-hand");
    let design_c = run.spec.ib_at_c;
    let s = &run.design.sizing;

    // Evaluate the ported eq. 8 and 9 by hand from the measured n and R3
    let typical = &run.data.processes[0];
    let curve = typical.pmos.iter().find(|c| (c.temp_c - design_c).abs() < 1e-9).expect("curve at 175 C");
    let i_in = s.nin_units as f64 / s.nb_units as f64 * run.spec.ib_a;
    let vsg2 = curve.drive_at(i_in / s.m2_units as f64).expect("V_SG2");
    let i_r3 = i_in - vsg2 / run.design.r1_ohm;
    let n = curve.slope_factor(i_r3 / s.m2_units as f64).expect("n");
    let x = i_r3 * run.design.r3_ohm / (n * thermal_voltage(design_c));
    let hand = s.m3_units as f64 / s.m2_units as f64 * i_r3 * (-x).exp();
    println!("hand: I_IN {:.3} uA, V_SG2 {vsg2:.3} V, I_R3 {:.3} uA, n {n:.3}, x {x:.3}, I_HYST {:.4} uA", i_in * 1e6, i_r3 * 1e6, hand * 1e6);

    // Run the peak bench itself at the design point
    let bench = puktrip::bench::peak(&run.spec, &peak_cell(s), run.data.res_head_ohm + run.data.res_ohm_per_um * puktrip::bench::REFERENCE_L_NM as f64 / 1000.0);
    let cell = cell_spice(&peak_cell(s), &[]);
    let (title, body) = bench.split_once('\n').expect("title line");
    let models = measure::model_text(&ModelCorner::typical()).expect("models");
    let deck = format!("{title}\n.param vdd=4.5\n.temp {design_c}\n{models}{cell}{body}");
    let text = measure::run_deck(&run.folder.join("bench"), &deck).expect("peak bench");
    let simulated = printed(&text, "ihyst_ua").expect("ihyst_ua printed") * 1e-6;
    println!("peak bench: I_HYST {:.4} uA", simulated * 1e6);

    // Catch a factor of 2 with room for the exponential's approximation
    within("I_HYST by hand", simulated, hand, 0.15).unwrap();
    std::fs::remove_dir_all(&run.folder).ok();
}
