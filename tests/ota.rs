// ----------------------------------------------------------------------------
// ota.rs   OTA sizing refusals and its written netlist
// ----------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::{Command, Output};
use std::sync::OnceLock;

use cliff_tiles::device::{Element, Flavour};
use cliff_tiles::ota::netlist::OTA_PORTS;
use cliff_tiles::ota::{self, Design, DesignError, Netlist, Targets};
use cliff_tiles::pin::Direction;
use cliff_tiles::prim::mim::Mim;
use cliff_tiles::prim::pair::Pair;
use cliff_tiles::prim::resistors::Resistors;
use cliff_tiles::prim::Subckt;
use cliff_tiles::sizing::{Library, SizingError};
use cliff_tiles::units::Nm;

/// Element letters that the OTA's netlist must never hold: every device is
/// a kit subcircuit or a cell of the same file, so it starts with X.
const FOREIGN_ELEMENTS: [char; 10] = ['R', 'C', 'L', 'V', 'I', 'E', 'F', 'G', 'H', 'B'];

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let dir = root().join("build").join("test-ota").join(name);
    let _ = std::fs::remove_dir_all(&dir);
    std::fs::create_dir_all(&dir).unwrap();
    dir
}

fn library() -> &'static Library {
    static LIBRARY: OnceLock<Library> = OnceLock::new();
    LIBRARY.get_or_init(|| Library::load(&root().join("lut")).expect("lut loads"))
}

fn design() -> &'static Design {
    static DESIGN: OnceLock<Design> = OnceLock::new();
    DESIGN
        .get_or_init(|| ota::design(library(), &Targets::specification()).expect("the specification is met"))
}

fn netlist() -> &'static Netlist {
    static NETLIST: OnceLock<Netlist> = OnceLock::new();
    NETLIST.get_or_init(|| ota::netlist(design()).expect("the netlist builds"))
}

fn text() -> String {
    ota::text(netlist(), "cargo test")
}

fn cell(name: &str) -> &'static Subckt {
    netlist()
        .cells
        .iter()
        .find(|c| c.name == name)
        .unwrap_or_else(|| panic!("no cell {}", name))
}

fn tiles(args: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_tiles"))
        .current_dir(root())
        .args(args)
        .output()
        .expect("tiles runs")
}

fn nm(um: f64) -> Nm {
    Nm::from_um(um).unwrap()
}

// ----------------------------------------------------------------------------
// Targets out of reach
// ----------------------------------------------------------------------------

fn refused(targets: Targets, wanted: &str) -> String {
    match ota::design(library(), &targets) {
        Err(e @ DesignError::Unreachable { target, .. }) => {
            assert_eq!(target, wanted, "{}", e);
            let shown = e.to_string();
            assert!(
                shown.starts_with(&format!("{} cannot be met: ", wanted)),
                "{}",
                shown
            );
            shown
        }
        Err(e) => panic!("refused for another reason: {}", e),
        Ok(d) => panic!("sized with {:?}", d.predicted),
    }
}

#[test]
fn specification_is_met() {
    let predicted = &design().predicted;
    let targets = Targets::specification();
    assert!(predicted.iq_a <= targets.iq_a, "{:?}", predicted);
    assert!(predicted.gain_db >= targets.gain_db, "{:?}", predicted);
    assert!(predicted.ugf_weakest_hz >= targets.ugf_hz, "{:?}", predicted);
}

#[test]
fn quiescent_current_out_of_reach_is_refused() {
    let shown = refused(
        Targets {
            iq_a: 5e-6,
            ..Targets::specification()
        },
        "quiescent current",
    );
    assert!(shown.contains("uA at tt_27c"), "{}", shown);
}

#[test]
fn unity_gain_frequency_beyond_the_nfet_is_refused() {
    let shown = refused(
        Targets {
            ugf_hz: 50e6,
            ..Targets::specification()
        },
        "phase margin",
    );
    assert!(shown.contains("fT at L = 2 um"), "{}", shown);
}

