//! The tool's subcommands. Each computes everything first, writes only on success and ends
//! with one line naming what it wrote.

use crate::circuit::{Cell, Kind};
use crate::design::Design;
use crate::harmonic;
use crate::layout::{self, device, resistance, Drawn, PcellParameters};
use crate::output::write;
use crate::sim::{bias, convergence, corners, drive, measure};
use crate::{lef, netlist, tripler};
use anyhow::{Context, Result};
use serde::Serialize;
use std::io::Write;
use std::path::Path;

pub const DESIGN: &str = "design/tripler.toml";
pub const DEVICES: &str = "build/pcells/devices.gds";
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

/// Drawn resistance of each RF feed, from the top cell's metal and cuts.
pub fn wires(design_path: &Path, devices_path: &Path) -> Result<()> {
    let (cell, drawn, devices) = drawn(design_path, devices_path)?;
    let mut rows = Vec::new();
    for feed in &tripler::RF_FEEDS {
        let (from, from_electrodes) = resistance::electrodes(&cell, &drawn, &devices, feed.net, feed.from)?;
        let (to, to_electrodes) = resistance::electrodes(&cell, &drawn, &devices, feed.net, feed.to)?;
        let figure = resistance::between(&drawn.shapes, feed.net, &from_electrodes, &to_electrodes)
            .with_context(|| format!("{} from {from} to {to}", feed.net))?;
        rows.push((feed.net, from, to, figure));
    }
    println!(
        "{} wires: raster of the top cell's metal at {} nm and its cuts, {}; metal inside the device cells is left out",
        drawn.name,
        resistance::PITCH_NM,
        resistance::CORNER
    );
    for (net, from, to, figure) in rows {
        println!(
            "{net:<6} {from:<10} {to:<10} {:>8} Ohm {:>8} cells",
            resistance::significant(figure.ohm),
            figure.cells
        );
    }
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
pub fn measure_harmonic(folder: &Path) -> Result<()> {
    let figures = measure::measure_harmonic(folder)?;
    print!("{}", figures.lines());
    Ok(())
}

/// The harmonic bench against a quarter of its step at the record's points; fails past a limit.
pub fn convergence(bench: &Path, points: &Path, netlist: &Path, out_dir: &Path) -> Result<()> {
    use convergence::{BASE_LIMIT_MV, I3_LIMIT_PCT, IMAX_LIMIT_PCT};
    let runs = convergence::record(bench, points, netlist, out_dir)?;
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

/// bias_CORNER_TEMP.json
#[derive(Serialize)]
struct BiasReport {
    corner: String,
    temp_c: f64,
    netlist: String,
    vnb_v: f64,
    vb3_v: f64,
    vce3_v: f64,
    iq_ma: f64,
    unit_rise_k: f64,
    r4_ohm: f64,
    r4_seen_ohm: f64,
    driven: Vec<bias::DrivenPoint>,
}

/// The core's self-bias under drive at one corner and temperature, from the quiescent point,
/// the drive and a DC sweep of one unit of a netlist of the cell.
pub fn bias(design_path: &Path, netlist: &Path, corner_name: &str, temp_c: f64, out_dir: &Path) -> Result<()> {
    let (design, cell) = sized(design_path)?;
    let corner = corners::find(Path::new(corners::LIMITS), corner_name)?;
    let run_dir = out_dir.join(format!("bias_{corner_name}_{temp_c}"));
    anyhow::ensure!(netlist.exists(), "no netlist at {}", netlist.display());
    let netlist = netlist.canonicalize()?;

    let quiescent = bias::measure_quiescent(&run_dir.join("op"), &netlist, &corner, temp_c)?;
    let units = design.core.units;
    let nx = design.core.unit_nx;
    let rise = quiescent.unit_rise_k(units, nx);
    let curve = bias::measure_curve(&run_dir.join("sweep"), &corner, temp_c, quiescent.vce3_v, nx, rise)?;
    let r4 = cell.device("R4").and_then(|d| d.kind.resistance_ohm()).context("the cell has no R4")?;
    let r4_seen = quiescent.base_feed_ohm(&curve, units)?;
    let frequencies = design.targets.band_points_hz();
    let drives = drive::measure(&netlist, &run_dir.join("drive"), &corner, temp_c, design.targets.input_power_dbm, &frequencies)?;
    let driven = drives
        .iter()
        .map(|d| bias::driven_point(&curve, quiescent.vnb_v, r4, units, d))
        .collect::<Result<Vec<_>>>()?;

    println!("self-bias at {corner_name}, {temp_c} C, from {} (runs in {})", netlist.display(), run_dir.display());
    println!(
        "quiescent: Vnb {:.4} V, VB3 {:.4} V, Vce3 {:.4} V, core {:.4} mA, unit rise {rise:.2} K",
        quiescent.vnb_v,
        quiescent.vb3_v,
        quiescent.vce3_v,
        quiescent.iq_a * 1e3
    );
    println!("R4 {:.1} kOhm typical, {:.1} kOhm as the quiescent drop and the sweep's Ib give it", r4 / 1e3, r4_seen / 1e3);
    println!(
        "{:>8} {:>10} {:>12} {:>14} {:>8} {:>11}",
        "fin GHz", "base amp V", "driven VB V", "driven core mA", "i3 mA", "i3_opt_pct"
    );
    for point in &driven {
        println!(
            "{:>8.2} {:>10.4} {:>12.4} {:>14.4} {:>8.4} {:>11.2}",
            point.fin_hz / 1e9,
            point.base_amplitude_v,
            point.base_dc_v,
            point.core_dc_ma,
            point.i3_ma,
            point.i3_opt_pct
        );
    }
    let report = BiasReport {
        corner: corner_name.to_string(),
        temp_c,
        netlist: netlist.display().to_string(),
        vnb_v: quiescent.vnb_v,
        vb3_v: quiescent.vb3_v,
        vce3_v: quiescent.vce3_v,
        iq_ma: quiescent.iq_a * 1e3,
        unit_rise_k: rise,
        r4_ohm: r4,
        r4_seen_ohm: r4_seen,
        driven,
    };
    let path = out_dir.join(format!("bias_{corner_name}_{temp_c}.json"));
    write_json(&path, &report)?;
    println!("wrote {}", path.display());
    Ok(())
}
