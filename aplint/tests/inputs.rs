// ------------------------------------------------------------
// inputs.rs: missing and garbled inputs give exit 2
// ------------------------------------------------------------
mod common;

use common::{case, pdk_root, repository, Scratch};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// ------------------------------------------------------------
// Files
// ------------------------------------------------------------
fn arith_spec() -> PathBuf {
    repository().join("spec/arith.toml")
}

fn kit_techlef() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef")
}

fn kit_map() -> PathBuf {
    pdk_root().join("sky130A/libs.tech/klayout/tech/sky130A.map")
}

fn rectangle(layer: i16, datatype: i16, x1: i32, y1: i32, x2: i32, y2: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer,
        datatype,
        xy: GdsPoint::vec(&[(x1, y1), (x2, y1), (x2, y2), (x1, y2), (x1, y1)]),
        ..Default::default()
    })
}

fn label(layer: i16, texttype: i16, text: &str, x: i32, y: i32) -> GdsElement {
    GdsElement::GdsTextElem(GdsTextElem {
        string: text.to_string(),
        layer,
        texttype,
        xy: GdsPoint::new(x, y),
        ..Default::default()
    })
}

// the layout of lef_inputs.lef, in 0.0001 um database units
fn sample_gds() -> Vec<u8> {
    sample_gds_in(1e-10)
}

fn sample_gds_in(metres: f64) -> Vec<u8> {
    let mut cell = GdsStruct::new("SAMPLE_X1");
    cell.elems = vec![
        rectangle(81, 4, 0, 0, 4600, 27_200),
        rectangle(67, 20, 1450, 3400, 3150, 10_200),
        label(67, 5, "A", 2300, 6800),
    ];
    let mut library = GdsLibrary::new("inputs");
    library.units = GdsUnits::new(metres / 1e-6, metres);
    library.structs.push(cell);
    let mut bytes = Vec::new();
    library.write(&mut bytes).unwrap();
    bytes
}

// where each record of a GDS stream starts: two bytes of length, then its type
fn record_headers(bytes: &[u8]) -> Vec<usize> {
    let mut headers = Vec::new();
    let mut at = 0;
    while at + 4 <= bytes.len() {
        headers.push(at);
        at += u16::from_be_bytes([bytes[at], bytes[at + 1]]).max(4) as usize;
    }
    headers
}

fn text(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap()
}

fn first_half(text: &str) -> String {
    text[..text.len() / 2].to_string()
}

// ------------------------------------------------------------
// Runs
// ------------------------------------------------------------
struct Inputs {
    gds: PathBuf,
    lef: PathBuf,
    spec: PathBuf,
    techlef: Option<PathBuf>,
    map: Option<PathBuf>,
}

impl Inputs {
    fn new(scratch: &Scratch) -> Inputs {
        Inputs {
            gds: scratch.file("sample.gds", sample_gds()),
            lef: case("lef_inputs.lef"),
            spec: arith_spec(),
            techlef: None,
            map: None,
        }
    }

    fn command(&self, extra: &[&str]) -> Command {
        let mut command = Command::new(env!("CARGO_BIN_EXE_aplint"));
        command.arg("check").arg("--spec").arg(&self.spec).arg("--gds").arg(&self.gds).arg("--lef").arg(&self.lef);
        if let Some(path) = &self.techlef {
            command.arg("--techlef").arg(path);
        }
        if let Some(path) = &self.map {
            command.arg("--layer-map").arg(path);
        }
        command.args(extra).env("PDK_ROOT", pdk_root());
        command
    }

    fn run(&self) -> Output {
        self.command(&[]).output().unwrap()
    }
}

// the message names the file once and reads as a sentence, without the
// reader's debug text
fn refused(output: &Output, file: &Path) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "stdout:\n{}stderr:\n{}", String::from_utf8_lossy(&output.stdout), stderr);
    let named = format!("aplint: error: {}: ", file.display());
    assert!(stderr.contains(&named), "stderr does not name {}:\n{}", file.display(), stderr);
    plain(&stderr);
}

