// ---------------------------------------------------------------------------
// grid.rs
// Adaptive I-V grid rules on synthetic tables
// ---------------------------------------------------------------------------

use runway_ibis::extract::grid::{self, DenseCheck, Grid, GridRule};
use runway_ibis::extract::iv::{self, CornerSweep, Microvolts, RowRule, Stretch, Sweep};
use runway_ibis::ibis::{Column, IvKind, IvRow, IvTable, Triple};

const ROWS: RowRule = RowRule { step: 0.075, floor: 2e-4, share: 0.01, fit_share: 0.9, max_rows: 100 };

const RULE: GridRule = GridRule { base: 600_000, finest: 10_000, refine_factor: 10, refine_limit: 3, jump_share: 0.5, rows: ROWS };

const COLUMNS: [Column; 3] = [Column::Typ, Column::Min, Column::Max];

/// A synthetic corner: the table current of one kind against its axis.
type Curve = Box<dyn Fn(Column, f64) -> f64>;

/// Three corners of equal vdd holding one kind's currents at each point the
/// grid asks for, as a session would after a round.
struct Bench {
    kind: IvKind,
    vdd: Microvolts,
    sweeps: Vec<Sweep>,
    curve: Curve,
}

impl Bench {
    fn new(kind: IvKind, vdd: Microvolts, curve: Curve) -> Bench {
        Bench { kind, vdd, sweeps: vec![Sweep::default(); 3], curve }
    }

    fn simulate(&mut self, points: &[Microvolts]) {
        for (column, sweep) in COLUMNS.iter().zip(self.sweeps.iter_mut()) {
            for &axis in points {
                let pad = iv::pad_voltage(self.kind, self.vdd, axis);
                let current = (self.curve)(*column, iv::to_volts(axis));
                let entry = sweep.points.entry(pad).or_insert([f64::NAN; 3]);
                // Off carries the whole table current; a driver table's own
                // state adds its current on top of Off's zero.
                entry[2] = if matches!(self.kind, IvKind::GndClamp | IvKind::PowerClamp) { current } else { 0.0 };
                match self.kind {
                    IvKind::Pulldown => entry[0] = current,
                    IvKind::Pullup => entry[1] = current,
                    _ => {}
                }
            }
        }
    }

    fn corners(&self) -> Vec<CornerSweep<'_>> {
        COLUMNS.iter().zip(&self.sweeps).map(|(c, s)| CornerSweep { column: *c, vdd: self.vdd, sweep: s }).collect()
    }

    /// Rounds until the grid asks for nothing, with the split count of each.
    fn settle(&mut self, grid: &mut Grid, rule: &GridRule) -> Vec<usize> {
        let mut splits = Vec::new();
        for _ in 0..rule.round_limit() {
            let points = grid.take_requests();
            if points.is_empty() {
                break;
            }
            self.simulate(&points);
            let corners = self.corners();
            splits.push(grid.refine(&corners, rule).expect("refine"));
        }
        assert!(grid.is_settled(), "the grid still asks for points after {} rounds", rule.round_limit());
        splits
    }
}

/// A tent of the given height at 0 V on a straight line, on one corner only.
fn tent(level: f64, height: f64, on: Column) -> Curve {
    Box::new(move |column, volts| {
        let line = level + 0.02 * volts;
        if column == on { line + height * (1.0 - volts.abs() / 0.3).max(0.0) } else { line }
    })
}

/// GND Clamp over -0.3 V to 0.3 V: one base interval with its midpoint at 0 V.
fn first_round(curve: Curve) -> usize {
    let mut bench = Bench::new(IvKind::GndClamp, 300_000, curve);
    let mut grid = Grid::new(IvKind::GndClamp, 300_000, 300_000, &RULE).expect("grid");
    let points = grid.take_requests();
    assert_eq!(points, [-300_000, 0, 300_000]);
    bench.simulate(&points);
    grid.refine(&bench.corners(), &RULE).expect("refine")
}

