//! The driven grid in ngspice: two copies of a core in a small cell at typ and 25 C.

mod common;

use std::collections::BTreeMap;

use hone_harmonic::sim::corners;
use hone_harmonic::sim::predict::{self, Copy, Form, Setup};
use hone_harmonic::sim::surroundings::Surroundings;
use hone_harmonic::tripler::extraction::Feeds;
use hone_harmonic::tripler::probes;

// the kit's CIN and R4 on the base, with its far end held at 1 V
const CELL: &str = ".subckt hh_tripler VCC VSS RFIN RFOUT\nXQ3 c3 b3 VSS VSS npn13g2 nx=4\n\
    XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4\nXCIN b3 RFIN cap_cmim l=18.205u w=18.205u\n\
    XR4 b3 nb VSS rppd l=27.635u w=0.5u b=7 ps=0.18u\nCw0 b3 VSS 25f\n.ends\n";
const R4_OHM: f64 = 115e3;
const NB_V: f64 = 1.0;

fn setup() -> Setup {
    let core = probes::find_core(CELL).unwrap();
    let feeds = Feeds { extracted: String::new(), drawing: String::new(), fingerprint: String::new(), split: vec![], element: vec![] };
    Setup {
        corner: corners::find(&common::root().join(corners::LIMITS), "typ").unwrap(),
        temp_c: 25.0,
        core: Form { nx: 4, m: 1, devices: 1 },
        cascode: Form { nx: 4, m: 1, devices: 1 },
        cascode_base_v: 1.92,
        port_v: 0.796,
        surroundings: Surroundings::new(CELL, &core, &feeds).unwrap(),
        held_v: BTreeMap::from([("nb".to_string(), NB_V)]),
        feeds: predict::CopyFeeds::default(),
    }
}

#[test]
fn two_copies_settle_and_a_higher_base_rectifies_more() {
    let dir = tempfile::tempdir().unwrap();
    // each hold first takes R4's current off the base, and then the current that the first run
    // found, as the grid's passes do
    let copy = |base_v: f64| Copy { base_v, hold_a: -(NB_V - base_v) / R4_OHM, rise_k: 11.0, cascode_rise_k: 15.0 };
    let mut copies = [copy(0.40), copy(0.45)];
    let first = predict::run_grid(&dir.path().join("first"), &setup(), 25e9, &copies).unwrap();
    for (copy, f) in copies.iter_mut().zip(&first) {
        copy.hold_a = f.hold_a;
    }
    let figures = predict::run_grid(&dir.path().join("second"), &setup(), 25e9, &copies).unwrap();
    let (low, high) = (figures[0], figures[1]);
    for (f, c) in figures.iter().zip(&copies) {
        assert!(f.settle_pct < predict::GRID_SETTLE_PCT, "{f:?}");
        assert!(f.base_current > 0.0 && f.base_current < 50e-6, "{f:?}");
        // a train of pulses: i3 between a fifth and a tenth of the peak
        assert!(f.i3 > 0.1 * f.peak && f.i3 < 0.2 * f.peak, "{f:?}");
        // the base stays within a few mV of its start, the core's charge aside
        assert!((f.base_v - c.base_v).abs() < 0.02, "{f:?}");
        // the hold's figure is the base current less R4's
        assert!((f.hold_a - (f.base_current - (NB_V - f.base_v) / R4_OHM)).abs() < 0.05e-6, "{f:?}");
    }
    assert!(high.mean > low.mean && high.base_current > low.base_current && high.peak > low.peak);
    // the port's 0.796 V through 50 ohm and CIN into the core's input
    assert!(low.base_phasor.norm() < 0.796 && low.base_phasor.norm() > 0.5, "{low:?}");
    // the core dissipates Vce times its current, Vce about 1 V under the cascode
    assert!(low.core_watts > 0.5 * low.mean && low.core_watts < 1.5 * low.mean, "{low:?}");
    assert!(low.vce_peak_v > 0.5 && low.vce_peak_v < 2.5, "{low:?}");
}
