//! Bandgap testbenches

use crate::bench::{probes, Rails, FAILED_HIGH};
use crate::cells::{bandgap_cell, BandgapSizing, Sized, BANDGAP_GUESSES, RES_WIDTH};
use crate::netlist::{generated, microns};
use crate::spec::Spec;

/// Largest temperature step between two solves, in C
pub const TEMP_STEP_C: f64 = 10.0;
/// Temperature step across the codes' window, in C
pub const WINDOW_STEP_C: f64 = 5.0;
/// Start-up ramp: supply reached, ramp time and run length, in V and s
pub const STARTUP_VDD: f64 = 3.5;
pub const STARTUP_RAMP_S: f64 = 10e-6;
pub const STARTUP_RUN_S: f64 = 150e-6;
/// Temperatures of the start-up runs, in C
pub const STARTUP_TEMPS_C: [f64; 3] = [-40.0, 27.0, 205.0];
/// IB pin voltages of the compliance figure, in V
pub const PIN_LOW_V: f64 = 0.5;
pub const PIN_HIGH_V: f64 = 2.0;
/// Supply and temperature of the supply current figure
pub const BUDGET_VDD: f64 = 5.5;
pub const BUDGET_TEMP_C: f64 = 205.0;
/// Supply sweep of the VBG figure, in V
pub const SWEEP_VDD: (f64, f64) = (3.5, 5.5);
/// Temperature at which the guesses hold
pub const GUESS_TEMP_C: f64 = 27.0;
/// Bench nets on the ports of tsd_bandgap, in port order
pub const BANDGAP_WIRING: [&str; 4] = ["vdd", "0", "vbg", "ib"];

/// Temperatures from one to another in steps of at most `step`, the first left out
pub fn steps(from: f64, to: f64, step: f64) -> Vec<f64> {
    let count = ((to - from).abs() / step).ceil().max(1.0) as usize;
    (1..=count).map(|k| from + (to - from) * k as f64 / count as f64).collect()
}

/// Lines that solve the point at a temperature and carry its nets into the guesses
///
/// Each net's guess is a parameter of the .nodeset line; a net near the
/// supply keeps its distance from VDD, so that a new supply starts close.
/// The checks run between the solve and the carry, where the point's
/// vectors are current.
pub fn solve(temp_c: f64, checks: &str) -> String {
    let mut text = format!("option temp={temp_c}\nop\n{checks}");
    for (net, _, from_vdd) in BANDGAP_GUESSES {
        let name = net.to_lowercase();
        let value = if from_vdd { format!("v(vdd)-v(xdut.{name})") } else { format!("v(xdut.{name})") };
        text.push_str(&format!("let guess = {value}\nset guess = \"$&guess\"\nalterparam g_{name} = $guess\n"));
    }
    text.push_str("reset\n");
    text
}

/// Lines that walk the solution from one temperature to another
pub fn walk(from: f64, to: f64, step: f64) -> String {
    steps(from, to, step).into_iter().map(|temp| solve(temp, "")).collect()
}

/// Netlist lines shared by every bandgap deck: guesses, supply, cell and a load from node `load`
pub fn circuit(load: &str, ramp: bool) -> String {
    let params: Vec<String> =
        BANDGAP_GUESSES.iter().map(|(net, volts, _)| format!("g_{}={volts}", net.to_lowercase())).collect();
    let guesses: Vec<String> = BANDGAP_GUESSES
        .iter()
        .map(|(net, _, from_vdd)| {
            let name = net.to_lowercase();
            if *from_vdd {
                format!("v(xdut.{name})={{vdd-g_{name}}}")
            } else {
                format!("v(xdut.{name})={{g_{name}}}")
            }
        })
        .collect();
    let supply = if ramp {
        format!("Vdd vdd 0 dc {{vdd}} pwl(0 0 {STARTUP_RAMP_S:e} {STARTUP_VDD})")
    } else {
        "Vdd vdd 0 {vdd}".to_string()
    };
    format!(
        "{supply}
Xdut {wiring} tsd_bandgap

* IB pin held by a bench source
Vib ib 0 {PIN_HIGH_V}

* The ladder's resistance as the load of VBG, through an ammeter
Vload vbg load 0
{load}
* Start each point from the guesses of the last one solved
.param {params}
.nodeset {guesses}
",
        wiring = BANDGAP_WIRING.join(" "),
        params = params.join(" "),
        guesses = guesses.join(" "),
    )
}

