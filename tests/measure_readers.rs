// wrdata and name = value readers on good, garbled, empty and missing files

use std::path::{Path, PathBuf};

use hone_harmonic::sim::ngspice::{parse_values, parse_wrdata, read_values, read_wrdata};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/harmonic")
        .join(name)
}

fn wrdata_error(name: &str) -> String {
    format!(
        "{:#}",
        read_wrdata(&case(name)).expect_err("the file was accepted")
    )
}

fn values_error(name: &str) -> String {
    format!(
        "{:#}",
        read_values(&case(name)).expect_err("the file was accepted")
    )
}

#[test]
fn wrdata_pairs_are_read_and_summed() {
    let data = read_wrdata(&case("wrdata_pairs.txt")).expect("pairs");
    assert_eq!(data.scale, vec![4.0e-8, 4.0000558e-8, 4.00011161e-8]);
    assert_eq!(data.traces.len(), 2);
    assert_eq!(data.traces[1], vec![2.0e-3, -5.0e-4, 0.0]);
    assert_eq!(data.sum_of_traces(), vec![3.0e-3, 1.0e-3, 2.5e-3]);
}

#[test]
fn garbled_number_fails_naming_the_line() {
    let text = wrdata_error("wrdata_garbled.txt");
    assert!(
        text.contains("line 3") && text.contains("3.4459l396e-03"),
        "{text}"
    );
    assert!(text.contains("wrdata_garbled.txt"), "{text}");
}

#[test]
fn header_of_vector_names_fails() {
    let text = wrdata_error("wrdata_header.txt");
    assert!(
        text.contains("line 1") && text.contains("not a number"),
        "{text}"
    );
}

#[test]
fn odd_column_count_fails() {
    assert!(wrdata_error("wrdata_odd_columns.txt").contains("3 columns"));
}

#[test]
fn ragged_lines_fail() {
    let text = wrdata_error("wrdata_ragged.txt");
    assert!(
        text.contains("line 2") && text.contains("2 columns where the first line has 4"),
        "{text}"
    );
}

#[test]
fn differing_scales_fail() {
    assert!(wrdata_error("wrdata_scales_differ.txt").contains("x columns differ"));
}

#[test]
fn second_plot_after_blank_line_fails() {
    assert!(wrdata_error("wrdata_two_plots.txt").contains("more than one plot"));
}

#[test]
fn empty_and_blank_wrdata_fail() {
    assert!(wrdata_error("empty.txt").contains("holds no data"));
    assert!(wrdata_error("blank.txt").contains("holds no data"));
}

#[test]
fn missing_wrdata_fails() {
    let text = wrdata_error("no_such_window.txt");
    assert!(
        text.contains("cannot read") && text.contains("no_such_window.txt"),
        "{text}"
    );
}

#[test]
fn not_finite_samples_fail() {
    assert!(parse_wrdata("1e-9 nan\n").is_err());
    assert!(parse_wrdata("1e-9 inf\n").is_err());
    assert!(parse_wrdata("1e-9 1e-3\n").is_ok());
}

#[test]
fn values_are_read() {
    let values = read_values(&case("harmonic.txt")).expect("values");
    assert_eq!(values.get("fin").unwrap(), 2.8e10);
    assert_eq!(values.get("tau_settle").unwrap(), 5e-9);
    assert_eq!(values.get("skipped_windows").unwrap(), 0.0);
    assert_eq!(
        values.names().collect::<Vec<_>>(),
        vec!["base_dc_v", "core_dc_ma", "fin", "skipped_windows", "tau_settle", "vce_peak_v"]
    );
    let text = format!("{:#}", values.get("vce_peak").unwrap_err());
    assert!(text.contains("no line gives vce_peak"), "{text}");
}

#[test]
fn ngspice_print_lines_are_read() {
    let values = parse_values("\nfin = 2.800000000000e+10\n\ni3 = -1.25e-03\n").expect("values");
    assert_eq!(values.get("fin").unwrap(), 2.8e10);
    assert_eq!(values.get("i3").unwrap(), -1.25e-3);
}

#[test]
fn garbled_values_fail() {
    let text = values_error("values_garbled.txt");
    assert!(text.contains("line 1") && text.contains("2.8el0"), "{text}");
    assert!(values_error("values_no_equals.txt").contains("no '='"));
    assert!(values_error("values_not_finite.txt").contains("not a finite number"));
    assert!(values_error("values_trailing_text.txt").contains("not a number"));
    assert!(values_error("values_duplicate.txt").contains("fin is given a second time"));
    assert!(parse_values(" = 3\n").is_err());
    assert!(parse_values("two words = 3\n").is_err());
}

#[test]
fn empty_and_missing_values_fail() {
    assert!(values_error("empty.txt").contains("holds no name = value lines"));
    assert!(values_error("blank.txt").contains("holds no name = value lines"));
    assert!(values_error("no_such_settings.txt").contains("cannot read"));
}
