//! Ramp generator sizing: bias, cascoded source, ramp capacitor, reset switch and buffer

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;

use super::limits::{judge, print_worst, worst, Bound, Limit};
use super::sizes::{Capacitor, CornerFigure, Design, Device, Prediction, Predictions, Resistor, Sizes};
use super::{corner_header, corner_window, ramp_capacitance, Options, device, fingers_for, high_po_ohms, mim_parameters, named, parallel, parallel_r, read_columns, round_um, width_for, Tables, FINGER_UM, NMOS, PMOS, TYPICAL};
use crate::cells::ramp as netlist;
use crate::layout::mim;
use crate::linearity::{fit, sample, Grid};
use crate::spec::{Corner, Spec};
use crate::spice;

const NATIVE: &str = "nfet_03v3_nvt";

// NMOS bias mirrors from IBIAS, in weak inversion so that the tail keeps a low VDS
const BIAS_L: f64 = 2.0;
const BIAS_GM_ID: f64 = 20.0;

// ramp source candidates: source and cascode lengths, and the source's VSD at tt, 27 C
const SOURCE_GM_ID: f64 = 14.0;
const CASCODE_GM_ID: f64 = 18.0;
const SOURCE_LENGTHS: [f64; 2] = [8.0, 16.0];
const CASCODE_LENGTHS: [f64; 3] = [2.0, 4.0, 8.0];
const SOURCE_HEADROOMS: [f64; 3] = [0.15, 0.175, 0.2];

// buffer
const INPUT_L: f64 = 0.8;
const INPUT_GM_ID: f64 = 18.0;
const FOLD_L: f64 = 2.0;
const FOLD_GM_ID: f64 = 14.0;
const FOLD_VSD: f64 = 0.22;
const FOLD_CASCODE_L: f64 = 1.0;
const FOLD_CASCODE_GM_ID: f64 = 15.0;
/// Share of the input device's current that the folded branch carries
const CASCODE_SHARE: f64 = 0.5;
const MIRROR_L: f64 = 2.0;
const MIRROR_GM_ID: f64 = 20.0;
const MIRROR_CASCODE_L: f64 = 1.0;
const MIRROR_CASCODE_GM_ID: f64 = 20.0;
const OUTPUT_L: f64 = 0.6;
const OUTPUT_GM_ID: f64 = 9.0;
const SINK_L: f64 = 2.0;
const SINK_GM_ID: f64 = 12.0;
/// Current of one unit of the buffer's PMOS bias mirrors, and of its sink mirror
const PB_UNIT: f64 = 2e-6;
const SINK_UNIT: f64 = 10e-6;
const PB_DIODE_UNITS: u32 = 5;
/// Unity-gain frequency against the one that the recovery time constant asks for, and the
/// output stage's gm against 2 pi GBW C_L. The nulling resistor's zero keeps the phase margin
/// high with an output stage that small.
const GBW_FACTOR: f64 = 1.9;
const POLE_RATIO: f64 = 0.8;
const MIN_MILLER: f64 = 1.5e-12;
/// Miller capacitance against the first stage's output node
const MILLER_TO_NODE: f64 = 5.0;
/// Gate capacitance with overlap against the tables' intrinsic cgg, for short devices
const OVERLAP_FACTOR: f64 = 1.5;
/// Drain junction and gate-drain overlap per um of width, for the fold node's pole
const DRAIN_CAP_PER_UM: f64 = 0.6e-15;
/// Lengths of the tables that a PMOS bias diode may take
const PMOS_BIAS_LENGTHS: [f64; 5] = [0.6, 1.0, 2.0, 4.0, 8.0];
/// Share of the source's allotment that a chosen source may use before extraction
const CHOICE_SHARE: f64 = 0.67;
/// Ramp capacitor unit
const RAMP_UNIT: f64 = 1e-12;
/// Candidates' deviations closer than this are taken as equal
const DEVIATION_RESOLUTION: f64 = 0.01;

/// Nulling resistance against the one that puts the zero on the output pole: the zero sits a
/// little under that pole, so that the loop keeps its margin where the low-resistance, low-MIM
/// corner moves both
const RZ_FACTOR: f64 = 1.2;

// high-resistance poly of 0.69 um width: body sheet and one head (SKY130 combined SPICE model
// library, sky130_fd_pr__res_high_po: sw_sky130_fd_pr__res_high_po_rs and rhead_ps)
const RZ_WIDTH_UM: f64 = 0.69;

/// Transient tolerances of the ramp runs, tight enough that integration error stays far below
/// the 0.01 LSB that the ramp deviation is read to
pub const TRANSIENT_OPTIONS: &str = "reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-17";

/// A bus step small enough for the buffer to answer linearly
const TAU_STEP: f64 = 0.01;
/// Drain-source margin over vdsat that every buffer device keeps
pub const SATURATION_MARGIN: f64 = 0.02;

/// Width of a diode that drops `vgs` at `id`
fn diode_width(tables: &mut Tables, model: &str, l_um: f64, vgs: f64, id: f64) -> Result<f64, String> {
    let point = tables.at_vgs(model, l_um, vgs.clamp(0.05, 1.2), vgs)?;
    Ok(id / point.density * 1e6)
}

/// A bias diode that drops `vgs` at `id`: the shortest length of `lengths` at which its width
/// reaches a whole finger, so that it falls in the tables' model bin
fn bias_diode(tables: &mut Tables, model: &str, lengths: &[f64], vgs: f64, id: f64) -> Result<(f64, f64), String> {
    let mut last = None;
    for &l_um in lengths {
        let w = diode_width(tables, model, l_um, vgs, id)?;
        last = Some((w, l_um));
        if w >= 0.7 * FINGER_UM {
            break;
        }
    }
    last.ok_or_else(|| "no length to size a bias diode with".to_string())
}

/// Small integers p/q with q at most 10 nearest to `ratio`
fn fraction(ratio: f64) -> (u32, u32) {
    let mut best = (1, 1, f64::MAX);
    for q in 1..=10u32 {
        let p = (ratio * q as f64).round().max(1.0) as u32;
        let error = (p as f64 / q as f64 - ratio).abs();
        if error < best.2 - 1e-12 {
            best = (p, q, error);
        }
    }
    (best.0, best.1)
}

/// One sizing of the ramp source
#[derive(Clone, Debug)]
pub struct SourceCandidate {
    pub source_l: f64,
    pub cascode_l: f64,
    pub headroom: f64,
    pub devices: Vec<Device>,
}

impl SourceCandidate {
    pub fn label(&self) -> String {
        format!("source L {} um, cascode L {} um, source VSD {} V", self.source_l, self.cascode_l, self.headroom)
    }

    pub fn area(&self) -> f64 {
        self.devices.iter().map(|d| d.w_um * d.l_um).sum()
    }
}

