//! The cell's quiescent point and the core's DC law. The law Ic(Vbe), Ib(Vbe) is a DC sweep of
//! the core's device in ngspice at the corner, the temperature and the quiescent Vce, with
//! self-heating held at the quiescent rise. It gives R4 as the corner makes it, and the first
//! guess of each copy's rise in the driven grid.

use crate::sim::corners::Corner;
use crate::sim::drive;
use crate::sim::ngspice;
use crate::sim::predict::Form;
use crate::tripler::probes::{Core, CASCODE_BASE, CORE_BASE, CORE_COLLECTOR, MIRROR_OUTPUT, PROBES};
use anyhow::{bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The quiescent deck's name for the core current, the sum of the units' collector currents
const CORE_CURRENT: &str = "iq";
/// Samples of the drive period for the average.
const PERIOD_POINTS: usize = 256;

/// Ic and Ib of one unit against Vbe, from a DC sweep.
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    pub vbe: Vec<f64>,
    pub ic: Vec<f64>,
    pub ib: Vec<f64>,
}

impl Curve {
    /// Checks that the sweep rises in Vbe and has as many currents as voltages.
    pub fn new(vbe: Vec<f64>, ic: Vec<f64>, ib: Vec<f64>) -> Result<Curve> {
        ensure!(vbe.len() >= 2, "the sweep has fewer than two points");
        ensure!(ic.len() == vbe.len() && ib.len() == vbe.len(), "the sweep's columns differ in length");
        ensure!(vbe.windows(2).all(|w| w[1] > w[0]), "the sweep's Vbe does not rise");
        Ok(Curve { vbe, ic, ib })
    }

    /// Linear interpolation; a Vbe outside the sweep is an error, never an extrapolation.
    fn at(&self, values: &[f64], vbe: f64) -> Result<f64> {
        let last = self.vbe.len() - 1;
        if !(self.vbe[0]..=self.vbe[last]).contains(&vbe) {
            bail!("Vbe {vbe:.4} V lies outside the sweep, {:.3} to {:.3} V", self.vbe[0], self.vbe[last]);
        }
        let index = self.vbe.partition_point(|v| *v <= vbe).clamp(1, last);
        let (v0, v1) = (self.vbe[index - 1], self.vbe[index]);
        let t = (vbe - v0) / (v1 - v0);
        Ok(values[index - 1] + t * (values[index] - values[index - 1]))
    }

    pub fn base_current(&self, vbe: f64) -> Result<f64> {
        self.at(&self.ib, vbe)
    }

    pub fn collector_current(&self, vbe: f64) -> Result<f64> {
        self.at(&self.ic, vbe)
    }

    /// A current averaged over one period of VB + A cos(wt).
    fn average(&self, values: &[f64], vb: f64, amplitude: f64) -> Result<f64> {
        let mut sum = 0.0;
        for k in 0..PERIOD_POINTS {
            let phase = 2.0 * std::f64::consts::PI * k as f64 / PERIOD_POINTS as f64;
            sum += self.at(values, vb + amplitude * phase.cos())?;
        }
        Ok(sum / PERIOD_POINTS as f64)
    }

    pub fn average_collector_current(&self, vb: f64, amplitude: f64) -> Result<f64> {
        self.average(&self.ic, vb, amplitude)
    }

    pub fn average_base_current(&self, vb: f64, amplitude: f64) -> Result<f64> {
        self.average(&self.ib, vb, amplitude)
    }
}

/// The cell's quiescent point, as the self-bias reads it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Quiescent {
    pub vnb_v: f64,
    pub vb3_v: f64,
    pub vce3_v: f64,
    pub iq_a: f64,
    pub vb4_v: f64,
}

/// Thermal resistance of one npn13G2 of `nx` emitters in K/W: the model's 3.26 kK/W at
/// Nx = 4, scaled as (4 / Nx)^0.9 as the model scales it
pub fn thermal_resistance(nx: u32) -> f64 {
    3.26e3 * (4.0 / nx as f64).powf(0.9)
}

impl Quiescent {
    /// R4 as the quiescent drop across it and the core's base current in the sweep give it, so
    /// with the corner's and the temperature's sheet resistance
    pub fn base_feed_ohm(&self, curve: &Curve) -> Result<f64> {
        let current = curve.base_current(self.vb3_v)?;
        ensure!(current > 0.0, "the sweep gives no base current at {:.4} V", self.vb3_v);
        Ok((self.vnb_v - self.vb3_v) / current)
    }
}

