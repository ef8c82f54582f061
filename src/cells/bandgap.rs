//! Bandgap reference tsd_bandgap

use crate::bandgap_bench;
use crate::circuit::{Cell, MosKind, PnpKind, ResWidth};
use crate::netlist::{cell_spice, generated};
use crate::report;
use crate::sizer::{self, bandgap};
use crate::spec::Spec;

use super::{Entry, OutputFile, SizeRun, Sized};

/// Unit sizes and counts of the bandgap
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct BandgapSizing {
    /// PNP unit, Q1 units and the ratio N of Q2 to Q1
    pub pnp: PnpKind,
    pub q1_units: usize,
    pub ratio: usize,
    /// Resistor unit of R1A, R1B and R2, and the units of each
    pub res_width: ResWidth,
    pub res_l_nm: i64,
    pub r1_units: usize,
    pub r2_units: usize,
    /// PMOS mirror unit, units in series in each stack, and stacks side by side
    pub p_w_nm: i64,
    pub p_l_nm: i64,
    pub p_stack: usize,
    pub core_stacks: usize,
    pub tail_stacks: usize,
    pub ib_stacks: usize,
    /// Units in series of the cascode bias source, one stack
    pub bias_stack: usize,
    /// Self-cascode unit under each mirror stack, and units per stack
    pub sc_w_nm: i64,
    pub sc_l_nm: i64,
    pub sc_per_stack: usize,
    /// Opamp input pair, units per side
    pub in_w_nm: i64,
    pub in_l_nm: i64,
    pub inputs: usize,
    /// NMOS unit of the opamp's diodes and mirrors, units in series, diodes and mirrors side by side
    pub n_w_nm: i64,
    pub n_l_nm: i64,
    pub n_stack: usize,
    pub diode_stacks: usize,
    pub mirror_stacks: usize,
    /// PMOS mirror of the opamp, units in series
    pub pm_stack: usize,
    /// Compensation capacitors at the opamp output, NMOS gates of cap_w by cap_l
    pub cap_w_nm: i64,
    pub cap_l_nm: i64,
    pub core_caps: usize,
    /// Source followers that drive VC and VBG
    pub sf_w_nm: i64,
    pub sf_l_nm: i64,
    pub followers: usize,
    /// IB sink unit, reference units and output units
    pub sink_w_nm: i64,
    pub sink_l_nm: i64,
    pub sink_ref: usize,
    pub sink_out: usize,
    /// Cascode bias diode unit of the sink and its units in series
    pub nb_w_nm: i64,
    pub nb_l_nm: i64,
    pub nb_stack: usize,
    /// Start-up leaker units, release device and start device
    pub leak_width: ResWidth,
    pub leak_l_nm: i64,
    pub leak_units: usize,
    pub release_w_nm: i64,
    pub release_l_nm: i64,
    pub start_w_nm: i64,
    pub start_l_nm: i64,
    /// Buffer input pair, units per side, load stack and output capacitors
    pub buf_w_nm: i64,
    pub buf_l_nm: i64,
    pub buf_inputs: usize,
    pub buf_load_stack: usize,
    pub buf_caps: usize,
}

/// Ports of tsd_bandgap
pub const BANDGAP_PORTS: [&str; 4] = ["VDD", "VSS", "VBG", "IB"];

/// Device groups of tsd_bandgap
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum BandgapDevice {
    Q1,
    Q2,
    R1a,
    R1b,
    R2,
    Follower,
    CoreDiode,
    CoreCascode,
    Tail,
    InputB,
    InputA,
    DiodeB,
    DiodeA,
    MirrorB,
    MirrorBCascode,
    MirrorA,
    PDiode,
    PDiodeCascode,
    PMirror,
    PMirrorCascode,
    Cap,
    IbSource,
    IbCascode,
    SinkRefCascode,
    SinkRef,
    BiasSource,
    BiasDiode,
    SinkCascode,
    Sink,
    Leaker,
    Release,
    Start,
    BufferTail,
    BufferInput,
    BufferInputCascode,
    BufferFeedback,
    BufferDiode,
    BufferDiodeCascode,
    BufferMirror,
    BufferMirrorCascode,
    BufferFollower,
    BufferCap,
}

