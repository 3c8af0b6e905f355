// ---------------------------------------------------------------------------
// flow/mod.rs
// Main job and sign-off bench, stage by stage
// ---------------------------------------------------------------------------

pub mod build;
pub mod dc;
pub mod iv;
pub mod kit;
pub mod playback;
pub mod vt;

use std::fs;
use std::path::{Path, PathBuf};
use std::time::Instant;

use crate::cache::Cache;
use crate::config::{Corner, Gate};
use crate::error::Result;
use crate::fail;
use crate::figures;
use crate::netlist;
use crate::correlate::liberty::Arc;
use crate::ibis::Column;
use crate::left_out::{self, Outcome};
use crate::project::{self, CornerData, CornerRun, KitResult, Project};
use crate::report;

use build::Built;
use kit::KitCase;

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

/// The extracted or plain netlist at every kit corner, each against its
/// own library, with the gate outcome of each corner's median.
fn kit_comparison(project: &Project, out: &Path, netlist: &Path, executable: &Path) -> Result<(Vec<(Arc, KitResult)>, Vec<Outcome>)> {
    let mut runs = Vec::new();
    let mut arcs = Vec::new();
    for kit in &project.kit_corners {
        runs.push(project::kit_run(project, kit, &out.join("run").join(&kit.corner.name), netlist)?);
        arcs.push(kit::kit_arc(project, kit)?);
    }
    let cases: Vec<KitCase> = runs.iter().zip(&arcs).map(|(run, arc)| KitCase { project, run, arc }).collect();
    let results = kit::compare(&cases, executable)?;
    let bound = project.spec.kit.bound(project.spec.cell.source);
    let outcomes = project
        .kit_corners
        .iter()
        .zip(&results)
        .map(|(kit, result)| Outcome {
            gate:   Gate::KitMedian,
            column: kit.column,
            at:     kit.corner.name.clone(),
            figure: result.summary.median * 1e2,
            bound:  bound * 1e2,
        })
        .collect();
    Ok((arcs.into_iter().zip(results).collect(), outcomes))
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
        let comparison = scope.spawn(|| kit_comparison(&project, &out, &netlist, executable));
        let data = extract(&project, &runs, executable);
        (data, comparison.join())
    });
    let data = data?;
    let (kit_results, outcomes) = comparison.map_err(|_| fail!("the kit runs' thread panicked"))??;
    let bound = project.spec.kit.bound(project.spec.cell.source);
    let cases: Vec<(&Arc, &KitResult, f64)> = kit_results.iter().map(|(arc, result)| (arc, result, bound)).collect();
    let kit_text = report::kit_report(&cases);
    let left_out = &project.spec.model.left_out;
    let written_text = report::written_report(left_out, &outcomes);
    if let Err(error) = left_out::judge(left_out, &outcomes) {
        println!("{kit_text}{written_text}");
        return Err(error.context("no model is written"));
    }
    let built = build_model(&project, &runs, &data)?;
    let path = out.join("ibis").join(&project.spec.cell.file);
    let written = build::write_ibis(&built, &path, &left_out::columns(left_out)?)?;
    let corners: Vec<(&CornerRun, &CornerData)> = runs.iter().zip(&data).collect();
    let dc_points = dc::play_dc(&project, &written.complete.1, &corners, executable)?;
    let own_runs: Vec<&CornerRun> = runs.iter().collect();
    let fixtures = playback::every_edge(playback::play_fixtures(&project, &written.complete.1, &own_runs, executable)?)?;
    let mut columns = Vec::new();
    for (((run, d), points), played) in runs.iter().zip(&data).zip(&dc_points).zip(&fixtures) {
        let (text, parsed) = written.of(run.column);
        let mut column = figures::column_figures(&project.spec, text, parsed, run, d)?;
        column.extend(figures::transient_figures(&project.spec, parsed, run, d)?);
        column.extend(figures::dc_figures(&project.spec, points)?.0);
        column.extend(figures::fixture_figures(&project.spec, played)?);
        columns.push(column);
    }
    let cache_bytes = Cache::new(project.cache.clone()).size_bytes()?;
    let seconds = start.elapsed().as_secs_f64();
    let mut report = report::model_report(&project.spec, &project.options, &runs, &data, columns, &dc_points, seconds, cache_bytes)?;
    report.push_str(&report::fixture_report(&project.spec, &fixtures)?);
    fs::create_dir_all(out.join("reports"))?;
    let plots = crate::plot::edge_plots(&out.join("reports"), &fixtures)?;
    report.push_str(&format!(
        "\nEach table and its played-back run, with Ku and Kd, over the fine stretch of the solve, beside this report: {}.\n",
        plots.join(", ")
    ));
    report.push_str(&written_text);
    report.push_str(&kit_text);
    let report_path = out.join("reports/model.md");
    fs::write(&report_path, &report)?;
    println!("{report}");
    println!("wrote {}", written.path.display());
    if !written.left_out.is_empty() {
        println!("wrote {} with every column, for the left-out columns' figures; it is not released", written.complete_path.display());
    }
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