/// The ladder's units and R4 from VBG to ground, as kit resistors
pub fn ladder_load(sized: &Sized) -> String {
    let mut text = String::new();
    let units = sized.ladder.units;
    let net = |index: usize| match index {
        0 => "load".to_string(),
        _ => format!("ld{index}"),
    };
    for index in 0..units {
        text.push_str(&format!("Xld{index} {} {} 0 {} l={}\n", net(index), net(index + 1), RES_WIDTH.model(), microns(sized.ladder.unit_l_nm)));
    }
    for index in 0..sized.ladder.r4_units {
        let top = net(units + index);
        let bottom = if index + 1 == sized.ladder.r4_units { "0".to_string() } else { net(units + index + 1) };
        text.push_str(&format!("Xlr{index} {top} {bottom} 0 {} l={}\n", RES_WIDTH.model(), microns(sized.ladder.r4_l_nm)));
    }
    text
}

/// Rail checks over every transistor and PNP net of the cell
fn rails(sizing: &BandgapSizing) -> Rails {
    let cell = bandgap_cell(sizing);
    Rails { source: "vdd".into(), supply: "vdd".into(), nodes: probes(&cell, "xdut", &BANDGAP_WIRING, "vdd") }
}

/// The bandgap bench: VBG over the codes' window and supply, IB and its compliance,
/// and the supply current at the budget's worst point
pub fn bench(spec: &Spec, sized: &Sized) -> Result<String, String> {
    deck(spec, sized, false)
}

/// The start-up bench: a VDD ramp from zero at each start-up temperature
pub fn startup(spec: &Spec, sized: &Sized) -> Result<String, String> {
    deck(spec, sized, true)
}

