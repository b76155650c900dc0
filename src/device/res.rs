// ----------------------------------------------------------------------------
// res.rs   res_xhigh_po strip with its slotted contact heads
// ----------------------------------------------------------------------------

use super::contact::mcon_column;
use super::XHIGH_PO_BINS;
use crate::geom::{snap_down, Cell, ContactKind, Rect};
use crate::tech::rules::*;
use crate::tech::Layer;

/// Licon slots across each contact head of a width bin, as many as fit
/// between the licon.8a enclosures at licon.2c spacing, None for a width
/// that is no bin.
pub fn slots(w: i64) -> Option<i64> {
    if !XHIGH_PO_BINS.contains(&w) {
        return None;
    }
    let room = w - 2 * POLY_ENCLOSE_LICON_ONE_WAY.nm + SLOT_SPACE.nm;
    Some(room / (SLOT_WIDTH.nm + SLOT_SPACE.nm))
}

/// Poly of a contact head beyond the resistor marker: one slot and its
/// licon.8a end enclosure. Magic reads the head 80 nm into the marker, so
/// this gives its 2.16 um head length (licon.1c + li.5).
pub const HEAD: i64 = SLOT_LENGTH.nm + POLY_ENCLOSE_LICON_ONE_WAY.nm;

/// Distance from the poly edge to the outer slot of a head.
pub fn slot_margin(w: i64) -> i64 {
    let n = slots(w).unwrap_or(1);
    let span = n * SLOT_WIDTH.nm + (n - 1) * SLOT_SPACE.nm;
    snap_down((w - span) / 2)
}

/// Smallest poly space between two strips of width w: poly.2 between
/// resistors, and licon.2c between the facing slots of neighbouring heads.
pub fn strip_space(w: i64) -> i64 {
    POLY_SPACE.nm.max(SLOT_SPACE.nm - 2 * slot_margin(w))
}

/// Drawn strip, for the routing above it.
#[derive(Debug, Clone, Copy)]
pub struct Strip {
    pub poly: Rect,
    /// Resistor marker over the body, whose length is the device's L.
    pub body: Rect,
    /// Metal 1 over the bottom and the top head.
    pub heads: [Rect; 2],
}

/// Draws a strip of width w whose body runs from y = 0 to y = l, with its
/// left edge at x0: poly, the marker, the slots of both heads, their li and
/// an mcon column with its metal 1. Implants, npc and urpm are left to the
/// caller, which draws them once over a whole array.
pub fn strip(cell: &mut Cell, x0: i64, w: i64, l: i64) -> Strip {
    let poly = Rect::new(x0, -HEAD, x0 + w, l + HEAD);
    let body = Rect::new(x0, 0, x0 + w, l);
    cell.add(Layer::Poly, poly);
    cell.add(Layer::PolyRes, body);

    // Slots end at the marker edge, where Magic ends the body
    let n = slots(w).unwrap_or(1);
    let first = x0 + slot_margin(w);
    let pitch = SLOT_WIDTH.nm + SLOT_SPACE.nm;
    let span = n * SLOT_WIDTH.nm + (n - 1) * SLOT_SPACE.nm;
    let reach = LI_ENCLOSE_LICON_ONE_WAY.nm;
    let mut heads = [Rect::new(0, 0, 0, 0); 2];
    for (k, (y0, y1)) in [(-SLOT_LENGTH.nm, 0), (l, l + SLOT_LENGTH.nm)]
        .into_iter()
        .enumerate()
    {
        for i in 0..n {
            cell.add(
                Layer::Licon,
                Rect::new(first + i * pitch, y0, first + i * pitch + SLOT_WIDTH.nm, y1),
            );
        }
        let li = Rect::new(first - reach, y0 - reach, first + span + reach, y1 + reach);
        cell.add(Layer::Li, li);
        cell.record(ContactKind::ResistorHead, Layer::Licon, li, n as usize);
        heads[k] = mcon_column(cell, li);
        cell.add(Layer::Met1, heads[k]);
    }
    Strip { poly, body, heads }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slots_fit_every_bin() {
        let counts: Vec<i64> = XHIGH_PO_BINS.iter().map(|&w| slots(w).unwrap()).collect();
        assert_eq!(counts, [1, 1, 2, 4, 8]);
        for w in XHIGH_PO_BINS {
            let n = slots(w).unwrap();
            let m = slot_margin(w);
            assert!(m >= POLY_ENCLOSE_LICON_ONE_WAY.nm, "{}", w);
            assert_eq!(2 * m + n * SLOT_WIDTH.nm + (n - 1) * SLOT_SPACE.nm, w, "{}", w);
        }
        assert_eq!(slots(1000), None);
        assert_eq!(strip_space(350), 350);
        assert_eq!(strip_space(690), POLY_SPACE.nm);
    }

    #[test]
    fn marker_and_heads() {
        let mut cell = Cell::new("s");
        let s = strip(&mut cell, 0, 1410, 10_000);
        assert_eq!(s.body, Rect::new(0, 0, 1410, 10_000));
        assert_eq!(s.poly.height(), 10_000 + 2 * 2080);
        let slots: Vec<&Rect> = cell.on(Layer::Licon).collect();
        assert_eq!(slots.len(), 4);
        for r in &slots {
            assert_eq!((r.width(), r.height()), (SLOT_WIDTH.nm, SLOT_LENGTH.nm));
            assert!(r.y1 <= 0 || r.y0 >= 10_000);
        }
        assert!(s.heads[0].y1 < s.heads[1].y0);

        // Slots and mcons of each head are groups of that head
        let groups: Vec<(Layer, usize)> = cell
            .contacts
            .iter()
            .filter(|g| g.kind == ContactKind::ResistorHead)
            .map(|g| (g.layer, g.count))
            .collect();
        let mcons = cell.on(Layer::Mcon).count() / 2;
        assert_eq!(
            groups,
            [
                (Layer::Licon, 2),
                (Layer::Mcon, mcons),
                (Layer::Licon, 2),
                (Layer::Mcon, mcons)
            ]
        );
        assert_eq!(cell.contacts.len(), 4);
    }
}
