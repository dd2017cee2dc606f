// ------------------------------------------------------------
// deck.rs: ngspice decks of the characterisation runs
// ------------------------------------------------------------
use super::description::{Cell, Corner, Edge, Stimulus};
use crate::error::{Input, InputError};
use std::fmt::Write;
use std::path::Path;

// Input ramps start after a short lead, from the settled state that the
// operating point gives.
pub const LEAD: f64 = 50e-12;

// A largest step of 5 ps keeps a 37 ps output slew within 1% of a 0.5 ps
// run, where a largest step of 20 ps reads it 6% to 11% slow. Points
// after the fastest input slew of a load take a tenth of the least output
// slew that the fastest gave, up to 100 ps, because slow edges need no
// finer steps and they dominate the run time.
pub const MAX_STEP: f64 = 5e-12;
pub const STEP_SHARE: f64 = 0.1;
pub const LARGEST_STEP: f64 = 100e-12;

// Side states are also ranked at the heaviest load, on delay alone, where a
// largest step of 50 ps keeps delays within 1%.
pub const COARSE_STEP: f64 = 50e-12;

// Outputs count as settled at 5% of the supply from their final rail; a run
// that reaches this time without settling has failed.
pub const SETTLED: f64 = 0.05;
pub const LIMIT: f64 = 40e-9;

// ngspice's default gmin of 1e-12 S from every junction to ground would
// make three quarters of a cell's leakage at rest, so it is taken far lower.
pub const GMIN: f64 = 1e-15;

// 20% to 80% of the swing is 0.6 of a straight ramp
pub const SLEW_SHARE: f64 = 0.6;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Step {
    Fixed,
    Coarse,
    Sets,
    Uses,
}

// One transient. The others stop once the outputs have settled, but energy
// points run until the input ramp has ended and then on to twice that time,
// so that the supply's charge holds every current of the edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub stimulus: Stimulus,
    pub slew: f64,
    pub load: f64,
    pub energy: bool,
    pub step: Step,
}

#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub points: Vec<Point>,
    pub states: Vec<u32>,
}

pub fn input_node(pin: &str) -> String {
    format!("in_{}", pin.to_lowercase())
}

pub fn output_node(pin: &str) -> String {
    format!("out_{}", pin.to_lowercase())
}

pub fn point_file(index: usize) -> String {
    format!("point{:05}.txt", index)
}

pub fn state_file(state: u32) -> String {
    format!("leakage{:05}.txt", state)
}

// the ports of the netlist's subcircuit, in its order
pub fn ports(netlist: &Path, text: &str, cell: &Cell) -> Input<Vec<String>> {
    let wanted = cell.name.to_lowercase();
    let line = text
        .lines()
        .find(|l| {
            let mut words = l.split_whitespace();
            words.next().map(|w| w.eq_ignore_ascii_case(".subckt")).unwrap_or(false)
                && words.next().map(|w| w.to_lowercase() == wanted).unwrap_or(false)
        })
        .ok_or_else(|| InputError::new(netlist, format!("no .subckt {} line", cell.name)))?;
    let ports: Vec<String> = line.split_whitespace().skip(2).map(|s| s.to_string()).collect();

    let mut expected: Vec<String> = cell.inputs.clone();
    expected.extend(cell.outputs.iter().map(|o| o.name.clone()));
    expected.extend(["VGND", "VNB", "VPB", "VPWR"].iter().map(|s| s.to_string()));
    let mut have = ports.clone();
    have.sort();
    expected.sort();
    if have != expected {
        return Err(InputError::new(netlist, format!("{} has ports {}, not its pins and supplies {}", cell.name, ports.join(" "), expected.join(" "))));
    }
    Ok(ports)
}

fn node(cell: &Cell, port: &str) -> String {
    match port {
        "VPWR" | "VPB" => "vpwr".to_string(),
        "VGND" | "VNB" => "0".to_string(),
        _ if cell.inputs.iter().any(|p| p == port) => input_node(port),
        _ => output_node(port),
    }
}

fn level(corner: &Corner, state: u32, pin: usize) -> f64 {
    if state >> pin & 1 == 1 {
        corner.vdd
    } else {
        0.0
    }
}

