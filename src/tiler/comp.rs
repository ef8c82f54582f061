//! Layout of the comparator and the tap selector

use crate::cells::{comp_cell, tapsel_cell, CompDevice, CompSizing, OutputFile, TapselDevice, TapselSizing, COMP_PORTS, TAPSEL_PORTS};
use crate::circuit::MosKind;

use super::block::block;
use super::geometry::Layout;
use super::lef::{Direction, PortInfo, Use};
use super::views::{centroid_row_of, centroid_rows_of, finish, plain_row_of, views_of};

/// Rows that share the input pair, and the load
pub const PAIR_ROWS: usize = 2;
pub const LOAD_ROWS: usize = 4;

/// Port directions of a cell: VDD, VSS, the outputs named, the rest inputs
fn ports(names: &[&str], outputs: &[&str]) -> Vec<PortInfo> {
    names
        .iter()
        .map(|name| match *name {
            "VDD" => PortInfo::new(name, Direction::Inout, Use::Power),
            "VSS" => PortInfo::new(name, Direction::Inout, Use::Ground),
            _ if outputs.contains(name) => PortInfo::new(name, Direction::Output, Use::Signal),
            _ => PortInfo::new(name, Direction::Input, Use::Signal),
        })
        .collect()
}

/// Prefixes of comparator groups
fn prefixes(devices: &[CompDevice]) -> Vec<&'static str> {
    devices.iter().map(|d| d.prefix()).collect()
}

/// The comparator: the pair, its bias and the PMOS logic, then the load, the second stage, the hold capacitor and the NMOS logic
pub fn comp_layout(s: &CompSizing) -> Result<Layout, String> {
    use CompDevice::*;
    let cell = comp_cell(s);
    let p = MosKind::Pfet5;
    let n = MosKind::Nfet5;

    // Give each row of the pair and of the load a ring of its own
    //
    // A diffusion must lie within 15 um of a tap of the other type (Magic's
    // LU.2 and LU.3), which a block of several tall rows breaks in its middle.
    let mut blocks = Vec::new();
    for row in centroid_rows_of(&cell, &prefixes(&[M1, M2]), PAIR_ROWS, p, "VDD")? {
        blocks.push(block(&[row], Some("VDD"), "VSS"));
    }

    // Place the bias mirrors and the logic PMOS in one well
    let bias_rows = vec![
        centroid_row_of(&cell, &prefixes(&[Ma, Mt, Mp2, Mh]), p, "VDD")?,
        centroid_row_of(&cell, &prefixes(&[Mc, Mtc]), p, "VDD")?,
        plain_row_of(&cell, &prefixes(&[Mi1p, Mi2p, Ms1p, Ms2p, Mta, Mtb, Mea, Meb]), p, "VDD")?,
    ];
    blocks.push(block(&bias_rows, Some("VDD"), "VSS"));

    // Place the load common-centroid, one row to a ring
    for row in centroid_rows_of(&cell, &prefixes(&[Ml1, Ml2]), LOAD_ROWS, n, "VSS")? {
        blocks.push(block(&[row], None, "VSS"));
    }

    // Place the second stage, the capacitor and the logic NMOS
    let nmos_rows = vec![
        centroid_row_of(&cell, &prefixes(&[Mn2]), n, "VSS")?,
        centroid_row_of(&cell, &prefixes(&[Mcap]), n, "VSS")?,
        plain_row_of(&cell, &prefixes(&[Mi1n, Mi2n, Ms1n, Ms2n, Mtna, Mtnb, Mena, Menb]), n, "VSS")?,
    ];
    blocks.push(block(&nmos_rows, None, "VSS"));

    finish(&cell, blocks)
}

/// GDS and LEF of tsd_comp
pub fn comp_views(s: &CompSizing) -> Result<Vec<OutputFile>, String> {
    views_of(&comp_layout(s)?, &ports(&COMP_PORTS, &["TSD", "EN"]))
}