// ---- Midpoint rule ---------------------------------------------------------

#[test]
fn midpoint_just_past_the_tolerance_splits_in_either_direction() {
    // At 0.1 A the tolerance is 1% of the current, 1 mA
    for (level, sign) in [(0.1, 1.0), (-0.1, -1.0)] {
        let past = 0.001 * 1.002 * sign;
        let inside = 0.001 * 0.998 * sign;
        let split = first_round(tent(level - past, past, Column::Max));
        assert_eq!(split, 1, "a bend of {past} A at {level} A kept");
        let kept = first_round(tent(level - inside, inside, Column::Max));
        assert_eq!(kept, 0, "a bend of {inside} A at {level} A split");
    }
}

#[test]
fn midpoint_rule_reads_every_corner() {
    for on in COLUMNS {
        assert_eq!(first_round(tent(0.0995, 0.0011, on)), 1, "bend on {} only", on.name());
    }
}

#[test]
fn small_currents_use_the_floor() {
    // Below 20 mA the 0.2 mA floor is the tolerance
    assert_eq!(first_round(tent(0.001, 0.000201, Column::Typ)), 1);
    assert_eq!(first_round(tent(0.001, 0.000199, Column::Typ)), 0);
}

// ---- Jump rule -------------------------------------------------------------

fn ramp(jump: f64) -> Curve {
    Box::new(move |_, volts| jump * (volts + 0.3) / 0.6)
}

#[test]
fn ends_just_past_the_split_jump_split_in_either_direction() {
    // Half the 75 mA clamp step, 37.5 mA, on a straight line
    for sign in [1.0, -1.0] {
        assert_eq!(first_round(ramp(0.0376 * sign)), 1, "{} mA", 37.6 * sign);
        assert_eq!(first_round(ramp(0.0374 * sign)), 0, "{} mA", 37.4 * sign);
    }
}

#[test]
fn a_step_is_swept_finer_at_most_the_refine_limit() {
    // A 20 mV table, its rest point the midpoint, with a 1 A step at 5.5 mV
    // past its start: each finer sweep finds the step again until the limit
    let step_at = -4_500;
    let curve: Curve = Box::new(move |_, volts| if volts >= iv::to_volts(step_at) { 1.0 } else { 0.0 });
    for limit in [0, 1, 3] {
        let rule = GridRule { refine_limit: limit, ..RULE };
        let mut bench = Bench::new(IvKind::GndClamp, 10_000, curve_clone(&curve));
        let mut grid = Grid::new(IvKind::GndClamp, 10_000, 10_000, &rule).expect("grid");
        let splits = bench.settle(&mut grid, &rule);
        assert_eq!(splits.len(), limit as usize + 1, "limit {limit}: splits {splits:?}");
        let finest = grid.points.iter().zip(grid.points.iter().skip(1)).map(|(a, b)| b - a).min().expect("two points");
        assert_eq!(finest, 10_000 / 10i64.pow(limit), "limit {limit}");
    }
}

fn curve_clone(curve: &Curve) -> Curve {
    let probe: Vec<(f64, f64)> = (-10_000..=10_000).map(|uv| (iv::to_volts(uv), curve(Column::Typ, iv::to_volts(uv)))).collect();
    Box::new(move |_, volts| {
        let at = probe.partition_point(|(v, _)| *v < volts - 1e-12);
        probe[at.min(probe.len() - 1)].1
    })
}

// ---- Whole grids -----------------------------------------------------------

