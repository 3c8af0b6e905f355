// ---------------------------------------------------------------------------
// figures.rs
// Model figures taken from the parsed file
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use runway_ibis::cache::Vectors;
use runway_ibis::config::{self, Spec};
use runway_ibis::extract::iv::{self, Microvolts, State, Stretch, Sweep};
use runway_ibis::figures;
use runway_ibis::project::{self, CornerData, CornerRun, Timing};
use runway_ibis::report;
use runway_ibis::ibis::{self, Column, IbisFile, IvKind, IvRow, IvTable, Model, Pin, Triple};
use runway_ibis::ngspice::binding::Values;
use runway_ibis::pick::Greatest;

const TABLES:         &str = include_str!("cases/figures/tables.ibs");
const ONE_DESCENDING: &str = include_str!("cases/figures/one_descending.ibs");

/// vdd of the typ corner, the column every case here reads
const VDD: Microvolts = 3_300_000;

fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn spec() -> Spec {
    config::read_spec(&root().join("specs/sky130_gpiov2.toml")).expect("gpiov2 spec reads")
}

fn typ(value: f64) -> Triple {
    Triple { typ: Some(value), min: None, max: None }
}

fn typ_table(kind: IvKind, rows: &[(f64, f64)]) -> IvTable {
    IvTable { kind, rows: rows.iter().map(|&(voltage, current)| IvRow { voltage, current: typ(current) }).collect() }
}

fn file_with(tables: Vec<IvTable>) -> IbisFile {
    IbisFile {
        file_name:    "gpiov2.ibs".to_string(),
        ibis_ver:     String::new(),
        file_rev:     "1.0".to_string(),
        source:       "runway-ibis, from ngspice runs of the kit's transistor netlist".to_string(),
        notes:        "Cell under test: sky130_fd_io__gpiov2_opath.".to_string(),
        component:    "sky130_fd_io__gpiov2".to_string(),
        manufacturer: "SkyWater sky130 open process kit".to_string(),
        package:      [typ(0.0), typ(0.0), typ(0.0)],
        pins:         vec![Pin { name: "1".to_string(), signal: "PAD".to_string(), model: "gpiov2_strong".to_string() }],
        model: Model {
            name:              "gpiov2_strong".to_string(),
            model_type:        "3-state".to_string(),
            c_comp:            typ(2.1e-12),
            voltage_range:     typ(3.3),
            temperature_range: typ(25.0),
            iv:                tables,
            ramp:              None,
            waveforms:         Vec::new(),
        },
    }
}

/// Text with the first token of one line replaced
fn with_voltage(text: &str, line: usize, voltage: &str) -> String {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let rest = lines[line - 1].split_once(' ').map(|(_, rest)| rest.to_string()).expect("row line");
    lines[line - 1] = format!("{voltage} {rest}");
    lines.join("\n") + "\n"
}

fn line_of(text: &str, start: &str) -> usize {
    text.lines().position(|line| line.starts_with(start)).expect(start) + 1
}

// ---- Table order -----------------------------------------------------------

#[test]
fn ascending_tables_count_none() {
    assert_eq!(figures::tables_not_ascending(TABLES).expect("figure"), 0);
    ibis::parse(TABLES).expect("case file parses");
}

#[test]
fn one_descending_table_counts_one() {
    assert_eq!(figures::tables_not_ascending(ONE_DESCENDING).expect("figure"), 1);
    let spelled = ONE_DESCENDING.replace("[POWER Clamp]", "[power_clamp]");
    assert_eq!(figures::tables_not_ascending(&spelled).expect("figure"), 1, "keyword in lower case with underscore");
}

#[test]
fn keyword_spelled_as_the_parser_reads_it_counts() {
    // The parser takes runs of spaces and underscores as one space, and reads
    // this table as [POWER Clamp].
    let spaced = ONE_DESCENDING.replace("[POWER Clamp]", "[POWER  Clamp]");
    let parsed = ibis::parse(&spaced).expect("spaced keyword parses");
    assert!(parsed.model.table(IvKind::PowerClamp).is_some());
    assert_eq!(figures::tables_not_ascending(&spaced).expect("figure"), 1);
}

