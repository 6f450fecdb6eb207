//! Drawn resistance of the RF feeds on the cell as drawn, the wires bench, and bad input that fails.

mod common;

use hone_harmonic::layout::device::{self, DeviceCell};
use hone_harmonic::layout::geom::Rect;
use hone_harmonic::layout::resistance::{self, Electrode, End};
use hone_harmonic::layout::{self, Drawn};
use hone_harmonic::rules::Layer;
use hone_harmonic::tripler::wires::spread_pct;
use hone_harmonic::{circuit::Cell, design::Design, tripler};
use std::collections::BTreeMap;
use std::path::Path;

fn drawn() -> (Cell, Drawn, BTreeMap<String, DeviceCell>) {
    let design = Design::load(&common::root().join("design/tripler.toml")).unwrap();
    let cell = tripler::build(&design);
    let devices = device::read(common::devices()).unwrap();
    let plan = tripler::floorplan(&cell, &devices).unwrap();
    let drawn = layout::draw(&cell, &devices, &plan).unwrap();
    (cell, drawn, devices)
}

fn wires(design: &Path, devices: &Path) -> std::process::Output {
    common::tool(
        &["wires", "--design", design.to_str().unwrap(), "--devices", devices.to_str().unwrap()],
        &common::root(),
    )
}

fn cuts_within(drawn: &Drawn, net: &str, layer: Layer, area: &Rect) -> usize {
    drawn.shapes.iter().filter(|(l, r, n)| *l == layer && n == net && area.contains(r)).count()
}

#[test]
fn unit_base_feed_matches_a_count_of_its_cuts_and_squares() {
    // Q3A's own base feed, from CIN's top plate to its base strip, as a count of its cuts and squares:
    //   TopMetal1 stem, 4.235 um at 4.0 um wide, 1.06 squares
    //   TopMetal1 bar from the root to the left node, 13.05 um at 2.8 um, 4.66 squares
    //                                                   5.72 squares of 0.018 Ohm  0.103 Ohm
    //   TopVia1, 6 cuts of 2.2 Ohm at the node                                    0.367 Ohm
    //   Metal5 from the node to the unit, 4.35 um at 1.905 um, 2.28 squares
    //                                                       of 0.088 Ohm          0.201 Ohm
    //   Via4, Via3, Via2 and Via1, 20 cuts of 9 Ohm each                          1.800 Ohm
    // Sum 2.471 Ohm. The spreading from the cuts into the bars and the base strip is left out.
    let pieces = 5.72 * 0.018 + 2.2 / 6.0 + 2.28 * 0.088 + 4.0 * 9.0 / 20.0;
    let (cell, drawn, devices) = drawn();

    // the count holds while the feed is drawn as counted
    let base = drawn.feeds.iter().find(|f| f.name == "base").unwrap();
    let (_, branch) = base.branches.iter().find(|(unit, _)| unit == "Q3A").unwrap();
    let sizes: Vec<(Layer, i64, i64)> = branch.iter().map(|b| (b.layer, b.length_nm, b.width_nm)).collect();
    assert_eq!(
        sizes,
        vec![(Layer::TopMetal1, 4_235, 4_000), (Layer::TopMetal1, 13_050, 2_800), (Layer::Metal5, 4_350, 1_905)],
        "the base feed is drawn anew; count it again"
    );
    let (_, strips) = resistance::electrodes(&cell, &drawn, &devices, "B3", End::Device("Q3")).unwrap();
    let strip = strips.iter().find(|e| e.name == "Q3A.B").unwrap().rect;
    let stack = Rect::new(strip.x0, strip.y1 - 2_000, strip.x1, strip.y1 + 100);
    for layer in [Layer::Via1, Layer::Via2, Layer::Via3, Layer::Via4] {
        assert_eq!(cuts_within(&drawn, "B3", layer, &stack), 20, "{}", layer.name());
    }
    let node = Rect::new(strip.x0 + 4_350 - 1_300, stack.y0, strip.x0 + 4_350 + 3_300, stack.y1);
    assert_eq!(cuts_within(&drawn, "B3", Layer::TopVia1, &node), 6);

    let (_, plate) = resistance::electrodes(&cell, &drawn, &devices, "B3", End::Device("CIN")).unwrap();
    let one: Vec<Electrode> = strips.into_iter().filter(|e| e.name == "Q3A.B").collect();
    let figure = resistance::between(&drawn.shapes, "B3", &plate, &one).unwrap();
    assert!((figure.ohm / pieces - 1.0).abs() < 0.10, "{} Ohm against {pieces} Ohm from the pieces", figure.ohm);
}

