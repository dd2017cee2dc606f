// ------------------------------------------------------------
// limits.rs: each check's limit, just past and just inside
// ------------------------------------------------------------
use gds21::{GdsBoundary, GdsBox, GdsElement, GdsLibrary, GdsNode, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem, GdsUnits};
use std::fmt::Write;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::atomic::{AtomicUsize, Ordering};

// a rectangle x1, y1, x2, y2 in 0.0001 um, the GDS database unit here
type Rect = [i64; 4];
type Layer = (i16, i16);

const CELL: &str = "SAMPLE_X1";

// GDS layers of the kit map and the specification
const OUTLINE:         Layer = (81, 4);
const NWELL:           Layer = (64, 20);
const NWELL_LABEL:     Layer = (64, 5);
const SUBSTRATE_LABEL: Layer = (64, 59);
const TAP:             Layer = (65, 44);
const LICON:           Layer = (66, 44);
const LI1:             Layer = (67, 20);
const LI1_LABEL:       Layer = (67, 5);
const MCON:            Layer = (67, 44);
const POLY:            Layer = (66, 20);
const POLY_RESISTOR:   Layer = (66, 15);
const MET1:            Layer = (68, 20);
const MET1_LABEL:      Layer = (68, 5);

// four unithd sites, with A on crossings (0.69, 0.51) and (0.69, 0.85)
// and Y on (1.15, 1.19), each with no room to spare
const FRAME: Rect = [0,      0,      18_400, 27_200];
const WELL:  Rect = [0,      15_700, 18_400, 27_200];
const PIN_A: Rect = [6050,   3400,   7750,   10_200];
const PIN_Y: Rect = [9900,   10_600, 13_100, 13_200];
const SPARE: Rect = [14_000, 3400,   15_700, 10_200];

fn shift(r: Rect, dx: i64, dy: i64) -> Rect {
    [r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy]
}

fn grow(r: Rect, by: i64) -> Rect {
    [r[0] - by, r[1] - by, r[2] + by, r[3] + by]
}

