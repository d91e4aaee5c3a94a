//! Layout check on drawn and damaged arrays

use std::path::PathBuf;
use std::process::Command;

use panramp::cells::holdcaps::{self, Plan, PlacedUnit};
use panramp::checks::layout::{check, Report, CENTROID_TOLERANCE};
use panramp::layout::geometry::{Library, Nm, Rect};
use panramp::layout::gds;
use panramp::layout::mim::UnitKind;
use panramp::layout::rules::{self, Layer};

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

fn command_fails(path: &std::path::Path) -> String {
    let output = Command::new(env!("CARGO_BIN_EXE_panramp")).arg("check-layout").arg(path).output().unwrap();
    assert!(!output.status.success());
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    assert!(text.contains("layout check FAIL"), "{text}");
    text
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
