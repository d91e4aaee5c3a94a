//! Prediction check: the sizer's hand figures against ngspice at tt, 27 C

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use crate::cells::amu;
use crate::cells::ramp as netlist;
use crate::size::ramp::loop_gain;
use crate::size::sizes::{Device, Sizes};
use crate::spec::Corner;
use crate::spice;

/// Largest error of a prediction against the simulation, as a share of the simulated value
pub const TOLERANCE: f64 = 0.25;

/// Load on the AMU op-amp's output in its run. It has no effect on the gain at 10 Hz and is
/// there so that the output stage sees what the sizer's op-amp runs give it.
const OPAMP_LOAD: f64 = 10e-12;
/// Frequency at which the op-amp's DC gain is read. Below a few hertz the inductor still closes
/// part of the loop and the ratio rings, and the dominant pole lies near 200 Hz.
const GAIN_FREQUENCY: f64 = 10.0;

#[derive(Clone, Debug, PartialEq)]
pub struct Figure {
    pub name: String,
    pub predicted: f64,
    pub simulated: f64,
    pub unit: String,
}

impl Figure {
    /// Error of the prediction as a share of the simulated value, positive where it is high
    pub fn error(&self) -> f64 {
        (self.predicted - self.simulated) / self.simulated.abs()
    }

    pub fn passed(&self) -> bool {
        self.simulated != 0.0 && self.error().is_finite() && self.error().abs() <= TOLERANCE
    }
}

/// What ngspice gave for the figures that the check compares
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Simulated {
    pub gm: BTreeMap<String, f64>,
    pub ro: BTreeMap<String, f64>,
    pub source_rout: f64,
    pub buffer_gain: f64,
    /// Open-loop gain of the AMU op-amp at 10 Hz, as a follower at VREF
    pub opamp_gain: f64,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Report {
    pub figures: Vec<Figure>,
    pub skipped: Vec<String>,
    pub failures: Vec<String>,
}

impl Report {
    pub fn passed(&self) -> bool {
        self.failures.is_empty() && !self.figures.is_empty() && self.figures.iter().all(Figure::passed)
    }

    pub fn table(&self) -> String {
        let mut text = String::new();
        writeln!(text, "| Figure | Predicted | Simulated | Error | Result |").unwrap();
        writeln!(text, "|---|---|---|---|---|").unwrap();
        for f in &self.figures {
            writeln!(
                text,
                "| {} | {:.4e} {} | {:.4e} {} | {:+.1}% | {} |",
                f.name,
                f.predicted,
                f.unit,
                f.simulated,
                f.unit,
                f.error() * 100.0,
                if f.passed() { "pass" } else { "FAIL" }
            )
            .unwrap();
        }
        for s in &self.skipped {
            writeln!(text, "| {s} | | | | skipped |").unwrap();
        }
        text
    }

    pub fn summary(&self) -> String {
        let failed = self.figures.iter().filter(|f| !f.passed()).count();
        let mut text = self.table();
        for failure in &self.failures {
            writeln!(text, "FAIL {failure}").unwrap();
        }
        writeln!(
            text,
            "prediction check {}: {} of {} figures within {:.0}%",
            if self.passed() { "PASS" } else { "FAIL" },
            self.figures.len() - failed,
            self.figures.len(),
            TOLERANCE * 100.0
        )
        .unwrap();
        text
    }
}

/// gm and ro of each device against the simulation, where a missing figure fails the check
fn device_figures<'a>(report: &mut Report, devices: impl Iterator<Item = &'a Device>, simulated: &Simulated) {
    for device in devices {
        for (kind, predicted, values, unit) in [("gm", device.gm, &simulated.gm, "S"), ("ro", device.ro, &simulated.ro, "Ohm")] {
            match values.get(&device.name) {
                Some(&value) => report.figures.push(Figure {
                    name: format!("{} {kind}", device.name),
                    predicted,
                    simulated: value,
                    unit: unit.to_string(),
                }),
                None => report.failures.push(format!("the simulation gave no {kind} for {}", device.name)),
            }
        }
    }
}

