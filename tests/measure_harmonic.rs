// Harmonic post step: settle check, figures from the later window, and the command on run folders

use std::f64::consts::PI;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use hone_harmonic::harmonic::third_ratio;
use hone_harmonic::sim::measure::{
    check_settled, harmonic_figures, settle_pct, specified_optimum_ratio,
};
use hone_harmonic::sim::spectrum::{coherent_dft, Spectrum};

const FIN: f64 = 28e9;
const POINTS: usize = 64;
const PERIODS: usize = 20;
const TAU: f64 = 5e-9;
const IMAX: f64 = 20e-3;
// 64 points per period alias the pulse's high harmonics onto i3 by about 0.1 %

fn times(start: f64, periods: usize) -> Vec<f64> {
    let step = 1.0 / (FIN * POINTS as f64);
    (0..periods * POINTS)
        .map(|index| start + index as f64 * step)
        .collect()
}

/// Cosine pulses of height `imax` and conduction angle `angle_deg`, scaled by `envelope(t)`
fn pulse_train(time: &[f64], imax: f64, angle_deg: f64, envelope: impl Fn(f64) -> f64) -> Vec<f64> {
    let width = angle_deg / 360.0 / FIN;
    time.iter()
        .map(|&t| {
            let from_centre = t - (t * FIN).round() / FIN;
            let pulse = if from_centre.abs() < width / 2.0 {
                imax * (PI * from_centre / width).cos()
            } else {
                0.0
            };
            pulse * envelope(t)
        })
        .collect()
}

fn window(start: f64, imax: f64, angle_deg: f64) -> Spectrum {
    let time = times(start, PERIODS);
    coherent_dft(&time, &pulse_train(&time, imax, angle_deg, |_| 1.0), FIN, 3).unwrap()
}

fn second_start() -> f64 {
    40e-9 + PERIODS as f64 / FIN + TAU
}

#[test]
fn settle_just_below_the_limit_passes_in_both_orders() {
    for scale in [1.0099, 0.9901] {
        let first = window(40e-9, IMAX, 82.0);
        let second = window(second_start(), IMAX * scale, 82.0);
        let settle = check_settled(&first, &second, TAU).expect("settled");
        assert!(settle < 1.0 && settle > 0.9, "settle_pct {settle}");
    }
}

#[test]
fn settle_just_above_the_limit_fails_in_both_orders() {
    for scale in [1.0101, 0.9899] {
        let first = window(40e-9, IMAX, 82.0);
        let second = window(second_start(), IMAX * scale, 82.0);
        let text = format!("{:#}", check_settled(&first, &second, TAU).unwrap_err());
        assert!(text.contains("not settled"), "{text}");
    }
}

#[test]
fn settle_pct_is_the_relative_change_of_i3() {
    assert!((settle_pct(2.0, 2.02).unwrap() - 1.0).abs() < 1e-9);
    assert!((settle_pct(2.02, 2.0).unwrap() - 0.990099).abs() < 1e-6);
    assert!(settle_pct(0.0, 1.0).is_err());
}

#[test]
fn slow_exponential_fails_the_settle_check() {
    // i3 9 % above its settled value at 40 ns, decaying with 100 ns
    let tau = 100e-9;
    let envelope = |t: f64| 1.0 + 0.09 * (-(t - 40e-9) / tau).exp();
    let spectrum_at = |start: f64| {
        let time = times(start, PERIODS);
        coherent_dft(&time, &pulse_train(&time, IMAX, 82.0, envelope), FIN, 3).unwrap()
    };
    let first = spectrum_at(40e-9);
    let neighbour = spectrum_at(first.stop_s);
    let neighbour_change = settle_pct(
        first.harmonic(3).unwrap().magnitude,
        neighbour.harmonic(3).unwrap().magnitude,
    )
    .unwrap();
    assert!(
        neighbour_change < 0.5,
        "neighbouring windows differ by {neighbour_change} %"
    );
    let text = format!("{:#}", check_settled(&first, &neighbour, tau).unwrap_err());
    assert!(text.contains("settling time constant"), "{text}");
    let apart = spectrum_at(first.stop_s + tau);
    let text = format!("{:#}", check_settled(&first, &apart, tau).unwrap_err());
    assert!(text.contains("not settled"), "{text}");
}

