//! Layout check on drawn and damaged cells

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use panramp::cells::amu::{self, layout::Slice};
use panramp::cells::holdcaps::{self, Plan, PlacedUnit};
use panramp::cells::ramp;
use panramp::checks::layout::{check, Report, CENTROID_TOLERANCE};
use panramp::checks::rings::{check_rings, parse_rings, RingReport};
use panramp::layout::geometry::{Cell, Library, Nm, Rect};
use panramp::layout::gds;
use panramp::layout::guard::{Ring, RingKind, Side};
use panramp::layout::mim::UnitKind;
use panramp::layout::mos::{self, Finger, Flavour, RowSpec, Segment};
use panramp::layout::rules::{self, Layer, IMPLANT_ENCLOSURE};
use panramp::size::sizes::Sizes;

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("layout_check");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(format!("{name}.gds"))
}

fn array(channels: usize) -> (Plan, Library) {
    let plan = Plan::new(channels, holdcaps::DEFAULT_HOLD_CAP).unwrap();
    let library = holdcaps::layout(&plan).unwrap();
    (plan, library)
}

/// Write the library, read it back and check it
fn run(name: &str, library: &Library) -> Report {
    let path = scratch(name);
    gds::write(library, holdcaps::CELL, &path).unwrap();
    let report = check(&gds::read_flat(&path, None).unwrap());
    print!("{}", report.summary());
    report
}

fn has(report: &Report, words: &str) -> bool {
    report.failures.iter().any(|f| f.contains(words))
}

fn index_of(plan: &Plan, wanted: impl Fn(&PlacedUnit) -> bool) -> usize {
    plan.units.iter().position(wanted).unwrap()
}

/// Drop the unit that the plan lists at `index`
fn remove_unit(library: &mut Library, index: usize) {
    let top = library.cell_mut(holdcaps::CELL).unwrap();
    top.instances.retain(|i| i.name != format!("U{index}"));
}

/// Move one unit with the two stubs that join it to its slot
fn shift_unit(library: &mut Library, plan: &Plan, index: usize, dx: Nm, dy: Nm) {
    let side = plan.unit_side;
    let top = library.cell_mut(holdcaps::CELL).unwrap();
    let instance = top.instances.iter_mut().find(|i| i.name == format!("U{index}")).unwrap();
    let (x, y) = (instance.transform.dx, instance.transform.dy);
    instance.transform.dx += dx;
    instance.transform.dy += dy;
    let plate = Rect::new(x, y, x + side, y + side).grow(rules::CAPM_MET3_ENCLOSURE);
    let mut moved = 0;
    for shape in top.shapes.iter_mut() {
        let stub = matches!(shape.layer, Layer::Met3 | Layer::Met4)
            && shape.rect.x0 < plate.x1
            && plate.x0 < shape.rect.x1
            && shape.rect.y0 < plate.y1
            && plate.y0 < shape.rect.y1;
        if stub {
            shape.rect = shape.rect.translate(dx, dy);
            moved += 1;
        }
    }
    assert_eq!(moved, 2, "an active unit has a met3 and a met4 stub");
}

fn first_unit_of(plan: &Plan, capacitor: usize) -> usize {
    index_of(plan, |u| u.capacitor == Some(capacitor))
}

#[test]
fn drawn_arrays_pass() {
    for channels in [1, 2, 3, 16] {
        let (plan, library) = array(channels);
        let report = run(&format!("clean{channels}"), &library);
        assert!(report.passed(), "{channels} channels: {:?}", report.failures);
        assert_eq!(report.units.len(), plan.units.len());
        assert_eq!(report.capacitors.len(), 2 * channels);
        assert_eq!((report.cols, report.rows), (plan.cols + 2, plan.rows + 2));
    }
}

#[test]
fn missing_dummy_on_an_edge_fails() {
    let (plan, mut library) = array(3);
    let index = index_of(&plan, |u| u.kind == UnitKind::Dummy && u.row == 0 && u.col == 1);
    remove_unit(&mut library, index);
    let report = run("edge_dummy", &library);
    assert!(!report.passed());
    assert!(has(&report, "the outer ring has no unit at grid place (1, 0)"));
    assert!(has(&report, "has no unit below it"));
}

