// ------------------------------------------------------------
// mod.rs: NLDM characterisation of a cell library in ngspice
// ------------------------------------------------------------
pub mod deck;
pub mod description;
pub mod measure;
pub mod run;
pub mod tables;
pub mod write;

use crate::error::{read_text, Input, InputError};
use crate::geom::UNITS_PER_UM;
use deck::{point_file, state_file, Deck, Point, Step};
use description::{Cell, Corner, Description, Edge, Stimulus};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::Instant;
use tables::{arcs, mean, slowest, Run};

#[derive(Debug, Clone)]
pub struct Options {
    pub library: PathBuf,
    pub netlist: String,
    // without a LEF the Liberty carries no area
    pub lef: Option<String>,
    pub work: PathBuf,
    pub out: PathBuf,
    pub jobs: usize,
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    pub simulator: String,
}

#[derive(Debug, Clone, Default)]
pub struct Summary {
    pub files: Vec<PathBuf>,
    pub processes: usize,
    pub transients: usize,
    pub operating_points: usize,
    pub seconds: f64,
    pub process_seconds: f64,
    pub lines: Vec<String>,
}

// one cell at one corner, with what its runs gave
struct Work<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    netlist: PathBuf,
    ports: Vec<String>,
    area: Option<f64>,
    probe: Deck,
    // the probe point of each point of the probe deck, and the runs at each
    // probe point, the centre first
    probe_of: Vec<usize>,
    probes: Vec<BTreeMap<Stimulus, Run>>,
    leakage: BTreeMap<u32, f64>,
    // the slowest side state of each arc at every probe point, each once
    picked: BTreeMap<tables::Arc, Vec<Stimulus>>,
    decks: Vec<Deck>,
    // (stimulus, slew index, load index)
    points: BTreeMap<(Stimulus, usize, usize), Run>,
}

fn pattern(text: &str, cell: &str) -> PathBuf {
    PathBuf::from(text.replace("{cell}", cell))
}

fn area(path: &Path, cell: &str) -> Input<f64> {
    let lef = crate::lef::read(path)?;
    let m = lef.macros.iter().find(|m| m.name == cell).ok_or_else(|| InputError::new(path, format!("no MACRO {}", cell)))?;
    let (w, h) = m.size.ok_or_else(|| InputError::new(path, format!("MACRO {} has no SIZE", cell)))?;
    Ok(w as f64 * h as f64 / (UNITS_PER_UM as f64 * UNITS_PER_UM as f64))
}

// the items named on the command line, or every item where none is named
fn chosen<'a, T>(all: &'a [T], names: &[String], name: impl Fn(&T) -> &String, what: &str, path: &Path) -> Input<Vec<&'a T>> {
    if names.is_empty() {
        return Ok(all.iter().collect());
    }
    names
        .iter()
        .map(|n| all.iter().find(|item| name(item) == n).ok_or_else(|| InputError::new(path, format!("no {} {}", what, n))))
        .collect()
}

// Internal energy is tabulated at the first, centre and last index points of
// each axis, because an energy run must last until the input ramp ends.
pub fn energy_points(count: usize) -> Vec<usize> {
    let mut points = vec![0, count / 2, count - 1];
    points.dedup();
    points
}