impl BandgapDevice {
    /// Instance prefix in the netlist
    pub fn prefix(self) -> &'static str {
        use BandgapDevice::*;
        match self {
            Q1 => "Q1",
            Q2 => "Q2",
            R1a => "R1A",
            R1b => "R1B",
            R2 => "R2",
            Follower => "MSC",
            CoreDiode => "MDI",
            CoreCascode => "MCD",
            Tail => "MP5",
            InputB => "M1",
            InputA => "M2",
            DiodeB => "M3",
            DiodeA => "M4",
            MirrorB => "M5",
            MirrorBCascode => "MC5",
            MirrorA => "M6",
            PDiode => "M8",
            PDiodeCascode => "MC8",
            PMirror => "M9",
            PMirrorCascode => "MC9",
            Cap => "CYC",
            IbSource => "MPI",
            IbCascode => "MCI",
            SinkRefCascode => "MNR2",
            SinkRef => "MNR1",
            BiasSource => "MPC",
            BiasDiode => "MNB",
            SinkCascode => "MNO2",
            Sink => "MNO1",
            Leaker => "RSU",
            Release => "MND",
            Start => "MST",
            BufferTail => "MB5",
            BufferInput => "MB1",
            BufferInputCascode => "MCB1",
            BufferFeedback => "MB2",
            BufferDiode => "MB3",
            BufferDiodeCascode => "MCB3",
            BufferMirror => "MB4",
            BufferMirrorCascode => "MCB4",
            BufferFollower => "MSF",
            BufferCap => "CY",
        }
    }
}

/// Inner nets that a bench guesses and probes, from the supply or from ground
///
/// Each is (net, volts, measured from VDD when true), from a run at tt, 27 C.
pub const BANDGAP_GUESSES: [(&str, f64, bool); 21] = [
    ("K", 1.304, true),
    ("KD", 0.276, true),
    ("YC", 2.405, false),
    ("CI", 0.283, true),
    ("VC", 1.297, false),
    ("A", 0.651, false),
    ("B", 0.651, false),
    ("E2", 0.568, false),
    ("E", 1.39, true),
    ("D2", 1.176, false),
    ("D1", 1.176, false),
    ("T", 2.074, false),
    ("N1", 0.895, false),
    ("NB", 1.168, false),
    ("NR", 0.197, false),
    ("S", 0.023, false),
    ("Y", 2.395, false),
    ("BT", 0.544, false),
    ("BD", 1.264, true),
    ("E5", 2.543, true),
    ("BE", 2.543, true),
];

