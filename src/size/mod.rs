//! Sizing of the ramp generator from the gm/ID tables

pub mod amu;
pub mod limits;
pub mod ramp;
pub mod sizes;

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::sync::{Arc, Mutex};

use crate::layout::mim;
use crate::spec::{Corner, Spec};
use sizes::{Capacitor, Device, Sizes};
use crate::tables::reader::{Against, Table};

/// The kit's lvt devices that the sizers draw their analog devices from
pub const NMOS: &str = "nfet_01v8_lvt";
pub const PMOS: &str = "pfet_01v8_lvt";

/// A device corner of the kit's models and a temperature
pub const TYPICAL: (&str, i32) = ("tt", 27);

/// Tables of one corner and temperature, loaded as asked
pub struct Tables {
    folder: PathBuf,
    corner: String,
    temp: i32,
    loaded: BTreeMap<String, Table>,
}

/// One table point: a device at a length, drain voltage and gm/ID (or VGS)
#[derive(Clone, Debug)]
pub struct Point {
    pub device: String,
    pub l_um: f64,
    pub vds: f64,
    pub vgs: f64,
    pub gm_id: f64,
    pub density: f64,
    pub gds_density: f64,
    pub cgg_density: f64,
    pub label: String,
}

impl Tables {
    pub fn new(folder: &Path, corner: &str, temp: i32) -> Tables {
        Tables { folder: folder.to_path_buf(), corner: corner.to_string(), temp, loaded: BTreeMap::new() }
    }

    fn table(&mut self, device: &str) -> Result<&Table, String> {
        if !self.loaded.contains_key(device) {
            let table = Table::load(&self.folder, device, &self.corner, self.temp)?;
            self.loaded.insert(device.to_string(), table);
        }
        Ok(&self.loaded[device])
    }

    fn point(&mut self, device: &str, l_um: f64, vds: f64, against: Against, x: f64) -> Result<Point, String> {
        let (corner, temp) = (self.corner.clone(), self.temp);
        let table = self.table(device)?;
        let length = l_um * 1e-6;
        let value = |column: &str| table.value(length, vds, column, against, x);
        let point = Point {
            device: device.to_string(),
            l_um,
            vds,
            vgs: value("VGS")?,
            gm_id: value("gm/ID")?,
            density: value("ID/W")?,
            gds_density: value("gds/W")?,
            cgg_density: value("Cgg/W")?,
            label: String::new(),
        };
        let label = format!(
            "{device} {corner}_{temp} L={l_um}u VDS={vds:.3} VGS={:.3} gm/ID={:.2}",
            point.vgs, point.gm_id
        );
        Ok(Point { label, ..point })
    }

    /// The point where gm/ID is `gm_id`
    pub fn at_gm_id(&mut self, device: &str, l_um: f64, vds: f64, gm_id: f64) -> Result<Point, String> {
        self.point(device, l_um, vds, Against::GmId, gm_id)
    }

    /// The point where VGS is `vgs`
    pub fn at_vgs(&mut self, device: &str, l_um: f64, vds: f64, vgs: f64) -> Result<Point, String> {
        self.point(device, l_um, vds, Against::Vgs, vgs)
    }

    /// The point where the current density is `density`
    pub fn at_density(&mut self, device: &str, l_um: f64, vds: f64, density: f64) -> Result<Point, String> {
        self.point(device, l_um, vds, Against::IdW, density)
    }

    /// A diode-connected device at `density`: VDS equals VGS
    pub fn diode(&mut self, device: &str, l_um: f64, density: f64) -> Result<Point, String> {
        let mut vds = 0.5;
        let mut point = self.at_density(device, l_um, vds, density)?;
        for _ in 0..20 {
            if (point.vgs - vds).abs() < 1e-4 {
                break;
            }
            vds = point.vgs.clamp(0.05, 1.2);
            point = self.at_density(device, l_um, vds, density)?;
        }
        Ok(point)
    }
}

