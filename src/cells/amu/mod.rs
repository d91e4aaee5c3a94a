//! Analog memory unit, as one slice and as a row of slices

pub mod layout;
pub mod schematic;

pub use schematic::*;