// ------------------------------------------------------------
// The sample cell
// ------------------------------------------------------------
struct Pin {
    name: &'static str,
    usage: &'static str,
    shapes: Vec<(&'static str, Rect)>,
}

struct Sample {
    size: (i64, i64),
    site: Option<&'static str>,
    foreign: Option<(i64, i64)>,
    pins: Vec<Pin>,
    obs: Vec<(&'static str, Rect)>,
    shapes: Vec<(Layer, Rect)>,
    boxes: Vec<(Layer, Rect)>,
    nodes: Vec<(Layer, (i64, i64))>,
    labels: Vec<(Layer, &'static str, (i64, i64))>,
    // a structure placed in the cell: its turn in degrees, origin and shapes
    child: Option<(f64, (i64, i64), Vec<(Layer, Rect)>)>,
    // a second top structure with no macro
    stranger: Option<&'static str>,
}

fn sample() -> Sample {
    let pin = |name, usage, layer, rect| Pin { name, usage, shapes: vec![(layer, rect)] };
    Sample {
        size: (18_400, 27_200),
        site: Some("unithd"),
        foreign: None,
        pins: vec![
            pin("A", "SIGNAL", "li1", PIN_A),
            pin("Y", "SIGNAL", "met1", PIN_Y),
            pin("VPB", "POWER", "nwell", WELL),
            pin("VNB", "GROUND", "pwell", [0, 0, 18_400, 15_700]),
        ],
        obs: vec![("li1", SPARE)],
        shapes: vec![(OUTLINE, FRAME), (NWELL, WELL), (LI1, PIN_A), (MET1, PIN_Y), (LI1, SPARE)],
        boxes: Vec::new(),
        nodes: Vec::new(),
        child: None,
        stranger: None,
        labels: vec![
            (NWELL_LABEL, "VPB", (9200, 21_000)),
            (SUBSTRATE_LABEL, "VNB", (9200, 2000)),
            (LI1_LABEL, "A", (6900, 6800)),
            (MET1_LABEL, "Y", (11_500, 11_900)),
        ],
    }
}

fn um(value: i64) -> String {
    let sign = if value < 0 { "-" } else { "" };
    format!("{}{}.{:04}", sign, value.abs() / 10_000, value.abs() % 10_000)
}

impl Sample {
    fn pin(&mut self, name: &str) -> &mut Pin {
        self.pins.iter_mut().find(|p| p.name == name).unwrap()
    }

    // every GDS shape on a layer that equals the old rectangle
    fn redraw(&mut self, layer: Layer, old: Rect, new: Rect) {
        let mut hits = 0;
        for shape in self.shapes.iter_mut().filter(|(l, r)| *l == layer && *r == old) {
            shape.1 = new;
            hits += 1;
        }
        assert!(hits > 0, "no shape {:?} on {:?}", old, layer);
    }

    // a pin's rectangles on one layer of its own
    fn set_pin(&mut self, name: &str, rects: &[Rect]) {
        let pin = self.pin(name);
        let layer = pin.shapes[0].0;
        pin.shapes = rects.iter().map(|r| (layer, *r)).collect();
    }

    // a pin's LEF rectangle and its GDS metal together
    fn move_pin(&mut self, name: &str, layer: Layer, old: Rect, new: Rect) {
        self.set_pin(name, &[new]);
        self.redraw(layer, old, new);
    }

    fn lef(&self) -> String {
        let mut s = String::from("VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n");
        let _ = writeln!(s, "MACRO {}\n  CLASS CORE ;", CELL);
        if let Some((x, y)) = self.foreign {
            let _ = writeln!(s, "  FOREIGN {} {} {} ;", CELL, um(x), um(y));
        }
        let _ = writeln!(s, "  ORIGIN 0 0 ;");
        let _ = writeln!(s, "  SIZE {} BY {} ;", um(self.size.0), um(self.size.1));
        if let Some(site) = self.site {
            let _ = writeln!(s, "  SITE {} ;", site);
        }
        let rect = |s: &mut String, r: &Rect| {
            let _ = writeln!(s, "        RECT {} {} {} {} ;", um(r[0]), um(r[1]), um(r[2]), um(r[3]));
        };
        for pin in &self.pins {
            let _ = writeln!(s, "  PIN {}\n    DIRECTION INOUT ;", pin.name);
            if !pin.usage.is_empty() {
                let _ = writeln!(s, "    USE {} ;", pin.usage);
            }
            if !pin.shapes.is_empty() {
                let _ = writeln!(s, "    PORT");
                for (layer, r) in &pin.shapes {
                    let _ = writeln!(s, "      LAYER {} ;", layer);
                    rect(&mut s, r);
                }
                let _ = writeln!(s, "    END");
            }
            let _ = writeln!(s, "  END {}", pin.name);
        }
        s.push_str("  OBS\n");
        for (layer, r) in &self.obs {
            let _ = writeln!(s, "      LAYER {} ;", layer);
            rect(&mut s, r);
        }
        let _ = writeln!(s, "  END\nEND {}\nEND LIBRARY", CELL);
        s
    }

    fn gds(&self) -> GdsLibrary {
        let point = |x: i64, y: i64| GdsPoint::new(x as i32, y as i32);
        let mut cell = GdsStruct::new(CELL);
        for ((layer, datatype), r) in &self.shapes {
            let xy = vec![point(r[0], r[1]), point(r[2], r[1]), point(r[2], r[3]), point(r[0], r[3]), point(r[0], r[1])];
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: *layer, datatype: *datatype, xy, ..Default::default() }));
        }
        for ((layer, texttype), text, (x, y)) in &self.labels {
            let string = text.to_string();
            let xy = point(*x, *y);
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem { string, layer: *layer, texttype: *texttype, xy, ..Default::default() }));
        }
        for ((layer, boxtype), r) in &self.boxes {
            let xy = [point(r[0], r[1]), point(r[2], r[1]), point(r[2], r[3]), point(r[0], r[3]), point(r[0], r[1])];
            cell.elems.push(GdsElement::GdsBox(GdsBox { layer: *layer, boxtype: *boxtype, xy, ..Default::default() }));
        }
        for ((layer, nodetype), (x, y)) in &self.nodes {
            let xy = vec![point(*x, *y)];
            cell.elems.push(GdsElement::GdsNode(GdsNode { layer: *layer, nodetype: *nodetype, xy, ..Default::default() }));
        }
        let mut library = GdsLibrary::new("limits");
        library.units = GdsUnits::new(1e-4, 1e-10);
        if let Some((angle, (x, y), shapes)) = &self.child {
            let mut child = GdsStruct::new("SAMPLE_PART");
            for ((layer, datatype), r) in shapes {
                let xy = vec![point(r[0], r[1]), point(r[2], r[1]), point(r[2], r[3]), point(r[0], r[3]), point(r[0], r[1])];
                child.elems.push(GdsElement::GdsBoundary(GdsBoundary { layer: *layer, datatype: *datatype, xy, ..Default::default() }));
            }
            let strans = GdsStrans { angle: Some(*angle), ..Default::default() };
            cell.elems.push(GdsElement::GdsStructRef(GdsStructRef {
                name: "SAMPLE_PART".to_string(),
                xy: point(*x, *y),
                strans: Some(strans),
                ..Default::default()
            }));
            library.structs.push(child);
        }
        library.structs.push(cell);
        if let Some(name) = self.stranger {
            let mut other = GdsStruct::new(name);
            other.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: OUTLINE.0,
                datatype: OUTLINE.1,
                xy: vec![point(0, 0), point(4600, 0), point(4600, 27_200), point(0, 27_200), point(0, 0)],
                ..Default::default()
            }));
            library.structs.push(other);
        }
        library
    }
}

