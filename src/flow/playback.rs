// ---------------------------------------------------------------------------
// flow/playback.rs
// The parsed model played back into its own fixtures
// ---------------------------------------------------------------------------

use std::path::Path;

use crate::error::Result;
use crate::extract::vt;
use crate::fail;
use crate::ibis::{Edge, IbisFile};
use crate::ngspice::worker;
use crate::playback::compare;
use crate::playback::solve::{self, FixtureWave};
use crate::playback::{self, Buffer, EdgePlayback, Switches};
use crate::project::{CornerRun, Project};

fn analysis_name(wave: &FixtureWave) -> String {
    format!("playback_{}", wave.name)
}

/// One corner and edge: its solve, or the failure that stopped it.
type Case = (String, Edge, Result<(Vec<FixtureWave>, solve::Coefficients)>);

/// Solves each corner's Ku and Kd from the parsed file, plays both edges
/// back into both fixtures, one worker a corner and edge, and compares each
/// run with the table it came from. Each corner and edge gets its own
/// result, so that a solve that fails leaves the other edges' figures.
pub fn play_fixtures(project: &Project, parsed: &IbisFile, runs: &[&CornerRun], executable: &Path) -> Result<Vec<Vec<Result<EdgePlayback>>>> {
    let spec = &project.spec;
    let template = project.control("playback_tran")?;
    let mut cases: Vec<Case> = Vec::new();
    let mut tasks = Vec::new();
    for run in runs {
        let corner = &run.corner.name;
        let buffer = Buffer::new(parsed, run.column).map_err(|e| e.context(format!("fixture playback at {corner}")))?;
        for edge in Edge::ALL {
            let solved = solve::edge_tables(parsed, edge, run.column, buffer.vdd)
                .map_err(|e| e.context(format!("fixture playback at {corner}")))
                .and_then(|waves| Ok((waves.to_vec(), solve::solve(&buffer, &waves, spec)?)));
            if let Ok((waves, coefficients)) = &solved {
                let analyses = waves
                    .iter()
                    .map(|wave| {
                        let load = Switches::fixture(wave.r_fixture, wave.c_fixture, wave.v_fixture);
                        playback::transient(template, &analysis_name(wave), edge, &load, spec.transient.edge_time, project.options.tmax, wave.trace.end())
                    })
                    .collect::<Result<Vec<_>>>()?;
                let label = format!("fixture playback {corner} {}", edge.name());
                let folder = run.folder.join("fixture_playback").join(edge.name());
                tasks.push(playback::task(project, &buffer, &coefficients.pairs()?, &label, &folder, analyses)?);
            }
            cases.push((corner.clone(), edge, solved));
        }
    }
    let mut outcomes = worker::run_tasks(executable, &tasks, worker::cores()).into_iter();
    let mut all: Vec<Vec<Result<EdgePlayback>>> = runs.iter().map(|_| Vec::new()).collect();
    for (index, (corner, edge, solved)) in cases.into_iter().enumerate() {
        let what = format!("fixture playback at {corner}, {} edge", edge.name());
        let played = solved.and_then(|(waves, coefficients)| {
            let outcome = outcomes.next().ok_or_else(|| fail!("{what}: no worker result"))?.map_err(|e| e.context(&what))?;
            let mut comparisons = Vec::new();
            let mut played = Vec::new();
            for wave in &waves {
                let name = analysis_name(wave);
                let trace = vt::trace_of(outcome.vectors(&name)?, "v(pad)").map_err(|e| e.context(format!("{what}, {name}")))?;
                comparisons.push(compare::compare(&wave.name, &wave.trace, &trace, &spec.correlation)?);
                played.push(trace);
            }
            let tables = waves.into_iter().map(|w| w.trace).collect();
            Ok(EdgePlayback { corner: corner.clone(), coefficients, comparisons, tables, played })
        });
        all[index / Edge::ALL.len()].push(played);
    }
    Ok(all)
}

/// Every corner's and edge's playback, or the first failure.
pub fn every_edge(results: Vec<Vec<Result<EdgePlayback>>>) -> Result<Vec<Vec<EdgePlayback>>> {
    results.into_iter().map(|corner| corner.into_iter().collect()).collect()
}
