//! The driven grid in ngspice: two copies of the extracted core's form at typ and 25 C.

mod common;

use hone_harmonic::sim::corners;
use hone_harmonic::sim::predict::{self, Copy, Form, Setup};

fn setup() -> Setup {
    Setup {
        corner: corners::find(&common::root().join(corners::LIMITS), "typ").unwrap(),
        temp_c: 25.0,
        core: Form { nx: 4, m: 1, devices: 1 },
        cascode: Form { nx: 4, m: 1, devices: 1 },
        cascode_base_v: 1.92,
        base_capacitance_f: 0.0,
        feeds: predict::CopyFeeds::default(),
    }
}

#[test]
fn two_copies_settle_and_a_higher_base_rectifies_more() {
    let dir = tempfile::tempdir().unwrap();
    let copies = [
        Copy { source_v: 0.40, amplitude_v: 0.70, rise_k: 11.0, cascode_rise_k: 15.0 },
        Copy { source_v: 0.45, amplitude_v: 0.70, rise_k: 11.0, cascode_rise_k: 15.0 },
    ];
    let figures = predict::run_grid(dir.path(), &setup(), 25e9, &copies).unwrap();
    let (low, high) = (figures[0], figures[1]);
    for f in &figures {
        assert!(f.settle_pct < predict::GRID_SETTLE_PCT, "{f:?}");
        // the port's 50 ohm carries a few uA of base current, well under a mV
        assert!(f.base_current > 0.0 && f.base_current < 50e-6, "{f:?}");
        // a train of pulses: i3 between a fifth and a tenth of the peak
        assert!(f.i3 > 0.1 * f.peak && f.i3 < 0.2 * f.peak, "{f:?}");
    }
    assert!((low.base_v - (0.40 - 50.0 * low.base_current)).abs() < 1e-4, "{low:?}");
    assert!(high.mean > low.mean && high.base_current > low.base_current && high.peak > low.peak);
    // the base swings less than the source, loaded through 50 ohm by the core's input
    assert!(low.base_phasor.norm() < 0.70 && low.base_phasor.norm() > 0.5, "{low:?}");
    // the core dissipates Vce times its current, Vce about 1 V under the cascode
    assert!(low.core_watts > 0.5 * low.mean && low.core_watts < 1.5 * low.mean, "{low:?}");
}
