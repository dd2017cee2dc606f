// ------------------------------------------------------------
// measure.rs: reader of each run's measurement files
// ------------------------------------------------------------
use std::collections::BTreeMap;
use std::path::Path;

// One file's values by name. A file must end with its "end" line, name
// every value once, hold finite numbers only, and hold exactly the names
// that its deck asked for, so that no table takes a guessed value.
pub fn read(path: &Path, wanted: &[String]) -> Result<BTreeMap<String, f64>, String> {
    let name = path.display();
    let text = std::fs::read_to_string(path).map_err(|e| format!("{}: cannot read: {}", name, e))?;
    let mut values = BTreeMap::new();
    let mut ended = false;
    for (number, line) in text.lines().enumerate() {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if ended {
            return Err(format!("{}: line {}: text after the end line", name, number + 1));
        }
        if fields == ["end"] {
            ended = true;
            continue;
        }
        if fields.len() != 2 {
            return Err(format!("{}: line {}: '{}' is not a name and a value", name, number + 1, line.trim()));
        }
        let value: f64 = fields[1]
            .parse()
            .map_err(|_| format!("{}: line {}: {} is '{}', not a number (a failed measure)", name, number + 1, fields[0], fields[1]))?;
        if !value.is_finite() {
            return Err(format!("{}: line {}: {} is {}", name, number + 1, fields[0], fields[1]));
        }
        if values.insert(fields[0].to_string(), value).is_some() {
            return Err(format!("{}: line {}: {} is given twice", name, number + 1, fields[0]));
        }
    }
    if !ended {
        return Err(format!("{}: the file ends before its end line (a run cut short)", name));
    }
    for key in wanted {
        if !values.contains_key(key) {
            return Err(format!("{}: {} is missing", name, key));
        }
    }
    if let Some(extra) = values.keys().find(|k| !wanted.contains(k)) {
        return Err(format!("{}: {} was not asked for", name, extra));
    }
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn case(text: &str) -> Result<BTreeMap<String, f64>, String> {
        let dir = std::env::temp_dir().join(format!("aplint-measure-{}", std::process::id()));
        std::fs::create_dir_all(&dir).unwrap();
        let file = dir.join(format!("{:x}.txt", text.len() * 7919 + text.bytes().map(|b| b as usize).sum::<usize>()));
        std::fs::write(&file, text).unwrap();
        let wanted = vec!["delay_sum".to_string(), "slew_sum".to_string()];
        let out = read(&file, &wanted);
        std::fs::remove_file(&file).ok();
        out
    }

    #[test]
    fn a_whole_file_reads() {
        let values = case("delay_sum 2.5e-10\nslew_sum 4.1E-11\nend\n").unwrap();
        assert_eq!(values["delay_sum"], 2.5e-10);
        assert_eq!(values["slew_sum"], 4.1e-11);
    }

    #[test]
    fn a_missing_file_fails() {
        let err = read(Path::new("/nonexistent/point00000.txt"), &[]).unwrap_err();
        assert!(err.contains("cannot read"), "{}", err);
    }

    #[test]
    fn a_missing_measure_fails() {
        let err = case("delay_sum 2.5e-10\nend\n").unwrap_err();
        assert!(err.contains("slew_sum is missing"), "{}", err);
    }

    #[test]
    fn a_garbled_value_fails() {
        // ngspice echoes the unexpanded name when a measure failed
        let err = case("delay_sum $&delay_sum\nslew_sum 4e-11\nend\n").unwrap_err();
        assert!(err.contains("not a number"), "{}", err);
        let err = case("delay_sum 2e-10 s\nslew_sum 4e-11\nend\n").unwrap_err();
        assert!(err.contains("not a name and a value"), "{}", err);
    }

    #[test]
    fn nan_fails() {
        let err = case("delay_sum nan\nslew_sum 4e-11\nend\n").unwrap_err();
        assert!(err.contains("delay_sum is nan"), "{}", err);
        let err = case("delay_sum 2e-10\nslew_sum inf\nend\n").unwrap_err();
        assert!(err.contains("slew_sum is inf"), "{}", err);
    }

    #[test]
    fn a_duplicated_measure_fails() {
        let err = case("delay_sum 2e-10\ndelay_sum 3e-10\nslew_sum 4e-11\nend\n").unwrap_err();
        assert!(err.contains("given twice"), "{}", err);
    }

    #[test]
    fn a_truncated_file_fails() {
        let err = case("delay_sum 2e-10\nslew_sum 4e-11\n").unwrap_err();
        assert!(err.contains("before its end line"), "{}", err);
        let err = case("delay_sum 2e-10\nslew_sum 4e-1").unwrap_err();
        assert!(err.contains("before its end line"), "{}", err);
    }

    #[test]
    fn an_unasked_measure_fails() {
        let err = case("delay_sum 2e-10\nslew_sum 4e-11\ndelay_cout 1e-10\nend\n").unwrap_err();
        assert!(err.contains("delay_cout was not asked for"), "{}", err);
    }
}
