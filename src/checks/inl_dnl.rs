//! Behavioural loop: full-code INL and DNL from the bus waveform and each channel's transfer

use std::collections::BTreeMap;
use std::fmt::{self, Write as _};
use std::fs;
use std::path::Path;

use crate::linearity::{fit_transfers, nonlinearity, peak, Nonlinearity, Transfer, END_TOLERANCE};
use crate::waveform::{self, Waveform};

/// A kick's reference frame must have no sample within this many codes before the kicked one
const CLEAN_CODES: u32 = 3;

/// The bench's frames in seconds and clock cycles. Cycles count from the clock edge that accepts
/// SOC, and each phase pin follows its clock edge by the sequencer's delay.
#[derive(Clone, Debug)]
pub struct Timing {
    pub period: f64,
    /// Clock edge that accepts the first frame's SOC
    pub first_soc: f64,
    pub frame_cycles: u32,
    /// Cycle at which code 0 is sampled
    pub first_cycle: u32,
    pub eoc_cycle: u32,
    /// Clock edge to phase pin
    pub delay: f64,
    /// Each channel's sampling edge against the delay, later when positive
    pub skew: Vec<f64>,
    /// Output read this long after EOC
    pub settle: f64,
    pub codes: u32,
}

impl Timing {
    fn check(&self) -> Result<(), String> {
        if !(self.period.is_finite() && self.period > 0.0) {
            return Err(format!("the clock period {:e} s is not a positive time", self.period));
        }
        if !self.first_soc.is_finite() {
            return Err(format!("the first SOC at {:e} s is not a time", self.first_soc));
        }
        if !(self.delay.is_finite() && self.delay >= 0.0 && self.delay < self.period) {
            return Err(format!("the delay {:e} s does not lie within one clock period", self.delay));
        }
        if let Some(skew) = self.skew.iter().find(|s| !(s.is_finite() && s.abs() < self.period / 2.0)) {
            return Err(format!("a skew of {skew:e} s is not within half a clock period"));
        }
        if self.codes < 3 {
            return Err(format!("{} codes are too few for INL and DNL", self.codes));
        }
        if self.eoc_cycle < self.first_cycle + self.codes {
            return Err(format!(
                "EOC at cycle {} does not come after the last sample at cycle {}",
                self.eoc_cycle,
                self.first_cycle + self.codes - 1
            ));
        }
        let read = self.eoc_cycle as f64 * self.period + self.delay + self.settle;
        if !(self.settle > 0.0 && read < self.frame_cycles as f64 * self.period) {
            return Err(format!(
                "an output read {:e} s after EOC does not fall before the next frame of {} cycles",
                self.settle, self.frame_cycles
            ));
        }
        Ok(())
    }

    pub fn soc(&self, frame: usize) -> f64 {
        self.first_soc + (frame as f64) * self.frame_cycles as f64 * self.period
    }

    pub fn sample(&self, frame: usize, channel: usize, code: u32) -> f64 {
        self.soc(frame) + (self.first_cycle + code) as f64 * self.period + self.delay + self.skew[channel]
    }

    /// The first phase edge at a code's clock edge, before any channel's phase moves there
    pub fn first_edge(&self, frame: usize, code: u32) -> f64 {
        let earliest = self.skew.iter().copied().fold(f64::INFINITY, f64::min);
        self.soc(frame) + (self.first_cycle + code) as f64 * self.period + self.delay + earliest
    }

    pub fn read(&self, frame: usize) -> f64 {
        self.soc(frame) + self.eoc_cycle as f64 * self.period + self.delay + self.settle
    }
}

/// The capacitor that tracks in a frame. Reset leaves A tracking and B in feedback, and every
/// EOC swaps them, so A samples in the first frame after reset.
#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Capacitor {
    A,
    B,
}

impl Capacitor {
    pub fn of_frame(frame: usize) -> Capacitor {
        if frame % 2 == 0 {
            Capacitor::A
        } else {
            Capacitor::B
        }
    }
}

impl fmt::Display for Capacitor {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Capacitor::A => "A",
            Capacitor::B => "B",
        })
    }
}

#[derive(Clone, Debug)]
pub struct Options {
    pub timing: Timing,
    /// Each frame's code on every channel
    pub frames: Vec<Vec<u32>>,
    /// Frames after those, whose conversions are held against the loop and left out of it
    pub checks: Vec<Vec<u32>>,
}

impl Options {
    pub fn channels(&self) -> usize {
        self.frames.first().map_or(0, Vec::len)
    }

    fn check(&self) -> Result<(), String> {
        self.timing.check()?;
        let channels = self.channels();
        if channels == 0 {
            return Err("no frame with a code on any channel was given".to_string());
        }
        let every = self.frames.iter().chain(&self.checks);
        if let Some((frame, codes)) = every.clone().enumerate().find(|(_, codes)| codes.len() != channels) {
            return Err(format!("frame {} has {} codes where frame 1 has {channels}", frame + 1, codes.len()));
        }
        if self.timing.skew.len() != channels {
            return Err(format!("{} skews were given for {channels} channels", self.timing.skew.len()));
        }
        for (frame, codes) in every.enumerate() {
            if let Some(code) = codes.iter().find(|&&c| c >= self.timing.codes) {
                return Err(format!("frame {} samples code {code}, past the last code {}", frame + 1, self.timing.codes - 1));
            }
        }

        // two codes at least on every capacitor of every channel, for its transfer
        for channel in 0..channels {
            for capacitor in [Capacitor::A, Capacitor::B] {
                let mut codes: Vec<u32> = self.frames_of(capacitor).map(|frame| self.frames[frame][channel]).collect();
                codes.sort_unstable();
                codes.dedup();
                if codes.len() < 2 {
                    return Err(format!(
                        "channel {channel} samples {} on capacitor {capacitor}; its transfer needs two codes",
                        if codes.is_empty() { "no code".to_string() } else { format!("only code {}", codes[0]) }
                    ));
                }
            }
        }
        Ok(())
    }

