//! MIM capacitor unit (cap_mim_m3_1)

use super::geometry::{Cell, Nm, Rect};
use super::rules::{self, Layer, VIA3};
use super::vias::via_array;

/// Pitch of the via3 cuts that join the capm top plate to met4
pub const TOP_PLATE_VIA_PITCH: Nm = 2000;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum UnitKind {
    /// Both plates free, for the nets that the level above gives them
    Active,
    /// Top plate joined to the bottom plate through via3 on a met3 tab at the left edge
    Dummy,
}

/// Where the dummy's plate short sits, relative to the capm's lower left corner
pub struct DummyShort {
    pub cut: Rect,
    pub met3_tab: Rect,
    pub met4_tab: Rect,
}

pub fn dummy_short() -> DummyShort {
    let size = VIA3.size;

    // keep the cut a via's width further from the capm than capm.5 asks, for Magic's own rule
    let cut_right = -(rules::CAPM_VIA3_SPACE + size);
    let cut = Rect::new(cut_right - size, 900, cut_right, 900 + size);
    DummyShort {
        cut,
        met3_tab: Rect::new(cut.x0 - 2 * VIA3.enclosure_below, cut.y0 - 300, -rules::CAPM_MET3_ENCLOSURE, cut.y1 + 300),
        met4_tab: Rect::new(cut.x0 - 100, cut.y0 - 100, 0, cut.y1 + 100),
    }
}

/// A unit: capm of `width` by `length` with its lower left corner at the origin, the met3
/// bottom plate around it, and a met4 top plate over it joined by a via3 array
pub fn mim_unit(name: &str, width: Nm, length: Nm, kind: UnitKind) -> Result<Cell, String> {
    if width < rules::CAPM_WIDTH || length < rules::CAPM_WIDTH {
        return Err(format!("MIM unit {width} x {length} nm is under the capm width of {} nm", rules::CAPM_WIDTH));
    }
    if width % rules::GRID != 0 || length % rules::GRID != 0 {
        return Err(format!("MIM unit {width} x {length} nm is off the {} nm grid", rules::GRID));
    }
    let mut cell = Cell::new(name);
    let capm = Rect::new(0, 0, width, length);
    cell.add(Layer::Capm, capm);
    cell.add(Layer::Met3, capm.grow(rules::CAPM_MET3_ENCLOSURE));
    cell.add(Layer::Met4, capm);

    // join the top plate to met4
    let region = capm.grow(-rules::CAPM_VIA3_ENCLOSURE.max(VIA3.enclosure_above));
    for cut in via_array(&VIA3, &region, TOP_PLATE_VIA_PITCH) {
        cell.add(Layer::Via3, cut);
    }

    // short the plates of a dummy
    if kind == UnitKind::Dummy {
        let short = dummy_short();
        cell.add(Layer::Met3, short.met3_tab);
        cell.add(Layer::Via3, short.cut);
        cell.add(Layer::Met4, short.met4_tab);
    }
    Ok(cell)
}

/// Capacitance of one unit at the nominal corner, as the kit's model computes it
pub fn unit_capacitance(width: Nm, length: Nm) -> f64 {
    let w = width as f64 / 1000.0 + rules::MIM_SIDE_GROWTH_UM;
    let l = length as f64 / 1000.0 + rules::MIM_SIDE_GROWTH_UM;
    rules::MIM_CAP_PER_UM2 * w * l
}

/// Capacitance that Magic extracts beside each unit's device, from the met4 top plate over the
/// met3 bottom plate (sky130A.tech extract section: defaultoverlap allm4 over allm3, 84.03 aF/um2,
/// and defaultsideoverlap, 70.52 aF/um of edge). Magic counts it although the capm lies between
/// the plates, and it adds 4.8% to a unit of 1 pF.
pub fn unit_parasitic(width: Nm, length: Nm) -> f64 {
    let (w, l) = (width as f64 / 1000.0, length as f64 / 1000.0);
    rules::MIM_M4_OVER_M3_PER_UM2 * w * l + rules::MIM_M4_EDGE_OVER_M3_PER_UM * 2.0 * (w + l)
}

/// Side of a square unit, on a 10 nm step, whose device and extracted parasitic together come
/// nearest to `farads`
pub fn square_side_with_parasitic_for(farads: f64) -> Nm {
    let total = |side: Nm| unit_capacitance(side, side) + unit_parasitic(side, side);
    let mut side = square_side_for(farads);
    while side > rules::CAPM_WIDTH && total(side) > farads {
        side -= 10;
    }
    if (total(side + 10) - farads).abs() < (total(side) - farads).abs() {
        side += 10;
    }
    side
}

/// Side of a square unit, on a 10 nm step, whose capacitance is nearest to `farads`
pub fn square_side_for(farads: f64) -> Nm {
    let side_um = (farads / rules::MIM_CAP_PER_UM2).sqrt() - rules::MIM_SIDE_GROWTH_UM;
    ((side_um * 100.0).round() as Nm) * 10
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn dummy_short_keeps_its_spacings() {
        let short = dummy_short();
        assert!(-short.cut.x1 >= rules::CAPM_VIA3_SPACE);
        assert!(short.met3_tab.x1 == -rules::CAPM_MET3_ENCLOSURE);
        assert!(short.cut.x0 - short.met3_tab.x0 >= VIA3.enclosure_below);
        assert!(short.cut.x0 - short.met4_tab.x0 >= VIA3.enclosure_above);
    }

    #[test]
    fn unit_is_rejected_under_minimum_width() {
        assert!(mim_unit("u", 995, 5000, UnitKind::Active).is_err());
        assert!(mim_unit("u", 5002, 5000, UnitKind::Active).is_err());
        let unit = mim_unit("u", 5000, 5000, UnitKind::Dummy).unwrap();
        assert_eq!(unit.shapes.iter().filter(|s| s.layer == Layer::Capm).count(), 1);
    }

    #[test]
    fn parasitic_of_the_hand_case() {
        // 20 x 10 um: 200 um2 at 84.03 aF and 60 um of edge at 70.52 aF
        let c = unit_parasitic(20000, 10000);
        assert!((c - (200.0 * 84.03e-18 + 60.0 * 70.52e-18)).abs() < 1e-21, "{c}");
        assert!((unit_parasitic(10000, 20000) - c).abs() < 1e-21);
    }

    #[test]
    fn side_with_parasitic_gives_the_asked_total() {
        let side = square_side_with_parasitic_for(1e-12);
        let total = unit_capacitance(side, side) + unit_parasitic(side, side);
        println!("1 pF with parasitic: side {side} nm, {:.4} pF", total * 1e12);
        assert!(side < square_side_for(1e-12));
        assert!((total - 1e-12).abs() < 0.002e-12, "{total}");
        let step = |s: Nm| unit_capacitance(s, s) + unit_parasitic(s, s);
        assert!((step(side - 10) - 1e-12).abs() >= (total - 1e-12).abs());
        assert!((step(side + 10) - 1e-12).abs() >= (total - 1e-12).abs());
    }

    #[test]
    fn side_gives_the_asked_capacitance() {
        let side = square_side_for(0.5e-12);
        assert_eq!(side, 15660);
        let c = unit_capacitance(side, side);
        assert!((c - 0.5e-12).abs() < 0.002e-12, "{c}");
    }
}
