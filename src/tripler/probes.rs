//! Names by which the tool's own decks reach into the cell, and the core's units as a netlist
//! of the cell holds them. Extraction keeps an instance name only for a device drawn as one, so
//! the units are found by their place in the circuit, every npn13G2 whose collector is the
//! cascode's emitter, and the cascode is the npn13G2 whose collector is the port RFOUT.

use anyhow::{bail, ensure, Context, Result};

/// The cell's instance line, its ground on node 0
pub const INSTANCE: &str = "Xdut VCC 0 RFIN RFOUT hh_tripler";

/// A vector that a deck reads from the cell, with the name the deck gives it
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Probe {
    pub name: &'static str,
    pub expression: &'static str,
}

impl Probe {
    /// Control line that defines the vector under its name
    pub fn let_line(&self) -> String {
        format!("let {} = {}\n", self.name, self.expression)
    }
}

/// Mirror output NB, the top of the base feeds
pub const MIRROR_OUTPUT: Probe = Probe { name: "vnb", expression: "v(xdut.nb)" };
/// Core base B3
pub const CORE_BASE: Probe = Probe { name: "vb3", expression: "v(xdut.b3)" };
/// Core collector C3 at the cascode's emitter, the core's Vce to within its feeds' drop
pub const CORE_COLLECTOR: Probe = Probe { name: "vce3", expression: "v(xdut.c3)" };
/// The cascode's base VB4
pub const CASCODE_BASE: Probe = Probe { name: "vb4", expression: "v(xdut.vb4)" };

pub const PROBES: [Probe; 4] = [MIRROR_OUTPUT, CORE_BASE, CORE_COLLECTOR, CASCODE_BASE];

/// Port of the cell that the cascode's collector drives
const OUTPUT_PORT: &str = "RFOUT";
const CELL: &str = "hh_tripler";
const HBT_MODEL: &str = "npn13g2";

/// One npn13G2 instance of the cell, as a netlist writes it
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Hbt {
    pub name: String,
    pub collector: String,
    pub base: String,
    pub emitter: String,
    pub nx: u32,
    pub m: u32,
}

impl Hbt {
    /// The transport current of its collector, without charge currents, as ngspice names it
    pub fn collector_vector(&self) -> String {
        format!("@q.{}.{}.qnpn13g2[ic]", self.instance_path(), self.name.to_ascii_lowercase())
    }

    /// Its self-heating node, whose voltage is the temperature rise in kelvin
    pub fn thermal_node(&self) -> String {
        format!("{}.{}.t", self.instance_path(), self.name.to_ascii_lowercase())
    }

    fn instance_path(&self) -> String {
        INSTANCE.split_whitespace().next().unwrap_or("xdut").to_ascii_lowercase()
    }
}

/// The core's units, their cascode and the wiring capacitance on their base
#[derive(Debug, Clone, PartialEq)]
pub struct Core {
    pub units: Vec<Hbt>,
    pub cascode: Hbt,
    pub base_capacitance_f: f64,
    /// Nodes of the base's net and the collectors' net, in lower case, the feeds' nodes included
    pub base_nodes: Vec<String>,
    pub collector_nodes: Vec<String>,
}

impl Core {
    /// Nx and m of the units, which must be alike
    pub fn form(&self) -> Result<(u32, u32)> {
        let first = &self.units[0];
        ensure!(
            self.units.iter().all(|u| u.nx == first.nx && u.m == first.m),
            "the core's units differ in Nx or m ({})",
            self.units.iter().map(|u| format!("{} Nx={} m={}", u.name, u.nx, u.m)).collect::<Vec<_>>().join(", ")
        );
        Ok((first.nx, first.m))
    }

    /// The units' transport currents, as ngspice names them
    pub fn collector_vectors(&self) -> Vec<String> {
        self.units.iter().map(Hbt::collector_vector).collect()
    }

    /// Emitters of the whole core
    pub fn emitters(&self) -> u32 {
        self.units.iter().map(|u| u.nx * u.m).sum()
    }
}

