// ----------------------------------------------------------------------------
// mod.rs   OTA and bias cell sizing and netlist
// ----------------------------------------------------------------------------

pub mod design;
pub mod netlist;

pub use design::{design, Design, DesignError, Targets};
pub use netlist::{netlist, text, Netlist};
