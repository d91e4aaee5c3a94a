//! Top cell: the cells tiled, routed and enclosed in the analog ring

pub mod block;
pub mod layout;
pub mod schematic;

use std::path::Path;

use gds21::GdsLibrary;

use super::{amu, find, holdcaps, ramp, Inputs, Views};
use crate::layout::geometry::Library;
use crate::layout::{gds, lef};
use crate::sequencer;
use block::Block;

/// Metal keep-out of the top's abstract, overlapping the inner end of every pin
const OBSTRUCTION_INSET: i64 = layout::PIN_DEPTH - 500;

/// Where the sequencer's flow left its views
pub struct SequencerViews<'a> {
    pub gds: &'a Path,
    pub lef: &'a Path,
    pub spice: &'a Path,
}

/// The top's GDS: our cells, then every structure of the sequencer's own GDS
fn merged_gds(library: &Library, name: &str, sequencer_gds: &Path) -> Result<Vec<u8>, String> {
    let mut gds = gds::to_gds(&layout::without_stand_in(library), name)?;
    let routed = GdsLibrary::load(sequencer_gds).map_err(|e| format!("cannot read {}: {e}", sequencer_gds.display()))?;
    let ratio = routed.units.db_unit() / gds.units.db_unit();
    if (ratio - 1.0).abs() > 1e-9 {
        return Err(format!("{} is not in 1 nm database units", sequencer_gds.display()));
    }
    if !routed.structs.iter().any(|s| s.name == sequencer::CELL) {
        return Err(format!("{} holds no structure {}", sequencer_gds.display(), sequencer::CELL));
    }
    for structure in routed.structs {
        if gds.structs.iter().any(|s| s.name == structure.name) {
            return Err(format!("the sequencer's GDS and the top both hold a structure {}", structure.name));
        }
        gds.structs.push(structure);
    }
    let mut bytes = Vec::new();
    gds.write(&mut bytes).map_err(|e| format!("cannot encode GDS: {e}"))?;
    Ok(bytes)
}

/// The top from the analog cells built before it and the hardened sequencer
pub fn build(inputs: &Inputs, bits: u32, built: &[Views], sequencer_views: &SequencerViews) -> Result<Views, String> {
    let block = Block::read(sequencer_views.lef, sequencer::CELL)?;
    let spice = std::fs::read_to_string(sequencer_views.spice).map_err(|e| format!("cannot read {}: {e}", sequencer_views.spice.display()))?;
    let sequencer_ports = schematic::sequencer_ports(&spice)?;
    let name = schematic::name(bits, inputs.channels);
    let parts = layout::Parts {
        ramp: &find(built, ramp::CELL)?.library,
        holdcaps: &find(built, holdcaps::CELL)?.library,
        array: &find(built, amu::ARRAY_CELL)?.library,
        sequencer: &block,
        channels: inputs.channels,
        bits: bits,
        name: &name,
    };
    let (library, plan) = layout::layout(&parts)?;

    let title = format!("{name}: {} channels of {} bits, the ramp generator, hold capacitors, AMU row and sequencer", inputs.channels, bits);
    let netlist = schematic::schematic(inputs.channels, bits, &sequencer_ports)?.to_spice(&title);
    let gds_bytes = merged_gds(&library, &name, sequencer_views.gds)?;
    let abstract_ = lef::block_abstract(&library, &name, &plan.outline, OBSTRUCTION_INSET)?;
    let lef_text = lef::to_text(&abstract_)?;
    let area = plan.outline.area() as f64 / 1e6;
    let summary = format!(
        "{name}: {:.3} x {:.3} um, {} pins, {:.0} um2 ({:.0} um2 a channel), {} crossings between channels' capacitor routes",
        plan.outline.width() as f64 / 1000.0,
        plan.outline.height() as f64 / 1000.0,
        abstract_.macros.iter().map(|m| m.pins.len()).sum::<usize>(),
        area,
        area / inputs.channels as f64,
        plan.crossings
    );
    Ok(Views { cell: name, spice: netlist, gds: gds_bytes, lef: lef_text, library, pitch: None, summary })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geometry::{Cell, Rect};
    use crate::layout::rules::Layer;
    use gds21::{GdsStruct, GdsUnits};
    use std::path::PathBuf;

    fn ours() -> Library {
        let mut unit = Cell::new("unit");
        unit.add(Layer::Met1, Rect::new(0, 0, 1000, 1000));
        let mut top = Cell::new("top");
        top.add(Layer::Met2, Rect::new(0, 0, 2000, 2000));
        let stand_in = Cell::new(sequencer::CELL);
        Library { cells: vec![unit, top, stand_in] }
    }

    /// A sequencer GDS of the given structures and database unit, in a file of its own
    fn routed(case: &str, names: &[&str], db_unit: f64) -> PathBuf {
        let mut gds = GdsLibrary::new("routed");
        gds.units = GdsUnits::new(db_unit / 1e-6, db_unit);
        gds.structs = names.iter().map(|n| GdsStruct::new(*n)).collect();
        let path = std::env::temp_dir().join(format!("panramp-merge-{case}-{}.gds", std::process::id()));
        gds.save(&path).unwrap();
        path
    }

    fn merge(path: &Path) -> Result<Vec<String>, String> {
        let bytes = merged_gds(&ours(), "top", path);
        let _ = std::fs::remove_file(path);
        let merged = GdsLibrary::from_bytes(bytes?).unwrap();
        Ok(merged.structs.iter().map(|s| s.name.clone()).collect())
    }

    #[test]
    fn the_sequencer_structures_join_ours() {
        let names = merge(&routed("good", &["sequencer", "sky130_fd_sc_hd__inv_1"], 1e-9)).unwrap();
        assert_eq!(names, ["unit", "top", "sequencer", "sky130_fd_sc_hd__inv_1"]);
    }

    #[test]
    fn another_database_unit_is_refused() {
        for db_unit in [1e-8, 5e-10, 1.001e-9, 0.999e-9] {
            let error = merge(&routed(&format!("units-{db_unit}"), &["sequencer"], db_unit)).unwrap_err();
            assert!(error.contains("not in 1 nm database units"), "{db_unit}: {error}");
        }
    }

    #[test]
    fn a_missing_sequencer_structure_is_refused() {
        let error = merge(&routed("missing", &["sky130_fd_sc_hd__inv_1"], 1e-9)).unwrap_err();
        assert!(error.contains("holds no structure sequencer"), "{error}");
    }

    #[test]
    fn a_name_clash_is_refused() {
        for clash in ["unit", "top"] {
            let error = merge(&routed(&format!("clash-{clash}"), &["sequencer", clash], 1e-9)).unwrap_err();
            assert!(error.contains(&format!("both hold a structure {clash}")), "{error}");
        }
    }

    #[test]
    fn a_missing_or_garbled_file_is_refused() {
        let missing = std::env::temp_dir().join("panramp-merge-none.gds");
        assert!(merge(&missing).unwrap_err().contains("cannot read"));
        let garbled = std::env::temp_dir().join(format!("panramp-merge-garbled-{}.gds", std::process::id()));
        std::fs::write(&garbled, b"not a GDS stream").unwrap();
        assert!(merge(&garbled).unwrap_err().contains("cannot read"));
    }
}
