//! Hysteresis bench

use crate::bench::{Rails, FAILED_HIGH};
use crate::measure::printed_all;
use crate::netlist::generated;
use crate::spec::Spec;
use crate::wiring;

pub use crate::wiring::{BANDGAP_IB_NET, BANDGAP_VBG_NET, MONITOR_WIRING};

/// Set pulse at the VBG pin, in V: positive sets tripped, negative released
pub const SET_PULSE_V: f64 = 0.5;
/// Flat top and falling edge of the set pulse, in s
///
/// The pulse starts at its set level, so that each step's operating point
/// already lies in the set state, far from the comparator's threshold. A
/// pulse that rose from zero left ngspice to solve the ambiguous state first,
/// and near the trip it found a false point with HYST at -402 V and the
/// supply carrying 3 mA, which the voltage coefficient of the kit's
/// resistor model allows. The sized cells with a fast comparator settle
/// within 2 us of the edge at tt, 4.5 V and 148.75 C. Node B then still
/// climbs towards VDD through R1 for tens of microseconds, but M2 and M3 are
/// off by then.
pub const SET_WIDTH_S: f64 = 5e-6;
pub const SET_EDGE_S: f64 = 0.5e-6;
/// Last part of the flat top, in s, in which TSD must already hold the set state
pub const SET_CHECK_S: f64 = 1e-6;
/// Time after the pulse in which the state either holds or falls back, in s
pub const SETTLE_S: f64 = 10e-6;
/// Print step and largest time step of each transient, in s
///
/// At 0.5 us the sized cells with a fast comparator jumped at the set edge
/// into a state with HYST at 6 V and the supply sinking 21 mA, at tt, 4.5 V
/// and 148.75 C; at 0.2 us they settle as they should.
pub const PRINT_STEP_S: f64 = 0.1e-6;
pub const STEP_MAX_S: f64 = 0.2e-6;

/// Halvings of the window after its two ends, 0.04 C over a 75 C window
///
/// Each middle is rounded to 1 mC, because ngspice passes a temperature on
/// in six digits and the bracket must hold the temperature that was run.
pub const BISECTIONS: usize = 11;
/// TSD below this share of VDD is released, above the high share tripped
pub const LOGIC_LOW: f64 = 0.1;
pub const LOGIC_HIGH: f64 = 0.9;
/// Least VBG, as a share of the specification's, and least IB, as a share of
/// the specification's PTAT IB at the window's cold end, of a bandgap that is up
pub const VBG_UP_SHARE: f64 = 0.8;
pub const IB_UP_SHARE: f64 = 0.5;
/// Largest trip error and range of widths of a good sample, in C
pub const OK_TRIP_C: f64 = 10.0;
pub const OK_WIDTH_C: (f64, f64) = (10.0, 20.0);
/// Rail check group of the steps
const RAIL_GROUP: &str = "steps";

/// Name part of a code's figures: 165 for 165 C, 172p5 for 172.5 C
pub fn figure_tag(code_c: f64) -> String {
    let text = format!("{code_c:.3}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.replace('.', "p").replace('-', "m")
}

/// CODE1 and CODE0 of the code at an index: 00, 01, then 10
pub fn code_bits(index: usize) -> (bool, bool) {
    (index & 2 != 0, index & 1 != 0)
}

/// A number in six significant digits, as the deck prints it
pub fn number(value: f64) -> String {
    crate::bench::significant(value, 6)
}

/// Time at which the set pulse starts to fall, in s
pub fn set_end_s() -> f64 {
    SET_WIDTH_S
}

/// Vector of the set source's pulse for a set level, in ngspice's order
pub fn set_pulse(level_v: f64) -> String {
    format!("[ {level_v} 0 {SET_WIDTH_S:e} {SET_EDGE_S:e} {SET_EDGE_S:e} 1 2 ]")
}

/// Length of each transient, in s
pub fn step_stop_s() -> f64 {
    set_end_s() + SET_EDGE_S + SETTLE_S
}

/// One of the two bisections of a code
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Search {
    /// Released starts, to find where one turns tripped
    Trip,
    /// Tripped starts, to find where one falls back
    Release,
}

impl Search {
    fn name(self) -> &'static str {
        match self {
            Search::Trip => "trip",
            Search::Release => "release",
        }
    }

    fn pulse_v(self) -> f64 {
        match self {
            Search::Trip => -SET_PULSE_V,
            Search::Release => SET_PULSE_V,
        }
    }

    /// What a start that ends tripped at the window's cold end means
    fn cold_end_fault(self) -> &'static str {
        match self {
            Search::Trip => "is tripped already at",
            Search::Release => "is still tripped at",
        }
    }

    /// What a start that ends released at the window's hot end means
    fn hot_end_fault(self) -> &'static str {
        match self {
            Search::Trip => "does not trip up to",
            Search::Release => "does not hold tripped at",
        }
    }
}

