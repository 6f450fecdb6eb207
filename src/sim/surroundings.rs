//! The cell around the core, as each copy of the driven grid carries it. Every element of the
//! cell that touches the core's input, base, collector or output net is copied into each copy,
//! except the core, its cascode and the feeds that the copy lumps. A node that the copy does
//! not hold becomes ground for a capacitor and, for any other element, a source at the node's
//! quiescent voltage, so that a copy's base sees the cell's own network at every harmonic.

use std::collections::{BTreeMap, BTreeSet};

use anyhow::{bail, ensure, Context, Result};

use crate::spice::{Element, Nets, Subckt};
use crate::tripler::extraction::Feeds;
use crate::tripler::feeds::{BASE, COLLECTOR, EMITTER, RFOUT};
use crate::tripler::probes::{Core, CORE_BASE};

const CELL: &str = "hh_tripler";
const INPUT_PORT: &str = "RFIN";
const SUPPLY_PORT: &str = "VCC";
const GROUND_PORT: &str = "VSS";
/// Plain resistors up to this value and every inductor join nodes into one net
const WIRING_OHM: f64 = 1e3;

/// What a node of the cell becomes in a copy
#[derive(Debug, Clone, PartialEq, Eq)]
enum Role {
    Base,
    Collector,
    Output,
    /// A node of the input network, one of each copy's own
    Own,
    CascodeBase,
    Supply,
    Ground,
}

/// The elements that each copy carries, with the cell's node names and their roles
#[derive(Debug, Clone, PartialEq)]
pub struct Surroundings {
    elements: Vec<Element>,
    roles: BTreeMap<String, Role>,
    /// Nodes outside the copy that an element other than a capacitor reaches, in lower case
    pub held: Vec<String>,
}

/// The node of a copy's base, where the port's network meets the core's base feed
pub fn base_node(index: usize) -> String {
    format!("b{index}")
}

/// The cascode's emitter in a copy
pub fn collector_node(index: usize) -> String {
    format!("c{index}")
}

/// RFOUT in a copy, where the tank sits
pub fn output_node(index: usize) -> String {
    format!("o{index}")
}

/// The node of a copy that stands for a node of the input network
fn own_node(node: &str, index: usize) -> String {
    format!("{}_{index}", node.to_ascii_lowercase())
}

/// The source that holds a node outside the copy at its quiescent voltage
pub fn held_source(node: &str, index: usize) -> String {
    format!("vheld{index}_{}", node.to_ascii_lowercase())
}

fn held_node(node: &str, index: usize) -> String {
    format!("held{index}_{}", node.to_ascii_lowercase())
}

fn wiring(element: &Element) -> Result<bool> {
    Ok(match element.letter() {
        'l' => true,
        'r' => element.value()? <= WIRING_OHM,
        _ => false,
    })
}

