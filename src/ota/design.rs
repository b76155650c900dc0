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

/// UGF and second-pole margins: the UGF is sized 15 % above the target at
/// the weakest corner, and the output pole 1.6 times the UGF above it; Rc
/// then puts its zero on that pole.
pub const UGF_MARGIN: f64 = 1.15;
pub const POLE_SPLIT: f64 = 1.6;

/// Capacitance of a cap_mim_m3_1 unit, F per (um + dw)^2, and its dw.
pub const MIM_CA: f64 = 2e-15;
pub const MIM_DW: f64 = 0.15;

/// Each half of the VCM divider, Ohm.
pub const VCM_DIVIDER: f64 = 20e6;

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
    pub stage1_ratio: f64,
    pub stage2_ratio: f64,
    pub iq_a: f64,
}

/// Sizes, passives and bias of the OTA.
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub iref: f64,
    pub devices: Vec<Device>,
    /// R1 and R2 of stage 1 and of stage 2, and Rc: strips of the 0.35 um
    /// res_xhigh_po bin, count and body length in um.
    pub r1_strips: (u32, f64),
    pub r2_strips: (u32, f64),
    pub rc_strips: (u32, f64),
    /// MiM unit side, um, and units of each Cc.
    pub cc_unit: f64,
    pub cc_units: u32,
    /// Divider of VCM, strips of each half.
    pub vcm_strips: (u32, f64),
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

    pub fn r2_ohms(&self) -> f64 {
        strips_ohms(self.r2_strips)
    }

    pub fn rc_ohms(&self) -> f64 {
        strips_ohms(self.rc_strips)
    }

    pub fn cc_farads(&self) -> f64 {
        self.cc_units as f64 * mim_unit_farads(self.cc_unit)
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
            r2_strips: scaled(self.r2_strips),
            rc_strips: scaled(self.rc_strips),
            vcm_strips: scaled(self.vcm_strips),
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

/// The even count nearest to x, two at least.
fn even_nearest(x: f64) -> u32 {
    ((x / 2.0).round() as u32).max(1) * 2
}

fn even_at_least(x: f64, least: u32) -> u32 {
    let n = x.ceil().max(least as f64) as u32;
    n + n % 2
}

/// Sizes the OTA for the targets from the tables of `library`, without
/// judging the predicted figures.
pub fn size(library: &Library, targets: &Targets) -> Result<Design, DesignError> {
    let unit = DENSITY * NMOS_FINGER;
    let iref = unit / 2.0;

    // Input pair and Cc from the weakest corner's gm/ID
    let mut weakest = (f64::INFINITY, String::new());
    for corner in CORNERS {
        let gm_id = nmos_value(library, corner, "gm_id")?;
        if gm_id < weakest.0 {
            weakest = (gm_id, corner.to_string());
        }
    }
    let gm_id9 = nmos_value(library, "tt_27c", "gm_id")?;
    let gds_id9 = nmos_value(library, "tt_27c", "gds_id")?;
    let fingers9 = 2;
    let i9 = unit * fingers9 as f64;
    let gm9_weak = weakest.0 * i9;
    let cc_wanted = gm9_weak / (4.0 * PI * targets.ugf_hz * UGF_MARGIN);
    let cc_units = 2;
    let side = (cc_wanted / (cc_units as f64 * MIM_CA)).sqrt() - MIM_DW;
    let cc_unit = (side * 20.0).floor() / 20.0;
    if cc_unit < MIN_MIM_UNIT {
        return Err(DesignError::Unreachable {
            target: "unity-gain frequency",
            reason: format!(
                "Cc of {:.3} pF needs MiM units under {} um with M9 at {:.2} uA",
                cc_wanted * 1e12,
                MIN_MIM_UNIT,
                i9 * 1e6
            ),
        });
    }
    let cc = cc_units as f64 * mim_unit_farads(cc_unit);

    // Stage 2 input pair from the output pole at the weakest corner
    let c_out = targets.cl_f + cc + OUTPUT_PARASITIC;
    let ugf_design = weakest.0 * i9 / (4.0 * PI * cc);
    let gm_s2 = 2.0 * PI * POLE_SPLIT * ugf_design * c_out;
    let stage2_fingers = even_at_least(gm_s2 / (weakest.0 * unit), 2);
    let i9s = unit * stage2_fingers as f64;

    // Correction mirror: M7 and M8 at the unit density, M2 takes CANCEL of M9
    let fingers7 = 2;
    let i7 = unit * fingers7 as f64;
    let i5 = 2.0 * i7;
    let i2 = CANCEL * i9;
    let fingers2 = even_at_least(i2 / (MIRROR_DENSITY * MIRROR_FINGER), 2);
    let fingers5 = fingers2 * (i5 / i2).round() as u32;
    let mirror_density = i5 / (fingers5 as f64 * MIRROR_FINGER);
    let i2 = i5 * fingers2 as f64 / fingers5 as f64;
    let i2s = CANCEL * i9s;
    let fingers2s = even_nearest(i2s / (mirror_density * MIRROR_FINGER));
    let i2s = i5 * fingers2s as f64 / fingers5 as f64;

    // Level shift: M6 of two unit fingers, sourced by the same current
    let fingers6 = 2;
    let i6 = unit * fingers6 as f64;

    // Loads near the low end of their density window, where their VSG at
    // sf_0c still leaves M6 and M7 their drain voltage
    let i1 = i9 - i2;
    let fingers1 = even_at_least(i1 / (LOAD_DENSITY * LOAD_FINGER), 2);
    let density1 = i1 / (LOAD_FINGER * fingers1 as f64);
    let (_, gm_id1, gds_id1) = pmos_values(library, "tt_27c", LOAD_L, density1, VDD - VCM)?;
    let i1s = i9s - i2s;
    let fingers1s = even_at_least(i1s / (LOAD_DENSITY * LOAD_FINGER), 2);
    let (_, _, gds_id1s) = pmos_values(
        library,
        "tt_27c",
        LOAD_L,
        i1s / (LOAD_FINGER * fingers1s as f64),
        VDD - VCM,
    )?;
    let (_, gm_id5, gds_id2) = pmos_values(library, "tt_27c", MIRROR_L, mirror_density, VDD - VCM)?;
    let (_, gm_id_ms, _) = pmos_values(library, "tt_27c", LOAD_L, iref / LOAD_FINGER, VDD - VCM)?;

    // Stage 1 cross-coupled pair of two narrow fingers a side; R1 then sets
    // its share of the positive conductance at X
    // The VNR replica has fingers of M11's own width, as many as one PMOS
    // source finger feeds at about M11_DENSITY; its density is M11's
    let finger11 = M11_FINGER;
    let vnr_fingers = (iref / (finger11 * M11_DENSITY)).round().max(1.0) as u32;
    let density11 = iref / (vnr_fingers as f64 * finger11);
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
    let r1 = 1.0 / conductance_r1;
    let r1_strips = strips_for(r1);
    let g_pos1 = g_dev1 + 1.0 / strips_ohms(r1_strips);
    let stage1_ratio = gm11 / g_pos1;

    // Stage 2 carries half of stage 1's level-shift current, so R2 is twice
    // R1 for its outputs to follow VY as X follows VX
    let g_dev2 = gds_id9 * i9s + gds_id1s * i1s + gds_id2 * i2s;
    let r2_strips = strips_for(r1 * 2.0);
    let g_pos2 = g_dev2 + 1.0 / strips_ohms(r2_strips);

    // Stage 2 cross-coupled pair, bulk-driven: one minimum-width finger at
    // L = 4 um, judged at sf_85c where it is strongest
    let finger11s = MIN_FINGER;
    let sf = library.table("nfet_01v8_lvt", "sf_85c")?;
    let at = Point::new(&[("l_um", NMOS_L), ("vgs", VCM), ("vds", VCM), ("vsb", -VCM)]);
    let gmb11s_sf = sf.value("gmb_id", &at)? * sf.value("id_per_w", &at)? * finger11s;
    let tt = library.table("nfet_01v8_lvt", "tt_27c")?;
    let gmb11s = tt.value("gmb_id", &at)? * tt.value("id_per_w", &at)? * finger11s;
    let i11s = tt.value("id_per_w", &at)? * finger11s;
    let stage2_ratio_sf = gmb11s_sf / g_pos2;
    if stage2_ratio_sf > STAGE2_RATIO {
        return Err(DesignError::Unreachable {
            target: "gain",
            reason: format!(
                "stage 2's cross-coupled pair reaches {:.2} of its positive conductance at sf_85c",
                stage2_ratio_sf
            ),
        });
    }

    // Rc puts the zero on the output pole
    let gm9s = gm_id9 * i9s;
    let rc = (1.0 + c_out / cc) / gm9s;
    let rc_strips = strips_for(rc);

    // Predicted figures at tt_27c
    let gm9 = gm_id9 * i9;
    let stage1_gain = gm9 / (g_pos1 - gm11);
    let stage2_gain = gm9s / (g_pos2 - gmb11s);
    let gain = stage1_gain * stage2_gain / 2.0;
    let ugf = gm9 / (4.0 * PI * cc);
    let output_pole = gm9s / (2.0 * PI * c_out);

    // Bias cell: IREF and its diode, PB diode, VBN and VNR replicas, the
    // stage 1 half circuit and its error amplifier, the VCM divider
    let vcm_strips = strips_for(VCM_DIVIDER);
    let divider = VDD / (2.0 * strips_ohms(vcm_strips));
    let half = i9 + i7 + i6 / 2.0;
    let bias = iref + iref + unit + iref + half + unit + divider;
    let core = 2.0 * (i9 + i11) + i5 + i6 + 2.0 * (i9s + i11s) + i5 + i6 / 2.0;
    let iq = core + bias;

    let point9 = nmos_point(library, "tt_27c")?;
    let point11 = {
        let fixed = Point::new(&[("l_um", NMOS_L), ("vgs", VCM), ("vds", VCM)]);
        fixed
            .clone()
            .with("vsb", tt.vsb_for_current_density(density11, &fixed)?)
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
    let density_s = iref / LOAD_FINGER;
    let devices = vec![
        nmos("M9", fingers9, i9, gm_id9, "VBN", point9.clone()),
        nmos("M7", fingers7, i7, gm_id9, "VBN", point9.clone()),
        Device {
            finger: M6_FINGER,
            current: DENSITY * M6_FINGER * fingers6 as f64,
            ..nmos("M6", fingers6, i6, gm_id9, "VL", point9.clone())
        },
        Device {
            name: "M11",
            pfet: false,
            finger: finger11,
            l: NMOS_L,
            fingers: 2,
            current: i11,
            gm_id: tt.value("gm_id", &point11)?,
            rail: "VNR",
            bias: point11,
        },
        pmos(
            "M1",
            LOAD_FINGER,
            LOAD_L,
            fingers1,
            i1,
            gm_id1,
            pmos_point(LOAD_L, density1, false)?,
        ),
        pmos(
            "M5",
            MIRROR_FINGER,
            MIRROR_L,
            fingers5,
            i5,
            gm_id5,
            pmos_point(MIRROR_L, mirror_density, true)?,
        ),
        pmos(
            "M2",
            MIRROR_FINGER,
            MIRROR_L,
            fingers2,
            i2,
            gm_id5,
            pmos_point(MIRROR_L, mirror_density, false)?,
        ),
        pmos(
            "MS",
            LOAD_FINGER,
            LOAD_L,
            (i6 / iref).round() as u32,
            i6,
            gm_id_ms,
            pmos_point(LOAD_L, density_s, false)?,
        ),
        nmos("M9S", stage2_fingers, i9s, gm_id9, "VBN", point9.clone()),
        pmos(
            "M1S",
            LOAD_FINGER,
            LOAD_L,
            fingers1s,
            i1s,
            gm_id1,
            pmos_point(LOAD_L, i1s / (LOAD_FINGER * fingers1s as f64), false)?,
        ),
        pmos(
            "M2S",
            MIRROR_FINGER,
            MIRROR_L,
            fingers2s,
            i2s,
            gm_id5,
            pmos_point(MIRROR_L, mirror_density, false)?,
        ),
        Device {
            name: "M11S",
            pfet: false,
            finger: finger11s,
            l: NMOS_L,
            fingers: 1,
            current: i11s,
            gm_id: tt.value("gm_id", &at)?,
            rail: "stage 2 output",
            bias: at.clone(),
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
        ugf_weakest_hz: ugf_design,
        ugf_weakest_corner: weakest.1,
        output_pole_hz: output_pole,
        stage1_ratio,
        stage2_ratio: stage2_ratio_sf,
        iq_a: iq,
    };
    Ok(Design {
        iref,
        devices,
        r1_strips,
        r2_strips,
        rc_strips,
        cc_unit,
        cc_units,
        vcm_strips,
        stage2_fingers,
        vnr_fingers,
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
    for (name, value) in [
        ("r1_mohm", design.r1_ohms() / 1e6),
        ("r2_mohm", design.r2_ohms() / 1e6),
        ("rc_kohm", design.rc_ohms() / 1e3),
        ("cc_pf", design.cc_farads() * 1e12),
        ("stage1_gain", p.stage1_gain),
        ("stage2_gain", p.stage2_gain),
        ("gain_db", p.gain_db),
        ("ugf_mhz", p.ugf_hz / 1e6),
        ("ugf_weakest_mhz", p.ugf_weakest_hz / 1e6),
        ("output_pole_mhz", p.output_pole_hz / 1e6),
        ("stage1_ratio", p.stage1_ratio),
        ("stage2_ratio_sf_85c", p.stage2_ratio),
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
