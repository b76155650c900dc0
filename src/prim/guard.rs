// ----------------------------------------------------------------------------
// guard.rs   closed tap ring around a tile, the ring being the body port
// ----------------------------------------------------------------------------

use super::unit::Unit;
use super::{check_name, BuildError, Port, Subckt, Tile};
use crate::device::tap::{ring, TapKind};
use crate::device::{Element, Flavour};
use crate::geom::{snap_down, Cell, Rect, Transform};
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::units::Nm;

/// Clearance from the contents to the inside of a tap ring. The diffusion
/// to tap spacing is the widest of the spacings that apply (poly, li and
/// metal 1 need less), and it keeps the device's implant and lvt mask off
/// the ring's implant.
pub const CLEARANCE: Rule = DIFF_SPACE;

/// Layers that must keep clear of a tap ring drawn around a tile.
const CORE_LAYERS: [Layer; 10] = [
    Layer::Diff,
    Layer::Tap,
    Layer::Poly,
    Layer::Npc,
    Layer::Licon,
    Layer::Li,
    Layer::Mcon,
    Layer::Met1,
    Layer::Via,
    Layer::Met2,
];

/// Box of the shapes of a tile that a ring or a well edge must clear.
pub fn core(cell: &Cell) -> Option<Rect> {
    cell.bbox_of(&CORE_LAYERS)
}

/// Smallest inner size of a ring around `inner`.
pub fn min_inner(inner: &Tile) -> Result<(i64, i64), BuildError> {
    let c = core(&inner.cell).ok_or(BuildError::Empty)?;
    Ok((c.width() + 2 * CLEARANCE.nm, c.height() + 2 * CLEARANCE.nm))
}

/// Copy of a tile's shapes, moved so that its core is centred in `hole`.
pub(crate) fn centred_in(cell: &mut Cell, inner: &Tile, hole: Rect) -> Result<Transform, BuildError> {
    let c = core(&inner.cell).ok_or(BuildError::Empty)?;
    let t = Transform::translate(
        hole.x0 + snap_down((hole.width() - c.width()) / 2) - c.x0,
        hole.y0 + snap_down((hole.height() - c.height()) / 2) - c.y0,
    );
    let mut shapes = inner.cell.clone();
    shapes.labels.clear();
    cell.place(&shapes, t);
    Ok(t)
}

/// Refuses a tile with a device on the body net `body` of another flavour,
/// whose body a ring of the other polarity would not tap.
pub(crate) fn body_devices_are(inner: &Tile, body: &str, wanted: Flavour) -> Result<(), BuildError> {
    for e in &inner.subckt.elements {
        let Element::Mos { name, flavour, b, .. } = e else {
            continue;
        };
        if b == body && *flavour != wanted {
            return Err(BuildError::WrongFlavour {
                device: name.clone(),
                wanted: wanted.model(),
            });
        }
    }
    Ok(())
}

/// Draws a closed ring of `kind` around `inner` and makes it the port
/// `body` of the inner tile. `size` is the ring's inner width and height;
/// None draws the smallest. An n+ ring gets the n-well that it taps. The
/// inner tile's other ports and its subcircuit are kept as they are.
pub fn around(
    name: &str,
    inner: &Tile,
    kind: TapKind,
    size: Option<(i64, i64)>,
    body: &str,
) -> Result<Tile, BuildError> {
    check_name(name)?;
    if !inner.ports.iter().any(|p| p.name == body) {
        return Err(BuildError::NoBodyPort(body.to_string()));
    }
    let wanted = match kind {
        TapKind::Ptap => Flavour::NfetLvt,
        TapKind::Ntap => Flavour::PfetLvt,
    };
    body_devices_are(inner, body, wanted)?;
    let (min_w, min_h) = min_inner(inner)?;
    let (w, h) = size.unwrap_or((min_w, min_h));
    let why = "the contents and the difftap.3 clearance to the ring";
    if w < min_w {
        return Err(BuildError::TooSmall {
            what: "ring inner width",
            nm: w,
            min: min_w,
            why,
        });
    }
    if h < min_h {
        return Err(BuildError::TooSmall {
            what: "ring inner height",
            nm: h,
            min: min_h,
            why,
        });
    }

    let mut cell = Cell::new(name);
    let hole = Rect::at(0, 0, w, h);
    let t = centred_in(&mut cell, inner, hole)?;
    let drawn = ring(&mut cell, kind, hole);
    if kind == TapKind::Ntap {
        cell.add(Layer::Nwell, drawn.outer.grow(NWELL_ENCLOSE_NTAP.nm));
    }

    let ports = inner
        .ports
        .iter()
        .map(|p| Port {
            name: p.name.clone(),
            direction: p.direction,
            shape: if p.name == body {
                Some((Layer::Met1, drawn.sides()[0]))
            } else {
                p.shape.map(|(layer, r)| (layer, t.apply(&r)))
            },
        })
        .collect();
    let subckt = Subckt {
        name: name.to_string(),
        ports: inner.subckt.ports.clone(),
        elements: inner.subckt.elements.clone(),
        instances: Vec::new(),
    };
    Tile::new(cell, ports, subckt)
}

