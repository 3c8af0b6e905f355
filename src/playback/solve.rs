// ---------------------------------------------------------------------------
// playback/solve.rs
// Switching coefficients from an edge's two waveform tables
// ---------------------------------------------------------------------------

use crate::config::Spec;
use crate::error::Result;
use crate::extract::iv::State;
use crate::extract::vt::{self, Trace};
use crate::fail;
use crate::ibis::{Column, Edge, IbisFile, IvKind, WaveformTable};
use crate::pick::worst;

use super::{coefficients, render_pwl, Buffer, Pairs};

// ---- Waveform tables of an edge --------------------------------------------

/// One waveform table of an edge at a column, with its fixture.
#[derive(Clone, Debug, PartialEq)]
pub struct FixtureWave {
    /// Name of the run that made it, such as vt_rising_gnd.
    pub name: String,
    pub edge: Edge,
    pub r_fixture: f64,
    pub v_fixture: f64,
    pub c_fixture: f64,
    pub trace: Trace,
}

/// A column of a parsed waveform table as a trace.
pub fn table_trace(table: &WaveformTable, column: Column) -> Result<Trace> {
    let mut time = Vec::new();
    let mut voltage = Vec::new();
    for row in &table.rows {
        time.push(row.time);
        voltage.push(row.voltage.get(column).ok_or_else(|| fail!("[{}] has NA at {} s in the {} column", table.edge.keyword(), row.time, column.name()))?);
    }
    Trace::new(time, voltage).map_err(|e| e.context(format!("[{}] in the {} column", table.edge.keyword(), column.name())))
}

/// Name of a table's run from its edge and where its fixture ends.
pub fn wave_name(edge: Edge, v_fixture: f64, vdd: f64) -> String {
    let end = if v_fixture == 0.0 {
        "gnd".to_string()
    } else if (v_fixture - vdd).abs() < 1e-9 {
        "vddio".to_string()
    } else {
        format!("{v_fixture}v")
    };
    vt::table_name(edge, &end)
}

/// The two waveform tables of an edge, in the order of the file. The solve
/// needs exactly two, into fixtures that end at different voltages.
pub fn edge_tables(file: &IbisFile, edge: Edge, column: Column, vdd: f64) -> Result<[FixtureWave; 2]> {
    let keyword = edge.keyword();
    let tables: Vec<&WaveformTable> = file.model.waveforms.iter().filter(|t| t.edge == edge).collect();
    let mut waves = Vec::new();
    for table in &tables {
        let v_fixture = table
            .v_fixture
            .get(column)
            .ok_or_else(|| fail!("[{keyword}] has no V_fixture in the {} column", column.name()))?;
        if table.l_fixture.is_some_and(|l| l != 0.0) {
            return Err(fail!("[{keyword}] into {v_fixture} V has L_fixture, which the playback circuit does not hold"));
        }
        let name = wave_name(edge, v_fixture, vdd);
        if table.rows.len() < 2 {
            return Err(fail!("{name}: [{keyword}] has {} rows; the solve needs two", table.rows.len()));
        }
        let trace = table_trace(table, column).map_err(|e| e.context(&name))?;
        // The fixture current needs the capacitor stated, 0 included
        let c_fixture = table.c_fixture.ok_or_else(|| fail!("{name}: [{keyword}] states no C_fixture"))?;
        waves.push(FixtureWave { name, edge, r_fixture: table.r_fixture, v_fixture, c_fixture, trace });
    }
    match <[FixtureWave; 2]>::try_from(waves) {
        Ok(pair) if pair[0].v_fixture == pair[1].v_fixture => {
            Err(fail!("both [{keyword}] tables end at {} V; the solve needs two fixture ends", pair[0].v_fixture))
        }
        Ok(pair) => Ok(pair),
        Err(waves) => Err(fail!("the model has {} [{keyword}] tables in the {} column; the solve needs two", waves.len(), column.name())),
    }
}

// ---- Solve -----------------------------------------------------------------

