//! Analog memory unit sizing: op-amp, switches, reset clamp, drivers and hold capacitor

use std::f64::consts::PI;
use std::fmt::Write as _;
use std::path::Path;

use super::limits::{judge, print_worst, worst, Bound, Limit};
use super::sizes::{Amu, AmuCorner, AmuPredictions, Capacitor, Device, Prediction, Resistor, Sizes};
use super::{corner_header, device, fingers_for, high_po_ohms, mim_parameters, named, parallel, parallel_r, read_columns, round_um, width_for, Tables, NMOS, PMOS};
use crate::cells::amu as netlist;
use crate::layout::mim;
use crate::spec::{Corner, Spec};
use crate::spice;

/// Logic on regular-threshold devices: lvt gates leak about 1.5 uA each at ff, 125 C
const LOGIC_NMOS: &str = "nfet_01v8";
const LOGIC_PMOS: &str = "pfet_01v8";

// op-amp: lengths, the PMOS bias family's gm/ID, and the tail in units of the bias current
const PAIR_L: f64 = 4.0;
const LOAD_L: f64 = 8.0;
const SECOND_L: f64 = 4.0;
const BIAS_L: f64 = 4.0;
const BIAS_GM_ID: f64 = 14.0;
const TAIL_UNITS: u32 = 8;
const PAIR_FINGER_UM: f64 = 10.0;

/// Threshold mismatch of one device, times the square root of its gate area (V um), from the
/// kit's mismatch parameters
pub const PMOS_AVT: f64 = 10.89e-3;
pub const NMOS_AVT: f64 = 5.46e-3;
/// Channel sigma that the pair and load are sized for, against the allotment's sigma, so that
/// the 3 sigma that 40 samples estimate (up to 1.22 times the true one) stays inside the row
const SIGMA_SHARE: f64 = 0.9;

/// Unity-gain frequency of the op-amp at tt, 27 C: the pair's gm falls by a quarter at 125 C,
/// and the plan asks for 2 MHz at every corner
const GBW_TARGET: f64 = 2.5e6;
/// The second stage's gm/ID: strong enough inversion that its gate stays small
const SECOND_GM_ID: f64 = 16.0;
/// Output pole against the hold loop's unity-gain frequency
const POLE_FACTOR: f64 = 5.5;
/// Nulling zero against the loop's unity-gain frequency
const ZERO_FACTOR: f64 = 3.0;
const RZ_WIDTH_UM: f64 = 0.69;
/// Gate capacitance with overlap against the tables' intrinsic cgg
const OVERLAP_FACTOR: f64 = 1.3;

// switches at the kit's shortest lvt lengths
const SWITCH_NL: f64 = 0.15;
const SWITCH_PL: f64 = 0.35;
const SWITCH_FINGER_UM: f64 = 4.0;
const OUTPUT_GATE_N: f64 = 2.0;
const OUTPUT_GATE_P: f64 = 4.0;
const VREF_SWITCH_W: f64 = 1.0;
const CLAMP_W: f64 = 0.42;
const CLAMP_PW: f64 = 0.84;
/// Most leakage-return units that the sizer tries
const MAX_RETURNS: u32 = 40;
/// One unit of PMOS leakage return: a single finger, so that both of its diffusions are ends
/// whose area and perimeter grow with the width, as in the unit that the leakage run measures
const RETURN_W: f64 = 2.0;
/// Returns and the clamp's PMOS are regular-threshold and the returns longer than the switches,
/// because the hold node swings to 1.4 V for tens of ns at a swap, where an lvt PMOS with its gate
/// on VDDA conducts tens of nA at 125 C
const RETURN_L: f64 = 0.5;
/// The default gmin of 1e-12 S puts as much current across each junction as the real leakage at
/// 125 C, so the leakage runs lower it, and rshunt keeps their operating points converging
const LEAKAGE_OPTIONS: &str = "gmin=1e-15 rshunt=5e13";
/// Widths tried for the inverting-input switch and the bus gate's NMOS (its PMOS is twice as wide)
const INN_SWITCH_WIDTHS: [f64; 7] = [0.84, 1.0, 1.2, 1.4, 2.0, 3.0, 4.0];
const BUS_GATE_WIDTHS: [f64; 12] = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 24.0];
/// Design review R6: the inverting-input switch at fs, -55 C, 1.6 V
pub const INN_SWITCH_MAX_OHMS: f64 = 10e3;
/// Share of a limit that a chosen switch may use
const SWITCH_SHARE: f64 = 0.8;

// logic: (W, L) of NMOS and PMOS in ordinary gates, in the switch drivers and in the delay chain
const LOGIC: ((f64, f64), (f64, f64)) = ((0.42, 0.15), (0.84, 0.15));
const DRIVE: ((f64, f64), (f64, f64)) = ((1.0, 0.15), (2.0, 0.15));
/// The delay chains take ordinary gates, because the slice's wiring is their load: two
/// inverters of 0.42/1 um gave 21 ns at ss_cold_lv, over the longest delay that the ramp buffer
/// allows, and three of them held both feedback gates open for up to 41 ns at a swap
const CHAIN: ((f64, f64), (f64, f64)) = LOGIC;
const DELAY_STAGES: [u32; 6] = [2, 4, 6, 8, 10, 12];
/// Wiring on each net of the drivers in the drawn slice. The extracted slice carries 41 to 87 fF
/// on these nets, 55 fF on the delay chain's, against a few fF of gates; without it a chain of
/// six inverters of 0.42/1 um gave 2.2 ns on the schematic and 30 ns on the extracted slice
const WIRE_LOAD: f64 = 55e-15;
/// Inverters, an odd number, between a feedback gate and its late complement
const LATE_STAGES: u32 = 3;
/// Channel-to-channel skew of the sequencer's phase pins that the STA check allows
pub const SKEW_LIMIT: f64 = 1e-9;
const DELAY_MARGIN: f64 = 0.5e-9;
/// Longest bottom path, from PH_TRACK to the VREF switch's gate, with the slice's wiring
const BOTTOM_PATH_BOUND: f64 = 5e-9;
/// Longest bottom-to-top delay: the top switch's kick on the bus must leave four of the ramp
/// buffer's 15 ns time constants before the next count's sample, 78.125 ns after this one
pub const MAX_BOTTOM_TO_TOP: f64 = 78.125e-9 - 4.0 * 15e-9;
/// The chain runs drive one bus gate and an estimate of the wiring, so a chain is chosen with this much over the need
const CHAIN_MARGIN: f64 = 1.3;
/// Delay mismatch of the bottom switch's path, as a share of its delay, for one sigma: two gates
/// of minimum NMOS (21.8 mV sigma of threshold against about 1.3 V of overdrive at the fast corner)
const PATH_MISMATCH: f64 = 0.03;

/// Least time that neither capacitor is in feedback at a swap, between the gates' midpoints; the
/// switches conduct beyond those, so the gap at their thresholds is shorter
pub const MIN_SWAP_GAP: f64 = 1e-9;
/// Minimum phase margin of the hold loop, from the plan
pub const MIN_PHASE_MARGIN: f64 = 60.0;
pub const MIN_GAIN_DB: f64 = 80.0;
pub const MIN_GBW: f64 = 2e6;
/// Output range of the switch and droop runs: the bottom of the span to the top of the
/// low-capacitance ramp
pub const OUTPUT_RANGE: (f64, f64) = (0.35, 1.25);
/// Droop is judged over this hold
pub const HOLD_TIME: f64 = 100e-6;

/// A switch or logic device: no small-signal prediction
fn switch(name: &str, model: &str, nodes: [&str; 4], w_um: f64, l_um: f64) -> Device {
    let fingers = (w_um / SWITCH_FINGER_UM).ceil().max(1.0) as u32;
    switch_in(name, model, nodes, w_um, l_um, fingers)
}

/// A switch of two fingers whose drain, the inner diffusion, is on the hold node. That diffusion
/// has no outer edge, and at ff, 125 C it leaks a twentieth of a single finger's drain.
fn hold_switch(name: &str, model: &str, nodes: [&str; 4], w_um: f64, l_um: f64) -> Device {
    switch_in(name, model, nodes, w_um, l_um, 2)
}

fn switch_in(name: &str, model: &str, nodes: [&str; 4], w_um: f64, l_um: f64, fingers: u32) -> Device {
    Device::switch(name, netlist::CELL, model, nodes, round_um(w_um), l_um, fingers, "a switch or logic device")
}

type Size = ((f64, f64), (f64, f64));

/// CMOS gates drawn from single devices
struct Logic {
    devices: Vec<Device>,
}

impl Logic {
    fn inverter(&mut self, name: &str, input: &str, output: &str, size: Size) {
        let ((wn, ln), (wp, lp)) = size;
        self.devices.push(switch(&format!("M{name}N"), LOGIC_NMOS, [output, input, "VSS", "VSS"], wn, ln));
        self.devices.push(switch(&format!("M{name}P"), LOGIC_PMOS, [output, input, "VDDA", "VDDA"], wp, lp));
    }

