//! Hysteresis bench

use std::path::Path;

use crate::bench::FAILED_HIGH;
use crate::measure::{printed_all, run_deck};
use crate::netlist::generated;
use crate::spec::Spec;
use crate::wiring;

pub use crate::wiring::{BANDGAP_IB_NET, BANDGAP_VBG_NET, MONITOR_WIRING};

/// Set pulse at the VBG pin of the iq and startup benches, in V: positive sets tripped, negative released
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

/// Bench source that forces the monitor's inner net EN, and that net
pub const FORCE_SOURCE: &str = "venforce";
pub const FORCE_NET: &str = "xdut.en";
/// Labelled inner nets that the bench probes
pub const VREF_NET: &str = "xdut.vref";
pub const VNTC_NET: &str = "xdut.vntc";
/// Half width of the first bracket around a predicted crossing, in C
pub const BRACKET_C: f64 = 2.5;
/// Width of the bracket at which a search stops, in C
///
/// Seven halvings take the first bracket there, and nine a bracket that
/// had to move to an end of the window, up to about 20 C wide.
pub const RESOLUTION_C: f64 = 0.04;
/// Most operating points of one search
pub const POINTS_MAX: usize = 16;
/// Comparator threshold that the first search of a deck assumes, as VNTC - VREF in mV
///
/// The sized cells switch between -0.17 and -0.24 mV at tt and 4.5 V, and
/// each search hands its own threshold on to the next.
pub const THRESHOLD_START_MV: f64 = -0.2;
/// Most points of one search at which TSD lies between LOGIC_LOW and LOGIC_HIGH of VDD
///
/// Only the last halvings come within the comparator's own transition,
/// which spans about 0.1 mV or 0.05 C on the sized cells.
pub const BETWEEN_MAX: usize = 2;
/// Least rise of VREF when EN is forced high, as a share of the sizer's tap rise
pub const EN_STEP_SHARE: f64 = 0.5;
/// Largest supply current of a point, the forcing source's left out, in A
///
/// A point inside the comparator's transition draws shoot-through current
/// in its output stages, up to 151 uA at tt and 5.5 V on the sized cells,
/// while the false points of the kit's resistor model drew 2.45 mA or more.
pub const SUPPLY_MAX_A: f64 = 1e-3;
/// Margin of a probed node beyond ground or the supply, in V
pub const RAIL_MARGIN_V: f64 = 0.1;
/// Tries of the anchor, and how far from the band's middle the second and third lie, in C
///
/// One of 40 mismatch samples at ss and 3.5 V solved its first anchor to a
/// false point with VBG at 0.24 V.
pub const ANCHOR_ATTEMPTS: usize = 3;
pub const ANCHOR_RETRY_C: f64 = 15.0;
/// Node file that the anchor writes, and the guesses that a search reads
pub const ANCHOR_FILE: &str = "anchor.ic";
/// Node files of CODE 00's first released point with EN low and first tripped
/// point with EN high, states that the closed loop holds too
pub const RELEASED_FILE: &str = "released.ic";
pub const TRIPPED_FILE: &str = "tripped.ic";
pub const GUESS_FILE: &str = "guesses.sp";

/// EN level of a search: low finds each trip, high each release
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Level {
    Low,
    High,
}

impl Level {
    /// Name of the crossing that the level finds
    pub fn crossing(self) -> &'static str {
        match self {
            Level::Low => "trip",
            Level::High => "release",
        }
    }

    fn name(self) -> &'static str {
        match self {
            Level::Low => "low",
            Level::High => "high",
        }
    }

    /// Share of VDD at which the bench holds EN
    fn share(self) -> u8 {
        match self {
            Level::Low => 0,
            Level::High => 1,
        }
    }
}

/// What the sizer predicts for a bench: the crossings, the anchor and the tap rise
#[derive(Clone, Debug, PartialEq)]
pub struct Prediction {
    /// Trip and release of each code, in C
    pub trip_c: Vec<f64>,
    pub release_c: Vec<f64>,
    /// Temperature of the anchor's solve, in C
    pub anchor_c: f64,
    /// Rise of CODE 00's tap when I_HYST flows, in V
    pub step_v: f64,
}

impl Prediction {
    /// Predicted crossing of a code at an EN level, in C
    fn crossing_c(&self, level: Level, index: usize) -> f64 {
        match level {
            Level::Low => self.trip_c[index],
            Level::High => self.release_c[index],
        }
    }
}

/// The three decks of a hyst run, each without models and cells
#[derive(Clone, Debug, PartialEq)]
pub struct HystDecks {
    pub anchor: String,
    pub trip: String,
    pub release: String,
}

/// Limits of the checks of each point
struct Checks<'a> {
    nodes: &'a [String],
    vbg_v: f64,
    ib_a: f64,
}