impl Surroundings {
    /// The surroundings of `core` in a netlist of the cell with its list of feeds
    pub fn new(netlist: &str, core: &Core, feeds: &Feeds) -> Result<Surroundings> {
        let cell = Subckt::parse(netlist, CELL)?;
        let mut pairs = Vec::new();
        for element in &cell.elements {
            if element.nodes.len() == 2 && wiring(element)? {
                pairs.push((element.nodes[0].clone(), element.nodes[1].clone()));
            }
        }
        let nets = Nets::new(&pairs);

        // the feeds that the copy lumps, and the nodes inside them
        let mut lumped = BTreeSet::new();
        let mut ends = BTreeSet::new();
        for inserted in feeds.element.iter().filter(|e| [BASE, COLLECTOR, EMITTER, RFOUT].contains(&e.feed.as_str())) {
            lumped.insert(inserted.name.to_ascii_lowercase());
            lumped.insert(format!("l{}", inserted.name[1..].to_ascii_lowercase()));
            if feeds.parts(&inserted.feed)?.0.name == inserted.name {
                ends.insert(inserted.from.to_ascii_lowercase());
            }
        }
        let mut inside = BTreeSet::new();
        for element in cell.elements.iter().filter(|e| lumped.contains(&e.name.to_ascii_lowercase())) {
            inside.extend(element.nodes.iter().map(|n| n.to_ascii_lowercase()).filter(|n| !ends.contains(n)));
        }

        // each net's role
        let base_point = CORE_BASE.expression.trim_start_matches("v(xdut.").trim_end_matches(')').to_string();
        let base = nets.of(&core.units[0].base);
        ensure!(nets.of(&base_point) == base, "the base node {base_point} is not on the core's base net");
        let nets_of = [
            (nets.of(GROUND_PORT), Role::Ground),
            (nets.of("0"), Role::Ground),
            (nets.of(SUPPLY_PORT), Role::Supply),
            (nets.of(&core.cascode.base), Role::CascodeBase),
            (nets.of(&core.cascode.emitter), Role::Collector),
            (nets.of(&core.cascode.collector), Role::Output),
            (nets.of(INPUT_PORT), Role::Own),
        ];
        let mut roles = BTreeMap::new();
        for node in cell.nodes() {
            let net = nets.of(&node);
            let role = if net == base {
                if node == base_point.to_ascii_lowercase() || inside.contains(&node) {
                    Role::Base
                } else {
                    Role::Own
                }
            } else if let Some((_, role)) = nets_of.iter().find(|(n, _)| *n == net) {
                role.clone()
            } else {
                continue;
            };
            roles.insert(node, role);
        }

        // every element that reaches the copy's own nets
        let devices: BTreeSet<String> =
            core.units.iter().chain([&core.cascode]).map(|h| h.name.to_ascii_lowercase()).collect();
        let reaches = |e: &Element| {
            e.nodes.iter().any(|n| {
                matches!(roles.get(&n.to_ascii_lowercase()), Some(Role::Base | Role::Collector | Role::Output | Role::Own))
            })
        };
        let mut elements = Vec::new();
        let mut held = BTreeSet::new();
        for element in &cell.elements {
            let name = element.name.to_ascii_lowercase();
            if devices.contains(&name) || lumped.contains(&name) || !reaches(element) {
                continue;
            }
            match element.letter() {
                'r' | 'c' | 'l' | 'x' => {}
                _ => bail!("{} of {CELL} touches the core's nets and cannot be copied", element.name),
            }
            if element.model().is_some_and(|m| m.eq_ignore_ascii_case("npn13g2")) {
                bail!("the npn13G2 {} touches the core's nets, so a copy of the core alone cannot stand for the cell", element.name);
            }
            if element.letter() != 'c' {
                held.extend(element.nodes.iter().map(|n| n.to_ascii_lowercase()).filter(|n| !roles.contains_key(n)));
            }
            elements.push(element.clone());
        }
        ensure!(roles.contains_key(&INPUT_PORT.to_ascii_lowercase()), "{CELL} has no port {INPUT_PORT}");
        Ok(Surroundings { elements, roles, held: held.into_iter().collect() })
    }

    /// A node of the cell as copy `index` names it
    fn node(&self, node: &str, index: usize, capacitor: bool) -> String {
        let lower = node.to_ascii_lowercase();
        match self.roles.get(&lower) {
            Some(Role::Base) => base_node(index),
            Some(Role::Collector) => collector_node(index),
            Some(Role::Output) => output_node(index),
            Some(Role::Own) => own_node(&lower, index),
            Some(Role::CascodeBase) => "vb4".to_string(),
            Some(Role::Supply) => "vcc".to_string(),
            Some(Role::Ground) => "0".to_string(),
            None if capacitor => "0".to_string(),
            None => held_node(&lower, index),
        }
    }

    /// The port's node in copy `index`
    pub fn input_node(&self, index: usize) -> String {
        own_node(INPUT_PORT, index)
    }

    /// Copy `index`'s elements, and the sources that hold the nodes outside it at `voltages`
    pub fn lines(&self, index: usize, voltages: &BTreeMap<String, f64>) -> Result<String> {
        let mut lines = String::new();
        for node in &self.held {
            let volts = voltages.get(node).with_context(|| format!("no quiescent voltage for the node {node}"))?;
            lines.push_str(&format!("V{} {} 0 {volts}\n", &held_source(node, index)[1..], held_node(node, index)));
        }
        for element in &self.elements {
            let capacitor = element.letter() == 'c';
            let copied = Element {
                name: format!("{}_{index}", element.name),
                nodes: element.nodes.iter().map(|n| self.node(n, index, capacitor)).collect(),
                rest: element.rest.clone(),
            };
            lines.push_str(&copied.line());
            lines.push('\n');
        }
        Ok(lines)
    }

