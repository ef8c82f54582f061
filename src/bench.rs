//! ngspice testbenches

use crate::cells::RES_WIDTH;
use crate::circuit::{Cell, Device};
use crate::netlist::{generated, microns};
use crate::spec::Spec;

/// Voltage at the top of R4 that the I_HYST output drives into, in V
pub const R4_TOP_V: f64 = 0.05;
/// Temperature sweep of the peak bench, in C
pub const PEAK_TEMP_RANGE_C: (f64, f64) = (100.0, 180.0);
/// Length of the bench's reference resistor, in nm
pub const REFERENCE_L_NM: i64 = 40_000;

/// Operating-point guesses of the peak cell's inner nets, below VDD, in V
pub const PEAK_NODESETS: [(&str, f64); 5] = [("b", 0.7), ("a", 0.63), ("s2", 0.3), ("s3", 0.3), ("cb", 1.1)];
/// Bench nets on the ports of tsd_peak, in port order
pub const PEAK_WIRING: [&str; 5] = ["vdd", "0", "ib", "en", "ihyst"];

/// Temperatures at which IB is stepped, in C
pub const STEP_TEMPS_C: [f64; 3] = [120.0, 175.0, 205.0];
/// Relative IB step each way
pub const IB_STEP: f64 = 0.05;
/// Temperature of the off state and of the supply current, the budget's worst, in C
pub const WORST_TEMP_C: f64 = 205.0;

/// Largest supply current of a sound operating point, in A
pub const SUPPLY_MAX_A: f64 = 100e-6;
/// How far a node may pass either rail, in V
pub const RAIL_MARGIN_V: f64 = 0.1;
/// Figure printed for a point off the rails, above every max of a row
pub const FAILED_HIGH: f64 = 1e9;
/// Figure printed for a point off the rails, below every min of a row
pub const FAILED_LOW: f64 = -1e9;

/// A value in exponent form with at most nine significant digits
///
/// Values scaled from a unit prefix carry float noise in their last digits,
/// such as 1.2499999999999999e-6 for 1.25 uA; nine digits drop it.
pub fn number(value: f64) -> String {
    significant(value, 9)
}

/// A value in exponent form with at most `digits` significant digits, trailing zeros dropped
pub fn significant(value: f64, digits: usize) -> String {
    let text = format!("{value:.*e}", digits.saturating_sub(1));
    let (mantissa, exponent) = text.split_once('e').expect("exponent form");
    let mantissa = if mantissa.contains('.') { mantissa.trim_end_matches('0').trim_end_matches('.') } else { mantissa };
    format!("{mantissa}e{exponent}")
}

/// Points of a sweep from `low` to `high` in steps of `step`
fn points(low: f64, high: f64, step: f64) -> Vec<f64> {
    let count = ((high - low) / step).round() as usize;
    (0..=count).map(|k| low + step * k as f64).collect()
}

/// Nodes of a cell instance that a rail check probes
///
/// Every net that a transistor or PNP touches is probed, a port under the
/// bench net wired to it and an inner net under the instance's name. Ports on
/// ground or on the supply are the rails themselves. Inner nets of resistor
/// chains lie between the chain's ends and have no name in the extracted
/// netlist, so they are left out.
pub fn probes(cell: &Cell, instance: &str, wiring: &[&str], supply: &str) -> Vec<String> {
    assert_eq!(cell.ports.len(), wiring.len(), "{} has {} ports, wired to {} nets", cell.name, cell.ports.len(), wiring.len());

    // Gather the nets of the active devices in order of appearance
    let mut nets: Vec<&str> = Vec::new();
    for device in &cell.devices {
        let touched: Vec<&str> = match device {
            Device::Mos(m) => vec![&m.drain, &m.gate, &m.source, &m.body],
            Device::Pnp(q) => vec![&q.collector, &q.base, &q.emitter],
            Device::Res(_) => Vec::new(),
        };
        for net in touched {
            if !nets.contains(&net) {
                nets.push(net);
            }
        }
    }

    // Name each as the bench sees it
    let mut probes = Vec::new();
    for net in nets {
        let probe = match cell.ports.iter().position(|port| port == net) {
            Some(index) => wiring[index].to_string(),
            None => format!("{instance}.{}", net.to_lowercase()),
        };
        if probe != "0" && probe != supply && !probes.contains(&probe) {
            probes.push(probe);
        }
    }
    probes
}

