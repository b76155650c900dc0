// ----------------------------------------------------------------------------
// tub.rs   deep n-well with an n-well ring around isolated p-wells
// ----------------------------------------------------------------------------

use super::guard::{body_devices_are, centred_in, core, CLEARANCE};
use super::unit::Unit;
use super::{check_name, BuildError, Port, Subckt, Tile};
use crate::device::tap::{ring, Ring, TapKind, RING_WIDTH};
use crate::device::Flavour;
use crate::geom::{Cell, Rect};
use crate::pin::Direction;
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::units::Nm;

/// Most holes of one tub.
pub const MAX_HOLES: u32 = 16;

/// Width of the n-well strip between two holes of one tub. The rule is
/// nwell.1 (840 nm), but Magic, reading the GDS for extraction, draws p-well
/// under every tap and diffusion outside the n-well, grown 130 nm, and then
/// closes gaps up to 840 nm. Two p+ rings difftap.11 from an 840 nm strip
/// are then joined across it and LVS finds their ports shorted. 1000 nm
/// keeps 160 nm clear of that closing.
pub const STRIP: Rule = Rule {
    name: "nwell.1 and Magic's 840 nm p-well closing",
    nm: 1000,
};

/// Drawn wells of a tub.
#[derive(Debug, Clone, Copy)]
pub struct Wells {
    pub dnwell: Rect,
    /// The n+ tap ring in the n-well, contacted to metal 1.
    pub tap: Ring,
}

/// Draws the deep n-well `dnwell`, n-well over all of it except the
/// `holes`, which become isolated p-wells, and an n+ tap ring in the n-well
/// ring. The n-well reaches nwell.5 beyond the deep n-well's edge, every hole
/// keeps nwell.6 inside it, and holes are at least nwell.2a wide and a
/// `STRIP` apart.
pub fn wells(cell: &mut Cell, dnwell: Rect, holes: &[Rect]) -> Result<Wells, BuildError> {
    for (what, nm) in [
        ("deep n-well width", dnwell.width()),
        ("deep n-well height", dnwell.height()),
    ] {
        if nm < DNWELL_WIDTH.nm {
            return Err(BuildError::BelowRule {
                what,
                nm,
                rule: DNWELL_WIDTH,
            });
        }
    }
    let keep_in = dnwell.grow(-DNWELL_ENCLOSE_NWELL_HOLE.nm);
    for (k, h) in holes.iter().enumerate() {
        for (what, nm) in [("hole width", h.width()), ("hole height", h.height())] {
            if nm < NWELL_SPACE.nm {
                return Err(BuildError::BelowRule {
                    what,
                    nm,
                    rule: NWELL_SPACE,
                });
            }
        }
        if h.x0 < keep_in.x0 || h.y0 < keep_in.y0 || h.x1 > keep_in.x1 || h.y1 > keep_in.y1 {
            return Err(BuildError::BadWells(format!(
                "hole {} comes closer than {} nm ({}) to the deep n-well's edge",
                k + 1,
                DNWELL_ENCLOSE_NWELL_HOLE.nm,
                DNWELL_ENCLOSE_NWELL_HOLE.name
            )));
        }
        for (m, g) in holes.iter().enumerate().skip(k + 1) {
            let gap = (g.x0 - h.x1).max(h.x0 - g.x1).max(g.y0 - h.y1).max(h.y0 - g.y1);
            if gap < STRIP.nm {
                return Err(BuildError::BadWells(format!(
                    "holes {} and {} are {} nm apart, under the {} nm n-well strip ({})",
                    k + 1,
                    m + 1,
                    gap,
                    STRIP.nm,
                    STRIP.name
                )));
            }
        }
    }

    cell.add(Layer::Dnwell, dnwell);

    // N-well over every grid cell of the outline that no hole covers,
    // merged along each row of cells
    let outer = dnwell.grow(NWELL_ENCLOSE_DNWELL.nm);
    let mut xs = vec![outer.x0, outer.x1];
    let mut ys = vec![outer.y0, outer.y1];
    for h in holes {
        xs.extend([h.x0, h.x1]);
        ys.extend([h.y0, h.y1]);
    }
    for v in [&mut xs, &mut ys] {
        v.sort_unstable();
        v.dedup();
    }
    for j in 0..ys.len() - 1 {
        let mut run: Option<(i64, i64)> = None;
        for i in 0..xs.len() - 1 {
            let c = Rect::new(xs[i], ys[j], xs[i + 1], ys[j + 1]);
            let open = holes
                .iter()
                .any(|h| h.x0 <= c.x0 && c.x1 <= h.x1 && h.y0 <= c.y0 && c.y1 <= h.y1);
            match (open, run) {
                (false, None) => run = Some((c.x0, c.x1)),
                (false, Some((x0, _))) => run = Some((x0, c.x1)),
                (true, Some((x0, x1))) => {
                    cell.add(Layer::Nwell, Rect::new(x0, ys[j], x1, ys[j + 1]));
                    run = None;
                }
                (true, None) => {}
            }
        }
        if let Some((x0, x1)) = run {
            cell.add(Layer::Nwell, Rect::new(x0, ys[j], x1, ys[j + 1]));
        }
    }

    // N+ ring in the band that holes keep clear, difftap.10 inside its edge
    let tap_hole = dnwell.grow(-(DNWELL_ENCLOSE_NWELL_HOLE.nm - NWELL_ENCLOSE_NTAP.nm));
    let tap = ring(cell, TapKind::Ntap, tap_hole);
    Ok(Wells { dnwell, tap })
}

