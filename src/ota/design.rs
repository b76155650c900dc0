// ----------------------------------------------------------------------------
// design.rs   gm/ID sizing of ota_core and ota_bias
// ----------------------------------------------------------------------------

use std::f64::consts::PI;
use std::fmt;

use crate::sizing::{Library, Point, SizingError};

/// The OTA's corners, as its specification lists them.
pub const CORNERS: [&str; 11] = [
    "tt_27c", "tt_0c", "tt_85c", "ss_0c", "ss_85c", "ff_0c", "ff_85c", "sf_0c", "sf_85c", "fs_0c", "fs_85c",
];

/// Supply and input common-mode voltage, in V.
pub const VDD: f64 = 0.6;
pub const VCM: f64 = 0.3;

/// Bulk-biased NMOS: gate length, finger width (um) and drain current per
/// um of width (A/um), from the bias range study with drawn pairs. A finger
/// of 10 um is also the tables' own width.
pub const NMOS_L: f64 = 4.0;
pub const NMOS_FINGER: f64 = 10.0;
pub const DENSITY: f64 = 22e-9;

/// PMOS loads, correction mirror and sources, gate length and finger width.
/// Every finger is 10 um wide, the tables' own width: a 4.5 um PMOS finger
/// lies in another width bin and carries 32 % more at the same bias.
pub const LOAD_L: f64 = 4.0;
pub const LOAD_FINGER: f64 = 10.0;
pub const MIRROR_L: f64 = 2.0;
pub const MIRROR_FINGER: f64 = 10.0;
pub const MIRROR_DENSITY: f64 = 13e-9;
pub const LOAD_DENSITY: f64 = 7.5e-9;

/// Stage 1 cross-coupled devices run well under the unit density, because a
/// narrow finger needs more bulk bias than a 10 um one for the same
/// density, and VNR stays inside its window there.
pub const M11_DENSITY: f64 = 12e-9;

/// Finger of M11 and M12. R1 is chosen for their share of the conductance
/// at X, so a wider finger means a smaller R1, an X level that follows less
/// of any difference in the level-shift current, and less range for the
/// level shift.
pub const M11_FINGER: f64 = 0.75;

/// M6's finger is narrower than the unit by the factor that its PMOS source
/// exceeds it, so that VL rests a little above VBN and keeps room below it
/// at sf_85c, where the level shift must sink less than its source gives.
pub const M6_FINGER: f64 = 8.5;

/// Share of the input device's current that M2 and M3 cancel. Kept well
/// under one so that the load current is no small difference (R24).
pub const CANCEL: f64 = 0.5;

/// Stated bound of stage 1's cross-coupled conductance over its positive
/// conductance at tt_27c, and of stage 2's at its strongest corner. At 0.75
/// the 40 mismatch samples gave 44 mV rms of offset and up to 37 uA.
pub const STAGE1_RATIO: f64 = 0.65;
pub const STAGE2_RATIO: f64 = 0.5;

/// Smallest finger of the kit's lvt devices, um.
pub const MIN_FINGER: f64 = 0.42;

/// UGF and output-pole margins: the UGF is sized 15 % above the target at
/// the weakest corner, and stage 2 so that the output pole stands at
/// POLE_SPLIT times the target there; Rc then puts its zero on that pole.
pub const UGF_MARGIN: f64 = 1.15;
pub const POLE_SPLIT: f64 = 1.0;

/// Length of stage 2's input devices, um. At L = 4 um the nfet's fT at the
/// unit density is 4.1 to 4.8 MHz (R38); at 2 um the gate holds half the
/// charge per um at about the same current, and the current's ratio to M9's
/// over the corners is in the design note.
pub const S2_L: f64 = 2.0;

/// Length of stage 2's PMOS mirror, um. At L = 4 um its gates at Y2 would
/// hold several pF and put the mirror's pole near the UGF.
pub const S2_MIRROR_L: f64 = 1.0;

/// Share of the positive conductance at OUT that stage 2's cross-coupled
/// pair is sized for at its strongest corner, under STAGE2_RATIO.
pub const STAGE2_SIZING: f64 = 0.4;

/// Estimated capacitance at X1 beyond the gates of stage 2: stage 1's
/// drains and wiring, F.
pub const X_PARASITIC: f64 = 0.2e-12;

/// Largest MiM unit side that the design uses, um.
pub const MAX_MIM_UNIT: f64 = 30.0;

/// Capacitance of a cap_mim_m3_1 unit, F per (um + dw)^2, and its dw.
pub const MIM_CA: f64 = 2e-15;
pub const MIM_DW: f64 = 0.15;

/// Each half of the VCM divider, Ohm. VCM starts from VSS when EN rises
/// and must settle in a few microseconds against the replicas' gates.
pub const VCM_DIVIDER: f64 = 5e6;

/// PB carries this many times IREF, so that IREF stays under the
/// power-down row.
pub const REF_MIRROR: u32 = 4;

/// Capacitor from VL to VDDA that sets the VL servo's dominant pole, F.
/// Tied to VDDA, it lifts VL when the header closes, so VL settles from
/// above, where the error amplifier sinks far more than its source gives.
pub const SERVO_CAP: f64 = 10e-12;

/// Series resistor between each rail and its port, Ohm, so that an
/// observation load on the port neither slows nor loads the servo.
pub const RAIL_ISOLATION: f64 = 10e6;