#[test]
fn missing_corner_dummy_fails() {
    let (plan, mut library) = array(3);
    let index = index_of(&plan, |u| u.row == plan.rows + 1 && u.col == plan.cols + 1);
    remove_unit(&mut library, index);
    let report = run("corner_dummy", &library);
    assert!(has(&report, "the outer ring has no unit"));
}

#[test]
fn missing_active_unit_fails() {
    let (plan, mut library) = array(3);
    remove_unit(&mut library, first_unit_of(&plan, 2));
    let report = run("active_unit", &library);
    assert!(has(&report, "has no unit"));
    assert!(has(&report, "um2 of capm"));
}

#[test]
fn centroid_just_inside_passes_and_just_past_fails() {
    let step = rules::GRID;
    for (name, dx, dy, axis) in [("x", 1, 0, "in x"), ("y", 0, 1, "in y")] {
        let (plan, mut library) = array(3);
        let index = first_unit_of(&plan, 0);
        let inside = 4 * (CENTROID_TOLERANCE - step);
        shift_unit(&mut library, &plan, index, dx * inside, dy * inside);
        let report = run(&format!("inside_{name}"), &library);
        assert!(report.passed(), "{:?}", report.failures);

        let (plan, mut library) = array(3);
        let past = 4 * (CENTROID_TOLERANCE + step);
        shift_unit(&mut library, &plan, index, dx * past, dy * past);
        let report = run(&format!("past_{name}"), &library);
        assert!(has(&report, axis), "{:?}", report.failures);
        assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
    }
}

#[test]
fn unequal_offsets_fail_on_the_larger_axis_in_both_orders() {
    let (small, large) = (4 * 30, 4 * 60);
    for (name, dx, dy, axis) in [("xy", small, large, "in y"), ("yx", large, small, "in x")] {
        let (plan, mut library) = array(3);
        shift_unit(&mut library, &plan, first_unit_of(&plan, 1), dx, dy);
        let report = run(&format!("unequal_{name}"), &library);
        assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
        assert!(has(&report, axis));
        assert_eq!(report.worst_centroid().map(|(_, w)| w.round()), Some(60.0));
    }
}

#[test]
fn worst_capacitor_is_found_in_both_orders() {
    for (name, first, second, worst) in [("ab", 4 * 60, 4 * 20, "CA0"), ("ba", 4 * 20, 4 * 60, "CB0")] {
        let (plan, mut library) = array(3);
        shift_unit(&mut library, &plan, first_unit_of(&plan, 0), first, 0);
        shift_unit(&mut library, &plan, first_unit_of(&plan, 1), second, 0);
        let report = run(&format!("worst_{name}"), &library);
        assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
        let (capacitor, offset) = report.worst_centroid().unwrap();
        assert!(capacitor.starts_with(worst), "{capacitor}");
        assert_eq!(offset.round(), 60.0);
    }
}

#[test]
fn plate_shorted_to_another_net_fails() {
    let (_, mut library) = array(3);
    let top = library.cell_mut(holdcaps::CELL).unwrap();
    let pins: Vec<_> = top.pins.iter().filter(|p| p.layer == Layer::Met3).take(2).cloned().collect();
    top.add(Layer::Met3, pins[0].rect.union(&pins[1].rect));
    let report = run("short", &library);
    assert!(has(&report, "are shorted"));
}

#[test]
fn active_unit_in_the_ring_fails() {
    let (plan, mut library) = array(3);
    let index = index_of(&plan, |u| u.kind == UnitKind::Dummy && u.row == 0 && u.col == 2);
    let top = library.cell_mut(holdcaps::CELL).unwrap();
    let instance = top.instances.iter_mut().find(|i| i.name == format!("U{index}")).unwrap();
    instance.cell = holdcaps::UNIT_CELL.to_string();
    let report = run("ring_active", &library);
    assert!(!report.passed());
    assert!(has(&report, "a unit is active (two signal nets) or a dummy"));
}

fn check_layout(path: &Path, extra: &[&str]) -> Output {
    Command::new(env!("CARGO_BIN_EXE_panramp")).arg("check-layout").arg(path).args(extra).output().unwrap()
}

fn command_fails_with(path: &Path, extra: &[&str]) -> (Option<i32>, String) {
    let output = check_layout(path, extra);
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    print!("{text}");
    assert!(!output.status.success());
    assert!(text.contains("layout check FAIL"), "{text}");
    (output.status.code(), text)
}

