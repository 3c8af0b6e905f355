// ---------------------------------------------------------------------------
// flow/vt.rs
// V-t and [Ramp] runs to their settled level
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use crate::config::{Corner, Spec};
use crate::deck;
use crate::error::Result;
use crate::extract::iv::{self, State};
use crate::extract::restart::{self, Nets};
use crate::extract::vt::{self, SettleRule, Trace, Verdict};
use crate::fail;
use crate::ibis::{self, Edge, Ramp, WaveformRow, WaveformTable};
use crate::ngspice::{Analysis, Until};
use crate::ngspice::worker::{self, Outcome, Task};
use crate::loads::Hold;
use crate::project::{self, CornerData, CornerRun, Part, Project, Settled, Transient};

// ---- Analyses --------------------------------------------------------------

pub fn settle_rule(spec: &Spec) -> SettleRule {
    let t = &spec.transient;
    SettleRule {
        tolerance: t.settle_tolerance,
        probe_stop: t.probe_stop,
        doubling_limit: t.doubling_limit,
        stop_quantum: t.stop_quantum,
        stop_margin: t.stop_margin,
    }
}

/// Operating points of a transient's start and final states into its load,
/// named {name}_start and {name}_level.
pub fn level_analyses(project: &Project, corner: &Corner, transient: Transient) -> Result<[Analysis; 2]> {
    let spec = &project.spec;
    let termination = transient.termination(spec, corner.vdd()?)?;
    let hold = Hold::Resistor { ohms: transient.ohms(spec), termination };
    let name = transient.name(spec);
    let (final_state, start_state) = transient.states();
    Ok([
        project.operating_point(&format!("{name}_start"), corner, start_state, hold)?,
        project.operating_point(&format!("{name}_level"), corner, final_state, hold)?,
    ])
}

/// A transient from decks/vt.ctl or decks/ramp.ctl, OUT stepped from
/// `from` to the final state's level at time zero.
fn transient_analysis(project: &Project, corner: &Corner, transient: Transient, from: State, stop: f64, tmax: f64) -> Result<Analysis> {
    let spec = &project.spec;
    let levels = project.levels(corner)?;
    let (final_state, _) = transient.states();
    let (oe_n, out_end) = iv::state_levels(final_state, &levels);
    let (_, out_start) = iv::state_levels(from, &levels);
    let termination = transient.termination(spec, corner.vdd()?)?;
    let ohms = transient.ohms(spec);
    let mut pairs = vec![
        ("oe_n", oe_n),
        ("out_start", out_start),
        ("out_end", out_end),
        ("edge_time", spec.transient.edge_time),
        ("tmax", tmax),
        ("stop", stop),
    ];
    let template = match transient.fixture {
        Some(_) => {
            pairs.extend([("r_fixture", ohms), ("c_fixture", spec.fixture.c_fixture.max(1e-21)), ("v_fixture", termination)]);
            "vt"
        }
        None => {
            pairs.extend([("r_load", ohms), ("termination", termination)]);
            "ramp"
        }
    };
    let (alters, line) =
        deck::control(project.control(template)?, &deck::values(&pairs)).map_err(|e| fail!("decks/{template}.ctl: {e}"))?;
    Ok(Analysis::new(&transient.name(spec), alters, line, &["time", "v(pad)"], None))
}

/// The whole run as one transient at one step to its stop, as the tmax
/// study and the restart's second simulation take it.
pub fn single_analysis(project: &Project, corner: &Corner, transient: Transient, stop: f64, tmax: f64) -> Result<Analysis> {
    transient_analysis(project, corner, transient, transient.states().1, stop, tmax)
}

/// The fine part: the option set's tmax, halted edge_margin after the pad
/// passes the edge level, keeping the held nets' voltages at its restart
/// point.
pub fn fine_analysis(project: &Project, corner: &Corner, transient: Transient, start: f64, level: f64, held: &[String]) -> Result<Analysis> {
    let t = &project.spec.transient;
    let mut analysis = single_analysis(project, corner, transient, t.probe_stop, project.options.tmax)?;
    analysis.until = Some(Until { vector: "v(pad)".into(), rising: level > start, level: vt::edge_level(start, level), margin: t.edge_margin });
    analysis.last = held.to_vec();
    analysis.restart = Some(t.seam_overlap);
    Ok(analysis)
}

