//! Ramp generator layout

use std::collections::{BTreeMap, BTreeSet};

use super::schematic::{self as ramp, BUFFER_CELL, BUFFER_PORTS, SOURCE_CELL, SOURCE_PORTS};
use crate::cells::rows::{centroid_pattern, dummied, free_spans, free_y, interleave, join_wells, pmos_ring, vss_ring, Parts, WELL_MARGIN, TAB_CLEARANCE};
use crate::layout::geometry::{Cell, Library, Nm, Rect, Transform};
use crate::layout::guard::RING_TAP_WIDTH;
use crate::layout::mim::{self, UnitKind};
use crate::layout::mos::{self, Finger, Flavour, Row, RowSpec, Segment, Track};
use crate::layout::resistor::{self, ResistorSpec};
use crate::layout::route::{self, Trunks};
use crate::layout::rules::{self, Layer, VIA3};
use crate::layout::vias;
use crate::size::sizes::Sizes;

pub const RAMP_CAP_UNIT_CELL: &str = "ramp_cr_unit";
pub const MILLER_CAP_UNIT_CELL: &str = "ramp_cc_unit";

/// Gap between the rows, and between rows and rings
const ROW_GAP: Nm = 600;
pub const RING_GAP: Nm = 1500;
/// Gap between MIM units on the ramp capacitor's shared bottom plate
const UNIT_GAP: Nm = 1200;
const STRAP_WIDTH: Nm = 2000;
pub const PIN_LENGTH: Nm = 1000;
/// Distance of the BIAS pin's centre below the RAMP pin's, the spacing of the AMU row's BIAS and
/// BUS pins
pub const BIAS_BELOW_RAMP: Nm = 880;

/// Nets of the ramp cell's own devices, with the subcells' ports replaced by the nets that
/// they meet and their inner nets named after their instance
pub fn top_net(cell: &str, net: &str) -> String {
    let (instance, ports, nodes): (&str, &[&str], Vec<&str>) = match cell {
        SOURCE_CELL => (ramp::SOURCE_INSTANCE, &SOURCE_PORTS, vec!["VDDA", "pbias", "pcb", ramp::RAMP_NODE]),
        BUFFER_CELL => (ramp::BUFFER_INSTANCE, &BUFFER_PORTS, vec!["VDDA", "VSS", ramp::RAMP_NODE, "RAMP", "RAMP", "nbias", "pb", "pc2"]),
        _ => return net.to_string(),
    };
    match ports.iter().position(|p| *p == net) {
        Some(k) => nodes[k].to_string(),
        None => format!("{instance}_{net}"),
    }
}

/// Check that the ramp cell's instances meet the subcells as `top_net` assumes
fn check_instances(sizes: &Sizes, channels: usize) -> Result<(), String> {
    let cells = ramp::schematic(sizes, channels)?;
    let top = cells.last().ok_or("the ramp schematic is empty")?;
    for card in top.devices.iter().filter(|d| d.model == SOURCE_CELL || d.model == BUFFER_CELL) {
        let ports: &[&str] = if card.model == SOURCE_CELL { &SOURCE_PORTS } else { &BUFFER_PORTS };
        for (port, node) in ports.iter().zip(&card.nodes) {
            if &top_net(&card.model, port) != node {
                return Err(format!("instance {} meets {port} with {node}; the layout assumes {}", card.name, top_net(&card.model, port)));
            }
        }
    }
    Ok(())
}

enum Part {
    Mos(RowSpec),
    Resistor(ResistorSpec),
}

