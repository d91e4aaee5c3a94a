//! SKY130 layers and design rules
//!
//! A rule in brackets is named as in the SkyWater SKY130 design-rule manual. Layer numbers are
//! those of the sky130A KLayout layer map. Lengths are in nanometres.

use super::units::Nm;

/// Drawing, pin and label datatypes of a routing layer (sky130A KLayout layer map)
pub const DATATYPE_DRAWING: i16 = 20;
pub const DATATYPE_PIN: i16 = 16;
pub const DATATYPE_LABEL: i16 = 5;

/// Manufacturing grid (design-rule manual, x.1b)
pub const GRID: Nm = 5;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Nwell,
    Diff,
    Tap,
    Poly,
    Licon,
    Li,
    Mcon,
    Met1,
    Via1,
    Met2,
    Via2,
    Met3,
    Via3,
    Met4,
    Via4,
    Met5,
    Capm,
    Nsdm,
    Psdm,
    Lvtn,
    Hvntm,
    Hvi,
    /// Native transistor marker (areaid.lvNative)
    Lvid,
    Npc,
    /// P+ poly resistor implant
    Rpm,
    /// Poly resistor body marker (poly.res)
    PolyRes,
    /// Diode marker (areaid.diode)
    DiodeArea,
}

impl Layer {
    pub const ALL: [Layer; 27] = [
        Layer::Nwell,
        Layer::Diff,
        Layer::Tap,
        Layer::Poly,
        Layer::Licon,
        Layer::Li,
        Layer::Mcon,
        Layer::Met1,
        Layer::Via1,
        Layer::Met2,
        Layer::Via2,
        Layer::Met3,
        Layer::Via3,
        Layer::Met4,
        Layer::Via4,
        Layer::Met5,
        Layer::Capm,
        Layer::Nsdm,
        Layer::Psdm,
        Layer::Lvtn,
        Layer::Hvntm,
        Layer::Hvi,
        Layer::Lvid,
        Layer::Npc,
        Layer::Rpm,
        Layer::PolyRes,
        Layer::DiodeArea,
    ];

