//! The core under drive, with the device's own dynamics. One short transient drives copies of
//! the core, in the form that the netlist holds it, under its cascode and the bench's tank, each
//! from a source at one DC base voltage of a grid through the port's 50 Ohm. The source's
//! amplitude is set, pass by pass, so that the base's fundamental is what the cell's input
//! network gives against the core's large-signal input admittance, and each copy runs at the
//! temperature rise of its own average power. The coherent DFT of each copy gives i3, Imax, the
//! mean and the rectified base current against the DC base voltage; the self-bias, the picker's
//! targets and the prediction are read off that grid.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};
use num_complex::Complex64;

use crate::harmonic;
use crate::sim::bias::{self, Curve};
use crate::sim::corners::Corner;
use crate::sim::drive::PORT_OHM;
use crate::sim::surroundings::{self, Surroundings};
use crate::sim::{measure, ngspice, spectrum};
use crate::solve;

/// Base voltages of the grid
pub const GRID_FIRST_V: f64 = 0.15;
pub const GRID_LAST_V: f64 = 0.65;
pub const GRID_STEP_V: f64 = 0.01;
/// The grid stops this far above the DC law's self-bias under drive, or at GRID_LAST_V. The
/// copies above it sit deep in saturation, where they run slowest and take longest to
/// settle. The window's upper edges lie within 44 mV of the landing on this release.
pub const GRID_MARGIN_V: f64 = 0.1;
/// Runs of the grid: the first with the hold and rise of the DC law, each later one with the
/// hold and rise that the one before gives, until a pass has settled against the one before
pub const MIN_PASSES: usize = 2;
pub const MAX_PASSES: usize = 3;
/// Largest change of a copy's base fundamental into the last pass
pub const FUNDAMENTAL_SETTLE_PCT: f64 = 0.5;
/// The bench's tank at RFOUT: 150 pH tuned to 3 fin, in parallel with 50 Ohm
pub const TANK_HENRY: f64 = 150e-12;
pub const LOAD_OHM: f64 = 50.0;
/// Samples of one period
pub const PERIOD_POINTS: usize = 128;
/// Periods before the two that are kept. Each copy starts with its base at its DC level and
/// its hold at the previous pass's current, so only the device's own charge has to settle.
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
    /// Largest Vce of the core and of the cascode
    pub vce_peak_v: f64,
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
            vce_peak_v: mix(a.vce_peak_v, b.vce_peak_v),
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

/// Base voltages of the grid up to `top`, which is rounded up to a level and held to
/// GRID_LAST_V
pub fn grid_voltages(top_v: f64) -> Vec<f64> {
    let last = ((GRID_LAST_V - GRID_FIRST_V) / GRID_STEP_V).round() as usize;
    let steps = (((top_v - GRID_FIRST_V) / GRID_STEP_V - 1e-9).ceil().max(1.0) as usize).min(last);
    (0..=steps).map(|k| GRID_FIRST_V + k as f64 * GRID_STEP_V).collect()
}

/// The top of the grid: GRID_MARGIN_V above where the DC law, averaged over the base
/// amplitude, puts the self-bias VB = Vnb - R4 Ib(VB)
pub fn grid_top(curve: &Curve, amplitude_v: f64, vnb: f64, r4_ohm: f64) -> Result<f64> {
    let residual = |v: f64| -> Result<f64> { Ok(vnb - r4_ohm * curve.average_base_current(v, amplitude_v)? - v) };
    let (low, high) = (GRID_FIRST_V, GRID_LAST_V.min(vnb));
    let landing = if residual(high)? >= 0.0 {
        high
    } else if residual(low)? <= 0.0 {
        low
    } else {
        solve::bisect(residual, low, high, TARGET_TOLERANCE_V)?
    };
    Ok(landing + GRID_MARGIN_V)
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
    /// The port's open-circuit amplitude
    pub port_v: f64,
    /// The cell around the core, and the quiescent voltage of each node that it holds
    pub surroundings: Surroundings,
    pub held_v: BTreeMap<String, f64>,
    pub feeds: CopyFeeds,
}

/// The nodes of one copy's devices behind their feeds
struct CopyNodes {
    core_collector: String,
    core_emitter: String,
    cascode_collector: String,
}

