// ---------------------------------------------------------------------------
// tests/ibis_roundtrip.rs
// IBIS writer and parser against each other and the limits
// ---------------------------------------------------------------------------

use runway_ibis::ibis::writer::{IbisVersion, Keyword, version_for};
use runway_ibis::ibis::{
    IbisFile, IvKind, IvRow, IvTable, Model, Pin, Triple, parse, write,
};

const ASCENDING:  &str = include_str!("cases/ibis/ascending.ibs");
const DESCENDING: &str = include_str!("cases/ibis/descending.ibs");
const SUFFIXES:   &str = include_str!("cases/ibis/suffixes.ibs");

// ---- Fixtures -------------------------------------------------------------

/// Bench order, not sorted
const VOLTAGES: [f64; 6] = [1.65, -3.3, 6.6, 0.0, 3.3, -1.0];

/// Currents that differ between tables, columns and rows, with seven or
/// more significant digits so that rounding shows.
fn table(kind: IvKind, index: usize) -> IvTable {
    let scale = 1.234_567_89e-3 * (index + 1) as f64;
    let rows = VOLTAGES
        .iter()
        .enumerate()
        .map(|(row, &voltage)| {
            let typ = scale * (voltage + 0.017_3 * (row + 1) as f64);
            let min = typ * 0.713_1 - 2.1e-6 * (index + 1) as f64;
            let max = typ * 1.297_3 + 3.7e-6 * (index + 1) as f64;
            IvRow {
                voltage,
                current: Triple {
                    typ: Some(typ),
                    min: if kind == IvKind::GndClamp && row == 2 { None } else { Some(min) },
                    max: if kind == IvKind::PowerClamp && row == 4 { None } else { Some(max) },
                },
            }
        })
        .collect();
    IvTable { kind, rows }
}

fn sample() -> IbisFile {
    IbisFile {
        file_name:    "gpiov2.ibs".to_string(),
        ibis_ver:     String::new(),
        file_rev:     "0.1".to_string(),
        source:       "ngspice runs of sky130_fd_io__top_gpiov2".to_string(),
        notes:        "Output driver at full drive strength.\nClamps with the driver off.".to_string(),
        component:    "sky130_fd_io__top_gpiov2".to_string(),
        manufacturer: "SkyWater Technology Foundry".to_string(),
        package: [
            Triple { typ: Some(0.12), min: None, max: None },
            Triple::new(1.9e-9, 1.5e-9, 2.3e-9),
            Triple::new(0.45e-12, 0.40e-12, 0.50e-12),
        ],
        pins: vec![
            Pin { name: "1".to_string(), signal: "PAD".to_string(),   model: "gpiov2_out".to_string() },
            Pin { name: "2".to_string(), signal: "VDDIO".to_string(), model: "POWER".to_string() },
            Pin { name: "3".to_string(), signal: "VSSIO".to_string(), model: "GND".to_string() },
        ],
        model: Model {
            name:              "gpiov2_out".to_string(),
            model_type:        "I/O".to_string(),
            c_comp:            Triple::new(2.1e-12, 1.9e-12, 2.4e-12),
            voltage_range:     Triple::new(3.3, 3.0, 3.6),
            temperature_range: Triple::new(25.0, 100.0, -40.0),
            iv: IvKind::ALL.iter().enumerate().map(|(index, &kind)| table(kind, index)).collect(),
        },
    }
}

// ---- Comparison -----------------------------------------------------------

fn assert_close(expected: f64, actual: f64, what: &str) {
    let error = (expected - actual).abs();
    assert!(
        error <= 1e-6 * expected.abs(),
        "{what}: expected {expected:e}, read {actual:e}"
    );
}

fn assert_entry(expected: Option<f64>, actual: Option<f64>, what: &str) {
    match (expected, actual) {
        (Some(expected), Some(actual)) => assert_close(expected, actual, what),
        (None, None) => {}
        _ => panic!("{what}: expected {expected:?}, read {actual:?}"),
    }
}

fn assert_triple(expected: &Triple, actual: &Triple, what: &str) {
    assert_entry(expected.typ, actual.typ, &format!("{what} typ"));
    assert_entry(expected.min, actual.min, &format!("{what} min"));
    assert_entry(expected.max, actual.max, &format!("{what} max"));
}

