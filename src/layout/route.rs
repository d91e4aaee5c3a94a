//! Trunk routing between rows

use std::collections::BTreeMap;

use super::geometry::{Nm, Rect, Shape};
use super::mos::{self, Track, PAD_HEIGHT, PAD_WIDTH};
use super::rules::Layer;

/// Met1 trunk widths and the gap between trunks
pub const TRUNK_WIDTH: Nm = 400;
pub const SUPPLY_TRUNK_WIDTH: Nm = 1500;
pub const TRUNK_SPACE: Nm = 300;

pub fn trunk_width(net: &str) -> Nm {
    if net == "VSS" || net == "VDDA" {
        SUPPLY_TRUNK_WIDTH
    } else {
        TRUNK_WIDTH
    }
}

/// Vertical met1 trunks in a column left of the rows, one a net, that join a net's tracks
#[derive(Clone, Debug, Default)]
pub struct Trunks {
    /// Centre x of each net's trunk
    pub x: BTreeMap<String, Nm>,
    /// Lowest and highest point that each trunk must reach
    pub span: BTreeMap<String, (Nm, Nm)>,
    pub x0: Nm,
    pub x1: Nm,
}

impl Trunks {
    /// Lay out one trunk for each net in `order`, left to right from `x0`
    pub fn new(order: &[String], x0: Nm) -> Trunks {
        let mut trunks = Trunks { x0, ..Trunks::default() };
        let mut x = x0;
        for net in order {
            let w = trunk_width(net);
            trunks.x.insert(net.clone(), x + w / 2);
            x += w + TRUNK_SPACE;
        }
        trunks.x1 = x - TRUNK_SPACE;
        trunks
    }

    pub fn reach(&mut self, net: &str, y: Nm) {
        let span = self.span.entry(net.to_string()).or_insert((y, y));
        span.0 = span.0.min(y);
        span.1 = span.1.max(y);
    }

    /// Extend every track whose net has a trunk to it, with a via1 at the trunk
    pub fn join(&mut self, tracks: &[Track]) -> Result<Vec<Shape>, String> {
        let mut shapes = Vec::new();
        for track in tracks {
            let Some(&x) = self.x.get(&track.net) else { continue };
            if track.x0 < self.x1 {
                return Err(format!("a track of {} starts at {} nm, inside the trunk column", track.net, track.x0));
            }
            let extension = Rect::new(x - PAD_HEIGHT / 2, track.y - track.width / 2, track.x0 + PAD_HEIGHT, track.y - track.width / 2 + track.width);
            shapes.push(Shape { layer: Layer::Met2, rect: extension });
            mos::shapes_via(&mut shapes, x, track.y);
            self.reach(&track.net, track.y);
        }
        Ok(shapes)
    }

    /// The trunks themselves, from each net's lowest to highest point
    pub fn shapes(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        for (net, &(y0, y1)) in &self.span {
            let x = self.x[net];
            let half = trunk_width(net) / 2;
            let reach = PAD_HEIGHT / 2;
            shapes.push(Shape { layer: Layer::Met1, rect: Rect::new(x - half.max(PAD_WIDTH / 2), y0 - reach, x + half.max(PAD_WIDTH / 2), y1 + reach) });
        }
        shapes
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn tracks_reach_their_trunks() {
        let order = vec!["VSS".to_string(), "a".to_string()];
        let mut trunks = Trunks::new(&order, 0);
        assert_eq!(trunks.x["VSS"], SUPPLY_TRUNK_WIDTH / 2);
        let tracks = vec![
            Track { net: "a".into(), y: 1000, width: 320, x0: 10_000, x1: 12_000 },
            Track { net: "a".into(), y: 9000, width: 320, x0: 11_000, x1: 12_000 },
            Track { net: "b".into(), y: 5000, width: 320, x0: 10_000, x1: 12_000 },
        ];
        let shapes = trunks.join(&tracks).unwrap();
        assert_eq!(shapes.iter().filter(|s| s.layer == Layer::Via1).count(), 2);
        assert_eq!(trunks.span["a"], (1000, 9000));
        assert!(!trunks.span.contains_key("b"));
        let inside = vec![Track { net: "a".into(), y: 0, width: 320, x0: 100, x1: 200 }];
        assert!(trunks.join(&inside).is_err());
    }
}