fn command_fails(path: &Path) -> String {
    command_fails_with(path, &[]).1
}

#[test]
fn missing_gds_fails() {
    let text = command_fails(&scratch("no_such_file_here"));
    assert!(text.contains("no such GDS file"));
}

#[test]
fn garbled_gds_fails() {
    let path = scratch("garbled");
    std::fs::write(&path, b"this is not a GDS stream\n".repeat(20)).unwrap();
    command_fails(&path);
}

#[test]
fn truncated_gds_fails() {
    let (_, library) = array(1);
    let path = scratch("truncated");
    gds::write(&library, holdcaps::CELL, &path).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    command_fails(&path);
}

#[test]
fn empty_gds_fails() {
    let path = scratch("empty");
    std::fs::write(&path, b"").unwrap();
    command_fails(&path);
}

#[test]
fn drawn_array_passes_through_the_command() {
    let (_, library) = array(3);
    let path = scratch("command_clean");
    gds::write(&library, holdcaps::CELL, &path).unwrap();
    let output = Command::new(env!("CARGO_BIN_EXE_panramp")).arg("check-layout").arg(&path).output().unwrap();
    assert!(output.status.success());
    assert!(String::from_utf8_lossy(&output.stdout).contains("layout check PASS"));
}

const RING_CELL: &str = "rings";
const BOTH: [&str; 2] = ["p:VSS", "n:VDDA"];

/// A p ring on VSS around an n ring on VDDA, each tied to a labelled met1 pad, with a p+
/// diffusion in the n ring and an n+ device and a MIM plate between the rings
struct Rings {
    cell: Cell,
    p_ring: Ring,
}

impl Rings {
    fn new() -> Rings {
        let mut cell = Cell::new(RING_CELL);
        let p_ring = Ring::new(RingKind::P, Rect::new(0, 0, 40_000, 30_000), "VSS").unwrap();
        let n_ring = Ring::new(RingKind::N, Rect::new(5000, 5000, 25_000, 20_000), "VDDA").unwrap();
        for (ring, side, label) in [(&p_ring, Side::Bottom, "VSS"), (&n_ring, Side::Left, "VDDA")] {
            cell.add_all(ring.shapes());
            let tie = ring.tie(side, 10_000, 12_000);
            let pad = tie.iter().find(|s| s.layer == Layer::Met1).unwrap().rect;
            cell.add_all(tie);
            cell.add_pin(label, Layer::Met1, pad);
        }

        // p+ diffusion in its well inside the n ring
        let pdiff = Rect::new(10_000, 10_000, 12_000, 11_000);
        cell.add(Layer::Diff, pdiff);
        cell.add(Layer::Psdm, pdiff.grow(IMPLANT_ENCLOSURE));
        cell.add(Layer::Nwell, pdiff.grow(1000));

        // n+ device and a MIM plate between the rings
        let ndiff = Rect::new(30_000, 10_000, 32_000, 11_000);
        cell.add(Layer::Diff, ndiff);
        cell.add(Layer::Nsdm, ndiff.grow(IMPLANT_ENCLOSURE));
        cell.add(Layer::Poly, Rect::new(30_900, 9800, 31_050, 11_200));
        cell.add(Layer::Met3, Rect::new(27_860, 20_860, 33_140, 26_140));
        cell.add(Layer::Capm, Rect::new(28_000, 21_000, 33_000, 26_000));
        Rings { cell, p_ring }
    }

    /// Write the cell, read it back and check the rings
    fn check(self, name: &str, rings: &[&str]) -> RingReport {
        let path = scratch(name);
        gds::write(&Library { cells: vec![self.cell] }, RING_CELL, &path).unwrap();
        let specs = parse_rings(&rings.iter().map(|r| r.to_string()).collect::<Vec<_>>()).unwrap();
        let report = check_rings(&gds::read_flat(&path, None).unwrap(), &specs);
        print!("{}", report.summary());
        report
    }
}

fn fails_with(report: &RingReport, words: &str) -> bool {
    !report.passed() && report.failures.iter().any(|f| f.contains(words))
}

