//! Cells of the DAC

pub mod amu;
pub mod amu_layout;
pub mod devices;
pub mod holdcaps;
pub mod ramp;
pub mod ramp_layout;
pub mod rows;
