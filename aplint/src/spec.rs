// ------------------------------------------------------------
// spec.rs: the specification file of a library
// ------------------------------------------------------------
use crate::error::{read_text, Input, InputError};
use crate::geom::UNITS_PER_UM;
use crate::layermap::GdsLayer;
use serde::Deserialize;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub name: String,
    pub techlef: String,
    pub layer_map: String,
    pub layer_properties: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Row {
    pub site: String,
    pub height_um: f64,
    pub outline: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Lattice {
    pub columns: String,
    pub rows: String,
    pub min_points: u32,
    pub pin_vias: BTreeMap<String, String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Wells {
    pub drawing: BTreeMap<String, Vec<String>>,
    pub labels: BTreeMap<String, Vec<String>>,
    pub substrate: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct NetsFile {
    local: String,
    poly: Vec<String>,
    poly_resistor: Vec<String>,
    tap: Vec<String>,
    licon: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct LefFile {
    bare_metal_um: f64,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    kit: Kit,
    row: Row,
    lattice: Lattice,
    wells: Wells,
    nets: NetsFile,
    lef: LefFile,
}

// the layers below li1 that join nets: poly and taps through licon
#[derive(Debug, Clone)]
pub struct LocalNets {
    pub local: String,
    pub poly: Vec<GdsLayer>,
    pub poly_resistor: Vec<GdsLayer>,
    pub tap: Vec<GdsLayer>,
    pub licon: Vec<GdsLayer>,
}

#[derive(Debug, Clone)]
pub struct Spec {
    pub path: PathBuf,
    pub kit: Kit,
    pub site: String,
    pub height: i64,
    pub outline: GdsLayer,
    pub lattice: Lattice,
    pub well_drawing: BTreeMap<String, Vec<GdsLayer>>,
    pub well_labels: BTreeMap<String, Vec<GdsLayer>>,
    pub substrate: String,
    pub nets: LocalNets,
    // own-net metal outside the pin shapes up to this width is let through
    pub bare_metal: i64,
    // every GDS layer that the file names, with its key, for the check at start
    pub gds_keys: Vec<(String, GdsLayer)>,
}

pub fn gds_layer(text: &str) -> Option<GdsLayer> {
    let (l, d) = text.split_once('/')?;
    let l: i16 = l.trim().parse().ok()?;
    let d: i16 = d.trim().parse().ok()?;
    if l < 0 || d < 0 { None } else { Some((l, d)) }
}

// a non-empty list of GDS layers under one key
fn list(path: &Path, key: &str, items: &[String], keys: &mut Vec<(String, GdsLayer)>) -> Input<Vec<GdsLayer>> {
    if items.is_empty() {
        return Err(InputError::new(path, format!("{}: the list is empty", key)));
    }
    let mut out = Vec::new();
    for item in items {
        let layer = gds_layer(item)
            .ok_or_else(|| InputError::new(path, format!("{}: {} is not a GDS layer of the form L/D", key, item)))?;
        keys.push((key.to_string(), layer));
        out.push(layer);
    }
    Ok(out)
}

fn gds_layers(
    path: &Path,
    key: &str,
    table: &BTreeMap<String, Vec<String>>,
    keys: &mut Vec<(String, GdsLayer)>,
) -> Input<BTreeMap<String, Vec<GdsLayer>>> {
    let mut out = BTreeMap::new();
    for (name, items) in table {
        out.insert(name.clone(), list(path, &format!("{}.{}", key, name), items, keys)?);
    }
    Ok(out)
}

fn length(path: &Path, key: &str, um: f64) -> Input<i64> {
    let scaled = um * UNITS_PER_UM as f64;
    if !(scaled >= 0.0) || (scaled - scaled.round()).abs() > 1e-6 {
        return Err(InputError::new(path, format!("{}: {} um is not a length of whole 0.0001 um", key, um)));
    }
    Ok(scaled.round() as i64)
}

pub fn read(path: &Path) -> Input<Spec> {
    let text = read_text(path)?;
    // the parser's message without its drawing of the line
    let file: File = toml::from_str(&text).map_err(|e| {
        let message = e.to_string();
        let lines: Vec<&str> = message.lines().map(|l| l.trim()).filter(|l| !l.is_empty() && !l.contains('|')).collect();
        InputError::new(path, lines.join(": "))
    })?;
    let height = length(path, "row.height_um", file.row.height_um)?;
    if height == 0 {
        return Err(InputError::new(path, "row.height_um: the row has no height"));
    }
    let mut keys = Vec::new();
    let outline = gds_layer(&file.row.outline)
        .ok_or_else(|| InputError::new(path, format!("row.outline: {} is not a GDS layer of the form L/D", file.row.outline)))?;
    keys.push(("row.outline".to_string(), outline));
    if file.lattice.min_points == 0 {
        return Err(InputError::new(path, "lattice.min_points: must be at least 1"));
    }
    if file.lattice.pin_vias.is_empty() {
        return Err(InputError::new(path, "lattice.pin_vias: the table is empty"));
    }
    let well_drawing = gds_layers(path, "wells.drawing", &file.wells.drawing, &mut keys)?;
    let well_labels = gds_layers(path, "wells.labels", &file.wells.labels, &mut keys)?;
    let nets = LocalNets {
        local: file.nets.local,
        poly: list(path, "nets.poly", &file.nets.poly, &mut keys)?,
        poly_resistor: list(path, "nets.poly_resistor", &file.nets.poly_resistor, &mut keys)?,
        tap: list(path, "nets.tap", &file.nets.tap, &mut keys)?,
        licon: list(path, "nets.licon", &file.nets.licon, &mut keys)?,
    };
    Ok(Spec {
        path: path.to_path_buf(),
        kit: file.kit,
        site: file.row.site,
        height,
        outline,
        lattice: file.lattice,
        well_drawing,
        well_labels,
        substrate: file.wells.substrate,
        nets,
        bare_metal: length(path, "lef.bare_metal_um", file.lef.bare_metal_um)?,
        gds_keys: keys,
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testutil::temp_file;

    const SPEC: &str = "[kit]\nname = \"k\"\ntechlef = \"t\"\nlayer_map = \"m\"\nlayer_properties = \"p\"\n\
[row]\nsite = \"unithd\"\nheight_um = 2.72\noutline = \"81/4\"\n\
[lattice]\ncolumns = \"met2\"\nrows = \"met1\"\nmin_points = 1\npin_vias = { li1 = \"L1M1_PR\" }\n\
[wells]\ndrawing = { nwell = [\"64/20\"] }\nlabels = { pwell = [\"64/59\"] }\nsubstrate = \"pwell\"\n\
[nets]\nlocal = \"li1\"\npoly = [\"66/20\"]\npoly_resistor = [\"66/15\"]\ntap = [\"65/44\"]\nlicon = [\"66/44\"]\n\
[lef]\nbare_metal_um = 0.01\n";

    #[test]
    fn reads_the_row() {
        let p = temp_file("spec", SPEC);
        let s = read(&p.0).unwrap();
        assert_eq!(s.height, 27_200);
        assert_eq!(s.outline, (81, 4));
        assert_eq!(s.well_labels["pwell"], vec![(64, 59)]);
    }

    #[test]
    fn an_unknown_key_is_an_error() {
        let p = temp_file("spec", &SPEC.replace("min_points = 1", "min_points = 1\nmax_points = 3"));
        assert!(read(&p.0).unwrap_err().message.contains("max_points"));
    }

    #[test]
    fn an_empty_list_names_its_key() {
        let p = temp_file("spec", &SPEC.replace("licon = [\"66/44\"]", "licon = []"));
        assert_eq!(read(&p.0).unwrap_err().message, "nets.licon: the list is empty");
    }

    #[test]
    fn the_bare_metal_tolerance_is_read() {
        let p = temp_file("spec", SPEC);
        assert_eq!(read(&p.0).unwrap().bare_metal, 100);
        let p = temp_file("spec", &SPEC.replace("bare_metal_um = 0.01", "bare_metal_um = -0.01"));
        assert!(read(&p.0).unwrap_err().message.starts_with("lef.bare_metal_um"));
    }

    #[test]
    fn a_bad_layer_is_an_error() {
        let p = temp_file("spec", &SPEC.replace("81/4", "81-4"));
        assert!(read(&p.0).is_err());
    }
}
