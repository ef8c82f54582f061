//! Layout test cells for sign-off

// Writes GDS, LEF and SPICE of small device groups into a scratch project,
// so that each primitive of the tiler meets Magic, KLayout and netgen:
//   cargo run --example layout_cases -- build/layout_cases

use std::path::{Path, PathBuf};

use puktrip::circuit::{Cell, MosKind, ResWidth};
use puktrip::netlist::cell_spice;
use puktrip::tiler::block::{assemble, block, check};
use puktrip::tiler::geometry::Layout;
use puktrip::tiler::gds;
use puktrip::tiler::lef::{self, Direction, PortInfo, Use};
use puktrip::tiler::mos::{mos_row, Finger, GateSide, RowSpec};
use puktrip::tiler::res::{res_row, ResRowSpec};

/// Two resistor chains of different lengths, one row each
fn res_rows(name: &str) -> Result<(Cell, Layout), String> {
    let mut cell = Cell::new(name, &["A", "B", "C", "D", "VSS"]);
    cell.add_res_chain("R1", 6, ResWidth::W069, 10_000, "A", "B", "VSS");
    cell.add_res_chain("R2", 2, ResWidth::W069, 5_980, "C", "D", "VSS");

    // Give each body length a row of its own
    let mut rows = Vec::new();
    for (prefix, l_nm) in [("R1", 10_000), ("R2", 5_980)] {
        let chain = ResRowSpec::chain(&cell.resistors(prefix))?;
        rows.push(res_row(&ResRowSpec { width: ResWidth::W069, l_nm, chains: vec![chain] })?);
    }
    let guarded = block(&rows, None, "VSS");
    let (layout, _) = assemble(name, &[guarded], "VSS", false, &cell.ports);
    Ok((cell, layout))
}

/// Two mirror outputs with their own drains, two fingers each
fn pair_row(name: &str, kind: MosKind) -> (Cell, Layout) {
    let (rail, ports) = match kind {
        MosKind::Pfet5 => ("VDD", vec!["D1", "D2", "G", "VDD", "VSS"]),
        MosKind::Nfet5 => ("VSS", vec!["D1", "D2", "G", "VSS"]),
    };
    let mut cell = Cell::new(name, &ports);
    cell.add_mos("MA", 2, kind, 5000, 1000, ["D1", "G", rail, rail]);
    cell.add_mos("MB", 2, kind, 5000, 1000, ["D2", "G", rail, rail]);

    // Share the middle source between the two devices
    let mut fingers: Vec<Finger> = RowSpec::alternate(&cell.transistors("MA"));
    fingers.extend(RowSpec::alternate(&cell.transistors("MB")));
    let spec = RowSpec { kind, w_nm: 5000, l_nm: 1000, rail: rail.to_string(), gates: GateSide::Top, fingers };
    let row = mos_row(&spec);
    let well = (kind == MosKind::Pfet5).then_some("VDD");
    let guarded = block(&[row], well, "VSS");
    let (layout, _) = assemble(name, &[guarded], "VSS", false, &cell.ports);
    (cell, layout)
}

/// LEF role of a port, from its name
fn port_info(name: &str) -> PortInfo {
    match name {
        "VDD" => PortInfo::new(name, Direction::Inout, Use::Power),
        "VSS" => PortInfo::new(name, Direction::Inout, Use::Ground),
        "G" => PortInfo::new(name, Direction::Input, Use::Signal),
        _ => PortInfo::new(name, Direction::Output, Use::Signal),
    }
}

/// Write one case's GDS, LEF and SPICE
fn write(root: &Path, cell: &Cell, layout: &Layout) -> Result<(), String> {
    check(layout)?;

    // Move the lower-left corner to the origin
    let drawn = layout.bbox().ok_or_else(|| format!("{} has no shapes", cell.name))?;
    let layout = &layout.moved(-drawn.x0, -drawn.y0);

    let gds_path = root.join("build/gds").join(format!("{}.gds", cell.name));
    gds::write(layout, &gds_path)?;
    let ports: Vec<PortInfo> = cell.ports.iter().map(|p| port_info(p)).collect();
    let lef_path = root.join("lef").join(format!("{}.lef", cell.name));
    lef::write(layout, &ports, &lef_path)?;
    let spice_path = root.join("cells").join(format!("{}.spice", cell.name));
    std::fs::create_dir_all(spice_path.parent().expect("cells folder"))
        .map_err(|e| format!("cannot create cells folder: {e}"))?;
    std::fs::write(&spice_path, cell_spice(cell, &[])).map_err(|e| format!("cannot write {}: {e}", spice_path.display()))?;
    println!(
        "{}: {} shapes, {:.2} x {:.2} um, written to {} and {}",
        cell.name,
        layout.shapes.len(),
        drawn.width() as f64 / 1000.0,
        drawn.height() as f64 / 1000.0,
        gds_path.display(),
        lef_path.display()
    );
    Ok(())
}

fn main() {
    let Some(root) = std::env::args().nth(1).map(PathBuf::from) else {
        eprintln!("usage: layout_cases FOLDER");
        std::process::exit(2);
    };
    let resistor = res_rows("lay_res").unwrap_or_else(|message| {
        eprintln!("{message}");
        std::process::exit(1);
    });
    let cases = [pair_row("lay_prow", MosKind::Pfet5), pair_row("lay_nrow", MosKind::Nfet5), resistor];
    for (cell, layout) in &cases {
        if let Err(message) = write(&root, cell, layout) {
            eprintln!("{message}");
            std::process::exit(1);
        }
    }
}
