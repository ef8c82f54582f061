//! Peak sizer against ngspice

use std::path::{Path, PathBuf};

mod common;
use common::Measured;

use puktrip::cells::peak_cell;
use puktrip::compare::{within, worst};
use puktrip::bench::{Rails, FAILED_HIGH, FAILED_LOW, RAIL_MARGIN_V, REFERENCE_L_NM, STEP_TEMPS_C, SUPPLY_MAX_A};
use puktrip::measure::{self, printed, printed_all, thermal_voltage, ModelCorner};
use puktrip::netlist::cell_spice;
use puktrip::sizer::{self, peak};
use puktrip::spec::{self, Spec};

/// Supplies at which the schematic is compared
const SUPPLIES: [f64; 3] = [3.5, 4.5, 5.5];
/// Largest error of a sized current against the schematic
const TOLERANCE: f64 = 0.05;
/// Case far from the project's specification
const FAR_CASE: &str = "tests/cases/spec/far_from_shipped.toml";
/// Largest error of the sized I_HYST against the peak bench for that case
const FAR_TOLERANCE: f64 = 0.02;

struct Sized {
    spec: Spec,
    data: peak::PeakData,
    design: peak::PeakDesign,
    folder: PathBuf,
}

/// Measure and size the project's specification once, with a run folder of this test's own
fn sized(tag: &str) -> Sized {
    sized_from("specs/tsd.toml", tag)
}

/// Measure and size a specification once per test binary, with a run folder of this test's own
fn sized_from(path: &str, tag: &str) -> Sized {
    static MEASURED: Measured<(Spec, peak::PeakData, peak::PeakDesign)> = Measured::new();
    let (spec, data, design) = MEASURED.get(path, || {
        let spec = spec::load(Path::new(path), Path::new("signoff/tsd.limits.toml"))?;
        let stem = Path::new(path).file_stem().ok_or("no file name")?.to_string_lossy().to_string();
        let folder = std::env::temp_dir().join(format!("puktrip-measure-{stem}-{}", std::process::id()));
        let units = peak::PeakUnits::default();
        println!("measuring kit devices for {path} in {}", folder.display());
        let data = sizer::measure_peak(&folder, &units, &spec).map_err(|e| format!("measurements: {e}"))?;
        let design = peak::size(&spec, &units, &data).map_err(|e| format!("sizing: {e}"))?;
        std::fs::remove_dir_all(&folder).ok();
        Ok((spec, data, design))
    });
    let folder = std::env::temp_dir().join(format!("puktrip-{tag}-{}", std::process::id()));
    Sized { spec, data, design, folder }
}

/// The peak bench for the sized cell, with models, supply and temperature
fn bench_deck(run: &Sized, corner: &ModelCorner, vdd: f64, temp_c: f64) -> String {
    let reference = run.data.res_head_ohm + run.data.res_ohm_per_um * REFERENCE_L_NM as f64 / 1000.0;
    let cell = peak_cell(&run.design.sizing);
    let bench = puktrip::bench::peak(&run.spec, &cell, reference);
    let (title, body) = bench.split_once('\n').expect("title line");
    let models = measure::model_text(corner).expect("models");
    format!("{title}\n.param vdd={vdd}\n.temp {temp_c}\n{models}{}{body}", cell_spice(&cell, &[]))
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
    let i_in = s.input_units as f64 / s.ib_mirror_units as f64 * run.spec.ib_a;
    let vsg2 = curve.drive_at(i_in / s.m2_units as f64).expect("V_SG2");
    let i_r3 = i_in - vsg2 / run.design.r1_ohm;
    let n = curve.slope_factor(i_r3 / s.m2_units as f64).expect("n");
    let x = i_r3 * run.design.r3_ohm / (n * thermal_voltage(design_c));
    let hand = s.m3_units as f64 / s.m2_units as f64 * i_r3 * (-x).exp();
    println!("hand: I_IN {:.3} uA, V_SG2 {vsg2:.3} V, I_R3 {:.3} uA, n {n:.3}, x {x:.3}, I_HYST {:.4} uA", i_in * 1e6, i_r3 * 1e6, hand * 1e6);

    // Run the peak bench itself at the design point
    let deck = bench_deck(&run, &ModelCorner::typical(), 4.5, design_c);
    let text = measure::run_deck(&run.folder.join("bench"), &deck).expect("peak bench");
    let simulated = printed(&text, "ihyst_ua").expect("ihyst_ua printed") * 1e-6;
    println!("peak bench: I_HYST {:.4} uA", simulated * 1e6);

    // Catch a factor of 2 with room for the exponential's approximation
    within("I_HYST by hand", simulated, hand, 0.15).unwrap();
    std::fs::remove_dir_all(&run.folder).ok();
}

