//! Tap selector testbench

use crate::bench::{probes, Rails, FAILED_HIGH};
use crate::circuit::Cell;
use crate::netlist::generated;
use crate::spec::Spec;

/// Bench nets on the ports of tsd_tapsel, in port order
pub const TAPSEL_WIRING: [&str; 8] = ["vdd", "0", "code0", "code1", "tap0", "tap1", "tap2", "vref"];
/// Codes in order as (CODE1, CODE0), and the tap of the reference ladder that each selects
pub const CODES: [(bool, bool, &str); 4] = [(false, false, "ref0"), (false, true, "ref1"), (true, false, "ref2"), (true, true, "ref2")];

/// The tapsel bench: VREF against the selected tap at every code
///
/// The selector loads one tsd_ladder, and a second, unloaded tsd_ladder
/// gives the tap voltages that VREF must equal, so that the figure counts
/// the switches' leakage through the taps' own resistance.
pub fn tapsel(spec: &Spec, cell: &Cell) -> String {
    let rails = Rails { source: "vdd".into(), supply: "vdd".into(), nodes: probes(cell, "xdut", &TAPSEL_WIRING, "vdd") };
    let groups: Vec<String> = (0..CODES.len()).map(|index| format!("code{index}")).collect();
    let mut control = String::from("op\nlet const.supply = v(vdd)\nsetplot const\n");
    for (index, (code1, code0, reference)) in CODES.iter().enumerate() {
        let level = |bit: bool| if bit { "$&const.supply" } else { "0" };
        control.push_str(&format!(
            "\n* Select CODE {}{}\nalter vc1 dc = {}\nalter vc0 dc = {}\nop\nlet const.error_{index} = (v(vref)-v({reference}))*1000\n",
            *code1 as u8,
            *code0 as u8,
            level(*code1),
            level(*code0)
        ));
        control.push_str(&rails.check(&format!("code{index}"), &format!("CODE {}{}", *code1 as u8, *code0 as u8)));
        control.push_str(&Rails::figure("tap_err_mv", &format!("error_{index}"), &format!("code{index}"), FAILED_HIGH));
    }
    format!(
        "* tapsel: VREF of tsd_tapsel against the selected tap of tsd_ladder at every code
* {generated}

Vdd vdd 0 {{vdd}}
Vvbg vbg 0 {vbg}
Vc0 code0 0 0
Vc1 code1 0 0

* Ladder loaded by the selector, and the same ladder unloaded
Xladder vbg 0 hyst tap0 tap1 tap2 tsd_ladder
Xreference vbg 0 hystref ref0 ref1 ref2 tsd_ladder
Xdut {wiring} {name}

.control
* Keep the results in the constants plot, which every analysis leaves alone
let supply = 0
{declare}
* Count the points off the rails; a code with such a point prints {FAILED_HIGH:e}.
{setup}
{control}.endc
.end
",
        generated = generated(&spec.path),
        vbg = spec.vbg,
        wiring = TAPSEL_WIRING.join(" "),
        name = cell.name,
        declare = (0..CODES.len()).map(|index| format!("let error_{index} = 0\n")).collect::<String>(),
        setup = rails.setup(&groups),
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{tapsel_cell, TapselSizing};
    use std::path::Path;

    #[test]
    fn every_code_is_solved_checked_and_printed() {
        let spec = crate::spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification");
        let text = tapsel(&spec, &tapsel_cell(&TapselSizing::example()));
        assert_eq!(text.matches("echo \"tap_err_mv = $&").count(), 4);
        assert_eq!(text.lines().filter(|line| *line == "op").count(), 5);
        assert_eq!(text.matches("let railidd").count(), 4);
        assert!(text.contains("alter vc1 dc = $&const.supply\nalter vc0 dc = 0\nop\nlet const.error_2 = (v(vref)-v(ref2))*1000"));
        assert!(text.contains("\nXladder vbg 0 hyst tap0 tap1 tap2 tsd_ladder\n"));
    }
}
