//! Analog memory unit, as one slice and as a row of slices

pub mod layout;
pub mod schematic;

pub use schematic::*;

use super::{find, Inputs, Views};

/// One AMU slice's views, with the pitch at which the row places it
pub fn build_slice(inputs: &Inputs, _built: &[Views]) -> Result<Views, String> {
    let slice = layout::slice(inputs.sizes)?;
    let bbox = slice.library.bounding_box(CELL)?;
    let summary = format!(
        "{CELL}: {} devices, {:.1} x {:.1} um at a pitch of {:.2} um",
        inputs.sizes.device.iter().filter(|d| is_amu(d)).count(),
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0,
        slice.pitch as f64 / 1000.0
    );
    let mut views = Views::drawn(CELL, to_spice(inputs.sizes), slice.library, summary)?;
    views.pitch = Some(slice.pitch);
    Ok(views)
}

/// The row's views, one slice a channel, tiled from the slice built before it
pub fn build_array(inputs: &Inputs, built: &[Views]) -> Result<Views, String> {
    let slice = find(built, CELL)?;
    let pitch = slice.pitch.ok_or("the AMU slice was built without its pitch")?;
    let library = layout::array(&slice.library, pitch, inputs.channels)?;
    let bbox = library.bounding_box(ARRAY_CELL)?;
    let summary = format!(
        "{ARRAY_CELL}: {} slices, {:.1} x {:.1} um",
        inputs.channels,
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0
    );
    Views::drawn(ARRAY_CELL, array_to_spice(inputs.sizes, inputs.channels), library, summary)
}
