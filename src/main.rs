//! puktrip command line

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Parser, Subcommand};

use puktrip::flow;

#[derive(Parser)]
#[command(name = "puktrip", about = "Sizes and tiles a thermal-shutdown monitor on SKY130")]
struct Cli {
    #[command(subcommand)]
    command: Command,

    /// Locked limits that hold the corners
    #[arg(long, global = true, default_value = "signoff/tsd.limits.toml")]
    limits: PathBuf,

    /// Folder for sizing runs, GDS and other unversioned output
    #[arg(long, global = true, default_value = "build")]
    build: PathBuf,
}

#[derive(Subcommand)]
enum Command {
    /// Print the ported equations of the peaking source
    Derive,
    /// Measure the kit's devices and size every cell
    Size { spec: PathBuf },
    /// Write the netlists and benches of the last sizing into the build folder
    Netlist { spec: PathBuf },
    /// Write the GDS and LEF of every laid-out cell into the build folder
    Tile { spec: PathBuf },
    /// Size, then write every view
    Build { spec: PathBuf },
    /// Run the peak bench's temperature sweep with the kit's declared resistor TC
    PeakRestc {
        spec: PathBuf,
        /// Page that the study writes
        #[arg(long, default_value = "doc/peak_restc.md")]
        report: PathBuf,
    },
    /// Run the hyst and iq benches of the monitor with the kit's declared resistor TC
    Restc {
        spec: PathBuf,
        /// Page that the study writes
        #[arg(long, default_value = "doc/restc.md")]
        report: PathBuf,
        /// Run only this corner
        #[arg(long)]
        corner: Option<String>,
        /// Run only this supply, in V
        #[arg(long)]
        vdd: Option<f64>,
    },
    /// Check the hyst bench against a closed-loop sweep and the sizer at one corner and supply
    HystConfirm {
        spec: PathBuf,
        /// Page that the check writes
        #[arg(long, default_value = "doc/hyst_confirm.md")]
        report: PathBuf,
        #[arg(long, default_value = "tt")]
        corner: String,
        #[arg(long, default_value_t = 4.5)]
        vdd: f64,
    },
    /// Run the hyst bench for sign-off at the corner that its environment names
    HystRun {
        #[arg(long, default_value = "specs/tsd.toml")]
        spec: PathBuf,
        /// Folder of the bench's three decks
        #[arg(long, default_value = "benches")]
        benches: PathBuf,
    },
}

fn run(cli: &Cli) -> Result<(), String> {
    let context = flow::Context { limits: cli.limits.clone(), build: cli.build.clone() };
    match &cli.command {
        Command::Derive => flow::print_equations(),
        Command::Size { spec } => flow::size(&context, spec).map(|_| ()),
        Command::Netlist { spec } => flow::views(&context, spec, &[flow::View::Netlist]),
        Command::Tile { spec } => flow::views(&context, spec, &[flow::View::Layout]),
        Command::Build { spec } => {
            flow::size(&context, spec)?;
            flow::views(&context, spec, &[flow::View::Netlist, flow::View::Layout])
        }
        Command::PeakRestc { spec, report } => puktrip::study::peak_restc(&context, spec, report).map(|_| ()),
        Command::Restc { spec, report, corner, vdd } => {
            let selection = puktrip::restc_study::Selection { corner: corner.clone(), vdd: *vdd };
            puktrip::restc_study::restc(&context, spec, report, &selection).map(|_| ())
        }
        Command::HystConfirm { spec, report, corner, vdd } => puktrip::hyst_study::confirm(&context, spec, report, corner, *vdd),
        Command::HystRun { spec, benches } => puktrip::hyst::signoff_run(&puktrip::spec::load(spec, &context.limits)?, benches),
    }
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match run(&cli) {
        Ok(()) => ExitCode::SUCCESS,
        Err(message) => {
            eprintln!("puktrip: {message}");
            ExitCode::FAILURE
        }
    }
}