/// Smallest MiM unit side that the design uses, um.
pub const MIN_MIM_UNIT: f64 = 4.0;

/// Estimated parasitic capacitance at a stage 2 output beyond CL and Cc, F.
pub const OUTPUT_PARASITIC: f64 = 0.3e-12;

/// Specification targets of the block.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Targets {
    pub gain_db: f64,
    pub ugf_hz: f64,
    pub phase_margin_deg: f64,
    pub iq_a: f64,
    pub cl_f: f64,
}

impl Targets {
    /// The binding rows of the OTA's specification.
    pub fn specification() -> Targets {
        Targets {
            gain_db: 60.0,
            ugf_hz: 1e6,
            phase_margin_deg: 55.0,
            iq_a: 10e-6,
            cl_f: 2e-12,
        }
    }
}

/// A row of fingers, or a matched pair's device, as drawn.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: &'static str,
    pub pfet: bool,
    pub finger: f64,
    pub l: f64,
    pub fingers: u32,
    /// Design current at tt_27c, A, and its gm/ID.
    pub current: f64,
    pub gm_id: f64,
    pub rail: &'static str,
    /// Bias point at tt_27c on the axes of the device's tables.
    pub bias: Point,
}

impl Device {
    pub fn width(&self) -> f64 {
        self.finger * self.fingers as f64
    }

    pub fn density(&self) -> f64 {
        self.current / self.width()
    }
}

/// Figures that the design predicts at tt_27c, and the weakest corner's UGF.
#[derive(Debug, Clone, PartialEq)]
pub struct Predicted {
    pub stage1_gain: f64,
    pub stage2_gain: f64,
    pub gain_db: f64,
    pub ugf_hz: f64,
    pub ugf_weakest_hz: f64,
    pub ugf_weakest_corner: String,
    pub output_pole_hz: f64,
    pub c_x1_f: f64,
    pub stage1_ratio: f64,
    pub stage2_ratio: f64,
    pub stage2_ratio_corner: String,
    pub iq_a: f64,
}

/// Sizes, passives and bias of the OTA.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub iref: f64,
    pub devices: Vec<Device>,
    /// R1 of stage 1 and Rc: strips of the 0.35 um res_xhigh_po bin, count
    /// and body length in um.
    pub r1_strips: (u32, f64),
    pub rc_strips: (u32, f64),
    /// MiM unit side, um, and units of each Cc.
    pub cc_unit: f64,
    pub cc_units: u32,
    /// Divider of VCM, strips of each half.
    pub vcm_strips: (u32, f64),
    /// Isolation of each rail from its port, strips.
    pub rail_strips: (u32, f64),
    /// MiM units of the VL servo's capacitor, each of MAX_MIM_UNIT side.
    pub servo_cap_units: u32,
    /// Fingers of each stage 2 input device.
    pub stage2_fingers: u32,
    /// Fingers of the VNR replica, each of M11's width.
    pub vnr_fingers: u32,
    pub predicted: Predicted,
}

impl Design {
    pub fn device(&self, name: &str) -> &Device {
        self.devices
            .iter()
            .find(|d| d.name == name)
            .unwrap_or_else(|| panic!("no device {}", name))
    }

    pub fn r1_ohms(&self) -> f64 {
        strips_ohms(self.r1_strips)
    }

    pub fn rc_ohms(&self) -> f64 {
        strips_ohms(self.rc_strips)
    }

    pub fn cc_farads(&self) -> f64 {
        self.cc_units as f64 * mim_unit_farads(self.cc_unit)
    }

    pub fn servo_cap_farads(&self) -> f64 {
        self.servo_cap_units as f64 * mim_unit_farads(MAX_MIM_UNIT)
    }
}

/// Temperature coefficients of res_xhigh_po on the kit's model card, per K
/// and per K2, about 25 C. ngspice drops them (design review R32), so the
/// operating-point check also runs netlists with the resistors scaled here.
pub const RES_TC1: f64 = -2.47e-3;
pub const RES_TC2: f64 = 2.7e-6;
pub const RES_TNOM: f64 = 25.0;

/// Factor of a res_xhigh_po resistance at `temp_c` against its 25 C value.
pub fn resistor_factor(temp_c: f64) -> f64 {
    let dt = temp_c - RES_TNOM;
    1.0 + RES_TC1 * dt + RES_TC2 * dt * dt
}

impl Design {
    /// The same design with every res_xhigh_po string redrawn for its value
    /// at `temp_c` by the card's coefficients.
    pub fn at_temperature(&self, temp_c: f64) -> Design {
        let factor = resistor_factor(temp_c);
        let scaled = |strips: (u32, f64)| strips_for(strips_ohms(strips) * factor);
        Design {
            r1_strips: scaled(self.r1_strips),
            rc_strips: scaled(self.rc_strips),
            vcm_strips: scaled(self.vcm_strips),
            rail_strips: scaled(self.rail_strips),
            ..self.clone()
        }
    }
}

/// A target that the tables and the design rules cannot reach.
#[derive(Debug, Clone, PartialEq)]
pub enum DesignError {
    Sizing(SizingError),
    Unreachable { target: &'static str, reason: String },
}

impl fmt::Display for DesignError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            DesignError::Sizing(e) => write!(f, "{}", e),
            DesignError::Unreachable { target, reason } => write!(f, "{} cannot be met: {}", target, reason),
        }
    }
}

