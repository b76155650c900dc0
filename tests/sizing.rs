// ----------------------------------------------------------------------------
// sizing.rs   gm/ID tables on the test cases
// ----------------------------------------------------------------------------

use std::path::PathBuf;

use cliff_tiles::sizing::{worst_corner, Library, Point, SizingError, Table, Worse};

/// Relative error allowed between a solved bias's forward value and the target.
const SOLVE_TOLERANCE: f64 = 1e-9;

const TABLES: [&str; 3] = [
    "nfet_01v8_lvt_tt_27c.lut",
    "nfet_01v8_lvt_ss_0c.lut",
    "pfet_01v8_lvt_tt_27c.lut",
];

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lut")
}

fn table(name: &str) -> Table {
    Table::read(&cases().join(name)).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("build")
        .join("test-sizing")
        .join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

/// A node near the middle of every axis, so that each axis has a neighbour above.
fn inner_node(table: &Table) -> Vec<(String, f64)> {
    table
        .axes()
        .iter()
        .map(|a| (a.name.clone(), a.grid[(a.grid.len() - 1) / 2]))
        .collect()
}

fn point(pairs: &[(String, f64)]) -> Point {
    pairs
        .iter()
        .fold(Point::default(), |p, (name, value)| p.with(name, *value))
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs().max(1e-300)
}

fn gives_back(back: f64, target: f64) {
    assert!(
        relative(back, target) < SOLVE_TOLERANCE,
        "{} gave {}",
        target,
        back
    );
}

// ----------------------------------------------------------------------------
// Grid points and midpoints
// ----------------------------------------------------------------------------

#[test]
fn every_grid_point_returns_its_row() {
    for name in TABLES {
        let table = table(name);
        let text = std::fs::read_to_string(cases().join(name)).unwrap();
        let mut rows = 0;
        for line in text
            .lines()
            .filter(|l| !l.starts_with('#') && !l.trim().is_empty())
        {
            let fields: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap()).collect();
            let (coordinates, stored) = fields.split_at(table.axes().len());
            let at: Vec<(String, f64)> = table
                .axes()
                .iter()
                .map(|a| a.name.clone())
                .zip(coordinates.iter().copied())
                .collect();
            let values = table.at(&point(&at)).unwrap();
            let answered: Vec<f64> = values.iter().map(|(_, v)| *v).collect();
            assert_eq!(answered, stored, "{} at {:?}", name, at);
            rows += 1;
        }
        let nodes: usize = table.axes().iter().map(|a| a.grid.len()).product();
        assert_eq!(rows, nodes, "{}", name);
    }
}

