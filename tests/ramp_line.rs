//! panramp ramp-line on waveform files

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const RELEASE: &str = "1e-6";
const PERIOD: &str = "78.125e-9";
const STEP: f64 = 0.78125e-3;

// The cases in tests/cases/ramp hold one point at 0 s and one at every clock edge from the
// release at 1 us, with the 78.125 ns clock, up to the sample of code 1023 at cycle 1040.
// straight.txt rises by STEP a cycle from 0.337 V, parabola.txt adds a u^2 with u the cycles
// since the release and a = 3 STEP / (1023 x 1022), short.txt stops at cycle 1017, garbled.txt
// has one number spoilt on line 501 and backwards.txt has lines 701 and 702 swapped.
fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/ramp").join(name)
}

fn ramp_line(waveform: &Path, release: &str, first_cycle: &str) -> Output {
    Command::new(env!("CARGO_BIN_EXE_panramp"))
        .args(["ramp-line", waveform.to_str().unwrap(), "--release", release, "--period", PERIOD])
        .args(["--first-cycle", first_cycle, "--codes", "1024"])
        .output()
        .unwrap()
}

fn text(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

/// The figures that signoff would read, after checking that the run passed
fn figures(output: &Output) -> BTreeMap<String, f64> {
    assert!(output.status.success(), "{}", text(output));
    let stdout = String::from_utf8_lossy(&output.stdout);
    let figures: BTreeMap<String, f64> = stdout
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .map(|(name, value)| (name.to_string(), value.parse().unwrap()))
        .collect();
    let names: Vec<&str> = figures.keys().map(String::as_str).collect();
    assert_eq!(names, ["code0_v", "deviation_lsb", "slope_mv_per_us", "span_v"]);
    figures
}

/// A refused waveform exits non-zero, says why and prints no figure
fn refused(output: &Output, reason: &str) {
    let all = text(output);
    println!("refused: {}", all.trim());
    assert_eq!(output.status.code(), Some(2), "{all}");
    assert!(all.contains(reason), "{all}");
    assert!(!all.contains(" = "), "a refused waveform printed a figure: {all}");
}

#[test]
fn straight_ramp_has_no_deviation() {
    let figures = figures(&ramp_line(&case("straight.txt"), RELEASE, "17"));
    println!("straight: {figures:?}");
    assert!(figures["deviation_lsb"] < 1e-5);
    assert!((figures["code0_v"] - (0.337 + 17.0 * STEP)).abs() < 1e-6);
    assert!((figures["span_v"] - 1023.0 * STEP).abs() < 1e-6);
    assert!((figures["slope_mv_per_us"] - 10.0).abs() < 1e-4);
}

// On the grid the samples are v0 + s' c + a c^2 with s' = STEP + 34 a. The closed form of the
// quadratic's residual (see linearity.rs) gives a x 1023 x 1022 / 6 against an LSB of
// s' + 1023 a, which is 0.498488 LSB.
#[test]
fn parabola_gives_its_closed_form_peak() {
    let figures = figures(&ramp_line(&case("parabola.txt"), RELEASE, "17"));
    let a = 3.0 * STEP / (1023.0 * 1022.0);
    let hand = a * 1023.0 * 1022.0 / 6.0 / (STEP + 34.0 * a + 1023.0 * a);
    println!("parabola: {:.6} LSB, closed form {hand:.6} LSB", figures["deviation_lsb"]);
    assert!((figures["deviation_lsb"] - hand).abs() < 1e-5);
}

#[test]
fn grid_one_cycle_late_is_refused() {
    refused(&ramp_line(&case("straight.txt"), RELEASE, "18"), "the sample of code 1023");
    refused(&ramp_line(&case("straight.txt"), "1.078125e-6", "17"), "the sample of code 1023");
}

#[test]
fn grid_one_cycle_early_moves_code_zero() {
    let on_time = figures(&ramp_line(&case("straight.txt"), RELEASE, "17"));
    let early = figures(&ramp_line(&case("straight.txt"), RELEASE, "16"));
    println!("code 0: {:.6} V on time, {:.6} V a cycle early", on_time["code0_v"], early["code0_v"]);
    assert!((on_time["code0_v"] - early["code0_v"] - STEP).abs() < 1e-6);
}

#[test]
fn waveform_ending_before_the_last_sample_is_refused() {
    refused(&ramp_line(&case("short.txt"), RELEASE, "17"), "the sample of code 1001");
}

#[test]
fn missing_file_is_refused() {
    refused(&ramp_line(&case("no_such_waveform.txt"), RELEASE, "17"), "cannot read the waveform");
}

#[test]
fn empty_file_is_refused() {
    refused(&ramp_line(&case("empty.txt"), RELEASE, "17"), "holds 0 points");
}

#[test]
fn garbled_line_is_refused() {
    refused(&ramp_line(&case("garbled.txt"), RELEASE, "17"), "line 501 is not a time and a voltage");
}

#[test]
fn time_that_does_not_rise_is_refused() {
    refused(&ramp_line(&case("backwards.txt"), RELEASE, "17"), "line 702: the time");
}

#[test]
fn clock_period_of_zero_is_refused() {
    let output = Command::new(env!("CARGO_BIN_EXE_panramp"))
        .args(["ramp-line", case("straight.txt").to_str().unwrap(), "--release", RELEASE, "--period", "0"])
        .args(["--first-cycle", "17", "--codes", "1024"])
        .output()
        .unwrap();
    refused(&output, "not a positive time");
}
