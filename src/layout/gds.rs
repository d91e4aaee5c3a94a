//! GDS output and input

use std::collections::{HashMap, HashSet};
use std::path::Path;

use gds21::{GdsArrayRef, GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

use super::geometry::{Library, Nm, Orient, Rect, Shape};
use super::rules::{Layer, DATATYPE_DRAWING, DATATYPE_LABEL, DATATYPE_PIN};

fn boundary(layer: i16, datatype: i16, rect: &Rect) -> Result<GdsElement, String> {
    let p = |x: Nm, y: Nm| -> Result<GdsPoint, String> {
        let x = i32::try_from(x).map_err(|_| format!("coordinate {x} nm does not fit GDS"))?;
        let y = i32::try_from(y).map_err(|_| format!("coordinate {y} nm does not fit GDS"))?;
        Ok(GdsPoint::new(x, y))
    };
    let xy = vec![
        p(rect.x0, rect.y0)?,
        p(rect.x1, rect.y0)?,
        p(rect.x1, rect.y1)?,
        p(rect.x0, rect.y1)?,
        p(rect.x0, rect.y0)?,
    ];
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy, ..Default::default() }))
}

fn text(string: &str, layer: i16, texttype: i16, x: Nm, y: Nm) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: string.to_string(),
        layer,
        texttype,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

/// The library as GDS, in 1 nm database units
pub fn to_gds(library: &Library, name: &str) -> Result<GdsLibrary, String> {
    let mut gds = GdsLibrary::new(name);
    gds.units = GdsUnits::new(1e-3, 1e-9);
    for cell in &library.cells {
        let mut structure = GdsStruct::new(cell.name.clone());
        for shape in &cell.shapes {
            let (layer, datatype) = shape.layer.gds();
            structure.elems.push(boundary(layer, datatype, &shape.rect)?);
        }
        for pin in &cell.pins {
            let (layer, _) = pin.layer.gds();
            let (cx2, cy2) = pin.rect.centre2();
            structure.elems.push(boundary(layer, DATATYPE_PIN, &pin.rect)?);
            structure.elems.push(text(&pin.name, layer, DATATYPE_PIN, cx2 / 2, cy2 / 2));
            structure.elems.push(text(&pin.name, layer, DATATYPE_LABEL, cx2 / 2, cy2 / 2));
        }
        for label in &cell.labels {
            let (layer, _) = label.layer.gds();
            let (cx2, cy2) = label.rect.centre2();
            structure.elems.push(text(&label.name, layer, DATATYPE_LABEL, cx2 / 2, cy2 / 2));
        }
        for instance in &cell.instances {
            let t = &instance.transform;
            let strans = match t.orient {
                Orient::N => None,
                Orient::S => Some(GdsStrans { angle: Some(180.0), ..Default::default() }),
                Orient::FS => Some(GdsStrans { reflected: true, ..Default::default() }),
                Orient::FN => Some(GdsStrans { reflected: true, angle: Some(180.0), ..Default::default() }),
            };
            structure.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: instance.cell.clone(),
                xy: GdsPoint::new(t.dx as i32, t.dy as i32),
                strans,
                ..Default::default()
            }));
        }
        gds.structs.push(structure);
    }
    Ok(gds)
}

pub fn write(library: &Library, name: &str, path: &Path) -> Result<(), String> {
    to_gds(library, name)?
        .save(path)
        .map_err(|e| format!("cannot write {}: {e}", path.display()))
}

/// A text on a metal, as read back
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: Layer,
    pub x: Nm,
    pub y: Nm,
    /// Levels of placement between the label and the cell read, 0 for the cell's own
    pub depth: usize,
}

/// One placement of a watched cell, with the extent of what it draws in the top's coordinates
#[derive(Clone, Debug, PartialEq)]
pub struct Placed {
    pub cell: String,
    pub extent: Rect,
}

