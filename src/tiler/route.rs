//! Track routing over rows

// Every terminal owns a metal 2 column at its pad's x, which runs inside the
// terminal's band to the metal 3 track of its net. Metal 4 trunks join the
// tracks of one net across bands. Columns of one band keep a column pitch
// apart and bands do not overlap, so no two nets can meet on any metal.

use std::collections::BTreeMap;

use crate::kit::layers::Layer;
use crate::kit::rules::*;

use super::geometry::{Layout, Rect};
use super::mos::column_width;
use super::via::{cut, grow_to_area, lower_pad, upper_pad, Along, Cut};

/// A metal 1 pad that the router may land a via 1 on
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub pad: Rect,
}

/// A horizontal band holding the tracks of the terminals inside it
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Band {
    pub y0: i64,
    pub y1: i64,
    pub terminals: Vec<Terminal>,
}

/// Metal 3 tracks and metal 4 trunks of each net
#[derive(Clone, Debug, Default)]
pub struct Routing {
    pub tracks: Vec<(String, Rect)>,
    pub trunks: Vec<(String, Rect)>,
}

impl Routing {
    /// The widest wire of a net on the topmost metal it reaches
    pub fn pin(&self, net: &str) -> Option<(Layer, Rect)> {
        let widest = |wires: &[(String, Rect)]| {
            wires.iter().filter(|(n, _)| n == net).map(|(_, r)| *r).max_by_key(|r| r.width().max(r.height()))
        };
        widest(&self.trunks).map(|r| (Layer::Met4, r)).or_else(|| widest(&self.tracks).map(|r| (Layer::Met3, r)))
    }
}

/// Height of a metal 3 track
pub fn track_width() -> i64 {
    upper_pad(Cut::Via2, 0, 0, Along::X).height().max(lower_pad(Cut::Via3, 0, 0, Along::X).height())
}

/// Centre distance of neighbouring tracks
pub fn track_pitch() -> i64 {
    track_width() + MET3_SPACING
}

/// Width of a metal 4 trunk
pub fn trunk_width() -> i64 {
    upper_pad(Cut::Via3, 0, 0, Along::Y).width()
}

/// Centre distance of neighbouring trunks
pub fn trunk_pitch() -> i64 {
    trunk_width() + MET4_SPACING
}

/// Reach of the via 2 pad on a column above and below a track centre
fn column_reach() -> i64 {
    lower_pad(Cut::Via2, 0, 0, Along::Y).height() / 2
}

/// Height of a band that holds `tracks` tracks
pub fn band_height(tracks: usize) -> i64 {
    (tracks.max(1) as i64 - 1) * track_pitch() + 2 * column_reach()
}

impl Band {
    /// Nets in the order of their first terminal
    pub fn nets(&self) -> Vec<String> {
        let mut nets: Vec<String> = Vec::new();
        for terminal in &self.terminals {
            if !nets.contains(&terminal.net) {
                nets.push(terminal.net.clone());
            }
        }
        nets
    }

    /// Centre of the track of the `index`th net, counted from the top
    pub fn track_y(&self, index: usize) -> i64 {
        self.y1 - column_reach() - index as i64 * track_pitch()
    }
}

/// Route every band and join each net's tracks with one trunk
///
/// Trunks stand at `trunk_x0` and then every trunk pitch to the right.
pub fn route(layout: &mut Layout, bands: &[Band], trunk_x0: i64) -> Routing {
    let via1_reach = lower_pad(Cut::Via1, 0, 0, Along::Y).height() / 2;
    let track_end = lower_pad(Cut::Via3, 0, 0, Along::X).width() / 2;
    let mut spans: Vec<(String, i64, i64, i64)> = Vec::new();

    // Drop a column from each pad to its track
    for band in bands {
        let nets = band.nets();
        assert!(band.y1 - band.y0 >= band_height(nets.len()), "band of {} nets is too low", nets.len());
        for (index, net) in nets.iter().enumerate() {
            let y = band.track_y(index);
            let mut xs = Vec::new();
            for terminal in band.terminals.iter().filter(|t| &t.net == net) {
                let pad = terminal.pad;
                let x = pad.centre().0;
                let landing = y.clamp(pad.y0 + via1_reach, pad.y1 - via1_reach);
                cut(layout, Cut::Via1, x, landing, Along::Y, Along::Y, net);
                cut(layout, Cut::Via2, x, y, Along::Y, Along::X, net);
                let column = Rect::new(x - column_width() / 2, landing.min(y), x + column_width() / 2, landing.max(y));
                layout.add_net(Layer::Met2, column, net);
                xs.push(x);
            }
            let low = xs.iter().copied().min().expect("net has a terminal");
            let high = xs.iter().copied().max().expect("net has a terminal");
            spans.push((net.clone(), y, low, high));
        }
    }

    // Give every net on more than one track a trunk
    let mut by_net: BTreeMap<String, Vec<usize>> = BTreeMap::new();
    for (index, (net, ..)) in spans.iter().enumerate() {
        by_net.entry(net.clone()).or_default().push(index);
    }
    let mut order: Vec<&String> = by_net.keys().filter(|net| by_net[*net].len() > 1).collect();
    order.sort_by_key(|net| by_net[*net][0]);
    let mut routing = Routing::default();
    for (slot, net) in order.into_iter().enumerate() {
        let x = trunk_x0 + slot as i64 * trunk_pitch();
        let mut low = i64::MAX;
        let mut high = i64::MIN;
        for &index in &by_net[net] {
            let (_, y, start, end) = &mut spans[index];
            *start = (*start).min(x);
            *end = (*end).max(x);
            cut(layout, Cut::Via3, x, *y, Along::X, Along::Y, net);
            low = low.min(*y);
            high = high.max(*y);
        }
        let reach = upper_pad(Cut::Via3, 0, 0, Along::Y).height() / 2;
        let trunk = Rect::new(x - trunk_width() / 2, low - reach, x + trunk_width() / 2, high + reach);
        layout.add_net(Layer::Met4, trunk, net);
        routing.trunks.push((net.clone(), trunk));
    }

    // Draw the tracks
    for (net, y, start, end) in spans {
        let track = Rect::new(start - track_end, y - track_width() / 2, end + track_end, y + track_width() / 2);
        let track = grow_to_area(track, Layer::Met3, Along::X);
        layout.add_net(Layer::Met3, track, &net);
        routing.tracks.push((net, track));
    }
    routing
}