impl From<SizingError> for DesignError {
    fn from(e: SizingError) -> Self {
        DesignError::Sizing(e)
    }
}

// ----------------------------------------------------------------------------
// Passives
// ----------------------------------------------------------------------------

/// Resistance of one res_xhigh_po strip of the 0.35 um bin, l in um, as the
/// kit's model gives it at 25 C.
pub fn strip_ohms(l: f64) -> f64 {
    let weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35);
    2000.0 * (l - 0.0592) / weff + 2.0 * 188.2 / (weff + 1.41)
}

fn strips_ohms((count, l): (u32, f64)) -> f64 {
    count as f64 * strip_ohms(l)
}

/// Even strip count and body length (on the 5 nm grid, at most 200 um) for a
/// resistance.
pub fn strips_for(ohms: f64) -> (u32, f64) {
    let mut count = 2;
    loop {
        let per = ohms / count as f64;
        let weff = 0.35 - 0.056 - 0.0672 * (0.69 - 0.35);
        let l = (per - 2.0 * 188.2 / (weff + 1.41)) * weff / 2000.0 + 0.0592;
        if l <= 200.0 {
            return (count, (l * 200.0).round() / 200.0);
        }
        count += 2;
    }
}

pub fn mim_unit_farads(side: f64) -> f64 {
    MIM_CA * (side + MIM_DW) * (side + MIM_DW)
}

// ----------------------------------------------------------------------------
// Sizing
// ----------------------------------------------------------------------------

/// Bias point of a bulk-biased NMOS with gate and drain at VCM, at the
/// source-bulk voltage that gives it `DENSITY` at a corner.
fn nmos_point(library: &Library, corner: &str) -> Result<Point, SizingError> {
    let table = library.table("nfet_01v8_lvt", corner)?;
    let fixed = Point::new(&[("l_um", NMOS_L), ("vgs", VCM), ("vds", VCM)]);
    let vsb = table.vsb_for_current_density(DENSITY, &fixed)?;
    Ok(fixed.with("vsb", vsb))
}

/// Bias point of a stage 2 input device: gate and drain at VCM, bulk on
/// the VBN that the L = 4 um replica sets at a corner, length S2_L.
fn s2_point(library: &Library, corner: &str) -> Result<Point, SizingError> {
    let vsb = nmos_point(library, corner)?
        .get("vsb")
        .expect("the point has vsb");
    Ok(Point::new(&[
        ("l_um", S2_L),
        ("vgs", VCM),
        ("vds", VCM),
        ("vsb", vsb),
    ]))
}

fn nmos_value(library: &Library, corner: &str, name: &str) -> Result<f64, SizingError> {
    library
        .table("nfet_01v8_lvt", corner)?
        .value(name, &nmos_point(library, corner)?)
}

/// gm/ID and gds/ID of a PMOS with its bulk on its gate at a current
/// density, drain at `vsd`.
fn pmos_values(
    library: &Library,
    corner: &str,
    l: f64,
    density: f64,
    vsd: f64,
) -> Result<(f64, f64, f64), SizingError> {
    let table = library.table("pfet_01v8_lvt", corner)?;
    let fixed = Point::new(&[("l_um", l), ("vsd", vsd)]);
    let vsg = table.vgs_for_current_density(density, &fixed)?;
    let point = fixed.with("vsg", vsg);
    Ok((vsg, table.value("gm_id", &point)?, table.value("gds_id", &point)?))
}

fn even_at_least(x: f64, least: u32) -> u32 {
    let n = x.ceil().max(least as f64) as u32;
    n + n % 2
}

/// Weakest gm/ID of the bulk-biased NMOS at its replica bias over the
/// corners, with the corner's name.
fn weakest_gm_id(library: &Library) -> Result<(f64, String), SizingError> {
    let mut weakest = (f64::INFINITY, String::new());
    for corner in CORNERS {
        let gm_id = nmos_value(library, corner, "gm_id")?;
        if gm_id < weakest.0 {
            weakest = (gm_id, corner.to_string());
        }
    }
    Ok(weakest)
}

/// Stage 2 in the mirror form: M9S and M10S at the unit density with their
/// gates at X1 and X2, the PMOS mirror M4S (diode at Y2) and M1S (into
/// OUT), and the bulk-driven cross-coupled pair M11S and M12S.
#[derive(Debug, Clone, PartialEq)]
struct Stage2 {
    fingers: u32,
    current: f64,
    gm: f64,
    /// Capacitance at X1: the gates of M9S and M11S and stage 1's estimate.
    c_x1: f64,
    /// Capacitance at OUT: CL and the estimate of the stage's own.
    c_out: f64,
    mirror_fingers: u32,
    mirror_density: f64,
    mirror_gm_id: f64,
    /// Positive conductance at OUT, gds of M9S and M1S, at tt_27c.
    conductance: f64,
    /// Finger count of M11S and M12S, each of `MIN_FINGER`, and the pair's
    /// bias point, current and bulk transconductance of one device.
    xc_fingers: u32,
    xc_point: Point,
    xc_current: f64,
    xc_gmb: f64,
    /// Cross-coupled conductance over the positive one at the corner where
    /// it is strongest, and that corner.
    ratio: f64,
    ratio_corner: String,
}

