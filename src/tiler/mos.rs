//! 5 V transistor rows

use crate::circuit::{Mos, MosKind};
use crate::kit::layers::Layer;
use crate::kit::rules::*;

use super::geometry::{Layout, Rect};
use super::via::{cut, even_grid, fill_cuts, grow_to_area, lower_pad, Along, Cut};

/// One gate with the diffusion nets on either side
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Finger {
    pub gate: String,
    pub left: String,
    pub right: String,
}

impl Finger {
    pub fn new(gate: &str, left: &str, right: &str) -> Finger {
        Finger { gate: gate.to_string(), left: left.to_string(), right: right.to_string() }
    }

    /// A device finger with its source on the left, or on the right when flipped
    pub fn from_mos(mos: &Mos, flipped: bool) -> Finger {
        if flipped {
            Finger::new(&mos.gate, &mos.drain, &mos.source)
        } else {
            Finger::new(&mos.gate, &mos.source, &mos.drain)
        }
    }

    /// A dummy with every terminal on the rail
    pub fn dummy(rail: &str) -> Finger {
        Finger::new(rail, rail, rail)
    }

    pub fn is_dummy(&self) -> bool {
        self.gate == self.left && self.left == self.right
    }
}

/// Side of the row where the gates are contacted
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum GateSide {
    Top,
    Bottom,
}

/// A row of equal fingers
#[derive(Clone, Debug)]
pub struct RowSpec {
    pub kind: MosKind,
    pub w_nm: i64,
    pub l_nm: i64,
    /// Source rail of the row, which the end dummies tie to
    pub rail: String,
    pub gates: GateSide,
    pub fingers: Vec<Finger>,
}

/// A metal 1 landing place of one terminal
#[derive(Clone, Debug, PartialEq)]
pub struct Pad {
    pub net: String,
    pub rect: Rect,
}

/// A drawn row, its terminal pads and its fingers with the dummies
#[derive(Clone, Debug)]
pub struct MosRow {
    pub layout: Layout,
    pub pads: Vec<Pad>,
    pub fingers: Vec<Finger>,
}

/// Width of one metal 2 column above a terminal
pub fn column_width() -> i64 {
    lower_pad(Cut::Via2, 0, 0, Along::Y).width()
}

/// Centre distance of neighbouring metal 2 columns
pub fn column_pitch() -> i64 {
    column_width() + MET2_SPACING
}

/// Width of a source or drain strip between two gates
pub fn strip_width(l_nm: i64) -> i64 {
    (LICON_SIZE + 2 * LICON_GATE_SPACING).max(2 * column_pitch() - l_nm)
}

/// Add the end dummies and split the fingers into islands of shared diffusion
fn islands(spec: &RowSpec) -> Vec<Vec<Finger>> {
    let mut fingers = vec![Finger::dummy(&spec.rail)];
    fingers.extend(spec.fingers.iter().cloned());
    fingers.push(Finger::dummy(&spec.rail));
    let mut islands: Vec<Vec<Finger>> = Vec::new();
    for finger in fingers {
        match islands.last_mut() {
            Some(island) if island.last().map(|f| &f.right) == Some(&finger.left) => island.push(finger),
            _ => islands.push(vec![finger]),
        }
    }
    islands
}

