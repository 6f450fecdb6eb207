//! The RF feeds of hh_tripler: RFIN, the base tree, the collector trunk, RFOUT and the core's
//! ground.
//!
//! Each core unit takes a stack of via arrays at its base and at its collector. The base
//! stacks meet CIN's top plate through a balanced tree, TopMetal1 from the plate to the middle
//! of each half of the row and Metal5 from there to each unit, so that every unit's feed has
//! the same length and squares. The collector stacks join a Metal4 trunk, stitched to Metal3,
//! that rises to Q4's emitter on the axis. The emitters rise through via arrays along the row
//! to a ground sheet on TopMetal1 over the row's upper half.

use crate::circuit::Cell;
use crate::layout::device::DeviceCell;
use crate::layout::feeds::{via_array, Bar, FeedBars, StrapPin, Straps};
use crate::layout::inductance::column_um;
use crate::layout::geom::Rect;
use crate::layout::{lifted, variant, Side};
use crate::rules::{value, Layer, RuleKind, GRID_NM};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;

/// Height of a base stack below the emitter's spacing, and of a collector stack above it.
const BASE_STACK: i64 = 1_905;
const COLLECTOR_STACK: i64 = 1_720;
/// Width of the Metal5 under each TopVia1 array of the base tree.
const TOP_VIA_WIDTH: i64 = 2_600;
/// Height of the TopMetal1 bar of the base tree, and width of its stem from CIN.
const TREE_BAR: i64 = 2_800;
const STEM: i64 = 4_000;
/// Width of the Metal5 strap from RFIN's pin to CIN's bottom plate.
const RFIN_WIDTH: i64 = 8_000;
/// Metal1 drawn past a strip for more Via1 cuts, at Q4's collector and base.
const RFOUT_DEPTH: i64 = 1_400;
const CASCODE_BASE_DEPTH: i64 = 900;
/// Side of a square where the router joins a strap.
const JOIN: i64 = 1_400;
/// TopMetal1 and Metal5 enclosure of a TopVia1 (TV1.d, TV1.c).
const TOP_VIA_METAL5: i64 = 100;

/// The feeds' names, as the wires bench prints them.
pub const RFIN: &str = "rfin";
pub const BASE: &str = "base";
pub const COLLECTOR: &str = "collector";
pub const RFOUT: &str = "rfout";
pub const EMITTER: &str = "emitter";

