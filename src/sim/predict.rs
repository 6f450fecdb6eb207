//! The core under drive, with the device's own dynamics. One short transient drives copies of
//! the core, in the form that the netlist holds it, under its cascode and the bench's tank, each
//! from a source at one DC base voltage of a grid through the port's 50 Ohm. The source's
//! amplitude is set, pass by pass, so that the base's fundamental is what the cell's input
//! network gives against the core's large-signal input admittance, and each copy runs at the
//! temperature rise of its own average power. The coherent DFT of each copy gives i3, Imax, the
//! mean and the rectified base current against the DC base voltage; the self-bias, the picker's
//! targets and the prediction are read off that grid.

use std::path::Path;

use anyhow::{bail, ensure, Context, Result};
use num_complex::Complex64;

use crate::harmonic;
use crate::sim::bias::{self, Curve};
use crate::sim::corners::Corner;
use crate::sim::drive::{Drive, PORT_OHM};
use crate::sim::{measure, ngspice, spectrum};
use crate::solve;

/// Base voltages of the grid
pub const GRID_FIRST_V: f64 = 0.15;
pub const GRID_LAST_V: f64 = 0.65;
pub const GRID_STEP_V: f64 = 0.01;
/// Runs of the grid: the first at the small-signal amplitude, each later one at the amplitude
/// and rise that the one before gives
pub const PASSES: usize = 3;
/// Largest change of a copy's source amplitude into the last pass; the passes of this release
/// moved it by 2 to 4 % into the second and under 0.1 % into the third
pub const AMPLITUDE_SETTLE_PCT: f64 = 0.5;
/// The bench's tank at RFOUT: 150 pH tuned to 3 fin, in parallel with 50 Ohm
pub const TANK_HENRY: f64 = 150e-12;
pub const LOAD_OHM: f64 = 50.0;
/// Samples of one period
pub const PERIOD_POINTS: usize = 256;
/// Periods before the two that are kept; the copies have no bias network, so only the
/// device's own charge has to settle
pub const SETTLE_PERIODS: usize = 4;
/// Largest change of i3 between the two kept periods
pub const GRID_SETTLE_PCT: f64 = 0.1;
/// Copies at the low end whose i3 is below this fraction of the grid's largest are dropped.
/// They carry tiny currents whose charge settles slowly, and no target lies among them.
pub const GRID_FLOOR: f64 = 0.01;
/// Base voltage of a target to 0.1 uV, far below the grid's interpolation
const TARGET_TOLERANCE_V: f64 = 1e-7;
const GRID_FILE: &str = "grid.txt";

/// A device as the netlist holds it: Nx, m and how many such devices
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Form {
    pub nx: u32,
    pub m: u32,
    pub devices: u32,
}

impl Form {
    /// Temperature rise of one emitter unit when the whole device dissipates `watts`
    pub fn rise_k(&self, watts: f64) -> f64 {
        bias::thermal_resistance(self.nx) * watts / (self.devices * self.m) as f64
    }

    /// Parallel units of one instance that stands for all the devices
    pub fn units(&self) -> u32 {
        self.devices * self.m
    }
}

/// The whole core at one DC base voltage under drive; currents in amperes
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub base_v: f64,
    pub i3: f64,
    pub peak: f64,
    pub mean: f64,
    pub base_current: f64,
    /// Fundamental at the base
    pub amplitude_v: f64,
    pub rise_k: f64,
    pub cascode_rise_k: f64,
    /// Change of i3 between the two kept periods, in percent
    pub settle_pct: f64,
}

impl Point {
    /// The conduction angle of the cosine pulse train with the same mean over peak
    pub fn angle_deg(&self) -> f64 {
        conduction_angle_deg(self.mean, self.peak)
    }

    /// i3 over the specification's optimum I3/Imax, in percent
    pub fn opt_pct(&self) -> f64 {
        100.0 * self.i3 / (measure::specified_optimum_ratio() * self.peak)
    }

    /// Equation 2 at this point's peak and angle
    pub fn equation_i3(&self) -> f64 {
        self.peak * harmonic::third_ratio(harmonic::duty_from_angle(self.angle_deg()))
    }
}

/// The conduction angle of a pulse that is not a cosine pulse: the angle of the cosine pulse
/// train of the same peak and the same mean. The mean of a cosine pulse train is linear in
/// its duty, so the duty is the ratio over the mean of a train of duty 1.
pub fn conduction_angle_deg(mean: f64, peak: f64) -> f64 {
    harmonic::conduction_angle_deg(mean / peak / harmonic::dc_ratio(1.0))
}

/// The grid at one frequency
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    pub fin_hz: f64,
    pub points: Vec<Point>,
}