/// A continuation of `span` seconds at tail_tmax, OUT at its final level
/// from time zero. Refused where a closed load keeps history.
pub fn continuation_analysis(project: &Project, corner: &Corner, transient: Transient, span: f64, held: &[String]) -> Result<Analysis> {
    let mut analysis = transient_analysis(project, corner, transient, transient.states().0, span, project.options.tail_tmax)?;
    restart::refuse_history(&analysis.alters).map_err(|e| e.context(format!("{} at {}", analysis.name, corner.name)))?;
    analysis.last = held.to_vec();
    analysis.restart = Some(project.spec.transient.seam_overlap);
    Ok(analysis)
}

/// The start and final levels of a transient from a worker's results.
pub fn read_levels(outcome: &Outcome, project: &Project, transient: Transient) -> Result<(f64, f64)> {
    let name = transient.name(&project.spec);
    let start = iv::single(outcome.vectors(&format!("{name}_start"))?, "v(pad)")?;
    let level = iv::single(outcome.vectors(&format!("{name}_level"))?, "v(pad)")?;
    Ok((start, level))
}

/// The pad trace of a transient from a worker's results.
pub fn read_trace(outcome: &Outcome, name: &str) -> Result<Trace> {
    read_trace_of(outcome, name, "v(pad)")
}

/// One node's trace of a transient from a worker's results.
pub fn read_trace_of(outcome: &Outcome, name: &str, vector: &str) -> Result<Trace> {
    vt::trace_of(outcome.vectors(name)?, vector)
}

/// The held nets' voltages at a part's restart point.
pub fn read_voltages(outcome: &Outcome, name: &str, held: &[String]) -> Result<BTreeMap<String, f64>> {
    let vectors = outcome.vectors(name)?;
    held.iter().map(|net| Ok((net.clone(), iv::single(vectors, net)?))).collect()
}

/// Time of a part's restart point, the accepted point nearest seam_overlap
/// before its end, as the session picked it.
pub fn restart_time(trace: &Trace, overlap: f64) -> Result<f64> {
    let index = crate::ngspice::restart_index(&trace.time, overlap).ok_or_else(|| fail!("a part has no restart point"))?;
    Ok(trace.time[index])
}

// ---- Settling loop ---------------------------------------------------------

/// One run on its way to its settled level.
struct Open {
    corner: usize,
    kind: usize,
    start: f64,
    level: f64,
    trace: Trace,
    voltages: BTreeMap<String, f64>,
    /// Run time of the point the voltages are from.
    restart: f64,
    rounds: Vec<(f64, f64)>,
    parts: Vec<Part>,
    /// Analyses that the cache did not serve.
    simulated: usize,
    /// Where the next continuation stops, and the judging round it makes.
    stop: f64,
    round: usize,
}

impl Open {
    fn settled(self, transient: Transient) -> Settled {
        let seconds = self.parts.iter().map(|p| p.seconds).sum();
        Settled {
            transient,
            trace: self.trace,
            start: self.start,
            level: self.level,
            rounds: self.rounds,
            parts: self.parts,
            voltages: self.voltages,
            restart: self.restart,
            seconds,
            simulated: self.simulated,
        }
    }

    /// A settled run taken up again to a later stop.
    fn reopened(corner: usize, kind: usize, settled: &Settled, stop: f64) -> Open {
        Open {
            corner,
            kind,
            start: settled.start,
            level: settled.level,
            trace: settled.trace.clone(),
            voltages: settled.voltages.clone(),
            restart: settled.restart,
            rounds: settled.rounds.clone(),
            parts: settled.parts.clone(),
            simulated: settled.simulated,
            stop,
            round: settled.rounds.len(),
        }
    }
}

fn part_of(outcome: &Outcome, name: &str, start: f64, trace: &Trace, step: f64, seam: Option<f64>) -> Part {
    let done = outcome.result.analyses.iter().filter(|d| d.name == name);
    Part {
        start,
        end: start + trace.end(),
        step,
        points: trace.time.len(),
        seam,
        seconds: done.clone().map(|d| d.seconds).sum(),
        simulated: done.clone().any(|d| !d.hit),
    }
}

