//! Bandgap sizer

use std::path::Path;

use crate::bandgap_bench;
use crate::cells::{bandgap_cell, BandgapDevice, BandgapSizing};
use crate::circuit::{MosKind, PnpKind, ResWidth};
use crate::measure::{self, kit_mismatch, printed, thermal_voltage, ModelCorner, MosBias};
use crate::netlist::{cell_spice, microns};
use crate::restc::{self, Replacement, ResistorTc};
use crate::spec::Spec;

use super::sweep::{sweep_devices, SweptDevice, SWEEP_TEMPS_C};

/// PNP unit, Q1 units and the ratio N
pub const PNP: PnpKind = PnpKind::W340;
pub const Q1_UNITS: usize = 1;
pub const RATIO: usize = 24;
/// Resistor unit width and the units of R2
pub const RES_WIDTH: ResWidth = ResWidth::W141;
pub const R2_UNITS: usize = 8;
/// Short and long resistor units for sheet and head values, in nm
pub const RES_SHORT_NM: i64 = 10_000;
pub const RES_LONG_NM: i64 = 40_000;
/// Shortest resistor body, in nm
pub const RES_MIN_NM: i64 = 1000;
/// Temperature sweep of the PNP pair, in C
pub const PAIR_SWEEP_C: (f64, f64, f64) = (-40.0, 205.0, 1.0);
/// Greatest distance of VBG from the specification's ladder.vbg, in V, the VBG row's tolerance
pub const VBG_KEY_TOLERANCE_V: f64 = 11e-3;
/// Largest input offset sigma of the opamp, in V
pub const OFFSET_MAX_V: f64 = 1e-3;
/// Design target of sigma(VBG), below the 10 mV of the mismatch row, in V
pub const SIGMA_TARGET_V: f64 = 7.5e-3;
/// Opamp input unit and the counts tried per side
pub const INPUT_W_NM: i64 = 10_000;
pub const INPUT_L_NM: i64 = 2500;
pub const INPUTS_TRIED: (usize, usize, usize) = (8, 96, 4);
/// Supply current budget of the cell at the worst point, as ngspice models the resistors and with their declared TC, in A
///
/// Both lines hold for an IB of BUDGET_IB_A at BUDGET_IB_C. Every branch of
/// the cell follows IB, so the lines scale with the specification's IB there.
pub const BUDGET_A: f64 = 4e-6;
pub const BUDGET_DECLARED_A: f64 = 6.2e-6;
pub const BUDGET_IB_A: f64 = 1e-6;
pub const BUDGET_IB_C: f64 = 175.0;

/// Both budget lines for a specification's IB, in A
pub fn budget_lines(spec: &Spec) -> (f64, f64) {
    let scale = spec.ib_at(BUDGET_IB_C) / BUDGET_IB_A;
    (BUDGET_A * scale, BUDGET_DECLARED_A * scale)
}
/// Worst point of the budget: process, resistor corner, supply and temperature
pub const WORST_PROCESS: &str = "ff";
pub const WORST_RES: &str = "low";
pub const WORST_VDD: f64 = 5.5;
pub const WORST_TEMP_C: f64 = 205.0;
/// PNP model of the W3p40L3p40 unit: share of the kit's I_S mismatch, XTI and TREF (models_bjt.spice)
pub const PNP_MISMATCH_SHARE: f64 = 0.13;
pub const PNP_XTI: f64 = 5.0;
pub const PNP_TREF_C: f64 = 30.0;

/// The fixed parts of the sizing; the sizer sets the resistors and the inputs
pub fn base_sizing() -> BandgapSizing {
    BandgapSizing {
        pnp: PNP,
        q1_units: Q1_UNITS,
        ratio: RATIO,
        res_width: RES_WIDTH,
        res_l_nm: 20_000,
        r1_units: 62,
        r2_units: R2_UNITS,
        p_w_nm: 2000,
        p_l_nm: 2500,
        p_stack: 8,
        core_stacks: 4,
        tail_stacks: 2,
        ib_stacks: 1,
        bias_stack: 16,
        sc_w_nm: 2000,
        sc_l_nm: 1000,
        sc_per_stack: 2,
        in_w_nm: INPUT_W_NM,
        in_l_nm: INPUT_L_NM,
        inputs: 48,
        n_w_nm: 2000,
        n_l_nm: 4000,
        n_stack: 32,
        diode_stacks: 2,
        mirror_stacks: 1,
        pm_stack: 24,
        cap_w_nm: 10_000,
        cap_l_nm: 10_000,
        core_caps: 3,
        sf_w_nm: 10_000,
        sf_l_nm: 1000,
        followers: 2,
        sink_w_nm: 2000,
        sink_l_nm: 8000,
        sink_ref: 1,
        sink_out: 4,
        nb_w_nm: 500,
        nb_l_nm: 16_000,
        nb_stack: 2,
        leak_width: ResWidth::W035,
        leak_l_nm: 150_000,
        leak_units: 40,
        release_w_nm: 2000,
        release_l_nm: 4000,
        start_w_nm: 2000,
        start_l_nm: 1000,
        buf_w_nm: 10_000,
        buf_l_nm: 2000,
        buf_inputs: 12,
        buf_load_stack: 12,
        buf_caps: 3,
    }
}

/// V_EB of Q1 and of the N times larger Q2 at the same PTAT current
#[derive(Clone, Debug, PartialEq)]
pub struct PairCurve {
    /// (temperature in C, V_EB of Q1, V_EB of Q2), rising in temperature
    pub points: Vec<(f64, f64, f64)>,
    /// Current of each group at the middle code, in A
    pub current_a: f64,
    pub current_at_c: f64,
}

impl PairCurve {
    /// Check the points of a sweep
    pub fn new(points: Vec<(f64, f64, f64)>, current_a: f64, current_at_c: f64) -> Result<PairCurve, String> {
        if points.len() < 3 {
            return Err(format!("PNP pair sweep gave {} points, at least 3 needed", points.len()));
        }
        if points.windows(2).any(|p| p[1].0 <= p[0].0) {
            return Err("PNP pair sweep temperatures do not rise".to_string());
        }
        for (temp, one, many) in &points {
            if !(one.is_finite() && many.is_finite() && *one > 0.0 && *one < 1.5 && *many > 0.0) {
                return Err(format!("PNP pair sweep gave V_EB outside 0 to 1.5 V at {temp} C"));
            }
            if many >= one {
                return Err(format!("at {temp} C the N times larger Q2 does not sit below Q1"));
            }
        }
        Ok(PairCurve { points, current_a, current_at_c })
    }

