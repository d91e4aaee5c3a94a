//! Hold-path couplings of an extracted netlist

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::Path;

/// Capacitances between the nets of one or more extracted netlists, in farads, with each pair
/// summed and stored once under its names in sorted order
#[derive(Debug, Default)]
pub struct Network {
    pub pairs: BTreeMap<(String, String), f64>,
    /// Nets that some device (not a capacitor) meets, or that are ports
    pub driven: BTreeSet<String>,
}

/// A sampled capacitor's bottom plate, and its top plate where the wiring between them is to
/// count as hold capacitance
#[derive(Debug, Clone, PartialEq)]
pub struct Plate {
    pub bottom: String,
    pub top: Option<String>,
}

impl Plate {
    /// Parse BOTTOM or BOTTOM:TOP
    pub fn parse(text: &str) -> Result<Plate, String> {
        let (bottom, top) = match text.split_once(':') {
            Some((b, t)) => (b.trim(), Some(t.trim())),
            None => (text.trim(), None),
        };
        if bottom.is_empty() || top == Some("") {
            return Err(format!("plate {text:?} is not BOTTOM or BOTTOM:TOP"));
        }
        Ok(Plate { bottom: bottom.to_string(), top: top.map(String::from) })
    }
}

/// One net's coupling to the plate or to the hold node, and what its swing does to the output
#[derive(Debug, Clone, PartialEq)]
pub struct Term {
    pub node: String,
    pub other: String,
    pub farads: f64,
    pub swing: f64,
    /// Output error in volts: minus the charge over the hold capacitor
    pub error: f64,
}

/// Value of a SPICE number with its scale suffix (1.2f, 3e-15, 4.5meg)
pub fn spice_number(word: &str) -> Option<f64> {
    let lower = word.to_ascii_lowercase();
    let split = lower.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(lower.len());
    let (digits, suffix) = lower.split_at(split);
    let scale = match suffix {
        "" => 1.0,
        s if s.starts_with("meg") => 1e6,
        s if s.starts_with('a') => 1e-18,
        s if s.starts_with('f') => 1e-15,
        s if s.starts_with('p') => 1e-12,
        s if s.starts_with('n') => 1e-9,
        s if s.starts_with('u') => 1e-6,
        s if s.starts_with('m') => 1e-3,
        s if s.starts_with('k') => 1e3,
        s if s.starts_with('g') => 1e9,
        _ => return None,
    };
    digits.parse::<f64>().ok().map(|v| v * scale).filter(|v| v.is_finite())
}

/// Join continuation lines, drop comments and blank lines, and keep each line's first number
fn logical_lines(text: &str) -> Vec<(usize, String)> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = raw.trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            if let Some(last) = lines.last_mut() {
                last.1.push(' ');
                last.1.push_str(rest.trim());
                continue;
            }
        }
        lines.push((index + 1, line.to_string()));
    }
    lines
}