    fn frames_of(&self, capacitor: Capacitor) -> impl Iterator<Item = usize> + '_ {
        (0..self.frames.len()).filter(move |&frame| Capacitor::of_frame(frame) == capacitor)
    }
}

/// One sample of the bench: the bus at the sampling instant and the output that it gave
#[derive(Clone, Debug)]
pub struct Point {
    pub frame: usize,
    pub channel: usize,
    pub code: u32,
    pub level: f64,
    pub output: f64,
    /// The loop's output at this code, from the transfer fitted over every point
    pub fitted: f64,
    /// The same from the transfer fitted over the other points, where two other codes remain
    pub held_out: Option<f64>,
}

/// One channel's output at every code, from one frame's bus and its capacitor's transfer
#[derive(Clone, Debug)]
pub struct Curve {
    pub frame: usize,
    pub channel: usize,
    pub levels: Vec<f64>,
    pub outputs: Vec<f64>,
    pub result: Nonlinearity,
}

impl Curve {
    pub fn capacitor(&self) -> Capacitor {
        Capacitor::of_frame(self.frame)
    }
}

/// The bus at a channel's sample just after another channel sampled the code below, against the
/// same instant of a frame without that sample
#[derive(Clone, Debug)]
pub struct Kick {
    pub frame: usize,
    pub from: usize,
    pub to: usize,
    pub code: u32,
    /// The reference frame and the kick in LSB, or None where every other frame of the capacitor
    /// samples near the code, so that nothing shows the bus undisturbed
    pub measured: Option<(usize, f64)>,
}

/// A conversion of a check frame, which the loop leaves out, against the loop's output at its code
#[derive(Clone, Debug)]
pub struct Check {
    pub frame: usize,
    pub channel: usize,
    pub code: u32,
    pub output: f64,
    /// The output less the loop's, in LSB, the largest over the loop's curves of that capacitor
    pub difference_lsb: f64,
}

/// A peak over every curve, where it lies
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Worst {
    pub value: f64,
    pub frame: usize,
    pub channel: usize,
    pub capacitor: Capacitor,
    pub code: usize,
}

impl fmt::Display for Worst {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{:+.4} LSB at code {}, channel {}, capacitor {}, frame {}",
            self.value,
            self.code,
            self.channel,
            self.capacitor,
            self.frame + 1
        )
    }
}

/// The largest magnitude over the curves, with its sign; the first of equal magnitudes wins
pub fn worst(curves: &[Curve], pick: impl Fn(&Nonlinearity) -> &[f64]) -> Option<Worst> {
    let mut best: Option<Worst> = None;
    for curve in curves {
        let (code, value) = peak(pick(&curve.result));
        if best.map_or(true, |b| value.abs() > b.value.abs()) {
            best = Some(Worst { value, frame: curve.frame, channel: curve.channel, capacitor: curve.capacitor(), code });
        }
    }
    best
}

#[derive(Clone, Debug)]
pub struct Report {
    pub checks: Vec<Check>,
    pub points: Vec<Point>,
    pub transfers: BTreeMap<(usize, Capacitor), Transfer>,
    pub curves: Vec<Curve>,
    pub kicks: Vec<Kick>,
}