    fn nand(&mut self, name: &str, a: &str, b: &str, output: &str) {
        let ((wn, ln), (wp, lp)) = LOGIC;
        let middle = format!("{}_x", name.to_lowercase());
        self.devices.push(switch(&format!("M{name}NA"), LOGIC_NMOS, [output, a, &middle, "VSS"], 2.0 * wn, ln));
        self.devices.push(switch(&format!("M{name}NB"), LOGIC_NMOS, [&middle, b, "VSS", "VSS"], 2.0 * wn, ln));
        self.devices.push(switch(&format!("M{name}PA"), LOGIC_PMOS, [output, a, "VDDA", "VDDA"], wp, lp));
        self.devices.push(switch(&format!("M{name}PB"), LOGIC_PMOS, [output, b, "VDDA", "VDDA"], wp, lp));
    }

    fn nor(&mut self, name: &str, a: &str, b: &str, output: &str) {
        let ((wn, ln), (wp, lp)) = LOGIC;
        let middle = format!("{}_x", name.to_lowercase());
        self.devices.push(switch(&format!("M{name}NA"), LOGIC_NMOS, [output, a, "VSS", "VSS"], wn, ln));
        self.devices.push(switch(&format!("M{name}NB"), LOGIC_NMOS, [output, b, "VSS", "VSS"], wn, ln));
        self.devices.push(switch(&format!("M{name}PA"), LOGIC_PMOS, [&middle, a, "VDDA", "VDDA"], 2.0 * wp, lp));
        self.devices.push(switch(&format!("M{name}PB"), LOGIC_PMOS, [output, b, &middle, "VDDA"], 2.0 * wp, lp));
    }
}

/// Switch widths that the corner runs choose
#[derive(Clone, Debug, PartialEq)]
pub struct SwitchSizes {
    pub bus_n: f64,
    pub inn: f64,
    /// Units of PMOS leakage return on the inverting input
    pub returns: u32,
    pub delay_stages: u32,
}

/// Drivers and switches of the AMU around its op-amp
fn switches_and_drivers(sizes: &SwitchSizes) -> Vec<Device> {
    let mut logic = Logic { devices: Vec::new() };
    logic.inverter("HOLDN", "PH_HOLD_A", "hold_n", LOGIC);
    logic.inverter("CLAMPN", "PH_CLAMP", "clamp_n", LOGIC);
    logic.inverter("CLAMP", "clamp_n", "clamp", LOGIC);
    for (x, y, select) in [("a", "b", "hold_n"), ("b", "a", "PH_HOLD_A")] {
        let up = x.to_uppercase();
        // break-before-make: feedback closes once the other side's late copy has fallen
        logic.nor(&format!("F{up}"), select, &format!("late_{y}"), &format!("set_{x}"));
        logic.inverter(&format!("F{up}1"), &format!("set_{x}"), &format!("fb_{x}_n"), DRIVE);
        logic.inverter(&format!("F{up}2"), &format!("fb_{x}_n"), &format!("fb_{x}"), DRIVE);
        // late copy of the feedback gate, three stages on, so that the other side's
        // switches close a few nanoseconds after these have opened
        let mut previous = format!("fb_{x}");
        for stage in 1..=LATE_STAGES {
            let next = if stage == LATE_STAGES { format!("late_{x}_n") } else { format!("late_{x}{stage}") };
            logic.inverter(&format!("L{up}{stage}"), &previous, &next, CHAIN);
            previous = next;
        }
        logic.inverter(&format!("L{up}0"), &format!("late_{x}_n"), &format!("late_{x}"), LOGIC);
        // output gate: closes after the inverting-input switch, so that the top plate's step onto
        // OUT is shared with the op-amp's input and never drives the bottom plate below VSS;
        // opens with it
        logic.nand(&format!("G{up}"), &format!("fb_{x}"), &format!("late_{x}"), &format!("out_{x}_n"));
        logic.inverter(&format!("G{up}1"), &format!("out_{x}_n"), &format!("out_{x}"), DRIVE);
        // tracking only once this side has left feedback
        logic.nand(&format!("T{up}"), &format!("PH_TRACK_{up}"), &format!("late_{x}_n"), &format!("bot_{x}_n"));
        logic.inverter(&format!("B{up}"), &format!("bot_{x}_n"), &format!("bot_{x}"), DRIVE);
        // top switch: closes with the bottom one, opens a chain's delay after it
        let mut previous = format!("bot_{x}");
        for stage in 1..=sizes.delay_stages {
            let next = format!("delay_{x}{stage}");
            logic.inverter(&format!("D{up}{stage}"), &previous, &next, CHAIN);
            previous = next;
        }
        logic.nor(&format!("P{up}"), &format!("bot_{x}"), &previous, &format!("top_{x}_n"));
        logic.inverter(&format!("P{up}1"), &format!("top_{x}_n"), &format!("top_{x}"), DRIVE);
    }

    let mut devices = logic.devices;
    for x in ["a", "b"] {
        let up = x.to_uppercase();
        let (top, bottom) = (format!("C{up}_TOP"), format!("C{up}_BOT"));
        devices.extend([
            switch(&format!("MBUS{up}N"), NMOS, [&top, &format!("top_{x}"), "BUS", "VSS"], sizes.bus_n, SWITCH_NL),
            switch(&format!("MBUS{up}P"), PMOS, [&top, &format!("top_{x}_n"), "BUS", "VDDA"], 2.0 * sizes.bus_n, SWITCH_PL),
            hold_switch(&format!("MREF{up}"), NMOS, [&bottom, &format!("bot_{x}"), "VREF", "VSS"], VREF_SWITCH_W, SWITCH_NL),
            hold_switch(&format!("MINN{up}"), NMOS, [netlist::HOLD_NODE, &format!("fb_{x}"), &bottom, "VSS"], sizes.inn, SWITCH_NL),
            switch(&format!("MOUT{up}N"), NMOS, [&top, &format!("out_{x}"), "OUT", "VSS"], OUTPUT_GATE_N, SWITCH_NL),
            switch(&format!("MOUT{up}P"), PMOS, [&top, &format!("out_{x}_n"), "OUT", "VDDA"], OUTPUT_GATE_P, SWITCH_PL),
        ]);
    }
    // reset clamp as a T of transmission gates, which pass a drifted output at either rail; the
    // inner gate sees only the offset across it while the clamp is open
    devices.extend([
        switch("MCLAMP1N", NMOS, ["OUT", "clamp", "clamp_mid", "VSS"], CLAMP_W, SWITCH_NL),
        switch("MCLAMP1P", LOGIC_PMOS, ["OUT", "clamp_n", "clamp_mid", "VDDA"], CLAMP_PW, SWITCH_PL),
        hold_switch("MCLAMP2N", NMOS, [netlist::HOLD_NODE, "clamp", "clamp_mid", "VSS"], 2.0 * CLAMP_W, SWITCH_NL),
        hold_switch("MCLAMP2P", LOGIC_PMOS, [netlist::HOLD_NODE, "clamp_n", "clamp_mid", "VDDA"], CLAMP_PW, SWITCH_PL),
        switch("MCLAMP3", NMOS, ["clamp_mid", "clamp_n", "VREF", "VSS"], CLAMP_W, SWITCH_NL),
    ]);
    for unit in 1..=sizes.returns {
        devices.push(switch(&format!("MRETI{unit}"), LOGIC_PMOS, [netlist::HOLD_NODE, "VDDA", "VREF", "VDDA"], RETURN_W, RETURN_L));
    }
    devices
}

/// The op-amp sized from the tables at tt, 27 C
#[derive(Clone, Debug)]
pub struct OpAmp {
    pub devices: Vec<Device>,
    pub miller: Capacitor,
    pub rz: Resistor,
    pub pair_area: f64,
    pub load_area: f64,
    pub input_cap: f64,
    pub second_gate_cap: f64,
    pub beta: f64,
}

/// Sigma of one channel's offset from the pair and the load, and the pair's share of its variance
pub fn offset_sigma(pair_area: f64, load_area: f64, ratio: f64) -> (f64, f64) {
    let pair = 2.0 * PMOS_AVT.powi(2) / pair_area;
    let load = 2.0 * (NMOS_AVT * ratio).powi(2) / load_area;
    ((pair + load).sqrt(), pair / (pair + load))
}

/// Pair and load gate areas (um2 per device) that give `sigma` at least total area, for a load
/// whose gm/ID is `ratio` times the pair's
pub fn mismatch_areas(sigma: f64, ratio: f64) -> (f64, f64) {
    let pair = 2.0 * PMOS_AVT * (PMOS_AVT + NMOS_AVT * ratio) / sigma.powi(2);
    (pair, pair * NMOS_AVT * ratio / PMOS_AVT)
}

