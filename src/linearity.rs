//! Line fits of sampled ramps

use std::fmt::Write as _;

/// A sample time may lie this share of a clock period past either end of a waveform, for the
/// rounding of printed time points. ngspice ends a transient exactly at its stop time.
const END_TOLERANCE: f64 = 1e-6;

/// Slope and intercept of the least-squares line through (k, y_k)
pub fn least_squares(values: &[f64]) -> (f64, f64) {
    let n = values.len() as f64;
    let mean_x = (n - 1.0) / 2.0;
    let mean_y = values.iter().sum::<f64>() / n;
    let (mut sxy, mut sxx) = (0.0, 0.0);
    for (k, y) in values.iter().enumerate() {
        let dx = k as f64 - mean_x;
        sxy += dx * (y - mean_y);
        sxx += dx * dx;
    }
    let slope = sxy / sxx;
    (slope, mean_y - slope * mean_x)
}

/// Sampling instants of the codes: clock edges counted from the ramp's release
#[derive(Clone, Copy, Debug)]
pub struct Grid {
    pub release: f64,
    pub period: f64,
    pub first_cycle: u32,
    pub codes: u32,
}

impl Grid {
    pub fn time(&self, code: u32) -> f64 {
        self.release + (self.first_cycle + code) as f64 * self.period
    }

    /// Time of the last code's sample, where a transient can stop
    pub fn end(&self) -> f64 {
        self.time(self.codes - 1)
    }

    pub fn check(&self) -> Result<(), String> {
        if !(self.period.is_finite() && self.period > 0.0) {
            return Err(format!("the clock period {} s is not a positive time", self.period));
        }
        if !self.release.is_finite() {
            return Err(format!("the release time {} s is not a time", self.release));
        }
        if self.codes < 3 {
            return Err(format!("{} codes are too few to fit a line to", self.codes));
        }
        Ok(())
    }
}

/// The waveform at every code's sampling instant, interpolated linearly. The times must rise.
pub fn sample(waveform: &[(f64, f64)], grid: &Grid) -> Result<Vec<f64>, String> {
    grid.check()?;
    if waveform.len() < 2 {
        return Err(format!("the waveform holds {} points, too few to interpolate", waveform.len()));
    }
    if let Some(k) = (1..waveform.len()).find(|&k| waveform[k].0 <= waveform[k - 1].0) {
        return Err(format!("the waveform's time does not rise at point {k}, {:e} s", waveform[k].0));
    }
    let (start, end) = (waveform[0].0, waveform[waveform.len() - 1].0);
    let slack = END_TOLERANCE * grid.period;
    let mut samples = Vec::with_capacity(grid.codes as usize);
    for code in 0..grid.codes {
        let time = grid.time(code);
        if time < start - slack {
            return Err(format!("the waveform starts at {start:e} s, after the sample of code {code} at {time:e} s"));
        }
        if time > end + slack {
            return Err(format!("the waveform ends at {end:e} s, before the sample of code {code} at {time:e} s"));
        }
        let k = waveform.partition_point(|p| p.0 < time);
        let value = if k == 0 {
            waveform[0].1
        } else if k == waveform.len() {
            waveform[k - 1].1
        } else {
            let ((t0, v0), (t1, v1)) = (waveform[k - 1], waveform[k]);
            v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        };
        samples.push(value);
    }
    Ok(samples)
}

/// The ramp at every code and its least-squares line
#[derive(Clone, Debug)]
pub struct RampLine {
    pub samples: Vec<f64>,
    /// Fitted volts per code, and the line's value at code 0
    pub slope: f64,
    pub intercept: f64,
    /// Rise of the samples from code 0 to the last code
    pub span: f64,
    pub deviation_lsb: f64,
    pub worst_code: usize,
}

impl RampLine {
    pub fn residual(&self, code: usize) -> f64 {
        self.samples[code] - (self.intercept + self.slope * code as f64)
    }

    /// One LSB of the ramp's own span
    pub fn lsb(&self) -> f64 {
        self.span / (self.samples.len() - 1) as f64
    }

    pub fn slope_mv_per_us(&self, period: f64) -> f64 {
        self.slope / period * 1e-3
    }

    /// Figures as signoff reads them, one "name = number" a line
    pub fn figures(&self, period: f64) -> String {
        let mut text = String::new();
        writeln!(text, "deviation_lsb = {:.5}", self.deviation_lsb).unwrap();
        writeln!(text, "span_v = {:.6}", self.span).unwrap();
        writeln!(text, "code0_v = {:.6}", self.samples[0]).unwrap();
        writeln!(text, "slope_mv_per_us = {:.5}", self.slope_mv_per_us(period)).unwrap();
        text
    }
}

