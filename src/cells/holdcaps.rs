//! Hold-capacitor array

use super::{Inputs, Views};
use crate::layout::geometry::{Cell, Library, Nm, Rect, Transform};
use crate::layout::mim::{self, UnitKind};
use crate::layout::rules::{self, Layer, VIA2, VIA3, VIA4};
use crate::layout::vias;
use crate::netlist::{Device, Subckt};

pub const CELL: &str = "holdcaps";
pub const UNIT_CELL: &str = "holdcaps_unit";
pub const DUMMY_CELL: &str = "holdcaps_dummy";
pub const MIM_MODEL: &str = "sky130_fd_pr__cap_mim_m3_1";

pub const MIN_CHANNELS: usize = 1;
pub const MAX_CHANNELS: usize = 16;
pub const UNITS_PER_CAPACITOR: usize = 4;
/// Hold capacitance until the sizer chooses it
pub const DEFAULT_HOLD_CAP: f64 = 2.0e-12;
/// Smallest unit side that leaves room for the stubs and the met5 ring
pub const MIN_UNIT_SIDE: Nm = 5000;
pub const MAX_UNIT_SIDE: Nm = 60000;

const TRACK_WIDTH: Nm = 500;
const SHIELD_WIDTH: Nm = 400;
const STUB_WIDTH: Nm = 1000;
/// Stubs start this far inside the unit's edge
const STUB_INSET: Nm = 500;
const RING_WIDTH: Nm = 3000;
const BUS_GAP: Nm = 1000;
const BUS_PITCH: Nm = 3200;
const PIN_LENGTH: Nm = 1000;
/// Kept on top of each spacing rule so that no shape sits exactly at its limit
const MARGIN: Nm = 20;

/// Which hold capacitor: channel and side (A or B)
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Capacitor {
    pub channel: usize,
    pub side: char,
}

impl Capacitor {
    pub fn from_index(index: usize) -> Capacitor {
        Capacitor { channel: index / 2, side: if index % 2 == 0 { 'A' } else { 'B' } }
    }

    pub fn name(&self) -> String {
        format!("C{}{}", self.side, self.channel)
    }

    pub fn top_net(&self) -> String {
        format!("{}_TOP", self.name())
    }

