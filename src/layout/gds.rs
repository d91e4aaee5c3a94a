//! GDS output and input

use std::collections::{HashMap, HashSet};
use std::path::Path;

use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};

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
}

/// One cell's drawing layers and labels, flattened
#[derive(Clone, Debug, Default, PartialEq)]
pub struct FlatLayout {
    pub cell: String,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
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

/// Read a GDS file and flatten one cell, or the only top cell where `cell` is None
pub fn read_flat(path: &Path, cell: Option<&str>) -> Result<FlatLayout, String> {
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
    let mut flat = FlatLayout { cell: top.clone(), ..FlatLayout::default() };
    flatten(&structs, &top, &Placement::identity(), &mut flat, 0)?;
    Ok(flat)
}

fn flatten(
    structs: &HashMap<&str, &GdsStruct>,
    name: &str,
    at: &Placement,
    flat: &mut FlatLayout,
    depth: usize,
) -> Result<(), String> {
    if depth > 32 {
        return Err(format!("cell {name} is nested more than 32 deep"));
    }
    let structure = structs.get(name).ok_or_else(|| format!("cell {name} is placed but not in the file"))?;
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
                    flat.labels.push(Label { text: t.string.clone(), layer, x, y });
                }
            }
            GdsElement::GdsStructRef(r) => {
                let inner = Placement::from_gds(&r.xy, &r.strans).map_err(|e| format!("cell {name}: {e}"))?;
                flatten(structs, &r.name, &at.after(&inner), flat, depth + 1)?;
            }
            GdsElement::GdsArrayRef(a) => {
                let (cols, rows) = (a.cols as i64, a.rows as i64);
                if cols < 1 || rows < 1 {
                    return Err(format!("cell {name}: array of {} by {} cells", a.cols, a.rows));
                }
                let origin = (a.xy[0].x as i64, a.xy[0].y as i64);
                let col_step = ((a.xy[1].x as i64 - origin.0) / cols, (a.xy[1].y as i64 - origin.1) / cols);
                let row_step = ((a.xy[2].x as i64 - origin.0) / rows, (a.xy[2].y as i64 - origin.1) / rows);
                for i in 0..cols {
                    for j in 0..rows {
                        let x = origin.0 + i * col_step.0 + j * row_step.0;
                        let y = origin.1 + i * col_step.1 + j * row_step.1;
                        let point = GdsPoint::new(x as i32, y as i32);
                        let inner = Placement::from_gds(&point, &a.strans).map_err(|e| format!("cell {name}: {e}"))?;
                        flatten(structs, &a.name, &at.after(&inner), flat, depth + 1)?;
                    }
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
