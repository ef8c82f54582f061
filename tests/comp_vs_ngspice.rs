//! Comparator sizer against ngspice

use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use puktrip::cells::comp_cell;
use puktrip::compare::within;
use puktrip::comp_bench;
use puktrip::measure::{self, model_text, printed, ModelCorner};
use puktrip::netlist::cell_spice;
use puktrip::sizer::comp::{self, CompData, CompDesign};
use puktrip::spec::{self, Spec};

/// Mismatch samples of the offset run, and the runs at a time
const SAMPLES: u32 = 40;
const RUNS_MAX: usize = 3;
/// Largest error of the sizer's sigma against the samples, and of a current against the schematic
const SIGMA_TOLERANCE: f64 = 0.3;
const CURRENT_TOLERANCE: f64 = 0.05;
/// Largest error of the hand calculations against the bench, tight enough to catch a factor of 2
const HAND_TOLERANCE: f64 = 0.4;
/// Kit mismatch coefficient of the 5 V PMOS threshold, in V um
const PMOS_VTH_UM: f64 = 12e-3;

struct Sized {
    spec: Spec,
    data: CompData,
    design: CompDesign,
    folder: PathBuf,
}

/// Measure and size once for every test of this file
fn sized() -> &'static Sized {
    static SIZED: OnceLock<Sized> = OnceLock::new();
    SIZED.get_or_init(|| {
        let spec = spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification");
        let folder = std::env::temp_dir().join(format!("puktrip-comp-{}", std::process::id()));
        println!("measuring kit devices in {}", folder.display());
        let data = comp::measure(&folder.join("measure"), &spec).expect("measurements");
        let design = comp::size(&spec, &data, &folder.join("check")).expect("sizing");
        println!(
            "sized: {} inputs a side, loads {} x {}, offset sigma {:.3} mV",
            design.sizing.in_units,
            design.sizing.load_stack,
            design.sizing.load_parallel,
            design.sigma_v * 1e3
        );
        Sized { spec, data, design, folder }
    })
}

/// A bench of the sized cell with models, supply and temperature prepended
fn deck(bench: &str, run: &Sized, corner: &ModelCorner, vdd: f64, temp_c: f64, extra: &str) -> String {
    let (title, body) = bench.split_once('\n').expect("title line");
    let models = model_text(corner).expect("models");
    let cell = cell_spice(&comp_cell(&run.design.sizing), &[]);
    format!("{title}\n.param vdd={vdd}\n.temp {temp_c}\n{extra}{models}{cell}{body}")
}

/// Reference unit of the bench's PTAT source at the bias temperature, as the sizer saves it
///
/// Each test measures in a folder of its own, tagged, because tests run side by side
/// and each removes its folder when done.
fn reference_ohm(spec: &Spec, tag: &str) -> f64 {
    let folder = std::env::temp_dir().join(format!("puktrip-comp-reference-{tag}-{}", std::process::id()));
    let values = measure::resistor(&folder, &ModelCorner::typical(), puktrip::cells::RES_WIDTH, puktrip::bench::REFERENCE_L_NM, &[spec.ib_at_c])
        .expect("reference resistor");
    std::fs::remove_dir_all(&folder).ok();
    values[0].1
}

#[test]
fn tail_and_second_stage_currents_match_the_schematic() {
    let run = sized();
    let design_c = run.spec.ib_at_c;

    // Sense the tail and the second stage with the comparator tripped, so that MN2 conducts
    let cell = comp::sensed_cell(&run.design.sizing);
    assert!(cell.contains("XMP2_0 O2 "), "MP2 does not drain into O2");
    let cell = cell.replace("XMP2_0 O2 ", "XMP2_0 O2SENSE ").replacen("VTAIL TAILSENSE TAIL 0\n", "VTAIL TAILSENSE TAIL 0\nVSECOND O2SENSE O2 0\n", 1);
    let models = model_text(&ModelCorner::typical()).expect("models");
    let deck = format!(
        "* tsd_comp currents at {design_c} C\n{models}{cell}Vdd vdd 0 {vdd}\nIib ib 0 {ib:e}\nVref vref 0 0.5\nVntc vntc 0 0.48\nXdut vdd 0 ib vref vntc tsd en tsd_comp\n.nodeset v(xdut.h)={vdd}\n.control\noption temp={design_c}\nop\nlet tail = i(v.xdut.vtail)\nlet second = i(v.xdut.vsecond)\nlet out = v(tsd)\nprint tail second out\n.endc\n.end\n",
        vdd = run.data.second_vdd,
        ib = run.spec.ib_a,
    );
    let text = measure::run_deck(&run.folder.join("currents"), &deck).expect("ngspice run");
    let tail = printed(&text, "tail").expect("tail printed");
    let second = printed(&text, "second").expect("second stage printed");
    let out = printed(&text, "out").expect("TSD printed");
    println!(
        "tail {:.4} uA (sized {:.4}), second stage {:.4} uA (sized {:.4}), TSD {out:.3} V",
        tail * 1e6,
        run.design.tail_a * 1e6,
        second * 1e6,
        run.design.second_a * 1e6
    );
    assert!(out > 0.9 * run.data.second_vdd, "the comparator is not tripped");
    within("tail current", tail, run.design.tail_a, CURRENT_TOLERANCE).unwrap();
    within("second-stage current", second, run.design.second_a, CURRENT_TOLERANCE).unwrap();
}

