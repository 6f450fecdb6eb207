//! The check of a picked upper edge of the 80 % window against the harmonic bench with the
//! core's base held at the edge. The edge holds when the bench reads i3_opt_pct within a point
//! of 80 % there. Otherwise we search the bench's own crossing on the falling side, where
//! i3_opt_pct falls as the base rises: a step out from the edge, secant steps until two runs
//! bracket 80 %, then interpolation inside the bracket until it is narrow enough.

use anyhow::{ensure, Context, Result};

use crate::sim::bench::Report;
use crate::sim::measure;
use crate::sim::pick::{Predicted, WINDOW_PCT};

/// Largest distance of the bench's i3_opt_pct from the window's edge at an edge that holds
pub const HOLD_LIMIT_PCT: f64 = 1.0;
/// First step from a refused edge toward the bench's crossing
pub const FIRST_STEP_V: f64 = 10e-3;
/// Widest bracket of held runs that locates the crossing, as wide as a held run may land off
/// its asked base
pub const CROSSING_TOLERANCE_V: f64 = 2e-3;
/// Held runs of one check, the one at the edge included
pub const MAX_RUNS: usize = 5;
/// Largest ratio of a step past every run to the spacing of the two outermost runs
const STEP_GROWTH: f64 = 4.0;

/// The bench's figures at a held base
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HeldFigure {
    pub i3_opt_pct: f64,
    pub vce_peak_v: f64,
    pub base_dc_v: f64,
    /// The bench's i3 and Imax against the prediction at the held base
    pub i3_dev_pct: f64,
    pub imax_dev_pct: f64,
}

impl HeldFigure {
    pub fn of(report: &Report, predicted: &Predicted) -> Result<HeldFigure> {
        Ok(HeldFigure {
            i3_opt_pct: report.figures.i3_opt_pct,
            vce_peak_v: report.vce_peak_v,
            base_dc_v: report.base_dc_v,
            i3_dev_pct: report.i3_dev_pct,
            imax_dev_pct: measure::deviation_pct(report.figures.imax_ma, predicted.imax_ma)?,
        })
    }
}

/// One held run of a check
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub base_v: f64,
    pub figure: HeldFigure,
}

impl Sample {
    /// i3_opt_pct above the window's edge, in points
    fn excess_pct(&self) -> f64 {
        self.figure.i3_opt_pct - WINDOW_PCT
    }
}

/// The bench's own crossing of a refused edge
#[derive(Debug, Clone, PartialEq)]
pub enum Crossing {
    /// Interpolated between two runs at most CROSSING_TOLERANCE_V apart, at or above 80 % on
    /// the lower one and under it on the upper one
    Found { base_v: f64, lower: Sample, upper: Sample },
    NotFound { reason: String },
}

/// A picked edge against the bench
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub edge_v: f64,
    /// The bench at the edge
    pub figure: HeldFigure,
    pub holds: bool,
    /// For a refused edge, the bench's crossing or why the search found none
    pub crossing: Option<Crossing>,
    /// Every held run in the order run, the edge's first
    pub runs: Vec<Sample>,
}

/// Runs the held bench at a picked edge through `run` and, if the edge is refused, searches
/// the bench's crossing. Any failed run fails the check.
pub fn confirm(edge_v: f64, mut run: impl FnMut(f64) -> Result<HeldFigure>) -> Result<Check> {
    ensure!(edge_v.is_finite(), "the picked edge is {edge_v} V");
    let mut runs = vec![sample(&mut run, edge_v)?];
    let figure = runs[0].figure;
    if runs[0].excess_pct().abs() <= HOLD_LIMIT_PCT {
        return Ok(Check { edge_v, figure, holds: true, crossing: None, runs });
    }
    let crossing = loop {
        match next_step(&runs) {
            Step::Found(crossing) => break crossing,
            Step::Run(_) if runs.len() >= MAX_RUNS => break Crossing::NotFound { reason: unfound_reason(&runs) },
            Step::Run(base_v) => runs.push(sample(&mut run, base_v)?),
        }
    };
    Ok(Check { edge_v, figure, holds: false, crossing: Some(crossing), runs })
}

