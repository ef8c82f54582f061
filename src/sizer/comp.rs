//! Comparator sizer

use std::path::Path;

use crate::cells::{comp_cell, CompSizing, COMP_PORTS};
use crate::circuit::MosKind;
use crate::measure::{self, model_text, printed, run_deck, ModelCorner, MosBias};
use crate::netlist::{cell_spice, microns};
use crate::spec::Spec;

use super::sweep::{sweep_devices, SweptDevice};

/// PMOS unit of the master, tail, second stage and hold charger
pub const P_W_NM: i64 = 5000;
pub const P_L_NM: i64 = 1000;
/// Master diode, its cascode, tail, tail cascode and second-stage units
pub const MASTER_UNITS: usize = 2;
pub const CASCODE_UNITS: usize = 4;
pub const TAIL_UNITS: usize = 2;
pub const TAIL_CASCODE_UNITS: usize = 4;
pub const SECOND_UNITS: usize = 1;
/// Hold charger units in series, so that it carries about IB/8
pub const CHARGER_STACK: usize = 4;
/// Input unit; 5 V PMOS of 2 um or longer misbehave in the models above about 167 C
pub const IN_W_NM: i64 = 20_000;
pub const IN_L_NM: i64 = 1500;
/// Input units a side tried, in steps of two so that two rows share them
pub const IN_UNITS: (usize, usize) = (4, 64);
/// NMOS unit of the load and the second stage
pub const N_W_NM: i64 = 2000;
pub const N_L_NM: i64 = 4000;
/// Load stacks tried: units in series and stacks side by side, both even,
/// since the second stage takes half of each at the load's W/L
pub const LOAD_STACKS: [usize; 4] = [2, 4, 6, 8];
pub const LOAD_PARALLEL: [usize; 2] = [2, 4];
/// Logic units
pub const LOGIC_N: (i64, i64) = (1000, 1000);
pub const LOGIC_P: (i64, i64) = (2000, 1000);
/// Hold capacitor unit and count
pub const CAP_W_NM: i64 = 10_000;
pub const CAP_L_NM: i64 = 5000;
pub const CAP_UNITS: usize = 6;

/// Offset sigma that the sizer aims at, in V, below the limit so that a 40-sample estimate passes
pub const SIGMA_TARGET_V: f64 = 0.7e-3;
/// Largest offset sigma allowed, in V
pub const SIGMA_MAX_V: f64 = 1.0e-3;
/// Instances in each mismatch deck, and its seed
pub const MISMATCH_INSTANCES: usize = 160;
pub const MISMATCH_SEED: u32 = 1;
/// Source-to-well voltage of the input unit when measured, near its value at the design point
pub const INPUT_VSB: f64 = 2.5;
/// Input units a side at which the input unit is measured
pub const INPUT_REFERENCE_UNITS: usize = 20;

/// Lowest V_SD of the input pair at the lowest common mode, in V
pub const INPUT_VSD_MIN: f64 = 0.2;
/// Largest error of the tail over IB against the drawn ratio at any check point
pub const TAIL_RATIO_TOLERANCE: f64 = 0.05;
/// Lowest IB pin, which the bandgap's wide-swing sink needs, at ss, -40 C and the least supply
pub const PIN_MIN_V: f64 = 0.7;
/// Common modes of the offset bench, in V
pub const COMMON_MODES: [f64; 3] = [0.35, 0.5, 0.9];
/// Lowest tap seen cold, with V_NTC at its cold value, for the decision check
pub const COLD_POINT: (f64, f64) = (0.45, 0.9);

/// Supply current budget of the comparator at 5.5 V and 205 C, its IB input included, in A
///
/// It is one IB reference branch (1.3 uA), the plan's line for mirrors less
/// the sensor's output (3.5 - 1.26 = 2.24 uA, for the tail and the second
/// stage) and half the line for logic and leakage (0.5 uA).
pub const BUDGET_A: f64 = 4.0e-6;
/// IB at which BUDGET_A holds, in A; every current of the cell follows IB
pub const BUDGET_IB_A: f64 = 1.0e-6;

/// Supply current budget for a specification's IB, in A
pub fn budget_a(spec: &Spec) -> f64 {
    BUDGET_A * spec.ib_a / BUDGET_IB_A
}
/// IB at the budget's worst point over IB at 175 C: temperature and low resistors
pub const WORST_IB_SCALE: f64 = 1.07 * 1.18;

/// Shortest and longest hold after IB appears, in s
pub const HOLD_MIN_S: f64 = 5e-6;
pub const HOLD_MAX_S: f64 = 100e-6;
/// Current of the ramp that measures the hold capacitor, in A
pub const RAMP_A: f64 = 100e-9;

/// Mismatch and slope of one device option, measured over many instances
#[derive(Clone, Debug, PartialEq)]
pub struct Spread {
    /// Mean |V_GS| at current/1.2, current and 1.2 current
    pub mean: [f64; 3],
    /// Sigma of |V_GS| over the instances at the current
    pub sigma: f64,
}

impl Spread {
    /// gm/I from the mean drives
    pub fn gm_over_i(&self) -> f64 {
        1.44f64.ln() / (self.mean[2] - self.mean[0])
    }
}

/// One load option with its measured spread
#[derive(Clone, Debug, PartialEq)]
pub struct LoadOption {
    pub stack: usize,
    pub parallel: usize,
    pub spread: Spread,
}