/// Current of a mirror leg of width `w_um` whose gate is at `vgs` and drain at `vds`
fn leg_current(tables: &mut Tables, model: &str, l_um: f64, w_um: f64, vgs: f64, vds: f64) -> Result<f64, String> {
    Ok(tables.at_vgs(model, l_um, vds.clamp(0.05, 1.2), vgs)?.density * round_um(w_um) * 1e-6)
}

/// The source: MP0 and MSRC share a gate, and their cascodes MP0C and MCAS share the gate
/// PCB, so that MP0's VSD equals MSRC's and the mirror ratio holds. MPCB sets PCB.
fn source_candidate(
    tables: &mut Tables,
    spec: &Spec,
    vdda: f64,
    mid: f64,
    source_l: f64,
    cascode_l: f64,
    headroom: f64,
) -> Result<SourceCandidate, String> {
    let cell = netlist::SOURCE_CELL;
    let ramp_current = spec.ramp_cap * spec.slope();
    let (p, q) = fraction(ramp_current / spec.ibias);
    let source_current = spec.ibias * p as f64 / q as f64;

    // mirror pair at the source's own VSD
    let (reference_w, _) = width_for(tables, PMOS, source_l, headroom, SOURCE_GM_ID, spec.ibias)?;
    let per_unit = fingers_for(reference_w / q as f64);
    let finger = round_um(reference_w / (q * per_unit) as f64);
    let reference_density = spec.ibias / (finger * (q * per_unit) as f64 * 1e-6);
    let reference = tables.at_density(PMOS, source_l, headroom, reference_density)?;

    // cascodes at one current density, and the diode that biases their gates
    let cascode_vsd = vdda - headroom - mid;
    let (cascode_w, cascode_point) = width_for(tables, PMOS, cascode_l, cascode_vsd, CASCODE_GM_ID, source_current)?;
    let cascode_per_unit = fingers_for(cascode_w / p as f64);
    let cascode_finger = round_um(cascode_w / (p * cascode_per_unit) as f64);
    let bias_vsg = headroom + cascode_point.vgs;
    let bias_w = diode_width(tables, PMOS, cascode_l, bias_vsg, spec.ibias)?;
    let devices = vec![
        device(tables, "MP0", cell, PMOS, ["p0c", "PBIAS", "VDDA", "VDDA"], finger * (q * per_unit) as f64, source_l, q * per_unit, spec.ibias, headroom)?,
        device(tables, "MP0C", cell, PMOS, ["PBIAS", "PCB", "p0c", "p0c"], cascode_finger * (q * cascode_per_unit) as f64, cascode_l, q * cascode_per_unit, spec.ibias, reference.vgs - headroom)?,
        device(tables, "MSRC", cell, PMOS, ["nsrc", "PBIAS", "VDDA", "VDDA"], finger * (p * per_unit) as f64, source_l, p * per_unit, source_current, headroom)?,
        device(tables, "MCAS", cell, PMOS, ["OUT", "PCB", "nsrc", "nsrc"], cascode_finger * (p * cascode_per_unit) as f64, cascode_l, p * cascode_per_unit, source_current, cascode_vsd)?,
        device(tables, "MPCB", cell, PMOS, ["PCB", "PCB", "VDDA", "VDDA"], bias_w, cascode_l, fingers_for(bias_w), spec.ibias, bias_vsg)?,
    ];
    Ok(SourceCandidate { source_l, cascode_l, headroom, devices })
}

/// Every source candidate, hand-sized at tt, 27 C
pub fn source_candidates(tables: &mut Tables, spec: &Spec, vdda: f64, mid: f64) -> Result<Vec<SourceCandidate>, String> {
    let mut candidates = Vec::new();
    for source_l in SOURCE_LENGTHS {
        for cascode_l in CASCODE_LENGTHS {
            for headroom in SOURCE_HEADROOMS {
                candidates.push(source_candidate(tables, spec, vdda, mid, source_l, cascode_l, headroom)?);
            }
        }
    }
    Ok(candidates)
}

/// Time from the operating point to the ramp's release in the transient runs
pub const RAMP_RELEASE: f64 = 1e-6;

/// Sampling instants of every code after a release at RAMP_RELEASE
pub fn ramp_grid(spec: &Spec) -> Grid {
    Grid { release: RAMP_RELEASE, period: spec.clock_period(), first_cycle: spec.sample_cycle(0), codes: spec.codes() }
}

/// One deck that releases every candidate onto its own ramp capacitor at one corner, with ideal
/// 1 uA bias sinks. It is a transient and not a DC sweep of I(V), because near the top of the
/// window the cascode's source node follows the output and its charge bends the ramp.
pub fn candidates_deck(candidates: &[SourceCandidate], corner: &Corner, library: &Path, spec: &Spec, capacitance: f64) -> String {
    let mut deck = format!("ramp source candidates at {}\n{}", corner.name, corner_header(corner, library));
    let vdd = corner.vdd;
    writeln!(
        deck,
        "vdda vdda 0 {vdd}\nvvrl vrl 0 {}\nvrst rst 0 pwl(0 {vdd} {RAMP_RELEASE:e} {vdd} {:e} 0)\n.model reset sw vt={} vh=0 ron=1k roff=1e15",
        spec.vrl,
        RAMP_RELEASE + 100e-12,
        vdd / 2.0
    )
    .unwrap();
    for (k, candidate) in candidates.iter().enumerate() {
        for d in &candidate.devices {
            let mut card = crate::cells::devices::device_card(d);
            card.name = format!("{}_{k}", card.name);
            let rename = |n: &str| match n {
                "VDDA" => "vdda".to_string(),
                other => format!("{}_{k}", other.to_lowercase()),
            };
            card.nodes = card.nodes.iter().map(|n| rename(n)).collect();
            let params: Vec<String> = card.params.iter().map(|(a, b)| format!("{a}={b}")).collect();
            writeln!(deck, "{} {} {} {}", card.name, card.nodes.join(" "), card.model, params.join(" ")).unwrap();
        }
        writeln!(
            deck,
            "ireference_{k} pbias_{k} 0 {}\nicascode_{k} pcb_{k} 0 {}\ncramp_{k} out_{k} 0 {capacitance:e}\nsreset_{k} out_{k} vrl rst 0 reset",
            spec.ibias, spec.ibias
        )
        .unwrap();
    }
    let outputs: Vec<String> = (0..candidates.len()).map(|k| format!("v(out_{k})")).collect();
    writeln!(
        deck,
        ".options {TRANSIENT_OPTIONS}\n.control\nset wr_singlescale\nset wr_vecnames\ntran 1n {:e} 0 10n\nwrdata candidates.txt {}\n.endc\n.end",
        ramp_grid(spec).end(),
        outputs.join(" ")
    )
    .unwrap();
    deck
}

