//! Layout primitives

pub mod gds;
pub mod geometry;
pub mod lef;
pub mod mim;
pub mod rules;
pub mod vias;