fn plain(stderr: &str) {
    let debug = ["Boxed(", "Error {", "kind:", "Some(", "None", "Parse {", "Lex {", "Record", "Type(", "Eof", "aplint: error: aplint"];
    for word in debug {
        assert!(!stderr.contains(word), "stderr holds {:?}:\n{}", word, stderr);
    }
}

// the arith specification with one line replaced
fn spec_with(scratch: &Scratch, old: &str, new: &str) -> PathBuf {
    let original = text(&arith_spec());
    assert!(original.contains(old), "spec/arith.toml has no line {:?}", old);
    scratch.file("spec.toml", original.replace(old, new))
}

// ------------------------------------------------------------
// Sound inputs
// ------------------------------------------------------------
#[test]
fn the_sound_inputs_pass() {
    let scratch = Scratch::new("inputs");
    let output = Inputs::new(&scratch).run();
    assert_eq!(output.status.code(), Some(0), "{}", String::from_utf8_lossy(&output.stdout));
}

// ------------------------------------------------------------
// GDS
// ------------------------------------------------------------
#[test]
fn a_missing_gds_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.gds = scratch.path("absent.gds");
    refused(&inputs.run(), &inputs.gds);
}

#[test]
fn an_empty_gds_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.gds = scratch.file("empty.gds", b"");
    refused(&inputs.run(), &inputs.gds);
}

#[test]
fn a_gds_truncated_in_its_structure_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let bytes = sample_gds();
    inputs.gds = scratch.file("half.gds", &bytes[..bytes.len() / 2]);
    refused(&inputs.run(), &inputs.gds);
}

#[test]
fn a_gds_without_its_end_record_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let bytes = sample_gds();
    inputs.gds = scratch.file("no-end.gds", &bytes[..bytes.len() - 4]);
    refused(&inputs.run(), &inputs.gds);
}

#[test]
fn a_gds_with_a_damaged_record_header_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let mut bytes = sample_gds();
    let headers = record_headers(&bytes);
    let middle = headers[headers.len() / 2];
    bytes[middle..middle + 4].fill(0xff);
    inputs.gds = scratch.file("damaged.gds", &bytes);
    refused(&inputs.run(), &inputs.gds);
}

#[test]
fn a_gds_in_units_finer_than_the_unit_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.gds = scratch.file("fine.gds", sample_gds_in(5e-11));
    refused(&inputs.run(), &inputs.gds);
}

#[test]
fn a_gds_of_text_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.gds = scratch.file("text.gds", text(&case("lef_inputs.lef")));
    refused(&inputs.run(), &inputs.gds);
}

// ------------------------------------------------------------
// Cell LEF
// ------------------------------------------------------------
#[test]
fn a_missing_lef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = scratch.path("absent.lef");
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn an_empty_lef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = scratch.file("empty.lef", "\n  \n");
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn a_truncated_lef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = scratch.file("half.lef", first_half(&text(&case("lef_inputs.lef"))));
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn a_garbled_lef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = case("lef_garbled.lef");
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn a_lef_of_binary_bytes_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = scratch.file("binary.lef", sample_gds());
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn a_lef_coordinate_finer_than_the_unit_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let fine = text(&case("lef_inputs.lef")).replace("RECT 0.145 ", "RECT 0.14505 ");
    inputs.lef = scratch.file("fine.lef", fine);
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn a_technology_lef_given_as_lef_says_so() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = kit_techlef();
    let output = inputs.run();
    refused(&output, &inputs.lef);
    assert!(String::from_utf8_lossy(&output.stderr).contains("this is a technology LEF"), "{}", String::from_utf8_lossy(&output.stderr));
}

// design review R11's sibling: the hdll LEF carries PROPERTY statements
#[test]
fn property_statements_are_set_aside_and_counted() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.lef = case("lef_properties.lef");
    let output = inputs.command(&["--list"]).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout, String::from_utf8_lossy(&output.stderr));
    assert!(stdout.contains("1 cells, 1 pass, 0 fail"), "{}", stdout);
    assert!(stdout.contains("     6  LEF PROPERTY statements set aside, not read"), "{}", stdout);
}