/// Text with one line replaced, or removed for None
fn edit_line(text: &str, number: usize, replacement: Option<&str>) -> String {
    let mut lines: Vec<&str> = text.lines().collect();
    match replacement {
        Some(line) => lines[number - 1] = line,
        None => {
            lines.remove(number - 1);
        }
    }
    lines.join("\n") + "\n"
}

/// Number of the first line starting with `start`
fn line_of(text: &str, start: &str) -> usize {
    text.lines().position(|line| line.starts_with(start)).expect(start) + 1
}

// ---- Round trip -----------------------------------------------------------

#[test]
fn round_trip_keeps_every_value() {
    let original = sample();
    let text = write(&original).expect("sample writes");
    let read = parse(&text).expect("written text parses");

    assert_eq!(read.file_name, original.file_name);
    assert_eq!(read.file_rev, original.file_rev);
    assert_eq!(read.source, original.source);
    assert_eq!(read.notes, original.notes);
    assert_eq!(read.component, original.component);
    assert_eq!(read.manufacturer, original.manufacturer);
    assert_eq!(read.pins, original.pins);
    for (name, (expected, actual)) in
        ["R_pkg", "L_pkg", "C_pkg"].iter().zip(original.package.iter().zip(read.package.iter()))
    {
        assert_triple(expected, actual, name);
    }

    let (expected, actual) = (&original.model, &read.model);
    assert_eq!(actual.name, expected.name);
    assert_eq!(actual.model_type, expected.model_type);
    assert_triple(&expected.c_comp, &actual.c_comp, "C_comp");
    assert_triple(&expected.voltage_range, &actual.voltage_range, "[Voltage Range]");
    assert_triple(&expected.temperature_range, &actual.temperature_range, "[Temperature Range]");

    for kind in IvKind::ALL {
        let mut rows = expected.table(kind).expect("sample table").rows.clone();
        rows.sort_by(|a, b| a.voltage.total_cmp(&b.voltage));
        let read_rows = &actual.table(kind).expect("table read back").rows;
        assert_eq!(read_rows.len(), rows.len(), "[{}] rows", kind.keyword());
        for (row, read_row) in rows.iter().zip(read_rows) {
            let what = format!("[{}] at {} V", kind.keyword(), row.voltage);
            assert_close(row.voltage, read_row.voltage, &what);
            assert_triple(&row.current, &read_row.current, &what);
        }
    }
}

#[test]
fn descending_rows_read_as_ascending() {
    let ascending = parse(ASCENDING).expect("ascending case parses");
    let descending = parse(DESCENDING).expect("descending case parses");
    assert_eq!(descending, ascending);
    let pulldown = &ascending.model.table(IvKind::Pulldown).expect("pulldown").rows;
    assert!(pulldown.windows(2).all(|pair| pair[0].voltage < pair[1].voltage));
}

// ---- Numbers --------------------------------------------------------------

#[test]
fn scale_and_unit_letters() {
    let file = parse(SUFFIXES).expect("suffix case parses");
    let [r_pkg, l_pkg, c_pkg] = &file.package;
    assert_eq!(r_pkg.typ, Some(1.5e-3));
    assert_eq!(r_pkg.min, None);
    assert_eq!(r_pkg.max, Some(2e6));
    assert_eq!(l_pkg.typ, Some(10e-9));
    assert_eq!(c_pkg.typ, Some(3e-12));
    assert_eq!(file.model.c_comp, Triple::new(1.2e-12, 1e-15, 2.5e-12));
    assert_eq!(file.model.voltage_range, Triple::new(1.8, 1.62, 1.98));
    assert!(file.notes.contains("Value | tokens"), "[Comment Char] moved comments to #");

    let pulldown = &file.model.table(IvKind::Pulldown).expect("pulldown").rows;
    assert_eq!(pulldown[1].voltage, 1.8);
    assert_eq!(pulldown[1].current, Triple::new(-4.2e-3, -3.1e3, 7e9));
    assert_eq!(pulldown[2].current, Triple::new(3e12, 4e-6, 5.5e-6));
    let clamp = &file.model.table(IvKind::GndClamp).expect("gnd clamp").rows;
    assert_eq!(clamp[0].current.typ, Some(-10e-3));
}

// ---- Garbled input --------------------------------------------------------

