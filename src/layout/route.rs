//! Grid router on Metal2 to Metal4.
//!
//! Every wire runs on a track grid whose pitch comes from the rule table, so wires and via
//! pads on neighbouring tracks keep their spacing by construction. Nets are routed one at a
//! time as trees: a shortest path from the tree so far to the nearest unconnected terminal,
//! until every terminal is joined. A node is usable by a net when no other net owns it and
//! its pad, grown by the metal spacing, clears every obstacle of another net.

use super::geom::Rect;
use crate::rules::{value, Geometry, Layer, RuleKind};
use anyhow::{bail, Result};
use std::cmp::Reverse;
use std::collections::BinaryHeap;

/// Routing layers, lowest first, with their preferred direction.
pub const LAYERS: [Layer; 3] = [Layer::Metal2, Layer::Metal3, Layer::Metal4];
const HORIZONTAL: [bool; 3] = [true, false, true];

const STEP_COST: u32 = 10;
const AGAINST_COST: u32 = 30;
const VIA_COST: u32 = 40;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Node {
    pub layer: usize,
    pub column: usize,
    pub row: usize,
}

#[derive(Debug, Clone, Copy)]
pub struct Grid {
    pub x0: i64,
    pub y0: i64,
    pub pitch: i64,
    pub columns: usize,
    pub rows: usize,
}

impl Grid {
    /// The grid covering `area`, with its first track on `area`'s lower left corner.
    pub fn over(area: Rect, pitch: i64) -> Grid {
        Grid {
            x0: area.x0,
            y0: area.y0,
            pitch,
            columns: (area.width() / pitch) as usize + 1,
            rows: (area.height() / pitch) as usize + 1,
        }
    }

    pub fn point(&self, column: usize, row: usize) -> (i64, i64) {
        (self.x0 + column as i64 * self.pitch, self.y0 + row as i64 * self.pitch)
    }

    /// Columns whose track lies within [low, high].
    pub fn columns_within(&self, low: i64, high: i64) -> Vec<usize> {
        tracks_within(self.x0, self.pitch, self.columns, low, high)
    }

    pub fn rows_within(&self, low: i64, high: i64) -> Vec<usize> {
        tracks_within(self.y0, self.pitch, self.rows, low, high)
    }

    pub fn nearest_column(&self, x: i64) -> usize {
        nearest(self.x0, self.pitch, self.columns, x)
    }

    pub fn nearest_row(&self, y: i64) -> usize {
        nearest(self.y0, self.pitch, self.rows, y)
    }
}

fn tracks_within(origin: i64, pitch: i64, count: usize, low: i64, high: i64) -> Vec<usize> {
    (0..count)
        .filter(|k| {
            let at = origin + *k as i64 * pitch;
            low <= at && at <= high
        })
        .collect()
}

fn nearest(origin: i64, pitch: i64, count: usize, at: i64) -> usize {
    let k = ((at - origin) as f64 / pitch as f64).round();
    k.clamp(0.0, count as f64 - 1.0) as usize
}

/// A shape that routing must clear, unless it belongs to the net being routed.
#[derive(Debug, Clone, Copy)]
pub struct Obstacle {
    pub layer: Layer,
    pub rect: Rect,
    pub net: Option<usize>,
}

pub struct Router {
    pub grid: Grid,
    pub geometry: Geometry,
    owner: Vec<Option<usize>>,
    blocked: Vec<Vec<usize>>,
}

/// What one routed net drew: its paths, node by node.
#[derive(Debug, Clone, Default)]
pub struct Routed {
    pub paths: Vec<Vec<Node>>,
}

impl Router {
    pub fn new(grid: Grid, geometry: Geometry, obstacles: &[Obstacle]) -> Router {
        let count = LAYERS.len() * grid.rows * grid.columns;
        let mut router = Router { grid, geometry, owner: vec![None; count], blocked: vec![Vec::new(); count] };
        for obstacle in obstacles {
            router.add_obstacle(obstacle);
        }
        router
    }

    fn index(&self, node: Node) -> usize {
        (node.layer * self.grid.rows + node.row) * self.grid.columns + node.column
    }

    pub fn pad(&self, node: Node) -> Rect {
        let (x, y) = self.grid.point(node.column, node.row);
        Rect::centred(x, y, self.geometry.pad, self.geometry.pad)
    }

    /// Marks every node whose pad would come within spacing of the obstacle.
    pub fn add_obstacle(&mut self, obstacle: &Obstacle) {
        let Some(layer) = LAYERS.iter().position(|l| *l == obstacle.layer) else { return };
        let space = value(obstacle.layer, RuleKind::MinSpace);
        let reach = obstacle.rect.expand(space + self.geometry.pad / 2);
        let tag = obstacle.net.unwrap_or(usize::MAX);
        for column in self.grid.columns_within(reach.x0 + 1, reach.x1 - 1) {
            for row in self.grid.rows_within(reach.y0 + 1, reach.y1 - 1) {
                let index = self.index(Node { layer, column, row });
                if !self.blocked[index].contains(&tag) {
                    self.blocked[index].push(tag);
                }
            }
        }
    }

