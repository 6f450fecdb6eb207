//! The getting-started block that tests/readme.sh pulls out of the README, without running it.

mod common;

use std::path::Path;
use std::process::Output;

const BLOCK: &str = "    export RUSTUP_HOME=/root/.rustup CARGO_HOME=/root/.cargo
    export PATH=\"$CARGO_HOME/bin:$PATH\"
    make
    make check
";

fn print(readme: &Path) -> Output {
    let script = common::root().join("tests/readme.sh");
    std::process::Command::new("bash").arg(script).arg("--print").arg(readme).output().unwrap()
}

#[test]
fn readme_gives_the_four_lines() {
    let run = print(&common::root().join("README.md"));
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let expected: String = BLOCK.lines().map(|line| format!("{}\n", line.trim_start())).collect();
    assert_eq!(String::from_utf8_lossy(&run.stdout), expected);
}

#[test]
fn readme_without_a_block_of_commands_fails() {
    let text = std::fs::read_to_string(common::root().join("README.md")).unwrap();
    assert!(text.contains(BLOCK));
    let dir = tempfile::tempdir().unwrap();
    for (case, block) in [
        ("no block", ""),
        ("an empty block", "    \n    \n"),
        ("a description beside a command", "    make            size the cell\n"),
    ] {
        let readme = dir.path().join("README.md");
        std::fs::write(&readme, text.replace(BLOCK, block)).unwrap();
        let run = print(&readme);
        let stderr = String::from_utf8_lossy(&run.stderr);
        assert_eq!(run.status.code(), Some(1), "{case}: {stderr}");
        assert!(run.stdout.is_empty() && stderr.starts_with("readme: "), "{case}: {stderr}");
    }
}
