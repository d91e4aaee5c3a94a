//! Analog memory unit schematic

use crate::cells::devices::cell;
use crate::netlist::{Device as Card, Subckt};
use crate::size::sizes::{Device, Sizes};

pub const CELL: &str = "amu";
pub const OPAMP_CELL: &str = "amu_opamp";
pub const ARRAY_CELL: &str = "amu_array";
pub const PORTS: [&str; 14] = [
    "VDDA", "VSS", "VREF", "BUS", "BIAS", "PH_TRACK_A", "PH_TRACK_B", "PH_HOLD_A", "PH_CLAMP", "CA_TOP", "CA_BOT", "CB_TOP",
    "CB_BOT", "OUT",
];
/// Ports that the slices of a row share. The layout runs them straight through each slice on
/// met2, from its left edge to its right edge
pub const THROUGH: [&str; 5] = ["VSS", "VREF", "BUS", "BIAS", "VDDA"];
pub const OPAMP_PORTS: [&str; 6] = ["VDDA", "VSS", "INP", "INN", "OUT", "BIAS"];
pub const OPAMP_INSTANCE: &str = "xop";
/// The op-amp's inverting input, which is the hold node with the bottom plate in feedback
pub const HOLD_NODE: &str = "inn";

/// The two subcircuits, the AMU last
pub fn schematic(sizes: &Sizes) -> Vec<Subckt> {
    let opamp = cell(sizes, OPAMP_CELL, &OPAMP_PORTS);
    let mut top = cell(sizes, CELL, &PORTS);
    top.devices.insert(
        0,
        Card {
            name: OPAMP_INSTANCE.to_string(),
            nodes: vec!["VDDA".into(), "VSS".into(), "VREF".into(), HOLD_NODE.into(), "OUT".into(), "BIAS".into()],
            model: OPAMP_CELL.to_string(),
            params: vec![],
        },
    );
    vec![opamp, top]
}

pub fn to_spice(sizes: &Sizes) -> String {
    let mut text = String::new();
    for subckt in schematic(sizes) {
        let title = match subckt.name.as_str() {
            OPAMP_CELL => "amu_opamp: two-stage Miller op-amp, PMOS input pair, NMOS mirror load, NMOS common-source output",
            _ => "amu: analog memory unit, flip-around hold of two capacitors with its switches, clamp and drivers",
        };
        text.push_str(&subckt.to_spice(title));
        text.push('\n');
    }
    text
}

/// Port of channel `k` of the array for a port of the slice
pub fn array_port(port: &str, k: usize) -> String {
    match port {
        "CA_TOP" => format!("CA{k}_TOP"),
        "CA_BOT" => format!("CA{k}_BOT"),
        "CB_TOP" => format!("CB{k}_TOP"),
        "CB_BOT" => format!("CB{k}_BOT"),
        _ if THROUGH.contains(&port) => port.to_string(),
        _ => format!("{port}{k}"),
    }
}

/// The array's ports: the shared ones, then each channel's own
pub fn array_ports(channels: usize) -> Vec<String> {
    let mut ports: Vec<String> = PORTS.iter().filter(|p| THROUGH.contains(p)).map(|p| p.to_string()).collect();
    for k in 0..channels {
        ports.extend(PORTS.iter().filter(|p| !THROUGH.contains(p)).map(|p| array_port(p, k)));
    }
    ports
}

/// The row of `channels` AMUs: the op-amp and the AMU, then the array that repeats the AMU
pub fn array_schematic(sizes: &Sizes, channels: usize) -> Vec<Subckt> {
    let mut cells = schematic(sizes);
    let mut array = Subckt::new(ARRAY_CELL, array_ports(channels));
    for k in 0..channels {
        array.devices.push(Card {
            name: format!("xa{k}"),
            nodes: PORTS.iter().map(|p| array_port(p, k)).collect(),
            model: CELL.to_string(),
            params: vec![],
        });
    }
    cells.push(array);
    cells
}

pub fn array_to_spice(sizes: &Sizes, channels: usize) -> String {
    let mut text = String::new();
    for subckt in array_schematic(sizes, channels) {
        let title = match subckt.name.as_str() {
            OPAMP_CELL => "amu_opamp: two-stage Miller op-amp, PMOS input pair, NMOS mirror load, NMOS common-source output".to_string(),
            CELL => "amu: analog memory unit, flip-around hold of two capacitors with its switches, clamp and drivers".to_string(),
            _ => format!("amu_array: {channels} AMU slices in a row, sharing VDDA, VSS, VREF, BUS and BIAS"),
        };
        text.push_str(&subckt.to_spice(&title));
        text.push('\n');
    }
    text
}

/// ngspice path of a sized device inside an instance `top` of the AMU
pub fn probe(top: &str, device: &Device, parameter: &str) -> String {
    if device.cell == OPAMP_CELL {
        return opamp_probe(&format!("{top}.{OPAMP_INSTANCE}"), device, parameter);
    }
    format!("@m.{top}.x{}.msky130_fd_pr__{}[{parameter}]", device.name.to_lowercase(), device.model)
}

/// ngspice path of an op-amp device inside an instance `opamp` of the op-amp alone
pub fn opamp_probe(opamp: &str, device: &Device, parameter: &str) -> String {
    format!("@m.{opamp}.x{}.msky130_fd_pr__{}[{parameter}]", device.name.to_lowercase(), device.model)
}

/// Whether a device belongs to the AMU
pub fn is_amu(device: &Device) -> bool {
    device.cell == CELL || device.cell == OPAMP_CELL
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn array_ports_name_each_channel() {
        let ports = array_ports(2);
        assert_eq!(&ports[..5], &["VDDA", "VSS", "VREF", "BUS", "BIAS"]);
        assert!(ports.contains(&"CA1_BOT".to_string()) && ports.contains(&"PH_TRACK_B0".to_string()) && ports.contains(&"OUT1".to_string()));
        assert_eq!(ports.len(), 5 + 2 * 9);
    }
}