fn sample(run: &mut impl FnMut(f64) -> Result<HeldFigure>, base_v: f64) -> Result<Sample> {
    let figure = run(base_v).with_context(|| format!("the held bench at {base_v} V"))?;
    ensure!(
        figure.i3_opt_pct.is_finite() && figure.base_dc_v.is_finite(),
        "the held bench at {base_v} V reads i3_opt_pct = {} at a base of {} V",
        figure.i3_opt_pct,
        figure.base_dc_v
    );
    // the held base rings down slowly, so each run counts at the base it averaged
    Ok(Sample { base_v: figure.base_dc_v, figure })
}

enum Step {
    Run(f64),
    Found(Crossing),
}

/// Runs in the order of their base
fn sorted(runs: &[Sample]) -> Vec<Sample> {
    let mut sorted = runs.to_vec();
    sorted.sort_by(|a, b| a.base_v.total_cmp(&b.base_v));
    sorted
}

/// Neighbouring runs that fall through 80 %, the pair nearest the edge
fn falling_bracket(runs: &[Sample]) -> Option<(Sample, Sample)> {
    let edge = runs[0].base_v;
    let distance = |pair: &[Sample]| (pair[0].base_v - edge).abs().min((pair[1].base_v - edge).abs());
    sorted(runs)
        .windows(2)
        .filter(|pair| pair[0].excess_pct() >= 0.0 && pair[1].excess_pct() < 0.0)
        .min_by(|first, second| distance(first).total_cmp(&distance(second)))
        .map(|pair| (pair[0], pair[1]))
}

/// Where the straight line through two runs crosses 80 %
fn interpolate(lower: &Sample, upper: &Sample) -> f64 {
    let (low, high) = (lower.excess_pct(), upper.excess_pct());
    lower.base_v + (upper.base_v - lower.base_v) * low / (low - high)
}

/// The run nearest a bracket outside it
fn third_run(runs: &[Sample], lower: &Sample, upper: &Sample) -> Option<Sample> {
    let distance = |s: &Sample| (s.base_v - lower.base_v).abs().min((s.base_v - upper.base_v).abs());
    runs.iter()
        .filter(|s| s.base_v != lower.base_v && s.base_v != upper.base_v)
        .min_by(|first, second| distance(first).total_cmp(&distance(second)))
        .copied()
}

/// The root inside a bracket of the quadratic through the bracket's ends and a third run
fn quadratic_root(lower: &Sample, upper: &Sample, third: &Sample) -> Option<f64> {
    // Newton's form about the lower end, as a t^2 + b t + c with t the offset from it
    let (x0, x1, x2) = (lower.base_v, upper.base_v, third.base_v);
    let (f0, f1, f2) = (lower.excess_pct(), upper.excess_pct(), third.excess_pct());
    let first = (f1 - f0) / (x1 - x0);
    let second = ((f2 - f1) / (x2 - x1) - first) / (x2 - x0);
    let (a, b, c) = (second, first - second * (x1 - x0), f0);
    let discriminant = b * b - 4.0 * a * c;
    if !discriminant.is_finite() || discriminant < 0.0 {
        return None;
    }
    let q = -0.5 * (b + b.signum() * discriminant.sqrt());
    [q / a, c / q]
        .into_iter()
        .map(|t| x0 + t)
        .find(|x| x.is_finite() && *x > x0 && *x < x1)
}

/// The next held run, or the end of the search
fn next_step(runs: &[Sample]) -> Step {
    let half = CROSSING_TOLERANCE_V / 2.0;
    if let Some((lower, upper)) = falling_bracket(runs) {
        let base_v = interpolate(&lower, &upper);
        if upper.base_v - lower.base_v <= CROSSING_TOLERANCE_V {
            return Step::Found(Crossing::Found { base_v, lower, upper });
        }
        let estimate = third_run(runs, &lower, &upper)
            .and_then(|third| quadratic_root(&lower, &upper, &third))
            .unwrap_or(base_v);
        // Half the tolerance in from either end, so that a good estimate closes the bracket to
        // its tolerance with the run after it.
        return Step::Run(estimate.clamp(lower.base_v + half, upper.base_v - half));
    }
    // Runs step outward until two bracket 80 %, so all of them lie on the edge's side of it.
    // Above 80 % the crossing lies higher, under it lower.
    let sorted = sorted(runs);
    let upward = runs[0].excess_pct() >= 0.0;
    let (outer, inner, direction) = if upward {
        (sorted[sorted.len() - 1], sorted.len().checked_sub(2).map(|i| sorted[i]), 1.0)
    } else {
        (sorted[0], sorted.get(1).copied(), -1.0)
    };
    let Some(inner) = inner else {
        return Step::Run(outer.base_v + direction * FIRST_STEP_V);
    };
    let spacing = (outer.base_v - inner.base_v).abs();
    let slope = (outer.excess_pct() - inner.excess_pct()) / (outer.base_v - inner.base_v);
    let step = if slope < 0.0 { (outer.excess_pct() / slope).abs() + half } else { STEP_GROWTH * spacing };
    Step::Run(outer.base_v + direction * step.min(STEP_GROWTH * spacing))
}

