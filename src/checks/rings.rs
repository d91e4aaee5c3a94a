//! Guard-ring check

use std::collections::BTreeSet;
use std::fmt::Write;
use std::ops::Range;
use std::str::FromStr;

use super::layout::{connect, holders, name_nets, overlaps, verdict, Nets};
use crate::layout::gds::{FlatLayout, Placed, Watch};
use crate::layout::geometry::{Nm, Rect, Shape};
use crate::layout::guard::RingKind;
use crate::layout::rules::Layer;

/// Offending shapes named in one failure before the rest are only counted
const NAMED: usize = 3;

/// A ring to look for: its kind and the net that it must be tied to
#[derive(Clone, Debug, PartialEq)]
pub struct RingSpec {
    pub kind: RingKind,
    pub net: String,
}

impl FromStr for RingSpec {
    type Err = String;

    fn from_str(text: &str) -> Result<RingSpec, String> {
        let (kind, net) = text
            .split_once(':')
            .ok_or_else(|| format!("ring {text:?} is not KIND:NET (p:VSS or n:VDDA)"))?;
        let kind = match kind.to_ascii_lowercase().as_str() {
            "p" => RingKind::P,
            "n" => RingKind::N,
            _ => return Err(format!("ring {text:?} has kind {kind:?}; the kinds are p and n")),
        };
        if net.is_empty() || net.chars().any(char::is_whitespace) {
            return Err(format!("ring {text:?} names no net"));
        }
        Ok(RingSpec { kind, net: net.to_string() })
    }
}

impl RingSpec {
    fn letter(&self) -> &'static str {
        match self.kind {
            RingKind::P => "p",
            RingKind::N => "n",
        }
    }

    fn implant(&self) -> Layer {
        match self.kind {
            RingKind::P => Layer::Psdm,
            RingKind::N => Layer::Nsdm,
        }
    }

    fn tap(&self) -> &'static str {
        match self.kind {
            RingKind::P => "p+ tap",
            RingKind::N => "n+ tap",
        }
    }

    /// What must lie inside the ring, for the summary
    fn inside_what(&self) -> &'static str {
        match self.kind {
            RingKind::P => "diff, poly and capm shapes",
            RingKind::N => "p+ diff shapes",
        }
    }
}

/// Parse the rings of the command line, each kind once
pub fn parse_rings(texts: &[String]) -> Result<Vec<RingSpec>, String> {
    let mut rings: Vec<RingSpec> = Vec::new();
    for text in texts {
        let ring: RingSpec = text.parse()?;
        if rings.iter().any(|r| r.kind == ring.kind) {
            return Err(format!("--ring {} is given twice", ring.letter()));
        }
        rings.push(ring);
    }
    Ok(rings)
}

/// Cells that the analog ring must hold, and cells that must lie wholly outside it
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Analog {
    pub enclose: Vec<String>,
    pub outside: Vec<String>,
}

impl Analog {
    /// Take the cells of the command line, each once, with the rings that must hold them
    pub fn new(enclose: &[String], outside: &[String], rings: &[RingSpec]) -> Result<Analog, String> {
        let mut seen: Vec<(&str, &str)> = Vec::new();
        for (option, names) in [("--enclose", enclose), ("--outside", outside)] {
            for name in names {
                if name.is_empty() || name.chars().any(char::is_whitespace) {
                    return Err(format!("{option} {name:?} is not a cell name"));
                }
                match seen.iter().find(|(_, seen)| seen == name) {
                    Some((first, _)) if *first == option => return Err(format!("{option} {name} is given twice")),
                    Some(_) => return Err(format!("cell {name} is given to both --enclose and --outside")),
                    None => seen.push((option, name)),
                }
            }
        }
        if !enclose.is_empty() && rings.is_empty() {
            return Err("--enclose needs --ring KIND:NET, the ring that must hold the cells (p:VSS)".to_string());
        }
        if !outside.is_empty() && enclose.is_empty() {
            return Err("--outside needs --enclose, because the cells outside are kept clear of the ring that holds the --enclose cells".to_string());
        }
        Ok(Analog { enclose: enclose.to_vec(), outside: outside.to_vec() })
    }

    /// What the GDS reader must note, and what it must leave unread
    pub fn watch(&self) -> Watch {
        Watch { flattened: self.enclose.clone(), boxed: self.outside.clone() }
    }
}

