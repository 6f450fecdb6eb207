//! The benches that sign-off runs as commands. The tool writes each deck from its body in
//! benches/, with the core's units that it finds in the netlist, runs ngspice in the run folder
//! and prints the figures. The harmonic bench also starts from the driven point of the
//! prediction file and prints i3_dev_pct against it.

use std::path::{Path, PathBuf};

use anyhow::{ensure, Context, Result};

use crate::sim::measure::{self, HarmonicFigures};
use crate::sim::ngspice;
use crate::sim::pick::{Predicted, Predictions};
use crate::tripler::probes::{self, Core};

pub const BENCH: &str = "benches/harmonic.sp";
pub const OP_BENCH: &str = "benches/op.sp";
/// Where the op bench writes its figures in its run folder
pub const OP_FIGURES: &str = "op.txt";
/// The port side of CIN, a node of the bench
const INPUT_NODE: &str = "rfin";
/// The instance path of the cell in the bench
const INSTANCE_PATH: &str = "xdut";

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

/// A run deck: the body's title, the head that loads models, temperature and parameters, the
/// netlist, the tool's lines and the rest of the body
pub fn deck(body: &str, head: &str, netlist: &Path, lines: &str) -> Result<String> {
    let (title, rest) = body.split_once('\n').context("the bench has no line after its title")?;
    ensure!(!title.trim().is_empty(), "the bench has no title line");
    Ok(format!("{title}\n{head}.include {}\n{lines}{rest}", netlist.display()))
}

/// The harmonic bench's deck at a predicted point
pub fn harmonic_deck(body: &str, head: &str, netlist: &Path, core: &Core, predicted: &Predicted) -> Result<String> {
    deck(body, head, netlist, &(save_line(core) + &unit_lines(core) + &start_lines(core, predicted)))
}

/// The figures of a finished run folder with the prediction for its point
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    pub figures: HarmonicFigures,
    pub predicted_i3_ma: f64,
    pub i3_dev_pct: f64,
}

impl Report {
    pub fn lines(&self) -> String {
        format!(
            "{}predicted_i3_ma = {:.6}\ni3_dev_pct = {:.6}\n",
            self.figures.lines(),
            self.predicted_i3_ma,
            self.i3_dev_pct
        )
    }
}

/// The post step: the figures of a run folder against the prediction for its corner,
/// temperature and frequency
pub fn report(folder: &Path, predictions: &Predictions, corner: &str, temp_c: f64) -> Result<Report> {
    let fin = measure::fundamental_hz(folder)?;
    let predicted = predictions.find(corner, temp_c, fin)?;
    let figures = measure::measure_harmonic(folder)?;
    let i3_dev_pct = measure::deviation_pct(figures.i3_ma, predicted.i3_ma)?;
    Ok(Report { figures, predicted_i3_ma: predicted.i3_ma, i3_dev_pct })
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

/// Writes and runs the harmonic deck at one point and reports its figures
pub fn run_harmonic(point: &Point, fin_hz: f64, bench: &Path, predictions: &Path) -> Result<Report> {
    let body = std::fs::read_to_string(bench).with_context(|| format!("cannot read {}", bench.display()))?;
    let core = probes::read_core(&point.netlist)?;
    let predictions = Predictions::read(predictions)?;
    let predicted = predictions.find(&point.corner, point.temp_c, fin_hz)?;
    let text = harmonic_deck(&body, &point.head(), &point.netlist, &core, predicted)?;
    ngspice::run_deck(&point.folder, &text)?;
    report(&point.folder, &predictions, &point.corner, point.temp_c)
}

/// Writes and runs the op deck at one point and returns the `name = value` lines it wrote
pub fn run_op(point: &Point, bench: &Path) -> Result<String> {
    let body = std::fs::read_to_string(bench).with_context(|| format!("cannot read {}", bench.display()))?;
    let core = probes::read_core(&point.netlist)?;
    let text = deck(&body, &point.head(), &point.netlist, &unit_lines(&core))?;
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
        for bench in [BENCH, OP_BENCH] {
            let body = std::fs::read_to_string(root.join(bench)).unwrap();
            assert!(body.contains("foreach unit $core_units"), "{bench} does not read the units that the tool names");
            assert!(!body.contains("@q."), "{bench} names a device itself");
        }
        let body = std::fs::read_to_string(root.join(BENCH)).unwrap();
        let core = probes::read_core(&root.join("cells/hh_tripler.spice")).unwrap();
        let text = harmonic_deck(&body, ".include head.spice\n", Path::new("/cell.spice"), &core, &predicted()).unwrap();
        assert!(text.starts_with("hh_tripler third harmonic under 2 dBm drive\n.include head.spice\n.include /cell.spice\n.save "), "{text}");
        assert!(deck("", "", Path::new("/cell.spice"), "").is_err());
    }
}
