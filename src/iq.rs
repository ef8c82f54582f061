//! Quiescent current bench

use crate::bench::{Rails, FAILED_HIGH};
use crate::hyst::{self, number, PRINT_STEP_S, SET_CHECK_S, SET_PULSE_V, STEP_MAX_S};
use crate::measure::printed_all;
use crate::netlist::generated;
use crate::spec::Spec;
use crate::wiring;

/// Temperature sweep of the bench and its step, in C
pub const TEMP_RANGE_C: (f64, f64) = (-40.0, 205.0);
pub const TEMP_STEP_C: f64 = 5.0;

/// Set pulse that trips TSD, in V
///
/// The hyst bench's +500 mV moves the lowest code's tap by about 0.2 V, far
/// short of the 0.36 V by which V_NTC at -40 C stands above V_NTC at 165 C
/// (205 K at 1.76 mV/K). With the tap at about 0.41 of VBG, 1.5 V moves it
/// by 0.61 V, which trips every code down to -40 C. The released pulse is the
/// hyst bench's -500 mV, which already releases CODE 00 at 205 C, where the
/// tap must fall by (205 - 165 + 15) K at 1.76 mV/K, 0.24 V at the pin.
pub const TRIP_PULSE_V: f64 = 1.5;
/// CODE1 and CODE0 of the runs: CODE 00, the lowest trip and the easiest to set at -40 C
pub const CODE_BITS: (bool, bool) = (false, false);
/// Readings of a transient: in the last part of the pulse and at the end
pub const READING_S: f64 = SET_CHECK_S;
/// Rail check group of the transients
const RAIL_GROUP: &str = "points";
/// Line head of the printed points
const POINT_HEAD: &str = "iq point: ";
/// Largest difference of the supply from the sum of the two cells, in uA and as a share of the supply
pub const SUM_TOLERANCE_UA: f64 = 1e-3;
pub const SUM_TOLERANCE: f64 = 1e-3;
/// Largest relative difference of iq_max from the largest printed point
pub const MAX_TOLERANCE: f64 = 1e-5;

/// Temperatures of the sweep, in C
pub fn temperatures() -> Vec<f64> {
    let (low, high) = TEMP_RANGE_C;
    let count = ((high - low) / TEMP_STEP_C).round() as usize;
    (0..=count).map(|k| low + TEMP_STEP_C * k as f64).collect()
}

/// Pulse of each transient at a temperature, released first
fn pulses() -> [(bool, f64); 2] {
    [(false, -SET_PULSE_V), (true, TRIP_PULSE_V)]
}

/// Name of a state in the printed points
fn state_name(tripped: bool) -> &'static str {
    if tripped {
        "tripped"
    } else {
        "released"
    }
}

/// Control lines that average each branch and TSD over a window and print them
fn reading(tag: &str, when: &str, window: &str, at: &str, pulse: &str) -> String {
    let mut text = format!("let {tag}window = {window}\n");
    for (name, expression) in wiring::branch_currents() {
        text.push_str(&format!("let {tag}{name} = mean(({expression})*{tag}window)/mean({tag}window)*1e6\n"));
    }
    text.push_str(&format!("let {tag}tsd = mean(v(tsd)*{tag}window)/mean({tag}window)\n"));
    let branches: Vec<String> = wiring::branch_currents().iter().map(|(name, _)| format!("{name} $&{tag}{name} uA")).collect();
    text.push_str(&format!("echo \"{POINT_HEAD}{at}, {pulse} pulse, {when}: TSD $&{tag}tsd V, {}\"\n", branches.join(", ")));

    // Keep the largest supply current
    text.push_str(&format!(
        "if {tag}supply gt const.iqmax\nlet const.iqmax = {tag}supply\nlet const.worstc = const.celsius\nend\n"
    ));
    text
}