impl Network {
    /// Add one netlist. Its internal nets take `prefix` so that they stay apart from another
    /// netlist's, its ports keep their names, and `alias` renames ports (CA0_BOT to CA_BOT).
    pub fn add(&mut self, text: &str, prefix: &str, alias: &BTreeMap<String, String>) -> Result<(), String> {
        let lines = logical_lines(text);
        let ports: BTreeSet<String> = lines
            .iter()
            .find(|(_, l)| l.to_ascii_lowercase().starts_with(".subckt"))
            .map(|(_, l)| l.split_whitespace().skip(2).filter(|w| !w.contains('=')).map(String::from).collect())
            .unwrap_or_default();
        let name = |net: &str| -> String {
            let net = alias.get(net).map(String::as_str).unwrap_or(net);
            if ports.is_empty() || ports.contains(net) || alias.values().any(|a| a == net) {
                net.to_string()
            } else {
                format!("{prefix}{net}")
            }
        };
        for port in &ports {
            self.driven.insert(name(port));
        }
        let mut capacitors = 0;
        for (number, line) in &lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let first = words[0].chars().next().unwrap_or(' ').to_ascii_lowercase();
            match first {
                'c' => {
                    let [_, a, b, value, ..] = words[..] else {
                        return Err(format!("line {number}: a capacitor needs two nodes and a value: {line:?}"));
                    };
                    let value = value.strip_prefix("c=").unwrap_or(value);
                    let farads = spice_number(value).filter(|v| *v >= 0.0).ok_or_else(|| format!("line {number}: {value:?} is not a capacitance: {line:?}"))?;
                    let (a, b) = (name(a), name(b));
                    if a != b {
                        let key = if a < b { (a, b) } else { (b, a) };
                        *self.pairs.entry(key).or_default() += farads;
                    }
                    capacitors += 1;
                }
                'x' | 'm' | 'r' | 'd' | 'q' | 'v' | 'i' | 'l' => {
                    // every plain word after the name and before the model is a node
                    let plain: Vec<&str> = words[1..].iter().copied().filter(|w| !w.contains('=')).collect();
                    let nodes = match first {
                        'x' => plain.len().saturating_sub(1),
                        'm' => 4.min(plain.len()),
                        'q' => 3.min(plain.len()),
                        _ => 2.min(plain.len()),
                    };
                    for node in &plain[..nodes] {
                        self.driven.insert(name(node));
                    }
                }
                _ => {}
            }
        }
        if capacitors == 0 {
            return Err("the netlist holds no capacitor".to_string());
        }
        Ok(())
    }

    pub fn read(&mut self, path: &Path, prefix: &str, alias: &BTreeMap<String, String>) -> Result<(), String> {
        let text = fs::read_to_string(path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        self.add(&text, prefix, alias).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn nets(&self) -> BTreeSet<String> {
        self.pairs.keys().flat_map(|(a, b)| [a.clone(), b.clone()]).collect()
    }

    /// Remove every net that only capacitors meet, such as a substrate that no tap ties, and
    /// join its neighbours through it in series: C_ab += C_as C_bs / C_s, which keeps the charge
    /// that the floating net shares between them. Returns the nets removed.
    pub fn eliminate_floating(&mut self, keep: &[String]) -> Vec<String> {
        let floating: Vec<String> = self.nets().into_iter().filter(|n| !self.driven.contains(n) && !keep.contains(n)).collect();
        for net in &floating {
            let around: Vec<(String, f64)> = self.couplings(net);
            let total: f64 = around.iter().map(|(_, c)| c).sum();
            self.pairs.retain(|(a, b), _| a != net && b != net);
            if total <= 0.0 {
                continue;
            }
            for (i, (a, ca)) in around.iter().enumerate() {
                for (b, cb) in &around[i + 1..] {
                    let key = if a < b { (a.clone(), b.clone()) } else { (b.clone(), a.clone()) };
                    *self.pairs.entry(key).or_default() += ca * cb / total;
                }
            }
        }
        floating
    }

    pub fn between(&self, a: &str, b: &str) -> f64 {
        let key = if a < b { (a.to_string(), b.to_string()) } else { (b.to_string(), a.to_string()) };
        self.pairs.get(&key).copied().unwrap_or(0.0)
    }

    /// Every net that `node` couples to, largest first, ties by name
    pub fn couplings(&self, node: &str) -> Vec<(String, f64)> {
        let mut list: Vec<(String, f64)> = self
            .pairs
            .iter()
            .filter_map(|((a, b), c)| {
                if a == node {
                    Some((b.clone(), *c))
                } else if b == node {
                    Some((a.clone(), *c))
                } else {
                    None
                }
            })
            .collect();
        list.sort_by(|x, y| y.1.total_cmp(&x.1).then_with(|| x.0.cmp(&y.0)));
        list
    }

    /// Output error of a capacitor sampled on `plate` and held through `hold`: every net that
    /// moves by `swing` between the sample and the end of the swap pulls charge through its
    /// coupling to the plate or to the hold node, and the loop returns it through the hold
    /// capacitor. The plate's coupling to the hold node is left out, because the feedback
    /// switch shorts it.
    pub fn predict(&self, plate: &Plate, hold: &str, swing: &BTreeMap<String, f64>, hold_cap: f64) -> Result<Vec<Term>, String> {
        if !(hold_cap.is_finite() && hold_cap > 0.0) {
            return Err(format!("the hold capacitance must be positive, not {hold_cap}"));
        }
        let nets = self.nets();
        let named = [plate.bottom.as_str(), hold].into_iter().chain(plate.top.as_deref());
        for node in named.chain(swing.keys().map(String::as_str)) {
            if !nets.contains(node) {
                return Err(format!("net {node} has no capacitor in the netlist"));
            }
        }

        // wiring between the plate and its own top plate adds to the hold capacitor
        let hold_cap = hold_cap + plate.top.as_ref().map_or(0.0, |top| self.between(&plate.bottom, top));
        let mut terms = Vec::new();
        for node in [plate.bottom.as_str(), hold] {
            for (other, farads) in self.couplings(node) {
                if other == plate.bottom || other == hold || (node == plate.bottom && Some(&other) == plate.top.as_ref()) {
                    continue;
                }
                let swing = swing.get(&other).copied().unwrap_or(0.0);
                terms.push(Term { node: node.to_string(), other, farads, swing, error: -farads * swing / hold_cap });
            }
        }
        terms.sort_by(|x, y| y.error.abs().total_cmp(&x.error.abs()).then_with(|| y.farads.total_cmp(&x.farads)).then_with(|| (&x.node, &x.other).cmp(&(&y.node, &y.other))));
        Ok(terms)
    }
}

/// What `panramp couplings` was asked
pub struct Options {
    pub netlists: Vec<std::path::PathBuf>,
    pub plates: Vec<Plate>,
    pub hold: String,
    pub hold_cap: f64,
    pub swing: BTreeMap<String, f64>,
    pub alias: BTreeMap<String, String>,
    pub lsb: f64,
    pub top: usize,
}

/// Read the netlists and write each plate's couplings and predicted output error
pub fn report(options: &Options) -> Result<String, String> {
    if options.netlists.is_empty() || options.plates.is_empty() {
        return Err("give at least one netlist and one plate".to_string());
    }
    if !(options.lsb.is_finite() && options.lsb > 0.0) {
        return Err(format!("the LSB must be positive, not {}", options.lsb));
    }
    let mut network = Network::default();
    for path in &options.netlists {
        let stem = path.file_stem().map(|s| s.to_string_lossy().to_string()).unwrap_or_default();
        network.read(path, &format!("{stem}/"), &options.alias)?;
        eprintln!("couplings: read {}", path.display());
    }
    let keep: Vec<String> = options.plates.iter().map(|p| p.bottom.clone()).chain([options.hold.clone()]).collect();
    let floating = network.eliminate_floating(&keep);
    let mut text = String::new();
    if !floating.is_empty() {
        text += &format!("Nets that only capacitors meet, joined to their neighbours in series: {}\n\n", floating.join(", "));
    }
    for plate in &options.plates {
        let terms = network.predict(plate, &options.hold, &options.swing, options.hold_cap)?;
        let total: f64 = terms.iter().map(|t| t.error).sum();
        let own = plate.top.as_ref().map_or(0.0, |top| network.between(&plate.bottom, top));
        text += &format!("## {}, held through {}\n\n", plate.bottom, options.hold);
        if let Some(top) = &plate.top {
            text += &format!("The {:.3} fF of wiring from {} to {top} counts as hold capacitance.\n\n", own * 1e15, plate.bottom);
        }
        text += "| Node | Net | Coupling (fF) | Swing (V) | Output error (LSB) |\n|---|---|---|---|---|\n";
        for term in terms.iter().take(options.top) {
            text += &format!("| {} | {} | {:.3} | {:+.3} | {:+.3} |\n", term.node, term.other, term.farads * 1e15, term.swing, term.error / options.lsb);
        }
        let left = terms.len().saturating_sub(options.top);
        let moving = terms.iter().filter(|t| t.swing != 0.0).count();
        text += &format!("\n{} couplings, {left} not listed; {moving} to nets that move. Predicted output error: {:+.4} mV ({:+.3} LSB)\n\n", terms.len(), total * 1e3, total / options.lsb);
    }
    Ok(text)
}

/// Parse NET=VOLTS
pub fn parse_swing(text: &str) -> Result<(String, f64), String> {
    let (net, volts) = text.split_once('=').ok_or_else(|| format!("swing {text:?} is not NET=VOLTS"))?;
    let volts = spice_number(volts.trim()).ok_or_else(|| format!("swing {text:?}: {volts:?} is not a voltage"))?;
    if net.trim().is_empty() {
        return Err(format!("swing {text:?} names no net"));
    }
    Ok((net.trim().to_string(), volts))
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLICE: &str = "* test slice\n.subckt amu VSS OUT CA_BOT CA_TOP\nX1 inn g CA_BOT VSS nfet\nC1 CA_BOT OUT 0.5f\nC2 inn OUT 1.5e-15\n+\nC3 CA_BOT inn 2f\nC4 inn VSS 10f\nC5 CA_BOT g 0.25f\n.ends\n";

    fn network(text: &str) -> Network {
        let mut network = Network::default();
        network.add(text, "slice/", &BTreeMap::new()).unwrap();
        network
    }

    #[test]
    fn numbers_take_their_suffixes() {
        let close = |word: &str, value: f64| (spice_number(word).unwrap() / value - 1.0).abs() < 1e-12;
        assert!(close("1.5f", 1.5e-15));
        assert!(close("2e-15", 2e-15));
        assert!(close("3MEG", 3e6));
        assert!(close("4m", 4e-3));
        assert_eq!(spice_number("1.2x"), None);
        assert_eq!(spice_number("f"), None);
        assert_eq!(spice_number("nan"), None);
    }

    #[test]
    fn couplings_are_summed_and_ranked_largest_first() {
        let net = network(SLICE);
        let list = net.couplings("CA_BOT");
        let names: Vec<&str> = list.iter().map(|(n, _)| n.as_str()).collect();
        assert_eq!(names, ["slice/inn", "OUT", "slice/g"]);
        assert!((list[0].1 - 2e-15).abs() < 1e-21);
    }

    #[test]
    fn unequal_couplings_rank_alike_in_both_orders() {
        let forward = network(".subckt a P Q R\nC1 P Q 1f\nC2 P R 2f\n.ends\n");
        let backward = network(".subckt a P Q R\nC2 P R 2f\nC1 Q P 1f\n.ends\n");
        for net in [forward, backward] {
            let names: Vec<String> = net.couplings("P").into_iter().map(|(n, _)| n).collect();
            assert_eq!(names, ["R", "Q"]);
        }
    }

    #[test]
    fn prediction_sums_the_plate_and_hold_node_without_their_own_coupling() {
        let mut net = network(SLICE);
        net.eliminate_floating(&[]);
        let swing: BTreeMap<String, f64> = [("OUT".to_string(), 0.4)].into();
        let terms = net.predict(&Plate::parse("CA_BOT").unwrap(), "slice/inn", &swing, 2e-12).unwrap();
        let total: f64 = terms.iter().map(|t| t.error).sum();
        // (0.5 + 1.5) fF times 0.4 V over 2 pF
        assert!((total + 0.4e-3).abs() < 1e-9, "{total}");

        // with OUT as the plate's own top, its 0.5 fF joins the hold capacitor instead
        let terms = net.predict(&Plate::parse("CA_BOT:OUT").unwrap(), "slice/inn", &swing, 2e-12).unwrap();
        let total: f64 = terms.iter().map(|t| t.error).sum();
        assert!((total + 1.5e-15 * 0.4 / 2.0005e-12).abs() < 1e-12, "{total}");
        assert_eq!(terms[0].node, "slice/inn");
        assert!(terms.iter().all(|t| t.other != "CA_BOT" && t.other != "slice/inn"));
    }

    #[test]
    fn floating_nets_join_their_neighbours_in_series() {
        let mut net = network(".subckt a A B VSS\nX1 A B VSS dev\nC1 A sub 2f\nC2 B sub 2f\nC3 sub VSS 4f\n.ends\n");
        let gone = net.eliminate_floating(&[]);
        assert_eq!(gone, ["slice/sub"]);
        // 2 fF and 2 fF over 8 fF
        let ab = net.couplings("A").into_iter().find(|(n, _)| n == "B").unwrap().1;
        assert!((ab - 0.5e-15).abs() < 1e-21, "{ab}");
    }

    #[test]
    fn aliases_join_two_netlists_on_their_ports() {
        let mut net = Network::default();
        let alias: BTreeMap<String, String> = [("CA0_BOT".to_string(), "CA_BOT".to_string())].into();
        net.add(".subckt amu CA_BOT OUT\nC1 CA_BOT OUT 1f\nC2 CA_BOT mid 1f\n.ends\n", "amu/", &alias).unwrap();
        net.add(".subckt caps CA0_BOT CB0_TOP\nC1 CA0_BOT CB0_TOP 3f\nC2 CA0_BOT mid 1f\n.ends\n", "caps/", &alias).unwrap();
        let names: Vec<String> = net.couplings("CA_BOT").into_iter().map(|(n, _)| n).collect();
        assert_eq!(names, ["CB0_TOP", "OUT", "amu/mid", "caps/mid"]);
    }

    #[test]
    fn missing_nets_and_garbled_lines_fail() {
        let net = network(SLICE);
        let swing: BTreeMap<String, f64> = [("OUT".to_string(), 0.4)].into();
        let plate = Plate::parse("CA_BOT").unwrap();
        let error = net.predict(&Plate::parse("CB_BOT").unwrap(), "slice/inn", &swing, 2e-12).unwrap_err();
        assert!(error.contains("net CB_BOT"), "{error}");
        assert!(net.predict(&Plate::parse("CA_BOT:CA_TOPX").unwrap(), "slice/inn", &swing, 2e-12).unwrap_err().contains("CA_TOPX"));
        assert!(net.predict(&plate, "inn", &swing, 2e-12).unwrap_err().contains("net inn"));
        let nowhere: BTreeMap<String, f64> = [("PH_CLAMP".to_string(), 1.8)].into();
        assert!(net.predict(&plate, "slice/inn", &nowhere, 2e-12).unwrap_err().contains("PH_CLAMP"));
        assert!(net.predict(&plate, "slice/inn", &swing, 0.0).is_err());
        for bad in ["", ":CA_TOP", "CA_BOT:"] {
            assert!(Plate::parse(bad).is_err(), "{bad}");
        }
        let cases = [
            (".subckt a P Q\nC1 P Q\n.ends\n", "line 2: a capacitor needs"),
            (".subckt a P Q\nC1 P Q 1.2x\n.ends\n", "line 2: \"1.2x\" is not"),
            (".subckt a P Q\nC1 P Q -1f\n.ends\n", "line 2: \"-1f\" is not"),
            (".subckt a P Q\nX1 P Q dev\n.ends\n", "no capacitor"),
            ("", "no capacitor"),
        ];
        for (text, expected) in cases {
            let error = Network::default().add(text, "", &BTreeMap::new()).unwrap_err();
            println!("netlist {text:?}: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn swings_are_net_and_volts() {
        assert_eq!(parse_swing("OUT=0.4").unwrap(), ("OUT".to_string(), 0.4));
        assert_eq!(parse_swing("bot_a=-1.8").unwrap(), ("bot_a".to_string(), -1.8));
        for bad in ["OUT", "=0.4", "OUT=high"] {
            assert!(parse_swing(bad).is_err(), "{bad}");
        }
    }
}
