// ------------------------------------------------------------
// gds.rs: GDS reader, flattened cells in exact units
// ------------------------------------------------------------
use crate::error::{guarded, Input, InputError};
use crate::geom::{path_rects, polygon_rects, Rect, UNITS_PER_UM};
use crate::layermap::GdsLayer;
use gds21::{GdsElement, GdsError, GdsLibrary, GdsStrans, GdsStruct};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone)]
pub struct Text {
    pub layer: GdsLayer,
    pub name: String,
    pub x: i64,
    pub y: i64,
}

#[derive(Debug, Clone)]
pub struct Shape {
    pub layer: GdsLayer,
    pub vertices: Vec<(i64, i64)>,
    pub rects: Vec<Rect>,
}

#[derive(Debug, Clone, Default)]
pub struct GdsCell {
    pub name: String,
    pub shapes: Vec<Shape>,
    pub texts: Vec<Text>,
    // what the reader could not turn into rectangles, with its place
    pub problems: Vec<(String, i64, i64)>,
}

impl GdsCell {
    pub fn rects_on(&self, layers: &[GdsLayer]) -> Vec<Rect> {
        self.shapes
            .iter()
            .filter(|s| layers.contains(&s.layer))
            .flat_map(|s| s.rects.iter().copied())
            .collect()
    }
}

pub struct Layout {
    pub path: PathBuf,
    pub scale: i64,
    structs: BTreeMap<String, GdsStruct>,
}

// one placement: mirror about x, turn by quarter turns, then move
#[derive(Clone, Copy)]
struct Place {
    mirror: bool,
    quarters: i32,
    dx: i64,
    dy: i64,
}

impl Place {
    const IDENTITY: Place = Place { mirror: false, quarters: 0, dx: 0, dy: 0 };

    fn apply(&self, p: (i64, i64)) -> (i64, i64) {
        let (x, y) = if self.mirror { (p.0, -p.1) } else { p };
        let (x, y) = match self.quarters.rem_euclid(4) {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.dx, y + self.dy)
    }

    fn then(&self, outer: &Place) -> Place {
        let (dx, dy) = outer.apply((self.dx, self.dy));
        let quarters = if outer.mirror { -self.quarters } else { self.quarters } + outer.quarters;
        Place { mirror: self.mirror != outer.mirror, quarters, dx, dy }
    }
}

pub fn read(path: &Path) -> Input<Layout> {
    let owned = path.to_path_buf();
    let library = guarded(path, move || {
        let bytes = std::fs::read(&owned).map_err(|e| format!("cannot read: {}", e))?;
        if bytes.is_empty() {
            return Err("the file is empty".to_string());
        }
        GdsLibrary::from_bytes(bytes).map_err(|e| format!("not a readable GDS stream: {}", describe(&e)))
    })?;

    // the units record holds the database unit in metres; gds21's
    // user_unit() gives its inverse, so the metres are used directly
    let metres = library.units.db_unit();
    let scaled = metres * 1e6 * UNITS_PER_UM as f64;
    if !scaled.is_finite() || scaled < 0.5 || (scaled - scaled.round()).abs() > 1e-6 {
        return Err(InputError::new(path, format!("database unit of {} m is not a whole number of 0.0001 um", metres)));
    }
    let structs: BTreeMap<String, GdsStruct> =
        library.structs.into_iter().map(|s| (s.name.clone(), s)).collect();
    if structs.is_empty() {
        return Err(InputError::new(path, "the library holds no structure"));
    }
    Ok(Layout { path: path.to_path_buf(), scale: scaled.round() as i64, structs })
}

// the reader's error in a sentence
fn describe(e: &GdsError) -> String {
    match e {
        GdsError::RecordDecode(record, _, length) => {
            format!("a {} record of {} bytes cannot be decoded", record_name(record), length)
        }
        GdsError::RecordLen(length) => format!("a record gives a length of {} bytes, which no GDS record has", length),
        GdsError::InvalidDataType(code) => format!("data type {} is not a GDS data type", code),
        GdsError::InvalidRecordType(code) => format!("record type {} is not a GDS record type", code),
        GdsError::Unsupported(_, _) => "it holds a record that the reader does not support".to_string(),
        GdsError::Parse { msg, recordnum, bytepos, .. } => {
            format!("record {} at byte {} is out of place ({})", recordnum, bytepos, msg.trim_end_matches('.'))
        }
        GdsError::Boxed(inner) => match inner.downcast_ref::<std::io::Error>() {
            Some(io) if io.kind() == std::io::ErrorKind::UnexpectedEof => "the stream ends inside a record".to_string(),
            _ if inner.downcast_ref::<std::str::Utf8Error>().is_some() => "a string record is not ASCII text".to_string(),
            _ => inner.to_string(),
        },
        GdsError::Str(text) => text.clone(),
    }
}

