//! Flat SPICE subcircuits as an extraction writes them, element by element. The tool rewrites
//! sign-off's extracted netlist with these, and compares two netlists node for node after
//! shorting the elements that one of them adds.

use anyhow::{bail, ensure, Context, Result};
use std::collections::{BTreeMap, BTreeSet};

/// One element line: its name, its nodes and the rest as written, model or value first
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Element {
    pub name: String,
    pub nodes: Vec<String>,
    pub rest: Vec<String>,
}

impl Element {
    /// The element's letter, lower case
    pub fn letter(&self) -> char {
        self.name.chars().next().map_or(' ', |c| c.to_ascii_lowercase())
    }

    /// A subcircuit instance's model
    pub fn model(&self) -> Option<&str> {
        (self.letter() == 'x').then(|| self.rest.first().map(String::as_str)).flatten()
    }

    /// A parameter written as key=value, by its key in any case
    pub fn parameter(&self, key: &str) -> Option<&str> {
        self.rest.iter().filter_map(|t| t.split_once('=')).find(|(k, _)| k.eq_ignore_ascii_case(key)).map(|(_, v)| v)
    }

    /// The value of a resistor, capacitor or inductor
    pub fn value(&self) -> Result<f64> {
        ensure!(matches!(self.letter(), 'r' | 'c' | 'l'), "{} has no value", self.name);
        let token = self.rest.first().with_context(|| format!("{} has no value", self.name))?;
        number(token).with_context(|| format!("element {}", self.name))
    }

    pub fn line(&self) -> String {
        let mut tokens = vec![self.name.clone()];
        tokens.extend(self.nodes.iter().cloned());
        tokens.extend(self.rest.iter().cloned());
        tokens.join(" ")
    }

    fn parse(tokens: &[&str]) -> Result<Element> {
        let name = tokens[0].to_string();
        let letter = name.chars().next().map_or(' ', |c| c.to_ascii_lowercase());
        let node_count = match letter {
            'r' | 'c' | 'l' | 'v' | 'i' => 2,
            // nodes run up to the model, the last token before the first key=value
            'x' => {
                let first_parameter = tokens.iter().position(|t| t.contains('=')).unwrap_or(tokens.len());
                ensure!(first_parameter >= 3, "{name} names no nodes and model");
                first_parameter - 2
            }
            _ => bail!("{name} is no resistor, capacitor, inductor, source or subcircuit instance"),
        };
        ensure!(tokens.len() > node_count + 1, "{name} has {} tokens after its name, too few", tokens.len() - 1);
        Ok(Element {
            name,
            nodes: tokens[1..=node_count].iter().map(|t| t.to_string()).collect(),
            rest: tokens[node_count + 1..].iter().map(|t| t.to_string()).collect(),
        })
    }
}

/// A number as SPICE writes it, plain or with a scale suffix
pub fn number(token: &str) -> Result<f64> {
    let lower = token.to_ascii_lowercase();
    let (digits, scale) = match lower.char_indices().find(|(_, c)| c.is_ascii_alphabetic() && *c != 'e') {
        Some((at, _)) => {
            let scale = match &lower[at..] {
                "f" => 1e-15,
                "p" => 1e-12,
                "n" => 1e-9,
                "u" => 1e-6,
                "m" => 1e-3,
                "k" => 1e3,
                "meg" => 1e6,
                _ => bail!("{token:?} has an unknown scale"),
            };
            (&lower[..at], scale)
        }
        None => (lower.as_str(), 1.0),
    };
    let value: f64 = digits.parse().with_context(|| format!("{token:?} is not a number"))?;
    ensure!(value.is_finite(), "{token:?} is not a finite number");
    Ok(value * scale)
}

/// Nodes joined into nets by two-node elements, in lower case, each net named by its least node
#[derive(Debug, Clone, Default)]
pub struct Nets {
    net: BTreeMap<String, String>,
}

impl Nets {
    pub fn new(pairs: &[(String, String)]) -> Nets {
        let mut parent: BTreeMap<String, String> = BTreeMap::new();
        fn root(parent: &BTreeMap<String, String>, node: &str) -> String {
            let mut at = node.to_string();
            while let Some(next) = parent.get(&at) {
                at = next.clone();
            }
            at
        }
        for (a, b) in pairs {
            let (a, b) = (root(&parent, &a.to_ascii_lowercase()), root(&parent, &b.to_ascii_lowercase()));
            if a != b {
                let (low, high) = if a < b { (a, b) } else { (b, a) };
                parent.insert(high, low);
            }
        }
        let net = parent.keys().map(|node| (node.clone(), root(&parent, node))).collect();
        Nets { net }
    }

