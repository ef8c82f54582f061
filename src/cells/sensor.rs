//! Temperature sensor tsd_sensor

use crate::circuit::{Cell, MosKind, PnpKind};
use crate::netlist::{cell_spice, generated};
use crate::report;
use crate::sizer::{self, ladder};
use crate::spec::Spec;

use super::{Entry, OutputFile, SizeRun, Sized};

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
///
/// IBP sources a copy of IB into the peaking source's IB input, and IBC
/// sinks a copy of IB out of the comparator's IB input.
pub const SENSOR_PORTS: [&str; 6] = ["VDD", "VSS", "IB", "VNTC", "IBP", "IBC"];

/// NMOS unit of the comparator's sink, the peaking source's IB mirror unit
pub const SINK_W_NM: i64 = crate::sizer::peak::NMOS_W_NM;
pub const SINK_L_NM: i64 = crate::sizer::peak::NMOS_L_NM;
/// NMOS units side by side in the sink's diode and in its output
pub const SINK_UNITS: usize = 2;

/// The sensor: a substrate PNP fed from a cascoded PMOS mirror of IB
///
/// IB is drawn out of the cell through the stacked input diodes, which are
/// the monitor's one IB master. Two more cascoded outputs carry IB to the
/// peaking source and, through an NMOS mirror, to the comparator.
pub fn sensor_cell(s: &SensorSizing) -> Cell {
    let mut cell = Cell::new("tsd_sensor", &SENSOR_PORTS);
    let p = MosKind::Pfet5;

    // Add the input diodes
    cell.add_mos_stack("MSA", s.stack, s.parallel, p, s.unit_w_nm, s.unit_l_nm, "VDD", "G1", "G1", "VDD");
    cell.add_mos("MSC", s.cascodes, p, s.cascode_w_nm, s.cascode_l_nm, ["IB", "IB", "G1", "VDD"]);

    // Add the cascoded output
    cell.add_mos_stack("MSO", s.stack, s.parallel, p, s.unit_w_nm, s.unit_l_nm, "VDD", "G1", "X", "VDD");
    cell.add_mos("MSOC", s.cascodes, p, s.cascode_w_nm, s.cascode_l_nm, ["VNTC", "IB", "X", "VDD"]);

    // Add the output to the peaking source
    cell.add_mos_stack("MSP", s.stack, s.parallel, p, s.unit_w_nm, s.unit_l_nm, "VDD", "G1", "XP", "VDD");
    cell.add_mos("MSPC", s.cascodes, p, s.cascode_w_nm, s.cascode_l_nm, ["IBP", "IB", "XP", "VDD"]);

    // Add the output to the comparator through an NMOS mirror
    let n = MosKind::Nfet5;
    cell.add_mos_stack("MSQ", s.stack, s.parallel, p, s.unit_w_nm, s.unit_l_nm, "VDD", "G1", "XQ", "VDD");
    cell.add_mos("MSQC", s.cascodes, p, s.cascode_w_nm, s.cascode_l_nm, ["NQ", "IB", "XQ", "VDD"]);
    cell.add_mos("MSN", SINK_UNITS, n, SINK_W_NM, SINK_L_NM, ["NQ", "NQ", "VSS", "VSS"]);
    cell.add_mos("MSNO", SINK_UNITS, n, SINK_W_NM, SINK_L_NM, ["IBC", "NQ", "VSS", "VSS"]);

    // Add the PNP, base and collector on the substrate
    cell.add_pnp("Q1", s.pnp_count, s.pnp, ["VSS", "VSS", "VNTC"]);
    cell
}

/// The sensor in the cell list
///
/// The sensor and the ladder are sized together, because the ladder's taps
/// follow the sensor's V_NTC and R4 follows the peaking source's I_HYST.
pub struct Sensor;

impl Entry for Sensor {
    fn name(&self) -> &'static str {
        "tsd_sensor"
    }

    fn size(&self, run: &mut SizeRun) -> Result<(), String> {
        let peak_data = run.peak_data.as_ref().ok_or("tsd_sensor is sized after tsd_peak")?;
        let design = run.peak.as_ref().ok_or("tsd_sensor is sized after tsd_peak")?;
        let data = sizer::measure_ladder(&run.runs, run.spec, peak_data)?;
        report::pnp(run.spec, &data);

        // Place the taps for the VBG that the bandgap gives
        let spec = run.ladder_spec()?;
        let mut chain = ladder::size(&spec, &data, &sizer::ihyst_table(design))?;
        let bandgap = run.bandgap.as_ref().ok_or("tsd_sensor is sized after tsd_bandgap")?;
        chain.set_bandgap(bandgap.vbg_v, bandgap.offset.sigma_vbg_v, sizer::bandgap::VBG_KEY_TOLERANCE_V);
        report::sensor(&data, &chain);
        run.ladder_data = Some(data);
        run.chain = Some(chain);
        Ok(())
    }

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let header = vec![
            generated(&spec.path),
            format!(
                "PTAT bias {} uA at {} C, mirror stacks of {}, {} side by side, {} cascode units",
                spec.ib_a * 1e6,
                spec.ib_at_c,
                sized.sensor.stack,
                sized.sensor.parallel,
                sized.sensor.cascodes
            ),
        ];
        let cell = sensor_cell(&sized.sensor);
        Ok(vec![OutputFile::new("cells", "tsd_sensor.spice", cell_spice(&cell, &header).into_bytes())])
    }
}
