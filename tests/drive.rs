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
    // with the port at zero, B3 sees 100 ohm in parallel with 0.5 pF in series with 50 ohm
    let port = num_complex::Complex64::new(50.0, -12.01);
    let hand = 100.0 * port / (100.0 + port);
    assert!((found[0].base_impedance - hand).norm() < 0.3, "{} against {hand}", found[0].base_impedance);
}

#[test]
fn missing_base_node_fails() {
    let dir = tempfile::tempdir().unwrap();
    let error = drive::measure(&case("no_base.spice"), dir.path(), &typ(), 25.0, 2.0, &[26.5e9]).unwrap_err();
    assert!(format!("{error:#}").contains("no drive reaches v(xdut.b3)"), "{error:#}");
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
fn pick_without_a_netlist_or_a_core_fails_before_any_run() {
    let out = tempfile::tempdir().unwrap();
    let output = out.path().join("predict");
    for (netlist, phrase) in [
        ("/nonexistent/cell.spice", "no netlist"),
        ("tests/cases/drive/no_base.spice", "no npn13G2"),
        ("tests/cases/netlist/extraction_form.spice", "cannot read the feed list"),
    ] {
        let arguments = ["pick", "--netlist", netlist, "--feeds", "/nonexistent/feeds.toml", "--output", output.to_str().unwrap()];
        let run = common::tool(&arguments, &common::root());
        assert!(!run.status.success());
        let message = String::from_utf8_lossy(&run.stderr);
        assert!(message.contains(phrase), "{message}");
    }
    assert!(!output.exists(), "a failed pick left runs behind");
}