/// Hold pieces at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct HoldPoint {
    pub corner: String,
    pub temp_c: f64,
    pub vdd: f64,
    pub ib: f64,
    /// Sense inverter threshold, charger current there, and ramp time of the capacitor at RAMP_A
    pub threshold_v: f64,
    pub charger_a: f64,
    pub ramp_s: f64,
}

impl HoldPoint {
    /// Delay from IB appearing to the end of the hold
    pub fn delay_s(&self) -> f64 {
        self.ramp_s * RAMP_A / self.charger_a
    }
}

/// Everything the comparator sizer measures
#[derive(Clone, Debug, PartialEq)]
pub struct CompData {
    pub design_c: f64,
    /// Input unit at its share of the tail
    pub input: Spread,
    pub loads: Vec<LoadOption>,
    /// PMOS unit current at the master's V_SG with V_SD at VDD, over the master unit's current, at tt and 4.5 V
    pub second_ratio: f64,
    /// Supply of the second-stage measurement
    pub second_vdd: f64,
    pub holds: Vec<HoldPoint>,
    pub swept: Vec<String>,
}

/// One checked operating point of the candidate
#[derive(Clone, Debug, PartialEq)]
pub struct CheckPoint {
    pub label: String,
    pub tail_ratio: f64,
    pub input_vsd: f64,
    pub pin_v: f64,
    pub tsd_v: f64,
    pub vdd: f64,
    pub idd: f64,
}

/// The sized comparator and the figures that justify it
#[derive(Clone, Debug, PartialEq)]
pub struct CompDesign {
    pub sizing: CompSizing,
    pub sigma_v: f64,
    pub sigma_input_v: f64,
    pub sigma_load_v: f64,
    pub gate_um2: f64,
    /// Tail and second-stage currents at the design temperature on tt, IB at its specification value
    pub tail_a: f64,
    pub second_a: f64,
    /// Supply current at the budget's worst point, predicted and from the check
    pub idd_predicted_a: f64,
    pub idd_checked_a: f64,
    pub checks: Vec<CheckPoint>,
    pub holds: Vec<HoldPoint>,
    /// Options refused before the chosen one
    pub refused: Vec<String>,
}

/// Deck that measures the spread of |V_GS| of many diode-connected stacks
fn spread_deck(kind: MosKind, w_nm: i64, l_nm: i64, stack: usize, current: f64, vsb: f64, temp_c: f64) -> Result<String, String> {
    let count = MISMATCH_INSTANCES;
    let mut deck = format!("* mismatch of {count} stacks of {stack} {}\n", kind.model());
    deck.push_str(&model_text(&ModelCorner::new("tt_mm", "typical"))?);
    deck.push_str(&format!(".options seed={MISMATCH_SEED}\nVscale k 0 1\n"));
    let size = format!("w={} l={}", microns(w_nm), microns(l_nm));

    // Draw each stack from its rail to its gate
    match kind {
        MosKind::Pfet5 => deck.push_str(&format!("Vb b 0 6\nVs b s {vsb}\n")),
        MosKind::Nfet5 => {}
    }
    for index in 0..count {
        let (rail, body) = match kind {
            MosKind::Pfet5 => ("s".to_string(), "b"),
            MosKind::Nfet5 => ("0".to_string(), "0"),
        };
        let net = |level: usize| match level {
            0 => rail.clone(),
            _ if level == stack => format!("g{index}"),
            _ => format!("n{index}_{level}"),
        };
        for level in 0..stack {
            deck.push_str(&format!(
                "X{index}_{level} {} g{index} {} {body} {} {size}\n",
                net(level + 1),
                net(level),
                kind.model()
            ));
        }
        let source = match kind {
            MosKind::Pfet5 => format!("B{index} g{index} 0 I = {current:e}*v(k)\n"),
            MosKind::Nfet5 => format!("B{index} 0 g{index} I = {current:e}*v(k)\n"),
        };
        deck.push_str(&source);
    }

    // Solve at three currents and print the mean and the spread
    deck.push_str(&format!(".control\noption temp={temp_c}\nlet drives = vector({count})\n"));
    for (step, scale) in [1.0 / 1.2, 1.0, 1.2].iter().enumerate() {
        deck.push_str(&format!("alter vscale dc = {scale}\nop\n"));
        for index in 0..count {
            let drive = match kind {
                MosKind::Pfet5 => format!("v(s)-v(g{index})"),
                MosKind::Nfet5 => format!("v(g{index})"),
            };
            deck.push_str(&format!("let const.drives[{index}] = {drive}\n"));
        }
        deck.push_str(&format!(
            "setplot const\nlet mean{step} = mean(drives)\nlet spread{step} = sqrt(mean((drives-mean{step})^2)*{count}/{})\necho \"mean{step} = $&mean{step}\"\necho \"spread{step} = $&spread{step}\"\n",
            count - 1
        ));
    }
    deck.push_str(".endc\n.end\n");
    Ok(deck)
}

/// Read the means and the spread of a mismatch deck
pub fn read_spread(text: &str) -> Result<Spread, String> {
    let mean = [printed(text, "mean0")?, printed(text, "mean1")?, printed(text, "mean2")?];
    let sigma = printed(text, "spread1")?;
    if !(mean[0] < mean[1] && mean[1] < mean[2]) {
        return Err(format!("the mean drive does not rise with current: {mean:?}"));
    }
    if !(sigma > 0.0 && sigma < 0.1) {
        return Err(format!("the drive spread of {sigma:e} V is not a mismatch spread"));
    }
    Ok(Spread { mean, sigma })
}

