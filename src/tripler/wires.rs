//! The wires bench of hh_tripler: drawn resistance and estimated inductance of the RF feeds.
//!
//! Each feed is solved on the cell's own metal and cuts between its two ends, at the kit's
//! typical and high sheet and cut values, and each core unit's own base, collector and
//! emitter feed beside the lumped one. The inductance is the partial self-inductance of the bars that the
//! floorplan drew, weighted by the square of each bar's share of the current, without the
//! mutual terms.

use super::feeds::{BASE, COLLECTOR, EMITTER};
use super::schematic::RF_FEEDS;
use crate::circuit::Cell;
use crate::layout::device::DeviceCell;
use crate::layout::feeds::{Bar, FeedBars};
use crate::layout::inductance::{bar_ph, thickness_um};
use crate::layout::geom::Rect;
use crate::layout::resistance::{self, Electrode, End, Values};
use crate::rules::Layer;
use crate::layout::Drawn;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

type Shape = (Layer, Rect, String);

/// One lumped feed between its two ends.
#[derive(Debug, Clone, PartialEq)]
pub struct FeedFigure {
    pub name: &'static str,
    pub net: &'static str,
    pub from: String,
    pub to: String,
    pub typical_ohm: f64,
    pub high_ohm: Option<f64>,
    pub ph: Option<f64>,
}

/// One core unit's own feed, with the other units' terminals left open.
#[derive(Debug, Clone, PartialEq)]
pub struct UnitFigure {
    pub feed: &'static str,
    pub unit: String,
    pub ohm: f64,
    pub high_ohm: Option<f64>,
    pub length_um: f64,
    pub ph: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub feeds: Vec<FeedFigure>,
    pub units: Vec<UnitFigure>,
}

/// Spread of a set of positive values, 100 (largest / least - 1).
pub fn spread_pct(values: &[f64]) -> Result<f64> {
    if values.len() < 2 {
        bail!("a spread needs two values or more, not {}", values.len());
    }
    if let Some(bad) = values.iter().find(|v| !(v.is_finite() && **v > 0.0)) {
        bail!("a spread is of positive values, not {bad}");
    }
    let least = values.iter().copied().fold(f64::INFINITY, f64::min);
    let largest = values.iter().copied().fold(0.0, f64::max);
    Ok(100.0 * (largest / least - 1.0))
}

/// Inductance of a path of bars in series, in picohenry.
pub fn path_ph(bars: &[Bar]) -> Result<f64> {
    bars.iter().map(|bar| bar_inductance(bar)).sum()
}

/// Inductance of a feed with every end joined: each bar weighted by its share of the current
/// squared, as the stored energy gives it.
pub fn lumped_ph(bars: &[(Bar, f64)]) -> Result<f64> {
    bars.iter().map(|(bar, share)| Ok(share * share * bar_inductance(bar)?)).sum()
}

fn bar_inductance(bar: &Bar) -> Result<f64> {
    let thickness = if bar.depth_nm > 0 {
        bar.depth_nm as f64 / 1000.0
    } else {
        thickness_um(bar.layer).with_context(|| format!("no thickness for {}", bar.layer.name()))?
    };
    bar_ph(bar.length_nm as f64 / 1000.0, bar.width_nm as f64 / 1000.0, thickness)
        .with_context(|| format!("a {} bar of a feed", bar.layer.name()))
}

/// The electrodes of one unit among an end's electrodes, which are named UNIT.TERMINAL.
fn of_unit(electrodes: &[Electrode], unit: &str) -> Result<Vec<Electrode>> {
    let prefix = format!("{unit}.");
    let found: Vec<Electrode> = electrodes.iter().filter(|e| e.name.starts_with(&prefix)).cloned().collect();
    if found.is_empty() {
        bail!("no terminal of {unit} among {}", electrodes.iter().map(|e| e.name.as_str()).collect::<Vec<_>>().join(", "));
    }
    Ok(found)
}

/// A solve of one feed or unit feed: its net, its two ends and the value set.
struct Solve<'a> {
    net: &'static str,
    from: Vec<Electrode>,
    to: Vec<Electrode>,
    values: Values,
    what: String,
    shapes: &'a [Shape],
}

