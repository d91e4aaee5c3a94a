//! Analog ring of a tiled top

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use gds21::{GdsBoundary, GdsElement, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use panramp::cells::{Inputs, Views, CELLS};
use panramp::checks::rings::{check_rings_around, parse_rings, Analog, RingReport};
use panramp::layout::gds;
use panramp::layout::geometry::{Cell, Library, Nm, Rect, Transform};
use panramp::layout::guard::{Ring, RingKind, Side, RING_TAP_WIDTH};
use panramp::layout::rules::{Layer, IMPLANT_ENCLOSURE};
use panramp::size::sizes::Sizes;

const TOP: &str = "dac10_3ch";
const SEQUENCER: &str = "sequencer";
const ENCLOSE: [&str; 3] = ["ramp", "holdcaps", "amu_array"];

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("top_check");
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(format!("{name}.gds"))
}

/// Draw a p ring on VSS with its tie pad and label into a cell
fn add_ring(cell: &mut Cell, outer: Rect) {
    let ring = Ring::new(RingKind::P, outer, "VSS").unwrap();
    cell.add_all(ring.shapes());
    let tie = ring.tie(Side::Bottom, outer.x0 + 2000, outer.x0 + 4000);
    let pad = tie.iter().find(|s| s.layer == Layer::Met1).unwrap().rect;
    cell.add_all(tie);
    cell.add_pin("VSS", Layer::Met1, pad);
}

/// An analog cell with its own p ring around an n+ device and a MIM plate, as the real cells
/// have
fn analog_cell(name: &str, width: Nm, height: Nm) -> Cell {
    let mut cell = Cell::new(name);
    add_ring(&mut cell, Rect::new(0, 0, width, height));
    let diff = Rect::new(3000, 3000, 5000, 4000);
    cell.add(Layer::Diff, diff);
    cell.add(Layer::Nsdm, diff.grow(IMPLANT_ENCLOSURE));
    cell.add(Layer::Poly, Rect::new(3900, 2800, 4050, 4200));
    cell.add(Layer::Met3, Rect::new(7860, 7860, 13_140, 13_140));
    cell.add(Layer::Capm, Rect::new(8000, 8000, 13_000, 13_000));
    cell
}

/// The tap of one side of a ring, as `Ring::shapes` draws it
fn side_of(outer: Rect, side: Side) -> Rect {
    let w = RING_TAP_WIDTH;
    match side {
        Side::Bottom => Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + w),
        Side::Top => Rect::new(outer.x0, outer.y1 - w, outer.x1, outer.y1),
        Side::Left => Rect::new(outer.x0, outer.y0 + w, outer.x0 + w, outer.y1 - w),
        Side::Right => Rect::new(outer.x1 - w, outer.y0 + w, outer.x1, outer.y1 - w),
    }
}

/// The sequencer as the flow writes it: a routed block of polygons that places a standard cell
fn sequencer_structs() -> Vec<GdsStruct> {
    let polygon = |layer: Layer, points: &[(i32, i32)]| {
        let (layer, datatype) = layer.gds();
        GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: GdsPoint::vec(points), ..Default::default() })
    };
    let mut block = GdsStruct::new(SEQUENCER);
    block.elems.push(polygon(Layer::Met1, &[(0, 0), (10_000, 0), (10_000, 3000), (4000, 3000), (4000, 8000), (0, 8000), (0, 0)]));
    block.elems.push(GdsElement::GdsStructRef(GdsStructRef {
        name: "sky130_fd_sc_hd__inv_1".into(),
        xy: GdsPoint::new(6000, 7000),
        strans: Some(GdsStrans { reflected: true, ..Default::default() }),
        ..Default::default()
    }));
    let mut inverter = GdsStruct::new("sky130_fd_sc_hd__inv_1");
    inverter.elems.push(polygon(Layer::Diff, &[(0, 0), (900, 0), (900, 600), (450, 600), (450, 1000), (0, 1000), (0, 0)]));
    inverter.elems.push(polygon(Layer::Li, &[(100, 100), (800, 100), (800, 300), (300, 300), (300, 900), (100, 900), (100, 100)]));
    vec![block, inverter]
}