/// Sizes stage 2 so that its output pole, with Cc equal to C_X1 (R38),
/// stands at `POLE_SPLIT` times the UGF target at the weakest corner.
fn stage2(library: &Library, targets: &Targets) -> Result<Stage2, DesignError> {
    let c_out = targets.cl_f + OUTPUT_PARASITIC;
    let w2 = 2.0 * PI * POLE_SPLIT * targets.ugf_hz;
    // The output pole with Cc = C_X1 is gm9S / (2 C_out + C_X1), and C_X1
    // grows with M9S's width: per um, gm9S less w2 times the gate's
    // capacitance must carry 2 C_out and the rest of X1 at every corner
    let mut width: f64 = 0.0;
    for corner in CORNERS {
        let n = library.table("nfet_01v8_lvt", corner)?;
        let at = s2_point(library, corner)?;
        let gm_per_w = n.value("gm_id", &at)? * n.value("id_per_w", &at)?;
        let spare = gm_per_w - w2 * n.value("cgg_per_w", &at)?;
        if spare <= 0.0 {
            return Err(DesignError::Unreachable {
                target: "phase margin",
                reason: format!(
                    "the nfet's fT at L = {} um at {} is under {:.2} MHz",
                    S2_L,
                    corner,
                    w2 / (2.0 * PI) / 1e6
                ),
            });
        }
        width = width.max(w2 * (2.0 * c_out + X_PARASITIC) / spare);
    }
    let fingers = even_at_least(width / NMOS_FINGER, 2);
    let tt = library.table("nfet_01v8_lvt", "tt_27c")?;
    let at = s2_point(library, "tt_27c")?;
    let current = tt.value("id_per_w", &at)? * NMOS_FINGER * fingers as f64;
    let gm = tt.value("gm_id", &at)? * current;
    let gds9s = tt.value("gds_id", &at)? * current;
    let cgg = tt.value("cgg_per_w", &at)?;

    // Mirror at S2_MIRROR_L, at the density where its VSG is VDD - VCM at
    // tt_27c, so Y2 sits at OUT's level
    let table = library.table("pfet_01v8_lvt", "tt_27c")?;
    let at = Point::new(&[("l_um", S2_MIRROR_L), ("vsg", VDD - VCM), ("vsd", VDD - VCM)]);
    let density = table.value("id_per_w", &at)?;
    let mirror_fingers = even_at_least(current / (density * LOAD_FINGER), 2);
    let mirror_density = current / (mirror_fingers as f64 * LOAD_FINGER);
    let (_, mirror_gm_id, gds_id1s) = pmos_values(library, "tt_27c", S2_MIRROR_L, mirror_density, VDD - VCM)?;
    let conductance = gds9s + gds_id1s * current;

    // Cross-coupled pair: fingers of MIN_FINGER at L = 4 um, gate at X
    // (VCM), bulk at OUT or Y2 (VCM), as many as keep its bulk conductance
    // at `STAGE2_SIZING` of the positive conductance at the strongest corner
    let xc_point = Point::new(&[("l_um", NMOS_L), ("vgs", VCM), ("vds", VCM), ("vsb", -VCM)]);
    let mut per_finger = Vec::new();
    for corner in CORNERS {
        let n = library.table("nfet_01v8_lvt", corner)?;
        let gmb = n.value("gmb_id", &xc_point)? * n.value("id_per_w", &xc_point)? * MIN_FINGER;
        let p = library.table("pfet_01v8_lvt", corner)?;
        let vsg = p.vgs_for_current_density(
            mirror_density,
            &Point::new(&[("l_um", S2_MIRROR_L), ("vsd", VDD - VCM)]),
        )?;
        let p_at = Point::new(&[("l_um", S2_MIRROR_L), ("vsg", vsg), ("vsd", VDD - VCM)]);
        let g =
            n.value("gds_id", &s2_point(library, corner)?)? * current + p.value("gds_id", &p_at)? * current;
        per_finger.push((gmb / g, corner.to_string()));
    }
    let strongest = per_finger
        .iter()
        .cloned()
        .fold((0.0, String::new()), |a, b| if b.0 > a.0 { b } else { a });
    let xc_fingers = ((STAGE2_SIZING / strongest.0).floor() as u32).max(1);
    let ratio = strongest.0 * xc_fingers as f64;
    if ratio > STAGE2_RATIO {
        return Err(DesignError::Unreachable {
            target: "gain",
            reason: format!(
                "one finger of stage 2's cross-coupled pair reaches {:.2} of the positive conductance at {}",
                ratio, strongest.1
            ),
        });
    }
    let xc_current = tt.value("id_per_w", &xc_point)? * MIN_FINGER * xc_fingers as f64;
    let xc_gmb = tt.value("gmb_id", &xc_point)? * xc_current;
    let c_x1 = cgg * NMOS_FINGER * fingers as f64
        + tt.value("cgg_per_w", &xc_point)? * MIN_FINGER * xc_fingers as f64
        + X_PARASITIC;
    Ok(Stage2 {
        fingers,
        current,
        gm,
        c_x1,
        c_out,
        mirror_fingers,
        mirror_density,
        mirror_gm_id,
        conductance,
        xc_fingers,
        xc_point,
        xc_current,
        xc_gmb,
        ratio,
        ratio_corner: strongest.1,
    })
}

/// Cc at C_X1 or above, on two MiM units a side; M9's fingers from the UGF
/// gm9 / (2 pi Cc) at the weakest corner; Rc with its zero on the output
/// pole.
#[derive(Debug, Clone, PartialEq)]
struct Compensation {
    cc_unit: f64,
    cc_units: u32,
    cc: f64,
    fingers9: u32,
    rc_strips: (u32, f64),
    output_pole: f64,
}

