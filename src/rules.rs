//! The SG13G2 layout rules that the router draws by, in one typed table.
//!
//! Values are in nanometres on the kit's 5 nm grid and come from the SG13G2 Layout Rules
//! (Rev. 0.4), whose section each entry names. The router builds its tracks and via stacks
//! from this table, so a shape it draws keeps these widths and spacings by construction.

use anyhow::{bail, Result};

/// Drawing layers with their GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Layer {
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    Metal5,
    TopVia1,
    TopMetal1,
    Boundary,
}

impl Layer {
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Metal1 => (8, 0),
            Layer::Via1 => (19, 0),
            Layer::Metal2 => (10, 0),
            Layer::Via2 => (29, 0),
            Layer::Metal3 => (30, 0),
            Layer::Via3 => (49, 0),
            Layer::Metal4 => (50, 0),
            Layer::Via4 => (66, 0),
            Layer::Metal5 => (67, 0),
            Layer::TopVia1 => (125, 0),
            Layer::TopMetal1 => (126, 0),
            Layer::Boundary => (189, 0),
        }
    }

    /// Pin and label datatypes of a metal, which the kit's LVS and Magic read as ports.
    pub fn pin_gds(self) -> Option<((i16, i16), (i16, i16))> {
        let layer = self.gds().0;
        self.is_metal().then_some(((layer, 2), (layer, 25)))
    }

    pub fn is_metal(self) -> bool {
        matches!(
            self,
            Layer::Metal1 | Layer::Metal2 | Layer::Metal3 | Layer::Metal4 | Layer::Metal5 | Layer::TopMetal1
        )
    }

    pub fn name(self) -> &'static str {
        match self {
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::Via3 => "Via3",
            Layer::Metal4 => "Metal4",
            Layer::Via4 => "Via4",
            Layer::Metal5 => "Metal5",
            Layer::TopVia1 => "TopVia1",
            Layer::TopMetal1 => "TopMetal1",
            Layer::Boundary => "prBoundary",
        }
    }

    pub fn from_name(name: &str) -> Option<Layer> {
        ROUTING_METALS
            .iter()
            .chain([Layer::Metal5, Layer::TopMetal1].iter())
            .copied()
            .find(|layer| layer.name() == name)
    }

    /// The metal above a via, and the via above a metal.
    pub fn via_above(self) -> Option<Layer> {
        match self {
            Layer::Metal1 => Some(Layer::Via1),
            Layer::Metal2 => Some(Layer::Via2),
            Layer::Metal3 => Some(Layer::Via3),
            Layer::Metal4 => Some(Layer::Via4),
            Layer::Metal5 => Some(Layer::TopVia1),
            _ => None,
        }
    }

    pub fn metal_above(self) -> Option<Layer> {
        match self {
            Layer::Metal1 => Some(Layer::Metal2),
            Layer::Metal2 => Some(Layer::Metal3),
            Layer::Metal3 => Some(Layer::Metal4),
            Layer::Metal4 => Some(Layer::Metal5),
            Layer::Metal5 => Some(Layer::TopMetal1),
            _ => None,
        }
    }
}

