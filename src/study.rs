//! Own studies of the built cells

use std::path::Path;

use crate::bench;
use crate::cells::peak_cell;
use crate::compare::within;
use crate::flow::{load_sized, Context};
use crate::measure::{self, printed, ModelCorner};
use crate::netlist::cell_spice;
use crate::restc::{self, Replacement, ResistorTc};
use crate::spec;

/// Supplies of the I_HYST-over-temperature row, in V
pub const PEAK_RESTC_SUPPLIES: [f64; 2] = [3.5, 5.5];
/// Largest ratio of a sweep point to the sweep's middle before the run is refused
pub const SWEEP_RATIO_MAX: f64 = 2.0;
/// Largest difference of the bench's spread from that of its printed points, in percentage points
pub const POINTS_SPREAD_POINTS: f64 = 0.01;
/// Largest relative difference of I_HYST at the bias temperature, kit against flat plain resistors
pub const TRANSFORM_IHYST_TOLERANCE: f64 = 0.01;
/// Largest difference of the spread, kit against flat plain resistors, in percentage points
pub const TRANSFORM_SPREAD_POINTS: f64 = 0.5;
/// Largest difference of the declared-TC spread from the hand estimate, in percentage points
pub const HAND_SPREAD_POINTS: f64 = 2.0;

/// Resistor models that the peak study compares
#[derive(Clone, Copy, Debug, PartialEq)]
enum Variant {
    Kit,
    PlainFlat,
    DeclaredAll,
    DeclaredCell,
}

impl Variant {
    const ALL: [Variant; 4] = [Variant::Kit, Variant::PlainFlat, Variant::DeclaredAll, Variant::DeclaredCell];

    fn tag(self) -> &'static str {
        match self {
            Variant::Kit => "kit",
            Variant::PlainFlat => "plain_flat",
            Variant::DeclaredAll => "declared_all",
            Variant::DeclaredCell => "declared_cell",
        }
    }

    fn label(self) -> &'static str {
        match self {
            Variant::Kit => "kit res_xhigh_po, flat in ngspice",
            Variant::PlainFlat => "plain resistors without TC",
            Variant::DeclaredAll => "declared TC in the cell and the bias resistor",
            Variant::DeclaredCell => "declared TC in the cell only",
        }
    }
}

/// One run of the peak bench's temperature sweep
#[derive(Clone, Debug, PartialEq)]
pub struct PeakRestcRow {
    /// Short name of the resistor model, such as declared_all
    pub tag: String,
    pub label: String,
    pub vdd: f64,
    /// I_HYST at the bias temperature, in A
    pub ihyst_design: f64,
    /// (temperature in C, I_HYST in A) of the sweep
    pub points: Vec<(f64, f64)>,
    pub ihyst_temp_pct: f64,
}

/// Refuse a sweep with a point that no working source gives
///
/// A false operating point of the 5 V models gives picoamps or milliamps, far
/// outside a factor of two of the sweep's middle.
pub fn check_sweep(points: &[(f64, f64)]) -> Result<(), String> {
    if points.len() < 3 {
        return Err(format!("the sweep has {} points, at least 3 needed", points.len()));
    }
    for (temp, value) in points {
        if !value.is_finite() || *value <= 0.0 {
            return Err(format!("I_HYST of {value:e} A at {temp} C is not a positive current"));
        }
    }

    // Compare every point with the middle
    let middle = points[points.len() / 2].1;
    for (temp, value) in points {
        let ratio = value / middle;
        if !(1.0 / SWEEP_RATIO_MAX..=SWEEP_RATIO_MAX).contains(&ratio) {
            return Err(format!(
                "I_HYST at {temp} C is {ratio:.3} times the sweep's middle (at most a factor {SWEEP_RATIO_MAX}): a false operating point"
            ));
        }
    }
    Ok(())
}

/// Refuse a bench spread that its own printed points do not give
pub fn check_points_spread(row: &PeakRestcRow) -> Result<(), String> {
    let values: Vec<f64> = row.points.iter().map(|(_, value)| *value).collect();
    let from_points = restc::spread_pct(&values)?;
    if !row.ihyst_temp_pct.is_finite() || (row.ihyst_temp_pct - from_points).abs() > POINTS_SPREAD_POINTS {
        return Err(format!(
            "{}, {} V: the bench prints ihyst_temp_pct = {:.3} % but its points give {from_points:.3} % (at most {POINTS_SPREAD_POINTS} points apart)",
            row.label, row.vdd, row.ihyst_temp_pct
        ));
    }
    Ok(())
}