/// The bandgap's DC figures, or its start-ups alone
fn deck(spec: &Spec, sized: &Sized, startups: bool) -> Result<String, String> {
    let rails = rails(&sized.bandgap.sizing);
    let codes = &spec.codes_c;
    let (low, high) = (codes[0], codes[codes.len() - 1]);
    let middle = spec.ib_at_c;
    let sized_vbg = sized.bandgap.vbg_v;
    let window = {
        let mut temps = vec![low];
        temps.extend(steps(low, high, WINDOW_STEP_C));
        temps
    };
    for code in codes {
        if !window.iter().any(|t| (t - code).abs() < 1e-9) {
            return Err(format!("code {code} C is not a point of the window's {WINDOW_STEP_C} C steps"));
        }
    }
    if !(low..=high).contains(&middle) {
        return Err(format!("bias.ib_at {middle} C lies outside the codes' window"));
    }
    let names: &[&str] = if startups { &["startup"] } else { &["comp", "ib", "idd", "vdd", "window"] };
    let groups: Vec<String> = names.iter().map(|g| g.to_string()).collect();
    for temp in STARTUP_TEMPS_C {
        if (low..=high).contains(&temp) {
            return Err(format!("the start-up at {temp} C lies inside the codes' window"));
        }
    }
    let mut control = String::new();

    // Solve the first point from the guesses and keep the corner's supply
    control.push_str(&format!("* Solve the first point and keep the corner's supply\n{}", solve(GUESS_TEMP_C, "let const.corner_vdd = v(vdd)\n")));
    control.push_str("setplot const\nset corner = \"$&corner_vdd\"\n");

    // Walk cold first, then up through each start-up below the window
    let mut at = GUESS_TEMP_C;
    if startups {
        let coldest = STARTUP_TEMPS_C.iter().cloned().fold(GUESS_TEMP_C, f64::min);
        control.push_str(&walk(at, coldest, TEMP_STEP_C));
        at = coldest;
        for (index, temp) in STARTUP_TEMPS_C.iter().enumerate().filter(|(_, t)| **t < low) {
            control.push_str(&walk(at, *temp, TEMP_STEP_C));
            control.push_str(&startup_lines(index, *temp, &rails));
            at = *temp;
        }
    }

    // Walk up to the window, then through it
    control.push_str("\n* Walk up to the codes' window and read VBG across it\n");
    for (index, temp) in window.iter().enumerate().filter(|_| !startups) {
        let mut checks = format!("let const.vbg_window[{index}] = v(vbg)\n");
        checks.push_str(&rails.check("window", &format!("{temp} C")));
        if (temp - middle).abs() < 1e-9 {
            checks.push_str(&middle_lines(&rails, *temp));
        }
        let mut path = steps(at, *temp, TEMP_STEP_C);
        path.pop();
        for step in path {
            control.push_str(&solve(step, ""));
        }
        control.push_str(&solve(*temp, &checks));
        at = *temp;
    }

    // Walk on to the start-ups above the window and the budget's worst point
    control.push_str("\n* Walk hot\n");
    for (index, temp) in STARTUP_TEMPS_C.iter().enumerate().filter(|(_, t)| **t > high) {
        control.push_str(&walk(at, *temp, TEMP_STEP_C));
        at = *temp;
        if (*temp - BUDGET_TEMP_C).abs() < 1e-9 && !startups {
            control.push_str(&budget_lines(&rails));
        }
        if startups {
            control.push_str(&startup_lines(index, *temp, &rails));
        }
    }
    if !STARTUP_TEMPS_C.iter().any(|t| (t - BUDGET_TEMP_C).abs() < 1e-9) {
        return Err(format!("no start-up runs at the budget's {BUDGET_TEMP_C} C"));
    }

    // Judge the figures
    let mut figures = String::from("\n* Print the figures, each guarded by the rail checks of its points\nsetplot const\n");
    if startups {
        figures.push_str("let startup_pct = vecmax(startup_err)\n");
        figures.push_str(&Rails::figure("startup_pct", "startup_pct", "startup", FAILED_HIGH));
    } else {
        figures.push_str(&format!(
            "let vbg_dev = vbg_window - {sized_vbg}\nlet vbg_hi = vecmax(vbg_dev)\nlet vbg_lo = vecmin(vbg_dev)\nlet vbg_err_mv = 1000*vbg_hi\nif abs(vbg_lo) gt abs(vbg_hi)\nlet vbg_err_mv = 1000*vbg_lo\nend\nlet vbg_spread_mv = 1000*(vecmax(vbg_window)-vecmin(vbg_window))\n"
        ));
        for (index, code) in codes.iter().enumerate() {
            let point = window.iter().position(|t| (t - code).abs() < 1e-9).expect("code in window");
            figures.push_str(&format!("let vbg_{index} = vbg_window[{point}]\n"));
            figures.push_str(&Rails::figure(&format!("vbg_{}", *code as i64), &format!("vbg_{index}"), "window", FAILED_HIGH));
        }
        for (name, group) in [("vbg_err_mv", "window"), ("vbg_spread_mv", "window"), ("vbg_vdd_mv", "vdd"), ("ib_ua", "ib"), ("ib_comp_pct", "comp"), ("idd_ua", "idd")] {
            figures.push_str(&Rails::figure(name, name, group, FAILED_HIGH));
        }
    }
    let title = if startups {
        "bandgap_startup: tsd_bandgap started by a VDD ramp at each start-up temperature"
    } else {
        "bandgap: tsd_bandgap at schematic level"
    };

    Ok(format!(
        "* {title}
* {generated}
* VBG sized for the ladder's taps: {sized_vbg:.4} V at {middle} C

.option reltol=1e-5
{circuit}
.control
* Keep the results in the constants plot, which every analysis leaves alone
let corner_vdd = 0
let vbg_window = vector({window_count})
let vbg_vdd_mv = 0
let vbg_vdd_lo = 0
let vbg_vdd_hi = 0
let ib_ua = 0
let ib_comp_pct = 0
let idd_ua = 0
let startup_err = vector({startup_count})
let startup_final = 0

* Count the points off the rails; a figure with such a point is printed as {FAILED_HIGH:e}
{setup}
{control}{figures}.endc
.end
",
        generated = generated(&spec.path),
        circuit = circuit(&ladder_load(sized), true),
        window_count = window.len(),
        startup_count = STARTUP_TEMPS_C.len(),
        setup = rails.setup(&groups),
    ))
}

