//! Line fits of sampled ramps

use std::fmt::Write as _;

use crate::waveform::Waveform;

/// A sample time may lie this share of a clock period past either end of a waveform, for the
/// rounding of printed time points. ngspice ends a transient exactly at its stop time.
pub const END_TOLERANCE: f64 = 1e-6;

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
    let waveform = Waveform::from_pairs(waveform)?;
    let slack = END_TOLERANCE * grid.period;
    (0..grid.codes).map(|code| waveform.at(0, grid.time(code), slack).map_err(|e| format!("{e}, the sample of code {code}"))).collect()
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

/// A channel's output against the bus level that its capacitor sampled, as a polynomial in the
/// level's distance from a center
#[derive(Clone, Debug, PartialEq)]
pub struct Transfer {
    pub center: f64,
    pub offset: f64,
    pub gain: f64,
    pub curvature: f64,
    /// Lowest and highest level that the channel sampled
    pub range: (f64, f64),
}

impl Transfer {
    /// Least-squares fit of one channel's (bus level, output) points
    pub fn fit(points: &[(f64, f64)]) -> Result<Transfer, String> {
        let points: Vec<(usize, f64, f64)> = points.iter().map(|&(x, y)| (0, x, y)).collect();
        Ok(fit_transfers(&points, 1)?.remove(0))
    }

    pub fn apply(&self, level: f64) -> f64 {
        let x = level - self.center;
        self.offset + self.gain * x + self.curvature * x * x
    }

    /// Slope of the transfer at a level
    pub fn gain_at(&self, level: f64) -> f64 {
        self.gain + 2.0 * self.curvature * (level - self.center)
    }

    /// How far the middle of the sampled range lies off the line through its ends
    pub fn bow(&self) -> f64 {
        let (low, high) = self.range;
        self.apply((low + high) / 2.0) - (self.apply(low) + self.apply(high)) / 2.0
    }
}

/// Least-squares fit of several channels' transfers on one capacitor from (channel, bus level,
/// output) points. Each channel has an offset and a gain of its own. The channels are drawn
/// alike, so they share one curvature, which is fitted where the points outnumber the offsets
/// and gains and hold three levels or more.
pub fn fit_transfers(points: &[(usize, f64, f64)], channels: usize) -> Result<Vec<Transfer>, String> {
    if points.iter().any(|(_, x, y)| !(x.is_finite() && y.is_finite())) {
        return Err("a sampled level or output is not a number".to_string());
    }
    let levels_of = |channel: Option<usize>| {
        let mut levels: Vec<f64> = points.iter().filter(|p| channel.map_or(true, |c| p.0 == c)).map(|p| p.1).collect();
        levels.sort_by(f64::total_cmp);
        levels.dedup();
        levels
    };
    let mut ranges = Vec::new();
    for channel in 0..channels {
        let levels = levels_of(Some(channel));
        if levels.len() < 2 {
            return Err(format!("channel {channel} sampled {} distinct levels, too few to fit a transfer to", levels.len()));
        }
        ranges.push((levels[0], levels[levels.len() - 1]));
    }
    if let Some(point) = points.iter().find(|p| p.0 >= channels) {
        return Err(format!("a point names channel {}, past the {channels} channels", point.0));
    }

    // unknowns: every channel's offset, then every channel's gain, then the shared curvature
    let curved = points.len() > 2 * channels && levels_of(None).len() >= 3;
    let center = points.iter().map(|p| p.1).sum::<f64>() / points.len() as f64;
    let unknowns = 2 * channels + usize::from(curved);
    let rows: Vec<Vec<f64>> = points
        .iter()
        .map(|&(channel, level, _)| {
            let mut row = vec![0.0; unknowns];
            row[channel] = 1.0;
            row[channels + channel] = level - center;
            if curved {
                row[2 * channels] = (level - center) * (level - center);
            }
            row
        })
        .collect();
    let values: Vec<f64> = points.iter().map(|p| p.2).collect();
    let solution = solve_least_squares(&rows, &values)?;

    let mut transfers = Vec::new();
    for (channel, &range) in ranges.iter().enumerate() {
        let transfer = Transfer {
            center,
            offset: solution[channel],
            gain: solution[channels + channel],
            curvature: if curved { solution[2 * channels] } else { 0.0 },
            range,
        };
        let (low, high) = (transfer.gain_at(range.0), transfer.gain_at(range.1));
        if !(low > 0.0 && high > 0.0) {
            return Err(format!(
                "channel {channel}'s output does not rise with the bus level: gain {low:e} at its lowest level, {high:e} at its highest"
            ));
        }
        transfers.push(transfer);
    }
    Ok(transfers)
}

