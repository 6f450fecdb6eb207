//! The base-bias picker and the prediction of the harmonic bench. At each corner and
//! temperature it reads the cell's quiescent point, the core's DC law and the drive from ngspice
//! runs of a netlist of the cell, then runs the driven grid at the band's edges and centre. From
//! the grid it picks the base voltages under drive that the optimum angle and the 80 % window
//! ask for, finds where today's R4 feed lands, and predicts what the bench will measure there.

use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};
use serde::{Deserialize, Serialize};

use crate::harmonic;
use crate::sim::bias::{self, Quiescent};
use crate::sim::corners::Corner;
use crate::sim::drive;
use crate::sim::predict::{self, Copy, CopyFeeds, Form, Grid, Point, Setup, Wire};
use crate::tripler::extraction::Feeds;
use crate::tripler::feeds::{BASE, COLLECTOR, EMITTER, RFOUT};
use crate::tripler::probes::Core;

/// Fraction of the optimum I3/Imax at the edges of the window
pub const WINDOW_PCT: f64 = 100.0 * harmonic::WINDOW_FRACTION;

/// What one corner and temperature gave, with the folder of its runs
#[derive(Debug, Clone)]
pub struct Study {
    pub corner: String,
    pub temp_c: f64,
    pub run: PathBuf,
    pub quiescent: Quiescent,
    pub r4_ohm: f64,
    pub quiescent_base_current: f64,
    pub grids: Vec<Grid>,
}

