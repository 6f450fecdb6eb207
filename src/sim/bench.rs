//! The benches that sign-off runs as commands. The tool writes each deck from its body in
//! benches/, with the core's units and the collector and emitter of every HBT that it finds in
//! the netlist, runs ngspice in the run folder and prints the figures. The harmonic bench also
//! starts from the driven point of the prediction file, or of its own prediction where the file
//! lacks the point, runs on once if it has not settled, and prints i3_dev_pct against the
//! prediction. The picker runs it with the core's base held
//! through a choke to check its edges.

use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};

use crate::sim::measure::{self, HarmonicFigures};
use crate::sim::ngspice;
use crate::design::Design;
use crate::sim::corners;
use crate::sim::pick::{self, Predicted, Predictions};
use crate::spice::{Element, Subckt};
use crate::tripler::extraction::{self, Feeds};
use crate::tripler::probes::{self, Core, Hbt, CORE_BASE};

pub const BENCH: &str = "benches/harmonic.sp";
pub const OP_BENCH: &str = "benches/op.sp";
/// Where the op bench writes its figures in its run folder
pub const OP_FIGURES: &str = "op.txt";
/// The port side of CIN, a node of the bench
const INPUT_NODE: &str = "rfin";
/// The instance path of the cell in the bench
const INSTANCE_PATH: &str = "xdut";
/// The cell's ports in the order of its instance line
const CELL_PORTS: [&str; 4] = ["VCC", "VSS", "RFIN", "RFOUT"];
const CELL_NAME: &str = "hh_tripler";

/// The least choke that holds the base, whose reactance at the input stays far above the base's
pub const HELD_CHOKE_HENRY: f64 = 200e-9;
/// Largest distance of a held run's mean base from the voltage it is held at. The choke rings
/// with the base node near 0.6 GHz and decays over about 5 ns, so the later window's mean can
/// sit a mV or so off.
pub const HELD_BASE_LIMIT_V: f64 = 2e-3;
/// The held copy of the netlist in the run folder
pub const HELD_NETLIST: &str = "hh_tripler_held.spice";
/// The capacitor whose voltage is the choke's current
const HELD_STATE_FARAD: f64 = 1e-9;
const HELD_SOURCE_NODE: &str = "held_source";
const HELD_CURRENT_NODE: &str = "held_current";

/// The lines that name the core's units' collector currents in the control variable
/// core_units
pub fn unit_lines(core: &Core) -> String {
    format!(".control\nset core_units = ( {} )\n.endc\n", core.collector_vectors().join(" "))
}

/// The line that saves the units' collector currents in a transient, whose saved vectors the
/// bench lists
pub fn save_line(core: &Core) -> String {
    format!(".save {}\n", core.collector_vectors().join(" "))
}

/// The lines that start the harmonic bench at the predicted driven point: .ic on the base, on
/// CIN's port side and on every thermal node of the core and its cascode
pub fn start_lines(core: &Core, predicted: &Predicted) -> String {
    let base = format!("{INSTANCE_PATH}.{}", core.units[0].base.to_ascii_lowercase());
    let mut conditions = vec![format!("v({base})={}", predicted.base_dc_v), format!("v({INPUT_NODE})=0")];
    for unit in &core.units {
        conditions.push(format!("v({})={}", unit.thermal_node(), predicted.unit_rise_k));
    }
    conditions.push(format!("v({})={}", core.cascode.thermal_node(), predicted.cascode_rise_k));
    format!(
        "* driven start of {} at {} C and {} GHz, from `hone-harmonic pick` (run {})\n.ic {}\n",
        predicted.corner,
        predicted.temp,
        predicted.fin / 1e9,
        predicted.run,
        conditions.join(" ")
    )
}

/// The line that moves both windows of the harmonic bench later by whole window spacings
pub fn skip_line(skipped_windows: u32) -> String {
    format!(".csparam skipped_windows = {skipped_windows}\n")
}

