//! LEF abstract of a block

use std::collections::{BTreeMap, HashSet};
use std::path::Path;

use lef21::{
    LefDbuPerMicron, LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry, LefUnits,
};

use crate::kit::layers::Layer;

use super::geometry::{Layout, Rect};

/// Signal direction of a port
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Inout,
}

/// Role of a port
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Use {
    Signal,
    Power,
    Ground,
}

/// A port as the abstract declares it
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PortInfo {
    pub name: String,
    pub direction: Direction,
    pub use_: Use,
}

impl PortInfo {
    pub fn new(name: &str, direction: Direction, use_: Use) -> PortInfo {
        PortInfo { name: name.to_string(), direction, use_ }
    }
}

impl Direction {
    fn lef(self) -> LefPinDirection {
        match self {
            Direction::Input => LefPinDirection::Input,
            Direction::Output => LefPinDirection::Output { tristate: false },
            Direction::Inout => LefPinDirection::Inout,
        }
    }
}

impl Use {
    fn lef(self) -> LefPinUse {
        match self {
            Use::Signal => LefPinUse::Signal,
            Use::Power => LefPinUse::Power,
            Use::Ground => LefPinUse::Ground,
        }
    }
}

/// Database units per micron, one per nm
const DATABASE_MICRONS: i64 = 1000;

/// Convert nm to microns with three decimals
fn microns(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

/// Name of a metal in the technology LEF
fn layer_name(layer: Layer, owner: &str) -> Result<&'static str, String> {
    layer.lef_name().ok_or_else(|| format!("{owner} is on {layer:?}, which is not a routing metal"))
}

/// Group rectangles by metal, in stack order
fn by_layer(rects: BTreeMap<Layer, Vec<Rect>>) -> Vec<LefLayerGeometries> {
    rects
        .into_iter()
        .map(|(layer, mut rects)| {
            rects.sort_by_key(|r| (r.x0, r.y0, r.x1, r.y1));
            rects.dedup();
            LefLayerGeometries {
                layer_name: layer.lef_name().expect("only metals are grouped").to_string(),
                geometries: rects
                    .iter()
                    .map(|r| {
                        LefGeometry::Shape(LefShape::Rect(
                            LefPoint::new(microns(r.x0), microns(r.y0)),
                            LefPoint::new(microns(r.x1), microns(r.y1)),
                        ))
                    })
                    .collect(),
                ..Default::default()
            }
        })
        .collect()
}

/// Build the LEF library of one block macro
///
/// The layout must start at the origin, every port needs at least one pin
/// rectangle, and every pin needs a port entry.
pub fn library(layout: &Layout, ports: &[PortInfo]) -> Result<LefLibrary, String> {
    let name = &layout.name;

    // Check the outline
    let bbox = layout.bbox().ok_or_else(|| format!("layout {name} has no shapes, so it has no LEF"))?;
    if (bbox.x0, bbox.y0) != (0, 0) {
        return Err(format!(
            "layout {name} starts at ({}, {}) nm; move its lower-left corner to the origin before writing LEF",
            bbox.x0, bbox.y0
        ));
    }

    // Check ports against pins
    let mut seen = HashSet::new();
    for port in ports {
        if !seen.insert(port.name.as_str()) {
            return Err(format!("port {} of {name} is listed twice", port.name));
        }
    }
    for (pin, layer, rect) in &layout.pins {
        if !seen.contains(pin.as_str()) {
            return Err(format!("pin {pin} of {name} has no port entry"));
        }
        layer_name(*layer, &format!("pin {pin} of {name}"))?;
        if !(bbox.x0 <= rect.x0 && rect.x1 <= bbox.x1 && bbox.y0 <= rect.y0 && rect.y1 <= bbox.y1) {
            return Err(format!("pin {pin} of {name} at {rect:?} lies outside the layout"));
        }
    }

    // Collect every pin rectangle of each port
    let mut pins = Vec::new();
    for port in ports {
        let mut rects: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
        for (_, layer, rect) in layout.pins.iter().filter(|(pin, _, _)| *pin == port.name) {
            rects.entry(*layer).or_default().push(*rect);
        }
        if rects.is_empty() {
            return Err(format!("port {} of {name} has no pin rectangle", port.name));
        }
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort { class: None, layers: by_layer(rects) }],
            direction: Some(port.direction.lef()),
            use_: Some(port.use_.lef()),
            ..Default::default()
        });
    }

    // Obstruct every other metal shape
    let pin_shapes: HashSet<(Layer, Rect)> = layout.pins.iter().map(|(_, layer, rect)| (*layer, *rect)).collect();
    let mut obstructions: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for shape in layout.shapes.iter().filter(|s| s.layer.is_metal()) {
        if !pin_shapes.contains(&(shape.layer, shape.rect)) {
            obstructions.entry(shape.layer).or_default().push(shape.rect);
        }
    }

    let mut block = LefMacro::new(name.clone());
    block.class = Some(LefMacroClass::Block { tp: None });
    block.origin = Some(LefPoint::new(microns(0), microns(0)));
    block.size = Some((microns(bbox.x1), microns(bbox.y1)));
    block.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    block.pins = pins;
    block.obs = by_layer(obstructions);

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.bus_bit_chars = Some(('[', ']'));
    library.divider_char = Some('/');
    library.units = Some(LefUnits {
        database_microns: Some(
            LefDbuPerMicron::try_new(LefDecimal::from(DATABASE_MICRONS)).map_err(|e| format!("LEF units: {e:?}"))?,
        ),
        ..Default::default()
    });
    library.macros.push(block);
    Ok(library)
}