/// Rail checks of every operating point of a bench
///
/// A point is off the rails when the supply source carries more than
/// SUPPLY_MAX_A either way, or a probed node leaves ground or the supply by
/// more than RAIL_MARGIN_V. Points are counted in groups, one group for each
/// figure, in vectors of the constants plot.
pub struct Rails {
    /// Voltage source of the supply and its node
    pub source: String,
    pub supply: String,
    pub nodes: Vec<String>,
}

impl Rails {
    /// Control lines that list the nodes and clear each group's count
    pub fn setup(&self, groups: &[String]) -> String {
        let mut text = format!("set railnodes = ( {} )\n", self.nodes.join(" "));
        for group in groups {
            text.push_str(&format!("let rails_{group} = 0\n"));
        }
        text
    }

    /// Control lines that judge the point just solved and count it in `group`
    ///
    /// The test is written as "inside", so that a NaN counts as off the rails.
    pub fn check(&self, group: &str, point: &str) -> String {
        format!(
            "let railidd = -i({source})
let railok = abs(railidd) le {SUPPLY_MAX_A:e}
foreach railnode $railnodes
let railok = railok and (v($railnode) ge {low}) and (v($railnode) le v({supply})+{RAIL_MARGIN_V})
end
if railok eq 0
echo \"rail check: {point} is off the rails, supply $&railidd A\"
end
let const.rails_{group} = const.rails_{group} + 1 - railok
",
            source = self.source,
            supply = self.supply,
            low = -RAIL_MARGIN_V,
        )
    }

    /// Control lines that set `railok` for the last point of the transient just run, without counting it
    pub fn inside_end(&self) -> String {
        format!(
            "let railend = length(time)-1
let railidd = -i({source})[railend]
let railok = abs(railidd) le {SUPPLY_MAX_A:e}
foreach railnode $railnodes
let railok = railok and (v($railnode)[railend] ge {low}) and (v($railnode)[railend] le v({supply})[railend]+{RAIL_MARGIN_V})
end
",
            source = self.source,
            supply = self.supply,
            low = -RAIL_MARGIN_V,
        )
    }

    /// Control lines that judge the last point of the transient just run and count it in `group`
    pub fn check_end(&self, group: &str, point: &str) -> String {
        format!(
            "{inside}if railok eq 0
echo \"rail check: {point} is off the rails, supply $&railidd A\"
end
let const.rails_{group} = const.rails_{group} + 1 - railok
",
            inside = self.inside_end(),
        )
    }

    /// Control lines that print a figure of the constants plot, or `failed`
    /// when a point of its group was off the rails
    pub fn figure(name: &str, vector: &str, group: &str, failed: f64) -> String {
        format!("setplot const\nif rails_{group} gt 0\nlet {vector} = {failed:e}\nend\necho \"{name} = $&{vector}\"\n")
    }
}

/// Node guesses of a tsd_peak instance, by its hierarchical path
pub fn peak_nodesets(path: &str) -> String {
    let guesses: Vec<String> = PEAK_NODESETS.iter().map(|(net, below)| format!("v({path}.{net})={{vdd-{below}}}")).collect();
    guesses.join(" ")
}

