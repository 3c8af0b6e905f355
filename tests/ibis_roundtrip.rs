// ---------------------------------------------------------------------------
// tests/ibis_roundtrip.rs
// IBIS writer and parser against each other and the limits
// ---------------------------------------------------------------------------

use runway_ibis::flow::build::{Built, number_in_text, write_ibis};
use runway_ibis::ibis::writer::{
    IbisVersion, Keyword, WAVEFORM_TABLE_ROWS, version_for, version_for_waveform_rows,
};
use runway_ibis::ibis::{
    Column, Edge, IbisFile, IvKind, IvRow, IvTable, Model, Pin, Ramp, Slope, Triple, WaveformRow,
    WaveformTable, parse, write,
};

const ASCENDING:            &str = include_str!("cases/ibis/ascending.ibs");
const DESCENDING:           &str = include_str!("cases/ibis/descending.ibs");
const SUFFIXES:             &str = include_str!("cases/ibis/suffixes.ibs");
const WAVEFORMS:            &str = include_str!("cases/ibis/waveforms.ibs");
const WAVEFORMS_DESCENDING: &str = include_str!("cases/ibis/waveforms_descending.ibs");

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
            ramp: None,
            waveforms: Vec::new(),
        },
    }
}

/// Fixture A into 0 V, fixture B into each corner's VDDIO
const FIXTURE_B: [f64; 3] = [3.3, 3.0, 3.6];

/// Pad voltages that differ between tables, columns and rows. The rows
/// start a third of the way in and wrap around, so they are not sorted.
fn waveform(edge: Edge, into_supply: bool, rows: usize, index: usize) -> WaveformTable {
    let v_fixture = if into_supply {
        Triple::new(FIXTURE_B[0], FIXTURE_B[1], FIXTURE_B[2])
    } else {
        Triple { typ: Some(0.0), min: None, max: None }
    };
    let rows = (0..rows)
        .map(|row| {
            let step = (row + rows / 3 + index) % rows;
            let time = 2.345_678_9e-11 * step as f64;
            let fraction = 1.0 - (-(step as f64) / 9.876_543).exp();
            let level = |vdd: f64, skew: f64| {
                let share = if edge == Edge::Rising { fraction } else { 1.0 - fraction };
                vdd * share * (0.913_456_7 + skew) + 0.012_345_67 * (index + 1) as f64
            };
            WaveformRow {
                time,
                voltage: Triple::new(level(3.3, 0.0), level(3.0, -0.021_3), level(3.6, 0.017_9)),
            }
        })
        .collect();
    WaveformTable {
        edge,
        r_fixture: 50.0,
        v_fixture,
        c_fixture: if into_supply { None } else { Some(1.234_567e-12) },
        l_fixture: if into_supply { Some(0.5e-9) } else { None },
        rows,
    }
}

fn waveforms(rows: usize) -> Vec<WaveformTable> {
    vec![
        waveform(Edge::Rising, false, rows, 0),
        waveform(Edge::Rising, true, rows, 1),
        waveform(Edge::Falling, false, rows, 2),
        waveform(Edge::Falling, true, rows, 3),
    ]
}

fn ramp() -> Ramp {
    let slope = |dv: f64, dt: f64| Some(Slope { dv, dt });
    Ramp {
        rising: [
            slope(1.712_345_6, 402.512_34e-12),
            slope(1.512_345,   515.123_4e-12),
            slope(1.987_654_3, 321.765_4e-12),
        ],
        falling: [
            slope(1.723_456_7, 388.123_45e-12),
            None,
            slope(1.976_543_2, 307.456_7e-12),
        ],
        r_load: Some(50.0),
    }
}

