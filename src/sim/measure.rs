//! Post step of the harmonic bench. It takes the coherent DFT of two windows of the summed Q3
//! collector current, reports i3 and Imax from the later window, and fails unless the windows
//! are at least one settling time constant apart and their i3 agree within 1 %.

use std::path::Path;

use anyhow::{ensure, Context, Result};

use crate::harmonic;
use crate::sim::ngspice;
use crate::sim::spectrum::{self, Spectrum};

// Run folder of the harmonic bench:
//   window1.txt, window2.txt  wrdata of time and Q3 collector current in A; several x/y pairs,
//                             one for each Q3 unit, are summed
//   harmonic.txt              name = value lines: fin in Hz and tau_settle in s
pub const FIRST_WINDOW_FILE: &str = "window1.txt";
pub const SECOND_WINDOW_FILE: &str = "window2.txt";
pub const SETTINGS_FILE: &str = "harmonic.txt";

/// Largest change of i3 between the two windows
pub const SETTLE_LIMIT_PCT: f64 = 1.0;

const THIRD: usize = 3;

/// Figures that the post step prints
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HarmonicFigures {
    pub i3_ma: f64,
    pub imax_ma: f64,
    pub i3_opt_pct: f64,
    pub settle_pct: f64,
    /// Conduction angle of the later window, as the cosine pulse train of the same mean over peak
    pub angle_deg: f64,
}

impl HarmonicFigures {
    /// `name = value` lines for signoff
    pub fn lines(&self) -> String {
        format!(
            "i3_ma = {:.6}\nimax_ma = {:.6}\ni3_opt_pct = {:.6}\nsettle_pct = {:.6}\nangle_deg = {:.4}\n",
            self.i3_ma, self.imax_ma, self.i3_opt_pct, self.settle_pct, self.angle_deg
        )
    }
}

/// i3 against its prediction in percent, 100 (i3 / predicted - 1)
pub fn deviation_pct(i3_ma: f64, predicted_i3_ma: f64) -> Result<f64> {
    ensure!(
        predicted_i3_ma.is_finite() && predicted_i3_ma > 0.0,
        "the predicted i3 is {predicted_i3_ma} mA, not a positive current"
    );
    Ok(100.0 * (i3_ma / predicted_i3_ma - 1.0))
}

/// Optimum I3/Imax rounded to five places, as the specification writes it
pub fn specified_optimum_ratio() -> f64 {
    (harmonic::optimum().ratio * 1e5).round() / 1e5
}

/// Change of i3 between the windows in percent
pub fn settle_pct(first_i3: f64, second_i3: f64) -> Result<f64> {
    ensure!(
        first_i3 > 0.0,
        "the first window has no third harmonic (i3 = {first_i3:e} A)"
    );
    Ok(100.0 * (second_i3 / first_i3 - 1.0).abs())
}

/// Settle check: windows far enough apart and i3 within the limit
pub fn check_settled(first: &Spectrum, second: &Spectrum, tau_settle_s: f64) -> Result<f64> {
    ensure!(
        tau_settle_s.is_finite() && tau_settle_s > 0.0,
        "settling time constant {tau_settle_s:e} s is not positive"
    );
    // window edges are known to one sample, and wrdata rounds them
    let gap = second.start_s - first.stop_s;
    let sample = 1.0 / (second.fundamental_hz * second.points_per_period as f64);
    ensure!(
        gap + sample >= tau_settle_s,
        "the second window starts {gap:e} s after the first one ends, less than the settling time constant {tau_settle_s:e} s"
    );
    let first_i3 = first.harmonic(THIRD)?.magnitude;
    let second_i3 = second.harmonic(THIRD)?.magnitude;
    let settle = settle_pct(first_i3, second_i3)?;
    ensure!(
        settle <= SETTLE_LIMIT_PCT,
        "not settled: i3 moved {settle:.4} % between the windows ({:.6} to {:.6} mA), above {SETTLE_LIMIT_PCT} %",
        1e3 * first_i3,
        1e3 * second_i3
    );
    Ok(settle)
}

/// Figures from two windows, with i3 and Imax from the second
pub fn harmonic_figures(
    first: &Spectrum,
    second: &Spectrum,
    tau_settle_s: f64,
) -> Result<HarmonicFigures> {
    let settle_pct = check_settled(first, second, tau_settle_s)?;
    let i3 = second.harmonic(THIRD)?.magnitude;
    let peak = second.peak;
    ensure!(
        peak > 0.0,
        "the second window peaks at {peak:e} A; the bench must save current flowing into the Q3 collectors"
    );
    Ok(HarmonicFigures {
        i3_ma: 1e3 * i3,
        imax_ma: 1e3 * peak,
        i3_opt_pct: 100.0 * i3 / (specified_optimum_ratio() * peak),
        settle_pct,
        angle_deg: crate::sim::predict::conduction_angle_deg(second.harmonic(0)?.magnitude, peak),
    })
}

/// The input frequency that a harmonic bench run folder records
pub fn fundamental_hz(folder: &Path) -> Result<f64> {
    ngspice::read_values(&folder.join(SETTINGS_FILE))?
        .get("fin")
        .with_context(|| folder.join(SETTINGS_FILE).display().to_string())
}

/// Figures from a harmonic bench run folder
pub fn measure_harmonic(folder: &Path) -> Result<HarmonicFigures> {
    let settings = ngspice::read_values(&folder.join(SETTINGS_FILE))?;
    let fundamental_hz = fundamental_hz(folder)?;
    let tau_settle_s = settings
        .get("tau_settle")
        .with_context(|| folder.join(SETTINGS_FILE).display().to_string())?;
    let first = window_spectrum(&folder.join(FIRST_WINDOW_FILE), fundamental_hz)?;
    let second = window_spectrum(&folder.join(SECOND_WINDOW_FILE), fundamental_hz)?;
    harmonic_figures(&first, &second, tau_settle_s)
}

fn window_spectrum(path: &Path, fundamental_hz: f64) -> Result<Spectrum> {
    let data = ngspice::read_wrdata(path)?;
    spectrum::coherent_dft(&data.scale, &data.sum_of_traces(), fundamental_hz, THIRD)
        .with_context(|| format!("window {}", path.display()))
}