/// The peak bench: I_HYST of `cell` over supply, temperature, IB and enable
///
/// `reference_ohm` is the typical resistance of the reference unit at the
/// bias temperature, so that IB is the specification's value there.
pub fn peak(spec: &Spec, cell: &Cell, reference_ohm: f64) -> String {
    let kelvin = spec.ib_at_c + 273.15;
    let volts = spec.ib_a * reference_ohm;
    let (low, high) = PEAK_TEMP_RANGE_C;
    let supplies = points(spec.vdd_min, spec.vdd_max, 0.1);
    let temps = points(low, high, 5.0);
    let nodesets = peak_nodesets("xdut");
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: probes(cell, "xdut", &PEAK_WIRING, "vdd") };
    let mut groups: Vec<String> = ["design", "vdd", "temp", "on", "off"].iter().map(|g| g.to_string()).collect();
    groups.extend((0..STEP_TEMPS_C.len()).map(|index| format!("step{index}")));

    // Solve the design point
    let mut control = String::from("op\nlet const.ihyst_ua = i(vout)*1e6\nlet const.corner_vdd = v(vdd)\n");
    control.push_str(&rails.check("design", "the design point"));
    control.push_str(&Rails::figure("ihyst_ua", "ihyst_ua", "design", FAILED_HIGH));

    // Solve each supply point afresh around the guesses
    control.push_str("\n* Sweep the supply at this temperature\n");
    for (index, vdd) in supplies.iter().enumerate() {
        control.push_str(&format!("alterparam vdd = {vdd:.2}\nreset\nop\nlet const.ihyst_vdd[{index}] = i(vout)\n"));
        control.push_str(&rails.check("vdd", &format!("VDD {vdd:.2} V")));
    }
    control.push_str(&format!(
        "setplot const\nlet spread_vdd = 100*(vecmax(ihyst_vdd)-vecmin(ihyst_vdd))/ihyst_vdd[{}]\n",
        supplies.len() / 2
    ));
    control.push_str(&Rails::figure("ihyst_vdd_pct", "spread_vdd", "vdd", FAILED_HIGH));

    // Solve each temperature point afresh at the corner's supply
    control.push_str("\n* Sweep the temperature at this supply\nset corner = \"$&corner_vdd\"\nalterparam vdd = $corner\nreset\n");
    for (index, temp) in temps.iter().enumerate() {
        control.push_str(&format!("option temp={temp}\nop\nlet const.ihyst_temp[{index}] = i(vout)\n"));
        control.push_str(&rails.check("temp", &format!("{temp} C")));
    }
    control.push_str(&format!(
        "setplot const\nlet spread_temp = 100*(vecmax(ihyst_temp)-vecmin(ihyst_temp))/ihyst_temp[{}]\n",
        temps.len() / 2
    ));
    control.push_str(&Rails::figure("ihyst_temp_pct", "spread_temp", "temp", FAILED_HIGH));

    // Step IB both ways at each temperature, still at the corner's supply
    control.push_str("\n* Step IB to show which side of the peak the source is on\n");
    for (index, temp) in STEP_TEMPS_C.iter().enumerate() {
        control.push_str(&format!("option temp={temp}\n"));
        for (step, scale) in [1.0, 1.0 + IB_STEP, 1.0 - IB_STEP].iter().enumerate() {
            control.push_str(&format!("alter vibscale dc = {scale}\nop\nlet const.ihyst_step[{step}] = i(vout)\n"));
            control.push_str(&rails.check(&format!("step{index}"), &format!("IB x {scale} at {temp} C")));
        }
        control.push_str(&format!(
            "setplot const\nlet dib_{index} = (ihyst_step[1]-ihyst_step[2])/ihyst_step[0]/{}\n",
            2.0 * IB_STEP
        ));
        control.push_str(&Rails::figure("dihyst_dib", &format!("dib_{index}"), &format!("step{index}"), FAILED_LOW));
    }
    control.push_str("alter vibscale dc = 1\n");

    // Solve the budget's worst point enabled, then disabled
    control.push_str(&format!(
        "\n* Draw the supply current and the off-state I_HYST at the worst point\nalterparam vdd = {:.2}\nreset\noption temp={WORST_TEMP_C}\nop\nlet const.idd_on = -i(vdd)*1e6\n",
        spec.vdd_max
    ));
    control.push_str(&rails.check("on", "the worst point, enabled"));
    control.push_str(&Rails::figure("idd_on_ua", "idd_on", "on", FAILED_HIGH));
    control.push_str("alter ven dc = 0\nop\nlet const.ihyst_off = i(vout)*1e9\nlet const.idd_off = -i(vdd)*1e6\n");
    control.push_str(&rails.check("off", "the worst point, disabled"));
    control.push_str(&Rails::figure("ihyst_off_na", "ihyst_off", "off", FAILED_HIGH));
    control.push_str(&Rails::figure("idd_off_ua", "idd_off", "off", FAILED_HIGH));

    format!(
        "* peak: I_HYST of tsd_peak over supply, temperature, IB and enable
* {generated}

Vdd vdd 0 {{vdd}}
Ven en 0 {{vdd}}
Xdut {wiring} {name}

* PTAT bias: a PTAT voltage across a kit resistor, so IB follows the resistor corner as the bandgap's does
Vibscale ibscale 0 1
Bptat ptat 0 V = {volts:.6e}*v(ibscale)*(temper+273.15)/{kelvin:.2}
Vsense ptat refer 0
Xreference refer 0 0 {model} l={length}
Fib vdd ib Vsense 1

* Output held at the voltage of the top of R4
Vout ihyst 0 {R4_TOP_V}

* Start every operating point near the working state. From scratch, ngspice can
* land on a solution of the kit's models that breaks KCL, with node A 1.5 V above
* VDD and the supply sinking 18 mA (seen at ss, 190 C and 5.4 V).
.nodeset {nodesets}

.control
* Keep the results in the constants plot, which every analysis leaves alone
let corner_vdd = 0
let ihyst_ua = 0
let ihyst_vdd = vector({supply_count})
let ihyst_temp = vector({temp_count})
let ihyst_step = vector(3)
let idd_on = 0
let ihyst_off = 0
let idd_off = 0

* Count the points off the rails: above {SUPPLY_MAX_A:e} A from the supply, or a node
* more than {RAIL_MARGIN_V} V outside ground and VDD. A figure with such a point is printed
* as {FAILED_HIGH:e} ({FAILED_LOW:e} for dihyst_dib), so that every row fails.
{setup}
{control}.endc
.end
",
        generated = generated(&spec.path),
        wiring = PEAK_WIRING.join(" "),
        name = cell.name,
        nodesets = nodesets,
        setup = rails.setup(&groups),
        supply_count = supplies.len(),
        temp_count = temps.len(),
        model = RES_WIDTH.model(),
        length = microns(REFERENCE_L_NM),
    )
}