// ------------------------------------------------------------
// Runs
// ------------------------------------------------------------
fn pdk_root() -> PathBuf {
    std::env::var_os("PDK_ROOT")
        .filter(|root| !root.is_empty())
        .map(PathBuf::from)
        .unwrap_or_else(|| PathBuf::from("/opt/pdk"))
}

struct Run {
    code: Option<i32>,
    stdout: String,
    report: serde_json::Value,
}

fn check(cell: &Sample, extra: &[&str]) -> Run {
    static COUNT: AtomicUsize = AtomicUsize::new(0);
    let number = COUNT.fetch_add(1, Ordering::SeqCst);
    let dir = std::env::temp_dir().join(format!("aplint-limits-{}-{}", std::process::id(), number));
    std::fs::create_dir_all(&dir).unwrap();
    let (gds, lef, report) = (dir.join("sample.gds"), dir.join("sample.lef"), dir.join("report.json"));
    cell.gds().save(&gds).unwrap();
    std::fs::write(&lef, cell.lef()).unwrap();

    let spec = Path::new(env!("CARGO_MANIFEST_DIR")).join("../spec/arith.toml");
    let output = Command::new(env!("CARGO_BIN_EXE_aplint"))
        .arg("check")
        .arg("--spec").arg(spec)
        .arg("--gds").arg(&gds)
        .arg("--lef").arg(&lef)
        .arg("--report").arg(&report)
        .args(extra)
        .env("PDK_ROOT", pdk_root())
        .output()
        .unwrap();
    let report = std::fs::read_to_string(&report).map(|t| serde_json::from_str(&t).unwrap()).unwrap_or_default();
    let _ = std::fs::remove_dir_all(&dir);
    assert!(output.stderr.is_empty(), "{}", String::from_utf8_lossy(&output.stderr));
    Run { code: output.status.code(), stdout: String::from_utf8_lossy(&output.stdout).into_owned(), report }
}

fn passes(cell: &Sample) {
    let run = check(cell, &[]);
    assert_eq!(run.code, Some(0), "{}\n{}", run.stdout, cell.lef());
}

// the finding's line reads: cell  check  kind  (x, y)  cause
fn fails(cell: &Sample, check_kind: &str, cause: &str) {
    let run = check(cell, &[]);
    assert_eq!(run.code, Some(1), "{}", run.stdout);
    let line = run.stdout.lines().find(|l| l.starts_with(&format!("{}  {}  ", CELL, check_kind)));
    let line = line.unwrap_or_else(|| panic!("no {} finding:\n{}", check_kind, run.stdout));
    assert!(line.contains(cause), "{} does not say {:?}", line, cause);
}

