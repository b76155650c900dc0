// ----------------------------------------------------------------------------
// netlist.rs   ota, ota_core and ota_bias as SPICE subcircuits
// ----------------------------------------------------------------------------

use super::design::{Design, Device, MAX_MIM_UNIT, MIN_FINGER, REF_MIRROR};
use crate::device::{Element, Flavour};
use crate::pin::Direction;
use crate::prim::fingers::finger_elements;
use crate::prim::mim::Mim;
use crate::prim::pair::Pair;
use crate::prim::resistors::Resistors;
use crate::prim::{BuildError, Subckt};
use crate::units::Nm;
use crate::view::spice;

/// Ports of the block and their directions.
pub const OTA_PORTS: [(&str, Direction); 10] = [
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

pub const CORE_PORTS: [&str; 11] = [
    "VDDA", "VSS", "INP", "INN", "OUT", "ENB", "VBN", "VNR", "VL", "VCM", "PB",
];

pub const BIAS_PORTS: [&str; 11] = [
    "VDD", "VSS", "EN", "IREF", "VDDA", "ENB", "VBN", "VNR", "VL", "VCM", "PB",
];

/// Enable switches: the header and the VCM divider's switch at L = 1 um,
/// whose leakage sets the power-down current, the inverter's PMOS at
/// L = 4 um, because it is off with EN high, its NMOS at L = 0.35 um, and
/// the pull-downs at L = 1 um to keep their leakage low.
const HEADER_FINGER: f64 = 10.0;
const HEADER_FINGERS: u32 = 96;
const HEADER_L: f64 = 1.0;
const SWITCH_L: f64 = 0.35;
const DIVIDER_SWITCH_FINGERS: u32 = 2;
const INVERTER_PMOS_L: f64 = 4.0;
const PULL_DOWN_L: f64 = 1.0;

/// The block's cells: the matched groups' subcircuits, then ota_core,
/// ota_bias and ota.
pub struct Netlist {
    pub cells: Vec<Subckt>,
}

fn nm(um: f64) -> Nm {
    Nm::from_um(um).unwrap_or_else(|e| panic!("{} um: {}", um, e))
}

fn flavour(pfet: bool) -> Flavour {
    if pfet {
        Flavour::PfetLvt
    } else {
        Flavour::NfetLvt
    }
}

/// A row of `fingers` fingers on alternating source and drain columns,
/// instances named PREFIX_1, PREFIX_2 and so on, with the junctions drawn.
pub fn row(
    prefix: &str,
    pfet: bool,
    finger: f64,
    l: f64,
    fingers: u32,
    [d, g, s, b]: [&str; 4],
) -> Vec<Element> {
    let name = format!("{}_", prefix);
    let gates: Vec<[&str; 4]> = (0..fingers).map(|_| [name.as_str(), d, g, s]).collect();
    let columns: Vec<&str> = (0..=fingers).map(|j| if j % 2 == 0 { s } else { d }).collect();
    finger_elements(&gates, &columns, flavour(pfet), nm(finger), nm(l))
        .into_iter()
        .map(|e| {
            let renamed = e.name().to_string();
            e.renamed(&renamed, |net| {
                if net == "B" {
                    b.to_string()
                } else {
                    net.to_string()
                }
            })
        })
        .collect()
}

fn device_row(device: &Device, fingers: u32, prefix: &str, nets: [&str; 4]) -> Vec<Element> {
    row(prefix, device.pfet, device.finger, device.l, fingers, nets)
}

fn pair(name: &str, device: &Device) -> Result<Subckt, BuildError> {
    let tile = Pair {
        name: name.to_string(),
        flavour: flavour(device.pfet),
        w: nm(device.finger),
        l: nm(device.l),
        fingers: device.fingers,
        ring: true,
    }
    .build()?;
    Ok(tile.subckt)
}

fn resistors(name: &str, (count, l): (u32, f64)) -> Result<Subckt, BuildError> {
    let tile = Resistors {
        name: name.to_string(),
        w: nm(0.35),
        l: nm(l),
        segments: count,
        ratio: 1,
    }
    .build()?;
    Ok(tile.subckt)
}

fn instance(name: &str, nets: &[&str], cell: &Subckt) -> String {
    assert_eq!(
        nets.len(),
        cell.ports.len(),
        "{} takes {} nets",
        cell.name,
        cell.ports.len()
    );
    format!("{} {} {}", name, nets.join(" "), cell.name)
}

/// A subcircuit of kit devices and instances of other cells.
struct Body {
    elements: Vec<Element>,
    instances: Vec<String>,
}

fn pull_downs(nodes: &[&str]) -> Vec<Element> {
    nodes
        .iter()
        .flat_map(|node| {
            row(
                &format!("XPD{}", node),
                false,
                MIN_FINGER,
                PULL_DOWN_L,
                1,
                [node, "ENB", "VSS", "VSS"],
            )
        })
        .collect()
}

/// Builds every cell of the block from its design.
pub fn netlist(design: &Design) -> Result<Netlist, BuildError> {
    let m9 = design.device("M9");
    let m7 = design.device("M7");
    let m6 = design.device("M6");
    let m11 = design.device("M11");
    let m1 = design.device("M1");
    let m5 = design.device("M5");
    let m2 = design.device("M2");
    let ms = design.device("MS");
    let m9s = design.device("M9S");
    let m1s = design.device("M1S");
    let m11s = design.device("M11S");

    // Matched groups, each from its primitive's description
    let mut cells = vec![
        pair("ota_m9", m9)?,
        pair("ota_m7", m7)?,
        pair("ota_m1", m1)?,
        pair("ota_m2", m2)?,
        pair("ota_m11", m11)?,
        pair("ota_m9s", m9s)?,
        pair("ota_m1s", m1s)?,
        resistors("ota_r1", design.r1_strips)?,
        resistors("ota_rc", design.rc_strips)?,
        resistors("ota_rcm", design.vcm_strips)?,
        Mim {
            name: "ota_cc".to_string(),
            unit: nm(design.cc_unit),
            ratio: 1,
            columns: design.cc_units,
            rows: 2,
        }
        .build()?
        .subckt,
    ];
    let cell = |name: &str| cells.iter().find(|c| c.name == name).cloned().expect("cell");

    // Core
    let mut core = Body {
        elements: Vec::new(),
        instances: Vec::new(),
    };
    let (p9, p7, p1, p2, p11) = (
        cell("ota_m9"),
        cell("ota_m7"),
        cell("ota_m1"),
        cell("ota_m2"),
        cell("ota_m11"),
    );
    let (p9s, p1s) = (cell("ota_m9s"), cell("ota_m1s"));
    let (r1, rc, cc) = (cell("ota_r1"), cell("ota_rc"), cell("ota_cc"));
    core.instances.extend([
        instance("XM9", &["X1", "X2", "INP", "INN", "VSS", "VBN"], &p9),
        instance("XM7", &["VCMC", "VCMC", "INP", "INN", "VSS", "VBN"], &p7),
        instance("XM1", &["X1", "X2", "VX", "VX", "VDDA", "VX"], &p1),
        instance("XM2", &["X1", "X2", "VCMC", "VCMC", "VDDA", "VCMC"], &p2),
        instance("XM11", &["X1", "X2", "X2", "X1", "VSS", "VNR"], &p11),
        instance("XR1", &["X1", "VX", "X2", "VX", "VSS"], &r1),
        // Stage 2: M9S into OUT and M10S into the mirror's diode at Y2
        instance("XM9S", &["OUT", "Y2", "X1", "X2", "VSS", "VBN"], &p9s),
        instance("XM1S", &["OUT", "Y2", "Y2", "Y2", "VDDA", "Y2"], &p1s),
        // Rc and Cc from X1 to OUT, and an equal pair from X2 to VSS
        instance("XRC", &["X1", "C1", "X2", "C2", "VSS"], &rc),
        instance("XCC", &["C1", "OUT", "C2", "VSS", "VSS"], &cc),
    ]);
    core.elements.extend(device_row(
        m5,
        m5.fingers,
        "XM5",
        ["VCMC", "VCMC", "VDDA", "VCMC"],
    ));
    core.elements
        .extend(device_row(m6, m6.fingers, "XM6", ["VX", "VCM", "VSS", "VL"]));
    core.elements
        .extend(device_row(ms, ms.fingers, "XMS", ["VX", "PB", "VDDA", "PB"]));
    // Stage 2's cross-coupled pair, each device with its bulk on the other
    // side of the mirror
    core.elements.extend(device_row(
        m11s,
        m11s.fingers,
        "XM11S",
        ["OUT", "X1", "VSS", "Y2"],
    ));
    core.elements.extend(device_row(
        m11s,
        m11s.fingers,
        "XM12S",
        ["Y2", "X2", "VSS", "OUT"],
    ));
    core.elements
        .extend(pull_downs(&["X1", "X2", "VX", "VCMC", "OUT", "Y2"]));

    // Bias cell: reference, PB, enable, replicas and the VL servo
    let mut bias = Body {
        elements: Vec::new(),
        instances: Vec::new(),
    };
    let unit = design.device("M9");
    let q = |prefix: &str, fingers: u32, d: &str| device_row(ms, fingers, prefix, [d, "PB", "VDDA", "PB"]);
    // The inverter's PMOS is long because it is off with EN high, where
    // at L = 0.35 um it leaked 0.38 uA at fs_85c, 4 % of the block's current
    bias.elements.extend(row(
        "XMIP",
        true,
        1.0,
        INVERTER_PMOS_L,
        1,
        ["ENB", "EN", "VDD", "VDD"],
    ));
    bias.elements
        .extend(row("XMIN", false, 1.0, SWITCH_L, 1, ["ENB", "EN", "VSS", "VSS"]));
    bias.elements.extend(row(
        "XMH",
        true,
        HEADER_FINGER,
        HEADER_L,
        HEADER_FINGERS,
        ["VDDA", "ENB", "VDD", "VDD"],
    ));
    bias.elements
        .extend(device_row(unit, 1, "XMR", ["IREF", "IREF", "VSS", "VSS"]));
    bias.elements
        .extend(device_row(unit, REF_MIRROR, "XMRO", ["PB", "IREF", "VSS", "VSS"]));
    bias.elements
        .extend(device_row(ms, 1, "XMPB", ["PB", "PB", "VDDA", "PB"]));

    // VBN: an M9 finger with its bulk on its drain, gate at VCM
    bias.elements.extend(q("XMQ9", ms.fingers / 2, "VBN"));
    bias.elements
        .extend(device_row(unit, 1, "XMR9", ["VBN", "VCM", "VSS", "VBN"]));

    // VNR: fingers of M11's width, fed by one PMOS source finger
    bias.elements.extend(q("XMQ11", 1, "VNR"));
    bias.elements.extend(device_row(
        m11,
        design.vnr_fingers,
        "XMR11",
        ["VNR", "VCM", "VSS", "VNR"],
    ));

    // VL: stage 1's half circuit with X held at VCM by an M9 finger as the
    // error amplifier; the shared devices at half their width
    bias.elements
        .extend(device_row(m9, m9.fingers, "XMH9", ["XR", "VCM", "VSS", "VBN"]));
    bias.elements
        .extend(device_row(m1, m1.fingers, "XMH1", ["XR", "VXR", "VDDA", "VXR"]));
    bias.elements
        .extend(res_strips("XRH", design.r1_strips, "XR", "VXR"));
    bias.elements.extend(device_row(
        m6,
        m6.fingers / 2,
        "XMH6",
        ["VXR", "VCM", "VSS", "VL"],
    ));
    bias.elements.extend(q("XMHS", ms.fingers / 2, "VXR"));
    bias.elements
        .extend(device_row(m7, m7.fingers, "XMH7", ["VCR", "VCM", "VSS", "VBN"]));
    bias.elements.extend(device_row(
        m5,
        m5.fingers / 2,
        "XMH5",
        ["VCR", "VCR", "VDDA", "VCR"],
    ));
    bias.elements
        .extend(device_row(m2, m2.fingers, "XMH2", ["XR", "VCR", "VDDA", "VCR"]));
    bias.elements
        .extend(device_row(m11, m11.fingers, "XMH11", ["XR", "XR", "VSS", "VNR"]));
    bias.elements
        .extend(device_row(unit, 1, "XME", ["VL", "XR", "VSS", "VBN"]));
    bias.elements.extend(q("XMQE", ms.fingers / 2, "VL"));
    bias.elements
        .extend((1..=design.servo_cap_units).map(|k| Element::Cap {
            name: format!("XCVL_{}", k),
            top: "VL".to_string(),
            bottom: "VDDA".to_string(),
            w: nm(MAX_MIM_UNIT),
            l: nm(MAX_MIM_UNIT),
        }));

    // VCM from a divider of matched strips, switched at VDD, so VCM rises
    // from VSS and every replica approaches its bias from below
    let rcm = cell("ota_rcm");
    bias.instances
        .push(instance("XRCM", &["VCMT", "VCM", "VCM", "VSS", "VSS"], &rcm));
    bias.elements.extend(row(
        "XMCMT",
        true,
        HEADER_FINGER,
        HEADER_L,
        DIVIDER_SWITCH_FINGERS,
        ["VCMT", "ENB", "VDD", "VDD"],
    ));
    bias.elements
        .extend(pull_downs(&["VBN", "VNR", "VL", "XR", "VXR", "VCR", "VCMT"]));

    cells.push(subckt("ota_core", &CORE_PORTS, core));
    cells.push(subckt("ota_bias", &BIAS_PORTS, bias));
    let core_cell = cells[cells.len() - 2].clone();
    let bias_cell = cells[cells.len() - 1].clone();
    let ports: Vec<&str> = OTA_PORTS.iter().map(|(p, _)| *p).collect();
    let mut isolation = Vec::new();
    for rail in ["VBN", "VNR", "VL"] {
        let inner = format!("{}I", rail);
        isolation.extend(res_strips(
            &format!("XRI{}", rail),
            design.rail_strips,
            &inner,
            rail,
        ));
    }
    cells.push(subckt(
        "ota",
        &ports,
        Body {
            elements: isolation,
            instances: vec![
                instance(
                    "XBIAS",
                    &[
                        "VDD", "VSS", "EN", "IREF", "VDDA", "ENB", "VBNI", "VNRI", "VLI", "VCM", "PB",
                    ],
                    &bias_cell,
                ),
                instance(
                    "XCORE",
                    &[
                        "VDDA", "VSS", "INP", "INN", "OUT", "ENB", "VBNI", "VNRI", "VLI", "VCM", "PB",
                    ],
                    &core_cell,
                ),
            ],
        },
    ));
    Ok(Netlist { cells })
}

/// Strips of the 0.35 um res_xhigh_po bin in series from a to b.
fn res_strips(prefix: &str, (count, l): (u32, f64), a: &str, b: &str) -> Vec<Element> {
    (1..=count)
        .map(|k| {
            let from = if k == 1 {
                a.to_string()
            } else {
                format!("{}_N{}", prefix, k - 1)
            };
            let to = if k == count {
                b.to_string()
            } else {
                format!("{}_N{}", prefix, k)
            };
            Element::Res {
                name: format!("{}_{}", prefix, k),
                w: nm(0.35),
                a: from,
                b: to,
                body: "VSS".to_string(),
                l: nm(l),
            }
        })
        .collect()
}

/// A cell whose instance lines follow its kit devices; the instances are
/// kept as text lines after the elements.
fn subckt(name: &str, ports: &[&str], body: Body) -> Subckt {
    let mut s = Subckt::new(name, ports, body.elements);
    s.instances = body.instances;
    s
}

/// Text of every cell, with the header that names the generator.
pub fn text(netlist: &Netlist, command: &str) -> String {
    let mut out = format!(
        "* ota.spice   OTA, ota_core and ota_bias, generated by tiles from src/ota; command: {}\n",
        command
    );
    for cell in &netlist.cells {
        out.push('\n');
        out.push_str(&spice::subckt(cell, "src/ota"));
    }
    out
}