/// The bandgap: a Kuijk core driven by a source follower, its PTAT current
/// mirrored out as the IB sink, and a buffered VBG
///
/// The core's follower draws its current through the diode MDI, so every
/// PMOS with its gate on K carries a copy of the core's PTAT current.
pub fn bandgap_cell(s: &BandgapSizing) -> Cell {
    use BandgapDevice as D;
    let mut cell = Cell::new("tsd_bandgap", &BANDGAP_PORTS);
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;

    // Add the PNP groups, base and collector on the substrate
    cell.add_pnp(D::Q1.prefix(), s.q1_units, s.pnp, ["VSS", "VSS", "A"]);
    cell.add_pnp(D::Q2.prefix(), s.q1_units * s.ratio, s.pnp, ["VSS", "VSS", "E2"]);

    // Add R1A, R1B and R2
    cell.add_res_chain(D::R1a.prefix(), s.r1_units, s.res_width, s.res_l_nm, "VC", "A", "VSS");
    cell.add_res_chain(D::R1b.prefix(), s.r1_units, s.res_width, s.res_l_nm, "VC", "B", "VSS");
    cell.add_res_chain(D::R2.prefix(), s.r2_units, s.res_width, s.res_l_nm, "B", "E2", "VSS");

    // Add the follower that drives VC, drawing its current through the diode at K
    cell.add_mos(D::Follower.prefix(), s.followers, n, s.sf_w_nm, s.sf_l_nm, ["K", "YC", "VC", "VSS"]);
    cell.add_mos_stack(D::CoreDiode.prefix(), s.p_stack, s.core_stacks, p, s.p_w_nm, s.p_l_nm, "VDD", "K", "KD", "VDD");
    cell.add_mos(D::CoreCascode.prefix(), s.core_stacks * s.sc_per_stack, p, s.sc_w_nm, s.sc_l_nm, ["K", "K", "KD", "VDD"]);

    // Add the opamp: PMOS pair, NMOS diodes, and mirrors that meet at YC
    cell.add_mos_stack(D::Tail.prefix(), s.p_stack, s.tail_stacks, p, s.p_w_nm, s.p_l_nm, "VDD", "K", "T", "VDD");
    cell.add_mos(D::InputB.prefix(), s.inputs, p, s.in_w_nm, s.in_l_nm, ["D1", "B", "T", "VDD"]);
    cell.add_mos(D::InputA.prefix(), s.inputs, p, s.in_w_nm, s.in_l_nm, ["D2", "A", "T", "VDD"]);
    cell.add_mos_stack(D::DiodeB.prefix(), s.n_stack, s.diode_stacks, n, s.n_w_nm, s.n_l_nm, "VSS", "D1", "D1", "VSS");
    cell.add_mos_stack(D::DiodeA.prefix(), s.n_stack, s.diode_stacks, n, s.n_w_nm, s.n_l_nm, "VSS", "D2", "D2", "VSS");
    cell.add_mos_stack(D::MirrorB.prefix(), s.n_stack, s.mirror_stacks, n, s.n_w_nm, s.n_l_nm, "VSS", "D1", "E5", "VSS");
    cell.add_mos(D::MirrorBCascode.prefix(), s.mirror_stacks * s.sc_per_stack, n, s.sc_w_nm, s.sc_l_nm, ["E", "K", "E5", "VSS"]);
    cell.add_mos_stack(D::MirrorA.prefix(), s.n_stack, s.mirror_stacks, n, s.n_w_nm, s.n_l_nm, "VSS", "D2", "YC", "VSS");
    cell.add_mos_stack(D::PDiode.prefix(), s.pm_stack, 1, p, s.p_w_nm, s.p_l_nm, "VDD", "E", "E8", "VDD");
    cell.add_mos(D::PDiodeCascode.prefix(), s.sc_per_stack, p, s.sc_w_nm, s.sc_l_nm, ["E", "E", "E8", "VDD"]);
    cell.add_mos_stack(D::PMirror.prefix(), s.pm_stack, 1, p, s.p_w_nm, s.p_l_nm, "VDD", "E", "E9", "VDD");
    cell.add_mos(D::PMirrorCascode.prefix(), s.sc_per_stack, p, s.sc_w_nm, s.sc_l_nm, ["YC", "E", "E9", "VDD"]);
    cell.add_mos(D::Cap.prefix(), s.core_caps, n, s.cap_w_nm, s.cap_l_nm, ["VSS", "YC", "VSS", "VSS"]);

    // Add the IB reference and the wide-swing sink
    cell.add_mos_stack(D::IbSource.prefix(), s.p_stack, s.ib_stacks, p, s.p_w_nm, s.p_l_nm, "VDD", "K", "CI", "VDD");
    cell.add_mos(D::IbCascode.prefix(), s.ib_stacks * s.sc_per_stack, p, s.sc_w_nm, s.sc_l_nm, ["N1", "K", "CI", "VDD"]);
    cell.add_mos(D::SinkRefCascode.prefix(), s.sink_ref, n, s.sink_w_nm, s.sink_l_nm, ["N1", "NB", "NR", "VSS"]);
    cell.add_mos(D::SinkRef.prefix(), s.sink_ref, n, s.sink_w_nm, s.sink_l_nm, ["NR", "N1", "VSS", "VSS"]);
    cell.add_mos_stack(D::BiasSource.prefix(), s.bias_stack, 1, p, s.p_w_nm, s.p_l_nm, "VDD", "K", "NB", "VDD");
    cell.add_mos_stack(D::BiasDiode.prefix(), s.nb_stack, 1, n, s.nb_w_nm, s.nb_l_nm, "VSS", "NB", "NB", "VSS");
    cell.add_mos(D::SinkCascode.prefix(), s.sink_out, n, s.sink_w_nm, s.sink_l_nm, ["IB", "NB", "NO", "VSS"]);
    cell.add_mos(D::Sink.prefix(), s.sink_out, n, s.sink_w_nm, s.sink_l_nm, ["NO", "N1", "VSS", "VSS"]);

    // Add the start-up: the leaker lifts S until the IB reference pulls it down
    cell.add_res_chain(D::Leaker.prefix(), s.leak_units, s.leak_width, s.leak_l_nm, "VDD", "S", "VSS");
    cell.add_mos(D::Release.prefix(), 1, n, s.release_w_nm, s.release_l_nm, ["S", "N1", "VSS", "VSS"]);
    cell.add_mos(D::Start.prefix(), 1, n, s.start_w_nm, s.start_l_nm, ["VDD", "S", "YC", "VSS"]);

    // Add the buffer: NMOS pair, PMOS mirror and a follower into VBG
    cell.add_mos(D::BufferTail.prefix(), 1, n, s.sink_w_nm, s.sink_l_nm, ["BT", "N1", "VSS", "VSS"]);
    cell.add_mos(D::BufferInput.prefix(), s.buf_inputs, n, s.buf_w_nm, s.buf_l_nm, ["BE", "VC", "BT", "VSS"]);
    cell.add_mos(D::BufferInputCascode.prefix(), s.sc_per_stack, n, s.sc_w_nm, s.sc_l_nm, ["BD", "K", "BE", "VSS"]);
    cell.add_mos(D::BufferFeedback.prefix(), s.buf_inputs, n, s.buf_w_nm, s.buf_l_nm, ["Y", "VBG", "BT", "VSS"]);
    cell.add_mos_stack(D::BufferDiode.prefix(), s.buf_load_stack, 1, p, s.p_w_nm, s.p_l_nm, "VDD", "BD", "B3", "VDD");
    cell.add_mos(D::BufferDiodeCascode.prefix(), s.sc_per_stack, p, s.sc_w_nm, s.sc_l_nm, ["BD", "BD", "B3", "VDD"]);
    cell.add_mos_stack(D::BufferMirror.prefix(), s.buf_load_stack, 1, p, s.p_w_nm, s.p_l_nm, "VDD", "BD", "B4", "VDD");
    cell.add_mos(D::BufferMirrorCascode.prefix(), s.sc_per_stack, p, s.sc_w_nm, s.sc_l_nm, ["Y", "BD", "B4", "VDD"]);
    cell.add_mos(D::BufferFollower.prefix(), s.followers, n, s.sf_w_nm, s.sf_l_nm, ["VDD", "Y", "VBG", "VSS"]);
    cell.add_mos(D::BufferCap.prefix(), s.buf_caps, n, s.cap_w_nm, s.cap_l_nm, ["VSS", "Y", "VSS", "VSS"]);
    cell
}

