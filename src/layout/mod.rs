//! Placement, terminal access and routing of a cell from its device GDS.
//!
//! The device cells come from pcells/devices.py with a marker on each terminal. The cell's
//! floorplan places them, an access stack lifts each terminal to the routing grid, and the
//! grid router joins the nets on Metal2 to Metal4. The result is a flat list of shapes and
//! device references that the GDS and LEF writers share.

pub mod access;
pub mod device;
pub mod feeds;
pub mod geom;
pub mod gds;
pub mod inductance;
pub mod resistance;
pub mod route;

use crate::circuit::{Cell, Kind};
use crate::rules::{value, Geometry, Layer, RuleKind};
use anyhow::{bail, Context, Result};
use serde::Serialize;
use access::{lift, plate_cuts, Access, MIM_PAD, MIM_PAD_GAP};
use device::{DeviceCell, Terminal};

pub use access::lifted;
use geom::Rect;
use route::{Grid, Metal, Node, Obstacle, Router};
use std::collections::BTreeMap;

/// Margin between the outermost shape and the cell outline.
const OUTLINE_MARGIN: i64 = 1_000;

/// A device instance placed at an offset of its cell's origin.
#[derive(Debug, Clone)]
pub struct Placement {
    pub device: String,
    pub cell: String,
    pub dx: i64,
    pub dy: i64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Label {
    pub net: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A drawn cell: device references, its own shapes, port pins and outline.
#[derive(Debug, Clone)]
pub struct Drawn {
    pub name: String,
    pub placements: Vec<Placement>,
    /// Shapes drawn in the top cell, each with its net.
    pub shapes: Vec<(Layer, Rect, String)>,
    pub pins: Vec<Label>,
    pub outline: Rect,
    /// Bars of the RF feeds that the floorplan drew.
    pub feeds: Vec<feeds::FeedBars>,
}

impl Drawn {
    /// The same cell moved, as when its outline is put on the origin for the LEF.
    pub fn translate(mut self, dx: i64, dy: i64) -> Drawn {
        for placement in &mut self.placements {
            placement.dx += dx;
            placement.dy += dy;
        }
        for (_, rect, _) in &mut self.shapes {
            *rect = rect.translate(dx, dy);
        }
        for pin in &mut self.pins {
            pin.rect = pin.rect.translate(dx, dy);
        }
        self.outline = self.outline.translate(dx, dy);
        self
    }
}

/// The name of the device cell that draws a device of this kind.
pub fn variant(kind: &Kind) -> String {
    let nm = |um: f64| (um * 1000.0).round() as i64;
    match kind {
        Kind::Npn13g2 { nx } => format!("npn13G2_nx{nx}"),
        Kind::Rppd { width_um, length_um, bends } => {
            format!("rppd_w{}_l{}_b{bends}", nm(*width_um), nm(*length_um))
        }
        Kind::Cmim { width_um, length_um } => format!("cmim_w{}_l{}", nm(*width_um), nm(*length_um)),
        Kind::Ptap1 { width_um, length_um } => format!("ptap1_w{}_l{}", nm(*width_um), nm(*length_um)),
    }
}

/// PCell parameters for devices.py, under the names the PCells take.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct PcellParameters {
    #[serde(rename = "Nx", skip_serializing_if = "Option::is_none")]
    pub emitters: Option<u32>,
    #[serde(rename = "b", skip_serializing_if = "Option::is_none")]
    pub bends: Option<u32>,
    #[serde(rename = "l", skip_serializing_if = "Option::is_none")]
    pub length: Option<String>,
    #[serde(rename = "w", skip_serializing_if = "Option::is_none")]
    pub width: Option<String>,
}

pub fn pcell_parameters(kind: &Kind) -> PcellParameters {
    let um = |v: f64| Some(format!("{}u", crate::netlist::micro_number(v)));
    let none = PcellParameters { emitters: None, bends: None, length: None, width: None };
    match *kind {
        Kind::Npn13g2 { nx } => PcellParameters { emitters: Some(nx), ..none },
        Kind::Rppd { width_um, length_um, bends } => {
            PcellParameters { bends: Some(bends), length: um(length_um), width: um(width_um), ..none }
        }
        Kind::Cmim { width_um, length_um } | Kind::Ptap1 { width_um, length_um } => {
            PcellParameters { length: um(length_um), width: um(width_um), ..none }
        }
    }
}

/// One device cell that devices.py draws.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct RequestedCell {
    pub cell: String,
    pub params: PcellParameters,
    pub pcell: &'static str,
}

