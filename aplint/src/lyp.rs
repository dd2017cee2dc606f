// ------------------------------------------------------------
// lyp.rs: the kit's KLayout layer properties, names by layer
// ------------------------------------------------------------
use crate::error::{read_text, Input, InputError};
use crate::layermap::GdsLayer;
use crate::spec::gds_layer;
use std::collections::BTreeMap;
use std::path::Path;

// the text between <tag> and </tag>, if the block holds it
fn element<'a>(block: &'a str, tag: &str) -> Option<&'a str> {
    let open = format!("<{}>", tag);
    let close = format!("</{}>", tag);
    let start = block.find(&open)? + open.len();
    let end = block[start..].find(&close)? + start;
    Some(block[start..end].trim())
}

// every <properties> block with a <source> of the form L/D@N gives that
// layer its <name>; blocks without a source (groups) are passed over
pub fn read(path: &Path) -> Input<BTreeMap<GdsLayer, String>> {
    let text = read_text(path)?;
    if !text.contains("<layer-properties>") {
        return Err(InputError::new(path, "not a KLayout layer properties file: no <layer-properties> element"));
    }
    let mut names = BTreeMap::new();
    for block in text.split("<properties>").skip(1) {
        let block = block.split("</properties>").next().unwrap_or("");
        let source = match element(block, "source") {
            Some(s) => s,
            None => continue,
        };
        let layer_text = source.split('@').next().unwrap_or("");
        let layer = gds_layer(layer_text)
            .ok_or_else(|| InputError::new(path, format!("source {} is not a GDS layer of the form L/D@N", source)))?;
        let name = element(block, "name").unwrap_or("").to_string();
        names.insert(layer, name);
    }
    if names.is_empty() {
        return Err(InputError::new(path, "the layer properties name no GDS layer"));
    }
    Ok(names)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::testutil::temp_file;

    const KIT_LIKE: &str = "<?xml version=\"1.0\"?>\n<layer-properties>\n <properties>\n  <name>poly.drawing - 66/20</name>\n  \
<source>66/20@1</source>\n </properties>\n <properties>\n  <name>poly.short - 66/15</name>\n  <source>66/15@1</source>\n \
</properties>\n</layer-properties>\n";

    #[test]
    fn names_each_source() {
        let p = temp_file("lyp", KIT_LIKE);
        let names = read(&p.0).unwrap();
        assert_eq!(names[&(66, 20)], "poly.drawing - 66/20");
        assert_eq!(names[&(66, 15)], "poly.short - 66/15");
        assert_eq!(names.len(), 2);
    }

    #[test]
    fn a_garbled_source_is_an_error() {
        let p = temp_file("lyp", &KIT_LIKE.replace("66/15@1", "66-15@1"));
        assert!(read(&p.0).unwrap_err().message.contains("66-15@1"));
    }

    #[test]
    fn a_file_of_another_kind_is_an_error() {
        let p = temp_file("lyp", "li1 NET 67 20\n");
        assert!(read(&p.0).is_err());
    }
}
