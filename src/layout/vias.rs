//! Vias and via stacks

use super::geometry::{Nm, Rect, Shape};
use super::rules::{metal_area, on_grid_up, Layer, ViaRule, MCON, VIA1, VIA2, VIA3, VIA4};

/// The via level whose metal below is `layer`
pub fn rule_above(layer: Layer) -> Option<ViaRule> {
    [MCON, VIA1, VIA2, VIA3, VIA4].into_iter().find(|v| v.below == layer)
}

/// One cut centred at (cx, cy) with square landing pads on both metals
pub fn via(rule: &ViaRule, cx: Nm, cy: Nm) -> Vec<Shape> {
    let cut = Rect::centred(cx, cy, rule.size, rule.size);
    vec![
        Shape { layer: rule.below, rect: cut.grow(rule.enclosure_below) },
        Shape { layer: rule.cut, rect: cut },
        Shape { layer: rule.above, rect: cut.grow(rule.enclosure_above) },
    ]
}

/// Lower ends of cuts of `size` spaced at `pitch` along [from, to], centred, as many as fit
pub fn cuts_along(from: Nm, to: Nm, size: Nm, pitch: Nm) -> Vec<Nm> {
    if to - from < size {
        return Vec::new();
    }
    let count = (to - from - size) / pitch + 1;
    let span = (count - 1) * pitch + size;
    let start = super::rules::on_grid(from + (to - from - span) / 2);
    (0..count).map(|k| start + k * pitch).collect()
}

/// Cuts of one via level that fit inside `region` at the given pitch, centred in it
pub fn via_array(rule: &ViaRule, region: &Rect, pitch: Nm) -> Vec<Rect> {
    let pitch = pitch.max(rule.size + rule.space);
    let count = |length: Nm| if length < rule.size { 0 } else { (length - rule.size) / pitch + 1 };
    let (nx, ny) = (count(region.width()), count(region.height()));
    let span = |n: Nm| (n - 1) * pitch + rule.size;
    let x0 = super::rules::on_grid(region.x0 + (region.width() - span(nx)) / 2);
    let y0 = super::rules::on_grid(region.y0 + (region.height() - span(ny)) / 2);
    let mut cuts = Vec::new();
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + i * pitch;
            let y = y0 + j * pitch;
            cuts.push(Rect::new(x, y, x + rule.size, y + rule.size));
        }
    }
    cuts
}

/// Vias from metal `from` up to metal `to`, stacked at one point. Each metal between them gets
/// one square pad that covers both of its vias and its minimum area.
pub fn stack(from: Layer, to: Layer, cx: Nm, cy: Nm) -> Result<Vec<Shape>, String> {
    let mut shapes: Vec<Shape> = Vec::new();
    let mut layer = from;
    while layer != to {
        let rule = rule_above(layer).ok_or_else(|| format!("no via stack from {from:?} up to {to:?}"))?;
        shapes.extend(via(&rule, cx, cy));
        layer = rule.above;
    }
    let mut merged: Vec<Shape> = Vec::new();
    for shape in shapes {
        match merged.iter_mut().find(|s| s.layer == shape.layer) {
            Some(pad) => pad.rect = pad.rect.union(&shape.rect),
            None => merged.push(shape),
        }
    }
    for pad in merged.iter_mut().filter(|s| s.layer.is_metal()) {
        let least = (metal_area(pad.layer) as f64).sqrt().ceil() as Nm;
        let side = on_grid_up(pad.rect.width().max(least));
        if side > pad.rect.width() {
            pad.rect = Rect::centred(cx, cy, side, side);
        }
    }
    Ok(merged)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn stack_reaches_every_level() {
        let shapes = stack(Layer::Met2, Layer::Met5, 0, 0).unwrap();
        let cuts: Vec<Layer> = shapes.iter().map(|s| s.layer).filter(|l| !l.is_metal()).collect();
        assert_eq!(cuts, vec![Layer::Via2, Layer::Via3, Layer::Via4]);
        let via4_pad = shapes.iter().find(|s| s.layer == Layer::Met5).unwrap();
        assert_eq!(via4_pad.rect.width(), 2000);
        assert!(shapes.iter().filter(|s| s.layer.is_metal()).all(|s| s.rect.area() >= metal_area(s.layer)));
        assert_eq!(shapes.iter().filter(|s| s.layer == Layer::Met3).count(), 1);
        assert!(stack(Layer::Met5, Layer::Met2, 0, 0).is_err());
    }

    #[test]
    fn array_stays_inside_its_region() {
        let region = Rect::new(0, 0, 5000, 2300);
        let cuts = via_array(&VIA3, &region, 2000);
        assert_eq!(cuts.len(), 3 * 2);
        assert!(cuts.iter().all(|c| region.contains(c)));
        assert!(via_array(&VIA3, &Rect::new(0, 0, 150, 150), 400).is_empty());
    }
}
