//! Comparator tsd_comp

use crate::circuit::{Cell, MosKind};
use crate::comp_bench;
use crate::netlist::{cell_spice, generated};
use crate::report;
use crate::sizer::{self, comp};
use crate::spec::Spec;
use crate::tiler;

use super::{Entry, OutputFile, SizeRun, Sized};

/// Unit sizes and counts of the comparator
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct CompSizing {
    /// PMOS unit of the IB master, the tail, the second stage and the hold charger
    pub p_w_nm: i64,
    pub p_l_nm: i64,
    pub master_units: usize,
    pub cascode_units: usize,
    pub tail_units: usize,
    pub tail_cascode_units: usize,
    pub second_units: usize,
    /// Hold charger units in series
    pub charger_stack: usize,
    /// Input unit and units on each side of the pair
    pub in_w_nm: i64,
    pub in_l_nm: i64,
    pub in_units: usize,
    /// NMOS unit of the load and the second stage, units in series and stacks side by side
    pub n_w_nm: i64,
    pub n_l_nm: i64,
    pub load_stack: usize,
    pub load_parallel: usize,
    /// Second-stage units in series and stacks side by side, at the load's W/L and current density
    pub second_stack: usize,
    pub second_parallel: usize,
    /// Logic units
    pub logic_n_w_nm: i64,
    pub logic_n_l_nm: i64,
    pub logic_p_w_nm: i64,
    pub logic_p_l_nm: i64,
    /// Hold capacitor unit and count
    pub cap_w_nm: i64,
    pub cap_l_nm: i64,
    pub cap_units: usize,
}

impl CompSizing {
    /// A plausible sizing for layout work before the sizer runs
    pub fn example() -> CompSizing {
        CompSizing {
            p_w_nm: 5000,
            p_l_nm: 1000,
            master_units: 2,
            cascode_units: 4,
            tail_units: 2,
            tail_cascode_units: 4,
            second_units: 1,
            charger_stack: 4,
            in_w_nm: 20_000,
            in_l_nm: 1500,
            in_units: 20,
            n_w_nm: 2000,
            n_l_nm: 4000,
            load_stack: 4,
            load_parallel: 2,
            second_stack: 2,
            second_parallel: 1,
            logic_n_w_nm: 1000,
            logic_n_l_nm: 1000,
            logic_p_w_nm: 2000,
            logic_p_l_nm: 1000,
            cap_w_nm: 10_000,
            cap_l_nm: 5000,
            cap_units: 6,
        }
    }
}

/// Ports of tsd_comp
pub const COMP_PORTS: [&str; 7] = ["VDD", "VSS", "IB", "VREF", "VNTC", "TSD", "EN"];

/// Device groups of tsd_comp, shared by the netlist and the layout
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CompDevice {
    /// IB master diode and its cascode diode
    Ma,
    Mc,
    /// Tail mirror and its cascode
    Mt,
    Mtc,
    /// Input pair, on VREF and on VNTC
    M1,
    M2,
    /// NMOS load, diode side and output side
    Ml1,
    Ml2,
    /// Second stage and its current source
    Mn2,
    Mp2,
    /// Hold charger and capacitor
    Mh,
    Mcap,
    /// First and second output inverters
    Mi1n,
    Mi1p,
    Mi2n,
    Mi2p,
    /// Hold sense inverters
    Ms1n,
    Ms1p,
    Ms2n,
    Ms2p,
    /// NAND gates driving TSD and EN
    Mta,
    Mtb,
    Mtna,
    Mtnb,
    Mea,
    Meb,
    Mena,
    Menb,
}

impl CompDevice {
    /// Instance prefix in the netlist
    pub fn prefix(self) -> &'static str {
        match self {
            CompDevice::Ma => "MA",
            CompDevice::Mc => "MC",
            CompDevice::Mt => "MT",
            CompDevice::Mtc => "MTC",
            CompDevice::M1 => "M1",
            CompDevice::M2 => "M2",
            CompDevice::Ml1 => "ML1",
            CompDevice::Ml2 => "ML2",
            CompDevice::Mn2 => "MN2",
            CompDevice::Mp2 => "MP2",
            CompDevice::Mh => "MH",
            CompDevice::Mcap => "MCAP",
            CompDevice::Mi1n => "MI1N",
            CompDevice::Mi1p => "MI1P",
            CompDevice::Mi2n => "MI2N",
            CompDevice::Mi2p => "MI2P",
            CompDevice::Ms1n => "MS1N",
            CompDevice::Ms1p => "MS1P",
            CompDevice::Ms2n => "MS2N",
            CompDevice::Ms2p => "MS2P",
            CompDevice::Mta => "MTA",
            CompDevice::Mtb => "MTB",
            CompDevice::Mtna => "MTNA",
            CompDevice::Mtnb => "MTNB",
            CompDevice::Mea => "MEA",
            CompDevice::Meb => "MEB",
            CompDevice::Mena => "MENA",
            CompDevice::Menb => "MENB",
        }
    }
}

