//! The hh_tripler schematic: a cascoded beta-helper mirror biasing a cascode npn13G2 core.

use crate::circuit::{cmim_for, rppd_for, Cell, Direction, Kind};
use crate::design::Design;
use super::feeds;
use crate::layout::resistance::{End, Feed};

/// Longest rppd segment outside the mirror, so that a resistor folds into a compact block.
const MAX_SEGMENT_UM: f64 = 20.0;
/// Substrate ties spread over the device field.
pub const SUBSTRATE_TIES: usize = 4;
pub const TIE_WIDTH_UM: f64 = 1.0;
pub const TIE_LENGTH_UM: f64 = 4.0;

/// The RF feeds whose drawn resistance and inductance the wires bench reports, by the names
/// it prints them under. Sign-off extracts capacitance only, since Magic's wire resistance
/// joins each HBT terminal at one point of its net and so misplaces the feeds of B3, C3 and
/// RFOUT.
pub const RF_FEEDS: [(&str, Feed); 6] = [
    (feeds::RFIN, Feed { net: "RFIN", from: End::Pin, to: End::Device("CIN") }),
    (feeds::BASE, Feed { net: "B3", from: End::Device("CIN"), to: End::Device("Q3") }),
    ("r4_feed", Feed { net: "B3", from: End::Device("CIN"), to: End::Device("R4") }),
    (feeds::COLLECTOR, Feed { net: "C3", from: End::Device("Q3"), to: End::Device("Q4") }),
    (feeds::RFOUT, Feed { net: "RFOUT", from: End::Device("Q4"), to: End::Pin }),
    (feeds::EMITTER, Feed { net: "VSS", from: End::Device("Q3"), to: End::Pin }),
];

pub fn build(design: &Design) -> Cell {
    let mut cell = Cell::new(
        &design.cell,
        &[
            ("VCC", Direction::Supply),
            ("VSS", Direction::Ground),
            ("RFIN", Direction::Input),
            ("RFOUT", Direction::Output),
        ],
        "VSS",
    );
    let unit = Kind::Npn13g2 { nx: design.core.unit_nx };

    // core units and cascode
    cell.add_units("Q3", unit.clone(), &["C3", "B3", "VSS"], design.core.units);
    cell.add_units("Q4", Kind::Npn13g2 { nx: design.core.cascode_nx }, &["RFOUT", "VB4", "C3"], design.core.cascode_units);

    // cascoded mirror reference and beta helper
    cell.add("Q1", unit.clone(), &["C1", "B1", "VSS"]);
    cell.add("Q1C", unit.clone(), &["HELPER", "VB4", "C1"]);
    cell.add("Q2", unit, &["VCC", "HELPER", "NB"]);

    // base feeds, R3 = m R4 with equal segments so that the ratio tracks
    let m = design.mirror_ratio();
    let r4_ohm = design.mirror.base_feed_kohm * 1e3;
    let width = design.mirror.resistor_width_um;
    let segments_r4 = mirror_segments(design);
    cell.add("R4", rppd_for(r4_ohm, width, segments_r4), &["NB", "B3"]);
    cell.add("R3", rppd_for(m as f64 * r4_ohm, width, m * segments_r4), &["NB", "B1"]);

    // first-cut reference current
    let reference = &design.reference;
    cell.add(
        "RREF",
        folded_rppd(reference.resistor_ohm, reference.resistor_width_um),
        &["VCC", "HELPER"],
    );

    // VB4 stack
    let bias = &design.cascode_bias;
    cell.add("RVB", folded_rppd(bias.top_ohm, bias.resistor_width_um), &["VCC", "VB4"]);
    cell.add("RVS", folded_rppd(bias.series_ohm, bias.resistor_width_um), &["VB4", "VBS"]);
    cell.add("QD1", Kind::Npn13g2 { nx: 1 }, &["VBS", "VBS", "VD"]);
    cell.add("QD2", Kind::Npn13g2 { nx: 1 }, &["VD", "VD", "VSS"]);

    // top plate on the quiet side of each capacitor
    let caps = &design.capacitors;
    cell.add("CIN", cmim_for(caps.input_pf), &["B3", "RFIN"]);
    cell.add("CB4", cmim_for(caps.cascode_base_pf), &["VB4", "VSS"]);
    cell.add("CDEC", cmim_for(caps.decoupling_pf), &["VCC", "VSS"]);

    for index in 0..SUBSTRATE_TIES {
        cell.add(
            &format!("T{}", index + 1),
            Kind::Ptap1 { width_um: TIE_WIDTH_UM, length_um: TIE_LENGTH_UM },
            &["VSS"],
        );
    }
    cell
}

/// R4 segments for the design's segment length, at least one.
pub fn mirror_segments(design: &Design) -> u32 {
    let mirror = &design.mirror;
    let per_segment = Kind::Rppd { width_um: mirror.resistor_width_um, length_um: mirror.segment_length_um, bends: 0 }
        .resistance_ohm()
        .unwrap_or(f64::INFINITY);
    ((mirror.base_feed_kohm * 1e3 / per_segment).round() as u32).max(1)
}

fn folded_rppd(resistance_ohm: f64, width_um: f64) -> Kind {
    let straight = rppd_for(resistance_ohm, width_um, 1);
    let length = match straight {
        Kind::Rppd { length_um, .. } => length_um,
        _ => unreachable!(),
    };
    let segments = (length / MAX_SEGMENT_UM).ceil().max(1.0) as u32;
    rppd_for(resistance_ohm, width_um, segments)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn design() -> Design {
        Design::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/design/tripler.toml"))).unwrap()
    }

    #[test]
    fn first_cut_is_consistent() {
        let cell = build(&design());
        cell.check().unwrap();
        assert_eq!(cell.device("Q3").unwrap().unit_names(), vec!["Q3A", "Q3B", "Q3C", "Q3D"]);
    }

    #[test]
    fn r3_is_m_times_r4() {
        let cell = build(&design());
        let r3 = cell.device("R3").unwrap().kind.resistance_ohm().unwrap();
        let r4 = cell.device("R4").unwrap().kind.resistance_ohm().unwrap();
        assert!((r3 / r4 - 4.0).abs() < 1e-3, "{}", r3 / r4);
        assert!((r4 / 115e3 - 1.0).abs() < 1e-3, "{r4}");
    }

    #[test]
    fn capacitors_hit_their_values() {
        let cell = build(&design());
        let cin = cell.device("CIN").unwrap().kind.capacitance_pf().unwrap();
        assert!((cin - 0.5).abs() < 0.002, "{cin}");
    }
}
