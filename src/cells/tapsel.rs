//! Tap selector tsd_tapsel

use crate::circuit::{Cell, MosKind};
use crate::netlist::{cell_spice, generated};
use crate::report;
use crate::sizer;
use crate::spec::Spec;
use crate::tapsel_bench;
use crate::tiler;

use super::{Entry, OutputFile, SizeRun, Sized};

/// Unit sizes of the tap selector
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct TapselSizing {
    /// Logic units
    pub logic_n_w_nm: i64,
    pub logic_n_l_nm: i64,
    pub logic_p_w_nm: i64,
    pub logic_p_l_nm: i64,
    /// Pass switch, narrow so that its junctions leak little into the taps
    pub switch_w_nm: i64,
    pub switch_l_nm: i64,
}

impl TapselSizing {
    /// The sizing that the sizer gives
    pub fn example() -> TapselSizing {
        TapselSizing {
            logic_n_w_nm: 1000,
            logic_n_l_nm: 1000,
            logic_p_w_nm: 2000,
            logic_p_l_nm: 1000,
            switch_w_nm: 420,
            switch_l_nm: 1000,
        }
    }
}

/// Ports of tsd_tapsel
pub const TAPSEL_PORTS: [&str; 8] = ["VDD", "VSS", "CODE0", "CODE1", "TAP0", "TAP1", "TAP2", "VREF"];

/// Device groups of tsd_tapsel, shared by the netlist and the layout
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapselDevice {
    /// Inverters of CODE0 and CODE1, and the buffer of CODE1 that selects TAP2
    Mc0n,
    Mc0p,
    Mc1n,
    Mc1p,
    Ms2n,
    Ms2p,
    /// NOR of CODE1 and CODE0, which selects TAP0
    Ms0pa,
    Ms0pb,
    Ms0na,
    Ms0nb,
    /// NOR of CODE1 and the inverse of CODE0, which selects TAP1
    Ms1pa,
    Ms1pb,
    Ms1na,
    Ms1nb,
    /// Pass switches from the taps to VREF
    Mw0,
    Mw1,
    Mw2,
}

impl TapselDevice {
    /// Instance prefix in the netlist
    pub fn prefix(self) -> &'static str {
        match self {
            TapselDevice::Mc0n => "MC0N",
            TapselDevice::Mc0p => "MC0P",
            TapselDevice::Mc1n => "MC1N",
            TapselDevice::Mc1p => "MC1P",
            TapselDevice::Ms2n => "MS2N",
            TapselDevice::Ms2p => "MS2P",
            TapselDevice::Ms0pa => "MS0PA",
            TapselDevice::Ms0pb => "MS0PB",
            TapselDevice::Ms0na => "MS0NA",
            TapselDevice::Ms0nb => "MS0NB",
            TapselDevice::Ms1pa => "MS1PA",
            TapselDevice::Ms1pb => "MS1PB",
            TapselDevice::Ms1na => "MS1NA",
            TapselDevice::Ms1nb => "MS1NB",
            TapselDevice::Mw0 => "MW0",
            TapselDevice::Mw1 => "MW1",
            TapselDevice::Mw2 => "MW2",
        }
    }

    /// Every group, NMOS first
    pub fn all() -> [TapselDevice; 17] {
        use TapselDevice::*;
        [Mc0n, Mc1n, Ms2n, Ms0na, Ms0nb, Ms1na, Ms1nb, Mw0, Mw1, Mw2, Mc0p, Mc1p, Ms2p, Ms0pa, Ms0pb, Ms1pa, Ms1pb]
    }
}

/// The decoder of CODE1 and CODE0 and three NMOS pass switches
///
/// CODE 00 selects TAP0, 01 TAP1, and 10 and 11 TAP2.
pub fn tapsel_cell(s: &TapselSizing) -> Cell {
    use TapselDevice::*;
    let mut cell = Cell::new("tsd_tapsel", &TAPSEL_PORTS);
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;
    let (nw, nl, pw, pl) = (s.logic_n_w_nm, s.logic_n_l_nm, s.logic_p_w_nm, s.logic_p_l_nm);

    // Add the inverters and the buffer of CODE1
    cell.add_mos(Mc0n.prefix(), 1, n, nw, nl, ["C0B", "CODE0", "VSS", "VSS"]);
    cell.add_mos(Mc0p.prefix(), 1, p, pw, pl, ["C0B", "CODE0", "VDD", "VDD"]);
    cell.add_mos(Mc1n.prefix(), 1, n, nw, nl, ["C1B", "CODE1", "VSS", "VSS"]);
    cell.add_mos(Mc1p.prefix(), 1, p, pw, pl, ["C1B", "CODE1", "VDD", "VDD"]);
    cell.add_mos(Ms2n.prefix(), 1, n, nw, nl, ["S2", "C1B", "VSS", "VSS"]);
    cell.add_mos(Ms2p.prefix(), 1, p, pw, pl, ["S2", "C1B", "VDD", "VDD"]);

    // Add the NOR gates of the two lower taps
    for ([pa, pb, na, nb], second, out) in [
        ([Ms0pa, Ms0pb, Ms0na, Ms0nb], "CODE0", "S0"),
        ([Ms1pa, Ms1pb, Ms1na, Ms1nb], "C0B", "S1"),
    ] {
        let middle = format!("{out}P");
        cell.add_mos(pa.prefix(), 1, p, pw, pl, [&middle, "CODE1", "VDD", "VDD"]);
        cell.add_mos(pb.prefix(), 1, p, pw, pl, [out, second, &middle, "VDD"]);
        cell.add_mos(na.prefix(), 1, n, nw, nl, [out, "CODE1", "VSS", "VSS"]);
        cell.add_mos(nb.prefix(), 1, n, nw, nl, [out, second, "VSS", "VSS"]);
    }

    // Add the pass switches
    let (sw, sl) = (s.switch_w_nm, s.switch_l_nm);
    cell.add_mos(Mw0.prefix(), 1, n, sw, sl, ["VREF", "S0", "TAP0", "VSS"]);
    cell.add_mos(Mw1.prefix(), 1, n, sw, sl, ["VREF", "S1", "TAP1", "VSS"]);
    cell.add_mos(Mw2.prefix(), 1, n, sw, sl, ["VREF", "S2", "TAP2", "VSS"]);
    cell
}

