//! Layout units

/// Length in nanometres, the database unit of every GDS that panramp writes
pub type Nm = i64;