impl Grid {
    /// Keeps the longest run of settled copies above the floor. Deep in saturation at the top
    /// and far below conduction at the bottom the copies settle slowly.
    pub fn new(fin_hz: f64, points: Vec<Point>) -> Result<Grid> {
        ensure!(points.windows(2).all(|w| w[1].base_v > w[0].base_v), "the grid's base voltages do not rise");
        let largest = points.iter().map(|p| p.i3).fold(0.0, f64::max);
        let kept = |p: &Point| p.settle_pct < GRID_SETTLE_PCT && p.i3 >= GRID_FLOOR * largest;
        let (mut best, mut start) = ((0, 0), 0);
        for (index, point) in points.iter().enumerate() {
            if !kept(point) {
                start = index + 1;
            } else if index + 1 - start > best.1 - best.0 {
                best = (start, index + 1);
            }
        }
        let points = points[best.0..best.1].to_vec();
        ensure!(points.len() >= 2, "the grid has {} settled points in a row", points.len());
        Ok(Grid { fin_hz, points })
    }

    fn first(&self) -> f64 {
        self.points[0].base_v
    }

    fn last(&self) -> f64 {
        self.points[self.points.len() - 1].base_v
    }

    /// Linear interpolation between grid points; outside the grid is an error
    pub fn at(&self, base_v: f64) -> Result<Point> {
        ensure!(
            (self.first()..=self.last()).contains(&base_v),
            "base voltage {base_v:.4} V lies outside the grid, {:.3} to {:.3} V",
            self.first(),
            self.last()
        );
        let index = self.points.partition_point(|p| p.base_v <= base_v).clamp(1, self.points.len() - 1);
        let (a, b) = (&self.points[index - 1], &self.points[index]);
        let t = (base_v - a.base_v) / (b.base_v - a.base_v);
        let mix = |x: f64, y: f64| x + t * (y - x);
        Ok(Point {
            base_v,
            i3: mix(a.i3, b.i3),
            peak: mix(a.peak, b.peak),
            mean: mix(a.mean, b.mean),
            base_current: mix(a.base_current, b.base_current),
            amplitude_v: mix(a.amplitude_v, b.amplitude_v),
            rise_k: mix(a.rise_k, b.rise_k),
            cascode_rise_k: mix(a.cascode_rise_k, b.cascode_rise_k),
            settle_pct: a.settle_pct.max(b.settle_pct),
        })
    }

    /// Every base voltage where a figure crosses `target`, rising, with the sense of each
    /// crossing: true where the figure rises through the target
    pub fn crossings(&self, figure: impl Fn(&Point) -> f64, target: f64) -> Result<Vec<(f64, bool)>> {
        let residual = |v: f64| -> Result<f64> { Ok(figure(&self.at(v)?) - target) };
        let mut found = Vec::new();
        for pair in self.points.windows(2) {
            let (low, high) = (figure(&pair[0]) - target, figure(&pair[1]) - target);
            if (low < 0.0) != (high < 0.0) {
                found.push((solve::bisect(residual, pair[0].base_v, pair[1].base_v, TARGET_TOLERANCE_V)?, high >= 0.0));
            }
        }
        Ok(found)
    }

    /// The self-bias under drive: VB = Vnb - R4 Ib,drive(VB), with Ib,drive the rectified base
    /// current of the whole core. The residual falls monotonically with VB.
    pub fn self_bias(&self, vnb: f64, r4_ohm: f64) -> Result<Point> {
        ensure!(r4_ohm > 0.0, "R4 of {r4_ohm} Ohm");
        let residual = |v: f64| -> Result<f64> { Ok(vnb - r4_ohm * self.at(v)?.base_current - v) };
        let (low, high) = (self.first(), self.last().min(vnb));
        let (r_low, r_high) = (residual(low)?, residual(high)?);
        if r_low < 0.0 || r_high > 0.0 {
            bail!(
                "no self-bias point between {low:.3} and {high:.3} V (residuals {r_low:.4} and {r_high:.4} V); \
                 the grid is too narrow"
            );
        }
        self.at(solve::bisect(residual, low, high, TARGET_TOLERANCE_V)?)
    }
}

/// Base voltages of the grid
pub fn grid_voltages() -> Vec<f64> {
    let steps = ((GRID_LAST_V - GRID_FIRST_V) / GRID_STEP_V).round() as usize;
    (0..=steps).map(|k| GRID_FIRST_V + k as f64 * GRID_STEP_V).collect()
}

/// A feed's resistance and inductance
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct Wire {
    pub ohm: f64,
    pub henry: f64,
}

/// The RF feeds that each copy carries at its device terminals, each with its units joined
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct CopyFeeds {
    pub base: Wire,
    pub collector: Wire,
    pub emitter: Wire,
    pub rfout: Wire,
}

/// Writes a feed's elements from `from` and returns the node at its far end, `from` itself for
/// a feed of neither resistance nor inductance
fn feed_lines(lines: &mut String, name: &str, from: &str, wire: Wire) -> String {
    let mut at = from.to_string();
    if wire.ohm > 0.0 {
        lines.push_str(&format!("R{name} {at} {name}r {:e}\n", wire.ohm));
        at = format!("{name}r");
    }
    if wire.henry > 0.0 {
        lines.push_str(&format!("L{name} {at} {name}l {:e}\n", wire.henry));
        at = format!("{name}l");
    }
    at
}

