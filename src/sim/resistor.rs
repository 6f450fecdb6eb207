//! R4 as the kit's rppd model makes it at a corner and temperature, against its drawn value.
//! The drawn value is the resistance that the tool writes for a geometry, from the kit's
//! typical sheet at the model's reference temperature. An operating point of the drawn device
//! alone at the corner and temperature, over the same run at typ and that reference, gives the
//! factor between the two.

use std::path::{Path, PathBuf};

use anyhow::{bail, ensure, Result};

use crate::circuit::Kind;
use crate::netlist::micro_number;
use crate::sim::corners::Corner;
use crate::sim::ngspice;

/// Temperature of the drawn value. res_rppd sets no tnom, so the r3_cmc model's default of
/// 27 C holds, and `Kind::resistance_ohm` matches ngspice at typ and 27 C.
pub const DRAWN_TEMP_C: f64 = 27.0;
/// Where the operating point writes the device's resistance in its run folder
const FIGURES: &str = "resistor.txt";
const RESISTANCE: &str = "r_ohm";

/// One rppd geometry at a corner and temperature and at its drawn reference, under the same bias
#[derive(Debug, Clone, PartialEq)]
pub struct Scale {
    pub corner_ohm: f64,
    pub drawn_ohm: f64,
    pub run: PathBuf,
}

impl Scale {
    pub fn new(corner_ohm: f64, drawn_ohm: f64, run: &Path) -> Result<Scale> {
        for (name, ohm) in [("at the corner", corner_ohm), ("drawn", drawn_ohm)] {
            ensure!(ohm.is_finite() && ohm > 0.0, "the rppd {name} reads {ohm} Ohm in {}", run.display());
        }
        Ok(Scale { corner_ohm, drawn_ohm, run: run.to_path_buf() })
    }

    /// Resistance at the corner over the drawn resistance
    pub fn factor(&self) -> f64 {
        self.corner_ohm / self.drawn_ohm
    }

    pub fn to_drawn(&self, corner_ohm: f64) -> f64 {
        corner_ohm / self.factor()
    }

    pub fn at_corner(&self, drawn_ohm: f64) -> f64 {
        drawn_ohm * self.factor()
    }
}

/// The kit's typical sections, with the supply of `corner`
fn typical(corner: &Corner) -> Corner {
    Corner { name: "typ".into(), process: "tt".into(), hbt: None, res: None, cap: None, ..corner.clone() }
}

/// The operating point of one rppd between two held nodes, its bulk on ground
pub fn deck(kind: &Kind, corner: &Corner, temp_c: f64, plus_v: f64, minus_v: f64) -> Result<String> {
    let Kind::Rppd { width_um, length_um, bends } = kind else { bail!("{kind:?} is not an rppd") };
    ensure!(plus_v != minus_v, "the rppd is biased at {plus_v} V on both ends");
    let mut deck = String::from("one rppd at a corner and temperature\n");
    deck.push_str(&corner.lib_lines());
    deck.push_str(ngspice::OPTIONS);
    deck.push_str(&format!(".temp {temp_c}\n"));
    deck.push_str(&format!("Vplus plus 0 {plus_v}\nVminus minus 0 {minus_v}\n"));
    deck.push_str(&format!(
        "XR plus minus 0 rppd w={}u l={}u m=1 b={bends}\n",
        micro_number(*width_um),
        micro_number(*length_um)
    ));
    deck.push_str(".control\nset num_threads = 1\nop\n");
    deck.push_str(&format!("let {RESISTANCE} = (v(plus) - v(minus)) / -i(vplus)\nprint {RESISTANCE} > {FIGURES}\n.endc\n.end\n"));
    Ok(deck)
}

/// The resistance that a finished run folder holds
pub fn read_resistance(dir: &Path) -> Result<f64> {
    let ohm = ngspice::read_values(&dir.join(FIGURES))?.get(RESISTANCE)?;
    ensure!(ohm > 0.0, "the rppd reads {ohm} Ohm in {}", dir.display());
    Ok(ohm)
}

