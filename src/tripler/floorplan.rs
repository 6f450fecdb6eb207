//! The hh_tripler floorplan on the device cells' outlines.

use crate::circuit::Cell;
use crate::layout::device::DeviceCell;
use crate::layout::{variant, Floorplan, Side};
use anyhow::{Context, Result};
use std::collections::BTreeMap;

/// Lower left corners and port positions for every drawn unit.
///
/// The RF core runs along the bottom edge from RFIN on the left, through CIN and the Q3
/// array, to Q4 and RFOUT on the right. Q1 and Q1c sit in the middle column of the array,
/// a unit among the units. The resistors and bias devices form the field above, and the
/// two large MIM capacitors lie over that field on Metal5 and TopMetal1.
pub fn floorplan(cell: &Cell, devices: &BTreeMap<String, DeviceCell>) -> Result<Floorplan> {
    const GAP: i64 = 2_000;
    let size = |name: &str| -> Result<(i64, i64)> {
        let device = cell.device(name).with_context(|| format!("the cell has no device {name}"))?;
        let key = variant(&device.kind);
        let bbox = devices.get(&key).with_context(|| format!("the device GDS has no cell {key}"))?.bbox;
        Ok((bbox.width(), bbox.height()))
    };
    let mut corners = BTreeMap::new();

    // RF axis
    let (cin_w, cin_h) = size("CIN")?;
    corners.insert("CIN".to_string(), (0, 0));
    let (tie_w, _) = size("T1")?;
    let x = cin_w + GAP;
    corners.insert("T1".to_string(), (x, 0));
    let array_x = x + tie_w + GAP;
    let (unit_w, unit_h) = size("Q1")?;
    let units: Vec<String> = cell.device("Q3").context("the cell has no core Q3")?.unit_names();
    let columns = [
        [units.first().cloned(), Some("Q1".to_string()), units.get(1).cloned()],
        [units.get(2).cloned(), Some("Q1C".to_string()), units.get(3).cloned()],
    ];
    for (row, names) in columns.iter().enumerate() {
        for (column, name) in names.iter().enumerate() {
            if let Some(name) = name {
                corners.insert(
                    name.clone(),
                    (array_x + column as i64 * (unit_w + GAP), row as i64 * (unit_h + GAP)),
                );
            }
        }
    }
    let array_right = array_x + 3 * unit_w + 2 * GAP;
    corners.insert("T2".to_string(), (array_right + GAP, 0));
    let q4_x = array_right + GAP + tie_w + GAP;
    let (q4_w, _) = size("Q4")?;
    let cascodes = cell.device("Q4").context("the cell has no cascode Q4")?.unit_names();
    for (index, name) in cascodes.iter().enumerate() {
        corners.insert(name.clone(), (q4_x + index as i64 * (q4_w + GAP), 0));
    }
    let q4_w = cascodes.len() as i64 * (q4_w + GAP) - GAP;

    // bias field above the array
    let field_y = (2 * unit_h + GAP).max(cin_h) + GAP;
    let mut x = array_x;
    for name in ["R4", "R3", "RREF", "RVB", "RVS"] {
        let (w, _) = size(name)?;
        corners.insert(name.to_string(), (x, field_y));
        x += w + GAP;
    }
    corners.insert("T3".to_string(), (x, field_y));
    x += tie_w + GAP;
    for name in ["Q2", "QD1", "QD2"] {
        corners.insert(name.to_string(), (x, field_y));
        x += unit_w + GAP;
    }
    corners.insert("T4".to_string(), (x, field_y));
    let field_right = (x + tie_w).max(q4_x + q4_w);

    // MIM capacitors over the field, CB4 by the cascode bases and CDEC by the supply pin
    let (cb4_w, _) = size("CB4")?;
    let (cdec_w, _) = size("CDEC")?;
    let cap_y = field_y;
    let cdec_x = field_right - cdec_w;
    let cb4_x = (cdec_x - 4 * GAP - cb4_w).max(0);
    corners.insert("CB4".to_string(), (cb4_x, cap_y));
    corners.insert("CDEC".to_string(), (cdec_x, cap_y));

    let mut ports = BTreeMap::new();
    ports.insert("RFIN".to_string(), (Side::Left, cin_h / 2));
    ports.insert("RFOUT".to_string(), (Side::Right, unit_h / 2));
    ports.insert("VSS".to_string(), (Side::Bottom, array_x + unit_w + GAP + unit_w / 2));
    ports.insert("VCC".to_string(), (Side::Top, cdec_x + cdec_w / 2));
    let names = |list: &[&str]| list.iter().map(|s| s.to_string()).collect::<Vec<_>>();
    let net_order = names(&["C3", "RFOUT", "VSS", "RFIN", "B3", "VCC", "VB4", "B1", "C1", "NB", "HELPER"]);
    let wide_nets = names(&["C3", "RFOUT", "VSS", "RFIN", "B3", "VCC"]);
    Ok(Floorplan { corners, ports, net_order, wide_nets })
}