// a record type's name in upper case, as the GDS format spells it
fn record_name(record: &gds21::GdsRecordType) -> String {
    format!("{:?}", record).to_uppercase()
}

impl Layout {
    pub fn names(&self) -> impl Iterator<Item = &String> {
        self.structs.keys()
    }

    pub fn has(&self, name: &str) -> bool {
        self.structs.contains_key(name)
    }

    // structures that no other structure places
    pub fn tops(&self) -> Vec<String> {
        let mut placed = std::collections::BTreeSet::new();
        for s in self.structs.values() {
            for element in &s.elems {
                match element {
                    GdsElement::GdsStructRef(r) => placed.insert(r.name.clone()),
                    GdsElement::GdsArrayRef(a) => placed.insert(a.name.clone()),
                    _ => false,
                };
            }
        }
        self.structs.keys().filter(|n| !placed.contains(*n)).cloned().collect()
    }

    // a structure with every reference below it flattened into it, moved
    // by the LEF FOREIGN offset into the macro's coordinates
    pub fn flat(&self, name: &str, offset: (i64, i64)) -> Input<Option<GdsCell>> {
        if !self.structs.contains_key(name) {
            return Ok(None);
        }
        let mut cell = GdsCell { name: name.to_string(), ..Default::default() };
        let mut stack = Vec::new();
        let at = Place { dx: offset.0, dy: offset.1, ..Place::IDENTITY };
        self.place(name, at, &mut cell, &mut stack)?;
        Ok(Some(cell))
    }

    fn point(&self, p: &gds21::GdsPoint, at: &Place) -> (i64, i64) {
        at.apply((p.x as i64 * self.scale, p.y as i64 * self.scale))
    }

    fn place(&self, name: &str, at: Place, cell: &mut GdsCell, stack: &mut Vec<String>) -> Input<()> {
        if stack.iter().any(|s| s == name) {
            return Err(InputError::new(&self.path, format!("structure {} refers to itself", name)));
        }
        let s = match self.structs.get(name) {
            Some(s) => s,
            None => {
                return Err(InputError::new(&self.path, format!("a reference names structure {}, which is not in the file", name)))
            }
        };
        stack.push(name.to_string());
        for element in &s.elems {
            match element {
                GdsElement::GdsBoundary(b) => {
                    self.outline(&b.xy, (b.layer, b.datatype), "a polygon", "is not Manhattan", &at, cell);
                }
                GdsElement::GdsPath(p) => {
                    let pts: Vec<(i64, i64)> = p.xy.iter().map(|q| self.point(q, &at)).collect();
                    let layer = (p.layer, p.datatype);
                    let width = p.width.unwrap_or(0).abs() as i64 * self.scale;
                    let (begin, end) = match p.path_type.unwrap_or(0) {
                        0 => (0, 0),
                        2 => (width / 2, width / 2),
                        4 => (
                            p.begin_extn.unwrap_or(0) as i64 * self.scale,
                            p.end_extn.unwrap_or(0) as i64 * self.scale,
                        ),
                        other => {
                            let (x, y) = pts.first().copied().unwrap_or((0, 0));
                            cell.problems.push((format!("a path of type {} on {}/{} is not read", other, layer.0, layer.1), x, y));
                            continue;
                        }
                    };
                    match path_rects(&pts, width, begin, end) {
                        Ok(rects) => {
                            let vertices = rects.iter().flat_map(|r| [(r.x1, r.y1), (r.x2, r.y2)]).collect();
                            cell.shapes.push(Shape { layer, vertices, rects });
                        }
                        Err(e) => cell.problems.push((format!("a path on {}/{} is not Manhattan", layer.0, layer.1), e.x, e.y)),
                    }
                }
                // labels of placed structures name their own pins, not this cell's
                GdsElement::GdsTextElem(t) if stack.len() == 1 => {
                    let (x, y) = self.point(&t.xy, &at);
                    cell.texts.push(Text { layer: (t.layer, t.texttype), name: t.string.clone(), x, y });
                }
                GdsElement::GdsTextElem(_) => {}
                GdsElement::GdsStructRef(r) => {
                    let (dx, dy) = (r.xy.x as i64 * self.scale, r.xy.y as i64 * self.scale);
                    let (mirror, quarters) = match self.transform(&r.strans, (dx, dy), cell, &at) {
                        Some(t) => t,
                        None => continue,
                    };
                    let local = Place { mirror, quarters, dx, dy };
                    self.place(&r.name, local.then(&at), cell, stack)?;
                }
                GdsElement::GdsArrayRef(a) => {
                    let origin = (a.xy[0].x as i64 * self.scale, a.xy[0].y as i64 * self.scale);
                    let (mirror, quarters) = match self.transform(&a.strans, origin, cell, &at) {
                        Some(t) => t,
                        None => continue,
                    };
                    let cols = a.cols.max(1) as i64;
                    let rows = a.rows.max(1) as i64;
                    let o = (a.xy[0].x as i64 * self.scale, a.xy[0].y as i64 * self.scale);
                    let c = (a.xy[1].x as i64 * self.scale, a.xy[1].y as i64 * self.scale);
                    let r = (a.xy[2].x as i64 * self.scale, a.xy[2].y as i64 * self.scale);
                    let step_c = ((c.0 - o.0) / cols, (c.1 - o.1) / cols);
                    let step_r = ((r.0 - o.0) / rows, (r.1 - o.1) / rows);
                    for i in 0..cols {
                        for j in 0..rows {
                            let dx = o.0 + i * step_c.0 + j * step_r.0;
                            let dy = o.1 + i * step_c.1 + j * step_r.1;
                            let local = Place { mirror, quarters, dx, dy };
                            self.place(&a.name, local.then(&at), cell, stack)?;
                        }
                    }
                }
                // KLayout and Magic read a BOX as a rectangle on its layer and box type
                GdsElement::GdsBox(b) => {
                    self.outline(&b.xy, (b.layer, b.boxtype), "a BOX", "is not a rectangle", &at, cell);
                }
                GdsElement::GdsNode(n) => {
                    let (x, y) = n.xy.first().map(|p| self.point(p, &at)).unwrap_or((at.dx, at.dy));
                    cell.problems.push((format!("a NODE on {}/{} is not read", n.layer, n.nodetype), x, y));
                }
            }
        }
        stack.pop();
        Ok(())
    }

