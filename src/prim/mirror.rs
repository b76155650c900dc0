// ----------------------------------------------------------------------------
// mirror.rs   ratioed current mirror of interdigitated units
// ----------------------------------------------------------------------------

use super::fingers::{
    check_finger, drain_owner, dummy_strap, finger_elements, gate_bar, pad_columns, plan, track_above,
    track_over, Plan,
};
use super::guard;
use super::tub;
use super::{check_name, BuildError, Port, Subckt, Tile};
use crate::device::contact::{mcon_column, npc_over, poly_licon, via1, M2_TRACK};
use crate::device::mos::row;
use crate::device::tap::TapKind;
use crate::device::Flavour;
use crate::geom::{centered_row, snap_down, Cell, Rect};
use crate::pin::Direction;
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::units::Nm;

/// Description of a mirror 1:N of unit fingers: four reference fingers and
/// 4N output fingers in one row, a dummy gate at each end, one source. The
/// gates are one net; the diode connection of the reference is left to the
/// user.
#[derive(Debug, Clone, PartialEq)]
pub struct Mirror {
    pub name: String,
    pub flavour: Flavour,
    pub ratio: u32,
    pub w: Nm,
    pub l: Nm,
    /// Draws the body's tap ring: p+ around an NMOS, n+ in the n-well of a PMOS.
    pub ring: bool,
    /// Puts an NMOS mirror in a deep-n-well tub of its own.
    pub tub: bool,
}

/// Port order of the mirror's subcircuit; a mirror in a tub has NW first.
pub const PORTS: [&str; 5] = ["DR", "DO", "G", "S", "B"];

/// Reference fingers; two groups of two let every ratio be placed symmetric
/// about the centre.
pub const REFERENCE_FINGERS: u32 = 4;

/// Largest ratio, which keeps a row well inside GDS coordinates.
pub const MAX_RATIO: u32 = 64;

/// Width of the source bus under the row. The sources of all units return
/// through it, and its drop between reference and output units is the
/// mirror's main systematic error, so it is kept wide.
pub const SOURCE_BUS: i64 = 2000;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Reference,
    Output,
    Dummy,
}

impl Mirror {
    pub fn check(&self) -> Result<(), BuildError> {
        check_name(&self.name)?;
        if self.ratio == 0 || self.ratio > MAX_RATIO {
            return Err(BuildError::Ratio {
                ratio: self.ratio,
                max: MAX_RATIO,
            });
        }
        check_finger(self.w, self.l, "unit width")?;
        if self.tub && self.flavour.is_p() {
            return Err(BuildError::TubForPmos);
        }
        Ok(())
    }

    /// Gate roles left to right, dummies included. Fingers i = 1..F share
    /// a drain column in groups i / 2, so every source column lies between
    /// two fingers and carries the same current, and the end fingers share
    /// their drain with a dummy. The reference takes the two groups that
    /// start at finger p and end at finger F + 1 - p, p the even number
    /// nearest the middle of each half of the row.
    pub fn roles(&self) -> Vec<Role> {
        let fingers = (REFERENCE_FINGERS * (self.ratio + 1)) as usize;
        let p = 2 * ((self.ratio as usize + 2) / 2);
        let groups = [p / 2, (fingers - p) / 2];
        let mut roles = vec![Role::Dummy];
        for i in 1..=fingers {
            roles.push(if groups.contains(&(i / 2)) {
                Role::Reference
            } else {
                Role::Output
            });
        }
        roles.push(Role::Dummy);
        roles
    }

    pub fn build(&self) -> Result<Tile, BuildError> {
        self.check()?;
        let core = self.core()?;
        let kind = if self.flavour.is_p() {
            TapKind::Ntap
        } else {
            TapKind::Ptap
        };
        if self.tub {
            let hole = tub::min_hole(&core, self.ring)?;
            return tub::around_one(&self.name, &core, hole, self.ring, "B");
        }
        if self.ring {
            return guard::around(&self.name, &core, kind, None, "B");
        }
        Ok(core)
    }