/// Measure one option's spread in its own folder
#[allow(clippy::too_many_arguments)]
fn spread(run: &Path, kind: MosKind, w_nm: i64, l_nm: i64, stack: usize, current: f64, vsb: f64, temp_c: f64) -> Result<Spread, String> {
    let deck = spread_deck(kind, w_nm, l_nm, stack, current, vsb, temp_c)?;
    let text = run_deck(run, &deck)?;
    read_spread(&text).map_err(|e| format!("{}: {e}", run.display()))
}

/// The device sizes of tsd_comp, each at its own bias, for the temperature sweep
pub fn comp_devices() -> Vec<SweptDevice> {
    let diode = |devices: &str, kind, w_nm, l_nm, vsb| SweptDevice {
        cell: "tsd_comp",
        devices: devices.to_string(),
        bias: MosBias { kind, w_nm, l_nm, vds: 0.0, vsb },
    };
    vec![
        diode("MA, MT, MP2 and MH bias unit", MosKind::Pfet5, P_W_NM, P_L_NM, 0.0),
        diode("MC and MTC cascode unit", MosKind::Pfet5, P_W_NM, P_L_NM, 1.0),
        diode("M1 and M2 input unit", MosKind::Pfet5, IN_W_NM, IN_L_NM, INPUT_VSB),
        diode("ML1, ML2 and MN2 load unit", MosKind::Nfet5, N_W_NM, N_L_NM, 0.0),
        diode("logic NMOS", MosKind::Nfet5, LOGIC_N.0, LOGIC_N.1, 0.0),
        diode("logic PMOS", MosKind::Pfet5, LOGIC_P.0, LOGIC_P.1, 0.0),
        diode("MCAP unit", MosKind::Nfet5, CAP_W_NM, CAP_L_NM, 0.0),
    ]
}

/// Ratio of the second stage's unit current to the master unit's, from two curves at tt
fn second_ratio(run: &Path, spec: &Spec, vdd: f64) -> Result<f64, String> {
    let corner = ModelCorner::typical();
    let temps = [spec.ib_at_c];
    let master = MosBias { kind: MosKind::Pfet5, w_nm: P_W_NM, l_nm: P_L_NM, vds: 0.0, vsb: 0.0 };
    let output = MosBias { vds: vdd, ..master.clone() };
    let master_curve = measure::mos_curves(&run.join("master"), &corner, &master, &temps)?;
    let output_curve = measure::mos_curves(&run.join("second"), &corner, &output, &temps)?;
    let unit = spec.ib_a / MASTER_UNITS as f64;
    let drive = master_curve[0].drive_at(unit)?;
    Ok(output_curve[0].current_at(drive)? / unit)
}

/// Deck of the hold's pieces at one corner: sense threshold, charger current and capacitor ramp
fn hold_deck(corner: &ModelCorner, temp_c: f64, vdd: f64, ib: f64) -> Result<String, String> {
    let model = |kind: MosKind| kind.model();
    let p = format!("w={} l={}", microns(P_W_NM), microns(P_L_NM));
    let (lnw, lnl) = LOGIC_N;
    let (lpw, lpl) = LOGIC_P;
    let mut deck = String::from("* hold pieces of tsd_comp\n");
    deck.push_str(&model_text(corner)?);
    deck.push_str(&format!("Vdd vdd 0 {vdd}\n"));

    // Add the master with IB and the charger stack into a held node
    for index in 0..MASTER_UNITS {
        deck.push_str(&format!("XA{index} g g vdd vdd {} {p}\n", model(MosKind::Pfet5)));
    }
    deck.push_str(&format!("Iib g 0 {ib:e}\n"));
    for level in 0..CHARGER_STACK {
        let top = if level == 0 { "vdd".to_string() } else { format!("h{level}") };
        let bottom = if level + 1 == CHARGER_STACK { "hs".to_string() } else { format!("h{}", level + 1) };
        deck.push_str(&format!("XH{level} {bottom} g {top} vdd {} {p}\n", model(MosKind::Pfet5)));
    }
    deck.push_str("Vhs hs 0 1\n");

    // Add the sense inverter, two units in series on each side
    deck.push_str("Vin in 0 0\n");
    deck.push_str(&format!("XSN0 sn in 0 0 {} w={} l={}\n", model(MosKind::Nfet5), microns(lnw), microns(lnl)));
    deck.push_str(&format!("XSN1 out in sn 0 {} w={} l={}\n", model(MosKind::Nfet5), microns(lnw), microns(lnl)));
    deck.push_str(&format!("XSP0 sp in vdd vdd {} w={} l={}\n", model(MosKind::Pfet5), microns(lpw), microns(lpl)));
    deck.push_str(&format!("XSP1 out in sp vdd {} w={} l={}\n", model(MosKind::Pfet5), microns(lpw), microns(lpl)));

    // Add the capacitor, ramped by a fixed current from zero
    for index in 0..CAP_UNITS {
        deck.push_str(&format!("XC{index} 0 c 0 0 {} w={} l={}\n", model(MosKind::Nfet5), microns(CAP_W_NM), microns(CAP_L_NM)));
    }
    deck.push_str(&format!("Iramp 0 c {RAMP_A:e}\n"));
    let half = vdd / 2.0;
    deck.push_str(&format!(
        ".control
option temp={temp_c}
let threshold = 0
let charger = 0
dc vin 0 {vdd} 0.005
meas dc sense when v(out)={half}
let const.threshold = sense
setplot const
alter vhs dc = $&threshold
op
let const.charger = i(vhs)
setplot const
echo \"threshold = $&threshold\"
echo \"charger = $&charger\"
tran 10n 2m 0 1u uic
meas tran ramp when v(c)=$&const.threshold
echo \"ramp = $&ramp\"
.endc
.end
"
    ));
    Ok(deck)
}

