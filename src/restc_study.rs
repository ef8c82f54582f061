//! Resistor TC study of the monitor

use std::path::{Path, PathBuf};

use crate::bench::typical_vdd;
use crate::flow::Context;
use crate::hyst;
use crate::iq;
use crate::measure::{self, ModelCorner};
use crate::restc::{self, KitTc, PlainCheck, Replacement};
use crate::spec::{self, RowLimits, Spec};
use crate::wiring;

/// Specification rows of one code that the study holds, by row name and bench figure
fn code_rows(tag: &str) -> [(String, String); 2] {
    [(format!("trip_{tag}"), format!("hyst.trip_err_{tag}")), (format!("dh_{tag}"), format!("hyst.dh_{tag}"))]
}

/// Rows of the whole run
const RUN_ROWS: [(&str, &str); 2] = [("dh_codes", "hyst.dh_spread"), ("iq", "iq.iq_max")];

/// One figure of the study against its row
#[derive(Clone, Debug, PartialEq)]
pub struct RestcFigure {
    pub corner: String,
    pub vdd: f64,
    pub row: RowLimits,
    pub value: f64,
}

impl RestcFigure {
    pub fn holds(&self) -> bool {
        self.row.holds(self.value)
    }
}

/// What the study measured at one corner
#[derive(Clone, Debug, PartialEq)]
pub struct RestcCorner {
    pub name: String,
    pub kit: KitTc,
    pub replacement: Replacement,
    pub plain: Vec<PlainCheck>,
}

/// Everything the study measured
#[derive(Clone, Debug, PartialEq)]
pub struct RestcStudy {
    pub corners: Vec<RestcCorner>,
    pub figures: Vec<RestcFigure>,
}

impl RestcStudy {
    pub fn failures(&self) -> Vec<&RestcFigure> {
        self.figures.iter().filter(|f| !f.holds()).collect()
    }
}