fn list(runs: &[Sample]) -> String {
    runs.iter().map(|s| format!("{:.4} V ({:.2} %)", s.base_v, s.figure.i3_opt_pct)).collect::<Vec<_>>().join(", ")
}

fn unfound_reason(runs: &[Sample]) -> String {
    let sorted = sorted(runs);
    match falling_bracket(runs) {
        Some((lower, upper)) => format!(
            "after {} held runs the crossing lies between {:.4} and {:.4} V, wider than {} mV",
            runs.len(),
            lower.base_v,
            upper.base_v,
            CROSSING_TOLERANCE_V * 1e3
        ),
        None => format!("{} held runs do not bracket {WINDOW_PCT} %: {}", runs.len(), list(&sorted)),
    }
}

/// The check of one point of the picker
#[derive(Debug, Clone, PartialEq)]
pub struct PointCheck {
    pub corner: String,
    pub temp_c: f64,
    pub fin_hz: f64,
    pub check: Check,
    /// The grid's slope of i3_opt_pct against the base at the edge, in points a volt, which
    /// places the bench's crossing near an edge that holds
    pub slope_pct_per_v: f64,
}

impl PointCheck {
    fn label(&self) -> String {
        format!("{} {} C {} GHz", self.corner, self.temp_c, self.fin_hz / 1e9)
    }

    /// The bench's crossing near an edge that holds, from its run at the edge and the grid's
    /// slope there; None where the slope does not fall
    fn estimate_v(&self) -> Option<f64> {
        let first = self.check.runs.first()?;
        (self.check.holds && self.slope_pct_per_v < 0.0).then(|| first.base_v - first.excess_pct() / self.slope_pct_per_v)
    }

    /// The bench's crossing less the picked edge, searched for a refused edge and estimated by
    /// the grid's slope for one that holds, and whether it is the estimate
    fn difference_v(&self) -> Option<(f64, bool)> {
        match &self.check.crossing {
            Some(Crossing::Found { base_v, .. }) => Some((base_v - self.check.edge_v, false)),
            Some(Crossing::NotFound { .. }) => None,
            None => self.estimate_v().map(|v| (v - self.check.edge_v, true)),
        }
    }

    fn line(&self) -> String {
        let check = &self.check;
        let verdict = match &check.crossing {
            None => match self.estimate_v() {
                Some(v) => format!("holds, crossing about {v:.4} V by the grid's slope, {:+.2} mV from the edge", (v - check.edge_v) * 1e3),
                None => "holds".to_string(),
            },
            Some(Crossing::Found { base_v, .. }) => format!(
                "refused, bench crossing {base_v:.4} V, {:+.2} mV from the edge",
                (base_v - check.edge_v) * 1e3
            ),
            Some(Crossing::NotFound { reason }) => format!("refused, no crossing: {reason}"),
        };
        format!(
            "{:<24} edge {:.4} V  i3_opt_pct {:>6.2} %  vce_peak {:.3} V  base {:.4} V  i3 {:+.2} %  Imax {:+.2} %  runs {}  {verdict}\n",
            self.label(),
            check.edge_v,
            check.figure.i3_opt_pct,
            check.figure.vce_peak_v,
            check.figure.base_dc_v,
            check.figure.i3_dev_pct,
            check.figure.imax_dev_pct,
            check.runs.len()
        )
    }
}

/// The largest distance of a bench crossing from its picked edge
#[derive(Debug, Clone, PartialEq)]
pub struct Worst {
    pub point: String,
    pub difference_v: f64,
    /// From the grid's slope at an edge that holds, not a search
    pub estimated: bool,
}

