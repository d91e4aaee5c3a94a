//! Bench decks for the channel count

use crate::cells::holdcaps::{self, Capacitor};

/// The ramp bench as committed, for three channels; compile writes a copy for its own count
pub const RAMP_BENCH: &str = "benches/ramp.sp";
/// Instance of the hold-capacitor array that loads the ramp bus
const LOAD_INSTANCE: &str = "xcaps";

/// The ramp bench's bus load: every capacitor A's top plate on the bus, every other plate on
/// vref, in the order of the array's ports
pub fn ramp_load(channels: usize) -> String {
    let on_bus: Vec<String> = (0..channels).map(|channel| Capacitor { channel, side: 'A' }.top_net()).collect();
    let nodes: Vec<&str> = holdcaps::ports(channels)
        .iter()
        .map(|port| match port.as_str() {
            "VSS" => "0",
            port if on_bus.iter().any(|p| p == port) => "ramp",
            _ => "vref",
        })
        .collect();
    format!("{LOAD_INSTANCE} {} {}", nodes.join(" "), holdcaps::CELL)
}

/// The ramp bench with its bus load for `channels`, every other line as the deck has it
pub fn ramp_bench(deck: &str, channels: usize) -> Result<String, String> {
    let is_load = |line: &str| line.split_whitespace().next() == Some(LOAD_INSTANCE);
    let loads = deck.lines().filter(|line| is_load(line)).count();
    if loads != 1 {
        return Err(format!("{RAMP_BENCH} has {loads} lines of instance {LOAD_INSTANCE}, the bus load, and needs one"));
    }

    // keep the line's own ending
    let load = ramp_load(channels);
    let text = deck
        .split_inclusive('\n')
        .map(|line| {
            if is_load(line) {
                let ending = &line[line.trim_end_matches(['\r', '\n']).len()..];
                format!("{load}{ending}")
            } else {
                line.to_string()
            }
        })
        .collect();
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn committed() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/benches/ramp.sp")).unwrap()
    }

    #[test]
    fn three_channels_give_the_committed_load() {
        let line = "xcaps ramp vref vref vref ramp vref vref vref ramp vref vref vref 0 holdcaps";
        assert_eq!(ramp_load(3), line);
        assert!(committed().lines().any(|l| l == line), "the committed bench carries another load");
        assert_eq!(ramp_bench(&committed(), 3).unwrap(), committed());
    }

    #[test]
    fn five_channels_follow_the_array_ports() {
        let line = ramp_load(5);
        let words: Vec<&str> = line.split_whitespace().collect();
        assert_eq!(words.first(), Some(&"xcaps"));
        assert_eq!(words.last(), Some(&"holdcaps"));
        let nodes = &words[1..words.len() - 1];
        assert_eq!(nodes.len(), 4 * 5 + 1);
        for (port, node) in holdcaps::ports(5).iter().zip(nodes) {
            let wanted = if port == "VSS" {
                "0"
            } else if port.starts_with("CA") && port.ends_with("_TOP") {
                "ramp"
            } else {
                "vref"
            };
            assert_eq!(*node, wanted, "{port}");
        }

        // the rest of the deck stays, title line first
        let deck = ramp_bench(&committed(), 5).unwrap();
        assert_eq!(deck.lines().next(), committed().lines().next());
        assert_eq!(deck.lines().count(), committed().lines().count());
        assert!(deck.contains(&format!("\n{line}\n")));
    }

    #[test]
    fn a_deck_without_one_load_is_refused() {
        assert!(ramp_bench("title\nr1 a 0 1k\n.end\n", 3).unwrap_err().contains("has 0 lines"));
        let twice = "title\nxcaps a holdcaps\nxcaps b holdcaps\n.end\n";
        assert!(ramp_bench(twice, 3).unwrap_err().contains("has 2 lines"));
    }
}
