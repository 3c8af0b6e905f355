// ---------------------------------------------------------------------------
// report.rs
// Model report sections and text wrapping
// ---------------------------------------------------------------------------

use crate::config::{Gate, LeftOut, Spec};
use crate::options::OptionSet;
use crate::correlate::liberty::Arc;
use crate::error::Result;
use crate::fail;
use crate::left_out::{self, Outcome};
use crate::figures::{self, Figure};
use crate::playback::dc::{self, DcPoint};
use crate::playback::EdgePlayback;
use crate::project::{CornerData, CornerRun, KitResult, Part};

// ---- Kit tables ------------------------------------------------------------

/// Every kit point of each corner and netlist source, with the worst and the
/// median error of each against its bound.
pub fn kit_report(cases: &[(&Arc, &KitResult, f64)]) -> String {
    let Some((first, _, _)) = cases.first() else {
        return "\n# Kit tables\n\nNo kit corner was run.\n".to_string();
    };
    let mut report = format!(
        "\n# Kit tables\n\nOUT to PAD of {} when {}, at each corner's first input transition, each load the \
         table's index_2 less the PAD pin capacitance. Each corner is compared with its own library.\n\n\
         | corner | library | input transition ns | PAD pin pF |\n|---|---|---|---|\n",
        first.cell, first.when
    );
    let mut seen = Vec::new();
    for (arc, result, _) in cases {
        if !seen.contains(&&result.corner) {
            seen.push(&result.corner);
            report.push_str(&format!(
                "| {} | {} | {:.3} | {:.6} |\n",
                result.corner,
                arc.library,
                arc.cell_rise.index_1[0] * 1e9,
                arc.pin_capacitance * 1e12
            ));
        }
    }
    report.push_str("\n| corner | source | figure | index_2 pF | kit ns | simulated ns | error % |\n|---|---|---|---|---|---|---|\n");
    for (_, result, _) in cases {
        for point in &result.points {
            report.push_str(&format!(
                "| {} | {} | {} | {:.5} | {:.4} | {:.4} | {:+.2} |\n",
                result.corner,
                result.source.name(),
                point.figure,
                point.load * 1e12,
                point.kit * 1e9,
                point.simulated * 1e9,
                point.error() * 1e2
            ));
        }
    }
    report.push_str(
        "\nThe median and worst are of the absolute errors.\n\n\
         | corner | source | points | median % | worst % | worst point | bound % | time points | runs simulated | seconds |\n\
         |---|---|---|---|---|---|---|---|---|---|\n",
    );
    for (_, result, bound) in cases {
        let (index, worst) = result.summary.worst;
        let point = &result.points[index];
        report.push_str(&format!(
            "| {} | {} | {} | {:.2} | {:.2} | {} at {:.4} pF | {:.0} | {} | {} | {:.1} |\n",
            result.corner,
            result.source.name(),
            result.points.len(),
            result.summary.median * 1e2,
            worst * 1e2,
            point.figure,
            point.load * 1e12,
            bound * 1e2,
            result.steps,
            result.simulated,
            result.seconds
        ));
    }
    report
}

// ---- Written corners -------------------------------------------------------

/// Each gate of the model by column, and the columns left out of the
/// released file with the figure and run that the spec file lists.
pub fn written_report(entries: &[LeftOut], outcomes: &[Outcome]) -> String {
    let mut report = String::from(
        "\n# Written corners\n\nEach gate of the model judges the column built from its corner's process.\n\n\
         | column | gate | at | figure | bound | column written |\n|---|---|---|---|---|---|\n",
    );
    for outcome in outcomes {
        let unit = outcome.gate.unit();
        let left = left_out::left_out_for(entries, outcome.column, outcome.gate);
        report.push_str(&format!(
            "| {} | {} | {} | {:.2}{unit} | {}{unit} | {} |\n",
            outcome.column.name(),
            outcome.gate.name(),
            outcome.at,
            outcome.figure,
            outcome.bound,
            if left { "NA" } else { "yes" }
        ));
    }
    if entries.is_empty() {
        report.push_str("\nEvery column is written.\n");
        return report;
    }
    report.push_str(
        "\nThe spec file leaves these columns out. Each is still built, simulated and judged by its own invariants, \
         from the complete file beside the released one.\n\n| column | gate | listed figure | run |\n|---|---|---|---|\n",
    );
    for entry in entries {
        let unit = Gate::from_name(&entry.gate).map_or("", Gate::unit);
        report.push_str(&format!("| {} | {} | {}{unit} | {} |\n", entry.corner, entry.gate, entry.figure, entry.run));
    }
    report
}