/// Ramp deviation of every candidate at every corner
pub fn candidate_deviations(
    candidates: &[SourceCandidate],
    ramp: &Capacitor,
    spec: &Spec,
    runs: &Path,
    jobs: usize,
) -> Result<Vec<Vec<f64>>, String> {
    let library = spice::model_library()?;
    let per_corner = parallel(&spec.corners, jobs, |corner| -> Result<Vec<f64>, String> {
        println!("size: source candidates at {}", corner.name);
        let folder = runs.join("candidates").join(&corner.name);
        let capacitance = ramp_capacitance(ramp, corner);
        let deck = candidates_deck(candidates, corner, &library, spec, capacitance);
        spice::run(&folder, "candidates", &deck)?;
        let rows = read_columns(&folder.join("candidates.txt"), candidates.len() + 1)?;
        let grid = ramp_grid(spec);
        let mut deviations = Vec::new();
        for k in 0..candidates.len() {
            let waveform: Vec<(f64, f64)> = rows.iter().map(|r| (r[0], r[k + 1])).collect();
            match sample(&waveform, &grid).and_then(|samples| fit(&samples)) {
                Ok(line) => deviations.push(line.deviation_lsb),
                Err(e) => {
                    println!("size:   {} at {}: {e}", candidates[k].label(), corner.name);
                    deviations.push(f64::INFINITY);
                }
            }
        }
        Ok(deviations)
    });
    per_corner.into_iter().collect()
}

/// The buffer, the bias mirrors, the ramp capacitor and the reset switch around a chosen source.
/// Each mirror leg's current is read from the tables at its own drain voltage.
pub fn full_design(tables: &mut Tables, spec: &Spec, vdda: f64, mid: f64, source: &SourceCandidate) -> Result<Sizes, String> {
    // size once, then scale the input pair's current for the unity-gain frequency that the
    // first pass predicts with the fold node's current division
    let target = GBW_FACTOR / (2.0 * PI * spec.recovery_tau);
    let first = design_once(tables, spec, vdda, mid, source, 1.0)?;
    let scale = target / design_gbw(&first);
    design_once(tables, spec, vdda, mid, source, scale.max(1.0))
}