/// Runs the solves side by side, one thread each, and returns their resistances in order.
fn solve_all(solves: &[Solve]) -> Result<Vec<f64>> {
    std::thread::scope(|scope| {
        let handles: Vec<_> = solves
            .iter()
            .map(|solve| {
                scope.spawn(move || {
                    resistance::between_at(solve.shapes, solve.net, &solve.from, &solve.to, solve.values)
                        .map(|figure| figure.ohm)
                        .with_context(|| solve.what.clone())
                })
            })
            .collect();
        handles.into_iter().map(|h| h.join().unwrap_or_else(|_| Err(anyhow::anyhow!("a solve panicked")))).collect()
    })
}

/// Margin around a feed's ends within which its metal is solved, where the net also spreads
/// over the whole cell.
const NEAR_ENDS: i64 = 3_000;

/// The net's shapes that reach into the box around a feed's ends. VSS runs over the whole
/// cell, and the wiring that hangs off the emitter return carries none of its current but
/// makes the solve slow.
fn near_ends(shapes: &[Shape], net: &str, ends: &[&[Electrode]]) -> Vec<Shape> {
    let mut area: Option<Rect> = None;
    for electrode in ends.iter().flat_map(|group| group.iter()) {
        area = Some(area.map_or(electrode.rect, |a| a.union(&electrode.rect)));
    }
    let Some(area) = area else { return Vec::new() };
    let area = area.expand(NEAR_ENDS);
    shapes.iter().filter(|(_, rect, n)| n == net && rect.touches(&area)).cloned().collect()
}

/// Every feed and unit feed at the kit's typical and high values.
pub fn report(cell: &Cell, drawn: &Drawn, devices: &BTreeMap<String, DeviceCell>) -> Result<Report> {
    report_at(cell, drawn, devices, &[Values::Typical, Values::High])
}

/// Every feed and unit feed at the typical values and, where `sets` holds them, the high ones.
pub fn report_at(cell: &Cell, drawn: &Drawn, devices: &BTreeMap<String, DeviceCell>, sets: &[Values]) -> Result<Report> {
    if !sets.contains(&Values::Typical) {
        bail!("the wires bench always solves the typical values");
    }
    let sets: Vec<Values> = [Values::Typical, Values::High].into_iter().filter(|v| sets.contains(v)).collect();
    let per = sets.len();
    let bars: BTreeMap<&str, &FeedBars> = drawn.feeds.iter().map(|f| (f.name.as_str(), f)).collect();
    let (_, emitters) = resistance::electrodes(cell, drawn, devices, "VSS", End::Device("Q3"))?;
    let (_, vss_pin) = resistance::electrodes(cell, drawn, devices, "VSS", End::Pin)?;
    let local_vss = near_ends(&drawn.shapes, "VSS", &[&emitters, &vss_pin]);
    let shapes_of = |name: &str| if name == EMITTER { &local_vss[..] } else { &drawn.shapes[..] };
    let mut solves = Vec::new();
    let mut labels = Vec::new();
    let mut ends = BTreeMap::new();
    for (name, feed) in &RF_FEEDS {
        let (from, from_electrodes) = resistance::electrodes(cell, drawn, devices, feed.net, feed.from)?;
        let (to, to_electrodes) = resistance::electrodes(cell, drawn, devices, feed.net, feed.to)?;
        for &values in &sets {
            solves.push(Solve {
                net: feed.net,
                from: from_electrodes.clone(),
                to: to_electrodes.clone(),
                values,
                what: format!("{} from {from} to {to}", feed.net),
                shapes: shapes_of(name),
            });
        }
        labels.push((*name, feed.net, from, to));
        ends.insert(*name, (from_electrodes, to_electrodes));
    }

    // each unit's own base and collector feed, the other units' terminals left open
    let mut paths = Vec::new();
    for (name, core_at_start) in [(BASE, false), (COLLECTOR, true), (EMITTER, true)] {
        let feed_bars = bars.get(name).with_context(|| format!("the floorplan drew no bars of the {name} feed"))?;
        if feed_bars.branches.len() < 2 {
            bail!("the {name} feed has {} unit paths; the bench compares two or more", feed_bars.branches.len());
        }
        let (from, to) = ends.get(name).with_context(|| format!("no {name} feed among the RF feeds"))?;
        let net = RF_FEEDS.iter().find(|(n, _)| *n == name).map(|(_, f)| f.net).expect("found above");
        for (unit, branch) in &feed_bars.branches {
            let (from, to) = if core_at_start { (of_unit(from, unit)?, to.clone()) } else { (from.clone(), of_unit(to, unit)?) };
            for &values in &sets {
                let (from, to) = (from.clone(), to.clone());
                solves.push(Solve { net, from, to, values, what: format!("{name} feed of {unit}"), shapes: shapes_of(name) });
            }
            paths.push((name, unit.clone(), branch));
        }
    }
    let ohms = solve_all(&solves)?;

    let mut feeds = Vec::new();
    for (index, (name, net, from, to)) in labels.into_iter().enumerate() {
        let ph = match bars.get(name) {
            Some(feed_bars) => Some(lumped_ph(&feed_bars.bars).with_context(|| format!("feed {name}"))?),
            None => None,
        };
        let high_ohm = (per == 2).then(|| ohms[per * index + 1]);
        feeds.push(FeedFigure { name, net, from, to, typical_ohm: ohms[per * index], high_ohm, ph });
    }
    let mut units = Vec::new();
    for ((feed, unit, branch), ohm) in paths.into_iter().zip(ohms[per * feeds.len()..].chunks(per)) {
        let length_um = branch.iter().map(|b| b.length_nm).sum::<i64>() as f64 / 1000.0;
        let ph = path_ph(branch).with_context(|| format!("{feed} feed of {unit}"))?;
        units.push(UnitFigure { feed, unit, ohm: ohm[0], high_ohm: ohm.get(1).copied(), length_um, ph });
    }
    Ok(Report { feeds, units })
}

