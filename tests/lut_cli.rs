// ----------------------------------------------------------------------------
// lut_cli.rs   command-line behaviour of tiles lut, junction and terminal
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::{Command, Output};

use cliff_tiles::sizing::{terminal_currents, Diffusion, Drawn, Junction, Point, Table};

fn cases() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/lut")
}

fn tiles_lut(table: &PathBuf, pairs: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tiles"))
        .arg("lut")
        .arg(table)
        .args(pairs)
        .output()
        .expect("tiles runs")
}

fn printed(run: &Output) -> Vec<(String, f64)> {
    String::from_utf8_lossy(&run.stdout)
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").expect("name = value");
            (name.to_string(), value.parse().expect("a number"))
        })
        .collect()
}

/// Exit status 2 and a one-line message holding every word of `words`.
fn refused(run: &Output, words: &[&str]) {
    let err = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "{}", err);
    assert_eq!(err.lines().count(), 1, "{}", err);
    assert!(run.stdout.is_empty());
    for word in words {
        assert!(err.contains(word), "'{}' not in: {}", word, err);
    }
}

#[test]
fn midpoint_prints_every_value() {
    let table = cases().join("nfet_01v8_lvt_ss_0c.lut");
    let run = tiles_lut(&table, &["l_um=1", "vgs=0.325", "vds=0.3", "vsb=-0.125"]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let values = printed(&run);
    let names: Vec<&str> = values.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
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

    let reader = Table::read(&table).unwrap();
    let expected = reader
        .at(&Point::new(&[
            ("vsb", -0.125),
            ("vds", 0.3),
            ("vgs", 0.325),
            ("l_um", 1.0),
        ]))
        .unwrap();
    for ((name, value), (_, want)) in values.iter().zip(&expected) {
        assert!(
            (value - want).abs() <= 1e-6 * want.abs(),
            "{}: {} against {}",
            name,
            value,
            want
        );
    }
}

#[test]
fn grid_point_prints_the_stored_row() {
    let run = tiles_lut(
        &cases().join("pfet_01v8_lvt_tt_27c.lut"),
        &["vsd=0.5", "vsg=0.3", "l_um=1"],
    );
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let values: Vec<f64> = printed(&run).into_iter().map(|(_, v)| v).collect();
    assert_eq!(
        values,
        [2.735e-09, 30.23, 0.1132, 3.239, 3.466e-15, 0.444, 2.18e-11]
    );
}

#[test]
fn bad_axis_name_is_refused() {
    let run = tiles_lut(
        &cases().join("nfet_01v8_lvt_tt_27c.lut"),
        &["l_um=1", "vgz=0.3", "vds=0.3", "vsb=0"],
    );
    refused(
        &run,
        &["nfet_01v8_lvt_tt_27c.lut", "no axis 'vgz'", "l_um vgs vds vsb"],
    );
}

#[test]
fn value_off_the_grid_is_refused() {
    let table = cases().join("nfet_01v8_lvt_tt_27c.lut");
    let run = tiles_lut(&table, &["l_um=1", "vgs=0.601", "vds=0.3", "vsb=0"]);
    refused(&run, &["vgs = 0.601 is off the grid of 0 to 0.6"]);
    let run = tiles_lut(&table, &["l_um=1", "vgs=0.3", "vds=0.3", "vsb=0.001"]);
    refused(&run, &["vsb = 0.001 is off the grid of -0.5 to 0"]);
    let run = tiles_lut(&table, &["l_um=0.3", "vgs=0.3", "vds=0.3", "vsb=0"]);
    refused(&run, &["gate length 0.3 um is under the 0.35 um"]);
}

#[test]
fn missing_table_is_refused() {
    let run = tiles_lut(
        &cases().join("nfet_01v8_lvt_ff_0c.lut"),
        &["l_um=1", "vgs=0.3", "vds=0.3", "vsb=0"],
    );
    refused(&run, &["nfet_01v8_lvt_ff_0c.lut", "cannot read"]);
}

#[test]
fn garbled_table_is_refused() {
    let run = tiles_lut(
        &cases().join("garbled").join("truncated_row.lut"),
        &["l_um=1", "vsg=0.3", "vsd=0.3"],
    );
    refused(&run, &["truncated_row.lut", "line 14"]);
}

#[test]
fn malformed_arguments_are_refused() {
    let table = cases().join("nfet_01v8_lvt_tt_27c.lut");
    refused(
        &tiles_lut(&table, &["l_um=1", "vgs", "vds=0.3", "vsb=0"]),
        &["'vgs' is not AXIS=VALUE"],
    );
    refused(
        &tiles_lut(&table, &["l_um=1", "vgs=0.3V", "vds=0.3", "vsb=0"]),
        &["'0.3V'"],
    );
    refused(
        &tiles_lut(&table, &["l_um=1", "vgs=0.3", "vds=0.3"]),
        &["axis vsb needs a value"],
    );
    refused(
        &tiles_lut(&table, &["l_um=1", "vgs=0.3", "vgs=0.4", "vds=0.3", "vsb=0"]),
        &["given twice"],
    );

    let run = Command::new(env!("CARGO_BIN_EXE_tiles"))
        .arg("lut")
        .output()
        .unwrap();
    refused(&run, &["needs a table"]);
}

// ----------------------------------------------------------------------------
// tiles junction and tiles terminal
// ----------------------------------------------------------------------------

fn tiles(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tiles"))
        .args(args)
        .output()
        .expect("tiles runs")
}

fn case(name: &str) -> String {
    cases().join(name).display().to_string()
}

const FINGER: [&str; 5] = ["w=3.75", "ad=0.525", "pd=4.03", "as=0.525", "ps=4.03"];

#[test]
fn terminal_prints_every_current() {
    let (table, junction) = (case("nfet_01v8_lvt_tt_27c.lut"), case("nfet_01v8_lvt_tt_27c.jun"));
    let mut args = vec!["terminal", &table, &junction];
    args.extend(FINGER);
    args.extend(["vsb=-0.5", "l_um=1", "vgs=0.3", "vds=0.1"]);
    let run = tiles(&args);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let values = printed(&run);
    let names: Vec<&str> = values.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
        [
            "channel",
            "drain_junction",
            "source_junction",
            "drain",
            "source",
            "bulk"
        ]
    );

    let diffusion = Diffusion {
        area: 0.525,
        perimeter: 4.03,
    };
    let expected = terminal_currents(
        &Table::read(&cases().join("nfet_01v8_lvt_tt_27c.lut")).unwrap(),
        &Junction::read(&cases().join("nfet_01v8_lvt_tt_27c.jun")).unwrap(),
        &Drawn {
            width: 3.75,
            drain: diffusion,
            source: diffusion,
        },
        &Point::new(&[("l_um", 1.0), ("vgs", 0.3), ("vds", 0.1), ("vsb", -0.5)]),
    )
    .unwrap();
    let wanted = [
        expected.channel,
        expected.drain_junction,
        expected.source_junction,
        expected.drain,
        expected.source,
        expected.bulk,
    ];
    for ((name, value), want) in values.iter().zip(wanted) {
        assert!(
            (value - want).abs() <= 1e-6 * want.abs(),
            "{}: {} against {}",
            name,
            value,
            want
        );
    }
}