#[test]
fn a_property_block_without_its_end_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let open = text(&case("lef_properties.lef")).replace("END PROPERTYDEFINITIONS", "");
    inputs.lef = scratch.file("open.lef", open);
    refused(&inputs.run(), &inputs.lef);
}

#[test]
fn a_property_without_its_semicolon_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let open = text(&case("lef_properties.lef")).replace("\"standard\" ;", "\"standard\"");
    inputs.lef = scratch.file("open.lef", open);
    refused(&inputs.run(), &inputs.lef);
}

// ------------------------------------------------------------
// Technology LEF
// ------------------------------------------------------------
#[test]
fn a_missing_techlef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.techlef = Some(scratch.path("absent.tlef"));
    refused(&inputs.run(), &scratch.path("absent.tlef"));
}

#[test]
fn an_empty_techlef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let path = scratch.file("empty.tlef", "");
    inputs.techlef = Some(path.clone());
    refused(&inputs.run(), &path);
}

#[test]
fn a_truncated_techlef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let path = scratch.file("half.tlef", first_half(&text(&kit_techlef())));
    inputs.techlef = Some(path.clone());
    refused(&inputs.run(), &path);
}

#[test]
fn a_garbled_techlef_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.techlef = Some(case("tlef_garbled.tlef"));
    refused(&inputs.run(), &case("tlef_garbled.tlef"));
}

#[test]
fn a_techlef_of_binary_bytes_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let path = scratch.file("binary.tlef", sample_gds());
    inputs.techlef = Some(path.clone());
    refused(&inputs.run(), &path);
}

// ------------------------------------------------------------
// Layer map
// ------------------------------------------------------------
#[test]
fn a_missing_layer_map_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.map = Some(scratch.path("absent.map"));
    refused(&inputs.run(), &scratch.path("absent.map"));
}

#[test]
fn an_empty_layer_map_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let path = scratch.file("empty.map", "");
    inputs.map = Some(path.clone());
    refused(&inputs.run(), &path);
}

#[test]
fn a_layer_map_of_comments_only_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let path = scratch.file("comments.map", "# nothing but a comment\n\n");
    inputs.map = Some(path.clone());
    refused(&inputs.run(), &path);
}

#[test]
fn a_layer_map_truncated_inside_a_line_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let map = text(&kit_map());
    let cut = map.find("met1").unwrap() + "met1    LEFPIN,NET".len();
    let path = scratch.file("cut.map", &map[..cut]);
    inputs.map = Some(path.clone());
    refused(&inputs.run(), &path);
}

// the kit map cut after its li1, mcon and well lines, before met1
#[test]
fn a_layer_map_truncated_at_a_line_end_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let map = text(&kit_map());
    let path = scratch.file("short.map", &map[..map.find("\nmcon    VIA").unwrap() + 1]);
    inputs.map = Some(path.clone());
    refused(&inputs.run(), &path);
}

#[test]
fn a_garbled_layer_map_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.map = Some(case("map_garbled.map"));
    refused(&inputs.run(), &case("map_garbled.map"));
}

#[test]
fn a_layer_map_of_binary_bytes_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    let path = scratch.file("binary.map", sample_gds());
    inputs.map = Some(path.clone());
    refused(&inputs.run(), &path);
}

// ------------------------------------------------------------
// Specification
// ------------------------------------------------------------
#[test]
fn a_missing_specification_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.spec = scratch.path("absent.toml");
    refused(&inputs.run(), &inputs.spec);
}

#[test]
fn an_empty_specification_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.spec = scratch.file("empty.toml", "");
    refused(&inputs.run(), &inputs.spec);
}

#[test]
fn a_truncated_specification_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.spec = scratch.file("half.toml", first_half(&text(&arith_spec())));
    refused(&inputs.run(), &inputs.spec);
}

#[test]
fn a_garbled_specification_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.spec = case("spec_garbled.toml");
    refused(&inputs.run(), &inputs.spec);
}

#[test]
fn a_specification_of_binary_bytes_is_refused() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.spec = scratch.file("binary.toml", sample_gds());
    refused(&inputs.run(), &inputs.spec);
}