/// A voltage between two nodes as ngspice reads it, ground left out
fn between(high: &str, low: &str) -> String {
    if low == "0" {
        format!("v({high})")
    } else {
        format!("v({high}) - v({low})")
    }
}

/// What the copies share at one corner and temperature
#[derive(Debug, Clone)]
pub struct Setup {
    pub corner: Corner,
    pub temp_c: f64,
    /// The core and its cascode as the netlist holds them
    pub core: Form,
    pub cascode: Form,
    /// The cascode's base, from the cell's quiescent point
    pub cascode_base_v: f64,
    /// Wiring capacitance on the core's base, from the netlist
    pub base_capacitance_f: f64,
    pub feeds: CopyFeeds,
}

/// The nodes of one copy's devices behind their feeds
struct CopyNodes {
    core_collector: String,
    core_emitter: String,
    cascode_collector: String,
}

/// One copy of the grid: its source's DC level and amplitude and the two devices' rises
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Copy {
    pub source_v: f64,
    pub amplitude_v: f64,
    pub rise_k: f64,
    pub cascode_rise_k: f64,
}

impl Setup {
    fn head(&self, title: &str) -> String {
        let mut deck = format!("{title}\n");
        deck.push_str(&self.corner.lib_lines());
        deck.push_str(ngspice::OPTIONS);
        deck.push_str(&format!(".temp {}\nVcc vcc 0 {}\nVb4 vb4 0 {}\n", self.temp_c, self.corner.vdd, self.cascode_base_v));
        deck
    }

    /// One copy's elements; `source` is the base source's value
    fn copy_lines(&self, index: usize, source: &str, copy: &Copy, fin_hz: f64) -> (String, CopyNodes) {
        let mut lines = format!("Vs{index} s{index} 0 {source}\nRs{index} s{index} b{index} {PORT_OHM}\n");
        if self.base_capacitance_f > 0.0 {
            lines.push_str(&format!("Cb{index} b{index} 0 {:e}\n", self.base_capacitance_f));
        }
        lines.push_str(&format!("Vib{index} b{index} q{index} 0\n"));
        let feeds = &self.feeds;
        let base = feed_lines(&mut lines, &format!("fb{index}"), &format!("q{index}"), feeds.base);
        let emitter = feed_lines(&mut lines, &format!("fe{index}"), "0", feeds.emitter);
        let collector = feed_lines(&mut lines, &format!("fc{index}"), &format!("c{index}"), feeds.collector);
        let output = feed_lines(&mut lines, &format!("fo{index}"), &format!("o{index}"), feeds.rfout);
        lines.push_str(&format!(
            "XQ{index} {collector} {base} {emitter} 0 npn13G2 Nx={} m={} selft=0 dtemp={}\n",
            self.core.nx,
            self.core.units(),
            copy.rise_k
        ));
        lines.push_str(&format!(
            "XK{index} {output} vb4 c{index} 0 npn13G2 Nx={} m={} selft=0 dtemp={}\n",
            self.cascode.nx,
            self.cascode.units(),
            copy.cascode_rise_k
        ));
        let tank_farad = 1.0 / ((6.0 * std::f64::consts::PI * fin_hz).powi(2) * TANK_HENRY);
        lines.push_str(&format!(
            "L{index} vcc o{index} {TANK_HENRY:e}\nC{index} vcc o{index} {tank_farad:e}\nR{index} vcc o{index} {LOAD_OHM}\n"
        ));
        (lines, CopyNodes { core_collector: collector, core_emitter: emitter, cascode_collector: output })
    }

    /// The transient of the grid's copies
    pub fn grid_deck(&self, fin_hz: f64, copies: &[Copy]) -> String {
        let mut deck = self.head("the core and its cascode under drive, one copy a base voltage");
        let mut vectors = Vec::new();
        let mut measured = Vec::new();
        for (index, copy) in copies.iter().enumerate() {
            let source = format!("DC 0 SIN({} {} {fin_hz:e})", copy.source_v, copy.amplitude_v);
            let (lines, nodes) = self.copy_lines(index, &source, copy, fin_hz);
            deck.push_str(&lines);
            let mut saved = format!("@q.xq{index}.qnpn13g2[ic] i(vib{index}) v(b{index}) v(c{index})");
            for node in [&nodes.core_collector, &nodes.core_emitter, &nodes.cascode_collector] {
                if node != "0" && *node != format!("c{index}") {
                    saved.push_str(&format!(" v({node})"));
                }
            }
            deck.push_str(&format!(".save {saved}\n"));
            vectors.push(format!("ic{index} ib{index} vb{index} vcore{index} vcascode{index}"));
            measured.push(nodes);
        }
        let period = 1.0 / fin_hz;
        let step = period / PERIOD_POINTS as f64;
        deck.push_str(".control\nset num_threads = 1\n");
        deck.push_str(&format!(
            "tran {step:e} {:e} {:e} {step:e}\nlinearize\n",
            (SETTLE_PERIODS + 2) as f64 * period,
            SETTLE_PERIODS as f64 * period
        ));
        for (index, nodes) in measured.iter().enumerate() {
            deck.push_str(&format!(
                "let ic{index} = @q.xq{index}.qnpn13g2[ic]\nlet ib{index} = i(vib{index})\nlet vb{index} = v(b{index})\n\
                 let vcore{index} = {}\nlet vcascode{index} = {}\n",
                between(&nodes.core_collector, &nodes.core_emitter),
                between(&nodes.cascode_collector, &format!("c{index}"))
            ));
        }
        deck.push_str(&format!("wrdata {GRID_FILE} {}\n.endc\n.end\n", vectors.join(" ")));
        deck
    }

