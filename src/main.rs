use anyhow::Result;
use clap::{Parser, Subcommand};
use hone_harmonic::commands::{self, DESIGN, DEVICES, NETLIST};
use hone_harmonic::netlist::Form;
use std::path::PathBuf;

#[derive(Parser)]
#[command(name = "hone-harmonic", version, about = "Sizes and draws millimetre-wave multiplier cells on IHP SG13G2")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Sizes the cell; writes its summary and the device request for pcells/devices.py
    Size {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Folder of tripler.json and devices.json
        #[arg(long, default_value = "build/design")]
        output: PathBuf,
    },
    /// Writes the cell's SPICE subcircuit, for ngspice or for the kit's KLayout LVS
    Netlist {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Netlist file
        #[arg(long, default_value = NETLIST)]
        output: PathBuf,
        /// simulation for ngspice, lvs for the LVS view
        #[arg(long, value_enum, default_value_t = Form::Simulation)]
        form: Form,
    },
    /// Places and routes the cell and writes its GDS
    Layout {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Device GDS that pcells/devices.py drew
        #[arg(long, default_value = DEVICES)]
        devices: PathBuf,
        /// GDS file
        #[arg(long, default_value = "build/gds/hh_tripler.gds")]
        output: PathBuf,
    },
    /// Writes the cell's LEF abstract
    Lef {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Device GDS that pcells/devices.py drew
        #[arg(long, default_value = DEVICES)]
        devices: PathBuf,
        /// LEF file
        #[arg(long, default_value = "build/lef/hh_tripler.lef")]
        output: PathBuf,
    },
    /// Drawn resistance of the RF feeds, from the cell's own metal and cuts
    Wires {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Device GDS that pcells/devices.py drew
        #[arg(long, default_value = DEVICES)]
        devices: PathBuf,
    },
    /// Table of I3/Imax against conduction angle, the optimum, and its plot
    Angle {
        /// PNG plot of I3/Imax
        #[arg(long, default_value = hone_harmonic::harmonic::DEFAULT_PLOT_PATH)]
        output: PathBuf,
    },
    /// Drive of the core: base amplitude and RFIN impedance from an AC run of the cell
    Drive {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Netlist of the cell to simulate
        #[arg(long, default_value = NETLIST)]
        netlist: PathBuf,
        /// Folder of drive.json and the run
        #[arg(long, default_value = "build/design")]
        output: PathBuf,
    },
    /// Self-bias of the core under drive at one corner and temperature
    Bias {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Netlist of the cell to simulate
        #[arg(long, default_value = NETLIST)]
        netlist: PathBuf,
        /// Corner of signoff/tripler.limits.toml
        #[arg(long, default_value = "typ")]
        corner: String,
        /// Temperature in degrees Celsius
        #[arg(long, default_value_t = 25.0, allow_hyphen_values = true)]
        temp: f64,
        /// Folder of the JSON summary and the runs
        #[arg(long, default_value = "build/design")]
        output: PathBuf,
    },
    /// Harmonic bench against a quarter of its step at reltol = 1e-5, at fixed points
    Convergence {
        /// Bench deck
        #[arg(long, default_value = "benches/harmonic.sp")]
        bench: PathBuf,
        /// Corners, temperatures and frequencies of the record
        #[arg(long, default_value = "benches/convergence.toml")]
        points: PathBuf,
        /// Extracted netlist of the cell, as `signoff extract` writes it
        #[arg(long, default_value = "build/extracted/hh_tripler.spice")]
        netlist: PathBuf,
        /// Folder of the runs
        #[arg(long, default_value = "build/convergence")]
        output: PathBuf,
    },
    /// Post steps for sign-off's benches, printing name = value figures
    Measure {
        #[command(subcommand)]
        bench: Bench,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// i3_ma, imax_ma, i3_opt_pct and settle_pct from a harmonic bench run folder
    Harmonic {
        /// Run folder of the bench
        folder: PathBuf,
    },
}

fn main() {
    let cli = Cli::parse();
    if let Err(error) = run(cli) {
        eprintln!("hone-harmonic: error: {error:#}");
        std::process::exit(1);
    }
}

fn run(cli: Cli) -> Result<()> {
    match cli.command {
        Command::Size { design, output } => commands::size(&design, &output),
        Command::Netlist { design, output, form } => commands::netlist(&design, &output, form),
        Command::Layout { design, devices, output } => commands::layout(&design, &devices, &output),
        Command::Lef { design, devices, output } => commands::lef(&design, &devices, &output),
        Command::Wires { design, devices } => commands::wires(&design, &devices),
        Command::Angle { output } => commands::angle(&output),
        Command::Drive { design, netlist, output } => commands::drive(&design, &netlist, &output),
        Command::Bias { design, netlist, corner, temp, output } => {
            commands::bias(&design, &netlist, &corner, temp, &output)
        }
        Command::Convergence { bench, points, netlist, output } => {
            commands::convergence(&bench, &points, &netlist, &output)
        }
        Command::Measure { bench: Bench::Harmonic { folder } } => commands::measure_harmonic(&folder),
    }
}