/// Control lines of one transient at const.celsius
fn step(tripped: bool, pulse_v: f64, bias: (f64, f64), rails: &Rails) -> String {
    let intent = state_name(tripped);
    let at = format!("$&const.celsius C, {intent} pulse");
    let point = "$&const.celsius C";
    let set_end = hyst::set_end_s();
    let stop = hyst::step_stop_s();
    let pulse = hyst::set_pulse(pulse_v);
    format!(
        "
* Set TSD {intent} and read every branch
alter @{source}[pulse] = {pulse}
option temp=$&const.celsius
tran {PRINT_STEP_S:e} {stop_text} 0 {STEP_MAX_S:e}
let supply = v(vdd)[length(time)-1]
let tsdend = v(tsd)[length(time)-1]
{set}{end}{rails}
{held}{settled}
* Note the state that holds after the pulse
let endtripped = tsdend ge 0.5*supply
let const.seentripped = const.seentripped or endtripped
let const.seenreleased = const.seenreleased or (endtripped eq 0)
destroy all
",
        source = wiring::SET_SOURCE,
        stop_text = number(stop),
        set = hyst::set_check(tripped, "iq", &at),
        end = hyst::end_checks("iq", &at, bias.0, bias.1),
        rails = rails.check_end(RAIL_GROUP, &at),
        held = reading(
            "held",
            "held",
            &format!("(time ge {}) * (time le {})", number(set_end - READING_S), number(set_end)),
            point,
            intent
        ),
        settled = reading("end", "end", &format!("time ge {}", number(stop - READING_S)), point, intent),
    )
}

/// The iq bench: supply current of the monitor and its bandgap in both states over temperature
///
/// At each temperature from -40 to 205 C, one transient follows each of the
/// two set pulses. Every branch is read twice, in the last part of the
/// pulse, while the pulse holds the state, and at the end, in the state that
/// holds with the VBG pin back at VBG. `iq_max` is the largest supply
/// current of all readings, in uA, and 1e9 when a transient fails a check,
/// leaves the rails, or when no end reading is tripped or none released.
pub fn iq(spec: &Spec, monitor: &str, guesses: &str, bandgap: &str, probes: &[String]) -> String {
    let rails = Rails { source: wiring::SUPPLY_NET.into(), supply: wiring::SUPPLY_NET.into(), nodes: probes.to_vec() };
    let temps = temperatures();
    let (low, high) = TEMP_RANGE_C;
    let bias = (hyst::VBG_UP_SHARE * spec.vbg, hyst::IB_UP_SHARE * spec.ib_at(low));
    let (bit1, bit0) = CODE_BITS;

    // Run both pulses at each temperature
    let mut body = String::new();
    for (tripped, pulse_v) in pulses() {
        body.push_str(&step(tripped, pulse_v, bias, &rails));
    }

    format!(
        "* iq: supply current of {monitor} and {bandgap_name} in both states over temperature
* {generated}

{circuit}
.control
* At each temperature from {low} to {high} C in steps of {TEMP_STEP_C} C, a pulse of
* -{SET_PULSE_V} V at the VBG pin sets TSD released and one of {TRIP_PULSE_V} V sets it tripped.
* Each branch is read in the last {reading_us} us of the pulse and at the end of the
* transient, when the pin is back at VBG. A transient fails the run when TSD has
* not reached the set state before the pulse ends, when TSD ends between the
* rails, when VBG or IB is not up, or when a node leaves the rails.

* Skip printing each transient's initial solution
option noinit

* Solve each operating point by source stepping from zero
{solver}

* Keep the results in the constants plot, which every analysis leaves alone
let iqmax = 0
let worstc = 0
let failed = 0
let seentripped = 0
let seenreleased = 0
let celsius = 0
let index = 0
{setup}
* Select CODE {code1}{code0}
alter vbit1 dc = {code1}
alter vbit0 dc = {code0}

while const.index lt {count}
let const.celsius = {low} + {TEMP_STEP_C}*const.index
{body}
let const.index = const.index + 1
end

* Print the figure, failed when a transient failed or one state never held
setplot const
if seentripped eq 0
echo \"iq check: TSD ended tripped at no temperature\"
let failed = failed + 1
end
if seenreleased eq 0
echo \"iq check: TSD ended released at no temperature\"
let failed = failed + 1
end
if (failed gt 0) or (rails_{RAIL_GROUP} gt 0)
echo \"iq check: $&failed checks failed and $&rails_{RAIL_GROUP} transients left the rails, so iq_max fails\"
let iqmax = {FAILED_HIGH:e}
end
echo \"iq worst: $&worstc C\"
echo \"iq_max = $&iqmax\"
.endc
.end
",
        bandgap_name = wiring::BANDGAP,
        generated = generated(&spec.path),
        circuit = wiring::circuit("Vdd vdd 0 {vdd}", monitor, guesses, bandgap),
        solver = wiring::SOLVER_OPTIONS,
        reading_us = READING_S * 1e6,
        setup = rails.setup(&[RAIL_GROUP.to_string()]),
        code1 = bit1 as u8,
        code0 = bit0 as u8,
        count = temps.len(),
    )
}