/// The operating point of the cell with the port's resistance on RFIN and RFOUT held at VCC,
/// with the voltage of each node of `nodes` inside the cell
pub fn quiescent_deck(netlist: &Path, core: &Core, corner: &Corner, temp_c: f64, nodes: &[String]) -> String {
    let mut deck = String::from("hh_tripler quiescent point for the self-bias\n");
    deck.push_str(&drive::cell_setup(netlist, corner, temp_c));
    deck.push_str(&format!("Rport RFIN 0 {}\nVtank VCC RFOUT 0\n.control\nset num_threads = 1\nop\n", drive::PORT_OHM));
    for probe in PROBES {
        deck.push_str(&probe.let_line());
    }
    deck.push_str(&format!("let {CORE_CURRENT} = {}\n", core.collector_vectors().join(" + ")));
    let mut names: Vec<String> = PROBES.iter().map(|p| p.name.to_string()).collect();
    names.push(CORE_CURRENT.to_string());
    for node in nodes {
        deck.push_str(&format!("let {} = v(xdut.{node})\n", node_name(node)));
        names.push(node_name(node));
    }
    deck.push_str(&format!("print {} > op.txt\n.endc\n.end\n", names.join(" ")));
    deck
}

/// The quiescent deck's name for a node's voltage
fn node_name(node: &str) -> String {
    format!("node_{}", node.to_ascii_lowercase())
}

/// Runs the quiescent deck in `dir` and reads its point and the voltage of each node of `nodes`
pub fn measure_quiescent(
    dir: &Path,
    netlist: &Path,
    core: &Core,
    corner: &Corner,
    temp_c: f64,
    nodes: &[String],
) -> Result<(Quiescent, BTreeMap<String, f64>)> {
    ngspice::run_deck(dir, &quiescent_deck(netlist, core, corner, temp_c, nodes))?;
    let op = ngspice::read_values(&dir.join("op.txt"))?;
    let quiescent = Quiescent {
        vnb_v: op.get(MIRROR_OUTPUT.name)?,
        vb3_v: op.get(CORE_BASE.name)?,
        vce3_v: op.get(CORE_COLLECTOR.name)?,
        iq_a: op.get(CORE_CURRENT)?,
        vb4_v: op.get(CASCODE_BASE.name)?,
    };
    let mut voltages = BTreeMap::new();
    for node in nodes {
        voltages.insert(node.to_ascii_lowercase(), op.get(&node_name(node))?);
    }
    Ok((quiescent, voltages))
}

/// A DC sweep deck for the core's device at a fixed Vce, at a corner and temperature.
pub fn sweep_deck(corner: &Corner, temp_c: f64, vce: f64, form: Form, dtemp: f64) -> String {
    let mut deck = String::from("the core's device, Ic and Ib against Vbe\n");
    deck.push_str(&corner.lib_lines());
    deck.push_str(ngspice::OPTIONS);
    deck.push_str(&format!(".temp {temp_c}\n"));
    deck.push_str(&format!("Vc c 0 {vce}\nVb b 0 0.8\n"));
    deck.push_str(&format!("XQ c b 0 0 npn13G2 Nx={} m={} selft=0 dtemp={dtemp}\n", form.nx, form.m));
    deck.push_str(".control\nset num_threads = 1\ndc Vb -0.6 1.4 0.0025\n");
    deck.push_str("let ic = -i(vc)\nlet ib = -i(vb)\nwrdata curve.txt ic ib\n.endc\n.end\n");
    deck
}