/// Compare every predicted figure with its simulated value
pub fn judge(sizes: &Sizes, simulated: &Simulated) -> Report {
    let mut report = Report::default();

    // judge the ramp generator
    for device in sizes.device.iter().filter(|d| d.switch && !amu::is_amu(d)) {
        report.skipped.push(format!("{} gm and ro (a switch, off at the operating point)", device.name));
    }
    device_figures(&mut report, sizes.device.iter().filter(|d| !d.switch && !amu::is_amu(d)), simulated);
    report.figures.push(Figure {
        name: "ramp source R_out".into(),
        predicted: sizes.predictions.source_rout.value,
        simulated: simulated.source_rout,
        unit: "Ohm".into(),
    });
    report.figures.push(Figure {
        name: "buffer DC gain".into(),
        predicted: sizes.predictions.buffer_gain.value,
        simulated: simulated.buffer_gain,
        unit: "V/V".into(),
    });

    // judge the AMU op-amp
    let Some(design) = &sizes.amu else {
        report.failures.push("the sizes have no [amu], so the AMU's predictions cannot be checked".into());
        return report;
    };
    let opamp: Vec<&Device> = sizes.device.iter().filter(|d| d.cell == amu::OPAMP_CELL && !d.switch).collect();
    if opamp.is_empty() {
        report.failures.push(format!("the sizes have no {} device", amu::OPAMP_CELL));
    }
    device_figures(&mut report, opamp.into_iter(), simulated);
    let switches = sizes.device.iter().filter(|d| amu::is_amu(d) && d.switch).count();
    if switches > 0 {
        report.skipped.push(format!("AMU switches and logic gm and ro ({switches} devices, off or at a rail at the operating point)"));
    }
    report.figures.push(Figure {
        name: "AMU op-amp DC gain".into(),
        predicted: design.predictions.opamp_gain.value,
        simulated: simulated.opamp_gain,
        unit: "V/V".into(),
    });
    report
}

fn typical(sizes: &Sizes) -> Corner {
    Corner { name: "tt".into(), process: "tt".into(), vdd: sizes.design.vdda, temp: 27.0, cap: "nom".into() }
}

