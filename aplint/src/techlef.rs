// ------------------------------------------------------------
// techlef.rs: reader for the kit's technology LEF
// ------------------------------------------------------------
use crate::error::{read_text, Input, InputError};
use crate::geom::{parse_um, Rect};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum LayerType {
    Routing,
    Cut,
    Masterslice,
    Other,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Horizontal,
    Vertical,
}

#[derive(Debug, Clone)]
pub struct Layer {
    pub name: String,
    pub kind: LayerType,
    pub direction: Option<Direction>,
    pub pitch: Option<(i64, i64)>,
    pub offset: Option<(i64, i64)>,
    pub width: Option<i64>,
    pub spacing: Option<i64>,
    pub well: Option<String>,
}

#[derive(Debug, Clone)]
pub struct Site {
    pub name: String,
    pub width: i64,
    pub height: i64,
}

#[derive(Debug, Clone)]
pub struct Tech {
    pub path: PathBuf,
    pub grid: i64,
    pub sites: BTreeMap<String, Site>,
    pub layers: Vec<Layer>,
    pub vias: BTreeMap<String, Vec<(String, Rect)>>,
}

impl Tech {
    pub fn layer(&self, name: &str) -> Option<&Layer> {
        self.layers.iter().find(|l| l.name == name)
    }

    pub fn layer_index(&self, name: &str) -> Option<usize> {
        self.layers.iter().position(|l| l.name == name)
    }

    pub fn is_routing(&self, name: &str) -> bool {
        self.layer(name).map(|l| l.kind == LayerType::Routing).unwrap_or(false)
    }

    // a named via's shape on one layer, or an input error naming the file
    pub fn via_shape(&self, via: &str, layer: &str) -> Input<Rect> {
        let shapes = self
            .vias
            .get(via)
            .ok_or_else(|| InputError::new(&self.path, format!("no VIA {} is defined", via)))?;
        shapes
            .iter()
            .find(|(l, _)| l == layer)
            .map(|(_, r)| *r)
            .ok_or_else(|| InputError::new(&self.path, format!("VIA {} has no RECT on {}", via, layer)))
    }

    // a routing layer's track pitch and offset across its direction
    pub fn tracks(&self, name: &str) -> Input<(i64, i64)> {
        let layer = self
            .layer(name)
            .ok_or_else(|| InputError::new(&self.path, format!("no LAYER {} is defined", name)))?;
        let pick = |pair: (i64, i64)| match layer.direction {
            Some(Direction::Vertical) => pair.0,
            _ => pair.1,
        };
        let pitch = layer.pitch.map(pick);
        let offset = layer.offset.map(pick);
        match (pitch, offset) {
            (Some(p), Some(o)) if p > 0 => Ok((p, o)),
            _ => Err(InputError::new(&self.path, format!("LAYER {} lacks a PITCH or an OFFSET", name))),
        }
    }
}

struct Token {
    text: String,
    line: usize,
}

fn tokens(path: &Path, text: &str) -> Input<Vec<Token>> {
    let mut out = Vec::new();
    for (n, raw) in text.lines().enumerate() {
        let line = n + 1;
        let mut chars = raw.chars().peekable();
        let mut word = String::new();
        while let Some(c) = chars.next() {
            if c == '"' {
                let mut quoted = String::from('"');
                let mut closed = false;
                for q in chars.by_ref() {
                    quoted.push(q);
                    if q == '"' {
                        closed = true;
                        break;
                    }
                }
                if !closed {
                    return Err(InputError::at_line(path, line, "a quoted string is not closed"));
                }
                out.push(Token { text: quoted, line });
                continue;
            }
            if c == '#' {
                break;
            }
            if c.is_whitespace() {
                if !word.is_empty() {
                    out.push(Token { text: std::mem::take(&mut word), line });
                }
                continue;
            }
            word.push(c);
        }
        if !word.is_empty() {
            out.push(Token { text: word, line });
        }
    }
    Ok(out)
}

// statement keywords whose values no check reads
const LAYER_SKIPPED: &[&str] = &[
    "AREA", "THICKNESS", "EDGECAPACITANCE", "CAPACITANCE", "RESISTANCE", "ANTENNAMODEL",
    "ANTENNADIFFSIDEAREARATIO", "ANTENNADIFFAREARATIO", "ANTENNAAREARATIO", "ANTENNASIDEAREARATIO",
    "ANTENNACUMAREARATIO", "ANTENNACUMDIFFAREARATIO", "ANTENNACUMSIDEAREARATIO",
    "ANTENNACUMDIFFSIDEAREARATIO", "DCCURRENTDENSITY", "ACCURRENTDENSITY", "MAXIMUMDENSITY",
    "DENSITYCHECKWINDOW", "DENSITYCHECKSTEP", "MINENCLOSEDAREA", "ENCLOSURE", "PROPERTY",
    "MINIMUMCUT", "MINWIDTH", "MAXWIDTH", "MINSTEP", "HEIGHT", "SHRINKAGE", "CAPMULTIPLIER",
    "EDGERATE", "WIREEXTENSION", "MINIMUMDENSITY", "FILLACTIVESPACING",
];
const TOP_SKIPPED: &[&str] = &[
    "VERSION", "BUSBITCHARS", "DIVIDERCHAR", "USEMINSPACING", "NOWIREEXTENSIONATPIN",
    "CLEARANCEMEASURE", "NAMESCASESENSITIVE",
];

