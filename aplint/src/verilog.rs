// ------------------------------------------------------------
// verilog.rs: functional Verilog models from the Liberty
// ------------------------------------------------------------
use crate::error::{Input, InputError};
use crate::liberty::{self, Group, Library};
use std::collections::BTreeSet;
use std::path::{Path, PathBuf};

const RULE: &str = "// ------------------------------------------------------------";

// ------------------------------------------------------------
// Functions
// ------------------------------------------------------------
#[derive(Debug, Clone, PartialEq)]
enum Expr {
    Pin(String),
    Not(Box<Expr>),
    Parenthesised(Box<Expr>),
    Binary(char, Box<Expr>, Box<Expr>),
}

#[derive(Debug, Clone, PartialEq)]
enum Symbol {
    Name(String),
    Operator(char),
}

// a Liberty function as symbols, each marked when blanks stand before it
fn symbols(function: &str) -> Result<Vec<(Symbol, bool)>, String> {
    let mut out = Vec::new();
    let mut chars = function.chars().peekable();
    let mut spaced = false;
    while let Some(&c) = chars.peek() {
        if c.is_whitespace() {
            spaced = true;
            chars.next();
            continue;
        }
        let symbol = match c {
            '!' | '\'' | '&' | '|' | '^' | '(' | ')' => Symbol::Operator(c),
            '*' => Symbol::Operator('&'),
            '+' => Symbol::Operator('|'),
            c if c.is_ascii_alphanumeric() || c == '_' => {
                let mut name = String::new();
                while let Some(&c) = chars.peek().filter(|c| c.is_ascii_alphanumeric() || **c == '_') {
                    name.push(c);
                    chars.next();
                }
                out.push((Symbol::Name(name), spaced));
                spaced = false;
                continue;
            }
            other => return Err(format!("function \"{}\" holds {:?}, which is not translated", function, other)),
        };
        chars.next();
        out.push((symbol, spaced));
        spaced = false;
    }
    Ok(out)
}

// Liberty binds inversion, then XOR, then AND, then OR
struct Reader<'a> {
    function: &'a str,
    symbols: Vec<(Symbol, bool)>,
    at: usize,
}

impl<'a> Reader<'a> {
    fn take(&mut self, operator: char) -> bool {
        let found = matches!(self.symbols.get(self.at), Some((Symbol::Operator(c), _)) if *c == operator);
        if found {
            self.at += 1;
        }
        found
    }

    fn fail(&self) -> String {
        match self.symbols.get(self.at) {
            Some((Symbol::Name(n), _)) => format!("function \"{}\" has {} out of place", self.function, n),
            Some((Symbol::Operator(c), _)) => format!("function \"{}\" has '{}' out of place", self.function, c),
            None => format!("function \"{}\" ends early", self.function),
        }
    }

    fn or(&mut self) -> Result<Expr, String> {
        let mut left = self.and()?;
        while self.take('|') {
            left = Expr::Binary('|', Box::new(left), Box::new(self.and()?));
        }
        Ok(left)
    }

    // a blank between two operands is an AND
    fn and(&mut self) -> Result<Expr, String> {
        let mut left = self.xor()?;
        loop {
            let implied = matches!(self.symbols.get(self.at), Some((Symbol::Name(_) | Symbol::Operator('!' | '('), true)));
            if !implied && !self.take('&') {
                return Ok(left);
            }
            left = Expr::Binary('&', Box::new(left), Box::new(self.xor()?));
        }
    }

    fn xor(&mut self) -> Result<Expr, String> {
        let mut left = self.unary()?;
        while self.take('^') {
            left = Expr::Binary('^', Box::new(left), Box::new(self.unary()?));
        }
        Ok(left)
    }

    fn unary(&mut self) -> Result<Expr, String> {
        if self.take('!') {
            return Ok(Expr::Not(Box::new(self.unary()?)));
        }
        let mut operand = match self.symbols.get(self.at).cloned() {
            Some((Symbol::Name(name), _)) => {
                self.at += 1;
                Expr::Pin(name)
            }
            Some((Symbol::Operator('('), _)) => {
                self.at += 1;
                let inner = self.or()?;
                if !self.take(')') {
                    return Err(self.fail());
                }
                Expr::Parenthesised(Box::new(inner))
            }
            _ => return Err(self.fail()),
        };
        while self.take('\'') {
            operand = Expr::Not(Box::new(operand));
        }
        Ok(operand)
    }
}

fn parse_function(function: &str) -> Result<Expr, String> {
    let mut reader = Reader { function, symbols: symbols(function)?, at: 0 };
    let expr = reader.or()?;
    if reader.at != reader.symbols.len() {
        return Err(reader.fail());
    }
    Ok(expr)
}