#[test]
fn windows_closer_than_the_time_constant_fail() {
    let first = window(40e-9, IMAX, 82.0);
    let close = window(first.stop_s + 0.99 * TAU, IMAX, 82.0);
    assert!(check_settled(&first, &close, TAU).is_err());
    let far = window(first.stop_s + 1.01 * TAU, IMAX, 82.0);
    assert!(check_settled(&first, &far, TAU).is_ok());
    assert!(
        check_settled(&far, &first, TAU).is_err(),
        "windows in the wrong order"
    );
    assert!(check_settled(&first, &far, 0.0).is_err());
}

#[test]
fn figures_come_from_the_second_window_in_either_order() {
    // equal i3 from different pulse shapes, so only Imax tells the windows apart
    let (wide, narrow) = (82.0, 70.0);
    let narrow_imax = IMAX * third_ratio(wide / 360.0) / third_ratio(narrow / 360.0);
    let cases = [
        (
            window(40e-9, IMAX, wide),
            window(second_start(), narrow_imax, narrow),
            narrow,
            narrow_imax,
        ),
        (
            window(40e-9, narrow_imax, narrow),
            window(second_start(), IMAX, wide),
            wide,
            IMAX,
        ),
    ];
    for (first, second, angle_deg, imax) in cases {
        let figures = harmonic_figures(&first, &second, TAU, 0).expect("figures");
        let expected_pct = 100.0 * third_ratio(angle_deg / 360.0) / specified_optimum_ratio();
        assert!(
            (figures.i3_opt_pct - expected_pct).abs() < 0.2,
            "{figures:?} against {expected_pct}"
        );
        let expected_ma = 1e3 * imax * third_ratio(angle_deg / 360.0);
        assert!(
            (figures.i3_ma / expected_ma - 1.0).abs() < 2e-3,
            "{figures:?} against {expected_ma}"
        );
        // the peak of the later window, one sample off the pulse's top at most
        assert!(
            (figures.imax_ma / (1e3 * imax) - 1.0).abs() < 5e-3,
            "{figures:?} against {imax}"
        );
        assert!(figures.settle_pct < 0.1);
    }
}

#[test]
fn current_of_the_wrong_sign_fails() {
    let first = window(40e-9, -IMAX, 82.0);
    let second = window(second_start(), -IMAX, 82.0);
    let text = format!("{:#}", harmonic_figures(&first, &second, TAU, 0).unwrap_err());
    assert!(text.contains("flowing into"), "{text}");
}

// run folders for the command

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/harmonic")
        .join(name)
}

/// A number as C's "% .8e" prints it, which is how wrdata writes by default
fn wrdata_number(value: f64) -> String {
    let text = format!("{value:.8e}");
    let (mantissa, exponent) = text.split_once('e').unwrap();
    let exponent: i32 = exponent.parse().unwrap();
    let sign = if exponent < 0 { '-' } else { '+' };
    format!("{mantissa:>15}e{sign}{:02}", exponent.abs())
}

/// wrdata text of `units` equal traces that sum to `value`
fn wrdata(time: &[f64], value: &[f64], units: usize) -> String {
    let mut text = String::new();
    for (t, v) in time.iter().zip(value) {
        for _ in 0..units {
            text += &format!("{} {} ", wrdata_number(*t), wrdata_number(v / units as f64));
        }
        text += "\n";
    }
    text
}

struct RunFolder {
    folder: tempfile::TempDir,
}

impl RunFolder {
    fn new() -> Self {
        let folder = tempfile::tempdir().unwrap();
        std::fs::copy(case("harmonic.txt"), folder.path().join("harmonic.txt")).unwrap();
        RunFolder { folder }
    }

    fn window(&self, name: &str, time: &[f64], value: &[f64], units: usize) -> &Self {
        std::fs::write(self.folder.path().join(name), wrdata(time, value, units)).unwrap();
        self
    }

    fn settled(&self, second_start: f64, units: usize) -> &Self {
        let first = times(40e-9, PERIODS);
        let second = times(second_start, PERIODS);
        self.window(
            "window1.txt",
            &first,
            &pulse_train(&first, IMAX, 82.0, |_| 1.0),
            units,
        );
        self.window(
            "window2.txt",
            &second,
            &pulse_train(&second, IMAX, 82.0, |_| 1.0),
            units,
        )
    }

    fn copy_case(&self, case_name: &str, name: &str) -> &Self {
        std::fs::copy(case(case_name), self.folder.path().join(name)).unwrap();
        self
    }

    fn remove(&self, name: &str) -> &Self {
        std::fs::remove_file(self.folder.path().join(name)).unwrap();
        self
    }

    fn run(&self) -> Output {
        self.run_against(&case("prediction.toml"), "typ")
    }