struct Reader<'a> {
    path: &'a Path,
    toks: Vec<Token>,
    at: usize,
}

impl<'a> Reader<'a> {
    fn peek(&self) -> Option<&Token> {
        self.toks.get(self.at)
    }

    fn next(&mut self) -> Input<&Token> {
        let last = self.toks.last().map(|t| t.line).unwrap_or(0);
        let t = self
            .toks
            .get(self.at)
            .ok_or_else(|| InputError::at_line(self.path, last, "the file ends inside a statement"))?;
        self.at += 1;
        Ok(t)
    }

    fn line(&self) -> usize {
        self.toks
            .get(self.at.saturating_sub(1))
            .map(|t| t.line)
            .unwrap_or(0)
    }

    fn fail<T>(&self, message: impl Into<String>) -> Input<T> {
        Err(InputError::at_line(self.path, self.line(), message))
    }

    // the words of one statement up to its semicolon
    fn statement(&mut self) -> Input<Vec<String>> {
        let mut words = Vec::new();
        loop {
            let t = self.next()?;
            if t.text == ";" {
                return Ok(words);
            }
            if let Some(stripped) = t.text.strip_suffix(';') {
                if !stripped.is_empty() {
                    words.push(stripped.to_string());
                }
                return Ok(words);
            }
            words.push(t.text.clone());
        }
    }

    fn number(&self, word: Option<&String>, what: &str) -> Input<i64> {
        match word.and_then(|w| parse_um(w)) {
            Some(v) => Ok(v),
            None => self.fail(format!("{} is not a number: {}", what, word.map(|s| s.as_str()).unwrap_or("nothing"))),
        }
    }

    // skips a block up to END NAME
    fn skip_block(&mut self, name: &str) -> Input<()> {
        loop {
            let t = self.next()?;
            if t.text == "END" {
                let closing = self.next()?.text.clone();
                if closing == name {
                    return Ok(());
                }
            }
        }
    }

    fn expect_end(&mut self, name: &str) -> Input<()> {
        let closing = self.next()?.text.clone();
        if closing != name {
            return self.fail(format!("END {} closes the block {}", closing, name));
        }
        Ok(())
    }
}

pub fn read(path: &Path) -> Input<Tech> {
    let text = read_text(path)?;
    let mut r = Reader { path, toks: tokens(path, &text)?, at: 0 };
    let mut grid = None;
    let mut sites = BTreeMap::new();
    let mut layers = Vec::new();
    let mut vias = BTreeMap::new();
    let mut ended = false;

    while let Some(t) = r.peek() {
        let keyword = t.text.clone();
        r.at += 1;
        match keyword.as_str() {
            "UNITS" => units(&mut r)?,
            "PROPERTYDEFINITIONS" => r.skip_block("PROPERTYDEFINITIONS")?,
            "MANUFACTURINGGRID" => {
                let words = r.statement()?;
                grid = Some(r.number(words.first(), "MANUFACTURINGGRID")?);
            }
            "SITE" => {
                let site = site(&mut r)?;
                sites.insert(site.name.clone(), site);
            }
            "LAYER" => layers.push(layer(&mut r)?),
            "VIA" => {
                let (name, shapes) = via(&mut r)?;
                vias.insert(name, shapes);
            }
            "VIARULE" => {
                let words = r.statement_until_newline()?;
                r.skip_block(&words)?;
            }
            "END" => {
                let what = r.next()?.text.clone();
                if what != "LIBRARY" {
                    return r.fail(format!("END {} outside any block", what));
                }
                ended = true;
                break;
            }
            k if TOP_SKIPPED.contains(&k) => {
                r.statement()?;
            }
            other => return r.fail(format!("unknown statement {}", other)),
        }
    }

    if !ended {
        return Err(InputError::new(path, "the file ends before END LIBRARY"));
    }
    let grid = grid.ok_or_else(|| InputError::new(path, "no MANUFACTURINGGRID"))?;
    if grid <= 0 {
        return Err(InputError::new(path, "MANUFACTURINGGRID is not positive"));
    }
    for l in layers.iter().filter(|l| l.kind == LayerType::Routing) {
        let missing: Vec<&str> = [
            ("DIRECTION", l.direction.is_none()),
            ("PITCH", l.pitch.is_none()),
            ("WIDTH", l.width.is_none()),
            ("SPACING", l.spacing.is_none()),
        ]
        .iter()
        .filter(|(_, gone)| *gone)
        .map(|(k, _)| *k)
        .collect();
        if !missing.is_empty() {
            return Err(InputError::new(path, format!("routing LAYER {} has no {}", l.name, missing.join(", "))));
        }
    }
    Ok(Tech { path: path.to_path_buf(), grid, sites, layers, vias })
}

