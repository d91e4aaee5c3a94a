//! gm/ID tables: the reader, the command's errors, and a cross-check of one point per device

use std::path::{Path, PathBuf};
use std::process::Command;

use panramp::spice;
use panramp::tables::reader::{Against, Table};
use panramp::tables::{COLUMNS, PLANS};

const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/tables");
const DEVICES: [&str; 3] = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"];

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tables").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A table whose columns are linear in VGS, with two lengths and two drain voltages
fn synthetic() -> String {
    let mut text = format!("# synthetic table for the reader tests\n{}\n", COLUMNS.join(","));
    for length in [1e-6, 2e-6] {
        for vds in [0.2, 0.6] {
            for step in 0..5 {
                let vgs = 0.5 + 0.1 * step as f64;
                let gm_id = 20.0 - 2.0 * step as f64;
                let id = 1.0 + length * 1e6 + vds + vgs;
                let row = [length, vds, vgs, id, id * gm_id, 0.1, gm_id, 10.0, 1e9, 0.4, 1e-9];
                let cells: Vec<String> = row.iter().map(|v| format!("{v:e}")).collect();
                text.push_str(&cells.join(","));
                text.push('\n');
            }
        }
    }
    text
}

fn table() -> Table {
    Table::parse(&synthetic(), "synthetic", "tt", 27).unwrap()
}

/// Positive columns change exponentially with VGS and VDS, so the reader blends them
/// geometrically; a midpoint is the geometric mean of its two neighbours
#[test]
fn interpolates_between_two_rows() {
    let t = table();
    let id = |l: f64, vds: f64, vgs: f64| 1.0 + l * 1e6 + vds + vgs;
    let value = t.value(1e-6, 0.2, "ID/W", Against::Vgs, 0.55).unwrap();
    let mean = (id(1.0e-6, 0.2, 0.5) * id(1.0e-6, 0.2, 0.6)).sqrt();
    assert!((value - mean).abs() < 1e-12, "{value} against {mean}");
    let value = t.value(1e-6, 0.2, "ID/W(A/m)", Against::GmId, 17.0).unwrap();
    let mean = (id(1.0e-6, 0.2, 0.6) * id(1.0e-6, 0.2, 0.7)).sqrt();
    assert!((value - mean).abs() < 1e-12, "{value} against {mean}");
    let at_row = t.value(1e-6, 0.6, "ID/W", Against::Vgs, 0.7).unwrap();
    assert!((at_row - id(1e-6, 0.6, 0.7)).abs() < 1e-12);
    let value = t.value(1.5e-6, 0.6, "ID/W", Against::Vgs, 0.7).unwrap();
    let mean = (id(1e-6, 0.6, 0.7) * id(2e-6, 0.6, 0.7)).sqrt();
    assert!((value - mean).abs() < 1e-12, "{value} against {mean}");
    let vgs = t.value(1e-6, 0.2, "VGS", Against::GmId, 19.0).unwrap();
    assert!((vgs - 0.55).abs() < 1e-12, "VGS {vgs}");
}

#[test]
fn points_just_outside_each_range_fail() {
    let t = table();
    assert!(t.value(1e-6, 0.2, "ID/W", Against::Vgs, 0.9).is_ok());
    let outside = [
        ("L below", t.value(0.999e-6, 0.2, "ID/W", Against::Vgs, 0.6)),
        ("L above", t.value(2.001e-6, 0.2, "ID/W", Against::Vgs, 0.6)),
        ("VDS below", t.value(1e-6, 0.199, "ID/W", Against::Vgs, 0.6)),
        ("VDS above", t.value(1e-6, 0.601, "ID/W", Against::Vgs, 0.6)),
        ("VGS below", t.value(1e-6, 0.2, "ID/W", Against::Vgs, 0.499)),
        ("VGS above", t.value(1e-6, 0.2, "ID/W", Against::Vgs, 0.901)),
        ("gm/ID above", t.value(1e-6, 0.2, "ID/W", Against::GmId, 20.01)),
        ("gm/ID below", t.value(1e-6, 0.2, "ID/W", Against::GmId, 11.99)),
        ("column", t.value(1e-6, 0.2, "no column", Against::Vgs, 0.6)),
    ];
    for (what, result) in outside {
        assert!(result.is_err(), "{what} was accepted: {result:?}");
        println!("{what}: {}", result.unwrap_err());
    }
}