/// Runs every corner's transients until each has settled. The level
/// operating points of a corner share one worker, and so do its fine
/// parts, so the session deck is parsed once for each; every continuation
/// loads a deck of its own with its .ic lines. The first continuation runs
/// to probe_stop, and its tail sets the next stop; past that the stop
/// doubles, and a run still short after the last doubling fails. A waveform
/// run that settled before another corner's is then continued to the
/// latest stop of its table.
pub fn settle_transients(project: &Project, runs: &[CornerRun], executable: &Path) -> Result<Vec<Vec<Settled>>> {
    let spec = &project.spec;
    let rule = settle_rule(spec);
    let kinds = Transient::all(spec);
    let nets: Vec<Nets> = runs.iter().map(|run| project.session_nets(run)).collect::<Result<_>>()?;
    let held: Vec<Vec<String>> = nets.iter().map(Nets::held).collect();

    // Levels
    let mut tasks = Vec::new();
    for run in runs {
        let mut analyses = Vec::new();
        for &transient in &kinds {
            analyses.extend(level_analyses(project, &run.corner, transient)?);
        }
        let task = project::corner_task(project, run, 0, analyses)?;
        tasks.push(Task { label: format!("{} levels", run.corner.name), folder: run.folder.join("transient/levels"), ..task });
    }
    let mut levels = Vec::new();
    let mut level_misses = Vec::new();
    for (run, outcome) in runs.iter().zip(worker::run_tasks(executable, &tasks, worker::cores())) {
        let outcome = outcome.map_err(|e| e.context(format!("transient levels at {}", run.corner.name)))?;
        levels.push(kinds.iter().map(|&t| read_levels(&outcome, project, t)).collect::<Result<Vec<_>>>()?);
        let misses = |t: &Transient| {
            let name = t.name(spec);
            outcome.result.analyses.iter().filter(|d| !d.hit && (d.name == format!("{name}_start") || d.name == format!("{name}_level"))).count()
        };
        level_misses.push(kinds.iter().map(misses).collect::<Vec<_>>());
    }

    // Fine parts
    let mut tasks = Vec::new();
    for (c, run) in runs.iter().enumerate() {
        let mut analyses = Vec::new();
        for (k, &transient) in kinds.iter().enumerate() {
            let (start, level) = levels[c][k];
            analyses.push(fine_analysis(project, &run.corner, transient, start, level, &held[c])?);
        }
        let task = project::corner_task(project, run, 0, analyses)?;
        tasks.push(Task { label: format!("{} fine parts", run.corner.name), folder: run.folder.join("transient/fine"), ..task });
    }
    let mut open = Vec::new();
    let mut done: Vec<Vec<Option<Settled>>> = runs.iter().map(|_| kinds.iter().map(|_| None).collect()).collect();
    for (c, (run, outcome)) in runs.iter().zip(worker::run_tasks(executable, &tasks, worker::cores())).enumerate() {
        let outcome = outcome.map_err(|e| e.context(format!("fine parts at {}", run.corner.name)))?;
        for (k, &transient) in kinds.iter().enumerate() {
            let name = transient.name(spec);
            let context = format!("{name} at {}", run.corner.name);
            let (start, level) = levels[c][k];
            let trace = read_trace(&outcome, &name).map_err(|e| e.context(&context))?;
            vt::check_edge(&trace, start, level, spec.transient.edge_margin).map_err(|e| e.context(&context))?;
            let voltages = read_voltages(&outcome, &name, &held[c]).map_err(|e| e.context(&context))?;
            let restart = restart_time(&trace, spec.transient.seam_overlap).map_err(|e| e.context(&context))?;
            let part = part_of(&outcome, &name, 0.0, &trace, project.options.tmax, None);
            let simulated = level_misses[c][k] + usize::from(part.simulated);
            let run = Open {
                corner: c,
                kind: k,
                start,
                level,
                trace,
                voltages,
                restart,
                rounds: Vec::new(),
                parts: vec![part],
                simulated,
                stop: rule.probe_stop,
                round: 0,
            };
            // A fine part that reached the probe's stop is judged as it is
            if run.trace.end() >= rule.probe_stop {
                judge_into(run, &rule, &kinds, &mut open, &mut done, &context)?;
            } else {
                open.push(run);
            }
        }
    }

    // Continuations
    while !open.is_empty() {
        for run in continue_runs(project, runs, executable, &kinds, &nets, &held, std::mem::take(&mut open))? {
            let context = format!("{} at {}", kinds[run.kind].name(spec), runs[run.corner].corner.name);
            judge_into(run, &rule, &kinds, &mut open, &mut done, &context)?;
        }
    }

    // Waveform columns to their table's last row (design review T4)
    let mut done: Vec<Vec<Settled>> = done
        .into_iter()
        .map(|corner| corner.into_iter().map(|s| s.ok_or_else(|| fail!("a transient was never run"))).collect())
        .collect::<Result<_>>()?;
    let mut short = Vec::new();
    for k in (0..kinds.len()).filter(|&k| kinds[k].fixture.is_some()) {
        let longest = done.iter().map(|corner| corner[k].trace.end()).fold(f64::NEG_INFINITY, f64::max);
        for (c, corner) in done.iter().enumerate() {
            if corner[k].trace.end() < longest {
                short.push(Open::reopened(c, k, &corner[k], longest));
            }
        }
    }
    for mut run in continue_runs(project, runs, executable, &kinds, &nets, &held, short)? {
        let context = format!("{} at {}", kinds[run.kind].name(spec), runs[run.corner].corner.name);
        vt::judge_last_row(&run.trace, run.level, run.stop, &rule).map_err(|e| e.context(&context))?;
        run.rounds.push((run.trace.end(), vt::settle_error(&run.trace, run.level)));
        let (c, k) = (run.corner, run.kind);
        done[c][k] = run.settled(kinds[k]);
    }
    Ok(done)
}