/// Same-layer spacing that shapes of different nets must keep
fn net_spacing(layer: Layer) -> Option<i64> {
    match layer {
        Layer::Poly => Some(POLY_SPACING),
        Layer::Li => Some(LI_SPACING),
        Layer::Met1 => Some(MET1_SPACING),
        Layer::Met2 => Some(MET2_SPACING),
        Layer::Met3 => Some(MET3_SPACING),
        Layer::Met4 => Some(MET4_SPACING),
        _ => None,
    }
}

/// Pairs of shapes of different nets closer than their layer's spacing,
/// and conducting shapes with no net
pub fn conflicts(layout: &Layout) -> Vec<String> {
    let mut found = Vec::new();
    for layer in [Layer::Poly, Layer::Li, Layer::Met1, Layer::Met2, Layer::Met3, Layer::Met4] {
        let spacing = net_spacing(layer).expect("conducting layer has a spacing");
        let mut shapes: Vec<(&str, Rect)> = Vec::new();
        for shape in layout.shapes.iter().filter(|s| s.layer == layer) {
            match &shape.net {
                Some(net) => shapes.push((net, shape.rect)),
                None => found.push(format!("{layer:?} {:?} has no net", shape.rect)),
            }
        }
        shapes.sort_by_key(|(_, r)| r.x0);
        for (index, (net, rect)) in shapes.iter().enumerate() {
            let halo = rect.grow(spacing - 1);
            for (other, near) in shapes[index + 1..].iter().take_while(|(_, r)| r.x0 <= halo.x1) {
                if net != other && halo.touches(near) {
                    found.push(format!("{layer:?}: {net} {rect:?} and {other} {near:?}"));
                }
            }
        }
    }
    found
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pad(x: i64, y0: i64, y1: i64) -> Rect {
        Rect::new(x - 130, y0, x + 130, y1)
    }

    #[test]
    fn two_bands_share_a_trunk() {
        let mut layout = Layout::new("route");
        let upper = Band {
            y0: 5_000,
            y1: 5_000 + band_height(2),
            terminals: vec![
                Terminal { net: "A".into(), pad: pad(0, 5_000, 6_000) },
                Terminal { net: "B".into(), pad: pad(1_000, 5_000, 6_000) },
            ],
        };
        let lower = Band {
            y0: 0,
            y1: band_height(1),
            terminals: vec![Terminal { net: "A".into(), pad: pad(2_000, 0, 500) }],
        };
        for band in [&upper, &lower] {
            for terminal in &band.terminals {
                layout.add_net(Layer::Met1, terminal.pad, &terminal.net);
            }
        }
        let routing = route(&mut layout, &[upper, lower], -2_000);
        assert_eq!(routing.trunks.len(), 1);
        assert_eq!(routing.tracks.len(), 3);
        assert_eq!(routing.pin("A").unwrap().0, Layer::Met4);
        assert_eq!(routing.pin("B").unwrap().0, Layer::Met3);
        assert_eq!(conflicts(&layout), Vec::<String>::new());
    }

    #[test]
    fn close_nets_are_found() {
        let mut layout = Layout::new("short");
        layout.add_net(Layer::Met2, Rect::new(0, 0, 280, 1_000), "A");
        layout.add_net(Layer::Met2, Rect::new(400, 0, 680, 1_000), "B");
        assert_eq!(conflicts(&layout).len(), 1);
    }
}