    pub fn bottom_net(&self) -> String {
        format!("{}_BOT", self.name())
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct PlacedUnit {
    /// Grid row and column, counted from the lower left dummy
    pub row: usize,
    pub col: usize,
    pub kind: UnitKind,
    /// Index of the hold capacitor that an active unit belongs to
    pub capacitor: Option<usize>,
}

/// Placement and geometry of the array for one channel count and hold capacitance
#[derive(Clone, Debug)]
pub struct Plan {
    pub channels: usize,
    pub hold_cap: f64,
    pub unit_side: Nm,
    /// Rows and columns of active units, inside the dummy ring
    pub rows: usize,
    pub cols: usize,
    pub units: Vec<PlacedUnit>,
}

impl Plan {
    pub fn new(channels: usize, hold_cap: f64) -> Result<Plan, String> {
        if !(MIN_CHANNELS..=MAX_CHANNELS).contains(&channels) {
            return Err(format!("the array takes {MIN_CHANNELS} to {MAX_CHANNELS} channels, not {channels}"));
        }
        if !(hold_cap.is_finite() && hold_cap > 0.0) {
            return Err(format!("hold capacitance {hold_cap} F is not a positive number"));
        }
        let unit_side = mim::square_side_for(hold_cap / UNITS_PER_CAPACITOR as f64);
        if !(MIN_UNIT_SIDE..=MAX_UNIT_SIDE).contains(&unit_side) {
            return Err(format!(
                "a hold capacitance of {:.3} pF needs MIM units of {:.2} um, outside {:.1} to {:.1} um",
                hold_cap * 1e12,
                unit_side as f64 / 1000.0,
                MIN_UNIT_SIDE as f64 / 1000.0,
                MAX_UNIT_SIDE as f64 / 1000.0
            ));
        }

        // pick the most nearly square of the grids that hold two blocks a capacitor
        let capacitors = 2 * channels;
        let mut best: Option<(Nm, usize, usize)> = None;
        for blocks in 1..=capacitors {
            if capacitors % blocks != 0 {
                continue;
            }
            let (rows, cols) = (2 * blocks, 2 * (capacitors / blocks));
            let geometry = Geometry::new(unit_side, rows, cols, channels);
            let (width, height) = geometry.outline();
            let misfit = (width - height).abs();
            if best.is_none_or(|(m, _, _)| misfit < m) {
                best = Some((misfit, rows, cols));
            }
        }
        let (_, rows, cols) = best.expect("a grid of one column pair always exists");
        let units = place(rows, cols);
        Ok(Plan { channels, hold_cap, unit_side, rows, cols, units })
    }

    pub fn capacitors(&self) -> usize {
        2 * self.channels
    }

    pub fn geometry(&self) -> Geometry {
        Geometry::new(self.unit_side, self.rows, self.cols, self.channels)
    }

    /// Capacitance of one hold capacitor at the nominal corner
    pub fn capacitance(&self) -> f64 {
        UNITS_PER_CAPACITOR as f64 * mim::unit_capacitance(self.unit_side, self.unit_side)
    }

    pub fn ports(&self) -> Vec<String> {
        ports(self.channels)
    }
}

/// The array's ports for a channel count: each capacitor's top and bottom plate, A before B of
/// every channel, then VSS
pub fn ports(channels: usize) -> Vec<String> {
    let mut ports = Vec::new();
    for index in 0..2 * channels {
        let capacitor = Capacitor::from_index(index);
        ports.push(capacitor.top_net());
        ports.push(capacitor.bottom_net());
    }
    ports.push("VSS".to_string());
    ports
}

/// Units of capacitor `k` fill two rows of one column and the point reflection of those two
/// rows, so that every capacitor's centroid is the array's centre
fn place(rows: usize, cols: usize) -> Vec<PlacedUnit> {
    let blocks = rows / 2;
    let mut units = Vec::new();
    for row in 0..rows + 2 {
        for col in 0..cols + 2 {
            if row == 0 || col == 0 || row == rows + 1 || col == cols + 1 {
                units.push(PlacedUnit { row, col, kind: UnitKind::Dummy, capacitor: None });
            }
        }
    }
    for pair in 0..cols / 2 {
        for block in 0..blocks {
            let capacitor = Some(pair * blocks + block);
            for (row, col) in [(1 + 2 * block, 1 + pair), (2 + 2 * block, 1 + pair)] {
                units.push(PlacedUnit { row, col, kind: UnitKind::Active, capacitor });
                units.push(PlacedUnit {
                    row: rows + 1 - row,
                    col: cols + 1 - col,
                    kind: UnitKind::Active,
                    capacitor,
                });
            }
        }
    }
    units.sort_by_key(|u| (u.row, u.col));
    units
}

/// Coordinates of every part of the array, before the final shift to the origin
///
/// Each channel between two unit columns carries, left to right, a VSS shield and one slot per
/// block of the column on its right. A slot stacks a capacitor's met3 bottom-plate track under
/// its met4 top-plate track. The lowest block takes the leftmost slot, so a block's stubs cross
/// only slots whose tracks start higher up. Shields between slots start where the right slot's
/// track starts.
#[derive(Clone, Debug)]
pub struct Geometry {
    pub side: Nm,
    pub rows: usize,
    pub cols: usize,
    pub capacitors: usize,
    pub row_pitch: Nm,
    pub col_pitch: Nm,
    pub channel: Nm,
    pub slot_pitch: Nm,
    /// Offset of the left shield's left edge and of the first slot's centre from the left column's capm
    pub shield_start: Nm,
    pub slot_start: Nm,
}

impl Geometry {
    pub fn new(side: Nm, rows: usize, cols: usize, channels: usize) -> Geometry {
        let blocks = (rows / 2) as Nm;
        let enclosure = rules::CAPM_MET3_ENCLOSURE;
        let row_gap = [
            rules::CAPM_SPACE,
            rules::CAPM_MET3_SPACE + enclosure,
            rules::CAPM_BOTTOM_PLATE_SPACE + 2 * enclosure,
        ]
        .into_iter()
        .max()
        .unwrap()
            + MARGIN;
        let pad_half = VIA4.size / 2 + VIA4.enclosure_below;
        let clearance = pad_half + rules::metal_space(Layer::Met4) + MARGIN;
        let slot_pitch = rules::on_grid_up(2 * clearance + SHIELD_WIDTH);
        let shield_start = rules::CAPM_MET3_SPACE + MARGIN;
        let slot_start = shield_start + SHIELD_WIDTH + clearance;
        let last_slot = slot_start + (blocks - 1) * slot_pitch;
        let channel = rules::on_grid_up(last_slot + TRACK_WIDTH / 2 + rules::CAPM_MET3_SPACE + MARGIN);
        Geometry {
            side,
            rows,
            cols,
            capacitors: 2 * channels,
            row_pitch: side + rules::on_grid_up(row_gap),
            col_pitch: side + channel,
            channel,
            slot_pitch,
            shield_start,
            slot_start,
        }
    }

    pub fn capm_x(&self, col: usize) -> Nm {
        col as Nm * self.col_pitch
    }

    pub fn capm_y(&self, row: usize) -> Nm {
        row as Nm * self.row_pitch
    }

    /// Right edge of the capm of the column left of the channel that serves `col`
    fn channel_left(&self, col: usize) -> Nm {
        self.capm_x(col) - self.channel
    }

    /// Centre of a block's slot in the channel left of `col`
    pub fn slot_x(&self, col: usize, block: usize) -> Nm {
        self.channel_left(col) + self.slot_start + block as Nm * self.slot_pitch
    }

    /// Centre of the shield left of a block's slot, in the channel left of `col`
    pub fn shield_x(&self, col: usize, block: usize) -> Nm {
        if block == 0 {
            self.channel_left(col) + self.shield_start + SHIELD_WIDTH / 2
        } else {
            self.slot_x(col, block) - self.slot_pitch / 2
        }
    }

    /// Top of the dummy ring's bottom plates
    pub fn units_top(&self) -> Nm {
        self.capm_y(self.rows + 1) + self.side + rules::CAPM_MET3_ENCLOSURE
    }

    /// Centre of the row that holds a capacitor's met5 top-plate bus over its met2 bottom-plate bus
    pub fn bus_y(&self, capacitor: usize) -> Nm {
        self.units_top() + BUS_GAP + BUS_PITCH / 2 + capacitor as Nm * BUS_PITCH
    }

    /// Centre of the met2 line that ties the shields to VSS
    pub fn shield_bus_y(&self) -> Nm {
        self.bus_y(self.capacitors - 1) + BUS_PITCH / 2 + BUS_GAP / 2
    }

    pub fn top(&self) -> Nm {
        self.shield_bus_y() + TRACK_WIDTH / 2 + BUS_GAP + PIN_LENGTH
    }

    /// Width and height of the drawn array
    pub fn outline(&self) -> (Nm, Nm) {
        let width = self.capm_x(self.cols + 1) + self.side + 2 * rules::CAPM_MET3_ENCLOSURE;
        (width, self.top())
    }

    /// Left edge of the met5 ring and of the strap that carries VSS up the left dummy column
    pub fn ring_left(&self) -> Nm {
        self.capm_x(0)
    }
}

/// A met3 track with a met4 track over it
fn stacked(cell: &mut Cell, centre: Nm, width: Nm, bottom: Nm, met3_top: Nm, met4_top: Nm) {
    let (x0, x1) = (centre - width / 2, centre - width / 2 + width);
    cell.add(Layer::Met3, Rect::new(x0, bottom, x1, met3_top));
    cell.add(Layer::Met4, Rect::new(x0, bottom, x1, met4_top));
}

/// The array's layout, with its unit cells
pub fn layout(plan: &Plan) -> Result<Library, String> {
    let geometry = plan.geometry();
    let side = plan.unit_side;
    let unit = mim::mim_unit(UNIT_CELL, side, side, UnitKind::Active)?;
    let dummy = mim::mim_unit(DUMMY_CELL, side, side, UnitKind::Dummy)?;
    let mut top = Cell::new(CELL);
    let (cols, rows) = (plan.cols, plan.rows);
    let blocks = rows / 2;

    // place the units
    for (index, placed) in plan.units.iter().enumerate() {
        let cell = if placed.kind == UnitKind::Dummy { DUMMY_CELL } else { UNIT_CELL };
        let at = Transform::shift(geometry.capm_x(placed.col), geometry.capm_y(placed.row));
        top.place(format!("U{index}"), cell, at);
    }

    // join each active unit's plates to its slot in the channel on its left
    for placed in plan.units.iter().filter(|u| u.kind == UnitKind::Active) {
        let slot = geometry.slot_x(placed.col, (placed.row - 1) / 2) - TRACK_WIDTH / 2;
        let x = geometry.capm_x(placed.col);
        let y = geometry.capm_y(placed.row);
        top.add(Layer::Met3, Rect::new(slot, y + STUB_INSET, x, y + STUB_INSET + STUB_WIDTH));
        top.add(Layer::Met4, Rect::new(slot, y + side - STUB_INSET - STUB_WIDTH, x + STUB_INSET, y + side - STUB_INSET));
    }

    // run each capacitor's slots up to its buses, and bring the left one out as the pins
    let pin_y = geometry.top() - PIN_LENGTH;
    for index in 0..plan.capacitors() {
        let capacitor = Capacitor::from_index(index);
        let members: Vec<&PlacedUnit> = plan.units.iter().filter(|u| u.capacitor == Some(index)).collect();
        let mut columns: Vec<usize> = members.iter().map(|u| u.col).collect();
        columns.sort();
        columns.dedup();
        if columns.len() != 2 {
            return Err(format!("capacitor {} spans {} columns, not 2", capacitor.name(), columns.len()));
        }
        let bus = geometry.bus_y(index);
        let mut centres = Vec::new();
        for (order, &col) in columns.iter().enumerate() {
            let lowest = members.iter().filter(|u| u.col == col).map(|u| u.row).min().unwrap();
            let centre = geometry.slot_x(col, (lowest - 1) / 2);
            let bottom = geometry.capm_y(lowest) + STUB_INSET;
            if order == 0 {
                stacked(&mut top, centre, TRACK_WIDTH, bottom, geometry.top(), geometry.top());
                let pin = Rect::new(centre - TRACK_WIDTH / 2, pin_y, centre + TRACK_WIDTH / 2, geometry.top());
                top.add_pin(capacitor.bottom_net(), Layer::Met3, pin);
                top.add_pin(capacitor.top_net(), Layer::Met4, pin);
            } else {
                stacked(&mut top, centre, TRACK_WIDTH, bottom, bus + TRACK_WIDTH / 2, bus);
            }
            top.add_all(vias::via(&VIA2, centre, bus));
            top.add_all(vias::via(&VIA4, centre, bus));
            centres.push(centre);
        }
        let half = TRACK_WIDTH / 2;
        top.add(Layer::Met2, Rect::new(centres[0] - half, bus - half, centres[1] + half, bus + half));
        let reach = rules::metal_width(Layer::Met5) / 2;
        top.add(Layer::Met5, Rect::new(centres[0] - reach, bus - reach, centres[1] + reach, bus + reach));
    }

    // shield the slots from each other and from the left column, and tie the shields to a met2 line
    let shield_bus = geometry.shield_bus_y();
    let shield_top = shield_bus + TRACK_WIDTH / 2;
    let mut rightmost = 0;
    for col in 1..=cols {
        for block in 0..blocks {
            let centre = geometry.shield_x(col, block);
            let bottom = geometry.capm_y(1 + 2 * block) + STUB_INSET;
            stacked(&mut top, centre, SHIELD_WIDTH, bottom, shield_top, shield_top);
            top.add(Layer::Via3, Rect::centred(centre, shield_bus - 3 * VIA3.size, VIA3.size, VIA3.size));
            top.add(Layer::Via2, Rect::centred(centre, shield_bus, VIA2.size, VIA2.size));
            rightmost = rightmost.max(centre);
        }
    }

    // tie the dummies to a met5 ring that carries VSS up the left column
    let left = geometry.ring_left();
    let right = geometry.capm_x(cols + 1) + side;
    let bottom_y = geometry.capm_y(0) + side / 2;
    let top_y = geometry.capm_y(rows + 1) + side / 2;
    let half = RING_WIDTH / 2;
    top.add(Layer::Met5, Rect::new(left, bottom_y - half, right, bottom_y + half));
    top.add(Layer::Met5, Rect::new(left, top_y - half, right, top_y + half));
    top.add(Layer::Met5, Rect::new(left, bottom_y - half, left + RING_WIDTH, top_y + half));
    top.add(Layer::Met5, Rect::new(right - RING_WIDTH, bottom_y - half, right, top_y + half));
    top.add(Layer::Met5, Rect::new(left, top_y, left + RING_WIDTH, geometry.top()));
    top.add_pin("VSS", Layer::Met5, Rect::new(left, geometry.top() - 2 * PIN_LENGTH, left + RING_WIDTH, geometry.top()));
    for placed in plan.units.iter().filter(|u| u.kind == UnitKind::Dummy) {
        let x = geometry.capm_x(placed.col);
        let y = geometry.capm_y(placed.row);
        let (cx, cy) = if placed.col == 0 {
            (left + half, y + side / 2)
        } else if placed.col == cols + 1 {
            (right - half, y + side / 2)
        } else {
            (x + side / 2, y + side / 2)
        };
        top.add(Layer::Via4, Rect::centred(cx, cy, VIA4.size, VIA4.size));
    }
    let half_track = TRACK_WIDTH / 2;
    top.add(Layer::Met2, Rect::new(left + half - half_track, shield_bus - half_track, rightmost + half_track, shield_bus + half_track));
    top.add_all(vias::stack(Layer::Met2, Layer::Met5, left + half, shield_bus)?);

    // move the lower left corner to the origin
    let mut library = Library { cells: vec![top, unit, dummy] };
    library.move_to_origin(CELL)?;
    Ok(library)
}

/// The array's schematic: every unit as a kit MIM device, top plate first
pub fn schematic(plan: &Plan) -> Subckt {
    let mut subckt = Subckt::new(CELL, plan.ports());
    let size = format!("{:.3}", plan.unit_side as f64 / 1000.0);
    let params = vec![("W".to_string(), size.clone()), ("L".to_string(), size)];
    for index in 0..plan.capacitors() {
        let capacitor = Capacitor::from_index(index);
        let members = plan.units.iter().filter(|u| u.capacitor == Some(index));
        for (number, _) in members.enumerate() {
            subckt.devices.push(Device {
                name: format!("X{}_{number}", capacitor.name()),
                nodes: vec![capacitor.top_net(), capacitor.bottom_net()],
                model: MIM_MODEL.to_string(),
                params: params.clone(),
            });
        }
    }
    let dummies = plan.units.iter().filter(|u| u.kind == UnitKind::Dummy);
    for (number, _) in dummies.enumerate() {
        subckt.devices.push(Device {
            name: format!("XDUMMY_{number}"),
            nodes: vec!["VSS".to_string(), "VSS".to_string()],
            model: MIM_MODEL.to_string(),
            params: params.clone(),
        });
    }
    subckt
}

/// The array's views, its capacitors sized to the AMU's hold capacitance
pub fn build(inputs: &Inputs, _built: &[Views]) -> Result<Views, String> {
    let hold_cap = inputs.sizes.amu.as_ref().map(|a| a.hold_cap).ok_or("the sizes hold no AMU; run panramp size again")?;
    let plan = Plan::new(inputs.channels, hold_cap)?;
    let library = layout(&plan)?;
    let title = format!(
        "{CELL}: hold-capacitor array, {} channels, {UNITS_PER_CAPACITOR} units of {:.2} um a capacitor ({:.3} pF nominal)",
        plan.channels,
        plan.unit_side as f64 / 1000.0,
        plan.capacitance() * 1e12
    );
    let bbox = library.bounding_box(CELL)?;
    let summary = format!(
        "{CELL}: {} channels, {} x {} active units in a dummy ring, {:.1} x {:.1} um, {:.3} pF a capacitor",
        plan.channels,
        plan.cols,
        plan.rows,
        bbox.width() as f64 / 1000.0,
        bbox.height() as f64 / 1000.0,
        plan.capacitance() * 1e12
    );
    Views::drawn(CELL, schematic(&plan).to_spice(&title), library, summary)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn centroid_offset(plan: &Plan, index: usize) -> (f64, f64) {
        let members: Vec<_> = plan.units.iter().filter(|u| u.capacitor == Some(index)).collect();
        let n = members.len() as f64;
        let row = members.iter().map(|u| u.row as f64).sum::<f64>() / n;
        let col = members.iter().map(|u| u.col as f64).sum::<f64>() / n;
        (row - (plan.rows + 1) as f64 / 2.0, col - (plan.cols + 1) as f64 / 2.0)
    }

    #[test]
    fn every_channel_count_places_a_common_centroid() {
        for channels in MIN_CHANNELS..=MAX_CHANNELS {
            let plan = Plan::new(channels, DEFAULT_HOLD_CAP).unwrap();
            assert_eq!(plan.units.len(), (plan.rows + 2) * (plan.cols + 2));
            for index in 0..plan.capacitors() {
                let count = plan.units.iter().filter(|u| u.capacitor == Some(index)).count();
                assert_eq!(count, UNITS_PER_CAPACITOR);
                assert_eq!(centroid_offset(&plan, index), (0.0, 0.0), "{channels} channels, capacitor {index}");
            }
            let mut cells: Vec<_> = plan.units.iter().map(|u| (u.row, u.col)).collect();
            cells.dedup();
            assert_eq!(cells.len(), plan.units.len());
        }
    }

    #[test]
    fn channel_count_outside_range_is_refused() {
        assert!(Plan::new(0, DEFAULT_HOLD_CAP).is_err());
        assert!(Plan::new(17, DEFAULT_HOLD_CAP).is_err());
        assert!(Plan::new(3, 0.01e-12).is_err());
        assert!(Plan::new(3, f64::NAN).is_err());
    }

    #[test]
    fn default_capacitor_is_two_picofarads() {
        let plan = Plan::new(3, DEFAULT_HOLD_CAP).unwrap();
        assert!((plan.capacitance() - 2.0e-12).abs() < 0.01e-12);
    }

    #[test]
    fn schematic_has_a_device_per_unit() {
        let plan = Plan::new(2, DEFAULT_HOLD_CAP).unwrap();
        let subckt = schematic(&plan);
        assert_eq!(subckt.devices.len(), plan.units.len());
        assert_eq!(subckt.ports.len(), 4 * 2 + 1);
        assert!(subckt.devices.iter().all(|d| d.nodes.len() == 2));
    }
}