/// What signoff hands a bench: its corner, header, netlist and folder.
struct SignoffVariables {
    corner:  String,
    header:  PathBuf,
    netlist: PathBuf,
    folder:  PathBuf,
    vdd:     String,
    temp:    String,
}

fn signoff_variables(bench: &str) -> Result<SignoffVariables> {
    let env = |name: &str| std::env::var(name).map_err(|_| fail!("{name} is not set; the {bench} bench runs under signoff"));
    Ok(SignoffVariables {
        corner:  env("SIGNOFF_CORNER")?,
        header:  PathBuf::from(env("SIGNOFF_HEADER")?),
        netlist: PathBuf::from(env("SIGNOFF_NETLIST")?),
        folder:  PathBuf::from(env("SIGNOFF_DIR")?),
        vdd:     env("SIGNOFF_VDD")?,
        temp:    env("SIGNOFF_TEMP")?,
    })
}

impl SignoffVariables {
    /// signoff's supply and temperature must be the corner file's.
    fn check(&self, own: &Corner) -> Result<()> {
        for (variable, text, value) in [("SIGNOFF_VDD", &self.vdd, own.vdd()?), ("SIGNOFF_TEMP", &self.temp, own.temp()?)] {
            let given: f64 = text.parse().map_err(|_| fail!("{variable} is not a number"))?;
            if (given - value).abs() > 1e-9 {
                return Err(fail!("{variable} = {given} differs from corner {}'s {value}", own.name));
            }
        }
        Ok(())
    }
}

/// The embedded default that every sign-off bench reads, its kit served.
fn bench_project(root: &Path) -> Result<Project> {
    let project = Project::load(root, Path::new("corners/sky130.toml"), Path::new("specs/sky130_gpiov2.toml"), Path::new("options/default.toml"))?;
    crate::kit_files::served(&project.spec.cell.kit).map_err(|e| fail!("{e}"))?;
    Ok(project)
}

fn bench_runs(root: &Path, bench: &str) -> Result<BenchRuns> {
    let project = bench_project(root)?;
    let signoff = signoff_variables(bench)?;
    let corner_name = signoff.corner.clone();
    let own = project
        .corners
        .iter()
        .find(|c| c.name == corner_name)
        .ok_or_else(|| fail!("corner {corner_name} is not in the corner file"))?;
    signoff.check(own)?;
    let mut runs = Vec::new();
    for corner in &project.corners {
        let run_folder = signoff.folder.join(&corner.name);
        if corner.name == corner_name {
            fs::create_dir_all(&run_folder)?;
            let column = project::column_of(corner)?;
            runs.push(CornerRun { corner: corner.clone(), column, header: signoff.header.clone(), netlist: signoff.netlist.clone(), folder: run_folder });
        } else {
            runs.push(project::own_run(&project, corner, &run_folder, &signoff.netlist)?);
        }
    }
    Ok(BenchRuns { project, corner: corner_name, folder: signoff.folder, runs })
}

/// A sign-off bench's model: the three-corner file assembled through the
/// cache in $SIGNOFF_DIR and read back, with the index of its own corner.
struct BenchModel {
    project: Project,
    corner:  String,
    runs:    Vec<CornerRun>,
    data:    Vec<CornerData>,
    written: build::Written,
    index:   usize,
}

fn bench_model(root: &Path, executable: &Path, bench: &str) -> Result<BenchModel> {
    let BenchRuns { project, corner, folder, runs } = bench_runs(root, bench)?;
    let data = extract(&project, &runs, executable)?;
    let built = build_model(&project, &runs, &data)?;
    let written = build::write_ibis(&built, &folder.join(&project.spec.cell.file), &left_out::columns(&project.spec.model.left_out)?)?;
    let index = runs.iter().position(|r| r.corner.name == corner).ok_or_else(|| fail!("own corner lost"))?;
    if written.left_out.contains(&runs[index].column) {
        println!("The {corner} column is left out of the released file; its figures come from the complete file.");
    }
    Ok(BenchModel { project, corner, runs, data, written, index })
}

