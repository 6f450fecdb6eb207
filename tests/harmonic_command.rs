// `hone-harmonic angle`: printed figures and the SVG plot

use std::path::Path;
use std::process::{Command, Output};

use hone_harmonic::harmonic::{optimum, plot_legend, window, write_angle_report, WINDOW_FRACTION};

fn angle(folder: &Path, arguments: &[&str]) -> Output {
    let output = Command::new(env!("CARGO_BIN_EXE_hone-harmonic"))
        .arg("angle")
        .args(arguments)
        .current_dir(folder)
        .output()
        .expect("hone-harmonic runs");
    assert!(
        output.status.success(),
        "angle failed: {}",
        String::from_utf8_lossy(&output.stderr)
    );
    output
}

/// Width and height from the root element of a whole SVG
fn svg_size(path: &Path) -> (u32, u32) {
    let text =
        std::fs::read_to_string(path).unwrap_or_else(|error| panic!("{}: {error}", path.display()));
    assert!(
        text.starts_with("<svg ") && text.ends_with("</svg>\n"),
        "{} is not a whole SVG",
        path.display()
    );
    let root = &text[..text.find('>').unwrap()];
    let attribute = |name: &str| -> u32 {
        let start = root.find(&format!(" {name}=\"")).unwrap() + name.len() + 3;
        let length = root[start..].find('"').unwrap();
        root[start..start + length].parse().unwrap()
    };
    (attribute("width"), attribute("height"))
}

#[test]
fn angle_prints_table_optimum_window_and_paper_figure() {
    let folder = tempfile::tempdir().unwrap();
    let output = angle(folder.path(), &["--output", "plots/i3.svg"]);
    let text = String::from_utf8(output.stdout).unwrap();
    let computed = optimum();
    let edges = window(&computed, WINDOW_FRACTION).unwrap();
    let rows = text
        .lines()
        .filter(|line| {
            line.split_whitespace().count() == 4 && line.trim_start().starts_with(char::is_numeric)
        })
        .count();
    assert_eq!(rows, 35, "{text}");
    let optimum_line = format!(
        "optimum: {:.2} deg (t0/T = {:.5}), I3/Imax = {:.5}",
        computed.angle_deg, computed.duty, computed.ratio
    );
    assert!(text.contains(&optimum_line), "{text}");
    assert!(
        text.contains(&format!(
            "80 % window: {:.2} to {:.2} deg",
            edges.low_deg, edges.high_deg
        )),
        "{text}"
    );
    assert!(text.contains("paper: about 80 deg"), "{text}");
    assert!(text.contains("wrote plots/i3.svg"), "{text}");
    assert_eq!(svg_size(&folder.path().join("plots/i3.svg")), (900, 600));
}

#[test]
fn angle_prints_the_paper_figure_less_the_optimum() {
    let folder = tempfile::tempdir().unwrap();
    let output = angle(folder.path(), &[]);
    let text = String::from_utf8(output.stdout).unwrap();
    let computed = optimum();
    // the computed optimum lies above the paper's 80 deg, so the difference is negative
    assert!(computed.angle_deg > 80.0, "{computed:?}");
    let paper_line = format!(
        "paper: about 80 deg from its figure, {:+.2} deg from the computed optimum (comparison only)",
        80.0 - computed.angle_deg
    );
    assert!(text.lines().any(|line| line == paper_line), "{text}");
}

#[test]
fn plot_legend_carries_the_reports_figures() {
    let computed = optimum();
    let edges = window(&computed, WINDOW_FRACTION).unwrap();
    let mut report = Vec::new();
    write_angle_report(&mut report, &computed, &edges).unwrap();
    let report = String::from_utf8(report).unwrap();
    let legend = plot_legend(&computed, &edges);

    let optimum_angle = format!("{:.2} deg", computed.angle_deg);
    let optimum_ratio = format!("{:.5}", computed.ratio);
    let percent = format!("{:.0} %", 100.0 * WINDOW_FRACTION);
    let window_edges = format!("{:.2} to {:.2} deg", edges.low_deg, edges.high_deg);
    assert_eq!(percent, "80 %");

    // as printed
    assert!(
        report.contains(&format!("optimum: {optimum_angle} ")),
        "{report}"
    );
    assert!(
        report.contains(&format!("I3/Imax = {optimum_ratio},")),
        "{report}"
    );
    assert!(
        report.contains(&format!("{percent} window: {window_edges},")),
        "{report}"
    );
    assert!(
        report.contains("paper: about 80 deg from its figure"),
        "{report}"
    );

    // as drawn
    assert!(legend.optimum.contains(&optimum_angle), "{legend:?}");
    assert!(legend.optimum.contains(&optimum_ratio), "{legend:?}");
    assert!(
        legend.window.starts_with(&format!("{percent} window")),
        "{legend:?}"
    );
    assert!(legend.window.contains(&window_edges), "{legend:?}");
    assert!(legend.paper.contains("about 80 deg"), "{legend:?}");
}

#[test]
fn angle_writes_the_plot_to_its_default_path() {
    let folder = tempfile::tempdir().unwrap();
    angle(folder.path(), &[]);
    assert_eq!(
        svg_size(&folder.path().join("build/angle/i3_vs_angle.svg")),
        (900, 600)
    );
}

#[test]
fn angle_fails_when_the_plot_cannot_be_written() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(
        folder.path().join("occupied"),
        "a file where a folder should be",
    )
    .unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_hone-harmonic"))
        .args(["angle", "--output", "occupied/i3.svg"])
        .current_dir(folder.path())
        .output()
        .unwrap();
    assert!(!output.status.success());
    assert!(String::from_utf8_lossy(&output.stderr).contains("occupied"));
}