/// The checks of every point and the worst crossing among them
#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    /// A line for each point in the order of corner, temperature and frequency, and the worst
    pub lines: String,
    pub worst: Option<Worst>,
    pub refused: usize,
    /// Refused edges whose search found no crossing
    pub unfound: usize,
}

/// The lines that the picker prints for its checks and the worst crossing, whatever the
/// order of the points
pub fn summarize(points: &[PointCheck]) -> Summary {
    let mut sorted: Vec<&PointCheck> = points.iter().collect();
    sorted.sort_by(|a, b| {
        a.corner
            .cmp(&b.corner)
            .then(a.temp_c.total_cmp(&b.temp_c))
            .then(a.fin_hz.total_cmp(&b.fin_hz))
            .then(a.check.edge_v.total_cmp(&b.check.edge_v))
            .then(a.check.figure.i3_opt_pct.total_cmp(&b.check.figure.i3_opt_pct))
    });
    let mut lines = format!(
        "upper edges against the held bench, holding within {HOLD_LIMIT_PCT} point of {WINDOW_PCT} %; i3 and Imax are the bench's against the grid's at the edge\n"
    );
    let mut worst: Option<Worst> = None;
    for point in &sorted {
        lines.push_str(&point.line());
        if let Some((difference_v, estimated)) = point.difference_v() {
            if worst.as_ref().is_none_or(|w| difference_v.abs() > w.difference_v.abs()) {
                worst = Some(Worst { point: point.label(), difference_v, estimated });
            }
        }
    }
    let refused = sorted.iter().filter(|p| !p.check.holds).count();
    let unfound = sorted.iter().filter(|p| matches!(p.check.crossing, Some(Crossing::NotFound { .. }))).count();
    match &worst {
        Some(worst) => lines.push_str(&format!(
            "worst: bench crossing {:+.2} mV from the edge at {}{}; {refused} of {} edges refused, {unfound} without a crossing\n",
            worst.difference_v * 1e3,
            worst.point,
            if worst.estimated { " by the grid's slope" } else { "" },
            sorted.len()
        )),
        None => lines.push_str(&format!(
            "worst: no bench crossing found; {refused} of {} edges refused, {unfound} without a crossing\n",
            sorted.len()
        )),
    }
    Summary { lines, worst, refused, unfound }
}

#[cfg(test)]
mod tests {
    use anyhow::bail;

    use super::*;

    const EDGE_V: f64 = 0.45;

    fn figure(i3_opt_pct: f64, base_v: f64) -> HeldFigure {
        HeldFigure { i3_opt_pct, vce_peak_v: 1.8, base_dc_v: base_v, i3_dev_pct: 0.5, imax_dev_pct: 0.4 }
    }

    /// A bench that falls through 80 % at `crossing_v`, by 0.6 point a mV there and bending
    fn falling(crossing_v: f64) -> impl FnMut(f64) -> Result<HeldFigure> {
        move |base_v| {
            let offset_mv = (base_v - crossing_v) * 1e3;
            Ok(figure(WINDOW_PCT - 0.6 * offset_mv - 0.01 * offset_mv * offset_mv, base_v))
        }
    }

    /// The crossing of `falling` whose bench reads `pct` at the edge
    fn crossing_reading(pct: f64) -> f64 {
        // 0.01 x^2 + 0.6 x + (pct - 80) = 0 for the offset of the edge in mV
        let c = pct - WINDOW_PCT;
        let offset_mv = (-0.6 + (0.36 - 0.04 * c).sqrt()) / 0.02;
        EDGE_V - offset_mv * 1e-3
    }

    /// A bench reading `pct` at the edge and `rest` everywhere else
    fn fixed(pct: f64, rest: f64) -> impl FnMut(f64) -> Result<HeldFigure> {
        move |base_v| Ok(figure(if base_v == EDGE_V { pct } else { rest }, base_v))
    }

    #[test]
    fn an_edge_within_a_point_holds_after_one_run() {
        for pct in [79.01, 80.99] {
            let mut bases = Vec::new();
            let check = confirm(EDGE_V, |base_v| {
                bases.push(base_v);
                fixed(pct, 0.0)(base_v)
            })
            .unwrap();
            assert!(check.holds, "{pct}: {check:?}");
            assert_eq!(check.crossing, None);
            assert_eq!(bases, [EDGE_V]);
            assert_eq!(check.figure.i3_opt_pct, pct);
        }
    }

