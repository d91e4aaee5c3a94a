//! Dummy check of matched rows

use std::collections::{BTreeSet, HashMap, HashSet};
use std::fmt::Write;

use super::layout::{connect_pieces, holders, name_nets, overlaps, verdict, Piece};
use super::rings::groups;
use crate::layout::gds::FlatLayout;
use crate::layout::geometry::{Nm, Rect};
use crate::layout::rules::Layer;

/// Parse the nets of the command line, each once
pub fn parse_nets(texts: &[String]) -> Result<Vec<String>, String> {
    let mut nets: Vec<String> = Vec::new();
    for text in texts {
        let bad = text.is_empty() || text.chars().any(|c| c.is_whitespace() || c == ':' || c == ',');
        if bad {
            return Err(format!("--dummied {text:?} is not a net name"));
        }
        if nets.contains(text) {
            return Err(format!("--dummied {text} is given twice"));
        }
        nets.push(text.clone());
    }
    Ok(nets)
}

/// One diffusion island that a gate on a checked net crosses
#[derive(Clone, Debug, PartialEq)]
pub struct RowResult {
    pub net: String,
    /// Bounding box of the island
    pub diffusion: Rect,
    /// Gates run across x, so the row runs up the layout and its ends are its bottom and top
    pub upright: bool,
    pub gates: usize,
    /// Whether the first gate (leftmost, or lowest) and the last are dummies
    pub first_dummy: bool,
    pub last_dummy: bool,
}

/// Names of a row's first and last ends
fn ends(upright: bool) -> (&'static str, &'static str) {
    if upright {
        ("bottom", "top")
    } else {
        ("left", "right")
    }
}