/// Levels of the bias check
struct BiasUp {
    vbg_v: f64,
    ib_a: f64,
}

/// Control lines that check that TSD reached the set state before the pulse ended
///
/// TSD must lie within LOGIC_LOW of the set state's rail throughout the last
/// SET_CHECK_S of the pulse's flat top. The lines read `supply`, the supply
/// at the end of the transient, and add one to const.failed when TSD misses.
pub fn set_check(tripped: bool, bench: &str, at: &str) -> String {
    let window_start = number(set_end_s() - SET_CHECK_S);
    let set_end = number(set_end_s());
    let (intent, reach, level) = if tripped {
        ("tripped", "vecmin(v(tsd) + 1e3*(1 - setwindow))", format!("setlevel ge {LOGIC_HIGH}*supply"))
    } else {
        ("released", "vecmax(v(tsd) - 1e3*(1 - setwindow))", format!("setlevel le {LOGIC_LOW}*supply"))
    };
    format!(
        "
* Check that TSD reached the {intent} state before the pulse ended
let setwindow = (time ge {window_start}) * (time le {set_end})
let setlevel = {reach}
let reached = {level}
if reached eq 0
echo \"{bench} check: {at}, TSD did not reach the {intent} state before the set pulse ended, $&setlevel V\"
let const.failed = const.failed + 1
end
"
    )
}

/// Control lines of one step: the transient at const.celsius and its checks
///
/// The step leaves const.ended at 1 when TSD ends high, and adds one to
/// const.failed for each check that fails.
fn step(search: Search, label: &str, bias: &BiasUp, rails: &Rails) -> String {
    let at = format!("{label} at $&const.celsius C");
    format!(
        "option temp=$&const.celsius
tran {PRINT_STEP_S:e} {stop} 0 {STEP_MAX_S:e}
let supply = v(vdd)[length(time)-1]
let tsdend = v(tsd)[length(time)-1]
{reach}{end}{rails}
let const.ended = tsdend ge 0.5*supply
echo \"hyst step: {at}, {search} search, TSD ends at $&tsdend V\"
destroy all
",
        stop = number(step_stop_s()),
        reach = set_check(search == Search::Release, "hyst", &at),
        end = end_checks("hyst", &at, bias.vbg_v, bias.ib_a),
        rails = rails.check_end(RAIL_GROUP, &at),
        search = search.name(),
    )
}

/// Control lines that check the end of a step: TSD on a rail and the bandgap up
///
/// The lines read `supply` and `tsdend`, and add one to const.failed for
/// each check that fails.
pub fn end_checks(bench: &str, at: &str, vbg_up_v: f64, ib_up_a: f64) -> String {
    format!(
        "
* Check that TSD ended on a rail
let settled = (tsdend le {LOGIC_LOW}*supply) or (tsdend ge {LOGIC_HIGH}*supply)
if settled eq 0
echo \"{bench} check: {at}, TSD ended at $&tsdend V, between {low_pct} and {high_pct} % of VDD\"
let const.failed = const.failed + 1
end

* Check that the bandgap is up
let vbgend = v({BANDGAP_VBG_NET})[length(time)-1]
let ibend = i({ib_sense})[length(time)-1]
let biasup = (vbgend ge {vbg_up}) and (ibend ge {ib_up})
if biasup eq 0
echo \"{bench} check: {at}, the bandgap is not up, VBG $&vbgend V and IB $&ibend A\"
let const.failed = const.failed + 1
end
",
        low_pct = 100.0 * LOGIC_LOW,
        high_pct = 100.0 * LOGIC_HIGH,
        ib_sense = wiring::IB_SENSE,
        vbg_up = number(vbg_up_v),
        ib_up = number(ib_up_a),
    )
}

