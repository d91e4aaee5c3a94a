//! Cells of the DAC

pub mod holdcaps;