#[test]
fn midway_lies_between_neighbours_on_each_axis() {
    for name in TABLES {
        let table = table(name);
        let base = inner_node(&table);
        for (d, axis) in table.axes().iter().enumerate() {
            let low = base[d].1;
            let high = axis.grid[axis.grid.iter().position(|&g| g == low).unwrap() + 1];
            let mut upper = base.clone();
            upper[d].1 = high;
            let mut middle = base.clone();
            middle[d].1 = 0.5 * (low + high);

            let below = table.at(&point(&base)).unwrap();
            let above = table.at(&point(&upper)).unwrap();
            let mid = table.at(&point(&middle)).unwrap();
            for j in 0..mid.len() {
                let (value, a, b, m) = (mid[j].0, below[j].1, above[j].1, mid[j].1);
                let (least, most) = (a.min(b), a.max(b));
                assert!(
                    m >= least && m <= most,
                    "{} {} midway on {}: {} not within {} to {}",
                    name,
                    value,
                    axis.name,
                    m,
                    a,
                    b
                );
                let expected = if value == "id_per_w" || value == "ijun_per_w" {
                    (a * b).sqrt()
                } else {
                    0.5 * (a + b)
                };
                assert!(
                    relative(m, expected) < 1e-12 || (m - expected).abs() < 1e-300,
                    "{} {} midway on {}: {} against {}",
                    name,
                    value,
                    axis.name,
                    m,
                    expected
                );
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Edges and gate length
// ----------------------------------------------------------------------------

#[test]
fn edges_answered_and_one_millivolt_past_refused() {
    for name in TABLES {
        let table = table(name);
        let base = inner_node(&table);
        for (d, axis) in table.axes().iter().enumerate() {
            for (edge, past) in [(axis.low(), axis.low() - 1e-3), (axis.high(), axis.high() + 1e-3)] {
                let mut at = base.clone();
                at[d].1 = edge;
                assert!(table.at(&point(&at)).is_ok(), "{} {} = {}", name, axis.name, edge);

                at[d].1 = past;
                let error = table.at(&point(&at)).unwrap_err();
                if axis.name == "l_um" && past < edge {
                    assert_eq!(error, SizingError::ShortGate { l_um: past }, "{}", name);
                } else {
                    assert!(
                        matches!(error, SizingError::OffGrid { axis: ref a, .. } if *a == axis.name),
                        "{} {} = {}: {}",
                        name,
                        axis.name,
                        past,
                        error
                    );
                }
            }
        }
    }
}

#[test]
fn edge_within_rounding_is_answered() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    let at = Point::new(&[
        ("l_um", 0.35 - 1e-12),
        ("vgs", 0.6 + 1e-12),
        ("vds", 0.1),
        ("vsb", -0.5),
    ]);
    let rounded = table.at(&at).unwrap();
    let exact = table
        .at(&Point::new(&[
            ("l_um", 0.35),
            ("vgs", 0.6),
            ("vds", 0.1),
            ("vsb", -0.5),
        ]))
        .unwrap();
    assert_eq!(rounded, exact);
}

#[test]
fn gate_length_under_minimum_is_refused_first() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    for l_um in [0.3499, 0.15, 0.0, -1.0] {
        let at = Point::new(&[("l_um", l_um), ("vgs", 0.9), ("vds", 0.3), ("vsb", 0.0)]);
        assert_eq!(table.at(&at), Err(SizingError::ShortGate { l_um }));
    }
    let message = SizingError::ShortGate { l_um: 0.15 }.to_string();
    assert!(
        message.contains("0.15 um") && message.contains("0.35 um"),
        "{}",
        message
    );
}

#[test]
fn every_axis_named_once() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    let full = [("l_um", 1.0), ("vgs", 0.3), ("vds", 0.3), ("vsb", 0.0)];
    assert!(table.at(&Point::new(&full)).is_ok());
    assert!(matches!(
        table.at(&Point::new(&full[..3])),
        Err(SizingError::MissingAxis { ref axis, .. }) if axis == "vsb"
    ));
    assert!(matches!(
        table.at(&Point::new(&full).with("vgs", 0.3)),
        Err(SizingError::RepeatedAxis { ref axis }) if axis == "vgs"
    ));
    assert!(matches!(
        table.at(&Point::new(&full).with("vsg", 0.3)),
        Err(SizingError::UnknownAxis { ref axis, .. }) if axis == "vsg"
    ));
    assert!(matches!(
        table.value("gm_over_id", &Point::new(&full)),
        Err(SizingError::UnknownValue { .. })
    ));
}

// ----------------------------------------------------------------------------
// Missing and garbled tables
// ----------------------------------------------------------------------------

#[test]
fn missing_table_names_its_file() {
    let error = Table::read(&cases().join("nfet_01v8_lvt_ff_85c.lut")).unwrap_err();
    let message = error.to_string();
    assert!(matches!(error, SizingError::Read { .. }));
    assert!(
        message.contains("nfet_01v8_lvt_ff_85c.lut") && message.contains("cannot read"),
        "{}",
        message
    );
}

#[test]
fn garbled_tables_name_file_and_line() {
    let expected = [
        (
            "truncated_row.lut",
            Some(14),
            "7 fields where the header names 10",
        ),
        ("not_a_number.lut", Some(16), "'1.2e-O9' is not a number"),
        ("missing_key.lut", None, "header key units is missing"),
        (
            "duplicate_point.lut",
            Some(13),
            "l_um=0.35 vsg=0.3 vsd=0.1 is given twice (first on line 12)",
        ),
        ("missing_point.lut", None, "l_um=1 vsg=0 vsd=0.5 is missing"),
        ("unsorted_rows.lut", Some(19), "out of order"),
    ];
    for (file, line, words) in expected {
        let error = Table::read(&cases().join("garbled").join(file)).unwrap_err();
        let message = error.to_string();
        assert!(
            matches!(error, SizingError::Garbled { line: l, .. } if l == line),
            "{}: {}",
            file,
            message
        );
        assert!(message.contains(file) && message.contains(words), "{}", message);
        if let Some(n) = line {
            assert!(message.contains(&format!("line {}:", n)), "{}", message);
        }
    }
}

// ----------------------------------------------------------------------------
// Library
// ----------------------------------------------------------------------------

#[test]
fn library_finds_device_and_corner() {
    let library = Library::load(&cases()).unwrap();
    assert_eq!(library.tables().len(), 3);
    let ss = library.table("nfet_01v8_lvt", "ss_0c").unwrap();
    assert_eq!((ss.process(), ss.temp_c(), ss.width_um()), ("ss", 0.0, 5.0));
    assert_eq!(ss.axis("vds").unwrap().grid, vec![0.1, 0.3, 0.5]);
    assert_eq!(
        library
            .table("pfet_01v8_lvt", "tt_27c")
            .unwrap()
            .gate_axis()
            .unwrap(),
        "vsg"
    );
}

#[test]
fn library_names_what_is_missing() {
    let library = Library::load(&cases()).unwrap();
    let message = library.table("nfet_01v8_lvt", "ff_85c").unwrap_err().to_string();
    assert!(
        message.contains("no table of nfet_01v8_lvt at corner ff_85c") && message.contains("ss_0c tt_27c"),
        "{}",
        message
    );
    let message = library.table("nfet_01v8_hvt", "tt_27c").unwrap_err().to_string();
    assert!(
        message.contains("no table of nfet_01v8_hvt at any corner"),
        "{}",
        message
    );
}

#[test]
fn library_refuses_bad_folders() {
    let message = Library::load(&cases().join("no_such_folder"))
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("no_such_folder") && message.contains("cannot read"),
        "{}",
        message
    );

    let empty = scratch("empty");
    assert!(matches!(
        Library::load(&empty),
        Err(SizingError::EmptyFolder { .. })
    ));

    let message = Library::load(&cases().join("garbled")).unwrap_err().to_string();
    assert!(message.contains("duplicate_point.lut: line 13"), "{}", message);

    let misnamed = scratch("misnamed");
    std::fs::copy(
        cases().join("nfet_01v8_lvt_ss_0c.lut"),
        misnamed.join("nfet_01v8_lvt_ss_85c.lut"),
    )
    .unwrap();
    let message = Library::load(&misnamed).unwrap_err().to_string();
    assert!(
        message.contains("nfet_01v8_lvt_ss_85c.lut")
            && message.contains("must be called nfet_01v8_lvt_ss_0c.lut"),
        "{}",
        message
    );
}

