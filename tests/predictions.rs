//! Prediction check: the judge at its tolerance in both directions, and bad sizes files

use std::path::{Path, PathBuf};
use std::process::Command;

use panramp::checks::predictions::{judge, Simulated, TOLERANCE};
use panramp::size::sizes::Sizes;

fn sizes() -> Sizes {
    Sizes::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes.toml")).unwrap()
}

/// What the simulation would give if every prediction were exact
fn exact(sizes: &Sizes) -> Simulated {
    let mut simulated = Simulated {
        source_rout: sizes.predictions.source_rout.value,
        buffer_gain: sizes.predictions.buffer_gain.value,
        ..Simulated::default()
    };
    for device in sizes.device.iter().filter(|d| !d.switch) {
        simulated.gm.insert(device.name.clone(), device.gm);
        simulated.ro.insert(device.name.clone(), device.ro);
    }
    simulated
}

#[test]
fn exact_predictions_pass() {
    let sizes = sizes();
    let report = judge(&sizes, &exact(&sizes));
    assert!(report.passed(), "{}", report.summary());
    assert!(report.skipped.iter().any(|s| s.starts_with("MRST")));
}

/// The prediction off from the simulation by `error`, positive where it is high
fn with_error(error: f64, figure: &str) -> bool {
    let sizes = sizes();
    let mut simulated = exact(&sizes);
    let off = |predicted: f64| predicted / (1.0 + error);
    match figure {
        "gm" => {
            let value = simulated.gm.get_mut("MCAS").unwrap();
            *value = off(*value);
        }
        "ro" => {
            let value = simulated.ro.get_mut("M1").unwrap();
            *value = off(*value);
        }
        "rout" => simulated.source_rout = off(simulated.source_rout),
        _ => simulated.buffer_gain = off(simulated.buffer_gain),
    }
    let report = judge(&sizes, &simulated);
    println!("{figure} at {:+.0}%: {}", error * 100.0, if report.passed() { "pass" } else { "fail" });
    report.passed()
}

#[test]
fn twenty_four_percent_passes_and_twenty_six_fails_both_ways() {
    assert!((TOLERANCE - 0.25).abs() < 1e-12);
    for figure in ["gm", "ro", "rout", "gain"] {
        assert!(with_error(0.24, figure), "{figure} +24% failed");
        assert!(with_error(-0.24, figure), "{figure} -24% failed");
        assert!(!with_error(0.26, figure), "{figure} +26% passed");
        assert!(!with_error(-0.26, figure), "{figure} -26% passed");
    }
}

#[test]
fn missing_simulated_figure_fails() {
    let sizes = sizes();
    let mut simulated = exact(&sizes);
    simulated.gm.remove("M5");
    assert!(!judge(&sizes, &simulated).passed());
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("predictions");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

fn check_fails(path: &Path) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_panramp"))
        .args(["check-predictions", path.to_str().unwrap(), "--runs", scratch("runs").to_str().unwrap()])
        .output()
        .unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(!output.status.success());
    assert!(text.contains("prediction check FAIL"), "{text}");
    text
}

#[test]
fn missing_sizes_file_fails() {
    let text = check_fails(&scratch("no_such_sizes.toml"));
    assert!(text.contains("cannot read"));
}

#[test]
fn garbled_sizes_file_fails() {
    let path = scratch("garbled.toml");
    std::fs::write(&path, "[design]\nspec = 3\n[[device]\n").unwrap();
    check_fails(&path);
    let good = std::fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes.toml")).unwrap();
    let truncated = scratch("truncated.toml");
    std::fs::write(&truncated, &good[..good.len() / 2]).unwrap();
    check_fails(&truncated);
    let negative = scratch("negative.toml");
    std::fs::write(&negative, good.replacen("w_um = ", "w_um = -", 1)).unwrap();
    check_fails(&negative);
}
