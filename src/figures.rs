// ---------------------------------------------------------------------------
// figures.rs
// Model figures taken from the parsed file
// ---------------------------------------------------------------------------

use crate::config::Spec;
use crate::error::Result;
use crate::extract::iv::{self, Microvolts, State, Sweep};
use crate::extract::vt;
use crate::fail;
use crate::ibis::{self, Column, IbisFile, IvKind, WaveformTable};
use crate::pick::Greatest;
use crate::playback::{Buffer, EdgePlayback};
use crate::playback::dc::{self, DcPoint, DcSummary};
use crate::project::{self, CornerData, CornerRun, Transient};

// ---- Figures and printing --------------------------------------------------

#[derive(Clone, Debug)]
pub struct Figure {
    pub name: String,
    pub value: f64,
}

fn figure(name: &str, value: f64) -> Figure {
    Figure { name: name.to_string(), value }
}

pub fn print_figures(figures: &[Figure]) {
    for f in figures {
        println!("{} = {}", f.name, format_value(f.value));
    }
}

/// Every figure in one format, six decimals, counts and stops included.
pub fn format_value(value: f64) -> String {
    format!("{value:.6}")
}

// ---- I-V tables ------------------------------------------------------------

/// Counts I-V tables whose voltages, in the order written, do not rise.
pub fn tables_not_ascending(text: &str) -> Result<usize> {
    let mut count = 0;
    let mut current: Option<(String, Vec<f64>)> = None;
    let mut finish = |table: Option<(String, Vec<f64>)>| {
        if let Some((_, voltages)) = table {
            if voltages.windows(2).any(|w| w[1] <= w[0]) {
                count += 1;
            }
        }
    };
    for (number, raw) in text.lines().enumerate() {
        let line = raw.split('|').next().map(str::trim).ok_or_else(|| fail!("line {}", number + 1))?;
        if line.is_empty() {
            continue;
        }
        if line.starts_with('[') {
            finish(current.take());
            let keyword = line.trim_start_matches('[').split(']').next().map(ibis::parser::keyword_name);
            if let Some(keyword) = keyword {
                if IvKind::ALL.iter().any(|k| k.keyword().to_ascii_lowercase() == keyword) {
                    current = Some((keyword, Vec::new()));
                }
            }
            continue;
        }
        if let Some((_, voltages)) = current.as_mut() {
            let first = line.split_whitespace().next().ok_or_else(|| fail!("line {}", number + 1))?;
            let voltage = crate::ibis::parser::number(first).ok_or_else(|| fail!("line {}: {first} is not a voltage", number + 1))?;
            voltages.push(voltage);
        }
    }
    finish(current.take());
    Ok(count)
}

/// Worst current step between neighbouring rows of a parsed table, any column.
pub fn worst_jump(table: &ibis::IvTable) -> Result<f64> {
    let mut jumps = Vec::new();
    for pair in table.rows.windows(2) {
        for column in Column::ALL {
            if let (Some(a), Some(b)) = (pair[0].current.get(column), pair[1].current.get(column)) {
                jumps.push((b - a).abs());
            }
        }
    }
    jumps.greatest(&format!("current step of [{}]", table.kind.keyword()))
}

/// The figures of one column, all taken from the parsed file; the sweep is
/// read only to compare the file against what was simulated.
pub fn column_figures(spec: &Spec, text: &str, parsed: &IbisFile, run: &CornerRun, data: &CornerData) -> Result<Vec<Figure>> {
    let column = run.column;
    let vdd = iv::to_microvolts(run.corner.vdd()?);
    let mut figures = vec![figure("iv_tables_not_ascending", tables_not_ascending(text)? as f64)];
    let mut rows_max = 0;
    let mut step_misses = 0;
    let mut table_jumps = Vec::new();
    let mut readbacks = Vec::new();
    let mut jumps = Vec::new();
    for kind in IvKind::ALL {
        let table = parsed.model.table(kind).ok_or_else(|| fail!("the parsed file lacks [{}]", kind.keyword()))?;
        rows_max = rows_max.max(table.rows.len());
        let jump = worst_jump(table)?;
        jumps.push(figure(&format!("jump_{}_ma", kind.keyword().to_ascii_lowercase().replace(' ', "_")), jump * 1e3));
        table_jumps.push(jump);
        if jump > spec.sweep.clamp_step {
            step_misses += 1;
        }
        for row in &table.rows {
            let written = row.current.get(column).ok_or_else(|| fail!("[{}] has NA in the {} column", kind.keyword(), column.name()))?;
            let pad = iv::pad_voltage(kind, vdd, iv::to_microvolts(row.voltage));
            let simulated = iv::table_current(kind, &data.sweep, pad)
                .ok_or_else(|| fail!("[{}] row {} V was not simulated at {}", kind.keyword(), row.voltage, column.name()))?;
            readbacks.push((written - simulated).abs() / simulated.abs().max(1e-15));
        }
    }
    figures.push(figure("iv_rows_max", rows_max as f64));
    figures.push(figure("iv_step_misses", step_misses as f64));
    figures.push(figure("iv_worst_jump_ma", table_jumps.greatest("worst jump of an I-V table")? * 1e3));
    figures.extend(jumps);
    figures.push(figure("iv_readback_error_ppm", readbacks.greatest("readback error of an I-V row")? * 1e6));
    figures.push(figure("clamp_sum_error_ratio", clamp_sum_error(spec, parsed, column, vdd, &data.sweep)?));
    let c_comp = parsed.model.c_comp.get(column).ok_or_else(|| fail!("C_comp has NA in the {} column", column.name()))?;
    figures.push(figure("ccomp_pf", c_comp * 1e12));
    figures.push(figure("ccomp_zero_pf", data.ccomp[0] * 1e12));
    figures.push(figure("ccomp_vdd_pf", data.ccomp[2] * 1e12));
    Ok(figures)
}

