//! Placement, terminal access and routing of a cell from its device GDS.
//!
//! The device cells come from pcells/devices.py with a marker on each terminal. The cell's
//! floorplan places them, an access stack lifts each terminal to the routing grid, and the
//! grid router joins the nets on Metal2 to Metal4. The result is a flat list of shapes and
//! device references that the GDS and LEF writers share.

pub mod device;
pub mod geom;
pub mod gds;
pub mod resistance;
pub mod route;

use crate::circuit::{Cell, Kind};
use crate::rules::{value, Geometry, Layer, RuleKind};
use anyhow::{bail, Context, Result};
use device::{DeviceCell, Terminal};
use geom::Rect;
use route::{Grid, Node, Obstacle, Router, LAYERS};
use std::collections::BTreeMap;

/// Margin between the outermost shape and the cell outline.
const OUTLINE_MARGIN: i64 = 1_000;
/// Metal2 bar of a Metal1 access stack, long enough for Mn.d.
const BAR_LENGTH: i64 = 740;
/// Gap between the bottom-plate metal and a MIM landing pad.
const MIM_PAD_GAP: i64 = 600;
const MIM_PAD: i64 = 1_000;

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

/// PCell parameters for devices.py, as the PCell takes them.
pub fn pcell_parameters(kind: &Kind) -> serde_json::Value {
    let um = |v: f64| format!("{}u", crate::netlist::micro_number(v));
    match kind {
        Kind::Npn13g2 { nx } => serde_json::json!({ "Nx": nx }),
        Kind::Rppd { width_um, length_um, bends } => {
            serde_json::json!({ "w": um(*width_um), "l": um(*length_um), "b": bends })
        }
        Kind::Cmim { width_um, length_um } => serde_json::json!({ "w": um(*width_um), "l": um(*length_um) }),
        Kind::Ptap1 { width_um, length_um } => serde_json::json!({ "w": um(*width_um), "l": um(*length_um) }),
    }
}

/// The request that devices.py reads: one entry for each distinct device.
pub fn device_request(cell: &Cell) -> serde_json::Value {
    let mut entries: BTreeMap<String, serde_json::Value> = BTreeMap::new();
    for device in &cell.devices {
        entries.entry(variant(&device.kind)).or_insert_with(|| {
            serde_json::json!({
                "cell": variant(&device.kind),
                "pcell": device.kind.pcell(),
                "params": pcell_parameters(&device.kind),
            })
        });
    }
    serde_json::json!({ "kit": crate::design::KIT, "cells": entries.into_values().collect::<Vec<_>>() })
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
    /// Nets drawn three tracks wide where the band is free: supplies and the RF path.
    pub wide_nets: Vec<String>,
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
            if *terminal_name == "S" {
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

    // port pins run from an edge node out to the outline
    let mut pins = Vec::new();
    for port in &cell.ports {
        let net = net_index(&port.name).expect("ports are nets");
        let (side, along) = *floorplan
            .ports
            .get(&port.name)
            .with_context(|| format!("the floorplan gives port {} no side", port.name))?;
        let (node, rect) = port_pin(&router, outline, side, along);
        router.claim(node, net).with_context(|| format!("pin of port {}", port.name))?;
        entries.entry(net).or_default().push(node);
        shapes.push((LAYERS[node.layer], rect, port.name.clone()));
        pins.push(Label { net: port.name.clone(), layer: LAYERS[node.layer], rect });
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
    shapes.sort_by(|a, b| (a.0, a.1, &a.2).cmp(&(b.0, b.1, &b.2)));
    shapes.dedup();
    let drawn = Drawn { name: cell.name.clone(), placements, shapes, pins, outline };
    Ok(drawn.translate(-outline.x0, -outline.y0))
}

fn snap_down(v: i64) -> i64 {
    v.div_euclid(10) * 10
}

fn snap_up(v: i64) -> i64 {
    -snap_down(-v)
}

/// The terminal of a name that its access stack lifts, the widest where the device marks several.
pub fn lifted<'a>(device_cell: &'a DeviceCell, name: &str) -> Result<&'a Terminal> {
    Ok(widest(&device_cell.terminal(name)?))
}

