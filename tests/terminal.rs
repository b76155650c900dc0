// ----------------------------------------------------------------------------
// terminal.rs   junction tables and terminal currents on the test cases
// ----------------------------------------------------------------------------

use std::path::PathBuf;

use cliff_tiles::sizing::{
    terminal_currents, Diffusion, Drawn, Junction, Library, Point, SizingError, Table, Terminal,
};

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lut")
}

fn table(name: &str) -> Table {
    Table::read(&cases().join(format!("{}.lut", name))).unwrap()
}

fn junction(name: &str) -> Junction {
    Junction::read(&cases().join(format!("{}.jun", name))).unwrap()
}

fn relative(a: f64, b: f64) -> f64 {
    (a - b).abs() / b.abs().max(1e-300)
}

/// A 3.75 um finger on a column shared with its neighbour, and a single
/// diffusion column on the other side.
fn finger() -> Drawn {
    Drawn {
        width: 3.75,
        drain: Diffusion {
            area: 0.525,
            perimeter: 4.03,
        },
        source: Diffusion {
            area: 1.0875,
            perimeter: 8.08,
        },
    }
}

fn nfet_point(vds: f64, vsb: f64) -> Point {
    Point::new(&[("l_um", 1.0), ("vgs", 0.3), ("vds", vds), ("vsb", vsb)])
}

/// The relations of the sign conventions, whatever the bias.
fn balanced(currents: &Terminal) {
    let scale = currents.source.abs().max(currents.bulk.abs());
    assert_eq!(currents.drain, currents.channel - currents.drain_junction);
    assert_eq!(currents.source, currents.channel + currents.source_junction);
    assert_eq!(currents.bulk, currents.drain_junction + currents.source_junction);
    assert!((currents.drain + currents.bulk - currents.source).abs() <= 1e-12 * scale);
}

// ----------------------------------------------------------------------------
// Terminal currents
// ----------------------------------------------------------------------------

#[test]
fn nfet_drain_loses_its_forward_junction() {
    let (table, junction) = (table("nfet_01v8_lvt_tt_27c"), junction("nfet_01v8_lvt_tt_27c"));
    let drawn = finger();
    let point = nfet_point(0.1, -0.5);
    let currents = terminal_currents(&table, &junction, &drawn, &point).unwrap();
    balanced(&currents);

    // Drain junction forward by 0.4 V and source junction by 0.5 V
    let channel = table.current_density(&point).unwrap() * 3.75;
    let drain = junction.current(0.4, 3.75, &drawn.drain).unwrap();
    let source = junction.current(0.5, 3.75, &drawn.source).unwrap();
    assert!(relative(currents.channel, channel) < 1e-12);
    assert!(relative(currents.drain_junction, drain) < 1e-12);
    assert!(relative(currents.source_junction, source) < 1e-12);
    assert!(drain > 0.0 && currents.drain < currents.channel);
    assert!(currents.source > currents.channel && currents.bulk > 0.0);

    // Case table's j_area at 0.4 V, on a grid node
    let expected = 1.838e-10 * 0.525 + 3.676e-11 * (4.03 - 3.75 + 0.05) + 9.191e-13 * (3.75 - 0.05);
    assert!(
        relative(drain, expected) < 1e-12,
        "{} against {}",
        drain,
        expected
    );
}

#[test]
fn nfet_reverse_drain_junction_adds_to_the_drain() {
    let currents = terminal_currents(
        &table("nfet_01v8_lvt_tt_27c"),
        &junction("nfet_01v8_lvt_tt_27c"),
        &finger(),
        &nfet_point(0.3, 0.0),
    )
    .unwrap();
    balanced(&currents);
    assert!(currents.drain_junction < 0.0 && currents.drain > currents.channel);
    assert_eq!(currents.source_junction, 0.0);
}