/// Worst error of [GND Clamp] plus [POWER Clamp] against the three-stated
/// sweep beyond either rail, as a share of the row selection's tolerance.
pub fn clamp_sum_error(spec: &Spec, parsed: &IbisFile, column: Column, vdd: Microvolts, sweep: &Sweep) -> Result<f64> {
    let ground = parsed.model.table(IvKind::GndClamp).ok_or_else(|| fail!("no [GND Clamp]"))?;
    let power = parsed.model.table(IvKind::PowerClamp).ok_or_else(|| fail!("no [POWER Clamp]"))?;
    let rule = project::row_rule(spec);
    let mut errors = Vec::new();
    for (&pad, _) in sweep.points.iter() {
        // Beyond the rails and inside IBIS's range of -vdd to 2 vdd
        if (pad >= 0 && pad <= vdd) || pad < -vdd || pad > 2 * vdd {
            continue;
        }
        let Some(off) = sweep.current(State::Off, pad) else { continue };
        let v = iv::to_volts(pad);
        let sum = ground.current(column, v).ok_or_else(|| fail!("[GND Clamp] NA at {v} V"))?
            + power.current(column, iv::to_volts(vdd) - v).ok_or_else(|| fail!("[POWER Clamp] NA at {v} V"))?;
        errors.push((sum - off).abs() / rule.tolerance(off));
    }
    if errors.is_empty() {
        return Err(fail!("no sweep point lies beyond the rails"));
    }
    errors.greatest("clamp sum error beyond the rails")
}

// ---- V-t tables and [Ramp] -------------------------------------------------

/// The parsed waveform table of a V-t run: its edge, ending where the run's
/// fixture ends at this column's corner.
pub fn parsed_waveform<'a>(parsed: &'a IbisFile, spec: &Spec, transient: Transient, column: Column, vdd: f64) -> Result<&'a WaveformTable> {
    let termination = transient.termination(spec, vdd)?;
    let mut found = parsed.model.waveforms.iter().filter(|table| {
        table.edge == transient.edge && table.v_fixture.get(column).map_or(false, |v| (v - termination).abs() < 1e-9)
    });
    let table = found.next().ok_or_else(|| fail!("the parsed file has no [{}] into {termination} V at {}", transient.edge.keyword(), column.name()))?;
    if found.next().is_some() {
        return Err(fail!("the parsed file has two [{}] tables into {termination} V", transient.edge.keyword()));
    }
    Ok(table)
}

