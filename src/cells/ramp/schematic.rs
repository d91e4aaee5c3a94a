//! Ramp generator schematic

use crate::cells::devices::cell;
use crate::netlist::{Device as Card, Subckt};
use crate::size::sizes::{Device, Sizes};

pub const CELL: &str = "ramp";
pub const SOURCE_CELL: &str = "ramp_source";
pub const BUFFER_CELL: &str = "ramp_buffer";
pub const PORTS: [&str; 7] = ["VDDA", "VSS", "IBIAS", "VRL", "RAMP_RST", "RAMP", "BIAS"];
pub const SOURCE_PORTS: [&str; 4] = ["VDDA", "PBIAS", "PCB", "OUT"];
pub const BUFFER_PORTS: [&str; 8] = ["VDDA", "VSS", "INP", "INN", "OUT", "NBIAS", "PB", "PC2"];
/// Instances of the subcells inside the ramp cell
pub const SOURCE_INSTANCE: &str = "xsrc";
pub const BUFFER_INSTANCE: &str = "xbuf";
/// Node of the ramp capacitor's top plate
pub const RAMP_NODE: &str = "ramp_node";
/// The bias leg that every sink leg copies: its mirror on nbias and its cascode on IBIAS
pub const LEG_MIRROR: &str = "MB1";
pub const LEG_CASCODE: &str = "MB1C";
/// Level below VDDA at which a deck of the ramp alone holds BIAS, about where the AMU's PMOS bias
/// diodes hold it
pub const BIAS_DROP: f64 = 0.6;

/// Mirror and cascode of sink leg `k`, copies of MB1 and MB1C in `cell` with their drain on `drain`
pub fn sink_leg(sizes: &Sizes, cell: &str, k: usize, drain: &str) -> Result<[Device; 2], String> {
    let mirror = sizes.device(LEG_MIRROR).ok_or_else(|| format!("sizes.toml has no device {LEG_MIRROR}"))?;
    let cascode = sizes.device(LEG_CASCODE).ok_or_else(|| format!("sizes.toml has no device {LEG_CASCODE}"))?;
    let inner = format!("nleg{k}");
    let [mirror_name, cascode_name] = leg_names(k);
    Ok([
        Device { name: mirror_name, cell: cell.to_string(), drain: inner.clone(), ..mirror.clone() },
        Device { name: cascode_name, cell: cell.to_string(), source: inner, drain: drain.to_string(), ..cascode.clone() },
    ])
}

/// Names of the mirror and the cascode of sink leg `k`
pub fn leg_names(k: usize) -> [String; 2] {
    [format!("MLEG{k}"), format!("MLEG{k}C")]
}

/// The sizes with one sink leg a channel added to the ramp cell, every drain on BIAS
pub fn with_legs(sizes: &Sizes, channels: usize) -> Result<Sizes, String> {
    if channels == 0 {
        return Err("the ramp needs a sink leg for at least one channel".to_string());
    }
    let mut sized = sizes.clone();
    for k in 0..channels {
        sized.device.extend(sink_leg(sizes, CELL, k, "BIAS")?);
    }
    Ok(sized)
}

/// The three subcircuits, the ramp cell last, with a sink leg for each of `channels`
pub fn schematic(sizes: &Sizes, channels: usize) -> Result<Vec<Subckt>, String> {
    let sizes = &with_legs(sizes, channels)?;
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
    Ok(vec![source, buffer, top])
}

pub fn to_spice(sizes: &Sizes, channels: usize) -> Result<String, String> {
    let mut text = String::new();
    for subckt in schematic(sizes, channels)? {
        let title = match subckt.name.as_str() {
            SOURCE_CELL => "ramp_source: cascoded PMOS ramp current source with its bias diodes",
            BUFFER_CELL => "ramp_buffer: folded-cascode native-input stage, PMOS common-source output, Miller compensation",
            _ => "ramp: ramp generator, with bias mirrors, ramp capacitor, reset switch and the AMU row's bias sinks",
        };
        text.push_str(&subckt.to_spice(title));
        text.push('\n');
    }
    Ok(text)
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
