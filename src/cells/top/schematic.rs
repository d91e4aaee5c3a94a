//! Top cell schematic

use crate::cells::{amu, holdcaps, ramp};
use crate::layout::geometry::Nm;
use crate::netlist::{Device as Card, Subckt};

/// The ramp bus between the ramp generator and the row of slices
pub const BUS: &str = "bus";
pub const RAMP_RST: &str = "ramp_rst";
pub const SEQUENCER_INSTANCE: &str = "xseq";
pub const RAMP_INSTANCE: &str = "xramp";
pub const CAPS_INSTANCE: &str = "xcaps";
pub const ARRAY_INSTANCE: &str = "xamu";
pub const DIODE_INSTANCE: &str = "XD_RST";
pub const DIODE_MODEL: &str = "sky130_fd_pr__diode_pw2nd_05v5";
/// Side of the reset line's square antenna diode, as the layout draws it
pub const DIODE_SIDE: Nm = 1000;

/// Name of the top for a channel count, as signoff/dac10.toml names the default one
pub fn name(bits: u32, channels: usize) -> String {
    format!("dac{bits}_{channels}ch")
}

pub fn code_pin(channel: usize, bit: u32) -> String {
    format!("D{channel}[{bit}]")
}

pub fn out_pin(channel: usize) -> String {
    format!("OUT{channel}")
}

/// Ports: supplies and analog inputs, the sequencer's inputs, the codes, EOC and the outputs
pub fn ports(channels: usize, bits: u32) -> Vec<String> {
    let mut ports: Vec<String> = ["VDDA", "VDDD", "VSS", "IBIAS", "VRL", "VREF", "CLK", "SOC", "RST_N"].iter().map(|p| p.to_string()).collect();
    for channel in 0..channels {
        ports.extend((0..bits).map(|bit| code_pin(channel, bit)));
    }
    ports.push("EOC".to_string());
    ports.extend((0..channels).map(out_pin));
    ports
}

/// The top net that a sequencer port meets
pub fn sequencer_net(port: &str, channels: usize, bits: u32) -> Result<String, String> {
    let fixed = match port {
        "clk" => Some("CLK"),
        "rst_n" => Some("RST_N"),
        "soc" => Some("SOC"),
        "eoc" => Some("EOC"),
        "ramp_rst" => Some(RAMP_RST),
        "VSS" => Some("VSS"),
        "VDD" => Some("VDDD"),
        _ => None,
    };
    if let Some(net) = fixed {
        return Ok(net.to_string());
    }
    let (bus, index) = port
        .strip_suffix(']')
        .and_then(|p| p.split_once('['))
        .ok_or_else(|| format!("the sequencer's port {port} is not one that the top knows"))?;
    let index: usize = index.parse().map_err(|_| format!("the sequencer's port {port} has no numeric index"))?;
    if bus == "code" {
        let bits_usize = bits as usize;
        if index >= channels * bits_usize {
            return Err(format!("the sequencer's port {port} lies past {channels} channels of {bits} bits"));
        }
        return Ok(code_pin(index / bits_usize, (index % bits_usize) as u32));
    }
    let phase = crate::sequencer::PHASES
        .iter()
        .find(|p| p.to_lowercase() == bus)
        .ok_or_else(|| format!("the sequencer's port {port} is not one that the top knows"))?;
    if index >= channels {
        return Err(format!("the sequencer's port {port} lies past {channels} channels"));
    }
    Ok(amu::array_port(phase, index))
}

/// The ports of the sequencer's subcircuit, from its gate netlist
pub fn sequencer_ports(spice: &str) -> Result<Vec<String>, String> {
    let mut lines = spice.lines().skip_while(|l| !l.to_ascii_lowercase().starts_with(&format!(".subckt {} ", crate::sequencer::CELL)));
    let first = lines.next().ok_or("the sequencer's netlist has no .SUBCKT sequencer")?;
    let mut words: Vec<String> = first.split_whitespace().skip(2).map(String::from).collect();
    for line in lines {
        match line.strip_prefix('+') {
            Some(rest) => words.extend(rest.split_whitespace().map(String::from)),
            None => break,
        }
    }
    if words.is_empty() {
        return Err("the sequencer's .SUBCKT line has no ports".to_string());
    }
    Ok(words)
}

fn card(name: &str, nodes: Vec<String>, model: &str) -> Card {
    Card { name: name.to_string(), nodes, model: model.to_string(), params: vec![] }
}