#[test]
fn gain_out_of_reach_is_refused() {
    let shown = refused(
        Targets {
            gain_db: 120.0,
            ..Targets::specification()
        },
        "gain",
    );
    assert!(shown.contains("dB at tt_27c"), "{}", shown);
}

// ----------------------------------------------------------------------------
// Table folder
// ----------------------------------------------------------------------------

#[test]
fn empty_table_folder_is_refused() {
    let dir = scratch("empty");
    match Library::load(&dir) {
        Err(e @ SizingError::EmptyFolder { .. }) => assert!(e.to_string().contains("holds no .lut table")),
        other => panic!("{:?}", other.map(|_| "loaded")),
    }
}

#[test]
fn missing_table_folder_is_refused() {
    let dir = scratch("missing").join("lut");
    assert!(matches!(Library::load(&dir), Err(SizingError::Read { .. })));
}

#[test]
fn truncated_table_is_refused() {
    let dir = scratch("truncated");
    for entry in std::fs::read_dir(root().join("lut")).unwrap() {
        let path = entry.unwrap().path();
        if path.extension().is_some_and(|x| x == "lut" || x == "jun") {
            std::fs::copy(&path, dir.join(path.file_name().unwrap())).unwrap();
        }
    }
    let cut = dir.join("nfet_01v8_lvt_ss_85c.lut");
    let whole = std::fs::read(&cut).unwrap();
    std::fs::write(&cut, &whole[..whole.len() / 2]).unwrap();
    match Library::load(&dir) {
        Err(e @ SizingError::Garbled { .. }) => {
            assert!(e.to_string().contains("nfet_01v8_lvt_ss_85c.lut"), "{}", e)
        }
        other => panic!("{:?}", other.map(|_| "loaded")),
    }
}

#[test]
fn bad_table_folder_exits_2_with_one_line() {
    let out = scratch("bad-lut");
    let run = tiles(&["ota", "--lut", "BADDIR", "--out", out.to_str().unwrap()]);
    let err = String::from_utf8_lossy(&run.stderr);
    assert_eq!(run.status.code(), Some(2), "{}", err);
    assert_eq!(err.lines().count(), 1, "{}", err);
    assert!(err.contains("BADDIR"), "{}", err);
    assert!(run.stdout.is_empty());
    assert!(!out.join("spice").join("ota.spice").exists());
}

// ----------------------------------------------------------------------------
// Written netlist
// ----------------------------------------------------------------------------

/// Cells of a netlist text, each with its ports and element lines.
fn cells_of(text: &str) -> Vec<(String, Vec<String>, Vec<String>)> {
    let mut cells = Vec::new();
    let mut open: Option<(String, Vec<String>, Vec<String>)> = None;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.first() {
            None => continue,
            Some(w) if w.starts_with('*') => continue,
            Some(&".subckt") => {
                assert!(open.is_none(), "nested .subckt: {}", line);
                let ports = words[2..].iter().map(|p| p.to_string()).collect();
                open = Some((words[1].to_string(), ports, Vec::new()));
            }
            Some(&".ends") => {
                let cell = open.take().unwrap_or_else(|| panic!("stray {}", line));
                assert_eq!(words.get(1), Some(&cell.0.as_str()), "{}", line);
                cells.push(cell);
            }
            Some(_) => match &mut open {
                Some((_, _, lines)) => lines.push(line.to_string()),
                None => panic!("line outside every cell: {}", line),
            },
        }
    }
    assert!(open.is_none(), "a cell is not closed");
    cells
}

#[test]
fn ota_ports_follow_the_plan() {
    let expected = [
        ("VDD", Direction::Power),
        ("VSS", Direction::Ground),
        ("INP", Direction::Input),
        ("INN", Direction::Input),
        ("OUT", Direction::Output),
        ("EN", Direction::Input),
        ("IREF", Direction::Input),
        ("VBN", Direction::Output),
        ("VNR", Direction::Output),
        ("VL", Direction::Output),
    ];
    assert_eq!(OTA_PORTS, expected);
    let names: Vec<&str> = expected.iter().map(|(name, _)| *name).collect();
    assert_eq!(cell("ota").ports, names);
    assert!(
        text().contains(&format!("\n.subckt ota {}\n", names.join(" "))),
        "{}",
        text()
    );
}

