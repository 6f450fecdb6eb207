//! The sizing and view commands: each computes everything first and writes only on success.

use crate::circuit::Cell;
use crate::design::Design;
use crate::layout::{self, device, resistance, Drawn};
use crate::output::write;
use crate::{lef, netlist, tripler};
use anyhow::{Context, Result};
use std::path::Path;

pub const DESIGN: &str = "design/tripler.toml";
pub const DEVICES: &str = "build/pcells/devices.gds";

fn sized(design_path: &Path) -> Result<(Design, Cell)> {
    let design = Design::load(design_path)?;
    let cell = tripler::build(&design);
    cell.check()?;
    Ok((design, cell))
}

/// Sizes the cell and writes its summary and the device request for devices.py.
pub fn size(design_path: &Path, out_dir: &Path) -> Result<()> {
    let (design, cell) = sized(design_path)?;
    let devices: Vec<serde_json::Value> = cell
        .devices
        .iter()
        .map(|d| {
            serde_json::json!({
                "name": d.name,
                "pcell": d.kind.pcell(),
                "cell": layout::variant(&d.kind),
                "params": layout::pcell_parameters(&d.kind),
                "nets": d.nets,
                "ohm": d.kind.resistance_ohm(),
                "pf": d.kind.capacitance_pf(),
            })
        })
        .collect();
    let summary = serde_json::json!({
        "cell": cell.name,
        "design": design_path.display().to_string(),
        "mirror_ratio": design.mirror_ratio(),
        "devices": devices,
    });
    let request = layout::device_request(&cell);
    let summary_text = serde_json::to_string_pretty(&summary)? + "\n";
    let request_text = serde_json::to_string_pretty(&request)? + "\n";
    write(&out_dir.join("tripler.json"), &summary_text)?;
    write(&out_dir.join("devices.json"), &request_text)?;
    for device in &cell.devices {
        if let Some(ohm) = device.kind.resistance_ohm() {
            println!("{:<5} rppd {:>10.1} ohm  {}", device.name, ohm, layout::variant(&device.kind));
        }
        if let Some(pf) = device.kind.capacitance_pf() {
            println!("{:<5} cmim {:>10.3} pF   {}", device.name, pf, layout::variant(&device.kind));
        }
    }
    println!("m = {}, {} devices, written to {}", design.mirror_ratio(), cell.devices.len(), out_dir.display());
    Ok(())
}

pub fn netlist(design_path: &Path, output: &Path, form: netlist::Form) -> Result<()> {
    let (_, cell) = sized(design_path)?;
    let option = if form == netlist::Form::Lvs { " --form lvs" } else { "" };
    let generator = format!("`hone-harmonic netlist{option}` from {}", design_path.display());
    let text = netlist::subckt(&cell, &generator, form)?;
    write(output, &text)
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
        "{} is {:.3} um by {:.3} um, written to {}",
        drawn.name,
        drawn.outline.width() as f64 / 1000.0,
        drawn.outline.height() as f64 / 1000.0,
        output.display()
    );
    Ok(())
}

