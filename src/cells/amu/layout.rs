//! AMU slice layout, and the row of slices that tiles them

use std::collections::{BTreeMap, BTreeSet};

use super::schematic::{self as amu, array_port, ARRAY_CELL, HOLD_NODE, OPAMP_CELL, OPAMP_INSTANCE, OPAMP_PORTS, THROUGH};
use crate::cells::rows::{centroid_pattern, dummied, free_spans, free_y, interleave, join_wells, pmos_ring, Parts, WELL_MARGIN, TAB_CLEARANCE};
use crate::layout::geometry::{Cell, Library, Nm, Rect, Transform};
use crate::layout::guard::{Ring, RingKind, Side, RING_TAP_WIDTH};
use crate::layout::mim::{self, UnitKind};
use crate::layout::mos::{self, Finger, Flavour, Row, RowSpec, Segment, Track};
use crate::layout::resistor::{self, ResistorSpec};
use crate::layout::route::{self, Trunks};
use crate::layout::rules::{self, Layer, VIA3};
use crate::layout::vias;
use crate::size::sizes::Sizes;

/// The slice as the array places it: the AMU's shapes without its port labels, so that the
/// channels' ports are labelled once, in the array's own cell
pub const SLICE_CELL: &str = "amu_slice";
pub const MILLER_CAP_UNIT_CELL: &str = "amu_cc_unit";
/// Layout-only name of OUT's stretch that carries the second stage's current
const OUTPUT_DRIVE: &str = "out_drive";

/// Ports on the top edge, which faces the sequencer
pub const TOP_PORTS: [&str; 5] = ["PH_CLAMP", "PH_HOLD_A", "PH_TRACK_A", "PH_TRACK_B", "OUT"];
/// Ports on the bottom edge, which faces the hold-capacitor array
pub const BOTTOM_PORTS: [&str; 4] = ["CA_TOP", "CA_BOT", "CB_TOP", "CB_BOT"];
/// Trunks that come last in the column, beside the rows: the bottom plates and the hold node.
/// Their tracks then cross no other trunk, and the tracks that cross them belong to the rows
/// around the hold node, whose nets are static while a capacitor holds
const HOLD_TRUNKS: [&str; 3] = ["CA_BOT", "CB_BOT", HOLD_NODE];

/// Gap between the rows, and between rows and rings
const ROW_GAP: Nm = 600;
const RING_GAP: Nm = 1500;
/// Gap between the Miller capacitor's units on their shared bottom plate
const UNIT_GAP: Nm = 1200;
const STRAP_WIDTH: Nm = 2000;
const PIN_LENGTH: Nm = 1000;
/// Width of the supply lines that run through the slice
const THROUGH_SUPPLY_WIDTH: Nm = 1200;
/// Devices of a side's driver chain in its first logic row
const LOGIC_SPLIT: usize = 12;
/// Pitch of the ring's contacts, to which the slices' pitch is rounded so that the contacts of
/// the tap side that two neighbours share fall on each other
const RING_CONTACT_PITCH: Nm = mos::TAP_CONTACT_PITCH;
/// Rows that hold the op-amp's PMOS sources: the tail's with its diode, then the second stage's
const BIAS_ROWS: usize = 5;

/// Nets of the AMU's devices, with the op-amp's ports replaced by the nets that they meet and
/// its inner nets named after its instance
pub fn top_net(cell: &str, net: &str) -> String {
    if cell != OPAMP_CELL {
        return net.to_string();
    }
    let nodes = ["VDDA", "VSS", "VREF", HOLD_NODE, "OUT", "BIAS"];
    match OPAMP_PORTS.iter().position(|p| *p == net) {
        Some(k) => nodes[k].to_string(),
        None => format!("{OPAMP_INSTANCE}_{net}"),
    }
}

/// Check that the AMU's op-amp instance meets the op-amp as `top_net` assumes
fn check_instance(sizes: &Sizes) -> Result<(), String> {
    let cells = amu::schematic(sizes);
    let top = cells.last().ok_or("the AMU schematic is empty")?;
    let card = top.devices.iter().find(|d| d.model == OPAMP_CELL).ok_or("the AMU schematic has no op-amp")?;
    for (port, node) in OPAMP_PORTS.iter().zip(&card.nodes) {
        if &top_net(OPAMP_CELL, port) != node {
            return Err(format!("instance {} meets {port} with {node}; the layout assumes {}", card.name, top_net(OPAMP_CELL, port)));
        }
    }
    Ok(())
}