// every layer that the specification names is checked at start
#[test]
fn an_unknown_or_missing_specification_layer_names_its_key() {
    let cases = [
        ("local         = \"li1\"", "local         = \"lii1\"", "nets.local: lii1"),
        ("poly          = [\"66/20\"]", "poly          = [\"66/2\"]", "nets.poly: 66/2 is not a layer"),
        ("licon         = [\"66/44\"]", "licon         = []", "nets.licon: the list is empty"),
        ("poly_resistor = [\"66/15\"]", "poly_resistor = [\"66/1500\"]", "nets.poly_resistor: 66/1500 is not a layer"),
        ("outline   = \"81/4\"", "outline   = \"81/40\"", "row.outline: 81/40 is not a layer"),
        ("drawing   = { nwell = [\"64/20\"] }", "drawing   = { nwel = [\"64/20\"] }", "wells.drawing.nwel"),
        ("labels    = { pwell = [\"64/59\"] }", "labels    = { pwell = [] }", "wells.labels.pwell: the list is empty"),
        ("pin_vias   = { li1 = \"L1M1_PR\", met1 = \"M1M2_PR\" }", "pin_vias   = {}", "lattice.pin_vias: the table is empty"),
        ("met1 = \"M1M2_PR\"", "met1 = \"M1M2_PX\"", "lattice.pin_vias.met1: no VIA M1M2_PX is defined"),
        ("columns    = \"met2\"", "columns    = \"met1\"", "lattice.columns: met1 is not a vertical layer"),
        ("site      = \"unithd\"", "site      = \"unithdx\"", "row.site: unithdx is not a SITE"),
        ("substrate = \"pwell\"", "substrate = \"pwel\"", "wells.substrate: pwel is not a layer"),
    ];
    for (old, new, says) in cases {
        let scratch = Scratch::new("inputs");
        let mut inputs = Inputs::new(&scratch);
        inputs.spec = spec_with(&scratch, old, new);
        let output = inputs.run();
        refused(&output, &inputs.spec);
        let stderr = String::from_utf8_lossy(&output.stderr);
        assert!(stderr.contains(says), "{} gives:\n{}", new, stderr);
    }
}

// ------------------------------------------------------------
// Kit and options
// ------------------------------------------------------------
#[test]
fn a_kit_that_is_not_installed_names_its_techlef() {
    let scratch = Scratch::new("inputs");
    let mut inputs = Inputs::new(&scratch);
    inputs.spec = case("spec_nokit.toml");
    let techlef = pdk_root().join("nokit/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef");
    refused(&inputs.run(), &techlef);
}

#[test]
fn an_unknown_check_is_refused() {
    let scratch = Scratch::new("inputs");
    let output = Inputs::new(&scratch).command(&["--only", "nosuchcheck"]).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
    assert!(String::from_utf8_lossy(&output.stderr).contains("nosuchcheck"));
}

#[test]
fn no_pdk_root_and_no_techlef_is_refused() {
    let scratch = Scratch::new("inputs");
    let inputs = Inputs::new(&scratch);
    let output = inputs.command(&[]).env_remove("PDK_ROOT").output().unwrap();
    refused(&output, &inputs.spec);
    assert!(String::from_utf8_lossy(&output.stderr).contains("PDK_ROOT"));
}

#[test]
fn a_missing_option_is_named_once() {
    let output = Command::new(env!("CARGO_BIN_EXE_aplint")).args(["check", "--gds", "a.gds", "--lef", "a.lef"]).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(stderr.trim(), "aplint: error: no --spec file is given");
}

#[test]
fn check_help_prints_the_usage() {
    for args in [vec!["check", "--help"], vec!["--help"], vec!["help"]] {
        let output = Command::new(env!("CARGO_BIN_EXE_aplint")).args(&args).output().unwrap();
        assert_eq!(output.status.code(), Some(0), "{:?}", args);
        assert!(String::from_utf8_lossy(&output.stdout).starts_with("usage: aplint check"), "{:?}", args);
    }
}
