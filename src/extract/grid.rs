// ---------------------------------------------------------------------------
// grid.rs
// Adaptive I-V grid shared by the three corners
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;

use super::iv::{self, CornerSweep, Microvolts, RowRule, State, Stretch, Sweep};
use crate::error::Result;
use crate::fail;
use crate::ibis::{Column, IvKind, IvTable};
use crate::pick::Greatest;

// ---- Table states ----------------------------------------------------------

/// Driver states simulated at each point of a table's grid. Each table has a
/// grid of its own on its own axis, so the clamps' dense knees cost only
/// three-stated points and every corner simulates the same axis points.
pub fn states(kind: IvKind) -> &'static [State] {
    match kind {
        IvKind::Pulldown => &[State::Low, State::Off],
        IvKind::Pullup => &[State::High, State::Off],
        IvKind::GndClamp | IvKind::PowerClamp => &[State::Off],
    }
}

// ---- Rule ------------------------------------------------------------------

#[derive(Clone, Copy, Debug)]
pub struct GridRule {
    pub base: Microvolts,
    pub finest: Microvolts,
    pub refine_factor: Microvolts,
    pub refine_limit: u32,
    /// Share of the clamp step beyond which neighbours are split, so that
    /// rows can be packed close to the step.
    pub jump_share: f64,
    pub rows: RowRule,
}

impl GridRule {
    /// Rounds that a grid can take: the base round, one a halving down to the
    /// finest step, one a finer sweep, and one to find nothing left.
    pub fn round_limit(&self) -> usize {
        let mut halvings = 0;
        let mut width = self.base;
        while width >= 2 * self.finest {
            width = (width + 2 * self.finest - 1) / (2 * self.finest) * self.finest;
            halvings += 1;
        }
        halvings + self.refine_limit as usize + 2
    }

    fn check(&self) -> Result<()> {
        if self.finest <= 0 || self.base < self.finest || self.base % self.finest != 0 {
            return Err(fail!(
                "the base step {} V must be a whole multiple of the finest step {} V",
                iv::to_volts(self.base),
                iv::to_volts(self.finest)
            ));
        }
        if self.refine_limit > 0 && self.refine_factor < 2 {
            return Err(fail!("the refine factor must be at least 2, not {}", self.refine_factor));
        }
        Ok(())
    }

    /// The split point of an interval, on the finest grid.
    fn midpoint(&self, from: Microvolts, to: Microvolts) -> Microvolts {
        from + self.finest * ((to - from) / (2 * self.finest))
    }
}

// ---- Grid ------------------------------------------------------------------

/// An interval awaiting judgement, with every point simulated in it. At depth
/// 0 the inner point is a midpoint; deeper, the points are a finer sweep.
#[derive(Clone, Debug)]
struct Open {
    points: Vec<Microvolts>,
    depth: u32,
}

#[derive(Clone, Debug)]
pub struct Grid {
    pub kind: IvKind,
    pub range: (Microvolts, Microvolts),
    pub points: BTreeSet<Microvolts>,
    open: Vec<Open>,
    requested: Vec<Microvolts>,
}

impl Grid {
    /// The base grid with the midpoint of each interval wide enough to split.
    pub fn new(kind: IvKind, vdd_low: Microvolts, vdd_high: Microvolts, rule: &GridRule) -> Result<Grid> {
        rule.check()?;
        let (from, to) = iv::axis_range(kind, vdd_low, vdd_high);
        if (to - from) % rule.finest != 0 {
            return Err(fail!("[{}] spans {} V, not a whole number of finest steps", kind.keyword(), iv::to_volts(to - from)));
        }
        let mut breaks: BTreeSet<Microvolts> = (0..).map(|k| from + k * rule.base).take_while(|v| *v < to).collect();
        breaks.insert(to);
        // The driver's rest point, which every table keeps as a row, breaks
        // its base interval unless it is that interval's midpoint
        let rest = iv::REST_ROW;
        if from < rest && to > rest && !breaks.contains(&rest) {
            if (rest - from) % rule.finest != 0 {
                return Err(fail!("[{}] starts at {} V, off the finest grid through 0 V", kind.keyword(), iv::to_volts(from)));
            }
            let (Some(&below), Some(&above)) = (breaks.range(..rest).next_back(), breaks.range(rest..).next()) else {
                return Err(fail!("[{}] has no base interval around 0 V", kind.keyword()));
            };
            if above - below < 2 * rule.finest || rule.midpoint(below, above) != rest {
                breaks.insert(rest);
            }
        }
        let mut grid = Grid {
            kind,
            range: (from, to),
            points: BTreeSet::new(),
            open: Vec::new(),
            requested: Vec::new(),
        };
        let breaks: Vec<Microvolts> = breaks.into_iter().collect();
        for &point in &breaks {
            grid.request(point);
        }
        for pair in breaks.windows(2) {
            grid.open_interval(pair[0], pair[1], rule);
        }
        Ok(grid)
    }