/// The voltage of a net of the cell as the bench reads it: a port by the bench's node, any
/// other net inside the instance
pub fn node_voltage(net: &str) -> Result<String> {
    ensure!(
        !net.is_empty() && net.chars().all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '#'),
        "net {net:?} has a character that ngspice's control language would read otherwise"
    );
    let instance: Vec<&str> = probes::INSTANCE.split_whitespace().collect();
    let node = match CELL_PORTS.iter().position(|port| port.eq_ignore_ascii_case(net)) {
        Some(index) => instance[1 + index].to_ascii_lowercase(),
        None => return Ok(format!("v({INSTANCE_PATH}.{})", net.to_ascii_lowercase())),
    };
    // ngspice keeps no vector for ground, so the bench reads it as the number 0
    Ok(if node == "0" { node } else { format!("v({node})") })
}

/// Every HBT's collector and emitter voltage, in the same order
pub fn terminal_voltages(hbts: &[Hbt]) -> Result<(Vec<String>, Vec<String>)> {
    ensure!(!hbts.is_empty(), "no HBT to take the collector-emitter voltage of");
    let mut collectors = Vec::new();
    let mut emitters = Vec::new();
    for hbt in hbts {
        let context = || format!("HBT {}", hbt.name);
        collectors.push(node_voltage(&hbt.collector).with_context(context)?);
        emitters.push(node_voltage(&hbt.emitter).with_context(context)?);
    }
    Ok((collectors, emitters))
}

/// The lines that name every HBT's collector and emitter voltage, in the same order, in the
/// control variables hbt_collectors and hbt_emitters
pub fn terminal_lines(hbts: &[Hbt]) -> Result<String> {
    let (collectors, emitters) = terminal_voltages(hbts)?;
    Ok(format!(
        ".control\nset hbt_collectors = ( {} )\nset hbt_emitters = ( {} )\n.endc\n",
        collectors.join(" "),
        emitters.join(" ")
    ))
}

/// The line that saves every node of terminal_lines in a transient, ground aside
pub fn terminal_save_line(hbts: &[Hbt]) -> Result<String> {
    let (collectors, emitters) = terminal_voltages(hbts)?;
    let mut nodes: Vec<String> = Vec::new();
    for node in collectors.into_iter().chain(emitters) {
        if node.starts_with("v(") && !nodes.contains(&node) {
            nodes.push(node);
        }
    }
    Ok(format!(".save {}\n", nodes.join(" ")))
}

/// Every npn13G2 of the cell in a netlist file
pub fn read_hbts(netlist: &Path) -> Result<Vec<Hbt>> {
    let text = std::fs::read_to_string(netlist).with_context(|| format!("cannot read the netlist {}", netlist.display()))?;
    probes::hbts(&text).with_context(|| format!("netlist {}", netlist.display()))
}

/// A run deck: the body's title, the head that loads models, temperature and parameters, the
/// netlist, the tool's lines and the rest of the body
pub fn deck(body: &str, head: &str, netlist: &Path, lines: &str) -> Result<String> {
    let (title, rest) = body.split_once('\n').context("the bench has no line after its title")?;
    ensure!(!title.trim().is_empty(), "the bench has no title line");
    Ok(format!("{title}\n{head}.include {}\n{lines}{rest}", netlist.display()))
}

/// The harmonic bench's deck at a predicted point, with its windows `skipped_windows`
/// spacings later than the body places them
pub fn harmonic_deck(
    body: &str,
    head: &str,
    netlist: &Path,
    core: &Core,
    hbts: &[Hbt],
    predicted: &Predicted,
    skipped_windows: u32,
) -> Result<String> {
    started_deck(body, head, netlist, core, hbts, &start_lines(core, predicted), skipped_windows)
}

/// The harmonic bench's deck with the start lines given
fn started_deck(body: &str, head: &str, netlist: &Path, core: &Core, hbts: &[Hbt], start: &str, skipped_windows: u32) -> Result<String> {
    let lines = save_line(core)
        + &terminal_save_line(hbts)?
        + &skip_line(skipped_windows)
        + &unit_lines(core)
        + &terminal_lines(hbts)?
        + start;
    deck(body, head, netlist, &lines)
}

/// A base held at a DC voltage through a choke, which leaves the drive on the base as it is
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Held {
    pub base_v: f64,
    pub choke_henry: f64,
    /// The choke's current at the start, in A, positive when the choke takes current out of
    /// the base node
    pub current_a: f64,
}

