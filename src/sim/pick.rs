//! The base-bias picker and the prediction of the harmonic bench. At each corner and
//! temperature it reads the cell's quiescent point, the core's DC law and the drive from ngspice
//! runs of a netlist of the cell, then runs the driven grid at the band's edges and centre. From
//! the grid it picks the base voltages under drive that the optimum angle and the 80 % window
//! ask for, finds where today's R4 feed lands, and predicts what the bench will measure there.

use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::circuit::Kind;
use crate::design::Design;
use crate::harmonic;
use crate::sim::bias::{self, Quiescent};
use crate::sim::corners::{self, Corner};
use crate::sim::{bench, edge};
use crate::sim::drive;
use crate::sim::predict::{self, CopyFeeds, Form, Grid, Point, Setup, Wire};
use crate::sim::resistor::{self, Scale};
use crate::sim::sizing::Operating;
use crate::sim::surroundings::Surroundings;
use crate::tripler::extraction::{self, Feeds};
use crate::tripler::feeds::{BASE, COLLECTOR, EMITTER, RFOUT};
use crate::tripler::probes::{self, Core};

/// Fraction of the optimum I3/Imax at the edges of the window
pub const WINDOW_PCT: f64 = 100.0 * harmonic::WINDOW_FRACTION;

/// What one corner and temperature gave, with the folder of its runs
#[derive(Debug, Clone)]
pub struct Study {
    pub corner: String,
    pub temp_c: f64,
    pub run: PathBuf,
    pub quiescent: Quiescent,
    /// R4 at the corner, (Vnb - VB3) / Ib,q
    pub r4_ohm: f64,
    pub quiescent_base_current: f64,
    /// The drawn R4 at the corner and at its drawn reference
    pub resistor: Scale,
    pub grids: Vec<Grid>,
}

/// The netlist that the picker simulates, with the feeds' inductances in series, and what the
/// grid's copies take from it
#[derive(Debug, Clone)]
pub struct Cell {
    pub netlist: PathBuf,
    pub fingerprint: String,
    pub core: Core,
    pub surroundings: Surroundings,
    pub feeds: CopyFeeds,
    pub drawn_r4: Kind,
    pub power_dbm: f64,
}

impl Cell {
    /// From a netlist that already carries the inductances, and the list they came from
    pub fn new(design: &Design, netlist: &Path, list: &Feeds) -> Result<Cell> {
        let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
        let core = probes::read_core(netlist)?;
        let surroundings = Surroundings::new(&text, &core, list).with_context(|| format!("netlist {}", netlist.display()))?;
        let drawn_r4 = crate::tripler::build(design).device("R4").context("the design has no R4")?.kind.clone();
        Ok(Cell {
            netlist: netlist.to_path_buf(),
            fingerprint: netlist_fingerprint(&text),
            core,
            surroundings,
            feeds: copy_feeds(list)?,
            drawn_r4,
            power_dbm: design.targets.input_power_dbm,
        })
    }

    /// From the own extraction and its list, with the inductances written into `dir`
    pub fn with_inductance(design: &Design, own: &Path, feeds: &Path, dir: &Path) -> Result<Cell> {
        // a netlist without a core fails before the inductance step writes into the folder
        ensure!(own.exists(), "no netlist at {}", own.display());
        probes::read_core(own)?;
        let (netlist, list) = extraction::write_with_inductance(own, feeds, dir)?;
        Cell::new(design, &netlist, &list)
    }

    /// The study of one corner and temperature at the given frequencies, in `dir`
    pub fn study(&self, dir: &Path, corner: &Corner, temp_c: f64, frequencies_hz: &[f64]) -> Result<Study> {
        study(dir, &self.netlist, &self.core, &self.surroundings, self.feeds, &self.drawn_r4, corner, temp_c, self.power_dbm, frequencies_hz)
    }

    /// The bench's prediction at one point, from a study at that frequency alone in `dir`
    pub fn predict(&self, dir: &Path, corner: &Corner, temp_c: f64, fin_hz: f64) -> Result<Predicted> {
        self.study(dir, corner, temp_c, &[fin_hz])?.predicted(fin_hz)
    }
}

/// A fingerprint of a netlist's elements, its comment lines left out, so that the bench's
/// copy of the own extraction and the picker's give the same one
pub fn netlist_fingerprint(text: &str) -> String {
    let lines: Vec<&str> = text.lines().map(str::trim_end).filter(|l| !l.is_empty() && !l.starts_with('*')).collect();
    extraction::fingerprint(lines.join("\n").as_bytes())
}

/// The temperatures and input frequencies that a prediction may be asked for: the spans of
/// the rows on the bench's figures
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ranges {
    pub temp_c: (f64, f64),
    pub fin_hz: (f64, f64),
}