#[test]
fn every_element_is_a_kit_device_or_a_cell_of_the_file() {
    let text = text();
    let cells = cells_of(&text);
    let names: Vec<&str> = cells.iter().map(|(name, _, _)| name.as_str()).collect();
    for name in ["ota", "ota_core", "ota_bias", "ota_m9", "ota_r1", "ota_cc"] {
        assert!(names.contains(&name), "{} missing", name);
    }
    let mut instances = 0;
    for (name, _, lines) in &cells {
        assert!(!lines.is_empty(), "{} is empty", name);
        for line in lines {
            let first = line.chars().next().unwrap().to_ascii_uppercase();
            assert!(!FOREIGN_ELEMENTS.contains(&first), "{}: {}", name, line);
            assert_eq!(first, 'X', "{}: {}", name, line);
            let words: Vec<&str> = line.split_whitespace().collect();
            let model = words
                .iter()
                .rposition(|w| !w.contains('='))
                .map(|i| words[i])
                .unwrap();
            if model.starts_with("sky130_fd_pr__") {
                continue;
            }
            let (_, ports, _) = cells
                .iter()
                .find(|(cell, _, _)| cell == model)
                .unwrap_or_else(|| panic!("{}: {} is neither a kit device nor a cell", name, line));
            assert_ne!(model, name, "{} instantiates itself", name);
            let nets = words.iter().position(|w| *w == model).unwrap() - 1;
            assert_eq!(nets, ports.len(), "{}: {}", name, line);
            instances += 1;
        }
    }
    assert!(instances > 0);
}

#[test]
fn no_multiplier_and_every_size_a_number() {
    let text = text();
    assert!(!text.contains(" m="), "a multiplier is written");
    assert!(!text.contains('{'), "an expression is written");
    for (name, _, lines) in cells_of(&text) {
        for line in lines {
            for word in line.split_whitespace().filter(|w| w.contains('=')) {
                let (_, value) = word.split_once('=').unwrap();
                let number: f64 = value
                    .parse()
                    .unwrap_or_else(|_| panic!("{}: '{}' in {}", name, word, line));
                assert!(number.is_finite() && number > 0.0, "{}: {}", name, line);
            }
        }
    }
}

// ----------------------------------------------------------------------------
// Matched groups
// ----------------------------------------------------------------------------

fn named(cell: &Subckt, prefix: &str) -> usize {
    cell.elements
        .iter()
        .filter(|e| e.name().starts_with(prefix))
        .count()
}

/// Lines of one cell in the written text that start with a prefix.
fn written(name: &str, prefix: &str) -> usize {
    let (_, _, lines) = cells_of(&text())
        .into_iter()
        .find(|(cell, _, _)| cell == name)
        .unwrap_or_else(|| panic!("{} not written", name));
    lines.iter().filter(|l| l.starts_with(prefix)).count()
}

fn instantiates(instance: &str, name: &str) {
    let line = cell("ota_core")
        .instances
        .iter()
        .find(|l| l.split_whitespace().next() == Some(instance))
        .unwrap_or_else(|| panic!("no {} in ota_core", instance));
    assert_eq!(line.split_whitespace().last(), Some(name), "{}", line);
}

