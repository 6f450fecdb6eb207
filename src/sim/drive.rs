//! Drive of the core: port power to the open-circuit amplitude, and its division by the
//! port resistance, CIN and the cell's input at the quiescent point. The division comes from an
//! ngspice AC run of the cell with the port's 50 ohm on RFIN, read at the core's base B3, and a
//! second run with the port at zero and a test current into B3 gives the impedance there.

use crate::sim::corners::Corner;
use crate::sim::ngspice;
use crate::tripler::probes::{CORE_BASE, INSTANCE};
use anyhow::{ensure, Context, Result};
use num_complex::Complex64;
use std::path::Path;

/// Port resistance of the bench and the sizing.
pub const PORT_OHM: f64 = 50.0;

/// Peak open-circuit amplitude of a source that offers `power_dbm` to a matched load.
pub fn open_circuit_amplitude(power_dbm: f64, port_ohm: f64) -> f64 {
    let watts = 1e-3 * 10f64.powf(power_dbm / 10.0);
    (8.0 * port_ohm * watts).sqrt()
}

/// Division of the open-circuit voltage to a load through a series impedance.
pub fn divider(source: Complex64, series: Complex64, load: Complex64) -> Complex64 {
    load / (source + series + load)
}

/// The drive at one frequency: the base amplitude and the impedance that RFIN presents.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Drive {
    pub frequency_hz: f64,
    pub open_circuit_v: f64,
    /// v(B3) over the open-circuit voltage.
    pub division: Complex64,
    pub input_impedance: Complex64,
    /// Impedance at B3 with the port at zero, the core included
    pub base_impedance: Complex64,
}

impl Drive {
    pub fn base_amplitude_v(&self) -> f64 {
        self.open_circuit_v * self.division.norm()
    }
}

/// The AC deck: the cell at a corner and temperature, its port on RFIN and RFOUT held at VCC.
pub fn deck(netlist: &Path, corner: &Corner, temp_c: f64, frequencies_hz: &[f64]) -> String {
    let mut deck = String::from("hh_tripler input division\n");
    deck.push_str(&cell_setup(netlist, corner, temp_c));
    let base = CORE_BASE.expression;
    let node = base.trim_start_matches("v(").trim_end_matches(')');
    deck.push_str(&format!("Vport port 0 DC 0 AC 1\nRport port RFIN {PORT_OHM}\nVtank VCC RFOUT 0\nItest 0 {node} DC 0 AC 0\n"));
    deck.push_str(".control\nset num_threads = 1\n");
    for (index, frequency) in frequencies_hz.iter().enumerate() {
        deck.push_str(&format!("ac lin 1 {frequency:e} {frequency:e}\n"));
        deck.push_str(&format!("let division_re_{index} = real({base})\nlet division_im_{index} = imag({base})\n"));
        deck.push_str(&format!("let input_re_{index} = real(v(rfin) / (1 - v(rfin)) * {PORT_OHM})\n"));
        deck.push_str(&format!("let input_im_{index} = imag(v(rfin) / (1 - v(rfin)) * {PORT_OHM})\n"));
        let redirect = if index == 0 { ">" } else { ">>" };
        deck.push_str(&format!(
            "print division_re_{index} division_im_{index} input_re_{index} input_im_{index} {redirect} drive.txt\n"
        ));
        deck.push_str(&format!("alter vport acmag = 0\nalter itest acmag = 1\nac lin 1 {frequency:e} {frequency:e}\n"));
        deck.push_str(&format!("let base_re_{index} = real({base})\nlet base_im_{index} = imag({base})\n"));
        deck.push_str(&format!("print base_re_{index} base_im_{index} >> drive.txt\nalter vport acmag = 1\nalter itest acmag = 0\n"));
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Models, temperature, the cell and its supply, for a deck of the whole cell.
pub fn cell_setup(netlist: &Path, corner: &Corner, temp_c: f64) -> String {
    let mut text = corner.lib_lines();
    text.push_str(ngspice::OPTIONS);
    text.push_str(&format!(".temp {temp_c}\n.include {}\n", netlist.display()));
    text.push_str(&format!("{INSTANCE}\nVcc VCC 0 {}\n", corner.vdd));
    text
}

/// Runs the AC deck in `dir` and reads the division at each frequency.
pub fn measure(
    netlist: &Path,
    dir: &Path,
    corner: &Corner,
    temp_c: f64,
    power_dbm: f64,
    frequencies_hz: &[f64],
) -> Result<Vec<Drive>> {
    ensure!(netlist.exists(), "no netlist at {}", netlist.display());
    let netlist = netlist.canonicalize().with_context(|| format!("cannot resolve {}", netlist.display()))?;
    ngspice::run_deck(dir, &deck(&netlist, corner, temp_c, frequencies_hz))?;
    let values = ngspice::read_values(&dir.join("drive.txt")).context("the AC run gave no division")?;
    let open_circuit_v = open_circuit_amplitude(power_dbm, PORT_OHM);
    frequencies_hz
        .iter()
        .enumerate()
        .map(|(index, frequency)| {
            let get = |name: &str| values.get(&format!("{name}_{index}"));
            let division = Complex64::new(get("division_re")?, get("division_im")?);
            // a test current into a node that the cell lacks makes a node of its own
            ensure!(
                division.norm() > 0.0,
                "no drive reaches {} at {} GHz; the cell has no such node",
                CORE_BASE.expression,
                frequency / 1e9
            );
            Ok(Drive {
                frequency_hz: *frequency,
                open_circuit_v,
                division,
                input_impedance: Complex64::new(get("input_re")?, get("input_im")?),
                base_impedance: Complex64::new(get("base_re")?, get("base_im")?),
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn two_dbm_is_0_796_volt_open_circuit() {
        // 2 dBm is 1.585 mW; sqrt(8 * 50 * 1.585e-3) = 0.7962 V
        let v = open_circuit_amplitude(2.0, 50.0);
        assert!((v - 0.7962).abs() < 1e-4, "{v}");
        assert!(open_circuit_amplitude(2.1, 50.0) > v);
    }

    #[test]
    fn divider_matches_a_hand_value() {
        // 0.5 pF at 26.5 GHz is -j 12.01 ohm; into 100 ohm from 50 ohm the division is
        // 100 / (150 - j 12.01), magnitude 0.6645
        let cin = Complex64::new(0.0, -1.0 / (2.0 * std::f64::consts::PI * 26.5e9 * 0.5e-12));
        let division = divider(Complex64::new(50.0, 0.0), cin, Complex64::new(100.0, 0.0));
        assert!((division.norm() - 0.6645).abs() < 0.0005, "{}", division.norm());
    }
}
