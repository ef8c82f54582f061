//! Monitor tsd_monitor

use crate::netlist::generated;
use crate::{hyst, iq, wiring};
use crate::spec::Spec;

use super::{Entry, OutputFile, SizeRun, Sized, COMP_PORTS, LADDER_PORTS, PEAK_PORTS, SENSOR_PORTS, TAPSEL_PORTS};

/// Ports of tsd_monitor
pub const MONITOR_PORTS: [&str; 7] = ["VDD", "VSS", "VBG", "IB", "CODE0", "CODE1", "TSD"];

/// One subcircuit instance: its name, its cell, its ports and each port's net
pub struct Instance {
    pub name: &'static str,
    pub cell: &'static str,
    pub ports: &'static [&'static str],
    pub nets: Vec<(&'static str, &'static str)>,
}

impl Instance {
    /// The instance line, nets in the cell's port order
    pub fn line(&self) -> Result<String, String> {
        let mut nets = Vec::new();
        for port in self.ports {
            let net = self
                .nets
                .iter()
                .find(|(name, _)| name == port)
                .map(|(_, net)| *net)
                .ok_or_else(|| format!("{} ({}): port {port} is not wired", self.name, self.cell))?;
            nets.push(net);
        }

        // Refuse a wire to a port the cell does not have
        for (port, _) in &self.nets {
            if !self.ports.contains(port) {
                return Err(format!("{} ({}): the cell has no port {port}", self.name, self.cell));
            }
        }
        Ok(format!("X{} {} {}", self.name, nets.join(" "), self.cell))
    }
}

/// The monitor's instances, wired as the plan's port table says
///
/// IB enters the sensor's master. The sensor passes copies on to the peaking
/// source (IBP) and the comparator (IBC). The comparator's EN output switches
/// the peaking source, whose I_HYST enters the ladder at R4's top.
pub fn monitor_instances() -> Vec<Instance> {
    vec![
        Instance {
            name: "sensor",
            cell: "tsd_sensor",
            ports: &SENSOR_PORTS,
            nets: vec![("VDD", "VDD"), ("VSS", "VSS"), ("IB", "IB"), ("VNTC", "VNTC"), ("IBP", "IBP"), ("IBC", "IBC")],
        },
        Instance {
            name: "ladder",
            cell: "tsd_ladder",
            ports: &LADDER_PORTS,
            nets: vec![("VBG", "VBG"), ("VSS", "VSS"), ("HYST", "HYST"), ("TAP0", "TAP0"), ("TAP1", "TAP1"), ("TAP2", "TAP2")],
        },
        Instance {
            name: "tapsel",
            cell: "tsd_tapsel",
            ports: &TAPSEL_PORTS,
            nets: vec![
                ("VDD", "VDD"),
                ("VSS", "VSS"),
                ("CODE0", "CODE0"),
                ("CODE1", "CODE1"),
                ("TAP0", "TAP0"),
                ("TAP1", "TAP1"),
                ("TAP2", "TAP2"),
                ("VREF", "VREF"),
            ],
        },
        Instance {
            name: "comp",
            cell: "tsd_comp",
            ports: &COMP_PORTS,
            nets: vec![
                ("VDD", "VDD"),
                ("VSS", "VSS"),
                ("IB", "IBC"),
                ("VREF", "VREF"),
                ("VNTC", "VNTC"),
                ("TSD", "TSD"),
                ("EN", "EN"),
            ],
        },
        Instance {
            name: "peak",
            cell: "tsd_peak",
            ports: &PEAK_PORTS,
            nets: vec![("VDD", "VDD"), ("VSS", "VSS"), ("IB", "IBP"), ("EN", "EN"), ("IHYST", "HYST")],
        },
    ]
}

/// The monitor's netlist: the top level only, its cells come from their own files
pub fn monitor_spice(header: &[String]) -> Result<String, String> {
    let mut out = String::from("* tsd_monitor\n");
    for line in header {
        out.push_str(&format!("* {line}\n"));
    }
    out.push_str(&format!("\n.subckt tsd_monitor {}\n", MONITOR_PORTS.join(" ")));
    for instance in monitor_instances() {
        out.push_str(&instance.line()?);
        out.push('\n');
    }
    out.push_str(".ends tsd_monitor\n");
    Ok(out)
}

/// The monitor in the cell list, with nothing of its own to size
pub struct Monitor;

impl Entry for Monitor {
    fn name(&self) -> &'static str {
        "tsd_monitor"
    }

    fn size(&self, _run: &mut SizeRun) -> Result<(), String> {
        Ok(())
    }

    fn netlists(&self, spec: &Spec, _sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let header = vec![generated(&spec.path), "top level of the monitor; the bandgap stays outside it".to_string()];
        let bandgap = wiring::real_bandgap_lines();
        let probes = wiring::port_probes();
        Ok(vec![
            OutputFile::new("cells", "tsd_monitor.spice", monitor_spice(&header)?.into_bytes()),
            OutputFile::new("benches", "hyst.sp", hyst::hyst(spec, wiring::MONITOR, &bandgap, &probes).into_bytes()),
            OutputFile::new("benches", "iq.sp", iq::iq(spec, wiring::MONITOR, &bandgap, &probes).into_bytes()),
        ])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_port_of_every_instance_is_wired() {
        let text = monitor_spice(&[]).expect("monitor");
        assert!(text.contains("\n.subckt tsd_monitor VDD VSS VBG IB CODE0 CODE1 TSD\n"));
        assert!(text.contains("\nXpeak VDD VSS IBP EN HYST tsd_peak\n"), "{text}");
        assert!(text.contains("\nXcomp VDD VSS IBC VREF VNTC TSD EN tsd_comp\n"), "{text}");
        assert!(text.ends_with(".ends tsd_monitor\n"));
    }

    #[test]
    fn each_monitor_port_reaches_a_cell() {
        let instances = monitor_instances();
        for port in MONITOR_PORTS {
            let used = instances.iter().any(|instance| instance.nets.iter().any(|(_, net)| *net == port));
            assert!(used, "monitor port {port} reaches no cell");
        }
    }

    #[test]
    fn inner_nets_join_at_least_two_cells() {
        let instances = monitor_instances();
        for instance in &instances {
            for (_, net) in &instance.nets {
                if MONITOR_PORTS.contains(net) {
                    continue;
                }
                let users = instances.iter().filter(|other| other.nets.iter().any(|(_, n)| n == net)).count();
                assert!(users >= 2, "net {net} of {} reaches no other cell", instance.name);
            }
        }
    }

    #[test]
    fn benches_guess_the_peaking_source_by_its_instance_name() {
        let peak = monitor_instances().into_iter().find(|instance| instance.cell == "tsd_peak").expect("peak");
        assert_eq!(format!("x{}", peak.name), crate::wiring::PEAK_INSTANCE);
    }

    #[test]
    fn a_missing_or_unknown_port_is_refused() {
        let mut instance = monitor_instances().remove(4);
        instance.nets.retain(|(port, _)| *port != "EN");
        assert!(instance.line().unwrap_err().contains("port EN is not wired"));
        let mut instance = monitor_instances().remove(4);
        instance.nets.push(("CLK", "CLK"));
        assert!(instance.line().unwrap_err().contains("no port CLK"));
    }
}
