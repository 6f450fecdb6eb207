//! The cell's own extraction: sign-off's netlist with the core's units apart and the drawn
//! resistance of each RF feed at each device terminal. A feed to the units becomes a star, a
//! trunk from its common end and a branch to each unit, fitted so that the feed with every unit
//! joined and each unit's own feed give the wires solver's figures. A second file lists every
//! inserted element with its estimated inductance, which the harmonic benches put in series,
//! since sign-off's pex takes no inductor.

use super::schematic::RF_FEEDS;
use super::wires;
use crate::circuit::{Cell, Device, Kind};
use crate::layout::resistance::End;
use crate::solve;
use crate::spice::{Element, Subckt};
use anyhow::{bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

/// The list of inserted elements that `make` writes beside the own extraction
pub const FEEDS_FILE: &str = "build/feeds/hh_tripler.toml";
pub const NETLIST_FILE: &str = "build/feeds/hh_tripler.spice";
/// The device whose units the extraction merges
const CORE: &str = "Q3";
const CELL: &str = "hh_tripler";

/// The part of a star between its common end and the star node
const TRUNK: &str = "trunk";
/// The part of a feed between two single terminals
const SINGLE: &str = "feed";

/// One inserted resistor, with its inductance where the drawing gives one
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Inserted {
    pub name: String,
    pub feed: String,
    /// "trunk", a unit's name, or "feed" for a feed between two single terminals
    pub part: String,
    pub from: String,
    pub to: String,
    pub ohm: f64,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub high_ohm: Option<f64>,
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub ph: Option<f64>,
}

/// A device of sign-off's netlist that the own extraction writes as the drawn units it
/// stands for
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Split {
    pub instance: String,
    pub units: Vec<String>,
}

/// What the own extraction inserted into sign-off's netlist
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Feeds {
    pub extracted: String,
    /// The GDS that the extraction and the feeds come from, and its fingerprint
    pub drawing: String,
    pub fingerprint: String,
    pub split: Vec<Split>,
    pub element: Vec<Inserted>,
}

/// A star's trunk and branches
#[derive(Debug, Clone, PartialEq)]
pub struct Star {
    pub trunk: f64,
    pub branches: Vec<f64>,
}

fn parallel(values: impl IntoIterator<Item = f64>) -> f64 {
    1.0 / values.into_iter().map(|v| 1.0 / v).sum::<f64>()
}

impl Star {
    /// The value with every branch end joined
    pub fn lumped(&self) -> f64 {
        self.trunk + parallel(self.branches.iter().copied())
    }
}

/// Fits a star to a feed's value with every unit joined and each unit's own value. Where the
/// joined value lies under the units' own values in parallel, the units share no trunk and
/// their paths interact, so the branches are scaled down together to keep the joined value.
pub fn star(lumped: f64, own: &[f64]) -> Result<Star> {
    ensure!(own.len() >= 2, "a star needs two branches or more, not {}", own.len());
    ensure!(
        lumped.is_finite() && lumped > 0.0 && own.iter().all(|v| v.is_finite() && *v > 0.0),
        "a star is fitted to positive values, not {lumped} and {own:?}"
    );
    let least = own.iter().copied().fold(f64::INFINITY, f64::min);
    ensure!(lumped < least, "the joined value {lumped} is not under every unit's own, the least being {least}");
    let residual = |trunk: f64| -> Result<f64> { Ok(trunk + parallel(own.iter().map(|v| v - trunk)) - lumped) };
    if residual(0.0)? >= 0.0 {
        let scale = lumped / parallel(own.iter().copied());
        return Ok(Star { trunk: 0.0, branches: own.iter().map(|v| v * scale).collect() });
    }
    let trunk = solve::bisect(residual, 0.0, least * (1.0 - 1e-12), least * 1e-12)?;
    Ok(Star { trunk, branches: own.iter().map(|v| v - trunk).collect() })
}

/// Model name that sign-off's netlist gives a kind of device
fn model(kind: &Kind) -> Option<&'static str> {
    match kind {
        Kind::Npn13g2 { .. } => Some("npn13g2"),
        Kind::Rppd { .. } => Some("rppd"),
        Kind::Cmim { .. } => Some("cap_cmim"),
        Kind::Ptap1 { .. } => None,
    }
}

