//! Self-bias of the core under drive. The DC base voltage VB of the core settles where the
//! base feed R4 carries the rectified base current: VB = Vnb - R4 Ib,drive, with Ib,drive the
//! base current of the units averaged over one period of VB + A cos(wt). The base current law
//! Ib(Vbe) is a DC sweep of one core unit in ngspice at the corner, the temperature and the
//! unit's quiescent Vce, with self-heating held at the quiescent rise; the fixed point is found
//! by bisection, since the averaged current rises monotonically with VB.

use crate::sim::corners::Corner;
use crate::sim::drive::{self, Drive};
use crate::sim::{measure, ngspice};
use crate::solve;
use crate::tripler::probes::{CORE_BASE, PROBES, CORE_COLLECTOR, CORE_CURRENT, MIRROR_OUTPUT};
use serde::Serialize;
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

/// Samples of the drive period for the average.
const PERIOD_POINTS: usize = 256;
/// Driven base voltage to 1 nV, far below the sweep's interpolation
const BIAS_TOLERANCE_V: f64 = 1e-9;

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

    pub fn average_base_current(&self, vb: f64, amplitude: f64) -> Result<f64> {
        self.average(&self.ib, vb, amplitude)
    }

    pub fn average_collector_current(&self, vb: f64, amplitude: f64) -> Result<f64> {
        self.average(&self.ic, vb, amplitude)
    }
}

/// Third harmonic and peak of the units' collector current along VB + A cos(wt), through the
/// same coherent DFT that the bench's post step uses.
pub fn predict(curve: &Curve, vb: f64, amplitude: f64, units: u32, fin_hz: f64) -> Result<Prediction> {
    let period = 1.0 / fin_hz;
    let time: Vec<f64> = (0..PERIOD_POINTS).map(|k| k as f64 * period / PERIOD_POINTS as f64).collect();
    let mut current = Vec::with_capacity(PERIOD_POINTS);
    for t in &time {
        let phase = 2.0 * std::f64::consts::PI * t / period;
        current.push(units as f64 * curve.collector_current(vb + amplitude * phase.cos())?);
    }
    let spectrum = crate::sim::spectrum::coherent_dft(&time, &current, fin_hz, 3)?;
    Ok(Prediction {
        i3: spectrum.harmonic(3)?.magnitude,
        peak: spectrum.peak,
        mean: spectrum.harmonic(0)?.magnitude,
    })
}

/// A predicted collector current: third harmonic, peak and mean, in amperes.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Prediction {
    pub i3: f64,
    pub peak: f64,
    pub mean: f64,
}

/// The driven DC base voltage: the root of Vnb - R4 units Ib,avg(VB) - VB between `low`
/// and Vnb, where `low` keeps the waveform's trough inside the sweep.
pub fn self_bias(curve: &Curve, vnb: f64, r4_ohm: f64, units: u32, amplitude: f64) -> Result<f64> {
    ensure!(r4_ohm > 0.0 && amplitude >= 0.0 && units > 0, "self-bias needs a positive R4, units and a drive");
    let residual = |vb: f64| -> Result<f64> {
        Ok(vnb - r4_ohm * units as f64 * curve.average_base_current(vb, amplitude)? - vb)
    };
    let high = vnb.min(curve.vbe[curve.vbe.len() - 1] - amplitude);
    let low = curve.vbe[0] + amplitude;
    ensure!(low < high, "a drive of {amplitude:.3} V spans more than the sweep");
    let (r_low, r_high) = (residual(low)?, residual(high)?);
    if r_low < 0.0 || r_high > 0.0 {
        bail!(
            "no self-bias point between {low:.3} and {high:.3} V (residuals {r_low:.4} and {r_high:.4} V); \
             widen the sweep"
        );
    }
    if r_high == 0.0 {
        return Ok(high);
    }
    solve::bisect(residual, low, high, BIAS_TOLERANCE_V)
}

/// The cell's quiescent point, as the self-bias reads it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Quiescent {
    pub vnb_v: f64,
    pub vb3_v: f64,
    pub vce3_v: f64,
    pub iq_a: f64,
}