/// Runs the device at the corner and temperature and at typ and 27 C, each in a folder of its
/// own under `dir`, both biased from `plus_v` to `minus_v`.
pub fn measure(dir: &Path, kind: &Kind, corner: &Corner, temp_c: f64, plus_v: f64, minus_v: f64) -> Result<Scale> {
    let at_corner = dir.join("corner");
    let drawn = dir.join("drawn");
    ngspice::run_deck(&at_corner, &deck(kind, corner, temp_c, plus_v, minus_v)?)?;
    ngspice::run_deck(&drawn, &deck(kind, &typical(corner), DRAWN_TEMP_C, plus_v, minus_v)?)?;
    Scale::new(read_resistance(&at_corner)?, read_resistance(&drawn)?, dir)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn slow() -> Corner {
        Corner {
            name: "slow".into(),
            process: "ss".into(),
            vdd: 2.375,
            temp: 25.0,
            hbt: Some("wcs".into()),
            res: Some("wcs".into()),
            cap: Some("wcs".into()),
        }
    }

    /// The design's R4, 115 kOhm in eight segments of 0.5 um
    fn r4() -> Kind {
        Kind::Rppd { width_um: 0.5, length_um: 27.635, bends: 7 }
    }

    #[test]
    fn the_factor_converts_both_ways() {
        let scale = Scale::new(129e3, 115e3, Path::new("run")).unwrap();
        assert!((scale.factor() - 129.0 / 115.0).abs() < 1e-12);
        assert!((scale.to_drawn(185.7e3) - 185.7e3 * 115.0 / 129.0).abs() < 1e-6);
        assert!((scale.at_corner(scale.to_drawn(185.7e3)) - 185.7e3).abs() < 1e-6);
        assert!(Scale::new(0.0, 115e3, Path::new("run")).is_err());
        assert!(Scale::new(129e3, f64::NAN, Path::new("run")).is_err());
    }

    #[test]
    fn the_deck_holds_the_corner_and_the_device() {
        let deck = deck(&r4(), &slow(), 125.0, 1.459, 0.7534).unwrap();
        assert!(deck.contains(".lib cornerRES.lib res_wcs\n"), "{deck}");
        assert!(deck.contains(".temp 125\n"), "{deck}");
        assert!(deck.contains("XR plus minus 0 rppd w=0.5u l=27.635u m=1 b=7\n"), "{deck}");
        let typical = super::deck(&r4(), &typical(&slow()), DRAWN_TEMP_C, 1.459, 0.7534).unwrap();
        assert!(typical.contains(".lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.lib cornerMOShv.lib mos_tt\n"), "{typical}");
        assert!(typical.contains(".temp 27\n"), "{typical}");
        assert!(super::deck(&Kind::Npn13g2 { nx: 1 }, &slow(), 125.0, 1.0, 0.0).is_err());
        assert!(super::deck(&r4(), &slow(), 125.0, 0.8, 0.8).is_err());
    }

    #[test]
    fn the_factor_at_slow_and_125_c_matches_the_kit_by_hand() {
        // Kit values, /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models:
        //   cornerRES.lib, sections res_typ and res_wcs: rsh_rppd = 260.0 and 286.0 Ohm/sq
        //   resistors_mod.lib, .model res_rppd r3_cmc: rsh = rsh_rppd, xw = 0.006 um,
        //     tc1 = 170e-6 /K, tc2 = 0.4e-6 /K^2, tc1rc = -950e-6 /K, rc = rz
        //   resistors_mod.lib, .subckt rppd: weff = w + 0.006 um, kappa = 1.85, ps = 0.18 um,
        //     leff = (b + 1) l + (2 / kappa weff + ps) b, rz = rzspec / w with rzspec = 35e-6
        //     Ohm m, and c1 = c2 = 1, so one rz at each end
        //   r3_cmc.va: tnom = 27 C, R = rsh leff / (weff + xw) (1 + tc1 dT + tc2 dT^2) for the
        //     body and rc (1 + tc1rc dT) for each end
        // The depletion term (dfinf = 1e-4, dp = 1000 V) moves R by under 0.01 % at these biases.
        let (width, length, bends) = (0.5, 27.635, 7.0);
        let weff = width + 0.006;
        let leff = (bends + 1.0) * length + (2.0 / 1.85 * weff + 0.18) * bends;
        let squares = leff / (weff + 0.006);
        let ends = 2.0 * 35e-6 / (width * 1e-6);
        let at = |sheet: f64, temp: f64| {
            let dt = temp - 27.0;
            sheet * squares * (1.0 + 170e-6 * dt + 0.4e-6 * dt * dt) + ends * (1.0 - 950e-6 * dt)
        };
        // 286 * 441.74 sq * 1.02050 + 140 * 0.9069 = 129,052 Ohm; 260 * 441.74 + 140 = 114,990 Ohm
        let (hand_corner, hand_drawn) = (at(286.0, 125.0), at(260.0, 27.0));
        assert!((hand_corner / 129_052.0 - 1.0).abs() < 1e-4 && (hand_drawn / 114_990.0 - 1.0).abs() < 1e-4, "{hand_corner} {hand_drawn}");

        let folder = tempfile::tempdir().unwrap();
        let scale = measure(folder.path(), &r4(), &slow(), 125.0, 1.459, 0.7534).unwrap();
        assert!((scale.factor() / (hand_corner / hand_drawn) - 1.0).abs() < 5e-3, "{} against {}", scale.factor(), hand_corner / hand_drawn);
        assert!((scale.corner_ohm / hand_corner - 1.0).abs() < 5e-3, "{}", scale.corner_ohm);
        assert!((scale.drawn_ohm / r4().resistance_ohm().unwrap() - 1.0).abs() < 1e-3, "{}", scale.drawn_ohm);
    }

    #[test]
    fn a_missing_or_garbled_run_fails() {
        let folder = tempfile::tempdir().unwrap();
        assert!(read_resistance(folder.path()).is_err());
        std::fs::write(folder.path().join(FIGURES), "r_ohm = 1.2e+05x\n").unwrap();
        assert!(read_resistance(folder.path()).is_err());
        std::fs::write(folder.path().join(FIGURES), "r_ohm = -1.2e+05\n").unwrap();
        assert!(read_resistance(folder.path()).is_err());
        std::fs::write(folder.path().join(FIGURES), "i_a = 1.2e-05\n").unwrap();
        assert!(read_resistance(folder.path()).is_err());
        // a section that the kit lacks stops ngspice
        let nokit = Corner { res: Some("nokit".into()), ..slow() };
        assert!(measure(&folder.path().join("nokit"), &r4(), &nokit, 125.0, 1.459, 0.7534).is_err());
    }
}