/// Straps of the RF feeds, the core's ground and the pads of Q1 and the cascode's base, from
/// each unit's origin.
pub fn draw(cell: &Cell, devices: &BTreeMap<String, DeviceCell>, origins: &BTreeMap<String, (i64, i64)>) -> Result<Straps> {
    let terminal = |unit: &str, name: &str| -> Result<Rect> {
        let device = cell
            .devices
            .iter()
            .find(|d| d.unit_names().iter().any(|u| u == unit))
            .with_context(|| format!("the cell has no unit {unit}"))?;
        let key = variant(&device.kind);
        let device_cell = devices.get(&key).with_context(|| format!("the device GDS has no cell {key}"))?;
        let (x, y) = *origins.get(unit).with_context(|| format!("the floorplan does not place {unit}"))?;
        Ok(lifted(device_cell, name)?.rect.translate(x, y))
    };
    // straps face the devices' wide emitter plates
    let space = value(Layer::Metal2, RuleKind::WideSpace);
    let mut straps = Straps::default();
    let mut units: Vec<String> = cell.device("Q3").context("the cell has no core Q3")?.unit_names();
    if !(units.len() == 2 || units.len() == 4) {
        bail!("the base tree is drawn for two or four core units, not {}", units.len());
    }
    let cascode = cell.device("Q4").context("the cell has no cascode Q4")?.unit_names();
    if cascode.len() != 1 {
        bail!("the collector trunk is drawn for one cascode device, not {}", cascode.len());
    }
    let cascode = &cascode[0];
    let mut placed = units.iter().map(|u| Ok((terminal(u, "B")?.centre().0, u.clone()))).collect::<Result<Vec<_>>>()?;
    placed.sort();
    units = placed.into_iter().map(|(_, u)| u).collect();

    // base stacks, Metal1 to Metal5 under each base strip
    let mut base_stacks = Vec::new();
    for unit in &units {
        let (base, emitter) = (terminal(unit, "B")?, terminal(unit, "E")?);
        let stack = Rect::new(base.x0, emitter.y0 - space - BASE_STACK, base.x1, emitter.y0 - space);
        let metal1 = Rect::new(base.x0, stack.y0, base.x1, base.y1);
        straps.add(Layer::Metal1, metal1, "B3");
        straps.cuts(Layer::Via1, metal1, "B3");
        straps.stack(Layer::Metal2, Layer::Metal3, stack, "B3");
        straps.add(Layer::Metal4, stack, "B3");
        straps.add(Layer::Metal5, stack, "B3");
        straps.cuts(Layer::Via3, stack, "B3");
        straps.cuts(Layer::Via4, stack, "B3");
        straps.take(unit, "B");
        base_stacks.push(stack);
    }
    let band = (base_stacks[0].y0, base_stacks[0].y1);

    // base tree, TopMetal1 from the root to each half's node, Metal5 from there to the units
    let half = units.len() / 2;
    let groups = [&base_stacks[..half], &base_stacks[half..]];
    let nodes: Vec<i64> = groups.iter().map(|g| snap((g[0].centre().0 + g[g.len() - 1].centre().0) / 2)).collect();
    let root = snap((nodes[0] + nodes[1]) / 2);
    let band_middle = snap((band.0 + band.1) / 2);
    let reach = TOP_VIA_WIDTH / 2 + value(Layer::TopMetal1, RuleKind::EndEnclosure);
    let tree_bar = Rect::new(nodes[0] - reach, band_middle - TREE_BAR / 2, nodes[1] + reach, band_middle + TREE_BAR / 2);
    straps.add(Layer::TopMetal1, tree_bar, "B3");
    for (group, node) in groups.iter().zip(&nodes) {
        let metal5 = Rect::new(group[0].x0.min(node - TOP_VIA_WIDTH / 2), band.0, group[group.len() - 1].x1.max(node + TOP_VIA_WIDTH / 2), band.1);
        straps.add(Layer::Metal5, metal5, "B3");
        let under = Rect::new(node - TOP_VIA_WIDTH / 2, band.0, node + TOP_VIA_WIDTH / 2, band.1);
        for cut in top_vias(under) {
            straps.add(Layer::TopVia1, cut, "B3");
        }
        // no other net runs under the Metal5 between a half's stacks
        if group.len() > 1 {
            let between = Rect::new(group[0].x1, band.0, group[group.len() - 1].x0, band.1);
            for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
                straps.keep_out.push((layer, between, "B3".to_string()));
            }
        }
    }
    let plate = terminal("CIN", "PLUS")?;
    let stem = Rect::new(root - STEM / 2, plate.y1 - STEM / 2, root + STEM / 2, tree_bar.y0 + TREE_BAR / 4);
    straps.add(Layer::TopMetal1, stem, "B3");
    straps.take("CIN", "PLUS");

    // where R4 joins the tree, off the right stack
    let last = base_stacks[base_stacks.len() - 1];
    straps.joins.push(("B3".to_string(), Layer::Metal2, Rect::new(last.x1 - space, last.y0, last.x1 + JOIN, last.y0 + JOIN)));
    straps.add(Layer::Metal2, Rect::new(last.x1 - space, last.y0, last.x1 + JOIN, last.y0 + JOIN), "B3");

    let stem_bar = Bar { layer: Layer::TopMetal1, length_nm: band_middle - plate.y1, width_nm: STEM, depth_nm: 0 };
    let mut base_bars = vec![(stem_bar, 1.0)];
    let mut base_branches = Vec::new();
    for (index, unit) in units.iter().enumerate() {
        let node = nodes[index / half];
        let upper = Bar { layer: Layer::TopMetal1, length_nm: (node - root).abs(), width_nm: TREE_BAR, depth_nm: 0 };
        let lower = Bar { layer: Layer::Metal5, length_nm: (base_stacks[index].centre().0 - node).abs(), width_nm: band.1 - band.0, depth_nm: 0 };
        if index % half == 0 {
            base_bars.push((upper, 0.5));
        }
        base_bars.push((lower, 1.0 / units.len() as f64));
        let branch = [stem_bar, upper, lower].into_iter().filter(|b| b.length_nm > 0).collect();
        base_branches.push((unit.clone(), branch));
    }
    base_bars.retain(|(b, _)| b.length_nm > 0);
    straps.feeds.push(FeedBars { name: BASE.to_string(), bars: base_bars, branches: base_branches });

    // collector stacks, Metal1 to Metal3 over each collector strip
    let mut collector_stacks = Vec::new();
    for unit in &units {
        let (collector, emitter) = (terminal(unit, "C")?, terminal(unit, "E")?);
        let stack = Rect::new(collector.x0, emitter.y1 + space, collector.x1, emitter.y1 + space + COLLECTOR_STACK);
        let metal1 = Rect::new(collector.x0, collector.y0, collector.x1, stack.y1);
        straps.add(Layer::Metal1, metal1, "C3");
        straps.cuts(Layer::Via1, Rect::new(collector.x0, stack.y0.max(collector.y0), collector.x1, stack.y1), "C3");
        straps.stack(Layer::Metal2, Layer::Metal3, stack, "C3");
        straps.take(unit, "C");
        collector_stacks.push(stack);
    }

    // collector trunk on Metal4, stitched to Metal3 over each half
    let emitter = terminal(cascode, "E")?;
    let first = collector_stacks[0];
    let trunk_top = snap((first.y1 + emitter.y0) / 2);
    let trunk = Rect::new(first.x0, first.y0, collector_stacks[collector_stacks.len() - 1].x1, trunk_top.max(first.y1));
    straps.add(Layer::Metal4, trunk, "C3");
    for group in [&collector_stacks[..half], &collector_stacks[half..]] {
        let span = Rect::new(group[0].x0, group[0].y0, group[group.len() - 1].x1, group[0].y1);
        straps.add(Layer::Metal3, span, "C3");
        straps.cuts(Layer::Via3, span, "C3");
    }
    let riser = Rect::new(emitter.x0, trunk.y1 - TREE_BAR, emitter.x1, emitter.y1);
    straps.add(Layer::Metal4, riser, "C3");
    straps.stack(Layer::Metal2, Layer::Metal3, emitter, "C3");
    straps.cuts(Layer::Via3, emitter, "C3");
    straps.take(cascode, "E");

    let (trunk_middle, axis) = ((trunk.y0 + trunk.y1) / 2, emitter.centre().0);
    let riser_bar = Bar { layer: Layer::Metal4, length_nm: emitter.centre().1 - trunk_middle, width_nm: emitter.width(), depth_nm: 0 };
    let mut collector_bars = vec![(riser_bar, 1.0)];
    let mut collector_branches = Vec::new();
    let count = units.len() as f64;
    for side in [&collector_stacks[..half], &collector_stacks[half..]] {
        let mut outward: Vec<i64> = side.iter().map(|s| s.centre().0).collect();
        outward.sort_by_key(|x| (x - axis).abs());
        let mut from = axis;
        for (index, x) in outward.iter().enumerate() {
            let segment = Bar { layer: Layer::Metal4, length_nm: (x - from).abs(), width_nm: trunk.height(), depth_nm: 0 };
            collector_bars.push((segment, (outward.len() - index) as f64 / count));
            from = *x;
        }
    }
    for (unit, stack) in units.iter().zip(&collector_stacks) {
        let along = Bar { layer: Layer::Metal4, length_nm: (stack.centre().0 - axis).abs(), width_nm: trunk.height(), depth_nm: 0 };
        collector_branches.push((unit.clone(), vec![riser_bar, along]));
    }
    collector_bars.retain(|(b, _)| b.length_nm > 0);
    straps.feeds.push(FeedBars { name: COLLECTOR.to_string(), bars: collector_bars, branches: collector_branches });

    // emitter return: Metal2 to Metal5 along the row's emitter band, Q1's emitter too, with via
    // arrays over the plates and the gaps between them, a VSS sheet on Metal5 and TopMetal1
    // over the row's upper half where the chip's ground lands, and a stub past the row's left
    // end to a VSS pin on the edge, over the tie there
    let mut emitters: Vec<(String, Rect)> = Vec::new();
    for unit in units.iter().chain(std::iter::once(&"Q1".to_string())) {
        emitters.push((unit.clone(), terminal(unit, "E")?));
    }
    emitters.sort_by_key(|(_, e)| e.x0);
    let band = (emitters[0].1.y0, emitters[0].1.y1);
    let last_emitter = emitters[emitters.len() - 1].1;
    let along = Rect::new(emitters[0].1.x0, band.0, last_emitter.x1, band.1);
    let tie = terminal("T1", "T")?;
    let stub = Rect::new(tie.x0 - JOIN / 2, base_stacks[0].y0, base_stacks[0].x0 - space - JOIN / 4, collector_stacks[0].y1);
    let bar = Rect::new(stub.x0, band.0, last_emitter.x1, band.1);
    let top = Rect::new(stub.x0, band.0, last_emitter.x1, trunk.y1);
    let sheet = Rect::new(stub.x0, tree_bar.y1 + value(Layer::TopMetal1, RuleKind::MinSpace), last_emitter.x1, trunk.y1);
    // the stub's TopMetal1 keeps its space from the base tree's bar, which reaches further
    // out beside a row of two units
    let tree_side = tree_bar.x0 - value(Layer::TopMetal1, RuleKind::MinSpace);
    let sheet_stub = Rect::new(stub.x0, stub.y0, stub.x1.min(tree_side), sheet.y1);
    straps.add(Layer::Metal2, along, "VSS");
    straps.cuts(Layer::Via2, along, "VSS");
    for layer in [Layer::Metal3, Layer::Metal4] {
        straps.add(layer, bar, "VSS");
        straps.add(layer, stub, "VSS");
    }
    straps.add(Layer::Metal5, top, "VSS");
    straps.add(Layer::Metal5, stub, "VSS");
    for cut in [Layer::Via3, Layer::Via4] {
        straps.cuts(cut, along, "VSS");
        straps.cuts(cut, stub, "VSS");
    }
    straps.add(Layer::TopMetal1, sheet, "VSS");
    straps.add(Layer::TopMetal1, sheet_stub, "VSS");
    // two arrays on areas that only abut, so that their cuts keep their space
    for area in [sheet, Rect::new(sheet_stub.x0, sheet_stub.y0, sheet_stub.x1, sheet.y0)] {
        for cut in via_array(Layer::TopVia1, area) {
            straps.add(Layer::TopVia1, cut, "VSS");
        }
    }
    for (unit, _) in &emitters {
        straps.take(unit, "E");
    }
    straps.add(Layer::Metal2, tie, "VSS");
    straps.cuts(Layer::Via1, tie, "VSS");
    straps.cuts(Layer::Via2, Rect::new(tie.x0, tie.y0.max(stub.y0), tie.x1, tie.y1.min(stub.y1)), "VSS");
    straps.take("T1", "T");
    let join = Rect::new(last_emitter.x1 - space, band.0, last_emitter.x1 + JOIN, band.1);
    straps.add(Layer::Metal3, join, "VSS");
    straps.joins.push(("VSS".to_string(), Layer::Metal3, join));
    let pin = Rect::new(stub.x0, stub.y0, stub.x0 + JOIN, stub.y1);
    straps.pins.push(StrapPin { net: "VSS".to_string(), layer: Layer::Metal5, rect: pin, side: Side::Left, feed: None });
    straps.labels.push(("VSS".to_string(), Layer::TopMetal1, sheet));

    // each unit's return rises through its column of via arrays to the TopMetal1 sheet
    let rise = column_um(Layer::Metal2, Layer::TopMetal1).context("no height from Metal2 to TopMetal1")?;
    let rise = (rise * 1000.0).round() as i64 + (sheet.y0 - (band.0 + band.1) / 2);
    let column = Bar { layer: Layer::Metal2, length_nm: rise, width_nm: pitch_of(&base_stacks), depth_nm: band.1 - band.0 };
    let share = 1.0 / units.len() as f64;
    let emitter_bars = units.iter().map(|_| (column, share)).collect();
    let emitter_branches = units.iter().map(|u| (u.clone(), vec![column])).collect();
    straps.feeds.push(FeedBars { name: EMITTER.to_string(), bars: emitter_bars, branches: emitter_branches });

    // Q1's base and collector on Metal2 pads of their own, where the router takes B1 and C1 on
    let (q1_base, q1_collector, q1_emitter) = (terminal("Q1", "B")?, terminal("Q1", "C")?, terminal("Q1", "E")?);
    let base_metal1 = Rect::new(q1_base.x0, q1_emitter.y0 - space - BASE_STACK, q1_base.x1, q1_base.y1);
    let base_pad = Rect::new(q1_base.x0, base_metal1.y0, q1_base.x1, q1_emitter.y0 - space);
    let collector_pad = Rect::new(q1_collector.x0, q1_emitter.y1 + space, q1_collector.x1, q1_emitter.y1 + space + COLLECTOR_STACK);
    let collector_metal1 = Rect::new(q1_collector.x0, q1_collector.y0, q1_collector.x1, collector_pad.y1);
    for (net, metal1, pad, terminal_name) in [("B1", base_metal1, base_pad, "B"), ("C1", collector_metal1, collector_pad, "C")] {
        straps.add(Layer::Metal1, metal1, net);
        straps.add(Layer::Metal2, pad, net);
        straps.cuts(Layer::Via1, Rect::new(metal1.x0, metal1.y0.max(pad.y0), metal1.x1, metal1.y1.min(pad.y1)), net);
        straps.joins.push((net.to_string(), Layer::Metal2, pad));
        straps.take("Q1", terminal_name);
    }

    // RFOUT straight up from Q4's collector on Metal2
    let collector = terminal(cascode, "C")?;
    let metal1 = Rect::new(collector.x0, collector.y0, collector.x1, collector.y1 + RFOUT_DEPTH);
    let strap = Rect::new(collector.x0, emitter.y1 + space, collector.x1, metal1.y1 + JOIN);
    straps.add(Layer::Metal1, metal1, "RFOUT");
    straps.add(Layer::Metal2, strap, "RFOUT");
    straps.cuts(Layer::Via1, Rect::new(collector.x0, strap.y0.max(collector.y0), collector.x1, metal1.y1), "RFOUT");
    straps.take(cascode, "C");
    straps.pins.push(StrapPin { net: "RFOUT".to_string(), layer: Layer::Metal2, rect: strap, side: Side::Top, feed: Some(RFOUT.to_string()) });
    let rfout_bar = Bar { layer: Layer::Metal2, length_nm: strap.y1 - collector.centre().1, width_nm: strap.width(), depth_nm: 0 };
    straps.feeds.push(FeedBars { name: RFOUT.to_string(), bars: vec![(rfout_bar, 1.0)], branches: Vec::new() });

    // cascode base on Metal2 under its strip, joined by the router at the right end
    let base = terminal(cascode, "B")?;
    let metal1 = Rect::new(base.x0, base.y1 - CASCODE_BASE_DEPTH, base.x1, base.y1);
    let bar = Rect::new(base.x0, metal1.y0, base.x1, emitter.y0 - space);
    let join = Rect::new(bar.x1 - space, bar.y1 - JOIN, bar.x1 + JOIN, bar.y1);
    straps.add(Layer::Metal1, metal1, "VB4");
    straps.add(Layer::Metal2, bar, "VB4");
    straps.add(Layer::Metal2, join, "VB4");
    straps.cuts(Layer::Via1, metal1, "VB4");
    straps.take(cascode, "B");
    straps.joins.push(("VB4".to_string(), Layer::Metal2, join));

    // RFIN straight down from CIN's bottom plate on Metal5, and no other net under CIN
    let bottom = terminal("CIN", "MINUS")?;
    let axis = snap(bottom.centre().0);
    let strap = Rect::new(axis - RFIN_WIDTH / 2, bottom.y0, axis + RFIN_WIDTH / 2, bottom.y0 + JOIN);
    straps.add(Layer::Metal5, strap, "RFIN");
    straps.take("CIN", "MINUS");
    straps.pins.push(StrapPin { net: "RFIN".to_string(), layer: Layer::Metal5, rect: strap, side: Side::Bottom, feed: Some(RFIN.to_string()) });
    straps.feeds.push(FeedBars { name: RFIN.to_string(), bars: Vec::new(), branches: Vec::new() });
    for layer in [Layer::Metal2, Layer::Metal3, Layer::Metal4] {
        straps.keep_out.push((layer, bottom, "RFIN".to_string()));
    }
    Ok(straps)
}

/// Distance between neighbouring units of a half of the row.
fn pitch_of(stacks: &[Rect]) -> i64 {
    stacks.windows(2).map(|w| w[1].x0 - w[0].x0).min().unwrap_or(stacks[0].width())
}

/// A coordinate on the drawing grid.
fn snap(nm: i64) -> i64 {
    nm.div_euclid(GRID_NM) * GRID_NM
}

/// TopVia1 cuts over a Metal5 area, which needs only its own enclosure; the TopMetal1 over
/// them is drawn wider.
fn top_vias(metal5: Rect) -> Vec<Rect> {
    let widen = value(Layer::TopMetal1, RuleKind::EndEnclosure) - TOP_VIA_METAL5;
    via_array(Layer::TopVia1, metal5.expand(widen))
}