/// Read the hold pieces of one corner, refusing a missing, garbled or unphysical value
pub fn read_hold(text: &str, vdd: f64) -> Result<(f64, f64, f64), String> {
    let threshold = printed(text, "threshold")?;
    let charger = printed(text, "charger")?;
    let ramp = printed(text, "ramp")?;
    if !(threshold > 0.0 && threshold < vdd) {
        return Err(format!("the sense threshold of {threshold:.3} V lies outside 0 to {vdd} V"));
    }
    if !(charger > 0.0 && charger < 1e-5) {
        return Err(format!("the charger current of {charger:e} A is not a mirror of IB"));
    }
    if !(ramp > 0.0) {
        return Err(format!("the capacitor ramp of {ramp:e} s is not positive"));
    }
    Ok((threshold, charger, ramp))
}

/// Run every comparator measurement, one deck after another
pub fn measure(root: &Path, spec: &Spec) -> Result<CompData, String> {
    let design_c = spec.ib_at_c;
    let tail = spec.ib_a * TAIL_UNITS as f64 / MASTER_UNITS as f64;

    // Measure the input unit at its share of the tail
    let unit = tail / 2.0 / INPUT_REFERENCE_UNITS as f64;
    let input = spread(&root.join("input"), MosKind::Pfet5, IN_W_NM, IN_L_NM, 1, unit, INPUT_VSB, design_c)?;

    // Measure every load option at its share of the tail
    let mut loads = Vec::new();
    for stack in LOAD_STACKS {
        for parallel in LOAD_PARALLEL {
            let current = tail / 2.0 / parallel as f64;
            let folder = root.join(format!("load_{stack}_{parallel}"));
            let spread = spread(&folder, MosKind::Nfet5, N_W_NM, N_L_NM, stack, current, 0.0, design_c)?;
            loads.push(LoadOption { stack, parallel, spread });
        }
    }

    // Read the second stage's unit against the master's at VDD
    let second_vdd = 4.5;
    let second_ratio = second_ratio(&root.join("second"), spec, second_vdd)?;

    // Measure the hold's pieces at each corner of the specification
    let mut holds = Vec::new();
    for corner in &spec.corners {
        let ib = spec.ib_at(corner.temp_c);
        let deck = hold_deck(&ModelCorner::new(&corner.process, "typical"), corner.temp_c, corner.vdd, ib)?;
        let text = run_deck(&root.join(format!("hold_{}", corner.name)), &deck)?;
        let (threshold_v, charger_a, ramp_s) = read_hold(&text, corner.vdd).map_err(|e| format!("hold at {}: {e}", corner.name))?;
        holds.push(HoldPoint { corner: corner.name.clone(), temp_c: corner.temp_c, vdd: corner.vdd, ib, threshold_v, charger_a, ramp_s });
    }

    // Sweep every device size over temperature at each process
    let swept = sweep_devices(&root.join("sweeps"), &comp_devices())?;
    Ok(CompData { design_c, input, loads, second_ratio, second_vdd, holds, swept })
}

/// Offset sigma of a pair of `in_units` input units with a load option
///
/// Each side's V_GS spread is that of one unit over the units side by
/// side; the load's reaches the input through gm_load/gm_input.
pub fn offset_sigma(input: &Spread, in_units: usize, load: &LoadOption) -> (f64, f64) {
    let input_side = input.sigma / (in_units as f64).sqrt();
    let load_side = load.spread.sigma / (load.parallel as f64).sqrt() * load.spread.gm_over_i() / input.gm_over_i();
    (2f64.sqrt() * input_side, 2f64.sqrt() * load_side)
}

/// Gate area of both input devices and both load sides, in um2
pub fn gate_um2(in_units: usize, load: &LoadOption) -> f64 {
    let input = (IN_W_NM * IN_L_NM) as f64 / 1e6 * in_units as f64;
    let loads = (N_W_NM * N_L_NM) as f64 / 1e6 * (load.stack * load.parallel) as f64;
    2.0 * (input + loads)
}

/// One candidate: input units, load option, its sigmas and area
#[derive(Clone, Debug, PartialEq)]
pub struct Candidate {
    pub in_units: usize,
    pub load: LoadOption,
    pub sigma_input_v: f64,
    pub sigma_load_v: f64,
    pub gate_um2: f64,
}

impl Candidate {
    pub fn sigma_v(&self) -> f64 {
        self.sigma_input_v.hypot(self.sigma_load_v)
    }
}

