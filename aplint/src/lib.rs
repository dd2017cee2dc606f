// ------------------------------------------------------------
// lib.rs: aplint, a row-convention checker for cell libraries
// ------------------------------------------------------------
pub mod cell;
pub mod characterise;
pub mod check;
pub mod error;
pub mod gds;
pub mod geom;
pub mod layermap;
pub mod lef;
pub mod liberty;
pub mod lyp;
pub mod nets;
pub mod report;
pub mod spec;
pub mod techlef;
pub mod verilog;
#[cfg(test)]
mod testutil;

use cell::{Cell, Context};
use error::{Input, InputError};
use report::{CellVerdict, CheckVerdict, Inputs, Report};
use std::collections::{BTreeMap, BTreeSet};
use std::path::PathBuf;

#[derive(Debug, Clone, Default)]
pub struct Options {
    pub gds: Vec<PathBuf>,
    pub lef: Vec<PathBuf>,
    pub spec: Option<PathBuf>,
    pub techlef: Option<PathBuf>,
    pub layer_map: Option<PathBuf>,
    pub layer_properties: Option<PathBuf>,
    pub only: Vec<String>,
}

// a kit file named by the specification, under $PDK_ROOT unless given
fn kit_file(given: &Option<PathBuf>, spec: &spec::Spec, relative: &str) -> Input<PathBuf> {
    if let Some(p) = given {
        return Ok(p.clone());
    }
    match std::env::var_os("PDK_ROOT") {
        Some(root) if !root.is_empty() => Ok(PathBuf::from(root).join(&spec.kit.name).join(relative)),
        _ => Err(InputError::new(&spec.path, format!("PDK_ROOT is not set, so {} of kit {} cannot be found", relative, spec.kit.name))),
    }
}

// a cell's verdict from its checks' outcomes, counting findings by kind
fn verdict(name: &str, outcomes: Vec<(&str, cell::Outcome)>, by_kind: &mut BTreeMap<String, usize>) -> CellVerdict {
    let mut results = Vec::new();
    for (check, outcome) in outcomes {
        for f in &outcome.findings {
            *by_kind.entry(format!("{}:{}", f.check, f.kind)).or_insert(0) += 1;
        }
        let verdict = if outcome.findings.is_empty() { "pass" } else { "fail" };
        results.push(CheckVerdict {
            check: check.to_string(),
            verdict: verdict.to_string(),
            findings: outcome.findings,
            figures: outcome.figures,
        });
    }
    let pass = results.iter().all(|r| r.verdict == "pass");
    CellVerdict { cell: name.to_string(), verdict: if pass { "pass" } else { "fail" }.to_string(), checks: results }
}

fn file_name(path: &std::path::Path) -> String {
    path.file_name().map(|n| n.to_string_lossy().into_owned()).unwrap_or_else(|| path.display().to_string())
}

pub fn run(options: &Options) -> Input<Report> {
    let spec_path = options.spec.clone().ok_or_else(|| InputError::usage("no --spec file is given"))?;
    if options.gds.is_empty() {
        return Err(InputError::usage("no --gds file is given"));
    }
    if options.lef.is_empty() {
        return Err(InputError::usage("no --lef file is given"));
    }
    let spec = spec::read(&spec_path)?;
    let tech_path = kit_file(&options.techlef, &spec, &spec.kit.techlef)?;
    let map_path = kit_file(&options.layer_map, &spec, &spec.kit.layer_map)?;
    let names_path = kit_file(&options.layer_properties, &spec, &spec.kit.layer_properties)?;
    let tech = techlef::read(&tech_path)?;
    let map = layermap::read(&map_path)?;
    let names = lyp::read(&names_path)?;
    let ctx = Context::new(spec, tech, map, &names, &names_path)?;

    let checks: Vec<Box<dyn cell::Check>> = check::all()
        .into_iter()
        .filter(|c| options.only.is_empty() || options.only.iter().any(|o| o == c.name()))
        .collect();
    for o in &options.only {
        if !check::all().iter().any(|c| c.name() == o) {
            return Err(InputError::usage(format!("--only {}: no such check", o)));
        }
    }

    let mut macros = Vec::new();
    let mut seen = BTreeSet::new();
    let mut properties_set_aside = 0;
    for path in &options.lef {
        let file = lef::read(path)?;
        properties_set_aside += file.properties_set_aside;
        for m in file.macros {
            if !seen.insert(m.name.clone()) {
                return Err(InputError::new(path, format!("macro {} is defined twice", m.name)));
            }
            macros.push(m);
        }
    }
    let layouts = options.gds.iter().map(|p| gds::read(p)).collect::<Input<Vec<_>>>()?;

    let mut cells = Vec::new();
    for m in macros {
        let holders: Vec<&gds::Layout> = layouts.iter().filter(|l| l.has(&m.foreign)).collect();
        if holders.len() > 1 {
            return Err(InputError::new(&holders[1].path, format!("cell {} is also in {}", m.foreign, holders[0].path.display())));
        }
        let gds = match holders.first() {
            Some(l) => l.flat(&m.foreign, m.foreign_offset)?,
            None => None,
        };
        cells.push(Cell { name: m.name.clone(), lef: m, gds });
    }

    // top structures that no macro names are cells without a LEF view
    let named: BTreeSet<&str> = cells.iter().map(|c| c.lef.foreign.as_str()).collect();
    let mut unnamed = Vec::new();
    for layout in &layouts {
        for top in layout.tops().into_iter().filter(|t| !named.contains(t.as_str())) {
            unnamed.push((top, layout.path.clone()));
        }
    }

    let mut verdicts = Vec::new();
    let mut by_kind: BTreeMap<String, usize> = BTreeMap::new();
    for c in &cells {
        let outcomes = checks.iter().map(|check| (check.name(), check.run(c, &ctx))).collect();
        verdicts.push(verdict(&c.name, outcomes, &mut by_kind));
    }
    for (name, path) in &unnamed {
        let cause = format!("top structure {} of {} has no LEF macro, so it is not judged", name, file_name(path));
        let outcomes = checks
            .iter()
            .map(|check| {
                let mut outcome = cell::Outcome::default();
                outcome.find_in(name, check.name(), "no_macro", (0, 0), cause.clone());
                (check.name(), outcome)
            })
            .collect();
        verdicts.push(verdict(name, outcomes, &mut by_kind));
    }
    let passed = verdicts.iter().filter(|v| v.verdict == "pass").count();
    Ok(Report {
        tool: "aplint".to_string(),
        inputs: Inputs {
            gds: options.gds.iter().map(|p| p.display().to_string()).collect(),
            lef: options.lef.iter().map(|p| p.display().to_string()).collect(),
            spec: spec_path.display().to_string(),
            techlef: tech_path.display().to_string(),
            layer_map: map_path.display().to_string(),
            layer_properties: names_path.display().to_string(),
        },
        checks: checks.iter().map(|c| c.name().to_string()).collect(),
        failed: verdicts.len() - passed,
        passed,
        cells: verdicts,
        findings_by_kind: by_kind,
        properties_set_aside,
    })
}
