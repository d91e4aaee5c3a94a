//! The project's own checks

pub mod couplings;
pub mod dummies;
pub mod inl_dnl;
pub mod layout;
pub mod mim;
pub mod predictions;
pub mod rings;
pub mod ramp_line;
pub mod sta;
