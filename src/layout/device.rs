//! Device cells read from the GDS that pcells/devices.py writes.

use super::geom::Rect;
use crate::rules::Layer;
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint};
use std::collections::BTreeMap;
use std::path::Path;

/// Marker layer on which devices.py draws each terminal, with a `NAME:LAYER` text.
pub const TERMINAL_LAYER: i16 = 255;

#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub name: String,
    pub layer: Layer,
    /// The marked part, where a via may land.
    pub rect: Rect,
    /// The whole metal shape under the marker.
    pub shape: Rect,
}

#[derive(Debug, Clone)]
pub struct DeviceCell {
    pub name: String,
    pub bbox: Rect,
    /// Metal the device draws itself, each shape's bounding box.
    pub metal: Vec<(Layer, Rect)>,
    pub terminals: Vec<Terminal>,
    /// The cell's own elements, less the terminal markers.
    pub elements: Vec<GdsElement>,
}

impl DeviceCell {
    pub fn terminal(&self, name: &str) -> Result<Vec<&Terminal>> {
        let found: Vec<&Terminal> = self.terminals.iter().filter(|t| t.name == name).collect();
        if found.is_empty() {
            bail!("device cell {} has no terminal {name}", self.name);
        }
        Ok(found)
    }
}

/// Loads a GDS that KLayout wrote without timestamps.
pub fn load(path: &Path) -> Result<GdsLibrary> {
    let mut bytes = std::fs::read(path).with_context(|| format!("cannot read the device GDS {}", path.display()))?;
    mend_zero_dates(&mut bytes);
    GdsLibrary::from_bytes(bytes)
        .map_err(|e| anyhow!("{e:?}"))
        .with_context(|| format!("cannot read the device GDS {}", path.display()))
}

/// Reads every device cell of the library, keyed by name.
pub fn read(path: &Path) -> Result<BTreeMap<String, DeviceCell>> {
    let library = load(path)?;
    let db_unit = library.units.db_unit();
    if (db_unit - 1e-9).abs() > 1e-15 {
        bail!("device GDS {} has a database unit of {db_unit} m, not 1 nm", path.display());
    }
    let mut cells = BTreeMap::new();
    for structure in &library.structs {
        let cell = read_cell(&structure.name, &structure.elems)
            .with_context(|| format!("in device cell {} of {}", structure.name, path.display()))?;
        cells.insert(structure.name.clone(), cell);
    }
    Ok(cells)
}

/// KLayout writes all-zero dates when asked for no timestamps, and gds21 panics on a zero
/// month or day, so such dates become 1 January 2000 before parsing.
fn mend_zero_dates(bytes: &mut [u8]) {
    const BGNLIB: u8 = 0x01;
    const BGNSTR: u8 = 0x05;
    let mut at = 0;
    while at + 4 <= bytes.len() {
        let length = u16::from_be_bytes([bytes[at], bytes[at + 1]]) as usize;
        if length < 4 || at + length > bytes.len() {
            return;
        }
        if (bytes[at + 2] == BGNLIB || bytes[at + 2] == BGNSTR) && length == 28 {
            for stamp in 0..2 {
                let base = at + 4 + stamp * 12;
                let field = |k: usize| u16::from_be_bytes([bytes[base + 2 * k], bytes[base + 2 * k + 1]]);
                if field(1) == 0 || field(2) == 0 {
                    for (k, value) in [100u16, 1, 1, 0, 0, 0].iter().enumerate() {
                        bytes[base + 2 * k..base + 2 * k + 2].copy_from_slice(&value.to_be_bytes());
                    }
                }
            }
        }
        at += length;
    }
}

