//! RF feeds drawn as wide straps with a via array at every layer change.
//!
//! A floorplan draws its RF feeds itself, since the grid router's one-track wires and single
//! cuts cost too much resistance at 3 fin. The straps come with the device terminals they
//! take over from the router, the regions where the router joins a strap's net for its other
//! terminals, the pins they run to the outline, and the bars of each feed for its inductance.

use super::geom::Rect;
use super::Side;
use crate::rules::{value, Layer, RuleKind, GRID_NM};

/// Extra clearance that the router keeps from a strap for the wide-metal spacing, which the
/// track grid does not know: 0.24 um beside a line wider than 0.39 um (Mn.e) and 0.60 um
/// beside one wider than 10 um (Mn.f), against the 0.21 um it keeps anyway.
pub fn clearance(rect: &Rect) -> i64 {
    let width = rect.width().min(rect.height());
    let space = value(Layer::Metal2, RuleKind::MinSpace);
    if width > 10_000 {
        600 - space
    } else if width > 390 {
        value(Layer::Metal2, RuleKind::WideSpace) - space
    } else {
        0
    }
}

/// Via space in one direction of an array of more than three rows and three columns (V1.b1,
/// Vn.b1 of the SG13G2 Layout Rules, sections 5.19 and 5.20).
const ARRAY_SPACE: i64 = 290;

/// One straight piece of a feed's current path, for the inductance estimate.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bar {
    pub layer: Layer,
    pub length_nm: i64,
    pub width_nm: i64,
    /// Depth across the width, where it is not the layer's thickness, as for a column of
    /// stacked via arrays; 0 for a bar of the layer's metal.
    pub depth_nm: i64,
}

/// A feed's bars with the share of the feed's current that each carries when every end of
/// the feed is joined, and each unit's own path from the common end.
#[derive(Debug, Clone, PartialEq)]
pub struct FeedBars {
    pub name: String,
    pub bars: Vec<(Bar, f64)>,
    pub branches: Vec<(String, Vec<Bar>)>,
}

/// A port pin that runs from a strap's end to the outline.
#[derive(Debug, Clone, PartialEq)]
pub struct StrapPin {
    pub net: String,
    pub layer: Layer,
    /// The strap's end; the pin grows from it to the outline on its side.
    pub rect: Rect,
    pub side: Side,
    /// The feed whose bars grow with the strap.
    pub feed: Option<String>,
}

#[derive(Debug, Clone, Default)]
pub struct Straps {
    pub shapes: Vec<(Layer, Rect, String)>,
    /// Device terminals, as unit and terminal name, that the straps reach.
    pub taken: Vec<(String, String)>,
    /// Regions on Metal2 to Metal4 where the router joins a strap's net.
    pub joins: Vec<(String, Layer, Rect)>,
    /// Regions on Metal2 to Metal4 that no other net may route through.
    pub keep_out: Vec<(Layer, Rect, String)>,
    pub pins: Vec<StrapPin>,
    /// Pins inside the outline, as a sheet where the chip's ground lands.
    pub labels: Vec<(String, Layer, Rect)>,
    pub feeds: Vec<FeedBars>,
}

impl Straps {
    pub fn add(&mut self, layer: Layer, rect: Rect, net: &str) {
        self.shapes.push((layer, rect, net.to_string()));
    }

    /// Metal on both layers over `area` and as many cuts between them as the rules allow.
    pub fn stack(&mut self, below: Layer, above: Layer, area: Rect, net: &str) {
        self.add(below, area, net);
        self.add(above, area, net);
        let cut = below.via_above().expect("a metal with a via above");
        for rect in via_array(cut, area) {
            self.add(cut, rect, net);
        }
    }

    /// Cuts only, where both metals are drawn already.
    pub fn cuts(&mut self, cut: Layer, area: Rect, net: &str) {
        for rect in via_array(cut, area) {
            self.add(cut, rect, net);
        }
    }

    pub fn take(&mut self, unit: &str, terminal: &str) {
        self.taken.push((unit.to_string(), terminal.to_string()));
    }
}