#[test]
fn knee_is_refined_and_straight_stretches_are_not() {
    // Pulldown of a resistor that saturates at 0.55 V, over -0.4 V to 0.8 V
    let curve: Curve = Box::new(|column, volts| {
        let scale = match column {
            Column::Typ => 1.0,
            Column::Min => 0.8,
            Column::Max => 1.2,
        };
        scale * 0.05 * volts.min(0.55 + 0.1 * (volts - 0.55))
    });
    let rule = GridRule { base: 300_000, ..RULE };
    let mut bench = Bench::new(IvKind::Pulldown, 400_000, curve);
    let mut grid = Grid::new(IvKind::Pulldown, 400_000, 400_000, &rule).expect("grid");
    assert_eq!(grid.range, (-400_000, 800_000));
    let base = grid.points.clone();
    bench.settle(&mut grid, &rule);
    let near_knee = grid.points.iter().filter(|p| (**p - 550_000).abs() <= 40_000).count();
    let refined_straight = grid.points.iter().filter(|p| **p < 0 && !base.contains(p)).count();
    assert!(near_knee >= 3, "points near the knee: {:?}", grid.points);
    assert_eq!(refined_straight, 0, "points added on the straight stretch: {:?}", grid.points);
}

#[test]
fn base_step_must_sit_on_the_finest_step() {
    let rule = GridRule { base: 315_000, ..RULE };
    let error = Grid::new(IvKind::GndClamp, 3_300_000, 3_600_000, &rule).expect_err("15 mV off the finest step");
    assert!(error.to_string().contains("whole multiple"), "{error}");
    let rule = GridRule { refine_factor: 1, ..RULE };
    assert!(Grid::new(IvKind::GndClamp, 3_300_000, 3_600_000, &rule).is_err(), "refine factor 1");
}

#[test]
fn refine_fails_on_a_point_not_simulated() {
    let mut grid = Grid::new(IvKind::Pullup, 300_000, 300_000, &RULE).expect("grid");
    let _ = grid.take_requests();
    let empty = vec![Sweep::default(); 3];
    let corners: Vec<CornerSweep> = COLUMNS.iter().zip(&empty).map(|(c, s)| CornerSweep { column: *c, vdd: 300_000, sweep: s }).collect();
    let error = grid.refine(&corners, &RULE).expect_err("no currents");
    assert!(error.to_string().contains("[Pullup]"), "{error}");
}

// ---- Sweep runs ------------------------------------------------------------

#[test]
fn points_become_runs_of_equal_spacing() {
    let runs = grid::stretches(&[0, 10, 20, 40, 60, 65, 100]);
    assert_eq!(
        runs,
        [
            Stretch { from: 0, to: 20, step: 10 },
            Stretch { from: 40, to: 60, step: 20 },
            Stretch { from: 65, to: 100, step: 35 },
        ]
    );
    assert_eq!(grid::stretches(&[7]), [Stretch { from: 7, to: 7, step: 1 }]);
    assert_eq!(grid::stretches(&[7])[0].points(), 1);
    assert!(grid::stretches(&[]).is_empty());
}

// ---- Dense comparison ------------------------------------------------------

/// A GND Clamp table with the rows given, every column alike.
fn clamp_table(rows: &[(f64, f64)]) -> Vec<IvTable> {
    let rows = rows
        .iter()
        .map(|(v, i)| IvRow { voltage: *v, current: Triple { typ: Some(*i), min: Some(*i), max: Some(*i) } })
        .collect();
    vec![IvTable { kind: IvKind::GndClamp, rows }]
}

fn off_sweep(points: &[(Microvolts, f64)]) -> Sweep {
    let mut sweep = Sweep::default();
    for (pad, current) in points {
        sweep.points.insert(*pad, [f64::NAN, f64::NAN, *current]);
    }
    sweep
}

fn clamp_check(tables: &[IvTable], dense: &Sweep, adaptive: &Sweep) -> Result<DenseCheck, String> {
    grid::dense_check(tables, Column::Typ, 100_000, (100_000, 100_000), dense, adaptive, &ROWS, &[IvKind::GndClamp])
        .map_err(|e| e.to_string())
}