fn widest<'a>(terminals: &[&'a Terminal]) -> &'a Terminal {
    terminals
        .iter()
        .copied()
        .max_by_key(|t| (t.rect.width() * t.rect.height(), std::cmp::Reverse(t.rect)))
        .expect("terminal() returns at least one")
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

struct Access {
    device: String,
    net: String,
    terminal: Terminal,
    /// The device's Metal5, the bottom plate of a MIM.
    plate: Option<Rect>,
}

/// The shapes that lift one terminal to its entry node, and the nodes they take.
struct Stack {
    label: String,
    entry: Node,
    shapes: Vec<(Layer, Rect)>,
    /// Shapes off the grid, fenced off from every net but at the entry.
    fenced: Vec<(Layer, Rect)>,
    /// Further nodes over a Metal2 terminal, each taking a cut if still free once every
    /// stack is in place.
    optional: Vec<Node>,
}

fn lift(router: &Router, access: &Access, taken: &[Node]) -> Result<Stack> {
    let label = format!("{}.{}", access.device, access.terminal.name);
    match access.terminal.layer {
        Layer::Metal1 => lift_metal1(router, &access.terminal, label),
        Layer::Metal2 => lift_metal2(router, &access.terminal, label),
        Layer::Metal5 => lift_bottom_plate(router, &access.terminal, taken, label),
        Layer::TopMetal1 => {
            let plate = access.plate.with_context(|| format!("{label} has a top plate but no bottom plate"))?;
            lift_top_plate(router, &access.terminal, plate, taken, label)
        }
        other => bail!("no access stack for a terminal on {}", other.name()),
    }
}

/// Via1 inside the Metal1 terminal, a Metal2 bar, Via2 and Metal3 over to the nearest node.
fn lift_metal1(router: &Router, terminal: &Terminal, label: String) -> Result<Stack> {
    let g = router.geometry;
    let grid = router.grid;
    let r = terminal.rect;
    let end = value(Layer::Metal1, RuleKind::EndEnclosure);
    let side = value(Layer::Metal1, RuleKind::Enclosure);
    if r.width().min(r.height()) < g.cut + 2 * side || r.width().max(r.height()) < g.cut + 2 * end {
        bail!("Metal1 terminal {label} is too small for Via1");
    }
    let (xc, yc) = r.centre();
    let horizontal = r.width() >= r.height();
    // a track across the terminal keeps the jog straight; otherwise the via sits at the centre
    let columns = grid.columns_within(r.x0 + g.cut / 2 + end, r.x1 - g.cut / 2 - end);
    let rows = grid.rows_within(r.y0 + g.cut / 2 + end, r.y1 - g.cut / 2 - end);
    let across_column = closest(&columns, |c| (grid.point(*c, 0).0 - xc).abs()).map(|c| (grid.point(*c, 0).0, yc));
    let across_row = closest(&rows, |k| (grid.point(0, *k).1 - yc).abs()).map(|k| (xc, grid.point(0, *k).1));
    let (x, y) = if horizontal { across_column.or(across_row) } else { across_row.or(across_column) }.unwrap_or((xc, yc));
    let entry = Node { layer: 1, column: grid.nearest_column(x), row: grid.nearest_row(y) };
    let (ex, ey) = grid.point(entry.column, entry.row);
    // as many cuts along the terminal as fit, for the current of a core collector
    let step = g.cut + value(Layer::Via1, RuleKind::MinSpace);
    let (low, high, along) = if horizontal {
        (r.x0 + g.cut / 2 + end, r.x1 - g.cut / 2 - end, x)
    } else {
        (r.y0 + g.cut / 2 + end, r.y1 - g.cut / 2 - end, y)
    };
    let mut positions = vec![along];
    for k in 1.. {
        let (before, after) = (along - k * step, along + k * step);
        if before < low && after > high {
            break;
        }
        positions.extend([before, after].into_iter().filter(|p| (low..=high).contains(p)));
    }
    positions.sort();
    let (first, last) = (positions[0], positions[positions.len() - 1]);
    let cuts: Vec<Rect> = positions
        .iter()
        .map(|p| if horizontal { Rect::centred(*p, y, g.cut, g.cut) } else { Rect::centred(x, *p, g.cut, g.cut) })
        .collect();
    let reach = (g.cut / 2 + value(Layer::Metal2, RuleKind::EndEnclosure)).max(BAR_LENGTH / 2);
    let (bar, strip) = if horizontal {
        (Rect::new(first.min(x) - reach, y - g.wire / 2, last.max(x) + reach, y + g.wire / 2),
         Rect::new(first - g.pad / 2, y - g.pad / 2, last + g.pad / 2, y + g.pad / 2))
    } else {
        (Rect::new(x - g.wire / 2, first.min(y) - reach, x + g.wire / 2, last.max(y) + reach),
         Rect::new(x - g.pad / 2, first - g.pad / 2, x + g.pad / 2, last + g.pad / 2))
    };
    // one Metal3 block over the cuts and the entry, so that a wire leaving the entry merges with it
    let block = strip.union(&Rect::centred(ex, ey, g.pad, g.pad));
    let mut fenced: Vec<(Layer, Rect)> = cuts.iter().map(|c| (Layer::Via1, *c)).collect();
    fenced.extend(cuts.iter().map(|c| (Layer::Via2, *c)));
    fenced.extend([(Layer::Metal2, bar), (Layer::Metal3, block)]);
    Ok(Stack { label, entry, shapes: Vec::new(), fenced, optional: Vec::new() })
}

