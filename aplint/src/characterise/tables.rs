// ------------------------------------------------------------
// tables.rs: side-state pick and the tables of each arc
// ------------------------------------------------------------
use super::description::{sense, Cell, Edge, Sense, Stimulus};
use std::collections::BTreeMap;

// What one transient gave: per switched output its delay and slew (s), and
// on energy points the cell's internal energy (J) and the input pin's charge
// over its swing (F)
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub delay: BTreeMap<usize, f64>,
    pub slew: BTreeMap<usize, f64>,
    pub energy: Option<f64>,
    pub capacitance: Option<f64>,
}

// An arc as Liberty splits it: output, related input, sense and output edge
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub struct Arc {
    pub output: usize,
    pub pin: usize,
    pub sense: Sense,
    pub edge: Edge,
}

// Every arc of a cell with the stimuli that give it, in stimulus order.
pub fn arcs(cell: &Cell) -> BTreeMap<Arc, Vec<Stimulus>> {
    let mut found: BTreeMap<Arc, Vec<Stimulus>> = BTreeMap::new();
    for pin in 0..cell.inputs.len() {
        for s in cell.stimuli(pin) {
            for (output, edge) in cell.switched(&s) {
                found.entry(Arc { output, pin, sense: sense(s.edge, edge), edge }).or_default().push(s);
            }
        }
    }
    found
}

// The stimulus whose delay is the greatest; on equal delays the first in
// the list. A stimulus without a run or without the output's delay is an
// error, because the pick would then rest on a missing value.
pub fn slowest(arc: &Arc, stimuli: &[Stimulus], runs: &BTreeMap<Stimulus, Run>) -> Result<(Stimulus, f64), String> {
    let mut best: Option<(Stimulus, f64)> = None;
    for s in stimuli {
        let run = runs.get(s).ok_or_else(|| format!("no run of {:?}", s))?;
        let delay = *run.delay.get(&arc.output).ok_or_else(|| format!("no delay of output {} in {:?}", arc.output, s))?;
        if best.map(|(_, d)| delay > d).unwrap_or(true) {
            best = Some((*s, delay));
        }
    }
    best.ok_or_else(|| "an arc without a stimulus".to_string())
}

// The run with the greatest delay of an output; on equal delays the first.
// Every run holds the output's delay, because each is a run of the arc.
pub fn slower(runs: Vec<&Run>, output: usize) -> &Run {
    let mut best = runs[0];
    for run in &runs[1..] {
        if run.delay[&output] > best.delay[&output] {
            best = run;
        }
    }
    best
}

pub fn mean(values: &[f64]) -> f64 {
    values.iter().sum::<f64>() / values.len() as f64
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::characterise::description::{parse_function, Output};

    fn and2() -> Cell {
        let inputs = vec!["A".to_string(), "B".to_string()];
        let expr = parse_function("A & B", &inputs).unwrap();
        Cell { name: "AND2".into(), inputs, outputs: vec![Output { name: "X".into(), function: "A & B".into(), expr }] }
    }

    fn run(delay: f64) -> Run {
        Run { delay: BTreeMap::from([(0, delay)]), slew: BTreeMap::from([(0, 1e-11)]), energy: None, capacitance: None }
    }

    #[test]
    fn an_and_gate_has_two_positive_arcs_a_pin() {
        let found = arcs(&and2());
        assert_eq!(found.len(), 4);
        assert!(found.keys().all(|a| a.sense == Sense::Positive));
    }

    #[test]
    fn the_slowest_stimulus_is_picked_in_either_order() {
        let first = Stimulus { pin: 0, before: 0b00, edge: Edge::Rise };
        let second = Stimulus { pin: 0, before: 0b10, edge: Edge::Rise };
        let arc = Arc { output: 0, pin: 0, sense: Sense::Positive, edge: Edge::Rise };
        for (a, b) in [(1e-10, 3e-10), (3e-10, 1e-10)] {
            let runs = BTreeMap::from([(first, run(a)), (second, run(b))]);
            let (s, d) = slowest(&arc, &[first, second], &runs).unwrap();
            assert_eq!(d, 3e-10);
            assert_eq!(s, if a > b { first } else { second });
            let (s, _) = slowest(&arc, &[second, first], &runs).unwrap();
            assert_eq!(s, if a > b { first } else { second });
        }
    }

    #[test]
    fn the_slower_run_gives_each_point_in_either_order() {
        let fast = run(2e-10);
        let slow = run(5e-10);
        assert_eq!(slower(vec![&fast, &slow], 0).delay[&0], 5e-10);
        assert_eq!(slower(vec![&slow, &fast], 0).delay[&0], 5e-10);
        assert_eq!(slower(vec![&fast], 0).delay[&0], 2e-10);
    }

    #[test]
    fn a_missing_run_or_delay_is_an_error() {
        let first = Stimulus { pin: 0, before: 0b00, edge: Edge::Rise };
        let arc = Arc { output: 0, pin: 0, sense: Sense::Positive, edge: Edge::Rise };
        assert!(slowest(&arc, &[first], &BTreeMap::new()).is_err());
        let mut empty = run(1e-10);
        empty.delay.clear();
        assert!(slowest(&arc, &[first], &BTreeMap::from([(first, empty)])).is_err());
    }
}
