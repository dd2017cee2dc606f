// ------------------------------------------------------------
// description.rs: cells, functions and corners of the library
// ------------------------------------------------------------
use crate::error::{read_text, Input, InputError};
use serde::Deserialize;
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, PartialEq)]
pub enum Expr {
    Pin(usize),
    Not(Box<Expr>),
    Xor(Box<Expr>, Box<Expr>),
    And(Box<Expr>, Box<Expr>),
    Or(Box<Expr>, Box<Expr>),
}

impl Expr {
    // the value for an input state whose bit i is input i
    pub fn eval(&self, state: u32) -> bool {
        match self {
            Expr::Pin(i) => state >> i & 1 == 1,
            Expr::Not(a) => !a.eval(state),
            Expr::Xor(a, b) => a.eval(state) ^ b.eval(state),
            Expr::And(a, b) => a.eval(state) && b.eval(state),
            Expr::Or(a, b) => a.eval(state) || b.eval(state),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Output {
    pub name: String,
    pub function: String,
    pub expr: Expr,
}

#[derive(Debug, Clone)]
pub struct Cell {
    pub name: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<Output>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
}

#[derive(Debug, Clone)]
pub struct Description {
    pub path: PathBuf,
    pub library: String,
    pub kit: String,
    pub models: String,
    pub cells: Vec<Cell>,
    pub corners: Vec<Corner>,
}

// ------------------------------------------------------------
// File form
// ------------------------------------------------------------
#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    library: String,
    kit: String,
    models: String,
    #[serde(rename = "cell")]
    cells: Vec<CellEntry>,
    #[serde(rename = "corner")]
    corners: Vec<CornerEntry>,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CellEntry {
    name: String,
    inputs: Vec<String>,
    outputs: Vec<String>,
    #[allow(dead_code)]
    skew: toml::Value,
    function: toml::Table,
}

#[derive(Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerEntry {
    name: String,
    process: String,
    vdd: f64,
    temp: f64,
    slews: Vec<f64>,
    loads: Vec<f64>,
}

// ------------------------------------------------------------
// Functions
// ------------------------------------------------------------
struct Parser<'a> {
    text: &'a [u8],
    at: usize,
    inputs: &'a [String],
}

impl Parser<'_> {
    fn skip(&mut self) {
        while self.at < self.text.len() && self.text[self.at] == b' ' {
            self.at += 1;
        }
    }

    fn peek(&mut self) -> Option<u8> {
        self.skip();
        self.text.get(self.at).copied()
    }

    fn fail<T>(&self, message: &str) -> Result<T, String> {
        Err(format!("{} at character {}", message, self.at + 1))
    }