/// Names as a list in a sentence: ramp, holdcaps and amu_array
fn listed(names: &[String]) -> String {
    match names {
        [] => String::new(),
        [one] => one.clone(),
        [rest @ .., last] => format!("{} and {last}", rest.join(", ")),
    }
}

/// How the loops of one kind hold the placements of the --enclose cells
#[derive(Clone, Debug, PartialEq)]
pub struct AnalogRing {
    /// Index in the loops of the one that holds the most of them, where any holds one
    pub ring: Option<usize>,
    pub held: usize,
    pub placed: usize,
    /// Placements of the --outside cells that lie clear of that loop, and all of them
    pub clear: usize,
    pub outside: usize,
}

/// One loop of a ring's tap, or the largest tap of its kind where none closes
#[derive(Clone, Debug, PartialEq)]
pub struct Loop {
    /// Area of the loop's tap, in nm2
    pub tap_area: i128,
    /// Bounding box of the hole, where the tap closes
    pub hole: Option<Rect>,
    /// Labels that the loop's net reaches
    pub tie: Vec<String>,
}

/// Every loop of one kind of ring, and the shapes that they guard
#[derive(Clone, Debug, PartialEq)]
pub struct RingResult {
    pub spec: RingSpec,
    pub loops: Vec<Loop>,
    pub checked: usize,
    pub inside: usize,
    /// Where --enclose names cells
    pub analog: Option<AnalogRing>,
}

impl RingResult {
    fn closed(&self) -> usize {
        self.loops.iter().filter(|l| l.hole.is_some()).count()
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct RingReport {
    pub cell: String,
    pub analog: Analog,
    pub rings: Vec<RingResult>,
    pub failures: Vec<String>,
}

/// Tap, hole and tie of a loop, with the hole's corner where `placed` asks for it
fn loop_text(ring: &Loop, placed: bool) -> String {
    let closed = match ring.hole {
        Some(hole) => {
            let at = if placed { format!(" at {}", at_um(&hole)) } else { String::new() };
            format!("closed around {:.1} x {:.1} um{at}", hole.width() as f64 / 1000.0, hole.height() as f64 / 1000.0)
        }
        None => "open".to_string(),
    };
    let tie = if ring.tie.is_empty() { "tied to no labelled net".to_string() } else { format!("tied to {}", ring.tie.join(", ")) };
    format!("tap {:.2} um2, {closed}, {tie}", ring.tap_area as f64 * 1e-6)
}

impl RingReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && !self.rings.is_empty()
    }

    /// The summary without its closing verdict
    pub fn details(&self) -> String {
        let mut text = String::new();
        let count: usize = self.rings.iter().map(|r| r.loops.len()).sum();
        writeln!(text, "{}: {count} guard {}", self.cell, if count == 1 { "ring" } else { "rings" }).unwrap();
        for ring in &self.rings {
            let (letter, net, what) = (ring.spec.letter(), &ring.spec.net, ring.spec.inside_what());
            match ring.loops.as_slice() {
                [] => writeln!(text, "  {letter} ring on {net}: no tap").unwrap(),
                [one] => {
                    let inside = match one.hole {
                        Some(_) => format!("{} of {} {what} inside", ring.inside, ring.checked),
                        None => format!("{what} not checked"),
                    };
                    writeln!(text, "  {letter} ring on {net}: {}, {inside}", loop_text(one, false)).unwrap();
                }
                many => {
                    writeln!(text, "  {} {letter} rings on {net}: {} of {} {what} inside one of them", many.len(), ring.inside, ring.checked).unwrap();
                    for (k, one) in many.iter().enumerate() {
                        let analog = if ring.analog.as_ref().is_some_and(|a| a.ring == Some(k)) { " (the analog ring)" } else { "" };
                        writeln!(text, "    {letter} ring {} of {}{analog}: {}", k + 1, many.len(), loop_text(one, true)).unwrap();
                    }
                }
            }
            if let Some(analog) = &ring.analog {
                writeln!(text, "  {}", self.analog_text(ring, analog)).unwrap();
            }
        }
        for failure in &self.failures {
            writeln!(text, "FAIL {failure}").unwrap();
        }
        text
    }

    pub fn summary(&self) -> String {
        format!("{}{}\n", self.details(), verdict(self.passed()))
    }