impl Ranges {
    pub fn of(temps: &[f64], fins: &[f64]) -> Result<Ranges> {
        let span = |values: &[f64], what: &str| -> Result<(f64, f64)> {
            ensure!(!values.is_empty(), "the rows name no {what}");
            Ok((values.iter().copied().fold(f64::INFINITY, f64::min), values.iter().copied().fold(f64::NEG_INFINITY, f64::max)))
        };
        Ok(Ranges { temp_c: span(temps, "temperatures")?, fin_hz: span(fins, "input frequencies")? })
    }

    /// From the rows of the limits file
    pub fn read() -> Result<Ranges> {
        let (temps, fins) = corners::row_points(Path::new(corners::LIMITS), PREDICTION_ROW)?;
        Ranges::of(&temps, &fins)
    }

    /// Fails outside the ranges, ends included
    pub fn check(&self, temp_c: f64, fin_hz: f64) -> Result<()> {
        let (low, high) = self.temp_c;
        ensure!((low..=high).contains(&temp_c), "{temp_c} C lies outside the specification's {low} to {high} C");
        let (low, high) = self.fin_hz;
        ensure!(
            (low..=high).contains(&fin_hz) || bench::same_frequency(fin_hz, low) || bench::same_frequency(fin_hz, high),
            "{} GHz lies outside the specification's {} to {} GHz",
            fin_hz / 1e9,
            low / 1e9,
            high / 1e9
        );
        Ok(())
    }
}

/// The row whose points the prediction file must hold
pub const PREDICTION_ROW: &str = "i3_prediction";

/// Runs the quiescent point, the drawn R4 alone, the DC law, the drive and the driven grids of
/// one corner and temperature in `dir`.
#[allow(clippy::too_many_arguments)]
pub fn study(
    dir: &Path,
    netlist: &Path,
    core: &Core,
    surroundings: &Surroundings,
    feeds: CopyFeeds,
    drawn_r4: &Kind,
    corner: &Corner,
    temp_c: f64,
    power_dbm: f64,
    frequencies_hz: &[f64],
) -> Result<Study> {
    let (nx, m) = core.form()?;
    let form = Form { nx, m, devices: core.units.len() as u32 };
    let cascode = Form { nx: core.cascode.nx, m: core.cascode.m, devices: 1 };
    let (quiescent, held_v) = bias::measure_quiescent(&dir.join("op"), netlist, core, corner, temp_c, &surroundings.held)?;
    let resistor = resistor::measure(&dir.join("resistor"), drawn_r4, corner, temp_c, quiescent.vnb_v, quiescent.vb3_v)?;
    let rise = form.rise_k(quiescent.vce3_v * quiescent.iq_a);
    let curve = bias::measure_curve(&dir.join("sweep"), corner, temp_c, quiescent.vce3_v, form, rise)?;
    let r4_ohm = quiescent.base_feed_ohm(&curve)?;
    let quiescent_base_current = curve.base_current(quiescent.vb3_v)?;
    let drives = drive::measure(netlist, &dir.join("drive"), corner, temp_c, power_dbm, frequencies_hz)?;
    let setup = Setup {
        corner: corner.clone(),
        temp_c,
        core: form,
        cascode,
        cascode_base_v: quiescent.vb4_v,
        port_v: drive::open_circuit_amplitude(power_dbm, drive::PORT_OHM),
        surroundings: surroundings.clone(),
        held_v,
        feeds,
    };
    let mut grids = Vec::new();
    for drive in &drives {
        let folder = dir.join(format!("grid_{}", drive.frequency_hz / 1e9));
        let top = predict::grid_top(&curve, drive.base_amplitude_v(), quiescent.vnb_v, r4_ohm)?;
        grids.push(predict::settled_grid(&folder, &setup, drive.frequency_hz, drive.base_amplitude_v(), &curve, quiescent.vce3_v, top)?);
    }
    Ok(Study {
        corner: corner.name.clone(),
        temp_c,
        run: dir.to_path_buf(),
        quiescent,
        r4_ohm,
        quiescent_base_current,
        resistor,
        grids,
    })
}

/// The copies' feeds from the own extraction's list, each with its units joined
pub fn copy_feeds(feeds: &Feeds) -> Result<CopyFeeds> {
    let wire = |name: &str| -> Result<Wire> {
        let (ohm, henry) = feeds.lumped(name)?;
        Ok(Wire { ohm, henry })
    };
    Ok(CopyFeeds { base: wire(BASE)?, collector: wire(COLLECTOR)?, emitter: wire(EMITTER)?, rfout: wire(RFOUT)? })
}

/// The prediction of the harmonic bench at one point, and the driven start that the bench
/// takes from it
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Predicted {
    pub corner: String,
    pub temp: f64,
    pub fin: f64,
    pub run: String,
    pub base_amplitude_v: f64,
    pub base_dc_v: f64,
    pub core_dc_ma: f64,
    pub i3_ma: f64,
    pub imax_ma: f64,
    pub angle_deg: f64,
    pub equation_i3_ma: f64,
    pub i3_opt_pct: f64,
    pub unit_rise_k: f64,
    pub cascode_rise_k: f64,
}