/// Records a judged round and either settles the run or queues its next
/// continuation.
fn judge_into(mut run: Open, rule: &SettleRule, kinds: &[Transient], open: &mut Vec<Open>, done: &mut [Vec<Option<Settled>>], context: &str) -> Result<()> {
    run.rounds.push((run.trace.end(), vt::settle_error(&run.trace, run.level)));
    match vt::judge(&run.trace, run.level, rule, run.round).map_err(|e| e.context(context))? {
        Verdict::Settled => {
            let (c, k) = (run.corner, run.kind);
            done[c][k] = Some(run.settled(kinds[k]));
        }
        Verdict::Rerun(stop) => {
            run.stop = stop;
            run.round += 1;
            open.push(run);
        }
    }
    Ok(())
}

/// Continues each run from its restart point to its stop, each in a worker
/// of its own, longest first, and judges the seam over the overlap.
fn continue_runs(
    project: &Project,
    runs: &[CornerRun],
    executable: &Path,
    kinds: &[Transient],
    nets: &[Nets],
    held: &[Vec<String>],
    mut list: Vec<Open>,
) -> Result<Vec<Open>> {
    let spec = &project.spec;
    let overlap = spec.transient.seam_overlap;
    list.sort_by(|a, b| (b.stop - b.restart).total_cmp(&(a.stop - a.restart)));
    let mut tasks = Vec::new();
    for run in &list {
        let corner = &runs[run.corner];
        let transient = kinds[run.kind];
        let name = transient.name(spec);
        let analysis = continuation_analysis(project, &corner.corner, transient, run.stop - run.restart, &held[run.corner])?;
        let ic = restart::ic_lines(&nets[run.corner], &run.voltages).map_err(|e| e.context(format!("{name} at {}", corner.corner.name)))?;
        let folder = corner.folder.join(format!("transient/{name}_part{}", run.parts.len()));
        let task = project::restart_task(project, corner, &folder, &ic, analysis)?;
        tasks.push(Task { label: format!("{} {name} to {:.0} ns", corner.corner.name, run.stop * 1e9), ..task });
    }
    let limit = spec.transient.seam_share * spec.transient.settle_tolerance;
    let mut continued = Vec::new();
    for (mut run, outcome) in list.into_iter().zip(worker::run_tasks(executable, &tasks, worker::cores())) {
        let name = kinds[run.kind].name(spec);
        let context = format!("{name} at {} from {:.3} ns", runs[run.corner].corner.name, run.restart * 1e9);
        let outcome = outcome.map_err(|e| e.context(&context))?;
        let piece = read_trace(&outcome, &name).map_err(|e| e.context(&context))?;
        let seam = vt::seam(&run.trace, run.restart, &piece, limit).map_err(|e| e.context(format!("seam of {context}")))?;
        let mut part = part_of(&outcome, &name, run.restart, &piece, project.options.tail_tmax, Some(seam));
        let mut trace = vt::stitch(&run.trace, run.restart, &piece).map_err(|e| e.context(&context))?;
        // Put the end on the stop itself, which the shift by the restart time
        // misses by a rounding, so that equal stops compare equal
        if let Some(last) = trace.time.last_mut() {
            if (*last - run.stop).abs() <= 1e-6 * project.options.tail_tmax {
                *last = run.stop;
            }
        }
        part.end = trace.end();
        run.simulated += usize::from(part.simulated);
        run.parts.push(part);
        run.voltages = read_voltages(&outcome, &name, &held[run.corner]).map_err(|e| e.context(&context))?;
        run.restart += restart_time(&piece, overlap).map_err(|e| e.context(&context))?;
        run.trace = trace;
        continued.push(run);
    }
    Ok(continued)
}

