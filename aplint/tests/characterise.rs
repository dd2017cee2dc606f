// ------------------------------------------------------------
// characterise.rs: failed runs and bad inputs stop characterisation
// ------------------------------------------------------------
mod common;

use common::{pdk_root, repository, Scratch};
use std::os::unix::fs::PermissionsExt;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

// a stand-in for ngspice, a shell script run as `SCRIPT -b deck.sp`
fn simulator(scratch: &Scratch, body: &str) -> PathBuf {
    let path = scratch.file("simulator.sh", format!("#!/bin/sh\n{}\n", body));
    std::fs::set_permissions(&path, std::fs::Permissions::from_mode(0o755)).unwrap();
    path
}

// ------------------------------------------------------------
// Inputs
// ------------------------------------------------------------
const DESCRIPTION: &str = r#"
library = "sample"
kit     = "sky130A"
models  = "libs.tech/combined/sky130.lib.spice"

[[corner]]
name    = "tt_025C_1v80"
process = "tt"
vdd     = 1.8
temp    = 25
slews   = [0.01, 0.1, 1.0]
loads   = [0.001, 0.01, 0.1]

[[cell]]
name    = "SAMPLE_X1"
inputs  = ["A"]
outputs = ["Y"]
skew    = { pair = ["Y", "Y"], limit = 0.5 }

[cell.function]
Y = "!A"
"#;

const NETLIST: &str = ".subckt SAMPLE_X1 A VGND VNB VPB VPWR Y\n.ends\n";

fn run(scratch: &Scratch, description: &str, netlist: &str, simulator: Option<&Path>) -> Output {
    run_with(scratch, description, netlist, simulator, Some(&repository().join("tests/cases/lef_inputs.lef")))
}

fn run_with(scratch: &Scratch, description: &str, netlist: &str, simulator: Option<&Path>, lef: Option<&Path>) -> Output {
    let library = scratch.file("library.toml", description);
    scratch.file("SAMPLE_X1.spice", netlist);
    let mut command = Command::new(env!("CARGO_BIN_EXE_aplint"));
    command.args(["characterise", "--library"]).arg(&library);
    command.arg("--netlist").arg(scratch.0.join("{cell}.spice"));
    if let Some(l) = lef {
        command.arg("--lef").arg(l);
    }
    command.arg("--out").arg(scratch.0.join("lib"));
    command.arg("--work").arg(scratch.0.join("char"));
    command.args(["--jobs", "2"]);
    if let Some(s) = simulator {
        command.arg("--simulator").arg(s);
    }
    command.env("PDK_ROOT", pdk_root()).output().unwrap()
}

fn fails_with(output: &Output, words: &[&str]) {
    let text = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "exit status, stderr: {}", text);
    for w in words {
        assert!(text.contains(w), "'{}' not in: {}", w, text);
    }
    assert!(!text.contains("panicked"), "{}", text);
}

// ------------------------------------------------------------
// Description and netlist
// ------------------------------------------------------------
#[test]
fn a_missing_description_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = Command::new(env!("CARGO_BIN_EXE_aplint"))
        .args(["characterise", "--library", "/nonexistent/library.toml", "--netlist", "x", "--lef", "x", "--out", "x"])
        .output()
        .unwrap();
    drop(scratch);
    fails_with(&output, &["library.toml", "cannot read"]);
}

#[test]
fn a_function_of_an_unknown_pin_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = run(&scratch, &DESCRIPTION.replace("Y = \"!A\"", "Y = \"!B\""), NETLIST, None);
    fails_with(&output, &["SAMPLE_X1", "function of Y", "B is not an input"]);
}

#[test]
fn an_output_without_a_function_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = run(&scratch, &DESCRIPTION.replace("Y = \"!A\"", ""), NETLIST, None);
    fails_with(&output, &["output Y has no function"]);
}

#[test]
fn an_unknown_key_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = run(&scratch, &DESCRIPTION.replace("temp    = 25", "temp    = 25\ntemperature = 25"), NETLIST, None);
    fails_with(&output, &["temperature"]);
}