/// Cells whose placements are noted as the top is read
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Watch {
    /// Flattened with the rest, each placement taking the extent of its flattened shapes
    pub flattened: Vec<String>,
    /// Left unflattened, each placement taking the extent of every boundary, path and box that
    /// the cell and its subcells draw, on any layer and of any outline
    pub boxed: Vec<String>,
}

/// One cell's drawing layers and labels, flattened
#[derive(Clone, Debug, Default, PartialEq)]
pub struct FlatLayout {
    pub cell: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    /// Placements of the watched cells, in the order read
    pub placed: Vec<Placed>,
}

/// Integer rotation and reflection matrix with a shift, for cells placed at right angles
#[derive(Clone, Copy, Debug)]
struct Placement {
    m: [[i64; 2]; 2],
    dx: i64,
    dy: i64,
}

impl Placement {
    fn identity() -> Placement {
        Placement { m: [[1, 0], [0, 1]], dx: 0, dy: 0 }
    }

    fn point(&self, x: i64, y: i64) -> (i64, i64) {
        (self.m[0][0] * x + self.m[0][1] * y + self.dx, self.m[1][0] * x + self.m[1][1] * y + self.dy)
    }

    fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point(rect.x0, rect.y0);
        let (xb, yb) = self.point(rect.x1, rect.y1);
        Rect::new(xa, ya, xb, yb)
    }

    fn after(&self, inner: &Placement) -> Placement {
        let mut m = [[0; 2]; 2];
        for (i, row) in m.iter_mut().enumerate() {
            for (j, value) in row.iter_mut().enumerate() {
                *value = self.m[i][0] * inner.m[0][j] + self.m[i][1] * inner.m[1][j];
            }
        }
        let (dx, dy) = self.point(inner.dx, inner.dy);
        Placement { m, dx, dy }
    }

    fn from_gds(xy: &GdsPoint, strans: &Option<GdsStrans>) -> Result<Placement, String> {
        let mut m = [[1, 0], [0, 1]];
        if let Some(strans) = strans {
            if strans.mag.is_some_and(|mag| mag != 1.0) {
                return Err("a magnified cell placement is not supported".to_string());
            }
            if strans.abs_mag || strans.abs_angle {
                return Err("absolute magnification or angle is not supported".to_string());
            }
            if strans.reflected {
                m = [[1, 0], [0, -1]];
            }
            let angle = strans.angle.unwrap_or(0.0);
            let quarter = (angle / 90.0).round();
            if (angle - quarter * 90.0).abs() > 1e-9 {
                return Err(format!("a placement at {angle} degrees is not at a right angle"));
            }
            let (c, s) = match (quarter as i64).rem_euclid(4) {
                0 => (1, 0),
                1 => (0, 1),
                2 => (-1, 0),
                _ => (0, -1),
            };
            let rotation = [[c, -s], [s, c]];
            m = Placement { m: rotation, dx: 0, dy: 0 }.after(&Placement { m, dx: 0, dy: 0 }).m;
        }
        Ok(Placement { m, dx: xy.x as i64, dy: xy.y as i64 })
    }
}

