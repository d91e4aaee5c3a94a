//! panramp command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use panramp::checks::{couplings, dummies, inl_dnl, layout, ramp_line, rings, sta};
use panramp::compile::{self, Options};
use panramp::layout::gds;
use panramp::linearity::Grid;
use panramp::tables;

#[derive(Parser)]
#[command(name = "panramp", version, about = "Sizing tool and array compiler for a shared-ramp multi-channel DAC on SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the SPICE, GDS and LEF views of every built cell
    Compile {
        /// Number of DAC channels (1 to 16)
        #[arg(long)]
        channels: usize,
        /// Resolution in bits
        #[arg(long)]
        bits: u32,
        /// Output folder; it is created if its parent exists
        #[arg(long)]
        out: PathBuf,
        /// Sizes file written by panramp size
        #[arg(long, default_value = "sizes.toml")]
        sizes: PathBuf,
        /// Build the analog cells alone, without running the sequencer's flow
        #[arg(long)]
        without_sequencer: bool,
    },
    /// Sweep the kit's devices in ngspice and write gm/ID tables
    Tables {
        /// Devices, comma-separated (nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt)
        #[arg(long, value_delimiter = ',', required = true)]
        devices: Vec<String>,
        /// Process corners of the kit's model library, comma-separated
        #[arg(long, value_delimiter = ',', required = true)]
        corners: Vec<String>,
        /// Temperatures in C, comma-separated
        #[arg(long, value_delimiter = ',', required = true, allow_hyphen_values = true)]
        temps: Vec<i32>,
        /// Output folder of the tables
        #[arg(long, default_value = "tables")]
        out: PathBuf,
        /// Folder of the ngspice run folders, one for each corner
        #[arg(long, default_value = "build/tables-run")]
        runs: PathBuf,
        /// ngspice processes side by side (default: the cores available)
        #[arg(short, long)]
        jobs: Option<usize>,
    },
    /// Size the ramp generator and the AMU from the gm/ID tables and check them in ngspice
    Size {
        /// Design specification
        spec: PathBuf,
        /// Folder of the gm/ID tables
        #[arg(long, default_value = "tables")]
        tables: PathBuf,
        /// Sizes file to write
        #[arg(long, default_value = "sizes.toml")]
        out: PathBuf,
        /// Folder of the ngspice run folders
        #[arg(long, default_value = "build/size-run")]
        runs: PathBuf,
        /// ngspice processes side by side (default: the cores available)
        #[arg(short, long)]
        jobs: Option<usize>,
        /// Size only the AMU again, keeping the ramp generator of the sizes file that --out names
        #[arg(long)]
        amu_only: bool,
    },
    /// Simulate the sized ramp generator and AMU op-amp at tt, 27 C and hold the sizer's predictions to them
    CheckPredictions {
        /// Sizes file written by panramp size
        sizes: PathBuf,
        /// Folder of the ngspice run folders
        #[arg(long, default_value = "build/predictions-run")]
        runs: PathBuf,
        /// Also write the table of figures to this Markdown file
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Compare the wiring capacitance that extraction finds between the plates of the ramp
    /// capacitor and of a hold capacitor with the parasitic that the MIM generator states
    CheckMim {
        /// Sizes file written by panramp size
        sizes: PathBuf,
        /// Folder of the extracted netlists ramp.spice and holdcaps.spice
        #[arg(long)]
        netlists: PathBuf,
        #[arg(long, default_value_t = 3)]
        channels: usize,
        /// Largest difference allowed, as a share of the stated parasitic
        #[arg(long, default_value_t = 0.1)]
        tolerance: f64,
    },
    /// Sample a ramp waveform at every code, fit its line and print the ramp figures
    RampLine {
        /// Waveform written by wrdata: time and v(RAMP), one pair a line
        waveform: PathBuf,
        /// Time of the ramp's release, clock cycle 0, in seconds
        #[arg(long, allow_hyphen_values = true)]
        release: f64,
        /// Counter clock period in seconds
        #[arg(long)]
        period: f64,
        /// Clock cycle after the release at which code 0 is sampled
        #[arg(long)]
        first_cycle: u32,
        /// Number of codes
        #[arg(long)]
        codes: u32,
    },
    /// Compute full-code INL and DNL of every channel and capacitor from the linearity bench's
    /// waveform of the bus and the outputs
    #[command(long_about = "Compute full-code INL and DNL of every channel and capacitor from the linearity bench's waveform.\n\n\
The waveform holds the time, the bus and each channel's output, one line a time point (wrdata with \
wr_singlescale). Frame k starts at the clock edge --first-soc plus k - 1 frames, and each --frame \
gives that frame's code on every channel. A tracks in the first frame after reset, and every EOC \
swaps the capacitors, so A samples in frames 1, 3, 5 and B in frames 2, 4, 6. A channel samples \
code c at cycle --first-cycle + c, --delay after the clock edge and --skew later on its own, and \
its output is read --settle after the EOC edge (cycle --eoc-cycle plus --delay). Each \
--check-frame follows the frames of --frame, and its conversions are compared with the loop's \
output at the same code on the same channel and capacitor, and left out of the loop.\n\n\
Each channel's transfer on each capacitor is fitted by least squares from the bus level at its \
sampling instants to the outputs read: an offset and a gain of its own and, where the points \
allow, one curvature that the channels of the capacitor share. Every frame's bus, read at each \
clock edge's first phase edge and at each channel's own instant on the line to the next edge, \
and passed through the channel's transfer, gives a curve of outputs, whose INL against the end points and the best-fit line, and \
DNL, are in LSB of the curve's own span. The figures are the peaks of largest magnitude over every \
curve, with their sign. The curves are written to --curves as CSV.\n\n\
Exit code 2, with no figure printed, on a missing, short or garbled waveform, or a schedule that \
leaves a transfer undetermined.")]
    Linearity {
        /// Waveform written by wrdata: time, v(BUS) and each channel's output
        waveform: PathBuf,
        /// Counter clock period in seconds
        #[arg(long)]
        period: f64,
        /// Clock edge that accepts the first frame's SOC, in seconds
        #[arg(long, allow_hyphen_values = true)]
        first_soc: f64,
        /// Clock edge to phase pin in seconds, the sequencer's delay
        #[arg(long, allow_hyphen_values = true)]
        delay: f64,
        /// Each channel's sampling edge against the delay in seconds, later when positive, with
        /// commas between them
        #[arg(long, value_delimiter = ',', allow_hyphen_values = true, required = true)]
        skew: Vec<f64>,
        /// One frame's code on every channel, with commas between them; repeat for each frame
        #[arg(long = "frame", value_name = "CODES", required = true)]
        frames: Vec<String>,
        /// A frame after those of --frame, whose conversions are held against the loop's output
        /// at the same codes and left out of the loop; repeat for each frame
        #[arg(long = "check-frame", value_name = "CODES")]
        check_frames: Vec<String>,
        /// Clock cycles in a frame
        #[arg(long, default_value_t = 1280)]
        frame_cycles: u32,
        /// Cycle at which code 0 is sampled
        #[arg(long, default_value_t = 17)]
        first_cycle: u32,
        /// Cycle of EOC and the swap
        #[arg(long, default_value_t = 1042)]
        eoc_cycle: u32,
        /// Output read this long after EOC, in seconds
        #[arg(long, default_value_t = 5e-6)]
        settle: f64,
        /// Number of codes
        #[arg(long, default_value_t = 1024)]
        codes: u32,
        /// CSV of every curve at every code (default: linearity_curves.csv beside the waveform)
        #[arg(long)]
        curves: Option<PathBuf>,
    },
    /// List the couplings of held capacitor plates and the hold node in extracted netlists, and
    /// predict the output error that moving nets leave on a held sample
    #[command(long_about = "List the couplings of held capacitor plates and of the hold node in extracted netlists, and predict the output error that moving nets leave on a held sample.\n\n\
A net that couples C to the sampled bottom plate, or to the hold node, and moves by a swing dV \
between the sample and the end of the swap, moves the held output by -C dV / C_h. The plate's \
coupling to the hold node is left out, because the feedback switch shorts it. Nets not given a \
swing are taken as still. Nets that only capacitors meet (a substrate that no tap ties) are \
removed, and their neighbours joined in series through them.\n\n\
The internal nets of each netlist are prefixed with its file's stem (amu/xop_tail), its ports \
keep their names, and --alias joins the ports of two netlists (CA0_BOT=CA_BOT). Exit code 2 on \
a missing file or net, or a line that cannot be read.")]
    Couplings {
        /// Extracted netlists, such as the AMU slice and the hold-capacitor array
        #[arg(required = true)]
        netlists: Vec<PathBuf>,
        /// Bottom plate of the sampled capacitor, or BOTTOM:TOP to count the wiring between the
        /// plates as hold capacitance; repeat for each plate
        #[arg(long = "plate", value_name = "BOTTOM[:TOP]", required = true)]
        plates: Vec<String>,
        /// The op-amp's inverting input, which the plate joins in hold
        #[arg(long)]
        hold: String,
        /// Hold capacitance in farads
        #[arg(long, default_value_t = 2e-12)]
        hold_cap: f64,
        /// A net's voltage at the end of the swap less its voltage at the sample, as NET=VOLTS
        #[arg(long = "swing", value_name = "NET=VOLTS", allow_hyphen_values = true)]
        swings: Vec<String>,
        /// A port of one netlist and the name it takes, as FROM=TO
        #[arg(long = "alias", value_name = "FROM=TO")]
        aliases: Vec<String>,
        /// One LSB in volts
        #[arg(long, default_value_t = 0.8 / 1023.0)]
        lsb: f64,
        /// Couplings listed for each plate, largest output error first
        #[arg(long, default_value_t = 16)]
        top: usize,
    },
    /// Check a capacitor array's dummy ring, neighbours and centroids in its GDS, or with --ring
    /// and --dummied the cell's guard rings and the dummies of its matched rows instead
    #[command(long_about = "Check a layout in its GDS.\n\n\
Without --ring or --dummied, the cell is taken as a hold-capacitor array: every active unit must \
have a unit on each side, the outer ring must be all dummies with both plates on VSS, no two \
labelled nets may be shorted, and each capacitor's centroid must lie within 50 nm of the array's \
centre.\n\n\
With --ring or --dummied, the array checks are skipped and the checks given are run instead.\n\n\
For --ring KIND:NET, every closed loop of tap of that kind (p: tap under psdm, n: tap under nsdm) \
is a ring, so a row of cells with a ring each has several, and at least one loop must close. Each \
ring must lie wholly under its implant (and an n ring inside nwell), and reach a label of its net, \
through licon, li1, mcon, met1 and the vias, and no label of another net. Every diff, poly and capm \
shape must lie inside one of the p rings, and every p+ diff inside one of the n rings.\n\n\
For --dummied NET, every diffusion island that a gate on the labelled net NET crosses is a row, \
and its leftmost and rightmost gates (lowest and highest where the gates run along x) must be \
dummies. A dummy is a gate whose poly is on the same net as the diffusion on both of its sides. The \
diffusion is split at its gates and each piece is traced to its net like a ring's tie. The check \
fails when no label of NET lies on metal or no gate on NET crosses a diffusion.\n\n\
With --enclose CELL, one closed loop of each --ring, the analog ring, must hold every placement \
of every --enclose cell, each placement taken as the extent of its flattened shapes. The loop \
that holds the most of them is taken as the analog ring. An --outside cell is never flattened: \
each of its placements is taken as the extent of everything that it and its subcells draw, of \
any outline and on any layer, and must lie wholly outside the analog ring's tap and its hole. A \
cell given to --enclose or --outside that the layout never places fails the check.\n\n\
The summary ends in \"layout check PASS\" or \"layout check FAIL\", once for all the checks run. \
The exit code is 1 on a failed check and 2 when the GDS or an argument cannot be read.")]
    CheckLayout {
        /// GDS file to check
        gds: PathBuf,
        /// Cell to check (default: the file's only top cell)
        #[arg(long)]
        cell: Option<String>,
        /// Guard rings to check, as KIND:NET (p:VSS, n:VDDA); give each kind once
        #[arg(long = "ring", value_name = "KIND:NET")]
        rings: Vec<String>,
        /// Net whose gates' rows must end in a dummy at both ends (VREF); repeat for each net
        #[arg(long = "dummied", value_name = "NET")]
        dummied: Vec<String>,
        /// Cell whose every placement must lie inside one loop of each --ring, the analog ring;
        /// repeat for each cell
        #[arg(long = "enclose", value_name = "CELL")]
        enclose: Vec<String>,
        /// Cell that must lie wholly outside the analog ring; it is read only as its extent and
        /// never flattened; repeat for each cell
        #[arg(long = "outside", value_name = "CELL")]
        outside: Vec<String>,
    },
    /// Check the sequencer's sampling skew and swap order in OpenSTA's JSON reports of each corner
    #[command(long_about = "Check the sequencer's sampling skew and swap order in OpenSTA's JSON reports of each corner.\n\n\