impl Study {
    fn grid(&self, fin_hz: f64) -> Result<&Grid> {
        self.grids
            .iter()
            .find(|g| bench::same_frequency(g.fin_hz, fin_hz))
            .with_context(|| format!("no grid at {} GHz", fin_hz / 1e9))
    }

    /// Where R4 puts the base under drive at one frequency
    pub fn landing(&self, fin_hz: f64) -> Result<Point> {
        self.grid(fin_hz)?.self_bias(self.quiescent.vnb_v, self.r4_ohm)
    }

    /// The bench's prediction at one frequency
    pub fn predicted(&self, fin_hz: f64) -> Result<Predicted> {
        self.predicted_at(fin_hz, &self.landing(fin_hz)?)
    }

    /// The bench's prediction at a point of the grid at one frequency
    pub fn predicted_at(&self, fin_hz: f64, point: &Point) -> Result<Predicted> {
        Ok(Predicted {
            corner: self.corner.clone(),
            temp: self.temp_c,
            fin: fin_hz,
            run: self.run.display().to_string(),
            base_amplitude_v: point.amplitude_v,
            base_dc_v: point.base_v,
            core_dc_ma: 1e3 * point.mean,
            i3_ma: 1e3 * point.i3,
            imax_ma: 1e3 * point.peak,
            angle_deg: point.angle_deg(),
            equation_i3_ma: 1e3 * point.equation_i3(),
            i3_opt_pct: point.opt_pct(),
            unit_rise_k: point.rise_k,
            cascode_rise_k: point.cascode_rise_k,
        })
    }

    /// The base voltage under drive for the optimum angle, the lowest where the angle rises
    /// through it
    pub fn optimum_base(&self, fin_hz: f64) -> Result<Option<f64>> {
        let crossings = self.grid(fin_hz)?.crossings(Point::angle_deg, harmonic::optimum().angle_deg)?;
        Ok(crossings.into_iter().find(|c| c.1).map(|c| c.0))
    }

    /// The highest base voltage of the settled grid at one frequency
    pub fn grid_top(&self, fin_hz: f64) -> Result<f64> {
        let points = &self.grid(fin_hz)?.points;
        Ok(points[points.len() - 1].base_v)
    }

    /// The grid's point at one base voltage
    pub fn grid_at(&self, fin_hz: f64, base_v: f64) -> Result<Point> {
        self.grid(fin_hz)?.at(base_v)
    }

    /// The grid's slope of i3_opt_pct against the base voltage under drive, in points a volt,
    /// over a millivolt either side
    pub fn opt_slope(&self, fin_hz: f64, base_v: f64) -> Result<f64> {
        let half = 0.5e-3;
        Ok((self.grid_at(fin_hz, base_v + half)?.opt_pct() - self.grid_at(fin_hz, base_v - half)?.opt_pct()) / (2.0 * half))
    }

    /// How the table shows an optimum angle that the grid does not hold: below its bottom where
    /// the angle there is already wider, else none
    pub fn below_grid(&self, fin_hz: f64) -> String {
        match self.grid(fin_hz) {
            Ok(grid) if grid.points[0].angle_deg() > harmonic::optimum().angle_deg => format!("<{:.3}", grid.points[0].base_v),
            _ => "none".to_string(),
        }
    }

    /// The 80 % window that holds the largest i3: the highest run of base voltages under drive
    /// where i3 is at least 80 % of the optimum, if the grid reaches it
    pub fn window(&self, fin_hz: f64) -> Result<Option<Window>> {
        let grid = self.grid(fin_hz)?;
        window_of(grid)
    }

    /// The lowest base voltage under drive where the largest Vce of the core or its cascode
    /// reaches `limit_v`, the grid's bottom where it is over the limit there already, or None
    /// where the grid stays under it
    pub fn vce_edge(&self, fin_hz: f64, limit_v: f64) -> Result<Option<f64>> {
        vce_edge_of(self.grid(fin_hz)?, limit_v)
    }

    /// The upper edge of the target: the lower of the window's upper edge and the Vce edge, or
    /// None where the window has no upper edge inside the grid
    pub fn target_edge(&self, fin_hz: f64, limit_v: f64) -> Result<Option<f64>> {
        let Some(Window { high_v: Some(high), .. }) = self.window(fin_hz)? else { return Ok(None) };
        Ok(Some(self.vce_edge(fin_hz, limit_v)?.map_or(high, |vce| vce.min(high))))
    }

    /// The drawn R4 that puts the base on the window's upper edge at each of `frequencies`, the
    /// largest of them, so that no frequency of the band lands above its edge; None where an
    /// edge is open or no R4 reaches it
    pub fn base_feed_for_window(&self, frequencies_hz: &[f64]) -> Result<Option<f64>> {
        let mut largest: Option<f64> = None;
        for fin in frequencies_hz {
            let Some(Window { high_v: Some(edge), .. }) = self.window(*fin)? else { return Ok(None) };
            let Some(r4) = self.base_feed_for(*fin, edge)? else { return Ok(None) };
            largest = Some(largest.map_or(r4, |l: f64| l.max(r4)));
        }
        Ok(largest)
    }

