// The picker's subset against the whole run that make wrote

use std::path::Path;
use std::process::Command;

const WHOLE_REPORT: &str = "build/predict/pick.txt";

/// The rows of a report's prediction table for one corner, temperature and frequency
fn rows(report: &str, label: &str, ghz: &str) -> Vec<String> {
    let table = report.split("prediction of the harmonic bench").nth(1).expect("the report has no prediction table");
    table
        .lines()
        .filter(|line| {
            let mut fields = line.split_whitespace();
            fields.next() == Some(label) && fields.next() == Some(ghz)
        })
        .map(str::to_string)
        .collect()
}

#[test]
fn a_subset_prints_the_whole_runs_digits() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let whole = root.join(WHOLE_REPORT);
    assert!(whole.is_file(), "{} is missing; run make before this test", whole.display());
    let whole = std::fs::read_to_string(whole).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_hone-harmonic"))
        .args(["pick", "--corner", "typ", "--temp", "25", "--fin", "25e9", "--output"])
        .arg(dir.path())
        .current_dir(root)
        .output()
        .unwrap();
    let printed = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{printed}{}", String::from_utf8_lossy(&output.stderr));
    let subset = rows(&printed, "typ_25", "25.00");
    assert_eq!(subset.len(), 1, "{printed}");
    assert_eq!(subset, rows(&whole, "typ_25", "25.00"));
    // one progress line for the one study
    assert_eq!(String::from_utf8_lossy(&output.stderr).lines().filter(|l| l.starts_with("pick: typ at 25 C")).count(), 1);
}

#[test]
fn a_subset_outside_the_ranges_or_the_corners_is_refused() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let dir = tempfile::tempdir().unwrap();
    for (args, phrase) in [
        (["--corner", "nokit"], "no corner nokit"),
        (["--temp", "-55"], "-55 C lies outside"),
        (["--fin", "24e9"], "24 GHz lies outside"),
    ] {
        let output = Command::new(env!("CARGO_BIN_EXE_hone-harmonic"))
            .arg("pick")
            .args(args)
            .arg("--output")
            .arg(dir.path().join("predict"))
            .current_dir(root)
            .output()
            .unwrap();
        let message = String::from_utf8_lossy(&output.stderr);
        assert_eq!(output.status.code(), Some(1), "{message}");
        assert!(message.contains(phrase), "{phrase}: {message}");
        assert!(!dir.path().join("predict").exists());
    }
}
