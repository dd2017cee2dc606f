// ------------------------------------------------------------
// liberty.rs: strict Liberty reader, groups and tables
// ------------------------------------------------------------
use crate::error::{read_text, Input, InputError};
use std::path::{Path, PathBuf};

// ------------------------------------------------------------
// Tree
// ------------------------------------------------------------
#[derive(Debug, Clone, PartialEq)]
pub struct Attribute {
    pub name: String,
    // the one value of a simple attribute, or the arguments of a complex one
    pub values: Vec<String>,
    pub complex: bool,
    pub line: usize,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Group {
    pub kind: String,
    pub args: Vec<String>,
    pub line: usize,
    pub attributes: Vec<Attribute>,
    pub groups: Vec<Group>,
}

#[derive(Debug, Clone)]
pub struct Library {
    pub path: PathBuf,
    pub root: Group,
}

// a table with only index_1 has an empty index_2 and one row of values
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

impl Group {
    pub fn name(&self) -> Option<&str> {
        self.args.first().map(String::as_str)
    }

    // the group as a reader would look for it, e.g. cell_rise (delay_7x7)
    pub fn title(&self) -> String {
        format!("{} ({})", self.kind, self.args.join(", "))
    }

    pub fn value(&self, name: &str) -> Option<&str> {
        self.attributes.iter().find(|a| !a.complex && a.name == name).map(|a| a.values[0].as_str())
    }

    pub fn attribute(&self, name: &str) -> Option<&Attribute> {
        self.attributes.iter().find(|a| a.name == name)
    }

    pub fn children<'a>(&'a self, kind: &'a str) -> impl Iterator<Item = &'a Group> + 'a {
        self.groups.iter().filter(move |g| g.kind == kind)
    }
}

impl Table {
    // the point at position len/2 of both indices, absent for a table of one index
    pub fn centre(&self) -> Option<f64> {
        if self.index_2.is_empty() {
            return None;
        }
        Some(self.values[self.index_1.len() / 2][self.index_2.len() / 2])
    }
}

impl Library {
    pub fn name(&self) -> &str {
        self.root.name().unwrap_or("")
    }

    pub fn cells(&self) -> impl Iterator<Item = &Group> {
        self.root.children("cell")
    }

    pub fn error(&self, line: usize, message: impl Into<String>) -> InputError {
        InputError::at_line(&self.path, line, message)
    }

    // ------------------------------------------------------------
    // Tables
    // ------------------------------------------------------------
    pub fn table(&self, group: &Group) -> Input<Table> {
        let title = group.title();
        let only = |name: &str| -> Input<Option<&Attribute>> {
            let mut found = group.attributes.iter().filter(|a| a.name == name);
            let first = found.next();
            if let Some(second) = found.next() {
                return Err(self.error(second.line, format!("{}: {} is given twice", title, name)));
            }
            match first {
                Some(a) if !a.complex => Err(self.error(a.line, format!("{}: {} must be a list in parentheses", title, name))),
                other => Ok(other),
            }
        };

        let index = |name: &str| -> Input<Option<Vec<f64>>> {
            let Some(attribute) = only(name)? else { return Ok(None) };
            if attribute.values.len() != 1 {
                return Err(self.error(attribute.line, format!("{}: {} must be one quoted list", title, name)));
            }
            let points = self.numbers(attribute, &attribute.values[0], &format!("{}: {}", title, name))?;
            if points.windows(2).any(|w| w[1] <= w[0]) {
                return Err(self.error(attribute.line, format!("{}: {} is not strictly increasing", title, name)));
            }
            Ok(Some(points))
        };
        let index_1 = index("index_1")?.ok_or_else(|| self.error(group.line, format!("{} has no index_1", title)))?;
        let index_2 = index("index_2")?;

        let values = only("values")?.ok_or_else(|| self.error(group.line, format!("{} has no values", title)))?;
        let mut rows = Vec::new();
        for (r, text) in values.values.iter().enumerate() {
            rows.push(self.numbers(values, text, &format!("{}: values row {}", title, r + 1))?);
        }
        let columns = match &index_2 {
            Some(points) => points.len(),
            None if rows.len() == 1 => index_1.len(),
            None => return Err(self.error(group.line, format!("{} has no index_2 for its {} rows of values", title, rows.len()))),
        };
        if index_2.is_some() && rows.len() != index_1.len() {
            return Err(self.error(
                values.line,
                format!("{}: values has {} rows for the {} points of index_1", title, rows.len(), index_1.len()),
            ));
        }
        for (r, row) in rows.iter().enumerate() {
            if row.len() != columns {
                return Err(self.error(
                    values.line,
                    format!("{}: values row {} has {} entries for {} index points", title, r + 1, row.len(), columns),
                ));
            }
        }
        Ok(Table { index_1, index_2: index_2.unwrap_or_default(), values: rows })
    }