#[test]
fn repeated_voltage_counts_as_not_rising() {
    let row = line_of(TABLES, "[GND Clamp]") + 4;
    let text = with_voltage(TABLES, row, "-1.000000e0");
    assert_eq!(figures::tables_not_ascending(&text).expect("figure"), 1);
}

#[test]
fn garbled_voltage_fails() {
    let row = line_of(TABLES, "[Pullup]") + 3;
    for garbled in ["-1,2", "NA", "volts"] {
        let text = with_voltage(TABLES, row, garbled);
        let error = figures::tables_not_ascending(&text).expect_err("garbled voltage refused");
        assert!(error.message.contains(&format!("line {row}")), "{garbled}: {error}");
    }
}

// ---- Worst jump ------------------------------------------------------------

#[test]
fn worst_jump_is_found_first_or_last() {
    let row = |voltage: f64, typ: f64, min: f64, max: f64| IvRow { voltage, current: Triple::new(typ, min, max) };
    // 90 mA rising in typ between the first rows
    let first = IvTable {
        kind: IvKind::Pulldown,
        rows: vec![
            row(-1.0, 0.000, 0.001, -0.002),
            row(0.0,  0.090, 0.031, 0.038),
            row(1.0,  0.110, 0.061, 0.078),
            row(2.0,  0.120, 0.071, 0.098),
        ],
    };
    // 90 mA falling in max between the last rows
    let last = IvTable {
        kind: IvKind::Pullup,
        rows: vec![
            row(-1.0, 0.000, 0.001, 0.098),
            row(0.0,  0.010, 0.031, 0.078),
            row(1.0,  0.030, 0.061, 0.038),
            row(2.0,  0.050, 0.071, -0.052),
        ],
    };
    let jump = |table: &IvTable| figures::worst_jump(table).expect("worst jump");
    assert!((jump(&first) - 0.090).abs() < 1e-12, "{}", jump(&first));
    assert!((jump(&last) - 0.090).abs() < 1e-12, "{}", jump(&last));

    // NA in typ at 0 V leaves the 40 mA steps of max as the worst.
    let mut hidden = first.clone();
    hidden.rows[1].current.typ = None;
    assert!((jump(&hidden) - 0.040).abs() < 1e-12, "{}", jump(&hidden));
}

#[test]
fn worst_jump_with_a_nan_current_fails() {
    let table = typ_table(IvKind::Pulldown, &[(-1.0, 0.0), (0.0, f64::NAN), (1.0, 0.11), (2.0, 0.12)]);
    let error = figures::worst_jump(&table).expect_err("NaN current");
    assert!(error.message.contains("current step of [Pulldown] is not a number"), "{error}");
}

// ---- Greatest value --------------------------------------------------------

#[test]
fn greatest_fails_on_nan_first_or_last() {
    for values in [[1.0, f64::NAN], [f64::NAN, 1.0]] {
        let error = values.greatest("jump").expect_err("NaN refused");
        assert_eq!(error.message, "jump is not a number", "{values:?}");
    }
}

#[test]
fn greatest_of_unequal_values_is_the_larger_in_either_order() {
    assert_eq!([1.0, 2.0].greatest("jump").expect("1 then 2"), 2.0);
    assert_eq!([2.0, 1.0].greatest("jump").expect("2 then 1"), 2.0);
}

#[test]
fn greatest_of_no_value_fails() {
    let error = Vec::<f64>::new().greatest("jump").expect_err("nothing to pick");
    assert!(error.message.contains("no jump"), "{error}");
}

// ---- Clamp sum -------------------------------------------------------------

/// A sweep holding only the three-stated current
fn off_sweep(points: &[(f64, f64)]) -> Sweep {
    let slot = State::ALL.iter().position(|state| *state == State::Off).expect("off state");
    let mut sweep = Sweep::default();
    for &(volts, current) in points {
        let mut currents = [f64::NAN; 3];
        currents[slot] = current;
        sweep.points.insert(iv::to_microvolts(volts), currents);
    }
    sweep
}

