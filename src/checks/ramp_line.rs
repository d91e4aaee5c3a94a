//! Ramp line check

use std::fs;
use std::path::Path;

use crate::linearity::{fit, sample, Grid, RampLine};
use crate::waveform;

/// Time and voltage pairs of a wrdata file, one pair a line, times rising
pub fn read_waveform(path: &Path) -> Result<Vec<(f64, f64)>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("cannot read the waveform {}: {e}", path.display()))?;
    parse_waveform(&text).map_err(|e| format!("{}: {e}", path.display()))
}

pub fn parse_waveform(text: &str) -> Result<Vec<(f64, f64)>, String> {
    let waveform = waveform::parse(text, 1)?;
    Ok(waveform.time.into_iter().zip(waveform.columns[0].iter().copied()).collect())
}

/// Read a ramp waveform, sample it at every code and fit its line
pub fn run(path: &Path, grid: &Grid) -> Result<RampLine, String> {
    grid.check()?;
    let waveform = read_waveform(path)?;
    println!(
        "ramp-line: {} points of {}, {:e} s to {:e} s",
        waveform.len(),
        path.display(),
        waveform[0].0,
        waveform[waveform.len() - 1].0
    );
    let samples = sample(&waveform, grid).map_err(|e| format!("{}: {e}", path.display()))?;
    let line = fit(&samples)?;
    println!(
        "ramp-line: codes 0 to {} at cycles {} to {}, worst residual {:+.4} mV at code {}",
        grid.codes - 1,
        grid.first_cycle,
        grid.first_cycle + grid.codes - 1,
        line.residual(line.worst_code) * 1e3,
        line.worst_code
    );
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn waveform_lines_must_be_two_rising_numbers() {
        assert_eq!(parse_waveform("0 0.337\n1e-9 0.338\n\n2e-9 0.339\n").unwrap().len(), 3);
        let cases = [
            ("", "too few"),
            ("0 0.337\n", "too few"),
            ("0 0.337\n1e-9 0.33x\n", "line 2 is not"),
            ("0 0.337\n1e-9\n", "line 2 holds 1 numbers"),
            ("0 0.337\n1e-9 0.338 0.339\n", "line 2 holds 3 numbers"),
            ("0 0.337\n1e-9 nan\n", "line 2 is not"),
            ("0 0.337\n1e-9 0.338\n1e-9 0.339\n", "line 3: the time"),
            ("0 0.337\n2e-9 0.338\n1e-9 0.339\n", "line 3: the time"),
        ];
        for (text, expected) in cases {
            let error = parse_waveform(text).unwrap_err();
            println!("waveform {text:?}: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }
}
