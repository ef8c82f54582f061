//! Cell topologies

use crate::circuit::{Cell, MosKind, PnpKind, ResWidth};

/// Unit sizes and counts of the peaking source
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct PeakSizing {
    /// PMOS unit of M2, M3 and their cascodes
    pub p_w_nm: i64,
    pub p_l_nm: i64,
    pub m2_units: usize,
    pub m3_units: usize,
    pub mc2_units: usize,
    pub mc3_units: usize,
    /// Cascode bias diode
    pub pb_w_nm: i64,
    pub pb_l_nm: i64,
    pub mcb_units: usize,
    /// NMOS unit of the IB mirror and its cascodes
    pub n_w_nm: i64,
    pub n_l_nm: i64,
    pub nb_units: usize,
    pub nin_units: usize,
    pub ncb_units: usize,
    /// Switch M1
    pub sw_w_nm: i64,
    pub sw_l_nm: i64,
    /// Resistor units of R1 and R3
    pub r1_width: ResWidth,
    pub r1_l_nm: i64,
    pub r1_units: usize,
    pub r3_l_nm: i64,
    pub r3_units: usize,
}

impl PeakSizing {
    /// A plausible sizing for layout work before the sizer runs
    pub fn example() -> PeakSizing {
        PeakSizing {
            p_w_nm: 5000,
            p_l_nm: 1000,
            m2_units: 4,
            m3_units: 17,
            mc2_units: 4,
            mc3_units: 7,
            pb_w_nm: 500,
            pb_l_nm: 2500,
            mcb_units: 2,
            n_w_nm: 2000,
            n_l_nm: 4000,
            nb_units: 5,
            nin_units: 4,
            ncb_units: 1,
            sw_w_nm: 2000,
            sw_l_nm: 1000,
            r1_width: ResWidth::W035,
            r1_l_nm: 40000,
            r1_units: 128,
            r3_l_nm: 5980,
            r3_units: 2,
        }
    }
}

/// Resistor unit width used throughout
pub const RES_WIDTH: ResWidth = ResWidth::W069;

/// Ports of tsd_peak
pub const PEAK_PORTS: [&str; 5] = ["VDD", "VSS", "IB", "EN", "IHYST"];

/// The MOS peaking source: IB sunk into the cell sets I_IN and the cascode bias
pub fn peak_cell(s: &PeakSizing) -> Cell {
    let mut cell = Cell::new("tsd_peak", &PEAK_PORTS);
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;

    // Add the peaking pair with cascodes
    cell.add_mos("M2", s.m2_units, p, s.p_w_nm, s.p_l_nm, ["S2", "B", "VDD", "VDD"]);
    cell.add_mos("MC2", s.mc2_units, p, s.p_w_nm, s.p_l_nm, ["A", "CB", "S2", "VDD"]);
    cell.add_mos("M3", s.m3_units, p, s.p_w_nm, s.p_l_nm, ["S3", "A", "VDD", "VDD"]);
    cell.add_mos("MC3", s.mc3_units, p, s.p_w_nm, s.p_l_nm, ["IHYST", "CB", "S3", "VDD"]);

    // Add the cascode bias diode
    cell.add_mos("MCB", s.mcb_units, p, s.pb_w_nm, s.pb_l_nm, ["CB", "CB", "VDD", "VDD"]);

    // Add the stacked IB diodes
    cell.add_mos("MNC", s.nb_units, n, s.n_w_nm, s.n_l_nm, ["IB", "IB", "NX", "VSS"]);
    cell.add_mos("MNB", s.nb_units, n, s.n_w_nm, s.n_l_nm, ["NX", "NX", "VSS", "VSS"]);

    // Add the switched I_IN mirror
    cell.add_mos("MN", s.nin_units, n, s.n_w_nm, s.n_l_nm, ["NY", "NX", "VSS", "VSS"]);
    cell.add_mos("MNK", s.nin_units, n, s.n_w_nm, s.n_l_nm, ["NZ", "IB", "NY", "VSS"]);
    cell.add_mos("M1", 1, n, s.sw_w_nm, s.sw_l_nm, ["B", "EN", "NZ", "VSS"]);

    // Add the cascode bias mirror
    cell.add_mos("MNP", s.ncb_units, n, s.n_w_nm, s.n_l_nm, ["NP", "NX", "VSS", "VSS"]);
    cell.add_mos("MNPK", s.ncb_units, n, s.n_w_nm, s.n_l_nm, ["CB", "IB", "NP", "VSS"]);

    // Add the resistors
    cell.add_res_chain("R1", s.r1_units, s.r1_width, s.r1_l_nm, "VDD", "B", "VSS");
    cell.add_res_chain("R3", s.r3_units, RES_WIDTH, s.r3_l_nm, "A", "B", "VSS");
    cell
}