/// The wires rows of the sign-off configuration, each figure with its limit.
fn wires_rows() -> Vec<(String, f64)> {
    let text = std::fs::read_to_string(common::root().join("signoff/tripler.toml")).unwrap();
    let config: toml::Value = toml::from_str(&text).unwrap();
    config["spec"]
        .as_array()
        .unwrap()
        .iter()
        .filter_map(|row| {
            let figure = row["figure"].as_str()?.strip_prefix("wires.")?;
            Some((figure.to_string(), row["max"].as_float().or_else(|| row["max"].as_integer().map(|v| v as f64))?))
        })
        .collect()
}

#[test]
fn a_feed_just_past_each_limit_reads_past_it() {
    let rows = wires_rows();
    let names: Vec<&str> = rows.iter().map(|(n, _)| n.as_str()).collect();
    assert_eq!(
        names,
        ["rfin_ohm", "base_ohm", "base_spread_pct", "base_length_spread_pct", "collector_ohm", "rfout_ohm"]
    );
    for (figure, limit) in rows {
        if figure.ends_with("_ohm") {
            // a Metal2 bar 1 um wide of 2 % more or fewer squares than the limit
            for (factor, over) in [(1.02, true), (0.98, false)] {
                let squares = factor * limit / 0.088;
                let length = (squares * 1_000.0).round() as i64 + 1_000;
                let shapes = vec![(Layer::Metal2, Rect::new(0, 0, length, 1_000), "N".to_string())];
                let a = Electrode { name: "A".into(), layer: Layer::Metal2, rect: Rect::new(0, 0, 500, 1_000) };
                let b = Electrode { name: "B".into(), layer: Layer::Metal2, rect: Rect::new(length - 500, 0, length, 1_000) };
                let ohm = resistance::between(&shapes, "N", &[a], &[b]).unwrap().ohm;
                assert_eq!(ohm > limit, over, "{figure}: {ohm} Ohm against {limit}");
            }
        } else {
            // four units, one of them just past the limit, first and last
            let past = 1.0 + (limit + 0.1) / 100.0;
            let within = 1.0 + (limit - 0.1) / 100.0;
            for values in [[past, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, past], [1.0 / past, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, 1.0 / past]] {
                assert!(spread_pct(&values).unwrap() > limit, "{figure}: {values:?}");
            }
            for values in [[within, 1.0, 1.0, 1.0], [1.0, 1.0, 1.0, within]] {
                assert!(spread_pct(&values).unwrap() < limit, "{figure}: {values:?}");
            }
        }
    }
}

#[test]
fn missing_ends_fail() {
    let (cell, drawn, devices) = drawn();
    let end = |net: &str, end: End| resistance::electrodes(&cell, &drawn, &devices, net, end).map(|_| ());
    let message = |result: anyhow::Result<()>| format!("{:#}", result.unwrap_err());
    assert!(message(end("B3", End::Pin)).contains("no pin on net B3"));
    assert!(message(end("RFIN", End::Device("Q4"))).contains("no terminal on net RFIN"));
    assert!(message(end("RFIN", End::Device("Q9"))).contains("no device Q9"));
    let mut unplaced = drawn.clone();
    unplaced.placements.retain(|p| p.device != "Q3C");
    let result = resistance::electrodes(&cell, &unplaced, &devices, "B3", End::Device("Q3")).map(|_| ());
    assert!(message(result).contains("places no Q3C"));
}

#[test]
fn missing_layer_of_a_feed_fails() {
    let (cell, mut drawn, devices) = drawn();
    let (_, plate) = resistance::electrodes(&cell, &drawn, &devices, "B3", End::Device("CIN")).unwrap();
    let (_, bases) = resistance::electrodes(&cell, &drawn, &devices, "B3", End::Device("Q3")).unwrap();
    drawn.shapes.retain(|(layer, _, net)| !(*layer == Layer::Via2 && net == "B3"));
    let message = format!("{:#}", resistance::between(&drawn.shapes, "B3", &plate, &bases).unwrap_err());
    assert!(message.contains("not joined by metal"), "{message}");
    drawn.shapes.retain(|(_, _, net)| net != "B3");
    let message = format!("{:#}", resistance::between(&drawn.shapes, "B3", &plate, &bases).unwrap_err());
    assert!(message.contains("no drawn shapes"), "{message}");
}