fn design_once(tables: &mut Tables, spec: &Spec, vdda: f64, mid: f64, source: &SourceCandidate, gm1_scale: f64) -> Result<Sizes, String> {
    let top = netlist::CELL;
    let buf = netlist::BUFFER_CELL;
    let mut devices: Vec<Device> = source.devices.clone();
    let pbias = vdda - named(&devices, "MP0").vgs;
    let pcb = vdda - named(&devices, "MPCB").vgs;

    // NMOS bias family from IBIAS: MB0 under its cascode diode MB0C, whose gate cascodes MB1 and MB2
    let (unit_w, _) = width_for(tables, NMOS, BIAS_L, 0.4, BIAS_GM_ID, spec.ibias)?;
    let per_unit = fingers_for(unit_w);
    let bias_finger = round_um(unit_w / per_unit as f64);
    let bias_density = spec.ibias / (bias_finger * per_unit as f64 * 1e-6);
    let nbias = tables.diode(NMOS, BIAS_L, bias_density)?.vgs;
    let cascode = tables.diode(NMOS, BIAS_L, bias_density)?.vgs;
    let bias = |units: u32| (bias_finger * (units * per_unit) as f64, units * per_unit);
    let (one_w, one_fingers) = bias(1);

    // output stage into the bus load, with the Miller capacitor well above its gate node
    let load = spec.bus_load();
    let gbw = GBW_FACTOR / (2.0 * PI * spec.recovery_tau);
    let mut miller = MIN_MILLER;
    let mut output_current = 0.0;
    let mut gate_cap = 0.0;
    for _ in 0..4 {
        let gm2 = POLE_RATIO * 2.0 * PI * gbw * (load * (1.0 + gate_cap / miller) + gate_cap);
        output_current = ((gm2 / OUTPUT_GM_ID) / SINK_UNIT).ceil() * SINK_UNIT;
        let (w, point) = width_for(tables, PMOS, OUTPUT_L, vdda - mid, OUTPUT_GM_ID, output_current)?;
        gate_cap = point.cgg_density * w * 1e-6 * OVERLAP_FACTOR;
        miller = MIN_MILLER.max(MILLER_TO_NODE * gate_cap);
    }
    let (output_w, _) = width_for(tables, PMOS, OUTPUT_L, vdda - mid, OUTPUT_GM_ID, output_current)?;

    // input pair, tail and folded branches
    let gm1 = 2.0 * PI * gbw * miller * gm1_scale;
    let tail_units = ((2.0 * gm1 / INPUT_GM_ID) / spec.ibias).ceil() as u32;
    let (tail_w, tail_fingers) = bias(tail_units);
    let fold_node = vdda - FOLD_VSD;
    let mut input_vgs = 0.1;
    let mut input_w = 0.0;
    let mut input_current = tail_units as f64 * spec.ibias / 2.0;
    for _ in 0..4 {
        input_current = leg_current(tables, NMOS, BIAS_L, tail_w, nbias, mid - input_vgs)? / 2.0;
        let (w, point) = width_for(tables, NATIVE, INPUT_L, fold_node - (mid - input_vgs), INPUT_GM_ID, input_current)?;
        input_w = w;
        input_vgs = point.vgs;
    }
    let tail_node = mid - input_vgs;

    // PMOS bias family of the buffer: the diode MPB; each leg's current is read at its own VSD
    let fold_units = ((input_current * (1.0 + CASCODE_SHARE)) / PB_UNIT).ceil() as u32;
    let (pb_unit_w, _) = width_for(tables, PMOS, FOLD_L, FOLD_VSD, FOLD_GM_ID, PB_UNIT)?;
    let pb_per_unit = fingers_for(pb_unit_w);
    let pb_finger = round_um(pb_unit_w / pb_per_unit as f64);
    let pmos_bias = |units: u32| (pb_finger * (units * pb_per_unit) as f64, units * pb_per_unit);
    let (pb_leg_w, pb_leg_fingers) = bias((PB_DIODE_UNITS as f64 * PB_UNIT / spec.ibias).round() as u32);
    let pb_current = leg_current(tables, NMOS, BIAS_L, pb_leg_w, nbias, 1.0)?;
    let (pb_w, pb_fingers) = pmos_bias(PB_DIODE_UNITS);
    let pb_vsg = tables.diode(PMOS, FOLD_L, pb_current / (round_um(pb_w) * 1e-6))?.vgs;
    let (fold_w, fold_fingers) = pmos_bias(fold_units);
    let fold_current = leg_current(tables, PMOS, FOLD_L, fold_w, pb_vsg, FOLD_VSD)?;
    let cascode_current = fold_current - input_current;
    if cascode_current < 0.2 * input_current {
        return Err(format!(
            "the fold sources carry {:.2} uA against {:.2} uA in each input device, too little for the folded branch",
            fold_current * 1e6,
            input_current * 1e6
        ));
    }

    // folded cascodes, their replica in the bias stack, and their gate bias
    let out1_guess = vdda - 0.6;
    let (fold_cascode_w, fold_cascode) = width_for(tables, PMOS, FOLD_CASCODE_L, fold_node - out1_guess, FOLD_CASCODE_GM_ID, cascode_current)?;
    let pc2_vsg = FOLD_VSD + fold_cascode.vgs;
    let pc2_guess = leg_current(tables, NMOS, BIAS_L, one_w, nbias, vdda - pc2_vsg)?;
    let (pc2_w, pc2_l) = bias_diode(tables, PMOS, &PMOS_BIAS_LENGTHS, pc2_vsg, pc2_guess)?;

    // NMOS cascode mirror, both diodes on the diode side so that M10 copies M9's VDS
    let (mirror_w, _) = width_for(tables, NMOS, MIRROR_L, 0.5, MIRROR_GM_ID, cascode_current)?;
    let low_node = tables.diode(NMOS, MIRROR_L, cascode_current / (round_um(mirror_w) * 1e-6))?.vgs;
    let (mirror_cascode_w, mirror_cascode) = width_for(tables, NMOS, MIRROR_CASCODE_L, 0.5, MIRROR_CASCODE_GM_ID, cascode_current)?;
    let mirror_node = low_node + mirror_cascode.vgs;

    // sink mirror of the output stage, fed by a leg of the PMOS family
    let (sink_unit_w, _) = width_for(tables, NMOS, SINK_L, mid, SINK_GM_ID, SINK_UNIT)?;
    let sink_per_unit = fingers_for(sink_unit_w);
    let sink_finger = round_um(sink_unit_w / sink_per_unit as f64);
    let ns_units = (SINK_UNIT / PB_UNIT).round() as u32;
    let (pns_w, pns_fingers) = pmos_bias(ns_units);
    let ns_w = sink_finger * sink_per_unit as f64;
    let mut ns_current = SINK_UNIT;
    let mut ns_vgs = 0.5;
    for _ in 0..4 {
        ns_current = leg_current(tables, PMOS, FOLD_L, pns_w, pb_vsg, vdda - ns_vgs)?;
        ns_vgs = tables.diode(NMOS, SINK_L, ns_current / (round_um(ns_w) * 1e-6))?.vgs;
    }
    let sink_units = (output_current / SINK_UNIT).round() as u32;
    let sink_w = sink_finger * (sink_units * sink_per_unit) as f64;
    let sink_current = leg_current(tables, NMOS, SINK_L, sink_w, ns_vgs, mid)?;
    let output = device(tables, "MOUT", buf, PMOS, ["OUT", "out1", "VDDA", "VDDA"], output_w, OUTPUT_L, fingers_for(output_w), sink_current, vdda - mid)?;
    let out1 = vdda - output.vgs;
    let pc2_node = vdda - pc2_vsg;

    let buffer = [
        device(tables, "M1", buf, NATIVE, ["foldp", "INP", "tail", "VSS"], input_w, INPUT_L, fingers_for(input_w), input_current, fold_node - tail_node)?,
        device(tables, "M2", buf, NATIVE, ["foldn", "INN", "tail", "VSS"], input_w, INPUT_L, fingers_for(input_w), input_current, fold_node - tail_node)?,
        device(tables, "MTAIL", buf, NMOS, ["tail", "NBIAS", "VSS", "VSS"], tail_w, BIAS_L, tail_fingers, 2.0 * input_current, tail_node)?,
        device(tables, "M3", buf, PMOS, ["foldp", "PB", "VDDA", "VDDA"], fold_w, FOLD_L, fold_fingers, fold_current, FOLD_VSD)?,
        device(tables, "M4", buf, PMOS, ["foldn", "PB", "VDDA", "VDDA"], fold_w, FOLD_L, fold_fingers, fold_current, FOLD_VSD)?,
        device(tables, "M5", buf, PMOS, ["out1", "PC2", "foldp", "foldp"], fold_cascode_w, FOLD_CASCODE_L, fingers_for(fold_cascode_w), cascode_current, fold_node - out1)?,
        device(tables, "M6", buf, PMOS, ["mirror", "PC2", "foldn", "foldn"], fold_cascode_w, FOLD_CASCODE_L, fingers_for(fold_cascode_w), cascode_current, fold_node - mirror_node)?,
        device(tables, "M7", buf, NMOS, ["mirror", "mirror", "low_n", "VSS"], mirror_cascode_w, MIRROR_CASCODE_L, fingers_for(mirror_cascode_w), cascode_current, mirror_node - low_node)?,
        device(tables, "M8", buf, NMOS, ["out1", "mirror", "low_p", "VSS"], mirror_cascode_w, MIRROR_CASCODE_L, fingers_for(mirror_cascode_w), cascode_current, out1 - low_node)?,
        device(tables, "M9", buf, NMOS, ["low_n", "low_n", "VSS", "VSS"], mirror_w, MIRROR_L, fingers_for(mirror_w), cascode_current, low_node)?,
        device(tables, "M10", buf, NMOS, ["low_p", "low_n", "VSS", "VSS"], mirror_w, MIRROR_L, fingers_for(mirror_w), cascode_current, low_node)?,
        device(tables, "MPB", buf, PMOS, ["PB", "PB", "VDDA", "VDDA"], pb_w, FOLD_L, pb_fingers, pb_current, pb_vsg)?,
        device(tables, "MPNS", buf, PMOS, ["nsink", "PB", "VDDA", "VDDA"], pns_w, FOLD_L, pns_fingers, ns_current, vdda - ns_vgs)?,
        device(tables, "MNS", buf, NMOS, ["nsink", "nsink", "VSS", "VSS"], ns_w, SINK_L, sink_per_unit, ns_current, ns_vgs)?,
        device(tables, "MPC2", buf, PMOS, ["PC2", "PC2", "VDDA", "VDDA"], pc2_w, pc2_l, fingers_for(pc2_w), pc2_guess, pc2_vsg)?,
        output,
        device(tables, "MSINK", buf, NMOS, ["OUT", "nsink", "VSS", "VSS"], sink_w, SINK_L, sink_units * sink_per_unit, sink_current, mid)?,
    ];
    devices.extend(buffer);

    // bias legs in the ramp cell
    devices.extend([
        device(tables, "MB0", top, NMOS, ["nbias", "nbias", "VSS", "VSS"], one_w, BIAS_L, one_fingers, spec.ibias, nbias)?,
        device(tables, "MB0C", top, NMOS, ["IBIAS", "IBIAS", "nbias", "VSS"], one_w, BIAS_L, one_fingers, spec.ibias, cascode)?,
        device(tables, "MB1", top, NMOS, ["nb1", "nbias", "VSS", "VSS"], one_w, BIAS_L, one_fingers, spec.ibias, nbias)?,
        device(tables, "MB1C", top, NMOS, ["pbias", "IBIAS", "nb1", "VSS"], one_w, BIAS_L, one_fingers, spec.ibias, pbias - nbias)?,
        device(tables, "MB2", top, NMOS, ["nb2", "nbias", "VSS", "VSS"], one_w, BIAS_L, one_fingers, spec.ibias, nbias)?,
        device(tables, "MB2C", top, NMOS, ["pcb", "IBIAS", "nb2", "VSS"], one_w, BIAS_L, one_fingers, spec.ibias, pcb - nbias)?,
        device(tables, "MB3", top, NMOS, ["pb", "nbias", "VSS", "VSS"], pb_leg_w, BIAS_L, pb_leg_fingers, pb_current, vdda - pb_vsg)?,
        device(tables, "MB4", top, NMOS, ["pc2", "nbias", "VSS", "VSS"], one_w, BIAS_L, one_fingers, pc2_guess, pc2_node)?,
    ]);

    // reset switch: off in the operating point, so it carries no small-signal prediction
    devices.push(Device::switch("MRST", top, NMOS, [netlist::RAMP_NODE, "RAMP_RST", "VRL", "VSS"], 1.0, 0.15, 1, "a switch, off at the operating point"));

    // ramp capacitor, Miller capacitor and nulling resistor
    let ramp = ramp_capacitor(spec);
    let miller_side = mim::square_side_for(miller) as f64 / 1000.0;
    let miller_cap = Capacitor {
        name: "CC".into(),
        cell: buf.into(),
        top: "cz".into(),
        bottom: "OUT".into(),
        units: 1,
        unit_w_um: miller_side,
        unit_l_um: miller_side,
        farads: mim::unit_capacitance((miller_side * 1000.0) as i64, (miller_side * 1000.0) as i64),
    };
    // the output stage's gm by its design gm/ID, so that the resistor follows the design and not the table's gm
    let gm2 = OUTPUT_GM_ID * named(&devices, "MOUT").id;
    let rz_target = RZ_FACTOR * (1.0 + load / miller_cap.farads) / gm2;
    let rz_l = round_um(((rz_target - 345.8312 / (RZ_WIDTH_UM - 0.001 + 0.1558)) * (RZ_WIDTH_UM - 0.001) / 325.0 - 0.247).max(1.0));
    let rz = Resistor {
        name: "RZ".into(),
        cell: buf.into(),
        model: "res_high_po".into(),
        a: "out1".into(),
        b: "cz".into(),
        body: "VSS".into(),
        w_um: RZ_WIDTH_UM,
        l_um: rz_l,
        ohms: high_po_ohms(RZ_WIDTH_UM, rz_l),
    };

    let predictions = hand_predictions(&devices, spec, load, &miller_cap, &rz, gate_cap);
    Ok(Sizes {
        design: Design {
            spec: spec.path.display().to_string(),
            tables: String::new(),
            vdda,
            mid_window: mid,
            bus_load: load,
        },
        predictions,
        source_deviation: Vec::new(),
        buffer_tau: Vec::new(),
        buffer_residual: Vec::new(),
        buffer_phase_margin: Vec::new(),
        buffer_saturation: Vec::new(),
        amu: None,
        device: devices,
        capacitor: vec![ramp, miller_cap],
        resistor: vec![rz],
    })
}