/// A top that places the three analog cells inside one p ring on VSS and the sequencer outside
/// it. Each field can be changed to break the top in one way.
struct Top {
    /// Outer edge of the analog ring's tap
    ring: Rect,
    /// The ring is drawn in the top's own shapes, ahead of the cells, or else in a cell placed
    /// after them
    ring_first: bool,
    /// Side of the analog ring that is left out
    open: Option<Side>,
    /// Other closed p rings on VSS drawn in the top
    extra_rings: Vec<Rect>,
    cells: Vec<(&'static str, Nm, Nm)>,
    sequencer: Option<(Nm, Nm)>,
}

impl Top {
    fn new() -> Top {
        Top {
            ring: Rect::new(0, 0, 92_000, 25_000),
            ring_first: true,
            open: None,
            extra_rings: Vec::new(),
            cells: vec![("ramp", 2000, 2000), ("holdcaps", 25_000, 2000), ("amu_array", 48_000, 2000)],
            sequencer: Some((100_000, 0)),
        }
    }

    fn move_cell(mut self, name: &str, x: Nm, y: Nm) -> Top {
        self.cells.iter_mut().find(|c| c.0 == name).unwrap().1 = x;
        self.cells.iter_mut().find(|c| c.0 == name).unwrap().2 = y;
        self
    }

    fn library(&self) -> Library {
        let mut guard = Cell::new("analog_guard");
        add_ring(&mut guard, self.ring);
        if let Some(side) = self.open {
            let gone = side_of(self.ring, side);
            guard.shapes.retain(|s| !(matches!(s.layer, Layer::Tap | Layer::Licon) && gone.contains(&s.rect)));
        }
        for outer in &self.extra_rings {
            add_ring(&mut guard, *outer);
        }

        let mut top = Cell::new(TOP);
        if self.ring_first {
            top.shapes = guard.shapes.clone();
            top.pins = guard.pins.clone();
        }
        for (name, x, y) in &self.cells {
            top.place(format!("x_{name}"), name, Transform::shift(*x, *y));
        }
        if let Some((x, y)) = self.sequencer {
            top.place("x_sequencer", SEQUENCER, Transform::shift(x, y));
        }
        let mut cells = vec![top];
        if !self.ring_first {
            cells[0].place("x_guard", "analog_guard", Transform::shift(0, 0));
            cells.push(guard);
        }

        // tile the AMU row from two slices, each in its own ring
        let mut array = Cell::new("amu_array");
        array.place("slice_0", "amu", Transform::shift(0, 0));
        array.place("slice_1", "amu", Transform::shift(21_000, 0));
        cells.extend([analog_cell("ramp", 20_000, 20_000), analog_cell("holdcaps", 20_000, 20_000), array, analog_cell("amu", 20_000, 20_000)]);
        Library { cells }
    }

    /// Write the top with the sequencer's structures merged in, as the tiler does
    fn write(&self, name: &str) -> PathBuf {
        let path = scratch(name);
        let mut library = gds::to_gds(&self.library(), "test").unwrap();
        library.structs.extend(sequencer_structs());
        library.save(&path).unwrap();
        path
    }