/// Via2 on a track node inside a Metal2 terminal.
fn lift_metal2(router: &Router, terminal: &Terminal, label: String) -> Result<Stack> {
    let g = router.geometry;
    let grid = router.grid;
    let inset = g.cut / 2 + value(Layer::Metal2, RuleKind::EndEnclosure);
    let r = terminal.rect;
    let (xc, yc) = r.centre();
    let columns = grid.columns_within(r.x0 + inset, r.x1 - inset);
    let rows = grid.rows_within(r.y0 + inset, r.y1 - inset);
    let column = *closest(&columns, |c| (grid.point(*c, 0).0 - xc).abs())
        .with_context(|| format!("no track crosses Metal2 terminal {label}"))?;
    let row = *closest(&rows, |k| (grid.point(0, *k).1 - yc).abs())
        .with_context(|| format!("no track crosses Metal2 terminal {label}"))?;
    let (x, y) = grid.point(column, row);
    let entry = Node { layer: 1, column, row };
    let shapes = vec![
        (Layer::Via2, Rect::centred(x, y, g.cut, g.cut)),
        (Layer::Metal3, Rect::centred(x, y, g.pad, g.pad)),
    ];
    // the other nodes over the plate take more cuts where they are free
    let optional = columns
        .iter()
        .flat_map(|c| rows.iter().map(move |k| Node { layer: 1, column: *c, row: *k }))
        .filter(|n| *n != entry)
        .collect();
    Ok(Stack { label, entry, shapes, fenced: Vec::new(), optional })
}

/// A Metal5 tab off the left edge of the bottom plate, Via4 down to a Metal4 node.
fn lift_bottom_plate(router: &Router, terminal: &Terminal, taken: &[Node], label: String) -> Result<Stack> {
    let g = router.geometry;
    let grid = router.grid;
    let r = terminal.shape;
    let end = value(Layer::Metal5, RuleKind::EndEnclosure);
    let columns = grid.columns_within(r.x0 - MIM_PAD, r.x0 - g.cut / 2 - end - g.wire);
    let column = *columns.last().with_context(|| format!("no track left of the bottom plate of {label}"))?;
    let row = clear_row(router, column, r.centre().1, taken);
    let (x, y) = grid.point(column, row);
    let tab = Rect::new(x - g.pad / 2, y - g.pad / 2, r.x0 + g.pad, y + g.pad / 2);
    let entry = Node { layer: 2, column, row };
    let shapes = vec![
        (Layer::Metal5, tab),
        (Layer::Via4, Rect::centred(x, y, g.cut, g.cut)),
        (Layer::Metal4, Rect::centred(x, y, g.pad, g.pad)),
    ];
    Ok(Stack { label, entry, shapes, fenced: Vec::new(), optional: Vec::new() })
}

