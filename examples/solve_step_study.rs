// ---------------------------------------------------------------------------
// solve_step_study.rs
// Fixture playback error against the solve axis step
// ---------------------------------------------------------------------------

use runway_ibis::flow;
use runway_ibis::ibis;
use runway_ibis::pick::Greatest;
use runway_ibis::project::CornerRun;

mod common;

/// Steps over the edge; a step longer than any edge leaves the tables' own
/// rows as the axis.
const STEPS: [(&str, f64); 5] = [("rows only", 1e-3), ("50 ps", 50e-12), ("10 ps", 10e-12), ("2 ps", 2e-12), ("1 ps", 1e-12)];

fn main() -> Result<(), Box<dyn std::error::Error>> {
    let common::Study { executable, project, runs } = common::study("solve_step_study")?;
    let data = flow::extract(&project, &runs, &executable)?;
    let built = flow::build_model(&project, &runs, &data)?;
    let parsed = ibis::parse(&ibis::write(&built.file)?)?;
    println!("| solve axis | corner | edge | axis points | worst error mV | worst crossing error ps | worst timing ratio | worst condition |");
    println!("|---|---|---|---|---|---|---|---|");
    for (label, step) in STEPS {
        let mut own = project.clone();
        own.spec.playback.solve_step = step;
        let moved: Vec<CornerRun> = runs.iter().map(|r| CornerRun { folder: r.folder.join(label.replace(' ', "_")), ..r.clone() }).collect();
        let refs: Vec<&CornerRun> = moved.iter().collect();
        let played = match flow::playback::every_edge(flow::playback::play_fixtures(&own, &parsed, &refs, &executable)?) {
            Ok(played) => played,
            Err(error) => {
                println!("| {label} | failed: {error} | | | | | | |");
                continue;
            }
        };
        for edge in played.iter().flatten() {
            let error = edge.comparisons.iter().map(|c| c.worst_error).greatest("worst error")?;
            let crossing = edge.comparisons.iter().flat_map(|c| c.crossings.iter().map(|x| x.error)).greatest("crossing error")?;
            let ratio = edge.comparisons.iter().map(|c| c.timing_ratio()).collect::<Result<Vec<_>, _>>()?.greatest("timing ratio")?;
            let (_, condition) = edge.coefficients.worst_condition()?;
            println!(
                "| {label} | {} | {} | {} | {:.3} | {:.3} | {:.4} | {:.2} |",
                edge.corner,
                edge.coefficients.edge.name(),
                edge.coefficients.time.len(),
                error * 1e3,
                crossing * 1e12,
                ratio,
                condition
            );
        }
    }
    Ok(())
}
