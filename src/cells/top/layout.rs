//! Top cell layout

use super::block::Block;
use super::schematic::{self, BUS, DIODE_SIDE, RAMP_RST};
use crate::cells::{amu, holdcaps, ramp};
use crate::layout::geometry::{Cell, Library, Nm, Orient, Pin, Rect, Shape, Transform};
use crate::layout::guard::{Ring, RingKind, Side, RING_TAP_WIDTH};
use crate::layout::rules::{self, Layer, ViaRule, MCON};
use crate::layout::vias;
use crate::sequencer;

/// Depth of a pin from the top's edge
pub const PIN_DEPTH: Nm = 2000;
const PITCH: Nm = 1000;
const TRACK: Nm = 400;
const TRUNK: Nm = 2000;
const STRAP: Nm = 3000;
/// Space between a cell and the ring, a trunk or the next cell
const CLEAR: Nm = 3000;
/// Overlap of a supply extension onto the block's own met5 strap
const STRAP_OVERLAP: Nm = 2000;

/// Centre of each vertical on the left of the ramp generator, inside the ring
const DIGITAL_VSS_X: Nm = 4000;
const RING_X0: Nm = 7000;
const RAMP_VSS_X: Nm = 10_000;
const RAMP_VDDA_X: Nm = 13_000;
const RAMP_RST_X: Nm = 15_500;
const RAMP_X: Nm = 18_000;
const RING_Y0: Nm = 3000;

/// Place of the reset line's antenna diode below the ramp generator's RAMP_RST pin
const DIODE_DROP: Nm = 4000;

/// An n+ diffusion diode to the substrate at (x, y), contacted up to met2
fn diode(x: Nm, y: Nm) -> Result<Vec<Shape>, String> {
    let diff = Rect::centred(x, y, DIODE_SIDE, DIODE_SIDE);
    let contact = Rect::centred(x, y, rules::LICON_SIZE, rules::LICON_SIZE);
    let mut shapes = vec![
        Shape { layer: Layer::Diff, rect: diff },
        Shape { layer: Layer::DiodeArea, rect: diff },
        Shape { layer: Layer::Nsdm, rect: diff.grow(rules::IMPLANT_ENCLOSURE) },
        Shape { layer: Layer::Licon, rect: contact },
        Shape { layer: Layer::Li, rect: contact.grow(rules::LI_LICON_ENCLOSURE) },
    ];
    shapes.extend(vias::stack(Layer::Li, Layer::Met2, x, y)?);
    Ok(shapes)
}

/// Where the cells went, for the summary, the documents and the checks
#[derive(Clone, Debug)]
pub struct Plan {
    pub outline: Rect,
    /// Outer edge of the analog ring's tap
    pub ring: Rect,
    /// Each placed cell and its box in the top
    pub cells: Vec<(String, Rect)>,
    /// Places where one channel's capacitor route crosses another channel's
    pub crossings: usize,
}

/// The cells that the top places
pub struct Parts<'a> {
    pub ramp: &'a Library,
    pub holdcaps: &'a Library,
    pub array: &'a Library,
    pub sequencer: &'a Block,
    pub channels: usize,
    pub bits: u32,
    pub name: &'a str,
}

#[derive(Default)]
struct Draw {
    shapes: Vec<Shape>,
}

impl Draw {
    fn rect(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    fn horizontal(&mut self, layer: Layer, y: Nm, xa: Nm, xb: Nm, width: Nm) {
        self.rect(layer, Rect::new(xa.min(xb), y - width / 2, xa.max(xb), y - width / 2 + width));
    }

    fn vertical(&mut self, layer: Layer, x: Nm, ya: Nm, yb: Nm, width: Nm) {
        self.rect(layer, Rect::new(x - width / 2, ya.min(yb), x - width / 2 + width, ya.max(yb)));
    }

    fn stack(&mut self, from: Layer, to: Layer, x: Nm, y: Nm) -> Result<(), String> {
        self.shapes.extend(vias::stack(from, to, x, y)?);
        Ok(())
    }

    /// Vias from `from` up to `to` over a whole region, each metal between covering it
    fn block(&mut self, from: Layer, to: Layer, region: Rect) -> Result<(), String> {
        let mut layer = from;
        self.rect(from, region);
        while layer != to {
            let rule: ViaRule = vias::rule_above(layer).ok_or_else(|| format!("no via from {layer:?} towards {to:?}"))?;
            let inner = region.grow(-rule.enclosure_below.max(rule.enclosure_above));
            let cuts = vias::via_array(&rule, &inner, rule.size + rule.space);
            if cuts.is_empty() {
                return Err(format!("no {:?} cut fits in {region:?}", rule.cut));
            }
            for cut in cuts {
                self.rect(rule.cut, cut);
            }
            self.rect(rule.above, region);
            layer = rule.above;
        }
        Ok(())
    }
}

fn pins<'a>(library: &'a Library, cell: &str, name: &str) -> Result<Vec<&'a Pin>, String> {
    let found = library.cell(cell).ok_or_else(|| format!("the library of {cell} lacks the cell"))?;
    let pins: Vec<&Pin> = found.pins.iter().filter(|p| p.name == name).collect();
    if pins.is_empty() {
        return Err(format!("{cell} has no pin {name}"));
    }
    Ok(pins)
}