/// Offsets of the compmc bench over seeded mismatch samples at tt, the design temperature and 4.5 V
fn offset_samples(run: &Sized) -> Vec<f64> {
    let bench = comp_bench::offset_samples(&run.spec, &comp_cell(&run.design.sizing), reference_ohm(&run.spec, "offset"));
    let corner = ModelCorner::new("tt_mm", "typical");
    let seeds: Vec<u32> = (1..=SAMPLES).collect();
    let mut offsets = Vec::new();
    for chunk in seeds.chunks(RUNS_MAX) {
        let results: Vec<f64> = std::thread::scope(|scope| {
            let handles: Vec<_> = chunk
                .iter()
                .map(|seed| {
                    let text = deck(&bench, run, &corner, 4.5, run.spec.ib_at_c, &format!(".options seed={seed}\n"));
                    let folder = run.folder.join(format!("sample{seed}"));
                    scope.spawn(move || {
                        let out = measure::run_deck(&folder, &text).expect("sample run");
                        printed(&out, "offset_mv").expect("offset printed")
                    })
                })
                .collect();
            handles.into_iter().map(|h| h.join().expect("sample thread")).collect()
        });
        println!("samples {:?}: offset_mv {results:?}", chunk);
        offsets.extend(results);
    }
    offsets
}

fn sigma(values: &[f64]) -> f64 {
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt()
}

#[test]
fn offset_sigma_matches_the_samples_and_a_hand_calculation() {
    let run = sized();
    let offsets = offset_samples(run);
    assert!(offsets.iter().all(|v| v.abs() < 10.0), "a sample missed its crossing: {offsets:?}");
    let simulated = sigma(&offsets) * 1e-3;

    // Calculate by hand from the kit's coefficient and the input area alone
    let s = &run.design.sizing;
    let area = s.in_units as f64 * (s.in_w_nm * s.in_l_nm) as f64 / 1e6;
    let hand = 2f64.sqrt() * PMOS_VTH_UM / area.sqrt();
    println!(
        "offset sigma: {:.3} mV over {SAMPLES} samples, {:.3} mV sized, {:.3} mV by hand from 12 mV um over {area:.0} um2 (inputs only)",
        simulated * 1e3,
        run.design.sigma_v * 1e3,
        hand * 1e3
    );
    within("offset sigma of the sizer", simulated, run.design.sigma_v, SIGMA_TOLERANCE).unwrap();
    within("offset sigma by hand", simulated, hand, HAND_TOLERANCE).unwrap();
}

#[test]
fn hold_of_the_bench_matches_the_sizer() {
    let run = sized();
    let tt = run.design.holds.iter().find(|h| h.corner == "tt").expect("hold at tt");
    let bench = comp_bench::comp(&run.spec, &comp_cell(&run.design.sizing), reference_ohm(&run.spec, "hold"));
    let text = measure::run_deck(&run.folder.join("bench"), &deck(&bench, run, &ModelCorner::typical(), tt.vdd, tt.temp_c, ""))
        .expect("comp bench");
    let hold = printed(&text, "hold_us").expect("hold_us printed") * 1e-6;
    let ok = printed(&text, "hold_ok").expect("hold_ok printed");
    println!("hold at tt: {:.2} us on the bench, {:.2} us = C V_sense / I_charger from the sizer", hold * 1e6, tt.delay_s() * 1e6);
    assert_eq!(ok, 1.0, "the hold checks failed:\n{}", text.lines().filter(|l| l.contains("check:")).collect::<Vec<_>>().join("\n"));
    within("hold", hold, tt.delay_s(), 0.15).unwrap();
}