/// Logic devices of one side of the drivers (`side` A or B), of one type (`kind` N or P), in the
/// order of the chain from the feedback gate to the top switch's driver
fn logic_names(side: char, kind: char, delay_stages: u32) -> Vec<String> {
    let (a, b) = if kind == 'N' { ("NA", "NB") } else { ("PA", "PB") };
    let mut names = vec![format!("MF{side}{a}"), format!("MF{side}{b}"), format!("MF{side}1{kind}"), format!("MF{side}2{kind}")];
    for stage in 1..=3 {
        names.push(format!("ML{side}{stage}{kind}"));
    }
    names.push(format!("ML{side}0{kind}"));
    names.extend([format!("MG{side}{a}"), format!("MG{side}{b}"), format!("MG{side}1{kind}")]);
    names.extend([format!("MT{side}{a}"), format!("MT{side}{b}"), format!("MB{side}{kind}")]);
    for stage in 1..=delay_stages {
        names.push(format!("MD{side}{stage}{kind}"));
    }
    names.extend([format!("MP{side}{a}"), format!("MP{side}{b}"), format!("MP{side}1{kind}")]);
    names
}

/// Order of the mirror load's fingers. Odd counts of one each go as A, then pairs BB AA
/// sharing their drains, then B: one diffusion from end to end, with the centroids as close as
/// odd counts allow
fn load_pattern(a: usize, b: usize) -> String {
    if a != b || a % 2 == 0 {
        return centroid_pattern(a, b);
    }
    let middle: String = (0..a / 2).map(|_| "BBAA").collect();
    format!("A{middle}B")
}

/// `other` in the order and sense that mirror `side`, where `plates` names the net of each side
/// that stands for the other's
fn mirrored(side: &[Finger], other: Vec<Finger>, plates: (&str, &str)) -> Result<Vec<Finger>, String> {
    if side.len() != other.len() {
        return Err(format!("{} fingers cannot mirror {}", other.len(), side.len()));
    }
    let image: Vec<Finger> = side.iter().rev().map(Finger::flipped).collect();
    let mut out = Vec::new();
    for (mirror, finger) in image.iter().zip(other) {
        if (mirror.w, mirror.l) != (finger.w, finger.l) {
            return Err(format!("finger of {} is not the size of {}'s", finger.device, mirror.device));
        }
        let on_plate = |net: &str, plate: &str| net == plate;
        let wanted_left = on_plate(&mirror.left, plates.0);
        let oriented = if on_plate(&finger.left, plates.1) == wanted_left { finger } else { finger.flipped() };
        if on_plate(&oriented.left, plates.1) != wanted_left || on_plate(&oriented.right, plates.1) != on_plate(&mirror.right, plates.0) {
            return Err(format!("finger of {} cannot mirror {}'s", oriented.device, mirror.device));
        }
        out.push(oriented);
    }
    Ok(out)
}

enum Part {
    Mos(RowSpec),
    Resistor(ResistorSpec),
}