// ----------------------------------------------------------------------------
// Inverse queries
// ----------------------------------------------------------------------------

fn nfet_fixed(skip: &str) -> Point {
    [("l_um", 0.5), ("vgs", 0.33), ("vds", 0.3), ("vsb", -0.125)]
        .iter()
        .filter(|(name, _)| *name != skip)
        .fold(Point::default(), |p, (name, value)| p.with(name, *value))
}

#[test]
fn vgs_for_current_density_gives_back_the_target() {
    for name in ["nfet_01v8_lvt_tt_27c.lut", "nfet_01v8_lvt_ss_0c.lut"] {
        let table = table(name);
        let fixed = nfet_fixed("vgs");
        for target in [1e-11, 1e-10, 2.5e-9, 1e-7, 3e-6] {
            let vgs = table.vgs_for_current_density(target, &fixed).unwrap();
            let back = table.current_density(&fixed.clone().with("vgs", vgs)).unwrap();
            assert!(
                relative(back, target) < SOLVE_TOLERANCE,
                "{}: {} gave {}",
                name,
                target,
                back
            );
        }
    }
}

#[test]
fn vgs_for_gm_id_gives_back_the_target() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    let fixed = nfet_fixed("vgs");
    for target in [11.0, 14.0, 18.0, 24.0, 29.5] {
        let vgs = table.vgs_for_gm_id(target, &fixed).unwrap();
        let back = table.gm_id(&fixed.clone().with("vgs", vgs)).unwrap();
        gives_back(back, target);
    }
}