/// Description of a guard ring primitive: a ring of `kind` with an inner
/// size, around one device whose body is the ring. A p+ ring holds an
/// nfet_01v8_lvt in the substrate, an n+ ring a pfet_01v8_lvt in its n-well.
#[derive(Debug, Clone, PartialEq)]
pub struct GuardRing {
    pub name: String,
    pub kind: TapKind,
    pub inner_w: Nm,
    pub inner_h: Nm,
    pub w: Nm,
    pub l: Nm,
}

impl GuardRing {
    fn unit(&self) -> Unit {
        Unit {
            name: self.name.clone(),
            flavour: match self.kind {
                TapKind::Ptap => Flavour::NfetLvt,
                TapKind::Ntap => Flavour::PfetLvt,
            },
            w: self.w,
            l: self.l,
        }
    }

    /// Checks the description, the inner size included, without drawing it.
    pub fn check(&self) -> Result<(), BuildError> {
        self.build().map(|_| ())
    }

    pub fn build(&self) -> Result<Tile, BuildError> {
        check_name(&self.name)?;
        let inner = self.unit().build()?;
        around(
            &self.name,
            &inner,
            self.kind,
            Some((self.inner_w.nm(), self.inner_h.nm())),
            "B",
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::prim::pair::Pair;
    use crate::prim::rings::ptap_rings;

    fn guard(kind: TapKind, inner: i64) -> GuardRing {
        GuardRing {
            name: "guard_t".into(),
            kind,
            inner_w: Nm::new(inner).unwrap(),
            inner_h: Nm::new(inner).unwrap(),
            w: Nm::new(1000).unwrap(),
            l: Nm::new(500).unwrap(),
        }
    }

    fn pair(ring: bool) -> Tile {
        Pair {
            name: "pair_t".into(),
            flavour: Flavour::NfetLvt,
            w: Nm::new(1000).unwrap(),
            l: Nm::new(500).unwrap(),
            fingers: 4,
            ring,
        }
        .build()
        .unwrap()
    }

    fn centre_of(t: &Tile, port: &str) -> (i64, i64) {
        t.port_shape(port).unwrap().center()
    }

    #[test]
    fn inner_size_at_and_under_its_minimum() {
        let unit = guard(TapKind::Ptap, 4000).unit().build().unwrap();
        let (min_w, min_h) = min_inner(&unit).unwrap();
        let mut g = guard(TapKind::Ptap, 4000);
        g.inner_w = Nm::new(min_w).unwrap();
        g.inner_h = Nm::new(min_h).unwrap();
        assert!(g.build().is_ok());
        g.inner_w = Nm::new(min_w - 5).unwrap();
        assert!(matches!(
            g.build(),
            Err(BuildError::TooSmall {
                what: "ring inner width",
                ..
            })
        ));
        g.inner_w = Nm::new(min_w).unwrap();
        g.inner_h = Nm::new(min_h - 5).unwrap();
        assert!(matches!(
            g.build(),
            Err(BuildError::TooSmall {
                what: "ring inner height",
                ..
            })
        ));
    }

    #[test]
    fn smallest_inner_size_agrees_with_the_hand_value() {
        // doc/wells.md, section 1: a 1 um by 0.5 um unit spans 1485 nm from
        // its gate pad to its diffusion and 1635 nm from the npc under its
        // gate contact to the poly end cap, plus 270 nm on each side
        let unit = guard(TapKind::Ptap, 4000).unit().build().unwrap();
        assert_eq!(min_inner(&unit).unwrap(), (2025, 2175));
        let tub_hole = crate::prim::tub::min_hole(&unit, true).unwrap();
        assert_eq!(tub_hole, (2865, 3015));
    }

    #[test]
    fn contents_keep_their_clearance_on_every_side() {
        let g = guard(TapKind::Ptap, 6000).build().unwrap();
        let taps: Vec<Rect> = g.cell.on(Layer::Tap).copied().collect();
        let diff: Vec<Rect> = g.cell.on(Layer::Diff).copied().collect();
        assert_eq!(diff.len(), 1);
        for t in &taps {
            assert!(!t.grow(CLEARANCE.nm).overlaps(&diff[0]), "{:?} {:?}", t, diff[0]);
        }
    }

    #[test]
    fn n_ring_sits_in_its_well_with_a_pfet() {
        let g = guard(TapKind::Ntap, 5000).build().unwrap();
        assert_eq!(g.cell.on(Layer::Nwell).count(), 1);
        assert_eq!(g.cell.on(Layer::Nsdm).count(), 4);
        let nwell = *g.cell.on(Layer::Nwell).next().unwrap();
        assert!(g
            .cell
            .on(Layer::Tap)
            .all(|t| t.x0 - nwell.x0 >= NWELL_ENCLOSE_NTAP.nm));
        assert!(g.subckt.elements.iter().all(|e| matches!(
            e,
            crate::device::Element::Mos {
                flavour: Flavour::PfetLvt,
                ..
            }
        )));
    }

    #[test]
    fn body_port_is_the_ring() {
        let g = guard(TapKind::Ptap, 5000).build().unwrap();
        let b = g.ports.iter().find(|p| p.name == "B").unwrap();
        assert!(matches!(b.shape, Some((Layer::Met1, _))));
        assert!(g.port_shape("B").is_some() && g.port_shape("X").is_none());
        assert!(g.cell.labels.iter().any(|l| l.text == "B"));
        assert_eq!(g.subckt.ports, vec!["D", "G", "S", "B"]);
    }

    #[test]
    fn ring_of_the_wrong_polarity_is_refused() {
        let unit = guard(TapKind::Ptap, 4000).unit().build().unwrap();
        assert!(matches!(
            around("g", &unit, TapKind::Ntap, None, "B"),
            Err(BuildError::WrongFlavour { .. })
        ));
        let unit = guard(TapKind::Ntap, 4000).unit().build().unwrap();
        assert!(matches!(
            around("g", &unit, TapKind::Ptap, None, "B"),
            Err(BuildError::WrongFlavour { .. })
        ));
        assert!(around("g", &unit, TapKind::Ntap, None, "B").is_ok());
    }

    #[test]
    fn missing_body_port_is_refused() {
        let inner = pair(false);
        assert_eq!(
            around("g", &inner, TapKind::Ptap, None, "BULK").err(),
            Some(BuildError::NoBodyPort("BULK".into()))
        );
    }

    #[test]
    fn ring_count_of_a_pair_inside_a_guard_ring() {
        let bare = around("g", &pair(false), TapKind::Ptap, None, "B").unwrap();
        assert_eq!(ptap_rings(&bare.cell, centre_of(&bare, "S")), Ok(1));
        let ringed = around("g", &pair(true), TapKind::Ptap, None, "B").unwrap();
        assert_eq!(ptap_rings(&ringed.cell, centre_of(&ringed, "S")), Ok(2));
    }
}