// ------------------------------------------------------------
// The sample
// ------------------------------------------------------------
#[test]
fn the_sample_passes_both_checks() {
    let run = check(&sample(), &[]);
    assert_eq!(run.code, Some(0), "{}", run.stdout);
    assert!(run.stdout.contains(&format!("{}  pass   pass   pass", CELL)), "{}", run.stdout);
}

// ------------------------------------------------------------
// Grid
// ------------------------------------------------------------
#[test]
fn height_is_the_row() {
    passes(&sample());
    let mut tall = sample();
    tall.size.1 = 27_250;
    tall.redraw(OUTLINE, FRAME, [0, 0, 18_400, 27_250]);
    fails(&tall, "grid  height", "height 2.725 um, the row is 2.72 um");
}

#[test]
fn width_is_whole_sites() {
    passes(&sample());
    let mut wide = sample();
    wide.size.0 = 18_450;
    wide.redraw(OUTLINE, FRAME, [0, 0, 18_450, 27_200]);
    fails(&wide, "grid  width_sites", "width 1.845 um is not a whole number of 0.46 um sites");
}

#[test]
fn a_gds_vertex_lies_on_the_grid() {
    let mut on = sample();
    on.redraw(LI1, SPARE, [14_000, 3400, 15_650, 10_200]);
    passes(&on);
    let mut off = sample();
    off.redraw(LI1, SPARE, [14_000, 3400, 15_675, 10_200]);
    fails(&off, "grid  off_grid", "2 GDS vertices on 67/20 lie off the 0.005 um grid, first (1.5675, 0.34)");
}

#[test]
fn a_lef_coordinate_lies_on_the_grid() {
    let mut on = sample();
    on.obs = vec![("li1", [14_000, 3400, 15_750, 10_200])];
    passes(&on);
    let mut off = sample();
    off.obs = vec![("li1", [14_000, 3400, 15_725, 10_200])];
    fails(&off, "grid  off_grid", "1 LEF coordinates lie off the 0.005 um grid, first (1.5725, 1.02)");
    off.obs = vec![("li1", [14_000, 3400, 15_701, 10_200])];
    fails(&off, "grid  off_grid", "first (1.5701, 1.02)");
}

#[test]
fn the_site_is_unithd() {
    passes(&sample());
    let mut none = sample();
    none.site = None;
    fails(&none, "grid  site", "the LEF gives no SITE");
    let mut double = sample();
    double.site = Some("unithddbl");
    fails(&double, "grid  site", "SITE is unithddbl, the row's site is unithd");
}

#[test]
fn an_li1_pin_keeps_its_crossing() {
    let mut off = sample();
    off.move_pin("A", LI1, PIN_A, shift(PIN_A, 50, 0));
    fails(&off, "grid  pin_off_lattice", "pin A holds 0 lattice crossings on li1 where L1M1_PR's li1 part fits");
    let wider = [6000, 3400, 7800, 10_200];
    let mut inside = sample();
    inside.move_pin("A", LI1, PIN_A, shift(wider, 50, 0));
    passes(&inside);
}

// design review R4: a met1 pin must hold its row, not merely touch it
#[test]
fn a_met1_pin_keeps_its_row() {
    let mut off = sample();
    off.move_pin("Y", MET1, PIN_Y, shift(PIN_Y, 0, 50));
    fails(&off, "grid  pin_off_lattice", "the nearest crossing (1.15, 1.19) leaves 0.0016 um2 of it off the pin");
    let taller = [9900, 10_550, 13_100, 13_250];
    let mut inside = sample();
    inside.move_pin("Y", MET1, PIN_Y, shift(taller, 0, 50));
    passes(&inside);
}