/// Unity-gain frequency from the design's gm/ID targets and the tables' output resistances
fn design_gbw(sizes: &Sizes) -> f64 {
    let d = |name: &str| named(&sizes.device, name);
    let miller = sizes.capacitor.iter().find(|c| c.name == "CC").map(|c| c.farads).unwrap_or(MIN_MILLER);
    let gm1 = INPUT_GM_ID * d("M1").id;
    let gm5 = FOLD_CASCODE_GM_ID * d("M5").id;
    let fold = parallel_r(d("M1").ro, d("M3").ro);
    fold / (fold + 1.0 / gm5) * gm1 / (2.0 * PI * miller)
}

/// Gain, bandwidth, phase margin, output impedance and current from the devices' table points
fn hand_predictions(devices: &[Device], spec: &Spec, load: f64, miller: &Capacitor, rz: &Resistor, gate: f64) -> Predictions {
    let d = |name: &str| named(devices, name);
    let (src, cas) = (d("MSRC"), d("MCAS"));
    let rout = cas.ro + src.ro + cas.gm * cas.ro * src.ro;
    let first = parallel_r(d("M5").gm * d("M5").ro * parallel_r(d("M1").ro, d("M3").ro), d("M8").gm * d("M8").ro * d("M10").ro);
    let second = parallel_r(d("MOUT").ro, d("MSINK").ro);
    let gain = d("M1").gm * first * d("MOUT").gm * second;
    let fold = parallel_r(d("M1").ro, d("M3").ro);
    let division = fold / (fold + 1.0 / d("M5").gm);
    let gbw = division * d("M1").gm / (2.0 * PI * miller.farads);
    let p2 = d("MOUT").gm * miller.farads / (gate * load + miller.farads * (gate + load)) / (2.0 * PI);
    let zero = 1.0 / (2.0 * PI * miller.farads * (rz.ohms - 1.0 / d("MOUT").gm));
    let p3 = 1.0 / (2.0 * PI * rz.ohms * gate);
    // the fold node: M5's gate with its overlap, and the drains of M1 and M3
    let fold_cap = OVERLAP_FACTOR * d("M5").cgg + DRAIN_CAP_PER_UM * (d("M1").w_um + d("M3").w_um);
    let p_fold = d("M5").gm / (2.0 * PI * fold_cap);
    let phase = 90.0 - (gbw / p2).atan().to_degrees() + (gbw / zero).atan().to_degrees() - (gbw / p3).atan().to_degrees()
        - (gbw / p_fold).atan().to_degrees();
    let supply: f64 = ["MB0", "MB1", "MB2", "MB3", "MB4", "MSRC", "MPCB", "M3", "M4", "MPNS", "MPC2", "MOUT"]
        .iter()
        .map(|n| d(n).id)
        .sum::<f64>();
    let from = |text: &str| text.to_string();
    Predictions {
        ramp_current: Prediction { value: src.id, unit: "A".into(), from: from(&src.table) },
        source_rout: Prediction {
            value: rout,
            unit: "Ohm".into(),
            from: format!("ro_cas + ro_src + gm_cas ro_cas ro_src; MCAS: {}; MSRC: {}", cas.table, src.table),
        },
        buffer_gain: Prediction {
            value: gain,
            unit: "V/V".into(),
            from: "gm1 (gm5 ro5 (ro1 || ro3) || gm8 ro8 ro10) gm_out (ro_out || ro_sink)".into(),
        },
        buffer_gbw: Prediction {
            value: gbw,
            unit: "Hz".into(),
            from: "gm1 / (2 pi Cc), times the share of M1's signal current that the fold node passes to M5, (ro1 || ro3) / (ro1 || ro3 + 1/gm5)".into(),
        },
        buffer_phase_margin: Prediction {
            value: phase,
            unit: "degree".into(),
            from: "90 - atan(GBW/p2) + atan(GBW/z) - atan(GBW/p3) - atan(GBW/p_fold), p2 = gm_out Cc / (C1 CL + Cc (C1 + CL)), p3 = 1/(Rz C1), p_fold = gm5 / C_fold".into(),
        },
        buffer_tau: Prediction {
            value: 1.0 / (2.0 * PI * gbw),
            unit: "s".into(),
            from: "1 / (2 pi GBW)".into(),
        },
        supply_current: Prediction {
            value: supply + spec.ibias,
            unit: "A".into(),
            from: "IBIAS and every branch from VDDA".into(),
        },
    }
}