    // a comma-separated list of finite numbers
    fn numbers(&self, attribute: &Attribute, text: &str, what: &str) -> Input<Vec<f64>> {
        let mut list = Vec::new();
        for (i, entry) in text.split(',').map(str::trim).enumerate() {
            match entry.parse::<f64>() {
                Ok(v) if v.is_finite() => list.push(v),
                _ => return Err(self.error(attribute.line, format!("{} entry {} {:?} is not a number", what, i + 1, entry))),
            }
        }
        Ok(list)
    }
}

// ------------------------------------------------------------
// Tokens
// ------------------------------------------------------------
#[derive(Debug, Clone, PartialEq)]
enum Token {
    Word(String),
    Text(String),
    Mark(char),
    End,
}

impl Token {
    fn describe(&self) -> String {
        match self {
            Token::Word(w) => format!("word {}", w),
            Token::Text(t) => format!("string \"{}\"", t),
            Token::Mark(c) => format!("'{}'", c),
            Token::End => "the end of the file".to_string(),
        }
    }
}

fn word_byte(b: u8) -> bool {
    b.is_ascii_alphanumeric() || matches!(b, b'_' | b'.' | b'-' | b'+')
}

struct Lexer<'a> {
    path: &'a Path,
    text: &'a str,
    at: usize,
    line: usize,
}

impl<'a> Lexer<'a> {
    fn fail(&self, line: usize, message: impl Into<String>) -> InputError {
        InputError::at_line(self.path, line, message)
    }

    // the next token and the line on which it starts
    fn next(&mut self) -> Input<(Token, usize)> {
        let bytes = self.text.as_bytes();
        loop {
            match bytes.get(self.at) {
                None => return Ok((Token::End, self.line)),
                Some(b'\n') => {
                    self.line += 1;
                    self.at += 1;
                }
                Some(b' ' | b'\t' | b'\r') => self.at += 1,
                Some(b'\\') => {
                    let rest = &bytes[self.at + 1..];
                    let blanks = rest.iter().take_while(|b| matches!(b, b' ' | b'\t' | b'\r')).count();
                    if rest.get(blanks) != Some(&b'\n') {
                        return Err(self.fail(self.line, "a backslash that does not end its line"));
                    }
                    self.at += blanks + 2;
                    self.line += 1;
                }
                Some(b'/') if bytes.get(self.at + 1) == Some(&b'*') => {
                    let Some(length) = self.text[self.at + 2..].find("*/") else {
                        return Err(self.fail(self.line, "the comment is not closed"));
                    };
                    let end = self.at + 2 + length + 2;
                    self.line += bytes[self.at..end].iter().filter(|&&b| b == b'\n').count();
                    self.at = end;
                }
                Some(_) => break,
            }
        }

        let line = self.line;
        let start = self.at;
        let token = match bytes[start] {
            b'"' => {
                let length = bytes[start + 1..].iter().position(|&b| matches!(b, b'"' | b'\n' | b'\\'));
                match length.map(|n| bytes[start + 1 + n]) {
                    Some(b'"') => {
                        let n = length.unwrap_or(0);
                        self.at = start + n + 2;
                        Token::Text(self.text[start + 1..start + 1 + n].to_string())
                    }
                    Some(b'\\') => return Err(self.fail(line, "a backslash inside a string is not read")),
                    _ => return Err(self.fail(line, "the string is not closed on its line")),
                }
            }
            b @ (b'(' | b')' | b'{' | b'}' | b':' | b';' | b',') => {
                self.at += 1;
                Token::Mark(b as char)
            }
            b if word_byte(b) => {
                let length = bytes[start..].iter().take_while(|&&b| word_byte(b)).count();
                self.at = start + length;
                Token::Word(self.text[start..start + length].to_string())
            }
            _ => {
                let c = self.text[start..].chars().next().unwrap_or('?');
                return Err(self.fail(line, format!("unexpected character {:?}", c)));
            }
        };
        Ok((token, line))
    }
}