/// One copy of the grid: the DC level of its base, the current that holds it there and the
/// two devices' rises
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Copy {
    pub base_v: f64,
    /// DC current into the base from the hold, the rectified base current less what the cell's
    /// own network carries
    pub hold_a: f64,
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

    /// One copy's elements: the port, the cell's network around the core, the hold, the feeds,
    /// the core and its cascode, and the tank
    fn copy_lines(&self, index: usize, copy: &Copy, fin_hz: f64) -> Result<(String, CopyNodes)> {
        let base = surroundings::base_node(index);
        let collector_node = surroundings::collector_node(index);
        let output_node = surroundings::output_node(index);
        let mut lines = format!(
            "Vs{index} s{index} 0 DC 0 SIN(0 {} {fin_hz:e})\nRs{index} s{index} {} {PORT_OHM}\n",
            self.port_v,
            self.surroundings.input_node(index)
        );
        lines.push_str(&self.surroundings.lines(index, &self.held_v)?);
        lines.push_str(&format!("Ihold{index} 0 {base} DC {:e}\nVib{index} {base} q{index} 0\n", copy.hold_a));
        let feeds = &self.feeds;
        let base_end = feed_lines(&mut lines, &format!("fb{index}"), &format!("q{index}"), feeds.base);
        let emitter = feed_lines(&mut lines, &format!("fe{index}"), "0", feeds.emitter);
        let collector = feed_lines(&mut lines, &format!("fc{index}"), &collector_node, feeds.collector);
        let output = feed_lines(&mut lines, &format!("fo{index}"), &output_node, feeds.rfout);
        lines.push_str(&format!(
            "XQ{index} {collector} {base_end} {emitter} 0 npn13G2 Nx={} m={} selft=0 dtemp={}\n",
            self.core.nx,
            self.core.units(),
            copy.rise_k
        ));
        lines.push_str(&format!(
            "XK{index} {output} vb4 {collector_node} 0 npn13G2 Nx={} m={} selft=0 dtemp={}\n",
            self.cascode.nx,
            self.cascode.units(),
            copy.cascode_rise_k
        ));
        lines.push_str(&format!(
            "L{index} vcc {output_node} {TANK_HENRY:e}\nC{index} vcc {output_node} {:e}\nR{index} vcc {output_node} {LOAD_OHM}\n",
            tank_farad(fin_hz)
        ));
        Ok((lines, CopyNodes { core_collector: collector, core_emitter: emitter, cascode_collector: output }))
    }

    /// The transient of the grid's copies, each started with its base at its DC level
    pub fn grid_deck(&self, fin_hz: f64, copies: &[Copy]) -> Result<String> {
        let mut deck = self.head("the core and its cascode under drive in the cell's network, one copy a base voltage");
        let mut vectors = Vec::new();
        let mut measured = Vec::new();
        let mut starts = Vec::new();
        for (index, copy) in copies.iter().enumerate() {
            let (lines, nodes) = self.copy_lines(index, copy, fin_hz)?;
            deck.push_str(&lines);
            let base = surroundings::base_node(index);
            let collector = surroundings::collector_node(index);
            let mut saved = format!("@q.xq{index}.qnpn13g2[ic] i(vib{index}) v({base}) v({collector})");
            for node in [&nodes.core_collector, &nodes.core_emitter, &nodes.cascode_collector] {
                if node != "0" && *node != collector {
                    saved.push_str(&format!(" v({node})"));
                }
            }
            for node in &self.surroundings.held {
                saved.push_str(&format!(" i({})", surroundings::held_source(node, index)));
            }
            deck.push_str(&format!(".save {saved}\n"));
            starts.push(format!("v({base})={}", copy.base_v));
            vectors.push(format!("ic{index} ib{index} vb{index} vcore{index} vcascode{index} hold{index}"));
            measured.push(nodes);
        }
        deck.push_str(&format!(".ic {}\n", starts.join(" ")));
        let period = 1.0 / fin_hz;
        let step = period / PERIOD_POINTS as f64;
        deck.push_str(".control\nset num_threads = 1\n");
        deck.push_str(&format!(
            "tran {step:e} {:e} {:e} {step:e}\nlinearize\n",
            (SETTLE_PERIODS + 2) as f64 * period,
            SETTLE_PERIODS as f64 * period
        ));
        for (index, nodes) in measured.iter().enumerate() {
            let collector = surroundings::collector_node(index);
            let hold = match self.surroundings.held_current(index) {
                Some(held) => format!("i(vib{index}) - ({held})"),
                None => format!("i(vib{index})"),
            };
            deck.push_str(&format!(
                "let ic{index} = @q.xq{index}.qnpn13g2[ic]\nlet ib{index} = i(vib{index})\nlet vb{index} = v({})\n\
                 let vcore{index} = {}\nlet vcascode{index} = {}\nlet hold{index} = {hold}\n",
                surroundings::base_node(index),
                between(&nodes.core_collector, &nodes.core_emitter),
                between(&nodes.cascode_collector, &collector)
            ));
        }
        deck.push_str(&format!("wrdata {GRID_FILE} {}\n.endc\n.end\n", vectors.join(" ")));
        Ok(deck)
    }
}