/// The comparator: cascoded tail from IB, PMOS pair, NMOS load, second
/// stage, output inverters and the power-on hold
///
/// IB is drawn out of the cell through the master diode and its cascode.
/// TSD and EN are high while VNTC is below VREF, and while the hold lasts.
pub fn comp_cell(s: &CompSizing) -> Cell {
    let mut cell = Cell::new("tsd_comp", &COMP_PORTS);
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;
    let (pw, pl) = (s.p_w_nm, s.p_l_nm);

    // Add the IB master and its cascode diode
    cell.add_mos(CompDevice::Ma.prefix(), s.master_units, p, pw, pl, ["G", "G", "VDD", "VDD"]);
    cell.add_mos(CompDevice::Mc.prefix(), s.cascode_units, p, pw, pl, ["IB", "IB", "G", "VDD"]);

    // Add the cascoded tail
    cell.add_mos(CompDevice::Mt.prefix(), s.tail_units, p, pw, pl, ["T1", "G", "VDD", "VDD"]);
    cell.add_mos(CompDevice::Mtc.prefix(), s.tail_cascode_units, p, pw, pl, ["TAIL", "IB", "T1", "VDD"]);

    // Add the input pair in the supply's well
    cell.add_mos(CompDevice::M1.prefix(), s.in_units, p, s.in_w_nm, s.in_l_nm, ["D1", "VREF", "TAIL", "VDD"]);
    cell.add_mos(CompDevice::M2.prefix(), s.in_units, p, s.in_w_nm, s.in_l_nm, ["O1", "VNTC", "TAIL", "VDD"]);

    // Add the load and the second stage, stacks from VSS up
    let (nw, nl, k, par) = (s.n_w_nm, s.n_l_nm, s.load_stack, s.load_parallel);
    cell.add_mos_stack(CompDevice::Ml1.prefix(), k, par, n, nw, nl, "VSS", "D1", "D1", "VSS");
    cell.add_mos_stack(CompDevice::Ml2.prefix(), k, par, n, nw, nl, "VSS", "D1", "O1", "VSS");
    cell.add_mos_stack(CompDevice::Mn2.prefix(), s.second_stack, s.second_parallel, n, nw, nl, "VSS", "O1", "O2", "VSS");
    cell.add_mos(CompDevice::Mp2.prefix(), s.second_units, p, pw, pl, ["O2", "G", "VDD", "VDD"]);

    // Add the output inverters
    let (lnw, lnl, lpw, lpl) = (s.logic_n_w_nm, s.logic_n_l_nm, s.logic_p_w_nm, s.logic_p_l_nm);
    cell.add_mos(CompDevice::Mi1n.prefix(), 1, n, lnw, lnl, ["X", "O2", "VSS", "VSS"]);
    cell.add_mos(CompDevice::Mi1p.prefix(), 1, p, lpw, lpl, ["X", "O2", "VDD", "VDD"]);
    cell.add_mos(CompDevice::Mi2n.prefix(), 1, n, lnw, lnl, ["XB", "X", "VSS", "VSS"]);
    cell.add_mos(CompDevice::Mi2p.prefix(), 1, p, lpw, lpl, ["XB", "X", "VDD", "VDD"]);

    // Add the hold: a mirror of IB charges H, and two inverters sense it
    cell.add_mos_stack(CompDevice::Mh.prefix(), s.charger_stack, 1, p, pw, pl, "VDD", "G", "H", "VDD");
    cell.add_mos(CompDevice::Mcap.prefix(), s.cap_units, n, s.cap_w_nm, s.cap_l_nm, ["VSS", "H", "VSS", "VSS"]);
    cell.add_mos_stack(CompDevice::Ms1n.prefix(), 2, 1, n, lnw, lnl, "VSS", "H", "HB", "VSS");
    cell.add_mos_stack(CompDevice::Ms1p.prefix(), 2, 1, p, lpw, lpl, "VDD", "H", "HB", "VDD");
    cell.add_mos(CompDevice::Ms2n.prefix(), 1, n, lnw, lnl, ["RDY", "HB", "VSS", "VSS"]);
    cell.add_mos(CompDevice::Ms2p.prefix(), 1, p, lpw, lpl, ["RDY", "HB", "VDD", "VDD"]);

    // Add one NAND of XB and RDY for each output
    for (out, [pa, pb, na, nb]) in [
        ("TSD", [CompDevice::Mta, CompDevice::Mtb, CompDevice::Mtna, CompDevice::Mtnb]),
        ("EN", [CompDevice::Mea, CompDevice::Meb, CompDevice::Mena, CompDevice::Menb]),
    ] {
        let middle = format!("{out}N");
        cell.add_mos(pa.prefix(), 1, p, lpw, lpl, [out, "XB", "VDD", "VDD"]);
        cell.add_mos(pb.prefix(), 1, p, lpw, lpl, [out, "RDY", "VDD", "VDD"]);
        cell.add_mos(na.prefix(), 1, n, lnw, lnl, [out, "XB", &middle, "VSS"]);
        cell.add_mos(nb.prefix(), 1, n, lnw, lnl, [&middle, "RDY", "VSS", "VSS"]);
    }
    cell
}