/// Draw one source or drain strip centred at x
fn draw_strip(layout: &mut Layout, x: i64, w_nm: i64, net: &str) -> Rect {
    // Place the contact column
    let licons = Rect::new(x - LICON_SIZE / 2, LICON_DIFF_END_ENCLOSURE, x + LICON_SIZE / 2, w_nm - LICON_DIFF_END_ENCLOSURE);
    let span = fill_cuts(layout, Layer::Licon, licons, LICON_SIZE, LICON_SPACING, net)
        .unwrap_or_else(|| panic!("width {w_nm} holds no contact"));

    // Cover it with li and an mcon column
    let li = Rect::new(x - LI_WIDTH / 2, span.y0 - LI_END_ENCLOSURE, x + LI_WIDTH / 2, span.y1 + LI_END_ENCLOSURE);
    layout.add_net(Layer::Li, li, net);
    let mcons = fill_cuts(layout, Layer::Mcon, li, MCON_SIZE, MCON_SPACING, net).expect("li strip holds an mcon");

    // Strap it on metal 1, tall enough for a via 1
    let strap_width = lower_pad(Cut::Via1, 0, 0, Along::Y).width();
    let strap = Rect::new(
        x - strap_width / 2,
        mcons.y0 - MET1_MCON_END_ENCLOSURE,
        x + strap_width / 2,
        mcons.y1 + MET1_MCON_END_ENCLOSURE,
    );
    let shortest = lower_pad(Cut::Via1, 0, 0, Along::Y).height();
    let extra = even_grid((shortest - strap.height()).max(0)) / 2;
    let strap = Rect::new(strap.x0, strap.y0 - extra, strap.x1, strap.y1 + extra);
    layout.add_net(Layer::Met1, strap, net);
    strap
}

/// Draw one gate from x0 with its poly contact, returning its metal 1 pad
fn draw_gate(layout: &mut Layout, x0: i64, spec: &RowSpec, net: &str) -> Rect {
    let (w, l) = (spec.w_nm, spec.l_nm);
    let reach = POLY_CONTACT_DIFF_SPACING + LICON_SIZE + LICON_POLY_END_ENCLOSURE;
    let centre_x = x0 + l / 2;

    // Run the poly past the diffusion to the contact
    let (poly, contact_y) = match spec.gates {
        GateSide::Top => (Rect::new(x0, -GATE_EXTENSION, x0 + l, w + reach), w + POLY_CONTACT_DIFF_SPACING + LICON_SIZE / 2),
        GateSide::Bottom => (Rect::new(x0, -reach, x0 + l, w + GATE_EXTENSION), -POLY_CONTACT_DIFF_SPACING - LICON_SIZE / 2),
    };
    layout.add_net(Layer::Poly, poly, net);

    // Contact the poly up to metal 1
    layout.add_net(Layer::Licon, Rect::centred(centre_x, contact_y, LICON_SIZE, LICON_SIZE), net);
    // Magic counts all of li over poly around the contact as contact, so
    // the li pad widens across the gate and never towards the diffusion.
    cut(layout, Cut::Mcon, centre_x, contact_y, Along::X, Along::Y, net);
    let li = lower_pad(Cut::Mcon, centre_x, contact_y, Along::X);
    layout.add_net(Layer::Li, grow_to_area(li, Layer::Li, Along::X), net);
    let pad = lower_pad(Cut::Via1, centre_x, contact_y, Along::Y);
    layout.add_net(Layer::Met1, pad, net);
    pad
}

