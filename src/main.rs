//! panramp command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use panramp::checks::layout;
use panramp::compile::{self, Options};
use panramp::layout::gds;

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
