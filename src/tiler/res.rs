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

/// Draw the metal 1 pad of a chain end on the head li `head`
///
/// Top pads sit left of the head's centre and bottom pads right of it, so
/// that the two ends of a one-unit chain get metal 2 columns of their own.
fn end_pad(layout: &mut Layout, head: Rect, side: Head, net: &str) -> Result<Pad, String> {
    let offset = even_grid(column_pitch()) / 2;
    let centre = head.centre().0;
    let x = match side {
        Head::Top => centre - offset,
        Head::Bottom => centre + offset,
    };
    if x - MCON_SIZE / 2 < head.x0 || x + MCON_SIZE / 2 > head.x1 {
        return Err(format!("head of {} nm holds no offset mcon column", head.width()));
    }

    // Place the mcon column over the slots
    let area = Rect::new(x - MCON_SIZE / 2, head.y0 + LI_END_ENCLOSURE, x + MCON_SIZE / 2, head.y1 - LI_END_ENCLOSURE);
    let mcons = fill_cuts(layout, Layer::Mcon, area, MCON_SIZE, MCON_SPACING, net).ok_or("head holds no mcon")?;

    // Strap it on metal 1, wide enough for a via 1
    let width = lower_pad(Cut::Via1, 0, 0, Along::Y).width();
    let rect = Rect::new(
        x - width / 2,
        mcons.y0 - MET1_MCON_END_ENCLOSURE,
        x + width / 2,
        mcons.y1 + MET1_MCON_END_ENCLOSURE,
    );
    layout.add_net(Layer::Met1, rect, net);
    Ok(Pad { net: net.to_string(), rect })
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
    let mut pads = Vec::new();
    let pitch = unit_pitch(spec.width);
    let mut x0 = 0;

    for nets in &spec.chains {
        let units = nets.len() - 1;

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

    fn nets(names: &[&str]) -> Vec<String> {
        names.iter().map(|n| n.to_string()).collect()
    }

    fn spec(chains: Vec<Vec<String>>) -> ResRowSpec {
        ResRowSpec { width: ResWidth::W069, l_nm: 10_000, chains }
    }

    fn two_chains() -> ResRowSpec {
        spec(vec![nets(&["A", "R1_n1", "R1_n2", "R1_n3", "B"]), nets(&["C", "R2_n1", "D"])])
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
        let bodies: Vec<Rect> = row.layout.shapes.iter().filter(|s| s.layer == Layer::PolyRes).map(|s| s.rect).collect();
        assert_eq!(bodies.len(), 6);
        for pair in bodies.windows(2) {
            assert_eq!(pair[1].x0 - pair[0].x0, unit_pitch(ResWidth::W069));
            assert_eq!((pair[0].y0, pair[0].y1), (0, 10_000));
        }
        let poly = row.layout.bbox_of(Layer::Poly).unwrap();
        assert_eq!(poly.height(), unit_length(10_000));
    }

    #[test]
    fn shapes_stay_on_grid() {
        let row = res_row(&ResRowSpec { width: ResWidth::W141, l_nm: 5_980, ..two_chains() }).unwrap();
        for shape in &row.layout.shapes {
            let r = shape.rect;
            assert!([r.x0, r.y0, r.x1, r.y1].iter().all(|v| v % GRID == 0), "{:?} {r:?}", shape.layer);
        }
    }

    #[test]
    fn pads_of_different_nets_keep_apart() {
        let row = res_row(&spec(vec![nets(&["A", "B"]), nets(&["C", "X", "D"]), nets(&["E", "F"])])).unwrap();
        for (index, a) in row.pads.iter().enumerate() {
            for b in &row.pads[index + 1..] {
                let gap = (a.rect.centre().0 - b.rect.centre().0).abs();
                assert!(gap >= column_pitch(), "{} and {} columns {gap} apart", a.net, b.net);
            }
        }
    }

    #[test]
    fn one_unit_chain_has_two_columns() {
        let row = res_row(&spec(vec![nets(&["A", "B"])])).unwrap();
        assert_eq!(row.pads.len(), 2);
        let (top, bottom) = (&row.pads[0], &row.pads[1]);
        assert_eq!((top.net.as_str(), bottom.net.as_str()), ("A", "B"));
        assert!(top.rect.y0 > bottom.rect.y1);
        assert!(bottom.rect.centre().0 - top.rect.centre().0 >= column_pitch());
        check(&row.layout).unwrap();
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
        assert!(res_row(&spec(vec![])).is_err());
        assert!(res_row(&spec(vec![nets(&["A", "B"]), vec![]])).is_err());
        assert!(res_row(&spec(vec![nets(&["A"])])).is_err());
        assert!(res_row(&spec(vec![nets(&["A", ""])])).is_err());
        assert!(res_row(&ResRowSpec { l_nm: 10_005, ..two_chains() }).is_err());
        assert!(res_row(&ResRowSpec { l_nm: RES_MIN_LENGTH - 10, ..two_chains() }).is_err());
        assert!(res_row(&ResRowSpec { l_nm: RES_MIN_LENGTH, ..two_chains() }).is_ok());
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
        let long = res_row(&two_chains()).unwrap();
        let short = res_row(&ResRowSpec { l_nm: 5_980, chains: vec![nets(&["E", "R3_n1", "F"])], ..two_chains() }).unwrap();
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
            assert!(gap >= RES_SPACING, "poly {gap} from tap");
        }

        let ports = nets(&["A", "B", "C", "D", "E", "F", "VSS"]);
        let (layout, _) = assemble("res", &[guarded], "VSS", false, &ports);
        check(&layout).unwrap();
        assert_eq!(layout.pins.len(), ports.len());
    }
}