    /// Where another R4 puts the base under drive, from the mirror's own quiescent point at that
    /// R4 and R3 = m R4: NB of that point and the drawn R4 at this corner and temperature
    pub fn landing_with(&self, fin_hz: f64, operating: &Operating) -> Result<Point> {
        ensure!(
            operating.corner == self.corner && operating.temp_c == self.temp_c,
            "the operating point of {} at {} C lands at {} and {} C",
            operating.corner,
            operating.temp_c,
            self.corner,
            self.temp_c
        );
        self.grid(fin_hz)?.self_bias(operating.sized.vnb_v, self.resistor.at_corner(operating.r4_ohm))
    }

    /// The drawn R4 that lands the base on `target` under drive. The mirror holds the quiescent
    /// base at VBq whatever R4 is, so the base under drive is VBq - R4 (Ib,drive - Ib,q) with R4
    /// at the corner, and a target that asks for less base current than the quiescent one, or
    /// for a base above VBq, has no R4.
    pub fn base_feed_for(&self, fin_hz: f64, target_v: f64) -> Result<Option<f64>> {
        let driven = self.grid(fin_hz)?.at(target_v)?.base_current;
        let at_corner = base_feed(self.quiescent.vb3_v, self.quiescent_base_current, target_v, driven);
        Ok(at_corner.map(|r4| self.resistor.to_drawn(r4)))
    }
}

/// The corners and temperatures where the picker holds the base at its window's upper edges
/// in the harmonic bench, the worst of each temperature
pub const EDGE_POINTS: [(&str, f64); 5] = [("fast", -40.0), ("hbt_bcs", -40.0), ("typ", 25.0), ("slow", 125.0), ("hbt_wcs", 125.0)];

/// The window's upper edge of a study at one frequency against the harmonic bench with the
/// core's base held there, each held run in its own folder under `dir`; None where the window
/// has no upper edge. The choke starts with R4's current less the grid's base current under
/// drive at the held base, and each run starts from the grid's point there.
pub fn check_edge(study: &Study, fin_hz: f64, netlist: &Path, feeds: &Path, dir: &Path) -> Result<Option<edge::Check>> {
    let Some(Window { high_v: Some(edge_v), .. }) = study.window(fin_hz)? else { return Ok(None) };
    let corner = corners::find(Path::new(corners::LIMITS), &study.corner)?;
    let bench_body = Path::new(bench::BENCH);
    let mut count = 0;
    let check = edge::confirm(edge_v, |base_v| {
        count += 1;
        let folder = dir.join(format!("run{count}"));
        crate::output::create_folder(&folder)?;
        // ngspice runs inside the folder, so the deck must name its header by a whole path
        let folder = folder.canonicalize().with_context(|| format!("cannot resolve {}", folder.display()))?;
        let header = folder.join("header.spice");
        crate::output::write(&header, &format!("{}.param fin = {fin_hz:e}\n", corner.bench_head(study.temp_c)))?;
        let point = study.grid_at(fin_hz, base_v)?;
        let predicted = study.predicted_at(fin_hz, &point)?;
        let current_a = (study.quiescent.vnb_v - base_v) / study.r4_ohm - point.base_current;
        let held = bench::Held { base_v, choke_henry: bench::HELD_CHOKE_HENRY, current_a };
        let run = bench::Point { folder, header, netlist: netlist.to_path_buf(), corner: study.corner.clone(), temp_c: study.temp_c };
        let report = bench::run_held(&run, fin_hz, bench_body, &predicted, feeds, &held)?;
        edge::HeldFigure::of(&report, &predicted)
    })
    .with_context(|| format!("held-base check of {} at {} C and {} GHz in {}", study.corner, study.temp_c, fin_hz / 1e9, dir.display()))?;
    Ok(Some(check))
}

/// One drawn R4 for every study: the largest that any of them needs for its window's upper
/// edges, or None where one of them has no such R4
pub fn base_feed_for_every(studies: &[Study], frequencies_hz: &[f64]) -> Result<Option<f64>> {
    let mut largest: Option<f64> = None;
    for study in studies {
        let Some(r4) = study.base_feed_for_window(frequencies_hz)? else { return Ok(None) };
        largest = Some(largest.map_or(r4, |l: f64| l.max(r4)));
    }
    Ok(largest)
}

/// The base voltages under drive that give at least 80 % of the optimum. An edge is None
/// where the window runs past that end of the settled grid.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub low_v: Option<f64>,
    pub high_v: Option<f64>,
    pub bottom_v: f64,
    pub top_v: f64,
}

impl std::fmt::Display for Window {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self.low_v {
            Some(low) => write!(f, "{low:.3}")?,
            None => write!(f, "<{:.3}", self.bottom_v)?,
        }
        match self.high_v {
            Some(high) => write!(f, " to {high:.3}"),
            None => write!(f, " to >{:.3}", self.top_v),
        }
    }
}

