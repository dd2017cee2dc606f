// ------------------------------------------------------------
// lef.rs: cell LEF reader on lef21, in exact units
// ------------------------------------------------------------
use crate::error::{guarded, Input, InputError};
use crate::geom::{parse_um, polygon_rects, Rect};
use lef21::{LefDecimal, LefGeometry, LefLayerGeometries, LefLibrary, LefPinUse, LefShape};
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub supply: bool,
    // false where the LEF gives no USE and the pin is taken as a signal
    pub use_given: bool,
    pub shapes: Vec<(String, Rect)>,
}

#[derive(Debug, Clone)]
pub struct Macro {
    pub name: String,
    pub file: PathBuf,
    pub size: Option<(i64, i64)>,
    pub origin: (i64, i64),
    // the GDS structure and where its origin lies in the macro
    pub foreign: String,
    pub foreign_offset: (i64, i64),
    pub site: Option<String>,
    pub pins: Vec<Pin>,
    pub obs: Vec<(String, Rect)>,
    // every coordinate as written, for the manufacturing grid
    pub points: Vec<(i64, i64)>,
}

// the macros of one LEF file, and how many PROPERTY statements were set aside
#[derive(Debug, Clone)]
pub struct LefFile {
    pub macros: Vec<Macro>,
    pub properties_set_aside: usize,
}

impl Macro {
    // the centre of SIZE, in the macro's coordinates
    pub fn centre(&self) -> Option<(i64, i64)> {
        self.size.map(|(w, h)| (w / 2 - self.origin.0, h / 2 - self.origin.1))
    }

    pub fn pin(&self, name: &str) -> Option<&Pin> {
        self.pins.iter().find(|p| p.name == name)
    }

    pub fn obs_on(&self, layer: &str) -> Vec<Rect> {
        self.obs.iter().filter(|(l, _)| l == layer).map(|(_, r)| *r).collect()
    }
}

impl Pin {
    pub fn on(&self, layer: &str) -> Vec<Rect> {
        self.shapes.iter().filter(|(l, _)| l == layer).map(|(_, r)| *r).collect()
    }
}

fn value(path: &Path, cell: &str, d: &LefDecimal) -> Input<i64> {
    parse_um(&d.to_string())
        .ok_or_else(|| InputError::new(path, format!("macro {}: {} is finer than 0.0001 um", cell, d)))
}

fn geometries(path: &Path, cell: &str, groups: &[LefLayerGeometries], points: &mut Vec<(i64, i64)>) -> Input<Vec<(String, Rect)>> {
    let mut out = Vec::new();
    for g in groups {
        if !g.vias.is_empty() {
            return Err(InputError::new(path, format!("macro {}: a VIA in a port or OBS on {} is not read", cell, g.layer_name)));
        }
        for geometry in &g.geometries {
            let shape = match geometry {
                LefGeometry::Shape(s) => s,
                LefGeometry::Iterate { .. } => {
                    return Err(InputError::new(path, format!("macro {}: an ITERATE on {} is not read", cell, g.layer_name)))
                }
            };
            match shape {
                LefShape::Rect(a, b) => {
                    let (x1, y1) = (value(path, cell, &a.x)?, value(path, cell, &a.y)?);
                    let (x2, y2) = (value(path, cell, &b.x)?, value(path, cell, &b.y)?);
                    points.push((x1, y1));
                    points.push((x2, y2));
                    let r = Rect::new(x1, y1, x2, y2);
                    if r.is_empty() {
                        return Err(InputError::new(path, format!("macro {}: a RECT on {} has no area", cell, g.layer_name)));
                    }
                    out.push((g.layer_name.clone(), r));
                }
                LefShape::Polygon(pts) => {
                    let mut list = Vec::new();
                    for p in pts {
                        list.push((value(path, cell, &p.x)?, value(path, cell, &p.y)?));
                    }
                    points.extend(list.iter().copied());
                    let rects = polygon_rects(&list).map_err(|_| {
                        InputError::new(path, format!("macro {}: a POLYGON on {} is not Manhattan", cell, g.layer_name))
                    })?;
                    out.extend(rects.into_iter().map(|r| (g.layer_name.clone(), r)));
                }
                LefShape::Path(_) => {
                    return Err(InputError::new(path, format!("macro {}: a PATH on {} is not read", cell, g.layer_name)))
                }
            }
        }
    }
    Ok(out)
}