    fn column(&self, pick: fn(&(f64, f64, f64)) -> f64) -> Vec<(f64, f64)> {
        self.points.iter().map(|p| (p.0, pick(p))).collect()
    }

    /// V_EB of Q1 at a temperature
    pub fn veb1(&self, temp_c: f64) -> Result<f64, String> {
        measure::linear(&self.column(|p| p.1), temp_c).ok_or_else(|| format!("{temp_c} C lies outside the pair sweep"))
    }

    /// ΔV_EB of the pair at a temperature
    pub fn delta(&self, temp_c: f64) -> Result<f64, String> {
        measure::linear(&self.column(|p| p.1 - p.2), temp_c).ok_or_else(|| format!("{temp_c} C lies outside the pair sweep"))
    }

    /// Central difference of a value over one sweep step each side
    fn slope(&self, temp_c: f64, value: impl Fn(f64) -> Result<f64, String>) -> Result<f64, String> {
        let step = self.points[1].0 - self.points[0].0;
        Ok((value(temp_c + step)? - value(temp_c - step)?) / (2.0 * step))
    }

    pub fn veb1_slope(&self, temp_c: f64) -> Result<f64, String> {
        self.slope(temp_c, |t| self.veb1(t))
    }

    pub fn delta_slope(&self, temp_c: f64) -> Result<f64, String> {
        self.slope(temp_c, |t| self.delta(t))
    }
}

/// Resistance of a unit of any length, from a short and a long unit
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ResUnit {
    pub ohm_per_um: f64,
    pub head_ohm: f64,
}

impl ResUnit {
    /// From two units' resistances at one temperature
    pub fn from_pair(short_ohm: f64, long_ohm: f64) -> Result<ResUnit, String> {
        let ohm_per_um = (long_ohm - short_ohm) / ((RES_LONG_NM - RES_SHORT_NM) as f64 / 1000.0);
        if !(ohm_per_um > 0.0) {
            return Err("resistor sweep: a longer unit is not a larger resistance".to_string());
        }
        Ok(ResUnit { ohm_per_um, head_ohm: short_ohm - ohm_per_um * RES_SHORT_NM as f64 / 1000.0 })
    }

    pub fn ohm(&self, l_nm: i64) -> f64 {
        self.head_ohm + self.ohm_per_um * l_nm as f64 / 1000.0
    }

    /// Body length on the 10 nm grid for a resistance
    pub fn length(&self, ohm: f64) -> i64 {
        (((ohm - self.head_ohm) / self.ohm_per_um) * 100.0).round() as i64 * 10
    }
}

/// gm/I of each group whose mismatch reaches the input, at its own current, tt, middle code, in 1/V
#[derive(Clone, Debug, PartialEq)]
pub struct Transconductances {
    pub input: f64,
    pub n_mirror: f64,
    pub p_mirror: f64,
    pub buffer_input: f64,
    pub buffer_load: f64,
}

/// Kit mismatch coefficients
#[derive(Clone, Debug, PartialEq)]
pub struct BandgapMismatch {
    /// Threshold, V um, of the 5 V PMOS and NMOS
    pub pmos_vth: f64,
    pub nmos_vth: f64,
    /// res_xhigh_po body, relative for 1 um2
    pub res: f64,
    /// PNP saturation current of the unit, relative
    pub pnp_is: f64,
}

/// Everything the bandgap sizer measures
#[derive(Clone, Debug, PartialEq)]
pub struct BandgapData {
    pub pair: PairCurve,
    /// Resistor unit at the middle code, typical, and at the worst point with low resistors
    pub res_mid: ResUnit,
    pub res_worst: ResUnit,
    /// Leaker unit at the worst point with low resistors, in ohm
    pub leak_unit_worst_ohm: f64,
    pub gm: Transconductances,
    pub mismatch: BandgapMismatch,
    /// The kit's declared resistor TC, evaluated at tt
    pub declared: ResistorTc,
    /// Device sizes swept without a refusal, as printed
    pub swept: Vec<String>,
}

/// Every MOS size of tsd_bandgap, each as a diode at its source's distance from the body
pub fn bandgap_devices(s: &BandgapSizing) -> Vec<SweptDevice> {
    use BandgapDevice as D;
    let diode = |kind, w_nm, l_nm, vsb| MosBias { kind, w_nm, l_nm, vds: 0.0, vsb };
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;
    let names = |list: &[D]| list.iter().map(|d| d.prefix()).collect::<Vec<_>>().join(", ");
    vec![
        SweptDevice {
            cell: "tsd_bandgap",
            devices: names(&[D::CoreDiode, D::Tail, D::IbSource, D::BiasSource, D::PDiode, D::PMirror, D::BufferDiode, D::BufferMirror]),
            bias: diode(p, s.p_w_nm, s.p_l_nm, 0.0),
        },
        SweptDevice {
            cell: "tsd_bandgap",
            devices: names(&[D::CoreCascode, D::IbCascode, D::PDiodeCascode, D::PMirrorCascode, D::BufferDiodeCascode, D::BufferMirrorCascode]),
            bias: diode(p, s.sc_w_nm, s.sc_l_nm, 0.3),
        },
        SweptDevice { cell: "tsd_bandgap", devices: names(&[D::InputA, D::InputB]), bias: diode(p, s.in_w_nm, s.in_l_nm, 2.0) },
        SweptDevice {
            cell: "tsd_bandgap",
            devices: names(&[D::DiodeA, D::DiodeB, D::MirrorA, D::MirrorB]),
            bias: diode(n, s.n_w_nm, s.n_l_nm, 0.0),
        },
        SweptDevice {
            cell: "tsd_bandgap",
            devices: names(&[D::MirrorBCascode, D::BufferInputCascode, D::Start]),
            bias: diode(n, s.sc_w_nm, s.sc_l_nm, 1.0),
        },
        SweptDevice { cell: "tsd_bandgap", devices: names(&[D::Cap, D::BufferCap]), bias: diode(n, s.cap_w_nm, s.cap_l_nm, 0.0) },
        SweptDevice { cell: "tsd_bandgap", devices: names(&[D::Follower, D::BufferFollower]), bias: diode(n, s.sf_w_nm, s.sf_l_nm, 1.3) },
        SweptDevice {
            cell: "tsd_bandgap",
            devices: names(&[D::SinkRef, D::Sink, D::SinkRefCascode, D::SinkCascode, D::BufferTail]),
            bias: diode(n, s.sink_w_nm, s.sink_l_nm, 0.0),
        },
        SweptDevice { cell: "tsd_bandgap", devices: names(&[D::BiasDiode]), bias: diode(n, s.nb_w_nm, s.nb_l_nm, 0.0) },
        SweptDevice { cell: "tsd_bandgap", devices: names(&[D::Release]), bias: diode(n, s.release_w_nm, s.release_l_nm, 0.0) },
        SweptDevice { cell: "tsd_bandgap", devices: names(&[D::BufferInput, D::BufferFeedback]), bias: diode(n, s.buf_w_nm, s.buf_l_nm, 0.5) },
    ]
}