    /// Which loop holds the --enclose cells, and how many placements it holds and keeps clear
    fn analog_text(&self, ring: &RingResult, analog: &AnalogRing) -> String {
        let (letter, net) = (ring.spec.letter(), &ring.spec.net);
        let cells = listed(&self.analog.enclose);
        let Some(k) = analog.ring else {
            return format!("analog ring: no loop of the {letter} ring on {net} holds {cells}");
        };
        let which = if ring.loops.len() == 1 { format!("the {letter} ring on {net}") } else { format!("{letter} ring {} of {} on {net}", k + 1, ring.loops.len()) };
        let mut text = format!("analog ring: {which}, holding {} of {} placements of {cells}", analog.held, analog.placed);
        if !self.analog.outside.is_empty() {
            text += &format!(", with {} of {} placements of {} clear of it", analog.clear, analog.outside, listed(&self.analog.outside));
        }
        text
    }
}

/// Rectangles on a compressed grid: which cells they cover, and which of the free cells can be
/// reached from outside
struct Grid {
    xs: Vec<Nm>,
    ys: Vec<Nm>,
    covered: Vec<bool>,
    outside: Vec<bool>,
    /// Hole that each free inside cell belongs to
    hole: Vec<Option<usize>>,
    holes: usize,
}

impl Grid {
    fn new(rects: &[Rect]) -> Grid {
        let bbox = rects.iter().skip(1).fold(rects[0], |b, r| b.union(r)).grow(1);
        let mut xs: Vec<Nm> = rects.iter().flat_map(|r| [r.x0, r.x1]).chain([bbox.x0, bbox.x1]).collect();
        let mut ys: Vec<Nm> = rects.iter().flat_map(|r| [r.y0, r.y1]).chain([bbox.y0, bbox.y1]).collect();
        xs.sort();
        xs.dedup();
        ys.sort();
        ys.dedup();
        let (nx, ny) = (xs.len() - 1, ys.len() - 1);
        let mut grid = Grid { xs, ys, covered: vec![false; nx * ny], outside: vec![false; nx * ny], hole: vec![None; nx * ny], holes: 0 };

        // mark the cells under each rectangle
        for rect in rects {
            let (i0, i1) = (grid.col(rect.x0), grid.col(rect.x1));
            let (j0, j1) = (grid.row(rect.y0), grid.row(rect.y1));
            for j in j0..j1 {
                for i in i0..i1 {
                    grid.covered[j * nx + i] = true;
                }
            }
        }

        // flood the free cells from the margin. Diagonal steps are allowed, so that rectangles
        // that meet only at a corner leave the loop open, as they leave it unjoined.
        grid.outside[0] = true;
        grid.flood(0, |grid, k| {
            let free = !grid.covered[k] && !grid.outside[k];
            if free {
                grid.outside[k] = true;
            }
            free
        });

        // number the holes, flooded the same way
        for start in 0..nx * ny {
            if grid.covered[start] || grid.outside[start] || grid.hole[start].is_some() {
                continue;
            }
            let hole = grid.holes;
            grid.holes += 1;
            grid.hole[start] = Some(hole);
            grid.flood(start, |grid, k| {
                let free = !grid.covered[k] && !grid.outside[k] && grid.hole[k].is_none();
                if free {
                    grid.hole[k] = Some(hole);
                }
                free
            });
        }
        grid
    }

    /// Visit the cells around each cell reached from `start`, going on where `take` marks one
    fn flood(&mut self, start: usize, take: impl Fn(&mut Grid, usize) -> bool) {
        let (nx, ny) = (self.xs.len() - 1, self.ys.len() - 1);
        let mut stack = vec![start];
        while let Some(k) = stack.pop() {
            let (i, j) = ((k % nx) as i64, (k / nx) as i64);
            for dj in -1i64..=1 {
                for di in -1i64..=1 {
                    let (a, b) = (i + di, j + dj);
                    if a < 0 || b < 0 || a >= nx as i64 || b >= ny as i64 {
                        continue;
                    }
                    let next = b as usize * nx + a as usize;
                    if take(self, next) {
                        stack.push(next);
                    }
                }
            }
        }
    }

    fn col(&self, x: Nm) -> usize {
        self.xs.partition_point(|&v| v < x)
    }

    fn row(&self, y: Nm) -> usize {
        self.ys.partition_point(|&v| v < y)
    }