    /// The net of a node; a node that nothing joins is a net of its own
    pub fn of(&self, node: &str) -> String {
        let node = node.to_ascii_lowercase();
        self.net.get(&node).cloned().unwrap_or(node)
    }

    /// Every node of a net, its own name among them
    pub fn members(&self, net: &str) -> Vec<String> {
        let mut members: Vec<String> = self.net.iter().filter(|(_, n)| *n == net).map(|(node, _)| node.clone()).collect();
        members.push(net.to_string());
        members.sort();
        members.dedup();
        members
    }
}

/// One subcircuit with its ports and elements in the order written
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub elements: Vec<Element>,
}

/// Lines with their continuations joined and comments dropped, each with its first line number
pub fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some((_, last))) => {
                last.push(' ');
                last.push_str(rest.trim());
            }
            _ => lines.push((index + 1, line.to_string())),
        }
    }
    lines
}

impl Subckt {
    /// The subcircuit `cell` of a netlist that holds nothing else but comments
    pub fn parse(text: &str, cell: &str) -> Result<Subckt> {
        let mut found: Option<Subckt> = None;
        let mut inside = false;
        for (number, line) in logical_lines(text) {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            let keyword = tokens[0].to_ascii_lowercase();
            let at = || format!("line {number}: {line:?}");
            if keyword == ".subckt" {
                ensure!(!inside && found.is_none(), "{}: a second subcircuit", at());
                ensure!(tokens.len() >= 2 && tokens[1].eq_ignore_ascii_case(cell), "{}: not the subcircuit {cell}", at());
                found = Some(Subckt {
                    name: tokens[1].to_string(),
                    ports: tokens[2..].iter().map(|t| t.to_string()).collect(),
                    elements: Vec::new(),
                });
                inside = true;
            } else if keyword == ".ends" {
                ensure!(inside, "{}: .ends outside a subcircuit", at());
                inside = false;
            } else if keyword == ".end" && !inside {
                continue;
            } else {
                ensure!(inside, "{}: outside the subcircuit {cell}", at());
                let element = Element::parse(&tokens).with_context(at)?;
                found.as_mut().expect("inside").elements.push(element);
            }
        }
        ensure!(!inside, "the subcircuit {cell} has no .ends");
        let subckt = found.with_context(|| format!("no subcircuit {cell}"))?;
        let mut names = BTreeSet::new();
        for element in &subckt.elements {
            ensure!(names.insert(element.name.to_ascii_lowercase()), "two elements named {}", element.name);
        }
        Ok(subckt)
    }