/// Thermal resistance of one npn13G2 of `nx` emitters in K/W: the model's 3.26 kK/W at
/// Nx = 4, scaled as (4 / Nx)^0.9 as the model scales it
pub fn thermal_resistance(nx: u32) -> f64 {
    3.26e3 * (4.0 / nx as f64).powf(0.9)
}

impl Quiescent {
    /// Temperature rise of one of the core's units.
    pub fn unit_rise_k(&self, units: u32, nx: u32) -> f64 {
        thermal_resistance(nx) * self.vce3_v * self.iq_a / units as f64
    }

    /// R4 as the quiescent drop across it and the sweep's base current give it.
    pub fn base_feed_ohm(&self, curve: &Curve, units: u32) -> Result<f64> {
        Ok((self.vnb_v - self.vb3_v) / (units as f64 * curve.base_current(self.vb3_v)?))
    }
}

/// The operating point of the cell with the port's resistance on RFIN and RFOUT held at VCC.
pub fn quiescent_deck(netlist: &Path, corner: &Corner, temp_c: f64) -> String {
    let mut deck = String::from("hh_tripler quiescent point for the self-bias\n");
    deck.push_str(&drive::cell_setup(netlist, corner, temp_c));
    deck.push_str(&format!("Rport RFIN 0 {}\nVtank VCC RFOUT 0\n.control\nset num_threads = 1\nop\n", drive::PORT_OHM));
    for probe in PROBES {
        deck.push_str(&probe.let_line());
    }
    let names: Vec<&str> = PROBES.iter().map(|p| p.name).collect();
    deck.push_str(&format!("print {} > op.txt\n.endc\n.end\n", names.join(" ")));
    deck
}

/// Runs the quiescent deck in `dir` and reads its point.
pub fn measure_quiescent(dir: &Path, netlist: &Path, corner: &Corner, temp_c: f64) -> Result<Quiescent> {
    ngspice::run_deck(dir, &quiescent_deck(netlist, corner, temp_c))?;
    let op = ngspice::read_values(&dir.join("op.txt"))?;
    Ok(Quiescent {
        vnb_v: op.get(MIRROR_OUTPUT.name)?,
        vb3_v: op.get(CORE_BASE.name)?,
        vce3_v: op.get(CORE_COLLECTOR.name)?,
        iq_a: op.get(CORE_CURRENT.name)?,
    })
}

/// The self-bias and predicted harmonic at one frequency of the drive.
#[derive(Debug, Clone, Copy, PartialEq, Serialize)]
pub struct DrivenPoint {
    pub fin_hz: f64,
    pub base_amplitude_v: f64,
    pub base_dc_v: f64,
    pub core_dc_ma: f64,
    pub i3_ma: f64,
    pub i3_opt_pct: f64,
}

pub fn driven_point(curve: &Curve, vnb: f64, r4_ohm: f64, units: u32, drive: &Drive) -> Result<DrivenPoint> {
    let amplitude = drive.base_amplitude_v();
    let vb = self_bias(curve, vnb, r4_ohm, units, amplitude)?;
    let predicted = predict(curve, vb, amplitude, units, drive.frequency_hz)?;
    Ok(DrivenPoint {
        fin_hz: drive.frequency_hz,
        base_amplitude_v: amplitude,
        base_dc_v: vb,
        core_dc_ma: predicted.mean * 1e3,
        i3_ma: predicted.i3 * 1e3,
        i3_opt_pct: 100.0 * predicted.i3 / (measure::specified_optimum_ratio() * predicted.peak),
    })
}

/// A DC sweep deck for one unit at a fixed Vce, at a corner and temperature.
pub fn sweep_deck(corner: &Corner, temp_c: f64, vce: f64, nx: u32, dtemp: f64) -> String {
    let mut deck = String::from("one core unit, Ic and Ib against Vbe\n");
    deck.push_str(&corner.lib_lines());
    deck.push_str(ngspice::OPTIONS);
    deck.push_str(&format!(".temp {temp_c}\n"));
    deck.push_str(&format!("Vc c 0 {vce}\nVb b 0 0.8\n"));
    deck.push_str(&format!("XQ c b 0 0 npn13G2 Nx={nx} selft=0 dtemp={dtemp}\n"));
    deck.push_str(".control\nset num_threads = 1\ndc Vb -0.6 1.4 0.0025\n");
    deck.push_str("let ic = -i(vc)\nlet ib = -i(vb)\nwrdata curve.txt ic ib\n.endc\n.end\n");
    deck
}

