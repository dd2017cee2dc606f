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
    pub shapes: Vec<(String, Rect)>,
}

#[derive(Debug, Clone)]
pub struct Macro {
    pub name: String,
    pub file: PathBuf,
    pub size: Option<(i64, i64)>,
    pub origin: (i64, i64),
    pub site: Option<String>,
    pub pins: Vec<Pin>,
    pub obs: Vec<(String, Rect)>,
    // every coordinate as written, for the manufacturing grid
    pub points: Vec<(i64, i64)>,
}

impl Macro {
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

pub fn read(path: &Path) -> Input<Vec<Macro>> {
    let owned = path.to_path_buf();
    let library = guarded(path, move || {
        let text = std::fs::read(&owned).map_err(|e| format!("cannot read: {}", e))?;
        if text.iter().all(|b| b.is_ascii_whitespace()) {
            return Err("the file is empty".to_string());
        }
        LefLibrary::open(&owned).map_err(|e| format!("not a readable LEF: {}", describe(&e)))
    })?;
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
        let mut pins = Vec::new();
        for p in &m.pins {
            let mut shapes = Vec::new();
            for port in &p.ports {
                shapes.extend(geometries(path, &m.name, &port.layers, &mut points)?);
            }
            let supply = matches!(p.use_, Some(LefPinUse::Power) | Some(LefPinUse::Ground));
            pins.push(Pin { name: p.name.clone(), supply, shapes });
        }
        let obs = geometries(path, &m.name, &m.obs, &mut points)?;
        macros.push(Macro {
            name: m.name.clone(),
            file: path.to_path_buf(),
            size,
            origin,
            site: m.site.clone(),
            pins,
            obs,
            points,
        });
    }
    Ok(macros)
}

fn describe(e: &lef21::LefError) -> String {
    match e {
        lef21::LefError::Parse { line_num, token, .. } => format!("line {} at {:?}", line_num, token),
        other => format!("{:?}", other).chars().take(160).collect(),
    }
}
