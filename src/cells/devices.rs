//! SPICE cards of sized devices, written the same way for every cell

use crate::netlist::{Device as Card, Subckt};
use crate::size::sizes::{Device, Sizes};

/// Length of a contacted diffusion between gates, and at either end of a device
pub const DIFFUSION_LENGTH_UM: f64 = 0.29;

/// Drain and source areas and perimeters of a device of `fingers` fingers, sources outermost.
/// Shared diffusions count once. Each region's perimeter runs all round it, gate edges
/// included, as Magic extracts it and as the kit's models take it (they subtract the gate edges
/// themselves); without the gate edges the AMU's PMOS leakage returns read four times too low
/// against its extraction.
pub fn diffusions(w_um: f64, fingers: u32) -> (f64, f64, f64, f64) {
    let finger = w_um / fingers as f64;
    let regions = fingers + 1;
    let (mut ad, mut as_, mut pd, mut ps) = (0.0, 0.0, 0.0, 0.0);
    for region in 0..regions {
        let area = finger * DIFFUSION_LENGTH_UM;
        let perimeter = 2.0 * (DIFFUSION_LENGTH_UM + finger);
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

pub fn device_card(device: &Device) -> Card {
    let (ad, as_, pd, ps) = diffusions(device.w_um, device.fingers);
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

/// The subcircuit `name` with every device, capacitor unit and resistor that the sizes put in it
pub fn cell(sizes: &Sizes, name: &str, ports: &[&str]) -> Subckt {
    let mut subckt = Subckt::new(name, ports.iter().map(|p| p.to_string()).collect());
    for device in sizes.device.iter().filter(|d| d.cell == name) {
        subckt.devices.push(device_card(device));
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn perimeters_all_round_match_the_extraction() {
        // Magic extracts the drawn 2/0.5 um leakage return as ad=0.58 pd=4.58, and each device
        // of the hold row's 2 um switches with a 1 um shared drain as ps=2.58 and pd=1.29
        let (ad, as_, pd, ps) = diffusions(2.0, 1);
        assert!((ad - 0.58).abs() < 1e-12 && (as_ - 0.58).abs() < 1e-12);
        assert!((pd - 4.58).abs() < 1e-12 && (ps - 4.58).abs() < 1e-12);
        let (ad, as_, pd, ps) = diffusions(2.0, 2);
        assert!((ad - 0.29).abs() < 1e-12 && (as_ - 0.58).abs() < 1e-12);
        assert!((pd - 2.58).abs() < 1e-12 && (ps - 5.16).abs() < 1e-12);
    }

    #[test]
    fn inner_regions_are_shared() {
        // three fingers: two drains inside, sources at both ends and one inside
        let (ad, as_, pd, ps) = diffusions(3.0, 3);
        assert!((ad - 2.0 * 0.29).abs() < 1e-12 && (as_ - 2.0 * 0.29).abs() < 1e-12);
        assert!((pd - 2.0 * 2.58).abs() < 1e-12 && (ps - 2.0 * 2.58).abs() < 1e-12);
    }
}