fn compensation(
    targets: &Targets,
    weakest: &(f64, String),
    s2: &Stage2,
) -> Result<Compensation, DesignError> {
    let unit = DENSITY * NMOS_FINGER;
    // M9's fingers for the UGF with Cc at C_X1, then Cc raised to take up
    // what the even finger count gives beyond the UGF's margin
    let w1 = 2.0 * PI * targets.ugf_hz * UGF_MARGIN;
    let fingers9 = even_at_least(w1 * s2.c_x1 / (weakest.0 * unit), 2);
    let wanted = weakest.0 * unit * fingers9 as f64 / w1;
    let cc_units = 2;
    let side = (wanted / (cc_units as f64 * MIM_CA)).sqrt() - MIM_DW;
    let cc_unit = (side * 20.0).floor() / 20.0;
    if !(MIN_MIM_UNIT..=MAX_MIM_UNIT).contains(&cc_unit) {
        return Err(DesignError::Unreachable {
            target: "phase margin",
            reason: format!(
                "Cc of {:.3} pF needs MiM units of {:.2} um, outside {} to {} um",
                wanted * 1e12,
                cc_unit,
                MIN_MIM_UNIT,
                MAX_MIM_UNIT
            ),
        });
    }
    let cc = cc_units as f64 * mim_unit_farads(cc_unit);

    // Output pole of the Miller loop at X1 and OUT, and Rc's zero on it
    let (cx, co) = (s2.c_x1, s2.c_out);
    let output_pole = s2.gm * cc / (cx * co + cc * (cx + co)) / (2.0 * PI);
    let rc = (1.0 + co / cc + cx / cc + cx * co / (cc * cc)) / s2.gm;
    Ok(Compensation {
        cc_unit,
        cc_units,
        cc,
        fingers9,
        rc_strips: strips_for(rc),
        output_pole,
    })
}

/// Stage 1 around an input pair of `fingers9` unit fingers: the correction
/// mirror, the loads, the level shift, the cross-coupled pair and R1.
#[derive(Debug, Clone, PartialEq)]
struct Stage1 {
    i9: f64,
    gm_id9: f64,
    fingers7: u32,
    i7: f64,
    i5: f64,
    fingers5: u32,
    mirror_density: f64,
    fingers2: u32,
    i2: f64,
    fingers6: u32,
    i6: f64,
    fingers1: u32,
    i1: f64,
    density1: f64,
    gm_id1: f64,
    gm_id5: f64,
    finger11: f64,
    density11: f64,
    i11: f64,
    vnr_fingers: u32,
    r1_strips: (u32, f64),
    conductance: f64,
    negative: f64,
    ratio: f64,
}

fn stage1(library: &Library, fingers9: u32) -> Result<Stage1, DesignError> {
    let unit = DENSITY * NMOS_FINGER;
    let pb = unit / 2.0;
    let gm_id9 = nmos_value(library, "tt_27c", "gm_id")?;
    let gds_id9 = nmos_value(library, "tt_27c", "gds_id")?;
    let i9 = unit * fingers9 as f64;

    // Correction mirror: M7 and M8 at the unit density, M2 takes CANCEL of M9
    let fingers7 = 2;
    let i7 = unit * fingers7 as f64;
    let i5 = 2.0 * i7;
    let i2 = CANCEL * i9;
    let fingers2 = even_at_least(i2 / (MIRROR_DENSITY * MIRROR_FINGER), 2);
    let fingers5 = (fingers2 as f64 * i5 / i2).round().max(1.0) as u32;
    let mirror_density = i5 / (fingers5 as f64 * MIRROR_FINGER);
    let i2 = i5 * fingers2 as f64 / fingers5 as f64;

    // Level shift: M6 of two fingers, sourced by the same current
    let fingers6 = 2;
    let i6 = unit * fingers6 as f64;

    // Loads near the low end of their density window, where their VSG at
    // sf_0c still leaves M6 and M7 their drain voltage
    let i1 = i9 - i2;
    let fingers1 = even_at_least(i1 / (LOAD_DENSITY * LOAD_FINGER), 2);
    let density1 = i1 / (LOAD_FINGER * fingers1 as f64);
    let (_, gm_id1, gds_id1) = pmos_values(library, "tt_27c", LOAD_L, density1, VDD - VCM)?;
    let (_, gm_id5, gds_id2) = pmos_values(library, "tt_27c", MIRROR_L, mirror_density, VDD - VCM)?;

    // Cross-coupled pair of two narrow fingers a side; R1 then sets its
    // share of the positive conductance at X. The VNR replica has fingers
    // of M11's own width, as many as one PMOS source finger feeds at about
    // M11_DENSITY; its density is M11's
    let finger11 = M11_FINGER;
    let vnr_fingers = (pb / (finger11 * M11_DENSITY)).round().max(1.0) as u32;
    let density11 = pb / (vnr_fingers as f64 * finger11);
    let i11 = density11 * 2.0 * finger11;
    let gm11 = gm_id9 * i11;
    let g_dev1 = gds_id9 * (i9 + i11) + gds_id1 * i1 + gds_id2 * i2;
    let conductance_r1 = gm11 / STAGE1_RATIO - g_dev1;
    if conductance_r1 <= 0.0 {
        return Err(DesignError::Unreachable {
            target: "gain",
            reason: format!(
                "stage 1's devices alone hold {:.3} uS at X, past the cross-coupled pair's {:.3} uS over {}",
                g_dev1 * 1e6,
                gm11 * 1e6,
                STAGE1_RATIO
            ),
        });
    }
    let r1_strips = strips_for(1.0 / conductance_r1);
    let conductance = g_dev1 + 1.0 / strips_ohms(r1_strips);
    Ok(Stage1 {
        i9,
        gm_id9,
        fingers7,
        i7,
        i5,
        fingers5,
        mirror_density,
        fingers2,
        i2,
        fingers6,
        i6,
        fingers1,
        i1,
        density1,
        gm_id1,
        gm_id5,
        finger11,
        density11,
        i11,
        vnr_fingers,
        r1_strips,
        conductance,
        negative: gm11,
        ratio: gm11 / conductance,
    })
}

