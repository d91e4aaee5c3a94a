//! Pieces that the analog cells' layouts share: fingers from the sizes, dummies, matched
//! patterns, and free heights in a trunk column

use std::collections::BTreeMap;

use crate::layout::geometry::{Cell, Nm, Rect};
use crate::layout::rules::Layer;
use crate::layout::guard::{Ring, RingKind, Side, RING_TAP_WIDTH};
use crate::layout::mos::{self, Finger, Flavour, Segment, Track};
use crate::layout::route::{self, Trunks};
use crate::layout::rules;
use crate::size::sizes::{Device, Sizes};

/// Clearance kept around a tab's via stack in the trunk column
pub const TAB_CLEARANCE: Nm = 1500;

/// The sized devices of one cell, with a map from a device's subcell and net to the cell's net
pub struct Parts<'a> {
    pub sizes: &'a Sizes,
    pub net: fn(&str, &str) -> String,
}

impl Parts<'_> {
    pub fn device(&self, name: &str) -> Result<&Device, String> {
        self.sizes.device.iter().find(|d| d.name == name).ok_or_else(|| format!("sizes.toml has no device {name}"))
    }

    /// Every finger of a device, source on the left
    pub fn fingers(&self, name: &str) -> Result<Vec<Finger>, String> {
        let device = self.device(name)?;
        let w = rules::on_grid((device.w_um * 1000.0 / device.fingers as f64).round() as Nm);
        let l = rules::on_grid((device.l_um * 1000.0).round() as Nm);
        let net = self.net;
        let finger = Finger {
            device: device.name.clone(),
            left: net(&device.cell, &device.source),
            gate: net(&device.cell, &device.gate),
            right: net(&device.cell, &device.drain),
            w,
            l,
            dummy: false,
        };
        Ok(vec![finger; device.fingers as usize])
    }

    /// Fingers of several devices one after the other
    pub fn all(&self, names: &[&str]) -> Result<Vec<Finger>, String> {
        let mut out = Vec::new();
        for name in names {
            out.extend(self.fingers(name)?);
        }
        Ok(out)
    }

    pub fn body(&self, name: &str) -> Result<String, String> {
        let device = self.device(name)?;
        Ok((self.net)(&device.cell, &device.body))
    }

    pub fn flavour(&self, name: &str) -> Result<Flavour, String> {
        Flavour::from_model(&self.device(name)?.model)
    }
}

/// A dummy finger like `like`, every terminal on `body`
pub fn dummy(like: &Finger, body: &str) -> Finger {
    Finger { device: format!("dummy_{body}"), left: body.into(), gate: body.into(), right: body.into(), w: like.w, l: like.l, dummy: true }
}

/// Fingers of several devices in the order a pattern of their letters gives
pub fn interleave(pattern: &str, groups: &[(char, Vec<Finger>)]) -> Result<Vec<Finger>, String> {
    let mut left: BTreeMap<char, Vec<Finger>> = groups.iter().map(|(c, f)| (*c, f.clone())).collect();
    let mut out = Vec::new();
    for letter in pattern.chars() {
        let pool = left.get_mut(&letter).ok_or_else(|| format!("pattern {pattern} names no group {letter}"))?;
        out.push(pool.pop().ok_or_else(|| format!("pattern {pattern} asks more fingers of {letter} than there are"))?);
    }
    if let Some((letter, rest)) = left.iter().find(|(_, f)| !f.is_empty()) {
        return Err(format!("pattern {pattern} leaves {} fingers of {letter}", rest.len()));
    }
    Ok(out)
}

