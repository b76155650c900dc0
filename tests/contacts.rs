// ----------------------------------------------------------------------------
// contacts.rs   contacts of every written GDS against the builder's record
// ----------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use cliff_tiles::geom::{ContactGroup, ContactKind, Rect};
use cliff_tiles::prim::{desc, Tile};
use cliff_tiles::tech::Layer;
use cliff_tiles::view::gds;
use gds21::{GdsBoundary, GdsBox, GdsElement, GdsLibrary, GdsPoint, GdsStructRef, GdsUnits};

/// GDS layer and datatype of the kit's licon1 and mcon drawings.
const LICON: (i16, i16) = (66, 44);
const MCON: (i16, i16) = (67, 44);

/// Database unit of the library's GDS, in metres.
const DB_UNIT: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Reading the GDS back
// ----------------------------------------------------------------------------

fn contact_layer(layer: i16, datatype: i16) -> Option<Layer> {
    match (layer, datatype) {
        LICON => Some(Layer::Licon),
        MCON => Some(Layer::Mcon),
        _ => None,
    }
}

/// Rectangle of a closed boundary of four axis-aligned edges.
fn rectangle(xy: &[GdsPoint]) -> Option<Rect> {
    if xy.len() != 5 || xy[0] != xy[4] {
        return None;
    }
    let axis_aligned = xy.windows(2).all(|e| {
        let (a, b) = (&e[0], &e[1]);
        (a.x == b.x) != (a.y == b.y)
    });
    if !axis_aligned {
        return None;
    }
    let xs = xy.iter().map(|p| p.x as i64);
    let ys = xy.iter().map(|p| p.y as i64);
    Some(Rect::new(
        xs.clone().min()?,
        ys.clone().min()?,
        xs.max()?,
        ys.max()?,
    ))
}

/// Licons and mcons of the flat structure `cell` in the GDS file at `path`.
fn contacts_in(path: &Path, cell: &str) -> Result<Vec<(Layer, Rect)>, String> {
    let shown = path.display();
    let lib = GdsLibrary::load(path).map_err(|e| format!("{}: unreadable GDS: {}", shown, e))?;
    let unit = lib.units.db_unit();
    if (unit - DB_UNIT).abs() > DB_UNIT * 1e-6 {
        return Err(format!("{}: database unit {} m, not 1 nm", shown, unit));
    }
    let top = lib
        .structs
        .iter()
        .find(|s| s.name == cell)
        .ok_or_else(|| format!("{}: no structure {}", shown, cell))?;

    let mut found = Vec::new();
    for e in &top.elems {
        let (layer, what) = match e {
            GdsElement::GdsBoundary(b) => match contact_layer(b.layer, b.datatype) {
                Some(layer) => (layer, rectangle(&b.xy)),
                None => continue,
            },
            GdsElement::GdsPath(p) => match contact_layer(p.layer, p.datatype) {
                Some(layer) => (layer, None),
                None => continue,
            },
            GdsElement::GdsBox(b) => match contact_layer(b.layer, b.boxtype) {
                Some(layer) => (layer, None),
                None => continue,
            },
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                return Err(format!(
                    "{}: {} places another structure; only flat cells are read",
                    shown, cell
                ))
            }
            GdsElement::GdsTextElem(_) | GdsElement::GdsNode(_) => continue,
        };
        match what {
            Some(r) => found.push((layer, r)),
            None => {
                return Err(format!(
                    "{}: {} has a {:?} shape that is no rectangle",
                    shown, cell, layer
                ))
            }
        }
    }
    Ok(found)
}

// ----------------------------------------------------------------------------
// Count
// ----------------------------------------------------------------------------

fn inside(r: &Rect, region: &Rect) -> bool {
    region.x0 <= r.x0 && r.x1 <= region.x1 && region.y0 <= r.y0 && r.y1 <= region.y1
}