/// Runs the quiescent point, the DC law, the drive and the driven grids of one corner and
/// temperature in `dir`.
#[allow(clippy::too_many_arguments)]
pub fn study(dir: &Path, netlist: &Path, core: &Core, feeds: CopyFeeds, corner: &Corner, temp_c: f64, power_dbm: f64, frequencies_hz: &[f64]) -> Result<Study> {
    let (nx, m) = core.form()?;
    let form = Form { nx, m, devices: core.units.len() as u32 };
    let cascode = Form { nx: core.cascode.nx, m: core.cascode.m, devices: 1 };
    let quiescent = bias::measure_quiescent(&dir.join("op"), netlist, core, corner, temp_c)?;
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
        base_capacitance_f: core.base_capacitance_f,
        feeds,
    };
    let at_rest = Copy {
        source_v: quiescent.vb3_v,
        amplitude_v: 0.0,
        rise_k: rise,
        cascode_rise_k: cascode.rise_k((corner.vdd - quiescent.vce3_v) * quiescent.iq_a),
    };
    let admittances = predict::measure_admittance(&dir.join("admittance"), &setup, &at_rest, frequencies_hz)?;
    let mut grids = Vec::new();
    for (drive, admittance) in drives.iter().zip(&admittances) {
        let folder = dir.join(format!("grid_{}", drive.frequency_hz / 1e9));
        grids.push(predict::settled_grid(&folder, &setup, drive, *admittance, &curve, quiescent.vce3_v)?);
    }
    Ok(Study {
        corner: corner.name.clone(),
        temp_c,
        run: dir.to_path_buf(),
        quiescent,
        r4_ohm,
        quiescent_base_current,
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
            .find(|g| (g.fin_hz / fin_hz - 1.0).abs() < 1e-9)
            .with_context(|| format!("no grid at {} GHz", fin_hz / 1e9))
    }

    /// Where R4 puts the base under drive at one frequency
    pub fn landing(&self, fin_hz: f64) -> Result<Point> {
        self.grid(fin_hz)?.self_bias(self.quiescent.vnb_v, self.r4_ohm)
    }

    /// The bench's prediction at one frequency
    pub fn predicted(&self, fin_hz: f64) -> Result<Predicted> {
        let point = self.landing(fin_hz)?;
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

    /// The grid's point at one base voltage
    pub fn grid_at(&self, fin_hz: f64, base_v: f64) -> Result<Point> {
        self.grid(fin_hz)?.at(base_v)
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

    /// R4 that puts the base on the window's upper edge at each of `frequencies`, the largest
    /// of them, so that no frequency of the band lands above its edge; None where an edge is
    /// open or no R4 reaches it
    pub fn base_feed_for_window(&self, frequencies_hz: &[f64]) -> Result<Option<f64>> {
        let mut largest: Option<f64> = None;
        for fin in frequencies_hz {
            let Some(Window { high_v: Some(edge), .. }) = self.window(*fin)? else { return Ok(None) };
            let Some(r4) = self.base_feed_for(*fin, edge)? else { return Ok(None) };
            largest = Some(largest.map_or(r4, |l: f64| l.max(r4)));
        }
        Ok(largest)
    }

    /// Where a base feed of `r4_ohm` at the design's typical value would put the base under
    /// drive; the mirror holds the quiescent base, so NB rises by R4 Ib,q
    pub fn landing_with(&self, fin_hz: f64, r4_ohm: f64, design_r4_ohm: f64) -> Result<Point> {
        let r4 = r4_ohm * self.r4_ohm / design_r4_ohm;
        let vnb = self.quiescent.vb3_v + r4 * self.quiescent_base_current;
        self.grid(fin_hz)?.self_bias(vnb, r4)
    }

    /// The R4 that lands the base on `target` under drive. The mirror holds the quiescent base
    /// at VBq whatever R4 is, so the base under drive is VBq - R4 (Ib,drive - Ib,q), and a
    /// target that asks for less base current than the quiescent one, or for a base above
    /// VBq, has no R4.
    pub fn base_feed_for(&self, fin_hz: f64, target_v: f64) -> Result<Option<f64>> {
        let driven = self.grid(fin_hz)?.at(target_v)?.base_current;
        Ok(base_feed(self.quiescent.vb3_v, self.quiescent_base_current, target_v, driven))
    }
}

/// One R4 for every study: the largest that any of them needs for its window's upper edges,
/// or None where one of them has no such R4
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

    /// The prediction at one corner, temperature and frequency; any other is an error
    pub fn find(&self, corner: &str, temp_c: f64, fin_hz: f64) -> Result<&Predicted> {
        self.point
            .iter()
            .find(|p| p.corner == corner && (p.temp - temp_c).abs() < 1e-9 && (p.fin / fin_hz - 1.0).abs() < 1e-9)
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
                settle_pct: 0.0,
            })
            .collect();
        Grid::new(25e9, points).unwrap()
    }

    /// A study at two frequencies, its grids from `grid_of`, with a quiescent base of 0.9 V
    /// and 1 uA of quiescent base current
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
            grids: vec![grid_of(at_25), high],
        }
    }

    #[test]
    fn the_band_takes_the_larger_r4_in_either_order() {
        // both windows end at 0.225 V, where the grid's base current is 3.5 uA: R4 = 0.675 V /
        // 2.5 uA = 270 kOhm at 25 GHz; at 28 GHz the current is scaled by 2 (0.675 V / 6 uA =
        // 112.5 kOhm, so 25 GHz binds) or by 0.5 (0.675 V / 0.75 uA = 900 kOhm, so 28 GHz binds)
        let levels = [70.0, 90.0, 90.0, 70.0];
        let low_binds = study_of(&levels, &levels, 2.0).base_feed_for_window(&[25e9, 28e9]).unwrap().unwrap();
        let high_binds = study_of(&levels, &levels, 0.5).base_feed_for_window(&[25e9, 28e9]).unwrap().unwrap();
        assert!((low_binds / 270e3 - 1.0).abs() < 1e-3, "{low_binds}");
        assert!((high_binds / 900e3 - 1.0).abs() < 1e-3, "{high_binds}");
        for order in [[25e9, 28e9], [28e9, 25e9]] {
            assert_eq!(study_of(&levels, &levels, 2.0).base_feed_for_window(&order).unwrap(), Some(low_binds));
        }
        // a window open at the top has no edge to land on
        assert_eq!(study_of(&levels, &[70.0, 90.0, 90.0], 1.0).base_feed_for_window(&[25e9, 28e9]).unwrap(), None);
    }

    #[test]
    fn every_corner_takes_the_largest_r4_in_either_order() {
        // 270 kOhm for a study whose 28 GHz grid draws twice the current, 900 kOhm for one
        // that draws half, as in the band's test
        let levels = [70.0, 90.0, 90.0, 70.0];
        let (hot, cold) = (study_of(&levels, &levels, 2.0), study_of(&levels, &levels, 0.5));
        for pair in [[hot.clone(), cold.clone()], [cold.clone(), hot.clone()]] {
            let r4 = base_feed_for_every(&pair, &[25e9, 28e9]).unwrap().unwrap();
            assert!((r4 / 900e3 - 1.0).abs() < 1e-3, "{r4}");
        }
        let open = study_of(&levels, &[70.0, 90.0, 90.0], 1.0);
        assert_eq!(base_feed_for_every(&[hot, open], &[25e9, 28e9]).unwrap(), None);
        assert!(base_feed_for_every(&[], &[25e9]).unwrap().is_none());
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
