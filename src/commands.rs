//! The tool's subcommands. Each computes everything first, writes only on success and ends
//! with one line naming what it wrote.

use crate::circuit::{Cell, Kind};
use crate::design::Design;
use crate::harmonic;
use crate::layout::{self, device, resistance, Drawn, PcellParameters};
use crate::output::{create_folder, write};
use crate::sim::bench::{self, same_frequency};
use crate::sim::{convergence, corners, drive, edge, measure, pick, sizing, workers};
use crate::tripler::probes;
use crate::{lef, netlist, tripler};
use anyhow::{Context, Result};
use serde::Serialize;
use std::fmt::Write as _;
use std::io::Write;
use std::path::{Path, PathBuf};

pub const DESIGN: &str = "design/tripler.toml";
pub const DEVICES: &str = "build/pcells/devices.gds";
pub const GDS: &str = "build/gds/hh_tripler.gds";
/// The netlist that `make` builds, which follows the design without `make update-views`
pub const NETLIST: &str = "build/cells/hh_tripler.spice";

fn write_json(path: &Path, value: &impl Serialize) -> Result<()> {
    write(path, &(serde_json::to_string_pretty(value)? + "\n"))
}

fn sized(design_path: &Path) -> Result<(Design, Cell)> {
    let design = Design::load(design_path)?;
    let cell = tripler::build(&design);
    cell.check()?;
    Ok((design, cell))
}

/// One device of the sizing summary
#[derive(Serialize)]
struct SizedDevice {
    cell: String,
    name: String,
    nets: Vec<String>,
    ohm: Option<f64>,
    params: PcellParameters,
    pcell: &'static str,
    pf: Option<f64>,
}

/// The sizing summary, tripler.json
#[derive(Serialize)]
struct SizeSummary {
    cell: String,
    design: String,
    devices: Vec<SizedDevice>,
    mirror_ratio: u32,
}

/// Sizes the cell and writes its summary and the device request for devices.py.
pub fn size(design_path: &Path, out_dir: &Path) -> Result<()> {
    let (design, cell) = sized(design_path)?;
    let summary = SizeSummary {
        cell: cell.name.clone(),
        design: design_path.display().to_string(),
        devices: cell
            .devices
            .iter()
            .map(|d| SizedDevice {
                cell: layout::variant(&d.kind),
                name: d.name.clone(),
                nets: d.nets.clone(),
                ohm: d.kind.resistance_ohm(),
                params: layout::pcell_parameters(&d.kind),
                pcell: d.kind.pcell(),
                pf: d.kind.capacitance_pf(),
            })
            .collect(),
        mirror_ratio: design.mirror_ratio(),
    };
    let summary_path = out_dir.join("tripler.json");
    let request_path = out_dir.join("devices.json");
    write_json(&summary_path, &summary)?;
    write_json(&request_path, &layout::device_request(&cell))?;
    for device in &cell.devices {
        if let Some(ohm) = device.kind.resistance_ohm() {
            println!("{:<5} rppd {:>10.1} ohm  {}", device.name, ohm, layout::variant(&device.kind));
        }
        if let Some(pf) = device.kind.capacitance_pf() {
            println!("{:<5} cmim {:>10.3} pF   {}", device.name, pf, layout::variant(&device.kind));
        }
    }
    let ties = cell.devices.iter().filter(|d| matches!(d.kind, Kind::Ptap1 { .. })).count();
    println!(
        "m = {}, {} devices: {} in the simulation netlist and {ties} substrate ties, which only the layout and the LVS view hold",
        design.mirror_ratio(),
        cell.devices.len(),
        cell.devices.len() - ties
    );
    println!("wrote {} and {}", summary_path.display(), request_path.display());
    Ok(())
}

pub fn netlist(design_path: &Path, output: &Path, form: netlist::Form) -> Result<()> {
    let (_, cell) = sized(design_path)?;
    let option = if form == netlist::Form::Lvs { " --form lvs" } else { "" };
    let generator = format!("`hone-harmonic netlist{option}` from {}", design_path.display());
    let text = netlist::subckt(&cell, &generator, form)?;
    write(output, &text)?;
    println!("wrote {}", output.display());
    Ok(())
}

fn drawn(design_path: &Path, devices_path: &Path) -> Result<(Cell, Drawn, std::collections::BTreeMap<String, device::DeviceCell>)> {
    let (_, cell) = sized(design_path)?;
    let devices = device::read(devices_path)?;
    let plan = tripler::floorplan(&cell, &devices)?;
    let drawn = layout::draw(&cell, &devices, &plan)?;
    Ok((cell, drawn, devices))
}