    /// GDS layer and drawing datatype
    pub fn gds(self) -> (i16, i16) {
        match self {
            Layer::Nwell => (64, 20),
            Layer::Diff => (65, 20),
            Layer::Tap => (65, 44),
            Layer::Poly => (66, 20),
            Layer::Licon => (66, 44),
            Layer::Li => (67, 20),
            Layer::Mcon => (67, 44),
            Layer::Met1 => (68, 20),
            Layer::Via1 => (68, 44),
            Layer::Met2 => (69, 20),
            Layer::Via2 => (69, 44),
            Layer::Met3 => (70, 20),
            Layer::Via3 => (70, 44),
            Layer::Met4 => (71, 20),
            Layer::Via4 => (71, 44),
            Layer::Met5 => (72, 20),
            Layer::Capm => (89, 44),
            Layer::Nsdm => (93, 44),
            Layer::Psdm => (94, 20),
            Layer::Lvtn => (125, 44),
            Layer::Hvntm => (125, 20),
            Layer::Hvi => (75, 20),
            Layer::Lvid => (81, 60),
            Layer::Npc => (95, 20),
            Layer::Rpm => (86, 20),
            Layer::PolyRes => (66, 13),
            Layer::DiodeArea => (81, 23),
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

    /// Routing layers, li1 included
    pub fn is_metal(self) -> bool {
        matches!(self, Layer::Li | Layer::Met1 | Layer::Met2 | Layer::Met3 | Layer::Met4 | Layer::Met5)
    }

    /// Layer name in the kit's technology LEF
    pub fn lef_name(self) -> &'static str {
        match self {
            Layer::Li => "li1",
            Layer::Mcon => "mcon",
            Layer::Met1 => "met1",
            Layer::Via1 => "via",
            Layer::Met2 => "met2",
            Layer::Via2 => "via2",
            Layer::Met3 => "met3",
            Layer::Via3 => "via3",
            Layer::Met4 => "met4",
            Layer::Via4 => "via4",
            Layer::Met5 => "met5",
            Layer::Capm => "capm",
            _ => "",
        }
    }
}

/// Minimum width of a metal layer (li.1, m1.1, m2.1, m3.1, m4.1, m5.1)
pub fn metal_width(layer: Layer) -> Nm {
    match layer {
        Layer::Li => 170,
        Layer::Met1 => 140,
        Layer::Met2 => 140,
        Layer::Met3 | Layer::Met4 => 300,
        Layer::Met5 => 1600,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// Minimum spacing of a metal layer (li.3, m1.2, m2.2, m3.2, m4.2, m5.2)
pub fn metal_space(layer: Layer) -> Nm {
    match layer {
        Layer::Li => 170,
        Layer::Met1 => 140,
        Layer::Met2 => 140,
        Layer::Met3 | Layer::Met4 => 300,
        Layer::Met5 => 1600,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// Spacing to metal wider than 3 um (m1.3ab, m2.3ab, m3.3cd, m4.5ab)
pub fn metal_space_wide(layer: Layer) -> Nm {
    match layer {
        Layer::Met1 => 280,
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

/// mcon: 0.17 um square (ct.1), 0.19 um apart (ct.2), li1 need not enclose it (ct.4), met1
/// encloses by 0.03 um (m1.4) and 0.06 um on two adjacent edges (m1.5)
pub const MCON: ViaRule = ViaRule {
    cut: Layer::Mcon,
    below: Layer::Li,
    above: Layer::Met1,
    size: 170,
    space: 190,
    enclosure_below: 0,
    enclosure_above: 60,
};

/// via: 0.15 um square (via.1a), 0.17 um apart (via.2), met1 encloses by 0.085 um on two
/// adjacent edges (via.5a, which covers via.4a), met2 by 0.085 um (m2.5, which covers m2.4)
pub const VIA1: ViaRule = ViaRule {
    cut: Layer::Via1,
    below: Layer::Met1,
    above: Layer::Met2,
    size: 150,
    space: 170,
    enclosure_below: 85,
    enclosure_above: 85,
};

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

/// Minimum area of a metal (li.6, m1.6, m2.6, m3.6, m4.4a, m5.4), in nm2
pub fn metal_area(layer: Layer) -> i128 {
    match layer {
        Layer::Li => 56_100,
        Layer::Met1 => 83_000,
        Layer::Met2 => 67_600,
        Layer::Met3 | Layer::Met4 => 240_000,
        Layer::Met5 => 4_000_000,
        _ => panic!("{layer:?} is not a metal"),
    }
}

/// Diffusion and tap width (diff/tap.1) and spacing (diff/tap.3)
pub const DIFF_WIDTH: Nm = 150;
pub const DIFF_SPACE: Nm = 270;
/// Spacing of thick-oxide diffusion (diff/tap.15a)
pub const MV_DIFF_SPACE: Nm = 300;
/// Poly width (poly.1a) and spacing (poly.2)
pub const POLY_WIDTH: Nm = 150;
pub const POLY_SPACE: Nm = 210;
/// Poly extension beyond diffusion, the gate's endcap (poly.8)
pub const POLY_ENDCAP: Nm = 130;
/// Diffusion extension beyond a gate (poly.7)
pub const DIFF_PAST_GATE: Nm = 250;
/// Contact size (licon.1) and spacing (licon.2)
pub const LICON_SIZE: Nm = 170;
pub const LICON_SPACE: Nm = 170;
/// Diffusion enclosure of a contact in one direction (licon.5c); 0.04 um in the other (licon.5a)
pub const DIFF_LICON_ENCLOSURE: Nm = 60;
/// Tap enclosure of a contact in one direction (licon.7)
pub const TAP_LICON_ENCLOSURE: Nm = 120;
/// Poly enclosure of a contact (licon.8), and in one direction (licon.8a)
pub const POLY_LICON_ENCLOSURE: Nm = 50;
pub const POLY_LICON_ENCLOSURE_END: Nm = 80;
/// Contact on diffusion to gate spacing (licon.11)
pub const LICON_GATE_SPACE: Nm = 55;
/// Poly contact to diffusion spacing (licon.14), kept at the distance that Magic's generators use
pub const POLY_LICON_DIFF_SPACE: Nm = 235;
/// npc enclosure of a poly contact (licon.6 asks 0.045 um in the core; Magic's generators use 0.1 um)
pub const NPC_LICON_ENCLOSURE: Nm = 100;
/// npc spacing, below which two npc shapes must be merged (npc.2)
pub const NPC_SPACE: Nm = 270;
/// met1 enclosure of an mcon (m1.4); 0.06 um in one direction (m1.5)
pub const MET1_MCON_ENCLOSURE: Nm = 30;
/// met1 enclosure of a via1 (via.4a); 0.085 um in one direction (via.5a)
pub const MET1_VIA1_ENCLOSURE: Nm = 55;
/// li1 enclosure of a contact in one direction (li.5)
pub const LI_LICON_ENCLOSURE: Nm = 80;
/// Implant enclosure of diffusion and tap (nsd.5a, psd.5a), width and spacing (nsd.1, nsd.2)
pub const IMPLANT_ENCLOSURE: Nm = 125;
pub const IMPLANT_WIDTH: Nm = 380;
/// nwell width (nwell.1), spacing (nwell.2a) and enclosure of p+ diffusion and n+ tap (diff/tap.8, diff/tap.10)
pub const NWELL_WIDTH: Nm = 840;
pub const NWELL_SPACE: Nm = 1270;
pub const NWELL_ENCLOSURE: Nm = 180;
/// nwell spacing to n+ diffusion (diff/tap.9)
pub const NWELL_NDIFF_SPACE: Nm = 340;
/// lvtn enclosure of a gate (lvtn.4b), width (lvtn.1a) and spacing (lvtn.2)
pub const LVTN_GATE_ENCLOSURE: Nm = 180;
pub const LVTN_WIDTH: Nm = 380;
/// hvntm enclosure of thick-oxide n+ diffusion, as Magic's generator draws it, width and
/// spacing (hvntm.1, hvntm.2)
pub const HVNTM_ENCLOSURE: Nm = 185;
pub const HVNTM_WIDTH: Nm = 700;
/// hvi enclosure of thick-oxide diffusion and tap, as Magic's generator draws it, width (hvi.1)
/// and spacing (hvi.2a)
pub const HVI_ENCLOSURE: Nm = 185;
pub const HVI_WIDTH: Nm = 600;
pub const HVI_SPACE: Nm = 700;
/// areaid.lvNative enclosure of a native gate, as Magic's generator draws it
pub const LVID_GATE_ENCLOSURE: Nm = 100;
/// Smallest transistor width that the kit's models bin
pub const MOS_MIN_WIDTH: Nm = 420;
/// Native transistor's smallest length in the kit's models
pub const NATIVE_MIN_LENGTH: Nm = 500;

/// Precision resistor: contact slot of 0.19 by 2.0 um in each head (licon.1b, licon.1c)
pub const RES_SLOT_WIDTH: Nm = 190;
pub const RES_SLOT_LENGTH: Nm = 2000;
/// Poly beyond the slot at the head's end (licon.8a)
pub const RES_HEAD_END: Nm = 80;
/// rpm enclosure of poly in width and in length (rpm.3), width (rpm.1a) and spacing (rpm.2)
pub const RPM_POLY_ENCLOSURE_SIDE: Nm = 290;
pub const RPM_POLY_ENCLOSURE_END: Nm = 200;
pub const RPM_WIDTH: Nm = 1270;
pub const RPM_SPACE: Nm = 840;
/// npc enclosure of resistor poly (npc.5, as Magic's generator draws it)
pub const RES_NPC_ENCLOSURE: Nm = 95;
/// Poly resistor spacing to diffusion and tap (poly.9)
pub const RES_DIFF_SPACE: Nm = 480;
/// Widths of res_high_po that the kit's models and Magic's extraction know, in nm
pub const RES_HIGH_PO_WIDTHS: [Nm; 5] = [350, 690, 1410, 2850, 5730];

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
/// Magic's met4 over met3, per area in F/um2 and per edge in F/um (sky130A.tech, extract section)
pub const MIM_M4_OVER_M3_PER_UM2: f64 = 84.03e-18;
pub const MIM_M4_EDGE_OVER_M3_PER_UM: f64 = 70.52e-18;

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
