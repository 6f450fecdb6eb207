// Coherent DFT against equation 2 and against a cosine of known amplitude and phase

use std::f64::consts::PI;

use hone_harmonic::harmonic::{dc_ratio, fundamental_ratio, third_ratio};
use hone_harmonic::sim::spectrum::coherent_dft;

const FIN: f64 = 28e9;

/// Sample times of `periods` periods at `points` per period from `start`, half open
fn times(start: f64, periods: usize, points: usize) -> Vec<f64> {
    let step = 1.0 / (FIN * points as f64);
    (0..periods * points)
        .map(|index| start + index as f64 * step)
        .collect()
}

/// Cosine pulses of height `imax` and conduction angle `angle_deg`, centred on whole periods
fn pulse_train(time: &[f64], imax: f64, angle_deg: f64) -> Vec<f64> {
    let width = angle_deg / 360.0 / FIN;
    time.iter()
        .map(|&t| {
            let from_centre = t - (t * FIN).round() / FIN;
            if from_centre.abs() < width / 2.0 {
                imax * (PI * from_centre / width).cos()
            } else {
                0.0
            }
        })
        .collect()
}

#[test]
fn dft_of_cosine_pulse_train_matches_equation_2() {
    let imax = 20e-3;
    for angle_deg in [60.0, 82.0, 120.0] {
        let time = times(40e-9, 20, 1000);
        let value = pulse_train(&time, imax, angle_deg);
        let spectrum = coherent_dft(&time, &value, FIN, 3).expect("coherent DFT");
        let duty = angle_deg / 360.0;
        let checks = [
            (0, dc_ratio(duty)),
            (1, fundamental_ratio(duty)),
            (3, third_ratio(duty)),
        ];
        for (order, ratio) in checks {
            let measured = spectrum.harmonic(order).unwrap().magnitude / imax;
            assert!(
                (measured / ratio - 1.0).abs() < 1e-3,
                "harmonic {order} at {angle_deg} deg: DFT {measured:.6} against equation 2 {ratio:.6}"
            );
        }
        assert!(
            (spectrum.peak - imax).abs() < 1e-12,
            "peak {}",
            spectrum.peak
        );
    }
}

#[test]
fn dft_of_pure_cosine_gives_its_amplitude_and_phase() {
    let (mean, first, third) = (2.5e-3, 4.0e-3, 1.25e-3);
    let (first_phase, third_phase) = (-2.1, 0.7);
    let time = times(40.3e-9, 20, 64);
    let value: Vec<f64> = time
        .iter()
        .map(|&t| {
            mean + first * (2.0 * PI * FIN * t + first_phase).cos()
                + third * (2.0 * PI * 3.0 * FIN * t + third_phase).cos()
        })
        .collect();
    let spectrum = coherent_dft(&time, &value, FIN, 5).expect("coherent DFT");
    let expected = [
        (0, mean, 0.0),
        (1, first, first_phase),
        (3, third, third_phase),
    ];
    for (order, amplitude, phase) in expected {
        let harmonic = spectrum.harmonic(order).unwrap();
        assert!(
            (harmonic.magnitude - amplitude).abs() < 1e-12,
            "harmonic {order}: {} against {amplitude}",
            harmonic.magnitude
        );
        assert!(
            (harmonic.phase_rad - phase).abs() < 1e-6,
            "harmonic {order}: phase {} against {phase}",
            harmonic.phase_rad
        );
    }
    for order in [2, 4, 5] {
        assert!(spectrum.harmonic(order).unwrap().magnitude < 1e-12);
    }
    assert_eq!((spectrum.periods, spectrum.points_per_period), (20, 64));
    assert!(spectrum.harmonic(6).is_err());
}

#[test]
fn closed_window_gives_the_same_spectrum() {
    let mut time = times(40e-9, 10, 64);
    let half_open = pulse_train(&time, 1.0, 82.0);
    let open = coherent_dft(&time, &half_open, FIN, 3).unwrap();
    time.push(40e-9 + 10.0 / FIN);
    let closed_value = pulse_train(&time, 1.0, 82.0);
    let closed = coherent_dft(&time, &closed_value, FIN, 3).unwrap();
    assert_eq!(closed.periods, 10);
    let difference = closed.harmonic(3).unwrap().magnitude - open.harmonic(3).unwrap().magnitude;
    assert!(difference.abs() < 1e-12);
}