    fn check(&self, name: &str) -> RingReport {
        check_with(&self.write(name), &ENCLOSE, &[SEQUENCER])
    }
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn check_with(path: &PathBuf, enclose: &[&str], outside: &[&str]) -> RingReport {
    let rings = parse_rings(&names(&["p:VSS"])).unwrap();
    let analog = Analog::new(&names(enclose), &names(outside), &rings).unwrap();
    let flat = gds::read_watching(path, Some(TOP), &analog.watch()).unwrap();
    let report = check_rings_around(&flat, &rings, &analog);
    print!("{}", report.summary());
    report
}

fn fails_with(report: &RingReport, words: &str) -> bool {
    !report.passed() && report.failures.iter().any(|f| f.contains(words))
}

#[test]
fn tiled_top_passes() {
    println!("check: the three cells inside the analog ring and the sequencer outside it pass");
    for ring_first in [true, false] {
        let top = Top { ring_first, ..Top::new() };
        let report = top.check(&format!("good_{ring_first}"));
        assert!(report.passed(), "{:?}", report.failures);
        let ring = &report.rings[0];
        assert_eq!(ring.loops.len(), 5, "the analog ring and the rings of ramp, holdcaps and two slices");
        let analog = ring.analog.as_ref().unwrap();
        assert_eq!((analog.held, analog.placed, analog.clear, analog.outside), (3, 3, 1, 1));
        let hole = ring.loops[analog.ring.unwrap()].hole.unwrap();
        assert_eq!(hole, top.ring.grow(-RING_TAP_WIDTH));
        assert_eq!(ring.inside, ring.checked);
        assert!(report.summary().contains("holding 3 of 3 placements of ramp, holdcaps and amu_array, with 1 of 1 placements of sequencer clear of it"));
    }
}

#[test]
fn sequencer_polygons_are_never_flattened() {
    println!("check: the sequencer's polygons fail the rectangle reader but not the top check");
    let path = Top::new().write("polygons");
    let plain = gds::read_flat(&path, Some(TOP)).unwrap_err();
    assert!(plain.contains("is not a rectangle"), "{plain}");

    let report = check_with(&path, &ENCLOSE, &[SEQUENCER]);
    assert!(report.passed(), "{:?}", report.failures);
    let analog = Analog::new(&names(&ENCLOSE), &names(&[SEQUENCER]), &parse_rings(&names(&["p:VSS"])).unwrap()).unwrap();
    let flat = gds::read_watching(&path, Some(TOP), &analog.watch()).unwrap();
    let sequencer = flat.placed.iter().find(|p| p.cell == SEQUENCER).unwrap();
    assert_eq!(sequencer.extent, Rect::new(100_000, 0, 110_000, 8000));
    assert_eq!(flat.placed.iter().filter(|p| p.cell == "amu_array").count(), 1);
}

#[test]
fn ring_with_a_missing_side_fails() {
    for (side, words) in [
        (Side::Right, "(the p+ tap is open on its right side from (92.000, 0.500) to (92.000, 24.500) um)"),
        (Side::Top, "(the p+ tap is open on its top side from (0.500, 24.500) to (91.500, 24.500) um)"),
    ] {
        for ring_first in [true, false] {
            println!("check: the analog ring without its {side:?} side fails, drawn first: {ring_first}");
            let top = Top { open: Some(side), ring_first, ..Top::new() };
            let report = top.check(&format!("open_{side:?}_{ring_first}"));
            assert!(fails_with(&report, "p ring on VSS: the analog ring has a gap, so no loop holds ramp, holdcaps and amu_array"), "{:?}", report.failures);
            assert!(fails_with(&report, words), "{:?}", report.failures);
            assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
        }
    }
}

#[test]
fn analog_cell_outside_the_ring_fails() {
    for ring_first in [true, false] {
        println!("check: amu_array placed beside the ring fails and is named, drawn first: {ring_first}");
        let top = Top { ring_first, sequencer: Some((100_000, 40_000)), ..Top::new() }.move_cell("amu_array", 100_000, 2000);
        let report = top.check(&format!("amu_outside_{ring_first}"));
        assert!(fails_with(&report, "p ring on VSS: amu_array lies outside the analog ring, at (99.875, 1.875) um"), "{:?}", report.failures);
        assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
        assert_eq!(report.rings[0].analog.as_ref().unwrap().held, 2);
    }
}

#[test]
fn analog_cell_across_the_ring_fails() {
    println!("check: amu_array placed across the ring's right side fails");
    let top = Top { sequencer: Some((0, 40_000)), ..Top::new() }.move_cell("amu_array", 70_000, 2000);
    let report = top.check("amu_across");
    assert!(fails_with(&report, "p ring on VSS: amu_array lies partly outside the analog ring"), "{:?}", report.failures);
}

/// The analog ring around two of the cells and a second ring around the third, on either side
/// and drawn before or after the cells: the ring with two is the analog ring, and the third cell
/// is named
#[test]
fn ring_holding_more_cells_is_the_analog_ring_in_both_orders() {
    let cases = [
        ("amu_array", (100_000, 2000), Rect::new(98_000, 0, 143_000, 25_000)),
        ("amu_array", (-45_000, 2000), Rect::new(-47_000, 0, -2000, 25_000)),
        ("ramp", (100_000, 2000), Rect::new(98_000, 0, 124_000, 25_000)),
        ("ramp", (-24_000, 2000), Rect::new(-26_000, 0, -2000, 25_000)),
    ];
    for (cell, (x, y), other) in cases {
        for ring_first in [true, false] {
            println!("check: {cell} in a ring of its own at x = {} um fails, drawn first: {ring_first}", other.x0 / 1000);
            let top = Top { ring_first, extra_rings: vec![other], sequencer: Some((0, 40_000)), ..Top::new() }.move_cell(cell, x, y);
            let report = top.check(&format!("two_rings_{cell}_{}_{ring_first}", other.x0));
            let words = format!("{cell} lies outside the analog ring");
            assert!(fails_with(&report, &words), "{:?}", report.failures);
            assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
            let ring = &report.rings[0];
            let analog = ring.analog.as_ref().unwrap();
            assert_eq!(analog.held, 2);
            assert_eq!(ring.loops[analog.ring.unwrap()].hole, Some(top.ring.grow(-RING_TAP_WIDTH)));
        }
    }
}

#[test]
fn sequencer_inside_or_across_the_ring_fails() {
    println!("check: the sequencer inside a ring drawn around it too fails");
    let top = Top { ring: Rect::new(0, 0, 115_000, 25_000), sequencer: Some((100_000, 2000)), ..Top::new() };
    let report = top.check("sequencer_inside");
    assert!(fails_with(&report, "p ring on VSS: sequencer lies inside the analog ring, at (100.000, 2.000) um"), "{:?}", report.failures);
    assert_eq!(report.failures.len(), 1, "{:?}", report.failures);

    println!("check: the sequencer across the ring's right side fails");
    let top = Top { sequencer: Some((90_000, 20_000)), ..Top::new() };
    let report = top.check("sequencer_across");
    assert!(fails_with(&report, "p ring on VSS: sequencer overlaps the analog ring, at (90.000, 20.000) um"), "{:?}", report.failures);
    assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
}

#[test]
fn cell_never_placed_fails() {
    println!("check: --enclose or --outside on a cell that the top never places fails");
    let path = Top::new().write("unplaced");
    let report = check_with(&path, &["ramp", "holdcaps", "amu_array", "bias"], &[SEQUENCER]);
    assert!(fails_with(&report, "bias is never placed in dac10_3ch"), "{:?}", report.failures);
    assert_eq!(report.failures.len(), 1, "{:?}", report.failures);

    let path = Top { sequencer: None, ..Top::new() }.write("no_sequencer");
    let report = check_with(&path, &ENCLOSE, &[SEQUENCER]);
    assert!(fails_with(&report, "sequencer is never placed in dac10_3ch"), "{:?}", report.failures);

    let report = check_with(&path, &["bias"], &[]);
    assert!(fails_with(&report, "bias is never placed in dac10_3ch"), "{:?}", report.failures);
    assert_eq!(report.failures.len(), 1, "{:?}", report.failures);
}

#[test]
fn analog_ring_tied_to_nothing_fails() {
    println!("check: the analog ring without its VSS label fails and is named as the analog ring");
    let mut library = Top::new().library();
    library.cell_mut(TOP).unwrap().pins.clear();
    let path = scratch("untied");
    let mut gds = gds::to_gds(&library, "test").unwrap();
    gds.structs.extend(sequencer_structs());
    gds.save(&path).unwrap();
    let report = check_with(&path, &ENCLOSE, &[SEQUENCER]);
    assert!(fails_with(&report, "p ring 1 of 5 on VSS (the analog ring): the ring is tied to no labelled net"), "{:?}", report.failures);
}

fn check_layout(path: &PathBuf, args: &[&str]) -> (Option<i32>, String) {
    let output: Output = Command::new(env!("CARGO_BIN_EXE_panramp")).arg("check-layout").arg(path).args(args).output().unwrap();
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    print!("{text}");
    (output.status.code(), text)
}

const COMMAND: [&str; 12] = ["--cell", TOP, "--ring", "p:VSS", "--enclose", "ramp", "--enclose", "holdcaps", "--enclose", "amu_array", "--outside", SEQUENCER];

#[test]
fn command_passes_a_good_top_and_fails_a_broken_one() {
    println!("check: the command passes the tiled top");
    let (code, text) = check_layout(&Top::new().write("command_good"), &COMMAND);
    assert_eq!(code, Some(0), "{text}");
    assert!(text.ends_with("layout check PASS\n"));

    println!("check: the command fails the top whose ring lacks its right side");
    let (code, text) = check_layout(&Top { open: Some(Side::Right), ..Top::new() }.write("command_open"), &COMMAND);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("FAIL p ring on VSS: the analog ring has a gap"));
    assert!(text.ends_with("layout check FAIL\n"));

