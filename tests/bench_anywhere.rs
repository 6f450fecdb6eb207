// The harmonic bench where the prediction file has no point for its netlist, on the own extraction

use std::path::{Path, PathBuf};

use hone_harmonic::sim::bench::{run_harmonic, Point, Report, BENCH, PREDICTION_FOLDER};
use hone_harmonic::sim::corners::{self, LIMITS};
use hone_harmonic::sim::pick::Predictions;
use hone_harmonic::tripler::extraction::{FEEDS_FILE, NETLIST_FILE};

const PREDICTION_FILE: &str = "build/predict/prediction.toml";
const DESIGN: &str = "design/tripler.toml";
const CORNER: &str = "typ";
/// Largest distance of the bench's i3 from a prediction made for its own point, in percent
const AGREEMENT_PCT: f64 = 5.0;

/// A file of the build, which these tests need; make writes it
fn built(relative: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(relative);
    assert!(path.is_file(), "{} is missing; run make before this test", path.display());
    path
}

/// A run folder with a header as sign-off writes one for the point
fn point(dir: &Path, temp_c: f64, fin_hz: f64) -> Point {
    let corner = corners::find(&Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS), CORNER).unwrap();
    let folder = dir.join("run");
    std::fs::create_dir_all(&folder).unwrap();
    let header = folder.join("header.spice");
    std::fs::write(&header, format!("{}.param fin = {fin_hz:e}\n", corner.bench_head(temp_c))).unwrap();
    Point { folder, header, netlist: built(NETLIST_FILE), corner: CORNER.into(), temp_c }
}

fn run(point: &Point, fin_hz: f64, prediction: &Path) -> anyhow::Result<Report> {
    let bench = Path::new(env!("CARGO_MANIFEST_DIR")).join(BENCH);
    run_harmonic(point, fin_hz, &bench, prediction, &built(FEEDS_FILE), &built(DESIGN))
}

#[test]
fn the_bench_predicts_a_point_between_the_grids_temperatures() {
    // 60 C lies between the row's 25 and 125 C, and 26.5 GHz is the band's centre
    let dir = tempfile::tempdir().unwrap();
    let point = point(dir.path(), 60.0, 26.5e9);
    let prediction = built(PREDICTION_FILE);
    assert!(Predictions::read(&prediction).unwrap().find(CORNER, 60.0, 26.5e9).is_err());
    let report = run(&point, 26.5e9, &prediction).unwrap();
    println!("{}", report.lines());
    assert!(point.folder.join(PREDICTION_FOLDER).join("grid_26.5").is_dir());
    assert!(report.i3_dev_pct.abs() < AGREEMENT_PCT, "{report:?}");
    assert!(report.figures.settle_pct < 1.0, "{report:?}");
}

#[test]
fn a_prediction_file_of_another_netlist_is_not_used() {
    // the file's points doubled and marked as another netlist's: the bench must predict the
    // point itself and land near the file's own value
    let dir = tempfile::tempdir().unwrap();
    let original = Predictions::read(&built(PREDICTION_FILE)).unwrap();
    let mut other = original.clone();
    other.fingerprint = "0123456789abcdef".into();
    for point in &mut other.point {
        point.i3_ma *= 2.0;
    }
    let path = dir.path().join("prediction.toml");
    std::fs::write(&path, toml::to_string(&other).unwrap()).unwrap();
    let point = point(dir.path(), 25.0, 25e9);
    let report = run(&point, 25e9, &path).unwrap();
    println!("{}", report.lines());
    let own = original.find(CORNER, 25.0, 25e9).unwrap().i3_ma;
    assert!((report.predicted_i3_ma / own - 1.0).abs() < 1e-3, "{} against the file's own {own}", report.predicted_i3_ma);
    assert!(point.folder.join(PREDICTION_FOLDER).is_dir());
    assert!(report.i3_dev_pct.abs() < AGREEMENT_PCT, "{report:?}");
}

#[test]
fn a_point_outside_the_ranges_is_refused() {
    let dir = tempfile::tempdir().unwrap();
    for (temp_c, fin_hz, phrase) in [(150.0, 25e9, "150 C lies outside"), (25.0, 30e9, "30 GHz lies outside")] {
        let point = point(&dir.path().join(format!("{temp_c}_{fin_hz}")), temp_c, fin_hz);
        let message = format!("{:#}", run(&point, fin_hz, &built(PREDICTION_FILE)).unwrap_err());
        assert!(message.contains(phrase), "{message}");
        assert!(!point.folder.join(PREDICTION_FOLDER).exists());
    }
}
