//! Table reader and interpolation

use std::fs;
use std::path::Path;

use super::COLUMNS;

/// Relative tolerance within which a length or drain voltage matches a table's own
const MATCH: f64 = 1e-9;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Against {
    Vgs,
    GmId,
    /// Current density ID/W, which rises with VGS
    IdW,
}

/// Rows of one length and drain voltage, in rising VGS
#[derive(Clone, Debug)]
struct Curve {
    length: f64,
    vds: f64,
    rows: Vec<Vec<f64>>,
}

#[derive(Clone, Debug)]
pub struct Table {
    pub device: String,
    pub corner: String,
    pub temp: i32,
    curves: Vec<Curve>,
}

fn column_index(name: &str) -> Result<usize, String> {
    COLUMNS
        .iter()
        .position(|c| *c == name || c.split('(').next() == Some(name))
        .ok_or_else(|| format!("no column {name}; the columns are {}", COLUMNS.join(", ")))
}

/// The two neighbours of `value` in sorted `grid` and the weight of the upper one
fn bracket(grid: &[f64], value: f64, what: &str) -> Result<(usize, usize, f64), String> {
    let (first, last) = (grid[0], grid[grid.len() - 1]);
    let near = |a: f64, b: f64| (a - b).abs() <= MATCH * a.abs().max(b.abs()).max(1e-12);
    if let Some(k) = grid.iter().position(|g| near(*g, value)) {
        return Ok((k, k, 0.0));
    }
    if value < first || value > last {
        return Err(format!("{what} {value:e} is outside the tables' {first:e} to {last:e}"));
    }
    let upper = grid.iter().position(|g| *g > value).unwrap();
    let lower = upper - 1;
    Ok((lower, upper, (value - grid[lower]) / (grid[upper] - grid[lower])))
}

/// Columns that change exponentially with VGS and VDS: currents, conductances, their ratio, fT
/// and capacitance
const GEOMETRIC: [usize; 6] = [3, 4, 5, 7, 8, 10];

/// Interpolate between two values: geometrically for a geometric column whose values are both
/// positive, and linearly otherwise
fn blend(a: f64, b: f64, weight: f64, geometric: bool) -> f64 {
    if weight == 0.0 {
        a
    } else if geometric && a > 0.0 && b > 0.0 {
        (a.ln() * (1.0 - weight) + b.ln() * weight).exp()
    } else {
        a + (b - a) * weight
    }
}

impl Table {
    /// Read tables/DEVICE/CORNER_TEMP.csv under `folder`
    pub fn load(folder: &Path, device: &str, corner: &str, temp: i32) -> Result<Table, String> {
        let device_folder = folder.join(device);
        if !device_folder.is_dir() {
            return Err(format!("no tables for device {device} in {}", folder.display()));
        }
        let path = device_folder.join(format!("{corner}_{temp}.csv"));
        if !path.is_file() {
            let mut have: Vec<String> = fs::read_dir(&device_folder)
                .map_err(|e| e.to_string())?
                .filter_map(|e| e.ok())
                .filter_map(|e| e.file_name().to_str().and_then(|n| n.strip_suffix(".csv")).map(str::to_string))
                .collect();
            have.sort();
            return Err(format!("no table of {device} at corner {corner}, {temp} C; there are {}", have.join(", ")));
        }
        let text = fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
        Table::parse(&text, device, corner, temp).map_err(|e| format!("{}: {e}", path.display()))
    }

    pub fn parse(text: &str, device: &str, corner: &str, temp: i32) -> Result<Table, String> {
        let mut lines = text.lines().enumerate().filter(|(_, l)| !l.starts_with('#') && !l.trim().is_empty());
        let (_, header) = lines.next().ok_or("the table is empty")?;
        let names: Vec<&str> = header.split(',').map(str::trim).collect();
        if names != COLUMNS {
            return Err(format!("the header is {header}, not {}", COLUMNS.join(",")));
        }
        let mut curves: Vec<Curve> = Vec::new();
        for (number, line) in lines {
            let values: Vec<f64> = line
                .split(',')
                .map(|v| v.trim().parse::<f64>())
                .collect::<Result<_, _>>()
                .map_err(|e| format!("line {}: {e}", number + 1))?;
            if values.len() != COLUMNS.len() || values.iter().any(|v| !v.is_finite()) {
                return Err(format!("line {}: expected {} finite numbers", number + 1, COLUMNS.len()));
            }
            let (length, vds) = (values[0], values[1]);
            match curves.last_mut() {
                Some(curve) if curve.length == length && curve.vds == vds => {
                    if values[2] <= curve.rows.last().unwrap()[2] {
                        return Err(format!("line {}: VGS does not rise", number + 1));
                    }
                    curve.rows.push(values);
                }
                _ => {
                    if curves.iter().any(|c| c.length == length && c.vds == vds) {
                        return Err(format!("line {}: the rows of L {length:e}, VDS {vds} are split", number + 1));
                    }
                    curves.push(Curve { length, vds, rows: vec![values] });
                }
            }
        }
        if curves.is_empty() {
            return Err("the table has no rows".to_string());
        }
        let table = Table { device: device.to_string(), corner: corner.to_string(), temp, curves };
        let (lengths, drains) = (table.lengths(), table.drain_voltages());
        for &length in &lengths {
            for &vds in &drains {
                match table.curve(length, vds) {
                    Some(curve) if curve.rows.len() >= 2 => {}
                    _ => return Err(format!("the curve of L {length:e}, VDS {vds} is missing or has one row")),
                }
            }
        }
        Ok(table)
    }

