// The bench bodies run by ngspice on a small cell of ideal sources and stand-in HBTs

use std::path::{Path, PathBuf};

use hone_harmonic::sim::bench::{self, run_harmonic, run_held, run_op, Held, Point, BENCH, HELD_CHOKE_HENRY, OP_BENCH};
use hone_harmonic::sim::pick::{self, Predictions};
use hone_harmonic::sim::measure::{self, EXTRA_WINDOWS};
use hone_harmonic::sim::ngspice::{self, read_values, read_wrdata};
use hone_harmonic::tripler::extraction;
use hone_harmonic::tripler::probes::read_core;

const FIN: f64 = 25e9;

// A stand-in for the kit's npn13G2: a Gummel-Poon device under the VBIC device's name, with a
// node t for the .ic that the tool writes on every thermal node
const HEAD: &str = "\
.temp 25
.param vdd = 1.2
.param fin = 25e9
.subckt npn13g2 c b e s nx=1
Qnpn13g2 c b e stand_in area={nx}
Rt t 0 1k
.model stand_in npn(is=1e-17 bf=100 rb=20 re=2 cje=10f cjc=5f tf=1p)
.ends
";

/// The cell with its HBTs in the order given: a core unit behind a cascode on RFOUT, and
/// devices held off with their collector and emitter on sources
fn cell(hbts: &[&str], base_resistance: &str) -> String {
    format!(
        "\
.subckt hh_tripler VCC VSS RFIN RFOUT
{}
Cin b3 RFIN 200f
Rrfout RFOUT rfout_q4 0.2
Rb b3 bias {base_resistance}
Vbias bias VSS 0.75
Vb4 vb4 VSS 1.6
Vc1 c1 VSS 2.8
Ve1 e1 VSS 0.5
Vb1 b1 e1 0
Ve2 e2 VSS 0.2
Vb2 b2 e2 0
.ends
",
        hbts.join("\n")
    )
}

const CORE: &str = "XQ3 c3 b3 VSS VSS npn13g2 nx=1";
/// Behind an RF feed whose inductance the bench adds
const CASCODE: &str = "XQ4 rfout_q4 vb4 c3 VSS npn13g2 nx=1";
const FEEDS: &str = "extracted = \"cell.spice\"\ndrawing = \"DRAWING\"\nfingerprint = \"FINGERPRINT\"\n\n[[split]]\ninstance = \"XQ3\"\nunits = [\"XQ3\"]\n\n\
    [[element]]\nname = \"Rrfout\"\nfeed = \"rfout\"\npart = \"feed\"\nfrom = \"RFOUT\"\nto = \"rfout_q4\"\nohm = 0.2\nph = 1.3\n";
/// Vce 2.3 V, the largest
const HIGH: &str = "XQ1 c1 b1 e1 VSS npn13g2 nx=1";
/// Collector on the port VCC, Vce 1.0 V
const ON_SUPPLY: &str = "XQ2 VCC b2 e2 VSS npn13g2 nx=1";

struct Run {
    folder: tempfile::TempDir,
    point: Point,
    feeds: PathBuf,
}

impl Run {
    fn new(hbts: &[&str], base_resistance: &str) -> Run {
        let folder = tempfile::tempdir().unwrap();
        let header = folder.path().join("head.spice");
        let netlist = folder.path().join("cell.spice");
        std::fs::write(&header, HEAD).unwrap();
        std::fs::write(&netlist, cell(hbts, base_resistance)).unwrap();
        // a stand-in for the GDS that the list names
        let drawing = folder.path().join("cell.gds");
        std::fs::write(&drawing, b"drawing").unwrap();
        let feeds = folder.path().join("feeds.toml");
        let list = FEEDS.replace("DRAWING", &drawing.display().to_string()).replace("FINGERPRINT", &extraction::fingerprint(b"drawing"));
        std::fs::write(&feeds, list).unwrap();
        let point = Point {
            folder: folder.path().join("run"),
            header,
            netlist,
            corner: "typ".into(),
            temp_c: 25.0,
        };
        Run { folder, point, feeds }
    }