fn held(cell: &Cell, corner: &Corner, state: u32, skip: Option<usize>, out: &mut String) {
    for (i, pin) in cell.inputs.iter().enumerate() {
        if Some(i) != skip {
            let v = level(corner, state, i);
            writeln!(out, "alter @v{}[pwl] = [ 0 {} 1 {} ]", input_node(pin), v, v).unwrap();
        }
    }
}

// ------------------------------------------------------------
// Deck text
// ------------------------------------------------------------
pub fn text(cell: &Cell, corner: &Corner, models: &Path, netlist: &Path, ports: &[String], deck: &Deck) -> String {
    let mut out = String::new();
    let vdd = corner.vdd;
    writeln!(out, "* {}: {} at {}, written by aplint characterise", deck.name, cell.name, corner.name).unwrap();
    writeln!(out, ".lib \"{}\" {}", models.display(), corner.process).unwrap();
    writeln!(out, ".temp {}", corner.temp).unwrap();
    writeln!(out, ".include \"{}\"", netlist.display()).unwrap();
    writeln!(out, ".option method=gear gmin={:e}", GMIN).unwrap();
    writeln!(out).unwrap();

    // supply, inputs and loads
    writeln!(out, "vvpwr vpwr 0 {}", vdd).unwrap();
    for pin in &cell.inputs {
        writeln!(out, "v{} {} 0 pwl(0 0 1 0)", input_node(pin), input_node(pin)).unwrap();
    }
    let nodes: Vec<String> = ports.iter().map(|p| node(cell, p)).collect();
    writeln!(out, "xdut {} {}", nodes.join(" "), cell.name).unwrap();
    for o in &cell.outputs {
        writeln!(out, "c{} {} 0 1f", output_node(&o.name), output_node(&o.name)).unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, ".control").unwrap();
    writeln!(out, "set num_threads=1").unwrap();

    // leakage: one operating point a state
    for &state in &deck.states {
        writeln!(out).unwrap();
        writeln!(out, "* leakage at {}", cell.state_words(state)).unwrap();
        held(cell, corner, state, None, &mut out);
        writeln!(out, "op").unwrap();
        writeln!(out, "let supply = i(vvpwr)").unwrap();
        writeln!(out, "echo \"supply $&supply\" > {}", state_file(state)).unwrap();
        writeln!(out, "echo \"end\" >> {}", state_file(state)).unwrap();
        writeln!(out, "destroy all").unwrap();
    }

    // one transient a point
    for (index, point) in deck.points.iter().enumerate() {
        let s = &point.stimulus;
        let pin = &cell.inputs[s.pin];
        let ramp = point.slew * 1e-9 / SLEW_SHARE;
        let (from, to) = match s.edge {
            Edge::Rise => (0.0, vdd),
            Edge::Fall => (vdd, 0.0),
        };
        let switched = cell.switched(s);
        let file = point_file(index);
        writeln!(out).unwrap();
        writeln!(
            out,
            "* {} {} from {}, slew {} ns, load {} pF",
            pin,
            s.edge.word(),
            cell.state_words(s.before),
            point.slew,
            point.load
        )
        .unwrap();
        held(cell, corner, s.before, Some(s.pin), &mut out);
        writeln!(out, "alter @v{}[pwl] = [ 0 {} {:e} {} {:e} {} 1 {} ]", input_node(pin), from, LEAD, from, LEAD + ramp, to, to).unwrap();
        for o in &cell.outputs {
            writeln!(out, "alter c{} = {:e}", output_node(&o.name), point.load * 1e-12).unwrap();
        }

        // stop once the ramp is over and every switched output has settled
        let mut stop = format!("stop when time > {:e}", if point.energy { LEAD + ramp } else { LEAD });
        for &(o, edge) in &switched {
            let node = output_node(&cell.outputs[o].name);
            match edge {
                Edge::Rise => write!(stop, " when v({}) > {}", node, vdd * (1.0 - SETTLED)).unwrap(),
                Edge::Fall => write!(stop, " when v({}) < {}", node, vdd * SETTLED).unwrap(),
            }
        }
        writeln!(out, "{}", stop).unwrap();
        match point.step {
            Step::Uses => writeln!(out, "tran 1p {:e} 0 $max_step", LIMIT).unwrap(),
            Step::Coarse => writeln!(out, "tran 1p {:e} 0 {:e}", LIMIT, COARSE_STEP).unwrap(),
            _ => writeln!(out, "tran 1p {:e} 0 {:e}", LIMIT, MAX_STEP).unwrap(),
        }

        // Inner nodes go on charging after the outputs have settled, so an
        // energy run goes on to twice the time of its first stop, by when
        // the supply's charge is within 1% of a run three times as long.
        if point.energy {
            writeln!(out, "let time_more = time[length(time) - 1] * 2").unwrap();
            writeln!(out, "delete all").unwrap();
            writeln!(out, "stop when time > $&time_more").unwrap();
            writeln!(out, "resume").unwrap();
        }

        // measures
        let half = vdd / 2.0;
        let low = vdd * 0.2;
        let high = vdd * 0.8;
        let input_word = s.edge.word();
        for &(o, edge) in &switched {
            let name = cell.outputs[o].name.to_lowercase();
            let node = output_node(&cell.outputs[o].name);
            let word = edge.word();
            writeln!(out, "meas tran delay_{} trig v({}) val={} {}=1 targ v({}) val={} {}=last", name, input_node(pin), half, input_word, node, half, word).unwrap();
            let (first, second) = match edge {
                Edge::Rise => (low, high),
                Edge::Fall => (high, low),
            };
            writeln!(out, "meas tran slew_{} trig v({}) val={} {}=last targ v({}) val={} {}=last", name, node, first, word, node, second, word).unwrap();
        }
        writeln!(out, "let last = length(time) - 1").unwrap();
        writeln!(out, "let time_end = time[last]").unwrap();
        writeln!(out, "echo \"time_end $&time_end\" > {}", file).unwrap();
        if point.energy {
            writeln!(out, "let supply_charge = integ(i(vvpwr))").unwrap();
            writeln!(out, "let supply_end = supply_charge[last]").unwrap();
            writeln!(out, "let supply_start = i(vvpwr)[0]").unwrap();
            writeln!(out, "let input_charge = integ(i(v{}))", input_node(pin)).unwrap();
            writeln!(out, "let input_end = input_charge[last]").unwrap();
            writeln!(out, "echo \"supply_start $&supply_start\" >> {}", file).unwrap();
            writeln!(out, "echo \"supply_end $&supply_end\" >> {}", file).unwrap();
            writeln!(out, "echo \"input_end $&input_end\" >> {}", file).unwrap();
        }
        for &(o, _) in &switched {
            let name = cell.outputs[o].name.to_lowercase();
            let node = output_node(&cell.outputs[o].name);
            writeln!(out, "let final_{} = v({})[last]", name, node).unwrap();
            writeln!(out, "echo \"delay_{} $&delay_{}\" >> {}", name, name, file).unwrap();
            writeln!(out, "echo \"slew_{} $&slew_{}\" >> {}", name, name, file).unwrap();
            writeln!(out, "echo \"final_{} $&final_{}\" >> {}", name, name, file).unwrap();
        }
        if point.step == Step::Sets {
            let names: Vec<String> = switched.iter().map(|&(o, _)| cell.outputs[o].name.to_lowercase()).collect();
            writeln!(out, "let step_next = slew_{} * {}", names[0], STEP_SHARE).unwrap();
            for name in &names[1..] {
                writeln!(out, "if slew_{} * {} < step_next", name, STEP_SHARE).unwrap();
                writeln!(out, "  let step_next = slew_{} * {}", name, STEP_SHARE).unwrap();
                writeln!(out, "end").unwrap();
            }
            writeln!(out, "if step_next < {:e}", MAX_STEP).unwrap();
            writeln!(out, "  let step_next = {:e}", MAX_STEP).unwrap();
            writeln!(out, "end").unwrap();
            writeln!(out, "if step_next > {:e}", LARGEST_STEP).unwrap();
            writeln!(out, "  let step_next = {:e}", LARGEST_STEP).unwrap();
            writeln!(out, "end").unwrap();
            writeln!(out, "set max_step = \"$&step_next\"").unwrap();
        }
        writeln!(out, "echo \"end\" >> {}", file).unwrap();
        writeln!(out, "destroy all").unwrap();
        writeln!(out, "delete all").unwrap();
    }
    writeln!(out).unwrap();
    writeln!(out, ".endc").unwrap();
    writeln!(out, ".end").unwrap();
    out
}