/// Run the loop on a waveform of the bus and every channel's output
pub fn compute(waveform: &Waveform, options: &Options) -> Result<Report, String> {
    options.check()?;
    let timing = &options.timing;
    let channels = options.channels();
    if waveform.columns.len() != channels + 1 {
        return Err(format!("the waveform has {} columns of values, not the bus and {channels} outputs", waveform.columns.len()));
    }
    let slack = END_TOLERANCE * timing.period;
    let bus = |time: f64, what: &dyn Fn() -> String| waveform.at(0, time, slack).map_err(|e| format!("{e}, {}", what()));

    // the bench's samples and their outputs
    let mut points = Vec::new();
    for (frame, codes) in options.frames.iter().enumerate() {
        let read = timing.read(frame);
        for (channel, &code) in codes.iter().enumerate() {
            let what = || format!("the sample of code {code} on channel {channel} in frame {}", frame + 1);
            let level = bus(timing.sample(frame, channel, code), &what)?;
            let output = waveform
                .at(1 + channel, read, slack)
                .map_err(|e| format!("{e}, the read of channel {channel}'s output after frame {}", frame + 1))?;
            points.push(Point { frame, channel, code, level, output, fitted: f64::NAN, held_out: None });
        }
    }

    // every channel's transfer on each capacitor, and each point held out of the fit
    let mut transfers = BTreeMap::new();
    for capacitor in [Capacitor::A, Capacitor::B] {
        let mine: Vec<usize> = (0..points.len()).filter(|&k| Capacitor::of_frame(points[k].frame) == capacitor).collect();
        let triples = |skip: Option<usize>| -> Vec<(usize, f64, f64)> {
            mine.iter().filter(|&&k| Some(k) != skip).map(|&k| (points[k].channel, points[k].level, points[k].output)).collect()
        };
        let fitted = fit_transfers(&triples(None), channels).map_err(|e| format!("capacitor {capacitor}: {e}"))?;
        let held_out: Vec<Option<Vec<Transfer>>> = mine.iter().map(|&k| fit_transfers(&triples(Some(k)), channels).ok()).collect();
        for (&index, held_out) in mine.iter().zip(held_out) {
            let point = &mut points[index];
            point.fitted = fitted[point.channel].apply(point.level);
            point.held_out = held_out.map(|t| t[point.channel].apply(point.level));
        }
        for (channel, transfer) in fitted.into_iter().enumerate() {
            transfers.insert((channel, capacitor), transfer);
        }
    }

    // every channel's output at every code, from each frame in which its capacitor tracks. A
    // channel's track edge moves the bus within a nanosecond through the coupling of its phase
    // lines, which a channel sampling at another clock edge never sees. The bus is therefore read
    // at each clock edge's first phase edge, ahead of every phase that moves there, and a later
    // channel's level lies on the line to the next clock edge's.
    let mut curves = Vec::new();
    let earliest = timing.skew.iter().copied().fold(f64::INFINITY, f64::min);
    for frame in 0..options.frames.len() {
        let edges = (0..=timing.codes)
            .map(|code| bus(timing.first_edge(frame, code), &|| format!("the clock edge of code {code} in frame {}", frame + 1)))
            .collect::<Result<Vec<f64>, String>>()?;
        for channel in 0..channels {
            let transfer = &transfers[&(channel, Capacitor::of_frame(frame))];
            let share = (timing.skew[channel] - earliest) / timing.period;
            let levels: Vec<f64> = edges.windows(2).map(|w| w[0] + share * (w[1] - w[0])).collect();
            let outputs: Vec<f64> = levels.iter().map(|&v| transfer.apply(v)).collect();
            let result = nonlinearity(&outputs).map_err(|e| format!("channel {channel} in frame {}: {e}", frame + 1))?;
            curves.push(Curve { frame, channel, levels, outputs, result });
        }
    }

    // conversions of the check frames against the loop's curves of the same channel and capacitor
    let mut checks = Vec::new();
    for (index, codes) in options.checks.iter().enumerate() {
        let frame = options.frames.len() + index;
        let read = timing.read(frame);
        for (channel, &code) in codes.iter().enumerate() {
            let output = waveform
                .at(1 + channel, read, slack)
                .map_err(|e| format!("{e}, the read of channel {channel}'s output after check frame {}", frame + 1))?;
            let mine = curves.iter().filter(|c| c.channel == channel && c.capacitor() == Capacitor::of_frame(frame));
            let worst = mine
                .map(|c| (output - c.outputs[code as usize]) / c.result.lsb)
                .fold(0.0_f64, |a, v| if v.abs() > a.abs() { v } else { a });
            checks.push(Check { frame, channel, code, output, difference_lsb: worst });
        }
    }

    let kicks = kicks(waveform, options, &curves)?;
    Ok(Report { points, transfers, curves, kicks, checks })
}

/// The kick of every sample that a neighbour follows one code later, where a frame of the same
/// capacitor without samples near that code gives the bus undisturbed
fn kicks(waveform: &Waveform, options: &Options, curves: &[Curve]) -> Result<Vec<Kick>, String> {
    let timing = &options.timing;
    let slack = END_TOLERANCE * timing.period;
    let mut kicks = Vec::new();
    for (frame, codes) in options.frames.iter().enumerate() {
        for (from, &code) in codes.iter().enumerate() {
            for (to, _) in codes.iter().enumerate().filter(|&(to, &c)| to != from && c == code + 1) {
                let quiet = |other: &usize| {
                    options.frames[*other].iter().all(|&c| c + CLEAN_CODES < code + 1 || c > code + 1)
                };
                let Some(reference) = options.frames_of(Capacitor::of_frame(frame)).filter(|f| *f != frame).find(quiet) else {
                    kicks.push(Kick { frame, from, to, code, measured: None });
                    continue;
                };

                // the frames' difference at the kicked sample, less their difference at the first
                // edge of the code before, ahead of every phase edge there
                let difference = |frame_time: f64, reference_time: f64| -> Result<f64, String> {
                    Ok(waveform.at(0, frame_time, slack)? - waveform.at(0, reference_time, slack)?)
                };
                let lsb = curves.iter().find(|k| k.frame == frame && k.channel == to).map(|k| k.result.lsb).unwrap_or(f64::NAN);
                let volts = difference(timing.sample(frame, to, code + 1), timing.sample(reference, to, code + 1))?
                    - difference(timing.first_edge(frame, code), timing.first_edge(reference, code))?;
                kicks.push(Kick { frame, from, to, code, measured: Some((reference, volts / lsb)) });
            }
        }
    }
    Ok(kicks)
}

impl Report {
    pub fn dnl(&self) -> Worst {
        worst(&self.curves, |r| &r.dnl).expect("a report holds curves")
    }

    pub fn inl(&self) -> Worst {
        worst(&self.curves, |r| &r.inl).expect("a report holds curves")
    }

    pub fn inl_best_fit(&self) -> Worst {
        worst(&self.curves, |r| &r.inl_best_fit).expect("a report holds curves")
    }