    pub fn read(path: &std::path::Path, cell: &str) -> Result<Subckt> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the netlist {}", path.display()))?;
        Subckt::parse(&text, cell).with_context(|| format!("netlist {}", path.display()))
    }

    pub fn text(&self) -> String {
        let mut out = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for element in &self.elements {
            out.push_str(&element.line());
            out.push('\n');
        }
        out.push_str(&format!(".ends {}\n", self.name));
        out
    }

    pub fn element(&self, name: &str) -> Option<&Element> {
        self.elements.iter().find(|e| e.name.eq_ignore_ascii_case(name))
    }

    /// Every node that an element or port names
    pub fn nodes(&self) -> BTreeSet<String> {
        let mut nodes: BTreeSet<String> = self.ports.iter().map(|p| p.to_ascii_lowercase()).collect();
        for element in &self.elements {
            nodes.extend(element.nodes.iter().map(|n| n.to_ascii_lowercase()));
        }
        nodes
    }

    /// The netlist with the named two-node elements taken out and their nodes joined. Each
    /// joined group takes the one name among its nodes that `kept` accepts; a group with two
    /// such names is an error, since the elements then bridged two nets of the other netlist.
    pub fn shorted(&self, names: &BTreeSet<String>, kept: impl Fn(&str) -> bool) -> Result<Subckt> {
        let wanted: BTreeSet<String> = names.iter().map(|n| n.to_ascii_lowercase()).collect();
        let mut pairs = Vec::new();
        for element in self.elements.iter().filter(|e| wanted.contains(&e.name.to_ascii_lowercase())) {
            ensure!(element.nodes.len() == 2, "{} is not a two-node element", element.name);
            pairs.push((element.nodes[0].clone(), element.nodes[1].clone()));
        }
        ensure!(pairs.len() == wanted.len(), "{} of the {} elements to short are in {}", pairs.len(), wanted.len(), self.name);
        let nets = Nets::new(&pairs);
        // the name each group keeps
        let mut members: BTreeMap<String, Vec<String>> = BTreeMap::new();
        for node in self.nodes() {
            members.entry(nets.of(&node)).or_default().push(node);
        }
        let mut rename: BTreeMap<String, String> = BTreeMap::new();
        for group in members.values() {
            let keeping: Vec<&String> = group.iter().filter(|n| kept(n)).collect();
            ensure!(keeping.len() <= 1, "the shorted elements join the nets {}", keeping.iter().map(|n| n.as_str()).collect::<Vec<_>>().join(", "));
            let name = keeping.first().map_or_else(|| group[0].clone(), |n| (*n).clone());
            for node in group {
                rename.insert(node.clone(), name.clone());
            }
        }
        let original_case: BTreeMap<String, String> = self
            .ports
            .iter()
            .chain(self.elements.iter().flat_map(|e| e.nodes.iter()))
            .map(|n| (n.to_ascii_lowercase(), n.clone()))
            .collect();
        let renamed = |node: &String| -> String {
            let name = &rename[&node.to_ascii_lowercase()];
            original_case.get(name).cloned().unwrap_or_else(|| name.clone())
        };
        Ok(Subckt {
            name: self.name.clone(),
            ports: self.ports.iter().map(&renamed).collect(),
            elements: self
                .elements
                .iter()
                .filter(|e| !wanted.contains(&e.name.to_ascii_lowercase()))
                .map(|e| Element { name: e.name.clone(), nodes: e.nodes.iter().map(&renamed).collect(), rest: e.rest.clone() })
                .collect(),
        })
    }

    /// Fails naming each element that differs from `other`'s of the same name, or that only
    /// one of the two holds. Names and nodes compare in any case, the rest as written.
    pub fn same_as(&self, other: &Subckt) -> Result<()> {
        let key = |e: &Element| e.name.to_ascii_lowercase();
        let form = |e: &Element| {
            let mut tokens: Vec<String> = e.nodes.iter().map(|n| n.to_ascii_lowercase()).collect();
            tokens.extend(e.rest.iter().cloned());
            tokens.join(" ")
        };
        let mine: BTreeMap<String, String> = self.elements.iter().map(|e| (key(e), form(e))).collect();
        let theirs: BTreeMap<String, String> = other.elements.iter().map(|e| (key(e), form(e))).collect();
        let mut differences = Vec::new();
        let lower = |ports: &[String]| ports.iter().map(|p| p.to_ascii_lowercase()).collect::<Vec<_>>();
        if lower(&self.ports) != lower(&other.ports) {
            differences.push(format!("ports {} against {}", self.ports.join(" "), other.ports.join(" ")));
        }
        for (name, line) in &mine {
            match theirs.get(name) {
                None => differences.push(format!("{name} is extra")),
                Some(their) if their != line => differences.push(format!("{name} is {line:?} against {their:?}")),
                Some(_) => {}
            }
        }
        for name in theirs.keys().filter(|n| !mine.contains_key(*n)) {
            differences.push(format!("{name} is missing"));
        }
        if !differences.is_empty() {
            bail!("not the same netlist node for node: {}", differences.join("; "));
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "* cell\n.subckt cell A B\nX0 a n1 VSS rppd l=1u w=0.5u\n+ b=2\nXQ1 c b\n+ VSS VSS npn13g2 nx=4\nR1 n1 B 2.5\nC1 a VSS 1.5f\n.ends cell\n";

    #[test]
    fn reads_every_kind_of_line() {
        let cell = Subckt::parse(CELL, "cell").unwrap();
        assert_eq!(cell.ports, ["A", "B"]);
        let x0 = cell.element("x0").unwrap();
        assert_eq!((x0.nodes.len(), x0.model(), x0.parameter("B")), (3, Some("rppd"), Some("2")));
        assert_eq!(cell.element("XQ1").unwrap().nodes, ["c", "b", "VSS", "VSS"]);
        assert_eq!(cell.element("R1").unwrap().value().unwrap(), 2.5);
        assert!((cell.element("C1").unwrap().value().unwrap() - 1.5e-15).abs() < 1e-27);
        assert_eq!(Subckt::parse(&cell.text(), "cell").unwrap(), cell);
    }

    #[test]
    fn garbled_netlists_fail() {
        for (case, text) in [
            ("other cell", CELL.replace(".subckt cell", ".subckt other")),
            ("no ends", CELL.replace(".ends cell\n", "")),
            ("unknown element", CELL.replace("R1 n1", "E1 n1")),
            ("line outside", format!("{CELL}R9 a b 1\n")),
            ("two names alike", CELL.replace("C1 a", "r1 a")),
            ("bad value", CELL.replace("2.5", "2.5x")),
            ("short resistor", CELL.replace("R1 n1 B 2.5", "R1 n1 B")),
        ] {
            let parsed = Subckt::parse(&text, "cell");
            let valued = parsed.as_ref().map(|c| c.elements.iter().filter(|e| e.letter() == 'r').map(|e| e.value()).collect::<Result<Vec<_>>>());
            assert!(parsed.is_err() || valued.unwrap().is_err(), "{case}");
        }
    }

    #[test]
    fn shorting_gives_back_the_netlist() {
        let cell = Subckt::parse(CELL, "cell").unwrap();
        let shorted = cell.shorted(&BTreeSet::from(["R1".to_string()]), |n| n != "n1").unwrap();
        assert_eq!(shorted.element("X0").unwrap().nodes, ["a", "B", "VSS"]);
        assert!(shorted.element("R1").is_none());
        // against itself, then against a netlist that lacks the resistor's node
        shorted.same_as(&shorted).unwrap();
        let other = Subckt::parse(&CELL.replace("a n1 VSS", "a B VSS").replace("R1 n1 B 2.5\n", ""), "cell").unwrap();
        shorted.same_as(&other).unwrap();
        assert!(cell.same_as(&other).is_err());
    }

    #[test]
    fn a_short_between_kept_nets_fails() {
        let cell = Subckt::parse(CELL, "cell").unwrap();
        assert!(cell.shorted(&BTreeSet::from(["R1".to_string()]), |_| true).is_err());
        assert!(cell.shorted(&BTreeSet::from(["R9".to_string()]), |_| true).is_err());
        assert!(cell.shorted(&BTreeSet::from(["X0".to_string()]), |_| true).is_err());
    }

    #[test]
    fn a_difference_is_named() {
        let cell = Subckt::parse(CELL, "cell").unwrap();
        let moved = Subckt::parse(&CELL.replace("C1 a VSS", "C1 c VSS"), "cell").unwrap();
        let error = cell.same_as(&moved).unwrap_err().to_string();
        assert!(error.contains("c1 is"), "{error}");
        let fewer = Subckt::parse(&CELL.replace("C1 a VSS 1.5f\n", ""), "cell").unwrap();
        assert!(cell.same_as(&fewer).unwrap_err().to_string().contains("c1 is extra"));
        assert!(fewer.same_as(&cell).unwrap_err().to_string().contains("c1 is missing"));
    }

    #[test]
    fn nets_join_in_either_order() {
        let pair = |a: &str, b: &str| (a.to_string(), b.to_string());
        for pairs in [vec![pair("b3", "Base_Star"), pair("base_star", "base_q3a")], vec![pair("base_q3a", "base_star"), pair("B3", "base_star")]] {
            let nets = Nets::new(&pairs);
            assert_eq!(nets.of("BASE_Q3A"), "b3");
            assert_eq!(nets.members("b3"), ["b3", "base_q3a", "base_star"]);
        }
        let nets = Nets::new(&[pair("a", "b")]);
        assert_eq!((nets.of("c"), nets.members("c")), ("c".to_string(), vec!["c".to_string()]));
    }

    #[test]
    fn numbers_take_their_scales() {
        for (token, value) in [("1e-15", 1e-15), ("2f", 2e-15), ("3.5p", 3.5e-12), ("1k", 1e3), ("2meg", 2e6), ("0.036", 0.036)] {
            assert!((number(token).unwrap() / value - 1.0).abs() < 1e-12, "{token}");
        }
        for garbled in ["", "x", "1ff", "1q", "nan"] {
            assert!(number(garbled).is_err(), "{garbled}");
        }
    }
}
