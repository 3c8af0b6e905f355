// ---------------------------------------------------------------------------
// extract_iv.rs
// Sweep data, table axes, row selection and table lookup
// ---------------------------------------------------------------------------

use runway_ibis::cache::Vectors;
use runway_ibis::extract::iv::{
    self, CornerSweep, Microvolts, RowRule, State, Stretch, Sweep, axis_range, build_table, candidates,
    select_rows,
};
use runway_ibis::ibis::writer::IV_TABLE_ROWS;
use runway_ibis::ibis::{Column, IvKind, IvRow, IvTable, Triple};
use runway_ibis::ngspice::binding::Values;

/// The gpiov2 spec's 75 mA step, 0.2 mA floor and 1 % share, with the IBIS
/// limit of 100 rows
const RULE: RowRule = RowRule { step: 0.075, floor: 2e-4, share: 0.01, fit_share: 1.0, max_rows: IV_TABLE_ROWS };

type Points = Vec<(Microvolts, Vec<f64>)>;

fn assert_near(actual: f64, expected: f64, what: &str) {
    assert!((actual - expected).abs() < 1e-12, "{what}: expected {expected:e}, got {actual:e}");
}

/// Candidate points on a uniform grid, one current per column
fn points(first: f64, step: f64, count: usize, currents: impl Fn(usize, f64) -> [f64; 3]) -> Points {
    (0..count)
        .map(|k| {
            let volts = first + step * k as f64;
            (iv::to_microvolts(volts), currents(k, volts).to_vec())
        })
        .collect()
}

/// Worst straight-line error of the skipped points, in tolerances
fn line_share(points: &Points, from: usize, to: usize, rule: &RowRule) -> f64 {
    let (xa, ya) = (points[from].0 as f64, &points[from].1);
    let (xb, yb) = (points[to].0 as f64, &points[to].1);
    let mut worst: f64 = 0.0;
    for (x, y) in &points[from + 1..to] {
        let t = (*x as f64 - xa) / (xb - xa);
        for column in 0..3 {
            let line = ya[column] + t * (yb[column] - ya[column]);
            worst = worst.max((line - y[column]).abs() / rule.tolerance(y[column]));
        }
    }
    worst
}

fn end_jump(points: &Points, from: usize, to: usize) -> f64 {
    (0..3).map(|column| (points[to].1[column] - points[from].1[column]).abs()).fold(0.0, f64::max)
}

// ---- Row selection ---------------------------------------------------------

#[test]
fn jump_just_over_step_keeps_both_neighbours() {
    // A 1 A floor lets every straight line pass, so only the step decides.
    let rule = RowRule { floor: 1.0, ..RULE };
    for (column, sign) in [(0, 1.0), (2, -1.0)] {
        for (jump, rows) in [(0.0751, vec![0, 1, 2, 3]), (0.0749, vec![0, 3])] {
            let table = points(0.0, 0.01, 4, |k, _| {
                let mut currents = [-0.020 - 0.001 * k as f64, 0.005, 0.030 + 0.002 * k as f64];
                currents[column] = 0.010 + if k >= 2 { sign * jump } else { 0.0 };
                currents
            });
            let selection = select_rows(&table, &rule, &[]).expect("four points select");
            let what = format!("{} mA jump in column {column}", sign * jump * 1e3);
            assert_eq!(selection.indices, rows, "{what}");
            assert!((selection.worst_jump - jump).abs() < 1e-12, "{what}: worst jump {}", selection.worst_jump);
        }
    }
}

#[test]
fn fit_share_keeps_a_row_the_full_tolerance_would_drop() {
    // Three points, the middle one 0.95 tolerances off the line in one column
    for (fit_share, rows) in [(1.0, vec![0, 2]), (0.9, vec![0, 1, 2])] {
        for sign in [1.0, -1.0] {
            let table = points(0.0, 0.01, 3, |k, _| {
                let bow = if k == 1 { sign * 0.95 * 2e-4 } else { 0.0 };
                [0.001 + bow, 0.002, 0.003]
            });
            let rule = RowRule { fit_share, ..RULE };
            let selection = select_rows(&table, &rule, &[]).expect("three points select");
            assert_eq!(selection.indices, rows, "fit share {fit_share}, bow sign {sign}");
        }
    }
}

