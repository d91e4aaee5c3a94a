//! Sequencer hardening through the OpenROAD flow scripts

use std::fs;
use std::io::{BufRead, BufReader, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::cells::amu::{self, layout::TOP_PORTS};
use crate::layout::geometry::{Library, Nm};

pub const CELL: &str = "sequencer";
/// The AMU's phase inputs, in the order of the sequencer's output buses
pub const PHASES: [&str; 4] = ["PH_CLAMP", "PH_HOLD_A", "PH_TRACK_A", "PH_TRACK_B"];
/// Height of the block; its width is the row of AMU slices'
pub const HEIGHT_UM: f64 = 70.0;
/// Core inset from the die edge, a whole number of sites and rows
const CORE_INSET_X_UM: f64 = 5.52;
const CORE_INSET_Y_UM: f64 = 5.44;
/// Flow inputs of the project, read for the staleness check
const SOURCES: [&str; 4] = ["rtl/sequencer.sv", "flow/config.mk", "flow/sequencer.sdc", "flow/post_cts.tcl"];
const PIN_WIDTH_UM: f64 = 2.0 * 0.14;
/// Threads of the flow's tools, fixed so that a run on any machine routes alike
const FLOW_THREADS: usize = 2;
const PIN_DEPTH_UM: f64 = 1.0;
/// The kit's met2 routing tracks
const TRACK_PITCH_UM: f64 = 0.46;
const TRACK_OFFSET_UM: f64 = 0.23;

/// One phase output of the block and the x of the AMU input under it
#[derive(Clone, Debug, PartialEq)]
pub struct PhasePin {
    pub port: String,
    pub x_um: f64,
}

/// The Verilog name of channel k's phase bus bit: PH_TRACK_A of channel 1 is ph_track_a[1]
pub fn port_name(phase: &str, channel: usize) -> String {
    format!("{}[{channel}]", phase.to_lowercase())
}

/// The phase pins over the row of AMU slices' top-edge inputs, channel by channel
pub fn phase_pins(array: &Library, channels: usize) -> Result<Vec<PhasePin>, String> {
    let cell = array.cells.iter().find(|c| c.name == amu::ARRAY_CELL).ok_or("the AMU row has no top cell")?;
    let bbox = array.bounding_box(amu::ARRAY_CELL)?;
    let mut pins = Vec::new();
    for channel in 0..channels {
        for phase in PHASES {
            debug_assert!(TOP_PORTS.contains(&phase));
            let name = amu::array_port(phase, channel);
            let pin = cell.pins.iter().find(|p| p.name == name).ok_or_else(|| format!("the AMU row has no pin {name}"))?;
            if pin.rect.y1 != bbox.y1 {
                return Err(format!("pin {name} of the AMU row is not on its top edge"));
            }
            let x: Nm = (pin.rect.x0 + pin.rect.x1) / 2 - bbox.x0;
            pins.push(PhasePin { port: port_name(phase, channel), x_um: x as f64 / 1000.0 });
        }
    }
    Ok(pins)
}

/// The other pins on the top edge in a fixed order, the ramp reset first because it turns left,
/// spread over the width on the met2 tracks. Left to the pin placer, they would move with every
/// build folder, and the DAC's own pins with them.
pub fn top_pins(channels: usize, bits: u32, width_um: f64) -> Result<Vec<PhasePin>, String> {
    let mut ports: Vec<String> = ["ramp_rst", "clk", "rst_n", "soc", "eoc"].map(String::from).to_vec();
    ports.extend((0..channels * bits as usize).map(|k| format!("code[{k}]")));
    let margin = 10.0;
    let first = ((margin - TRACK_OFFSET_UM) / TRACK_PITCH_UM).ceil();
    let last_track = ((top_pin_limit(width_um) - TRACK_OFFSET_UM) / TRACK_PITCH_UM + 1e-9).floor();
    let spread = ((width_um - 2.0 * margin) / ports.len() as f64 / TRACK_PITCH_UM).floor();

    // keep the spread within the limit, but never closer than every other track
    let widest = ((last_track - first) / (ports.len() - 1) as f64).floor();
    let step = spread.min(widest).max(2.0);
    let pins: Vec<PhasePin> = ports
        .into_iter()
        .enumerate()
        .map(|(k, port)| PhasePin { port, x_um: TRACK_OFFSET_UM + TRACK_PITCH_UM * (first + step * k as f64) })
        .collect();
    if pins.last().is_some_and(|pin| pin.x_um > top_pin_limit(width_um) + 1e-9) {
        return Err(format!("{} pins do not fit on the top edge of a {width_um:.2} um sequencer", pins.len()));
    }
    Ok(pins)
}

/// The rightmost x that a top-edge pin may take
fn top_pin_limit(width_um: f64) -> f64 {
    width_um - 2.0 * CORE_INSET_X_UM
}

/// place_pin commands that fix the phase outputs on the bottom edge and the rest on the top
pub fn pins_tcl(pins: &[PhasePin], top: &[PhasePin]) -> String {
    let mut text = String::from("# phase outputs over the AMU slices' inputs, written by panramp compile\n");
    for pin in top {
        text += &format!(
            "place_pin -pin_name {{{}}} -layer met2 -location {{{:.3} {:.3}}} -pin_size {{{PIN_WIDTH_UM} {PIN_DEPTH_UM}}}\n",
            pin.port,
            pin.x_um,
            HEIGHT_UM - PIN_DEPTH_UM / 2.0
        );
    }
    for pin in pins {
        text += &format!(
            "place_pin -pin_name {{{}}} -layer met2 -location {{{:.3} {:.3}}} -pin_size {{{PIN_WIDTH_UM} {PIN_DEPTH_UM}}}\n",
            pin.port,
            pin.x_um,
            PIN_DEPTH_UM / 2.0
        );
    }
    text
}

/// What one hardening needs
pub struct Flow {
    pub root: PathBuf,
    pub out: PathBuf,
    pub channels: usize,
    pub bits: u32,
    pub width_um: f64,
    pub pins: Vec<PhasePin>,
}

impl Flow {
    fn folder(&self) -> PathBuf {
        self.out.join(CELL)
    }

    fn results(&self) -> PathBuf {
        self.folder().join("orfs").join("results").join("sky130hd").join(CELL).join("base")
    }

    /// Every input of the flow in one text: when it equals the last run's, the results stand
    fn inputs(&self, pins_text: &str) -> Result<String, String> {
        let mut text = format!("channels {}\nbits {}\nwidth {:.3}\nthreads {FLOW_THREADS}\n{pins_text}", self.channels, self.bits, self.width_um);
        for source in SOURCES {
            let path = self.root.join(source);
            let body = fs::read_to_string(&path).map_err(|e| format!("cannot read {}: {e}", path.display()))?;
            text += &format!("== {source}\n{body}");
        }
        Ok(text)
    }

    /// Copies of the results that signoff and the DAC read, as (from, to)
    fn products(&self) -> Vec<(PathBuf, PathBuf)> {
        let results = self.results();
        let folder = self.folder();
        vec![
            (results.join("1_2_yosys.v"), folder.join("synth.v")),
            (results.join("6_final.odb"), folder.join("final.odb")),
            (results.join("6_final.gds"), folder.join("final.gds")),
            (results.join("6_final.v"), folder.join("final.v")),
            (results.join("6_final.spef"), folder.join("final.spef")),
            (results.join("6_final.gds"), self.out.join("gds").join(format!("{CELL}.gds"))),
            (results.join(format!("{CELL}.lef")), self.out.join("lef").join(format!("{CELL}.lef"))),
        ]
    }

    /// Run the flow unless its inputs are those of the results in place
    pub fn harden(&self) -> Result<(), String> {
        if !(self.width_um > 2.0 * CORE_INSET_X_UM + 10.0) {
            return Err(format!("the sequencer cannot be {:.2} um wide", self.width_um));
        }
        let folder = self.folder();
        fs::create_dir_all(&folder).map_err(|e| format!("cannot create {}: {e}", folder.display()))?;
        let top = top_pins(self.channels, self.bits, self.width_um)?;
        let pins_text = pins_tcl(&self.pins, &top);
        let inputs = self.inputs(&pins_text)?;
        let stamp = folder.join("inputs.txt");
        let spice = self.out.join("spice").join(format!("{CELL}.spice"));
        let done = fs::read_to_string(&stamp).is_ok_and(|t| t == inputs)
            && spice.is_file()
            && self.products().iter().all(|(_, to)| to.is_file());
        if done {
            println!("{CELL}: the flow's inputs are unchanged; keeping {}", folder.display());
            return Ok(());
        }
        let _ = fs::remove_file(&stamp);
        let pins_path = folder.join("pins.tcl");
        fs::write(&pins_path, &pins_text).map_err(|e| format!("cannot write {}: {e}", pins_path.display()))?;

        // run synthesis, place and route, the CDL netlist and the abstract in one make
        let flow_home = std::env::var("FLOW_HOME").unwrap_or_else(|_| "/opt/orfs/flow".to_string());
        let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
        let absolute = |p: &Path| fs::canonicalize(p).map_err(|e| format!("cannot find {}: {e}", p.display()));
        let root = absolute(&self.root)?;
        let work = absolute(&folder)?.join("orfs");
        let results = work.join("results").join("sky130hd").join(CELL).join("base");
        let die = format!("0 0 {:.3} {HEIGHT_UM:.3}", self.width_um);
        let core = format!("{CORE_INSET_X_UM:.2} {CORE_INSET_Y_UM:.2} {:.3} {:.3}", self.width_um - CORE_INSET_X_UM, HEIGHT_UM - CORE_INSET_Y_UM);
        let log_path = folder.join("flow.log");
        let mut log = fs::File::create(&log_path).map_err(|e| format!("cannot write {}: {e}", log_path.display()))?;
        println!("{CELL}: running the OpenROAD flow scripts in {}, log in {}", work.display(), log_path.display());
        let mut child = flow_command(&flow_home, &[
            format!("DESIGN_CONFIG={}", root.join("flow/config.mk").display()),
            format!("WORK_HOME={}", work.display()),
            format!("PANRAMP_ROOT={}", root.display()),
            format!("PDK_ROOT={pdk_root}"),
            format!("SEQUENCER_PINS={}", absolute(&pins_path)?.display()),
            format!("SEQUENCER_DIE={die}"),
            format!("SEQUENCER_CORE={core}"),
            format!("SEQUENCER_CHANNELS={}", self.channels),
            format!("SEQUENCER_BITS={}", self.bits),
            format!("NUM_CORES={FLOW_THREADS}"),
            "finish".to_string(),
            results.join("6_final.cdl").display().to_string(),
            "generate_abstract".to_string(),
        ])
            .stdout(Stdio::piped())
            .stderr(Stdio::piped())
            .spawn()
            .map_err(|e| format!("cannot start make for the flow scripts in {flow_home}: {e}"))?;

        // keep every line in the log and name each step as it starts
        let stderr = child.stderr.take().expect("piped");
        let errors = std::thread::spawn(move || BufReader::new(stderr).lines().map_while(Result::ok).collect::<Vec<String>>());
        let stdout = child.stdout.take().expect("piped");
        let mut tail: Vec<String> = Vec::new();
        for line in BufReader::new(stdout).lines().map_while(Result::ok) {
            writeln!(log, "{line}").map_err(|e| format!("cannot write {}: {e}", log_path.display()))?;
            if let Some(step) = step_of(&line) {
                println!("{CELL}: {step}");
            }
            tail.push(line);
            if tail.len() > 20 {
                tail.remove(0);
            }
        }
        let status = child.wait().map_err(|e| format!("make for the flow scripts failed to run: {e}"))?;
        for line in errors.join().unwrap_or_default() {
            writeln!(log, "{line}").map_err(|e| format!("cannot write {}: {e}", log_path.display()))?;
            tail.push(line);
        }
        if !status.success() {
            let last: Vec<&String> = tail.iter().rev().take(8).collect::<Vec<_>>().into_iter().rev().collect();
            return Err(format!(
                "the sequencer's flow failed ({status}); see {}. Its last lines:\n{}",
                log_path.display(),
                last.iter().map(|l| l.as_str()).collect::<Vec<_>>().join("\n")
            ));
        }

        // copy the results where signoff and the DAC read them, the GDS with its pins drawn
        for (from, to) in self.products() {
            if let Some(parent) = to.parent() {
                fs::create_dir_all(parent).map_err(|e| format!("cannot create {}: {e}", parent.display()))?;
            }
            if from.extension().is_some_and(|e| e == "gds") {
                draw_pins(&from, &to)?;
            } else {
                fs::copy(&from, &to).map_err(|e| format!("the flow left no {}: {e}", from.display()))?;
            }
            println!("wrote {}", to.display());
        }
        let cdl = fs::read_to_string(results.join("6_final.cdl")).map_err(|e| format!("the flow left no CDL netlist: {e}"))?;
        fs::create_dir_all(spice.parent().expect("in a folder")).map_err(|e| format!("cannot create the spice folder: {e}"))?;
        fs::write(&spice, spice_of(&cdl, &pdk_root)?).map_err(|e| format!("cannot write {}: {e}", spice.display()))?;
        println!("wrote {}", spice.display());
        fs::write(&stamp, inputs).map_err(|e| format!("cannot write {}: {e}", stamp.display()))?;
        Ok(())
    }
}

/// make in the flow scripts' folder with the goals in order. The flow's goals share
/// intermediate files and must not run side by side, so a parent make's -j and job server are
/// kept from it; NUM_CORES alone sets the tools' threads.
fn flow_command(flow_home: &str, arguments: &[String]) -> Command {
    let mut command = Command::new("make");
    command.arg("-C").arg(flow_home).args(arguments).env("FLOW_HOME", flow_home);
    for variable in ["MAKEFLAGS", "MFLAGS", "GNUMAKEFLAGS"] {
        command.env_remove(variable);
    }
    command
}

/// The flow step that a line of the flow scripts' output starts ("Running floorplan.tcl, stage 2_1_floorplan")
fn step_of(line: &str) -> Option<String> {
    let rest = line.strip_prefix("Running ")?;
    let (script, stage) = rest.split_once(", stage ")?;
    Some(format!("{} ({})", stage.trim(), script.trim()))
}

/// Metal layers whose pin shapes (datatype 16) the flow writes apart from the drawn metal (20)
const PIN_LAYERS: [i16; 4] = [68, 69, 70, 71];
const PIN_DATATYPE: i16 = 16;
const DRAWN_DATATYPE: i16 = 20;

/// Copy the GDS with every pin shape drawn on its metal too. The flow writes a pin's shape on the
/// pin purpose alone, and its label can fall outside the routed metal, where Magic's extraction
/// left the port on a net of its own and LVS failed at every port.
pub fn draw_pins(from: &Path, to: &Path) -> Result<usize, String> {
    let mut library = gds21::GdsLibrary::load(from).map_err(|e| format!("{}: not a readable GDS file ({e})", from.display()))?;
    let mut added = 0;
    for structure in library.structs.iter_mut() {
        let drawn: Vec<gds21::GdsElement> = structure
            .elems
            .iter()
            .filter_map(|element| match element {
                gds21::GdsElement::GdsBoundary(b) if PIN_LAYERS.contains(&b.layer) && b.datatype == PIN_DATATYPE => {
                    Some(gds21::GdsElement::GdsBoundary(gds21::GdsBoundary { datatype: DRAWN_DATATYPE, ..b.clone() }))
                }
                _ => None,
            })
            .collect();
        added += drawn.len();
        structure.elems.extend(drawn);
    }
    library.save(to).map_err(|e| format!("cannot write {}: {e}", to.display()))?;
    Ok(added)
}

/// The gate netlist in SPICE: OpenROAD's CDL, with the kit's cell netlists included
pub fn spice_of(cdl: &str, pdk_root: &str) -> Result<String, String> {
    if !cdl.lines().any(|l| l.to_ascii_uppercase().starts_with(".SUBCKT SEQUENCER")) {
        return Err("the CDL netlist holds no subcircuit sequencer".to_string());
    }
    let library = format!("{pdk_root}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice");
    Ok(format!("* sequencer: gate netlist from the OpenROAD flow scripts' CDL, written by panramp compile\n.include {library}\n{cdl}"))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_flow_command_drops_a_parent_makes_flags() {
        let command = flow_command("/flow", &["finish".to_string()]);
        let removed: Vec<String> = command.get_envs().filter(|(_, value)| value.is_none()).map(|(name, _)| name.to_string_lossy().into_owned()).collect();
        for variable in ["MAKEFLAGS", "MFLAGS"] {
            assert!(removed.contains(&variable.to_string()), "{variable} is passed on: {removed:?}");
        }
        let arguments: Vec<String> = command.get_args().map(|a| a.to_string_lossy().into_owned()).collect();
        assert_eq!(arguments, ["-C", "/flow", "finish"]);
    }

    /// Two goals of a stand-in flow, the first slow, logged as they start and end
    const STAND_IN_FLOW: &str = "first:\n\t@echo start first >> order.txt; sleep 1; echo end first >> order.txt\nsecond:\n\t@echo start second >> order.txt; echo end second >> order.txt\n";

    #[test]
    fn flow_goals_run_in_order_under_make_jobs() {
        let folder = std::env::temp_dir().join(format!("panramp-jobs-{}", std::process::id()));
        let flow = folder.join("flow");
        fs::create_dir_all(&flow).unwrap();
        fs::write(flow.join("Makefile"), STAND_IN_FLOW).unwrap();
        let _ = fs::remove_file(flow.join("order.txt"));

        // start this test binary's inner case from a make with -j4 and its job server
        let exe = std::env::current_exe().unwrap();
        let parent = format!("all:\n\t+@\"{}\" sequencer::tests::stand_in_flow_under_a_parent_make --exact --ignored --quiet\n", exe.display());
        fs::write(folder.join("parent.mk"), parent).unwrap();
        let status = Command::new("make").arg("-j4").arg("-f").arg(folder.join("parent.mk")).env("PANRAMP_STAND_IN_FLOW", &flow).status().unwrap();
        assert!(status.success());
        let order = fs::read_to_string(flow.join("order.txt")).unwrap();
        fs::remove_dir_all(&folder).unwrap();
        assert_eq!(order, "start first\nend first\nstart second\nend second\n", "the goals ran side by side");
    }

    #[test]
    #[ignore = "started by flow_goals_run_in_order_under_make_jobs from a make with -j"]
    fn stand_in_flow_under_a_parent_make() {
        let flow = std::env::var("PANRAMP_STAND_IN_FLOW").expect("run by flow_goals_run_in_order_under_make_jobs");
        assert!(std::env::var("MAKEFLAGS").is_ok_and(|flags| flags.contains("j4")), "no parent make with -j4");
        let status = flow_command(&flow, &["first".to_string(), "second".to_string()]).stdout(Stdio::null()).status().unwrap();
        assert!(status.success());
    }

    #[test]
    fn pins_go_on_the_bottom_edge_in_tcl() {
        let text = pins_tcl(&[PhasePin { port: port_name("PH_TRACK_A", 2), x_um: 310.825 }], &[PhasePin { port: "clk".into(), x_um: 22.31 }]);
        println!("{text}");
        assert!(text.contains("place_pin -pin_name {ph_track_a[2]} -layer met2 -location {310.825 0.500}"));
        assert!(text.contains("place_pin -pin_name {clk} -layer met2 -location {22.310 69.500}"));
    }

    #[test]
    fn top_pins_sit_on_tracks_in_order() {
        let pins = top_pins(3, 10, 444.45).unwrap();
        assert_eq!(pins.len(), 35);
        assert!((pins[1].x_um - 22.31).abs() < 1e-9 && (pins[34].x_um - 416.99).abs() < 1e-9, "the 3-channel pins moved");
        assert_eq!(pins[0].port, "ramp_rst");
        assert_eq!(pins[5].port, "code[0]");
        assert_eq!(pins[34].port, "code[29]");
        for pair in pins.windows(2) {
            assert!(pair[1].x_um > pair[0].x_um + 2.0 * TRACK_PITCH_UM - 1e-9);
        }
        for pin in &pins {
            let tracks = (pin.x_um - TRACK_OFFSET_UM) / TRACK_PITCH_UM;
            assert!((tracks - tracks.round()).abs() < 1e-6, "{} off the tracks", pin.port);
            assert!(pin.x_um >= 10.0 && pin.x_um <= 444.45 - 10.0);
        }
        let sixteen = top_pins(16, 10, 2378.4).unwrap();
        assert_eq!(sixteen.len(), 165);
        assert!(sixteen.last().unwrap().x_um < 2378.4 - 10.0);
    }

    #[test]
    fn top_pins_fit_down_to_every_other_track() {
        // 35 pins two tracks apart end at 41.63 um, which a 52.67 um block holds and a 52.66 um one does not
        let narrowest = top_pins(3, 10, 52.67).unwrap();
        assert!((narrowest[34].x_um - 41.63).abs() < 1e-9, "{}", narrowest[34].x_um);
        let error = top_pins(3, 10, 52.66).unwrap_err();
        assert!(error.contains("35 pins do not fit"), "{error}");

        // a spread of three tracks would end 10 nm past the limit at 68.3 um, so two are taken
        let pins = top_pins(3, 10, 68.3).unwrap();
        assert!(pins[34].x_um <= 68.3 - 2.0 * CORE_INSET_X_UM);
        assert!((pins[1].x_um - pins[0].x_um - 2.0 * TRACK_PITCH_UM).abs() < 1e-9);
        assert!(top_pins(16, 10, 100.0).is_err());
    }

    #[test]
    fn flow_steps_are_named_from_their_scripts() {
        assert_eq!(step_of("Running floorplan.tcl, stage 2_1_floorplan").as_deref(), Some("2_1_floorplan (floorplan.tcl)"));
        assert_eq!(step_of("[INFO GRT-0001] Running global_route.tcl"), None);
    }

    #[test]
    fn pin_shapes_are_drawn_on_their_metal() {
        use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct};
        let folder = std::env::temp_dir().join(format!("panramp-pins-{}", std::process::id()));
        fs::create_dir_all(&folder).unwrap();
        let mut library = GdsLibrary::new("t");
        let mut top = GdsStruct::new("sequencer");
        let square = GdsPoint::vec(&[(0, 0), (140, 0), (140, 485), (0, 485), (0, 0)]);
        for (layer, datatype) in [(69, 16), (69, 20), (66, 16)] {
            top.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer, datatype, xy: square.clone(), ..Default::default() }));
        }
        library.structs.push(top);
        let (from, to) = (folder.join("in.gds"), folder.join("out.gds"));
        library.save(&from).unwrap();
        assert_eq!(draw_pins(&from, &to).unwrap(), 1);
        let out = GdsLibrary::load(&to).unwrap();
        let drawn = out.structs[0].elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(b) if b.layer == 69 && b.datatype == 20)).count();
        assert_eq!(drawn, 2);
        assert!(draw_pins(&folder.join("none.gds"), &to).is_err());
        fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn spice_needs_the_subcircuit() {
        assert!(spice_of("* nothing\n", "/opt/pdk").is_err());
        let text = spice_of(".SUBCKT sequencer clk VSS VDD\n.ENDS\n", "/opt/pdk").unwrap();
        assert!(text.contains(".include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"));
    }

    #[test]
    fn phase_pins_follow_the_slices() {
        let sizes = crate::size::sizes::Sizes::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/sizes.toml"))).unwrap();
        let slice = amu::layout::slice(&sizes).unwrap();
        let array = amu::layout::array(&slice.library, slice.pitch, 3).unwrap();
        let pins = phase_pins(&array, 3).unwrap();
        assert_eq!(pins.len(), 12);
        let pitch = slice.pitch as f64 / 1000.0;
        for phase in PHASES {
            let x = |k: usize| pins.iter().find(|p| p.port == port_name(phase, k)).unwrap().x_um;
            assert!((x(1) - x(0) - pitch).abs() < 1e-6 && (x(2) - x(1) - pitch).abs() < 1e-6, "{phase}");
        }
        assert!(phase_pins(&array, 4).unwrap_err().contains("PH_CLAMP3"));
    }
}