/// Sizes the OTA for the targets from the tables of `library`, without
/// judging the predicted figures: stage 2 from the output pole, Cc and the
/// input pair from the UGF, then stage 1 and the bias cell.
pub fn size(library: &Library, targets: &Targets) -> Result<Design, DesignError> {
    let unit = DENSITY * NMOS_FINGER;
    let pb = unit / 2.0;
    let iref = pb / REF_MIRROR as f64;
    let weakest = weakest_gm_id(library)?;
    let s2 = stage2(library, targets)?;
    let comp = compensation(targets, &weakest, &s2)?;
    let s1 = stage1(library, comp.fingers9)?;

    // Predicted figures at tt_27c
    let gm9 = s1.gm_id9 * s1.i9;
    let stage1_gain = gm9 / (s1.conductance - s1.negative);
    let stage2_gain = s2.gm / (s2.conductance - s2.xc_gmb);
    let gain = stage1_gain * stage2_gain;
    let ugf = gm9 / (2.0 * PI * comp.cc);
    let ugf_weakest = weakest.0 * s1.i9 / (2.0 * PI * comp.cc);

    // Bias cell: IREF and its diode, PB diode, VBN and VNR replicas, the
    // stage 1 half circuit and its error amplifier, the VCM divider
    let vcm_strips = strips_for(VCM_DIVIDER);
    let divider = VDD / (2.0 * strips_ohms(vcm_strips));
    let half = s1.i9 + s1.i7 + s1.i6 / 2.0;
    let bias = iref + pb + unit + pb + half + unit + divider;
    let core = 2.0 * (s1.i9 + s1.i11) + s1.i5 + s1.i6 + 2.0 * (s2.current + s2.xc_current);
    let iq = core + bias;

    let tt = library.table("nfet_01v8_lvt", "tt_27c")?;
    let point9 = nmos_point(library, "tt_27c")?;
    let point11 = {
        let fixed = Point::new(&[("l_um", NMOS_L), ("vgs", VCM), ("vds", VCM)]);
        fixed
            .clone()
            .with("vsb", tt.vsb_for_current_density(s1.density11, &fixed)?)
    };
    let pmos_point = |l: f64, density: f64, diode: bool| -> Result<Point, SizingError> {
        let (vsg, _, _) = pmos_values(library, "tt_27c", l, density, VDD - VCM)?;
        let vsd = if diode {
            (vsg * 20.0).round() / 20.0
        } else {
            VDD - VCM
        };
        Ok(Point::new(&[("l_um", l), ("vsg", vsg), ("vsd", vsd)]))
    };
    let density_s = pb / LOAD_FINGER;
    let (_, gm_id_ms, _) = pmos_values(library, "tt_27c", LOAD_L, density_s, VDD - VCM)?;
    let devices = vec![
        nmos("M9", comp.fingers9, s1.i9, s1.gm_id9, "VBN", point9.clone()),
        nmos("M7", s1.fingers7, s1.i7, s1.gm_id9, "VBN", point9.clone()),
        Device {
            finger: M6_FINGER,
            current: DENSITY * M6_FINGER * s1.fingers6 as f64,
            ..nmos("M6", s1.fingers6, s1.i6, s1.gm_id9, "VL", point9.clone())
        },
        Device {
            name: "M11",
            pfet: false,
            finger: s1.finger11,
            l: NMOS_L,
            fingers: 2,
            current: s1.i11,
            gm_id: tt.value("gm_id", &point11)?,
            rail: "VNR",
            bias: point11,
        },
        pmos(
            "M1",
            LOAD_FINGER,
            LOAD_L,
            s1.fingers1,
            s1.i1,
            s1.gm_id1,
            pmos_point(LOAD_L, s1.density1, false)?,
        ),
        pmos(
            "M5",
            MIRROR_FINGER,
            MIRROR_L,
            s1.fingers5,
            s1.i5,
            s1.gm_id5,
            pmos_point(MIRROR_L, s1.mirror_density, true)?,
        ),
        pmos(
            "M2",
            MIRROR_FINGER,
            MIRROR_L,
            s1.fingers2,
            s1.i2,
            s1.gm_id5,
            pmos_point(MIRROR_L, s1.mirror_density, false)?,
        ),
        pmos(
            "MS",
            LOAD_FINGER,
            LOAD_L,
            (s1.i6 / pb).round() as u32,
            s1.i6,
            gm_id_ms,
            pmos_point(LOAD_L, density_s, false)?,
        ),
        Device {
            l: S2_L,
            ..nmos(
                "M9S",
                s2.fingers,
                s2.current,
                s2.gm / s2.current,
                "VBN",
                s2_point(library, "tt_27c")?,
            )
        },
        pmos(
            "M1S",
            LOAD_FINGER,
            S2_MIRROR_L,
            s2.mirror_fingers,
            s2.current,
            s2.mirror_gm_id,
            pmos_point(S2_MIRROR_L, s2.mirror_density, false)?,
        ),
        Device {
            name: "M11S",
            pfet: false,
            finger: MIN_FINGER,
            l: NMOS_L,
            fingers: s2.xc_fingers,
            current: s2.xc_current,
            gm_id: tt.value("gm_id", &s2.xc_point)?,
            rail: "stage 2 output",
            bias: s2.xc_point.clone(),
        },
    ];

    // Bulk current of every forward-biased NMOS, from the junction tables
    // with its drawn diffusion (R26), counts in the budget
    let mut bulk = 0.0;
    for (device, copies) in [("M9", 2.0), ("M7", 2.0), ("M6", 1.5), ("M9S", 2.0), ("M11", 2.0)] {
        let d = devices.iter().find(|x| x.name == device).expect("device");
        bulk += copies * bulk_current(library, d)?;
    }
    let iq = iq + bulk;

    let predicted = Predicted {
        stage1_gain,
        stage2_gain,
        gain_db: 20.0 * gain.log10(),
        ugf_hz: ugf,
        ugf_weakest_hz: ugf_weakest,
        ugf_weakest_corner: weakest.1,
        output_pole_hz: comp.output_pole,
        c_x1_f: s2.c_x1,
        stage1_ratio: s1.ratio,
        stage2_ratio: s2.ratio,
        stage2_ratio_corner: s2.ratio_corner,
        iq_a: iq,
    };
    Ok(Design {
        iref,
        devices,
        r1_strips: s1.r1_strips,
        rc_strips: comp.rc_strips,
        cc_unit: comp.cc_unit,
        cc_units: comp.cc_units,
        vcm_strips,
        rail_strips: strips_for(RAIL_ISOLATION),
        servo_cap_units: (SERVO_CAP / mim_unit_farads(MAX_MIM_UNIT)).ceil() as u32,
        stage2_fingers: s2.fingers,
        vnr_fingers: s1.vnr_fingers,
        predicted,
    })
}

