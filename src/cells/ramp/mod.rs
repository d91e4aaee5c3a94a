//! Ramp generator

pub mod layout;
pub mod schematic;

pub use schematic::*;