/// Control lines of one operating point at const.celsius and its checks
///
/// The point fails when the supply, less what the forcing source takes,
/// carries more than SUPPLY_MAX_A, when a probed node leaves the rails or
/// when the bandgap is not up. It counts a TSD between the logic levels and
/// leaves const.ended at 1 when TSD is above half the supply.
fn point(label: &str, checks: &Checks) -> String {
    let at = format!("{label} at $&const.celsius C");
    format!(
        "option temp=$&const.celsius
op
let supply = v({supply})
let tsdnow = v(tsd)
let const.margin = (v({VNTC_NET}) - v({VREF_NET}))*1e3

* Check the rails, leaving out the current that the forcing source takes
let forced = i({FORCE_SOURCE})*(i({FORCE_SOURCE}) gt 0)
let railidd = -i({supply}) - forced
let railok = abs(railidd) le {SUPPLY_MAX_A:e}
foreach railnode $railnodes
let railok = railok and (v($railnode) ge {low}) and (v($railnode) le supply+{RAIL_MARGIN_V})
end

* Check that VREF lies inside the ladder, between ground and the VBG pin
let railok = railok and (v({VREF_NET}) ge {low}) and (v({VREF_NET}) le v({pin})+{RAIL_MARGIN_V})
if railok eq 0
echo \"rail check: {at} is off the rails, supply $&railidd A\"
let const.failed = const.failed + 1
end

* Check that the bandgap is up
let vbgnow = v({vbg})
let ibnow = i({ib})
let biasup = (vbgnow ge {vbg_up}) and (ibnow ge {ib_up})
if biasup eq 0
echo \"hyst check: {at}, the bandgap is not up, VBG $&vbgnow V and IB $&ibnow A\"
let const.failed = const.failed + 1
end

* Count a TSD between the logic levels
let midrail = (tsdnow gt {LOGIC_LOW}*supply) and (tsdnow lt {LOGIC_HIGH}*supply)
let const.between = const.between + midrail
let const.ended = tsdnow ge 0.5*supply
echo \"hyst point: {at}, TSD $&tsdnow V, VNTC - VREF $&const.margin mV\"
",
        supply = wiring::SUPPLY_NET,
        low = -RAIL_MARGIN_V,
        vbg = wiring::BANDGAP_VBG_NET,
        pin = wiring::MONITOR_WIRING[2],
        ib = wiring::IB_SENSE,
        vbg_up = number(checks.vbg_v),
        ib_up = number(checks.ib_a),
    )
}

/// Control lines that search one crossing and print it
///
/// The search first checks that its bracket's hot end is tripped and its
/// cold end released. An end that is not moves the bracket to the end of
/// the window beyond it, and an end of the window that is not marks the
/// crossing as not found. It then narrows the bracket until it is
/// RESOLUTION_C wide and takes its middle. The first two points lie half
/// that width below and above where VNTC - VREF, taken as a line between
/// the bracket's ends, meets the comparator's threshold of the last search,
/// so that with the threshold right two points close the bracket; later
/// points halve it. Each point is rounded to 1 mC.
fn search(spec: &Spec, prediction: &Prediction, level: Level, index: usize, checks: &Checks) -> String {
    let (window_low, window_high) = spec.window_c();
    let code = spec.codes_c[index];
    let (bit1, bit0) = code_bits(index);
    let label = format!("CODE {}{} ({code} C) EN {}", bit1 as u8, bit0 as u8, level.name());
    let predicted = prediction.crossing_c(level, index);
    let low = (predicted - BRACKET_C).max(window_low);
    let high = (predicted + BRACKET_C).min(window_high);
    let tag = figure_tag(code);
    format!(
        "
* Find the {crossing} of {label} from {low_text} to {high_text} C
alter vbit1 dc = {bit1}
alter vbit0 dc = {bit0}
let const.low = {low_text}
let const.high = {high_text}
let const.phase = 0
let const.point = 0
let const.refined = 0
let const.found = 1
let const.between = 0
while const.point lt {POINTS_MAX}

* Take the hot end, then the cold end, then points near the crossing
if const.phase eq 0
let const.celsius = const.high
else
if const.phase eq 1
let const.celsius = const.low
else
if const.high - const.low le {RESOLUTION_C}
break
end

* Try just below, then just above, where the line between the bracket's ends
* meets the last threshold, then halve
let const.celsius = (const.low + const.high)/2
if const.refined lt 2
let estimate = const.low + (const.high - const.low)*(const.mlow - const.threshold)/(const.mlow - const.mhigh)
let probe = estimate + {half}*(2*const.refined - 1)
if (probe gt const.low + {quarter}) and (probe lt const.high - {quarter})
let const.celsius = probe
end
let const.refined = const.refined + 1
end
let const.celsius = floor(const.celsius*1000 + 0.5)/1000
end
end
{point}{keep}destroy all

* Move an end that does not bracket the {crossing}, or move the bracket's end
if const.phase eq 0
if const.ended eq 1
let const.phase = 1
let const.mhigh = const.margin
else
if const.high lt {window_high}
let const.low = const.high
let const.mlow = const.margin
let const.high = {window_high}
else
echo \"hyst check: {label} is released up to {window_high} C\"
let const.found = 0
break
end
end
else
if const.phase eq 1
if const.ended eq 0
let const.phase = 2
let const.mlow = const.margin
else
if const.low gt {window_low}
let const.high = const.low
let const.mhigh = const.margin
let const.low = {window_low}
else
echo \"hyst check: {label} is tripped down to {window_low} C\"
let const.found = 0
break
end
end
else
if const.ended eq 1
let const.high = const.celsius
let const.mhigh = const.margin
else
let const.low = const.celsius
let const.mlow = const.margin
end
end
end
let const.point = const.point + 1
end

* Fail a search that ran out of points or decided between the rails
if const.high - const.low gt {RESOLUTION_C}
echo \"hyst check: {label} leaves a bracket of $&const.low to $&const.high C after {POINTS_MAX} points\"
let const.found = 0
end
if const.between gt {BETWEEN_MAX}
echo \"hyst check: {label} has TSD between the logic levels at $&const.between points\"
let const.failed = const.failed + 1
end
let const.crossing = (const.low + const.high)/2
if const.found eq 1
let const.threshold = (const.mlow + const.mhigh)/2
end
echo \"{crossing}_c_{tag} = $&const.crossing\"
echo \"found_{crossing}_{tag} = $&const.found\"
",
        crossing = level.crossing(),
        low_text = number(low),
        high_text = number(high),
        bit1 = bit1 as u8,
        bit0 = bit0 as u8,
        point = point(&label, checks),
        half = number(RESOLUTION_C / 2.0),
        quarter = number(RESOLUTION_C / 4.0),
        keep = keep_lines(level, index),
    )
}

