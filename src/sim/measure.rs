//! Post step of the harmonic bench. It takes the coherent DFT of two windows of the summed Q3
//! collector current and reports i3 and Imax from the later window. The windows must be at
//! least one settling time constant apart and their i3 agree within 1 %. A run that has not
//! settled goes on once, with both windows two spacings later, and fails if it has not
//! settled there either.

use std::path::Path;

use anyhow::{ensure, Context, Result};

use crate::harmonic;
use crate::sim::ngspice;
use crate::sim::spectrum::{self, Spectrum};

// Run folder of the harmonic bench:
//   window1.txt, window2.txt  wrdata of time and Q3 collector current in A; several x/y pairs,
//                             one for each Q3 unit, are summed
//   harmonic.txt              name = value lines: fin in Hz, tau_settle in s and the
//                             window spacings skipped before the first window
pub const FIRST_WINDOW_FILE: &str = "window1.txt";
pub const SECOND_WINDOW_FILE: &str = "window2.txt";
pub const SETTINGS_FILE: &str = "harmonic.txt";

/// Largest change of i3 between the two windows
pub const SETTLE_LIMIT_PCT: f64 = 1.0;

/// Window spacings that the one further run of an unsettled bench skips
pub const EXTRA_WINDOWS: u32 = 2;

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
    /// Window spacings before the first window, 0 unless the run was extended
    pub skipped_windows: u32,
}

impl HarmonicFigures {
    /// `name = value` lines for signoff
    pub fn lines(&self) -> String {
        format!(
            "i3_ma = {:.6}\nimax_ma = {:.6}\ni3_opt_pct = {:.6}\nsettle_pct = {:.6}\nskipped_windows = {}\nangle_deg = {:.4}\n",
            self.i3_ma, self.imax_ma, self.i3_opt_pct, self.settle_pct, self.skipped_windows, self.angle_deg
        )
    }

    /// Settle check: i3 within the limit between the windows
    pub fn check_settled(&self) -> Result<()> {
        ensure!(
            self.settle_pct <= SETTLE_LIMIT_PCT,
            "not settled: i3 moved {:.4} % between the windows, above {SETTLE_LIMIT_PCT} % (skipped_windows = {})",
            self.settle_pct,
            self.skipped_windows
        );
        Ok(())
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

/// Change of i3 between two windows, which must be at least one settling time constant apart
pub fn window_settle_pct(first: &Spectrum, second: &Spectrum, tau_settle_s: f64) -> Result<f64> {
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
    settle_pct(first.harmonic(THIRD)?.magnitude, second.harmonic(THIRD)?.magnitude)
}

/// Settle check: windows far enough apart and i3 within the limit
pub fn check_settled(first: &Spectrum, second: &Spectrum, tau_settle_s: f64) -> Result<f64> {
    let settle = window_settle_pct(first, second, tau_settle_s)?;
    ensure!(
        settle <= SETTLE_LIMIT_PCT,
        "not settled: i3 moved {settle:.4} % between the windows ({:.6} to {:.6} mA), above {SETTLE_LIMIT_PCT} %",
        1e3 * first.harmonic(THIRD)?.magnitude,
        1e3 * second.harmonic(THIRD)?.magnitude
    );
    Ok(settle)
}

/// Figures from two windows, with i3 and Imax from the second; settled or not
pub fn harmonic_figures(
    first: &Spectrum,
    second: &Spectrum,
    tau_settle_s: f64,
    skipped_windows: u32,
) -> Result<HarmonicFigures> {
    let settle_pct = window_settle_pct(first, second, tau_settle_s)?;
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
        skipped_windows,
    })
}

/// Runs the bench once with no window skipped, and once more with EXTRA_WINDOWS skipped if
/// it has not settled. A failed run fails at once.
pub fn settled_run(mut run: impl FnMut(u32) -> Result<HarmonicFigures>) -> Result<HarmonicFigures> {
    let first = skipping(&mut run, 0)?;
    if first.settle_pct <= SETTLE_LIMIT_PCT {
        return Ok(first);
    }
    let extended = skipping(&mut run, EXTRA_WINDOWS)?;
    ensure!(
        extended.settle_pct <= SETTLE_LIMIT_PCT,
        "not settled: i3 moved {:.4} % between the first two windows and {:.4} % between the two after {EXTRA_WINDOWS} more spacings, above {SETTLE_LIMIT_PCT} %",
        first.settle_pct,
        extended.settle_pct
    );
    Ok(extended)
}

/// One pass, which must have skipped the window spacings it was asked to
fn skipping(run: &mut impl FnMut(u32) -> Result<HarmonicFigures>, skipped_windows: u32) -> Result<HarmonicFigures> {
    let figures = run(skipped_windows)?;
    ensure!(
        figures.skipped_windows == skipped_windows,
        "the run skipped {} window spacings where the tool asked for {skipped_windows}",
        figures.skipped_windows
    );
    Ok(figures)
}