    /// Keeps every net, the owner too, off the nodes near an off-grid shape, but for the
    /// owner's entry node. Same-net shapes off the grid would otherwise leave notches.
    pub fn add_fence(&mut self, layer: Layer, rect: Rect, net: usize, entry: Node) {
        let Some(index_layer) = LAYERS.iter().position(|l| *l == layer) else { return };
        let space = value(layer, RuleKind::MinSpace);
        let reach = rect.expand(space + self.geometry.pad / 2);
        for column in self.grid.columns_within(reach.x0 + 1, reach.x1 - 1) {
            for row in self.grid.rows_within(reach.y0 + 1, reach.y1 - 1) {
                let node = Node { layer: index_layer, column, row };
                let tag = if node == entry { net } else { usize::MAX };
                let index = self.index(node);
                if !self.blocked[index].contains(&tag) {
                    self.blocked[index].push(tag);
                }
            }
        }
    }

    /// True where `net` may use the node.
    pub fn usable(&self, node: Node, net: usize) -> bool {
        let index = self.index(node);
        self.owner[index].map_or(true, |owner| owner == net) && self.blocked[index].iter().all(|tag| *tag == net)
    }

    /// Gives a node to a net, such as a terminal's entry.
    pub fn claim(&mut self, node: Node, net: usize) -> Result<()> {
        if !self.usable(node, net) {
            let (x, y) = self.grid.point(node.column, node.row);
            bail!("node on {} at ({x}, {y}) nm is taken", LAYERS[node.layer].name());
        }
        let index = self.index(node);
        self.owner[index] = Some(net);
        Ok(())
    }

    /// Joins the terminals of one net, each given as its entry node.
    pub fn route(&mut self, net: usize, terminals: &[Node]) -> Result<Routed> {
        let mut routed = Routed::default();
        let Some(first) = terminals.first() else { return Ok(routed) };
        let mut tree = vec![*first];
        let mut open: Vec<Node> = terminals[1..].to_vec();
        while !open.is_empty() {
            let path = self.search(net, &tree, &open)?;
            let reached = *path.last().expect("a found path has nodes");
            open.retain(|n| *n != reached);
            for node in &path {
                let index = self.index(*node);
                self.owner[index] = Some(net);
                if !tree.contains(node) {
                    tree.push(*node);
                }
            }
            routed.paths.push(path);
        }
        Ok(routed)
    }

    fn neighbours(&self, node: Node) -> Vec<(Node, u32)> {
        let mut out = Vec::with_capacity(6);
        let horizontal = HORIZONTAL[node.layer];
        let step = |along: bool| if along { STEP_COST } else { AGAINST_COST };
        if node.column > 0 {
            out.push((Node { column: node.column - 1, ..node }, step(horizontal)));
        }
        if node.column + 1 < self.grid.columns {
            out.push((Node { column: node.column + 1, ..node }, step(horizontal)));
        }
        if node.row > 0 {
            out.push((Node { row: node.row - 1, ..node }, step(!horizontal)));
        }
        if node.row + 1 < self.grid.rows {
            out.push((Node { row: node.row + 1, ..node }, step(!horizontal)));
        }
        if node.layer > 0 {
            out.push((Node { layer: node.layer - 1, ..node }, VIA_COST));
        }
        if node.layer + 1 < LAYERS.len() {
            out.push((Node { layer: node.layer + 1, ..node }, VIA_COST));
        }
        out
    }

    /// Cheapest path from any tree node to any open terminal, by Dijkstra's search.
    fn search(&self, net: usize, tree: &[Node], open: &[Node]) -> Result<Vec<Node>> {
        let count = self.owner.len();
        let mut cost = vec![u32::MAX; count];
        let mut from: Vec<Option<Node>> = vec![None; count];
        let mut heap = BinaryHeap::new();
        for node in tree {
            let index = self.index(*node);
            cost[index] = 0;
            heap.push(Reverse((0u32, *node)));
        }
        while let Some(Reverse((so_far, node))) = heap.pop() {
            if so_far > cost[self.index(node)] {
                continue;
            }
            if open.contains(&node) {
                let mut path = vec![node];
                let mut at = node;
                while let Some(previous) = from[self.index(at)] {
                    path.push(previous);
                    at = previous;
                }
                path.reverse();
                return Ok(path);
            }
            for (next, step) in self.neighbours(node) {
                if !self.usable(next, net) {
                    continue;
                }
                let index = self.index(next);
                let total = so_far + step;
                if total < cost[index] {
                    cost[index] = total;
                    from[index] = Some(node);
                    heap.push(Reverse((total, next)));
                }
            }
        }
        let (x, y) = self.grid.point(open[0].column, open[0].row);
        bail!("no route reaches the terminal at ({x}, {y}) nm on {}", LAYERS[open[0].layer].name())
    }