    /// The row with its routing and no tap.
    fn core(&self) -> Result<Tile, BuildError> {
        let (w, l) = (self.w.nm(), self.l.nm());
        let roles = self.roles();
        let n = roles.len();
        let mut cell = Cell::new(self.name.clone());
        let r = row(&mut cell, self.flavour, w, l, n);

        // Dummies have both diffusions on the drain of the end finger
        let end_drain = if roles[1] == Role::Reference { "DR" } else { "DO" };
        let lc = LICON_SIZE.nm;
        let Plan {
            dummy_licon_y0: pc_y0,
            bar_licon_y0,
            bar,
        } = plan();

        // Gates, contacts and the gate bar
        let mut dummy_pcs = Vec::new();
        let mut bar_pcs = Vec::new();
        for (g, role) in r.gates.iter().zip(&roles) {
            let x = g.x0 + snap_down((g.width() - lc) / 2);
            if *role == Role::Dummy {
                cell.add(
                    Layer::Poly,
                    Rect::new(g.x0, pc_y0 - POLY_ENCLOSE_LICON.nm, g.x1, w + POLY_ENDCAP.nm),
                );
                dummy_pcs.push(poly_licon(&mut cell, x, pc_y0));
            } else {
                cell.add(Layer::Poly, Rect::new(g.x0, bar.0, g.x1, w + POLY_ENDCAP.nm));
                bar_pcs.push(poly_licon(&mut cell, x, bar_licon_y0));
            }
        }
        let first_gate = r.gates[1];
        let last_gate = r.gates[n - 2];
        cell.add(Layer::Poly, Rect::new(first_gate.x0, bar.0, last_gate.x1, bar.1));
        npc_over(&mut cell, &dummy_pcs);
        npc_over(&mut cell, &bar_pcs);

        // Metal 2: the source bus below, reference and output drains above
        let s_bus = {
            let y1 = bar.0 - M2_SPACE.nm;
            (y1 - SOURCE_BUS, y1)
        };
        let dr_track = track_above(w + POLY_ENDCAP.nm);
        let do_track = track_above(dr_track.1);
        let bus_vias = |cell: &mut Cell, cx: i64| -> Vec<Rect> {
            let lo = s_bus.0 + M2_ENCLOSE_VIA_ONE_WAY.nm;
            let hi = s_bus.1 - M2_ENCLOSE_VIA_ONE_WAY.nm;
            let pitch = VIA_SIZE.nm + VIA_SPACE.nm;
            centered_row(lo, hi, VIA_SIZE.nm, pitch)
                .into_iter()
                .map(|y| via1(cell, cx, y + VIA_SIZE.nm / 2))
                .collect()
        };

        // Metal 1 over every column, down to the bus or up to a drain track
        let strips: Vec<Rect> = r.columns.iter().map(|c| mcon_column(&mut cell, *c)).collect();
        let mut s_vias = Vec::new();
        let mut dr_vias = Vec::new();
        let mut do_vias = Vec::new();
        for (j, strip) in strips.iter().enumerate() {
            let cx = (strip.x0 + strip.x1) / 2;
            let m1 = match drain_owner(&roles, j) {
                None => {
                    let vias = bus_vias(&mut cell, cx);
                    let low = vias.iter().map(|v| v.y0).min().unwrap_or(strip.y0);
                    s_vias.extend(vias);
                    Rect::new(strip.x0, low - M1_ENCLOSE_VIA_ONE_WAY.nm, strip.x1, strip.y1)
                }
                Some(role) => {
                    let (track, list) = if role == Role::Reference {
                        (dr_track, &mut dr_vias)
                    } else {
                        (do_track, &mut do_vias)
                    };
                    let v = via1(&mut cell, cx, track.0 + M2_TRACK / 2);
                    list.push(v);
                    Rect::new(strip.x0, strip.y0, strip.x1, v.y1 + M1_ENCLOSE_VIA_ONE_WAY.nm)
                }
            };
            cell.add(Layer::Met1, m1);
        }

        // Dummy gates to the source bus, each through a metal 1 drop from
        // its pad; the left pad clears the gate pad
        let (g_x, left_x, right_x) = pad_columns(strips[0], strips[n]);
        for (pc, x) in [(dummy_pcs[0], left_x), (dummy_pcs[1], right_x)] {
            let pad = dummy_strap(&mut cell, pc, x);
            let vias = bus_vias(&mut cell, x + MCON_SIZE.nm / 2);
            let low = vias.iter().map(|v| v.y0).min().unwrap_or(pad.y0);
            s_vias.extend(vias);
            cell.add(
                Layer::Met1,
                Rect::new(pad.x0, low - M1_ENCLOSE_VIA_ONE_WAY.nm, pad.x1, pad.y1),
            );
        }
        let g_pad = gate_bar(&mut cell, &bar_pcs, g_x, bar_licon_y0);

        let s_rect = track_over(&s_vias, s_bus);
        let dr_rect = track_over(&dr_vias, dr_track);
        let do_rect = track_over(&do_vias, do_track);
        for t in [s_rect, dr_rect, do_rect] {
            cell.add(Layer::Met2, t);
        }
        if self.flavour.is_p() {
            let active = cell
                .bbox_of(&[Layer::Diff, Layer::Poly, Layer::Li, Layer::Met1, Layer::Met2])
                .ok_or(BuildError::Empty)?;
            cell.add(Layer::Nwell, r.diff.grow(NWELL_ENCLOSE_PDIFF.nm).union(&active));
        }

        let ports = vec![
            Port::new("DR", Direction::Input, Some((Layer::Met2, dr_rect))),
            Port::new("DO", Direction::Output, Some((Layer::Met2, do_rect))),
            Port::new("G", Direction::Inout, Some((Layer::Met1, g_pad))),
            Port::new("S", Direction::Inout, Some((Layer::Met2, s_rect))),
            Port::new("B", Direction::Bias, None),
        ];

        // Subcircuit, one line per finger and dummy
        let gates: Vec<[&str; 4]> = roles
            .iter()
            .map(|role| match role {
                Role::Reference => ["XR", "DR", "G", "S"],
                Role::Output => ["XO", "DO", "G", "S"],
                Role::Dummy => ["XD", end_drain, "S", end_drain],
            })
            .collect();
        let columns: Vec<&str> = (0..=n)
            .map(|j| match drain_owner(&roles, j) {
                None => "S",
                Some(Role::Reference) => "DR",
                Some(_) => "DO",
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
    use crate::prim::rings::ptap_rings;

    fn mirror(ratio: u32, w: i64) -> Mirror {
        Mirror {
            name: "mirror_t".into(),
            flavour: Flavour::NfetLvt,
            ratio,
            w: Nm::new(w).unwrap(),
            l: Nm::new(1000).unwrap(),
            ring: true,
            tub: false,
        }
    }

    fn centroid(roles: &[Role], want: Role) -> f64 {
        let xs: Vec<f64> = roles
            .iter()
            .enumerate()
            .filter(|(_, r)| **r == want)
            .map(|(i, _)| i as f64)
            .collect();
        xs.iter().sum::<f64>() / xs.len() as f64
    }

    #[test]
    fn zero_ratio_is_refused() {
        assert_eq!(
            mirror(0, 1000).build().err(),
            Some(BuildError::Ratio {
                ratio: 0,
                max: MAX_RATIO
            })
        );
        assert!(mirror(1, 1000).build().is_ok());
        assert!(matches!(
            mirror(MAX_RATIO + 1, 1000).check(),
            Err(BuildError::Ratio { .. })
        ));
        assert!(mirror(MAX_RATIO, 1000).check().is_ok());
    }

    #[test]
    fn unit_width_limit() {
        assert!(
            matches!(mirror(2, 415).build(), Err(BuildError::BelowRule { what: "unit width", rule, .. }) if rule.name == "difftap.2")
        );
        assert!(mirror(2, 420).build().is_ok());
    }

    #[test]
    fn reference_and_output_share_a_centroid() {
        for ratio in [1, 2, 4] {
            let roles = mirror(ratio, 1000).roles();
            let count = |want: Role| roles.iter().filter(|r| **r == want).count();
            assert_eq!(count(Role::Reference), 4);
            assert_eq!(count(Role::Output), 4 * ratio as usize);
            assert_eq!(centroid(&roles, Role::Reference), centroid(&roles, Role::Output));
            assert_eq!(roles.first(), Some(&Role::Dummy));
            assert_eq!(roles.last(), Some(&Role::Dummy));

            // Each source column lies between two fingers, each drain column
            // between two of one side or one finger and a dummy
            for j in (2..roles.len() - 1).step_by(2) {
                assert!(
                    roles[j - 1] != Role::Dummy && roles[j] != Role::Dummy,
                    "{} {}",
                    ratio,
                    j
                );
            }
            for j in (1..roles.len()).step_by(2) {
                let pair = [roles[j - 1], roles[j]];
                assert!(
                    pair[0] == pair[1] || pair.contains(&Role::Dummy),
                    "{} {}",
                    ratio,
                    j
                );
            }
        }
        use Role::{Dummy as D, Output as O, Reference as R};
        assert_eq!(mirror(1, 1000).roles(), [D, O, R, R, O, O, R, R, O, D]);
    }

    #[test]
    fn devices_per_ratio_and_dummies_off() {
        for ratio in [1, 2, 4] {
            let t = mirror(ratio, 1000).build().unwrap();
            let count = |p: &str| {
                t.subckt
                    .elements
                    .iter()
                    .filter(|e| e.name().starts_with(p))
                    .count()
            };
            assert_eq!(count("XR"), 4);
            assert_eq!(count("XO"), 4 * ratio as usize);
            assert_eq!(count("XD"), 2);
            for e in &t.subckt.elements {
                let Element::Mos { name, d, g, s, .. } = e else {
                    panic!("{:?} is not a MOS", e);
                };
                if name.starts_with("XD") {
                    assert_eq!((d.as_str(), g.as_str(), s.as_str()), ("DO", "S", "DO"));
                }
            }
        }
    }

    #[test]
    fn body_options() {
        let mut m = mirror(2, 1000);
        let ringed = m.build().unwrap();
        let s = ringed.port_shape("S").unwrap();
        assert_eq!(ptap_rings(&ringed.cell, s.center()), Ok(1));
        m.tub = true;
        let tubbed = m.build().unwrap();
        assert_eq!(tubbed.subckt.ports[0], "NW");
        assert_eq!(&tubbed.subckt.ports[1..], PORTS.map(String::from).as_slice());
        assert_eq!(tubbed.cell.on(Layer::Dnwell).count(), 1);
        let s = tubbed.port_shape("S").unwrap();
        assert_eq!(ptap_rings(&tubbed.cell, s.center()), Ok(1));
        m.ring = false;
        m.tub = false;
        let bare = m.build().unwrap();
        assert_eq!(bare.cell.on(Layer::Tap).count(), 0);
        let mut p = mirror(2, 1000);
        p.flavour = Flavour::PfetLvt;
        assert!(p.build().unwrap().cell.on(Layer::Nwell).count() >= 2);
        p.tub = true;
        assert_eq!(p.build().err(), Some(BuildError::TubForPmos));
    }

    #[test]
    fn every_source_column_has_bus_vias() {
        let t = mirror(1, 1000).build().unwrap();
        let bus = t.port_shape("S").unwrap();
        let on_bus = t.cell.on(Layer::Via).filter(|v| bus.overlaps(v)).count();
        // Four source columns and two dummy drops
        let per_column = centered_row(
            0,
            SOURCE_BUS - 2 * M2_ENCLOSE_VIA_ONE_WAY.nm,
            VIA_SIZE.nm,
            VIA_SIZE.nm + VIA_SPACE.nm,
        )
        .len();
        assert_eq!(on_bus, 6 * per_column);
    }
}
