//! LEF abstracts

use std::path::Path;

use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape, LefSymmetry, LefUnits,
};

use super::geometry::{Library, Nm, Rect};
use super::rules::Layer;

fn um(value: Nm) -> LefDecimal {
    LefDecimal::new(value, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(r.x0), um(r.y0)), LefPoint::new(um(r.x1), um(r.y1))))
}

fn layer_geometries(layer: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer.lef_name().to_string(),
        geometries: rects.iter().map(rect).collect(),
        vias: Vec::new(),
        except_pg_net: None,
        spacing: None,
        width: None,
    }
}

fn pins_of(cell: &crate::layout::geometry::Cell) -> Vec<LefPin> {
    let mut pins: Vec<LefPin> = Vec::new();
    for pin in &cell.pins {
        let port = LefPort { class: None, layers: vec![layer_geometries(pin.layer, &[pin.rect])] };
        match pins.iter_mut().find(|p| p.name == pin.name) {
            Some(existing) => existing.ports.push(port),
            None => {
                let use_ = if pin.name == "VSS" { LefPinUse::Ground } else { LefPinUse::Signal };
                let mut lef_pin = LefPin { name: pin.name.clone(), ..LefPin::default() };
                lef_pin.direction = Some(LefPinDirection::Inout);
                lef_pin.use_ = Some(use_);
                lef_pin.ports.push(port);
                pins.push(lef_pin);
            }
        }
    }
    pins
}

fn library_of(top: &str, width: Nm, height: Nm, pins: Vec<LefPin>, obs: Vec<LefLayerGeometries>) -> Result<LefLibrary, String> {
    let mut lef_macro = LefMacro::new(top);
    lef_macro.class = Some(LefMacroClass::Block { tp: None });
    lef_macro.foreign = Some(LefForeign { cell_name: top.to_string(), pt: None, orient: Default::default() });
    lef_macro.origin = Some(LefPoint::new(um(0), um(0)));
    lef_macro.size = Some((um(width), um(height)));
    lef_macro.symmetry = Some(vec![LefSymmetry::X, LefSymmetry::Y]);
    lef_macro.pins = pins;
    lef_macro.obs = obs;

    let mut lef = LefLibrary::new();
    lef.version = Some(LefDecimal::new(58, 1));
    lef.bus_bit_chars = Some(('[', ']'));
    lef.divider_char = Some('/');
    lef.units = Some(LefUnits { database_microns: Some(lef21::LefDbuPerMicron::try_new(LefDecimal::new(1000, 0)).map_err(|e| format!("{e:?}"))?), ..Default::default() });
    lef.macros.push(lef_macro);
    Ok(lef)
}

/// An abstract of `top`: its outline from the origin, every pin, and every other metal as OBS
pub fn abstract_of(library: &Library, top: &str) -> Result<LefLibrary, String> {
    let cell = library.cell(top).ok_or_else(|| format!("no cell {top}"))?;
    let bbox = library.bounding_box(top)?;
    if bbox.x0 != 0 || bbox.y0 != 0 {
        return Err(format!("cell {top} does not start at the origin"));
    }
    let shapes = library.flatten(top)?;
    let mut obs = Vec::new();
    for layer in Layer::ALL.into_iter().filter(|l| l.is_metal()) {
        let rects: Vec<Rect> = shapes
            .iter()
            .filter(|s| s.layer == layer)
            .filter(|s| !cell.pins.iter().any(|p| p.layer == layer && p.rect == s.rect))
            .map(|s| s.rect)
            .collect();
        if !rects.is_empty() {
            obs.push(layer_geometries(layer, &rects));
        }
    }
    library_of(top, bbox.x1, bbox.y1, pins_of(cell), obs)
}

/// An abstract of a block too large to list shape by shape: its outline, its pins, and every
/// metal layer obstructed over the outline shrunk by `inset`. The pins must reach the edge and
/// lie deeper than `inset`, so that every metal is under a pin or the obstruction
pub fn block_abstract(library: &Library, top: &str, outline: &Rect, inset: Nm) -> Result<LefLibrary, String> {
    let cell = library.cell(top).ok_or_else(|| format!("no cell {top}"))?;
    if outline.x0 != 0 || outline.y0 != 0 {
        return Err(format!("the outline of {top} does not start at the origin"));
    }
    let keep_out = outline.grow(-inset);
    for pin in &cell.pins {
        let sideways = pin.rect.x0 == outline.x0 || pin.rect.x1 == outline.x1;
        let upright = pin.rect.y0 == outline.y0 || pin.rect.y1 == outline.y1;
        let on_edge = sideways || upright;
        let deep = (sideways && pin.rect.width() > inset) || (upright && pin.rect.height() > inset);
        if !outline.contains(&pin.rect) || !on_edge || !deep {
            return Err(format!("pin {} of {top} does not reach {inset} nm in from the edge", pin.name));
        }
    }
    let obs = Layer::ALL.into_iter().filter(|l| l.is_metal()).map(|layer| layer_geometries(layer, &[keep_out])).collect();
    let mut pins = pins_of(cell);
    for pin in pins.iter_mut().filter(|p| p.name.starts_with("VDD")) {
        pin.use_ = Some(LefPinUse::Power);
    }
    library_of(top, outline.x1, outline.y1, pins, obs)
}