/// Sweep V_EB of Q1 and Q2 at one PTAT current each over PAIR_SWEEP_C
fn measure_pair(run: &Path, current_a: f64, at_c: f64) -> Result<PairCurve, String> {
    let model = PNP.model();
    let mut deck = format!("* {model} pair over temperature\n");
    deck.push_str(&measure::model_text(&ModelCorner::typical())?);
    let kelvin = at_c + 273.15;
    deck.push_str(&format!("Bone 0 e1 I = {current_a:e}*(temper+273.15)/{kelvin:.2}\n"));
    deck.push_str(&format!("Bmany 0 e2 I = {current_a:e}*(temper+273.15)/{kelvin:.2}\n"));
    for index in 0..Q1_UNITS {
        deck.push_str(&format!("XQ1_{index} 0 0 e1 {model}\n"));
    }
    for index in 0..Q1_UNITS * RATIO {
        deck.push_str(&format!("XQ2_{index} 0 0 e2 {model}\n"));
    }
    let (low, high, step) = PAIR_SWEEP_C;
    deck.push_str(&format!(".control\ndc temp {low} {high} {step}\nwrdata one.txt v(e1)\nwrdata many.txt v(e2)\n.endc\n.end\n"));
    measure::run_deck(run, &deck)?;
    let one = measure::read_columns(&run.join("one.txt"))?;
    let many = measure::read_columns(&run.join("many.txt"))?;
    let expected = ((high - low) / step).round() as usize + 1;
    if one.len() != expected || many.len() != expected {
        return Err(format!("{}: PNP pair sweep gave {} and {} points, expected {expected}", run.display(), one.len(), many.len()));
    }
    let points = one.iter().zip(&many).map(|(a, b)| (a.0, a.1, b.1)).collect();
    PairCurve::new(points, current_a, at_c).map_err(|e| format!("{}: {e}", run.display()))
}

/// One diode-connected group for a gm/I measurement
struct Diode {
    name: &'static str,
    kind: MosKind,
    w_nm: i64,
    l_nm: i64,
    series: usize,
    current_a: f64,
    vsb: f64,
}

/// gm/I of diode-connected stacks, each at its current stepped by 1.2 each way
fn measure_gm(run: &Path, diodes: &[Diode], temp_c: f64) -> Result<Vec<f64>, String> {
    let mut deck = String::from("* gm/I of the bandgap's matched groups\n");
    deck.push_str(&measure::model_text(&ModelCorner::typical())?);
    deck.push_str("Vtop top 0 6\nVscale k 0 1\n");
    for (index, diode) in diodes.iter().enumerate() {
        let size = format!("w={} l={}", microns(diode.w_nm), microns(diode.l_nm));
        let net = |level: usize| if level == 0 { format!("s{index}") } else { format!("n{index}_{level}") };
        let gate = format!("g{index}");
        match diode.kind {
            MosKind::Pfet5 => {
                // Hold the source below the body, and pull the current out of the gate
                deck.push_str(&format!("Vs{index} top s{index} {}\n", diode.vsb));
                for level in 0..diode.series {
                    let drain = if level + 1 == diode.series { gate.clone() } else { net(level + 1) };
                    deck.push_str(&format!("X{index}_{level} {drain} {gate} {} top {} {size}\n", net(level), diode.kind.model()));
                }
                deck.push_str(&format!("B{index} {gate} 0 I = {:e}*v(k)\n", diode.current_a));
            }
            MosKind::Nfet5 => {
                deck.push_str(&format!("Vs{index} s{index} 0 {}\n", diode.vsb));
                for level in 0..diode.series {
                    let drain = if level + 1 == diode.series { gate.clone() } else { net(level + 1) };
                    deck.push_str(&format!("X{index}_{level} {drain} {gate} {} 0 {} {size}\n", net(level), diode.kind.model()));
                }
                deck.push_str(&format!("B{index} top {gate} I = {:e}*v(k)\n", diode.current_a));
            }
        }
    }
    deck.push_str(&format!(".control\noption temp={temp_c}\n"));
    for (step, scale) in [1.0 / 1.2, 1.2].iter().enumerate() {
        deck.push_str(&format!("alter vscale dc = {scale}\nop\n"));
        for index in 0..diodes.len() {
            deck.push_str(&format!("let v{index}_{step} = abs(v(g{index})-v(s{index}))\nprint v{index}_{step}\n"));
        }
    }
    deck.push_str(".endc\n.end\n");
    let text = measure::run_deck(run, &deck)?;
    let mut result = Vec::new();
    for (index, diode) in diodes.iter().enumerate() {
        let low = printed(&text, &format!("v{index}_0"))?;
        let high = printed(&text, &format!("v{index}_1"))?;
        let gm_over_i = 1.44f64.ln() / (high - low);
        if !(gm_over_i.is_finite() && gm_over_i > 0.0) {
            return Err(format!("{}: the {} diode does not rise with current", run.display(), diode.name));
        }
        result.push(gm_over_i);
    }
    Ok(result)
}

/// Current of each PMOS stack on K, one core branch being `branch_a`
fn stack_current(s: &BandgapSizing, branch_a: f64) -> f64 {
    2.0 * branch_a / s.core_stacks as f64
}