/// Smallest hole around `contents`, with or without a p+ ring of its own.
pub fn min_hole(contents: &Tile, with_ring: bool) -> Result<(i64, i64), BuildError> {
    let c = core(&contents.cell).ok_or(BuildError::Empty)?;
    let margin = if with_ring {
        CLEARANCE.nm + RING_WIDTH + PTAP_TO_NWELL.nm
    } else {
        NDIFF_TO_NWELL.nm
    };
    Ok((
        (c.width() + 2 * margin).max(NWELL_SPACE.nm),
        (c.height() + 2 * margin).max(NWELL_SPACE.nm),
    ))
}

/// Puts each tile of `contents` in a hole of `hole` size in one row, and
/// draws the tub around them. With `with_ring`, each hole gets a p+ ring
/// difftap.11 inside its edge, which becomes the port `body` of its
/// contents; without, that port keeps the shape the contents give it, none
/// for a bare device, and a ring among the contents, such as a guard ring,
/// must tap the well. Ports of hole k are named with k appended, the n-well
/// tap is NW.
pub fn around(
    name: &str,
    contents: &[Tile],
    hole: (i64, i64),
    with_ring: bool,
    body: &str,
) -> Result<Tile, BuildError> {
    around_named(name, contents, hole, with_ring, body, true)
}

/// One tile in a tub of one hole, its ports keeping their names beside NW.
pub fn around_one(
    name: &str,
    inner: &Tile,
    hole: (i64, i64),
    with_ring: bool,
    body: &str,
) -> Result<Tile, BuildError> {
    around_named(name, std::slice::from_ref(inner), hole, with_ring, body, false)
}