#[test]
fn straight_segments_keep_only_their_ends() {
    // Slopes in mA/V below and above 0 V, and an offset in mA, per column
    let columns = [(10.0, 30.0, 1.0), (6.0, 20.0, -2.0), (14.0, 45.0, 3.0)];
    let kinked = points(-1.0, 0.1, 21, |_, v| {
        columns.map(|(below, above, offset)| 1e-3 * (if v <= 0.0 { below * v } else { above * v } + offset))
    });
    let selection = select_rows(&kinked, &RULE, &[]).expect("kinked table selects");
    assert_eq!(selection.indices, [0, 10, 20]);

    let straight = points(-1.0, 0.1, 21, |_, v| columns.map(|(below, _, offset)| 1e-3 * (below * v + offset)));
    let selection = select_rows(&straight, &RULE, &[]).expect("straight table selects");
    assert_eq!(selection.indices, [0, 20]);
    assert_near(selection.worst_jump, 0.028, "worst jump of 14 mA/V over 2 V");
}

#[test]
fn curvature_adds_rows_where_the_line_error_passes_tolerance() {
    // Parabolas c v² over 0 to 0.8 V stay under 20 mA, so the tolerance is the
    // 0.2 mA floor. A chord over n steps of h = 10 mV misses by c h² (n² - 1) / 4
    // for odd n and c h² n² / 4 for even n. At 25 mA/V² that is 0.18 mA for
    // n = 17 and 0.2025 mA for n = 18, so rows fall every 17 points.
    let rows = [0, 17, 34, 51, 68, 80];
    for curvature in [[25.0, 15.0, 20.0], [20.0, 15.0, 25.0]] {
        let offsets = [0.0, -2.0, 3.0];
        let table = points(0.0, 0.01, 81, |_, v| {
            [0, 1, 2].map(|column| 1e-3 * (curvature[column] * v * v + offsets[column]))
        });
        let selection = select_rows(&table, &RULE, &[]).expect("parabola selects");
        assert_eq!(selection.indices, rows, "curvatures {curvature:?} mA/V²");
        for pair in selection.indices.windows(2) {
            let share = line_share(&table, pair[0], pair[1], &RULE);
            assert!(share <= 1.0, "points between {pair:?} miss the line by {share} tolerances");
            if pair[1] + 1 < table.len() {
                let longer = line_share(&table, pair[0], pair[1] + 1, &RULE);
                let jump = end_jump(&table, pair[0], pair[1] + 1);
                assert!(longer > 1.0 || jump > RULE.step, "rows {pair:?} could reach one point further");
            }
        }
    }
}

#[test]
fn table_needing_101_rows_fails_and_one_needing_100_passes() {
    // Every neighbouring pair steps 76 mA in typ, past the 75 mA step, so
    // the rule needs every point as a row
    let ramp = |count| points(0.0, 0.01, count, |k, _| [0.076 * k as f64, 0.040 * k as f64, 0.5 - 0.060 * k as f64]);

    let fits = select_rows(&ramp(100), &RULE, &[]).expect("100 points select");
    assert_eq!(fits.indices.len(), 100);
    assert!((fits.worst_jump - 0.076).abs() < 1e-9, "worst jump {}", fits.worst_jump);

    let error = select_rows(&ramp(101), &RULE, &[]).expect_err("101 rows refused");
    assert!(error.message.contains("needs 101 rows") && error.message.contains("limit of 100"), "{error}");
}

#[test]
fn sine_table_beyond_the_row_limit_fails_by_name() {
    // Three columns of 1,001 points, sines of 0.25 A to 0.35 A over 10 V,
    // need far more than 100 rows at a 75 mA step
    let sine = points(0.0, 0.01, 1001, |_, v| {
        [0.3 * (v * 4.0).sin(), 0.25 * (v * 4.4 + 0.4).sin(), 0.35 * (v * 3.6 - 0.3).sin()]
    });
    let error = select_rows(&sine, &RULE, &[]).expect_err("a sine table beyond the limit is refused");
    let needed: usize = error
        .message
        .split("needs ")
        .nth(1)
        .and_then(|rest| rest.split(' ').next())
        .and_then(|count| count.parse().ok())
        .unwrap_or_else(|| panic!("no row count in {error}"));
    assert!(needed > IV_TABLE_ROWS, "{error}");
}

#[test]
fn fewer_than_two_points_fail() {
    assert!(select_rows(&[], &RULE, &[]).is_err());
    let one = points(0.0, 0.01, 1, |_, _| [0.001, 0.002, 0.003]);
    let error = select_rows(&one, &RULE, &[]).expect_err("one point refused");
    assert!(error.message.contains("two points"), "{error}");
}