/// A symmetric order of `a` fingers of one device and `b` of another, as letters A and B: one
/// half spreads the fingers evenly, the other mirrors it, and odd ones go to the middle. Fingers
/// go in pairs that share a drain wherever the counts allow it.
pub fn centroid_pattern(a: usize, b: usize) -> String {
    let paired = a % 2 == 0 && b % 2 == 0 && (a / 2 % 2 == 0 || b / 2 % 2 == 0);
    let unit = if paired { 2 } else { 1 };
    let (a, b) = (a / unit, b / unit);
    let (half_a, half_b) = (a / 2, b / 2);
    let count = half_a + half_b;
    let mut half = String::new();
    for k in 0..count {
        let before = k * half_b / count.max(1);
        let after = (k + 1) * half_b / count.max(1);
        half.push(if after > before { 'B' } else { 'A' });
    }
    let middle: String = "A".repeat(a % 2) + &"B".repeat(b % 2);
    let whole: String = half.chars().chain(middle.chars()).chain(half.chars().rev()).collect();
    whole.chars().flat_map(|c| std::iter::repeat_n(c, unit)).collect()
}

/// Segment with a dummy at each end
pub fn dummied(body: &str, fingers: Vec<Finger>, before: bool, after: bool) -> Segment {
    let mut all = Vec::new();
    if before {
        all.push(dummy(&fingers[0], body));
    }
    let last = fingers[fingers.len() - 1].clone();
    all.extend(fingers);
    if after {
        all.push(dummy(&last, body));
    }
    Segment::new(body, all)
}

/// Free intervals of y in the trunk column, between the met2 that crosses it
pub fn free_spans(tracks: &[Track], y0: Nm, y1: Nm) -> Vec<(Nm, Nm)> {
    let mut busy: Vec<(Nm, Nm)> = tracks
        .iter()
        .map(|t| (t.y - t.width / 2 - TAB_CLEARANCE, t.y + t.width / 2 + TAB_CLEARANCE))
        .collect();
    busy.sort();
    let mut spans = Vec::new();
    let mut y = y0;
    for (b0, b1) in busy {
        if b0 > y {
            spans.push((y, b0.min(y1)));
        }
        y = y.max(b1);
    }
    if y < y1 {
        spans.push((y, y1));
    }
    spans.into_iter().filter(|(a, b)| b > a).collect()
}

/// A point in a free span nearest to `want`
pub fn free_y(spans: &[(Nm, Nm)], want: Nm, taken: &[Nm]) -> Result<Nm, String> {
    let mut best: Option<Nm> = None;
    for &(a, b) in spans {
        let mut y = rules::on_grid(want.clamp(a, b));
        while y <= b && taken.iter().any(|t| (t - y).abs() < 3 * TAB_CLEARANCE) {
            y += TAB_CLEARANCE;
        }
        if y > b {
            continue;
        }
        if best.is_none_or(|best| (best - want).abs() > (y - want).abs()) {
            best = Some(y);
        }
    }
    best.ok_or_else(|| "no free height in the trunk column for a capacitor's tab".to_string())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn centroid(pattern: &str, letter: char) -> f64 {
        let places: Vec<usize> = pattern.chars().enumerate().filter(|(_, c)| *c == letter).map(|(k, _)| k).collect();
        places.iter().sum::<usize>() as f64 / places.len() as f64
    }

    #[test]
    fn patterns_share_one_centroid() {
        for (a, b) in [(10, 4), (20, 20), (2, 2), (5, 2), (10, 10), (4, 4)] {
            let pattern = centroid_pattern(a, b);
            assert_eq!(pattern.matches('A').count(), a, "{pattern}");
            assert_eq!(pattern.matches('B').count(), b, "{pattern}");
            assert_eq!(centroid(&pattern, 'A'), centroid(&pattern, 'B'), "{a} and {b}: {pattern}");
        }
        assert_eq!(centroid_pattern(20, 20).len(), 40);
        assert!(centroid_pattern(20, 20).starts_with("AABB"));
        let odd = centroid_pattern(3, 3);
        assert!((centroid(&odd, 'A') - centroid(&odd, 'B')).abs() <= 1.0, "{odd}");
    }

    #[test]
    fn free_heights_keep_clear_of_tracks() {
        let tracks = vec![Track { net: "a".into(), y: 10_000, width: 320, x0: 0, x1: 1000 }];
        let spans = free_spans(&tracks, 0, 20_000);
        assert_eq!(spans, vec![(0, 10_000 - 160 - TAB_CLEARANCE), (10_000 + 160 + TAB_CLEARANCE, 20_000)]);
        let y = free_y(&spans, 10_000, &[]).unwrap();
        assert!((y - 10_000).abs() >= 160 + TAB_CLEARANCE, "{y}");
        assert!(free_y(&[(0, 100)], 50, &[50]).is_err());
    }
}