/// One line per group whose count differs and per contact that lies in no
/// group or in more than one; empty when the file holds what was drawn.
fn miscounts(cell: &str, groups: &[ContactGroup], contacts: &[(Layer, Rect)]) -> Vec<String> {
    let mut counts = vec![0usize; groups.len()];
    let mut problems = Vec::new();
    for (layer, r) in contacts {
        let hits: Vec<usize> = (0..groups.len())
            .filter(|&k| groups[k].layer == *layer && inside(r, &groups[k].region))
            .collect();
        match hits.as_slice() {
            [k] => counts[*k] += 1,
            [] => problems.push(format!(
                "cell {}: {:?} at ({}, {}) to ({}, {}) nm lies in no contact group",
                cell, layer, r.x0, r.y0, r.x1, r.y1
            )),
            many => problems.push(format!(
                "cell {}: {:?} at ({}, {}) nm lies in {} groups, {} and {}",
                cell,
                layer,
                r.x0,
                r.y0,
                many.len(),
                groups[many[0]],
                groups[many[1]]
            )),
        }
    }
    for (g, n) in groups.iter().zip(&counts) {
        if g.count != *n {
            problems.push(format!(
                "cell {}, group {}: builder drew {}, GDS holds {}",
                cell, g, g.count, n
            ));
        }
    }
    problems
}

/// Counts the contacts of the tile's GDS at `path` against its record.
fn check(tile: &Tile, path: &Path) -> Result<(), String> {
    let contacts = contacts_in(path, tile.name())?;
    let problems = miscounts(tile.name(), &tile.cell.contacts, &contacts);
    if problems.is_empty() {
        Ok(())
    } else {
        Err(problems.join("\n"))
    }
}

// ----------------------------------------------------------------------------
// Cells and edited copies
// ----------------------------------------------------------------------------

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("build")
        .join("test-contacts")
        .join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn cells() -> Vec<desc::Primitive> {
    desc::load(&PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("cells/primitives.toml")).unwrap()
}

/// A cell of cells/primitives.toml, built and written into `dir`.
fn written(name: &str, dir: &Path) -> (Tile, PathBuf) {
    let cell = cells().into_iter().find(|c| c.name() == name).unwrap();
    let tile = cell.build().unwrap();
    let path = dir.join(format!("{}.gds", name));
    gds::write(&tile, &path).unwrap();
    (tile, path)
}

/// Copy of a written GDS with the elements of its one structure edited.
fn edited(path: &Path, name: &str, edit: impl FnOnce(&mut Vec<GdsElement>)) -> PathBuf {
    let mut lib = GdsLibrary::load(path).unwrap();
    edit(&mut lib.structs[0].elems);
    let copy = path.with_file_name(format!("{}.gds", name));
    lib.save(&copy).unwrap();
    copy
}

fn contact(e: &GdsElement, layer: (i16, i16), region: &Rect) -> bool {
    match e {
        GdsElement::GdsBoundary(b) => {
            (b.layer, b.datatype) == layer && rectangle(&b.xy).is_some_and(|r| inside(&r, region))
        }
        _ => false,
    }
}