#[test]
fn drawn_rings_pass() {
    let report = Rings::new().check("rings_clean", &BOTH);
    assert!(report.passed(), "{:?}", report.failures);
    for (ring, net, checked) in [(&report.rings[0], "VSS", 4), (&report.rings[1], "VDDA", 1)] {
        assert_eq!(ring.loops.len(), 1);
        assert!(ring.loops[0].hole.is_some());
        assert_eq!(ring.loops[0].tie, vec![net.to_string()]);
        assert_eq!((ring.inside, ring.checked), (checked, checked));
    }
}

#[test]
fn a_ring_with_a_gap_must_fail() {
    let mut rings = Rings::new();
    let bottom = rings.p_ring.shapes()[0].rect;
    let shape = rings.cell.shapes.iter_mut().find(|s| s.layer == Layer::Tap && s.rect == bottom).unwrap();
    shape.rect = Rect::new(bottom.x0, bottom.y0, 20_000, bottom.y1);
    rings.cell.add(Layer::Tap, Rect::new(20_300, bottom.y0, bottom.x1, bottom.y1));
    let report = rings.check("rings_gap", &BOTH);
    assert!(fails_with(&report, "p ring on VSS: the p+ tap closes no loop"), "{:?}", report.failures);
    assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
}

#[test]
fn ring_tied_to_no_net_fails() {
    let mut rings = Rings::new();
    rings.cell.pins.retain(|p| p.name != "VSS");
    let report = rings.check("rings_untied", &BOTH);
    assert!(fails_with(&report, "p ring on VSS: the ring is tied to no labelled net"), "{:?}", report.failures);
}

#[test]
fn ring_tied_to_the_wrong_net_fails() {
    let report = Rings::new().check("rings_wrong_net", &["p:VDDA", "n:VSS"]);
    assert!(fails_with(&report, "p ring on VDDA: the ring is tied to VSS, not VDDA"), "{:?}", report.failures);
    assert!(fails_with(&report, "n ring on VSS: the ring is tied to VDDA, not VSS"), "{:?}", report.failures);
}

#[test]
fn ring_shorted_to_another_net_fails() {
    let mut rings = Rings::new();
    let pads: Vec<Rect> = rings.cell.pins.iter().map(|p| p.rect).collect();
    rings.cell.add(Layer::Met1, Rect::new(pads[0].x0, pads[0].y0, pads[1].x1, pads[0].y0 + 300));
    rings.cell.add(Layer::Met1, Rect::new(pads[1].x0, pads[0].y0, pads[1].x1, pads[1].y1));
    let report = rings.check("rings_short", &BOTH);
    assert!(fails_with(&report, "the ring reaches VDDA besides VSS"), "{:?}", report.failures);
}

#[test]
fn diffusion_outside_the_p_ring_fails() {
    let mut rings = Rings::new();
    rings.cell.add(Layer::Diff, Rect::new(45_000, 10_000, 46_000, 11_000));
    let report = rings.check("rings_outside", &BOTH);
    assert!(fails_with(&report, "p ring on VSS: 1 of 5 diff, poly and capm shapes lie outside the ring (Diff at (45.000, 10.000) um)"), "{:?}", report.failures);
}

#[test]
fn p_diffusion_outside_the_n_ring_fails() {
    let mut rings = Rings::new();
    let pdiff = Rect::new(30_000, 14_000, 32_000, 15_000);
    rings.cell.add(Layer::Diff, pdiff);
    rings.cell.add(Layer::Psdm, pdiff.grow(IMPLANT_ENCLOSURE));
    let report = rings.check("rings_pdiff_outside", &BOTH);
    assert!(fails_with(&report, "n ring on VDDA: 1 of 2 p+ diff shapes lie outside the ring"), "{:?}", report.failures);
}

#[test]
fn ring_without_its_implant_or_well_fails() {
    for (layer, name) in [(Layer::Psdm, "p"), (Layer::Nwell, "n")] {
        let mut rings = Rings::new();
        let first = rings.cell.shapes.iter().position(|s| s.layer == layer).unwrap();
        let rect = rings.cell.shapes[first].rect;
        rings.cell.shapes[first].rect = Rect::new(rect.x0, rect.y0, (rect.x0 + rect.x1) / 2, rect.y1);
        let report = rings.check(&format!("rings_bare_{name}"), &BOTH);
        assert!(fails_with(&report, &format!("tap shapes are not wholly under {layer:?}")), "{:?}", report.failures);
    }
}

