//! The compile command

use std::fs;
use std::path::{Path, PathBuf};

use crate::cells::holdcaps::{self, Plan};
use crate::cells::{amu, ramp};
use crate::layout::{gds, lef};
use crate::sequencer;
use crate::size::sizes::Sizes;

pub const MIN_BITS: u32 = 6;
pub const MAX_BITS: u32 = 12;

#[derive(Clone, Debug)]
pub struct Options {
    pub channels: usize,
    pub bits: u32,
    pub out: PathBuf,
    /// Sizes written by panramp size, for the ramp generator's schematic
    pub sizes: PathBuf,
    /// Run the sequencer's flow after the analog cells
    pub sequencer: bool,
}

/// A file to write, held in memory until every file of the run is ready
struct Output {
    path: PathBuf,
    bytes: Vec<u8>,
}

fn check_out_folder(out: &Path) -> Result<(), String> {
    if out.as_os_str().is_empty() {
        return Err("the output folder is empty; give --out DIR".to_string());
    }
    if out.exists() {
        if !out.is_dir() {
            return Err(format!("output {} exists and is not a folder", out.display()));
        }
        return Ok(());
    }
    let parent = match out.parent() {
        Some(p) if !p.as_os_str().is_empty() => p.to_path_buf(),
        _ => PathBuf::from("."),
    };
    if !parent.is_dir() {
        return Err(format!(
            "the output folder's parent {} does not exist; create it first",
            parent.display()
        ));
    }
    Ok(())
}