/// Measure everything the bandgap sizer needs
pub fn measure(root: &Path, spec: &Spec) -> Result<BandgapData, String> {
    let base = base_sizing();
    let branch = spec.ib_a / 2.0;
    let middle = spec.codes_c[spec.codes_c.len() / 2];

    // Sweep the pair over temperature at the core's own current
    println!("puktrip: sweeping the bandgap's PNP pair");
    let pair = measure_pair(&root.join("pair"), branch, spec.ib_at_c)?;

    // Measure the resistor unit, typical at the middle code and low at the worst point
    let typical = ModelCorner::typical();
    let low = ModelCorner::new("tt", WORST_RES);
    let temps = [middle, WORST_TEMP_C];
    let unit = |name: &str, corner: &ModelCorner, l_nm: i64| {
        measure::resistor(&root.join(name), corner, RES_WIDTH, l_nm, &temps)
    };
    let short = unit("res_short", &typical, RES_SHORT_NM)?;
    let long = unit("res_long", &typical, RES_LONG_NM)?;
    let short_low = unit("res_short_low", &low, RES_SHORT_NM)?;
    let long_low = unit("res_long_low", &low, RES_LONG_NM)?;
    let res_mid = ResUnit::from_pair(short[0].1, long[0].1)?;
    let res_worst = ResUnit::from_pair(short_low[1].1, long_low[1].1)?;
    let leak = measure::resistor(&root.join("leak_low"), &low, base.leak_width, base.leak_l_nm, &temps)?;

    // Measure gm/I of the matched groups at their currents
    let stack = stack_current(&base, branch);
    let tail = stack * base.tail_stacks as f64;
    let side = tail / 2.0;
    let mirror = side * base.mirror_stacks as f64 / base.diode_stacks as f64;
    let buffer_side = stack * base.ib_stacks as f64 / base.sink_ref as f64 / 2.0;
    let diodes = [
        Diode { name: "input", kind: MosKind::Pfet5, w_nm: base.in_w_nm, l_nm: base.in_l_nm, series: 1, current_a: side / base.inputs as f64, vsb: 2.0 },
        Diode { name: "NMOS mirror", kind: MosKind::Nfet5, w_nm: base.n_w_nm, l_nm: base.n_l_nm, series: base.n_stack, current_a: mirror, vsb: 0.0 },
        Diode { name: "PMOS mirror", kind: MosKind::Pfet5, w_nm: base.p_w_nm, l_nm: base.p_l_nm, series: base.pm_stack, current_a: mirror, vsb: 0.0 },
        Diode { name: "buffer input", kind: MosKind::Nfet5, w_nm: base.buf_w_nm, l_nm: base.buf_l_nm, series: 1, current_a: buffer_side / base.buf_inputs as f64, vsb: 0.5 },
        Diode { name: "buffer load", kind: MosKind::Pfet5, w_nm: base.p_w_nm, l_nm: base.p_l_nm, series: base.buf_load_stack, current_a: buffer_side, vsb: 0.0 },
    ];
    let gm = measure_gm(&root.join("gm"), &diodes, middle)?;
    let gm = Transconductances { input: gm[0], n_mirror: gm[1], p_mirror: gm[2], buffer_input: gm[3], buffer_load: gm[4] };

    // Read the kit's mismatch and declared resistor TC
    let mismatch = BandgapMismatch {
        pmos_vth: kit_mismatch("vth0_sky130_fd_pr__pfet_g5v0d10v5")?,
        // The 5 V NMOS draws its threshold mismatch twice (models_fet.spice), so it counts √2 times
        nmos_vth: kit_mismatch("vth0_sky130_fd_pr__nfet_g5v0d10v5")? * 2f64.sqrt(),
        res: kit_mismatch("sky130_fd_pr__res_xhigh_po")?,
        pnp_is: kit_mismatch("sky130_fd_pr__pnp_05v5_W0p68L0p68_is")? * PNP_MISMATCH_SHARE,
    };
    let declared = restc::kit_tc(&root.join("kit_tc"), &typical)?.tc;

    // Sweep every MOS size of the cell over temperature
    println!("puktrip: sweeping every MOS size of tsd_bandgap from {} to {} C", SWEEP_TEMPS_C.0, SWEEP_TEMPS_C.1);
    let swept = sweep_devices(&root.join("sweeps"), &bandgap_devices(&base))?;
    Ok(BandgapData { pair, res_mid, res_worst, leak_unit_worst_ohm: leak[1].1, gm, mismatch, declared, swept })
}

/// VBG at one code
#[derive(Clone, Debug, PartialEq)]
pub struct CodeVbg {
    pub code_c: f64,
    pub vbg_v: f64,
}

/// One part of the mismatch budget of VBG
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetPart {
    pub part: String,
    /// Sigma at the opamp input, in V, or zero for a part that reaches VBG directly
    pub input_v: f64,
    /// Sigma at VBG, in V
    pub vbg_v: f64,
}

/// The mismatch budget
#[derive(Clone, Debug, PartialEq)]
pub struct OffsetBudget {
    pub parts: Vec<OffsetPart>,
    /// Gain from the opamp's input offset to VBG
    pub gain: f64,
    /// Opamp input offset sigma and sigma(VBG), in V
    pub offset_v: f64,
    pub sigma_vbg_v: f64,
}

/// Supply current at the worst point
#[derive(Clone, Debug, PartialEq)]
pub struct SupplyBudget {
    pub branch_a: f64,
    /// Total as ngspice models the resistors and with their declared TC, in A
    pub total_a: f64,
    pub declared_a: f64,
    /// Each branch, named, as ngspice models the resistors, in A
    pub lines: Vec<(String, f64)>,
}

/// The sized bandgap and the figures that justify it
#[derive(Clone, Debug, PartialEq)]
pub struct BandgapDesign {
    pub sizing: BandgapSizing,
    pub branch_a: f64,
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    /// R1/R2 wanted for a zero TC at the middle code, and as drawn
    pub ratio_wanted: f64,
    pub ratio: f64,
    /// Temperature at which the drawn ratio zeroes the TC, in C
    pub tc_zero_c: f64,
    /// VBG at the middle code and at each code, in V
    pub vbg_v: f64,
    pub codes: Vec<CodeVbg>,
    /// Spread of VBG over the codes' window, and the largest deviation from VBG at the middle code with its temperature, in V and C
    pub spread_v: f64,
    pub worst_v: f64,
    pub worst_c: f64,
    pub ib_a: f64,
    pub offset: OffsetBudget,
    pub supply: SupplyBudget,
}

/// The point of largest distance from a target, signed, among (temperature, value) points
pub fn worst_deviation(points: &[(f64, f64)], target: f64) -> Result<(f64, f64), String> {
    let worst = points
        .iter()
        .filter(|(_, v)| v.is_finite())
        .max_by(|a, b| (a.1 - target).abs().total_cmp(&(b.1 - target).abs()))
        .ok_or("no finite point to judge")?;
    if points.iter().any(|(_, v)| !v.is_finite()) {
        return Err("a point is not a number".to_string());
    }
    Ok((worst.0, worst.1 - target))
}

