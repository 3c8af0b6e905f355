// ---------------------------------------------------------------------------
// flow/mod.rs
// Main job and sign-off bench, stage by stage
// ---------------------------------------------------------------------------

pub mod build;
pub mod dc;
pub mod iv;
pub mod vt;

use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cache::Cache;
use crate::error::Result;
use crate::fail;
use crate::figures;
use crate::netlist;
use crate::project::{self, CornerData, CornerRun, Project};
use crate::report;

use build::Built;

// ---- Stages ----------------------------------------------------------------

/// Runs every corner's I-V rounds and its transients.
pub fn extract(project: &Project, runs: &[CornerRun], executable: &Path) -> Result<Vec<CornerData>> {
    // The I-V rounds keep at most one worker a corner busy, so the transients
    // run beside them and share the cores
    let (data, settled) = std::thread::scope(|scope| {
        let transients = scope.spawn(|| vt::settle_transients(project, runs, executable));
        let data = iv::extract_iv(project, runs, executable);
        (data, transients.join())
    });
    let mut data = data?;
    let settled = settled.map_err(|_| fail!("the transient runs' thread panicked"))??;
    for (slot, transients) in data.iter_mut().zip(settled) {
        slot.transients = transients;
    }
    Ok(data)
}

/// The three-corner model from the extracted data.
pub fn build_model(project: &Project, runs: &[CornerRun], data: &[CornerData]) -> Result<Built> {
    build::build(project, runs, data, || Ok((vt::ramp(project, runs, data)?, vt::waveform_tables(project, runs, data)?)))
}

// ---- Main job --------------------------------------------------------------

pub struct MainOptions {
    pub corners: PathBuf,
    pub spec: PathBuf,
    pub options: PathBuf,
    pub out: PathBuf,
}

/// `runway-ibis run`: every corner, the three-corner file, its figures.
pub fn run_main(root: &Path, opts: &MainOptions, executable: &Path) -> Result<()> {
    let start = Instant::now();
    let mut project = Project::load(root, &opts.corners, &opts.spec, &opts.options)?;
    let out = root.join(&opts.out);
    project.cache = out.join("cache");
    let netlist = out.join(format!("netlist/{}.spice", project.spec.cell.name));
    netlist::write_cell_netlist(&project.spec.cell.kit, &project.spec.cell.name, &netlist)
        .map_err(|e| fail!("netlist step: {e}"))?;
    let netlist = fs::canonicalize(&netlist)?;
    let runs: Vec<CornerRun> = project
        .corners
        .iter()
        .map(|c| project::own_run(&project, c, &out.join("run").join(&c.name), &netlist))
        .collect::<Result<_>>()?;
    let data = extract(&project, &runs, executable)?;
    let built = build_model(&project, &runs, &data)?;
    let path = out.join("ibis").join(&project.spec.cell.file);
    let (text, parsed) = build::write_ibis(&built, &path)?;
    let corners: Vec<(&CornerRun, &CornerData)> = runs.iter().zip(&data).collect();
    let dc_points = dc::play_dc(&project, &parsed, &corners, executable)?;
    let mut columns = Vec::new();
    for ((run, d), points) in runs.iter().zip(&data).zip(&dc_points) {
        let mut column = figures::column_figures(&project.spec, &text, &parsed, run, d)?;
        column.extend(figures::transient_figures(&project.spec, &parsed, run, d)?);
        column.extend(figures::dc_figures(&project.spec, points)?.0);
        columns.push(column);
    }
    let cache_bytes = Cache::new(project.cache.clone()).size_bytes()?;
    let seconds = start.elapsed().as_secs_f64();
    let report = report::model_report(&project.spec, &project.options, &runs, &data, columns, &dc_points, seconds, cache_bytes)?;
    let report_path = out.join("reports/model.md");
    fs::create_dir_all(out.join("reports"))?;
    fs::write(&report_path, &report)?;
    println!("{report}");
    println!("wrote {}", path.display());
    Ok(())
}

// ---- Sign-off bench --------------------------------------------------------

fn env(name: &str) -> Result<String> {
    std::env::var(name).map_err(|_| fail!("{name} is not set; the model bench runs under signoff"))
}

/// `runway-ibis model`: the sign-off bench at $SIGNOFF_CORNER. It assembles
/// the three-corner file through the cache and prints its own column.
pub fn run_bench(root: &Path, executable: &Path) -> Result<()> {
    let project = Project::load(root, Path::new("corners/sky130.toml"), Path::new("specs/sky130_gpiov2.toml"), Path::new("options/default.toml"))?;
    crate::kit::served(&project.spec.cell.kit).map_err(|e| fail!("{e}"))?;
    let corner_name = env("SIGNOFF_CORNER")?;
    let header = PathBuf::from(env("SIGNOFF_HEADER")?);
    let netlist = PathBuf::from(env("SIGNOFF_NETLIST")?);
    let folder = PathBuf::from(env("SIGNOFF_DIR")?);
    let own = project
        .corners
        .iter()
        .find(|c| c.name == corner_name)
        .ok_or_else(|| fail!("corner {corner_name} is not in the corner file"))?;
    for (variable, value) in [("SIGNOFF_VDD", own.vdd()?), ("SIGNOFF_TEMP", own.temp()?)] {
        let given: f64 = env(variable)?.parse().map_err(|_| fail!("{variable} is not a number"))?;
        if (given - value).abs() > 1e-9 {
            return Err(fail!("{variable} = {given} differs from corner {corner_name}'s {value}"));
        }
    }
    let mut runs = Vec::new();
    for corner in &project.corners {
        let run_folder = folder.join(&corner.name);
        if corner.name == corner_name {
            fs::create_dir_all(&run_folder)?;
            let column = project::column_of(corner)?;
            runs.push(CornerRun { corner: corner.clone(), column, header: header.clone(), netlist: netlist.clone(), folder: run_folder });
        } else {
            runs.push(project::own_run(&project, corner, &run_folder, &netlist)?);
        }
    }
    let data = extract(&project, &runs, executable)?;
    let built = build_model(&project, &runs, &data)?;
    let (text, parsed) = build::write_ibis(&built, &folder.join(&project.spec.cell.file))?;
    let index = runs.iter().position(|r| r.corner.name == corner_name).ok_or_else(|| fail!("own corner lost"))?;
    let mut column = figures::column_figures(&project.spec, &text, &parsed, &runs[index], &data[index])?;
    column.extend(figures::transient_figures(&project.spec, &parsed, &runs[index], &data[index])?);
    let points = dc::play_dc(&project, &parsed, &[(&runs[index], &data[index])], executable)?
        .pop()
        .ok_or_else(|| fail!("DC playback gave no result at {corner_name}"))?;
    let (dc, summary) = figures::dc_figures(&project.spec, &points)?;
    column.extend(dc);
    for (name, error) in &summary.misses {
        eprintln!("DC level past its bound at {corner_name}: {name}, {:.2} mV", error * 1e3);
    }
    figures::print_figures(&column);
    Ok(())
}