fn sorted_lower(nets: impl IntoIterator<Item = impl AsRef<str>>) -> Vec<String> {
    let mut nets: Vec<String> = nets.into_iter().map(|n| n.as_ref().to_ascii_lowercase()).collect();
    nets.sort();
    nets
}

/// The instances of the netlist that stand for a device of the schematic: the same model on
/// the same nets
fn instances_of<'a>(subckt: &'a Subckt, device: &Device) -> Result<Vec<&'a Element>> {
    let model = model(&device.kind).with_context(|| format!("{} has no instance in a netlist", device.name))?;
    let nets = sorted_lower(&device.nets);
    Ok(subckt
        .elements
        .iter()
        .filter(|e| e.model().is_some_and(|m| m.eq_ignore_ascii_case(model)) && sorted_lower(&e.nodes) == nets)
        .collect())
}

/// The one instance of the netlist that stands for a device of the schematic
fn instance_of<'a>(subckt: &'a Subckt, device: &Device) -> Result<&'a Element> {
    let model = model(&device.kind).with_context(|| format!("{} has no instance in a netlist", device.name))?;
    let found = instances_of(subckt, device)?;
    match found.as_slice() {
        [one] => Ok(one),
        [] => bail!("no {model} on {} stands for {}", device.nets.join(" "), device.name),
        many => bail!("{} instances of {model} on {} could stand for {}", many.len(), device.nets.join(" "), device.name),
    }
}

/// The node index of an instance on a net, leaving out an HBT's substrate
fn terminal(element: &Element, net: &str) -> Result<usize> {
    let last = if element.model().is_some_and(|m| m.eq_ignore_ascii_case("npn13g2")) { 3 } else { element.nodes.len() };
    let found: Vec<usize> = (0..last).filter(|i| element.nodes[*i].eq_ignore_ascii_case(net)).collect();
    match found.as_slice() {
        [one] => Ok(*one),
        _ => bail!("{} has {} terminals on {net}, not one", element.name, found.len()),
    }
}

