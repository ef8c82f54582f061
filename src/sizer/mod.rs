//! Closed-form sizing from measured slopes

pub mod bandgap;
pub mod comp;
pub mod ladder;
pub mod peak;
pub mod sweep;
pub mod tapsel;

use std::path::Path;

use crate::bench;
use crate::cells::RES_WIDTH;
use crate::circuit::MosKind;
use crate::spec::Spec;
use crate::cells::{SINK_L_NM, SINK_W_NM};
use ladder::{LadderData, Mismatch};
use crate::measure::{self, ModelCorner, MosBias};
use peak::{PeakData, PeakUnits, ProcessData};

/// Process corners whose slopes the sizer checks
pub const PROCESSES: [&str; 3] = ["tt", "ss", "ff"];
/// V_SD at which M2 and M3 are measured, near their cascoded value
pub const PEAK_VSD: f64 = 0.3;
/// Source-to-well voltage of the cascodes when measured
pub const CASCODE_VSB: f64 = 0.3;
/// Short and long resistor units for sheet and head values, in nm
pub const RES_SHORT_NM: i64 = 10_000;
pub const RES_LONG_NM: i64 = 40_000;

/// Run every sweep the peaking source needs, in parallel, one thread each
pub fn measure_peak(root: &Path, units: &PeakUnits, spec: &Spec) -> Result<PeakData, String> {
    let design_c = spec.ib_at_c;
    let temps = peak::operating_temps(spec.window_c(), design_c);
    let mut jobs = Vec::new();
    for process in PROCESSES {
        let corner = ModelCorner::new(process, "typical");
        let pmos = MosBias { kind: MosKind::Pfet5, w_nm: units.pmos_w_nm, l_nm: units.pmos_l_nm, vds: PEAK_VSD, vsb: 0.0 };
        let cascode = MosBias { vds: 0.5, vsb: CASCODE_VSB, ..pmos.clone() };
        let bias = MosBias { kind: MosKind::Pfet5, w_nm: units.bias_diode_w_nm, l_nm: units.bias_diode_l_nm, vds: 0.0, vsb: 0.0 };
        for (name, bias) in [("pmos", pmos), ("cascode", cascode), ("bias", bias)] {
            jobs.push((process.to_string(), name, corner.clone(), bias));
        }
    }

    // Sweep each transistor in its own folder
    let results: Vec<Result<Vec<measure::MosCurve>, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = jobs
            .iter()
            .map(|(process, name, corner, bias)| {
                let folder = root.join(format!("{name}_{process}"));
                let temps = &temps;
                scope.spawn(move || measure::mos_curves(&folder, corner, bias, temps))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("sweep thread panicked".into()))).collect()
    });
    let mut curves = results.into_iter();
    let mut processes = Vec::new();
    for process in PROCESSES {
        let pmos = curves.next().expect("job")?;
        let cascode = curves.next().expect("job")?;
        let bias = curves.next().expect("job")?;
        processes.push(ProcessData { process: process.to_string(), pmos, cascode, bias });
    }

    // Measure two resistor lengths for the sheet and head values
    let typical = ModelCorner::typical();
    let temps_r = [27.0, design_c];
    let short = measure::resistor(&root.join("res_short"), &typical, RES_WIDTH, RES_SHORT_NM, &temps_r)?;
    let long = measure::resistor(&root.join("res_long"), &typical, RES_WIDTH, RES_LONG_NM, &temps_r)?;
    let r1 = measure::resistor(&root.join("res_r1"), &typical, units.r1_width, units.r1_l_nm, &temps_r)?;

    // Measure R1's unit and the reference unit with low resistors
    let low = ModelCorner::new("tt", "low");
    let r1_low = measure::resistor(&root.join("res_r1_low"), &low, units.r1_width, units.r1_l_nm, &temps_r)?;
    let long_low = measure::resistor(&root.join("res_long_low"), &low, RES_WIDTH, RES_LONG_NM, &temps_r)?;
    let per_um = (long[1].1 - short[1].1) / ((RES_LONG_NM - RES_SHORT_NM) as f64 / 1000.0);
    let head = short[1].1 - per_um * RES_SHORT_NM as f64 / 1000.0;
    if per_um <= 0.0 {
        return Err("resistor sweep: a longer unit is not a larger resistance".to_string());
    }
    if !(long_low[1].1 < long[1].1 && r1_low[1].1 < r1[1].1) {
        return Err("resistor sweep: the low resistor corner is not below typical".to_string());
    }
    Ok(PeakData {
        temps_c: temps,
        processes,
        r1_unit_ohm: r1[1].1,
        r1_unit_low_ohm: r1_low[1].1,
        res_low_ratio: long[1].1 / long_low[1].1,
        res_ohm_per_um: per_um,
        res_head_ohm: head,
        res_tc_fraction: long[1].1 / long[0].1 - 1.0,
    })
}