// ---- Model report ----------------------------------------------------------

/// build/reports/model.md of the main job: every column's figures, the DC
/// playback, the I-V grid, the V-t runs and the step times.
pub fn model_report(
    spec: &Spec,
    options: &OptionSet,
    runs: &[CornerRun],
    data: &[CornerData],
    columns: Vec<Vec<Figure>>,
    dc_points: &[Vec<DcPoint>],
    seconds: f64,
    cache_bytes: u64,
) -> Result<String> {
    // Every worker reads the version; ngspice prints it after two asterisks
    let mut versions: Vec<&str> = data.iter().map(|d| d.timing.version.trim_start_matches('*').trim()).collect();
    versions.sort();
    versions.dedup();
    let simulator = match versions.as_slice() {
        [one] if !one.is_empty() => one.to_string(),
        _ => return Err(fail!("the corners' workers read the versions {versions:?} of libngspice, not one")),
    };
    let mut report = format!(
        "# Model figures\n\nThe runs used {simulator} with option set {}. The tables' rows, jumps and steps, \
         C_comp at vdd/2, dV/dt and the 50% crossing times are read from the parsed file. The readback, row error, \
         clamp sum and load line figures set the parsed file against the runs. C_comp at 0 V and at vdd, each \
         run's stop and settling error and the DC levels come from the runs alone.\n\n| figure |",
        options.name
    );
    let mut table: Vec<(String, Vec<f64>)> = Vec::new();
    for (run, figures) in runs.iter().zip(columns) {
        report.push_str(&format!(" {} |", run.corner.name));
        for (index, f) in figures.into_iter().enumerate() {
            if table.len() <= index {
                table.push((f.name.clone(), Vec::new()));
            }
            table[index].1.push(f.value);
        }
    }
    report.push_str(&format!("\n|---|{}\n", "---|".repeat(runs.len())));
    for (name, values) in &table {
        let cells: Vec<String> = values.iter().map(|v| figures::format_value(*v)).collect();
        report.push_str(&format!("| {name} | {} |\n", cells.join(" | ")));
    }
    let named: Vec<(&str, &[DcPoint])> = runs.iter().map(|r| r.corner.name.as_str()).zip(dc_points.iter().map(Vec::as_slice)).collect();
    report.push_str(&dc_report(spec, &named)?);
    report.push_str(
        "\n# I-V grid\n\nEach corner simulated the points that the four tables' adaptive grids asked for.\n\n\
         | corner | currents solved | DC sweeps | sweep seconds |\n|---|---|---|---|\n",
    );
    for (run, d) in runs.iter().zip(data) {
        let sweeps: Vec<f64> = d.timing.analyses.iter().filter(|(name, _, _)| name.starts_with("iv_")).map(|(_, s, _)| *s).collect();
        report.push_str(&format!(
            "| {} | {} | {} | {:.1} |\n",
            run.corner.name,
            d.sweep.solved(),
            sweeps.len(),
            sweeps.iter().sum::<f64>()
        ));
    }
    report.push_str(&transient_report(spec, options, runs, data));
    report.push_str("\n# Step times\n\n| corner | load s | analysis | seconds | cached |\n|---|---|---|---|---|\n");
    for (run, d) in runs.iter().zip(data) {
        let load = d.timing.load.map(|s| format!("{s:.1}")).unwrap_or_else(|| "cached".into());
        for (name, seconds, hit) in &d.timing.analyses {
            report.push_str(&format!("| {} | {load} | {name} | {seconds:.1} | {hit} |\n", run.corner.name));
        }
    }
    report.push_str(&format!("\nWhole run: {:.1} s. Cache: {:.1} MB.\n", seconds, cache_bytes as f64 / 1e6));
    Ok(report)
}

// ---- Sections --------------------------------------------------------------

