//! GDS writer

use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::geometry::Layout;

/// Dates of the Unix epoch, which gds21 would otherwise set to now
fn fixed_dates() -> GdsDateTimes {
    GdsDateTimes { modified: Default::default(), accessed: Default::default() }
}

/// Convert a flat layout to a GDS library of one structure
pub fn library(layout: &Layout) -> GdsLibrary {
    let mut structure = GdsStruct::new(layout.name.clone());

    // Add rectangles as closed boundaries
    for shape in &layout.shapes {
        let (layer, datatype) = shape.layer.gds();
        let r = shape.rect;
        let xy = GdsPoint::vec(&[
            (r.x0 as i32, r.y0 as i32),
            (r.x1 as i32, r.y0 as i32),
            (r.x1 as i32, r.y1 as i32),
            (r.x0 as i32, r.y1 as i32),
            (r.x0 as i32, r.y0 as i32),
        ]);
        structure.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }));
    }

    // Add labels on the metal label datatypes
    for label in &layout.labels {
        let (layer, texttype) = label
            .layer
            .label_datatype()
            .unwrap_or_else(|| panic!("label {} on a layer without a label datatype", label.text));
        structure.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer,
            texttype,
            xy: GdsPoint::new(label.x as i32, label.y as i32),
            ..Default::default()
        }));
    }

    // Stamp fixed dates so that equal layouts give equal files
    structure.dates = fixed_dates();
    let mut library = GdsLibrary::new(layout.name.clone());
    library.dates = fixed_dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

/// Serialise a layout as GDS bytes
pub fn bytes(layout: &Layout) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    library(layout).write(&mut bytes).map_err(|e| format!("cannot write the GDS of {}: {e:?}", layout.name))?;
    Ok(bytes)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::kit::layers::Layer;
    use crate::tiler::geometry::Rect;

    #[test]
    fn equal_layouts_give_equal_bytes() {
        let mut layout = Layout::new("demo");
        layout.add_pin("A", Layer::Met1, Rect::new(0, 0, 500, 500));
        let first = bytes(&layout).unwrap();
        std::thread::sleep(std::time::Duration::from_millis(1100));
        assert_eq!(first, bytes(&layout).unwrap());
        assert!(first.len() > 100);
    }
}