// ------------------------------------------------------------
// Reading one run's files
// ------------------------------------------------------------
fn read_point(folder: &Path, index: usize, cell: &Cell, corner: &Corner, point: &Point) -> Result<Run, String> {
    let switched = cell.switched(&point.stimulus);
    let mut wanted = vec!["time_end".to_string()];
    if point.energy {
        wanted.extend(["supply_start", "supply_end", "input_end"].iter().map(|s| s.to_string()));
    }
    for &(o, _) in &switched {
        let name = cell.outputs[o].name.to_lowercase();
        wanted.extend([format!("delay_{}", name), format!("slew_{}", name), format!("final_{}", name)]);
    }
    let path = folder.join(point_file(index));
    let values = measure::read(&path, &wanted)?;
    let vdd = corner.vdd;
    let load = point.load * 1e-12;

    let mut run = Run { delay: BTreeMap::new(), slew: BTreeMap::new(), energy: None, capacitance: None };
    let mut load_energy = 0.0;
    for &(o, edge) in &switched {
        let name = cell.outputs[o].name.to_lowercase();
        let last = values[&format!("final_{}", name)];
        let settled = match edge {
            Edge::Rise => last >= vdd * (1.0 - deck::SETTLED) - 1e-3,
            Edge::Fall => last <= vdd * deck::SETTLED + 1e-3,
        };
        if !settled {
            return Err(format!("{}: {} ended at {:.3} V, not settled {} by {:e} s", path.display(), cell.outputs[o].name, last, edge.word(), values["time_end"]));
        }
        let slew = values[&format!("slew_{}", name)];
        if slew <= 0.0 {
            return Err(format!("{}: slew of {} is {:e} s", path.display(), cell.outputs[o].name, slew));
        }
        run.delay.insert(o, values[&format!("delay_{}", name)]);
        run.slew.insert(o, slew);
        if edge == Edge::Rise {
            load_energy += load * vdd * last;
        }
    }

    if !point.energy {
        return Ok(run);
    }

    // The supply's charge less its leakage over the run and less the charge
    // that it put on rising loads, times the supply voltage; ngspice gives a
    // source's current into its positive node, so a supply's is negative.
    let charge = -values["supply_end"];
    let leakage = -values["supply_start"];
    run.energy = Some(vdd * (charge - leakage * values["time_end"]) - load_energy);
    let sign = if point.stimulus.edge == Edge::Rise { -1.0 } else { 1.0 };
    let capacitance = sign * values["input_end"] / vdd;
    if capacitance <= 0.0 {
        return Err(format!("{}: input charge {:e} C has the wrong sign for a {} edge", path.display(), values["input_end"], point.stimulus.edge.word()));
    }
    run.capacitance = Some(capacitance);
    Ok(run)
}

fn read_leakage(folder: &Path, state: u32, corner: &Corner) -> Result<f64, String> {
    let path = folder.join(state_file(state));
    let values = measure::read(&path, &["supply".to_string()])?;
    let current = -values["supply"];
    if current < 0.0 {
        return Err(format!("{}: the supply takes in {:e} A at rest", path.display(), -current));
    }
    Ok(current * corner.vdd * 1e9)
}

// ------------------------------------------------------------
// Plans
// ------------------------------------------------------------
// The side states are probed at the centre point, at the centre slew and
// the heaviest load, and at the slowest slew with the lightest and the
// heaviest load. A weak output stage under a heavy load, or an internal
// threshold under a slow ramp, can make another side state the slowest
// there than at the centre. Each entry is (slew index, load index).
fn probe_points(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    let centre = (slews / 2, loads / 2);
    let mut points = vec![centre];
    for point in [(centre.0, loads - 1), (slews - 1, 0), (slews - 1, loads - 1)] {
        if !points.contains(&point) {
            points.push(point);
        }
    }
    points
}

// Every stimulus at each probe point; only the centre runs measure energy.
fn probe_deck(cell: &Cell, corner: &Corner) -> (Deck, Vec<usize>) {
    let mut points = Vec::new();
    let mut probe_of = Vec::new();
    for (probe, (i, j)) in probe_points(corner.slews.len(), corner.loads.len()).into_iter().enumerate() {
        let (energy, step) = if probe == 0 { (true, Step::Fixed) } else { (false, Step::Coarse) };
        for pin in 0..cell.inputs.len() {
            for s in cell.stimuli(pin) {
                if !cell.switched(&s).is_empty() {
                    points.push(Point { stimulus: s, slew: corner.slews[i], load: corner.loads[j], energy, step });
                    probe_of.push(probe);
                }
            }
        }
    }
    let deck = Deck { name: format!("{}/{}/probe", corner.name, cell.name), points, states: (0..1u32 << cell.inputs.len()).collect() };
    (deck, probe_of)
}

