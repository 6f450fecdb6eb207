//! The hh_tripler floorplan on the device cells' outlines.
//!
//! The RF core runs up one short vertical axis at the left edge: RFIN enters at the bottom on
//! CIN's bottom plate, the core row of Q3 units sits above CIN, Q4 above the row's centre and
//! RFOUT leaves at the top. The bias devices form a field to the right, under CB4 and CDEC.

use super::feeds;
use crate::circuit::Cell;
use crate::layout::device::DeviceCell;
use crate::layout::{variant, Floorplan, Side};
use anyhow::{Context, Result};
use std::collections::BTreeMap;

/// Space between device outlines.
pub const GAP: i64 = 2_000;

/// Lower left corners and port positions for every drawn unit, and the RF straps.
///
/// The row holds the Q3 units in two halves about Q1, the mirror reference, with Q1c at its
/// right end, so that Q1 shares the units' surroundings and the base feeds stay symmetric.
pub fn floorplan(cell: &Cell, devices: &BTreeMap<String, DeviceCell>) -> Result<Floorplan> {
    let device_cell = |name: &str| -> Result<&DeviceCell> {
        let device = cell.device(name).with_context(|| format!("the cell has no device {name}"))?;
        let key = variant(&device.kind);
        devices.get(&key).with_context(|| format!("the device GDS has no cell {key}"))
    };
    let size = |name: &str| -> Result<(i64, i64)> {
        let bbox = device_cell(name)?.bbox;
        Ok((bbox.width(), bbox.height()))
    };
    let mut origins: BTreeMap<String, (i64, i64)> = BTreeMap::new();

    // core row, each unit's origin on the row's axis
    let units: Vec<String> = cell.device("Q3").context("the cell has no core Q3")?.unit_names();
    let unit = device_cell("Q3")?.bbox;
    let pitch = unit.width() + GAP;
    let half = units.len() as i64 / 2;
    let row_y = -unit.y0;
    let mut column = -half;
    for (index, name) in units.iter().enumerate() {
        if index as i64 == half {
            origins.insert("Q1".to_string(), (0, row_y));
            column += 1;
        }
        origins.insert(name.clone(), (column * pitch, row_y));
        column += 1;
    }
    origins.insert("Q1C".to_string(), (column * pitch, row_y));
    let row_top = unit.height();
    let row_right = column * pitch + unit.x1;
    let row_left = -half * pitch + unit.x0;

    // Q4 above the row with its emitter on the axis
    let q4 = device_cell("Q4")?;
    let q4_emitter = crate::layout::lifted(q4, "E")?.rect;
    let cascodes = cell.device("Q4").context("the cell has no cascode Q4")?.unit_names();
    let q4_y = row_top + GAP - q4.bbox.y0;
    origins.insert(cascodes[0].clone(), (-q4_emitter.centre().0, q4_y));

    // CIN below the row with its top plate on the axis
    let cin = device_cell("CIN")?;
    let cin_plate = crate::layout::lifted(cin, "PLUS")?.rect;
    let cin_y = -GAP - cin.bbox.y1;
    origins.insert("CIN".to_string(), (-cin_plate.centre().0, cin_y));
    let cin_bottom = cin_y + cin.bbox.y0;

    // substrate ties at the row's ends
    let (tie_w, _) = size("T1")?;
    let tie = device_cell("T1")?.bbox;
    origins.insert("T1".to_string(), (row_left - GAP - tie_w - tie.x0, -tie.y0));
    let tie_right = row_right + GAP;
    origins.insert("T2".to_string(), (tie_right - tie.x0, -tie.y0));

    // bias field right of the core, from CIN's bottom up
    let field_y = cin_bottom;
    let mut x = tie_right + tie_w + GAP;
    let field_x = x;
    for name in ["R4", "R3", "RREF", "RVB", "RVS", "T3", "Q2", "QD1", "QD2", "T4"] {
        let bbox = device_cell(name)?.bbox;
        origins.insert(name.to_string(), (x - bbox.x0, field_y - bbox.y0));
        x += bbox.width() + GAP;
    }
    let field_right = x - GAP;

    // MIM capacitors over the field, CB4 by the cascode and CDEC by the supply pin
    let (cb4_w, _) = size("CB4")?;
    let (cdec_w, _) = size("CDEC")?;
    let cdec_x = field_right - cdec_w;
    let cb4_x = (cdec_x - 4 * GAP - cb4_w).max(field_x - 2 * GAP);
    for (name, x) in [("CB4", cb4_x), ("CDEC", cdec_x)] {
        let bbox = device_cell(name)?.bbox;
        origins.insert(name.to_string(), (x - bbox.x0, field_y - bbox.y0));
    }

    // lower left corners from the origins
    let mut corners = BTreeMap::new();
    for (name, (x, y)) in &origins {
        let device_name = cell
            .devices
            .iter()
            .find(|d| d.unit_names().contains(name))
            .with_context(|| format!("the floorplan places {name}, which is no unit of the cell"))?
            .name
            .clone();
        let bbox = device_cell(&device_name)?.bbox;
        corners.insert(name.clone(), (x + bbox.x0, y + bbox.y0));
    }

    let straps = feeds::draw(cell, devices, &origins)?;

    let mut ports = BTreeMap::new();
    ports.insert("VCC".to_string(), (Side::Top, cdec_x + cdec_w / 2));
    let names = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    let net_order = names(&["VSS", "C1", "B1", "VB4", "HELPER", "VCC", "B3", "NB"]);
    let wide_nets = names(&["VSS", "VCC"]);
    Ok(Floorplan { corners, ports, net_order, wide_nets, straps })
}
