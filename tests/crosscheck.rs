//! Hold capacitance: netlist against a hand calculation and ngspice

use std::collections::BTreeMap;
use std::fs;
use std::path::PathBuf;

use panramp::cells::holdcaps::{self, Plan};
use panramp::spice;

const TARGET: f64 = 2.0e-12;

/// The constant term of a kit parameter, as the nominal corner uses it
fn kit_parameter(path: &std::path::Path, name: &str) -> f64 {
    let text = fs::read_to_string(path).unwrap_or_else(|e| panic!("cannot read {}: {e}", path.display()));
    let line = text
        .lines()
        .find(|l| l.split_whitespace().any(|w| w == name) && l.contains('='))
        .unwrap_or_else(|| panic!("{} has no parameter {name}", path.display()));
    let value = line.split_once('=').unwrap().1;
    let value = value.trim().trim_start_matches(['{', '\'']);
    let constant = value
        .split(['+', '}', '\''])
        .map(str::trim)
        .filter(|t| !t.is_empty() && !t.contains('*'))
        .find_map(|t| t.parse::<f64>().ok());
    constant.unwrap_or_else(|| panic!("cannot read a number from {line}"))
}

/// W and L of every MIM device, grouped by its two nets
fn netlist_units(text: &str) -> BTreeMap<(String, String), Vec<(f64, f64)>> {
    let mut units: BTreeMap<(String, String), Vec<(f64, f64)>> = BTreeMap::new();
    for line in text.lines().filter(|l| l.starts_with('X') && l.contains(holdcaps::MIM_MODEL)) {
        let words: Vec<&str> = line.split_whitespace().collect();
        let param = |key: &str| -> f64 {
            words
                .iter()
                .find_map(|w| w.strip_prefix(&format!("{key}=")))
                .unwrap_or_else(|| panic!("{line} has no {key}"))
                .parse()
                .unwrap()
        };
        units.entry((words[1].to_string(), words[2].to_string())).or_default().push((param("W"), param("L")));
    }
    units
}

fn scratch(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("crosscheck").join(name)
}

fn close(label: &str, value: f64, reference: f64, tolerance: f64) {
    let error = (value - reference).abs() / reference;
    println!("{label}: {:.4} pF against {:.4} pF, {:.2}% apart", value * 1e12, reference * 1e12, error * 100.0);
    assert!(error < tolerance, "{label} is {:.2}% off, over {:.1}%", error * 100.0, tolerance * 100.0);
}

