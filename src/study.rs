//! Own studies of the built cells

use std::path::Path;

use crate::bench;
use crate::cells::peak_cell;
use crate::flow::{load_sized, Context};
use crate::measure::{self, printed, ModelCorner};
use crate::netlist::cell_spice;
use crate::restc::{self, Replacement, ResistorTc};
use crate::spec;

/// Supplies of the I_HYST-over-temperature row, in V
pub const PEAK_RESTC_SUPPLIES: [f64; 2] = [3.5, 5.5];
/// Largest ratio of a sweep point to the sweep's middle before the run is refused
pub const SWEEP_RATIO_MAX: f64 = 2.0;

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
            let text = output?;
            let mut points = Vec::new();
            for (index, temp) in temps.iter().enumerate() {
                points.push((*temp, printed(&text, &format!("ihyst_temp_{index}"))?));
            }
            check_sweep(&points).map_err(|e| format!("{}: {e}", folder.display()))?;
            let row = PeakRestcRow {
                label: variant.label().to_string(),
                vdd: *vdd,
                ihyst_design: printed(&text, "ihyst_ua")? * 1e-6,
                points,
                ihyst_temp_pct: printed(&text, "ihyst_temp_pct")?,
            };
            println!("peak-restc: {}, {vdd} V: ihyst_temp_pct = {:.2} %", row.label, row.ihyst_temp_pct);
            rows.push(row);
        }
    }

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
    let page = report_page(&kit, &declared, &rows, spec.ib_at_c, (first, last));
    if let Some(folder) = report.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    std::fs::write(report, page).map_err(|e| format!("cannot write {}: {e}", report.display()))?;
    println!("peak-restc: wrote {}", report.display());
    Ok(rows)
}

/// The report page of the peak study
fn report_page(kit: &restc::KitTc, declared: &Replacement, rows: &[PeakRestcRow], design_c: f64, range: (f64, f64)) -> String {
    let root = std::env::var("PDK_ROOT").unwrap_or_default();
    let file = kit.file.display().to_string();
    let file = file.strip_prefix(&root).map(|f| format!("$PDK_ROOT{f}")).unwrap_or(file);
    let mut page = String::from("# Resistor TC of the peaking source\n\n");
    page.push_str("<!-- generated by puktrip peak-restc (make peak-restc); rerun it instead of editing -->\n\n");
    page.push_str(&format!(
        "The hysteresis current of `tsd_peak` follows V_T/R3 at a fixed x, so the resistor's temperature coefficient enters it directly. \
The kit's `{kit_resistor}` body is a behavioural resistor whose expression overrides its `.model` card, so ngspice keeps it flat over temperature. \
This study runs the temperature sweep of the `peak` bench ({low:.0} to {high:.0} °C) on the schematic at tt, with the kit's resistors and with plain resistors that carry the declared tc1 and tc2.\n\n",
        kit_resistor = restc::KIT_RESISTOR,
        low = range.0,
        high = range.1
    ));

    page.push_str("## Running the study\n\n");
    page.push_str(
        "Run `make peak-restc`. It sizes every cell as `make views` does, then runs `puktrip peak-restc specs/tsd.toml`, which prints the figures and rewrites this page. \
Its decks and ngspice logs stay in `build/peak_restc/`.\n\n",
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
    for (unit, ohms) in &declared.ohms {
        page.push_str(&format!("| `{}` at {} °C | {:.1} kΩ |\n", unit.instance(), restc::MATCH_TEMP_C, ohms / 1e3));
    }
    page.push_str(&format!(
        "| plain resistor at 205 °C over 27 °C | {:.3} |\n\n",
        kit.tc.factor(205.0) / kit.tc.factor(27.0)
    ));

    page.push_str("## Results\n\n");
    page.push_str(&format!(
        "`ihyst_temp_pct` is the bench's figure, the spread of I_HYST from {:.0} to {:.0} °C over its value at the sweep's middle. \
The stretch row `ihyst_temp` holds it to at most 5 %. \
The bench draws IB from a PTAT voltage across a resistor of the same kind, as the bandgap does, so one run applies the TC to that resistor too and one leaves it flat.\n\n",
        range.0, range.1
    ));
    page.push_str(&format!(
        "| Resistors | VDD | I_HYST at {:.0} °C | I_HYST at {design_c} °C | I_HYST at {:.0} °C | `ihyst_temp_pct` |\n|---|---|---|---|---|---|\n",
        range.0, range.1
    ));
    for row in rows {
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
    page.push_str(
        "\nThe plain resistors without TC check the transform, and should give the kit's figure within a few tenths of a percent, which the bodies' voltage coefficients account for.\n\n",
    );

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
