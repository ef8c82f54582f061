//! Monitor tsd_monitor

use crate::netlist::generated;
use crate::{hyst, iq, startup, wiring};
use crate::spec::Spec;

use super::{Entry, OutputFile, SizeRun, Sized, BANDGAP_GUESSES, COMP_PORTS, LADDER_PORTS, PEAK_PORTS, SENSOR_PORTS, TAPSEL_PORTS};

/// Ports of tsd_monitor
pub const MONITOR_PORTS: [&str; 7] = ["VDD", "VSS", "VBG", "IB", "CODE0", "CODE1", "TSD"];

/// One subcircuit instance: its name, its cell and ports, and the ports whose net has another name
///
/// Every other port joins the monitor's net of its own name.
pub struct Instance {
    pub name: &'static str,
    pub cell: &'static str,
    pub ports: &'static [&'static str],
    pub renamed: &'static [(&'static str, &'static str)],
}

impl Instance {
    /// Each port with its net, in the cell's port order
    pub fn nets(&self) -> Vec<(&'static str, &'static str)> {
        self.ports
            .iter()
            .map(|port| (*port, self.renamed.iter().find(|(name, _)| name == port).map_or(*port, |(_, net)| *net)))
            .collect()
    }

    /// The instance line, refusing a renamed port the cell does not have
    pub fn line(&self) -> Result<String, String> {
        for (port, _) in self.renamed {
            if !self.ports.contains(port) {
                return Err(format!("{} ({}): the cell has no port {port}", self.name, self.cell));
            }
        }
        let nets: Vec<&str> = self.nets().into_iter().map(|(_, net)| net).collect();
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
        Instance { name: "sensor", cell: "tsd_sensor", ports: &SENSOR_PORTS, renamed: &[] },
        Instance { name: "ladder", cell: "tsd_ladder", ports: &LADDER_PORTS, renamed: &[] },
        Instance { name: "tapsel", cell: "tsd_tapsel", ports: &TAPSEL_PORTS, renamed: &[] },
        Instance { name: "comp", cell: "tsd_comp", ports: &COMP_PORTS, renamed: &[("IB", "IBC")] },
        Instance { name: "peak", cell: "tsd_peak", ports: &PEAK_PORTS, renamed: &[("IB", "IBP"), ("IHYST", "HYST")] },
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

/// Middle of CODE 01's band as the sizer predicts it, in C
///
/// The startup bench is to take the middle from the hyst bench at its own
/// corner and supply; until hyst runs on the sized cells, this stands in.
pub fn band_middle(sized: &Sized) -> Result<f64, String> {
    let missing = || "the sizing predicts no trip for CODE 01; run puktrip size again".to_string();
    let trip = sized.trip_c.get(1).ok_or_else(missing)?;
    let width = sized.dh_c.get(1).ok_or_else(missing)?;
    if !trip.is_finite() || !width.is_finite() || *width <= 0.0 {
        return Err(format!("CODE 01 is predicted to trip at {trip} C with a width of {width} C, which gives no band"));
    }
    Ok(trip - 0.5 * width)
}

/// Node guesses of the bandgap beside the monitor, from the bandgap's own guesses
///
/// A net near the supply keeps its distance from VDD, so that every corner
/// starts close.
pub fn bandgap_guesses() -> String {
    let guesses: Vec<String> = BANDGAP_GUESSES
        .iter()
        .map(|(net, volts, from_vdd)| {
            let name = net.to_lowercase();
            if *from_vdd {
                format!("v(xbandgap.{name})={{vdd-{volts}}}")
            } else {
                format!("v(xbandgap.{name})={volts}")
            }
        })
        .collect();
    format!("* Node guesses of the bandgap\n.nodeset {}", guesses.join(" "))
}

/// Node guesses of the bandgap that `netlists` define
///
/// A bandgap whose subcircuit holds every guessed net gets the guesses, and
/// a behavioural one none, for the same reason as guesses_for.
pub fn bandgap_guesses_for(netlists: &str) -> String {
    let start = format!(".subckt {} ", wiring::BANDGAP);
    let body: Vec<&str> = netlists
        .lines()
        .skip_while(|line| !line.to_lowercase().starts_with(&start))
        .take_while(|line| !line.to_lowercase().starts_with(".ends"))
        .collect();
    let holds = |net: &str| body.iter().any(|line| line.split_whitespace().any(|word| word.eq_ignore_ascii_case(net)));
    if !body.is_empty() && BANDGAP_GUESSES.iter().all(|(net, _, _)| holds(net)) {
        bandgap_guesses()
    } else {
        String::new()
    }
}

/// What the sizer predicts for the hyst bench: each code's trip and width, and CODE 00's tap rise
pub fn hyst_prediction(sized: &Sized) -> Result<hyst::Prediction, String> {
    let anchor_c = band_middle(sized)?;
    if sized.trip_c.len() != sized.dh_c.len() || sized.trip_c.is_empty() {
        return Err("the sizing predicts no trip and width for every code; run puktrip size again".into());
    }
    let release_c = sized.trip_c.iter().zip(&sized.dh_c).map(|(trip, width)| trip - width).collect();
    let tap = sized.r4_ohm + sized.ladder.taps.first().copied().unwrap_or(0) as f64 * sized.unit_ohm;
    let step_v = sized.ihyst_a * sized.r4_ohm * (sized.total_ohm - tap) / sized.total_ohm;
    if !(step_v.is_finite() && step_v > 0.0) {
        return Err(format!("the sizing predicts a tap rise of {step_v} V for CODE 00"));
    }
    Ok(hyst::Prediction { trip_c: sized.trip_c.clone(), release_c, anchor_c, step_v })
}

/// The hyst bench's decks for the netlists that `netlists` define, as the studies run them
///
/// The real monitor and bandgap get their guesses and a behavioural one none.
pub fn hyst_decks_for(spec: &Spec, sized: &Sized, netlists: &str) -> Result<hyst::HystDecks, String> {
    let guesses = wiring::guesses_for(netlists);
    let anchor_guesses = format!("{guesses}\n{}", bandgap_guesses_for(netlists));
    Ok(hyst::decks(spec, &hyst_prediction(sized)?, wiring::MONITOR, &wiring::bandgap_instance(), &anchor_guesses, &guesses, &wiring::port_probes()))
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

    fn netlists(&self, spec: &Spec, sized: &Sized) -> Result<Vec<OutputFile>, String> {
        let header = vec![generated(&spec.path), "top level of the monitor; the bandgap stays outside it".to_string()];
        let bandgap = wiring::bandgap_instance();
        let guesses = wiring::monitor_guesses();
        let probes = wiring::port_probes();
        let mut files = vec![
            OutputFile::new("cells", "tsd_monitor.spice", monitor_spice(&header)?.into_bytes()),
            OutputFile::new("benches", "iq.sp", iq::iq(spec, wiring::MONITOR, &guesses, &bandgap, &probes).into_bytes()),
        ];

        // Write the hyst bench's three decks, the anchor guessed like the other benches
        let anchor_guesses = format!("{guesses}\n{}", bandgap_guesses());
        let decks = hyst::decks(spec, &hyst_prediction(sized)?, wiring::MONITOR, &bandgap, &anchor_guesses, &guesses, &probes);
        for (name, text) in [("hyst_anchor.sp", decks.anchor), ("hyst_trip.sp", decks.trip), ("hyst_release.sp", decks.release)] {
            files.push(OutputFile::new("benches", name, text.into_bytes()));
        }

        // Write each sign-off deck of the startup bench; its rows carry the band's middle
        for deck in startup::signoff_decks(band_middle(sized)?) {
            let text = startup::signoff_deck(spec, &deck, wiring::MONITOR, "", &bandgap, &probes);
            files.push(OutputFile::new("benches", &format!("{}.sp", deck.bench), text.into_bytes()));
        }
        Ok(files)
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
            let used = instances.iter().any(|instance| instance.nets().iter().any(|(_, net)| *net == port));
            assert!(used, "monitor port {port} reaches no cell");
        }
    }

    #[test]
    fn inner_nets_join_at_least_two_cells() {
        let instances = monitor_instances();
        for instance in &instances {
            for (_, net) in instance.nets() {
                if MONITOR_PORTS.contains(&net) {
                    continue;
                }
                let users = instances.iter().filter(|other| other.nets().iter().any(|(_, n)| *n == net)).count();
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
    fn an_unknown_port_is_refused() {
        let instance = Instance { name: "peak", cell: "tsd_peak", ports: &PEAK_PORTS, renamed: &[("CLK", "CLK")] };
        assert!(instance.line().unwrap_err().contains("no port CLK"));
        let instance = Instance { name: "peak", cell: "tsd_peak", ports: &PEAK_PORTS, renamed: &[("IB", "IBP")] };
        assert_eq!(instance.line().unwrap(), "Xpeak VDD VSS IBP EN IHYST tsd_peak");
    }

    fn sizing(trip_c: Vec<f64>, dh_c: Vec<f64>) -> Sized {
        let text = std::fs::read_to_string("tests/cases/bandgap/sized.toml").expect("sizing case");
        let mut sized: Sized = toml::from_str(&text).expect("sizing");
        sized.trip_c = trip_c;
        sized.dh_c = dh_c;
        sized
    }

    #[test]
    fn only_the_real_bandgap_gets_guesses() {
        let real = std::fs::read_to_string("cells/tsd_bandgap.spice").expect("bandgap netlist");
        assert_eq!(bandgap_guesses_for(&real), bandgap_guesses());
        assert!(bandgap_guesses().contains("v(xbandgap.k)={vdd-1.304}"));
        let model = ".subckt tsd_bandgap VDD VSS VBG IB\nXcore VDD VSS VBG IB bandgap_model\n.ends tsd_bandgap\n";
        assert_eq!(bandgap_guesses_for(model), "");
        assert_eq!(bandgap_guesses_for(""), "");
    }

    #[test]
    fn hyst_prediction_follows_the_sizing() {
        let mut sized = sizing(vec![165.0, 175.0, 185.0], vec![14.0, 15.0, 16.0]);
        let prediction = hyst_prediction(&sized).expect("prediction");
        assert_eq!(prediction.release_c, vec![151.0, 160.0, 169.0]);
        assert_eq!(prediction.anchor_c, 167.5);
        let tap = sized.r4_ohm + sized.ladder.taps[0] as f64 * sized.unit_ohm;
        let hand = sized.ihyst_a * sized.r4_ohm * (1.0 - tap / sized.total_ohm);
        assert!((prediction.step_v - hand).abs() < 1e-12 && prediction.step_v > 0.01 && prediction.step_v < 0.05, "{}", prediction.step_v);
        sized.dh_c = vec![14.0, 15.0];
        assert!(hyst_prediction(&sized).unwrap_err().contains("every code"));
    }

    #[test]
    fn band_middle_is_half_a_width_below_the_trip_of_code_01() {
        let middle = band_middle(&sizing(vec![165.1, 174.9, 184.7], vec![14.3, 15.0, 15.6])).unwrap();
        assert!((middle - 167.4).abs() < 1e-9, "{middle}");
    }

    #[test]
    fn a_sizing_without_a_band_for_code_01_is_refused() {
        let message = band_middle(&sizing(vec![], vec![14.3, 15.0, 15.6])).unwrap_err();
        assert!(message.contains("run puktrip size again"), "{message}");
        let message = band_middle(&sizing(vec![165.1], vec![14.3])).unwrap_err();
        assert!(message.contains("run puktrip size again"), "{message}");
        let message = band_middle(&sizing(vec![165.1, 174.9, 184.7], vec![14.3, 0.0, 15.6])).unwrap_err();
        assert!(message.contains("gives no band"), "{message}");
        let message = band_middle(&sizing(vec![165.1, f64::NAN, 184.7], vec![14.3, 15.0, 15.6])).unwrap_err();
        assert!(message.contains("gives no band"), "{message}");
    }
}
