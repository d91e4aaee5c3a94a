//! panramp command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use panramp::checks::layout;
use panramp::compile::{self, Options};
use panramp::layout::gds;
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
    /// Check a capacitor array's dummy ring, neighbours and centroids in its GDS
    CheckLayout {
        gds: PathBuf,
        /// Cell to check (default: the file's only top cell)
        #[arg(long)]
        cell: Option<String>,
    },
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.command {
        Command::Compile { channels, bits, out } => match compile::compile(&Options { channels, bits, out }) {
            Ok(_) => ExitCode::SUCCESS,
            Err(e) => {
                eprintln!("panramp compile: error: {e}");
                ExitCode::from(2)
            }
        },
        Command::Tables { devices, corners, temps, out, runs, jobs } => {
            let jobs = jobs.unwrap_or_else(|| std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1));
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
        Command::CheckLayout { gds: path, cell } => match gds::read_flat(&path, cell.as_deref()) {
            Ok(flat) => {
                let report = layout::check(&flat);
                print!("{}", report.summary());
                if report.passed() {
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
        },
    }
}