    fn run_against(&self, prediction: &Path, corner: &str) -> Output {
        Command::new(env!("CARGO_BIN_EXE_hone-harmonic"))
            .args(["measure", "harmonic"])
            .arg(self.folder.path())
            .arg("--prediction")
            .arg(prediction)
            .args(["--corner", corner, "--temp", "25"])
            .output()
            .expect("hone-harmonic runs")
    }
}

fn figures(output: &Output) -> Vec<(String, f64)> {
    assert!(
        output.status.success(),
        "measure failed: {}",
        String::from_utf8_lossy(&output.stderr)
    );
    String::from_utf8(output.stdout.clone())
        .unwrap()
        .lines()
        .map(|line| {
            let (name, value) = line.split_once(" = ").expect("name = value");
            (name.to_string(), value.parse().expect("number"))
        })
        .collect()
}

fn failure(output: &Output) -> String {
    assert!(
        !output.status.success(),
        "measure passed: {}",
        String::from_utf8_lossy(&output.stdout)
    );
    assert!(output.stdout.is_empty(), "a failed run printed figures");
    String::from_utf8_lossy(&output.stderr).into_owned()
}

#[test]
fn command_prints_figures_of_a_settled_run() {
    for (second_start, units) in [(second_start(), 1), (300e-9, 1), (second_start(), 4)] {
        let run = RunFolder::new();
        run.settled(second_start, units);
        let printed = figures(&run.run());
        let names: Vec<&str> = printed.iter().map(|(name, _)| name.as_str()).collect();
        assert_eq!(names, ["i3_ma", "imax_ma", "i3_opt_pct", "settle_pct", "skipped_windows", "angle_deg", "predicted_i3_ma", "i3_dev_pct"]);
        let ratio = third_ratio(82.0 / 360.0);
        assert!(
            (printed[0].1 / (1e3 * IMAX * ratio) - 1.0).abs() < 2e-3,
            "{printed:?}"
        );
        assert!(
            (printed[1].1 / (1e3 * IMAX) - 1.0).abs() < 5e-3,
            "{printed:?}"
        );
        assert!(
            (printed[2].1 - 100.0 * ratio / specified_optimum_ratio()).abs() < 0.2,
            "{printed:?}"
        );
        assert!(printed[3].1 < 1e-3, "{printed:?}");
        assert_eq!(printed[4].1, 0.0);
        // a cosine pulse train reads its own angle
        assert!((printed[5].1 - 82.0).abs() < 0.5, "{printed:?}");
        // 20 mA at 82 degrees has i3 = 3.6404 mA, 4.01 % above the case's 3.5 mA
        assert_eq!(printed[6].1, 3.5);
        assert!((printed[7].1 - 4.01).abs() < 0.2, "{printed:?}");
    }
}

#[test]
fn command_fails_without_a_prediction_for_the_run() {
    let run = RunFolder::new();
    run.settled(second_start(), 1);
    let missing = run.folder.path().join("missing.toml");
    assert!(failure(&run.run_against(&missing, "typ")).contains("cannot read the prediction file"));
    // another corner, and another frequency
    assert!(failure(&run.run_against(&case("prediction.toml"), "fast")).contains("no prediction for fast at 25 C and 28 GHz"));
    std::fs::write(run.folder.path().join("harmonic.txt"), "fin = 2.5e10\ntau_settle = 5e-09\n").unwrap();
    assert!(failure(&run.run()).contains("no prediction for typ at 25 C and 25 GHz"));
}

#[test]
fn command_fails_on_a_garbled_or_zero_prediction() {
    let text = std::fs::read_to_string(case("prediction.toml")).unwrap();
    let cases = [
        (text.replace("i3_ma = 3.5", "i3_ma = three"), "garbled"),
        (text.replace("i3_ma = 3.5\n", ""), "garbled"),
        (text.replace("i3_ma = 3.5", "i3_ma = 3.5\nslope = 1"), "garbled"),
        (text.replace("i3_ma = 3.5", "i3_ma = 0.0"), "not a positive current"),
        ("netlist = \"x\"\nfingerprint = \"0\"\npoint = []\n".to_string(), "holds no point"),
    ];
    for (prediction, phrase) in cases {
        let run = RunFolder::new();
        run.settled(second_start(), 1);
        let path = run.folder.path().join("prediction.toml");
        std::fs::write(&path, &prediction).unwrap();
        let message = failure(&run.run_against(&path, "typ"));
        assert!(message.contains(phrase), "{phrase}: {message}");
    }
}