#[test]
fn pfet_with_its_well_on_its_gate() {
    let (table, junction) = (table("pfet_01v8_lvt_tt_27c"), junction("pfet_01v8_lvt_tt_27c"));
    let drawn = finger();
    let point = Point::new(&[("l_um", 1.0), ("vsg", 0.6), ("vsd", 0.1)]);
    let currents = terminal_currents(&table, &junction, &drawn, &point).unwrap();
    balanced(&currents);

    // Source junction forward by vsg, drain junction by vsg - vsd
    let drain = junction.current(0.5, 3.75, &drawn.drain).unwrap();
    let source = junction.current(0.6, 3.75, &drawn.source).unwrap();
    assert!(relative(currents.drain_junction, drain) < 1e-12);
    assert!(relative(currents.source_junction, source) < 1e-12);
    assert!(currents.drain < currents.channel && currents.source > currents.channel);

    let reverse = Point::new(&[("l_um", 1.0), ("vsg", 0.3), ("vsd", 0.5)]);
    let currents = terminal_currents(&table, &junction, &drawn, &reverse).unwrap();
    assert!(currents.drain_junction < 0.0 && currents.source_junction > 0.0);
}

#[test]
fn library_answers_terminal_queries() {
    let library = Library::load(&cases()).unwrap();
    assert_eq!(library.junctions().len(), 2);
    let point = nfet_point(0.1, -0.5);
    let direct = terminal_currents(
        library.table("nfet_01v8_lvt", "tt_27c").unwrap(),
        library.junction("nfet_01v8_lvt", "tt_27c").unwrap(),
        &finger(),
        &point,
    )
    .unwrap();
    assert_eq!(
        library
            .terminal("nfet_01v8_lvt", "tt_27c", &finger(), &point)
            .unwrap(),
        direct
    );

    let message = library
        .terminal("nfet_01v8_lvt", "ss_0c", &finger(), &point)
        .unwrap_err()
        .to_string();
    assert!(
        message.contains("no junction table of nfet_01v8_lvt at corner ss_0c") && message.contains("tt_27c"),
        "{}",
        message
    );
}

// ----------------------------------------------------------------------------
// Edges
// ----------------------------------------------------------------------------

#[test]
fn junction_edge_answered_and_one_millivolt_past_refused() {
    let (table, junction) = (table("nfet_01v8_lvt_tt_27c"), junction("nfet_01v8_lvt_tt_27c"));

    // The case junction table starts at -0.4 V, above the table's reach
    let edge = terminal_currents(&table, &junction, &finger(), &nfet_point(0.4, 0.0)).unwrap();
    let node = junction.current(-0.4, 3.75, &finger().drain).unwrap();
    assert_eq!(edge.drain_junction, node);
    match terminal_currents(&table, &junction, &finger(), &nfet_point(0.401, 0.0)) {
        Err(SizingError::OffGrid {
            table,
            axis,
            value,
            low,
            high,
        }) => {
            assert!(table.ends_with("nfet_01v8_lvt_tt_27c.jun"), "{}", table);
            assert_eq!(axis, "vj of the drain");
            assert!((value + 0.401).abs() < 1e-12);
            assert_eq!((low, high), (-0.4, 0.5));
        }
        other => panic!("expected the drain junction refused, got {:?}", other),
    }

    // Source junction at its upper edge of 0.5 V
    let edge = terminal_currents(&table, &junction, &finger(), &nfet_point(0.1, -0.5)).unwrap();
    assert_eq!(
        edge.source_junction,
        junction.current(0.5, 3.75, &finger().source).unwrap()
    );
    assert!(junction.densities(0.501).is_err() && junction.densities(-0.401).is_err());
    assert!(junction.densities(0.5).is_ok() && junction.densities(-0.4).is_ok());
}

// ----------------------------------------------------------------------------
// Refusals
// ----------------------------------------------------------------------------

