// ------------------------------------------------------------
// report.rs: terminal table, JSON report and marker database
// ------------------------------------------------------------
use crate::cell::Finding;
use serde::Serialize;
use std::collections::BTreeMap;
use std::fmt::Write;

const FEW: usize = 8;

#[derive(Debug, Clone, Serialize)]
pub struct CheckVerdict {
    pub check: String,
    pub verdict: String,
    pub findings: Vec<Finding>,
    pub figures: BTreeMap<String, f64>,
}

#[derive(Debug, Clone, Serialize)]
pub struct CellVerdict {
    pub cell: String,
    pub verdict: String,
    pub checks: Vec<CheckVerdict>,
}

#[derive(Debug, Clone, Serialize)]
pub struct Inputs {
    pub gds: Vec<String>,
    pub lef: Vec<String>,
    pub spec: String,
    pub techlef: String,
    pub layer_map: String,
    pub layer_properties: String,
}

#[derive(Debug, Clone, Serialize)]
pub struct Report {
    pub tool: String,
    pub inputs: Inputs,
    pub checks: Vec<String>,
    pub cells: Vec<CellVerdict>,
    pub passed: usize,
    pub failed: usize,
    pub findings_by_kind: BTreeMap<String, usize>,
    // LEF PROPERTYDEFINITIONS entries and PROPERTY statements, which are not read
    pub properties_set_aside: usize,
}

impl Report {
    pub fn findings(&self) -> impl Iterator<Item = &Finding> {
        self.cells.iter().flat_map(|c| c.checks.iter().flat_map(|k| k.findings.iter()))
    }

    pub fn table(&self) -> String {
        let width = self.cells.iter().map(|c| c.cell.len()).max().unwrap_or(4).max(4);
        let mut s = String::new();
        let _ = write!(s, "{:<width$}", "cell", width = width);
        for check in &self.checks {
            let _ = write!(s, "  {:<5}", check);
        }
        let _ = writeln!(s, "  verdict");
        for c in &self.cells {
            let _ = write!(s, "{:<width$}", c.cell, width = width);
            for k in &c.checks {
                let _ = write!(s, "  {:<5}", k.verdict);
            }
            let _ = writeln!(s, "  {}", c.verdict);
        }
        s
    }

    pub fn listing(&self) -> String {
        let mut s = String::new();
        for f in self.findings() {
            let _ = writeln!(s, "{}  {}  {}  ({:.4}, {:.4})  {}", f.cell, f.check, f.kind, f.x_um, f.y_um, f.cause);
        }
        s
    }

    // counts by kind; a kind with few findings also names where they are
    pub fn summary(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "{} cells, {} pass, {} fail", self.cells.len(), self.passed, self.failed);
        if self.properties_set_aside > 0 {
            let _ = writeln!(s, "{:>6}  LEF PROPERTY statements set aside, not read", self.properties_set_aside);
        }
        for (kind, n) in &self.findings_by_kind {
            let _ = writeln!(s, "{:>6}  {}", n, kind);
            if *n <= FEW {
                for f in self.findings().filter(|f| format!("{}:{}", f.check, f.kind) == *kind) {
                    let _ = writeln!(s, "          {}  ({:.4}, {:.4})  {}", f.cell, f.x_um, f.y_um, f.cause);
                }
            }
        }
        s
    }

    pub fn json(&self) -> String {
        serde_json::to_string_pretty(self).expect("a report always serialises")
    }

    // a KLayout report database, so that findings open over the layout
    pub fn lyrdb(&self) -> String {
        let mut s = String::new();
        let _ = writeln!(s, "<?xml version=\"1.0\" encoding=\"utf-8\"?>");
        let _ = writeln!(s, "<report-database>");
        let _ = writeln!(s, " <description>aplint findings</description>");
        let _ = writeln!(s, " <generator>aplint check</generator>");
        let _ = writeln!(s, " <categories>");
        for check in &self.checks {
            let _ = writeln!(s, "  <category><name>{}</name><description>{} check</description><categories/></category>", xml(check), xml(check));
        }
        let _ = writeln!(s, " </categories>");
        let _ = writeln!(s, " <cells>");
        for c in &self.cells {
            let _ = writeln!(s, "  <cell><name>{}</name><variant/><references/></cell>", xml(&c.cell));
        }
        let _ = writeln!(s, " </cells>");
        let _ = writeln!(s, " <items>");
        for f in self.findings() {
            let [x1, y1, x2, y2] = f.area_um.unwrap_or([f.x_um - 0.005, f.y_um - 0.005, f.x_um + 0.005, f.y_um + 0.005]);
            let _ = writeln!(
                s,
                "  <item><category>{}</category><cell>{}</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>box: ({},{};{},{})</value><value>text: '{}: {}'</value></values></item>",
                xml(&f.check), xml(&f.cell), x1, y1, x2, y2, xml(&quoted(&f.kind)), xml(&quoted(&f.cause))
            );
        }
        let _ = writeln!(s, " </items>");
        let _ = writeln!(s, "</report-database>");
        s
    }
}

// KLayout reads a quoted value with backslash escapes
fn quoted(text: &str) -> String {
    text.replace('\\', "\\\\").replace('\'', "\\'")
}

fn xml(text: &str) -> String {
    text.replace('&', "&amp;").replace('<', "&lt;").replace('>', "&gt;").replace('"', "&quot;")
}