#[test]
fn row_with_three_fields_names_its_line() {
    let line = line_of(ASCENDING, "[Pullup]") + 3;
    let text = edit_line(ASCENDING, line, Some("-1.0    16.1mA    11.5mA"));
    let error = parse(&text).expect_err("three fields refused");
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.contains("found 3 fields"), "{error}");
}

#[test]
fn token_that_is_not_a_number_names_its_line() {
    let line = line_of(ASCENDING, "[GND Clamp]") + 2;
    let text = edit_line(ASCENDING, line, Some("-3.3    -96,4mA    -71.2mA    NA"));
    let error = parse(&text).expect_err("comma decimal refused");
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.contains("-96,4mA"), "{error}");
}

#[test]
fn missing_c_comp_reported_at_end() {
    let text = edit_line(ASCENDING, line_of(ASCENDING, "C_comp"), None);
    let error = parse(&text).expect_err("missing C_comp refused");
    assert_eq!(error.line, line_of(&text, "[End]"), "{error}");
    assert!(error.message.contains("C_comp"), "{error}");
}

#[test]
fn file_without_model_fails() {
    let start = line_of(ASCENDING, "[Model]");
    let end = line_of(ASCENDING, "[End]");
    let lines: Vec<&str> = ASCENDING.lines().collect();
    let text = [&lines[..start - 1], &lines[end - 1..]].concat().join("\n");
    let error = parse(&text).expect_err("file without [Model] refused");
    assert_eq!(error.line, start, "[End] moved up to the line of [Model]: {error}");
    assert!(error.message.contains("[Model]"), "{error}");
}

// ---- Writer limits --------------------------------------------------------

fn with_pulldown_rows(count: usize) -> IbisFile {
    let mut file = sample();
    file.model.iv = vec![IvTable {
        kind: IvKind::Pulldown,
        rows: (0..count)
            .map(|row| IvRow {
                voltage: row as f64 * 0.05 - 1.0,
                current: Triple::new(row as f64 * 1e-3, row as f64 * 0.8e-3, row as f64 * 1.2e-3),
            })
            .collect(),
    }];
    file
}

#[test]
fn table_of_101_rows_refused_and_100_written() {
    assert!(write(&with_pulldown_rows(100)).is_ok());
    let error = write(&with_pulldown_rows(101)).expect_err("101 rows refused");
    assert!(error.message.contains("101 rows"), "{error}");
}

#[test]
fn line_over_80_characters_refused() {
    let mut file = sample();
    file.notes = "n".repeat(80);
    assert!(write(&file).is_ok());
    file.notes = "n".repeat(81);
    let error = write(&file).expect_err("81 characters refused");
    assert!(error.message.contains("81 characters"), "{error}");
}

#[test]
fn nan_and_infinity_refused() {
    for bad in [f64::NAN, f64::INFINITY] {
        let mut file = sample();
        file.model.iv[1].rows[3].current.max = Some(bad);
        assert!(write(&file).is_err(), "{bad} written");
    }
}

#[test]
fn na_in_typ_refused() {
    let mut file = sample();
    file.model.iv[0].rows[2].current.typ = None;
    let error = write(&file).expect_err("NA typ refused");
    assert!(error.message.contains("typ"), "{error}");
}

// ---- Version --------------------------------------------------------------

#[test]
fn ibis_ver_follows_keywords() {
    let base = [
        Keyword::IbisVer,
        Keyword::FileName,
        Keyword::FileRev,
        Keyword::Component,
        Keyword::Manufacturer,
        Keyword::Package,
        Keyword::Pin,
        Keyword::Model,
        Keyword::VoltageRange,
        Keyword::Pulldown,
        Keyword::Pullup,
        Keyword::GndClamp,
        Keyword::PowerClamp,
        Keyword::End,
    ];
    assert_eq!(version_for(&base), IbisVersion::V1_1);
    assert_eq!(version_for(&[&base[..], &[Keyword::TemperatureRange]].concat()), IbisVersion::V2_1);
    assert_eq!(version_for(&[&base[..], &[Keyword::TestData]].concat()), IbisVersion::V4_0);

    let text = write(&sample()).expect("sample writes");
    let first = text.lines().next().expect("first line");
    assert_eq!(first.split_whitespace().collect::<Vec<_>>(), ["[IBIS", "Ver]", "2.1"]);
    assert_eq!(parse(&text).expect("parses").ibis_ver, "2.1");
}
