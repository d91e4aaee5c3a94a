//! Abstract of a routed block

use std::path::Path;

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

fn nm(word: &str, line: usize) -> Result<Nm, String> {
    let value: f64 = word.parse().map_err(|_| format!("line {line}: {word:?} is not a number"))?;
    if !value.is_finite() {
        return Err(format!("line {line}: {word:?} is not a finite number"));
    }
    Ok((value * 1000.0).round() as Nm)
}

impl Block {
    /// Read the macro `name` from LEF text: SIZE, and the RECTs of every PIN's ports
    pub fn from_lef(text: &str, name: &str) -> Result<Block, String> {
        let mut in_macro = false;
        let mut size: Option<(Nm, Nm)> = None;
        let mut pin: Option<String> = None;
        let mut layer: Option<Option<Layer>> = None;
        let mut pins = Vec::new();
        for (index, raw) in text.lines().enumerate() {
            let line = index + 1;
            let words: Vec<&str> = raw.split_whitespace().filter(|w| *w != ";").collect();
            let words: Vec<&str> = words.iter().map(|w| w.trim_end_matches(';')).filter(|w| !w.is_empty()).collect();
            match words.as_slice() {
                ["MACRO", macro_name] => in_macro = *macro_name == name,
                _ if !in_macro => {}
                ["END", end] if *end == name => in_macro = false,
                ["SIZE", width, "BY", height] => size = Some((nm(width, line)?, nm(height, line)?)),
                ["PIN", pin_name] => {
                    pin = Some(pin_name.to_string());
                    layer = None;
                }
                ["END", end] if pin.as_deref() == Some(*end) => pin = None,
                ["OBS"] => pin = None,
                ["LAYER", layer_name, ..] if pin.is_some() => layer = Some(layer_of(layer_name)),
                ["RECT", x0, y0, x1, y1] if pin.is_some() => {
                    let Some(on) = layer else {
                        return Err(format!("line {line}: a RECT of pin {} comes before its LAYER", pin.as_deref().unwrap_or("")));
                    };
                    if let Some(on) = on {
                        let rect = Rect::new(nm(x0, line)?, nm(y0, line)?, nm(x1, line)?, nm(y1, line)?);
                        pins.push(Pin { name: pin.clone().unwrap_or_default(), layer: on, rect });
                    }
                }
                ["RECT", ..] if pin.is_some() => return Err(format!("line {line}: RECT needs four numbers: {raw:?}")),
                _ => {}
            }
        }
        let (width, height) = size.ok_or_else(|| format!("the LEF has no macro {name} with a SIZE"))?;
        if pins.is_empty() {
            return Err(format!("macro {name} has no pin shapes on metal"));
        }
        Ok(Block { name: name.to_string(), width, height, pins })
    }

    pub fn read(path: &Path, name: &str) -> Result<Block, String> {
        let text = std::fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Block::from_lef(&text, name).map_err(|e| format!("{}: {e}", path.display()))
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

    const LEF: &str = "VERSION 5.8 ;\nMACRO other\n  SIZE 1 BY 1 ;\nEND other\nMACRO sequencer\n  CLASS BLOCK ;\n  SIZE 444.45 BY 70 ;\n  PIN clk\n    DIRECTION INPUT ;\n    PORT\n      LAYER met2 ;\n        RECT  256.84 69.515 256.98 70 ;\n    END\n  END clk\n  PIN VSS\n    USE GROUND ;\n    PORT\n      LAYER met5 ;\n        RECT  5.52 45.44 438.84 47.04 ;\n        RECT  5.52 18.24 438.84 19.84 ;\n    END\n  END VSS\n  OBS\n    LAYER met1 ;\n     RECT  5.52 0 438.84 70 ;\n  END\nEND sequencer\nEND LIBRARY\n";

    #[test]
    fn pins_and_size_are_read() {
        let block = Block::from_lef(LEF, "sequencer").unwrap();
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
        assert!(Block::from_lef(LEF, "nokit_block").is_err());
        let garbled = LEF.replace("RECT  256.84 69.515 256.98 70", "RECT  256.84 69.5x15 256.98 70");
        assert!(Block::from_lef(&garbled, "sequencer").unwrap_err().contains("not a number"));
        let short = LEF.replace("RECT  256.84 69.515 256.98 70", "RECT  256.84 69.515 256.98");
        assert!(Block::from_lef(&short, "sequencer").unwrap_err().contains("four numbers"));
        let sizeless = LEF.replace("  SIZE 444.45 BY 70 ;\n", "");
        assert!(Block::from_lef(&sizeless, "sequencer").is_err());
    }
}
