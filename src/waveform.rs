//! Waveforms written by ngspice's wrdata

use std::fs;
use std::path::Path;

/// A time column and one or more value columns, times rising
#[derive(Clone, Debug)]
pub struct Waveform {
    pub time: Vec<f64>,
    pub columns: Vec<Vec<f64>>,
}

/// What a line holds after its time, in words for the error messages
fn values_words(columns: usize) -> String {
    if columns == 1 {
        "a voltage".to_string()
    } else {
        format!("{columns} voltages")
    }
}

/// Parse lines of a time and `columns` values (wrdata with wr_singlescale); blank lines are skipped
pub fn parse(text: &str, columns: usize) -> Result<Waveform, String> {
    let mut waveform = Waveform { time: Vec::new(), columns: vec![Vec::new(); columns] };
    let words = values_words(columns);
    for (index, line) in text.lines().enumerate() {
        if line.trim().is_empty() {
            continue;
        }
        let number = index + 1;
        let values: Vec<f64> = line
            .split_whitespace()
            .map(|word| word.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<_>>()
            .ok_or_else(|| format!("line {number} is not a time and {words}: {:?}", line.trim()))?;
        if values.len() != columns + 1 {
            return Err(format!("line {number} holds {} numbers, not a time and {words}", values.len()));
        }
        let time = values[0];
        if let Some(&last) = waveform.time.last() {
            if time <= last {
                return Err(format!("line {number}: the time {time:e} s does not rise past {last:e} s"));
            }
        }
        waveform.time.push(time);
        for (column, value) in waveform.columns.iter_mut().zip(&values[1..]) {
            column.push(*value);
        }
    }
    if waveform.time.len() < 2 {
        return Err(format!("the waveform holds {} points, too few to interpolate", waveform.time.len()));
    }
    Ok(waveform)
}

pub fn read(path: &Path, columns: usize) -> Result<Waveform, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read the waveform {}: {e}", path.display()))?;
    parse(&text, columns).map_err(|e| format!("{}: {e}", path.display()))
}

impl Waveform {
    /// One column from (time, value) pairs, times rising
    pub fn from_pairs(pairs: &[(f64, f64)]) -> Result<Waveform, String> {
        if pairs.len() < 2 {
            return Err(format!("the waveform holds {} points, too few to interpolate", pairs.len()));
        }
        if let Some(k) = (1..pairs.len()).find(|&k| !(pairs[k].0 > pairs[k - 1].0)) {
            return Err(format!("the waveform's time does not rise at point {k}, {:e} s", pairs[k].0));
        }
        Ok(Waveform { time: pairs.iter().map(|p| p.0).collect(), columns: vec![pairs.iter().map(|p| p.1).collect()] })
    }

    pub fn start(&self) -> f64 {
        self.time[0]
    }

    pub fn end(&self) -> f64 {
        self.time[self.time.len() - 1]
    }

    /// Column `column` at `time`, interpolated linearly; `slack` seconds past either end are read
    /// as the end point, for the rounding of printed times
    pub fn at(&self, column: usize, time: f64, slack: f64) -> Result<f64, String> {
        let values = &self.columns[column];
        if time < self.start() - slack {
            return Err(format!("the waveform starts at {:e} s, after {time:e} s", self.start()));
        }
        if time > self.end() + slack {
            return Err(format!("the waveform ends at {:e} s, before {time:e} s", self.end()));
        }
        let k = self.time.partition_point(|&t| t < time);
        Ok(if k == 0 {
            values[0]
        } else if k == self.time.len() {
            values[k - 1]
        } else {
            let (t0, t1) = (self.time[k - 1], self.time[k]);
            values[k - 1] + (values[k] - values[k - 1]) * (time - t0) / (t1 - t0)
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn columns_interpolate_between_points() {
        let waveform = parse("0 0 1\n1e-9 1 3\n\n2e-9 3 3\n", 2).unwrap();
        assert_eq!(waveform.time.len(), 3);
        let near = |value: f64, expected: f64| assert!((value - expected).abs() < 1e-12, "{value} against {expected}");
        near(waveform.at(0, 0.5e-9, 0.0).unwrap(), 0.5);
        near(waveform.at(1, 0.5e-9, 0.0).unwrap(), 2.0);
        near(waveform.at(0, 1.5e-9, 0.0).unwrap(), 2.0);
        near(waveform.at(0, 2e-9, 0.0).unwrap(), 3.0);
        assert!(waveform.at(0, 2.1e-9, 0.0).unwrap_err().contains("ends at"));
        assert_eq!(waveform.at(0, 2.1e-9, 0.2e-9).unwrap(), 3.0);
        assert!(waveform.at(0, -1e-12, 0.0).unwrap_err().contains("starts at"));
    }

    #[test]
    fn lines_must_hold_a_rising_time_and_every_column() {
        let cases = [
            ("", "too few"),
            ("0 0.3 0.4\n", "too few"),
            ("0 0.3 0.4\n1e-9 0.3\n", "line 2 holds 2 numbers, not a time and 2 voltages"),
            ("0 0.3 0.4\n1e-9 0.3 0.4 0.5\n", "line 2 holds 4 numbers"),
            ("0 0.3 0.4\n1e-9 0.3 x\n", "line 2 is not a time and 2 voltages"),
            ("0 0.3 0.4\n1e-9 0.3 inf\n", "line 2 is not"),
            ("0 0.3 0.4\n1e-9 0.3 0.4\n1e-9 0.3 0.4\n", "line 3: the time"),
        ];
        for (text, expected) in cases {
            let error = parse(text, 2).unwrap_err();
            println!("waveform {text:?}: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }
}
