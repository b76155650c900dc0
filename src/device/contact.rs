// ----------------------------------------------------------------------------
// contact.rs   contact and via stacks drawn from the rules
// ----------------------------------------------------------------------------

use crate::geom::{centered_row, Cell, ContactKind, Rect};
use crate::tech::rules::*;
use crate::tech::Layer;

/// Width of a metal 1 strip that takes both mcons and vias.
pub const M1_STRIP: i64 = VIA_SIZE.nm + 2 * M1_ENCLOSE_VIA.nm;

/// Width of a metal 2 track that takes vias.
pub const M2_TRACK: i64 = VIA_SIZE.nm + 2 * M2_ENCLOSE_VIA.nm;

/// Column of licons at x0 on diffusion spanning [y0, y1], with its li strip.
pub fn diff_column(cell: &mut Cell, x0: i64, y0: i64, y1: i64) -> Rect {
    let size = LICON_SIZE.nm;
    let ys = centered_row(
        y0 + DIFF_ENCLOSE_LICON.nm,
        y1 - DIFF_ENCLOSE_LICON.nm,
        size,
        size + LICON_SPACE.nm,
    );
    for y in &ys {
        cell.add(Layer::Licon, Rect::at(x0, *y, size, size));
    }
    let top = ys.last().copied().unwrap_or(y0) + size;
    let bottom = ys.first().copied().unwrap_or(y0);
    let li = Rect::new(
        x0,
        bottom - LI_ENCLOSE_LICON_ONE_WAY.nm,
        x0 + size,
        top + LI_ENCLOSE_LICON_ONE_WAY.nm,
    );
    cell.add(Layer::Li, li);
    cell.record(ContactKind::DiffColumn, Layer::Licon, li, ys.len());
    li
}

/// Column of mcons inside a vertical li strip, and the metal 1 strip over them.
/// The mcons are recorded as a group of the same kind as the licons drawn
/// under that strip, a diffusion column where there are none.
pub fn mcon_column(cell: &mut Cell, li: Rect) -> Rect {
    let size = MCON_SIZE.nm;
    let x = li.x0 + (li.width() - size) / 2;
    let ys = centered_row(li.y0, li.y1, size, size + MCON_SPACE.nm);
    for y in &ys {
        cell.add(Layer::Mcon, Rect::at(x, *y, size, size));
    }
    let kind = cell
        .contacts
        .iter()
        .rev()
        .find(|g| g.layer == Layer::Licon && g.region == li)
        .map_or(ContactKind::DiffColumn, |g| g.kind);
    cell.record(kind, Layer::Mcon, li, ys.len());
    let cx = x + size / 2;
    Rect::new(
        cx - M1_STRIP / 2,
        ys.first().copied().unwrap_or(li.y0) - M1_ENCLOSE_MCON_ONE_WAY.nm,
        cx + M1_STRIP / 2,
        ys.last().copied().unwrap_or(li.y0) + size + M1_ENCLOSE_MCON_ONE_WAY.nm,
    )
}

/// Poly contact whose licon has its lower-left corner at (x, y), with its npc.
pub fn poly_licon(cell: &mut Cell, x: i64, y: i64) -> Rect {
    let licon = Rect::at(x, y, LICON_SIZE.nm, LICON_SIZE.nm);
    cell.add(Layer::Licon, licon);
    cell.record(ContactKind::PolyContact, Layer::Licon, licon, 1);
    licon
}

/// Nitride poly cut around a group of poly licons.
pub fn npc_over(cell: &mut Cell, licons: &[Rect]) {
    if let Some(r) = licons.iter().copied().reduce(|a, b| a.union(&b)) {
        cell.add(Layer::Npc, r.grow(NPC_ENCLOSE_POLY_LICON.nm));
    }
}

/// Square mcon at (x, y) with a metal 1 pad that meets the area rule.
pub fn mcon_pad(cell: &mut Cell, x: i64, y: i64) -> Rect {
    let size = MCON_SIZE.nm;
    cell.add(Layer::Mcon, Rect::at(x, y, size, size));
    let pad = Rect::at(x, y, size, size).grow(M1_ENCLOSE_MCON_ONE_WAY.nm);
    cell.add(Layer::Met1, pad);
    cell.record(ContactKind::Pad, Layer::Mcon, pad, 1);
    pad
}

/// Via 1 centred at (cx, cy).
pub fn via1(cell: &mut Cell, cx: i64, cy: i64) -> Rect {
    let half = VIA_SIZE.nm / 2;
    let r = Rect::new(cx - half, cy - half, cx + half, cy + half);
    cell.add(Layer::Via, r);
    r
}