/// The DC section of the report: every load at every corner, then the misses.
pub fn dc_report(spec: &Spec, corners: &[(&str, &[DcPoint])]) -> Result<String> {
    let bound = spec.correlation.level_bound;
    let mut text = format!(
        "\n# DC playback\n\nThe parsed I-V tables drive each load as B-sources. Levels are in volts; the \
         error is the playback less the transistor netlist, bounded at {} mV.\n\n\
         | corner | load | transistor | playback | load line | error mV | within |\n|---|---|---|---|---|---|---|\n",
        bound * 1e3
    );
    let mut misses = Vec::new();
    for (corner, points) in corners {
        for point in points.iter() {
            let within = point.error() <= bound;
            text.push_str(&format!(
                "| {corner} | {} | {:.4} | {:.4} | {:.4} | {:.2} | {} |\n",
                point.load.name(),
                point.transistor,
                point.playback,
                point.solved,
                (point.playback - point.transistor) * 1e3,
                if within { "yes" } else { "no" }
            ));
        }
        let summary = dc::summarise(points, bound)?;
        misses.extend(summary.misses.into_iter().map(|(name, error)| format!("{corner} {name}: {:.2} mV", error * 1e3)));
    }
    text.push_str(&miss_list(&misses, "Every load is within the bound.", "Loads past the bound:"));
    Ok(text)
}

/// A section's closing sentence, or its heading and one line a miss.
fn miss_list(misses: &[String], none: &str, heading: &str) -> String {
    if misses.is_empty() {
        return format!("\n{none}\n");
    }
    let lines: Vec<String> = misses.iter().map(|miss| format!("- {miss}\n")).collect();
    format!("\n{heading}\n\n{}", lines.concat())
}

/// The fixture playback section: each table against its played-back run,
/// each edge's solve, then the figures past their bounds.
pub fn fixture_report(spec: &Spec, corners: &[Vec<EdgePlayback>]) -> Result<String> {
    // An empty section would read as every table within its bounds
    if corners.iter().flatten().all(|played| played.comparisons.is_empty()) {
        return Err(fail!("the fixture playback report has no played-back table"));
    }
    let correlation = &spec.correlation;
    let shares: Vec<String> = correlation.crossing_shares.iter().map(|s| format!("{:.0}%", s * 100.0)).collect();
    let mut text = format!(
        "\n# Fixture playback\n\nKu and Kd of each edge are solved from its two parsed waveform tables on one axis, \
         every table row and {} ps steps over the edge, and the model plays back into both fixtures. A voltage error \
         is the playback less the table, bounded at {} mV. Crossings of {} of the table's swing are timed from the \
         stimulus, each bounded at {}% of the table's time or {} ps, whichever is larger.\n\n\
         | corner | table | worst error mV | at ns | settled error mV | crossing errors ps | worst timing ratio |\n\
         |---|---|---|---|---|---|---|\n",
        spec.playback.solve_step * 1e12,
        correlation.level_bound * 1e3,
        shares.join(", "),
        correlation.timing_share * 100.0,
        correlation.timing_floor * 1e12
    );
    let mut misses = Vec::new();
    for played in corners.iter().flatten() {
        for comparison in &played.comparisons {
            let errors: Vec<String> = comparison
                .crossings
                .iter()
                .map(|c| match c.model {
                    Some(_) => format!("{:.2}", c.error * 1e12),
                    None => format!("never, {:.0} or more", c.error * 1e12),
                })
                .collect();
            let ratio = comparison.timing_ratio()?;
            text.push_str(&format!(
                "| {} | {} | {:.3} | {:.4} | {:.3} | {} | {:.3} |\n",
                played.corner,
                comparison.name,
                comparison.worst_error * 1e3,
                comparison.worst_time * 1e9,
                comparison.settled_error * 1e3,
                errors.join(", "),
                ratio
            ));
            if comparison.worst_error > correlation.level_bound {
                misses.push(format!("{} {}: worst error {:.2} mV", played.corner, comparison.name, comparison.worst_error * 1e3));
            }
            if ratio > 1.0 {
                misses.push(format!("{} {}: timing ratio {ratio:.3}", played.corner, comparison.name));
            }
        }
    }
    text.push_str("\nEach solve's axis and its worst condition number follow.\n\n| corner | edge | axis points | fine to ns | worst condition | at ns |\n|---|---|---|---|---|---|\n");
    for played in corners.iter().flatten() {
        let solve = &played.coefficients;
        let (time, condition) = solve.worst_condition()?;
        text.push_str(&format!(
            "| {} | {} | {} | {:.3} | {condition:.3} | {:.4} |\n",
            played.corner,
            solve.edge.name(),
            solve.time.len(),
            solve.fine_end * 1e9,
            time * 1e9
        ));
    }
    text.push_str(&miss_list(&misses, "Every table plays back within its bounds.", "Figures past their bounds:"));
    Ok(text)
}

