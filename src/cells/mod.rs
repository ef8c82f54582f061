//! Cells of the monitor

use std::path::PathBuf;

use crate::circuit::ResWidth;
use crate::sizer;
use crate::spec::Spec;

mod bandgap;
mod comp;
mod ladder;
mod monitor;
mod peak;
mod sensor;
mod tapsel;

pub use bandgap::{bandgap_cell, Bandgap, BandgapDevice, BandgapSaved, BandgapSizing, BANDGAP_GUESSES, BANDGAP_PORTS};
pub use comp::{comp_cell, Comp, CompDevice, CompSizing, COMP_PORTS};
pub use ladder::{ladder_cell, Ladder, LadderSizing, LADDER_PORTS};
pub use monitor::{band_middle, bandgap_guesses, bandgap_guesses_for, hyst_decks_for, hyst_prediction, monitor_spice, Monitor, MONITOR_PORTS};
pub use peak::{peak_cell, Peak, PeakDevice, PeakSizing, PEAK_PORTS};
pub use sensor::{sensor_cell, Sensor, SensorSizing, SENSOR_PORTS, SINK_L_NM, SINK_UNITS, SINK_W_NM};
pub use tapsel::{selected_taps, tapsel_cell, Tapsel, TapselDevice, TapselSizing, TAPSEL_PORTS};

/// Resistor unit width used throughout
pub const RES_WIDTH: ResWidth = ResWidth::W069;

/// One generated file: its folder in the build folder, its name and contents
#[derive(Clone, Debug, PartialEq)]
pub struct OutputFile {
    pub folder: &'static str,
    pub file: String,
    pub bytes: Vec<u8>,
}

impl OutputFile {
    pub fn new(folder: &'static str, file: &str, bytes: Vec<u8>) -> OutputFile {
        OutputFile { folder, file: file.to_string(), bytes }
    }
}

/// What the sizing has found so far, handed from cell to cell in order
pub struct SizeRun<'a> {
    pub spec: &'a Spec,
    /// Folder of the measurement runs
    pub runs: PathBuf,
    pub peak_data: Option<sizer::peak::PeakData>,
    pub peak: Option<sizer::peak::PeakDesign>,
    pub ladder_data: Option<sizer::ladder::LadderData>,
    pub chain: Option<sizer::ladder::LadderDesign>,
    pub comp: Option<sizer::comp::CompDesign>,
    pub tapsel: Option<sizer::tapsel::TapselDesign>,
    pub bandgap: Option<sizer::bandgap::BandgapDesign>,
}

impl<'a> SizeRun<'a> {
    pub fn new(spec: &'a Spec, runs: PathBuf) -> SizeRun<'a> {
        SizeRun { spec, runs, peak_data: None, peak: None, ladder_data: None, chain: None, comp: None, tapsel: None, bandgap: None }
    }

    /// The specification with VBG as the bandgap gives it, for the ladder's taps
    pub fn ladder_spec(&self) -> Result<Spec, String> {
        let bandgap = self.bandgap.as_ref().ok_or("the ladder is sized after tsd_bandgap")?;
        Ok(with_vbg(self.spec, bandgap.vbg_v))
    }
}

/// A copy of the specification whose VBG is the one the bandgap gives
pub fn with_vbg(spec: &Spec, vbg: f64) -> Spec {
    let mut copy = spec.clone();
    copy.vbg = vbg;
    copy
}

/// One cell: how it is sized and which files it writes
pub trait Entry {
    fn name(&self) -> &'static str;

    /// Size the cell from the specification and the cells sized before it, and print the sizing
    fn size(&self, run: &mut SizeRun) -> Result<(), String>;

    /// Netlist and benches of the saved sizing
    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String>;

    /// Layout views of the saved sizing, none until the cell is laid out
    fn layouts(&self, _sized: &Sized) -> Result<Vec<OutputFile>, String> {
        Ok(Vec::new())
    }
}

/// Every cell, in the order in which it is sized
pub fn entries() -> [&'static dyn Entry; 7] {
    [&Peak, &Bandgap, &Sensor, &Ladder, &Comp, &Tapsel, &Monitor]
}

/// What the sizer saves for the view writers
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Sized {
    /// Specification sized, as given, and the hash of its text
    pub spec_path: String,
    pub spec_hash: String,
    pub peak: PeakSizing,
    /// Typical resistance of the bench's reference unit at the bias temperature
    pub reference_ohm: f64,
    pub r1_ohm: f64,
    pub r3_ohm: f64,
    /// Predicted I_HYST at the bias temperature on tt, in A
    pub ihyst_a: f64,
    pub sensor: SensorSizing,
    pub ladder: LadderSizing,
    /// Ladder unit, R4 and whole ladder, in ohm
    pub unit_ohm: f64,
    pub r4_ohm: f64,
    pub total_ohm: f64,
    /// Predicted hysteresis width of each code, in C
    pub dh_c: Vec<f64>,
    /// Predicted trip of each code, in C; empty in a sizing saved before it was kept
    #[serde(default)]
    pub trip_c: Vec<f64>,
    pub comp: CompSizing,
    /// Predicted offset sigma in mV, and tail current at the bias temperature in A
    pub comp_sigma_mv: f64,
    pub comp_tail_a: f64,
    pub tapsel: TapselSizing,
    /// Predicted error of VREF against its tap at the leakage point, in mV
    pub tapsel_error_mv: f64,
    pub bandgap: BandgapSaved,
}

impl Sized {
    /// Collect the saved sizing once every cell has been sized
    pub fn from_run(run: &SizeRun) -> Result<Sized, String> {
        let missing = |cell: &str| format!("{cell} was not sized");
        let data = run.peak_data.as_ref().ok_or_else(|| missing("tsd_peak"))?;
        let design = run.peak.as_ref().ok_or_else(|| missing("tsd_peak"))?;
        let chain = run.chain.as_ref().ok_or_else(|| missing("tsd_sensor"))?;
        let comp = run.comp.as_ref().ok_or_else(|| missing("tsd_comp"))?;
        let tapsel = run.tapsel.as_ref().ok_or_else(|| missing("tsd_tapsel"))?;
        let bandgap = run.bandgap.as_ref().ok_or_else(|| missing("tsd_bandgap"))?;
        Ok(Sized {
            spec_path: run.spec.path.clone(),
            spec_hash: run.spec.hash.clone(),
            peak: design.sizing.clone(),
            reference_ohm: data.res_head_ohm + data.res_ohm_per_um * crate::bench::REFERENCE_L_NM as f64 / 1000.0,
            r1_ohm: design.r1_ohm,
            r3_ohm: design.r3_ohm,
            ihyst_a: design.ihyst_design,
            sensor: chain.sensor.clone(),
            ladder: chain.ladder.clone(),
            unit_ohm: chain.unit_ohm,
            r4_ohm: chain.r4_ohm,
            total_ohm: chain.total_ohm,
            dh_c: chain.codes.iter().map(|c| c.dh_c).collect(),
            trip_c: chain.codes.iter().map(|c| c.trip_c).collect(),
            comp: comp.sizing.clone(),
            comp_sigma_mv: comp.sigma_v * 1e3,
            comp_tail_a: comp.tail_a,
            tapsel: tapsel.sizing.clone(),
            tapsel_error_mv: tapsel.error_v * 1e3,
            bandgap: BandgapSaved::from_design(bandgap),
        })
    }
}
