//! Closed-form sizing from measured slopes

pub mod ladder;
pub mod peak;

use std::path::Path;

use crate::cells::RES_WIDTH;
use crate::circuit::MosKind;
use crate::spec::Spec;
use ladder::{LadderData, Mismatch};
use crate::measure::{self, ModelCorner, MosBias};
use peak::{PeakData, PeakUnits, ProcessData, CHECK_TEMPS_C};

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
pub fn measure_peak(root: &Path, units: &PeakUnits, design_c: f64) -> Result<PeakData, String> {
    let temps: Vec<f64> = CHECK_TEMPS_C.to_vec();
    let mut jobs = Vec::new();
    for process in PROCESSES {
        let corner = ModelCorner::new(process, "typical");
        let pmos = MosBias { kind: MosKind::Pfet5, w_nm: units.p_w_nm, l_nm: units.p_l_nm, vds: PEAK_VSD, vsb: 0.0 };
        let cascode = MosBias { vds: 0.5, vsb: CASCODE_VSB, ..pmos.clone() };
        let bias = MosBias { kind: MosKind::Pfet5, w_nm: units.pb_w_nm, l_nm: units.pb_l_nm, vds: 0.0, vsb: 0.0 };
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

    // Measure the mirror stacks at the sensor current
    let drives = measure::stack_diodes(
        &root.join("stacks"),
        &typical,
        MosKind::Pfet5,
        ladder::MIRROR_W_NM,
        ladder::MIRROR_L_NM,
        &ladder::STACKS,
        spec.ib_a,
        spec.ib_at_c,
    )?;
    let stacks = ladder::STACKS.iter().cloned().zip(drives).collect();

    // Compare the resistor corners with typical
    let temps = [spec.ib_at_c];
    let mut res_corner: f64 = 0.0;
    let nominal = measure::resistor(&root.join("res_typical"), &typical, RES_WIDTH, RES_LONG_NM, &temps)?[0].1;
    for corner in ["high", "low"] {
        let model = ModelCorner::new("tt", corner);
        let value = measure::resistor(&root.join(format!("res_{corner}")), &model, RES_WIDTH, RES_LONG_NM, &temps)?[0].1;
        res_corner = res_corner.max((value / nominal - 1.0).abs());
    }

    // Read the kit's mismatch coefficients
    let mismatch = Mismatch {
        pmos_vth: measure::kit_mismatch("vth0_sky130_fd_pr__pfet_g5v0d10v5")?,
        res: measure::kit_mismatch("sky130_fd_pr__res_xhigh_po")?,
        pnp_is: measure::kit_mismatch("sky130_fd_pr__pnp_05v5_W0p68L0p68_is")?,
    };
    Ok(LadderData {
        pnp,
        stacks,
        stack_temp_c: spec.ib_at_c,
        mismatch,
        res_corner,
        res_ohm_per_um: peak.res_ohm_per_um,
        res_head_ohm: peak.res_head_ohm,
    })
}

/// I_HYST of the typical corner against temperature
pub fn ihyst_table(design: &peak::PeakDesign) -> ladder::CurrentTable {
    let mut points: Vec<(f64, f64)> =
        design.points.iter().filter(|p| p.process == "tt").map(|p| (p.temp_c, p.ihyst)).collect();
    points.sort_by(|a, b| a.0.total_cmp(&b.0));
    ladder::CurrentTable { points }
}