/// Which reading of a transient a point is
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Reading {
    /// In the last part of the set pulse
    Held,
    /// At the end, with the VBG pin back at VBG
    End,
}

/// One printed reading
#[derive(Clone, Debug, PartialEq)]
pub struct IqPoint {
    pub temp_c: f64,
    /// Whether the pulse set TSD tripped
    pub pulse_tripped: bool,
    pub reading: Reading,
    pub tsd_v: f64,
    /// Branch currents, in uA
    pub supply_ua: f64,
    pub monitor_ua: f64,
    pub bandgap_ua: f64,
    pub ladder_ua: f64,
    pub ib_ua: f64,
}

/// Figures of an iq run, with the lines of every check that failed
#[derive(Clone, Debug, PartialEq)]
pub struct IqFigures {
    pub iq_max_ua: f64,
    pub points: Vec<IqPoint>,
    pub checks: Vec<String>,
}

impl IqFigures {
    /// Whether the run failed a check or its figure exceeds the limit
    pub fn failed(&self, limit_ua: f64) -> bool {
        !self.checks.is_empty() || !(self.iq_max_ua <= limit_ua)
    }

    /// The point with the largest supply current
    pub fn worst(&self) -> Option<&IqPoint> {
        worst_point(&self.points)
    }
}

/// The point with the largest supply current, the first of equals
pub fn worst_point(points: &[IqPoint]) -> Option<&IqPoint> {
    let mut found: Option<&IqPoint> = None;
    for point in points {
        if found.is_none_or(|best| point.supply_ua > best.supply_ua) {
            found = Some(point);
        }
    }
    found
}

/// Read a number that follows a word and precedes a unit in a part of a point line
fn field(part: &str, word: &str, unit: &str, line: &str) -> Result<f64, String> {
    let text = part
        .trim()
        .strip_prefix(word)
        .and_then(|rest| rest.trim().strip_suffix(unit))
        .ok_or_else(|| format!("garbled iq point, expected '{word} ... {unit}': '{line}'"))?;
    let value: f64 = text.trim().parse().map_err(|_| format!("garbled iq point, {word} is not a number: '{line}'"))?;
    if !value.is_finite() {
        return Err(format!("garbled iq point, {word} is not finite: '{line}'"));
    }
    Ok(value)
}

/// Read one printed point
fn point(line: &str) -> Result<IqPoint, String> {
    let rest = line.trim().strip_prefix(POINT_HEAD).ok_or_else(|| format!("not an iq point: '{line}'"))?;
    let (head, values) = rest.split_once(": ").ok_or_else(|| format!("garbled iq point: '{line}'"))?;
    let heads: Vec<&str> = head.split(", ").collect();
    let [temp, pulse, reading] = heads.as_slice() else {
        return Err(format!("garbled iq point head: '{line}'"));
    };
    let temp_c = field(temp, "", "C", line)?;
    let pulse_tripped = match *pulse {
        "tripped pulse" => true,
        "released pulse" => false,
        _ => return Err(format!("garbled iq point, unknown pulse: '{line}'")),
    };
    let reading = match *reading {
        "held" => Reading::Held,
        "end" => Reading::End,
        _ => return Err(format!("garbled iq point, unknown reading: '{line}'")),
    };
    let parts: Vec<&str> = values.split(", ").collect();
    let [tsd, supply, monitor, bandgap, ladder, ib] = parts.as_slice() else {
        return Err(format!("garbled iq point, expected TSD and five branches: '{line}'"));
    };
    Ok(IqPoint {
        temp_c,
        pulse_tripped,
        reading,
        tsd_v: field(tsd, "TSD", "V", line)?,
        supply_ua: field(supply, "supply", "uA", line)?,
        monitor_ua: field(monitor, "monitor", "uA", line)?,
        bandgap_ua: field(bandgap, "bandgap", "uA", line)?,
        ladder_ua: field(ladder, "ladder", "uA", line)?,
        ib_ua: field(ib, "ib", "uA", line)?,
    })
}

