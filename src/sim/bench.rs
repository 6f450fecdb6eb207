//! The benches that sign-off runs as commands. The tool writes each deck from its body in
//! benches/, with the core's units and the collector and emitter of every HBT that it finds in
//! the netlist, runs ngspice in the run folder and prints the figures. The harmonic bench also
//! starts from the driven point of the prediction file, runs on once if it has not settled, and
//! prints i3_dev_pct against the prediction.

use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};

use crate::sim::measure::{self, HarmonicFigures};
use crate::sim::ngspice;
use crate::sim::pick::{Predicted, Predictions};
use crate::tripler::extraction;
use crate::tripler::probes::{self, Core, Hbt};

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
    let lines = save_line(core)
        + &terminal_save_line(hbts)?
        + &skip_line(skipped_windows)
        + &unit_lines(core)
        + &terminal_lines(hbts)?
        + &start_lines(core, predicted);
    deck(body, head, netlist, &lines)
}

/// The figures of a finished run folder with the prediction for its point
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub figures: HarmonicFigures,
    pub predicted_i3_ma: f64,
    pub i3_dev_pct: f64,
}

impl Report {
    /// Settled figures against the prediction for their point
    pub fn new(figures: HarmonicFigures, predicted: &Predicted) -> Result<Report> {
        let i3_dev_pct = measure::deviation_pct(figures.i3_ma, predicted.i3_ma)?;
        Ok(Report { figures, predicted_i3_ma: predicted.i3_ma, i3_dev_pct })
    }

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
    Report::new(measure::measure_harmonic(folder)?, predicted)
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
/// not settled, and reports its figures
pub fn run_harmonic(point: &Point, fin_hz: f64, bench: &Path, predictions: &Path, feeds: &Path) -> Result<Report> {
    let body = std::fs::read_to_string(bench).with_context(|| format!("cannot read {}", bench.display()))?;
    // sign-off's netlist carries the feeds' resistance, and their inductance goes in series here
    let (netlist, _) = extraction::write_with_inductance(&point.netlist, feeds, &point.folder)?;
    let core = probes::read_core(&netlist)?;
    let hbts = read_hbts(&netlist)?;
    let predictions = Predictions::read(predictions)?;
    let predicted = predictions.find(&point.corner, point.temp_c, fin_hz)?;
    let figures = measure::settled_run(|skipped_windows| {
        let text = harmonic_deck(&body, &point.head(), &netlist, &core, &hbts, predicted, skipped_windows)?;
        clear_outputs(&point.folder)?;
        ngspice::run_deck(&point.folder, &text)?;
        let fin = measure::fundamental_hz(&point.folder)?;
        ensure!(
            predictions.find(&point.corner, point.temp_c, fin)? == predicted,
            "the run in {} records fin = {fin} Hz, not the {fin_hz} Hz it was asked for",
            point.folder.display()
        );
        measure::read_harmonic(&point.folder)
    })?;
    Report::new(figures, predicted)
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
