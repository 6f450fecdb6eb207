//! Drawn resistance of a net between two groups of electrodes.
//!
//! Each metal of the net is rasterised on a square grid, neighbouring cells joined by one
//! square of the layer's sheet resistance, and each via cut joins the cells it covers on the
//! metals below and above with its resistance shared over them. With one group held at 1 V
//! and the other at 0 V, conjugate gradients solve for the free cells, and the current out
//! of the first group gives R = 1 / I.

use super::device::DeviceCell;
use super::geom::Rect;
use super::{lifted, Drawn};
use crate::circuit::Cell;
use crate::rules::Layer;
use anyhow::{bail, Context, Result};
use std::collections::{BTreeMap, HashMap};
use std::path::{Path, PathBuf};

/// Raster pitch. Router tracks and wire edges lie on it; pads and cuts are off by a fraction
/// of a cell, and a gap or width finer than the pitch is lost.
pub const PITCH_NM: i64 = 50;
/// Solver iterations allowed; the cell's RF feeds need a few hundred to a few thousand.
pub const MAX_ITERATIONS: usize = 50_000;
/// Residual, relative to the drive, at which the solve stops.
const TOLERANCE: f64 = 1e-10;

/// Where the typical values of the tables below come from.
pub const CORNER: &str = "typical corner of ihp-sg13g2-extract.tech, first style";
/// Where the high values come from.
pub const HIGH_CORNER: &str = "high-resistance corner (hrhc, hrlc) of ihp-sg13g2-extract.tech, first style";

/// One layer's values in Ohm, typical and high, with the key of its line in the kit's Magic
/// extraction rules, libs.tech/magic/ihp-sg13g2-extract.tech. The kit writes milliohm a
/// square for a metal and milliohm a cut for a via; Magic names TopMetal1 metal6 and
/// TopVia1 via5.
struct Entry {
    layer: Layer,
    magic: &'static str,
    typical: f64,
    high: f64,
}

const SHEET_OHM: [Entry; 6] = [
    Entry { layer: Layer::Metal1, magic: "(allm1)/metal1", typical: 0.110, high: 0.135 },
    Entry { layer: Layer::Metal2, magic: "(allm2)/metal2", typical: 0.088, high: 0.103 },
    Entry { layer: Layer::Metal3, magic: "(allm3)/metal3", typical: 0.088, high: 0.103 },
    Entry { layer: Layer::Metal4, magic: "(allm4)/metal4", typical: 0.088, high: 0.103 },
    Entry { layer: Layer::Metal5, magic: "(allm5)/metal5", typical: 0.088, high: 0.103 },
    Entry { layer: Layer::TopMetal1, magic: "(allm6)/metal6", typical: 0.018, high: 0.021 },
];

const CUT_OHM: [Entry; 5] = [
    Entry { layer: Layer::Via1, magic: "via1", typical: 9.0, high: 20.0 },
    Entry { layer: Layer::Via2, magic: "via2", typical: 9.0, high: 20.0 },
    Entry { layer: Layer::Via3, magic: "via3", typical: 9.0, high: 20.0 },
    Entry { layer: Layer::Via4, magic: "via4", typical: 9.0, high: 20.0 },
    Entry { layer: Layer::TopVia1, magic: "via5", typical: 2.2, high: 4.0 },
];

const METALS: [Layer; 6] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1];

/// A set of the kit's resistance values.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Values {
    Typical,
    High,
}

impl Values {
    pub fn sheet_ohm(self, layer: Layer) -> Option<f64> {
        self.find(&SHEET_OHM, layer)
    }

    pub fn cut_ohm(self, layer: Layer) -> Option<f64> {
        self.find(&CUT_OHM, layer)
    }

    /// Where the set comes from.
    pub fn corner(self) -> &'static str {
        match self {
            Values::Typical => CORNER,
            Values::High => HIGH_CORNER,
        }
    }

    /// The header of the set's block in the kit's extraction rules.
    fn variants(self) -> &'static str {
        match self {
            Values::Typical => "(),(lvs)",
            Values::High => "(hrhc),(hrlc)",
        }
    }

    fn of(self, entry: &Entry) -> f64 {
        match self {
            Values::Typical => entry.typical,
            Values::High => entry.high,
        }
    }

    fn find(self, table: &[Entry], layer: Layer) -> Option<f64> {
        table.iter().find(|entry| entry.layer == layer).map(|entry| self.of(entry))
    }
}

pub fn sheet_ohm(layer: Layer) -> Option<f64> {
    Values::Typical.sheet_ohm(layer)
}

pub fn cut_ohm(layer: Layer) -> Option<f64> {
    Values::Typical.cut_ohm(layer)
}

/// The kit's Magic extraction rules, under $PDK_ROOT or /opt/pdk.
pub fn kit_file() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Path::new(&root).join("ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech")
}