/// Control lines that keep CODE 00's first point in the state that the closed loop holds
///
/// With EN low that is the first released point, with EN high the first tripped one.
fn keep_lines(level: Level, index: usize) -> String {
    if index != 0 {
        return String::new();
    }
    let (file, held) = match level {
        Level::Low => (RELEASED_FILE, "const.ended eq 0"),
        Level::High => (TRIPPED_FILE, "const.ended eq 1"),
    };
    format!("if ({held}) and (const.kept eq 0)\nwrnodev {file}\nlet const.kept = 1\nend\n")
}

/// Netlist lines of every deck of the run: the circuit and the forcing source
fn circuit(monitor: &str, bandgap: &str, level: Level) -> String {
    format!(
        "{}
* EN forced by the bench, at zero or the supply
.param enlevel={}
{FORCE_SOURCE} {FORCE_NET} 0 {{vdd*enlevel}}
",
        wiring::circuit("Vdd vdd 0 {vdd}", monitor, "", bandgap),
        level.share()
    )
}

/// Control lines that start a deck: the rail nodes and the results
///
/// A vector of the constants plot must be declared here, while that plot is
/// current, because a later `let const.name` of an undeclared name leaves
/// it empty. No vector of a point may take one of these names, because an
/// unqualified `let` of such a name writes the constant.
fn start(checks: &Checks) -> String {
    format!(
        "set railnodes = ( {} )
let celsius = 0
let low = 0
let high = 0
let phase = 0
let point = 0
let found = 0
let ended = 0
let between = 0
let crossing = 0
let failed = 0
let margin = 0
let mlow = 0
let mhigh = 0
let refined = 0
let kept = 0
let attempt = 0
let threshold = {THRESHOLD_START_MV}
",
        checks.nodes.join(" ")
    )
}

/// The decks of the open-loop hyst bench
///
/// `monitor` is the subcircuit with the ports of tsd_monitor, `bandgap` the
/// lines that drive BANDGAP_VBG_NET and sink IB through BANDGAP_IB_NET,
/// `guesses` the node guesses of the anchor's solve and `peak_guesses` those
/// of the peaking source while it is on, which the release searches take in
/// place of the anchor's. `probes` are the nets that each point's rail check
/// reads.
///
/// The release searches start from the anchor's EN-low point with only the
/// peaking source guessed anew: on the sized cells at tt that costs about 20
/// iterations a point, where a fresh solve with EN high took about 1000 and
/// a dc sweep of the forcing source fell back to gmin stepping at most steps.
pub fn decks(spec: &Spec, prediction: &Prediction, monitor: &str, bandgap: &str, guesses: &str, peak_guesses: &str, probes: &[String]) -> HystDecks {
    let (window_low, _) = spec.window_c();
    let checks = Checks { nodes: probes, vbg_v: VBG_UP_SHARE * spec.vbg, ib_a: IB_UP_SHARE * spec.ib_at(window_low) };
    let anchor = number(prediction.anchor_c);
    let step = number(EN_STEP_SHARE * prediction.step_v);
    let generated = generated(&spec.path);

    // Solve EN low once from the static guesses and keep its nodes
    let anchor_deck = format!(
        "* hyst anchor: the first solve of {monitor}
* {generated}

{circuit}{guesses}
.control
* Solve CODE 00 at {anchor} C with EN low from the deck's own guesses, and
* write the point's node voltages for the searches. A fresh solve can land
* on a false point, so a point that is off the rails or finds the bandgap
* down is tried again at another temperature. The anchor fails the run when
* every try fails.
{start}alter vbit1 dc = 0
alter vbit0 dc = 0

* Try the anchor, then {retry} C below and above it, and keep the first good point
let const.attempt = 0
while const.attempt lt {ANCHOR_ATTEMPTS}
if const.attempt eq 0
let const.celsius = {anchor}
else
if const.attempt eq 1
let const.celsius = {below}
else
let const.celsius = {above}
end
end
let const.failed = 0
{point}if const.failed eq 0
let const.crossing = v({VREF_NET})
wrnodev {ANCHOR_FILE}
end
destroy all
if const.failed eq 0
break
end
let const.attempt = const.attempt + 1
end
setplot const
let tries = attempt + 1 - (attempt ge {ANCHOR_ATTEMPTS})
echo \"vref_en_low = $&crossing\"
echo \"anchor_tries = $&tries\"
echo \"anchor_failed = $&failed\"
.endc
.end
",
        circuit = circuit(monitor, bandgap, Level::Low),
        guesses = if guesses.is_empty() { String::new() } else { format!("{}\n", guesses.trim_end()) },
        start = start(&checks),
        point = point("anchor, CODE 00 EN low", &checks),
        retry = ANCHOR_RETRY_C,
        below = number(prediction.anchor_c - ANCHOR_RETRY_C),
        above = number(prediction.anchor_c + ANCHOR_RETRY_C),
    );

    // Search every code at one EN level from that level's anchor
    let search_deck = |level: Level| {
        let mut control = String::new();
        if level == Level::High {
            control.push_str(&format!(
                "
* Solve CODE 00 at the anchor with EN high, to show that forcing EN moves VREF
alter vbit1 dc = 0
alter vbit0 dc = 0
let const.celsius = {anchor}
{point}let const.crossing = v({VREF_NET})
destroy all
echo \"vref_en_high = $&const.crossing\"
echo \"en_step_min_v = {step}\"
",
                point = point("anchor, CODE 00 EN high", &checks),
            ));
        }
        for index in 0..spec.codes_c.len() {
            control.push_str(&search(spec, prediction, level, index, &checks));
        }
        format!(
            "* hyst {crossing}: open-loop {crossing} of each code of {monitor}, EN {name}
* {generated}

{circuit}
* Node guesses from the anchor{peak}
.include {GUESS_FILE}

.control
* Each point is one operating point at one temperature, solved from the
* anchor's node voltages. TSD above half the supply is tripped. A point fails
* the run when it is off the rails or the bandgap is not up.
{start}{control}
echo \"points_failed = $&const.failed\"
.endc
.end
",
            crossing = level.crossing(),
            name = level.name(),
            circuit = circuit(monitor, bandgap, level),
            start = start(&checks),
            peak = match level {
                Level::Low => String::new(),
                Level::High if peak_guesses.is_empty() => String::new(),
                Level::High => format!(", but the peaking source's own, which is on\n{}", peak_guesses.trim_end()),
            },
        )
    };
    HystDecks { anchor: anchor_deck, trip: search_deck(Level::Low), release: search_deck(Level::High) }
}