/// The ramp capacitor: units of about 1 pF, counting the wiring that extraction finds beside each,
/// for the specification's capacitance
pub fn ramp_capacitor(spec: &Spec) -> Capacitor {
    let side = mim::square_side_with_parasitic_for(RAMP_UNIT);
    let units = (spec.ramp_cap / RAMP_UNIT).round() as u32;
    Capacitor {
        name: "CR".into(),
        cell: netlist::CELL.into(),
        top: netlist::RAMP_NODE.into(),
        bottom: "VSS".into(),
        units,
        unit_w_um: side as f64 / 1000.0,
        unit_l_um: side as f64 / 1000.0,
        farads: units as f64 * mim::unit_capacitance(side, side),
    }
}

/// Top of the ramp at the corner whose ramp capacitance is lowest, for an ideal source
pub fn low_capacitance_top(spec: &Spec, ramp: &Capacitor) -> f64 {
    let nominal = Corner { name: "nominal".into(), process: "tt".into(), vdd: 0.0, temp: 27.0, cap: "nom".into() };
    let lowest = spec
        .corners
        .iter()
        .map(|c| ramp_capacitance(ramp, c))
        .fold(f64::MAX, f64::min);
    let rise = spec.slope() * spec.sample_cycle(spec.codes() - 1) as f64 * spec.clock_period();
    spec.vrl + rise * ramp_capacitance(ramp, &nominal) / lowest
}

/// The ramp generator's netlist under a bench: supplies, IBIAS, VRL, the bus load and a source
/// that forces the ramp capacitor's node
fn ramp_bench(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path, force: &str) -> Result<String, String> {
    let mut deck = format!("ramp generator at {}\n{}", corner.name, corner_header(corner, library));
    let load = corner_load(spec, corner);
    deck.push_str(&netlist::to_spice(sizes, spec.channels)?);
    writeln!(
        deck,
        "vdda vdda 0 {}\niibias vdda ibias {}\nvvrl vrl 0 {}\nvrst rst 0 0\nxdut vdda 0 ibias vrl rst bus bias ramp\ncbus bus 0 {}\nvforce xdut.{} 0 {force}\nvbias bias 0 {}",
        corner.vdd,
        spec.ibias,
        spec.vrl,
        load,
        netlist::RAMP_NODE,
        corner.vdd - netlist::BIAS_DROP
    )
    .unwrap();
    Ok(deck)
}

/// Buffer devices that can leave saturation: a diode-connected device cannot
/// Bus load at a corner: the hold capacitors follow the corner's MIM setting, the wiring does not
pub fn corner_load(spec: &Spec, corner: &Corner) -> f64 {
    let (per_area, growth) = mim_parameters(corner);
    let (nominal_area, nominal_growth) = (2.0e-15, 0.15);
    let side_nm = mim::square_side_for(spec.hold_cap / 4.0);
    let side = side_nm as f64 / 1000.0;
    let scale = per_area * (side + growth).powi(2) / (nominal_area * (side + nominal_growth).powi(2));
    let parasitic = 4.0 * mim::unit_parasitic(side_nm, side_nm);
    spec.channels as f64 * (spec.hold_cap * scale + parasitic) + spec.bus_routing
}

fn buffer_devices(sizes: &Sizes) -> impl Iterator<Item = &Device> {
    sizes.device.iter().filter(|d| d.cell == netlist::BUFFER_CELL && d.gate != d.drain)
}

/// Closed-loop step of the buffer at one corner, and, at the lowest supply, the saturation
/// margin of every buffer device with the bus at VRL and at the top of the low-capacitance ramp
/// What the buffer checks give at one corner
pub struct CornerResult {
    pub tau: f64,
    pub margins: Vec<(String, f64, String)>,
    pub residual_lsb: f64,
    pub phase_margin: f64,
    /// Loop gain at 10 Hz and unity-gain frequency of the buffer
    pub gain: f64,
    pub gbw: f64,
}

/// Largest distance of the bus from its least-squares line over the window, in LSB of the window
pub fn residual_lsb(rows: &[Vec<f64>], window: (f64, f64), codes: u32) -> Result<f64, String> {
    let inside: Vec<&Vec<f64>> = rows.iter().filter(|r| r[0] >= window.0 - 1e-9 && r[0] <= window.1 + 1e-9).collect();
    if inside.len() < 3 {
        return Err("the DC sweep holds fewer than three points in the window".to_string());
    }
    let n = inside.len() as f64;
    let (mx, my) = (inside.iter().map(|r| r[0]).sum::<f64>() / n, inside.iter().map(|r| r[1]).sum::<f64>() / n);
    let sxy: f64 = inside.iter().map(|r| (r[0] - mx) * (r[1] - my)).sum();
    let sxx: f64 = inside.iter().map(|r| (r[0] - mx).powi(2)).sum();
    let slope = sxy / sxx;
    let worst = inside.iter().map(|r| (r[1] - (my + slope * (r[0] - mx))).abs()).fold(0.0, f64::max);
    let lsb = slope * (window.1 - window.0) / (codes - 1) as f64;
    Ok(worst / lsb)
}

fn corner_checks(sizes: &Sizes, spec: &Spec, corner: &Corner, runs: &Path, top: f64) -> Result<CornerResult, String> {
    let library = spice::model_library()?;
    let mid = sizes.design.mid_window;
    let step_at = 100e-9;
    let force = format!("dc {mid} pwl(0 {mid} {step_at} {mid} {} {})", step_at + 1e-9, mid + TAU_STEP);
    let mut deck = ramp_bench(sizes, spec, corner, &library, &force)?;
    deck.push_str(".control\n");
    let check_saturation = (corner.vdd - spec.vdda_min).abs() < 1e-9;
    if check_saturation {
        for (label, level) in [("low", spec.vrl), ("high", top)] {
            writeln!(deck, "alter vforce dc = {level}\nop").unwrap();
            for device in buffer_devices(sizes) {
                let vds = netlist::probe("xdut", device, "vds");
                let vdsat = netlist::probe("xdut", device, "vdsat");
                writeln!(deck, "let sat_{label}_{} = abs({vds}) - abs({vdsat})\nprint sat_{label}_{}", device.name.to_lowercase(), device.name.to_lowercase()).unwrap();
            }
        }
        writeln!(deck, "alter vforce dc = {mid}").unwrap();
    }
    let ramp = sizes.capacitor.iter().find(|c| c.name == "CR").ok_or("sizes have no ramp capacitor CR")?;
    let window = corner_window(spec, ramp, corner);
    writeln!(
        deck,
        "set wr_singlescale\ndc vforce {:.4} {:.4} 0.01\nwrdata transfer.txt v(bus)\ntran 0.1n 400n\nwrdata step.txt v(bus)\n.endc\n.end",
        window.0 - 0.01,
        window.1 + 0.01
    )
    .unwrap();
    let folder = runs.join("checks").join(&corner.name);
    let output = spice::run(&folder, "checks", &deck)?;
    let values = spice::printed_values(&output);

    let mut margins = Vec::new();
    if check_saturation {
        for (label, level) in [("low", spec.vrl), ("high", top)] {
            let (worst, name) = buffer_devices(sizes)
                .map(|d| {
                    let key = format!("sat_{label}_{}", d.name.to_lowercase());
                    (values.get(&key).copied(), d.name.clone())
                })
                .try_fold((f64::MAX, String::new()), |(w, n), (v, name)| {
                    let v = v.ok_or_else(|| format!("{}: no saturation figure for {name}", corner.name))?;
                    Ok::<_, String>(if v < w { (v, name) } else { (w, n) })
                })?;
            margins.push((format!("{} bus {level:.3} V", corner.name), worst, name));
        }
    }
    let rows = read_columns(&folder.join("step.txt"), 2)?;
    let tau = step_tau(&rows, step_at + 0.5e-9)?;
    let residual = residual_lsb(&read_columns(&folder.join("transfer.txt"), 2)?, window, spec.codes())?;
    let (gain, gbw, phase_margin) = loop_gain(sizes, corner, &runs.join("loop").join(&corner.name))?;
    Ok(CornerResult { tau, margins, residual_lsb: residual, phase_margin, gain, gbw })
}