#[test]
fn rings_of_a_missing_or_garbled_file_fail() {
    let (code, text) = command_fails_with(&scratch("no_such_ring_file"), &["--ring", "p:VSS"]);
    assert_eq!(code, Some(2));
    assert!(text.contains("no such GDS file"));

    let path = scratch("garbled_rings");
    std::fs::write(&path, b"this is not a GDS stream\n".repeat(20)).unwrap();
    let (code, _) = command_fails_with(&path, &["--ring", "p:VSS", "--ring", "n:VDDA"]);
    assert_eq!(code, Some(2));
}

#[test]
fn malformed_ring_argument_fails() {
    let (_, library) = array(1);
    let path = scratch("ring_argument");
    gds::write(&library, holdcaps::CELL, &path).unwrap();
    for ring in ["q:VSS", "p", "p:"] {
        let (code, text) = command_fails_with(&path, &["--ring", ring]);
        assert_eq!(code, Some(2), "{text}");
    }
}

fn sizes() -> Sizes {
    Sizes::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes.toml")).unwrap()
}

#[test]
fn ramp_cell_rings_pass() {
    let library = ramp::layout::layout(&sizes(), 3).unwrap();
    let path = scratch("ramp");
    gds::write(&library, ramp::CELL, &path).unwrap();

    let output = check_layout(&path, &["--ring", "p:VSS", "--ring", "n:VDDA"]);
    let text = String::from_utf8_lossy(&output.stdout);
    print!("{text}{}", String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success());
    assert!(text.contains("p ring on VSS") && text.contains("n ring on VDDA"));
    assert!(text.ends_with("layout check PASS\n"));

    // the array checks stay off: the ramp capacitor has no dummies
    let output = check_layout(&path, &[]);
    assert_eq!(output.status.code(), Some(1));
}

const AMU_CHECKS: [&str; 6] = ["--ring", "p:VSS", "--ring", "n:VDDA", "--dummied", "VREF"];

fn slice() -> Slice {
    amu::layout::slice(&sizes()).unwrap()
}

/// Write the library, run the command on it and return whether it passed, with its output
fn run_command(name: &str, library: &Library, top: &str, args: &[&str]) -> (bool, String) {
    let path = scratch(name);
    gds::write(library, top, &path).unwrap();
    let output = check_layout(&path, args);
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    print!("{text}");
    let passed = output.status.success();
    assert_eq!(passed, text.ends_with("layout check PASS\n"), "{text}");
    (passed, text)
}

fn failures(text: &str) -> usize {
    text.lines().filter(|l| l.starts_with("FAIL ")).count()
}

#[test]
fn drawn_amu_slice_and_array_pass() {
    println!("check: the drawn slice and a row of three slices pass the rings and the dummy check");
    let slice = slice();
    let (passed, text) = run_command("amu", &slice.library, amu::CELL, &AMU_CHECKS);
    assert!(passed);
    assert!(text.contains("amu: 2 rows crossed by gates on VREF"));

    let array = amu::layout::array(&slice.library, slice.pitch, 3).unwrap();
    let (passed, text) = run_command("amu_array", &array, amu::ARRAY_CELL, &AMU_CHECKS);
    assert!(passed);
    assert!(text.contains("3 p rings on VSS") && text.contains("3 n rings on VDDA"));
    assert!(text.contains("amu_array: 6 rows crossed by gates on VREF"));
}

#[test]
fn amu_slice_without_its_p_ring_fails() {
    println!("check: the slice with its p ring taken out fails");
    let mut slice = slice();
    let ring = Ring::new(RingKind::P, slice.ring, "VSS").unwrap().shapes();
    let top = slice.library.cell_mut(amu::CELL).unwrap();
    let before = top.shapes.len();
    top.shapes.retain(|s| !ring.contains(s));
    assert_eq!(before - top.shapes.len(), ring.len(), "every shape of the ring is in the slice's cell");
    let (passed, text) = run_command("amu_no_p_ring", &slice.library, amu::CELL, &AMU_CHECKS);
    assert!(!passed);
    assert!(text.contains("FAIL p ring on VSS: the p+ tap closes no loop"));
}