/// The input frequency that a harmonic bench run folder records
pub fn fundamental_hz(folder: &Path) -> Result<f64> {
    ngspice::read_values(&folder.join(SETTINGS_FILE))?
        .get("fin")
        .with_context(|| folder.join(SETTINGS_FILE).display().to_string())
}

/// Figures from a harmonic bench run folder, settled or not
pub fn read_harmonic(folder: &Path) -> Result<HarmonicFigures> {
    let path = folder.join(SETTINGS_FILE);
    let settings = ngspice::read_values(&path)?;
    let fundamental_hz = fundamental_hz(folder)?;
    let tau_settle_s = settings.get("tau_settle").with_context(|| path.display().to_string())?;
    let skipped = settings.get("skipped_windows").with_context(|| path.display().to_string())?;
    ensure!(
        skipped >= 0.0 && skipped.fract() == 0.0 && skipped <= f64::from(u32::MAX),
        "{}: skipped_windows = {skipped} is not a whole number of windows",
        path.display()
    );
    let first = window_spectrum(&folder.join(FIRST_WINDOW_FILE), fundamental_hz)?;
    let second = window_spectrum(&folder.join(SECOND_WINDOW_FILE), fundamental_hz)?;
    harmonic_figures(&first, &second, tau_settle_s, skipped as u32)
}

/// Figures from a harmonic bench run folder, which must have settled
pub fn measure_harmonic(folder: &Path) -> Result<HarmonicFigures> {
    let figures = read_harmonic(folder)?;
    figures.check_settled().with_context(|| format!("run folder {}", folder.display()))?;
    Ok(figures)
}

fn window_spectrum(path: &Path, fundamental_hz: f64) -> Result<Spectrum> {
    let data = ngspice::read_wrdata(path)?;
    spectrum::coherent_dft(&data.scale, &data.sum_of_traces(), fundamental_hz, THIRD)
        .with_context(|| format!("window {}", path.display()))
}

#[cfg(test)]
mod tests {
    use std::f64::consts::PI;

    use anyhow::bail;

    use super::*;

    // windows as the bench places them at 25 GHz. Write the lead and tau as ngspice reads 8n
    // and 7n, a number times 1e-9, because the bench's ceilings fall on those last bits.
    const FIN: f64 = 25e9;
    const POINTS: usize = 64;
    const PERIODS: f64 = 20.0;
    const LEAD_S: f64 = 8.0 * 1e-9;
    const TAU_SETTLE_S: f64 = 7.0 * 1e-9;

    /// Start of the earlier or the later window, with the bench's arithmetic: the first window
    /// 201 periods from the start and a spacing of 20 + 176 periods, 7.84 ns
    fn window_start_s(skipped_windows: u32, later: bool) -> f64 {
        let period = 1.0 / FIN;
        let spacing = PERIODS + (TAU_SETTLE_S / period).ceil();
        let first = (LEAD_S / period).ceil() + f64::from(skipped_windows) * spacing;
        (first + if later { spacing } else { 0.0 }) * period
    }

    /// A core current whose every harmonic starts `excess` above its settled value at the
    /// start of the run and decays with `decay_s`
    fn spectrum_at(start_s: f64, excess: f64, decay_s: f64) -> Spectrum {
        let step = 1.0 / (FIN * POINTS as f64);
        let time: Vec<f64> = (0..PERIODS as usize * POINTS).map(|index| start_s + index as f64 * step).collect();
        let current: Vec<f64> = time
            .iter()
            .map(|&t| {
                let turn = 2.0 * PI * FIN * t;
                (1.0 + excess * (-t / decay_s).exp()) * (2e-3 + 3e-3 * turn.cos() + 1e-3 * (3.0 * turn).cos())
            })
            .collect();
        spectrum::coherent_dft(&time, &current, FIN, THIRD).unwrap()
    }

    /// One pass of the bench on that current
    fn pass(excess: f64, decay_s: f64, skipped_windows: u32) -> Result<HarmonicFigures> {
        let first = spectrum_at(window_start_s(skipped_windows, false), excess, decay_s);
        let second = spectrum_at(window_start_s(skipped_windows, true), excess, decay_s);
        harmonic_figures(&first, &second, TAU_SETTLE_S, skipped_windows)
    }

    /// The settled run of that current with the skipped windows of every pass
    fn run(excess: f64, decay_s: f64) -> (Result<HarmonicFigures>, Vec<u32>) {
        let mut passes = Vec::new();
        let result = settled_run(|skipped_windows| {
            passes.push(skipped_windows);
            pass(excess, decay_s, skipped_windows)
        });
        (result, passes)
    }

    #[test]
    fn windows_are_placed_as_the_bench_places_them() {
        assert!((window_start_s(0, false) - 8.04e-9).abs() < 1e-15);
        assert!((window_start_s(0, true) - 15.88e-9).abs() < 1e-15);
        assert!((window_start_s(EXTRA_WINDOWS, false) - 23.72e-9).abs() < 1e-15);
        assert!((window_start_s(EXTRA_WINDOWS, true) - 31.56e-9).abs() < 1e-15);
    }

