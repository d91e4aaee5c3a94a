//! Corner limits of the sizers

use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bound {
    AtLeast(f64),
    AtMost(f64),
}

/// A bound on one figure of a corner's checks
#[derive(Clone, Debug, PartialEq)]
pub struct Limit {
    /// Key of the figure among a corner's figures
    pub figure: &'static str,
    pub what: String,
    pub bound: Bound,
    /// Unit and scale of the printed figure, and its decimals
    pub unit: &'static str,
    pub scale: f64,
    pub digits: usize,
    /// Corners that the limit holds at; every corner when empty
    pub at: Vec<String>,
}

impl Limit {
    pub fn new(figure: &'static str, what: &str, bound: Bound, unit: &'static str, scale: f64, digits: usize) -> Limit {
        Limit { figure, what: what.to_string(), bound, unit, scale, digits, at: Vec::new() }
    }

    /// The same limit, held only at `corner`
    pub fn only_at(mut self, corner: &str) -> Limit {
        self.at = vec![corner.to_string()];
        self
    }

    pub fn holds_at(&self, corner: &str) -> bool {
        self.at.is_empty() || self.at.iter().any(|c| c == corner)
    }

    pub fn met_by(&self, value: f64) -> bool {
        match self.bound {
            Bound::AtLeast(least) => value >= least,
            Bound::AtMost(most) => value <= most,
        }
    }

    /// How far a value lies inside the bound, in the figure's own unit: negative outside it
    pub fn margin(&self, value: f64) -> f64 {
        match self.bound {
            Bound::AtLeast(least) => value - least,
            Bound::AtMost(most) => most - value,
        }
    }

    fn show(&self, value: f64) -> String {
        let unit = if self.unit.is_empty() { String::new() } else { format!(" {}", self.unit) };
        format!("{:.*}{unit}", self.digits, value * self.scale)
    }
}

impl fmt::Display for Limit {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (word, value) = match self.bound {
            Bound::AtLeast(least) => ("at least", least),
            Bound::AtMost(most) => ("at most", most),
        };
        write!(f, "{} {word} {}", self.what, self.show(value))
    }
}

/// The figure that a corner's checks gave for `name`: a missing or non-finite figure is an error
fn figure(corner: &str, figures: &[(&str, f64)], name: &str) -> Result<f64, String> {
    let value = figures
        .iter()
        .find(|(key, _)| *key == name)
        .map(|(_, value)| *value)
        .ok_or_else(|| format!("{corner}: the checks gave no figure {name}"))?;
    if !value.is_finite() {
        return Err(format!("{corner}: figure {name} is {value}, not a number"));
    }
    Ok(value)
}

/// Every limit that a corner's figures miss, in words
pub fn judge(limits: &[Limit], corner: &str, figures: &[(&str, f64)]) -> Result<Vec<String>, String> {
    let mut failures = Vec::new();
    for limit in limits.iter().filter(|l| l.holds_at(corner)) {
        let value = figure(corner, figures, limit.figure)?;
        if !limit.met_by(value) {
            let side = match limit.bound {
                Bound::AtLeast(_) => "under",
                Bound::AtMost(_) => "over",
            };
            let bound = match limit.bound {
                Bound::AtLeast(v) | Bound::AtMost(v) => v,
            };
            failures.push(format!("{} {} at {corner} is {side} {}", limit.what, limit.show(value), limit.show(bound)));
        }
    }
    Ok(failures)
}

/// The corner nearest to or furthest past each limit, with its figure
pub fn worst<'a>(limits: &'a [Limit], corners: &[(String, Vec<(&str, f64)>)]) -> Result<Vec<(&'a Limit, String, f64)>, String> {
    let mut result = Vec::new();
    for limit in limits {
        let mut least: Option<(String, f64)> = None;
        for (corner, figures) in corners.iter().filter(|(c, _)| limit.holds_at(c)) {
            let value = figure(corner, figures, limit.figure)?;
            if least.as_ref().is_none_or(|(_, v)| limit.margin(value) < limit.margin(*v)) {
                least = Some((corner.clone(), value));
            }
        }
        let (corner, value) = least.ok_or_else(|| format!("no corner holds figures for the limit {limit}"))?;
        result.push((limit, corner, value));
    }
    Ok(result)
}

