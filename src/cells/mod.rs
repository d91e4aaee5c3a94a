//! Cells of the DAC

use std::path::Path;

use crate::layout::geometry::{Library, Nm};
use crate::layout::{gds, lef};
use crate::size::sizes::Sizes;

pub mod amu;
pub mod bias_sinks;
pub mod devices;
pub mod holdcaps;
pub mod ramp;
pub mod rows;
pub mod top;

/// What every cell is built from
pub struct Inputs<'a> {
    pub sizes: &'a Sizes,
    /// The file that the sizes were read from, as the summaries name it
    pub sizes_file: &'a Path,
    pub channels: usize,
}

/// One built cell's views, held in memory until every cell is built
pub struct Views {
    pub cell: String,
    pub spice: String,
    pub gds: Vec<u8>,
    pub lef: String,
    /// The drawn cell, for the cells and steps built on it
    pub library: Library,
    /// Distance between neighbours in a row, for a cell drawn to be tiled
    pub pitch: Option<Nm>,
    /// The line that compile prints on the cell
    pub summary: String,
}

impl Views {
    /// Views of a drawn cell, with its GDS and LEF taken from the layout
    pub fn drawn(cell: &str, spice: String, library: Library, summary: String) -> Result<Views, String> {
        let mut gds_bytes = Vec::new();
        gds::to_gds(&library, cell)?.write(&mut gds_bytes).map_err(|e| format!("cannot encode GDS: {e}"))?;
        let lef = lef::to_text(&lef::abstract_of(&library, cell)?)?;
        Ok(Views { cell: cell.to_string(), spice, gds: gds_bytes, lef, library, pitch: None, summary })
    }
}

/// Builds one cell from the inputs and the cells built before it
pub type Build = fn(&Inputs, &[Views]) -> Result<Views, String>;

/// The cells that compile builds, each after the cells that it takes views from
pub const CELLS: &[(&str, Build)] = &[
    (holdcaps::CELL, holdcaps::build),
    (ramp::CELL, ramp::build),
    (amu::CELL, amu::build_slice),
    (amu::ARRAY_CELL, amu::build_array),
    (bias_sinks::CELL, bias_sinks::build),
];

/// The views of a cell built earlier
pub fn find<'a>(built: &'a [Views], cell: &str) -> Result<&'a Views, String> {
    built.iter().find(|views| views.cell == cell).ok_or_else(|| format!("{cell} is needed before it is built"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_listed_cell_is_built_once() {
        let sizes = Sizes::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap();
        let inputs = Inputs { sizes: &sizes, sizes_file: Path::new("sizes.toml"), channels: 2 };
        let mut built: Vec<Views> = Vec::new();
        for (name, build) in CELLS {
            println!("building {name}");
            let views = build(&inputs, &built).unwrap();
            assert_eq!(views.cell, *name);
            assert!(views.summary.starts_with(&format!("{name}: ")), "{}", views.summary);
            assert!(views.spice.contains(&format!(".subckt {name} ")), "{name} has no subcircuit of its own");
            assert!(views.lef.contains(&format!("MACRO {name}")), "{name} has no LEF macro");
            assert!(!views.gds.is_empty());
            built.push(views);
        }
        let names: Vec<&str> = built.iter().map(|views| views.cell.as_str()).collect();
        assert_eq!(names, ["holdcaps", "ramp", "amu", "amu_array", "bias_sinks"]);
        assert!(find(&built, amu::ARRAY_CELL).unwrap().summary.contains("2 slices"));
    }

    #[test]
    fn a_cell_before_its_source_is_refused() {
        let sizes = Sizes::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap();
        let inputs = Inputs { sizes: &sizes, sizes_file: Path::new("sizes.toml"), channels: 2 };
        let error = amu::build_array(&inputs, &[]).err().unwrap();
        assert!(error.contains("amu is needed"), "{error}");
    }
}
