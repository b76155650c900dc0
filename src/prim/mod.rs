// ----------------------------------------------------------------------------
// mod.rs   primitives, tiles and build errors
// ----------------------------------------------------------------------------

pub mod desc;
pub mod fingers;
pub mod guard;
pub mod mim;
pub mod mirror;
pub mod pair;
pub mod resistors;
pub mod rings;
pub mod tub;
pub mod unit;

use std::fmt;

use crate::device::Element;
use crate::geom::{Cell, Rect};
use crate::pin::Direction;
use crate::tech::{Layer, Rule};
use crate::units::UnitError;

/// A port of a tile: its name, direction and the metal it is labelled on.
/// A port with no shape is reached through a well, for example the body of
/// a pair drawn without its own ring.
#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
    pub shape: Option<(Layer, Rect)>,
}

impl Port {
    pub fn new(name: &str, direction: Direction, shape: Option<(Layer, Rect)>) -> Port {
        Port {
            name: name.to_string(),
            direction,
            shape,
        }
    }
}

/// SPICE subcircuit of a tile, one line per kit device.
#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
    /// Instances of other subcircuits, as whole SPICE lines.
    pub instances: Vec<String>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str], elements: Vec<Element>) -> Subckt {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            elements,
            instances: Vec::new(),
        }
    }
}

/// A built primitive: geometry, ports and subcircuit.
#[derive(Debug, Clone)]
pub struct Tile {
    pub cell: Cell,
    pub ports: Vec<Port>,
    pub subckt: Subckt,
}

impl Tile {
    /// Moves the cell so that its lower-left corner is the origin and labels
    /// every port that has a shape.
    pub fn new(mut cell: Cell, mut ports: Vec<Port>, subckt: Subckt) -> Result<Tile, BuildError> {
        let bbox = cell.bbox().ok_or(BuildError::Empty)?;
        let (dx, dy) = (-bbox.x0, -bbox.y0);
        cell.translate(dx, dy);
        for port in &mut ports {
            if let Some((layer, rect)) = port.shape {
                let moved = rect.translate(dx, dy);
                port.shape = Some((layer, moved));
                cell.label(layer, port.name.clone(), moved);
            }
        }
        if let Some(s) = cell.shapes.iter().find(|s| !s.rect.on_grid()) {
            return Err(BuildError::OffGrid {
                layer: s.layer,
                rect: s.rect,
            });
        }
        Ok(Tile { cell, ports, subckt })
    }

    pub fn name(&self) -> &str {
        &self.cell.name
    }

    /// Shape of a port, None for an unknown port or one without a shape.
    pub fn port_shape(&self, name: &str) -> Option<Rect> {
        self.ports
            .iter()
            .find(|p| p.name == name)
            .and_then(|p| p.shape)
            .map(|(_, r)| r)
    }
}

// ----------------------------------------------------------------------------
// Errors
// ----------------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq)]
pub enum BuildError {
    Unit {
        field: String,
        source: UnitError,
    },
    BelowRule {
        what: &'static str,
        nm: i64,
        rule: Rule,
    },
    ZeroFingers,
    Fingers {
        fingers: u32,
    },
    TooManyFingers {
        fingers: u32,
        max: u32,
    },
    TooLarge {
        what: &'static str,
        nm: i64,
        max: i64,
    },
    TooSmall {
        what: &'static str,
        nm: i64,
        min: i64,
        why: &'static str,
    },
    Holes {
        count: u32,
        max: u32,
    },
    BadWells(String),
    NoBodyPort(String),
    Ratio {
        ratio: u32,
        max: u32,
    },
    CapRatio {
        ratio: u32,
        max: u32,
    },
    NoCentroid {
        columns: u32,
        rows: u32,
        ratio: u32,
    },
    ArraySize {
        columns: u32,
        rows: u32,
        max: u32,
    },
    TubForPmos,
    NotABin {
        nm: i64,
    },
    ZeroSegments,
    Segments {
        segments: u32,
        ratio: u32,
    },
    TooManyStrips {
        strips: u32,
        max: u32,
    },
    WrongFlavour {
        device: String,
        wanted: &'static str,
    },
    UnknownFlavour(String),
    UnknownTap(String),
    UnknownKit(String),
    BadName(String),
    Empty,
    OffGrid {
        layer: Layer,
        rect: Rect,
    },
}