/// The core's base node inside the cell, as CORE_BASE reads it
pub fn base_node() -> Result<String> {
    let prefix = format!("v({INSTANCE_PATH}.");
    CORE_BASE
        .expression
        .strip_prefix(prefix.as_str())
        .and_then(|rest| rest.strip_suffix(')'))
        .map(str::to_string)
        .with_context(|| format!("the core's base {} is no node inside {INSTANCE_PATH}", CORE_BASE.expression))
}

/// The cell with its core's base held. ngspice ignores an inductor's initial current unless
/// the transient skips its operating point, so the choke is a gyrator whose capacitor voltage
/// is the choke's current and takes an .ic: an ideal inductor of C/g from the base to the
/// source.
pub fn held_netlist(cell: &Subckt, held: &Held) -> Result<Subckt> {
    ensure!(
        held.choke_henry.is_finite() && held.choke_henry >= HELD_CHOKE_HENRY,
        "a choke of {} H holds the base; it must be at least {HELD_CHOKE_HENRY} H",
        held.choke_henry
    );
    ensure!(held.base_v.is_finite(), "the base is held at {} V", held.base_v);
    ensure!(held.current_a.is_finite(), "the choke starts with {} A", held.current_a);
    let base = base_node()?;
    let nodes = cell.nodes();
    ensure!(nodes.contains(&base), "the netlist of {} has no base node {base} to hold", cell.name);
    for node in [HELD_SOURCE_NODE, HELD_CURRENT_NODE] {
        ensure!(!nodes.contains(node), "the netlist of {} already has a node {node}", cell.name);
    }
    let element = |name: &str, nodes: &[&str], value: f64| Element {
        name: name.to_string(),
        nodes: nodes.iter().map(|node| node.to_string()).collect(),
        rest: vec![value.to_string()],
    };
    // the voltage of held_current is the choke's current out of the base
    let added = [
        element("Vheld", &[HELD_SOURCE_NODE, "0"], held.base_v),
        element("Gheld_state", &["0", HELD_CURRENT_NODE, &base, HELD_SOURCE_NODE], HELD_STATE_FARAD / held.choke_henry),
        element("Cheld_state", &[HELD_CURRENT_NODE, "0"], HELD_STATE_FARAD),
        element("Gheld", &[&base, "0", HELD_CURRENT_NODE, "0"], 1.0),
    ];
    let mut out = cell.clone();
    for element in added {
        ensure!(cell.element(&element.name).is_none(), "the netlist of {} already has an element {}", cell.name, element.name);
        out.elements.push(element);
    }
    Ok(out)
}

/// Writes the held copy of a netlist into `dir` and returns its path
pub fn write_held(netlist: &Path, held: &Held, dir: &Path) -> Result<PathBuf> {
    let cell = Subckt::read(netlist, CELL_NAME)?;
    let copy = held_netlist(&cell, held).with_context(|| format!("netlist {}", netlist.display()))?;
    let path = dir.join(HELD_NETLIST);
    crate::output::write(
        &path,
        &format!(
            "* {} with the core's base held at {} V through {} H\n{}",
            netlist.display(),
            held.base_v,
            held.choke_henry,
            copy.text()
        ),
    )?;
    Ok(path.canonicalize()?)
}

/// The start at the predicted point with the base at the held voltage, and the choke's current
pub fn held_start_lines(core: &Core, predicted: &Predicted, held: &Held) -> Result<String> {
    let start = Predicted { base_dc_v: held.base_v, ..predicted.clone() };
    Ok(format!(
        "{}* base held at {} V\n.ic {}={} {}={}\n",
        start_lines(core, &start),
        held.base_v,
        CORE_BASE.expression,
        held.base_v,
        node_voltage(HELD_CURRENT_NODE)?,
        held.current_a
    ))
}

/// The figures of a finished run folder with the prediction for its point
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub figures: HarmonicFigures,
    /// Largest Vce of any HBT over the later window
    pub vce_peak_v: f64,
    /// Mean of the core's base over the later window
    pub base_dc_v: f64,
    pub predicted_i3_ma: f64,
    pub i3_dev_pct: f64,
}