/// Lines at the middle code: IB at both pin voltages, then VBG over the supply
fn middle_lines(rails: &Rails, temp_c: f64) -> String {
    let mut text = String::from("let const.ib_ua = -i(vib)*1e6\n");
    text.push_str(&rails.check("ib", "IB at the middle code"));
    text.push_str(&format!("alter vib dc={PIN_LOW_V}\nop\nlet ib_low = -i(vib)*1e6\n"));
    text.push_str(&rails.check("comp", &format!("IB pin at {PIN_LOW_V} V")));
    text.push_str(&format!(
        "let const.ib_comp_pct = 100*abs(const.ib_ua-ib_low)/const.ib_ua\nalter vib dc={PIN_HIGH_V}\n"
    ));

    // Step the supply down and up from the corner's, each point from the last
    let (low, high) = SWEEP_VDD;
    let count = ((high - low) / 0.1).round() as usize;
    text.push_str("let const.vbg_vdd_lo = v(vbg)\nlet const.vbg_vdd_hi = v(vbg)\n");
    for index in (0..=count).rev().chain(0..=count) {
        let vdd = low + 0.1 * index as f64;
        text.push_str(&format!("alterparam vdd = {vdd:.2}\nreset\n"));
        text.push_str(&solve(temp_c, &format!(
            "if v(vbg) lt const.vbg_vdd_lo\nlet const.vbg_vdd_lo = v(vbg)\nend\nif v(vbg) gt const.vbg_vdd_hi\nlet const.vbg_vdd_hi = v(vbg)\nend\n{}",
            rails.check("vdd", &format!("VDD {vdd:.2} V"))
        )));
    }
    text.push_str("let const.vbg_vdd_mv = 1000*(const.vbg_vdd_hi-const.vbg_vdd_lo)\nalterparam vdd = $corner\nreset\n");
    text
}

/// Lines at the budget's worst point: the supply current less the ladder's
fn budget_lines(rails: &Rails) -> String {
    let mut text = format!("alterparam vdd = {BUDGET_VDD}\nreset\noption temp={BUDGET_TEMP_C}\nop\n");
    text.push_str("let const.idd_ua = (-i(vdd)-i(vload))*1e6\n");
    text.push_str(&rails.check("idd", &format!("{BUDGET_VDD} V, {BUDGET_TEMP_C} C")));
    text.push_str("alterparam vdd = $corner\nreset\n");
    text
}

/// Lines that ramp the supply from zero at a temperature and compare VBG with its operating point
fn startup_lines(index: usize, temp_c: f64, rails: &Rails) -> String {
    let mut text = format!("\n* Start up at {temp_c} C\nalterparam vdd = {STARTUP_VDD}\nreset\noption temp={temp_c}\nop\n");
    text.push_str(&rails.check("startup", &format!("the operating point at {STARTUP_VDD} V and {temp_c} C")));
    text.push_str("let const.startup_final = v(vbg)\n");
    text.push_str(&format!("tran {} {STARTUP_RUN_S:e}\n", STARTUP_RUN_S / 1000.0));
    text.push_str(&rails.check_end("startup", &format!("the end of the start-up at {temp_c} C")));
    text.push_str(&format!(
        "let vbg_end = v(vbg)[length(time)-1]\nlet const.startup_err[{index}] = 100*abs(vbg_end-const.startup_final)/const.startup_final\necho \"startup at {temp_c} C: VBG $&vbg_end V at the end against $&const.startup_final V\"\n"
    ));
    text.push_str("alterparam vdd = $corner\nreset\n");
    text
}

