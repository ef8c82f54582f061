//! Precision resistor rows

use crate::circuit::{Res, ResWidth};
use crate::kit::layers::Layer;
use crate::kit::rules::*;

use super::geometry::{Layout, Rect};
use super::mos::{column_pitch, MosRow, Pad};
use super::via::{even_grid, fill_cuts, lower_pad, Along, Cut};

/// A row of equal res_xhigh_po units, joined into series chains
#[derive(Clone, Debug)]
pub struct ResRowSpec {
    pub width: ResWidth,
    /// Body length of every unit, which is the length of its POLYRES marker
    pub l_nm: i64,
    /// Nets at the unit ends of each chain in order, one more than its units
    pub chains: Vec<Vec<String>>,
}

impl ResRowSpec {
    /// Nets along a series chain of units, from the first unit's a end to
    /// the last unit's b end
    pub fn chain(units: &[&Res]) -> Result<Vec<String>, String> {
        let first = units.first().ok_or("a chain needs at least one unit")?;
        let mut nets = vec![first.a.clone()];
        for unit in units {
            let last = nets.last().expect("chain has a net");
            if &unit.a != last {
                return Err(format!("{} starts at {}, not at {last}", unit.name, unit.a));
            }
            nets.push(unit.b.clone());
        }
        Ok(nets)
    }
}

/// Ends of a unit
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Head {
    Top,
    Bottom,
}

/// Poly past the body at each end, the contact slot and its end enclosure
///
/// Magic counts 80 nm of the body into the contact, so the head meets its
/// 2.16 um contact rule exactly.
pub fn head_length() -> i64 {
    RES_CONTACT_LENGTH + LICON_POLY_END_ENCLOSURE
}

/// Centre distance of neighbouring units
pub fn unit_pitch(width: ResWidth) -> i64 {
    width.nm() + RES_SPACING
}

/// Poly length of one unit, body and both heads
pub fn unit_length(l_nm: i64) -> i64 {
    l_nm + 2 * head_length()
}

/// Refuse a row that cannot be drawn
fn validate(spec: &ResRowSpec) -> Result<(), String> {
    if spec.l_nm < RES_MIN_LENGTH {
        return Err(format!("resistor length {} nm under {} nm", spec.l_nm, RES_MIN_LENGTH));
    }
    if spec.l_nm % (2 * GRID) != 0 {
        return Err(format!("resistor length {} nm is no whole step of {} nm", spec.l_nm, 2 * GRID));
    }
    if spec.chains.is_empty() {
        return Err("resistor row has no chains".to_string());
    }
    for (index, chain) in spec.chains.iter().enumerate() {
        if chain.len() < 2 {
            return Err(format!("resistor chain {index} has {} nets, at least 2 needed", chain.len()));
        }
        if chain.iter().any(|net| net.is_empty()) {
            return Err(format!("resistor chain {index} has an unnamed net"));
        }
    }
    Ok(())
}

/// Nets at the top and bottom heads of unit `index` of a chain
///
/// Each even unit joins the next one at the bottom, each odd unit at the top.
fn head_nets(nets: &[String], index: usize) -> (&str, &str) {
    let (near, far) = (nets[index].as_str(), nets[index + 1].as_str());
    if index.is_multiple_of(2) {
        (near, far)
    } else {
        (far, near)
    }
}

/// Left edges of the contact slots across a head of width `width` from x0
fn slot_edges(x0: i64, width: i64) -> Vec<i64> {
    let room = width - 2 * LICON_POLY_END_ENCLOSURE;
    let pitch = RES_CONTACT_WIDTH + RES_CONTACT_SPACING;
    let count = (room - RES_CONTACT_WIDTH) / pitch + 1;
    let span = count * pitch - RES_CONTACT_SPACING;
    let first = x0 + (width - span) / 2 / GRID * GRID;
    (0..count).map(|index| first + index * pitch).collect()
}

/// Draw one contact head from the body edge at `edge` and return its li
fn draw_head(layout: &mut Layout, x0: i64, width: i64, edge: i64, head: Head, net: &str) -> Rect {
    // Run the slots from the body edge to the poly end enclosure
    let (y0, y1) = match head {
        Head::Top => (edge, edge + RES_CONTACT_LENGTH),
        Head::Bottom => (edge - RES_CONTACT_LENGTH, edge),
    };
    for left in slot_edges(x0, width) {
        layout.add_net(Layer::Licon, Rect::new(left, y0, left + RES_CONTACT_WIDTH, y1), net);
    }

    // Cover the whole head with li, as Magic sees its contact
    let li = Rect::new(x0, y0 - LI_END_ENCLOSURE, x0 + width, y1 + LI_END_ENCLOSURE);
    layout.add_net(Layer::Li, li, net);
    li
}