    /// Wire rectangles, via cuts and pads that a routed net draws.
    pub fn shapes(&self, routed: &Routed) -> Vec<(Layer, Rect)> {
        let half = self.geometry.wire / 2;
        let mut shapes = Vec::new();
        for path in &routed.paths {
            // one rectangle for each straight run on one layer
            let mut start = 0;
            for k in 1..path.len() {
                let (a, b) = (path[k - 1], path[k]);
                if a.layer != b.layer {
                    let (x, y) = self.grid.point(a.column, a.row);
                    shapes.extend(self.via(LAYERS[a.layer.min(b.layer)], x, y));
                    start = k;
                    continue;
                }
                let turns = k + 1 < path.len() && {
                    let c = path[k + 1];
                    c.layer != b.layer || (c.column != a.column && c.row != a.row)
                };
                if turns || k + 1 == path.len() {
                    let (xa, ya) = self.grid.point(path[start].column, path[start].row);
                    let (xb, yb) = self.grid.point(b.column, b.row);
                    shapes.push((LAYERS[b.layer], Rect::new(xa, ya, xb, yb).expand(half)));
                    start = k;
                }
            }
        }
        shapes.sort();
        shapes.dedup();
        shapes
    }

    /// A cut from `metal` to the metal above, with a pad on each.
    pub fn via(&self, metal: Layer, x: i64, y: i64) -> Vec<(Layer, Rect)> {
        let g = self.geometry;
        let cut = metal.via_above().expect("a routing metal has a via above");
        let upper = metal.metal_above().expect("a routing metal has a metal above");
        vec![
            (metal, Rect::centred(x, y, g.pad, g.pad)),
            (cut, Rect::centred(x, y, g.cut, g.cut)),
            (upper, Rect::centred(x, y, g.pad, g.pad)),
        ]
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn router(obstacles: &[Obstacle]) -> Router {
        let geometry = Geometry::from_rules().unwrap();
        let grid = Grid::over(Rect::new(0, 0, 20 * geometry.pitch, 10 * geometry.pitch), geometry.pitch);
        Router::new(grid, geometry, obstacles)
    }

    #[test]
    fn straight_route_on_preferred_layer() {
        let mut r = router(&[]);
        let a = Node { layer: 0, column: 2, row: 5 };
        let b = Node { layer: 0, column: 12, row: 5 };
        let routed = r.route(0, &[a, b]).unwrap();
        assert_eq!(routed.paths.len(), 1);
        assert_eq!(routed.paths[0].len(), 11);
        let shapes = r.shapes(&routed);
        let pitch = r.geometry.pitch;
        assert_eq!(shapes, vec![(Layer::Metal2, Rect::new(2 * pitch - 100, 5 * pitch - 100, 12 * pitch + 100, 5 * pitch + 100))]);
    }

    #[test]
    fn route_climbs_over_an_obstacle() {
        let geometry = Geometry::from_rules().unwrap();
        let p = geometry.pitch;
        let wall = Obstacle { layer: Layer::Metal2, rect: Rect::new(7 * p, 0, 8 * p, 10 * p), net: None };
        let mut r = router(&[wall]);
        let a = Node { layer: 0, column: 2, row: 5 };
        let b = Node { layer: 0, column: 12, row: 5 };
        let routed = r.route(0, &[a, b]).unwrap();
        let layers: Vec<usize> = routed.paths[0].iter().map(|n| n.layer).collect();
        assert!(layers.iter().any(|l| *l > 0));
        for (layer, rect) in r.shapes(&routed) {
            if layer == Layer::Metal2 {
                assert!(!rect.expand(210).overlaps(&wall.rect), "{rect:?}");
            }
        }
    }

    #[test]
    fn other_nets_keep_out() {
        let mut r = router(&[]);
        let a = Node { layer: 0, column: 2, row: 5 };
        let b = Node { layer: 0, column: 12, row: 5 };
        r.route(0, &[a, b]).unwrap();
        assert!(!r.usable(Node { layer: 0, column: 7, row: 5 }, 1));
        assert!(r.usable(Node { layer: 0, column: 7, row: 6 }, 1));
        assert!(r.usable(Node { layer: 0, column: 7, row: 5 }, 0));
    }

    #[test]
    fn boxed_in_terminal_fails() {
        let geometry = Geometry::from_rules().unwrap();
        let p = geometry.pitch;
        let walls: Vec<Obstacle> = LAYERS
            .iter()
            .map(|l| Obstacle { layer: *l, rect: Rect::new(7 * p, 0, 8 * p, 10 * p), net: None })
            .collect();
        let mut r = router(&walls);
        let a = Node { layer: 0, column: 2, row: 5 };
        let b = Node { layer: 0, column: 12, row: 5 };
        assert!(r.route(0, &[a, b]).is_err());
    }

    #[test]
    fn tracks_within_and_nearest() {
        let grid = Grid { x0: 0, y0: 0, pitch: 600, columns: 10, rows: 10 };
        assert_eq!(grid.columns_within(500, 1300), vec![1, 2]);
        assert_eq!(grid.nearest_column(950), 2);
        assert_eq!(grid.nearest_row(-400), 0);
    }
}