/// Draw a row of fingers, each island of shared diffusion with its end strips
pub fn mos_row(spec: &RowSpec) -> MosRow {
    assert!(spec.l_nm >= MV_GATE_LENGTH, "5 V gate length {} under {}", spec.l_nm, MV_GATE_LENGTH);
    assert!(spec.w_nm >= DIFF_MV_WIDTH, "5 V gate width {} under {}", spec.w_nm, DIFF_MV_WIDTH);
    assert!(spec.w_nm % (2 * GRID) == 0 && spec.l_nm % (2 * GRID) == 0, "W and L must be whole steps of {} nm", 2 * GRID);
    let mut layout = Layout::new("row");
    let mut pads = Vec::new();
    let mut fingers = Vec::new();
    let strip = strip_width(spec.l_nm);
    let pitch = strip + spec.l_nm;
    let mut gate_contacts: Vec<i64> = Vec::new();

    // Walk the islands left to right
    let mut x = 0;
    for island in islands(spec) {
        let start = x;
        let mut net = island[0].left.clone();
        for finger in &island {
            let strap = draw_strip(&mut layout, x + strip / 2, spec.w_nm, &net);
            pads.push(Pad { net: net.clone(), rect: strap });
            let gate = draw_gate(&mut layout, x + strip, spec, &finger.gate);
            pads.push(Pad { net: finger.gate.clone(), rect: gate });
            gate_contacts.push(x + strip + spec.l_nm / 2);
            net = finger.right.clone();
            x += pitch;
        }
        let strap = draw_strip(&mut layout, x + strip / 2, spec.w_nm, &net);
        pads.push(Pad { net, rect: strap });
        x += strip;
        layout.add(Layer::Diff, Rect::new(start, 0, x, spec.w_nm));
        x += DIFF_MV_SPACING;
        fingers.extend(island);
    }

    // Cut the nitride over every poly contact
    let contact_y = match spec.gates {
        GateSide::Top => spec.w_nm + POLY_CONTACT_DIFF_SPACING + LICON_SIZE / 2,
        GateSide::Bottom => -POLY_CONTACT_DIFF_SPACING - LICON_SIZE / 2,
    };
    let first = gate_contacts.first().copied().unwrap_or(0);
    let last = gate_contacts.last().copied().unwrap_or(0);
    layout.add(
        Layer::Npc,
        Rect::new(first, contact_y, last, contact_y).grow(LICON_SIZE / 2 + NPC_ENCLOSURE),
    );

    // Add implant, well and voltage markers
    let diffusion = layout.bbox_of(Layer::Diff).expect("row has diffusion");
    match spec.kind {
        MosKind::Pfet5 => {
            layout.add(Layer::Psdm, diffusion.grow(IMPLANT_ENCLOSURE));
            layout.add_net(Layer::Nwell, diffusion.grow(NWELL_MV_ENCLOSURE), &spec.rail);
        }
        MosKind::Nfet5 => {
            layout.add(Layer::Nsdm, diffusion.grow(IMPLANT_ENCLOSURE));
            layout.add(Layer::Hvntm, diffusion.grow(HVNTM_ENCLOSURE));
        }
    }
    let all = layout.bbox().expect("row has shapes").union(&diffusion.grow(HVI_ENCLOSURE));
    layout.add(Layer::Hvi, all);
    MosRow { layout, pads, fingers }
}

impl RowSpec {
    /// Fingers of `devices` in order, flipping every second one so that
    /// neighbours share their source or drain
    pub fn alternate(devices: &[&Mos]) -> Vec<Finger> {
        devices.iter().enumerate().map(|(index, mos)| Finger::from_mos(mos, index % 2 == 1)).collect()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec(fingers: Vec<Finger>) -> RowSpec {
        RowSpec { kind: MosKind::Pfet5, w_nm: 5000, l_nm: 1000, rail: "VDD".into(), gates: GateSide::Top, fingers }
    }

    #[test]
    fn shared_diffusion_is_one_island() {
        let fingers = vec![
            Finger::new("G", "VDD", "D1"),
            Finger::new("G", "D1", "VDD"),
            Finger::new("G", "VDD", "D2"),
            Finger::new("G", "D2", "VDD"),
        ];
        let row = mos_row(&spec(fingers));
        assert_eq!(row.layout.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 1);
        assert_eq!(row.fingers.len(), 6);
        assert!(row.fingers[0].is_dummy() && row.fingers[5].is_dummy());
    }

    #[test]
    fn foreign_end_gets_its_own_dummy_island() {
        let row = mos_row(&spec(vec![Finger::new("CB", "VDD", "CB")]));
        assert_eq!(row.layout.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 2);
    }

    #[test]
    fn pads_of_different_nets_keep_apart() {
        let fingers = vec![Finger::new("A", "VDD", "X"), Finger::new("B", "X", "Y"), Finger::new("C", "Y", "VDD")];
        let row = mos_row(&RowSpec { l_nm: 500, ..spec(fingers) });
        for (index, a) in row.pads.iter().enumerate() {
            for b in &row.pads[index + 1..] {
                let gap = (a.rect.centre().0 - b.rect.centre().0).abs();
                assert!(gap >= column_pitch(), "{} and {} columns {gap} apart", a.net, b.net);
                if a.net != b.net {
                    assert!(!a.rect.grow(MET1_SPACING - 1).touches(&b.rect), "{} touches {}", a.net, b.net);
                }
            }
        }
    }
}