/// Size the op-amp for the offset allotment, the unity-gain frequency and the phase margin
pub fn opamp(tables: &mut Tables, spec: &Spec, vdda: f64, hold_cap: f64) -> Result<OpAmp, String> {
    let cell = netlist::OPAMP_CELL;
    let vref = spec.vref;
    let sigma = SIGMA_SHARE * spec.pair_offset / (3.0 * 2f64.sqrt());
    let unit = spec.ibias;
    let side = TAIL_UNITS as f64 * unit / 2.0;

    // PMOS bias family: one unit of the bias current at the design gm/ID
    let (unit_w, bias_point) = width_for(tables, PMOS, BIAS_L, 0.3, BIAS_GM_ID, unit)?;
    let unit_w = round_um(unit_w.max(0.42));
    let bias_vsg = tables.diode(PMOS, BIAS_L, unit / (unit_w * 1e-6))?.vgs;

    // pair and load areas from the offset allotment, with the load's gm/ID read at its own size
    let mut ratio = 1.0;
    let (mut pair_area, mut load_area) = mismatch_areas(sigma, ratio);
    let (mut pair_point, mut load_point) = (bias_point.clone(), bias_point.clone());
    for _ in 0..4 {
        let pair_w = pair_area / PAIR_L;
        let load_w = load_area / LOAD_L;
        load_point = tables.diode(NMOS, LOAD_L, side / (load_w * 1e-6))?;
        let source = vref + tables.at_density(PMOS, PAIR_L, 0.6, side / (pair_w * 1e-6))?.vgs;
        pair_point = tables.at_density(PMOS, PAIR_L, (source - load_point.vgs).clamp(0.05, 1.2), side / (pair_w * 1e-6))?;
        ratio = load_point.gm_id / pair_point.gm_id;
        (pair_area, load_area) = mismatch_areas(sigma, ratio);
    }
    let pair_fingers = (2.0 * (pair_area / PAIR_L / PAIR_FINGER_UM / 2.0).ceil()) as u32;
    let pair_w = round_um(pair_area / PAIR_L / pair_fingers as f64) * pair_fingers as f64;
    let load_fingers = fingers_for(load_area / LOAD_L);
    let load_w = round_um(load_area / LOAD_L / load_fingers as f64) * load_fingers as f64;
    let source_node = vref + pair_point.vgs;
    let mirror_node = load_point.vgs;
    let gm1 = pair_point.gm_id * side;

    // Miller capacitor for the unity-gain frequency, in four MIM units
    let miller_target = gm1 / (2.0 * PI * GBW_TARGET);
    let miller_side = mim::square_side_for(miller_target / 4.0);
    let miller = Capacitor {
        name: "CCA".into(),
        cell: cell.into(),
        top: "cz".into(),
        bottom: "OUT".into(),
        units: 4,
        unit_w_um: miller_side as f64 / 1000.0,
        unit_l_um: miller_side as f64 / 1000.0,
        farads: 4.0 * mim::unit_capacitance(miller_side, miller_side),
    };
    let gbw = gm1 / (2.0 * PI * miller.farads);

    // feedback factor of the hold loop, with the pair's gate and overlap on the inverting input
    let input_cap = OVERLAP_FACTOR * pair_point.cgg_density * pair_w * 1e-6;
    let beta = hold_cap / (hold_cap + input_cap);
    let load = spec.load + hold_cap * input_cap / (hold_cap + input_cap);

    // second stage for the output pole; its gate sits above the load's, and the first stage's
    // gain turns the difference into well under a millivolt of offset, the same in every channel
    let gm2_target = POLE_FACTOR * 2.0 * PI * beta * gbw * load;
    let second_units = ((gm2_target / SECOND_GM_ID) / unit).ceil() as u32;
    let second_current = second_units as f64 * unit;
    let (second_w, second) = width_for(tables, NMOS, SECOND_L, vref, SECOND_GM_ID, second_current)?;
    let second_fingers = fingers_for(second_w);
    let second_w = round_um(second_w / second_fingers as f64) * second_fingers as f64;

    // nulling resistor: the RHP zero moved to a left-half zero past the loop's crossover
    let gm2 = second.gm_id * second_current;
    let first_node = second.vgs;
    let rz_target = 1.0 / gm2 + 1.0 / (2.0 * PI * ZERO_FACTOR * beta * gbw * miller.farads);
    let rz_l = round_um(((rz_target - 345.8312 / (RZ_WIDTH_UM - 0.001 + 0.1558)) * (RZ_WIDTH_UM - 0.001) / 325.0 - 0.247).max(1.0));
    let rz = Resistor {
        name: "RZA".into(),
        cell: cell.into(),
        model: "res_high_po".into(),
        a: "first".into(),
        b: "cz".into(),
        body: "VSS".into(),
        w_um: RZ_WIDTH_UM,
        l_um: rz_l,
        ohms: high_po_ohms(RZ_WIDTH_UM, rz_l),
    };

    let unit_fingers = fingers_for(unit_w);
    let bias = |units: u32| (unit_w * units as f64, unit_fingers * units);
    let (tail_w, tail_fingers) = bias(TAIL_UNITS);
    let (out_w, out_fingers) = bias(second_units);
    let mid = (OUTPUT_RANGE.0 + OUTPUT_RANGE.1) / 2.0;
    let devices = vec![
        device(tables, "MA8", cell, PMOS, ["BIAS", "BIAS", "VDDA", "VDDA"], unit_w, BIAS_L, unit_fingers, unit, bias_vsg)?,
        device(tables, "MA5", cell, PMOS, ["tail", "BIAS", "VDDA", "VDDA"], tail_w, BIAS_L, tail_fingers, 2.0 * side, vdda - source_node)?,
        device(tables, "MA1", cell, PMOS, ["mirror", "INN", "tail", "tail"], pair_w, PAIR_L, pair_fingers, side, source_node - mirror_node)?,
        device(tables, "MA2", cell, PMOS, ["first", "INP", "tail", "tail"], pair_w, PAIR_L, pair_fingers, side, source_node - first_node)?,
        device(tables, "MA3", cell, NMOS, ["mirror", "mirror", "VSS", "VSS"], load_w, LOAD_L, load_fingers, side, mirror_node)?,
        device(tables, "MA4", cell, NMOS, ["first", "mirror", "VSS", "VSS"], load_w, LOAD_L, load_fingers, side, first_node)?,
        device(tables, "MA6", cell, NMOS, ["OUT", "first", "VSS", "VSS"], second_w, SECOND_L, second_fingers, second_current, mid)?,
        device(tables, "MA7", cell, PMOS, ["OUT", "BIAS", "VDDA", "VDDA"], out_w, BIAS_L, out_fingers, second_current, vdda - mid)?,
    ];
    let second_gate_cap = OVERLAP_FACTOR * named(&devices, "MA6").cgg;
    Ok(OpAmp { devices, miller, rz, pair_area: pair_w * PAIR_L, load_area: load_w * LOAD_L, input_cap, second_gate_cap, beta })
}

/// Hand figures of the AMU from the op-amp's table points
pub fn predictions(op: &OpAmp, spec: &Spec, hold_cap: f64, droop: f64, droop_from: &str) -> AmuPredictions {
    let d = |name: &str| named(&op.devices, name);
    let gain = d("MA2").gm * parallel_r(d("MA2").ro, d("MA4").ro) * d("MA6").gm * parallel_r(d("MA6").ro, d("MA7").ro);
    let gbw = d("MA1").gm / (2.0 * PI * op.miller.farads);
    let load = spec.load + hold_cap * op.input_cap / (hold_cap + op.input_cap);
    let crossover = op.beta * gbw;
    let p2 = d("MA6").gm * op.miller.farads / (op.second_gate_cap * load + op.miller.farads * (op.second_gate_cap + load)) / (2.0 * PI);
    let zero = 1.0 / (2.0 * PI * op.miller.farads * (op.rz.ohms - 1.0 / d("MA6").gm));
    let p3 = 1.0 / (2.0 * PI * op.rz.ohms * op.second_gate_cap);
    let phase = 90.0 - (crossover / p2).atan().to_degrees() + (crossover / zero).atan().to_degrees() - (crossover / p3).atan().to_degrees();
    let ratio = d("MA3").gm_id / d("MA1").gm_id;
    let (sigma, share) = offset_sigma(op.pair_area, op.load_area, ratio);
    let slew = (d("MA5").id / op.miller.farads).min(d("MA7").id / spec.load);
    let span = spec.full_scale - spec.code0;
    let tau = 1.0 / (2.0 * PI * crossover);
    let settling = span / slew + tau * (span / (spec.lsb() / 2.0)).ln();
    let supply = d("MA8").id + d("MA5").id + d("MA7").id;
    AmuPredictions {
        opamp_gain: Prediction { value: gain, unit: "V/V".into(), from: "gm2 (ro2 || ro4) gm6 (ro6 || ro7)".into() },
        opamp_gbw: Prediction { value: gbw, unit: "Hz".into(), from: "gm1 / (2 pi Cc)".into() },
        loop_phase_margin: Prediction {
            value: phase,
            unit: "degree".into(),
            from: format!(
                "90 - atan(fc/p2) + atan(fc/z) - atan(fc/p3) at fc = beta GBW, beta = {:.2}, p2 = gm6 Cc / (C1 CL + Cc (C1 + CL)), z = 1/(Cc (Rz - 1/gm6)), p3 = 1/(Rz C1)",
                op.beta
            ),
        },
        offset_sigma: Prediction {
            value: sigma,
            unit: "V".into(),
            from: format!(
                "one channel, sqrt(2 Ap^2/(W L)pair + 2 (An gm3/gm1)^2/(W L)load), Ap = {} mV um, An = {} mV um; 3 sigma of two channels is {:.2} mV",
                PMOS_AVT * 1e3,
                NMOS_AVT * 1e3,
                3.0 * 2f64.sqrt() * sigma * 1e3
            ),
        },
        pair_share: Prediction { value: share, unit: "1".into(), from: "the pair's term of the offset variance over the whole".into() },
        slew: Prediction { value: slew, unit: "V/s".into(), from: "min(I_tail / Cc, I_7 / C_L)".into() },
        settling_time: Prediction {
            value: settling,
            unit: "s".into(),
            from: format!("full-scale slew, then ln(span / half an LSB) closed-loop time constants of {:.0} ns", tau * 1e9),
        },
        supply_current: Prediction { value: supply, unit: "A".into(), from: "bias diode, tail and second stage; the drivers draw none at rest".into() },
        droop: Prediction { value: droop, unit: "LSB".into(), from: droop_from.to_string() },
    }
}