/// Run the sweeps of the sensor and the ladder, one after another
pub fn measure_ladder(root: &Path, spec: &Spec, peak: &PeakData) -> Result<LadderData, String> {
    let typical = ModelCorner::typical();

    // Sweep the sensor PNP over the window at its own PTAT bias
    let pnp = measure::pnp_curve(
        &root.join("pnp"),
        &typical,
        ladder::SENSOR_PNP,
        ladder::SENSOR_PNP_COUNT,
        spec.ib_a,
        spec.ib_at_c,
        spec.window_c(),
        ladder::PNP_STEP_C,
    )?;

    // Measure every mirror option at the sensor current
    let options: Vec<(usize, usize)> =
        ladder::STACKS.iter().flat_map(|stack| (1..=ladder::PARALLEL_MAX).map(move |parallel| (*stack, parallel))).collect();
    let drives = measure::stack_diodes(
        &root.join("stacks"),
        &typical,
        MosKind::Pfet5,
        ladder::MIRROR_W_NM,
        ladder::MIRROR_L_NM,
        &options,
        spec.ib_a,
        spec.ib_at_c,
    )?;
    let mirrors = options
        .iter()
        .zip(drives)
        .map(|((stack, parallel), drives)| ladder::MirrorDrives { stack: *stack, parallel: *parallel, drives })
        .collect();

    // Read the IB pin of every master with its cascodes, cold and slow at the least supply
    let pin_vdd = spec.vdd_min;
    let pins = measure_pins(&root.join("pins"), spec, pin_vdd)?;

    // Sweep every sensor device over temperature at each process
    let swept = sweep::sweep_devices(&root.join("sensor_sweeps"), &sensor_devices())?;

    // Measure V_NTC at the middle code at each resistor corner
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let bias_corners = measure_bias_corners(&root.join("bias_corners"), spec, middle)?;

    // Read the kit's mismatch coefficients
    let mismatch = Mismatch {
        pmos_vth: measure::kit_mismatch("vth0_sky130_fd_pr__pfet_g5v0d10v5")?,
        res: measure::kit_mismatch("sky130_fd_pr__res_xhigh_po")?,
        pnp_is: measure::kit_mismatch("sky130_fd_pr__pnp_05v5_W0p68L0p68_is")?,
    };
    Ok(LadderData {
        pnp,
        mirrors,
        stack_temp_c: spec.ib_at_c,
        pins,
        pin_vdd,
        mismatch,
        bias_corners,
        bias_corner_c: middle,
        swept,
        res_ohm_per_um: peak.res_ohm_per_um,
        res_head_ohm: peak.res_head_ohm,
    })
}

/// PTAT IB of the specification at a temperature
pub fn ptat_ib(spec: &Spec, temp_c: f64) -> f64 {
    spec.ib_a * (temp_c + 273.15) / (spec.ib_at_c + 273.15)
}

/// IB pin of every master option at the headroom corner
fn measure_pins(run: &Path, spec: &Spec, vdd: f64) -> Result<Vec<ladder::PinPoint>, String> {
    let bench = measure::PinBench {
        corner: ModelCorner::new(ladder::PIN_PROCESS, "typical"),
        temp_c: ladder::PIN_TEMP_C,
        vdd,
        current: ptat_ib(spec, ladder::PIN_TEMP_C),
        unit_w_nm: ladder::MIRROR_W_NM,
        unit_l_nm: ladder::MIRROR_L_NM,
        cascode_w_nm: ladder::CASCODE_W_NM,
        cascode_l_nm: ladder::CASCODE_L_NM,
    };
    let mut options = Vec::new();
    for stack in ladder::STACKS {
        for parallel in 1..=ladder::PARALLEL_MAX {
            for cascodes in 1..=ladder::CASCODES_MAX {
                options.push(measure::MasterOption { stack, parallel, cascodes });
            }
        }
    }
    let volts = measure::ib_pins(run, &bench, &options)?;
    Ok(options.into_iter().zip(volts).map(|(option, volts)| ladder::PinPoint { option, volts }).collect())
}

