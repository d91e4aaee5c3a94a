//! Cells of the DAC

pub mod amu;
pub mod devices;
pub mod holdcaps;
pub mod ramp;
pub mod rows;
