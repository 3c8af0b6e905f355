// ---------------------------------------------------------------------------
// cli.rs
// Command line, exit statuses and kit lookup of the binary
// ---------------------------------------------------------------------------

mod common;

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use common::{PLAIN_CELL as CELL, executable, root, scratch};
use runway_ibis::netlist;

const USAGE_ERROR: i32 = 2;
const FAILED_RUN:  i32 = 1;

fn runway(args: &[&str]) -> Command {
    let mut command = Command::new(executable());
    command.args(args).current_dir(root());
    command
}

fn output(command: &mut Command) -> Output {
    command.output().expect("binary starts")
}

fn stdout(output: &Output) -> String {
    String::from_utf8_lossy(&output.stdout).into_owned()
}

fn stderr(output: &Output) -> String {
    String::from_utf8_lossy(&output.stderr).into_owned()
}

fn pdk_root() -> PathBuf {
    PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT names the kits of this machine"))
}

/// Help text of the given arguments, which must exit with status 0.
fn help(args: &[&str]) -> String {
    let result = output(&mut runway(args));
    assert_eq!(result.status.code(), Some(0), "{args:?}: {}", stderr(&result));
    stdout(&result)
}

/// The help line of a flag, which must also show its default.
fn assert_flag(text: &str, flag: &str, default: &str) {
    let line = text
        .lines()
        .find(|line| line.trim_start().starts_with(flag))
        .unwrap_or_else(|| panic!("no line for {flag} in\n{text}"));
    assert!(line.contains(&format!("[default: {default}]")), "{flag} shows no default {default}: {line}");
}

// ---- Simulator -------------------------------------------------------------