/// One end of a feed in the netlist
#[derive(Debug, Clone)]
enum Side {
    Pin(String),
    /// a device's name in the schematic, its instance and the node index
    Terminal(&'static str, String, usize),
    /// the split core's units, each on the same node index
    Units(usize),
}

fn side(subckt: &Subckt, cell: &Cell, net: &str, end: &End) -> Result<Side> {
    match end {
        End::Pin => {
            let port = subckt.ports.iter().find(|p| p.eq_ignore_ascii_case(net)).with_context(|| format!("{net} is no port of {}", subckt.name))?;
            Ok(Side::Pin(port.clone()))
        }
        End::Device(name) => {
            let device = cell.device(name).with_context(|| format!("no device {name} in {}", cell.name))?;
            if *name == CORE {
                let found = instances_of(subckt, device)?;
                let first = found.first().with_context(|| format!("no npn13g2 on {} stands for {name}", device.nets.join(" ")))?;
                return Ok(Side::Units(terminal(first, net)?));
            }
            let element = instance_of(subckt, device)?;
            let index = terminal(element, net)?;
            Ok(Side::Terminal(name, element.name.clone(), index))
        }
    }
}

/// Writes the core's units apart and inserts every RF feed of `report` into sign-off's
/// netlist `magic`. The result is checked before it is returned: with the inserted
/// resistors shorted and the units merged it is `magic` node for node, and each unit's own
/// feed and each feed with its units joined give the report's resistance.
pub fn extract(magic: &Subckt, cell: &Cell, report: &wires::Report, source: &str, drawing: (&str, &str)) -> Result<(Subckt, Feeds)> {
    let core = cell.device(CORE).with_context(|| format!("no device {CORE} in {}", cell.name))?;
    let Kind::Npn13g2 { nx: unit_nx } = core.kind else { bail!("{CORE} is no npn13G2") };
    let units: Vec<String> = core.unit_names();
    let unit_instances: Vec<String> = units.iter().map(|u| format!("X{u}")).collect();

    // Magic may merge the drawn units into one device or keep some apart; they are alike
    // on the same nets, so each extracted device takes the next units in drawn order
    let mut own = magic.clone();
    let mut splits = Vec::new();
    let mut next = 0;
    for extracted in instances_of(magic, core)? {
        let nx: u32 = extracted
            .parameter("nx")
            .with_context(|| format!("{} has no nx", extracted.name))?
            .parse()
            .with_context(|| format!("the nx of {}", extracted.name))?;
        ensure!(nx > 0 && nx % unit_nx == 0, "{} has nx={nx}, not a whole number of units of Nx={unit_nx}", extracted.name);
        let count = (nx / unit_nx) as usize;
        ensure!(
            next + count <= units.len(),
            "sign-off's netlist holds more emitters on {} than the {} drawn units of Nx={unit_nx}",
            core.nets.join(" "),
            core.units
        );
        let names = unit_instances[next..next + count].to_vec();
        next += count;
        let lines: Vec<Element> = names
            .iter()
            .map(|name| Element {
                name: name.clone(),
                nodes: extracted.nodes.clone(),
                rest: extracted
                    .rest
                    .iter()
                    .map(|t| if t.to_ascii_lowercase().starts_with("nx=") { format!("nx={unit_nx}") } else { t.clone() })
                    .collect(),
            })
            .collect();
        let at = own.elements.iter().position(|e| e.name == extracted.name).expect("found above");
        own.elements.splice(at..=at, lines);
        splits.push(Split { instance: extracted.name.clone(), units: names });
    }
    ensure!(
        next == units.len(),
        "sign-off's netlist holds {next} units of Nx={unit_nx} on {}, where the drawing has {}",
        core.nets.join(" "),
        core.units
    );

    let existing = magic.nodes();
    let mut inserted = Vec::new();
    let mut added = Vec::new();
    let new_node = |name: String| -> Result<String> {
        ensure!(!existing.contains(&name), "the new node {name} is already a net of the extraction");
        Ok(name)
    };
    for (feed_name, feed) in &RF_FEEDS {
        let from = side(magic, cell, feed.net, &feed.from)?;
        let to = side(magic, cell, feed.net, &feed.to)?;
        // the pin end keeps the net's name, else the end that is not the units, else the first
        let (kept, moved) = match (&from, &to) {
            (_, Side::Pin(_)) | (Side::Units(_), _) => (to, from),
            _ => (from, to),
        };
        let kept_node = match &kept {
            Side::Pin(port) => port.clone(),
            Side::Terminal(_, instance, index) => magic.element(instance).expect("found").nodes[*index].clone(),
            Side::Units(_) => bail!("feed {feed_name} has the units at both ends"),
        };
        let figure = report.feed(feed_name)?;
        match moved {
            Side::Pin(_) => bail!("feed {feed_name} runs between two pins"),
            Side::Terminal(device, instance, index) => {
                let node = new_node(format!("{feed_name}_{}", device.to_ascii_lowercase()))?;
                own.elements.iter_mut().find(|e| e.name == instance).expect("found").nodes[index] = node.clone();
                inserted.push(Inserted {
                    name: format!("R{feed_name}"),
                    feed: feed_name.to_string(),
                    part: SINGLE.into(),
                    from: kept_node.clone(),
                    to: node,
                    ohm: figure.typical_ohm,
                    high_ohm: figure.high_ohm,
                    ph: figure.ph,
                });
            }
            Side::Units(index) => {
                let own_figures: Vec<&wires::UnitFigure> = units
                    .iter()
                    .map(|u| {
                        report.units_of(feed_name).into_iter().find(|f| f.unit == *u).with_context(|| format!("no {feed_name} feed of {u} in the wires report"))
                    })
                    .collect::<Result<_>>()?;
                let ohms = star(figure.typical_ohm, &own_figures.iter().map(|f| f.ohm).collect::<Vec<_>>())
                    .with_context(|| format!("the {feed_name} feed's resistance"))?;
                let high = match (figure.high_ohm, own_figures.iter().map(|f| f.high_ohm).collect::<Option<Vec<f64>>>()) {
                    (Some(lumped), Some(own)) => Some(star(lumped, &own).with_context(|| format!("the {feed_name} feed at the high values"))?),
                    _ => None,
                };
                let lumped_ph = figure.ph.with_context(|| format!("the {feed_name} feed has no inductance"))?;
                let ph = star(lumped_ph, &own_figures.iter().map(|f| f.ph).collect::<Vec<_>>()).with_context(|| format!("the {feed_name} feed's inductance"))?;
                let hub = new_node(format!("{feed_name}_star"))?;
                inserted.push(Inserted {
                    name: format!("R{feed_name}"),
                    feed: feed_name.to_string(),
                    part: TRUNK.into(),
                    from: kept_node.clone(),
                    to: hub.clone(),
                    ohm: ohms.trunk,
                    high_ohm: high.as_ref().map(|h| h.trunk),
                    ph: (ph.trunk > 0.0).then_some(ph.trunk),
                });
                for (k, (unit, instance)) in units.iter().zip(&unit_instances).enumerate() {
                    let node = new_node(format!("{feed_name}_{}", unit.to_ascii_lowercase()))?;
                    let element = own.elements.iter_mut().find(|e| e.name == *instance).expect("written above");
                    ensure!(element.nodes[index].eq_ignore_ascii_case(feed.net), "{instance} is not on {} at node {index}", feed.net);
                    element.nodes[index] = node.clone();
                    inserted.push(Inserted {
                        name: format!("R{feed_name}_{}", unit.to_ascii_lowercase()),
                        feed: feed_name.to_string(),
                        part: unit.clone(),
                        from: hub.clone(),
                        to: node,
                        ohm: ohms.branches[k],
                        high_ohm: high.as_ref().map(|h| h.branches[k]),
                        ph: Some(ph.branches[k]),
                    });
                }
            }
        }
        added.push(feed_name);
    }
    ensure!(added.len() == RF_FEEDS.len(), "not every feed was inserted");
    for element in &inserted {
        own.elements.push(resistor(element));
    }
    let feeds = Feeds {
        extracted: source.to_string(),
        drawing: drawing.0.to_string(),
        fingerprint: drawing.1.to_string(),
        split: splits,
        element: inserted,
    };
    check(magic, &own, &feeds, report)?;
    Ok((own, feeds))
}

fn resistor(element: &Inserted) -> Element {
    Element {
        name: element.name.clone(),
        nodes: vec![element.from.clone(), element.to.clone()],
        rest: vec![format!("{:.9e}", element.ohm)],
    }
}

/// The own extraction with its units merged again, each set as the instance of sign-off's
/// netlist that it came from
pub fn merged(own: &Subckt, splits: &[Split]) -> Result<Subckt> {
    splits.iter().try_fold(own.clone(), |netlist, split| merged_one(&netlist, split))
}

fn merged_one(own: &Subckt, split: &Split) -> Result<Subckt> {
    let units: Vec<&Element> = split
        .units
        .iter()
        .map(|u| own.element(u).with_context(|| format!("no unit {u} in {}", own.name)))
        .collect::<Result<_>>()?;
    let first = units[0];
    let mut nx = 0;
    for unit in &units {
        ensure!(
            unit.nodes.iter().zip(&first.nodes).all(|(a, b)| a.eq_ignore_ascii_case(b)) && unit.model() == first.model(),
            "the units {} and {} are not on the same nets",
            first.name,
            unit.name
        );
        nx += unit.parameter("nx").context("a unit has no nx")?.parse::<u32>().context("a unit's nx")?;
    }
    let mut out = own.clone();
    let at = out.elements.iter().position(|e| e.name == first.name).expect("found");
    let mut instance = first.clone();
    instance.name = split.instance.clone();
    for token in instance.rest.iter_mut() {
        if token.to_ascii_lowercase().starts_with("nx=") {
            *token = format!("nx={nx}");
        }
    }
    out.elements[at] = instance;
    out.elements.retain(|e| e.name == split.instance || !split.units.iter().any(|u| u.eq_ignore_ascii_case(&e.name)));
    Ok(out)
}

/// Resistance between two groups of nodes of a network of resistors, by nodal analysis with
/// the first group at 1 V and the second at 0 V; a node of neither group is free.
pub fn network_ohm(resistors: &[(String, String, f64)], high: &[String], low: &[String]) -> Result<f64> {
    let mut index: BTreeMap<String, usize> = BTreeMap::new();
    for (a, b, _) in resistors {
        for node in [a, b] {
            let next = index.len();
            index.entry(node.to_ascii_lowercase()).or_insert(next);
        }
    }
    let fixed = |node: &str| -> Option<f64> {
        if high.iter().any(|h| h.eq_ignore_ascii_case(node)) {
            Some(1.0)
        } else if low.iter().any(|l| l.eq_ignore_ascii_case(node)) {
            Some(0.0)
        } else {
            None
        }
    };
    for node in high.iter().chain(low) {
        ensure!(index.contains_key(&node.to_ascii_lowercase()), "no resistor reaches {node}");
    }
    let names: Vec<String> = {
        let mut v = vec![String::new(); index.len()];
        for (name, at) in &index {
            v[*at] = name.clone();
        }
        v
    };
    let free: Vec<usize> = (0..names.len()).filter(|i| fixed(&names[*i]).is_none()).collect();
    let position: BTreeMap<usize, usize> = free.iter().enumerate().map(|(k, i)| (*i, k)).collect();
    let n = free.len();
    let mut matrix = vec![vec![0.0; n + 1]; n];
    for (a, b, ohm) in resistors {
        ensure!(*ohm > 0.0, "a resistor of {ohm} Ohm");
        let g = 1.0 / ohm;
        let (i, j) = (index[&a.to_ascii_lowercase()], index[&b.to_ascii_lowercase()]);
        for (p, q) in [(i, j), (j, i)] {
            if let Some(&row) = position.get(&p) {
                matrix[row][row] += g;
                match position.get(&q) {
                    Some(&column) => matrix[row][column] -= g,
                    None => matrix[row][n] += g * fixed(&names[q]).expect("fixed"),
                }
            }
        }
    }
    // Gaussian elimination with partial pivoting
    for column in 0..n {
        let pivot = (column..n).max_by(|a, b| matrix[*a][column].abs().total_cmp(&matrix[*b][column].abs())).expect("rows");
        ensure!(matrix[pivot][column].abs() > 1e-300, "a node floats in the network");
        matrix.swap(column, pivot);
        for row in column + 1..n {
            let factor = matrix[row][column] / matrix[column][column];
            for k in column..=n {
                matrix[row][k] -= factor * matrix[column][k];
            }
        }
    }
    let mut voltage = vec![0.0; n];
    for row in (0..n).rev() {
        let known: f64 = (row + 1..n).map(|k| matrix[row][k] * voltage[k]).sum();
        voltage[row] = (matrix[row][n] - known) / matrix[row][row];
    }
    let at = |i: usize| fixed(&names[i]).unwrap_or_else(|| voltage[position[&i]]);
    let mut current = 0.0;
    for (a, b, ohm) in resistors {
        let (i, j) = (index[&a.to_ascii_lowercase()], index[&b.to_ascii_lowercase()]);
        match (fixed(&names[i]), fixed(&names[j])) {
            (Some(1.0), None) | (Some(1.0), Some(0.0)) => current += (1.0 - at(j)) / ohm,
            (None, Some(1.0)) | (Some(0.0), Some(1.0)) => current += (1.0 - at(i)) / ohm,
            _ => {}
        }
    }
    ensure!(current > 0.0, "no current flows from {} to {}", high.join(" "), low.join(" "));
    Ok(1.0 / current)
}

/// Relative agreement of a netlist's resistance with the solver's
const AGREEMENT: f64 = 1e-6;

/// The checks of an own extraction against sign-off's netlist and the wires report
pub fn check(magic: &Subckt, own: &Subckt, feeds: &Feeds, report: &wires::Report) -> Result<()> {
    let names: BTreeSet<String> = feeds.element.iter().map(|e| e.name.clone()).collect();
    let existing = magic.nodes();
    own.shorted(&names, |node| existing.contains(node))
        .and_then(|shorted| merged(&shorted, &feeds.split))
        .and_then(|back| back.same_as(magic))
        .context("with its feeds shorted and its units merged, the own extraction is not sign-off's netlist node for node")?;

    // each feed against the solver, from the written lines
    let resistors = |feed: &str| -> Result<Vec<(String, String, f64)>> {
        own.elements
            .iter()
            .filter(|e| feeds.element.iter().any(|i| i.name == e.name && i.feed == feed))
            .map(|e| Ok((e.nodes[0].clone(), e.nodes[1].clone(), e.value()?)))
            .collect()
    };
    let agree = |what: String, got: f64, want: f64| -> Result<()> {
        ensure!((got / want - 1.0).abs() < AGREEMENT, "{what} is {got} Ohm in the netlist against {want} Ohm from the wires solver");
        Ok(())
    };
    for figure in &report.feeds {
        let network = resistors(figure.name)?;
        let (trunk, branches) = feeds.parts(figure.name)?;
        let ends: Vec<String> = if branches.is_empty() { vec![trunk.to.clone()] } else { branches.iter().map(|b| b.to.clone()).collect() };
        agree(format!("the {} feed", figure.name), network_ohm(&network, &[trunk.from.clone()], &ends)?, figure.typical_ohm)?;
        for branch in branches {
            let unit = report
                .units_of(figure.name)
                .into_iter()
                .find(|u| u.unit == branch.part)
                .with_context(|| format!("no {} feed of {} in the wires report", figure.name, branch.part))?;
            // the unit's own device terminal is the one that the branch reaches
            let instance = format!("X{}", branch.part);
            let device = own.element(&instance).with_context(|| format!("no unit {instance}"))?;
            ensure!(
                device.nodes.iter().any(|n| n.eq_ignore_ascii_case(&branch.to)),
                "the {} feed of {} ends on {}, which is no terminal of {instance}",
                figure.name,
                branch.part,
                branch.to
            );
            agree(format!("the {} feed of {}", figure.name, branch.part), network_ohm(&network, &[trunk.from.clone()], &[branch.to.clone()])?, unit.ohm)?;
        }
    }
    Ok(())
}

/// Node between an inserted resistor and its inductor
fn wire_node(element: &Inserted) -> String {
    format!("{}_wire", element.to)
}

/// Puts each inserted element's inductance in series with its resistor, on the side of the
/// device terminal. The netlist must hold every inserted resistor as written, and nothing is
/// left out: a netlist without the feeds fails.
pub fn with_inductance(netlist: &Subckt, feeds: &Feeds) -> Result<Subckt> {
    let mut out = netlist.clone();
    let existing = netlist.nodes();
    let mut inductors = BTreeSet::new();
    for inserted in &feeds.element {
        let element = out
            .elements
            .iter_mut()
            .find(|e| e.name.eq_ignore_ascii_case(&inserted.name))
            .with_context(|| format!("the netlist has no feed resistor {}; it is not the own extraction of the feeds listed", inserted.name))?;
        ensure!(
            element.letter() == 'r'
                && element.nodes.len() == 2
                && element.nodes[0].eq_ignore_ascii_case(&inserted.from)
                && element.nodes[1].eq_ignore_ascii_case(&inserted.to)
                && (element.value()? / inserted.ohm - 1.0).abs() < AGREEMENT,
            "{} is {:?} in the netlist, not {} {} {} as listed",
            inserted.name,
            element.line(),
            inserted.from,
            inserted.to,
            inserted.ohm
        );
        let Some(ph) = inserted.ph else { continue };
        ensure!(ph.is_finite() && ph > 0.0, "{} has an inductance of {ph} pH", inserted.name);
        let middle = wire_node(inserted);
        ensure!(!existing.contains(&middle.to_ascii_lowercase()), "the node {middle} is already in the netlist");
        element.nodes[1] = middle.clone();
        let name = format!("L{}", &inserted.name[1..]);
        inductors.insert(name.clone());
        out.elements.push(Element { name, nodes: vec![middle, inserted.to.clone()], rest: vec![format!("{:.6e}", ph * 1e-12)] });
    }
    for unit in feeds.split.iter().flat_map(|s| &s.units) {
        ensure!(out.element(unit).is_some(), "the netlist has no unit {unit}");
    }
    out.shorted(&inductors, |node| existing.contains(node))
        .and_then(|shorted| shorted.same_as(netlist))
        .context("with its inductors shorted, the bench's netlist is not the one given node for node")?;
    Ok(out)
}

/// Writes an own extraction with the inductances of its list of feeds into `dir`, for the runs
/// there, and returns the file and the list. A list of another drawing than the GDS it names
/// fails, so that a build that drew another cell never simulates the old one.
pub fn write_with_inductance(netlist: &Path, feeds: &Path, dir: &Path) -> Result<(PathBuf, Feeds)> {
    let list = Feeds::read(feeds)?;
    list.check_drawing()?;
    let own = Subckt::read(netlist, CELL)?;
    let simulated = with_inductance(&own, &list).with_context(|| format!("{} with {}", netlist.display(), feeds.display()))?;
    let path = dir.join(format!("{CELL}.spice"));
    crate::output::write(
        &path,
        &format!("* {} with the inductances of {} in series with its feeds\n{}", netlist.display(), feeds.display(), simulated.text()),
    )?;
    Ok((path.canonicalize()?, list))
}

/// A fingerprint of a file's bytes, FNV-1a of 64 bits, to tell a stale extraction from the
/// drawing's own
pub fn fingerprint(bytes: &[u8]) -> String {
    let mut hash: u64 = 0xcbf2_9ce4_8422_2325;
    for byte in bytes {
        hash ^= u64::from(*byte);
        hash = hash.wrapping_mul(0x0100_0000_01b3);
    }
    format!("{hash:016x}")
}

impl Feeds {
    /// Fails unless the list comes from the GDS that it names, as that file is now
    pub fn check_drawing(&self) -> Result<()> {
        let gds = Path::new(&self.drawing);
        let bytes = std::fs::read(gds).with_context(|| format!("cannot read the GDS {} of the own extraction", gds.display()))?;
        ensure!(
            fingerprint(&bytes) == self.fingerprint,
            "the own extraction comes from another drawing than {} ({} against {} when it was written); run make",
            gds.display(),
            fingerprint(&bytes),
            self.fingerprint
        );
        Ok(())
    }

