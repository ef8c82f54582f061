//! Peaking source tsd_peak

use crate::bench;
use crate::circuit::{Cell, MosKind, ResWidth};
use crate::netlist::{cell_spice, generated};
use crate::report;
use crate::sizer::{self, peak, peak::PeakUnits};
use crate::spec::Spec;
use crate::tiler;

use super::{Entry, OutputFile, SizeRun, Sized, RES_WIDTH};

/// Unit sizes and counts of the peaking source
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct PeakSizing {
    /// PMOS unit of M2, M3 and their cascodes
    pub pmos_w_nm: i64,
    pub pmos_l_nm: i64,
    pub m2_units: usize,
    pub m3_units: usize,
    pub mc2_units: usize,
    pub mc3_units: usize,
    /// Cascode bias diode
    pub bias_diode_w_nm: i64,
    pub bias_diode_l_nm: i64,
    pub bias_diode_units: usize,
    /// NMOS unit of the IB mirror and its cascodes
    pub nmos_w_nm: i64,
    pub nmos_l_nm: i64,
    pub ib_mirror_units: usize,
    pub input_units: usize,
    pub bias_mirror_units: usize,
    /// Switch M1
    pub switch_w_nm: i64,
    pub switch_l_nm: i64,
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
            pmos_w_nm: 5000,
            pmos_l_nm: 1000,
            m2_units: 4,
            m3_units: 17,
            mc2_units: 4,
            mc3_units: 7,
            bias_diode_w_nm: 500,
            bias_diode_l_nm: 2500,
            bias_diode_units: 2,
            nmos_w_nm: 2000,
            nmos_l_nm: 4000,
            ib_mirror_units: 5,
            input_units: 4,
            bias_mirror_units: 1,
            switch_w_nm: 2000,
            switch_l_nm: 1000,
            r1_width: ResWidth::W035,
            r1_l_nm: 40000,
            r1_units: 128,
            r3_l_nm: 5980,
            r3_units: 2,
        }
    }
}

/// Ports of tsd_peak
pub const PEAK_PORTS: [&str; 5] = ["VDD", "VSS", "IB", "EN", "IHYST"];

/// Device groups of tsd_peak, shared by the netlist and the layout
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum PeakDevice {
    M2,
    Mc2,
    M3,
    Mc3,
    Mcb,
    Mnc,
    Mnb,
    Mn,
    Mnk,
    M1,
    Mnp,
    Mnpk,
    R1,
    R3,
}

impl PeakDevice {
    /// Instance prefix in the netlist
    pub fn prefix(self) -> &'static str {
        match self {
            PeakDevice::M2 => "M2",
            PeakDevice::Mc2 => "MC2",
            PeakDevice::M3 => "M3",
            PeakDevice::Mc3 => "MC3",
            PeakDevice::Mcb => "MCB",
            PeakDevice::Mnc => "MNC",
            PeakDevice::Mnb => "MNB",
            PeakDevice::Mn => "MN",
            PeakDevice::Mnk => "MNK",
            PeakDevice::M1 => "M1",
            PeakDevice::Mnp => "MNP",
            PeakDevice::Mnpk => "MNPK",
            PeakDevice::R1 => "R1",
            PeakDevice::R3 => "R3",
        }
    }
}

