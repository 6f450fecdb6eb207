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
    #[serde(default)]
    corner: Vec<Corner>,
    #[serde(default)]
    spec: Vec<Row>,
}

#[derive(Deserialize)]
struct Row {
    name: String,
    #[serde(default)]
    at: Option<At>,
    #[serde(default)]
    min: Option<f64>,
    #[serde(default)]
    max: Option<f64>,
}

#[derive(Deserialize)]
struct At {
    #[serde(default)]
    temp: Vec<f64>,
    #[serde(default)]
    fin: Vec<f64>,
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

    /// Models, temperature and supply, as sign-off heads a bench deck
    pub fn bench_head(&self, temp_c: f64) -> String {
        format!("{}.temp {temp_c}\n.param vdd = {}\n", self.lib_lines(), self.vdd)
    }
}

/// Every corner of the limits file.
pub fn read(path: &Path) -> Result<Vec<Corner>> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the limits file {}; the tool runs from the repository root", path.display()))?;
    let limits: Limits = toml::from_str(&text).with_context(|| format!("the limits file {} is not valid", path.display()))?;
    Ok(limits.corner)
}

fn find_row(path: &Path, row: &str) -> Result<Row> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read the limits file {}; the tool runs from the repository root", path.display()))?;
    let limits: Limits = toml::from_str(&text).with_context(|| format!("the limits file {} is not valid", path.display()))?;
    limits.spec.into_iter().find(|r| r.name == row).with_context(|| format!("{} has no row {row}", path.display()))
}

/// The bounds of a row, each None where the row sets none
pub fn row_bounds(path: &Path, row: &str) -> Result<(Option<f64>, Option<f64>)> {
    let found = find_row(path, row)?;
    anyhow::ensure!(found.min.is_some() || found.max.is_some(), "row {row} of {} has no bound", path.display());
    Ok((found.min, found.max))
}

/// The temperatures and input frequencies at which a row of the limits file holds
pub fn row_points(path: &Path, row: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let found = find_row(path, row)?;
    let at = found.at.with_context(|| format!("row {row} of {} names no temperatures or frequencies", path.display()))?;
    anyhow::ensure!(!at.temp.is_empty(), "row {row} of {} names no temperatures", path.display());
    Ok((at.temp, at.fin))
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
    fn prediction_row_holds_at_three_temperatures_and_two_frequencies() {
        let (temps, fins) = row_points(&limits(), "i3_prediction").unwrap();
        assert_eq!(temps, vec![-40.0, 25.0, 125.0]);
        assert_eq!(fins, vec![25e9, 28e9]);
        assert!(row_points(&limits(), "width").is_err());
        let project = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/tripler.toml");
        assert_eq!(row_points(&project, "vce_quiescent").unwrap(), (vec![-40.0, 25.0, 125.0], Vec::new()));
        assert!(row_points(&limits(), "nokit").is_err());
    }

    #[test]
    fn bounds_come_from_either_file() {
        assert_eq!(row_bounds(&limits(), "iq").unwrap(), (Some(2.25), Some(2.75)));
        let project = Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/tripler.toml");
        assert_eq!(row_bounds(&project, "vce_quiescent").unwrap(), (None, Some(1.6)));
        assert_eq!(row_bounds(&project, "helper_loop_margin").unwrap(), (Some(0.77), None));
        assert!(row_bounds(&limits(), "nokit").is_err());
    }

    #[test]
    fn unknown_corner_fails() {
        assert!(find(&limits(), "nokit").is_err());
    }
}
