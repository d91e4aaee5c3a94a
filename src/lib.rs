//! panramp: sizing tool and array compiler for a shared-ramp multi-channel DAC on SKY130

pub mod benches;
pub mod cells;
pub mod checks;
pub mod compile;
pub mod layout;
pub mod linearity;
pub mod netlist;
pub mod sequencer;
pub mod size;
pub mod spec;
pub mod spice;
pub mod tables;
pub mod waveform;