/// Sizes of the temperature sensor
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct SensorSizing {
    pub pnp: PnpKind,
    pub pnp_count: usize,
    /// Mirror unit, `stack` in series and `parallel` side by side in each mirror device
    pub unit_w_nm: i64,
    pub unit_l_nm: i64,
    pub stack: usize,
    pub parallel: usize,
    /// Cascode unit, `cascodes` side by side on each mirror side
    pub cascode_w_nm: i64,
    pub cascode_l_nm: i64,
    pub cascodes: usize,
}

/// Ports of tsd_sensor
pub const SENSOR_PORTS: [&str; 4] = ["VDD", "VSS", "IB", "VNTC"];

/// The sensor: a substrate PNP fed from a cascoded PMOS mirror of IB
///
/// IB is drawn out of the cell through the stacked input diodes.
pub fn sensor_cell(s: &SensorSizing) -> Cell {
    let mut cell = Cell::new("tsd_sensor", &SENSOR_PORTS);
    let p = MosKind::Pfet5;

    // Add the input diodes
    cell.add_mos_stack("MSA", s.stack, s.parallel, p, s.unit_w_nm, s.unit_l_nm, "VDD", "G1", "G1", "VDD");
    cell.add_mos("MSC", s.cascodes, p, s.cascode_w_nm, s.cascode_l_nm, ["IB", "IB", "G1", "VDD"]);

    // Add the cascoded output
    cell.add_mos_stack("MSO", s.stack, s.parallel, p, s.unit_w_nm, s.unit_l_nm, "VDD", "G1", "X", "VDD");
    cell.add_mos("MSOC", s.cascodes, p, s.cascode_w_nm, s.cascode_l_nm, ["VNTC", "IB", "X", "VDD"]);

    // Add the PNP, base and collector on the substrate
    cell.add_pnp("Q1", s.pnp_count, s.pnp, ["VSS", "VSS", "VNTC"]);
    cell
}

/// Sizes of the ladder and R4
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct LadderSizing {
    /// Ladder unit body length and the number of units above R4
    pub unit_l_nm: i64,
    pub units: usize,
    /// Units between R4's top and each tap, for CODE 00, 01 and 10
    pub taps: Vec<usize>,
    pub r4_l_nm: i64,
    pub r4_units: usize,
}

/// Ports of tsd_ladder
pub const LADDER_PORTS: [&str; 6] = ["VBG", "VSS", "HYST", "TAP0", "TAP1", "TAP2"];

/// The ladder from VBG to VSS, with R4 at its foot
///
/// The caller guarantees that the taps fall strictly from TAP0 to TAP2 and
/// that TAP2 stands at least one unit above HYST.
pub fn ladder_cell(s: &LadderSizing) -> Cell {
    let mut cell = Cell::new("tsd_ladder", &LADDER_PORTS);
    let nodes = ["VBG", "TAP0", "TAP1", "TAP2", "HYST"];
    let heights = [s.units, s.taps[0], s.taps[1], s.taps[2], 0];

    // Chain the units between neighbouring nodes
    for index in 0..4 {
        let count = heights[index] - heights[index + 1];
        cell.add_res_chain(&format!("RL{index}"), count, RES_WIDTH, s.unit_l_nm, nodes[index], nodes[index + 1], "VSS");
    }

    // Add R4 at the foot
    cell.add_res_chain("R4", s.r4_units, RES_WIDTH, s.r4_l_nm, "HYST", "VSS", "VSS");
    cell
}