pub fn lef(design_path: &Path, devices_path: &Path, output: &Path) -> Result<()> {
    let (cell, drawn, devices) = drawn(design_path, devices_path)?;
    let text = lef::text(&cell, &drawn, &devices)?;
    write(output, &text)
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

/// The drive at the band edges and centre, from an AC run of a netlist of the cell.
pub fn drive(design_path: &Path, netlist: &Path, out_dir: &Path) -> Result<()> {
    let design = Design::load(design_path)?;
    let [low, high] = design.targets.band_ghz;
    let frequencies: Vec<f64> = [low, 0.5 * (low + high), high].iter().map(|g| g * 1e9).collect();
    let run_dir = out_dir.join("drive_run");
    let corner = crate::corners::find(Path::new(crate::corners::LIMITS), &design.targets.corner)?;
    let found = crate::drive::measure(netlist, &run_dir, &corner, 25.0, design.targets.input_power_dbm, &frequencies)?;
    let rows: Vec<serde_json::Value> = found
        .iter()
        .map(|d| {
            serde_json::json!({
                "fin_hz": d.frequency_hz,
                "open_circuit_v": d.open_circuit_v,
                "base_amplitude_v": d.base_amplitude_v(),
                "input_ohm": [d.input_impedance.re, d.input_impedance.im],
            })
        })
        .collect();
    let summary = serde_json::json!({ "netlist": netlist.display().to_string(), "run": run_dir.display().to_string(), "drive": rows });
    write(&out_dir.join("drive.json"), &(serde_json::to_string_pretty(&summary)? + "\n"))?;
    println!("drive from {} dBm, {:.4} V open circuit, ac run in {}", design.targets.input_power_dbm, found[0].open_circuit_v, run_dir.display());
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
    Ok(())
}

/// The core's self-bias under drive at one corner and temperature, from the quiescent point,
/// the drive and a DC sweep of one unit of a netlist of the cell.
pub fn bias(design_path: &Path, netlist: &Path, corner_name: &str, temp_c: f64, out_dir: &Path) -> Result<()> {
    use crate::{bias, drive, ngspice};
    let (design, cell) = sized(design_path)?;
    let corner = crate::corners::find(Path::new(crate::corners::LIMITS), corner_name)?;
    let run_dir = out_dir.join(format!("bias_{corner_name}_{temp_c}"));
    anyhow::ensure!(netlist.exists(), "no netlist at {}", netlist.display());
    let netlist = netlist.canonicalize()?;

    // quiescent point of the cell
    let mut deck = String::from("hh_tripler quiescent point for the self-bias\n");
    deck.push_str(&drive::cell_setup(&netlist, &corner, temp_c));
    deck.push_str("Rport RFIN 0 50\nVtank VCC RFOUT 0\n.control\nset num_threads = 1\nop\n");
    deck.push_str("let vnb = v(xdut.nb)\nlet vb3 = v(xdut.b3)\nlet vce3 = v(xdut.c3)\nlet iq = -@q.xdut.xq4.qnpn13g2[ie]\n");
    deck.push_str("print vnb vb3 vce3 iq > op.txt\n.endc\n.end\n");
    ngspice::run_deck(&run_dir.join("op"), &deck)?;
    let op = ngspice::read_values(&run_dir.join("op/op.txt"))?;
    let (vnb, vb3, vce3, iq) = (op.get("vnb")?, op.get("vb3")?, op.get("vce3")?, op.get("iq")?);

    // one unit held at its quiescent temperature rise
    let units = design.core.units;
    let nx = design.core.unit_nx;
    let rth = 3.26e3 * (4.0 / nx as f64).powf(0.9);
    let rise = rth * vce3 * iq / units as f64;
    let curve = bias::measure_curve(&run_dir.join("sweep"), &corner, temp_c, vce3, nx, rise)?;

    let r4 = cell.device("R4").and_then(|d| d.kind.resistance_ohm()).context("the cell has no R4")?;
    let r4_seen = (vnb - vb3) / (units as f64 * curve.base_current(vb3)?);
    let [low, high] = design.targets.band_ghz;
    let frequencies: Vec<f64> = [low, 0.5 * (low + high), high].iter().map(|g| g * 1e9).collect();
    let drives = drive::measure(&netlist, &run_dir.join("drive"), &corner, temp_c, design.targets.input_power_dbm, &frequencies)?;

    println!("self-bias at {corner_name}, {temp_c} C, from {} (runs in {})", netlist.display(), run_dir.display());
    println!("quiescent: Vnb {vnb:.4} V, VB3 {vb3:.4} V, Vce3 {vce3:.4} V, core {:.4} mA, unit rise {rise:.2} K", iq * 1e3);
    println!("R4 {:.1} kOhm typical, {:.1} kOhm as the quiescent drop and the sweep's Ib give it", r4 / 1e3, r4_seen / 1e3);
    println!(
        "{:>8} {:>10} {:>12} {:>14} {:>8} {:>11}",
        "fin GHz", "base amp V", "driven VB V", "driven core mA", "i3 mA", "i3_opt_pct"
    );
    let mut rows = Vec::new();
    for d in &drives {
        let amplitude = d.base_amplitude_v();
        let vb = bias::self_bias(&curve, vnb, r4, units, amplitude)?;
        let predicted = bias::predict(&curve, vb, amplitude, units, d.frequency_hz)?;
        let opt_pct = 100.0 * predicted.i3 / (crate::measure::specified_optimum_ratio() * predicted.peak);
        println!(
            "{:>8.2} {:>10.4} {:>12.4} {:>14.4} {:>8.4} {:>11.2}",
            d.frequency_hz / 1e9,
            amplitude,
            vb,
            predicted.mean * 1e3,
            predicted.i3 * 1e3,
            opt_pct
        );
        rows.push(serde_json::json!({
            "fin_hz": d.frequency_hz, "base_amplitude_v": amplitude, "base_dc_v": vb,
            "core_dc_ma": predicted.mean * 1e3, "i3_ma": predicted.i3 * 1e3, "i3_opt_pct": opt_pct,
        }));
    }
    let summary = serde_json::json!({
        "corner": corner_name, "temp_c": temp_c, "netlist": netlist.display().to_string(),
        "vnb_v": vnb, "vb3_v": vb3, "vce3_v": vce3, "iq_ma": iq * 1e3, "unit_rise_k": rise,
        "r4_ohm": r4, "r4_seen_ohm": r4_seen, "driven": rows,
    });
    write(&out_dir.join(format!("bias_{corner_name}_{temp_c}.json")), &(serde_json::to_string_pretty(&summary)? + "\n"))
}