// one piece 0.005 um short of its crossing, one 0.015 um short
#[test]
fn the_nearest_crossing_is_the_least_uncovered_in_either_order() {
    let low_left = [6100, 4250, 7800, 5950];
    let high_right = [15_400, 7650, 17_100, 9350];
    let cases = [
        (low_left, high_right, "(0.69, 0.51) leaves", "(0.6900, 0.5100)"),
        (shift(low_left, 100, 0), shift(high_right, -100, 0), "(1.61, 0.85) leaves", "(1.6100, 0.8500)"),
    ];
    for (first, second, cause, place) in cases {
        for rects in [vec![first, second], vec![second, first]] {
            let mut cell = sample();
            cell.set_pin("A", &rects);
            let run = check(&cell, &["--only", "grid"]);
            assert_eq!(run.code, Some(1), "{}", run.stdout);
            assert!(run.stdout.contains(&format!("pin_off_lattice  {}", place)), "{}", run.stdout);
            assert!(run.stdout.contains(&format!("the nearest crossing {}", cause)), "{}", run.stdout);
        }
    }
}

// A judged on met1, its topmost layer, with its li1 and met1 shapes in either order
#[test]
fn a_pin_is_judged_on_its_topmost_layer() {
    let block = [5300, 3800, 8500, 6400];
    let cases = [(PIN_A, shift(block, 0, 50), Some(1)), (shift(PIN_A, 50, 0), block, Some(0))];
    for (li1, met1, code) in cases {
        for shapes in [vec![("li1", li1), ("met1", met1)], vec![("met1", met1), ("li1", li1)]] {
            let mut cell = sample();
            cell.pin("A").shapes = shapes;
            let run = check(&cell, &["--only", "grid"]);
            assert_eq!(run.code, code, "{}\n{}", run.stdout, cell.lef());
            if code == Some(1) {
                assert!(run.stdout.contains("pin A holds 0 lattice crossings on met1"), "{}", run.stdout);
            }
        }
    }
}

// a pin off every routing layer is placed at its own shapes, and the
// cause says that a pin without USE was taken as a signal pin
#[test]
fn a_pin_off_the_routing_layers_is_placed_at_its_shapes() {
    let mut cut = sample();
    cut.pin("A").usage = "";
    cut.pin("A").shapes = vec![("licon", [6050, 4250, 7750, 5950])];
    let run = check(&cut, &["--only", "grid"]);
    assert_eq!(run.code, Some(1), "{}", run.stdout);
    let line = run.stdout.lines().find(|l| l.contains("grid  pin_layer")).unwrap_or_else(|| panic!("{}", run.stdout));
    assert!(line.contains("(0.6900, 0.5100)  pin A has no shape on a routing layer (the LEF gives it no USE, so it is taken as a signal pin)"), "{}", line);

    let mut bare = sample();
    bare.pin("A").usage = "SIGNAL";
    bare.pin("A").shapes.clear();
    let run = check(&bare, &["--only", "grid"]);
    let line = run.stdout.lines().find(|l| l.contains("grid  pin_layer")).unwrap_or_else(|| panic!("{}", run.stdout));
    assert!(line.contains("(0.9200, 1.3600)  pin A has no shape on a routing layer"), "{}", line);
    assert!(!line.contains("USE"), "{}", line);
}

// a placement turned by other than a quarter turn cannot be read, so the
// grid check fails it as the LEF check does; a quarter turn is read
#[test]
fn a_turned_placement_fails_the_grid_check() {
    let part = vec![(LI1, [0, 0, 1000, 1000])];
    let mut quarter = sample();
    quarter.obs.push(("li1", [13_000, 14_000, 14_000, 15_000]));
    quarter.child = Some((90.0, (14_000, 14_000), part.clone()));
    let run = check(&quarter, &["--only", "grid"]);
    assert_eq!(run.code, Some(0), "{}", run.stdout);
    let mut turned = quarter;
    turned.child = Some((45.0, (14_000, 14_000), part));
    for only in ["grid", "lef"] {
        let run = check(&turned, &["--only", only]);
        assert_eq!(run.code, Some(1), "{}", run.stdout);
        assert!(run.stdout.contains(&format!("{}  not_read  (1.4000, 1.4000)  a reference turned by 45 degrees is not read", only)), "{}", run.stdout);
    }
}

