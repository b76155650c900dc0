// ----------------------------------------------------------------------------
// fingers.rs   shared routing of a row of fingers with end dummies
// ----------------------------------------------------------------------------

use super::BuildError;
use crate::device::contact::{mcon_pad, M2_TRACK};
use crate::device::mos::finger_diffusion;
use crate::device::{Element, Flavour};
use crate::geom::{Cell, Rect};
use crate::tech::rules::*;
use crate::tech::Layer;
use crate::units::Nm;

/// Refuses a gate shorter than poly.1b or a finger narrower than difftap.2.
pub fn check_finger(w: Nm, l: Nm, width: &'static str) -> Result<(), BuildError> {
    if l.nm() < LVT_GATE_LENGTH.nm {
        return Err(BuildError::BelowRule {
            what: "gate length",
            nm: l.nm(),
            rule: LVT_GATE_LENGTH,
        });
    }
    if w.nm() < GATE_WIDTH_MIN.nm {
        return Err(BuildError::BelowRule {
            what: width,
            nm: w.nm(),
            rule: GATE_WIDTH_MIN,
        });
    }
    Ok(())
}

/// Heights below the diffusion: the dummies' poly contacts, then one li
/// space lower the licons of the gate bar, with the bar's poly around them.
#[derive(Debug, Clone, Copy)]
pub struct Plan {
    pub dummy_licon_y0: i64,
    pub bar_licon_y0: i64,
    pub bar: (i64, i64),
}

pub fn plan() -> Plan {
    let lc = LICON_SIZE.nm;
    let dummy_licon_y0 = -(POLY_LICON_TO_PDIFF.nm + lc);
    let bar_licon_y0 = dummy_licon_y0 - LI_SPACE.nm - lc;
    Plan {
        dummy_licon_y0,
        bar_licon_y0,
        bar: (
            bar_licon_y0 - POLY_ENCLOSE_LICON.nm,
            bar_licon_y0 + lc + POLY_ENCLOSE_LICON.nm,
        ),
    }
}

/// Owner of column j of a row whose fingers share drain columns in groups
/// i / 2, dummies first and last: None for a source (even) column, else the
/// role of the fingers on its drain. Each end column joins its dummy's outer
/// diffusion to the drain beside it.
pub fn drain_owner<T: Copy>(roles: &[T], j: usize) -> Option<T> {
    let n = roles.len();
    let j = j.clamp(1, n - 1);
    if j.is_multiple_of(2) {
        None
    } else if j == 1 {
        Some(roles[1])
    } else {
        Some(roles[j - 1])
    }
}

/// Left edges of the mcons beyond the row's end strips: the gate pad left of
/// the first strip, the left dummy's pad left of that and the right dummy's
/// pad right of the last strip, each a metal 1 space from its neighbour.
pub fn pad_columns(first: Rect, last: Rect) -> (i64, i64, i64) {
    let mc = MCON_SIZE.nm;
    let pad = M1_ENCLOSE_MCON_ONE_WAY.nm;
    let gate = first.x0 - M1_SPACE.nm - pad - mc;
    let left = gate - pad - M1_SPACE.nm - pad - mc;
    let right = last.x1 + M1_SPACE.nm + pad;
    (gate, left, right)
}

/// Li strap from a dummy's poly contact, under the end column and li.3 below
/// its strip, to an mcon pad at x beyond the row. Returns the pad.
pub fn dummy_strap(cell: &mut Cell, contact: Rect, x: i64) -> Rect {
    let reach = LI_ENCLOSE_LICON_ONE_WAY.nm;
    let strap = if x < contact.x0 {
        Rect::new(x, contact.y0, contact.x1 + reach, contact.y1)
    } else {
        Rect::new(contact.x0 - reach, contact.y0, x + MCON_SIZE.nm, contact.y1)
    };
    cell.add(Layer::Li, strap);
    mcon_pad(cell, x, contact.y0)
}