impl Report {
    /// Settled figures of a run folder against the prediction for their point
    pub fn new(folder: &Path, figures: HarmonicFigures, predicted: &Predicted) -> Result<Report> {
        let path = folder.join(measure::SETTINGS_FILE);
        let settings = ngspice::read_values(&path)?;
        let value = |name: &str| settings.get(name).with_context(|| path.display().to_string());
        let i3_dev_pct = measure::deviation_pct(figures.i3_ma, predicted.i3_ma)?;
        Ok(Report {
            figures,
            vce_peak_v: value("vce_peak_v")?,
            base_dc_v: value("base_dc_v")?,
            predicted_i3_ma: predicted.i3_ma,
            i3_dev_pct,
        })
    }

    /// The lines of the figures against the prediction; sign-off prints vce_peak_v and
    /// base_dc_v from the run folder
    pub fn lines(&self) -> String {
        format!(
            "{}predicted_i3_ma = {:.6}\ni3_dev_pct = {:.6}\n",
            self.figures.lines(),
            self.predicted_i3_ma,
            self.i3_dev_pct
        )
    }
}

/// The post step: the figures of a run folder, which must have settled, against the
/// prediction for its corner, temperature and frequency
pub fn report(folder: &Path, predictions: &Predictions, corner: &str, temp_c: f64) -> Result<Report> {
    let fin = measure::fundamental_hz(folder)?;
    let predicted = predictions.find(corner, temp_c, fin)?;
    Report::new(folder, measure::measure_harmonic(folder)?, predicted)
}

/// What sign-off hands a command bench
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub folder: PathBuf,
    pub header: PathBuf,
    pub netlist: PathBuf,
    pub corner: String,
    pub temp_c: f64,
}

fn environment(name: &str) -> Result<String> {
    std::env::var(name).with_context(|| format!("{name} is not set; sign-off runs this bench"))
}

fn environment_number(name: &str) -> Result<f64> {
    let text = environment(name)?;
    text.trim().parse().with_context(|| format!("{name} = {text:?} is not a number"))
}

impl Point {
    /// From sign-off's environment
    pub fn from_environment() -> Result<Point> {
        Ok(Point {
            folder: PathBuf::from(environment("SIGNOFF_DIR")?),
            header: PathBuf::from(environment("SIGNOFF_HEADER")?),
            netlist: PathBuf::from(environment("SIGNOFF_NETLIST")?),
            corner: environment("SIGNOFF_CORNER")?,
            temp_c: environment_number("SIGNOFF_TEMP")?,
        })
    }

    fn head(&self) -> String {
        format!(".include {}\n", self.header.display())
    }
}

/// The input frequency that sign-off's environment names
pub fn fundamental_from_environment() -> Result<f64> {
    environment_number("SIGNOFF_FIN")
}

/// Writes and runs the harmonic deck at one point, once more with its windows later if it has
/// not settled, and reports its figures. The prediction comes from the file where it holds the
/// point for this netlist; otherwise the tool predicts the point first, in the run's folder.
pub fn run_harmonic(point: &Point, fin_hz: f64, bench: &Path, predictions: &Path, feeds: &Path, design: &Path) -> Result<Report> {
    // sign-off's netlist carries the feeds' resistance, and their inductance goes in series here
    let (netlist, list) = extraction::write_with_inductance(&point.netlist, feeds, &point.folder)?;
    let file = Predictions::read(predictions)?;
    let text = std::fs::read_to_string(&netlist).with_context(|| format!("cannot read {}", netlist.display()))?;
    let fingerprint = pick::netlist_fingerprint(&text);
    let predicted = match file.for_netlist(&fingerprint, &point.corner, point.temp_c, fin_hz) {
        Some(predicted) => predicted.clone(),
        None => {
            let reason = if file.fingerprint != fingerprint {
                format!("{} was made from another netlist", predictions.display())
            } else {
                format!("{} holds no prediction for {} at {} C and {} GHz", predictions.display(), point.corner, point.temp_c, fin_hz / 1e9)
            };
            predict_here(point, fin_hz, &netlist, &list, design, &reason)?
        }
    };
    run_settled(point, fin_hz, bench, &netlist, &predicted, None)
}

/// Where the bench predicts a point that the prediction file lacks, in the run's folder
pub const PREDICTION_FOLDER: &str = "predict";

