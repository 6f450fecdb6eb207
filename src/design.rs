//! Targets and first-cut sizes read from design/tripler.toml.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

/// The one process kit the tool draws for.
pub const KIT: &str = "ihp-sg13g2";

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub cell: String,
    pub targets: Targets,
    pub core: Core,
    pub mirror: Mirror,
    pub reference: Reference,
    pub cascode_bias: CascodeBias,
    pub capacitors: Capacitors,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub core_current_ma: f64,
    pub input_power_dbm: f64,
    pub band_ghz: [f64; 2],
    pub vcc_v: f64,
    pub corner: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Core {
    pub units: u32,
    pub unit_nx: u32,
    pub cascode_nx: u32,
    /// Cascode devices in parallel, each of cascode_nx.
    #[serde(default = "one")]
    pub cascode_units: u32,
}

fn one() -> u32 {
    1
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Mirror {
    pub base_feed_kohm: f64,
    pub resistor_width_um: f64,
    pub segment_length_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reference {
    pub resistor_ohm: f64,
    pub resistor_width_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CascodeBias {
    pub top_ohm: f64,
    pub series_ohm: f64,
    pub resistor_width_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Capacitors {
    pub input_pf: f64,
    pub cascode_base_pf: f64,
    pub decoupling_pf: f64,
}

impl Targets {
    /// Band edges and centre, in Hz
    pub fn band_points_hz(&self) -> Vec<f64> {
        let [low, high] = self.band_ghz;
        [low, 0.5 * (low + high), high].iter().map(|g| g * 1e9).collect()
    }
}

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the design file {}", path.display()))?;
        Design::parse(&text).with_context(|| format!("in the design file {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Design> {
        let design: Design = toml::from_str(text).context("the design file is not valid")?;
        design.validate()?;
        Ok(design)
    }

    /// Mirror ratio m, the Q3 emitter area over Q1's (one unit).
    pub fn mirror_ratio(&self) -> u32 {
        self.core.units * self.core.unit_nx
    }

    fn validate(&self) -> Result<()> {
        if self.kit != KIT {
            bail!("kit '{}' is not supported; hone-harmonic draws for {KIT} only", self.kit);
        }
        if self.cell.is_empty() || !self.cell.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            bail!("cell name '{}' must be letters, digits and underscores", self.cell);
        }
        let t = &self.targets;
        positive("targets.core_current_ma", t.core_current_ma)?;
        positive("targets.vcc_v", t.vcc_v)?;
        if !(t.band_ghz[0] > 0.0 && t.band_ghz[1] > t.band_ghz[0]) {
            bail!("targets.band_ghz must rise from a positive lower edge, got {:?}", t.band_ghz);
        }
        // npn13G2 is characterised for Nx = 1 to 10
        for (name, nx) in [("core.unit_nx", self.core.unit_nx), ("core.cascode_nx", self.core.cascode_nx)] {
            if !(1..=10).contains(&nx) {
                bail!("{name} = {nx} is outside the npn13G2 model's range of 1 to 10");
            }
        }
        if self.core.units == 0 || self.core.cascode_units == 0 {
            bail!("core.units and core.cascode_units must be at least 1");
        }
        positive("mirror.base_feed_kohm", self.mirror.base_feed_kohm)?;
        positive("mirror.resistor_width_um", self.mirror.resistor_width_um)?;
        positive("mirror.segment_length_um", self.mirror.segment_length_um)?;
        positive("reference.resistor_ohm", self.reference.resistor_ohm)?;
        positive("reference.resistor_width_um", self.reference.resistor_width_um)?;
        positive("cascode_bias.top_ohm", self.cascode_bias.top_ohm)?;
        positive("cascode_bias.series_ohm", self.cascode_bias.series_ohm)?;
        positive("cascode_bias.resistor_width_um", self.cascode_bias.resistor_width_um)?;
        positive("capacitors.input_pf", self.capacitors.input_pf)?;
        positive("capacitors.cascode_base_pf", self.capacitors.cascode_base_pf)?;
        positive("capacitors.decoupling_pf", self.capacitors.decoupling_pf)?;
        Ok(())
    }
}

fn positive(name: &str, value: f64) -> Result<()> {
    if !(value.is_finite() && value > 0.0) {
        bail!("{name} must be a positive number, got {value}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/design/tripler.toml")).unwrap()
    }

    #[test]
    fn committed_design_reads() {
        let design = Design::parse(&committed()).unwrap();
        assert_eq!(design.mirror_ratio(), 4);
    }

    #[test]
    fn wrong_kit_fails() {
        let text = committed().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\"");
        let error = Design::parse(&text).unwrap_err();
        assert!(format!("{error:#}").contains("nokit"), "{error:#}");
    }

    #[test]
    fn garbled_design_fails() {
        let error = Design::parse("kit = \"ihp-sg13g2\"\n[targets\ncore").unwrap_err();
        assert!(format!("{error:#}").contains("not valid"), "{error:#}");
    }

    #[test]
    fn missing_section_fails() {
        let text = committed().replace("[capacitors]", "[unused]");
        assert!(Design::parse(&text).is_err());
    }

    #[test]
    fn cascode_nx_past_model_range_fails() {
        let text = committed().replace("cascode_nx = 4", "cascode_nx = 11");
        let error = Design::parse(&text).unwrap_err();
        assert!(format!("{error:#}").contains("1 to 10"), "{error:#}");
    }

    #[test]
    fn cascode_units_default_to_one_and_zero_fails() {
        assert_eq!(Design::parse(&committed()).unwrap().core.cascode_units, 1);
        let text = committed().replace("cascode_nx = 4", "cascode_nx = 4\ncascode_units = 0");
        assert!(Design::parse(&text).is_err());
    }

    #[test]
    fn band_points_are_the_edges_and_the_centre() {
        let design = Design::parse(&committed()).unwrap();
        assert_eq!(design.targets.band_points_hz(), vec![25e9, 26.5e9, 28e9]);
    }

    #[test]
    fn missing_file_fails() {
        let error = Design::load(Path::new("/nonexistent/tripler.toml")).unwrap_err();
        assert!(format!("{error:#}").contains("cannot read"), "{error:#}");
    }
}
