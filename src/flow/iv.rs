// ---------------------------------------------------------------------------
// flow/iv.rs
// I-V grid rounds, C_comp and DC levels
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::path::Path;

use crate::config::{Corner, Spec};
use crate::error::Result;
use crate::extract::ccomp;
use crate::extract::grid::{self, Grid, GridRule};
use crate::extract::iv::{self, Levels, Microvolts, State, Stretch, Sweep};
use crate::fail;
use crate::ibis::IvKind;
use crate::ngspice::Analysis;
use crate::ngspice::worker::{self, Task};
use crate::playback::dc;
use crate::project::{self, CornerData, CornerRun, Project};

// ---- Round analyses --------------------------------------------------------

/// C_comp runs of round 0: the pad at 0, at the bias and at vdd.
pub fn ac_analyses(project: &Project, corner: &Corner, levels: &Levels) -> Result<Vec<Analysis>> {
    let vdd = corner.vdd()?;
    let frequency = project.spec.ccomp.frequency;
    let (oe_n, out) = iv::state_levels(State::Off, levels);
    let template = project.control("ac")?;
    Ok(vec![
        ccomp::ac_analysis("ac_zero", template, oe_n, out, 0.0, frequency)?,
        ccomp::ac_analysis("ac_bias", template, oe_n, out, project.spec.ccomp.bias_share * vdd, frequency)?,
        ccomp::ac_analysis("ac_vdd", template, oe_n, out, vdd, frequency)?,
    ])
}

/// Operating points of the transistor session into the DC loads.
pub fn dc_analyses(project: &Project, corner: &Corner) -> Result<Vec<Analysis>> {
    let vdd = corner.vdd()?;
    dc::loads(&project.spec.dc_playback)
        .iter()
        .map(|load| project.operating_point(&load.analysis(), corner, load.state, load.hold(vdd)))
        .collect()
}

/// Sweeps that simulate the points asked for by the grids at one corner,
/// leaving out points and states the sweep already holds.
fn sweep_plan(requests: &[(IvKind, Vec<Microvolts>)], vdd: Microvolts, sweep: &Sweep) -> Vec<(Stretch, State)> {
    let mut pads: BTreeMap<State, BTreeSet<Microvolts>> = BTreeMap::new();
    for (kind, points) in requests {
        for &axis in points {
            let pad = iv::pad_voltage(*kind, vdd, axis);
            for &state in grid::states(*kind) {
                if sweep.current(state, pad).is_none() {
                    pads.entry(state).or_default().insert(pad);
                }
            }
        }
    }
    let mut plan = Vec::new();
    for (state, points) in pads {
        let points: Vec<Microvolts> = points.into_iter().collect();
        plan.extend(grid::stretches(&points).into_iter().map(|stretch| (stretch, state)));
    }
    plan
}

pub fn grid_rule(spec: &Spec) -> GridRule {
    GridRule {
        base: iv::to_microvolts(spec.sweep.base_step),
        finest: iv::to_microvolts(spec.sweep.finest_step),
        refine_factor: spec.sweep.refine_factor as Microvolts,
        refine_limit: spec.sweep.refine_limit,
        jump_share: spec.sweep.split_jump_share,
        rows: project::row_rule(spec),
    }
}

// ---- Grid rounds -----------------------------------------------------------