/// The V-t section of the report: each run's fine part, continuations,
/// seams, settling and CPU time.
pub fn transient_report(spec: &Spec, options: &OptionSet, runs: &[CornerRun], data: &[CornerData]) -> String {
    let t = &spec.transient;
    let mut text = format!(
        "\n# V-t and ramp runs\n\nEach run's fine part runs at tmax {} ps until {} ns past the pad's 80% crossing. \
         Continuations run at tail_tmax {} ps, first to the {} ns probe stop, and each run is judged against the \
         operating point of its final state into the same load, within {} mV. A continuation restarts from the node \
         voltages of its predecessor's accepted point nearest {} ns before that one's end, and its seam is its worst \
         difference from the predecessor's trace over that overlap, bounded at {:.0} uV.\n\n\
         | corner | run | fine part ends ns | continuations, stop ns at step ps | seams uV | points of each part | seconds of each part | last error mV |\n\
         |---|---|---|---|---|---|---|---|\n",
        options.tmax * 1e12,
        t.edge_margin * 1e9,
        options.tail_tmax * 1e12,
        t.probe_stop * 1e9,
        t.settle_tolerance * 1e3,
        t.seam_overlap * 1e9,
        t.seam_share * t.settle_tolerance * 1e6
    );
    for (run, d) in runs.iter().zip(data) {
        for settled in &d.transients {
            let fine_end = settled.parts.first().map_or(f64::NAN, |p| p.end);
            let continued = &settled.parts[settled.parts.len().min(1)..];
            let stops: Vec<String> = continued.iter().map(|p| format!("{:.1} at {:.0}", p.end * 1e9, p.step * 1e12)).collect();
            let seams: Vec<String> = continued.iter().map(|p| format!("{:.2}", p.seam.unwrap_or(f64::NAN) * 1e6)).collect();
            let points: Vec<String> = settled.parts.iter().map(|p| p.points.to_string()).collect();
            let seconds: Vec<String> = settled.parts.iter().map(|p| format!("{:.1}", p.seconds)).collect();
            let error = settled.rounds.last().map(|(_, e)| e * 1e3).unwrap_or(f64::NAN);
            text.push_str(&format!(
                "| {} | {} | {:.3} | {} | {} | {} | {} | {:.3} |\n",
                run.corner.name,
                settled.transient.name(spec),
                fine_end * 1e9,
                if stops.is_empty() { "none".to_string() } else { stops.join(", ") },
                if seams.is_empty() { "none".to_string() } else { seams.join(", ") },
                points.join(", "),
                seconds.join(", "),
                error
            ));
        }
    }
    text.push_str(
        "\nThe corners' transients took these worker-seconds. Points are simulated time points, each one accepted step.\n\n\
         | corner | fine points | fine seconds | continuation points | continuation seconds |\n|---|---|---|---|---|\n",
    );
    for (run, d) in runs.iter().zip(data) {
        let parts = || d.transients.iter().flat_map(|s| s.parts.iter().enumerate());
        let sum = |fine: bool, pick: &dyn Fn(&Part) -> f64| parts().filter(|(i, _)| (*i == 0) == fine).map(|(_, p)| pick(p)).sum::<f64>();
        text.push_str(&format!(
            "| {} | {:.0} | {:.1} | {:.0} | {:.1} |\n",
            run.corner.name,
            sum(true, &|p| p.points as f64),
            sum(true, &|p| p.seconds),
            sum(false, &|p| p.points as f64),
            sum(false, &|p| p.seconds)
        ));
    }
    text
}

// ---- Text ------------------------------------------------------------------

/// Folds text into lines of at most `width` characters, keeping line breaks.
pub fn wrap(text: &str, width: usize) -> String {
    let mut out = Vec::new();
    for paragraph in text.lines() {
        let mut line = String::new();
        for word in paragraph.split_whitespace() {
            if !line.is_empty() && line.len() + 1 + word.len() > width {
                out.push(std::mem::take(&mut line));
            }
            if !line.is_empty() {
                line.push(' ');
            }
            line.push_str(word);
        }
        out.push(line);
    }
    out.join("\n")
}