    println!("check: the command fails the top with amu_array outside the ring");
    let (code, text) = check_layout(&Top::new().move_cell("amu_array", 100_000, 30_000).write("command_outside"), &COMMAND);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("FAIL p ring on VSS: amu_array lies outside the analog ring"));
    assert!(text.ends_with("layout check FAIL\n"));
}

#[test]
fn misused_enclose_or_outside_is_refused() {
    let path = Top::new().write("arguments");
    let cases: [(&[&str], &str); 5] = [
        (&["--enclose", "ramp"], "--enclose needs --ring KIND:NET"),
        (&["--dummied", "VREF", "--enclose", "ramp"], "--enclose needs --ring KIND:NET"),
        (&["--ring", "p:VSS", "--outside", SEQUENCER], "--outside needs --enclose"),
        (&["--ring", "p:VSS", "--enclose", "ramp", "--enclose", "ramp"], "--enclose ramp is given twice"),
        (&["--ring", "p:VSS", "--enclose", "ramp", "--outside", "ramp"], "cell ramp is given to both --enclose and --outside"),
    ];
    for (args, words) in cases {
        println!("check: {args:?} is refused");
        let (code, text) = check_layout(&path, args);
        assert_eq!(code, Some(2), "{text}");
        assert!(text.contains(words) && text.contains("layout check FAIL"), "{text}");
    }
}