/// The top: the ramp generator, the hold capacitors, the row of slices and the sequencer
pub fn schematic(channels: usize, bits: u32, sequencer_ports: &[String]) -> Result<Subckt, String> {
    let mut top = Subckt::new(name(bits, channels), ports(channels, bits));
    let ramp_nodes = ramp::PORTS
        .iter()
        .map(|port| match *port {
            "RAMP_RST" => RAMP_RST.to_string(),
            "RAMP" => BUS.to_string(),
            other => other.to_string(),
        })
        .collect();
    top.devices.push(card(RAMP_INSTANCE, ramp_nodes, ramp::CELL));
    top.devices.push(card(CAPS_INSTANCE, holdcaps::ports(channels), holdcaps::CELL));
    let array_nodes = amu::array_ports(channels)
        .into_iter()
        .map(|port| if port == "BUS" { BUS.to_string() } else { port })
        .collect();
    top.devices.push(card(ARRAY_INSTANCE, array_nodes, amu::ARRAY_CELL));
    let nodes = sequencer_ports.iter().map(|p| sequencer_net(p, channels, bits)).collect::<Result<Vec<_>, _>>()?;
    top.devices.push(card(SEQUENCER_INSTANCE, nodes, crate::sequencer::CELL));

    // the reset line's antenna diode, area in um2 and perimeter in um as Magic extracts them
    let side_um = DIODE_SIDE as f64 / 1000.0;
    top.devices.push(Card {
        name: DIODE_INSTANCE.to_string(),
        nodes: vec!["VSS".into(), RAMP_RST.into()],
        model: DIODE_MODEL.to_string(),
        params: vec![("area".into(), format!("{}", side_um * side_um)), ("perim".into(), format!("{}", 4.0 * side_um))],
    });
    Ok(top)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sequencer_ports_for(channels: usize, bits: u32) -> Vec<String> {
        let mut ports = vec!["clk".to_string()];
        ports.extend((0..channels * bits as usize).map(|k| format!("code[{k}]")));
        ports.push("eoc".into());
        for phase in crate::sequencer::PHASES {
            ports.extend((0..channels).map(|k| crate::sequencer::port_name(phase, k)));
        }
        ports.extend(["ramp_rst", "rst_n", "soc", "VSS", "VDD"].map(String::from));
        ports
    }

    #[test]
    fn every_top_port_is_met_once_by_the_sequencer_or_an_analog_cell() {
        let top = schematic(3, 10, &sequencer_ports_for(3, 10)).unwrap();
        assert_eq!(top.name, "dac10_3ch");
        let sequencer = top.devices.iter().find(|d| d.name == SEQUENCER_INSTANCE).unwrap();
        assert!(sequencer.nodes.contains(&"D2[9]".to_string()));
        assert!(sequencer.nodes.contains(&"D1[0]".to_string()));
        assert!(sequencer.nodes.contains(&"PH_TRACK_B2".to_string()));
        assert!(sequencer.nodes.contains(&"VDDD".to_string()));
        for port in &top.ports {
            assert!(top.devices.iter().any(|d| d.nodes.contains(port)), "{port} reaches no cell");
        }
        let diode = top.devices.iter().find(|d| d.name == DIODE_INSTANCE).unwrap();
        assert_eq!(diode.nodes, ["VSS", RAMP_RST]);
        assert_eq!(diode.params, [("area".to_string(), "1".to_string()), ("perim".to_string(), "4".to_string())]);
        let array = top.devices.iter().find(|d| d.name == ARRAY_INSTANCE).unwrap();
        assert!(array.nodes.contains(&BUS.to_string()) && !array.nodes.contains(&"BUS".to_string()));
    }

    #[test]
    fn code_bits_map_channel_by_channel() {
        assert_eq!(sequencer_net("code[0]", 3, 10).unwrap(), "D0[0]");
        assert_eq!(sequencer_net("code[19]", 3, 10).unwrap(), "D1[9]");
        assert_eq!(sequencer_net("code[20]", 3, 10).unwrap(), "D2[0]");
        assert!(sequencer_net("code[30]", 3, 10).is_err());
        assert!(sequencer_net("ph_clamp[3]", 3, 10).is_err());
        assert!(sequencer_net("nokit_port", 3, 10).is_err());
        assert!(sequencer_net("code[x]", 3, 10).is_err());
    }

    #[test]
    fn sequencer_ports_come_from_its_netlist() {
        let spice = "* netlist\n.SUBCKT sequencer clk code[0]\n+ eoc VSS VDD\nX1 a b c sky130_fd_sc_hd__inv_1\n.ENDS\n";
        assert_eq!(sequencer_ports(spice).unwrap(), ["clk", "code[0]", "eoc", "VSS", "VDD"]);
        assert!(sequencer_ports("* nothing\n").is_err());
    }
}
