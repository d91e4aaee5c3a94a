//! Sizing: design-review tests R1, R6, R8 and S1, and the hand figures against ngspice

use std::path::{Path, PathBuf};

use panramp::cells::amu as amu_netlist;
use panramp::cells::ramp as netlist;
use panramp::linearity::{fit, sample};
use panramp::size::limits::{judge, Bound, Limit};
use panramp::size::ramp::{self, residual_lsb, step_tau, SATURATION_MARGIN};
use panramp::size::amu;
use panramp::size::Tables;
use panramp::size::sizes::Sizes;
use panramp::spec::Spec;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn spec() -> Spec {
    Spec::load(&Path::new(ROOT).join("spec/dac10.toml")).unwrap()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("size").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

/// A source of constant output resistance bows the ramp by S^2 / (12 I R) against its line
#[test]
fn sampled_deviation_matches_constant_output_resistance() {
    let spec = spec();
    let grid = ramp::ramp_grid(&spec);
    let (current, resistance, capacitance) = (0.4e-6, 1.0e9, 40e-12);
    let tau = resistance * capacitance;
    let waveform: Vec<(f64, f64)> = (0..=20 * (grid.first_cycle + grid.codes)).map(|k| {
        let t = k as f64 * grid.period / 20.0;
        (grid.release + t, spec.vrl + current * resistance * (1.0 - (-t / tau).exp()))
    }).collect();
    let line = fit(&sample(&waveform, &grid).unwrap()).unwrap();
    let hand = line.span * line.span / (12.0 * current * resistance) / line.lsb();
    println!("deviation: sampled {:.4} LSB, hand {:.4} LSB", line.deviation_lsb, hand);
    assert!((line.deviation_lsb - hand).abs() < 0.05 * hand);
}

#[test]
fn candidates_deck_releases_every_candidate_onto_its_capacitor() {
    let spec = spec();
    let mut tables = Tables::new(&Path::new(ROOT).join("tests/cases/tables"), "tt", 27);
    let candidates = ramp::source_candidates(&mut tables, &spec, 1.8, 0.75).unwrap();
    let tt = spec.corners.iter().find(|c| c.name == "tt").unwrap();
    let deck = ramp::candidates_deck(&candidates, tt, Path::new("models.lib"), &spec, 40e-12);
    let count = |prefix: &str| deck.lines().filter(|l| l.starts_with(prefix)).count();
    println!("{} candidates, {} capacitors, {} reset switches", candidates.len(), count("cramp_"), count("sreset_"));
    assert_eq!(count("cramp_"), candidates.len());
    assert_eq!(count("sreset_"), candidates.len());
    assert!(deck.contains(&format!("{:e} {}", ramp::RAMP_RELEASE, tt.vdd)), "reset held until the release");
    let stop = deck.lines().find_map(|l| l.strip_prefix("tran 1n ")).unwrap().split_whitespace().next().unwrap();
    let grid = ramp::ramp_grid(&spec);
    assert!((stop.parse::<f64>().unwrap() - grid.end()).abs() < 1e-15, "the run stops at the last sample");
    let written = deck.lines().find_map(|l| l.strip_prefix("wrdata candidates.txt ")).unwrap();
    assert_eq!(written.split_whitespace().count(), candidates.len());
}

#[test]
fn step_time_constant_of_an_exponential() {
    let tau = 10e-9;
    let rows: Vec<Vec<f64>> = (0..4000).map(|k| {
        let t = k as f64 * 0.1e-9;
        let v = if t < 100e-9 { 0.75 } else { 0.75 + 0.01 * (1.0 - (-(t - 100e-9) / tau).exp()) };
        vec![t, v]
    }).collect();
    let measured = step_tau(&rows, 100e-9).unwrap();
    assert!((measured - tau).abs() < 0.01 * tau, "{measured}");
    let flat: Vec<Vec<f64>> = rows.iter().map(|r| vec![r[0], 0.75]).collect();
    assert!(step_tau(&flat, 100e-9).is_err());
}

#[test]
fn residual_of_a_parabola() {
    // y = x + a (x - m)^2 leaves a residual of a W^2 / 6 at the window's ends
    let (a, window) = (0.001, (0.35, 1.15));
    let m = 0.5 * (window.0 + window.1);
    let rows: Vec<Vec<f64>> = (0..=800).map(|k| {
        let x = 0.35 + 0.001 * k as f64;
        vec![x, x + a * (x - m).powi(2)]
    }).collect();
    let width: f64 = window.1 - window.0;
    let hand = a * width * width / 6.0 / (width / 1023.0);
    let residual = residual_lsb(&rows, window, 1024).unwrap();
    println!("residual {residual:.4} LSB, hand {hand:.4} LSB");
    assert!((residual - hand).abs() < 0.03 * hand);
}

#[test]
fn every_transistor_carries_its_diffusions() {
    let sizes = Sizes::load(&Path::new(ROOT).join("sizes.toml")).unwrap();
    let legs = 3;
    let text = netlist::to_spice(&sizes, legs).unwrap() + &amu_netlist::to_spice(&sizes);
    let mut transistors = 0;
    let cards: Vec<String> = text.replace("\n+", " ").lines().map(str::to_string).collect();
    for card in cards.iter().filter(|c| c.contains("fet_")) {
        transistors += 1;
        for key in ["AD=", "AS=", "PD=", "PS="] {
            assert!(card.contains(key), "{card} has no {key}");
        }
        assert!(!card.contains(" m="), "{card}");
    }
    println!("{transistors} transistor cards in the ramp generator and the AMU");
    assert_eq!(transistors, sizes.device.len() + 2 * legs);
    let amu = amu_netlist::to_spice(&sizes).replace("\n+", " ").lines().filter(|c| c.contains("fet_")).count();
    assert_eq!(amu, sizes.device.iter().filter(|d| amu_netlist::is_amu(d)).count());
    assert!(amu > 0);
    let units = cards.iter().filter(|c| c.starts_with("XCR_")).count();
    assert_eq!(units as u32, sizes.capacitor.iter().find(|c| c.name == "CR").unwrap().units);
}

/// The sizes that `make sizes.toml` wrote, or those that PANRAMP_SIZES names
fn made_sizes() -> (PathBuf, Sizes) {
    let path = std::env::var_os("PANRAMP_SIZES").map(PathBuf::from).unwrap_or_else(|| Path::new(ROOT).join("sizes.toml"));
    println!("reading the sizer's result from {}", path.display());
    let sizes = Sizes::load(&path).unwrap_or_else(|e| panic!("{e}; run make sizes.toml first"));
    (path, sizes)
}

/// The sizer's result, from the sizing run that make does once, held to design review R1, R6, R8
/// and S1 and to both sizers' limit tables, and its hand figures against ngspice at tt
#[test]
fn sizer_meets_r1_and_r8_and_its_hand_figures_hold() {
    let folder = scratch("run");
    let (path, sizes) = made_sizes();
    assert_eq!(Sizes::load(&path).unwrap().to_text().unwrap(), sizes.to_text().unwrap(), "the sizes read back as written");
    let spec = spec();
    let names: Vec<&str> = spec.corners.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(sizes.source_deviation.iter().map(|f| f.corner.as_str()).collect::<Vec<_>>(), names, "a source figure at every corner");

    // every corner within both sizers' limit tables
    let amu = sizes.amu.as_ref().expect("the sizer wrote no [amu]");
    let amu_limits = amu::limits(&spec, "fs_cold_lv", "ss_cold_lv").unwrap();
    for c in &amu.corners {
        let failures = judge(&amu_limits, &c.corner, &amu::figures(c)).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
    }
    let ramp_limits = ramp::limits(&spec);
    for corner in &spec.corners {
        let figures = ramp::figures(&sizes, &corner.name);
        let failures = judge(&ramp_limits, &corner.name, &figures).unwrap();
        assert!(failures.is_empty(), "{failures:?}");
    }

    // R1: every buffer device saturated with the bus at VRL and at the top of the
    // low-capacitance ramp, at ss/-55 C/1.6 V and ff/125 C/1.6 V
    for corner in ["ss_cold_lv", "ff_hot_lv"] {
        let conditions: Vec<_> = sizes.buffer_saturation.iter().filter(|f| f.corner.starts_with(corner)).collect();
        assert_eq!(conditions.len(), 2, "{corner}: both bus ends");
        assert!(conditions.iter().any(|f| f.corner.contains("bus 0.337 V")));
        assert!(conditions.iter().any(|f| f.corner.contains("bus 1.25")));
        for figure in conditions {
            println!("R1 {}: {:+.0} mV ({})", figure.corner, figure.value * 1e3, figure.note);
            assert!(figure.value >= SATURATION_MARGIN, "{} at {}", figure.note, figure.corner);
        }
    }

    // R8: the chosen source keeps 0.15 LSB of deviation at the low-capacitance corners
    let low: Vec<_> = spec.corners.iter().filter(|c| c.cap == "low").collect();
    assert!(low.len() >= 2);
    for corner in low {
        let figure = sizes.source_deviation.iter().find(|f| f.corner == corner.name).unwrap();
        println!("R8 {}: {:.3} LSB", corner.name, figure.value);
        assert!(figure.value <= 0.15);
    }

    // the hand figures against ngspice at tt
    let tt = spec.corners.iter().find(|c| c.name == "tt").unwrap();
    let (gain, gbw, phase) = ramp::loop_gain(&sizes, tt, &folder.join("loop")).unwrap();
    let tau = sizes.buffer_tau.iter().find(|f| f.corner == "tt").unwrap().value;
    let p = &sizes.predictions;
    println!("gain {gain:.0} (hand {:.0}), GBW {:.2} MHz (hand {:.2}), phase margin {phase:.0} (hand {:.0}), tau {:.1} ns (hand {:.1})",
        p.buffer_gain.value, gbw / 1e6, p.buffer_gbw.value / 1e6, p.buffer_phase_margin.value, tau * 1e9, p.buffer_tau.value * 1e9);
    assert!((p.buffer_gbw.value / gbw - 1.0).abs() < 0.3);
    assert!((p.buffer_phase_margin.value - phase).abs() < 15.0);
    assert!((p.buffer_tau.value / tau - 1.0).abs() < 0.4);
    assert!((p.buffer_gain.value / gain - 1.0).abs() < 0.25);

    // the AMU at every locked corner
    let amu = sizes.amu.as_ref().expect("the sizer wrote no [amu]");
    let names: Vec<&str> = amu.corners.iter().map(|c| c.corner.as_str()).collect();
    for corner in &spec.corners {
        assert!(names.contains(&corner.name.as_str()), "no AMU figures at {}", corner.name);
    }

    // R6: the inverting-input switch at fs, -55 C, 1.6 V
    let fs = spec.corners.iter().find(|c| c.name == "fs_cold_lv").unwrap();
    assert_eq!((fs.process.as_str(), fs.temp, fs.vdd), ("fs", -55.0, 1.6));
    let switch = amu.corners.iter().find(|c| c.corner == fs.name).unwrap().inn_switch_ohms;
    println!("R6 fs_cold_lv: inverting-input switch {:.2} kOhm", switch / 1e3);
    assert!(switch > 0.0 && switch <= 10e3);

    // S1, loop stability, gain and current at every corner
    let current_limit = spec.limit("amu_current").unwrap().max.unwrap() * 1e-6;
    assert!((current_limit - 60e-6).abs() < 1e-12);
    assert!(amu.delay_needed > 0.0);
    for c in &amu.corners {
        let gain = c.gain_low_db.min(c.gain_mid_db).min(c.gain_high_db);
        let current = c.supply_current;
        println!(
            "AMU {:<12} bottom-to-top {:.2} ns (needs {:.2}), phase margin {:.1}, gain {gain:.1} dB, {:.1} uA",
            c.corner,
            c.bottom_to_top * 1e9,
            amu.delay_needed * 1e9,
            c.phase_margin,
            current * 1e6
        );
        assert!(c.bottom_to_top > amu.delay_needed, "S1 at {}", c.corner);
        assert!(c.swap_gap >= panramp::size::amu::MIN_SWAP_GAP, "swap gap at {}", c.corner);
        assert!(c.phase_margin >= 60.0, "phase margin at {}", c.corner);
        assert!(gain >= 80.0, "gain at {}", c.corner);
        assert!(c.supply_current > 0.0 && current <= current_limit, "current at {}", c.corner);
    }
    let predicted = amu.predictions.supply_current.value;
    println!("AMU supply current predicted {:.1} uA", predicted * 1e6);
    assert!(predicted > 0.0 && predicted <= current_limit);
}

/// Every limit of both tables refuses a figure just past it and accepts one just inside
#[test]
fn every_sizer_limit_refuses_a_figure_just_past_it() {
    let spec = spec();
    let tables = [("AMU", amu::limits(&spec, "fs_cold_lv", "ss_cold_lv").unwrap()), ("ramp", ramp::limits(&spec))];
    for (label, limits) in &tables {
        assert!(limits.len() >= 6, "{label}");
        for corner in &spec.corners {
            let held: Vec<&Limit> = limits.iter().filter(|l| l.holds_at(&corner.name)).collect();
            let at = |limit: &Limit, outside: bool| {
                let (bound, sign) = match limit.bound {
                    Bound::AtLeast(v) => (v, if outside { -1.0 } else { 1.0 }),
                    Bound::AtMost(v) => (v, if outside { 1.0 } else { -1.0 }),
                };
                bound + sign * 1e-3 * bound.abs().max(1e-12)
            };
            let inside: Vec<(&str, f64)> = held.iter().map(|l| (l.figure, at(l, false))).collect();
            assert!(judge(limits, &corner.name, &inside).unwrap().is_empty(), "{label} at {}", corner.name);
            for (k, limit) in held.iter().enumerate() {
                let mut figures = inside.clone();
                figures[k].1 = at(limit, true);
                let failures = judge(limits, &corner.name, &figures).unwrap();
                assert_eq!(failures.len(), 1, "{label} {} at {}: {failures:?}", limit.figure, corner.name);
                assert!(failures[0].starts_with(&limit.what), "{}", failures[0]);
                let mut missing = inside.clone();
                missing.remove(k);
                assert!(judge(limits, &corner.name, &missing).unwrap_err().contains(limit.figure));
                let mut garbled = inside.clone();
                garbled[k].1 = f64::NAN;
                assert!(judge(limits, &corner.name, &garbled).unwrap_err().contains(limit.figure));
            }
        }
        println!("{label}: {} limits, each refused just past its bound at every corner that holds it", limits.len());
    }
}

/// A ramp figure that the sizes lack is refused by name, and the margins keep their order
#[test]
fn ramp_figures_come_from_the_sizes_by_corner() {
    let spec = spec();
    let (_, mut sizes) = made_sizes();
    let limits = ramp::limits(&spec);
    let figures = ramp::figures(&sizes, "ff_hot_lv");
    let low = sizes.buffer_saturation.iter().find(|f| f.corner.starts_with("ff_hot_lv bus 0.337")).unwrap().value;
    assert!(figures.contains(&("saturation_low", low)), "{figures:?}");
    assert_eq!(figures.len(), 6);
    assert_eq!(ramp::figures(&sizes, "tt").len(), 4, "no margins at 1.8 V");
    sizes.buffer_tau.retain(|f| f.corner != "ss_hot_lv");
    let error = judge(&limits, "ss_hot_lv", &ramp::figures(&sizes, "ss_hot_lv")).unwrap_err();
    println!("{error}");
    assert!(error.contains("tau"));
    assert!(judge(&limits, "tt", &ramp::figures(&sizes, "tt")).unwrap().is_empty());
}