impl<'a> Reader<'a> {
    // a block's name, given on the rest of its opening line
    fn statement_until_newline(&mut self) -> Input<String> {
        let line = self.line();
        let name = self.next()?.text.clone();
        while self.peek().map(|t| t.line == line).unwrap_or(false) {
            self.at += 1;
        }
        Ok(name)
    }
}

fn units(r: &mut Reader) -> Input<()> {
    loop {
        let t = r.next()?.text.clone();
        match t.as_str() {
            "END" => return r.expect_end("UNITS"),
            "TIME" | "CAPACITANCE" | "RESISTANCE" | "DATABASE" | "POWER" | "CURRENT" | "VOLTAGE"
            | "FREQUENCY" => {
                r.statement()?;
            }
            other => return r.fail(format!("unknown UNITS statement {}", other)),
        }
    }
}

fn site(r: &mut Reader) -> Input<Site> {
    let name = r.next()?.text.clone();
    let mut size = None;
    loop {
        let t = r.next()?.text.clone();
        match t.as_str() {
            "END" => {
                r.expect_end(&name)?;
                break;
            }
            "SIZE" => {
                let words = r.statement()?;
                if words.len() != 3 || words[1] != "BY" {
                    return r.fail("SIZE is not of the form W BY H");
                }
                size = Some((r.number(words.first(), "SIZE")?, r.number(words.get(2), "SIZE")?));
            }
            "SYMMETRY" | "CLASS" | "ROWPATTERN" => {
                r.statement()?;
            }
            other => return r.fail(format!("unknown SITE statement {}", other)),
        }
    }
    let (width, height) = size.ok_or_else(|| InputError::at_line(r.path, r.line(), format!("SITE {} has no SIZE", name)))?;
    if width <= 0 || height <= 0 {
        return r.fail(format!("SITE {} has a SIZE that is not positive", name));
    }
    Ok(Site { name, width, height })
}

fn pair(r: &Reader, words: &[String], what: &str) -> Input<(i64, i64)> {
    match words.len() {
        1 => {
            let v = r.number(words.first(), what)?;
            Ok((v, v))
        }
        2 => Ok((r.number(words.first(), what)?, r.number(words.get(1), what)?)),
        _ => r.fail(format!("{} takes one or two values", what)),
    }
}

fn layer(r: &mut Reader) -> Input<Layer> {
    let name = r.next()?.text.clone();
    let mut l = Layer {
        name: name.clone(),
        kind: LayerType::Other,
        direction: None,
        pitch: None,
        offset: None,
        width: None,
        spacing: None,
        well: None,
    };
    loop {
        let t = r.next()?.text.clone();
        match t.as_str() {
            "END" => {
                r.expect_end(&name)?;
                return Ok(l);
            }
            "TYPE" => {
                let words = r.statement()?;
                l.kind = match words.first().map(|s| s.as_str()) {
                    Some("ROUTING") => LayerType::Routing,
                    Some("CUT") => LayerType::Cut,
                    Some("MASTERSLICE") => LayerType::Masterslice,
                    Some("OVERLAP") | Some("IMPLANT") => LayerType::Other,
                    _ => return r.fail(format!("LAYER {} has an unknown TYPE", name)),
                };
            }
            "DIRECTION" => {
                let words = r.statement()?;
                l.direction = match words.first().map(|s| s.as_str()) {
                    Some("HORIZONTAL") => Some(Direction::Horizontal),
                    Some("VERTICAL") => Some(Direction::Vertical),
                    _ => return r.fail(format!("LAYER {} has an unknown DIRECTION", name)),
                };
            }
            "PITCH" => {
                let words = r.statement()?;
                l.pitch = Some(pair(r, &words, "PITCH")?);
            }
            "OFFSET" => {
                let words = r.statement()?;
                l.offset = Some(pair(r, &words, "OFFSET")?);
            }
            "WIDTH" => {
                let words = r.statement()?;
                l.width = Some(r.number(words.first(), "WIDTH")?);
            }
            "SPACING" => {
                let words = r.statement()?;
                if l.spacing.is_none() {
                    l.spacing = Some(r.number(words.first(), "SPACING")?);
                }
            }
            "SPACINGTABLE" => {
                // the spacing of the narrowest wire at no parallel run
                let words = r.statement()?;
                let at = words.iter().position(|w| w == "WIDTH");
                let value = at.and_then(|i| words.get(i + 2));
                if words.first().map(|s| s.as_str()) != Some("PARALLELRUNLENGTH") || value.is_none() {
                    return r.fail(format!("LAYER {} has a SPACINGTABLE that is not read", name));
                }
                l.spacing = Some(r.number(value, "SPACINGTABLE")?);
            }
            "PROPERTY" => {
                let words = r.statement()?;
                if words.first().map(|s| s.as_str()) == Some("LEF58_TYPE") {
                    let value = words.get(1).cloned().unwrap_or_default();
                    let value = value.trim_matches('"').replace(';', " ");
                    let mut parts = value.split_whitespace();
                    if parts.next() == Some("TYPE") {
                        l.well = parts.next().map(|s| s.to_string());
                    }
                }
            }
            k if LAYER_SKIPPED.contains(&k) => {
                r.statement()?;
            }
            other => return r.fail(format!("unknown LAYER statement {}", other)),
        }
    }
}