/// A row by the lower left corner of its diffusion
fn place(diffusion: &Rect) -> String {
    format!("row at ({:.3}, {:.3}) um", diffusion.x0 as f64 / 1000.0, diffusion.y0 as f64 / 1000.0)
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct DummyReport {
    pub cell: String,
    pub nets: Vec<String>,
    pub rows: Vec<RowResult>,
    pub failures: Vec<String>,
}

impl DummyReport {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && !self.rows.is_empty()
    }

    /// The summary without its closing verdict
    pub fn details(&self) -> String {
        let mut text = String::new();
        for net in &self.nets {
            let rows: Vec<&RowResult> = self.rows.iter().filter(|r| &r.net == net).collect();
            let noun = if rows.len() == 1 { "row" } else { "rows" };
            writeln!(text, "{}: {} {noun} crossed by gates on {net}", self.cell, rows.len()).unwrap();
            for row in rows {
                let (first, last) = ends(row.upright);
                let ends = match (row.first_dummy, row.last_dummy) {
                    (true, true) if row.gates == 1 => "a dummy alone".to_string(),
                    (true, true) => "dummies at both ends".to_string(),
                    (false, true) => format!("no dummy at the {first} end"),
                    (true, false) => format!("no dummy at the {last} end"),
                    (false, false) => "no dummy at either end".to_string(),
                };
                let gates = if row.gates == 1 { "1 gate".to_string() } else { format!("{} gates", row.gates) };
                writeln!(text, "  {}: {gates}, {ends}", place(&row.diffusion)).unwrap();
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
}

/// A gate over an island, in the frame where the row runs along x
struct Gate {
    rect: Rect,
    node: usize,
}

/// Swap x and y, to turn an upright row into one that runs along x
fn turn(rect: &Rect) -> Rect {
    Rect::new(rect.y0, rect.x0, rect.y1, rect.x1)
}

fn spans_overlap(a0: Nm, a1: Nm, b0: Nm, b1: Nm) -> bool {
    a0 < b1 && b0 < a1
}

/// Check that every diffusion island that a gate on one of `nets` crosses has a dummy as its
/// first and as its last gate: a gate whose poly is on the net of the diffusion on both its sides
pub fn check_dummies(layout: &FlatLayout, nets: &[String]) -> DummyReport {
    let mut report = DummyReport { cell: layout.cell.clone(), nets: nets.to_vec(), ..DummyReport::default() };
    if nets.is_empty() {
        report.failures.push("no net to check; give --dummied NET".to_string());
        return report;
    }
    let failures = &mut report.failures;
    let (mut connected, pieces) = connect_pieces(layout, failures);
    let names = name_nets(layout, &mut connected, failures);
    let label_holders = holders(layout);
    let shapes = &layout.shapes;

    // group touching diffusion into islands, from the bottom left
    let diffs: Vec<usize> = shapes.iter().enumerate().filter(|(_, s)| s.layer == Layer::Diff).map(|(k, _)| k).collect();
    let diff_rects: Vec<Rect> = diffs.iter().map(|&k| shapes[k].rect).collect();
    let mut islands: Vec<(Rect, Vec<usize>)> = groups(&diff_rects)
        .into_iter()
        .map(|group| {
            let bbox = group.iter().skip(1).fold(diff_rects[group[0]], |b, &k| b.union(&diff_rects[k]));
            (bbox, group.iter().map(|&k| diffs[k]).collect())
        })
        .collect();
    islands.sort_by_key(|(bbox, _)| (bbox.y0, bbox.x0));

    // keep the diffusion's pieces between the gates, and every node's net
    let mut pieces_of: HashMap<usize, Vec<&Piece>> = HashMap::new();
    for piece in pieces.iter().filter(|p| p.layer == Layer::Diff) {
        pieces_of.entry(piece.shape).or_default().push(piece);
    }
    let polys: Vec<&Piece> = pieces.iter().filter(|p| p.layer == Layer::Poly).collect();
    let roots_of: Vec<usize> = (0..shapes.len() + pieces.len()).map(|k| connected.find(k)).collect();
    let root = |node: usize| roots_of[node];

    for net in nets {
        // find the net's roots from its labels
        let roots: HashSet<usize> = layout
            .labels
            .iter()
            .zip(&label_holders)
            .filter(|(label, _)| &label.text == net)
            .filter_map(|(_, holder)| holder.map(root))
            .collect();
        if roots.is_empty() {
            failures.push(format!("{net}: no label of {net} lies on metal, so its gates cannot be found"));
            continue;
        }

        let mut rows: Vec<RowResult> = Vec::new();
        for (bbox, island) in &islands {
            let bbox = *bbox;
            let areas: Vec<Rect> = island.iter().map(|&k| shapes[k].rect).collect();
            let over: Vec<&Piece> = polys.iter().copied().filter(|p| areas.iter().any(|a| overlaps(a, &p.rect))).collect();
            if !over.iter().any(|p| roots.contains(&root(p.node))) {
                continue;
            }

            // turn the row where every gate runs across it in x
            let across_x = |r: &Rect| r.x0 <= bbox.x0 && r.x1 >= bbox.x1;
            let across_y = |r: &Rect| r.y0 <= bbox.y0 && r.y1 >= bbox.y1;
            let upright = over.iter().all(|p| across_x(&p.rect)) && !over.iter().any(|p| across_y(&p.rect));
            let frame = |r: &Rect| if upright { turn(r) } else { *r };

            // merge the gates over the island where their poly overlaps along the row
            let mut cuts: Vec<Gate> = Vec::new();
            for poly in &over {
                for area in areas.iter().filter(|a| overlaps(a, &poly.rect)) {
                    let (a, p) = (frame(area), frame(&poly.rect));
                    cuts.push(Gate { rect: Rect::new(a.x0.max(p.x0), a.y0.max(p.y0), a.x1.min(p.x1), a.y1.min(p.y1)), node: poly.node });
                }
            }
            cuts.sort_by_key(|g| (g.rect.x0, g.rect.x1));
            let mut gates: Vec<Gate> = Vec::new();
            for cut in cuts {
                match gates.last_mut() {
                    Some(last) if cut.rect.x0 <= last.rect.x1 => last.rect = last.rect.union(&cut.rect),
                    _ => gates.push(cut),
                }
            }

            // find the nets of the diffusion on each side of a gate
            let regions: Vec<(Rect, usize)> =
                island.iter().flat_map(|k| pieces_of.get(k).into_iter().flatten()).map(|p| (frame(&p.rect), root(p.node))).collect();
            let sides = |gate: &Rect| -> (BTreeSet<usize>, BTreeSet<usize>) {
                let beside = |x: Nm, left: bool| -> BTreeSet<usize> {
                    regions
                        .iter()
                        .filter(|(r, _)| (if left { r.x1 } else { r.x0 }) == x && spans_overlap(r.y0, r.y1, gate.y0, gate.y1))
                        .map(|(_, n)| *n)
                        .collect()
                };
                (beside(gate.x0, true), beside(gate.x1, false))
            };

            // require a dummy at each end
            let (first_end, last_end) = ends(upright);
            let (first_side, last_side) = if upright { ("below", "above") } else { ("on its left", "on its right") };
            let mut dummy_at = |gate: &Gate, end: &str, which: &str| -> bool {
                let (before, after) = sides(&gate.rect);
                let poly = root(gate.node);
                let why = if before.is_empty() || after.is_empty() {
                    let side = if before.is_empty() { first_side } else { last_side };
                    format!("the {which} gate has no diffusion {side}")
                } else if before.len() > 1 || after.len() > 1 || before != after {
                    format!("the {which} gate lies between diffusion of two nets")
                } else if !before.contains(&poly) {
                    match names.get(&poly) {
                        Some(name) => format!("the {which} gate is on {name}, another net than the diffusion on both its sides"),
                        None => format!("the {which} gate is on another net than the diffusion on both its sides"),
                    }
                } else {
                    return true;
                };
                failures.push(format!("{net}: the {} has no dummy at its {end} end; {why}", place(&bbox)));
                false
            };
            let (first_word, last_word) = if upright { ("lowest", "highest") } else { ("leftmost", "rightmost") };
            let first_dummy = dummy_at(&gates[0], first_end, first_word);
            let last_dummy = dummy_at(&gates[gates.len() - 1], last_end, last_word);
            rows.push(RowResult { net: net.clone(), diffusion: bbox, upright, gates: gates.len(), first_dummy, last_dummy });
        }
        if rows.is_empty() {
            failures.push(format!("{net}: no gate on {net} crosses a diffusion, so no row is checked"));
        }
        report.rows.extend(rows);
    }
    report
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn net_names_parse() {
        assert_eq!(parse_nets(&["VREF".into(), "BIAS".into()]), Ok(vec!["VREF".to_string(), "BIAS".to_string()]));
        for bad in ["", "p:VSS", "VREF BIAS", "VREF,BIAS"] {
            assert!(parse_nets(&[bad.to_string()]).is_err(), "{bad:?}");
        }
        assert!(parse_nets(&["VREF".into(), "VREF".into()]).is_err());
    }

    #[test]
    fn turned_rows_run_along_x() {
        assert_eq!(turn(&Rect::new(1, 2, 3, 7)), Rect::new(2, 1, 7, 3));
        assert!(spans_overlap(0, 10, 9, 20) && !spans_overlap(0, 10, 10, 20));
    }
}
