// ---------------------------------------------------------------------------
// iv.rs
// I-V sweeps, shared rows and the four tables
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::cache::Vectors;
use crate::deck;
use crate::error::Result;
use crate::fail;
use crate::ibis::{Column, IvKind, IvRow, IvTable, Triple};
use crate::ngspice::binding::Values;
use crate::ngspice::Analysis;
use crate::pick::Greatest;

/// Grid voltages are held as whole microvolts so that rows of different
/// corners meet exactly.
pub type Microvolts = i64;

pub fn to_microvolts(volts: f64) -> Microvolts {
    (volts * 1e6).round() as Microvolts
}

pub fn to_volts(microvolts: Microvolts) -> f64 {
    microvolts as f64 * 1e-6
}

// ---- Driver states ---------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum State {
    Low,
    High,
    Off,
}

impl State {
    pub const ALL: [State; 3] = [State::Low, State::High, State::Off];

    pub fn name(self) -> &'static str {
        match self {
            State::Low => "low",
            State::High => "high",
            State::Off => "off",
        }
    }
}

/// Source levels of one corner that the sweeps switch between.
#[derive(Clone, Debug)]
pub struct Levels {
    pub oe_n_driving: f64,
    pub oe_n_off: f64,
    pub out_low: f64,
    pub out_high: f64,
}

/// OE_N and OUT levels of a driver state.
pub fn state_levels(state: State, levels: &Levels) -> (f64, f64) {
    match state {
        State::Low => (levels.oe_n_driving, levels.out_low),
        State::High => (levels.oe_n_driving, levels.out_high),
        State::Off => (levels.oe_n_off, levels.out_low),
    }
}

// ---- Sweep plan ------------------------------------------------------------

/// One stretch of the pad voltage swept at one step.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Stretch {
    pub from: Microvolts,
    pub to: Microvolts,
    pub step: Microvolts,
}

impl Stretch {
    pub fn points(&self) -> usize {
        ((self.to - self.from) / self.step) as usize + 1
    }

    pub fn tag(&self) -> String {
        format!("{}_{}_{}", self.from, self.to, self.step)
    }
}

/// One driver state swept over one stretch, from decks/iv_sweep.ctl.
pub fn sweep_analysis(stretch: Stretch, state: State, levels: &Levels, template: &str) -> Result<Analysis> {
    let (oe_n, out) = state_levels(state, levels);
    let values = deck::values(&[
        ("oe_n", oe_n),
        ("out", out),
        ("from", to_volts(stretch.from)),
        ("to", to_volts(stretch.to)),
        ("step", to_volts(stretch.step)),
    ]);
    let (alters, line) = deck::control(template, &values).map_err(|e| fail!("decks/iv_sweep.ctl: {e}"))?;
    Ok(Analysis {
        name: format!("iv_{}_{}", state.name(), stretch.tag()),
        alters,
        line,
        save: vec!["v(sweep)".into(), "i(vsweep)".into()],
        points: Some(stretch.points()),
        until: None,
        last: Vec::new(),
        restart: None,
    })
}

// ---- Sweep data ------------------------------------------------------------

/// Pad currents of one corner, positive into the buffer, by grid voltage.
#[derive(Clone, Debug, Default)]
pub struct Sweep {
    pub points: BTreeMap<Microvolts, [f64; 3]>,
}

pub fn real<'a>(vectors: &'a Vectors, name: &str) -> Result<&'a [f64]> {
    match vectors.get(name) {
        Some(Values::Real(v)) => Ok(v),
        Some(Values::Complex(_)) => Err(fail!("vector {name} is complex, not real")),
        None => Err(fail!("vector {name} is missing")),
    }
}

/// The one value of a real vector, as an operating point saves it.
pub fn single(vectors: &Vectors, name: &str) -> Result<f64> {
    match real(vectors, name)? {
        [value] => Ok(*value),
        values => Err(fail!("vector {name} holds {} points, not 1", values.len())),
    }
}

