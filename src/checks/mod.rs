//! The project's own checks

pub mod layout;
pub mod predictions;
pub mod ramp_line;
