// Optimum angle and window against a brute-force scan of equation 2

use hone_harmonic::harmonic::{optimum, window, WINDOW_FRACTION};

const SCAN_POINTS: usize = 100_000;
const SCAN_LAST_DEG: f64 = 180.0;

/// Equation 2 written out in degrees, apart from the module's own form and conversion
fn equation_2(angle_deg: f64) -> f64 {
    let duty = angle_deg / 360.0;
    let pi = std::f64::consts::PI;
    (4.0 / pi) * duty * ((3.0 * pi * duty).cos() / (1.0 - (6.0 * duty).powi(2))).abs()
}

fn scan_step() -> f64 {
    SCAN_LAST_DEG / SCAN_POINTS as f64
}

/// (angle, I3/Imax) on the scan grid, which misses 60 degrees
fn scan() -> Vec<(f64, f64)> {
    (1..=SCAN_POINTS)
        .map(|index| {
            let angle_deg = index as f64 * scan_step();
            (angle_deg, equation_2(angle_deg))
        })
        .collect()
}

#[test]
fn optimum_angle_matches_brute_force_scan() {
    let grid = scan();
    let best = grid
        .iter()
        .copied()
        .fold((0.0, f64::NEG_INFINITY), |best, point| {
            if point.1 > best.1 {
                point
            } else {
                best
            }
        });
    let computed = optimum();
    assert!(
        (computed.angle_deg - best.0).abs() <= 2.0 * scan_step(),
        "optimum angle disagrees with brute-force scan: {:.5} deg against {:.5} deg",
        computed.angle_deg,
        best.0
    );
    assert!(
        (computed.ratio - best.1).abs() <= 1e-9 && computed.ratio >= best.1 - 1e-12,
        "optimum I3/Imax disagrees with brute-force scan: {:.9} against {:.9}",
        computed.ratio,
        best.1
    );
}

#[test]
fn window_matches_brute_force_scan() {
    let grid = scan();
    let best = grid
        .iter()
        .map(|point| point.1)
        .fold(f64::NEG_INFINITY, f64::max);
    let level = WINDOW_FRACTION * best;
    let inside: Vec<f64> = grid
        .iter()
        .filter(|point| point.1 >= level)
        .map(|point| point.0)
        .collect();
    let (scan_low, scan_high) = (inside[0], inside[inside.len() - 1]);
    let computed = window(&optimum(), WINDOW_FRACTION).expect("window");
    assert!(
        (computed.low_deg - scan_low).abs() <= 2.0 * scan_step(),
        "window low edge disagrees with brute-force scan: {:.5} deg against {:.5} deg",
        computed.low_deg,
        scan_low
    );
    assert!(
        (computed.high_deg - scan_high).abs() <= 2.0 * scan_step(),
        "window high edge disagrees with brute-force scan: {:.5} deg against {:.5} deg",
        computed.high_deg,
        scan_high
    );
}

#[test]
fn window_edges_sit_at_the_fraction_of_the_optimum() {
    let computed = optimum();
    let edges = window(&computed, WINDOW_FRACTION).expect("window");
    for edge in [edges.low_deg, edges.high_deg] {
        let ratio = equation_2(edge) / computed.ratio;
        assert!(
            (ratio - WINDOW_FRACTION).abs() < 1e-9,
            "I3 at {edge} deg is {ratio} of the optimum"
        );
    }
    assert!(edges.low_deg < computed.angle_deg && computed.angle_deg < edges.high_deg);
}

#[test]
fn window_fraction_outside_zero_to_one_fails() {
    let computed = optimum();
    for fraction in [0.0, 1.0, 1.2, -0.5] {
        assert!(
            window(&computed, fraction).is_err(),
            "fraction {fraction} was accepted"
        );
    }
}
