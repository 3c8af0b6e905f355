// ---------------------------------------------------------------------------
// vt.rs
// V-t traces, settling, crossings and shared rows
// ---------------------------------------------------------------------------

use crate::cache::Vectors;
use crate::error::Result;
use crate::fail;
use crate::ibis::{Edge, Slope};

use super::iv;
use crate::pick::Greatest;

/// Slack on the first sample time, which every run puts at zero.
const START_SLACK: f64 = 1e-18;
/// Times of a run and a shifted continuation that agree to this are one
/// point; the shift adds a rounding of about 1e-24 s.
const SEAM_SLACK: f64 = 1e-15;

// ---- Trace -----------------------------------------------------------------

/// One transient run's pad voltage, time zero at the start of the edge.
#[derive(Clone, Debug, PartialEq)]
pub struct Trace {
    pub time: Vec<f64>,
    pub voltage: Vec<f64>,
}

impl Trace {
    pub fn new(time: Vec<f64>, voltage: Vec<f64>) -> Result<Trace> {
        if time.len() != voltage.len() {
            return Err(fail!("a trace has {} times but {} voltages", time.len(), voltage.len()));
        }
        if time.len() < 2 {
            return Err(fail!("a trace needs two samples, got {}", time.len()));
        }
        if let Some(k) = time.iter().position(|t| !t.is_finite()) {
            return Err(fail!("trace time {k} is {}, not a number", time[k]));
        }
        if let Some(k) = voltage.iter().position(|v| !v.is_finite()) {
            return Err(fail!("trace voltage {k} is {}, not a number", voltage[k]));
        }
        if time[0].abs() > START_SLACK {
            return Err(fail!("a trace starts at {:e} s, not at 0", time[0]));
        }
        if let Some(k) = time.windows(2).position(|pair| pair[1] <= pair[0]) {
            return Err(fail!(
                "trace time {} ({:e} s) does not follow time {k} ({:e} s)",
                k + 1,
                time[k + 1],
                time[k]
            ));
        }
        Ok(Trace { time, voltage })
    }

    pub fn first(&self) -> f64 {
        self.voltage.first().copied().unwrap_or(f64::NAN)
    }

    pub fn last(&self) -> f64 {
        self.voltage.last().copied().unwrap_or(f64::NAN)
    }

    /// Time of the last sample.
    pub fn end(&self) -> f64 {
        self.time.last().copied().unwrap_or(f64::NAN)
    }

    /// Voltage at a time: straight lines between samples, the first sample
    /// held before it and the last beyond the end.
    pub fn at(&self, time: f64) -> f64 {
        interpolate(&self.time, &self.voltage, time)
    }
}

/// A sampled value at a time: straight lines between samples, the first
/// held before them and the last beyond.
pub fn interpolate(times: &[f64], values: &[f64], time: f64) -> f64 {
    if time.is_nan() || times.is_empty() {
        return f64::NAN;
    }
    if time <= times[0] {
        return values[0];
    }
    let last = times.len() - 1;
    if time >= times[last] {
        return values[last];
    }
    let upper = times.partition_point(|&t| t <= time);
    let lower = upper - 1;
    if times[lower] == time {
        return values[lower];
    }
    values[lower] + (time - times[lower]) / (times[upper] - times[lower]) * (values[upper] - values[lower])
}

/// One node's trace of a transient from its saved vectors.
pub fn trace_of(vectors: &Vectors, vector: &str) -> Result<Trace> {
    Trace::new(iv::real(vectors, "time")?.to_vec(), iv::real(vectors, vector)?.to_vec())
}

/// Name of a V-t run and its waveform table from its edge and where its
/// fixture ends, such as vt_rising_gnd.
pub fn table_name(edge: Edge, end: &str) -> String {
    format!("vt_{}_{end}", edge.name())
}

// ---- Settling --------------------------------------------------------------

/// When a run counts as settled and how the next stop is chosen.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct SettleRule {
    pub tolerance: f64,
    pub probe_stop: f64,
    pub doubling_limit: usize,
    pub stop_quantum: f64,
    pub stop_margin: f64,
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Verdict {
    Settled,
    /// Run again to this stop time.
    Rerun(f64),
}

/// Distance of the last sample from the settled level.
pub fn settle_error(trace: &Trace, level: f64) -> f64 {
    (trace.last() - level).abs()
}

