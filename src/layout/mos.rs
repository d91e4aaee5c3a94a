//! MOS rows

use std::collections::BTreeMap;

use super::geometry::{Nm, Rect, Shape};
use super::rules::{self, Layer, MCON, VIA1};
use super::vias::cuts_along;

/// Contacted source or drain region between two gates, or at a diffusion's end
pub const REGION: Nm = rules::LICON_SIZE + 2 * rules::DIFF_LICON_ENCLOSURE;
/// Height of a tap strip
pub const TAP_HEIGHT: Nm = rules::LICON_SIZE + 2 * rules::TAP_LICON_ENCLOSURE;
/// Met2 track width for signals, which encloses a via1 on both sides as m2.5 asks on one
pub const TRACK_WIDTH: Nm = VIA1.size + 2 * VIA1.enclosure_above;
pub const SUPPLY_TRACK_WIDTH: Nm = 800;
/// Farthest that a diffusion edge may lie from the tap strip under it, kept 2 um inside the
/// 15 um that Magic's rules LU.2 and LU.3 allow between a diffusion and a tap of the other type
pub const LATCHUP_REACH: Nm = 13_000;
/// Gap between neighbouring met2 tracks
pub const TRACK_SPACE: Nm = 280;
/// Tap strip beyond the diffusion at each end of a segment, and where its tie rises
pub const TAP_OVERHANG: Nm = 900;
pub const TIE_INSET: Nm = 300;
/// Met1 over a source or drain column, and the pad that lands a via1
pub const STRIP_WIDTH: Nm = MCON.size + 2 * rules::MET1_MCON_ENCLOSURE;
pub const PAD_WIDTH: Nm = VIA1.size + 2 * rules::MET1_VIA1_ENCLOSURE;
pub const PAD_HEIGHT: Nm = VIA1.size + 2 * VIA1.enclosure_below;
/// Pitch of the contacts along a source, a drain or a gate, and along a tap. The devices carry
/// microamps, and each contact is a node of the extracted resistance network: with every place
/// of the least pitch filled, the AMU's extracted netlist simulated a hundred times slower than
/// its schematic
pub const CONTACT_PITCH: Nm = 9 * (rules::LICON_SIZE + rules::LICON_SPACE);
pub const TAP_CONTACT_PITCH: Nm = 15 * (rules::LICON_SIZE + rules::LICON_SPACE);
/// Distance from a channel's last track to the diffusion or contacts beside it
pub const CHANNEL_MARGIN: Nm = 400;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Flavour {
    /// nfet_01v8_lvt in the substrate
    NLvt,
    /// pfet_01v8_lvt in an nwell
    PLvt,
    /// nfet_03v3_nvt, thick oxide, in the substrate
    Native,
    /// nfet_01v8, regular threshold, in the substrate
    N,
    /// pfet_01v8, regular threshold, in an nwell
    P,
}

impl Flavour {
    pub fn from_model(model: &str) -> Result<Flavour, String> {
        match model {
            "nfet_01v8_lvt" => Ok(Flavour::NLvt),
            "pfet_01v8_lvt" => Ok(Flavour::PLvt),
            "nfet_03v3_nvt" => Ok(Flavour::Native),
            "nfet_01v8" => Ok(Flavour::N),
            "pfet_01v8" => Ok(Flavour::P),
            other => Err(format!("no MOS generator for {other}")),
        }
    }

    pub fn is_p(self) -> bool {
        self == Flavour::PLvt || self == Flavour::P
    }

    /// Whether the gates take the low-threshold implant: the lvt devices, and the native
    /// device, which the kit marks with it too
    pub fn takes_lvtn(self) -> bool {
        !matches!(self, Flavour::N | Flavour::P)
    }

    fn diff_space(self) -> Nm {
        if self == Flavour::Native {
            rules::MV_DIFF_SPACE
        } else {
            rules::DIFF_SPACE
        }
    }
}

/// One gate over a diffusion: the nets on its left and right, its gate net and its size
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    /// Device that the finger belongs to; dummies carry the name of the row's body net
    pub device: String,
    pub left: String,
    pub gate: String,
    pub right: String,
    pub w: Nm,
    pub l: Nm,
    pub dummy: bool,
}

impl Finger {
    pub fn flipped(&self) -> Finger {
        Finger { left: self.right.clone(), right: self.left.clone(), ..self.clone() }
    }
}