/// Refuse plain resistors without TC that do not reproduce the kit's run
pub fn check_transform(kit: &PeakRestcRow, flat: &PeakRestcRow) -> Result<(), String> {
    if kit.vdd != flat.vdd {
        return Err(format!("the kit run at {} V is compared with a plain run at {} V", kit.vdd, flat.vdd));
    }
    within(
        &format!("I_HYST of the plain resistors without TC at {} V against the kit's", kit.vdd),
        flat.ihyst_design,
        kit.ihyst_design,
        TRANSFORM_IHYST_TOLERANCE,
    )?;
    let apart = flat.ihyst_temp_pct - kit.ihyst_temp_pct;
    if !apart.is_finite() || apart.abs() > TRANSFORM_SPREAD_POINTS {
        return Err(format!(
            "at {} V the plain resistors without TC give ihyst_temp_pct = {:.2} % against the kit's {:.2} % (at most {TRANSFORM_SPREAD_POINTS} points apart)",
            kit.vdd, flat.ihyst_temp_pct, kit.ihyst_temp_pct
        ));
    }
    Ok(())
}

/// Refuse a declared-TC spread that the hand estimate does not give
pub fn check_hand(row: &PeakRestcRow, hand_pct: f64) -> Result<(), String> {
    let apart = row.ihyst_temp_pct - hand_pct;
    if !apart.is_finite() || apart.abs() > HAND_SPREAD_POINTS {
        return Err(format!(
            "{}, {} V: ihyst_temp_pct = {:.2} % against {hand_pct:.2} % by hand (at most {HAND_SPREAD_POINTS} points apart)",
            row.label, row.vdd, row.ihyst_temp_pct
        ));
    }
    Ok(())
}

/// The row of a resistor model with the largest spread over the supplies
pub fn widest<'a>(rows: &'a [PeakRestcRow], tag: &str) -> Result<&'a PeakRestcRow, String> {
    let mut found: Option<&PeakRestcRow> = None;
    for row in rows.iter().filter(|r| r.tag == tag) {
        if !row.ihyst_temp_pct.is_finite() {
            return Err(format!("{}, {} V: ihyst_temp_pct is not a number", row.label, row.vdd));
        }
        if found.is_none_or(|best| row.ihyst_temp_pct > best.ihyst_temp_pct) {
            found = Some(row);
        }
    }
    found.ok_or_else(|| format!("no run of {tag}"))
}

/// Read one run of the bench from its ngspice output, or refuse it
fn read_row(variant: Variant, vdd: f64, text: &str, temps: &[f64]) -> Result<PeakRestcRow, String> {
    let mut points = Vec::new();
    for (index, temp) in temps.iter().enumerate() {
        points.push((*temp, printed(text, &format!("ihyst_temp_{index}"))?));
    }
    check_sweep(&points)?;
    let row = PeakRestcRow {
        tag: variant.tag().to_string(),
        label: variant.label().to_string(),
        vdd,
        ihyst_design: printed(text, "ihyst_ua")? * 1e-6,
        points,
        ihyst_temp_pct: printed(text, "ihyst_temp_pct")?,
    };
    check_points_spread(&row)?;
    Ok(row)
}

/// Number of points of the bench's temperature sweep, read from its deck
fn sweep_count(bench: &str) -> Result<usize, String> {
    let line = bench
        .lines()
        .find(|l| l.trim().starts_with("let ihyst_temp = vector("))
        .ok_or_else(|| "the peak bench declares no ihyst_temp vector".to_string())?;
    line.trim()
        .trim_start_matches("let ihyst_temp = vector(")
        .trim_end_matches(')')
        .parse()
        .map_err(|_| format!("unreadable sweep length: '{line}'"))
}

