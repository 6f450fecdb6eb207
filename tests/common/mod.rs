//! Helpers shared by the tests that run the kit's tools.

use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::OnceLock;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Runs pcells/devices.py on a request, with a temporary folder of its own, because the
/// kit's PCell library writes a fixed file name there.
#[allow(dead_code)]
pub fn devices_py(input: &Path, output: &Path, scratch: &Path) -> Output {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let tmp = scratch.join("tmp");
    std::fs::create_dir_all(&tmp).unwrap();
    Command::new("klayout")
        .args(["-zz", "-r"])
        .arg(root().join("pcells/devices.py"))
        .arg("-rd")
        .arg(format!("input={}", input.display()))
        .arg("-rd")
        .arg(format!("output={}", output.display()))
        .env("KLAYOUT_PATH", format!("{pdk_root}/ihp-sg13g2/libs.tech/klayout"))
        .env("TMPDIR", &tmp)
        .output()
        .expect("klayout must be on PATH for this test")
}

#[allow(dead_code)]
pub fn tool(args: &[&str], dir: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_hone-harmonic")).args(args).current_dir(dir).output().unwrap()
}

/// One device GDS for every test of a binary, drawn from the committed design.
#[allow(dead_code)]
pub fn devices() -> &'static Path {
    static DEVICES: OnceLock<(tempfile::TempDir, PathBuf)> = OnceLock::new();
    let (_, path) = DEVICES.get_or_init(|| {
        let dir = tempfile::tempdir().unwrap();
        let size = tool(&["size", "--design", "design/tripler.toml", "--output", dir.path().join("design").to_str().unwrap()], &root());
        assert!(size.status.success(), "{}", String::from_utf8_lossy(&size.stderr));
        let gds = dir.path().join("devices.gds");
        let run = devices_py(&dir.path().join("design/devices.json"), &gds, dir.path());
        assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
        (dir, gds)
    });
    path
}
