//! Ramp generator schematic

use crate::cells::devices::cell;
use crate::netlist::{Device as Card, Subckt};
use crate::size::sizes::{Device, Sizes};

pub const CELL: &str = "ramp";
pub const SOURCE_CELL: &str = "ramp_source";
pub const BUFFER_CELL: &str = "ramp_buffer";
pub const PORTS: [&str; 6] = ["VDDA", "VSS", "IBIAS", "VRL", "RAMP_RST", "RAMP"];
pub const SOURCE_PORTS: [&str; 4] = ["VDDA", "PBIAS", "PCB", "OUT"];
pub const BUFFER_PORTS: [&str; 8] = ["VDDA", "VSS", "INP", "INN", "OUT", "NBIAS", "PB", "PC2"];
/// Instances of the subcells inside the ramp cell
pub const SOURCE_INSTANCE: &str = "xsrc";
pub const BUFFER_INSTANCE: &str = "xbuf";
/// Node of the ramp capacitor's top plate
pub const RAMP_NODE: &str = "ramp_node";

/// The three subcircuits, the ramp cell last
pub fn schematic(sizes: &Sizes) -> Vec<Subckt> {
    let source = cell(sizes, SOURCE_CELL, &SOURCE_PORTS);
    let buffer = cell(sizes, BUFFER_CELL, &BUFFER_PORTS);
    let mut top = cell(sizes, CELL, &PORTS);
    top.devices.insert(
        0,
        Card {
            name: SOURCE_INSTANCE.to_string(),
            nodes: vec!["VDDA".into(), "pbias".into(), "pcb".into(), RAMP_NODE.into()],
            model: SOURCE_CELL.to_string(),
            params: vec![],
        },
    );
    top.devices.insert(
        1,
        Card {
            name: BUFFER_INSTANCE.to_string(),
            nodes: vec!["VDDA".into(), "VSS".into(), RAMP_NODE.into(), "RAMP".into(), "RAMP".into(), "nbias".into(), "pb".into(), "pc2".into()],
            model: BUFFER_CELL.to_string(),
            params: vec![],
        },
    );
    vec![source, buffer, top]
}

pub fn to_spice(sizes: &Sizes) -> String {
    let mut text = String::new();
    for subckt in schematic(sizes) {
        let title = match subckt.name.as_str() {
            SOURCE_CELL => "ramp_source: cascoded PMOS ramp current source with its bias diodes",
            BUFFER_CELL => "ramp_buffer: folded-cascode native-input stage, PMOS common-source output, Miller compensation",
            _ => "ramp: ramp generator, with bias mirrors, ramp capacitor and reset switch",
        };
        text.push_str(&subckt.to_spice(title));
        text.push('\n');
    }
    text
}

/// ngspice path of a sized device inside an instance `top` of the ramp cell
pub fn probe(top: &str, device: &Device, parameter: &str) -> String {
    let inner = match device.cell.as_str() {
        SOURCE_CELL => format!("{SOURCE_INSTANCE}."),
        BUFFER_CELL => format!("{BUFFER_INSTANCE}."),
        _ => String::new(),
    };
    format!("@m.{top}.{inner}x{}.msky130_fd_pr__{}[{parameter}]", device.name.to_lowercase(), device.model)
}
