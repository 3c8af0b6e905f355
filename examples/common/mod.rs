// ---------------------------------------------------------------------------
// common/mod.rs
// Project and corner runs shared by the studies
// ---------------------------------------------------------------------------

use std::error::Error;
use std::path::{Path, PathBuf};

use runway_ibis::project::{self, CornerRun, Project};

pub struct Study {
    pub executable: PathBuf,
    pub project: Project,
    pub runs: Vec<CornerRun>,
}

/// The embedded default with the cell's netlist and one run folder a corner
/// under build/NAME, run from the project's root.
pub fn study(name: &str) -> Result<Study, Box<dyn Error>> {
    let root = std::env::current_dir()?;
    let executable = root.join("target/release/runway-ibis");
    if !executable.is_file() {
        return Err(format!("{} is missing; run cargo build --release first", executable.display()).into());
    }
    let project = Project::load(
        &root,
        Path::new("corners/sky130.toml"),
        Path::new("specs/sky130_gpiov2.toml"),
        Path::new("options/default.toml"),
    )?;
    let folder = root.join("build").join(name);
    let netlist = folder.join(format!("{}.spice", project.spec.cell.name));
    std::fs::create_dir_all(&folder)?;
    let cell = &project.spec.cell;
    runway_ibis::netlist::build(cell.source, &cell.kit, &cell.name, &root.join("build/cache"), &netlist)?;
    let netlist = std::fs::canonicalize(&netlist)?;
    let runs = project
        .corners
        .iter()
        .map(|c| project::own_run(&project, c, &folder.join(&c.name), &netlist))
        .collect::<Result<Vec<_>, _>>()?;
    Ok(Study { executable, project, runs })
}