/// Sizes the OTA and refuses it when a predicted figure misses its target.
pub fn design(library: &Library, targets: &Targets) -> Result<Design, DesignError> {
    let design = size(library, targets)?;
    check(&design, targets)?;
    Ok(design)
}

/// The first target that the predicted figures miss, named.
pub fn check(design: &Design, targets: &Targets) -> Result<(), DesignError> {
    let predicted = &design.predicted;
    let iq = predicted.iq_a;
    let ugf_design = predicted.ugf_weakest_hz;
    if predicted.iq_a > targets.iq_a {
        return Err(DesignError::Unreachable {
            target: "quiescent current",
            reason: format!("the design draws {:.2} uA at tt_27c", iq * 1e6),
        });
    }
    if predicted.gain_db < targets.gain_db {
        return Err(DesignError::Unreachable {
            target: "gain",
            reason: format!("the tables predict {:.1} dB at tt_27c", predicted.gain_db),
        });
    }
    if predicted.ugf_weakest_hz < targets.ugf_hz {
        return Err(DesignError::Unreachable {
            target: "unity-gain frequency",
            reason: format!("{:.2} MHz at {}", ugf_design / 1e6, predicted.ugf_weakest_corner),
        });
    }

    Ok(())
}

fn nmos(
    name: &'static str,
    fingers: u32,
    current: f64,
    gm_id: f64,
    rail: &'static str,
    bias: Point,
) -> Device {
    Device {
        bias,
        name,
        pfet: false,
        finger: NMOS_FINGER,
        l: NMOS_L,
        fingers,
        current,
        gm_id,
        rail,
    }
}

fn pmos(
    name: &'static str,
    finger: f64,
    l: f64,
    fingers: u32,
    current: f64,
    gm_id: f64,
    bias: Point,
) -> Device {
    Device {
        bias,
        name,
        pfet: true,
        finger,
        l,
        fingers,
        current,
        gm_id,
        rail: "own gate",
    }
}

/// One line per device and per predicted figure, as `name = value` where a
/// figure is a number.
pub fn summary(design: &Design) -> String {
    let mut out = String::new();
    out.push_str(&format!("iref_ua = {:.4}\n", design.iref * 1e6));
    for d in &design.devices {
        out.push_str(&format!(
            "# {:5} {} W = {} x {} um, L = {} um, {:.4} uA, {:.3} nA/um, gm/ID {:.2} /V, bulk {}\n",
            d.name,
            if d.pfet { "pfet" } else { "nfet" },
            d.fingers,
            d.finger,
            d.l,
            d.current * 1e6,
            d.density() * 1e9,
            d.gm_id,
            d.rail
        ));
    }
    let p = &design.predicted;
    out.push_str(&format!("# weakest gm/ID of M9 at {}\n", p.ugf_weakest_corner));
    out.push_str(&format!(
        "# stage 2's cross-coupled pair strongest at {}\n",
        p.stage2_ratio_corner
    ));
    for (name, value) in [
        ("r1_mohm", design.r1_ohms() / 1e6),
        ("rc_kohm", design.rc_ohms() / 1e3),
        ("cc_pf", design.cc_farads() * 1e12),
        ("servo_cap_pf", design.servo_cap_farads() * 1e12),
        ("rail_mohm", strips_ohms(design.rail_strips) / 1e6),
        ("stage1_gain", p.stage1_gain),
        ("stage2_gain", p.stage2_gain),
        ("gain_db", p.gain_db),
        ("ugf_mhz", p.ugf_hz / 1e6),
        ("ugf_weakest_mhz", p.ugf_weakest_hz / 1e6),
        ("output_pole_mhz", p.output_pole_hz / 1e6),
        ("c_x1_pf", p.c_x1_f * 1e12),
        ("stage1_ratio", p.stage1_ratio),
        ("stage2_ratio", p.stage2_ratio),
        ("iq_ua", p.iq_a * 1e6),
    ] {
        out.push_str(&format!("{} = {:.4}\n", name, value));
    }
    out
}

