// ------------------------------------------------------------
// main.rs: the aplint command line
// ------------------------------------------------------------
use aplint::{run, Options};
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage: aplint check --spec FILE --gds FILE... --lef FILE... [options]

  --spec FILE      the library's specification file (spec/arith.toml)
  --gds FILE       a GDS file of the library; may be given more than once
  --lef FILE       a cell LEF file of the library; may be given more than once
  --techlef FILE   the kit's technology LEF (default from the specification, under $PDK_ROOT)
  --layer-map FILE the kit's LEF/DEF layer map (default from the specification, under $PDK_ROOT)
  --layer-properties FILE
                   the kit's KLayout layer properties (default from the specification, under $PDK_ROOT)
  --only CHECK     run one check (grid or lef); may be given more than once
  --list           print every finding and exit 0 whatever the verdicts
  --report FILE    write the JSON report here
  --lyrdb FILE     write a KLayout marker database here

exit status: 0 every cell passes, 1 a cell fails, 2 an input is missing, unreadable or garbled";

struct Command {
    options: Options,
    list: bool,
    report: Option<PathBuf>,
    lyrdb: Option<PathBuf>,
}

fn parse(args: &[String]) -> Result<Command, String> {
    if args.first().map(|s| s.as_str()) != Some("check") {
        return Err("the only command is check".to_string());
    }
    let mut c = Command { options: Options::default(), list: false, report: None, lyrdb: None };
    let mut i = 1;
    while i < args.len() {
        let flag = args[i].as_str();
        let mut value = || -> Result<String, String> {
            i += 1;
            args.get(i).cloned().ok_or_else(|| format!("{} needs a value", flag))
        };
        match flag {
            "--spec" => c.options.spec = Some(PathBuf::from(value()?)),
            "--gds" => c.options.gds.push(PathBuf::from(value()?)),
            "--lef" => c.options.lef.push(PathBuf::from(value()?)),
            "--techlef" => c.options.techlef = Some(PathBuf::from(value()?)),
            "--layer-map" => c.options.layer_map = Some(PathBuf::from(value()?)),
            "--layer-properties" => c.options.layer_properties = Some(PathBuf::from(value()?)),
            "--only" => c.options.only.push(value()?),
            "--report" => c.report = Some(PathBuf::from(value()?)),
            "--lyrdb" => c.lyrdb = Some(PathBuf::from(value()?)),
            "--list" => c.list = true,
            other => return Err(format!("unknown option {}", other)),
        }
        i += 1;
    }
    Ok(c)
}

fn write(path: &PathBuf, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {}", dir.display(), e))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    let help = args.iter().any(|a| a == "--help" || a == "-h") || args.first().map(|a| a == "help").unwrap_or(false);
    if args.is_empty() || help {
        println!("{}", USAGE);
        return ExitCode::from(if args.is_empty() { 2 } else { 0 });
    }
    let command = match parse(&args) {
        Ok(c) => c,
        Err(e) => {
            eprintln!("aplint: {}\n{}", e, USAGE);
            return ExitCode::from(2);
        }
    };
    let report = match run(&command.options) {
        Ok(r) => r,
        Err(e) => {
            eprintln!("aplint: error: {}", e);
            return ExitCode::from(2);
        }
    };
    for (path, text) in [(&command.report, report.json()), (&command.lyrdb, report.lyrdb())] {
        if let Some(p) = path {
            if let Err(e) = write(p, &text) {
                eprintln!("aplint: error: {}", e);
                return ExitCode::from(2);
            }
        }
    }
    if command.list {
        print!("{}", report.listing());
        print!("{}", report.summary());
        return ExitCode::SUCCESS;
    }
    print!("{}", report.table());
    let failing = report.listing();
    if !failing.is_empty() {
        println!();
        print!("{}", failing);
    }
    println!("{}", report.summary().lines().next().unwrap_or(""));
    ExitCode::from(if report.failed == 0 { 0 } else { 1 })
}