pub fn read(path: &Path) -> Input<LefFile> {
    let text = std::fs::read(path).map_err(|e| InputError::new(path, format!("cannot read: {}", e)))?;
    if text.iter().all(|b| b.is_ascii_whitespace()) {
        return Err(InputError::new(path, "the file is empty"));
    }
    let text = String::from_utf8(text).map_err(|_| InputError::new(path, "the file is not text"))?;
    if is_technology(&text) {
        return Err(InputError::new(
            path,
            "this is a technology LEF (it defines layers or sites and no MACRO); give it with --techlef",
        ));
    }

    // lef21 stops at PROPERTYDEFINITIONS and PROPERTY, so they are blanked
    // in a copy that keeps every line where it was
    let (kept, set_aside) = set_aside_properties(&text);
    let copy = if set_aside > 0 { Some(scratch_copy(path, &kept)?) } else { None };
    let source = copy.as_ref().map(|c| c.0.clone()).unwrap_or_else(|| path.to_path_buf());
    let library = guarded(path, move || {
        LefLibrary::open(&source).map_err(|e| format!("not a readable LEF: {}", describe(&e)))
    });
    drop(copy);
    let library = library?;
    if library.macros.is_empty() {
        return Err(InputError::new(path, "the LEF holds no MACRO"));
    }

    let mut macros = Vec::new();
    for m in &library.macros {
        let mut points = Vec::new();
        let size = match &m.size {
            Some((w, h)) => {
                let s = (value(path, &m.name, w)?, value(path, &m.name, h)?);
                points.push(s);
                Some(s)
            }
            None => None,
        };
        let origin = match &m.origin {
            Some(o) => (value(path, &m.name, &o.x)?, value(path, &m.name, &o.y)?),
            None => (0, 0),
        };
        points.push(origin);
        let (foreign, foreign_offset) = match &m.foreign {
            Some(f) => {
                let offset = match &f.pt {
                    Some(p) => (value(path, &m.name, &p.x)?, value(path, &m.name, &p.y)?),
                    None => (0, 0),
                };
                points.push(offset);
                (f.cell_name.clone(), offset)
            }
            None => (m.name.clone(), (0, 0)),
        };
        let mut pins = Vec::new();
        for p in &m.pins {
            let mut shapes = Vec::new();
            for port in &p.ports {
                shapes.extend(geometries(path, &m.name, &port.layers, &mut points)?);
            }
            let supply = matches!(p.use_, Some(LefPinUse::Power) | Some(LefPinUse::Ground));
            pins.push(Pin { name: p.name.clone(), supply, use_given: p.use_.is_some(), shapes });
        }
        let obs = geometries(path, &m.name, &m.obs, &mut points)?;
        macros.push(Macro {
            name: m.name.clone(),
            file: path.to_path_buf(),
            size,
            origin,
            foreign,
            foreign_offset,
            site: m.site.clone(),
            pins,
            obs,
            points,
        });
    }
    Ok(LefFile { macros, properties_set_aside: set_aside })
}

// ------------------------------------------------------------
// Technology LEF and PROPERTY statements
// ------------------------------------------------------------
fn statements(text: &str) -> impl Iterator<Item = &str> {
    text.lines().filter_map(|line| line.split('#').next()?.split_whitespace().next())
}

fn is_technology(text: &str) -> bool {
    !statements(text).any(|w| w == "MACRO") && statements(text).any(|w| matches!(w, "LAYER" | "SITE" | "UNITS" | "VIA"))
}