#[test]
fn garbled_tables_fail() {
    let good = synthetic();
    let lines: Vec<&str> = good.lines().collect();
    let cases = [
        ("unparsable number", good.replacen("1e-6,", "1e-6x,", 1)),
        ("wrong header", good.replace("gm/ID(1/V)", "gmid")),
        ("missing column", lines.iter().map(|l| l.rsplit_once(',').map(|p| p.0).unwrap_or(l)).collect::<Vec<_>>().join("\n")),
        ("missing rows", lines[..3].join("\n")),
        ("empty", String::new()),
        ("infinite value", good.replacen("1e9", "inf", 1)),
        ("VGS out of order", {
            let mut l = lines.clone();
            l.swap(3, 4);
            l.join("\n")
        }),
        ("split curve", {
            let mut l = lines.clone();
            let moved = l.remove(3);
            l.push(moved);
            l.join("\n")
        }),
    ];
    for (what, text) in cases {
        let result = Table::parse(&text, "synthetic", "tt", 27);
        assert!(result.is_err(), "{what} was accepted");
        println!("{what}: {}", result.unwrap_err());
    }
}

#[test]
fn device_corner_or_temperature_outside_the_tables_fails() {
    let folder = Path::new(CASES);
    assert!(Table::load(folder, "nfet_01v8_lvt", "tt", 27).is_ok());
    assert!(Table::load(folder, "nokit", "tt", 27).unwrap_err().contains("no tables for device nokit"));
    assert!(Table::load(folder, "nfet_01v8_lvt", "nokit", 27).unwrap_err().contains("corner nokit"));
    assert!(Table::load(folder, "nfet_01v8_lvt", "tt", 28).is_err());
}

#[test]
fn committed_tables_hold_every_length_and_drain_voltage() {
    for plan in PLANS {
        let t = Table::load(Path::new(CASES), plan.name, "tt", 27).unwrap();
        let lengths: Vec<f64> = plan.lengths_um.iter().map(|l| l * 1e-6).collect();
        assert_eq!(t.lengths().len(), lengths.len(), "{}", plan.name);
        assert_eq!(t.drain_voltages(), plan.vds.to_vec());
        for (k, length) in lengths.iter().enumerate() {
            assert!((t.lengths()[k] - length).abs() < 1e-15);
        }
    }
}

fn panramp_tables(args: &[&str], kit: Option<&str>) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_panramp"));
    command.arg("tables").args(args);
    if let Some(kit) = kit {
        command.env("PDK_ROOT", kit);
    }
    let output = command.output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    (output.status.success(), text)
}

#[test]
fn unknown_names_fail_before_any_process_starts() {
    for (devices, corners, words) in [("nokit", "tt", "the kit has no device nokit"), ("nfet_01v8_lvt", "nokit", "no corner nokit")] {
        let folder = scratch(&format!("names_{devices}_{corners}"));
        let (out, runs) = (folder.join("tables"), folder.join("runs"));
        let args = ["--devices", devices, "--corners", corners, "--temps", "27", "--out", out.to_str().unwrap(), "--runs", runs.to_str().unwrap()];
        let (ok, text) = panramp_tables(&args, None);
        assert!(!ok);
        assert!(text.contains(words), "{text}");
        assert!(!runs.exists() && !out.exists(), "something ran or was written");
        assert!(!text.contains("started"));
    }
}

#[test]
fn ngspice_error_fails_and_writes_no_table() {
    let kit = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/fakekit");
    let folder = scratch("broken_kit");
    let (out, runs) = (folder.join("tables"), folder.join("runs"));
    let args = ["--devices", "nfet_01v8_lvt", "--corners", "tt", "--temps", "27", "--out", out.to_str().unwrap(), "--runs", runs.to_str().unwrap()];
    let (ok, text) = panramp_tables(&args, Some(kit));
    assert!(!ok);
    assert!(text.contains("ngspice failed"), "{text}");
    assert!(!out.exists(), "a table was written");
    let leftovers: Vec<_> = std::fs::read_dir(&folder).unwrap().filter_map(|e| e.ok()).map(|e| e.file_name()).collect();
    assert!(leftovers.iter().all(|n| !n.to_string_lossy().starts_with(".tables.part")), "{leftovers:?}");
}

/// Operating point of one device in its own deck
fn operating_point(device: &str, length_um: f64, vds: f64, vgs: f64, name: &str) -> std::collections::BTreeMap<String, f64> {
    let plan = PLANS.iter().find(|p| p.name == device).unwrap();
    let pmos = device.starts_with("pfet");
    let (gate, drain) = if pmos { (-vgs, -vds) } else { (vgs, vds) };
    let model = format!("sky130_fd_pr__{device}");
    let p = |param: &str| format!("@m.xdut.m{model}[{param}]");
    let deck = format!(
        "single operating point\n.lib {} tt\n.temp 27\nxdut d g 0 0 {model} w={} l={length_um}\nvg g 0 {gate}\nvd d 0 {drain}\n\
         .control\nop\nlet id = abs({})\nlet gm = {}\nlet gds = {}\nlet cgg = {}\nlet vth = abs({})\nprint id gm gds cgg vth\n.endc\n.end\n",
        spice::model_library().unwrap().display(),
        plan.width_um,
        p("id"),
        p("gm"),
        p("gds"),
        p("cgg"),
        p("vth")
    );
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tables").join("op").join(name);
    spice::printed_values(&spice::run(&folder, "op", &deck).unwrap())
}