// ---- Sweep data ------------------------------------------------------------

/// Five points from -1 V to 1 V
const STRETCH: Stretch = Stretch { from: -1_000_000, to: 1_000_000, step: 500_000 };

fn grid_volts(stretch: Stretch) -> Vec<f64> {
    (0..stretch.points()).map(|k| iv::to_volts(stretch.from + k as Microvolts * stretch.step)).collect()
}

fn vectors(pad: Values, source: Values) -> Vectors {
    Vectors::from([("v(sweep)".to_string(), pad), ("i(vsweep)".to_string(), source)])
}

/// Vectors of a source that carries the given currents into the buffer
fn source_of(stretch: Stretch, into_buffer: &[f64]) -> Vectors {
    let source = into_buffer.iter().map(|i| -i).collect();
    vectors(Values::Real(grid_volts(stretch)), Values::Real(source))
}

#[test]
fn sweep_stores_the_negative_of_the_branch_current() {
    let mut sweep = Sweep::default();
    let branch = vec![2e-3, 1e-3, 0.0, -1e-3, -2.5e-3];
    let added = vectors(Values::Real(grid_volts(STRETCH)), Values::Real(branch));
    sweep.add(STRETCH, State::High, &added).expect("sweep adds");
    assert_eq!(sweep.current(State::High, -1_000_000), Some(-2e-3));
    assert_eq!(sweep.current(State::High, 500_000), Some(1e-3));
    assert_eq!(sweep.current(State::High, 1_000_000), Some(2.5e-3));
    assert_eq!(sweep.current(State::Low, 500_000), None, "low state not swept yet");
    assert_eq!(sweep.current(State::High, 250_000), None, "off the grid");
}

#[test]
fn sweep_refuses_vectors_of_the_wrong_length() {
    let mut pad = grid_volts(STRETCH);
    pad.pop();
    let short = vectors(Values::Real(pad), Values::Real(vec![0.0; 5]));
    assert!(Sweep::default().add(STRETCH, State::Low, &short).is_err(), "four pad voltages taken");
    let long = vectors(Values::Real(grid_volts(STRETCH)), Values::Real(vec![0.0; 6]));
    assert!(Sweep::default().add(STRETCH, State::Low, &long).is_err(), "six currents taken");
}

#[test]
fn sweep_refuses_missing_and_complex_vectors() {
    let good = source_of(STRETCH, &[0.0; 5]);
    for name in ["v(sweep)", "i(vsweep)"] {
        let mut missing = good.clone();
        missing.remove(name);
        let error = Sweep::default().add(STRETCH, State::Off, &missing).expect_err("missing vector refused");
        assert!(error.message.contains(name) && error.message.contains("missing"), "{error}");

        let mut complex = good.clone();
        complex.insert(name.to_string(), Values::Complex(vec![(0.0, 0.0); 5]));
        let error = Sweep::default().add(STRETCH, State::Off, &complex).expect_err("complex vector refused");
        assert!(error.message.contains("complex"), "{error}");
    }
}

#[test]
fn sweep_refuses_points_off_the_grid() {
    // Pad voltages must meet the grid within 1 nV.
    for (offset, accepted) in [(0.5e-9, true), (1.5e-9, false), (1e-6, false)] {
        let mut pad = grid_volts(STRETCH);
        pad[3] += offset;
        let moved = vectors(Values::Real(pad), Values::Real(vec![0.0; 5]));
        let result = Sweep::default().add(STRETCH, State::Low, &moved);
        assert_eq!(result.is_ok(), accepted, "point moved by {offset} V: {result:?}");
    }
}

// ---- Table axes ------------------------------------------------------------

/// Synthetic pad of one corner with linear diodes and drivers, slopes in A/V
#[derive(Clone, Copy)]
struct Pad {
    column:   Column,
    vdd:      f64,
    ground:   f64,
    power:    f64,
    pulldown: f64,
    pullup:   f64,
}

const PADS: [Pad; 3] = [
    Pad { column: Column::Typ, vdd: 3.3, ground: 0.10, power: 0.11, pulldown: 0.020, pullup: 0.015 },
    Pad { column: Column::Min, vdd: 3.0, ground: 0.08, power: 0.09, pulldown: 0.016, pullup: 0.012 },
    Pad { column: Column::Max, vdd: 3.6, ground: 0.12, power: 0.13, pulldown: 0.024, pullup: 0.018 },
];

