//! High-resistance poly resistor rows

use std::collections::BTreeMap;

use super::geometry::{Nm, Rect, Shape};
use super::mos::{self, Row, PAD_HEIGHT, STRIP_WIDTH, TAP_HEIGHT, TAP_OVERHANG, TIE_INSET};
use super::rules::{self, Layer, MCON};

/// A res_high_po of body width `w` and length `l`, between nets `a` (left head) and `b`
#[derive(Clone, Debug, PartialEq)]
pub struct ResistorSpec {
    pub name: String,
    pub w: Nm,
    pub l: Nm,
    pub a: String,
    pub b: String,
    pub body: String,
}

/// Length of a head: the contact slot and the poly beyond it
pub const HEAD: Nm = rules::RES_SLOT_LENGTH + rules::RES_HEAD_END;

/// Draw the resistor lying along x over a p+ tap strip, with its heads' met1 brought down to a
/// channel of met2 tracks between the two
pub fn row(spec: &ResistorSpec) -> Result<Row, String> {
    if !rules::RES_HIGH_PO_WIDTHS.contains(&spec.w) {
        return Err(format!("res_high_po {} is {} nm wide; the kit's models take {:?} nm", spec.name, spec.w, rules::RES_HIGH_PO_WIDTHS));
    }
    if spec.l % rules::GRID != 0 || spec.l < 500 {
        return Err(format!("res_high_po {} length {} nm is off the grid or under 0.5 um", spec.name, spec.l));
    }

    // channel: body, then the two heads' nets
    let mut nets: Vec<String> = vec![spec.body.clone()];
    for net in [&spec.a, &spec.b] {
        if !nets.contains(net) {
            nets.push(net.clone());
        }
    }
    let tap_metal_top = TAP_HEIGHT / 2 + MCON.size / 2 + MCON.enclosure_above;
    let mut y = tap_metal_top + mos::CHANNEL_MARGIN;
    let mut track_y: BTreeMap<String, Nm> = BTreeMap::new();
    for net in &nets {
        let w = mos::track_width(net);
        track_y.insert(net.clone(), y + w / 2);
        y += w + mos::TRACK_SPACE;
    }
    let poly_y0 = rules::on_grid_up(y - mos::TRACK_SPACE + mos::CHANNEL_MARGIN + rules::RPM_POLY_ENCLOSURE_SIDE);
    let poly_y1 = poly_y0 + spec.w;
    let height = poly_y1 + rules::RPM_POLY_ENCLOSURE_SIDE + mos::CHANNEL_MARGIN;

    let x0 = TAP_OVERHANG + rules::RPM_POLY_ENCLOSURE_END;
    let body_x0 = x0 + HEAD;
    let body_x1 = body_x0 + spec.l;
    let x1 = body_x1 + HEAD;
    let width = x1 + rules::RPM_POLY_ENCLOSURE_END + TAP_OVERHANG;

    let mut shapes = Vec::new();
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
    let poly = Rect::new(x0, poly_y0, x1, poly_y1);
    add(Layer::Poly, poly);
    add(Layer::PolyRes, Rect::new(body_x0, poly_y0, body_x1, poly_y1));
    let rpm = Rect::new(x0 - rules::RPM_POLY_ENCLOSURE_END, poly_y0 - rules::RPM_POLY_ENCLOSURE_SIDE, x1 + rules::RPM_POLY_ENCLOSURE_END, poly_y1 + rules::RPM_POLY_ENCLOSURE_SIDE);
    add(Layer::Rpm, rpm);
    add(Layer::Psdm, rpm);
    add(Layer::Npc, poly.grow(rules::RES_NPC_ENCLOSURE));

    // heads: slot, li1, met1 and a stub down to the head's track
    let mut vias: BTreeMap<String, Vec<(Nm, Nm)>> = BTreeMap::new();
    let centre_y = (poly_y0 + poly_y1) / 2;
    let heads = [(x0, body_x0, &spec.a), (body_x1, x1, &spec.b)];
    for (k, &(head_x0, head_x1, net)) in heads.iter().enumerate() {
        let (slot_x0, slot_x1) = if k == 0 { (head_x0 + rules::RES_HEAD_END, head_x1) } else { (head_x0, head_x1 - rules::RES_HEAD_END) };
        let half = rules::RES_SLOT_WIDTH / 2;
        add(Layer::Licon, Rect::new(slot_x0, centre_y - half, slot_x1, centre_y + half));
        let li = if k == 0 {
            Rect::new(head_x0, poly_y0, slot_x1 + rules::LI_LICON_ENCLOSURE, poly_y1)
        } else {
            Rect::new(slot_x0 - rules::LI_LICON_ENCLOSURE, poly_y0, head_x1, poly_y1)
        };
        add(Layer::Li, li);
        let pitch = MCON.size + MCON.space;
        let count = (slot_x1 - slot_x0 - MCON.size) / pitch + 1;
        let start = rules::on_grid(slot_x0 + (slot_x1 - slot_x0 - ((count - 1) * pitch + MCON.size)) / 2);
        let mh = MCON.size / 2;
        for j in 0..count {
            let mx = start + j * pitch;
            add(Layer::Mcon, Rect::new(mx, centre_y - mh, mx + MCON.size, centre_y + mh));
        }
        let metal = Rect::new(start - MCON.enclosure_above, centre_y - mh - MCON.enclosure_above, start + (count - 1) * pitch + MCON.size + MCON.enclosure_above, centre_y + mh + MCON.enclosure_above);
        add(Layer::Met1, metal);
        let stub_x = rules::on_grid((metal.x0 + metal.x1) / 2);
        let track = track_y[net];
        add(Layer::Met1, Rect::new(stub_x - STRIP_WIDTH / 2, track - PAD_HEIGHT / 2, stub_x + STRIP_WIDTH / 2, metal.y1));
        vias.entry(net.clone()).or_default().push((stub_x, track));
    }

    // tap strip under the resistor, tied at both ends
    let tap = Rect::new(0, 0, width, TAP_HEIGHT);
    for shape in mos::tap_strip(tap, Layer::Psdm) {
        add(shape.layer, shape.rect);
    }
    let track = track_y[&spec.body];
    for tie in [tap.x0 + TIE_INSET, tap.x1 - TIE_INSET] {
        add(Layer::Met1, Rect::new(tie - mos::PAD_WIDTH / 2, TAP_HEIGHT / 2, tie + mos::PAD_WIDTH / 2, track + PAD_HEIGHT / 2));
        vias.entry(spec.body.clone()).or_default().push((tie, track));
    }

    let (landed, tracks) = mos::land(&vias);
    shapes.extend(landed);
    Ok(Row { shapes, tracks, width, height, gates: Vec::new(), wells: Vec::new() })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spec(w: Nm) -> ResistorSpec {
        ResistorSpec { name: "RZ".into(), w, l: 10_600, a: "out1".into(), b: "cz".into(), body: "VSS".into() }
    }

    #[test]
    fn resistor_body_has_its_drawn_length() {
        let row = row(&spec(690)).unwrap();
        let body = row.shapes.iter().find(|s| s.layer == Layer::PolyRes).unwrap().rect;
        assert_eq!((body.width(), body.height()), (10_600, 690));
        let slots: Vec<Rect> = row.shapes.iter().filter(|s| s.layer == Layer::Licon && s.rect.width() == rules::RES_SLOT_LENGTH).map(|s| s.rect).collect();
        assert_eq!(slots.len(), 2);
        assert!(slots.iter().all(|s| s.height() == rules::RES_SLOT_WIDTH));
        for net in ["out1", "cz", "VSS"] {
            assert!(row.tracks.iter().any(|t| t.net == net));
        }
    }

    #[test]
    fn unknown_width_is_refused() {
        assert!(row(&spec(700)).is_err());
    }
}