#[test]
fn terminal_refuses_bad_sizes_and_files() {
    let (table, junction) = (case("nfet_01v8_lvt_tt_27c.lut"), case("nfet_01v8_lvt_tt_27c.jun"));
    let point = ["l_um=1", "vgs=0.3", "vds=0.1", "vsb=-0.5"];
    let run_with = |junction: &str, sizes: &[&str]| {
        let mut args = vec!["terminal", &table, junction];
        args.extend(sizes);
        args.extend(point);
        tiles(&args)
    };

    refused(&run_with(&junction, &FINGER[1..]), &["size w needs a value"]);
    let mut twice = FINGER.to_vec();
    twice.push("ad=0.6");
    refused(&run_with(&junction, &twice), &["ad is given twice"]);
    let mut short = FINGER.to_vec();
    short[4] = "ps=3.7";
    refused(&run_with(&junction, &short), &["perimeter 3.7 um"]);
    refused(
        &run_with(&case("nfet_01v8_lvt_ss_0c.jun"), &FINGER),
        &["nfet_01v8_lvt_ss_0c.jun", "cannot read"],
    );
    refused(
        &run_with(&case("garbled/junction_truncated_row.jun"), &FINGER),
        &["junction_truncated_row.jun", "line 14"],
    );
    refused(
        &run_with(&case("garbled/junction_missing_key.jun"), &FINGER),
        &["junction_missing_key.jun", "dw_um is missing"],
    );
    refused(
        &run_with(&case("pfet_01v8_lvt_tt_27c.jun"), &FINGER),
        &["not of the same device and corner"],
    );
    refused(&tiles(&["terminal", &table]), &["terminal needs a table"]);
}