/// Main stretch, -vdd(max) to 2 vdd(max) in 0.3 V steps
const MAIN: Stretch = Stretch { from: -3_600_000, to: 7_200_000, step: 300_000 };

impl Pad {
    fn vdd_microvolts(&self) -> Microvolts {
        iv::to_microvolts(self.vdd)
    }

    fn off(&self, pad: Microvolts) -> f64 {
        if pad < 0 {
            self.ground * iv::to_volts(pad)
        } else if pad > self.vdd_microvolts() {
            self.power * iv::to_volts(pad - self.vdd_microvolts())
        } else {
            0.0
        }
    }

    fn current(&self, state: State, pad: Microvolts) -> f64 {
        let volts = iv::to_volts(pad);
        match state {
            State::Low => self.off(pad) + self.pulldown * volts,
            State::High => self.off(pad) - self.pullup * (self.vdd - volts),
            State::Off => self.off(pad),
        }
    }

    fn sweep(&self) -> Sweep {
        let mut sweep = Sweep::default();
        for state in State::ALL {
            let currents: Vec<f64> =
                (0..MAIN.points()).map(|k| self.current(state, MAIN.from + k as Microvolts * MAIN.step)).collect();
            sweep.add(MAIN, state, &source_of(MAIN, &currents)).expect("pad sweep adds");
        }
        sweep
    }

    /// What the table should hold at a table voltage
    fn expected(&self, kind: IvKind, axis: Microvolts) -> f64 {
        let volts = iv::to_volts(axis);
        match kind {
            IvKind::Pulldown => self.pulldown * volts,
            IvKind::Pullup => -self.pullup * volts,
            IvKind::GndClamp => self.off(axis),
            IvKind::PowerClamp => self.off(self.vdd_microvolts() - axis),
        }
    }
}

fn corner_sweeps<'a>(order: &[usize], sweeps: &'a [Sweep]) -> Vec<CornerSweep<'a>> {
    order
        .iter()
        .map(|&index| CornerSweep {
            column: PADS[index].column,
            vdd:    PADS[index].vdd_microvolts(),
            sweep:  &sweeps[index],
        })
        .collect()
}

/// Axis range and candidate count of each table, vdd 3.0 V to 3.6 V, 0.3 V grid
const RANGES: [(IvKind, Microvolts, Microvolts, usize); 4] = [
    (IvKind::Pulldown,   -3_600_000, 7_200_000, 37),
    (IvKind::Pullup,     -3_600_000, 6_600_000, 35),
    (IvKind::GndClamp,   -3_600_000, 3_000_000, 23),
    (IvKind::PowerClamp, -3_600_000, 0,         13),
];

#[test]
fn axis_ranges_follow_the_lowest_and_highest_vdd() {
    for (kind, from, to, _) in RANGES {
        assert_eq!(axis_range(kind, 3_000_000, 3_600_000), (from, to), "[{}]", kind.keyword());
    }
}

#[test]
fn candidates_read_supply_tables_at_vdd_minus_pad() {
    let sweeps: Vec<Sweep> = PADS.iter().map(Pad::sweep).collect();
    // Corners given as min, max, typ
    let corners = corner_sweeps(&[1, 2, 0], &sweeps);
    for (kind, from, to, count) in RANGES {
        let rows = candidates(kind, &corners).expect("candidates");
        let axes: Vec<Microvolts> = rows.iter().map(|(axis, _)| *axis).collect();
        let grid: Vec<Microvolts> = (0..count as Microvolts).map(|k| from + k * 300_000).collect();
        assert_eq!(axes, grid, "[{}] axis", kind.keyword());
        assert_eq!(axes.last(), Some(&to));
    }

    // Hand values in min, max, typ order. [Pullup] at 1.2 V reads pads 1.8,
    // 2.4 and 2.1 V, [POWER Clamp] at -1.5 V reads pads 4.5, 5.1 and 4.8 V.
    let row = |kind: IvKind, axis: Microvolts| {
        let rows = candidates(kind, &corners).expect("candidates");
        rows.into_iter().find(|(a, _)| *a == axis).expect("row on the grid").1
    };
    let hand = [
        (IvKind::Pullup,     1_200_000,  [-0.0144, -0.0216, -0.018]),
        (IvKind::PowerClamp, -1_500_000, [0.135, 0.195, 0.165]),
        (IvKind::GndClamp,   -1_500_000, [-0.12, -0.18, -0.15]),
        (IvKind::Pulldown,   6_000_000,  [0.096, 0.144, 0.12]),
    ];
    for (kind, axis, expected) in hand {
        let currents = row(kind, axis);
        for (column, value) in expected.iter().enumerate() {
            assert_near(currents[column], *value, &format!("[{}] at {axis} uV, corner {column}", kind.keyword()));
        }
    }
}