/// The highest window of a grid
pub fn window_of(grid: &Grid) -> Result<Option<Window>> {
    let crossings = grid.crossings(Point::opt_pct, WINDOW_PCT)?;
    let (bottom_v, top_v) = (grid.points[0].base_v, grid.points[grid.points.len() - 1].base_v);
    let top_inside = grid.points[grid.points.len() - 1].opt_pct() >= WINDOW_PCT;
    let (high_v, below) = if top_inside {
        (None, crossings.len())
    } else {
        match crossings.iter().rposition(|c| !c.1) {
            Some(index) => (Some(crossings[index].0), index),
            None => return Ok(None),
        }
    };
    let low_v = crossings[..below].iter().rev().find(|c| c.1).map(|c| c.0);
    Ok(Some(Window { low_v, high_v, bottom_v, top_v }))
}

/// The Vce edge of a grid
pub fn vce_edge_of(grid: &Grid, limit_v: f64) -> Result<Option<f64>> {
    if grid.points[0].vce_peak_v >= limit_v {
        return Ok(Some(grid.points[0].base_v));
    }
    let crossings = grid.crossings(|p| p.vce_peak_v, limit_v)?;
    Ok(crossings.into_iter().find(|c| c.1).map(|c| c.0))
}

/// R4 = (VBq - VB) / (Ib,drive - Ib,q), or None where no positive R4 gives it
pub fn base_feed(quiescent_v: f64, quiescent_current: f64, target_v: f64, driven_current: f64) -> Option<f64> {
    let drop = quiescent_v - target_v;
    let excess = driven_current - quiescent_current;
    (drop > 0.0 && excess > 0.0).then(|| drop / excess)
}

/// The prediction file that `pick` writes and the bench reads
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Predictions {
    pub netlist: String,
    /// netlist_fingerprint of the netlist that the points come from
    pub fingerprint: String,
    pub point: Vec<Predicted>,
}