    #[test]
    fn an_edge_just_past_a_point_is_refused_and_the_crossing_found() {
        for pct in [78.99, 81.01] {
            let truth = crossing_reading(pct);
            let mut bench = falling(truth);
            assert!((bench(EDGE_V).unwrap().i3_opt_pct - pct).abs() < 1e-9);
            let check = confirm(EDGE_V, falling(truth)).unwrap();
            assert!(!check.holds, "{pct}: {check:?}");
            assert!(check.runs.len() <= MAX_RUNS);
            let Some(Crossing::Found { base_v, lower, upper }) = check.crossing else { panic!("{pct}: {check:?}") };
            assert!((base_v - truth).abs() <= CROSSING_TOLERANCE_V, "{pct}: {base_v} against {truth}");
            assert!(upper.base_v - lower.base_v <= CROSSING_TOLERANCE_V);
            assert!(lower.figure.i3_opt_pct >= WINDOW_PCT && upper.figure.i3_opt_pct < WINDOW_PCT);
            // the second run steps toward the crossing, down for a low reading
            let step = check.runs[1].base_v - EDGE_V;
            assert!((step.abs() - FIRST_STEP_V).abs() < 1e-12 && (step > 0.0) == (pct > WINDOW_PCT), "{check:?}");
        }
    }

    #[test]
    fn a_far_crossing_is_found_by_the_secant() {
        // 25 mV above the edge, beyond the first step
        let check = confirm(EDGE_V, falling(EDGE_V + 0.025)).unwrap();
        let Some(Crossing::Found { base_v, .. }) = check.crossing else { panic!("{check:?}") };
        assert!((base_v - EDGE_V - 0.025).abs() <= CROSSING_TOLERANCE_V, "{check:?}");
    }

    #[test]
    fn a_search_that_runs_out_is_a_refusal_with_its_reason() {
        // flat at 90 %: no run brackets 80 %
        let check = confirm(EDGE_V, fixed(90.0, 90.0)).unwrap();
        assert!(!check.holds);
        assert_eq!(check.runs.len(), MAX_RUNS);
        let Some(Crossing::NotFound { reason }) = &check.crossing else { panic!("{check:?}") };
        assert!(reason.contains("do not bracket"), "{reason}");
        // a step from 90 % to 70 % 24 mV under the edge: the bracket does not close
        let check = confirm(EDGE_V, |base_v| Ok(figure(if base_v < EDGE_V - 0.024 { 90.0 } else { 70.0 }, base_v))).unwrap();
        assert_eq!(check.runs.len(), MAX_RUNS);
        let Some(Crossing::NotFound { reason }) = &check.crossing else { panic!("{check:?}") };
        assert!(reason.contains("wider than 2 mV"), "{reason}");
        // i3_opt_pct rising with the base leads the search away from its crossing
        let check = confirm(EDGE_V, |base_v| Ok(figure(WINDOW_PCT + 300.0 * (base_v - EDGE_V - 0.005), base_v))).unwrap();
        let Some(Crossing::NotFound { reason }) = &check.crossing else { panic!("{check:?}") };
        assert!(reason.contains("do not bracket"), "{reason}");
        assert!(check.runs.iter().all(|s| s.base_v <= EDGE_V), "{check:?}");
    }

    #[test]
    fn each_run_counts_at_the_base_it_averaged() {
        // every held run lands 0.8 mV above the base it was asked for
        let check = confirm(EDGE_V, |base_v| {
            let landed = base_v + 0.0008;
            Ok(figure(WINDOW_PCT - 0.6 * (landed - EDGE_V) * 1e3 + 0.2, landed))
        })
        .unwrap();
        assert!(check.holds && (check.runs[0].base_v - EDGE_V - 0.0008).abs() < 1e-12, "{check:?}");
        // a run that reads no base fails
        assert!(confirm(EDGE_V, |_| Ok(figure(80.0, f64::NAN))).is_err());
    }