/// The least input count of each load option that meets the sigma target, least gate area first
pub fn candidates(data: &CompData) -> Vec<Candidate> {
    let mut list = Vec::new();
    for load in &data.loads {
        let found = (IN_UNITS.0..=IN_UNITS.1).step_by(2).find_map(|in_units| {
            let (sigma_input_v, sigma_load_v) = offset_sigma(&data.input, in_units, load);
            let candidate =
                Candidate { in_units, load: load.clone(), sigma_input_v, sigma_load_v, gate_um2: gate_um2(in_units, load) };
            (candidate.sigma_v() <= SIGMA_TARGET_V).then_some(candidate)
        });
        list.extend(found);
    }
    list.sort_by(|a, b| a.gate_um2.total_cmp(&b.gate_um2).then(a.sigma_v().total_cmp(&b.sigma_v())));
    list
}

/// The sizing of a candidate
pub fn sizing_of(candidate: &Candidate) -> CompSizing {
    CompSizing {
        p_w_nm: P_W_NM,
        p_l_nm: P_L_NM,
        master_units: MASTER_UNITS,
        cascode_units: CASCODE_UNITS,
        tail_units: TAIL_UNITS,
        tail_cascode_units: TAIL_CASCODE_UNITS,
        second_units: SECOND_UNITS,
        charger_stack: CHARGER_STACK,
        in_w_nm: IN_W_NM,
        in_l_nm: IN_L_NM,
        in_units: candidate.in_units,
        n_w_nm: N_W_NM,
        n_l_nm: N_L_NM,
        load_stack: candidate.load.stack,
        load_parallel: candidate.load.parallel,
        second_stack: candidate.load.stack / 2,
        second_parallel: candidate.load.parallel / 2,
        logic_n_w_nm: LOGIC_N.0,
        logic_n_l_nm: LOGIC_N.1,
        logic_p_w_nm: LOGIC_P.0,
        logic_p_l_nm: LOGIC_P.1,
        cap_w_nm: CAP_W_NM,
        cap_l_nm: CAP_L_NM,
        cap_units: CAP_UNITS,
    }
}

/// The cell's netlist with a zero-volt source in series with the tail
pub fn sensed_cell(sizing: &CompSizing) -> String {
    let text = cell_spice(&comp_cell(sizing), &[]);
    let text = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if line.starts_with("XMTC_") && words.get(1) == Some(&"TAIL") {
                line.replacen(" TAIL ", " TAILSENSE ", 1)
            } else {
                line.to_string()
            }
        })
        .collect::<Vec<_>>()
        .join("\n");
    let head = format!(".subckt tsd_comp {}\n", COMP_PORTS.join(" "));
    text.replacen(&head, &format!("{head}VTAIL TAILSENSE TAIL 0\n"), 1) + "\n"
}

/// One operating point that the check solves
struct Point {
    label: String,
    corner: ModelCorner,
    temp_c: f64,
    vdd: f64,
    ib: f64,
    vref: f64,
    vntc: f64,
}

/// Deck that solves a candidate at one point
fn check_deck(sizing: &CompSizing, point: &Point) -> Result<String, String> {
    let mut deck = format!("* tsd_comp check: {}\n", point.label);
    deck.push_str(&model_text(&point.corner)?);
    deck.push_str(&sensed_cell(sizing));
    deck.push_str(&format!(
        "Vdd vdd 0 {vdd}
Iib ib 0 {ib:e}
Vref vref 0 {vref}
Vntc vntc 0 {vntc}
Xdut vdd 0 ib vref vntc tsd en tsd_comp
.nodeset v(xdut.h)={vdd}
.control
option temp={temp}
op
let ratio = i(v.xdut.vtail)/{ib:e}
let vsd = v(xdut.tail)-v(xdut.d1)
let pin = v(ib)
let out = v(tsd)
let idd = -i(vdd)
echo \"ratio = $&ratio\"
echo \"vsd = $&vsd\"
echo \"pin = $&pin\"
echo \"out = $&out\"
echo \"idd = $&idd\"
.endc
.end
",
        vdd = point.vdd,
        ib = point.ib,
        vref = point.vref,
        vntc = point.vntc,
        temp = point.temp_c
    ));
    Ok(deck)
}

/// Read one check point, refusing a missing or garbled line
pub fn read_check(text: &str, label: &str, vdd: f64) -> Result<CheckPoint, String> {
    Ok(CheckPoint {
        label: label.to_string(),
        tail_ratio: printed(text, "ratio")?,
        input_vsd: printed(text, "vsd")?,
        pin_v: printed(text, "pin")?,
        tsd_v: printed(text, "out")?,
        vdd,
        idd: printed(text, "idd")?,
    })
}

/// Check points: the bench's common modes at each corner, the cold decision, the IB pin and the worst supply point
fn points(spec: &Spec) -> Vec<(Point, &'static str)> {
    let mut list = Vec::new();
    for corner in &spec.corners {
        for cm in [COMMON_MODES[0], COMMON_MODES[2]] {
            list.push((
                Point {
                    label: format!("{}, {} C, {} V, common mode {cm} V", corner.name, corner.temp_c, corner.vdd),
                    corner: ModelCorner::new(&corner.process, "typical"),
                    temp_c: corner.temp_c,
                    vdd: corner.vdd,
                    ib: spec.ib_at(corner.temp_c),
                    vref: cm,
                    vntc: cm,
                },
                if cm == COMMON_MODES[0] { "low" } else { "high" },
            ));
        }
    }
    let (vref, vntc) = COLD_POINT;
    list.push((
        Point {
            label: format!("ss, -40 C, {} V, VREF {vref} V and VNTC {vntc} V", spec.vdd_min),
            corner: ModelCorner::new("ss", "typical"),
            temp_c: -40.0,
            vdd: spec.vdd_min,
            ib: spec.ib_at(-40.0),
            vref,
            vntc,
        },
        "cold",
    ));
    list.push((
        Point {
            label: format!("ff, 205 C, {} V, tripped, IB x {WORST_IB_SCALE:.3}", spec.vdd_max),
            corner: ModelCorner::new("ff", "typical"),
            temp_c: 205.0,
            vdd: spec.vdd_max,
            ib: spec.ib_a * WORST_IB_SCALE,
            vref: 0.5,
            vntc: 0.45,
        },
        "worst",
    ));
    list
}