fn rect_of(xy: &[GdsPoint]) -> Option<Rect> {
    let points: Vec<(i64, i64)> = xy.iter().map(|p| (p.x as i64, p.y as i64)).collect();
    let closed = match points.as_slice() {
        [first, .., last] if first == last => &points[..points.len() - 1],
        _ => &points[..],
    };
    if closed.len() != 4 {
        return None;
    }
    let xs: HashSet<i64> = closed.iter().map(|p| p.0).collect();
    let ys: HashSet<i64> = closed.iter().map(|p| p.1).collect();
    if xs.len() != 2 || ys.len() != 2 {
        return None;
    }
    for k in 0..4 {
        let (a, b) = (closed[k], closed[(k + 1) % 4]);
        if a.0 != b.0 && a.1 != b.1 {
            return None;
        }
    }
    let (x0, x1) = (*xs.iter().min().unwrap(), *xs.iter().max().unwrap());
    let (y0, y1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
    Some(Rect::new(x0, y0, x1, y1))
}

/// Bounding box of a list of points
fn points_box(xy: &[GdsPoint]) -> Option<Rect> {
    let first = xy.first()?;
    let start = Rect::new(first.x as i64, first.y as i64, first.x as i64, first.y as i64);
    Some(xy.iter().fold(start, |b, p| b.union(&Rect::new(p.x as i64, p.y as i64, p.x as i64, p.y as i64))))
}

/// Origin of every element of an array placement
fn array_points(a: &GdsArrayRef) -> Result<Vec<GdsPoint>, String> {
    let (cols, rows) = (a.cols as i64, a.rows as i64);
    if cols < 1 || rows < 1 {
        return Err(format!("array of {} by {} cells", a.cols, a.rows));
    }
    let origin = (a.xy[0].x as i64, a.xy[0].y as i64);
    let col_step = ((a.xy[1].x as i64 - origin.0) / cols, (a.xy[1].y as i64 - origin.1) / cols);
    let row_step = ((a.xy[2].x as i64 - origin.0) / rows, (a.xy[2].y as i64 - origin.1) / rows);
    let mut points = Vec::new();
    for i in 0..cols {
        for j in 0..rows {
            let x = origin.0 + i * col_step.0 + j * row_step.0;
            let y = origin.1 + i * col_step.1 + j * row_step.1;
            points.push(GdsPoint::new(x as i32, y as i32));
        }
    }
    Ok(points)
}

/// Read a GDS file and flatten one cell, or the only top cell where `cell` is None
pub fn read_flat(path: &Path, cell: Option<&str>) -> Result<FlatLayout, String> {
    read_watching(path, cell, &Watch::default())
}

/// Read and flatten as `read_flat` does, noting the placements of the watched cells and leaving
/// the boxed ones unflattened
pub fn read_watching(path: &Path, cell: Option<&str>, watch: &Watch) -> Result<FlatLayout, String> {
    if !path.is_file() {
        return Err(format!("{}: no such GDS file", path.display()));
    }
    let gds = GdsLibrary::load(path).map_err(|e| format!("{}: not a readable GDS file ({e})", path.display()))?;
    let dbu_nm = gds.units.db_unit() * 1e9;
    if (dbu_nm - 1.0).abs() > 1e-6 {
        return Err(format!("{}: database unit is {dbu_nm} nm; 1 nm is expected", path.display()));
    }
    let structs: HashMap<&str, &GdsStruct> = gds.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let top = match cell {
        Some(name) => name.to_string(),
        None => {
            let placed: HashSet<&str> = gds
                .structs
                .iter()
                .flat_map(|s| s.elems.iter())
                .filter_map(|e| match e {
                    GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
                    GdsElement::GdsArrayRef(r) => Some(r.name.as_str()),
                    _ => None,
                })
                .collect();
            let tops: Vec<&str> = gds.structs.iter().map(|s| s.name.as_str()).filter(|n| !placed.contains(n)).collect();
            match tops.as_slice() {
                [one] => one.to_string(),
                [] => return Err(format!("{}: holds no cell", path.display())),
                many => return Err(format!("{}: has several top cells ({}); name one", path.display(), many.join(", "))),
            }
        }
    };
    if watch.boxed.contains(&top) {
        return Err(format!("{}: the top cell {top} cannot be left unread", path.display()));
    }
    let mut flat = FlatLayout { cell: top.clone(), ..FlatLayout::default() };
    let mut reader = Reader { structs, watch, extents: HashMap::new() };
    reader.flatten(&top, &Placement::identity(), &mut flat, 0)?;
    Ok(flat)
}

struct Reader<'a> {
    structs: HashMap<&'a str, &'a GdsStruct>,
    watch: &'a Watch,
    /// Extents of the boxed cells and their subcells, once found
    extents: HashMap<String, Option<Rect>>,
}

