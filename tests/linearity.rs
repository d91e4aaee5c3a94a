//! panramp linearity on waveform files, and the linearity bench against its post line

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const PERIOD: f64 = 78.125e-9;
const FIRST_SOC: f64 = 5e-6;
const DELAY: f64 = 2.15e-9;
const SKEW: [f64; 3] = [0.0, -1e-9, 0.0];
const FRAMES: [[u32; 3]; 6] = [[0, 1, 255], [0, 1, 255], [256, 511, 512], [256, 511, 512], [767, 768, 1023], [767, 768, 1023]];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("linearity").join(name);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn schedule_args() -> Vec<String> {
    let mut args: Vec<String> = ["--period", "78.125e-9", "--first-soc", "5e-6", "--delay", "2.15e-9", "--skew", "0,-1e-9,0"]
        .iter()
        .map(|s| s.to_string())
        .collect();
    for frame in FRAMES {
        args.push("--frame".into());
        args.push(frame.map(|c| c.to_string()).join(","));
    }
    args
}

fn linearity(waveform: &Path, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_panramp")).arg("linearity").arg(waveform).args(schedule_args()).args(extra).output().unwrap()
}

fn text(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}

/// The bench's waveform for a straight 10 mV/us ramp from each frame's release and an AMU that
/// holds its sample less 0.2 mV, written every quarter clock period, from cycle 0 of the first
/// frame to 5 us after the last EOC
fn straight_bench(frames: usize) -> String {
    let ramp = |since_release: f64| 0.337 + 1e4 * since_release.max(0.0);
    let mut held = [0.75; 3];
    let mut text = String::new();
    for frame in 0..frames {
        let soc = FIRST_SOC + frame as f64 * 1280.0 * PERIOD;
        let eoc = soc + 1042.0 * PERIOD + DELAY;
        let end = if frame + 1 == frames { eoc + 5e-6 + PERIOD } else { soc + 1280.0 * PERIOD };
        let steps = ((end - soc) / (PERIOD / 4.0)).round() as usize;
        let mut next = held;
        for (channel, code) in FRAMES[frame].iter().enumerate() {
            let sample = soc + (17.0 + *code as f64) * PERIOD + DELAY + SKEW[channel];
            next[channel] = ramp(sample - soc - DELAY) - 0.2e-3;
        }
        for step in 0..steps {
            let time = soc + step as f64 * PERIOD / 4.0;
            let bus = if time < eoc { ramp(time - soc - DELAY) } else { 0.337 };
            let outputs = if time < eoc { held } else { next };
            writeln!(text, "{time:.12e} {bus:.9} {:.9} {:.9} {:.9}", outputs[0], outputs[1], outputs[2]).unwrap();
        }
        held = next;
    }
    text
}

fn figures(output: &Output) -> BTreeMap<String, f64> {
    assert!(output.status.success(), "{}", text(output));
    String::from_utf8_lossy(&output.stdout)
        .lines()
        .filter_map(|line| line.split_once(" = "))
        .map(|(name, value)| (name.to_string(), value.parse().unwrap()))
        .collect()
}

fn refused(output: &Output, reason: &str) {
    let all = text(output);
    println!("refused: {}", all.trim());
    assert_eq!(output.status.code(), Some(2), "{all}");
    assert!(all.contains(reason), "{all}");
    assert!(!all.contains(" = "), "a refused run printed a figure: {all}");
}

#[test]
fn straight_bench_gives_zero_and_writes_its_curves() {
    let folder = scratch("straight");
    let waveform = folder.join("linearity.txt");
    fs::write(&waveform, straight_bench(6)).unwrap();
    let output = linearity(&waveform, &[]);
    println!("{}", text(&output));
    let figures = figures(&output);
    for name in ["dnl_peak_lsb", "inl_peak_lsb", "inl_bestfit_peak_lsb", "transfer_residual_lsb", "kick_lsb"] {
        assert!(figures[name].abs() < 1e-3, "{name} = {}", figures[name]);
    }
    let curves = fs::read_to_string(folder.join("linearity_curves.csv")).unwrap();
    assert_eq!(curves.lines().count(), 1 + 18 * 1024);
    assert!(curves.starts_with("frame,channel,capacitor,code,"));
}

#[test]
fn short_garbled_or_missing_waveforms_are_refused() {
    let folder = scratch("refused");

    // the last frame stops before its code 1023 is sampled
    let full = straight_bench(6);
    let cut = 5e-6 + 5.0 * 1280.0 * PERIOD + 1000.0 * PERIOD;
    let short: String = full.lines().filter(|l| l.split_whitespace().next().unwrap().parse::<f64>().unwrap() < cut).map(|l| format!("{l}\n")).collect();
    fs::write(folder.join("short.txt"), short).unwrap();
    refused(&linearity(&folder.join("short.txt"), &[]), "ends at");

    // one number spoilt, and a line short of a column
    let mut lines: Vec<String> = full.lines().map(str::to_string).collect();
    lines[500] = lines[500].replacen("e-", "x-", 1);
    fs::write(folder.join("garbled.txt"), lines.join("\n")).unwrap();
    refused(&linearity(&folder.join("garbled.txt"), &[]), "line 501 is not a time and 4 voltages");
    let mut lines: Vec<String> = full.lines().map(str::to_string).collect();
    lines[700] = lines[700].rsplit_once(' ').unwrap().0.to_string();
    fs::write(folder.join("column.txt"), lines.join("\n")).unwrap();
    refused(&linearity(&folder.join("column.txt"), &[]), "line 701 holds 4 numbers");

    refused(&linearity(&folder.join("missing.txt"), &[]), "cannot read the waveform");
    fs::write(folder.join("empty.txt"), "").unwrap();
    refused(&linearity(&folder.join("empty.txt"), &[]), "too few");
}

