//! Ramp generator

pub mod layout;
pub mod schematic;

pub use schematic::*;

use super::{Inputs, Views};

/// The ramp generator's views, from the sizes and the channel count
pub fn build(inputs: &Inputs, _built: &[Views]) -> Result<Views, String> {
    let library = layout::layout(inputs.sizes, inputs.channels)?;
    let bbox = library.bounding_box(CELL)?;
    let summary = format!(
        "{CELL}: {} devices from {} and {} sink legs, {:.1} x {:.1} um",
        inputs.sizes.device.len(),
        inputs.sizes_file.display(),
        inputs.channels,
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0
    );
    Views::drawn(CELL, to_spice(inputs.sizes, inputs.channels)?, library, summary)
}
