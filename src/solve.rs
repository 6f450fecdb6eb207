//! Root and maximum finders shared by the pulse-train equations and the self-bias model.

use anyhow::{bail, ensure, Result};

/// Steps after which a search gives up; 1e-12 on a unit interval takes 40
const STEP_LIMIT: usize = 200;

/// The root of `function` between `low` and `high`, where its sign changes, to `tolerance`.
pub fn bisect(mut function: impl FnMut(f64) -> Result<f64>, mut low: f64, mut high: f64, tolerance: f64) -> Result<f64> {
    ensure!(low < high && tolerance > 0.0, "no interval from {low} to {high} to {tolerance}");
    let mut low_value = function(low)?;
    let high_value = function(high)?;
    ensure!(
        low_value.signum() != high_value.signum() && !low_value.is_nan() && !high_value.is_nan(),
        "no crossing between {low} and {high} ({low_value:e} and {high_value:e})"
    );
    for _ in 0..STEP_LIMIT {
        let middle = 0.5 * (low + high);
        if high - low <= tolerance {
            return Ok(middle);
        }
        let middle_value = function(middle)?;
        ensure!(!middle_value.is_nan(), "no value at {middle}");
        if middle_value.signum() == low_value.signum() {
            low = middle;
            low_value = middle_value;
        } else {
            high = middle;
        }
    }
    bail!("no root to {tolerance:e} within {STEP_LIMIT} steps between {low} and {high}")
}

/// The maximum of a function with one peak between `low` and `high`, by golden-section search.
pub fn golden_section_maximum(function: impl Fn(f64) -> f64, mut low: f64, mut high: f64, tolerance: f64) -> f64 {
    let inverse_phi = (5f64.sqrt() - 1.0) / 2.0;
    let mut left = high - inverse_phi * (high - low);
    let mut right = low + inverse_phi * (high - low);
    let mut left_value = function(left);
    let mut right_value = function(right);
    while high - low > tolerance {
        if left_value < right_value {
            low = left;
            left = right;
            left_value = right_value;
            right = low + inverse_phi * (high - low);
            right_value = function(right);
        } else {
            high = right;
            right = left;
            right_value = left_value;
            left = high - inverse_phi * (high - low);
            left_value = function(left);
        }
    }
    (low + high) / 2.0
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rising_and_falling_roots() {
        let rising = bisect(|x| Ok(x * x - 2.0), 0.0, 2.0, 1e-12).unwrap();
        let falling = bisect(|x| Ok(2.0 - x * x), 0.0, 2.0, 1e-12).unwrap();
        assert!((rising - 2f64.sqrt()).abs() < 1e-11, "{rising}");
        assert!((falling - 2f64.sqrt()).abs() < 1e-11, "{falling}");
    }

    #[test]
    fn no_crossing_fails() {
        assert!(bisect(|x| Ok(x * x + 1.0), -1.0, 1.0, 1e-9).is_err());
        assert!(bisect(|x| Ok(x), 1.0, -1.0, 1e-9).is_err());
        assert!(bisect(|_| Ok(f64::NAN), -1.0, 1.0, 1e-9).is_err());
        assert!(bisect(|x| if x > 0.5 { Ok(f64::NAN) } else { Ok(x) }, -1.0, 1.0, 1e-9).is_err());
    }

    #[test]
    fn an_error_inside_stops_the_search() {
        let found = bisect(|x| if x.abs() < 0.1 { bail!("outside the sweep") } else { Ok(x) }, -1.0, 1.0, 1e-9);
        assert!(found.unwrap_err().to_string().contains("outside the sweep"));
    }

    #[test]
    fn a_tolerance_below_the_spacing_of_doubles_fails() {
        assert!(bisect(|x| Ok(x - 1.0), 0.0, 3.0, 1e-300).is_err());
    }

    #[test]
    fn maximum_inside_and_at_an_edge() {
        let inside = golden_section_maximum(|x| -(x - 0.3) * (x - 0.3), 0.0, 1.0, 1e-12);
        assert!((inside - 0.3).abs() < 1e-6, "{inside}");
        let edge = golden_section_maximum(|x| x, 0.0, 1.0, 1e-12);
        assert!((edge - 1.0).abs() < 1e-9, "{edge}");
    }
}