fn high(value: Option<f64>, what: &str) -> Result<f64> {
    value.with_context(|| format!("{what} was not solved at the high values"))
}

impl Report {
    /// One feed's figures by its name
    pub fn feed(&self, name: &str) -> Result<&FeedFigure> {
        self.feeds.iter().find(|f| f.name == name).with_context(|| format!("no feed {name} in the wires report"))
    }

    pub fn units_of(&self, feed: &str) -> Vec<&UnitFigure> {
        self.units.iter().filter(|u| u.feed == feed).collect()
    }

    /// Spread of the units' own feeds of one kind, in resistance and in length.
    pub fn spreads(&self, feed: &str) -> Result<(f64, f64)> {
        let units = self.units_of(feed);
        let ohm: Vec<f64> = units.iter().map(|u| u.ohm).collect();
        let length: Vec<f64> = units.iter().map(|u| u.length_um).collect();
        Ok((spread_pct(&ohm)?, spread_pct(&length)?))
    }

    /// `name = value` lines, as sign-off reads them.
    pub fn lines(&self) -> Result<String> {
        let mut out = String::new();
        for feed in &self.feeds {
            writeln!(out, "{}_ohm = {:.6}", feed.name, feed.typical_ohm)?;
            writeln!(out, "{}_high_ohm = {:.6}", feed.name, high(feed.high_ohm, feed.name)?)?;
            if let Some(ph) = feed.ph {
                writeln!(out, "{}_ph = {:.4}", feed.name, ph)?;
            }
        }
        for feed in [BASE, COLLECTOR, EMITTER] {
            let (ohm, length) = self.spreads(feed)?;
            writeln!(out, "{feed}_spread_pct = {ohm:.4}")?;
            writeln!(out, "{feed}_length_spread_pct = {length:.4}")?;
            for unit in self.units_of(feed) {
                let name = unit.unit.to_lowercase();
                writeln!(out, "{feed}_{name}_ohm = {:.6}", unit.ohm)?;
                writeln!(out, "{feed}_{name}_high_ohm = {:.6}", high(unit.high_ohm, &unit.unit)?)?;
                writeln!(out, "{feed}_{name}_um = {:.3}", unit.length_um)?;
                writeln!(out, "{feed}_{name}_ph = {:.4}", unit.ph)?;
            }
        }
        Ok(out)
    }