/// Draw one unit from x0 and return the li of its top and bottom heads
fn draw_unit(layout: &mut Layout, x0: i64, spec: &ResRowSpec, top: &str, bottom: &str) -> (Rect, Rect) {
    let (width, l) = (spec.width.nm(), spec.l_nm);

    // Name the poly after both ends, so that the check keeps every unit
    // apart from its neighbours.
    let poly = Rect::new(x0, -head_length(), x0 + width, l + head_length());
    layout.add_net(Layer::Poly, poly, &format!("{top}:{bottom}"));
    layout.add(Layer::PolyRes, Rect::new(x0, 0, x0 + width, l));

    // Contact both heads
    let upper = draw_head(layout, x0, width, l, Head::Top, top);
    let lower = draw_head(layout, x0, width, 0, Head::Bottom, bottom);
    (upper, lower)
}

/// Offset of a chain end's metal 2 column from the centre of its head
///
/// Top ends take a column left of the centre and bottom ends one right of
/// it, so that the two ends of a one-unit chain get columns of their own.
fn column_offset(side: Head) -> i64 {
    let offset = even_grid(column_pitch()) / 2;
    match side {
        Head::Top => -offset,
        Head::Bottom => offset,
    }
}

/// Draw the metal 1 pad of a chain end on the head li `head`
///
/// The mcon column stands under the metal 2 column when the head holds it
/// there. A head too narrow for that, such as the 0.35 um one, gets its
/// column at the centre and a metal 1 strap across to the via 1 landing.
fn end_pad(layout: &mut Layout, head: Rect, side: Head, net: &str) -> Result<Pad, String> {
    let centre = head.centre().0;
    let x = centre + column_offset(side);
    let fits = |x: i64| head.x0 <= x - MCON_SIZE / 2 && x + MCON_SIZE / 2 <= head.x1;
    let column = match (fits(x), fits(centre)) {
        (true, _) => x,
        (false, true) => centre,
        (false, false) => return Err(format!("head of {} nm holds no mcon column", head.width())),
    };

    // Place the mcon column over the slots
    let area = Rect::new(
        column - MCON_SIZE / 2,
        head.y0 + LI_END_ENCLOSURE,
        column + MCON_SIZE / 2,
        head.y1 - LI_END_ENCLOSURE,
    );
    let mcons = fill_cuts(layout, Layer::Mcon, area, MCON_SIZE, MCON_SPACING, net).ok_or("head holds no mcon")?;

    // Land the via 1 on metal 1 that also covers the mcons
    let width = lower_pad(Cut::Via1, 0, 0, Along::Y).width();
    let (y0, y1) = (mcons.y0 - MET1_MCON_END_ENCLOSURE, mcons.y1 + MET1_MCON_END_ENCLOSURE);
    let landing = Rect::new(x - width / 2, y0, x + width / 2, y1);
    let strap = Rect::new(mcons.x0 - MET1_MCON_ENCLOSURE, y0, mcons.x1 + MET1_MCON_ENCLOSURE, y1);
    layout.add_net(Layer::Met1, landing.union(&strap), net);
    Ok(Pad { net: net.to_string(), rect: landing })
}

/// URPM around all resistor poly, at least its minimum width
fn urpm_around(poly: Rect) -> Rect {
    let across = URPM_ENCLOSURE.max(even_grid(URPM_WIDTH - poly.width()) / 2);
    let along = URPM_ENCLOSURE.max(even_grid(URPM_WIDTH - poly.height()) / 2);
    Rect::new(poly.x0 - across, poly.y0 - along, poly.x1 + across, poly.y1 + along)
}