#[test]
fn amu_slice_with_an_open_n_ring_fails() {
    println!("check: the slice with the right side of its n ring's tap taken out fails");
    let mut slice = slice();
    let top = slice.library.cell_mut(amu::CELL).unwrap();
    let nsdm: Vec<Rect> = top.shapes.iter().filter(|s| s.layer == Layer::Nsdm).map(|s| s.rect).collect();
    let side = top
        .shapes
        .iter()
        .filter(|s| s.layer == Layer::Tap && nsdm.iter().any(|n| n.touches(&s.rect)))
        .map(|s| s.rect)
        .max_by_key(|r| r.x0)
        .unwrap();
    assert!(side.height() > side.width(), "the right side is taken");
    top.shapes.retain(|s| !(matches!(s.layer, Layer::Tap | Layer::Licon) && side.contains(&s.rect)));
    let (passed, text) = run_command("amu_open_n_ring", &slice.library, amu::CELL, &AMU_CHECKS);
    assert!(!passed);
    assert!(text.contains("FAIL n ring on VDDA: the n+ tap closes no loop"));
    assert_eq!(failures(&text), 1);
}

/// Take the dummy at one end of a pair row out of the row's cell: its gate's poly, the diffusion
/// from the row's end to the gate's inner edge, and the contacts on them. Returns where the
/// row's diffusion starts in the slice.
fn remove_dummy(slice: &mut Slice, row: &str, left: bool) -> (Nm, Nm) {
    let cell = slice.library.cell_mut(&format!("amu_row_{row}")).unwrap();
    let diffs: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Diff).map(|s| s.rect).collect();
    assert_eq!(diffs.len(), 1, "a pair row is one diffusion");
    let diff = diffs[0];
    let gates = cell.shapes.iter().filter(|s| s.layer == Layer::Poly && s.rect.y0 < diff.y1 && diff.y0 < s.rect.y1).map(|s| s.rect);
    let gate = if left { gates.min_by_key(|g| g.x0) } else { gates.max_by_key(|g| g.x1) }.unwrap();
    let (kept, cut) = if left {
        (Rect::new(gate.x1, diff.y0, diff.x1, diff.y1), Rect::new(diff.x0, diff.y0, gate.x1, diff.y1))
    } else {
        (Rect::new(diff.x0, diff.y0, gate.x0, diff.y1), Rect::new(gate.x0, diff.y0, diff.x1, diff.y1))
    };
    let over_gate = |r: &Rect| r.x0 < gate.x1 && gate.x0 < r.x1;
    let mut gone: Vec<Rect> = cell.shapes.iter().filter(|s| s.layer == Layer::Poly && over_gate(&s.rect)).map(|s| s.rect).collect();
    gone.push(cut);
    cell.shapes.retain(|s| match s.layer {
        Layer::Poly => !over_gate(&s.rect),
        Layer::Licon => !gone.iter().any(|g| g.contains(&s.rect)),
        _ => true,
    });
    cell.shapes.iter_mut().find(|s| s.layer == Layer::Diff).unwrap().rect = kept;

    let top = slice.library.cell(amu::CELL).unwrap();
    let at = top.instances.iter().find(|i| i.name == format!("row_{row}")).unwrap().transform;
    (at.dx + kept.x0, at.dy + kept.y0)
}

fn um(x: Nm) -> f64 {
    x as f64 / 1000.0
}

#[test]
fn amu_pair_row_without_its_left_dummy_fails() {
    println!("check: pair_1 without its left dummy fails and names its left end");
    let mut slice = slice();
    let (x, y) = remove_dummy(&mut slice, "pair_1", true);
    let (passed, text) = run_command("amu_no_left_dummy", &slice.library, amu::CELL, &AMU_CHECKS);
    assert!(!passed);
    assert!(text.contains(&format!("row at ({:.3}, {:.3}) um: 13 gates, no dummy at the left end", um(x), um(y))), "{text}");
    assert!(text.contains(&format!("FAIL VREF: the row at ({:.3}, {:.3}) um has no dummy at its left end", um(x), um(y))));
    assert_eq!(failures(&text), 1);
}