/// Li bar over a row of gate contacts at y, out to a metal 1 pad at x.
/// Returns the pad.
pub fn gate_bar(cell: &mut Cell, contacts: &[Rect], x: i64, y: i64) -> Rect {
    let reach = LI_ENCLOSE_LICON_ONE_WAY.nm;
    let pad = mcon_pad(cell, x, y);
    let (lo, hi) = contacts.iter().fold((x, x + MCON_SIZE.nm), |(lo, hi), c| {
        (lo.min(c.x0 - reach), hi.max(c.x1 + reach))
    });
    cell.add(Layer::Li, Rect::new(lo, y, hi, y + LICON_SIZE.nm));
    pad
}

/// Metal 2 track from y0 to y1 over a set of vias, with its end enclosure.
pub fn track_over(vias: &[Rect], track: (i64, i64)) -> Rect {
    let x0 = vias.iter().map(|v| v.x0).min().unwrap_or(0) - M2_ENCLOSE_VIA_ONE_WAY.nm;
    let x1 = vias.iter().map(|v| v.x1).max().unwrap_or(0) + M2_ENCLOSE_VIA_ONE_WAY.nm;
    Rect::new(x0, track.0, x1, track.1)
}

/// Track of M2_TRACK width whose lower edge is a metal 2 space above y.
pub fn track_above(y: i64) -> (i64, i64) {
    let y0 = y + M2_SPACE.nm;
    (y0, y0 + M2_TRACK)
}

/// One element per gate, left to right, from each gate's name prefix and
/// its drain, gate and source nets, numbered in turn for each prefix. Gate i
/// lies between columns i and i + 1, whose nets are `columns`, and takes its
/// share of their diffusion.
pub fn finger_elements(
    gates: &[[&str; 4]],
    columns: &[&str],
    flavour: Flavour,
    w: Nm,
    l: Nm,
) -> Vec<Element> {
    assert_eq!(columns.len(), gates.len() + 1, "one column more than the gates");
    let mut counts: Vec<(&str, usize)> = Vec::new();
    gates
        .iter()
        .enumerate()
        .map(|(i, [prefix, d, g, s])| {
            let (drain, source) = if columns[i] == *d { (i, i + 1) } else { (i + 1, i) };
            assert!(
                columns[drain] == *d && columns[source] == *s,
                "gate {} between {} and {} is drawn as {} and {}",
                i,
                columns[i],
                columns[i + 1],
                d,
                s
            );
            let k = match counts.iter_mut().find(|(p, _)| p == prefix) {
                Some(c) => {
                    c.1 += 1;
                    c.1
                }
                None => {
                    counts.push((prefix, 1));
                    1
                }
            };
            Element::mos(format!("{}{}", prefix, k), flavour, [d, g, s, "B"], w, l)
                .with_diffusion(finger_diffusion(w.nm(), gates.len(), drain, source))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn drain_owner_of_each_column() {
        let roles = ['D', 'A', 'B', 'B', 'A', 'D'];
        let owners: Vec<Option<char>> = (0..=roles.len()).map(|j| drain_owner(&roles, j)).collect();
        assert_eq!(
            owners,
            [Some('A'), Some('A'), None, Some('B'), None, Some('A'), Some('A')]
        );
    }

    #[test]
    fn pads_clear_each_other_and_the_strips() {
        let first = Rect::new(0, 0, 260, 1000);
        let last = Rect::new(5000, 0, 5260, 1000);
        let (gate, left, right) = pad_columns(first, last);
        let grown = |x: i64| Rect::at(x, 0, MCON_SIZE.nm, MCON_SIZE.nm).grow(M1_ENCLOSE_MCON_ONE_WAY.nm);
        assert_eq!(first.x0 - grown(gate).x1, M1_SPACE.nm);
        assert_eq!(grown(gate).x0 - grown(left).x1, M1_SPACE.nm);
        assert_eq!(grown(right).x0 - last.x1, M1_SPACE.nm);
    }
}