/// Far from the project's specification, the peak bench gives the sized I_HYST at bias.ib_at
#[test]
fn far_case_ihyst_matches_the_peak_bench() {
    let run = sized_from(FAR_CASE, "peak-far");
    let target_c = run.spec.ib_at_c;
    let vdd = puktrip::bench::typical_vdd(&run.spec);

    // Run the peak bench's first point at tt, the typical supply and the target's temperature
    let deck = bench_deck(&run, &ModelCorner::typical(), vdd, target_c);
    println!("running the peak bench for {FAR_CASE} at tt, {vdd} V and {target_c} C");
    let text = measure::run_deck(&run.folder.join("bench"), &deck).expect("peak bench");
    let simulated = printed(&text, "ihyst_ua").expect("ihyst_ua printed") * 1e-6;
    let s = &run.design.sizing;
    println!(
        "{FAR_CASE}: M2 {} x, M3 {} x, R3 {:.2} kohm; I_HYST {:.4} uA sized, {:.4} uA on the bench, target {:.4} uA",
        s.m2_units,
        s.m3_units,
        run.design.r3_ohm / 1e3,
        run.design.ihyst_design * 1e6,
        simulated * 1e6,
        run.spec.ihyst_a * 1e6
    );
    let error = within("I_HYST of the far case", simulated, run.design.ihyst_design, FAR_TOLERANCE).unwrap();
    println!("bench against sizer: {:+.2} %", 100.0 * error);
    std::fs::remove_dir_all(&run.folder).ok();
}

/// I_HYST of the sizer's model at tt for a scaled IB
fn model_ihyst(run: &Sized, temp_c: f64, scale: f64) -> f64 {
    let s = &run.design.sizing;
    let typical = &run.data.processes[0];
    let curve = typical.pmos.iter().find(|c| (c.temp_c - temp_c).abs() < 1e-9).expect("measured curve");
    let i_in = s.input_units as f64 / s.ib_mirror_units as f64 * run.spec.ib_at(temp_c) * scale;
    let mut i_r3 = i_in;
    let mut vsg2 = 0.0;
    for _ in 0..8 {
        vsg2 = curve.drive_at(i_r3 / s.m2_units as f64).expect("V_SG2");
        i_r3 = i_in - vsg2 / run.design.r1_ohm;
    }
    s.m3_units as f64 * curve.current_at(vsg2 - i_r3 * run.design.r3_ohm).expect("M3 unit current")
}

#[test]
fn bench_figures_match_the_sizer() {
    let run = sized("peak-figures");
    let design_c = run.spec.ib_at_c;

    // Step IB in the sizer's model as the bench does
    let step = puktrip::bench::IB_STEP;
    let model = (model_ihyst(&run, design_c, 1.0 + step) - model_ihyst(&run, design_c, 1.0 - step))
        / model_ihyst(&run, design_c, 1.0)
        / (2.0 * step);
    let point = run.design.points.iter().find(|p| p.process == "tt" && (p.temp_c - design_c).abs() < 1e-9).expect("typical point");
    println!("sizer: dI_HYST/dIB {model:.4}, 1 - x {:.4}, (1 - x) I_IN/I_R3 {:.4}", 1.0 - point.x, (1.0 - point.x) * point.i_in / point.i_r3);

    // Read the bench's step figure at the design temperature
    let deck = bench_deck(&run, &ModelCorner::typical(), 4.5, design_c);
    let text = measure::run_deck(&run.folder.join("typical"), &deck).expect("peak bench at tt");
    let steps = printed_all(&text, "dihyst_dib").expect("dihyst_dib printed");
    assert_eq!(steps.len(), STEP_TEMPS_C.len(), "one step figure for each step temperature");
    let index = STEP_TEMPS_C.iter().position(|t| (t - design_c).abs() < 1e-9).expect("a step at the design temperature");
    println!("peak bench at tt: dihyst_dib {:?}, {:.4} at {design_c} C", steps, steps[index]);

    // Catch a swapped sign or a factor of 2
    assert!(model > 0.0 && steps[index] > 0.0, "the sizer and the bench disagree on the side of the peak");
    within("dI_HYST/dIB", steps[index], model, 0.3).unwrap();

    // Compare the worst-point supply current, fast with low resistors
    let deck = bench_deck(&run, &ModelCorner::new("ff", "low"), 5.5, puktrip::bench::WORST_TEMP_C);
    let text = measure::run_deck(&run.folder.join("worst"), &deck).expect("peak bench at ff");
    let idd_on = printed(&text, "idd_on_ua").expect("idd_on_ua printed") * 1e-6;
    let idd_off = printed(&text, "idd_off_ua").expect("idd_off_ua printed") * 1e-6;
    let worst = &run.design.worst;
    println!(
        "worst point: IDD on {:.3} uA (sized {:.3}), off {:.3} uA (sized {:.3})",
        idd_on * 1e6,
        worst.idd_on() * 1e6,
        idd_off * 1e6,
        worst.idd_off() * 1e6
    );
    within("IDD with EN high", idd_on, worst.idd_on(), TOLERANCE).unwrap();
    within("IDD with EN low", idd_off, worst.idd_off(), TOLERANCE).unwrap();
    std::fs::remove_dir_all(&run.folder).ok();
}