    /// A point's difference from the loop in LSB of its own curve
    fn in_lsb(&self, point: &Point, volts: f64) -> f64 {
        let curve = self.curves.iter().find(|c| c.frame == point.frame && c.channel == point.channel).expect("every point has its curve");
        volts / curve.result.lsb
    }

    /// The tables of transfers, points and curves, then the figures as signoff reads them
    pub fn text(&self) -> String {
        let mut text = String::new();
        writeln!(text, "transfers, output against the bus level at the sampling instant:").unwrap();
        writeln!(text, "| Channel | Capacitor | Levels (V) | Gain at 0.75 V | Output at 0.75 V (V) | Bow over the levels (mV) |").unwrap();
        writeln!(text, "|---|---|---|---|---|---|").unwrap();
        for ((channel, capacitor), transfer) in &self.transfers {
            writeln!(
                text,
                "| {channel} | {capacitor} | {:.4} to {:.4} | {:.6} | {:.6} | {:+.4} |",
                transfer.range.0,
                transfer.range.1,
                transfer.gain_at(0.75),
                transfer.apply(0.75),
                transfer.bow() * 1e3
            )
            .unwrap();
        }

        writeln!(text, "\nsamples, the transistor-level output against the loop:").unwrap();
        writeln!(text, "| Frame | Capacitor | Channel | Code | Bus (V) | Output (V) | Output - loop (LSB) | Output - loop, held out (LSB) |").unwrap();
        writeln!(text, "|---|---|---|---|---|---|---|---|").unwrap();
        for point in &self.points {
            let held_out = point.held_out.map_or("-".to_string(), |v| format!("{:+.4}", self.in_lsb(point, point.output - v)));
            writeln!(
                text,
                "| {} | {} | {} | {} | {:.6} | {:.6} | {:+.4} | {held_out} |",
                point.frame + 1,
                Capacitor::of_frame(point.frame),
                point.channel,
                point.code,
                point.level,
                point.output,
                self.in_lsb(point, point.output - point.fitted)
            )
            .unwrap();
        }

        writeln!(text, "\ncurves, every code from one frame's bus, in LSB of the curve's own span:").unwrap();
        writeln!(text, "| Frame | Capacitor | Channel | Code 0 (V) | Span (V) | INL | INL, best fit | DNL |").unwrap();
        writeln!(text, "|---|---|---|---|---|---|---|---|").unwrap();
        for curve in &self.curves {
            let last = curve.outputs.len() - 1;
            writeln!(
                text,
                "| {} | {} | {} | {:.6} | {:.6} | {:+.4} | {:+.4} | {:+.4} |",
                curve.frame + 1,
                curve.capacitor(),
                curve.channel,
                curve.outputs[0],
                curve.outputs[last] - curve.outputs[0],
                peak(&curve.result.inl).1,
                peak(&curve.result.inl_best_fit).1,
                peak(&curve.result.dnl).1
            )
            .unwrap();
        }

        if !self.kicks.is_empty() {
            writeln!(text, "\nkicks, the bus at a neighbour's sample one code after a sample, against a frame without it:").unwrap();
            for kick in &self.kicks {
                let what = format!("frame {}: channel {} at code {} after channel {} at code {}", kick.frame + 1, kick.to, kick.code + 1, kick.from, kick.code);
                match kick.measured {
                    Some((reference, lsb)) => writeln!(text, "  {what}, against frame {}: {lsb:+.4} LSB", reference + 1),
                    None => writeln!(
                        text,
                        "  {what}: not measured, every other frame of capacitor {} samples within {CLEAN_CODES} codes below code {}",
                        Capacitor::of_frame(kick.frame),
                        kick.code + 1
                    ),
                }
                .unwrap();
            }
        }

        if !self.checks.is_empty() {
            writeln!(text, "\ncheck frames, left out of the loop, against the loop's curves of the same channel and capacitor:").unwrap();
            writeln!(text, "| Frame | Capacitor | Channel | Code | Output (V) | Output - loop (LSB) |").unwrap();
            writeln!(text, "|---|---|---|---|---|---|").unwrap();
            for check in &self.checks {
                writeln!(
                    text,
                    "| {} | {} | {} | {} | {:.6} | {:+.4} |",
                    check.frame + 1,
                    Capacitor::of_frame(check.frame),
                    check.channel,
                    check.code,
                    check.output,
                    check.difference_lsb
                )
                .unwrap();
            }
        }

        let (dnl, inl, best) = (self.dnl(), self.inl(), self.inl_best_fit());
        writeln!(text, "\nworst DNL {dnl}").unwrap();
        writeln!(text, "worst INL against the end points {inl}").unwrap();
        writeln!(text, "worst INL against the best-fit line {best}").unwrap();
        writeln!(text, "dnl_peak_lsb = {:.5}", dnl.value).unwrap();
        writeln!(text, "inl_peak_lsb = {:.5}", inl.value).unwrap();
        writeln!(text, "inl_bestfit_peak_lsb = {:.5}", best.value).unwrap();
        let residual = self.points.iter().map(|p| self.in_lsb(p, p.output - p.fitted)).fold(0.0_f64, |a, v| a.max(v.abs()));
        writeln!(text, "transfer_residual_lsb = {residual:.5}").unwrap();
        let held: Vec<f64> = self.points.iter().filter_map(|p| p.held_out.map(|v| self.in_lsb(p, p.output - v).abs())).collect();
        if !held.is_empty() {
            writeln!(text, "held_out_lsb = {:.5}", held.iter().fold(0.0_f64, |a, v| a.max(*v))).unwrap();
        }
        let kicked: Vec<f64> = self.kicks.iter().filter_map(|k| k.measured.map(|(_, lsb)| lsb.abs())).collect();
        if !kicked.is_empty() {
            writeln!(text, "kick_lsb = {:.5}", kicked.iter().fold(0.0_f64, |a, v| a.max(*v))).unwrap();
        }
        if !self.checks.is_empty() {
            writeln!(text, "check_lsb = {:.5}", self.checks.iter().map(|c| c.difference_lsb.abs()).fold(0.0_f64, f64::max)).unwrap();
        }
        text
    }