/// Predicted VBG at a temperature for a ratio
pub fn vbg_at(pair: &PairCurve, ratio: f64, temp_c: f64) -> Result<f64, String> {
    Ok(pair.veb1(temp_c)? + ratio * pair.delta(temp_c)?)
}

/// dVBG/dT for a ratio, in V/K
fn vbg_slope(pair: &PairCurve, ratio: f64, temp_c: f64) -> Result<f64, String> {
    Ok(pair.veb1_slope(temp_c)? + ratio * pair.delta_slope(temp_c)?)
}

/// Gain from an offset at the opamp's input to VBG
///
/// With A held at B plus the offset, the branch currents part by offset/R1,
/// and the core current moves by offset (1 + V_T/(I R1) + R2/R1) / R2.
pub fn offset_gain(vt: f64, branch_a: f64, r1_ohm: f64, r2_ohm: f64) -> f64 {
    (vt / branch_a + r1_ohm) * (1.0 + vt / (branch_a * r1_ohm) + r2_ohm / r1_ohm) / r2_ohm
}

/// Sigma of a threshold difference between two groups of gate areas, in V
fn pair_sigma(coefficient: f64, area_a_um2: f64, area_b_um2: f64) -> f64 {
    coefficient * (1.0 / area_a_um2 + 1.0 / area_b_um2).sqrt()
}

fn area_um2(w_nm: i64, l_nm: i64, count: usize) -> f64 {
    (w_nm * l_nm) as f64 / 1e6 * count as f64
}

fn push(parts: &mut Vec<OffsetPart>, part: &str, input_v: f64, vbg_v: f64) {
    parts.push(OffsetPart { part: part.to_string(), input_v, vbg_v });
}

/// The mismatch budget of a sizing
pub fn offset_budget(s: &BandgapSizing, data: &BandgapData, design: &CoreValues) -> OffsetBudget {
    let m = &data.mismatch;
    let vt = thermal_voltage(design.middle_c);
    let gain = offset_gain(vt, design.branch_a, design.r1_ohm, design.r2_ohm);
    let mut parts = Vec::new();

    // Add the input pair, the mirrors referred to the input, the PNPs and R1A against R1B
    let input = pair_sigma(m.pmos_vth, area_um2(s.in_w_nm, s.in_l_nm, s.inputs), area_um2(s.in_w_nm, s.in_l_nm, s.inputs));
    push(&mut parts, "opamp input pair", input, gain * input);
    // A mirror's error current meets the pair's output current scaled by the
    // same mirror ratio, so its threshold error counts by the gm/I ratio alone
    let n_area = |stacks| area_um2(s.n_w_nm, s.n_l_nm, s.n_stack * stacks);
    let n_mirror = pair_sigma(m.nmos_vth, n_area(s.diode_stacks), n_area(s.mirror_stacks)) * data.gm.n_mirror / data.gm.input;
    push(&mut parts, "opamp NMOS mirror M3 to M5", n_mirror, gain * n_mirror);
    push(&mut parts, "opamp NMOS mirror M4 to M6", n_mirror, gain * n_mirror);
    let p_area = area_um2(s.p_w_nm, s.p_l_nm, s.pm_stack);
    let p_mirror = pair_sigma(m.pmos_vth, p_area, p_area) * data.gm.p_mirror / data.gm.input;
    push(&mut parts, "opamp PMOS mirror M8 to M9", p_mirror, gain * p_mirror);
    let log_t = ((design.middle_c + 273.15) / (PNP_TREF_C + 273.15)).ln();
    let pnp = vt * m.pnp_is * (1.0 + PNP_XTI * log_t) * (1.0 / s.q1_units as f64 + 1.0 / (s.q1_units * s.ratio) as f64).sqrt();
    push(&mut parts, "PNP saturation current and XTI", pnp, gain * pnp);
    let res_width_um = s.res_width.nm() as f64 / 1e3;
    let res_sigma = |units: usize| m.res / (units as f64 * res_width_um * s.res_l_nm as f64 / 1e3).sqrt();
    let r1 = vt * 2f64.sqrt() * res_sigma(s.r1_units);
    push(&mut parts, "R1A against R1B", r1, gain * r1);
    let offset = parts.iter().map(|p| p.input_v * p.input_v).sum::<f64>().sqrt();

    // Add the parts that reach VBG directly: the ratio R1/R2 and the buffer
    let ratio = (design.vbg_v - design.veb1_v) * (res_sigma(s.r1_units).powi(2) + res_sigma(s.r2_units).powi(2)).sqrt();
    push(&mut parts, "ratio R1/R2", 0.0, ratio);
    let buffer_input = pair_sigma(m.nmos_vth, area_um2(s.buf_w_nm, s.buf_l_nm, s.buf_inputs), area_um2(s.buf_w_nm, s.buf_l_nm, s.buf_inputs));
    push(&mut parts, "buffer input pair", 0.0, buffer_input);
    let b_area = area_um2(s.p_w_nm, s.p_l_nm, s.buf_load_stack);
    let buffer_load = pair_sigma(m.pmos_vth, b_area, b_area) * data.gm.buffer_load / data.gm.buffer_input;
    push(&mut parts, "buffer PMOS mirror", 0.0, buffer_load);
    let sigma_vbg = parts.iter().map(|p| p.vbg_v * p.vbg_v).sum::<f64>().sqrt();
    OffsetBudget { parts, gain, offset_v: offset, sigma_vbg_v: sigma_vbg }
}

/// Refuse an opamp offset or a sigma(VBG) past its limit
pub fn check_offset(budget: &OffsetBudget) -> Result<(), String> {
    if !(budget.offset_v <= OFFSET_MAX_V) {
        return Err(format!(
            "the opamp's input offset sigma of {:.3} mV is past {:.1} mV",
            budget.offset_v * 1e3,
            OFFSET_MAX_V * 1e3
        ));
    }
    if !(budget.sigma_vbg_v <= SIGMA_TARGET_V) {
        return Err(format!(
            "sigma(VBG) of {:.2} mV is past the design target of {:.1} mV",
            budget.sigma_vbg_v * 1e3,
            SIGMA_TARGET_V * 1e3
        ));
    }
    Ok(())
}

