//! Layout test cells for sign-off

// Writes GDS, LEF and SPICE of small device groups into a scratch project,
// with a sign-off configuration for them, so that each primitive of the
// tiler meets Magic, KLayout and netgen:
//   cargo run --example layout_cases -- build/layout_cases
//   cd build/layout_cases && signoff run signoff/cases.toml --only drc,lvs,pex

use std::path::{Path, PathBuf};

use puktrip::circuit::{Cell, MosKind, ResWidth};
use puktrip::netlist::cell_spice;
use puktrip::tiler::block::{assemble, block, check};
use puktrip::tiler::geometry::Layout;
use puktrip::tiler::gds;
use puktrip::tiler::lef::{self, Direction, PortInfo, Use};
use puktrip::tiler::mos::{mos_row, Finger, GateSide, RowSpec};
use puktrip::tiler::res::{res_row, ResRowSpec};

/// One series chain of a resistor case
struct Chain {
    prefix: String,
    units: usize,
    l_nm: i64,
    ends: [String; 2],
}

impl Chain {
    fn new(prefix: &str, units: usize, l_nm: i64, a: &str, b: &str) -> Chain {
        Chain { prefix: prefix.to_string(), units, l_nm, ends: [a.to_string(), b.to_string()] }
    }
}

/// Resistor rows of one width, each holding chains of one body length
fn res_rows(name: &str, width: ResWidth, rows: &[Vec<Chain>]) -> Result<(Cell, Layout), String> {
    let mut ports: Vec<&str> = Vec::new();
    for end in rows.iter().flatten().flat_map(|c| &c.ends) {
        if !ports.contains(&end.as_str()) {
            ports.push(end);
        }
    }
    ports.push("VSS");
    let mut cell = Cell::new(name, &ports);
    for chain in rows.iter().flatten() {
        cell.add_res_chain(&chain.prefix, chain.units, width, chain.l_nm, &chain.ends[0], &chain.ends[1], "VSS");
    }

    // Draw each row from the cell's units
    let mut drawn = Vec::new();
    for row in rows {
        let l_nm = row.first().ok_or("a resistor row needs a chain")?.l_nm;
        let nets = row.iter().map(|chain| ResRowSpec::chain(&cell.resistors(&chain.prefix))).collect::<Result<_, _>>()?;
        drawn.push(res_row(&ResRowSpec { width, l_nm, chains: nets })?);
    }
    let guarded = block(&drawn, None, "VSS");
    let (layout, _) = assemble(name, &[guarded], "VSS", false, &cell.ports);
    Ok((cell, layout))
}

/// R1 of the peaking source as the tiler draws it, in rows of at most 32 units
fn r1_rows(units: usize) -> Vec<Vec<Chain>> {
    let rows = units.div_ceil(32);
    let net = |row: usize| match row {
        0 => "VDD".to_string(),
        _ if row == rows => "B".to_string(),
        _ => format!("N{row}"),
    };
    (0..rows)
        .map(|row| {
            let count = (units - row * 32).min(32);
            vec![Chain::new(&format!("R1{}", (b'a' + row as u8) as char), count, 40_000, &net(row), &net(row + 1))]
        })
        .collect()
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
    write_bytes(&gds_path, &gds::bytes(layout)?)?;
    let ports: Vec<PortInfo> = cell.ports.iter().map(|p| port_info(p)).collect();
    let lef_path = root.join("lef").join(format!("{}.lef", cell.name));
    lef::write(layout, &ports, &lef_path)?;
    let spice_path = root.join("cells").join(format!("{}.spice", cell.name));
    write_text(&spice_path, &cell_spice(cell, &[]))?;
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

/// Write a text file, making its folder
fn write_text(path: &Path, text: &str) -> Result<(), String> {
    write_bytes(path, text.as_bytes())
}

/// Write a file, creating its folder
fn write_bytes(path: &Path, bytes: &[u8]) -> Result<(), String> {
    std::fs::create_dir_all(path.parent().expect("file has a folder"))
        .map_err(|e| format!("cannot create the folder of {}: {e}", path.display()))?;
    std::fs::write(path, bytes).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// Sign-off configuration of the cases, with no specification rows
fn config(cells: &[&Cell]) -> String {
    let names: Vec<String> = cells.iter().map(|c| format!("\"{}\"", c.name)).collect();
    format!(
        "# Layout cases of the tiler\n\
         kind = \"analog\"\n\
         kit = \"sky130\"\n\
         \n\
         [library]\n\
         cells = [{}]\n\
         layout = \"build/gds/{{cell}}.gds\"\n\
         schematic = \"cells/{{cell}}.spice\"\n\
         lef = [\"lef/{{cell}}.lef\"]\n",
        names.join(", ")
    )
}

fn fail(message: String) -> ! {
    eprintln!("{message}");
    std::process::exit(1);
}

fn main() {
    let Some(root) = std::env::args().nth(1).map(PathBuf::from) else {
        eprintln!("usage: layout_cases FOLDER");
        std::process::exit(2);
    };

    // Two chains of the 0.69 um unit, one row each
    let wide = [vec![Chain::new("R1", 6, 10_000, "A", "B")], vec![Chain::new("R2", 2, 5_980, "C", "D")]];
    let resistor = res_rows("lay_res", ResWidth::W069, &wide).unwrap_or_else(|m| fail(m));

    // A long chain of the 0.35 um unit, then two short chains sharing a row,
    // the first ending at the bottom beside the one-unit chain's top end
    let narrow = [
        vec![Chain::new("R1", 6, 40_000, "A", "B")],
        vec![Chain::new("R2", 3, 5_980, "C", "D"), Chain::new("R3", 1, 5_980, "E", "F")],
    ];
    let narrow_resistor = res_rows("lay_resn", ResWidth::W035, &narrow).unwrap_or_else(|m| fail(m));

    // A full R1 of 130 units of the 0.35 um unit
    let r1 = res_rows("lay_resr1", ResWidth::W035, &r1_rows(130)).unwrap_or_else(|m| fail(m));

    let cases = [pair_row("lay_prow", MosKind::Pfet5), pair_row("lay_nrow", MosKind::Nfet5), resistor, narrow_resistor, r1];
    for (cell, layout) in &cases {
        write(&root, cell, layout).unwrap_or_else(|m| fail(m));
    }
    let cells: Vec<&Cell> = cases.iter().map(|(cell, _)| cell).collect();
    let path = root.join("signoff/cases.toml");
    write_text(&path, &config(&cells)).unwrap_or_else(|m| fail(m));
    println!("configuration written to {}", path.display());
}
