//! Design specification: the committed file, and each kind of bad input

use std::path::Path;

use panramp::spec::Spec;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn text() -> String {
    std::fs::read_to_string(Path::new(ROOT).join("spec/dac10.toml")).unwrap()
}

fn parse(text: &str) -> Result<Spec, String> {
    Spec::parse(text, "spec/dac10.toml", Path::new(ROOT))
}

fn fails_naming(text: &str, key: &str) {
    let error = parse(text).err().unwrap_or_else(|| panic!("accepted a specification that should name {key}"));
    println!("{error}");
    assert!(error.contains(key), "the error does not name {key}: {error}");
}

#[test]
fn committed_specification_reads() {
    let spec = parse(&text()).unwrap();
    assert_eq!((spec.bits, spec.channels), (10, 3));
    assert!((spec.lsb() - 0.8 / 1023.0).abs() < 1e-12);
    assert!((spec.slope() - 10.0e3).abs() < 10.0, "{}", spec.slope());
    assert_eq!(spec.sample_cycle(1023), 1040);
    assert!((spec.bus_load() - 7e-12).abs() < 1e-18);
    assert_eq!(spec.limit("ramp_deviation").unwrap().max, Some(0.25));
    assert_eq!(spec.corners.len(), 8);
}

#[test]
fn missing_key_is_named() {
    fails_naming(&text().replace("bits = 10\n", ""), "[converter] bits");
    fails_naming(&text().replace("vrl = \"0.337 V\"\n", ""), "[ramp] vrl");
}

#[test]
fn wrong_unit_is_named() {
    fails_naming(&text().replace("vdda_min = \"1.6 V\"", "vdda_min = \"1.6 mA\""), "[supply] vdda_min");
    fails_naming(&text().replace("capacitor = \"40 pF\"", "capacitor = \"40\""), "[ramp] capacitor");
    fails_naming(&text().replace("counter_clock = \"12.8 MHz\"", "counter_clock = 12.8"), "[converter] counter_clock");
}

#[test]
fn impossible_values_are_named() {
    fails_naming(&text().replace("full_scale = \"1.15 V\"", "full_scale = \"1.7 V\""), "[output] full_scale");
    fails_naming(&text().replace("channels = 3", "channels = 0"), "[converter] channels");
    fails_naming(&text().replace("update_rate = \"10 kS/s\"", "update_rate = \"20 kS/s\""), "[converter] frame_cycles");
    fails_naming(&text().replace("vrl = \"0.337 V\"", "vrl = \"0.4 V\""), "[ramp] vrl");
    fails_naming(&text().replace("\"ramp_deviation\",", "\"nokit\","), "[limits] rows");
}

#[test]
fn garbled_or_missing_file_fails() {
    assert!(parse("this is [not toml").unwrap_err().contains("not valid TOML"));
    assert!(Spec::load(Path::new("no/such/spec.toml")).is_err());
}