    /// The AC deck of one copy at the quiescent base, for the core's small-signal input
    /// admittance at each frequency
    pub fn admittance_deck(&self, quiescent: &Copy, frequencies_hz: &[f64]) -> String {
        let mut deck = self.head("the core and its cascode, small-signal input admittance");
        let source = format!("DC {} AC 1", quiescent.source_v);
        deck.push_str(&self.copy_lines(0, &source, quiescent, frequencies_hz[0]).0);
        deck.push_str(".control\nset num_threads = 1\n");
        for (index, frequency) in frequencies_hz.iter().enumerate() {
            let redirect = if index == 0 { ">" } else { ">>" };
            deck.push_str(&format!(
                "ac lin 1 {frequency:e} {frequency:e}\nlet y_re_{index} = real(i(vib0) / v(b0))\n\
                 let y_im_{index} = imag(i(vib0) / v(b0))\nprint y_re_{index} y_im_{index} {redirect} admittance.txt\n"
            ));
        }
        deck.push_str(".endc\n.end\n");
        deck
    }
}

/// One copy's kept periods
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CopyFigures {
    pub i3: f64,
    pub peak: f64,
    pub mean: f64,
    pub base_current: f64,
    pub base_v: f64,
    /// Fundamentals of the base voltage and the base current
    pub base_phasor: Complex64,
    pub current_phasor: Complex64,
    pub core_watts: f64,
    pub cascode_watts: f64,
    pub settle_pct: f64,
}

fn phasor(spectrum: &spectrum::Spectrum, order: usize) -> Result<Complex64> {
    let harmonic = spectrum.harmonic(order)?;
    Ok(Complex64::from_polar(harmonic.magnitude, harmonic.phase_rad))
}

/// The figures of one copy from its traces over two periods: ic, ib, vb and the Vce of the
/// core and of the cascode. The
/// figures are those of the second period, and i3's change from the first is kept.
pub fn copy_figures(time: &[f64], traces: &[&[f64]; 5], fin_hz: f64) -> Result<CopyFigures> {
    let [ic, ib, vb, core_vce, cascode_vce] = *traces;
    let half = time.len() / 2;
    let first = spectrum::coherent_dft(&time[..=half], &ic[..=half], fin_hz, 3).context("first period")?;
    let second = spectrum::coherent_dft(&time[half..], &ic[half..], fin_hz, 3).context("second period")?;
    let (i3_first, i3) = (first.harmonic(3)?.magnitude, second.harmonic(3)?.magnitude);
    ensure!(i3 > 0.0 && i3_first > 0.0, "no third harmonic");
    let base = spectrum::coherent_dft(&time[half..], &vb[half..], fin_hz, 1)?;
    let current = spectrum::coherent_dft(&time[half..], &ib[half..], fin_hz, 1)?;
    let samples = time.len() - half - 1;
    let mean_of = |f: &dyn Fn(usize) -> f64| (half..half + samples).map(f).sum::<f64>() / samples as f64;
    Ok(CopyFigures {
        i3,
        peak: second.peak,
        mean: second.harmonic(0)?.magnitude,
        base_current: current.harmonic(0)?.magnitude,
        base_v: base.harmonic(0)?.magnitude,
        base_phasor: phasor(&base, 1)?,
        current_phasor: phasor(&current, 1)?,
        core_watts: mean_of(&|k| core_vce[k] * ic[k]),
        cascode_watts: mean_of(&|k| cascode_vce[k] * ic[k]),
        settle_pct: 100.0 * (i3 / i3_first - 1.0).abs(),
    })
}

/// Runs the grid's copies in `dir` and reads each
pub fn run_grid(dir: &Path, setup: &Setup, fin_hz: f64, copies: &[Copy]) -> Result<Vec<CopyFigures>> {
    ngspice::run_deck(dir, &setup.grid_deck(fin_hz, copies))?;
    let data = ngspice::read_wrdata(&dir.join(GRID_FILE))?;
    ensure!(data.traces.len() == 5 * copies.len(), "the grid wrote {} traces for {} copies", data.traces.len(), copies.len());
    copies
        .iter()
        .enumerate()
        .map(|(index, copy)| {
            let t = &data.traces[5 * index..5 * index + 5];
            copy_figures(&data.scale, &[&t[0], &t[1], &t[2], &t[3], &t[4]], fin_hz)
                .with_context(|| format!("copy at {:.3} V in {}", copy.source_v, dir.display()))
        })
        .collect()
}