/// Judges one round of a run against the operating point of its final
/// state. Round 0, which ends at probe_stop, sizes the next stop from its
/// tail; later rounds double the stop until the doubling limit is spent.
pub fn judge(trace: &Trace, level: f64, rule: &SettleRule, round: usize) -> Result<Verdict> {
    if !(rule.tolerance > 0.0 && rule.stop_quantum > 0.0 && rule.stop_margin > 0.0) {
        return Err(fail!("the settle rule needs a positive tolerance, quantum and margin, got {rule:?}"));
    }
    let error = settle_error(trace, level);
    if error.is_nan() {
        return Err(fail!("the settled level {level} V gives no error"));
    }
    if error <= rule.tolerance {
        return Ok(Verdict::Settled);
    }
    let end = trace.end();
    if round == 0 {
        return Ok(Verdict::Rerun(tail_stop(trace, level, rule)));
    }
    if round <= rule.doubling_limit {
        return Ok(Verdict::Rerun(2.0 * end));
    }
    Err(fail!(
        "did not settle: the last sample lies {:.3} mV from its level, more than the {:.3} mV tolerance, at {:.1} ns",
        error * 1e3,
        rule.tolerance * 1e3,
        end * 1e9
    ))
}

/// Judges a settled run continued to its table's last row: it must end on
/// that row's time and still lie within the tolerance of its level there.
pub fn judge_last_row(trace: &Trace, level: f64, stop: f64, rule: &SettleRule) -> Result<()> {
    if trace.end() != stop {
        return Err(fail!(
            "continued to its table's last row at {:.4} ns, it ends at {:.4} ns",
            stop * 1e9,
            trace.end() * 1e9
        ));
    }
    let error = settle_error(trace, level);
    if !(error <= rule.tolerance) {
        return Err(fail!(
            "continued to its table's last row at {:.4} ns, it ends {:.4} mV from its level, more than {:.4} mV",
            stop * 1e9,
            error * 1e3,
            rule.tolerance * 1e3
        ));
    }
    Ok(())
}

/// Next stop after round 0, from an exponential fitted to the errors at
/// half the run and at its end.
pub fn tail_stop(trace: &Trace, level: f64, rule: &SettleRule) -> f64 {
    let end = trace.end();
    let half = (trace.at(end / 2.0) - level).abs();
    let error = settle_error(trace, level);
    if !(half > error && error > 0.0) {
        return 2.0 * end;
    }
    let tau = (end / 2.0) / (half / error).ln();
    let needed = end + tau * (error / rule.tolerance).ln();
    let rounded = (needed * rule.stop_margin / rule.stop_quantum).ceil() * rule.stop_quantum;
    let ceiling = end * 2f64.powi(i32::try_from(rule.doubling_limit).unwrap_or(i32::MAX));
    // The floor wins over the ceiling, so that a rerun always runs longer
    rounded.min(ceiling).max(end + rule.stop_quantum)
}

// ---- Fine part and continuation ------------------------------------------

/// Share of the swing toward the final level whose crossing ends the edge.
pub const EDGE_SHARE: f64 = 0.8;

/// The pad level at the edge's end share, from the start level toward the
/// operating point of the final state.
pub fn edge_level(start: f64, level: f64) -> f64 {
    start + EDGE_SHARE * (level - start)
}

/// The time the fine part must reach: the margin past the first crossing of
/// the edge level. A trace that never crosses it fails.
pub fn edge_end(trace: &Trace, start: f64, level: f64, margin: f64) -> Result<f64> {
    let target = edge_level(start, level);
    let sense = (level - start).signum();
    if sense == 0.0 || sense.is_nan() {
        return Err(fail!("the edge has no swing, {start} V to {level} V"));
    }
    let (times, volts) = (&trace.time, &trace.voltage);
    for k in 1..volts.len() {
        let (before, after) = (sense * volts[k - 1], sense * volts[k]);
        if before < sense * target && after >= sense * target {
            let share = (sense * target - before) / (after - before);
            return Ok(times[k - 1] + share * (times[k] - times[k - 1]) + margin);
        }
    }
    Err(fail!(
        "the pad never passes {:.0}% of its swing ({target:.6} V) by {:.3} ns",
        EDGE_SHARE * 100.0,
        trace.end() * 1e9
    ))
}

/// Checks that a fine part holds its whole edge, up to the margin past the
/// edge level's crossing.
pub fn check_edge(trace: &Trace, start: f64, level: f64, margin: f64) -> Result<f64> {
    let end = edge_end(trace, start, level, margin)?;
    if trace.end() < end {
        return Err(fail!(
            "the fine part ends at {:.4} ns, before its edge ends at {:.4} ns ({:.1} ns past the {:.0}% crossing)",
            trace.end() * 1e9,
            end * 1e9,
            margin * 1e9,
            EDGE_SHARE * 100.0
        ));
    }
    Ok(end)
}