    pub fn read(path: &Path) -> Result<Feeds> {
        let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the feed list {}; run make", path.display()))?;
        toml::from_str(&text).with_context(|| format!("feed list {}", path.display()))
    }

    /// A feed's resistance in ohm and inductance in henry, with its units joined
    pub fn lumped(&self, feed: &str) -> Result<(f64, f64)> {
        let (trunk, branches) = self.parts(feed)?;
        let ph = |e: &Inserted| -> f64 { e.ph.unwrap_or(0.0) };
        if branches.is_empty() {
            return Ok((trunk.ohm, 1e-12 * ph(trunk)));
        }
        let ohm = trunk.ohm + parallel(branches.iter().map(|b| b.ohm));
        let henry = 1e-12 * (ph(trunk) + parallel(branches.iter().map(|b| ph(b))));
        Ok((ohm, henry))
    }

    /// A feed's element from its common end, the trunk of a star or a single feed's only
    /// resistor, and the branches to the units, none for a single feed
    pub fn parts(&self, feed: &str) -> Result<(&Inserted, Vec<&Inserted>)> {
        let elements: Vec<&Inserted> = self.element.iter().filter(|e| e.feed == feed).collect();
        ensure!(!elements.is_empty(), "no feed {feed} in the list");
        let common = |e: &&Inserted| e.part == TRUNK || e.part == SINGLE;
        let trunks: Vec<&Inserted> = elements.iter().copied().filter(common).collect();
        let [trunk] = trunks[..] else { bail!("feed {feed} has {} elements at its common end, not one", trunks.len()) };
        Ok((trunk, elements.into_iter().filter(|e| !common(e)).collect()))
    }

    /// The list as a file, with the line that says where it comes from
    pub fn text(&self, generator: &str) -> Result<String> {
        Ok(format!("# written by {generator}; not committed\n{}", toml::to_string(self)?))
    }
}

/// The own extraction with every feed that has a budget drawn at that budget, scaled by the
/// feed's own ratio of high to typical values, and every other feed at its high values
pub fn at_budget(own: &Subckt, feeds: &Feeds, budgets: &BTreeMap<String, f64>) -> Result<(Subckt, Feeds)> {
    let mut scaled = feeds.clone();
    for element in scaled.element.iter_mut() {
        let high = element.high_ohm.with_context(|| format!("{} was not solved at the high values", element.name))?;
        element.ohm = match budgets.get(&element.feed) {
            Some(budget) => high * budget / feeds.lumped(&element.feed)?.0,
            None => high,
        };
    }
    let mut out = own.clone();
    for element in &scaled.element {
        let line = out.elements.iter_mut().find(|e| e.name == element.name).with_context(|| format!("no {} in the netlist", element.name))?;
        *line = resistor(element);
    }
    Ok((out, scaled))
}
