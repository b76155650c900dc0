// ----------------------------------------------------------------------------
// mod.rs   rectangles, cells, labels and placement
// ----------------------------------------------------------------------------

use std::fmt;

use crate::tech::Layer;
use crate::units::GRID_NM;

/// Axis-aligned rectangle in nanometres, x0 <= x1 and y0 <= y1.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(xa: i64, ya: i64, xb: i64, yb: i64) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    /// Square or rectangle of the given size whose lower-left corner is (x, y).
    pub fn at(x: i64, y: i64, width: i64, height: i64) -> Rect {
        Rect::new(x, y, x + width, y + height)
    }

    pub fn width(&self) -> i64 {
        self.x1 - self.x0
    }

    pub fn height(&self) -> i64 {
        self.y1 - self.y0
    }

    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn grow_xy(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }

    pub fn overlaps(&self, other: &Rect) -> bool {
        self.x0 < other.x1 && other.x0 < self.x1 && self.y0 < other.y1 && other.y0 < self.y1
    }

    pub fn center(&self) -> (i64, i64) {
        (
            snap_down((self.x0 + self.x1) / 2),
            snap_down((self.y0 + self.y1) / 2),
        )
    }

    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % GRID_NM == 0)
    }

    pub fn translate(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
}

/// Largest grid value at or below v.
pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID_NM) * GRID_NM
}

/// Positions of `count` cuts of `size` at `pitch` centred in [lo, hi], on the grid.
pub fn centered_row(lo: i64, hi: i64, size: i64, pitch: i64) -> Vec<i64> {
    if hi - lo < size {
        return Vec::new();
    }
    let count = (hi - lo - size) / pitch + 1;
    let span = size + (count - 1) * pitch;
    let start = lo + snap_down((hi - lo - span) / 2);
    (0..count).map(|i| start + i * pitch).collect()
}

#[derive(Debug, Clone, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// Text on a routing layer that names the net under it.
#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub layer: Layer,
    pub text: String,
    pub rect: Rect,
}

/// What a group of contacts connects.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum ContactKind {
    /// Licons of one diffusion column, or the mcons on its li strip.
    DiffColumn,
    /// Licons or mcons of one side of a tap ring.
    TapStrip,
    /// One licon on a gate or dummy poly.
    PolyContact,
    /// Licon slots of a res_xhigh_po head, or the mcons on its li.
    ResistorHead,
    /// One mcon under its own metal 1 pad.
    Pad,
}

impl ContactKind {
    pub fn name(self) -> &'static str {
        match self {
            ContactKind::DiffColumn => "diffusion column",
            ContactKind::TapStrip => "tap strip",
            ContactKind::PolyContact => "poly contact",
            ContactKind::ResistorHead => "resistor head",
            ContactKind::Pad => "mcon pad",
        }
    }
}

/// Contacts of one layer that the builder drew inside one region.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ContactGroup {
    pub kind: ContactKind,
    pub layer: Layer,
    pub region: Rect,
    pub count: usize,
}

impl fmt::Display for ContactGroup {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let r = &self.region;
        write!(
            f,
            "{} {:?} in ({}, {}) to ({}, {}) nm",
            self.kind.name(),
            self.layer,
            r.x0,
            r.y0,
            r.x1,
            r.y1
        )
    }
}

/// Mirror and offset applied when a cell is placed.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub struct Transform {
    pub dx: i64,
    pub dy: i64,
    pub mirror_x: bool,
    pub mirror_y: bool,
}

impl Transform {
    pub fn translate(dx: i64, dy: i64) -> Transform {
        Transform {
            dx,
            dy,
            ..Default::default()
        }
    }

    pub fn apply(&self, r: &Rect) -> Rect {
        let (mut x0, mut x1, mut y0, mut y1) = (r.x0, r.x1, r.y0, r.y1);
        if self.mirror_x {
            (x0, x1) = (-x1, -x0);
        }
        if self.mirror_y {
            (y0, y1) = (-y1, -y0);
        }
        Rect::new(x0 + self.dx, y0 + self.dy, x1 + self.dx, y1 + self.dy)
    }
}

