// ----------------------------------------------------------------------------
// gds.rs   GDS writer through gds21
// ----------------------------------------------------------------------------

use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};

use super::ViewError;
use crate::geom::Rect;
use crate::prim::Tile;

fn boundary(layer: i16, datatype: i16, r: &Rect) -> Result<GdsElement, ViewError> {
    let c = |v: i64| i32::try_from(v).map_err(|_| ViewError::Gds(format!("coordinate {} out of range", v)));
    let (x0, y0, x1, y1) = (c(r.x0)?, c(r.y0)?, c(r.x1)?, c(r.y1)?);
    Ok(GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    }))
}

/// Library with the tile as its only structure; database unit 1 nm.
pub fn library(tile: &Tile) -> Result<GdsLibrary, ViewError> {
    let mut lib = GdsLibrary::new("cliff_tiles");
    lib.units = GdsUnits::new(1e-3, 1e-9);
    let mut top = GdsStruct::new(tile.cell.name.clone());
    for s in &tile.cell.shapes {
        let (layer, datatype) = s.layer.gds();
        top.elems.push(boundary(layer, datatype, &s.rect)?);
    }
    for l in &tile.cell.labels {
        let (layer, _) = l.layer.gds();
        let (text, pin) = l.layer.label_pin().ok_or_else(|| {
            ViewError::Gds(format!(
                "label {} on {:?}, which takes no labels",
                l.text, l.layer
            ))
        })?;
        let (cx, cy) = l.rect.center();
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: l.text.clone(),
            layer,
            texttype: text,
            xy: GdsPoint::new(cx as i32, cy as i32),
            ..Default::default()
        }));
        top.elems.push(boundary(layer, pin, &l.rect)?);
    }
    lib.structs.push(top);
    Ok(lib)
}

pub fn write(tile: &Tile, path: &Path) -> Result<(), ViewError> {
    library(tile)?
        .save(path)
        .map_err(|e| ViewError::Gds(format!("{}: {:?}", path.display(), e)))
}