/// Build every cell in memory, then write the files, so that an error leaves no file half-made
pub fn compile(options: &Options) -> Result<Vec<PathBuf>, String> {
    if !(MIN_BITS..=MAX_BITS).contains(&options.bits) {
        return Err(format!("--bits must be {MIN_BITS} to {MAX_BITS}, not {}", options.bits));
    }
    if !(holdcaps::MIN_CHANNELS..=holdcaps::MAX_CHANNELS).contains(&options.channels) {
        return Err(format!(
            "--channels must be {} to {}, not {}",
            holdcaps::MIN_CHANNELS,
            holdcaps::MAX_CHANNELS,
            options.channels
        ));
    }
    check_out_folder(&options.out)?;
    let sizes = Sizes::load(&options.sizes).map_err(|e| format!("{e}; run panramp size first, or give --sizes"))?;

    // hold-capacitor array, with the AMU's hold capacitance
    let hold_cap = sizes.amu.as_ref().map(|a| a.hold_cap).ok_or("the sizes hold no AMU; run panramp size again")?;
    let plan = Plan::new(options.channels, hold_cap)?;
    let library = holdcaps::layout(&plan)?;
    let mut gds_bytes = Vec::new();
    gds::to_gds(&library, holdcaps::CELL)?
        .write(&mut gds_bytes)
        .map_err(|e| format!("cannot encode GDS: {e}"))?;
    let lef_text = lef::to_text(&lef::abstract_of(&library, holdcaps::CELL)?)?;
    let title = format!(
        "{}: hold-capacitor array, {} channels, {} units of {:.2} um a capacitor ({:.3} pF nominal)",
        holdcaps::CELL,
        plan.channels,
        holdcaps::UNITS_PER_CAPACITOR,
        plan.unit_side as f64 / 1000.0,
        plan.capacitance() * 1e12
    );
    let spice_text = holdcaps::schematic(&plan).to_spice(&title);
    let bbox = library.bounding_box(holdcaps::CELL)?;
    println!(
        "{}: {} channels, {} x {} active units in a dummy ring, {:.1} x {:.1} um, {:.3} pF a capacitor",
        holdcaps::CELL,
        plan.channels,
        plan.cols,
        plan.rows,
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0,
        plan.capacitance() * 1e12
    );

    // ramp generator schematic and layout
    let ramp_text = ramp::to_spice(&sizes);
    let ramp_library = ramp::layout::layout(&sizes)?;
    let mut ramp_gds = Vec::new();
    gds::to_gds(&ramp_library, ramp::CELL)?
        .write(&mut ramp_gds)
        .map_err(|e| format!("cannot encode GDS: {e}"))?;
    let ramp_lef = lef::to_text(&lef::abstract_of(&ramp_library, ramp::CELL)?)?;
    let ramp_box = ramp_library.bounding_box(ramp::CELL)?;
    println!(
        "{}: {} devices from {}, {:.1} x {:.1} um",
        ramp::CELL,
        sizes.device.len(),
        options.sizes.display(),
        ramp_box.width() as f64 / 1000.0,
        ramp_box.height() as f64 / 1000.0
    );

    // AMU slice and the row of slices, schematic and layout
    let amu_text = amu::to_spice(&sizes);
    let slice = amu::layout::slice(&sizes)?;
    let amu_gds = gds_bytes_of(&slice.library, amu::CELL)?;
    let amu_lef = lef::to_text(&lef::abstract_of(&slice.library, amu::CELL)?)?;
    let array_library = amu::layout::array(&slice, options.channels)?;
    let array_gds = gds_bytes_of(&array_library, amu::ARRAY_CELL)?;
    let array_lef = lef::to_text(&lef::abstract_of(&array_library, amu::ARRAY_CELL)?)?;
    let array_text = amu::array_to_spice(&sizes, options.channels);
    let slice_box = slice.library.bounding_box(amu::CELL)?;
    let array_box = array_library.bounding_box(amu::ARRAY_CELL)?;
    println!(
        "{}: {} devices, {:.1} x {:.1} um at a pitch of {:.2} um; {}: {} slices, {:.1} x {:.1} um",
        amu::CELL,
        sizes.device.iter().filter(|d| amu::is_amu(d)).count(),
        slice_box.width() as f64 / 1000.0,
        slice_box.height() as f64 / 1000.0,
        slice.pitch as f64 / 1000.0,
        amu::ARRAY_CELL,
        options.channels,
        array_box.width() as f64 / 1000.0,
        array_box.height() as f64 / 1000.0
    );

    let out = &options.out;
    let outputs = vec![
        Output { path: out.join("spice").join(format!("{}.spice", amu::CELL)), bytes: amu_text.into_bytes() },
        Output { path: out.join("gds").join(format!("{}.gds", amu::CELL)), bytes: amu_gds },
        Output { path: out.join("lef").join(format!("{}.lef", amu::CELL)), bytes: amu_lef.into_bytes() },
        Output { path: out.join("spice").join(format!("{}.spice", amu::ARRAY_CELL)), bytes: array_text.into_bytes() },
        Output { path: out.join("gds").join(format!("{}.gds", amu::ARRAY_CELL)), bytes: array_gds },
        Output { path: out.join("lef").join(format!("{}.lef", amu::ARRAY_CELL)), bytes: array_lef.into_bytes() },
        Output { path: out.join("spice").join(format!("{}.spice", ramp::CELL)), bytes: ramp_text.into_bytes() },
        Output { path: out.join("gds").join(format!("{}.gds", ramp::CELL)), bytes: ramp_gds },
        Output { path: out.join("lef").join(format!("{}.lef", ramp::CELL)), bytes: ramp_lef.into_bytes() },
        Output { path: out.join("spice").join(format!("{}.spice", holdcaps::CELL)), bytes: spice_text.into_bytes() },
        Output { path: out.join("gds").join(format!("{}.gds", holdcaps::CELL)), bytes: gds_bytes },
        Output { path: out.join("lef").join(format!("{}.lef", holdcaps::CELL)), bytes: lef_text.into_bytes() },
    ];
    let mut written = write_all(&outputs)?;
    if !options.sequencer {
        return Ok(written);
    }

    // the sequencer, as wide as the row of slices, its phase pins over theirs
    let flow = sequencer::Flow {
        root: PathBuf::from("."),
        out: options.out.clone(),
        channels: options.channels,
        bits: options.bits,
        width_um: array_box.width() as f64 / 1000.0,
        pins: sequencer::phase_pins(&array_library, options.channels)?,
    };
    flow.harden()?;
    written.push(out.join("gds").join(format!("{}.gds", sequencer::CELL)));
    Ok(written)
}

fn gds_bytes_of(library: &crate::layout::geometry::Library, top: &str) -> Result<Vec<u8>, String> {
    let mut bytes = Vec::new();
    gds::to_gds(library, top)?.write(&mut bytes).map_err(|e| format!("cannot encode GDS: {e}"))?;
    Ok(bytes)
}

fn write_all(outputs: &[Output]) -> Result<Vec<PathBuf>, String> {
    let suffix = format!(".part-{}", std::process::id());
    let part = |path: &Path| {
        let mut name = path.as_os_str().to_os_string();
        name.push(&suffix);
        PathBuf::from(name)
    };
    let mut written: Vec<PathBuf> = Vec::new();
    let result = (|| {
        for output in outputs {
            let folder = output.path.parent().expect("outputs lie in a folder");
            fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
            let temporary = part(&output.path);
            written.push(temporary.clone());
            fs::write(&temporary, &output.bytes).map_err(|e| format!("cannot write {}: {e}", temporary.display()))?;
        }
        Ok(())
    })();
    if let Err(e) = result {
        for temporary in &written {
            let _ = fs::remove_file(temporary);
        }
        return Err(e);
    }
    for output in outputs {
        fs::rename(part(&output.path), &output.path)
            .map_err(|e| format!("cannot move {} into place: {e}", output.path.display()))?;
        println!("wrote {}", output.path.display());
    }
    Ok(outputs.iter().map(|o| o.path.clone()).collect())
}