/// Judge the check points of a candidate
pub fn judge(checks: &[(CheckPoint, &str)], budget_a: f64) -> Result<f64, String> {
    let drawn = TAIL_UNITS as f64 / MASTER_UNITS as f64;
    let mut idd = f64::NAN;
    for (point, role) in checks {
        let ratio_error = point.tail_ratio / drawn - 1.0;
        if !(ratio_error.abs() <= TAIL_RATIO_TOLERANCE) {
            return Err(format!(
                "the tail carries {:.3} IB at {} against {drawn} drawn (within {} %)",
                point.tail_ratio,
                point.label,
                100.0 * TAIL_RATIO_TOLERANCE
            ));
        }
        match *role {
            "low" if !(point.input_vsd >= INPUT_VSD_MIN) => {
                return Err(format!("the input pair has {:.3} V of V_SD at {} (at least {INPUT_VSD_MIN} V)", point.input_vsd, point.label));
            }
            "cold" => {
                if !(point.pin_v >= PIN_MIN_V) {
                    return Err(format!("the IB pin sits at {:.3} V at {} (at least {PIN_MIN_V} V)", point.pin_v, point.label));
                }
                if !(point.tsd_v <= 0.1 * point.vdd) {
                    return Err(format!("TSD is at {:.3} V at {}, where the comparator must release", point.tsd_v, point.label));
                }
            }
            "worst" => {
                if !(point.tsd_v >= 0.9 * point.vdd) {
                    return Err(format!("TSD is at {:.3} V at {}, where the comparator must trip", point.tsd_v, point.label));
                }
                if !(point.idd <= budget_a) {
                    return Err(format!(
                        "the supply current is {:.3} uA at {} (at most {:.2} uA)",
                        point.idd * 1e6,
                        point.label,
                        budget_a * 1e6
                    ));
                }
                idd = point.idd;
            }
            _ => {}
        }
    }
    if idd.is_nan() {
        return Err("no check point at the budget's worst point".to_string());
    }
    Ok(idd)
}

/// Solve and judge a candidate at every check point
fn check(root: &Path, spec: &Spec, sizing: &CompSizing) -> Result<(Vec<CheckPoint>, f64), String> {
    let mut checks = Vec::new();
    for (index, (point, role)) in points(spec).into_iter().enumerate() {
        let deck = check_deck(sizing, &point)?;
        let text = run_deck(&root.join(format!("point{index}")), &deck)?;
        let checked = read_check(&text, &point.label, point.vdd).map_err(|e| format!("{}: {e}", point.label))?;
        checks.push((checked, role));
    }
    let idd = judge(&checks, budget_a(spec))?;
    Ok((checks.into_iter().map(|(point, _)| point).collect(), idd))
}

/// Shortest hold, as a multiple of HOLD_MIN_S, that a grown capacitor aims at
pub const HOLD_MARGIN: f64 = 1.3;

/// Capacitor units and the holds they give
///
/// The hold shortens as IB grows, so for a large IB the capacitor grows
/// until the shortest hold is HOLD_MARGIN times HOLD_MIN_S. The units are
/// alike, so each delay scales with their count.
pub fn hold_units(holds: &[HoldPoint]) -> Result<(usize, Vec<HoldPoint>), String> {
    if holds.is_empty() {
        return Err("no hold was measured".to_string());
    }
    let shortest = holds.iter().map(|hold| hold.delay_s()).fold(f64::INFINITY, f64::min);
    if !(shortest > 0.0) {
        return Err(format!("the shortest hold of {shortest:e} s is not positive"));
    }
    let units = ((HOLD_MIN_S * HOLD_MARGIN / shortest * CAP_UNITS as f64).ceil() as usize).max(CAP_UNITS);
    let scale = units as f64 / CAP_UNITS as f64;
    let scaled = holds.iter().map(|hold| HoldPoint { ramp_s: hold.ramp_s * scale, ..hold.clone() }).collect();
    Ok((units, scaled))
}

/// Refuse a hold outside its limits at any corner
pub fn check_holds(holds: &[HoldPoint]) -> Result<(), String> {
    if holds.is_empty() {
        return Err("no hold was measured".to_string());
    }
    for hold in holds {
        let delay = hold.delay_s();
        if !(HOLD_MIN_S..=HOLD_MAX_S).contains(&delay) {
            return Err(format!(
                "the hold lasts {:.1} us at {} (from {} to {} us)",
                delay * 1e6,
                hold.corner,
                HOLD_MIN_S * 1e6,
                HOLD_MAX_S * 1e6
            ));
        }
    }
    Ok(())
}

