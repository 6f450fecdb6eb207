// Pulse-train coefficients against equation 2 as written and against numerical integration

use std::f64::consts::PI;

use hone_harmonic::harmonic::{
    conduction_angle_deg, dc_ratio, duty_from_angle, fundamental_ratio, harmonic_ratio, optimum,
    table, third_ratio,
};
use hone_harmonic::sim::measure::specified_optimum_ratio;

fn equation_2(duty: f64) -> f64 {
    (4.0 / PI) * duty * ((3.0 * PI * duty).cos() / (1.0 - (6.0 * duty).powi(2))).abs()
}

/// Coefficient of cos(2 pi n t/T) of one pulse cos(pi t/t0), |t| < t0/2, by Simpson's rule
fn integrated_coefficient(order: u32, duty: f64) -> f64 {
    let intervals = 20_000;
    let width = duty / intervals as f64;
    let pulse = |s: f64| (PI * s / duty).cos() * (2.0 * PI * f64::from(order) * s).cos();
    let mut sum = pulse(-duty / 2.0) + pulse(duty / 2.0);
    for index in 1..intervals {
        let weight = if index % 2 == 1 { 4.0 } else { 2.0 };
        sum += weight * pulse(-duty / 2.0 + index as f64 * width);
    }
    let integral = sum * width / 3.0;
    if order == 0 {
        integral
    } else {
        2.0 * integral.abs()
    }
}

#[test]
fn third_ratio_follows_equation_2_as_written() {
    for step in 1..=1000 {
        let duty = step as f64 * 0.001;
        if (duty - 1.0 / 6.0).abs() < 1e-3 {
            continue;
        }
        let expected = equation_2(duty);
        assert!(
            (third_ratio(duty) - expected).abs() <= 1e-12,
            "t0/T = {duty}: {} against equation 2 {expected}",
            third_ratio(duty)
        );
    }
}

#[test]
fn singularity_at_one_sixth_is_its_limit() {
    let sixth = 1.0 / 6.0;
    assert!(
        (third_ratio(sixth) - sixth).abs() < 1e-15,
        "{}",
        third_ratio(sixth)
    );
    for offset in [1e-9, 1e-7, 1e-5, 1e-3] {
        for duty in [sixth - offset, sixth + offset] {
            let value = third_ratio(duty);
            assert!(value.is_finite(), "t0/T = {duty} gives {value}");
            assert!(
                (value - sixth).abs() < 2.0 * offset,
                "t0/T = {duty} gives {value}"
            );
        }
    }
    for duty in [sixth - 1e-3, sixth + 1e-3] {
        assert!((third_ratio(duty) - equation_2(duty)).abs() < 1e-12);
    }
}

#[test]
fn coefficients_match_numerical_integration() {
    for angle_deg in [20.0, 60.0, 82.0, 120.0, 180.0, 270.0, 360.0] {
        let duty = duty_from_angle(angle_deg);
        let checks = [
            ("I0", dc_ratio(duty), integrated_coefficient(0, duty)),
            (
                "I1",
                fundamental_ratio(duty),
                integrated_coefficient(1, duty),
            ),
            (
                "I2",
                harmonic_ratio(2, duty),
                integrated_coefficient(2, duty),
            ),
            ("I3", third_ratio(duty), integrated_coefficient(3, duty)),
        ];
        for (name, closed, integrated) in checks {
            assert!(
                (closed - integrated).abs() <= 1e-9,
                "{name}/Imax at {angle_deg} deg: {closed} against {integrated} by integration"
            );
        }
    }
}

#[test]
fn half_wave_rectified_cosine_has_its_textbook_coefficients() {
    let duty = duty_from_angle(180.0);
    assert!((dc_ratio(duty) - 1.0 / PI).abs() < 1e-15);
    assert!((fundamental_ratio(duty) - 0.5).abs() < 1e-15);
    assert!(third_ratio(duty).abs() < 1e-15);
}

#[test]
fn angle_and_duty_convert_both_ways() {
    for angle_deg in [10.0, 60.0, 82.0, 180.0] {
        let duty = duty_from_angle(angle_deg);
        assert!((duty - angle_deg / 360.0).abs() < 1e-15);
        assert!((conduction_angle_deg(duty) - angle_deg).abs() < 1e-12);
    }
}

#[test]
fn table_covers_both_ends_at_even_steps() {
    let rows = table(10.0, 180.0, 5.0);
    assert_eq!(rows.len(), 35);
    assert_eq!(rows[0].angle_deg, 10.0);
    assert_eq!(rows[34].angle_deg, 180.0);
    for row in &rows {
        assert!(
            (row.third - equation_2(row.angle_deg / 360.0)).abs() < 1e-12 || row.angle_deg == 60.0
        );
    }
}

#[test]
fn specified_ratio_is_the_computed_optimum_rounded() {
    let computed = optimum().ratio;
    let rounded = specified_optimum_ratio();
    assert!(
        (rounded - computed).abs() <= 0.5e-5,
        "{rounded} against {computed}"
    );
    assert_eq!(
        format!("{rounded:.5}"),
        "0.18202",
        "the specification writes 0.18202"
    );
}