/// The metals that the router runs wires on, lowest first.
pub const ROUTING_METALS: [Layer; 4] = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4];

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Rule {
    pub name: &'static str,
    pub section: &'static str,
    pub layer: Layer,
    pub kind: RuleKind,
    pub nm: i64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum RuleKind {
    MinWidth,
    ExactWidth,
    MinSpace,
    /// Enclosure of the via below or above, on the sides that are not line ends.
    Enclosure,
    /// Enclosure at a line end.
    EndEnclosure,
    /// Minimum area, in square nanometres.
    MinArea,
    /// Space beside a line wider than 0.39 um over a parallel run of more than 1 um.
    WideSpace,
}

/// Drawing grid, SG13G2 Layout Rules section 3.1.
pub const GRID_NM: i64 = 5;

pub const RULES: &[Rule] = &[
    rule("M1.a", "5.16 Metal1", Layer::Metal1, RuleKind::MinWidth, 160),
    rule("M1.b", "5.16 Metal1", Layer::Metal1, RuleKind::MinSpace, 180),
    rule("M1.d", "5.16 Metal1", Layer::Metal1, RuleKind::MinArea, 90_000),
    rule("Mn.a", "5.17 Metal(n=2-5)", Layer::Metal2, RuleKind::MinWidth, 200),
    rule("Mn.b", "5.17 Metal(n=2-5)", Layer::Metal2, RuleKind::MinSpace, 210),
    rule("Mn.d", "5.17 Metal(n=2-5)", Layer::Metal2, RuleKind::MinArea, 144_000),
    rule("Mn.a", "5.17 Metal(n=2-5)", Layer::Metal3, RuleKind::MinWidth, 200),
    rule("Mn.b", "5.17 Metal(n=2-5)", Layer::Metal3, RuleKind::MinSpace, 210),
    rule("Mn.d", "5.17 Metal(n=2-5)", Layer::Metal3, RuleKind::MinArea, 144_000),
    rule("Mn.a", "5.17 Metal(n=2-5)", Layer::Metal4, RuleKind::MinWidth, 200),
    rule("Mn.b", "5.17 Metal(n=2-5)", Layer::Metal4, RuleKind::MinSpace, 210),
    rule("Mn.d", "5.17 Metal(n=2-5)", Layer::Metal4, RuleKind::MinArea, 144_000),
    rule("Mn.e", "5.17 Metal(n=2-5)", Layer::Metal2, RuleKind::WideSpace, 240),
    rule("Mn.e", "5.17 Metal(n=2-5)", Layer::Metal3, RuleKind::WideSpace, 240),
    rule("Mn.e", "5.17 Metal(n=2-5)", Layer::Metal4, RuleKind::WideSpace, 240),
    rule("Mn.e", "5.17 Metal(n=2-5)", Layer::Metal5, RuleKind::WideSpace, 240),
    rule("Mn.a", "5.17 Metal(n=2-5)", Layer::Metal5, RuleKind::MinWidth, 200),
    rule("Mn.b", "5.17 Metal(n=2-5)", Layer::Metal5, RuleKind::MinSpace, 210),
    rule("Mn.d", "5.17 Metal(n=2-5)", Layer::Metal5, RuleKind::MinArea, 144_000),
    rule("V1.a", "5.19 Via1", Layer::Via1, RuleKind::ExactWidth, 190),
    rule("V1.b", "5.19 Via1", Layer::Via1, RuleKind::MinSpace, 220),
    rule("V1.c", "5.19 Via1", Layer::Metal1, RuleKind::Enclosure, 10),
    rule("V1.c1", "5.19 Via1", Layer::Metal1, RuleKind::EndEnclosure, 50),
    rule("Vn.a", "5.20 Via(n=2-4)", Layer::Via2, RuleKind::ExactWidth, 190),
    rule("Vn.b", "5.20 Via(n=2-4)", Layer::Via2, RuleKind::MinSpace, 220),
    rule("Vn.a", "5.20 Via(n=2-4)", Layer::Via3, RuleKind::ExactWidth, 190),
    rule("Vn.b", "5.20 Via(n=2-4)", Layer::Via3, RuleKind::MinSpace, 220),
    rule("Vn.a", "5.20 Via(n=2-4)", Layer::Via4, RuleKind::ExactWidth, 190),
    rule("Vn.b", "5.20 Via(n=2-4)", Layer::Via4, RuleKind::MinSpace, 220),
    rule("Vn.c", "5.20 Via(n=2-4)", Layer::Metal2, RuleKind::Enclosure, 5),
    rule("Vn.c1", "5.20 Via(n=2-4)", Layer::Metal2, RuleKind::EndEnclosure, 50),
    rule("Vn.c", "5.20 Via(n=2-4)", Layer::Metal3, RuleKind::Enclosure, 5),
    rule("Vn.c1", "5.20 Via(n=2-4)", Layer::Metal3, RuleKind::EndEnclosure, 50),
    rule("Vn.c", "5.20 Via(n=2-4)", Layer::Metal4, RuleKind::Enclosure, 5),
    rule("Vn.c1", "5.20 Via(n=2-4)", Layer::Metal4, RuleKind::EndEnclosure, 50),
    rule("Mn.c", "5.17 Metal(n=2-5)", Layer::Metal5, RuleKind::Enclosure, 5),
    rule("Mn.c1", "5.17 Metal(n=2-5)", Layer::Metal5, RuleKind::EndEnclosure, 50),
    rule("TV1.a", "5.21 TopVia1", Layer::TopVia1, RuleKind::ExactWidth, 420),
    rule("TV1.b", "5.21 TopVia1", Layer::TopVia1, RuleKind::MinSpace, 420),
    rule("TV1.c", "5.21 TopVia1", Layer::Metal5, RuleKind::EndEnclosure, 100),
    rule("TV1.d", "5.21 TopVia1", Layer::TopMetal1, RuleKind::EndEnclosure, 420),
    rule("TM1.a", "5.22 TopMetal1", Layer::TopMetal1, RuleKind::MinWidth, 1640),
    rule("TM1.b", "5.22 TopMetal1", Layer::TopMetal1, RuleKind::MinSpace, 1640),
];

const fn rule(name: &'static str, section: &'static str, layer: Layer, kind: RuleKind, nm: i64) -> Rule {
    Rule { name, section, layer, kind, nm }
}

/// The value of a rule, which the table must hold.
pub fn value(layer: Layer, kind: RuleKind) -> i64 {
    RULES
        .iter()
        .find(|r| r.layer == layer && r.kind == kind)
        .map(|r| r.nm)
        .unwrap_or_else(|| panic!("rule table has no {kind:?} for {}", layer.name()))
}

/// Refuses a wire narrower than its layer's minimum or off the drawing grid.
pub fn check_width(layer: Layer, width_nm: i64) -> Result<()> {
    if width_nm % GRID_NM != 0 {
        bail!("{} width {width_nm} nm is off the {GRID_NM} nm grid (section 3.1)", layer.name());
    }
    for rule in RULES.iter().filter(|r| r.layer == layer) {
        match rule.kind {
            RuleKind::MinWidth if width_nm < rule.nm => {
                bail!("{} width {width_nm} nm is under {} ({} nm, section {})", layer.name(), rule.name, rule.nm, rule.section)
            }
            RuleKind::ExactWidth if width_nm != rule.nm => {
                bail!("{} width {width_nm} nm is not {} ({} nm, section {})", layer.name(), rule.name, rule.nm, rule.section)
            }
            _ => {}
        }
    }
    Ok(())
}

/// Refuses a gap under its layer's minimum spacing.
pub fn check_space(layer: Layer, space_nm: i64) -> Result<()> {
    let min = value(layer, RuleKind::MinSpace);
    if space_nm < min {
        bail!("{} space {space_nm} nm is under the minimum of {min} nm", layer.name());
    }
    Ok(())
}

/// Wire and via-stack dimensions that the router draws with.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Geometry {
    /// Track pitch, the same on every routing metal.
    pub pitch: i64,
    /// Wire width on Metal1 to Metal4.
    pub wire: i64,
    /// Cut size and the square landing pad drawn around each cut.
    pub cut: i64,
    pub pad: i64,
}