/// Size the comparator: least gate area for the offset target, then the operating-point checks
pub fn size(spec: &Spec, data: &CompData, check_root: &Path) -> Result<CompDesign, String> {
    let (cap_units, holds) = hold_units(&data.holds)?;
    check_holds(&holds).map_err(|error| format!("bias.ib: {error} with {cap_units} capacitor units"))?;
    let list = candidates(data);
    if list.is_empty() {
        return Err(format!(
            "no input count up to {} with any load option keeps the offset sigma within {:.2} mV",
            IN_UNITS.1,
            SIGMA_TARGET_V * 1e3
        ));
    }

    // Take the least area that passes its checks
    let mut refused = Vec::new();
    for (index, candidate) in list.iter().enumerate() {
        let sizing = CompSizing { cap_units, ..sizing_of(candidate) };
        match check(&check_root.join(format!("candidate{index}")), spec, &sizing) {
            Ok((checks, idd)) => {
                let tail_a = spec.ib_a * TAIL_UNITS as f64 / MASTER_UNITS as f64;
                let second_a = spec.ib_a * SECOND_UNITS as f64 / MASTER_UNITS as f64 * data.second_ratio;
                let worst_ib = spec.ib_a * WORST_IB_SCALE;
                let idd_predicted_a = worst_ib * (1.0 + (TAIL_UNITS as f64 + SECOND_UNITS as f64 * data.second_ratio) / MASTER_UNITS as f64);
                if candidate.sigma_v() > SIGMA_MAX_V {
                    return Err(format!("offset sigma {:.3} mV past {:.2} mV", candidate.sigma_v() * 1e3, SIGMA_MAX_V * 1e3));
                }
                return Ok(CompDesign {
                    sizing,
                    sigma_v: candidate.sigma_v(),
                    sigma_input_v: candidate.sigma_input_v,
                    sigma_load_v: candidate.sigma_load_v,
                    gate_um2: candidate.gate_um2,
                    tail_a,
                    second_a,
                    idd_predicted_a,
                    idd_checked_a: idd,
                    checks,
                    holds,
                    refused,
                });
            }
            Err(error) => {
                let text = format!(
                    "{} inputs with loads of {} in series, {} side by side: {error}",
                    candidate.in_units, candidate.load.stack, candidate.load.parallel
                );
                println!("  tsd_comp refused {text}");
                refused.push(text);
            }
        }
    }
    Err(format!("every candidate of the comparator failed its checks: {}", refused.join("; ")))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spread(sigma: f64, slope: f64) -> Spread {
        // Mean drives 1.2x apart in current whose difference gives gm/I = slope
        let step = 1.44f64.ln() / slope / 2.0;
        Spread { mean: [1.0 - step, 1.0, 1.0 + step], sigma }
    }

    fn load(stack: usize, parallel: usize, sigma: f64, slope: f64) -> LoadOption {
        LoadOption { stack, parallel, spread: spread(sigma, slope) }
    }

    #[test]
    fn sigma_adds_both_sides_in_quadrature() {
        let input = spread(2.0e-3, 20.0);
        let (a, b) = offset_sigma(&input, 16, &load(4, 4, 1.6e-3, 5.0));
        assert!((a - 2f64.sqrt() * 0.5e-3).abs() < 1e-12, "{a}");
        assert!((b - 2f64.sqrt() * 0.8e-3 * 0.25).abs() < 1e-12, "{b}");
    }

    fn data(loads: Vec<LoadOption>) -> CompData {
        CompData {
            design_c: 175.0,
            input: spread(2.27e-3, 20.0),
            loads,
            second_ratio: 1.1,
            second_vdd: 4.5,
            holds: Vec::new(),
            swept: Vec::new(),
        }
    }

    #[test]
    fn least_area_first_in_either_order() {
        let small = load(2, 1, 1.0e-3, 8.0);
        let large = load(8, 4, 0.6e-3, 5.0);
        for loads in [vec![small.clone(), large.clone()], vec![large.clone(), small.clone()]] {
            let list = candidates(&data(loads));
            assert!(list.len() == 2 && list[0].gate_um2 <= list[1].gate_um2, "{list:?}");
            assert!(list.iter().all(|c| c.sigma_v() <= SIGMA_TARGET_V));
        }
    }

    #[test]
    fn a_load_that_no_input_count_rescues_is_dropped() {
        let list = candidates(&data(vec![load(2, 1, 50e-3, 20.0)]));
        assert!(list.is_empty());
    }

    #[test]
    fn spread_reader_refuses_missing_garbled_and_falling_values() {
        let good = "mean0 = 1.0\nspread0 = 1e-3\nmean1 = 1.05\nspread1 = 2e-3\nmean2 = 1.1\nspread2 = 2e-3\n";
        assert_eq!(read_spread(good).unwrap().sigma, 2e-3);
        assert!(read_spread(&good.replace("mean2 = 1.1\n", "")).is_err());
        assert!(read_spread(&good.replace("spread1 = 2e-3", "spread1 = nan")).is_err());
        assert!(read_spread(&good.replace("mean2 = 1.1", "mean2 = 1.01")).unwrap_err().contains("does not rise"));
        assert!(read_spread(&good.replace("spread1 = 2e-3", "spread1 = 0")).is_err());
    }

    fn point(label: &str, ratio: f64, vsd: f64, pin: f64, tsd: f64, idd: f64) -> CheckPoint {
        CheckPoint { label: label.into(), tail_ratio: ratio, input_vsd: vsd, pin_v: pin, tsd_v: tsd, vdd: 3.5, idd }
    }

    fn good() -> Vec<(CheckPoint, &'static str)> {
        vec![
            (point("a", 1.0, 0.5, 1.0, 0.0, 3e-6), "low"),
            (point("b", 1.0, 0.5, 1.0, 0.0, 3e-6), "high"),
            (point("c", 1.0, 0.5, 0.9, 0.0, 3e-6), "cold"),
            (point("d", 1.0, 0.5, 2.0, 3.5, 3.5e-6), "worst"),
        ]
    }

    #[test]
    fn checks_pass_and_fail_just_past_each_limit() {
        assert!((judge(&good(), BUDGET_A).unwrap() - 3.5e-6).abs() < 1e-15);
        let mut cases: Vec<(usize, CheckPoint, &str)> = vec![
            (0, point("a", 1.0 + 1.01 * TAIL_RATIO_TOLERANCE, 0.5, 1.0, 0.0, 3e-6), "tail carries"),
            (0, point("a", 1.0, 0.99 * INPUT_VSD_MIN, 1.0, 0.0, 3e-6), "V_SD"),
            (2, point("c", 1.0, 0.5, 0.99 * PIN_MIN_V, 0.0, 3e-6), "IB pin"),
            (2, point("c", 1.0, 0.5, 0.9, 0.36, 3e-6), "must release"),
            (3, point("d", 1.0, 0.5, 2.0, 3.14, 3e-6), "must trip"),
            (3, point("d", 1.0, 0.5, 2.0, 3.5, BUDGET_A * 1.001), "supply current"),
        ];
        for (index, bad, says) in cases.drain(..) {
            let mut checks = good();
            checks[index].0 = bad;
            let error = judge(&checks, BUDGET_A).unwrap_err();
            assert!(error.contains(says), "{says}: {error}");
        }
        let mut nan = good();
        nan[1].0.tail_ratio = f64::NAN;
        assert!(judge(&nan, BUDGET_A).is_err());
        assert!(judge(&good()[..3], BUDGET_A).unwrap_err().contains("worst"));
        assert!(judge(&good(), 3.49e-6).unwrap_err().contains("at most 3.49 uA"));
    }

    #[test]
    fn hold_reader_and_limits() {
        let good = "threshold = 2.1\ncharger = 1e-7\nramp = 2e-5\n";
        assert_eq!(read_hold(good, 4.5).unwrap(), (2.1, 1e-7, 2e-5));
        assert!(read_hold("threshold = 2.1\ncharger = 1e-7\n", 4.5).unwrap_err().contains("ramp"));
        assert!(read_hold("threshold = 4.6\ncharger = 1e-7\nramp = 2e-5\n", 4.5).is_err());
        assert!(read_hold("threshold = 2.1\ncharger = x\nramp = 2e-5\n", 4.5).is_err());
        let hold = |ramp_s: f64| HoldPoint { corner: "tt".into(), temp_c: 27.0, vdd: 4.5, ib: 1e-6, threshold_v: 2.0, charger_a: RAMP_A, ramp_s };
        assert!(check_holds(&[hold(HOLD_MIN_S * 1.01), hold(HOLD_MAX_S * 0.99)]).is_ok());
        assert!(check_holds(&[hold(HOLD_MAX_S * 0.99), hold(HOLD_MIN_S * 0.99)]).unwrap_err().contains("lasts"));
        assert!(check_holds(&[hold(HOLD_MAX_S * 1.01), hold(HOLD_MIN_S * 1.01)]).unwrap_err().contains("lasts"));
        assert!(check_holds(&[]).is_err());
    }

    #[test]
    fn capacitor_grows_only_for_a_short_hold() {
        let hold = |ramp_s: f64| HoldPoint { corner: "ss".into(), temp_c: 190.0, vdd: 3.5, ib: 1e-6, threshold_v: 2.0, charger_a: RAMP_A, ramp_s };
        let (units, holds) = hold_units(&[hold(20e-6), hold(11.6e-6)]).unwrap();
        assert_eq!(units, CAP_UNITS);
        assert_eq!(holds[1].delay_s(), 11.6e-6);

        // Grow for the shortest hold, in either order
        for pair in [[hold(4.3e-6), hold(30e-6)], [hold(30e-6), hold(4.3e-6)]] {
            let (units, holds) = hold_units(&pair).unwrap();
            assert_eq!(units, 10, "ceil(6.5 / 4.3 x 6)");
            let shortest = holds.iter().map(|h| h.delay_s()).fold(f64::INFINITY, f64::min);
            assert!(shortest >= HOLD_MIN_S * HOLD_MARGIN && shortest < HOLD_MIN_S * HOLD_MARGIN * 1.2, "{shortest}");
        }

        // Refuse what no count can mend
        assert!(hold_units(&[]).is_err());
        assert!(hold_units(&[hold(0.0)]).unwrap_err().contains("not positive"));
        let (_, long) = hold_units(&[hold(4e-6), hold(90e-6)]).unwrap();
        assert!(check_holds(&long).unwrap_err().contains("lasts"));
    }

    #[test]
    fn sensed_cell_breaks_only_the_tail() {
        let text = sensed_cell(&CompSizing::example());
        assert!(text.contains("VTAIL TAILSENSE TAIL 0"));
        assert_eq!(text.matches(" TAILSENSE ").count(), TAIL_CASCODE_UNITS + 1);
        assert!(text.lines().filter(|l| l.starts_with("XM1_")).all(|l| l.contains(" TAIL ")));
    }
}