impl fmt::Display for BuildError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            BuildError::Unit { field, source } => write!(f, "{}: {}", field, source),
            BuildError::BelowRule { what, nm, rule } => {
                write!(f, "{} of {} nm is under {} nm ({})", what, nm, rule.nm, rule.name)
            }
            BuildError::ZeroFingers => write!(f, "a device needs at least one finger"),
            BuildError::Fingers { fingers } => write!(
                f,
                "{} fingers per device cannot be placed common-centroid in one row; use an even number",
                fingers
            ),
            BuildError::TooManyFingers { fingers, max } => {
                write!(
                    f,
                    "{} fingers per device is more than the {} a row takes",
                    fingers, max
                )
            }
            BuildError::TooLarge { what, nm, max } => {
                write!(
                    f,
                    "{} of {} nm is more than the {} nm this library draws",
                    what, nm, max
                )
            }
            BuildError::TooSmall { what, nm, min, why } => {
                write!(
                    f,
                    "{} of {} nm is under the {} nm that {} need",
                    what, nm, min, why
                )
            }
            BuildError::Holes { count, max } => {
                write!(f, "a tub needs 1 to {} holes, not {}", max, count)
            }
            BuildError::BadWells(s) => write!(f, "wells: {}", s),
            BuildError::WrongFlavour { device, wanted } => write!(
                f,
                "device {} has its body on the ring's net but is not a {}",
                device, wanted
            ),
            BuildError::Ratio { ratio, max } => {
                write!(f, "a ratio must be 1 to {}, not {}", max, ratio)
            }
            BuildError::NotABin { nm } => write!(
                f,
                "resistor width of {} nm is no res_xhigh_po bin; use 0.35, 0.69, 1.41, 2.85 or 5.73 um",
                nm
            ),
            BuildError::ZeroSegments => write!(f, "a resistor needs at least one segment"),
            BuildError::Segments { segments, ratio } => write!(
                f,
                "{} segments at the odd ratio {} give both resistors an odd strip count, which cannot share a centroid in one row; use an even number of segments",
                segments, ratio
            ),
            BuildError::TooManyStrips { strips, max } => {
                write!(f, "{} strips is more than the {} a row takes", strips, max)
            }
            BuildError::CapRatio { ratio, max } => {
                write!(f, "a capacitor ratio must be 1 to {}, not {}", max, ratio)
            }
            BuildError::NoCentroid { columns, rows, ratio } => write!(
                f,
                "a core of {} by {} units cannot hold A and B in the ratio {} to 1 about one centroid",
                columns, rows, ratio
            ),
            BuildError::ArraySize { columns, rows, max } => write!(
                f,
                "a core of {} by {} units is outside the 1 to {} units a side that this library draws",
                columns, rows, max
            ),
            BuildError::TubForPmos => {
                write!(
                    f,
                    "a deep-n-well tub holds NMOS only; a PMOS mirror has its own n-well"
                )
            }
            BuildError::NoBodyPort(s) => write!(f, "the inner cell has no body port '{}'", s),
            BuildError::UnknownFlavour(s) => {
                write!(f, "unknown device '{}'; use nfet_01v8_lvt or pfet_01v8_lvt", s)
            }
            BuildError::UnknownTap(s) => write!(f, "unknown tap '{}'; use ptap or ntap", s),
            BuildError::UnknownKit(s) => write!(f, "unknown kit '{}'; this library draws for sky130A", s),
            BuildError::BadName(s) => write!(
                f,
                "cell name '{}' must start with a letter and hold only letters, digits and '_'",
                s
            ),
            BuildError::Empty => write!(f, "the cell holds no shapes"),
            BuildError::OffGrid { layer, rect } => {
                write!(f, "internal error: {:?} shape {:?} is off the grid", layer, rect)
            }
        }
    }
}

impl std::error::Error for BuildError {}

/// Checks a cell name for SPICE, GDS and LEF alike.
pub fn check_name(name: &str) -> Result<(), BuildError> {
    let mut chars = name.chars();
    let first_ok = chars.next().map(|c| c.is_ascii_alphabetic()).unwrap_or(false);
    if !first_ok || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') || name.len() > 64 {
        return Err(BuildError::BadName(name.to_string()));
    }
    Ok(())
}