/// A TopMetal1 feed off the right edge of the top plate to a Metal5 landing pad clear of the
/// bottom plate, TopVia1 and Via4 down to a Metal4 node.
fn lift_top_plate(router: &Router, terminal: &Terminal, plate: Rect, taken: &[Node], label: String) -> Result<Stack> {
    let g = router.geometry;
    let grid = router.grid;
    let r = terminal.shape;
    let bottom_plate_edge = plate.x1;
    let columns = grid.columns_within(bottom_plate_edge + MIM_PAD_GAP + MIM_PAD / 2, i64::MAX);
    let column = *columns.first().with_context(|| format!("no track right of the top plate of {label}"))?;
    let row = clear_row(router, column, r.centre().1, taken);
    let (x, y) = grid.point(column, row);
    let top_via = value(Layer::TopVia1, RuleKind::ExactWidth);
    let top_enclosure = value(Layer::TopMetal1, RuleKind::EndEnclosure);
    let feed_width = value(Layer::TopMetal1, RuleKind::MinWidth);
    let feed = Rect::new(r.x1 - feed_width, y - feed_width / 2, x + top_via / 2 + top_enclosure, y + feed_width / 2);
    let entry = Node { layer: 2, column, row };
    let shapes = vec![
        (Layer::TopMetal1, feed),
        (Layer::TopVia1, Rect::centred(x, y, top_via, top_via)),
        (Layer::Metal5, Rect::centred(x, y, MIM_PAD, MIM_PAD)),
        (Layer::Via4, Rect::centred(x, y, g.cut, g.cut)),
        (Layer::Metal4, Rect::centred(x, y, g.pad, g.pad)),
    ];
    Ok(Stack { label, entry, shapes, fenced: Vec::new(), optional: Vec::new() })
}

/// Via2 cuts and Metal3 pads on the taken nodes over a plate, with Metal3 links between
/// neighbours so that every cut reaches the entry.
fn plate_cuts(router: &Router, taken: &[Node]) -> Vec<(Layer, Rect)> {
    let g = router.geometry;
    let mut shapes = Vec::new();
    for node in &taken[1..] {
        let (x, y) = router.grid.point(node.column, node.row);
        shapes.push((Layer::Via2, Rect::centred(x, y, g.cut, g.cut)));
        shapes.push((Layer::Metal3, Rect::centred(x, y, g.pad, g.pad)));
    }
    for (i, a) in taken.iter().enumerate() {
        for b in &taken[i + 1..] {
            if a.column.abs_diff(b.column) + a.row.abs_diff(b.row) == 1 {
                let (xa, ya) = router.grid.point(a.column, a.row);
                let (xb, yb) = router.grid.point(b.column, b.row);
                shapes.push((Layer::Metal3, Rect::new(xa, ya, xb, yb).expand(g.wire / 2)));
            }
        }
    }
    shapes
}

/// The row nearest `y` on a column where a Metal4 landing leaves a terminal entry below it
/// and its neighbours along the column free.
fn clear_row(router: &Router, column: usize, y: i64, taken: &[Node]) -> usize {
    let grid = router.grid;
    let centre = grid.nearest_row(y);
    let crowds = |row: usize| {
        taken.iter().any(|n| n.column.abs_diff(column) <= 1 && n.row.abs_diff(row) <= 1)
    };
    (0..grid.rows)
        .flat_map(|k| [centre.checked_sub(k), centre.checked_add(k)])
        .flatten()
        .filter(|row| *row < grid.rows)
        .find(|row| !crowds(*row))
        .unwrap_or(centre)
}

fn closest<T, F: Fn(&T) -> i64>(items: &[T], distance: F) -> Option<&T> {
    items.iter().min_by_key(|item| distance(item))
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
    (Node { layer: 1, column, row }, rect)
}
