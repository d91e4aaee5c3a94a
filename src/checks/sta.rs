//! Sequencer phase timing check

use std::cmp::Ordering;
use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use serde_json::Value;

pub const SAMPLE_MAX: &str = "sample_max.json";
pub const SAMPLE_MIN: &str = "sample_min.json";
pub const SWAP_MIN: &str = "swap_min.json";

/// An output port's arrival in one report, in ns after its launching clock edge
#[derive(Debug, Clone, PartialEq)]
pub struct Arrival {
    pub port: String,
    pub ns: f64,
}

#[derive(Debug, Clone)]
pub struct Limits {
    pub channels: usize,
    /// Clock period in ns
    pub period: f64,
    /// Largest spread of the sampling edges in ns
    pub skew_max: f64,
    /// Clock cycles from the launch of the last sample to the launch of the swap
    pub swap_cycles: u32,
}

impl Limits {
    pub fn check(&self) -> Result<(), String> {
        if self.channels == 0 {
            return Err("--channels must be at least 1".to_string());
        }
        if !(self.period.is_finite() && self.period > 0.0) {
            return Err(format!("--period {} is not a positive number of ns", self.period));
        }
        if !(self.skew_max.is_finite() && self.skew_max >= 0.0) {
            return Err(format!("--skew-max {} is not a number of ns", self.skew_max));
        }
        Ok(())
    }

    /// Ports whose falling edge samples a channel
    pub fn track_ports(&self) -> Vec<String> {
        let mut ports = Vec::new();
        for bank in ["a", "b"] {
            for k in 0..self.channels {
                ports.push(format!("ph_track_{bank}[{k}]"));
            }
        }
        ports
    }

    /// Ports launched at the swap edge
    pub fn swap_ports(&self) -> Vec<String> {
        let mut ports = vec!["eoc".to_string(), "ramp_rst".to_string()];
        ports.extend((0..self.channels).map(|k| format!("ph_hold_a[{k}]")));
        ports.extend(self.track_ports());
        ports
    }
}

/// The three reports of one corner
#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub folder: PathBuf,
    pub sample_max: Vec<Arrival>,
    pub sample_min: Vec<Arrival>,
    pub swap_min: Vec<Arrival>,
}

/// Parse NAME=DIR
pub fn parse_corner(text: &str) -> Result<(String, PathBuf), String> {
    match text.split_once('=') {
        Some((name, folder)) if !name.trim().is_empty() && !folder.trim().is_empty() => Ok((name.trim().to_string(), PathBuf::from(folder.trim()))),
        _ => Err(format!("report {text:?} is not NAME=DIR")),
    }
}

/// Arrivals of an OpenSTA JSON report of the given path type (max or min), whose endpoints must
/// all be among the given ports
pub fn parse_report(text: &str, path_type: &str, ports: &BTreeSet<String>) -> Result<Vec<Arrival>, String> {
    let document: Value = serde_json::from_str(text).map_err(|e| format!("not JSON: {e}"))?;
    let checks = document.get("checks").and_then(Value::as_array).ok_or("holds no list of checks")?;
    if checks.is_empty() {
        return Err("holds no check".to_string());
    }

    let mut arrivals = Vec::new();
    for (index, check) in checks.iter().enumerate() {
        let number = index + 1;
        let Some(endpoint) = check.get("endpoint").and_then(Value::as_str) else {
            return Err(format!("check {number} has no endpoint"));
        };

        // Drop the escapes, because a netlist with split bus ports names them ph_track_a\[0\].
        let port = endpoint.replace('\\', "");
        if !ports.contains(&port) {
            return Err(format!("check {number}: endpoint {endpoint:?} is not a port that this report covers"));
        }
        match check.get("path_type").and_then(Value::as_str) {
            Some(kind) if kind == path_type => {}
            Some(kind) => return Err(format!("check {number} ({port}) is a {kind} path, not {path_type}")),
            None => return Err(format!("check {number} ({port}) has no path_type")),
        }
        let seconds = match check.get("data_arrival_time") {
            Some(Value::Number(n)) => n.as_f64(),
            Some(other) => return Err(format!("check {number} ({port}): data_arrival_time {other} is not a number")),
            None => return Err(format!("check {number} ({port}) has no data_arrival_time")),
        };
        let ns = seconds.map(|s| s * 1e9).filter(|v| v.is_finite()).ok_or_else(|| format!("check {number} ({port}): data_arrival_time is not finite"))?;
        arrivals.push(Arrival { port, ns });
    }
    Ok(arrivals)
}

