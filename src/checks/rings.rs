//! Guard-ring check

use std::collections::BTreeSet;
use std::fmt::Write;
use std::str::FromStr;

use super::layout::{connect, holders, name_nets, overlaps, Nets};
use crate::layout::gds::FlatLayout;
use crate::layout::geometry::{Nm, Rect};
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

#[derive(Clone, Debug, PartialEq)]
pub struct RingResult {
    pub spec: RingSpec,
    /// Area of the ring's tap, in nm2
    pub tap_area: i128,
    /// Bounding box of the hole, where the tap closes
    pub hole: Option<Rect>,
    /// Labels that the ring's net reaches
    pub tie: Vec<String>,
    pub checked: usize,
    pub inside: usize,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct RingReport {
    pub cell: String,
    pub rings: Vec<RingResult>,
    pub failures: Vec<String>,
}

impl RingReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && !self.rings.is_empty()
    }

    pub fn summary(&self) -> String {
        let mut text = String::new();
        writeln!(text, "{}: {} guard rings", self.cell, self.rings.len()).unwrap();
        for ring in &self.rings {
            let closed = match ring.hole {
                Some(hole) => format!("closed around {:.1} x {:.1} um", hole.width() as f64 / 1000.0, hole.height() as f64 / 1000.0),
                None => "open".to_string(),
            };
            let tie = if ring.tie.is_empty() { "tied to no labelled net".to_string() } else { format!("tied to {}", ring.tie.join(", ")) };
            let inside = match ring.hole {
                Some(_) => format!("{} of {} {} inside", ring.inside, ring.checked, ring.spec.inside_what()),
                None => format!("{} not checked", ring.spec.inside_what()),
            };
            writeln!(
                text,
                "  {} ring on {}: tap {:.2} um2, {closed}, {tie}, {inside}",
                ring.spec.letter(),
                ring.spec.net,
                ring.tap_area as f64 * 1e-6
            )
            .unwrap();
        }
        for failure in &self.failures {
            writeln!(text, "FAIL {failure}").unwrap();
        }
        writeln!(text, "{}", if self.passed() { "layout check PASS" } else { "layout check FAIL" }).unwrap();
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
        let mut grid = Grid { xs, ys, covered: vec![false; nx * ny], outside: vec![false; nx * ny] };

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
        let mut stack = vec![(0usize, 0usize)];
        grid.outside[0] = true;
        while let Some((i, j)) = stack.pop() {
            for dj in -1i64..=1 {
                for di in -1i64..=1 {
                    let (a, b) = (i as i64 + di, j as i64 + dj);
                    if a < 0 || b < 0 || a >= nx as i64 || b >= ny as i64 {
                        continue;
                    }
                    let k = b as usize * nx + a as usize;
                    if !grid.covered[k] && !grid.outside[k] {
                        grid.outside[k] = true;
                        stack.push((a as usize, b as usize));
                    }
                }
            }
        }
        grid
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

    fn is_hole(&self, k: usize) -> bool {
        !self.covered[k] && !self.outside[k]
    }

    fn tap_area(&self) -> i128 {
        self.cells().filter(|(k, _)| self.covered[*k]).map(|(_, r)| r.area()).sum()
    }

    fn hole_area(&self) -> i128 {
        self.cells().filter(|(k, _)| self.is_hole(*k)).map(|(_, r)| r.area()).sum()
    }

    fn hole_box(&self) -> Option<Rect> {
        self.cells().filter(|(k, _)| self.is_hole(*k)).map(|(_, r)| r).reduce(|a, b| a.union(&b))
    }

    /// True where every cell that the rectangle overlaps is part of the hole
    fn holds(&self, rect: &Rect) -> bool {
        let (first, last) = (self.xs[0], self.xs[self.xs.len() - 1]);
        let (bottom, top) = (self.ys[0], self.ys[self.ys.len() - 1]);
        if rect.x0 < first || rect.x1 > last || rect.y0 < bottom || rect.y1 > top {
            return false;
        }
        let nx = self.xs.len() - 1;
        let (i0, i1) = (self.xs.partition_point(|&v| v <= rect.x0) - 1, self.col(rect.x1));
        let (j0, j1) = (self.ys.partition_point(|&v| v <= rect.y0) - 1, self.row(rect.y1));
        (j0..j1).all(|j| (i0..i1).all(|i| self.is_hole(j * nx + i)))
    }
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

/// Taps that touch, grouped
fn groups(taps: &[Rect]) -> Vec<Vec<usize>> {
    let mut nets = Nets::new(taps.len());
    for a in 0..taps.len() {
        for b in a + 1..taps.len() {
            if taps[a].touches(&taps[b]) {
                nets.join(a, b);
            }
        }
    }
    let mut out: Vec<Vec<usize>> = Vec::new();
    let mut slot: Vec<Option<usize>> = vec![None; taps.len()];
    for k in 0..taps.len() {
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

/// Check each ring: its tap closes a loop, carries its implant (and an n ring its nwell), holds
/// every shape that it must guard, and reaches a label of its own net and of no other
pub fn check_rings(layout: &FlatLayout, rings: &[RingSpec]) -> RingReport {
    let mut report = RingReport { cell: layout.cell.clone(), ..RingReport::default() };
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

    for spec in rings {
        let name = format!("{} ring on {}", spec.letter(), spec.net);
        let implant = on(spec.implant());
        let nwell = on(Layer::Nwell);
        let mut result = RingResult { spec: spec.clone(), tap_area: 0, hole: None, tie: Vec::new(), checked: 0, inside: 0 };

        // taps of this kind, grouped where they touch
        let taps: Vec<usize> = shapes
            .iter()
            .enumerate()
            .filter(|(_, s)| s.layer == Layer::Tap && implant.iter().any(|i| overlaps(i, &s.rect)))
            .map(|(k, _)| k)
            .collect();
        if taps.is_empty() {
            failures.push(format!("{name}: the layout has no {} (tap under {:?})", spec.tap(), spec.implant()));
            report.rings.push(result);
            continue;
        }
        let tap_rects: Vec<Rect> = taps.iter().map(|&k| shapes[k].rect).collect();

        // the ring is the group whose loop holds the most area, or the largest tap where none closes
        let mut best: Option<(Vec<usize>, Grid, i128)> = None;
        for group in groups(&tap_rects) {
            let rects: Vec<Rect> = group.iter().map(|&k| tap_rects[k]).collect();
            let grid = Grid::new(&rects);
            let hole = grid.hole_area();
            let better = match &best {
                None => true,
                Some((_, other, other_hole)) => (hole, grid.tap_area()) > (*other_hole, other.tap_area()),
            };
            if better {
                best = Some((group, grid, hole));
            }
        }
        let (group, grid, hole_area) = best.expect("at least one tap group");
        let ring_taps: Vec<usize> = group.iter().map(|&k| taps[k]).collect();
        result.tap_area = grid.tap_area();
        if hole_area > 0 {
            result.hole = grid.hole_box();
        } else {
            failures.push(format!("{name}: the {} closes no loop", spec.tap()));
        }

        // implant over the whole tap, and nwell too for an n ring
        let mut layers = vec![(spec.implant(), implant.clone())];
        if spec.kind == RingKind::N {
            layers.push((Layer::Nwell, nwell));
        }
        for (layer, cover) in &layers {
            let bare: Vec<Rect> = ring_taps.iter().map(|&k| shapes[k].rect).filter(|t| !covered(t, cover)).collect();
            if let Some(first) = bare.first() {
                failures.push(format!("{name}: {} of its {} tap shapes are not wholly under {layer:?}, the first at {}", bare.len(), ring_taps.len(), at_um(first)));
            }
        }

        // shapes that the ring must guard
        if result.hole.is_some() {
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
            let outside: Vec<&(Layer, Rect)> = guarded.iter().filter(|(_, r)| !grid.holds(r)).collect();
            result.checked = guarded.len();
            result.inside = guarded.len() - outside.len();
            if !outside.is_empty() {
                let named: Vec<String> = outside.iter().take(NAMED).map(|(l, r)| format!("{l:?} at {}", at_um(r))).collect();
                failures.push(format!(
                    "{name}: {} of {} {} lie outside the ring ({}{})",
                    outside.len(),
                    guarded.len(),
                    spec.inside_what(),
                    named.join(", "),
                    if outside.len() > NAMED { ", ..." } else { "" }
                ));
            }
        }

        // labels that the ring's net reaches
        let root = nets.find(ring_taps[0]);
        let mut reached: BTreeSet<String> = BTreeSet::new();
        for (label, holder) in layout.labels.iter().zip(&label_holders) {
            if let Some(holder) = holder {
                if nets.find(*holder) == root {
                    reached.insert(label.text.clone());
                }
            }
        }
        result.tie = reached.iter().cloned().collect();
        let others: Vec<&String> = reached.iter().filter(|n| **n != spec.net).collect();
        if reached.is_empty() {
            failures.push(format!("{name}: the ring is tied to no labelled net"));
        } else if !reached.contains(&spec.net) {
            failures.push(format!("{name}: the ring is tied to {}, not {}", result.tie.join(", "), spec.net));
        } else if !others.is_empty() {
            let others: Vec<&str> = others.iter().map(|n| n.as_str()).collect();
            failures.push(format!("{name}: the ring reaches {} besides {}", others.join(", "), spec.net));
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