/// Render the LEF of one block macro
pub fn lef(layout: &Layout, ports: &[PortInfo]) -> Result<String, String> {
    let text = library(layout, ports)?
        .to_string()
        .map_err(|e| format!("cannot render the LEF of {}: {e:?}", layout.name))?;

    // Drop the semicolon that lef21 puts after the macro name. LEF has none
    // there, and readers, lef21's own among them, stop at it.
    let opening = format!("MACRO {} ; ", layout.name);
    if !text.lines().any(|line| line == opening) {
        return Err(format!("the LEF writer changed its MACRO line for {}", layout.name));
    }
    let fixed = format!("MACRO {}", layout.name);
    Ok(text.lines().map(|line| if line == opening { fixed.as_str() } else { line }).map(|line| format!("{line}\n")).collect())
}

/// Write the LEF of one block macro
pub fn write(layout: &Layout, ports: &[PortInfo], path: &Path) -> Result<(), String> {
    let text = lef(layout, ports)?;
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Two pins, a wire between them and a poly gate
    fn sample() -> Layout {
        let mut layout = Layout::new("sample");
        layout.add(Layer::Poly, Rect::new(0, 0, 2_000, 1_500));
        layout.add_net(Layer::Met1, Rect::new(200, 200, 1_800, 400), "A");
        layout.add(Layer::Li, Rect::new(300, 600, 900, 800));
        layout.add_pin("A", Layer::Met2, Rect::new(200, 200, 600, 600));
        layout.add_pin("VSS", Layer::Met1, Rect::new(0, 1_200, 2_000, 1_500));
        layout
    }

    fn ports() -> Vec<PortInfo> {
        vec![PortInfo::new("A", Direction::Input, Use::Signal), PortInfo::new("VSS", Direction::Inout, Use::Ground)]
    }

    #[test]
    fn block_has_pins_and_obstructions() {
        let text = lef(&sample(), &ports()).unwrap();
        for wanted in [
            "MACRO sample\n",
            "CLASS BLOCK",
            "ORIGIN 0.000 0.000 ;",
            "SIZE 2.000 BY 1.500 ;",
            "SYMMETRY X Y ;",
            "PIN A",
            "DIRECTION INPUT ;",
            "USE SIGNAL ;",
            "LAYER met2 ;",
            "RECT 0.200 0.200 0.600 0.600 ;",
            "PIN VSS",
            "USE GROUND ;",
            "RECT 0.000 1.200 2.000 1.500 ;",
            "OBS",
            "LAYER li1 ;",
            "RECT 0.200 0.200 1.800 0.400 ;",
            "END sample",
        ] {
            assert!(text.contains(wanted), "missing {wanted:?} in\n{text}");
        }
    }

    #[test]
    fn obstructions_leave_out_pins_and_devices() {
        let library = library(&sample(), &ports()).unwrap();
        let block = &library.macros[0];
        let layers: Vec<(&str, usize)> =
            block.obs.iter().map(|l| (l.layer_name.as_str(), l.geometries.len())).collect();
        assert_eq!(layers, vec![("li1", 1), ("met1", 1)]);
        assert_eq!(block.pins.len(), 2);
        assert_eq!(block.pins[1].ports[0].layers[0].layer_name, "met1");
    }

    #[test]
    fn lef21_reads_it_back() {
        let path = std::env::temp_dir().join(format!("puktrip_lef_{}.lef", std::process::id()));
        write(&sample(), &ports(), &path).unwrap();
        let read = LefLibrary::open(&path);
        std::fs::remove_file(&path).unwrap();
        let read = read.expect("lef21 parses the written LEF");
        assert_eq!(read.macros[0].name, "sample");
        assert_eq!(read.macros[0].pins, library(&sample(), &ports()).unwrap().macros[0].pins);
    }

    #[test]
    fn missing_pin_fails() {
        let mut wanted = ports();
        wanted.push(PortInfo::new("B", Direction::Output, Use::Signal));
        let error = lef(&sample(), &wanted).unwrap_err();
        assert!(error.contains("port B"), "{error}");
    }

    #[test]
    fn pin_without_port_fails() {
        let error = lef(&sample(), &ports()[..1]).unwrap_err();
        assert!(error.contains("pin VSS"), "{error}");
    }

    #[test]
    fn port_listed_twice_fails() {
        let mut wanted = ports();
        wanted.push(PortInfo::new("A", Direction::Input, Use::Signal));
        assert!(lef(&sample(), &wanted).unwrap_err().contains("twice"));
    }

    #[test]
    fn layout_off_origin_fails() {
        assert!(lef(&sample().moved(0, 0), &ports()).is_ok());
        for (dx, dy) in [(1, 0), (0, 1), (-1, 0), (0, -1)] {
            let error = lef(&sample().moved(dx, dy), &ports()).unwrap_err();
            assert!(error.contains("origin"), "{error}");
        }
    }

    #[test]
    fn pin_off_metal_fails() {
        let mut layout = sample();
        layout.pins.push(("A".to_string(), Layer::Poly, Rect::new(0, 0, 100, 100)));
        assert!(lef(&layout, &ports()).unwrap_err().contains("not a routing metal"));
    }

    #[test]
    fn pin_outside_layout_fails() {
        let mut layout = sample();
        layout.pins.push(("A".to_string(), Layer::Met1, Rect::new(1_900, 0, 2_001, 100)));
        assert!(lef(&layout, &ports()).unwrap_err().contains("outside"));
    }

    #[test]
    fn empty_layout_fails() {
        let error = lef(&Layout::new("empty"), &ports()).unwrap_err();
        assert!(error.contains("no shapes"), "{error}");
    }
}
