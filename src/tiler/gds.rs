//! GDS writer

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::geometry::Layout;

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

    let mut library = GdsLibrary::new(layout.name.clone());
    library.units = GdsUnits::new(1e-3, 1e-9);
    library.structs.push(structure);
    library
}

/// Write a layout as GDS
pub fn write(layout: &Layout, path: &Path) -> Result<(), String> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    }
    library(layout).save(path).map_err(|e| format!("cannot write {}: {e:?}", path.display()))
}
