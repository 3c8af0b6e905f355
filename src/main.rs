// ---------------------------------------------------------------------------
// main.rs
// Command line of runway-ibis
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use clap::{Args, Parser, Subcommand};

use runway_ibis::error::{Error, Result};
use runway_ibis::flow::{self, MainOptions};
use runway_ibis::{gate_guard, kit_files, netlist};

// ---- Command line ----------------------------------------------------------

const ENVIRONMENT: &str = "\
The kit is read from $PDK_ROOT/$PDK. PDK may be left unset, and the spec
file's kit sky130 then means $PDK_ROOT/sky130A.

Exit status is 0 on success, 1 on a failed run and 2 on a usage error.";

const SIGNOFF_VARIABLES: &str = "\
signoff sets SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_DIR. The benches read corners/sky130.toml,
specs/sky130_gpiov2.toml, the kit's corner file that it names and
options/default.toml.";

#[derive(Parser)]
#[command(
    name = "runway-ibis",
    version,
    about = "IBIS models of the sky130 GPIO output pad from ngspice runs of the kit",
    after_help = ENVIRONMENT
)]
struct CommandLine {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Every corner, the three-corner IBIS file and its figures
    Run(RunArgs),
    /// Sign-off bench at one corner, run by the `signoff` command
    #[command(after_help = SIGNOFF_VARIABLES)]
    Model,
    /// Sign-off bench of the model played back into its own fixtures at one
    /// corner, run by `signoff`
    #[command(after_help = SIGNOFF_VARIABLES)]
    Fixture,
    /// Sign-off bench against the kit's Liberty tables at a kit corner, run
    /// by `signoff`
    #[command(after_help = SIGNOFF_VARIABLES)]
    Kit,
    /// Write a cell's netlist, cut from the kit's I/O netlist or extracted
    /// from its layout
    Netlist {
        /// Kit to read the cell from
        #[arg(long, value_name = "KIT", default_value = kit_files::SKY130)]
        kit: String,
        /// Netlist source: plain (the kit's netlist) or extracted (magic)
        #[arg(long, value_name = "SOURCE", default_value = "plain")]
        source: String,
        /// Folder that keeps extractions by key
        #[arg(long, value_name = "DIR", default_value = "build/cache")]
        cache: PathBuf,
        /// Cell name, as the source spells it
        #[arg(value_name = "CELL")]
        cell: String,
        /// Netlist file to write
        #[arg(value_name = "OUT")]
        out: PathBuf,
    },
    /// The libngspice that each ngspice session loads, and its version
    Simulator,
    /// Refuse a pending row that covers an accuracy gate of a sign-off
    /// configuration
    GateGuard {
        /// Sign-off configuration, read with every file it includes
        #[arg(value_name = "CONFIG")]
        config:  PathBuf,
        /// List of open items
        #[arg(value_name = "PENDING")]
        pending: PathBuf,
    },
    /// One ngspice session in FOLDER (internal)
    #[command(hide = true)]
    Worker {
        #[arg(value_name = "FOLDER")]
        folder: PathBuf,
    },
}

#[derive(Args)]
struct RunArgs {
    /// Corner file
    #[arg(long, value_name = "FILE", default_value = "corners/sky130.toml")]
    corners: PathBuf,
    /// Spec file, naming the cell and its kit
    #[arg(long, value_name = "FILE", default_value = "specs/sky130_gpiov2.toml")]
    spec:    PathBuf,
    /// Option set of ngspice
    #[arg(long, value_name = "FILE", default_value = "options/default.toml")]
    options: PathBuf,
    /// Folder of the model, reports, run folders and simulation cache
    #[arg(long, value_name = "DIR", default_value = "build")]
    out:     PathBuf,
    /// Netlist source in place of the spec file's: extracted or plain
    #[arg(long, value_name = "SOURCE")]
    source:  Option<String>,
}

// ---- Dispatch --------------------------------------------------------------

fn dispatch(command: Command) -> Result<()> {
    let root = std::env::current_dir()?;
    let executable = std::env::current_exe()?;
    match command {
        Command::Run(args) => {
            let source = match args.source {
                Some(name) => Some(
                    netlist::Source::from_name(&name)
                        .ok_or_else(|| Error::new(format!("netlist source '{name}' is neither extracted nor plain")))?,
                ),
                None => None,
            };
            let opts = MainOptions {
                corners: args.corners,
                spec:    args.spec,
                options: args.options,
                out:     args.out,
                source,
            };
            flow::run_main(&root, &opts, &executable)
        }
        Command::Model => flow::run_bench(&root, &executable),
        Command::Fixture => flow::run_fixture_bench(&root, &executable),
        Command::Kit => flow::run_kit_bench(&root, &executable),
        Command::Netlist { kit, source, cache, cell, out } => {
            let source = netlist::Source::from_name(&source)
                .ok_or_else(|| Error::new(format!("netlist source '{source}' is neither extracted nor plain")))?;
            netlist::build(source, &kit, &cell, &cache, &out).map_err(|e| Error::new(e.to_string()))
        }
        Command::Simulator => {
            let (library, version) = runway_ibis::ngspice::session::simulator()?;
            println!("libngspice {library}");
            println!("version    {version}");
            Ok(())
        }
        Command::GateGuard { config, pending } => gate_guard::run(&root, &config, &pending),
        Command::Worker { folder } => runway_ibis::ngspice::session::worker_main(&folder),
    }
}

fn main() -> ExitCode {
    // Usage errors exit with 2, --help and --version with 0
    let command_line = CommandLine::parse();
    match dispatch(command_line.command) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("runway-ibis: {error}");
            ExitCode::FAILURE
        }
    }
}
