//! Convergence record of the harmonic bench. At a fixed list of points the bench deck runs as
//! written and again as a reference, with a quarter of its step and reltol = 1e-5, both on the
//! same netlist. The bench's i3, Imax and mean base voltage must agree with the reference's
//! within the limits below, or the record fails.

use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};
use serde::Deserialize;

use crate::sim::corners::{self, Corner};
use crate::sim::pick::Predictions;
use crate::sim::{bench, measure, ngspice, workers};
use crate::tripler::probes;

pub const I3_LIMIT_PCT: f64 = 1.0;
pub const IMAX_LIMIT_PCT: f64 = 1.0;
pub const BASE_LIMIT_MV: f64 = 2.0;

/// The bench's line that sets its points per period
const POINTS_LINE: &str = "let points = ";
const REFERENCE_OPTIONS: &str = ".options reltol=1e-5 abstol=1e-12 vntol=1e-6 trtol=7";

/// One corner, temperature and input frequency of the record
#[derive(Debug, Clone, Deserialize, PartialEq)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub corner: String,
    pub temp: f64,
    pub fin: f64,
}

impl Point {
    pub fn label(&self) -> String {
        format!("{} {} C {} GHz", self.corner, self.temp, self.fin / 1e9)
    }

    fn folder(&self) -> String {
        format!("{}_{}_{}", self.corner, self.temp, self.fin / 1e9)
    }
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct Points {
    point: Vec<Point>,
}

/// Reads the record's points
pub fn read_points(path: &Path) -> Result<Vec<Point>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read {}", path.display()))?;
    let points: Points = toml::from_str(&text).with_context(|| format!("{} is not a list of points", path.display()))?;
    ensure!(!points.point.is_empty(), "{} lists no point", path.display());
    Ok(points.point)
}

/// The figures that the record compares
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figures {
    pub i3_ma: f64,
    pub imax_ma: f64,
    pub base_dc_v: f64,
}

/// The bench against its reference at one point
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Comparison {
    pub i3_pct: f64,
    pub imax_pct: f64,
    pub base_mv: f64,
}

pub fn compare(bench: &Figures, reference: &Figures) -> Result<Comparison> {
    ensure!(
        reference.i3_ma > 0.0 && reference.imax_ma > 0.0,
        "the reference run gave no current (i3 {} mA, Imax {} mA)",
        reference.i3_ma,
        reference.imax_ma
    );
    Ok(Comparison {
        i3_pct: 100.0 * (bench.i3_ma / reference.i3_ma - 1.0),
        imax_pct: 100.0 * (bench.imax_ma / reference.imax_ma - 1.0),
        base_mv: 1e3 * (bench.base_dc_v - reference.base_dc_v),
    })
}

impl Comparison {
    /// The figures past their limits, each as a short phrase
    pub fn failures(&self) -> Vec<String> {
        let mut failures = Vec::new();
        if self.i3_pct.abs() > I3_LIMIT_PCT {
            failures.push(format!("i3 differs by {:+.3} %, over {I3_LIMIT_PCT} %", self.i3_pct));
        }
        if self.imax_pct.abs() > IMAX_LIMIT_PCT {
            failures.push(format!("Imax differs by {:+.3} %, over {IMAX_LIMIT_PCT} %", self.imax_pct));
        }
        if self.base_mv.abs() > BASE_LIMIT_MV {
            failures.push(format!("base DC differs by {:+.3} mV, over {BASE_LIMIT_MV} mV", self.base_mv));
        }
        failures
    }
}

/// Largest departure of each figure over the points, sign kept
pub fn worst(comparisons: &[Comparison]) -> Result<Comparison> {
    ensure!(!comparisons.is_empty(), "no comparison to take the worst of");
    let largest = |pick: fn(&Comparison) -> f64| {
        comparisons.iter().map(pick).fold(0.0_f64, |worst, value| if value.abs() > worst.abs() { value } else { worst })
    };
    Ok(Comparison {
        i3_pct: largest(|c| c.i3_pct),
        imax_pct: largest(|c| c.imax_pct),
        base_mv: largest(|c| c.base_mv),
    })
}