fn read_report(folder: &Path, file: &str, path_type: &str, ports: &[String]) -> Result<Vec<Arrival>, String> {
    let path = folder.join(file);
    let text = fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
    let ports: BTreeSet<String> = ports.iter().cloned().collect();
    parse_report(&text, path_type, &ports).map_err(|e| format!("{}: {e}", path.display()))
}

/// Read the three reports in a corner's folder
pub fn read_corner(name: &str, folder: &Path, limits: &Limits) -> Result<Corner, String> {
    if !folder.is_dir() {
        return Err(format!("the folder {} is missing", folder.display()));
    }
    let track = limits.track_ports();
    Ok(Corner {
        name: name.to_string(),
        folder: folder.to_path_buf(),
        sample_max: read_report(folder, SAMPLE_MAX, "max", &track)?,
        sample_min: read_report(folder, SAMPLE_MIN, "min", &track)?,
        swap_min: read_report(folder, SWAP_MIN, "min", &limits.swap_ports())?,
    })
}

/// Order by time, and by port name between equal times, so that a report's order never picks
/// the pin
fn by_time(a: &&Arrival, b: &&Arrival) -> Ordering {
    a.ns.total_cmp(&b.ns).then_with(|| b.port.cmp(&a.port))
}

fn latest(arrivals: &[Arrival]) -> Option<&Arrival> {
    arrivals.iter().max_by(by_time)
}

