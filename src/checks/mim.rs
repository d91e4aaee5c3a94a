//! MIM wiring capacitance against extraction

use std::fs;
use std::path::Path;

use super::couplings::spice_number;
use crate::cells::holdcaps::{Plan, UNITS_PER_CAPACITOR};
use crate::layout::mim;
use crate::size::sizes::Sizes;

/// Net of a piece of an extracted net: Magic names the pieces of an "rc" extraction NET__*
fn base(node: &str) -> &str {
    node.split("__").next().unwrap_or(node)
}

/// Wiring capacitance between two nets of an extracted netlist, over all their pieces
pub fn wiring_between(text: &str, a: &str, b: &str) -> Result<f64, String> {
    let (mut total, mut seen_a, mut seen_b) = (0.0, false, false);
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        let Some(first) = words.first() else { continue };
        for node in words.iter().skip(1).take(4) {
            seen_a |= base(node) == a;
            seen_b |= base(node) == b;
        }
        if !first.starts_with(['C', 'c']) {
            continue;
        }
        let [_, x, y, value, ..] = words[..] else {
            return Err(format!("line {}: a capacitor needs two nodes and a value: {line:?}", index + 1));
        };
        let farads = spice_number(value).filter(|v| *v >= 0.0).ok_or_else(|| format!("line {}: {value:?} is not a capacitance", index + 1))?;
        let (x, y) = (base(x), base(y));
        if (x == a && y == b) || (x == b && y == a) {
            total += farads;
        }
    }
    for (net, seen) in [(a, seen_a), (b, seen_b)] {
        if !seen {
            return Err(format!("the netlist has no net {net}"));
        }
    }
    Ok(total)
}

/// What one capacitor of a cell should show beside its MIM devices
#[derive(Clone, Debug)]
pub struct Expected {
    pub cell: String,
    pub top: String,
    pub bottom: String,
    pub units: u32,
    pub side_nm: i64,
}

impl Expected {
    pub fn farads(&self) -> f64 {
        self.units as f64 * mim::unit_parasitic(self.side_nm, self.side_nm)
    }
}

/// Extracted wiring between the plates against the units' stated parasitic: the share by which
/// it differs, and a line of the report
pub fn compare(netlist: &Path, expected: &Expected, tolerance: f64) -> Result<(f64, String), String> {
    let text = fs::read_to_string(netlist).map_err(|e| format!("cannot read {}: {e}", netlist.display()))?;
    let extracted = wiring_between(&text, &expected.top, &expected.bottom).map_err(|e| format!("{}: {e}", netlist.display()))?;
    let stated = expected.farads();
    let share = extracted / stated - 1.0;
    let verdict = if share.abs() <= tolerance { "pass" } else { "FAIL" };
    let line = format!(
        "| {} | {} to {} | {} x {:.2} um | {:.1} | {:.1} | {:+.1}% | {verdict} |",
        expected.cell,
        expected.top,
        expected.bottom,
        expected.units,
        expected.side_nm as f64 / 1000.0,
        stated * 1e15,
        extracted * 1e15,
        share * 100.0
    );
    Ok((share, line))
}

/// The ramp capacitor and capacitor A of channel 0 in the hold-capacitor array, from the sizes
pub fn expected(sizes: &Sizes, channels: usize) -> Result<Vec<(&'static str, Expected)>, String> {
    let ramp = sizes.capacitor.iter().find(|c| c.name == "CR").ok_or("the sizes have no ramp capacitor CR")?;
    let hold_cap = sizes.amu.as_ref().map(|a| a.hold_cap).ok_or("the sizes hold no AMU")?;
    let plan = Plan::new(channels, hold_cap)?;
    Ok(vec![
        ("ramp", Expected { cell: "ramp".into(), top: ramp.top.clone(), bottom: ramp.bottom.clone(), units: ramp.units, side_nm: (ramp.unit_w_um * 1000.0).round() as i64 }),
        ("holdcaps", Expected { cell: "holdcaps".into(), top: "CA0_TOP".into(), bottom: "CA0_BOT".into(), units: UNITS_PER_CAPACITOR as u32, side_nm: plan.unit_side }),
    ])
}

/// The table of every capacitor against the netlists in `folder`, and whether all held
pub fn report(sizes: &Sizes, channels: usize, folder: &Path, tolerance: f64) -> Result<(String, bool), String> {
    let mut text = String::from("| Cell | Plates | Units | Stated fF | Extracted fF | Difference | Verdict |\n|---|---|---|---|---|---|---|\n");
    let mut passed = true;
    for (cell, expected) in expected(sizes, channels)? {
        let (share, line) = compare(&folder.join(format!("{cell}.spice")), &expected, tolerance)?;
        passed &= share.abs() <= tolerance;
        text.push_str(&line);
        text.push('\n');
    }
    Ok((text, passed))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NETLIST: &str = "* two pieces of the top plate
.subckt ramp VSS RAMP
X0 ramp_node__a_1t1 VSS__label1xt2 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
C0 ramp_node__a_1t1 VSS__label1xt2 30f
C1 VSS ramp_node__a_1n4 1.5e-14
C2 ramp_node__a_1t1 RAMP 5f
C3 ramp_node__a_1t1 ramp_node__a_1n4 9f
.ends
";

    #[test]
    fn pieces_of_a_net_add_up() {
        let c = wiring_between(NETLIST, "ramp_node", "VSS").unwrap();
        assert!((c - 45e-15).abs() < 1e-20, "{c}");
        assert!((wiring_between(NETLIST, "VSS", "ramp_node").unwrap() - c).abs() < 1e-24);
        assert!((wiring_between(NETLIST, "RAMP", "ramp_node").unwrap() - 5e-15).abs() < 1e-24);
    }

    #[test]
    fn missing_net_or_garbled_value_fails() {
        assert!(wiring_between(NETLIST, "ramp_node", "VDDA").unwrap_err().contains("VDDA"));
        let garbled = NETLIST.replace("1.5e-14", "lots");
        assert!(wiring_between(&garbled, "ramp_node", "VSS").unwrap_err().contains("line 5"));
        let short = NETLIST.replace("C2 ramp_node__a_1t1 RAMP 5f", "C2 ramp_node__a_1t1 RAMP");
        assert!(wiring_between(&short, "ramp_node", "VSS").is_err());
    }

    #[test]
    fn tolerance_is_held_on_both_sides() {
        let folder = std::env::temp_dir().join(format!("panramp-mim-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let expected = Expected { cell: "ramp".into(), top: "ramp_node".into(), bottom: "VSS".into(), units: 1, side_nm: 20000 };
        let stated = expected.farads();
        for (scale, passes) in [(1.099, true), (1.101, false), (0.901, true), (0.899, false)] {
            let path = folder.join("n.spice");
            fs::write(&path, format!(".subckt c VSS\nC0 ramp_node VSS {:e}\n.ends\n", stated * scale)).unwrap();
            let (share, line) = compare(&path, &expected, 0.1).unwrap();
            println!("{line}");
            assert_eq!(share.abs() <= 0.1, passes, "scale {scale}");
        }
        assert!(compare(&folder.join("none.spice"), &expected, 0.1).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }
}
