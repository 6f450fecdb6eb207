//! Partial self-inductance of a straight drawn bar.

use crate::rules::Layer;
use anyhow::{bail, Result};
use std::path::{Path, PathBuf};

/// Metal thickness in micrometres, from the CONDUCTOR entries of the kit's typical
/// interconnect description, libs.tech/parasitics/itf/sg13g2_typ.itf. The kit's EM cross
/// section for KLayout gives the same figures; the THICKNESS lines of its technology LEF are
/// rounder (0.40 and 0.45 um) and serve routing, so we do not take them.
const THICKNESS_UM: [(Layer, f64); 6] = [
    (Layer::Metal1, 0.42),
    (Layer::Metal2, 0.49),
    (Layer::Metal3, 0.49),
    (Layer::Metal4, 0.49),
    (Layer::Metal5, 0.49),
    (Layer::TopMetal1, 2.0),
];

/// Oxide over each metal up to TopMetal1, by its name in the same description.
const OXIDE_ABOVE_UM: [(Layer, &str, f64); 4] =
    [(Layer::Metal2, "ox2", 1.03), (Layer::Metal3, "ox3", 1.03), (Layer::Metal4, "ox4", 1.03), (Layer::Metal5, "ox5", 1.34)];

/// mu0 / 2 pi in picohenry a micrometre.
const MU0_OVER_TWO_PI: f64 = 0.2;

pub fn thickness_um(layer: Layer) -> Option<f64> {
    THICKNESS_UM.iter().find(|(l, _)| *l == layer).map(|(_, um)| *um)
}

/// The kit's typical interconnect description, under $PDK_ROOT or /opt/pdk.
pub fn kit_file() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Path::new(&root).join("ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf")
}

/// Compares our thicknesses with the `CONDUCTOR <layer> {THICKNESS=...}` lines of the kit's
/// interconnect description, and fails naming every layer whose value differs or whose line
/// is missing, doubled or unreadable.
pub fn check_against_kit(text: &str) -> Result<()> {
    let mut faults = Vec::new();
    let conductors = THICKNESS_UM.iter().map(|(layer, um)| ("CONDUCTOR", layer.name(), *um));
    let oxides = OXIDE_ABOVE_UM.iter().map(|(_, name, um)| ("DIELECTRIC", *name, *um));
    for (keyword, name, ours) in conductors.chain(oxides) {
        // the layer's one line
        let lines: Vec<&str> = text
            .lines()
            .filter(|line| {
                let mut tokens = line.split_whitespace();
                tokens.next() == Some(keyword) && tokens.next() == Some(name)
            })
            .collect();
        let line = match lines.as_slice() {
            [line] => *line,
            [] => {
                faults.push(format!("{name} thickness: the kit has no line `{keyword} {name}`"));
                continue;
            }
            _ => {
                faults.push(format!("{name} thickness: the kit has {} lines `{keyword} {name}`", lines.len()));
                continue;
            }
        };
        // its THICKNESS field
        let fields = line.split_once('{').and_then(|(_, rest)| rest.split_once('}')).map(|(inside, _)| inside);
        let thickness: Vec<&str> =
            fields.unwrap_or("").split_whitespace().filter_map(|field| field.strip_prefix("THICKNESS=")).collect();
        let [field] = thickness.as_slice() else {
            faults.push(format!("{name} thickness: the kit's line `{}` has no single THICKNESS", line.trim()));
            continue;
        };
        let Ok(kit) = field.parse::<f64>() else {
            faults.push(format!("{name} thickness: the kit's value `{field}` does not parse"));
            continue;
        };
        if !kit.is_finite() || (kit - ours).abs() > 1e-9 {
            faults.push(format!("{name} thickness: the kit gives {field} um, ours is {ours} um"));
        }
    }
    if !faults.is_empty() {
        bail!("our layer thicknesses differ from the kit's interconnect description:\n  {}", faults.join("\n  "));
    }
    Ok(())
}

