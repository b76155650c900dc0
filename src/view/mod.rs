// ----------------------------------------------------------------------------
// mod.rs   SPICE, GDS and LEF writers
// ----------------------------------------------------------------------------

pub mod gds;
pub mod lef;
pub mod spice;

use std::fmt;

#[derive(Debug)]
pub enum ViewError {
    Gds(String),
    Lef(String),
    Io(String),
}

impl fmt::Display for ViewError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            ViewError::Gds(s) => write!(f, "GDS writer: {}", s),
            ViewError::Lef(s) => write!(f, "LEF writer: {}", s),
            ViewError::Io(s) => write!(f, "{}", s),
        }
    }
}

impl std::error::Error for ViewError {}
