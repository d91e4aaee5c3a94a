//! Cells of the DAC

pub mod holdcaps;
pub mod ramp;
pub mod ramp_layout;