/// The abstract as LEF text, with a comment that says what wrote it
pub fn to_text(lef: &LefLibrary) -> Result<String, String> {
    let mut body = lef.to_string().map_err(|e| format!("cannot write LEF: {e:?}"))?;
    for name in lef.macros.iter().map(|m| &m.name) {
        body = macro_line_mended(&body, name)?;
    }
    Ok(format!("# Generated by panramp compile; edit the generator, not this file.\n{body}"))
}

/// Take the semicolon off the MACRO statement. lef21 (0.2.0, and its 3.0 pre-releases) writes
/// `MACRO name ;`, which the LEF reference does not allow, and OpenROAD discards the whole file.
fn macro_line_mended(text: &str, name: &str) -> Result<String, String> {
    let standard = format!("MACRO {name}");
    let mut found = 0;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            if words.len() >= 2 && words[0] == "MACRO" && words[1] == name && words[2..].iter().all(|w| *w == ";") {
                found += 1;
                standard.clone()
            } else {
                line.to_string()
            }
        })
        .collect();
    if found != 1 {
        return Err(format!("the LEF writer gave {found} MACRO statements for {name}, not one"));
    }
    Ok(lines.join("\n") + "\n")
}

pub fn write(library: &Library, top: &str, path: &Path) -> Result<(), String> {
    let text = to_text(&abstract_of(library, top)?)?;
    std::fs::write(path, text).map_err(|e| format!("cannot write {}: {e}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geometry::Cell;

    #[test]
    fn pins_and_obstructions_cover_the_metal() {
        let mut top = Cell::new("top");
        top.add(Layer::Met3, Rect::new(0, 0, 4000, 500));
        top.add_pin("A", Layer::Met3, Rect::new(0, 0, 500, 500));
        top.add(Layer::Capm, Rect::new(1000, 1000, 2000, 2000));
        let library = Library { cells: vec![top] };
        let text = to_text(&abstract_of(&library, "top").unwrap()).unwrap();
        assert!(text.starts_with("# Generated by panramp"));
        assert!(text.contains("PIN A"));
        assert!(text.contains("OBS"));
        assert!(!text.contains("capm"));
        assert!(text.contains("SIZE 4.000 BY 2.000"), "{text}");
    }

    #[test]
    fn the_macro_statement_has_no_semicolon() {
        let mut top = Cell::new("top");
        top.add_pin("A", Layer::Met3, Rect::new(0, 0, 500, 500));
        let text = to_text(&abstract_of(&Library { cells: vec![top] }, "top").unwrap()).unwrap();
        let lines: Vec<&str> = text.lines().filter(|l| l.trim_start().starts_with("MACRO")).collect();
        assert_eq!(lines, ["MACRO top"], "{text}");
        assert!(text.contains("END top"));

        // either spelling of the writer is taken, and a missing or doubled statement is refused
        assert_eq!(macro_line_mended("MACRO top\nEND top\n", "top").unwrap(), "MACRO top\nEND top\n");
        assert_eq!(macro_line_mended("MACRO top ; \nEND top\n", "top").unwrap(), "MACRO top\nEND top\n");
        assert!(macro_line_mended("MACRO other ;\n", "top").is_err());
        assert!(macro_line_mended("MACRO top ;\nMACRO top ;\n", "top").is_err());
        assert!(macro_line_mended("MACRO top ; SIZE 1 BY 1 ;\n", "top").is_err());
    }

    #[test]
    fn a_block_abstract_obstructs_inside_its_pins() {
        let mut top = Cell::new("top");
        top.add_pin("A", Layer::Met2, Rect::new(0, 1000, 2000, 1400));
        top.add_pin("B", Layer::Met3, Rect::new(9000, 8000, 9400, 10_000));
        top.add(Layer::Met2, Rect::new(0, 1000, 6000, 1400));
        let outline = Rect::new(0, 0, 10_000, 10_000);
        let library = Library { cells: vec![top.clone()] };
        let text = to_text(&block_abstract(&library, "top", &outline, 1500).unwrap()).unwrap();
        assert!(text.contains("SIZE 10.000 BY 10.000"), "{text}");
        assert!(text.contains("RECT 1.500 1.500 8.500 8.500"), "{text}");
        assert!(text.contains("PIN A") && text.contains("PIN B"));

        // a pin short of the obstruction, or inside the cell, is refused
        let mut shallow = top.clone();
        shallow.add_pin("C", Layer::Met2, Rect::new(0, 3000, 1400, 3400));
        assert!(block_abstract(&Library { cells: vec![shallow] }, "top", &outline, 1500).unwrap_err().contains("pin C"));
        let mut inner = top;
        inner.add_pin("D", Layer::Met2, Rect::new(4000, 4000, 6000, 4400));
        assert!(block_abstract(&Library { cells: vec![inner] }, "top", &outline, 1500).unwrap_err().contains("pin D"));
    }
}