/// The rows from bottom to top: NMOS rows first, then the PMOS rows inside the n+ ring. The sizes
/// carry the sink legs of `channels`.
fn rows(sizes: &Sizes, channels: usize) -> Result<(Vec<Part>, usize), String> {
    let parts = Parts { sizes, net: top_net };
    let mos = |name: &str, flavour: Flavour, segments: Vec<Segment>| Part::Mos(RowSpec { name: name.into(), flavour, segments, low_tracks: vec![] });
    let fingers = |name: &str| parts.fingers(name);
    let matched = |a: &str, b: &str| -> Result<Vec<Finger>, String> {
        let (a, b) = (fingers(a)?, fingers(b)?);
        let pattern = centroid_pattern(a.len(), b.len());
        interleave(&pattern, &[('A', a), ('B', b)])
    };

    // output sink, its bias diode and the reset switch
    let mut output = fingers("MSINK")?;
    output.extend(fingers("MNS")?);
    output.extend(fingers("MRST")?);

    // bias stacks, the sink legs beside the diode that they mirror, the PMOS bias legs and the tail
    let mut bias = Vec::new();
    for name in ["MB0C", "MB0", "MB1", "MB1C"] {
        bias.extend(fingers(name)?);
    }
    for k in 0..channels {
        let [mirror, cascode] = ramp::leg_names(k);
        let pair = if k % 2 == 0 { [cascode, mirror] } else { [mirror, cascode] };
        for name in pair {
            bias.extend(fingers(&name)?);
        }
    }
    for name in ["MB2C", "MB2", "MB4", "MB3", "MTAIL"] {
        bias.extend(fingers(name)?);
    }

    // native input pair on a shared tail, each beside a dummy on its own diffusion
    let native = [fingers("M1")?, fingers("M2")?].concat();
    let sink = matched("M9", "M10")?;
    let mirror = matched("M7", "M8")?;

    // PMOS rows
    let mut output_p = fingers("MOUT")?;
    output_p.extend(fingers("MPC2")?);
    output_p.extend(fingers("MPCB")?);
    let fold_cascodes = (fingers("M5")?, fingers("M6")?);
    let fold = [fingers("MPB")?, matched("M3", "M4")?, fingers("MPNS")?].concat();
    // the long source and its reference share two rows, each a common-centroid half
    let (reference, mirrored) = (fingers("MP0")?, fingers("MSRC")?);
    let halves = |fingers: &[Finger]| (fingers[..fingers.len() / 2].to_vec(), fingers[fingers.len() / 2..].to_vec());
    let ((reference_a, reference_b), (mirrored_a, mirrored_b)) = (halves(&reference), halves(&mirrored));
    let source_a = interleave(&centroid_pattern(reference_a.len(), mirrored_a.len()), &[('A', reference_a), ('B', mirrored_a)])?;
    let source_b = interleave(&centroid_pattern(reference_b.len(), mirrored_b.len()), &[('A', reference_b), ('B', mirrored_b)])?;

    // the cascodes sit in wells on their own sources, so in each of their two rows the source's
    // cascode takes the middle well between two parts of the reference's
    let reference_cascode = fingers("MP0C")?;
    let source_cascode = fingers("MCAS")?;
    let reference_body = parts.body("MP0C")?;
    let source_body = parts.body("MCAS")?;
    let (reference_a, reference_b) = halves(&reference_cascode);
    let (source_cascode_a, source_cascode_b) = halves(&source_cascode);
    let cascode_row = |reference: Vec<Finger>, source: Vec<Finger>| {
        let half = reference.len().div_ceil(2);
        vec![
            dummied(&reference_body, reference[..half].to_vec(), true, false),
            Segment::new(&source_body, source),
            dummied(&reference_body, reference[half..].to_vec(), false, true),
        ]
    };
    let (cascodes, cascodes_b) = (cascode_row(reference_a, source_cascode_a), cascode_row(reference_b, source_cascode_b));

    let resistor = sizes.resistor.iter().find(|r| r.name == "RZ").ok_or("sizes.toml has no resistor RZ")?;
    let resistor = ResistorSpec {
        name: resistor.name.clone(),
        w: rules::on_grid((resistor.w_um * 1000.0).round() as Nm),
        l: rules::on_grid((resistor.l_um * 1000.0).round() as Nm),
        a: top_net(&resistor.cell, &resistor.a),
        b: top_net(&resistor.cell, &resistor.b),
        body: top_net(&resistor.cell, &resistor.body),
    };

    let vss = "VSS";
    let vdda = "VDDA";
    // the output stage's sink shares a row with the two NMOS mirrors of the fold, each
    // matched pair between dummies
    let mut output_mirrors = output;
    output_mirrors.extend(dummied(vss, mirror, true, true).fingers);
    output_mirrors.extend(dummied(vss, sink, true, true).fingers);
    let n_rows = vec![
        mos("output", parts.flavour("MSINK")?, vec![Segment::new(vss, output_mirrors)]),
        Part::Resistor(resistor),
        mos("native", parts.flavour("M1")?, vec![dummied(vss, native, true, true)]),
        mos("bias", parts.flavour("MTAIL")?, vec![dummied(vss, bias, true, true)]),
    ];

    // PMOS cascodes of the fold and half of the source's in one row of wells on their own sources
    let mut cascode_segments = vec![
        dummied(&parts.body("M5")?, fold_cascodes.0, true, false),
        dummied(&parts.body("M6")?, fold_cascodes.1, false, true),
    ];
    cascode_segments.extend(cascodes);
    let p_rows = vec![
        mos("output_p", parts.flavour("MOUT")?, vec![Segment::new(vdda, output_p)]),
        mos("fold", parts.flavour("M3")?, vec![dummied(vdda, fold, true, true)]),
        mos("cascodes", Flavour::PLvt, cascode_segments),
        mos("cascodes_b", Flavour::PLvt, cascodes_b),
        mos("source_a", parts.flavour("MP0")?, vec![dummied(vdda, source_a, true, true)]),
        mos("source_b", parts.flavour("MP0")?, vec![dummied(vdda, source_b, true, true)]),
    ];
    let n_count = n_rows.len();
    Ok((n_rows.into_iter().chain(p_rows).collect(), n_count))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_device_is_drawn_once() {
        let sizes = Sizes::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap();
        let sizes = ramp::with_legs(&sizes, 3).unwrap();
        let (parts, _) = rows(&sizes, 3).unwrap();
        assert!(sizes.device.iter().any(|d| d.name == "MLEG2C"));
        for device in sizes.device.iter().filter(|d| !crate::cells::amu::is_amu(d)) {
            let drawn: usize = parts
                .iter()
                .filter_map(|p| if let Part::Mos(spec) = p { Some(spec) } else { None })
                .flat_map(|spec| spec.segments.iter().flat_map(|s| s.fingers.iter()))
                .filter(|f| f.device == device.name)
                .count();
            assert_eq!(drawn, device.fingers as usize, "{}", device.name);
        }
    }
}