    // precedence from the tightest: !, ^, &, |
    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.peek() == Some(b'|') {
            self.at += 1;
            left = Expr::Or(Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        while self.peek() == Some(b'&') {
            self.at += 1;
            left = Expr::And(Box::new(left), Box::new(self.xor()?));
        }
        Ok(left)
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.peek() == Some(b'^') {
            self.at += 1;
            left = Expr::Xor(Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        match self.peek() {
            Some(b'!') => {
                self.at += 1;
                Ok(Expr::Not(Box::new(self.unary()?)))
            }
            Some(b'(') => {
                self.at += 1;
                let inner = self.or()?;
                if self.peek() != Some(b')') {
                    return self.fail("no closing parenthesis");
                }
                self.at += 1;
                Ok(inner)
            }
            Some(c) if c.is_ascii_alphabetic() || c == b'_' => {
                let start = self.at;
                while self.at < self.text.len() && (self.text[self.at].is_ascii_alphanumeric() || self.text[self.at] == b'_') {
                    self.at += 1;
                }
                let name = String::from_utf8_lossy(&self.text[start..self.at]).to_string();
                match self.inputs.iter().position(|p| *p == name) {
                    Some(i) => Ok(Expr::Pin(i)),
                    None => Err(format!("{} is not an input, at character {}", name, start + 1)),
                }
            }
            Some(c) => self.fail(&format!("unexpected '{}'", c as char)),
            None => self.fail("the expression ends early"),
        }
    }
}

pub fn parse_function(text: &str, inputs: &[String]) -> Result<Expr, String> {
    let mut parser = Parser { text: text.as_bytes(), at: 0, inputs };
    let expr = parser.or()?;
    if parser.peek().is_some() {
        return parser.fail("text after the expression");
    }
    Ok(expr)
}

// ------------------------------------------------------------
// Reader
// ------------------------------------------------------------
fn check_names(path: &Path, cell: &str, names: &[String]) -> Input<()> {
    let mut seen = BTreeSet::new();
    for name in names {
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(InputError::new(path, format!("cell {}: '{}' is not a pin name", cell, name)));
        }
        if !seen.insert(name.as_str()) {
            return Err(InputError::new(path, format!("cell {}: pin {} is named twice", cell, name)));
        }
    }
    Ok(())
}

fn check_corner(path: &Path, c: &CornerEntry) -> Input<()> {
    let fail = |m: String| Err(InputError::new(path, format!("corner {}: {}", c.name, m)));
    if !(c.vdd > 0.0 && c.vdd.is_finite()) {
        return fail(format!("vdd {} is not a positive voltage", c.vdd));
    }
    for (key, list) in [("slews", &c.slews), ("loads", &c.loads)] {
        if list.len() < 2 {
            return fail(format!("{} needs at least two points", key));
        }
        if list.iter().any(|v| !(v.is_finite() && *v > 0.0)) || list.windows(2).any(|w| w[1] <= w[0]) {
            return fail(format!("{} must be positive and increasing", key));
        }
    }
    Ok(())
}

pub fn read(path: &Path) -> Input<Description> {
    let text = read_text(path)?;
    let file: File = toml::from_str(&text).map_err(|e| InputError::new(path, e.message().to_string()))?;

    let mut cells = Vec::new();
    let mut names = BTreeSet::new();
    for entry in file.cells {
        if !names.insert(entry.name.clone()) {
            return Err(InputError::new(path, format!("cell {} is described twice", entry.name)));
        }
        let mut pins = entry.inputs.clone();
        pins.extend(entry.outputs.iter().cloned());
        check_names(path, &entry.name, &pins)?;
        if entry.inputs.is_empty() || entry.inputs.len() > 16 || entry.outputs.is_empty() {
            return Err(InputError::new(path, format!("cell {}: needs 1 to 16 inputs and an output", entry.name)));
        }
        for key in entry.function.keys() {
            if !entry.outputs.contains(key) {
                return Err(InputError::new(path, format!("cell {}: function for {}, which is not an output", entry.name, key)));
            }
        }

        let mut outputs = Vec::new();
        for name in &entry.outputs {
            let function = match entry.function.get(name) {
                Some(toml::Value::String(s)) => s.clone(),
                Some(_) => return Err(InputError::new(path, format!("cell {}: function of {} is not a string", entry.name, name))),
                None => return Err(InputError::new(path, format!("cell {}: output {} has no function", entry.name, name))),
            };
            let expr = parse_function(&function, &entry.inputs)
                .map_err(|e| InputError::new(path, format!("cell {}: function of {}: {}", entry.name, name, e)))?;
            outputs.push(Output { name: name.clone(), function, expr });
        }
        cells.push(Cell { name: entry.name, inputs: entry.inputs, outputs });
    }
    if cells.is_empty() {
        return Err(InputError::new(path, "no cell is described"));
    }

    let mut corners = Vec::new();
    for c in file.corners {
        check_corner(path, &c)?;
        if corners.iter().any(|k: &Corner| k.name == c.name) {
            return Err(InputError::new(path, format!("corner {} is described twice", c.name)));
        }
        corners.push(Corner { name: c.name, process: c.process, vdd: c.vdd, temp: c.temp, slews: c.slews, loads: c.loads });
    }
    if corners.is_empty() {
        return Err(InputError::new(path, "no corner is described"));
    }

    Ok(Description { path: path.to_path_buf(), library: file.library, kit: file.kit, models: file.models, cells, corners })
}

// ------------------------------------------------------------
// Arcs
// ------------------------------------------------------------
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Sense {
    Positive,
    Negative,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::Positive => "positive_unate",
            Sense::Negative => "negative_unate",
        }
    }
}

// One input edge from one settled state: the input pin, the state before
// the edge and the edge itself
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Stimulus {
    pub pin: usize,
    pub before: u32,
    pub edge: Edge,
}

impl Cell {
    pub fn output_index(&self, name: &str) -> Option<usize> {
        self.outputs.iter().position(|o| o.name == name)
    }