/// Compares both value sets with the `variants (),(lvs)` and `variants (hrhc),(hrlc)` blocks
/// of the kit's Magic extraction rules, and fails naming every layer whose value differs or
/// whose line is missing, doubled or unreadable.
pub fn check_against_kit(text: &str) -> Result<()> {
    let mut faults = Vec::new();
    for values in [Values::Typical, Values::High] {
        // the set's block
        let header = values.variants();
        let blocks = variant_blocks(text, header);
        let block = match blocks.as_slice() {
            [block] => block,
            [] => {
                faults.push(format!("the kit has no block `variants {header}`"));
                continue;
            }
            _ => {
                faults.push(format!("the kit has {} blocks `variants {header}`", blocks.len()));
                continue;
            }
        };
        for (keyword, table, quantity) in [("resist", &SHEET_OHM[..], "sheet"), ("contact", &CUT_OHM[..], "cut")] {
            for entry in table {
                // the layer's one line
                let ours = values.of(entry);
                let what = format!("{} {quantity} resistance in `variants {header}`", entry.layer.name());
                let found: Vec<&Vec<&str>> = block
                    .iter()
                    .filter(|tokens| tokens.first() == Some(&keyword) && tokens.get(1) == Some(&entry.magic))
                    .collect();
                let tokens = match found.as_slice() {
                    [tokens] => tokens,
                    [] => {
                        faults.push(format!("{what}: the kit has no line `{keyword} {}`", entry.magic));
                        continue;
                    }
                    _ => {
                        faults.push(format!("{what}: the kit has {} lines `{keyword} {}`", found.len(), entry.magic));
                        continue;
                    }
                };
                // A third field would be a corner adjustment, which changes the value we hold.
                let [_, _, field] = tokens.as_slice() else {
                    faults.push(format!("{what}: the kit's line `{}` is not one key and one value", tokens.join(" ")));
                    continue;
                };
                // its value, milliohm in the kit
                let Ok(milliohm) = field.parse::<f64>() else {
                    faults.push(format!("{what}: the kit's value `{field}` does not parse"));
                    continue;
                };
                let kit = milliohm / 1000.0;
                if !kit.is_finite() || (kit - ours).abs() > 1e-9 {
                    faults.push(format!("{what}: the kit gives {field} mOhm, ours is {} mOhm", milliohm_of(ours)));
                }
            }
        }
    }
    if !faults.is_empty() {
        bail!("our resistance values differ from the kit's Magic rules:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

/// An Ohm value in milliohm, rounded to a thousandth so that 0.021 prints as 21.
fn milliohm_of(ohm: f64) -> f64 {
    (ohm * 1e6).round() / 1e3
}

/// Every block headed `variants <header>`, as the tokens of its lines without comments and
/// blank lines. A block ends at the next `variants`, `style` or `end` line.
fn variant_blocks<'a>(text: &'a str, header: &str) -> Vec<Vec<Vec<&'a str>>> {
    let mut blocks = Vec::new();
    let mut open: Option<Vec<Vec<&str>>> = None;
    for line in text.lines() {
        let tokens: Vec<&str> = line.split_whitespace().collect();
        match tokens.first() {
            None => continue,
            Some(first) if first.starts_with('#') => continue,
            Some(&"variants") | Some(&"style") | Some(&"end") => {
                blocks.extend(open.take());
                if tokens[0] == "variants" && tokens[1..].concat() == header {
                    open = Some(Vec::new());
                }
            }
            Some(_) => {
                if let Some(block) = open.as_mut() {
                    block.push(tokens);
                }
            }
        }
    }
    blocks.extend(open);
    blocks
}

/// A terminal or pin through which current enters or leaves the net's metal.
#[derive(Debug, Clone, PartialEq)]
pub struct Electrode {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// One end of a feed: the net's port pin, or a device's terminals on the net in every unit.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum End {
    Pin,
    Device(&'static str),
}

/// A stretch of a net whose drawn resistance we report.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Feed {
    pub net: &'static str,
    pub from: End,
    pub to: End,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Figure {
    pub ohm: f64,
    /// Raster cells of the net's metal and the electrodes.
    pub cells: usize,
}

/// The electrodes of one end of a feed in the drawn cell, with a label such as
/// "pin:RFIN", "CIN.MINUS" or "Q3A-D.B". A device terminal is the marked rect of the
/// terminal that its access stack lifts.
pub fn electrodes(
    cell: &Cell,
    drawn: &Drawn,
    devices: &BTreeMap<String, DeviceCell>,
    net: &str,
    end: End,
) -> Result<(String, Vec<Electrode>)> {
    let End::Device(name) = end else {
        let label = format!("pin:{net}");
        let pins: Vec<Electrode> = drawn
            .pins
            .iter()
            .filter(|pin| pin.net == net)
            .map(|pin| Electrode { name: label.clone(), layer: pin.layer, rect: pin.rect })
            .collect();
        if pins.is_empty() {
            bail!("{} has no pin on net {net}", drawn.name);
        }
        return Ok((label, pins));
    };
    let device = cell.device(name).with_context(|| format!("{} has no device {name}", cell.name))?;
    let terminals: Vec<&str> = device
        .kind
        .terminals()
        .iter()
        .zip(&device.nets)
        .filter(|(terminal, on)| **terminal != "S" && *on == net)
        .map(|(terminal, _)| *terminal)
        .collect();
    if terminals.is_empty() {
        bail!("device {name} has no terminal on net {net}");
    }
    let units = device.unit_names();
    let mut found = Vec::new();
    for unit in &units {
        let placement = drawn
            .placements
            .iter()
            .find(|p| &p.device == unit)
            .with_context(|| format!("{} places no {unit}", drawn.name))?;
        let device_cell = devices
            .get(&placement.cell)
            .with_context(|| format!("the device GDS has no cell {} for {unit}", placement.cell))?;
        for terminal in &terminals {
            let lifted = lifted(device_cell, terminal)?;
            found.push(Electrode {
                name: format!("{unit}.{terminal}"),
                layer: lifted.layer,
                rect: lifted.rect.translate(placement.dx, placement.dy),
            });
        }
    }
    let first = &units[0];
    let last = &units[units.len() - 1];
    let placed = if units.len() == 1 { first.clone() } else { format!("{first}-{}", &last[name.len()..]) };
    Ok((format!("{placed}.{}", terminals.join("+")), found))
}

/// Resistance of the net's drawn metal between two groups of electrodes, each group joined
/// as one, on the kit's typical values.
pub fn between(shapes: &[(Layer, Rect, String)], net: &str, from: &[Electrode], to: &[Electrode]) -> Result<Figure> {
    between_at(shapes, net, from, to, Values::Typical)
}

/// The same on a chosen set of the kit's values.
pub fn between_at(
    shapes: &[(Layer, Rect, String)],
    net: &str,
    from: &[Electrode],
    to: &[Electrode],
    values: Values,
) -> Result<Figure> {
    solve(shapes, net, [from, to], MAX_ITERATIONS, values).map(|(figure, _)| figure)
}

/// Which group an electrode cell belongs to, and which of the group's electrodes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Held {
    group: usize,
    member: usize,
}

/// Group 0 is held at 1 V, group 1 at 0 V.
const VOLTS: [f64; 2] = [1.0, 0.0];

#[derive(Default)]
struct Raster {
    index: HashMap<(usize, i64, i64), usize>,
    held: Vec<Option<Held>>,
    /// Pairs of cells and the conductance between them, in Siemens.
    links: Vec<(usize, usize, f64)>,
}

impl Raster {
    fn cell(&mut self, metal: usize, column: i64, row: i64) -> usize {
        let next = self.held.len();
        let index = *self.index.entry((metal, column, row)).or_insert(next);
        if index == next {
            self.held.push(None);
        }
        index
    }

    fn link(&mut self, a: usize, b: usize, conductance: f64) {
        if let (Some(x), Some(y)) = (self.held[a], self.held[b]) {
            if x.group == y.group {
                return;
            }
        }
        self.links.push((a, b, conductance));
    }
}

/// The figure and the iterations that the solve took.
fn solve(
    shapes: &[(Layer, Rect, String)],
    net: &str,
    groups: [&[Electrode]; 2],
    limit: usize,
    values: Values,
) -> Result<(Figure, usize)> {
    let own: Vec<(Layer, Rect)> = shapes.iter().filter(|(_, _, n)| n == net).map(|(l, r, _)| (*l, *r)).collect();
    if own.is_empty() {
        bail!("net {net} has no drawn shapes");
    }
    for (group, electrodes) in groups.iter().enumerate() {
        if electrodes.is_empty() {
            bail!("on net {net}, electrode group {} is empty", group + 1);
        }
    }
    let mut raster = Raster::default();

    // metal of the net
    for (layer, rect) in &own {
        if let Some(metal) = METALS.iter().position(|m| m == layer) {
            for (column, row) in cells(rect) {
                raster.cell(metal, column, row);
            }
        }
    }

    // electrode cells, only where they meet the net's metal or cuts, since a plate is large
    let mut members: Vec<(usize, &Electrode, Vec<usize>)> = Vec::new();
    for (group, electrodes) in groups.iter().enumerate() {
        for (member, electrode) in electrodes.iter().enumerate() {
            let metal = METALS
                .iter()
                .position(|m| *m == electrode.layer)
                .with_context(|| format!("electrode {} is on {}, not a metal", electrode.name, electrode.layer.name()))?;
            let mut taken = Vec::new();
            for (layer, rect) in &own {
                if !(*layer == electrode.layer || lands_on(*layer, electrode.layer)) {
                    continue;
                }
                let Some(clip) = overlap(&electrode.rect, &rect.expand(PITCH_NM)) else { continue };
                for (column, row) in cells(&clip) {
                    let index = raster.cell(metal, column, row);
                    match raster.held[index] {
                        Some(other) if other.group != group => {
                            let other = &groups[other.group][other.member];
                            bail!("on net {net}, electrodes {} and {} overlap", electrode.name, other.name);
                        }
                        Some(_) => {}
                        None => raster.held[index] = Some(Held { group, member }),
                    }
                    taken.push(index);
                }
            }
            members.push((group, electrode, taken));
        }
    }

    // one square between neighbours; half a square from an electrode's edge to a free cell
    let mut keys: Vec<((usize, i64, i64), usize)> = raster.index.iter().map(|(k, v)| (*k, *v)).collect();
    // in a fixed order, so that the sums and the printed figures repeat
    keys.sort();
    for ((metal, column, row), a) in keys {
        let conductance = 1.0 / values.sheet_ohm(METALS[metal]).expect("every metal has a sheet resistance");
        for neighbour in [(metal, column + 1, row), (metal, column, row + 1)] {
            if let Some(&b) = raster.index.get(&neighbour) {
                let edge = raster.held[a].is_some() != raster.held[b].is_some();
                raster.link(a, b, if edge { 2.0 * conductance } else { conductance });
            }
        }
    }

    // cuts, each shared over the cells it covers on both metals
    let mut cuts: Vec<(Layer, Rect)> = own.iter().filter(|(l, _)| values.cut_ohm(*l).is_some()).copied().collect();
    cuts.sort();
    cuts.dedup();
    for (layer, rect) in cuts {
        let below = METALS.iter().position(|m| m.via_above() == Some(layer)).expect("every cut has a metal below");
        let pairs: Vec<(usize, usize)> = cells(&rect)
            .filter_map(|(column, row)| {
                let low = raster.index.get(&(below, column, row))?;
                let high = raster.index.get(&(below + 1, column, row))?;
                Some((*low, *high))
            })
            .collect();
        let conductance = 1.0 / (values.cut_ohm(layer).expect("filtered to cuts") * pairs.len() as f64);
        for (low, high) in pairs {
            raster.link(low, high, conductance);
        }
    }

    // every electrode must reach the other group through metal
    let count = raster.held.len();
    let mut parent: Vec<usize> = (0..count).collect();
    for (a, b, _) in &raster.links {
        join(&mut parent, *a, *b);
    }
    for (_, _, taken) in &members {
        for pair in taken.windows(2) {
            join(&mut parent, pair[0], pair[1]);
        }
    }
    let mut reaches = vec![[false; 2]; count];
    for cell in 0..count {
        if let Some(held) = raster.held[cell] {
            let root = find(&mut parent, cell);
            reaches[root][held.group] = true;
        }
    }
    for (group, electrode, taken) in &members {
        let other = 1 - group;
        let joined = taken.first().is_some_and(|cell| reaches[find(&mut parent, *cell)][other]);
        if !joined {
            let names: Vec<&str> = groups[other].iter().map(|e| e.name.as_str()).collect();
            bail!("on net {net}, {} is not joined by metal to {}", electrode.name, names.join(", "));
        }
    }

    // free cells that an electrode reaches; islands off every electrode carry no current
    let mut unknown = vec![usize::MAX; count];
    let mut free = 0;
    for (cell, slot) in unknown.iter_mut().enumerate() {
        if raster.held[cell].is_none() && reaches[find(&mut parent, cell)].iter().any(|r| *r) {
            *slot = free;
            free += 1;
        }
    }

    // Laplacian of the free cells, the held cells moved to the right-hand side
    let mut diagonal = vec![0.0; free];
    let mut right = vec![0.0; free];
    let mut neighbours: Vec<Vec<(usize, f64)>> = vec![Vec::new(); free];
    let volts = |cell: usize| raster.held[cell].map(|h| VOLTS[h.group]);
    for &(a, b, g) in &raster.links {
        for (this, that) in [(a, b), (b, a)] {
            if unknown[this] == usize::MAX {
                continue;
            }
            diagonal[unknown[this]] += g;
            match volts(that) {
                Some(v) => right[unknown[this]] += g * v,
                None => neighbours[unknown[this]].push((unknown[that], g)),
            }
        }
    }
    let (potential, iterations) = conjugate_gradients(&diagonal, &neighbours, &right, limit)
        .with_context(|| format!("on net {net}"))?;

    // current out of the 1 V group
    let mut current = 0.0;
    for &(a, b, g) in &raster.links {
        let at = |cell: usize| volts(cell).unwrap_or_else(|| potential[unknown[cell]]);
        for (this, that) in [(a, b), (b, a)] {
            if raster.held[this].is_some_and(|h| h.group == 0) {
                current += g * (at(this) - at(that));
            }
        }
    }
    let ohm = 1.0 / current;
    if !(current > 0.0 && ohm.is_finite()) {
        bail!("on net {net}, the solve carries no current between the electrodes");
    }
    Ok((Figure { ohm, cells: count }, iterations))
}

/// Jacobi-preconditioned conjugate gradients on the free cells' Laplacian.
fn conjugate_gradients(
    diagonal: &[f64],
    neighbours: &[Vec<(usize, f64)>],
    right: &[f64],
    limit: usize,
) -> Result<(Vec<f64>, usize)> {
    let n = diagonal.len();
    let multiply = |x: &[f64], out: &mut [f64]| {
        for i in 0..n {
            out[i] = diagonal[i] * x[i] - neighbours[i].iter().map(|(j, g)| g * x[*j]).sum::<f64>();
        }
    };
    let dot = |a: &[f64], b: &[f64]| a.iter().zip(b).map(|(x, y)| x * y).sum::<f64>();
    let mut x = vec![0.0; n];
    let mut residual = right.to_vec();
    let mut z: Vec<f64> = residual.iter().zip(diagonal).map(|(r, d)| r / d).collect();
    let mut direction = z.clone();
    let mut product = vec![0.0; n];
    let mut rz = dot(&residual, &z);
    let stop = TOLERANCE * dot(right, right).sqrt();
    for iteration in 0..=limit {
        if dot(&residual, &residual).sqrt() <= stop {
            return Ok((x, iteration));
        }
        if iteration == limit {
            break;
        }
        multiply(&direction, &mut product);
        let step = rz / dot(&direction, &product);
        for i in 0..n {
            x[i] += step * direction[i];
            residual[i] -= step * product[i];
            z[i] = residual[i] / diagonal[i];
        }
        let next = dot(&residual, &z);
        let beta = next / rz;
        rz = next;
        for i in 0..n {
            direction[i] = z[i] + beta * direction[i];
        }
    }
    bail!("the solve of {n} cells does not converge within {limit} iterations")
}

/// True where `cut` lands on or under `metal`.
fn lands_on(cut: Layer, metal: Layer) -> bool {
    metal.via_above() == Some(cut) || METALS.iter().any(|m| m.via_above() == Some(cut) && m.metal_above() == Some(metal))
}

/// The raster cells whose centres lie inside a rectangle, lower and left edges included.
fn cells(rect: &Rect) -> impl Iterator<Item = (i64, i64)> {
    let span = |low: i64, high: i64| {
        let first = ceiling(2 * low - PITCH_NM, 2 * PITCH_NM);
        let end = ceiling(2 * high - PITCH_NM, 2 * PITCH_NM);
        first..end
    };
    let rows = span(rect.y0, rect.y1);
    span(rect.x0, rect.x1).flat_map(move |column| rows.clone().map(move |row| (column, row)))
}

fn ceiling(a: i64, b: i64) -> i64 {
    -((-a).div_euclid(b))
}

fn overlap(a: &Rect, b: &Rect) -> Option<Rect> {
    let (x0, y0, x1, y1) = (a.x0.max(b.x0), a.y0.max(b.y0), a.x1.min(b.x1), a.y1.min(b.y1));
    (x0 < x1 && y0 < y1).then_some(Rect { x0, y0, x1, y1 })
}

fn find(parent: &mut [usize], mut cell: usize) -> usize {
    while parent[cell] != cell {
        parent[cell] = parent[parent[cell]];
        cell = parent[cell];
    }
    cell
}

fn join(parent: &mut [usize], a: usize, b: usize) {
    let (ra, rb) = (find(parent, a), find(parent, b));
    if ra != rb {
        parent[ra] = rb;
    }
}

/// A value to three significant figures.
pub fn significant(value: f64) -> String {
    if value == 0.0 || !value.is_finite() {
        return format!("{value}");
    }
    let magnitude = |v: f64| v.abs().log10().floor() as i32;
    let scale = 10f64.powi(2 - magnitude(value));
    let rounded = (value * scale).round() / scale;
    let decimals = (2 - magnitude(rounded)).max(0) as usize;
    format!("{rounded:.decimals$}")
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::slice::from_ref;

    fn shape(layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> (Layer, Rect, String) {
        (layer, Rect::new(x0, y0, x1, y1), "N".to_string())
    }

    fn electrode(name: &str, layer: Layer, x0: i64, y0: i64, x1: i64, y1: i64) -> Electrode {
        Electrode { name: name.to_string(), layer, rect: Rect::new(x0, y0, x1, y1) }
    }

    fn ohm(shapes: &[(Layer, Rect, String)], from: &Electrode, to: &Electrode) -> f64 {
        between(shapes, "N", from_ref(from), from_ref(to)).unwrap().ohm
    }

    fn message(result: Result<Figure>) -> String {
        format!("{:#}", result.unwrap_err())
    }

    fn close(value: f64, expected: f64, fraction: f64) -> bool {
        (value / expected - 1.0).abs() < fraction
    }

    /// A bar 20 um by 1 um with electrodes on its last 0.5 um at each end: 19 squares between.
    fn bar(layer: Layer) -> (Vec<(Layer, Rect, String)>, Electrode, Electrode) {
        (
            vec![shape(layer, 0, 0, 20_000, 1_000)],
            electrode("A", layer, 0, 0, 500, 1_000),
            electrode("B", layer, 19_500, 0, 20_000, 1_000),
        )
    }

    #[test]
    fn straight_bar_is_its_squares() {
        for (values, layer, sheet) in [
            (Values::Typical, Layer::Metal2, 0.088),
            (Values::Typical, Layer::TopMetal1, 0.018),
            (Values::High, Layer::Metal2, 0.103),
            (Values::High, Layer::TopMetal1, 0.021),
        ] {
            let (shapes, a, b) = bar(layer);
            let r = between_at(&shapes, "N", from_ref(&a), from_ref(&b), values).unwrap().ohm;
            assert!(close(r, sheet * 19.0, 0.01), "{values:?} {}: {r}", layer.name());
        }
    }

    #[test]
    fn high_cut_scales_a_bar_with_one_cut() {
        // a Metal2 and a Metal3 bar overlapping over 1 um with one Via2 cut there, about one
        // square of metal on each side, so that the cut's 9 and 20 Ohm dominate
        let shapes = vec![
            shape(Layer::Metal2, 0, 0, 1_500, 1_000),
            shape(Layer::Metal3, 500, 0, 2_000, 1_000),
            (Layer::Via2, Rect::centred(1_000, 500, 190, 190), "N".to_string()),
        ];
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 1_000);
        let b = electrode("B", Layer::Metal3, 1_500, 0, 2_000, 1_000);
        let figure = |values| between_at(&shapes, "N", from_ref(&a), from_ref(&b), values).unwrap().ohm;
        let (typical, high) = (figure(Values::Typical), figure(Values::High));
        assert!(close(typical, 9.0, 0.05), "{typical}");
        assert!(close(high / typical, 20.0 / 9.0, 0.02), "{high} against {typical}");
        assert_eq!(ohm(&shapes, &a, &b), typical);
    }

    #[test]
    fn bars_side_by_side_halve() {
        let (shapes, a, b) = bar(Layer::Metal2);
        let single = ohm(&shapes, &a, &b);
        let shapes = vec![shape(Layer::Metal2, 0, 0, 20_000, 1_000), shape(Layer::Metal2, 0, 2_000, 20_000, 3_000)];
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 3_000);
        let b = electrode("B", Layer::Metal2, 19_500, 0, 20_000, 3_000);
        let double = ohm(&shapes, &a, &b);
        assert!(close(double, single / 2.0, 1e-6), "{double} against {single}");
    }

    #[test]
    fn corner_counts_about_half_a_square() {
        // 9 squares along each arm's centre line, the corner square counted about 0.56
        let shapes = vec![shape(Layer::Metal2, 0, 0, 10_000, 1_000), shape(Layer::Metal2, 9_000, 0, 10_000, 10_000)];
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 1_000);
        let b = electrode("B", Layer::Metal2, 9_000, 9_500, 10_000, 10_000);
        let r = ohm(&shapes, &a, &b);
        assert!(close(r, 0.088 * (18.0 - 1.0 + 0.56), 0.03), "{r}");
        assert!(r < 0.088 * 18.0);
    }

    /// A Metal2 bar and a Metal3 bar overlapping over 1 um, with cuts of Via2 there.
    fn stacked(cuts: &[(i64, i64)]) -> f64 {
        let mut shapes = vec![shape(Layer::Metal2, 0, 0, 5_000, 1_000), shape(Layer::Metal3, 4_000, 0, 9_000, 1_000)];
        shapes.extend(cuts.iter().map(|(x, y)| (Layer::Via2, Rect::centred(*x, *y, 190, 190), "N".to_string())));
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 1_000);
        let b = electrode("B", Layer::Metal3, 8_500, 0, 9_000, 1_000);
        ohm(&shapes, &a, &b)
    }

    #[test]
    fn cuts_add_their_resistance() {
        // the same 8 squares of metal as one Metal2 bar
        let shapes = vec![shape(Layer::Metal2, 0, 0, 9_000, 1_000)];
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 1_000);
        let b = electrode("B", Layer::Metal2, 8_500, 0, 9_000, 1_000);
        let metal = ohm(&shapes, &a, &b);
        // spreading into the bars around the cuts adds a few tens of milliohm
        let one = stacked(&[(4_500, 500)]) - metal;
        let four = stacked(&[(4_300, 300), (4_700, 300), (4_300, 700), (4_700, 700)]) - metal;
        assert!((one - 9.0).abs() < 0.15, "{one}");
        assert!((four - 2.25).abs() < 0.1, "{four}");
    }

    #[test]
    fn cut_between_electrodes_is_exact() {
        let shapes = vec![
            shape(Layer::Metal4, 0, 0, 1_000, 1_000),
            shape(Layer::Metal5, 0, 0, 1_000, 1_000),
            shape(Layer::Via4, 405, 405, 595, 595),
        ];
        let a = electrode("A", Layer::Metal4, 0, 0, 1_000, 1_000);
        let b = electrode("B", Layer::Metal5, 0, 0, 1_000, 1_000);
        assert!(close(ohm(&shapes, &a, &b), 9.0, 1e-9));
    }

    #[test]
    fn order_of_the_ends_does_not_matter() {
        let shapes = vec![shape(Layer::Metal2, 0, 0, 10_000, 600), shape(Layer::Metal2, 9_000, 0, 10_000, 10_000)];
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 600);
        let b = electrode("B", Layer::Metal2, 9_000, 9_500, 10_000, 10_000);
        let forward = ohm(&shapes, &a, &b);
        let back = ohm(&shapes, &b, &a);
        assert!(close(forward, back, 1e-6), "{forward} against {back}");
    }

    #[test]
    fn electrodes_on_apart_nets_fail() {
        let shapes = vec![
            (Layer::Metal2, Rect::new(0, 0, 10_000, 1_000), "N".to_string()),
            (Layer::Metal2, Rect::new(0, 2_000, 10_000, 3_000), "M".to_string()),
        ];
        let a = electrode("A", Layer::Metal2, 0, 0, 500, 1_000);
        let b = electrode("B", Layer::Metal2, 9_500, 2_000, 10_000, 3_000);
        for net in ["N", "M"] {
            assert!(message(between(&shapes, net, from_ref(&a), from_ref(&b))).contains("not joined"), "{net}");
        }
    }

    #[test]
    fn missing_net_fails() {
        let (shapes, a, b) = bar(Layer::Metal2);
        assert!(message(between(&shapes, "RFIN", from_ref(&a), from_ref(&b))).contains("no drawn shapes"));
    }

    #[test]
    fn every_electrode_of_a_group_must_be_joined() {
        let (shapes, a, b) = bar(Layer::Metal2);
        let stray = electrode("C", Layer::Metal2, 0, 2_000, 500, 3_000);
        let result = between(&shapes, "N", from_ref(&a), &[b.clone(), stray]);
        assert!(message(result).contains("C is not joined"));
        let abutting = electrode("C", Layer::Metal2, 0, 1_000, 500, 1_500);
        assert!(between(&shapes, "N", from_ref(&a), &[b.clone(), abutting]).is_ok());
        // one raster pitch off the metal
        let apart = electrode("C", Layer::Metal2, 0, 1_050, 500, 1_500);
        assert!(between(&shapes, "N", from_ref(&a), &[b, apart]).is_err());
    }

    #[test]
    fn overlapping_ends_and_empty_or_garbled_electrodes_fail() {
        let (shapes, a, b) = bar(Layer::Metal2);
        let over = electrode("C", Layer::Metal2, 400, 0, 600, 1_000);
        assert!(message(between(&shapes, "N", from_ref(&a), from_ref(&over))).contains("overlap"));
        assert!(between(&shapes, "N", from_ref(&a), &[]).is_err());
        assert!(between(&shapes, "N", &[], from_ref(&b)).is_err());
        let cut = electrode("C", Layer::Via2, 19_500, 0, 20_000, 1_000);
        assert!(message(between(&shapes, "N", from_ref(&a), from_ref(&cut))).contains("not a metal"));
    }

    #[test]
    fn solve_fails_one_iteration_short() {
        let (shapes, a, b) = bar(Layer::Metal2);
        let ends = [from_ref(&a), from_ref(&b)];
        let (_, needed) = solve(&shapes, "N", ends, MAX_ITERATIONS, Values::Typical).unwrap();
        assert!(needed > 1);
        assert!(solve(&shapes, "N", ends, needed, Values::Typical).is_ok());
        let error = solve(&shapes, "N", ends, needed - 1, Values::Typical).expect_err("one iteration short fails");
        assert!(format!("{error:#}").contains("does not converge"), "{error:#}");
    }

    #[test]
    fn every_metal_and_cut_has_a_value() {
        for values in [Values::Typical, Values::High] {
            for metal in METALS {
                assert!(values.sheet_ohm(metal).is_some(), "{values:?} {}", metal.name());
                if let Some(cut) = metal.via_above() {
                    assert!(values.cut_ohm(cut).is_some(), "{values:?} {}", cut.name());
                }
            }
            assert!(values.sheet_ohm(Layer::Boundary).is_none());
            assert!(values.cut_ohm(Layer::Metal1).is_none());
        }
        assert_eq!(sheet_ohm(Layer::Metal1), Values::Typical.sheet_ohm(Layer::Metal1));
        assert_eq!(cut_ohm(Layer::TopVia1), Values::Typical.cut_ohm(Layer::TopVia1));
        assert_eq!(Values::Typical.corner(), CORNER);
        assert_eq!(Values::High.corner(), HIGH_CORNER);
    }

    fn kit_text() -> String {
        let path = kit_file();
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    }

    /// The kit's text with the value on the line `keyword key` of one variants block changed.
    fn edited(text: &str, header: &str, keyword: &str, key: &str, change: impl Fn(&str) -> String) -> String {
        let mut inside = false;
        let mut lines = Vec::new();
        for line in text.lines() {
            let tokens: Vec<&str> = line.split_whitespace().collect();
            if tokens.first() == Some(&"variants") {
                inside = tokens[1..].concat() == header;
            }
            if inside && tokens.len() == 3 && tokens[0] == keyword && tokens[1] == key {
                lines.push(format!(" {keyword} {key} {}", change(tokens[2])));
            } else {
                lines.push(line.to_string());
            }
        }
        let changed = lines.join("\n");
        assert_ne!(changed.trim_end(), text.trim_end(), "no line `{keyword} {key}` under `variants {header}`");
        changed
    }

    fn doubled(value: &str) -> String {
        (2.0 * value.parse::<f64>().unwrap()).to_string()
    }

    #[test]
    fn values_match_the_kit() {
        if let Err(error) = check_against_kit(&kit_text()) {
            panic!("{error:#}");
        }
    }

    #[test]
    fn doubled_kit_sheet_value_fails() {
        let text = edited(&kit_text(), "(),(lvs)", "resist", "(allm5)/metal5", doubled);
        let error = format!("{:#}", check_against_kit(&text).unwrap_err());
        assert!(error.contains("Metal5 sheet") && error.contains("176") && error.contains("88"), "{error}");
        assert!(!error.contains("Metal4"), "{error}");
    }

    #[test]
    fn changed_kit_high_cut_value_fails() {
        let text = edited(&kit_text(), "(hrhc),(hrlc)", "contact", "via1", |_| "21000".to_string());
        let error = format!("{:#}", check_against_kit(&text).unwrap_err());
        assert!(error.contains("Via1 cut") && error.contains("(hrhc),(hrlc)") && error.contains("21000"), "{error}");
        assert!(error.contains("ours is 20000"), "{error}");
    }

    #[test]
    fn kit_without_the_high_block_fails() {
        let text = kit_text();
        let without = text.replace("variants (hrhc),(hrlc)", "variants (hrhc)");
        assert_ne!(without, text);
        let error = format!("{:#}", check_against_kit(&without).unwrap_err());
        assert!(error.contains("no block `variants (hrhc),(hrlc)`"), "{error}");
        assert!(check_against_kit("").is_err());
    }

    #[test]
    fn garbled_or_missing_kit_lines_fail() {
        let text = kit_text();
        let garbled = edited(&text, "(),(lvs)", "resist", "(allm2)/metal2", |_| "8.8.0".to_string());
        let error = format!("{:#}", check_against_kit(&garbled).unwrap_err());
        assert!(error.contains("Metal2 sheet") && error.contains("does not parse"), "{error}");
        let adjusted = edited(&text, "(hrhc),(hrlc)", "contact", "via5", |value| format!("{value} 0.1"));
        let error = format!("{:#}", check_against_kit(&adjusted).unwrap_err());
        assert!(error.contains("TopVia1 cut") && error.contains("one key and one value"), "{error}");
        let missing = text.replace("contact via3", "contact via3x");
        let error = format!("{:#}", check_against_kit(&missing).unwrap_err());
        assert!(error.contains("Via3 cut") && error.contains("no line"), "{error}");
    }

    #[test]
    fn three_significant_figures() {
        assert_eq!(significant(18.4649), "18.5");
        assert_eq!(significant(59.46), "59.5");
        assert_eq!(significant(2.2504), "2.25");
        assert_eq!(significant(0.13449), "0.134");
        assert_eq!(significant(123.6), "124");
        assert_eq!(significant(9.996), "10.0");
    }
}
