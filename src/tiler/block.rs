//! Guarded blocks of rows

use crate::kit::layers::Layer;
use crate::kit::rules::*;

use super::geometry::{Layout, Rect};
use super::mos::MosRow;
use super::ring::{inner_edge, ring, TapKind};
use super::route::{band_height, conflicts, route, trunk_width, Band, Routing, Terminal};

/// Rows inside their rings, with one routing band per row
#[derive(Clone, Debug)]
pub struct Block {
    pub layout: Layout,
    pub bands: Vec<Band>,
    /// Everything drawn and every band
    pub extent: Rect,
}

impl Block {
    /// Move the block and its bands
    pub fn shifted(&self, dx: i64, dy: i64) -> Block {
        let mut layout = Layout::new(&self.layout.name);
        layout.place(&self.layout, dx, dy);
        let bands = self
            .bands
            .iter()
            .map(|band| Band {
                y0: band.y0 + dy,
                y1: band.y1 + dy,
                terminals: band
                    .terminals
                    .iter()
                    .map(|t| Terminal { net: t.net.clone(), pad: t.pad.shift(dx, dy) })
                    .collect(),
            })
            .collect();
        Block { layout, bands, extent: self.extent.shift(dx, dy) }
    }
}

/// Vertical gap between the bands of neighbouring rows
///
/// It keeps the implant spacing, the widest same-layer rule between rows,
/// and the HVNTM spacing of two NMOS rows, whose HVNTM lies inside the band
/// by the gate contact's reach beyond it.
pub fn row_gap() -> i64 {
    let contact_reach = POLY_CONTACT_DIFF_SPACING + LICON_SIZE + LICON_POLY_END_ENCLOSURE;
    IMPLANT_SPACING.max(HVNTM_SPACING - (contact_reach - HVNTM_ENCLOSURE))
}

/// Vertical gap between the bands of two rows, wider between two resistor
/// rows, whose URPM is their outermost shape
fn gap_between(upper: &MosRow, lower: &MosRow) -> i64 {
    let resistors = [upper, lower].iter().all(|row| row.layout.bbox_of(Layer::Urpm).is_some());
    if resistors {
        row_gap().max(URPM_SPACING)
    } else {
        row_gap()
    }
}

/// Round a length down to the grid
fn on_grid(length: i64) -> i64 {
    length.div_euclid(GRID) * GRID
}

/// The terminal at the left side of a ring, where a via stack can land
fn ring_terminal(sides: &[Rect; 4], net: &str) -> Terminal {
    Terminal { net: net.to_string(), pad: sides[3] }
}

/// Stack rows from the top, centred on x = 0, inside an n+ ring on `well`
/// when it is given and a p+ ring on `ground`
pub fn block(rows: &[MosRow], well: Option<&str>, ground: &str) -> Block {
    let mut layout = Layout::new("block");
    let mut bands = Vec::new();
    let mut top = 0;

    // Place each row at the top of its band
    for (index, row) in rows.iter().enumerate() {
        let bbox = row.layout.bbox().expect("row has shapes");
        let dx = -on_grid((bbox.x0 + bbox.x1) / 2);
        let dy = top - bbox.y1;
        layout.place(&row.layout, dx, dy);
        let terminals: Vec<Terminal> =
            row.pads.iter().map(|p| Terminal { net: p.net.clone(), pad: p.rect.shift(dx, dy) }).collect();
        let mut band = Band { y0: 0, y1: top, terminals };
        let ring_nets = if index == 0 { 1 + well.is_some() as usize } else { 0 };
        let height = bbox.height().max(band_height(band.nets().len() + ring_nets));
        band.y0 = top - height;
        top = band.y0 - rows.get(index + 1).map_or(0, |next| gap_between(row, next));
        bands.push(band);
    }

    // Ring the rows, first in the well when there is one
    if let Some(net) = well {
        let well_ring = ring(TapKind::N, inner_edge(TapKind::N, &layout), net);
        layout.place(&well_ring.layout, 0, 0);
        bands[0].terminals.push(ring_terminal(&well_ring.sides, net));
    }
    let guard = ring(TapKind::P, inner_edge(TapKind::P, &layout), ground);
    layout.place(&guard.layout, 0, 0);
    bands[0].terminals.push(ring_terminal(&guard.sides, ground));

    let drawn = layout.bbox().expect("block has shapes");
    let extent = bands.iter().fold(drawn, |e, b| e.union(&Rect::new(drawn.x0, b.y0, drawn.x1, b.y1)));
    Block { layout, bands, extent }
}

/// Gap between the p+ rings of neighbouring blocks
///
/// The implants around the two taps keep their spacing.
pub fn block_gap() -> i64 {
    IMPLANT_SPACING
}

/// Stack blocks from the top, centred on x = 0, ring them all in a p+ ring
/// on `ground` when `outer` is set, route every net and pin the ports
pub fn assemble(name: &str, blocks: &[Block], ground: &str, outer: bool, ports: &[String]) -> (Layout, Routing) {
    let mut layout = Layout::new(name);
    let mut bands: Vec<Band> = Vec::new();
    let mut top = 0;

    // Place the blocks
    for block in blocks {
        let dx = -on_grid((block.extent.x0 + block.extent.x1) / 2);
        let placed = block.shifted(dx, top - block.extent.y1);
        layout.place(&placed.layout, 0, 0);
        bands.extend(placed.bands);
        top = placed.extent.y0 - block_gap();
    }

    // Ring everything and tie the ring into the first band
    if outer {
        let guard = ring(TapKind::P, inner_edge(TapKind::P, &layout), ground);
        layout.place(&guard.layout, 0, 0);
        bands[0].terminals.push(ring_terminal(&guard.sides, ground));
    }

    // Route, with the trunks over the left edge
    let left = layout.bbox().expect("cell has shapes").x0;
    let routing = route(&mut layout, &bands, left + trunk_width() / 2);
    for port in ports {
        if let Some((layer, rect)) = routing.pin(port) {
            layout.add_pin(port, layer, rect);
        }
    }

    // Mark the whole cell as 5 V
    let all = layout.bbox().expect("cell has shapes");
    layout.add(Layer::Hvi, all);
    (layout, routing)
}

/// Net conflicts of a finished layout, for tests and the tiler's own check
pub fn check(layout: &Layout) -> Result<(), String> {
    let found = conflicts(layout);
    if found.is_empty() {
        Ok(())
    } else {
        Err(format!("{} conflicts in {}, first: {}", found.len(), layout.name, found[0]))
    }
}
