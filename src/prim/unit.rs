// ----------------------------------------------------------------------------
// unit.rs   one MOS device with its terminals on metal 1
// ----------------------------------------------------------------------------

use super::fingers::check_finger;
use super::{check_name, BuildError, Port, Subckt, Tile};
use crate::device::contact::{mcon_column, mcon_pad, npc_over, poly_licon};
use crate::device::mos::{finger_diffusion, row};
use crate::device::{Element, Flavour};
use crate::geom::{snap_down, Cell, Rect};
use crate::pin::Direction;
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::units::{Nm, GRID_NM};

/// One device of one finger: source column left, drain column right, the
/// gate contacted below the diffusion and brought out left of the source.
/// It draws no well and no tap; the guard ring or tub around it does.
#[derive(Debug, Clone, PartialEq)]
pub struct Unit {
    pub name: String,
    pub flavour: Flavour,
    pub w: Nm,
    pub l: Nm,
}

/// Port order of the unit's subcircuit.
pub const PORTS: [&str; 4] = ["D", "G", "S", "B"];

/// Widest finger a unit takes, which keeps its columns inside GDS coordinates.
pub const MAX_WIDTH_NM: i64 = 100_000;

/// Longest gate a unit takes.
pub const MAX_LENGTH_NM: i64 = 20_000;

impl Unit {
    pub fn check(&self) -> Result<(), BuildError> {
        check_name(&self.name)?;
        check_finger(self.w, self.l, "finger width")?;
        if self.w.nm() > MAX_WIDTH_NM {
            return Err(BuildError::TooLarge {
                what: "finger width",
                nm: self.w.nm(),
                max: MAX_WIDTH_NM,
            });
        }
        if self.l.nm() > MAX_LENGTH_NM {
            return Err(BuildError::TooLarge {
                what: "gate length",
                nm: self.l.nm(),
                max: MAX_LENGTH_NM,
            });
        }
        Ok(())
    }

    pub fn build(&self) -> Result<Tile, BuildError> {
        self.check()?;
        let (w, l) = (self.w.nm(), self.l.nm());
        let mut cell = Cell::new(self.name.clone());
        let r = row(&mut cell, self.flavour, w, l, 1);
        let gate = r.gates[0];

        // Metal 1 over both columns, lengthened to the area rule when short
        let strips: Vec<Rect> = r
            .columns
            .iter()
            .map(|c| {
                let s = mcon_column(&mut cell, *c);
                let short = M1_AREA_NM2 - s.width() * s.height();
                let s = if short > 0 {
                    let grow = (short + s.width() - 1) / s.width();
                    let grow = (grow + GRID_NM - 1) / GRID_NM * GRID_NM;
                    Rect::new(s.x0, s.y0, s.x1, s.y1 + grow)
                } else {
                    s
                };
                cell.add(Layer::Met1, s);
                s
            })
            .collect();

        // Gate: poly down to a contact under the diffusion, li strap under
        // the source column to a metal 1 pad beyond the row
        let lc = LICON_SIZE.nm;
        let pc_y0 = -(POLY_LICON_TO_PDIFF.nm + lc);
        let pc_x = gate.x0 + snap_down((gate.width() - lc) / 2);
        cell.add(
            Layer::Poly,
            Rect::new(
                gate.x0,
                pc_y0 - POLY_ENCLOSE_LICON.nm,
                gate.x1,
                w + POLY_ENDCAP.nm,
            ),
        );
        let pc = poly_licon(&mut cell, pc_x, pc_y0);
        npc_over(&mut cell, &[pc]);
        let mc = MCON_SIZE.nm;
        let g_x = strips[0].x0 - M1_SPACE.nm - M1_ENCLOSE_MCON_ONE_WAY.nm - mc;
        cell.add(
            Layer::Li,
            Rect::new(g_x, pc.y0, pc.x1 + LI_ENCLOSE_LICON_ONE_WAY.nm, pc.y1),
        );
        let g_pad = mcon_pad(&mut cell, g_x, pc.y0);

        let ports = vec![
            Port::new("D", Direction::Inout, Some((Layer::Met1, strips[1]))),
            Port::new("G", Direction::Input, Some((Layer::Met1, g_pad))),
            Port::new("S", Direction::Inout, Some((Layer::Met1, strips[0]))),
            Port::new("B", Direction::Bias, None),
        ];
        let subckt = Subckt {
            name: self.name.clone(),
            ports: PORTS.iter().map(|p| p.to_string()).collect(),
            elements: vec![
                Element::mos("XM1", self.flavour, ["D", "G", "S", "B"], self.w, self.l)
                    .with_diffusion(finger_diffusion(w, 1, 1, 0)),
            ],
            instances: Vec::new(),
        };
        Tile::new(cell, ports, subckt)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn unit(w: i64, l: i64) -> Unit {
        Unit {
            name: "unit_t".into(),
            flavour: Flavour::NfetLvt,
            w: Nm::new(w).unwrap(),
            l: Nm::new(l).unwrap(),
        }
    }

    #[test]
    fn limits_of_width_and_length() {
        assert!(
            matches!(unit(415, 500).build(), Err(BuildError::BelowRule { rule, .. }) if rule.name == "difftap.2")
        );
        assert!(unit(420, 500).build().is_ok());
        assert!(
            matches!(unit(1000, 345).build(), Err(BuildError::BelowRule { rule, .. }) if rule.name == "poly.1b")
        );
        assert!(unit(1000, 350).build().is_ok());
        assert!(matches!(
            unit(MAX_WIDTH_NM + 5, 500).check(),
            Err(BuildError::TooLarge { .. })
        ));
    }

    #[test]
    fn narrow_unit_meets_the_metal_area() {
        let t = unit(420, 350).build().unwrap();
        for name in ["D", "S", "G"] {
            let r = t.port_shape(name).unwrap();
            assert!(r.width() * r.height() >= M1_AREA_NM2, "{} {:?}", name, r);
        }
    }

    #[test]
    fn one_device_on_its_ports() {
        let t = unit(1000, 500).build().unwrap();
        assert_eq!(t.subckt.ports, PORTS.to_vec());
        assert_eq!(t.subckt.elements.len(), 1);
        assert!(t.cell.shapes.iter().all(|s| s.rect.on_grid()));
        assert_eq!(t.cell.on(Layer::Tap).count(), 0);
        assert_eq!(t.cell.on(Layer::Nwell).count(), 0);
    }
}