/// `runway-ibis model`: the sign-off bench at $SIGNOFF_CORNER. It assembles
/// the three-corner file through the cache and prints its own column's
/// I-V, V-t and DC playback figures.
pub fn run_bench(root: &Path, executable: &Path) -> Result<()> {
    let BenchModel { project, corner, runs, data, written, index } = bench_model(root, executable, "model")?;
    let (run, own) = (&runs[index], &data[index]);
    let (text, parsed) = written.of(run.column);
    let mut column = figures::column_figures(&project.spec, text, parsed, run, own)?;
    column.extend(figures::transient_figures(&project.spec, parsed, run, own)?);
    let points = dc::play_dc(&project, &written.complete.1, &[(run, own)], executable)?
        .pop()
        .ok_or_else(|| fail!("DC playback gave no result at {corner}"))?;
    let (dc, summary) = figures::dc_figures(&project.spec, &points)?;
    column.extend(dc);
    for (name, error) in &summary.misses {
        eprintln!("DC level past its bound at {corner}: {name}, {:.2} mV", error * 1e3);
    }
    figures::print_figures(&column);
    Ok(())
}

/// `runway-ibis fixture`: the sign-off bench of the fixture playback at
/// $SIGNOFF_CORNER. It solves Ku and Kd of its own column from the parsed
/// file and plays each waveform table back into its own fixture. It is a
/// bench of its own, since a fault that stops the solve fails this command
/// and leaves the `model` bench's rows measured.
pub fn run_fixture_bench(root: &Path, executable: &Path) -> Result<()> {
    let BenchModel { project, corner, runs, written, index, .. } = bench_model(root, executable, "fixture")?;
    let results = playback::play_fixtures(&project, &written.complete.1, &[&runs[index]], executable)?;
    let mut played = Vec::new();
    let mut failures = Vec::new();
    for result in results.into_iter().flatten() {
        match result {
            Ok(edge) => played.push(edge),
            Err(error) => failures.push(error.message),
        }
    }
    // A figure that cannot be computed fails the bench, and no figure is
    // printed. signoff reads a missing figure as a failed row, and its
    // faults check would count that row as a fault caught with nothing
    // measured.
    if !failures.is_empty() {
        return Err(fail!("{} of the fixture playback's edges gave no figures at {corner}: {}", failures.len(), failures.join("; ")));
    }
    let column = figures::fixture_figures(&project.spec, &played)?;
    eprint!("{}", report::fixture_report(&project.spec, &[played])?);
    figures::print_figures(&column);
    Ok(())
}

/// `runway-ibis kit`: the sign-off bench against the kit's tables, at a
/// corner of the kit's corner file. It runs signoff's netlist and, at the
/// kit corner of typ's process, the plain cut beside it, and prints each
/// point, the worst and the median error.
pub fn run_kit_bench(root: &Path, executable: &Path) -> Result<()> {
    let project = bench_project(root)?;
    let signoff = signoff_variables("kit")?;
    let kit = project
        .kit_corners
        .iter()
        .find(|k| k.corner.name == signoff.corner)
        .ok_or_else(|| fail!("corner {} is not in the kit's corner file {}", signoff.corner, project.spec.kit.corners))?;
    signoff.check(&kit.corner)?;
    let folder = signoff.folder.join(&signoff.corner);
    fs::create_dir_all(&folder)?;
    let run = CornerRun { corner: kit.corner.clone(), column: kit.column, header: signoff.header.clone(), netlist: signoff.netlist.clone(), folder: folder.clone() };
    let arc = kit::kit_arc(&project, kit)?;
    let mut cases = vec![KitCase { project: &project, run: &run, arc: &arc }];

    // Plain cut beside it at typ's process
    let mut plain_project = project.clone();
    plain_project.spec = project.spec.clone().with_source(netlist::Source::Plain);
    let plain_run = if kit.column == Column::Typ {
        let cell = &plain_project.spec.cell;
        let plain_netlist = signoff.folder.join("plain").join(format!("{}.spice", cell.name));
        netlist::build(cell.source, &cell.kit, &cell.name, &project.cache, &plain_netlist).map_err(|e| fail!("netlist step: {e}"))?;
        Some(CornerRun { netlist: fs::canonicalize(&plain_netlist)?, folder: signoff.folder.join("plain").join(&signoff.corner), ..run.clone() })
    } else {
        None
    };
    if let Some(plain_run) = &plain_run {
        cases.push(KitCase { project: &plain_project, run: plain_run, arc: &arc });
    }
    let results = kit::compare(&cases, executable)?;
    let rows: Vec<(&Arc, &KitResult, f64)> = results.iter().map(|r| (&arc, r, project.spec.kit.bound(r.source))).collect();
    println!("{}", report::kit_report(&rows));
    let figure = |name: &str, value: f64| figures::Figure { name: name.to_string(), value };
    let own = &results[0];
    let mut printed = vec![
        figure("median_error_pct", own.summary.median * 1e2),
        figure("worst_error_pct", own.summary.worst.1 * 1e2),
        figure("points", own.points.len() as f64),
    ];
    if let Some(plain) = results.get(1) {
        printed.push(figure("plain_median_error_pct", plain.summary.median * 1e2));
        printed.push(figure("plain_worst_error_pct", plain.summary.worst.1 * 1e2));
    }
    figures::print_figures(&printed);
    Ok(())
}