#[test]
fn peak_is_the_largest_sample_in_either_order() {
    let time = times(0.0, 2, 16);
    let mut value = vec![0.0; time.len()];
    value[3] = 5e-3;
    value[20] = 7e-3;
    assert_eq!(coherent_dft(&time, &value, FIN, 1).unwrap().peak, 7e-3);
    value[3] = 7e-3;
    value[20] = 5e-3;
    assert_eq!(coherent_dft(&time, &value, FIN, 1).unwrap().peak, 7e-3);
    let negative: Vec<f64> = value.iter().map(|sample| sample - 1.0).collect();
    assert_eq!(
        coherent_dft(&time, &negative, FIN, 1).unwrap().peak,
        7e-3 - 1.0
    );
}

fn error_text(time: &[f64], value: &[f64], fundamental: f64, order: usize) -> String {
    format!(
        "{:#}",
        coherent_dft(time, value, fundamental, order).expect_err("the window was accepted")
    )
}

#[test]
fn non_uniform_steps_fail() {
    let mut time = times(40e-9, 4, 64);
    let step = time[1] - time[0];
    time[100] += 0.5 * step;
    let value = pulse_train(&time, 1.0, 82.0);
    assert!(error_text(&time, &value, FIN, 3).contains("not uniform"));
}

#[test]
fn step_just_past_the_tolerance_fails_and_just_inside_passes() {
    let base = times(40e-9, 4, 64);
    let step = base[1] - base[0];
    for (shift, accepted) in [(0.009, true), (0.011, false)] {
        let mut time = base.clone();
        time[100] += shift * step;
        let value = vec![1.0; time.len()];
        assert_eq!(
            coherent_dft(&time, &value, FIN, 3).is_ok(),
            accepted,
            "shift {shift}"
        );
    }
}

#[test]
fn repeated_or_falling_time_fails() {
    let mut time = times(40e-9, 2, 16);
    time.swap(5, 6);
    let value = vec![1.0; time.len()];
    assert!(error_text(&time, &value, FIN, 3).contains("not uniform"));
}

#[test]
fn window_of_fractional_periods_fails() {
    let time: Vec<f64> = times(40e-9, 11, 64)
        .into_iter()
        .take(10 * 64 + 32)
        .collect();
    let value = pulse_train(&time, 1.0, 82.0);
    assert!(error_text(&time, &value, FIN, 3).contains("not a whole number"));
}

#[test]
fn wrong_fundamental_fails() {
    let time = times(40e-9, 20, 64);
    let value = pulse_train(&time, 1.0, 82.0);
    let text = error_text(&time, &value, 25e9, 3);
    assert!(text.contains("not a whole number"), "{text}");
    assert!(coherent_dft(&time, &value, FIN * (1.0 + 2e-4), 3).is_err());
    assert!(coherent_dft(&time, &value, FIN * (1.0 + 0.5e-4), 3).is_ok());
}

#[test]
fn harmonic_at_half_the_sampling_rate_fails() {
    let time = times(40e-9, 4, 8);
    let value = vec![1.0; time.len()];
    assert!(coherent_dft(&time, &value, FIN, 3).is_ok());
    assert!(error_text(&time, &value, FIN, 4).contains("half"));
}

#[test]
fn malformed_arguments_fail() {
    let time = times(40e-9, 2, 16);
    let value = vec![1.0; time.len()];
    assert!(coherent_dft(&time, &value[1..], FIN, 3).is_err());
    assert!(coherent_dft(&time[..1], &value[..1], FIN, 0).is_err());
    assert!(coherent_dft(&time, &value, 0.0, 3).is_err());
    assert!(coherent_dft(&time, &value, f64::NAN, 3).is_err());
    let mut not_finite = value.clone();
    not_finite[4] = f64::INFINITY;
    assert!(coherent_dft(&time, &not_finite, FIN, 3).is_err());
}