/// The request that devices.py reads: one entry for each distinct device.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct DeviceRequest {
    pub cells: Vec<RequestedCell>,
    pub kit: &'static str,
}

pub fn device_request(cell: &Cell) -> DeviceRequest {
    let mut entries: BTreeMap<String, RequestedCell> = BTreeMap::new();
    for device in &cell.devices {
        entries.entry(variant(&device.kind)).or_insert_with(|| RequestedCell {
            cell: variant(&device.kind),
            params: pcell_parameters(&device.kind),
            pcell: device.kind.pcell(),
        });
    }
    DeviceRequest { cells: entries.into_values().collect(), kit: crate::design::KIT }
}

/// Where each port leaves the cell.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

/// A floorplan: each device's lower left corner in nm, and each port's side and position along it.
pub struct Floorplan {
    pub corners: BTreeMap<String, (i64, i64)>,
    pub ports: BTreeMap<String, (Side, i64)>,
    /// Nets routed first, most critical first; the rest follow by name.
    pub net_order: Vec<String>,
    /// Nets drawn three tracks wide where the band is free.
    pub wide_nets: Vec<String>,
    /// RF feeds that the floorplan draws itself, in the same coordinates as the corners.
    pub straps: feeds::Straps,
}

/// A net that the router could not finish.
#[derive(Debug)]
struct Unroutable(String);

impl std::fmt::Display for Unroutable {
    fn fmt(&self, f: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(f, "routing net {}", self.0)
    }
}

impl std::error::Error for Unroutable {}

/// Routing attempts, each with the nets that failed before moved to the front of the order.
const ROUTING_ATTEMPTS: usize = 12;

/// Draws the cell; a net that fails to route goes first in the next attempt, since nets
/// routed early take the free tracks.
pub fn draw(cell: &Cell, devices: &BTreeMap<String, DeviceCell>, floorplan: &Floorplan) -> Result<Drawn> {
    let mut order = floorplan.net_order.clone();
    let mut last_error = None;
    for _ in 0..ROUTING_ATTEMPTS {
        let plan = Floorplan {
            corners: floorplan.corners.clone(),
            ports: floorplan.ports.clone(),
            net_order: order.clone(),
            wide_nets: floorplan.wide_nets.clone(),
            straps: floorplan.straps.clone(),
        };
        match draw_once(cell, devices, &plan) {
            Ok(drawn) => return Ok(drawn),
            Err(error) => {
                let Some(Unroutable(net)) = error.downcast_ref::<Unroutable>() else { return Err(error) };
                order.retain(|n| n != net);
                order.insert(0, net.clone());
                last_error = Some(error);
            }
        }
    }
    Err(last_error.expect("at least one attempt ran")).context(format!("no routing order of {ROUTING_ATTEMPTS} tried finishes"))
}