fn pin_on<'a>(library: &'a Library, cell: &str, name: &str, layer: Layer) -> Result<&'a Pin, String> {
    pins(library, cell, name)?
        .into_iter()
        .find(|p| p.layer == layer)
        .ok_or_else(|| format!("{cell} has no pin {name} on {layer:?}"))
}

fn at_origin(library: &Library, cell: &str) -> Result<Rect, String> {
    let bbox = library.bounding_box(cell)?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(format!("{cell} does not start at the origin"));
    }
    Ok(bbox)
}

fn centre(a: Nm, b: Nm) -> Nm {
    rules::on_grid((a + b) / 2)
}

/// One capacitor net between the array of capacitors below and the row of slices above
struct Strap {
    channel: usize,
    bottom_x: Nm,
    bottom_layer: Layer,
    bottom_width: Nm,
    top_x: Nm,
}

impl Strap {
    fn span(&self) -> (Nm, Nm) {
        (self.bottom_x.min(self.top_x), self.bottom_x.max(self.top_x))
    }
}

/// A row of the channel between the capacitors and the slices
enum Row {
    Net(Strap),
    Shield(usize),
}

/// Routes in the channel that cross another channel's signal track, counted from both ends
fn count_crossings(rows: &[(Nm, Row)]) -> usize {
    let mut crossings = 0;
    for (y, row) in rows {
        let Row::Net(strap) = row else { continue };
        for (other_y, other) in rows {
            let Row::Net(track) = other else { continue };
            if track.channel == strap.channel {
                continue;
            }
            let (x0, x1) = track.span();
            // the bottom stub rises from below every row to its own, the top stub falls from above
            if *other_y < *y && (x0..=x1).contains(&strap.bottom_x) {
                crossings += 1;
            }
            if *other_y > *y && (x0..=x1).contains(&strap.top_x) {
                crossings += 1;
            }
        }
    }
    crossings
}

