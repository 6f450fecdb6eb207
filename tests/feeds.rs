//! The own extraction and the benches' inductance step, on a netlist in the form of sign-off's
//! extraction with the wires bench's figures of this release's drawing.

use hone_harmonic::design::Design;
use hone_harmonic::spice::Subckt;
use hone_harmonic::tripler::extraction::{self, star, Feeds};
use hone_harmonic::tripler::probes;
use hone_harmonic::tripler::wires::{FeedFigure, Report, UnitFigure};
use std::collections::BTreeSet;
use std::path::Path;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn magic() -> Subckt {
    Subckt::read(&root().join("tests/cases/netlist/extraction_form.spice"), "hh_tripler").unwrap()
}

fn cell() -> hone_harmonic::circuit::Cell {
    hone_harmonic::tripler::build(&Design::load(&root().join("design/tripler.toml")).unwrap())
}

// figures of `hone-harmonic wires` on this release's drawing
fn report() -> Report {
    let feed = |name, net, typical_ohm, high_ohm, ph| FeedFigure {
        name,
        net,
        from: String::new(),
        to: String::new(),
        typical_ohm,
        high_ohm: Some(high_ohm),
        ph,
    };
    let mut units = Vec::new();
    for (feed, figures) in [
        ("base", [(2.4503, 5.0, 8.59), (2.4509, 5.0, 8.59), (2.4509, 5.0, 8.59), (2.4503, 5.0, 8.59)]),
        ("collector", [(1.90, 3.84, 10.11), (1.85, 3.80, 4.65), (1.85, 3.80, 4.65), (1.90, 3.84, 10.11)]),
        ("emitter", [(0.269, 0.462, 2.05), (0.190, 0.329, 2.05), (0.213, 0.373, 2.05), (0.336, 0.560, 2.05)]),
    ] {
        for (unit, (ohm, high, ph)) in ["Q3A", "Q3B", "Q3C", "Q3D"].into_iter().zip(figures) {
            units.push(UnitFigure { feed, unit: unit.into(), ohm, high_ohm: Some(high), length_um: 10.0, ph });
        }
    }
    Report {
        feeds: vec![
            feed("rfin", "RFIN", 0.0357, 0.0418, Some(0.80)),
            feed("base", "B3", 0.729, 1.45, Some(4.37)),
            feed("r4_feed", "B3", 65.7, 126.0, None),
            feed("collector", "C3", 0.783, 1.58, Some(3.43)),
            feed("rfout", "RFOUT", 0.189, 0.354, Some(1.27)),
            feed("emitter", "VSS", 0.104, 0.208, Some(0.51)),
        ],
        units,
    }
}

const DRAWING: (&str, &str) = ("build/gds/hh_tripler.gds", "0123456789abcdef");

fn own() -> (Subckt, Feeds) {
    extraction::extract(&magic(), &cell(), &report(), "tests/cases/netlist/extraction_form.spice", DRAWING).unwrap()
}

#[test]
fn shorted_feeds_give_back_signoffs_netlist() {
    let (own, feeds) = own();
    assert_eq!(feeds.split.len(), 1);
    assert_eq!((feeds.split[0].instance.as_str(), &feeds.split[0].units[..]), ("XQ3", &["XQ3A", "XQ3B", "XQ3C", "XQ3D"].map(String::from)[..]));
    // three resistors of single feeds and three stars of a trunk and four branches
    assert_eq!(feeds.element.len(), 3 + 3 * 5);
    let names: BTreeSet<String> = feeds.element.iter().map(|e| e.name.clone()).collect();
    let existing = magic().nodes();
    let shorted = own.shorted(&names, |n| existing.contains(n)).unwrap();
    extraction::merged(&shorted, &feeds.split).unwrap().same_as(&magic()).unwrap();
    // the units stay apart until they are merged
    assert!(shorted.same_as(&magic()).is_err());
    let unit = own.element("XQ3C").unwrap();
    assert_eq!(unit.nodes, ["collector_q3c", "base_q3c", "emitter_q3c", "VSS"]);
    assert_eq!(own.element("XQ4").unwrap().nodes, ["rfout_q4", "vb4", "c3", "VSS"]);
}

