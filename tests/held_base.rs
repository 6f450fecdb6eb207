// The harmonic bench with the core's base held, against the free bench, on the own extraction

use std::path::{Path, PathBuf};
use std::time::Instant;

use hone_harmonic::sim::bench::{run_harmonic, run_held, Held, Point, BENCH, HELD_CHOKE_HENRY};
use hone_harmonic::sim::corners::{self, LIMITS};
use hone_harmonic::sim::pick::Predictions;
use hone_harmonic::tripler::extraction::{FEEDS_FILE, NETLIST_FILE};

const PREDICTION_FILE: &str = "build/predict/prediction.toml";
const DESIGN: &str = "design/tripler.toml";
const CORNER: &str = "typ";
const TEMP_C: f64 = 25.0;
const FIN: f64 = 25e9;
/// Largest difference of i3_opt_pct between the held and the free bench, in points
const AGREEMENT_PCT: f64 = 0.5;

/// A file of the build, which this test needs; make writes it
fn built(relative: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join(relative);
    assert!(path.is_file(), "{} is missing; run make before this test", path.display());
    path
}

/// A run folder with a header as sign-off writes one for the point
fn point(dir: &Path, name: &str) -> Point {
    let corner = corners::find(&Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS), CORNER).unwrap();
    let folder = dir.join(name);
    std::fs::create_dir_all(&folder).unwrap();
    let header = folder.join("header.spice");
    std::fs::write(&header, format!("{}.param fin = {FIN:e}\n", corner.bench_head(TEMP_C))).unwrap();
    Point { folder, header, netlist: built(NETLIST_FILE), corner: CORNER.into(), temp_c: TEMP_C }
}

#[test]
fn the_held_base_agrees_with_the_free_bench_at_its_own_base() {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let spiceinit = Path::new(&pdk_root).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
    assert!(spiceinit.is_file(), "the kit's {} is missing", spiceinit.display());
    let bench = Path::new(env!("CARGO_MANIFEST_DIR")).join(BENCH);
    let (feeds, prediction) = (built(FEEDS_FILE), built(PREDICTION_FILE));
    let predictions = Predictions::read(&prediction).unwrap();
    let predicted = predictions.find(CORNER, TEMP_C, FIN).unwrap();
    let dir = tempfile::tempdir().unwrap();

    let free_point = point(dir.path(), "free");
    let start = Instant::now();
    let free = run_harmonic(&free_point, FIN, &bench, &prediction, &feeds, &built(DESIGN)).unwrap();
    let free_seconds = start.elapsed().as_secs_f64();

    // no current in the choke at the start, so R4 alone feeds the base's DC as in the free run
    let held = Held { base_v: free.base_dc_v, choke_henry: HELD_CHOKE_HENRY, current_a: 0.0 };
    let held_point = point(dir.path(), "held");
    let start = Instant::now();
    let report = run_held(&held_point, FIN, &bench, predicted, &feeds, &held).unwrap();
    let held_seconds = start.elapsed().as_secs_f64();

    println!(
        "free: i3_opt_pct {:.4} %, base {:.6} V, settle {:.3} %, skipped {} windows, {free_seconds:.1} s",
        free.figures.i3_opt_pct, free.base_dc_v, free.figures.settle_pct, free.figures.skipped_windows
    );
    println!(
        "held: i3_opt_pct {:.4} %, base {:.6} V, settle {:.3} %, skipped {} windows, {held_seconds:.1} s",
        report.figures.i3_opt_pct, report.base_dc_v, report.figures.settle_pct, report.figures.skipped_windows
    );
    let difference = report.figures.i3_opt_pct - free.figures.i3_opt_pct;
    assert!(
        difference.abs() <= AGREEMENT_PCT,
        "held i3_opt_pct {:.4} % against the free {:.4} %, {difference:+.4} points",
        report.figures.i3_opt_pct,
        free.figures.i3_opt_pct
    );
}