/// Join the wells of neighbouring rows that lie on one net, so that each well's taps reach the
/// diffusion of both rows within the latch-up distance; wells on other nets must keep their spacing
pub fn join_wells(cell: &mut Cell, wells: &[Vec<(String, Rect)>]) -> Result<(), String> {
    for pair in wells.windows(2) {
        for (net, below) in &pair[0] {
            for (other, above) in &pair[1] {
                let (x0, x1) = (below.x0.max(above.x0), below.x1.min(above.x1));
                if net == other && x1 - x0 >= rules::NWELL_WIDTH {
                    cell.add(Layer::Nwell, Rect::new(x0, below.y1, x1, above.y0));
                } else if below.x0 < above.x1 && above.x0 < below.x1 && above.y0 - below.y1 < rules::NWELL_SPACE {
                    return Err(format!("wells on {net} and {other} of neighbouring rows lie closer than the nwell spacing"));
                }
            }
        }
    }
    Ok(())
}

/// Kept on top of the nwell spacing between the n+ ring and the wells inside it
pub const WELL_MARGIN: Nm = 100;

/// The n+ ring on VDDA around the PMOS rows, which lie from `p_rows.0` to `p_rows.1` and end at
/// `rows_x1`, tied to the lowest VDDA track that crosses its left side at `x0`; its outline
pub fn pmos_ring(cell: &mut Cell, tracks: &[Track], x0: Nm, rows_x1: Nm, p_rows: (Nm, Nm)) -> Result<Rect, String> {
    let clearance = rules::NWELL_SPACE + WELL_MARGIN + rules::NWELL_ENCLOSURE + RING_TAP_WIDTH;
    let outer = Rect::new(x0, p_rows.0 - clearance, rows_x1 + rules::NWELL_ENCLOSURE + clearance, p_rows.1 + clearance);
    let ring = Ring::new(RingKind::N, outer, "VDDA")?;
    cell.add_all(ring.shapes());
    let vdda = tracks
        .iter()
        .filter(|t| t.net == "VDDA" && t.y > outer.y0 && t.y < outer.y1)
        .min_by_key(|t| t.y)
        .ok_or("no VDDA track crosses the n+ ring")?;
    cell.add_all(ring.tie(Side::Left, vdda.y - 400, vdda.y + 400));
    mos::shapes_via(&mut cell.shapes, outer.x0 + RING_TAP_WIDTH / 2, vdda.y);
    Ok(outer)
}

/// The p+ ring on VSS at `outer` around a whole cell, tied where the VSS trunk crosses its bottom
/// and top sides, then the trunks themselves, drawn once they reach both ties
pub fn vss_ring(cell: &mut Cell, trunks: &mut Trunks, outer: Rect) -> Result<(), String> {
    let ring = Ring::new(RingKind::P, outer, "VSS")?;
    cell.add_all(ring.shapes());
    let vss_x = *trunks.x.get("VSS").ok_or("no VSS trunk to tie the p+ ring to")?;
    let half = route::SUPPLY_TRUNK_WIDTH / 2;
    cell.add_all(ring.tie(Side::Bottom, vss_x - half, vss_x + half));
    cell.add_all(ring.tie(Side::Top, vss_x - half, vss_x + half));
    trunks.reach("VSS", outer.y0 + RING_TAP_WIDTH / 2);
    trunks.reach("VSS", outer.y1 - RING_TAP_WIDTH / 2);
    cell.add_all(trunks.shapes());
    Ok(())
}

