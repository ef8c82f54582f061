//! Guard rings

use crate::kit::layers::Layer;
use crate::kit::rules::*;

use super::geometry::{Layout, Rect};
use super::via::fill_cuts;

/// Kinds of tap ring
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum TapKind {
    /// p+ tap in the substrate
    P,
    /// n+ tap inside an n-well that fills the ring
    N,
}

/// A closed tap ring with its metal 1 sides
#[derive(Clone, Debug)]
pub struct Ring {
    pub layout: Layout,
    pub net: String,
    /// Inner edge of the tap
    pub inner: Rect,
    /// Outer edge of the tap
    pub outer: Rect,
    /// Metal 1 sides in the order bottom, right, top, left
    pub sides: [Rect; 4],
}

/// Width of the tap band
pub fn tap_width() -> i64 {
    LICON_SIZE + 2 * LICON_TAP_ENCLOSURE
}

/// Width of the metal 1 band
fn metal_width() -> i64 {
    MCON_SIZE + 2 * MET1_MCON_END_ENCLOSURE
}

/// Inset of the li and metal 1 bands from the tap's inner edge
fn insets() -> (i64, i64) {
    ((tap_width() - LI_WIDTH) / 2, (tap_width() - metal_width()) / 2)
}

/// Space that a shape of `content` needs to the inner edge of a ring
fn clearance(kind: TapKind, layer: Layer, in_well: bool) -> Option<i64> {
    let (li_inset, metal_inset) = insets();
    match (kind, layer) {
        (TapKind::P, Layer::Diff) if in_well => Some(WELL_DIFF_PTAP_SPACING),
        (TapKind::P, Layer::Diff) => Some(NDIFF_PTAP_SPACING),
        (TapKind::P, Layer::Tap) => Some(WELL_DIFF_PTAP_SPACING),
        (TapKind::P, Layer::Nwell) => Some(PTAP_NWELL_SPACING),
        (TapKind::P, Layer::Psdm) => Some(IMPLANT_SPACING + IMPLANT_ENCLOSURE),
        (TapKind::N, Layer::Diff) => Some(DIFF_TAP_SPACING),
        (TapKind::N, Layer::Nsdm) => Some(IMPLANT_SPACING + IMPLANT_ENCLOSURE),
        (_, Layer::Poly) => Some(POLY_TAP_SPACING),
        (_, Layer::Licon) => Some(POLY_CONTACT_DIFF_SPACING),
        (_, Layer::Li) => Some(LI_SPACING - li_inset),
        (_, Layer::Met1) => Some(MET1_SPACING - metal_inset),
        _ => None,
    }
}

/// Smallest inner tap edge of a ring of `kind` around `content`
pub fn inner_edge(kind: TapKind, content: &Layout) -> Rect {
    let wells: Vec<Rect> = content.shapes.iter().filter(|s| s.layer == Layer::Nwell).map(|s| s.rect).collect();
    let inside = |rect: &Rect| wells.iter().any(|w| w.contains(rect));
    content
        .shapes
        .iter()
        .filter_map(|s| clearance(kind, s.layer, inside(&s.rect)).map(|gap| s.rect.grow(gap)))
        .reduce(|a, b| a.union(&b))
        .expect("ring content has shapes")
}

/// The four sides of a band of width `width` whose inner edge is `inner`
fn band(inner: Rect, width: i64) -> [Rect; 4] {
    let outer = inner.grow(width);
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(inner.x1, outer.y0, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, inner.x0, outer.y1),
    ]
}

/// Fill the centre line of a ring with cuts, keeping corner cuts apart
fn centre_cuts(layout: &mut Layout, layer: Layer, inner: Rect, size: i64, spacing: i64, end: i64, net: &str) {
    let offset = (tap_width() - size) / 2;
    let low = inner.y0 - offset - size;
    let high = inner.y1 + offset;
    let left = inner.x0 - offset - size;
    let right = inner.x1 + offset;

    // Run the horizontal sides, stopping short of the corners
    for y in [low, high] {
        let area = Rect::new(left + end, y, right + size - end, y + size);
        fill_cuts(layout, layer, area, size, spacing, net);
    }

    // Run the vertical sides between the horizontal ones
    for x in [left, right] {
        let area = Rect::new(x, low + size + spacing, x + size, high - spacing);
        fill_cuts(layout, layer, area, size, spacing, net);
    }
}