pub fn layout(design_path: &Path, devices_path: &Path, output: &Path) -> Result<()> {
    let (_, drawn, devices) = drawn(design_path, devices_path)?;
    layout::gds::write(&drawn, &devices, output)?;
    println!(
        "{} is {:.3} um by {:.3} um",
        drawn.name,
        drawn.outline.width() as f64 / 1000.0,
        drawn.outline.height() as f64 / 1000.0
    );
    println!("wrote {}", output.display());
    Ok(())
}

pub fn lef(design_path: &Path, devices_path: &Path, output: &Path) -> Result<()> {
    let (cell, drawn, devices) = drawn(design_path, devices_path)?;
    let text = lef::text(&cell, &drawn, &devices)?;
    write(output, &text)?;
    println!("wrote {}", output.display());
    Ok(())
}

/// Drawn resistance and estimated inductance of each RF feed, as a table.
pub fn wires(design_path: &Path, devices_path: &Path) -> Result<()> {
    let (cell, drawn, devices) = drawn(design_path, devices_path)?;
    let report = tripler::wires::report(&cell, &drawn, &devices)?;
    println!(
        "{} wires: raster of the top cell's metal at {} nm and its cuts, {} and {}; metal inside the device cells is left out",
        drawn.name,
        resistance::PITCH_NM,
        resistance::Values::Typical.corner(),
        resistance::Values::High.corner()
    );
    print!("{}", report.table()?);
    Ok(())
}

/// The drawing of the design with the device GDS, checked to be the GDS at `gds_path`, and that
/// GDS's bytes
fn signed_drawing(design_path: &Path, devices_path: &Path, gds_path: &Path) -> Result<(Cell, Drawn, std::collections::BTreeMap<String, device::DeviceCell>, Vec<u8>)> {
    let (cell, drawn, devices) = drawn(design_path, devices_path)?;
    let drawing = layout::gds::bytes(&drawn, &devices)?;
    let signed = std::fs::read(gds_path).with_context(|| format!("cannot read the GDS {}", gds_path.display()))?;
    anyhow::ensure!(
        drawing == signed,
        "{} is not the drawing of {} with {}; run make",
        gds_path.display(),
        design_path.display(),
        devices_path.display()
    );
    Ok((cell, drawn, devices, signed))
}

/// The project rows that bind the RF feeds' drawn resistance, by feed
const FEED_BUDGETS: [(&str, &str); 4] =
    [("rfin", "rfin_feed"), ("base", "base_feed"), ("collector", "collector_feed"), ("rfout", "rfout_feed")];
const SIGNOFF_CONFIG: &str = "signoff/tripler.toml";

