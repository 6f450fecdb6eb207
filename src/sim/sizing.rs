//! A check of a new R4 before the picker offers it. The schematic netlist with R4 and R3 = m R4
//! is simulated with the op bench and the helper-loop bench at every corner and temperature of
//! the rows iq, vce_quiescent and helper_loop_margin, and every bound that a figure breaks is
//! returned with its run.

use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Context, Result};

use crate::design::Design;
use crate::output::write;
use crate::sim::corners::{self, Corner};
use crate::sim::{bench, ngspice, workers};
use crate::tripler::probes;
use crate::{netlist, tripler};

pub const LOOP_BENCH: &str = "benches/helper_loop.sp";
const PROJECT_ROWS: &str = "signoff/tripler.toml";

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

/// The bounds that the sized cell breaks; empty when it keeps every one
pub fn check_base_feed(design: &Design, r4_ohm: f64, dir: &Path) -> Result<Vec<String>> {
    let mut sized = design.clone();
    sized.mirror.base_feed_kohm = r4_ohm / 1e3;
    let cell = tripler::build(&sized);
    cell.check()?;
    let netlist_path = dir.join("hh_tripler.spice");
    let generator = format!("hone-harmonic pick, R4 = {:.1} kOhm", r4_ohm / 1e3);
    write(&netlist_path, &netlist::subckt(&cell, &generator, netlist::Form::Simulation)?)?;
    let netlist_path = netlist_path.canonicalize()?;
    let units = bench::unit_lines(&probes::read_core(&netlist_path)?) + &bench::terminal_lines(&bench::read_hbts(&netlist_path)?)?;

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
        |(corner, temp)| -> Result<(PathBuf, f64, f64, PathBuf, f64)> {
            let head = corner.bench_head(*temp);
            let op_dir = dir.join(format!("op_{}_{temp}", corner.name));
            ngspice::run_deck(&op_dir, &bench::deck(&op_body, &head, &netlist_path, &units)?)?;
            let op = ngspice::read_values(&op_dir.join(bench::OP_FIGURES))?;
            let loop_dir = dir.join(format!("loop_{}_{temp}", corner.name));
            let loop_log = ngspice::run_deck(&loop_dir, &bench::deck(&loop_body, &head, &netlist_path, "")?)?;
            Ok((op_dir, op.get("iq_ma")?, op.get("vce_max_v")?, loop_dir, printed(&loop_log, "modulus_margin")?))
        },
    )?;
    let mut broken = Vec::new();
    for ((corner, temp), (op_dir, iq, vce, loop_dir, margin)) in jobs.iter().zip(&results) {
        if corner.name == design.targets.corner && *temp == corner.temp {
            broken.extend(judge("iq", *iq, iq_bounds, op_dir));
        }
        broken.extend(judge("vce_quiescent", *vce, vce_bounds, op_dir));
        broken.extend(judge("helper_loop_margin", *margin, loop_bounds, loop_dir));
    }
    if results.is_empty() {
        bail!("no corner to check R4 at");
    }
    Ok(broken)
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
