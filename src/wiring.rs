//! Bench wiring of the monitor and its bandgap

use crate::hyst::{SET_EDGE_S, SET_WIDTH_S};

/// Subcircuit of the monitor
pub const MONITOR: &str = "tsd_monitor";
/// Subcircuit of the bandgap
pub const BANDGAP: &str = "tsd_bandgap";

/// Net that the bench's supply source drives
pub const SUPPLY_NET: &str = "vdd";
/// Bench nets on the ports of tsd_monitor: VDD, VSS, VBG, IB, CODE0, CODE1, TSD
pub const MONITOR_WIRING: [&str; 7] = ["vddmonitor", "0", "vbg", "ib", "code0", "code1", "tsd"];
/// Bench nets on the ports of tsd_bandgap: VDD, VSS, VBG, IB
///
/// The bandgap drives VBG ahead of the set source and sinks IB behind the
/// IB sense source, so both sources sit between the two cells.
pub const BANDGAP_WIRING: [&str; 4] = ["vddbandgap", "0", "vbgcore", "ibsink"];
/// Net that the bandgap drives with VBG, ahead of the set source
pub const BANDGAP_VBG_NET: &str = BANDGAP_WIRING[2];
/// Net through which the bandgap sinks IB, behind the IB sense source
pub const BANDGAP_IB_NET: &str = BANDGAP_WIRING[3];

/// Zero-volt sources that carry the supply current of each cell
pub const MONITOR_SENSE: &str = "vsensemonitor";
pub const BANDGAP_SENSE: &str = "vsensebandgap";
/// Source in series with the VBG pin, which sets the monitor's state
pub const SET_SOURCE: &str = "vset";
/// Zero-volt source that carries IB from the monitor's pin to the bandgap
pub const IB_SENSE: &str = "vibsense";

/// Instance line of the bandgap on its bench nets
pub fn bandgap_instance() -> String {
    format!("Xbandgap {} {BANDGAP}", BANDGAP_WIRING.join(" "))
}

/// Instances of the peaking source and the tap selector inside tsd_monitor
pub const PEAK_INSTANCE: &str = "xpeak";
pub const TAPSEL_INSTANCE: &str = "xtapsel";

/// Node guesses of the peaking source inside the monitor
///
/// The 5 V models have a false operating point of that cell, so every bench
/// of the real monitor guides it as the peak bench does. A behavioural
/// monitor must go without them, because ngspice refuses a guess that
/// holds an expression when its node does not exist.
pub fn monitor_guesses() -> String {
    format!("* Node guesses of the peaking source\n.nodeset {}", crate::bench::peak_nodesets(&format!("xdut.{PEAK_INSTANCE}")))
}

/// Node guesses for the monitor that `netlists` define
///
/// A monitor that places tsd_peak as PEAK_INSTANCE gets the guesses, and a
/// behavioural one none.
pub fn guesses_for(netlists: &str) -> String {
    let placed = netlists.lines().any(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        words.first().is_some_and(|name| name.eq_ignore_ascii_case(PEAK_INSTANCE)) && words.last() == Some(&"tsd_peak")
    });
    if placed { monitor_guesses() } else { String::new() }
}

/// Control lines that make each operating point start from zero supply
///
/// Dynamic gmin stepping landed on a false point of the sized cells, HYST at
/// -402 V with the supply carrying 3 mA, even with the VBG pin held 0.5 V
/// high (tt, 4.5 V, 150.508 C). Twenty source steps from zero follow the
/// cells as they power up and find the real point.
pub const SOLVER_OPTIONS: &str = "option gminsteps=0 srcsteps=20";


/// Monitor ports that a rail check probes, the rails left out
pub fn port_probes() -> Vec<String> {
    MONITOR_WIRING.iter().filter(|net| **net != "0" && **net != MONITOR_WIRING[0]).map(|net| net.to_string()).collect()
}

