// ---------------------------------------------------------------------------
// tmax_study.rs
// Transient step limit against crossing times and levels
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use runway_ibis::extract::vt;
use runway_ibis::flow;
use runway_ibis::project::{self, CornerRun, Project, Transient};
use runway_ibis::ngspice::worker::{self, Task};

// ---- Study limits ------------------------------------------------------------

/// Candidates, each half the one before.
const CANDIDATES: [f64; 5] = [40e-12, 20e-12, 10e-12, 5e-12, 2.5e-12];
/// Shares of the own swing whose crossings are compared.
const SHARES: [f64; 3] = [0.2, 0.5, 0.8];
/// Halving may move a crossing by no more than this, seconds.
const CROSSING_BOUND: f64 = 0.5e-12;
/// Halving may move the level at the window's end by no more than this, volts.
const LEVEL_BOUND: f64 = 0.5e-3;
/// Tail steps compared, the option set's and its half.
const TAIL_SHARES: [f64; 2] = [1.0, 0.5];

struct Measured {
    crossings: [f64; 3],
    level: f64,
}

mod common;

fn main() -> Result<(), Box<dyn std::error::Error>> {
    let common::Study { executable, project, runs } = common::study("tmax_study")?;
    if std::env::args().any(|a| a == "tail") {
        return tail_study(&executable, &project, &runs);
    }
    let window = project.spec.transient.probe_stop;
    let transients = Transient::all(&project.spec);

    // One task a corner, candidate and run, finest first
    let mut tasks = Vec::new();
    let mut keys = Vec::new();
    for &tmax in CANDIDATES.iter().rev() {
        for run in &runs {
            for &transient in &transients {
                let name = transient.name(&project.spec);
                let mut analyses = flow::vt::level_analyses(&project, &run.corner, transient)?.to_vec();
                analyses.push(flow::vt::single_analysis(&project, &run.corner, transient, window, tmax)?);
                let task = project::corner_task(&project, run, 0, analyses)?;
                let label = format!("{} {name} tmax {} ps", run.corner.name, tmax * 1e12);
                let folder = run.folder.join(format!("{name}_{:.1}ps", tmax * 1e12));
                tasks.push(Task { label, folder, ..task });
                keys.push((run.corner.name.clone(), name, tmax, transient));
            }
        }
    }
    let outcomes = worker::run_tasks(&executable, &tasks, worker::cores());

    // Crossings of the own swing, from the first sample to the operating point
    let mut measured: BTreeMap<(String, String, u64), Measured> = BTreeMap::new();
    let mut seconds: BTreeMap<u64, f64> = BTreeMap::new();
    for ((corner, name, tmax, transient), outcome) in keys.into_iter().zip(outcomes) {
        let outcome = outcome.map_err(|e| format!("{name} at {corner}, tmax {tmax}: {e}"))?;
        let (_, level) = flow::vt::read_levels(&outcome, &project, transient)?;
        let trace = flow::vt::read_trace(&outcome, &name)?;
        let mut crossings = [f64::NAN; 3];
        for (slot, share) in crossings.iter_mut().zip(SHARES) {
            let target = trace.first() + share * (level - trace.first());
            *slot = vt::crossing(&trace, target).ok_or_else(|| format!("{name} at {corner} never crosses {target} V"))?;
        }
        let key = (tmax * 1e15).round() as u64;
        *seconds.entry(key).or_default() += outcome.result.analyses.iter().filter(|d| d.name == name).map(|d| d.seconds).sum::<f64>();
        measured.insert((corner, name, key), Measured { crossings, level: trace.last() });
    }

    // Moves on halving
    println!("Window {} ns; each row compares tmax with half of it.\n", window * 1e9);
    println!("| corner | tmax ps | worst 20% ps | worst 50% ps | worst 80% ps | worst level mV | run of the worst | within |");
    println!("|---|---|---|---|---|---|---|---|");
    let mut chosen: BTreeMap<String, Option<f64>> = BTreeMap::new();
    for run in &runs {
        let corner = &run.corner.name;
        let mut passing = None;
        let mut climbing = true;
        for pair in CANDIDATES.windows(2).rev() {
            let (coarse, fine) = ((pair[0] * 1e15).round() as u64, (pair[1] * 1e15).round() as u64);
            let mut worst = [0.0f64; 4];
            let mut worst_run = String::new();
            let mut worst_ratio = 0.0f64;
            for transient in &transients {
                let name = transient.name(&project.spec);
                let a = &measured[&(corner.clone(), name.clone(), coarse)];
                let b = &measured[&(corner.clone(), name.clone(), fine)];
                for index in 0..3 {
                    let moved = (a.crossings[index] - b.crossings[index]).abs();
                    worst[index] = worst[index].max(moved);
                    if moved / CROSSING_BOUND > worst_ratio {
                        worst_ratio = moved / CROSSING_BOUND;
                        worst_run = format!("{name} {:.0}%", SHARES[index] * 100.0);
                    }
                }
                let moved = (a.level - b.level).abs();
                worst[3] = worst[3].max(moved);
                if moved / LEVEL_BOUND > worst_ratio {
                    worst_ratio = moved / LEVEL_BOUND;
                    worst_run = format!("{name} level");
                }
            }
            // The choice climbs from the finest pair while every halving stays within
            let within = worst_ratio <= 1.0;
            climbing &= within;
            if climbing {
                passing = Some(pair[0]);
            }
            println!(
                "| {corner} | {} | {:.2} | {:.2} | {:.2} | {:.3} | {worst_run} | {} |",
                pair[0] * 1e12,
                worst[0] * 1e12,
                worst[1] * 1e12,
                worst[2] * 1e12,
                worst[3] * 1e3,
                if within { "yes" } else { "no" }
            );
        }
        chosen.insert(corner.clone(), passing);
    }

    // Verdict and cost
    println!("\n| corner | largest tmax whose halving stays within 0.5 ps and 0.5 mV |\n|---|---|");
    for (corner, value) in &chosen {
        match value {
            Some(tmax) => println!("| {corner} | {} ps |", tmax * 1e12),
            None => println!("| {corner} | none of the candidates down to {} ps |", CANDIDATES[CANDIDATES.len() - 2] * 1e12),
        }
    }
    println!("\n| tmax ps | transient seconds, all corners and runs |\n|---|---|");
    for tmax in CANDIDATES {
        let key = (tmax * 1e15).round() as u64;
        println!("| {} | {:.1} |", tmax * 1e12, seconds.get(&key).copied().unwrap_or(f64::NAN));
    }
    Ok(())
}