/// The supply current at the worst point, each line a branch on K or the leaker
pub fn supply_budget(s: &BandgapSizing, data: &BandgapData, r2_units: usize) -> Result<SupplyBudget, String> {
    let r2 = r2_units as f64 * data.res_worst.ohm(s.res_l_nm);
    let branch = data.pair.delta(WORST_TEMP_C)? / r2;
    let stack = stack_current(s, branch);
    let tail = stack * s.tail_stacks as f64;
    let ib = stack * s.ib_stacks as f64;
    let lines = vec![
        ("core branches".to_string(), 2.0 * branch),
        ("opamp tail".to_string(), tail),
        ("opamp mirrors".to_string(), tail * s.mirror_stacks as f64 / s.diode_stacks as f64),
        ("IB reference".to_string(), ib),
        ("sink cascode bias".to_string(), stack * s.p_stack as f64 / s.bias_stack as f64),
        ("buffer tail".to_string(), ib / s.sink_ref as f64),
        ("start-up leaker".to_string(), WORST_VDD / (s.leak_units as f64 * data.leak_unit_worst_ohm)),
    ];
    let total: f64 = lines.iter().map(|l| l.1).sum();

    // Scale every line, which a resistor sets, by the declared TC from 27 C
    let growth = data.declared.factor(27.0) / data.declared.factor(WORST_TEMP_C);
    if !(growth.is_finite() && growth > 0.0) {
        return Err("the declared resistor TC gives no factor at the worst point".to_string());
    }
    Ok(SupplyBudget { branch_a: branch, total_a: total, declared_a: total * growth, lines })
}

/// Refuse a supply current past either budget line
pub fn check_supply(budget: &SupplyBudget, lines: (f64, f64)) -> Result<(), String> {
    for (label, value, limit) in [
        ("as ngspice models the resistors", budget.total_a, lines.0),
        ("with the declared resistor TC", budget.declared_a, lines.1),
    ] {
        if !(value <= limit) {
            return Err(format!(
                "the supply current of {:.3} uA at {WORST_VDD} V, {WORST_TEMP_C} C, {WORST_PROCESS} with {WORST_RES} resistors {label} is past {:.1} uA",
                value * 1e6,
                limit * 1e6
            ));
        }
    }
    Ok(())
}

/// The core's values that the offset budget needs
#[derive(Clone, Debug, PartialEq)]
pub struct CoreValues {
    pub middle_c: f64,
    pub branch_a: f64,
    pub r1_ohm: f64,
    pub r2_ohm: f64,
    pub vbg_v: f64,
    pub veb1_v: f64,
}

/// Size the bandgap from measured data
pub fn size(spec: &Spec, data: &BandgapData) -> Result<BandgapDesign, String> {
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let pair = &data.pair;
    let mut s = base_sizing();

    // Set R2 for the core current, half of IB at its temperature
    let branch = spec.ib_at(middle) / 2.0;
    let delta = pair.delta(middle)?;
    let unit = delta / branch / R2_UNITS as f64;
    s.res_l_nm = data.res_mid.length(unit);
    if s.res_l_nm < RES_MIN_NM {
        return Err(format!("the resistor unit of {} nm is shorter than {RES_MIN_NM} nm", s.res_l_nm));
    }
    let unit = data.res_mid.ohm(s.res_l_nm);
    let r2 = R2_UNITS as f64 * unit;

    // Set R1 for a zero TC at the middle code, in whole units
    let ratio_wanted = -pair.veb1_slope(middle)? / pair.delta_slope(middle)?;
    if !(ratio_wanted.is_finite() && ratio_wanted > 0.0) {
        return Err(format!("the PNP pair gives no positive R1/R2 for a zero TC at {middle} C"));
    }
    s.r1_units = (ratio_wanted * R2_UNITS as f64).round() as usize;
    let ratio = s.r1_units as f64 / R2_UNITS as f64;
    let r1 = s.r1_units as f64 * unit;
    let tc_zero_c = tc_zero(pair, ratio, middle)?;

    // Predict VBG at each code and over the window
    let vbg = vbg_at(pair, ratio, middle)?;
    let codes: Vec<CodeVbg> =
        spec.codes_c.iter().map(|c| Ok(CodeVbg { code_c: *c, vbg_v: vbg_at(pair, ratio, *c)? })).collect::<Result<_, String>>()?;
    let (low, high) = (spec.codes_c[0], spec.codes_c[spec.codes_c.len() - 1]);
    let mut window = Vec::new();
    let mut temp = low;
    while temp <= high + 1e-9 {
        window.push((temp, vbg_at(pair, ratio, temp)?));
        temp += 1.0;
    }
    let values: Vec<f64> = window.iter().map(|p| p.1).collect();
    let spread = values.iter().cloned().fold(f64::NEG_INFINITY, f64::max) - values.iter().cloned().fold(f64::INFINITY, f64::min);
    let (worst_c, worst_v) = worst_deviation(&window, vbg)?;

    // Size the inputs: the fewest units that meet the offset and sigma targets
    let core = CoreValues { middle_c: middle, branch_a: delta / r2, r1_ohm: r1, r2_ohm: r2, vbg_v: vbg, veb1_v: pair.veb1(middle)? };
    let (first, last, step) = INPUTS_TRIED;
    let mut chosen = None;
    let mut last_error = String::new();
    for inputs in (first..=last).step_by(step) {
        s.inputs = inputs;
        let budget = offset_budget(&s, data, &core);
        match check_offset(&budget) {
            Ok(()) => {
                chosen = Some(budget);
                break;
            }
            Err(error) => last_error = error,
        }
    }
    let offset = chosen.ok_or_else(|| format!("no opamp input of up to {last} units per side meets the targets: {last_error}"))?;

    // Check the supply current at the worst point
    let supply = supply_budget(&s, data, R2_UNITS)?;
    check_supply(&supply, budget_lines(spec))?;
    let ib = 2.0 * core.branch_a * s.ib_stacks as f64 / s.core_stacks as f64 * s.sink_out as f64 / s.sink_ref as f64;
    Ok(BandgapDesign {
        sizing: s,
        branch_a: core.branch_a,
        r1_ohm: r1,
        r2_ohm: r2,
        ratio_wanted,
        ratio,
        tc_zero_c,
        vbg_v: vbg,
        codes,
        spread_v: spread,
        worst_v,
        worst_c,
        ib_a: ib,
        offset,
        supply,
    })
}

/// Temperature near the middle code at which VBG's slope crosses zero, by bisection
fn tc_zero(pair: &PairCurve, ratio: f64, middle: f64) -> Result<f64, String> {
    let (mut low, mut high) = (middle - 60.0, middle + 25.0);
    let first = pair.points[1].0;
    let last = pair.points[pair.points.len() - 2].0;
    low = low.max(first);
    high = high.min(last);
    let slope = |t: f64| vbg_slope(pair, ratio, t);
    if slope(low)?.signum() == slope(high)?.signum() {
        return Err(format!("VBG's TC does not cross zero between {low} and {high} C"));
    }
    for _ in 0..40 {
        let mid = 0.5 * (low + high);
        if slope(mid)?.signum() == slope(low)?.signum() {
            low = mid;
        } else {
            high = mid;
        }
    }
    Ok(0.5 * (low + high))
}

