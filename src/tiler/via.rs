//! Contacts and via stacks

use crate::kit::layers::Layer;
use crate::kit::rules::*;

use super::geometry::{Layout, Rect};

/// Direction of the wire that a landing pad sits on
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Along {
    X,
    Y,
}

/// Cuts between li and metal 4
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Cut {
    Mcon,
    Via1,
    Via2,
    Via3,
}

impl Cut {
    /// The cut joining `lower` to the metal above it
    pub fn above(lower: Layer) -> Cut {
        match lower {
            Layer::Li => Cut::Mcon,
            Layer::Met1 => Cut::Via1,
            Layer::Met2 => Cut::Via2,
            Layer::Met3 => Cut::Via3,
            other => panic!("no via above {other:?}"),
        }
    }

    pub fn layer(self) -> Layer {
        match self {
            Cut::Mcon => Layer::Mcon,
            Cut::Via1 => Layer::Via1,
            Cut::Via2 => Layer::Via2,
            Cut::Via3 => Layer::Via3,
        }
    }

    pub fn size(self) -> i64 {
        match self {
            Cut::Mcon => MCON_SIZE,
            Cut::Via1 => VIA1_SIZE,
            Cut::Via2 => VIA2_SIZE,
            Cut::Via3 => VIA3_SIZE,
        }
    }

    pub fn lower(self) -> Layer {
        match self {
            Cut::Mcon => Layer::Li,
            Cut::Via1 => Layer::Met1,
            Cut::Via2 => Layer::Met2,
            Cut::Via3 => Layer::Met3,
        }
    }

    pub fn upper(self) -> Layer {
        match self {
            Cut::Mcon => Layer::Met1,
            Cut::Via1 => Layer::Met2,
            Cut::Via2 => Layer::Met3,
            Cut::Via3 => Layer::Met4,
        }
    }

    /// Enclosure of the lower metal across and along its wire
    pub fn lower_enclosure(self) -> (i64, i64) {
        match self {
            Cut::Mcon => (0, LI_END_ENCLOSURE),
            Cut::Via1 => (MET1_VIA1_ENCLOSURE, MET1_VIA1_END_ENCLOSURE),
            Cut::Via2 => (MET2_VIA2_ENCLOSURE, MET2_VIA2_END_ENCLOSURE),
            Cut::Via3 => (MET3_VIA3_ENCLOSURE, MET3_VIA3_END_ENCLOSURE),
        }
    }

    /// Enclosure of the upper metal across and along its wire
    pub fn upper_enclosure(self) -> (i64, i64) {
        match self {
            Cut::Mcon => (MET1_MCON_ENCLOSURE, MET1_MCON_END_ENCLOSURE),
            Cut::Via1 => (MET2_VIA1_ENCLOSURE, MET2_VIA1_END_ENCLOSURE),
            Cut::Via2 => (MET3_VIA2_ENCLOSURE, MET3_VIA2_ENCLOSURE),
            Cut::Via3 => (MET4_VIA3_ENCLOSURE, MET4_VIA3_ENCLOSURE),
        }
    }
}

/// Minimum area of a metal in nm²
pub fn min_area(layer: Layer) -> i64 {
    match layer {
        Layer::Li => LI_AREA,
        Layer::Met1 => MET1_AREA,
        Layer::Met2 => MET2_AREA,
        Layer::Met3 => MET3_AREA,
        Layer::Met4 => MET4_AREA,
        other => panic!("no area rule for {other:?}"),
    }
}

/// Landing pad of size `size` around a centre, enclosures across and along
fn pad(cx: i64, cy: i64, size: i64, enclosure: (i64, i64), along: Along) -> Rect {
    let (across, end) = enclosure;
    match along {
        Along::X => Rect::centred(cx, cy, size + 2 * end, size + 2 * across),
        Along::Y => Rect::centred(cx, cy, size + 2 * across, size + 2 * end),
    }
}

/// Lower landing pad of a cut
pub fn lower_pad(cut: Cut, cx: i64, cy: i64, along: Along) -> Rect {
    pad(cx, cy, cut.size(), cut.lower_enclosure(), along)
}

/// Upper landing pad of a cut
pub fn upper_pad(cut: Cut, cx: i64, cy: i64, along: Along) -> Rect {
    pad(cx, cy, cut.size(), cut.upper_enclosure(), along)
}