/// Control lines of one bisection, which leave the trip or release of code `index` in the constants plot
///
/// The hot end of the window must end tripped and the cold end released, or
/// the search stops and marks its result as not found. Between them, a step
/// that ends tripped moves the hot end of the bracket, so that the same
/// halving finds the trip of released starts and the release of tripped ones.
fn search_lines(spec: &Spec, search: Search, index: usize, label: &str, bias: &BiasUp, rails: &Rails) -> String {
    let (low, high) = spec.window_c();
    let pulse = set_pulse(search.pulse_v());
    format!(
        "alter @vset[pulse] = {pulse}
let const.low = {low}
let const.high = {high}
let const.point = 0
let const.found = 1
while const.point lt {points}

* Take the window's hot end, then its cold end, then the bracket's middle
if const.point eq 0
let const.celsius = const.high
else
if const.point eq 1
let const.celsius = const.low
else
let const.celsius = floor((const.low + const.high)/2*1000 + 0.5)/1000
end
end

{step}
* Stop at an end that does not bracket the {name}, or halve the bracket
if const.point eq 0
if const.ended eq 0
echo \"hyst check: {label} {hot} {high} C\"
let const.found = 0
break
end
else
if const.point eq 1
if const.ended eq 1
echo \"hyst check: {label} {cold} {low} C\"
let const.found = 0
break
end
else
if const.ended eq 1
let const.high = const.celsius
else
let const.low = const.celsius
end
end
end
let const.point = const.point + 1
end
let const.{name}[{index}] = (const.low + const.high)/2
let const.found_{name}[{index}] = const.found
",
        points = BISECTIONS + 2,
        step = step(search, label, bias, rails),
        name = search.name(),
        hot = search.hot_end_fault(),
        cold = search.cold_end_fault(),
    )
}

/// Control lines that print the figures from the results in the constants plot
///
/// A code whose trip or release was not found prints its figures outside
/// every limit, and so does every figure of a run in which a step failed a
/// check. dh_spread is the width of the hottest code minus that of the coldest.
pub fn figures(spec: &Spec) -> String {
    let mut text = String::from("setplot const\n");
    let codes = &spec.codes_c;

    // Compute each code's figures, failed where a search found nothing
    for (index, code) in codes.iter().enumerate() {
        let tag = figure_tag(*code);
        text.push_str(&format!(
            "let trip_c_{tag} = trip[{index}]
let release_c_{tag} = release[{index}]
let trip_err_{tag} = trip[{index}] - {code}
let dh_{tag} = trip[{index}] - release[{index}]
if found_trip[{index}] eq 0
let trip_c_{tag} = {FAILED_HIGH:e}
let trip_err_{tag} = {FAILED_HIGH:e}
end
if found_release[{index}] eq 0
let release_c_{tag} = {FAILED_HIGH:e}
end
if (found_trip[{index}] eq 0) or (found_release[{index}] eq 0)
let dh_{tag} = {FAILED_HIGH:e}
end
"
        ));
    }

    // Take the spread from the hottest and the coldest code
    let hottest = extreme_index(codes, |a, b| a > b);
    let coldest = extreme_index(codes, |a, b| a < b);
    let (hot, cold) = (figure_tag(codes[hottest]), figure_tag(codes[coldest]));
    text.push_str(&format!(
        "let dh_spread = dh_{hot} - dh_{cold}
if (found_trip[{hottest}] * found_release[{hottest}] * found_trip[{coldest}] * found_release[{coldest}]) eq 0
let dh_spread = {FAILED_HIGH:e}
end
"
    ));

    // Pass a sample only when every code trips and holds its width in range
    text.push_str("let ok = 1\n");
    for code in codes {
        let tag = figure_tag(*code);
        text.push_str(&format!(
            "let ok = ok * (abs(trip_err_{tag}) le {OK_TRIP_C}) * (dh_{tag} ge {}) * (dh_{tag} le {})\n",
            OK_WIDTH_C.0, OK_WIDTH_C.1
        ));
    }

    // Fail every figure of a run with a failed step
    let mut names: Vec<String> = Vec::new();
    for code in codes {
        let tag = figure_tag(*code);
        names.extend([format!("trip_c_{tag}"), format!("release_c_{tag}"), format!("trip_err_{tag}"), format!("dh_{tag}")]);
    }
    names.push("dh_spread".into());
    text.push_str(&format!("if (failed gt 0) or (rails_{RAIL_GROUP} gt 0)\necho \"hyst check: $&failed steps failed a check and $&rails_{RAIL_GROUP} left the rails, so every figure fails\"\n"));
    for name in &names {
        text.push_str(&format!("let {name} = {FAILED_HIGH:e}\n"));
    }
    text.push_str("let ok = 0\nend\n");

    // Print them
    names.push("ok".into());
    for name in &names {
        text.push_str(&format!("echo \"{name} = $&{name}\"\n"));
    }
    text
}

