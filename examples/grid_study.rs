// ---------------------------------------------------------------------------
// grid_study.rs
// Adaptive I-V grid against the dense 10 mV sweep
// ---------------------------------------------------------------------------

use runway_ibis::extract::grid;
use runway_ibis::extract::iv;
use runway_ibis::flow;
use runway_ibis::project;
use runway_ibis::ibis::{self, IvKind};

mod common;

fn main() -> Result<(), Box<dyn std::error::Error>> {
    let common::Study { executable, project, runs } = common::study("grid_study")?;

    // Dense sweeps beside the adaptive extraction
    let (dense, data) = std::thread::scope(|scope| {
        let dense: Vec<_> = runs.iter().map(|run| scope.spawn(|| flow::iv::dense_sweep(&project, run, &executable))).collect();
        let data = flow::extract(&project, &runs, &executable);
        (dense.into_iter().map(|d| d.join().expect("dense sweep thread")).collect::<Vec<_>>(), data)
    });
    let data = data?;
    let built = flow::build_model(&project, &runs, &data)?;
    let parsed = ibis::parse(&ibis::write(&built.file)?)?;
    let range = project.vdd_range()?;
    let rule = project::row_rule(&project.spec);

    // Rows of each table
    println!("| table | rows |\n|---|---|");
    for (kind, selection) in &built.selections {
        println!("| [{}] | {} |", kind.keyword(), selection.indices.len());
    }

    // Each corner against its dense sweep
    println!("\n| corner | dense currents | adaptive currents | share | dense points checked | worst grid error | worst table error | misses |");
    println!("|---|---|---|---|---|---|---|---|");
    let mut misses = Vec::new();
    for ((run, d), dense) in runs.iter().zip(&data).zip(dense) {
        let dense = dense?;
        let vdd = iv::to_microvolts(run.corner.vdd()?);
        let check = grid::dense_check(&parsed.model.iv, run.column, vdd, range, &dense, &d.sweep, &rule, &IvKind::ALL)?;
        println!(
            "| {} | {} | {} | {:.1}% | {} | {:.3} | {:.3} | {} |",
            run.corner.name,
            dense.solved(),
            d.sweep.solved(),
            100.0 * d.sweep.solved() as f64 / dense.solved() as f64,
            check.points,
            check.worst_grid,
            check.worst_table,
            check.misses.len()
        );
        misses.extend(check.misses.iter().map(|(kind, axis, error)| format!("{} [{}] {} V: {error:.3}", run.corner.name, kind.keyword(), iv::to_volts(*axis))));
    }
    println!("\nErrors are shares of the row tolerance at the dense point.");
    for miss in &misses {
        println!("- {miss}");
    }
    Ok(())
}