/// Worst difference of a continuation from the run it restarts: each of its
/// samples up to the run's end, its times shifted by the restart time,
/// against the run's trace there. Its first sample, which .ic holds, proves
/// nothing, so an overlap without a later sample fails, as does a difference
/// past the limit.
pub fn seam(run: &Trace, restart: f64, piece: &Trace, limit: f64) -> Result<f64> {
    let overlap = run.end() - restart;
    if !(overlap > 0.0) {
        return Err(fail!("the restart at {:.4} ns lies at or past the run's end at {:.4} ns", restart * 1e9, run.end() * 1e9));
    }
    let mut worst: Option<(f64, f64, f64, f64)> = None;
    for (&t, &v) in piece.time.iter().zip(&piece.voltage).skip(1) {
        if t > overlap + SEAM_SLACK {
            break;
        }
        let before = run.at(restart + t);
        let difference = (v - before).abs();
        if difference.is_nan() {
            return Err(fail!("the continuation's sample at {:.4} ns is not a number", (restart + t) * 1e9));
        }
        if worst.is_none_or(|(largest, _, _, _)| difference > largest) {
            worst = Some((difference, restart + t, before, v));
        }
    }
    let Some((difference, time, before, after)) = worst else {
        return Err(fail!(
            "the continuation has no sample inside its {:.4} ns overlap after its first, so its seam cannot be judged",
            overlap * 1e9
        ));
    };
    if difference > limit {
        return Err(fail!(
            "the continuation is {after:.6} V at {:.4} ns where the run it restarts from was {before:.6} V, {:.4} mV apart, \
             more than {:.4} mV",
            time * 1e9,
            difference * 1e3,
            limit * 1e3
        ));
    }
    Ok(difference)
}

/// A continuation appended to the run it restarts, its times shifted by the
/// restart time. Its samples inside the overlap are left out, so the run's
/// own samples stand up to its end.
pub fn stitch(run: &Trace, restart: f64, piece: &Trace) -> Result<Trace> {
    let end = run.end();
    let mut time = run.time.clone();
    let mut voltage = run.voltage.clone();
    for (&t, &v) in piece.time.iter().zip(&piece.voltage) {
        if restart + t > end + SEAM_SLACK {
            time.push(restart + t);
            voltage.push(v);
        }
    }
    Trace::new(time, voltage)
}

// ---- Crossings -------------------------------------------------------------

/// Last sample less first.
pub fn swing(trace: &Trace) -> f64 {
    trace.last() - trace.first()
}

/// First time the waveform reaches a level moving in the sense of its
/// swing, interpolated between the samples either side.
pub fn crossing(trace: &Trace, level: f64) -> Option<f64> {
    let swing = swing(trace);
    if swing == 0.0 || swing.is_nan() || level.is_nan() {
        return None;
    }
    let sense = swing.signum();
    let (times, volts) = (&trace.time, &trace.voltage);
    if volts[0] == level {
        return Some(times[0]);
    }
    let target = sense * level;
    for k in 1..volts.len() {
        let (before, after) = (sense * volts[k - 1], sense * volts[k]);
        if before < target && after >= target {
            let share = (target - before) / (after - before);
            return Some(times[k - 1] + share * (times[k] - times[k - 1]));
        }
    }
    None
}

/// Time at a share of the own swing, 0 at the first sample, 1 at the last.
pub fn share_crossing(trace: &Trace, share: f64) -> Result<f64> {
    let swing = swing(trace);
    if swing == 0.0 {
        return Err(fail!("the waveform has no swing, {} V from start to end", trace.first()));
    }
    // Take the last sample itself at 100%, since first plus swing can round
    // past it and never be reached
    let level = if share == 1.0 { trace.last() } else { trace.first() + share * swing };
    crossing(trace, level).ok_or_else(|| {
        fail!(
            "the waveform never reaches {:.1}% of its swing ({level:.6} V) between {:.6} V and {:.6} V",
            share * 100.0,
            trace.first(),
            trace.last()
        )
    })
}

/// [Ramp] entry: 20% to 80% of the own swing.
pub fn ramp(trace: &Trace) -> Result<Slope> {
    let early = share_crossing(trace, 0.2)?;
    let late = share_crossing(trace, 0.8)?;
    Ok(Slope { dv: 0.6 * swing(trace).abs(), dt: late - early })
}

// ---- Shared rows -----------------------------------------------------------

/// Every sample time of every trace, in order.
fn candidate_times(traces: &[&Trace]) -> Vec<f64> {
    let mut times: Vec<f64> = traces.iter().flat_map(|t| t.time.iter().copied()).collect();
    times.sort_by(f64::total_cmp);
    times.dedup();
    times
}