/// Three-stated pad at vdd 3.3 V. The points at -4.0 V and 7.0 V lie outside
/// IBIS's -vdd to 2 vdd and carry currents that would swamp any figure.
const CLAMPED: [(f64, f64); 9] = [
    (-4.0, -0.9),
    (-1.0, -0.018),
    (-0.5, -0.012),
    (0.0,  0.0),
    (1.0,  0.0),
    (3.3,  0.0),
    (3.8,  0.012),
    (4.3,  0.018),
    (7.0,  0.9),
];

const GROUND_ROWS: [(f64, f64); 4] = [(-1.0, -0.018), (-0.5, -0.012), (0.0, 0.0), (3.3, 0.0)];
const POWER_ROWS:  [(f64, f64); 3] = [(-1.0, 0.018), (-0.5, 0.012), (0.0, 0.0)];

fn clamp_error(ground: &[(f64, f64)], power: &[(f64, f64)], sweep: &Sweep) -> runway_ibis::error::Result<f64> {
    let file = file_with(vec![typ_table(IvKind::GndClamp, ground), typ_table(IvKind::PowerClamp, power)]);
    figures::clamp_sum_error(&spec(), &file, Column::Typ, VDD, sweep)
}

#[test]
fn clamps_that_sum_exactly_give_zero() {
    let error = clamp_error(&GROUND_ROWS, &POWER_ROWS, &off_sweep(&CLAMPED)).expect("figure");
    assert!(error < 1e-9, "{error}");
}

#[test]
fn double_counted_clamp_current_gives_a_large_ratio() {
    // [GND Clamp] carried on to 4.3 V counts the upper clamp twice. Over the
    // 0.2 mA floor, 12 mA at 3.8 V gives 60 and 18 mA at 4.3 V gives 90.
    let ground: Vec<(f64, f64)> = GROUND_ROWS.iter().copied().chain([(3.8, 0.012), (4.3, 0.018)]).collect();
    let error = clamp_error(&ground, &POWER_ROWS, &off_sweep(&CLAMPED)).expect("figure");
    assert!((error - 90.0).abs() < 1e-6, "worst at the last point: {error}");

    // [POWER Clamp] carried on to 4.3 V, pad -1.0 V, counts the lower clamp
    // twice, worst at the first point.
    let power: Vec<(f64, f64)> = POWER_ROWS.iter().copied().chain([(3.3, 0.0), (3.8, -0.012), (4.3, -0.018)]).collect();
    let error = clamp_error(&GROUND_ROWS, &power, &off_sweep(&CLAMPED)).expect("figure");
    assert!((error - 90.0).abs() < 1e-6, "worst at the first point: {error}");
}

#[test]
fn clamp_sum_without_points_beyond_the_rails_fails() {
    let inside = off_sweep(&[(-4.0, -0.9), (0.0, 0.0), (1.65, 0.0), (3.3, 0.0), (7.0, 0.9)]);
    let error = clamp_error(&GROUND_ROWS, &POWER_ROWS, &inside).expect_err("no point beyond the rails");
    assert!(error.message.contains("beyond the rails"), "{error}");

    // Points beyond the rails that were never swept three-stated
    let mut unswept = Sweep::default();
    unswept.points.insert(-1_000_000, [-0.02, -0.03, f64::NAN]);
    unswept.points.insert(4_300_000, [0.02, 0.03, f64::NAN]);
    assert!(clamp_error(&GROUND_ROWS, &POWER_ROWS, &unswept).is_err());

    let file = file_with(vec![typ_table(IvKind::GndClamp, &GROUND_ROWS)]);
    assert!(figures::clamp_sum_error(&spec(), &file, Column::Typ, VDD, &off_sweep(&CLAMPED)).is_err(), "no [POWER Clamp]");
}

#[test]
fn clamp_sum_with_a_nan_row_fails() {
    let mut ground = GROUND_ROWS;
    ground[1].1 = f64::NAN;
    let error = clamp_error(&ground, &POWER_ROWS, &off_sweep(&CLAMPED)).expect_err("NaN row");
    assert!(error.message.contains("clamp sum error beyond the rails is not a number"), "{error}");
}

// ---- Column figures --------------------------------------------------------