/// The bench cut after its first point, the design point
fn first_point(deck: &str) -> String {
    let end = deck.find("echo \"ihyst_ua = $&ihyst_ua\"\n").expect("design point printed");
    format!("{}echo \"ihyst_ua = $&ihyst_ua\"\n.endc\n.end\n", &deck[..end])
}

#[test]
fn rail_check_judges_the_bench_points() {
    let run = sized("peak-rails");

    // Solve ss, 190 C and 5.4 V with and without the node guesses
    let corner = ModelCorner::new("ss", "high");
    let guided = first_point(&bench_deck(&run, &corner, 5.4, 190.0));
    let bare: String = guided.lines().filter(|line| !line.starts_with(".nodeset")).map(|line| format!("{line}\n")).collect();
    assert!(bare.len() < guided.len(), "the bench has no node guesses to remove");
    let text = measure::run_deck(&run.folder.join("guided"), &guided).expect("peak bench with guesses");
    let with_guesses = printed(&text, "ihyst_ua").expect("ihyst_ua printed");
    assert!(!text.contains("rail check:"), "a rail check fired on the guided bench");
    let text = measure::run_deck(&run.folder.join("bare"), &bare).expect("peak bench without guesses");
    let without = printed(&text, "ihyst_ua").expect("ihyst_ua printed");
    println!("ss, 190 C, 5.4 V: ihyst_ua {with_guesses} with node guesses, {without} without");

    // Expect the resized cell to solve on the rails either way
    assert!(!text.contains("rail check:"), "the bench without guesses left the rails");
    assert!((without - with_guesses).abs() < 1e-3 * with_guesses, "the two solutions differ");

    // Load the supply past its bound, which must fail the figure
    let loaded = guided.replace("\nXdut vdd 0 ib en ihyst tsd_peak\n", "\nXdut vdd 0 ib en ihyst tsd_peak\nRload vdd 0 40e3\n");
    assert_ne!(loaded, guided);
    let text = measure::run_deck(&run.folder.join("loaded"), &loaded).expect("loaded peak bench");
    let figure = printed(&text, "ihyst_ua").expect("ihyst_ua printed");
    println!("with 135 uA of load: ihyst_ua = {figure}");
    assert!(text.contains("rail check: the design point is off the rails"), "no rail message for the loaded supply");
    assert_eq!(figure, FAILED_HIGH);
    std::fs::remove_dir_all(&run.folder).ok();
}

/// Run the rail check on one point of a two-source deck and return its figure
fn rail_figure(folder: &Path, load_a: f64, node_v: f64, failed: f64) -> f64 {
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: vec!["n".into()] };
    let deck = format!(
        "* rail check bound\nVdd vdd 0 5\nIload vdd 0 {load_a:e}\nVnode n 0 {node_v}\nRnode n 0 1e6\n.control\nlet level = 7\n{}op\n{}{}.endc\n.end\n",
        rails.setup(&["point".to_string()]),
        rails.check("point", "the point"),
        Rails::figure("level", "level", "point", failed)
    );
    let text = measure::run_deck(folder, &deck).expect("rail check deck");
    printed(&text, "level").expect("level printed")
}

#[test]
fn rail_check_fires_just_past_each_bound() {
    let folder = std::env::temp_dir().join(format!("puktrip-rails-{}", std::process::id()));
    let supply = SUPPLY_MAX_A;
    let margin = RAIL_MARGIN_V;

    // List each case as load, node and whether it must fire
    let cases = [
        ("supply just inside", 0.99 * supply, 1.0, false),
        ("supply just past", 1.01 * supply, 1.0, true),
        ("supply sinking just past", -1.01 * supply, 1.0, true),
        ("node just above VDD inside", 0.0, 5.0 + 0.9 * margin, false),
        ("node just above VDD past", 0.0, 5.0 + 1.1 * margin, true),
        ("node just below ground inside", 0.0, -0.9 * margin, false),
        ("node just below ground past", 0.0, -1.1 * margin, true),
    ];
    for (index, (name, load, node, fires)) in cases.iter().enumerate() {
        for failed in [FAILED_HIGH, FAILED_LOW] {
            let value = rail_figure(&folder.join(format!("case{index}")), *load, *node, failed);
            println!("{name}, failed value {failed:e}: level = {value}");
            assert_eq!(value, if *fires { failed } else { 7.0 }, "{name}");
        }
    }
    std::fs::remove_dir_all(&folder).ok();
}