// ------------------------------------------------------------
// LEF against GDS
// ------------------------------------------------------------
#[test]
fn size_is_the_outline_marker() {
    let halves = [[0, 0, 9200, 27_200], [9200, 0, 18_400, 27_200]];
    let mut split = sample();
    split.shapes.retain(|(l, _)| *l != OUTLINE);
    split.shapes.extend(halves.iter().map(|r| (OUTLINE, *r)));
    passes(&split);

    let long = [9200, 0, 18_450, 27_200];
    for pair in [[halves[0], long], [long, halves[0]]] {
        let mut past = sample();
        past.shapes.retain(|(l, _)| *l != OUTLINE);
        past.shapes.extend(pair.iter().map(|r| (OUTLINE, *r)));
        fails(&past, "lef  outline", "spans (0.0000, 0.0000) to (1.8450, 2.7200), LEF SIZE 1.84 BY 2.72");
    }
}

// the GDS metal moves against a fixed LEF rectangle, so that the grid check is unchanged
#[test]
fn a_pin_rectangle_lies_on_its_shape() {
    let mut off = sample();
    off.redraw(LI1, PIN_A, shift(PIN_A, -50, 0));
    fails(&off, "lef  pin_off_shape", "0.0034 um2 of it leaves the GDS shape");
    let mut inside = sample();
    inside.redraw(LI1, PIN_A, shift(grow(PIN_A, 50), -50, 0));
    passes(&inside);
}

#[test]
fn every_label_is_a_pin() {
    let mut again = sample();
    again.labels.push((LI1_LABEL, "A", (6900, 9000)));
    passes(&again);
    let mut stray = sample();
    stray.labels.push((LI1_LABEL, "B", (14_800, 6800)));
    fails(&stray, "lef  label_without_pin", "label B on li1 has no LEF pin");
}

#[test]
fn a_label_sits_on_its_metal() {
    let mut edge = sample();
    edge.labels.push((LI1_LABEL, "A", (7750, 9000)));
    passes(&edge);
    let mut past = sample();
    past.labels.push((LI1_LABEL, "A", (7800, 9000)));
    fails(&past, "lef  floating_label", "label A touches no li1 shape");
}

#[test]
fn one_net_carries_one_name() {
    let mut joined = sample();
    joined.labels.push((LI1_LABEL, "Y", (6900, 9000)));
    fails(&joined, "lef  joined_nets", "one net carries the labels A, Y");
}

// Y's li1 part is named only through the mcon to its labelled met1
#[test]
fn nets_join_through_mcon() {
    let li1 = [10_650, 10_600, 12_350, 13_200];
    let mut cell = sample();
    cell.pin("Y").shapes.push(("li1", li1));
    cell.shapes.push((LI1, li1));
    fails(&cell, "lef  pin_off_shape", "no li1 metal is labelled Y");
    cell.shapes.push((MCON, [10_650, 11_050, 12_350, 12_750]));
    passes(&cell);
}

// the substrate named by a tap through licon and li1 labelled VNB, and not
// by a tap in the n-well
#[test]
fn the_substrate_is_named_through_a_tap() {
    let tapped = |dy: i64| {
        let mut cell = sample();
        cell.labels.retain(|(_, name, _)| *name != "VNB");
        let tap = shift([1000, 1000, 3000, 3000], 0, dy);
        cell.shapes.extend([(TAP, tap), (LICON, grow(tap, -500)), (LI1, tap)]);
        cell.obs.push(("li1", tap));
        cell.labels.push((LI1_LABEL, "VNB", (2000, 2000 + dy)));
        cell
    };
    passes(&tapped(0));
    fails(&tapped(18_000), "lef  pin_off_shape", "nothing names the substrate VNB");
}

#[test]
fn unlabelled_metal_lies_under_its_obs() {
    let mut inside = sample();
    inside.redraw(LI1, SPARE, [14_050, 3400, 15_700, 10_200]);
    passes(&inside);
    let mut past = sample();
    past.redraw(LI1, SPARE, [14_000, 3400, 15_750, 10_200]);
    fails(&past, "lef  metal_not_covered", "0.0034 um2 of li1 metal on no LEF pin lies outside every OBS");
}

#[test]
fn the_body_pins_pass() {
    let run = check(&sample(), &["--only", "lef"]);
    assert_eq!(run.code, Some(0), "{}", run.stdout);
    let mut unnamed = sample();
    unnamed.labels.retain(|(_, name, _)| *name != "VNB");
    fails(&unnamed, "lef  pin_off_shape", "nothing names the substrate VNB");
}

