//! The project's own checks

pub mod layout;