/// Whether a node is one that the searches guess
///
/// Nets that a bench source drives are left out, and so is the forced EN.
/// So are the inner nodes of each kit resistor and the nets between the
/// units of a resistor chain, which the solver finds at once from their
/// ends: on the sized cells at tt, 2402 guesses cost 2.0 s a point, the 334
/// left 0.65 s, and 71 without the nets inside transistor stacks 0.95 s.
fn guessed(node: &str) -> bool {
    let driven = [wiring::SUPPLY_NET, wiring::MONITOR_WIRING[0], wiring::BANDGAP_WIRING[0], "bit0", "bit1", "code0", "code1", "vbg", "ib", FORCE_NET];
    let net = node.trim_start_matches("v(").trim_end_matches(')').to_lowercase();
    let last = net.rsplit('.').next().unwrap_or("");
    let chain = last.rsplit_once("_n").is_some_and(|(head, index)| !head.is_empty() && !index.is_empty() && index.chars().all(|c| c.is_ascii_digit()));
    !driven.contains(&net.as_str()) && !net.split('.').any(|part| part == "x0") && !chain
}

/// Node guesses from a node file that wrnodev wrote, for the nodes that `guessed` takes
///
/// Nodes whose path starts with one of `left_out` are left out too.
pub fn guesses_from(text: &str, left_out: &[&str]) -> Result<String, String> {
    let mut lines = Vec::new();
    for line in text.lines().map(str::trim).filter(|line| !line.is_empty() && !line.starts_with('*')) {
        let rest = line.strip_prefix(".ic ").ok_or_else(|| format!("node file line is not an .ic line: '{line}'"))?;
        let (node, value) = rest.split_once('=').ok_or_else(|| format!("node file line has no value: '{line}'"))?;
        let (node, value) = (node.trim(), value.trim());
        let volts: f64 = value.parse().map_err(|_| format!("node file value is not a number: '{line}'"))?;
        if !volts.is_finite() {
            return Err(format!("node file value is not finite: '{line}'"));
        }
        let net = node.to_lowercase();
        let inside = left_out.iter().any(|prefix| net.trim_start_matches("v(").starts_with(prefix));
        if guessed(node) && !inside {
            lines.push(format!(".nodeset {node}={value}"));
        }
    }
    if lines.is_empty() {
        return Err("the node file holds no node".into());
    }
    Ok(lines.join("\n") + "\n")
}

/// Crossings of every code at both EN levels, as the searches found them
#[derive(Clone, Debug, PartialEq)]
pub struct Crossings {
    pub trip_c: Vec<Option<f64>>,
    pub release_c: Vec<Option<f64>>,
    /// Lines of every check that failed, and whether one failed the run
    pub checks: Vec<String>,
    pub failed: bool,
}