fn boundary(layer: (i16, i16), r: Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (r.x0 as i32, r.y0 as i32, r.x1 as i32, r.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

/// Licon group of the diffusion column under the port S1 of tub_s.
fn s1_column(tile: &Tile) -> ContactGroup {
    let s1 = tile.port_shape("S1").unwrap();
    let columns: Vec<&ContactGroup> = tile
        .cell
        .contacts
        .iter()
        .filter(|g| g.kind == ContactKind::DiffColumn && g.layer == Layer::Licon && g.region.overlaps(&s1))
        .collect();
    assert_eq!(columns.len(), 1, "{:?}", columns);
    *columns[0]
}

fn assert_miscount(result: Result<(), String>, wanted: &[&str]) {
    let err = result.expect_err("the count passed");
    for w in wanted {
        assert!(err.contains(w), "'{}' not in:\n{}", w, err);
    }
}

// ----------------------------------------------------------------------------
// Every cell
// ----------------------------------------------------------------------------

#[test]
fn kit_layer_numbers_match_the_writer() {
    assert_eq!(Layer::Licon.gds(), LICON);
    assert_eq!(Layer::Mcon.gds(), MCON);
}

#[test]
fn every_cell_holds_the_contacts_its_builder_drew() {
    let dir = scratch("cells");
    let all = cells();
    assert_eq!(all.len(), 18);
    for c in &all {
        let tile = c.build().unwrap();
        let path = dir.join(format!("{}.gds", c.name()));
        gds::write(&tile, &path).unwrap();
        check(&tile, &path).unwrap_or_else(|e| panic!("{}", e));

        // Every cell but the MiM pairs holds contacts of both layers
        let drawn = |layer: Layer| -> usize {
            tile.cell
                .contacts
                .iter()
                .filter(|g| g.layer == layer)
                .map(|g| g.count)
                .sum()
        };
        let mim = c.name().starts_with("mim_");
        for layer in [Layer::Licon, Layer::Mcon] {
            assert_eq!(
                drawn(layer) == 0,
                mim,
                "cell {}: {} {:?}",
                c.name(),
                drawn(layer),
                layer
            );
        }
    }
}

#[test]
fn tap_rings_and_columns_are_groups_of_their_own() {
    let dir = scratch("groups");
    let (tile, _) = written("mirror_l", &dir);
    let count = |kind: ContactKind, layer: Layer| {
        tile.cell
            .contacts
            .iter()
            .filter(|g| g.kind == kind && g.layer == layer)
            .count()
    };

    // Two rings of four sides, the n+ ring of the tub and the body's p+ ring
    assert_eq!(count(ContactKind::TapStrip, Layer::Licon), 8);
    assert_eq!(count(ContactKind::TapStrip, Layer::Mcon), 8);

    // Twenty fingers and two dummies on 23 columns
    assert_eq!(count(ContactKind::DiffColumn, Layer::Licon), 23);
    assert_eq!(count(ContactKind::DiffColumn, Layer::Mcon), 23);
    assert_eq!(count(ContactKind::PolyContact, Layer::Licon), 22);
}

// ----------------------------------------------------------------------------
// Faults that the count must catch
// ----------------------------------------------------------------------------

#[test]
fn licon_removed_from_the_s1_column_of_tub_s() {
    let dir = scratch("tub_s_licon");
    let (tile, path) = written("tub_s", &dir);
    check(&tile, &path).unwrap();
    let column = s1_column(&tile);
    assert_eq!(column.count, 3);

    let copy = edited(&path, "tub_s", |elems| {
        let k = elems
            .iter()
            .position(|e| contact(e, LICON, &column.region))
            .unwrap();
        elems.remove(k);
    });
    let group = format!("group {}", column);
    assert_miscount(
        check(&tile, &copy),
        &["cell tub_s", &group, "builder drew 3, GDS holds 2"],
    );
}

#[test]
fn mcon_removed_from_the_body_ring_of_mirror_l() {
    let dir = scratch("mirror_l_mcon");
    let (tile, path) = written("mirror_l", &dir);
    check(&tile, &path).unwrap();

    // The body ring's sides lie within the x span of its bottom side, the port B
    let b = tile.port_shape("B").unwrap();
    let sides: Vec<ContactGroup> = tile
        .cell
        .contacts
        .iter()
        .filter(|g| g.kind == ContactKind::TapStrip && g.layer == Layer::Mcon)
        .filter(|g| b.x0 <= g.region.x0 && g.region.x1 <= b.x1)
        .copied()
        .collect();
    assert_eq!(sides.len(), 4);
    assert_eq!(sides.iter().map(|g| g.count).sum::<usize>(), 328);
    let bottom = sides.iter().find(|g| g.region == b).unwrap();
    assert_eq!(bottom.count, 147);

    let copy = edited(&path, "mirror_l", |elems| {
        let k = elems.iter().position(|e| contact(e, MCON, &b)).unwrap();
        elems.remove(k);
    });
    let group = format!("group {}", bottom);
    assert_miscount(
        check(&tile, &copy),
        &["cell mirror_l", &group, "builder drew 147, GDS holds 146"],
    );
}

#[test]
fn licon_added_to_the_s1_column_of_tub_s() {
    let dir = scratch("tub_s_added");
    let (tile, path) = written("tub_s", &dir);
    let column = s1_column(&tile);
    let copy = edited(&path, "tub_s_added", |elems| {
        let k = elems
            .iter()
            .position(|e| contact(e, LICON, &column.region))
            .unwrap();
        elems.push(elems[k].clone());
    });
    assert_miscount(
        check(&tile, &copy),
        &["cell tub_s", "builder drew 3, GDS holds 4"],
    );
}

#[test]
fn mcon_added_outside_every_group() {
    let dir = scratch("outside");
    let (tile, path) = written("pair_s", &dir);
    let bbox = tile.cell.bbox().unwrap();
    let stray = Rect::at(bbox.x1 + 1000, bbox.y0, 170, 170);
    let copy = edited(&path, "pair_s_stray", |elems| elems.push(boundary(MCON, stray)));
    assert_miscount(
        check(&tile, &copy),
        &["cell pair_s", "Mcon", "lies in no contact group"],
    );
}

#[test]
fn licon_at_the_edge_of_its_column_counts_and_one_grid_step_past_does_not() {
    let dir = scratch("edge");
    let (tile, path) = written("tub_s", &dir);
    let column = s1_column(&tile);
    let moved_to = |dy: i64, name: &str| {
        edited(&path, name, |elems| {
            let k = elems
                .iter()
                .position(|e| contact(e, LICON, &column.region))
                .unwrap();
            let GdsElement::GdsBoundary(b) = &elems[k] else {
                unreachable!()
            };
            let r = rectangle(&b.xy).unwrap();
            let r = r.translate(0, column.region.y0 - r.y0 + dy);
            elems[k] = boundary(LICON, r);
        })
    };
    check(&tile, &moved_to(0, "tub_s_edge")).unwrap();
    assert_miscount(
        check(&tile, &moved_to(-5, "tub_s_past")),
        &["lies in no contact group", "builder drew 3, GDS holds 2"],
    );
}

// ----------------------------------------------------------------------------
// Files that the count cannot read
// ----------------------------------------------------------------------------

#[test]
fn missing_gds_fails() {
    let dir = scratch("missing");
    let (tile, _) = written("tub_s", &dir);
    assert_miscount(
        check(&tile, &dir.join("absent.gds")),
        &["absent.gds", "unreadable GDS"],
    );
}

#[test]
fn truncated_gds_fails() {
    let dir = scratch("truncated");
    let (tile, path) = written("tub_s", &dir);
    let bytes = std::fs::read(&path).unwrap();
    for keep in [bytes.len() / 2, bytes.len() - 4] {
        std::fs::write(&path, &bytes[..keep]).unwrap();
        assert_miscount(check(&tile, &path), &["unreadable GDS"]);
    }
}

#[test]
fn gds_of_another_cell_fails() {
    let dir = scratch("other");
    let (tile, _) = written("tub_s", &dir);
    let (_, other) = written("tub_m", &dir);
    assert_miscount(check(&tile, &other), &["no structure tub_s"]);
}

#[test]
fn contact_that_is_no_rectangle_fails() {
    let dir = scratch("polygon");
    let (tile, path) = written("tub_s", &dir);
    let copy = edited(&path, "tub_s_polygon", |elems| {
        elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: MCON.0,
            datatype: MCON.1,
            xy: GdsPoint::vec(&[(0, 0), (170, 0), (170, 170), (0, 0)]),
            ..Default::default()
        }));
    });
    assert_miscount(check(&tile, &copy), &["Mcon shape that is no rectangle"]);
}