/// The sample with [Ramp] and the four waveform tables
fn sample_vt(rows: usize) -> IbisFile {
    let mut file = sample();
    file.model.ramp = Some(ramp());
    file.model.waveforms = waveforms(rows);
    file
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

fn assert_slope(expected: Option<Slope>, actual: Option<Slope>, what: &str) {
    match (expected, actual) {
        (Some(expected), Some(actual)) => {
            assert_close(expected.dv, actual.dv, &format!("{what} dV"));
            assert_close(expected.dt, actual.dt, &format!("{what} dt"));
        }
        (None, None) => {}
        _ => panic!("{what}: expected {expected:?}, read {actual:?}"),
    }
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
    assert_same_values(&original, &read);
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

// ---- V-t round trip -------------------------------------------------------

#[test]
fn round_trip_keeps_ramp_and_waveforms() {
    let original = sample_vt(60);
    let text = write(&original).expect("sample with V-t data writes");
    let read = parse(&text).expect("written text parses");

    let expected = original.model.ramp.as_ref().expect("sample [Ramp]");
    let actual = read.model.ramp.as_ref().expect("[Ramp] read back");
    for edge in Edge::ALL {
        for column in Column::ALL {
            let what = format!("[Ramp] {} {}", edge.name(), column.name());
            assert_slope(expected.slope(edge, column), actual.slope(edge, column), &what);
        }
    }
    assert_eq!(actual.r_load, Some(50.0));

    let tables = &read.model.waveforms;
    assert_eq!(tables.len(), 4);
    for (index, (expected, actual)) in original.model.waveforms.iter().zip(tables).enumerate() {
        let name = format!("table {} [{}]", index + 1, expected.edge.keyword());
        assert_eq!(actual.edge, expected.edge, "{name}");
        assert_close(expected.r_fixture, actual.r_fixture, &format!("{name} R_fixture"));
        assert_triple(&expected.v_fixture, &actual.v_fixture, &format!("{name} V_fixture"));
        assert_entry(expected.c_fixture, actual.c_fixture, &format!("{name} C_fixture"));
        assert_entry(expected.l_fixture, actual.l_fixture, &format!("{name} L_fixture"));

        let mut rows = expected.rows.clone();
        rows.sort_by(|a, b| a.time.total_cmp(&b.time));
        assert_eq!(actual.rows.len(), rows.len(), "{name} rows");
        for (row, read_row) in rows.iter().zip(&actual.rows) {
            let what = format!("{name} at {} s", row.time);
            assert_close(row.time, read_row.time, &what);
            assert_triple(&row.voltage, &read_row.voltage, &what);
        }
    }
    assert!(text.lines().all(|line| line.chars().count() <= 80), "line over 80 characters");
}

#[test]
fn waveform_rows_choose_ibis_ver() {
    assert_eq!(version_for_waveform_rows(100), Some(IbisVersion::V2_1));
    assert_eq!(version_for_waveform_rows(101), Some(IbisVersion::V4_0));
    assert_eq!(version_for_waveform_rows(WAVEFORM_TABLE_ROWS), Some(IbisVersion::V4_0));
    assert_eq!(version_for_waveform_rows(WAVEFORM_TABLE_ROWS + 1), None);
    assert_eq!(version_for(&[Keyword::Ramp, Keyword::RisingWaveform]), IbisVersion::V2_1);

    let version = |file: &IbisFile| parse(&write(file).expect("writes")).expect("parses").ibis_ver;
    assert_eq!(version(&sample_vt(100)), "2.1");
    assert_eq!(version(&sample_vt(101)), "4.0");

    // One long table lifts the whole file.
    let mut file = sample_vt(20);
    file.model.waveforms[2] = waveform(Edge::Falling, false, 101, 2);
    assert_eq!(version(&file), "4.0");
}

#[test]
fn waveform_table_of_1000_rows_written_and_1001_refused() {
    let mut file = sample();
    file.model.waveforms = vec![waveform(Edge::Rising, true, WAVEFORM_TABLE_ROWS, 0)];
    let text = write(&file).expect("1000 rows written");
    assert_eq!(parse(&text).expect("parses").model.waveforms[0].rows.len(), WAVEFORM_TABLE_ROWS);

    file.model.waveforms = vec![waveform(Edge::Rising, true, WAVEFORM_TABLE_ROWS + 1, 0)];
    let error = write(&file).expect_err("1001 rows refused");
    assert!(error.message.contains("1001 rows"), "{error}");
}

// ---- V-t writer refusals --------------------------------------------------

#[test]
fn writer_refuses_nan_in_waveform_and_ramp() {
    for bad in [f64::NAN, f64::INFINITY] {
        let mut file = sample_vt(10);
        file.model.waveforms[3].rows[4].voltage.min = Some(bad);
        let error = write(&file).expect_err("non-finite voltage refused");
        assert!(error.message.contains("waveform table 4"), "{error}");
        assert!(error.message.contains("row at"), "{error}");

        let mut file = sample_vt(10);
        file.model.waveforms[0].rows[2].time = bad;
        assert!(write(&file).is_err(), "{bad} time written");

        let mut file = sample_vt(10);
        file.model.ramp.as_mut().unwrap().rising[2] = Some(Slope { dv: bad, dt: 1e-9 });
        assert!(write(&file).is_err(), "{bad} dV written");
    }
}

#[test]
fn writer_refuses_missing_v_fixture() {
    let mut file = sample_vt(10);
    file.model.waveforms[1].v_fixture.typ = None;
    let error = write(&file).expect_err("table without V_fixture refused");
    assert!(error.message.contains("V_fixture"), "{error}");
    assert!(error.message.contains("waveform table 2"), "{error}");
}

#[test]
fn writer_refuses_non_positive_dt() {
    for dt in [0.0, -0.4e-9] {
        let mut file = sample_vt(10);
        file.model.ramp.as_mut().unwrap().falling[0] = Some(Slope { dv: 1.7, dt });
        let error = write(&file).expect_err("non-positive dt refused");
        assert!(error.message.contains("dV/dt_f typ dt"), "{error}");
    }
}

#[test]
fn writer_refuses_repeated_time_and_single_row() {
    let mut file = sample_vt(10);
    let first = file.model.waveforms[2].rows[0].time;
    file.model.waveforms[2].rows[5].time = first;
    let error = write(&file).expect_err("repeated time refused");
    assert!(error.message.contains("twice"), "{error}");

    let mut file = sample_vt(10);
    file.model.waveforms[0].rows.truncate(1);
    let error = write(&file).expect_err("single row refused");
    assert!(error.message.contains("1 rows"), "{error}");
}

// ---- V-t parser -----------------------------------------------------------

#[test]
fn waveform_case_reads_suffixes_and_na() {
    let file = parse(WAVEFORMS).expect("waveform case parses");
    let ramp = file.model.ramp.as_ref().expect("[Ramp]");
    assert_eq!(ramp.r_load, Some(50.0));
    assert_eq!(ramp.rising[1], Some(Slope { dv: 1.51, dt: 515e-12 }));
    assert_eq!(ramp.slope(Edge::Falling, Column::Min), None);

    let tables = &file.model.waveforms;
    let edges: Vec<Edge> = tables.iter().map(|table| table.edge).collect();
    assert_eq!(edges, [Edge::Rising, Edge::Rising, Edge::Falling, Edge::Falling]);
    assert_eq!(tables[0].v_fixture, Triple { typ: Some(0.0), min: None, max: None });
    assert_eq!(tables[0].c_fixture, Some(0.0));
    assert_eq!(tables[1].r_fixture, 50.0);
    assert_eq!(tables[1].v_fixture, Triple::new(3.3, 3.0, 3.6));
    assert_eq!(tables[1].l_fixture, Some(0.1e-9));
    assert_eq!(tables[0].rows[2].time, 400e-12);
    assert_eq!(tables[0].rows[2].voltage, Triple { typ: Some(1.37), min: None, max: Some(1.72) });
    assert_eq!(tables[2].rows[2].voltage.min, None);
}

#[test]
fn descending_waveform_rows_read_as_ascending() {
    let ascending = parse(WAVEFORMS).expect("ascending case parses");
    let descending = parse(WAVEFORMS_DESCENDING).expect("descending case parses");
    assert_eq!(descending, ascending);
    for table in &descending.model.waveforms {
        assert!(table.rows.windows(2).all(|pair| pair[0].time < pair[1].time));
    }
}

/// Line of the first row of the nth table under `keyword`, counted from 1
fn first_row_of(text: &str, keyword: &str, nth: usize) -> usize {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .enumerate()
        .filter(|(_, line)| line.starts_with(keyword))
        .nth(nth - 1)
        .expect(keyword)
        .0;
    start + lines[start..].iter().position(|line| line.starts_with("| time")).expect("heading") + 2
}

#[test]
fn garbled_waveform_row_names_its_line() {
    let line = first_row_of(WAVEFORMS, "[Falling Waveform]", 2) + 2;
    let text = edit_line(WAVEFORMS, line, Some("400p                1.64            low             1.49"));
    let error = parse(&text).expect_err("word in a row refused");
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.contains("low"), "{error}");
}

#[test]
fn waveform_row_with_two_entries_names_its_line() {
    let line = first_row_of(WAVEFORMS, "[Rising Waveform]", 2) + 3;
    let text = edit_line(WAVEFORMS, line, Some("600p                2.95"));
    let error = parse(&text).expect_err("two entries refused");
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.contains("found 2 fields"), "{error}");
}

