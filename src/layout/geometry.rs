//! Layout geometry

use super::rules::Layer;
pub use super::units::Nm;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: Nm,
    pub y0: Nm,
    pub x1: Nm,
    pub y1: Nm,
}

impl Rect {
    pub fn new(xa: Nm, ya: Nm, xb: Nm, yb: Nm) -> Rect {
        Rect {
            x0: xa.min(xb),
            y0: ya.min(yb),
            x1: xa.max(xb),
            y1: ya.max(yb),
        }
    }

    pub fn centred(cx: Nm, cy: Nm, width: Nm, height: Nm) -> Rect {
        Rect::new(cx - width / 2, cy - height / 2, cx - width / 2 + width, cy - height / 2 + height)
    }

    pub fn width(&self) -> Nm {
        self.x1 - self.x0
    }

    pub fn height(&self) -> Nm {
        self.y1 - self.y0
    }

    pub fn area(&self) -> i128 {
        self.width() as i128 * self.height() as i128
    }

    /// Centre, doubled so that it stays an integer
    pub fn centre2(&self) -> (Nm, Nm) {
        (self.x0 + self.x1, self.y0 + self.y1)
    }

    pub fn grow(&self, by: Nm) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }

    pub fn translate(&self, dx: Nm, dy: Nm) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }

    /// True where the two share area or an edge, which joins them on one layer
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
            && (self.x0 < other.x1 && other.x0 < self.x1 || self.y0 < other.y1 && other.y0 < self.y1)
    }

    pub fn contains(&self, other: &Rect) -> bool {
        self.x0 <= other.x0 && self.y0 <= other.y0 && other.x1 <= self.x1 && other.y1 <= self.y1
    }

    pub fn contains_point(&self, x: Nm, y: Nm) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }

    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(
            self.x0.min(other.x0),
            self.y0.min(other.y0),
            self.x1.max(other.x1),
            self.y1.max(other.y1),
        )
    }
}

/// Orientation of a placed cell, as the LEF and DEF name it
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Orient {
    N,
    S,
    FN,
    FS,
}

/// An orientation followed by a shift
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Transform {
    pub orient: Orient,
    pub dx: Nm,
    pub dy: Nm,
}

impl Transform {
    pub fn shift(dx: Nm, dy: Nm) -> Transform {
        Transform { orient: Orient::N, dx, dy }
    }

    pub fn point(&self, x: Nm, y: Nm) -> (Nm, Nm) {
        let (x, y) = match self.orient {
            Orient::N => (x, y),
            Orient::S => (-x, -y),
            Orient::FN => (-x, y),
            Orient::FS => (x, -y),
        };
        (x + self.dx, y + self.dy)
    }

    pub fn rect(&self, rect: &Rect) -> Rect {
        let (xa, ya) = self.point(rect.x0, rect.y0);
        let (xb, yb) = self.point(rect.x1, rect.y1);
        Rect::new(xa, ya, xb, yb)
    }

    /// This transform applied after `inner`
    pub fn after(&self, inner: &Transform) -> Transform {
        let (dx, dy) = self.point(inner.dx, inner.dy);
        let orient = match (self.orient, inner.orient) {
            (Orient::N, o) | (o, Orient::N) => o,
            (Orient::S, Orient::S) | (Orient::FN, Orient::FN) | (Orient::FS, Orient::FS) => Orient::N,
            (Orient::S, Orient::FN) | (Orient::FN, Orient::S) => Orient::FS,
            (Orient::S, Orient::FS) | (Orient::FS, Orient::S) => Orient::FN,
            (Orient::FN, Orient::FS) | (Orient::FS, Orient::FN) => Orient::S,
        };
        Transform { orient, dx, dy }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: Layer,
    pub rect: Rect,
}

/// A port: its name, drawn as pin and label on one metal in the top cell
#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub transform: Transform,
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Cell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub pins: Vec<Pin>,
    /// Names of inner nets, drawn as text on metal already in place
    pub labels: Vec<Pin>,
    pub instances: Vec<Instance>,
}

impl Cell {
    pub fn new(name: impl Into<String>) -> Cell {
        Cell { name: name.into(), ..Cell::default() }
    }

    pub fn add(&mut self, layer: Layer, rect: Rect) {
        self.shapes.push(Shape { layer, rect });
    }

    pub fn add_all(&mut self, shapes: impl IntoIterator<Item = Shape>) {
        self.shapes.extend(shapes);
    }