/// Finger width that devices are drawn near: the tables' own width, so that each finger falls in
/// the model bin and width that the tables were swept in
pub const FINGER_UM: f64 = 10.0;
const MIN_FINGER_UM: f64 = 0.42;

/// The kit's resistance of a res_high_po of width w and length l, in ohms
pub fn high_po_ohms(w_um: f64, l_um: f64) -> f64 {
    let weff = w_um - 0.001 - 0.0672 * (0.69 - w_um).max(0.0);
    325.0 * (l_um + 0.247) / weff + 345.8312 / (weff + 0.1558)
}

pub fn round_um(value: f64) -> f64 {
    (value * 100.0).round() / 100.0
}

pub fn fingers_for(w_um: f64) -> u32 {
    (w_um / FINGER_UM).round().max(1.0) as u32
}

/// A device placed on its predicted operating point
#[allow(clippy::too_many_arguments)]
pub fn device(
    tables: &mut Tables,
    name: &str,
    cell: &str,
    model: &str,
    nodes: [&str; 4],
    w_um: f64,
    l_um: f64,
    fingers: u32,
    id: f64,
    vds: f64,
) -> Result<Device, String> {
    let w_um = round_um(w_um.max(MIN_FINGER_UM * fingers as f64));
    let density = id / (w_um * 1e-6);
    let point = tables
        .at_density(model, l_um, vds.clamp(0.05, 1.2), density)
        .map_err(|e| format!("device {name}: {e}"))?;
    let gm = point.gm_id * id;
    let ro = 1.0 / (point.gds_density * w_um * 1e-6);
    Ok(Device {
        name: name.to_string(),
        cell: cell.to_string(),
        model: model.to_string(),
        drain: nodes[0].to_string(),
        gate: nodes[1].to_string(),
        source: nodes[2].to_string(),
        body: nodes[3].to_string(),
        w_um,
        l_um,
        fingers,
        id,
        vgs: point.vgs,
        vds,
        gm,
        ro,
        gm_id: point.gm_id,
        cgg: point.cgg_density * w_um * 1e-6,
        switch: false,
        table: point.label,
    })
}

/// Width of a device that carries `id` at `gm_id`
pub fn width_for(tables: &mut Tables, model: &str, l_um: f64, vds: f64, gm_id: f64, id: f64) -> Result<(f64, Point), String> {
    let point = tables.at_gm_id(model, l_um, vds.clamp(0.05, 1.2), gm_id)?;
    Ok((id / point.density * 1e6, point))
}

/// Columns of a wrdata file, the scale first
pub fn read_columns(path: &Path, columns: usize) -> Result<Vec<Vec<f64>>, String> {
    let text = fs::read_to_string(path).map_err(|e| format!("{} is missing: {e}", path.display()))?;
    let mut rows = Vec::new();
    for (number, line) in text.lines().enumerate().skip(1) {
        if line.trim().is_empty() {
            continue;
        }
        let values: Vec<f64> = line
            .split_whitespace()
            .map(str::parse)
            .collect::<Result<_, _>>()
            .map_err(|e| format!("{} line {}: {e}", path.display(), number + 1))?;
        if values.len() != columns || values.iter().any(|v| !v.is_finite()) {
            return Err(format!("{} line {}: expected {columns} finite numbers", path.display(), number + 1));
        }
        rows.push(values);
    }
    if rows.len() < 2 {
        return Err(format!("{} has fewer than two rows", path.display()));
    }
    Ok(rows)
}

pub fn named<'a>(devices: &'a [Device], name: &str) -> &'a Device {
    devices.iter().find(|d| d.name == name).unwrap_or_else(|| panic!("no device {name}"))
}

pub fn parallel_r(a: f64, b: f64) -> f64 {
    a * b / (a + b)
}