/// Supply of the typical corner, in V
///
/// The ladder bench runs the typical models, so it takes this supply, or
/// the middle of the supply range when no corner is typical.
pub fn typical_vdd(spec: &Spec) -> f64 {
    spec.corners
        .iter()
        .find(|corner| corner.process == "tt" && corner.res == "typical")
        .map_or(0.5 * (spec.vdd_min + spec.vdd_max), |corner| corner.vdd)
}

/// The ladder bench: tsd_sensor and tsd_ladder at schematic level
///
/// VBG is a bench source and IB an ideal PTAT sink. The bench sweeps V_NTC
/// over the window, reads every tap, then drives `current` into R4's top and
/// prints how far each tap rises.
pub fn ladder(spec: &Spec, current: f64) -> String {
    let kelvin = spec.ib_at_c + 273.15;
    let (low, high) = spec.window_c();
    let mut measures = String::new();
    let mut prints = String::new();
    for (index, code) in spec.codes_c.iter().enumerate() {
        measures.push_str(&format!(
            "meas dc vntc_{index} find v(vntc) at={code}\nmeas dc below_{index} find v(vntc) at={}\nmeas dc above_{index} find v(vntc) at={}\nlet slope_{index} = (above_{index}-below_{index})*500\n",
            code - 1.0,
            code + 1.0
        ));
        prints.push_str(&format!(
            "echo \"vntc_{index} = $&vntc_{index}\"\necho \"slope_{index} = $&slope_{index}\"\n"
        ));
    }

    format!(
        "* ladder: tsd_sensor and tsd_ladder at schematic level
* {generated}

Vdd vdd 0 {vdd}
Vvbg vbg 0 {vbg}

* PTAT bias drawn out of the sensor
Bib ib 0 I = {ib}*(temper+273.15)/{kelvin:.2}
Xsensor vdd 0 ib vntc ibp ibc tsd_sensor

* Copies of IB into ground and out of a node held at the IB pin's voltage
Vibp ibp 0 0
Eibc ibhold 0 ib 0 1
Vibc ibhold ibc 0

* Ladder with a bench current into the top of R4
Xladder vbg 0 hyst tap0 tap1 tap2 tsd_ladder
Ihyst 0 hyst 0

.control
* Sweep the sensor over the window, slopes in mV/K
dc temp {low} {high} 1
{measures}{prints}
* Read the taps without and with the bench current
option temp={design}
dc ihyst 0 {current} {current}
let ibp_ratio = i(vibp)[0]/{ib}
let ibc_ratio = i(vibc)[0]/{ib}
let tap_0 = v(tap0)[0]
let tap_1 = v(tap1)[0]
let tap_2 = v(tap2)[0]
let dv_0 = v(tap0)[1] - v(tap0)[0]
let dv_1 = v(tap1)[1] - v(tap1)[0]
let dv_2 = v(tap2)[1] - v(tap2)[0]
echo \"ibp_ratio = $&ibp_ratio\"
echo \"ibc_ratio = $&ibc_ratio\"
echo \"tap_0 = $&tap_0\"
echo \"tap_1 = $&tap_1\"
echo \"tap_2 = $&tap_2\"
echo \"dv_0 = $&dv_0\"
echo \"dv_1 = $&dv_1\"
echo \"dv_2 = $&dv_2\"
.endc
.end
",
        generated = generated(&spec.path),
        vdd = typical_vdd(spec),
        vbg = spec.vbg,
        ib = number(spec.ib_a),
        current = number(current),
        design = spec.ib_at_c,
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    #[test]
    fn sweep_points_end_on_their_limits() {
        let supplies = points(3.5, 5.5, 0.1);
        assert_eq!(supplies.len(), 21);
        assert!((supplies[10] - 4.5).abs() < 1e-9 && (supplies[20] - 5.5).abs() < 1e-9);
        let temps = points(100.0, 180.0, 5.0);
        assert_eq!(temps.len(), 17);
        assert!((temps[8] - 140.0).abs() < 1e-9);
    }

    fn example_cell() -> Cell {
        crate::cells::peak_cell(&crate::cells::PeakSizing::example())
    }

    #[test]
    fn peak_bench_solves_every_point() {
        let text = peak(&spec(), &example_cell(), 125_000.0);
        assert_eq!(text.matches("alterparam vdd = ").count(), 23, "21 supplies, the restore and the worst point");
        assert_eq!(text.matches("option temp=").count(), 21, "17 sweep points, 3 IB steps and the worst point");
        assert!(text.contains("/ihyst_vdd[10]") && text.contains("/ihyst_temp[8]"));
        for (net, _) in PEAK_NODESETS {
            assert!(text.contains(&format!("v(xdut.{net})={{vdd-")), "no guess for {net}");
        }
        for figure in ["ihyst_ua", "ihyst_vdd_pct", "ihyst_temp_pct", "ihyst_off_na", "idd_on_ua", "idd_off_ua"] {
            assert_eq!(text.matches(&format!("echo \"{figure} = $&")).count(), 1, "{figure} is not printed once");
        }
        assert_eq!(text.matches("echo \"dihyst_dib = $&").count(), STEP_TEMPS_C.len());
    }

    #[test]
    fn every_point_is_checked_against_the_rails() {
        let text = peak(&spec(), &example_cell(), 125_000.0);
        let solves = text.lines().filter(|line| *line == "op").count();
        assert_eq!(solves, 1 + 21 + 17 + 3 * STEP_TEMPS_C.len() + 2);
        assert_eq!(text.matches("let railidd = -i(vdd)").count(), solves);

        // Check that each solve is followed by its check before the next solve
        let mut pending = false;
        for line in text.lines() {
            if line == "op" {
                assert!(!pending, "a point is solved before the last one was checked");
                pending = true;
            }
            if line.starts_with("let railidd") {
                pending = false;
            }
        }
        assert!(!pending);

        // Check that every figure is guarded by the count of its own points
        let lines: Vec<&str> = text.lines().collect();
        for (index, line) in lines.iter().enumerate() {
            if line.starts_with("echo \"") && line.contains(" = $&") {
                assert!(lines[index - 3].starts_with("if rails_"), "{line} is printed unguarded");
            }
        }
    }

    #[test]
    fn enable_is_a_bench_source_switched_off_last() {
        let text = peak(&spec(), &example_cell(), 125_000.0);
        assert!(text.contains("\nVen en 0 {vdd}\n") && text.contains("\nXdut vdd 0 ib en ihyst tsd_peak\n"));
        let off = text.find("alter ven dc = 0").expect("EN is never driven low");
        let worst = text.find(&format!("option temp={WORST_TEMP_C}\nop")).expect("no worst point");
        assert!(worst < off && text[off..].matches("\nop\n").count() == 1, "EN low is not the last point");
        assert!(text[..off].rfind("alterparam vdd = 5.50") > text[..off].rfind("alterparam vdd = $corner"));
    }

    #[test]
    fn probes_follow_the_cell() {
        let probes = probes(&example_cell(), "xdut", &PEAK_WIRING, "vdd");
        for expected in ["xdut.b", "xdut.a", "xdut.s2", "xdut.s3", "xdut.cb", "xdut.nx", "xdut.ny", "xdut.nz", "ib", "en", "ihyst"] {
            assert!(probes.contains(&expected.to_string()), "{expected} is not probed: {probes:?}");
        }
        assert!(!probes.iter().any(|p| p == "vdd" || p == "0" || p.contains("_n")), "{probes:?}");
    }

    #[test]
    fn probes_skip_chains_and_rails() {
        let mut cell = Cell::new("demo", &["VDD", "VSS", "OUT"]);
        cell.add_mos("M1", 2, crate::circuit::MosKind::Nfet5, 2000, 1000, ["OUT", "G", "VSS", "VSS"]);
        cell.add_res_chain("R1", 3, RES_WIDTH, 10_000, "VDD", "G", "VSS");
        assert_eq!(probes(&cell, "x1", &["vdd", "0", "out"], "vdd"), vec!["out", "x1.g"]);
    }

    #[test]
    #[should_panic(expected = "wired to 2 nets")]
    fn probes_refuse_a_short_wiring() {
        probes(&example_cell(), "xdut", &["vdd", "0"], "vdd");
    }

    #[test]
    fn numbers_drop_float_noise() {
        assert_eq!(number(1.25 * 1e-6), "1.25e-6");
        assert_eq!(number(1e-6), "1e-6");
        assert_eq!(number(0.6e-6), "6e-7");
        assert_eq!(number(-2.5e3), "-2.5e3");
        assert_eq!(number(1.23456789e-9), "1.23456789e-9");
        assert_eq!(number(0.0), "0e0");
    }

    #[test]
    fn ladder_bench_runs_at_the_typical_supply() {
        let mut spec = spec();
        let text = ladder(&spec, spec.ihyst_a);
        assert!(text.contains("\nVdd vdd 0 4.5\n") && text.contains("dc ihyst 0 1.25e-6 1.25e-6\n"), "{text}");
        assert!(text.contains("Bib ib 0 I = 1e-6*(temper+273.15)/448.15\n"));

        // Follow the typical corner, else the middle of the supply range
        spec.corners.iter_mut().filter(|c| c.process == "tt").for_each(|c| c.vdd = 5.0);
        assert!(ladder(&spec, spec.ihyst_a).contains("\nVdd vdd 0 5\n"));
        spec.corners.retain(|c| c.process != "tt");
        assert_eq!(typical_vdd(&spec), 4.5);
        spec.vdd_min = 4.5;
        assert_eq!(typical_vdd(&spec), 5.0);
    }

    #[test]
    fn bias_is_the_specification_value_at_its_temperature() {
        let spec = spec();
        let text = peak(&spec, &example_cell(), 125_000.0);
        let line = text.lines().find(|l| l.starts_with("Bptat")).expect("PTAT source");
        let volts: f64 = line.split("V = ").nth(1).unwrap().split('*').next().unwrap().parse().unwrap();
        assert!((volts / 125_000.0 - spec.ib_a).abs() < 1e-12);
    }
}