#[test]
fn ramp_entry_without_slash_names_its_line() {
    let line = line_of(WAVEFORMS, "dV/dt_r");
    let text = edit_line(WAVEFORMS, line, Some("dV/dt_r    1.71/402.5p    1.51    1.98/321.7p"));
    let error = parse(&text).expect_err("entry without slash refused");
    assert_eq!(error.line, line, "{error}");
    assert!(error.message.contains("`1.51`"), "{error}");

    let faults = [
        ("1.71/0n  1.51/515p  1.98/321.7p", "above zero"),
        ("1.71/402.5p  -1.51/515p  1.98/321.7p", "above zero"),
        ("1.71/402.5p  1.51/515p", "found 2"),
    ];
    for (entries, part) in faults {
        let text = edit_line(WAVEFORMS, line, Some(&format!("dV/dt_r  {entries}")));
        let error = parse(&text).expect_err("bad [Ramp] entries refused");
        assert_eq!(error.line, line, "{error}");
        assert!(error.message.contains(part), "{error}");
    }
}

#[test]
fn waveform_table_without_r_fixture_names_its_keyword_line() {
    let keyword = WAVEFORMS.lines().position(|line| line == "[Falling Waveform]").expect("falling") + 1;
    let r_fixture = keyword + 2;
    assert!(WAVEFORMS.lines().nth(r_fixture - 1).unwrap().starts_with("R_fixture"));
    let text = edit_line(WAVEFORMS, r_fixture, None);
    let error = parse(&text).expect_err("table without R_fixture refused");
    assert_eq!(error.line, keyword, "{error}");
    assert!(error.message.contains("R_fixture"), "{error}");
}