/// Run `work` on each item, up to `jobs` at a time, and keep the results in the items' order
pub fn parallel<T: Sync, R: Send>(items: &[T], jobs: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = Arc::new(Mutex::new(0usize));
    let results: Arc<Mutex<Vec<Option<R>>>> = Arc::new(Mutex::new((0..items.len()).map(|_| None).collect()));
    std::thread::scope(|scope| {
        for _ in 0..jobs.max(1).min(items.len().max(1)) {
            let (next, results, work) = (Arc::clone(&next), Arc::clone(&results), &work);
            scope.spawn(move || loop {
                let index = {
                    let mut n = next.lock().unwrap();
                    let index = *n;
                    *n += 1;
                    index
                };
                if index >= items.len() {
                    break;
                }
                let result = work(&items[index]);
                results.lock().unwrap()[index] = Some(result);
            });
        }
    });
    Arc::try_unwrap(results).ok().unwrap().into_inner().unwrap().into_iter().map(Option::unwrap).collect()
}

/// Write the sizes, or keep them beside `out` as rejected when a check failed
pub fn write_sizes(sizes: &Sizes, out: &Path, failures: &[String]) -> Result<(), String> {
    let text = sizes.to_text()?;
    if !failures.is_empty() {
        let rejected = out.with_extension("rejected.toml");
        std::fs::write(&rejected, &text).map_err(|e| format!("cannot write {}: {e}", rejected.display()))?;
        return Err(format!("the sizing fails its checks (kept in {}):\n  {}", rejected.display(), failures.join("\n  ")));
    }
    let part = out.with_extension(format!("part-{}", std::process::id()));
    std::fs::write(&part, text).map_err(|e| format!("cannot write {}: {e}", part.display()))?;
    std::fs::rename(&part, out).map_err(|e| format!("cannot move {} into place: {e}", out.display()))?;
    println!("size: wrote {}", out.display());
    Ok(())
}

#[derive(Clone, Debug)]
pub struct Options {
    pub spec: PathBuf,
    pub tables: PathBuf,
    pub out: PathBuf,
    pub runs: PathBuf,
    pub jobs: usize,
}

/// Size the ramp generator and then the AMU, check both in ngspice, and write the sizes
pub fn run(options: &Options) -> Result<Sizes, String> {
    let spec = Spec::load(&options.spec)?;
    let (mut sizes, mut failures) = ramp::run(options)?;
    failures.extend(amu::run(&mut sizes, &spec, &options.tables, &options.runs, options.jobs)?);
    write_sizes(&sizes, &options.out, &failures)?;
    Ok(sizes)
}

/// Ramp capacitance at a corner, from its units and the wiring capacitance that Magic extracts
/// beside them; the latter does not follow the corner's MIM setting
pub fn ramp_capacitance(capacitor: &Capacitor, corner: &Corner) -> f64 {
    let (per_area, growth) = mim_parameters(corner);
    let parasitic = mim::unit_parasitic(nm(capacitor.unit_w_um), nm(capacitor.unit_l_um));
    capacitor.units as f64 * (per_area * (capacitor.unit_w_um + growth) * (capacitor.unit_l_um + growth) + parasitic)
}

fn nm(um: f64) -> i64 {
    (um * 1000.0).round() as i64
}

/// Ramp levels of the samples of code 0 and of the last code at a corner, for an ideal source
pub fn corner_window(spec: &Spec, ramp: &Capacitor, corner: &Corner) -> (f64, f64) {
    let nominal = Corner { name: "nominal".into(), process: "tt".into(), vdd: 0.0, temp: 27.0, cap: "nom".into() };
    let slope = spec.slope() * ramp_capacitance(ramp, &nominal) / ramp_capacitance(ramp, corner);
    let at = |code: u32| spec.vrl + slope * spec.sample_cycle(code) as f64 * spec.clock_period();
    (at(0), at(spec.codes() - 1))
}

/// Size the AMU again into an existing sizes file, keeping its ramp generator
pub fn amu_again(spec: &Path, tables: &Path, out: &Path, runs: &Path, jobs: usize) -> Result<Sizes, String> {
    let spec = Spec::load(spec)?;
    let mut sizes = Sizes::load(out).map_err(|e| format!("{e}; --amu-only needs the sizes of a whole run"))?;
    let failures = amu::run(&mut sizes, &spec, tables, runs, jobs)?;
    write_sizes(&sizes, out, &failures)?;
    Ok(sizes)
}

