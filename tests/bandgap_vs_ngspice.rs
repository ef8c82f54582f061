//! Bandgap sizer against ngspice

use std::path::{Path, PathBuf};
use std::sync::Mutex;

use puktrip::cells::bandgap_cell;
use puktrip::measure::{self, printed, thermal_voltage, ModelCorner, K_OVER_Q};
use puktrip::netlist::cell_spice;
use puktrip::sizer::bandgap::{self, BandgapData, BandgapDesign};
use puktrip::spec::{self, Spec};

/// Largest error of VBG, in V, and relative errors of IB and of the supply current
const VBG_TOLERANCE: f64 = 5e-3;
const IB_TOLERANCE: f64 = 0.03;
const SUPPLY_TOLERANCE: f64 = 0.10;
/// Largest relative error of the sizer's sigma(VBG) against the mismatch run
const SIGMA_TOLERANCE: f64 = 0.30;
/// Largest relative error of ΔV_EB against V_T ln N
const DELTA_TOLERANCE: f64 = 0.02;
/// Samples and threads of the mismatch run
const SAMPLES: usize = 40;
const THREADS: usize = 3;

/// Run one test at a time, since each runs ngspice on up to three threads
static SERIAL: Mutex<()> = Mutex::new(());

struct Sized {
    spec: Spec,
    data: BandgapData,
    design: BandgapDesign,
    folder: PathBuf,
}

/// Size the bandgap afresh in a run folder of this test's own
fn sized(tag: &str) -> Sized {
    let spec = spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification");
    let folder = std::env::temp_dir().join(format!("puktrip-{tag}-{}", std::process::id()));
    println!("measuring kit devices in {}", folder.display());
    let data = bandgap::measure(&folder.join("measure"), &spec).expect("bandgap measurements");
    let design = bandgap::size(&spec, &data).expect("bandgap sizing");
    Sized { spec, data, design, folder }
}

/// VBG and IB of the schematic at a corner, supply and temperature
fn operate(run: &Sized, corner: &ModelCorner, vdd: f64, temp_c: f64, name: &str) -> (f64, f64, f64) {
    let cell = cell_spice(&bandgap_cell(&run.design.sizing), &[]);
    let models = measure::model_text(corner).expect("models");
    let load = run.design.vbg_v / run.spec.ladder_a;
    let deck = bandgap::operating_deck(&models, &cell, load, temp_c)
        .replace(&format!(".param vdd={}", bandgap::OPERATING_VDD), &format!(".param vdd={vdd}"))
        .replace("echo \"ib = $&ib\"\n", "echo \"ib = $&ib\"\nlet idd = -i(vdd)-i(vload)\necho \"idd = $&idd\"\n");
    println!("running the schematic at {}, {vdd} V, {temp_c} C", corner.tag());
    let text = measure::run_deck(&run.folder.join(name), &deck).expect("ngspice run");
    let (vbg, ib) = bandgap::read_operating(&text).expect("operating point");
    (vbg, ib, printed(&text, "idd").expect("supply current"))
}

#[test]
fn vbg_and_ib_match_the_schematic() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let run = sized("bandgap");
    let mut failures = Vec::new();
    let typical = ModelCorner::typical();
    for temp in [27.0, run.spec.ib_at_c, 205.0] {
        let (vbg, ib, _) = operate(&run, &typical, bandgap::OPERATING_VDD, temp, &format!("tt_{temp}"));
        let sized = bandgap::vbg_at(&run.data.pair, run.design.ratio, temp).expect("predicted VBG");
        println!("{temp} C: VBG {sized:.4} V sized, {vbg:.4} V simulated; IB {:.4} uA simulated", ib * 1e6);
        if (vbg - sized).abs() > VBG_TOLERANCE {
            failures.push(format!("VBG at {temp} C is off by {:+.2} mV", (vbg - sized) * 1e3));
        }
        if (temp - run.spec.ib_at_c).abs() < 1e-9 && (ib / run.design.ib_a - 1.0).abs() > IB_TOLERANCE {
            failures.push(format!("IB at {temp} C is {:.4} uA against {:.4} uA sized", ib * 1e6, run.design.ib_a * 1e6));
        }
    }
    std::fs::remove_dir_all(&run.folder).ok();
    assert!(failures.is_empty(), "sizer against ngspice: {}", failures.join("; "));
}