impl Sweep {
    /// Adds one state's DC sweep over a stretch.
    pub fn add(&mut self, stretch: Stretch, state: State, vectors: &Vectors) -> Result<()> {
        let pad = real(vectors, "v(sweep)")?;
        let source = real(vectors, "i(vsweep)")?;
        if pad.len() != stretch.points() || source.len() != stretch.points() {
            return Err(fail!("sweep {} holds {} points, not {}", stretch.tag(), pad.len(), stretch.points()));
        }
        let slot = State::ALL.iter().position(|s| *s == state).ok_or_else(|| fail!("unknown state"))?;
        let mut checked = Vec::with_capacity(pad.len());
        for (k, (&v, &i)) in pad.iter().zip(source).enumerate() {
            let grid = stretch.from + k as Microvolts * stretch.step;
            if (v - to_volts(grid)).abs() > 1e-9 {
                return Err(fail!("sweep point {k} lies at {v} V, off the grid voltage {}", to_volts(grid)));
            }
            // The source's branch current flows into its + terminal, so the
            // current into the buffer is its negative.
            checked.push((grid, -i));
        }
        for (grid, current) in checked {
            self.points.entry(grid).or_insert([f64::NAN; 3])[slot] = current;
        }
        Ok(())
    }

    pub fn current(&self, state: State, grid: Microvolts) -> Option<f64> {
        let slot = State::ALL.iter().position(|s| *s == state)?;
        self.points.get(&grid).map(|p| p[slot]).filter(|x| x.is_finite())
    }

    /// Simulated currents, one a point and state.
    pub fn solved(&self) -> usize {
        self.points.values().map(|p| p.iter().filter(|x| x.is_finite()).count()).sum()
    }
}

// ---- Table axes ------------------------------------------------------------

/// A corner's sweep with the supply that its supply-referenced tables use.
pub struct CornerSweep<'a> {
    pub column: Column,
    pub vdd: Microvolts,
    pub sweep: &'a Sweep,
}

/// Table voltage to pad voltage at a corner.
pub fn pad_voltage(kind: IvKind, vdd: Microvolts, axis: Microvolts) -> Microvolts {
    if kind.supply_referenced() { vdd - axis } else { axis }
}

/// The table's current at one pad voltage of a corner's sweep.
pub fn table_current(kind: IvKind, sweep: &Sweep, pad: Microvolts) -> Option<f64> {
    let off = sweep.current(State::Off, pad)?;
    match kind {
        IvKind::Pulldown => Some(sweep.current(State::Low, pad)? - off),
        IvKind::Pullup => Some(sweep.current(State::High, pad)? - off),
        IvKind::GndClamp | IvKind::PowerClamp => Some(off),
    }
}

/// Axis range of each table. [GND Clamp] ends at the lowest vdd of the set so
/// that no column counts upper-clamp current that [POWER Clamp] also holds.
pub fn axis_range(kind: IvKind, vdd_low: Microvolts, vdd_high: Microvolts) -> (Microvolts, Microvolts) {
    match kind {
        IvKind::Pulldown => (-vdd_high, 2 * vdd_high),
        IvKind::Pullup => (-vdd_high, vdd_low + vdd_high),
        IvKind::GndClamp => (-vdd_high, vdd_low),
        IvKind::PowerClamp => (-vdd_high, 0),
    }
}

/// Candidate rows: axis points where every column has a simulated current.
pub fn candidates(kind: IvKind, corners: &[CornerSweep]) -> Result<Vec<(Microvolts, Vec<f64>)>> {
    let vdd_low = corners.iter().map(|c| c.vdd).min().ok_or_else(|| fail!("no corner"))?;
    let vdd_high = corners.iter().map(|c| c.vdd).max().ok_or_else(|| fail!("no corner"))?;
    let (from, to) = axis_range(kind, vdd_low, vdd_high);
    // Axis points of every corner, since refined points of a supply-referenced
    // table sit at different pad voltages in each corner
    let mut axes: Vec<Microvolts> = corners
        .iter()
        .flat_map(|c| c.sweep.points.keys().map(move |&pad| if kind.supply_referenced() { c.vdd - pad } else { pad }))
        .filter(|axis| *axis >= from && *axis <= to)
        .collect();
    axes.sort();
    axes.dedup();
    let mut rows = Vec::new();
    for axis in axes {
        let currents: Option<Vec<f64>> = corners
            .iter()
            .map(|c| table_current(kind, c.sweep, pad_voltage(kind, c.vdd, axis)))
            .collect();
        if let Some(currents) = currents {
            rows.push((axis, currents));
        }
    }
    rows.sort_by_key(|(axis, _)| *axis);
    if rows.first().map(|r| r.0) != Some(from) || rows.last().map(|r| r.0) != Some(to) {
        return Err(fail!("[{}] lacks simulated points at the ends of {}..{} V", kind.keyword(), to_volts(from), to_volts(to)));
    }
    Ok(rows)
}

// ---- Row selection ---------------------------------------------------------

#[derive(Clone, Copy, Debug)]
pub struct RowRule {
    pub step: f64,
    pub floor: f64,
    pub share: f64,
    /// Share of the tolerance that lines between rows may use at a grid
    /// point; the rest is left for the curve between grid points.
    pub fit_share: f64,
    pub max_rows: usize,
}

