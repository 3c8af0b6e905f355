// ---------------------------------------------------------------------------
// flow/mod.rs
// Main job and sign-off bench, stage by stage
// ---------------------------------------------------------------------------

pub mod build;
pub mod dc;
pub mod iv;
pub mod kit;
pub mod vt;

use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cache::Cache;
use crate::error::Result;
use crate::fail;
use crate::figures;
use crate::netlist;
use crate::correlate::{self, liberty::Arc};
use crate::project::{self, CornerData, CornerRun, KitResult, Project};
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
    /// Netlist source in place of the spec file's.
    pub source: Option<netlist::Source>,
}

/// The kit comparison at the kit's corner, where the corner set has it.
fn kit_comparison(project: &Project, runs: &[CornerRun], executable: &Path) -> Result<Option<(Arc, KitResult)>> {
    let Some(run) = runs.iter().find(|r| r.corner.name == project.spec.kit.corner) else {
        return Ok(None);
    };
    let arc = kit::kit_arc(project)?;
    let result = kit::compare(project, run, &arc, executable)?;
    Ok(Some((arc, result)))
}

/// `runway-ibis run`: every corner, the three-corner file, its figures.
pub fn run_main(root: &Path, opts: &MainOptions, executable: &Path) -> Result<()> {
    let start = Instant::now();
    let mut project = Project::load(root, &opts.corners, &opts.spec, &opts.options)?;
    if let Some(source) = opts.source {
        project.spec = project.spec.with_source(source);
    }
    let out = root.join(&opts.out);
    project.cache = out.join("cache");
    let netlist = out.join(format!("netlist/{}.spice", project.spec.cell.name));
    let cell = &project.spec.cell;
    netlist::build(cell.source, &cell.kit, &cell.name, &project.cache, &netlist).map_err(|e| fail!("netlist step: {e}"))?;
    let netlist = fs::canonicalize(&netlist)?;
    let runs: Vec<CornerRun> = project
        .corners
        .iter()
        .map(|c| project::own_run(&project, c, &out.join("run").join(&c.name), &netlist))
        .collect::<Result<_>>()?;
    // The kit runs share the cores with the extraction
    let (data, comparison) = std::thread::scope(|scope| {
        let comparison = scope.spawn(|| kit_comparison(&project, &runs, executable));
        let data = extract(&project, &runs, executable);
        (data, comparison.join())
    });
    let data = data?;
    let comparison = comparison.map_err(|_| fail!("the kit runs' thread panicked"))??;
    let source = project.spec.cell.source;
    let bound = project.spec.kit.bound(source);
    let kit_text = comparison.as_ref().map(|(arc, result)| report::kit_report(arc, &[(result, bound)]));
    if let Some((_, result)) = &comparison
        && !correlate::kit::within(&result.summary, bound)
    {
        if let Some(text) = &kit_text {
            println!("{text}");
        }
        return Err(fail!(
            "the {} netlist's kit median error is {:.2}%, over its bound of {:.0}%; no model is written from it",
            source.name(),
            result.summary.median * 1e2,
            bound * 1e2
        ));
    }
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
    let mut report = report::model_report(&project.spec, &project.options, &runs, &data, columns, &dc_points, seconds, cache_bytes)?;
    report.push_str(kit_text.as_deref().unwrap_or("\n# Kit tables\n\nThe corner set holds no corner of the kit's table.\n"));
    let report_path = out.join("reports/model.md");
    fs::create_dir_all(out.join("reports"))?;
    fs::write(&report_path, &report)?;
    println!("{report}");
    println!("wrote {}", path.display());
    Ok(())
}

// ---- Sign-off bench --------------------------------------------------------

/// A sign-off bench's project and its corner runs: $SIGNOFF_CORNER reads
/// signoff's header and netlist, the other corners the project's own header
/// and the same netlist.
struct BenchRuns {
    project: Project,
    corner:  String,
    folder:  PathBuf,
    runs:    Vec<CornerRun>,
}

fn bench_runs(root: &Path, bench: &str) -> Result<BenchRuns> {
    let project = Project::load(root, Path::new("corners/sky130.toml"), Path::new("specs/sky130_gpiov2.toml"), Path::new("options/default.toml"))?;
    crate::kit::served(&project.spec.cell.kit).map_err(|e| fail!("{e}"))?;
    let env = |name: &str| std::env::var(name).map_err(|_| fail!("{name} is not set; the {bench} bench runs under signoff"));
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
    Ok(BenchRuns { project, corner: corner_name, folder, runs })
}

/// `runway-ibis model`: the sign-off bench at $SIGNOFF_CORNER. It assembles
/// the three-corner file through the cache and prints its own column.
pub fn run_bench(root: &Path, executable: &Path) -> Result<()> {
    let BenchRuns { project, corner: corner_name, folder, runs } = bench_runs(root, "model")?;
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

/// `runway-ibis kit`: the sign-off bench against the kit's tables. At the
/// kit's corner it runs signoff's netlist and the plain cut beside it, and
/// prints each point, the worst and the median error of both.
pub fn run_kit_bench(root: &Path, executable: &Path) -> Result<()> {
    let BenchRuns { project, corner, folder, runs } = bench_runs(root, "kit")?;
    if corner != project.spec.kit.corner {
        println!("The kit's table is at corner {}; the kit bench compares nothing at {corner}.", project.spec.kit.corner);
        return Ok(());
    }
    let arc = kit::kit_arc(&project)?;
    let run = runs.iter().find(|r| r.corner.name == corner).ok_or_else(|| fail!("own corner lost"))?;
    let own = kit::compare(&project, run, &arc, executable)?;

    // Plain cut beside it
    let mut plain_project = project.clone();
    plain_project.spec = project.spec.clone().with_source(netlist::Source::Plain);
    let cell = &plain_project.spec.cell;
    let plain_netlist = folder.join("plain").join(format!("{}.spice", cell.name));
    netlist::build(cell.source, &cell.kit, &cell.name, &project.cache, &plain_netlist).map_err(|e| fail!("netlist step: {e}"))?;
    let plain_run = CornerRun { netlist: fs::canonicalize(&plain_netlist)?, folder: folder.join("plain").join(&corner), ..run.clone() };
    let plain = kit::compare(&plain_project, &plain_run, &arc, executable)?;

    let own_bound = project.spec.kit.bound(own.source);
    let plain_bound = project.spec.kit.bound(plain.source);
    println!("{}", report::kit_report(&arc, &[(&own, own_bound), (&plain, plain_bound)]));
    let figure = |name: &str, value: f64| figures::Figure { name: name.to_string(), value };
    figures::print_figures(&[
        figure("median_error_pct", own.summary.median * 1e2),
        figure("worst_error_pct", own.summary.worst.1 * 1e2),
        figure("points", own.points.len() as f64),
        figure("plain_median_error_pct", plain.summary.median * 1e2),
        figure("plain_worst_error_pct", plain.summary.worst.1 * 1e2),
    ]);
    Ok(())
}