/// Ku and Kd of one edge on the solve axis, with each point's condition
/// number.
#[derive(Clone, Debug, PartialEq)]
pub struct Coefficients {
    pub edge:      Edge,
    pub column:    Column,
    pub time:      Vec<f64>,
    pub pullup:    Vec<f64>,
    pub pulldown:  Vec<f64>,
    pub condition: Vec<f64>,
    /// End of the fine stretch of the axis.
    pub fine_end:  f64,
}

/// 2-norm condition number of a 2 by 2 matrix, from its singular values:
/// their product is |det| and the sum of their squares is the sum of the
/// squared entries. Infinite where the matrix is singular.
pub fn condition(m: [[f64; 2]; 2]) -> f64 {
    let det = m[0][0] * m[1][1] - m[0][1] * m[1][0];
    let squares = m.iter().flatten().map(|x| x * x).sum::<f64>();
    if det == 0.0 || !det.is_finite() {
        return f64::INFINITY;
    }
    let root = (squares * squares - 4.0 * det * det).max(0.0).sqrt();
    (squares + root) / (2.0 * det.abs())
}

/// Ku and Kd at one point: rows [Ipu, Ipd] at the two pad voltages against
/// the right-hand sides. A singular or ill-conditioned point fails by its
/// time and is never divided through.
pub fn solve_point(m: [[f64; 2]; 2], rhs: [f64; 2], time: f64, limit: f64) -> Result<(f64, f64, f64)> {
    let kappa = condition(m);
    if !kappa.is_finite() {
        return Err(fail!("the system is singular at {:.4} ns", time * 1e9));
    }
    if kappa > limit {
        return Err(fail!("the system is ill-conditioned at {:.4} ns, condition number {kappa:.4e} past the limit {limit}", time * 1e9));
    }
    let det = m[0][0] * m[1][1] - m[0][1] * m[1][0];
    let ku = (rhs[0] * m[1][1] - m[0][1] * rhs[1]) / det;
    let kd = (m[0][0] * rhs[1] - m[1][0] * rhs[0]) / det;
    Ok((ku, kd, kappa))
}

/// Axis times closer than this merge, far below any step of ngspice's.
const MERGE: f64 = 1e-15;

/// The solve axis: every row of both tables, and the step over the edge, up
/// to the margin past the later crossing of the edge share.
pub fn solve_axis(waves: &[FixtureWave; 2], step: f64, margin: f64, limit: usize) -> Result<(Vec<f64>, f64)> {
    let mut fine_end = 0.0_f64;
    for wave in waves {
        let (first, last) = (wave.trace.first(), wave.trace.last());
        fine_end = fine_end.max(vt::edge_end(&wave.trace, first, last, margin).map_err(|e| e.context(&wave.name))?);
    }
    for wave in waves {
        if wave.trace.end() < fine_end {
            return Err(fail!(
                "{} is truncated: it ends at {:.4} ns, inside the edge that runs to {:.4} ns",
                wave.name,
                wave.trace.end() * 1e9,
                fine_end * 1e9
            ));
        }
    }
    let steps = (fine_end / step).ceil() as usize;
    if steps > limit {
        return Err(fail!("the edge to {:.4} ns takes {steps} steps of {step:e} s, past the axis limit of {limit}", fine_end * 1e9));
    }
    let mut axis: Vec<f64> = (0..steps).map(|k| k as f64 * step).collect();
    axis.push(fine_end);
    axis.extend(waves.iter().flat_map(|w| w.trace.time.iter().copied()));
    axis.sort_by(f64::total_cmp);
    let mut merged: Vec<f64> = Vec::with_capacity(axis.len());
    for t in axis {
        if merged.last().is_none_or(|&last| t - last >= MERGE) {
            merged.push(t);
        }
    }
    Ok((merged, fine_end))
}

/// Slope of a waveform at each axis point: central differences inside,
/// one-sided at the ends.
pub fn slopes(axis: &[f64], volts: &[f64]) -> Vec<f64> {
    let last = axis.len() - 1;
    (0..axis.len())
        .map(|k| {
            let (a, b) = (k.saturating_sub(1), (k + 1).min(last));
            (volts[b] - volts[a]) / (axis[b] - axis[a])
        })
        .collect()
}