/// Read the figure and the points that an iq run printed
///
/// A missing, repeated or garbled iq_max fails the reading. Unless the run
/// failed a check, every temperature must have its four readings, the
/// supply of each must equal the sum of the two cells, and iq_max must equal
/// the largest supply printed.
pub fn read(text: &str) -> Result<IqFigures, String> {
    let values = printed_all(text, "iq_max")?;
    if values.len() != 1 {
        return Err(format!("the run printed {} values of iq_max, expected one", values.len()));
    }
    let iq_max_ua = values[0];
    let checks: Vec<String> = text
        .lines()
        .map(str::trim)
        .filter(|line| line.starts_with("iq check:") || line.starts_with("rail check:"))
        .map(str::to_string)
        .collect();
    let points = text.lines().filter(|line| line.trim().starts_with(POINT_HEAD)).map(point).collect::<Result<Vec<_>, _>>()?;
    let figures = IqFigures { iq_max_ua, points, checks };
    if figures.iq_max_ua == FAILED_HIGH {
        if figures.checks.is_empty() {
            return Err("iq_max is failed, but the run printed no failed check".to_string());
        }
        return Ok(figures);
    }
    if !figures.checks.is_empty() {
        return Err(format!("the run printed {} failed checks, but iq_max = {} is not failed", figures.checks.len(), iq_max_ua));
    }
    check_points(&figures)?;
    Ok(figures)
}

