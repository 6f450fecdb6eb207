//! Access stacks: the shapes that lift each device terminal to a node of the routing grid.

use super::device::{DeviceCell, Terminal};
use super::geom::Rect;
use super::route::{Metal, Node, Router};
use crate::rules::{value, Layer, RuleKind};
use anyhow::{bail, Context, Result};

/// Metal2 bar of a Metal1 access stack, long enough for Mn.d.
const BAR_LENGTH: i64 = 740;
/// Gap between the bottom-plate metal and a MIM landing pad.
pub(super) const MIM_PAD_GAP: i64 = 600;
pub(super) const MIM_PAD: i64 = 1_000;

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

pub(super) struct Access {
    pub(super) device: String,
    pub(super) net: String,
    pub(super) terminal: Terminal,
    /// The device's Metal5, the bottom plate of a MIM.
    pub(super) plate: Option<Rect>,
}

/// The shapes that lift one terminal to its entry node, and the nodes they take.
pub(super) struct Stack {
    pub(super) label: String,
    pub(super) entry: Node,
    pub(super) shapes: Vec<(Layer, Rect)>,
    /// Shapes off the grid, fenced off from every net but at the entry.
    pub(super) fenced: Vec<(Layer, Rect)>,
    /// Further nodes over a Metal2 terminal, each taking a cut if still free once every
    /// stack is in place.
    pub(super) optional: Vec<Node>,
}

pub(super) fn lift(router: &Router, access: &Access, taken: &[Node]) -> Result<Stack> {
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
    let entry = Node { layer: Metal::Metal3, column: grid.nearest_column(x), row: grid.nearest_row(y) };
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
    // the bar covers the cuts with their end enclosure, and is at least BAR_LENGTH long
    let reach = g.cut / 2 + value(Layer::Metal2, RuleKind::EndEnclosure);
    let (low, high) = (first.min(along) - reach, last.max(along) + reach);
    let short = (BAR_LENGTH - (high - low)).max(0);
    let (low, high) = (low - short / 2, high + short - short / 2);
    let (bar, strip) = if horizontal {
        (Rect::new(low, y - g.wire / 2, high, y + g.wire / 2),
         Rect::new(first - g.pad / 2, y - g.pad / 2, last + g.pad / 2, y + g.pad / 2))
    } else {
        (Rect::new(x - g.wire / 2, low, x + g.wire / 2, high),
         Rect::new(x - g.pad / 2, first - g.pad / 2, x + g.pad / 2, last + g.pad / 2))
    };
    // The bar stays over its terminal where the terminal is long enough, since two resistor
    // heads side by side are only 0.22 um apart.
    let bar = within(bar, r, horizontal);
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
    let entry = Node { layer: Metal::Metal3, column, row };
    let shapes = vec![
        (Layer::Via2, Rect::centred(x, y, g.cut, g.cut)),
        (Layer::Metal3, Rect::centred(x, y, g.pad, g.pad)),
    ];
    // the other nodes over the plate take more cuts where they are free
    let optional = columns
        .iter()
        .flat_map(|c| rows.iter().map(move |k| Node { layer: Metal::Metal3, column: *c, row: *k }))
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
    let entry = Node { layer: Metal::Metal4, column, row };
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
    let entry = Node { layer: Metal::Metal4, column, row };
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
pub(super) fn plate_cuts(router: &Router, taken: &[Node]) -> Vec<(Layer, Rect)> {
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

/// A bar moved along its length to lie within a terminal that is at least as long.
fn within(bar: Rect, terminal: Rect, horizontal: bool) -> Rect {
    let shift = |low: i64, high: i64, floor: i64, ceiling: i64| {
        if high - low > ceiling - floor {
            0
        } else if low < floor {
            floor - low
        } else if high > ceiling {
            ceiling - high
        } else {
            0
        }
    };
    if horizontal {
        bar.translate(shift(bar.x0, bar.x1, terminal.x0, terminal.x1), 0)
    } else {
        bar.translate(0, shift(bar.y0, bar.y1, terminal.y0, terminal.y1))
    }
}

fn closest<T, F: Fn(&T) -> i64>(items: &[T], distance: F) -> Option<&T> {
    items.iter().min_by_key(|item| distance(item))
}
