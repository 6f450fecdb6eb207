//! Names by which the tool's own decks reach into the cell.

/// The cell's instance line, its ground on node 0
pub const INSTANCE: &str = "Xdut VCC 0 RFIN RFOUT hh_tripler";

/// A vector that a deck reads from the cell, with the name the deck gives it
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Probe {
    pub name: &'static str,
    pub expression: &'static str,
}

impl Probe {
    /// Control line that defines the vector under its name
    pub fn let_line(&self) -> String {
        format!("let {} = {}\n", self.name, self.expression)
    }
}

/// Mirror output NB, the top of the base feeds
pub const MIRROR_OUTPUT: Probe = Probe { name: "vnb", expression: "v(xdut.nb)" };
/// Core base B3
pub const CORE_BASE: Probe = Probe { name: "vb3", expression: "v(xdut.b3)" };
/// Core collector C3, which is also the core's Vce
pub const CORE_COLLECTOR: Probe = Probe { name: "vce3", expression: "v(xdut.c3)" };
/// Core current, read as the emitter current of the cascode Q4
pub const CORE_CURRENT: Probe = Probe { name: "iq", expression: "-@q.xdut.xq4.qnpn13g2[ie]" };

pub const PROBES: [Probe; 4] = [MIRROR_OUTPUT, CORE_BASE, CORE_COLLECTOR, CORE_CURRENT];

#[cfg(test)]
mod tests {
    use super::*;

    fn bench(name: &str) -> String {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("benches").join(name);
        std::fs::read_to_string(&path).unwrap_or_else(|error| panic!("{}: {error}", path.display()))
    }

    #[test]
    fn benches_use_the_same_names() {
        let benches = [bench("op.sp"), bench("harmonic.sp")];
        for text in &benches {
            assert!(text.lines().any(|line| line == INSTANCE), "a bench instantiates the cell otherwise");
        }
        for probe in PROBES {
            let vector = probe.expression.trim_start_matches('-');
            assert!(benches.iter().any(|text| text.contains(vector)), "no bench reads {vector}");
        }
    }

    #[test]
    fn probes_reach_into_the_instance() {
        let instance = INSTANCE.split_whitespace().next().unwrap().to_ascii_lowercase();
        for probe in PROBES {
            assert!(probe.expression.contains(&format!("{instance}.")), "{probe:?}");
        }
        assert_eq!(CORE_BASE.let_line(), "let vb3 = v(xdut.b3)\n");
    }
}