    fn cells(&self) -> impl Iterator<Item = (usize, Rect)> + '_ {
        let nx = self.xs.len() - 1;
        (0..self.covered.len()).map(move |k| {
            let (i, j) = (k % nx, k / nx);
            (k, Rect::new(self.xs[i], self.ys[j], self.xs[i + 1], self.ys[j + 1]))
        })
    }

    fn tap_area(&self) -> i128 {
        self.cells().filter(|(k, _)| self.covered[*k]).map(|(_, r)| r.area()).sum()
    }

    #[cfg(test)]
    fn hole_area(&self) -> i128 {
        self.cells().filter(|(k, _)| self.hole[*k].is_some()).map(|(_, r)| r.area()).sum()
    }

    fn hole_size(&self, hole: usize) -> i128 {
        self.hole_cells(hole).map(|r| r.area()).sum()
    }

    fn hole_cells(&self, hole: usize) -> impl Iterator<Item = Rect> + '_ {
        self.cells().filter(move |(k, _)| self.hole[*k] == Some(hole)).map(|(_, r)| r)
    }

    fn hole_box(&self, hole: usize) -> Option<Rect> {
        self.hole_cells(hole).reduce(|a, b| a.union(&b))
    }

    /// Grid cells that the rectangle overlaps, as column and row ranges, where it lies on the grid
    fn span(&self, rect: &Rect) -> Option<(Range<usize>, Range<usize>)> {
        let (first, last) = (self.xs[0], self.xs[self.xs.len() - 1]);
        let (bottom, top) = (self.ys[0], self.ys[self.ys.len() - 1]);
        if rect.x0 < first || rect.x1 > last || rect.y0 < bottom || rect.y1 > top {
            return None;
        }
        let (i0, i1) = (self.xs.partition_point(|&v| v <= rect.x0) - 1, self.col(rect.x1));
        let (j0, j1) = (self.ys.partition_point(|&v| v <= rect.y0) - 1, self.row(rect.y1));
        Some((i0..i1, j0..j1))
    }

    /// The hole that holds every cell that the rectangle overlaps, if one does
    fn hole_of(&self, rect: &Rect) -> Option<usize> {
        let nx = self.xs.len() - 1;
        let (cols, rows) = self.span(rect)?;
        let hole = self.hole[rows.start * nx + cols.start]?;
        rows.into_iter().all(|j| cols.clone().all(|i| self.hole[j * nx + i] == Some(hole))).then_some(hole)
    }

    /// True where the rectangle reaches a free cell that the outside floods, or leaves the grid
    fn reaches_out(&self, rect: &Rect) -> bool {
        let nx = self.xs.len() - 1;
        match self.span(rect) {
            Some((cols, rows)) => rows.into_iter().any(|j| cols.clone().any(|i| self.outside[j * nx + i])),
            None => true,
        }
    }

    /// Bounding box of the rectangles, inside the one-cell margin
    fn bounds(&self) -> Rect {
        let (nx, ny) = (self.xs.len() - 1, self.ys.len() - 1);
        Rect::new(self.xs[1], self.ys[1], self.xs[nx - 1], self.ys[ny - 1])
    }

    /// Stretches of the edge of the bounding box that no rectangle covers, where a missing side
    /// or a cut opens a frame, as the side and the two ends of each stretch
    fn openings(&self) -> Vec<(&'static str, (Nm, Nm), (Nm, Nm))> {
        let (nx, ny) = (self.xs.len() - 1, self.ys.len() - 1);
        let mut found = Vec::new();

        // walk the first and last rows and columns inside the margin
        let rows = [("bottom", 1, self.ys[1]), ("top", ny - 2, self.ys[ny - 1])];
        for (side, j, y) in rows {
            let free: Vec<bool> = (1..nx - 1).map(|i| !self.covered[j * nx + i]).collect();
            for (a, b) in runs(&free) {
                found.push((side, (self.xs[a + 1], y), (self.xs[b + 1], y)));
            }
        }
        let cols = [("left", 1, self.xs[1]), ("right", nx - 2, self.xs[nx - 1])];
        for (side, i, x) in cols {
            let free: Vec<bool> = (1..ny - 1).map(|j| !self.covered[j * nx + i]).collect();
            for (a, b) in runs(&free) {
                found.push((side, (x, self.ys[a + 1]), (x, self.ys[b + 1])));
            }
        }
        found
    }

    fn holds(&self, rect: &Rect) -> bool {
        self.hole_of(rect).is_some()
    }
}

/// Each run of true values, as its first index and the index past its end
fn runs(values: &[bool]) -> Vec<(usize, usize)> {
    let mut out = Vec::new();
    let mut start: Option<usize> = None;
    for (k, &value) in values.iter().chain([&false]).enumerate() {
        match (value, start) {
            (true, None) => start = Some(k),
            (false, Some(first)) => {
                out.push((first, k));
                start = None;
            }
            _ => {}
        }
    }
    out
}

