// ------------------------------------------------------------
// library.rs: aplint on FA_X1 and the kit, against hand counts
// ------------------------------------------------------------
use serde_json::Value;
use std::path::PathBuf;
use std::process::Command;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("..")
}

fn kit() -> PathBuf {
    let pdk = std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder");
    PathBuf::from(pdk).join("sky130A/libs.ref/sky130_fd_sc_hd")
}

// FA_X1 as make builds it: the built GDS and the committed LEF
fn fa_x1() -> (PathBuf, PathBuf) {
    let gds = root().join("build/gds/FA_X1.gds");
    assert!(gds.is_file(), "{} is missing: run make cells first", gds.display());
    (gds, root().join("lef/FA_X1.lef"))
}

fn report(tag: &str, gds: &PathBuf, lef: &PathBuf, extra: &[&str]) -> (i32, Value) {
    let out = std::env::temp_dir().join(format!("aplint-library-{}-{}.json", tag, std::process::id()));
    let status = Command::new(env!("CARGO_BIN_EXE_aplint"))
        .current_dir(root())
        .args(["check", "--spec", "spec/arith.toml", "--gds"])
        .arg(gds)
        .arg("--lef")
        .arg(lef)
        .arg("--report")
        .arg(&out)
        .args(extra)
        .output()
        .expect("aplint runs");
    let json: Value = serde_json::from_str(&std::fs::read_to_string(&out).expect("a report")).expect("JSON");
    let _ = std::fs::remove_file(&out);
    (status.status.code().unwrap_or(-1), json)
}

fn check<'a>(json: &'a Value, cell: &str, name: &str) -> &'a Value {
    json["cells"]
        .as_array()
        .unwrap()
        .iter()
        .find(|c| c["cell"] == cell)
        .unwrap_or_else(|| panic!("no cell {}", cell))["checks"]
        .as_array()
        .unwrap()
        .iter()
        .find(|k| k["check"] == name)
        .unwrap_or_else(|| panic!("no check {}", name))
}

#[test]
fn fa_x1_passes_both_checks() {
    let (gds, lef) = fa_x1();
    let (code, json) = report("fa", &gds, &lef, &[]);
    assert_eq!(code, 0, "{}", json);
    assert_eq!(json["cells"][0]["verdict"], "pass");
}

// Hand count from lef/FA_X1.lef. COUT's li1 spans x 0.605 to 0.825 only in
// RECT 0.605 0.400 0.825 0.620, so a 0.17 um square fits on column 0.69
// alone and there only for y 0.485 to 0.535: row 0.51, one crossing. A's
// met1 is 0.26 um tall only in its block 1.45 to 1.77 by 0.72 to 0.98,
// exactly M1M2_PR's met1 part at (1.61, 0.85): one crossing. SIZE 12.42
// over the 0.46 um site is 27 sites.
#[test]
fn fa_x1_lattice_points_match_the_hand_count() {
    let (gds, lef) = fa_x1();
    let (_, json) = report("fa-grid", &gds, &lef, &["--only", "grid"]);
    let figures = &check(&json, "FA_X1", "grid")["figures"];
    assert_eq!(figures["COUT.lattice_points"], 1.0);
    assert_eq!(figures["A.lattice_points"], 1.0);
    assert_eq!(figures["sites"], 27.0);
}

// Hand count from the kit's LEF. a2111oi_1 A2 is RECT 2.905 1.020 3.540
// 1.290 and RECT 2.905 0.350 3.090 1.020. Column 2.99 (2.905 to 3.075)
// fits both, so y runs 0.435 to 1.205: rows 0.51, 0.85 and 1.19. Column
// 3.45 (3.365 to 3.535) fits the upper one only, y 1.105 to 1.205: row
// 1.19. Four crossings. C1 is RECT 1.435 1.050 1.770 2.455: column 1.61
// only, rows 1.19 to 2.21, four crossings.
#[test]
fn a_kit_pin_matches_the_hand_count() {
    let k = kit();
    let (_, json) = report(
        "kit-grid",
        &k.join("gds/sky130_fd_sc_hd.gds"),
        &k.join("lef/sky130_fd_sc_hd.lef"),
        &["--only", "grid", "--list"],
    );
    let figures = &check(&json, "sky130_fd_sc_hd__a2111oi_1", "grid")["figures"];
    assert_eq!(figures["A2.lattice_points"], 4.0);
    assert_eq!(figures["C1.lattice_points"], 4.0);
}