/// Print the worst corner of every limit
pub fn print_worst(worst: &[(&Limit, String, f64)]) {
    for (limit, corner, value) in worst {
        let verdict = if limit.met_by(*value) { "met" } else { "MISSED" };
        println!("size:   {limit}: worst {} at {corner}, {verdict}", limit.show(*value));
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn limits() -> Vec<Limit> {
        vec![
            Limit::new("gain", "gain", Bound::AtLeast(80.0), "dB", 1.0, 1),
            Limit::new("current", "current", Bound::AtMost(60e-6), "uA", 1e6, 1),
            Limit::new("switch", "switch", Bound::AtMost(10e3), "kOhm", 1e-3, 1).only_at("fs_cold_lv"),
        ]
    }

    #[test]
    fn figures_inside_pass_and_just_past_fail() {
        let limits = limits();
        let inside = [("gain", 80.0), ("current", 60e-6), ("switch", 10e3)];
        assert!(judge(&limits, "fs_cold_lv", &inside).unwrap().is_empty());
        for (k, past) in [79.99, 60.01e-6, 10.01e3].iter().enumerate() {
            let mut figures = inside.to_vec();
            figures[k].1 = *past;
            let failures = judge(&limits, "fs_cold_lv", &figures).unwrap();
            println!("{failures:?}");
            assert_eq!(failures.len(), 1);
            assert!(failures[0].starts_with(limits[k].figure), "{}", failures[0]);
        }
        // a corner limit binds only where it is held
        let figures = [("gain", 81.0), ("current", 1e-6), ("switch", 1e6)];
        assert!(judge(&limits, "tt", &figures).unwrap().is_empty());
        assert_eq!(judge(&limits, "fs_cold_lv", &figures).unwrap().len(), 1);
    }

    #[test]
    fn missing_or_nan_figures_are_refused_by_name() {
        let limits = limits();
        let error = judge(&limits, "tt", &[("gain", 81.0)]).unwrap_err();
        assert!(error.contains("current") && error.contains("tt"), "{error}");
        let error = judge(&limits, "tt", &[("gain", f64::NAN), ("current", 1e-6)]).unwrap_err();
        assert!(error.contains("gain"), "{error}");
        let error = judge(&limits, "tt", &[("gain", 81.0), ("current", f64::INFINITY)]).unwrap_err();
        assert!(error.contains("current"), "{error}");
        let corners = vec![("tt".to_string(), vec![("gain", 81.0)])];
        assert!(worst(&limits[..1], &corners).is_ok());
        assert!(worst(&limits[1..2], &corners).unwrap_err().contains("current"));
    }

    #[test]
    fn worst_corner_in_both_orders() {
        let limits = limits();
        let a = ("ss".to_string(), vec![("gain", 82.0), ("current", 50e-6), ("switch", 1.0)]);
        let b = ("ff".to_string(), vec![("gain", 85.0), ("current", 55e-6), ("switch", 1.0)]);
        for corners in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
            let worst = worst(&limits[..2], &corners).unwrap();
            assert_eq!((worst[0].1.as_str(), worst[0].2), ("ss", 82.0), "the least gain");
            assert_eq!((worst[1].1.as_str(), worst[1].2), ("ff", 55e-6), "the most current");
        }
        // a limit held at no corner given is an error, not a pass
        assert!(worst(&limits[2..], &[a]).is_err());
    }

    #[test]
    fn limit_reads_in_words() {
        assert_eq!(limits()[1].to_string(), "current at most 60.0 uA");
        assert_eq!(limits()[0].to_string(), "gain at least 80.0 dB");
    }
}