#[test]
fn waveform_table_faults_name_their_lines() {
    let first = first_row_of(WAVEFORMS, "[Rising Waveform]", 1);

    // Subparameter among the rows
    let text = edit_line(WAVEFORMS, first + 1, Some("C_fixture     = 1p"));
    let error = parse(&text).expect_err("subparameter after rows refused");
    assert_eq!(error.line, first + 1, "{error}");
    assert!(error.message.contains("after the rows"), "{error}");

    // Repeated subparameter, in place of C_fixture
    let c_fixture = first - 2;
    let text = edit_line(WAVEFORMS, c_fixture, Some("V_fixture = 0.1"));
    let error = parse(&text).expect_err("second V_fixture refused");
    assert_eq!(error.line, c_fixture, "{error}");
    assert!(error.message.contains("second V_fixture"), "{error}");

    // Duplicated time
    let text = edit_line(WAVEFORMS, first + 3, Some("200p    2.31    1.94    2.77"));
    let error = parse(&text).expect_err("duplicated time refused");
    assert_eq!(error.line, first + 3, "{error}");
    assert!(error.message.contains("twice"), "{error}");

    // No V_fixture
    let keyword = first - 5;
    let text = edit_line(WAVEFORMS, first - 3, None);
    let error = parse(&text).expect_err("table without V_fixture refused");
    assert_eq!(error.line, keyword, "{error}");
    assert!(error.message.contains("V_fixture"), "{error}");

    // One row left
    let lines: Vec<&str> = WAVEFORMS.lines().collect();
    let text = [&lines[..first], &lines[first + 5..]].concat().join("\n") + "\n";
    let error = parse(&text).expect_err("single row refused");
    assert_eq!(error.line, keyword, "{error}");
    assert!(error.message.contains("1 rows"), "{error}");
}