Each corner's folder holds sample_max.json and sample_min.json, the falling edges of every \
ph_track_a and ph_track_b port at max and min delay, and swap_min.json, the ports launched at the \
swap edge at min delay. scripts/sta_phases.tcl writes them.\n\n\
The skew is the latest falling track edge at max delay less the earliest at min delay. The swap \
margin is the earliest arrival in swap_min.json, plus --swap-cycles clock periods, less the latest \
falling track edge, and must be above zero. Every track port of every channel must be in both \
sample reports, and eoc, ramp_rst and every ph_hold_a, ph_track_a and ph_track_b port in \
swap_min.json.\n\n\
The output ends in \"STA check PASS\" or \"STA check FAIL\". The exit code is 1 on a failed \
check and 2 when a folder, a file or an argument cannot be read.")]
    CheckSta {
        /// Corner name and the folder of its three reports, as NAME=DIR; give at least the slow
        /// and the fast corner
        #[arg(long = "report", value_name = "NAME=DIR", required = true)]
        reports: Vec<String>,
        /// Number of DAC channels
        #[arg(long)]
        channels: usize,
        /// Sequencer clock period in ns
        #[arg(long, default_value_t = 78.125)]
        period: f64,
        /// Largest skew of the sampling edges in ns
        #[arg(long, default_value_t = 1.0)]
        skew_max: f64,
        /// Clock cycles from the launch of the last sample to the swap edge
        #[arg(long, default_value_t = 2)]
        swap_cycles: u32,
    },
}

