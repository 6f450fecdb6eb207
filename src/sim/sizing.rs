//! A check of a new R4 before the picker offers it. The schematic netlist with R4 and R3 = m R4
//! is simulated with the op bench and the helper-loop bench at every corner and temperature of
//! the rows iq, vce_quiescent and helper_loop_margin, and every bound that a figure breaks is
//! returned with its run. The mirror's quiescent point at the new R4 and at the drawn one comes
//! back with it, for the landing and for the test of a starving mirror.

use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};

use crate::design::Design;
use crate::output::write;
use crate::sim::bias::{self, Quiescent};
use crate::sim::corners::{self, Corner};
use crate::sim::{bench, ngspice, workers};
use crate::tripler::probes;
use crate::{netlist, tripler};

pub const LOOP_BENCH: &str = "benches/helper_loop.sp";
pub const PROJECT_ROWS: &str = "signoff/tripler.toml";
/// The mirror starves where the core current at the new R4 falls more than this fraction below
/// the drawn cell's at the same corner and temperature, the half-width of the iq row
pub const STARVING_FRACTION: f64 = 0.10;

/// The schematic's quiescent point at one corner and temperature, with the new R4 and with the
/// design's own
#[derive(Debug, Clone, PartialEq)]
pub struct Operating {
    pub corner: String,
    pub temp_c: f64,
    /// The new R4, drawn
    pub r4_ohm: f64,
    pub sized: Quiescent,
    pub drawn: Quiescent,
    pub run: PathBuf,
}

impl Operating {
    pub fn starves(&self) -> bool {
        self.sized.iq_a < (1.0 - STARVING_FRACTION) * self.drawn.iq_a
    }
}

/// What the check of a new R4 found
#[derive(Debug, Clone, PartialEq)]
pub struct Checked {
    /// Every bound that the sized cell breaks, empty when it keeps every one
    pub broken: Vec<String>,
    /// One for each corner and temperature of vce_quiescent
    pub points: Vec<Operating>,
}

/// The value printed as `name = number` in an ngspice log; a figure printed twice with two
/// values, or not at all, is an error
pub fn printed(log: &str, name: &str) -> Result<f64> {
    let mut found: Option<f64> = None;
    for line in log.lines() {
        let Some((left, right)) = line.split_once('=') else { continue };
        if left.trim() != name {
            continue;
        }
        let token = right.split_whitespace().next().with_context(|| format!("{name} is printed with no value"))?;
        let value: f64 = token.parse().with_context(|| format!("{name} = {token:?} is not a number"))?;
        ensure!(value.is_finite(), "{name} = {token} is not finite");
        if let Some(first) = found {
            ensure!(first == value, "{name} is printed twice, as {first} and {value}");
        }
        found = Some(value);
    }
    found.with_context(|| format!("the run prints no {name}"))
}

/// One figure against its bound, or the reason it breaks it
fn judge(row: &str, figure: f64, bounds: (Option<f64>, Option<f64>), run: &Path) -> Option<String> {
    match bounds {
        (Some(min), _) if figure < min => Some(format!("{row} {figure:.4} under {min} ({})", run.display())),
        (_, Some(max)) if figure > max => Some(format!("{row} {figure:.4} over {max} ({})", run.display())),
        _ => None,
    }
}

/// Writes the schematic netlist of `design` and returns its canonical path
fn write_schematic(design: &Design, path: &Path) -> Result<PathBuf> {
    let cell = tripler::build(design);
    cell.check()?;
    let generator = format!("hone-harmonic pick, R4 = {:.1} kOhm", design.mirror.base_feed_kohm);
    write(path, &netlist::subckt(&cell, &generator, netlist::Form::Simulation)?)?;
    Ok(path.canonicalize()?)
}