// design review R5: body pins on nwell and pwell are found through the map
#[test]
fn body_pins_give_no_finding() {
    let (gds, lef) = fa_x1();
    let (_, json) = report("fa-lef", &gds, &lef, &["--only", "lef"]);
    assert_eq!(check(&json, "FA_X1", "lef")["findings"].as_array().unwrap().len(), 0);

    let k = kit();
    let (_, json) = report(
        "kit-lef",
        &k.join("gds/sky130_fd_sc_hd.gds"),
        &k.join("lef/sky130_fd_sc_hd.lef"),
        &["--only", "lef", "--list"],
    );
    for cell in ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"] {
        let findings = check(&json, cell, "lef")["findings"].as_array().unwrap().clone();
        assert!(findings.is_empty(), "{}: {:?}", cell, findings);
    }
}

fn no_macro(json: &Value) -> Vec<String> {
    json["cells"]
        .as_array()
        .unwrap()
        .iter()
        .filter(|c| c["checks"][0]["findings"].as_array().unwrap().iter().any(|f| f["kind"] == "no_macro"))
        .map(|c| c["cell"].as_str().unwrap().to_string())
        .collect()
}

// design review R11: the hd GDS holds 446 structures, 437 of them in the
// fd LEF and eight more in the ef LEF; fill_2 of ef is in neither
#[test]
fn the_kit_list_reads_every_cell() {
    let k = kit();
    let gds = k.join("gds/sky130_fd_sc_hd.gds");
    let (code, json) = report("kit", &gds, &k.join("lef/sky130_fd_sc_hd.lef"), &["--list"]);
    assert_eq!(code, 0);
    assert_eq!(json["cells"].as_array().unwrap().len(), 446);
    let unnamed = no_macro(&json);
    assert_eq!(unnamed.len(), 9, "{:?}", unnamed);
    assert!(unnamed.iter().all(|n| n.starts_with("sky130_ef_sc_hd__")), "{:?}", unnamed);

    let out = std::env::temp_dir().join(format!("aplint-library-both-{}.json", std::process::id()));
    let status = Command::new(env!("CARGO_BIN_EXE_aplint"))
        .current_dir(root())
        .args(["check", "--list", "--spec", "spec/arith.toml", "--gds"])
        .arg(&gds)
        .arg("--lef")
        .arg(k.join("lef/sky130_fd_sc_hd.lef"))
        .arg("--lef")
        .arg(k.join("lef/sky130_ef_sc_hd.lef"))
        .arg("--report")
        .arg(&out)
        .status()
        .unwrap();
    assert!(status.success());
    let json: Value = serde_json::from_str(&std::fs::read_to_string(&out).unwrap()).unwrap();
    let _ = std::fs::remove_file(&out);
    assert_eq!(json["cells"].as_array().unwrap().len(), 446);
    assert_eq!(no_macro(&json), vec!["sky130_ef_sc_hd__fill_2".to_string()]);
}

// conb_1 ties LO to VGND and HI to VPWR through res_generic_po, which the
// kit draws as poly under poly.short
#[test]
fn a_poly_resistor_joins_no_nets() {
    let k = kit();
    let (_, json) = report("conb", &k.join("gds/sky130_fd_sc_hd.gds"), &k.join("lef/sky130_fd_sc_hd.lef"), &["--only", "lef", "--list"]);
    for cell in ["sky130_fd_sc_hd__conb_1", "sky130_fd_sc_hd__macro_sparecell"] {
        let findings = check(&json, cell, "lef")["findings"].as_array().unwrap().clone();
        assert!(findings.iter().all(|f| f["kind"] != "joined_nets"), "{}: {:?}", cell, findings);
    }
}