#[test]
fn each_feed_keeps_the_solvers_figures() {
    let (own, feeds) = own();
    let report = report();
    for (feed, ohm) in [("rfin", 0.0357), ("base", 0.729), ("r4_feed", 65.7), ("collector", 0.783), ("rfout", 0.189), ("emitter", 0.104)] {
        let (lumped, _) = feeds.lumped(feed).unwrap();
        assert!((lumped / ohm - 1.0).abs() < 1e-6, "{feed}: {lumped}");
    }
    // a hand value: the base star's trunk t from t + (2.4506 - t) / 4 = 0.729
    let trunk = feeds.element.iter().find(|e| e.name == "Rbase").unwrap().ohm;
    assert!((trunk - (0.729 - 2.4506 / 4.0) / 0.75).abs() < 2e-4, "{trunk}");
    extraction::check(&magic(), &own, &feeds, &report).unwrap();
    // the emitter's inductance has no trunk: 0.51 pH lies under the units' 2.05 pH in parallel
    let (_, henry) = feeds.lumped("emitter").unwrap();
    assert!((henry / 0.51e-12 - 1.0).abs() < 1e-9, "{henry}");
}

#[test]
fn a_feed_on_the_wrong_unit_fails() {
    let (own, feeds) = own();
    // the base branch of Q3A hung on Q3B's base, leaving Q3A's base open
    let mut wrong = own.clone();
    wrong.elements.iter_mut().find(|e| e.name == "Rbase_q3a").unwrap().nodes[1] = "base_q3b".into();
    let error = extraction::check(&magic(), &wrong, &feeds, &report()).unwrap_err();
    assert!(format!("{error:#}").contains("node for node"), "{error:#}");
    // the collector branches of Q3A and Q3B swapped in value only
    let mut swapped = own.clone();
    for (name, value) in [("Rcollector_q3a", "Rcollector_q3b"), ("Rcollector_q3b", "Rcollector_q3a")] {
        let other = own.element(value).unwrap().rest.clone();
        swapped.elements.iter_mut().find(|e| e.name == name).unwrap().rest = other;
    }
    assert!(extraction::check(&magic(), &swapped, &feeds, &report()).is_err());
    // a wires report that lacks a unit
    let mut short = report();
    short.units.retain(|u| !(u.feed == "emitter" && u.unit == "Q3D"));
    assert!(extraction::extract(&magic(), &cell(), &short, "", DRAWING).is_err());
}

#[test]
fn a_netlist_without_the_merged_core_fails() {
    let text = std::fs::read_to_string(root().join("tests/cases/netlist/extraction_form.spice")).unwrap();
    for (case, edited) in [
        ("core of three emitters", text.replace("XQ3 c3 b3 VSS VSS npn13g2 nx=4", "XQ3 c3 b3 VSS VSS npn13g2 nx=3")),
        ("no CIN", text.replace("X6 b3 RFIN cap_cmim", "X6 b3 RFOUT cap_cmim")),
        ("two CIN", text.replace(".ends", "X99 RFIN b3 cap_cmim l=1u w=1u\n.ends")),
        ("a new node taken", text.replace("Cw0 RFIN VSS", "Cw0 base_star VSS")),
    ] {
        let netlist = Subckt::parse(&edited, "hh_tripler").unwrap();
        assert!(extraction::extract(&netlist, &cell(), &report(), "", DRAWING).is_err(), "{case}");
    }
}

#[test]
fn units_that_magic_keeps_apart_are_split_as_drawn() {
    let text = std::fs::read_to_string(root().join("tests/cases/netlist/extraction_form.spice")).unwrap();
    let merged = "XQ3 c3 b3 VSS VSS npn13g2 nx=4";
    for (case, devices, splits) in [
        ("two of two", "XQ3 c3 b3 VSS VSS npn13g2 nx=2\nX20 c3 b3 VSS VSS npn13g2 nx=2", vec![("XQ3", 2), ("X20", 2)]),
        ("four of one", "X20 c3 b3 VSS VSS npn13g2 nx=1\nX21 c3 b3 VSS VSS npn13g2 nx=1\nX22 c3 b3 VSS VSS npn13g2 nx=1\nX23 c3 b3 VSS VSS npn13g2 nx=1", vec![("X20", 1), ("X21", 1), ("X22", 1), ("X23", 1)]),
    ] {
        let netlist = Subckt::parse(&text.replace(merged, devices), "hh_tripler").unwrap();
        let (own, feeds) = extraction::extract(&netlist, &cell(), &report(), "", DRAWING).unwrap();
        let found: Vec<(&str, usize)> = feeds.split.iter().map(|s| (s.instance.as_str(), s.units.len())).collect();
        assert_eq!(found, splits, "{case}");
        extraction::check(&netlist, &own, &feeds, &report()).unwrap();
    }
    for (case, devices) in [
        ("an odd share", "XQ3 c3 b3 VSS VSS npn13g2 nx=3\nX20 c3 b3 VSS VSS npn13g2 nx=1\nX21 c3 b3 VSS VSS npn13g2 nx=1"),
        ("too few", "XQ3 c3 b3 VSS VSS npn13g2 nx=2\nX20 c3 b3 VSS VSS npn13g2 nx=1"),
    ] {
        let netlist = Subckt::parse(&text.replace(merged, devices), "hh_tripler").unwrap();
        assert!(extraction::extract(&netlist, &cell(), &report(), "", DRAWING).is_err(), "{case}");
    }
}

