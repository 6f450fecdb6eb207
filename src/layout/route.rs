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

/// A routing metal, lowest first.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Metal {
    Metal2,
    Metal3,
    Metal4,
}

impl Metal {
    pub const ALL: [Metal; 3] = [Metal::Metal2, Metal::Metal3, Metal::Metal4];

    pub fn layer(self) -> Layer {
        match self {
            Metal::Metal2 => Layer::Metal2,
            Metal::Metal3 => Layer::Metal3,
            Metal::Metal4 => Layer::Metal4,
        }
    }

    /// The routing metal drawn on a layer, if any.
    pub fn of(layer: Layer) -> Option<Metal> {
        Metal::ALL.into_iter().find(|metal| metal.layer() == layer)
    }

    /// Preferred direction.
    fn horizontal(self) -> bool {
        self != Metal::Metal3
    }

    fn index(self) -> usize {
        self as usize
    }

    pub fn below(self) -> Option<Metal> {
        self.index().checked_sub(1).map(|index| Metal::ALL[index])
    }

    pub fn above(self) -> Option<Metal> {
        Metal::ALL.get(self.index() + 1).copied()
    }
}

const STEP_COST: u32 = 10;
const AGAINST_COST: u32 = 30;
const VIA_COST: u32 = 40;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Node {
    pub layer: Metal,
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
    /// Widened bands so far: net, layer and node ranges (first and last column and row).
    bands: Vec<(usize, Metal, [usize; 4])>,
}

/// What one routed net drew: its paths, node by node.
#[derive(Debug, Clone, Default)]
pub struct Routed {
    pub paths: Vec<Vec<Node>>,
}

impl Router {
    pub fn new(grid: Grid, geometry: Geometry, obstacles: &[Obstacle]) -> Router {
        let count = Metal::ALL.len() * grid.rows * grid.columns;
        let mut router =
            Router { grid, geometry, owner: vec![None; count], blocked: vec![Vec::new(); count], bands: Vec::new() };
        for obstacle in obstacles {
            router.add_obstacle(obstacle);
        }
        router
    }

    fn index(&self, node: Node) -> usize {
        (node.layer.index() * self.grid.rows + node.row) * self.grid.columns + node.column
    }

    pub fn pad(&self, node: Node) -> Rect {
        let (x, y) = self.grid.point(node.column, node.row);
        Rect::centred(x, y, self.geometry.pad, self.geometry.pad)
    }