// ---- Waveform tables and [Ramp] --------------------------------------------

/// The settled run of one transient at every corner, in the runs' order.
fn settled_of<'a>(data: &'a [CornerData], transient: Transient) -> Result<Vec<&'a Settled>> {
    data.iter()
        .map(|d| d.transients.iter().find(|s| s.transient == transient).ok_or_else(|| fail!("no settled run of {transient:?}")))
        .collect()
}

/// The four waveform tables, rows chosen on one time column for the three
/// corners so that straight lines between rows stay within the row error
/// share of each corner's own swing.
pub fn waveform_tables(project: &Project, runs: &[CornerRun], data: &[CornerData]) -> Result<Vec<WaveformTable>> {
    let spec = &project.spec;
    let mut tables = Vec::new();
    for transient in Transient::all(spec).into_iter().filter(|t| t.fixture.is_some()) {
        let settled = settled_of(data, transient)?;
        let traces: Vec<&Trace> = settled.iter().map(|s| &s.trace).collect();
        // Select a thousandth inside the row error, room for the writer's
        // seven-digit rounding of times and voltages
        let errors: Vec<f64> = traces.iter().map(|t| 0.999 * spec.transient.row_error_share * vt::swing(t).abs()).collect();
        let name = transient.name(spec);
        let rows = vt::select_rows(&traces, &errors, ibis::writer::WAVEFORM_TABLE_ROWS).map_err(|e| e.context(format!("table {name}")))?;
        let rows = rows
            .into_iter()
            .map(|(time, values)| {
                let voltage = project::triple(runs, |i| Ok(values[i]))?;
                Ok(WaveformRow { time, voltage })
            })
            .collect::<Result<Vec<_>>>()?;
        tables.push(WaveformTable {
            edge: transient.edge,
            r_fixture: spec.fixture.r_fixture,
            v_fixture: project::triple(runs, |i| transient.termination(spec, runs[i].corner.vdd()?))?,
            c_fixture: Some(spec.fixture.c_fixture),
            l_fixture: Some(spec.fixture.l_fixture),
            rows,
        });
    }
    Ok(tables)
}

/// [Ramp] from the two runs into R_load, 20% to 80% of each one's own swing.
pub fn ramp(project: &Project, runs: &[CornerRun], data: &[CornerData]) -> Result<Ramp> {
    let spec = &project.spec;
    let mut ramp = Ramp { rising: [None; 3], falling: [None; 3], r_load: Some(spec.fixture.r_load) };
    for transient in Transient::all(spec).into_iter().filter(|t| t.fixture.is_none()) {
        for (run, settled) in runs.iter().zip(settled_of(data, transient)?) {
            let slope = vt::ramp(&settled.trace).map_err(|e| e.context(format!("{} at {}", transient.name(spec), run.corner.name)))?;
            match transient.edge {
                Edge::Rising => ramp.rising[run.column.index()] = Some(slope),
                Edge::Falling => ramp.falling[run.column.index()] = Some(slope),
            }
        }
    }
    Ok(ramp)
}
