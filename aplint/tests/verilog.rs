// ------------------------------------------------------------
// verilog.rs: aplint verilog on a small and the kit Liberty
// ------------------------------------------------------------
mod common;

use common::{case, pdk_root, Scratch};
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::time::Instant;

// ------------------------------------------------------------
// Files
// ------------------------------------------------------------
fn kit_liberty() -> PathBuf {
    pdk_root().join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib")
}

fn text(path: &Path) -> String {
    std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {}", path.display(), e))
}

fn verilog(liberty: &Path, out: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_aplint")).arg("verilog").arg("--liberty").arg(liberty).arg("--out").arg(out).output().unwrap()
}

// the two-cell case with one piece of text replaced
fn case_with(scratch: &Scratch, old: &str, new: &str) -> PathBuf {
    let original = text(&case("liberty_two_cells.lib"));
    assert!(original.contains(old), "liberty_two_cells.lib has no text {:?}", old);
    scratch.file("liberty_two_cells.lib", &original.replacen(old, new, 1))
}

fn refused(output: &Output, words: &str) {
    let stderr = String::from_utf8_lossy(&output.stderr);
    assert_eq!(output.status.code(), Some(2), "stdout:\n{}stderr:\n{}", String::from_utf8_lossy(&output.stdout), stderr);
    assert!(stderr.starts_with("aplint: error: "), "{}", stderr);
    assert!(stderr.contains(words), "stderr does not hold {:?}:\n{}", words, stderr);
}

fn tool(name: &str) -> PathBuf {
    let path = std::env::var_os("PATH").unwrap_or_default();
    std::env::split_paths(&path)
        .map(|dir| dir.join(name))
        .find(|candidate| candidate.is_file())
        .unwrap_or_else(|| panic!("{} is not on PATH, so the models cannot be compiled", name))
}

// ------------------------------------------------------------
// The two-cell case
// ------------------------------------------------------------
const AND2_X1: &str = "\
// ------------------------------------------------------------
// AND2_X1.v: written by aplint verilog from liberty_two_cells.lib
// ------------------------------------------------------------
`timescale 1ns / 1ps

module AND2_X1 (
    input  A,
    input  B,
    output Y
);

    assign Y = A & B;

    specify
        (A => Y) = (0.105, 0.120);
        (B => Y) = (0.110, 0.125);
    endspecify

endmodule
";

const XOR2_X1: &str = "\
// ------------------------------------------------------------
// XOR2_X1.v: written by aplint verilog from liberty_two_cells.lib
// ------------------------------------------------------------
`timescale 1ns / 1ps

module XOR2_X1 (
    input  A,
    input  B,
    output Y
);

    assign Y = (A ^ B);

    specify
        (A => Y) = (0.150, 0.140);
        (B => Y) = (0.170, 0.160);
    endspecify

endmodule
";

// both cells once, checking every line
fn two_cells(scratch: &Scratch) -> Vec<PathBuf> {
    let out = scratch.path("verilog");
    let output = verilog(&case("liberty_two_cells.lib"), &out);
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert_eq!(output.status.code(), Some(0), "{}{}", stdout, String::from_utf8_lossy(&output.stderr));
    let files = [out.join("AND2_X1.v"), out.join("XOR2_X1.v")];
    let printed: Vec<String> = files.iter().map(|f| format!("wrote {}", f.display())).collect();
    assert_eq!(stdout.lines().collect::<Vec<_>>(), printed);

    let mut written: Vec<PathBuf> = std::fs::read_dir(&out).unwrap().map(|e| e.unwrap().path()).collect();
    written.sort();
    assert_eq!(written, files);
    for (file, expected) in files.iter().zip([AND2_X1, XOR2_X1]) {
        let got = text(file);
        for (n, (a, b)) in got.lines().zip(expected.lines()).enumerate() {
            assert_eq!(a, b, "{} line {}", file.display(), n + 1);
        }
        assert_eq!(got.lines().count(), expected.lines().count(), "{}", file.display());
        assert!(got.ends_with("endmodule\n"));
    }
    files.to_vec()
}

#[test]
fn the_two_cells_are_modelled() {
    let scratch = Scratch::new("verilog");
    two_cells(&scratch);
}

// the bench waits out each arc and samples the output on either side of its delay
const BENCH: &str = "\
`timescale 1ns / 1ps