// ------------------------------------------------------------
// Grammar
// ------------------------------------------------------------
struct Parser<'a> {
    lexer: Lexer<'a>,
}

impl<'a> Parser<'a> {
    fn next(&mut self) -> Input<(Token, usize)> {
        self.lexer.next()
    }

    fn fail(&self, line: usize, message: impl Into<String>) -> InputError {
        self.lexer.fail(line, message)
    }

    // statements up to the closing brace of the group
    fn body(&mut self, group: &mut Group) -> Input<()> {
        loop {
            let (token, line) = self.next()?;
            match token {
                Token::Mark('}') => return Ok(()),
                Token::End => return Err(self.fail(group.line, format!("group {} is not closed", group.title()))),
                Token::Word(name) => self.statement(name, line, group)?,
                other => return Err(self.fail(line, format!("unexpected {} in group {}", other.describe(), group.title()))),
            }
        }
    }

    fn statement(&mut self, name: String, line: usize, parent: &mut Group) -> Input<()> {
        let (token, at) = self.next()?;
        match token {
            Token::Mark(':') => {
                let (value, value_line) = self.next()?;
                let value = match value {
                    Token::Word(v) | Token::Text(v) => v,
                    other => return Err(self.fail(value_line, format!("attribute {} has {} for a value", name, other.describe()))),
                };
                if self.next()?.0 != Token::Mark(';') {
                    return Err(self.fail(value_line, format!("missing semicolon after attribute {}", name)));
                }
                if parent.attributes.iter().any(|a| !a.complex && a.name == name) {
                    return Err(self.fail(line, format!("attribute {} is given twice in group {}", name, parent.title())));
                }
                parent.attributes.push(Attribute { name, values: vec![value], complex: false, line });
            }
            Token::Mark('(') => {
                let (args, close_line) = self.arguments(&name)?;
                match self.next()?.0 {
                    Token::Mark(';') => parent.attributes.push(Attribute { name, values: args, complex: true, line }),
                    Token::Mark('{') => {
                        let mut group = Group { kind: name, args, line, attributes: Vec::new(), groups: Vec::new() };
                        self.body(&mut group)?;
                        parent.groups.push(group);
                    }
                    _ => return Err(self.fail(close_line, format!("missing semicolon after attribute {}", name))),
                }
            }
            other => return Err(self.fail(at, format!("{} is followed by {}, not ':' or '('", name, other.describe()))),
        }
        Ok(())
    }

    // the comma-separated arguments after an opening parenthesis, and the line of the closing one
    fn arguments(&mut self, name: &str) -> Input<(Vec<String>, usize)> {
        let mut args = Vec::new();
        loop {
            let (token, line) = self.next()?;
            match token {
                Token::Mark(')') if args.is_empty() => return Ok((args, line)),
                Token::Word(v) | Token::Text(v) => args.push(v),
                other => return Err(self.fail(line, format!("unexpected {} in the arguments of {}", other.describe(), name))),
            }
            let (token, line) = self.next()?;
            match token {
                Token::Mark(',') => {}
                Token::Mark(')') => return Ok((args, line)),
                other => return Err(self.fail(line, format!("unexpected {} in the arguments of {}", other.describe(), name))),
            }
        }
    }
}