#[test]
fn contact_drawn_as_a_box_fails() {
    let dir = scratch("box");
    let (tile, path) = written("tub_s", &dir);
    let copy = edited(&path, "tub_s_box", |elems| {
        elems.push(GdsElement::GdsBox(GdsBox {
            layer: LICON.0,
            boxtype: LICON.1,
            xy: [(0, 0), (170, 0), (170, 170), (0, 170), (0, 0)].map(|(x, y)| GdsPoint::new(x, y)),
            ..Default::default()
        }));
    });
    assert_miscount(check(&tile, &copy), &["Licon shape that is no rectangle"]);
}

#[test]
fn placed_structure_fails() {
    let dir = scratch("reference");
    let (tile, path) = written("tub_s", &dir);
    let copy = edited(&path, "tub_s_reference", |elems| {
        elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "tub_m".into(),
            xy: GdsPoint::new(0, 0),
            ..Default::default()
        }));
    });
    assert_miscount(check(&tile, &copy), &["only flat cells are read"]);
}

#[test]
fn database_unit_other_than_1_nm_fails() {
    let dir = scratch("units");
    let (tile, path) = written("tub_s", &dir);
    let mut lib = GdsLibrary::load(&path).unwrap();
    lib.units = GdsUnits::new(1e-2, 1e-8);
    lib.save(&path).unwrap();
    assert_miscount(check(&tile, &path), &["database unit 0.00000001 m, not 1 nm"]);
}

#[test]
fn contact_in_two_groups_fails() {
    let group = |x0: i64| ContactGroup {
        kind: ContactKind::Pad,
        layer: Layer::Mcon,
        region: Rect::new(x0, 0, x0 + 290, 290),
        count: 1,
    };
    let contact = (Layer::Mcon, Rect::new(60, 60, 230, 230));
    assert!(miscounts("t", &[group(0)], &[contact]).is_empty());
    let problems = miscounts("t", &[group(0), group(-60)], &[contact]);
    assert!(problems[0].contains("lies in 2 groups"), "{:?}", problems);
    assert_eq!(problems.len(), 3, "{:?}", problems);
}
