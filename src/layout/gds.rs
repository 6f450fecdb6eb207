//! GDS output of a drawn cell through gds21.

use super::device::DeviceCell;
use super::geom::Rect;
use super::Drawn;
use crate::rules::Layer;
use anyhow::{anyhow, Context, Result};
use gds21::{GdsBoundary, GdsDateTimes, GdsElement, GdsError, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

/// Fixed dates, so that the same inputs give the same bytes.
fn dates() -> GdsDateTimes {
    let when = chrono::NaiveDate::from_ymd_opt(2000, 1, 1)
        .and_then(|d| d.and_hms_opt(0, 0, 0))
        .expect("a valid fixed date");
    GdsDateTimes { modified: when, accessed: when }
}

pub fn boundary(layer: (i16, i16), rect: &Rect) -> GdsElement {
    let (x0, y0, x1, y1) = (rect.x0 as i32, rect.y0 as i32, rect.x1 as i32, rect.y1 as i32);
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

fn text(layer: (i16, i16), string: &str, x: i64, y: i64) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer: layer.0,
        texttype: layer.1,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

/// The library holding the top cell and every device cell it uses.
pub fn library(drawn: &Drawn, devices: &BTreeMap<String, DeviceCell>) -> Result<GdsLibrary> {
    let mut library = GdsLibrary::new(drawn.name.clone());
    library.dates = dates();
    library.units = GdsUnits::new(1e-3, 1e-9);
    let used: BTreeSet<&str> = drawn.placements.iter().map(|p| p.cell.as_str()).collect();
    for name in used {
        let device = devices.get(name).ok_or_else(|| anyhow!("no device cell {name}"))?;
        let mut structure = GdsStruct::new(name);
        structure.dates = dates();
        structure.elems = device.elements.clone();
        library.structs.push(structure);
    }
    let mut top = GdsStruct::new(drawn.name.clone());
    top.dates = dates();
    for placement in &drawn.placements {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: placement.cell.clone(),
            xy: GdsPoint::new(placement.dx as i32, placement.dy as i32),
            ..Default::default()
        }));
    }
    for (layer, rect, _) in &drawn.shapes {
        top.elems.push(boundary(layer.gds(), rect));
    }
    for pin in &drawn.pins {
        let (pin_layer, label_layer) = pin.layer.pin_gds().context("a pin lies on a metal")?;
        top.elems.push(boundary(pin_layer, &pin.rect));
        let (x, y) = pin.rect.centre();
        top.elems.push(text(label_layer, &pin.net, x, y));
    }
    top.elems.push(boundary(Layer::Boundary.gds(), &drawn.outline));
    library.structs.push(top);
    Ok(library)
}

/// Writes the library's bytes, encoded in memory first.
/// gds21's own save drops its buffered file without flushing it, so a failure in the last bytes
/// would go unreported and leave a short GDS.
pub fn write(drawn: &Drawn, devices: &BTreeMap<String, DeviceCell>, path: &Path) -> Result<()> {
    let bytes = bytes(drawn, devices)?;
    crate::output::write_with(path, |temporary| Ok(std::fs::write(temporary, &bytes)?))
}

/// The GDS bytes of a drawn cell, as `write` writes them.
pub fn bytes(drawn: &Drawn, devices: &BTreeMap<String, DeviceCell>) -> Result<Vec<u8>> {
    let library = library(drawn, devices)?;
    let mut bytes = Vec::new();
    library.write(&mut bytes).map_err(gds_error).context("gds21 cannot encode the library")?;
    Ok(bytes)
}

/// gds21 shows its errors in debug form; we keep the message underneath
fn gds_error(error: GdsError) -> anyhow::Error {
    match error {
        GdsError::Boxed(inner) => anyhow!("{inner}"),
        GdsError::Str(message) => anyhow!(message),
        GdsError::RecordLen(length) => anyhow!("a record of {length} bytes is too long for GDS"),
        _ => anyhow!("gds21 reports a read error"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::route::{Grid, Metal, Node, Router};
    use crate::layout::Label;
    use crate::rules::Geometry;

    fn boundaries(library: &GdsLibrary, cell: &str) -> Vec<((i16, i16), Rect)> {
        let structure = library.structs.iter().find(|s| s.name == cell).unwrap();
        structure
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) => {
                    let xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                    let ys: Vec<i64> = b.xy.iter().map(|p| p.y as i64).collect();
                    let rect = Rect::new(*xs.iter().min()?, *ys.iter().min()?, *xs.iter().max()?, *ys.iter().max()?);
                    Some(((b.layer, b.datatype), rect))
                }
                _ => None,
            })
            .collect()
    }

    #[test]
    fn route_reads_back_on_its_layers() {
        let geometry = Geometry::from_rules().unwrap();
        let p = geometry.pitch;
        let grid = Grid::over(Rect::new(0, 0, 10 * p, 10 * p), p);
        let mut router = Router::new(grid, geometry, &[]);
        // an L from Metal2 column 1 to Metal3 at column 6, up the column to row 7
        let a = Node { layer: Metal::Metal2, column: 1, row: 2 };
        let b = Node { layer: Metal::Metal3, column: 6, row: 7 };
        let routed = router.route(0, &[a, b]).unwrap();
        let shapes: Vec<_> = router.shapes(&routed).into_iter().map(|(l, r)| (l, r, "A".to_string())).collect();
        let outline = Rect::new(-1000, -1000, 10 * p + 1000, 10 * p + 1000);
        let pin = Label { net: "A".to_string(), layer: Layer::Metal3, rect: Rect::centred(6 * p, 7 * p, 380, 380) };
        let drawn = Drawn { name: "top".to_string(), placements: vec![], shapes, pins: vec![pin], outline, feeds: vec![] };
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("top.gds");
        write(&drawn, &BTreeMap::new(), &path).unwrap();
        let library = GdsLibrary::load(&path).unwrap();
        assert!((library.units.db_unit() - 1e-9).abs() < 1e-18);
        let found = boundaries(&library, "top");
        let half = geometry.wire / 2;
        assert!(found.contains(&((10, 0), Rect::new(p - half, 2 * p - half, 6 * p + half, 2 * p + half))), "{found:?}");
        assert!(found.contains(&((29, 0), Rect::centred(6 * p, 2 * p, 190, 190))), "{found:?}");
        assert!(found.contains(&((30, 0), Rect::new(6 * p - half, 2 * p - half, 6 * p + half, 7 * p + half))), "{found:?}");
        assert!(found.contains(&((30, 2), Rect::centred(6 * p, 7 * p, 380, 380))), "{found:?}");
        assert!(found.contains(&((189, 0), outline)), "{found:?}");
        let label = library
            .structs
            .iter()
            .flat_map(|s| s.elems.iter())
            .find_map(|e| match e {
                GdsElement::GdsTextElem(t) => Some((t.string.clone(), t.layer, t.texttype, t.xy.x, t.xy.y)),
                _ => None,
            })
            .unwrap();
        assert_eq!(label, ("A".to_string(), 30, 25, (6 * p) as i32, (7 * p) as i32));
    }
}
