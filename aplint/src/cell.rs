// ------------------------------------------------------------
// cell.rs: the cell model, findings and the check interface
// ------------------------------------------------------------
use crate::error::{Input, InputError};
use crate::gds::GdsCell;
use crate::geom::{to_um, Rect};
use crate::layermap::{GdsLayer, LayerMap};
use crate::lef::Macro;
use crate::spec::Spec;
use crate::techlef::{Direction, Tech};
use serde::Serialize;
use std::collections::BTreeMap;
use std::path::Path;

pub struct Context {
    pub spec: Spec,
    pub tech: Tech,
    pub map: LayerMap,
}

impl Context {
    // the specification, the technology, the map and the layer properties
    // must agree before any cell is judged
    pub fn new(spec: Spec, tech: Tech, map: LayerMap, names: &BTreeMap<GdsLayer, String>, names_path: &Path) -> Input<Context> {
        for (key, layer) in &spec.gds_keys {
            if !names.contains_key(layer) {
                return Err(InputError::new(
                    &spec.path,
                    format!("{}: {}/{} is not a layer of the kit's layer properties {}", key, layer.0, layer.1, names_path.display()),
                ));
            }
        }
        let local = &spec.nets.local;
        if !tech.is_routing(local) || !map.knows(local) {
            return Err(InputError::new(&spec.path, format!("nets.local: {} is not a routing layer of {} and its map", local, tech.path.display())));
        }
        for (key, table) in [("wells.drawing", &spec.well_drawing), ("wells.labels", &spec.well_labels)] {
            if let Some(name) = table.keys().find(|n| tech.layer(n).is_none()) {
                return Err(InputError::new(&spec.path, format!("{}.{}: {} is not a layer of {}", key, name, name, tech.path.display())));
            }
        }
        for layer in spec.lattice.pin_vias.keys() {
            if !tech.is_routing(layer) {
                return Err(InputError::new(&spec.path, format!("lattice.pin_vias.{}: {} is not a routing layer of {}", layer, layer, tech.path.display())));
            }
        }
        let site = tech.sites.get(&spec.site).ok_or_else(|| {
            InputError::new(&spec.path, format!("row.site: {} is not a SITE of {}", spec.site, tech.path.display()))
        })?;
        if site.height != spec.height {
            return Err(InputError::new(
                &spec.path,
                format!("row.height_um: {} um differs from site {} of {} um", to_um(spec.height), spec.site, to_um(site.height)),
            ));
        }
        for (role, name, direction, way) in [
            ("columns", &spec.lattice.columns, Direction::Vertical, "vertical"),
            ("rows", &spec.lattice.rows, Direction::Horizontal, "horizontal"),
        ] {
            let layer = tech.layer(name).ok_or_else(|| {
                InputError::new(&spec.path, format!("lattice.{}: {} is not a layer of {}", role, name, tech.path.display()))
            })?;
            if layer.direction != Some(direction) {
                return Err(InputError::new(&spec.path, format!("lattice.{}: {} is not a {} layer", role, name, way)));
            }
            tech.tracks(name)?;
        }
        for (layer, via) in &spec.lattice.pin_vias {
            tech.via_shape(via, layer)
                .map_err(|e| InputError::new(&spec.path, format!("lattice.pin_vias.{}: {} in {}", layer, e.message, e.file)))?;
            if !map.knows(layer) {
                return Err(InputError::new(&map.path, format!("the layer map has no layer {}, which lattice.pin_vias of {} names", layer, spec.path.display())));
            }
        }
        if tech.layer(&spec.substrate).is_none() {
            return Err(InputError::new(&spec.path, format!("wells.substrate: {} is not a layer of {}", spec.substrate, tech.path.display())));
        }
        Ok(Context { spec, tech, map })
    }
}

pub struct Cell {
    pub name: String,
    pub lef: Macro,
    pub gds: Option<GdsCell>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Finding {
    pub cell: String,
    pub check: String,
    pub kind: String,
    pub cause: String,
    pub x_um: f64,
    pub y_um: f64,
    #[serde(skip_serializing_if = "Option::is_none")]
    pub area_um: Option<[f64; 4]>,
}

#[derive(Debug, Clone, Default)]
pub struct Outcome {
    pub findings: Vec<Finding>,
    pub figures: BTreeMap<String, f64>,
}

impl Outcome {
    pub fn find(&mut self, cell: &Cell, check: &str, kind: &str, at: (i64, i64), cause: impl Into<String>) {
        self.find_in(&cell.name, check, kind, at, cause);
    }

    // a finding of a structure that has no cell of its own
    pub fn find_in(&mut self, name: &str, check: &str, kind: &str, at: (i64, i64), cause: impl Into<String>) {
        self.findings.push(Finding {
            cell: name.to_string(),
            check: check.to_string(),
            kind: kind.to_string(),
            cause: cause.into(),
            x_um: to_um(at.0),
            y_um: to_um(at.1),
            area_um: None,
        });
    }

    pub fn find_area(&mut self, cell: &Cell, check: &str, kind: &str, area: &Rect, cause: impl Into<String>) {
        self.find(cell, check, kind, area.centre(), cause);
        if let Some(f) = self.findings.last_mut() {
            f.area_um = Some([to_um(area.x1), to_um(area.y1), to_um(area.x2), to_um(area.y2)]);
        }
    }
}

pub trait Check {
    fn name(&self) -> &'static str;
    fn run(&self, cell: &Cell, ctx: &Context) -> Outcome;
}

pub fn um(value: i64) -> String {
    let text = format!("{:.4}", to_um(value));
    let text = text.trim_end_matches('0');
    let text = text.strip_suffix('.').unwrap_or(text);
    text.to_string()
}

// an area in square microns, to 0.000001 um2
pub fn um2(value: i128) -> String {
    let text = format!("{:.6}", value as f64 / (crate::geom::UNITS_PER_UM as f64).powi(2));
    let text = text.trim_end_matches('0');
    let text = text.strip_suffix('.').unwrap_or(text);
    text.to_string()
}