    /// A prediction at the point that starts the base on its bias source, for the netlist
    /// that the bench simulates
    fn prediction(&self) -> PathBuf {
        let scratch = self.folder.path().join("fingerprint");
        let (simulated, _) = extraction::write_with_inductance(&self.point.netlist, &self.feeds, &scratch).unwrap();
        let fingerprint = pick::netlist_fingerprint(&std::fs::read_to_string(simulated).unwrap());
        let path = self.folder.path().join("prediction.toml");
        std::fs::write(
            &path,
            format!(
                "netlist = \"cell.spice\"\nfingerprint = \"{fingerprint}\"\n\n[[point]]\ncorner = \"typ\"\ntemp = 25.0\nfin = {FIN:.1}\nrun = \"none\"\n\
                 base_amplitude_v = 0.6\nbase_dc_v = 0.75\ncore_dc_ma = 1.0\ni3_ma = 1.0\nimax_ma = 10.0\n\
                 angle_deg = 110.0\nequation_i3_ma = 1.0\ni3_opt_pct = 80.0\nunit_rise_k = 11.5\ncascode_rise_k = 15.0\n"
            ),
        )
        .unwrap();
        path
    }
}

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn value(lines: &str, name: &str) -> f64 {
    let line = lines.lines().find(|line| line.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in {lines}"));
    line.split_once(" = ").unwrap().1.parse().unwrap()
}

/// Start of the first window in a run folder, in periods of FIN
fn first_window_periods(folder: &Path) -> f64 {
    read_wrdata(&folder.join(measure::FIRST_WINDOW_FILE)).unwrap().scale[0] * FIN
}

#[test]
fn op_takes_the_largest_vce_on_the_first_or_the_last_device() {
    for order in [[HIGH, CORE, CASCODE, ON_SUPPLY], [ON_SUPPLY, CORE, CASCODE, HIGH]] {
        let run = Run::new(&order, "30k");
        let lines = run_op(&run.point, &root().join(OP_BENCH), &run.feeds).unwrap();
        assert!((value(&lines, "vce_max_v") - 2.3).abs() < 1e-9, "{order:?}: {lines}");
        assert!(value(&lines, "iq_ma") > 0.0, "{lines}");
    }
}

#[test]
fn op_without_the_lists_of_nodes_fails() {
    let run = Run::new(&[CORE, CASCODE, HIGH], "30k");
    let body = std::fs::read_to_string(root().join(OP_BENCH)).unwrap();
    let core = read_core(&run.point.netlist).unwrap();
    let head = format!(".include {}\n", run.point.header.display());
    let text = bench::deck(&body, &head, &run.point.netlist, &bench::unit_lines(&core)).unwrap();
    assert!(ngspice::run_deck(&run.point.folder, &text).is_err());
}

#[test]
fn harmonic_takes_the_largest_vce_on_the_first_or_the_last_device() {
    // the base's bias settles within the first pass: i3 moves 0.16 %
    for order in [[HIGH, CORE, CASCODE, ON_SUPPLY], [ON_SUPPLY, CORE, CASCODE, HIGH]] {
        let run = Run::new(&order, "30k");
        let report = run_harmonic(&run.point, FIN, &root().join(BENCH), &run.prediction(), &run.feeds, &root().join("design/tripler.toml")).unwrap();
        let settings = read_values(&run.point.folder.join(measure::SETTINGS_FILE)).unwrap();
        assert!((settings.get("vce_peak_v").unwrap() - 2.3).abs() < 1e-9, "{order:?}: {settings:?}");
        assert_eq!(settings.get("skipped_windows").unwrap(), 0.0);
        assert_eq!(report.figures.skipped_windows, 0);
        assert!(report.figures.settle_pct < 0.5, "{report:?}");
        assert!((first_window_periods(&run.point.folder) - 201.0).abs() < 1e-3);
        // the feed's inductance in series at the cascode's collector
        let simulated = std::fs::read_to_string(run.point.folder.join("hh_tripler.spice")).unwrap();
        assert!(simulated.contains("Rrfout RFOUT rfout_q4_wire 0.2\n") && simulated.contains("Lrfout rfout_q4_wire rfout_q4 1.300000e-12\n"), "{simulated}");
    }
}

#[test]
fn an_unsettled_harmonic_run_goes_on_two_windows() {
    // 100 kOhm behind the base: i3 moves 7 % between the first two windows and 0.004 % between
    // the two after them
    let run = Run::new(&[CORE, CASCODE, ON_SUPPLY, HIGH], "100k");
    let report = run_harmonic(&run.point, FIN, &root().join(BENCH), &run.prediction(), &run.feeds, &root().join("design/tripler.toml")).unwrap();
    assert_eq!(report.figures.skipped_windows, EXTRA_WINDOWS);
    assert!(report.figures.settle_pct < 0.1, "{report:?}");
    assert!(report.lines().contains("skipped_windows = 2\n"), "{}", report.lines());
    // 201 periods of lead and two spacings of 20 + 176 periods
    assert!((first_window_periods(&run.point.folder) - 593.0).abs() < 1e-3);
    let settings = read_values(&run.point.folder.join(measure::SETTINGS_FILE)).unwrap();
    assert_eq!(settings.get("skipped_windows").unwrap(), 2.0);
    assert!((settings.get("vce_peak_v").unwrap() - 2.3).abs() < 1e-9, "{settings:?}");
    assert_eq!(measure::measure_harmonic(&run.point.folder).unwrap(), report.figures);
}

#[test]
fn a_harmonic_run_unsettled_after_two_more_windows_fails() {
    // 1 MOhm behind the base: 42 % and then 13 %
    let run = Run::new(&[CORE, CASCODE, HIGH], "1meg");
    let text = format!("{:#}", run_harmonic(&run.point, FIN, &root().join(BENCH), &run.prediction(), &run.feeds, &root().join("design/tripler.toml")).unwrap_err());
    assert!(text.contains("not settled") && text.contains("between the first two windows"), "{text}");
}

#[test]
fn a_held_base_runs_as_the_free_one_and_sits_where_it_is_held() {
    let run = Run::new(&[CORE, CASCODE, HIGH], "30k");
    let prediction = run.prediction();
    let free = run_harmonic(&run.point, FIN, &root().join(BENCH), &prediction, &run.feeds, &root().join("design/tripler.toml")).unwrap();
    let predictions = Predictions::read(&prediction).unwrap();
    let predicted = predictions.find("typ", 25.0, FIN).unwrap();
    // at the free run's own base with no current in the choke, the base's DC is as free
    let same = Held { base_v: free.base_dc_v, choke_henry: HELD_CHOKE_HENRY, current_a: 0.0 };
    let held = run_held(&run.point, FIN, &root().join(BENCH), predicted, &run.feeds, &same).unwrap();
    assert!((held.figures.i3_opt_pct - free.figures.i3_opt_pct).abs() < 0.1, "{held:?} against {free:?}");
    assert!((held.base_dc_v - free.base_dc_v).abs() < 1e-4, "{held:?} against {free:?}");
    let deck = std::fs::read_to_string(run.point.folder.join("deck.sp")).unwrap();
    assert!(deck.contains(&format!("/{}\n", bench::HELD_NETLIST)), "{deck}");
    assert!(deck.contains(&format!(".ic v(xdut.b3)={} v(xdut.held_current)=0\n", free.base_dc_v)), "{deck}");
    // 20 mV lower, where the choke takes the difference of R4's current
    let lower = Held { base_v: free.base_dc_v - 0.02, ..same };
    let held = run_held(&run.point, FIN, &root().join(BENCH), predicted, &run.feeds, &lower).unwrap();
    assert!((held.base_dc_v - lower.base_v).abs() <= bench::HELD_BASE_LIMIT_V, "{held:?}");
    assert!(held.figures.i3_opt_pct != free.figures.i3_opt_pct);
    let small = Held { choke_henry: HELD_CHOKE_HENRY / 2.0, ..same };
    assert!(run_held(&run.point, FIN, &root().join(BENCH), predicted, &run.feeds, &small).is_err());
    let elsewhere = predictions.find("typ", 25.0, FIN).unwrap().clone();
    let other = hone_harmonic::sim::pick::Predicted { corner: "slow".into(), ..elsewhere };
    assert!(run_held(&run.point, FIN, &root().join(BENCH), &other, &run.feeds, &same).is_err());
}