/// Models of a locked corner. The kit's library sections always load typical resistors and
/// capacitors, so a corner with low or high passives includes its section's files one by one,
/// as the section does, with the corner's passive files in place of the typical ones.
pub fn corner_header(corner: &Corner, library: &Path) -> String {
    let passives = match corner.cap.as_str() {
        "low" => "low",
        "high" => "high",
        _ => return format!(".lib {} {}\n.temp {}\n", library.display(), corner.process, corner.temp),
    };
    let folder = library.parent().unwrap_or(Path::new("."));
    let process = &corner.process;
    let mut text = String::from(".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n.param process_mc_factor=1\n.param mismatch_factor=1\n");
    let files = [
        format!("continuous/parameters_fet_{process}.spice"),
        format!("continuous/parameters_res_{passives}.spice"),
        format!("continuous/parameters_cap_{passives}.spice"),
        "continuous/models_global.spice".into(),
        "continuous/models_fet.spice".into(),
        "continuous/models_bjt.spice".into(),
        "continuous/models_diodes.spice".into(),
        "continuous/models_resistors.spice".into(),
        "continuous/models_capacitors.spice".into(),
        format!("corners/{process}.spice"),
        format!("corners/{process}/specialized_cells.spice"),
        format!("rescap/res_{passives}__cap_{passives}.spice"),
        format!("rescap/res_{passives}__cap_{passives}__lin.spice"),
    ];
    for file in files {
        text.push_str(&format!(".include {}\n", folder.join(file).display()));
    }
    text.push_str(&format!(".temp {}\n", corner.temp));
    text
}

/// MIM capacitance per area and side growth at a locked corner's capacitor setting
/// (SKY130 combined SPICE model library, parameters_cap_low, _nom and _high: sw_cap_mim_ca, sw_cap_mim_dw)
pub fn mim_parameters(corner: &Corner) -> (f64, f64) {
    match corner.cap.as_str() {
        "low" => (2.0e-15 - 2.2e-16, 0.15 - 0.095),
        "high" => (2.0e-15 + 2.3e-16, 0.15 + 0.095),
        _ => (2.0e-15, 0.15),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn corner(process: &str, cap: &str) -> Corner {
        Corner { name: "c".into(), process: process.into(), vdd: 1.6, temp: -55.0, cap: cap.into() }
    }

    #[test]
    fn corner_header_loads_the_corners_passives() {
        let library = Path::new("/kit/combined/sky130.lib.spice");
        let typical = corner_header(&corner("tt", "nom"), library);
        assert_eq!(typical, ".lib /kit/combined/sky130.lib.spice tt\n.temp -55\n");
        for (process, cap) in [("ss", "low"), ("ff", "high")] {
            let header = corner_header(&corner(process, cap), library);
            println!("{header}");
            assert!(!header.contains(".lib "));
            for file in [
                format!("continuous/parameters_fet_{process}.spice"),
                format!("continuous/parameters_res_{cap}.spice"),
                format!("continuous/parameters_cap_{cap}.spice"),
                format!("corners/{process}.spice"),
                format!("rescap/res_{cap}__cap_{cap}.spice"),
                format!("rescap/res_{cap}__cap_{cap}__lin.spice"),
            ] {
                assert!(header.contains(&format!(".include /kit/combined/{file}\n")), "{process} {cap}: {file}");
            }
            assert!(!header.contains("typical") && !header.contains("_nom"));
            assert!(header.ends_with(".temp -55\n"));
        }
    }

    #[test]
    fn corner_header_files_exist_in_the_kit() {
        let Ok(library) = crate::spice::model_library() else {
            panic!("the kit's model library is missing");
        };
        let header = corner_header(&corner("sf", "low"), &library);
        for line in header.lines().filter_map(|l| l.strip_prefix(".include ")) {
            assert!(Path::new(line).is_file(), "{line} is missing");
        }
    }
}
