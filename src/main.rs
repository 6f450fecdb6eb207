use anyhow::Result;
use clap::{Parser, Subcommand};
use hone_harmonic::commands;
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
    /// Table of I3/Imax against conduction angle, and the optimum
    Angle {
        /// Path of the I3/Imax plot
        #[arg(long, default_value = hone_harmonic::harmonic::DEFAULT_PLOT_PATH)]
        plot: std::path::PathBuf,
    },
    /// Sizes the cell; writes its summary and the device request for pcells/devices.py
    Size {
        #[arg(default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = "build/design")]
        out: PathBuf,
    },
    /// Writes the cell's SPICE subcircuit, for ngspice or for the kit's KLayout LVS
    Netlist {
        #[arg(long, default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = "build/cells/hh_tripler.spice")]
        output: PathBuf,
        /// simulation for ngspice, lvs for the LVS view
        #[arg(long, value_enum, default_value_t = Form::Simulation)]
        form: Form,
    },
    /// Drive of the core: base amplitude and RFIN impedance from an AC run of the cell
    Drive {
        #[arg(long, default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = "cells/hh_tripler.spice")]
        netlist: PathBuf,
        #[arg(long, default_value = "build/design")]
        out: PathBuf,
    },
    /// Self-bias of the core under drive at one corner and temperature
    Bias {
        #[arg(long, default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = "cells/hh_tripler.spice")]
        netlist: PathBuf,
        #[arg(long, default_value = "typ")]
        corner: String,
        #[arg(long, default_value_t = 25.0, allow_hyphen_values = true)]
        temp: f64,
        #[arg(long, default_value = "build/design")]
        out: PathBuf,
    },
    /// Places and routes the cell and writes its GDS
    Layout {
        #[arg(long, default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = hone_harmonic::commands::DEVICES)]
        devices: PathBuf,
        #[arg(long, default_value = "build/gds/hh_tripler.gds")]
        output: PathBuf,
    },
    /// Writes the cell's LEF abstract
    Lef {
        #[arg(long, default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = hone_harmonic::commands::DEVICES)]
        devices: PathBuf,
        #[arg(long, default_value = "build/lef/hh_tripler.lef")]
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
        out: PathBuf,
    },
    /// Drawn resistance of the RF feeds, from the cell's own metal and cuts
    Wires {
        #[arg(long, default_value = hone_harmonic::commands::DESIGN)]
        design: PathBuf,
        #[arg(long, default_value = hone_harmonic::commands::DEVICES)]
        devices: PathBuf,
    },
    /// Post steps for signoff's benches, printing name = value figures
    Measure {
        #[command(subcommand)]
        bench: Bench,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// i3_ma, imax_ma, i3_opt_pct and settle_pct from a harmonic bench run folder
    Harmonic { dir: std::path::PathBuf },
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
        Command::Angle { plot } => hone_harmonic::harmonic::run_angle_command(&plot),
        Command::Size { design, out } => commands::size(&design, &out),
        Command::Netlist { design, output, form } => commands::netlist(&design, &output, form),
        Command::Drive { design, netlist, out } => commands::drive(&design, &netlist, &out),
        Command::Bias { design, netlist, corner, temp, out } => commands::bias(&design, &netlist, &corner, temp, &out),
        Command::Layout { design, devices, output } => commands::layout(&design, &devices, &output),
        Command::Lef { design, devices, output } => commands::lef(&design, &devices, &output),
        Command::Convergence { bench, points, netlist, out } => {
            hone_harmonic::convergence::run(&bench, &points, &netlist, &out)
        }
        Command::Wires { design, devices } => commands::wires(&design, &devices),
        Command::Measure { bench } => match bench {
            Bench::Harmonic { dir } => hone_harmonic::measure::run_harmonic(&dir),
        },
    }
}
