// ----------------------------------------------------------------------------
// lib.rs   cliff-tiles, SKY130 analog layout primitives
// ----------------------------------------------------------------------------

pub mod device;
pub mod geom;
pub mod ota;
pub mod pin;
pub mod prim;
pub mod sizing;
pub mod tech;
pub mod units;
pub mod view;