#[test]
fn a_list_of_another_drawing_is_refused() {
    let (_, mut feeds) = own();
    let folder = tempfile::tempdir().unwrap();
    let gds = folder.path().join("cell.gds");
    std::fs::write(&gds, b"one drawing").unwrap();
    feeds.drawing = gds.display().to_string();
    feeds.fingerprint = extraction::fingerprint(b"one drawing");
    feeds.check_drawing().unwrap();
    std::fs::write(&gds, b"another drawing").unwrap();
    assert!(format!("{:#}", feeds.check_drawing().unwrap_err()).contains("another drawing than"));
    std::fs::remove_file(&gds).unwrap();
    assert!(feeds.check_drawing().is_err());
    // the fingerprint tells one changed byte
    assert_ne!(extraction::fingerprint(b"abc"), extraction::fingerprint(b"abd"));
    assert_eq!(extraction::fingerprint(b""), "cbf29ce484222325");
}

#[test]
fn shorted_inductors_give_back_the_netlist() {
    let (own, feeds) = own();
    let with = extraction::with_inductance(&own, &feeds).unwrap();
    let inductors: BTreeSet<String> = with.elements.iter().filter(|e| e.letter() == 'l').map(|e| e.name.clone()).collect();
    // every feed element but the bias wire to R4 and the emitter's trunk, which has none
    assert_eq!(inductors.len(), feeds.element.len() - 2);
    assert!(feeds.element.iter().filter(|e| e.ph.is_none()).all(|e| e.name == "Rr4_feed" || e.name == "Remitter"));
    let existing = own.nodes();
    with.shorted(&inductors, |n| existing.contains(n)).unwrap().same_as(&own).unwrap();
    let lbase = with.element("Lbase_q3b").unwrap();
    assert_eq!(lbase.nodes, ["base_q3b_wire", "base_q3b"]);
    assert_eq!(with.element("Rbase_q3b").unwrap().nodes, ["base_star", "base_q3b_wire"]);
    // the feeds' inductance with every unit joined, against the wires bench
    for (feed, ph) in [("base", 4.37), ("collector", 3.43), ("rfout", 1.27), ("rfin", 0.80)] {
        let (_, henry) = feeds.lumped(feed).unwrap();
        assert!((henry * 1e12 / ph - 1.0).abs() < 1e-6, "{feed}: {henry}");
    }
}

#[test]
fn the_inductance_step_refuses_another_netlist() {
    let (own, feeds) = own();
    // sign-off's own netlist carries no feeds
    assert!(extraction::with_inductance(&magic(), &feeds).is_err());
    // a resistor of another value than listed
    let mut other = own.clone();
    other.elements.iter_mut().find(|e| e.name == "Rcollector").unwrap().rest = vec!["0.5".into()];
    assert!(extraction::with_inductance(&other, &feeds).is_err());
    // a list that names a unit the netlist lacks
    let mut list = feeds.clone();
    list.split[0].units.push("XQ3E".into());
    assert!(extraction::with_inductance(&own, &list).is_err());
}

#[test]
fn the_finder_sees_the_same_units_with_and_without_feeds() {
    let (own, feeds) = own();
    let names: BTreeSet<String> = feeds.element.iter().map(|e| e.name.clone()).collect();
    let existing = magic().nodes();
    let apart = own.shorted(&names, |n| existing.contains(n)).unwrap();
    let with = extraction::with_inductance(&own, &feeds).unwrap();
    let units = |netlist: &Subckt| {
        let core = probes::find_core(&netlist.text()).unwrap();
        (core.units.iter().map(|u| u.name.clone()).collect::<Vec<_>>(), core.cascode.name.clone(), core.base_capacitance_f)
    };
    let (plain, cascode, base) = units(&apart);
    assert_eq!(plain, ["XQ3A", "XQ3B", "XQ3C", "XQ3D"]);
    assert_eq!(cascode, "XQ4");
    assert_eq!(units(&own), (plain.clone(), cascode.clone(), base));
    assert_eq!(units(&with), (plain, cascode, base));
    // the wiring capacitance on B3 of the netlist: 2, 25, 1 and 1 fF
    let magic_base = probes::find_core(&magic().text()).unwrap().base_capacitance_f;
    assert!((base / magic_base - 1.0).abs() < 1e-12 && (base - 29e-15).abs() < 1e-24, "{base}");
}

