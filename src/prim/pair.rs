// ----------------------------------------------------------------------------
// pair.rs   common-centroid pair with dummies
// ----------------------------------------------------------------------------

use super::fingers::{
    check_finger, dummy_strap, finger_elements, gate_bar, pad_columns, plan, track_above, track_over,
};
use super::{check_name, BuildError, Port, Subckt, Tile};
use crate::device::contact::{mcon_column, npc_over, poly_licon, via1, M2_TRACK};
use crate::device::mos::row;
use crate::device::tap::{ring, TapKind};
use crate::device::Flavour;
use crate::geom::{snap_down, Cell, Rect};
use crate::pin::Direction;
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::units::Nm;

/// Description of a pair: two matched devices A and B in ABBA rows of
/// two-finger units, a dummy gate at each end and one shared source.
#[derive(Debug, Clone, PartialEq)]
pub struct Pair {
    pub name: String,
    pub flavour: Flavour,
    pub w: Nm,
    pub l: Nm,
    /// Fingers of each device, an even number.
    pub fingers: u32,
    /// Draws a closed tap ring that is the body port.
    pub ring: bool,
}

/// Port order of the pair's subcircuit.
pub const PORTS: [&str; 6] = ["DA", "DB", "GA", "GB", "S", "B"];

/// Most fingers of one device, which keeps a row well inside GDS coordinates.
pub const MAX_FINGERS: u32 = 400;

/// Clearance from the routed core to the tap ring.
const RING_CLEARANCE: i64 = 400;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Role {
    A,
    B,
    Dummy,
}

impl Pair {
    pub fn check(&self) -> Result<(), BuildError> {
        check_name(&self.name)?;
        if self.fingers == 0 {
            return Err(BuildError::ZeroFingers);
        }
        if !self.fingers.is_multiple_of(2) {
            return Err(BuildError::Fingers {
                fingers: self.fingers,
            });
        }
        if self.fingers > MAX_FINGERS {
            return Err(BuildError::TooManyFingers {
                fingers: self.fingers,
                max: MAX_FINGERS,
            });
        }
        check_finger(self.w, self.l, "finger width")
    }

    /// Gate roles left to right. Fingers i = 1..2f share a drain column in
    /// groups i / 2, which alternate A, B, A and so on, so the row reads
    /// A BB AA BB A between the two dummies. Every source column then lies
    /// between one A and one B finger and carries equal current from both.
    fn roles(&self) -> Vec<Role> {
        let total = 2 * self.fingers as usize;
        let mut roles = vec![Role::Dummy];
        for i in 1..=total {
            roles.push(if (i / 2) % 2 == 0 { Role::A } else { Role::B });
        }
        roles.push(Role::Dummy);
        roles
    }