/// True where the union of `cover` covers the whole rectangle
fn covered(rect: &Rect, cover: &[Rect]) -> bool {
    let cover: Vec<Rect> = cover.iter().filter(|c| overlaps(c, rect)).copied().collect();
    let mut xs: Vec<Nm> = cover.iter().flat_map(|c| [c.x0, c.x1]).filter(|x| *x > rect.x0 && *x < rect.x1).chain([rect.x0, rect.x1]).collect();
    let mut ys: Vec<Nm> = cover.iter().flat_map(|c| [c.y0, c.y1]).filter(|y| *y > rect.y0 && *y < rect.y1).chain([rect.y0, rect.y1]).collect();
    xs.sort();
    xs.dedup();
    ys.sort();
    ys.dedup();
    ys.windows(2).all(|row| {
        xs.windows(2).all(|col| {
            let cell = Rect::new(col[0], row[0], col[1], row[1]);
            cover.iter().any(|c| c.contains(&cell))
        })
    })
}

/// Rectangles that touch, grouped
pub(crate) fn groups(rects: &[Rect]) -> Vec<Vec<usize>> {
    let mut nets = Nets::new(rects.len());
    for a in 0..rects.len() {
        for b in a + 1..rects.len() {
            if rects[a].touches(&rects[b]) {
                nets.join(a, b);
            }
        }
    }
    let mut out: Vec<Vec<usize>> = Vec::new();
    let mut slot: Vec<Option<usize>> = vec![None; rects.len()];
    for k in 0..rects.len() {
        let root = nets.find(k);
        match slot[root] {
            Some(s) => out[s].push(k),
            None => {
                slot[root] = Some(out.len());
                out.push(vec![k]);
            }
        }
    }
    out
}

fn at_um(rect: &Rect) -> String {
    format!("({:.3}, {:.3}) um", rect.x0 as f64 / 1000.0, rect.y0 as f64 / 1000.0)
}

/// A loop of one kind: the taps that border its hole, their extent, and the hole on its group's
/// grid
struct Found {
    taps: Vec<usize>,
    outer: Rect,
    hole: Option<(usize, usize)>,
    hole_box: Option<Rect>,
}

impl Found {
    fn new(taps: Vec<usize>, shapes: &[Shape], hole: Option<(usize, usize)>, hole_box: Option<Rect>) -> Found {
        let outer = taps.iter().map(|&t| shapes[t].rect).reduce(|a, b| a.union(&b)).expect("a loop has taps");
        Found { taps, outer, hole, hole_box }
    }
}

fn um(x: Nm) -> f64 {
    x as f64 / 1000.0
}

/// Pick the loop that holds the most placements of the --enclose cells, the larger hole where
/// two hold as many. Where it leaves some out, report them, or the gap in a tap that surrounds
/// them all without closing.
fn choose_analog(
    name: &str,
    spec: &RingSpec,
    enclose: &[String],
    grids: &[Grid],
    found: &[Found],
    held: &[&Placed],
    failures: &mut Vec<String>,
) -> AnalogRing {
    let chosen = AnalogRing { ring: None, held: 0, placed: held.len(), clear: 0, outside: 0 };
    if held.is_empty() {
        return chosen;
    }
    let inside = |f: &Found, p: &Placed| f.hole.is_some_and(|(g, h)| grids[g].hole_of(&p.extent) == Some(h));

    // count the placements in each closed loop
    let mut best: Option<(usize, usize, i128)> = None;
    for (k, f) in found.iter().enumerate() {
        let Some((g, h)) = f.hole else { continue };
        let count = held.iter().filter(|p| inside(f, p)).count();
        let size = grids[g].hole_size(h);
        if count > 0 && best.is_none_or(|(_, most, largest)| (count, size) > (most, largest)) {
            best = Some((k, count, size));
        }
    }
    if let Some((k, count, _)) = best {
        if count == held.len() {
            return AnalogRing { ring: Some(k), held: count, ..chosen };
        }
    }

    // look for a tap around all of them that the outside still reaches through
    let cells = listed(enclose);
    let all = held.iter().skip(1).fold(held[0].extent, |b, p| b.union(&p.extent));
    let open = grids.iter().find(|g| g.bounds().contains(&all) && held.iter().any(|p| g.reaches_out(&p.extent)));
    if let Some(grid) = open {
        let openings: Vec<String> = grid
            .openings()
            .iter()
            .take(NAMED)
            .map(|(side, a, b)| format!("on its {side} side from ({:.3}, {:.3}) to ({:.3}, {:.3}) um", um(a.0), um(a.1), um(b.0), um(b.1)))
            .collect();
        let place = if openings.is_empty() { String::new() } else { format!(" (the {} is open {})", spec.tap(), openings.join(" and ")) };
        failures.push(format!("{name}: the analog ring has a gap, so no loop holds {cells}{place}"));
        return chosen;
    }

    // name each placement that the best loop leaves out
    let Some((k, count, _)) = best else {
        failures.push(format!("{name}: no closed loop holds {cells}"));
        return chosen;
    };
    for placement in held.iter().filter(|p| !inside(&found[k], p)) {
        let how = if overlaps(&found[k].outer, &placement.extent) { "lies partly outside" } else { "lies outside" };
        failures.push(format!("{name}: {} {how} the analog ring, at {}", placement.cell, at_um(&placement.extent)));
    }
    AnalogRing { ring: Some(k), held: count, ..chosen }
}