fn agree(what: &str, table: f64, other: f64, tolerance: f64) {
    let error = (table - other).abs() / other.abs();
    println!("  {what}: table {table:.4e}, other {other:.4e}, {:.3}% apart", error * 100.0);
    assert!(error < tolerance, "{what}: {:.2}% apart", error * 100.0);
}

#[test]
fn one_point_per_device_agrees_with_a_second_run_and_a_hand_calculation() {
    spice::pdk_root().expect("the cross-check needs the kit");
    let thermal = 1.380649e-23 * 300.15 / 1.602176634e-19;
    // one thread a device, each running its own ngspice processes
    std::thread::scope(|scope| {
        for device in DEVICES {
            scope.spawn(move || cross_check(device, thermal));
        }
    });
}

fn cross_check(device: &str, thermal: f64) {
    let t = Table::load(Path::new(CASES), device, "tt", 27).unwrap();
    let plan = PLANS.iter().find(|p| p.name == device).unwrap();
    let length_um = plan.lengths_um[plan.lengths_um.len() / 2];
    let (length, vds) = (length_um * 1e-6, 0.8);
    let width = plan.width_um * 1e-6;
    let vth = t.value(length, vds, "Vth", Against::Vgs, 0.9).unwrap();
    let vgs = ((vth + 0.2) / 0.025).round() * 0.025;
    println!("{device}, L = {length_um} um, VDS = {vds} V, VGS = {vgs} V (Vth {vth:.3} V)");
    let op = operating_point(device, length_um, vds, vgs, &format!("{device}_strong"));
    agree("ID/W", t.value(length, vds, "ID/W", Against::Vgs, vgs).unwrap(), op["id"] / width, 0.005);
    agree("gm/W", t.value(length, vds, "gm/W", Against::Vgs, vgs).unwrap(), op["gm"] / width, 0.005);
    agree("gds/W", t.value(length, vds, "gds/W", Against::Vgs, vgs).unwrap(), op["gds"] / width, 0.005);
    agree("Cgg/W", t.value(length, vds, "Cgg/W", Against::Vgs, vgs).unwrap(), op["cgg"] / width, 0.005);
    agree("Vth", t.value(length, vds, "Vth", Against::Vgs, vgs).unwrap(), op["vth"], 0.005);

    // weak inversion: gm/ID against 1/(n Ut), with n from the swing between two operating points
    let low = ((vth - 0.2) / 0.025).round() * 0.025;
    let below = operating_point(device, length_um, vds, low - 0.025, &format!("{device}_below"));
    let above = operating_point(device, length_um, vds, low + 0.025, &format!("{device}_above"));
    let slope = (above["id"] / below["id"]).ln() / 0.05;
    let n = 1.0 / (slope * thermal);
    let hand = 1.0 / (n * thermal);
    let gm_id = t.value(length, vds, "gm/ID", Against::Vgs, low).unwrap();
    println!("  weak inversion at VGS = {low:.3} V: n = {n:.3}, 1/(n Ut) = {hand:.2} /V");
    agree("gm/ID in weak inversion", gm_id, hand, 0.05);
    assert!(gm_id < 1.0 / thermal && gm_id > 0.5 / thermal, "gm/ID {gm_id} is outside 1/(2 Ut) to 1/Ut");
}

/// The table's Cgg is the model's intrinsic cgg. An AC run of the gate also sees the overlap
/// capacitance, which matters most at the shortest length.
#[test]
fn table_cgg_leaves_out_the_overlap_capacitance() {
    spice::pdk_root().expect("the check needs the kit");
    for length_um in [0.15, 1.0] {
        let model = "sky130_fd_pr__nfet_01v8_lvt";
        let deck = format!(
            "gate capacitance\n.lib {} tt\n.temp 27\nxdut d g 0 0 {model} w=10 l={length_um}\nvg g 0 dc 0.75 ac 1\nvd d 0 0.8\n\
             .control\nop\nlet cgg = @m.xdut.m{model}[cgg]\nprint cgg\nac lin 1 1meg 1meg\nlet cgate = -imag(i(vg)) / (2 * pi * 1e6)\nprint cgate\n.endc\n.end\n",
            spice::model_library().unwrap().display()
        );
        let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("tables").join(format!("cgg_{length_um}"));
        let output = spice::run(&folder, "cgg", &deck).unwrap();
        let values = spice::printed_values(&output);
        let ratio = values["cgate"] / values["cgg"];
        println!("nfet_01v8_lvt, L = {length_um} um, VGS 0.75 V: AC gate capacitance / cgg = {ratio:.2}");
        assert!(ratio > 1.0 && ratio < 2.5, "{ratio}");
    }
}
