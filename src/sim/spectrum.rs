//! Coherent DFT of a window that holds a whole number of fundamental periods, sampled uniformly
//! at a whole number of points per period. Each harmonic then falls exactly on one bin, so no
//! window function is applied. Magnitudes are peak amplitudes and phases are those of
//! `magnitude cos(2 pi n f t + phase)` with t the simulation time.

use std::f64::consts::PI;

use anyhow::{bail, ensure, Context, Result};

/// Largest departure of one time step from the mean step, as a fraction of it. wrdata's default
/// eight decimals round times near 300 ns to about 0.2 % of a 28 GHz step at 64 points per
/// period, while ngspice's own time grid, without linearize, varies far more than 1 %.
pub const STEP_TOLERANCE: f64 = 0.01;

/// Largest departure of the points per period from a whole number, as a fraction of it
pub const PERIOD_TOLERANCE: f64 = 1e-4;

/// One harmonic of the window
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Harmonic {
    pub order: usize,
    pub magnitude: f64,
    pub phase_rad: f64,
}

/// Harmonics and peak of one window
#[derive(Debug, Clone, PartialEq)]
pub struct Spectrum {
    pub fundamental_hz: f64,
    pub start_s: f64,
    pub stop_s: f64,
    pub periods: usize,
    pub points_per_period: usize,
    pub peak: f64,
    pub harmonics: Vec<Harmonic>,
}

impl Spectrum {
    /// Harmonic of the given order, 0 for the mean
    pub fn harmonic(&self, order: usize) -> Result<Harmonic> {
        self.harmonics
            .get(order)
            .copied()
            .with_context(|| format!("harmonic {order} was not computed"))
    }
}

/// Coherent DFT up to `highest_order` of samples `value` at times `time`
pub fn coherent_dft(
    time: &[f64],
    value: &[f64],
    fundamental_hz: f64,
    highest_order: usize,
) -> Result<Spectrum> {
    ensure!(
        time.len() == value.len(),
        "{} times but {} values",
        time.len(),
        value.len()
    );
    ensure!(time.len() >= 2, "{} samples are not a window", time.len());
    ensure!(
        fundamental_hz.is_finite() && fundamental_hz > 0.0,
        "fundamental {fundamental_hz} Hz is not a positive frequency"
    );
    ensure!(
        time.iter().chain(value).all(|sample| sample.is_finite()),
        "a time or a sample is not finite"
    );
    let step = uniform_step(time)?;
    let points_per_period = points_per_period(step, fundamental_hz)?;
    let samples = whole_periods(time.len(), points_per_period)?;
    ensure!(
        2 * highest_order < points_per_period,
        "harmonic {highest_order} is at or above half the {points_per_period} points per period"
    );
    let used = &value[..samples];
    let turns = twiddles(points_per_period);
    let harmonics = (0..=highest_order)
        .map(|order| harmonic(used, order, &turns, fundamental_hz, time[0]))
        .collect();
    let periods = samples / points_per_period;
    Ok(Spectrum {
        fundamental_hz,
        start_s: time[0],
        stop_s: time[0] + periods as f64 / fundamental_hz,
        periods,
        points_per_period,
        peak: used.iter().copied().fold(f64::NEG_INFINITY, f64::max),
        harmonics,
    })
}

fn uniform_step(time: &[f64]) -> Result<f64> {
    let step = (time[time.len() - 1] - time[0]) / (time.len() - 1) as f64;
    for (index, pair) in time.windows(2).enumerate() {
        let this_step = pair[1] - pair[0];
        if this_step <= 0.0 || (this_step - step).abs() > STEP_TOLERANCE * step {
            bail!(
                "sampling is not uniform: step {} from t = {:e} s is {:e} s against a mean of {:e} s",
                index + 1,
                pair[0],
                this_step,
                step
            );
        }
    }
    Ok(step)
}

fn points_per_period(step: f64, fundamental_hz: f64) -> Result<usize> {
    let exact = 1.0 / (fundamental_hz * step);
    let whole = exact.round();
    ensure!(
        whole >= 1.0 && (exact - whole).abs() <= PERIOD_TOLERANCE * exact,
        "a period of {:e} s holds {exact:.6} steps of {step:e} s, not a whole number",
        1.0 / fundamental_hz
    );
    Ok(whole as usize)
}

fn whole_periods(samples: usize, points_per_period: usize) -> Result<usize> {
    // a closed window also holds the first sample of the next period, which we drop
    if samples >= points_per_period && samples.is_multiple_of(points_per_period) {
        Ok(samples)
    } else if samples > points_per_period && (samples - 1).is_multiple_of(points_per_period) {
        Ok(samples - 1)
    } else {
        bail!(
            "{samples} samples at {points_per_period} points per period are {:.4} periods, not a whole number",
            samples as f64 / points_per_period as f64
        )
    }
}

fn twiddles(points_per_period: usize) -> Vec<(f64, f64)> {
    (0..points_per_period)
        .map(|index| {
            let angle = 2.0 * PI * index as f64 / points_per_period as f64;
            (angle.cos(), angle.sin())
        })
        .collect()
}

fn harmonic(
    samples: &[f64],
    order: usize,
    turns: &[(f64, f64)],
    fundamental_hz: f64,
    start_s: f64,
) -> Harmonic {
    let (mut real, mut imaginary) = (0.0, 0.0);
    for (index, sample) in samples.iter().enumerate() {
        let (cosine, sine) = turns[(order * index) % turns.len()];
        real += sample * cosine;
        imaginary -= sample * sine;
    }
    let scale = if order == 0 { 1.0 } else { 2.0 } / samples.len() as f64;
    // refer the phase from the window start to t = 0
    let start_turns = (order as f64 * fundamental_hz * start_s).rem_euclid(1.0);
    let phase = imaginary.atan2(real) - 2.0 * PI * start_turns;
    Harmonic {
        order,
        magnitude: scale * real.hypot(imaginary),
        phase_rad: (phase + PI).rem_euclid(2.0 * PI) - PI,
    }
}