/// Places, lifts terminals and routes in the floorplan's net order.
fn draw_once(cell: &Cell, devices: &BTreeMap<String, DeviceCell>, floorplan: &Floorplan) -> Result<Drawn> {
    let geometry = Geometry::from_rules()?;
    // one placement for each drawn unit
    let mut placements = Vec::new();
    let mut unit_devices = Vec::new();
    for device in &cell.devices {
        let name = variant(&device.kind);
        let device_cell = devices
            .get(&name)
            .with_context(|| format!("the device GDS has no cell {name} for {}", device.name))?;
        for unit in device.unit_names() {
            let (x, y) = *floorplan
                .corners
                .get(&unit)
                .with_context(|| format!("the floorplan does not place {unit}"))?;
            placements.push(Placement {
                device: unit,
                cell: name.clone(),
                dx: x - device_cell.bbox.x0,
                dy: y - device_cell.bbox.y0,
            });
            unit_devices.push(device);
        }
    }
    check_overlaps(&placements, devices)?;

    // net numbering, fixed by order
    let mut nets: Vec<String> = floorplan.net_order.clone();
    for net in cell.nets() {
        if !nets.contains(&net) {
            nets.push(net);
        }
    }
    let net_index = |name: &str| nets.iter().position(|n| n == name);

    // access stacks first, so the grid is known
    let mut accesses: Vec<Access> = Vec::new();
    for (device, placement) in unit_devices.iter().zip(&placements) {
        let device_cell = &devices[&placement.cell];
        for (terminal_name, net) in device.kind.terminals().iter().zip(&device.nets) {
            if *terminal_name == "S" || floorplan.straps.taken.iter().any(|(u, t)| *u == placement.device && t == terminal_name) {
                continue;
            }
            let terminal = lifted(device_cell, terminal_name)?;
            let moved = Terminal {
                rect: terminal.rect.translate(placement.dx, placement.dy),
                shape: terminal.shape.translate(placement.dx, placement.dy),
                ..(*terminal).clone()
            };
            let plate = device_cell
                .metal
                .iter()
                .filter(|(layer, _)| *layer == Layer::Metal5)
                .map(|(_, r)| r.translate(placement.dx, placement.dy))
                .max_by_key(|r| r.width() * r.height());
            accesses.push(Access { device: placement.device.clone(), net: net.clone(), terminal: moved, plate });
        }
    }

    // outline from every device and the reach of the MIM landing pads
    let mut extent: Option<Rect> = None;
    for placement in &placements {
        let bbox = devices[&placement.cell].bbox.translate(placement.dx, placement.dy);
        extent = Some(extent.map_or(bbox, |e| e.union(&bbox)));
    }
    for (_, rect, _) in &floorplan.straps.shapes {
        extent = extent.map(|e| e.union(rect));
    }
    let extent = extent.context("the cell has no devices")?;
    let reach = MIM_PAD_GAP + MIM_PAD + value(Layer::TopMetal1, RuleKind::MinWidth);
    let outline = extent.expand(reach + OUTLINE_MARGIN);
    let outline = Rect::new(snap_down(outline.x0), snap_down(outline.y0), snap_up(outline.x1), snap_up(outline.y1));
    let grid = Grid::over(outline.expand(-OUTLINE_MARGIN), geometry.pitch);
    let snapped = Rect::new(grid.x0, grid.y0, grid.point(grid.columns - 1, grid.rows - 1).0, grid.point(grid.columns - 1, grid.rows - 1).1);
    let outline = snapped.expand(OUTLINE_MARGIN);

    // device metal is an obstacle to every net; terminals are reached only through their stacks
    let mut obstacles = Vec::new();
    for placement in &placements {
        for (layer, rect) in &devices[&placement.cell].metal {
            obstacles.push(Obstacle { layer: *layer, rect: rect.translate(placement.dx, placement.dy), net: None });
        }
    }

    // straps and their keep-outs are obstacles to every other net
    for (layer, rect, net) in &floorplan.straps.shapes {
        let net = net_index(net).with_context(|| format!("a strap is on {net}, which is no net of the cell"))?;
        obstacles.push(Obstacle { layer: *layer, rect: rect.expand(feeds::clearance(rect)), net: Some(net) });
    }
    for (layer, rect, net) in &floorplan.straps.keep_out {
        let net = net_index(net).with_context(|| format!("a keep-out is for {net}, which is no net of the cell"))?;
        obstacles.push(Obstacle { layer: *layer, rect: *rect, net: Some(net) });
    }

    let mut router = Router::new(grid, geometry, &obstacles);
    let mut shapes: Vec<(Layer, Rect, String)> = Vec::new();
    let mut entries: BTreeMap<usize, Vec<Node>> = BTreeMap::new();
    let mut stacks = Vec::new();
    // MIM feeds land on Metal4 over the device field, so they go last and keep clear of the
    // device terminals' entries
    let mut ordered: Vec<&Access> = accesses.iter().collect();
    ordered.sort_by_key(|a| matches!(a.terminal.layer, Layer::Metal5 | Layer::TopMetal1));
    let mut taken: Vec<Node> = Vec::new();
    for access in ordered {
        let net = net_index(&access.net).expect("every device net is numbered");
        let stack = lift(&router, access, &taken)
            .with_context(|| format!("terminal {} of {} on net {}", access.terminal.name, access.device, access.net))?;
        for (layer, rect) in &stack.shapes {
            router.add_obstacle(&Obstacle { layer: *layer, rect: *rect, net: Some(net) });
        }
        for (layer, rect) in &stack.fenced {
            router.add_fence(*layer, *rect, net, stack.entry);
        }
        taken.push(stack.entry);
        stacks.push((net, stack));
    }
    for (net, stack) in &stacks {
        router
            .claim(stack.entry, *net)
            .with_context(|| format!("access of {} on net {}", stack.label, nets[*net]))?;
        entries.entry(*net).or_default().push(stack.entry);
        shapes.extend(stack.shapes.iter().chain(&stack.fenced).map(|(l, r)| (*l, *r, nets[*net].clone())));
        let mut taken = vec![stack.entry];
        for node in &stack.optional {
            if router.usable(*node, *net) {
                router.claim(*node, *net)?;
                taken.push(*node);
            }
        }
        shapes.extend(plate_cuts(&router, &taken).into_iter().map(|(l, r)| (l, r, nets[*net].clone())));
    }

    // strap joins, where the router takes a strap's net on to its other terminals
    for (net_name, layer, rect) in &floorplan.straps.joins {
        let net = net_index(net_name).with_context(|| format!("a strap joins {net_name}, which is no net of the cell"))?;
        let node = join_node(&router, *layer, *rect, net)
            .with_context(|| format!("no free track node inside the {} join of {net_name}", layer.name()))?;
        router.claim(node, net)?;
        entries.entry(net).or_default().push(node);
    }

    // strap pins grow to the outline; other port pins run from an edge node out to it
    let mut pins = Vec::new();
    let mut feeds = floorplan.straps.feeds.clone();
    for pin in &floorplan.straps.pins {
        let (strap, label) = strap_pin(pin, outline);
        shapes.push((pin.layer, strap, pin.net.clone()));
        pins.push(Label { net: pin.net.clone(), layer: pin.layer, rect: label });
        if let Some(feed) = feeds.iter_mut().find(|f| Some(&f.name) == pin.feed.as_ref()) {
            let (grown, width) = match pin.side {
                Side::Left | Side::Right => (strap.width() - pin.rect.width(), pin.rect.height()),
                Side::Top | Side::Bottom => (strap.height() - pin.rect.height(), pin.rect.width()),
            };
            let bar = feeds::Bar { layer: pin.layer, length_nm: grown, width_nm: width, depth_nm: 0 };
            feed.bars.push((bar, 1.0));
            for (_, branch) in &mut feed.branches {
                branch.push(bar);
            }
        }
    }
    for (net, layer, rect) in &floorplan.straps.labels {
        pins.push(Label { net: net.clone(), layer: *layer, rect: *rect });
    }
    for port in cell.ports.iter().filter(|p| !floorplan.straps.pins.iter().any(|s| s.net == p.name)) {
        let net = net_index(&port.name).expect("ports are nets");
        let (side, along) = *floorplan
            .ports
            .get(&port.name)
            .with_context(|| format!("the floorplan gives port {} no side", port.name))?;
        let (node, rect) = port_pin(&router, outline, side, along);
        router.claim(node, net).with_context(|| format!("pin of port {}", port.name))?;
        entries.entry(net).or_default().push(node);
        shapes.push((node.layer.layer(), rect, port.name.clone()));
        pins.push(Label { net: port.name.clone(), layer: node.layer.layer(), rect });
    }

    for (net, terminals) in &entries {
        let mut terminals = terminals.clone();
        terminals.dedup();
        let routed = router
            .route(*net, &terminals)
            .map_err(|error| anyhow::Error::new(Unroutable(nets[*net].clone())).context(format!("{error:#}")))?;
        shapes.extend(router.shapes(&routed).into_iter().map(|(l, r)| (l, r, nets[*net].clone())));
        if floorplan.wide_nets.contains(&nets[*net]) {
            shapes.extend(router.widen(*net, &routed, 1).into_iter().map(|(l, r)| (l, r, nets[*net].clone())));
        }
    }
    shapes.extend(floorplan.straps.shapes.iter().cloned());
    shapes.sort_by(|a, b| (a.0, a.1, &a.2).cmp(&(b.0, b.1, &b.2)));
    shapes.dedup();
    let drawn = Drawn { name: cell.name.clone(), placements, shapes, pins, outline, feeds };
    Ok(drawn.translate(-outline.x0, -outline.y0))
}