#[test]
fn input_pair_is_the_pair_primitive_with_dummies() {
    let m9 = design().device("M9");
    let built = Pair {
        name: "ota_m9".to_string(),
        flavour: if m9.pfet {
            Flavour::PfetLvt
        } else {
            Flavour::NfetLvt
        },
        w: nm(m9.finger),
        l: nm(m9.l),
        fingers: m9.fingers,
        ring: true,
    }
    .build()
    .unwrap()
    .subckt;
    let cell = cell("ota_m9");
    assert_eq!(*cell, built);
    assert!(cell.elements.iter().all(|e| matches!(e, Element::Mos { .. })));
    assert!(named(cell, "XD") >= 2, "{:?}", cell.elements);
    assert_eq!(written("ota_m9", "XD"), named(cell, "XD"));
    assert_eq!(written("ota_m9", "XA"), m9.fingers as usize);
    assert_eq!(written("ota_m9", "XB"), m9.fingers as usize);
    instantiates("XM9", "ota_m9");
}

#[test]
fn stage_1_resistors_are_the_resistors_primitive_with_dummies() {
    let (segments, l) = design().r1_strips;
    let built = Resistors {
        name: "ota_r1".to_string(),
        w: nm(0.35),
        l: nm(l),
        segments,
        ratio: 1,
    }
    .build()
    .unwrap()
    .subckt;
    let cell = cell("ota_r1");
    assert_eq!(*cell, built);
    assert_eq!(named(cell, "XD"), 2, "{:?}", cell.elements);
    assert_eq!(written("ota_r1", "XD"), 2);
    assert_eq!(written("ota_r1", "XRA"), segments as usize);
    instantiates("XR1", "ota_r1");
}

#[test]
fn compensation_capacitors_are_the_mim_primitive_with_dummies() {
    let design = design();
    let built = Mim {
        name: "ota_cc".to_string(),
        unit: nm(design.cc_unit),
        ratio: 1,
        columns: design.cc_units,
        rows: 2,
    }
    .build()
    .unwrap()
    .subckt;
    let cell = cell("ota_cc");
    assert_eq!(*cell, built);
    assert!(named(cell, "XCD") > 0, "{:?}", cell.elements);
    assert_eq!(written("ota_cc", "XCD"), named(cell, "XCD"));
    assert_eq!(named(cell, "XCA"), design.cc_units as usize);
    assert_eq!(named(cell, "XCB"), design.cc_units as usize);
    instantiates("XCC", "ota_cc");
}

// ----------------------------------------------------------------------------
// Bias cell and enable
// ----------------------------------------------------------------------------

fn mos_rows<'a>(cell: &'a Subckt, prefix: &str) -> Vec<(&'a Flavour, [&'a str; 4], Nm, Nm)> {
    cell.elements
        .iter()
        .filter_map(|e| match e {
            Element::Mos {
                name,
                flavour,
                d,
                g,
                s,
                b,
                w,
                l,
                ..
            } if name.starts_with(&format!("{}_", prefix)) => {
                Some((flavour, [d.as_str(), g.as_str(), s.as_str(), b.as_str()], *w, *l))
            }
            _ => None,
        })
        .collect()
}

#[test]
fn every_device_on_vdd_is_a_pmos_switch_opened_by_en_low() {
    let bias = cell("ota_bias");
    let mut on_vdd = 0;
    for e in &bias.elements {
        let Element::Mos {
            name,
            flavour,
            d,
            g,
            s,
            b,
            ..
        } = e
        else {
            continue;
        };
        if ![d, s].iter().any(|n| *n == "VDD") {
            continue;
        }
        on_vdd += 1;
        assert_eq!(*flavour, Flavour::PfetLvt, "{} on VDD is not a PMOS", name);
        assert_eq!(b, "VDD", "{}: a switch's n-well must be on VDD", name);
        assert!(
            g == "ENB" || (g == "EN" && d == "ENB"),
            "{} on VDD is gated by {}, not by the enable",
            name,
            g
        );
    }
    assert!(on_vdd > 0);
    assert!(
        !cell("ota_core").ports.iter().any(|p| p == "VDD"),
        "the core takes VDD past the header"
    );
}