/// Checks the design with a drawn R4 of `r4_ohm` and R3 = m R4 on the schematic, and reads the
/// quiescent point of the schematic with that R4 and with the design's own
pub fn check_base_feed(design: &Design, r4_ohm: f64, dir: &Path) -> Result<Checked> {
    let mut sized = design.clone();
    sized.mirror.base_feed_kohm = r4_ohm / 1e3;
    let netlist_path = write_schematic(&sized, &dir.join("hh_tripler.spice"))?;
    let drawn_path = write_schematic(design, &dir.join("drawn").join("hh_tripler.spice"))?;
    let core = probes::read_core(&netlist_path)?;
    let drawn_core = probes::read_core(&drawn_path)?;
    let units = bench::unit_lines(&core) + &bench::terminal_lines(&bench::read_hbts(&netlist_path)?)?;

    let limits = Path::new(corners::LIMITS);
    let project = Path::new(PROJECT_ROWS);
    let iq_bounds = corners::row_bounds(limits, "iq")?;
    let vce_bounds = corners::row_bounds(project, "vce_quiescent")?;
    let loop_bounds = corners::row_bounds(project, "helper_loop_margin")?;
    let (vce_temps, _) = corners::row_points(project, "vce_quiescent")?;
    let read = |path: &str| std::fs::read_to_string(path).with_context(|| format!("cannot read {path}"));
    let (op_body, loop_body) = (read(bench::OP_BENCH)?, read(LOOP_BENCH)?);
    let jobs: Vec<(Corner, f64)> =
        corners::read(limits)?.into_iter().flat_map(|c| vce_temps.iter().map(move |t| (c.clone(), *t))).collect();
    let results = workers::map(
        &jobs,
        |(corner, temp)| format!("the check of R4 at {} and {temp} C", corner.name),
        |(corner, temp)| -> Result<(PathBuf, f64, f64, PathBuf, f64, Operating)> {
            let head = corner.bench_head(*temp);
            let op_dir = dir.join(format!("op_{}_{temp}", corner.name));
            ngspice::run_deck(&op_dir, &bench::deck(&op_body, &head, &netlist_path, &units)?)?;
            let op = ngspice::read_values(&op_dir.join(bench::OP_FIGURES))?;
            let loop_dir = dir.join(format!("loop_{}_{temp}", corner.name));
            let loop_log = ngspice::run_deck(&loop_dir, &bench::deck(&loop_body, &head, &netlist_path, "")?)?;
            let quiescent_dir = dir.join(format!("quiescent_{}_{temp}", corner.name));
            let operating = Operating {
                corner: corner.name.clone(),
                temp_c: *temp,
                r4_ohm,
                sized: bias::measure_quiescent(&quiescent_dir.join("sized"), &netlist_path, &core, corner, *temp, &[])?.0,
                drawn: bias::measure_quiescent(&quiescent_dir.join("drawn"), &drawn_path, &drawn_core, corner, *temp, &[])?.0,
                run: quiescent_dir,
            };
            Ok((op_dir, op.get("iq_ma")?, op.get("vce_max_v")?, loop_dir, printed(&loop_log, "modulus_margin")?, operating))
        },
    )?;
    let mut broken = Vec::new();
    let mut points = Vec::new();
    for ((corner, temp), (op_dir, iq, vce, loop_dir, margin, operating)) in jobs.iter().zip(results) {
        if corner.name == design.targets.corner && *temp == corner.temp {
            broken.extend(judge("iq", iq, iq_bounds, &op_dir));
        }
        broken.extend(judge("vce_quiescent", vce, vce_bounds, &op_dir));
        broken.extend(judge("helper_loop_margin", margin, loop_bounds, &loop_dir));
        points.push(operating);
    }
    if points.is_empty() {
        bail!("no corner to check R4 at");
    }
    Ok(Checked { broken, points })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_reads_print_and_meas_lines() {
        let log = "Circuit: x\niq_ma = 2.517327e+00\nmodulus_margin      =  8.803000e-01 at=  1.0e+09\n";
        assert_eq!(printed(log, "iq_ma").unwrap(), 2.517327);
        assert_eq!(printed(log, "modulus_margin").unwrap(), 0.8803);
        assert!(printed(log, "vce_max_v").is_err());
        assert!(printed("iq_ma = nan\n", "iq_ma").is_err());
        assert!(printed("iq_ma = two\n", "iq_ma").is_err());
        assert!(printed("iq_ma = 1\niq_ma = 2\n", "iq_ma").is_err());
    }

    fn operating(sized_ma: f64, drawn_ma: f64) -> Operating {
        let at = |ma: f64| Quiescent { vnb_v: 1.3, vb3_v: 0.85, vce3_v: 1.0, iq_a: ma * 1e-3, vb4_v: 1.9 };
        Operating { corner: "slow".into(), temp_c: 125.0, r4_ohm: 165e3, sized: at(sized_ma), drawn: at(drawn_ma), run: PathBuf::from("run") }
    }

    #[test]
    fn the_mirror_starves_just_past_a_tenth_of_the_drawn_current() {
        // 90 % of 1.366 mA is 1.2294 mA
        assert!(!operating(1.2295, 1.366).starves());
        assert!(operating(1.2293, 1.366).starves());
        assert!(!operating(1.5, 1.366).starves());
    }

    #[test]
    fn bounds_are_judged_just_past_each_side() {
        let run = Path::new("run");
        assert_eq!(judge("iq", 2.2501, (Some(2.25), Some(2.75)), run), None);
        assert!(judge("iq", 2.2499, (Some(2.25), Some(2.75)), run).unwrap().contains("under 2.25"));
        assert!(judge("iq", 2.7501, (Some(2.25), Some(2.75)), run).unwrap().contains("over 2.75"));
        assert_eq!(judge("margin", 0.7701, (Some(0.77), None), run), None);
        assert!(judge("vce", 1.6001, (None, Some(1.6)), run).is_some());
    }
}