    // a closed outline as rectangles, or its vertices and a problem
    fn outline(&self, xy: &[gds21::GdsPoint], layer: GdsLayer, what: &str, fault: &str, at: &Place, cell: &mut GdsCell) {
        let mut pts: Vec<(i64, i64)> = xy.iter().map(|p| self.point(p, at)).collect();
        if pts.len() > 1 && pts.first() == pts.last() {
            pts.pop();
        }
        match polygon_rects(&pts) {
            Ok(rects) => cell.shapes.push(Shape { layer, vertices: pts, rects }),
            Err(e) => {
                cell.problems.push((format!("{} on {}/{} {}", what, layer.0, layer.1, fault), e.x, e.y));
                cell.shapes.push(Shape { layer, vertices: pts, rects: Vec::new() });
            }
        }
    }

    // a reference's mirror and turn, or None (and a problem) for a turn
    // that is not a quarter turn or a magnification other than 1
    fn transform(&self, strans: &Option<GdsStrans>, origin: (i64, i64), cell: &mut GdsCell, at: &Place) -> Option<(bool, i32)> {
        let s = match strans {
            None => return Some((false, 0)),
            Some(s) => s,
        };
        let angle = s.angle.unwrap_or(0.0);
        let quarters = (angle / 90.0).round();
        let (x, y) = at.apply(origin);
        if (angle - quarters * 90.0).abs() > 1e-9 {
            cell.problems.push((format!("a reference turned by {} degrees is not read", angle), x, y));
            return None;
        }
        if let Some(m) = s.mag {
            if (m - 1.0).abs() > 1e-12 {
                cell.problems.push((format!("a reference magnified by {} is not read", m), x, y));
                return None;
            }
        }
        Some((s.reflected, quarters as i32))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn placements_compose() {
        let turn = Place { mirror: false, quarters: 1, dx: 10, dy: 0 };
        let flip = Place { mirror: true, quarters: 0, dx: 0, dy: 5 };
        let both = turn.then(&flip);
        let p = (3, 4);
        assert_eq!(both.apply(p), flip.apply(turn.apply(p)));
        let back = flip.then(&turn);
        assert_eq!(back.apply(p), turn.apply(flip.apply(p)));
    }
}
