//! SKY130 layers and design rules
//!
//! A rule in brackets is named as in the SkyWater SKY130 design-rule manual. Layer numbers are
//! those of the sky130A KLayout layer map. Lengths are in nanometres.

use super::geometry::Nm;

/// Drawing, pin and label datatypes of a routing layer (sky130A KLayout layer map)
pub const DATATYPE_DRAWING: i16 = 20;
pub const DATATYPE_PIN: i16 = 16;
pub const DATATYPE_LABEL: i16 = 5;

/// Manufacturing grid (design-rule manual, x.1b)
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Capm,
}

impl Layer {
    pub const ALL: [Layer; 8] = [
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Via4,
        Layer::Met5,
        Layer::Capm,
    ];

    /// GDS layer and drawing datatype
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Capm => (89, 44),
        }
    }

    pub fn from_gds(layer: i16, datatype: i16) -> Option<Layer> {
        Layer::ALL.into_iter().find(|l| l.gds() == (layer, datatype))
    }

    /// Routing layer that a pin or label datatype on this GDS layer number belongs to
    pub fn metal_from_gds_number(layer: i16) -> Option<Layer> {
        Layer::ALL
            .into_iter()
            .find(|l| l.is_metal() && l.gds().0 == layer)
    }

    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Met5)
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Via4 => "via4",
            Layer::Met5 => "met5",
            Layer::Capm => "capm",
        }
    }
}

/// Minimum width of a metal layer (m2.1, m3.1, m4.1, m5.1)
pub fn metal_width(layer: Layer) -> Nm {
    match layer {
        Layer::Met2 => 140,
        Layer::Met3 | Layer::Met4 => 300,
        Layer::Met5 => 1600,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// Minimum spacing of a metal layer (m2.2, m3.2, m4.2, m5.2)
pub fn metal_space(layer: Layer) -> Nm {
    match layer {
        Layer::Met2 => 140,
        Layer::Met3 | Layer::Met4 => 300,
        Layer::Met5 => 1600,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// Spacing to metal wider than 3 um (m2.3ab, m3.3cd, m4.5ab)
pub fn metal_space_wide(layer: Layer) -> Nm {
    match layer {
        Layer::Met2 => 280,
        Layer::Met3 | Layer::Met4 => 400,
        Layer::Met5 => 1600,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// A via level: cut size and spacing, and the enclosures that the metals below and above need
#[derive(Clone, Copy, Debug)]
pub struct ViaRule {
    pub cut: Layer,
    pub below: Layer,
    pub above: Layer,
    pub size: Nm,
    pub space: Nm,
    pub enclosure_below: Nm,
    pub enclosure_above: Nm,
}

/// via2: 0.2 um square (via2.1a), 0.2 um apart (via2.2), met2 encloses by 0.085 um on
/// adjacent edges (via2.5, which covers via2.4), met3 by 0.065 um (m3.4)
pub const VIA2: ViaRule = ViaRule {
    cut: Layer::Via2,
    below: Layer::Met2,
    above: Layer::Met3,
    size: 200,
    space: 200,
    enclosure_below: 85,
    enclosure_above: 65,
};

/// via3: 0.2 um square (via3.1), 0.2 um apart (via3.2), met3 encloses by 0.09 um on
/// adjacent edges (via3.5, which covers via3.4), met4 by 0.065 um (m4.3)
pub const VIA3: ViaRule = ViaRule {
    cut: Layer::Via3,
    below: Layer::Met3,
    above: Layer::Met4,
    size: 200,
    space: 200,
    enclosure_below: 90,
    enclosure_above: 65,
};

/// via4: 0.8 um square (via4.1), 0.8 um apart (via4.2), met4 encloses by 0.19 um (via4.4),
/// met5 by 0.31 um (m5.3)
pub const VIA4: ViaRule = ViaRule {
    cut: Layer::Via4,
    below: Layer::Met4,
    above: Layer::Met5,
    size: 800,
    space: 800,
    enclosure_below: 190,
    enclosure_above: 310,
};

/// Minimum area of a metal (m2.6, m3.6, m4.4a, m5.4), in nm2
pub fn metal_area(layer: Layer) -> i128 {
    match layer {
        Layer::Met2 => 67_600,
        Layer::Met3 | Layer::Met4 => 240_000,
        Layer::Met5 => 4_000_000,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// Minimum capm width (capm.1)
pub const CAPM_WIDTH: Nm = 1000;
/// Minimum capm spacing (capm.2a)
pub const CAPM_SPACE: Nm = 840;
/// Minimum spacing between MIM bottom plates (capm.2b)
pub const CAPM_BOTTOM_PLATE_SPACE: Nm = 1200;
/// met3 enclosure of capm (capm.3)
pub const CAPM_MET3_ENCLOSURE: Nm = 140;
/// capm enclosure of via3 (capm.4)
pub const CAPM_VIA3_ENCLOSURE: Nm = 140;
/// capm spacing to via3 outside it (capm.5)
pub const CAPM_VIA3_SPACE: Nm = 140;
/// capm spacing to unrelated met3 (sky130A Magic technology file, drc section, capm.11)
pub const CAPM_MET3_SPACE: Nm = 1340;

/// MIM capacitance per area, in F/um2, at the nominal capacitor corner
/// (SKY130 combined SPICE model library, MIM capacitor parameters, sw_cap_mim_ca)
pub const MIM_CAP_PER_UM2: f64 = 2.0e-15;
/// Growth of each drawn MIM side in the model, in um (same parameters, sw_cap_mim_dw)
pub const MIM_SIDE_GROWTH_UM: f64 = 0.15;

/// Round up to the manufacturing grid
pub fn on_grid_up(value: Nm) -> Nm {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

/// Round to the nearest point of the manufacturing grid
pub fn on_grid(value: Nm) -> Nm {
    (value + GRID / 2).div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn layer_numbers_round_trip() {
        for layer in Layer::ALL {
            let (number, datatype) = layer.gds();
            assert_eq!(Layer::from_gds(number, datatype), Some(layer));
        }
        assert_eq!(Layer::from_gds(70, 16), None);
        assert_eq!(Layer::metal_from_gds_number(70), Some(Layer::Met3));
    }

    #[test]
    fn grid_rounding() {
        assert_eq!(on_grid_up(1481), 1485);
        assert_eq!(on_grid_up(1480), 1480);
        assert_eq!(on_grid(1482), 1480);
        assert_eq!(on_grid(1483), 1485);
    }
}