impl<'a> Reader<'a> {
    fn structure(&self, name: &str) -> Result<&'a GdsStruct, String> {
        self.structs.get(name).copied().ok_or_else(|| format!("cell {name} is placed but not in the file"))
    }

    /// Flatten one placement of a cell, or only note its extent where the cell is boxed
    fn place(&mut self, name: &str, at: &Placement, flat: &mut FlatLayout, depth: usize) -> Result<(), String> {
        if self.watch.boxed.iter().any(|b| b == name) {
            let extent = self.extent(name, depth)?.ok_or_else(|| format!("cell {name} draws nothing, so it has no extent"))?;
            flat.placed.push(Placed { cell: name.to_string(), extent: at.rect(&extent) });
            return Ok(());
        }
        let first = flat.shapes.len();
        self.flatten(name, at, flat, depth)?;
        if self.watch.flattened.iter().any(|w| w == name) {
            let extent = flat.shapes[first..]
                .iter()
                .map(|s| s.rect)
                .reduce(|a, b| a.union(&b))
                .ok_or_else(|| format!("cell {name} draws nothing on a layer that this reader knows, so it has no extent"))?;
            flat.placed.push(Placed { cell: name.to_string(), extent });
        }
        Ok(())
    }

    /// Extent of a cell's boundaries, paths and boxes and those of its subcells, on every layer
    fn extent(&mut self, name: &str, depth: usize) -> Result<Option<Rect>, String> {
        if let Some(known) = self.extents.get(name) {
            return Ok(*known);
        }
        if depth > 32 {
            return Err(format!("cell {name} is nested more than 32 deep"));
        }
        let structure = self.structure(name)?;
        let mut extent: Option<Rect> = None;
        let mut add = |rect: Option<Rect>| {
            if let Some(rect) = rect {
                extent = Some(extent.map_or(rect, |e| e.union(&rect)));
            }
        };
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => add(points_box(&b.xy)),
                GdsElement::GdsBox(b) => add(points_box(&b.xy)),
                GdsElement::GdsPath(p) => {
                    // grow by half the width and the longer extension, which covers every end style
                    let half = p.width.unwrap_or(0).unsigned_abs() as Nm / 2;
                    let extension = p.begin_extn.unwrap_or(0).max(p.end_extn.unwrap_or(0)).max(0) as Nm;
                    add(points_box(&p.xy).map(|b| b.grow(half + extension)));
                }
                GdsElement::GdsStructRef(r) => {
                    let at = Placement::from_gds(&r.xy, &r.strans).map_err(|e| format!("cell {name}: {e}"))?;
                    add(self.extent(&r.name, depth + 1)?.map(|inner| at.rect(&inner)));
                }
                GdsElement::GdsArrayRef(a) => {
                    let inner = self.extent(&a.name, depth + 1)?;
                    for point in array_points(a).map_err(|e| format!("cell {name}: {e}"))? {
                        let at = Placement::from_gds(&point, &a.strans).map_err(|e| format!("cell {name}: {e}"))?;
                        add(inner.map(|inner| at.rect(&inner)));
                    }
                }
                _ => {}
            }
        }
        self.extents.insert(name.to_string(), extent);
        Ok(extent)
    }

    fn flatten(&mut self, name: &str, at: &Placement, flat: &mut FlatLayout, depth: usize) -> Result<(), String> {
        if depth > 32 {
            return Err(format!("cell {name} is nested more than 32 deep"));
        }
        let structure = self.structure(name)?;
        for element in &structure.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    let layer = match Layer::from_gds(b.layer, b.datatype) {
                        Some(layer) => layer,
                        None => continue,
                    };
                    let rect = rect_of(&b.xy).ok_or_else(|| {
                        format!("cell {name}: a {layer:?} boundary is not a rectangle, which this reader does not take")
                    })?;
                    let (xa, ya) = at.point(rect.x0, rect.y0);
                    let (xb, yb) = at.point(rect.x1, rect.y1);
                    flat.shapes.push(Shape { layer, rect: Rect::new(xa, ya, xb, yb) });
                }
                GdsElement::GdsTextElem(t) => {
                    if t.texttype != DATATYPE_PIN && t.texttype != DATATYPE_LABEL && t.texttype != DATATYPE_DRAWING {
                        continue;
                    }
                    if let Some(layer) = Layer::metal_from_gds_number(t.layer) {
                        let (x, y) = at.point(t.xy.x as i64, t.xy.y as i64);
                        flat.labels.push(Label { text: t.string.clone(), layer, x, y, depth });
                    }
                }
                GdsElement::GdsStructRef(r) => {
                    let inner = Placement::from_gds(&r.xy, &r.strans).map_err(|e| format!("cell {name}: {e}"))?;
                    self.place(&r.name, &at.after(&inner), flat, depth + 1)?;
                }
                GdsElement::GdsArrayRef(a) => {
                    for point in array_points(a).map_err(|e| format!("cell {name}: {e}"))? {
                        let inner = Placement::from_gds(&point, &a.strans).map_err(|e| format!("cell {name}: {e}"))?;
                        self.place(&a.name, &at.after(&inner), flat, depth + 1)?;
                    }
                }
                GdsElement::GdsPath(p) => {
                    if Layer::from_gds(p.layer, p.datatype).is_some() {
                        return Err(format!("cell {name}: paths are not read; draw rectangles"));
                    }
                }
                _ => {}
            }
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::layout::geometry::{Cell, Transform};

    #[test]
    fn written_layout_reads_back_flat() {
        let mut unit = Cell::new("unit");
        unit.add(Layer::Met3, Rect::new(0, 0, 1000, 500));
        let mut top = Cell::new("top");
        top.place("u0", "unit", Transform::shift(2000, 0));
        top.place("u1", "unit", Transform { orient: Orient::FN, dx: 0, dy: 0 });
        top.place("u2", "unit", Transform { orient: Orient::FS, dx: 0, dy: 0 });
        top.add_pin("A", Layer::Met4, Rect::new(0, 0, 400, 400));
        let library = Library { cells: vec![top, unit] };
        let path = std::env::temp_dir().join(format!("panramp-gds-{}.gds", std::process::id()));
        write(&library, "test", &path).unwrap();
        let flat = read_flat(&path, None).unwrap();
        std::fs::remove_file(&path).unwrap();
        let mut expected = library.flatten("top").unwrap();
        let mut read = flat.shapes.clone();
        let key = |s: &Shape| (s.layer, s.rect.x0, s.rect.y0, s.rect.x1, s.rect.y1);
        expected.sort_by_key(key);
        read.sort_by_key(key);
        assert_eq!(read, expected);
        assert_eq!(flat.cell, "top");
        assert!(flat.labels.iter().any(|l| l.text == "A" && l.layer == Layer::Met4 && (l.x, l.y) == (200, 200)));
    }

    /// A top that places a cell of rectangles and a block drawn with a bent polygon and a path,
    /// which places a turned subcell of its own
    fn top_with_a_block(path: &Path) {
        let mut unit = Cell::new("unit");
        unit.add(Layer::Met3, Rect::new(0, 0, 1000, 500));
        let mut top = Cell::new("top");
        top.place("u0", "unit", Transform::shift(2000, 0));
        top.place("b0", "block", Transform { orient: Orient::FS, dx: 10_000, dy: 0 });
        let mut gds = to_gds(&Library { cells: vec![top, unit] }, "test").unwrap();

        let (met1, drawing) = Layer::Met1.gds();
        let bent = GdsPoint::vec(&[(0, 0), (3000, 0), (3000, 1000), (1000, 1000), (1000, 2000), (0, 2000), (0, 0)]);
        let mut block = GdsStruct::new("block");
        block.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: met1, datatype: drawing, xy: bent, ..Default::default() }));
        block.elems.push(GdsElement::GdsPath(gds21::GdsPath {
            layer: met1,
            datatype: drawing,
            xy: GdsPoint::vec(&[(0, 3000), (2000, 3000)]),
            width: Some(200),
            ..Default::default()
        }));
        block.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "inv".into(),
            xy: GdsPoint::new(5000, 0),
            strans: Some(GdsStrans { angle: Some(90.0), ..Default::default() }),
            ..Default::default()
        }));
        let mut inv = GdsStruct::new("inv");
        let notched = GdsPoint::vec(&[(0, 0), (400, 0), (400, 300), (200, 300), (200, 600), (0, 600), (0, 0)]);
        inv.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: met1, datatype: drawing, xy: notched, ..Default::default() }));
        gds.structs.push(block);
        gds.structs.push(inv);
        gds.save(path).unwrap();
    }

    #[test]
    fn boxed_cell_is_read_as_its_extent_only() {
        println!("check: a block of polygons and paths is read as its extent and never flattened");
        let path = std::env::temp_dir().join(format!("panramp-gds-boxed-{}.gds", std::process::id()));
        top_with_a_block(&path);
        let plain = read_flat(&path, None);
        let watch = Watch { flattened: vec!["unit".into()], boxed: vec!["block".into()] };
        let watched = read_watching(&path, None, &watch);
        std::fs::remove_file(&path).unwrap();

        let error = plain.unwrap_err();
        assert!(error.contains("cell block: a Met1 boundary is not a rectangle"), "{error}");
        let flat = watched.unwrap();
        assert_eq!(flat.shapes.len(), 1, "only the unit is flattened");

        // the path's half width takes the block from x -100 to 5000 and y 0 to 3100, and the
        // placement mirrors it about x and shifts it by 10 um
        let expected = vec![
            Placed { cell: "unit".into(), extent: Rect::new(2000, 0, 3000, 500) },
            Placed { cell: "block".into(), extent: Rect::new(9900, -3100, 15_000, 0) },
        ];
        assert_eq!(flat.placed, expected);
    }

    #[test]
    fn boxed_cell_missing_from_the_file_fails() {
        let mut top = Cell::new("top");
        top.add(Layer::Met3, Rect::new(0, 0, 1000, 500));
        top.place("b0", "block", Transform::shift(0, 0));
        let path = std::env::temp_dir().join(format!("panramp-gds-noblock-{}.gds", std::process::id()));
        write(&Library { cells: vec![top] }, "test", &path).unwrap();
        let read = read_watching(&path, Some("top"), &Watch { flattened: vec![], boxed: vec!["block".into()] });
        std::fs::remove_file(&path).unwrap();
        assert_eq!(read.unwrap_err(), "cell block is placed but not in the file");
    }

    #[test]
    fn rectangles_are_recognised() {
        let square = GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (0, 10), (0, 0)]);
        assert_eq!(rect_of(&square), Some(Rect::new(0, 0, 10, 10)));
        let bent = GdsPoint::vec(&[(0, 0), (10, 0), (10, 10), (5, 10), (5, 5), (0, 5), (0, 0)]);
        assert_eq!(rect_of(&bent), None);
        let twisted = GdsPoint::vec(&[(0, 0), (10, 10), (10, 0), (0, 10), (0, 0)]);
        assert_eq!(rect_of(&twisted), None);
    }

    #[test]
    fn right_angle_placements_compose() {
        let quarter = Placement::from_gds(&GdsPoint::new(10, 0), &Some(GdsStrans { angle: Some(90.0), ..Default::default() })).unwrap();
        assert_eq!(quarter.point(1, 0), (10, 1));
        let mirrored = Placement::from_gds(&GdsPoint::new(0, 0), &Some(GdsStrans { reflected: true, angle: Some(90.0), ..Default::default() })).unwrap();
        assert_eq!(mirrored.point(0, 1), (1, 0));
        assert!(Placement::from_gds(&GdsPoint::new(0, 0), &Some(GdsStrans { angle: Some(45.0), ..Default::default() })).is_err());
    }
}
