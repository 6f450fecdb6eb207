//! Drawn resistance of the RF feeds on the cell as drawn, and bad input that fails.

mod common;

use hone_harmonic::layout::device::{self, DeviceCell};
use hone_harmonic::layout::resistance::{self, End};
use hone_harmonic::layout::{self, Drawn};
use hone_harmonic::rules::Layer;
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

#[test]
fn rfin_feed_matches_the_sum_of_its_drawn_pieces() {
    // Sum of the drawn rectangles listed below, in the cell's nm. CIN's terminal on
    // RFIN is its bottom plate, MINUS on Metal5.
    //   pin RFIN, Metal3  (0, 14010) to (1190, 14390), held at one potential
    //   Via3, one cut     (905, 14105) to (1095, 14295)                              9 Ohm
    //   Metal4 band       (810, 13410) to (3590, 14990), 1580 wide; from the Via3 cut's
    //                     centre at x = 1000 to the Via4 cut's at x = 3400, 2400 / 1580
    //                     = 1.52 squares of 0.088 Ohm                            0.134 Ohm
    //   Via4, one cut     (3305, 14105) to (3495, 14295)                              9 Ohm
    //   Metal5 tab        (3210, 14010) to (4620, 14390), 380 wide; from the cut's
    //                     centre at x = 3400 to the plate's edge at x = 4240, 840 / 380
    //                     = 2.21 squares of 0.088 Ohm                            0.195 Ohm
    //   CIN.MINUS         the plate from x = -600 in its cell, placed at dx = 4840, held
    // Sum 18.33 Ohm. The spreading from the cuts into the band and the tab is left out.
    let pieces = 9.0 + 1.52 * 0.088 + 9.0 + 2.21 * 0.088;
    let (cell, drawn, devices) = drawn();

    // the sum holds while RFIN is still drawn with one cut of each
    let cuts = |layer: Layer| drawn.shapes.iter().filter(|(l, _, n)| *l == layer && n == "RFIN").count();
    assert_eq!((cuts(Layer::Via3), cuts(Layer::Via4)), (1, 1), "RFIN is drawn anew; list its pieces again");
    let (_, pin) = resistance::electrodes(&cell, &drawn, &devices, "RFIN", End::Pin).unwrap();
    let (label, plate) = resistance::electrodes(&cell, &drawn, &devices, "RFIN", End::Device("CIN")).unwrap();
    assert_eq!(label, "CIN.MINUS");
    assert_eq!(plate[0].layer, Layer::Metal5);
    assert_eq!(plate[0].rect.x0, 4240);

    let figure = resistance::between(&drawn.shapes, "RFIN", &pin, &plate).unwrap();
    assert!((figure.ohm / pieces - 1.0).abs() < 0.10, "{} Ohm against {pieces} Ohm from the pieces", figure.ohm);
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
fn command_prints_every_feed() {
    let run = wires(&common::root().join("design/tripler.toml"), common::devices());
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let lines: Vec<&str> = stdout.lines().collect();
    assert_eq!(lines.len(), 1 + tripler::RF_FEEDS.len(), "{stdout}");
    assert!(lines[0].contains("raster") && lines[0].contains("typical") && lines[0].contains("left out"), "{}", lines[0]);
    for (line, feed) in lines[1..].iter().zip(&tripler::RF_FEEDS) {
        let fields: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(fields[0], feed.net, "{line}");
        let ohm: f64 = fields[3].parse().unwrap();
        assert!(ohm > 0.0 && ohm.is_finite(), "{line}");
        assert_eq!(fields[4], "Ohm", "{line}");
        let cells: usize = fields[5].parse().unwrap();
        assert!(cells > 0, "{line}");
    }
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