/// The cell's input seen from the core's base at one frequency: a Thevenin source and
/// impedance, from the drive's division and base impedance with the core's small-signal
/// admittance taken out
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Source {
    pub voltage: Complex64,
    pub impedance: Complex64,
}

impl Source {
    pub fn new(drive: &Drive, core_admittance: Complex64) -> Result<Source> {
        let total = drive.base_impedance;
        ensure!(total.norm() > 0.0, "no impedance at the base");
        let rest = total.inv() - core_admittance;
        ensure!(rest.norm() > 0.0, "the base sees nothing but the core");
        let impedance = rest.inv();
        let small_signal = drive.division * drive.open_circuit_v;
        Ok(Source { voltage: small_signal / total * impedance, impedance })
    }

    /// The base's fundamental against a core of input admittance `core`
    pub fn base(&self, core: Complex64) -> Complex64 {
        self.voltage / (1.0 + self.impedance * core)
    }
}

/// The source amplitude of a copy that puts `base` on its base against a core of input
/// admittance `core`, through the port's resistance and the base's wiring capacitance
pub fn copy_amplitude(base: Complex64, core: Complex64, base_capacitance_f: f64, fin_hz: f64) -> f64 {
    let wiring = Complex64::new(0.0, 2.0 * std::f64::consts::PI * fin_hz * base_capacitance_f);
    (base * (1.0 + PORT_OHM * (core + wiring))).norm()
}

/// The grid at one frequency after its passes, each copy at the amplitude and rises that the
/// pass before it gave
pub fn settled_grid(dir: &Path, setup: &Setup, drive: &Drive, core_admittance: Complex64, curve: &Curve, quiescent_vce: f64) -> Result<Grid> {
    let fin_hz = drive.frequency_hz;
    let source = Source::new(drive, core_admittance)?;
    let first_amplitude = copy_amplitude(source.base(core_admittance), core_admittance, setup.base_capacitance_f, fin_hz);
    let cascode_vce = setup.corner.vdd - quiescent_vce;
    let mut copies = Vec::new();
    for base_v in grid_voltages() {
        let mean = curve.average_collector_current(base_v, drive.base_amplitude_v())?;
        copies.push(Copy {
            source_v: base_v,
            amplitude_v: first_amplitude,
            rise_k: setup.core.rise_k(quiescent_vce * mean),
            cascode_rise_k: setup.cascode.rise_k(cascode_vce * mean),
        });
    }
    let mut change = f64::INFINITY;
    for pass in 0..PASSES {
        let figures = run_grid(&dir.join(format!("pass{pass}")), setup, fin_hz, &copies)?;
        if pass + 1 == PASSES {
            amplitude_settled(change).with_context(|| format!("grid in {}", dir.display()))?;
            let points = figures
                .iter()
                .zip(&copies)
                .map(|(f, c)| Point {
                    base_v: f.base_v,
                    i3: f.i3,
                    peak: f.peak,
                    mean: f.mean,
                    base_current: f.base_current,
                    amplitude_v: f.base_phasor.norm(),
                    rise_k: c.rise_k,
                    cascode_rise_k: c.cascode_rise_k,
                    settle_pct: f.settle_pct,
                })
                .collect();
            return Grid::new(fin_hz, points).with_context(|| format!("grid in {}", dir.display()));
        }
        change = 0.0;
        let largest = figures.iter().map(|f| f.i3).fold(0.0, f64::max);
        for (copy, f) in copies.iter_mut().zip(&figures) {
            let admittance = f.current_phasor / f.base_phasor;
            let amplitude = copy_amplitude(source.base(admittance), admittance, setup.base_capacitance_f, fin_hz);
            if f.i3 >= GRID_FLOOR * largest {
                change = change.max(100.0 * (amplitude / copy.amplitude_v - 1.0).abs());
            }
            copy.amplitude_v = amplitude;
            copy.rise_k = setup.core.rise_k(f.core_watts);
            copy.cascode_rise_k = setup.cascode.rise_k(f.cascode_watts);
        }
    }
    bail!("the grid ran no pass")
}

/// Fails where a copy's amplitude moved more than AMPLITUDE_SETTLE_PCT into the last pass
pub fn amplitude_settled(change_pct: f64) -> Result<()> {
    ensure!(
        change_pct <= AMPLITUDE_SETTLE_PCT,
        "a copy's amplitude moved {change_pct:.3} % into the last pass, above {AMPLITUDE_SETTLE_PCT} %"
    );
    Ok(())
}