/// The tap selector: logic and switch rows in the NMOS block, logic in the PMOS block
pub fn tapsel_layout(s: &TapselSizing) -> Result<Layout, String> {
    use TapselDevice::*;
    let cell = tapsel_cell(s);
    let names = |devices: &[TapselDevice]| devices.iter().map(|d| d.prefix()).collect::<Vec<_>>();

    // Place the PMOS of the gates in their well
    let pmos_rows = vec![plain_row_of(&cell, &names(&[Mc0p, Mc1p, Ms2p, Ms0pa, Ms0pb, Ms1pa, Ms1pb]), MosKind::Pfet5, "VDD")?];
    let pmos = block(&pmos_rows, Some("VDD"), "VSS");

    // Place the NMOS of the gates, then the switches
    let nmos_rows = vec![
        plain_row_of(&cell, &names(&[Mc0n, Mc1n, Ms2n, Ms0na, Ms0nb, Ms1na, Ms1nb]), MosKind::Nfet5, "VSS")?,
        plain_row_of(&cell, &names(&[Mw0, Mw1, Mw2]), MosKind::Nfet5, "VSS")?,
    ];
    let nmos = block(&nmos_rows, None, "VSS");

    finish(&cell, vec![pmos, nmos])
}

/// GDS and LEF of tsd_tapsel
pub fn tapsel_views(s: &TapselSizing) -> Result<Vec<OutputFile>, String> {
    views_of(&tapsel_layout(s)?, &ports(&TAPSEL_PORTS, &["VREF"]))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::PeakSizing;
    use crate::kit::layers::Layer;
    use crate::kit::rules::HVI_ENCLOSURE;
    use crate::tiler::geometry::Rect;
    use crate::tiler::views::peak_layout;

    #[test]
    fn example_cells_lay_out_with_every_port_and_inner_net() {
        for (layout, ports) in [
            (comp_layout(&CompSizing::example()).expect("comp layout"), COMP_PORTS.to_vec()),
            (tapsel_layout(&TapselSizing::example()).expect("tapsel layout"), TAPSEL_PORTS.to_vec()),
        ] {
            let bbox = layout.bbox().expect("shapes");
            assert_eq!((bbox.x0, bbox.y0), (0, 0));
            for port in ports {
                assert!(layout.pins.iter().any(|(name, _, _)| name == port), "{}: no pin for {port}", layout.name);
            }
        }
        let comp = comp_layout(&CompSizing::example()).unwrap();
        for net in ["G", "T1", "TAIL", "D1", "O1", "O2", "H", "RDY"] {
            assert!(comp.labels.iter().any(|l| l.text == net), "no label for {net}");
        }
    }

    #[test]
    fn example_cells_mark_every_diffusion_and_tap_as_5v() {
        for layout in [
            comp_layout(&CompSizing::example()).expect("comp layout"),
            tapsel_layout(&TapselSizing::example()).expect("tapsel layout"),
            peak_layout(&PeakSizing::example()).expect("peak layout"),
        ] {
            let markers: Vec<Rect> = layout.shapes.iter().filter(|s| s.layer == Layer::Hvi).map(|s| s.rect).collect();
            for shape in layout.shapes.iter().filter(|s| matches!(s.layer, Layer::Diff | Layer::Tap)) {
                let needed = shape.rect.grow(HVI_ENCLOSURE);
                let marked = markers.iter().any(|m| m.contains(&needed));
                assert!(marked, "{}: {:?} at {:?} lies within {HVI_ENCLOSURE} nm of the HVI edge", layout.name, shape.layer, shape.rect);
            }
        }
    }

    #[test]
    fn odd_pair_counts_are_refused() {
        let odd = CompSizing { in_units: 21, ..CompSizing::example() };
        assert!(comp_layout(&odd).unwrap_err().contains("cannot share"));
    }
}