fn snap_down(v: i64) -> i64 {
    v.div_euclid(10) * 10
}

fn snap_up(v: i64) -> i64 {
    -snap_down(-v)
}

fn check_overlaps(placements: &[Placement], devices: &BTreeMap<String, DeviceCell>) -> Result<()> {
    // MIM capacitors live on Metal5 and TopMetal1 and may sit over other devices
    let is_mim = |p: &Placement| p.cell.starts_with("cmim");
    for (i, a) in placements.iter().enumerate() {
        for b in &placements[i + 1..] {
            if is_mim(a) != is_mim(b) {
                continue;
            }
            let ra = devices[&a.cell].bbox.translate(a.dx, a.dy);
            let rb = devices[&b.cell].bbox.translate(b.dx, b.dy);
            if ra.overlaps(&rb) {
                bail!("devices {} and {} overlap in the floorplan", a.device, b.device);
            }
        }
    }
    Ok(())
}

/// A free node of a net whose pad lies inside a strap's join region, nearest its centre.
fn join_node(router: &Router, layer: Layer, rect: Rect, net: usize) -> Option<Node> {
    let metal = route::Metal::of(layer)?;
    let half = router.geometry.pad / 2;
    let inner = rect.expand(-half);
    let (xc, yc) = rect.centre();
    let grid = router.grid;
    let mut best: Option<(i64, Node)> = None;
    for column in grid.columns_within(inner.x0, inner.x1) {
        for row in grid.rows_within(inner.y0, inner.y1) {
            let node = Node { layer: metal, column, row };
            if !router.usable(node, net) {
                continue;
            }
            let (x, y) = grid.point(column, row);
            let distance = (x - xc).abs() + (y - yc).abs();
            if best.map_or(true, |(d, _)| distance < d) {
                best = Some((distance, node));
            }
        }
    }
    best.map(|(_, node)| node)
}