/// Draw the units of every chain side by side in chain order
///
/// Neighbours of one chain join on li at alternate heads. Only the two end
/// nets of each chain get metal 1 pads. The substrate terminal is the
/// p-substrate under the row, which the block's p+ ring ties down.
pub fn res_row(spec: &ResRowSpec) -> Result<MosRow, String> {
    validate(spec)?;
    let mut layout = Layout::new("resistors");
    let mut pads: Vec<Pad> = Vec::new();
    let pitch = unit_pitch(spec.width);
    let half = spec.width.nm() / 2;
    let mut x0 = 0;

    for nets in &spec.chains {
        let units = nets.len() - 1;

        // Keep the first column a column pitch from the last chain's end
        if let Some(last) = pads.last() {
            let column = last.rect.centre().0 + column_pitch();
            x0 = x0.max(column - half - column_offset(Head::Top));
        }

        // Draw the units of the chain
        let mut heads = Vec::new();
        for index in 0..units {
            let (top, bottom) = head_nets(nets, index);
            heads.push(draw_unit(&mut layout, x0, spec, top, bottom));
            x0 += pitch;
        }

        // Join neighbours on li
        for index in 0..units - 1 {
            let (left, right) = (heads[index], heads[index + 1]);
            let strap = if index.is_multiple_of(2) { left.1.union(&right.1) } else { left.0.union(&right.0) };
            layout.add_net(Layer::Li, strap, &nets[index + 1]);
        }

        // Pad both ends
        pads.push(end_pad(&mut layout, heads[0].0, Head::Top, &nets[0])?);
        let last = units - 1;
        let (head, side) = if last.is_multiple_of(2) { (heads[last].1, Head::Bottom) } else { (heads[last].0, Head::Top) };
        pads.push(end_pad(&mut layout, head, side, &nets[units])?);
    }

    // Add implant, nitride cut and resistor implant
    let poly = layout.bbox_of(Layer::Poly).expect("row has poly");
    layout.add(Layer::Psdm, poly.grow(RES_IMPLANT_ENCLOSURE));
    layout.add(Layer::Npc, poly.grow(RES_NPC_ENCLOSURE));
    layout.add(Layer::Urpm, urpm_around(poly));
    Ok(MosRow { layout, pads, fingers: Vec::new() })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuit::Cell;
    use crate::tiler::block::{assemble, block, check};

    const WIDTHS: [ResWidth; 3] = [ResWidth::W035, ResWidth::W069, ResWidth::W141];

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    fn spec(chains: Vec<Vec<String>>) -> ResRowSpec {
        ResRowSpec { width: ResWidth::W069, l_nm: 10_000, chains }
    }

    fn two_chains() -> ResRowSpec {
        spec(vec![nets(&["A", "R1_n1", "R1_n2", "R1_n3", "B"]), nets(&["C", "R2_n1", "D"])])
    }

    fn shapes(row: &MosRow, layer: Layer) -> Vec<Rect> {
        row.layout.shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    }

    #[test]
    fn only_chain_ends_get_pads() {
        let row = res_row(&two_chains()).unwrap();
        println!("pads: {:?}", row.pads.iter().map(|p| &p.net).collect::<Vec<_>>());
        assert_eq!(row.pads.len(), 4);
        assert!(row.pads.iter().all(|p| !p.net.contains("_n")));
        assert!(row.fingers.is_empty());
    }

    #[test]
    fn units_stand_in_one_row() {
        let row = res_row(&two_chains()).unwrap();
        let bodies = shapes(&row, Layer::PolyRes);
        assert_eq!(bodies.len(), 6);
        for pair in bodies.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x0, unit_pitch(ResWidth::W069));
            assert_eq!((pair[0].y0, pair[0].y1), (0, 10_000));
        }
        let poly = row.layout.bbox_of(Layer::Poly).unwrap();
        assert_eq!(poly.height(), unit_length(10_000));
    }

    #[test]
    fn every_width_holds_one_slot_or_more() {
        for width in WIDTHS {
            assert!(width.nm() >= RES_MIN_WIDTH, "{width:?}");
            assert!(width.model().ends_with(&format!("{}p{:02}", width.nm() / 1000, width.nm() % 1000 / 10)), "{width:?}");
            let edges = slot_edges(0, width.nm());
            println!("{width:?}: {} slots", edges.len());
            assert!(!edges.is_empty());
            assert!(edges[0] >= LICON_POLY_END_ENCLOSURE);
            assert!(edges.last().unwrap() + RES_CONTACT_WIDTH <= width.nm() - LICON_POLY_END_ENCLOSURE);
        }
        assert_eq!(slot_edges(0, ResWidth::W035.nm()), vec![LICON_POLY_END_ENCLOSURE]);
    }

    #[test]
    fn narrow_units_keep_their_pitch_within_a_chain() {
        // End the first chain at the bottom, next to the second chain's top end
        let chains = vec![nets(&["A", "R1_n1", "R1_n2", "B"]), nets(&["C", "R2_n1", "D"])];
        let row = res_row(&ResRowSpec { width: ResWidth::W035, ..spec(chains) }).unwrap();
        let bodies = shapes(&row, Layer::PolyRes);
        assert_eq!(bodies.len(), 5);
        let steps: Vec<i64> = bodies.windows(2).map(|pair| pair[1].x0 - pair[0].x0).collect();
        println!("steps: {steps:?}");
        assert!(bodies.iter().all(|b| b.width() == 350));
        for (index, step) in steps.iter().enumerate() {
            if index == 2 {
                assert!(*step >= unit_pitch(ResWidth::W035), "chains {step} apart");
            } else {
                assert_eq!(*step, unit_pitch(ResWidth::W035));
            }
        }
        check(&row.layout).unwrap();
    }

    #[test]
    fn shapes_stay_on_grid() {
        for width in WIDTHS {
            let row = res_row(&ResRowSpec { width, l_nm: 5_980, ..two_chains() }).unwrap();
            for shape in &row.layout.shapes {
                let r = shape.rect;
                assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % GRID == 0), "{width:?} {:?} {r:?}", shape.layer);
            }
        }
    }

    #[test]
    fn pads_of_different_nets_keep_apart() {
        for width in WIDTHS {
            let chains = vec![nets(&["A", "B"]), nets(&["C", "X", "D"]), nets(&["E", "F"]), nets(&["G", "Y", "Z", "H"])];
            let row = res_row(&ResRowSpec { width, ..spec(chains) }).unwrap();
            assert_eq!(row.pads.len(), 8);
            for (index, a) in row.pads.iter().enumerate() {
                for b in &row.pads[index + 1..] {
                    let gap = (a.rect.centre().0 - b.rect.centre().0).abs();
                    assert!(gap >= column_pitch(), "{width:?}: {} and {} columns {gap} apart", a.net, b.net);
                }
            }
            check(&row.layout).unwrap();
        }
    }

    #[test]
    fn pads_cover_their_mcons_on_head_li() {
        for width in WIDTHS {
            let row = res_row(&ResRowSpec { width, ..spec(vec![nets(&["A", "B"]), nets(&["C", "X", "D"])]) }).unwrap();
            let (li, met1) = (shapes(&row, Layer::Li), shapes(&row, Layer::Met1));
            let inside = |outer: &Rect, inner: &Rect, margin: i64| {
                outer.x0 + margin <= inner.x0 && inner.x1 + margin <= outer.x1 && outer.y0 <= inner.y0 && inner.y1 <= outer.y1
            };
            let mcons = shapes(&row, Layer::Mcon);
            assert!(!mcons.is_empty());
            for mcon in &mcons {
                assert!(li.iter().any(|l| inside(l, mcon, 0)), "{width:?}: mcon {mcon:?} off li");
                assert!(met1.iter().any(|m| inside(m, mcon, MET1_MCON_ENCLOSURE)), "{width:?}: mcon {mcon:?} uncovered");
            }
            for pad in &row.pads {
                assert!(met1.iter().any(|m| inside(m, &pad.rect, 0)), "{width:?}: pad {} off metal 1", pad.net);
                assert!(pad.rect.width() >= lower_pad(Cut::Via1, 0, 0, Along::Y).width());
            }
        }
    }

    #[test]
    fn one_unit_chain_has_two_columns() {
        for width in WIDTHS {
            let row = res_row(&ResRowSpec { width, ..spec(vec![nets(&["A", "B"])]) }).unwrap();
            assert_eq!(row.pads.len(), 2);
            let (top, bottom) = (&row.pads[0], &row.pads[1]);
            assert_eq!((top.net.as_str(), bottom.net.as_str()), ("A", "B"));
            assert!(top.rect.y0 > bottom.rect.y1);
            assert!(bottom.rect.centre().0 - top.rect.centre().0 >= column_pitch(), "{width:?}");
            check(&row.layout).unwrap();
        }
    }

    #[test]
    fn odd_chain_ends_at_the_bottom() {
        let row = res_row(&spec(vec![nets(&["A", "N1", "N2", "B"])])).unwrap();
        assert!(row.pads[1].rect.centre().1 < 0, "last pad {:?}", row.pads[1].rect);
        let row = res_row(&spec(vec![nets(&["A", "N1", "B"])])).unwrap();
        assert!(row.pads[1].rect.centre().1 > 10_000, "last pad {:?}", row.pads[1].rect);
    }

    #[test]
    fn bad_rows_are_refused() {
        for width in WIDTHS {
            let good = ResRowSpec { width, ..two_chains() };
            assert!(res_row(&ResRowSpec { chains: vec![], ..good.clone() }).is_err());
            assert!(res_row(&ResRowSpec { chains: vec![nets(&["A", "B"]), vec![]], ..good.clone() }).is_err());
            assert!(res_row(&ResRowSpec { chains: vec![nets(&["A"])], ..good.clone() }).is_err());
            assert!(res_row(&ResRowSpec { chains: vec![nets(&["A", ""])], ..good.clone() }).is_err());
            assert!(res_row(&ResRowSpec { l_nm: 10_005, ..good.clone() }).is_err());
            assert!(res_row(&ResRowSpec { l_nm: RES_MIN_LENGTH - 10, ..good.clone() }).is_err());
            assert!(res_row(&ResRowSpec { l_nm: RES_MIN_LENGTH, ..good }).is_ok());
        }
    }

    #[test]
    fn head_without_room_for_an_mcon_is_refused() {
        let mut layout = Layout::new("pad");
        let narrow = Rect::new(0, 0, MCON_SIZE - GRID, 2_160);
        assert!(end_pad(&mut layout, narrow, Head::Top, "A").is_err());
        let just = Rect::new(0, 0, MCON_SIZE, 2_160);
        assert!(end_pad(&mut layout, just, Head::Top, "A").is_ok());
    }

    #[test]
    fn chain_follows_the_cell() {
        let mut cell = Cell::new("r", &["A", "B", "VSS"]);
        cell.add_res_chain("R1", 3, ResWidth::W069, 10_000, "A", "B", "VSS");
        let units = cell.resistors("R1");
        assert_eq!(ResRowSpec::chain(&units).unwrap(), nets(&["A", "R1_n1", "R1_n2", "B"]));
        let broken = [units[0], units[2]];
        assert!(ResRowSpec::chain(&broken).is_err());
        assert!(ResRowSpec::chain(&[]).is_err());
    }

    #[test]
    fn guarded_rows_are_clean() {
        for width in WIDTHS {
            let long = res_row(&ResRowSpec { width, ..two_chains() }).unwrap();
            let chains = vec![nets(&["E", "R3_n1", "F"])];
            let short = res_row(&ResRowSpec { width, l_nm: 5_980, chains }).unwrap();
            let guarded = block(&[long, short], None, "VSS");
            check(&guarded.layout).unwrap();

            // Keep the resistor implants apart and the poly off the tap
            let urpm: Vec<Rect> = guarded.layout.shapes.iter().filter(|s| s.layer == Layer::Urpm).map(|s| s.rect).collect();
            assert_eq!(urpm.len(), 2);
            assert!(urpm[0].y0 - urpm[1].y1 >= URPM_SPACING);
            let poly = guarded.layout.bbox_of(Layer::Poly).unwrap();
            let tap = guarded.layout.shapes.iter().filter(|s| s.layer == Layer::Tap);
            for side in tap {
                let gap = (side.rect.x0 - poly.x1).max(poly.x0 - side.rect.x1).max(side.rect.y0 - poly.y1).max(poly.y0 - side.rect.y1);
                assert!(gap >= RES_SPACING, "{width:?}: poly {gap} from tap");
            }

            let ports = nets(&["A", "B", "C", "D", "E", "F", "VSS"]);
            let (layout, _) = assemble("res", &[guarded], "VSS", false, &ports);
            check(&layout).unwrap();
            assert_eq!(layout.pins.len(), ports.len());
        }
    }

    #[test]
    fn full_narrow_row_size() {
        let mut chain = vec!["VDD".to_string()];
        chain.extend((1..32).map(|k| format!("R1_n{k}")));
        chain.push("R1_n32".to_string());
        let row = res_row(&ResRowSpec { width: ResWidth::W035, l_nm: 40_000, chains: vec![chain] }).unwrap();
        let (poly, all) = (row.layout.bbox_of(Layer::Poly).unwrap(), row.layout.bbox().unwrap());
        println!(
            "32 units of 0.35 x 40 um: pitch {} nm, poly {} x {} nm, row {} x {} nm",
            unit_pitch(ResWidth::W035),
            poly.width(),
            poly.height(),
            all.width(),
            all.height()
        );
        assert_eq!(unit_pitch(ResWidth::W035), 830);
        assert_eq!(poly.width(), 31 * 830 + 350);
        assert_eq!(poly.height(), unit_length(40_000));
        check(&row.layout).unwrap();
    }
}