/// Height from the middle of one metal to the middle of a metal above it, through the
/// oxides and metals between, as a column of stacked vias spans it.
pub fn column_um(lower: Layer, upper: Layer) -> Option<f64> {
    let order = [Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1];
    let (from, to) = (order.iter().position(|l| *l == lower)?, order.iter().position(|l| *l == upper)?);
    if to <= from {
        return None;
    }
    let mut height = thickness_um(lower)? / 2.0 + thickness_um(upper)? / 2.0;
    for layer in &order[from..to] {
        height += OXIDE_ABOVE_UM.iter().find(|(l, _, _)| l == layer)?.2;
    }
    for layer in &order[from + 1..to] {
        height += thickness_um(*layer)?;
    }
    Some(height)
}

/// Partial self-inductance in picohenry of a straight bar of rectangular section carrying a
/// uniform current along its length, by the long-bar closed form of Rosa and Grover:
///
/// L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]
///
/// with l, w and t the length, width and thickness in micrometres. The form is given by
/// F. W. Grover, "Inductance Calculations: Working Formulas and Tables", in the chapter on
/// straight conductors under the bar of rectangular cross section, and taken up as the
/// partial inductance of a bar by A. E. Ruehli, "Inductance Calculations in a Complex
/// Integrated Circuit Environment" (IBM Journal of Research and Development, 1972), in the
/// section on partial self-inductances. The return path is not part of it: the loop
/// inductance of a feed needs the mutual terms as well.
///
/// The form drops terms of higher order in (w + t) / l, so it is made for a bar longer than
/// its section. Against a direct integration of the partial inductance over the bar's volume
/// it reads at most 5 % low at l = w + t for any ratio of width to thickness, and under 1.5 %
/// from l = 3 (w + t). A short wide strap, as the RF feeds are drawn, lies below l = w + t,
/// where the form reads high, by about 20 % at a quarter of it; we take it there as an upper
/// estimate and refuse a bar shorter than a quarter of its width plus thickness.
pub fn bar_ph(length_um: f64, width_um: f64, thickness_um: f64) -> Result<f64> {
    for (what, value) in [("length", length_um), ("width", width_um), ("thickness", thickness_um)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("a bar's {what} must be a positive number of micrometres, not {value}");
        }
    }
    // long enough for the form
    let section = width_um + thickness_um;
    if length_um < section / 4.0 {
        bail!(
            "a bar {length_um} um long is shorter than a quarter of its width plus thickness, {section} um, \
             where the long-bar form of its inductance does not hold"
        );
    }
    let bracket = (2.0 * length_um / section).ln() + 0.5 + 0.2235 * section / length_um;
    Ok(MU0_OVER_TWO_PI * length_um * bracket)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(value: f64, expected: f64, fraction: f64) -> bool {
        (value / expected - 1.0).abs() < fraction
    }

    fn kit_text() -> String {
        let path = kit_file();
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("cannot read {}: {error}", path.display()))
    }

    #[test]
    fn thicknesses_match_the_kit() {
        if let Err(error) = check_against_kit(&kit_text()) {
            panic!("{error:#}");
        }
    }

    #[test]
    fn changed_or_missing_kit_thickness_fails() {
        let text = kit_text();
        let doubled = text.replacen("THICKNESS=0.490", "THICKNESS=0.980", 1);
        assert_ne!(doubled, text);
        let error = format!("{:#}", check_against_kit(&doubled).unwrap_err());
        // the first 0.490 in the kit's list is Metal5's
        assert!(error.contains("Metal5 thickness: the kit gives 0.980 um, ours is 0.49 um"), "{error}");
        assert!(!error.contains("Metal4"), "{error}");
        let garbled = text.replace("THICKNESS=2.0 ", "THICKNESS=2,0 ");
        assert_ne!(garbled, text);
        let error = format!("{:#}", check_against_kit(&garbled).unwrap_err());
        assert!(error.contains("TopMetal1 thickness") && error.contains("does not parse"), "{error}");
        let missing = text.replace("CONDUCTOR Metal1 ", "CONDUCTOR Metal1x ");
        assert_ne!(missing, text);
        let error = format!("{:#}", check_against_kit(&missing).unwrap_err());
        assert!(error.contains("Metal1 thickness") && error.contains("no line"), "{error}");
        assert!(check_against_kit("").is_err());
    }

    #[test]
    fn column_from_metal2_to_topmetal1() {
        // 0.245 + 1.03 + 0.49 + 1.03 + 0.49 + 1.03 + 0.49 + 1.34 + 1.0 um
        let column = column_um(Layer::Metal2, Layer::TopMetal1).unwrap();
        assert!((column - 7.145).abs() < 1e-9, "{column}");
        assert!(column_um(Layer::TopMetal1, Layer::Metal2).is_none());
        assert!(column_um(Layer::Metal1, Layer::Metal2).is_none());
        let oxide = kit_text().replacen("THICKNESS=1.34", "THICKNESS=1.43", 1);
        assert!(format!("{:#}", check_against_kit(&oxide).unwrap_err()).contains("ox5"));
    }

    #[test]
    fn every_metal_has_a_thickness() {
        for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4, Layer::Metal5, Layer::TopMetal1] {
            assert!(thickness_um(layer).is_some(), "{}", layer.name());
        }
        assert!(thickness_um(Layer::Via1).is_none());
        assert!(thickness_um(Layer::Boundary).is_none());
    }

    #[test]
    fn topmetal1_bar_by_hand() {
        // 15 um long, 5 um wide, 2 um thick: w + t = 7 um
        // ln(30 / 7) = 1.45529, + 0.5, + 0.2235 * 7 / 15 = 0.10430, bracket 2.05959
        // mu0 l / 2 pi = 0.2 pH/um * 15 um = 3 pH, L = 6.1788 pH
        let thickness = thickness_um(Layer::TopMetal1).unwrap();
        let value = bar_ph(15.0, 5.0, thickness).unwrap();
        // 1 % rules out twice or half the value, and length and width swapped inside the
        // form, which gives 1 pH * [ln(10 / 17) + 0.5 + 0.2235 * 17 / 5] = 0.73 pH
        assert!(close(value, 6.1788, 0.01), "{value}");
        let swapped = bar_ph(5.0, 15.0, thickness).unwrap();
        assert!(!close(swapped, 6.1788, 0.5), "{swapped}");
    }

    #[test]
    fn metal4_bar_by_hand() {
        // 20 um long, 1 um wide, 0.49 um thick: w + t = 1.49 um
        // ln(40 / 1.49) = 3.29010, + 0.5, + 0.2235 * 1.49 / 20 = 0.01665, bracket 3.80675
        // mu0 l / 2 pi = 0.2 pH/um * 20 um = 4 pH, L = 15.227 pH
        let thickness = thickness_um(Layer::Metal4).unwrap();
        let value = bar_ph(20.0, 1.0, thickness).unwrap();
        // swapped inside the form: 0.2 pH * [ln(2 / 20.49) + 0.5 + 0.2235 * 20.49] = 0.55 pH
        assert!(close(value, 15.227, 0.01), "{value}");
        assert!(bar_ph(1.0, 20.0, thickness).is_err());
    }

    #[test]
    fn bad_bars_fail() {
        for (length, width, thickness) in [
            (0.0, 1.0, 0.49),
            (-10.0, 1.0, 0.49),
            (10.0, 0.0, 0.49),
            (10.0, 1.0, -0.49),
            (f64::NAN, 1.0, 0.49),
            (f64::INFINITY, 1.0, 0.49),
            (10.0, f64::NAN, 0.49),
            (10.0, 1.0, f64::INFINITY),
        ] {
            assert!(bar_ph(length, width, thickness).is_err(), "{length} {width} {thickness}");
        }
        assert!(bar_ph(0.372, 1.0, 0.49).is_err());
        assert!(bar_ph(0.373, 1.0, 0.49).is_ok());
    }

    #[test]
    fn longer_bars_more_wider_bars_less() {
        let thickness = thickness_um(Layer::Metal4).unwrap();
        let mut last = 0.0;
        for length in [2.0, 5.0, 10.0, 50.0, 200.0] {
            let value = bar_ph(length, 1.0, thickness).unwrap();
            assert!(value > last, "{length} um: {value} pH");
            last = value;
        }
        let mut last = f64::INFINITY;
        for width in [0.2, 0.5, 1.0, 2.0, 5.0] {
            let value = bar_ph(50.0, width, thickness).unwrap();
            assert!(value < last, "{width} um: {value} pH");
            last = value;
        }
    }
}