#[test]
fn the_nwell_pin_stays_on_the_nwell() {
    let mut inside = sample();
    inside.set_pin("VPB", &[grow(WELL, -50)]);
    passes(&inside);
    let mut past = sample();
    past.set_pin("VPB", &[[0, 15_650, 18_400, 27_200]]);
    fails(&past, "lef  pin_off_shape", "0.0092 um2 of it leaves the GDS shape");
}

#[test]
fn the_substrate_pin_stays_out_of_the_nwell() {
    let mut touching = sample();
    touching.set_pin("VNB", &[[0, 0, 18_400, 15_700]]);
    passes(&touching);
    let mut past = sample();
    past.set_pin("VNB", &[[0, 0, 18_400, 15_750]]);
    fails(&past, "lef  pin_off_shape", "pin VNB rectangle (0.0000, 0.0000) to (1.8400, 1.5750) on pwell reaches into the n-well");
}

// ------------------------------------------------------------
// Repairs of the LEF-against-GDS check
// ------------------------------------------------------------
#[test]
fn a_pin_without_a_port_fails() {
    for (name, usage) in [("VPWR", "POWER"), ("B", "SIGNAL")] {
        let mut cell = sample();
        cell.pins.push(Pin { name, usage, shapes: Vec::new() });
        let run = check(&cell, &["--only", "lef"]);
        assert_eq!(run.code, Some(1), "{}", run.stdout);
        let role = if usage == "POWER" { "supply" } else { "signal" };
        assert!(run.stdout.contains(&format!("lef  pin_without_port  (0.9200, 1.3600)  {} pin {} has no PORT geometry", role, name)), "{}", run.stdout);
    }
}

// A's GDS metal reaches past its LEF rectangle on the left, right or both
#[test]
fn own_metal_beyond_the_pin_is_bare_past_the_tolerance() {
    let reach = |left: i64, right: i64| {
        let mut cell = sample();
        cell.redraw(LI1, PIN_A, [PIN_A[0] - left, PIN_A[1], PIN_A[2] + right, PIN_A[3]]);
        cell
    };
    passes(&reach(100, 0));
    passes(&reach(100, 100));
    fails(&reach(150, 0), "lef  pin_metal_bare", "0.0102 um2 of pin A's li1 metal lies outside its LEF shapes and every OBS, and it is wider than 0.01 um at (0.59, 0.34)");
    // the wider reach is named, whichever side holds it
    let run = check(&reach(150, 100), &["--only", "lef"]);
    assert!(run.stdout.contains("pin_metal_bare  (0.5975, 0.6800)"), "{}", run.stdout);
    let run = check(&reach(100, 150), &["--only", "lef"]);
    assert!(run.stdout.contains("pin_metal_bare  (0.7825, 0.6800)"), "{}", run.stdout);
}

// Z on met1 beside Y, and a met1 strip between them drawn either way
#[test]
fn a_box_joins_nets_as_a_boundary_does() {
    let pin_z = [14_500, 10_600, 17_700, 13_200];
    let strip = [13_100, 11_500, 14_500, 12_300];
    let two = || {
        let mut cell = sample();
        cell.pins.push(Pin { name: "Z", usage: "SIGNAL", shapes: vec![("met1", pin_z)] });
        cell.shapes.push((MET1, pin_z));
        cell.labels.push((MET1_LABEL, "Z", (16_100, 11_900)));
        cell
    };
    passes(&two());
    let mut boundary = two();
    boundary.shapes.push((MET1, strip));
    fails(&boundary, "lef  joined_nets", "one net carries the labels Y, Z");
    let mut drawn_as_box = two();
    drawn_as_box.boxes.push((MET1, strip));
    fails(&drawn_as_box, "lef  joined_nets", "one net carries the labels Y, Z");
}

#[test]
fn a_node_is_reported_as_not_read() {
    let mut cell = sample();
    cell.nodes.push((MET1, (11_500, 11_900)));
    fails(&cell, "lef  not_read", "a NODE on 68/20 is not read");
}