/// Finds the core in the text of a netlist that holds the hh_tripler subcircuit. Wiring
/// joins nodes into one net, so the units and their cascode are found through the feeds
/// that an own extraction inserts at their terminals.
pub fn find_core(netlist: &str) -> Result<Core> {
    let (hbts, capacitors, wiring) = devices(netlist)?;
    let nets = crate::spice::Nets::new(&wiring);
    let output = nets.of(OUTPUT_PORT);
    let cascodes: Vec<&Hbt> = hbts.iter().filter(|h| nets.of(&h.collector) == output).collect();
    let cascode = match cascodes.as_slice() {
        [one] => (*one).clone(),
        [] => bail!("no npn13G2 of {CELL} has its collector on {OUTPUT_PORT}"),
        many => bail!(
            "{} npn13G2 devices of {CELL} have their collector on {OUTPUT_PORT}, not one cascode",
            many.len()
        ),
    };
    let collector = nets.of(&cascode.emitter);
    let units: Vec<Hbt> =
        hbts.iter().filter(|h| h.name != cascode.name && nets.of(&h.collector) == collector).cloned().collect();
    ensure!(!units.is_empty(), "no npn13G2 of {CELL} has its collector on the cascode's emitter {}", cascode.emitter);
    let base = nets.of(&units[0].base);
    ensure!(units.iter().all(|u| nets.of(&u.base) == base), "the core's units have bases on different nets");
    let base_capacitance_f = capacitors
        .iter()
        .filter(|c| nets.of(&c.0) == base || nets.of(&c.1) == base)
        .map(|c| c.2)
        .sum();
    let base_nodes = nets.members(&base);
    let collector_nodes = nets.members(&collector);
    Ok(Core { units, cascode, base_capacitance_f, base_nodes, collector_nodes })
}

/// Plain resistors up to this value and every inductor are wiring. Sign-off ties each
/// floating net to ground through 1e15 Ohm, which must not join it to the ground.
const WIRING_OHM: f64 = 1e3;

/// Reads a netlist file and finds the core in it.
pub fn read_core(path: &std::path::Path) -> Result<Core> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the netlist {}", path.display()))?;
    find_core(&text).with_context(|| format!("netlist {}", path.display()))
}

/// Every npn13G2 instance, every plain capacitor as (net, net, farad) and every wire as
/// (net, net), inside the hh_tripler subcircuit
#[allow(clippy::type_complexity)]
fn devices(netlist: &str) -> Result<(Vec<Hbt>, Vec<(String, String, f64)>, Vec<(String, String)>)> {
    let mut found = Vec::new();
    let mut capacitors = Vec::new();
    let mut wiring = Vec::new();
    let mut inside = false;
    let mut seen_cell = false;
    for (number, line) in crate::spice::logical_lines(netlist) {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = tokens.first() else { continue };
        let keyword = first.to_ascii_lowercase();
        if keyword == ".subckt" {
            ensure!(!inside, "line {number}: a subcircuit opens inside {CELL}");
            inside = tokens.get(1).is_some_and(|name| name.eq_ignore_ascii_case(CELL));
            seen_cell |= inside;
        } else if keyword == ".ends" {
            inside = false;
        } else if inside && keyword.starts_with('x') {
            if let Some(hbt) = hbt(&tokens).with_context(|| format!("line {number}: {line:?}"))? {
                found.push(hbt);
            }
        } else if inside && keyword.starts_with('c') {
            ensure!(tokens.len() == 4, "line {number}: {line:?} is not a capacitor of two nets and a value");
            let farad = crate::spice::number(tokens[3]).with_context(|| format!("line {number}: {line:?}"))?;
            ensure!(farad >= 0.0, "line {number}: {line:?} is a negative capacitance");
            capacitors.push((tokens[1].to_string(), tokens[2].to_string(), farad));
        } else if inside && (keyword.starts_with('r') || keyword.starts_with('l')) {
            ensure!(tokens.len() == 4, "line {number}: {line:?} is not an element of two nets and a value");
            let value = crate::spice::number(tokens[3]).with_context(|| format!("line {number}: {line:?}"))?;
            if keyword.starts_with('l') || value <= WIRING_OHM {
                wiring.push((tokens[1].to_string(), tokens[2].to_string()));
            }
        }
    }
    ensure!(seen_cell, "no subcircuit {CELL}");
    Ok((found, capacitors, wiring))
}