/// A trace's values at sorted times, held past its ends.
fn values_at(trace: &Trace, times: &[f64]) -> Vec<f64> {
    let mut upper = 0;
    times
        .iter()
        .map(|&time| {
            while upper < trace.time.len() && trace.time[upper] <= time {
                upper += 1;
            }
            if upper == 0 {
                trace.first()
            } else if upper == trace.time.len() || trace.time[upper - 1] == time {
                trace.voltage[upper - 1]
            } else {
                let (ta, tb) = (trace.time[upper - 1], trace.time[upper]);
                let (va, vb) = (trace.voltage[upper - 1], trace.voltage[upper]);
                va + (time - ta) / (tb - ta) * (vb - va)
            }
        })
        .collect()
}

fn check_traces(traces: &[&Trace], errors: &[f64]) -> Result<()> {
    if traces.is_empty() {
        return Err(fail!("no trace to take rows from"));
    }
    if errors.len() != traces.len() {
        return Err(fail!("{} traces but {} row errors", traces.len(), errors.len()));
    }
    if let Some(k) = errors.iter().position(|e| !(e.is_finite() && *e > 0.0)) {
        return Err(fail!("trace {k} has a row error of {} V; it must be positive", errors[k]));
    }
    Ok(())
}

/// The furthest candidate that a straight line from the anchor can reach.
/// Each trace keeps the window of slopes that pass within its error of
/// every candidate so far; a candidate fits when its own slope lies inside
/// every window, and the search ends once a window closes.
fn furthest(times: &[f64], values: &[Vec<f64>], errors: &[f64], anchor: usize) -> usize {
    let mut low = vec![f64::NEG_INFINITY; values.len()];
    let mut high = vec![f64::INFINITY; values.len()];
    let mut reach = anchor + 1;
    for candidate in anchor + 1..times.len() {
        let span = times[candidate] - times[anchor];
        let fits = values.iter().enumerate().all(|(i, v)| {
            let slope = (v[candidate] - v[anchor]) / span;
            slope >= low[i] && slope <= high[i]
        });
        if fits {
            reach = candidate;
        }
        let mut open = true;
        for (i, v) in values.iter().enumerate() {
            low[i] = low[i].max((v[candidate] - errors[i] - v[anchor]) / span);
            high[i] = high[i].min((v[candidate] + errors[i] - v[anchor]) / span);
            open &= low[i] <= high[i];
        }
        if !open {
            break;
        }
    }
    reach
}

/// Rows of one time column shared by all traces, each value within its
/// trace's error of every sample. A trace that ends early holds its last
/// sample, as a simulator holds a table's last row.
pub fn select_rows(traces: &[&Trace], errors: &[f64], max_rows: usize) -> Result<Vec<(f64, Vec<f64>)>> {
    check_traces(traces, errors)?;
    let times = candidate_times(traces);
    let values: Vec<Vec<f64>> = traces.iter().map(|t| values_at(t, &times)).collect();
    let mut chosen = vec![0];
    let mut anchor = 0;
    while anchor + 1 < times.len() {
        anchor = furthest(&times, &values, errors, anchor);
        chosen.push(anchor);
    }
    if chosen.len() > max_rows {
        return Err(fail!("the waveforms need {} rows within their row errors; a table holds at most {max_rows}", chosen.len()));
    }
    Ok(chosen.into_iter().map(|k| (times[k], values.iter().map(|v| v[k]).collect())).collect())
}

/// Worst interpolation error of the rows at any sample time, over the
/// trace's own row error.
pub fn row_error(traces: &[&Trace], errors: &[f64], rows: &[(f64, Vec<f64>)]) -> Result<f64> {
    check_traces(traces, errors)?;
    if rows.is_empty() {
        return Err(fail!("no row to read"));
    }
    if let Some(row) = rows.iter().find(|r| r.1.len() != traces.len()) {
        return Err(fail!("the row at {} s holds {} values for {} traces", row.0, row.1.len(), traces.len()));
    }
    let samples = candidate_times(traces);
    let mut ratios = Vec::new();
    for (i, trace) in traces.iter().enumerate() {
        let column = Trace { time: rows.iter().map(|r| r.0).collect(), voltage: rows.iter().map(|r| r.1[i]).collect() };
        for &time in &samples {
            ratios.push((column.at(time) - trace.at(time)).abs() / errors[i]);
        }
    }
    ratios.greatest("row error at a sample time")
}

// ---- Pickers ---------------------------------------------------------------

/// The item of greatest magnitude; the first of equal magnitudes wins.
pub fn worst(items: &[(String, f64)]) -> Result<&(String, f64)> {
    if let Some(item) = items.iter().find(|item| item.1.is_nan()) {
        return Err(fail!("{} is not a number", item.0));
    }
    let mut found = items.first().ok_or_else(|| fail!("no value to pick the worst of"))?;
    for item in &items[1..] {
        if item.1.abs() > found.1.abs() {
            found = item;
        }
    }
    Ok(found)
}