    fn request(&mut self, point: Microvolts) {
        if self.points.insert(point) {
            self.requested.push(point);
        }
    }

    fn open_interval(&mut self, from: Microvolts, to: Microvolts, rule: &GridRule) {
        if to - from >= 2 * rule.finest {
            let middle = rule.midpoint(from, to);
            self.request(middle);
            self.open.push(Open { points: vec![from, middle, to], depth: 0 });
        } else {
            self.open.push(Open { points: vec![from, to], depth: 0 });
        }
    }

    fn sweep_finer(&mut self, from: Microvolts, to: Microvolts, depth: u32, rule: &GridRule) {
        if depth > rule.refine_limit {
            return;
        }
        let step = (to - from) / rule.refine_factor;
        if step < 1 {
            return;
        }
        let mut points = vec![from];
        points.extend((1..).map(|k| from + k * step).take_while(|v| *v < to));
        points.push(to);
        for &point in &points[1..points.len() - 1] {
            self.request(point);
        }
        self.open.push(Open { points, depth });
    }

    /// Points asked for since the last call, ascending, to simulate at every
    /// corner before the grid is refined again.
    pub fn take_requests(&mut self) -> Vec<Microvolts> {
        let mut points = std::mem::take(&mut self.requested);
        points.sort();
        points
    }

    pub fn is_settled(&self) -> bool {
        self.open.is_empty() && self.requested.is_empty()
    }

    pub fn pad(&self, vdd: Microvolts, axis: Microvolts) -> Microvolts {
        iv::pad_voltage(self.kind, vdd, axis)
    }

    /// The table's current at one axis point of each corner.
    fn currents(&self, corners: &[CornerSweep], axis: Microvolts) -> Result<Vec<f64>> {
        corners
            .iter()
            .map(|corner| {
                iv::table_current(self.kind, corner.sweep, self.pad(corner.vdd, axis)).ok_or_else(|| {
                    fail!("[{}] at {} V of corner {} was not simulated", self.kind.keyword(), iv::to_volts(axis), corner.column.name())
                })
            })
            .collect()
    }

    fn jumps(&self, corners: &[CornerSweep], from: Microvolts, to: Microvolts, rule: &GridRule) -> Result<bool> {
        let start = self.currents(corners, from)?;
        let end = self.currents(corners, to)?;
        Ok(start.iter().zip(&end).any(|(a, b)| (b - a).abs() > rule.rows.step * rule.jump_share))
    }

    fn bends(&self, corners: &[CornerSweep], from: Microvolts, middle: Microvolts, to: Microvolts, rule: &GridRule) -> Result<bool> {
        let start = self.currents(corners, from)?;
        let inner = self.currents(corners, middle)?;
        let end = self.currents(corners, to)?;
        let share = (middle - from) as f64 / (to - from) as f64;
        Ok(start.iter().zip(&inner).zip(&end).any(|((a, m), b)| (a + share * (b - a) - m).abs() > rule.rows.tolerance(*m)))
    }

    /// Judges every open interval against the simulated currents and opens
    /// the intervals of the next round. Returns how many were split.
    pub fn refine(&mut self, corners: &[CornerSweep], rule: &GridRule) -> Result<usize> {
        let open = std::mem::take(&mut self.open);
        let mut split = 0;
        for interval in open {
            let points = &interval.points;
            if interval.depth == 0 && points.len() == 3 {
                let (from, middle, to) = (points[0], points[1], points[2]);
                if self.bends(corners, from, middle, to, rule)? || self.jumps(corners, from, to, rule)? {
                    split += 1;
                    for (a, b) in [(from, middle), (middle, to)] {
                        if b - a >= 2 * rule.finest {
                            self.open_interval(a, b, rule);
                        } else if self.jumps(corners, a, b, rule)? {
                            self.sweep_finer(a, b, 1, rule);
                        }
                    }
                }
            } else {
                for pair in points.windows(2) {
                    if self.jumps(corners, pair[0], pair[1], rule)? {
                        split += 1;
                        self.sweep_finer(pair[0], pair[1], interval.depth + 1, rule);
                    }
                }
            }
        }
        Ok(split)
    }
}

