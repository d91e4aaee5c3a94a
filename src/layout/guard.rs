//! Guard rings

use super::geometry::{Nm, Rect, Shape};
use super::rules::{self, Layer, MCON};
use super::vias::cuts_along;

/// Width of the tap of a ring, wide enough that the nwell of an n+ ring meets nwell.1
pub const RING_TAP_WIDTH: Nm = 500;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum RingKind {
    /// p+ tap in the substrate, for VSS
    P,
    /// n+ tap in its own nwell, for VDDA
    N,
}

/// A closed tap ring whose tap's outer edge is `outer`
#[derive(Clone, Debug, PartialEq)]
pub struct Ring {
    pub kind: RingKind,
    pub outer: Rect,
    pub net: String,
}

impl Ring {
    pub fn new(kind: RingKind, outer: Rect, net: &str) -> Result<Ring, String> {
        let least = 4 * RING_TAP_WIDTH;
        if outer.width() < least || outer.height() < least {
            return Err(format!("a guard ring of {} by {} nm is too small", outer.width(), outer.height()));
        }
        Ok(Ring { kind, outer, net: net.to_string() })
    }

    /// Inner edge of the tap
    pub fn inner(&self) -> Rect {
        self.outer.grow(-RING_TAP_WIDTH)
    }

    /// Outer edge of everything the ring draws (implant, and the nwell of an n+ ring)
    pub fn extent(&self) -> Rect {
        match self.kind {
            RingKind::P => self.outer.grow(rules::IMPLANT_ENCLOSURE),
            RingKind::N => self.outer.grow(rules::NWELL_ENCLOSURE.max(rules::IMPLANT_ENCLOSURE)),
        }
    }

    /// Inner edge of everything the ring draws
    pub fn keep_out(&self) -> Rect {
        match self.kind {
            RingKind::P => self.inner().grow(-rules::IMPLANT_ENCLOSURE),
            RingKind::N => self.inner().grow(-rules::NWELL_ENCLOSURE.max(rules::IMPLANT_ENCLOSURE)),
        }
    }