/// The mismatch bench: VBG at the middle code, one value a run
pub fn mismatch(spec: &Spec, sized: &Sized) -> Result<String, String> {
    let rails = rails(&sized.bandgap.sizing);
    let middle = spec.ib_at_c;
    let mut control = solve(GUESS_TEMP_C, "");
    control.push_str(&walk(GUESS_TEMP_C, middle, TEMP_STEP_C));
    control.push_str(&format!("option temp={middle}\nop\nlet const.vbg_mid_mv = v(vbg)*1000\n"));
    control.push_str(&rails.check("mid", "the middle code"));
    control.push_str(&Rails::figure("vbg_mid_mv", "vbg_mid_mv", "mid", FAILED_HIGH));
    Ok(format!(
        "* bandgap_mc: VBG of tsd_bandgap at {middle} C, one value for each mismatch sample
* {generated}

.option reltol=1e-5
{circuit}
.control
let vbg_mid_mv = 0
{setup}
{control}.endc
.end
",
        generated = generated(&spec.path),
        circuit = circuit(&ladder_load(sized), false),
        setup = rails.setup(&["mid".to_string()]),
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn steps_reach_the_end_in_small_steps() {
        let walk = steps(27.0, -40.0, 15.0);
        assert_eq!(walk.len(), 5);
        assert!((walk[4] + 40.0).abs() < 1e-9);
        assert!(walk.windows(2).all(|w| (w[1] - w[0]).abs() <= 15.0 + 1e-9));
        assert_eq!(steps(165.0, 165.0, 5.0), vec![165.0]);
        assert_eq!(steps(165.0, 185.0, 5.0), vec![170.0, 175.0, 180.0, 185.0]);
    }

    fn sized() -> (Spec, Sized) {
        let spec = crate::spec::load(std::path::Path::new("specs/tsd.toml"), std::path::Path::new("signoff/tsd.limits.toml")).unwrap();
        let text = std::fs::read_to_string("tests/cases/bandgap/sized.toml").expect("sizing case");
        (spec, toml::from_str(&text).expect("sizing"))
    }

    #[test]
    fn bench_checks_every_point_and_guards_every_figure() {
        let (spec, sized) = sized();
        let text = bench(&spec, &sized).unwrap();
        let lines: Vec<&str> = text.lines().collect();

        // Check that every solve is judged or only carries its guesses, and every tran is judged
        let solves = lines.iter().filter(|l| **l == "op").count();
        assert!(solves > 40, "only {solves} solves");
        assert_eq!(text.matches("tran ").count(), 0);
        for name in ["vbg_err_mv", "vbg_spread_mv", "vbg_vdd_mv", "ib_ua", "ib_comp_pct", "idd_ua", "vbg_165", "vbg_175", "vbg_185"] {
            let index = lines.iter().position(|l| l.starts_with(&format!("echo \"{name} = $&"))).unwrap_or_else(|| panic!("{name} is not printed"));
            assert!(lines[index - 3].starts_with("if rails_"), "{name} is printed unguarded");
        }

        assert!(text.contains(&format!("{:.4} V at 175 C", sized.bandgap.vbg_v)));
        assert!(text.find("let const.idd_ua").unwrap() > text.find("let const.vbg_window[4]").unwrap());
    }

    #[test]
    fn startup_bench_ramps_at_each_temperature_and_judges_the_end() {
        let (spec, sized) = sized();
        let text = startup(&spec, &sized).unwrap();
        assert_eq!(text.matches("tran ").count(), STARTUP_TEMPS_C.len());
        assert_eq!(text.matches("let railend").count(), STARTUP_TEMPS_C.len());
        assert!(text.contains(&format!("Vdd vdd 0 dc {{vdd}} pwl(0 0 {STARTUP_RAMP_S:e} {STARTUP_VDD})")));
        let cold = text.find("* Start up at -40 C").unwrap();
        assert!(cold < text.find("* Start up at 27 C").unwrap() && text.find("* Start up at 27 C").unwrap() < text.find("* Start up at 205 C").unwrap());
        assert!(!text.contains("vbg_window["));
        let lines: Vec<&str> = text.lines().collect();
        let index = lines.iter().position(|l| l.starts_with("echo \"startup_pct = $&")).expect("startup_pct");
        assert!(lines[index - 3].starts_with("if rails_startup"));
    }

    #[test]
    fn every_solve_carries_every_guess() {
        let text = solve(42.0, "let x = 1\n");
        assert!(text.starts_with("option temp=42\nop\nlet x = 1\n"));
        assert_eq!(text.matches("alterparam g_").count(), BANDGAP_GUESSES.len());
        assert!(text.contains("let guess = v(vdd)-v(xdut.k)\n") && text.contains("let guess = v(xdut.vc)\n"));
        assert!(text.ends_with("reset\n"));
    }
}