/// Writes the cell's own extraction and its list of inserted elements into `out_dir`, from
/// sign-off's extraction and the drawing, which must be the GDS under sign-off. With
/// `at_budget` every feed is written at its budget at the high values instead.
pub fn extract(design_path: &Path, devices_path: &Path, gds_path: &Path, extracted: &Path, out_dir: &Path, at_budget: bool) -> Result<()> {
    let (cell, drawn, devices, signed) = signed_drawing(design_path, devices_path, gds_path)?;
    let magic = crate::spice::Subckt::read(extracted, &cell.name)?;
    // Make the output folder before the raster of the feeds, which takes minutes, so that a
    // file in the way fails at once.
    create_folder(out_dir)?;
    let sets: &[resistance::Values] = if at_budget { &[resistance::Values::Typical, resistance::Values::High] } else { &[resistance::Values::Typical] };
    let report = tripler::wires::report_at(&cell, &drawn, &devices, sets)?;
    let source = extracted.display().to_string();
    let fingerprint = tripler::extraction::fingerprint(&signed);
    let drawing = gds_path.display().to_string();
    let (mut own, mut feeds) = tripler::extraction::extract(&magic, &cell, &report, &source, (&drawing, &fingerprint))?;
    let mut what = "the drawn feeds at the kit's typical values".to_string();
    if at_budget {
        let mut budgets = std::collections::BTreeMap::new();
        for (feed, row) in FEED_BUDGETS {
            let (_, max) = corners::row_bounds(Path::new(SIGNOFF_CONFIG), row)?;
            budgets.insert(feed.to_string(), max.with_context(|| format!("row {row} has no maximum"))?);
        }
        (own, feeds) = tripler::extraction::at_budget(&own, &feeds, &budgets)?;
        what = format!(
            "every feed at its budget ({}) at the kit's high values, the others at the high values",
            budgets.iter().map(|(f, b)| format!("{f} {b} Ohm")).collect::<Vec<_>>().join(", ")
        );
    }
    let generator = format!("`hone-harmonic extract` from {} and {}, {what}", extracted.display(), gds_path.display());
    let netlist = out_dir.join(format!("{}.spice", cell.name));
    let list = out_dir.join(format!("{}.toml", cell.name));
    write(&netlist, &format!("* {} with its RF feeds, written by {generator}
{}", cell.name, own.text()))?;
    write(&list, &feeds.text(&generator)?)?;
    for feed in tripler::RF_FEEDS.iter().map(|(name, _)| name) {
        let (ohm, henry) = feeds.lumped(feed)?;
        println!("{feed:<10} {ohm:>10.4} Ohm {:>8.2} pH", henry * 1e12);
    }
    println!("wrote {} and {}", netlist.display(), list.display());
    Ok(())
}

/// The wires bench as sign-off runs it: the kit's values checked, the drawing checked against
/// the GDS under sign-off, and `name = value` figures.
pub fn bench_wires(design_path: &Path, devices_path: &Path, gds_path: &Path) -> Result<()> {
    for (file, check) in [
        (resistance::kit_file(), resistance::check_against_kit as fn(&str) -> Result<()>),
        (layout::inductance::kit_file(), layout::inductance::check_against_kit),
    ] {
        let text = std::fs::read_to_string(&file).with_context(|| format!("cannot read the kit file {}", file.display()))?;
        check(&text).with_context(|| format!("against {}", file.display()))?;
    }
    let (cell, drawn, devices, _) = signed_drawing(design_path, devices_path, gds_path)?;
    // the circuit that sign-off extracted must hold the core on the feeds' nets
    let netlist = PathBuf::from(std::env::var("SIGNOFF_NETLIST").context("SIGNOFF_NETLIST is not set; sign-off runs this bench")?);
    let core = probes::read_core(&netlist)?;
    let drawn_emitters: u32 = match cell.device("Q3").map(|d| (&d.kind, d.units)) {
        Some((Kind::Npn13g2 { nx }, units)) => nx * units,
        _ => 0,
    };
    let on = |nodes: &[String], net: &str| nodes.iter().any(|n| n.eq_ignore_ascii_case(net));
    if !on(&core.base_nodes, "B3") || !on(&core.collector_nodes, "C3") || core.emitters() != drawn_emitters {
        anyhow::bail!(
            "{} holds a core of {} emitters on base {} and collector {}, where the drawing has {drawn_emitters} on B3 and C3",
            netlist.display(),
            core.emitters(),
            core.base_nodes.join(" "),
            core.collector_nodes.join(" ")
        );
    }
    let report = tripler::wires::report(&cell, &drawn, &devices)?;
    print!("{}", report.lines()?);
    Ok(())
}

/// The table, the optimum, the window and the plot of the pulse-train harmonics.
pub fn angle(plot_path: &Path) -> Result<()> {
    let optimum = harmonic::optimum();
    let window = harmonic::window(&optimum, harmonic::WINDOW_FRACTION)?;
    harmonic::write_plot(plot_path, &optimum, &window)?;
    let mut out = std::io::stdout().lock();
    harmonic::write_angle_report(&mut out, &optimum, &window)?;
    writeln!(out, "wrote {}", plot_path.display())?;
    Ok(())
}

/// The harmonic bench's post step: `name = value` lines for sign-off, nothing written.
pub fn measure_harmonic(folder: &Path, prediction: &Path, corner: &str, temp_c: f64) -> Result<()> {
    let predictions = pick::Predictions::read(prediction)?;
    print!("{}", bench::report(folder, &predictions, corner, temp_c)?.lines());
    Ok(())
}

/// The harmonic bench at the point that sign-off's environment names
pub fn bench_harmonic(body: &Path, prediction: &Path, feeds: &Path, design: &Path) -> Result<()> {
    let point = bench::Point::from_environment()?;
    let report = bench::run_harmonic(&point, bench::fundamental_from_environment()?, body, prediction, feeds, design)?;
    let settings = crate::sim::ngspice::read_values(&point.folder.join(measure::SETTINGS_FILE))?;
    for name in ["vce_peak_v", "base_dc_v", "core_dc_ma"] {
        println!("{name} = {:.6}", settings.get(name)?);
    }
    print!("{}", report.lines());
    Ok(())
}

/// The op bench at the point that sign-off's environment names
pub fn bench_op(body: &Path, feeds: &Path) -> Result<()> {
    print!("{}", bench::run_op(&bench::Point::from_environment()?, body, feeds)?);
    Ok(())
}

/// The harmonic bench against a quarter of its step at the record's points; fails past a limit.
pub fn convergence(bench: &Path, points: &Path, netlist: &Path, feeds: &Path, prediction: &Path, out_dir: &Path) -> Result<()> {
    use convergence::{BASE_LIMIT_MV, I3_LIMIT_PCT, IMAX_LIMIT_PCT};
    let runs = convergence::record(bench, points, netlist, feeds, prediction, out_dir)?;
    println!("harmonic bench against a quarter of its step at reltol = 1e-5, netlist {}", netlist.display());
    println!(
        "{:<24} {:<10} {:>12} {:>12} {:>12} {:>8}",
        "point", "figure", "bench", "reference", "difference", "limit"
    );
    let mut comparisons = Vec::new();
    let mut failures = Vec::new();
    for run in &runs {
        let (bench, reference) = (&run.bench, &run.reference);
        let comparison = convergence::compare(bench, reference)?;
        let label = run.point.label();
        let rows = [
            ("i3 mA", bench.i3_ma, reference.i3_ma, format!("{:+.3} %", comparison.i3_pct), format!("{I3_LIMIT_PCT} %")),
            ("Imax mA", bench.imax_ma, reference.imax_ma, format!("{:+.3} %", comparison.imax_pct), format!("{IMAX_LIMIT_PCT} %")),
            ("base V", bench.base_dc_v, reference.base_dc_v, format!("{:+.3} mV", comparison.base_mv), format!("{BASE_LIMIT_MV} mV")),
        ];
        for (figure, bench_value, reference_value, difference, limit) in rows {
            println!("{label:<24} {figure:<10} {bench_value:>12.5} {reference_value:>12.5} {difference:>12} {limit:>8}");
        }
        println!("{label:<24} {:<10} {:>11.1}s {:>11.1}s", "wall time", run.bench_seconds, run.reference_seconds);
        failures.extend(comparison.failures().into_iter().map(|f| format!("{label}: {f}")));
        comparisons.push(comparison);
    }
    let worst = convergence::worst(&comparisons)?;
    println!(
        "worst: i3 {:+.3} %, Imax {:+.3} %, base DC {:+.3} mV over {} points; runs in {}",
        worst.i3_pct,
        worst.imax_pct,
        worst.base_mv,
        runs.len(),
        out_dir.display()
    );
    anyhow::ensure!(failures.is_empty(), "the bench is not converged: {}", failures.join("; "));
    Ok(())
}

/// One frequency of drive.json
#[derive(Serialize)]
struct DriveRow {
    fin_hz: f64,
    open_circuit_v: f64,
    base_amplitude_v: f64,
    input_ohm: [f64; 2],
}

#[derive(Serialize)]
struct DriveReport {
    netlist: String,
    run: String,
    drive: Vec<DriveRow>,
}

/// The drive at the band edges and centre, from an AC run of a netlist of the cell.
pub fn drive(design_path: &Path, netlist: &Path, out_dir: &Path) -> Result<()> {
    let design = Design::load(design_path)?;
    let run_dir = out_dir.join("drive_run");
    let corner = corners::find(Path::new(corners::LIMITS), &design.targets.corner)?;
    let frequencies = design.targets.band_points_hz();
    let found = drive::measure(netlist, &run_dir, &corner, 25.0, design.targets.input_power_dbm, &frequencies)?;
    let report = DriveReport {
        netlist: netlist.display().to_string(),
        run: run_dir.display().to_string(),
        drive: found
            .iter()
            .map(|d| DriveRow {
                fin_hz: d.frequency_hz,
                open_circuit_v: d.open_circuit_v,
                base_amplitude_v: d.base_amplitude_v(),
                input_ohm: [d.input_impedance.re, d.input_impedance.im],
            })
            .collect(),
    };
    let path = out_dir.join("drive.json");
    write_json(&path, &report)?;
    println!(
        "drive from {} dBm, {:.4} V open circuit, on {}, ac run in {}",
        design.targets.input_power_dbm,
        found[0].open_circuit_v,
        netlist.display(),
        run_dir.display()
    );
    println!("{:>8} {:>22} {:>12}", "fin GHz", "RFIN impedance ohm", "base amp V");
    for d in &found {
        println!(
            "{:>8.2} {:>10.2} {:>+10.2}j {:>12.4}",
            d.frequency_hz / 1e9,
            d.input_impedance.re,
            d.input_impedance.im,
            d.base_amplitude_v()
        );
    }
    println!("wrote {}", path.display());
    Ok(())
}

/// Checks a new drawn R4 on the schematic and writes where it lands at every corner and
/// temperature, from the mirror's own quiescent point at that R4.
fn check_and_land(report: &mut String, design: &Design, studies: &[pick::Study], r4: f64, frequencies: &[f64], dir: &Path) -> Result<()> {
    let checked = sizing::check_base_feed(design, r4, dir)?;
    if checked.broken.is_empty() {
        writeln!(report, "it keeps iq, vce_quiescent and helper_loop_margin on the schematic (runs in {})", dir.display())?;
    } else {
        writeln!(report, "refused: {}", checked.broken.join("; "))?;
    }
    writeln!(
        report,
        "VBq, Vnb and iq at {:.1} kOhm drawn, and the drawn cell's iq, come from the schematic (runs in {}/quiescent_RUN); the grids come from the picker's netlist",
        r4 / 1e3,
        dir.display()
    )?;
    writeln!(report, "R4 at each corner is the drawn value times the column rppd x, the drawn R4 alone at the corner over typ and 27 C (runs in RUN/resistor)")?;
    writeln!(
        report,
        "the mirror starves where the core current falls more than {:.0} % below the drawn cell's at the same corner and temperature",
        100.0 * sizing::STARVING_FRACTION
    )?;
    write!(report, "{:<20} {:>7} {:>7} {:>7} {:>8} {:>8}", "run", "rppd x", "VBq V", "Vnb V", "iq mA", "drawn mA")?;
    for fin in frequencies {
        write!(report, " {:>9} {:>6}", format!("lands {}", fin / 1e9), "opt")?;
    }
    writeln!(report, " {:>8}", "mirror")?;
    for study in studies {
        let operating = checked
            .points
            .iter()
            .find(|p| p.corner == study.corner && p.temp_c == study.temp_c)
            .with_context(|| format!("the check of R4 holds no {} at {} C", study.corner, study.temp_c))?;
        write!(
            report,
            "{:<20} {:>7.4} {:>7.4} {:>7.4} {:>8.3} {:>8.3}",
            format!("{}_{}", study.corner, study.temp_c),
            study.resistor.factor(),
            operating.sized.vb3_v,
            operating.sized.vnb_v,
            1e3 * operating.sized.iq_a,
            1e3 * operating.drawn.iq_a
        )?;
        for fin in frequencies {
            match study.landing_with(*fin, operating) {
                Ok(point) => write!(report, " {:>9.4} {:>6.1}", point.base_v, point.opt_pct())?,
                Err(_) => write!(report, " {:>9} {:>6}", "off grid", "-")?,
            }
        }
        writeln!(report, " {:>8}", if operating.starves() { "starves" } else { "holds" })?;
    }
    Ok(())
}

/// The project's row on the largest Vce under drive
const VCE_ROW: &str = "vce_driven";

/// Where the prediction file goes in the output folder of `pick`
pub const PREDICTION_FILE: &str = "prediction.toml";
/// Where `pick` copies the tables that it prints
pub const PICK_REPORT_FILE: &str = "pick.txt";
/// The prediction file that `make` writes and the harmonic bench reads
pub const PREDICTION: &str = "build/predict/prediction.toml";

/// The corners, temperatures and frequencies that `pick` studies; each left out means all
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Subset {
    pub corner: Option<String>,
    pub temp_c: Option<f64>,
    pub fin_hz: Option<f64>,
}

impl Subset {
    fn is_whole(&self) -> bool {
        *self == Subset::default()
    }
}

/// The picked base bias under drive at every corner and temperature, where today's R4 feed
/// lands against it, and the prediction of the harmonic bench, from ngspice runs of a netlist
/// of the cell. A subset studies only its corner, temperature or frequency, and leaves out
/// what needs every corner: the held-base check and the R4 for the band.
pub fn pick(design_path: &Path, netlist: &Path, feeds: &Path, out_dir: &Path, subset: &Subset) -> Result<()> {
    let design = Design::load(design_path)?;
    let limits = Path::new(corners::LIMITS);
    let mut corners = corners::read(limits)?;
    let (mut temps, fins) = corners::row_points(limits, pick::PREDICTION_ROW)?;
    anyhow::ensure!(!fins.is_empty(), "row {} names no input frequencies", pick::PREDICTION_ROW);
    let ranges = pick::Ranges::of(&temps, &fins)?;
    let band = design.targets.band_points_hz();
    let (low, centre, high) = (band[0], band[1], band[2]);
    let mut frequencies = band.clone();
    for fin in &fins {
        if !frequencies.iter().any(|f| same_frequency(*f, *fin)) {
            frequencies.push(*fin);
        }
    }
    if let Some(name) = &subset.corner {
        corners.retain(|c| &c.name == name);
        anyhow::ensure!(!corners.is_empty(), "no corner {name} in {}", limits.display());
    }
    if let Some(temp) = subset.temp_c {
        ranges.check(temp, centre)?;
        temps = vec![temp];
    }
    if let Some(fin) = subset.fin_hz {
        ranges.check(temps[0], fin)?;
        frequencies = vec![fin];
    }
    let has_band = band.iter().all(|b| frequencies.iter().any(|f| same_frequency(*f, *b)));
    let cell = pick::Cell::with_inductance(&design, netlist, feeds, out_dir)?;
    let jobs: Vec<(corners::Corner, f64)> =
        corners.iter().flat_map(|c| temps.iter().map(move |t| (c.clone(), *t))).collect();
    let done = std::sync::atomic::AtomicUsize::new(0);
    let studies = workers::map(
        &jobs,
        |(corner, temp)| format!("{} at {temp} C", corner.name),
        |(corner, temp)| {
            let start = std::time::Instant::now();
            let study = cell.study(&out_dir.join(format!("{}_{temp}", corner.name)), corner, *temp, &frequencies)?;
            let count = done.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
            eprintln!("pick: {} at {temp} C in {:.0} s, {count} of {}", corner.name, start.elapsed().as_secs_f64(), jobs.len());
            Ok(study)
        },
    )?;

    let mut report = String::new();
    let optimum = harmonic::optimum();
    let units: Vec<String> = cell.core.units.iter().map(|u| format!("{} (Nx={} m={})", u.name, u.nx, u.m)).collect();
    writeln!(report, "netlist {}, core {}, cascode {}", cell.netlist.display(), units.join(", "), cell.core.cascode.name)?;
    writeln!(report, "each row's figures come from the runs in {}/RUN: op, resistor, sweep, drive and grid_GHZ", out_dir.display())?;
    if has_band {
        band_tables(&mut report, &studies, optimum.angle_deg, (low, centre, high))?;
    }
    if subset.is_whole() {
        held_checks(&mut report, &studies, netlist, feeds, out_dir, (low, high))?;
        band_sizing(&mut report, &design, &studies, out_dir, (low, centre, high))?;
    } else {
        writeln!(report)?;
        writeln!(report, "a subset: the held-base check and the R4 for the band need every corner and are left out")?;
    }

    writeln!(report)?;
    writeln!(report, "prediction of the harmonic bench where today's R4 feed lands, beside equation 2 at the predicted Imax and angle")?;
    writeln!(
        report,
        "{:<20} {:>6} {:>8} {:>8} {:>8} {:>8} {:>7} {:>8} {:>8} {:>8}",
        "run", "GHz", "amp V", "VB V", "core mA", "Imax mA", "angle", "i3 mA", "eq.2 mA", "opt %"
    )?;
    let mut predicted = Vec::new();
    for study in &studies {
        for fin in &frequencies {
            let p = study.predicted(*fin).with_context(|| format!("{} at {} C", study.corner, study.temp_c))?;
            writeln!(
                report,
                "{:<20} {:>6.2} {:>8.4} {:>8.4} {:>8.3} {:>8.3} {:>7.2} {:>8.4} {:>8.4} {:>8.2}",
                format!("{}_{}", p.corner, p.temp),
                p.fin / 1e9,
                p.base_amplitude_v,
                p.base_dc_v,
                p.core_dc_ma,
                p.imax_ma,
                p.angle_deg,
                p.i3_ma,
                p.equation_i3_ma,
                p.i3_opt_pct
            )?;
            predicted.push(p);
        }
    }
    let predictions = pick::Predictions { netlist: cell.netlist.display().to_string(), fingerprint: cell.fingerprint.clone(), point: predicted };
    let path = out_dir.join(PREDICTION_FILE);
    let header = format!("# written by `hone-harmonic pick` from {}; runs in {}\n", cell.netlist.display(), out_dir.display());
    write(&path, &(header + &toml::to_string(&predictions)?))?;
    let copy = out_dir.join(PICK_REPORT_FILE);
    write(&copy, &report)?;
    print!("{report}");
    println!("wrote {} and {}", path.display(), copy.display());
    Ok(())
}

/// The picked bias against today's R4, and the upper edges, of studies at the band's edges
/// and centre
fn band_tables(report: &mut String, studies: &[pick::Study], optimum_deg: f64, (low, centre, high): (f64, f64, f64)) -> Result<()> {
    writeln!(report)?;
    writeln!(
        report,
        "base under drive for the optimum angle ({:.2} deg) at {} GHz, the {} % window at {} and {} GHz, and where today's R4 lands",
        optimum_deg,
        centre / 1e9,
        pick::WINDOW_PCT,
        low / 1e9,
        high / 1e9
    )?;
    writeln!(
        report,
        "R4 kOhm and R4 window are drawn: R4 at the corner over rppd x, the drawn R4 alone at the corner over typ and 27 C (runs in RUN/resistor); q-dev is (Vnb - VB3) / Ib,q against that run at the corner"
    )?;
    writeln!(
        report,
        "{:<20} {:>7} {:>7} {:>6} {:>7} {:>8} {:>16} {:>16} {:>8} {:>6} {:>6} {:>6} {:>10}",
        "run", "R4 kOhm", "rppd x", "q-dev%", "VBq V", "82 deg V", "window 25 V", "window 28 V", "lands V", "angle", "opt25", "opt28", "R4 window"
    )?;
    for study in studies {
        let landing = study.landing(centre)?;
        let window = |fin: f64| -> Result<String> { Ok(study.window(fin)?.map_or("none".to_string(), |w| w.to_string())) };
        let needed = study.base_feed_for_window(&[low, high])?;
        writeln!(
            report,
            "{:<20} {:>7.1} {:>7.4} {:>+6.2} {:>7.4} {:>8} {:>16} {:>16} {:>8.4} {:>6.1} {:>6.1} {:>6.1} {:>10}",
            format!("{}_{}", study.corner, study.temp_c),
            study.resistor.to_drawn(study.r4_ohm) / 1e3,
            study.resistor.factor(),
            100.0 * (study.r4_ohm / study.resistor.corner_ohm - 1.0),
            study.quiescent.vb3_v,
            study.optimum_base(centre)?.map_or_else(|| study.below_grid(centre), |v| format!("{v:.4}")),
            window(low)?,
            window(high)?,
            landing.base_v,
            landing.angle_deg(),
            study.landing(low)?.opt_pct(),
            study.landing(high)?.opt_pct(),
            needed.map_or("none".to_string(), |r| format!("{:.1}", r / 1e3)),
        )?;
    }

    // upper edges under drive
    let (_, vce_limit) = corners::row_bounds(Path::new(sizing::PROJECT_ROWS), VCE_ROW)?;
    let vce_limit = vce_limit.with_context(|| format!("row {VCE_ROW} has no upper limit"))?;
    writeln!(report)?;
    writeln!(
        report,
        "upper edges under drive: the {} % window's, and where the largest Vce of the core or its cascode reaches {vce_limit} V (row {VCE_ROW}, >V where it stays under up to the grid's top); the target's upper edge is the lower of the two",
        pick::WINDOW_PCT
    )?;
    writeln!(report, "{:<20} {:>9} {:>9} {:>9} {:>9} {:>9} {:>9}", "run", "80% 25", "Vce 25", "target 25", "80% 28", "Vce 28", "target 28")?;
    let shown = |edge: Option<f64>| edge.map_or("none".to_string(), |v| format!("{v:.4}"));
    for study in studies {
        write!(report, "{:<20}", format!("{}_{}", study.corner, study.temp_c))?;
        for fin in [low, high] {
            let window = study.window(fin)?.and_then(|w| w.high_v);
            // a Vce under the limit up to the grid's top
            let vce = study.vce_edge(fin, vce_limit)?.map_or(format!(">{:.3}", study.grid_top(fin)?), |v| format!("{v:.4}"));
            write!(report, " {:>9} {:>9} {:>9}", shown(window), vce, shown(study.target_edge(fin, vce_limit)?))?;
        }
        writeln!(report)?;
    }
    Ok(())
}

/// The upper edges against the harmonic bench with the base held, at the worst points
fn held_checks(report: &mut String, studies: &[pick::Study], netlist: &Path, feeds: &Path, out_dir: &Path, (low, high): (f64, f64)) -> Result<()> {
    let mut edge_jobs = Vec::new();
    for (name, temp) in pick::EDGE_POINTS {
        let study = studies
            .iter()
            .find(|s| s.corner == name && s.temp_c == temp)
            .with_context(|| format!("no study at {name} and {temp} C to hold the base at"))?;
        edge_jobs.extend([(study, low), (study, high)]);
    }
    let held_dir = out_dir.join("held");
    let done = std::sync::atomic::AtomicUsize::new(0);
    let checks = workers::map(
        &edge_jobs,
        |(study, fin)| format!("the held-base check at {} and {} C, {} GHz", study.corner, study.temp_c, fin / 1e9),
        |(study, fin)| {
            let start = std::time::Instant::now();
            let dir = held_dir.join(format!("{}_{}_{}", study.corner, study.temp_c, fin / 1e9));
            let check = pick::check_edge(study, *fin, netlist, feeds, &dir)?;
            let count = done.fetch_add(1, std::sync::atomic::Ordering::SeqCst) + 1;
            eprintln!(
                "pick: held-base check at {} and {} C, {} GHz in {:.0} s, {count} of {}",
                study.corner,
                study.temp_c,
                fin / 1e9,
                start.elapsed().as_secs_f64(),
                edge_jobs.len()
            );
            Ok(check)
        },
    )?;
    writeln!(report)?;
    let mut checked = Vec::new();
    for ((study, fin), check) in edge_jobs.iter().zip(checks) {
        match check {
            Some(check) => checked.push(edge::PointCheck {
                corner: study.corner.clone(),
                temp_c: study.temp_c,
                fin_hz: *fin,
                slope_pct_per_v: study.opt_slope(*fin, check.edge_v)?,
                check,
            }),
            None => writeln!(report, "{} at {} C and {} GHz: no upper edge in the grid to hold", study.corner, study.temp_c, fin / 1e9)?,
        }
    }
    write!(report, "{}", edge::summarize(&checked).lines)?;
    writeln!(report, "held runs in {}/CORNER_TEMP_GHZ/runK", held_dir.display())?;
    Ok(())
}

/// R4 for the optimum angle and for the band at the design's corner and 25 C, and for every
/// corner and temperature at once, each with where it lands
fn band_sizing(report: &mut String, design: &Design, studies: &[pick::Study], out_dir: &Path, (low, centre, high): (f64, f64, f64)) -> Result<()> {
    let sizing = studies
        .iter()
        .find(|s| s.corner == design.targets.corner && s.temp_c == 25.0)
        .with_context(|| format!("no study at {} and 25 C", design.targets.corner))?;
    writeln!(report)?;
    match sizing.optimum_base(centre)? {
        Some(target) => {
            let point = sizing.grid_at(centre, target)?;
            match sizing.base_feed_for(centre, target)? {
                Some(r4) => writeln!(
                    report,
                    "R4 for the optimum angle at {} GHz: {:.1} kOhm drawn (run {})",
                    centre / 1e9,
                    r4 / 1e3,
                    sizing.run.display()
                )?,
                None => writeln!(
                    report,
                    "R4 for the optimum angle at {} GHz: none; at {target:.4} V the core draws {:.3} uA of base current under drive against {:.3} uA quiescent (run {})",
                    centre / 1e9,
                    1e6 * point.base_current,
                    1e6 * sizing.quiescent_base_current,
                    sizing.run.display()
                )?,
            }
        }
        None => writeln!(report, "R4 for the optimum angle at {} GHz: none; the grid holds no such angle (run {})", centre / 1e9, sizing.run.display())?,
    }
    match sizing.base_feed_for_window(&[low, high])? {
        None => writeln!(
            report,
            "R4 for the band: none; at {} and 25 C no R4 keeps {} and {} GHz inside the window (run {})",
            design.targets.corner,
            low / 1e9,
            high / 1e9,
            sizing.run.display()
        )?,
        Some(r4) => {
            writeln!(
                report,
                "R4 for the band: {:.1} kOhm drawn puts {} and {} GHz at or under the window's upper edge at {} and 25 C (run {})",
                r4 / 1e3,
                low / 1e9,
                high / 1e9,
                design.targets.corner,
                sizing.run.display()
            )?;
            check_and_land(report, design, studies, r4, &[low, high], &out_dir.join("sized_band"))?;
        }
    }
    writeln!(report)?;
    match pick::base_feed_for_every(studies, &[low, high])? {
        None => writeln!(report, "R4 for every corner and temperature: none; some window is open at the top or out of R4's reach")?,
        Some(r4) => {
            writeln!(report, "R4 for every corner and temperature: {:.1} kOhm drawn, the largest of the column R4 window", r4 / 1e3)?;
            check_and_land(report, design, studies, r4, &[low, high], &out_dir.join("sized_every"))?;
        }
    }
    Ok(())
}
