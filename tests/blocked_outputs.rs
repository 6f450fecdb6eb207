//! Every command with its output under a file fails in the same words, before it writes or simulates.

mod common;

use hone_harmonic::tripler::extraction::fingerprint;
use std::path::{Path, PathBuf};

/// A scratch folder with the file `afile`, under which every output goes
fn scratch() -> (tempfile::TempDir, PathBuf) {
    let dir = tempfile::tempdir().unwrap();
    let file = dir.path().join("afile");
    std::fs::write(&file, "").unwrap();
    (dir, file)
}

/// Runs the tool from the repository root and checks that it names `folder` and the file
fn blocked(args: &[&str], folder: &Path, file: &Path) {
    let run = common::tool(args, &common::root());
    let stderr = String::from_utf8_lossy(&run.stderr);
    let expected = format!("hone-harmonic: error: cannot create the folder {}: the file {} is in the way\n", folder.display(), file.display());
    assert_eq!(run.status.code(), Some(1), "{}: {stderr}", args[0]);
    assert_eq!(stderr, expected, "{}", args[0]);
    assert!(file.is_file(), "{} replaced the file", args[0]);
}

#[test]
fn views_name_the_file_in_the_way() {
    let (dir, file) = scratch();
    let devices = common::devices().to_str().unwrap();
    let gds = dir.path().join("hh_tripler.gds");
    let layout = common::tool(&["layout", "--devices", devices, "--output", gds.to_str().unwrap()], &common::root());
    assert!(layout.status.success(), "{}", String::from_utf8_lossy(&layout.stderr));
    for (command, name) in [("netlist", "hh_tripler.spice"), ("layout", "hh_tripler.gds"), ("lef", "hh_tripler.lef"), ("angle", "i3.svg")] {
        let folder = file.join(command);
        let output = folder.join(name);
        let mut args = vec![command, "--output", output.to_str().unwrap()];
        if matches!(command, "layout" | "lef") {
            args.extend(["--devices", devices]);
        }
        blocked(&args, &folder, &file);
    }
    let folder = file.join("design");
    blocked(&["size", "--output", folder.to_str().unwrap()], &folder, &file);
    let folder = file.join("feeds");
    let extracted = "tests/cases/netlist/extraction_form.spice";
    let args = ["extract", "--devices", devices, "--gds", gds.to_str().unwrap(), "--extracted", extracted, "--output", folder.to_str().unwrap()];
    blocked(&args, &folder, &file);
}

#[test]
fn runs_name_the_file_in_the_way() {
    let (dir, file) = scratch();
    // a feed list with nothing inserted, from a drawing of its own
    let drawing = dir.path().join("drawing.gds");
    std::fs::write(&drawing, "drawing").unwrap();
    let feeds = dir.path().join("feeds.toml");
    let netlist = "tests/cases/netlist/extraction_form.spice";
    let list = format!(
        "extracted = \"{netlist}\"\ndrawing = \"{}\"\nfingerprint = \"{}\"\nsplit = []\nelement = []\n",
        drawing.display(),
        fingerprint(b"drawing")
    );
    std::fs::write(&feeds, list).unwrap();
    let feeds = feeds.to_str().unwrap();

    let folder = file.join("design");
    blocked(&["drive", "--netlist", netlist, "--output", folder.to_str().unwrap()], &folder.join("drive_run"), &file);
    let folder = file.join("predict");
    blocked(&["pick", "--netlist", netlist, "--feeds", feeds, "--output", folder.to_str().unwrap()], &folder, &file);
    let folder = file.join("convergence");
    let prediction = "tests/cases/harmonic/prediction.toml";
    let args = ["convergence", "--netlist", netlist, "--feeds", feeds, "--prediction", prediction, "--output", folder.to_str().unwrap()];
    blocked(&args, &folder, &file);
}
