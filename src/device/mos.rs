// ----------------------------------------------------------------------------
// mos.rs   one diffusion row of lvt MOS fingers
// ----------------------------------------------------------------------------

use super::contact::diff_column;
use super::{Diffusion, Flavour};
use crate::geom::{Cell, Rect};
use crate::tech::rules::*;
use crate::tech::Layer;

/// Width of a contacted diffusion column between two gates.
pub const INNER_COLUMN: i64 = 2 * LICON_TO_GATE.nm + LICON_SIZE.nm;

/// Width of a contacted diffusion column at the end of the row.
pub const END_COLUMN: i64 = LICON_TO_GATE.nm + LICON_SIZE.nm + DIFF_ENCLOSE_LICON_ONE_WAY.nm;

/// Junction area (nm2) and perimeter (nm) that one gate takes of column j in
/// a row of `gates` fingers of width w. An inner column is shared by the two
/// gates beside it, an end column belongs to its one gate and adds its outer
/// edge. The perimeter counts the gate edge, as the kit's model expects.
pub fn column_share(w: i64, gates: usize, j: usize) -> (i64, i64) {
    let end = j == 0 || j == gates;
    let (width, sides, outer) = if end {
        (END_COLUMN, 1, 2 * END_COLUMN + w)
    } else {
        (INNER_COLUMN, 2, 2 * INNER_COLUMN)
    };
    (width * w / sides, w + outer / sides)
}

/// Junctions of the finger between columns `drain` and `source` of a row.
pub fn finger_diffusion(w: i64, gates: usize, drain: usize, source: usize) -> Diffusion {
    let (drain_area, drain_perimeter) = column_share(w, gates, drain);
    let (source_area, source_perimeter) = column_share(w, gates, source);
    Diffusion {
        drain_area,
        drain_perimeter,
        source_area,
        source_perimeter,
    }
}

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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shares_add_up_to_the_drawn_row() {
        let (w, gates) = (3750, 6);
        let mut cell = Cell::new("row_t");
        let r = row(&mut cell, Flavour::NfetLvt, w, 4000, gates);
        let shares: Vec<(i64, i64)> = (0..=gates)
            .flat_map(|j| {
                let sides = if j == 0 || j == gates { 1 } else { 2 };
                std::iter::repeat_n(column_share(w, gates, j), sides)
            })
            .collect();

        // Diffusion not under a gate, and its edge away from the gates
        let gate_area: i64 = r.gates.iter().map(|g| g.width() * g.height()).sum();
        let area: i64 = shares.iter().map(|s| s.0).sum();
        assert_eq!(area, r.diff.width() * r.diff.height() - gate_area);
        let gate_length: i64 = r.gates.iter().map(|g| g.width()).sum();
        let outer: i64 = shares.iter().map(|s| s.1 - w).sum();
        assert_eq!(outer, 2 * (r.diff.width() - gate_length) + 2 * w);
    }

    #[test]
    fn inner_share_is_half_a_column() {
        assert_eq!(column_share(5000, 4, 2), (700_000, 5280));
        assert_eq!(column_share(3750, 4, 1), (525_000, 4030));
        assert_eq!(column_share(5000, 4, 0), (1_425_000, 10_570));
        assert_eq!(column_share(5000, 4, 4), column_share(5000, 4, 0));
    }
}