#[test]
fn hold_capacitance_agrees_three_ways() {
    let root = spice::pdk_root().expect("the cross-check needs the kit");
    let plan = Plan::new(3, TARGET).unwrap();
    let netlist = holdcaps::schematic(&plan).to_spice("holdcaps for the cross-check");

    // hand calculation from the kit's coefficients
    let combined = root.join("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice");
    let legacy = root.join("sky130A/libs.tech/ngspice/parameters/montecarlo.spice");
    let area = kit_parameter(&combined, "sw_cap_mim_ca");
    let growth = kit_parameter(&combined, "sw_cap_mim_dw") * 1e6;
    let legacy_area = kit_parameter(&legacy, "camimc");
    let legacy_perimeter = kit_parameter(&legacy, "cpmimc");
    println!("kit: {area:.3e} F/um2 with sides grown by {growth} um; legacy {legacy_area:.3e} F/um2 and {legacy_perimeter:.3e} F/um");
    assert!((area - 2.0e-15).abs() < 1e-18 && (growth - 0.15).abs() < 1e-9);

    let units = netlist_units(&netlist);
    let key = ("CA0_TOP".to_string(), "CA0_BOT".to_string());
    let members = &units[&key];
    assert_eq!(members.len(), holdcaps::UNITS_PER_CAPACITOR);
    let netlist_cap: f64 = members.iter().map(|(w, l)| area * (w + growth) * (l + growth)).sum();
    let (w, l) = members[0];
    let hand = holdcaps::UNITS_PER_CAPACITOR as f64 * (area * w * l + area * growth * (w + l) + area * growth * growth);
    let hand_legacy = holdcaps::UNITS_PER_CAPACITOR as f64 * (legacy_area * w * l + legacy_perimeter * 2.0 * (w + l));
    close("netlist against hand calculation", netlist_cap, hand, 0.001);
    close("netlist against legacy area and perimeter", netlist_cap, hand_legacy, 0.02);
    close("netlist against the 2 pF target", netlist_cap, TARGET, 0.01);
    close("compile's own figure against the netlist", plan.capacitance(), netlist_cap, 0.001);

    // ngspice: one hold capacitor of the array, and one unit
    let library = spice::model_library().unwrap();
    let ports = plan.ports();
    let mut nodes: Vec<String> = ports.iter().map(|p| if p == "CA0_TOP" { "drive".to_string() } else { "0".to_string() }).collect();
    nodes.insert(0, "xarray".to_string());
    let deck = format!(
        "hold capacitor of the array at 1 MHz\n.lib {} tt\n{netlist}\n{} holdcaps\nvdrive drive 0 dc 0 ac 1\n\
         .control\nac lin 1 1meg 1meg\nlet c_array = mag(i(vdrive)) / (2 * pi * 1e6)\nprint c_array\n\
         .endc\n.end\n",
        library.display(),
        nodes.join(" ")
    );
    let output = spice::run(&scratch("array"), "array", &deck).unwrap();
    let simulated = spice::printed_values(&output)["c_array"];
    close("ngspice array against netlist", simulated, netlist_cap, 0.01);

    let deck = format!(
        "one unit at 1 MHz\n.lib {} tt\nxunit drive 0 {} w={w} l={l}\nvdrive drive 0 dc 0 ac 1\n\
         .control\nac lin 1 1meg 1meg\nlet c_unit = mag(i(vdrive)) / (2 * pi * 1e6)\nprint c_unit\n.endc\n.end\n",
        library.display(),
        holdcaps::MIM_MODEL
    );
    let output = spice::run(&scratch("unit"), "unit", &deck).unwrap();
    let unit = spice::printed_values(&output)["c_unit"];
    close("ngspice unit times units per capacitor against netlist", unit * members.len() as f64, netlist_cap, 0.01);
}

#[test]
fn broken_deck_fails() {
    spice::pdk_root().expect("the check needs the kit");
    let deck = "broken deck\n.lib /no/such/library.spice tt\nr1 a 0 1k\n.control\nop\n.endc\n.end\n";
    assert!(spice::run(&scratch("broken"), "broken", deck).is_err());
}

/// Differential change of a sampled capacitor whose plates both float, when a neighbour's net
/// coupled to its top plate moves by `step`
fn floating_disturbance(hold: f64, top: f64, bottom: f64, coupling: f64, step: f64) -> f64 {
    coupling * step * bottom / (hold * (top + coupling + bottom) + (top + coupling) * bottom)
}

#[test]
fn floating_disturbance_agrees_with_ngspice() {
    spice::pdk_root().expect("the check needs the kit");
    let (hold, top, bottom, coupling, step) = (2.095e-12, 49e-15, 57e-15, 0.43e-15, 0.8);
    let hand = floating_disturbance(hold, top, bottom, coupling, step);
    let deck = format!(
        "floating hold capacitor disturbed through a coupling capacitance\n\
         chold t b {hold}\nctop t 0 {top}\ncbottom b 0 {bottom}\nccouple t bus {coupling}\n\
         vbus bus 0 pwl(0 0 10u {step})\n\
         .control\ntran 10n 10u uic\nlet diff = v(t) - v(b)\nlet disturbance = diff[length(diff) - 1]\nprint disturbance\n.endc\n.end\n"
    );
    let output = spice::run(&scratch("floating"), "floating", &deck).unwrap();
    let simulated = spice::printed_values(&output)["disturbance"];
    println!("floating disturbance: hand {:.2} uV, ngspice {:.2} uV", hand * 1e6, simulated * 1e6);
    assert!((hand - simulated).abs() < 0.02 * simulated.abs(), "hand {hand} against ngspice {simulated}");
    assert!(hand > 0.0 && hand < 0.1e-3);
}