/// Least-squares solution of rows x = values, from the normal equations by elimination with
/// partial pivoting
fn solve_least_squares(rows: &[Vec<f64>], values: &[f64]) -> Result<Vec<f64>, String> {
    let size = rows.first().map_or(0, Vec::len);
    let mut matrix = vec![vec![0.0; size + 1]; size];
    for (row, value) in rows.iter().zip(values) {
        for i in 0..size {
            for j in 0..size {
                matrix[i][j] += row[i] * row[j];
            }
            matrix[i][size] += row[i] * value;
        }
    }
    let scale = matrix.iter().enumerate().map(|(i, r)| r[i].abs()).fold(0.0, f64::max);
    for pivot in 0..size {
        let best = (pivot..size).max_by(|&a, &b| matrix[a][pivot].abs().total_cmp(&matrix[b][pivot].abs())).unwrap();
        matrix.swap(pivot, best);
        if !(matrix[pivot][pivot].abs() > 1e-12 * scale) {
            return Err("the sampled levels leave the transfer undetermined".to_string());
        }
        for row in 0..size {
            if row != pivot {
                let factor = matrix[row][pivot] / matrix[pivot][pivot];
                for column in pivot..=size {
                    matrix[row][column] -= factor * matrix[pivot][column];
                }
            }
        }
    }
    Ok((0..size).map(|k| matrix[k][size] / matrix[k][k]).collect())
}

/// INL and DNL of one channel over every code, in LSB of its own span from the first code to
/// the last. dnl[0] is zero, because code 0 has no step below it.
#[derive(Clone, Debug)]
pub struct Nonlinearity {
    pub lsb: f64,
    /// Against the line through the first and the last code
    pub inl: Vec<f64>,
    /// Against the least-squares line over every code
    pub inl_best_fit: Vec<f64>,
    pub dnl: Vec<f64>,
}

pub fn nonlinearity(outputs: &[f64]) -> Result<Nonlinearity, String> {
    if outputs.len() < 3 {
        return Err(format!("{} codes are too few for INL and DNL", outputs.len()));
    }
    if let Some(code) = outputs.iter().position(|v| !v.is_finite()) {
        return Err(format!("the output at code {code} is not a number"));
    }
    let last = outputs.len() - 1;
    let lsb = (outputs[last] - outputs[0]) / last as f64;
    if !(lsb > 0.0) {
        return Err(format!("the output does not rise from code 0 to code {last}: {:e} V", outputs[last] - outputs[0]));
    }
    let (slope, intercept) = least_squares(outputs);
    let inl = outputs.iter().enumerate().map(|(k, v)| (v - outputs[0]) / lsb - k as f64).collect();
    let inl_best_fit = outputs.iter().enumerate().map(|(k, v)| (v - intercept - slope * k as f64) / lsb).collect();
    let dnl = std::iter::once(0.0).chain(outputs.windows(2).map(|w| (w[1] - w[0]) / lsb - 1.0)).collect();
    Ok(Nonlinearity { lsb, inl, inl_best_fit, dnl })
}