impl Geometry {
    /// Pitch and pad sizes derived from the table, checked against it.
    pub fn from_rules() -> Result<Geometry> {
        let cut = value(Layer::Via1, RuleKind::ExactWidth);
        let end = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4]
            .iter()
            .map(|l| value(*l, RuleKind::EndEnclosure))
            .max()
            .unwrap_or(0);
        // a square pad keeps the end enclosure on all four sides, and its area
        // keeps Mn.d when a stack leaves it alone on a metal
        let mut pad = cut + 2 * end;
        let area_min = value(Layer::Metal2, RuleKind::MinArea);
        while pad * pad < area_min {
            pad += GRID_NM;
        }
        let wire = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4]
            .iter()
            .map(|l| value(*l, RuleKind::MinWidth))
            .max()
            .unwrap_or(0);
        let space = [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4]
            .iter()
            .map(|l| value(*l, RuleKind::MinSpace))
            .max()
            .unwrap_or(0);
        let via_space = value(Layer::Via1, RuleKind::MinSpace);
        // pads on neighbouring tracks must clear each other, and cuts too
        let mut pitch = (pad + space).max(cut + via_space);
        pitch = (pitch + 4 * GRID_NM - 1) / (4 * GRID_NM) * (4 * GRID_NM);
        let geometry = Geometry { pitch, wire, cut, pad };
        for layer in ROUTING_METALS {
            check_width(layer, wire)?;
            check_width(layer, pad)?;
            check_space(layer, pitch - pad)?;
        }
        check_width(Layer::Via1, cut)?;
        Ok(geometry)
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn width_just_under_each_minimum_is_refused() {
        for rule in RULES.iter().filter(|r| r.kind == RuleKind::MinWidth) {
            assert!(check_width(rule.layer, rule.nm).is_ok(), "{}", rule.name);
            assert!(check_width(rule.layer, rule.nm - GRID_NM).is_err(), "{}", rule.name);
        }
    }

    #[test]
    fn via_of_any_other_size_is_refused() {
        for rule in RULES.iter().filter(|r| r.kind == RuleKind::ExactWidth) {
            assert!(check_width(rule.layer, rule.nm).is_ok());
            assert!(check_width(rule.layer, rule.nm - GRID_NM).is_err());
            assert!(check_width(rule.layer, rule.nm + GRID_NM).is_err());
        }
    }

    #[test]
    fn space_just_under_minimum_is_refused() {
        assert!(check_space(Layer::Metal1, 180).is_ok());
        assert!(check_space(Layer::Metal1, 175).is_err());
        assert!(check_space(Layer::Metal3, 205).is_err());
    }

    #[test]
    fn off_grid_width_is_refused() {
        assert!(check_width(Layer::Metal2, 203).is_err());
    }

    #[test]
    fn router_geometry_keeps_the_table() {
        let g = Geometry::from_rules().unwrap();
        assert_eq!(g.cut, 190);
        assert!(g.pad >= 190 + 2 * 50);
        assert!(g.pad * g.pad >= 144_000);
        assert_eq!(g.pitch, 600);
        assert!(g.pitch - g.pad >= 210);
        assert_eq!(g.pitch % GRID_NM, 0);
    }

    #[test]
    fn every_rule_names_its_section() {
        for rule in RULES {
            assert!(rule.section.split_whitespace().next().unwrap().contains('.'), "{}", rule.name);
        }
    }
}