/// Fingers that share one well (or, for NMOS, one stretch of substrate) and one tap strip
#[derive(Clone, Debug, PartialEq)]
pub struct Segment {
    pub body: String,
    pub fingers: Vec<Finger>,
    /// Fingers keep their own source and drain regions, in the order and sense given, where
    /// a schematic counts each finger's junctions whole
    pub apart: bool,
    /// Fingers keep the sense given and still share a region where neighbours' nets meet, so
    /// that one half of a row can be drawn as the mirror image of the other
    pub fixed: bool,
}

impl Segment {
    pub fn new(body: &str, fingers: Vec<Finger>) -> Segment {
        Segment { body: body.to_string(), fingers, apart: false, fixed: false }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct RowSpec {
    pub name: String,
    pub flavour: Flavour,
    pub segments: Vec<Segment>,
    /// Source and drain nets whose tracks lie lowest in the channel, right above the body's, in
    /// this order; the other nets follow in the order of their first column. A net's track runs
    /// from its trunk past every column left of its last, so a net placed low keeps its track
    /// away from the diffusions and stubs of the devices that it passes.
    pub low_tracks: Vec<String>,
}

/// A met2 track in one of a row's channels
#[derive(Clone, Debug, PartialEq)]
pub struct Track {
    pub net: String,
    pub y: Nm,
    pub width: Nm,
    pub x0: Nm,
    pub x1: Nm,
}

impl Track {
    pub fn rect(&self) -> Rect {
        Rect::new(self.x0, self.y - self.width / 2, self.x1, self.y - self.width / 2 + self.width)
    }
}

/// A drawn row, with its lower left corner at the origin
#[derive(Clone, Debug, Default)]
pub struct Row {
    pub shapes: Vec<Shape>,
    pub tracks: Vec<Track>,
    pub width: Nm,
    pub height: Nm,
    /// Drawn gates, for the layout check: device, gate rectangle
    pub gates: Vec<(String, Rect)>,
    /// nwell rectangles with their body nets
    pub wells: Vec<(String, Rect)>,
}

pub fn track_width(net: &str) -> Nm {
    if net == "VSS" || net == "VDDA" {
        SUPPLY_TRACK_WIDTH
    } else {
        TRACK_WIDTH
    }
}


/// Give every finger the orientation that shares a region with the finger before it where it can
pub fn orient(fingers: &[Finger]) -> Vec<Finger> {
    let mut out: Vec<Finger> = Vec::with_capacity(fingers.len());
    for (k, finger) in fingers.iter().enumerate() {
        let previous = out.last().map(|f: &Finger| f.right.clone());
        let next = fingers.get(k + 1);
        let shares = |f: &Finger| previous.as_deref() == Some(f.left.as_str());
        let leads_on = |f: &Finger| next.is_some_and(|n| n.left == f.right || n.right == f.right);
        let flipped = finger.flipped();
        let choose_flip = match (shares(finger), shares(&flipped)) {
            (true, false) => false,
            (false, true) => true,
            _ => !leads_on(finger) && leads_on(&flipped),
        };
        out.push(if choose_flip { flipped } else { finger.clone() });
    }
    out
}

/// How far a gate's contact pad reaches past each side of a gate of length `l`
fn pad_overhang(l: Nm) -> Nm {
    ((rules::LICON_SIZE + 2 * rules::POLY_LICON_ENCLOSURE_END - l) / 2).max(0)
}

/// Width of the region that two neighbouring fingers share: where their gates differ, wide
/// enough that their contact pads keep the poly spacing
fn shared_region(before: &Finger, after: &Finger) -> Nm {
    if before.gate == after.gate {
        return REGION;
    }
    let least = rules::POLY_SPACE + pad_overhang(before.l) + pad_overhang(after.l);
    REGION.max((least + 2 * rules::GRID - 1) / (2 * rules::GRID) * (2 * rules::GRID))
}

struct Island {
    x0: Nm,
    x1: Nm,
    w: Nm,
}

struct Column {
    net: String,
    x: Nm,
    w: Nm,
}

struct GateRun {
    net: String,
    x0: Nm,
    x1: Nm,
    /// Contact centres along the run
    contacts: Vec<Nm>,
    top: Nm,
}

/// Draw a row: tap strip at the bottom, the source and drain channel, the fingers, their gate
/// contacts and the gate channel on top
pub fn row(spec: &RowSpec) -> Result<Row, String> {
    if spec.segments.is_empty() || spec.segments.iter().any(|s| s.fingers.is_empty()) {
        return Err(format!("row {} has an empty segment", spec.name));
    }
    let flavour = spec.flavour;
    for finger in spec.segments.iter().flat_map(|s| s.fingers.iter()) {
        if finger.w % rules::GRID != 0 || finger.l % rules::GRID != 0 {
            return Err(format!("row {}: finger of {} is off the {} nm grid", spec.name, finger.device, rules::GRID));
        }
        let least_l = if flavour == Flavour::Native { rules::NATIVE_MIN_LENGTH } else { rules::POLY_WIDTH };
        if finger.l < least_l || finger.w < rules::MOS_MIN_WIDTH {
            return Err(format!("row {}: finger of {} is {} by {} nm, under the least size", spec.name, finger.device, finger.w, finger.l));
        }
    }
    let well_gap = rules::NWELL_SPACE + 2 * rules::NWELL_ENCLOSURE + 2 * TAP_OVERHANG;

    // place fingers and contacted regions along x
    let mut islands: Vec<Island> = Vec::new();
    let mut columns: Vec<Column> = Vec::new();
    let mut gates: Vec<(Finger, Rect)> = Vec::new();
    let mut segment_spans: Vec<(Nm, Nm)> = Vec::new();
    let mut x = TAP_OVERHANG;
    for (s, segment) in spec.segments.iter().enumerate() {
        if s > 0 {
            x += if flavour.is_p() { well_gap } else { 2 * TAP_OVERHANG };
        }
        let segment_start = x;
        let fingers = if segment.apart || segment.fixed { segment.fingers.clone() } else { orient(&segment.fingers) };
        let mut open: Option<(Nm, Nm)> = None;
        for (k, finger) in fingers.iter().enumerate() {
            let joins = !segment.apart && k > 0 && fingers[k - 1].right == finger.left && fingers[k - 1].w == finger.w;
            if !joins {
                if let Some((start, w)) = open.take() {
                    columns.push(Column { net: fingers[k - 1].right.clone(), x: x + REGION / 2, w });
                    x += REGION;
                    islands.push(Island { x0: start, x1: x, w });
                    x += flavour.diff_space();
                }
                open = Some((x, finger.w));
                columns.push(Column { net: finger.left.clone(), x: x + REGION / 2, w: finger.w });
                x += REGION;
            } else {
                let region = shared_region(&fingers[k - 1], finger);
                columns.push(Column { net: finger.left.clone(), x: x + region / 2, w: finger.w });
                x += region;
            }
            gates.push((finger.clone(), Rect::new(x, 0, x + finger.l, finger.w)));
            x += finger.l;
        }
        let (start, w) = open.expect("a segment has fingers");
        columns.push(Column { net: fingers.last().unwrap().right.clone(), x: x + REGION / 2, w });
        x += REGION;
        islands.push(Island { x0: start, x1: x, w });
        segment_spans.push((segment_start, x));
    }
    let width = x + TAP_OVERHANG;

    // stack the channels: body net lowest, then the other source and drain nets
    let mut sd_nets: Vec<String> = Vec::new();
    for segment in &spec.segments {
        if !sd_nets.contains(&segment.body) {
            sd_nets.push(segment.body.clone());
        }
    }
    for net in &spec.low_tracks {
        if !columns.iter().any(|c| &c.net == net) {
            return Err(format!("row {}: net {net} is to lie low in the channel but has no source or drain there", spec.name));
        }
        if !sd_nets.contains(net) {
            sd_nets.push(net.clone());
        }
    }
    for column in &columns {
        if !sd_nets.contains(&column.net) {
            sd_nets.push(column.net.clone());
        }
    }
    let mut gate_nets: Vec<String> = Vec::new();
    for (finger, _) in &gates {
        if !gate_nets.contains(&finger.gate) {
            gate_nets.push(finger.gate.clone());
        }
    }
    let tap_metal_top = TAP_HEIGHT / 2 + MCON.size / 2 + MCON.enclosure_above;
    let mut y = tap_metal_top + CHANNEL_MARGIN;
    let mut sd_y: BTreeMap<String, Nm> = BTreeMap::new();
    for net in &sd_nets {
        let w = track_width(net);
        sd_y.insert(net.clone(), y + w / 2);
        y += w + TRACK_SPACE;
    }
    let diff_y0 = rules::on_grid_up(y - TRACK_SPACE + CHANNEL_MARGIN);
    let tallest = islands.iter().map(|i| i.w).max().unwrap();
    let contact_y0 = diff_y0 + tallest + rules::POLY_LICON_DIFF_SPACE;
    let mut y = contact_y0 + rules::LICON_SIZE + rules::POLY_LICON_ENCLOSURE_END + CHANNEL_MARGIN;
    let mut gate_y: BTreeMap<String, Nm> = BTreeMap::new();
    for net in &gate_nets {
        let w = track_width(net);
        gate_y.insert(net.clone(), y + w / 2);
        y += w + TRACK_SPACE;
    }
    let mut height = y - TRACK_SPACE + CHANNEL_MARGIN;

    // a row whose far diffusion edge lies beyond the latch-up reach of its tap gets a second tap
    // strip above the gate channel: a PMOS well counts only its own taps, and an NMOS row's
    // neighbours may be too short to reach over it
    let top_tap = if diff_y0 + tallest > LATCHUP_REACH {
        let y0 = height;
        height = y0 + TAP_HEIGHT + if flavour.is_p() { rules::NWELL_ENCLOSURE + rules::NWELL_SPACE } else { rules::IMPLANT_ENCLOSURE + CHANNEL_MARGIN };
        Some(y0)
    } else {
        None
    };

    let mut out = Row { width, height, ..Row::default() };
    let shapes = &mut out.shapes;
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
    let mut vias: BTreeMap<String, Vec<(Nm, Nm)>> = BTreeMap::new();

    // diffusion islands
    for island in &islands {
        add(Layer::Diff, Rect::new(island.x0, diff_y0, island.x1, diff_y0 + island.w));
    }

    // source and drain columns down to their tracks
    for column in &columns {
        let top = diff_y0 + column.w;
        let licons = cuts_along(diff_y0 + rules::DIFF_LICON_ENCLOSURE, top - rules::DIFF_LICON_ENCLOSURE, rules::LICON_SIZE, CONTACT_PITCH);
        if licons.is_empty() {
            return Err(format!("row {}: a {} nm finger holds no contact", spec.name, column.w));
        }
        let half = rules::LICON_SIZE / 2;
        for &cy in &licons {
            add(Layer::Licon, Rect::new(column.x - half, cy, column.x + half, cy + rules::LICON_SIZE));
        }
        let li_y0 = licons[0] - rules::LI_LICON_ENCLOSURE;
        let li_y1 = licons[licons.len() - 1] + rules::LICON_SIZE + rules::LI_LICON_ENCLOSURE;
        add(Layer::Li, Rect::new(column.x - half, li_y0, column.x + half, li_y1));
        let mcons = cuts_along(li_y0, li_y1, MCON.size, CONTACT_PITCH);
        for &cy in &mcons {
            add(Layer::Mcon, Rect::new(column.x - half, cy, column.x + half, cy + MCON.size));
        }
        let track = sd_y[&column.net];
        let strip_top = mcons[mcons.len() - 1] + MCON.size + MCON.enclosure_above;
        add(Layer::Met1, Rect::new(column.x - STRIP_WIDTH / 2, track - PAD_HEIGHT / 2, column.x + STRIP_WIDTH / 2, strip_top));
        vias.entry(column.net.clone()).or_default().push((column.x, track));
    }

    // gates, their poly bars, contacts and stubs up to the gate channel
    let mut runs: Vec<GateRun> = Vec::new();
    for (k, (finger, gate)) in gates.iter().enumerate() {
        let gate = Rect::new(gate.x0, diff_y0, gate.x1, diff_y0 + finger.w);
        out.gates.push((finger.device.clone(), gate));
        let top = diff_y0 + finger.w;
        let contact_y0 = top + rules::POLY_LICON_DIFF_SPACE;
        let same_island = k > 0 && {
            let before = &gates[k - 1];
            before.0.gate == finger.gate && before.0.w == finger.w && before.0.right == finger.left && gate.x0 - before.1.x1 == REGION
        };
        let inset = rules::POLY_LICON_ENCLOSURE_END.min((gate.width() - rules::LICON_SIZE) / 2).max(0);
        let contacts = cuts_along(gate.x0 + inset, gate.x1 - inset, rules::LICON_SIZE, CONTACT_PITCH);
        let contacts = if contacts.is_empty() { vec![(gate.x0 + gate.x1) / 2 - rules::LICON_SIZE / 2] } else { contacts };
        let contacts: Vec<Nm> = contacts.iter().map(|c| c + rules::LICON_SIZE / 2).collect();
        match runs.last_mut() {
            Some(run) if same_island => {
                run.x1 = gate.x1;
                run.contacts.extend(contacts);
            }
            _ => runs.push(GateRun { net: finger.gate.clone(), x0: gate.x0, x1: gate.x1, contacts, top: contact_y0 }),
        }
        add(Layer::Poly, Rect::new(gate.x0, diff_y0 - rules::POLY_ENDCAP, gate.x1, contact_y0 - rules::POLY_LICON_ENCLOSURE));
    }
    let mut npc: Vec<Rect> = Vec::new();
    for run in &runs {
        let y0 = run.top;
        let y1 = y0 + rules::LICON_SIZE;
        let half = rules::LICON_SIZE / 2;
        let first = run.contacts[0] - half;
        let last = run.contacts[run.contacts.len() - 1] + half;
        let poly_x0 = run.x0.min(first - rules::POLY_LICON_ENCLOSURE_END);
        let poly_x1 = run.x1.max(last + rules::POLY_LICON_ENCLOSURE_END);
        add(Layer::Poly, Rect::new(poly_x0, y0 - rules::POLY_LICON_ENCLOSURE, poly_x1, y1 + rules::POLY_LICON_ENCLOSURE_END));
        for &cx in &run.contacts {
            add(Layer::Licon, Rect::new(cx - half, y0, cx + half, y1));
        }
        let li_x0 = first - rules::LI_LICON_ENCLOSURE;
        let li_x1 = last + rules::LI_LICON_ENCLOSURE;
        add(Layer::Li, Rect::new(li_x0, y0, li_x1, y1));
        npc.push(Rect::new(first - rules::NPC_LICON_ENCLOSURE, y0 - rules::NPC_LICON_ENCLOSURE, last + rules::NPC_LICON_ENCLOSURE, y1 + rules::NPC_LICON_ENCLOSURE));
        // an mcon over every contact, so that the met1 pad reaches each finger's stub
        for &cx in &run.contacts {
            add(Layer::Mcon, Rect::new(cx - MCON.size / 2, y0, cx + MCON.size / 2, y1));
        }
        let m1_x0 = first - MCON.enclosure_above;
        let m1_x1 = last + MCON.enclosure_above;
        add(Layer::Met1, Rect::new(m1_x0, y0 - rules::MET1_MCON_ENCLOSURE, m1_x1, y1 + rules::MET1_MCON_ENCLOSURE));

        // one stub a finger, on the finger's centre
        let track = gate_y[&run.net];
        let stubs: Vec<Nm> = gates
            .iter()
            .map(|(_, g)| (g.x0 + g.x1) / 2)
            .filter(|&c| c >= run.x0 && c <= run.x1)
            .collect();
        for c in stubs {
            add(Layer::Met1, Rect::new(c - STRIP_WIDTH / 2, y0 - rules::MET1_MCON_ENCLOSURE, c + STRIP_WIDTH / 2, track + PAD_HEIGHT / 2));
            vias.entry(run.net.clone()).or_default().push((c, track));
        }
    }

    for rect in merge_close(npc, rules::NPC_SPACE) {
        add(Layer::Npc, rect);
    }

    // tap strip of each segment, tied at both ends to its body track
    for (segment, &(x0, x1)) in spec.segments.iter().zip(&segment_spans) {
        let tap = Rect::new(x0 - TAP_OVERHANG, 0, x1 + TAP_OVERHANG, TAP_HEIGHT);
        let implant = if flavour.is_p() { Layer::Nsdm } else { Layer::Psdm };
        for shape in tap_strip(tap, implant) {
            add(shape.layer, shape.rect);
        }
        let track = sd_y[&segment.body];
        let tie_top = match top_tap {
            Some(y0) => {
                for shape in tap_strip(tap.translate(0, y0), implant) {
                    add(shape.layer, shape.rect);
                }
                y0 + TAP_HEIGHT / 2
            }
            None => track + PAD_HEIGHT / 2,
        };
        for tie in [tap.x0 + TIE_INSET, tap.x1 - TIE_INSET] {
            add(Layer::Met1, Rect::new(tie - PAD_WIDTH / 2, TAP_HEIGHT / 2, tie + PAD_WIDTH / 2, tie_top));
            vias.entry(segment.body.clone()).or_default().push((tie, track));
        }
        if flavour.is_p() {
            let top = match top_tap {
                Some(y0) => y0 + TAP_HEIGHT + rules::NWELL_ENCLOSURE,
                None => diff_y0 + tallest + rules::NWELL_ENCLOSURE,
            };
            let well = Rect::new(tap.x0 - rules::NWELL_ENCLOSURE, -rules::NWELL_ENCLOSURE, tap.x1 + rules::NWELL_ENCLOSURE, top);
            add(Layer::Nwell, well);
            out.wells.push((segment.body.clone(), well));
        }
    }

    // implants and threshold layers over the fingers
    let diff_box = islands.iter().fold(None, |b: Option<Rect>, i| {
        let r = Rect::new(i.x0, diff_y0, i.x1, diff_y0 + i.w);
        Some(b.map_or(r, |b| b.union(&r)))
    });
    let diff_box = diff_box.unwrap();
    let implant = if flavour.is_p() { Layer::Psdm } else { Layer::Nsdm };
    add(implant, diff_box.grow(rules::IMPLANT_ENCLOSURE));
    let gate_box = out.gates.iter().skip(1).fold(out.gates[0].1, |b, (_, g)| b.union(g));
    if flavour.takes_lvtn() {
        add(Layer::Lvtn, gate_box.grow(rules::LVTN_GATE_ENCLOSURE));
    }
    if flavour == Flavour::Native {
        add(Layer::Hvntm, diff_box.grow(rules::HVNTM_ENCLOSURE));
        for (_, gate) in &out.gates {
            add(Layer::Lvid, Rect::new(gate.x0 - rules::LVID_GATE_ENCLOSURE, gate.y0 - rules::LVID_GATE_ENCLOSURE, gate.x1 + rules::LVID_GATE_ENCLOSURE, gate.y1 + rules::LVID_GATE_ENCLOSURE));
        }
        let tap_box = Rect::new(0, 0, width, TAP_HEIGHT);
        let top = contact_y0 + rules::LICON_SIZE + rules::POLY_LICON_ENCLOSURE_END;
        add(Layer::Hvi, tap_box.union(&diff_box).union(&Rect::new(0, 0, width, top)).grow(rules::HVI_ENCLOSURE));
    }

    // vias and tracks
    let (shapes, tracks) = land(&vias);
    out.shapes.extend(shapes);
    out.tracks = tracks;
    Ok(out)
}

/// Via1s with their met1 pads at every point, and for each net and height the met2 track that
/// joins them
pub fn land(vias: &BTreeMap<String, Vec<(Nm, Nm)>>) -> (Vec<Shape>, Vec<Track>) {
    let mut shapes = Vec::new();
    let mut tracks = Vec::new();
    for (net, points) in vias {
        for &(x, y) in points {
            shapes_via(&mut shapes, x, y);
        }
        let mut by_y: BTreeMap<Nm, (Nm, Nm)> = BTreeMap::new();
        for &(x, y) in points {
            let span = by_y.entry(y).or_insert((x, x));
            span.0 = span.0.min(x);
            span.1 = span.1.max(x);
        }
        for (y, (x0, x1)) in by_y {
            let track = Track { net: net.clone(), y, width: track_width(net), x0: x0 - PAD_HEIGHT / 2, x1: x1 + PAD_HEIGHT / 2 };
            shapes.push(Shape { layer: Layer::Met2, rect: track.rect() });
            tracks.push(track);
        }
    }
    (shapes, tracks)
}

/// A tap strip with its contacts, li1 and met1 along its centre line, and its implant
pub fn tap_strip(tap: Rect, implant: Layer) -> Vec<Shape> {
    let mut shapes = Vec::new();
    let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
    add(Layer::Tap, tap);
    let cy = (tap.y0 + tap.y1) / 2;
    let half = rules::LICON_SIZE / 2;
    for lx in cuts_along(tap.x0 + rules::LI_LICON_ENCLOSURE, tap.x1 - rules::LI_LICON_ENCLOSURE, rules::LICON_SIZE, TAP_CONTACT_PITCH) {
        add(Layer::Licon, Rect::new(lx, cy - half, lx + rules::LICON_SIZE, cy + half));
    }
    add(Layer::Li, Rect::new(tap.x0, cy - half, tap.x1, cy + half));
    let mcons = cuts_along(tap.x0, tap.x1, MCON.size, TAP_CONTACT_PITCH);
    for &mx in &mcons {
        add(Layer::Mcon, Rect::new(mx, cy - half, mx + MCON.size, cy + half));
    }
    if !mcons.is_empty() {
        add(Layer::Met1, Rect::new(tap.x0 - MCON.enclosure_above, cy - half - MCON.enclosure_above, tap.x1 + MCON.enclosure_above, cy + half + MCON.enclosure_above));
    }
    add(implant, tap.grow(rules::IMPLANT_ENCLOSURE));
    shapes
}

/// Join rectangles of one row that overlap in y and lie closer than `space` in x, so that an
/// implant-like layer keeps its spacing rule
fn merge_close(mut rects: Vec<Rect>, space: Nm) -> Vec<Rect> {
    rects.sort_by_key(|r| r.x0);
    let mut merged: Vec<Rect> = Vec::new();
    for rect in rects {
        match merged.last_mut() {
            Some(last) if rect.x0 - last.x1 < space && rect.y0 < last.y1 && last.y0 < rect.y1 => *last = last.union(&rect),
            _ => merged.push(rect),
        }
    }
    merged
}

/// A via1 with its met1 landing pad, centred at (x, y)
pub fn shapes_via(shapes: &mut Vec<Shape>, x: Nm, y: Nm) {
    let half = VIA1.size / 2;
    shapes.push(Shape { layer: Layer::Via1, rect: Rect::new(x - half, y - half, x + half, y + half) });
    shapes.push(Shape { layer: Layer::Met1, rect: Rect::new(x - PAD_WIDTH / 2, y - PAD_HEIGHT / 2, x + PAD_WIDTH / 2, y + PAD_HEIGHT / 2) });
}

#[cfg(test)]
mod tests {
    use super::*;

    fn finger(device: &str, left: &str, gate: &str, right: &str) -> Finger {
        Finger { device: device.into(), left: left.into(), gate: gate.into(), right: right.into(), w: 2000, l: 500, dummy: false }
    }

    #[test]
    fn derived_sizes_keep_their_rules() {
        assert!(REGION >= rules::LICON_SIZE + 2 * rules::LICON_GATE_SPACE);
        assert!(REGION >= rules::DIFF_PAST_GATE);
        assert!(TAP_HEIGHT >= rules::DIFF_WIDTH);
        assert!(PAD_WIDTH >= VIA1.size + 2 * rules::MET1_VIA1_ENCLOSURE);
        assert!(STRIP_WIDTH >= rules::metal_width(Layer::Met1));
        assert!(TRACK_SPACE >= rules::metal_space(Layer::Met2));
    }

    #[test]
    fn orientation_shares_regions() {
        let fingers = vec![finger("A", "S", "G", "DA"), finger("A", "S", "G", "DA"), finger("B", "S", "G", "DB"), finger("B", "S", "G", "DB")];
        let oriented = orient(&fingers);
        let ends: Vec<(&str, &str)> = oriented.iter().map(|f| (f.left.as_str(), f.right.as_str())).collect();
        assert_eq!(ends, vec![("S", "DA"), ("DA", "S"), ("S", "DB"), ("DB", "S")]);
    }

    #[test]
    fn low_tracks_lie_next_to_the_body_in_their_order() {
        let fingers = vec![finger("A", "P", "G", "X"), finger("B", "Y", "H", "Z")];
        let spec = |low: &[&str]| RowSpec {
            name: "t".into(),
            flavour: Flavour::NLvt,
            segments: vec![Segment::new("VSS", fingers.clone())],
            low_tracks: low.iter().map(|s| s.to_string()).collect(),
        };
        let order = |row: &Row| -> Vec<String> {
            let mut tracks: Vec<&Track> = row.tracks.iter().filter(|t| !["G", "H"].contains(&t.net.as_str())).collect();
            tracks.sort_by_key(|t| t.y);
            tracks.iter().map(|t| t.net.clone()).collect()
        };
        assert_eq!(order(&row(&spec(&[])).unwrap()), ["VSS", "P", "X", "Y", "Z"]);
        assert_eq!(order(&row(&spec(&["Z", "X"])).unwrap()), ["VSS", "Z", "X", "P", "Y"]);
        let err = row(&spec(&["G"])).unwrap_err();
        assert!(err.contains("net G"), "{err}");
    }

    #[test]
    fn row_breaks_diffusion_between_unlike_nets() {
        let spec = RowSpec {
            name: "test".into(),
            flavour: Flavour::NLvt,
            segments: vec![Segment::new("VSS", vec![finger("A", "P", "G", "X"), finger("B", "Y", "G", "Z")])],
            low_tracks: vec![],
        };
        let row = row(&spec).unwrap();
        let islands = row.shapes.iter().filter(|s| s.layer == Layer::Diff).count();
        assert_eq!(islands, 2);
        assert_eq!(row.gates.len(), 2);
        for net in ["VSS", "P", "X", "Y", "Z", "G"] {
            assert!(row.tracks.iter().any(|t| t.net == net), "no track for {net}");
        }
    }

    #[test]
    fn flipped_finger_shares_with_its_neighbour() {
        let spec = RowSpec {
            name: "test".into(),
            flavour: Flavour::NLvt,
            segments: vec![Segment::new("VSS", vec![finger("A", "VSS", "G", "X"), finger("B", "Y", "G", "VSS")])],
            low_tracks: vec![],
        };
        let row = row(&spec).unwrap();
        assert_eq!(row.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 1);
    }

    #[test]
    fn short_gates_of_two_nets_keep_their_pads_apart() {
        let mut a = finger("A", "S", "GA", "X");
        let mut b = finger("B", "X", "GB", "D");
        (a.l, b.l) = (150, 150);
        let spec = RowSpec { name: "t".into(), flavour: Flavour::N, segments: vec![Segment::new("VSS", vec![a.clone(), b.clone()])], low_tracks: vec![] };
        let drawn = row(&spec).unwrap();
        assert_eq!(drawn.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 1, "the region is shared");
        let polys: Vec<Rect> = drawn.shapes.iter().filter(|s| s.layer == Layer::Poly && s.rect.y0 > drawn.gates[0].1.y1).map(|s| s.rect).collect();
        for p in &polys {
            for q in &polys {
                if p.x1 <= q.x0 {
                    assert!(q.x0 - p.x1 >= rules::POLY_SPACE, "pads {p:?} and {q:?}");
                }
            }
        }
        assert!(!drawn.shapes.iter().any(|s| s.layer == Layer::Lvtn), "regular devices take no lvtn");
        b.gate = "GA".into();
        let same = row(&RowSpec { segments: vec![Segment::new("VSS", vec![a, b])], ..spec }).unwrap();
        assert_eq!(same.gates[1].1.x0 - same.gates[0].1.x1, REGION);
    }

    #[test]
    fn apart_fingers_keep_their_own_regions() {
        let fingers = vec![finger("A", "S", "G", "D"), finger("A", "S", "G", "D"), finger("A", "S", "G", "D")];
        let mut segment = Segment::new("VDDA", fingers);
        let shared = row(&RowSpec { name: "t".into(), flavour: Flavour::P, segments: vec![segment.clone()], low_tracks: vec![] }).unwrap();
        assert_eq!(shared.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 1);
        segment.apart = true;
        let apart = row(&RowSpec { name: "t".into(), flavour: Flavour::P, segments: vec![segment], low_tracks: vec![] }).unwrap();
        assert_eq!(apart.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 3);
        assert!(apart.wells.len() == 1);
    }

    #[test]
    fn fixed_fingers_keep_their_sense_and_share_where_nets_meet() {
        // orient() turns the second finger round so that both share S
        let fingers = vec![finger("A", "D", "G", "S"), finger("A", "D", "G", "S"), finger("B", "S", "H", "X")];
        let spec = |fixed: bool| {
            let mut segment = Segment::new("VSS", fingers.clone());
            segment.fixed = fixed;
            RowSpec { name: "t".into(), flavour: Flavour::N, segments: vec![segment], low_tracks: vec![] }
        };
        let islands = |row: &Row| row.shapes.iter().filter(|s| s.layer == Layer::Diff).count();
        // D G S S G D, then X G S apart
        assert_eq!(islands(&row(&spec(false)).unwrap()), 2);
        // D G S, then D G S sharing S with S H X
        assert_eq!(islands(&row(&spec(true)).unwrap()), 2);
        let two = vec![finger("A", "D", "G", "S"), finger("A", "D", "G", "S")];
        let mut segment = Segment::new("VSS", two);
        assert_eq!(islands(&row(&RowSpec { name: "t".into(), flavour: Flavour::N, segments: vec![segment.clone()], low_tracks: vec![] }).unwrap()), 1);
        segment.fixed = true;
        assert_eq!(islands(&row(&RowSpec { name: "t".into(), flavour: Flavour::N, segments: vec![segment], low_tracks: vec![] }).unwrap()), 2);
    }

    #[test]
    fn fingers_just_under_the_least_size_are_refused() {
        let native = |w: Nm, l: Nm| {
            let mut f = finger("A", "S", "G", "D");
            (f.w, f.l) = (w, l);
            RowSpec { name: "n".into(), flavour: Flavour::Native, segments: vec![Segment::new("VSS", vec![f])], low_tracks: vec![] }
        };
        assert!(row(&native(2000, rules::NATIVE_MIN_LENGTH)).is_ok());
        assert!(row(&native(2000, rules::NATIVE_MIN_LENGTH - rules::GRID)).is_err());
        assert!(row(&native(rules::MOS_MIN_WIDTH, 800)).is_ok());
        assert!(row(&native(rules::MOS_MIN_WIDTH - rules::GRID, 800)).is_err());
        assert!(row(&native(2002, 800)).is_err(), "off the grid");
    }
}