/// The I-V rounds, one worker a corner and round, with C_comp and the DC
/// operating points in round 0. Each round simulates at every corner the
/// points that the four tables' grids asked for, then the grids judge their
/// open intervals on all three corners together.
pub fn extract_iv(project: &Project, runs: &[CornerRun], executable: &Path) -> Result<Vec<CornerData>> {
    let rule = grid_rule(&project.spec);
    let (vdd_low, vdd_high) = project.vdd_range()?;
    let mut grids = IvKind::ALL.iter().map(|&kind| Grid::new(kind, vdd_low, vdd_high, &rule)).collect::<Result<Vec<_>>>()?;
    let mut data: Vec<CornerData> = runs.iter().map(|_| CornerData::empty()).collect();
    let limit = rule.round_limit();
    for round in 0.. {
        let requests: Vec<(IvKind, Vec<Microvolts>)> = grids.iter_mut().map(|g| (g.kind, g.take_requests())).collect();
        if requests.iter().all(|(_, points)| points.is_empty()) {
            break;
        }
        if round >= limit {
            return Err(fail!("the I-V grid still asks for points after {limit} rounds"));
        }
        let mut tasks = Vec::new();
        let mut plans = Vec::new();
        for (run, slot) in runs.iter().zip(&data) {
            let levels = project.levels(&run.corner)?;
            let plan = sweep_plan(&requests, iv::to_microvolts(run.corner.vdd()?), &slot.sweep);
            let mut analyses = plan
                .iter()
                .map(|(stretch, state)| iv::sweep_analysis(*stretch, *state, &levels, project.control("iv_sweep")?))
                .collect::<Result<Vec<_>>>()?;
            if round == 0 {
                analyses.extend(ac_analyses(project, &run.corner, &levels)?);
                analyses.extend(dc_analyses(project, &run.corner)?);
            }
            tasks.push(project::corner_task(project, run, round, analyses)?);
            plans.push(plan);
        }
        let outcomes = worker::run_tasks(executable, &tasks, worker::cores());
        for (((run, outcome), slot), plan) in runs.iter().zip(outcomes).zip(data.iter_mut()).zip(&plans) {
            let outcome = outcome.map_err(|e| e.context(format!("corner {}", run.corner.name)))?;
            if slot.timing.load.is_none() {
                slot.timing.load = outcome.result.load_seconds;
            }
            slot.timing.version = outcome.result.version.clone();
            for done in &outcome.result.analyses {
                slot.timing.analyses.push((done.name.clone(), done.seconds, done.hit));
            }
            for (stretch, state) in plan {
                let name = format!("iv_{}_{}", state.name(), stretch.tag());
                slot.sweep.add(*stretch, *state, outcome.vectors(&name)?)?;
            }
            if round == 0 {
                let frequency = project.spec.ccomp.frequency;
                for (index, name) in ["ac_zero", "ac_bias", "ac_vdd"].iter().enumerate() {
                    slot.ccomp[index] = ccomp::capacitance(outcome.vectors(name)?, frequency)?;
                }
                for load in dc::loads(&project.spec.dc_playback) {
                    let level = iv::single(outcome.vectors(&load.analysis())?, "v(pad)")?;
                    slot.dc.push((load, level));
                }
            }
        }
        let corners = project::corner_sweeps(runs, &data)?;
        for grid in grids.iter_mut() {
            grid.refine(&corners, &rule)?;
        }
    }
    for slot in data.iter_mut() {
        slot.grids = grids.iter().map(|g| (g.kind, g.points.iter().copied().collect())).collect();
    }
    Ok(data)
}

// ---- Dense check -----------------------------------------------------------

/// One corner swept densely over the whole range at the finest step, the
/// grid's second simulation.
pub fn dense_sweep(project: &Project, run: &CornerRun, executable: &Path) -> Result<Sweep> {
    let stretch = project.dense_stretch()?;
    let levels = project.levels(&run.corner)?;
    let analyses = State::ALL
        .iter()
        .map(|&state| iv::sweep_analysis(stretch, state, &levels, project.control("iv_sweep")?))
        .collect::<Result<Vec<_>>>()?;
    let task = project::corner_task(project, run, 0, analyses)?;
    let task = Task { folder: run.folder.join("dense"), label: format!("{} dense", run.corner.name), ..task };
    let outcome = worker::run_tasks(executable, std::slice::from_ref(&task), 1)
        .pop()
        .ok_or_else(|| fail!("dense sweep gave no result"))?
        .map_err(|e| e.context(format!("dense sweep at {}", run.corner.name)))?;
    let mut sweep = Sweep::default();
    for state in State::ALL {
        sweep.add(stretch, state, outcome.vectors(&format!("iv_{}_{}", state.name(), stretch.tag()))?)?;
    }
    Ok(sweep)
}
