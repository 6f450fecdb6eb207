//! The view commands end to end: repeatable output, and bad input that fails and writes nothing.

mod common;

use std::path::{Path, PathBuf};

fn view(command: &str, design: &Path, devices: &Path, output: &Path) -> std::process::Output {
    let mut args = vec![command, "--design", design.to_str().unwrap(), "--output", output.to_str().unwrap()];
    if command != "netlist" {
        args.extend(["--devices", devices.to_str().unwrap()]);
    }
    common::tool(&args, &common::root())
}

fn design() -> PathBuf {
    common::root().join("design/tripler.toml")
}

#[test]
fn same_inputs_give_same_bytes() {
    let out = tempfile::tempdir().unwrap();
    for command in ["layout", "lef"] {
        let first = out.path().join(format!("{command}.1"));
        let second = out.path().join(format!("{command}.2"));
        for path in [&first, &second] {
            let run = view(command, &design(), common::devices(), path);
            assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        }
        assert_eq!(std::fs::read(&first).unwrap(), std::fs::read(&second).unwrap(), "{command}");
    }
}

#[test]
fn lef_macro_line_has_no_semicolon() {
    let out = tempfile::tempdir().unwrap();
    let lef = out.path().join("cell.lef");
    assert!(view("lef", &design(), common::devices(), &lef).status.success());
    let text = std::fs::read_to_string(&lef).unwrap();
    assert!(text.lines().any(|l| l == "MACRO hh_tripler"), "{text}");
    assert!(!text.contains("MACRO hh_tripler ;"));
}

fn fails_and_writes_nothing(design: &Path, devices: &Path, expected: &str) {
    let out = tempfile::tempdir().unwrap();
    for command in ["netlist", "layout", "lef"] {
        let output = out.path().join(command);
        let run = view(command, design, devices, &output);
        let stderr = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success(), "{command} passed");
        assert!(stderr.contains(expected), "{command}: {stderr}");
        assert!(!output.exists(), "{command} wrote {}", output.display());
    }
}

#[test]
fn garbled_design_fails() {
    fails_and_writes_nothing(&common::root().join("tests/cases/design/garbled.toml"), common::devices(), "not valid");
}

#[test]
fn missing_design_fails() {
    fails_and_writes_nothing(&common::root().join("tests/cases/design/absent.toml"), common::devices(), "cannot read");
}

#[test]
fn unknown_kit_fails() {
    fails_and_writes_nothing(&common::root().join("tests/cases/design/nokit.toml"), common::devices(), "nokit");
}

#[test]
fn device_gds_without_a_cell_fails() {
    let out = tempfile::tempdir().unwrap();
    let mut library = hone_harmonic::layout::device::load(common::devices()).unwrap();
    library.structs.retain(|s| s.name != "npn13G2_nx4");
    let partial = out.path().join("partial.gds");
    library.save(&partial).unwrap();
    for command in ["layout", "lef"] {
        let output = out.path().join(command);
        let run = view(command, &design(), &partial, &output);
        let stderr = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success());
        assert!(stderr.contains("no cell npn13G2_nx4"), "{stderr}");
        assert!(!output.exists());
    }
}

#[test]
fn missing_device_gds_fails() {
    let out = tempfile::tempdir().unwrap();
    let output = out.path().join("cell.gds");
    let run = view("layout", &design(), &out.path().join("absent.gds"), &output);
    assert!(!run.status.success());
    assert!(String::from_utf8_lossy(&run.stderr).contains("cannot read the device GDS"));
    assert!(!output.exists());
}