/// Operating points of every device, the source's output resistance and the buffer's DC gain,
/// at tt, 27 C, the typical supply and the middle of the window, and the AMU op-amp's operating
/// points and DC gain as a follower at VREF
pub fn simulate(sizes: &Sizes, runs: &Path) -> Result<Simulated, String> {
    let library = spice::model_library()?;
    let corner = typical(sizes);
    let header = format!(".lib {} tt\n.temp 27\n", library.display());
    let mid = sizes.design.mid_window;
    let ibias = sizes.device("MB0").ok_or("sizes have no MB0")?.id;
    let mut simulated = Simulated::default();

    // every device at the operating point
    // One sink leg is enough here, because the legs draw no current from nbias or IBIAS.
    let mut deck = format!("ramp generator operating point\n{header}{}", netlist::to_spice(sizes, 1)?);
    writeln!(
        deck,
        "vdda vdda 0 {}\niibias vdda ibias {ibias}\nvvrl vrl 0 {mid}\nvrst rst 0 0\nxdut vdda 0 ibias vrl rst bus bias ramp\nvforce xdut.{} 0 {mid}\nvbias bias 0 {}\n.control\nop",
        sizes.design.vdda,
        netlist::RAMP_NODE,
        sizes.design.vdda - netlist::BIAS_DROP
    )
    .unwrap();
    let devices: Vec<_> = sizes.device.iter().filter(|d| !d.switch && !amu::is_amu(d)).collect();
    for device in &devices {
        writeln!(deck, "print {} {}", netlist::probe("xdut", device, "gm"), netlist::probe("xdut", device, "gds")).unwrap();
    }
    deck.push_str(".endc\n.end\n");
    let values = spice::printed_values(&spice::run(&runs.join("operating_point"), "operating_point", &deck)?);
    for device in &devices {
        let gm = values.get(&netlist::probe("xdut", device, "gm").to_lowercase());
        let gds = values.get(&netlist::probe("xdut", device, "gds").to_lowercase());
        if let (Some(&gm), Some(&gds)) = (gm, gds) {
            simulated.gm.insert(device.name.clone(), gm);
            simulated.ro.insert(device.name.clone(), 1.0 / gds);
        }
    }

    // the source alone, with ideal bias sinks, 10 mV either side of the middle of the window
    let reference = sizes.device("MP0").ok_or("sizes have no MP0")?.id;
    let cascode = sizes.device("MPCB").ok_or("sizes have no MPCB")?.id;
    let mut deck = format!("ramp source output resistance\n{header}{}", netlist::to_spice(sizes, 1)?);
    writeln!(
        deck,
        "vdda vdda 0 {}\nipbias pbias 0 {reference}\nipcb pcb 0 {cascode}\nvout out 0 {mid}\nxsrc vdda pbias pcb out {}\n\
         .control\ndc vout {} {} 0.02\nlet rout = 0.02 / abs(i(vout)[1] - i(vout)[0])\nprint rout\n.endc\n.end",
        sizes.design.vdda,
        netlist::SOURCE_CELL,
        mid - 0.01,
        mid + 0.01
    )
    .unwrap();
    let values = spice::printed_values(&spice::run(&runs.join("source"), "source", &deck)?);
    simulated.source_rout = *values.get("rout").ok_or("the source run printed no rout")?;

    let (gain, _, _) = loop_gain(sizes, &corner, &runs.join("loop"))?;
    simulated.buffer_gain = gain;

    // run the AMU op-amp alone as a follower at VREF, through an inductor that opens above a few hertz
    let Some(design) = &sizes.amu else {
        return Ok(simulated);
    };
    let opamp: Vec<&Device> = sizes.device.iter().filter(|d| d.cell == amu::OPAMP_CELL && !d.switch).collect();
    let mut deck = format!("AMU op-amp operating point and DC gain\n{header}{}", amu::to_spice(sizes));
    writeln!(
        deck,
        "vdda vdda 0 {}\nvinp inp 0 {} ac 1\nibias bias 0 {}\nxop vdda 0 inp inn out bias {}\nlfollow out inn 1e12\ncload out 0 {OPAMP_LOAD:e}\n.control\nop",
        sizes.design.vdda,
        design.vref,
        design.bias_current,
        amu::OPAMP_CELL
    )
    .unwrap();
    for device in &opamp {
        writeln!(deck, "print {} {}", amu::opamp_probe("xop", device, "gm"), amu::opamp_probe("xop", device, "gds")).unwrap();
    }
    writeln!(
        deck,
        "ac dec 10 1 100\nlet gain = mag(v(out) / (v(inp) - v(inn)))\nmeas ac opamp_gain find gain at = {GAIN_FREQUENCY}\n.endc\n.end"
    )
    .unwrap();
    let values = spice::printed_values(&spice::run(&runs.join("amu_opamp"), "amu_opamp", &deck)?);
    for device in &opamp {
        let gm = values.get(&amu::opamp_probe("xop", device, "gm").to_lowercase());
        let gds = values.get(&amu::opamp_probe("xop", device, "gds").to_lowercase());
        if let (Some(&gm), Some(&gds)) = (gm, gds) {
            simulated.gm.insert(device.name.clone(), gm);
            simulated.ro.insert(device.name.clone(), 1.0 / gds);
        }
    }
    simulated.opamp_gain = *values.get("opamp_gain").ok_or("the AMU op-amp run printed no opamp_gain")?;
    Ok(simulated)
}

/// Load sizes, simulate and judge
pub fn run(sizes_path: &Path, runs: &Path) -> Result<Report, String> {
    let sizes = Sizes::load(sizes_path)?;
    let simulated = simulate(&sizes, runs)?;
    Ok(judge(&sizes, &simulated))
}