/// Return units, up to `most`, whose worst net current over the corners is least, from each
/// corner's leakage out of the hold node and current of one unit; the fewest where several tie
pub fn return_units(corners: &[(f64, f64)], most: u32) -> u32 {
    let worst = |n: u32| corners.iter().map(|(out, unit)| (out - n as f64 * unit).abs()).fold(0.0, f64::max);
    (0..=most).fold(0, |best, n| if worst(n) < worst(best) { n } else { best })
}

/// Hold capacitor units as the array draws them
pub fn hold_capacitor(spec: &Spec) -> (u32, f64, f64) {
    let units = crate::cells::holdcaps::UNITS_PER_CAPACITOR as u32;
    let side = mim::square_side_for(spec.hold_cap / units as f64);
    (units, side as f64 / 1000.0, units as f64 * mim::unit_capacitance(side, side))
}

/// Hold capacitance at a corner's MIM setting
fn hold_at(spec: &Spec, corner: &Corner) -> f64 {
    let (units, side, _) = hold_capacitor(spec);
    let (per_area, growth) = mim_parameters(corner);
    units as f64 * per_area * (side + growth).powi(2)
}

fn corner(spec: &Spec, name: &str) -> Result<Corner, String> {
    spec.corners.iter().find(|c| c.name == name).cloned().ok_or_else(|| format!("the locked limits have no corner {name}"))
}

fn card(device: &Device, suffix: &str, rename: &dyn Fn(&str) -> String) -> String {
    let mut card = crate::cells::devices::device_card(device);
    card.name = format!("{}{suffix}", card.name);
    card.nodes = card.nodes.iter().map(|n| rename(n)).collect();
    let params: Vec<String> = card.params.iter().map(|(a, b)| format!("{a}={b}")).collect();
    format!("{} {} {} {}\n", card.name, card.nodes.join(" "), card.model, params.join(" "))
}

/// Tracking lag spread of every bus-gate width, and the resistance of every inverting-input
/// switch width at VREF, at one corner. Each gate sits between a swept node and a copy of it
/// 1 mV lower, so the current through the copy's source is 1 mV over the gate's resistance.
pub fn switch_deck(corner: &Corner, library: &Path, vref: f64, window: (f64, f64)) -> String {
    let mut deck = format!("AMU switches at {}\n{}", corner.name, corner_header(corner, library));
    writeln!(deck, "vdda vdda 0 {}\nvsweep a 0 {vref}", corner.vdd).unwrap();
    let keep = |n: &str| if n == "VDDA" { "vdda".to_string() } else { n.to_lowercase() };
    let mut lines = Vec::new();
    for (k, &w) in BUS_GATE_WIDTHS.iter().enumerate() {
        let n = switch("MBN", NMOS, ["a", "VDDA", "c", "VSS"], w, SWITCH_NL);
        let p = switch("MBP", PMOS, ["a", "VSS", "c", "VDDA"], 2.0 * w, SWITCH_PL);
        let rename = |node: &str| if node == "c" { format!("bus{k}") } else if node == "VSS" { "0".into() } else { keep(node) };
        deck.push_str(&card(&n, &format!("_{k}"), &rename));
        deck.push_str(&card(&p, &format!("_{k}"), &rename));
        writeln!(deck, "vbus{k} bus{k} a dc -0.001").unwrap();
        lines.push(format!("i(vbus{k})"));
    }
    for (k, &w) in INN_SWITCH_WIDTHS.iter().enumerate() {
        let n = switch("MIN", NMOS, ["a", "VDDA", "c", "VSS"], w, SWITCH_NL);
        let rename = |node: &str| if node == "c" { format!("inn{k}") } else if node == "VSS" { "0".into() } else { keep(node) };
        deck.push_str(&card(&n, &format!("_{k}"), &rename));
        writeln!(deck, "vinn{k} inn{k} a dc -0.001").unwrap();
    }
    let inn: Vec<String> = (0..INN_SWITCH_WIDTHS.len()).map(|k| format!("i(vinn{k})")).collect();
    writeln!(
        deck,
        ".control\nset wr_singlescale\nop\nprint {}\ndc vsweep {:.3} {:.3} 0.01\nwrdata bus_gates.txt {}\n.endc\n.end",
        inn.join(" "),
        window.0,
        window.1,
        lines.join(" ")
    )
    .unwrap();
    deck
}

/// Lag spread in LSB of each bus-gate width over the window, from the 1 mV currents
pub fn lag_spreads(rows: &[Vec<f64>], track_current: f64, lsb: f64) -> Vec<f64> {
    let columns = rows[0].len() - 1;
    (0..columns)
        .map(|k| {
            let resistances: Vec<f64> = rows.iter().map(|r| 1e-3 / r[k + 1].abs()).collect();
            let high = resistances.iter().cloned().fold(0.0, f64::max);
            let low = resistances.iter().cloned().fold(f64::MAX, f64::min);
            track_current * (high - low) / lsb
        })
        .collect()
}