// Verilog binds AND ahead of XOR, so an XOR under an AND is parenthesised
fn print(expr: &Expr) -> String {
    match expr {
        Expr::Pin(name) => name.clone(),
        Expr::Not(inner) => format!("~{}", print(inner)),
        Expr::Parenthesised(inner) => format!("({})", print(inner)),
        Expr::Binary(op, left, right) => {
            let side = |e: &Expr| match e {
                Expr::Binary('^', ..) if *op == '&' => format!("({})", print(e)),
                _ => print(e),
            };
            format!("{} {} {}", side(left), op, side(right))
        }
    }
}

fn pins_of<'e>(expr: &'e Expr, out: &mut Vec<&'e str>) {
    match expr {
        Expr::Pin(name) => out.push(name),
        Expr::Not(inner) | Expr::Parenthesised(inner) => pins_of(inner, out),
        Expr::Binary(_, left, right) => {
            pins_of(left, out);
            pins_of(right, out);
        }
    }
}

// a Liberty function in Verilog, and the pins it names
pub fn translate(function: &str) -> Result<(String, Vec<String>), String> {
    let expr = parse_function(function)?;
    let mut pins = Vec::new();
    pins_of(&expr, &mut pins);
    Ok((print(&expr), pins.into_iter().map(String::from).collect()))
}