    /// Every curve at every code, for plots
    pub fn curves_csv(&self) -> String {
        let mut text = String::from("frame,channel,capacitor,code,level_v,output_v,inl_lsb,inl_best_fit_lsb,dnl_lsb\n");
        for curve in &self.curves {
            for code in 0..curve.outputs.len() {
                writeln!(
                    text,
                    "{},{},{},{code},{:.9},{:.9},{:.6},{:.6},{:.6}",
                    curve.frame + 1,
                    curve.channel,
                    curve.capacitor(),
                    curve.levels[code],
                    curve.outputs[code],
                    curve.result.inl[code],
                    curve.result.inl_best_fit[code],
                    curve.result.dnl[code]
                )
                .unwrap();
            }
        }
        text
    }
}

/// Parse a frame's codes, one for each channel with commas between them
pub fn parse_frame(text: &str) -> Result<Vec<u32>, String> {
    text.split(',')
        .map(|word| word.trim().parse::<u32>().map_err(|_| format!("frame {text:?}: {word:?} is not a code")))
        .collect()
}

/// Read the bench's waveform, run the loop and write its curves
pub fn run(path: &Path, options: &Options, curves: &Path) -> Result<Report, String> {
    options.check()?;
    let waveform = waveform::read(path, options.channels() + 1)?;
    println!(
        "linearity: {} points of {}, {:e} s to {:e} s, {} frames of {} channels",
        waveform.time.len(),
        path.display(),
        waveform.start(),
        waveform.end(),
        options.frames.len(),
        options.channels()
    );
    let report = compute(&waveform, options).map_err(|e| format!("{}: {e}", path.display()))?;
    fs::write(curves, report.curves_csv()).map_err(|e| format!("cannot write {}: {e}", curves.display()))?;
    println!("linearity: {} curves of {} codes written to {}", report.curves.len(), options.timing.codes, curves.display());
    Ok(report)
}

#[cfg(test)]
mod tests {
    use super::*;

    const PERIOD: f64 = 78.125e-9;
    const STEP: f64 = 0.8 / 1023.0;

    fn timing(channels: usize) -> Timing {
        Timing {
            period: PERIOD,
            first_soc: 5e-6,
            frame_cycles: 1280,
            first_cycle: 17,
            eoc_cycle: 1042,
            delay: 2e-9,
            skew: vec![0.0; channels],
            settle: 5e-6,
            codes: 1024,
        }
    }

    fn options(frames: &[&[u32]]) -> Options {
        Options { timing: timing(frames[0].len()), frames: frames.iter().map(|f| f.to_vec()).collect(), checks: Vec::new() }
    }

    /// A bench's waveform: `ramp` gives the bus at each code of a frame and `amu` each channel's
    /// output on each capacitor for the level it sampled, held from the frame's EOC. Points lie at
    /// every sampling instant of every channel and at the clock edge after the last code, so
    /// interpolation adds nothing.
    fn bench(options: &Options, ramp: impl Fn(usize, f64) -> f64, amu: impl Fn(usize, Capacitor, f64) -> f64) -> Waveform {
        let timing = &options.timing;
        let channels = options.channels();
        let mut rows: Vec<(f64, f64, Vec<f64>)> = Vec::new();
        let mut held = vec![0.75; channels];
        for (frame, codes) in options.frames.iter().chain(&options.checks).enumerate() {
            let mut times: Vec<(f64, f64)> = Vec::new();
            for code in 0..=timing.codes {
                for channel in 0..channels {
                    times.push((timing.sample(frame, channel, code), ramp(frame, code as f64 + timing.skew[channel] / PERIOD)));
                }
            }
            times.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
            times.dedup_by(|a, b| a.0 == b.0);
            for (time, level) in times {
                rows.push((time, level, held.clone()));
            }
            for (channel, &code) in codes.iter().enumerate() {
                held[channel] = amu(channel, Capacitor::of_frame(frame), ramp(frame, code as f64 + timing.skew[channel] / PERIOD));
            }
            let eoc = timing.read(frame) - timing.settle;
            rows.push((eoc + 1e-9, 0.337, held.clone()));
            rows.push((timing.read(frame), 0.337, held.clone()));
        }
        Waveform {
            time: rows.iter().map(|r| r.0).collect(),
            columns: std::iter::once(rows.iter().map(|r| r.1).collect())
                .chain((0..channels).map(|channel| rows.iter().map(|r| r.2[channel]).collect()))
                .collect(),
        }
    }

    fn straight(_frame: usize, code: f64) -> f64 {
        0.35 + STEP * code
    }