/// Runs the sweep in `dir` and reads the curve.
pub fn measure_curve(dir: &Path, corner: &Corner, temp_c: f64, vce: f64, nx: u32, dtemp: f64) -> Result<Curve> {
    ngspice::run_deck(dir, &sweep_deck(corner, temp_c, vce, nx, dtemp))?;
    let data = ngspice::read_wrdata(&dir.join("curve.txt")).context("the DC sweep wrote no curve")?;
    ensure!(data.traces.len() == 2, "the DC sweep wrote {} traces, not Ic and Ib", data.traces.len());
    Curve::new(data.scale.clone(), data.traces[0].clone(), data.traces[1].clone())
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
    fn undriven_point_matches_a_hand_solution() {
        // with no drive, Vnb - VB = R4 units Is exp(VB/Vt) / beta; the test computes that residual itself
        let curve = ideal(500.0);
        let vb = self_bias(&curve, 1.2, 115e3, 4, 0.0).unwrap();
        let ib = 1e-17 * (vb / 0.025_f64).exp() / 500.0;
        // 0.5 mV covers the interpolation of the 1 mV sweep; a factor of 2 in R4 moves VB 17 mV
        assert!((1.2 - vb - 115e3 * 4.0 * ib).abs() < 5e-4, "{vb}");
    }

    #[test]
    fn average_over_a_cosine_is_the_bessel_factor() {
        // the mean of exp(x cos) is I0(x); I0(4) = 11.3019
        let curve = ideal(100.0);
        let mean = curve.average_collector_current(0.7, 0.1).unwrap();
        let dc = curve.collector_current(0.7).unwrap();
        assert!((mean / dc / 11.3019 - 1.0).abs() < 2e-3, "{}", mean / dc);
    }

    #[test]
    fn drive_pulls_the_base_down_and_beta_weakens_the_pull() {
        let low_beta = self_bias(&ideal(200.0), 1.2, 115e3, 4, 0.3).unwrap();
        let high_beta = self_bias(&ideal(2000.0), 1.2, 115e3, 4, 0.3).unwrap();
        let undriven = self_bias(&ideal(200.0), 1.2, 115e3, 4, 0.0).unwrap();
        assert!(low_beta < undriven);
        assert!(high_beta > low_beta, "{high_beta} {low_beta}");
    }

    #[test]
    fn prediction_matches_the_bessel_harmonics() {
        // exp(x cos) has harmonics 2 In(x) times its DC factor and peak exp(x); at x = 8,
        // I3(8) = 236.075 and exp(8) = 2980.96, so I3 / Imax = 0.15839
        let curve = ideal(100.0);
        let found = predict(&curve, 0.6, 0.2, 4, 25e9).unwrap();
        assert!((found.i3 / found.peak / 0.15839 - 1.0).abs() < 2e-3, "{}", found.i3 / found.peak);
        let mean = curve.average_collector_current(0.6, 0.2).unwrap() * 4.0;
        assert!((found.mean / mean - 1.0).abs() < 1e-9);
    }

    #[test]
    fn vbe_outside_the_sweep_fails() {
        let curve = ideal(100.0);
        assert!(curve.collector_current(1.3).is_err());
        assert!(curve.collector_current(0.1).is_err());
        assert!(self_bias(&curve, 1.2, 115e3, 4, 0.7).is_err());
    }

    #[test]
    fn quiescent_deck_reads_the_probes() {
        let typ = Corner { name: "typ".into(), process: "tt".into(), vdd: 2.5, temp: 25.0, hbt: None, res: None, cap: None };
        let deck = quiescent_deck(Path::new("/cell.spice"), &typ, 25.0);
        assert!(deck.contains("Xdut VCC 0 RFIN RFOUT hh_tripler\nVcc VCC 0 2.5\n"), "{deck}");
        assert!(deck.contains("Rport RFIN 0 50\n"), "{deck}");
        assert!(deck.contains("let iq = -@q.xdut.xq4.qnpn13g2[ie]\n"), "{deck}");
        assert!(deck.contains("print vnb vb3 vce3 iq > op.txt\n"), "{deck}");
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