/// Enclosure of a cut on every side, the larger of the two metals' end enclosures.
pub fn enclosure(cut: Layer) -> i64 {
    match cut {
        Layer::TopVia1 => value(Layer::TopMetal1, RuleKind::EndEnclosure).max(value(Layer::Metal5, RuleKind::EndEnclosure)),
        Layer::Via1 => value(Layer::Metal1, RuleKind::EndEnclosure).max(value(Layer::Metal2, RuleKind::EndEnclosure)),
        Layer::Via2 => value(Layer::Metal2, RuleKind::EndEnclosure).max(value(Layer::Metal3, RuleKind::EndEnclosure)),
        Layer::Via3 => value(Layer::Metal3, RuleKind::EndEnclosure).max(value(Layer::Metal4, RuleKind::EndEnclosure)),
        Layer::Via4 => value(Layer::Metal4, RuleKind::EndEnclosure).max(value(Layer::Metal5, RuleKind::EndEnclosure)),
        other => panic!("{} is not a cut layer", other.name()),
    }
}

/// Cuts that fill an area of both metals, centred, keeping the end enclosure on every side.
/// An array of more than three rows and columns takes the wider array space in the direction
/// that loses fewer cuts.
pub fn via_array(cut: Layer, area: Rect) -> Vec<Rect> {
    let size = value(cut, RuleKind::ExactWidth);
    let space = value(cut, RuleKind::MinSpace);
    let inner = area.expand(-enclosure(cut));
    if inner.width() < size || inner.height() < size {
        return Vec::new();
    }
    let count = |span: i64, gap: i64| ((span - size) / (size + gap) + 1) as usize;
    let (mut columns, mut rows) = (count(inner.width(), space), count(inner.height(), space));
    let (mut column_space, mut row_space) = (space, space);
    if columns > 3 && rows > 3 && cut != Layer::TopVia1 {
        let wide_columns = count(inner.width(), ARRAY_SPACE.max(space));
        let wide_rows = count(inner.height(), ARRAY_SPACE.max(space));
        if wide_rows * columns >= wide_columns * rows {
            rows = wide_rows;
            row_space = ARRAY_SPACE;
        } else {
            columns = wide_columns;
            column_space = ARRAY_SPACE;
        }
        // three in the spaced direction needs no wider space
        if rows <= 3 {
            row_space = space;
        }
        if columns <= 3 {
            column_space = space;
        }
    }
    let start = |low: i64, span: i64, n: usize, gap: i64| {
        let used = n as i64 * size + (n as i64 - 1) * gap;
        (low + (span - used) / 2).div_euclid(GRID_NM) * GRID_NM
    };
    let x0 = start(inner.x0, inner.width(), columns, column_space);
    let y0 = start(inner.y0, inner.height(), rows, row_space);
    let mut cuts = Vec::with_capacity(columns * rows);
    for column in 0..columns as i64 {
        for row in 0..rows as i64 {
            let x = x0 + column * (size + column_space);
            let y = y0 + row * (size + row_space);
            cuts.push(Rect::new(x, y, x + size, y + size));
        }
    }
    cuts
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gaps(cuts: &[Rect]) -> (i64, i64) {
        let mut xs: Vec<i64> = cuts.iter().map(|c| c.x0).collect();
        let mut ys: Vec<i64> = cuts.iter().map(|c| c.y0).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let least = |v: &[i64]| v.windows(2).map(|w| w[1] - w[0] - 190).min().unwrap_or(i64::MAX);
        (least(&xs), least(&ys))
    }

    #[test]
    fn small_array_keeps_the_plain_space() {
        // 1.95 um by 0.24 um, a base strip: one row of five
        let cuts = via_array(Layer::Via1, Rect::new(0, 0, 1950, 290));
        assert_eq!(cuts.len(), 5);
        assert_eq!(gaps(&cuts).0, 220);
        for cut in &cuts {
            assert!(cut.x0 >= 50 && cut.x1 <= 1900 && cut.y0 >= 50 && cut.y1 <= 240, "{cut:?}");
            assert_eq!(cut.x0 % GRID_NM, 0);
        }
    }

    #[test]
    fn large_array_spaces_one_direction_wider() {
        let cuts = via_array(Layer::Via2, Rect::new(0, 0, 3000, 3000));
        let (x, y) = gaps(&cuts);
        assert!(x.min(y) >= 220 && x.max(y) >= 290, "{x} {y}");
        assert!(cuts.len() >= 25, "{}", cuts.len());
    }

    #[test]
    fn top_via_keeps_its_enclosure() {
        let cuts = via_array(Layer::TopVia1, Rect::new(0, 0, 2100, 2100));
        assert_eq!(cuts.len(), 4);
        for cut in &cuts {
            assert!(cut.x0 >= 420 && cut.x1 <= 1680 && cut.width() == 420, "{cut:?}");
        }
        assert!(via_array(Layer::TopVia1, Rect::new(0, 0, 1200, 2100)).is_empty());
    }
}
