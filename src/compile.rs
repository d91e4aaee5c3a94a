//! The compile command

use std::fs;
use std::path::{Path, PathBuf};

use crate::benches::{self, RAMP_BENCH};
use crate::cells::{self, amu, holdcaps, top, Inputs, Views, CELLS};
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
struct Output<'a> {
    path: PathBuf,
    bytes: &'a [u8],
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

    // build the cells in order, each from the views of those before it
    let inputs = Inputs { sizes: &sizes, sizes_file: &options.sizes, channels: options.channels };
    let mut built: Vec<Views> = Vec::new();
    for (_, build) in CELLS {
        let views = build(&inputs, &built)?;
        println!("{}", views.summary);
        built.push(views);
    }

    // give the ramp bench the bus load of this channel count
    let deck = fs::read_to_string(RAMP_BENCH).map_err(|e| format!("cannot read {RAMP_BENCH}: {e}; run panramp compile in the project's folder"))?;
    let ramp_bench = benches::ramp_bench(&deck, options.channels)?;

    // write every view and the bench, once all are ready
    let out = &options.out;
    let mut outputs = Vec::new();
    for views in &built {
        outputs.push(Output { path: out.join("spice").join(format!("{}.spice", views.cell)), bytes: views.spice.as_bytes() });
        outputs.push(Output { path: out.join("gds").join(format!("{}.gds", views.cell)), bytes: &views.gds });
        outputs.push(Output { path: out.join("lef").join(format!("{}.lef", views.cell)), bytes: views.lef.as_bytes() });
    }
    outputs.push(Output { path: out.join(RAMP_BENCH), bytes: ramp_bench.as_bytes() });
    let mut written = write_all(&outputs)?;
    if !options.sequencer {
        return Ok(written);
    }

    // the sequencer, as wide as the row of slices, its phase pins over theirs
    let array = cells::find(&built, amu::ARRAY_CELL)?;
    let flow = sequencer::Flow {
        root: PathBuf::from("."),
        out: options.out.clone(),
        channels: options.channels,
        bits: options.bits,
        width_um: array.library.bounding_box(amu::ARRAY_CELL)?.width() as f64 / 1000.0,
        pins: sequencer::phase_pins(&array.library, options.channels)?,
    };
    flow.harden()?;
    written.push(out.join("gds").join(format!("{}.gds", sequencer::CELL)));

    // the top, from the analog cells and the sequencer's views
    let sequencer_views = top::SequencerViews {
        gds: &out.join("gds").join(format!("{}.gds", sequencer::CELL)),
        lef: &out.join("lef").join(format!("{}.lef", sequencer::CELL)),
        spice: &out.join("spice").join(format!("{}.spice", sequencer::CELL)),
    };
    let views = top::build(&inputs, options.bits, &built, &sequencer_views)?;
    println!("{}", views.summary);
    let outputs = [
        Output { path: out.join("spice").join(format!("{}.spice", views.cell)), bytes: views.spice.as_bytes() },
        Output { path: out.join("gds").join(format!("{}.gds", views.cell)), bytes: &views.gds },
        Output { path: out.join("lef").join(format!("{}.lef", views.cell)), bytes: views.lef.as_bytes() },
    ];
    written.extend(write_all(&outputs)?);
    Ok(written)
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
            fs::write(&temporary, output.bytes).map_err(|e| format!("cannot write {}: {e}", temporary.display()))?;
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
