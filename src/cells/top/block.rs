//! Abstract of a routed block

use std::path::Path;

use lef21::{LefDecimal, LefGeometry, LefLibrary, LefShape};

use crate::layout::geometry::{Nm, Pin, Rect};
use crate::layout::rules::Layer;

/// A block placed whole in the top: its size and its pins' shapes, from its LEF
#[derive(Clone, Debug, PartialEq)]
pub struct Block {
    pub name: String,
    pub width: Nm,
    pub height: Nm,
    /// Every pin shape, one entry a rectangle
    pub pins: Vec<Pin>,
}

fn layer_of(name: &str) -> Option<Layer> {
    match name {
        "li1" => Some(Layer::Li),
        "met1" => Some(Layer::Met1),
        "met2" => Some(Layer::Met2),
        "met3" => Some(Layer::Met3),
        "met4" => Some(Layer::Met4),
        "met5" => Some(Layer::Met5),
        _ => None,
    }
}

fn nm(value: &LefDecimal) -> Nm {
    (value * LefDecimal::from(1000)).round().to_string().parse().expect("a rounded decimal is an integer")
}

impl Block {
    /// Read the macro `name` of a LEF file: its size and the rectangles of every pin's ports
    pub fn read(path: &Path, name: &str) -> Result<Block, String> {
        let lef = LefLibrary::open(path).map_err(|e| format!("{}: not a readable LEF file ({e:?})", path.display()))?;
        let found = lef.macros.iter().find(|m| m.name == name).ok_or_else(|| format!("{}: no macro {name}", path.display()))?;
        let (width, height) = found.size.as_ref().ok_or_else(|| format!("{}: macro {name} has no SIZE", path.display()))?;
        let mut pins = Vec::new();
        for pin in &found.pins {
            for layer in pin.ports.iter().flat_map(|port| &port.layers) {
                let Some(on) = layer_of(&layer.layer_name) else { continue };
                for geometry in &layer.geometries {
                    let LefGeometry::Shape(LefShape::Rect(a, b)) = geometry else {
                        return Err(format!("{}: pin {} of {name} has a shape other than a RECT", path.display(), pin.name));
                    };
                    pins.push(Pin { name: pin.name.clone(), layer: on, rect: Rect::new(nm(&a.x), nm(&a.y), nm(&b.x), nm(&b.y)) });
                }
            }
        }
        if pins.is_empty() {
            return Err(format!("{}: macro {name} has no pin shapes on metal", path.display()));
        }
        Ok(Block { name: name.to_string(), width: nm(width), height: nm(height), pins })
    }

    /// The shapes of one pin
    pub fn pin(&self, name: &str) -> Vec<&Pin> {
        self.pins.iter().filter(|p| p.name == name).collect()
    }

    /// The one shape of a signal pin
    pub fn signal(&self, name: &str) -> Result<&Pin, String> {
        match self.pin(name).as_slice() {
            [one] => Ok(one),
            [] => Err(format!("block {} has no pin {name}", self.name)),
            many => Err(format!("block {} has {} shapes for pin {name}; one is expected", self.name, many.len())),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nMACRO other\n  CLASS BLOCK ;\n  SIZE 1 BY 1 ;\nEND other\nMACRO sequencer\n  CLASS BLOCK ;\n  SIZE 444.45 BY 70 ;\n  PIN clk\n    DIRECTION INPUT ;\n    PORT\n      LAYER met2 ;\n        RECT  256.84 69.515 256.98 70 ;\n    END\n  END clk\n  PIN VSS\n    USE GROUND ;\n    PORT\n      LAYER met5 ;\n        RECT  5.52 45.44 438.84 47.04 ;\n        RECT  5.52 18.24 438.84 19.84 ;\n    END\n  END VSS\n  OBS\n    LAYER met1 ;\n     RECT  5.52 0 438.84 70 ;\n  END\nEND sequencer\nEND LIBRARY\n";

    fn written(name: &str, text: &str) -> std::path::PathBuf {
        let path = std::env::temp_dir().join(format!("panramp-block-{}-{name}.lef", std::process::id()));
        std::fs::write(&path, text).unwrap();
        path
    }

    #[test]
    fn pins_and_size_are_read() {
        let block = Block::read(&written("good", LEF), "sequencer").unwrap();
        assert_eq!((block.width, block.height), (444_450, 70_000));
        assert_eq!(block.signal("clk").unwrap().rect, Rect::new(256_840, 69_515, 256_980, 70_000));
        assert_eq!(block.pin("VSS").len(), 2);
        assert!(block.pin("VSS").iter().all(|p| p.layer == Layer::Met5));
        assert_eq!(block.pins.len(), 3, "the OBS must not read as a pin");
        assert!(block.signal("VSS").is_err());
        assert!(block.signal("soc").is_err());
    }

    #[test]
    fn missing_or_garbled_abstracts_fail() {
        let good = written("again", LEF);
        assert!(Block::read(&good, "nokit_block").unwrap_err().contains("no macro"));
        assert!(Block::read(&written("none", "").with_extension("missing"), "sequencer").is_err());
        let garbled = LEF.replace("RECT  256.84 69.515 256.98 70", "RECT  256.84 69.5x15 256.98 70");
        assert!(Block::read(&written("garbled", &garbled), "sequencer").is_err());
        let short = LEF.replace("RECT  256.84 69.515 256.98 70", "RECT  256.84 69.515 256.98");
        assert!(Block::read(&written("short", &short), "sequencer").is_err());
        let sizeless = LEF.replace("  SIZE 444.45 BY 70 ;\n", "");
        assert!(Block::read(&written("sizeless", &sizeless), "sequencer").unwrap_err().contains("SIZE"));
    }
}