/// Least-squares line through the samples, and the largest residual in LSB of their own span
pub fn fit(samples: &[f64]) -> Result<RampLine, String> {
    if samples.len() < 3 {
        return Err(format!("{} samples are too few to fit a line to", samples.len()));
    }
    let span = samples[samples.len() - 1] - samples[0];
    if !(span > 0.0) {
        return Err(format!("the ramp does not rise over the window: {span:e} V from the first sample to the last"));
    }
    let (slope, intercept) = least_squares(samples);
    let mut line = RampLine { samples: samples.to_vec(), slope, intercept, span, deviation_lsb: 0.0, worst_code: 0 };
    for code in 1..samples.len() {
        if line.residual(code).abs() > line.residual(line.worst_code).abs() {
            line.worst_code = code;
        }
    }
    line.deviation_lsb = line.residual(line.worst_code).abs() / line.lsb();
    Ok(line)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CODES: usize = 1024;
    const STEP: f64 = 0.78125e-3;

    fn straight() -> Vec<f64> {
        (0..CODES).map(|k| 0.35 + STEP * k as f64).collect()
    }

    #[test]
    fn line_through_a_line_is_itself() {
        let (slope, intercept) = least_squares(&straight());
        assert!((slope - STEP).abs() < 1e-15);
        assert!((intercept - 0.35).abs() < 1e-12);
    }

    #[test]
    fn straight_ramp_has_no_deviation() {
        let line = fit(&straight()).unwrap();
        println!("straight ramp: {:.3e} LSB", line.deviation_lsb);
        assert!(line.deviation_lsb < 1e-9);
        assert!((line.lsb() - STEP).abs() < 1e-15);
    }

    // The samples y_k = v0 + s k + a k^2 against x = k - (N - 1)/2. The line takes the linear
    // part exactly, and the quadratic part a x^2 leaves a x^2 - a (N^2 - 1)/12, because x^2 is
    // orthogonal to x and its mean over the codes is (N^2 - 1)/12. The residual is largest at
    // both ends, a (N - 1)(N - 2)/6, above the a (N^2 - 4)/12 at the middle. In LSB of the own
    // span it is a (N - 1)(N - 2)/6 / (s + a (N - 1)).
    #[test]
    fn parabola_gives_its_closed_form_peak() {
        let n = CODES as f64;
        let curvature = 3.0 * STEP / ((n - 1.0) * (n - 2.0));
        let samples: Vec<f64> = (0..CODES).map(|k| 0.35 + STEP * k as f64 + curvature * (k * k) as f64).collect();
        let line = fit(&samples).unwrap();
        let hand = curvature * (n - 1.0) * (n - 2.0) / 6.0 / (STEP + curvature * (n - 1.0));
        println!("parabola: {:.9} LSB, closed form {:.9} LSB", line.deviation_lsb, hand);
        assert!((line.deviation_lsb - hand).abs() < 1e-9);
        assert!(line.worst_code == 0 || line.worst_code == CODES - 1);
    }

    // Residuals of the pattern a (1, -1, -1, 1) + b (-1, 3, -3, 1) at codes placed evenly about
    // the middle are orthogonal to a constant and a line, so the fit stays on the straight ramp
    // and the residuals are the pattern itself.
    fn bumped(pattern: [f64; 4]) -> RampLine {
        let mut samples = straight();
        for (code, bump) in [210, 411, 612, 813].into_iter().zip(pattern) {
            samples[code] += bump * 1e-4;
        }
        fit(&samples).unwrap()
    }

    #[test]
    fn peak_is_the_largest_magnitude_in_either_order() {
        let cases = [
            ("largest positive first", [-1.25, 2.75, -1.75, 0.25], 411),
            ("largest negative first", [1.25, -2.75, 1.75, -0.25], 411),
            ("smaller negative first", [0.25, -1.75, 2.75, -1.25], 612),
            ("smaller positive first", [-0.25, 1.75, -2.75, 1.25], 612),
        ];
        for (name, pattern, code) in cases {
            let line = bumped(pattern);
            let hand = 2.75e-4 / STEP;
            println!("{name}: {:.6} LSB at code {}, expected {hand:.6} LSB at code {code}", line.deviation_lsb, line.worst_code);
            assert!((line.deviation_lsb - hand).abs() < 1e-9, "{name}");
            assert_eq!(line.worst_code, code, "{name}");
        }
    }

    #[test]
    fn falling_or_flat_ramp_is_refused() {
        let falling: Vec<f64> = straight().into_iter().rev().collect();
        assert!(fit(&falling).unwrap_err().contains("does not rise"));
        assert!(fit(&[0.35; CODES]).unwrap_err().contains("does not rise"));
        assert!(fit(&[0.35, 0.36]).is_err());
    }

    #[test]
    fn samples_interpolate_between_points() {
        let waveform = [(0.0, 0.0), (10e-9, 1.0), (20e-9, 3.0)];
        let grid = Grid { release: 0.0, period: 5e-9, first_cycle: 0, codes: 5 };
        assert_eq!(grid.end(), 20e-9);
        assert_eq!(sample(&waveform, &grid).unwrap(), vec![0.0, 0.5, 1.0, 2.0, 3.0]);
        let late = Grid { first_cycle: 1, ..grid };
        assert!(sample(&waveform, &late).unwrap_err().contains("ends at"));
        let early = Grid { release: -5e-9, ..grid };
        assert!(sample(&waveform, &early).unwrap_err().contains("starts at"));
        assert!(sample(&waveform[..1], &grid).unwrap_err().contains("too few"));
        let backwards = [(0.0, 0.0), (20e-9, 1.0), (10e-9, 3.0)];
        assert!(sample(&backwards, &grid).unwrap_err().contains("does not rise"));
    }

    #[test]
    fn grid_must_be_a_clock() {
        let waveform = [(0.0, 0.0), (1e-6, 1.0)];
        for grid in [
            Grid { release: 0.0, period: 0.0, first_cycle: 0, codes: 4 },
            Grid { release: 0.0, period: f64::NAN, first_cycle: 0, codes: 4 },
            Grid { release: f64::INFINITY, period: 1e-9, first_cycle: 0, codes: 4 },
            Grid { release: 0.0, period: 1e-9, first_cycle: 0, codes: 2 },
        ] {
            assert!(sample(&waveform, &grid).is_err(), "{grid:?}");
        }
    }
}