/// The tap selector in the cell list
pub struct Tapsel;

impl Entry for Tapsel {
    fn name(&self) -> &'static str {
        "tsd_tapsel"
    }

    fn size(&self, run: &mut SizeRun) -> Result<(), String> {
        let chain = run.chain.as_ref().ok_or("tsd_tapsel is sized after tsd_ladder")?;
        let design = sizer::tapsel::size(&run.runs.join("tapsel"), run.spec, chain)?;
        report::tapsel(run.spec, &design);
        run.tapsel = Some(design);
        Ok(())
    }

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let header = vec![
            generated(&spec.path),
            format!("CODE 00, 01, 10 and 11 select TAP0, TAP1, TAP2 and TAP2; predicted tap error {:.3} mV at ff, 205 C", sized.tapsel_error_mv),
        ];
        let cell = tapsel_cell(&sized.tapsel);
        Ok(vec![
            OutputFile::new("cells", "tsd_tapsel.spice", cell_spice(&cell, &header).into_bytes()),
            OutputFile::new("benches", "tapsel.sp", tapsel_bench::tapsel(spec, &cell).into_bytes()),
        ])
    }

    fn layouts(&self, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        tiler::tapsel_views(&sized.tapsel)
    }
}

/// Tap that a code selects, from a logic evaluation of the cell's netlist
///
/// Each net is solved by the pull-down networks of the gates: a net is low
/// when an NMOS path to VSS conducts. Returns the taps whose switch is on.
pub fn selected_taps(cell: &Cell, code1: bool, code0: bool) -> Vec<String> {
    use crate::circuit::Device;
    let mut high: std::collections::BTreeMap<String, bool> = std::collections::BTreeMap::new();
    high.insert("VDD".into(), true);
    high.insert("VSS".into(), false);
    high.insert("CODE0".into(), code0);
    high.insert("CODE1".into(), code1);

    // Settle the gate outputs in a few passes
    let nmos: Vec<_> = cell
        .devices
        .iter()
        .filter_map(|d| match d {
            Device::Mos(m) if m.kind == MosKind::Nfet5 && !m.name.starts_with("MW") => Some(m),
            _ => None,
        })
        .collect();
    for _ in 0..8 {
        let mut outputs: Vec<String> = nmos.iter().map(|m| m.drain.clone()).filter(|n| n != "VSS").collect();
        outputs.sort();
        outputs.dedup();
        for out in outputs {
            let pulled = nmos.iter().any(|m| m.drain == out && m.source == "VSS" && high.get(&m.gate).copied().unwrap_or(false));
            high.insert(out, !pulled);
        }
    }
    cell.transistors("MW0")
        .into_iter()
        .chain(cell.transistors("MW1"))
        .chain(cell.transistors("MW2"))
        .filter(|m| high.get(&m.gate).copied().unwrap_or(false))
        .map(|m| m.source.clone())
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn each_code_selects_one_tap() {
        let cell = tapsel_cell(&TapselSizing::example());
        for (code1, code0, tap) in [(false, false, "TAP0"), (false, true, "TAP1"), (true, false, "TAP2"), (true, true, "TAP2")] {
            assert_eq!(selected_taps(&cell, code1, code0), vec![tap.to_string()], "CODE {}{}", code1 as u8, code0 as u8);
        }
    }

    #[test]
    fn every_pmos_has_its_nmos() {
        let cell = tapsel_cell(&TapselSizing::example());
        let p = cell.devices.iter().filter(|d| matches!(d, crate::circuit::Device::Mos(m) if m.kind == MosKind::Pfet5)).count();
        assert_eq!(p, 7);
        assert_eq!(cell.devices.len(), 17);
    }
}