// ------------------------------------------------------------
// FA_X1 with repaired faults
// ------------------------------------------------------------
fn scratch_file(tag: &str, text: &str) -> PathBuf {
    let path = std::env::temp_dir().join(format!("aplint-library-{}-{}", tag, std::process::id()));
    std::fs::write(&path, text).unwrap();
    path
}

// FA_X1 with one edit of its committed LEF fails the lef check with a
// finding of the kind that holds the text
fn fa_x1_fails_with(tag: &str, old: &str, new: &str, kind: &str, says: &str) {
    let (gds, lef) = fa_x1();
    let text = std::fs::read_to_string(lef).unwrap();
    assert!(text.contains(old), "lef/FA_X1.lef has no {:?}", old);
    let edited = scratch_file(tag, &text.replacen(old, new, 1));
    let (code, json) = report(tag, &gds, &edited, &["--only", "lef"]);
    let _ = std::fs::remove_file(&edited);
    assert_eq!(code, 1, "{}", json);
    let found: Vec<String> = check(&json, "FA_X1", "lef")["findings"]
        .as_array()
        .unwrap()
        .iter()
        .map(|f| format!("{}: {}", f["kind"].as_str().unwrap(), f["cause"].as_str().unwrap()))
        .collect();
    assert!(found.iter().any(|f| f.starts_with(kind) && f.contains(says)), "{:?}", found);
}

// SUM's LEF pin cut to its lower rectangle leaves its 1.8 um column bare
#[test]
fn fa_x1_with_sum_cut_to_one_rectangle_fails() {
    fa_x1_fails_with("sum-cut", "        RECT 11.345 0.620 11.515 2.415 ;\n", "", "pin_metal_bare", "pin SUM's li1 metal");
}

#[test]
fn fa_x1_with_a_foreign_offset_fails() {
    fa_x1_fails_with("foreign", "FOREIGN FA_X1 ;", "FOREIGN FA_X1 0.460 0.000 ;", "outline", "(0.4600, 0.0000) to (12.8800, 2.7200)");
}

// FA_X1 and CMP42_X1 in one GDS, with FA_X1's LEF only
#[test]
fn a_cell_without_a_macro_is_named() {
    let (fa, lef) = fa_x1();
    let cmp = root().join("build/gds/CMP42_X1.gds");
    let mut both = gds21::GdsLibrary::load(&fa).unwrap();
    for s in gds21::GdsLibrary::load(&cmp).unwrap().structs {
        if !both.structs.iter().any(|t| t.name == s.name) {
            both.structs.push(s);
        }
    }
    let path = std::env::temp_dir().join(format!("aplint-library-both-{}.gds", std::process::id()));
    both.save(&path).unwrap();
    let (code, json) = report("no-macro", &path, &lef, &[]);
    let _ = std::fs::remove_file(&path);
    assert_eq!(code, 1, "{}", json);
    assert_eq!(no_macro(&json), vec!["CMP42_X1".to_string()]);
    assert_eq!(json["cells"][0]["verdict"], "pass");
}

// sky130_fd_sc_hdll as shipped: PROPERTY statements and the hd technology LEF
#[test]
fn the_hdll_library_is_read_as_shipped() {
    let pdk = PathBuf::from(std::env::var("PDK_ROOT").unwrap()).join("sky130_fd_sc_hdll");
    let (code, json) = report(
        "hdll",
        &pdk.join("gds/sky130_fd_sc_hdll.gds"),
        &pdk.join("lef/sky130_fd_sc_hdll_merged.lef"),
        &["--list"],
    );
    assert_eq!(code, 0, "{}", json);
    assert!(json["properties_set_aside"].as_u64().unwrap() > 0);
    assert!(json["cells"].as_array().unwrap().len() > 300);
}