/// Ten points 1.1 V apart from -3.3 V to 6.6 V, vdd 3.3 V
const GRID: Stretch = Stretch { from: -3_300_000, to: 6_600_000, step: 1_100_000 };

/// Currents into the buffer at each grid point. [GND Clamp] steps 75.1 mA
/// first and [POWER Clamp] 74.9 mA twice. The pulldown at 1.1 V has eight
/// digits, one more than the file keeps.
const OFF:      [f64; 10] = [-0.2001, -0.125, -0.051, 0.0, 0.0, 0.0, 0.0, 0.05, 0.1249, 0.1998];
const PULLDOWN: [f64; 10] = [-0.033, -0.022, -0.011, 0.0, 0.0123456749, 0.022, 0.033, 0.044, 0.055, 0.066];
const PULLUP:   [f64; 10] = [-0.066, -0.055, -0.044, -0.033, -0.022, -0.011, 0.0, 0.011, 0.022, 0.033];

fn grid_sweep() -> Sweep {
    let pad: Vec<f64> = (0..GRID.points()).map(|k| iv::to_volts(GRID.from + k as Microvolts * GRID.step)).collect();
    let mut sweep = Sweep::default();
    for state in State::ALL {
        let source: Vec<f64> = (0..GRID.points())
            .map(|k| match state {
                State::Low => -(OFF[k] + PULLDOWN[k]),
                State::High => -(OFF[k] + PULLUP[k]),
                State::Off => -OFF[k],
            })
            .collect();
        let vectors = Vectors::from([
            ("v(sweep)".to_string(), Values::Real(pad.clone())),
            ("i(vsweep)".to_string(), Values::Real(source)),
        ]);
        sweep.add(GRID, state, &vectors).expect("grid sweep adds");
    }
    sweep
}

/// Every table at every grid point it covers, read from the sweep
fn grid_file(sweep: &Sweep) -> IbisFile {
    let grid: Vec<Microvolts> = (0..GRID.points() as Microvolts).map(|k| GRID.from + k * GRID.step).collect();
    let tables = IvKind::ALL
        .iter()
        .map(|&kind| {
            let (from, to) = match kind {
                IvKind::Pulldown | IvKind::Pullup => (-VDD, 2 * VDD),
                IvKind::GndClamp => (-VDD, VDD),
                IvKind::PowerClamp => (-VDD, 0),
            };
            let rows: Vec<(f64, f64)> = grid
                .iter()
                .map(|&pad| if kind.supply_referenced() { VDD - pad } else { pad })
                .filter(|axis| (from..=to).contains(axis))
                .map(|axis| {
                    let current = iv::table_current(kind, sweep, iv::pad_voltage(kind, VDD, axis)).expect("simulated");
                    (iv::to_volts(axis), current)
                })
                .collect();
            typ_table(kind, &rows)
        })
        .collect();
    file_with(tables)
}

/// A run of one corner of the project's corner file; its paths are not read.
fn run_of(name: &str) -> CornerRun {
    let corners = config::read_corners(&root().join("corners/sky130.toml")).expect("corner file reads");
    let corner = corners.into_iter().find(|c| c.name == name).expect("corner in the file");
    let column = project::column_of(&corner).expect("typ, min or max");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("figures");
    CornerRun { corner, column, header: PathBuf::new(), netlist: PathBuf::new(), folder }
}

/// Figures of one corner against the grid file, written and read back
fn grid_figures(corner: &str) -> runway_ibis::error::Result<Vec<figures::Figure>> {
    let sweep = grid_sweep();
    let text = ibis::write(&grid_file(&sweep)).expect("grid file writes");
    let parsed = ibis::parse(&text).expect("grid file parses");
    let data = CornerData { sweep, ccomp: [1.9e-12, 2.1e-12, 1.7e-12], dc: Vec::new(), grids: Vec::new(), transients: Vec::new(), timing: Timing::default() };
    figures::column_figures(&spec(), &text, &parsed, &run_of(corner), &data)
}