fn table_decks(cell: &Cell, corner: &Corner, picked: &BTreeMap<tables::Arc, Vec<Stimulus>>) -> Vec<Deck> {
    let mut decks = Vec::new();
    for (pin, name) in cell.inputs.iter().enumerate() {
        let mut stimuli: Vec<Stimulus> = picked.values().flatten().filter(|s| s.pin == pin).copied().collect();
        stimuli.sort();
        stimuli.dedup();
        if stimuli.is_empty() {
            continue;
        }
        let slews = energy_points(corner.slews.len());
        let loads = energy_points(corner.loads.len());
        let mut points = Vec::new();
        for s in &stimuli {
            for (j, &load) in corner.loads.iter().enumerate() {
                for (i, &slew) in corner.slews.iter().enumerate() {
                    let energy = slews.contains(&i) && loads.contains(&j);
                    let step = if i == 0 { Step::Sets } else { Step::Uses };
                    points.push(Point { stimulus: *s, slew, load, energy, step });
                }
            }
        }
        decks.push(Deck { name: format!("{}/{}/{}", corner.name, cell.name, name), points, states: Vec::new() });
    }
    decks
}

fn folder(work: &Path, deck: &Deck) -> PathBuf {
    work.join(&deck.name)
}

fn job(w: &Work, owner: usize, d: &Deck, models: &Path, work: &Path) -> run::Job {
    run::Job {
        name: d.name.clone(),
        folder: folder(work, d),
        deck: deck::text(w.cell, w.corner, models, &w.netlist, &w.ports, d),
        size: d.points.len() + d.states.len(),
        owner,
    }
}

// what the probe deck gave: runs, leakage, the picks and the table decks
fn read_probe(w: &mut Work, work: &Path) -> Result<(), String> {
    let dir = folder(work, &w.probe);
    let name = w.probe.name.clone();
    let context = |e: String| format!("deck {}: {}", name, e);
    w.probes = vec![BTreeMap::new(); w.probe_of.iter().max().map_or(0, |m| m + 1)];
    for (index, point) in w.probe.points.iter().enumerate() {
        let run = read_point(&dir, index, w.cell, w.corner, point).map_err(context)?;
        w.probes[w.probe_of[index]].insert(point.stimulus, run);
    }
    for &state in &w.probe.states {
        let value = read_leakage(&dir, state, w.corner).map_err(context)?;
        w.leakage.insert(state, value);
    }
    for (arc, stimuli) in arcs(w.cell) {
        let mut picks = Vec::new();
        for runs in &w.probes {
            let (pick, _) = slowest(&arc, &stimuli, runs).map_err(context)?;
            if !picks.contains(&pick) {
                picks.push(pick);
            }
        }
        w.picked.insert(arc, picks);
    }
    w.decks = table_decks(w.cell, w.corner, &w.picked);
    Ok(())
}