// ---- Tail step ---------------------------------------------------------------

/// Settles every run with the option set's tail_tmax and with half of it,
/// and compares the two after each fine part, which both share.
fn tail_study(executable: &Path, project: &Project, runs: &[CornerRun]) -> Result<(), Box<dyn std::error::Error>> {
    let mut settled = Vec::new();
    let mut seconds = Vec::new();
    for share in TAIL_SHARES {
        let mut halved = project.clone();
        halved.options.tail_tmax = project.options.tail_tmax * share;
        let result = flow::vt::settle_transients(&halved, runs, executable)?;
        seconds.push(result.iter().flatten().flat_map(|s| s.parts.iter().skip(1)).map(|p| p.seconds).sum::<f64>());
        settled.push(result);
    }
    println!("Each row compares tail_tmax with half of it; fine parts are shared.\n");
    println!("| corner | tail_tmax ps | worst level move mV | worst tail difference mV | run of the worst | within |");
    println!("|---|---|---|---|---|---|");
    for (c, run) in runs.iter().enumerate() {
        let mut level_move: f64 = 0.0;
        let mut tail: f64 = 0.0;
        let mut worst_run = String::new();
        for (coarse, fine) in settled[0][c].iter().zip(&settled[1][c]) {
            let name = coarse.transient.name(&project.spec);
            let end = coarse.trace.end().min(fine.trace.end());
            let moved = (coarse.trace.at(end) - fine.trace.at(end)).abs();
            let start = coarse.parts[0].end;
            let difference = coarse
                .trace
                .time
                .iter()
                .filter(|&&t| t > start && t <= end)
                .map(|&t| (coarse.trace.at(t) - fine.trace.at(t)).abs())
                .fold(0.0, f64::max);
            if moved.max(difference) > level_move.max(tail) {
                worst_run = name;
            }
            level_move = level_move.max(moved);
            tail = tail.max(difference);
        }
        println!(
            "| {} | {} | {:.4} | {:.4} | {worst_run} | {} |",
            run.corner.name,
            project.options.tail_tmax * 1e12,
            level_move * 1e3,
            tail * 1e3,
            if level_move <= LEVEL_BOUND { "yes" } else { "no" }
        );
    }
    println!("\n| tail_tmax ps | continuation seconds, all corners and runs |\n|---|---|");
    for (share, spent) in TAIL_SHARES.iter().zip(&seconds) {
        println!("| {} | {spent:.1} |", project.options.tail_tmax * share * 1e12);
    }
    Ok(())
}