/// Refuse a passed run whose points are missing or do not give its figure
fn check_points(figures: &IqFigures) -> Result<(), String> {
    // Find each temperature's four readings once
    for temp in temperatures() {
        for tripped in [false, true] {
            for reading in [Reading::Held, Reading::End] {
                let count = figures
                    .points
                    .iter()
                    .filter(|p| (p.temp_c - temp).abs() < 1e-6 && p.pulse_tripped == tripped && p.reading == reading)
                    .count();
                if count != 1 {
                    return Err(format!(
                        "the run printed {count} {reading:?} readings after the {} pulse at {temp} C, expected one",
                        state_name(tripped)
                    ));
                }
            }
        }
    }
    let expected = 4 * temperatures().len();
    if figures.points.len() != expected {
        return Err(format!("the run printed {} points, expected {expected}", figures.points.len()));
    }

    // Check that the cells add up to the supply
    for p in &figures.points {
        let apart = (p.supply_ua - p.monitor_ua - p.bandgap_ua).abs();
        if apart > SUM_TOLERANCE_UA + SUM_TOLERANCE * p.supply_ua.abs() {
            return Err(format!(
                "at {} C the supply draws {} uA but the monitor and the bandgap draw {} and {} uA: a current bypasses the sense sources",
                p.temp_c, p.supply_ua, p.monitor_ua, p.bandgap_ua
            ));
        }
    }

    // Check the figure against the largest point
    let worst = worst_point(&figures.points).ok_or_else(|| "the run printed no point".to_string())?;
    if (figures.iq_max_ua - worst.supply_ua).abs() > MAX_TOLERANCE * worst.supply_ua.abs() {
        return Err(format!(
            "iq_max = {} uA, but the largest supply printed is {} uA at {} C",
            figures.iq_max_ua, worst.supply_ua, worst.temp_c
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    fn deck() -> String {
        iq(&spec(), wiring::MONITOR, "", &wiring::bandgap_instance(), &wiring::port_probes())
    }

    #[test]
    fn sweep_runs_from_minus_40_to_205_in_5_c_steps() {
        let temps = temperatures();
        assert_eq!(temps.len(), 50);
        assert_eq!((temps[0], temps[49]), (-40.0, 205.0));
        assert!(deck().contains("while const.index lt 50\nlet const.celsius = -40 + 5*const.index\n"));
    }

    #[test]
    fn monitor_and_bandgap_are_wired_as_in_hyst() {
        let text = deck();
        assert!(text.starts_with("* iq: "));
        assert!(text.contains("\nXdut vddmonitor 0 vbg ib code0 code1 tsd tsd_monitor\n"));
        assert!(text.contains("\nXbandgap vddbandgap 0 vbgcore ibsink tsd_bandgap\n"));
        assert!(text.contains("\nalter vbit1 dc = 0\nalter vbit0 dc = 0\n"));
    }

    #[test]
    fn each_temperature_runs_both_pulses() {
        let text = deck();
        assert_eq!(text.matches("\ntran ").count(), 2);
        let released = text.find("alter @vset[pulse] = [ -0.5 0 ").expect("released pulse");
        let tripped = text.find("alter @vset[pulse] = [ 1.5 0 ").expect("tripped pulse");
        assert!(released < tripped);
        assert!(text[released..tripped].contains("did not reach the released state"));
        assert!(text[tripped..].contains("did not reach the tripped state"));
    }

    #[test]
    fn every_transient_is_checked_and_read_before_its_plot_is_dropped() {
        let text = deck();
        let mut pending = false;
        let mut seen = Vec::new();
        for line in text.lines() {
            if line.starts_with("tran ") {
                assert!(!pending);
                pending = true;
                seen.clear();
            }
            for mark in ["let reached", "let settled", "let biasup", "let railok = abs", "let heldsupply", "let endsupply", "let const.seentripped"] {
                if line.starts_with(mark) {
                    seen.push(mark);
                }
            }
            if line == "destroy all" {
                assert!(pending);
                assert_eq!(seen.len(), 7, "a transient misses a check or a reading: {seen:?}");
                pending = false;
            }
        }
        assert!(!pending);
    }

    #[test]
    fn readings_lie_in_the_pulse_and_at_the_end() {
        let text = deck();
        assert!(text.contains("let heldwindow = (time ge 4e-6) * (time le 5e-6)\n"), "{text}");
        assert!(text.contains("let endwindow = time ge 1.45e-5\n"));
        assert!(text.contains("let heldsupply = mean((-i(vdd))*heldwindow)/mean(heldwindow)*1e6\n"));
        assert!(text.contains("let endladder = mean((-i(vset))*endwindow)/mean(endwindow)*1e6\n"));
        assert!(text.contains(
            "echo \"iq point: $&const.celsius C, tripped pulse, end: TSD $&endtsd V, supply $&endsupply uA, monitor $&endmonitor uA, bandgap $&endbandgap uA, ladder $&endladder uA, ib $&endib uA\"\n"
        ));
    }

    #[test]
    fn figure_is_printed_once_and_guarded() {
        let text = deck();
        assert_eq!(text.matches("echo \"iq_max = $&iqmax\"").count(), 1);
        let guard = text.find("if (failed gt 0) or (rails_points gt 0)").expect("guard");
        assert!(guard < text.find("echo \"iq_max").unwrap());
    }

    /// A printed run with every point at `supply` uA except those given
    fn printed_run(supply: f64, special: &[(f64, bool, Reading, f64)]) -> String {
        let mut text = String::from("iq worst: 205 C\n");
        let mut largest: f64 = 0.0;
        for temp in temperatures() {
            for tripped in [false, true] {
                for reading in [Reading::Held, Reading::End] {
                    let value = special
                        .iter()
                        .find(|(t, s, r, _)| *t == temp && *s == tripped && *r == reading)
                        .map_or(supply, |(_, _, _, v)| *v);
                    largest = largest.max(value);
                    let when = if reading == Reading::Held { "held" } else { "end" };
                    text.push_str(&format!(
                        "iq point: {temp} C, {} pulse, {when}: TSD 5.5 V, supply {value} uA, monitor {} uA, bandgap 4 uA, ladder 0.6 uA, ib 1 uA\n",
                        state_name(tripped),
                        value - 4.0
                    ));
                }
            }
        }
        text.push_str(&format!("iq_max = {largest}\n"));
        text
    }

    #[test]
    fn reader_takes_a_whole_run() {
        let text = printed_run(12.0, &[(205.0, true, Reading::End, 20.5)]);
        let figures = read(&text).expect("figures");
        assert_eq!(figures.points.len(), 200);
        assert_eq!(figures.iq_max_ua, 20.5);
        let worst = figures.worst().unwrap();
        assert_eq!((worst.temp_c, worst.pulse_tripped, worst.reading), (205.0, true, Reading::End));
        assert!(!figures.failed(25.0));
    }

    #[test]
    fn run_just_past_the_limit_fails() {
        let inside = read(&printed_run(12.0, &[(205.0, true, Reading::End, 24.99)])).unwrap();
        assert!(!inside.failed(25.0));
        let past = read(&printed_run(12.0, &[(205.0, true, Reading::End, 25.01)])).unwrap();
        assert!(past.failed(25.0));
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let first = read(&printed_run(12.0, &[(-40.0, false, Reading::Held, 21.0), (205.0, true, Reading::End, 20.0)])).unwrap();
        assert_eq!(first.worst().unwrap().temp_c, -40.0);
        let last = read(&printed_run(12.0, &[(-40.0, false, Reading::Held, 20.0), (205.0, true, Reading::End, 21.0)])).unwrap();
        assert_eq!(last.worst().unwrap().temp_c, 205.0);
        assert_eq!((first.iq_max_ua, last.iq_max_ua), (21.0, 21.0));
    }

    #[test]
    fn reader_refuses_missing_garbled_and_repeated_output() {
        let text = printed_run(12.0, &[(205.0, true, Reading::End, 20.5)]);
        for (bad, says) in [
            (String::new(), "no value of iq_max"),
            (text.replace("iq_max = 20.5\n", ""), "no value of iq_max"),
            (text.replace("iq_max = 20.5", "iq_max = 20.5x"), "not a number"),
            (text.replace("iq_max = 20.5", "iq_max = nan"), "not finite"),
            (format!("{text}iq_max = 20.5\n"), "2 values of iq_max"),
            (text.replace("iq_max = 20.5", "iq_max = 19.5"), "largest supply printed is 20.5"),
            (text.replacen("iq point: 100 C, released pulse, held: TSD 5.5 V, supply 12 uA, monitor 8 uA, bandgap 4 uA, ladder 0.6 uA, ib 1 uA\n", "", 1), "0 Held readings after the released pulse at 100 C"),
            (text.replacen("supply 12 uA, monitor 8 uA", "supply 12 uA, monitor 9 uA", 1), "bypasses the sense sources"),
            (text.replacen("ladder 0.6 uA", "ladder 0.6", 1), "garbled iq point"),
            (text.replacen("monitor 8 uA", "monitor eight uA", 1), "monitor is not a number"),
            (text.replacen("released pulse", "lost pulse", 1), "unknown pulse"),
            (text.replacen(", ib 1 uA\n", "\n", 1), "five branches"),
        ] {
            let error = read(&bad).unwrap_err();
            assert!(error.contains(says), "{says}: {error}");
        }
    }

    #[test]
    fn failed_run_reads_as_failed() {
        let text = format!("iq check: TSD ended tripped at no temperature\n{}", printed_run(12.0, &[]).replace("iq_max = 12", "iq_max = 1e9"));
        let figures = read(&text).expect("figures");
        assert!(figures.failed(25.0));
        assert!(read(&printed_run(12.0, &[]).replace("iq_max = 12", "iq_max = 1e9")).unwrap_err().contains("no failed check"));
        let unguarded = format!("rail check: 20 C, released pulse is off the rails\n{}", printed_run(12.0, &[]));
        assert!(read(&unguarded).unwrap_err().contains("not failed"));
    }

    #[test]
    fn worst_of_no_points_is_none() {
        assert!(worst_point(&[]).is_none());
    }
}