/// Check each kind of ring: every loop of its tap carries its implant (and an n ring its nwell)
/// and reaches a label of its own net and of no other, and every shape that the kind must guard
/// lies inside one of its loops
pub fn check_rings(layout: &FlatLayout, rings: &[RingSpec]) -> RingReport {
    check_rings_around(layout, rings, &Analog::default())
}

/// Check the rings as `check_rings` does and, where `analog` names cells, that one loop of each
/// kind holds every placement of the --enclose cells and that no --outside placement overlaps
/// that loop
pub fn check_rings_around(layout: &FlatLayout, rings: &[RingSpec], analog: &Analog) -> RingReport {
    let mut report = RingReport { cell: layout.cell.clone(), analog: analog.clone(), ..RingReport::default() };
    if rings.is_empty() {
        report.failures.push("no ring to check; give --ring KIND:NET".to_string());
        return report;
    }
    let failures = &mut report.failures;
    let mut nets = connect(layout, failures);
    name_nets(layout, &mut nets, failures);
    let label_holders = holders(layout);
    let shapes = &layout.shapes;
    let on = |layer: Layer| -> Vec<Rect> { shapes.iter().filter(|s| s.layer == layer).map(|s| s.rect).collect() };

    // find the placements of the named cells
    for cell in analog.enclose.iter().chain(&analog.outside) {
        if !layout.placed.iter().any(|p| &p.cell == cell) {
            failures.push(format!("{cell} is never placed in {}", layout.cell));
        }
    }
    let held: Vec<&Placed> = layout.placed.iter().filter(|p| analog.enclose.contains(&p.cell)).collect();
    let clear: Vec<&Placed> = layout.placed.iter().filter(|p| analog.outside.contains(&p.cell)).collect();
    let no_tap = AnalogRing { ring: None, held: 0, placed: held.len(), clear: 0, outside: clear.len() };

    for spec in rings {
        let name = format!("{} ring on {}", spec.letter(), spec.net);
        let implant = on(spec.implant());
        let nwell = on(Layer::Nwell);
        let mut result = RingResult { spec: spec.clone(), loops: Vec::new(), checked: 0, inside: 0, analog: None };

        // taps of this kind
        let taps: Vec<usize> = shapes
            .iter()
            .enumerate()
            .filter(|(_, s)| s.layer == Layer::Tap && implant.iter().any(|i| overlaps(i, &s.rect)))
            .map(|(k, _)| k)
            .collect();
        if taps.is_empty() {
            failures.push(format!("{name}: the layout has no {} (tap under {:?})", spec.tap(), spec.implant()));
            result.analog = (!analog.enclose.is_empty()).then(|| no_tap.clone());
            report.rings.push(result);
            continue;
        }
        let tap_rects: Vec<Rect> = taps.iter().map(|&k| shapes[k].rect).collect();

        // take every hole in a group of touching taps as a loop. Neighbouring rings that share a
        // side form one group with several holes, and each of its loops keeps only the taps that
        // border its own hole.
        let mut grids: Vec<Grid> = Vec::new();
        let mut found: Vec<Found> = Vec::new();
        let mut largest: Option<(i128, Vec<usize>)> = None;
        for group in groups(&tap_rects) {
            let rects: Vec<Rect> = group.iter().map(|&k| tap_rects[k]).collect();
            let grid = Grid::new(&rects);
            for hole in 0..grid.holes {
                let cells: Vec<Rect> = grid.hole_cells(hole).collect();
                let around: Vec<usize> = group
                    .iter()
                    .copied()
                    .filter(|&k| grid.holes == 1 || cells.iter().any(|c| c.touches(&tap_rects[k])))
                    .map(|k| taps[k])
                    .collect();
                found.push(Found::new(around, shapes, Some((grids.len(), hole)), grid.hole_box(hole)));
            }
            if largest.as_ref().is_none_or(|(area, _)| grid.tap_area() > *area) {
                largest = Some((grid.tap_area(), group.iter().map(|&k| taps[k]).collect()));
            }
            grids.push(grid);
        }
        let closed = !found.is_empty();
        if !closed {
            failures.push(format!("{name}: the {} closes no loop", spec.tap()));
            let (_, group) = largest.expect("at least one tap group");
            found.push(Found::new(group, shapes, None, None));
        }
        found.sort_by_key(|f| f.hole_box.map(|h| (h.x0, h.y0)));

        // find the analog ring, and keep the --outside cells clear of it
        if !analog.enclose.is_empty() {
            let mut chosen = choose_analog(&name, spec, &analog.enclose, &grids, &found, &held, failures);
            chosen.outside = clear.len();
            if let Some(k) = chosen.ring {
                let (g, h) = found[k].hole.expect("the analog ring is closed");
                for placement in &clear {
                    let within = grids[g].hole_of(&placement.extent) == Some(h);
                    if !overlaps(&placement.extent, &found[k].outer) {
                        chosen.clear += 1;
                    } else if within {
                        failures.push(format!("{name}: {} lies inside the analog ring, at {}", placement.cell, at_um(&placement.extent)));
                    } else {
                        failures.push(format!("{name}: {} overlaps the analog ring, at {}", placement.cell, at_um(&placement.extent)));
                    }
                }
            }
            result.analog = Some(chosen);
        }

        let count = found.len();
        for (k, entry) in found.iter().enumerate() {
            let mut name = if count == 1 { name.clone() } else { format!("{} ring {} of {count} on {}", spec.letter(), k + 1, spec.net) };
            if result.analog.as_ref().is_some_and(|a| a.ring == Some(k)) {
                name += " (the analog ring)";
            }
            let rects: Vec<Rect> = entry.taps.iter().map(|&t| shapes[t].rect).collect();
            let mut one = Loop { tap_area: Grid::new(&rects).tap_area(), hole: entry.hole_box, tie: Vec::new() };

            // implant over the whole tap, and nwell too for an n ring
            let mut layers = vec![(spec.implant(), implant.clone())];
            if spec.kind == RingKind::N {
                layers.push((Layer::Nwell, nwell.clone()));
            }
            for (layer, cover) in &layers {
                let bare: Vec<&Rect> = rects.iter().filter(|t| !covered(t, cover)).collect();
                if let Some(first) = bare.first() {
                    failures.push(format!("{name}: {} of its {} tap shapes are not wholly under {layer:?}, the first at {}", bare.len(), rects.len(), at_um(first)));
                }
            }

            // labels that the loop's net reaches
            let root = nets.find(entry.taps[0]);
            let mut reached: BTreeSet<String> = BTreeSet::new();
            for (label, holder) in layout.labels.iter().zip(&label_holders) {
                if let Some(holder) = holder {
                    if nets.find(*holder) == root {
                        reached.insert(label.text.clone());
                    }
                }
            }
            one.tie = reached.iter().cloned().collect();
            let others: Vec<&str> = reached.iter().filter(|n| **n != spec.net).map(|n| n.as_str()).collect();
            if reached.is_empty() {
                failures.push(format!("{name}: the ring is tied to no labelled net"));
            } else if !reached.contains(&spec.net) {
                failures.push(format!("{name}: the ring is tied to {}, not {}", one.tie.join(", "), spec.net));
            } else if !others.is_empty() {
                failures.push(format!("{name}: the ring reaches {} besides {}", others.join(", "), spec.net));
            }
            result.loops.push(one);
        }

        // find the guarded shapes outside every loop
        if closed {
            let guarded: Vec<(Layer, Rect)> = match spec.kind {
                RingKind::P => shapes
                    .iter()
                    .filter(|s| matches!(s.layer, Layer::Diff | Layer::Poly | Layer::Capm))
                    .map(|s| (s.layer, s.rect))
                    .collect(),
                RingKind::N => {
                    let psdm = on(Layer::Psdm);
                    shapes
                        .iter()
                        .filter(|s| s.layer == Layer::Diff && psdm.iter().any(|p| overlaps(p, &s.rect)))
                        .map(|s| (s.layer, s.rect))
                        .collect()
                }
            };
            let outside: Vec<&(Layer, Rect)> = guarded.iter().filter(|(_, r)| !grids.iter().any(|g| g.holds(r))).collect();
            result.checked = guarded.len();
            result.inside = guarded.len() - outside.len();
            if !outside.is_empty() {
                let named: Vec<String> = outside.iter().take(NAMED).map(|(l, r)| format!("{l:?} at {}", at_um(r))).collect();
                let closed = result.closed();
                let rings = if closed == 1 { "the ring".to_string() } else { format!("all {closed} rings") };
                failures.push(format!(
                    "{name}: {} of {} {} lie outside {rings} ({}{})",
                    outside.len(),
                    guarded.len(),
                    spec.inside_what(),
                    named.join(", "),
                    if outside.len() > NAMED { ", ..." } else { "" }
                ));
            }
        }
        report.rings.push(result);
    }
    report
}