// ------------------------------------------------------------
// Characterisation
// ------------------------------------------------------------
pub fn characterise(options: &Options) -> Input<Summary> {
    let started = Instant::now();
    let description: Description = description::read(&options.library)?;
    let root = std::env::var_os("PDK_ROOT")
        .filter(|r| !r.is_empty())
        .map(PathBuf::from)
        .ok_or_else(|| InputError::usage("PDK_ROOT is not set, so the kit's models cannot be found"))?;
    let models = root.join(&description.kit).join(&description.models);
    if !models.is_file() {
        return Err(InputError::new(&models, "the kit's combined models are missing"));
    }

    let cells = chosen(&description.cells, &options.cells, |c| &c.name, "cell", &options.library)?;
    let corners = chosen(&description.corners, &options.corners, |c| &c.name, "corner", &options.library)?;

    // netlists and areas
    let mut works = Vec::new();
    for cell in &cells {
        let netlist = pattern(&options.netlist, &cell.name);
        let text = read_text(&netlist)?;
        let ports = deck::ports(&netlist, &text, cell)?;
        let netlist = std::fs::canonicalize(&netlist).map_err(|e| InputError::new(&netlist, e.to_string()))?;
        let area = match &options.lef {
            Some(lef) => Some(area(&pattern(lef, &cell.name), &cell.name)?),
            None => None,
        };
        for corner in &corners {
            let (probe, probe_of) = probe_deck(cell, corner);
            works.push(Work {
                cell,
                corner,
                netlist: netlist.clone(),
                ports: ports.clone(),
                area,
                probe,
                probe_of,
                probes: Vec::new(),
                leakage: BTreeMap::new(),
                picked: BTreeMap::new(),
                decks: Vec::new(),
                points: BTreeMap::new(),
            });
        }
    }
    let work = std::path::absolute(&options.work).map_err(|e| InputError::new(&options.work, e.to_string()))?;
    let mut summary = Summary::default();
    let fail = |message: String| InputError::usage(format!("characterisation stopped: {}", message));

    // Side states and leakage first; as each cell's probe is read, its table
    // decks join the queue.
    let first: Vec<run::Job> = works.iter().enumerate().map(|(i, w)| job(w, i, &w.probe, &models, &work)).collect();
    let shared = std::sync::Mutex::new(works);
    let ran = run::pipeline(first, options.jobs, &options.simulator, |done| {
        let mut works = shared.lock().unwrap();
        let w = &mut works[done.owner];
        if done.name != w.probe.name {
            return Ok(Vec::new());
        }
        read_probe(w, &work)?;
        Ok(w.decks.iter().map(|d| job(w, done.owner, d, &models, &work)).collect())
    })
    .map_err(fail)?;
    let mut works = shared.into_inner().unwrap();
    summary.processes += ran.len();
    summary.process_seconds += ran.iter().map(|r| r.seconds).sum::<f64>();

    for w in works.iter_mut() {
        summary.transients += w.probe.points.len();
        summary.operating_points += w.probe.states.len();
        for d in &w.decks {
            let dir = folder(&work, d);
            for (index, point) in d.points.iter().enumerate() {
                let run = read_point(&dir, index, w.cell, w.corner, point).map_err(|e| fail(format!("deck {}: {}", d.name, e)))?;
                let i = w.corner.slews.iter().position(|s| *s == point.slew).unwrap();
                let j = w.corner.loads.iter().position(|l| *l == point.load).unwrap();
                w.points.insert((point.stimulus, i, j), run);
            }
            summary.transients += d.points.len();
        }
    }

    // one Liberty file a corner
    for corner in &corners {
        let views: Vec<write::CellView> = works.iter().filter(|w| w.corner.name == corner.name).map(view).collect();
        let points = (energy_points(corner.slews.len()), energy_points(corner.loads.len()));
        let text = write::liberty(&description.library, &options.library.display().to_string(), corner, (&points.0, &points.1), &views);
        let path = options.out.join(format!("{}__{}.lib", description.library, corner.name));
        std::fs::create_dir_all(&options.out).map_err(|e| InputError::new(&options.out, e.to_string()))?;
        std::fs::write(&path, text).map_err(|e| InputError::new(&path, e.to_string()))?;
        summary.files.push(path);
    }
    for w in &works {
        summary.lines.push(side_line(w));
    }
    summary.seconds = started.elapsed().as_secs_f64();
    Ok(summary)
}

// the picked side state of every arc, for the log
fn side_line(w: &Work) -> String {
    let picks: Vec<String> = w
        .picked
        .iter()
        .map(|(arc, picks)| {
            let states: Vec<String> = picks.iter().map(|s| w.cell.state_words(s.before)).collect();
            format!(
                "{}-{}{}/{} from {}",
                w.cell.inputs[arc.pin],
                w.cell.outputs[arc.output].name,
                if arc.sense == description::Sense::Positive { "+" } else { "-" },
                arc.edge.word(),
                states.join(" or ")
            )
        })
        .collect();
    format!("{} {}: {}", w.corner.name, w.cell.name, picks.join(", "))
}

// At each point the slowest of an arc's picked side states gives the
// delay, and its run gives the slew and energy there too.
fn slowest_run<'a>(w: &'a Work, picks: &[Stimulus], output: usize, i: usize, j: usize) -> &'a Run {
    tables::slower(picks.iter().map(|s| &w.points[&(*s, i, j)]).collect(), output)
}