/// The prediction at a point that the file does not hold for this netlist, from the picker's
/// study at that point alone; the reason goes to standard error, since sign-off reads
/// standard output
fn predict_here(point: &Point, fin_hz: f64, netlist: &Path, list: &Feeds, design: &Path, reason: &str) -> Result<Predicted> {
    pick::Ranges::read()?.check(point.temp_c, fin_hz)?;
    let dir = point.folder.join(PREDICTION_FOLDER);
    eprintln!("bench harmonic: {reason}; predicting the point in {}", dir.display());
    let design = Design::load(design)?;
    let corner = corners::find(Path::new(corners::LIMITS), &point.corner)?;
    let cell = pick::Cell::new(&design, netlist, list)?;
    cell.predict(&dir, &corner, point.temp_c, fin_hz).with_context(|| format!("the prediction in {}", dir.display()))
}

/// The harmonic bench as run_harmonic runs it, with the core's base held through a choke and
/// the start and prediction that the caller gives. The held run must settle and its mean base
/// lie within HELD_BASE_LIMIT_V of the voltage it is held at.
pub fn run_held(point: &Point, fin_hz: f64, bench: &Path, predicted: &Predicted, feeds: &Path, held: &Held) -> Result<Report> {
    let (netlist, _) = extraction::write_with_inductance(&point.netlist, feeds, &point.folder)?;
    let netlist = write_held(&netlist, held, &point.folder)?;
    let report = run_settled(point, fin_hz, bench, &netlist, predicted, Some(held))?;
    ensure!(
        (report.base_dc_v - held.base_v).abs() <= HELD_BASE_LIMIT_V,
        "the base held at {} V averages {} V in {}, more than {} mV away",
        held.base_v,
        report.base_dc_v,
        point.folder.display(),
        HELD_BASE_LIMIT_V * 1e3
    );
    Ok(report)
}

/// Two input frequencies that are the same to nine digits
pub fn same_frequency(first_hz: f64, second_hz: f64) -> bool {
    (first_hz / second_hz - 1.0).abs() < 1e-9
}

/// The settled harmonic bench on a netlist in the run folder, from the predicted start or
/// with the base held
fn run_settled(point: &Point, fin_hz: f64, bench: &Path, netlist: &Path, predicted: &Predicted, held: Option<&Held>) -> Result<Report> {
    let body = std::fs::read_to_string(bench).with_context(|| format!("cannot read {}", bench.display()))?;
    ensure!(
        predicted.corner == point.corner && (predicted.temp - point.temp_c).abs() < 1e-9 && same_frequency(predicted.fin, fin_hz),
        "the prediction is of {} at {} C and {} GHz, not of the run's {} at {} C and {} GHz",
        predicted.corner,
        predicted.temp,
        predicted.fin / 1e9,
        point.corner,
        point.temp_c,
        fin_hz / 1e9
    );
    let core = probes::read_core(netlist)?;
    let hbts = read_hbts(netlist)?;
    let start = match held {
        Some(held) => held_start_lines(&core, predicted, held)?,
        None => start_lines(&core, predicted),
    };
    let figures = measure::settled_run(|skipped_windows| {
        let text = started_deck(&body, &point.head(), netlist, &core, &hbts, &start, skipped_windows)?;
        clear_outputs(&point.folder)?;
        ngspice::run_deck(&point.folder, &text)?;
        let fin = measure::fundamental_hz(&point.folder)?;
        ensure!(
            same_frequency(fin, fin_hz),
            "the run in {} records fin = {fin} Hz, not the {fin_hz} Hz it was asked for",
            point.folder.display()
        );
        measure::read_harmonic(&point.folder)
    })?;
    Report::new(&point.folder, figures, predicted)
}

/// Removes what an earlier pass wrote, so that a pass reads only its own windows
fn clear_outputs(folder: &Path) -> Result<()> {
    for name in [measure::FIRST_WINDOW_FILE, measure::SECOND_WINDOW_FILE, measure::SETTINGS_FILE] {
        let path = folder.join(name);
        match std::fs::remove_file(&path) {
            Err(error) if error.kind() != std::io::ErrorKind::NotFound => {
                return Err(error).with_context(|| format!("cannot remove {}", path.display()));
            }
            _ => {}
        }
    }
    Ok(())
}