/// Draw a closed tap ring whose tap starts at `inner`
pub fn ring(kind: TapKind, inner: Rect, net: &str) -> Ring {
    let mut layout = Layout::new("ring");
    let width = tap_width();
    let outer = inner.grow(width);
    let (li_inset, metal_inset) = insets();

    // Draw the tap and its implant
    for side in band(inner, width) {
        layout.add_net(Layer::Tap, side, net);
    }
    let implant = match kind {
        TapKind::P => Layer::Psdm,
        TapKind::N => Layer::Nsdm,
    };
    for side in band(inner.grow(-IMPLANT_ENCLOSURE), width + 2 * IMPLANT_ENCLOSURE) {
        layout.add(implant, side);
    }

    // Contact the tap up to metal 1
    centre_cuts(&mut layout, Layer::Licon, inner, LICON_SIZE, LICON_SPACING, LI_END_ENCLOSURE, net);
    for side in band(inner.grow(li_inset), LI_WIDTH) {
        layout.add_net(Layer::Li, side, net);
    }
    centre_cuts(&mut layout, Layer::Mcon, inner, MCON_SIZE, MCON_SPACING, MET1_MCON_END_ENCLOSURE, net);
    let sides = band(inner.grow(metal_inset), metal_width());
    for side in sides {
        layout.add_net(Layer::Met1, side, net);
    }

    // Fill an n+ ring with its well, and mark the whole ring as 5 V
    let marked = match kind {
        TapKind::P => outer.grow(HVI_ENCLOSURE),
        TapKind::N => {
            let well = outer.grow(NWELL_MV_ENCLOSURE);
            layout.add_net(Layer::Nwell, well, net);
            well
        }
    };
    layout.add(Layer::Hvi, marked);
    Ring { layout, net: net.to_string(), inner, outer, sides }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_is_closed() {
        let ring = ring(TapKind::P, Rect::new(0, 0, 10_000, 6_000), "VSS");
        for layer in [Layer::Tap, Layer::Li, Layer::Met1] {
            let sides: Vec<Rect> = ring.layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect();
            assert_eq!(sides.len(), 4);
            for (index, side) in sides.iter().enumerate() {
                assert!(side.touches(&sides[(index + 1) % 4]), "{layer:?} side {index} is open");
                assert!(!side.touches(&ring.inner.grow(-1)), "{layer:?} side {index} enters the ring");
            }
            let span = sides.iter().copied().reduce(|a, b| a.union(&b)).unwrap();
            assert!(span.x0 < ring.inner.x0 && span.x1 > ring.inner.x1 && span.y0 < ring.inner.y0 && span.y1 > ring.inner.y1);
        }
    }

    #[test]
    fn marker_encloses_the_tap() {
        for kind in [TapKind::P, TapKind::N] {
            let ring = ring(kind, Rect::new(0, 0, 10_000, 6_000), "VSS");
            let marker = ring.layout.bbox_of(Layer::Hvi).expect("ring has a marker");
            assert!(marker.contains(&ring.outer.grow(HVI_ENCLOSURE)), "{kind:?}: {marker:?}");
        }
    }

    #[test]
    fn cuts_keep_their_spacing() {
        let ring = ring(TapKind::N, Rect::new(0, 0, 3_000, 3_000), "VDD");
        let cuts: Vec<Rect> = ring.layout.shapes.iter().filter(|s| s.layer == Layer::Licon).map(|s| s.rect).collect();
        for (index, a) in cuts.iter().enumerate() {
            for b in &cuts[index + 1..] {
                assert!(!a.grow(LICON_SPACING - 1).touches(b), "licons {a:?} and {b:?}");
            }
        }
    }
}