// ---- Sweep runs ------------------------------------------------------------

/// Splits ascending points into runs of equal spacing, one DC sweep each.
pub fn stretches(points: &[Microvolts]) -> Vec<Stretch> {
    let mut runs = Vec::new();
    let mut at = 0;
    while at < points.len() {
        if at + 1 == points.len() {
            runs.push(Stretch { from: points[at], to: points[at], step: 1 });
            break;
        }
        let step = points[at + 1] - points[at];
        let mut end = at + 1;
        while end + 1 < points.len() && points[end + 1] - points[end] == step {
            end += 1;
        }
        runs.push(Stretch { from: points[at], to: points[end], step });
        at = end + 1;
    }
    runs
}

// ---- Dense comparison ------------------------------------------------------

/// The adaptive grid and the written table against a dense sweep of one
/// corner, each error a share of the row tolerance at the dense point.
#[derive(Clone, Debug)]
pub struct DenseCheck {
    pub points: usize,
    pub worst_grid: f64,
    pub worst_table: f64,
    /// Dense points where the written table leaves the row tolerance.
    pub misses: Vec<(IvKind, Microvolts, f64)>,
}

/// Straight line through the table currents of the nearest simulated axis
/// points on either side.
fn grid_current(kind: IvKind, vdd: Microvolts, sweep: &Sweep, axes: &[Microvolts], axis: Microvolts) -> Option<f64> {
    let at = axes.partition_point(|a| *a < axis);
    if axes.get(at) == Some(&axis) {
        return iv::table_current(kind, sweep, iv::pad_voltage(kind, vdd, axis));
    }
    let (a, b) = (*axes.get(at.checked_sub(1)?)?, *axes.get(at)?);
    let ya = iv::table_current(kind, sweep, iv::pad_voltage(kind, vdd, a))?;
    let yb = iv::table_current(kind, sweep, iv::pad_voltage(kind, vdd, b))?;
    Some(ya + (axis - a) as f64 / (b - a) as f64 * (yb - ya))
}

/// Checks the tables of the kinds given over their axis ranges, `range`
/// being the lowest and highest vdd of the set.
#[allow(clippy::too_many_arguments)]
pub fn dense_check(
    tables: &[IvTable],
    column: Column,
    vdd: Microvolts,
    range: (Microvolts, Microvolts),
    dense: &Sweep,
    adaptive: &Sweep,
    rule: &RowRule,
    kinds: &[IvKind],
) -> Result<DenseCheck> {
    let (vdd_low, vdd_high) = range;
    let mut grid_errors = Vec::new();
    let mut table_errors = Vec::new();
    let mut misses = Vec::new();
    for &kind in kinds {
        let table = tables.iter().find(|t| t.kind == kind).ok_or_else(|| fail!("the parsed file lacks [{}]", kind.keyword()))?;
        let (from, to) = iv::axis_range(kind, vdd_low, vdd_high);
        let axes: Vec<Microvolts> = adaptive
            .points
            .keys()
            .map(|pad| iv::pad_voltage(kind, vdd, *pad))
            .filter(|axis| iv::table_current(kind, adaptive, iv::pad_voltage(kind, vdd, *axis)).is_some())
            .collect::<BTreeSet<_>>()
            .into_iter()
            .collect();
        for &pad in dense.points.keys() {
            let axis = iv::pad_voltage(kind, vdd, pad);
            if axis < from || axis > to {
                continue;
            }
            let Some(truth) = iv::table_current(kind, dense, pad) else { continue };
            let tolerance = rule.tolerance(truth);
            let grid = grid_current(kind, vdd, adaptive, &axes, axis)
                .ok_or_else(|| fail!("[{}] at {} V lies outside the adaptive grid", kind.keyword(), iv::to_volts(axis)))?;
            let written = table
                .current(column, iv::to_volts(axis))
                .ok_or_else(|| fail!("[{}] has NA at {} V in the {} column", kind.keyword(), iv::to_volts(axis), column.name()))?;
            let table_error = (written - truth).abs() / tolerance;
            grid_errors.push((grid - truth).abs() / tolerance);
            table_errors.push(table_error);
            if table_error > 1.0 {
                misses.push((kind, axis, table_error));
            }
        }
    }
    if table_errors.is_empty() {
        return Err(fail!("the dense sweep holds no point of any table"));
    }
    Ok(DenseCheck {
        points: table_errors.len(),
        worst_grid: grid_errors.greatest("grid error at a dense point")?,
        worst_table: table_errors.greatest("table error at a dense point")?,
        misses,
    })
}