    /// The same figures as a table for the designer.
    pub fn table(&self) -> Result<String> {
        let mut out = String::new();
        writeln!(out, "{:<10} {:<6} {:<10} {:<10} {:>10} {:>10} {:>8}", "feed", "net", "from", "to", "typ Ohm", "high Ohm", "pH")?;
        for feed in &self.feeds {
            let ph = feed.ph.map_or("-".to_string(), |ph| format!("{ph:.2}"));
            writeln!(
                out,
                "{:<10} {:<6} {:<10} {:<10} {:>10} {:>10} {:>8}",
                feed.name,
                feed.net,
                feed.from,
                feed.to,
                resistance::significant(feed.typical_ohm),
                resistance::significant(high(feed.high_ohm, feed.name)?),
                ph
            )?;
        }
        for feed in [BASE, COLLECTOR, EMITTER] {
            let (ohm, length) = self.spreads(feed)?;
            writeln!(out, "{feed} feed of each unit, spread {ohm:.2} % in resistance and {length:.2} % in length")?;
            for unit in self.units_of(feed) {
                writeln!(
                    out,
                    "  {:<6} {:>10} Ohm {:>10} Ohm high {:>8.2} um {:>8.2} pH",
                    unit.unit,
                    resistance::significant(unit.ohm),
                    resistance::significant(high(unit.high_ohm, &unit.unit)?),
                    unit.length_um,
                    unit.ph
                )?;
            }
        }
        Ok(out)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn spread_picks_the_extremes_in_any_order() {
        let just_past = [1.0, 1.0, 1.101, 1.0];
        let spread = spread_pct(&just_past).unwrap();
        assert!((spread - 10.1).abs() < 1e-9, "{spread}");
        let mut reversed = just_past;
        reversed.reverse();
        assert_eq!(spread_pct(&reversed).unwrap(), spread);
        let low_first = [0.909, 1.0, 1.0, 1.0];
        let high_first = [1.0, 1.0, 1.0, 0.909];
        let (a, b) = (spread_pct(&low_first).unwrap(), spread_pct(&high_first).unwrap());
        assert_eq!(a, b);
        assert!(a > 10.0 && a < 10.1, "{a}");
        assert!(spread_pct(&[1.0, 1.099]).unwrap() < 10.0);
    }

    #[test]
    fn spread_of_bad_values_fails() {
        assert!(spread_pct(&[]).is_err());
        assert!(spread_pct(&[1.0]).is_err());
        assert!(spread_pct(&[1.0, 0.0]).is_err());
        assert!(spread_pct(&[1.0, f64::NAN]).is_err());
        assert!(spread_pct(&[-1.0, 1.0]).is_err());
    }

    #[test]
    fn lumped_inductance_weights_by_share_squared() {
        // a stem carrying all of the current and two halves each carrying half
        let stem = Bar { layer: Layer::Metal4, length_nm: 20_000, width_nm: 1_000, depth_nm: 0 };
        let half = Bar { layer: Layer::Metal4, length_nm: 20_000, width_nm: 1_000, depth_nm: 0 };
        let one = path_ph(&[stem]).unwrap();
        let lumped = lumped_ph(&[(stem, 1.0), (half, 0.5), (half, 0.5)]).unwrap();
        assert!((lumped / one - 1.5).abs() < 1e-12, "{lumped} against {one}");
        assert!((path_ph(&[stem, half]).unwrap() / one - 2.0).abs() < 1e-12);
    }

    #[test]
    fn bar_on_a_cut_layer_fails() {
        let cut = Bar { layer: Layer::Via2, length_nm: 20_000, width_nm: 1_000, depth_nm: 0 };
        assert!(path_ph(&[cut]).is_err());
    }
}