/// The rows from bottom to top: one NMOS row, the PMOS rows inside the n+ ring, then the other
/// NMOS rows, with the indices where the PMOS rows start and end
fn rows(sizes: &Sizes) -> Result<(Vec<Part>, (usize, usize)), String> {
    let parts = Parts { sizes, net: top_net };
    let delay_stages = sizes.amu.as_ref().ok_or("the sizes hold no AMU; run panramp size again")?.delay_stages;
    let mos = |name: &str, flavour: Flavour, segments: Vec<Segment>| Part::Mos(RowSpec { name: name.into(), flavour, segments, low_tracks: vec![] });
    fn names(list: &[String]) -> Vec<&str> {
        list.iter().map(String::as_str).collect()
    }
    let vss = "VSS";
    let vdda = "VDDA";

    // drivers: each side's chain in two rows, the first half from the feedback gate to the
    // sampling gate, and the shared inverters beside side A's; rows of a dozen devices keep
    // their channels short enough that the taps reach the diffusion
    let logic = |kind: char, shared: &[&str]| -> Result<Vec<Vec<Finger>>, String> {
        let mut out = Vec::new();
        for side in ['A', 'B'] {
            let chain = logic_names(side, kind, delay_stages);
            let (first, second) = chain.split_at(LOGIC_SPLIT);
            let mut row = if side == 'A' { parts.all(shared)? } else { Vec::new() };
            row.extend(parts.all(&names(first))?);
            out.push(row);
            out.push(parts.all(&names(second))?);
        }
        Ok(out)
    };
    // the clamp's regular PMOS on OUT stands with the shared inverters, away from the hold node
    let logic_n = logic('N', &["MHOLDNN", "MCLAMPNN", "MCLAMPN"])?;
    let logic_p = logic('P', &["MHOLDNP", "MCLAMPNP", "MCLAMPP", "MCLAMP1P"])?;

    // the op-amp's NMOS: second stage, and the mirror load in common centroid, each between dummies
    let second = parts.fingers("MA6")?;
    let (ma3, ma4) = (parts.fingers("MA3")?, parts.fingers("MA4")?);
    let load = interleave(&load_pattern(ma3.len(), ma4.len()), &[('A', ma3), ('B', ma4)])?;

    // switches on the bottom plates and the hold node in the lowest row, side A's left, the
    // clamp's inner devices in the middle and side B's mirrored, each hold-node diffusion between
    // two gates of its own device; the top plates' switches go with the drivers. The clamp's
    // devices on OUT stand with the output gates, so that no track of OUT runs beside the hold
    // node or crosses the bottom plates' trunks: OUT moves at every update, and each femtofarad
    // from it to a held plate moved the held output by 0.26 LSB a volt of update (the analog
    // memory unit's document, section First frame)
    // side B's switches are the mirror image of side A's, so that both bottom plates carry the
    // diffusions that the schematic gives them; oriented as one row, CB_BOT took the outer
    // regions of MREFB, and at ss_hot_lv B's floating plate leaked 0.6 LSB more than A's
    // before EOC at code 0
    let a_and_clamp = mos::orient(&parts.all(&["MREFA", "MINNA", "MCLAMP2N", "MCLAMP3"])?);
    let side_a = parts.all(&["MREFA", "MINNA"])?.len();
    let side_b = mirrored(&a_and_clamp[..side_a], parts.all(&["MINNB", "MREFB"])?, ("CA_BOT", "CB_BOT"))?;
    let hold = [a_and_clamp, side_b].concat();
    let switch_n = parts.all(&["MCLAMP1N", "MOUTAN", "MBUSAN", "MBUSBN", "MOUTBN"])?;
    let switch_p = parts.all(&["MOUTAP", "MBUSAP", "MBUSBP", "MOUTBP"])?;

    // leakage returns keep a drain each on the hold node, as the sizer counted them
    let return_names: Vec<&str> = sizes.device.iter().filter(|d| d.name.starts_with("MRETI")).map(|d| d.name.as_str()).collect();
    let returns: Vec<Finger> = parts.all(&return_names)?;
    let clamp_p = parts.all(&["MCLAMP2P"])?;

    // input pair: two rows cross-coupled, pairs of fingers sharing a drain, dummies at both ends
    let (ma1, ma2) = (parts.fingers("MA1")?, parts.fingers("MA2")?);
    if ma1.len() != ma2.len() {
        return Err(format!("the pair rows need as many fingers of MA1 as of MA2, not {} and {}", ma1.len(), ma2.len()));
    }
    // counts that are no multiple of four go in one row in common centroid
    let pair_rows: Vec<Vec<Finger>> = if ma1.len() % 4 == 0 {
        let per_row = ma1.len() / 2;
        let first_pattern: String = (0..per_row / 2).map(|k| if k % 2 == 0 { "AABB" } else { "BBAA" }).collect::<String>();
        let first_pattern: String = first_pattern.chars().take(2 * per_row).collect();
        let second_pattern: String = first_pattern.chars().map(|c| if c == 'A' { 'B' } else { 'A' }).collect();
        let (ma1_a, ma1_b) = ma1.split_at(per_row);
        let (ma2_a, ma2_b) = ma2.split_at(per_row);
        vec![
            interleave(&first_pattern, &[('A', ma1_a.to_vec()), ('B', ma2_a.to_vec())])?,
            interleave(&second_pattern, &[('A', ma1_b.to_vec()), ('B', ma2_b.to_vec())])?,
        ]
    } else {
        vec![interleave(&centroid_pattern(ma1.len(), ma2.len()), &[('A', ma1.clone()), ('B', ma2.clone())])?]
    };
    let tail = parts.body("MA1")?;

    // bias rows: the tail source around its diode in the first, the second stage's source after
    let ma5 = parts.fingers("MA5")?;
    let half = ma5.len() / 2;
    let mut bias_rows: Vec<Vec<Finger>> = vec![[ma5[..half].to_vec(), parts.fingers("MA8")?, ma5[half..].to_vec()].concat()];
    let ma7 = parts.fingers("MA7")?;
    let share = ma7.len().div_ceil(BIAS_ROWS - 1);
    for chunk in ma7.chunks(share) {
        bias_rows.push(chunk.to_vec());
    }

    let resistor = sizes.resistor.iter().find(|r| r.name == "RZA").ok_or("sizes.toml has no resistor RZA")?;
    let resistor = ResistorSpec {
        name: resistor.name.clone(),
        w: rules::on_grid((resistor.w_um * 1000.0).round() as Nm),
        l: rules::on_grid((resistor.l_um * 1000.0).round() as Nm),
        a: top_net(&resistor.cell, &resistor.a),
        b: top_net(&resistor.cell, &resistor.b),
        body: top_net(&resistor.cell, &resistor.body),
    };

    let logic_rows = |prefix: &str, rows: Vec<Vec<Finger>>, body: &str, flavour: Flavour| -> Vec<Part> {
        let labels = ["a1", "a2", "b1", "b2"];
        rows.into_iter().zip(labels).map(|(fingers, label)| mos(&format!("{prefix}_{label}"), flavour, vec![Segment::new(body, fingers)])).collect()
    };
    // the hold row alone below the PMOS rows, whose lowest rows carry the rest of the hold node
    // B's bottom plate passes under side A's devices on its way to its trunk, so its track lies
    // lowest, under VREF's, and A's plate's next: neither plate's track then runs beside the
    // other side's gates, which move at every update
    let hold_row = RowSpec {
        name: "hold".into(),
        flavour: parts.flavour("MINNA")?,
        segments: vec![Segment { fixed: true, ..Segment::new(vss, hold) }],
        low_tracks: ["CB_BOT", "VREF", "CA_BOT"].iter().map(|s| s.to_string()).collect(),
    };
    let low = vec![Part::Mos(hold_row)];
    let mut p_rows = vec![
        mos("returns", parts.flavour("MRETI1")?, vec![Segment { apart: true, ..Segment::new(vdda, returns) }, Segment::new(vdda, clamp_p)]),
    ];
    for (k, fingers) in pair_rows.into_iter().enumerate() {
        p_rows.push(mos(&format!("pair_{}", k + 1), parts.flavour("MA1")?, vec![dummied(&tail, fingers, true, true)]));
    }
    for (k, fingers) in bias_rows.into_iter().enumerate() {
        p_rows.push(mos(&format!("bias_{}", k + 1), parts.flavour("MA7")?, vec![dummied(vdda, fingers, true, true)]));
    }
    p_rows.push(mos("switch_p", parts.flavour("MBUSAP")?, vec![Segment::new(vdda, switch_p)]));
    p_rows.extend(logic_rows("logic_p", logic_p, vdda, parts.flavour("MFAPA")?));

    // the other NMOS rows above them, logic first, under the Miller capacitor
    let mut high = logic_rows("logic_n", logic_n, vss, parts.flavour("MFANA")?);
    high.extend(vec![
        mos("switch_n", parts.flavour("MBUSAN")?, vec![Segment::new(vss, switch_n)]),
        mos("second", parts.flavour("MA6")?, vec![dummied(vss, second, true, true)]),
        mos("load", parts.flavour("MA3")?, vec![dummied(vss, load, true, true)]),
        Part::Resistor(resistor),
    ]);
    let (low_count, p_count) = (low.len(), p_rows.len());
    Ok((low.into_iter().chain(p_rows).chain(high).collect(), (low_count, low_count + p_count)))
}