/// Writes and runs the op deck at one point and returns the `name = value` lines it wrote
pub fn run_op(point: &Point, bench: &Path, feeds: &Path) -> Result<String> {
    let body = std::fs::read_to_string(bench).with_context(|| format!("cannot read {}", bench.display()))?;
    let (netlist, _) = extraction::write_with_inductance(&point.netlist, feeds, &point.folder)?;
    let core = probes::read_core(&netlist)?;
    let hbts = read_hbts(&netlist)?;
    let text = deck(&body, &point.head(), &netlist, &(unit_lines(&core) + &terminal_lines(&hbts)?))?;
    ngspice::run_deck(&point.folder, &text)?;
    let values = ngspice::read_values(&point.folder.join(OP_FIGURES))?;
    let mut lines = String::new();
    for name in values.names() {
        lines.push_str(&format!("{name} = {:.9}\n", values.get(name)?));
    }
    Ok(lines)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn predicted() -> Predicted {
        Predicted {
            corner: "typ".into(),
            temp: 25.0,
            fin: 25e9,
            run: "build/predict/typ_25".into(),
            base_amplitude_v: 0.658,
            base_dc_v: 0.4111,
            core_dc_ma: 3.19,
            i3_ma: 2.52,
            imax_ma: 16.6,
            angle_deg: 108.5,
            equation_i3_ma: 2.69,
            i3_opt_pct: 83.2,
            unit_rise_k: 11.5,
            cascode_rise_k: 15.25,
        }
    }

    #[test]
    fn start_sets_the_base_cin_and_every_thermal_node() {
        let core = probes::find_core(
            ".subckt hh_tripler VCC VSS RFIN RFOUT\nX10 c3 b3 VSS VSS npn13g2 nx=1\nX11 c3 b3 VSS VSS npn13g2 nx=1\n\
             XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4\n.ends\n",
        )
        .unwrap();
        let lines = start_lines(&core, &predicted());
        assert!(
            lines.contains(".ic v(xdut.b3)=0.4111 v(rfin)=0 v(xdut.x10.t)=11.5 v(xdut.x11.t)=11.5 v(xdut.xq4.t)=15.25\n"),
            "{lines}"
        );
        assert_eq!(save_line(&core), ".save @q.xdut.x10.qnpn13g2[ic] @q.xdut.x11.qnpn13g2[ic]\n");
        let lines = unit_lines(&core);
        assert!(lines.contains("set core_units = ( @q.xdut.x10.qnpn13g2[ic] @q.xdut.x11.qnpn13g2[ic] )\n"), "{lines}");
    }

    #[test]
    fn the_committed_bodies_sum_the_named_units() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let hbts = read_hbts(&root.join("cells/hh_tripler.spice")).unwrap();
        let (collectors, emitters) = terminal_voltages(&hbts).unwrap();
        for bench in [BENCH, OP_BENCH] {
            let body = std::fs::read_to_string(root.join(bench)).unwrap();
            assert!(body.contains("foreach unit $core_units"), "{bench} does not read the units that the tool names");
            assert!(body.contains("foreach collector $hbt_collectors"), "{bench} does not read the nodes that the tool names");
            assert!(body.contains("$hbt_emitters[$&index]"), "{bench} does not pair the emitters with the collectors");
            assert!(!body.contains("@q."), "{bench} names a device itself");
            for node in collectors.iter().chain(&emitters).filter(|node| node.contains("xdut.")) {
                assert!(!body.contains(node.as_str()), "{bench} names the HBT node {node} itself");
            }
        }
        let body = std::fs::read_to_string(root.join(BENCH)).unwrap();
        assert!(body.contains("skipped_windows * spacing"), "the harmonic bench does not move its windows");
        let core = probes::read_core(&root.join("cells/hh_tripler.spice")).unwrap();
        let text = harmonic_deck(&body, ".include head.spice\n", Path::new("/cell.spice"), &core, &hbts, &predicted(), 2).unwrap();
        assert!(text.starts_with("hh_tripler third harmonic under 2 dBm drive\n.include head.spice\n.include /cell.spice\n.save "), "{text}");
        assert!(text.contains("\n.csparam skipped_windows = 2\n"), "{text}");
        assert!(text.contains("\nset hbt_collectors = ( v(xdut.c3) v(rfout) "), "{text}");
        assert!(deck("", "", Path::new("/cell.spice"), "").is_err());
    }

    // a core unit behind its cascode, a device on VCC and one on nets of its own
    const CELL: &str = ".subckt hh_tripler VCC VSS RFIN RFOUT\nX10 c3 b3 VSS VSS npn13g2 nx=1\n\
        XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4\nXQ2 VCC helper NB VSS npn13g2 nx=1\n\
        XQ9 Collector_Q9 RFIN emitter_q9# VSS npn13g2 nx=1\nXR1 c3 VSS VSS rppd w=1u l=2u\n.ends\n";

    #[test]
    fn terminals_are_listed_in_netlist_order() {
        let hbts = probes::hbts(CELL).unwrap();
        assert_eq!(
            terminal_lines(&hbts).unwrap(),
            ".control\nset hbt_collectors = ( v(xdut.c3) v(rfout) v(vcc) v(xdut.collector_q9) )\n\
             set hbt_emitters = ( 0 v(xdut.c3) v(xdut.nb) v(xdut.emitter_q9#) )\n.endc\n"
        );
        // the other order of devices lists the other way round
        let mut reversed = hbts.clone();
        reversed.reverse();
        let (collectors, emitters) = terminal_voltages(&reversed).unwrap();
        assert_eq!(collectors, ["v(xdut.collector_q9)", "v(vcc)", "v(rfout)", "v(xdut.c3)"]);
        assert_eq!(emitters, ["v(xdut.emitter_q9#)", "v(xdut.nb)", "v(xdut.c3)", "0"]);
        // each node once, and no ground, which ngspice cannot save
        assert_eq!(
            terminal_save_line(&hbts).unwrap(),
            ".save v(xdut.c3) v(rfout) v(vcc) v(xdut.collector_q9) v(xdut.nb) v(xdut.emitter_q9#)\n"
        );
    }

    #[test]
    fn ports_map_to_the_bench_nodes() {
        let cases = [("VCC", "v(vcc)"), ("vss", "0"), ("RFIN", "v(rfin)"), ("RfOut", "v(rfout)"), ("VSS2", "v(xdut.vss2)"), ("B3", "v(xdut.b3)")];
        for (net, node) in cases {
            assert_eq!(node_voltage(net).unwrap(), node, "{net}");
        }
        for garbled in ["", "net/1", "a b", "c$3", "x(1)", "n[0]"] {
            assert!(node_voltage(garbled).is_err(), "{garbled:?}");
        }
        let hbts = probes::hbts(&CELL.replace("emitter_q9#", "emitter.q9")).unwrap();
        let text = format!("{:#}", terminal_lines(&hbts).unwrap_err());
        assert!(text.contains("XQ9"), "{text}");
    }

    #[test]
    fn a_netlist_without_hbts_fails() {
        let none = ".subckt hh_tripler VCC VSS RFIN RFOUT\nXR1 c3 VSS VSS rppd w=1u l=2u\n.ends\n";
        assert!(probes::hbts(none).is_err());
        assert!(probes::hbts(&CELL.replace("hh_tripler", "other")).is_err());
        assert!(terminal_voltages(&[]).is_err());
        assert!(terminal_lines(&[]).is_err());
        assert!(terminal_save_line(&[]).is_err());
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("cell.spice");
        std::fs::write(&path, none).unwrap();
        assert!(read_hbts(&path).is_err());
        assert!(read_hbts(&folder.path().join("missing.spice")).is_err());
    }

    fn held(choke_henry: f64) -> Held {
        Held { base_v: 0.5347, choke_henry, current_a: -2.5e-5 }
    }

    #[test]
    fn the_held_copy_adds_the_choke_inside_the_cell() {
        assert_eq!(base_node().unwrap(), "b3");
        let cell = Subckt::parse(CELL, "hh_tripler").unwrap();
        let copy = held_netlist(&cell, &held(HELD_CHOKE_HENRY)).unwrap();
        let text = copy.text();
        assert!(
            text.ends_with(
                "XR1 c3 VSS VSS rppd w=1u l=2u\nVheld held_source 0 0.5347\nGheld_state 0 held_current b3 held_source 0.005\n\
                 Cheld_state held_current 0 0.000000001\nGheld b3 0 held_current 0 1\n.ends hh_tripler\n"
            ),
            "{text}"
        );
        assert_eq!(copy.elements[..cell.elements.len()], cell.elements[..]);
        // a larger choke is a smaller gain of the gyrator
        let larger = held_netlist(&cell, &held(400e-9)).unwrap();
        assert_eq!(larger.element("Gheld_state").unwrap().rest, ["0.0025"]);
        let core = probes::find_core(&text).unwrap();
        let lines = held_start_lines(&core, &predicted(), &held(HELD_CHOKE_HENRY)).unwrap();
        assert!(lines.contains(".ic v(xdut.b3)=0.5347 v(rfin)=0 "), "{lines}");
        assert!(lines.ends_with("* base held at 0.5347 V\n.ic v(xdut.b3)=0.5347 v(xdut.held_current)=-0.000025\n"), "{lines}");
    }

    #[test]
    fn a_small_choke_or_a_clashing_netlist_is_refused() {
        let cell = Subckt::parse(CELL, "hh_tripler").unwrap();
        assert!(held_netlist(&cell, &held(HELD_CHOKE_HENRY * 0.999)).is_err());
        assert!(held_netlist(&cell, &held(f64::NAN)).is_err());
        assert!(held_netlist(&cell, &Held { base_v: f64::INFINITY, ..held(HELD_CHOKE_HENRY) }).is_err());
        assert!(held_netlist(&cell, &Held { current_a: f64::NAN, ..held(HELD_CHOKE_HENRY) }).is_err());
        for node in ["held_source", "HELD_CURRENT"] {
            let clash = Subckt::parse(&CELL.replace("XR1 c3 VSS", &format!("XR1 {node} VSS")), "hh_tripler").unwrap();
            let text = format!("{:#}", held_netlist(&clash, &held(HELD_CHOKE_HENRY)).unwrap_err());
            assert!(text.contains("already has a node"), "{text}");
        }
        let element = Subckt::parse(&CELL.replace(".ends", "Cheld_state c3 VSS 1f\n.ends"), "hh_tripler").unwrap();
        assert!(held_netlist(&element, &held(HELD_CHOKE_HENRY)).is_err());
        let no_base = Subckt::parse(&CELL.replace(" b3 ", " b9 "), "hh_tripler").unwrap();
        let text = format!("{:#}", held_netlist(&no_base, &held(HELD_CHOKE_HENRY)).unwrap_err());
        assert!(text.contains("no base node b3"), "{text}");
    }

    #[test]
    fn the_held_copy_is_written_beside_the_runs() {
        let folder = tempfile::tempdir().unwrap();
        let netlist = folder.path().join("cell.spice");
        std::fs::write(&netlist, CELL).unwrap();
        let path = write_held(&netlist, &held(HELD_CHOKE_HENRY), folder.path()).unwrap();
        assert_eq!(path.file_name().unwrap(), HELD_NETLIST);
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("* ") && text.contains("\nGheld b3 0 held_current 0 1\n.ends hh_tripler\n"), "{text}");
        assert!(write_held(&netlist, &held(1e-9), folder.path()).is_err());
        assert!(write_held(&folder.path().join("missing.spice"), &held(HELD_CHOKE_HENRY), folder.path()).is_err());
    }

    #[test]
    fn outputs_of_an_earlier_pass_are_cleared() {
        let folder = tempfile::tempdir().unwrap();
        for name in [measure::FIRST_WINDOW_FILE, measure::SETTINGS_FILE, "deck.sp"] {
            std::fs::write(folder.path().join(name), "stale").unwrap();
        }
        clear_outputs(folder.path()).unwrap();
        assert!(!folder.path().join(measure::FIRST_WINDOW_FILE).exists());
        assert!(!folder.path().join(measure::SETTINGS_FILE).exists());
        assert!(folder.path().join("deck.sp").exists());
        clear_outputs(&folder.path().join("not yet made")).unwrap();
    }
}