#[test]
fn a_netlist_without_the_cell_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = run(&scratch, DESCRIPTION, ".subckt OTHER A VGND VNB VPB VPWR Y\n.ends\n", None);
    fails_with(&output, &["no .subckt SAMPLE_X1"]);
}

#[test]
fn a_netlist_with_other_ports_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = run(&scratch, DESCRIPTION, ".subckt SAMPLE_X1 A B VGND VNB VPB VPWR Y\n.ends\n", None);
    fails_with(&output, &["has ports A B VGND"]);
}

// ------------------------------------------------------------
// Runs
// ------------------------------------------------------------
#[test]
fn a_failed_run_stops_it_with_the_deck_name() {
    let scratch = Scratch::new("characterise");
    let simulator = simulator(&scratch, "exit 3");
    let output = run(&scratch, DESCRIPTION, NETLIST, Some(&simulator));
    fails_with(&output, &["tt_025C_1v80/SAMPLE_X1/probe", "exited"]);
    assert!(!scratch.0.join("lib/sample__tt_025C_1v80.lib").exists());
}

#[test]
fn an_error_in_the_log_stops_it_although_the_run_exits_0() {
    let scratch = Scratch::new("characterise");
    let simulator = simulator(&scratch, "echo 'Error: no such vector delay_y'");
    let output = run(&scratch, DESCRIPTION, NETLIST, Some(&simulator));
    fails_with(&output, &["tt_025C_1v80/SAMPLE_X1/probe", "no such vector"]);
}

#[test]
fn a_missing_measurement_stops_it_with_the_deck_and_file() {
    let scratch = Scratch::new("characterise");

    // every file that the deck writes, holding only its end time
    let simulator = simulator(&scratch, 
        "for f in $(grep -o '[a-z]*[0-9]*\\.txt' deck.sp | sort -u); do printf 'time_end 1e-9\\nend\\n' > $f; done",
    );
    let output = run(&scratch, DESCRIPTION, NETLIST, Some(&simulator));
    fails_with(&output, &["tt_025C_1v80/SAMPLE_X1/probe", "point00000.txt"]);
}

#[test]
fn a_missing_simulator_stops_it() {
    let scratch = Scratch::new("characterise");
    let output = run(&scratch, DESCRIPTION, NETLIST, Some(Path::new("/nonexistent/ngspice")));
    fails_with(&output, &["cannot start"]);
}

// Every measurement file of the deck, with values that the reader takes:
// SAMPLE_X1 is an inverter, so Y falls after A rises and A takes in charge
// on its rising edge.
const ANSWERS: &str = r#"awk '
/^\* A rise / { edge = "rise" }
/^\* A fall / { edge = "fall" }
/^echo / {
    split($0, quoted, "\""); split(quoted[2], words, " "); name = words[1]; file = $NF
    value = 1e-9
    if (name == "delay_y") value = 1e-10
    if (name == "slew_y") value = 5e-11
    if (name == "final_y") value = (edge == "rise") ? 0 : 1.8
    if (name == "input_end") value = (edge == "rise") ? -2e-15 : 2e-15
    if (name ~ /^supply/) value = -1e-9
    if (name == "end") print "end" > file; else print name, value > file
}' deck.sp"#;

fn liberty_of(scratch: &Scratch) -> String {
    std::fs::read_to_string(scratch.0.join("lib/sample__tt_025C_1v80.lib")).unwrap()
}

#[test]
fn a_run_with_a_lef_writes_the_cell_area() {
    let scratch = Scratch::new("characterise");
    let simulator = simulator(&scratch, ANSWERS);
    let output = run(&scratch, DESCRIPTION, NETLIST, Some(&simulator));
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = liberty_of(&scratch);

    // SIZE 0.46 BY 2.72 in the LEF
    assert_eq!(text.matches("\n        area : 1.2512;\n        cell_leakage_power : ").count(), 1, "{}", text);
    assert!(!String::from_utf8_lossy(&output.stdout).contains("no --lef"));
}