/// The MOS peaking source: IB sunk into the cell sets I_IN and the cascode bias
pub fn peak_cell(s: &PeakSizing) -> Cell {
    let mut cell = Cell::new("tsd_peak", &PEAK_PORTS);
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;

    // Add the peaking pair with cascodes
    cell.add_mos(PeakDevice::M2.prefix(), s.m2_units, p, s.pmos_w_nm, s.pmos_l_nm, ["S2", "B", "VDD", "VDD"]);
    cell.add_mos(PeakDevice::Mc2.prefix(), s.mc2_units, p, s.pmos_w_nm, s.pmos_l_nm, ["A", "CB", "S2", "VDD"]);
    cell.add_mos(PeakDevice::M3.prefix(), s.m3_units, p, s.pmos_w_nm, s.pmos_l_nm, ["S3", "A", "VDD", "VDD"]);
    cell.add_mos(PeakDevice::Mc3.prefix(), s.mc3_units, p, s.pmos_w_nm, s.pmos_l_nm, ["IHYST", "CB", "S3", "VDD"]);

    // Add the cascode bias diode
    cell.add_mos(PeakDevice::Mcb.prefix(), s.bias_diode_units, p, s.bias_diode_w_nm, s.bias_diode_l_nm, ["CB", "CB", "VDD", "VDD"]);

    // Add the stacked IB diodes
    cell.add_mos(PeakDevice::Mnc.prefix(), s.ib_mirror_units, n, s.nmos_w_nm, s.nmos_l_nm, ["IB", "IB", "NX", "VSS"]);
    cell.add_mos(PeakDevice::Mnb.prefix(), s.ib_mirror_units, n, s.nmos_w_nm, s.nmos_l_nm, ["NX", "NX", "VSS", "VSS"]);

    // Add the switched I_IN mirror
    cell.add_mos(PeakDevice::Mn.prefix(), s.input_units, n, s.nmos_w_nm, s.nmos_l_nm, ["NY", "NX", "VSS", "VSS"]);
    cell.add_mos(PeakDevice::Mnk.prefix(), s.input_units, n, s.nmos_w_nm, s.nmos_l_nm, ["NZ", "IB", "NY", "VSS"]);
    cell.add_mos(PeakDevice::M1.prefix(), 1, n, s.switch_w_nm, s.switch_l_nm, ["B", "EN", "NZ", "VSS"]);

    // Add the cascode bias mirror
    cell.add_mos(PeakDevice::Mnp.prefix(), s.bias_mirror_units, n, s.nmos_w_nm, s.nmos_l_nm, ["NP", "NX", "VSS", "VSS"]);
    cell.add_mos(PeakDevice::Mnpk.prefix(), s.bias_mirror_units, n, s.nmos_w_nm, s.nmos_l_nm, ["CB", "IB", "NP", "VSS"]);

    // Add the resistors
    cell.add_res_chain(PeakDevice::R1.prefix(), s.r1_units, s.r1_width, s.r1_l_nm, "VDD", "B", "VSS");
    cell.add_res_chain(PeakDevice::R3.prefix(), s.r3_units, RES_WIDTH, s.r3_l_nm, "A", "B", "VSS");
    cell
}

/// The peaking source in the cell list
pub struct Peak;

impl Entry for Peak {
    fn name(&self) -> &'static str {
        "tsd_peak"
    }

    fn size(&self, run: &mut SizeRun) -> Result<(), String> {
        let units = PeakUnits::default();
        let data = sizer::measure_peak(&run.runs, &units, run.spec)?;
        report::peak_measurements(run.spec, &data);
        let design = peak::size(run.spec, &units, &data)?;
        report::peak_design(run.spec, &design, &data);

        // Sweep every MOS size of the cell over temperature
        let swept = sizer::sweep::sweep_devices(&run.runs.join("peak_sweeps"), &sizer::peak_devices(&design.sizing))?;
        report::swept("tsd_peak", &swept);
        run.peak_data = Some(data);
        run.peak = Some(design);
        Ok(())
    }

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let header = vec![
            generated(&spec.path),
            format!(
                "R1 {:.3} Mohm, R3 {:.2} kohm, predicted I_HYST {:.3} uA at {} C",
                sized.r1_ohm / 1e6,
                sized.r3_ohm / 1e3,
                sized.ihyst_a * 1e6,
                spec.ib_at_c
            ),
        ];
        let cell = peak_cell(&sized.peak);
        Ok(vec![
            OutputFile::new("cells", "tsd_peak.spice", cell_spice(&cell, &header).into_bytes()),
            OutputFile::new("benches", "peak.sp", bench::peak(spec, &cell, sized.reference_ohm).into_bytes()),
        ])
    }

    fn layouts(&self, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        tiler::peak_views(&sized.peak)
    }
}