/// The bench's body with a quarter of its step and the reference options in place of its own
pub fn reference_body(bench: &str) -> Result<String> {
    let points_lines: Vec<&str> = bench.lines().filter(|l| l.trim_start().starts_with(POINTS_LINE)).collect();
    ensure!(points_lines.len() == 1, "the bench has {} lines '{POINTS_LINE}N', not one", points_lines.len());
    let options_lines = bench.lines().filter(|l| l.trim_start().to_ascii_lowercase().starts_with(".options")).count();
    ensure!(options_lines == 1, "the bench has {options_lines} .options lines, not one");
    let mut body = String::new();
    for line in bench.lines() {
        let trimmed = line.trim_start();
        if let Some(value) = trimmed.strip_prefix(POINTS_LINE) {
            let points: u32 = value.trim().parse().with_context(|| format!("{line:?} gives no whole number of points"))?;
            body.push_str(&format!("{POINTS_LINE}{}\n", 4 * points));
        } else if trimmed.to_ascii_lowercase().starts_with(".options") {
            body.push_str(REFERENCE_OPTIONS);
            body.push('\n');
        } else {
            body.push_str(line);
            body.push('\n');
        }
    }
    Ok(body)
}

/// The corner's models, the temperature, the supply and fin, as sign-off heads a run
pub fn head(corner: &Corner, point: &Point) -> String {
    format!("{}.param fin = {:e}\n", corner.bench_head(point.temp), point.fin)
}

/// Figures of a finished harmonic run folder, which must have settled
pub fn read_figures(folder: &Path) -> Result<Figures> {
    let harmonic = measure::measure_harmonic(folder)?;
    let settings = ngspice::read_values(&folder.join(measure::SETTINGS_FILE))?;
    Ok(Figures { i3_ma: harmonic.i3_ma, imax_ma: harmonic.imax_ma, base_dc_v: settings.get("base_dc_v")? })
}

/// The bench and its reference at one point, with the wall time of each run
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub point: Point,
    pub bench: Figures,
    pub reference: Figures,
    pub bench_seconds: f64,
    pub reference_seconds: f64,
}

/// Runs the bench and its reference at every point of the record on `netlist`, both from the
/// driven start of the prediction file.
pub fn record(bench_path: &Path, points_path: &Path, netlist: &Path, feeds: &Path, prediction: &Path, out_dir: &Path) -> Result<Vec<Run>> {
    let bench = std::fs::read_to_string(bench_path).with_context(|| format!("cannot read {}", bench_path.display()))?;
    let reference = reference_body(&bench)?;
    let points = read_points(points_path)?;
    ensure!(netlist.exists(), "no netlist at {}", netlist.display());
    let (netlist, _) = crate::tripler::extraction::write_with_inductance(netlist, feeds, out_dir)?;
    let core = probes::read_core(&netlist)?;
    let hbts = bench::read_hbts(&netlist)?;
    let predictions = Predictions::read(prediction)?;
    let limits = Path::new(corners::LIMITS);

    // one ngspice run a worker, bench and reference side by side
    let mut jobs: Vec<(PathBuf, String)> = Vec::new();
    for point in &points {
        let corner = corners::find(limits, &point.corner)?;
        let predicted = predictions.find(&point.corner, point.temp, point.fin)?;
        let folder = out_dir.join(point.folder());
        let head = head(&corner, point);
        // the record compares settled runs as written, so it never extends one
        jobs.push((folder.join("bench"), bench::harmonic_deck(&bench, &head, &netlist, &core, &hbts, predicted, 0)?));
        jobs.push((folder.join("reference"), bench::harmonic_deck(&reference, &head, &netlist, &core, &hbts, predicted, 0)?));
    }
    let results = run_all(&jobs)?;
    Ok(points
        .into_iter()
        .zip(results.chunks(2))
        .map(|(point, pair)| Run {
            point,
            bench: pair[0].0,
            reference: pair[1].0,
            bench_seconds: pair[0].1,
            reference_seconds: pair[1].1,
        })
        .collect())
}

/// Runs every deck side by side, each on one thread, with its wall time
fn run_all(jobs: &[(PathBuf, String)]) -> Result<Vec<(Figures, f64)>> {
    workers::map(
        jobs,
        |(folder, _)| format!("run in {}", folder.display()),
        |(folder, deck)| {
            let start = std::time::Instant::now();
            ngspice::run_deck(folder, deck)?;
            Ok((read_figures(folder)?, start.elapsed().as_secs_f64()))
        },
    )
}

