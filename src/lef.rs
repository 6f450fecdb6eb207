//! LEF abstract of a drawn cell through lef21.

use crate::circuit::{Cell, Direction};
use crate::layout::device::DeviceCell;
use crate::layout::geom::Rect;
use crate::layout::Drawn;
use anyhow::{anyhow, Context, Result};
use lef21::{
    LefDecimal, LefError, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};
use std::collections::BTreeMap;

fn micrometres(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(
        LefPoint::new(micrometres(r.x0), micrometres(r.y0)),
        LefPoint::new(micrometres(r.x1), micrometres(r.y1)),
    ))
}

/// The LEF text of a drawn cell whose outline starts at the origin.
pub fn text(cell: &Cell, drawn: &Drawn, devices: &BTreeMap<String, DeviceCell>) -> Result<String> {
    let mut pins = Vec::new();
    for port in &cell.ports {
        let shapes: Vec<_> = drawn.pins.iter().filter(|p| p.net == port.name).collect();
        if shapes.is_empty() {
            anyhow::bail!("port {} has no pin shape", port.name);
        }
        let (direction, use_) = match port.direction {
            Direction::Input => (LefPinDirection::Input, LefPinUse::Signal),
            Direction::Output => (LefPinDirection::Output { tristate: false }, LefPinUse::Signal),
            Direction::Supply => (LefPinDirection::Inout, LefPinUse::Power),
            Direction::Ground => (LefPinDirection::Inout, LefPinUse::Ground),
        };
        // a port may have pins on more than one metal
        let mut by_layer: BTreeMap<crate::rules::Layer, Vec<LefGeometry>> = BTreeMap::new();
        for pin in &shapes {
            by_layer.entry(pin.layer).or_default().push(rect(&pin.rect));
        }
        pins.push(LefPin {
            name: port.name.clone(),
            ports: vec![LefPort {
                class: None,
                layers: by_layer
                    .into_iter()
                    .map(|(layer, geometries)| LefLayerGeometries {
                        layer_name: layer.name().to_string(),
                        geometries,
                        ..Default::default()
                    })
                    .collect(),
            }],
            direction: Some(direction),
            use_: Some(use_),
            ..Default::default()
        });
    }

    // every other metal shape is an obstruction
    let mut obstructions: BTreeMap<crate::rules::Layer, Vec<Rect>> = BTreeMap::new();
    for placement in &drawn.placements {
        let device = devices.get(&placement.cell).ok_or_else(|| anyhow!("no device cell {}", placement.cell))?;
        for (layer, r) in &device.metal {
            obstructions.entry(*layer).or_default().push(r.translate(placement.dx, placement.dy));
        }
    }
    for (layer, r, _) in &drawn.shapes {
        if layer.is_metal() && !drawn.pins.iter().any(|p| p.layer == *layer && p.rect == *r) {
            obstructions.entry(*layer).or_default().push(*r);
        }
    }
    let obs = obstructions
        .into_iter()
        .map(|(layer, mut rects)| {
            rects.sort();
            rects.dedup();
            LefLayerGeometries {
                layer_name: layer.name().to_string(),
                geometries: rects.iter().map(rect).collect(),
                ..Default::default()
            }
        })
        .collect();

    let mut abstract_ = LefMacro::new(cell.name.clone());
    abstract_.class = Some(LefMacroClass::Block { tp: None });
    abstract_.origin = Some(LefPoint::new(micrometres(0), micrometres(0)));
    abstract_.size = Some((micrometres(drawn.outline.width()), micrometres(drawn.outline.height())));
    abstract_.pins = pins;
    abstract_.obs = obs;
    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(abstract_);
    let written = library.to_string().map_err(lef_error).context("lef21 cannot write the abstract")?;
    // lef21 ends the MACRO line with a semicolon, which the LEF syntax does not have
    let bad = format!("MACRO {} ; ", cell.name);
    Ok(written
        .lines()
        .map(|line| if line.trim_end() == bad.trim_end() { format!("MACRO {}", cell.name) } else { line.to_string() })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n")
}

/// lef21 shows its errors in debug form; we keep the message underneath
fn lef_error(error: LefError) -> anyhow::Error {
    match error {
        LefError::Boxed(inner) => anyhow!("{inner}"),
        LefError::Str(message) => anyhow!(message),
        LefError::Lex { .. } | LefError::Parse { .. } => anyhow!("lef21 reports a read error"),
    }
}