// ---- Waveform lookup ------------------------------------------------------

/// Columns that all differ; the typ column overshoots, so it rises and
/// falls between rows.
fn lookup_table() -> WaveformTable {
    let row = |time: f64, typ: f64, min: f64, max: f64| WaveformRow {
        time,
        voltage: Triple::new(typ, min, max),
    };
    WaveformTable {
        edge: Edge::Rising,
        r_fixture: 50.0,
        v_fixture: Triple::new(0.0, 0.0, 0.0),
        c_fixture: None,
        l_fixture: None,
        rows: vec![
            row(0.0, 0.1, 0.05, 0.2),
            row(1e-9, 2.0, 1.5, 2.6),
            row(2e-9, 1.6, 1.9, 3.1),
            row(4e-9, 1.7, 2.2, 3.0),
        ],
    }
}

fn assert_voltage(table: &WaveformTable, column: Column, time: f64, expected: f64) {
    let read = table.voltage(column, time).expect("lookup");
    let column = column.name();
    assert!((read - expected).abs() < 1e-12, "{column} at {time}: expected {expected}, read {read}");
}

#[test]
fn waveform_lookup_between_rows_both_ways() {
    let table = lookup_table();
    // Rising between the first rows
    assert_voltage(&table, Column::Typ, 0.25e-9, 0.1 + 0.25 * 1.9);
    assert_voltage(&table, Column::Min, 0.25e-9, 0.05 + 0.25 * 1.45);
    assert_voltage(&table, Column::Max, 0.25e-9, 0.2 + 0.25 * 2.4);
    // Falling in typ, still rising in min and max
    assert_voltage(&table, Column::Typ, 1.75e-9, 2.0 - 0.75 * 0.4);
    assert_voltage(&table, Column::Min, 1.75e-9, 1.5 + 0.75 * 0.4);
    assert_voltage(&table, Column::Max, 1.75e-9, 2.6 + 0.75 * 0.5);
    // Last interval, where max falls
    assert_voltage(&table, Column::Typ, 3.5e-9, 1.6 + 0.75 * 0.1);
    assert_voltage(&table, Column::Min, 3.5e-9, 1.9 + 0.75 * 0.3);
    assert_voltage(&table, Column::Max, 3.5e-9, 3.1 - 0.75 * 0.1);
    // On a row and either side of it
    assert_voltage(&table, Column::Max, 2e-9, 3.1);
    assert_voltage(&table, Column::Min, 1.9e-9, 1.5 + 0.9 * 0.4);
    assert_voltage(&table, Column::Min, 2.2e-9, 1.9 + 0.1 * 0.3);
}

#[test]
fn waveform_lookup_holds_ends_and_refuses_na() {
    let mut table = lookup_table();
    assert_voltage(&table, Column::Typ, -1e-9, 0.1);
    assert_voltage(&table, Column::Min, -1e-9, 0.05);
    assert_voltage(&table, Column::Max, 9e-9, 3.0);
    assert_voltage(&table, Column::Min, 4e-9, 2.2);
    assert_eq!(table.start(Column::Max), Some(0.2));
    assert_eq!(table.settled(Column::Min), Some(2.2));

    table.rows[2].voltage.min = None;
    assert_eq!(table.voltage(Column::Min, 1.5e-9), None);
    assert_eq!(table.voltage(Column::Min, 3e-9), None);
    assert_voltage(&table, Column::Min, 0.5e-9, 0.05 + 0.5 * 1.45);
    assert_voltage(&table, Column::Typ, 1.5e-9, 1.8);
    assert_eq!(table.voltage(Column::Typ, f64::NAN), None);

    table.rows[3].voltage.max = None;
    assert_eq!(table.settled(Column::Max), None);
    assert_eq!(table.voltage(Column::Max, 9e-9), None);
}