module bench;
    reg a, b;
    wire and_y, xor_y;
    integer i, errors;

    AND2_X1 and_cell (.A(a), .B(b), .Y(and_y));
    XOR2_X1 xor_cell (.A(a), .B(b), .Y(xor_y));

    task check(input actual, input wanted, input [8*24-1:0] what);
        if (actual !== wanted) begin
            $display(\"FAIL %0s at %0t\", what, $time);
            errors = errors + 1;
        end
    endtask

    initial begin
        errors = 0;
        for (i = 0; i < 4; i = i + 1) begin
            {a, b} = i;
            #1;
            check(and_y, a & b, \"AND2_X1 function\");
            check(xor_y, a ^ b, \"XOR2_X1 function\");
        end

        a = 0; b = 1; #1;
        a = 1;
        #0.100 check(and_y, 1'b0, \"AND2_X1 A rise early\");
        #0.010 check(and_y, 1'b1, \"AND2_X1 A rise late\");
        #1 a = 0;
        #0.115 check(and_y, 1'b1, \"AND2_X1 A fall early\");
        #0.010 check(and_y, 1'b0, \"AND2_X1 A fall late\");

        a = 0; b = 0; #1;
        b = 1;
        #0.165 check(xor_y, 1'b0, \"XOR2_X1 B rise early\");
        #0.010 check(xor_y, 1'b1, \"XOR2_X1 B rise late\");

        if (errors == 0) $display(\"PASS\");
        $finish;
    end
endmodule
";

#[test]
fn the_models_compile_and_keep_their_delays_in_iverilog() {
    let iverilog = tool("iverilog");
    let vvp = tool("vvp");
    let scratch = Scratch::new("verilog");
    let mut sources = two_cells(&scratch);
    sources.push(scratch.file("bench.v", BENCH));
    let image = scratch.path("bench.vvp");

    let compiled = Command::new(iverilog).args(["-g2012", "-gspecify", "-o"]).arg(&image).args(&sources).output().unwrap();
    let messages = format!("{}{}", String::from_utf8_lossy(&compiled.stdout), String::from_utf8_lossy(&compiled.stderr));
    assert!(compiled.status.success(), "iverilog:\n{}", messages);
    assert!(messages.trim().is_empty(), "iverilog warns:\n{}", messages);

    let run = Command::new(vvp).arg("-n").arg(&image).output().unwrap();
    let stdout = String::from_utf8_lossy(&run.stdout);
    assert!(run.status.success(), "vvp:\n{}{}", stdout, String::from_utf8_lossy(&run.stderr));
    assert_eq!(stdout.lines().filter(|l| !l.contains("$finish")).collect::<Vec<_>>(), ["PASS"], "vvp:\n{}", stdout);
}

// ------------------------------------------------------------
// Bad inputs
// ------------------------------------------------------------
#[test]
fn a_missing_liberty_gives_exit_2() {
    let scratch = Scratch::new("verilog");
    let missing = scratch.path("absent.lib");
    let output = verilog(&missing, &scratch.path("verilog"));
    refused(&output, &format!("{}: cannot read", missing.display()));
    assert!(!scratch.path("verilog").exists());
}

#[test]
fn an_empty_liberty_gives_exit_2() {
    let scratch = Scratch::new("verilog");
    let empty = scratch.file("empty.lib", "\n");
    refused(&verilog(&empty, &scratch.path("verilog")), &format!("{}: the file is empty", empty.display()));
    let comment = scratch.file("comment.lib", "/* no library */\n");
    refused(&verilog(&comment, &scratch.path("verilog")), "line 2: the file holds no library group");
}

#[test]
fn a_missing_semicolon_gives_exit_2() {
    let scratch = Scratch::new("verilog");
    let garbled = case_with(&scratch, "time_unit : \"1ns\";", "time_unit : \"1ns\"");
    let output = verilog(&garbled, &scratch.path("verilog"));
    refused(&output, &format!("{}: line 6: missing semicolon after attribute time_unit", garbled.display()));
    assert!(!scratch.path("verilog").exists());
}

#[test]
fn a_short_values_row_gives_exit_2() {
    let scratch = Scratch::new("verilog");
    let short = case_with(&scratch, "\"0.159, 0.160, 0.161\", \\", "\"0.159, 0.160\", \\");
    let output = verilog(&short, &scratch.path("verilog"));
    refused(&output, "cell_fall (delay_3x3): values row 2 has 2 entries for 3 index points");
    assert!(!scratch.path("verilog").exists());
}

#[test]
fn a_garbled_number_gives_exit_2() {
    let scratch = Scratch::new("verilog");
    let garbled = case_with(&scratch, "\"0.119, 0.120, 0.121\", \\", "\"0.119, 0.l20, 0.121\", \\");
    refused(&verilog(&garbled, &scratch.path("verilog")), "cell_rise (delay_3x3): values row 2 entry 2 \"0.l20\" is not a number");
}

#[test]
fn an_output_without_a_function_gives_exit_2() {
    let scratch = Scratch::new("verilog");
    let bare = case_with(&scratch, "function : \"A&B\";", "");
    refused(&verilog(&bare, &scratch.path("verilog")), "cell AND2_X1: output Y has no function");
}

#[test]
fn a_command_without_its_options_gives_exit_2() {
    let output = Command::new(env!("CARGO_BIN_EXE_aplint")).args(["verilog", "--liberty"]).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
    let output = Command::new(env!("CARGO_BIN_EXE_aplint")).args(["verilog", "--out", "x"]).output().unwrap();
    assert_eq!(output.status.code(), Some(2));
}

// ------------------------------------------------------------
// The kit Liberty
// ------------------------------------------------------------
#[test]
fn the_kit_liberty_is_read() {
    let path = kit_liberty();
    let start = Instant::now();
    let library = aplint::liberty::read(&path).unwrap_or_else(|e| panic!("{}", e));
    eprintln!("{} read in {:.3} s", path.display(), start.elapsed().as_secs_f64());

    assert_eq!(library.name(), "sky130_fd_sc_hd__tt_025C_1v80");
    assert!(library.cells().count() > 400, "{} cells", library.cells().count());
    let fa = library.cells().find(|c| c.name() == Some("sky130_fd_sc_hd__fa_1")).expect("no fa_1 in the kit Liberty");
    let outputs: Vec<&str> =
        fa.children("pin").filter(|p| p.value("direction") == Some("output")).map(|p| p.name().unwrap()).collect();
    assert_eq!(outputs, ["COUT", "SUM"]);

    let model = aplint::verilog::model(&library, fa, "sky130_fd_sc_hd__tt_025C_1v80.lib").unwrap_or_else(|e| panic!("{}", e));
    assert!(model.contains("    assign COUT = (A & B) | (A & CIN) | (B & CIN);\n"), "{}", model);
    assert_eq!(model.lines().filter(|l| l.contains(" => ")).count(), 6, "{}", model);
}