/// Refuse a specification's ladder.vbg that the bandgap cannot give
pub fn check_spec_vbg(spec: &Spec, design: &BandgapDesign) -> Result<(), String> {
    let gap = spec.vbg - design.vbg_v;
    if !(gap.abs() <= VBG_KEY_TOLERANCE_V) {
        return Err(format!(
            "ladder.vbg: {:.4} V lies {:+.1} mV from the {:.4} V that tsd_bandgap gives at {} C, past {:.0} mV; write the bandgap's value",
            spec.vbg,
            gap * 1e3,
            design.vbg_v,
            spec.codes_c[spec.codes_c.len() / 2],
            VBG_KEY_TOLERANCE_V * 1e3
        ));
    }
    Ok(())
}

/// VBG and IB of the cell at the middle code, with the kit's resistors and with the declared TC
#[derive(Clone, Debug, PartialEq)]
pub struct DeclaredFigures {
    pub temp_c: f64,
    pub tc: ResistorTc,
    /// (VBG in V, IB in A) with the kit's resistors, which ngspice holds flat
    pub flat: (f64, f64),
    /// The same with every res_xhigh_po of the cell carrying the declared tc1 and tc2
    pub declared: (f64, f64),
}

/// Supply of the sizer's own runs of the cell, that of the typical corner
pub const OPERATING_VDD: f64 = 4.5;

/// A deck that walks the cell from 27 C to a temperature and prints VBG and IB
pub fn operating_deck(models: &str, cell: &str, load_ohm: f64, temp_c: f64) -> String {
    let mut control = bandgap_bench::solve(bandgap_bench::GUESS_TEMP_C, "");
    control.push_str(&bandgap_bench::walk(bandgap_bench::GUESS_TEMP_C, temp_c, bandgap_bench::TEMP_STEP_C));
    control.push_str(&format!("option temp={temp_c}\nop\nlet vbg = v(vbg)\nlet ib = -i(vib)\necho \"vbg = $&vbg\"\necho \"ib = $&ib\"\n"));
    format!(
        "* tsd_bandgap at {temp_c} C\n.param vdd={OPERATING_VDD}\n.option reltol=1e-5\n{models}{cell}{circuit}.control\n{control}.endc\n.end\n",
        circuit = bandgap_bench::circuit(&format!("Rload load 0 {load_ohm:e}\n"), false),
    )
}

/// Run the cell at the middle code with the kit's resistors and with the declared TC
pub fn declared_tc(root: &Path, spec: &Spec, design: &BandgapDesign) -> Result<DeclaredFigures, String> {
    let middle = spec.codes_c[spec.codes_c.len() / 2];
    let corner = ModelCorner::typical();
    let cell = cell_spice(&bandgap_cell(&design.sizing), &[]);
    let kit = restc::kit_tc(&root.join("kit_tc"), &corner)?;
    let declared = Replacement::measured(&root.join("units"), &corner, kit.tc, &[&cell])?;
    let models = measure::model_text(&corner)?;
    let load = design.vbg_v / spec.ladder_a;
    let decks = [
        ("flat", operating_deck(&models, &cell, load, middle)),
        ("declared", operating_deck(&format!("{models}{}", declared.tc.model_card()), &declared.apply(&cell)?, load, middle)),
    ];
    println!("puktrip: running tsd_bandgap at {middle} C with the kit's resistors and with their declared TC");
    let outputs: Vec<Result<String, String>> = std::thread::scope(|scope| {
        let handles: Vec<_> = decks
            .iter()
            .map(|(tag, deck)| {
                let folder = root.join(tag);
                scope.spawn(move || measure::run_deck(&folder, deck))
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("run thread panicked".into()))).collect()
    });
    let mut figures = Vec::new();
    for output in outputs {
        let text = output?;
        figures.push(read_operating(&text)?);
    }
    Ok(DeclaredFigures { temp_c: middle, tc: kit.tc, flat: figures[0], declared: figures[1] })
}