    pub fn build(&self) -> Result<Tile, BuildError> {
        self.check()?;
        let (w, l) = (self.w.nm(), self.l.nm());
        let roles = self.roles();
        let n = roles.len();
        let mut cell = Cell::new(self.name.clone());
        let r = row(&mut cell, self.flavour, w, l, n);

        let column_role = |j: usize| super::fingers::drain_owner(&roles, j);

        // Vertical plan below and above the diffusion
        let lc = LICON_SIZE.nm;
        let below = plan();
        let (pc_y0, bar_a_licon_y0, bar_a) = (below.dummy_licon_y0, below.bar_licon_y0, below.bar);
        let bar_b_y0 = w + POLY_ENDCAP.nm + POLY_SPACE.nm;
        let bar_b_licon_y0 = bar_b_y0 + POLY_ENCLOSE_LICON.nm;
        let bar_b = (bar_b_y0, bar_b_licon_y0 + lc + POLY_ENCLOSE_LICON.nm);
        let gate_licon_dx = |g: &Rect| g.x0 + snap_down((g.width() - lc) / 2);

        // Gates and poly contacts
        let mut bottom_pcs = Vec::new();
        let mut top_pcs = Vec::new();
        for (g, role) in r.gates.iter().zip(&roles) {
            let x = gate_licon_dx(g);
            match role {
                Role::Dummy => {
                    cell.add(
                        Layer::Poly,
                        Rect::new(g.x0, pc_y0 - POLY_ENCLOSE_LICON.nm, g.x1, w + POLY_ENDCAP.nm),
                    );
                    bottom_pcs.push(poly_licon(&mut cell, x, pc_y0));
                }
                Role::A => {
                    cell.add(Layer::Poly, Rect::new(g.x0, bar_a.0, g.x1, w + POLY_ENDCAP.nm));
                    bottom_pcs.push(poly_licon(&mut cell, x, bar_a_licon_y0));
                }
                Role::B => {
                    cell.add(Layer::Poly, Rect::new(g.x0, -POLY_ENDCAP.nm, g.x1, bar_b.1));
                    top_pcs.push(poly_licon(&mut cell, x, bar_b_licon_y0));
                }
            }
        }
        let span = |want: Role| {
            let xs: Vec<&Rect> = r
                .gates
                .iter()
                .zip(&roles)
                .filter(|(_, ro)| **ro == want)
                .map(|(g, _)| g)
                .collect();
            (
                xs.first().map(|g| g.x0).unwrap_or(0),
                xs.last().map(|g| g.x1).unwrap_or(0),
            )
        };
        let (a0, a1) = span(Role::A);
        let (b0, b1) = span(Role::B);
        cell.add(Layer::Poly, Rect::new(a0, bar_a.0, a1, bar_a.1));
        cell.add(Layer::Poly, Rect::new(b0, bar_b.0, b1, bar_b.1));
        npc_over(&mut cell, &bottom_pcs);
        npc_over(&mut cell, &top_pcs);

        // Metal 1 strips over every column
        let strips: Vec<Rect> = r.columns.iter().map(|c| mcon_column(&mut cell, *c)).collect();

        // Metal 2 tracks: source below, drains A and B above
        let s_track = {
            let y1 = bar_a.0 - M2_SPACE.nm;
            (y1 - M2_TRACK, y1)
        };
        let da_track = track_above(bar_b.1);
        let db_track = track_above(da_track.1);
        let mut s_vias = Vec::new();
        let mut da_vias = Vec::new();
        let mut db_vias = Vec::new();
        for (j, strip) in strips.iter().enumerate() {
            let cx = (strip.x0 + strip.x1) / 2;
            let (track, list, up) = match column_role(j) {
                None => (s_track, &mut s_vias, false),
                Some(Role::A) => (da_track, &mut da_vias, true),
                Some(_) => (db_track, &mut db_vias, true),
            };
            let cy = track.0 + M2_TRACK / 2;
            let v = via1(&mut cell, cx, cy);
            list.push(v);
            let m1 = if up {
                Rect::new(strip.x0, strip.y0, strip.x1, v.y1 + M1_ENCLOSE_VIA_ONE_WAY.nm)
            } else {
                Rect::new(strip.x0, v.y0 - M1_ENCLOSE_VIA_ONE_WAY.nm, strip.x1, strip.y1)
            };
            cell.add(Layer::Met1, m1);
        }

        // Dummy gates to the source track, each through a metal 1 drop from
        // its pad; the left pad clears the GA pad
        let (ga_x, left_x, right_x) = pad_columns(strips[0], strips[n]);
        let left_pc = bottom_pcs[0];
        let right_pc = bottom_pcs[bottom_pcs.len() - 1];
        for (pc, x) in [(left_pc, left_x), (right_pc, right_x)] {
            let pad = dummy_strap(&mut cell, pc, x);
            let v = via1(&mut cell, x + MCON_SIZE.nm / 2, s_track.0 + M2_TRACK / 2);
            s_vias.push(v);
            cell.add(
                Layer::Met1,
                Rect::new(pad.x0, v.y0 - M1_ENCLOSE_VIA_ONE_WAY.nm, pad.x1, pad.y1),
            );
        }

        let s_rect = track_over(&s_vias, s_track);
        let da_rect = track_over(&da_vias, da_track);
        let db_rect = track_over(&db_vias, db_track);
        for t in [s_rect, da_rect, db_rect] {
            cell.add(Layer::Met2, t);
        }

        // Gate bars in li, out to a metal 1 pad beyond each end of the row
        let a_pcs: Vec<Rect> = bottom_pcs
            .iter()
            .filter(|p| p.y0 == bar_a_licon_y0)
            .copied()
            .collect();
        let ga_pad = gate_bar(&mut cell, &a_pcs, ga_x, bar_a_licon_y0);
        let gb_x = strips[n].x1 + M1_SPACE.nm + M1_ENCLOSE_MCON_ONE_WAY.nm;
        let gb_pad = gate_bar(&mut cell, &top_pcs, gb_x, bar_b_licon_y0);

        // Body ring and well
        let core = cell
            .bbox_of(&[Layer::Diff, Layer::Poly, Layer::Li, Layer::Met1, Layer::Met2])
            .ok_or(BuildError::Empty)?;
        let body_shape = if self.ring {
            let kind = if self.flavour.is_p() {
                TapKind::Ntap
            } else {
                TapKind::Ptap
            };
            let drawn = ring(&mut cell, kind, core.grow(RING_CLEARANCE));
            if self.flavour.is_p() {
                cell.add(Layer::Nwell, drawn.outer.grow(NWELL_ENCLOSE_NTAP.nm));
            }
            Some((Layer::Met1, drawn.sides()[0]))
        } else {
            if self.flavour.is_p() {
                cell.add(Layer::Nwell, r.diff.grow(NWELL_ENCLOSE_PDIFF.nm).union(&core));
            }
            None
        };

        // Ports
        let ports = vec![
            Port::new("DA", Direction::Output, Some((Layer::Met2, da_rect))),
            Port::new("DB", Direction::Output, Some((Layer::Met2, db_rect))),
            Port::new("GA", Direction::Input, Some((Layer::Met1, ga_pad))),
            Port::new("GB", Direction::Input, Some((Layer::Met1, gb_pad))),
            Port::new("S", Direction::Inout, Some((Layer::Met2, s_rect))),
            Port::new("B", Direction::Bias, body_shape),
        ];

        // Subcircuit, one line per finger and dummy
        let gates: Vec<[&str; 4]> = roles
            .iter()
            .map(|role| match role {
                Role::A => ["XA", "DA", "GA", "S"],
                Role::B => ["XB", "DB", "GB", "S"],
                Role::Dummy => ["XD", "DA", "S", "DA"],
            })
            .collect();
        let columns: Vec<&str> = (0..=n)
            .map(|j| match column_role(j) {
                None => "S",
                Some(Role::A) => "DA",
                Some(_) => "DB",
            })
            .collect();
        let elements = finger_elements(&gates, &columns, self.flavour, self.w, self.l);
        Tile::new(cell, ports, Subckt::new(&self.name, &PORTS, elements))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::device::Element;

    fn pair(w: i64, l: i64, fingers: u32) -> Pair {
        Pair {
            name: "pair_t".into(),
            flavour: Flavour::NfetLvt,
            w: Nm::new(w).unwrap(),
            l: Nm::new(l).unwrap(),
            fingers,
            ring: true,
        }
    }

    #[test]
    fn gate_length_limit() {
        assert!(
            matches!(pair(1000, 345, 4).build(), Err(BuildError::BelowRule { rule, .. }) if rule.name == "poly.1b")
        );
        assert!(pair(1000, 350, 4).build().is_ok());
    }

    #[test]
    fn finger_width_limit() {
        assert!(
            matches!(pair(415, 500, 4).build(), Err(BuildError::BelowRule { rule, .. }) if rule.name == "difftap.2")
        );
        assert!(pair(420, 500, 4).build().is_ok());
    }

    #[test]
    fn finger_counts() {
        assert_eq!(pair(1000, 500, 0).build().err(), Some(BuildError::ZeroFingers));
        assert_eq!(
            pair(1000, 500, 3).build().err(),
            Some(BuildError::Fingers { fingers: 3 })
        );
        assert!(pair(1000, 500, 2).build().is_ok());
        assert!(pair(1000, 500, 6).build().is_ok());
        assert!(pair(1000, 500, MAX_FINGERS).check().is_ok());
        assert_eq!(
            pair(1000, 500, MAX_FINGERS + 2).check().err(),
            Some(BuildError::TooManyFingers {
                fingers: MAX_FINGERS + 2,
                max: MAX_FINGERS
            })
        );
    }

    #[test]
    fn rows_are_common_centroid() {
        for fingers in [2, 4, 6, 8] {
            let roles = pair(1000, 500, fingers).roles();
            let centroid = |want: Role| {
                let xs: Vec<f64> = roles
                    .iter()
                    .enumerate()
                    .filter(|(_, r)| **r == want)
                    .map(|(i, _)| i as f64)
                    .collect();
                xs.iter().sum::<f64>() / xs.len() as f64
            };
            assert_eq!(centroid(Role::A), centroid(Role::B));
            assert_eq!(roles.iter().filter(|r| **r == Role::A).count(), fingers as usize);
            assert_eq!(roles.first(), Some(&Role::Dummy));
            assert_eq!(roles.last(), Some(&Role::Dummy));

            // Each source column lies between one A and one B finger
            for j in (2..roles.len() - 1).step_by(2) {
                let mut pair = [roles[j - 1], roles[j]];
                pair.sort_by_key(|r| *r as u8);
                assert_eq!(pair, [Role::A, Role::B], "column {} of {} fingers", j, fingers);
            }
        }
    }

    #[test]
    fn pair_without_ring_has_no_tap() {
        let mut p = pair(1000, 500, 4);
        let with_ring = p.build().unwrap();
        assert!(with_ring.cell.on(Layer::Tap).count() > 0);
        p.ring = false;
        let bare = p.build().unwrap();
        assert_eq!(bare.cell.on(Layer::Tap).count(), 0);
        let body = bare.ports.iter().find(|port| port.name == "B").unwrap();
        assert!(body.shape.is_none());
        assert!(bare.subckt.ports.contains(&"B".to_string()));
    }

    #[test]
    fn dummies_are_off_and_put_no_gate_on_a_drain() {
        for flavour in [Flavour::NfetLvt, Flavour::PfetLvt] {
            let mut p = pair(1000, 350, 4);
            p.flavour = flavour;
            let t = p.build().unwrap();
            let dummies: Vec<_> = t
                .subckt
                .elements
                .iter()
                .filter_map(|e| match e {
                    Element::Mos { name, d, g, s, .. } if name.starts_with("XD") => {
                        Some((d.as_str(), g.as_str(), s.as_str()))
                    }
                    _ => None,
                })
                .collect();
            assert_eq!(dummies.len(), 2);
            for (d, g, s) in dummies {
                assert!(g != "DA" && g != "DB", "dummy gate on {}", g);
                assert_eq!((d, g, s), ("DA", "S", "DA"));
            }
        }
    }

    #[test]
    fn subcircuit_has_every_finger() {
        let t = pair(1000, 500, 4).build().unwrap();
        assert_eq!(t.subckt.elements.len(), 10);
        assert_eq!(t.subckt.ports, PORTS.to_vec());
        assert!(t.cell.shapes.iter().all(|s| s.rect.on_grid()));
    }
}