#[test]
fn tables_of_another_device_or_corner_are_refused() {
    let point = nfet_point(0.1, -0.5);
    for (table_name, junction_name) in [
        ("nfet_01v8_lvt_tt_27c", "pfet_01v8_lvt_tt_27c"),
        ("nfet_01v8_lvt_ss_0c", "nfet_01v8_lvt_tt_27c"),
    ] {
        let error =
            terminal_currents(&table(table_name), &junction(junction_name), &finger(), &point).unwrap_err();
        assert!(matches!(error, SizingError::Mismatch { .. }), "{:?}", error);
        let message = error.to_string();
        assert!(
            message.contains(table_name) && message.contains(junction_name),
            "{}",
            message
        );
    }
}

#[test]
fn a_table_without_junction_biases_is_refused() {
    let text = std::fs::read_to_string(cases().join("nfet_01v8_lvt_tt_27c.lut")).unwrap();
    let renamed = text.replace("l_um vgs vds vsb", "l_um vgs vds vbx");
    let table = Table::parse(&renamed, "renamed.lut").unwrap();
    let point = Point::new(&[("l_um", 1.0), ("vgs", 0.3), ("vds", 0.1), ("vbx", -0.5)]);
    let error = terminal_currents(&table, &junction("nfet_01v8_lvt_tt_27c"), &finger(), &point).unwrap_err();
    assert!(matches!(error, SizingError::NoJunctionRule { .. }), "{:?}", error);
    assert!(error.to_string().contains("l_um vgs vds vbx"), "{}", error);
}

#[test]
fn drawn_faults_are_refused() {
    let (table, junction) = (table("nfet_01v8_lvt_tt_27c"), junction("nfet_01v8_lvt_tt_27c"));
    let point = nfet_point(0.1, -0.5);
    let good = finger();
    let short = Drawn {
        source: Diffusion {
            area: 1.0,
            perimeter: 3.7,
        },
        ..good
    };
    let negative = Drawn {
        drain: Diffusion {
            area: -0.525,
            perimeter: 4.03,
        },
        ..good
    };
    let zero = Drawn { width: 0.0, ..good };
    for (drawn, words) in [
        (short, "perimeter 3.7 um"),
        (negative, "area -0.525"),
        (zero, "width 0 um"),
    ] {
        let error = terminal_currents(&table, &junction, &drawn, &point).unwrap_err();
        assert!(matches!(error, SizingError::Drawn { .. }), "{:?}", error);
        assert!(error.to_string().contains(words), "{}", error);
    }
}

#[test]
fn missing_and_garbled_junction_tables_name_their_file() {
    let error = Junction::read(&cases().join("nfet_01v8_lvt_ff_85c.jun")).unwrap_err();
    assert!(matches!(error, SizingError::Read { .. }));
    assert!(
        error.to_string().contains("nfet_01v8_lvt_ff_85c.jun"),
        "{}",
        error
    );

    for (file, line, words) in [
        (
            "junction_truncated_row.jun",
            Some(14),
            "3 fields where a row holds 4",
        ),
        ("junction_missing_key.jun", None, "header key dw_um is missing"),
    ] {
        let error = Junction::read(&cases().join("garbled").join(file)).unwrap_err();
        assert!(
            matches!(error, SizingError::Garbled { line: l, .. } if l == line),
            "{:?}",
            error
        );
        let message = error.to_string();
        assert!(message.contains(file) && message.contains(words), "{}", message);
    }
}

#[test]
fn library_refuses_a_misnamed_junction_table() {
    let folder = PathBuf::from(env!("CARGO_MANIFEST_DIR"))
        .join("build")
        .join("test-terminal")
        .join("misnamed");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::copy(
        cases().join("nfet_01v8_lvt_tt_27c.lut"),
        folder.join("nfet_01v8_lvt_tt_27c.lut"),
    )
    .unwrap();
    std::fs::copy(
        cases().join("nfet_01v8_lvt_tt_27c.jun"),
        folder.join("nfet_01v8_lvt_tt_85c.jun"),
    )
    .unwrap();
    let message = Library::load(&folder).unwrap_err().to_string();
    assert!(
        message.contains("nfet_01v8_lvt_tt_85c.jun")
            && message.contains("must be called nfet_01v8_lvt_tt_27c.jun"),
        "{}",
        message
    );
}
