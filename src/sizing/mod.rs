// ----------------------------------------------------------------------------
// mod.rs   gm/ID and junction tables, bias and terminal queries
// ----------------------------------------------------------------------------

pub mod bias;
pub mod corners;
pub mod junction;
pub mod library;
pub mod table;
pub mod terminal;
mod text;

pub use corners::{worst_corner, Worse, Worst};
pub use junction::{Densities, Diffusion, Junction};
pub use library::Library;
pub use table::{Axis, Table};
pub use terminal::{terminal_currents, Drawn, Terminal};

use std::fmt;

/// Shortest gate length the tables are swept at, in um.
pub const MIN_L_UM: f64 = 0.35;

/// Slack of the grid's edges, in V or um, so that a value written exactly
/// at an edge is answered after its decimal-to-binary rounding.
pub const EDGE_SLACK: f64 = 1e-9;

// ----------------------------------------------------------------------------
// Bias point
// ----------------------------------------------------------------------------

/// Axis values by name, in any order, such as l_um = 1 and vgs = 0.3.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Point {
    coordinates: Vec<(String, f64)>,
}

impl Point {
    pub fn new(pairs: &[(&str, f64)]) -> Point {
        Point {
            coordinates: pairs
                .iter()
                .map(|(name, value)| (name.to_string(), *value))
                .collect(),
        }
    }

    pub fn with(mut self, axis: &str, value: f64) -> Point {
        self.coordinates.push((axis.to_string(), value));
        self
    }

    pub fn get(&self, axis: &str) -> Option<f64> {
        self.coordinates
            .iter()
            .find(|(name, _)| name == axis)
            .map(|(_, value)| *value)
    }

    pub fn iter(&self) -> impl Iterator<Item = (&str, f64)> {
        self.coordinates
            .iter()
            .map(|(name, value)| (name.as_str(), *value))
    }
}

impl fmt::Display for Point {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let words: Vec<String> = self
            .iter()
            .map(|(name, value)| format!("{}={}", name, value))
            .collect();
        write!(f, "{}", words.join(" "))
    }
}

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum SizingError {
    Read {
        path: String,
        reason: String,
    },
    Garbled {
        path: String,
        line: Option<usize>,
        reason: String,
    },
    EmptyFolder {
        path: String,
    },
    /// No table of a kind ("table" or "junction table") for a device at a
    /// corner, with the corners that the folder does hold.
    NoTable {
        kind: &'static str,
        folder: String,
        device: String,
        corner: String,
        present: Vec<String>,
    },
    Mismatch {
        table: String,
        junction: String,
    },
    NoJunctionRule {
        table: String,
        axes: Vec<String>,
    },
    Drawn {
        reason: String,
    },
    ShortGate {
        l_um: f64,
    },
    OffGrid {
        table: String,
        axis: String,
        value: f64,
        low: f64,
        high: f64,
    },
    UnknownAxis {
        table: String,
        axis: String,
        axes: Vec<String>,
    },
    MissingAxis {
        table: String,
        axis: String,
    },
    RepeatedAxis {
        axis: String,
    },
    SolvedAxisGiven {
        axis: String,
    },
    UnknownValue {
        table: String,
        value: String,
        values: Vec<String>,
    },
    NotFinite {
        what: String,
    },
    Unreached {
        table: String,
        value: String,
        target: f64,
        axis: String,
        low: f64,
        high: f64,
        point: String,
    },
    NoFigures,
    FigureNotANumber {
        corner: String,
    },
}

impl fmt::Display for SizingError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            SizingError::Read { path, reason } => write!(f, "{}: cannot read: {}", path, reason),
            SizingError::Garbled {
                path,
                line: Some(line),
                reason,
            } => write!(f, "{}: line {}: {}", path, line, reason),
            SizingError::Garbled {
                path,
                line: None,
                reason,
            } => write!(f, "{}: {}", path, reason),
            SizingError::EmptyFolder { path } => write!(f, "{}: holds no .lut table", path),
            SizingError::NoTable {
                kind,
                folder,
                device,
                corner,
                present,
            } => {
                if present.is_empty() {
                    write!(f, "{}: no {} of {} at any corner", folder, kind, device)
                } else {
                    write!(
                        f,
                        "{}: no {} of {} at corner {}; it has {}",
                        folder,
                        kind,
                        device,
                        corner,
                        present.join(" ")
                    )
                }
            }
            SizingError::Mismatch { table, junction } => write!(
                f,
                "{} and {} are not of the same device and corner",
                table, junction
            ),
            SizingError::NoJunctionRule { table, axes } => write!(
                f,
                "{}: axes {} give no junction bias; an nfet table needs vgs, vds and vsb, \
                 a pfet table with its bulk on its gate vsg and vsd",
                table,
                axes.join(" ")
            ),
            SizingError::Drawn { reason } => write!(f, "drawn device: {}", reason),
            SizingError::ShortGate { l_um } => write!(
                f,
                "gate length {} um is under the {} um that the tables start at",
                l_um, MIN_L_UM
            ),
            SizingError::OffGrid {
                table,
                axis,
                value,
                low,
                high,
            } => write!(
                f,
                "{}: {} = {} is off the grid of {} to {}, and a table is never extrapolated",
                table, axis, value, low, high
            ),
            SizingError::UnknownAxis { table, axis, axes } => {
                write!(
                    f,
                    "{}: no axis '{}'; the axes are {}",
                    table,
                    axis,
                    axes.join(" ")
                )
            }
            SizingError::MissingAxis { table, axis } => write!(f, "{}: axis {} needs a value", table, axis),
            SizingError::RepeatedAxis { axis } => write!(f, "axis {} is given twice", axis),
            SizingError::SolvedAxisGiven { axis } => {
                write!(f, "axis {} is the one solved for and must not be given", axis)
            }
            SizingError::UnknownValue { table, value, values } => write!(
                f,
                "{}: no value '{}'; the values are {}",
                table,
                value,
                values.join(" ")
            ),
            SizingError::NotFinite { what } => write!(f, "{} is not a finite number", what),
            SizingError::Unreached {
                table,
                value,
                target,
                axis,
                low,
                high,
                point,
            } => write!(
                f,
                "{}: {} = {} is outside the {} to {} reached over the {} grid at {}",
                table, value, target, low, high, axis, point
            ),
            SizingError::NoFigures => write!(f, "no corner figures to compare"),
            SizingError::FigureNotANumber { corner } => {
                write!(f, "the figure at corner {} is not a number", corner)
            }
        }
    }
}

impl std::error::Error for SizingError {}
