//! Typed circuit: kit devices, their nets and the ports of a cell.

use anyhow::{bail, Result};
use std::collections::BTreeSet;

/// rppd sheet resistance and head resistance per width, from the kit's typical model.
pub const RPPD_SHEET_OHM: f64 = 260.0;
pub const RPPD_HEAD_OHM_UM: f64 = 35.0;
/// rppd length added by each bend, in widths and micrometres (the kit's leff expression).
const RPPD_BEND_WIDTHS: f64 = 2.0 / 1.85;
pub const RPPD_BEND_SPACE_UM: f64 = 0.18;
/// The subcircuit widens w by 6 nm and the r3_cmc model by 6 nm more (xw).
const RPPD_SUBCKT_WIDTH_UM: f64 = 0.006;
const RPPD_MODEL_WIDTH_UM: f64 = 0.006;
/// cap_cmim area and perimeter capacitance, typical.
pub const CMIM_AREA_FF_PER_UM2: f64 = 1.5;
pub const CMIM_PERIMETER_FF_PER_UM: f64 = 0.04;

#[derive(Debug, Clone, PartialEq)]
pub enum Kind {
    Npn13g2 { nx: u32 },
    Rppd { width_um: f64, length_um: f64, bends: u32 },
    Cmim { width_um: f64, length_um: f64 },
    Ptap1 { width_um: f64, length_um: f64 },
}