fn around_named(
    name: &str,
    contents: &[Tile],
    hole: (i64, i64),
    with_ring: bool,
    body: &str,
    numbered: bool,
) -> Result<Tile, BuildError> {
    check_name(name)?;
    let count = contents.len() as u32;
    if count == 0 || count > MAX_HOLES {
        return Err(BuildError::Holes {
            count,
            max: MAX_HOLES,
        });
    }
    let (w, h) = hole;
    for inner in contents {
        if !inner.ports.iter().any(|p| p.name == body) {
            return Err(BuildError::NoBodyPort(body.to_string()));
        }
        body_devices_are(inner, body, Flavour::NfetLvt)?;
        let (min_w, min_h) = min_hole(inner, with_ring)?;
        for (what, nm, min) in [("hole width", w, min_w), ("hole height", h, min_h)] {
            if nm >= min {
                continue;
            }
            if min == NWELL_SPACE.nm {
                return Err(BuildError::BelowRule {
                    what,
                    nm,
                    rule: NWELL_SPACE,
                });
            }
            return Err(BuildError::TooSmall {
                what,
                nm,
                min,
                why: if with_ring {
                    "the contents, a p+ ring and the difftap.3 and difftap.11 clearances"
                } else {
                    "the contents and the difftap.9 clearance to the n-well"
                },
            });
        }
    }

    let mut cell = Cell::new(name);
    let holes: Vec<Rect> = (0..contents.len() as i64)
        .map(|k| Rect::at(k * (w + STRIP.nm), 0, w, h))
        .collect();
    let span = holes
        .iter()
        .copied()
        .reduce(|a, b| a.union(&b))
        .ok_or(BuildError::Empty)?;
    let drawn = wells(&mut cell, span.grow(DNWELL_ENCLOSE_NWELL_HOLE.nm), &holes)?;

    let mut ports = vec![Port {
        name: "NW".into(),
        direction: Direction::Bias,
        shape: Some((Layer::Met1, drawn.tap.sides()[0])),
    }];
    let mut sub_ports = vec!["NW".to_string()];
    let mut elements = Vec::new();
    for (k, (inner, hole)) in contents.iter().zip(&holes).enumerate() {
        let n = if numbered {
            (k + 1).to_string()
        } else {
            String::new()
        };
        let room = if with_ring {
            hole.grow(-(PTAP_TO_NWELL.nm + RING_WIDTH))
        } else {
            *hole
        };
        let drawn = if with_ring {
            Some(ring(&mut cell, TapKind::Ptap, room))
        } else {
            None
        };
        let t = centred_in(&mut cell, inner, room)?;
        for p in &inner.ports {
            ports.push(Port {
                name: format!("{}{}", p.name, n),
                direction: p.direction,
                shape: match (&drawn, p.name == body) {
                    (Some(r), true) => Some((Layer::Met1, r.sides()[0])),
                    _ => p.shape.map(|(layer, r)| (layer, t.apply(&r))),
                },
            });
        }
        sub_ports.extend(inner.subckt.ports.iter().map(|p| format!("{}{}", p, n)));
        for e in &inner.subckt.elements {
            let element = if numbered {
                format!("{}_{}", e.name(), n)
            } else {
                e.name().to_string()
            };
            elements.push(e.renamed(&element, |net| format!("{}{}", net, n)));
        }
    }
    for (k, p) in sub_ports.iter().enumerate() {
        if sub_ports[..k].contains(p) {
            return Err(BuildError::BadWells(format!("port {} appears twice", p)));
        }
    }
    let subckt = Subckt {
        name: name.to_string(),
        ports: sub_ports,
        elements,
        instances: Vec::new(),
    };
    Tile::new(cell, ports, subckt)
}

/// Description of a tub primitive: `holes` isolated p-wells of one size
/// in a row, each holding one nfet_01v8_lvt whose body is that well.
#[derive(Debug, Clone, PartialEq)]
pub struct Tub {
    pub name: String,
    pub holes: u32,
    pub hole_w: Nm,
    pub hole_h: Nm,
    pub w: Nm,
    pub l: Nm,
    /// Draws a p+ ring in each hole, the port B of that hole.
    pub ring: bool,
}

impl Tub {
    fn unit(&self) -> Unit {
        Unit {
            name: self.name.clone(),
            flavour: Flavour::NfetLvt,
            w: self.w,
            l: self.l,
        }
    }

    /// Smallest hole for this description's device and ring option.
    pub fn min_hole(&self) -> Result<(i64, i64), BuildError> {
        min_hole(&self.unit().build()?, self.ring)
    }

    pub fn check(&self) -> Result<(), BuildError> {
        self.build().map(|_| ())
    }

