//! Outputs cut short by a file-size limit: the command fails and leaves no output behind.

mod common;

use std::os::unix::process::ExitStatusExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// bash counts the limit in 1024-byte blocks
const LIMIT_BLOCKS: u64 = 16;
const SIGXFSZ: i32 = 25;

/// Each command's arguments, with its output in a folder of its own under `folder`
fn commands(folder: &Path) -> Vec<(Vec<String>, PathBuf)> {
    let design = common::root().join("design/tripler.toml");
    let view = |command: &str, name: &str| {
        let output = folder.join(command).join(name);
        let args = [command, "--design", design.to_str().unwrap(), "--devices", common::devices().to_str().unwrap()];
        let mut args: Vec<String> = args.iter().map(|a| a.to_string()).collect();
        args.extend(["--output".to_string(), output.display().to_string()]);
        (args, output)
    };
    let plot = folder.join("angle/i3.svg");
    vec![
        (vec!["angle".to_string(), "--output".to_string(), plot.display().to_string()], plot),
        view("layout", "hh_tripler.gds"),
        view("lef", "hh_tripler.lef"),
    ]
}

/// Runs the tool under `ulimit -f`, with SIGXFSZ ignored, or at its default, which kills
fn limited(args: &[String], blocks: u64, ignore_signal: bool) -> Output {
    let trap = if ignore_signal { "trap '' XFSZ; " } else { "" };
    Command::new("bash")
        .arg("-c")
        .arg(format!("{trap}ulimit -f {blocks} && exec \"$0\" \"$@\""))
        .arg(env!("CARGO_BIN_EXE_hone-harmonic"))
        .args(args)
        .current_dir(common::root())
        .output()
        .unwrap()
}

fn names(folder: &Path) -> Vec<String> {
    std::fs::read_dir(folder).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect()
}

#[test]
fn every_output_is_larger_than_the_limit() {
    let folder = tempfile::tempdir().unwrap();
    for (args, output) in commands(folder.path()) {
        let args: Vec<&str> = args.iter().map(String::as_str).collect();
        let whole = common::tool(&args, &common::root());
        assert!(whole.status.success(), "{}: {}", args[0], String::from_utf8_lossy(&whole.stderr));
        let size = std::fs::metadata(&output).unwrap().len();
        assert!(size > LIMIT_BLOCKS * 1024, "{} writes only {size} bytes", args[0]);
    }
}

#[test]
fn write_cut_short_fails_on_one_line_and_leaves_nothing() {
    let folder = tempfile::tempdir().unwrap();
    for (args, output) in commands(folder.path()) {
        let cut = limited(&args, LIMIT_BLOCKS, true);
        let stderr = String::from_utf8_lossy(&cut.stderr);
        let command = &args[0];
        assert_eq!(cut.status.code(), Some(1), "{command}: {stderr}");
        assert_eq!(stderr.lines().count(), 1, "{command}: {stderr}");
        assert!(stderr.contains(&format!("cannot write {}: File too large", output.display())), "{command}: {stderr}");
        assert!(!stderr.contains(['{', '}']), "{command}: {stderr}");
        let left = names(output.parent().unwrap());
        assert!(left.is_empty(), "{command} left {left:?}");
    }
}

#[test]
fn write_killed_by_the_limit_leaves_no_target() {
    let folder = tempfile::tempdir().unwrap();
    for (args, output) in commands(folder.path()) {
        let killed = limited(&args, LIMIT_BLOCKS, false);
        let command = &args[0];
        assert_eq!(killed.status.signal(), Some(SIGXFSZ), "{command}: {:?}", killed.status);
        assert!(!output.exists(), "{command} left a short {}", output.display());
        // a killed process runs no cleanup, so its hidden temporary file may stay
        let name = output.file_name().unwrap().to_str().unwrap();
        for left in names(output.parent().unwrap()) {
            assert!(left.starts_with('.') && left.ends_with(&format!(".{name}")), "{command} left {left}");
        }
    }
}

#[test]
fn gds_cut_in_its_last_kilobyte_fails() {
    // The last bytes wait in a write buffer until the end, where a failed flush can go unreported.
    let folder = tempfile::tempdir().unwrap();
    let (args, output) = commands(folder.path()).into_iter().find(|(args, _)| args[0] == "layout").unwrap();
    let whole = common::tool(&args.iter().map(String::as_str).collect::<Vec<_>>(), &common::root());
    assert!(whole.status.success(), "{}", String::from_utf8_lossy(&whole.stderr));
    let size = std::fs::metadata(&output).unwrap().len();
    std::fs::remove_file(&output).unwrap();
    let cut = limited(&args, (size - 1) / 1024, true);
    let stderr = String::from_utf8_lossy(&cut.stderr);
    assert_eq!(cut.status.code(), Some(1), "{stderr}");
    assert!(stderr.contains(&format!("cannot write {}: File too large", output.display())), "{stderr}");
    let left = names(output.parent().unwrap());
    assert!(left.is_empty(), "left {left:?}");
}