/// The tank's capacitance, 150 pH tuned to 3 fin
pub fn tank_farad(fin_hz: f64) -> f64 {
    1.0 / ((6.0 * std::f64::consts::PI * fin_hz).powi(2) * TANK_HENRY)
}

/// One copy's kept periods
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct CopyFigures {
    pub i3: f64,
    pub peak: f64,
    pub mean: f64,
    pub base_current: f64,
    pub base_v: f64,
    /// Fundamental of the base voltage
    pub base_phasor: Complex64,
    /// The hold's current that keeps the base where it is
    pub hold_a: f64,
    pub core_watts: f64,
    pub cascode_watts: f64,
    /// Largest Vce of the core and of the cascode
    pub vce_peak_v: f64,
    pub settle_pct: f64,
}

fn phasor(spectrum: &spectrum::Spectrum, order: usize) -> Result<Complex64> {
    let harmonic = spectrum.harmonic(order)?;
    Ok(Complex64::from_polar(harmonic.magnitude, harmonic.phase_rad))
}

/// Traces of one copy
pub const TRACES: usize = 6;

/// The figures of one copy from its traces over two periods: ic, ib, vb, the Vce of the core
/// and of the cascode, and the base current less the cell network's DC. The figures are those
/// of the second period, and i3's change from the first is kept.
pub fn copy_figures(time: &[f64], traces: &[&[f64]; TRACES], fin_hz: f64) -> Result<CopyFigures> {
    let [ic, ib, vb, core_vce, cascode_vce, hold] = *traces;
    let half = time.len() / 2;
    let first = spectrum::coherent_dft(&time[..=half], &ic[..=half], fin_hz, 3).context("first period")?;
    let second = spectrum::coherent_dft(&time[half..], &ic[half..], fin_hz, 3).context("second period")?;
    let (i3_first, i3) = (first.harmonic(3)?.magnitude, second.harmonic(3)?.magnitude);
    ensure!(i3 > 0.0 && i3_first > 0.0, "no third harmonic");
    let base = spectrum::coherent_dft(&time[half..], &vb[half..], fin_hz, 1)?;
    let samples = time.len() - half - 1;
    let kept = half..half + samples;
    let mean_of = |f: &dyn Fn(usize) -> f64| kept.clone().map(f).sum::<f64>() / samples as f64;
    let vce_peak_v = kept.clone().map(|k| core_vce[k].max(cascode_vce[k])).fold(f64::NEG_INFINITY, f64::max);
    Ok(CopyFigures {
        i3,
        peak: second.peak,
        mean: second.harmonic(0)?.magnitude,
        base_current: mean_of(&|k| ib[k]),
        base_v: base.harmonic(0)?.magnitude,
        base_phasor: phasor(&base, 1)?,
        hold_a: mean_of(&|k| hold[k]),
        core_watts: mean_of(&|k| core_vce[k] * ic[k]),
        cascode_watts: mean_of(&|k| cascode_vce[k] * ic[k]),
        vce_peak_v,
        settle_pct: 100.0 * (i3 / i3_first - 1.0).abs(),
    })
}

