//! The sizing and view commands: each computes everything first and writes only on success.

use crate::circuit::Cell;
use crate::design::Design;
use crate::layout::{self, device, Drawn};
use crate::{lef, netlist, tripler};
use anyhow::{Context, Result};
use std::path::Path;

pub const DESIGN: &str = "design/tripler.toml";
pub const DEVICES: &str = "build/pcells/devices.gds";

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent).with_context(|| format!("cannot create {}", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("cannot write {}", path.display()))
}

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

pub fn netlist(design_path: &Path, output: &Path) -> Result<()> {
    let (_, cell) = sized(design_path)?;
    let generator = format!("`hone-harmonic netlist` from {}", design_path.display());
    let text = netlist::subckt(&cell, &generator)?;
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
