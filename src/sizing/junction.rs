// ----------------------------------------------------------------------------
// junction.rs   reader and interpolation of one .jun junction table
// ----------------------------------------------------------------------------

use std::path::Path;

use super::table::{bracket, lerp};
use super::text::Text;
use super::{SizingError, EDGE_SLACK};

const KEYS: [&str; 8] = [
    "device", "corner", "process", "temp_c", "dw_um", "axes", "values", "units",
];

/// The one axis of a junction table: the forward bias across the junction
/// (p side less n side), in V.
pub const JUNCTION_AXIS: &str = "vj";

/// Current densities per unit area (A/um2), per unit of perimeter away from
/// the gate (A/um) and per unit of gate edge (A/um).
pub const JUNCTION_VALUES: [&str; 3] = ["j_area", "j_perimeter", "j_gate"];

/// One diffusion as drawn: its area in um2 and its perimeter in um. The
/// perimeter counts the gate edge, as the kit's models do (perMod = 1).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Diffusion {
    pub area: f64,
    pub perimeter: f64,
}

/// The three densities at one junction bias.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Densities {
    pub area: f64,
    pub perimeter: f64,
    pub gate: f64,
}

/// The junction table of one device at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Junction {
    source: String,
    device: String,
    corner: String,
    process: String,
    temp_c: f64,
    dw_um: f64,
    grid: Vec<f64>,
    data: Vec<[f64; 3]>,
}