#[cfg(test)]
mod tests {
    use super::*;

    fn frame(outer: Rect, width: Nm) -> Vec<Rect> {
        let inner = outer.grow(-width);
        vec![
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    #[test]
    fn closed_frame_holds_its_inside_only() {
        let grid = Grid::new(&frame(Rect::new(0, 0, 10_000, 8000), 500));
        assert_eq!(grid.hole_area(), 9000 * 7000);
        assert_eq!(grid.tap_area(), 10_000 * 8000 - 9000 * 7000);
        assert!(grid.holds(&Rect::new(500, 500, 9500, 7500)));
        assert!(!grid.holds(&Rect::new(400, 1000, 2000, 2000)));
        assert!(!grid.holds(&Rect::new(-3000, 1000, -2000, 2000)));
    }

    #[test]
    fn frames_sharing_a_side_hold_a_hole_each() {
        let mut rects = frame(Rect::new(0, 0, 10_000, 8000), 500);
        rects.extend(frame(Rect::new(9500, 0, 19_500, 8000), 500));
        let grid = Grid::new(&rects);
        assert_eq!(grid.holes, 2);
        assert_eq!(grid.hole_box(0), Some(Rect::new(500, 500, 9500, 7500)));
        assert_eq!(grid.hole_of(&Rect::new(12_000, 1000, 13_000, 2000)), Some(1));
        assert_eq!(grid.hole_of(&Rect::new(9000, 1000, 11_000, 2000)), None, "a shape across the shared side is in neither");
    }

    #[test]
    fn gap_or_corner_contact_leaves_the_frame_open() {
        let mut gap = frame(Rect::new(0, 0, 10_000, 8000), 500);
        let bottom = gap.remove(0);
        gap.push(Rect::new(bottom.x0, bottom.y0, 4000, bottom.y1));
        gap.push(Rect::new(4005, bottom.y0, bottom.x1, bottom.y1));
        assert_eq!(Grid::new(&gap).hole_area(), 0);

        let corner = vec![
            Rect::new(0, 0, 10_000, 500),
            Rect::new(9500, 500, 10_000, 8000),
            Rect::new(0, 7500, 9500, 8000),
            Rect::new(-500, 500, 0, 7500),
        ];
        assert_eq!(Grid::new(&corner).hole_area(), 0);
    }

    #[test]
    fn cover_is_exact() {
        let rect = Rect::new(0, 0, 1000, 1000);
        assert!(covered(&rect, &[Rect::new(-10, -10, 600, 1010), Rect::new(600, -10, 1010, 1010)]));
        assert!(!covered(&rect, &[Rect::new(-10, -10, 600, 1010), Rect::new(605, -10, 1010, 1010)]));
    }

    #[test]
    fn ring_specs_parse() {
        assert_eq!("p:VSS".parse::<RingSpec>(), Ok(RingSpec { kind: RingKind::P, net: "VSS".into() }));
        assert_eq!("N:VDDA".parse::<RingSpec>().map(|r| r.kind), Ok(RingKind::N));
        assert!("x:VSS".parse::<RingSpec>().is_err());
        assert!("p".parse::<RingSpec>().is_err());
        assert!("p:".parse::<RingSpec>().is_err());
        assert!(parse_rings(&["p:VSS".into(), "p:GND".into()]).is_err());
    }
}