#[test]
fn vcm_divider_hangs_from_its_switch() {
    let bias = cell("ota_bias");
    let switch = mos_rows(bias, "XMCMT");
    assert!(!switch.is_empty());
    for (_, [d, g, s, b], _, _) in switch {
        assert_eq!([d, g, s, b], ["VCMT", "ENB", "VDD", "VDD"]);
    }
    assert!(
        bias.instances
            .iter()
            .any(|i| i == "XRCM VCMT VCM VCM VSS VSS ota_rcm"),
        "{:?}",
        bias.instances
    );
}

#[test]
fn iref_is_mirrored_up_to_pb() {
    let design = design();
    let bias = cell("ota_bias");
    let reference = mos_rows(bias, "XMR");
    let mirror = mos_rows(bias, "XMRO");
    assert_eq!(reference.len(), 1);
    assert_eq!(mirror.len(), ota::design::REF_MIRROR as usize);
    assert_eq!(reference[0].2, mirror[0].2);
    assert_eq!(reference[0].3, mirror[0].3);
    assert!(design.iref < 50e-9, "IREF {} nA", design.iref * 1e9);
    // PB's diode carries half of one M9 finger's current, the unit that
    // sizes every PMOS source finger
    let m9 = design.device("M9");
    let half_unit = m9.current / m9.fingers as f64 / 2.0;
    let pb = design.iref * ota::design::REF_MIRROR as f64;
    assert!(
        (pb - half_unit).abs() < 1e-3 * half_unit,
        "PB {} nA, half unit {} nA",
        pb * 1e9,
        half_unit * 1e9
    );
}

#[test]
fn vl_servo_capacitor_sits_between_vl_and_vdda() {
    let design = design();
    let caps: Vec<_> = cell("ota_bias")
        .elements
        .iter()
        .filter_map(|e| match e {
            Element::Cap {
                name, top, bottom, ..
            } if name.starts_with("XCVL_") => Some((top.as_str(), bottom.as_str())),
            _ => None,
        })
        .collect();
    assert_eq!(caps.len(), design.servo_cap_units as usize);
    assert!(caps.iter().all(|c| *c == ("VL", "VDDA")), "{:?}", caps);
    assert!(design.servo_cap_farads() >= ota::design::SERVO_CAP);
}

#[test]
fn rails_reach_their_ports_through_the_isolation_strips() {
    let design = design();
    let top = cell("ota");
    for rail in ["VBN", "VNR", "VL"] {
        let strips: Vec<_> = top
            .elements
            .iter()
            .filter_map(|e| match e {
                Element::Res { name, a, b, .. } if name.starts_with(&format!("XRI{}_", rail)) => {
                    Some((a.clone(), b.clone()))
                }
                _ => None,
            })
            .collect();
        assert_eq!(strips.len() as u32, design.rail_strips.0, "{}", rail);
        assert_eq!(strips.first().unwrap().0, format!("{}I", rail));
        assert_eq!(strips.last().unwrap().1, rail);
        for line in &top.instances {
            assert!(
                !line.split_whitespace().any(|n| n == rail),
                "{} is wired past its strips: {}",
                rail,
                line
            );
        }
    }
}

// ----------------------------------------------------------------------------
// Committed view
// ----------------------------------------------------------------------------

#[test]
fn committed_view_is_what_tiles_writes() {
    let out = scratch("view");
    let run = tiles(&["ota", "--out", out.to_str().unwrap()]);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let written = std::fs::read_to_string(out.join("spice").join("ota.spice")).unwrap();
    let committed = std::fs::read_to_string(root().join("views").join("ota.spice")).unwrap();
    assert!(
        written == committed,
        "views/ota.spice is stale: run 'tiles ota --out build' and copy build/spice/ota.spice"
    );
}

#[test]
fn committed_view_names_its_generator() {
    let committed = std::fs::read_to_string(root().join("views").join("ota.spice")).unwrap();
    let first = committed.lines().next().unwrap();
    assert!(first.starts_with("* ota.spice "), "{}", first);
    assert!(first.contains("generated by tiles"), "{}", first);
}