/// Runs the grid's copies in `dir` and reads each
pub fn run_grid(dir: &Path, setup: &Setup, fin_hz: f64, copies: &[Copy]) -> Result<Vec<CopyFigures>> {
    ngspice::run_deck(dir, &setup.grid_deck(fin_hz, copies)?)?;
    let data = ngspice::read_wrdata(&dir.join(GRID_FILE))?;
    ensure!(
        data.traces.len() == TRACES * copies.len(),
        "the grid wrote {} traces for {} copies",
        data.traces.len(),
        copies.len()
    );
    copies
        .iter()
        .enumerate()
        .map(|(index, copy)| {
            let t = &data.traces[TRACES * index..TRACES * (index + 1)];
            copy_figures(&data.scale, &[&t[0], &t[1], &t[2], &t[3], &t[4], &t[5]], fin_hz)
                .with_context(|| format!("copy at {:.3} V in {}", copy.base_v, dir.display()))
        })
        .collect()
}

/// The grid at one frequency after its passes, up to `top_v`. The first pass runs every
/// other level, from the hold and rises of the DC law at the small-signal base amplitude,
/// since it only sets where the next one starts. Each later pass runs every level from the
/// hold and rises that the pass before measured, read between its levels where it skipped
/// one. The grid is taken from the first pass after the second whose base fundamental has
/// settled against the pass before.
pub fn settled_grid(dir: &Path, setup: &Setup, fin_hz: f64, amplitude_v: f64, curve: &Curve, quiescent_vce: f64, top_v: f64) -> Result<Grid> {
    let cascode_vce = setup.corner.vdd - quiescent_vce;
    let levels = grid_voltages(top_v);
    let mut copies = Vec::new();
    for base_v in first_pass_levels(&levels) {
        let mean = curve.average_collector_current(base_v, amplitude_v)?;
        copies.push(Copy {
            base_v,
            hold_a: curve.average_base_current(base_v, amplitude_v)?,
            rise_k: setup.core.rise_k(quiescent_vce * mean),
            cascode_rise_k: setup.cascode.rise_k(cascode_vce * mean),
        });
    }
    let mut before: Option<Vec<CopyFigures>> = None;
    for pass in 0..MAX_PASSES {
        let figures = run_grid(&dir.join(format!("pass{pass}")), setup, fin_hz, &copies)?;
        if let Some(before) = &before {
            let change = fundamental_change_pct(before, &figures).with_context(|| format!("grid in {}", dir.display()))?;
            let settled = fundamental_settled(change);
            if pass + 1 >= MIN_PASSES && settled.is_ok() {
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
                        vce_peak_v: f.vce_peak_v,
                        settle_pct: f.settle_pct,
                    })
                    .collect();
                return Grid::new(fin_hz, points).with_context(|| format!("grid in {}", dir.display()));
            }
            if pass + 1 == MAX_PASSES {
                settled.with_context(|| format!("grid in {} after {MAX_PASSES} passes", dir.display()))?;
            }
        }
        let measured: Vec<Copy> = copies
            .iter()
            .zip(&figures)
            .map(|(c, f)| Copy {
                base_v: c.base_v,
                hold_a: f.hold_a,
                rise_k: setup.core.rise_k(f.core_watts),
                cascode_rise_k: setup.cascode.rise_k(f.cascode_watts),
            })
            .collect();
        copies = every_level(&levels, &measured)?;
        before = Some(figures);
    }
    bail!("the grid in {} ran no settled pass", dir.display())
}

/// The first pass's levels: every other level of the grid, and its top
pub fn first_pass_levels(levels: &[f64]) -> Vec<f64> {
    levels.iter().enumerate().filter(|(k, _)| k % 2 == 0 || k + 1 == levels.len()).map(|(_, v)| *v).collect()
}

/// A copy at every level from copies at some of them, each figure linear between the two
/// nearest; a level outside them is an error
pub fn every_level(levels: &[f64], measured: &[Copy]) -> Result<Vec<Copy>> {
    ensure!(measured.windows(2).all(|w| w[1].base_v > w[0].base_v), "the copies' levels do not rise");
    let (first, last) = match measured {
        [first, .., last] => (first.base_v, last.base_v),
        _ => bail!("{} copies to read the levels between", measured.len()),
    };
    levels
        .iter()
        .map(|&base_v| {
            ensure!(
                (first - 1e-9..=last + 1e-9).contains(&base_v),
                "level {base_v:.3} V lies outside the copies, {first:.3} to {last:.3} V"
            );
            let index = measured.partition_point(|c| c.base_v <= base_v).clamp(1, measured.len() - 1);
            let (a, b) = (&measured[index - 1], &measured[index]);
            let t = (base_v - a.base_v) / (b.base_v - a.base_v);
            let mix = |x: f64, y: f64| x + t * (y - x);
            Ok(Copy {
                base_v,
                hold_a: mix(a.hold_a, b.hold_a),
                rise_k: mix(a.rise_k, b.rise_k),
                cascode_rise_k: mix(a.cascode_rise_k, b.cascode_rise_k),
            })
        })
        .collect()
}

