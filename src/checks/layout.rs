//! Layout check of a capacitor array

use std::collections::{BTreeMap, HashMap};
use std::fmt::Write;

use crate::layout::gds::FlatLayout;
use crate::layout::geometry::{Nm, Rect};
use crate::layout::rules::Layer;

/// Largest distance, on either axis, of a capacitor's centroid from the array's centre
pub const CENTROID_TOLERANCE: Nm = 50;
pub const GROUND: &str = "VSS";

#[derive(Clone, Debug, PartialEq)]
pub struct Unit {
    pub capm: Rect,
    pub top: Option<String>,
    pub bottom: Option<String>,
    pub dummy: bool,
    /// Grid column and row, counted from the lower left unit
    pub col: usize,
    pub row: usize,
}

#[derive(Clone, Debug, PartialEq)]
pub struct CapacitorCentroid {
    pub name: String,
    pub units: usize,
    pub area: i128,
    /// Offset of the centroid from the array's centre, in nm
    pub dx: f64,
    pub dy: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Report {
    pub cell: String,
    pub units: Vec<Unit>,
    pub cols: usize,
    pub rows: usize,
    pub capacitors: Vec<CapacitorCentroid>,
    pub failures: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty()
    }

    /// Largest centroid offset on either axis, with the capacitor that has it
    pub fn worst_centroid(&self) -> Option<(&str, f64)> {
        self.capacitors
            .iter()
            .map(|c| (c.name.as_str(), c.dx.abs().max(c.dy.abs())))
            .fold(None, |worst, (name, offset)| match worst {
                Some((_, w)) if w >= offset => worst,
                _ => Some((name, offset)),
            })
    }

    pub fn summary(&self) -> String {
        let mut text = String::new();
        let dummies = self.units.iter().filter(|u| u.dummy).count();
        writeln!(
            text,
            "{}: {} units on a {} x {} grid, {} active in {} capacitors, {} dummies",
            self.cell,
            self.units.len(),
            self.cols,
            self.rows,
            self.units.len() - dummies,
            self.capacitors.len(),
            dummies
        )
        .unwrap();
        for c in &self.capacitors {
            writeln!(
                text,
                "  {:<10} {} units, {:.1} um2, centroid offset x {:+.1} nm, y {:+.1} nm",
                c.name,
                c.units,
                c.area as f64 * 1e-6,
                c.dx,
                c.dy
            )
            .unwrap();
        }
        if let Some((name, offset)) = self.worst_centroid() {
            writeln!(text, "  worst centroid offset {offset:.1} nm ({name}), tolerance {CENTROID_TOLERANCE} nm").unwrap();
        }
        for failure in &self.failures {
            writeln!(text, "FAIL {failure}").unwrap();
        }
        writeln!(text, "{}", verdict(self.passed())).unwrap();
        text
    }
}

/// Last line of every layout check's summary
pub fn verdict(passed: bool) -> &'static str {
    if passed {
        "layout check PASS"
    } else {
        "layout check FAIL"
    }
}

/// Union-find over the shapes of a layout and the conducting pieces cut from them
pub(crate) struct Nets {
    parent: Vec<usize>,
}

impl Nets {
    pub(crate) fn new(count: usize) -> Nets {
        Nets { parent: (0..count).collect() }
    }

    pub(crate) fn find(&mut self, mut item: usize) -> usize {
        while self.parent[item] != item {
            self.parent[item] = self.parent[self.parent[item]];
            item = self.parent[item];
        }
        item
    }

    pub(crate) fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.find(a), self.find(b));
        if a != b {
            self.parent[a] = b;
        }
    }
}

/// True where the two share area, not only an edge
pub(crate) fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn at_um(rect: &Rect) -> String {
    format!("({:.3}, {:.3}) um", rect.x0 as f64 / 1000.0, rect.y0 as f64 / 1000.0)
}

