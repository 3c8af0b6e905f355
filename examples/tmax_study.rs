// ---------------------------------------------------------------------------
// tmax_study.rs
// Transient step limit against crossing times and levels
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use runway_ibis::extract::vt;
use runway_ibis::flow;
use runway_ibis::project::{self, Transient};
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

struct Measured {
    crossings: [f64; 3],
    level: f64,
}

mod common;

fn main() -> Result<(), Box<dyn std::error::Error>> {
    let common::Study { executable, project, runs } = common::study("tmax_study")?;
    let window = project.spec.transient.probe_stop;
    let transients = Transient::all(&project.spec);

    // One task a corner, candidate and run, finest first
    let mut tasks = Vec::new();
    let mut keys = Vec::new();
    for &tmax in CANDIDATES.iter().rev() {
        for run in &runs {
            for &transient in &transients {
                let name = transient.name(&project.spec);
                let analyses = flow::vt::transient_analyses(&project, &run.corner, transient, window, tmax)?.to_vec();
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
        let (trace, level) = flow::vt::read_transient(&outcome, &project, transient)?;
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