/// Index of the code that `better` puts first
fn extreme_index(codes: &[f64], better: impl Fn(f64, f64) -> bool) -> usize {
    let mut chosen = 0;
    for (index, code) in codes.iter().enumerate() {
        if better(*code, codes[chosen]) {
            chosen = index;
        }
    }
    chosen
}

/// Control lines that declare the results in the constants plot
pub fn declarations(spec: &Spec, rails: &Rails) -> String {
    let count = spec.codes_c.len();
    let mut text = String::new();
    for name in ["celsius", "low", "high", "point", "found", "ended", "failed"] {
        text.push_str(&format!("let {name} = 0\n"));
    }
    for name in ["trip", "release", "found_trip", "found_release"] {
        text.push_str(&format!("let {name} = vector({count})*0\n"));
    }
    text.push_str(&rails.setup(&[RAIL_GROUP.to_string()]));
    text
}

/// The hyst bench: trip and release of every code by set-state transients
///
/// `monitor` is the subcircuit with the ports of tsd_monitor. `bias` holds
/// the bandgap's lines, which drive BANDGAP_VBG_NET and sink IB through
/// BANDGAP_IB_NET. `probes` are the nets that each step's rail check reads.
pub fn hyst(spec: &Spec, monitor: &str, guesses: &str, bias: &str, probes: &[String]) -> String {
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: probes.to_vec() };
    let (window_low, window_high) = spec.window_c();
    let up = BiasUp { vbg_v: VBG_UP_SHARE * spec.vbg, ib_a: IB_UP_SHARE * spec.ib_at(window_low) };

    // Run both searches of each code
    let mut control = String::new();
    for (index, code) in spec.codes_c.iter().enumerate() {
        let (bit1, bit0) = code_bits(index);
        let label = format!("CODE {}{} ({code} C)", bit1 as u8, bit0 as u8);
        control.push_str(&format!(
            "\n* Select CODE {}{}, {code} C\nalter vbit1 dc = {}\nalter vbit0 dc = {}\n",
            bit1 as u8, bit0 as u8, bit1 as u8, bit0 as u8
        ));
        control.push_str(&format!("\n* Find the trip of {label}, where a released start turns tripped\n"));
        control.push_str(&search_lines(spec, Search::Trip, index, &label, &up, &rails));
        control.push_str(&format!("\n* Find the release of {label}, where a tripped start falls back\n"));
        control.push_str(&search_lines(spec, Search::Release, index, &label, &up, &rails));
    }

    format!(
        "* hyst: trip and release of {monitor} by set-state transients
* {generated}

{circuit}
.control
* Each step is a transient at one temperature. A pulse of {pulse} V at the VBG
* pin first sets TSD, tripped when positive and released when negative, then
* returns to zero, and TSD at the end tells whether that state holds. Trip and
* release are found by bisection over {window_low} to {window_high} C. A step fails the run when
* TSD has not reached the set state before the pulse ends, when TSD ends between
* {low_pct} and {high_pct} % of VDD, when VBG or IB is not up, or when a node leaves the rails.

* Skip printing each transient's initial solution
option noinit

* Solve each operating point by source stepping from zero
{solver}

* Keep the results in the constants plot, which every analysis leaves alone
{declarations}{control}
* Print the figures
{figures}.endc
.end
",
        generated = generated(&spec.path),
        circuit = wiring::circuit("Vdd vdd 0 {vdd}", monitor, guesses, bias),
        pulse = SET_PULSE_V,
        low_pct = 100.0 * LOGIC_LOW,
        high_pct = 100.0 * LOGIC_HIGH,
        declarations = declarations(spec, &rails),
        solver = wiring::SOLVER_OPTIONS,
        figures = figures(spec),
    )
}

