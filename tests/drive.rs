//! The drive model against ngspice on known dividers, and its failures.

mod common;

use hone_harmonic::sim::drive;
use std::path::Path;

fn typ() -> hone_harmonic::sim::corners::Corner {
    hone_harmonic::sim::corners::find(&common::root().join(hone_harmonic::sim::corners::LIMITS), "typ").unwrap()
}

fn case(name: &str) -> std::path::PathBuf {
    common::root().join("tests/cases/drive").join(name)
}

#[test]
fn ngspice_division_matches_the_hand_value() {
    let dir = tempfile::tempdir().unwrap();
    let found = drive::measure(&case("divider.spice"), dir.path(), &typ(), 25.0, 2.0, &[26.5e9]).unwrap();
    // 0.5 pF is -j 12.01 ohm at 26.5 GHz: 100 / (150 - j 12.01) has magnitude 0.6645, so the
    // base sees 0.6645 * 0.7962 = 0.5291 V
    let base = found[0].base_amplitude_v();
    assert!((base / 0.5291 - 1.0).abs() < 0.01, "{base}");
    let z = found[0].input_impedance;
    assert!((z.re - 100.0).abs() < 1.0 && (z.im + 12.01).abs() < 0.2, "{z}");
}

#[test]
fn missing_base_node_fails() {
    let dir = tempfile::tempdir().unwrap();
    let error = drive::measure(&case("no_base.spice"), dir.path(), &typ(), 25.0, 2.0, &[26.5e9]).unwrap_err();
    assert!(format!("{error:#}").contains("ngspice failed"), "{error:#}");
}

#[test]
fn unconverged_operating_point_fails() {
    let dir = tempfile::tempdir().unwrap();
    let error = drive::measure(&case("no_convergence.spice"), dir.path(), &typ(), 25.0, 2.0, &[26.5e9]).unwrap_err();
    assert!(format!("{error:#}").contains("ngspice failed"), "{error:#}");
}

#[test]
fn garbled_division_file_fails() {
    let dir = tempfile::tempdir().unwrap();
    std::fs::write(dir.path().join("drive.txt"), "division_re_0 = 0.5\ndivision_im_0 : 0.1\n").unwrap();
    assert!(hone_harmonic::sim::ngspice::read_values(&dir.path().join("drive.txt")).is_err());
}

#[test]
fn missing_netlist_fails() {
    let dir = tempfile::tempdir().unwrap();
    let error = drive::measure(Path::new("/nonexistent/cell.spice"), dir.path(), &typ(), 25.0, 2.0, &[26.5e9]).unwrap_err();
    assert!(format!("{error:#}").contains("no netlist"), "{error:#}");
}

#[test]
fn self_bias_of_the_committed_cell_pulls_the_base_down() {
    let out = tempfile::tempdir().unwrap();
    let run = common::tool(
        &["bias", "--netlist", "cells/hh_tripler.spice", "--output", out.path().to_str().unwrap()],
        &common::root(),
    );
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let summary: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(out.path().join("bias_typ_25.json")).unwrap()).unwrap();
    let quiescent = summary["vb3_v"].as_f64().unwrap();
    for row in summary["driven"].as_array().unwrap() {
        let driven = row["base_dc_v"].as_f64().unwrap();
        assert!(driven > 0.0 && driven < quiescent - 0.2, "{driven} against {quiescent}");
    }
}

#[test]
fn self_bias_at_an_unknown_corner_fails() {
    let out = tempfile::tempdir().unwrap();
    let run = common::tool(
        &["bias", "--corner", "nokit", "--output", out.path().to_str().unwrap()],
        &common::root(),
    );
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("no corner nokit"));
}