#[test]
fn amu_pair_row_without_its_right_dummy_fails() {
    println!("check: pair_2 without its right dummy fails and names its right end");
    let mut slice = slice();
    let (x, y) = remove_dummy(&mut slice, "pair_2", false);
    let (passed, text) = run_command("amu_no_right_dummy", &slice.library, amu::CELL, &AMU_CHECKS);
    assert!(!passed);
    assert!(text.contains(&format!("row at ({:.3}, {:.3}) um: 13 gates, no dummy at the right end", um(x), um(y))), "{text}");
    assert!(text.contains(&format!("FAIL VREF: the row at ({:.3}, {:.3}) um has no dummy at its right end", um(x), um(y))));
    assert_eq!(failures(&text), 1);
}

#[test]
fn dummy_gate_on_another_net_fails() {
    println!("check: a row whose left dummy's gate is on OTHER, not on its diffusion's TAIL, fails");
    let finger = |left: &str, gate: &str, right: &str, dummy: bool| Finger {
        device: if dummy { "dummy".into() } else { "MA".into() },
        left: left.into(),
        gate: gate.into(),
        right: right.into(),
        w: 2000,
        l: 500,
        dummy,
    };
    let fingers = vec![
        finger("TAIL", "OTHER", "TAIL", true),
        finger("TAIL", "VREF", "D", false),
        finger("D", "VREF", "TAIL", false),
        finger("TAIL", "TAIL", "TAIL", true),
    ];
    let row = mos::row(&RowSpec { name: "pair".into(), flavour: Flavour::NLvt, segments: vec![Segment::new("TAIL", fingers)], low_tracks: vec![] }).unwrap();
    let mut cell = Cell::new("pair");
    cell.add_all(row.shapes.iter().cloned());

    // join the row's TAIL tracks beside it, as a trunk would
    let tails: Vec<Rect> = row.tracks.iter().filter(|t| t.net == "TAIL").map(|t| t.rect()).collect();
    assert_eq!(tails.len(), 2, "TAIL has a source and drain track and a gate track");
    for track in &tails {
        cell.add(Layer::Met2, Rect::new(-2000, track.y0, track.x1, track.y1));
    }
    cell.add(Layer::Met2, Rect::new(-2000, tails[0].y0.min(tails[1].y0), -1500, tails[0].y1.max(tails[1].y1)));
    for net in ["VREF", "OTHER"] {
        let track = row.tracks.iter().find(|t| t.net == net).unwrap();
        cell.add_pin(net, Layer::Met2, track.rect());
    }

    let (passed, text) = run_command("dummy_on_other", &Library { cells: vec![cell] }, "pair", &["--dummied", "VREF"]);
    assert!(!passed);
    assert!(text.contains("has no dummy at its left end; the leftmost gate is on OTHER, another net than the diffusion on both its sides"));
    assert!(text.contains("4 gates, no dummy at the left end"));
    assert_eq!(failures(&text), 1);
}

#[test]
fn dummied_net_without_a_gate_or_label_fails() {
    println!("check: --dummied on a net that no gate carries, or that no label names, fails");
    let slice = slice();
    let (passed, text) = run_command("amu_bus", &slice.library, amu::CELL, &["--dummied", "BUS"]);
    assert!(!passed);
    assert!(text.contains("FAIL BUS: no gate on BUS crosses a diffusion"));
    let (passed, text) = run_command("amu_no_label", &slice.library, amu::CELL, &["--dummied", "NO_SUCH_NET"]);
    assert!(!passed);
    assert!(text.contains("FAIL NO_SUCH_NET: no label of NO_SUCH_NET lies on metal"));
}

#[test]
fn malformed_ring_or_dummied_argument_fails() {
    println!("check: a garbled --ring or --dummied exits with 2");
    let path = scratch("amu_arguments");
    gds::write(&slice().library, amu::CELL, &path).unwrap();
    let cases: [&[&str]; 5] = [
        &["--ring", "p:VSS", "--ring", "n", "--dummied", "VREF"],
        &["--ring", "p:VSS", "--dummied", "p:VSS"],
        &["--dummied", ""],
        &["--dummied", "VREF", "--dummied", "VREF"],
        &["--dummied"],
    ];
    for args in cases {
        let output = check_layout(&path, args);
        let text = String::from_utf8_lossy(&output.stderr);
        println!("{args:?}: exit {:?}, {}", output.status.code(), text.lines().next().unwrap_or(""));
        assert_eq!(output.status.code(), Some(2), "{args:?}: {text}");
    }
}