/// One ngspice process for each core available
fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Compile { channels, bits, out, sizes, without_sequencer } => match compile::compile(&Options { channels, bits, out, sizes, sequencer: !without_sequencer }) {
            Ok(_) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("panramp compile: error: {e}");
                ExitCode::from(2)
            }
        },
        Command::Tables { devices, corners, temps, out, runs, jobs } => {
            let jobs = jobs.unwrap_or_else(default_jobs);
            let command = std::env::args().collect::<Vec<_>>().join(" ");
            let options = tables::Options { devices, corners, temps, out, runs, jobs, command };
            match tables::run(&options) {
                Ok(_) => ExitCode::SUCCESS,
                Err(e) => {
                    eprintln!("panramp tables: error: {e}");
                    ExitCode::from(2)
                }
            }
        }
        Command::Size { spec, tables, out, runs, jobs, amu_only } => {
            let jobs = jobs.unwrap_or_else(default_jobs);
            let result = if amu_only {
                panramp::size::amu_again(&spec, &tables, &out, &runs, jobs).map(|_| ())
            } else {
                panramp::size::run(&panramp::size::Options { spec, tables, out, runs, jobs }).map(|_| ())
            };
            match result {
                Ok(_) => ExitCode::SUCCESS,
                Err(e) => {
                    eprintln!("panramp size: error: {e}");
                    ExitCode::from(2)
                }
            }
        }
        Command::CheckMim { sizes, netlists, channels, tolerance } => {
            let result = panramp::size::sizes::Sizes::load(&sizes).and_then(|sizes| panramp::checks::mim::report(&sizes, channels, &netlists, tolerance));
            match result {
                Ok((table, passed)) => {
                    print!("{table}");
                    println!("MIM parasitic check {}", if passed { "PASS" } else { "FAIL" });
                    if passed { ExitCode::SUCCESS } else { ExitCode::FAILURE }
                }
                Err(e) => {
                    eprintln!("panramp check-mim: error: {e}");
                    ExitCode::from(2)
                }
            }
        }
        Command::CheckPredictions { sizes, runs, report } => match panramp::checks::predictions::run(&sizes, &runs) {
            Ok(result) => {
                print!("{}", result.summary());
                if let Some(path) = report {
                    let command = std::env::args().collect::<Vec<_>>().join(" ");
                    let text = format!(
                        "# Prediction check\n\nThe sizer's hand predictions against ngspice at tt, 27 C, from `{command}`.\n\n{}",
                        result.summary()
                    );
                    if let Err(e) = std::fs::write(&path, text) {
                        eprintln!("panramp check-predictions: error: cannot write {}: {e}", path.display());
                        return ExitCode::from(2);
                    }
                }
                if result.passed() {
                    ExitCode::SUCCESS
                } else {
                    ExitCode::FAILURE
                }
            }
            Err(e) => {
                eprintln!("panramp check-predictions: error: {e}");
                eprintln!("prediction check FAIL");
                ExitCode::from(2)
            }
        },
        Command::RampLine { waveform, release, period, first_cycle, codes } => {
            let grid = Grid { release, period, first_cycle, codes };
            match ramp_line::run(&waveform, &grid) {
                Ok(line) => {
                    print!("{}", line.figures(period));
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("panramp ramp-line: error: {e}");
                    ExitCode::from(2)
                }
            }
        }
        Command::Linearity { waveform, period, first_soc, delay, skew, frames, check_frames, frame_cycles, first_cycle, eoc_cycle, settle, codes, curves } => {
            let parse = |list: &[String]| list.iter().map(|f| inl_dnl::parse_frame(f)).collect::<Result<Vec<_>, _>>();
            let (frames, checks) = match parse(&frames).and_then(|frames| Ok((frames, parse(&check_frames)?))) {
                Ok(parsed) => parsed,
                Err(e) => {
                    eprintln!("panramp linearity: error: {e}");
                    return ExitCode::from(2);
                }
            };
            let timing = inl_dnl::Timing { period, first_soc, frame_cycles, first_cycle, eoc_cycle, delay, skew, settle, codes };
            let curves = curves.unwrap_or_else(|| waveform.with_file_name("linearity_curves.csv"));
            match inl_dnl::run(&waveform, &inl_dnl::Options { timing, frames, checks }, &curves) {
                Ok(report) => {
                    print!("{}", report.text());
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("panramp linearity: error: {e}");
                    ExitCode::from(2)
                }
            }
        }
        Command::Couplings { netlists, plates, hold, hold_cap, swings, aliases, lsb, top } => {
            let parsed = (|| -> Result<couplings::Options, String> {
                let swing = swings.iter().map(|s| couplings::parse_swing(s)).collect::<Result<_, _>>()?;
                let alias = aliases
                    .iter()
                    .map(|a| a.split_once('=').map(|(f, t)| (f.to_string(), t.to_string())).ok_or_else(|| format!("alias {a:?} is not FROM=TO")))
                    .collect::<Result<_, _>>()?;
                let plates = plates.iter().map(|p| couplings::Plate::parse(p)).collect::<Result<_, _>>()?;
                Ok(couplings::Options { netlists, plates, hold, hold_cap, swing, alias, lsb, top })
            })();
            match parsed.and_then(|options| couplings::report(&options)) {
                Ok(text) => {
                    print!("{text}");
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("panramp couplings: error: {e}");
                    ExitCode::from(2)
                }
            }
        }
        Command::CheckLayout { gds: path, cell, rings, dummied, enclose, outside } => {
            let parsed = rings::parse_rings(&rings).and_then(|rings| {
                let analog = rings::Analog::new(&enclose, &outside, &rings)?;
                Ok((rings, dummies::parse_nets(&dummied)?, analog))
            });
            let (rings, dummied, analog) = match parsed {
                Ok(parsed) => parsed,
                Err(e) => {
                    eprintln!("panramp check-layout: error: {e}");
                    eprintln!("layout check FAIL");
                    return ExitCode::from(2);
                }
            };
            match gds::read_watching(&path, cell.as_deref(), &analog.watch()) {
                Ok(flat) => {
                    let (summary, passed) = if rings.is_empty() && dummied.is_empty() {
                        let report = layout::check(&flat);
                        (report.summary(), report.passed())
                    } else {
                        // run the ring and dummy checks under one verdict
                        let mut text = String::new();
                        let mut passed = true;
                        let mut reported: Vec<String> = Vec::new();
                        if !rings.is_empty() {
                            let report = rings::check_rings_around(&flat, &rings, &analog);
                            text += &report.details();
                            passed &= report.passed();
                            reported = report.failures;
                        }
                        if !dummied.is_empty() {
                            let mut report = dummies::check_dummies(&flat, &dummied);
                            passed &= report.passed();

                            // print each wiring fault once, because both checks trace the same nets
                            report.failures.retain(|f| !reported.contains(f));
                            text += &report.details();
                        }
                        (format!("{text}{}\n", layout::verdict(passed)), passed)
                    };
                    print!("{summary}");
                    if passed {
                        ExitCode::SUCCESS
                    } else {
                        ExitCode::FAILURE
                    }
                }
                Err(e) => {
                    eprintln!("panramp check-layout: error: {e}");
                    eprintln!("layout check FAIL");
                    ExitCode::from(2)
                }
            }
        }
        Command::CheckSta { reports, channels, period, skew_max, swap_cycles } => {
            let limits = sta::Limits { channels, period, skew_max, swap_cycles };
            let outcome = match reports.iter().map(|r| sta::parse_corner(r)).collect::<Result<Vec<_>, _>>() {
                Ok(corners) => sta::run(&sta::Options { corners, limits }),
                Err(e) => sta::Outcome { tables: String::new(), errors: vec![e], code: 2 },
            };
            print!("{}", outcome.tables);
            for error in &outcome.errors {
                eprintln!("panramp check-sta: error: {error}");
            }
            println!("{}", outcome.verdict());
            ExitCode::from(outcome.code)
        }
    }
}
