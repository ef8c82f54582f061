//! Comparator testbenches

use crate::bench::{probes, Rails, FAILED_HIGH, FAILED_LOW};
use crate::cells::RES_WIDTH;
use crate::circuit::Cell;
use crate::netlist::{generated, microns};
use crate::sizer::comp::{BUDGET_A, COMMON_MODES, HOLD_MIN_S};
use crate::spec::Spec;

/// Bench nets on the ports of tsd_comp, in port order
pub const COMP_WIRING: [&str; 7] = ["vdd", "0", "ib", "vref", "vntc", "tsd", "en"];
/// Half width and step of the offset sweep, in V
pub const SWEEP_HALF_V: f64 = 0.01;
pub const SWEEP_STEP_V: f64 = 0.1e-3;
pub const FINE_STEP_V: f64 = 1e-6;
/// Overdrive of the decision-time steps, in V
pub const OVERDRIVE_V: f64 = 2e-3;
/// Times of the decision steps: up, down and the end, in s
pub const STEP_UP_S: f64 = 10e-6;
pub const STEP_DOWN_S: f64 = 50e-6;
pub const STEP_END_S: f64 = 90e-6;
/// Differential input that sets a clear state, in V
pub const CLEAR_V: f64 = 0.02;
/// Load of each output to half the supply, in ohm
pub const LOAD_OHM: f64 = 1e6;
/// Supply and temperature of the supply-current point
pub const IDD_TEMP_C: f64 = 205.0;
/// Supply ramp, IB start and end of the hold runs, in s
pub const RAMP_S: f64 = 10e-6;
pub const IB_START_S: f64 = 20e-6;
pub const HOLD_END_S: f64 = 200e-6;
/// Share of VDD that counts as high, and as low
pub const HIGH_SHARE: f64 = 0.9;
pub const LOW_SHARE: f64 = 0.1;

/// True for an inner net of a series stack, PREFIX_sN
pub fn stack_net(probe: &str) -> bool {
    match probe.rsplit_once("_s") {
        Some((head, tail)) => !head.is_empty() && !tail.is_empty() && tail.chars().all(|c| c.is_ascii_digit()),
        None => false,
    }
}

/// Nodes of the comparator that the rail checks probe
///
/// The inner nets of a series stack are left out. In an off stack they
/// float, held only by junction leakage, and after a supply ramp the
/// extracted cell leaves them up to a few tens of mV past a rail, which
/// no false operating point needs to explain.
pub fn rail_nodes(cell: &Cell) -> Vec<String> {
    probes(cell, "xdut", &COMP_WIRING, "vdd").into_iter().filter(|probe| !stack_net(probe)).collect()
}

/// Lines that put the cell and its bias into a bench
fn circuit(spec: &Spec, cell: &Cell, reference_ohm: f64) -> String {
    let kelvin = spec.ib_at_c + 273.15;
    let volts = spec.ib_a * reference_ohm;
    format!(
        "Vdd vdd 0 dc {{vdd}} pwl(0 {{vdd}} 1 {{vdd}})
Xdut {wiring} {name}

* PTAT bias drawn out of the IB pin: a PTAT voltage across a kit resistor, as the bandgap's current
Vibscale ibscale 0 dc 1 pwl(0 1 1 1)
Bptat ptat 0 V = {volts:.6e}*v(ibscale)*(temper+273.15)/{kelvin:.2}
Vsense ptat refer 0
Xreference refer 0 0 {model} l={length}
Fib ib 0 Vsense 1

* Inputs: VNTC stands VX above VREF
Vref vref 0 0.5
Vx vntc vref dc 0 pulse(0 0 1 1n 1n 1 2)

* Outputs loaded to half the supply
Vhalf half 0 {{vdd/2}}
Rltsd tsd half {LOAD_OHM:e}
Rlen en half {LOAD_OHM:e}

* Start with the hold capacitor charged, as the cell settles with IB present
.nodeset v(xdut.h)={{vdd}}
",
        wiring = COMP_WIRING.join(" "),
        name = cell.name,
        model = RES_WIDTH.model(),
        length = microns(crate::bench::REFERENCE_L_NM),
    )
}