/// Time from the step to 63.2% of the settled change
pub fn step_tau(rows: &[Vec<f64>], step_at: f64) -> Result<f64, String> {
    let before = rows.iter().filter(|r| r[0] < step_at - 1e-9).last().ok_or("no sample before the step")?[1];
    let after = rows.last().unwrap()[1];
    let change = after - before;
    if change.abs() < 1e-6 {
        return Err("the bus did not follow the step".to_string());
    }
    let target = before + 0.632 * change;
    for pair in rows.windows(2) {
        let (a, b) = (&pair[0], &pair[1]);
        if a[0] >= step_at && (a[1] - target) * (b[1] - target) <= 0.0 && a[1] != b[1] {
            let t = a[0] + (target - a[1]) * (b[0] - a[0]) / (b[1] - a[1]);
            return Ok(t - step_at);
        }
    }
    Err("the bus never reached 63% of the step".to_string())
}

/// A bench of the buffer alone with an AC voltage injected between its output and its inverting
/// input, which is a gate: the loop gain is -v(out)/v(fb). It prints the gain at 10 Hz, the
/// unity-gain frequency and the phase margin.
pub fn loop_gain_deck(sizes: &Sizes, corner: &Corner, library: &Path) -> Result<String, String> {
    let mut deck = format!("ramp buffer loop gain at {}\n{}", corner.name, corner_header(corner, library));
    // One sink leg is enough, because the deck uses the buffer alone.
    deck.push_str(&netlist::to_spice(sizes, 1)?);
    let bias = sizes.device("MB0").ok_or("sizes have no MB0")?;
    let mut card = crate::cells::devices::device_card(bias);
    card.nodes = vec!["nbias".into(), "nbias".into(), "0".into(), "0".into()];
    let params: Vec<String> = card.params.iter().map(|(a, b)| format!("{a}={b}")).collect();
    let pb = sizes.device("MPB").ok_or("sizes have no MPB")?.id;
    let pc2 = sizes.device("MPC2").ok_or("sizes have no MPC2")?.id;
    writeln!(
        deck,
        "{} {} {} {}\nvdda vdda 0 {}\niibias vdda nbias {}\nipb pb 0 {pb}\nipc2 pc2 0 {pc2}\nvinp inp 0 {}\n\
         xbuf vdda 0 inp fb out nbias pb pc2 {}\nvinject fb out dc 0 ac 1\ncload out 0 {}\n\
         .control\nac dec 50 10 1e9\nlet gain = mag(v(out) / v(fb))\nlet phase = cph(-v(out) / v(fb)) * 180 / pi\n\
         let gain_dc = gain[0]\nmeas ac gbw when gain = 1 fall = 1\nmeas ac phase_gbw find phase at = gbw\n\
         let phase_margin = 180 + phase_gbw\nprint gain_dc gbw phase_margin\n.endc\n.end",
        card.name,
        card.nodes.join(" "),
        card.model,
        params.join(" "),
        corner.vdd,
        bias.id,
        sizes.design.mid_window,
        netlist::BUFFER_CELL,
        sizes.design.bus_load
    )
    .unwrap();
    Ok(deck)
}

/// DC gain, unity-gain frequency and phase margin of the buffer's loop at one corner
pub fn loop_gain(sizes: &Sizes, corner: &Corner, folder: &Path) -> Result<(f64, f64, f64), String> {
    let deck = loop_gain_deck(sizes, corner, &spice::model_library()?)?;
    let values = spice::printed_values(&spice::run(folder, "loop", &deck)?);
    let get = |key: &str| values.get(key).copied().ok_or_else(|| format!("the loop-gain run printed no {key}"));
    Ok((get("gain_dc")?, get("gbw")?, get("phase_margin")?))
}

fn corner(spec: &Spec, name: &str) -> Result<Corner, String> {
    spec.corners.iter().find(|c| c.name == name).cloned().ok_or_else(|| format!("the locked limits have no corner {name}"))
}