#[cfg(test)]
mod tests {
    use super::*;

    const REFERENCE: Figures = Figures { i3_ma: 2.5, imax_ma: 20.0, base_dc_v: 0.4 };

    fn bench(i3_scale: f64, imax_scale: f64, base_shift_v: f64) -> Figures {
        Figures {
            i3_ma: REFERENCE.i3_ma * i3_scale,
            imax_ma: REFERENCE.imax_ma * imax_scale,
            base_dc_v: REFERENCE.base_dc_v + base_shift_v,
        }
    }

    #[test]
    fn just_inside_each_limit_passes() {
        for (i3, imax, base) in [(1.0099, 1.0, 0.0), (0.9901, 1.0, 0.0), (1.0, 1.0099, 0.0), (1.0, 0.9901, 0.0), (1.0, 1.0, 1.99e-3), (1.0, 1.0, -1.99e-3)] {
            let comparison = compare(&bench(i3, imax, base), &REFERENCE).unwrap();
            assert!(comparison.failures().is_empty(), "{comparison:?}");
        }
    }

    #[test]
    fn just_past_each_limit_fails() {
        let cases = [
            ((1.0101, 1.0, 0.0), "i3"),
            ((0.9899, 1.0, 0.0), "i3"),
            ((1.0, 1.0101, 0.0), "Imax"),
            ((1.0, 0.9899, 0.0), "Imax"),
            ((1.0, 1.0, 2.01e-3), "base DC"),
            ((1.0, 1.0, -2.01e-3), "base DC"),
        ];
        for ((i3, imax, base), figure) in cases {
            let failures = compare(&bench(i3, imax, base), &REFERENCE).unwrap().failures();
            assert_eq!(failures.len(), 1, "{failures:?}");
            assert!(failures[0].starts_with(figure), "{failures:?}");
        }
    }

    #[test]
    fn difference_is_taken_against_the_reference() {
        // a bench 1 % high reads +1 %; the same pair swapped reads -0.990 %
        let high = Figures { i3_ma: 2.525, imax_ma: 20.2, base_dc_v: 0.401 };
        let forward = compare(&high, &REFERENCE).unwrap();
        let backward = compare(&REFERENCE, &high).unwrap();
        assert!((forward.i3_pct - 1.0).abs() < 1e-9 && (forward.imax_pct - 1.0).abs() < 1e-9);
        assert!((backward.i3_pct + 0.990099).abs() < 1e-5);
        assert!((forward.base_mv - 1.0).abs() < 1e-9 && (backward.base_mv + 1.0).abs() < 1e-9);
    }

    #[test]
    fn worst_keeps_the_largest_departure_in_either_order() {
        let small = Comparison { i3_pct: 0.2, imax_pct: -0.9, base_mv: 0.1 };
        let large = Comparison { i3_pct: -0.7, imax_pct: 0.3, base_mv: -1.5 };
        for pair in [[small, large], [large, small]] {
            let found = worst(&pair).unwrap();
            assert_eq!(found, Comparison { i3_pct: -0.7, imax_pct: -0.9, base_mv: -1.5 });
        }
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn reference_without_current_fails() {
        assert!(compare(&REFERENCE, &Figures { i3_ma: 0.0, ..REFERENCE }).is_err());
        assert!(compare(&REFERENCE, &Figures { imax_ma: -1.0, ..REFERENCE }).is_err());
    }

    #[test]
    fn reference_quarters_the_step_and_sets_its_options() {
        let bench = "title\n.options reltol=1e-3\n.control\nlet points = 64\ntran\n.endc\n";
        let body = reference_body(bench).unwrap();
        assert_eq!(body, format!("title\n{REFERENCE_OPTIONS}\n.control\nlet points = 256\ntran\n.endc\n"));
    }

    #[test]
    fn bench_without_one_step_or_options_line_fails() {
        for bench in [
            "title\n.options reltol=1e-5\nlet step = 1\n",
            "title\n.options reltol=1e-5\nlet points = 64\nlet points = 64\n",
            "title\nlet points = 64\n",
            "title\n.options reltol=1e-5\n.options abstol=1e-12\nlet points = 64\n",
            "title\n.options reltol=1e-5\nlet points = sixty\n",
        ] {
            assert!(reference_body(bench).is_err(), "{bench:?}");
        }
    }

    #[test]
    fn the_committed_bench_has_a_reference() {
        let bench = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("benches/harmonic.sp")).unwrap();
        let body = reference_body(&bench).unwrap();
        assert!(body.contains("let points = 256\n"), "{body}");
    }