    #[test]
    fn a_run_that_fails_fails_the_check() {
        let first = confirm(EDGE_V, |_| bail!("ngspice failed"));
        assert!(format!("{:#}", first.unwrap_err()).contains("ngspice failed"));
        let mut bench = falling(EDGE_V - 0.004);
        let second = confirm(EDGE_V, |base_v| if base_v == EDGE_V { bench(base_v) } else { bail!("not settled") });
        assert!(format!("{:#}", second.unwrap_err()).contains("not settled"));
        assert!(confirm(EDGE_V, |base_v| Ok(figure(f64::NAN, base_v))).is_err());
        assert!(confirm(f64::NAN, falling(EDGE_V)).is_err());
    }

    fn point(corner: &str, fin_hz: f64, check: Check) -> PointCheck {
        PointCheck { corner: corner.into(), temp_c: 25.0, fin_hz, check, slope_pct_per_v: -600.0 }
    }

    #[test]
    fn the_summary_does_not_depend_on_the_order_of_the_points() {
        let held = point("typ", 25e9, confirm(EDGE_V, fixed(80.5, 0.0)).unwrap());
        let truth = EDGE_V - 0.004;
        let refused = point("fast", 28e9, confirm(EDGE_V, falling(truth)).unwrap());
        let forward = summarize(&[held.clone(), refused.clone()]);
        let backward = summarize(&[refused.clone(), held.clone()]);
        assert_eq!(forward, backward);
        assert_eq!((forward.refused, forward.unfound), (1, 0));
        let worst = forward.worst.unwrap();
        assert_eq!(worst.point, "fast 25 C 28 GHz");
        assert!((worst.difference_v + 0.004).abs() <= CROSSING_TOLERANCE_V, "{worst:?}");
        let lines: Vec<&str> = forward.lines.lines().collect();
        assert_eq!(lines.len(), 4, "{}", forward.lines);
        assert!(lines[1].starts_with("fast 25 C 28 GHz") && lines[1].contains("refused, bench crossing"), "{}", forward.lines);
        assert!(lines[2].starts_with("typ 25 C 25 GHz") && lines[2].contains("holds, crossing about 0.4508 V"), "{}", forward.lines);
    }

    #[test]
    fn the_worst_is_the_largest_crossing_in_either_order() {
        let near = point("typ", 25e9, confirm(EDGE_V, falling(EDGE_V + 0.003)).unwrap());
        let far = point("typ", 28e9, confirm(EDGE_V, falling(EDGE_V - 0.006)).unwrap());
        let unfound = point("slow", 25e9, confirm(EDGE_V, fixed(90.0, 90.0)).unwrap());
        for order in [[&near, &far, &unfound], [&unfound, &far, &near]] {
            let summary = summarize(&order.map(|p| p.clone()));
            let worst = summary.worst.as_ref().unwrap();
            assert_eq!(worst.point, "typ 25 C 28 GHz", "{}", summary.lines);
            assert!(worst.difference_v < -0.005, "{worst:?}");
            assert_eq!((summary.refused, summary.unfound), (3, 1));
            assert!(summary.lines.contains("refused, no crossing"), "{}", summary.lines);
        }
        let at_edge = summarize(&[point("typ", 25e9, confirm(EDGE_V, fixed(80.0, 0.0)).unwrap())]);
        assert_eq!(at_edge.refused, 0);
        assert!(at_edge.worst.unwrap().difference_v.abs() < 1e-12);
    }

    #[test]
    fn a_held_edge_places_its_crossing_by_the_grid_slope() {
        // 79.4 % at the edge where the grid falls 200 points a volt: the crossing lies 3 mV
        // lower, further than a searched crossing 2.5 mV off, in either order
        let mut held = point("fast", 28e9, confirm(EDGE_V, fixed(79.4, 0.0)).unwrap());
        held.slope_pct_per_v = -200.0;
        let searched = point("typ", 25e9, confirm(EDGE_V, falling(EDGE_V + 0.0025)).unwrap());
        for order in [[held.clone(), searched.clone()], [searched.clone(), held.clone()]] {
            let worst = summarize(&order).worst.unwrap();
            assert_eq!(worst.point, "fast 25 C 28 GHz");
            assert!((worst.difference_v + 0.003).abs() < 1e-9 && worst.estimated, "{worst:?}");
        }
        // a grid that does not fall there places nothing
        held.slope_pct_per_v = 10.0;
        let lines = summarize(&[held]).lines;
        assert!(lines.contains("  holds\n") && lines.contains("worst: no bench crossing found"), "{lines}");
    }
}
