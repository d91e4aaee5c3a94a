//! The project's own checks

pub mod layout;
pub mod predictions;