#[test]
fn dense_points_off_the_table_are_found() {
    // Table and grid from -0.1 V to 0.1 V at 10 mA and 0; the dense sweep
    // bows by 1.1 mA at 0 V, past the 0.2 mA floor
    let file = clamp_table(&[(-0.1, 0.010), (0.1, 0.0)]);
    let adaptive = off_sweep(&[(-100_000, 0.010), (100_000, 0.0)]);
    let dense = off_sweep(&[(-100_000, 0.010), (0, 0.0061), (100_000, 0.0)]);
    let check = clamp_check(&file, &dense, &adaptive).expect("check");
    assert_eq!(check.points, 3);
    assert!((check.worst_table - 1.1e-3 / 2e-4).abs() < 1e-6, "{}", check.worst_table);
    assert!((check.worst_grid - 1.1e-3 / 2e-4).abs() < 1e-6, "{}", check.worst_grid);
    assert_eq!(check.misses.len(), 1);
    let straight = off_sweep(&[(-100_000, 0.010), (0, 0.0050), (100_000, 0.0)]);
    let check = clamp_check(&file, &straight, &adaptive).expect("check");
    assert!(check.worst_table < 1e-9 && check.misses.is_empty());
}

#[test]
fn worst_dense_error_is_the_larger_in_either_order() {
    let file = clamp_table(&[(-0.1, 0.010), (0.1, 0.0)]);
    let adaptive = off_sweep(&[(-100_000, 0.010), (100_000, 0.0)]);
    for (left, right) in [(0.3e-3, 0.5e-3), (0.5e-3, 0.3e-3)] {
        let dense = off_sweep(&[(-100_000, 0.010), (-50_000, 0.0075 + left), (50_000, 0.0025 + right), (100_000, 0.0)]);
        let check = clamp_check(&file, &dense, &adaptive).expect("check");
        assert!((check.worst_table - 0.5e-3 / 2e-4).abs() < 1e-6, "bows {left} and {right}: {}", check.worst_table);
        assert_eq!(check.misses.len(), 2);
    }
}

#[test]
fn dense_check_refuses_missing_input() {
    let file = clamp_table(&[(-0.1, 0.010), (0.1, 0.0)]);
    let adaptive = off_sweep(&[(-100_000, 0.010), (100_000, 0.0)]);
    let error = clamp_check(&file, &Sweep::default(), &adaptive).expect_err("empty dense sweep");
    assert!(error.contains("no point"), "{error}");
    let short = off_sweep(&[(-100_000, 0.010)]);
    let dense = off_sweep(&[(-100_000, 0.010), (0, 0.005), (100_000, 0.0)]);
    assert!(clamp_check(&file, &dense, &short).is_err(), "dense points beyond the adaptive grid");
    assert!(clamp_check(&[], &dense, &adaptive).is_err(), "file without [GND Clamp]");
}

// ---- Rest point ------------------------------------------------------------

#[test]
fn every_table_asks_for_its_rest_point() {
    // The spec's 320 mV base puts no break at 0 V from -3.6 V; 600 mV from
    // -3.3 V makes 0 V a midpoint, and from -3.6 V a break
    for (base, low, high) in [(320_000, 3_000_000, 3_600_000), (600_000, 3_300_000, 3_300_000), (600_000, 3_000_000, 3_600_000)] {
        let rule = GridRule { base, ..RULE };
        for kind in IvKind::ALL {
            let mut grid = Grid::new(kind, low, high, &rule).expect("grid");
            let points = grid.take_requests();
            assert!(points.contains(&0), "[{}] with base {base} from {low} to {high} uV asks for no point at 0 V: {points:?}", kind.keyword());
        }
    }
    // A 10 mV table from -5 mV has no finest point at 0 V
    let error = Grid::new(IvKind::GndClamp, 5_000, 5_000, &RULE).expect_err("rest point off the finest grid");
    assert!(error.to_string().contains("off the finest grid through 0 V"), "{error}");
}
