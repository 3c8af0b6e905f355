// ---------------------------------------------------------------------------
// flow/vt.rs
// V-t and [Ramp] runs to their settled level
// ---------------------------------------------------------------------------

use std::path::Path;

use crate::config::{Corner, Spec};
use crate::deck;
use crate::error::Result;
use crate::extract::iv;
use crate::extract::vt::{self, SettleRule, Trace, Verdict};
use crate::fail;
use crate::ibis::{self, Edge, Ramp, WaveformRow, WaveformTable};
use crate::ngspice::Analysis;
use crate::ngspice::worker::{self, Outcome, Task};
use crate::playback::Hold;
use crate::project::{self, CornerData, CornerRun, Project, Settled, Transient};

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

/// The operating point that judges a transient, and the transient itself,
/// from decks/vt.ctl or decks/ramp.ctl.
pub fn transient_analyses(project: &Project, corner: &Corner, transient: Transient, stop: f64, tmax: f64) -> Result<[Analysis; 2]> {
    let spec = &project.spec;
    let vdd = corner.vdd()?;
    let levels = project.levels(corner)?;
    let (final_state, start_state) = transient.states();
    let (oe_n, out_end) = iv::state_levels(final_state, &levels);
    let (_, out_start) = iv::state_levels(start_state, &levels);
    let termination = transient.termination(spec, vdd)?;
    let ohms = transient.ohms(spec);
    let name = transient.name(spec);
    let level = project.operating_point(&format!("{name}_level"), corner, final_state, Hold::Resistor { ohms, termination })?;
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
    let run = Analysis { name, alters, line, save: vec!["time".into(), "v(pad)".into()], points: None };
    Ok([level, run])
}

/// Reads a transient's trace and its judging level from a worker's results.
pub fn read_transient(outcome: &Outcome, project: &Project, transient: Transient) -> Result<(Trace, f64)> {
    let name = transient.name(&project.spec);
    let level = iv::single(outcome.vectors(&format!("{name}_level"))?, "v(pad)")?;
    let vectors = outcome.vectors(&name)?;
    let trace = Trace::new(iv::real(vectors, "time")?.to_vec(), iv::real(vectors, "v(pad)")?.to_vec())?;
    Ok((trace, level))
}

// ---- Settling loop ---------------------------------------------------------

/// Runs every corner's transients until each has settled. The probes of a
/// corner share one worker, so its session deck is parsed once for all six;
/// every later round gives each run a worker of its own, since a long run
/// costs far more than the parse. The probe's measured tail sets each run's
/// next stop; past it the stop doubles, and a run still short after the last
/// doubling fails.
pub fn settle_transients(project: &Project, runs: &[CornerRun], executable: &Path) -> Result<Vec<Vec<Settled>>> {
    let rule = settle_rule(&project.spec);
    let kinds = Transient::all(&project.spec);
    let tmax = project.options.tmax;
    let mut done: Vec<Vec<Option<Settled>>> = runs.iter().map(|_| kinds.iter().map(|_| None).collect()).collect();
    let mut spent = vec![vec![0.0; kinds.len()]; runs.len()];
    let mut pending: Vec<(usize, usize, f64, Vec<(f64, f64)>)> =
        (0..runs.len()).flat_map(|c| (0..kinds.len()).map(move |k| (c, k, rule.probe_stop, Vec::new()))).collect();
    for round in 0.. {
        if pending.is_empty() {
            break;
        }
        // Longest runs first, so that the last worker to finish started early
        pending.sort_by(|a, b| b.2.total_cmp(&a.2));
        let mut groups: Vec<Vec<usize>> = Vec::new();
        for (index, (c, _, _, _)) in pending.iter().enumerate() {
            match groups.iter_mut().find(|g| round == 0 && pending[g[0]].0 == *c) {
                Some(group) => group.push(index),
                None => groups.push(vec![index]),
            }
        }
        let mut tasks = Vec::new();
        for group in &groups {
            let run = &runs[pending[group[0]].0];
            let mut analyses = Vec::new();
            for &index in group {
                let (_, k, stop, _) = &pending[index];
                analyses.extend(transient_analyses(project, &run.corner, kinds[*k], *stop, tmax)?);
            }
            let (label, folder) = match group.as_slice() {
                [index] => {
                    let (_, k, stop, _) = &pending[*index];
                    let name = kinds[*k].name(&project.spec);
                    (format!("{} {name} {:.0} ns", run.corner.name, stop * 1e9), format!("{name}_round{round}"))
                }
                _ => (format!("{} probes", run.corner.name), format!("probes_round{round}")),
            };
            let task = project::corner_task(project, run, round, analyses)?;
            tasks.push(Task { label, folder: run.folder.join("transient").join(folder), ..task });
        }
        let outcomes = worker::run_tasks(executable, &tasks, worker::cores());
        let mut slots: Vec<Option<(f64, Vec<(f64, f64)>)>> = pending.iter().map(|(_, _, stop, rounds)| Some((*stop, rounds.clone()))).collect();
        let mut next = Vec::new();
        for (group, outcome) in groups.iter().zip(outcomes) {
            let c = pending[group[0]].0;
            let run = &runs[c];
            let outcome = outcome.map_err(|e| e.context(format!("transients at {}", run.corner.name)))?;
            for &index in group {
                let k = pending[index].1;
                let (stop, mut rounds) = slots[index].take().ok_or_else(|| fail!("a transient was read twice"))?;
                let transient = kinds[k];
                let name = transient.name(&project.spec);
                let context = format!("{name} at {}", run.corner.name);
                let (trace, level) = read_transient(&outcome, project, transient).map_err(|e| e.context(&context))?;
                rounds.push((stop, vt::settle_error(&trace, level)));
                spent[c][k] += outcome.result.analyses.iter().filter(|d| d.name == name).map(|d| d.seconds).sum::<f64>();
                match vt::judge(&trace, level, &rule, round).map_err(|e| e.context(&context))? {
                    Verdict::Settled => done[c][k] = Some(Settled { transient, trace, level, rounds, seconds: spent[c][k] }),
                    Verdict::Rerun(stop) => next.push((c, k, stop, rounds)),
                }
            }
        }
        pending = next;
    }
    done.into_iter()
        .map(|corner| corner.into_iter().map(|s| s.ok_or_else(|| fail!("a transient was never run"))).collect())
        .collect()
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
