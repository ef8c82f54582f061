//! Ladder tsd_ladder

use crate::bench;
use crate::circuit::Cell;
use crate::netlist::{cell_spice, generated};
use crate::report;
use crate::spec::Spec;

use super::{with_vbg, Entry, OutputFile, SizeRun, Sized, RES_WIDTH};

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

/// The ladder in the cell list
pub struct Ladder;

impl Entry for Ladder {
    fn name(&self) -> &'static str {
        "tsd_ladder"
    }

    /// Report the ladder, which the sensor's entry has sized with the sensor
    fn size(&self, run: &mut SizeRun) -> Result<(), String> {
        let chain = run.chain.as_ref().ok_or("tsd_ladder is sized with tsd_sensor, which has not run")?;
        report::ladder(&run.ladder_spec()?, chain);
        Ok(())
    }

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let header = vec![
            generated(&spec.path),
            format!(
                "R_T {:.4} Mohm, R4 {:.2} kohm, taps {:?} units above R4, predicted ΔH {} C",
                sized.total_ohm / 1e6,
                sized.r4_ohm / 1e3,
                sized.ladder.taps,
                sized.dh_c.iter().map(|d| format!("{d:.2}")).collect::<Vec<_>>().join(", ")
            ),
        ];
        let cell = ladder_cell(&sized.ladder);
        Ok(vec![
            OutputFile::new("cells", "tsd_ladder.spice", cell_spice(&cell, &header).into_bytes()),
            OutputFile::new("benches", "ladder.sp", bench::ladder(&with_vbg(spec, sized.bandgap.vbg_v), spec.ihyst_a).into_bytes()),
        ])
    }
}
