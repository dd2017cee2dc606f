// ------------------------------------------------------------
// layermap.rs: reader for the kit's LEF/DEF layer map
// ------------------------------------------------------------
use crate::error::{read_text, Input, InputError};
use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

pub type GdsLayer = (i16, i16);

const PURPOSES: &[&str] = &[
    "NET", "SPNET", "VIA", "PIN", "LEFPIN", "LEFOBS", "FILL", "FILLOPC", "BLOCKAGE", "ALL",
    "LABEL", "VIAFILL", "FLOATINGFILL",
];

#[derive(Debug, Clone, Default)]
pub struct LayerMap {
    pub path: PathBuf,
    // (LEF layer, purpose) to GDS layers
    pub shapes: BTreeMap<(String, String), BTreeSet<GdsLayer>>,
    // LEF layer to the GDS layers that carry its labels
    pub labels: BTreeMap<String, BTreeSet<GdsLayer>>,
}

impl LayerMap {
    fn purpose(&self, layer: &str, purposes: &[&str]) -> BTreeSet<GdsLayer> {
        purposes
            .iter()
            .filter_map(|p| self.shapes.get(&(layer.to_string(), p.to_string())))
            .flatten()
            .copied()
            .collect()
    }

    // GDS layers that draw a LEF layer's conductor: drawing, pin and via purposes
    pub fn conductor(&self, layer: &str) -> BTreeSet<GdsLayer> {
        self.purpose(layer, &["NET", "SPNET", "PIN", "LEFPIN", "VIA"])
    }

    // GDS layers whose texts name a LEF layer's nets: label and pin purposes
    pub fn label_layers(&self, layer: &str) -> BTreeSet<GdsLayer> {
        let mut set = self.purpose(layer, &["PIN", "LEFPIN"]);
        if let Some(l) = self.labels.get(layer) {
            set.extend(l.iter().copied());
        }
        set
    }

    pub fn knows(&self, layer: &str) -> bool {
        self.shapes.keys().any(|(l, _)| l == layer) || self.labels.contains_key(layer)
    }
}

fn number(path: &Path, line: usize, word: &str) -> Input<i16> {
    word.parse::<i16>()
        .ok()
        .filter(|v| *v >= 0)
        .ok_or_else(|| InputError::at_line(path, line, format!("{} is not a GDS layer or datatype", word)))
}

pub fn read(path: &Path) -> Input<LayerMap> {
    let text = read_text(path)?;
    let mut map = LayerMap { path: path.to_path_buf(), ..Default::default() };
    for (n, raw) in text.lines().enumerate() {
        let line = n + 1;
        let body = raw.split('#').next().unwrap_or("").trim();
        if body.is_empty() {
            continue;
        }
        let words: Vec<&str> = body.split_whitespace().collect();
        if words.len() != 4 {
            return Err(InputError::at_line(path, line, "a map line has four fields: name, purposes, layer, datatype"));
        }
        let gds = (number(path, line, words[2])?, number(path, line, words[3])?);
        if words[0] == "NAME" {
            for item in words[1].split(',') {
                let (layer, purpose) = item
                    .split_once('/')
                    .ok_or_else(|| InputError::at_line(path, line, format!("NAME entry {} is not LAYER/PURPOSE", item)))?;
                if !PURPOSES.contains(&purpose) {
                    return Err(InputError::at_line(path, line, format!("unknown purpose {}", purpose)));
                }
                map.labels.entry(layer.to_string()).or_default().insert(gds);
            }
            continue;
        }
        for purpose in words[1].split(',') {
            if !PURPOSES.contains(&purpose) {
                return Err(InputError::at_line(path, line, format!("unknown purpose {}", purpose)));
            }
            map.shapes
                .entry((words[0].to_string(), purpose.to_string()))
                .or_default()
                .insert(gds);
        }
    }
    if map.shapes.is_empty() {
        return Err(InputError::new(path, "the map names no layer"));
    }
    Ok(map)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testutil::temp_file;

    const KIT_LIKE: &str = "li1     NET,SPNET,VIA            67  20\nli1     LEFPIN,PIN               67  16\n\
li1     LEFOBS                   67  5\nNAME    li1/LABEL,li1/LEFPIN     67  5\n\nnwell   LEFPIN                   64  16\n";

    #[test]
    fn conductor_and_label_layers() {
        let p = temp_file("map", KIT_LIKE);
        let m = read(&p.0).unwrap();
        assert_eq!(m.conductor("li1"), [(67, 16), (67, 20)].into_iter().collect());
        assert_eq!(m.label_layers("li1"), [(67, 5), (67, 16)].into_iter().collect());
        assert_eq!(m.conductor("nwell"), [(64, 16)].into_iter().collect());
    }

    #[test]
    fn a_short_line_is_an_error() {
        let p = temp_file("map", &KIT_LIKE.replace("67  16", "67"));
        let e = read(&p.0).unwrap_err();
        assert!(e.message.starts_with("line 2:"), "{}", e);
    }

    #[test]
    fn an_unknown_purpose_is_an_error() {
        let p = temp_file("map", &KIT_LIKE.replace("LEFOBS", "OBSTACLE"));
        assert!(read(&p.0).unwrap_err().message.contains("unknown purpose OBSTACLE"));
    }
}