/// Leakage of every NMOS diffusion on the hold node against that of one PMOS return unit, at one
/// corner, from the junction currents at the operating point
pub fn leakage_deck(corner: &Corner, library: &Path, vref: f64, inn_w: f64) -> String {
    let mut deck = format!("AMU hold-node leakage at {}\n{}", corner.name, corner_header(corner, library));
    writeln!(deck, "vdda vdda 0 {}\nvref hold 0 {vref}", corner.vdd).unwrap();
    let rename = |n: &str| match n {
        "VDDA" => "vdda".to_string(),
        "VSS" => "0".to_string(),
        _ => "hold".to_string(),
    };
    let probes = [
        hold_switch("MINN", NMOS, ["h", "VSS", "h", "VSS"], inn_w, SWITCH_NL),
        hold_switch("MREF", NMOS, ["h", "VSS", "h", "VSS"], VREF_SWITCH_W, SWITCH_NL),
        hold_switch("MCLAMP", NMOS, ["h", "VSS", "h", "VSS"], 2.0 * CLAMP_W, SWITCH_NL),
        hold_switch("MCLAMPP", LOGIC_PMOS, ["h", "VDDA", "h", "VDDA"], CLAMP_PW, SWITCH_PL),
        switch("MRET", LOGIC_PMOS, ["h", "VDDA", "h", "VDDA"], RETURN_W, RETURN_L),
    ];
    for probe in &probes {
        deck.push_str(&card(probe, "", &rename));
    }
    writeln!(deck, ".options {LEAKAGE_OPTIONS}").unwrap();
    deck.push_str(".control\nop\n");
    for probe in &probes {
        for junction in ["ibd", "ibs"] {
            writeln!(deck, "print @m.x{}.msky130_fd_pr__{}[{junction}]", probe.name.to_lowercase(), probe.model).unwrap();
        }
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Junction leakage at one corner, each a magnitude: out of the hold node through its NMOS
/// diffusions with capacitor A in feedback, into it through the clamp's PMOS, and into it through
/// one return unit
fn leakages(corner: &Corner, library: &Path, vref: f64, inn_w: f64, runs: &Path) -> Result<[f64; 3], String> {
    let deck = leakage_deck(corner, library, vref, inn_w);
    let values = spice::printed_values(&spice::run(&runs.join("leakage").join(&corner.name), "leakage", &deck)?);
    let get = |name: &str, model: &str, junction: &str| {
        let key = format!("@m.x{name}.msky130_fd_pr__{model}[{junction}]");
        values.get(&key).map(|v| v.abs()).ok_or_else(|| format!("the leakage run at {} printed no {key}", corner.name))
    };
    // both diffusions of A's inverting-input switch, the inner one of B's, and the inner ones of
    // A's VREF switch and of the clamp
    let out = get("minn", NMOS, "ibd")? * 2.0 + get("minn", NMOS, "ibs")? + get("mref", NMOS, "ibd")? + get("mclamp", NMOS, "ibd")?;
    Ok([out, get("mclampp", LOGIC_PMOS, "ibd")?, get("mret", LOGIC_PMOS, "ibd")?])
}

/// Hold-capacitor cards of one AMU's two capacitors, as the array's units
fn hold_cards(spec: &Spec, prefix: &str) -> String {
    let (units, side, _) = hold_capacitor(spec);
    let mut text = String::new();
    for x in ["a", "b"] {
        for unit in 0..units {
            writeln!(text, "x{prefix}c{x}{unit} {prefix}c{x}_top {prefix}c{x}_bot sky130_fd_pr__cap_mim_m3_1 W={side} L={side}").unwrap();
        }
    }
    text
}

/// The AMU in hold on capacitor A, with capacitor B tracking a DC bus, its output forced to
/// `out` through a DC-only path so that the hold node has an operating point. Lines of the
/// bench's own follow.
fn hold_bench(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path, title: &str) -> String {
    let mut deck = format!("AMU {title} at {}\n{}", corner.name, corner_header(corner, library));
    deck.push_str(&netlist::to_spice(sizes));
    deck.push_str(&hold_cards(spec, ""));
    let vdd = corner.vdd;
    writeln!(
        deck,
        "vdda vdda 0 {vdd}\nvref vref 0 {}\nvbus bus 0 {}\nibias bias 0 {}\nvtrack_a track_a 0 0\nvtrack_b track_b 0 {vdd}\nvhold hold_a 0 {vdd}\nvclamp clamp 0 0\n\
         xdut vdda 0 vref bus bias track_a track_b hold_a clamp ca_top ca_plate cb_top cb_bot out amu\ncload out 0 {}",
        spec.vref,
        spec.vref,
        sizes.amu.as_ref().map(|a| a.bias_current).unwrap_or(spec.ibias),
        spec.load
    )
    .unwrap();
    deck
}

/// Double injection (voltage, then current) at junction j between capacitor A's bottom plate
/// (the return side) and the AMU's CA_BOT pin (the forward side): T = (Tv Ti - 1) / (Tv + Ti + 2),
/// with Tv = -v(return) / v(forward) and Ti = i(return) / i(forward), both currents leaving j.
/// The output sits at each level of `outputs` through an inductor that opens above a few hertz,
/// and the supply current is read at the first level.
pub fn loop_deck(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path, outputs: &[f64]) -> String {
    let mut deck = hold_bench(sizes, spec, corner, library, "hold loop");
    writeln!(
        deck,
        "vreturn ca_bot j dc 0\nvprobe ca_plate j dc 0 ac 0\niprobe 0 j dc 0 ac 0\nlshift out shift 1e12\nvshift shift ca_bot dc 0"
    )
    .unwrap();
    deck.push_str(".control\n");
    let mut plot = 0;
    for (k, out) in outputs.iter().enumerate() {
        writeln!(deck, "alter vshift dc = {}", out - spec.vref).unwrap();
        if k == 0 {
            deck.push_str("op\nlet supply = -i(vdda)\nprint supply\n");
        }
        writeln!(
            deck,
            "alter vprobe acmag = 1\nalter iprobe acmag = 0\nac dec 40 10 1e9\nlet tv = -v(ca_bot) / v(ca_plate)\n\
             alter vprobe acmag = 0\nalter iprobe acmag = 1\nac dec 40 10 1e9\nlet ti = -i(vreturn) / (1 + i(vreturn))\n\
             let t = (ac{}.tv * ti - 1) / (ac{}.tv + ti + 2)\nlet t_db = db(t)\nlet t_phase = 180 / pi * cph(t)\n\
             meas ac loop_ugf_{k} when t_db = 0 fall = 1 from = 1e3\nmeas ac loop_phase_{k} find t_phase at = loop_ugf_{k}\nlet loop_pm_{k} = 180 + loop_phase_{k}\nprint loop_ugf_{k} loop_pm_{k}",
            plot + 1,
            plot + 1
        )
        .unwrap();
        plot += 2;
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// The op-amp alone, its output tied to the inverting input through an inductor, with an AC
/// source on the non-inverting input and 10 pF of load. The crossing is searched from 1 kHz up,
/// because below a few hertz the inductor still closes part of the loop and the gain can dip
/// through 0 dB.
pub fn opamp_deck(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path, outputs: &[f64]) -> String {
    let mut deck = format!("AMU op-amp at {}\n{}", corner.name, corner_header(corner, library));
    deck.push_str(&netlist::to_spice(sizes));
    writeln!(
        deck,
        "vdda vdda 0 {}\nvinp inp 0 {} ac 1\nibias bias 0 {}\nxop vdda 0 inp inn out bias {}\nlshift out shift 1e12\nvshift shift inn dc 0\ncload out 0 {}",
        corner.vdd,
        spec.vref,
        spec.ibias,
        netlist::OPAMP_CELL,
        spec.load
    )
    .unwrap();
    deck.push_str(".control\n");
    for (k, out) in outputs.iter().enumerate() {
        writeln!(
            deck,
            "alter vshift dc = {}\nac dec 40 1 1e9\nlet gain = db(v(out) / (v(inp) - v(inn)))\nmeas ac gain_{k} find gain at = 10\nmeas ac gbw_{k} when gain = 0 fall = 1 from = 1e3\nprint gain_{k} gbw_{k}",
            out - spec.vref
        )
        .unwrap();
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// The AMU through one sample and swap from a defined start: the clamp holds the output at VREF
/// with capacitor B in feedback and A tracking a bus at `level`, the clamp opens at 1 us, A samples
/// at 2 us and goes into feedback at 3 us
fn sample_bench(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path, title: &str, level: f64) -> String {
    let mut deck = format!("AMU {title} at {}\n{}", corner.name, corner_header(corner, library));
    let stages = sizes.amu.as_ref().map_or(0, |a| a.delay_stages);
    deck.push_str(&with_wiring(&netlist::to_spice(sizes), &driver_nets(stages)));
    deck.push_str(&hold_cards(spec, ""));
    let vdd = corner.vdd;
    let edge = |at: f64, from: f64, to: f64| format!("pwl(0 {from} {at:e} {from} {:e} {to})", at + 50e-12);
    writeln!(
        deck,
        "vdda vdda 0 {vdd}\nvref vref 0 {}\nvbus bus 0 {level}\nibias bias 0 {}\nvclamp clamp 0 {}\nvtrack_a track_a 0 {}\nvtrack_b track_b 0 0\nvhold hold_a 0 {}\n\
         xdut vdda 0 vref bus bias track_a track_b hold_a clamp ca_top ca_bot cb_top cb_bot out amu\ncload out 0 {}",
        spec.vref,
        spec.ibias,
        edge(SAMPLE_AT - 1e-6, vdd, 0.0),
        edge(SAMPLE_AT, vdd, 0.0),
        edge(SWAP_AT, 0.0, vdd),
        spec.load
    )
    .unwrap();
    deck
}

/// The drivers' nets, which carry the drawn slice's wiring
pub fn driver_nets(delay_stages: u32) -> Vec<String> {
    let mut nets: Vec<String> = ["hold_n", "clamp_n", "clamp"].iter().map(|n| n.to_string()).collect();
    for x in ["a", "b"] {
        for name in ["set", "fb", "late", "out", "bot", "top"] {
            nets.push(format!("{name}_{x}"));
        }
        for name in ["fb", "late", "out", "bot", "top"] {
            nets.push(format!("{name}_{x}_n"));
        }
        for stage in 1..LATE_STAGES {
            nets.push(format!("late_{x}{stage}"));
        }
        for stage in 1..=delay_stages {
            nets.push(format!("delay_{x}{stage}"));
        }
    }
    nets
}

/// The AMU's netlist with a wiring capacitor from each of `nets` to VSS inside the AMU
pub fn with_wiring(netlist: &str, nets: &[String]) -> String {
    let end = format!("\n.ends {}\n", netlist::CELL);
    let cards: String = nets.iter().map(|net| format!("cwire_{net} {net} VSS {WIRE_LOAD:e}\n")).collect();
    netlist.replacen(&end, &format!("\n{cards}.ends {}\n", netlist::CELL), 1)
}

/// Times of the sample and the swap in the sizer's transient runs
const SAMPLE_AT: f64 = 2e-6;
const SWAP_AT: f64 = 3e-6;

/// Driver timing: the bottom and top switches at the sample, and the gap at the swap
pub fn timing_deck(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path) -> String {
    let mut deck = sample_bench(sizes, spec, corner, library, "drivers", spec.vref);
    let half = corner.vdd / 2.0;
    let (sample, swap) = (SAMPLE_AT - 10e-9, SWAP_AT - 10e-9);
    writeln!(
        deck,
        ".control\ntran 5p {:e} 0 1n\n\
         meas tran t_track when v(track_a) = {half} td = {sample:e} fall = 1\nmeas tran t_bottom when v(xdut.bot_a) = {half} td = {sample:e} fall = 1\n\
         meas tran t_top when v(xdut.top_a) = {half} td = {sample:e} fall = 1\nmeas tran t_release when v(xdut.fb_b) = {half} td = {swap:e} fall = 1\n\
         meas tran t_feedback when v(xdut.fb_a) = {half} td = {swap:e} rise = 1\n\
         let bottom_delay = t_bottom - t_track\nlet bottom_to_top = t_top - t_bottom\nlet swap_gap = t_feedback - t_release\n\
         print bottom_delay bottom_to_top swap_gap\n.endc\n.end",
        SWAP_AT + 50e-9
    )
    .unwrap();
    deck
}

/// Output change over the hold time, from 5 us after the swap, with nothing switching
pub fn droop_deck(sizes: &Sizes, spec: &Spec, corner: &Corner, library: &Path, level: f64) -> String {
    let mut deck = sample_bench(sizes, spec, corner, library, "droop", level);
    let start = SWAP_AT + 5e-6;
    writeln!(
        deck,
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9 {LEAKAGE_OPTIONS}\n\
         .control\ntran 10n {:e} 0 200n\nmeas tran start find v(out) at = {start:e}\nmeas tran end find v(out) at = {:e}\nlet droop_mv = (end - start) * 1000\nprint droop_mv\n.endc\n.end",
        start + HOLD_TIME + 1e-6,
        start + HOLD_TIME
    )
    .unwrap();
    deck
}

/// Bottom-to-top delay that the skew and the bottom path's mismatch in two channels ask for
pub fn delay_needed(bottom_delay: f64) -> f64 {
    SKEW_LIMIT + 3.0 * 2f64.sqrt() * PATH_MISMATCH * bottom_delay + DELAY_MARGIN
}

/// What one corner's checks gave
fn corner_checks(sizes: &Sizes, spec: &Spec, corner: &Corner, runs: &Path, droop: bool) -> Result<AmuCorner, String> {
    let library = spice::model_library()?;
    let folder = runs.join("amu").join(&corner.name);
    // the output spans the samples of codes 0 and 1023 of the corner's own ramp
    let ramp = sizes.capacitor.iter().find(|c| c.name == "CR").ok_or("sizes have no ramp capacitor CR")?;
    let window = super::corner_window(spec, ramp, corner);
    let outputs = [window.0, spec.vref, window.1];
    let get = |values: &std::collections::BTreeMap<String, f64>, key: &str, run: &str| {
        values.get(key).copied().ok_or_else(|| format!("the {run} run at {} printed no {key}", corner.name))
    };

    let values = spice::printed_values(&spice::run(&folder.join("opamp"), "opamp", &opamp_deck(sizes, spec, corner, &library, &outputs))?);
    let gains = [get(&values, "gain_0", "op-amp")?, get(&values, "gain_1", "op-amp")?, get(&values, "gain_2", "op-amp")?];
    let gbw = get(&values, "gbw_1", "op-amp")?;

    let values = spice::printed_values(&spice::run(&folder.join("loop"), "loop", &loop_deck(sizes, spec, corner, &library, &outputs))?);
    let supply_current = get(&values, "supply", "loop")?;
    let mut phase_margin = f64::MAX;
    let mut loop_ugf = 0.0;
    for k in 0..outputs.len() {
        let pm = get(&values, &format!("loop_pm_{k}"), "loop")?;
        if pm < phase_margin {
            phase_margin = pm;
            loop_ugf = get(&values, &format!("loop_ugf_{k}"), "loop")?;
        }
    }

    let output = spice::run(&folder.join("switches"), "switches", &switch_deck(corner, &library, spec.vref, window))?;
    let values = spice::printed_values(&output);
    sizes.amu.as_ref().ok_or("sizes have no AMU")?;
    let chosen = INN_SWITCH_WIDTHS.iter().position(|&w| (w - named(&sizes.device, "MINNA").w_um).abs() < 1e-6).ok_or("the inverting-input switch is not one of the widths tried")?;
    let inn_switch_ohms = 1e-3 / get(&values, &format!("i(vinn{chosen})"), "switch")?.abs();
    let rows = read_columns(&folder.join("switches").join("bus_gates.txt"), BUS_GATE_WIDTHS.len() + 1)?;
    let gate = BUS_GATE_WIDTHS.iter().position(|&w| (w - named(&sizes.device, "MBUSAN").w_um).abs() < 1e-6).ok_or("the bus gate is not one of the widths tried")?;
    let bus_lag_lsb = lag_spreads(&rows, hold_at(spec, corner) * spec.slope(), spec.lsb())[gate];

    let values = spice::printed_values(&spice::run(&folder.join("timing"), "timing", &timing_deck(sizes, spec, corner, &library))?);
    let bottom_delay = get(&values, "bottom_delay", "timing")?;
    let bottom_to_top = get(&values, "bottom_to_top", "timing")?;
    let swap_gap = get(&values, "swap_gap", "timing")?;

    let droop_lsb = if droop {
        let mut worst: f64 = 0.0;
        for (k, out) in [OUTPUT_RANGE.0, OUTPUT_RANGE.1].iter().enumerate() {
            let values = spice::printed_values(&spice::run(&folder.join(format!("droop{k}")), "droop", &droop_deck(sizes, spec, corner, &library, *out))?);
            let droop = get(&values, "droop_mv", "droop")? * 1e-3 / spec.lsb();
            if droop.abs() > worst.abs() {
                worst = droop;
            }
        }
        Some(worst)
    } else {
        None
    };
    Ok(AmuCorner {
        corner: corner.name.clone(),
        gain_low_db: gains[0],
        gain_mid_db: gains[1],
        gain_high_db: gains[2],
        gbw,
        loop_ugf,
        phase_margin,
        bus_lag_lsb,
        inn_switch_ohms,
        bottom_delay,
        bottom_to_top,
        swap_gap,
        supply_current,
        droop_lsb,
    })
}

/// Bottom-to-top delay of each chain length at one corner, each chain driving a copy of the
/// top switch's NOR, driver and bus gate
pub fn chain_deck(corner: &Corner, library: &Path, bus_n: f64) -> String {
    let mut deck = format!("AMU delay chains at {}\n{}", corner.name, corner_header(corner, library));
    let vdd = corner.vdd;
    writeln!(deck, "vdda vdda 0 {vdd}\nvin bot 0 pwl(0 {vdd} 5n {vdd} 5.05n 0)").unwrap();
    let rename = |suffix: &str| {
        let suffix = suffix.to_string();
        move |n: &str| match n {
            "VDDA" => "vdda".to_string(),
            "VSS" => "0".to_string(),
            "bot" => "bot".to_string(),
            other => format!("{other}{suffix}"),
        }
    };
    for &stages in &DELAY_STAGES {
        let suffix = format!("_{stages}");
        let mut logic = Logic { devices: Vec::new() };
        let mut previous = "bot".to_string();
        for stage in 1..=stages {
            let next = format!("d{stage}");
            logic.inverter(&format!("D{stage}"), &previous, &next, CHAIN);
            previous = next;
        }
        logic.nor("P", "bot", &previous, "topn");
        logic.inverter("P1", "topn", "top", DRIVE);
        logic.devices.push(switch("MBUSN", NMOS, ["c", "top", "b", "VSS"], bus_n, SWITCH_NL));
        logic.devices.push(switch("MBUSP", PMOS, ["c", "topn", "b", "VDDA"], 2.0 * bus_n, SWITCH_PL));
        let map = rename(&suffix);
        for device in &logic.devices {
            deck.push_str(&card(device, &suffix, &map));
        }
        for stage in 1..=stages {
            writeln!(deck, "cwire_d{stage}{suffix} d{stage}{suffix} 0 {WIRE_LOAD:e}").unwrap();
        }
        writeln!(deck, "cwire_topn{suffix} topn{suffix} 0 {WIRE_LOAD:e}\ncwire_top{suffix} top{suffix} 0 {WIRE_LOAD:e}").unwrap();
        writeln!(deck, "vc{suffix} c{suffix} 0 0.75\nvb{suffix} b{suffix} 0 0.75").unwrap();
    }
    // the slowest chain, twelve stages at ss, -55 C, falls 14 ns after its input: stop at 60 ns,
    // with 50 ps steps, which moved no delay by more than 4 ps against 5 ps steps over 400 ns
    deck.push_str(".control\ntran 5p 60n 0 50p\n");
    for &stages in &DELAY_STAGES {
        writeln!(deck, "meas tran chain_{stages} when v(top_{stages}) = {} fall = 1", vdd / 2.0).unwrap();
    }
    writeln!(deck, "meas tran t_in when v(bot) = {} fall = 1", vdd / 2.0).unwrap();
    for &stages in &DELAY_STAGES {
        writeln!(deck, "let delay_{stages} = chain_{stages} - t_in\nprint delay_{stages}").unwrap();
    }
    deck.push_str(".endc\n.end\n");
    deck
}

/// Size the AMU and check it at every locked corner; `sizes` holds the ramp generator already
pub fn run(sizes: &mut Sizes, spec: &Spec, tables_folder: &Path, runs: &Path, jobs: usize) -> Result<Vec<String>, String> {
    let library = spice::model_library()?;
    let typical = corner(spec, "tt")?;
    let mut tables = Tables::new(tables_folder, "tt", 27);
    let (hold_units, hold_side, hold_cap) = hold_capacitor(spec);
    let op = opamp(&mut tables, spec, typical.vdd, hold_cap)?;
    println!(
        "size: AMU op-amp: pair {:.0} um2 and load {:.0} um2 a device, Cc {:.2} pF, Rz {:.1} kOhm, second stage {:.0} uA",
        op.pair_area,
        op.load_area,
        op.miller.farads * 1e12,
        op.rz.ohms / 1e3,
        named(&op.devices, "MA6").id * 1e6
    );

    // switches at their corners: the bus gate for lag at ss, -55 C, 1.6 V and the
    // inverting-input switch for resistance at fs, -55 C, 1.6 V
    let lag_corner = corner(spec, "ss_cold_lv")?;
    let inn_corner = corner(spec, "fs_cold_lv")?;
    let mut failures = Vec::new();
    spice::run(&runs.join("amu-switches").join(&lag_corner.name), "switches", &switch_deck(&lag_corner, &library, spec.vref, OUTPUT_RANGE))?;
    let rows = read_columns(&runs.join("amu-switches").join(&lag_corner.name).join("bus_gates.txt"), BUS_GATE_WIDTHS.len() + 1)?;
    let spreads = lag_spreads(&rows, hold_at(spec, &lag_corner) * spec.slope(), spec.lsb());
    let bus_index = spreads.iter().position(|&s| s <= SWITCH_SHARE * spec.bus_lag).unwrap_or(BUS_GATE_WIDTHS.len() - 1);
    let bus_n = BUS_GATE_WIDTHS[bus_index];
    println!("size: AMU bus gate {bus_n}/{} um: lag spread {:.3} LSB at {}", 2.0 * bus_n, spreads[bus_index], lag_corner.name);
    let values = spice::printed_values(&spice::run(&runs.join("amu-switches").join(&inn_corner.name), "switches", &switch_deck(&inn_corner, &library, spec.vref, OUTPUT_RANGE))?);
    let mut inn_w = *INN_SWITCH_WIDTHS.last().unwrap();
    for (k, &w) in INN_SWITCH_WIDTHS.iter().enumerate() {
        let current = values.get(&format!("i(vinn{k})")).copied().ok_or("the switch run printed no inverting-input current")?;
        if 1e-3 / current.abs() <= SWITCH_SHARE * INN_SWITCH_MAX_OHMS {
            inn_w = w;
            break;
        }
    }
    println!("size: AMU inverting-input switch {inn_w} um");

    // leakage returns: PMOS drains on the inverting input that cancel the NMOS diffusions of the
    // hold node. The kit's PMOS junctions leak about as much at 27 C as at 125 C, where the NMOS
    // ones leak twenty times more, so no count cancels at every temperature; the count is the one
    // whose worst net current over the locked corners is least.
    let droop_corners: Vec<Corner> = ["ff_hot_lv", "ff_hot_hv"].iter().map(|n| corner(spec, n)).collect::<Result<_, _>>()?;
    let leaks = parallel(&spec.corners, jobs, |c| leakages(c, &library, spec.vref, inn_w, &runs.join("amu-leakage")));
    let mut nets = Vec::new();
    for (c, leak) in spec.corners.iter().zip(leaks) {
        let [out, clamp_p, unit] = leak?;
        nets.push((c.name.clone(), out - clamp_p, unit));
    }
    let currents: Vec<(f64, f64)> = nets.iter().map(|(_, out, unit)| (*out, *unit)).collect();
    let returns = return_units(&currents, MAX_RETURNS);
    for (name, out, unit) in &nets {
        println!(
            "size: AMU leakage at {name}: {:.1} pA out of the hold node, {:.2} pA a return unit, {:+.1} pA with {returns} units",
            out * 1e12,
            unit * 1e12,
            (out - returns as f64 * unit) * 1e12
        );
    }

    // delay chain: the shortest that keeps the bottom-to-top delay over the skew at every corner
    let chains = parallel(&spec.corners, jobs, |c| -> Result<Vec<f64>, String> {
        let values = spice::printed_values(&spice::run(&runs.join("amu-chains").join(&c.name), "chains", &chain_deck(c, &library, bus_n))?);
        DELAY_STAGES
            .iter()
            .map(|s| values.get(&format!("delay_{s}")).copied().ok_or_else(|| format!("the chain run at {} printed no delay_{s}", c.name)))
            .collect()
    });
    let chains: Vec<Vec<f64>> = chains.into_iter().collect::<Result<_, _>>()?;
    // the bottom path is two gates, each into its wiring, and 5 ns bounds it at every corner;
    // the corner runs then hold each corner to the need of its own bottom path
    let needed = delay_needed(BOTTOM_PATH_BOUND);
    let stage_index = (0..DELAY_STAGES.len()).find(|&k| chains.iter().all(|c| c[k] >= CHAIN_MARGIN * needed)).unwrap_or(DELAY_STAGES.len() - 1);
    let delay_stages = DELAY_STAGES[stage_index];
    println!("size: AMU delay chain of {delay_stages} inverters: least {:.2} ns against {:.2} ns needed", chains.iter().map(|c| c[stage_index]).fold(f64::MAX, f64::min) * 1e9, needed * 1e9);

    let switch_sizes = SwitchSizes { bus_n, inn: inn_w, returns, delay_stages };
    let mut devices = op.devices.clone();
    devices.extend(switches_and_drivers(&switch_sizes));
    sizes.device.retain(|d| !netlist::is_amu(d));
    sizes.device.extend(devices);
    sizes.capacitor.retain(|c| c.cell != netlist::OPAMP_CELL);
    sizes.capacitor.push(op.miller.clone());
    sizes.resistor.retain(|r| r.cell != netlist::OPAMP_CELL);
    sizes.resistor.push(op.rz.clone());
    let placeholder = predictions(&op, spec, hold_cap, 0.0, "");
    sizes.amu = Some(Amu {
        hold_cap,
        hold_units,
        hold_unit_um: hold_side,
        vref: spec.vref,
        bias_current: spec.ibias,
        delay_stages,
        delay_needed: needed,
        predictions: placeholder,
        corners: Vec::new(),
    });

    // every check at every corner
    let results = parallel(&spec.corners, jobs, |c| {
        println!("size: AMU checks at {}", c.name);
        corner_checks(sizes, spec, c, runs, droop_corners.iter().any(|d| d.name == c.name))
    });
    let mut corners = Vec::new();
    for result in results {
        corners.push(result?);
    }
    let droop = corners.iter().filter_map(|c| c.droop_lsb).fold(0.0, |w: f64, d| if d.abs() > w.abs() { d } else { w });
    let amu = sizes.amu.as_mut().unwrap();
    amu.delay_needed = corners.iter().map(|c| delay_needed(c.bottom_delay)).fold(0.0, f64::max);
    amu.predictions = predictions(&op, spec, hold_cap, droop, "100 us transient of the hold with the leakage returns, worst of the ff 125 C corners and both ends of the range");
    for c in &corners {
        println!(
            "size:   AMU at {:<12} gain {:.1}/{:.1}/{:.1} dB, GBW {:.2} MHz, loop {:.2} MHz at {:.0} degrees, lag {:.3} LSB, switch {:.1} kOhm, bottom {:.2} ns, top +{:.2} ns, gap {:.2} ns, {:.1} uA{}",
            c.corner,
            c.gain_low_db,
            c.gain_mid_db,
            c.gain_high_db,
            c.gbw / 1e6,
            c.loop_ugf / 1e6,
            c.phase_margin,
            c.bus_lag_lsb,
            c.inn_switch_ohms / 1e3,
            c.bottom_delay * 1e9,
            c.bottom_to_top * 1e9,
            c.swap_gap * 1e9,
            c.supply_current * 1e6,
            c.droop_lsb.map(|d| format!(", droop {d:+.2} LSB")).unwrap_or_default()
        );
    }
    let limits = limits(spec, &inn_corner.name, &lag_corner.name)?;
    let judged: Vec<(String, Vec<(&str, f64)>)> = corners.iter().map(|c| (c.corner.clone(), figures(c))).collect();
    for (corner, figures) in &judged {
        failures.extend(judge(&limits, corner, figures)?);
    }
    print_worst(&worst(&limits, &judged)?);
    amu.corners = corners;
    let p = &amu.predictions;
    println!(
        "size: AMU hand figures: gain {:.1} dB, GBW {:.2} MHz, phase margin {:.0} degrees, offset sigma {:.2} mV ({:.0}% from the pair), slew {:.2} V/us, settling {:.2} us, {:.1} uA, droop {:+.2} LSB",
        20.0 * p.opamp_gain.value.log10(),
        p.opamp_gbw.value / 1e6,
        p.loop_phase_margin.value,
        p.offset_sigma.value * 1e3,
        p.pair_share.value * 100.0,
        p.slew.value / 1e6,
        p.settling_time.value * 1e6,
        p.supply_current.value * 1e6,
        p.droop.value
    );
    Ok(failures)
}

/// The AMU sizer's limits on a corner's figures. The inverting-input switch is held at its corner
/// (design review R6) and the bus gate's lag at the corner whose switches are weakest.
pub fn limits(spec: &Spec, inn_corner: &str, lag_corner: &str) -> Result<Vec<Limit>, String> {
    let current = spec.limit("amu_current")?.max.ok_or("the amu_current row has no max")? * 1e-6;
    Ok(vec![
        Limit::new("gain_db", "AMU op-amp gain", Bound::AtLeast(MIN_GAIN_DB), "dB", 1.0, 1),
        Limit::new("gbw", "AMU op-amp GBW", Bound::AtLeast(MIN_GBW), "MHz", 1e-6, 2),
        Limit::new("phase_margin", "AMU hold-loop phase margin", Bound::AtLeast(MIN_PHASE_MARGIN), "degrees", 1.0, 1),
        Limit::new("inn_switch_ohms", "inverting-input switch", Bound::AtMost(INN_SWITCH_MAX_OHMS), "kOhm", 1e-3, 2).only_at(inn_corner),
        Limit::new("bus_lag_lsb", "bus-gate lag spread", Bound::AtMost(spec.bus_lag), "LSB", 1.0, 3).only_at(lag_corner),
        Limit::new("top_over_need", "bottom-to-top delay over the skew's need", Bound::AtLeast(0.0), "ns", 1e9, 2),
        Limit::new("bottom_to_top", "bottom-to-top delay, leaving four ramp-buffer time constants", Bound::AtMost(MAX_BOTTOM_TO_TOP), "ns", 1e9, 2),
        Limit::new("swap_gap", "swap gap", Bound::AtLeast(MIN_SWAP_GAP), "ns", 1e9, 2),
        Limit::new("supply_current", "AMU current", Bound::AtMost(current), "uA", 1e6, 1),
    ])
}

/// The least of some figures, or NaN where any of them is
fn least(values: &[f64]) -> f64 {
    values.iter().copied().reduce(|a, b| if a.is_nan() || b.is_nan() { f64::NAN } else { a.min(b) }).unwrap_or(f64::NAN)
}

/// A corner's figures under the names that the limits use
pub fn figures(c: &AmuCorner) -> Vec<(&'static str, f64)> {
    vec![
        ("gain_db", least(&[c.gain_low_db, c.gain_mid_db, c.gain_high_db])),
        ("gbw", c.gbw),
        ("phase_margin", c.phase_margin),
        ("inn_switch_ohms", c.inn_switch_ohms),
        ("bus_lag_lsb", c.bus_lag_lsb),
        ("top_over_need", c.bottom_to_top - delay_needed(c.bottom_delay)),
        ("bottom_to_top", c.bottom_to_top),
        ("swap_gap", c.swap_gap),
        ("supply_current", c.supply_current),
    ]
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn wiring_lands_in_the_amu_and_not_the_op_amp() {
        let text = ".subckt amu_opamp A\nm1 a\n.ends amu_opamp\n\n.subckt amu B\nm2 b\n.ends amu\n";
        let wired = with_wiring(text, &["bot_a".to_string()]);
        let amu = &wired[wired.find(".subckt amu B").unwrap()..];
        assert!(amu.contains("cwire_bot_a bot_a VSS 5.5e-14\n.ends amu\n"), "{wired}");
        assert_eq!(wired.matches("cwire").count(), 1);
        assert!(driver_nets(2).contains(&"delay_b2".to_string()) && !driver_nets(2).contains(&"delay_a3".to_string()));
    }

    #[test]
    fn least_gain_keeps_a_nan_in_any_place() {
        assert_eq!(least(&[83.0, 80.5, 82.0]), 80.5);
        assert_eq!(least(&[80.5, 83.0, 82.0]), 80.5);
        for k in 0..3 {
            let mut gains = [83.0, 80.5, 82.0];
            gains[k] = f64::NAN;
            assert!(least(&gains).is_nan(), "NaN at {k}");
        }
    }

    #[test]
    fn return_units_cancel_the_worst_corner() {
        // 20 pA out at one corner and none at another, 4 pA a unit at the first
        assert_eq!(return_units(&[(20e-12, 4e-12), (0.0, 0.0)], 40), 5);
        assert_eq!(return_units(&[(0.0, 0.0), (20e-12, 4e-12)], 40), 5);
        // a unit that leaks at a cold corner too: 3 units leave 8 pA at both
        assert_eq!(return_units(&[(20e-12, 4e-12), (0.0, 2.0e-12), (1e-12, 1e-12)], 40), 3);
        assert_eq!(return_units(&[(1e-12, 1e-12), (0.0, 2.0e-12), (20e-12, 4e-12)], 40), 3);
        // the count stops at the most allowed, and no leakage asks for none
        assert_eq!(return_units(&[(1e-9, 1e-12)], 40), 40);
        assert_eq!(return_units(&[(0.0, 1e-12)], 40), 0);
        assert_eq!(return_units(&[], 40), 0);
    }

    fn close(a: f64, b: f64, share: f64) -> bool {
        (a - b).abs() <= share * b.abs()
    }

    #[test]
    fn mismatch_areas_of_the_hand_case() {
        let (pair, load) = mismatch_areas(1e-3, 1.0);
        println!("pair {pair:.1} um2, load {load:.1} um2");
        assert!(close(pair, 2.0 * 10.89 * (10.89 + 5.46), 1e-9));
        assert!((pair - 356.0).abs() < 0.5);
        assert!(close(load, pair * 5.46 / 10.89, 1e-9));

        // check that offset_sigma gives back the sigma the areas were sized for
        let (sigma, share) = offset_sigma(pair, load, 1.0);
        println!("sigma {:.4} mV, pair share {share:.4}", sigma * 1e3);
        assert!(close(sigma, 1e-3, 1e-9));
        assert!(close(share, 10.89 / (10.89 + 5.46), 1e-9));
    }

    #[test]
    fn mismatch_areas_follow_sigma_and_ratio() {
        let (pair, load) = mismatch_areas(0.5e-3, 1.0);
        assert!(close(pair, 4.0 * 356.1, 1e-3), "half the sigma, four times the area");
        assert!(close(offset_sigma(pair, load, 1.0).0, 0.5e-3, 1e-9));
        for ratio in [0.5, 2.0] {
            let (pair, load) = mismatch_areas(1e-3, ratio);
            let (sigma, _) = offset_sigma(pair, load, ratio);
            println!("ratio {ratio}: pair {pair:.1} um2, load {load:.1} um2, sigma {:.4} mV", sigma * 1e3);
            assert!(close(sigma, 1e-3, 1e-9));
        }
        // a stronger load needs more area in both devices
        let (pair_weak, load_weak) = mismatch_areas(1e-3, 0.5);
        let (pair_strong, load_strong) = mismatch_areas(1e-3, 2.0);
        assert!(pair_strong > pair_weak && load_strong > load_weak);
    }

    #[test]
    fn mismatch_areas_are_the_least_total_for_their_sigma() {
        let (pair, load) = mismatch_areas(1e-3, 1.3);
        let total = pair + load;
        for scale in [0.8, 0.95, 1.05, 1.25] {
            // solve the load that keeps the same sigma with the pair scaled
            let moved = scale * pair;
            let load_term = 1e-6 - 2.0 * PMOS_AVT.powi(2) / moved;
            let moved_load = 2.0 * (NMOS_AVT * 1.3).powi(2) / load_term;
            assert!(close(offset_sigma(moved, moved_load, 1.3).0, 1e-3, 1e-9));
            println!("pair x{scale}: total {:.1} um2 against {total:.1} um2", moved + moved_load);
            assert!(moved + moved_load > total);
        }
    }

    #[test]
    fn pair_share_with_unequal_areas_in_both_orders() {
        let (large, small) = (800.0, 200.0);
        let (sigma_a, share_a) = offset_sigma(large, small, 1.0);
        let (sigma_b, share_b) = offset_sigma(small, large, 1.0);
        let pair = |area: f64| 2.0 * PMOS_AVT.powi(2) / area;
        let load = |area: f64| 2.0 * NMOS_AVT.powi(2) / area;
        println!("pair {large} um2: share {share_a:.3}; pair {small} um2: share {share_b:.3}");
        assert!(close(share_a, pair(large) / (pair(large) + load(small)), 1e-12));
        assert!(close(share_b, pair(small) / (pair(small) + load(large)), 1e-12));
        assert!(close(sigma_a, (pair(large) + load(small)).sqrt(), 1e-12));
        assert!(close(sigma_b, (pair(small) + load(large)).sqrt(), 1e-12));
        assert!(share_b > share_a && sigma_b > sigma_a);

        // shrink the pair fourfold: its term of the variance grows fourfold
        let (base, base_share) = offset_sigma(400.0, 200.0, 1.0);
        let (shrunk, _) = offset_sigma(100.0, 200.0, 1.0);
        assert!(close(shrunk, base * (1.0 + 3.0 * base_share).sqrt(), 1e-12));
    }

    #[test]
    fn lag_spread_of_a_constant_column_is_zero() {
        let rows: Vec<Vec<f64>> = (0..10).map(|k| vec![0.35 + 0.1 * k as f64, -1e-6]).collect();
        let spreads = lag_spreads(&rows, 1e-6, 1e-3);
        assert_eq!(spreads.len(), 1);
        assert!(spreads[0].abs() < 1e-12, "{}", spreads[0]);
    }

    #[test]
    fn lag_spread_of_a_known_column() {
        // 1, 3 and 2 kOhm: a 2 kOhm spread, 2 mV at 1 uA, so 2 LSB of 1 mV
        let rows = vec![vec![0.4, -1e-6], vec![0.8, -1e-3 / 3e3], vec![1.2, 0.5e-6]];
        let spreads = lag_spreads(&rows, 1e-6, 1e-3);
        println!("spread {:.4} LSB", spreads[0]);
        assert!(close(spreads[0], 2.0, 1e-9));
    }

    #[test]
    fn lag_spreads_of_two_columns_in_both_orders() {
        let rising = [1e3, 2e3, 5e3];
        let falling = [4e3, 3.5e3, 3e3];
        let rows = |first: &[f64; 3], second: &[f64; 3]| -> Vec<Vec<f64>> {
            (0..3).map(|k| vec![0.4 * k as f64, 1e-3 / first[k], -1e-3 / second[k]]).collect()
        };
        let forward = lag_spreads(&rows(&rising, &falling), 1e-6, 1e-3);
        let backward = lag_spreads(&rows(&falling, &rising), 1e-6, 1e-3);
        println!("forward {forward:?}, backward {backward:?}");
        assert!(close(forward[0], 4.0, 1e-9) && close(forward[1], 1.0, 1e-9));
        assert!(close(backward[0], 1.0, 1e-9) && close(backward[1], 4.0, 1e-9));

        // reverse the sweep: the spreads stay
        let mut reversed = rows(&rising, &falling);
        reversed.reverse();
        let again = lag_spreads(&reversed, 1e-6, 1e-3);
        assert!(close(again[0], forward[0], 1e-12) && close(again[1], forward[1], 1e-12));
    }

    #[test]
    fn delay_needed_adds_skew_mismatch_and_margin() {
        assert!(close(delay_needed(0.0), SKEW_LIMIT + DELAY_MARGIN, 1e-12));
        assert!(close(delay_needed(0.0), 1.5e-9, 1e-12));
        let hand = 1e-9 + 3.0 * 2f64.sqrt() * 0.03 * 0.3e-9 + 0.5e-9;
        println!("delay needed for a 0.3 ns bottom path: {:.4} ns", delay_needed(0.3e-9) * 1e9);
        assert!(close(delay_needed(0.3e-9), hand, 1e-12));
        assert!(delay_needed(1e-9) > delay_needed(0.3e-9));
    }
}