/// Netlists of every built cell, refused plainly while the monitor or its bandgap is missing
pub fn cell_netlists(build: &Path) -> Result<Vec<(PathBuf, String)>, String> {
    let folder = build.join("cells");
    for cell in [wiring::MONITOR, wiring::BANDGAP] {
        let path = folder.join(format!("{cell}.spice"));
        if !path.is_file() {
            return Err(format!(
                "the {cell} netlist {} is missing: {cell} is not built yet, so the restc study cannot run hyst and iq",
                path.display()
            ));
        }
    }
    let mut paths: Vec<PathBuf> = std::fs::read_dir(&folder)
        .map_err(|e| format!("cannot read {}: {e}", folder.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|path| path.extension().is_some_and(|ext| ext == "spice"))
        .collect();
    paths.sort();
    paths
        .into_iter()
        .map(|path| std::fs::read_to_string(&path).map(|text| (path.clone(), text)).map_err(|e| format!("cannot read {}: {e}", path.display())))
        .collect()
}

/// Rows that the study holds, read from the specification's limits file
///
/// Each row must name the figure that the bench prints, so that a renamed
/// figure stops the study instead of going unjudged.
pub fn study_rows(spec: &Spec) -> Result<Vec<RowLimits>, String> {
    let mut wanted: Vec<(String, String)> = Vec::new();
    for code in &spec.codes_c {
        wanted.extend(code_rows(&hyst::figure_tag(*code)));
    }
    wanted.extend(RUN_ROWS.iter().map(|(name, figure)| (name.to_string(), figure.to_string())));
    wanted
        .iter()
        .map(|(name, figure)| {
            let row = spec::read_row(&spec.limits, name)?;
            if &row.figure != figure {
                return Err(format!("{}: row {name} names {}, but the study prints {figure}", spec.limits.display(), row.figure));
            }
            Ok(row)
        })
        .collect()
}

/// A bench deck with the supply, the cells and the models, every kit resistor rewritten
pub fn assemble(bench: &str, vdd: f64, cells: &str, replacement: &Replacement, models: &str) -> Result<String, String> {
    let (title, body) = bench.split_once('\n').ok_or_else(|| "the bench has no title line".to_string())?;
    let rewritten = replacement.rewrite_deck(&format!("{title}\n.param vdd={vdd}\n{cells}{body}"))?;
    let (title, body) = rewritten.split_once('\n').ok_or_else(|| "the rewritten deck has no title line".to_string())?;
    Ok(format!("{title}\n{models}{body}"))
}

/// Supplies of the hyst rows: the least, the typical and the most
pub fn supplies(spec: &Spec) -> Vec<f64> {
    let mut supplies = vec![spec.vdd_min, typical_vdd(spec), spec.vdd_max];
    supplies.dedup();
    supplies
}

/// The figures that one run gives against their rows
fn judge(bench: &str, text: &str, spec: &Spec, rows: &[RowLimits], corner: &str, vdd: f64) -> Result<Vec<RestcFigure>, String> {
    let mut values: Vec<(String, f64)> = Vec::new();
    if bench == "hyst" {
        let figures = hyst::read(text, &spec.codes_c)?;
        for code in &figures.codes {
            let tag = hyst::figure_tag(code.code_c);
            values.push((format!("hyst.trip_err_{tag}"), code.trip_err_c));
            values.push((format!("hyst.dh_{tag}"), code.dh_c));
        }
        values.push(("hyst.dh_spread".into(), figures.dh_spread_c));
    } else {
        values.push(("iq.iq_max".into(), iq::read(text)?.iq_max_ua));
    }
    Ok(values
        .into_iter()
        .filter_map(|(figure, value)| {
            let row = rows.iter().find(|r| r.figure == figure)?;
            Some(RestcFigure { corner: corner.to_string(), vdd, row: row.clone(), value })
        })
        .collect())
}

/// One bench run: an iq deck, or the hyst decks with their models and cells
struct Job {
    corner: String,
    bench: &'static str,
    vdd: f64,
    folder: PathBuf,
    deck: String,
}

/// Which runs of the study to make: every corner and supply unless narrowed
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Selection {
    pub corner: Option<String>,
    pub vdd: Option<f64>,
}

impl Selection {
    fn takes(&self, corner: &str, vdd: f64) -> bool {
        self.corner.as_deref().is_none_or(|name| name == corner) && self.vdd.is_none_or(|volts| (volts - vdd).abs() < 1e-9)
    }
}

/// Run one job: the hyst runner on its prelude, or one iq deck
fn run_job(job: &Job, decks: &hyst::HystDecks, codes_c: &[f64]) -> Result<String, String> {
    if job.bench == "hyst" {
        hyst::run(&job.folder, &job.deck, decks, codes_c).map(|run| hyst::printed(&run.figures))
    } else {
        measure::run_deck(&job.folder, &job.deck)
    }
}

/// The hyst and iq benches with every res_xhigh_po carrying the kit's declared TC
///
/// At each corner of the specification that `selection` takes, hyst runs at
/// the least, typical and most supply and iq at the most. Each figure is held to its specification
/// row. The study writes its report page, then stops with an error when a
/// row fails.
pub fn restc(context: &Context, spec_path: &Path, report: &Path, selection: &Selection) -> Result<RestcStudy, String> {
    let spec = spec::load(spec_path, &context.limits)?;
    let sized = crate::flow::load_sized(context)?;
    let netlists = cell_netlists(&context.build)?;
    let rows = study_rows(&spec)?;
    let runs = context.build.join("restc");
    let cells: String = netlists.iter().map(|(_, text)| text.as_str()).collect::<Vec<_>>().join("\n");
    for (path, text) in &netlists {
        println!("restc: {} holds {} {} instances", path.display(), restc::kit_instance_count(text), restc::KIT_RESISTOR);
    }
    let probes = wiring::port_probes();
    let guesses = wiring::guesses_for(&cells);
    let hyst_decks = crate::cells::hyst_decks_for(&spec, &sized, &cells)?;
    let iq_bench = iq::iq(&spec, wiring::MONITOR, &guesses, &wiring::bandgap_instance(), &probes);

    // Read the declared TC and check the plain resistors at each corner
    let mut corners = Vec::new();
    let mut jobs = Vec::new();
    for corner in spec.corners.iter().filter(|corner| selection.corner.as_deref().is_none_or(|name| name == corner.name)) {
        let model = ModelCorner::new(&corner.process, &corner.res);
        let folder = runs.join(&corner.name);
        println!("restc: reading the declared TC and measuring every unit at {} ({})", corner.name, model.tag());
        let (kit, replacement, plain) = restc::declared_replacement(&folder, &model, &[&cells])?;
        println!("restc: {}: tc1 = {:.4e}, tc2 = {:.4e}, tnom = {} C", corner.name, kit.tc.tc1, kit.tc.tc2, kit.tc.tnom_c);
        for check in &plain {
            println!(
                "restc: {}: plain {} is {:.1} ohm at {} C (kit {:.1}) and {:.5} of it at {} C",
                corner.name,
                check.unit.instance(),
                check.at_match_ohm,
                restc::MATCH_TEMP_C,
                check.kit_ohm,
                check.ratio(),
                restc::CHECK_TEMP_C
            );
        }

        // Assemble the corner's decks
        let models = measure::model_text(&model)?;
        for vdd in supplies(&spec).into_iter().filter(|vdd| selection.takes(&corner.name, *vdd)) {
            jobs.push(Job {
                corner: corner.name.clone(),
                bench: "hyst",
                vdd,
                folder: folder.join(format!("hyst_{vdd}")),
                deck: assemble("* prelude\n", vdd, &cells, &replacement, &models)?.split_once('\n').map(|(_, body)| body.to_string()).unwrap_or_default(),
            });
        }
        if selection.takes(&corner.name, spec.vdd_max) {
            jobs.push(Job {
                corner: corner.name.clone(),
                bench: "iq",
                vdd: spec.vdd_max,
                folder: folder.join(format!("iq_{}", spec.vdd_max)),
                deck: assemble(&iq_bench, spec.vdd_max, &cells, &replacement, &models)?,
            });
        }
        corners.push(RestcCorner { name: corner.name.clone(), kit, replacement, plain });
    }

    // Run two decks at a time
    let mut figures = Vec::new();
    for pair in jobs.chunks(2) {
        let outputs: Vec<Result<String, String>> = std::thread::scope(|scope| {
            let handles: Vec<_> = pair
                .iter()
                .map(|job| {
                    println!("restc: running {} at {}, {} V", job.bench, job.corner, job.vdd);
                    let (decks, codes) = (&hyst_decks, &spec.codes_c);
                    scope.spawn(move || run_job(job, decks, codes))
                })
                .collect();
            handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err("bench thread panicked".into()))).collect()
        });
        for (job, output) in pair.iter().zip(outputs) {
            let found = judge(job.bench, &output?, &spec, &rows, &job.corner, job.vdd).map_err(|e| format!("{}: {e}", job.folder.display()))?;
            for figure in &found {
                println!(
                    "restc: {} at {}, {} V: {} = {} ({})",
                    figure.row.name,
                    figure.corner,
                    figure.vdd,
                    figure.row.figure,
                    figure.value,
                    if figure.holds() { "holds" } else { "fails" }
                );
            }
            figures.extend(found);
        }
    }

    // Write the page, then refuse a failed row
    let study = RestcStudy { corners, figures };
    if let Some(folder) = report.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    std::fs::write(report, report_page(&study)).map_err(|e| format!("cannot write {}: {e}", report.display()))?;
    println!("restc: wrote {}", report.display());
    let failures = study.failures();
    if !failures.is_empty() {
        let list: Vec<String> = failures.iter().map(|f| format!("{} = {} at {}, {} V", f.row.figure, f.value, f.corner, f.vdd)).collect();
        return Err(format!("{} rows fail with the declared resistor TC: {}", failures.len(), list.join("; ")));
    }
    Ok(study)
}

