// ----------------------------------------------------------------------------
// table.rs   reader and interpolation of one .lut table
// ----------------------------------------------------------------------------

use std::path::Path;

use super::text::Text;
use super::{Point, SizingError, EDGE_SLACK, MIN_L_UM};

const KEYS: [&str; 8] = [
    "device", "corner", "process", "temp_c", "width_um", "axes", "values", "units",
];

/// Values interpolated on their logarithm, because they span decades: the
/// channel current, and the junction current that grows exponentially with
/// forward bias.
const LOG_VALUES: [&str; 2] = ["id_per_w", "ijun_per_w"];

/// One sweep axis and its grid, sorted and without repeats.
#[derive(Debug, Clone, PartialEq)]
pub struct Axis {
    pub name: String,
    pub grid: Vec<f64>,
}

impl Axis {
    pub fn low(&self) -> f64 {
        self.grid[0]
    }

    pub fn high(&self) -> f64 {
        self.grid[self.grid.len() - 1]
    }
}

/// A gm/ID table of one device at one corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    source: String,
    device: String,
    corner: String,
    process: String,
    temp_c: f64,
    width_um: f64,
    axes: Vec<Axis>,
    values: Vec<String>,
    units: Vec<String>,
    data: Vec<f64>,
}

impl Table {
    pub fn read(path: &Path) -> Result<Table, SizingError> {
        let shown = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| SizingError::Read {
            path: shown.clone(),
            reason: e.to_string(),
        })?;
        Table::parse(&text, &shown)
    }

    /// Parses table text; `source` names it in every message.
    pub fn parse(text: &str, source: &str) -> Result<Table, SizingError> {
        let file = Text::parse(text, source, &KEYS)?;
        let garbled = |line: Option<usize>, reason: String| file.garbled(line, reason);
        let rows = &file.rows;
        let names = |key: &str| -> Result<Vec<String>, SizingError> {
            let list: Vec<String> = file.text(key).split_whitespace().map(str::to_string).collect();
            if list.is_empty() {
                return Err(garbled(Some(file.line(key)), format!("{} lists nothing", key)));
            }
            Ok(list)
        };

        let (device, corner, process, temp_c) = file.corner()?;
        let width_um = file.number("width_um")?;
        if width_um <= 0.0 {
            return Err(garbled(
                Some(file.line("width_um")),
                format!("width_um {} must be positive", width_um),
            ));
        }

        let axis_names = names("axes")?;
        let values = names("values")?;
        let units = names("units")?;
        let mut seen: Vec<&String> = Vec::new();
        for name in axis_names.iter().chain(&values) {
            if seen.contains(&name) {
                return Err(garbled(
                    None,
                    format!("{} is named twice in axes and values", name),
                ));
            }
            seen.push(name);
        }
        if !axis_names.iter().any(|a| a == "l_um") {
            return Err(garbled(
                Some(file.line("axes")),
                "axes must include l_um".to_string(),
            ));
        }
        if units.len() != axis_names.len() + values.len() {
            return Err(garbled(
                Some(file.line("units")),
                format!(
                    "{} units for {} axes and {} values",
                    units.len(),
                    axis_names.len(),
                    values.len()
                ),
            ));
        }

        // Row lengths
        if rows.is_empty() {
            return Err(garbled(None, "holds no rows".to_string()));
        }
        let width = axis_names.len() + values.len();
        for (line, fields) in rows {
            if fields.len() != width {
                return Err(garbled(
                    Some(*line),
                    format!(
                        "{} fields where the header names {} ({} axes, {} values)",
                        fields.len(),
                        width,
                        axis_names.len(),
                        values.len()
                    ),
                ));
            }
        }

        // Grid of every axis from the rows
        let mut axes: Vec<Axis> = Vec::new();
        for (position, name) in axis_names.iter().enumerate() {
            let mut grid: Vec<f64> = rows.iter().map(|(_, fields)| fields[position]).collect();
            grid.sort_by(f64::total_cmp);
            grid.dedup();
            axes.push(Axis {
                name: name.clone(),
                grid,
            });
        }
        let count = axes
            .iter()
            .try_fold(1usize, |total, a| total.checked_mul(a.grid.len()));
        let count = match count {
            Some(c) if c <= 50_000_000 => c,
            _ => return Err(garbled(None, "the grid is too large to hold".to_string())),
        };

        // Every combination once, last axis fastest
        let strides = strides(&axes);
        let mut first_line: Vec<Option<usize>> = vec![None; count];
        let mut data = vec![0.0; count * values.len()];
        let mut previous: Option<usize> = None;
        for (line, fields) in rows {
            let mut flat = 0;
            for (position, axis) in axes.iter().enumerate() {
                let index = axis.grid.partition_point(|&g| g < fields[position]);
                flat += index * strides[position];
            }
            if let Some(first) = first_line[flat] {
                return Err(garbled(
                    Some(*line),
                    format!(
                        "grid point {} is given twice (first on line {})",
                        describe(&axes, &fields[..axes.len()]),
                        first
                    ),
                ));
            }
            if previous.is_some_and(|p| flat < p) {
                return Err(garbled(
                    Some(*line),
                    format!(
                        "grid point {} is out of order; rows must run with the last axis fastest",
                        describe(&axes, &fields[..axes.len()])
                    ),
                ));
            }
            first_line[flat] = Some(*line);
            previous = Some(flat);
            for (j, value) in fields[axes.len()..].iter().enumerate() {
                if LOG_VALUES.contains(&values[j].as_str()) && *value <= 0.0 {
                    return Err(garbled(
                        Some(*line),
                        format!("{} of {} must be positive for its logarithm", values[j], value),
                    ));
                }
                data[flat * values.len() + j] = *value;
            }
        }
        if let Some(flat) = first_line.iter().position(Option::is_none) {
            let coordinates: Vec<f64> = axes
                .iter()
                .zip(&strides)
                .map(|(axis, stride)| axis.grid[(flat / stride) % axis.grid.len()])
                .collect();
            return Err(garbled(
                None,
                format!("grid point {} is missing", describe(&axes, &coordinates)),
            ));
        }

        Ok(Table {
            source: source.to_string(),
            device,
            corner,
            process,
            temp_c,
            width_um,
            axes,
            values,
            units,
            data,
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

    pub fn width_um(&self) -> f64 {
        self.width_um
    }

    pub fn axes(&self) -> &[Axis] {
        &self.axes
    }

    pub fn values(&self) -> &[String] {
        &self.values
    }

    /// Unit of an axis or a value, as the header gives it.
    pub fn unit(&self, name: &str) -> Option<&str> {
        self.axes
            .iter()
            .map(|a| &a.name)
            .chain(&self.values)
            .position(|n| n == name)
            .map(|i| self.units[i].as_str())
    }

    pub fn axis(&self, name: &str) -> Option<&Axis> {
        self.axes.iter().find(|a| a.name == name)
    }

    pub(crate) fn axis_index(&self, name: &str) -> Result<usize, SizingError> {
        self.axes
            .iter()
            .position(|a| a.name == name)
            .ok_or_else(|| SizingError::UnknownAxis {
                table: self.source.clone(),
                axis: name.to_string(),
                axes: self.axes.iter().map(|a| a.name.clone()).collect(),
            })
    }

    pub(crate) fn value_index(&self, name: &str) -> Result<usize, SizingError> {
        self.values
            .iter()
            .position(|v| v == name)
            .ok_or_else(|| SizingError::UnknownValue {
                table: self.source.clone(),
                value: name.to_string(),
                values: self.values.clone(),
            })
    }

    // ------------------------------------------------------------------------
    // Interpolation
    // ------------------------------------------------------------------------

    /// Every value of the table at a point, in the order of the header.
    pub fn at(&self, point: &Point) -> Result<Vec<(&str, f64)>, SizingError> {
        let coordinates = self.locate(point, None)?;
        Ok((0..self.values.len())
            .map(|j| (self.values[j].as_str(), self.interpolate(&coordinates, j)))
            .collect())
    }

    pub fn value(&self, name: &str, point: &Point) -> Result<f64, SizingError> {
        let j = self.value_index(name)?;
        let coordinates = self.locate(point, None)?;
        Ok(self.interpolate(&coordinates, j))
    }

    /// Coordinates in axis order, checked against the grid and pulled onto
    /// an edge they sit within the slack of. The axis `free` is left at its
    /// low edge for the caller to set.
    pub(crate) fn locate(&self, point: &Point, free: Option<usize>) -> Result<Vec<f64>, SizingError> {
        let mut given: Vec<Option<f64>> = vec![None; self.axes.len()];
        for (name, value) in point.iter() {
            let d = self.axis_index(name)?;
            if free == Some(d) {
                return Err(SizingError::SolvedAxisGiven {
                    axis: name.to_string(),
                });
            }
            if given[d].is_some() {
                return Err(SizingError::RepeatedAxis {
                    axis: name.to_string(),
                });
            }
            if !value.is_finite() {
                return Err(SizingError::NotFinite {
                    what: name.to_string(),
                });
            }
            given[d] = Some(value);
        }

        let mut coordinates = Vec::with_capacity(self.axes.len());
        for (d, axis) in self.axes.iter().enumerate() {
            match given[d] {
                Some(value) => coordinates.push(value),
                None if free == Some(d) => coordinates.push(axis.low()),
                None => {
                    return Err(SizingError::MissingAxis {
                        table: self.source.clone(),
                        axis: axis.name.clone(),
                    })
                }
            }
        }

        // Gate length ahead of the grid
        if let Some(d) = self.axes.iter().position(|a| a.name == "l_um") {
            if coordinates[d] < MIN_L_UM - EDGE_SLACK {
                return Err(SizingError::ShortGate { l_um: coordinates[d] });
            }
        }

        for (d, axis) in self.axes.iter().enumerate() {
            let value = coordinates[d];
            if value < axis.low() - EDGE_SLACK || value > axis.high() + EDGE_SLACK {
                return Err(SizingError::OffGrid {
                    table: self.source.clone(),
                    axis: axis.name.clone(),
                    value,
                    low: axis.low(),
                    high: axis.high(),
                });
            }
            coordinates[d] = value.clamp(axis.low(), axis.high());
        }
        Ok(coordinates)
    }

    /// Multilinear over the cell around in-grid coordinates, one axis at a
    /// time from the last. A point on a grid node returns the stored number
    /// untouched, and any other point stays within the values of the nodes
    /// that weigh in, which the exponential of a log value can overshoot by
    /// a rounding step.
    pub(crate) fn interpolate(&self, coordinates: &[f64], value: usize) -> f64 {
        let strides = strides(&self.axes);
        let cells: Vec<(usize, usize, f64)> = self
            .axes
            .iter()
            .zip(coordinates)
            .map(|(axis, &x)| bracket(&axis.grid, x))
            .collect();
        let logarithmic = LOG_VALUES.contains(&self.values[value].as_str());
        let stored = |flat: usize| self.data[flat * self.values.len() + value];

        // Grid node
        if cells.iter().all(|&(_, _, t)| t == 0.0 || t == 1.0) {
            let flat = cells
                .iter()
                .zip(&strides)
                .map(|(&(low, high, t), stride)| if t == 1.0 { high } else { low } * stride)
                .sum();
            return stored(flat);
        }

        // Corners of the cell
        let mut corners = Vec::with_capacity(1 << cells.len());
        let (mut least, mut most) = (f64::INFINITY, f64::NEG_INFINITY);
        for mask in 0..(1usize << cells.len()) {
            let mut flat = 0;
            let mut weighs = true;
            for (d, &(low, high, t)) in cells.iter().enumerate() {
                let upper = mask >> d & 1 == 1;
                flat += if upper { high } else { low } * strides[d];
                weighs &= if upper { t > 0.0 } else { t < 1.0 };
            }
            let raw = stored(flat);
            if weighs {
                least = least.min(raw);
                most = most.max(raw);
            }
            corners.push(if logarithmic { raw.ln() } else { raw });
        }

        // Reduction, last axis first
        for d in (0..cells.len()).rev() {
            let half = 1 << d;
            for m in 0..half {
                corners[m] = lerp(corners[m], corners[m + half], cells[d].2);
            }
            corners.truncate(half);
        }
        let result = if logarithmic { corners[0].exp() } else { corners[0] };
        result.clamp(least, most)
    }
}

/// Exactly a at t = 0 and b at t = 1, and never outside the two.
pub(crate) fn lerp(a: f64, b: f64, t: f64) -> f64 {
    if t == 1.0 {
        return b;
    }
    (a + t * (b - a)).clamp(a.min(b), a.max(b))
}

fn strides(axes: &[Axis]) -> Vec<usize> {
    let mut strides = vec![1; axes.len()];
    for d in (0..axes.len().saturating_sub(1)).rev() {
        strides[d] = strides[d + 1] * axes[d + 1].grid.len();
    }
    strides
}

/// Lower and upper node of the interval holding x, and x's fraction of it.
pub(crate) fn bracket(grid: &[f64], x: f64) -> (usize, usize, f64) {
    if grid.len() == 1 {
        return (0, 0, 0.0);
    }
    let low = grid
        .partition_point(|&g| g <= x)
        .saturating_sub(1)
        .min(grid.len() - 2);
    let t = (x - grid[low]) / (grid[low + 1] - grid[low]);
    (low, low + 1, t)
}

fn describe(axes: &[Axis], coordinates: &[f64]) -> String {
    let words: Vec<String> = axes
        .iter()
        .zip(coordinates)
        .map(|(axis, value)| format!("{}={}", axis.name, value))
        .collect();
    words.join(" ")
}

#[cfg(test)]
mod tests {
    use super::*;

    const SMALL: &str = "\
# small.lut   written for the tests of src/sizing
# device   nfet_01v8_lvt
# corner   tt_27c
# process  tt
# temp_c   27
# width_um 5
# axes     l_um vgs
# values   id_per_w gm_id
# units    um V A/um 1/V
0.35 0.1 1e-9 25
0.35 0.3 1e-7 15
1    0.1 4e-10 26
1    0.3 4e-8 16
";

    fn garbled_reason(text: &str) -> String {
        match Table::parse(text, "small.lut") {
            Err(SizingError::Garbled { reason, .. }) => reason,
            other => panic!("expected a garbled table, got {:?}", other),
        }
    }

    #[test]
    fn header_and_grid() {
        let table = Table::parse(SMALL, "small.lut").unwrap();
        assert_eq!(table.device(), "nfet_01v8_lvt");
        assert_eq!(table.corner(), "tt_27c");
        assert_eq!(table.temp_c(), 27.0);
        assert_eq!(table.axes()[1].grid, vec![0.1, 0.3]);
        assert_eq!(table.unit("gm_id"), Some("1/V"));
        assert_eq!(table.unit("l_um"), Some("um"));
    }

    #[test]
    fn log_and_linear_midpoints() {
        let table = Table::parse(SMALL, "small.lut").unwrap();
        let mid = Point::new(&[("l_um", 0.35), ("vgs", 0.2)]);
        let id = table.value("id_per_w", &mid).unwrap();
        assert!((id / 1e-8 - 1.0).abs() < 1e-12, "{}", id);
        assert!((table.value("gm_id", &mid).unwrap() - 20.0).abs() < 1e-12);
    }

    #[test]
    fn header_faults() {
        assert!(garbled_reason(&SMALL.replace("# units    um V A/um 1/V\n", "")).contains("units is missing"));
        assert!(garbled_reason(&SMALL.replace("A/um 1/V", "A/um")).contains("3 units for 2 axes"));
        assert!(garbled_reason(&SMALL.replace("tt_27c", "ss_0c")).contains("does not match"));
        assert!(garbled_reason(&SMALL.replace("width_um 5", "width_um 0")).contains("positive"));
        assert!(garbled_reason(&SMALL.replace("l_um vgs", "vgs vgs")).contains("named twice"));
        let twice = SMALL.replace("# process  tt\n", "# process  tt\n# process  tt\n");
        assert!(garbled_reason(&twice).contains("given twice"));
    }

    #[test]
    fn row_faults() {
        assert!(garbled_reason(&SMALL.replace("1e-7 15", "1e-7 inf")).contains("'inf' is not a number"));
        assert!(garbled_reason(&SMALL.replace("1e-7 15", "-1e-7 15")).contains("positive"));
        assert!(garbled_reason(&SMALL.replace("0.35 0.3 1e-7 15", "1 0.1 1e-7 15")).contains("given twice"));
        let swapped = SMALL.replace("0.35 0.3 1e-7 15\n1    0.1", "1    0.1 1e-7 15\n0.35 0.3");
        assert!(garbled_reason(&swapped).contains("out of order"));
        assert!(
            garbled_reason(&SMALL.replace("1    0.3 4e-8 16\n", "")).contains("l_um=1 vgs=0.3 is missing")
        );
    }

    #[test]
    fn brackets() {
        let grid = [0.0, 0.5, 1.0];
        assert_eq!(bracket(&grid, 0.0), (0, 1, 0.0));
        assert_eq!(bracket(&grid, 0.5), (1, 2, 0.0));
        assert_eq!(bracket(&grid, 1.0), (1, 2, 1.0));
        assert_eq!(bracket(&grid, 0.75), (1, 2, 0.5));
        assert_eq!(bracket(&[0.3], 0.3), (0, 0, 0.0));
    }
}