/// The figures of a run from its crossings
///
/// A crossing not found prints its figures at FAILED_HIGH, and a failed run
/// prints every figure there with ok at 0. dh_spread is the width of the
/// hottest code minus that of the coldest.
pub fn figures_from(codes_c: &[f64], crossings: &Crossings) -> HystFigures {
    let failed = |value: Option<f64>| value.filter(|_| !crossings.failed);
    let mut codes = Vec::new();
    for (index, code) in codes_c.iter().enumerate() {
        let trip = failed(crossings.trip_c.get(index).copied().flatten());
        let release = failed(crossings.release_c.get(index).copied().flatten());
        let width = trip.zip(release).map(|(trip, release)| trip - release);
        codes.push(CodeFigures {
            code_c: *code,
            trip_c: trip.unwrap_or(FAILED_HIGH),
            release_c: release.unwrap_or(FAILED_HIGH),
            trip_err_c: trip.map(|trip| trip - code).unwrap_or(FAILED_HIGH),
            dh_c: width.unwrap_or(FAILED_HIGH),
        });
    }

    // Take the spread from the hottest and the coldest code
    let hottest = extreme_index(codes_c, |a, b| a > b);
    let coldest = extreme_index(codes_c, |a, b| a < b);
    let (hot, cold) = (&codes[hottest], &codes[coldest]);
    let dh_spread_c = if hot.dh_c == FAILED_HIGH || cold.dh_c == FAILED_HIGH { FAILED_HIGH } else { hot.dh_c - cold.dh_c };

    // Pass a sample only when every code trips and holds its width in range
    let good = codes
        .iter()
        .all(|code| code.trip_err_c.abs() <= OK_TRIP_C && code.dh_c >= OK_WIDTH_C.0 && code.dh_c <= OK_WIDTH_C.1);
    let ok = if good && !crossings.failed { 1.0 } else { 0.0 };
    HystFigures { codes, dh_spread_c, ok, checks: crossings.checks.clone() }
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

/// The figure lines of a run, as sign-off reads them
pub fn printed(figures: &HystFigures) -> String {
    let mut text = String::new();
    for code in &figures.codes {
        let tag = figure_tag(code.code_c);
        text.push_str(&format!("trip_c_{tag} = {}\n", code.trip_c));
        text.push_str(&format!("release_c_{tag} = {}\n", code.release_c));
        text.push_str(&format!("trip_err_{tag} = {}\n", code.trip_err_c));
        text.push_str(&format!("dh_{tag} = {}\n", code.dh_c));
    }
    text.push_str(&format!("dh_spread = {}\nok = {}\n", figures.dh_spread_c, figures.ok));
    text
}

/// Lines of the checks that failed in a deck's output
fn failed_checks(text: &str) -> Vec<String> {
    text.lines()
        .map(str::trim)
        .filter(|line| line.starts_with("hyst check:") || line.starts_with("rail check:"))
        .map(str::to_string)
        .collect()
}

/// Read the crossings that one search deck printed
///
/// A crossing or found flag that is missing, printed twice or not a number,
/// and a found flag other than 0 or 1, fail the reading.
pub fn read_search(text: &str, codes_c: &[f64], level: Level) -> Result<(Vec<Option<f64>>, bool), String> {
    let mut found_c = Vec::new();
    for code in codes_c {
        let tag = figure_tag(*code);
        let crossing = once(text, &format!("{}_c_{tag}", level.crossing()))?;
        let found = once(text, &format!("found_{}_{tag}", level.crossing()))?;
        if found != 0.0 && found != 1.0 {
            return Err(format!("found_{}_{tag} is {found}, neither 0 nor 1", level.crossing()));
        }
        found_c.push(if found == 1.0 { Some(crossing) } else { None });
    }
    let failed = once(text, "points_failed")?;
    Ok((found_c, failed != 0.0))
}

/// A run of the bench: its figures and the output of each deck
#[derive(Clone, Debug)]
pub struct HystRun {
    pub figures: HystFigures,
    pub outputs: Vec<(&'static str, String)>,
}

/// Check that forcing EN high raised VREF by at least the least step
///
/// Returns the failed check's line, or None.
pub fn step_check(low_v: f64, high_v: f64, least_v: f64) -> Option<String> {
    let step = high_v - low_v;
    if step >= least_v {
        return None;
    }
    Some(format!(
        "hyst check: forcing EN high raises VREF of CODE 00 by {:.3} mV at the anchor, less than {:.3} mV, so the forcing source does not reach the peaking source",
        step * 1e3,
        least_v * 1e3
    ))
}

/// Run the three decks in folders of their own under `folder`
///
/// `prelude` holds the lines that load the models and the cells, and goes
/// after each deck's title. A run whose anchor fails skips the searches and
/// prints every figure as failed. A deck that ngspice cannot run, or output
/// that cannot be read, is an error.
pub fn run(folder: &Path, prelude: &str, decks: &HystDecks, codes_c: &[f64]) -> Result<HystRun, String> {
    let with_prelude = |deck: &str| -> String {
        let (title, body) = deck.split_once('\n').unwrap_or((deck, ""));
        format!("{title}\n{prelude}{body}")
    };
    let mut outputs = Vec::new();
    let none = || vec![None; codes_c.len()];

    // Solve the anchor
    let anchor_folder = folder.join("anchor");
    let text = run_deck(&anchor_folder, &with_prelude(&decks.anchor))?;
    let anchor_failed = once(&text, "anchor_failed")?;
    let vref_low = once(&text, "vref_en_low")?;
    let anchor_tries = once(&text, "anchor_tries")?;

    // Keep the checks of an anchor that failed; those of a try that a later one replaced are only noted
    let mut checks = if anchor_failed != 0.0 { failed_checks(&text) } else { Vec::new() };
    if anchor_failed == 0.0 && anchor_tries > 1.0 {
        println!("hyst run: the anchor took {anchor_tries} tries, the first {} off the rails or with the bandgap down", anchor_tries - 1.0);
    }
    outputs.push(("anchor", text));
    if anchor_failed != 0.0 {
        let crossings = Crossings { trip_c: none(), release_c: none(), checks, failed: true };
        return Ok(HystRun { figures: figures_from(codes_c, &crossings), outputs });
    }
    let node_file = anchor_folder.join(ANCHOR_FILE);
    let nodes = std::fs::read_to_string(&node_file).map_err(|e| format!("the anchor wrote no {}: {e}", node_file.display()))?;

    // Search each EN level from the anchor, the peaking source guessed anew with EN high
    //
    // Leave out the tap selector and VREF, which change with the code: with
    // their CODE 00 guesses, points of the other codes fell back to gmin
    // stepping (9 of 29 at tt, 4.5 V with EN high, none without them).
    let peak = format!("xdut.{}.", wiring::PEAK_INSTANCE);
    let tapsel = format!("xdut.{}.", wiring::TAPSEL_INSTANCE);
    let vref = format!("{VREF_NET})");
    let mut found = Vec::new();
    let mut failed = false;
    for (level, deck) in [(Level::Low, &decks.trip), (Level::High, &decks.release)] {
        let stage_folder = folder.join(level.crossing());
        let mut left_out = vec![tapsel.as_str(), vref.as_str()];
        if level == Level::High {
            left_out.push(peak.as_str());
        }
        std::fs::create_dir_all(&stage_folder).map_err(|e| format!("cannot create {}: {e}", stage_folder.display()))?;
        std::fs::write(stage_folder.join(GUESS_FILE), guesses_from(&nodes, &left_out)?).map_err(|e| format!("cannot write the guesses: {e}"))?;
        let text = run_deck(&stage_folder, &with_prelude(deck))?;
        let (crossings, stage_failed) = read_search(&text, codes_c, level).map_err(|e| format!("{}: {e}", stage_folder.display()))?;
        checks.extend(failed_checks(&text));
        failed |= stage_failed;
        if level == Level::High {
            let check = step_check(vref_low, once(&text, "vref_en_high")?, once(&text, "en_step_min_v")?);
            failed |= check.is_some();
            checks.extend(check);
        }
        found.push(crossings);
        outputs.push((level.crossing(), text));
    }
    let release_c = found.pop().unwrap_or_default();
    let trip_c = found.pop().unwrap_or_default();
    let crossings = Crossings { trip_c, release_c, checks, failed };
    Ok(HystRun { figures: figures_from(codes_c, &crossings), outputs })
}

/// Run the bench for sign-off, which names the corner's header, netlist and folder
///
/// Prints each failed check and then the figures, as sign-off reads them.
pub fn signoff_run(spec: &Spec, benches: &Path) -> Result<(), String> {
    let variable = |name: &str| std::env::var(name).map_err(|_| format!("{name} is not set; sign-off runs this command as the hyst bench"));
    let folder = std::path::PathBuf::from(variable("SIGNOFF_DIR")?);
    let full = |name: &str| -> Result<std::path::PathBuf, String> {
        let path = variable(name)?;
        std::fs::canonicalize(&path).map_err(|e| format!("{name} names {path}, which cannot be read: {e}"))
    };
    let (header, netlist) = (full("SIGNOFF_HEADER")?, full("SIGNOFF_NETLIST")?);
    let read = |name: &str| std::fs::read_to_string(benches.join(name)).map_err(|e| format!("cannot read {}: {e}; run make views", benches.join(name).display()));
    let decks = HystDecks { anchor: read("hyst_anchor.sp")?, trip: read("hyst_trip.sp")?, release: read("hyst_release.sp")? };
    let prelude = format!(".include \"{}\"\n.include \"{}\"\n", header.display(), netlist.display());
    println!(
        "hyst run: corner {}, VDD {} V, seed {}",
        std::env::var("SIGNOFF_CORNER").unwrap_or_default(),
        std::env::var("SIGNOFF_VDD").unwrap_or_default(),
        std::env::var("SIGNOFF_SEED").unwrap_or_default()
    );
    let run = run(&folder.join("hyst"), &prelude, &decks, &spec.codes_c)?;
    for check in &run.figures.checks {
        println!("hyst run: {check}");
    }
    for code in &run.figures.codes {
        println!("hyst run: {} C trips at {:.3} C and releases at {:.3} C", code.code_c, code.trip_c, code.release_c);
    }
    print!("{}", printed(&run.figures));
    Ok(())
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
    Ok(HystFigures { codes, dh_spread_c, ok, checks: failed_checks(text) })
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    fn spec() -> Spec {
        crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    fn prediction() -> Prediction {
        Prediction {
            trip_c: vec![165.2, 174.95, 184.73],
            release_c: vec![150.85, 159.98, 169.1],
            anchor_c: 167.467,
            step_v: 0.0268,
        }
    }

    fn decks() -> HystDecks {
        let probes = vec!["tsd".to_string(), "ib".to_string()];
        super::decks(&spec(), &prediction(), "tsd_monitor", "Vbandgap vbgcore 0 1.2\nIib ibsink 0 1u\n", "", ".nodeset v(xdut.xpeak.b)={vdd-0.7}", &probes)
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
    }

    #[test]
    fn every_deck_forces_en_and_wires_the_monitor() {
        let decks = decks();
        for deck in [&decks.anchor, &decks.trip, &decks.release] {
            assert!(deck.contains("\nXdut vddmonitor 0 vbg ib code0 code1 tsd tsd_monitor\n"), "{deck}");
            assert!(deck.contains("\nvenforce xdut.en 0 {vdd*enlevel}\n"), "{deck}");
            assert!(deck.contains("\nVbandgap vbgcore 0 1.2\nIib ibsink 0 1u\n"));
            assert!(!deck.contains("\ntran "), "the bench runs no transient");
        }
        assert!(decks.anchor.contains("\n.param enlevel=0\n"));
        assert!(decks.trip.contains("\n.param enlevel=0\n"));
        assert!(decks.release.contains("\n.param enlevel=1\n"));
        assert!(decks.trip.contains("\n.include guesses.sp\n") && decks.release.contains("\n.include guesses.sp\n"));
        assert!(!decks.anchor.contains(".include"));
    }

    #[test]
    fn the_anchor_solves_en_low_and_the_release_search_en_high_at_the_same_point() {
        let decks = decks();
        assert_eq!(decks.anchor.matches("\nop\n").count(), 1);
        assert!(decks.anchor.contains("let const.celsius = 1.67467e2\n"));
        assert!(decks.anchor.contains("let const.celsius = 1.52467e2\n") && decks.anchor.contains("let const.celsius = 1.82467e2\n"));
        assert!(decks.anchor.contains(&format!("while const.attempt lt {ANCHOR_ATTEMPTS}\n")));
        assert!(decks.anchor.contains("\nwrnodev anchor.ic\n"));
        assert!(decks.anchor.contains("echo \"anchor_failed = $&failed\""));
        let first = decks.release.find("let const.celsius = 1.67467e2\n").expect("anchor point with EN high");
        assert!(first < decks.release.find("let const.low").unwrap());
        assert!(decks.release.contains(&format!("echo \"en_step_min_v = {}\"", number(0.5 * 0.0268))));
        assert!(decks.release.contains("which is on\n.nodeset v(xdut.xpeak.b)={vdd-0.7}\n.include guesses.sp\n"), "{}", decks.release);
        assert!(!decks.trip.contains("xpeak"));
    }

    #[test]
    fn the_step_check_fails_just_below_its_least_step() {
        assert_eq!(step_check(0.49, 0.51, 0.02), None);
        assert!(step_check(0.49, 0.5099, 0.02).unwrap().contains("less than 20.000 mV"));
        assert!(step_check(0.51, 0.49, 0.01).is_some(), "a fall is no step");
    }

    #[test]
    fn release_guesses_leave_out_the_peaking_source() {
        let text = ".ic v(xdut.xpeak.b) = 4.5\n.ic v(xdut.vntc) = 0.49\n";
        assert_eq!(guesses_from(text, &["xdut.xpeak."]).unwrap(), ".nodeset v(xdut.vntc)=0.49\n");
        assert_eq!(guesses_from(text, &[]).unwrap(), ".nodeset v(xdut.xpeak.b)=4.5\n.nodeset v(xdut.vntc)=0.49\n");
    }

    #[test]
    fn each_search_brackets_its_predicted_crossing() {
        let decks = decks();
        let prediction = prediction();
        for (text, crossings, name) in [(&decks.trip, &prediction.trip_c, "trip"), (&decks.release, &prediction.release_c, "release")] {
            let anchor = usize::from(name == "release");
            assert_eq!(text.matches("\nop\n").count(), 3 + anchor, "one operating point in each search's loop");
            for (index, crossing) in crossings.iter().enumerate() {
                let low = number(crossing - BRACKET_C);
                let high = number(crossing + BRACKET_C);
                assert!(text.contains(&format!("let const.low = {low}\nlet const.high = {high}\n")), "{name} {index}");
                let tag = figure_tag(spec().codes_c[index]);
                assert_eq!(text.matches(&format!("echo \"{name}_c_{tag} = $&const.crossing\"")).count(), 1);
            }
            assert!(text.contains(&format!("if const.high - const.low le {RESOLUTION_C}\n")));
            assert!(text.contains(&format!("while const.point lt {POINTS_MAX}\n")));
        }
    }

    #[test]
    fn a_bracket_past_the_window_is_held_to_it() {
        let mut prediction = prediction();
        prediction.trip_c[2] = 204.0;
        prediction.release_c[0] = 131.0;
        let decks = super::decks(&spec(), &prediction, "tsd_monitor", "", "", "", &[]);
        assert!(decks.trip.contains("let const.low = 2.015e2\nlet const.high = 2.05e2\n"), "{}", decks.trip);
        assert!(decks.release.contains("let const.low = 1.3e2\nlet const.high = 1.335e2\n"));
    }

    #[test]
    fn every_point_is_checked_before_its_plot_is_dropped() {
        let decks = decks();
        for text in [&decks.anchor, &decks.trip, &decks.release] {
            let mut pending = false;
            let mut seen = Vec::new();
            for line in text.lines() {
                if line == "op" {
                    assert!(!pending, "a point runs before the last one was checked");
                    pending = true;
                    seen.clear();
                }
                for mark in ["let railidd = -i(vdd) - forced", "let biasup", "let midrail", "let const.ended"] {
                    if line.starts_with(mark) {
                        seen.push(mark);
                    }
                }
                if line == "destroy all" {
                    assert!(pending);
                    assert_eq!(seen.len(), 4, "a point misses a check: {seen:?}");
                    pending = false;
                }
            }
            assert!(!pending);
        }
    }

    #[test]
    fn the_forcing_source_is_left_out_of_the_supply_only_while_it_sinks() {
        let text = decks().trip;
        assert!(text.contains("let forced = i(venforce)*(i(venforce) gt 0)\n"));
        assert!(text.contains(&format!("let railok = abs(railidd) le {SUPPLY_MAX_A:e}\n")));
    }

    #[test]
    fn guesses_leave_out_the_driven_nets() {
        let text = "* Intermediate Transient Solution\n.ic v(vdd) = 4.5\n.ic v(xdut.vntc) = 0.49\n.ic v(xdut.en) = 0\n.ic v(xbandgap.k) = 3.2\n";
        assert_eq!(guesses_from(text, &[]).unwrap(), ".nodeset v(xdut.vntc)=0.49\n.nodeset v(xbandgap.k)=3.2\n");
    }

    #[test]
    fn guesses_leave_out_resistor_inner_nodes_and_chains() {
        assert!(!guessed("v(xdut.xladder.xrl0_3.x0.t1)"));
        assert!(!guessed("v(xdut.xladder.rl0_n12)"));
        assert!(!guessed("v(xbandgap.rsu_n25)"));
        assert!(guessed("v(xbandgap.m3_s12)"));
        assert!(guessed("v(xdut.tap0)"));
        assert!(guessed("v(xdut.xpeak.nx)"));
        assert!(guessed("v(xdut.xsensor.n)"));
        assert!(guessed("v(xdut.x0y)"));
    }

    #[test]
    fn garbled_or_empty_node_files_are_refused() {
        assert!(guesses_from("", &[]).unwrap_err().contains("no node"));
        assert!(guesses_from(".ic v(vdd) = 4.5\n", &[]).unwrap_err().contains("no node"));
        assert!(guesses_from(".ic v(a) = x\n", &[]).unwrap_err().contains("not a number"));
        assert!(guesses_from(".ic v(a) = nan\n", &[]).unwrap_err().contains("not finite"));
        assert!(guesses_from(".ic v(a)\n", &[]).unwrap_err().contains("no value"));
        assert!(guesses_from("v(a) = 1\n", &[]).unwrap_err().contains("not an .ic line"));
    }

    fn crossings(trip: [f64; 3], release: [f64; 3]) -> Crossings {
        Crossings { trip_c: trip.iter().map(|t| Some(*t)).collect(), release_c: release.iter().map(|t| Some(*t)).collect(), checks: vec![], failed: false }
    }

    const CODES: [f64; 3] = [165.0, 175.0, 185.0];

    #[test]
    fn figures_follow_the_crossings() {
        let figures = figures_from(&CODES, &crossings([165.5, 174.0, 186.0], [151.0, 159.0, 170.5]));
        assert_eq!(figures.codes[0].trip_err_c, 0.5);
        assert_eq!(figures.codes[1].trip_err_c, -1.0);
        assert_eq!(figures.codes[2].dh_c, 15.5);
        assert_eq!(figures.dh_spread_c, 15.5 - 14.5);
        assert_eq!(figures.ok, 1.0);
    }

    #[test]
    fn ok_falls_just_past_each_bound() {
        let trip = |err: f64| figures_from(&CODES, &crossings([165.0 + err, 175.0, 185.0], [150.0 + err, 160.0, 170.0])).ok;
        assert_eq!(trip(10.0), 1.0);
        assert_eq!(trip(10.01), 0.0);
        assert_eq!(trip(-10.01), 0.0);
        let width = |dh: f64| figures_from(&CODES, &crossings([165.0, 175.0, 185.0], [150.0, 175.0 - dh, 170.0])).ok;
        assert_eq!(width(20.0), 1.0);
        assert_eq!(width(20.01), 0.0);
        assert_eq!(width(10.0), 1.0);
        assert_eq!(width(9.99), 0.0);
    }

    #[test]
    fn spread_takes_the_hottest_minus_the_coldest_in_either_order() {
        let up = figures_from(&CODES, &crossings([165.0, 175.0, 185.0], [151.0, 160.0, 169.0]));
        assert_eq!(up.dh_spread_c, 16.0 - 14.0);
        let down = figures_from(&[185.0, 175.0, 165.0], &crossings([185.0, 175.0, 165.0], [169.0, 160.0, 151.0]));
        assert_eq!(down.dh_spread_c, 16.0 - 14.0);
        let narrow_hot = figures_from(&CODES, &crossings([165.0, 175.0, 185.0], [149.0, 160.0, 171.0]));
        assert_eq!(narrow_hot.dh_spread_c, 14.0 - 16.0);
    }

    #[test]
    fn a_crossing_not_found_fails_its_figures_and_ok() {
        let mut found = crossings([165.0, 175.0, 185.0], [150.0, 160.0, 170.0]);
        found.release_c[0] = None;
        let figures = figures_from(&CODES, &found);
        assert_eq!(figures.codes[0].dh_c, FAILED_HIGH);
        assert_eq!(figures.codes[0].release_c, FAILED_HIGH);
        assert_eq!(figures.codes[0].trip_err_c, 0.0);
        assert_eq!(figures.dh_spread_c, FAILED_HIGH);
        assert_eq!(figures.ok, 0.0);
        assert_eq!(figures.codes[1].dh_c, 15.0);
    }

    #[test]
    fn a_failed_run_fails_every_figure() {
        let mut found = crossings([165.0, 175.0, 185.0], [150.0, 160.0, 170.0]);
        found.failed = true;
        let figures = figures_from(&CODES, &found);
        assert!(figures.codes.iter().all(|code| code.trip_err_c == FAILED_HIGH && code.dh_c == FAILED_HIGH));
        assert_eq!((figures.dh_spread_c, figures.ok), (FAILED_HIGH, 0.0));
    }

    #[test]
    fn printed_figures_read_back() {
        let figures = figures_from(&CODES, &crossings([165.5, 174.0, 186.0], [151.0, 159.0, 170.5]));
        let back = read(&printed(&figures), &CODES).expect("figures");
        assert_eq!(back, figures);
    }

    fn search_output() -> String {
        let mut text = String::from("hyst point: CODE 00 (165 C) EN low at 167.7 C, TSD 4.5 V\n");
        for (tag, value) in [("165", 165.4), ("175", 175.1), ("185", 184.9)] {
            text.push_str(&format!("trip_c_{tag} = {value}\nfound_trip_{tag} = 1\n"));
        }
        text.push_str("points_failed = 0\n");
        text
    }

    #[test]
    fn search_output_is_read() {
        let (found, failed) = read_search(&search_output(), &CODES, Level::Low).expect("search");
        assert_eq!(found, vec![Some(165.4), Some(175.1), Some(184.9)]);
        assert!(!failed);
        let missed = search_output().replace("found_trip_175 = 1", "found_trip_175 = 0");
        assert_eq!(read_search(&missed, &CODES, Level::Low).unwrap().0[1], None);
        let failed = search_output().replace("points_failed = 0", "points_failed = 2");
        assert!(read_search(&failed, &CODES, Level::Low).unwrap().1);
    }

    #[test]
    fn missing_garbled_and_repeated_search_output_is_refused() {
        let text = search_output();
        assert!(read_search(&text.replace("trip_c_185 = 184.9\n", ""), &CODES, Level::Low).unwrap_err().contains("trip_c_185"));
        assert!(read_search(&text, &CODES, Level::High).unwrap_err().contains("release_c_165"));
        assert!(read_search(&text.replace("= 175.1", "= x"), &CODES, Level::Low).unwrap_err().contains("trip_c_175"));
        assert!(read_search(&text.replace("found_trip_165 = 1", "found_trip_165 = 0.5"), &CODES, Level::Low).unwrap_err().contains("neither 0 nor 1"));
        assert!(read_search(&format!("{text}points_failed = 0\n"), &CODES, Level::Low).unwrap_err().contains("2 values"));
        assert!(read_search(&text.replace("points_failed = 0\n", ""), &CODES, Level::Low).unwrap_err().contains("points_failed"));
        assert!(read_search("", &CODES, Level::Low).is_err());
    }

    fn printed_run() -> String {
        printed(&figures_from(&CODES, &crossings([166.0, 175.5, 184.0], [151.0, 160.5, 169.0])))
    }

    #[test]
    fn reader_refuses_missing_garbled_and_repeated_figures() {
        let text = printed_run();
        assert!(read(&text.replace("dh_175 = 15\n", ""), &CODES).unwrap_err().contains("dh_175"));
        assert!(read("", &CODES).is_err());
        assert!(read(&text.replace("trip_err_185 = -1", "trip_err_185 = nan"), &CODES).unwrap_err().contains("trip_err_185"));
        assert!(read(&text.replace("ok = 1", "ok = yes"), &CODES).unwrap_err().contains("ok"));
        assert!(read(&format!("{text}dh_165 = 15\n"), &CODES).unwrap_err().contains("2 values of dh_165"));
        assert!(read(&text.replace("ok = 1", "ok = 0.5"), &CODES).unwrap_err().contains("neither 0 nor 1"));
    }
}