/// The slice and where its edges lie
pub struct Slice {
    pub library: Library,
    /// Distance between neighbouring slices: the outer edges of their p+ rings' taps, less the
    /// one tap side that two neighbours share
    pub pitch: Nm,
    /// Outer edge of the slice's p+ ring's tap, after the move to the origin
    pub ring: Rect,
}

/// The AMU slice's layout, top cell amu
pub fn slice(sizes: &Sizes) -> Result<Slice, String> {
    check_instance(sizes)?;
    let (parts, (p_start, p_end)) = rows(sizes)?;
    let mut drawn: Vec<(String, Row)> = Vec::new();
    for part in &parts {
        match part {
            Part::Mos(spec) => drawn.push((spec.name.clone(), mos::row(spec)?)),
            Part::Resistor(spec) => drawn.push((format!("resistor_{}", spec.name.to_lowercase()), resistor::row(spec)?)),
        }
    }

    // the second stage's current runs from MA7's drains to MA6's on a trunk of its own, which
    // meets OUT's at MA6's track alone, so that no DC current flows between the output gates'
    // taps on OUT and the pin; with one trunk, the drop along it put the pin 1.75 mV under the
    // top plate at code 1023
    for (name, row) in drawn.iter_mut() {
        if name == "second" || name.starts_with("bias_") {
            for track in row.tracks.iter_mut().filter(|t| t.net == "OUT") {
                track.net = OUTPUT_DRIVE.to_string();
            }
        }
    }

    // nets that need a trunk: more than one track, a port, or a capacitor plate
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for (_, row) in &drawn {
        for track in &row.tracks {
            *count.entry(track.net.clone()).or_default() += 1;
        }
    }
    let cc = sizes.capacitor.iter().find(|c| c.name == "CCA").ok_or("sizes.toml has no capacitor CCA")?;
    let cc_top = top_net(&cc.cell, &cc.top);
    let cc_bottom = top_net(&cc.cell, &cc.bottom);
    let mut order: Vec<String> = vec!["VSS".into(), "VREF".into(), "VDDA".into(), OUTPUT_DRIVE.into(), cc_bottom.clone(), cc_top.clone()];
    let mut wanted: BTreeSet<String> = count.iter().filter(|(_, &n)| n > 1).map(|(net, _)| net.clone()).collect();
    wanted.extend(amu::PORTS.iter().map(|p| p.to_string()));
    wanted.extend([cc_top.clone(), cc_bottom.clone()]);

    // the op-amp's inner nets stand between the Miller capacitor's trunks and BIAS, beside no
    // driver's trunk: a driver beside the first stage's output (13 fF to top_b_n) kicked the
    // loop at one capacitor's sample, and capacitor B read 0.8 LSB above A at ss_hot_lv
    let inner = format!("{OPAMP_INSTANCE}_");
    let (opamp, rest): (Vec<String>, Vec<String>) = wanted.into_iter().partition(|net| net.starts_with(&inner));
    for net in opamp.into_iter().chain(rest) {
        if !order.contains(&net) && !HOLD_TRUNKS.contains(&net.as_str()) {
            order.push(net);
        }
    }
    order.extend(HOLD_TRUNKS.iter().map(|s| s.to_string()));
    for net in amu::PORTS.iter().chain([&HOLD_NODE]) {
        if !count.contains_key(*net) {
            return Err(format!("net {net} reaches no device"));
        }
    }

    // the through lines in a band above the ring's bottom side, then the rows above each other
    let ring = RING_TAP_WIDTH + rules::IMPLANT_ENCLOSURE;
    let mut trunks = Trunks::new(&order, ring + RING_GAP);
    let n_ring_space = rules::NWELL_ENCLOSURE + rules::NWELL_SPACE + WELL_MARGIN + rules::NWELL_ENCLOSURE + RING_TAP_WIDTH + RING_GAP;
    let rows_x0 = rules::on_grid_up(trunks.x1 + n_ring_space + RING_GAP);
    let mut through_y: Vec<(String, Nm, Nm)> = Vec::new();
    let mut y = ring + RING_GAP;
    for net in THROUGH {
        let w = through_width(net);
        through_y.push((net.to_string(), y + w / 2, w));
        y += w + 2 * mos::TRACK_SPACE;
    }
    y += RING_GAP;

    let mut top = Cell::new(amu::CELL);
    let mut library = Library::default();
    let mut tracks: Vec<Track> = Vec::new();
    let mut p_y0 = 0;
    let mut p_y1 = 0;
    let mut high_y0 = 0;
    let mut second_dy = 0;
    let mut rows_x1 = rows_x0;
    let mut wells: Vec<Vec<(String, Rect)>> = Vec::new();
    let is_p = |k: usize| (p_start..p_end).contains(&k);
    for (k, (name, row)) in drawn.iter().enumerate() {
        if k == p_start {
            y += n_ring_space;
            p_y0 = y;
        }
        if k == p_end {
            y = p_y1 + n_ring_space;
            high_y0 = y;
        }
        // a PMOS row whose well is on another net than the row below keeps the nwell spacing
        if k > p_start && is_p(k) {
            let below = &drawn[k - 1].1;
            let other = below.wells.iter().any(|(net, _)| row.wells.iter().any(|(n, _)| n != net));
            if other {
                let below_top = below.wells.iter().map(|(_, r)| r.y1).max().unwrap_or(0);
                let gap = below.height - below_top + ROW_GAP;
                if gap < rules::NWELL_SPACE + rules::NWELL_ENCLOSURE {
                    y += rules::on_grid_up(rules::NWELL_SPACE + rules::NWELL_ENCLOSURE - gap);
                }
            }
        }
        let cell_name = format!("amu_row_{name}");
        let mut cell = Cell::new(&cell_name);
        cell.add_all(row.shapes.iter().cloned());
        library.cells.push(cell);
        let dy = y + if is_p(k) { rules::NWELL_ENCLOSURE } else { 0 };
        if name == "second" {
            second_dy = dy;
        }
        top.place(format!("row_{name}"), &cell_name, Transform::shift(rows_x0, dy));
        for track in &row.tracks {
            tracks.push(Track { y: track.y + dy, x0: track.x0 + rows_x0, x1: track.x1 + rows_x0, ..track.clone() });
        }
        rows_x1 = rows_x1.max(rows_x0 + row.width);
        wells.push(row.wells.iter().map(|(net, r)| (net.clone(), r.translate(rows_x0, dy))).collect());
        y = dy + row.height + ROW_GAP;
        if is_p(k) {
            p_y1 = y - ROW_GAP + rules::NWELL_ENCLOSURE;
        }
    }
    let rows_y1 = y - ROW_GAP;
    top.add_all(trunks.join(&tracks)?);

    // tie the drive trunk to OUT's at MA6's track, which crosses OUT's trunk on its way
    let (_, second) = drawn.iter().find(|(name, _)| name == "second").ok_or("the slice has no second-stage row")?;
    let tie = second.tracks.iter().find(|t| t.net == OUTPUT_DRIVE).ok_or("the second stage has no track for its drains")?;
    let tie_y = tie.y + second_dy;
    if trunks.x["OUT"] < trunks.x[OUTPUT_DRIVE] {
        return Err("OUT's trunk must stand right of the drive trunk, so that MA6's track crosses it".to_string());
    }
    mos::shapes_via(&mut top.shapes, trunks.x["OUT"], tie_y);
    trunks.reach("OUT", tie_y);

    // join the wells of neighbouring rows on one net
    join_wells(&mut top, &wells)?;

    // n+ ring on VDDA around the PMOS rows, tied where a VDDA track crosses its left side
    let n_outer = pmos_ring(&mut top, &tracks, trunks.x1 + RING_GAP, rows_x1, (p_y0, p_y1))?;

    // the Miller capacitor over the NMOS rows, on one bottom plate (OUT), top plates joined on met4
    let side = rules::on_grid((cc.unit_w_um * 1000.0).round() as Nm);
    let pitch = side + UNIT_GAP;
    let columns = (cc.units as Nm).min(((rows_x1 - rows_x0 - 2 * RING_GAP + UNIT_GAP) / pitch).max(1));
    library.cells.push(mim::mim_unit(MILLER_CAP_UNIT_CELL, side, side, UnitKind::Active)?);
    let area_x0 = rows_x0 + RING_GAP;
    let array_y0 = high_y0 + RING_GAP;
    let mut units: Vec<Rect> = Vec::new();
    for index in 0..cc.units as Nm {
        let (row, col) = (index / columns, index % columns);
        let x = area_x0 + col * pitch;
        let y = array_y0 + row * pitch;
        top.place(format!("cc_{index}"), MILLER_CAP_UNIT_CELL, Transform::shift(x, y));
        units.push(Rect::new(x, y, x + side, y + side));
    }
    let plate = units.iter().skip(1).fold(units[0], |b, u| b.union(u)).grow(rules::CAPM_MET3_ENCLOSURE);
    if plate.y1 > rows_y1 {
        return Err(format!("the Miller capacitor reaches {} nm, above the rows' top at {rows_y1} nm", plate.y1));
    }
    top.add(Layer::Met3, plate);
    for unit in &units {
        let cy = (unit.y0 + unit.y1) / 2;
        let cx = (unit.x0 + unit.x1) / 2;
        if units.iter().any(|u| u.x0 == unit.x1 + UNIT_GAP && u.y0 == unit.y0) {
            top.add(Layer::Met4, Rect::new(unit.x1, cy - STRAP_WIDTH / 2, unit.x1 + UNIT_GAP, cy + STRAP_WIDTH / 2));
        }
        if units.iter().any(|u| u.x0 == unit.x0 && u.y0 == unit.y1 + UNIT_GAP) {
            top.add(Layer::Met4, Rect::new(cx - STRAP_WIDTH / 2, unit.y1, cx + STRAP_WIDTH / 2, unit.y1 + UNIT_GAP));
        }
    }

    // tabs from each plate to its trunk, at heights where no met2 track crosses the trunk
    let crossing = |net: &str| -> Vec<Track> {
        let x = trunks.x[net];
        tracks.iter().filter(|t| trunks.x.get(&t.net).map_or(t.x0, |&tx| tx - mos::PAD_HEIGHT / 2) <= x + TAB_CLEARANCE).cloned().collect()
    };
    let first = units[0];
    let y_top = free_y(&free_spans(&crossing(&cc_top), high_y0, plate.y1), (first.y0 + first.y1) / 2, &[])?;
    if y_top < first.y0 + STRAP_WIDTH || y_top > first.y1 - STRAP_WIDTH {
        return Err("the Miller capacitor's top-plate tab lands beside its first unit".to_string());
    }
    let y_bottom = free_y(&free_spans(&crossing(&cc_bottom), high_y0, plate.y1), plate.y0 + 2 * TAB_CLEARANCE, &[y_top])?;
    if y_bottom < plate.y0 || y_bottom > plate.y1 {
        return Err("the Miller capacitor's bottom-plate tab lands beside its plate".to_string());
    }
    for (net, y, layer, to_x) in [(&cc_top, y_top, Layer::Met4, first.x0 + VIA3.size), (&cc_bottom, y_bottom, Layer::Met3, plate.x0 + 1000)] {
        let x = trunks.x[net.as_str()];
        top.add_all(vias::stack(Layer::Met1, layer, x, y)?);
        let half = if layer == Layer::Met3 { 1000 } else { STRAP_WIDTH / 2 };
        top.add(layer, Rect::new(x - half, y - half, to_x, y + half));
        trunks.reach(net, y);
    }

    // p+ ring on VSS around everything, with the top ports' pins above it
    let least_x1 = rows_x1.max(n_outer.x1) + RING_GAP + RING_TAP_WIDTH;
    let least_pitch = least_x1 - rules::IMPLANT_ENCLOSURE - RING_TAP_WIDTH;
    let p_outer_x1 = rules::IMPLANT_ENCLOSURE + RING_TAP_WIDTH + (least_pitch + RING_CONTACT_PITCH - 1) / RING_CONTACT_PITCH * RING_CONTACT_PITCH;
    let p_top = rows_y1 + RING_GAP + RING_TAP_WIDTH;
    let p_outer = Rect::new(rules::IMPLANT_ENCLOSURE, rules::IMPLANT_ENCLOSURE, p_outer_x1, p_top);
    let p_ring = Ring::new(RingKind::P, p_outer, "VSS")?;
    top.add_all(p_ring.shapes());

    // through lines, tied to their trunks and, for VSS, to the ring's sides
    let mut pins: Vec<(String, Layer, Rect)> = Vec::new();
    for (net, y, w) in &through_y {
        let line = Rect::new(p_outer.x0, y - w / 2, p_outer.x1, y - w / 2 + w);
        top.add(Layer::Met2, line);
        mos::shapes_via(&mut top.shapes, trunks.x[net.as_str()], *y);
        trunks.reach(net, *y);
        if net == "VSS" {
            for (side, x) in [(Side::Left, p_outer.x0 + RING_TAP_WIDTH / 2), (Side::Right, p_outer.x1 - RING_TAP_WIDTH / 2)] {
                top.add_all(p_ring.tie(side, y - w / 2, y + w / 2));
                mos::shapes_via(&mut top.shapes, x, *y);
            }
        }
        pins.push((net.clone(), Layer::Met2, Rect::new(line.x0, line.y0, line.x0 + PIN_LENGTH, line.y1)));
    }
    let vss_x = trunks.x["VSS"];
    let half = route::SUPPLY_TRUNK_WIDTH / 2;
    top.add_all(p_ring.tie(Side::Bottom, vss_x - half, vss_x + half));
    top.add_all(p_ring.tie(Side::Top, vss_x - half, vss_x + half));
    trunks.reach("VSS", p_outer.y0 + RING_TAP_WIDTH / 2);
    trunks.reach("VSS", p_outer.y1 - RING_TAP_WIDTH / 2);

    // ports on the top and bottom edges: the trunks run on across the ring's side to the edge
    let top_edge = p_outer.y1 + rules::IMPLANT_ENCLOSURE;
    let bottom_edge = p_outer.y0 - rules::IMPLANT_ENCLOSURE;
    for port in TOP_PORTS {
        let x = trunks.x[port];
        let half = route::trunk_width(port) / 2;
        trunks.reach(port, top_edge - mos::PAD_HEIGHT / 2);
        pins.push((port.to_string(), Layer::Met1, Rect::new(x - half, top_edge - PIN_LENGTH, x + half, top_edge)));
    }
    for port in BOTTOM_PORTS {
        let x = trunks.x[port];
        let half = route::trunk_width(port) / 2;
        trunks.reach(port, bottom_edge + mos::PAD_HEIGHT / 2);
        pins.push((port.to_string(), Layer::Met1, Rect::new(x - half, bottom_edge, x + half, bottom_edge + PIN_LENGTH)));
    }
    top.add_all(trunks.shapes());
    for (name, layer, rect) in pins {
        top.add_pin(name, layer, rect);
    }

    library.cells.insert(0, top);
    library.move_to_origin(amu::CELL)?;
    let bbox = library.bounding_box(amu::CELL)?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err("the AMU slice did not move to the origin".to_string());
    }
    let ring = p_outer.translate(-(p_outer.x0 - rules::IMPLANT_ENCLOSURE), -(p_outer.y0 - rules::IMPLANT_ENCLOSURE));
    Ok(Slice { library, pitch: ring.width() - RING_TAP_WIDTH, ring })
}