    #[test]
    fn a_run_that_settles_at_once_runs_once() {
        // 10 % decaying with 2 ns moves i3 by 0.15 % between the first two windows
        let (result, passes) = run(0.1, 2e-9);
        let figures = result.unwrap();
        assert_eq!(passes, [0]);
        assert_eq!(figures.skipped_windows, 0);
        assert!(figures.settle_pct > 0.1 && figures.settle_pct < 0.2, "{figures:?}");
        assert!(figures.lines().contains("skipped_windows = 0\n"));
    }

    #[test]
    fn a_run_that_settles_in_the_extra_windows_is_extended() {
        // 20 % decaying with 6 ns: 3.4 % between the first two windows, 0.26 % between the two
        // after them
        let (result, passes) = run(0.2, 6e-9);
        let figures = result.unwrap();
        assert_eq!(passes, [0, EXTRA_WINDOWS]);
        assert_eq!(figures.skipped_windows, EXTRA_WINDOWS);
        assert!(figures.settle_pct > 0.2 && figures.settle_pct < 0.3, "{figures:?}");
        assert!(figures.lines().contains("skipped_windows = 2\n"));
        let first = pass(0.2, 6e-9, 0).unwrap();
        assert!(first.settle_pct > 3.3 && first.settle_pct < 3.5, "{first:?}");
        assert!(first.check_settled().is_err());
        figures.check_settled().unwrap();
    }

    #[test]
    fn a_run_that_has_not_settled_in_the_extra_windows_fails() {
        // 20 % decaying with 30 ns: 3.0 % and then 1.9 %
        let (result, passes) = run(0.2, 30e-9);
        assert_eq!(passes, [0, EXTRA_WINDOWS]);
        let text = format!("{:#}", result.unwrap_err());
        assert!(text.contains("not settled") && text.contains("3.01") && text.contains("1.88"), "{text}");
    }

    fn figures(settle_pct: f64, skipped_windows: u32) -> HarmonicFigures {
        HarmonicFigures { i3_ma: 2.5, imax_ma: 20.0, i3_opt_pct: 80.0, settle_pct, angle_deg: 110.0, skipped_windows }
    }

    /// The settled run of passes with fixed settle figures, first pass and extension
    fn fixed(first_pct: f64, extended_pct: f64) -> (Result<HarmonicFigures>, Vec<u32>) {
        let mut passes = Vec::new();
        let result = settled_run(|skipped_windows| {
            passes.push(skipped_windows);
            Ok(figures(if skipped_windows == 0 { first_pct } else { extended_pct }, skipped_windows))
        });
        (result, passes)
    }

    #[test]
    fn each_pass_is_judged_just_either_side_of_the_limit() {
        let (result, passes) = fixed(0.999, 5.0);
        assert_eq!((result.unwrap().skipped_windows, passes), (0, vec![0]));
        let (result, passes) = fixed(1.001, 0.999);
        assert_eq!((result.unwrap().skipped_windows, passes), (EXTRA_WINDOWS, vec![0, EXTRA_WINDOWS]));
        let (result, passes) = fixed(1.001, 1.001);
        assert!(result.is_err());
        assert_eq!(passes, [0, EXTRA_WINDOWS]);
        assert!(figures(1.001, 0).check_settled().is_err());
        figures(0.999, 0).check_settled().unwrap();
    }

    #[test]
    fn a_failed_run_is_not_run_again() {
        let mut passes = Vec::new();
        let result = settled_run(|skipped_windows| {
            passes.push(skipped_windows);
            bail!("ngspice failed")
        });
        assert!(format!("{:#}", result.unwrap_err()).contains("ngspice failed"));
        assert_eq!(passes, [0]);
        let mut passes = Vec::new();
        let result = settled_run(|skipped_windows| {
            passes.push(skipped_windows);
            if skipped_windows == 0 {
                Ok(figures(2.0, 0))
            } else {
                bail!("ngspice failed")
            }
        });
        assert!(result.is_err());
        assert_eq!(passes, [0, EXTRA_WINDOWS]);
    }

    #[test]
    fn a_pass_that_skipped_other_windows_fails() {
        assert!(settled_run(|_| Ok(figures(0.5, EXTRA_WINDOWS))).is_err());
        assert!(settled_run(|skipped_windows| Ok(figures(2.0, skipped_windows.min(1)))).is_err());
    }

    #[test]
    fn slow_exponential_fails_the_plain_settle_check() {
        // 20 % decaying with 30 ns, windows placed with no skip
        let first = spectrum_at(window_start_s(0, false), 0.2, 30e-9);
        let second = spectrum_at(window_start_s(0, true), 0.2, 30e-9);
        let text = format!("{:#}", check_settled(&first, &second, TAU_SETTLE_S).unwrap_err());
        assert!(text.contains("not settled"), "{text}");
        let figures = harmonic_figures(&first, &second, TAU_SETTLE_S, 0).unwrap();
        assert!(figures.settle_pct > 2.9, "{figures:?}");
    }
}