fn via(r: &mut Reader) -> Input<(String, Vec<(String, Rect)>)> {
    let name = r.statement_until_newline()?;
    let mut shapes = Vec::new();
    let mut current: Option<String> = None;
    loop {
        let t = r.next()?.text.clone();
        match t.as_str() {
            "END" => {
                r.expect_end(&name)?;
                return Ok((name, shapes));
            }
            "LAYER" => {
                let words = r.statement()?;
                current = words.first().cloned();
            }
            "RECT" => {
                let words = r.statement()?;
                let layer = match &current {
                    Some(l) => l.clone(),
                    None => return r.fail(format!("VIA {} has a RECT before any LAYER", name)),
                };
                if words.len() != 4 {
                    return r.fail(format!("VIA {} has a RECT without four values", name));
                }
                let v: Vec<i64> = words
                    .iter()
                    .map(|w| r.number(Some(w), "RECT"))
                    .collect::<Input<Vec<i64>>>()?;
                shapes.push((layer, Rect::new(v[0], v[1], v[2], v[3])));
            }
            "RESISTANCE" => {
                r.statement()?;
            }
            other => return r.fail(format!("unknown VIA statement {}", other)),
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testutil::temp_file;

    const SMALL: &str = "VERSION 5.7 ;\nMANUFACTURINGGRID 0.005 ;\nSITE unithd\n  SYMMETRY Y ;\n  SIZE 0.46 BY 2.72 ;\nEND unithd\n\
LAYER li1\n  TYPE ROUTING ;\n  DIRECTION VERTICAL ;\n  PITCH 0.46 0.34 ;\n  OFFSET 0.23 0.17 ;\n  WIDTH 0.17 ;\n\
  SPACINGTABLE\n     PARALLELRUNLENGTH 0\n     WIDTH 0 0.17 ;\n  PROPERTY LEF58_TYPE \"TYPE X ;\" ;\nEND li1\n\
VIA L1M1_PR DEFAULT\n  LAYER li1 ;\n  RECT -0.085 -0.085 0.085 0.085 ;\nEND L1M1_PR\nEND LIBRARY\n";

    #[test]
    fn reads_a_small_technology() {
        let p = temp_file("tlef", SMALL);
        let t = read(&p.0).unwrap();
        assert_eq!(t.grid, 50);
        assert_eq!(t.sites["unithd"].height, 27_200);
        assert_eq!(t.tracks("li1").unwrap(), (4600, 2300));
        assert_eq!(t.layer("li1").unwrap().spacing, Some(1700));
        assert_eq!(t.via_shape("L1M1_PR", "li1").unwrap(), Rect::new(-850, -850, 850, 850));
    }

    #[test]
    fn an_unknown_statement_is_an_error() {
        let p = temp_file("tlef", &SMALL.replace("  WIDTH 0.17 ;\n", "  WIDTH 0.17 ;\n  FANCYRULE 3 ;\n"));
        let e = read(&p.0).unwrap_err();
        assert!(e.message.contains("unknown LAYER statement FANCYRULE"), "{}", e);
    }

    #[test]
    fn a_routing_layer_without_width_is_an_error() {
        let p = temp_file("tlef", &SMALL.replace("  WIDTH 0.17 ;\n", ""));
        let e = read(&p.0).unwrap_err();
        assert!(e.message.contains("has no WIDTH"), "{}", e);
    }
}