// the text with every PROPERTYDEFINITIONS block and PROPERTY statement
// turned to spaces, and the number of statements so set aside
pub fn set_aside_properties(text: &str) -> (String, usize) {
    let mut out: Vec<char> = text.chars().collect();
    let mut count = 0;
    let mut words: Vec<(usize, usize)> = Vec::new();

    // words outside comments, with quoted strings as one word
    let mut i = 0;
    while i < out.len() {
        let c = out[i];
        if c == '#' {
            while i < out.len() && out[i] != '\n' {
                i += 1;
            }
        } else if c.is_whitespace() {
            i += 1;
        } else {
            let start = i;
            if c == '"' {
                i += 1;
                while i < out.len() && out[i] != '"' {
                    i += 1;
                }
                i = (i + 1).min(out.len());
            } else {
                while i < out.len() && !out[i].is_whitespace() {
                    i += 1;
                }
            }
            words.push((start, i));
        }
    }
    let word = |k: usize| -> String { out[words[k].0..words[k].1].iter().collect() };

    let mut blank: Vec<(usize, usize)> = Vec::new();
    let mut k = 0;
    while k < words.len() {
        match word(k).as_str() {
            "PROPERTYDEFINITIONS" => {
                let mut end = k + 1;
                while end + 1 < words.len() && !(word(end) == "END" && word(end + 1) == "PROPERTYDEFINITIONS") {
                    if word(end).ends_with(';') {
                        count += 1;
                    }
                    end += 1;
                }
                let last = (end + 1).min(words.len() - 1);
                blank.push((words[k].0, words[last].1));
                k = last + 1;
            }
            "PROPERTY" => {
                let mut end = k + 1;
                while end < words.len() && !word(end).ends_with(';') {
                    end += 1;
                }
                let last = end.min(words.len() - 1);
                blank.push((words[k].0, words[last].1));
                count += 1;
                k = last + 1;
            }
            _ => k += 1,
        }
    }
    for (start, end) in blank {
        for c in &mut out[start..end] {
            if *c != '\n' {
                *c = ' ';
            }
        }
    }
    (out.into_iter().collect(), count)
}

// a copy of the text for lef21, removed when dropped
struct Scratch(PathBuf);

impl Drop for Scratch {
    fn drop(&mut self) {
        let _ = std::fs::remove_file(&self.0);
    }
}

fn scratch_copy(path: &Path, text: &str) -> Input<Scratch> {
    static COUNT: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let number = COUNT.fetch_add(1, std::sync::atomic::Ordering::SeqCst);
    let copy = std::env::temp_dir().join(format!("aplint-{}-{}.lef", std::process::id(), number));
    std::fs::write(&copy, text).map_err(|e| InputError::new(path, format!("cannot write a copy without its PROPERTY statements: {}", e)))?;
    Ok(Scratch(copy))
}

// the reader's error in a sentence
fn describe(e: &lef21::LefError) -> String {
    use lef21::LefError;
    match e {
        LefError::Lex { next_char: Some(c), line, .. } => format!("line {}: the character '{}' cannot start a LEF word", line, c),
        LefError::Lex { next_char: None, line, .. } => format!("line {}: the file ends inside a word", line),
        LefError::Parse { tp, token, line_num, .. } => {
            let found = if token.is_empty() || token == "EOF" { "the end of the file".to_string() } else { format!("'{}'", token) };
            // lef21 keeps the error kind's type private, so its name is matched
            let kind = format!("{:?}", tp);
            let what = if kind.starts_with("Unsupported") {
                format!("{} is a LEF statement that the reader does not support", found)
            } else if kind.starts_with("InvalidKey") {
                format!("{} is not a LEF keyword that may stand here", found)
            } else if kind.starts_with("InvalidValue") {
                format!("{} is not a value that may stand here", found)
            } else if found == "the end of the file" {
                "the file ends inside a statement".to_string()
            } else if kind.starts_with("InvalidToken") {
                format!("{} is out of place, or a semicolon is missing before it", found)
            } else if kind.starts_with("RequiredWord") {
                format!("{} stands where a required word is missing", found)
            } else {
                format!("{} cannot be read", found)
            };
            format!("line {}: {}", line_num, what)
        }
        LefError::Boxed(inner) => inner.to_string(),
        LefError::Str(text) => text.clone(),
    }
}
