// Readers and coherent DFT on files that ngspice itself writes

use std::process::Command;

use hone_harmonic::sim::ngspice::{read_values, read_wrdata};
use hone_harmonic::sim::spectrum::coherent_dft;

// 20 periods of 28 GHz from 300 ns at 64 points per period, where wrdata's eight decimals
// round the time to about 0.2 % of a step. The internal step is held to a quarter of the output
// step, because linearize interpolates and would lower the third harmonic by about 1 % otherwise.
const DECK: &str = "\
reader round trip
B1 a 0 V = 2.5m + 4m*cos(2*pi*28e9*time - 2.1) + 1.25m*cos(2*pi*84e9*time + 0.7)
R1 a 0 1k
.control
set rndseed=1
tran 5.580357142857143e-13 300.7142857142857n 300n 1.3950892857142857e-13
linearize v(a)
wrdata window.txt v(a)
let fin = 28e9
print fin > values.txt
.endc
.end
";

#[test]
fn ngspice_wrdata_and_print_are_read() {
    let folder = tempfile::tempdir().unwrap();
    std::fs::write(folder.path().join("deck.sp"), DECK).unwrap();
    let output = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(folder.path())
        .env("OMP_NUM_THREADS", "1")
        .output()
        .expect("ngspice must be on PATH for this test");
    assert!(
        output.status.success(),
        "ngspice failed: {}",
        String::from_utf8_lossy(&output.stderr)
    );

    let fin = read_values(&folder.path().join("values.txt"))
        .unwrap()
        .get("fin")
        .unwrap();
    assert_eq!(fin, 28e9);
    let data = read_wrdata(&folder.path().join("window.txt")).unwrap();
    let spectrum = coherent_dft(&data.scale, &data.sum_of_traces(), fin, 4).expect("coherent DFT");
    assert_eq!((spectrum.periods, spectrum.points_per_period), (20, 64));
    for (order, amplitude, phase) in [(0, 2.5e-3, 0.0), (1, 4e-3, -2.1), (3, 1.25e-3, 0.7)] {
        let harmonic = spectrum.harmonic(order).unwrap();
        assert!(
            (harmonic.magnitude / amplitude - 1.0).abs() < 2e-3,
            "harmonic {order}: {} against {amplitude}",
            harmonic.magnitude
        );
        assert!(
            (harmonic.phase_rad - phase).abs() < 1e-3,
            "harmonic {order}: phase {} against {phase}",
            harmonic.phase_rad
        );
    }
    assert!(spectrum.harmonic(2).unwrap().magnitude < 1e-6);
}
