//! Bias sinks for the AMU benches

use std::collections::BTreeMap;

use super::devices::device_card;
use super::ramp::{self, layout::{PIN_LENGTH, RING_GAP}};
use super::rows::{dummied, vss_ring, Parts};
use super::{Inputs, Views};
use crate::layout::geometry::{Cell, Library, Nm, Rect, Transform};
use crate::layout::guard::RING_TAP_WIDTH;
use crate::layout::mos::{self, RowSpec, Track};
use crate::layout::route::{self, Trunks};
use crate::layout::rules::{self, Layer};
use crate::netlist::Subckt;
use crate::size::sizes::{Device, Sizes};

pub const CELL: &str = "bias_sinks";
/// The ramp's NMOS bias diode pair, which this cell copies to take IBIAS itself
pub const DIODES: [&str; 2] = ["MB0", "MB0C"];

/// Drain port of sink leg `k`
pub fn drain(k: usize) -> String {
    format!("BIAS{k}")
}

pub fn ports(channels: usize) -> Vec<String> {
    let mut ports = vec!["VSS".to_string(), "IBIAS".to_string()];
    ports.extend((0..channels).map(drain));
    ports
}

/// The diode pair and one sink leg a channel, as sized devices of this cell
pub fn devices(sizes: &Sizes, channels: usize) -> Result<Vec<Device>, String> {
    if channels == 0 {
        return Err(format!("{CELL} needs at least one channel"));
    }
    let mut devices = Vec::new();
    for name in DIODES {
        let diode = sizes.device(name).ok_or_else(|| format!("sizes.toml has no device {name}"))?;
        devices.push(Device { cell: CELL.to_string(), ..diode.clone() });
    }
    for k in 0..channels {
        devices.extend(ramp::sink_leg(sizes, CELL, k, &drain(k))?);
    }
    Ok(devices)
}

pub fn schematic(sizes: &Sizes, channels: usize) -> Result<Subckt, String> {
    let mut subckt = Subckt::new(CELL, ports(channels));
    for device in devices(sizes, channels)? {
        subckt.devices.push(device_card(&device));
    }
    Ok(subckt)
}

/// Gap between the row and the port channel above it
const ROW_GAP: Nm = 600;