/// The largest change of the base fundamental against the base DC between two passes, over
/// the copies whose i3 is above the grid's floor in the later one. A copy's base DC moves
/// between passes with its hold, so the earlier pass is read at the later one's base DC,
/// linearly between its copies and along its end copies beyond them.
pub fn fundamental_change_pct(before: &[CopyFigures], after: &[CopyFigures]) -> Result<f64> {
    ensure!(before.len() >= 2, "a pass of {} copies", before.len());
    ensure!(before.windows(2).all(|w| w[1].base_v > w[0].base_v), "the base DC of the earlier pass does not rise from copy to copy");
    let largest = after.iter().map(|f| f.i3).fold(0.0, f64::max);
    let mut change: f64 = 0.0;
    for copy in after.iter().filter(|a| a.i3 >= GRID_FLOOR * largest) {
        let index = before.partition_point(|b| b.base_v <= copy.base_v).clamp(1, before.len() - 1);
        let (low, high) = (&before[index - 1], &before[index]);
        let t = (copy.base_v - low.base_v) / (high.base_v - low.base_v);
        let earlier = low.base_phasor.norm() + t * (high.base_phasor.norm() - low.base_phasor.norm());
        change = change.max(100.0 * (copy.base_phasor.norm() / earlier - 1.0).abs());
    }
    Ok(change)
}