/// Add echoes of every sweep point before the end of the bench's control block
fn with_points(bench: &str, count: usize) -> Result<String, String> {
    let end = bench.rfind("\n.endc").ok_or_else(|| "the peak bench has no .endc".to_string())?;
    let mut echoes = String::from("\n* Print every point of the temperature sweep\nsetplot const");
    for index in 0..count {
        echoes.push_str(&format!("\nlet point = ihyst_temp[{index}]\necho \"ihyst_temp_{index} = $&point\""));
    }
    Ok(format!("{}{echoes}{}", &bench[..end], &bench[end..]))
}

/// The peak bench's temperature sweep with the kit's declared resistor TC
///
/// Runs at tt on the schematic and writes a report page.
pub fn peak_restc(context: &Context, spec_path: &Path, report: &Path) -> Result<Vec<PeakRestcRow>, String> {
    let spec = spec::load(spec_path, &context.limits)?;
    let sized = load_sized(context)?;
    let corner = ModelCorner::typical();
    let runs = context.build.join("peak_restc");
    let cell = cell_spice(&peak_cell(&sized.peak), &[]);
    let bench = bench::peak(&spec, &peak_cell(&sized.peak), sized.reference_ohm);
    let count = sweep_count(&bench)?;
    let (low, high) = bench::PEAK_TEMP_RANGE_C;
    let temps: Vec<f64> = (0..count).map(|k| low + (high - low) * k as f64 / (count - 1) as f64).collect();

    // Read the declared TC and measure every unit at the matching temperature
    println!("peak-restc: reading the declared TC of {} at {}", restc::KIT_RESISTOR, corner.tag());
    let kit = restc::kit_tc(&runs.join("kit_tc"), &corner)?;
    println!(
        "peak-restc: {} .model {}: tc1 = {} = {:.4e}, tc2 = {:.4e}, tnom = {} C",
        kit.file.display(),
        kit.declared.body_model,
        kit.declared.tc1,
        kit.tc.tc1,
        kit.tc.tc2,
        kit.tc.tnom_c
    );
    for (name, value) in &kit.parameters {
        println!("peak-restc: {name} = {value}");
    }
    let declared = Replacement::measured(&runs.join("units"), &corner, kit.tc, &[&cell, &bench])?;
    for (unit, ohms) in &declared.ohms {
        println!("peak-restc: {} is {:.1} ohm at {} C", unit.instance(), ohms, restc::MATCH_TEMP_C);
    }
    let flat = Replacement { tc: ResistorTc::flat(kit.tc.tnom_c), ohms: declared.ohms.clone() };

    // Hold every plain resistor in ngspice to its kit unit and its TC
    let mut plain = Vec::new();
    for (tag, replacement) in [("declared", &declared), ("flat", &flat)] {
        for check in replacement.measure_plain(&runs.join(format!("plain_{tag}")))? {
            println!(
                "peak-restc: plain {} with {tag} TC: {:.1} ohm at {} C (kit {:.1}), {:.5} of it at {} C in ngspice, {:.5} by hand",
                check.unit.instance(),
                check.at_match_ohm,
                restc::MATCH_TEMP_C,
                check.kit_ohm,
                check.ratio(),
                restc::CHECK_TEMP_C,
                check.expected_ratio
            );
            check.check()?;
            if tag == "declared" {
                plain.push(check);
            }
        }
    }

    // Assemble one deck per model and supply
    let (title, body) = bench.split_once('\n').ok_or_else(|| "the peak bench has no title line".to_string())?;
    let models = measure::model_text(&corner)?;
    let mut jobs = Vec::new();
    for variant in Variant::ALL {
        let (card, cell_text, body_text) = match variant {
            Variant::Kit => (String::new(), cell.clone(), body.to_string()),
            Variant::PlainFlat => (flat.tc.model_card(), flat.apply(&cell)?, flat.apply(body)?),
            Variant::DeclaredAll => (declared.tc.model_card(), declared.apply(&cell)?, declared.apply(body)?),
            Variant::DeclaredCell => (declared.tc.model_card(), declared.apply(&cell)?, body.to_string()),
        };
        let body_text = with_points(&body_text, count)?;
        for vdd in PEAK_RESTC_SUPPLIES {
            let deck = format!(
                "{title}\n.param vdd={vdd}\n.temp {}\n{models}{card}{cell_text}{body_text}",
                spec.ib_at_c
            );
            jobs.push((variant, vdd, runs.join(format!("{}_{vdd}", variant.tag())), deck));
        }
    }

    // Run two decks at a time
    let mut rows = Vec::new();
    for pair in jobs.chunks(2) {
        let outputs: Vec<Result<String, String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = pair
                .iter()
                .map(|(variant, vdd, folder, deck)| {
                    println!("peak-restc: running {} at {vdd} V", variant.label());
                    scope.spawn(move || measure::run_deck(folder, deck))
                })
                .collect();
            handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("bench thread panicked".into()))).collect()
        });
        for ((variant, vdd, folder, _), output) in pair.iter().zip(outputs) {
            let row = read_row(*variant, *vdd, &output?, &temps).map_err(|e| format!("{}: {e}", folder.display()))?;
            println!("peak-restc: {}, {vdd} V: ihyst_temp_pct = {:.2} %", row.label, row.ihyst_temp_pct);
            rows.push(row);
        }
    }

    // Check the transform and the declared-TC runs against the hand estimate
    let hand_pct = restc::tracking_spread_pct(&kit.tc, &temps)?;
    let flat_hand_pct = restc::tracking_spread_pct(&ResistorTc::flat(kit.tc.tnom_c), &temps)?;
    println!("peak-restc: by hand, V_T/R gives {hand_pct:.2} % with the declared TC and {flat_hand_pct:.2} % without");
    for vdd in PEAK_RESTC_SUPPLIES {
        let find = |variant: Variant| {
            rows.iter()
                .find(|r| r.tag == variant.tag() && r.vdd == vdd)
                .ok_or_else(|| format!("no run of {} at {vdd} V", variant.label()))
        };
        check_transform(find(Variant::Kit)?, find(Variant::PlainFlat)?)?;
        check_hand(find(Variant::DeclaredAll)?, hand_pct)?;
    }
    println!("peak-restc: plain resistors without TC reproduce the kit's run, and the declared-TC run with the bias resistor matches the hand estimate");

    // Print the table and write the page
    let (first, last) = (temps[0], temps[count - 1]);
    println!("I_HYST over temperature, tt, schematic");
    println!("  resistors                                        VDD V  {first:.0} C uA  {} C uA  {last:.0} C uA  ihyst_temp_pct", spec.ib_at_c);
    for row in &rows {
        println!(
            "  {:47}  {:5.1}  {:8.4}  {:8.4}  {:8.4}  {:6.2} %",
            row.label,
            row.vdd,
            row.points[0].1 * 1e6,
            row.ihyst_design * 1e6,
            row.points[count - 1].1 * 1e6,
            row.ihyst_temp_pct
        );
    }
    let mut widest_rows = Vec::new();
    for variant in Variant::ALL {
        let row = widest(&rows, variant.tag())?;
        println!("peak-restc: {}: ihyst_temp_pct at most {:.2} % (at {} V)", variant.label(), row.ihyst_temp_pct, row.vdd);
        widest_rows.push(row.clone());
    }
    let study = Study { kit: &kit, plain: &plain, rows: &rows, widest: &widest_rows, hand_pct, flat_hand_pct };
    let page = report_page(&study, spec.ib_at_c, (first, last));
    if let Some(folder) = report.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    std::fs::write(report, page).map_err(|e| format!("cannot write {}: {e}", report.display()))?;
    println!("peak-restc: wrote {}", report.display());
    Ok(rows)
}