/// Control expressions of the branch currents, in A, each positive as it flows
///
/// Supply is the whole current from the supply source, monitor and bandgap
/// each cell's share of it, ladder the current into the VBG pin and ib the
/// current drawn out of the IB pin.
pub fn branch_currents() -> [(&'static str, String); 5] {
    [
        ("supply", format!("-i({SUPPLY_NET})")),
        ("monitor", format!("i({MONITOR_SENSE})")),
        ("bandgap", format!("i({BANDGAP_SENSE})")),
        ("ladder", format!("-i({SET_SOURCE})")),
        ("ib", format!("i({IB_SENSE})")),
    ]
}

/// Circuit lines that every bench of the monitor shares
///
/// `supply` is the line of the supply source on SUPPLY_NET, `monitor` the
/// monitor's subcircuit name, `guesses` its node guesses (monitor_guesses()
/// for the real monitor, empty for a behavioural one) and `bandgap` the lines that drive
/// BANDGAP_VBG_NET and sink IB through BANDGAP_IB_NET, normally
/// bandgap_instance(). The set source starts flat, and each bench alters it.
pub fn circuit(supply: &str, monitor: &str, guesses: &str, bandgap: &str) -> String {
    format!(
        "{supply}
{MONITOR_SENSE} {SUPPLY_NET} {monitor_vdd} 0
{BANDGAP_SENSE} {SUPPLY_NET} {bandgap_vdd} 0
Xdut {wiring} {monitor}
{guesses}

* Bandgap
{bandgap}

* Set source in series with the VBG pin, and IB sense
{SET_SOURCE} vbg {BANDGAP_VBG_NET} PULSE(0 0 {SET_WIDTH_S:e} {SET_EDGE_S:e} {SET_EDGE_S:e} 1 2)
{IB_SENSE} ib {BANDGAP_IB_NET} 0

* CODE inputs at VDD logic
Vbit0 bit0 0 0
Vbit1 bit1 0 0
Bcode0 code0 0 V = v({SUPPLY_NET})*v(bit0)
Bcode1 code1 0 V = v({SUPPLY_NET})*v(bit1)
",
        monitor_vdd = MONITOR_WIRING[0],
        bandgap_vdd = BANDGAP_WIRING[0],
        wiring = MONITOR_WIRING.join(" "),
        bandgap = bandgap.trim_end(),
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cells_hang_off_the_supply_through_their_sense_sources() {
        let text = circuit("Vdd vdd 0 {vdd}", MONITOR, "", &bandgap_instance());
        assert!(text.starts_with("Vdd vdd 0 {vdd}\n"));
        assert!(text.contains("\nvsensemonitor vdd vddmonitor 0\nvsensebandgap vdd vddbandgap 0\n"));
        assert!(text.contains("\nXdut vddmonitor 0 vbg ib code0 code1 tsd tsd_monitor\n"));
        let real = circuit("Vdd vdd 0 {vdd}", MONITOR, &monitor_guesses(), &bandgap_instance());
        assert!(!text.contains(".nodeset"), "{text}");
        assert!(real.contains("\n.nodeset v(xdut.xpeak.b)={vdd-0.7} "), "{real}");
        assert!(text.contains("\nXbandgap vddbandgap 0 vbgcore ibsink tsd_bandgap\n"));
        assert!(text.contains("\nvset vbg vbgcore PULSE(0 0 "));
        assert!(text.contains("\nvibsense ib ibsink 0\n"));
    }

    #[test]
    fn only_a_monitor_with_the_peaking_source_gets_guesses() {
        assert_eq!(guesses_for("Xsensor VDD VSS IB VNTC IBP IBC tsd_sensor\nXpeak VDD VSS IBP EN HYST tsd_peak\n"), monitor_guesses());
        assert_eq!(guesses_for("Xloop VDD VSS VBG IB CODE0 CODE1 TSD hyst_loop\n"), "");
        assert_eq!(guesses_for("* Xpeak is not placed here tsd_peak\n"), "");
        assert_eq!(guesses_for(""), "");
    }

    #[test]
    fn probes_are_the_monitor_ports_off_the_rails() {
        assert_eq!(port_probes(), vec!["vbg", "ib", "code0", "code1", "tsd"]);
    }

    #[test]
    fn branches_name_the_sense_sources() {
        let names: Vec<&str> = branch_currents().iter().map(|(name, _)| *name).collect();
        assert_eq!(names, ["supply", "monitor", "bandgap", "ladder", "ib"]);
        assert_eq!(branch_currents()[3].1, "-i(vset)");
    }
}