/// The supply current at the budget's worst point, the ladder left out
#[test]
fn supply_at_the_worst_point_matches_the_schematic() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let run = sized("bandgap-supply");
    let corner = ModelCorner::new(bandgap::WORST_PROCESS, bandgap::WORST_RES);
    let (_, _, idd) = operate(&run, &corner, bandgap::WORST_VDD, bandgap::WORST_TEMP_C, "worst");
    let sized = run.design.supply.total_a;
    println!("supply current at the worst point: {:.3} uA sized, {:.3} uA simulated", sized * 1e6, idd * 1e6);
    std::fs::remove_dir_all(&run.folder).ok();
    assert!((idd / sized - 1.0).abs() <= SUPPLY_TOLERANCE, "supply current {:.3} uA against {:.3} uA sized", idd * 1e6, sized * 1e6);
}

/// ΔV_EB by hand at the middle code: V_T ln N for an ideal PNP, against the sweep
#[test]
fn delta_veb_by_hand() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let run = sized("bandgap-hand");
    let temp = run.spec.ib_at_c;
    let by_hand = thermal_voltage(temp) * (bandgap::RATIO as f64).ln();
    let swept = run.data.pair.delta(temp).expect("ΔV_EB");
    println!("ΔV_EB at {temp} C: {:.3} mV by hand (k/q {K_OVER_Q:e} V/K), {:.3} mV swept", by_hand * 1e3, swept * 1e3);
    std::fs::remove_dir_all(&run.folder).ok();
    assert!((swept / by_hand - 1.0).abs() <= DELTA_TOLERANCE, "ΔV_EB {:.3} mV swept against {:.3} mV by hand", swept * 1e3, by_hand * 1e3);
}

/// The sizer's sigma(VBG) against a run of fixed-seed mismatch samples
#[test]
fn sigma_matches_a_mismatch_run() {
    let _serial = SERIAL.lock().unwrap_or_else(|e| e.into_inner());
    let run = sized("bandgap-mc");
    let corner = ModelCorner::new("tt_mm", "typical");
    let cell = cell_spice(&bandgap_cell(&run.design.sizing), &[]);
    let models = measure::model_text(&corner).expect("mismatch models");
    let load = run.design.vbg_v / run.spec.ladder_a;
    let deck = bandgap::operating_deck(&models, &cell, load, run.spec.ib_at_c);
    let seeds: Vec<usize> = (1..=SAMPLES).collect();
    let mut values = Vec::new();
    for chunk in seeds.chunks(THREADS) {
        let results: Vec<f64> = std::thread::scope(|scope| {
            let handles: Vec<_> = chunk
                .iter()
                .map(|seed| {
                    let deck = deck.replace(".option reltol=1e-5", &format!(".option reltol=1e-5 seed={seed}"));
                    let folder = run.folder.join(format!("seed{seed}"));
                    scope.spawn(move || {
                        let text = measure::run_deck(&folder, &deck).expect("ngspice run");
                        bandgap::read_operating(&text).expect("operating point").0
                    })
                })
                .collect();
            handles.into_iter().map(|h| h.join().expect("sample thread")).collect()
        });
        println!("samples up to {}: {results:?}", chunk[chunk.len() - 1]);
        values.extend(results);
    }
    let mean = values.iter().sum::<f64>() / values.len() as f64;
    let sigma = (values.iter().map(|v| (v - mean).powi(2)).sum::<f64>() / (values.len() - 1) as f64).sqrt();
    let sized = run.design.offset.sigma_vbg_v;
    println!("sigma(VBG) over {SAMPLES} samples: {:.2} mV simulated, {:.2} mV sized", sigma * 1e3, sized * 1e3);
    std::fs::remove_dir_all(&run.folder).ok();
    assert!((sigma / sized - 1.0).abs() <= SIGMA_TOLERANCE, "sigma(VBG) {:.2} mV against {:.2} mV sized", sigma * 1e3, sized * 1e3);
}