/// Fails where a copy's base fundamental moved more than FUNDAMENTAL_SETTLE_PCT into the
/// last pass
pub fn fundamental_settled(change_pct: f64) -> Result<()> {
    ensure!(
        change_pct <= FUNDAMENTAL_SETTLE_PCT,
        "a copy's base fundamental moved {change_pct:.3} % into the last pass, above {FUNDAMENTAL_SETTLE_PCT} %"
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LOWEST_OPTIMUM_V: f64 = 0.1857;
    const HIGHEST_EDGE_V: f64 = 0.517;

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
        let points = grid_voltages(GRID_LAST_V)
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
                    vce_peak_v: 1.5,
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
            vce_peak_v: 1.5,
            settle_pct: 0.0,
        };
        assert!((point.angle_deg() - 60.0).abs() < 1e-9);
        assert!((point.equation_i3() / 0.002 - 1.0).abs() < 1e-6, "{}", point.equation_i3());
    }

    #[test]
    fn one_copy_reads_the_bessel_harmonics_of_an_exponential() {
        // at A/Vt = 8, I3/Imax = 2 I3(8) / exp(8) = 0.15839 and mean/peak = I0(8) / exp(8) =
        // 0.14343; the base current is 1 % of the collector's and the network carries 0.2 uA of it
        let time = times(2);
        let ic: Vec<f64> = time.iter().map(|t| exponential(0.45, 0.2, *t)).collect();
        let ib: Vec<f64> = time.iter().map(|t| 0.01 * exponential(0.45, 0.2, *t)).collect();
        let hold: Vec<f64> = ib.iter().map(|i| i - 0.2e-6).collect();
        let vb: Vec<f64> = time.iter().map(|t| 0.45 + 0.2 * (2.0 * std::f64::consts::PI * FIN * t).cos()).collect();
        let core_vce = vec![1.0; time.len()];
        // the cascode's Vce peaks at 2.1 V once in the kept period and at 2.4 V in the first
        let mut cascode_vce = vec![1.5; time.len()];
        cascode_vce[PERIOD_POINTS + 40] = 2.1;
        cascode_vce[40] = 2.4;
        let f = copy_figures(&time, &[&ic, &ib, &vb, &core_vce, &cascode_vce, &hold], FIN).unwrap();
        assert!((f.i3 / f.peak / 0.15839 - 1.0).abs() < 2e-3, "{}", f.i3 / f.peak);
        assert!((f.mean / f.peak / 0.14343 - 1.0).abs() < 2e-3, "{}", f.mean / f.peak);
        assert!((f.base_current / f.mean - 0.01).abs() < 1e-9);
        assert!((f.base_current - f.hold_a - 0.2e-6).abs() < 1e-12);
        assert!((f.base_v - 0.45).abs() < 1e-9 && (f.base_phasor.norm() - 0.2).abs() < 1e-9);
        // Vce of 1 V on the core and 1.5 V on the cascode, and the peak of the kept period
        assert!((f.core_watts / f.mean - 1.0).abs() < 1e-3 && (f.cascode_watts / f.mean - 1.5).abs() < 2e-3);
        assert_eq!(f.vce_peak_v, 2.1);
        assert!(f.settle_pct < 1e-6);
    }

    #[test]
    fn a_growing_copy_reads_its_change() {
        // a train of 120 degree pulses growing 0.2 % a period
        let time = times(2);
        let pulse = |t: f64, grow: f64| (1.0 + grow * t * FIN) * ((2.0 * std::f64::consts::PI * FIN * t).cos() - 0.5).max(0.0);
        let flat = vec![1e-5; time.len()];
        let steady: Vec<f64> = time.iter().map(|t| pulse(*t, 0.0)).collect();
        let traces = |ic: &[f64]| copy_figures(&time, &[ic, &flat, &flat, &flat, &flat, &flat], FIN);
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
    fn passes_settle_just_inside_the_limit() {
        assert!(fundamental_settled(0.499).is_ok());
        assert!(fundamental_settled(0.501).is_err());
        assert!(fundamental_settled(f64::NAN).is_err());
    }

    fn figures(i3: f64, base_v: f64, fundamental: f64) -> CopyFigures {
        CopyFigures {
            i3,
            peak: 10.0 * i3,
            mean: i3,
            base_current: 1e-6,
            base_v,
            base_phasor: Complex64::new(fundamental, 0.0),
            hold_a: 1e-6,
            core_watts: 1e-3,
            cascode_watts: 1e-3,
            vce_peak_v: 1.5,
            settle_pct: 0.0,
        }
    }

    #[test]
    fn the_largest_change_above_the_floor_counts() {
        // the earlier pass falls from 0.62 to 0.60 V of fundamental over 0.40 to 0.42 V of base
        let before = [figures(1.0, 0.40, 0.62), figures(1.0, 0.41, 0.61), figures(1.0, 0.42, 0.60)];
        // read at 0.405 V it gives 0.615 V, so 0.61746 V is 0.4 % up; at 0.415 V it gives 0.605
        // V, so 0.59895 V is 1 % down; a copy under the floor moves 50 % and is left out
        let after = [figures(1.0, 0.405, 0.61746), figures(1.0, 0.415, 0.59895), figures(0.001, 0.418, 0.9)];
        let change = fundamental_change_pct(&before, &after).unwrap();
        assert!((change - 1.0).abs() < 1e-6, "{change}");
        let swapped = [after[1], after[0], after[2]];
        assert!((fundamental_change_pct(&before, &swapped).unwrap() - 1.0).abs() < 1e-6);
        assert!(fundamental_settled(change).is_err());
        // a copy whose base DC moved with the fundamental along the earlier pass has not moved
        let along = [figures(1.0, 0.4133, 0.6067)];
        assert!(fundamental_change_pct(&before, &along).unwrap() < 1e-9);
        // beyond the end copies the end segment carries on
        let beyond = [figures(1.0, 0.43, 0.59)];
        assert!(fundamental_change_pct(&before, &beyond).unwrap() < 1e-9);
        // an earlier pass whose base DC does not rise fails
        let garbled = [figures(1.0, 0.41, 0.61), figures(1.0, 0.40, 0.62)];
        assert!(fundamental_change_pct(&garbled, &after).is_err());
    }

    fn typ_setup() -> Setup {
        let typ = Corner { name: "typ".into(), process: "tt".into(), vdd: 2.5, temp: 25.0, hbt: None, res: None, cap: None };
        let cell = ".subckt hh_tripler VCC VSS RFIN RFOUT\nXQ3 c3 b3 VSS VSS npn13g2 nx=1 m=4\n\
            XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4\nXCIN b3 RFIN cap_cmim l=18u w=18u\nXR4 b3 nb VSS rppd l=27u w=0.5u\n\
            Cw0 b3 VSS 11f\n.ends\n";
        let core = crate::tripler::probes::find_core(cell).unwrap();
        let feeds = crate::tripler::extraction::Feeds {
            extracted: String::new(),
            drawing: String::new(),
            fingerprint: String::new(),
            split: vec![],
            element: vec![],
        };
        Setup {
            corner: typ,
            temp_c: -40.0,
            core: Form { nx: 4, m: 1, devices: 1 },
            cascode: Form { nx: 4, m: 1, devices: 1 },
            cascode_base_v: 1.92,
            port_v: 0.7962,
            surroundings: Surroundings::new(cell, &core, &feeds).unwrap(),
            held_v: BTreeMap::from([("nb".to_string(), 1.05)]),
            feeds: CopyFeeds::default(),
        }
    }

    #[test]
    fn grid_deck_holds_each_copy_at_its_rise() {
        let setup = typ_setup();
        let copies = [
            Copy { base_v: 0.3, hold_a: 1e-6, rise_k: 10.0, cascode_rise_k: 12.0 },
            Copy { base_v: 0.35, hold_a: -2e-6, rise_k: 12.5, cascode_rise_k: 14.0 },
        ];
        let deck = setup.grid_deck(25e9, &copies).unwrap();
        for line in [
            ".temp -40\nVcc vcc 0 2.5\nVb4 vb4 0 1.92\n",
            "Vs1 s1 0 DC 0 SIN(0 0.7962 2.5e10)\nRs1 s1 rfin_1 50\nVheld1_nb held1_nb 0 1.05\n",
            "XCIN_1 b1 rfin_1 cap_cmim l=18u w=18u\nXR4_1 b1 held1_nb 0 rppd l=27u w=0.5u\nCw0_1 b1 0 11f\n",
            "Ihold1 0 b1 DC -2e-6\nVib1 b1 q1 0\n",
            "XQ1 c1 q1 0 0 npn13G2 Nx=4 m=1 selft=0 dtemp=12.5\nXK1 o1 vb4 c1 0 npn13G2 Nx=4 m=1 selft=0 dtemp=14\n",
            ".ic v(b0)=0.3 v(b1)=0.35\n",
            "wrdata grid.txt ic0 ib0 vb0 vcore0 vcascode0 hold0 ic1 ib1 vb1 vcore1 vcascode1 hold1\n",
            "let vcore1 = v(c1)\nlet vcascode1 = v(o1) - v(c1)\nlet hold1 = i(vib1) - (- i(vheld1_nb))\n",
        ] {
            assert!(deck.contains(line), "{line} in {deck}");
        }
        // with feeds, each in series at its terminal and the Vce taken at the devices
        let wire = |ohm: f64, henry: f64| Wire { ohm, henry };
        let fed = Setup {
            feeds: CopyFeeds { base: wire(0.73, 4.4e-12), collector: wire(0.78, 3.4e-12), emitter: wire(0.1, 0.0), rfout: wire(0.19, 1.3e-12) },
            ..setup
        };
        let deck = fed.grid_deck(25e9, &copies[..1]).unwrap();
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
        // a held node without its quiescent voltage fails
        let mut bare = typ_setup();
        bare.held_v.clear();
        assert!(bare.grid_deck(25e9, &copies).is_err());
    }

    #[test]
    fn the_tank_resonates_at_three_fin() {
        // 150 pH at 75 GHz: C = 1 / ((2 pi 75e9)^2 150e-12) = 30.02 fF, written into the deck
        assert!((tank_farad(25e9) / 30.02e-15 - 1.0).abs() < 1e-3, "{}", tank_farad(25e9));
        let deck = typ_setup().grid_deck(25e9, &[Copy { base_v: 0.3, hold_a: 0.0, rise_k: 0.0, cascode_rise_k: 0.0 }]).unwrap();
        let line = deck.lines().find(|l| l.starts_with("C0 vcc o0 ")).unwrap();
        let farad: f64 = line.split_whitespace().last().unwrap().parse().unwrap();
        assert!((farad / 30.02e-15 - 1.0).abs() < 1e-3, "{line}");
    }

    #[test]
    fn the_grid_spans_every_picked_optimum_angle() {
        // The lowest base for the optimum angle that `hone-harmonic pick` found on this
        // release must lie inside the grid, and the highest upper edge of the window must have
        // ten levels above it.
        let levels = grid_voltages(GRID_LAST_V);
        assert!(levels[0] < LOWEST_OPTIMUM_V, "{:?}", &levels[..2]);
        assert!(levels.iter().filter(|v| **v > HIGHEST_EDGE_V).count() >= 10);
    }

    #[test]
    fn the_first_pass_skips_every_other_level_and_keeps_the_top() {
        let odd = [0.15, 0.16, 0.17, 0.18, 0.19];
        assert_eq!(first_pass_levels(&odd), vec![0.15, 0.17, 0.19]);
        let even = [0.15, 0.16, 0.17, 0.18];
        assert_eq!(first_pass_levels(&even), vec![0.15, 0.17, 0.18]);
    }

    #[test]
    fn every_level_reads_between_the_copies_run() {
        let copy = |base_v: f64, hold_a: f64, rise_k: f64| Copy { base_v, hold_a, rise_k, cascode_rise_k: 2.0 * rise_k };
        let measured = [copy(0.15, 1e-6, 10.0), copy(0.17, 3e-6, 14.0), copy(0.18, -1e-6, 15.0)];
        let copies = every_level(&[0.15, 0.16, 0.17, 0.175, 0.18], &measured).unwrap();
        assert_eq!(copies[0], measured[0]);
        assert!((copies[1].hold_a - 2e-6).abs() < 1e-15 && (copies[1].rise_k - 12.0).abs() < 1e-9 && (copies[1].cascode_rise_k - 24.0).abs() < 1e-9);
        assert!((copies[2].hold_a - 3e-6).abs() < 1e-15);
        // falling as well as rising figures, and the levels kept as asked
        assert!((copies[3].hold_a - 1e-6).abs() < 1e-15 && copies[3].base_v == 0.175);
        assert!(every_level(&[0.14], &measured).is_err() && every_level(&[0.19], &measured).is_err());
        assert!(every_level(&[0.16], &measured[..1]).is_err());
        assert!(every_level(&[0.16], &[measured[1], measured[0]]).is_err());
    }

    #[test]
    fn the_grid_stops_at_a_level_at_or_above_its_top() {
        let top = |v: f64| *grid_voltages(v).last().unwrap();
        assert!((top(0.315) - 0.32).abs() < 1e-12 && grid_voltages(0.315).len() == 18);
        assert!((top(0.32) - 0.32).abs() < 1e-12);
        assert!((top(0.3201) - 0.33).abs() < 1e-12);
        assert!((top(0.9) - GRID_LAST_V).abs() < 1e-12 && grid_voltages(0.9).len() == 51);
        assert_eq!(grid_voltages(0.1).len(), 2);
    }

    #[test]
    fn the_top_lies_a_margin_above_the_laws_landing() {
        // Ib = 1e-4 (VB - 0.1) A is its own average over any amplitude, so from Vnb = 0.515 V
        // through 12 kOhm VB = (0.515 + 12e3 1e-4 0.1) / 2.2 = 0.28864 V
        let vbe: Vec<f64> = (0..=300).map(|k| -1.0 + 0.01 * k as f64).collect();
        let ib: Vec<f64> = vbe.iter().map(|v| 1e-4 * (v - 0.1)).collect();
        let curve = Curve::new(vbe.clone(), vec![0.0; vbe.len()], ib).unwrap();
        let top = grid_top(&curve, 0.6, 0.515, 12e3).unwrap();
        assert!((top - 0.28864 - GRID_MARGIN_V).abs() < 1e-5, "{top}");
        // a landing above the grid or below it is held to its ends
        assert!((grid_top(&curve, 0.6, 0.9, 1.0).unwrap() - GRID_LAST_V - GRID_MARGIN_V).abs() < 1e-9);
        assert!((grid_top(&curve, 0.6, 0.5, 120e3).unwrap() - GRID_FIRST_V - GRID_MARGIN_V).abs() < 1e-9);
        // a sweep too short for the drive fails
        assert!(grid_top(&curve, 1.5, 0.515, 120e3).is_err());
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