/// Read VBG and IB of an operating deck, refusing a value off the bandgap's range
pub fn read_operating(text: &str) -> Result<(f64, f64), String> {
    let vbg = printed(text, "vbg")?;
    let ib = printed(text, "ib")?;
    if !(vbg > 1.0 && vbg < 1.5) {
        return Err(format!("VBG of {vbg:.4} V lies outside 1 to 1.5 V; the cell did not reach its operating point"));
    }
    if !(ib > 0.0 && ib < 10e-6) {
        return Err(format!("IB of {:.4} uA lies outside 0 to 10 uA", ib * 1e6));
    }
    Ok((vbg, ib))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A pair whose ΔV_EB is V_T ln 24 and whose Q1 falls 1.8 mV/K at 175 C, faster when hotter
    fn pair() -> PairCurve {
        let points = (0..=245)
            .map(|k| {
                let t = -40.0 + k as f64;
                let one = 0.78 - 1.8e-3 * (t + 40.0) - 2e-6 * (t - 175.0) * (t - 175.0) + 2e-6 * 215.0 * 215.0;
                (t, one, one - thermal_voltage(t) * 24f64.ln())
            })
            .collect();
        PairCurve::new(points, 0.5e-6, 175.0).unwrap()
    }

    #[test]
    fn pair_refuses_missing_garbled_and_swapped_sweeps() {
        assert!(PairCurve::new(vec![(1.0, 0.6, 0.5), (2.0, 0.6, 0.5)], 1e-6, 175.0).is_err());
        assert!(PairCurve::new(vec![(1.0, 0.6, 0.5), (2.0, f64::NAN, 0.5), (3.0, 0.6, 0.5)], 1e-6, 175.0).is_err());
        assert!(PairCurve::new(vec![(1.0, 0.6, 0.5), (2.0, 0.5, 0.6), (3.0, 0.6, 0.5)], 1e-6, 175.0)
            .unwrap_err()
            .contains("does not sit below Q1"));
        assert!(PairCurve::new(vec![(2.0, 0.6, 0.5), (1.0, 0.6, 0.5), (3.0, 0.6, 0.5)], 1e-6, 175.0).is_err());
    }

    #[test]
    fn ratio_zeroes_the_slope_by_hand() {
        let pair = pair();
        let slope = pair.delta_slope(175.0).unwrap();
        assert!((slope - K_LN24).abs() < 1e-9, "{slope}");
        let ratio = 1.8e-3 / K_LN24;
        assert!(vbg_slope(&pair, ratio, 175.0).unwrap().abs() < 1e-12);
        assert!((tc_zero(&pair, ratio, 175.0).unwrap() - 175.0).abs() < 1.0);
    }

    const K_LN24: f64 = crate::measure::K_OVER_Q * 3.178_053_830_347_945_6;

    #[test]
    fn gain_is_ratio_plus_a_little() {
        let gain = offset_gain(0.0386, 0.5e-6, 1.911e6, 0.2466e6);
        assert!((gain - 9.42).abs() < 0.02, "{gain}");
        assert!(offset_gain(0.0386, 0.5e-6, 1.0e6, 0.2466e6) < gain);
    }

    fn budget(offset_v: f64, sigma_vbg_v: f64) -> OffsetBudget {
        OffsetBudget { parts: vec![], gain: 9.4, offset_v, sigma_vbg_v }
    }

    #[test]
    fn offset_just_past_either_target_is_refused() {
        assert!(check_offset(&budget(OFFSET_MAX_V, SIGMA_TARGET_V)).is_ok());
        assert!(check_offset(&budget(OFFSET_MAX_V * 1.001, 1e-3)).unwrap_err().contains("input offset sigma of 1.001 mV"));
        let past = format!("sigma(VBG) of {:.2} mV", SIGMA_TARGET_V * 1.001e3);
        assert!(check_offset(&budget(0.5e-3, SIGMA_TARGET_V * 1.001)).unwrap_err().contains(&past));
        assert!(check_offset(&budget(f64::NAN, 1e-3)).is_err());
    }

    fn supply(total_a: f64, declared_a: f64) -> SupplyBudget {
        SupplyBudget { branch_a: 0.6e-6, total_a, declared_a, lines: vec![] }
    }

    #[test]
    fn supply_just_past_either_budget_is_refused() {
        let lines = (BUDGET_A, BUDGET_DECLARED_A);
        assert!(check_supply(&supply(BUDGET_A, BUDGET_DECLARED_A), lines).is_ok());
        assert!(check_supply(&supply(BUDGET_A * 1.001, 5e-6), lines).unwrap_err().contains("as ngspice models the resistors is past 4.0 uA"));
        assert!(check_supply(&supply(3e-6, BUDGET_DECLARED_A * 1.001), lines).unwrap_err().contains("declared resistor TC is past 6.2 uA"));
        assert!(check_supply(&supply(f64::NAN, 1e-6), lines).is_err());
    }

    #[test]
    fn budget_lines_follow_ib_at_175_c() {
        // Check by hand: 1 uA at 27 C is 1.4928 uA at 175 C, so the lines grow by that ratio
        let mut spec = crate::spec::load(std::path::Path::new("specs/tsd.toml"), std::path::Path::new("signoff/tsd.limits.toml")).unwrap();
        assert_eq!(budget_lines(&spec), (4e-6, 6.2e-6));
        spec.ib_at_c = 27.0;
        let (line, declared) = budget_lines(&spec);
        assert!((line - 4e-6 * 448.15 / 300.15).abs() < 1e-15 && (declared - 6.2e-6 * 448.15 / 300.15).abs() < 1e-15);
    }

    #[test]
    fn spec_vbg_far_from_the_bandgap_is_refused_with_the_key() {
        let mut spec = crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).unwrap();
        let design = BandgapDesign {
            sizing: base_sizing(),
            branch_a: 0.5e-6,
            r1_ohm: 1.9e6,
            r2_ohm: 0.25e6,
            ratio_wanted: 7.7,
            ratio: 7.75,
            tc_zero_c: 175.0,
            vbg_v: 1.3160,
            codes: vec![],
            spread_v: 0.0,
            worst_v: 0.0,
            worst_c: 175.0,
            ib_a: 1e-6,
            offset: budget(0.8e-3, 7e-3),
            supply: supply(3e-6, 5e-6),
        };
        spec.vbg = 1.3160 + VBG_KEY_TOLERANCE_V * 0.99;
        assert!(check_spec_vbg(&spec, &design).is_ok());
        spec.vbg = 1.3160 - VBG_KEY_TOLERANCE_V * 1.01;
        assert!(check_spec_vbg(&spec, &design).unwrap_err().starts_with("ladder.vbg:"));
        spec.vbg = 1.2;
        assert!(check_spec_vbg(&spec, &design).unwrap_err().contains("-116.0 mV"));
    }

    #[test]
    fn operating_reader_refuses_missing_garbled_and_zero_state_values() {
        assert_eq!(read_operating("vbg = 1.3160\nib = 1.01e-06\n").unwrap(), (1.316, 1.01e-6));
        assert!(read_operating("vbg = 1.3160\n").unwrap_err().contains("no value of ib"));
        assert!(read_operating("vbg = nan\nib = 1e-6\n").is_err());
        assert!(read_operating("vbg = 2.1e-05\nib = 1e-12\n").unwrap_err().contains("did not reach its operating point"));
    }

    #[test]
    fn worst_deviation_in_either_order() {
        let points = [(165.0, 1.3162), (175.0, 1.3166), (185.0, 1.3171)];
        let (temp, deviation) = worst_deviation(&points, 1.3166).unwrap();
        assert_eq!(temp, 185.0);
        assert!((deviation - 0.5e-3).abs() < 1e-9);
        let reversed = [points[2], points[1], points[0]];
        assert_eq!(worst_deviation(&reversed, 1.3166).unwrap().0, 185.0);
        let below = [(165.0, 1.3150), (175.0, 1.3166), (185.0, 1.3171)];
        let (temp, deviation) = worst_deviation(&below, 1.3166).unwrap();
        assert!(temp == 165.0 && deviation < 0.0);
        assert!(worst_deviation(&[], 1.3).is_err());
        assert!(worst_deviation(&[(165.0, f64::NAN), (175.0, 1.3)], 1.3).is_err());
    }

    #[test]
    fn resistor_unit_inverts() {
        let unit = ResUnit::from_pair(15_000.0, 59_310.0).unwrap();
        assert!((unit.ohm(unit.length(30_000.0)) - 30_000.0).abs() < 10.0);
        assert!(ResUnit::from_pair(15_000.0, 14_000.0).is_err());
    }

}