/// Control lines of one offset sweep at the common mode already set, leaving const.trip in mV
///
/// A coarse sweep finds the crossing of TSD through half the supply, and a
/// fine sweep around it resolves it, since TSD swings rail to rail within
/// one coarse step. A sweep in which TSD never crosses leaves a value past
/// FAILED_HIGH.
fn offset_sweep() -> String {
    format!(
        "dc vx {low} {high} {SWEEP_STEP_V:e}
let trip = {FAILED_HIGH:e}
meas dc trip when v(tsd)=$&const.half
let const.trip = trip
if abs(const.trip) lt 1
let const.fine0 = const.trip-{SWEEP_STEP_V:e}*1.5
let const.fine1 = const.trip+{SWEEP_STEP_V:e}*1.5
dc vx $&const.fine0 $&const.fine1 {FINE_STEP_V:e}
let trip = {FAILED_HIGH:e}
meas dc trip when v(tsd)=$&const.half
let const.trip = trip
end
let const.trip = const.trip*1000
",
        low = -SWEEP_HALF_V,
        high = SWEEP_HALF_V,
    )
}

/// The comp bench: offset, decision time, output levels, supply current and the hold
///
/// `reference_ohm` is the typical resistance of the bias reference unit at
/// the bias temperature, so that IB is the specification's value there.
pub fn comp(spec: &Spec, cell: &Cell, reference_ohm: f64) -> String {
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: rail_nodes(cell) };
    let groups: Vec<String> = ["levels", "decision", "idd", "hold"].iter().map(|g| g.to_string()).collect();
    let mut control = String::new();

    // Read the corner's supply
    control.push_str("op\nlet const.supply = v(vdd)\nlet const.half = v(vdd)/2\nsetplot const\n");

    // Find the offset at each common mode
    for (index, cm) in COMMON_MODES.iter().enumerate() {
        control.push_str(&format!("\n* Find the offset at a common mode of {cm} V\nalter vref dc = {cm}\n"));
        control.push_str(&offset_sweep());
        control.push_str(&format!("setplot const\nlet offset_{index} = trip\necho \"offset_mv = $&offset_{index}\"\n"));
    }

    // Step the input by the overdrive each way around the offset at 0.5 V
    let middle = COMMON_MODES.iter().position(|cm| (*cm - 0.5).abs() < 1e-9).expect("a common mode of 0.5 V");
    control.push_str(&format!(
        "
* Step the input by {over} mV each way around the offset at 0.5 V
alter vref dc = 0.5
let const.low = offset_{middle}/1000-{over_v:e}
let const.high = offset_{middle}/1000+{over_v:e}
alter @vx[pulse] = [ $&const.low $&const.high {up:e} 10n 10n {width:e} 1 ]
tran 20n {end:e}
let fallat = {FAILED_HIGH:e}
let riseat = {FAILED_HIGH:e}
meas tran fallat when v(tsd)=$&const.half fall=1
meas tran riseat when v(tsd)=$&const.half rise=1
let const.fall = (fallat-{up:e})*1e6
let const.rise = (riseat-{down:e})*1e6
",
        over = OVERDRIVE_V * 1e3,
        over_v = OVERDRIVE_V,
        up = STEP_UP_S,
        down = STEP_DOWN_S,
        width = STEP_DOWN_S - STEP_UP_S,
        end = STEP_END_S,
    ));
    control.push_str(&rails.check_end("decision", "the end of the decision steps"));
    control.push_str(
        "setplot const
if fall lt 0
let fall = 1e9
end
if rise lt 0
let rise = 1e9
end
let decision = fall
if rise gt fall
let decision = rise
end
",
    );
    control.push_str(&Rails::figure("decision_fall_us", "fall", "decision", FAILED_HIGH));
    control.push_str(&Rails::figure("decision_rise_us", "rise", "decision", FAILED_HIGH));
    control.push_str(&Rails::figure("decision_us", "decision", "decision", FAILED_HIGH));

    // Read both output levels in both states, the worst distance from its rail
    control.push_str("\n* Read the output levels, tripped then released\nalter @vx[pulse] = [ 0 0 1 1n 1n 1 2 ]\n");
    control.push_str(&format!("alter vx dc = {}\nop\n", -CLEAR_V));
    control.push_str("let const.level = const.supply-v(tsd)\nlet const.other = const.supply-v(en)\n");
    control.push_str(&rails.check("levels", "the tripped state"));
    control.push_str(&format!("alter vx dc = {CLEAR_V}\nop\n"));
    control.push_str("let const.third = v(tsd)\nlet const.fourth = v(en)\n");
    control.push_str(&rails.check("levels", "the released state"));
    control.push_str(
        "setplot const
if other gt level
let level = other
end
if third gt level
let level = third
end
if fourth gt level
let level = fourth
end
let level = level*1000
",
    );
    control.push_str(&Rails::figure("level_mv", "level", "levels", FAILED_HIGH));

    // Draw the supply current at the worst point, without the output loads
    control.push_str(&format!(
        "
* Draw the supply current at {vdd} V and {IDD_TEMP_C} C without the loads
alterparam vdd = {vdd:.2}
reset
option temp={IDD_TEMP_C}
alter rltsd = 1e12
alter rlen = 1e12
alter vref dc = 0.5
alter vx dc = {tripped}
op
let const.idd = -i(vdd)*1e6
",
        vdd = spec.vdd_max,
        tripped = -CLEAR_V,
    ));
    control.push_str(&rails.check("idd", "the supply point, tripped"));
    control.push_str(&format!("alter vx dc = {CLEAR_V}\nop\nlet const.other = -i(vdd)*1e6\n"));
    control.push_str(&rails.check("idd", "the supply point, released"));
    control.push_str("setplot const\nif other gt idd\nlet idd = other\nend\n");
    control.push_str(&Rails::figure("idd_ua", "idd", "idd", FAILED_HIGH));

    // Ramp the supply with IB late, then without IB, then tripped
    control.push_str(&format!(
        "
* Ramp the supply at the corner, IB from {start} us
set corner = \"$&const.supply\"
alterparam vdd = $corner
reset
alter vref dc = 0.5
let const.holdok = 1
alter @vdd[pwl] = [ 0 0 {ramp:e} $&const.supply ]
",
        start = IB_START_S * 1e6,
        ramp = RAMP_S,
    ));
    let runs = [
        ("released, IB late", CLEAR_V, true),
        ("without IB", CLEAR_V, false),
        ("tripped, IB late", -CLEAR_V, true),
    ];
    for (index, (label, vx, with_ib)) in runs.iter().enumerate() {
        let ib = if *with_ib {
            format!("[ 0 0 {IB_START_S:e} 0 {:e} 1 ]", IB_START_S + 1e-6)
        } else {
            "[ 0 0 1 0 ]".to_string()
        };
        control.push_str(&format!(
            "\n* Hold run {index}: {label}\nalter @vx[pulse] = [ {vx} {vx} 1 1n 1n 1 2 ]\nalter @vibscale[pwl] = {ib}\ntran 0.1u {HOLD_END_S:e} 0 0.5u\n"
        ));
        control.push_str(&rails.check_end("hold", &format!("the end of hold run {index}")));
        if index == 0 {
            // Time the hold, then judge TSD from the supply up to the hold's end
            control.push_str(&format!(
                "let holdat = {FAILED_HIGH:e}
meas tran holdat when v(tsd)=$&const.half fall=1
let const.hold = (holdat-{IB_START_S:e})*1e6
let holdend = holdat-0.5e-6
let inside = (time ge {ramp:e}) and (time le holdend)
let lowest = vecmin(v(tsd)+(1-inside)*1e3)
if holdend le {ramp:e}
let lowest = 0
end
meas tran last find v(tsd) at={last:e}
if lowest lt {high}*const.supply
echo \"hold check: TSD fell to $&lowest V during the hold\"
let const.holdok = 0
end
if last gt {low}*const.supply
echo \"hold check: TSD ends at $&last V after the hold, released input\"
let const.holdok = 0
end
if holdat lt {shortest:e}
echo \"hold check: TSD fell at $&holdat s, before the shortest hold\"
let const.holdok = 0
end
",
                ramp = RAMP_S,
                last = HOLD_END_S - 1e-6,
                shortest = IB_START_S + HOLD_MIN_S,
                high = HIGH_SHARE,
                low = LOW_SHARE,
            ));
        } else {
            control.push_str(&format!(
                "let inside = time ge {ramp:e}
let lowest = vecmin(v(tsd)+(1-inside)*1e3)
if lowest lt {high}*const.supply
echo \"hold check: TSD fell to $&lowest V in hold run {index}, {label}\"
let const.holdok = 0
end
",
                ramp = RAMP_S,
                high = HIGH_SHARE,
            ));
        }
    }
    control.push_str(&Rails::figure("hold_us", "hold", "hold", FAILED_HIGH));
    control.push_str(&Rails::figure("hold_ok", "holdok", "hold", FAILED_LOW));

    format!(
        "* comp: offset, decision time, output levels, supply current and power-on hold of tsd_comp
* {generated}

{circuit}
.control
* Keep the results in the constants plot, which every analysis leaves alone
let supply = 0
let half = 0
let trip = 0
let fine0 = 0
let fine1 = 0
let offset_0 = 0
let offset_1 = 0
let offset_2 = 0
let low = 0
let high = 0
let fall = 0
let rise = 0
let decision = 0
let level = 0
let other = 0
let third = 0
let fourth = 0
let idd = 0
let hold = 0
let holdok = 0

* Count the points off the rails; a figure with such a point is printed as
* {FAILED_HIGH:e} ({FAILED_LOW:e} for hold_ok), so that its row fails. The
* supply-current row holds idd_ua to {budget:.2} uA.
{setup}
{control}.endc
.end
",
        generated = generated(&spec.path),
        circuit = circuit(spec, cell, reference_ohm),
        setup = rails.setup(&groups),
        budget = BUDGET_A * 1e6,
    )
}