/// Flat geometry of one cell, with the contact groups drawn into it.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub contacts: Vec<ContactGroup>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell {
            name: name.into(),
            ..Default::default()
        }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    /// Records `count` contacts on `layer` just drawn inside `region`.
    pub fn record(&mut self, kind: ContactKind, layer: Layer, region: Rect, count: usize) {
        self.contacts.push(ContactGroup {
            kind,
            layer,
            region,
            count,
        });
    }

    pub fn label(&mut self, layer: Layer, text: impl Into<String>, rect: Rect) {
        self.labels.push(Label {
            layer,
            text: text.into(),
            rect,
        });
    }

    /// Copies another cell's shapes and labels in, flattened.
    pub fn place(&mut self, other: &Cell, t: Transform) {
        for s in &other.shapes {
            self.shapes.push(Shape {
                layer: s.layer,
                rect: t.apply(&s.rect),
            });
        }
        for l in &other.labels {
            self.labels.push(Label {
                layer: l.layer,
                text: l.text.clone(),
                rect: t.apply(&l.rect),
            });
        }
        for g in &other.contacts {
            self.contacts.push(ContactGroup {
                region: t.apply(&g.region),
                ..*g
            });
        }
    }

    pub fn bbox(&self) -> Option<Rect> {
        self.shapes.iter().map(|s| s.rect).reduce(|a, b| a.union(&b))
    }

    pub fn bbox_of(&self, layers: &[Layer]) -> Option<Rect> {
        self.shapes
            .iter()
            .filter(|s| layers.contains(&s.layer))
            .map(|s| s.rect)
            .reduce(|a, b| a.union(&b))
    }

    pub fn on(&self, layer: Layer) -> impl Iterator<Item = &Rect> {
        self.shapes
            .iter()
            .filter(move |s| s.layer == layer)
            .map(|s| &s.rect)
    }

    pub fn translate(&mut self, dx: i64, dy: i64) {
        for s in &mut self.shapes {
            s.rect = s.rect.translate(dx, dy);
        }
        for l in &mut self.labels {
            l.rect = l.rect.translate(dx, dy);
        }
        for g in &mut self.contacts {
            g.region = g.region.translate(dx, dy);
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn row_is_centred_on_grid() {
        let xs = centered_row(0, 1000, 170, 340);
        assert_eq!(xs.len(), 3);
        assert!(xs.iter().all(|x| x % GRID_NM == 0));
        assert!(xs[0] >= 0 && xs[2] + 170 <= 1000);
        assert!(centered_row(0, 100, 170, 340).is_empty());
    }

    #[test]
    fn placed_cell_is_flattened() {
        let mut leaf = Cell::new("leaf");
        leaf.add(Layer::Met1, Rect::new(0, 0, 100, 50));
        leaf.label(Layer::Met1, "A", Rect::new(0, 0, 100, 50));
        leaf.record(ContactKind::Pad, Layer::Mcon, Rect::new(10, 10, 40, 40), 1);
        let mut top = Cell::new("top");
        top.place(&leaf, Transform::translate(200, 0));
        top.place(
            &leaf,
            Transform {
                dx: 0,
                dy: 0,
                mirror_x: false,
                mirror_y: true,
            },
        );
        assert_eq!(top.shapes.len(), 2);
        assert_eq!(top.shapes[0].rect, Rect::new(200, 0, 300, 50));
        assert_eq!(top.shapes[1].rect, Rect::new(0, -50, 100, 0));
        assert_eq!(top.labels.len(), 2);
        assert_eq!(top.bbox(), Some(Rect::new(0, -50, 300, 50)));
        let regions: Vec<Rect> = top.contacts.iter().map(|g| g.region).collect();
        assert_eq!(
            regions,
            [Rect::new(210, 10, 240, 40), Rect::new(10, -40, 40, -10)]
        );
        top.translate(5, 5);
        assert_eq!(top.contacts[0].region, Rect::new(215, 15, 245, 45));
        assert_eq!(top.contacts[1].count, 1);
    }

    #[test]
    fn mirror_keeps_size() {
        let t = Transform {
            dx: 100,
            dy: 0,
            mirror_x: true,
            mirror_y: false,
        };
        let r = t.apply(&Rect::new(10, 0, 50, 20));
        assert_eq!(r, Rect::new(50, 0, 90, 20));
    }
}