// ------------------------------------------------------------
// Files
// ------------------------------------------------------------
pub fn parse(path: &Path, text: &str) -> Input<Library> {
    let mut parser = Parser { lexer: Lexer { path, text, at: 0, line: 1 } };
    let (token, line) = parser.next()?;
    match token {
        Token::Word(w) if w == "library" => {}
        Token::End => return Err(parser.fail(line, "the file holds no library group")),
        other => return Err(parser.fail(line, format!("the file begins with {}, not a library group", other.describe()))),
    }
    let (token, at) = parser.next()?;
    if token != Token::Mark('(') {
        return Err(parser.fail(at, "the library group has no name in parentheses"));
    }
    let (args, close_line) = parser.arguments("library")?;
    if args.len() != 1 {
        return Err(parser.fail(line, format!("the library group has {} names, not one", args.len())));
    }
    if parser.next()?.0 != Token::Mark('{') {
        return Err(parser.fail(close_line, "the library group has no body in braces"));
    }
    let mut root = Group { kind: "library".to_string(), args, line, attributes: Vec::new(), groups: Vec::new() };
    parser.body(&mut root)?;
    let (token, after) = parser.next()?;
    if token != Token::End {
        return Err(parser.fail(after, format!("{} after the library group", token.describe())));
    }
    Ok(Library { path: path.to_path_buf(), root })
}

pub fn read(path: &Path) -> Input<Library> {
    parse(path, &read_text(path)?)
}