/// Index and signed value of the largest magnitude; the first of equal magnitudes wins
pub fn peak(values: &[f64]) -> (usize, f64) {
    let mut best = 0;
    for (k, v) in values.iter().enumerate() {
        if v.abs() > values[best].abs() {
            best = k;
        }
    }
    (best, values[best])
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
    fn straight_outputs_have_no_inl_or_dnl() {
        let outputs = straight();
        let result = nonlinearity(&outputs).unwrap();
        assert!((result.lsb - STEP).abs() < 1e-15);
        for curve in [&result.inl, &result.inl_best_fit, &result.dnl] {
            let (code, value) = peak(curve);
            println!("straight: {value:e} LSB at code {code}");
            assert!(value.abs() < 1e-9);
        }
    }

    // y_k = v0 + s k + a k^2. The end-point line is v0 + (s + a (N - 1)) k, which leaves
    // a k (k - N + 1); its peak is at the middle codes, -a (N/2 - 1) N/2 for even N, against an LSB of
    // s + a (N - 1). The best-fit residual peaks at both ends, a (N - 1)(N - 2)/6 (see above), and
    // the DNL is 2 a k / LSB - a (N - 2) / LSB at code k, so a (N - 2) / LSB at the last code.
    #[test]
    fn parabola_gives_its_closed_form_inl_and_dnl() {
        let n = CODES as f64;
        let a = 3.0 * STEP / ((n - 1.0) * (n - 2.0));
        let outputs: Vec<f64> = (0..CODES).map(|k| 0.35 + STEP * k as f64 + a * (k * k) as f64).collect();
        let result = nonlinearity(&outputs).unwrap();
        let lsb = STEP + a * (n - 1.0);
        let (code, inl) = peak(&result.inl);
        let hand = -a * (n / 2.0 - 1.0) * (n / 2.0) / lsb;
        println!("parabola: end-point INL {inl:.9} LSB at code {code}, closed form {hand:.9}");
        assert!((inl - hand).abs() < 1e-9);
        assert!(code == CODES / 2 - 1 || code == CODES / 2);

        let (code, best) = peak(&result.inl_best_fit);
        let hand = a * (n - 1.0) * (n - 2.0) / 6.0 / lsb;
        println!("parabola: best-fit INL {best:.9} LSB at code {code}, closed form {hand:.9}");
        assert!((best - hand).abs() < 1e-9);

        let (code, dnl) = peak(&result.dnl);
        let hand = a * (n - 2.0) / lsb;
        println!("parabola: DNL {dnl:.9} LSB at code {code}, closed form {hand:.9}");
        assert!((dnl - hand).abs() < 1e-9);
        assert_eq!(code, CODES - 1);
    }

    // A step left out at code k: the span holds N - 2 steps, so an LSB is s (N - 2)/(N - 1).
    // The DNL at k is exactly -1, and every other step reads (N - 1)/(N - 2) - 1 high.
    #[test]
    fn missing_step_gives_minus_one_lsb_of_dnl_at_its_code() {
        let n = CODES as f64;
        for missing in [1, 512, CODES - 1] {
            let outputs: Vec<f64> = (0..CODES).map(|k| 0.35 + STEP * (k - usize::from(k >= missing)) as f64).collect();
            let result = nonlinearity(&outputs).unwrap();
            let (code, dnl) = peak(&result.dnl);
            println!("step missing at {missing}: DNL {dnl:.9} LSB at code {code}, others {:.9}", result.dnl[if missing == 1 { 2 } else { 1 }]);
            assert_eq!(code, missing);
            assert!((dnl + 1.0).abs() < 1e-9);
            assert!((result.dnl[if missing == 1 { 2 } else { 1 }] - ((n - 1.0) / (n - 2.0) - 1.0)).abs() < 1e-9);
        }
    }

    #[test]
    fn peak_keeps_the_sign_of_the_largest_magnitude_in_either_order() {
        assert_eq!(peak(&[0.1, -0.3, 0.2]), (1, -0.3));
        assert_eq!(peak(&[0.2, -0.3, 0.1]), (1, -0.3));
        assert_eq!(peak(&[-0.1, 0.3, -0.2]), (1, 0.3));
        assert_eq!(peak(&[0.3, -0.3]), (0, 0.3));
        assert_eq!(peak(&[-0.3, 0.3]), (0, -0.3));
    }

    #[test]
    fn flat_or_broken_outputs_are_refused() {
        assert!(nonlinearity(&[0.35; CODES]).unwrap_err().contains("does not rise"));
        let falling: Vec<f64> = straight().into_iter().rev().collect();
        assert!(nonlinearity(&falling).unwrap_err().contains("does not rise"));
        let mut broken = straight();
        broken[7] = f64::NAN;
        assert!(nonlinearity(&broken).unwrap_err().contains("code 7"));
        assert!(nonlinearity(&[0.35, 0.36]).is_err());
    }

    #[test]
    fn transfer_through_two_levels_is_their_line() {
        let transfer = Transfer::fit(&[(0.35, 0.351), (1.15, 1.1508), (0.35, 0.351)]).unwrap();
        assert_eq!(transfer.curvature, 0.0);
        assert!((transfer.gain_at(0.9) - 0.99975).abs() < 1e-12, "{transfer:?}");
        assert!((transfer.apply(0.75) - 0.7509).abs() < 1e-12);
        assert!(transfer.bow().abs() < 1e-15);
    }

    // the middle point lies 0.3 mV over the line through the ends: three levels give the
    // parabola through them, whose bow is that 0.3 mV
    #[test]
    fn transfer_through_three_levels_keeps_their_bow() {
        let transfer = Transfer::fit(&[(0.35, 0.351), (0.75, 0.7512), (1.15, 1.1508)]).unwrap();
        for (level, output) in [(0.35, 0.351), (0.75, 0.7512), (1.15, 1.1508)] {
            assert!((transfer.apply(level) - output).abs() < 1e-12, "{transfer:?}");
        }
        assert!((transfer.bow() - 0.3e-3).abs() < 1e-12, "{}", transfer.bow());
        assert!((transfer.apply(0.55) - (0.351 + 0.2 * 0.99975 + 0.3e-3 * 0.75)).abs() < 1e-12);
    }

    // four levels on y = v + 1e-3 (v - 0.75)^2 with 0.1 mV added to one: least squares over a
    // parabola moves each fitted point by less than the added 0.1 mV, and the curvature stays
    #[test]
    fn transfer_over_four_levels_is_the_least_squares_parabola() {
        let exact = |v: f64| v + 1e-3 * (v - 0.75) * (v - 0.75);
        let levels = [0.35, 0.6, 0.9, 1.15];
        let points: Vec<(f64, f64)> = levels.iter().map(|&v| (v, exact(v))).collect();
        let transfer = Transfer::fit(&points).unwrap();
        assert!((transfer.curvature - 1e-3).abs() < 1e-9, "{transfer:?}");
        let mut bumped = points.clone();
        bumped[1].1 += 1e-4;
        let transfer = Transfer::fit(&bumped).unwrap();
        let residual = bumped[1].1 - transfer.apply(0.6);
        println!("residual at the bumped level: {residual:e} V");
        assert!(residual > 0.0 && residual < 1e-4);
    }

    // two channels 3 mV apart with gains 0.999 and 1.001 on one curvature give back all five
    #[test]
    fn channels_share_one_curvature() {
        let exact = |channel: usize, v: f64| {
            let (offset, gain) = if channel == 0 { (0.001, 0.999) } else { (-0.002, 1.001) };
            offset + gain * v + 2e-3 * (v - 0.75) * (v - 0.75)
        };
        let points: Vec<(usize, f64, f64)> =
            [(0, 0.35), (0, 0.55), (0, 0.95), (1, 0.36), (1, 0.75), (1, 1.15)].iter().map(|&(c, v)| (c, v, exact(c, v))).collect();
        let transfers = fit_transfers(&points, 2).unwrap();
        for (channel, transfer) in transfers.iter().enumerate() {
            println!("channel {channel}: {transfer:?}");
            assert!((transfer.curvature - 2e-3).abs() < 1e-9);
            for v in [0.35, 0.6, 1.2] {
                assert!((transfer.apply(v) - exact(channel, v)).abs() < 1e-12);
            }
        }
        assert_eq!(transfers[0].range, (0.35, 0.95));

        // one level on a channel, or a channel past the count, is refused
        assert!(fit_transfers(&points[..4], 2).unwrap_err().contains("channel 1 sampled 1 distinct levels"));
        assert!(fit_transfers(&points, 1).unwrap_err().contains("past the 1 channels"));
    }

    #[test]
    fn transfer_without_two_rising_levels_is_refused() {
        assert!(Transfer::fit(&[(0.75, 0.75)]).unwrap_err().contains("too few"));
        assert!(Transfer::fit(&[(0.75, 0.75), (0.75, 0.76)]).unwrap_err().contains("too few"));
        assert!(Transfer::fit(&[(0.35, 1.1), (1.15, 0.35)]).unwrap_err().contains("does not rise"));
        assert!(Transfer::fit(&[(0.35, 0.35), (0.75, 1.0), (1.15, 0.9)]).unwrap_err().contains("does not rise"));
        assert!(Transfer::fit(&[(0.35, f64::NAN), (1.15, 0.35)]).unwrap_err().contains("not a number"));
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