/// The compmc bench: the offset at a common mode of 0.5 V, once, for mismatch samples
pub fn offset_samples(spec: &Spec, cell: &Cell, reference_ohm: f64) -> String {
    format!(
        "* compmc: offset of tsd_comp at a common mode of 0.5 V, one figure a sample
* {generated}

{circuit}
.control
let half = 0
let trip = 0
let fine0 = 0
let fine1 = 0
op
let const.half = v(vdd)/2
setplot const
alter vref dc = 0.5
{sweep}setplot const
echo \"offset_mv = $&trip\"
.endc
.end
",
        generated = generated(&spec.path),
        circuit = circuit(spec, cell, reference_ohm),
        sweep = offset_sweep(),
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{comp_cell, CompSizing};
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    #[test]
    fn every_figure_is_printed_once_but_the_offsets() {
        let text = comp(&spec(), &comp_cell(&CompSizing::example()), 125_000.0);
        assert_eq!(text.matches("echo \"offset_mv = $&").count(), COMMON_MODES.len());
        for figure in ["decision_us", "decision_fall_us", "decision_rise_us", "level_mv", "idd_ua", "hold_us", "hold_ok"] {
            assert_eq!(text.matches(&format!("echo \"{figure} = $&")).count(), 1, "{figure}");
        }
        let samples = offset_samples(&spec(), &comp_cell(&CompSizing::example()), 125_000.0);
        assert_eq!(samples.matches("echo \"offset_mv = $&").count(), 1);
    }

    #[test]
    fn every_op_is_checked_against_the_rails() {
        let text = comp(&spec(), &comp_cell(&CompSizing::example()), 125_000.0);
        let solves = text.lines().filter(|line| *line == "op").count();
        let transients = text.lines().filter(|line| line.starts_with("tran ")).count();
        assert_eq!(solves, 5, "the supply read, two level points and two supply points");
        assert_eq!(transients, 4);
        assert_eq!(text.matches("let railidd = -i(vdd)").count(), solves - 1 + transients);
    }

    #[test]
    fn stack_nets_are_left_out_of_the_rail_checks() {
        assert!(stack_net("xdut.ml1_s3") && stack_net("xdut.mh_s12"));
        assert!(!stack_net("xdut.o2") && !stack_net("xdut.ms") && !stack_net("xdut.m_s"));
        let nodes = rail_nodes(&comp_cell(&CompSizing::example()));
        assert!(nodes.iter().all(|n| !stack_net(n)), "{nodes:?}");
        for node in ["xdut.g", "xdut.tail", "xdut.o1", "xdut.o2", "xdut.h", "xdut.rdy", "tsd", "en", "ib"] {
            assert!(nodes.contains(&node.to_string()), "{node} is not probed: {nodes:?}");
        }
    }

    #[test]
    fn ib_is_drawn_out_of_the_pin() {
        let text = comp(&spec(), &comp_cell(&CompSizing::example()), 125_000.0);
        assert!(text.contains("\nFib ib 0 Vsense 1\n"));
        assert!(text.contains("\nXdut vdd 0 ib vref vntc tsd en tsd_comp\n"));
        assert!(text.contains("\nVx vntc vref "), "VNTC is not VX above VREF");
    }
}