    pub fn lengths(&self) -> Vec<f64> {
        let mut values: Vec<f64> = self.curves.iter().map(|c| c.length).collect();
        values.sort_by(f64::total_cmp);
        values.dedup();
        values
    }

    pub fn drain_voltages(&self) -> Vec<f64> {
        let mut values: Vec<f64> = self.curves.iter().map(|c| c.vds).collect();
        values.sort_by(f64::total_cmp);
        values.dedup();
        values
    }

    fn curve(&self, length: f64, vds: f64) -> Option<&Curve> {
        self.curves.iter().find(|c| c.length == length && c.vds == vds)
    }

    /// `column` at `x` on one curve, with x a VGS, a gm/ID or an ID/W. Against gm/ID, only the part of
    /// the curve from its gm/ID peak towards strong inversion is used, where gm/ID falls.
    fn on_curve(curve: &Curve, column: usize, against: Against, x: f64) -> Result<f64, String> {
        let axis = match against {
            Against::Vgs => 2,
            Against::GmId => 6,
            Against::IdW => 3,
        };
        let peak = match against {
            Against::Vgs | Against::IdW => 0,
            Against::GmId => (0..curve.rows.len()).fold(0, |best, k| if curve.rows[k][6] > curve.rows[best][6] { k } else { best }),
        };
        let rows = &curve.rows[peak..];
        let points: Vec<(f64, f64)> = rows.iter().map(|r| (r[axis], r[column])).collect();
        if against == Against::GmId && points.windows(2).any(|w| w[1].0 >= w[0].0) {
            return Err(format!("gm/ID does not fall steadily past its peak at L {:e}, VDS {}", curve.length, curve.vds));
        }
        if against == Against::IdW && points.windows(2).any(|w| w[1].0 <= w[0].0) {
            return Err(format!("ID/W does not rise steadily with VGS at L {:e}, VDS {}", curve.length, curve.vds));
        }
        let (low, high) = points.iter().fold((f64::MAX, f64::MIN), |(lo, hi), p| (lo.min(p.0), hi.max(p.0)));
        if x < low || x > high {
            let name = match against {
                Against::Vgs => "VGS",
                Against::GmId => "gm/ID",
                Against::IdW => "ID/W",
            };
            return Err(format!("{name} {x} is outside the curve's {low:.4} to {high:.4} at L {:e}, VDS {}", curve.length, curve.vds));
        }
        for pair in points.windows(2) {
            let ((x0, y0), (x1, y1)) = (pair[0], pair[1]);
            if (x0 <= x && x <= x1) || (x1 <= x && x <= x0) {
                let weight = if x1 == x0 { 0.0 } else { (x - x0) / (x1 - x0) };
                return Ok(blend(y0, y1, weight, GEOMETRIC.contains(&column)));
            }
        }
        Ok(points[0].1)
    }

    /// `column` at length `length` (m) and drain voltage `vds`, where VGS or gm/ID is `x`.
    /// A length or drain voltage between two of the tables' own is interpolated linearly;
    /// one outside them is refused.
    pub fn value(&self, length: f64, vds: f64, column: &str, against: Against, x: f64) -> Result<f64, String> {
        let column = column_index(column)?;
        let lengths = self.lengths();
        let drains = self.drain_voltages();
        let (l0, l1, wl) = bracket(&lengths, length, "L")?;
        let (v0, v1, wv) = bracket(&drains, vds, "VDS")?;
        let at = |l: usize, v: usize| -> Result<f64, String> {
            let curve = self.curve(lengths[l], drains[v]).expect("every curve was checked on reading");
            Table::on_curve(curve, column, against, x)
        };
        let geometric = GEOMETRIC.contains(&column);
        let low = if wv > 0.0 { blend(at(l0, v0)?, at(l0, v1)?, wv, geometric) } else { at(l0, v0)? };
        if wl == 0.0 {
            return Ok(low);
        }
        let high = if wv > 0.0 { blend(at(l1, v0)?, at(l1, v1)?, wv, geometric) } else { at(l1, v0)? };
        Ok(blend(low, high, wl, geometric))
    }
}
