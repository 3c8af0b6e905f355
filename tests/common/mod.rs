// ---------------------------------------------------------------------------
// common/mod.rs
// Paths and project inputs shared by the tests
// ---------------------------------------------------------------------------
#![allow(dead_code)]

use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::project::{self, CornerRun, Project};
use runway_ibis::netlist;

pub const CELL: &str = "sky130_fd_io__gpiov2_opath";

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub fn executable() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_runway-ibis"))
}

/// An emptied folder of one test under the target's scratch space.
pub fn scratch(group: &str, name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(group).join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

/// The embedded default: corner file, spec file and option set.
pub fn project() -> Project {
    Project::load(
        &root(),
        Path::new("corners/sky130.toml"),
        Path::new("specs/sky130_gpiov2.toml"),
        Path::new("options/default.toml"),
    )
    .expect("project inputs")
}

pub fn cell_netlist(folder: &Path, cell: &str) -> PathBuf {
    let path = folder.join(format!("{cell}.spice"));
    netlist::write_cell_netlist("sky130", cell, &path).expect("netlist step");
    path
}

/// The cell's netlist and one run folder a corner, all under `folder`.
pub fn corner_runs(project: &Project, folder: &Path) -> Vec<CornerRun> {
    let netlist = cell_netlist(folder, CELL);
    project
        .corners
        .iter()
        .map(|c| project::own_run(project, c, &folder.join(&c.name), &netlist).expect("corner run"))
        .collect()
}