/// Depth of a strap pin's label from the outline into the cell.
const PIN_DEPTH: i64 = 1_000;

/// A strap grown to the outline on its pin's side, and the pin's label rectangle at the edge.
fn strap_pin(pin: &feeds::StrapPin, outline: Rect) -> (Rect, Rect) {
    let r = pin.rect;
    match pin.side {
        Side::Left => (Rect::new(outline.x0, r.y0, r.x1, r.y1), Rect::new(outline.x0, r.y0, outline.x0 + PIN_DEPTH, r.y1)),
        Side::Right => (Rect::new(r.x0, r.y0, outline.x1, r.y1), Rect::new(outline.x1 - PIN_DEPTH, r.y0, outline.x1, r.y1)),
        Side::Bottom => (Rect::new(r.x0, outline.y0, r.x1, r.y1), Rect::new(r.x0, outline.y0, r.x1, outline.y0 + PIN_DEPTH)),
        Side::Top => (Rect::new(r.x0, r.y0, r.x1, outline.y1), Rect::new(r.x0, outline.y1 - PIN_DEPTH, r.x1, outline.y1)),
    }
}

/// The edge node nearest `along` on a side, and the Metal3 pin from it to the outline.
fn port_pin(router: &Router, outline: Rect, side: Side, along: i64) -> (Node, Rect) {
    let grid = router.grid;
    let g = router.geometry;
    let (column, row) = match side {
        Side::Left => (0, grid.nearest_row(along)),
        Side::Right => (grid.columns - 1, grid.nearest_row(along)),
        Side::Bottom => (grid.nearest_column(along), 0),
        Side::Top => (grid.nearest_column(along), grid.rows - 1),
    };
    let (x, y) = grid.point(column, row);
    let half = g.pad / 2;
    let rect = match side {
        Side::Left => Rect::new(outline.x0, y - half, x + half, y + half),
        Side::Right => Rect::new(x - half, y - half, outline.x1, y + half),
        Side::Bottom => Rect::new(x - half, outline.y0, x + half, y + half),
        Side::Top => Rect::new(x - half, y - half, x + half, outline.y1),
    };
    (Node { layer: Metal::Metal3, column, row }, rect)
}
