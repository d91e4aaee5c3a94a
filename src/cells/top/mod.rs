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
        "{name}: {:.1} x {:.1} um, {:.0} um2 ({:.0} um2 a channel), {} crossings between channels' capacitor routes",
        plan.outline.width() as f64 / 1000.0,
        plan.outline.height() as f64 / 1000.0,
        area,
        area / inputs.channels as f64,
        plan.crossings
    );
    Ok(Views { cell: name, spice: netlist, gds: gds_bytes, lef: lef_text, library, pitch: None, summary })
}