/// The device sizes that tsd_sensor uses, each at its own bias
pub fn sensor_devices() -> Vec<sweep::SweptDevice> {
    let mirror = MosBias { kind: MosKind::Pfet5, w_nm: ladder::MIRROR_W_NM, l_nm: ladder::MIRROR_L_NM, vds: 0.0, vsb: 0.0 };
    let cascode = MosBias {
        kind: MosKind::Pfet5,
        w_nm: ladder::CASCODE_W_NM,
        l_nm: ladder::CASCODE_L_NM,
        vds: 0.0,
        vsb: ladder::CASCODE_SWEEP_VSB,
    };
    let sink = MosBias { kind: MosKind::Nfet5, w_nm: SINK_W_NM, l_nm: SINK_L_NM, vds: 0.0, vsb: 0.0 };
    vec![
        sweep::SweptDevice { cell: "tsd_sensor", devices: "MSA, MSO, MSP and MSQ mirror unit".to_string(), bias: mirror },
        sweep::SweptDevice { cell: "tsd_sensor", devices: "MSC, MSOC, MSPC and MSQC cascode unit".to_string(), bias: cascode },
        sweep::SweptDevice { cell: "tsd_sensor", devices: "MSN and MSNO sink unit".to_string(), bias: sink },
    ]
}

/// Run the comparator's measurements
pub fn measure_comp(root: &Path, spec: &Spec) -> Result<comp::CompData, String> {
    comp::measure(root, spec)
}

/// V_NTC at a temperature at each resistor corner, at the fixed IB and at an IB that tracks the resistor
///
/// The bandgap's PTAT current is V_T ln N / R, so at each corner it is the
/// specification's IB scaled by the typical over that corner's resistance.
fn measure_bias_corners(run: &Path, spec: &Spec, temp_c: f64) -> Result<Vec<ladder::BiasCorner>, String> {
    let temps = [spec.ib_at_c, temp_c];
    let fixed = ptat_ib(spec, temp_c);
    let mut corners = Vec::new();
    let mut typical_ohm = None;
    for res in ["typical", "high", "low"] {
        let corner = ModelCorner::new("tt", res);
        let values = measure::resistor(&run.join(format!("res_{res}")), &corner, RES_WIDTH, bench::REFERENCE_L_NM, &temps)?;
        let reference = *typical_ohm.get_or_insert(values[0].1);
        let tracking = fixed * reference / values[1].1;
        let (vntc_fixed, vntc_tracking) = measure::pnp_two_biases(
            &run.join(format!("pnp_{res}")),
            &corner,
            ladder::SENSOR_PNP,
            ladder::SENSOR_PNP_COUNT,
            fixed,
            tracking,
            temp_c,
        )?;
        corners.push(ladder::BiasCorner { res: res.to_string(), res_ohm: values[1].1, ib_tracking: tracking, vntc_fixed, vntc_tracking });
    }
    Ok(corners)
}

/// Every MOS size of tsd_peak, each as a diode at its source's distance from the body
pub fn peak_devices(s: &crate::cells::PeakSizing) -> Vec<sweep::SweptDevice> {
    use crate::cells::PeakDevice as D;
    let names = |list: &[D]| list.iter().map(|d| d.prefix()).collect::<Vec<_>>().join(", ");
    let diode = |kind, w_nm, l_nm, vsb| MosBias { kind, w_nm, l_nm, vds: 0.0, vsb };
    let device = |list: &[D], bias| sweep::SweptDevice { cell: "tsd_peak", devices: names(list), bias };
    vec![
        device(&[D::M2, D::M3], diode(MosKind::Pfet5, s.pmos_w_nm, s.pmos_l_nm, 0.0)),
        device(&[D::Mc2, D::Mc3], diode(MosKind::Pfet5, s.pmos_w_nm, s.pmos_l_nm, CASCODE_VSB)),
        device(&[D::Mcb], diode(MosKind::Pfet5, s.bias_diode_w_nm, s.bias_diode_l_nm, 0.0)),
        device(&[D::Mnb, D::Mn, D::Mnp], diode(MosKind::Nfet5, s.nmos_w_nm, s.nmos_l_nm, 0.0)),
        device(&[D::Mnc, D::Mnk, D::Mnpk], diode(MosKind::Nfet5, s.nmos_w_nm, s.nmos_l_nm, 0.5)),
        device(&[D::M1], diode(MosKind::Nfet5, s.switch_w_nm, s.switch_l_nm, 0.5)),
    ]
}

/// I_HYST of the typical corner against temperature
pub fn ihyst_table(design: &peak::PeakDesign) -> ladder::CurrentTable {
    let mut points = design.table.clone();
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    ladder::CurrentTable { points }
}