#[test]
fn tables_hold_each_corner_in_its_own_column() {
    let sweeps: Vec<Sweep> = PADS.iter().map(Pad::sweep).collect();
    let corners = corner_sweeps(&[1, 2, 0], &sweeps);
    for (kind, from, to, _) in RANGES {
        let (table, selection) = build_table(kind, &corners, &RULE).expect("table builds");
        let what = format!("[{}]", kind.keyword());
        assert_eq!(table.kind, kind);
        assert!(table.rows.len() <= RULE.max_rows, "{what} rows");
        assert_eq!(selection.indices.len(), table.rows.len(), "{what}");
        assert_eq!(iv::to_microvolts(table.rows[0].voltage), from, "{what} first row");
        assert_eq!(iv::to_microvolts(table.rows[table.rows.len() - 1].voltage), to, "{what} last row");
        for row in &table.rows {
            let axis = iv::to_microvolts(row.voltage);
            for pad in &PADS {
                let written = row.current.get(pad.column).expect("no NA");
                let at = format!("{what} {} at {} V", pad.column.name(), row.voltage);
                assert!((written - pad.expected(kind, axis)).abs() < 1e-12, "{at}: {written}");
            }
        }
    }

    // Two rows can hold no table of these pads
    let tight = RowRule { max_rows: 2, ..RULE };
    let error = build_table(IvKind::Pulldown, &corners, &tight).expect_err("two rows refused");
    assert!(error.message.starts_with("[Pulldown]") && error.message.contains("limit of 2"), "{error}");

    // First rows at -3.6 V, pads 6.9, 6.6 and 7.2 V for typ, min and max
    let first = |kind| build_table(kind, &corners, &RULE).expect("table builds").0.rows[0].current.clone();
    let pullup = first(IvKind::Pullup);
    let power = first(IvKind::PowerClamp);
    for (column, pullup_hand, power_hand) in
        [(Column::Typ, 0.054, 0.396), (Column::Min, 0.0432, 0.324), (Column::Max, 0.0648, 0.468)]
    {
        assert_near(pullup.get(column).expect("pullup"), pullup_hand, &format!("[Pullup] {}", column.name()));
        assert_near(power.get(column).expect("power"), power_hand, &format!("[POWER Clamp] {}", column.name()));
    }
}

#[test]
fn corner_order_does_not_change_the_tables() {
    let sweeps: Vec<Sweep> = PADS.iter().map(Pad::sweep).collect();
    for kind in IvKind::ALL {
        let tables: Vec<IvTable> = [[0, 1, 2], [2, 0, 1], [1, 2, 0]]
            .iter()
            .map(|order| build_table(kind, &corner_sweeps(order, &sweeps), &RULE).expect("table builds").0)
            .collect();
        assert_eq!(tables[0], tables[1], "[{}]", kind.keyword());
        assert_eq!(tables[0], tables[2], "[{}]", kind.keyword());
    }
}

#[test]
fn missing_end_point_fails() {
    // Max lacks pad 7.2 V, the end of [Pulldown] and the -3.6 V row of
    // [Pullup] and [POWER Clamp]. [GND Clamp] stops at 3.0 V and still builds.
    let mut sweeps: Vec<Sweep> = PADS.iter().map(Pad::sweep).collect();
    sweeps[2].points.remove(&7_200_000);
    let corners = corner_sweeps(&[1, 2, 0], &sweeps);
    for kind in [IvKind::Pulldown, IvKind::Pullup, IvKind::PowerClamp] {
        let error = build_table(kind, &corners, &RULE).expect_err("missing end refused");
        assert!(error.message.contains(kind.keyword()), "{error}");
    }
    assert!(build_table(IvKind::GndClamp, &corners, &RULE).is_ok());

    // Min comes first, so its grid sets the candidates, and lacks pad -3.6 V.
    let mut sweeps: Vec<Sweep> = PADS.iter().map(Pad::sweep).collect();
    sweeps[1].points.remove(&-3_600_000);
    let corners = corner_sweeps(&[1, 2, 0], &sweeps);
    for kind in [IvKind::Pulldown, IvKind::GndClamp] {
        assert!(build_table(kind, &corners, &RULE).is_err(), "[{}] built", kind.keyword());
    }
    assert!(candidates(IvKind::Pulldown, &[]).is_err(), "no corner");
}