impl Junction {
    pub fn read(path: &Path) -> Result<Junction, SizingError> {
        let shown = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| SizingError::Read {
            path: shown.clone(),
            reason: e.to_string(),
        })?;
        Junction::parse(&text, &shown)
    }

    /// Parses junction table text; `source` names it in every message.
    pub fn parse(text: &str, source: &str) -> Result<Junction, SizingError> {
        let file = Text::parse(text, source, &KEYS)?;
        let garbled = |line: Option<usize>, reason: String| file.garbled(line, reason);
        let rows = &file.rows;
        for (number, fields) in rows {
            if fields.len() != 1 + JUNCTION_VALUES.len() {
                return Err(garbled(
                    Some(*number),
                    format!(
                        "{} fields where a row holds {} (vj and {} values)",
                        fields.len(),
                        1 + JUNCTION_VALUES.len(),
                        JUNCTION_VALUES.len()
                    ),
                ));
            }
        }
        let list = |key: &str, expected: &[&str]| -> Result<(), SizingError> {
            let text = file.text(key);
            let found: Vec<&str> = text.split_whitespace().collect();
            if found != expected {
                return Err(garbled(
                    Some(file.line(key)),
                    format!("{} must be '{}', not '{}'", key, expected.join(" "), text),
                ));
            }
            Ok(())
        };

        let (device, corner, process, temp_c) = file.corner()?;
        let dw_um = file.number("dw_um")?;
        if !(0.0..1.0).contains(&dw_um) {
            return Err(garbled(
                Some(file.line("dw_um")),
                format!("dw_um {} is outside 0 to 1 um", dw_um),
            ));
        }
        list("axes", &[JUNCTION_AXIS])?;
        list("values", &JUNCTION_VALUES)?;
        list("units", &["V", "A/um2", "A/um", "A/um"])?;

        // Bias rows, ascending on one even step
        if rows.len() < 2 {
            return Err(garbled(None, "holds fewer than two rows".to_string()));
        }
        for pair in rows.windows(2) {
            let ((first, earlier), (line, later)) = (&pair[0], &pair[1]);
            if later[0] == earlier[0] {
                return Err(garbled(
                    Some(*line),
                    format!("vj={} is given twice (first on line {})", later[0], first),
                ));
            }
            if later[0] < earlier[0] {
                return Err(garbled(
                    Some(*line),
                    format!("vj={} is out of order; rows must rise in vj", later[0]),
                ));
            }
        }
        let step = rows
            .windows(2)
            .map(|pair| pair[1].1[0] - pair[0].1[0])
            .fold(f64::INFINITY, f64::min);
        for pair in rows.windows(2) {
            let ((_, earlier), (line, later)) = (&pair[0], &pair[1]);
            let steps = (later[0] - earlier[0]) / step;
            if (steps - 1.0).abs() <= 1e-6 {
                continue;
            }
            let reason = if (steps - steps.round()).abs() <= 1e-6 {
                format!(
                    "{} grid point(s) missing between vj={} and vj={}",
                    steps.round() as i64 - 1,
                    earlier[0],
                    later[0]
                )
            } else {
                format!("vj={} is off the step of {} V", later[0], step)
            };
            return Err(garbled(Some(*line), reason));
        }

        Ok(Junction {
            source: source.to_string(),
            device,
            corner,
            process,
            temp_c,
            dw_um,
            grid: rows.iter().map(|(_, fields)| fields[0]).collect(),
            data: rows
                .iter()
                .map(|(_, fields)| [fields[1], fields[2], fields[3]])
                .collect(),
        })
    }

    // ------------------------------------------------------------------------
    // Header
    // ------------------------------------------------------------------------

    /// File the table was read from, as shown in messages.
    pub fn source(&self) -> &str {
        &self.source
    }

    pub fn device(&self) -> &str {
        &self.device
    }

    pub fn corner(&self) -> &str {
        &self.corner
    }

    pub fn process(&self) -> &str {
        &self.process
    }

    pub fn temp_c(&self) -> f64 {
        self.temp_c
    }

    /// How much narrower the junction's gate edge is than the drawn width, in um.
    pub fn dw_um(&self) -> f64 {
        self.dw_um
    }

    /// The junction biases of the rows, in V.
    pub fn grid(&self) -> &[f64] {
        &self.grid
    }

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------

    /// The three densities at a forward bias `vj` (V), which must lie on
    /// the table's grid.
    pub fn densities(&self, vj: f64) -> Result<Densities, SizingError> {
        self.densities_on(vj, JUNCTION_AXIS)
    }

    /// The current of one diffusion (A) at a forward bias `vj`, positive
    /// when forward: j_area as + j_perimeter (ps - W + dw) + j_gate (W - dw).
    pub fn current(&self, vj: f64, width: f64, diffusion: &Diffusion) -> Result<f64, SizingError> {
        self.current_on(vj, JUNCTION_AXIS, width, diffusion)
    }

    /// As `current`, with `axis` naming the bias in an off-grid message.
    pub(crate) fn current_on(
        &self,
        vj: f64,
        axis: &str,
        width: f64,
        diffusion: &Diffusion,
    ) -> Result<f64, SizingError> {
        check_drawn(width, diffusion, self.dw_um)?;
        let density = self.densities_on(vj, axis)?;
        Ok(density.area * diffusion.area
            + density.perimeter * (diffusion.perimeter - width + self.dw_um)
            + density.gate * (width - self.dw_um))
    }

    fn densities_on(&self, vj: f64, axis: &str) -> Result<Densities, SizingError> {
        if !vj.is_finite() {
            return Err(SizingError::NotFinite {
                what: axis.to_string(),
            });
        }
        let (low, high) = (self.grid[0], self.grid[self.grid.len() - 1]);
        if vj < low - EDGE_SLACK || vj > high + EDGE_SLACK {
            return Err(SizingError::OffGrid {
                table: self.source.clone(),
                axis: axis.to_string(),
                value: vj,
                low,
                high,
            });
        }
        let vj = vj.clamp(low, high);
        Ok(Densities {
            area: self.interpolate(vj, 0),
            perimeter: self.interpolate(vj, 1),
            gate: self.interpolate(vj, 2),
        })
    }

    /// On the logarithm of the magnitude between two nodes of one sign,
    /// where a junction current is exponential in its bias, and linear
    /// across a change of sign and in the two cells next to zero bias,
    /// where the current passes through zero.
    fn interpolate(&self, vj: f64, value: usize) -> f64 {
        let (low, high, t) = bracket(&self.grid, vj);
        let (a, b) = (self.data[low][value], self.data[high][value]);
        if t == 0.0 {
            return a;
        }
        if t == 1.0 {
            return b;
        }
        let beside_zero = self.grid[low].abs() < EDGE_SLACK || self.grid[high].abs() < EDGE_SLACK;
        if a * b > 0.0 && !beside_zero {
            let magnitude = lerp(a.abs().ln(), b.abs().ln(), t).exp();
            let (least, most) = (a.abs().min(b.abs()), a.abs().max(b.abs()));
            return a.signum() * magnitude.clamp(least, most);
        }
        lerp(a, b, t)
    }
}

