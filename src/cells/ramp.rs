//! Ramp generator schematic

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

/// Length of a contacted diffusion between gates, and at either end of a device
pub const DIFFUSION_LENGTH_UM: f64 = 0.29;

/// How the perimeters of a device's diffusions are counted
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Perimeter {
    /// Gate edges left out, as the ramp generator was sized and signed with
    WithoutGateEdges,
    /// All round each region, gate edges included, as Magic extracts it and as the kit's models
    /// take it (they subtract the gate edges themselves). Without the gate edges the AMU's PMOS
    /// leakage returns read four times too low against its extraction.
    AllRound,
}

/// Drain and source areas and perimeters of a device of `fingers` fingers, sources outermost.
/// Shared diffusions count once.
pub fn diffusions(w_um: f64, fingers: u32, perimeter: Perimeter) -> (f64, f64, f64, f64) {
    let finger = w_um / fingers as f64;
    let regions = fingers + 1;
    let (mut ad, mut as_, mut pd, mut ps) = (0.0, 0.0, 0.0, 0.0);
    for region in 0..regions {
        let end = region == 0 || region == regions - 1;
        let area = finger * DIFFUSION_LENGTH_UM;
        let perimeter = match perimeter {
            Perimeter::WithoutGateEdges => 2.0 * DIFFUSION_LENGTH_UM + if end { finger } else { 0.0 },
            Perimeter::AllRound => 2.0 * (DIFFUSION_LENGTH_UM + finger),
        };
        if region % 2 == 0 {
            as_ += area;
            ps += perimeter;
        } else {
            ad += area;
            pd += perimeter;
        }
    }
    (ad, as_, pd, ps)
}

fn number(value: f64) -> String {
    let text = format!("{value:.4}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    text.to_string()
}

pub fn device_card(device: &Device, perimeter: Perimeter) -> Card {
    let (ad, as_, pd, ps) = diffusions(device.w_um, device.fingers, perimeter);
    Card {
        name: format!("X{}", device.name),
        nodes: vec![device.drain.clone(), device.gate.clone(), device.source.clone(), device.body.clone()],
        model: format!("sky130_fd_pr__{}", device.model),
        params: vec![
            ("W".to_string(), number(device.w_um)),
            ("L".to_string(), number(device.l_um)),
            ("nf".to_string(), device.fingers.to_string()),
            ("AD".to_string(), number(ad)),
            ("AS".to_string(), number(as_)),
            ("PD".to_string(), number(pd)),
            ("PS".to_string(), number(ps)),
        ],
    }
}

pub fn cell(sizes: &Sizes, name: &str, ports: &[&str], perimeter: Perimeter) -> Subckt {
    let mut subckt = Subckt::new(name, ports.iter().map(|p| p.to_string()).collect());
    for device in sizes.device.iter().filter(|d| d.cell == name) {
        subckt.devices.push(device_card(device, perimeter));
    }
    for capacitor in sizes.capacitor.iter().filter(|c| c.cell == name) {
        for unit in 0..capacitor.units {
            subckt.devices.push(Card {
                name: format!("X{}_{unit}", capacitor.name),
                nodes: vec![capacitor.top.clone(), capacitor.bottom.clone()],
                model: "sky130_fd_pr__cap_mim_m3_1".to_string(),
                params: vec![("W".to_string(), number(capacitor.unit_w_um)), ("L".to_string(), number(capacitor.unit_l_um))],
            });
        }
    }
    for resistor in sizes.resistor.iter().filter(|r| r.cell == name) {
        subckt.devices.push(Card {
            name: format!("X{}", resistor.name),
            nodes: vec![resistor.a.clone(), resistor.b.clone(), resistor.body.clone()],
            model: format!("sky130_fd_pr__{}", resistor.model),
            params: vec![("W".to_string(), number(resistor.w_um)), ("L".to_string(), number(resistor.l_um))],
        });
    }
    subckt
}

/// The three subcircuits, the ramp cell last
pub fn schematic(sizes: &Sizes) -> Vec<Subckt> {
    let source = cell(sizes, SOURCE_CELL, &SOURCE_PORTS, Perimeter::WithoutGateEdges);
    let buffer = cell(sizes, BUFFER_CELL, &BUFFER_PORTS, Perimeter::WithoutGateEdges);
    let mut top = cell(sizes, CELL, &PORTS, Perimeter::WithoutGateEdges);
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn diffusions_share_inner_regions() {
        let (ad, as_, pd, ps) = diffusions(2.0, 1, Perimeter::WithoutGateEdges);
        assert!((ad - 0.58).abs() < 1e-12 && (as_ - 0.58).abs() < 1e-12);
        assert!((pd - 2.58).abs() < 1e-12 && (ps - 2.58).abs() < 1e-12);
        let (ad, as_, pd, ps) = diffusions(4.0, 2, Perimeter::WithoutGateEdges);
        assert!((ad - 0.58).abs() < 1e-12, "one shared drain");
        assert!((as_ - 1.16).abs() < 1e-12, "two end sources");
        assert!((pd - 0.58).abs() < 1e-12 && (ps - 5.16).abs() < 1e-12);
    }

    #[test]
    fn perimeters_all_round_match_the_extraction() {
        // Magic extracts the drawn 2/0.5 um leakage return as ad=0.58 pd=4.58, and each device
        // of the hold row's 2 um switches with a 1 um shared drain as ps=2.58 and pd=1.29
        let (ad, as_, pd, ps) = diffusions(2.0, 1, Perimeter::AllRound);
        assert!((ad - 0.58).abs() < 1e-12 && (as_ - 0.58).abs() < 1e-12);
        assert!((pd - 4.58).abs() < 1e-12 && (ps - 4.58).abs() < 1e-12);
        let (ad, as_, pd, ps) = diffusions(2.0, 2, Perimeter::AllRound);
        assert!((ad - 0.29).abs() < 1e-12 && (as_ - 0.58).abs() < 1e-12);
        assert!((pd - 2.58).abs() < 1e-12 && (ps - 5.16).abs() < 1e-12);
    }

}