/// Runs the sweep in `dir` and reads the curve of the whole core.
pub fn measure_curve(dir: &Path, corner: &Corner, temp_c: f64, vce: f64, form: Form, dtemp: f64) -> Result<Curve> {
    ngspice::run_deck(dir, &sweep_deck(corner, temp_c, vce, form, dtemp))?;
    let data = ngspice::read_wrdata(&dir.join("curve.txt")).context("the DC sweep wrote no curve")?;
    ensure!(data.traces.len() == 2, "the DC sweep wrote {} traces, not Ic and Ib", data.traces.len());
    let devices = f64::from(form.devices);
    let scaled = |trace: &[f64]| trace.iter().map(|i| devices * i).collect();
    Curve::new(data.scale.clone(), scaled(&data.traces[0]), scaled(&data.traces[1]))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// An ideal junction: Ic = Is exp(Vbe / Vt), Ib = Ic / beta.
    fn ideal(beta: f64) -> Curve {
        let vt = 0.025;
        let is = 1e-17;
        let vbe: Vec<f64> = (0..=800).map(|k| 0.2 + k as f64 * 0.001).collect();
        let ic: Vec<f64> = vbe.iter().map(|v| is * (v / vt).exp()).collect();
        let ib = ic.iter().map(|i| i / beta).collect();
        Curve::new(vbe, ic, ib).unwrap()
    }

    #[test]
    fn base_feed_is_the_drop_over_the_base_current() {
        // 1e-17 exp(0.8 / 0.025) / 500 = 1.579 uA, and 0.18 V over it is 114.0 kOhm
        let curve = ideal(500.0);
        let quiescent = Quiescent { vnb_v: 0.98, vb3_v: 0.8, vce3_v: 1.0, iq_a: 2.5e-3, vb4_v: 1.9 };
        let r4 = quiescent.base_feed_ohm(&curve).unwrap();
        assert!((r4 / 114.0e3 - 1.0).abs() < 2e-3, "{r4}");
        let outside = Quiescent { vb3_v: 1.2, ..quiescent };
        assert!(outside.base_feed_ohm(&curve).is_err());
    }

    #[test]
    fn average_over_a_cosine_is_the_bessel_factor() {
        // the mean of exp(x cos) is I0(x); I0(4) = 11.3019
        let curve = ideal(100.0);
        let mean = curve.average_collector_current(0.7, 0.1).unwrap();
        let dc = curve.collector_current(0.7).unwrap();
        assert!((mean / dc / 11.3019 - 1.0).abs() < 2e-3, "{}", mean / dc);
        // the base current follows at a hundredth
        let base = curve.average_base_current(0.7, 0.1).unwrap();
        assert!((base / mean - 0.01).abs() < 1e-9, "{}", base / mean);
    }

    #[test]
    fn vbe_outside_the_sweep_fails() {
        let curve = ideal(100.0);
        assert!(curve.collector_current(1.3).is_err());
        assert!(curve.collector_current(0.1).is_err());
        assert!(curve.average_collector_current(0.8, 0.7).is_err());
    }

    #[test]
    fn quiescent_deck_reads_the_probes() {
        let typ = Corner { name: "typ".into(), process: "tt".into(), vdd: 2.5, temp: 25.0, hbt: None, res: None, cap: None };
        let core = crate::tripler::probes::find_core(
            ".subckt hh_tripler VCC VSS RFIN RFOUT\nX1 c3 b3 VSS VSS npn13g2\nX2 c3 b3 VSS VSS npn13g2\nX3 RFOUT vb4 c3 VSS npn13g2\n.ends\n",
        )
        .unwrap();
        let deck = quiescent_deck(Path::new("/cell.spice"), &core, &typ, 25.0, &["nb".to_string()]);
        assert!(deck.contains("Xdut VCC 0 RFIN RFOUT hh_tripler\nVcc VCC 0 2.5\n"), "{deck}");
        assert!(deck.contains("Rport RFIN 0 50\n"), "{deck}");
        assert!(deck.contains("let iq = @q.xdut.x1.qnpn13g2[ic] + @q.xdut.x2.qnpn13g2[ic]\n"), "{deck}");
        assert!(deck.contains("let node_nb = v(xdut.nb)\nprint vnb vb3 vce3 vb4 iq node_nb > op.txt\n"), "{deck}");
    }

    #[test]
    fn thermal_resistance_scales_from_four_emitters() {
        // (4 / 1)^0.9 = 3.482, so one emitter has 11.35 kK/W
        assert!((thermal_resistance(4) - 3260.0).abs() < 1e-9);
        assert!((thermal_resistance(1) / 11_351.0 - 1.0).abs() < 1e-3, "{}", thermal_resistance(1));
    }

    #[test]
    fn garbled_sweeps_fail() {
        assert!(Curve::new(vec![0.5], vec![1.0], vec![1.0]).is_err());
        assert!(Curve::new(vec![0.5, 0.4], vec![1.0, 2.0], vec![1.0, 2.0]).is_err());
        assert!(Curve::new(vec![0.4, 0.5], vec![1.0], vec![1.0, 2.0]).is_err());
    }
}