impl Kind {
    /// Terminal names in the order of the kit's model pins.
    pub fn terminals(&self) -> &'static [&'static str] {
        match self {
            Kind::Npn13g2 { .. } => &["C", "B", "E", "S"],
            Kind::Rppd { .. } => &["PLUS", "MINUS", "S"],
            Kind::Cmim { .. } => &["PLUS", "MINUS"],
            Kind::Ptap1 { .. } => &["T", "S"],
        }
    }

    pub fn pcell(&self) -> &'static str {
        match self {
            Kind::Npn13g2 { .. } => "npn13G2",
            Kind::Rppd { .. } => "rppd",
            Kind::Cmim { .. } => "cmim",
            Kind::Ptap1 { .. } => "ptap1",
        }
    }

    /// Resistance of an rppd from the kit's typical sheet and head values.
    pub fn resistance_ohm(&self) -> Option<f64> {
        match *self {
            Kind::Rppd { width_um, length_um, bends } => {
                let width_eff = width_um + RPPD_SUBCKT_WIDTH_UM;
                let length_eff = (bends as f64 + 1.0) * length_um
                    + (RPPD_BEND_WIDTHS * width_eff + RPPD_BEND_SPACE_UM) * bends as f64;
                let width_body = width_eff + RPPD_MODEL_WIDTH_UM;
                Some(RPPD_SHEET_OHM * length_eff / width_body + 2.0 * RPPD_HEAD_OHM_UM / width_um)
            }
            _ => None,
        }
    }

    pub fn capacitance_pf(&self) -> Option<f64> {
        match *self {
            Kind::Cmim { width_um, length_um } => Some(
                (CMIM_AREA_FF_PER_UM2 * width_um * length_um
                    + CMIM_PERIMETER_FF_PER_UM * 2.0 * (width_um + length_um))
                    / 1000.0,
            ),
            _ => None,
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub kind: Kind,
    /// One net for each terminal, in the order of `Kind::terminals`.
    pub nets: Vec<String>,
    /// Identical units in parallel, written as the multiplier m and drawn one by one.
    pub units: u32,
}

impl Device {
    /// Names of the drawn units: the device's own name for one unit, else A, B and on.
    pub fn unit_names(&self) -> Vec<String> {
        if self.units == 1 {
            return vec![self.name.clone()];
        }
        (0..self.units).map(|i| format!("{}{}", self.name, unit_letter(i))).collect()
    }

    pub fn net_of(&self, terminal: &str) -> Option<&str> {
        let index = self.kind.terminals().iter().position(|t| *t == terminal)?;
        self.nets.get(index).map(String::as_str)
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
    Supply,
    Ground,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Port {
    pub name: String,
    pub direction: Direction,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Cell {
    pub name: String,
    pub ports: Vec<Port>,
    pub devices: Vec<Device>,
    /// The substrate net, which every ptap1 and device bulk joins.
    pub substrate: String,
}

impl Cell {
    pub fn new(name: &str, ports: &[(&str, Direction)], substrate: &str) -> Cell {
        Cell {
            name: name.to_string(),
            ports: ports
                .iter()
                .map(|(name, direction)| Port { name: name.to_string(), direction: *direction })
                .collect(),
            devices: Vec::new(),
            substrate: substrate.to_string(),
        }
    }

    /// Adds a device; the substrate terminal S is filled in from the cell.
    pub fn add(&mut self, name: &str, kind: Kind, nets: &[&str]) {
        self.add_units(name, kind, nets, 1);
    }

    /// Adds identical units in parallel as one device.
    pub fn add_units(&mut self, name: &str, kind: Kind, nets: &[&str], units: u32) {
        let mut nets: Vec<String> = nets.iter().map(|n| n.to_string()).collect();
        if kind.terminals().last() == Some(&"S") && nets.len() + 1 == kind.terminals().len() {
            nets.push(self.substrate.clone());
        }
        self.devices.push(Device { name: name.to_string(), kind, nets, units });
    }

    pub fn device(&self, name: &str) -> Option<&Device> {
        self.devices.iter().find(|d| d.name == name)
    }

    /// Every net, sorted.
    pub fn nets(&self) -> BTreeSet<String> {
        self.devices.iter().flat_map(|d| d.nets.iter().cloned()).collect()
    }

    pub fn check(&self) -> Result<()> {
        let mut names = BTreeSet::new();
        for device in &self.devices {
            if device.nets.len() != device.kind.terminals().len() {
                bail!(
                    "device {} has {} nets for {} terminals",
                    device.name,
                    device.nets.len(),
                    device.kind.terminals().len()
                );
            }
            if device.units == 0 || device.units > 26 {
                bail!("device {} has {} units; 1 to 26 are drawn", device.name, device.units);
            }
            let mut own: Vec<String> = device.unit_names();
            if !own.contains(&device.name) {
                own.push(device.name.clone());
            }
            for name in own {
                if !names.insert(name.to_ascii_lowercase()) {
                    bail!("device name {name} is used twice");
                }
            }
        }
        let nets = self.nets();
        for port in &self.ports {
            if !nets.contains(&port.name) {
                bail!("port {} of {} reaches no device", port.name, self.name);
            }
        }
        for net in &nets {
            let count: usize = self
                .devices
                .iter()
                .map(|d| d.nets.iter().filter(|n| *n == net).count())
                .sum();
            let is_port = self.ports.iter().any(|p| &p.name == net);
            if count < 2 && !is_port {
                bail!("net {net} of {} has one terminal only", self.name);
            }
        }
        Ok(())
    }
}

fn unit_letter(index: u32) -> char {
    (b'A' + index as u8) as char
}

/// rppd geometry for a target resistance: the length of each of `segments` equal
/// segments joined by `segments - 1` bends, at the given width.
pub fn rppd_for(resistance_ohm: f64, width_um: f64, segments: u32) -> Kind {
    let bends = segments.saturating_sub(1);
    let width_eff = width_um + RPPD_SUBCKT_WIDTH_UM;
    let width_body = width_eff + RPPD_MODEL_WIDTH_UM;
    let body = (resistance_ohm - 2.0 * RPPD_HEAD_OHM_UM / width_um) * width_body / RPPD_SHEET_OHM;
    let bend_length = (RPPD_BEND_WIDTHS * width_eff + RPPD_BEND_SPACE_UM) * bends as f64;
    let length_um = round_to_grid((body - bend_length) / segments as f64);
    Kind::Rppd { width_um, length_um, bends }
}

/// Square cmim for a target capacitance.
pub fn cmim_for(capacitance_pf: f64) -> Kind {
    // solve 1.5 s^2 + 0.16 s = C for the side s in um
    let c_ff = capacitance_pf * 1000.0;
    let a = CMIM_AREA_FF_PER_UM2;
    let b = 4.0 * CMIM_PERIMETER_FF_PER_UM;
    let side = round_to_grid((-b + (b * b + 4.0 * a * c_ff).sqrt()) / (2.0 * a));
    Kind::Cmim { width_um: side, length_um: side }
}

/// Rounds to the 5 nm grid on which the kit's PCells draw.
pub fn round_to_grid(value_um: f64) -> f64 {
    (value_um / 0.005).round() * 0.005
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rppd_round_trip() {
        let kind = rppd_for(115_000.0, 0.5, 8);
        let r = kind.resistance_ohm().unwrap();
        assert!((r / 115_000.0 - 1.0).abs() < 1e-3, "{r}");
    }

    #[test]
    fn rppd_hand_value() {
        // 1 um by 10 um, no bends: 260 * 10 / 1.012 + 2 * 35 = 2639.2 ohm
        let r = Kind::Rppd { width_um: 1.0, length_um: 10.0, bends: 0 }.resistance_ohm().unwrap();
        assert!((r - 2639.2).abs() < 0.5, "{r}");
    }

    #[test]
    fn rppd_matches_ngspice() {
        // operating points of the kit's rppd at typ, 27 C (ngspice 45, res_typ)
        let cases = [
            (2.0, 6.98, 0, 937.010),
            (0.5, 27.305, 7, 113_651.0),
            (1.0, 19.35, 1, 10_338.4),
        ];
        for (width_um, length_um, bends, ohm) in cases {
            let r = Kind::Rppd { width_um, length_um, bends }.resistance_ohm().unwrap();
            assert!((r / ohm - 1.0).abs() < 1e-3, "{width_um} {length_um} {bends}: {r} against {ohm}");
        }
    }

    #[test]
    fn cmim_hand_value() {
        // 20 um square: 1.5 * 400 + 0.04 * 80 = 603.2 fF
        let c = Kind::Cmim { width_um: 20.0, length_um: 20.0 }.capacitance_pf().unwrap();
        assert!((c - 0.6032).abs() < 1e-6, "{c}");
        let side = match cmim_for(0.6032) {
            Kind::Cmim { width_um, .. } => width_um,
            _ => unreachable!(),
        };
        assert!((side - 20.0).abs() < 0.006, "{side}");
    }

    #[test]
    fn dangling_net_fails() {
        let mut cell = Cell::new("t", &[("A", Direction::Input), ("VSS", Direction::Ground)], "VSS");
        cell.add("Q1", Kind::Npn13g2 { nx: 1 }, &["A", "B", "VSS"]);
        assert!(cell.check().is_err());
    }

    #[test]
    fn units_are_named_by_letter() {
        let mut cell = Cell::new("t", &[("C", Direction::Output), ("VSS", Direction::Ground)], "VSS");
        cell.add_units("Q3", Kind::Npn13g2 { nx: 1 }, &["C", "VSS", "VSS"], 3);
        assert_eq!(cell.devices[0].unit_names(), vec!["Q3A", "Q3B", "Q3C"]);
        cell.check().unwrap();
        cell.add("Q3B", Kind::Npn13g2 { nx: 1 }, &["C", "VSS", "VSS"]);
        assert!(cell.check().is_err());
    }

    #[test]
    fn substrate_is_filled_in() {
        let mut cell = Cell::new("t", &[("VSS", Direction::Ground)], "VSS");
        cell.add("Q1", Kind::Npn13g2 { nx: 1 }, &["VSS", "VSS", "VSS"]);
        assert_eq!(cell.devices[0].net_of("S"), Some("VSS"));
    }
}