    // every stimulus of a pin, side states in counting order, rise first
    pub fn stimuli(&self, pin: usize) -> Vec<Stimulus> {
        let mut found = Vec::new();
        for state in 0..1u32 << self.inputs.len() {
            if state >> pin & 1 == 0 {
                found.push(Stimulus { pin, before: state, edge: Edge::Rise });
                found.push(Stimulus { pin, before: state | 1 << pin, edge: Edge::Fall });
            }
        }
        found
    }

    // the outputs that a stimulus switches, with their edges
    pub fn switched(&self, s: &Stimulus) -> Vec<(usize, Edge)> {
        let after = s.before ^ 1 << s.pin;
        self.outputs
            .iter()
            .enumerate()
            .filter(|(_, o)| o.expr.eval(s.before) != o.expr.eval(after))
            .map(|(i, o)| (i, if o.expr.eval(after) { Edge::Rise } else { Edge::Fall }))
            .collect()
    }

    // the side state as the other inputs' names and levels (A=1 B=0)
    pub fn state_words(&self, state: u32) -> String {
        self.inputs.iter().enumerate().map(|(i, p)| format!("{}={}", p, state >> i & 1)).collect::<Vec<_>>().join(" ")
    }
}

pub fn sense(input: Edge, output: Edge) -> Sense {
    if input == output {
        Sense::Positive
    } else {
        Sense::Negative
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn pins(names: &[&str]) -> Vec<String> {
        names.iter().map(|s| s.to_string()).collect()
    }

    fn table(text: &str, inputs: &[&str]) -> Vec<bool> {
        let expr = parse_function(text, &pins(inputs)).unwrap();
        (0..1u32 << inputs.len()).map(|s| expr.eval(s)).collect()
    }

    #[test]
    fn precedence_binds_not_then_xor_then_and_then_or() {
        // A is bit 0, B bit 1, C bit 2
        let or_of_and: Vec<bool> = (0..8u32).map(|s| s & 1 == 1 || (s >> 1 & 1 == 1 && s >> 2 & 1 == 1)).collect();
        assert_eq!(table("A | B & C", &["A", "B", "C"]), or_of_and);
        let and_of_xor: Vec<bool> = (0..8u32).map(|s| (s & 1 ^ s >> 1 & 1) == 1 && s >> 2 & 1 == 1).collect();
        assert_eq!(table("A ^ B & C", &["A", "B", "C"]), and_of_xor);
        assert_eq!(table("!A ^ B", &["A", "B"]), vec![true, false, false, true]);
        assert_eq!(table("!(A ^ B)", &["A", "B"]), vec![true, false, false, true]);
        assert_eq!(table("!A & B", &["A", "B"]), vec![false, false, true, false]);
    }

    #[test]
    fn malformed_functions_are_errors() {
        for bad in ["A +B", "(A & B", "A & B)", "A &", "A & D", "", "A B"] {
            assert!(parse_function(bad, &pins(&["A", "B"])).is_err(), "{} was accepted", bad);
        }
    }

    #[test]
    fn a_full_adder_has_the_arcs_of_its_equations() {
        let inputs = pins(&["A", "B", "CIN"]);
        let cell = Cell {
            name: "FA".into(),
            inputs: inputs.clone(),
            outputs: vec![
                Output { name: "COUT".into(), function: String::new(), expr: parse_function("(A & B) | (A & CIN) | (B & CIN)", &inputs).unwrap() },
                Output { name: "SUM".into(), function: String::new(), expr: parse_function("A ^ B ^ CIN", &inputs).unwrap() },
            ],
        };
        // A rising from B=1 CIN=0 switches COUT up and SUM down
        let s = Stimulus { pin: 0, before: 0b010, edge: Edge::Rise };
        assert_eq!(cell.switched(&s), vec![(0, Edge::Rise), (1, Edge::Fall)]);
        // A rising from B=1 CIN=1 switches SUM up only
        let s = Stimulus { pin: 0, before: 0b110, edge: Edge::Rise };
        assert_eq!(cell.switched(&s), vec![(1, Edge::Rise)]);
        assert_eq!(cell.stimuli(0).len(), 8);
        assert_eq!(cell.state_words(0b101), "A=1 B=0 CIN=1");
    }
}