// ---- Left-out column -------------------------------------------------------

/// Every value of two files' models, table by table.
fn assert_same_values(expected: &IbisFile, actual: &IbisFile) {
    for (name, (e, a)) in ["R_pkg", "L_pkg", "C_pkg"].iter().zip(expected.package.iter().zip(&actual.package)) {
        assert_triple(e, a, name);
    }
    let (expected, actual) = (&expected.model, &actual.model);
    assert_eq!(actual.name, expected.name);
    assert_eq!(actual.model_type, expected.model_type);
    assert_triple(&expected.c_comp, &actual.c_comp, "C_comp");
    assert_triple(&expected.voltage_range, &actual.voltage_range, "[Voltage Range]");
    assert_triple(&expected.temperature_range, &actual.temperature_range, "[Temperature Range]");
    for kind in IvKind::ALL {
        let mut rows = expected.table(kind).expect("table").rows.clone();
        rows.sort_by(|a, b| a.voltage.total_cmp(&b.voltage));
        let read = &actual.table(kind).expect("table read back").rows;
        assert_eq!(read.len(), rows.len(), "[{}] rows", kind.keyword());
        for (row, read_row) in rows.iter().zip(read) {
            assert_triple(&row.current, &read_row.current, &format!("[{}] at {} V", kind.keyword(), row.voltage));
        }
    }
    assert_eq!(expected.ramp.is_some(), actual.ramp.is_some(), "[Ramp] read back");
    if let (Some(ramp), Some(read_ramp)) = (&expected.ramp, &actual.ramp) {
        for edge in Edge::ALL {
            for column in Column::ALL {
                assert_slope(ramp.slope(edge, column), read_ramp.slope(edge, column), &format!("[Ramp] {} {}", edge.name(), column.name()));
            }
        }
    }
    assert_eq!(expected.waveforms.len(), actual.waveforms.len(), "waveform tables");
    for (table, read) in expected.waveforms.iter().zip(&actual.waveforms) {
        assert_triple(&table.v_fixture, &read.v_fixture, "V_fixture");
        let mut rows = table.rows.clone();
        rows.sort_by(|a, b| a.time.total_cmp(&b.time));
        assert_eq!(read.rows.len(), rows.len(), "[{}] rows", table.edge.keyword());
        for (row, read_row) in rows.iter().zip(&read.rows) {
            assert_triple(&row.voltage, &read_row.voltage, &format!("[{}] at {} s", table.edge.keyword(), row.time));
        }
    }
}

