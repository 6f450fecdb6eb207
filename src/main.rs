use anyhow::Result;
use clap::{Args, Parser, Subcommand};
use hone_harmonic::commands::{self, DESIGN, DEVICES, GDS, NETLIST, PREDICTION};
use hone_harmonic::sim::bench::{BENCH, OP_BENCH};
use hone_harmonic::tripler::extraction::{FEEDS_FILE as FEEDS, NETLIST_FILE as OWN_NETLIST};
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
        #[arg(long, default_value = GDS)]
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
    /// Drawn resistance and estimated inductance of the RF feeds, from the cell's own metal and cuts
    Wires {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// Device GDS that pcells/devices.py drew
        #[arg(long, default_value = DEVICES)]
        devices: PathBuf,
    },
    /// The cell's own extraction: sign-off's netlist with the core's units apart and the drawn
    /// resistance of each RF feed, and the list of inserted elements with their inductance
    Extract {
        #[command(flatten)]
        drawing: Drawing,
        /// Sign-off's extraction of that GDS
        #[arg(long, default_value = "build/extracted/hh_tripler.spice")]
        extracted: PathBuf,
        /// Folder of the netlist and the list
        #[arg(long, default_value = "build/feeds")]
        output: PathBuf,
        /// Every feed at its budget at the kit's high values, for a what-if
        #[arg(long)]
        at_budget: bool,
    },
    /// Table of I3/Imax against conduction angle, the optimum, and its plot
    Angle {
        /// SVG plot of I3/Imax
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
    /// Base bias under drive for the optimum angle, and the prediction of the harmonic bench
    Pick {
        /// Targets and first-cut sizes
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
        /// The cell's own extraction, which `extract` wrote
        #[arg(long, default_value = OWN_NETLIST)]
        netlist: PathBuf,
        /// Its list of inserted elements, whose inductances go in series with the feeds
        #[arg(long, default_value = FEEDS)]
        feeds: PathBuf,
        /// Folder of the prediction file and the runs
        #[arg(long, default_value = "build/predict")]
        output: PathBuf,
        /// Study this corner alone
        #[arg(long)]
        corner: Option<String>,
        /// Study this temperature alone, in degrees Celsius
        #[arg(long, allow_hyphen_values = true)]
        temp: Option<f64>,
        /// Study this input frequency alone, in Hz
        #[arg(long)]
        fin: Option<f64>,
    },
    /// Harmonic bench against a quarter of its step at reltol = 1e-5, at fixed points
    Convergence {
        /// Bench deck
        #[arg(long, default_value = "benches/harmonic.sp")]
        bench: PathBuf,
        /// Corners, temperatures and frequencies of the record
        #[arg(long, default_value = "benches/convergence.toml")]
        points: PathBuf,
        /// The cell's own extraction, which `extract` wrote
        #[arg(long, default_value = OWN_NETLIST)]
        netlist: PathBuf,
        /// Its list of inserted elements, whose inductances go in series with the feeds
        #[arg(long, default_value = FEEDS)]
        feeds: PathBuf,
        /// Prediction file that `pick` wrote, for the driven start
        #[arg(long, default_value = PREDICTION)]
        prediction: PathBuf,
        /// Folder of the runs
        #[arg(long, default_value = "build/convergence")]
        output: PathBuf,
    },
    /// Post steps for sign-off's benches, printing name = value figures
    Measure {
        #[command(subcommand)]
        bench: Bench,
    },
    /// Benches that sign-off runs as commands, at the point its environment names
    Bench {
        #[command(subcommand)]
        bench: CommandBench,
    },
}

#[derive(Subcommand)]
enum Bench {
    /// i3_ma, imax_ma, i3_opt_pct, settle_pct, skipped_windows, angle_deg and i3_dev_pct from a harmonic bench run folder
    Harmonic {
        /// Run folder of the bench
        folder: PathBuf,
        /// Prediction file that `pick` wrote
        #[arg(long, default_value = PREDICTION)]
        prediction: PathBuf,
        /// Corner of the run
        #[arg(long)]
        corner: String,
        /// Temperature of the run in degrees Celsius
        #[arg(long, allow_hyphen_values = true)]
        temp: f64,
    },
}

#[derive(Subcommand)]
enum CommandBench {
    /// The op bench: quiescent core current and the Vce of every HBT
    Op {
        /// Body of the bench deck
        #[arg(long, default_value = OP_BENCH)]
        body: PathBuf,
        /// The own extraction's list of inserted elements
        #[arg(long, default_value = FEEDS)]
        feeds: PathBuf,
    },
    /// The harmonic bench, started at the predicted driven point and run on once if it has not settled
    Harmonic {
        /// Body of the bench deck
        #[arg(long, default_value = BENCH)]
        body: PathBuf,
        /// Prediction file that `pick` wrote
        #[arg(long, default_value = PREDICTION)]
        prediction: PathBuf,
        /// The own extraction's list of inserted elements, whose inductances go in series with
        /// the feeds of sign-off's netlist
        #[arg(long, default_value = FEEDS)]
        feeds: PathBuf,
        /// Targets and first-cut sizes, for a point that the prediction file lacks
        #[arg(long, default_value = DESIGN)]
        design: PathBuf,
    },
    /// The wires bench: drawn resistance and estimated inductance of the RF feeds
    Wires {
        #[command(flatten)]
        drawing: Drawing,
    },
}

/// The drawing of the cell and the GDS that must be it
#[derive(Args)]
struct Drawing {
    /// Targets and first-cut sizes
    #[arg(long, default_value = DESIGN)]
    design: PathBuf,
    /// Device GDS that pcells/devices.py drew
    #[arg(long, default_value = DEVICES)]
    devices: PathBuf,
    /// The cell's GDS, which must be this drawing
    #[arg(long, default_value = GDS)]
    gds: PathBuf,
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
        Command::Extract { drawing: Drawing { design, devices, gds }, extracted, output, at_budget } => {
            commands::extract(&design, &devices, &gds, &extracted, &output, at_budget)
        }
        Command::Angle { output } => commands::angle(&output),
        Command::Drive { design, netlist, output } => commands::drive(&design, &netlist, &output),
        Command::Pick { design, netlist, feeds, output, corner, temp, fin } => {
            commands::pick(&design, &netlist, &feeds, &output, &commands::Subset { corner, temp_c: temp, fin_hz: fin })
        }
        Command::Convergence { bench, points, netlist, feeds, prediction, output } => {
            commands::convergence(&bench, &points, &netlist, &feeds, &prediction, &output)
        }
        Command::Measure { bench: Bench::Harmonic { folder, prediction, corner, temp } } => {
            commands::measure_harmonic(&folder, &prediction, &corner, temp)
        }
        Command::Bench { bench: CommandBench::Harmonic { body, prediction, feeds, design } } => {
            commands::bench_harmonic(&body, &prediction, &feeds, &design)
        }
        Command::Bench { bench: CommandBench::Op { body, feeds } } => commands::bench_op(&body, &feeds),
        Command::Bench { bench: CommandBench::Wires { drawing: Drawing { design, devices, gds } } } => {
            commands::bench_wires(&design, &devices, &gds)
        }
    }
}
