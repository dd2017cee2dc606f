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

exit status: 0 every cell passes, 1 a cell fails, 2 an input is missing, unreadable or garbled

usage: aplint characterise --library FILE --netlist PATTERN --out DIR [options]

  --library FILE   the library's cells, functions and corners (cells/lib/library.toml)
  --netlist PATTERN
                   each cell's extracted netlist, {cell} standing for its name
  --out DIR        where the Liberty files go, one a corner
  --lef PATTERN    each cell's LEF, for its area; without it the Liberty has no area
  --work DIR       the run folders, one a ngspice process (default build/char)
  --jobs N         ngspice processes at once (default: the number of cores)
  --cell NAME      characterise this cell only; may be given more than once
  --corner NAME    characterise at this corner only; may be given more than once
  --simulator PATH the simulator to run in batch (default ngspice)

exit status: 0 the Liberty is written, 2 an input is missing or a run or measurement failed

usage: aplint verilog --liberty FILE --out DIR

  --liberty FILE   the typical-corner Liberty (lib/arith__tt_025C_1v80.lib)
  --out DIR        the folder that receives one model CELL.v for every cell of the Liberty

exit status: 0 every model is written, 2 the Liberty is missing, unreadable or garbled";

struct Command {
    options: Options,
    list: bool,
    report: Option<PathBuf>,
    lyrdb: Option<PathBuf>,
}

// the command line after its command, as flags with their values; the
// switches take none
fn flags(args: &[String], switches: &[&str]) -> Result<Vec<(String, String)>, String> {
    let mut out = Vec::new();
    let mut words = args.iter().skip(1);
    while let Some(flag) = words.next() {
        let value = if switches.contains(&flag.as_str()) {
            String::new()
        } else {
            words.next().cloned().ok_or_else(|| format!("{} needs a value", flag))?
        };
        out.push((flag.clone(), value));
    }
    Ok(out)
}

fn parse(args: &[String]) -> Result<Command, String> {
    if args.first().map(|s| s.as_str()) != Some("check") {
        return Err("the commands are check, characterise and verilog".to_string());
    }
    let mut c = Command { options: Options::default(), list: false, report: None, lyrdb: None };
    for (flag, value) in flags(args, &["--list"])? {
        match flag.as_str() {
            "--spec" => c.options.spec = Some(PathBuf::from(value)),
            "--gds" => c.options.gds.push(PathBuf::from(value)),
            "--lef" => c.options.lef.push(PathBuf::from(value)),
            "--techlef" => c.options.techlef = Some(PathBuf::from(value)),
            "--layer-map" => c.options.layer_map = Some(PathBuf::from(value)),
            "--layer-properties" => c.options.layer_properties = Some(PathBuf::from(value)),
            "--only" => c.options.only.push(value),
            "--report" => c.report = Some(PathBuf::from(value)),
            "--lyrdb" => c.lyrdb = Some(PathBuf::from(value)),
            "--list" => c.list = true,
            other => return Err(format!("unknown option {}", other)),
        }
    }
    Ok(c)
}

fn write(path: &PathBuf, text: &str) -> Result<(), String> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir).map_err(|e| format!("{}: {}", dir.display(), e))?;
    }
    std::fs::write(path, text).map_err(|e| format!("{}: {}", path.display(), e))
}

// ------------------------------------------------------------
// aplint verilog
// ------------------------------------------------------------
fn verilog(args: &[String]) -> ExitCode {
    let mut liberty = None;
    let mut out = None;
    let given = flags(args, &[]).and_then(|pairs| {
        for (flag, value) in pairs {
            match flag.as_str() {
                "--liberty" => liberty = Some(PathBuf::from(value)),
                "--out" => out = Some(PathBuf::from(value)),
                other => return Err(format!("unknown option {}", other)),
            }
        }
        Ok(())
    });
    if let Err(e) = given {
        eprintln!("aplint: verilog: {}\n{}", e, USAGE);
        return ExitCode::from(2);
    }
    let (Some(liberty), Some(out)) = (liberty, out) else {
        eprintln!("aplint: verilog needs --liberty and --out\n{}", USAGE);
        return ExitCode::from(2);
    };
    match aplint::verilog::write(&liberty, &out) {
        Ok(files) => {
            for file in files {
                println!("wrote {}", file.display());
            }
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("aplint: error: {}", e);
            ExitCode::from(2)
        }
    }
}

fn characterise_command(args: &[String]) -> Result<aplint::characterise::Options, String> {
    let cores = std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1);
    let mut o = aplint::characterise::Options {
        library: PathBuf::new(),
        netlist: String::new(),
        lef: None,
        work: PathBuf::from("build/char"),
        out: PathBuf::new(),
        jobs: cores,
        cells: Vec::new(),
        corners: Vec::new(),
        simulator: "ngspice".to_string(),
    };
    for (flag, value) in flags(args, &[])? {
        match flag.as_str() {
            "--library" => o.library = PathBuf::from(value),
            "--netlist" => o.netlist = value,
            "--lef" => o.lef = Some(value),
            "--out" => o.out = PathBuf::from(value),
            "--work" => o.work = PathBuf::from(value),
            "--jobs" => o.jobs = value.parse().ok().filter(|n| *n > 0).ok_or_else(|| format!("--jobs {} is not a positive count", value))?,
            "--cell" => o.cells.push(value),
            "--corner" => o.corners.push(value),
            "--simulator" => o.simulator = value,
            other => return Err(format!("unknown option {}", other)),
        }
    }
    for (flag, empty) in [
        ("--library", o.library.as_os_str().is_empty()),
        ("--netlist", o.netlist.is_empty()),
        ("--out", o.out.as_os_str().is_empty()),
    ] {
        if empty {
            return Err(format!("{} is required", flag));
        }
    }
    Ok(o)
}

fn characterise(args: &[String]) -> ExitCode {
    let options = match characterise_command(args) {
        Ok(o) => o,
        Err(e) => {
            eprintln!("aplint: {}\n{}", e, USAGE);
            return ExitCode::from(2);
        }
    };
    if options.lef.is_none() {
        println!("no --lef was given, so no cell area is written to the Liberty");
    }
    match aplint::characterise::characterise(&options) {
        Ok(summary) => {
            for line in &summary.lines {
                println!("{}", line);
            }
            for file in &summary.files {
                println!("wrote {}", file.display());
            }
            println!(
                "{} ngspice processes (one model load each), {} transients and {} operating points in {:.0} s on {} workers ({:.0} process-seconds)",
                summary.processes, summary.transients, summary.operating_points, summary.seconds, options.jobs, summary.process_seconds
            );
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("aplint: error: {}", e);
            ExitCode::from(2)
        }
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.first().map(|a| a == "characterise").unwrap_or(false) && !args.iter().any(|a| a == "--help" || a == "-h") {
        return characterise(&args);
    }
    let help = args.iter().any(|a| a == "--help" || a == "-h") || args.first().map(|a| a == "help").unwrap_or(false);
    if args.is_empty() || help {
        println!("{}", USAGE);
        return ExitCode::from(if args.is_empty() { 2 } else { 0 });
    }
    if args[0] == "verilog" {
        return verilog(&args);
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