/// A drawn diffusion the densities can scale to. The perimeter counts the
/// gate edge, so it is at least the width; the model reads a shorter one
/// in a way the densities do not follow.
pub(crate) fn check_drawn(width: f64, diffusion: &Diffusion, dw_um: f64) -> Result<(), SizingError> {
    let refuse = |reason: String| Err(SizingError::Drawn { reason });
    if !width.is_finite() || width <= dw_um {
        return refuse(format!(
            "width {} um must be a number above the junction's dw of {} um",
            width, dw_um
        ));
    }
    if !diffusion.area.is_finite() || diffusion.area < 0.0 {
        return refuse(format!(
            "area {} um2 must be a number of at least 0",
            diffusion.area
        ));
    }
    if !diffusion.perimeter.is_finite() || diffusion.perimeter < width {
        return refuse(format!(
            "perimeter {} um must be a number of at least the width {} um, because it counts the gate edge",
            diffusion.perimeter, width
        ));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // Both signs, a zero node and a change of sign in j_gate
    const SMALL: &str = "\
# small.jun   written for the tests of src/sizing
# device   nfet_01v8_lvt
# corner   tt_27c
# process  tt
# temp_c   27
# dw_um    0.05
# axes     vj
# values   j_area j_perimeter j_gate
# units    V A/um2 A/um A/um
-0.2 -2e-15 -4e-16 1e-20
-0.1 -1e-15 -2e-16 -1e-20
0    0      0      0
0.1  1e-13  2e-14  3e-20
0.2  1e-11  2e-12  -1e-20
";

    fn garbled_reason(text: &str) -> String {
        match Junction::parse(text, "small.jun") {
            Err(SizingError::Garbled { reason, .. }) => reason,
            other => panic!("expected a garbled junction table, got {:?}", other),
        }
    }

    #[test]
    fn header_and_grid() {
        let junction = Junction::parse(SMALL, "small.jun").unwrap();
        assert_eq!(junction.device(), "nfet_01v8_lvt");
        assert_eq!(junction.corner(), "tt_27c");
        assert_eq!(junction.dw_um(), 0.05);
        assert_eq!(junction.grid(), [-0.2, -0.1, 0.0, 0.1, 0.2]);
    }

    #[test]
    fn logarithmic_between_nodes_of_one_sign() {
        let junction = Junction::parse(SMALL, "small.jun").unwrap();
        let forward = junction.densities(0.15).unwrap();
        assert!((forward.area / 1e-12 - 1.0).abs() < 1e-12, "{}", forward.area);
        assert!((forward.perimeter / 2e-13 - 1.0).abs() < 1e-12);
        let reverse = junction.densities(-0.15).unwrap();
        assert!(
            (reverse.area / -2f64.sqrt() / 1e-15 - 1.0).abs() < 1e-12,
            "{}",
            reverse.area
        );
    }

    #[test]
    fn linear_beside_zero_and_across_a_sign() {
        let junction = Junction::parse(SMALL, "small.jun").unwrap();
        assert!((junction.densities(0.05).unwrap().area - 5e-14).abs() < 1e-27);
        assert!((junction.densities(-0.05).unwrap().area + 5e-16).abs() < 1e-29);
        assert!((junction.densities(0.15).unwrap().gate - 1e-20).abs() < 1e-33);
    }

    #[test]
    fn current_of_a_diffusion() {
        let junction = Junction::parse(SMALL, "small.jun").unwrap();
        let diffusion = Diffusion {
            area: 0.5,
            perimeter: 4.0,
        };
        let current = junction.current(0.2, 3.75, &diffusion).unwrap();
        let expected = 1e-11 * 0.5 + 2e-12 * (4.0 - 3.75 + 0.05) - 1e-20 * (3.75 - 0.05);
        assert!((current / expected - 1.0).abs() < 1e-12, "{}", current);
    }

    #[test]
    fn drawn_faults() {
        let junction = Junction::parse(SMALL, "small.jun").unwrap();
        let good = Diffusion {
            area: 0.5,
            perimeter: 4.0,
        };
        let reason = |width: f64, diffusion: Diffusion| match junction.current(0.1, width, &diffusion) {
            Err(SizingError::Drawn { reason }) => reason,
            other => panic!("expected a refused diffusion, got {:?}", other),
        };
        assert!(reason(0.05, good).contains("width 0.05 um"));
        assert!(reason(f64::NAN, good).contains("width NaN"));
        assert!(reason(3.75, Diffusion { area: -0.1, ..good }).contains("area -0.1"));
        assert!(reason(
            3.75,
            Diffusion {
                perimeter: 3.7,
                ..good
            }
        )
        .contains("gate edge"));
        assert!(junction.current(0.1, 4.0, &good).is_ok());
    }

    #[test]
    fn header_faults() {
        assert!(garbled_reason(&SMALL.replace("# dw_um    0.05\n", "")).contains("dw_um is missing"));
        assert!(garbled_reason(&SMALL.replace("0.05\n", "-0.01\n")).contains("outside 0 to 1 um"));
        assert!(garbled_reason(&SMALL.replace("tt_27c", "ss_0c")).contains("does not match"));
        assert!(garbled_reason(&SMALL.replace("axes     vj", "axes     vbs")).contains("axes must be 'vj'"));
        assert!(garbled_reason(&SMALL.replace(" j_gate\n", "\n")).contains("values must be"));
        assert!(garbled_reason(&SMALL.replace("A/um2", "A/m2")).contains("units must be"));
        let twice = SMALL.replace("# process  tt\n", "# process  tt\n# process  tt\n");
        assert!(garbled_reason(&twice).contains("given twice"));
    }

    #[test]
    fn row_faults() {
        assert!(garbled_reason(&SMALL.replace("2e-12  -1e-20", "2e-12")).contains("3 fields"));
        assert!(garbled_reason(&SMALL.replace("1e-13", "1e-13x")).contains("'1e-13x' is not a number"));
        assert!(garbled_reason(&SMALL.replace("0.1  1e-13", "0    1e-13")).contains("vj=0 is given twice"));
        assert!(garbled_reason(&SMALL.replace("0.2  1e-11", "0.05 1e-11")).contains("out of order"));
        let gap = SMALL.replace("0.1  1e-13  2e-14  3e-20\n", "");
        assert!(garbled_reason(&gap).contains("1 grid point(s) missing between vj=0 and vj=0.2"));
        assert!(garbled_reason(&SMALL.replace("0.2  1e-11", "0.25 1e-11")).contains("off the step"));
        let one_row = SMALL.split("-0.1").next().unwrap().to_string();
        assert!(garbled_reason(&one_row).contains("fewer than two rows"));
    }

    #[test]
    fn edges_answered_and_past_refused() {
        let junction = Junction::parse(SMALL, "small.jun").unwrap();
        assert_eq!(junction.densities(0.2).unwrap().area, 1e-11);
        assert_eq!(junction.densities(-0.2).unwrap().area, -2e-15);
        for vj in [0.201, -0.201] {
            assert!(matches!(
                junction.densities(vj),
                Err(SizingError::OffGrid { ref axis, .. }) if axis == "vj"
            ));
        }
        assert!(matches!(
            junction.densities(f64::INFINITY),
            Err(SizingError::NotFinite { .. })
        ));
    }
}