#[test]
fn vsg_of_a_pfet_gives_back_the_target() {
    let table = table("pfet_01v8_lvt_tt_27c.lut");
    let fixed = Point::new(&[("l_um", 0.7), ("vsd", 0.25)]);
    for target in [1e-12, 1e-9, 1e-6] {
        let vsg = table.vgs_for_current_density(target, &fixed).unwrap();
        let back = table.current_density(&fixed.clone().with("vsg", vsg)).unwrap();
        gives_back(back, target);
    }
    let vsg = table.vgs_for_gm_id(20.0, &fixed).unwrap();
    let back = table.gm_id(&fixed.clone().with("vsg", vsg)).unwrap();
    assert!(relative(back, 20.0) < SOLVE_TOLERANCE, "{}", back);
}

#[test]
fn vsb_for_current_density_gives_back_the_target() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    let fixed = nfet_fixed("vsb");
    for target in [5e-8, 2e-7, 8e-7] {
        let vsb = table.vsb_for_current_density(target, &fixed).unwrap();
        assert!((-0.5..=0.0).contains(&vsb), "{}", vsb);
        let back = table.current_density(&fixed.clone().with("vsb", vsb)).unwrap();
        gives_back(back, target);
    }
}

#[test]
fn targets_beyond_the_grid_are_refused() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    let fixed = nfet_fixed("vgs");
    for target in [1e-14, 1e-3] {
        let error = table.vgs_for_current_density(target, &fixed).unwrap_err();
        assert!(matches!(error, SizingError::Unreached { .. }), "{}", error);
        let message = error.to_string();
        assert!(
            message.contains("nfet_01v8_lvt_tt_27c.lut") && message.contains("over the vgs grid at l_um=0.5"),
            "{}",
            message
        );
    }
    for target in [2.0, 35.0] {
        assert!(matches!(
            table.vgs_for_gm_id(target, &fixed),
            Err(SizingError::Unreached { .. })
        ));
    }
    let fixed = nfet_fixed("vsb");
    for target in [1e-10, 1e-5] {
        assert!(matches!(
            table.vsb_for_current_density(target, &fixed),
            Err(SizingError::Unreached { .. })
        ));
    }
}

#[test]
fn inverse_queries_check_the_fixed_axes() {
    let table = table("nfet_01v8_lvt_tt_27c.lut");
    let short = Point::new(&[("l_um", 0.18), ("vds", 0.3), ("vsb", 0.0)]);
    assert_eq!(
        table.vgs_for_gm_id(20.0, &short),
        Err(SizingError::ShortGate { l_um: 0.18 })
    );
    let off = Point::new(&[("l_um", 1.0), ("vds", 0.3), ("vsb", 0.051)]);
    assert!(matches!(
        table.vgs_for_gm_id(20.0, &off),
        Err(SizingError::OffGrid { ref axis, .. }) if axis == "vsb"
    ));
    let pfet = self::table("pfet_01v8_lvt_tt_27c.lut");
    assert!(matches!(
        pfet.vsb_for_current_density(1e-9, &Point::new(&[("l_um", 1.0), ("vsg", 0.3), ("vsd", 0.3)])),
        Err(SizingError::UnknownAxis { ref axis, .. }) if axis == "vsb"
    ));
}

// ----------------------------------------------------------------------------
// Corners
// ----------------------------------------------------------------------------

#[test]
fn slow_cold_corner_has_the_least_current() {
    let library = Library::load(&cases()).unwrap();
    let bias = Point::new(&[("l_um", 1.0), ("vgs", 0.3), ("vds", 0.3), ("vsb", 0.0)]);
    let mut figures = Vec::new();
    for corner in library.corners("nfet_01v8_lvt") {
        let id_per_w = library
            .table("nfet_01v8_lvt", &corner)
            .unwrap()
            .current_density(&bias)
            .unwrap();
        figures.push((corner, id_per_w));
    }
    assert_eq!(worst_corner(&figures, Worse::Smaller).unwrap().corner, "ss_0c");
    assert_eq!(worst_corner(&figures, Worse::Larger).unwrap().corner, "tt_27c");
}

// ----------------------------------------------------------------------------
// Committed tables
// ----------------------------------------------------------------------------

const CORNERS: [&str; 11] = [
    "tt_27c", "tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c", "sf_0c", "sf_85c", "fs_0c", "fs_85c",
];

/// Grid values from `first` in steps of `step`, `count` of them, in volts.
fn steps(first: f64, step: f64, count: usize) -> Vec<f64> {
    (0..count).map(|k| first + step * k as f64).collect()
}

