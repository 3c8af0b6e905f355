// ---------------------------------------------------------------------------
// main.rs
// Command line of runway-ibis
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use runway_ibis::error::{Error, Result};
use runway_ibis::flow::{self, MainOptions};
use runway_ibis::{fail, netlist};

const USAGE: &str = "usage:
  runway-ibis run [--corners FILE] [--spec FILE] [--options FILE] [--out DIR]
  runway-ibis model                       sign-off bench at $SIGNOFF_CORNER
  runway-ibis netlist CELL OUT            the cell's hierarchy from the kit
  runway-ibis worker FOLDER               one ngspice session (internal)";

fn main_options(args: &[String]) -> Result<MainOptions> {
    let mut opts = MainOptions {
        corners: PathBuf::from("corners/sky130.toml"),
        spec: PathBuf::from("specs/sky130_gpiov2.toml"),
        options: PathBuf::from("options/default.toml"),
        out: PathBuf::from("build"),
    };
    let mut rest = args.iter();
    while let Some(flag) = rest.next() {
        let value = rest.next().ok_or_else(|| fail!("{flag} needs a value\n{USAGE}"))?;
        match flag.as_str() {
            "--corners" => opts.corners = value.into(),
            "--spec" => opts.spec = value.into(),
            "--options" => opts.options = value.into(),
            "--out" => opts.out = value.into(),
            other => return Err(fail!("unknown flag {other}\n{USAGE}")),
        }
    }
    Ok(opts)
}

fn dispatch(args: &[String]) -> Result<()> {
    let root = std::env::current_dir()?;
    let executable = std::env::current_exe()?;
    match args.first().map(String::as_str) {
        Some("run") => flow::run_main(&root, &main_options(&args[1..])?, &executable),
        Some("model") if args.len() == 1 => flow::run_bench(&root, &executable),
        Some("netlist") if args.len() == 3 => {
            netlist::write_cell_netlist("sky130", &args[1], Path::new(&args[2])).map_err(|e| Error::new(e.to_string()))
        }
        Some("worker") if args.len() == 2 => runway_ibis::ngspice::session::worker_main(Path::new(&args[1])),
        _ => Err(Error::new(USAGE)),
    }
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match dispatch(&args) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("runway-ibis: {error}");
            ExitCode::FAILURE
        }
    }
}