// ------------------------------------------------------------
// Tests
// ------------------------------------------------------------
#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"library (tiny) {
    /* units */
    delay_model : table_lookup;
    time_unit : "1ns";
    capacitive_load_unit (1, pf);
    define (def_sim_opt, library, string);
    slope : 8.3631e-1;
    cell ("AND2_X1") {
        area : 3.7536;
        pin (A) { direction : input; }
        pin (Y) {
            direction : output;
            function : "A & B";
            timing () {
                related_pin : "A";
                cell_rise ("delay_3x3") {
                    index_1 ("0.01, 0.1, 1.5");
                    index_2 ("0.0005, 0.01, 0.15");
                    values ("1, 2, 3", \
                            "4, 5, 6", \
                            "7, 8, 9");
                }
            }
        }
    }
}
"#;

    fn lib(text: &str) -> Input<Library> {
        parse(Path::new("tiny.lib"), text)
    }

    fn refused(text: &str, line: usize, words: &str) {
        let error = lib(text).expect_err("the text was accepted").to_string();
        assert!(error.starts_with(&format!("tiny.lib: line {}: ", line)), "{}", error);
        assert!(error.contains(words), "{}", error);
    }

    fn table_refused(text: &str, words: &str) {
        let library = lib(text).unwrap();
        let cell = library.cells().next().unwrap();
        let rise = &cell.groups[1].groups[0].groups[0];
        let error = library.table(rise).expect_err("the table was accepted").to_string();
        assert!(error.contains(words), "{}", error);
    }

    #[test]
    fn reads_a_good_library() {
        let library = lib(GOOD).unwrap();
        assert_eq!(library.name(), "tiny");
        assert_eq!(library.root.value("delay_model"), Some("table_lookup"));
        assert_eq!(library.root.value("time_unit"), Some("1ns"));
        assert_eq!(library.root.attribute("capacitive_load_unit").unwrap().values, ["1", "pf"]);
        assert_eq!(library.root.attribute("define").unwrap().values, ["def_sim_opt", "library", "string"]);

        let cell = library.cells().next().unwrap();
        assert_eq!(cell.name(), Some("AND2_X1"));
        assert_eq!(cell.value("area"), Some("3.7536"));
        let pins: Vec<_> = cell.children("pin").map(|p| (p.name().unwrap(), p.value("direction").unwrap())).collect();
        assert_eq!(pins, [("A", "input"), ("Y", "output")]);

        let timing = cell.children("pin").nth(1).unwrap().children("timing").next().unwrap();
        assert!(timing.args.is_empty());
        let rise = timing.children("cell_rise").next().unwrap();
        assert_eq!(rise.line, 16);
        let table = library.table(rise).unwrap();
        assert_eq!(table.index_1, [0.01, 0.1, 1.5]);
        assert_eq!(table.index_2, [0.0005, 0.01, 0.15]);
        assert_eq!(table.values, [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]);
        assert_eq!(table.centre(), Some(5.0));
    }

    #[test]
    fn a_missing_semicolon_is_refused() {
        refused(&GOOD.replace("time_unit : \"1ns\";", "time_unit : \"1ns\""), 4, "missing semicolon after attribute time_unit");
        refused(&GOOD.replace("(1, pf);", "(1, pf)"), 5, "missing semicolon after attribute capacitive_load_unit");
    }

    #[test]
    fn an_unterminated_group_is_refused() {
        refused(GOOD.trim_end().trim_end_matches('}'), 1, "group library (tiny) is not closed");
        refused(&GOOD.replace("pin (A) { direction : input; }", "pin (A) { direction : input;"), 1, "not closed");
    }

    #[test]
    fn unterminated_strings_and_comments_are_refused() {
        refused(&GOOD.replace("\"1ns\"", "\"1ns"), 4, "string is not closed");
        refused(&GOOD.replace("/* units */", "/* units"), 2, "comment is not closed");
    }

    #[test]
    fn stray_text_is_refused() {
        refused(&format!("{}cell (X) {{ }}\n", GOOD), 27, "after the library group");
        refused(&GOOD.replace("area : 3.7536;", "area : 3.7536; @"), 9, "unexpected character '@'");
        refused(&GOOD.replace("area : 3.7536;", "area 3.7536;"), 9, "not ':' or '('");
        refused(&GOOD.replace("(1, pf)", "(1 pf)"), 5, "unexpected word pf");
        refused(&GOOD.replace("area : 3.7536;", "area : 3.7536; area : 4;"), 9, "area is given twice");
        refused("/* nothing */\n", 2, "holds no library group");
        refused("cell (X) { }\n", 1, "not a library group");
        refused("library (a, b) { }\n", 1, "2 names");
    }

    #[test]
    fn a_short_values_row_is_refused() {
        table_refused(&GOOD.replace("\"4, 5, 6\"", "\"4, 5\""), "values row 2 has 2 entries for 3 index points");
    }

    #[test]
    fn a_long_values_row_is_refused() {
        table_refused(&GOOD.replace("\"4, 5, 6\"", "\"4, 5, 6, 7\""), "values row 2 has 4 entries for 3 index points");
    }

    #[test]
    fn a_missing_values_row_is_refused() {
        table_refused(&GOOD.replace("\"4, 5, 6\", \\", ""), "values has 2 rows for the 3 points of index_1");
    }

    #[test]
    fn garbled_numbers_are_refused() {
        table_refused(&GOOD.replace("\"4, 5, 6\"", "\"4, 5.0.1, 6\""), "values row 2 entry 2 \"5.0.1\" is not a number");
        table_refused(&GOOD.replace("\"4, 5, 6\"", "\"4, nan, 6\""), "\"nan\" is not a number");
        table_refused(&GOOD.replace("\"4, 5, 6\"", "\"4, inf, 6\""), "\"inf\" is not a number");
        table_refused(&GOOD.replace("\"4, 5, 6\"", "\"4, , 6\""), "entry 2 \"\" is not a number");
    }

    #[test]
    fn bad_indices_are_refused() {
        table_refused(&GOOD.replace("0.01, 0.1, 1.5", "0.01, 0.01, 1.5"), "index_1 is not strictly increasing");
        table_refused(&GOOD.replace("index_1 (\"0.01, 0.1, 1.5\");", ""), "has no index_1");
        table_refused(&GOOD.replace("index_2 (\"0.0005, 0.01, 0.15\");", ""), "has no index_2 for its 3 rows");
    }

    #[test]
    fn a_table_of_one_index_has_one_row() {
        let one = GOOD.replace("index_2 (\"0.0005, 0.01, 0.15\");", "").replace("\"1, 2, 3\", \\\n", "").replace(
            "\"4, 5, 6\", \\\n",
            "",
        );
        let library = lib(&one).unwrap();
        let rise = &library.cells().next().unwrap().groups[1].groups[0].groups[0];
        let table = library.table(rise).unwrap();
        assert!(table.index_2.is_empty());
        assert_eq!(table.values, [[7.0, 8.0, 9.0]]);
        assert_eq!(table.centre(), None);
    }
}