#[test]
fn command_fails_on_a_missing_file() {
    for name in ["window1.txt", "window2.txt", "harmonic.txt"] {
        let run = RunFolder::new();
        run.settled(second_start(), 1).remove(name);
        let text = failure(&run.run());
        assert!(
            text.contains("cannot read") && text.contains(name),
            "{text}"
        );
    }
}

#[test]
fn command_fails_on_empty_or_garbled_files() {
    let cases = [
        ("empty.txt", "window1.txt", "holds no data"),
        ("wrdata_garbled.txt", "window2.txt", "line 3"),
        ("values_no_fin.txt", "harmonic.txt", "no line gives fin"),
        ("values_garbled.txt", "harmonic.txt", "not a number"),
        ("empty.txt", "harmonic.txt", "holds no name = value lines"),
    ];
    for (case_name, name, phrase) in cases {
        let run = RunFolder::new();
        run.settled(second_start(), 1).copy_case(case_name, name);
        let text = failure(&run.run());
        assert!(
            text.contains(phrase) && text.contains(name),
            "{case_name} as {name}: {text}"
        );
    }
}

#[test]
fn command_fails_without_the_bench_base_or_peak() {
    let settings = std::fs::read_to_string(case("harmonic.txt")).unwrap();
    for (line, name) in [("base_dc_v = 4.272839e-01\n", "base_dc_v"), ("vce_peak_v = 1.790985e+00\n", "vce_peak_v")] {
        let run = RunFolder::new();
        run.settled(second_start(), 1);
        assert!(settings.contains(line), "{settings}");
        std::fs::write(run.folder.path().join("harmonic.txt"), settings.replace(line, "")).unwrap();
        let text = failure(&run.run());
        assert!(text.contains(&format!("no line gives {name}")) && text.contains("harmonic.txt"), "{text}");
    }
}

#[test]
fn command_reads_an_extended_run_and_fails_on_a_garbled_skip() {
    let run = RunFolder::new();
    run.settled(second_start(), 1);
    let bench = "vce_peak_v = 1.8\nbase_dc_v = 0.43\n";
    std::fs::write(run.folder.path().join("harmonic.txt"), format!("fin = 2.8e10\ntau_settle = 5e-09\nskipped_windows = 2\n{bench}")).unwrap();
    let printed = figures(&run.run());
    assert!(printed.contains(&("skipped_windows".to_string(), 2.0)), "{printed:?}");
    for skip in ["", "skipped_windows = 1.5\n", "skipped_windows = -2\n", "skipped_windows = two\n"] {
        std::fs::write(run.folder.path().join("harmonic.txt"), format!("fin = 2.8e10\ntau_settle = 5e-09\n{skip}{bench}")).unwrap();
        let text = failure(&run.run());
        assert!(text.contains("skipped_windows") || text.contains("not a number"), "{skip:?}: {text}");
    }
}

#[test]
fn command_fails_on_non_uniform_steps() {
    let run = RunFolder::new();
    run.settled(second_start(), 1);
    let mut time = times(second_start(), PERIODS);
    time[300] += 0.3 * (time[1] - time[0]);
    let value = pulse_train(&time, IMAX, 82.0, |_| 1.0);
    run.window("window2.txt", &time, &value, 1);
    assert!(failure(&run.run()).contains("not uniform"));
}

#[test]
fn command_fails_on_fractional_periods() {
    let run = RunFolder::new();
    run.settled(second_start(), 1);
    let time: Vec<f64> = times(second_start(), PERIODS + 1)
        .into_iter()
        .take(PERIODS * POINTS + POINTS / 2)
        .collect();
    let value = pulse_train(&time, IMAX, 82.0, |_| 1.0);
    run.window("window2.txt", &time, &value, 1);
    assert!(failure(&run.run()).contains("not a whole number"));
}

#[test]
fn command_fails_when_not_settled() {
    let run = RunFolder::new();
    run.settled(second_start(), 1);
    let time = times(second_start(), PERIODS);
    let value = pulse_train(&time, IMAX * 1.02, 82.0, |_| 1.0);
    run.window("window2.txt", &time, &value, 1);
    assert!(failure(&run.run()).contains("not settled"));
}

#[test]
fn command_fails_when_windows_are_too_close() {
    let run = RunFolder::new();
    run.settled(40e-9 + PERIODS as f64 / FIN + 0.5 * TAU, 1);
    assert!(failure(&run.run()).contains("settling time constant"));
}