/// Figures of one code, in C
#[derive(Clone, Debug, PartialEq)]
pub struct CodeFigures {
    pub code_c: f64,
    pub trip_c: f64,
    pub release_c: f64,
    pub trip_err_c: f64,
    pub dh_c: f64,
}

/// Figures of a hyst run, with the lines of every check that failed
#[derive(Clone, Debug, PartialEq)]
pub struct HystFigures {
    pub codes: Vec<CodeFigures>,
    pub dh_spread_c: f64,
    pub ok: f64,
    pub checks: Vec<String>,
}

impl HystFigures {
    /// Whether every figure of the run lies inside its limits
    pub fn failed(&self) -> bool {
        self.ok != 1.0
    }
}

/// Read the one value printed under a name
fn once(text: &str, name: &str) -> Result<f64, String> {
    let values = printed_all(text, name)?;
    if values.len() != 1 {
        return Err(format!("the run printed {} values of {name}, expected one", values.len()));
    }
    Ok(values[0])
}

/// Read the figures that a hyst run printed for the given codes
///
/// A figure that is missing, printed twice or not a number, and an ok that is
/// neither 0 nor 1, fail the reading.
pub fn read(text: &str, codes_c: &[f64]) -> Result<HystFigures, String> {
    let mut codes = Vec::new();
    for code in codes_c {
        let tag = figure_tag(*code);
        codes.push(CodeFigures {
            code_c: *code,
            trip_c: once(text, &format!("trip_c_{tag}"))?,
            release_c: once(text, &format!("release_c_{tag}"))?,
            trip_err_c: once(text, &format!("trip_err_{tag}"))?,
            dh_c: once(text, &format!("dh_{tag}"))?,
        });
    }
    let dh_spread_c = once(text, "dh_spread")?;
    let ok = once(text, "ok")?;
    if ok != 0.0 && ok != 1.0 {
        return Err(format!("ok is {ok}, neither 0 nor 1"));
    }
    let checks = text
        .lines()
        .map(str::trim)
        .filter(|line| line.starts_with("hyst check:") || line.starts_with("rail check:"))
        .map(str::to_string)
        .collect();
    Ok(HystFigures { codes, dh_spread_c, ok, checks })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    fn deck() -> String {
        let probes = vec!["tsd".to_string(), "ib".to_string()];
        hyst(&spec(), "tsd_monitor", "", "Vbandgap vbgcore 0 1.2\nIib ibsink 0 1u\n", &probes)
    }

    #[test]
    fn tags_follow_the_codes() {
        assert_eq!(figure_tag(165.0), "165");
        assert_eq!(figure_tag(172.5), "172p5");
        assert_eq!(figure_tag(-5.0), "m5");
    }

    #[test]
    fn codes_count_up_from_00() {
        assert_eq!(code_bits(0), (false, false));
        assert_eq!(code_bits(1), (false, true));
        assert_eq!(code_bits(2), (true, false));
    }

    #[test]
    fn numbers_keep_six_digits() {
        assert_eq!(number(2.2000000000000003e-5), "2.2e-5");
        assert_eq!(number(4.497935958942318e-7), "4.49794e-7");
        assert_eq!(number(0.96), "9.6e-1");
        assert_eq!(number(1e-6), "1e-6");
    }

    #[test]
    fn monitor_and_sources_are_wired_to_the_ports() {
        let text = deck();
        assert!(text.starts_with("* hyst: "));
        assert!(text.contains("\nXdut vddmonitor 0 vbg ib code0 code1 tsd tsd_monitor\n"));
        assert!(text.contains("\nVdd vdd 0 {vdd}\n"));
        assert!(text.contains("\nvset vbg vbgcore PULSE(0 0 "));
        assert!(text.contains("\nvibsense ib ibsink 0\n"));
        assert!(text.contains("\nVbandgap vbgcore 0 1.2\nIib ibsink 0 1u\n"));
    }

    #[test]
    fn each_code_runs_two_searches_over_the_window() {
        let text = deck();
        let (low, high) = spec().window_c();
        assert_eq!(text.matches("\ntran ").count(), 6, "one transient in each search's loop");
        assert_eq!(text.matches(&format!("let const.low = {low}\n")).count(), 6);
        assert_eq!(text.matches(&format!("let const.high = {high}\n")).count(), 6);
        assert_eq!(text.matches(&format!("while const.point lt {}\n", BISECTIONS + 2)).count(), 6);

        // Check the code select and the pulse sign before each search, in order
        let selects = ["alter vbit1 dc = 0\nalter vbit0 dc = 0", "alter vbit1 dc = 0\nalter vbit0 dc = 1", "alter vbit1 dc = 1\nalter vbit0 dc = 0"];
        let mut from = 0;
        for (index, select) in selects.iter().enumerate() {
            from += text[from..].find(select).unwrap_or_else(|| panic!("code {index} is not selected in order"));
            let trip = from + text[from..].find("alter @vset[pulse] = [ -0.5 0 ").expect("released set pulse");
            let release = from + text[from..].find("alter @vset[pulse] = [ 0.5 0 ").expect("tripped set pulse");
            assert!(trip < release, "code {index}: the release search runs before the trip search");
            assert!(text[from..].contains(&format!("let const.trip[{index}] = ")));
            assert!(text[from..].contains(&format!("let const.release[{index}] = ")));
            from = release;
        }
    }

    #[test]
    fn every_step_is_checked_before_its_plot_is_dropped() {
        let text = deck();
        let mut pending = false;
        let mut seen = Vec::new();
        for line in text.lines() {
            if line.starts_with("tran ") {
                assert!(!pending, "a step runs before the last one was checked");
                pending = true;
                seen.clear();
            }
            for mark in ["let reached", "let settled", "let biasup", "let railok = abs", "let const.ended"] {
                if line.starts_with(mark) {
                    seen.push(mark);
                }
            }
            if line == "destroy all" {
                assert!(pending);
                assert_eq!(seen.len(), 5, "a step misses a check: {seen:?}");
                pending = false;
            }
        }
        assert!(!pending);
    }

    #[test]
    fn set_check_ends_when_the_pulse_starts_to_fall() {
        let text = deck();
        let end = number(SET_WIDTH_S);
        assert!(text.contains(&format!("(time le {end})")));
        assert!(text.contains(&format!("1 2 ]\nlet const.low")));
        let stop = number(SET_EDGE_S + SET_WIDTH_S + SETTLE_S);
        assert!(text.contains(&format!("\ntran {PRINT_STEP_S:e} {stop} 0 {STEP_MAX_S:e}\n")));
    }

    #[test]
    fn bias_levels_follow_the_specification() {
        let spec = spec();
        let text = deck();
        let ib = IB_UP_SHARE * spec.ib_at(spec.window_c().0);
        assert!(ib > 0.4e-6 && ib < 0.5e-6, "{ib}");
        assert!(text.contains(&format!("(vbgend ge {}) and (ibend ge {})", number(VBG_UP_SHARE * spec.vbg), number(ib))));
    }

    #[test]
    fn every_figure_is_printed_once() {
        let text = deck();
        for name in ["trip_err_165", "trip_err_175", "trip_err_185", "dh_165", "dh_175", "dh_185", "dh_spread", "ok"] {
            assert_eq!(text.matches(&format!("echo \"{name} = $&{name}\"")).count(), 1, "{name}");
        }
    }

    #[test]
    fn spread_takes_the_hottest_minus_the_coldest_in_either_order() {
        let mut spec = spec();
        assert!(figures(&spec).contains("let dh_spread = dh_185 - dh_165\n"));
        spec.codes_c = vec![185.0, 175.0, 165.0];
        let text = figures(&spec);
        assert!(text.contains("let dh_spread = dh_185 - dh_165\n"), "{text}");
        assert!(text.contains("(found_trip[0] * found_release[0] * found_trip[2] * found_release[2])"));
        spec.codes_c = vec![175.0, 185.0, 165.0];
        assert!(figures(&spec).contains("(found_trip[1] * found_release[1] * found_trip[2] * found_release[2])"));
    }

    fn printed_run() -> String {
        let mut text = String::from("hyst step: CODE 00 (165 C) at 205 C, trip search, TSD ends at 4.5 V\n");
        for (tag, trip) in [("165", 166.0), ("175", 175.5), ("185", 184.0)] {
            text.push_str(&format!("trip_c_{tag} = {trip}\nrelease_c_{tag} = {}\n", trip - 15.0));
            text.push_str(&format!("trip_err_{tag} = {}\ndh_{tag} = 15\n", trip - tag.parse::<f64>().unwrap()));
        }
        text.push_str("dh_spread = 0\nok = 1\n");
        text
    }

    #[test]
    fn reader_takes_a_whole_run() {
        let figures = read(&printed_run(), &[165.0, 175.0, 185.0]).expect("figures");
        assert_eq!(figures.codes[1].trip_err_c, 0.5);
        assert_eq!(figures.codes[2].release_c, 169.0);
        assert_eq!(figures.ok, 1.0);
        assert!(!figures.failed() && figures.checks.is_empty());
    }

    #[test]
    fn reader_refuses_missing_garbled_and_repeated_figures() {
        let codes = [165.0, 175.0, 185.0];
        let text = printed_run();
        let missing = text.replace("dh_175 = 15\n", "");
        assert!(read(&missing, &codes).unwrap_err().contains("dh_175"));
        assert!(read("", &codes).is_err());
        let cut = &text[..text.find("dh_spread").unwrap()];
        assert!(read(cut, &codes).unwrap_err().contains("dh_spread"));
        let garbled = text.replace("trip_err_185 = -1", "trip_err_185 = nan");
        assert!(read(&garbled, &codes).unwrap_err().contains("trip_err_185"));
        let word = text.replace("ok = 1", "ok = yes");
        assert!(read(&word, &codes).unwrap_err().contains("ok"));
        let twice = format!("{text}dh_165 = 15\n");
        assert!(read(&twice, &codes).unwrap_err().contains("2 values of dh_165"));
        let half = text.replace("ok = 1", "ok = 0.5");
        assert!(read(&half, &codes).unwrap_err().contains("neither 0 nor 1"));
    }

    #[test]
    fn reader_keeps_the_failed_checks() {
        let text = format!("hyst check: CODE 00 (165 C) does not trip up to 205 C\n  rail check: CODE 00 (165 C) at 130 C is off the rails\n{}", printed_run().replace("ok = 1", "ok = 0"));
        let figures = read(&text, &[165.0, 175.0, 185.0]).expect("figures");
        assert_eq!(figures.checks.len(), 2);
        assert!(figures.failed());
    }
}