    /// The four sides of a band between `outer` and `outer` shrunk by `width`
    fn band(outer: &Rect, width: Nm) -> [Rect; 4] {
        let inner = outer.grow(-width);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    /// Centre line of the tap on each side: bottom, top, left, right
    fn centres(&self) -> (Nm, Nm, Nm, Nm) {
        let half = RING_TAP_WIDTH / 2;
        (self.outer.y0 + half, self.outer.y1 - half, self.outer.x0 + half, self.outer.x1 - half)
    }

    /// Tap, contacts, li1, implant and (for an n+ ring) nwell
    pub fn shapes(&self) -> Vec<Shape> {
        let mut shapes = Vec::new();
        let mut add = |layer: Layer, rect: Rect| shapes.push(Shape { layer, rect });
        for side in Ring::band(&self.outer, RING_TAP_WIDTH) {
            add(Layer::Tap, side);
        }
        let implant = if self.kind == RingKind::P { Layer::Psdm } else { Layer::Nsdm };
        for side in Ring::band(&self.outer.grow(rules::IMPLANT_ENCLOSURE), RING_TAP_WIDTH + 2 * rules::IMPLANT_ENCLOSURE) {
            add(implant, side);
        }
        if self.kind == RingKind::N {
            for side in Ring::band(&self.outer.grow(rules::NWELL_ENCLOSURE), RING_TAP_WIDTH + 2 * rules::NWELL_ENCLOSURE) {
                add(Layer::Nwell, side);
            }
        }

        // li1 along the tap's centre line, with contacts all round; li1 reaches past the corner
        // contacts so that it encloses them on two adjacent edges (li.5)
        let half = rules::LICON_SIZE / 2;
        let (bottom, top, left, right) = self.centres();
        let pitch = super::mos::TAP_CONTACT_PITCH;
        let end = half + rules::LI_LICON_ENCLOSURE;
        let li = [
            Rect::new(left - end, bottom - half, right + end, bottom + half),
            Rect::new(left - end, top - half, right + end, top + half),
            Rect::new(left - half, bottom - end, left + half, top + end),
            Rect::new(right - half, bottom - end, right + half, top + end),
        ];
        for rect in li {
            add(Layer::Li, rect);
        }
        for y in [bottom, top] {
            for x in cuts_along(left - half, right + half, rules::LICON_SIZE, pitch) {
                add(Layer::Licon, Rect::new(x, y - half, x + rules::LICON_SIZE, y + half));
            }
        }
        for x in [left, right] {
            for y in cuts_along(bottom + half + rules::LICON_SPACE, top - half - rules::LICON_SPACE, rules::LICON_SIZE, pitch) {
                add(Layer::Licon, Rect::new(x - half, y, x + half, y + rules::LICON_SIZE));
            }
        }
        shapes
    }

    /// Contacts from the ring's li1 up to a met1 pad over a stretch of one side, for the tie to
    /// its net: the stretch runs from `from` to `to` along the side (x on the bottom and top,
    /// y on the left and right)
    pub fn tie(&self, side: Side, from: Nm, to: Nm) -> Vec<Shape> {
        let half = MCON.size / 2;
        let (bottom, top, left, right) = self.centres();
        let pitch = MCON.size + MCON.space;
        let mut shapes = Vec::new();
        match side {
            Side::Bottom | Side::Top => {
                let y = if side == Side::Bottom { bottom } else { top };
                let cuts = cuts_along(from, to, MCON.size, pitch);
                for &x in &cuts {
                    shapes.push(Shape { layer: Layer::Mcon, rect: Rect::new(x, y - half, x + MCON.size, y + half) });
                }
                if let (Some(first), Some(last)) = (cuts.first(), cuts.last()) {
                    let pad = Rect::new(first - MCON.enclosure_above, y - half - MCON.enclosure_above, last + MCON.size + MCON.enclosure_above, y + half + MCON.enclosure_above);
                    shapes.push(Shape { layer: Layer::Met1, rect: pad });
                }
            }
            Side::Left | Side::Right => {
                let x = if side == Side::Left { left } else { right };
                let cuts = cuts_along(from, to, MCON.size, pitch);
                for &y in &cuts {
                    shapes.push(Shape { layer: Layer::Mcon, rect: Rect::new(x - half, y, x + half, y + MCON.size) });
                }
                if let (Some(first), Some(last)) = (cuts.first(), cuts.last()) {
                    let pad = Rect::new(x - half - MCON.enclosure_above, first - MCON.enclosure_above, x + half + MCON.enclosure_above, last + MCON.size + MCON.enclosure_above);
                    shapes.push(Shape { layer: Layer::Met1, rect: pad });
                }
            }
        }
        shapes
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
    Left,
    Right,
}


#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn ring_is_closed_and_contacted() {
        let ring = Ring::new(RingKind::N, Rect::new(0, 0, 20_000, 10_000), "VDDA").unwrap();
        let shapes = ring.shapes();
        let taps: Vec<Rect> = shapes.iter().filter(|s| s.layer == Layer::Tap).map(|s| s.rect).collect();
        assert_eq!(taps.len(), 4);
        let bbox = taps.iter().skip(1).fold(taps[0], |b, t| b.union(t));
        assert_eq!(bbox, ring.outer);
        // a contact every tap-contact pitch along the 59 um of centre line
        let contacts = shapes.iter().filter(|s| s.layer == Layer::Licon).count() as Nm;
        assert!(contacts >= 59_000 / super::super::mos::TAP_CONTACT_PITCH, "{contacts} contacts");
        assert!(shapes.iter().any(|s| s.layer == Layer::Nwell));
        assert!(Ring::new(RingKind::P, Rect::new(0, 0, 1000, 1000), "VSS").is_err());
    }

    #[test]
    fn tie_lands_on_the_side() {
        let ring = Ring::new(RingKind::P, Rect::new(0, 0, 20_000, 10_000), "VSS").unwrap();
        let tie = ring.tie(Side::Left, 2000, 4000);
        let pad = tie.iter().find(|s| s.layer == Layer::Met1).unwrap().rect;
        assert!(pad.x0 >= 0 && pad.x1 <= RING_TAP_WIDTH);
        assert!(tie.iter().filter(|s| s.layer == Layer::Mcon).count() >= 5);
    }
}