impl Predictions {
    pub fn read(path: &Path) -> Result<Predictions> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the prediction file {}; `make predict` writes it", path.display()))?;
        let predictions: Predictions =
            toml::from_str(&text).with_context(|| format!("the prediction file {} is garbled", path.display()))?;
        ensure!(!predictions.point.is_empty(), "the prediction file {} holds no point", path.display());
        Ok(predictions)
    }

    /// The prediction at one point for the netlist of that fingerprint, if the file holds it
    pub fn for_netlist(&self, fingerprint: &str, corner: &str, temp_c: f64, fin_hz: f64) -> Option<&Predicted> {
        if self.fingerprint != fingerprint {
            return None;
        }
        self.find(corner, temp_c, fin_hz).ok()
    }

    /// The prediction at one corner, temperature and frequency; any other is an error
    pub fn find(&self, corner: &str, temp_c: f64, fin_hz: f64) -> Result<&Predicted> {
        self.point
            .iter()
            .find(|p| p.corner == corner && (p.temp - temp_c).abs() < 1e-9 && bench::same_frequency(p.fin, fin_hz))
            .with_context(|| {
                format!(
                    "no prediction for {corner} at {temp_c} C and {} GHz in the file made from {}",
                    fin_hz / 1e9,
                    self.netlist
                )
            })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::sim::measure;

    /// A grid whose i3_opt_pct follows `levels` at 10 mV steps from 0.2 V
    fn grid_of(levels: &[f64]) -> Grid {
        let ratio = measure::specified_optimum_ratio();
        let points = levels
            .iter()
            .enumerate()
            .map(|(k, pct)| Point {
                base_v: 0.2 + 0.01 * k as f64,
                i3: pct / 100.0 * ratio * 0.01,
                peak: 0.01,
                mean: 0.002,
                base_current: 1e-6 * (k + 1) as f64,
                amplitude_v: 0.6,
                rise_k: 10.0,
                cascode_rise_k: 10.0,
                vce_peak_v: 1.5,
                settle_pct: 0.0,
            })
            .collect();
        Grid::new(25e9, points).unwrap()
    }

    /// A study at two frequencies, its grids from `grid_of`, with a quiescent base of 0.9 V,
    /// 1 uA of quiescent base current and an rppd at 1.2 times its drawn value
    fn study_of(at_25: &[f64], at_28: &[f64], base_scale_28: f64) -> Study {
        let mut high = grid_of(at_28);
        high.fin_hz = 28e9;
        for point in &mut high.points {
            point.base_current *= base_scale_28;
        }
        Study {
            corner: "typ".into(),
            temp_c: 25.0,
            run: PathBuf::from("run"),
            quiescent: Quiescent { vnb_v: 1.0, vb3_v: 0.9, vce3_v: 1.0, iq_a: 2.5e-3, vb4_v: 1.9 },
            r4_ohm: 100e3,
            quiescent_base_current: 1e-6,
            resistor: Scale::new(120e3, 100e3, Path::new("run/resistor")).unwrap(),
            grids: vec![grid_of(at_25), high],
        }
    }

    #[test]
    fn the_band_takes_the_larger_r4_in_either_order() {
        // both windows end at 0.225 V, where the grid's base current is 3.5 uA: R4 = 0.675 V /
        // 2.5 uA = 270 kOhm at the corner at 25 GHz; at 28 GHz the current is scaled by 2
        // (0.675 V / 6 uA = 112.5 kOhm, so 25 GHz binds) or by 0.5 (0.675 V / 0.75 uA = 900
        // kOhm, so 28 GHz binds). Drawn, over the factor 1.2: 225 and 750 kOhm.
        let levels = [70.0, 90.0, 90.0, 70.0];
        let low_binds = study_of(&levels, &levels, 2.0).base_feed_for_window(&[25e9, 28e9]).unwrap().unwrap();
        let high_binds = study_of(&levels, &levels, 0.5).base_feed_for_window(&[25e9, 28e9]).unwrap().unwrap();
        assert!((low_binds / 225e3 - 1.0).abs() < 1e-3, "{low_binds}");
        assert!((high_binds / 750e3 - 1.0).abs() < 1e-3, "{high_binds}");
        for order in [[25e9, 28e9], [28e9, 25e9]] {
            assert_eq!(study_of(&levels, &levels, 2.0).base_feed_for_window(&order).unwrap(), Some(low_binds));
        }
        // a window open at the top has no edge to land on
        assert_eq!(study_of(&levels, &[70.0, 90.0, 90.0], 1.0).base_feed_for_window(&[25e9, 28e9]).unwrap(), None);
    }

    #[test]
    fn every_corner_takes_the_largest_r4_in_either_order() {
        // 225 kOhm drawn for a study whose 28 GHz grid draws twice the current, 750 kOhm for
        // one that draws half, as in the band's test
        let levels = [70.0, 90.0, 90.0, 70.0];
        let (hot, cold) = (study_of(&levels, &levels, 2.0), study_of(&levels, &levels, 0.5));
        for pair in [[hot.clone(), cold.clone()], [cold.clone(), hot.clone()]] {
            let r4 = base_feed_for_every(&pair, &[25e9, 28e9]).unwrap().unwrap();
            assert!((r4 / 750e3 - 1.0).abs() < 1e-3, "{r4}");
        }
        // 270 kOhm at a corner whose rppd is 0.9 of drawn is 300 kOhm drawn, and binds over
        // 280 kOhm at a corner whose rppd is 1.2 of drawn, 233.3 kOhm drawn
        let mut low_sheet = study_of(&levels, &levels, 2.0);
        low_sheet.resistor = Scale::new(90e3, 100e3, Path::new("run/resistor")).unwrap();
        let mut high_sheet = study_of(&levels, &levels, 2.0);
        high_sheet.quiescent.vb3_v = 0.925;
        for pair in [[low_sheet.clone(), high_sheet.clone()], [high_sheet.clone(), low_sheet.clone()]] {
            let r4 = base_feed_for_every(&pair, &[25e9, 28e9]).unwrap().unwrap();
            assert!((r4 / 300e3 - 1.0).abs() < 1e-3, "{r4}");
        }
        let high_alone = base_feed_for_every(&[high_sheet], &[25e9, 28e9]).unwrap().unwrap();
        assert!((high_alone / 233.33e3 - 1.0).abs() < 1e-3, "{high_alone}");
        let open = study_of(&levels, &[70.0, 90.0, 90.0], 1.0);
        assert_eq!(base_feed_for_every(&[hot, open], &[25e9, 28e9]).unwrap(), None);
        assert!(base_feed_for_every(&[], &[25e9]).unwrap().is_none());
    }

    #[test]
    fn another_r4_lands_from_its_own_mirror_point_and_the_corner_factor() {
        // the grid's base current is 1e-4 (VB - 0.19) A; 100 kOhm drawn is 120 kOhm at the
        // corner, so VB = (Vnb + 120e3 1e-4 0.19) / 13 = 0.215 V from Vnb = 0.515 V
        let study = study_of(&[70.0, 90.0, 90.0, 70.0], &[70.0, 90.0, 90.0, 70.0], 1.0);
        let at = |vnb_v: f64| Quiescent { vnb_v, vb3_v: 0.9, vce3_v: 1.0, iq_a: 2.5e-3, vb4_v: 1.9 };
        let operating = Operating {
            corner: "typ".into(),
            temp_c: 25.0,
            r4_ohm: 100e3,
            sized: at(0.515),
            drawn: at(0.6),
            run: PathBuf::from("run"),
        };
        let point = study.landing_with(25e9, &operating).unwrap();
        assert!((point.base_v - 0.215).abs() < 1e-4, "{point:?}");
        // the drawn cell's NB plays no part
        let other_drawn = Operating { drawn: at(0.7), ..operating.clone() };
        assert_eq!(study.landing_with(25e9, &other_drawn).unwrap().base_v, point.base_v);
        // at the drawn value, 100 kOhm, the base would sit at (0.515 + 1.9) / 11 = 0.2195 V
        let mut unscaled = study.clone();
        unscaled.resistor = Scale::new(100e3, 100e3, Path::new("run/resistor")).unwrap();
        assert!((unscaled.landing_with(25e9, &operating).unwrap().base_v - 0.21955).abs() < 1e-4);
        let elsewhere = Operating { temp_c: 125.0, ..operating };
        assert!(study.landing_with(25e9, &elsewhere).is_err());
    }

    #[test]
    fn window_edges_lie_just_inside_the_levels() {
        // 70, 90, 90, 70: the window runs from 0.205 to 0.225 V
        let window = window_of(&grid_of(&[70.0, 90.0, 90.0, 70.0])).unwrap().unwrap();
        assert!((window.low_v.unwrap() - 0.205).abs() < 1e-6 && (window.high_v.unwrap() - 0.225).abs() < 1e-6, "{window:?}");
        // just inside and just outside 80 % at the top
        let inside = window_of(&grid_of(&[70.0, 90.0, 80.001])).unwrap().unwrap();
        assert_eq!(inside.high_v, None);
        assert_eq!(inside.to_string(), "0.205 to >0.220");
        let outside = window_of(&grid_of(&[70.0, 90.0, 79.999])).unwrap().unwrap();
        assert!((outside.high_v.unwrap() - 0.22).abs() < 1e-5, "{outside:?}");
        assert_eq!(window_of(&grid_of(&[70.0, 79.9, 70.0])).unwrap(), None);
    }

    #[test]
    fn the_optimum_angle_is_found_only_inside_the_grid() {
        // angle = 180 pi mean / peak; a mean of 0.1451 of the peak is 82.03 degrees
        let with_means = |means: &[f64]| {
            let mut grid = grid_of(&vec![90.0; means.len()]);
            for (point, mean) in grid.points.iter_mut().zip(means) {
                point.mean = mean * point.peak;
            }
            let mut study = study_of(&[90.0, 90.0], &[90.0, 90.0], 1.0);
            grid.fin_hz = 26.5e9;
            study.grids.push(grid);
            study
        };
        let optimum = harmonic::optimum().angle_deg / (180.0 * std::f64::consts::PI);
        let inside = with_means(&[0.10, optimum + 1e-4]).optimum_base(26.5e9).unwrap().unwrap();
        assert!(inside < 0.21 && inside > 0.209, "{inside}");
        assert_eq!(with_means(&[0.10, optimum - 1e-4]).optimum_base(26.5e9).unwrap(), None);
        assert_eq!(with_means(&[optimum + 1e-4, 0.2]).optimum_base(26.5e9).unwrap(), None);
        assert_eq!(with_means(&[optimum + 1e-4, 0.2]).below_grid(26.5e9), "<0.200");
    }

    #[test]
    fn the_window_is_the_highest_run() {
        // above 80 % at the bottom, a dip, and a second run higher up
        let window = window_of(&grid_of(&[85.0, 70.0, 90.0, 90.0, 60.0])).unwrap().unwrap();
        assert!((window.low_v.unwrap() - 0.215).abs() < 1e-6, "{window:?}");
        assert!((window.high_v.unwrap() - 0.2333).abs() < 1e-3, "{window:?}");
        let open_below = window_of(&grid_of(&[85.0, 90.0, 60.0])).unwrap().unwrap();
        assert_eq!(open_below.low_v, None);
        assert_eq!(open_below.to_string(), "<0.200 to 0.213");
    }

    #[test]
    fn the_vce_edge_is_the_lowest_rise_through_the_limit() {
        // Vce peaks of 1.9, 1.98, 2.02 and 2.1 V at 0.2 to 0.23 V: 2.0 V at 0.215 V
        let with_peaks = |peaks: &[f64]| {
            let mut grid = grid_of(&vec![90.0; peaks.len()]);
            for (point, peak) in grid.points.iter_mut().zip(peaks) {
                point.vce_peak_v = *peak;
            }
            grid
        };
        let edge = vce_edge_of(&with_peaks(&[1.9, 1.98, 2.02, 2.1]), 2.0).unwrap().unwrap();
        assert!((edge - 0.215).abs() < 1e-6, "{edge}");
        // just under the limit at the top, and over it at the bottom already
        assert_eq!(vce_edge_of(&with_peaks(&[1.9, 1.98, 1.999]), 2.0).unwrap(), None);
        assert_eq!(vce_edge_of(&with_peaks(&[2.001, 2.1]), 2.0).unwrap(), Some(0.2));
    }

    #[test]
    fn the_target_takes_the_lower_edge_in_either_order() {
        // the window's upper edge lies at 0.225 V; a Vce edge at 0.215 V binds, one at
        // 0.2333 V does not, and a grid under the limit leaves the window's edge
        let mut study = study_of(&[70.0, 90.0, 90.0, 70.0], &[70.0, 90.0, 90.0, 70.0], 1.0);
        for (peaks, expected) in [([1.9, 1.98, 2.02, 2.1], 0.215), ([1.9, 1.95, 1.98, 2.01], 0.225), ([1.9, 1.9, 1.9, 1.9], 0.225)] {
            for (point, peak) in study.grids[0].points.iter_mut().zip(peaks) {
                point.vce_peak_v = peak;
            }
            let target = study.target_edge(25e9, 2.0).unwrap().unwrap();
            assert!((target - expected).abs() < 1e-6, "{peaks:?}: {target}");
        }
        let open = study_of(&[70.0, 90.0, 90.0], &[70.0, 90.0, 90.0], 1.0);
        assert_eq!(open.target_edge(25e9, 2.0).unwrap(), None);
    }

    #[test]
    fn the_slope_is_the_grids() {
        // 70, 90, 90, 70 % at 10 mV steps: 2000 points a volt rising, then falling
        let study = study_of(&[70.0, 90.0, 90.0, 70.0], &[70.0, 90.0, 90.0, 70.0], 1.0);
        assert!((study.opt_slope(25e9, 0.205).unwrap() - 2000.0).abs() < 1e-6);
        assert!((study.opt_slope(25e9, 0.225).unwrap() + 2000.0).abs() < 1e-6);
        assert!(study.opt_slope(25e9, 0.2302).is_err());
    }

    #[test]
    fn ranges_hold_their_ends_and_refuse_just_past_them() {
        let ranges = Ranges::of(&[125.0, -40.0, 25.0], &[28e9, 25e9]).unwrap();
        assert_eq!(ranges, Ranges { temp_c: (-40.0, 125.0), fin_hz: (25e9, 28e9) });
        for (temp, fin) in [(-40.0, 25e9), (125.0, 28e9), (60.0, 26.5e9)] {
            assert!(ranges.check(temp, fin).is_ok(), "{temp} C {fin} Hz");
        }
        for (temp, fin, phrase) in [(-40.01, 25e9, "-40.01 C"), (125.01, 25e9, "125.01 C"), (25.0, 24.99e9, "24.99 GHz"), (25.0, 28.01e9, "28.01 GHz")] {
            let message = format!("{:#}", ranges.check(temp, fin).unwrap_err());
            assert!(message.contains(phrase), "{message}");
        }
        assert!(Ranges::of(&[], &[25e9]).is_err() && Ranges::of(&[25.0], &[]).is_err());
    }

    #[test]
    fn the_fingerprint_leaves_out_comments_and_follows_every_element() {
        let netlist = "* written by one run\n.subckt hh_tripler A B\nR1 A B 1k\n.ends\n";
        let other_comments = "* written elsewhere\n* at another time\n.subckt hh_tripler A B\nR1 A B 1k   \n\n.ends\n";
        assert_eq!(netlist_fingerprint(netlist), netlist_fingerprint(other_comments));
        assert_ne!(netlist_fingerprint(netlist), netlist_fingerprint(&netlist.replace("1k", "1.1k")));
        assert_ne!(netlist_fingerprint(netlist), netlist_fingerprint(&netlist.replace("R1 A B", "R1 B A")));
    }

    #[test]
    fn the_file_serves_only_its_own_netlist_and_points() {
        let point = Predicted {
            corner: "typ".into(),
            temp: 25.0,
            fin: 25e9,
            run: "run".into(),
            base_amplitude_v: 0.63,
            base_dc_v: 0.43,
            core_dc_ma: 3.2,
            i3_ma: 2.46,
            imax_ma: 16.3,
            angle_deg: 111.0,
            equation_i3_ma: 2.57,
            i3_opt_pct: 83.0,
            unit_rise_k: 10.0,
            cascode_rise_k: 12.0,
        };
        let file = Predictions { netlist: "cell.spice".into(), fingerprint: "00ff".into(), point: vec![point.clone()] };
        assert_eq!(file.for_netlist("00ff", "typ", 25.0, 25e9), Some(&point));
        assert_eq!(file.for_netlist("00fe", "typ", 25.0, 25e9), None);
        assert_eq!(file.for_netlist("00ff", "typ", 60.0, 25e9), None);
        assert_eq!(file.for_netlist("00ff", "typ", 25.0, 26.5e9), None);
        assert_eq!(file.for_netlist("00ff", "slow", 25.0, 25e9), None);
    }

    #[test]
    fn base_feed_matches_a_hand_value() {
        // 50 mV below a quiescent base, with 12 uA driven against 10 uA quiescent: 25 kOhm
        let r4 = base_feed(0.45, 10e-6, 0.40, 12e-6).unwrap();
        assert!((r4 - 25e3).abs() < 1e-6, "{r4}");
        // a target that needs less base current than the quiescent one has no R4
        assert_eq!(base_feed(0.45, 10e-6, 0.40, 9.9e-6), None);
        // nor has a target above the quiescent base
        assert_eq!(base_feed(0.45, 10e-6, 0.46, 12e-6), None);
    }
}
