// ----------------------------------------------------------------------------
// tap.rs   closed tap rings contacted to metal 1
// ----------------------------------------------------------------------------

use crate::geom::{centered_row, Cell, ContactKind, Rect};
use crate::tech::rules::*;
use crate::tech::Layer;

/// Tap polarity: p+ in p-substrate or p-well, n+ in n-well.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum TapKind {
    Ptap,
    Ntap,
}

/// Cross width of the ring: one licon and its tap enclosure on both sides.
pub const RING_WIDTH: i64 = LICON_SIZE.nm + 2 * DIFF_ENCLOSE_LICON_ONE_WAY.nm;

/// Drawn ring, for labels and the well around it.
#[derive(Debug, Clone, Copy)]
pub struct Ring {
    pub outer: Rect,
    pub inner: Rect,
}

impl Ring {
    /// The four sides of the ring, bottom, top, left, right.
    pub fn sides(&self) -> [Rect; 4] {
        let (o, i) = (self.outer, self.inner);
        [
            Rect::new(o.x0, o.y0, o.x1, i.y0),
            Rect::new(o.x0, i.y1, o.x1, o.y1),
            Rect::new(o.x0, i.y0, i.x0, i.y1),
            Rect::new(i.x1, i.y0, o.x1, i.y1),
        ]
    }
}

/// Draws a closed tap ring whose hole is `inner`.
pub fn ring(cell: &mut Cell, kind: TapKind, inner: Rect) -> Ring {
    let t = RING_WIDTH;
    let ring = Ring {
        outer: inner.grow(t),
        inner,
    };
    let o = ring.outer;
    let edge = DIFF_ENCLOSE_LICON_ONE_WAY.nm;
    let lc = LICON_SIZE.nm;

    // Tap, implant and metal 1 over the whole ring
    let (implant, enclose) = match kind {
        TapKind::Ptap => (Layer::Psdm, PSDM_ENCLOSE),
        TapKind::Ntap => (Layer::Nsdm, NSDM_ENCLOSE),
    };
    for side in ring.sides() {
        cell.add(Layer::Tap, side);
        cell.add(Layer::Met1, side);
        cell.add(implant, side.grow(enclose.nm));
    }

    // Li over the licon lines
    let li_rows = [
        Rect::new(o.x0 + edge, o.y0 + edge, o.x1 - edge, o.y0 + edge + lc),
        Rect::new(o.x0 + edge, o.y1 - edge - lc, o.x1 - edge, o.y1 - edge),
        Rect::new(o.x0 + edge, o.y0 + edge, o.x0 + edge + lc, o.y1 - edge),
        Rect::new(o.x1 - edge - lc, o.y0 + edge, o.x1 - edge, o.y1 - edge),
    ];
    for r in li_rows {
        cell.add(Layer::Li, r);
    }

    // Licons: rows kept one li enclosure from the corners, columns clear of the rows
    let row_lo = o.x0 + edge + LI_ENCLOSE_LICON_ONE_WAY.nm;
    let row_hi = o.x1 - edge - LI_ENCLOSE_LICON_ONE_WAY.nm;
    let col_lo = o.y0 + edge + lc + LICON_SPACE.nm;
    let col_hi = o.y1 - edge - lc - LICON_SPACE.nm;
    let pitch = lc + LICON_SPACE.nm;
    let licon_row = centered_row(row_lo, row_hi, lc, pitch);
    let licon_column = centered_row(col_lo, col_hi, lc, pitch);
    for x in &licon_row {
        cell.add(Layer::Licon, Rect::at(*x, o.y0 + edge, lc, lc));
        cell.add(Layer::Licon, Rect::at(*x, o.y1 - edge - lc, lc, lc));
    }
    for y in &licon_column {
        cell.add(Layer::Licon, Rect::at(o.x0 + edge, *y, lc, lc));
        cell.add(Layer::Licon, Rect::at(o.x1 - edge - lc, *y, lc, lc));
    }

    // Mcons on the same lines
    let mc = MCON_SIZE.nm;
    let mpitch = mc + MCON_SPACE.nm;
    let mcon_row = centered_row(o.x0 + edge, o.x1 - edge, mc, mpitch);
    let mcol_lo = o.y0 + edge + mc + MCON_SPACE.nm;
    let mcol_hi = o.y1 - edge - mc - MCON_SPACE.nm;
    let mcon_column = centered_row(mcol_lo, mcol_hi, mc, mpitch);
    for x in &mcon_row {
        cell.add(Layer::Mcon, Rect::at(*x, o.y0 + edge, mc, mc));
        cell.add(Layer::Mcon, Rect::at(*x, o.y1 - edge - mc, mc, mc));
    }
    for y in &mcon_column {
        cell.add(Layer::Mcon, Rect::at(o.x0 + edge, *y, mc, mc));
        cell.add(Layer::Mcon, Rect::at(o.x1 - edge - mc, *y, mc, mc));
    }

    // Contact groups, one per side and layer
    let [bottom, top, left, right] = ring.sides();
    for (side, licons, mcons) in [
        (bottom, &licon_row, &mcon_row),
        (top, &licon_row, &mcon_row),
        (left, &licon_column, &mcon_column),
        (right, &licon_column, &mcon_column),
    ] {
        cell.record(ContactKind::TapStrip, Layer::Licon, side, licons.len());
        cell.record(ContactKind::TapStrip, Layer::Mcon, side, mcons.len());
    }

    ring
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_side_records_its_contacts() {
        let mut cell = Cell::new("r");
        let drawn = ring(&mut cell, TapKind::Ptap, Rect::new(0, 0, 6000, 3000));
        assert_eq!(cell.contacts.len(), 8);
        for layer in [Layer::Licon, Layer::Mcon] {
            let groups: Vec<_> = cell.contacts.iter().filter(|g| g.layer == layer).collect();
            let regions: Vec<Rect> = groups.iter().map(|g| g.region).collect();
            assert_eq!(regions, drawn.sides());
            let recorded: usize = groups.iter().map(|g| g.count).sum();
            assert_eq!(recorded, cell.on(layer).count(), "{:?}", layer);
            for g in groups {
                let inside = cell
                    .on(layer)
                    .filter(|r| g.region.x0 <= r.x0 && r.x1 <= g.region.x1)
                    .filter(|r| g.region.y0 <= r.y0 && r.y1 <= g.region.y1)
                    .count();
                assert_eq!(inside, g.count, "{}", g);
            }
        }
    }
}