/// One NMOS row between dummies, the diodes first and the legs paired on shared drains and
/// sources, with a trunk column on its left, the ports above it and a p+ ring on VSS around all
pub fn layout(sizes: &Sizes, channels: usize) -> Result<Library, String> {
    let ports = ports(channels);
    let mut sized = sizes.clone();
    sized.device = devices(sizes, channels)?;
    let parts = Parts { sizes: &sized, net: |_, net| net.to_string() };

    // fingers in row order
    let mut fingers = Vec::new();
    for name in ["MB0C", "MB0"] {
        fingers.extend(parts.fingers(name)?);
    }
    for k in 0..channels {
        let [mirror, cascode] = ramp::leg_names(k);
        let pair = if k % 2 == 0 { [cascode, mirror] } else { [mirror, cascode] };
        for name in pair {
            fingers.extend(parts.fingers(&name)?);
        }
    }
    let spec = RowSpec { name: "sinks".into(), flavour: parts.flavour("MB0")?, segments: vec![dummied("VSS", fingers, true, true)], low_tracks: vec![] };
    let row = mos::row(&spec)?;

    // trunks for the ports and for every net with more than one track
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for track in &row.tracks {
        *count.entry(track.net.clone()).or_default() += 1;
    }
    for port in &ports {
        if !count.contains_key(port) {
            return Err(format!("port {port} reaches no device"));
        }
    }
    let mut order: Vec<String> = ports.clone();
    order.extend(count.iter().filter(|(net, &n)| n > 1 && !ports.contains(net)).map(|(net, _)| net.clone()));
    let ring = RING_TAP_WIDTH + rules::IMPLANT_ENCLOSURE;
    let mut trunks = Trunks::new(&order, ring + RING_GAP);

    // place the row right of the trunks
    let rows_x0 = rules::on_grid_up(trunks.x1 + RING_GAP);
    let rows_y0 = ring + RING_GAP;
    let mut top = Cell::new(CELL);
    let mut library = Library::default();
    let row_cell = format!("{CELL}_row");
    let mut cell = Cell::new(&row_cell);
    cell.add_all(row.shapes.iter().cloned());
    library.cells.push(cell);
    top.place("row_sinks", &row_cell, Transform::shift(rows_x0, rows_y0));
    let tracks: Vec<Track> = row.tracks.iter().map(|t| Track { y: t.y + rows_y0, x0: t.x0 + rows_x0, x1: t.x1 + rows_x0, ..t.clone() }).collect();
    top.add_all(trunks.join(&tracks)?);
    let rows_x1 = rows_x0 + row.width;

    // port channel above the row: a met2 track from each port's trunk to the left edge
    let mut port_y = rows_y0 + row.height + ROW_GAP + RING_GAP;
    let mut pins: Vec<(String, Rect)> = Vec::new();
    for port in &ports {
        let w = route::trunk_width(port).min(mos::SUPPLY_TRACK_WIDTH);
        let x = trunks.x[port];
        let y = port_y + w / 2;
        top.add(Layer::Met2, Rect::new(-PIN_LENGTH, y - w / 2, x + mos::PAD_HEIGHT / 2, y - w / 2 + w));
        mos::shapes_via(&mut top.shapes, x, y);
        trunks.reach(port, y);
        pins.push((port.clone(), Rect::new(-PIN_LENGTH, y - w / 2, 0, y - w / 2 + w)));
        port_y += w + 2 * mos::TRACK_SPACE;
    }

    // p+ ring on VSS around everything, tied where the VSS trunk crosses its bottom and top
    let p_outer = Rect::new(rules::IMPLANT_ENCLOSURE, rules::IMPLANT_ENCLOSURE, rows_x1 + RING_GAP + ring, port_y + RING_GAP + RING_TAP_WIDTH);
    vss_ring(&mut top, &mut trunks, p_outer)?;

    for (name, rect) in pins {
        top.add_pin(name, Layer::Met2, rect);
    }

    // move the lower left corner to the origin
    library.cells.insert(0, top);
    library.move_to_origin(CELL)?;
    Ok(library)
}

/// The sinks' views, one leg for each channel
pub fn build(inputs: &Inputs, _built: &[Views]) -> Result<Views, String> {
    let library = layout(inputs.sizes, inputs.channels)?;
    let title = format!("{CELL}: copy of the ramp's NMOS bias diodes with {} cascoded sink legs, for the AMU benches", inputs.channels);
    let bbox = library.bounding_box(CELL)?;
    let summary = format!(
        "{CELL}: {} sink legs of 1 uA, {:.1} x {:.1} um",
        inputs.channels,
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0
    );
    Views::drawn(CELL, schematic(inputs.sizes, inputs.channels)?.to_spice(&title), library, summary)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sizes() -> Sizes {
        Sizes::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap()
    }

    #[test]
    fn legs_copy_the_ramp_legs() {
        let sizes = sizes();
        let subckt = schematic(&sizes, 3).unwrap();
        assert_eq!(subckt.ports, ["VSS", "IBIAS", "BIAS0", "BIAS1", "BIAS2"]);
        assert_eq!(subckt.devices.len(), 2 + 2 * 3);
        let leg = sizes.device(ramp::LEG_MIRROR).unwrap();
        for card in &subckt.devices {
            assert!(card.params.contains(&("W".to_string(), format!("{}", leg.w_um))), "{card:?}");
            assert!(!card.params.iter().any(|(key, _)| key == "m"));
        }
        let cascode = subckt.devices.iter().find(|d| d.name == "XMLEG1C").unwrap();
        assert_eq!(cascode.nodes, ["BIAS1", "IBIAS", "nleg1", "VSS"]);
        assert!(schematic(&sizes, 0).is_err());
    }

    #[test]
    fn every_port_has_a_pin_on_the_left_edge() {
        let library = layout(&sizes(), 3).unwrap();
        let top = library.cell(CELL).unwrap();
        for port in ports(3) {
            let pin = top.pins.iter().find(|pin| pin.name == port).unwrap_or_else(|| panic!("no pin {port}"));
            assert_eq!(pin.rect.x0, 0, "{port}");
        }
    }
}