    const FRAMES: [&[u32]; 6] = [&[0, 1, 255], &[0, 1, 255], &[511, 512, 256], &[511, 512, 256], &[767, 768, 1023], &[767, 768, 1023]];

    #[test]
    fn straight_ramp_and_linear_amu_give_zero() {
        let options = options(&FRAMES);
        let waveform = bench(&options, straight, |channel, _, v| 0.001 * channel as f64 + 0.998 * v);
        let report = compute(&waveform, &options).unwrap();
        print!("{}", report.text());
        assert_eq!(report.curves.len(), 18);
        assert_eq!(report.kicks.len(), 6);
        for worst in [report.dnl(), report.inl(), report.inl_best_fit()] {
            assert!(worst.value.abs() < 1e-6, "{worst}");
        }
        for point in &report.points {
            assert!((point.output - point.fitted).abs() < 1e-9);
            assert!((point.output - point.held_out.unwrap()).abs() < 1e-9);
        }
        for kick in &report.kicks {
            assert!(kick.measured.unwrap().1.abs() < 1e-9, "{kick:?}");
        }
    }

    // INL against the end points of y = s k + a k^2 peaks at the middle codes at
    // -a 511 x 512 / (s + 1023 a); a linear transfer leaves it as it is
    #[test]
    fn parabolic_ramp_gives_its_known_inl() {
        let a = 2.0 * STEP / (511.0 * 512.0);
        let options = options(&FRAMES);
        let waveform = bench(&options, |_, k| 0.35 + STEP * k + a * k * k, |_, _, v| 0.002 + 1.001 * v);
        let report = compute(&waveform, &options).unwrap();
        let inl = report.inl();
        let hand = -a * 511.0 * 512.0 / (STEP + 1023.0 * a);
        println!("parabola: {inl}, closed form {hand:.6} LSB");
        assert!((inl.value - hand).abs() < 1e-6);
        assert!(inl.code == 511 || inl.code == 512);
        assert!(report.dnl().value.abs() < 0.01);
    }

    // one frame's bus stands still for one step at code 600: the DNL there is -1 LSB of a span
    // that lost one step, exactly, on every channel of that frame
    #[test]
    fn missing_step_gives_its_dnl_at_its_code() {
        let options = options(&FRAMES);
        let ramp = |frame: usize, k: f64| if frame == 2 && k >= 599.5 { straight(frame, k - 1.0) } else { straight(frame, k) };
        let waveform = bench(&options, ramp, |_, _, v| v);
        let report = compute(&waveform, &options).unwrap();
        let dnl = report.dnl();
        println!("missing step: {dnl}");
        assert!((dnl.value + 1.0).abs() < 1e-6, "{dnl}");
        assert_eq!((dnl.code, dnl.frame, dnl.capacitor), (600, 2, Capacitor::A));
    }

    // a bus and outputs that read their own time give the instants themselves, written out by hand:
    // frame 2 starts 1280 cycles after the first SOC, code c is sampled at cycle 17 + c plus the
    // 2 ns delay and the channel's skew, and the output is read 5 us after cycle 1042 plus the delay
    #[test]
    fn samples_and_reads_fall_at_their_instants() {
        let mut options = options(&FRAMES);
        options.timing.skew = vec![0.0, -1e-9, 0.4e-9];
        let time: Vec<f64> = (0..=6000).map(|k| k as f64 * 1e-7).collect();
        let scaled: Vec<f64> = time.iter().map(|t| 0.3 + 1e3 * t).collect();
        let waveform = Waveform { time: time.clone(), columns: vec![scaled.clone(); 4] };
        let report = compute(&waveform, &options).unwrap();
        let level = |frame: usize, channel: usize| report.points.iter().find(|p| p.frame == frame && p.channel == channel).unwrap();
        let cases = [
            (0, 0, 5e-6 + 17.0 * PERIOD + 2e-9),
            (1, 1, 5e-6 + 1280.0 * PERIOD + 18.0 * PERIOD + 1e-9),
            (5, 2, 5e-6 + 5.0 * 1280.0 * PERIOD + 1040.0 * PERIOD + 2.4e-9),
        ];
        for (frame, channel, hand) in cases {
            let point = level(frame, channel);
            println!("frame {} channel {channel}: sample at {:.6e} s, by hand {hand:.6e} s", frame + 1, (point.level - 0.3) * 1e-3);
            assert!(((point.level - 0.3) * 1e-3 - hand).abs() < 1e-15);
            let read = 5e-6 + frame as f64 * 1280.0 * PERIOD + 1042.0 * PERIOD + 2e-9 + 5e-6;
            assert!(((point.output - 0.3) * 1e-3 - read).abs() < 1e-15);
        }

        // every curve reads each code at its channel's own instant, on a line between first edges
        for (channel, delay) in [(0, 2e-9), (1, 1e-9), (2, 2.4e-9)] {
            let curve = &report.curves[channel];
            assert_eq!(curve.channel, channel);
            assert!(((curve.levels[100] - 0.3) * 1e-3 - (5e-6 + 117.0 * PERIOD + delay)).abs() < 1e-15);
        }
    }