    /// Current out of the held sources into copy `index`, as an ngspice expression of the
    /// sources' currents, or None where nothing is held
    pub fn held_current(&self, index: usize) -> Option<String> {
        (!self.held.is_empty())
            .then(|| self.held.iter().map(|n| format!("- i({})", held_source(n, index))).collect::<Vec<_>>().join(" "))
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tripler::extraction::{Inserted, Split};
    use crate::tripler::probes;

    const CELL_TEXT: &str = ".subckt hh_tripler VCC VSS RFIN RFOUT\n\
        XQ3A collector_q3a base_q3a VSS VSS npn13g2 nx=1\n\
        XQ4 RFOUT vb4 c3 VSS npn13g2 nx=4\n\
        XQ2 VCC helper nb VSS npn13g2 nx=1\n\
        XCIN b3 rfin_cin cap_cmim l=18u w=18u\n\
        XR4 r4_end nb VSS rppd l=27u w=0.5u b=7\n\
        Rr4_feed b3 r4_end 65\n\
        Rrfin RFIN rfin_cin 0.04\n\
        Rbase b3 base_q3a 0.7\n\
        Rcollector c3 collector_q3a 0.8\n\
        Cw0 RFIN VSS 5f\nCw1 b3 VSS 25f\nCw2 b3 nb 1f\nCw3 c3 VSS 33f\nCw4 c3 RFOUT 2.4f\nCw5 b3 vb4 1f\n\
        Cw6 VCC nb 1f\nCw7 base_q3a VSS 1f\n.ends\n";

    fn inserted(name: &str, feed: &str, from: &str, to: &str) -> Inserted {
        Inserted { name: name.into(), feed: feed.into(), part: "feed".into(), from: from.into(), to: to.into(), ohm: 1.0, high_ohm: None, ph: None }
    }

    fn feeds() -> Feeds {
        Feeds {
            extracted: String::new(),
            drawing: String::new(),
            fingerprint: String::new(),
            split: vec![Split { instance: "XQ3".into(), units: vec!["XQ3A".into()] }],
            element: vec![
                inserted("Rrfin", "rfin", "RFIN", "rfin_cin"),
                inserted("Rbase", "base", "b3", "base_q3a"),
                inserted("Rcollector", "collector", "c3", "collector_q3a"),
            ],
        }
    }

    fn surroundings() -> Surroundings {
        Surroundings::new(CELL_TEXT, &probes::find_core(CELL_TEXT).unwrap(), &feeds()).unwrap()
    }

    #[test]
    fn a_copy_carries_the_input_network_and_the_wiring() {
        let found = surroundings();
        assert_eq!(found.held, ["nb"]);
        let voltages = BTreeMap::from([("nb".to_string(), 1.1)]);
        let lines = found.lines(3, &voltages).unwrap();
        for line in [
            "Vheld3_nb held3_nb 0 1.1\n",
            "XCIN_3 b3 rfin_cin_3 cap_cmim l=18u w=18u\n",
            "XR4_3 r4_end_3 held3_nb 0 rppd l=27u w=0.5u b=7\n",
            "Rr4_feed_3 b3 r4_end_3 65\n",
            "Rrfin_3 rfin_3 rfin_cin_3 0.04\n",
            "Cw0_3 rfin_3 0 5f\n",
            "Cw1_3 b3 0 25f\n",
            "Cw2_3 b3 0 1f\n",
            "Cw3_3 c3 0 33f\n",
            "Cw4_3 c3 o3 2.4f\n",
            "Cw5_3 b3 vb4 1f\n",
            "Cw7_3 b3 0 1f\n",
        ] {
            assert!(lines.contains(line), "{line} in {lines}");
        }
        // the core, its cascode, the lumped feeds and what never reaches the copy stay out
        for name in ["XQ3A_", "XQ4_", "XQ2_", "Rbase_", "Rcollector_", "Cw6_"] {
            assert!(!lines.contains(name), "{name} in {lines}");
        }
        assert_eq!(found.input_node(3), "rfin_3");
        assert_eq!(found.held_current(3).unwrap(), "- i(vheld3_nb)");
    }

    #[test]
    fn a_held_node_needs_its_voltage() {
        assert!(surroundings().lines(0, &BTreeMap::new()).is_err());
    }

    #[test]
    fn what_a_copy_cannot_stand_for_fails() {
        let core = probes::find_core(CELL_TEXT).unwrap();
        // another HBT on the base, a source on the input and a netlist of another cell
        let hbt = CELL_TEXT.replace("XQ2 VCC helper nb", "XQ2 VCC helper b3");
        let source = CELL_TEXT.replace(".ends", "Vx RFIN VSS 0\n.ends");
        let other = CELL_TEXT.replace("hh_tripler", "other");
        for text in [hbt, source, other] {
            assert!(Surroundings::new(&text, &core, &feeds()).is_err(), "{text}");
        }
    }
}