#[test]
fn simulator_names_the_loaded_library_and_its_version() {
    let output = Command::new(executable()).arg("simulator").output().expect("runway-ibis runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    let text = String::from_utf8_lossy(&output.stdout);
    let library = text.lines().find_map(|l| l.strip_prefix("libngspice")).map(str::trim).unwrap_or_else(|| panic!("no library in\n{text}"));
    assert!(Path::new(library).is_file(), "{library} is no file");
    let version = text.lines().find_map(|l| l.strip_prefix("version")).unwrap_or_else(|| panic!("no version in\n{text}"));
    assert!(version.contains("ngspice-"), "{version}");
}

// ---- Help ------------------------------------------------------------------

#[test]
fn top_help_lists_the_commands_and_the_kit_variables() {
    let text = help(&["--help"]);
    for command in ["run", "model", "fixture", "kit", "netlist", "simulator", "gate-guard", "help"] {
        assert!(text.lines().any(|line| line.trim_start().starts_with(command)), "no {command} in\n{text}");
    }
    assert!(!text.contains("worker"), "the internal worker command is listed\n{text}");
    for words in ["-h, --help", "-V, --version", "$PDK_ROOT/$PDK", "$PDK_ROOT/sky130A", "2 on a usage error"] {
        assert!(text.contains(words), "no '{words}' in\n{text}");
    }
}

#[test]
fn run_help_names_each_flag_with_its_default() {
    let text = help(&["run", "--help"]);
    assert_flag(&text, "--corners <FILE>", "corners/sky130.toml");
    assert_flag(&text, "--spec <FILE>", "specs/sky130_gpiov2.toml");
    assert_flag(&text, "--options <FILE>", "options/default.toml");
    assert_flag(&text, "--out <DIR>", "build");
    assert!(text.contains("-h, --help"), "{text}");
}

#[test]
fn bench_help_names_signoff_and_its_variables() {
    for bench in ["model", "fixture", "kit"] {
        let text = help(&[bench, "--help"]);
        assert!(text.contains("`signoff`"), "{bench}: {text}");
        for variable in ["CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"] {
            assert!(text.contains(&format!("SIGNOFF_{variable}")), "{bench}: no SIGNOFF_{variable} in\n{text}");
        }
        assert!(text.contains("-h, --help"), "{bench}: {text}");
    }
}

#[test]
fn netlist_help_names_its_arguments_and_kit() {
    let text = help(&["netlist", "--help"]);
    assert_flag(&text, "--kit <KIT>", "sky130");
    for words in ["<CELL>", "<OUT>", "-h, --help"] {
        assert!(text.contains(words), "no '{words}' in\n{text}");
    }
}

#[test]
fn version_exits_with_zero() {
    let text = help(&["--version"]);
    assert_eq!(text.trim(), format!("runway-ibis {}", env!("CARGO_PKG_VERSION")));
}

// ---- Exit statuses ---------------------------------------------------------

#[test]
fn unknown_flag_is_a_usage_error() {
    let result = output(&mut runway(&["run", "--fastest"]));
    assert_eq!(result.status.code(), Some(USAGE_ERROR), "{}", stderr(&result));
    assert!(stderr(&result).contains("--fastest"), "{}", stderr(&result));
}

#[test]
fn missing_argument_or_command_is_a_usage_error() {
    let result = output(&mut runway(&["netlist", CELL]));
    assert_eq!(result.status.code(), Some(USAGE_ERROR), "{}", stderr(&result));
    assert!(stderr(&result).contains("<OUT>"), "{}", stderr(&result));

    let result = output(&mut runway(&[]));
    assert_eq!(result.status.code(), Some(USAGE_ERROR), "{}", stderr(&result));
}

#[test]
fn bench_outside_signoff_is_a_failed_run() {
    for bench in ["model", "fixture"] {
        let mut command = runway(&[bench]);
        for variable in ["CORNER", "VDD", "TEMP", "HEADER", "NETLIST", "DIR"] {
            command.env_remove(format!("SIGNOFF_{variable}"));
        }
        let result = output(&mut command);
        assert_eq!(result.status.code(), Some(FAILED_RUN), "{}", stderr(&result));
        assert_eq!(stderr(&result), format!("runway-ibis: SIGNOFF_CORNER is not set; the {bench} bench runs under signoff\n"));
    }
}

/// The kit bench under made-up signoff variables, stopping before any run.
fn kit_bench(corner: &str, vdd: &str, temp: &str) -> Output {
    let folder = scratch("cli", &format!("kit_{corner}_{vdd}"));
    let mut command = runway(&["kit"]);
    let header = folder.join("header.spice");
    let netlist = folder.join("cell.spice");
    for (variable, value) in [("CORNER", corner), ("VDD", vdd), ("TEMP", temp)] {
        command.env(format!("SIGNOFF_{variable}"), value);
    }
    command.env("SIGNOFF_HEADER", &header).env("SIGNOFF_NETLIST", &netlist).env("SIGNOFF_DIR", &folder);
    output(&mut command)
}

#[test]
fn kit_bench_at_a_model_corner_is_a_failed_run() {
    let result = kit_bench("typ", "3.3", "25");
    assert_eq!(result.status.code(), Some(FAILED_RUN), "{}", stderr(&result));
    assert_eq!(stderr(&result), "runway-ibis: corner typ is not in the kit's corner file corners/sky130_kit.toml\n");
}

#[test]
fn kit_bench_with_another_supply_than_its_corner_is_a_failed_run() {
    let result = kit_bench("ss", "3.3", "100");
    assert_eq!(result.status.code(), Some(FAILED_RUN), "{}", stderr(&result));
    assert_eq!(stderr(&result), "runway-ibis: SIGNOFF_VDD = 3.3 differs from corner ss's 3\n");
    let result = kit_bench("ff", "5.5", "25");
    assert_eq!(stderr(&result), "runway-ibis: SIGNOFF_TEMP = 25 differs from corner ff's -40\n");
}

// ---- Kit lookup ------------------------------------------------------------

#[test]
fn netlist_with_pdk_unset_reads_sky130a() {
    let folder = scratch("cli", "pdk_unset");
    let out = folder.join("opath.spice");
    let result = output(
        runway(&["netlist", CELL, &out.to_string_lossy()])
            .env("PDK_ROOT", pdk_root())
            .env_remove("PDK"),
    );
    assert_eq!(result.status.code(), Some(0), "{}", stderr(&result));
    let text = fs::read_to_string(&out).expect("netlist written");
    assert_eq!(text.lines().next(), Some(netlist::HEADER));
    assert!(text.contains(&format!(".SUBCKT {CELL}")), "no {CELL} subcircuit");
}

#[test]
fn netlist_with_pdk_root_unset_names_the_path_looked_for() {
    let folder = scratch("cli", "pdk_root_unset");
    let out = folder.join("opath.spice");
    let result = output(
        runway(&["netlist", CELL, &out.to_string_lossy()])
            .env_remove("PDK_ROOT")
            .env_remove("PDK"),
    );
    assert_eq!(result.status.code(), Some(FAILED_RUN), "{}", stderr(&result));
    assert_eq!(
        stderr(&result),
        "runway-ibis: $PDK_ROOT is not set; the kit is looked for in $PDK_ROOT/sky130A\n"
    );
    assert!(!out.exists(), "a netlist was written without a kit");
}

#[test]
fn netlist_with_empty_pdk_root_names_the_kit_folder() {
    let folder = scratch("cli", "empty_pdk_root");
    let empty_root = folder.join("pdk");
    fs::create_dir_all(&empty_root).expect("empty kit root");
    let out = folder.join("opath.spice");
    let result = output(
        runway(&["netlist", CELL, &out.to_string_lossy()])
            .env("PDK_ROOT", &empty_root)
            .env_remove("PDK"),
    );
    assert_eq!(result.status.code(), Some(FAILED_RUN), "{}", stderr(&result));
    let expected = format!("kit folder {} does not exist", empty_root.join("sky130A").display());
    assert!(stderr(&result).contains(&expected), "{}", stderr(&result));
    assert!(!out.exists(), "a netlist was written without a kit");
}

#[test]
fn run_with_a_kit_not_served_fails_before_simulating() {
    // The shipped spec file with only its kit renamed
    let out = scratch("cli", "nokit_run");
    let folder = scratch("cli", "nokit_spec");
    let shipped = fs::read_to_string(root().join("specs/sky130_gpiov2.toml")).expect("spec file");
    let renamed = shipped.replacen("kit       = \"sky130\"", "kit       = \"nokit\"", 1);
    assert_ne!(renamed, shipped, "the shipped spec file no longer names kit sky130");
    let spec = folder.join("nokit.toml");
    fs::write(&spec, renamed).expect("spec written");
    let result = output(&mut runway(&["run", "--spec", &spec.to_string_lossy(), "--out", &out.to_string_lossy()]));
    assert_eq!(result.status.code(), Some(FAILED_RUN), "{}", stderr(&result));
    let said = stderr(&result);
    assert!(said.starts_with("runway-ibis: "), "{said}");
    assert!(said.contains("kit 'nokit' is not served; this bench serves sky130"), "{said}");
    let written = fs::read_dir(&out).expect("output folder").count();
    assert_eq!(written, 0, "the run wrote into {} before failing", out.display());
}