/// The ramp generator's layout, with a sink leg for each of `channels`
pub fn layout(sizes: &Sizes, channels: usize) -> Result<Library, String> {
    check_instances(sizes, channels)?;
    let sizes = &ramp::with_legs(sizes, channels)?;
    let (parts, n_count) = rows(sizes, channels)?;
    let mut drawn: Vec<(String, Row)> = Vec::new();
    for part in &parts {
        match part {
            Part::Mos(spec) => drawn.push((spec.name.clone(), mos::row(spec)?)),
            Part::Resistor(spec) => drawn.push((format!("resistor_{}", spec.name.to_lowercase()), resistor::row(spec)?)),
        }
    }

    // nets that need a trunk: more than one track, a port, or a capacitor plate
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for (_, row) in &drawn {
        for track in &row.tracks {
            *count.entry(track.net.clone()).or_default() += 1;
        }
    }
    let cr = sizes.capacitor.iter().find(|c| c.name == "CR").ok_or("sizes.toml has no capacitor CR")?;
    let cc = sizes.capacitor.iter().find(|c| c.name == "CC").ok_or("sizes.toml has no capacitor CC")?;
    let cap_nets: Vec<String> = vec![top_net(&cr.cell, &cr.top), top_net(&cr.cell, &cr.bottom), top_net(&cc.cell, &cc.top), top_net(&cc.cell, &cc.bottom)];
    let mut order: Vec<String> = vec!["VSS".into(), "VDDA".into()];
    let mut wanted: BTreeSet<String> = count.iter().filter(|(_, &n)| n > 1).map(|(net, _)| net.clone()).collect();
    wanted.extend(ramp::PORTS.iter().map(|p| p.to_string()));
    wanted.extend(cap_nets.iter().cloned());
    for net in wanted {
        if !order.contains(&net) && net != "BIAS" {
            order.push(net);
        }
    }

    // give BIAS the last trunk, so that its track to the right edge passes no other port's via
    order.push("BIAS".into());
    for net in ramp::PORTS {
        if !count.contains_key(net) {
            return Err(format!("port {net} reaches no device"));
        }
    }

    // place the trunk column, then the rows above each other
    let ring = RING_TAP_WIDTH + rules::IMPLANT_ENCLOSURE;
    let mut trunks = Trunks::new(&order, ring + RING_GAP);
    let n_ring_space = rules::NWELL_ENCLOSURE + rules::NWELL_SPACE + WELL_MARGIN + rules::NWELL_ENCLOSURE + RING_TAP_WIDTH + RING_GAP;
    let rows_x0 = rules::on_grid_up(trunks.x1 + n_ring_space + RING_GAP);
    let mut top = Cell::new(ramp::CELL);
    let mut library = Library::default();
    let mut tracks: Vec<Track> = Vec::new();
    let mut y = ring + RING_GAP;
    let rows_y0 = y;
    let mut p_y0 = 0;
    let mut p_y1 = 0;
    let mut rows_x1 = rows_x0;
    let mut wells: Vec<Vec<(String, Rect)>> = Vec::new();
    for (k, (name, row)) in drawn.iter().enumerate() {
        if k == n_count {
            y += n_ring_space;
            p_y0 = y;
        }
        let cell_name = format!("ramp_row_{name}");
        let mut cell = Cell::new(&cell_name);
        cell.add_all(row.shapes.iter().cloned());
        library.cells.push(cell);
        let dy = y + if k >= n_count { rules::NWELL_ENCLOSURE } else { 0 };
        top.place(format!("row_{name}"), &cell_name, Transform::shift(rows_x0, dy));
        for track in &row.tracks {
            tracks.push(Track { y: track.y + dy, x0: track.x0 + rows_x0, x1: track.x1 + rows_x0, ..track.clone() });
        }
        rows_x1 = rows_x1.max(rows_x0 + row.width);
        wells.push(row.wells.iter().map(|(net, r)| (net.clone(), r.translate(rows_x0, dy))).collect());
        y = dy + row.height + ROW_GAP;
        if k >= n_count {
            p_y1 = y - ROW_GAP + rules::NWELL_ENCLOSURE;
        }
    }
    let rows_y1 = p_y1;
    top.add_all(trunks.join(&tracks)?);

    // join the wells of neighbouring rows on one net
    join_wells(&mut top, &wells)?;

    // n+ ring on VDDA around the PMOS rows, tied where a VDDA track crosses its left side
    let n_outer = pmos_ring(&mut top, &tracks, trunks.x1 + RING_GAP, rows_x1, (p_y0, p_y1))?;

    // capacitors over the rows: the ramp capacitor on one VSS plate from the bottom row up, the
    // Miller capacitor above it
    let side = rules::on_grid((cr.unit_w_um * 1000.0).round() as Nm);
    let pitch = side + UNIT_GAP;
    let area_x0 = rows_x0 + RING_GAP;
    let columns = ((rows_x1 - area_x0 + UNIT_GAP) / pitch).max(1);
    let array_y0 = rows_y0 + RING_GAP;
    library.cells.push(mim::mim_unit(RAMP_CAP_UNIT_CELL, side, side, UnitKind::Active)?);
    let cc_side = rules::on_grid((cc.unit_w_um * 1000.0).round() as Nm);
    library.cells.push(mim::mim_unit(MILLER_CAP_UNIT_CELL, cc_side, cc_side, UnitKind::Active)?);

    // the last, partial row of units moves right to leave its left slots to the Miller capacitor
    // where they are wide enough; its tabs then run straight out to the trunk column
    let full_rows = cr.units as Nm / columns;
    let rest = cr.units as Nm % columns;
    let cc_slots = (cc_side + rules::CAPM_BOTTOM_PLATE_SPACE + 2 * rules::CAPM_MET3_ENCLOSURE + UNIT_GAP + pitch - 1) / pitch;
    let cc_beside = rest > 0 && columns - rest >= cc_slots;
    let mut units: Vec<Rect> = Vec::new();
    for index in 0..cr.units as Nm {
        let (row, mut col) = (index / columns, index % columns);
        if row == full_rows && cc_beside {
            col += columns - rest;
        }
        let x = area_x0 + col * pitch;
        let y = array_y0 + row * pitch;
        top.place(format!("cr_{index}"), RAMP_CAP_UNIT_CELL, Transform::shift(x, y));
        units.push(Rect::new(x, y, x + side, y + side));
    }
    let bounds = |members: &[Rect]| members.iter().skip(1).fold(members[0], |b, u| b.union(u)).grow(rules::CAPM_MET3_ENCLOSURE);
    let plate = bounds(&units);
    let split = (full_rows * columns) as usize;
    let main_plate = if split > 0 { bounds(&units[..split]) } else { plate };
    top.add(Layer::Met3, main_plate);
    if rest > 0 && split > 0 {
        let partial = bounds(&units[split..]);
        top.add(Layer::Met3, Rect::new(partial.x0, main_plate.y1 - rules::CAPM_MET3_ENCLOSURE, partial.x1, partial.y1));
    }

    // join the top plates along each row, and up every column
    for unit in &units {
        let right = Rect::new(unit.x1, (unit.y0 + unit.y1) / 2 - STRAP_WIDTH / 2, unit.x1 + UNIT_GAP, (unit.y0 + unit.y1) / 2 + STRAP_WIDTH / 2);
        if units.iter().any(|u| u.x0 == unit.x1 + UNIT_GAP && u.y0 == unit.y0) {
            top.add(Layer::Met4, right);
        }
        let up = Rect::new((unit.x0 + unit.x1) / 2 - STRAP_WIDTH / 2, unit.y1, (unit.x0 + unit.x1) / 2 + STRAP_WIDTH / 2, unit.y1 + UNIT_GAP);
        if units.iter().any(|u| u.x0 == unit.x0 && u.y0 == unit.y1 + UNIT_GAP) {
            top.add(Layer::Met4, up);
        }
    }

    let cc_x = area_x0;
    let cc_y = if cc_beside { main_plate.y1 } else { plate.y1 } + rules::CAPM_BOTTOM_PLATE_SPACE + 2 * rules::CAPM_MET3_ENCLOSURE + UNIT_GAP;
    top.place("cc_0", MILLER_CAP_UNIT_CELL, Transform::shift(cc_x, cc_y));
    let cc_rect = Rect::new(cc_x, cc_y, cc_x + cc_side, cc_y + cc_side);
    let caps_top = cc_rect.y1.max(plate.y1) + rules::CAPM_MET3_ENCLOSURE;

    // tabs from each plate to its trunk, at heights where no track crosses the trunk column
    let spans = free_spans(&tracks, rows_y0, caps_top);
    let mut taken: Vec<Nm> = Vec::new();
    let mut tab = |net: &str, want: Nm, layer: Layer, from_x: Nm, top: &mut Cell, trunks: &mut Trunks| -> Result<Nm, String> {
        let y = free_y(&spans, want, &taken)?;
        taken.push(y);
        let x = trunks.x[net];
        top.add_all(vias::stack(Layer::Met1, layer, x, y)?);
        let half = if layer == Layer::Met3 { 1000 } else { STRAP_WIDTH / 2 };
        top.add(layer, Rect::new(x - half, y - half, from_x, y + half));
        trunks.reach(net, y);
        Ok(y)
    };
    let first = units[0];
    let cr_top = top_net(&cr.cell, &cr.top);
    let cr_bottom = top_net(&cr.cell, &cr.bottom);
    let cc_top = top_net(&cc.cell, &cc.top);
    let cc_bottom = top_net(&cc.cell, &cc.bottom);
    let y_top = tab(&cr_top, (first.y0 + first.y1) / 2, Layer::Met4, first.x0 + VIA3.size, &mut top, &mut trunks)?;
    if y_top < first.y0 + STRAP_WIDTH || y_top > first.y1 - STRAP_WIDTH {
        let column: Vec<&Rect> = units.iter().filter(|u| u.x0 == first.x0).collect();
        if !column.iter().any(|u| y_top > u.y0 + STRAP_WIDTH && y_top < u.y1 - STRAP_WIDTH) {
            return Err("the ramp capacitor's top-plate tab lands beside its units".to_string());
        }
    }
    tab(&cr_bottom, plate.y0 + 2 * TAB_CLEARANCE, Layer::Met3, plate.x0 + 1000, &mut top, &mut trunks)?;
    let y_cc = tab(&cc_top, (cc_rect.y0 + cc_rect.y1) / 2 + 3000, Layer::Met4, cc_rect.x0 + VIA3.size, &mut top, &mut trunks)?;
    if y_cc < cc_rect.y0 + STRAP_WIDTH || y_cc > cc_rect.y1 - STRAP_WIDTH {
        return Err("the Miller capacitor's top-plate tab lands beside it".to_string());
    }
    let y_ccb = tab(&cc_bottom, (cc_rect.y0 + cc_rect.y1) / 2 - 6000, Layer::Met3, cc_rect.x0, &mut top, &mut trunks)?;
    if y_ccb < cc_rect.y0 || y_ccb > cc_rect.y1 {
        return Err("the Miller capacitor's bottom-plate tab lands beside it".to_string());
    }

    // port channel above the rows: a met2 track from each port's trunk to the cell's edge
    let mut port_y = (rows_y1 + n_ring_space).max(caps_top) + RING_GAP;
    let p_outer_x1 = rows_x1.max(n_outer.x1) + RING_GAP + ring;
    let mut pins: Vec<(String, Rect)> = Vec::new();
    let mut ramp_y = 0;
    for port in ramp::PORTS {
        let w = route::trunk_width(port).min(mos::SUPPLY_TRACK_WIDTH);
        let x = trunks.x[port];
        let y = if port == "BIAS" { ramp_y - BIAS_BELOW_RAMP } else { port_y + w / 2 };
        let right = port == "RAMP" || port == "BIAS";
        let (x0, x1) = if right { (x - mos::PAD_HEIGHT / 2, p_outer_x1 + PIN_LENGTH) } else { (-PIN_LENGTH, x + mos::PAD_HEIGHT / 2) };
        top.add(Layer::Met2, Rect::new(x0, y - w / 2, x1, y - w / 2 + w));
        mos::shapes_via(&mut top.shapes, x, y);
        trunks.reach(port, y);
        let pin = if right { Rect::new(x1 - PIN_LENGTH, y - w / 2, x1, y - w / 2 + w) } else { Rect::new(x0, y - w / 2, x0 + PIN_LENGTH, y - w / 2 + w) };
        pins.push((port.to_string(), pin));
        if port == "RAMP" {
            ramp_y = y;
        }
        if port != "BIAS" {
            port_y += w + 2 * mos::TRACK_SPACE;
        }
    }
    let port_top = port_y;

    // p+ ring on VSS around everything, tied where the VSS trunk crosses its bottom and top
    let p_outer = Rect::new(rules::IMPLANT_ENCLOSURE, rules::IMPLANT_ENCLOSURE, p_outer_x1 - rules::IMPLANT_ENCLOSURE, port_top + RING_GAP + RING_TAP_WIDTH);
    vss_ring(&mut top, &mut trunks, p_outer)?;

    for (name, rect) in pins {
        top.add_pin(name, Layer::Met2, rect);
    }

    // move the lower left corner to the origin
    library.cells.insert(0, top);
    library.move_to_origin(ramp::CELL)?;
    Ok(library)
}