fn earliest(arrivals: &[Arrival]) -> Option<&Arrival> {
    arrivals.iter().min_by(by_time)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Skew {
    pub latest: Arrival,
    pub earliest: Arrival,
    pub ns: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Order {
    pub swap: Arrival,
    pub sample: Arrival,
    /// Earliest swap launch after the latest sample, in ns
    pub margin: f64,
}

#[derive(Debug, Clone)]
pub struct Judgement {
    pub corner: String,
    pub folder: PathBuf,
    pub limits: Limits,
    pub skew: Skew,
    pub order: Order,
    pub ports: (usize, usize),
    /// Ports absent from a report, as "PORT in FILE"
    pub missing: Vec<String>,
}

impl Judgement {
    pub fn skew_passed(&self) -> bool {
        self.skew.ns <= self.limits.skew_max
    }

    pub fn order_passed(&self) -> bool {
        self.order.margin > 0.0
    }

    pub fn passed(&self) -> bool {
        self.skew_passed() && self.order_passed() && self.missing.is_empty()
    }

    pub fn table(&self) -> String {
        let verdict = |passed: bool| if passed { "pass" } else { "FAIL" };
        let limits = &self.limits;
        let mut text = format!("corner {} ({})\n", self.corner, self.folder.display());
        text += "| Check | Result | Figure (ns) | Limit (ns) | Pins |\n|---|---|---|---|---|\n";
        text += &format!(
            "| Skew of the sampling edges | {} | {:.3} | at most {:.3} | latest {} at {:.3}, earliest {} at {:.3} |\n",
            verdict(self.skew_passed()),
            self.skew.ns,
            limits.skew_max,
            self.skew.latest.port,
            self.skew.latest.ns,
            self.skew.earliest.port,
            self.skew.earliest.ns
        );
        text += &format!(
            "| Swap after the last sample | {} | {:+.3} | above 0 | swap {} at {:.3} + {} x {:.3}, sample {} at {:.3} |\n",
            verdict(self.order_passed()),
            self.order.margin,
            self.order.swap.port,
            self.order.swap.ns,
            limits.swap_cycles,
            limits.period,
            self.order.sample.port,
            self.order.sample.ns
        );
        let found = if self.missing.is_empty() {
            format!("{} sampling ports in both sample reports, {} swap ports", self.ports.0, self.ports.1)
        } else {
            format!("missing {}", self.missing.join(", "))
        };
        text += &format!("| Ports reported | {} | | | {found} |\n", verdict(self.missing.is_empty()));
        text
    }
}

/// Judge one corner's skew, order and completeness
pub fn judge(corner: &Corner, limits: &Limits) -> Result<Judgement, String> {
    let empty = || format!("corner {} has an empty report", corner.name);
    let late = latest(&corner.sample_max).ok_or_else(empty)?;
    let early = earliest(&corner.sample_min).ok_or_else(empty)?;
    let swap = earliest(&corner.swap_min).ok_or_else(empty)?;
    let skew = Skew { latest: late.clone(), earliest: early.clone(), ns: late.ns - early.ns };
    let margin = swap.ns + f64::from(limits.swap_cycles) * limits.period - late.ns;
    let order = Order { swap: swap.clone(), sample: late.clone(), margin };

    // list the ports that a report lacks
    let mut missing = Vec::new();
    let reports = [(SAMPLE_MAX, &corner.sample_max, limits.track_ports()), (SAMPLE_MIN, &corner.sample_min, limits.track_ports()), (SWAP_MIN, &corner.swap_min, limits.swap_ports())];
    for (file, arrivals, ports) in reports {
        for port in ports {
            if !arrivals.iter().any(|a| a.port == port) {
                missing.push(format!("{port} in {file}"));
            }
        }
    }

    let ports = (limits.track_ports().len(), limits.swap_ports().len());
    Ok(Judgement { corner: corner.name.clone(), folder: corner.folder.clone(), limits: limits.clone(), skew, order, ports, missing })
}

#[derive(Debug, Clone)]
pub struct Options {
    pub corners: Vec<(String, PathBuf)>,
    pub limits: Limits,
}

/// Tables and errors of a run, and its exit code: 0 on a pass, 1 on a failed check, 2 on an
/// input that cannot be read
#[derive(Debug, Clone)]
pub struct Outcome {
    pub tables: String,
    pub errors: Vec<String>,
    pub code: u8,
}

impl Outcome {
    pub fn verdict(&self) -> &'static str {
        if self.code == 0 {
            "STA check PASS"
        } else {
            "STA check FAIL"
        }
    }
}

/// Read and judge every corner
pub fn run(options: &Options) -> Outcome {
    let mut outcome = Outcome { tables: String::new(), errors: Vec::new(), code: 0 };
    let refuse = |outcome: &mut Outcome, error: String| {
        outcome.errors.push(error);
        outcome.code = 2;
    };

    // check the options
    if let Err(e) = options.limits.check() {
        refuse(&mut outcome, e);
        return outcome;
    }
    if options.corners.len() < 2 {
        refuse(&mut outcome, format!("{} corner given; give at least the slow and the fast corner", options.corners.len()));
        return outcome;
    }
    let names: BTreeSet<&str> = options.corners.iter().map(|(n, _)| n.as_str()).collect();
    if names.len() < options.corners.len() {
        refuse(&mut outcome, "a corner name is given twice".to_string());
        return outcome;
    }

    // judge each corner that can be read
    for (name, folder) in &options.corners {
        let judgement = read_corner(name, folder, &options.limits).and_then(|corner| judge(&corner, &options.limits));
        match judgement {
            Ok(judgement) => {
                outcome.tables += &judgement.table();
                outcome.tables += "\n";
                if !judgement.passed() && outcome.code == 0 {
                    outcome.code = 1;
                }
            }
            Err(e) => refuse(&mut outcome, format!("corner {name}: {e}")),
        }
    }
    outcome
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASES: &str = concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/sta");

    fn limits() -> Limits {
        Limits { channels: 3, period: 78.125, skew_max: 1.0, swap_cycles: 2 }
    }

    fn load(corner: &str, file: &str) -> Value {
        serde_json::from_str(&fs::read_to_string(Path::new(CASES).join(corner).join(file)).unwrap()).unwrap()
    }

    fn checks(report: &mut Value) -> &mut Vec<Value> {
        report["checks"].as_array_mut().unwrap()
    }

    fn arrival(check: &Value) -> f64 {
        check["data_arrival_time"].as_f64().unwrap() * 1e9
    }

    /// Set the arrival of every check that ends at the port
    fn set_arrival(report: &mut Value, port: &str, ns: f64) {
        let mut found = false;
        for check in checks(report) {
            if check["endpoint"] == port {
                check["data_arrival_time"] = (ns * 1e-9).into();
                found = true;
            }
        }
        assert!(found, "no check ends at {port}");
    }

    fn shift(report: &mut Value, ns: f64) {
        for check in checks(report) {
            let moved = arrival(check) + ns;
            check["data_arrival_time"] = (moved * 1e-9).into();
        }
    }

    /// A scratch corner holding the ss reports, with the given files replaced by the given text
    /// or removed where the text is None
    fn scratch(name: &str, replaced: &[(&str, Option<String>)]) -> PathBuf {
        let folder = std::env::temp_dir().join(format!("panramp-sta-{}", std::process::id())).join(name);
        let _ = fs::remove_dir_all(&folder);
        fs::create_dir_all(&folder).unwrap();
        for file in [SAMPLE_MAX, SAMPLE_MIN, SWAP_MIN] {
            match replaced.iter().find(|(f, _)| *f == file) {
                Some((_, Some(text))) => fs::write(folder.join(file), text).unwrap(),
                Some((_, None)) => {}
                None => {
                    fs::copy(Path::new(CASES).join("ss").join(file), folder.join(file)).unwrap();
                }
            }
        }
        folder
    }

    /// Run the check on a scratch corner beside the stand-in's ff corner
    fn check(folder: &Path, limits: Limits) -> Outcome {
        let corners = vec![("edited".to_string(), folder.to_path_buf()), ("ff".to_string(), Path::new(CASES).join("ff"))];
        let outcome = run(&Options { corners, limits });
        print!("{}", outcome.tables);
        for error in &outcome.errors {
            println!("error: {error}");
        }
        println!("{} (exit {})", outcome.verdict(), outcome.code);
        outcome
    }

    fn judged(folder: &Path, limits: &Limits) -> Judgement {
        judge(&read_corner("edited", folder, limits).unwrap(), limits).unwrap()
    }

    #[test]
    fn stand_in_reports_pass() {
        let corners = vec![("ss".to_string(), Path::new(CASES).join("ss")), ("ff".to_string(), Path::new(CASES).join("ff"))];
        println!("stand-in reports at ss and ff");
        let outcome = run(&Options { corners, limits: limits() });
        print!("{}", outcome.tables);
        assert_eq!(outcome.code, 0, "{:?}", outcome.errors);
        assert_eq!(outcome.verdict(), "STA check PASS");
        assert_eq!(outcome.tables.matches("| pass |").count(), 6);
    }

    #[test]
    fn skew_just_past_the_limit_fails_and_just_under_passes() {
        let earliest = checks(&mut load("ss", SAMPLE_MIN)).iter().map(arrival).fold(f64::INFINITY, f64::min);
        for (step, passes) in [(0.001, false), (-0.001, true)] {
            let mut report = load("ss", SAMPLE_MAX);
            set_arrival(&mut report, "ph_track_a[1]", earliest + 1.0 + step);
            println!("ph_track_a[1] at {step:+} ns from 1 ns past the earliest sample");
            let folder = scratch(&format!("skew{step}"), &[(SAMPLE_MAX, Some(report.to_string()))]);
            let outcome = check(&folder, limits());
            let judgement = judged(&folder, &limits());
            assert_eq!(judgement.skew_passed(), passes);
            assert_eq!(judgement.skew.latest.port, "ph_track_a[1]");
            assert_eq!(outcome.code, if passes { 0 } else { 1 });
        }
    }

    #[test]
    fn latest_first_or_last_gives_the_same_skew_and_pins() {
        let two = Limits { channels: 2, ..limits() };
        let keep = |report: &mut Value| checks(report).retain(|c| !c["endpoint"].as_str().unwrap().ends_with("[2]"));
        let mut swap = load("ss", SWAP_MIN);
        keep(&mut swap);

        let mut results = Vec::new();
        for latest_first in [true, false] {
            let mut edited = Vec::new();
            for file in [SAMPLE_MAX, SAMPLE_MIN] {
                let mut report = load("ss", file);
                keep(&mut report);
                set_arrival(&mut report, "ph_track_a[0]", 0.9);
                set_arrival(&mut report, "ph_track_a[1]", 1.4);
                set_arrival(&mut report, "ph_track_b[0]", 0.7);
                set_arrival(&mut report, "ph_track_b[1]", 1.1);
                let list = checks(&mut report);
                list.sort_by(|a, b| arrival(b).total_cmp(&arrival(a)));
                if !latest_first {
                    list.reverse();
                }
                edited.push((file, Some(report.to_string())));
            }
            edited.push((SWAP_MIN, Some(swap.to_string())));
            println!("two channels, latest arrival {}", if latest_first { "first" } else { "last" });
            let folder = scratch(&format!("order-latest-first-{latest_first}"), &edited);
            let judgement = judged(&folder, &two);
            print!("{}", judgement.table());
            results.push(judgement.skew);
        }
        assert_eq!(results[0], results[1]);
        assert_eq!(results[0].latest.port, "ph_track_a[1]");
        assert_eq!(results[0].earliest.port, "ph_track_b[0]");
        assert!((results[0].ns - 0.7).abs() < 1e-9, "{}", results[0].ns);
    }

    #[test]
    fn order_margin_just_past_zero_fails_or_passes() {
        let swap = checks(&mut load("ss", SWAP_MIN)).iter().map(arrival).fold(f64::INFINITY, f64::min);
        let latest = checks(&mut load("ss", SAMPLE_MAX)).iter().map(arrival).fold(f64::NEG_INFINITY, f64::max);
        for (margin, passes) in [(0.001, true), (-0.001, false)] {
            // Move both sample reports alike, so that the skew stays as it was.
            let shift_by = swap + 2.0 * 78.125 - margin - latest;
            let mut edited = Vec::new();
            for file in [SAMPLE_MAX, SAMPLE_MIN] {
                let mut report = load("ss", file);
                shift(&mut report, shift_by);
                edited.push((file, Some(report.to_string())));
            }
            println!("samples moved {shift_by:.3} ns, for a margin of {margin:+} ns");
            let folder = scratch(&format!("order{margin}"), &edited);
            let outcome = check(&folder, limits());
            let judgement = judged(&folder, &limits());
            assert!((judgement.order.margin - margin).abs() < 1e-6, "{}", judgement.order.margin);
            assert_eq!(judgement.order_passed(), passes);
            assert!(judgement.skew_passed());
            assert_eq!(outcome.code, if passes { 0 } else { 1 });
        }
    }

    #[test]
    fn missing_channel_fails_by_name() {
        let mut sample = load("ss", SAMPLE_MIN);
        checks(&mut sample).retain(|c| c["endpoint"] != "ph_track_b[1]");
        let mut swap = load("ss", SWAP_MIN);
        checks(&mut swap).retain(|c| c["endpoint"] != "eoc");
        println!("ph_track_b[1] left out of {SAMPLE_MIN} and eoc out of {SWAP_MIN}");
        let folder = scratch("missing-channel", &[(SAMPLE_MIN, Some(sample.to_string())), (SWAP_MIN, Some(swap.to_string()))]);
        let outcome = check(&folder, limits());
        assert_eq!(outcome.code, 1);
        assert!(outcome.tables.contains("missing ph_track_b[1] in sample_min.json, eoc in swap_min.json"), "{}", outcome.tables);

        println!("four channels asked of a three-channel report");
        let outcome = check(&Path::new(CASES).join("ss"), Limits { channels: 4, ..limits() });
        assert_eq!(outcome.code, 1);
        assert!(outcome.tables.contains("ph_track_a[3] in sample_max.json"));
    }

    #[test]
    fn unreadable_inputs_exit_with_code_two() {
        let text = fs::read_to_string(Path::new(CASES).join("ss").join(SAMPLE_MAX)).unwrap();
        let first = |key: &str| {
            let mut report = load("ss", SAMPLE_MAX);
            checks(&mut report)[0].as_object_mut().unwrap().remove(key);
            Some(report.to_string())
        };
        let mut unknown = load("ss", SAMPLE_MAX);
        checks(&mut unknown)[0]["endpoint"] = "ph_track_a[7]".into();
        let mut clamp = load("ss", SAMPLE_MAX);
        checks(&mut clamp)[0]["endpoint"] = "ph_clamp[0]".into();
        let mut quoted = load("ss", SAMPLE_MAX);
        checks(&mut quoted)[0]["data_arrival_time"] = "9.2e-10".into();
        let cases = [
            ("missing file", vec![(SWAP_MIN, None)], "cannot read"),
            ("garbled JSON", vec![(SAMPLE_MAX, Some(text[..text.len() / 2].to_string()))], "not JSON"),
            ("NaN arrival", vec![(SAMPLE_MAX, Some(text.replacen("\"data_arrival_time\": 9", "\"data_arrival_time\": NaN, \"x\": 9", 1)))], "not JSON"),
            ("arrival past f64", vec![(SAMPLE_MAX, Some(text.replacen("\"data_arrival_time\": 9", "\"data_arrival_time\": 1e999, \"x\": 9", 1)))], "not JSON"),
            ("arrival as a string", vec![(SAMPLE_MAX, Some(quoted.to_string()))], "is not a number"),
            ("no arrival", vec![(SAMPLE_MAX, first("data_arrival_time"))], "no data_arrival_time"),
            ("no endpoint", vec![(SAMPLE_MAX, first("endpoint"))], "no endpoint"),
            ("unknown port", vec![(SAMPLE_MAX, Some(unknown.to_string()))], "\"ph_track_a[7]\" is not a port"),
            ("clamp among the samples", vec![(SAMPLE_MAX, Some(clamp.to_string()))], "\"ph_clamp[0]\" is not a port"),
            ("min report as max", vec![(SAMPLE_MAX, Some(fs::read_to_string(Path::new(CASES).join("ss").join(SAMPLE_MIN)).unwrap()))], "is a min path, not max"),
            ("no checks", vec![(SWAP_MIN, Some("{\"checks\": []}".to_string()))], "holds no check"),
            ("no list", vec![(SWAP_MIN, Some("{}".to_string()))], "holds no list"),
        ];
        for (name, replaced, expected) in cases {
            println!("{name}");
            let folder = scratch(&name.replace(' ', "-"), &replaced);
            let outcome = check(&folder, limits());
            assert_eq!(outcome.code, 2, "{name}");
            assert_eq!(outcome.verdict(), "STA check FAIL");
            assert!(outcome.errors.iter().any(|e| e.contains(expected)), "{name}: {:?}", outcome.errors);
        }

        println!("missing corner folder");
        let outcome = check(&Path::new(CASES).join("tt"), limits());
        assert_eq!(outcome.code, 2);
        assert!(outcome.errors[0].contains("corner edited: the folder"), "{:?}", outcome.errors);
        assert!(outcome.tables.contains("corner ff"), "the readable corner is still judged");
    }

    #[test]
    fn unreadable_options_exit_with_code_two() {
        let folder = Path::new(CASES).join("ss");
        let cases = [
            ("NaN skew limit", Limits { skew_max: f64::NAN, ..limits() }, vec!["ss", "ff"]),
            ("zero period", Limits { period: 0.0, ..limits() }, vec!["ss", "ff"]),
            ("no channel", Limits { channels: 0, ..limits() }, vec!["ss", "ff"]),
            ("one corner", limits(), vec!["ss"]),
            ("a name twice", limits(), vec!["ss", "ss"]),
        ];
        for (name, limits, names) in cases {
            let corners = names.iter().map(|n| (n.to_string(), folder.clone())).collect();
            let outcome = run(&Options { corners, limits });
            println!("{name}: {:?}", outcome.errors);
            assert_eq!(outcome.code, 2, "{name}");
            assert!(outcome.tables.is_empty());
        }
        assert_eq!(parse_corner("ss=build/sta/ss").unwrap(), ("ss".to_string(), PathBuf::from("build/sta/ss")));
        for bad in ["ss", "=build", "ss="] {
            println!("report {bad:?}");
            assert!(parse_corner(bad).is_err(), "{bad}");
        }
    }

    #[test]
    fn arrival_must_be_finite_and_escapes_are_dropped() {
        let ports: BTreeSet<String> = limits().track_ports().into_iter().collect();
        let report = |arrival: f64| serde_json::json!({"checks": [{"endpoint": "ph_track_a\\[0\\]", "path_type": "max", "data_arrival_time": arrival}]}).to_string();
        let arrivals = parse_report(&report(9.2e-10), "max", &ports).unwrap();
        println!("escaped endpoint: {arrivals:?}");
        assert_eq!(arrivals[0].port, "ph_track_a[0]");
        assert!((arrivals[0].ns - 0.92).abs() < 1e-12);

        // serde_json writes a NaN as null
        let error = parse_report(&report(f64::NAN), "max", &ports).unwrap_err();
        println!("NaN arrival: {error}");
        assert!(error.contains("not a number"), "{error}");
    }
}
