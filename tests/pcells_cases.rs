//! pcells/devices.py on the request cases: good ones draw, bad ones fail and write nothing.

mod common;

#[test]
fn every_case_draws_or_fails_cleanly() {
    let scratch = tempfile::tempdir().unwrap();
    let mut cases: Vec<_> = std::fs::read_dir(common::root().join("tests/cases/pcells"))
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.extension().is_some_and(|e| e == "json"))
        .collect();
    cases.sort();
    assert!(cases.len() > 5, "too few cases found");
    let mut wrong = Vec::new();
    for case in &cases {
        let name = case.file_stem().unwrap().to_string_lossy().to_string();
        let output = scratch.path().join(format!("{name}.gds"));
        let run = common::devices_py(case, &output, scratch.path());
        let stderr = String::from_utf8_lossy(&run.stderr);
        let good = name.starts_with("good_");
        let ok = if good {
            run.status.success() && output.metadata().map(|m| m.len() > 0).unwrap_or(false)
        } else {
            !run.status.success() && !output.exists() && stderr.contains("devices.py: error:")
        };
        if !ok {
            wrong.push(format!("{name}: exit {:?}, stderr {stderr}", run.status.code()));
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

#[test]
fn missing_request_fails() {
    let scratch = tempfile::tempdir().unwrap();
    let output = scratch.path().join("out.gds");
    let run = common::devices_py(&scratch.path().join("absent.json"), &output, scratch.path());
    assert!(!run.status.success());
    assert!(!output.exists());
}

#[test]
fn same_request_gives_same_bytes() {
    let scratch = tempfile::tempdir().unwrap();
    let case = common::root().join("tests/cases/pcells/good_all_devices.json");
    let first = scratch.path().join("first.gds");
    let second = scratch.path().join("second.gds");
    assert!(common::devices_py(&case, &first, scratch.path()).status.success());
    assert!(common::devices_py(&case, &second, scratch.path()).status.success());
    assert_eq!(std::fs::read(&first).unwrap(), std::fs::read(&second).unwrap());
}
