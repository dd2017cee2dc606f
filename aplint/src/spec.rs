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
    tap: Vec<String>,
    licon: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    kit: Kit,
    row: Row,
    lattice: Lattice,
    wells: Wells,
    nets: NetsFile,
}

// the layers below li1 that join nets: poly and taps through licon
#[derive(Debug, Clone)]
pub struct LocalNets {
    pub local: String,
    pub poly: Vec<GdsLayer>,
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
}

pub fn gds_layer(text: &str) -> Option<GdsLayer> {
    let (l, d) = text.split_once('/')?;
    let l: i16 = l.trim().parse().ok()?;
    let d: i16 = d.trim().parse().ok()?;
    if l < 0 || d < 0 { None } else { Some((l, d)) }
}

fn list(path: &Path, items: &[String]) -> Input<Vec<GdsLayer>> {
    items
        .iter()
        .map(|item| {
            gds_layer(item).ok_or_else(|| InputError::new(path, format!("{} is not a GDS layer of the form L/D", item)))
        })
        .collect()
}

fn gds_layers(path: &Path, table: &BTreeMap<String, Vec<String>>) -> Input<BTreeMap<String, Vec<GdsLayer>>> {
    let mut out = BTreeMap::new();
    for (name, items) in table {
        out.insert(name.clone(), list(path, items)?);
    }
    Ok(out)
}

pub fn read(path: &Path) -> Input<Spec> {
    let text = read_text(path)?;
    let file: File = toml::from_str(&text).map_err(|e| {
        InputError::new(path, e.to_string().lines().collect::<Vec<_>>().join(" "))
    })?;
    let scaled = file.row.height_um * UNITS_PER_UM as f64;
    if !(scaled > 0.0) || (scaled - scaled.round()).abs() > 1e-6 {
        return Err(InputError::new(path, format!("row height {} um is not a positive length", file.row.height_um)));
    }
    let outline = gds_layer(&file.row.outline)
        .ok_or_else(|| InputError::new(path, format!("outline {} is not a GDS layer of the form L/D", file.row.outline)))?;
    if file.lattice.min_points == 0 {
        return Err(InputError::new(path, "lattice min_points must be at least 1"));
    }
    Ok(Spec {
        path: path.to_path_buf(),
        kit: file.kit,
        site: file.row.site,
        height: scaled.round() as i64,
        outline,
        lattice: file.lattice,
        well_drawing: gds_layers(path, &file.wells.drawing)?,
        well_labels: gds_layers(path, &file.wells.labels)?,
        substrate: file.wells.substrate,
        nets: LocalNets {
            local: file.nets.local,
            poly: list(path, &file.nets.poly)?,
            tap: list(path, &file.nets.tap)?,
            licon: list(path, &file.nets.licon)?,
        },
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testutil::temp_file;

    const SPEC: &str = "[kit]\nname = \"k\"\ntechlef = \"t\"\nlayer_map = \"m\"\n\
[row]\nsite = \"unithd\"\nheight_um = 2.72\noutline = \"81/4\"\n\
[lattice]\ncolumns = \"met2\"\nrows = \"met1\"\nmin_points = 1\npin_vias = { li1 = \"L1M1_PR\" }\n\
[wells]\ndrawing = { nwell = [\"64/20\"] }\nlabels = { pwell = [\"64/59\"] }\nsubstrate = \"pwell\"\n\
[nets]\nlocal = \"li1\"\npoly = [\"66/20\"]\ntap = [\"65/44\"]\nlicon = [\"66/44\"]\n";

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
    fn a_bad_layer_is_an_error() {
        let p = temp_file("spec", &SPEC.replace("81/4", "81-4"));
        assert!(read(&p.0).is_err());
    }
}