#[test]
fn command_prints_every_feed() {
    let run = wires(&common::root().join("design/tripler.toml"), common::devices());
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let lines: Vec<&str> = stdout.lines().collect();
    assert!(lines[0].contains("raster") && lines[0].contains("typical") && lines[0].contains("high"), "{}", lines[0]);
    for (line, (name, feed)) in lines[2..].iter().zip(&tripler::RF_FEEDS) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!((fields[0], fields[1]), (*name, feed.net), "{line}");
        let typical: f64 = fields[4].parse().unwrap();
        let high: f64 = fields[5].parse().unwrap();
        assert!(typical > 0.0 && high > typical, "{line}");
    }
    assert!(stdout.contains("base feed of each unit") && stdout.contains("Q3D"), "{stdout}");
}

#[test]
fn bench_fails_on_a_gds_or_netlist_that_is_not_the_drawing() {
    let dir = tempfile::tempdir().unwrap();
    let gds = dir.path().join("cell.gds");
    let design = common::root().join("design/tripler.toml");
    let layout = common::tool(
        &["layout", "--design", design.to_str().unwrap(), "--devices", common::devices().to_str().unwrap(), "--output", gds.to_str().unwrap()],
        &common::root(),
    );
    assert!(layout.status.success(), "{}", String::from_utf8_lossy(&layout.stderr));
    let extracted = common::root().join("tests/cases/netlist/extracted_form.spice");
    let bench_on = |gds: &Path, netlist: Option<&Path>| {
        let mut command = std::process::Command::new(env!("CARGO_BIN_EXE_hone-harmonic"));
        command.args(["bench", "wires", "--design", design.to_str().unwrap(), "--devices", common::devices().to_str().unwrap()]);
        command.arg("--gds").arg(gds).current_dir(common::root()).env_remove("SIGNOFF_NETLIST");
        if let Some(netlist) = netlist {
            command.env("SIGNOFF_NETLIST", netlist);
        }
        command.output().unwrap()
    };
    let bench = |gds: &Path| bench_on(gds, Some(&extracted));

    // the extracted circuit must hold the drawn core on the feeds' nets
    let other = dir.path().join("other.spice");
    std::fs::write(&other, std::fs::read_to_string(&extracted).unwrap().replace("XQ3 c3 b3 VSS VSS npn13g2 nx=4", "XQ3 c3 b3 VSS VSS npn13g2 nx=2")).unwrap();
    for (netlist, says) in [(None, "SIGNOFF_NETLIST"), (Some(other.as_path()), "where the drawing has 4")] {
        let run = bench_on(&gds, netlist);
        let stderr = String::from_utf8_lossy(&run.stderr);
        assert!(!run.status.success() && run.stdout.is_empty(), "{says}");
        assert!(stderr.contains(says), "{stderr}");
    }
    // the bench's figures themselves are sign-off's to read, in every CI run
    let mut bytes = std::fs::read(&gds).unwrap();
    let last = bytes.len() - 10;
    bytes[last] ^= 1;
    std::fs::write(&gds, bytes).unwrap();
    let run = bench(&gds);
    assert!(!run.status.success());
    assert!(run.stdout.is_empty());
    assert!(String::from_utf8_lossy(&run.stderr).contains("is not the drawing"), "{}", String::from_utf8_lossy(&run.stderr));
    let run = bench(&dir.path().join("absent.gds"));
    assert!(!run.status.success() && run.stdout.is_empty());
}

#[test]
fn command_fails_and_prints_nothing() {
    let design = common::root().join("design/tripler.toml");
    let garbled = common::root().join("tests/cases/design/garbled.toml");
    let absent = common::root().join("tests/cases/design/absent.gds");
    let run = wires(&design, &absent);
    let stderr = String::from_utf8_lossy(&run.stderr);
    assert!(!run.status.success());
    assert!(run.stdout.is_empty());
    assert_eq!(stderr.lines().count(), 1, "{stderr}");
    assert!(stderr.contains("cannot read the device GDS"), "{stderr}");
    let run = wires(&garbled, common::devices());
    assert!(!run.status.success());
    assert!(run.stdout.is_empty(), "{}", String::from_utf8_lossy(&run.stdout));
}