pub fn layout(parts: &Parts) -> Result<(Library, Plan), String> {
    let channels = parts.channels;
    let ramp_box = at_origin(parts.ramp, ramp::CELL)?;
    let caps_box = at_origin(parts.holdcaps, holdcaps::CELL)?;
    let array_box = at_origin(parts.array, amu::ARRAY_CELL)?;
    let block = parts.sequencer;
    let mut top = Cell::new(parts.name);
    let mut draw = Draw::default();

    // place the columns from the left: ramp generator, gap trunks, row of slices
    let gap = RAMP_X + ramp_box.x1;
    let vref_x = gap + 3000;
    let vdda_x = gap + 6000;
    let vss_x = gap + 9000;
    let array_x = gap + 12_000;
    let caps_x = array_x;
    let right = (array_x + array_box.x1).max(caps_x + caps_box.x1);
    let ring_x1 = right + CLEAR + RING_TAP_WIDTH;
    let x_end = ring_x1 + CLEAR;

    // place the rows from the bottom: capacitors, channel, slices, outputs, sequencer
    let caps_y = RING_Y0 + RING_TAP_WIDTH + CLEAR;
    let caps_top = caps_y + caps_box.y1;
    let vref_y = caps_y + 5000;
    let vdda_strap = Rect::new(0, caps_y + 8000, vdda_x + TRUNK / 2, caps_y + 8000 + STRAP);
    let vss_strap = Rect::new(0, caps_y + 14_000, vss_x + TRUNK / 2, caps_y + 14_000 + STRAP);

    // capacitor nets in channel order, each channel's top plates above its bottom plates
    let mut rows: Vec<Row> = Vec::new();
    for channel in 0..channels {
        let strap = |capacitor: &str, plate: &str| -> Result<Row, String> {
            let name = amu::array_port(&format!("{capacitor}_{plate}"), channel);
            let layer = if plate == "TOP" { Layer::Met4 } else { Layer::Met3 };
            let below = pin_on(parts.holdcaps, holdcaps::CELL, &name, layer)?;
            let above = pin_on(parts.array, amu::ARRAY_CELL, &name, Layer::Met1)?;
            if below.rect.y1 != caps_box.y1 || above.rect.y0 != 0 {
                return Err(format!("pin {name} is not on the facing edges of {} and {}", holdcaps::CELL, amu::ARRAY_CELL));
            }
            Ok(Row::Net(Strap {
                channel,
                bottom_x: caps_x + centre(below.rect.x0, below.rect.x1),
                bottom_layer: layer,
                bottom_width: below.rect.width(),
                top_x: array_x + centre(above.rect.x0, above.rect.x1),
            }))
        };
        rows.push(strap("CA", "TOP")?);
        rows.push(strap("CB", "TOP")?);
        rows.push(Row::Shield(channel));
        rows.push(strap("CA", "BOT")?);
        rows.push(Row::Shield(channel));
        rows.push(strap("CB", "BOT")?);
        rows.push(Row::Shield(channel));
    }
    let lowest = caps_top + 4000;
    let array_y = lowest + (rows.len() as Nm - 1) * PITCH + 2500;
    let rows: Vec<(Nm, Row)> = rows.into_iter().enumerate().map(|(k, row)| (array_y - 2500 - k as Nm * PITCH, row)).collect();
    let crossings = count_crossings(&rows);

    // mirror the ramp generator so that its output meets the row's bus pin on one line
    let ramp_out = pin_on(parts.ramp, ramp::CELL, "RAMP", Layer::Met2)?;
    let array_bus = pin_on(parts.array, amu::ARRAY_CELL, "BUS", Layer::Met2)?;
    if ramp_out.rect.x1 != ramp_box.x1 || array_bus.rect.x0 > 1000 {
        return Err("the ramp's output and the row's bus pin must lie on the edges that face each other".to_string());
    }
    let bus_y = array_y + centre(array_bus.rect.y0, array_bus.rect.y1);
    let ramp_dy = bus_y + centre(ramp_out.rect.y0, ramp_out.rect.y1);
    let ramp_at = Transform { orient: Orient::FS, dx: RAMP_X, dy: ramp_dy };
    let ramp_placed = ramp_at.rect(&ramp_box);
    if ramp_placed.y0 < vss_strap.y1 + CLEAR {
        return Err(format!("the ramp generator would reach down to the supply straps ({} nm)", ramp_placed.y0));
    }
    let array_top = array_y + array_box.y1;
    let out_y = |channel: usize| array_top + 2500 + (channels - 1 - channel) as Nm * PITCH;
    let ring_y1 = out_y(0) + 2500;
    let sequencer_y = ring_y1 + CLEAR;
    let sequencer_top = sequencer_y + block.height;
    let rst_y = sequencer_top + 2000;
    let y_end = sequencer_top + 4000 + PIN_DEPTH / 2;
    if block.width != array_box.x1 {
        return Err(format!("the sequencer is {} nm wide and the row of slices {} nm", block.width, array_box.x1));
    }
    top.place("xramp", ramp::CELL, ramp_at);
    top.place("xcaps", holdcaps::CELL, Transform::shift(caps_x, caps_y));
    top.place("xamu", amu::ARRAY_CELL, Transform::shift(array_x, array_y));
    top.place("xseq", sequencer::CELL, Transform::shift(array_x, sequencer_y));

    // route the capacitor straps, shielding each bottom plate with VSS on both sides
    for (y, row) in &rows {
        match row {
            Row::Net(strap) => {
                let (x0, x1) = strap.span();
                draw.horizontal(Layer::Met2, *y, x0 - 250, x1 + 250, TRACK);
                draw.vertical(strap.bottom_layer, strap.bottom_x, caps_top - 1000, *y + 250, strap.bottom_width);
                draw.stack(Layer::Met2, strap.bottom_layer, strap.bottom_x, *y)?;
                draw.vertical(Layer::Met1, strap.top_x, *y - 250, array_y + 1000, TRACK);
                draw.stack(Layer::Met1, Layer::Met2, strap.top_x, *y)?;
            }
            Row::Shield(channel) => {
                let reach = rows
                    .iter()
                    .filter_map(|(_, r)| match r {
                        Row::Net(s) if s.channel == *channel && s.bottom_layer == Layer::Met3 => Some(s.span().1),
                        _ => None,
                    })
                    .max()
                    .unwrap_or(array_x);
                draw.horizontal(Layer::Met2, *y, vss_x, reach + 1000, TRACK);
                draw.stack(Layer::Met2, Layer::Met3, vss_x, *y)?;
            }
        }
    }

    // tie the capacitor array's VSS to the gap's VSS trunk on met5, which nothing else uses there
    let caps_vss = pin_on(parts.holdcaps, holdcaps::CELL, "VSS", Layer::Met5)?;
    let caps_vss_x = caps_x + centre(caps_vss.rect.x0, caps_vss.rect.x1);
    let caps_vss_y = caps_top + 1500;
    draw.vertical(Layer::Met5, caps_vss_x, caps_top - caps_vss.rect.height(), caps_vss_y + 800, caps_vss.rect.width());
    draw.horizontal(Layer::Met5, caps_vss_y, vss_x - TRUNK / 2, caps_vss_x, 1600);
    draw.block(Layer::Met3, Layer::Met5, Rect::new(vss_x - TRUNK / 2, caps_vss_y - 800, vss_x + TRUNK / 2, caps_vss_y + 800))?;

    // supply straps along the bottom, from the pins on the left to the gap's trunks
    draw.horizontal(Layer::Met4, vref_y, 0, vref_x + 400, 1000);
    draw.block(Layer::Met3, Layer::Met4, Rect::new(vref_x - 400, vref_y - 500, vref_x + 400, vref_y + 500))?;
    draw.rect(Layer::Met4, vdda_strap);
    draw.block(Layer::Met3, Layer::Met4, Rect::new(vdda_x - TRUNK / 2, vdda_strap.y0, vdda_x + TRUNK / 2, vdda_strap.y1))?;
    draw.rect(Layer::Met4, vss_strap);
    draw.block(Layer::Met3, Layer::Met4, Rect::new(vss_x - TRUNK / 2, vss_strap.y0, vss_x + TRUNK / 2, vss_strap.y1))?;
    top.add_pin("VREF", Layer::Met4, Rect::new(0, vref_y - 500, PIN_DEPTH, vref_y + 500));
    top.add_pin("VDDA", Layer::Met4, Rect::new(0, vdda_strap.y0, PIN_DEPTH, vdda_strap.y1));
    top.add_pin("VSS", Layer::Met4, Rect::new(0, vss_strap.y0, PIN_DEPTH, vss_strap.y1));

    // gap trunks up to the row's pins on its left edge
    let array_pin = |name: &str| -> Result<Rect, String> {
        let pin = pin_on(parts.array, amu::ARRAY_CELL, name, Layer::Met2)?;
        Ok(pin.rect.translate(array_x, array_y))
    };
    let row_vss = array_pin("VSS")?;
    draw.vertical(Layer::Met3, vss_x, vss_strap.y0, row_vss.y1, TRUNK);
    draw.block(Layer::Met2, Layer::Met3, Rect::new(vss_x - TRUNK / 2, row_vss.y0, vss_x + TRUNK / 2, row_vss.y1))?;
    draw.rect(Layer::Met2, Rect::new(vss_x - TRUNK / 2, row_vss.y0, row_vss.x1, row_vss.y1));
    let row_vdda = array_pin("VDDA")?;
    draw.vertical(Layer::Met3, vdda_x, vdda_strap.y0, row_vdda.y1, TRUNK);
    draw.block(Layer::Met2, Layer::Met3, Rect::new(vdda_x - TRUNK / 2, row_vdda.y0, vdda_x + TRUNK / 2, row_vdda.y1))?;
    draw.rect(Layer::Met2, Rect::new(vdda_x - TRUNK / 2, row_vdda.y0, row_vdda.x1, row_vdda.y1));
    let row_vref = array_pin("VREF")?;
    let row_vref_y = centre(row_vref.y0, row_vref.y1);
    draw.vertical(Layer::Met3, vref_x, vref_y - 500, row_vref_y, 800);
    draw.stack(Layer::Met2, Layer::Met3, vref_x, row_vref_y)?;
    draw.horizontal(Layer::Met2, row_vref_y, vref_x, row_vref.x1, row_vref.height());

    // ramp bus straight across the gap
    let ramp_pin = |name: &str| -> Result<Rect, String> { Ok(ramp_at.rect(&pin_on(parts.ramp, ramp::CELL, name, Layer::Met2)?.rect)) };
    let bus = ramp_pin("RAMP")?;
    let row_bus = array_pin("BUS")?;
    if centre(bus.y0, bus.y1) != centre(row_bus.y0, row_bus.y1) {
        return Err("the ramp's output and the row's bus pin are not on one line".to_string());
    }
    let bus_wire = Rect::new(bus.x0, row_bus.y0, row_bus.x1, row_bus.y1);
    draw.rect(Layer::Met2, bus_wire);
    top.add_label(BUS, Layer::Met2, Rect::new(gap + 500, bus_wire.y0, gap + 1500, bus_wire.y1));

    // bias line from the ramp generator's sinks to the row, with a jog when they are not level
    let row_bias = array_pin("BIAS")?;
    if pins(parts.ramp, ramp::CELL, "BIAS").is_ok() {
        let bias = ramp_pin("BIAS")?;
        if bias.x1 != RAMP_X + ramp_box.x1 {
            return Err("the ramp generator's BIAS pin is not on its right edge".to_string());
        }
        let (from_y, to_y) = (centre(bias.y0, bias.y1), centre(row_bias.y0, row_bias.y1));
        if from_y == to_y {
            draw.rect(Layer::Met2, Rect::new(bias.x0, row_bias.y0, row_bias.x1, row_bias.y1));
        } else {
            let jog = gap + 1200;
            draw.horizontal(Layer::Met2, from_y, bias.x0, jog, bias.height());
            draw.stack(Layer::Met2, Layer::Met3, jog, from_y)?;
            draw.vertical(Layer::Met3, jog, from_y, to_y, 400);
            draw.stack(Layer::Met2, Layer::Met3, jog, to_y)?;
            draw.horizontal(Layer::Met2, to_y, jog, row_bias.x1, row_bias.height());
        }
    }

    // the ramp generator's supplies from the straps, and its inputs from the left edge
    let ramp_vss = ramp_pin("VSS")?;
    draw.vertical(Layer::Met3, RAMP_VSS_X, vss_strap.y0, ramp_vss.y1, TRUNK);
    draw.block(Layer::Met3, Layer::Met4, Rect::new(RAMP_VSS_X - TRUNK / 2, vss_strap.y0, RAMP_VSS_X + TRUNK / 2, vss_strap.y1))?;
    draw.block(Layer::Met2, Layer::Met3, Rect::new(RAMP_VSS_X - TRUNK / 2, ramp_vss.y0, RAMP_VSS_X + TRUNK / 2, ramp_vss.y1))?;
    draw.rect(Layer::Met2, Rect::new(RAMP_VSS_X - TRUNK / 2, ramp_vss.y0, ramp_vss.x1, ramp_vss.y1));
    let ramp_vdda = ramp_pin("VDDA")?;
    draw.vertical(Layer::Met3, RAMP_VDDA_X, vdda_strap.y0, ramp_vdda.y1, TRUNK);
    draw.block(Layer::Met3, Layer::Met4, Rect::new(RAMP_VDDA_X - TRUNK / 2, vdda_strap.y0, RAMP_VDDA_X + TRUNK / 2, vdda_strap.y1))?;
    draw.block(Layer::Met2, Layer::Met3, Rect::new(RAMP_VDDA_X - TRUNK / 2, ramp_vdda.y0, RAMP_VDDA_X + TRUNK / 2, ramp_vdda.y1))?;
    draw.rect(Layer::Met2, Rect::new(RAMP_VDDA_X - TRUNK / 2, ramp_vdda.y0, ramp_vdda.x1, ramp_vdda.y1));
    for name in ["IBIAS", "VRL"] {
        let input = ramp_pin(name)?;
        draw.rect(Layer::Met2, Rect::new(0, input.y0, input.x1, input.y1));
        top.add_pin(name, Layer::Met2, Rect::new(0, input.y0, PIN_DEPTH, input.y1));
    }

    // the analog ring, with met1 over its whole tap and a via stack to the VSS strap
    let ring = Ring::new(RingKind::P, Rect::new(RING_X0, RING_Y0, ring_x1, ring_y1), "VSS")?;
    draw.shapes.extend(ring.shapes());
    let outer = ring.outer;
    for side in [Side::Bottom, Side::Top] {
        draw.shapes.extend(ring.tie(side, outer.x0 + RING_TAP_WIDTH, outer.x1 - RING_TAP_WIDTH));
    }
    for side in [Side::Left, Side::Right] {
        draw.shapes.extend(ring.tie(side, outer.y0 + RING_TAP_WIDTH, outer.y1 - RING_TAP_WIDTH));
    }
    let (half, inset) = (MCON.size / 2 + MCON.enclosure_above, RING_TAP_WIDTH / 2);
    let frame = outer.grow(-inset);
    for side in [
        Rect::new(frame.x0 - half, frame.y0 - half, frame.x1 + half, frame.y0 + half),
        Rect::new(frame.x0 - half, frame.y1 - half, frame.x1 + half, frame.y1 + half),
        Rect::new(frame.x0 - half, frame.y0 - half, frame.x0 + half, frame.y1 + half),
        Rect::new(frame.x1 - half, frame.y0 - half, frame.x1 + half, frame.y1 + half),
    ] {
        draw.rect(Layer::Met1, side);
    }
    draw.block(Layer::Met1, Layer::Met4, Rect::new(outer.x0, vss_strap.y0 + 500, outer.x0 + RING_TAP_WIDTH, vss_strap.y1 - 500))?;

    // phase lines straight down from the sequencer to the slices
    for channel in 0..channels {
        for phase in sequencer::PHASES {
            let below = pin_on(parts.array, amu::ARRAY_CELL, &amu::array_port(phase, channel), Layer::Met1)?.rect.translate(array_x, array_y);
            let above = block.signal(&sequencer::port_name(phase, channel))?.rect.translate(array_x, sequencer_y);
            let x = centre(below.x0, below.x1);
            if x != centre(above.x0, above.x1) {
                return Err(format!("the sequencer's {} does not lie over the row's pin", sequencer::port_name(phase, channel)));
            }
            let via_y = array_top + 700;
            draw.vertical(Layer::Met1, x, below.y0, via_y, below.width());
            draw.stack(Layer::Met1, Layer::Met2, x, via_y)?;
            draw.vertical(Layer::Met2, x, via_y, above.y1, above.width());
        }
    }

    // outputs to the right edge, the first channel's highest so that no route crosses another
    for channel in 0..channels {
        let name = schematic::out_pin(channel);
        let pin = pin_on(parts.array, amu::ARRAY_CELL, &name, Layer::Met1)?.rect.translate(array_x, array_y);
        let (x, y) = (centre(pin.x0, pin.x1), out_y(channel));
        draw.vertical(Layer::Met1, x, pin.y0, y, pin.width());
        draw.stack(Layer::Met1, Layer::Met3, x, y)?;
        draw.horizontal(Layer::Met3, y, x, x_end, TRACK);
        top.add_pin(name, Layer::Met3, Rect::new(x_end - PIN_DEPTH, y - TRACK / 2, x_end, y + TRACK / 2));
    }

    // sequencer inputs and EOC straight up to the top edge
    let top_pin = |port: &str| -> Result<Option<String>, String> {
        Ok(match schematic::sequencer_net(port, channels, parts.bits)? {
            net if net == RAMP_RST || net == "VSS" || net == "VDDD" || net.starts_with("PH_") => None,
            net => Some(net),
        })
    };
    let mut names: Vec<&str> = block.pins.iter().map(|p| p.name.as_str()).collect();
    names.dedup();
    for port in names {
        let Some(net) = top_pin(port)? else { continue };
        let shape = block.signal(port)?;
        let pin = shape.rect.translate(array_x, sequencer_y);
        if pin.y1 != sequencer_top {
            return Err(format!("the sequencer's {port} is not on its top edge"));
        }
        draw.rect(shape.layer, Rect::new(pin.x0, pin.y0, pin.x1, y_end));
        top.add_pin(net, shape.layer, Rect::new(pin.x0, y_end - PIN_DEPTH, pin.x1, y_end));
    }

    // ramp reset over the sequencer and down the left column to the ramp generator
    let reset = block.signal("ramp_rst")?.rect.translate(array_x, sequencer_y);
    let reset_x = centre(reset.x0, reset.x1);
    draw.rect(Layer::Met2, Rect::new(reset.x0, reset.y0, reset.x1, rst_y));
    draw.stack(Layer::Met2, Layer::Met3, reset_x, rst_y)?;
    draw.horizontal(Layer::Met3, rst_y, RAMP_RST_X - 200, reset_x + 200, TRACK);
    let ramp_reset = ramp_pin("RAMP_RST")?;
    let ramp_reset_y = centre(ramp_reset.y0, ramp_reset.y1);
    draw.vertical(Layer::Met3, RAMP_RST_X, ramp_reset_y, rst_y + 200, TRACK);
    draw.stack(Layer::Met2, Layer::Met3, RAMP_RST_X, ramp_reset_y)?;
    draw.rect(Layer::Met2, Rect::new(RAMP_RST_X, ramp_reset.y0, ramp_reset.x1, ramp_reset.y1));

    // an n+ diode on the reset below its pin, joined on met2, because the long met3 route
    // would otherwise collect charge on the reset switch's small gate during the met3 etch
    let diode_y = ramp_reset_y - DIODE_DROP;
    draw.shapes.extend(diode(RAMP_RST_X, diode_y)?);
    draw.vertical(Layer::Met2, RAMP_RST_X, diode_y, ramp_reset_y, TRACK);

    // digital supplies: the sequencer's met5 straps out to its own trunks on the left
    let vddd_x = array_x - 5000;
    let digital_vdd: Vec<Rect> = block.pin("VDD").iter().filter(|p| p.layer == Layer::Met5).map(|p| p.rect.translate(0, sequencer_y)).collect();
    let digital_vss: Vec<Rect> = block.pin("VSS").iter().filter(|p| p.layer == Layer::Met5).map(|p| p.rect.translate(0, sequencer_y)).collect();
    if digital_vdd.is_empty() || digital_vss.is_empty() {
        return Err("the sequencer has no met5 VDD or VSS strap".to_string());
    }
    for strap in &digital_vdd {
        draw.rect(Layer::Met5, Rect::new(vddd_x - TRUNK / 2, strap.y0, array_x + strap.x0 + STRAP_OVERLAP, strap.y1));
        draw.block(Layer::Met4, Layer::Met5, Rect::new(vddd_x - TRUNK / 2, strap.y0, vddd_x + TRUNK / 2, strap.y1))?;
    }
    let lowest_vdd = digital_vdd.iter().map(|r| r.y0).min().unwrap_or(sequencer_y);
    draw.vertical(Layer::Met4, vddd_x, lowest_vdd, y_end, TRUNK);
    top.add_pin("VDDD", Layer::Met4, Rect::new(vddd_x - TRUNK / 2, y_end - PIN_DEPTH, vddd_x + TRUNK / 2, y_end));
    for strap in &digital_vss {
        draw.rect(Layer::Met5, Rect::new(DIGITAL_VSS_X - TRUNK / 2, strap.y0, array_x + strap.x0 + STRAP_OVERLAP, strap.y1));
        draw.block(Layer::Met4, Layer::Met5, Rect::new(DIGITAL_VSS_X - TRUNK / 2, strap.y0, DIGITAL_VSS_X + TRUNK / 2, strap.y1))?;
    }
    let highest_vss = digital_vss.iter().map(|r| r.y1).max().unwrap_or(sequencer_top);
    draw.vertical(Layer::Met4, DIGITAL_VSS_X, vss_strap.y0, highest_vss, TRUNK);

    top.add_all(draw.shapes);
    let outline = Rect::new(0, 0, x_end, y_end);
    let mut library = Library { cells: vec![top] };
    for source in [parts.ramp, parts.holdcaps, parts.array] {
        for cell in &source.cells {
            match library.cell(&cell.name) {
                Some(existing) if existing != cell => return Err(format!("two cells are named {}", cell.name)),
                Some(_) => {}
                None => library.cells.push(cell.clone()),
            }
        }
    }
    let mut stand_in = Cell::new(sequencer::CELL);
    for pin in &block.pins {
        stand_in.add(pin.layer, pin.rect);
    }
    library.cells.push(stand_in);

    let placed = |name: &str, rect: Rect| (name.to_string(), rect);
    let plan = Plan {
        outline,
        ring: outer,
        cells: vec![
            placed(ramp::CELL, ramp_placed),
            placed(holdcaps::CELL, caps_box.translate(caps_x, caps_y)),
            placed(amu::ARRAY_CELL, array_box.translate(array_x, array_y)),
            placed(sequencer::CELL, Rect::new(array_x, sequencer_y, array_x + block.width, sequencer_top)),
        ],
        crossings,
    };
    Ok((library, plan))
}

