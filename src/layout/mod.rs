//! Layout primitives

pub mod gds;
pub mod geometry;
pub mod guard;
pub mod lef;
pub mod mim;
pub mod mos;
pub mod resistor;
pub mod route;
pub mod rules;
pub mod units;
pub mod vias;