/// The bandgap in the cell list
pub struct Bandgap;

impl Entry for Bandgap {
    fn name(&self) -> &'static str {
        "tsd_bandgap"
    }

    fn size(&self, run: &mut SizeRun) -> Result<(), String> {
        let data = bandgap::measure(&run.runs.join("bandgap"), run.spec)?;
        report::bandgap_measurements(run.spec, &data);
        let design = bandgap::size(run.spec, &data)?;
        let declared = bandgap::declared_tc(&run.runs.join("bandgap_restc"), run.spec, &design)?;
        report::bandgap_design(run.spec, &design, &declared);
        bandgap::check_spec_vbg(run.spec, &design)?;
        run.bandgap = Some(design);
        Ok(())
    }

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let b = &sized.bandgap;
        let header = vec![
            generated(&spec.path),
            format!(
                "N = {}, R1 {} and R2 {} units of {} um, predicted VBG {:.4} V at {} C and IB {:.3} uA",
                b.sizing.ratio,
                b.sizing.r1_units,
                b.sizing.r2_units,
                b.sizing.res_l_nm as f64 / 1e3,
                b.vbg_v,
                spec.ib_at_c,
                b.ib_a * 1e6
            ),
        ];
        let cell = bandgap_cell(&b.sizing);
        Ok(vec![
            OutputFile::new("cells", "tsd_bandgap.spice", cell_spice(&cell, &header).into_bytes()),
            OutputFile::new("benches", "bandgap.sp", bandgap_bench::bench(spec, sized)?.into_bytes()),
            OutputFile::new("benches", "bandgap_startup.sp", bandgap_bench::startup(spec, sized)?.into_bytes()),
            OutputFile::new("benches", "bandgap_mc.sp", bandgap_bench::mismatch(spec, sized)?.into_bytes()),
        ])
    }
}

/// The sizing of the bandgap that the views read
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct BandgapSaved {
    pub sizing: BandgapSizing,
    /// Predicted VBG at the middle code and its value at each code, in V
    pub vbg_v: f64,
    pub vbg_codes_v: Vec<f64>,
    /// Predicted IB at the specification's temperature, in A
    pub ib_a: f64,
}

impl BandgapSaved {
    pub fn from_design(design: &sizer::bandgap::BandgapDesign) -> BandgapSaved {
        BandgapSaved {
            sizing: design.sizing.clone(),
            vbg_v: design.vbg_v,
            vbg_codes_v: design.codes.iter().map(|c| c.vbg_v).collect(),
            ib_a: design.ib_a,
        }
    }
}