/// Size the ramp generator and check it in ngspice; the failures are the checks that it missed
pub fn run(options: &Options) -> Result<(Sizes, Vec<String>), String> {
    let spec = Spec::load(&options.spec)?;
    let typical = corner(&spec, TYPICAL.0)?;
    let (vdda, mid) = (typical.vdd, (spec.code0 + spec.full_scale) / 2.0);
    let mut tables = Tables::new(&options.tables, TYPICAL.0, TYPICAL.1);
    let budget = spec.source_bow;

    // choose the source by its integrated ramp deviation at every corner
    let ramp = ramp_capacitor(&spec);
    let candidates = source_candidates(&mut tables, &spec, vdda, mid)?;
    println!("size: {} source candidates at {} corners", candidates.len(), spec.corners.len());
    let deviations = candidate_deviations(&candidates, &ramp, &spec, &options.runs, options.jobs)?;
    let worst_deviation: Vec<f64> = (0..candidates.len()).map(|k| deviations.iter().map(|c| c[k]).fold(0.0, f64::max)).collect();
    for (k, candidate) in candidates.iter().enumerate() {
        println!("size:   {:<56} worst deviation {:.3} LSB, {:.0} um2 of gate", candidate.label(), worst_deviation[k], candidate.area());
    }
    // the smallest source that keeps a third of its allotment for extraction, else the smallest
    // of those within the deviation's reading accuracy of the best
    let best = worst_deviation.iter().copied().fold(f64::INFINITY, f64::min);
    let comfortable: Vec<usize> = (0..candidates.len()).filter(|&k| worst_deviation[k] <= CHOICE_SHARE * budget).collect();
    let near_best: Vec<usize> = (0..candidates.len()).filter(|&k| worst_deviation[k] <= best + DEVIATION_RESOLUTION).collect();
    let pool = if comfortable.is_empty() { near_best } else { comfortable };
    let chosen = pool
        .iter()
        .copied()
        .min_by(|&a, &b| candidates[a].area().total_cmp(&candidates[b].area()))
        .ok_or("no source candidate gave a finite deviation")?;
    println!("size: chose {}", candidates[chosen].label());

    let mut sizes = full_design(&mut tables, &spec, vdda, mid, &candidates[chosen])?;
    sizes.design.tables = options.tables.display().to_string();
    sizes.source_deviation = spec
        .corners
        .iter()
        .enumerate()
        .map(|(c, corner)| CornerFigure {
            corner: corner.name.clone(),
            value: deviations[c][chosen],
            unit: "LSB".into(),
            note: format!("source alone onto {:.1} pF", ramp_capacitance(&ramp, corner) * 1e12),
        })
        .collect();

    // check the buffer at every corner
    let top = low_capacitance_top(&spec, &ramp);
    let results = parallel(&spec.corners, options.jobs, |corner| {
        println!("size: buffer checks at {}", corner.name);
        corner_checks(&sizes, &spec, corner, &options.runs, top)
    });
    let limits = limits(&spec);
    let mut typical_loop = None;
    for (corner, result) in spec.corners.iter().zip(results) {
        let CornerResult { tau, margins, residual_lsb, phase_margin, gain, gbw } = result?;
        if corner.name == typical.name {
            typical_loop = Some((gain, gbw, phase_margin));
        }
        sizes.buffer_residual.push(CornerFigure { corner: corner.name.clone(), value: residual_lsb, unit: "LSB".into(), note: "DC transfer against its line over the corner's window".into() });
        sizes.buffer_phase_margin.push(CornerFigure { corner: corner.name.clone(), value: phase_margin, unit: "degree".into(), note: "loop of the buffer alone into the bus load".into() });
        sizes.buffer_tau.push(CornerFigure { corner: corner.name.clone(), value: tau, unit: "s".into(), note: format!("{} mV step into {:.2} pF", TAU_STEP * 1e3, corner_load(&spec, corner) * 1e12) });
        for (condition, margin, device) in margins {
            sizes.buffer_saturation.push(CornerFigure { corner: condition, value: margin, unit: "V".into(), note: format!("least margin, in {device}") });
        }
    }
    let judged: Vec<(String, Vec<(&str, f64)>)> = spec.corners.iter().map(|c| (c.name.clone(), figures(&sizes, &c.name))).collect();
    let mut failures = Vec::new();
    for (corner, figures) in &judged {
        failures.extend(judge(&limits, corner, figures)?);
    }
    print_worst(&worst(&limits, &judged)?);
    let (gain, gbw, phase) = typical_loop.ok_or("the buffer checks gave no result at tt")?;
    println!(
        "size: buffer at tt: DC gain {:.1} dB (hand {:.1} dB), GBW {:.1} MHz (hand {:.1} MHz), phase margin {:.0} (hand {:.0}) degrees",
        20.0 * gain.log10(),
        20.0 * sizes.predictions.buffer_gain.value.log10(),
        gbw / 1e6,
        sizes.predictions.buffer_gbw.value / 1e6,
        phase,
        sizes.predictions.buffer_phase_margin.value
    );

    for figure in sizes.buffer_tau.iter() {
        println!("size:   tau at {:<12} {:.1} ns", figure.corner, figure.value * 1e9);
    }
    for (residual, phase) in sizes.buffer_residual.iter().zip(&sizes.buffer_phase_margin) {
        println!("size:   buffer at {:<12} residual {:.3} LSB, phase margin {:.0} degrees", residual.corner, residual.value, phase.value);
    }
    for figure in sizes.buffer_saturation.iter() {
        println!("size:   saturation at {:<28} {:+.0} mV ({})", figure.corner, figure.value * 1e3, figure.note);
    }
    for figure in sizes.source_deviation.iter() {
        println!("size:   source deviation at {:<12} {:.3} LSB", figure.corner, figure.value);
    }

    Ok((sizes, failures))
}

/// The ramp sizer's limits on a corner's figures. The saturation margins are read at the lowest
/// supply, with the bus at VRL and at the top of the low-capacitance ramp (design review R1).
pub fn limits(spec: &Spec) -> Vec<Limit> {
    let low_supply: Vec<String> = spec.corners.iter().filter(|c| (c.vdd - spec.vdda_min).abs() < 1e-9).map(|c| c.name.clone()).collect();
    let at_low = |limit: Limit| Limit { at: low_supply.clone(), ..limit };
    vec![
        Limit::new("source_deviation", "source deviation", Bound::AtMost(spec.source_bow), "LSB", 1.0, 3),
        Limit::new("residual_lsb", "buffer residual", Bound::AtMost(spec.buffer_residual), "LSB", 1.0, 3),
        Limit::new("phase_margin", "buffer phase margin", Bound::AtLeast(MIN_PHASE_MARGIN), "degrees", 1.0, 0),
        Limit::new("tau", "buffer closed-loop time constant", Bound::AtMost(spec.recovery_tau), "ns", 1e9, 1),
        at_low(Limit::new("saturation_low", "least saturation margin with the bus at VRL", Bound::AtLeast(SATURATION_MARGIN), "mV", 1e3, 0)),
        at_low(Limit::new("saturation_high", "least saturation margin at the ramp's top", Bound::AtLeast(SATURATION_MARGIN), "mV", 1e3, 0)),
    ]
}

/// A corner's figures in the sizes under the names that the limits use; a figure that the sizes
/// lack is left out, so that judging it fails with its name
pub fn figures(sizes: &Sizes, corner: &str) -> Vec<(&'static str, f64)> {
    let at = |list: &[CornerFigure]| list.iter().find(|f| f.corner == corner).map(|f| f.value);
    let mut figures: Vec<(&'static str, f64)> = [
        ("source_deviation", at(&sizes.source_deviation)),
        ("residual_lsb", at(&sizes.buffer_residual)),
        ("phase_margin", at(&sizes.buffer_phase_margin)),
        ("tau", at(&sizes.buffer_tau)),
    ]
    .into_iter()
    .filter_map(|(key, value)| value.map(|v| (key, v)))
    .collect();
    // the margins with the bus at VRL and then at the ramp's top
    let prefix = format!("{corner} bus ");
    let margins = sizes.buffer_saturation.iter().filter(|f| f.corner.starts_with(&prefix));
    figures.extend(["saturation_low", "saturation_high"].into_iter().zip(margins.map(|f| f.value)));
    figures
}

/// Least phase margin of the buffer's loop at any corner
pub const MIN_PHASE_MARGIN: f64 = 50.0;