/// Parts of `base` that no cutter covers, as rectangles that touch where the parts are joined
fn pieces(base: &Rect, cutters: &[Rect]) -> Vec<Rect> {
    let cutters: Vec<Rect> = cutters
        .iter()
        .filter(|c| overlaps(c, base))
        .map(|c| Rect::new(c.x0.max(base.x0), c.y0.max(base.y0), c.x1.min(base.x1), c.y1.min(base.y1)))
        .collect();
    if cutters.is_empty() {
        return vec![*base];
    }
    let mut xs: Vec<Nm> = cutters.iter().flat_map(|c| [c.x0, c.x1]).chain([base.x0, base.x1]).collect();
    let mut ys: Vec<Nm> = cutters.iter().flat_map(|c| [c.y0, c.y1]).chain([base.y0, base.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();

    // merge the free cells of each row into runs
    let mut out = Vec::new();
    for row in ys.windows(2) {
        let mut run: Option<(Nm, Nm)> = None;
        for col in xs.windows(2) {
            let cell = Rect::new(col[0], row[0], col[1], row[1]);
            let free = !cutters.iter().any(|c| c.contains(&cell));
            run = match (run, free) {
                (Some((x0, _)), true) => Some((x0, col[1])),
                (None, true) => Some((col[0], col[1])),
                (Some((x0, x1)), false) => {
                    out.push(Rect::new(x0, row[0], x1, row[1]));
                    None
                }
                (None, false) => None,
            };
        }
        if let Some((x0, x1)) = run {
            out.push(Rect::new(x0, row[0], x1, row[1]));
        }
    }
    out
}

/// Nodes of one layer sorted by their left edge, to find the nodes near a rectangle quickly
struct Column {
    nodes: Vec<usize>,
    left: Vec<Nm>,
    widest: Nm,
}

impl Column {
    fn new(mut nodes: Vec<usize>, rects: &[Rect]) -> Column {
        nodes.sort_by_key(|&n| rects[n].x0);
        let left = nodes.iter().map(|&n| rects[n].x0).collect();
        let widest = nodes.iter().map(|&n| rects[n].width()).max().unwrap_or(0);
        Column { nodes, left, widest }
    }

    /// Nodes whose span in x can meet [x0, x1]
    fn near(&self, x0: Nm, x1: Nm) -> &[usize] {
        let first = self.left.partition_point(|&l| l < x0 - self.widest);
        let last = self.left.partition_point(|&l| l <= x1);
        &self.nodes[first..last.max(first)]
    }
}

/// A conducting piece of diffusion or poly, cut from the shape at index `shape`, and its node
#[derive(Clone, Debug, PartialEq)]
pub(crate) struct Piece {
    pub layer: Layer,
    pub shape: usize,
    pub rect: Rect,
    pub node: usize,
}

/// Connectivity from the taps and diffusion up to met5 and capm: joins shapes on one layer that
/// touch, and the shapes that a contact or via cut lands on. Diffusion is cut by the gates over
/// it and poly by resistor bodies, so that a transistor or resistor does not short its
/// terminals. A via3 cut inside capm joins capm, not met3, to met4. The nets hold a node for
/// every shape, in the layout's order, followed by the conducting pieces of diffusion and poly.
pub(crate) fn connect(layout: &FlatLayout, failures: &mut Vec<String>) -> Nets {
    connect_pieces(layout, failures).0
}

/// The nets of `connect`, with the pieces of diffusion and poly that they hold
pub(crate) fn connect_pieces(layout: &FlatLayout, failures: &mut Vec<String>) -> (Nets, Vec<Piece>) {
    let shapes = &layout.shapes;
    let mut rects: Vec<Rect> = shapes.iter().map(|s| s.rect).collect();
    let mut by_layer: HashMap<Layer, Vec<usize>> = HashMap::new();
    for (index, shape) in shapes.iter().enumerate() {
        by_layer.entry(shape.layer).or_default().push(index);
    }
    let of = |layer: Layer| -> Vec<Rect> {
        shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect()
    };

    // cut diffusion at the gates and poly at resistor bodies
    let mut conducting: HashMap<Layer, Vec<usize>> = HashMap::new();
    let mut parts: Vec<Piece> = Vec::new();
    for (layer, cutters) in [(Layer::Diff, of(Layer::Poly)), (Layer::Poly, of(Layer::PolyRes))] {
        let members = by_layer.get(&layer).cloned().unwrap_or_default();
        for index in members {
            for piece in pieces(&shapes[index].rect, &cutters) {
                conducting.entry(layer).or_default().push(rects.len());
                parts.push(Piece { layer, shape: index, rect: piece, node: rects.len() });
                rects.push(piece);
            }
        }
    }
    let mut nets = Nets::new(rects.len());
    let empty = Vec::new();
    let on = |layer: Layer| -> &Vec<usize> {
        match layer {
            Layer::Diff | Layer::Poly => conducting.get(&layer).unwrap_or(&empty),
            _ => by_layer.get(&layer).unwrap_or(&empty),
        }
    };
    let conductors = [
        Layer::Tap,
        Layer::Diff,
        Layer::Poly,
        Layer::Li,
        Layer::Met1,
        Layer::Met2,
        Layer::Met3,
        Layer::Met4,
        Layer::Met5,
        Layer::Capm,
    ];
    let columns: HashMap<Layer, Column> = conductors.iter().map(|&l| (l, Column::new(on(l).clone(), &rects))).collect();

    // join touching shapes of one layer
    for layer in conductors {
        let column = &columns[&layer];
        for (k, &a) in column.nodes.iter().enumerate() {
            for &b in &column.nodes[k + 1..] {
                if rects[b].x0 > rects[a].x1 {
                    break;
                }
                if rects[a].touches(&rects[b]) {
                    nets.join(a, b);
                }
            }
        }
    }

    // contacts and via1 join whatever they overlap below and above
    for (cut_layer, below, above) in [
        (Layer::Licon, &[Layer::Tap, Layer::Diff, Layer::Poly][..], Layer::Li),
        (Layer::Mcon, &[Layer::Li][..], Layer::Met1),
        (Layer::Via1, &[Layer::Met1][..], Layer::Met2),
    ] {
        for &cut in on(cut_layer) {
            let rect = rects[cut];
            let touching = |layer: Layer| -> Vec<usize> {
                columns[&layer].near(rect.x0, rect.x1).iter().copied().filter(|&m| overlaps(&rects[m], &rect)).collect()
            };
            let lower: Vec<usize> = below.iter().flat_map(|&l| touching(l)).collect();
            let upper = touching(above);
            if lower.is_empty() {
                let names: Vec<String> = below.iter().map(|l| format!("{l:?}")).collect();
                failures.push(format!("{cut_layer:?} cut at {} lands on no {}", at_um(&rect), names.join(" or ")));
            }
            if upper.is_empty() {
                failures.push(format!("{cut_layer:?} cut at {} has no {above:?} over it", at_um(&rect)));
            }
            for m in lower.into_iter().chain(upper) {
                nets.join(cut, m);
            }
        }
    }

    // upper vias must sit wholly inside the metal below and above
    for (cut_layer, below, above) in [
        (Layer::Via2, Layer::Met2, Layer::Met3),
        (Layer::Via3, Layer::Met3, Layer::Met4),
        (Layer::Via4, Layer::Met4, Layer::Met5),
    ] {
        for &cut in on(cut_layer) {
            let rect = rects[cut];
            let in_capm = columns[&Layer::Capm].near(rect.x0, rect.x1).iter().any(|&c| overlaps(&rects[c], &rect));
            let lower = if cut_layer == Layer::Via3 && in_capm { Layer::Capm } else { below };
            for layer in [lower, above] {
                let landing: Vec<usize> =
                    columns[&layer].near(rect.x0, rect.x1).iter().copied().filter(|&m| rects[m].contains(&rect)).collect();
                if landing.is_empty() {
                    failures.push(format!(
                        "{cut_layer:?} cut at ({:.3}, {:.3}) um has no {layer:?} over it",
                        rect.x0 as f64 / 1000.0,
                        rect.y0 as f64 / 1000.0
                    ));
                }
                for m in landing {
                    nets.join(cut, m);
                }
            }
        }
    }
    (nets, parts)
}

/// The shape that holds each label, if any
pub(crate) fn holders(layout: &FlatLayout) -> Vec<Option<usize>> {
    layout
        .labels
        .iter()
        .map(|label| {
            layout
                .shapes
                .iter()
                .position(|s| s.layer == label.layer && s.rect.contains_point(label.x, label.y))
        })
        .collect()
}

/// Name the nets from their labels, and report labels on no metal and shorted nets. A net takes
/// the names of its shallowest labels, because a placed cell's ports may meet under the names
/// of the level above (a tiled top's ramp RAMP is its row's BUS).
pub(crate) fn name_nets(layout: &FlatLayout, nets: &mut Nets, failures: &mut Vec<String>) -> HashMap<usize, String> {
    let mut found: HashMap<usize, Vec<(usize, &str)>> = HashMap::new();
    let mut order: Vec<usize> = Vec::new();
    for (label, holder) in layout.labels.iter().zip(holders(layout)) {
        let Some(holder) = holder else {
            failures.push(format!("label {} on {:?} is on no metal", label.text, label.layer));
            continue;
        };
        let net = nets.find(holder);
        if !found.contains_key(&net) {
            order.push(net);
        }
        found.entry(net).or_default().push((label.depth, label.text.as_str()));
    }
    let mut names: HashMap<usize, String> = HashMap::new();
    for net in order {
        let labels = &found[&net];
        let shallowest = labels.iter().map(|(depth, _)| *depth).min().unwrap_or(0);
        let mut texts = labels.iter().filter(|(depth, _)| *depth == shallowest).map(|(_, text)| *text);
        let first = texts.next().unwrap_or_default();
        for other in texts {
            if other != first {
                failures.push(format!("nets {first} and {other} are shorted"));
            }
        }
        names.insert(net, first.to_string());
    }
    names
}

/// Group sorted coordinates that lie within `gap` of their neighbour, and give each value its group
fn clusters(values: &[Nm], gap: Nm) -> (usize, Vec<usize>) {
    let mut sorted: Vec<Nm> = values.to_vec();
    sorted.sort();
    sorted.dedup();
    let mut group_of: BTreeMap<Nm, usize> = BTreeMap::new();
    let mut group = 0;
    for (k, value) in sorted.iter().enumerate() {
        if k > 0 && value - sorted[k - 1] > gap {
            group += 1;
        }
        group_of.insert(*value, group);
    }
    let count = if sorted.is_empty() { 0 } else { group + 1 };
    (count, values.iter().map(|v| group_of[v]).collect())
}

/// Check a flattened array: every active unit has a unit on each side, the outer ring is all
/// dummies with both plates on VSS, and every capacitor's centroid is at the array's centre
pub fn check(layout: &FlatLayout) -> Report {
    let mut report = Report { cell: layout.cell.clone(), ..Report::default() };
    let failures = &mut report.failures;
    let mut nets = connect(layout, failures);
    let shapes = &layout.shapes;
    let names = name_nets(layout, &mut nets, failures);

    // find each unit's plates
    let mut units = Vec::new();
    for (index, shape) in shapes.iter().enumerate().filter(|(_, s)| s.layer == Layer::Capm) {
        let capm = shape.rect;
        let at = format!("({:.3}, {:.3}) um", capm.x0 as f64 / 1000.0, capm.y0 as f64 / 1000.0);
        let top = names.get(&nets.find(index)).cloned();
        let plate = shapes.iter().position(|s| s.layer == Layer::Met3 && s.rect.contains(&capm));
        let bottom = match plate {
            Some(plate) => names.get(&nets.find(plate)).cloned(),
            None => {
                failures.push(format!("capm at {at} has no met3 plate under it"));
                None
            }
        };
        if plate.is_some_and(|p| nets.find(p) == nets.find(index)) && top.as_deref() != Some(GROUND) {
            failures.push(format!("unit at {at} has its plates shorted to each other"));
        }
        let dummy = top.as_deref() == Some(GROUND) && bottom.as_deref() == Some(GROUND);
        if !dummy {
            match (&top, &bottom) {
                (Some(t), Some(b)) if t != GROUND && b != GROUND => {}
                _ => failures.push(format!(
                    "unit at {at} has plates on {} and {}; a unit is active (two signal nets) or a dummy (both on {GROUND})",
                    top.as_deref().unwrap_or("no named net"),
                    bottom.as_deref().unwrap_or("no named net")
                )),
            }
        }
        units.push(Unit { capm, top, bottom, dummy, col: 0, row: 0 });
    }
    if units.is_empty() {
        failures.push("the layout has no capm".to_string());
        report.units = units;
        return report;
    }

    // place the units on a grid
    let narrowest = units.iter().map(|u| u.capm.width().min(u.capm.height())).min().unwrap();
    let xs: Vec<Nm> = units.iter().map(|u| u.capm.centre2().0).collect();
    let ys: Vec<Nm> = units.iter().map(|u| u.capm.centre2().1).collect();
    let (cols, col_of) = clusters(&xs, narrowest);
    let (rows, row_of) = clusters(&ys, narrowest);
    let mut grid: HashMap<(usize, usize), usize> = HashMap::new();
    for (index, unit) in units.iter_mut().enumerate() {
        unit.col = col_of[index];
        unit.row = row_of[index];
        if grid.insert((unit.col, unit.row), index).is_some() {
            failures.push(format!("two units share grid place ({}, {})", unit.col, unit.row));
        }
    }

    // the outer ring must be complete and all dummies
    for col in 0..cols {
        for row in 0..rows {
            if col != 0 && row != 0 && col != cols - 1 && row != rows - 1 {
                continue;
            }
            match grid.get(&(col, row)) {
                None => failures.push(format!("the outer ring has no unit at grid place ({col}, {row})")),
                Some(&index) if !units[index].dummy => {
                    failures.push(format!("the outer ring holds an active unit at grid place ({col}, {row})"))
                }
                _ => {}
            }
        }
    }

    // every active unit needs a unit on each side
    for unit in units.iter().filter(|u| !u.dummy) {
        let (col, row) = (unit.col as i64, unit.row as i64);
        for (side, dc, dr) in [("left", -1, 0), ("right", 1, 0), ("below", 0, -1), ("above", 0, 1)] {
            let (c, r) = (col + dc, row + dr);
            let present = c >= 0 && r >= 0 && grid.contains_key(&(c as usize, r as usize));
            if !present {
                failures.push(format!("active unit at grid place ({col}, {row}) has no unit {side} it"));
            }
        }
    }

    // each capacitor's centroid against the array's centre
    let bbox = units.iter().skip(1).fold(units[0].capm, |b, u| b.union(&u.capm));
    let (centre_x, centre_y) = (bbox.centre2().0 as f64 / 2.0, bbox.centre2().1 as f64 / 2.0);
    let mut capacitors: BTreeMap<String, (usize, i128, f64, f64)> = BTreeMap::new();
    for unit in units.iter().filter(|u| !u.dummy) {
        let (Some(top), Some(bottom)) = (&unit.top, &unit.bottom) else { continue };
        let entry = capacitors.entry(format!("{top}/{bottom}")).or_insert((0, 0, 0.0, 0.0));
        let area = unit.capm.area();
        let (cx2, cy2) = unit.capm.centre2();
        entry.0 += 1;
        entry.1 += area;
        entry.2 += area as f64 * cx2 as f64 / 2.0;
        entry.3 += area as f64 * cy2 as f64 / 2.0;
    }
    for (name, (count, area, mx, my)) in capacitors {
        let dx = mx / area as f64 - centre_x;
        let dy = my / area as f64 - centre_y;
        for (axis, offset) in [("x", dx), ("y", dy)] {
            if offset.abs() > CENTROID_TOLERANCE as f64 {
                failures.push(format!(
                    "capacitor {name} has its centroid {offset:+.1} nm off the array centre in {axis}, over the {CENTROID_TOLERANCE} nm tolerance"
                ));
            }
        }
        report.capacitors.push(CapacitorCentroid { name, units: count, area, dx, dy });
    }
    if report.capacitors.is_empty() {
        report.failures.push("the layout has no active unit".to_string());
    }
    if let Some(first) = report.capacitors.first() {
        let area = first.area;
        for c in &report.capacitors {
            if c.area != area {
                report.failures.push(format!(
                    "capacitor {} has {:.2} um2 of capm and {} has {:.2} um2",
                    c.name,
                    c.area as f64 * 1e-6,
                    first.name,
                    area as f64 * 1e-6
                ));
            }
        }
    }
    report.units = units;
    report.cols = cols;
    report.rows = rows;
    report
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn shallowest_labels_name_a_net_in_either_order() {
        use crate::layout::gds::Label;
        use crate::layout::geometry::Shape;
        let metal = Shape { layer: Layer::Met1, rect: Rect::new(0, 0, 1000, 1000) };
        let label = |text: &str, depth: usize| Label { text: text.into(), layer: Layer::Met1, x: 500, y: 500, depth };
        for labels in [vec![label("RAMP", 1), label("bus", 0)], vec![label("bus", 0), label("RAMP", 1)]] {
            let layout = FlatLayout { cell: "top".into(), shapes: vec![metal.clone()], labels, placed: vec![] };
            let mut failures = Vec::new();
            let mut nets = connect(&layout, &mut failures);
            let names = name_nets(&layout, &mut nets, &mut failures);
            assert!(failures.is_empty(), "{failures:?}");
            assert_eq!(names.values().collect::<Vec<_>>(), ["bus"]);
        }
        let layout = FlatLayout { cell: "top".into(), shapes: vec![metal], labels: vec![label("bus", 0), label("ramp", 0)], placed: vec![] };
        let mut failures = Vec::new();
        let mut nets = connect(&layout, &mut failures);
        name_nets(&layout, &mut nets, &mut failures);
        assert_eq!(failures, ["nets bus and ramp are shorted"]);
    }

    #[test]
    fn clusters_tolerate_small_shifts() {
        let (count, groups) = clusters(&[0, 10_000, 10_200, 20_000, 0], 5000);
        assert_eq!(count, 3);
        assert_eq!(groups, vec![0, 1, 1, 2, 0]);
    }

    #[test]
    fn gates_split_the_diffusion_under_them() {
        let diff = Rect::new(0, 0, 1000, 400);
        let gates = [Rect::new(300, -100, 450, 500), Rect::new(600, -100, 750, 500)];
        assert_eq!(pieces(&diff, &gates), vec![Rect::new(0, 0, 300, 400), Rect::new(450, 0, 600, 400), Rect::new(750, 0, 1000, 400)]);
        let notch = [Rect::new(300, 200, 450, 500)];
        let parts = pieces(&diff, &notch);
        assert_eq!(parts.iter().map(|p| p.area()).sum::<i128>(), diff.area() - 150 * 200);
        assert!(parts[1..].iter().all(|part| part.touches(&parts[0])));
    }

    #[test]
    fn worst_centroid_is_the_largest_in_either_order() {
        let c = |name: &str, dx: f64, dy: f64| CapacitorCentroid { name: name.into(), units: 4, area: 1, dx, dy };
        let mut report = Report { capacitors: vec![c("a", 30.0, -10.0), c("b", 5.0, -60.0)], ..Report::default() };
        assert_eq!(report.worst_centroid(), Some(("b", 60.0)));
        report.capacitors.reverse();
        assert_eq!(report.worst_centroid(), Some(("b", 60.0)));
    }
}