/// The library without the sequencer's stand-in, whose real structures come from its GDS
pub fn without_stand_in(library: &Library) -> Library {
    Library { cells: library.cells.iter().filter(|c| c.name != sequencer::CELL).cloned().collect() }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells::{Inputs, Views, CELLS};
    use crate::layout::lef;
    use crate::size::sizes::Sizes;
    use std::path::Path;

    fn cells(channels: usize) -> Vec<Views> {
        let sizes = Sizes::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap();
        let inputs = Inputs { sizes: &sizes, sizes_file: Path::new("sizes.toml"), channels };
        let mut built: Vec<Views> = Vec::new();
        for (name, build) in CELLS {
            println!("building {name}");
            built.push(build(&inputs, &built).unwrap());
        }
        built
    }

    /// A sequencer abstract like the flow's: phase pins over the row's, inputs on the top edge
    fn sequencer_for(array: &Library, channels: usize, bits: u32) -> Block {
        let width = array.bounding_box(amu::ARRAY_CELL).unwrap().x1;
        let mut pins = Vec::new();
        for pin in sequencer::phase_pins(array, channels).unwrap() {
            let x = (pin.x_um * 1000.0).round() as Nm;
            pins.push(Pin { name: pin.port, layer: Layer::Met2, rect: Rect::new(x - 140, 0, x + 140, 1000) });
        }
        let mut inputs: Vec<String> = ["clk", "rst_n", "soc", "eoc", "ramp_rst"].map(String::from).to_vec();
        inputs.extend((0..channels * bits as usize).map(|k| format!("code[{k}]")));
        for (k, name) in inputs.into_iter().enumerate() {
            let x = 20_000 + k as Nm * 920;
            pins.push(Pin { name, layer: Layer::Met2, rect: Rect::new(x - 70, 69_515, x + 70, 70_000) });
        }
        for (name, y) in [("VSS", 18_240), ("VDD", 31_840), ("VSS", 45_440), ("VDD", 59_040)] {
            pins.push(Pin { name: name.into(), layer: Layer::Met5, rect: Rect::new(5520, y, width - 5520, y + 1600) });
        }
        Block { name: sequencer::CELL.into(), width, height: 70_000, pins }
    }

    fn parts<'a>(built: &'a [Views], block: &'a Block, channels: usize) -> Parts<'a> {
        let library = |name: &str| &built.iter().find(|v| v.cell == name).unwrap().library;
        Parts { ramp: library(ramp::CELL), holdcaps: library(holdcaps::CELL), array: library(amu::ARRAY_CELL), sequencer: block, channels, bits: 10, name: "dac10_3ch" }
    }

    #[test]
    fn the_ring_holds_the_analog_cells_and_every_port_reaches_the_edge() {
        let built = cells(3);
        let block = sequencer_for(&built.iter().find(|v| v.cell == amu::ARRAY_CELL).unwrap().library, 3, 10);
        let (library, plan) = layout(&parts(&built, &block, 3)).unwrap();
        println!("placed {:?}", plan.cells);
        let hole = plan.ring.grow(-RING_TAP_WIDTH);
        for (cell, rect) in &plan.cells {
            if cell == sequencer::CELL {
                assert!(!rect.touches(&plan.ring), "the sequencer lies inside the ring");
            } else {
                assert!(hole.contains(rect), "{cell} lies outside the ring");
            }
        }
        assert_eq!(plan.crossings, 0);
        let top = library.cell("dac10_3ch").unwrap();
        for port in schematic::ports(3, 10) {
            let pin = top.pins.iter().find(|p| p.name == port).unwrap_or_else(|| panic!("no pin {port}"));
            let o = plan.outline;
            assert!(pin.rect.x0 == o.x0 || pin.rect.y0 == o.y0 || pin.rect.x1 == o.x1 || pin.rect.y1 == o.y1, "{port} is not on the edge");
        }
        lef::block_abstract(&library, "dac10_3ch", &plan.outline, PIN_DEPTH - 500).unwrap();
    }

    #[test]
    fn a_sequencer_off_the_row_is_refused() {
        let built = cells(2);
        let array = &built.iter().find(|v| v.cell == amu::ARRAY_CELL).unwrap().library;
        let mut narrow = sequencer_for(array, 2, 10);
        narrow.width -= 460;
        assert!(layout(&parts(&built, &narrow, 2)).unwrap_err().contains("wide"));
        let mut shifted = sequencer_for(array, 2, 10);
        let pin = shifted.pins.iter_mut().find(|p| p.name == "ph_track_b[1]").unwrap();
        pin.rect = pin.rect.translate(10, 0);
        assert!(layout(&parts(&built, &shifted, 2)).unwrap_err().contains("ph_track_b[1]"));
    }

    #[test]
    fn crossings_count_each_stub_through_another_channels_track() {
        let strap = |channel: usize, bottom_x: Nm, top_x: Nm| Strap { channel, bottom_x, bottom_layer: Layer::Met3, bottom_width: 500, top_x };
        // channel 1's track lies below channel 0's and spans channel 0's bottom stub
        let crossing = vec![(2000, Row::Net(strap(0, 5000, 1000))), (1000, Row::Net(strap(1, 2000, 9000)))];
        assert_eq!(count_crossings(&crossing), 1);
        let swapped = vec![(1000, Row::Net(strap(1, 2000, 9000))), (2000, Row::Net(strap(0, 5000, 1000)))];
        assert_eq!(count_crossings(&swapped), 1);
        let apart = vec![(2000, Row::Net(strap(0, 1000, 1500))), (1000, Row::Net(strap(1, 2000, 9000))), (500, Row::Shield(0))];
        assert_eq!(count_crossings(&apart), 0);
    }
}