#[test]
fn a_run_without_a_lef_writes_no_area() {
    let scratch = Scratch::new("characterise");
    let simulator = simulator(&scratch, ANSWERS);
    let output = run_with(&scratch, DESCRIPTION, NETLIST, Some(&simulator), None);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(stdout.matches("no --lef was given, so no cell area is written").count(), 1, "{}", stdout);

    let text = liberty_of(&scratch);
    assert!(!text.contains("area"), "{}", text);
    assert!(text.contains("    cell (\"SAMPLE_X1\") {\n        cell_leakage_power : "), "{}", text);
    assert!(text.contains("cell_rise (\"delay_3x3\")"), "{}", text);
}

#[test]
fn the_deck_asks_for_every_measurement_that_the_reader_wants() {
    let scratch = Scratch::new("characterise");

    // the simulator leaves its deck for the test to read, then fails
    let simulator = simulator(&scratch, &format!("cp deck.sp {}/probe.sp; exit 1", scratch.0.display()));
    run(&scratch, DESCRIPTION, NETLIST, Some(&simulator));
    let deck = std::fs::read_to_string(scratch.0.join("probe.sp")).unwrap();
    assert!(deck.starts_with("* tt_025C_1v80/SAMPLE_X1/probe: SAMPLE_X1 at tt_025C_1v80"));
    assert!(deck.contains(".lib \"") && deck.contains("libs.tech/combined/sky130.lib.spice\" tt"));
    assert!(deck.contains("set num_threads=1"));

    // the inverter's two edges at the centre point, 0.1 ns and 10 fF, with
    // energy, then on delay alone at 0.1 ns and the heaviest load, 100 fF,
    // and at the slowest slew, 1 ns, with 1 fF and with 100 fF
    assert_eq!(deck.matches("\ntran ").count(), 8);
    assert_eq!(deck.matches("alter @vin_a[pwl] = [ 0 0 5e-11 0 2.1666666666666672e-10 1.8 1 1.8 ]").count(), 2, "{}", deck);
    assert_eq!(deck.matches("alter cout_y = 1e-15").count(), 2);
    assert_eq!(deck.matches("alter cout_y = 1e-14").count(), 2);
    assert_eq!(deck.matches("alter cout_y = 1e-13").count(), 4);
    for name in ["time_end", "delay_y", "slew_y", "final_y"] {
        assert_eq!(deck.matches(&format!("echo \"{} ", name)).count(), 8, "{}", name);
    }
    for name in ["supply_start", "supply_end", "input_end"] {
        assert_eq!(deck.matches(&format!("echo \"{} ", name)).count(), 2, "{}", name);
    }

    // leakage at both input states
    assert_eq!(deck.matches("\nop\n").count(), 2);
}

// ------------------------------------------------------------
// Corners of the library against the kit
// ------------------------------------------------------------
// Each corner's slews and loads are the kit's index points of fa_1's COUT
// tables at that corner, read here from the kit's own Liberty.
#[test]
fn the_corners_use_the_kits_index_points() {
    let description = aplint::characterise::description::read(&repository().join("cells/lib/library.toml")).unwrap();
    assert_eq!(description.corners.len(), 2);
    for corner in &description.corners {
        let path = pdk_root().join(format!("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{}.lib", corner.name));
        let kit = aplint::liberty::read(&path).unwrap();
        let cell = kit.cells().find(|c| c.name() == Some("sky130_fd_sc_hd__fa_1")).unwrap();
        let pin = cell.children("pin").find(|p| p.name() == Some("COUT")).unwrap();
        let timing = pin.children("timing").next().unwrap();
        let table = kit.table(timing.children("cell_rise").next().unwrap()).unwrap();
        let close = |ours: &[f64], kits: &[f64]| ours.len() == kits.len() && ours.iter().zip(kits).all(|(a, b)| (a - b).abs() <= 1e-6 * b);
        assert!(close(&corner.slews, &table.index_1), "{}: slews {:?} against the kit's {:?}", corner.name, corner.slews, table.index_1);
        assert!(close(&corner.loads, &table.index_2), "{}: loads {:?} against the kit's {:?}", corner.name, corner.loads, table.index_2);
        assert_eq!(kit.root.attribute("nom_voltage").map(|a| a.values[0].parse::<f64>().unwrap()), Some(corner.vdd));
    }
}