fn through_width(net: &str) -> Nm {
    if net == "VSS" || net == "VDDA" {
        THROUGH_SUPPLY_WIDTH
    } else {
        mos::TRACK_WIDTH
    }
}

/// A row of `channels` slices from the slice's library at `pitch`, with every channel's ports
/// labelled in the array's cell and the through lines' pins at the left edge
pub fn array(slice: &Library, pitch: Nm, channels: usize) -> Result<Library, String> {
    let mut library = Library::default();
    let amu_cell = slice.cell(amu::CELL).ok_or("the slice library has no AMU cell")?;
    let mut bare = amu_cell.clone();
    bare.name = SLICE_CELL.to_string();
    bare.pins.clear();
    let mut top = Cell::new(ARRAY_CELL);
    for k in 0..channels {
        let dx = k as Nm * pitch;
        top.place(format!("slice_{k}"), SLICE_CELL, Transform::shift(dx, 0));
        for pin in &amu_cell.pins {
            if THROUGH.contains(&pin.name.as_str()) && k > 0 {
                continue;
            }
            top.add_pin(array_port(&pin.name, k), pin.layer, pin.rect.translate(dx, 0));
        }
    }
    library.cells.push(top);
    library.cells.push(bare);
    library.cells.extend(slice.cells.iter().filter(|c| c.name != amu::CELL).cloned());
    library.move_to_origin(ARRAY_CELL)?;
    Ok(library)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sizes() -> Sizes {
        Sizes::load(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap()
    }

    #[test]
    fn every_amu_device_is_drawn_once() {
        let sizes = sizes();
        let (parts, _) = rows(&sizes).unwrap();
        for device in sizes.device.iter().filter(|d| amu::is_amu(d)) {
            let drawn: usize = parts
                .iter()
                .filter_map(|p| if let Part::Mos(spec) = p { Some(spec) } else { None })
                .flat_map(|spec| spec.segments.iter().flat_map(|s| s.fingers.iter()))
                .filter(|f| f.device == device.name)
                .count();
            assert_eq!(drawn, device.fingers as usize, "{}", device.name);
        }
    }

    #[test]
    fn hold_row_sides_mirror_each_other() {
        let (parts, _) = rows(&sizes()).unwrap();
        let hold = parts
            .iter()
            .find_map(|p| if let Part::Mos(spec) = p { (spec.name == "hold").then_some(spec) } else { None })
            .unwrap();
        let fingers = &hold.segments[0].fingers;
        let a: Vec<(String, String)> = fingers.iter().filter(|f| ["MREFA", "MINNA"].contains(&f.device.as_str())).map(|f| (f.left.clone(), f.right.clone())).collect();
        let b: Vec<(String, String)> = fingers.iter().filter(|f| ["MREFB", "MINNB"].contains(&f.device.as_str())).map(|f| (f.left.replace("CB_BOT", "CA_BOT"), f.right.replace("CB_BOT", "CA_BOT"))).collect();
        let image: Vec<(String, String)> = a.iter().rev().map(|(l, r)| (r.clone(), l.clone())).collect();
        assert_eq!(a.len(), 4);
        assert_eq!(b, image);
    }

    #[test]
    fn mirrored_fingers_need_the_same_count_and_size() {
        let finger = |device: &str, left: &str, right: &str, w: Nm| Finger { device: device.into(), left: left.into(), gate: "G".into(), right: right.into(), w, l: 150, dummy: false };
        let side = vec![finger("MA", "V", "PA", 1000), finger("MA", "PA", "V", 1000)];
        let other = vec![finger("MB", "PB", "V", 1000), finger("MB", "PB", "V", 1000)];
        let image = mirrored(&side, other.clone(), ("PA", "PB")).unwrap();
        let senses: Vec<(&str, &str)> = image.iter().map(|f| (f.left.as_str(), f.right.as_str())).collect();
        assert_eq!(senses, [("V", "PB"), ("PB", "V")]);
        assert!(mirrored(&side, other[..1].to_vec(), ("PA", "PB")).unwrap_err().contains("1 fingers"));
        let wide = vec![finger("MB", "PB", "V", 2000), finger("MB", "PB", "V", 1000)];
        assert!(mirrored(&side, wide, ("PA", "PB")).unwrap_err().contains("not the size"));
    }

    #[test]
    fn pair_rows_are_cross_coupled_and_dummied() {
        let sizes = sizes();
        let (parts, _) = rows(&sizes).unwrap();
        let mut sum: BTreeMap<String, (f64, usize)> = BTreeMap::new();
        for part in &parts {
            let Part::Mos(spec) = part else { continue };
            if !spec.name.starts_with("pair_") {
                continue;
            }
            let fingers = &spec.segments[0].fingers;
            assert!(fingers[0].dummy && fingers[fingers.len() - 1].dummy, "{} is dummied at both ends", spec.name);
            for (k, finger) in fingers.iter().enumerate().filter(|(_, f)| !f.dummy) {
                let entry = sum.entry(finger.device.clone()).or_default();
                entry.0 += k as f64;
                entry.1 += 1;
            }
        }
        let centre = |name: &str| sum[name].0 / sum[name].1 as f64;
        assert_eq!(centre("MA1"), centre("MA2"));
    }

    #[test]
    fn pair_counts_off_fours_take_one_centroid_row() {
        let mut sizes = sizes();
        for device in sizes.device.iter_mut().filter(|d| d.name == "MA1" || d.name == "MA2") {
            device.fingers = 3;
        }
        let (parts, _) = rows(&sizes).unwrap();
        let pairs: Vec<&RowSpec> = parts.iter().filter_map(|p| if let Part::Mos(s) = p { Some(s) } else { None }).filter(|s| s.name.starts_with("pair_")).collect();
        assert_eq!(pairs.len(), 1);
        let fingers = &pairs[0].segments[0].fingers;
        assert!(fingers[0].dummy && fingers[fingers.len() - 1].dummy);
        let place = |name: &str| {
            let at: Vec<usize> = fingers.iter().enumerate().filter(|(_, f)| f.device == name).map(|(k, _)| k).collect();
            assert_eq!(at.len(), 3, "{name}");
            at.iter().sum::<usize>() as f64 / 3.0
        };
        assert!((place("MA1") - place("MA2")).abs() <= 1.0);
        sizes.device.iter_mut().find(|d| d.name == "MA2").unwrap().fingers = 4;
        assert!(rows(&sizes).is_err(), "unequal pair counts are refused");
    }

    #[test]
    fn odd_loads_share_one_diffusion() {
        assert_eq!(load_pattern(3, 3), "ABBAAB");
        assert_eq!(load_pattern(5, 5).matches('A').count(), 5);
        assert_eq!(load_pattern(4, 4), centroid_pattern(4, 4));
        let sizes = sizes();
        let (parts, _) = rows(&sizes).unwrap();
        let Some(Part::Mos(load)) = parts.iter().find(|p| matches!(p, Part::Mos(s) if s.name == "load")) else { panic!("no load row") };
        let row = mos::row(load).unwrap();
        assert_eq!(row.shapes.iter().filter(|s| s.layer == Layer::Diff).count(), 3, "the load's fingers in one diffusion, each dummy in its own");
    }

    #[test]
    fn logic_names_follow_the_schematic() {
        let sizes = sizes();
        for side in ['A', 'B'] {
            for kind in ['N', 'P'] {
                for name in logic_names(side, kind, sizes.amu.as_ref().unwrap().delay_stages) {
                    assert!(sizes.device.iter().any(|d| d.name == name), "{name}");
                }
            }
        }
    }
}