#[test]
fn column_figures_match_hand_values() {
    assert_eq!(iv::to_microvolts(run_of("typ").corner.vdd().expect("vdd")), VDD);
    let figures = grid_figures("typ").expect("figures");

    // The readback error is 4.9e-9 A out of 12.3456749 mA, 0.396900 ppm. The
    // file keeps that pulldown as 12.34567 mA, its step up from 0 V.
    let hand = [
        ("iv_tables_not_ascending", 0.0),
        ("iv_rows_max",             10.0),
        ("iv_step_misses",          1.0),
        ("iv_worst_jump_ma",        75.1),
        ("jump_pulldown_ma",        12.34567),
        ("jump_pullup_ma",          11.0),
        ("jump_gnd_clamp_ma",       75.1),
        ("jump_power_clamp_ma",     74.9),
        ("iv_readback_error_ppm",   0.396900),
        ("clamp_sum_error_ratio",   0.0),
        ("ccomp_pf",                2.1),
        ("ccomp_zero_pf",           1.9),
        ("ccomp_vdd_pf",            1.7),
    ];
    let names: Vec<&str> = figures.iter().map(|f| f.name.as_str()).collect();
    assert_eq!(names, hand.map(|(name, _)| name));
    for (figure, (name, value)) in figures.iter().zip(hand) {
        assert!((figure.value - value).abs() < 1e-6, "{name}: expected {value}, got {}", figure.value);
    }
}

#[test]
fn column_figures_refuse_na_in_their_column() {
    let error = grid_figures("min").expect_err("the min column is NA");
    assert!(error.message.contains("NA") && error.message.contains("min"), "{error}");
}

// ---- Printing --------------------------------------------------------------

#[test]
fn integral_and_fractional_figures_print_in_one_format() {
    // A 120 ns stop is 1.2e-7 * 1e9 = 119.99999999999999 in floating point
    let stop = 1.2e-7 * 1e9;
    assert_ne!(stop, 120.0);
    assert_eq!(figures::format_value(stop), "120.000000");
    assert_eq!(figures::format_value(140.0), "140.000000");
    assert_eq!(figures::format_value(89.0), "89.000000");
    assert_eq!(figures::format_value(0.4891234567), "0.489123");
    assert_eq!(figures::format_value(-1.91), "-1.910000");
}

// ---- Notes and rule --------------------------------------------------------

#[test]
fn wrap_fills_lines_up_to_the_width() {
    // "aaaa bbbbb" is exactly ten characters.
    assert_eq!(report::wrap("aaaa bbbbb cc\ndd", 10), "aaaa bbbbb\ncc\ndd");
    assert_eq!(report::wrap("aaaa bbbbb cc\ndd", 9), "aaaa\nbbbbb cc\ndd");
    assert_eq!(report::wrap("first\n\nsecond", 72), "first\n\nsecond");
}

#[test]
fn wrap_keeps_words_and_line_breaks() {
    let notes = "Cell under test: sky130_fd_io__gpiov2_opath.\n\
                 The output path simulates and is the cell under test; the input buffer, its ESD and the analog mux are left out.\n\
                 Corner typ (tt 3.3 V 25 C): C_comp 2.1000 pF at 0 V, 1.9000 pF at vdd.";
    for width in [28, 40, 72] {
        let wrapped = report::wrap(notes, width);
        for line in wrapped.lines() {
            assert!(line.len() <= width, "width {width}: `{line}`");
        }
        // Each paragraph wraps on its own, so breaks stay where they were.
        let by_paragraph: Vec<String> = notes.lines().map(|p| report::wrap(p, width)).collect();
        assert_eq!(wrapped, by_paragraph.join("\n"), "width {width}");
        assert_eq!(wrapped.split_whitespace().collect::<Vec<_>>(), notes.split_whitespace().collect::<Vec<_>>());
    }
}

#[test]
fn row_rule_takes_each_limit_from_the_spec() {
    let mut spec = spec();
    spec.sweep.clamp_step = 0.081;
    spec.sweep.interpolation_floor = 3e-4;
    spec.sweep.interpolation_share = 0.02;
    spec.sweep.row_fit_share = 0.85;
    let rule = project::row_rule(&spec);
    assert_eq!((rule.step, rule.floor, rule.share, rule.fit_share), (0.081, 3e-4, 0.02, 0.85));
    assert_eq!(rule.max_rows, 100, "the IBIS limit on I-V rows");
}