#[test]
fn built_cells_tiled_in_one_ring_pass() {
    println!("check: the built ramp, holdcaps and amu_array, tiled in a row inside one ring, pass through the command");
    let sizes = Sizes::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("sizes.toml")).unwrap();
    let inputs = Inputs { sizes: &sizes, sizes_file: Path::new("sizes.toml"), channels: 3 };
    let mut built: Vec<Views> = Vec::new();
    for (name, build) in CELLS {
        println!("building {name}");
        let views = build(&inputs, &built).unwrap();
        built.push(views);
    }

    // gather every cell once
    let mut library = Library::default();
    for views in &built {
        for cell in &views.library.cells {
            match library.cell(&cell.name) {
                Some(known) => assert_eq!(known, cell, "two builds draw {} differently", cell.name),
                None => library.cells.push(cell.clone()),
            }
        }
    }

    // place the cells 5 um apart and draw the ring 3 um around them
    let mut top = Cell::new(TOP);
    let mut x = 0;
    let mut row: Option<Rect> = None;
    for name in ENCLOSE {
        let bbox = library.bounding_box(name).unwrap();
        let at = Transform::shift(x - bbox.x0, -bbox.y0);
        top.place(format!("x_{name}"), name, at);
        let placed = at.rect(&bbox);
        row = Some(row.map_or(placed, |r| r.union(&placed)));
        x = placed.x1 + 5000;
    }
    let outer = row.unwrap().grow(3000 + RING_TAP_WIDTH);
    add_ring(&mut top, outer);
    top.place("x_sequencer", SEQUENCER, Transform::shift(outer.x1 + 5000, 0));
    library.cells.insert(0, top);

    let path = scratch("built_cells");
    let mut gds = gds::to_gds(&library, "test").unwrap();
    gds.structs.extend(sequencer_structs());
    gds.save(&path).unwrap();
    let (code, text) = check_layout(&path, &COMMAND);
    assert_eq!(code, Some(0), "{text}");
    assert!(text.contains("holding 3 of 3 placements of ramp, holdcaps and amu_array, with 1 of 1 placements of sequencer clear of it"));
    assert!(text.ends_with("layout check PASS\n"));
}

#[test]
fn ports_meeting_under_other_names_name_the_top_net_by_its_own_pin() {
    // the ramp generator's RAMP and the row's BUS on one wire, as in the real top
    let mut library = Top::new().library();
    let wire = Rect::new(21_000, 15_000, 49_000, 15_400);
    library.cell_mut("ramp").unwrap().add_pin("RAMP", Layer::Met2, Rect::new(19_000, 15_000, 20_000, 15_400));
    library.cell_mut("amu_array").unwrap().add_pin("BUS", Layer::Met2, Rect::new(0, 13_000, 1000, 13_400));
    library.cell_mut(TOP).unwrap().add(Layer::Met2, wire);
    library.cell_mut(TOP).unwrap().add_pin("bus", Layer::Met2, Rect::new(30_000, 15_000, 31_000, 15_400));
    let path = scratch("renamed_ports");
    let mut gds_library = gds::to_gds(&library, "test").unwrap();
    gds_library.structs.extend(sequencer_structs());
    gds_library.save(&path).unwrap();

    println!("check: the top with RAMP and BUS on one net passes the top check");
    let (code, text) = check_layout(&path, &COMMAND);
    assert_eq!(code, Some(0), "{text}");

    println!("check: two pins of the top itself on one net are still a short");
    library.cell_mut(TOP).unwrap().add_pin("ramp", Layer::Met2, Rect::new(40_000, 15_000, 41_000, 15_400));
    let path = scratch("renamed_ports_shorted");
    let mut gds_library = gds::to_gds(&library, "test").unwrap();
    gds_library.structs.extend(sequencer_structs());
    gds_library.save(&path).unwrap();
    let (code, text) = check_layout(&path, &COMMAND);
    assert_eq!(code, Some(1), "{text}");
    assert!(text.contains("nets bus and ramp are shorted"), "{text}");
}