/// Solves Ku and Kd of an edge from its two tables. With currents into the
/// buffer positive, at each point and for each fixture,
/// Ku Ipu(V) + Kd Ipd(V) = -Ifix - Iclamp(V) - C_comp dV/dt,
/// where Ifix = (V - V_fixture) / R_fixture + C_fixture dV/dt.
pub fn solve(buffer: &Buffer, waves: &[FixtureWave; 2], spec: &Spec) -> Result<Coefficients> {
    let edge = waves[0].edge;
    let what = format!("{} solve at {}", edge.name(), buffer.column.name());
    let playback = &spec.playback;
    let (axis, fine_end) =
        solve_axis(waves, playback.solve_step, spec.transient.edge_margin, playback.axis_limit).map_err(|e| e.context(&what))?;
    let volts: Vec<Vec<f64>> = waves.iter().map(|w| axis.iter().map(|&t| w.trace.at(t)).collect()).collect();
    let rates: Vec<Vec<f64>> = volts.iter().map(|v| slopes(&axis, v)).collect();
    let mut result = Coefficients {
        edge,
        column: buffer.column,
        time: axis.clone(),
        pullup: Vec::with_capacity(axis.len()),
        pulldown: Vec::with_capacity(axis.len()),
        condition: Vec::with_capacity(axis.len()),
        fine_end,
    };
    for (k, &t) in axis.iter().enumerate() {
        let mut m = [[0.0; 2]; 2];
        let mut rhs = [0.0; 2];
        for (i, wave) in waves.iter().enumerate() {
            let (v, rate) = (volts[i][k], rates[i][k]);
            let fixture = (v - wave.v_fixture) / wave.r_fixture + wave.c_fixture * rate;
            let clamp = buffer.table_current(IvKind::GndClamp, v)? + buffer.table_current(IvKind::PowerClamp, v)?;
            m[i] = [buffer.table_current(IvKind::Pullup, v)?, buffer.table_current(IvKind::Pulldown, v)?];
            rhs[i] = -fixture - clamp - buffer.c_comp * rate;
        }
        let (ku, kd, kappa) = solve_point(m, rhs, t, playback.condition_limit).map_err(|e| e.context(&what))?;
        result.pullup.push(ku);
        result.pulldown.push(kd);
        result.condition.push(kappa);
    }
    Ok(result)
}

impl Coefficients {
    /// The greatest condition number and its time.
    pub fn worst_condition(&self) -> Result<(f64, f64)> {
        let (index, value) = worst(&self.condition, |c| *c).ok_or_else(|| fail!("no condition number to pick the worst of"))?;
        Ok((self.time[index], value))
    }

    /// Ku and Kd at a time, straight between axis points and held beyond.
    pub fn at(&self, time: f64) -> (f64, f64) {
        (vt::interpolate(&self.time, &self.pullup, time), vt::interpolate(&self.time, &self.pulldown, time))
    }

    /// Sources of decks/playback.cir: this edge's pair as pwl() from the
    /// stimulus edge, the other pair at the state before that edge.
    pub fn pairs(&self) -> Result<Pairs> {
        let ku = render_pwl(&self.time, &self.pullup)?;
        let kd = render_pwl(&self.time, &self.pulldown)?;
        let held = |value: f64| format!("dc {value}");
        Ok(match self.edge {
            Edge::Rising => {
                let (ku_low, kd_low) = coefficients(State::Low);
                Pairs { ku_rising: ku, kd_rising: kd, ku_falling: held(ku_low), kd_falling: held(kd_low) }
            }
            Edge::Falling => {
                let (ku_high, kd_high) = coefficients(State::High);
                Pairs { ku_rising: held(ku_high), kd_rising: held(kd_high), ku_falling: ku, kd_falling: kd }
            }
        })
    }
}