    /// Draw a pin: the metal itself and the port on it
    pub fn add_pin(&mut self, name: impl Into<String>, layer: Layer, rect: Rect) {
        self.add(layer, rect);
        self.pins.push(Pin { name: name.into(), layer, rect });
    }

    /// Name an inner net where its metal lies, without making it a port
    pub fn add_label(&mut self, name: impl Into<String>, layer: Layer, rect: Rect) {
        self.labels.push(Pin { name: name.into(), layer, rect });
    }

    pub fn place(&mut self, name: impl Into<String>, cell: &str, transform: Transform) {
        self.instances.push(Instance { name: name.into(), cell: cell.to_string(), transform });
    }
}

/// A top cell with the cells that it places
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Library {
    pub cells: Vec<Cell>,
}

impl Library {
    pub fn cell(&self, name: &str) -> Option<&Cell> {
        self.cells.iter().find(|c| c.name == name)
    }

    pub fn cell_mut(&mut self, name: &str) -> Option<&mut Cell> {
        self.cells.iter_mut().find(|c| c.name == name)
    }

    /// Every shape of a cell and its subcells, in the cell's own coordinates
    pub fn flatten(&self, top: &str) -> Result<Vec<Shape>, String> {
        let mut shapes = Vec::new();
        self.flatten_into(top, &Transform::shift(0, 0), &mut shapes, 0)?;
        Ok(shapes)
    }

    fn flatten_into(&self, name: &str, at: &Transform, out: &mut Vec<Shape>, depth: usize) -> Result<(), String> {
        if depth > 32 {
            return Err(format!("cell {name} places itself"));
        }
        let cell = self.cell(name).ok_or_else(|| format!("cell {name} is placed but not defined"))?;
        for shape in &cell.shapes {
            out.push(Shape { layer: shape.layer, rect: at.rect(&shape.rect) });
        }
        for instance in &cell.instances {
            self.flatten_into(&instance.cell, &at.after(&instance.transform), out, depth + 1)?;
        }
        Ok(())
    }

    /// Shift a top cell's own shapes, pins and instances so that its lower left corner is the origin
    pub fn move_to_origin(&mut self, top: &str) -> Result<(), String> {
        let bbox = self.bounding_box(top)?;
        let cell = self.cell_mut(top).ok_or_else(|| format!("no cell {top}"))?;
        for shape in cell.shapes.iter_mut() {
            shape.rect = shape.rect.translate(-bbox.x0, -bbox.y0);
        }
        for pin in cell.pins.iter_mut() {
            pin.rect = pin.rect.translate(-bbox.x0, -bbox.y0);
        }
        for instance in cell.instances.iter_mut() {
            instance.transform.dx -= bbox.x0;
            instance.transform.dy -= bbox.y0;
        }
        Ok(())
    }

    pub fn bounding_box(&self, top: &str) -> Result<Rect, String> {
        let shapes = self.flatten(top)?;
        let mut shapes = shapes.iter();
        let first = shapes.next().ok_or_else(|| format!("cell {top} is empty"))?.rect;
        Ok(shapes.fold(first, |bbox, s| bbox.union(&s.rect)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn touching_needs_a_shared_edge() {
        let a = Rect::new(0, 0, 10, 10);
        assert!(a.touches(&Rect::new(10, 0, 20, 10)));
        assert!(a.touches(&Rect::new(5, 5, 20, 20)));
        assert!(!a.touches(&Rect::new(10, 10, 20, 20)));
        assert!(!a.touches(&Rect::new(11, 0, 20, 10)));
    }

    #[test]
    fn transforms_compose() {
        let inner = Transform { orient: Orient::FN, dx: 5, dy: 0 };
        let outer = Transform { orient: Orient::S, dx: 100, dy: 50 };
        let both = outer.after(&inner);
        let (x, y) = inner.point(1, 2);
        assert_eq!(outer.point(x, y), both.point(1, 2));
        assert_eq!(both.orient, Orient::FS);
    }

    #[test]
    fn flatten_places_subcells() {
        let mut unit = Cell::new("unit");
        unit.add(Layer::Met3, Rect::new(0, 0, 10, 10));
        let mut top = Cell::new("top");
        top.place("u0", "unit", Transform::shift(100, 0));
        top.place("u1", "unit", Transform { orient: Orient::S, dx: 0, dy: 0 });
        let library = Library { cells: vec![top, unit] };
        let shapes = library.flatten("top").unwrap();
        assert_eq!(shapes[0].rect, Rect::new(100, 0, 110, 10));
        assert_eq!(shapes[1].rect, Rect::new(-10, -10, 0, 0));
        assert!(Library::default().flatten("top").is_err());
    }
}