/// Figures of one column's V-t tables and [Ramp], taken from the parsed
/// file; the settled runs are read only to compare the file with them.
pub fn transient_figures(spec: &Spec, parsed: &IbisFile, run: &CornerRun, data: &CornerData) -> Result<Vec<Figure>> {
    let column = run.column;
    let vdd = run.corner.vdd()?;
    let buffer = Buffer::new(parsed, column)?;
    let mut load_line = Vec::new();
    let mut rows_max = 0;
    let mut row_errors = Vec::new();
    let mut each = Vec::new();
    for settled in &data.transients {
        let transient = settled.transient;
        let name = transient.name(spec);
        let (stop, error) = *settled.rounds.last().ok_or_else(|| fail!("{name} has no rounds"))?;
        each.push(figure(&format!("{name}_stop_ns"), stop * 1e9));
        each.push(figure(&format!("{name}_settle_error_mv"), error * 1e3));
        if transient.fixture.is_none() {
            let slope = parsed
                .model
                .ramp
                .as_ref()
                .and_then(|r| r.slope(transient.edge, column))
                .ok_or_else(|| fail!("[Ramp] has no {} entry in the {} column", transient.edge.name(), column.name()))?;
            let measured = vt::ramp(&settled.trace)?;
            each.push(figure(&format!("{name}_v_per_ns"), slope.dv / slope.dt * 1e-9));
            let readback = ((slope.dv / slope.dt) / (measured.dv / measured.dt) - 1.0).abs();
            each.push(figure(&format!("{name}_readback_error_ppm"), readback * 1e6));
            continue;
        }
        let table = parsed_waveform(parsed, spec, transient, column, vdd)?;
        rows_max = rows_max.max(table.rows.len());
        let written = table.settled(column).ok_or_else(|| fail!("{name}: NA in the last row at {}", column.name()))?;
        let v_fixture = table.v_fixture.get(column).ok_or_else(|| fail!("{name}: no V_fixture at {}", column.name()))?;
        let (state, _) = transient.states();
        let solved = dc::solve_level(&buffer, state, table.r_fixture, v_fixture).map_err(|e| e.context(format!("load line of {name}")))?;
        each.push(figure(&format!("{name}_load_line_mv"), (written - solved) * 1e3));
        load_line.push((name.clone(), (written - solved) / vdd));
        // Interpolation of the parsed table at every simulated sample
        let bound = spec.transient.row_error_share * vt::swing(&settled.trace).abs();
        let mut errors = Vec::new();
        for (&t, &v) in settled.trace.time.iter().zip(&settled.trace.voltage) {
            let read = table.voltage(column, t).ok_or_else(|| fail!("{name}: NA at {t} s"))?;
            errors.push((read - v).abs() / bound);
        }
        row_errors.push(errors.greatest(&format!("row error of {name}"))?);
        let trace = crate::playback::solve::table_trace(table, column)?;
        each.push(figure(&format!("{name}_t50_ns"), vt::share_crossing(&trace, 0.5)? * 1e9));
    }
    let worst = vt::worst(&load_line)?.1;
    let mut figures = vec![
        figure("vt_load_line_error_share", worst.abs()),
        figure("vt_rows_max", rows_max as f64),
        figure("vt_row_error_ratio", row_errors.greatest("row error of a V-t table")?),
    ];
    figures.extend(each);
    Ok(figures)
}

// ---- DC playback -----------------------------------------------------------

/// Figures of one corner's DC playback: the worst error against the
/// transistor netlist, in mV and over its bound, and each load's error.
pub fn dc_figures(spec: &Spec, points: &[DcPoint]) -> Result<(Vec<Figure>, DcSummary)> {
    let bound = spec.correlation.level_bound;
    let summary = dc::summarise(points, bound)?;
    let mut figures = vec![
        figure("dc_level_error_mv", summary.worst_error * 1e3),
        figure("dc_level_error_ratio", summary.worst_error / bound),
        figure("dc_level_misses", summary.misses.len() as f64),
        figure("dc_solver_error_mv", summary.worst_solver_error * 1e3),
    ];
    for point in points {
        figures.push(figure(&format!("dc_error_mv_{}", point.load.name()), point.error() * 1e3));
    }
    Ok((figures, summary))
}

// ---- Fixture playback ------------------------------------------------------

/// Figures of one corner's fixture playback: per edge the worst voltage
/// error, in mV and over the level bound, the worst crossing error over its
/// bound and the worst condition number with its time, then each table's.
pub fn fixture_figures(spec: &Spec, edges: &[EdgePlayback]) -> Result<Vec<Figure>> {
    let bound = spec.correlation.level_bound;
    let mut figures = Vec::new();
    let mut each = Vec::new();
    for played in edges {
        let edge = played.coefficients.edge.name();
        let level = played.comparisons.iter().map(|c| c.worst_error).greatest(&format!("{edge} playback error"))?;
        let mut ratios = Vec::new();
        for comparison in &played.comparisons {
            ratios.push(comparison.timing_ratio()?);
            let name = &comparison.name;
            each.push(figure(&format!("playback_{name}_level_error_mv"), comparison.worst_error * 1e3));
            each.push(figure(&format!("playback_{name}_settled_error_mv"), comparison.settled_error * 1e3));
            for crossing in &comparison.crossings {
                let percent = (crossing.share * 100.0).round();
                each.push(figure(&format!("playback_{name}_t{percent}_error_ps"), crossing.error * 1e12));
            }
        }
        let (time, condition) = played.coefficients.worst_condition()?;
        figures.push(figure(&format!("playback_{edge}_level_error_mv"), level * 1e3));
        figures.push(figure(&format!("playback_{edge}_level_error_ratio"), level / bound));
        figures.push(figure(&format!("playback_{edge}_timing_ratio"), ratios.greatest(&format!("{edge} timing ratio"))?));
        figures.push(figure(&format!("playback_{edge}_condition"), condition));
        figures.push(figure(&format!("playback_{edge}_condition_ns"), time * 1e9));
    }
    figures.extend(each);
    Ok(figures)
}