#[test]
fn bad_schedules_are_refused_before_reading() {
    let missing = scratch("schedule").join("missing.txt");
    let output = Command::new(env!("CARGO_BIN_EXE_panramp"))
        .args(["linearity", missing.to_str().unwrap(), "--period", "78.125e-9", "--first-soc", "5e-6", "--delay", "2e-9"])
        .args(["--skew", "0,0", "--frame", "0,x", "--frame", "5,6"])
        .output()
        .unwrap();
    refused(&output, "\"x\" is not a code");
    let output = Command::new(env!("CARGO_BIN_EXE_panramp"))
        .args(["linearity", missing.to_str().unwrap(), "--period", "78.125e-9", "--first-soc", "5e-6", "--delay", "2e-9"])
        .args(["--skew", "0,0", "--frame", "0,1", "--frame", "5,6"])
        .output()
        .unwrap();
    refused(&output, "only code 0");
}

/// The values of a deck's .param lines that are plain numbers with SPICE suffixes
fn deck_params(deck: &str) -> BTreeMap<String, f64> {
    let scale = |word: &str| -> Option<f64> {
        let (number, factor) = match word.char_indices().find(|(_, c)| c.is_ascii_alphabetic()) {
            Some((k, _)) => (&word[..k], match &word[k..] {
                "n" => 1e-9,
                "u" => 1e-6,
                "p" => 1e-12,
                "m" => 1e-3,
                _ => return None,
            }),
            None => (word, 1.0),
        };
        number.parse::<f64>().ok().map(|v| v * factor)
    };
    deck.lines()
        .filter_map(|line| line.strip_prefix(".param "))
        .filter_map(|rest| rest.split_once(" = "))
        .filter_map(|(name, value)| scale(value.trim()).map(|v| (name.trim().to_string(), v)))
        .collect()
}

// The deck places the edges and the post line reads them, so their numbers must agree
#[test]
fn bench_deck_and_post_line_agree() {
    let deck = fs::read_to_string(root().join("benches/linearity.sp")).unwrap();
    let config = fs::read_to_string(root().join("signoff/dac10.toml")).unwrap();
    let post = config
        .split("[[bench]]")
        .find(|bench| bench.contains("name = \"linearity\""))
        .and_then(|bench| bench.lines().find(|l| l.starts_with("post = ")))
        .expect("signoff/dac10.toml has a linearity bench with a post line")
        .replace("\\\"", "\"");
    let words: Vec<&str> = post.trim_start_matches("post = \"").trim_end_matches('"').split_whitespace().collect();
    let option = |name: &str| -> Vec<&str> { words.windows(2).filter(|w| w[0] == name).map(|w| w[1]).collect() };

    let params = deck_params(&deck);
    println!("deck: {params:?}");
    let number = |text: &str| text.parse::<f64>().unwrap();
    assert!((params["tclk"] - number(option("--period")[0])).abs() < 1e-18);
    assert!((params["tq"] - number(option("--delay")[0])).abs() < 1e-18);
    assert!((params["treset"] - number(option("--first-soc")[0])).abs() < 1e-15);
    assert!((params["settle"] - 5e-6).abs() < 1e-15, "the post line reads 5 us after EOC by default");

    // the Makefile's schedule is the post line's, after the waveform
    let makefile = fs::read_to_string(root().join("Makefile")).unwrap();
    let variable = |name: &str| -> Vec<String> {
        let line = makefile.lines().find(|l| l.starts_with(&format!("{name} := "))).unwrap_or_else(|| panic!("the Makefile lacks {name}"));
        line.split(" := ").nth(1).unwrap().split_whitespace().map(str::to_string).collect()
    };
    assert_eq!(variable("LINEARITY_SCHEDULE"), words[3..].iter().map(|w| w.to_string()).collect::<Vec<_>>());
    let checks: Vec<String> = variable("LINEARITY_CHECKS").into_iter().filter(|w| w != "--check-frame").collect();
    assert_eq!(checks.len(), 4);

    // channel k's codes c1, c2 and c3 fall in frames 1 and 2, 3 and 4, 5 and 6, and c4 and c5 in the
    // check frames 7 and 8, 9 and 10; late is minus the skew
    let skew: Vec<f64> = option("--skew")[0].split(',').map(number).collect();
    let frames: Vec<Vec<u32>> = option("--frame").iter().map(|f| f.split(',').map(|c| c.parse().unwrap()).collect()).collect();
    assert_eq!(frames.len(), 6);
    for channel in 0..3 {
        let line = deck.lines().find(|l| l.starts_with(&format!("xph{channel} "))).unwrap();
        let value = |key: &str| line.split(&format!("{key} = ")).nth(1).map(|v| v.split_whitespace().next().unwrap().to_string());
        for (k, pair) in [(1, 0), (2, 2), (3, 4)] {
            let code: u32 = value(&format!("c{k}")).unwrap().parse().unwrap();
            assert_eq!(code, frames[pair][channel], "channel {channel}, c{k}");
            assert_eq!(code, frames[pair + 1][channel], "channel {channel}, c{k}");
        }
        for (k, pair) in [(4, 0), (5, 2)] {
            let code = value(&format!("c{k}")).unwrap();
            for frame in [pair, pair + 1] {
                assert_eq!(checks[frame].split(',').nth(channel), Some(code.as_str()), "channel {channel}, c{k}");
            }
        }
        let late = match value("late").as_deref() {
            None => 0.0,
            Some("{skew}") => params["skew"],
            Some(other) => panic!("channel {channel} has late = {other}"),
        };
        assert!((skew[channel] + late).abs() < 1e-18, "channel {channel}: skew {} against late {late}", skew[channel]);
    }
}