// ---- Table lookup ----------------------------------------------------------

fn lookup_table() -> IvTable {
    let row = |voltage: f64, typ: f64, min: f64, max: f64| IvRow { voltage, current: Triple::new(typ, min, max) };
    IvTable {
        kind: IvKind::GndClamp,
        rows: vec![
            row(-2.0, -0.30, -0.20, -0.45),
            row(-0.5, -0.06, -0.05, -0.09),
            row(1.0,   0.02,  0.01,  0.04),
            row(4.0,   0.11,  0.08,  0.17),
        ],
    }
}

#[test]
fn lookup_between_rows_and_in_the_last_interval() {
    let table = lookup_table();
    // -1.25 V is halfway between the first two rows, 3.25 V three quarters
    // into the last interval.
    let cases = [
        (-1.25, [-0.18, -0.125, -0.27]),
        (3.25,  [0.0875, 0.0625, 0.1375]),
        (1.0,   [0.02, 0.01, 0.04]),
    ];
    for (voltage, expected) in cases {
        for (column, value) in Column::ALL.iter().zip(expected) {
            let found = table.current(*column, voltage).expect("lookup");
            assert_near(found, value, &format!("{} at {voltage} V", column.name()));
        }
    }
}

#[test]
fn lookup_holds_the_end_rows() {
    let table = lookup_table();
    for (voltage, expected) in [(-7.0, [-0.30, -0.20, -0.45]), (9.0, [0.11, 0.08, 0.17])] {
        for (column, value) in Column::ALL.iter().zip(expected) {
            assert_eq!(table.current(*column, voltage), Some(value), "{} at {voltage} V", column.name());
        }
    }
}

#[test]
fn lookup_through_na_fails() {
    let mut table = lookup_table();
    table.rows[2].current.min = None;
    table.rows[3].current.max = None;
    assert_eq!(table.current(Column::Min, 0.0), None, "interval ending at the NA row");
    assert_eq!(table.current(Column::Min, 2.0), None, "interval starting at the NA row");
    assert_eq!(table.current(Column::Max, 9.0), None, "held NA end row");
    assert_near(table.current(Column::Min, -1.25).expect("first interval"), -0.125, "min at -1.25 V");
    assert_near(table.current(Column::Typ, 0.0).expect("typ column"), -0.06 + 0.08 / 3.0, "typ at 0 V");
    let empty = IvTable { kind: IvKind::GndClamp, rows: Vec::new() };
    assert_eq!(empty.current(Column::Typ, 0.0), None);
}

#[test]
fn an_operating_point_value_is_one_real_point() {
    let mut vectors = Vectors::new();
    vectors.insert("v(pad)".to_string(), Values::Real(vec![1.25]));
    vectors.insert("v(two)".to_string(), Values::Real(vec![1.0, 2.0]));
    vectors.insert("v(ac)".to_string(), Values::Complex(vec![(1.0, 0.0)]));
    assert_eq!(iv::single(&vectors, "v(pad)").expect("one point"), 1.25);
    assert!(iv::single(&vectors, "v(two)").expect_err("two points").message.contains("2 points"));
    assert!(iv::single(&vectors, "v(ac)").expect_err("complex").message.contains("complex"));
    assert!(iv::single(&vectors, "v(none)").expect_err("missing").message.contains("missing"));
}

#[test]
fn rest_point_stays_a_row() {
    // The straight table of straight_segments_keep_only_their_ends keeps
    // only its ends unless 0 V is kept
    let straight = points(-1.0, 0.1, 21, |_, v| [1e-3 * (10.0 * v + 1.0), 1e-3 * (6.0 * v - 2.0), 1e-3 * (14.0 * v + 3.0)]);
    assert_eq!(select_rows(&straight, &RULE, &[]).expect("straight table").indices, [0, 20]);
    assert_eq!(select_rows(&straight, &RULE, &[0]).expect("rest kept").indices, [0, 10, 20]);
    assert_eq!(select_rows(&straight, &RULE, &[-1_000_000, 0]).expect("an end kept too").indices, [0, 10, 20]);
    let error = select_rows(&straight, &RULE, &[50_000]).expect_err("no point at 50 mV");
    assert!(error.to_string().contains("no simulated point at 0.050000 V"), "{error}");
}