/// Bounds of a row as a table cell
fn bounds(row: &RowLimits) -> String {
    match (row.min, row.max) {
        (Some(min), Some(max)) => format!("{min} to {max}"),
        (Some(min), None) => format!("at least {min}"),
        (None, Some(max)) => format!("at most {max}"),
        (None, None) => String::new(),
    }
}

/// The report page of the study
fn report_page(study: &RestcStudy) -> String {
    let mut page = String::from("# Resistor TC of the monitor\n\n");
    page.push_str("<!-- generated by puktrip restc (make restc); rerun it instead of editing -->\n\n");
    page.push_str(&format!(
        "This study runs the `hyst` and `iq` benches of `tsd_monitor` with `tsd_bandgap` on the schematic, with every `{}` instance of both cells replaced by a plain resistor that carries the kit's declared tc1 and tc2 at the unit's resistance at {} °C. \
Each figure is held to the limits of its specification row.\n\n",
        restc::KIT_RESISTOR,
        restc::MATCH_TEMP_C
    ));
    page.push_str("## Plain resistors\n\n| Corner | Unit | Kit | Plain | Plain at ");
    page.push_str(&format!("{} °C over {} °C | tc1 | tc2 |\n|---|---|---|---|---|---|---|\n", restc::CHECK_TEMP_C, restc::MATCH_TEMP_C));
    for corner in &study.corners {
        for check in &corner.plain {
            page.push_str(&format!(
                "| {} | `{}` | {:.2} kΩ | {:.2} kΩ | {:.5} | {:.4e} | {:.4e} |\n",
                corner.name,
                check.unit.instance(),
                check.kit_ohm / 1e3,
                check.at_match_ohm / 1e3,
                check.ratio(),
                corner.kit.tc.tc1,
                corner.kit.tc.tc2
            ));
        }
    }
    page.push_str("\n## Results\n\n| Row | Figure | Corner | VDD | Value | Limits | Verdict |\n|---|---|---|---|---|---|---|\n");
    for figure in &study.figures {
        page.push_str(&format!(
            "| {} | `{}` | {} | {} V | {} | {} | {} |\n",
            figure.row.name,
            figure.row.figure,
            figure.corner,
            figure.vdd,
            figure.value,
            bounds(&figure.row),
            if figure.holds() { "holds" } else { "fails" }
        ));
    }
    page
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;

    fn spec() -> Spec {
        spec::load(Path::new("specs/tsd.toml"), Path::new("signoff/tsd.limits.toml")).expect("specification")
    }

    #[test]
    fn rows_cover_every_code_the_spread_and_iq() {
        let rows = study_rows(&spec()).expect("rows");
        let names: Vec<&str> = rows.iter().map(|r| r.name.as_str()).collect();
        assert_eq!(names, ["trip_165", "dh_165", "trip_175", "dh_175", "trip_185", "dh_185", "dh_codes", "iq"]);
        assert_eq!(rows[6].figure, "hyst.dh_spread");
    }

    #[test]
    fn rows_of_codes_without_a_row_are_refused() {
        let mut spec = spec();
        spec.codes_c = vec![160.0, 175.0, 185.0];
        assert!(study_rows(&spec).unwrap_err().contains("'trip_160': missing"));
    }

    #[test]
    fn missing_monitor_is_refused_plainly() {
        let folder = std::env::temp_dir().join(format!("puktrip-restc-missing-{}", std::process::id()));
        std::fs::create_dir_all(folder.join("cells")).unwrap();
        std::fs::write(folder.join("cells/tsd_peak.spice"), "* tsd_peak\n").unwrap();
        let error = cell_netlists(&folder).unwrap_err();
        assert!(error.contains("the tsd_monitor netlist") && error.contains("is missing"), "{error}");
        std::fs::write(folder.join("cells/tsd_monitor.spice"), "* tsd_monitor\n").unwrap();
        assert!(cell_netlists(&folder).unwrap_err().contains("the tsd_bandgap netlist"));
        std::fs::write(folder.join("cells/tsd_bandgap.spice"), "* tsd_bandgap\n").unwrap();
        assert_eq!(cell_netlists(&folder).unwrap().len(), 3);
        std::fs::remove_dir_all(&folder).ok();
    }

    #[test]
    fn assembled_deck_has_models_after_the_rewrite() {
        let unit = restc::KitUnit { model: "sky130_fd_pr__res_xhigh_po_0p69".into(), parameters: vec![("l".into(), "40".into())] };
        let replacement =
            Replacement { tc: restc::ResistorTc { tc1: -2.47e-3, tc2: 2.7e-6, tnom_c: 25.0 }, ohms: BTreeMap::from([(unit, 1e5)]) };
        let cells = ".subckt tsd_monitor A B\nXR1 A B B sky130_fd_pr__res_xhigh_po_0p69 l=40\n.ends\n";
        let deck = assemble("* bench\nXdut a b tsd_monitor\n.end\n", 4.5, cells, &replacement, ".include \"models.spice\"\n").unwrap();
        assert!(deck.starts_with("* bench\n.include \"models.spice\"\n.model puktrip_restc r "), "{deck}");
        assert!(deck.contains("\n.param vdd=4.5\n") && deck.contains("\nRR1 A B puktrip_restc r="));
        assert_eq!(restc::kit_instance_count(&deck), 0);
    }

    #[test]
    fn supplies_are_least_typical_and_most() {
        assert_eq!(supplies(&spec()), vec![3.5, 4.5, 5.5]);
    }
}