#[test]
fn terminal_answers_the_junction_edge_and_refuses_past_it() {
    let (table, junction) = (case("nfet_01v8_lvt_tt_27c.lut"), case("nfet_01v8_lvt_tt_27c.jun"));
    for (vds, answered) in [("vds=0.4", true), ("vds=0.401", false)] {
        let mut args = vec!["terminal", &table, &junction];
        args.extend(FINGER);
        args.extend(["l_um=1", "vgs=0.3", vds, "vsb=0"]);
        let run = tiles(&args);
        if answered {
            assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        } else {
            refused(&run, &["vj of the drain = -0.401 is off the grid of -0.4 to 0.5"]);
        }
    }
}

#[test]
fn junction_prints_densities_and_a_current() {
    let junction = case("pfet_01v8_lvt_tt_27c.jun");
    let run = tiles(&["junction", &junction, "vj=0.6"]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    assert_eq!(
        printed(&run),
        [
            ("j_area".to_string(), 2.206e-10),
            ("j_perimeter".to_string(), 1.544e-09),
            ("j_gate".to_string(), 0.0)
        ]
    );

    let run = tiles(&[
        "junction",
        &junction,
        "vj=0.6",
        "w=3.75",
        "area=0.525",
        "perimeter=4.03",
    ]);
    let values = printed(&run);
    assert_eq!(values[3].0, "current");
    let expected = 2.206e-10 * 0.525 + 1.544e-09 * (4.03 - 3.75);
    assert!((values[3].1 / expected - 1.0).abs() < 1e-6, "{:?}", values);
}

#[test]
fn junction_refuses_bad_queries() {
    let junction = case("pfet_01v8_lvt_tt_27c.jun");
    refused(
        &tiles(&["junction", &junction, "vj=0.601"]),
        &["vj = 0.601 is off the grid of -0.5 to 0.6"],
    );
    refused(
        &tiles(&["junction", &junction, "vj=-0.501"]),
        &["vj = -0.501 is off the grid of -0.5 to 0.6"],
    );
    refused(&tiles(&["junction", &junction, "w=3.75"]), &["vj needs a value"]);
    refused(
        &tiles(&["junction", &junction, "vj=0.3", "w=3.75", "area=0.5"]),
        &["given together or not at all"],
    );
    refused(
        &tiles(&["junction", &junction, "vj=0.3", "vsb=0"]),
        &["'vsb' is not one of"],
    );
    refused(
        &tiles(&["junction", &case("pfet_01v8_lvt_ss_0c.jun"), "vj=0.3"]),
        &["pfet_01v8_lvt_ss_0c.jun", "cannot read"],
    );
    refused(
        &tiles(&["junction", &case("garbled/junction_truncated_row.jun"), "vj=0.3"]),
        &["junction_truncated_row.jun", "line 14"],
    );
}