/// An npn13G2 instance line, or None for any other subcircuit
fn hbt(tokens: &[&str]) -> Result<Option<Hbt>> {
    let Some(model) = tokens.iter().position(|t| t.eq_ignore_ascii_case(HBT_MODEL)) else {
        return Ok(None);
    };
    ensure!(model == 5, "an npn13G2 takes four nets, collector, base, emitter and substrate; this line has {}", model - 1);
    let mut hbt = Hbt {
        name: tokens[0].to_string(),
        collector: tokens[1].to_string(),
        base: tokens[2].to_string(),
        emitter: tokens[3].to_string(),
        nx: 1,
        m: 1,
    };
    for parameter in &tokens[model + 1..] {
        let (key, value) = parameter.split_once('=').with_context(|| format!("{parameter:?} is not key=value"))?;
        let whole = || -> Result<u32> {
            let number: u32 = value.parse().with_context(|| format!("{key} = {value:?} is not a whole number"))?;
            ensure!(number > 0, "{key} = 0");
            Ok(number)
        };
        match key.to_ascii_lowercase().as_str() {
            "nx" => hbt.nx = whole()?,
            "m" => hbt.m = whole()?,
            _ => {}
        }
    }
    Ok(Some(hbt))
}

/// Every npn13G2 instance of the hh_tripler subcircuit, in netlist order
pub fn hbts(netlist: &str) -> Result<Vec<Hbt>> {
    let (found, _, _) = devices(netlist)?;
    ensure!(!found.is_empty(), "no npn13G2 in {CELL}");
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bench(name: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    #[test]
    fn benches_use_the_same_names() {
        let benches = [bench("op.sp"), bench("harmonic.sp")];
        for text in &benches {
            assert!(text.lines().any(|line| line == INSTANCE), "a bench instantiates the cell otherwise");
        }
        // the harmonic bench reads the base where the prediction places it
        assert!(benches[1].contains(CORE_BASE.expression), "the harmonic bench reads no {}", CORE_BASE.expression);
    }

    #[test]
    fn probes_reach_into_the_instance() {
        let instance = INSTANCE.split_whitespace().next().unwrap().to_ascii_lowercase();
        for probe in PROBES {
            assert!(probe.expression.contains(&format!("{instance}.")), "{probe:?}");
        }
        assert_eq!(CORE_BASE.let_line(), "let vb3 = v(xdut.b3)\n");
    }

    const SCHEMATIC: &str = "* cell\n.subckt hh_tripler VCC VSS RFIN RFOUT\nXQ3 C3 B3 VSS VSS npn13G2 Nx=1 m=4\n\
        XQ4 RFOUT VB4 C3 VSS npn13G2 Nx=4\nXQ1 C1 B1 VSS VSS npn13G2 Nx=1\nXR4 NB B3 VSS rppd w=0.5u l=27u\n.ends hh_tripler\n";

    #[test]
    fn finds_the_units_of_the_schematic() {
        let core = find_core(SCHEMATIC).unwrap();
        assert_eq!(core.units.len(), 1);
        assert_eq!(core.units[0].name, "XQ3");
        assert_eq!(core.form().unwrap(), (1, 4));
        assert_eq!(core.emitters(), 4);
        assert_eq!(core.cascode.name, "XQ4");
        assert_eq!(core.units[0].collector_vector(), "@q.xdut.xq3.qnpn13g2[ic]");
        assert_eq!(core.cascode.thermal_node(), "xdut.xq4.t");
    }

    #[test]
    fn finds_units_that_extraction_renamed() {
        // four drawn units left unnamed, lower-case nets and a continuation line
        let netlist = ".subckt hh_tripler VCC VSS RFIN RFOUT\nX10 c3 b3 VSS VSS npn13g2\n+ nx=1\nX11 c3 b3 VSS VSS npn13g2 nx=1\n\
            X12 c3 b3 VSS VSS npn13g2 nx=1\nX13 c3 b3 VSS VSS npn13g2 nx=1\nXQ4 RFOUT vb4 c3 VSS npn13g2 nx=4\n\
            XQD2 vd vd VSS VSS npn13g2 nx=1\n.ends\n";
        let core = find_core(netlist).unwrap();
        let names: Vec<&str> = core.units.iter().map(|u| u.name.as_str()).collect();
        assert_eq!(names, ["X10", "X11", "X12", "X13"]);
        assert_eq!(core.form().unwrap(), (1, 1));
        assert_eq!(core.emitters(), 4);
        assert_eq!(core.units[3].collector_vector(), "@q.xdut.x13.qnpn13g2[ic]");
    }

    #[test]
    fn the_committed_and_extracted_forms_are_found() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let schematic = read_core(&root.join("cells/hh_tripler.spice")).unwrap();
        assert_eq!(schematic.emitters(), 4);
        let extracted = read_core(&root.join("tests/cases/netlist/extracted_form.spice")).unwrap();
        assert_eq!((extracted.units.len(), extracted.emitters()), (1, 4));
        assert_eq!(schematic.base_capacitance_f, 0.0);
        assert!((extracted.base_capacitance_f - 1e-14).abs() < 1e-21);
    }

    #[test]
    fn base_capacitance_sums_the_wiring_on_the_base() {
        // 5 fF to VSS, 2.5 fF to C3 and 1 fF written with a suffix; the capacitor on RFIN is not on the base
        let netlist = SCHEMATIC.replace(
            ".ends",
            "Cw0 B3 VSS 5e-15\nCw1 c3 b3 2.5e-15\nCw2 B3 NB 1f\nCw3 RFIN VSS 7e-15\n.ends",
        );
        let core = find_core(&netlist).unwrap();
        assert!((core.base_capacitance_f - 8.5e-15).abs() < 1e-21, "{}", core.base_capacitance_f);
        for garbled in ["Cw0 B3 VSS 5x", "Cw0 B3 VSS", "Cw0 B3 VSS -1e-15", "Cw0 B3 VSS 1ff"] {
            let text = SCHEMATIC.replace(".ends", &format!("{garbled}\n.ends"));
            assert!(find_core(&text).is_err(), "{garbled}");
        }
    }

    #[test]
    fn a_netlist_without_a_core_fails() {
        let no_cell = SCHEMATIC.replace("hh_tripler", "other");
        let no_cascode = SCHEMATIC.replace("XQ4 RFOUT", "XQ4 OUT");
        let two_cascodes = SCHEMATIC.replace("XQ1 C1", "XQ1 RFOUT");
        let no_units = SCHEMATIC.replace("XQ3 C3", "XQ3 C9");
        let garbled = SCHEMATIC.replace("m=4", "m=four");
        let short = SCHEMATIC.replace("XQ3 C3 B3 VSS VSS", "XQ3 C3 B3 VSS");
        let unlike = SCHEMATIC.replace("XQ1 C1 B1", "XQ1 C3 B3");
        for (case, text) in [("no cell", &no_cell), ("no cascode", &no_cascode), ("two cascodes", &two_cascodes),
            ("no units", &no_units), ("garbled m", &garbled), ("three nets", &short)] {
            assert!(find_core(text).is_err(), "{case}");
        }
        assert!(find_core(&unlike).unwrap().form().is_err());
        assert!(read_core(std::path::Path::new("/nonexistent/cell.spice")).is_err());
    }
}