/// The comparator in the cell list
pub struct Comp;

impl Entry for Comp {
    fn name(&self) -> &'static str {
        "tsd_comp"
    }

    fn size(&self, run: &mut SizeRun) -> Result<(), String> {
        let data = sizer::measure_comp(&run.runs.join("comp"), run.spec)?;
        report::comp_measurements(&data);
        let design = comp::size(run.spec, &data, &run.runs.join("comp_check"))?;
        report::comp_design(run.spec, &design);

        // Print the trip budget with the sized bandgap and comparator
        let chain = run.chain.as_mut().ok_or("tsd_comp is sized after tsd_sensor")?;
        chain.set_comparator(design.sigma_v);
        report::budget(chain);
        run.comp = Some(design);
        Ok(())
    }

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let s = &sized.comp;
        let header = vec![
            generated(&spec.path),
            format!(
                "input pair {} x {}/{} um a side, predicted offset sigma {:.3} mV, tail {:.3} uA at {} C",
                s.in_units,
                s.in_w_nm as f64 / 1e3,
                s.in_l_nm as f64 / 1e3,
                sized.comp_sigma_mv,
                sized.comp_tail_a * 1e6,
                spec.ib_at_c
            ),
        ];
        let cell = comp_cell(s);
        Ok(vec![
            OutputFile::new("cells", "tsd_comp.spice", cell_spice(&cell, &header).into_bytes()),
            OutputFile::new("benches", "comp.sp", comp_bench::comp(spec, &cell, sized.reference_ohm).into_bytes()),
            OutputFile::new("benches", "compmc.sp", comp_bench::offset_samples(spec, &cell, sized.reference_ohm).into_bytes()),
        ])
    }

    fn layouts(&self, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        tiler::comp_views(&sized.comp)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Device;

    #[test]
    fn no_device_is_left_floating() {
        let cell = comp_cell(&CompSizing::example());

        // Count the device terminals on each net
        let mut counts = std::collections::BTreeMap::new();
        for device in &cell.devices {
            if let Device::Mos(m) = device {
                for net in [&m.drain, &m.gate, &m.source, &m.body] {
                    *counts.entry(net.clone()).or_insert(0) += 1;
                }
            }
        }
        for (net, count) in &counts {
            if !cell.ports.contains(net) {
                assert!(*count >= 2, "inner net {net} touches {count} terminal");
            }
        }
        for port in COMP_PORTS {
            assert!(counts.contains_key(port), "port {port} is not connected");
        }
    }

    #[test]
    fn outputs_are_nands_of_the_decision_and_the_hold() {
        let cell = comp_cell(&CompSizing::example());
        for (out, nmos) in [("TSD", "MTNA"), ("EN", "MENA")] {
            let pull_up: Vec<_> = cell.devices.iter().filter_map(|d| match d {
                Device::Mos(m) if m.drain == out && m.kind == MosKind::Pfet5 => Some(m.gate.clone()),
                _ => None,
            }).collect();
            assert_eq!(pull_up, vec!["XB".to_string(), "RDY".to_string()], "{out}");
            assert_eq!(cell.transistors(nmos)[0].gate, "XB");
        }
    }

    #[test]
    fn pair_and_load_are_symmetric() {
        let s = CompSizing::example();
        let cell = comp_cell(&s);
        assert_eq!(cell.transistors("M1").len(), cell.transistors("M2").len());
        assert_eq!(cell.transistors("ML1").len(), s.load_stack * s.load_parallel);
        assert_eq!(cell.transistors("MN2").len(), s.second_stack * s.second_parallel);
        assert!(cell.transistors("M1").iter().all(|m| m.gate == "VREF" && m.body == "VDD"));
        assert!(cell.transistors("M2").iter().all(|m| m.gate == "VNTC" && m.drain == "O1"));
    }
}