impl RowRule {
    pub fn tolerance(&self, current: f64) -> f64 {
        self.floor.max(self.share * current.abs())
    }
}

/// Rows chosen, with the worst jump between neighbouring rows in any column.
#[derive(Clone, Debug)]
pub struct Selection {
    pub indices: Vec<usize>,
    pub worst_jump: f64,
}

fn fits(points: &[(Microvolts, Vec<f64>)], from: usize, to: usize, rule: &RowRule) -> bool {
    let (xa, ya) = (&points[from].0, &points[from].1);
    let (xb, yb) = (&points[to].0, &points[to].1);
    for column in 0..ya.len() {
        if (yb[column] - ya[column]).abs() > rule.step {
            return false;
        }
    }
    for point in &points[from + 1..to] {
        let t = (point.0 - xa) as f64 / (xb - xa) as f64;
        for column in 0..ya.len() {
            let line = ya[column] + t * (yb[column] - ya[column]);
            if (line - point.1[column]).abs() > rule.tolerance(point.1[column]) * rule.fit_share {
                return false;
            }
        }
    }
    true
}

fn greedy(points: &[(Microvolts, Vec<f64>)], rule: &RowRule, kept: &[Microvolts]) -> Vec<usize> {
    let mut chosen = vec![0];
    let mut at = 0;
    while at + 1 < points.len() {
        let mut next = at + 1;
        while next + 1 < points.len() && !kept.contains(&points[next].0) && fits(points, at, next + 1, rule) {
            next += 1;
        }
        chosen.push(next);
        at = next;
    }
    chosen
}

/// Axis point that every table keeps as a row: 0 V of its own axis, the pad
/// at ground for [Pulldown] and [GND Clamp] and at vdd for [Pullup] and
/// [POWER Clamp]. A driver at rest sits there, and a straight line between
/// rows on either side of it leaves a current that moves the rest level by
/// millivolts.
pub const REST_ROW: Microvolts = 0;

/// Picks rows from simulated points so that neighbours differ by at most the
/// step and straight lines between rows stay within the tolerance, keeping
/// every point of `kept` as a row. A table that needs more rows than the
/// limit fails with the count it needs; the rule is never widened to fit.
pub fn select_rows(points: &[(Microvolts, Vec<f64>)], rule: &RowRule, kept: &[Microvolts]) -> Result<Selection> {
    if points.len() < 2 {
        return Err(fail!("a table needs two points, got {}", points.len()));
    }
    if let Some(missing) = kept.iter().find(|axis| !points.iter().any(|(point, _)| point == *axis)) {
        return Err(fail!("no simulated point at {:.6} V, which must be a row", to_volts(*missing)));
    }
    let chosen = greedy(points, rule, kept);
    if chosen.len() > rule.max_rows {
        return Err(fail!(
            "the row rule (clamp step {} mA, tolerance {} mA or {} of the current, {} of it at grid points) needs {} rows, \
             beyond the specification's limit of {}",
            rule.step * 1e3,
            rule.floor * 1e3,
            rule.share,
            rule.fit_share,
            chosen.len(),
            rule.max_rows
        ));
    }
    let worst_jump = chosen
        .windows(2)
        .flat_map(|w| {
            let (a, b) = (&points[w[0]].1, &points[w[1]].1);
            a.iter().zip(b).map(|(x, y)| (y - x).abs()).collect::<Vec<_>>()
        })
        .greatest("jump between chosen rows")?;
    Ok(Selection { indices: chosen, worst_jump })
}

/// Builds one table with its columns in typ, min, max order.
pub fn build_table(kind: IvKind, corners: &[CornerSweep], rule: &RowRule) -> Result<(IvTable, Selection)> {
    let points = candidates(kind, corners)?;
    let selection = select_rows(&points, rule, &[REST_ROW]).map_err(|e| e.context(format!("[{}]", kind.keyword())))?;
    let mut rows = Vec::new();
    for &index in &selection.indices {
        let (axis, currents) = &points[index];
        let mut triple = Triple { typ: None, min: None, max: None };
        for (corner, &current) in corners.iter().zip(currents) {
            match corner.column {
                Column::Typ => triple.typ = Some(current),
                Column::Min => triple.min = Some(current),
                Column::Max => triple.max = Some(current),
            }
        }
        rows.push(IvRow { voltage: to_volts(*axis), current: triple });
    }
    Ok((IvTable { kind, rows }, selection))
}