/// Everything that the report page shows
struct Study<'a> {
    kit: &'a restc::KitTc,
    plain: &'a [restc::PlainCheck],
    rows: &'a [PeakRestcRow],
    /// Row of each resistor model with the largest spread
    widest: &'a [PeakRestcRow],
    /// Spread of V_T/R by hand with and without the declared TC, in %
    hand_pct: f64,
    flat_hand_pct: f64,
}

impl Study<'_> {
    fn widest(&self, variant: Variant) -> &PeakRestcRow {
        let found = self.widest.iter().find(|r| r.tag == variant.tag());
        found.expect("every resistor model has a widest row")
    }
}

/// The report page of the peak study
fn report_page(study: &Study, design_c: f64, range: (f64, f64)) -> String {
    let kit = study.kit;
    let root = std::env::var("PDK_ROOT").unwrap_or_default();
    let file = kit.file.display().to_string();
    let file = file.strip_prefix(&root).map(|f| format!("$PDK_ROOT{f}")).unwrap_or(file);
    let (low, high) = range;
    let mut page = String::from("# Resistor TC of the peaking source\n\n");
    page.push_str("<!-- generated by puktrip peak-restc (make peak-restc); rerun it instead of editing -->\n\n");
    page.push_str(&format!(
        "The hysteresis current of `tsd_peak` follows V_T/R3 at a fixed x, so the resistor's temperature coefficient enters it directly. \
The kit's `{kit_resistor}` body is a behavioural resistor whose expression overrides its `.model` card, so ngspice keeps it flat over temperature. \
This study runs the temperature sweep of the `peak` bench ({low:.0} to {high:.0} °C) on the schematic at tt, with the kit's resistors and with plain resistors that carry the declared tc1 and tc2.\n\n",
        kit_resistor = restc::KIT_RESISTOR,
    ));

    page.push_str("## Running the study\n\n");
    page.push_str(
        "Run `make peak-restc`. It sizes every cell as `make views` does, then runs `puktrip peak-restc specs/tsd.toml`, which prints the figures and rewrites this page. \
Give `--report FILE` to write the page elsewhere. \
The decks and ngspice logs stay in `build/peak_restc/`. \
The study stops with an error, and writes no page, when a check below fails.\n\n",
    );

    page.push_str("## The plain resistor\n\n");
    page.push_str(&format!(
        "The transform in `src/restc.rs` replaces every `{}` instance with a plain resistor that has the unit's resistance at {} °C and the body's declared coefficients. \
It reads tc1, tc2 and tnom from the body's `.model` card in the kit's model file, lets ngspice evaluate them at the corner, and stops if it cannot find them. \
Each unit's resistance is measured in ngspice at the corner with 1 V across it and its substrate terminal at its low end. \
The plain resistor takes the body's coefficients for the whole unit, heads included.\n\n",
        restc::KIT_RESISTOR,
        restc::MATCH_TEMP_C
    ));
    page.push_str("| Quantity | Value |\n|---|---|\n");
    page.push_str(&format!("| model file | `{file}` |\n"));
    page.push_str(&format!("| body model card | `{}` |\n", kit.declared.body_model));
    page.push_str(&format!("| tc1 | `{}` = {:.4e} /K |\n", kit.declared.tc1, kit.tc.tc1));
    page.push_str(&format!("| tc2 | {:.4e} /K² |\n", kit.tc.tc2));
    page.push_str(&format!("| tnom | {} °C |\n", kit.tc.tnom_c));
    for (name, value) in &kit.parameters {
        page.push_str(&format!("| `{name}` | {value} |\n"));
    }
    let hand_ratio = kit.tc.factor(restc::CHECK_TEMP_C) / kit.tc.factor(restc::MATCH_TEMP_C);
    page.push_str(&format!(
        "| resistance at {} °C over that at {} °C, by hand from tc1, tc2 and tnom | {hand_ratio:.5} |\n\n",
        restc::CHECK_TEMP_C,
        restc::MATCH_TEMP_C
    ));
    page.push_str(&format!(
        "Before the bench runs, every plain resistor is run alone in ngspice. \
It must equal its kit unit at {match_c} °C and follow the hand ratio at {check_c} °C, each within {tolerance} %, so that a wrong sign, unit or factor in the card stops the study.\n\n",
        match_c = restc::MATCH_TEMP_C,
        check_c = restc::CHECK_TEMP_C,
        tolerance = 100.0 * restc::PLAIN_TOLERANCE
    ));
    page.push_str(&format!(
        "| Unit | Kit at {m} °C | Plain at {m} °C | Plain at {c} °C over {m} °C |\n|---|---|---|---|\n",
        m = restc::MATCH_TEMP_C,
        c = restc::CHECK_TEMP_C
    ));
    for check in study.plain {
        page.push_str(&format!(
            "| `{}` | {:.2} kΩ | {:.2} kΩ | {:.5} |\n",
            check.unit.instance(),
            check.kit_ohm / 1e3,
            check.at_match_ohm / 1e3,
            check.ratio()
        ));
    }

    page.push_str("\n## Results\n\n");
    page.push_str(&format!(
        "`ihyst_temp_pct` is the bench's figure, the spread of I_HYST from {low:.0} to {high:.0} °C over its value at the sweep's middle. \
The stretch row `ihyst_temp` holds it to at most 5 %. \
The bench draws IB from a PTAT voltage across a resistor of the same kind, as the bandgap does, so one run applies the TC to that resistor too and one leaves it flat.\n\n",
    ));
    page.push_str(&format!(
        "| Resistors | VDD | I_HYST at {low:.0} °C | I_HYST at {design_c} °C | I_HYST at {high:.0} °C | `ihyst_temp_pct` |\n|---|---|---|---|---|---|\n",
    ));
    for row in study.rows {
        page.push_str(&format!(
            "| {} | {:.1} V | {:.4} µA | {:.4} µA | {:.4} µA | {:.2} % |\n",
            row.label,
            row.vdd,
            row.points[0].1 * 1e6,
            row.ihyst_design * 1e6,
            row.points[row.points.len() - 1].1 * 1e6,
            row.ihyst_temp_pct
        ));
    }
    let kit_row = study.widest(Variant::Kit);
    let all = study.widest(Variant::DeclaredAll);
    let cell = study.widest(Variant::DeclaredCell);
    page.push_str(&format!(
        "\nWith the declared TC in the cell and in the bias resistor, I_HYST spreads by up to {:.1} % (at {} V), against {:.1} % with the kit's resistors as ngspice models them. \
With the declared TC in the cell only, it spreads by up to {:.1} % (at {} V).\n\n",
        all.ihyst_temp_pct, all.vdd, kit_row.ihyst_temp_pct, cell.ihyst_temp_pct, cell.vdd
    ));
    page.push_str(&format!(
        "The plain resistors without TC check the transform. \
The study stops unless they give the kit's I_HYST at {design_c} °C within {:.0} % and its spread within {TRANSFORM_SPREAD_POINTS} percentage points at each supply. \
The plain resistors lack the bodies' voltage coefficients and the heads' own TC, so a small difference remains.\n\n",
        100.0 * TRANSFORM_IHYST_TOLERANCE
    ));

    page.push_str("## Hand estimate\n\n");
    page.push_str(&format!(
        "When IB comes through a resistor of the same kind, I_IN tracks 1/R3, x stays fixed, and I_HYST follows V_T/R3. \
The spread of T/R(T) over the sweep's temperatures is then {:.1} % with the declared tc1 and tc2 and {:.1} % with a flat resistor. \
The run with the TC in the cell and the bias resistor lies {:.1} points from that estimate at its widest supply, and the study stops if any supply lies more than {HAND_SPREAD_POINTS} points from it.\n\n",
        study.hand_pct,
        study.flat_hand_pct,
        (all.ihyst_temp_pct - study.hand_pct).abs()
    ));
    let sense = if cell.ihyst_temp_pct < study.hand_pct { "smaller" } else { "larger" };
    page.push_str(&format!(
        "The run with the TC in the cell only differs from the estimate by {:.1} points, and its spread is {sense}. \
There the bench's IB stays PTAT through a flat resistor while R3 falls, so x = I_R3·R3/(n·V_T) falls with temperature and I_HYST = (S3/S2)·I_R3·exp(−x) rises through exp(−x) instead of 1/R3. \
The source then also moves away from its peak. \
The bandgap's current flows through the same kind of resistor, so the run with the bias resistor is the one that describes the monitor.\n\n",
        (cell.ihyst_temp_pct - study.hand_pct).abs()
    ));

    page.push_str("## What sets the spread\n\n");
    page.push_str(
        "The spread comes from the topology, not from the resistor model alone. \
At a fixed x, I_HYST is proportional to I_R3, which is PTAT, and a falling resistance raises it further. \
`derive/peak.txt` shows that no physical R1 flattens I_HYST below the peak, and that at the peak R1 has no effect at all. \
The row is therefore out of reach for this topology until a share of R3 with a positive TC is tried.\n",
    );
    page
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep(values: &[f64]) -> Vec<(f64, f64)> {
        values.iter().enumerate().map(|(k, v)| (100.0 + 5.0 * k as f64, *v)).collect()
    }

    #[test]
    fn sweep_just_inside_passes() {
        assert!(check_sweep(&sweep(&[0.501e-6, 1e-6, 1.999e-6])).is_ok());
        assert!(check_sweep(&sweep(&[1.999e-6, 1e-6, 0.501e-6])).is_ok());
    }

    #[test]
    fn sweep_just_past_either_side_is_refused() {
        assert!(check_sweep(&sweep(&[0.499e-6, 1e-6, 1.5e-6])).unwrap_err().contains("at 100 C"));
        assert!(check_sweep(&sweep(&[1.5e-6, 1e-6, 0.499e-6])).unwrap_err().contains("at 110 C"));
        assert!(check_sweep(&sweep(&[1e-6, 1e-6, 2.001e-6])).unwrap_err().contains("false operating point"));
        assert!(check_sweep(&sweep(&[2.001e-6, 1e-6, 1e-6])).unwrap_err().contains("at 100 C"));
    }

    #[test]
    fn broken_sweeps_are_refused() {
        assert!(check_sweep(&sweep(&[1e-6, 1e-6])).is_err());
        assert!(check_sweep(&sweep(&[1e-6, f64::NAN, 1e-6])).is_err());
        assert!(check_sweep(&sweep(&[1e-6, 0.0, 1e-6])).is_err());
        assert!(check_sweep(&sweep(&[-1e-6, 1e-6, 1e-6])).is_err());
    }

    fn row(tag: &str, vdd: f64, ihyst_design: f64, pct: f64) -> PeakRestcRow {
        PeakRestcRow {
            tag: tag.to_string(),
            label: tag.to_string(),
            vdd,
            ihyst_design,
            points: sweep(&[1e-6, 1.2e-6, 1.4e-6]),
            ihyst_temp_pct: pct,
        }
    }

    #[test]
    fn bench_spread_must_match_its_points() {
        // The points 1.0, 1.2 and 1.4 give 0.4/1.2 = 33.333 %
        assert!(check_points_spread(&row("kit", 3.5, 1e-6, 33.3433)).is_ok());
        assert!(check_points_spread(&row("kit", 3.5, 1e-6, 33.3243)).is_ok());
        assert!(check_points_spread(&row("kit", 3.5, 1e-6, 33.3443)).unwrap_err().contains("its points give 33.333 %"));
        assert!(check_points_spread(&row("kit", 3.5, 1e-6, 33.3223)).is_err());
        assert!(check_points_spread(&row("kit", 3.5, 1e-6, f64::NAN)).is_err());
    }

    #[test]
    fn transform_just_inside_passes() {
        let kit = row("kit", 3.5, 1e-6, 19.0);
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 1.0099e-6, 19.49)).is_ok());
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 0.9901e-6, 18.51)).is_ok());
    }

    #[test]
    fn transform_just_past_either_side_is_refused() {
        let kit = row("kit", 3.5, 1e-6, 19.0);
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 1.0101e-6, 19.0)).unwrap_err().contains("I_HYST of the plain"));
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 0.9899e-6, 19.0)).unwrap_err().contains("I_HYST of the plain"));
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 1e-6, 19.51)).unwrap_err().contains("0.5 points apart"));
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 1e-6, 18.49)).unwrap_err().contains("0.5 points apart"));
    }

    #[test]
    fn transform_refuses_mixed_supplies_and_no_value() {
        let kit = row("kit", 3.5, 1e-6, 19.0);
        assert!(check_transform(&kit, &row("plain_flat", 5.5, 1e-6, 19.0)).unwrap_err().contains("5.5 V"));
        assert!(check_transform(&kit, &row("plain_flat", 3.5, 1e-6, f64::NAN)).is_err());
        assert!(check_transform(&kit, &row("plain_flat", 3.5, f64::NAN, 19.0)).is_err());
    }

    #[test]
    fn hand_estimate_edges() {
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, 40.99), 39.0).is_ok());
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, 37.01), 39.0).is_ok());
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, 41.01), 39.0).unwrap_err().contains("39.00 % by hand"));
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, 36.99), 39.0).unwrap_err().contains("39.00 % by hand"));
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, 19.5), 39.0).is_err());
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, f64::NAN), 39.0).is_err());
        assert!(check_hand(&row("declared_all", 3.5, 1e-6, 39.0), f64::NAN).is_err());
    }

    #[test]
    fn widest_supply_is_picked_in_either_order() {
        let rows = [row("declared_all", 3.5, 1e-6, 39.4), row("declared_all", 5.5, 1e-6, 38.9), row("kit", 3.5, 1e-6, 50.0)];
        assert_eq!(widest(&rows, "declared_all").unwrap().vdd, 3.5);
        let rows = [row("kit", 3.5, 1e-6, 50.0), row("declared_all", 5.5, 1e-6, 38.9), row("declared_all", 3.5, 1e-6, 39.4)];
        assert_eq!(widest(&rows, "declared_all").unwrap().vdd, 3.5);
        let rows = [row("declared_all", 3.5, 1e-6, 38.9), row("declared_all", 5.5, 1e-6, 39.4)];
        assert_eq!(widest(&rows, "declared_all").unwrap().vdd, 5.5);
    }

    #[test]
    fn widest_refuses_missing_or_broken_rows() {
        let rows = [row("kit", 3.5, 1e-6, 19.0)];
        assert!(widest(&rows, "declared_all").unwrap_err().contains("no run of declared_all"));
        let rows = [row("declared_all", 3.5, 1e-6, 39.0), row("declared_all", 5.5, 1e-6, f64::NAN)];
        assert!(widest(&rows, "declared_all").unwrap_err().contains("not a number"));
    }

    const GOOD_OUTPUT: &str = "ihyst_ua = 1.25\nihyst_temp_0 = 1.0e-6\nihyst_temp_1 = 1.2e-6\nihyst_temp_2 = 1.4e-6\nihyst_temp_pct = 33.3333\n";
    const TEMPS: [f64; 3] = [100.0, 140.0, 180.0];

    #[test]
    fn bench_output_is_read() {
        let row = read_row(Variant::DeclaredAll, 3.5, GOOD_OUTPUT, &TEMPS).expect("row");
        assert_eq!(row.tag, "declared_all");
        assert!((row.ihyst_design - 1.25e-6).abs() < 1e-15);
        assert_eq!(row.points[2], (180.0, 1.4e-6));
    }

    #[test]
    fn missing_or_garbled_bench_output_is_refused() {
        for (bad, says) in [
            (GOOD_OUTPUT.replace("ihyst_ua = 1.25\n", ""), "no value of ihyst_ua"),
            (GOOD_OUTPUT.replace("ihyst_temp_1 = 1.2e-6\n", ""), "no value of ihyst_temp_1"),
            (GOOD_OUTPUT.replace("ihyst_temp_pct = 33.3333\n", ""), "no value of ihyst_temp_pct"),
            (GOOD_OUTPUT.replace("1.2e-6", "1.2e-6x"), "not a number"),
            (GOOD_OUTPUT.replace("1.2e-6", "nan"), "not finite"),
            (GOOD_OUTPUT.replace("= 1.25", "= 1..25"), "not a number"),
            (GOOD_OUTPUT.replace("1.2e-6", "-4.4e-11"), "not a positive current"),
            (GOOD_OUTPUT.replace("1.2e-6", "2.9e-6"), "false operating point"),
            (GOOD_OUTPUT.replace("33.3333", "19.5"), "its points give"),
            ("Error: no such vector ihyst_temp\n".to_string(), "no value of ihyst_temp_0"),
            (String::new(), "no value"),
        ] {
            let error = read_row(Variant::Kit, 3.5, &bad, &TEMPS).unwrap_err();
            assert!(error.contains(says), "{says}: {error}");
        }
    }

    #[test]
    fn bench_points_are_printed() {
        let deck = "* t\n.control\nlet ihyst_temp = vector(3)\necho \"ihyst_temp_pct = 1\"\n.endc\n.end\n";
        assert_eq!(sweep_count(deck).unwrap(), 3);
        let text = with_points(deck, 3).unwrap();
        assert!(text.contains("echo \"ihyst_temp_2 = $&point\"\n.endc\n.end\n"));
        assert!(sweep_count("* t\n.control\n.endc\n").is_err());
        assert!(sweep_count("let ihyst_temp = vector(x)\n").is_err());
        assert!(with_points("* t\n.end\n", 3).is_err());
    }
}