/// Draw one cut with its landing pads on the metal below and above
pub fn cut(layout: &mut Layout, cut: Cut, cx: i64, cy: i64, lower: Along, upper: Along, net: &str) {
    layout.add_net(cut.layer(), Rect::centred(cx, cy, cut.size(), cut.size()), net);
    layout.add_net(cut.lower(), lower_pad(cut, cx, cy, lower), net);
    layout.add_net(cut.upper(), upper_pad(cut, cx, cy, upper), net);
}

/// Round a length up to an even number of grid steps
pub fn even_grid(length: i64) -> i64 {
    let step = 2 * GRID;
    (length + step - 1) / step * step
}

/// Stretch a pad along `along` until its area exceeds the layer's minimum
///
/// Both ends move by the same whole number of grid steps.
pub fn grow_to_area(rect: Rect, layer: Layer, along: Along) -> Rect {
    let area = min_area(layer);
    match along {
        Along::X => {
            let extra = even_grid((area / rect.height() + 1 - rect.width()).max(0)) / 2;
            Rect::new(rect.x0 - extra, rect.y0, rect.x1 + extra, rect.y1)
        }
        Along::Y => {
            let extra = even_grid((area / rect.width() + 1 - rect.height()).max(0)) / 2;
            Rect::new(rect.x0, rect.y0 - extra, rect.x1, rect.y1 + extra)
        }
    }
}

/// Draw stacked cuts from metal `from` up to metal `to` at one point
///
/// The end pads are the cuts' own; the caller's wires there meet the area
/// rules. Each pad in between is stretched along Y to its minimum area.
pub fn stack(layout: &mut Layout, cx: i64, cy: i64, from: Layer, to: Layer, net: &str) {
    let mut layer = from;
    while layer != to {
        let step = Cut::above(layer);
        layout.add_net(step.layer(), Rect::centred(cx, cy, step.size(), step.size()), net);
        layout.add_net(layer, lower_pad(step, cx, cy, Along::Y), net);
        layer = step.upper();
        let top = upper_pad(step, cx, cy, Along::Y);
        if layer == to {
            layout.add_net(layer, top, net);
        } else {
            let next = Cut::above(layer);
            let both = top.union(&lower_pad(next, cx, cy, Along::Y));
            layout.add_net(layer, grow_to_area(both, layer, Along::Y), net);
        }
    }
}

/// Centres of the largest grid of square cuts that fits in `area`
pub fn cut_grid(area: Rect, size: i64, spacing: i64) -> Vec<(i64, i64)> {
    let pitch = size + spacing;
    let columns = if area.width() < size { 0 } else { (area.width() - size) / pitch + 1 };
    let rows = if area.height() < size { 0 } else { (area.height() - size) / pitch + 1 };
    let x0 = area.x0 + (area.width() - (columns * pitch - spacing)) / 2 / GRID * GRID + size / 2;
    let y0 = area.y0 + (area.height() - (rows * pitch - spacing)) / 2 / GRID * GRID + size / 2;
    let mut centres = Vec::new();
    for row in 0..rows {
        for column in 0..columns {
            centres.push((x0 + column * pitch, y0 + row * pitch));
        }
    }
    centres
}

/// Fill `area` with cuts on `layer`, returning the rectangle the cuts span
pub fn fill_cuts(layout: &mut Layout, layer: Layer, area: Rect, size: i64, spacing: i64, net: &str) -> Option<Rect> {
    let mut span: Option<Rect> = None;
    for (cx, cy) in cut_grid(area, size, spacing) {
        let rect = Rect::centred(cx, cy, size, size);
        layout.add_net(layer, rect, net);
        span = Some(span.map_or(rect, |s| s.union(&rect)));
    }
    span
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_is_centred() {
        let centres = cut_grid(Rect::new(0, 0, 170, 1000), 170, 170);
        assert_eq!(centres.len(), 3);
        assert_eq!(centres[0], (85, 160));
        assert_eq!(centres[2], (85, 840));
    }

    #[test]
    fn stack_meets_areas() {
        let mut layout = Layout::new("stack");
        stack(&mut layout, 0, 0, Layer::Met1, Layer::Met4, "A");
        for layer in [Layer::Met2, Layer::Met3] {
            let rect = layout.bbox_of(layer).unwrap();
            assert!(rect.width() * rect.height() >= min_area(layer), "{layer:?}");
        }
        assert_eq!(layout.shapes.iter().filter(|s| s.layer == Layer::Via3).count(), 1);
    }
}