#[test]
fn left_out_column_written_na_and_read_back() {
    let mut original = sample_vt(60);
    original.package[1].min = Some(1e-9);
    // One number left in min is enough to fail the check
    let mut one = original.clone();
    one.leave_out(Column::Min);
    one.model.iv[0].rows[0].current.min = Some(1e-3);
    assert!(!one.column_is_na(Column::Min), "an I-V entry left in min passed");
    let mut one = original.clone();
    one.leave_out(Column::Min);
    one.model.ramp.as_mut().expect("[Ramp]").rising[Column::Min.index()] = Some(Slope { dv: 1.0, dt: 1e-9 });
    assert!(!one.column_is_na(Column::Min), "a [Ramp] entry left in min passed");
    let built = Built { file: original.clone(), selections: Vec::new(), column_numbers: Vec::new() };
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("left_out");
    let _ = std::fs::remove_dir_all(&folder);
    let written = write_ibis(&built, &folder.join("sample.ibs"), &[Column::Min]).expect("min left out");

    // The released file holds no number in min and every other value
    let mut expected = original.clone();
    expected.leave_out(Column::Min);
    assert!(!original.column_is_na(Column::Min) && expected.column_is_na(Column::Min));
    assert!(written.released.1.column_is_na(Column::Min));
    assert!(!written.released.1.column_is_na(Column::Max), "max was left out too");
    assert_same_values(&expected, &written.released.1);
    assert!(written.released.0.lines().any(|line| line.starts_with("dV/dt_r") && line.split_whitespace().nth(2) == Some("NA")));
    assert!(!written.released.0.contains("V_fixture_min"), "a left-out fixture voltage was written");

    // The complete file beside it keeps min, and min's figures read it
    assert!(!written.complete.1.column_is_na(Column::Min));
    assert_same_values(&original, &written.complete.1);
    assert!(folder.join("complete/sample.ibs").is_file());
    assert_eq!(written.of(Column::Min).0, written.complete.0);
    assert_eq!(written.of(Column::Max).0, written.released.0);

    // Nothing left out writes one file
    let all = write_ibis(&built, &folder.join("all.ibs"), &[]).expect("every column");
    assert_eq!(all.released.0, all.complete.0);
    assert!(!folder.join("complete/all.ibs").exists());

    // typ cannot stand NA
    let error = write_ibis(&built, &folder.join("typ.ibs"), &[Column::Typ]).expect_err("typ left out").message;
    assert!(error.contains("NA in the typ column"), "{error}");
}

// ---- Notes of a left-out column --------------------------------------------

#[test]
fn notes_naming_a_left_out_columns_number_fail_the_write() {
    let folder = std::path::Path::new(env!("CARGO_TARGET_TMPDIR")).join("left_out_notes");
    let _ = std::fs::remove_dir_all(&folder);
    let mut file = sample_vt(60);
    file.notes = "Corner max (ff 3.6 V -40 C): C_comp 0.7581 pF at 0 V.".into();
    let numbers = vec![(Column::Min, vec![3.0, 125.0, 0.96347, 0.83590, 0.95901]), (Column::Max, vec![3.6, -40.0, 0.75811, 0.7581, 0.7490])];
    let built = Built { file: file.clone(), selections: Vec::new(), column_numbers: numbers.clone() };
    write_ibis(&built, &folder.join("clean.ibs"), &[Column::Min]).expect("notes of max alone");

    // Each of min's numbers as the old notes printed them
    for line in ["Corner min (ss 3 V 125 C).", "C_comp 0.9635 pF at 0 V", "at vdd 0.9590 pF", "temperature 1.25e2"] {
        let mut leaking = file.clone();
        leaking.notes = format!("{}\n{line}", file.notes);
        let built = Built { file: leaking, selections: Vec::new(), column_numbers: numbers.clone() };
        let error = write_ibis(&built, &folder.join("leak.ibs"), &[Column::Min]).expect_err(line).message;
        assert!(error.contains("of the left-out min column in [Notes]"), "{line}: {error}");
    }
}

#[test]
fn number_in_text_reads_the_printed_digits() {
    // Half a last digit is the limit, either side
    assert_eq!(number_in_text("C_comp 0.9635 pF", &[0.96345]), Some("0.9635".into()));
    assert_eq!(number_in_text("C_comp 0.9635 pF", &[0.963449]), None);
    assert_eq!(number_in_text("C_comp 0.9635 pF", &[0.96355]), Some("0.9635".into()));
    assert_eq!(number_in_text("C_comp 0.9635 pF", &[0.963551]), None);
    assert_eq!(number_in_text("ss 3 V", &[3.4999]), Some("3".into()));
    assert_eq!(number_in_text("ss 3 V", &[3.5001]), None);
    assert_eq!(number_in_text("at 125 C.", &[125.0]), Some("125".into()));
    // Names and words hold no number
    assert_eq!(number_in_text("sky130_fd_io__gpiov2 opathv2 3-state nan inf", &[3.0, 2.0, 130.0]), None);
    assert_eq!(number_in_text("", &[0.0]), None);
}