    // channel 1 samples 1 ns before the others, and the bus dips by 1 mV after its edge until the
    // others' instants at that clock edge: no curve may see the dip
    #[test]
    fn an_edge_that_moves_the_bus_is_not_read_by_the_later_channels() {
        let mut options = options(&FRAMES);
        options.timing.skew = vec![0.0, -1e-9, 0.0];
        let frames = options.frames.clone();
        let ramp = move |frame: usize, k: f64| {
            let dipped = k.fract() == 0.0 && k as u32 == frames[frame][1];
            straight(frame, k) - if dipped { 1e-3 } else { 0.0 }
        };
        let waveform = bench(&options, ramp, |_, _, v| v);
        let report = compute(&waveform, &options).unwrap();
        for worst in [report.dnl(), report.inl()] {
            println!("dip after channel 1's edge: {worst}");
            assert!(worst.value.abs() < 1e-6, "{worst}");
        }
    }

    // check frames 7 and 8 follow the six and stay out of the loop: with an AMU that reads 1 mV
    // high in them alone, every check differs from the loop by 1 mV and the INL stays zero
    #[test]
    fn check_frames_are_held_against_the_loop_and_left_out_of_it() {
        let mut options = options(&FRAMES);
        options.checks = vec![vec![128, 383, 640], vec![896, 1000, 640]];
        let waveform = bench(&options, straight, |_, _, v| v);
        let report = compute(&waveform, &options).unwrap();
        assert_eq!(report.checks.len(), 6);
        assert!(report.checks.iter().all(|c| c.difference_lsb.abs() < 1e-6), "{:?}", report.checks);

        // every output read after frame 6 stands 1 mV higher
        let mut shifted = waveform;
        let after = options.timing.read(5) + 1e-9;
        let first = shifted.time.partition_point(|&t| t < after);
        for column in &mut shifted.columns[1..] {
            for value in &mut column[first..] {
                *value += 1e-3;
            }
        }
        let report = compute(&shifted, &options).unwrap();
        print!("{}", report.text());
        for check in &report.checks {
            assert!((check.difference_lsb - 1e-3 / STEP).abs() < 1e-6, "{check:?}");
        }
        assert!(report.inl().value.abs() < 1e-6);
        assert!(report.text().contains(&format!("check_lsb = {:.5}", 1e-3 / STEP)));
    }

    // the bus of frame 1 stands 1 mV high at code 1 only, where channel 1 samples after channel 0
    // sampled code 0; frame 3, the next frame on A, has no sample near there
    // A's curves of channel 0 stand off the straight bus at code 128 by a bump of each frame's
    // own size: the check takes the curve of largest magnitude whether frame 1 or frame 3 holds
    // it, and check_lsb the largest over the checks
    #[test]
    fn check_takes_the_worst_curve_in_either_order() {
        for (bumps, expected) in [([0.5e-3, -1e-3], 1e-3), ([-1e-3, 0.5e-3], 1e-3), ([1e-3, -0.5e-3], -1e-3)] {
            let mut options = options(&FRAMES);
            options.checks = vec![vec![128, 383, 640]];
            let ramp = |frame: usize, k: f64| {
                let bump = match frame {
                    0 => bumps[0],
                    2 => bumps[1],
                    _ => 0.0,
                };
                straight(frame, k) + if (k - 128.0).abs() < 0.25 { bump } else { 0.0 }
            };
            let report = compute(&bench(&options, ramp, |_, _, v| v), &options).unwrap();
            let check = &report.checks[0];
            println!("bumps {bumps:?}: {check:?}");
            assert!((check.difference_lsb - expected / STEP).abs() < 1e-6, "{check:?}");
            assert!(report.checks[1..].iter().all(|c| c.difference_lsb.abs() < 1e-6));
            assert!(report.text().contains(&format!("check_lsb = {:.5}", 1e-3 / STEP)));
        }
    }

    #[test]
    fn kick_at_the_neighbours_sample_is_measured() {
        let options = options(&FRAMES);
        let ramp = |frame: usize, k: f64| straight(frame, k) + if frame == 0 && (k - 1.0).abs() < 0.25 { 1e-3 } else { 0.0 };
        let waveform = bench(&options, ramp, |_, _, v| v);
        let report = compute(&waveform, &options).unwrap();
        let kick = report.kicks.iter().find(|k| k.frame == 0).unwrap();
        println!("{kick:?}");
        let (reference, lsb) = kick.measured.unwrap();
        assert_eq!((kick.from, kick.to, kick.code, reference), (0, 1, 0, 2));
        assert!((lsb - 1e-3 / STEP).abs() < 1e-6, "{kick:?}");
        assert!(report.kicks.iter().filter(|k| k.frame != 0).all(|k| k.measured.unwrap().1.abs() < 1e-9));
    }

    // the transfer of one capacitor bows by 2.5 LSB, first B's and then A's: the worst INL
    // must name that capacitor, and its peak is the bow, less than a line through both ends takes
    // every other A frame samples code 0 or 1, so nothing shows the bus at code 1 undisturbed:
    // the kick of frame 1 is printed as not measured and left out of kick_lsb, not read as zero
    #[test]
    fn kick_without_a_quiet_frame_is_not_measured() {
        let frames: [&[u32]; 6] = [&[0, 1, 255], &[0, 1, 255], &[1, 512, 256], &[511, 512, 256], &[0, 768, 1023], &[767, 768, 1023]];
        let options = options(&frames);
        let ramp = |frame: usize, k: f64| straight(frame, k) + if frame == 1 && (k - 1.0).abs() < 0.25 { 1e-3 } else { 0.0 };
        let report = compute(&bench(&options, ramp, |_, _, v| v), &options).unwrap();
        let text = report.text();
        print!("{text}");
        let first = report.kicks.iter().find(|k| k.frame == 0).unwrap();
        assert!(first.measured.is_none(), "{first:?}");
        assert!(text.contains("frame 1: channel 1 at code 1 after channel 0 at code 0: not measured"));
        let second = report.kicks.iter().find(|k| k.frame == 1).unwrap();
        assert!((second.measured.unwrap().1 - 1e-3 / STEP).abs() < 1e-6, "{second:?}");
        assert!(text.contains(&format!("kick_lsb = {:.5}", 1e-3 / STEP)));
    }