fn grid<F: Fn(&Run) -> f64>(w: &Work, picks: &[Stimulus], output: usize, f: F) -> Vec<Vec<f64>> {
    (0..w.corner.slews.len())
        .map(|i| (0..w.corner.loads.len()).map(|j| f(slowest_run(w, picks, output, i, j))).collect())
        .collect()
}

fn energy_grid(w: &Work, picks: &[Stimulus], output: usize) -> Vec<Vec<f64>> {
    let loads = energy_points(w.corner.loads.len());
    energy_points(w.corner.slews.len())
        .iter()
        .map(|&i| loads.iter().map(|&j| slowest_run(w, picks, output, i, j).energy.expect("an energy point") * 1e12).collect())
        .collect()
}

fn view(w: &Work) -> write::CellView {
    let cell = w.cell;
    let ns = |v: f64| v * 1e9;

    // pin capacitance: each edge's mean over its side states at the centre
    let inputs = (0..cell.inputs.len())
        .map(|pin| {
            let edge_mean = |edge: Edge| {
                let values: Vec<f64> = w.probes[0].iter().filter(|(s, _)| s.pin == pin && s.edge == edge).filter_map(|(_, r)| r.capacitance).map(|c| c * 1e12).collect();
                mean(&values)
            };
            write::InputPin { name: cell.inputs[pin].clone(), rise: edge_mean(Edge::Rise), fall: edge_mean(Edge::Fall) }
        })
        .collect();

    let mut outputs = Vec::new();
    for (o, output) in cell.outputs.iter().enumerate() {
        let mut timings = Vec::new();
        let mut powers = Vec::new();
        for (pin, name) in cell.inputs.iter().enumerate() {
            let mut rise_energy = Vec::new();
            let mut fall_energy = Vec::new();
            for sense in [description::Sense::Positive, description::Sense::Negative] {
                let rise = w.picked.get(&tables::Arc { output: o, pin, sense, edge: Edge::Rise });
                let fall = w.picked.get(&tables::Arc { output: o, pin, sense, edge: Edge::Fall });
                let (Some(rise), Some(fall)) = (rise, fall) else { continue };
                timings.push(write::Timing {
                    pin: name.clone(),
                    sense,
                    cell_rise: grid(w, rise, o, |r| ns(r.delay[&o])),
                    cell_fall: grid(w, fall, o, |r| ns(r.delay[&o])),
                    rise_transition: grid(w, rise, o, |r| ns(r.slew[&o])),
                    fall_transition: grid(w, fall, o, |r| ns(r.slew[&o])),
                });
                rise_energy.push(energy_grid(w, rise, o));
                fall_energy.push(energy_grid(w, fall, o));
            }
            if rise_energy.is_empty() {
                continue;
            }
            let average = |tables: &[Vec<Vec<f64>>]| -> Vec<Vec<f64>> {
                (0..tables[0].len())
                    .map(|i| (0..tables[0][i].len()).map(|j| mean(&tables.iter().map(|t| t[i][j]).collect::<Vec<_>>())).collect())
                    .collect()
            };
            powers.push(write::Power { pin: name.clone(), rise: average(&rise_energy), fall: average(&fall_energy) });
        }
        outputs.push(write::OutputPin { name: output.name.clone(), function: output.function.replace(' ', ""), timings, powers });
    }

    let leakage = w.leakage.iter().map(|(state, value)| (write::when(&cell.inputs, *state), *value)).collect();
    write::CellView { name: cell.name.clone(), area: w.area, leakage, inputs, outputs }
}

#[cfg(test)]
mod tests {
    use super::probe_points;

    #[test]
    fn probes_on_the_kit_grid() {
        assert_eq!(probe_points(7, 7), vec![(3, 3), (3, 6), (6, 0), (6, 6)]);
    }

    // the sizing study's grid: the slowest slew is the centre slew
    #[test]
    fn probes_on_a_small_grid_are_each_taken_once() {
        assert_eq!(probe_points(2, 3), vec![(1, 1), (1, 2), (1, 0)]);
        assert_eq!(probe_points(1, 1), vec![(0, 0)]);
    }
}
