//! ngspice runs on the kit's models

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

/// The kit's root, from PDK_ROOT
pub fn pdk_root() -> Result<PathBuf, String> {
    let root = std::env::var("PDK_ROOT").map_err(|_| "PDK_ROOT is not set; it must name the folder that holds sky130A".to_string())?;
    let root = PathBuf::from(root);
    if !root.join("sky130A").is_dir() {
        return Err(format!("PDK_ROOT {} holds no sky130A", root.display()));
    }
    Ok(root)
}

/// The combined model library, which ngspice loads several times faster than the ngspice one
pub fn model_library() -> Result<PathBuf, String> {
    let path = pdk_root()?.join("sky130A/libs.tech/combined/sky130.lib.spice");
    if !path.is_file() {
        return Err(format!("the kit has no model library at {}", path.display()));
    }
    Ok(path)
}

/// Run `deck` in `folder` with the kit's .spiceinit beside it, on one thread, and return what
/// ngspice printed. Any error line or a non-zero exit fails the run.
pub fn run(folder: &Path, name: &str, deck: &str) -> Result<String, String> {
    fs::create_dir_all(folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
    let spinit = pdk_root()?.join("sky130A/libs.tech/combined/spinit");
    let mut init = fs::read_to_string(&spinit).map_err(|e| format!("cannot read {}: {e}", spinit.display()))?;
    init.push_str("set num_threads=1\n");
    fs::write(folder.join(".spiceinit"), init).map_err(|e| format!("cannot write .spiceinit: {e}"))?;
    let deck_path = folder.join(format!("{name}.sp"));
    fs::write(&deck_path, deck).map_err(|e| format!("cannot write {}: {e}", deck_path.display()))?;
    let output = Command::new("ngspice")
        .arg("-b")
        .arg(format!("{name}.sp"))
        .current_dir(folder)
        .env("OMP_NUM_THREADS", "1")
        .output()
        .map_err(|e| format!("cannot start ngspice: {e}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    let stderr = String::from_utf8_lossy(&output.stderr).to_string();
    fs::write(folder.join(format!("{name}.log")), format!("{stdout}\n{stderr}")).ok();
    let failed = stdout.lines().chain(stderr.lines()).find(|l| {
        let lower = l.to_lowercase();
        lower.starts_with("error") || lower.contains("fatal") || lower.contains("could not find a valid modelname")
    });
    if !output.status.success() || failed.is_some() {
        return Err(format!(
            "ngspice failed on {} ({}): {}",
            deck_path.display(),
            output.status,
            failed.unwrap_or("no error line; see the log")
        ));
    }
    Ok(stdout)
}

/// Values that a deck printed as `name = number`
pub fn printed_values(output: &str) -> BTreeMap<String, f64> {
    let mut values = BTreeMap::new();
    for line in output.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || name.contains(char::is_whitespace) {
            continue;
        }
        let Some(first) = value.split_whitespace().next() else { continue };
        if let Ok(number) = first.trim_end_matches(',').parse::<f64>() {
            values.insert(name.to_lowercase(), number);
        }
    }
    values
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn printed_values_are_read() {
        let values = printed_values("c_unit = 5.000e-13\nnoise line\nvdd = 1.8 V\ntwo words = 3\n");
        assert_eq!(values.get("c_unit"), Some(&5.0e-13));
        assert_eq!(values.get("vdd"), Some(&1.8));
        assert_eq!(values.len(), 2);
    }
}