    #[test]
    fn worst_capacitor_is_found_in_either_order() {
        let bow = |v: f64| 4.0 * 2.5 * STEP * (v - 0.35) * (1.15 - v) / (0.8 * 0.8);
        let options = options(&FRAMES);
        for bowed in [Capacitor::B, Capacitor::A] {
            let waveform = bench(&options, straight, |_, capacitor, v| if capacitor == bowed { v + bow(v) } else { v });
            let report = compute(&waveform, &options).unwrap();
            let inl = report.inl();
            println!("{bowed} bowed: {inl}");
            assert_eq!(inl.capacitor, bowed);
            assert!((inl.value - 2.5).abs() < 0.01, "{inl}");
            let other = report.curves.iter().filter(|c| c.capacitor() != bowed).map(|c| peak(&c.result.inl).1.abs()).fold(0.0, f64::max);
            assert!(other < 1e-6);
        }
    }

    #[test]
    fn worst_keeps_the_larger_magnitude_whichever_curve_comes_first() {
        let curve = |channel: usize, dnl: f64| Curve {
            frame: 0,
            channel,
            levels: vec![],
            outputs: vec![],
            result: Nonlinearity { lsb: 1.0, inl: vec![0.0; 3], inl_best_fit: vec![0.0; 3], dnl: vec![0.0, dnl, 0.0] },
        };
        for (curves, channel, value) in [
            (vec![curve(0, 0.2), curve(1, -0.3)], 1, -0.3),
            (vec![curve(1, -0.3), curve(0, 0.2)], 1, -0.3),
            (vec![curve(0, -0.2), curve(1, 0.3)], 1, 0.3),
            (vec![curve(1, 0.3), curve(0, -0.2)], 1, 0.3),
        ] {
            let worst = worst(&curves, |r| &r.dnl).unwrap();
            assert_eq!((worst.channel, worst.value, worst.code), (channel, value, 1));
        }
        assert!(worst(&[], |r| &r.dnl).is_none());
    }

    #[test]
    fn waveform_that_ends_early_is_refused() {
        let options = options(&FRAMES);
        let mut waveform = bench(&options, straight, |_, _, v| v);

        // cut the last frame off at its code 1000
        let end = options.timing.sample(3, 0, 1000);
        let keep = waveform.time.partition_point(|&t| t <= end);
        waveform.time.truncate(keep);
        for column in &mut waveform.columns {
            column.truncate(keep);
        }
        let error = compute(&waveform, &options).unwrap_err();
        println!("cut at code 1000: {error}");
        assert!(error.contains("ends at") && error.contains("frame 4"), "{error}");
    }

    #[test]
    fn wrong_columns_or_schedules_are_refused() {
        let options = options(&FRAMES);
        let mut waveform = bench(&options, straight, |_, _, v| v);
        waveform.columns.pop();
        assert!(compute(&waveform, &options).unwrap_err().contains("not the bus and 3 outputs"));

        let cases: [(Vec<Vec<u32>>, &str); 4] = [
            (vec![vec![0, 1], vec![0, 1]], "only code 0"),
            (vec![vec![0, 1], vec![511, 512, 3]], "frame 2 has 3 codes"),
            (vec![vec![0, 1024], vec![5, 6]], "past the last code"),
            (vec![], "no frame"),
        ];
        for (frames, expected) in cases {
            let timing = timing(frames.first().map_or(0, Vec::len));
            let error = compute(&waveform, &Options { timing, frames, checks: Vec::new() }).unwrap_err();
            println!("schedule: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn timing_out_of_the_frame_is_refused() {
        let base = options(&FRAMES);
        let waveform = bench(&base, straight, |_, _, v| v);
        let cases: [(fn(&mut Timing), &str); 6] = [
            (|t| t.period = 0.0, "not a positive time"),
            (|t| t.eoc_cycle = 1040, "does not come after"),
            (|t| t.settle = 20e-6, "before the next frame"),
            (|t| t.skew[1] = 50e-9, "within half a clock period"),
            (|t| t.skew.pop().map(|_| ()).unwrap_or(()), "2 skews were given for 3 channels"),
            (|t| t.delay = f64::NAN, "one clock period"),
        ];
        for (spoil, expected) in cases {
            let mut options = base.clone();
            options.timing.skew = vec![0.0; 3];
            spoil(&mut options.timing);
            let error = compute(&waveform, &options).unwrap_err();
            println!("timing: {error}");
            assert!(error.contains(expected), "{error}");
        }
    }

    #[test]
    fn frames_parse_as_codes() {
        assert_eq!(parse_frame("0,1,255").unwrap(), vec![0, 1, 255]);
        assert!(parse_frame("0,x,255").unwrap_err().contains("\"x\" is not a code"));
        assert!(parse_frame("0,-1").is_err());
        assert!(parse_frame("").is_err());
    }
}