// the GDS origin lies at the FOREIGN offset in the macro
#[test]
fn a_foreign_offset_is_applied() {
    let mut origin = sample();
    origin.foreign = Some((0, 0));
    passes(&origin);
    let mut moved = sample();
    moved.foreign = Some((4600, 0));
    fails(&moved, "lef  outline", "spans (0.4600, 0.0000) to (2.3000, 2.7200), LEF SIZE 1.84 BY 2.72");
    // the same offset with the layout drawn 0.46 um to the left is sound
    let mut drawn_left = moved;
    for shape in drawn_left.shapes.iter_mut() {
        shape.1 = shift(shape.1, -4600, 0);
    }
    for label in drawn_left.labels.iter_mut() {
        label.2 .0 -= 4600;
    }
    passes(&drawn_left);
}

// a poly strip under A and under a pin B on the spare li1, through licon
#[test]
fn poly_under_the_resistor_marker_joins_no_nets() {
    let joined = |marker: Option<Rect>| {
        let mut cell = sample();
        cell.obs.clear();
        cell.pins.push(Pin { name: "B", usage: "SIGNAL", shapes: vec![("li1", SPARE)] });
        cell.labels.push((LI1_LABEL, "B", (14_800, 6800)));
        cell.shapes.push((POLY, [6300, 8000, 15_400, 9500]));
        cell.shapes.push((LICON, [6500, 8300, 7200, 9000]));
        cell.shapes.push((LICON, [14_300, 8300, 15_000, 9000]));
        if let Some(m) = marker {
            cell.shapes.push((POLY_RESISTOR, m));
        }
        cell
    };
    let run = check(&joined(None), &["--only", "lef"]);
    assert!(run.stdout.contains("one net carries the labels A, B"), "{}", run.stdout);
    let run = check(&joined(Some([10_000, 7900, 10_450, 9600])), &["--only", "lef"]);
    assert_eq!(run.code, Some(0), "{}", run.stdout);
}

#[test]
fn a_top_structure_without_a_macro_is_a_finding() {
    let mut cell = sample();
    cell.stranger = Some("OTHER_X1");
    let run = check(&cell, &[]);
    assert_eq!(run.code, Some(1), "{}", run.stdout);
    for only in ["grid", "lef"] {
        assert!(run.stdout.contains(&format!("OTHER_X1  {}  no_macro", only)), "{}", run.stdout);
    }
    assert!(run.stdout.contains(&format!("{}  pass   pass   pass", CELL)), "{}", run.stdout);
    assert!(run.stdout.contains("2 cells, 1 pass, 1 fail"), "{}", run.stdout);
}

// ------------------------------------------------------------
// JSON report
// ------------------------------------------------------------
#[test]
fn the_report_of_a_passing_cell() {
    let run = check(&sample(), &[]);
    let cell = &run.report["cells"][0];
    assert_eq!(cell["cell"], CELL);
    assert_eq!(cell["verdict"], "pass");
    assert_eq!(cell["checks"][0]["check"], "grid");
    assert_eq!(cell["checks"][1]["check"], "lef");
    assert!(cell["checks"].as_array().unwrap().iter().all(|c| c["verdict"] == "pass" && c["findings"] == serde_json::json!([])));
    assert_eq!((run.report["passed"].as_u64(), run.report["failed"].as_u64()), (Some(1), Some(0)));
}

#[test]
fn the_report_of_a_failing_cell() {
    let mut off = sample();
    off.move_pin("Y", MET1, PIN_Y, shift(PIN_Y, 0, 50));
    let run = check(&off, &[]);
    let cell = &run.report["cells"][0];
    assert_eq!(cell["verdict"], "fail");
    assert_eq!((cell["checks"][0]["verdict"].as_str(), cell["checks"][1]["verdict"].as_str()), (Some("fail"), Some("pass")));
    let finding = &cell["checks"][0]["findings"][0];
    assert_eq!(finding["check"], "grid");
    assert_eq!(finding["kind"], "pin_off_lattice");
    assert_eq!(finding["cell"], CELL);
    assert_eq!((finding["x_um"].as_f64(), finding["y_um"].as_f64()), (Some(1.15), Some(1.19)));
    assert_eq!((run.report["passed"].as_u64(), run.report["failed"].as_u64()), (Some(0), Some(1)));
}