#[test]
fn star_fits_at_and_past_its_limits() {
    let star_of = |lumped, own: &[f64]| star(lumped, own);
    // unequal branches in both orders
    let a = star_of(0.783, &[1.90, 1.85, 1.85, 1.90]).unwrap();
    let b = star_of(0.783, &[1.85, 1.90, 1.90, 1.85]).unwrap();
    assert!((a.trunk - b.trunk).abs() < 1e-12 && (a.lumped() - 0.783).abs() < 1e-9);
    assert!((a.branches[0] - b.branches[1]).abs() < 1e-12);
    // the joined value just under the least of the units, and at it
    // t + (1 - t)(2 - t) / (3 - 2t) = 0.999, with u = 1 - t: u^2 = 0.001 (1 + 2u), u = 0.03264
    let near = star_of(0.999, &[1.0, 2.0]).unwrap();
    assert!((near.trunk - 0.96736).abs() < 1e-5 && (near.lumped() - 0.999).abs() < 1e-9, "{near:?}");
    assert!(star_of(1.0, &[1.0, 2.0]).is_err());
    // just under the units in parallel: no trunk, branches scaled down
    let scaled = star_of(0.49, &[1.0, 1.0]).unwrap();
    assert_eq!(scaled.trunk, 0.0);
    assert!((scaled.lumped() - 0.49).abs() < 1e-12 && (scaled.branches[0] - 0.98).abs() < 1e-12);
    // and just over it
    let trunk = star_of(0.51, &[1.0, 1.0]).unwrap();
    assert!((trunk.trunk - 0.02).abs() < 1e-9, "{trunk:?}");
    for (case, lumped, own) in [("one branch", 0.5, vec![1.0]), ("zero", 0.0, vec![1.0, 1.0]), ("negative", 0.5, vec![1.0, -1.0]), ("nan", f64::NAN, vec![1.0, 1.0])] {
        assert!(star_of(lumped, &own).is_err(), "{case}");
    }
}

#[test]
fn network_resistance_matches_a_hand_value() {
    let r = |a: &str, b: &str, ohm: f64| (a.to_string(), b.to_string(), ohm);
    // 1 Ohm trunk to a star of 2 and 4 Ohm: 1 + 2 * 4 / 6
    let network = [r("a", "s", 1.0), r("s", "x", 2.0), r("s", "y", 4.0)];
    let joined = extraction::network_ohm(&network, &["a".into()], &["x".into(), "y".into()]).unwrap();
    assert!((joined - (1.0 + 8.0 / 6.0)).abs() < 1e-12, "{joined}");
    // one end, the other left open
    let x = extraction::network_ohm(&network, &["a".into()], &["x".into()]).unwrap();
    let y = extraction::network_ohm(&network, &["y".into()], &["a".into()]).unwrap();
    assert!((x - 3.0).abs() < 1e-12 && (y - 5.0).abs() < 1e-12, "{x} {y}");
    assert!(extraction::network_ohm(&network, &["a".into()], &["z".into()]).is_err());
    assert!(extraction::network_ohm(&[r("a", "b", 1.0), r("c", "d", 1.0)], &["a".into()], &["d".into()]).is_err());
    assert!(extraction::network_ohm(&[r("a", "b", 0.0)], &["a".into()], &["b".into()]).is_err());
}

#[test]
fn the_feed_list_reads_back() {
    let (_, feeds) = own();
    let text = feeds.text("the test").unwrap();
    assert!(text.starts_with("# written by the test; not committed\n"));
    let path = std::env::temp_dir().join(format!("feeds-{}.toml", std::process::id()));
    std::fs::write(&path, &text).unwrap();
    assert_eq!(Feeds::read(&path).unwrap(), feeds);
    std::fs::write(&path, text.replace("ohm = ", "ohms = ")).unwrap();
    assert!(Feeds::read(&path).is_err());
    std::fs::remove_file(&path).unwrap();
    assert!(Feeds::read(&path).is_err());
}