/// Runs the admittance deck in `dir` and reads the core's input admittance at each frequency
pub fn measure_admittance(dir: &Path, setup: &Setup, quiescent: &Copy, frequencies_hz: &[f64]) -> Result<Vec<Complex64>> {
    ngspice::run_deck(dir, &setup.admittance_deck(quiescent, frequencies_hz))?;
    let values = ngspice::read_values(&dir.join("admittance.txt"))?;
    (0..frequencies_hz.len())
        .map(|index| Ok(Complex64::new(values.get(&format!("y_re_{index}"))?, values.get(&format!("y_im_{index}"))?)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    const FIN: f64 = 25e9;

    fn times(periods: usize) -> Vec<f64> {
        (0..=periods * PERIOD_POINTS).map(|k| k as f64 / (FIN * PERIOD_POINTS as f64)).collect()
    }

    fn exponential(v: f64, amplitude: f64, t: f64) -> f64 {
        1e-17 * ((v + amplitude * (2.0 * std::f64::consts::PI * FIN * t).cos()) / 0.025).exp()
    }

    /// A grid of an ideal exponential junction with beta 100, computed here
    fn ideal_grid(amplitude: f64) -> Grid {
        let time = times(1);
        let points = grid_voltages()
            .into_iter()
            .map(|v| {
                let ic: Vec<f64> = time.iter().map(|t| exponential(v, amplitude, *t)).collect();
                let s = spectrum::coherent_dft(&time, &ic, FIN, 3).unwrap();
                let mean = s.harmonic(0).unwrap().magnitude;
                Point {
                    base_v: v,
                    i3: s.harmonic(3).unwrap().magnitude,
                    peak: s.peak,
                    mean,
                    base_current: mean / 100.0,
                    amplitude_v: amplitude,
                    rise_k: 0.0,
                    cascode_rise_k: 0.0,
                    settle_pct: 0.0,
                }
            })
            .collect();
        Grid::new(FIN, points).unwrap()
    }

    #[test]
    fn a_cosine_pulse_train_gives_its_own_angle() {
        // a train of cosine pulses of duty 0.2279 has mean 2 x 0.2279 / pi = 0.14508 of its peak
        let angle = conduction_angle_deg(0.145_085, 1.0);
        assert!((angle - 82.04).abs() < 0.01, "{angle}");
        // the same ratio of a pulse twice as high is half the angle, not twice
        assert!((conduction_angle_deg(0.145_085, 2.0) - 41.02).abs() < 0.01);
    }

    #[test]
    fn equation_two_at_a_cosine_pulse_is_its_own_harmonic() {
        // duty 1/6 (60 degrees): I3/Imax is the limit 1/6, mean/peak 1/(3 pi)
        let point = Point {
            base_v: 0.5,
            i3: 0.0,
            peak: 0.012,
            mean: 0.012 / (3.0 * std::f64::consts::PI),
            base_current: 0.0,
            amplitude_v: 0.6,
            rise_k: 0.0,
            cascode_rise_k: 0.0,
            settle_pct: 0.0,
        };
        assert!((point.angle_deg() - 60.0).abs() < 1e-9);
        assert!((point.equation_i3() / 0.002 - 1.0).abs() < 1e-6, "{}", point.equation_i3());
    }

    #[test]
    fn one_copy_reads_the_bessel_harmonics_of_an_exponential() {
        // at A/Vt = 8, I3/Imax = 2 I3(8) / exp(8) = 0.15839, mean/peak = I0(8) / exp(8) =
        // 0.14343 and I1/I0 = 2 I1(8) / I0(8) = 1.8706; the base current is 1 % of the
        // collector's and leads the base voltage by a quarter turn of its own fundamental
        let time = times(2);
        let ic: Vec<f64> = time.iter().map(|t| exponential(0.45, 0.2, *t)).collect();
        let ib: Vec<f64> = time.iter().map(|t| 0.01 * exponential(0.45, 0.2, *t)).collect();
        let vb: Vec<f64> = time.iter().map(|t| 0.45 + 0.2 * (2.0 * std::f64::consts::PI * FIN * t).cos()).collect();
        let core_vce = vec![1.0; time.len()];
        let cascode_vce = vec![1.5; time.len()];
        let f = copy_figures(&time, &[&ic, &ib, &vb, &core_vce, &cascode_vce], FIN).unwrap();
        assert!((f.i3 / f.peak / 0.15839 - 1.0).abs() < 2e-3, "{}", f.i3 / f.peak);
        assert!((f.mean / f.peak / 0.14343 - 1.0).abs() < 2e-3, "{}", f.mean / f.peak);
        assert!((f.base_current / f.mean - 0.01).abs() < 1e-9);
        assert!((f.current_phasor.norm() / (0.01 * f.mean) / 1.8706 - 1.0).abs() < 2e-3);
        assert!((f.base_v - 0.45).abs() < 1e-9 && (f.base_phasor.norm() - 0.2).abs() < 1e-9);
        // Vce of 1 V on the core and 1.5 V on the cascode
        assert!((f.core_watts / f.mean - 1.0).abs() < 1e-3 && (f.cascode_watts / f.mean - 1.5).abs() < 1e-3);
        assert!(f.settle_pct < 1e-6);
    }

    #[test]
    fn a_growing_copy_reads_its_change() {
        // a train of 120 degree pulses growing 0.2 % a period
        let time = times(2);
        let pulse = |t: f64, grow: f64| (1.0 + grow * t * FIN) * ((2.0 * std::f64::consts::PI * FIN * t).cos() - 0.5).max(0.0);
        let flat = vec![1e-5; time.len()];
        let steady: Vec<f64> = time.iter().map(|t| pulse(*t, 0.0)).collect();
        let traces = |ic: &[f64]| copy_figures(&time, &[ic, &flat, &flat, &flat, &flat], FIN);
        assert!(traces(&steady).unwrap().settle_pct < 1e-6);
        let growing: Vec<f64> = time.iter().map(|t| pulse(*t, 0.002)).collect();
        let change = traces(&growing).unwrap().settle_pct;
        assert!(change > 0.15 && change < 0.25, "{change}");
    }

    #[test]
    fn self_bias_matches_a_hand_solution() {
        // with beta 100 and the mean of exp(x cos) = I0(x) times the DC value, the residual
        // that the test computes itself must vanish at the point found
        let grid = ideal_grid(0.1);
        let point = grid.self_bias(0.62, 115e3).unwrap();
        let ib = 1e-17 * (point.base_v / 0.025_f64).exp() * 11.3019 / 100.0;
        assert!((0.62 - point.base_v - 115e3 * ib).abs() < 5e-4, "{point:?}");
        // a larger R4 pulls the base lower
        assert!(grid.self_bias(0.62, 230e3).unwrap().base_v < point.base_v);
        assert!(grid.self_bias(0.62, 0.0).is_err());
        assert!(grid.self_bias(1.5, 115e3).is_err());
    }

    #[test]
    fn crossings_keep_their_sense() {
        let grid = ideal_grid(0.1);
        let level = grid.at(0.6).unwrap().mean;
        let found = grid.crossings(|p| p.mean, level).unwrap();
        assert_eq!(found.len(), 1);
        assert!((found[0].0 - 0.6).abs() < 1e-3 && found[0].1, "{found:?}");
        let falling = grid.crossings(|p| -p.mean, -level).unwrap();
        assert!((falling[0].0 - 0.6).abs() < 1e-3 && !falling[0].1, "{falling:?}");
        assert!(grid.crossings(|p| p.mean, 1.0).unwrap().is_empty());
        assert!(grid.at(0.75).is_err() && grid.at(0.05).is_err());
    }

    #[test]
    fn the_grid_keeps_the_longest_settled_run() {
        // an exponential over 0.5 V spans far more than 100:1, so the floor drops the bottom
        let grid = ideal_grid(0.1);
        let largest = grid.points.iter().map(|p| p.i3).fold(0.0, f64::max);
        assert!(grid.points[0].i3 >= GRID_FLOOR * largest && grid.points[0].base_v > GRID_FIRST_V);
        let last = grid.points.len() - 1;
        let mut points = grid.points.clone();
        // one unsettled copy near the top leaves the longer run below it
        points[last - 3].settle_pct = GRID_SETTLE_PCT;
        let kept = Grid::new(FIN, points.clone()).unwrap();
        assert_eq!(kept.points[0].base_v, grid.points[0].base_v);
        assert_eq!(kept.points[kept.points.len() - 1].base_v, grid.points[last - 4].base_v);
        // and one near the bottom leaves the run above it
        let mut points = grid.points.clone();
        points[3].settle_pct = 0.5;
        assert_eq!(Grid::new(FIN, points).unwrap().points[0].base_v, grid.points[4].base_v);
        let unsettled: Vec<Point> = grid.points.iter().map(|p| Point { settle_pct: 1.0, ..*p }).collect();
        assert!(Grid::new(FIN, unsettled).is_err());
    }

    #[test]
    fn amplitude_passes_settle_just_inside_the_limit() {
        assert!(amplitude_settled(0.499).is_ok());
        assert!(amplitude_settled(0.501).is_err());
        assert!(amplitude_settled(f64::NAN).is_err());
    }

    #[test]
    fn the_source_gives_back_the_small_signal_division() {
        // with the core at its small-signal admittance the base must read the AC division
        let drive = Drive {
            frequency_hz: FIN,
            open_circuit_v: 0.796,
            division: Complex64::new(0.70, -0.32),
            input_impedance: Complex64::new(40.0, -20.0),
            base_impedance: Complex64::new(32.0, -24.4),
        };
        let core = Complex64::new(0.012, 0.018);
        let source = Source::new(&drive, core).unwrap();
        let base = source.base(core);
        assert!((base - drive.division * 0.796).norm() < 1e-12, "{base}");
        // a core that takes less current lets the base swing further
        assert!(source.base(core * 0.8).norm() > base.norm());
        // through 50 Ohm alone the source must be |1 + 50 Y| times the base
        let amplitude = copy_amplitude(Complex64::new(0.5, 0.0), core, 0.0, FIN);
        assert!((amplitude - 0.5 * (Complex64::new(1.0, 0.0) + 50.0 * core).norm()).abs() < 1e-12);
        assert!(copy_amplitude(Complex64::new(0.5, 0.0), core, 10e-15, FIN) != amplitude);
    }

    #[test]
    fn grid_deck_holds_each_copy_at_its_rise() {
        let typ = Corner { name: "typ".into(), process: "tt".into(), vdd: 2.5, temp: 25.0, hbt: None, res: None, cap: None };
        let setup = Setup {
            corner: typ,
            temp_c: -40.0,
            core: Form { nx: 4, m: 1, devices: 1 },
            cascode: Form { nx: 4, m: 1, devices: 1 },
            cascode_base_v: 1.92,
            base_capacitance_f: 11e-15,
            feeds: CopyFeeds::default(),
        };
        let copies = [
            Copy { source_v: 0.3, amplitude_v: 0.6, rise_k: 10.0, cascode_rise_k: 12.0 },
            Copy { source_v: 0.35, amplitude_v: 0.61, rise_k: 12.5, cascode_rise_k: 14.0 },
        ];
        let deck = setup.grid_deck(25e9, &copies);
        assert!(deck.contains(".temp -40\nVcc vcc 0 2.5\nVb4 vb4 0 1.92\n"), "{deck}");
        assert!(deck.contains("Vs1 s1 0 DC 0 SIN(0.35 0.61 2.5e10)\nRs1 s1 b1 50\nCb1 b1 0 1.1e-14\nVib1 b1 q1 0\n"), "{deck}");
        assert!(deck.contains("XQ1 c1 q1 0 0 npn13G2 Nx=4 m=1 selft=0 dtemp=12.5\nXK1 o1 vb4 c1 0 npn13G2 Nx=4 m=1 selft=0 dtemp=14\n"), "{deck}");
        assert!(deck.contains("wrdata grid.txt ic0 ib0 vb0 vcore0 vcascode0 ic1 ib1 vb1 vcore1 vcascode1\n"), "{deck}");
        assert!(deck.contains("let vcore1 = v(c1)\nlet vcascode1 = v(o1) - v(c1)\n"), "{deck}");
        // with feeds, each in series at its terminal and the Vce taken at the devices
        let wire = |ohm: f64, henry: f64| Wire { ohm, henry };
        let fed = Setup {
            feeds: CopyFeeds { base: wire(0.73, 4.4e-12), collector: wire(0.78, 3.4e-12), emitter: wire(0.1, 0.0), rfout: wire(0.19, 1.3e-12) },
            ..setup
        };
        let deck = fed.grid_deck(25e9, &copies[..1]);
        for line in [
            "Rfb0 q0 fb0r 7.3e-1\nLfb0 fb0r fb0l 4.4e-12\n",
            "Rfe0 0 fe0r 1e-1\n",
            "Rfc0 c0 fc0r 7.8e-1\nLfc0 fc0r fc0l 3.4e-12\n",
            "Rfo0 o0 fo0r 1.9e-1\nLfo0 fo0r fo0l 1.3e-12\n",
            "XQ0 fc0l fb0l fe0r 0 npn13G2",
            "XK0 fo0l vb4 c0 0 npn13G2",
            "let vcore0 = v(fc0l) - v(fe0r)\nlet vcascode0 = v(fo0l) - v(c0)\n",
        ] {
            assert!(deck.contains(line), "{line} in {deck}");
        }
    }

    #[test]
    fn the_tank_is_the_benchs() {
        let bench = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/harmonic.sp")).unwrap();
        assert!(bench.contains(".param ltank = 150p\n") && TANK_HENRY == 150e-12);
        assert!(bench.contains("Rload VCC RFOUT 50\n") && LOAD_OHM == 50.0);
        assert!(bench.contains("Ctank VCC RFOUT {1 / ((6 * 3.14159265358979 * fin) ^ 2 * ltank)}"));
    }

    #[test]
    fn rise_shares_the_power_among_the_emitters() {
        // one Nx = 4 device at 2.5 mW rises 3.26 kK/W x 2.5 mW = 8.15 K; four Nx = 1 units,
        // 11.35 kK/W each at 0.625 mW, rise 7.09 K
        let merged = Form { nx: 4, m: 1, devices: 1 }.rise_k(2.5e-3);
        let units = Form { nx: 1, m: 4, devices: 1 }.rise_k(2.5e-3);
        let renamed = Form { nx: 1, m: 1, devices: 4 }.rise_k(2.5e-3);
        assert!((merged - 8.15).abs() < 1e-9, "{merged}");
        assert!((units - 7.094).abs() < 0.01 && (renamed - units).abs() < 1e-12, "{units}");
    }
}
