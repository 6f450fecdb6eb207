//! Process corners of the specification, read from its locked limits file, as the kit's
//! ngspice library sections that simulate them.

use anyhow::{Context, Result};
use serde::Deserialize;
use std::path::Path;

pub const LIMITS: &str = "signoff/tripler.limits.toml";

#[derive(Debug, Clone, Deserialize)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    #[serde(default)]
    pub hbt: Option<String>,
    #[serde(default)]
    pub res: Option<String>,
    #[serde(default)]
    pub cap: Option<String>,
}

#[derive(Deserialize)]
struct Limits {
    corner: Vec<Corner>,
}

impl Corner {
    /// The kit's library files and sections for this corner.
    pub fn sections(&self) -> Vec<(&'static str, String)> {
        let pick = |value: &Option<String>| value.clone().unwrap_or_else(|| "typ".to_string());
        vec![
            ("cornerHBT.lib", format!("hbt_{}", pick(&self.hbt))),
            ("cornerRES.lib", format!("res_{}", pick(&self.res))),
            ("cornerCAP.lib", format!("cap_{}", pick(&self.cap))),
            ("cornerMOShv.lib", format!("mos_{}", self.process)),
        ]
    }

    /// The `.lib` lines that load this corner's models.
    pub fn lib_lines(&self) -> String {
        self.sections().iter().map(|(file, section)| format!(".lib {file} {section}\n")).collect()
    }
}

/// Every corner of the limits file.
pub fn read(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the limits file {}; the tool runs from the repository root", path.display()))?;
    let limits: Limits = toml::from_str(&text).with_context(|| format!("the limits file {} is not valid", path.display()))?;
    Ok(limits.corner)
}

/// One corner by name.
pub fn find(path: &Path, name: &str) -> Result<Corner> {
    read(path)?
        .into_iter()
        .find(|c| c.name == name)
        .with_context(|| format!("{} names no corner {name}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn limits() -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join(LIMITS)
    }

    #[test]
    fn slow_moves_every_device() {
        let slow = find(&limits(), "slow").unwrap();
        assert_eq!(slow.vdd, 2.375);
        let sections: Vec<String> = slow.sections().into_iter().map(|(_, s)| s).collect();
        assert_eq!(sections, vec!["hbt_wcs", "res_wcs", "cap_wcs", "mos_ss"]);
    }

    #[test]
    fn typical_is_typical() {
        let typ = find(&limits(), "typ").unwrap();
        let sections: Vec<String> = typ.sections().into_iter().map(|(_, s)| s).collect();
        assert_eq!(sections, vec!["hbt_typ", "res_typ", "cap_typ", "mos_tt"]);
        assert_eq!(read(&limits()).unwrap().len(), 11);
    }

    #[test]
    fn unknown_corner_fails() {
        assert!(find(&limits(), "nokit").is_err());
    }
}