#[test]
fn committed_tables_hold_the_planned_grid() {
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lut");
    let library = Library::load(&folder).unwrap();
    assert_eq!(library.tables().len(), 22);
    let lengths = vec![0.35, 0.5, 1.0, 2.0, 4.0];
    let gate = steps(0.0, 0.05, 13);
    let drain = steps(0.05, 0.05, 12);
    let bulk = steps(-0.55, 0.05, 13);
    for device in ["nfet_01v8_lvt", "pfet_01v8_lvt"] {
        for corner in CORNERS {
            let table = library.table(device, corner).unwrap();
            let (process, temp) = corner.split_once('_').unwrap();
            assert_eq!(table.process(), process);
            assert_eq!(table.temp_c(), temp.trim_end_matches('c').parse::<f64>().unwrap());
            assert_eq!(table.width_um(), 10.0, "{}", table.source());
            assert_eq!(
                table.values(),
                [
                    "id_per_w",
                    "gm_id",
                    "gds_id",
                    "gmb_id",
                    "cgg_per_w",
                    "vth",
                    "ijun_per_w"
                ]
            );
            let expected: Vec<(&str, Vec<f64>)> = if device == "nfet_01v8_lvt" {
                let vds = if corner == "tt_27c" {
                    drain.clone()
                } else {
                    vec![0.1, 0.3, 0.5]
                };
                vec![
                    ("l_um", lengths.clone()),
                    ("vgs", gate.clone()),
                    ("vds", vds),
                    ("vsb", bulk.clone()),
                ]
            } else {
                vec![
                    ("l_um", lengths.clone()),
                    ("vsg", gate.clone()),
                    ("vsd", drain.clone()),
                ]
            };
            assert_eq!(table.axes().len(), expected.len(), "{}", table.source());
            for (axis, (name, grid)) in table.axes().iter().zip(&expected) {
                assert_eq!(axis.name, *name, "{}", table.source());
                assert_eq!(axis.grid.len(), grid.len(), "{} {}", table.source(), name);
                for (found, wanted) in axis.grid.iter().zip(grid) {
                    assert!(
                        (found - wanted).abs() < 1e-9,
                        "{} {}: {}",
                        table.source(),
                        name,
                        found
                    );
                }
            }

            // Gate capacitance positive at every node
            let mut node = vec![0usize; expected.len()];
            loop {
                let at = table
                    .axes()
                    .iter()
                    .zip(&node)
                    .fold(Point::default(), |p, (axis, &k)| p.with(&axis.name, axis.grid[k]));
                assert!(table.value("cgg_per_w", &at).unwrap() > 0.0, "{}", table.source());
                let Some(d) = (0..node.len())
                    .rev()
                    .find(|&d| node[d] + 1 < table.axes()[d].grid.len())
                else {
                    break;
                };
                node[d] += 1;
                for later in node.iter_mut().skip(d + 1) {
                    *later = 0;
                }
            }
        }
    }
}

#[test]
fn committed_junction_tables_hold_the_planned_grid() {
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("lut");
    let library = Library::load(&folder).unwrap();
    assert_eq!(library.junctions().len(), 22);
    let bias = steps(-0.65, 0.01, 126);
    for (device, dw_um) in [("nfet_01v8_lvt", 0.052), ("pfet_01v8_lvt", 0.0)] {
        for corner in CORNERS {
            let junction = library.junction(device, corner).unwrap();
            let (process, temp) = corner.split_once('_').unwrap();
            assert_eq!(junction.process(), process);
            assert_eq!(
                junction.temp_c(),
                temp.trim_end_matches('c').parse::<f64>().unwrap()
            );
            assert_eq!(junction.dw_um(), dw_um, "{}", junction.source());
            assert_eq!(junction.grid().len(), bias.len(), "{}", junction.source());
            for (found, wanted) in junction.grid().iter().zip(&bias) {
                assert!((found - wanted).abs() < 1e-9, "{}: {}", junction.source(), found);
            }

            // Forward area and perimeter currents positive and rising
            let mut previous = (0.0, 0.0);
            for &vj in junction.grid().iter().filter(|&&v| v > 0.005) {
                let density = junction.densities(vj).unwrap();
                assert!(
                    density.area > previous.0 && density.perimeter > previous.1,
                    "{} at {}",
                    junction.source(),
                    vj
                );
                previous = (density.area, density.perimeter);
            }
        }
    }
}