    /// Marks every node whose pad would come within spacing of the obstacle.
    pub fn add_obstacle(&mut self, obstacle: &Obstacle) {
        let Some(layer) = Metal::of(obstacle.layer) else { return };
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
        let Some(metal) = Metal::of(layer) else { return };
        let space = value(layer, RuleKind::MinSpace);
        let reach = rect.expand(space + self.geometry.pad / 2);
        for column in self.grid.columns_within(reach.x0 + 1, reach.x1 - 1) {
            for row in self.grid.rows_within(reach.y0 + 1, reach.y1 - 1) {
                let node = Node { layer: metal, column, row };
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
            bail!("node on {} at ({x}, {y}) nm is taken", node.layer.layer().name());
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
        let horizontal = node.layer.horizontal();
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
        if let Some(below) = node.layer.below() {
            out.push((Node { layer: below, ..node }, VIA_COST));
        }
        if let Some(above) = node.layer.above() {
            out.push((Node { layer: above, ..node }, VIA_COST));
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
        bail!("no route reaches the terminal at ({x}, {y}) nm on {}", open[0].layer.layer().name())
    }

    /// Wire rectangles, via cuts and pads that a routed net draws.
    pub fn shapes(&self, routed: &Routed) -> Vec<(Layer, Rect)> {
        let half = self.geometry.wire / 2;
        let mut shapes = Vec::new();
        for path in &routed.paths {
            for pair in path.windows(2) {
                if pair[0].layer != pair[1].layer {
                    let (x, y) = self.grid.point(pair[0].column, pair[0].row);
                    shapes.extend(self.via(pair[0].layer.min(pair[1].layer).layer(), x, y));
                }
            }
            for (a, b) in runs(path) {
                let (xa, ya) = self.grid.point(a.column, a.row);
                let (xb, yb) = self.grid.point(b.column, b.row);
                shapes.push((a.layer.layer(), Rect::new(xa, ya, xb, yb).expand(half)));
            }
        }
        shapes.sort();
        shapes.dedup();
        shapes
    }

    /// Widens each straight run of a routed net to `tracks` tracks either side where that
    /// band is free, claims the band, and adds cuts wherever two of the net's bands on
    /// neighbouring layers overlap. Runs near fenced terminals stay one track wide.
    pub fn widen(&mut self, net: usize, routed: &Routed, tracks: usize) -> Vec<(Layer, Rect)> {
        let g = self.geometry;
        let mut shapes = Vec::new();
        let mut bands: Vec<(Metal, [usize; 4])> = Vec::new();
        for path in &routed.paths {
            for (a, b) in runs(path) {
                let (c0, c1) = (a.column.min(b.column), a.column.max(b.column));
                let (r0, r1) = (a.row.min(b.row), a.row.max(b.row));
                let band = if r0 == r1 {
                    [c0, c1, r0.saturating_sub(tracks), (r1 + tracks).min(self.grid.rows - 1)]
                } else {
                    [c0.saturating_sub(tracks), (c1 + tracks).min(self.grid.columns - 1), r0, r1]
                };
                let nodes: Vec<Node> = (band[0]..=band[1])
                    .flat_map(|column| (band[2]..=band[3]).map(move |row| Node { layer: a.layer, column, row }))
                    .collect();
                if !nodes.iter().all(|n| self.usable(*n, net)) || self.crowds_a_band(net, a.layer, band) {
                    continue;
                }
                for node in &nodes {
                    let index = self.index(*node);
                    self.owner[index] = Some(net);
                }
                let (x0, y0) = self.grid.point(band[0], band[2]);
                let (x1, y1) = self.grid.point(band[1], band[3]);
                shapes.push((a.layer.layer(), Rect::new(x0, y0, x1, y1).expand(g.pad / 2)));
                bands.push((a.layer, band));
                self.bands.push((net, a.layer, band));
            }
        }
        for (i, (layer, low)) in bands.iter().enumerate() {
            for (other, high) in &bands[i + 1..] {
                if layer.index().abs_diff(other.index()) != 1 {
                    continue;
                }
                let lower = (*layer).min(*other).layer();
                let cut = lower.via_above().expect("a routing metal has a via above");
                for column in low[0].max(high[0])..=low[1].min(high[1]) {
                    for row in low[2].max(high[2])..=low[3].min(high[3]) {
                        let (x, y) = self.grid.point(column, row);
                        shapes.push((cut, Rect::centred(x, y, g.cut, g.cut)));
                    }
                }
            }
        }
        shapes.sort();
        shapes.dedup();
        shapes
    }

    /// True where a band would run one track from another of the net's bands without
    /// joining it, a gap under the wide-metal spacing of Mn.e.
    fn crowds_a_band(&self, net: usize, layer: Metal, band: [usize; 4]) -> bool {
        let meets = |a: [usize; 4], b: [usize; 4], grow: usize| {
            a[0] <= b[1] + grow && b[0] <= a[1] + grow && a[2] <= b[3] + grow && b[2] <= a[3] + grow
        };
        self.bands
            .iter()
            .filter(|(owner, on, _)| *owner == net && *on == layer)
            .any(|(_, _, other)| !meets(band, *other, 0) && meets(band, *other, 1))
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

/// The straight runs of a path on one layer, each as its end nodes.
fn runs(path: &[Node]) -> Vec<(Node, Node)> {
    let mut out = Vec::new();
    let mut start = 0;
    for k in 1..path.len() {
        let (a, b) = (path[k - 1], path[k]);
        if a.layer != b.layer {
            start = k;
            continue;
        }
        let turns = k + 1 < path.len() && {
            let c = path[k + 1];
            c.layer != b.layer || (c.column != a.column && c.row != a.row)
        };
        if turns || k + 1 == path.len() {
            out.push((path[start], b));
            start = k;
        }
    }
    out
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
        let a = Node { layer: Metal::Metal2, column: 2, row: 5 };
        let b = Node { layer: Metal::Metal2, column: 12, row: 5 };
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
        let a = Node { layer: Metal::Metal2, column: 2, row: 5 };
        let b = Node { layer: Metal::Metal2, column: 12, row: 5 };
        let routed = r.route(0, &[a, b]).unwrap();
        let layers: Vec<Metal> = routed.paths[0].iter().map(|n| n.layer).collect();
        assert!(layers.iter().any(|l| *l > Metal::Metal2));
        for (layer, rect) in r.shapes(&routed) {
            if layer == Layer::Metal2 {
                assert!(!rect.expand(210).overlaps(&wall.rect), "{rect:?}");
            }
        }
    }

    #[test]
    fn other_nets_keep_out() {
        let mut r = router(&[]);
        let a = Node { layer: Metal::Metal2, column: 2, row: 5 };
        let b = Node { layer: Metal::Metal2, column: 12, row: 5 };
        r.route(0, &[a, b]).unwrap();
        assert!(!r.usable(Node { layer: Metal::Metal2, column: 7, row: 5 }, 1));
        assert!(r.usable(Node { layer: Metal::Metal2, column: 7, row: 6 }, 1));
        assert!(r.usable(Node { layer: Metal::Metal2, column: 7, row: 5 }, 0));
    }

    #[test]
    fn free_run_widens_and_claims_its_band() {
        let mut r = router(&[]);
        let a = Node { layer: Metal::Metal2, column: 2, row: 5 };
        let b = Node { layer: Metal::Metal2, column: 12, row: 5 };
        let routed = r.route(0, &[a, b]).unwrap();
        let wide = r.widen(0, &routed, 1);
        let p = r.geometry.pitch;
        let half = r.geometry.pad / 2;
        assert_eq!(wide, vec![(Layer::Metal2, Rect::new(2 * p - half, 4 * p - half, 12 * p + half, 6 * p + half))]);
        assert!(!r.usable(Node { layer: Metal::Metal2, column: 7, row: 6 }, 1));
        assert!(r.usable(Node { layer: Metal::Metal2, column: 7, row: 7 }, 1));
    }

    #[test]
    fn crowded_run_stays_narrow() {
        let mut r = router(&[]);
        let other = [Node { layer: Metal::Metal2, column: 2, row: 6 }, Node { layer: Metal::Metal2, column: 12, row: 6 }];
        r.route(1, &other).unwrap();
        let a = Node { layer: Metal::Metal2, column: 2, row: 5 };
        let b = Node { layer: Metal::Metal2, column: 12, row: 5 };
        let routed = r.route(0, &[a, b]).unwrap();
        assert!(r.widen(0, &routed, 1).is_empty());
    }

    #[test]
    fn boxed_in_terminal_fails() {
        let geometry = Geometry::from_rules().unwrap();
        let p = geometry.pitch;
        let walls: Vec<Obstacle> = Metal::ALL
            .iter()
            .map(|m| Obstacle { layer: m.layer(), rect: Rect::new(7 * p, 0, 8 * p, 10 * p), net: None })
            .collect();
        let mut r = router(&walls);
        let a = Node { layer: Metal::Metal2, column: 2, row: 5 };
        let b = Node { layer: Metal::Metal2, column: 12, row: 5 };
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
