// ----------------------------------------------------------------------------
// lef.rs   LEF abstract writer through lef21
// ----------------------------------------------------------------------------

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPoint, LefPort, LefShape,
};

use super::ViewError;
use crate::geom::Rect;
use crate::prim::Tile;
use crate::tech::Layer;

fn um(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3).normalize()
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(um(r.x0), um(r.y0)),
        LefPoint::new(um(r.x1), um(r.y1)),
    ))
}

fn layer_geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().unwrap_or("").to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

/// Macro with one PIN per labelled port and every other metal shape in OBS.
pub fn macro_of(tile: &Tile) -> Result<LefMacro, ViewError> {
    let bbox = tile
        .cell
        .bbox()
        .ok_or_else(|| ViewError::Lef("empty cell".into()))?;
    let mut m = LefMacro::new(tile.cell.name.clone());
    m.class = Some(LefMacroClass::Block { tp: None });
    m.foreign = Some(LefForeign {
        cell_name: tile.cell.name.clone(),
        pt: None,
        orient: Default::default(),
    });
    m.origin = Some(LefPoint::new(um(0), um(0)));
    m.size = Some((um(bbox.x1), um(bbox.y1)));

    let mut pin_shapes = Vec::new();
    for port in &tile.ports {
        let Some((layer, r)) = port.shape else { continue };
        let (direction, use_) = port.direction.lef();
        let pin = LefPin {
            name: port.name.clone(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: vec![layer_geometries(layer, &[r])],
            }],
            ..Default::default()
        };
        m.pins.push(pin);
        pin_shapes.push((layer, r));
    }

    let mut layers: Vec<Layer> = tile
        .cell
        .shapes
        .iter()
        .map(|s| s.layer)
        .filter(|l| l.is_metal())
        .collect();
    layers.sort();
    layers.dedup();
    for layer in layers {
        let rects: Vec<Rect> = tile
            .cell
            .on(layer)
            .filter(|r| !pin_shapes.contains(&(layer, **r)))
            .copied()
            .collect();
        if !rects.is_empty() {
            m.obs.push(layer_geometries(layer, &rects));
        }
    }
    Ok(m)
}

pub fn text(tile: &Tile) -> Result<String, ViewError> {
    let mut lib = LefLibrary::new();
    lib.version = Some(LefDecimal::new(58, 1));
    lib.bus_bit_chars = Some(('[', ']'));
    lib.divider_char = Some('/');
    lib.macros.push(macro_of(tile)?);
    lib.to_string().map_err(|e| ViewError::Lef(format!("{:?}", e)))
}

pub fn write(tile: &Tile, path: &Path) -> Result<(), ViewError> {
    std::fs::write(path, text(tile)?).map_err(|e| ViewError::Io(format!("{}: {}", path.display(), e)))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Flavour;
    use crate::prim::pair::Pair;
    use crate::units::Nm;

    #[test]
    fn every_labelled_port_is_a_pin() {
        let tile = Pair {
            name: "p".into(),
            flavour: Flavour::NfetLvt,
            w: Nm::new(1000).unwrap(),
            l: Nm::new(500).unwrap(),
            fingers: 2,
            ring: true,
        }
        .build()
        .unwrap();
        let lef = text(&tile).unwrap();
        for pin in ["DA", "DB", "GA", "GB", "S", "B"] {
            assert!(lef.contains(&format!("PIN {} ", pin)), "{}", pin);
        }
        assert!(lef.contains("CLASS BLOCK"));
        assert!(lef.contains("USE ANALOG"));
        assert!(lef.contains("OBS"));
        let bbox = tile.cell.bbox().unwrap();
        assert!(lef.contains(&format!("SIZE {} BY {}", um(bbox.x1), um(bbox.y1))));
    }
}
