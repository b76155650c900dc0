// ----------------------------------------------------------------------------
// mos.rs   one diffusion row of lvt MOS fingers
// ----------------------------------------------------------------------------

use super::contact::diff_column;
use super::Flavour;
use crate::geom::{Cell, Rect};
use crate::tech::rules::*;
use crate::tech::Layer;

/// Width of a contacted diffusion column between two gates.
pub const INNER_COLUMN: i64 = 2 * LICON_TO_GATE.nm + LICON_SIZE.nm;

/// Width of a contacted diffusion column at the end of the row.
pub const END_COLUMN: i64 = LICON_TO_GATE.nm + LICON_SIZE.nm + DIFF_ENCLOSE_LICON_ONE_WAY.nm;

/// Geometry of a drawn row, for the primitive that routes it.
#[derive(Debug, Clone)]
pub struct Row {
    pub diff: Rect,
    /// Gate areas, poly over diffusion, left to right.
    pub gates: Vec<Rect>,
    /// Li strip of each contacted column, one more than the gates.
    pub columns: Vec<Rect>,
}

/// Draws diffusion, contacts, implant and lvt mask of `gates` fingers of
/// width `w` and length `l`, lower-left corner of the diffusion at (0, 0).
/// The poly is left to the caller, which decides how far each gate runs.
pub fn row(cell: &mut Cell, flavour: Flavour, w: i64, l: i64, gates: usize) -> Row {
    let mut x = 0;
    let mut gate_rects = Vec::with_capacity(gates);
    let mut columns = Vec::with_capacity(gates + 1);

    // Columns and gates, left to right
    columns.push(diff_column(cell, DIFF_ENCLOSE_LICON_ONE_WAY.nm, 0, w));
    x += END_COLUMN;
    for i in 0..gates {
        gate_rects.push(Rect::new(x, 0, x + l, w));
        x += l;
        if i + 1 < gates {
            columns.push(diff_column(cell, x + LICON_TO_GATE.nm, 0, w));
            x += INNER_COLUMN;
        }
    }
    columns.push(diff_column(cell, x + LICON_TO_GATE.nm, 0, w));
    x += END_COLUMN;

    // Diffusion, implant and threshold mask
    let diff = Rect::new(0, 0, x, w);
    cell.add(Layer::Diff, diff);
    let implant = if flavour.is_p() { Layer::Psdm } else { Layer::Nsdm };
    cell.add(implant, diff.grow(NSDM_ENCLOSE.nm));
    cell.add(Layer::Lvtn, diff.grow(LVTN_ENCLOSE_GATE.nm));

    Row {
        diff,
        gates: gate_rects,
        columns,
    }
}