fn read_cell(name: &str, elements: &[GdsElement]) -> Result<DeviceCell> {
    let mut bbox: Option<Rect> = None;
    let mut metal = Vec::new();
    let mut markers = Vec::new();
    let mut labels = Vec::new();
    let mut kept = Vec::new();
    for element in elements {
        match element {
            GdsElement::GdsBoundary(boundary) => {
                let rect = bounds(&boundary.xy)?;
                if boundary.layer == TERMINAL_LAYER {
                    markers.push(rect);
                    continue;
                }
                bbox = Some(bbox.map_or(rect, |b| b.union(&rect)));
                if let Some(layer) = metal_layer(boundary.layer, boundary.datatype) {
                    metal.push((layer, rect));
                }
            }
            GdsElement::GdsTextElem(text) if text.layer == TERMINAL_LAYER => {
                labels.push((text.string.clone(), text.xy.x as i64, text.xy.y as i64));
                continue;
            }
            GdsElement::GdsTextElem(_) => {}
            GdsElement::GdsPath(_) | GdsElement::GdsBox(_) | GdsElement::GdsNode(_) => {
                bail!("holds a path, box or node; devices.py writes boundaries only");
            }
            GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                bail!("holds a cell reference; devices.py writes flat device cells");
            }
        }
        kept.push(element.clone());
    }
    let bbox = bbox.ok_or_else(|| anyhow!("draws nothing"))?;
    let mut terminals = Vec::new();
    for (text, x, y) in labels {
        let (terminal, layer_name) = text
            .split_once(':')
            .ok_or_else(|| anyhow!("terminal text '{text}' is not NAME:LAYER"))?;
        let layer = Layer::from_name(layer_name)
            .ok_or_else(|| anyhow!("terminal text '{text}' names an unknown layer"))?;
        // markers may nest, as an emitter's Metal1 under its Metal2: take the largest
        // marker under the text that lies on the named metal
        let (rect, shape) = markers
            .iter()
            .filter(|r| r.x0 <= x && x <= r.x1 && r.y0 <= y && y <= r.y1)
            .filter_map(|r| {
                metal
                    .iter()
                    .filter(|(l, m)| *l == layer && m.contains(r))
                    .map(|(_, m)| *m)
                    .max_by_key(|m| m.width() * m.height())
                    .map(|m| (r, m))
            })
            .max_by_key(|(r, _)| (r.width() * r.height(), std::cmp::Reverse(**r)))
            .ok_or_else(|| anyhow!("terminal text '{text}' lies on no marker over a {layer_name} shape"))?;
        terminals.push(Terminal { name: terminal.to_string(), layer, rect: *rect, shape });
    }
    if terminals.is_empty() {
        bail!("has no terminal markers on layer {TERMINAL_LAYER}");
    }
    Ok(DeviceCell { name: name.to_string(), bbox, metal, terminals, elements: kept })
}

fn bounds(points: &[GdsPoint]) -> Result<Rect> {
    let first = points.first().ok_or_else(|| anyhow!("an empty boundary"))?;
    let mut rect = Rect::new(first.x as i64, first.y as i64, first.x as i64, first.y as i64);
    for p in points {
        rect = rect.union(&Rect::new(p.x as i64, p.y as i64, p.x as i64, p.y as i64));
    }
    Ok(rect)
}

fn metal_layer(layer: i16, datatype: i16) -> Option<Layer> {
    [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1]
        .into_iter()
        .find(|l| l.gds() == (layer, datatype))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::gds::boundary;
    use gds21::GdsTextElem;

    fn label(string: &str, x: i32, y: i32) -> GdsElement {
        GdsElement::GdsTextElem(GdsTextElem {
            string: string.to_string(),
            layer: TERMINAL_LAYER,
            texttype: 0,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        })
    }

    fn strip() -> Vec<GdsElement> {
        vec![
            boundary((8, 0), &Rect::new(0, 0, 2000, 300)),
            boundary((10, 0), &Rect::new(0, -2000, 2000, 2000)),
            boundary((TERMINAL_LAYER, 0), &Rect::new(0, 0, 2000, 300)),
            boundary((TERMINAL_LAYER, 0), &Rect::new(0, -2000, 2000, 2000)),
        ]
    }

    #[test]
    fn nested_markers_pair_with_their_metal() {
        let mut elements = strip();
        elements.push(label("A:Metal1", 1000, 150));
        elements.push(label("B:Metal2", 1000, 150));
        let cell = read_cell("test", &elements).unwrap();
        let a = cell.terminal("A").unwrap()[0];
        let b = cell.terminal("B").unwrap()[0];
        assert_eq!((a.layer, a.rect), (Layer::Metal1, Rect::new(0, 0, 2000, 300)));
        assert_eq!((b.layer, b.rect), (Layer::Metal2, Rect::new(0, -2000, 2000, 2000)));
        assert_eq!(cell.elements.len(), 2, "markers stay out of the drawn cell");
        assert!(cell.terminal("C").is_err());
    }

    #[test]
    fn label_off_every_marker_fails() {
        let mut elements = strip();
        elements.push(label("A:Metal1", 5000, 5000));
        assert!(format!("{:#}", read_cell("test", &elements).unwrap_err()).contains("no marker"));
    }

    #[test]
    fn garbled_label_fails() {
        let mut elements = strip();
        elements.push(label("A-Metal1", 1000, 150));
        assert!(read_cell("test", &elements).is_err());
        let mut elements = strip();
        elements.push(label("A:Poly", 1000, 150));
        assert!(read_cell("test", &elements).is_err());
    }

    #[test]
    fn cell_without_terminals_fails() {
        assert!(read_cell("test", &strip()).is_err());
        assert!(read_cell("empty", &[]).is_err());
    }

    #[test]
    fn zero_dates_are_mended() {
        // a BGNLIB record with both stamps zero
        let mut record = vec![0u8, 28, 0x01, 0x02];
        record.extend(std::iter::repeat(0u8).take(24));
        mend_zero_dates(&mut record);
        assert_eq!(&record[4..10], &[0, 100, 0, 1, 0, 1]);
        assert_eq!(&record[16..22], &[0, 100, 0, 1, 0, 1]);
    }
}