// ------------------------------------------------------------
// Models
// ------------------------------------------------------------
fn identifier(name: &str) -> bool {
    let mut chars = name.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_') && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}

// the greater centre point of a pair's cell_rise and cell_fall tables
#[derive(Debug, Clone, Copy, Default)]
struct Delays {
    rise: Option<f64>,
    fall: Option<f64>,
}

fn greater(slot: &mut Option<f64>, value: f64) {
    *slot = Some(slot.map_or(value, |v| v.max(value)));
}

// the model of one cell, with source named in its banner
pub fn model(library: &Library, cell: &Group, source: &str) -> Input<String> {
    let name = cell.name().ok_or_else(|| library.error(cell.line, "a cell group has no name"))?;
    let fail = |line: usize, message: String| library.error(line, format!("cell {}: {}", name, message));
    if !identifier(name) {
        return Err(fail(cell.line, "the name is not a Verilog identifier".to_string()));
    }
    for kind in ["bus", "bundle"] {
        if let Some(group) = cell.children(kind).next() {
            return Err(fail(group.line, format!("{} groups are not modelled", kind)));
        }
    }

    // ports
    let mut inputs: Vec<&str> = Vec::new();
    let mut outputs: Vec<&Group> = Vec::new();
    let mut ports = Vec::new();
    for pin in cell.children("pin") {
        let pin_name = pin.name().ok_or_else(|| fail(pin.line, "a pin group has no name".to_string()))?;
        if !identifier(pin_name) {
            return Err(fail(pin.line, format!("pin {} is not a Verilog identifier", pin_name)));
        }
        if ports.iter().any(|&(_, p)| p == pin_name) {
            return Err(fail(pin.line, format!("pin {} is given twice", pin_name)));
        }
        match pin.value("direction") {
            Some("input") => {
                inputs.push(pin_name);
                ports.push(("input ", pin_name));
            }
            Some("output") => {
                outputs.push(pin);
                ports.push(("output", pin_name));
            }
            Some(other) => return Err(fail(pin.line, format!("pin {} has direction {}, which is not modelled", pin_name, other))),
            None => return Err(fail(pin.line, format!("pin {} has no direction", pin_name))),
        }
    }
    if outputs.is_empty() {
        return Err(fail(cell.line, "the cell has no output pin".to_string()));
    }

    // functions
    let mut assigns = Vec::new();
    for pin in &outputs {
        let pin_name = pin.name().unwrap_or("");
        let function = pin.attribute("function").filter(|a| !a.complex);
        let function = function.ok_or_else(|| fail(pin.line, format!("output {} has no function", pin_name)))?;
        let (text, named) = translate(&function.values[0]).map_err(|m| fail(function.line, format!("output {}: {}", pin_name, m)))?;
        if let Some(stray) = named.iter().find(|n| !inputs.contains(&n.as_str())) {
            let message = format!("output {}: function names {}, which is not an input of the cell", pin_name, stray);
            return Err(fail(function.line, message));
        }
        assigns.push((pin_name, text));
    }

    // arcs, the greater of the timing groups of each pair
    let mut paths = Vec::new();
    for pin in &outputs {
        let pin_name = pin.name().unwrap_or("");
        let mut arcs = vec![None; inputs.len()];
        for timing in pin.children("timing") {
            let related = timing.value("related_pin").unwrap_or("");
            if related.trim().is_empty() {
                return Err(fail(timing.line, format!("output {}: a timing group has no related_pin", pin_name)));
            }
            for input in related.split_whitespace() {
                let Some(slot) = inputs.iter().position(|i| *i == input) else {
                    let message = format!("output {}: related_pin {} is not an input of the cell", pin_name, input);
                    return Err(fail(timing.line, message));
                };
                let arc: &mut Delays = arcs[slot].get_or_insert_with(Delays::default);
                for (kind, rise) in [("cell_rise", true), ("cell_fall", false)] {
                    for group in timing.children(kind) {
                        let centre = library.table(group)?.centre().ok_or_else(|| {
                            fail(group.line, format!("output {}: {} related to {} has no centre point", pin_name, kind, input))
                        })?;
                        greater(if rise { &mut arc.rise } else { &mut arc.fall }, centre);
                    }
                }
            }
        }
        for (slot, arc) in arcs.iter().enumerate() {
            let Some(arc) = arc else { continue };
            let input = inputs[slot];
            let missing = |kind: &str| fail(pin.line, format!("output {}: the arc from {} has no {}", pin_name, input, kind));
            let rise = arc.rise.ok_or_else(|| missing("cell_rise"))?;
            let fall = arc.fall.ok_or_else(|| missing("cell_fall"))?;
            paths.push(format!("        ({} => {}) = ({:.3}, {:.3});", input, pin_name, rise, fall));
        }
    }

    // text
    let mut text = String::new();
    text.push_str(&format!("{}\n// {}.v: written by aplint verilog from {}\n{}\n", RULE, name, source, RULE));
    text.push_str("`timescale 1ns / 1ps\n\n");
    text.push_str(&format!("module {} (\n", name));
    for (i, (direction, pin_name)) in ports.iter().enumerate() {
        let comma = if i + 1 < ports.len() { "," } else { "" };
        text.push_str(&format!("    {} {}{}\n", direction, pin_name, comma));
    }
    text.push_str(");\n\n");
    let width = assigns.iter().map(|(n, _)| n.len()).max().unwrap_or(0);
    for (pin_name, expression) in &assigns {
        text.push_str(&format!("    assign {:<width$} = {};\n", pin_name, expression, width = width));
    }
    if !paths.is_empty() {
        text.push_str("\n    specify\n");
        for line in &paths {
            text.push_str(line);
            text.push('\n');
        }
        text.push_str("    endspecify\n");
    }
    text.push_str("\nendmodule\n");
    Ok(text)
}

// ------------------------------------------------------------
// Files
// ------------------------------------------------------------
// every model is built before the first file is written, so a bad cell leaves the folder as it was
pub fn write(liberty_path: &Path, out: &Path) -> Input<Vec<PathBuf>> {
    let library = liberty::read(liberty_path)?;
    match library.root.value("time_unit") {
        Some("1ns") => {}
        other => {
            let given = other.map(|u| format!("is {}", u)).unwrap_or_else(|| "is not given".to_string());
            return Err(library.error(library.root.line, format!("time_unit {}, and the models are written in 1ns", given)));
        }
    }
    let source = liberty_path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_default();

    let mut models = Vec::new();
    let mut names = BTreeSet::new();
    for cell in library.cells() {
        let text = model(&library, cell, &source)?;
        let name = cell.name().unwrap_or("");
        if !names.insert(name.to_string()) {
            return Err(library.error(cell.line, format!("cell {} is given twice", name)));
        }
        models.push((out.join(format!("{}.v", name)), text));
    }
    if models.is_empty() {
        return Err(library.error(library.root.line, "the library holds no cell"));
    }

    std::fs::create_dir_all(out).map_err(|e| InputError::new(out, format!("cannot make the folder: {}", e)))?;
    for (path, text) in &models {
        std::fs::write(path, text).map_err(|e| InputError::new(path, format!("cannot write: {}", e)))?;
    }
    Ok(models.into_iter().map(|(path, _)| path).collect())
}

// ------------------------------------------------------------
// Tests
// ------------------------------------------------------------
#[cfg(test)]
mod tests {
    use super::*;

    // an XOR2 whose pin A has the two timing groups given, in that order
    fn xor2(points: usize, first: (&str, f64, f64), second: (&str, f64, f64)) -> String {
        let middle = points / 2;
        let index: Vec<String> = (1..=points).map(|i| format!("{:.2}", 0.01 * i as f64)).collect();
        let index = index.join(", ");
        let table = |kind: &str, centre: f64| {
            let mut rows = Vec::new();
            for i in 0..points {
                let row: Vec<String> = (0..points)
                    .map(|j| {
                        if (i, j) == (middle, middle) {
                            format!("{}", centre)
                        } else {
                            format!("{:.3}", 0.9 + 0.001 * (10 * i + j) as f64)
                        }
                    })
                    .collect();
                rows.push(format!("\"{}\"", row.join(", ")));
            }
            format!("{} (t) {{ index_1 (\"{}\"); index_2 (\"{}\"); values ({}); }}\n", kind, index, index, rows.join(", \\\n"))
        };
        let timing = |(sense, rise, fall): (&str, f64, f64)| {
            let tables = format!("{}{}", table("cell_rise", rise), table("cell_fall", fall));
            format!("timing () {{ related_pin : \"A\"; timing_sense : {}; {} }}\n", sense, tables)
        };
        format!(
            "library (t) {{ time_unit : \"1ns\"; cell (XOR2) {{ pin (A) {{ direction : input; }} pin (B) {{ direction : input; }} \
             pin (Y) {{ direction : output; function : \"A ^ B\";\n{}{}}} }} }}\n",
            timing(first),
            timing(second)
        )
    }

    fn build(text: &str) -> Input<String> {
        let library = liberty::parse(Path::new("t.lib"), text)?;
        let cell = library.cells().next().unwrap();
        model(&library, cell, "t.lib")
    }

    fn arc(text: &str) -> String {
        let model = build(text).unwrap();
        model.lines().find(|l| l.contains("=>")).unwrap().trim().to_string()
    }

    #[test]
    fn translates_the_liberty_operators() {
        let cases = [
            ("A ^ B ^ CIN", "A ^ B ^ CIN"),
            ("(A&B) | (A&CIN) | (B&CIN)", "(A & B) | (A & CIN) | (B & CIN)"),
            ("!A&!B", "~A & ~B"),
            ("A'", "~A"),
            ("(A+B)'", "~(A | B)"),
            ("A*B+C", "A & B | C"),
            ("A B", "A & B"),
            ("A ^ B & C", "(A ^ B) & C"),
            ("A & B ^ C", "A & (B ^ C)"),
            ("!(A B)", "~(A & B)"),
        ];
        for (liberty, verilog) in cases {
            assert_eq!(translate(liberty).unwrap().0, verilog, "{}", liberty);
        }
        assert_eq!(translate("!A B' + C").unwrap().1, ["A", "B", "C"]);
    }

    #[test]
    fn refuses_what_it_cannot_translate() {
        for bad in ["A ? B : C", "A && B", "A & ", "(A & B", "A B)", "", "A - B", "A'B"] {
            assert!(translate(bad).is_err(), "{:?} was translated", bad);
        }
    }

    #[test]
    fn picks_the_centre_of_seven_and_of_three_points() {
        assert_eq!(arc(&xor2(7, ("positive_unate", 0.123, 0.234), ("negative_unate", 0.1, 0.2))), "(A => Y) = (0.123, 0.234);");
        assert_eq!(arc(&xor2(3, ("positive_unate", 0.123, 0.234), ("negative_unate", 0.1, 0.2))), "(A => Y) = (0.123, 0.234);");
    }

    #[test]
    fn picks_the_greater_of_two_timing_groups_in_either_order() {
        let positive = ("positive_unate", 0.150, 0.110);
        let negative = ("negative_unate", 0.130, 0.140);
        assert_eq!(arc(&xor2(7, positive, negative)), "(A => Y) = (0.150, 0.140);");
        assert_eq!(arc(&xor2(7, negative, positive)), "(A => Y) = (0.150, 0.140);");
    }

    #[test]
    fn refuses_a_cell_it_cannot_model() {
        let good = xor2(3, ("positive_unate", 0.1, 0.2), ("negative_unate", 0.1, 0.2));
        let cases = [
            (good.replace("function : \"A ^ B\";", ""), "output Y has no function"),
            (good.replace("\"A ^ B\"", "\"A ^ C\""), "function names C, which is not an input"),
            (good.replace("\"A ^ B\"", "\"A % B\""), "cell XOR2: output Y: function \"A % B\" holds '%'"),
            (good.replacen("related_pin : \"A\";", "", 1), "a timing group has no related_pin"),
            (good.replacen("related_pin : \"A\";", "related_pin : \"Y\";", 1), "related_pin Y is not an input"),
            (good.replacen("index_2 (\"0.01, 0.02, 0.03\");", "", 1), "has no index_2"),
            (good.replace("direction : input; } pin (B)", "direction : inout; } pin (B)"), "direction inout"),
        ];
        for (text, words) in cases {
            let error = build(&text).expect_err(words).to_string();
            assert!(error.contains(words), "{}", error);
        }
    }

    #[test]
    fn refuses_a_table_without_a_centre_point() {
        let table = "cell_rise (t) { index_1 (\"0.01, 0.02, 0.03\"); values (\"0.1, 0.2, 0.3\"); }";
        let text = format!(
            "library (t) {{ cell (B1) {{ pin (A) {{ direction : input; }} pin (Y) {{ direction : output; function : \"A\"; \
             timing () {{ related_pin : A; {} }} }} }} }}",
            table
        );
        let error = build(&text).unwrap_err().to_string();
        assert!(error.contains("cell B1: output Y: cell_rise related to A has no centre point"), "{}", error);
    }
}