    pub fn build(&self) -> Result<Tile, BuildError> {
        check_name(&self.name)?;
        if self.holes == 0 || self.holes > MAX_HOLES {
            return Err(BuildError::Holes {
                count: self.holes,
                max: MAX_HOLES,
            });
        }
        let unit = self.unit().build()?;
        let contents = vec![unit; self.holes as usize];
        around(
            &self.name,
            &contents,
            (self.hole_w.nm(), self.hole_h.nm()),
            self.ring,
            "B",
        )
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Element;
    use crate::prim::rings::ptap_rings;

    fn tub(holes: u32, ring: bool) -> Tub {
        let mut t = Tub {
            name: "tub_t".into(),
            holes,
            hole_w: Nm::ZERO,
            hole_h: Nm::ZERO,
            w: Nm::new(1000).unwrap(),
            l: Nm::new(500).unwrap(),
            ring,
        };
        let (w, h) = t.min_hole().unwrap();
        t.hole_w = Nm::new(w + 500).unwrap();
        t.hole_h = Nm::new(h + 500).unwrap();
        t
    }

    fn in_hole(t: &Tile, n: usize) -> (i64, i64) {
        t.port_shape(&format!("D{}", n)).unwrap().center()
    }

    #[test]
    fn hole_at_and_just_under_its_minimum() {
        let mut t = tub(2, true);
        let (w, h) = t.min_hole().unwrap();
        t.hole_w = Nm::new(w).unwrap();
        t.hole_h = Nm::new(h).unwrap();
        assert!(t.build().is_ok());
        t.hole_w = Nm::new(w - 5).unwrap();
        assert!(
            matches!(t.build(), Err(BuildError::TooSmall { what: "hole width", nm, min, .. }) if nm == w - 5 && min == w)
        );
        t.hole_w = Nm::new(w).unwrap();
        t.hole_h = Nm::new(h - 5).unwrap();
        assert!(matches!(
            t.build(),
            Err(BuildError::TooSmall {
                what: "hole height",
                ..
            })
        ));
    }

    #[test]
    fn hole_without_ring_keeps_the_ndiff_clearance() {
        let mut t = tub(1, false);
        let (w, h) = t.min_hole().unwrap();
        t.hole_w = Nm::new(w).unwrap();
        t.hole_h = Nm::new(h).unwrap();
        let built = t.build().unwrap();
        let diff = *built.cell.on(Layer::Diff).next().unwrap();
        let hole_x0 = built
            .cell
            .on(Layer::Nwell)
            .map(|r| r.x1)
            .filter(|x| *x <= diff.x0)
            .max()
            .unwrap();
        assert!(diff.x0 - hole_x0 >= NDIFF_TO_NWELL.nm);
        t.hole_w = Nm::new(w - 5).unwrap();
        assert!(matches!(t.build(), Err(BuildError::TooSmall { .. })));
    }

    #[test]
    fn deep_nwell_under_its_width_is_refused() {
        let mut c = Cell::new("t");
        let narrow = Rect::new(0, 0, 2995, 8000);
        assert!(
            matches!(wells(&mut c, narrow, &[]), Err(BuildError::BelowRule { rule, nm: 2995, .. }) if rule.name == "dnwell.1")
        );
        let mut c = Cell::new("t");
        let low = Rect::new(0, 0, 8000, 2995);
        assert!(matches!(
            wells(&mut c, low, &[]),
            Err(BuildError::BelowRule {
                what: "deep n-well height",
                ..
            })
        ));
        let mut c = Cell::new("t");
        assert!(wells(&mut c, Rect::new(0, 0, 3000, 3000), &[]).is_ok());
    }

    #[test]
    fn holes_keep_their_rules() {
        let dn = Rect::new(0, 0, 20000, 8000);
        let hole = |x: i64, w: i64| Rect::new(x, 1030, x + w, 6970);
        let mut c = Cell::new("t");
        assert!(wells(&mut c, dn, &[hole(1030, 3000), hole(5030, 3000)]).is_ok());
        let mut c = Cell::new("t");
        assert!(matches!(
            wells(&mut c, dn, &[hole(1030, 3000), hole(5025, 3000)]),
            Err(BuildError::BadWells(_))
        ));
        let mut c = Cell::new("t");
        assert!(matches!(
            wells(&mut c, dn, &[hole(1025, 3000)]),
            Err(BuildError::BadWells(_))
        ));
        let mut c = Cell::new("t");
        assert!(
            matches!(wells(&mut c, dn, &[hole(1030, 1265)]), Err(BuildError::BelowRule { rule, .. }) if rule.name == "nwell.2a")
        );
        let mut c = Cell::new("t");
        assert!(wells(&mut c, dn, &[hole(1030, 1270)]).is_ok());
    }

    #[test]
    fn nwell_covers_all_but_the_holes() {
        let t = tub(3, true).build().unwrap();
        let dn = *t.cell.on(Layer::Dnwell).next().unwrap();
        let nwell_area: i64 = t.cell.on(Layer::Nwell).map(|r| r.width() * r.height()).sum();
        let outer = dn.grow(NWELL_ENCLOSE_DNWELL.nm);
        let (hw, hh) = (tub(3, true).hole_w.nm(), tub(3, true).hole_h.nm());
        assert_eq!(nwell_area, outer.width() * outer.height() - 3 * hw * hh);
        // No two n-well rectangles overlap
        let rects: Vec<Rect> = t.cell.on(Layer::Nwell).copied().collect();
        for (k, a) in rects.iter().enumerate() {
            assert!(rects[k + 1..].iter().all(|b| !a.overlaps(b)));
        }
    }

    #[test]
    fn each_hole_is_a_well_of_its_own() {
        let t = tub(2, true).build().unwrap();
        for n in [1, 2] {
            assert_eq!(ptap_rings(&t.cell, in_hole(&t, n)), Ok(1));
        }
        // Without its deep n-well every hole joins the substrate
        let mut bare = t.cell.clone();
        bare.shapes.retain(|s| s.layer != Layer::Dnwell);
        assert_eq!(ptap_rings(&bare, in_hole(&t, 1)), Ok(2));
        let open = tub(2, false).build().unwrap();
        assert_eq!(ptap_rings(&open.cell, in_hole(&open, 1)), Ok(0));
    }

    #[test]
    fn ports_and_devices_per_hole() {
        let t = tub(3, true).build().unwrap();
        assert_eq!(t.subckt.ports.len(), 1 + 3 * 4);
        assert_eq!(t.subckt.ports[0], "NW");
        assert_eq!(t.subckt.elements.len(), 3);
        for (k, e) in t.subckt.elements.iter().enumerate() {
            let Element::Mos { b, d, .. } = e else {
                panic!("{:?} is not a MOS", e);
            };
            assert_eq!(b, &format!("B{}", k + 1));
            assert_eq!(d, &format!("D{}", k + 1));
        }
        assert!(t.ports.iter().all(|p| p.shape.is_some()));
        let open = tub(3, false).build().unwrap();
        assert!(open.ports.iter().filter(|p| p.shape.is_none()).count() == 3);
    }

    #[test]
    fn guard_ring_is_the_only_tap_of_a_hole_without_its_ring() {
        use crate::prim::guard;
        use crate::prim::pair::Pair;
        let pair = |ring: bool| {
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
        };
        for (inner_ring, count) in [(false, 1), (true, 2)] {
            let guarded = guard::around("g", &pair(inner_ring), TapKind::Ptap, None, "B").unwrap();
            let hole = min_hole(&guarded, false).unwrap();
            let t = around("tub_t", &[guarded], hole, false, "B").unwrap();
            let s = t.port_shape("S1").unwrap();
            assert_eq!(ptap_rings(&t.cell, s.center()), Ok(count));
            let b = t.ports.iter().find(|p| p.name == "B1").unwrap();
            assert!(b.shape.is_some());
        }
    }

    #[test]
    fn pfet_in_a_hole_is_refused() {
        let unit = Unit {
            name: "u".into(),
            flavour: Flavour::PfetLvt,
            w: Nm::new(1000).unwrap(),
            l: Nm::new(500).unwrap(),
        }
        .build()
        .unwrap();
        assert!(matches!(
            around("t", &[unit], (8000, 8000), true, "B"),
            Err(BuildError::WrongFlavour { .. })
        ));
    }

    #[test]
    fn hole_counts() {
        assert!(tub(1, true).build().is_ok());
        let mut t = tub(1, true);
        t.holes = 0;
        assert_eq!(
            t.build().err(),
            Some(BuildError::Holes {
                count: 0,
                max: MAX_HOLES
            })
        );
        t.holes = MAX_HOLES + 1;
        assert!(matches!(t.build(), Err(BuildError::Holes { .. })));
    }
}