/// Bulk current of a drawn NMOS row at its bias point at tt_27c: the
/// junction currents of every finger's drawn drain and source.
fn bulk_current(library: &Library, device: &Device) -> Result<f64, SizingError> {
    use crate::device::mos::finger_diffusion;
    use crate::sizing::{Diffusion, Drawn};
    let w = (device.finger * 1000.0).round() as i64;
    let n = device.fingers as usize;
    let mut total = 0.0;
    for i in 0..n {
        let (drain, source) = if i % 2 == 0 { (i + 1, i) } else { (i, i + 1) };
        let j = finger_diffusion(w, n, drain, source);
        let drawn = Drawn {
            width: device.finger,
            drain: Diffusion {
                area: j.drain_area as f64 * 1e-6,
                perimeter: j.drain_perimeter as f64 * 1e-3,
            },
            source: Diffusion {
                area: j.source_area as f64 * 1e-6,
                perimeter: j.source_perimeter as f64 * 1e-3,
            },
        };
        total += library
            .terminal("nfet_01v8_lvt", "tt_27c", &drawn, &device.bias)?
            .bulk;
    }
    Ok(total)
}

/// Current and gm of one device, as the tables give them at its tt_27c bias
/// point, at each corner.
pub fn predictions(library: &Library, device: &Device) -> Result<Vec<(String, f64, f64)>, SizingError> {
    let kind = if device.pfet {
        "pfet_01v8_lvt"
    } else {
        "nfet_01v8_lvt"
    };
    CORNERS
        .iter()
        .map(|corner| {
            let table = library.table(kind, corner)?;
            let current = table.value("id_per_w", &device.bias)? * device.width();
            Ok((
                corner.to_string(),
                current,
                table.value("gm_id", &device.bias)? * current,
            ))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn stage2_with_x1(c_x1: f64) -> Stage2 {
        Stage2 {
            fingers: 8,
            current: 1.9e-6,
            gm: 45e-6,
            c_x1,
            c_out: 2.3e-12,
            mirror_fingers: 8,
            mirror_density: 23.5e-9,
            mirror_gm_id: 17.6,
            conductance: 1.4e-6,
            xc_fingers: 3,
            xc_point: Point::new(&[("l_um", NMOS_L)]),
            xc_current: 20e-9,
            xc_gmb: 0.1e-6,
            ratio: 0.36,
            ratio_corner: "sf_85c".to_string(),
        }
    }

    fn refused_mim(targets: &Targets, c_x1: f64) -> String {
        match compensation(targets, &(22.0, "fs_85c".to_string()), &stage2_with_x1(c_x1)) {
            Err(
                e @ DesignError::Unreachable {
                    target: "phase margin",
                    ..
                },
            ) => e.to_string(),
            other => panic!("not refused for its MiM units: {:?}", other),
        }
    }

    #[test]
    fn compensation_inside_the_mim_range_is_sized() {
        let found = compensation(
            &Targets::specification(),
            &(22.0, "fs_85c".to_string()),
            &stage2_with_x1(0.93e-12),
        )
        .expect("sized");
        assert!((MIN_MIM_UNIT..=MAX_MIM_UNIT).contains(&found.cc_unit));
        assert!(found.cc >= 0.93e-12);
    }

    #[test]
    fn mim_units_under_the_least_are_refused() {
        let targets = Targets {
            ugf_hz: 100e6,
            ..Targets::specification()
        };
        assert!(refused_mim(&targets, 1e-15).contains("outside 4 to 30 um"));
    }

    #[test]
    fn mim_units_over_the_greatest_are_refused() {
        assert!(refused_mim(&Targets::specification(), 5e-12).contains("outside 4 to 30 um"));
    }

    #[test]
    fn resistor_factor_follows_the_card() {
        assert!((resistor_factor(25.0) - 1.0).abs() < 1e-12);
        assert!((resistor_factor(0.0) - 1.0634).abs() < 1e-4);
        assert!((resistor_factor(85.0) - 0.8615).abs() < 1e-4);
    }

    #[test]
    fn strips_hold_their_value() {
        for ohms in [1.3e5, 2.8e6, 5.7e6, 20e6] {
            let strips = strips_for(ohms);
            assert_eq!(strips.0 % 2, 0);
            assert!(strips.1 <= 200.0);
            assert!(
                (strips_ohms(strips) / ohms - 1.0).abs() < 1e-3,
                "{} {:?}",
                ohms,
                strips
            );
        }
    }
}