    #[test]
    fn garbled_or_empty_points_fail() {
        let folder = tempfile::tempdir().unwrap();
        let cases = [
            ("empty.toml", ""),
            ("garbled.toml", "[[point]]\ncorner = \"typ\"\ntemp = \"warm\"\nfin = 25e9\n"),
            ("unknown.toml", "[[point]]\ncorner = \"typ\"\ntemp = 25\nfin = 25e9\nstep = 1\n"),
            ("none.toml", "point = []\n"),
        ];
        for (name, text) in cases {
            let path = folder.path().join(name);
            std::fs::write(&path, text).unwrap();
            assert!(read_points(&path).is_err(), "{name}");
        }
        assert!(read_points(&folder.path().join("missing.toml")).is_err());
    }

    #[test]
    fn committed_points_name_known_corners() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let points = read_points(&root.join("benches/convergence.toml")).unwrap();
        assert_eq!(points.len(), 3);
        for point in points {
            corners::find(&root.join(corners::LIMITS), &point.corner).unwrap();
        }
    }

    #[test]
    fn missing_bench_points_or_netlist_fail_before_any_run() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let out = tempfile::tempdir().unwrap();
        let bench = root.join("benches/harmonic.sp");
        let points = root.join("benches/convergence.toml");
        let missing = out.path().join("missing");
        let cell = root.join("cells/hh_tripler.spice");
        let prediction = root.join("tests/cases/harmonic/prediction.toml");
        for (bench, points, netlist, prediction) in [
            (&missing, &points, &cell, &prediction),
            (&bench, &missing, &cell, &prediction),
            (&bench, &points, &missing, &prediction),
            (&bench, &points, &cell, &missing),
        ] {
            assert!(record(bench, points, netlist, Path::new("/nonexistent/feeds.toml"), prediction, out.path()).is_err());
        }
        assert_eq!(std::fs::read_dir(out.path()).unwrap().count(), 0, "a failed record left runs behind");
    }

    #[test]
    fn an_unsettled_run_is_not_read() {
        // i3 2 % higher in the later window
        let folder = tempfile::tempdir().unwrap();
        let fin = 25e9;
        let window = |start_s: f64, scale: f64| -> String {
            (0..20 * 64)
                .map(|index| {
                    let t = start_s + index as f64 / (64.0 * fin);
                    let turn = 2.0 * std::f64::consts::PI * fin * t;
                    format!("{t:e} {:e}\n", scale * (2e-3 + 3e-3 * turn.cos() + 1e-3 * (3.0 * turn).cos()))
                })
                .collect()
        };
        let settings = "fin = 2.5e10\ntau_settle = 7e-09\nskipped_windows = 0\nbase_dc_v = 0.4\n";
        std::fs::write(folder.path().join(measure::SETTINGS_FILE), settings).unwrap();
        std::fs::write(folder.path().join(measure::FIRST_WINDOW_FILE), window(8e-9, 1.0)).unwrap();
        std::fs::write(folder.path().join(measure::SECOND_WINDOW_FILE), window(16e-9, 1.02)).unwrap();
        let text = format!("{:#}", read_figures(folder.path()).unwrap_err());
        assert!(text.contains("not settled"), "{text}");
        std::fs::write(folder.path().join(measure::SECOND_WINDOW_FILE), window(16e-9, 1.005)).unwrap();
        assert!((read_figures(folder.path()).unwrap().base_dc_v - 0.4).abs() < 1e-12);
    }

    #[test]
    fn head_names_the_point() {
        let corner = corners::find(&Path::new(env!("CARGO_MANIFEST_DIR")).join(corners::LIMITS), "fast").unwrap();
        let point = Point { corner: "fast".into(), temp: -40.0, fin: 28e9 };
        let text = head(&corner, &point);
        assert!(text.starts_with(".lib cornerHBT.lib hbt_bcs\n"), "{text}");
        assert!(text.ends_with(".temp -40\n.param vdd = 2.625\n.param fin = 2.8e10\n"), "{text}");
    }
}
