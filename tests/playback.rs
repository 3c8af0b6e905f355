// ---------------------------------------------------------------------------
// playback.rs
// DC playback of the parsed model against ngspice and the transistors
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::extract::iv::{single, State};
use runway_ibis::figures;
use runway_ibis::flow;
use runway_ibis::loads::{DcLoad, Hold};
use runway_ibis::project::{CornerData, CornerRun, Project};
use runway_ibis::ibis::{self, Column, IbisFile, IvKind};
use runway_ibis::ngspice::worker::{run_tasks, Outcome};
use runway_ibis::ngspice::Analysis;
use runway_ibis::playback::dc::DcPoint;
use runway_ibis::playback::{self, Buffer, Pairs};

mod common;

use common::{corner_runs, executable, iv, project};

fn scratch(name: &str) -> PathBuf {
    common::scratch("playback", name)
}

// ---- Synthetic model -------------------------------------------------------

/// Four tables whose rows all differ, bent at every row.
fn bent_model() -> IbisFile {
    let iv = vec![
        iv(IvKind::Pulldown, &[(-3.3, -0.21), (0.0, 0.0), (0.7, 0.031), (1.9, 0.058), (6.6, 0.093)]),
        iv(IvKind::Pullup, &[(-3.3, 0.17), (0.0, 0.0), (0.8, -0.027), (2.1, -0.049), (6.6, -0.081)]),
        iv(IvKind::GndClamp, &[(-3.3, -2.9), (-0.9, -0.011), (-0.4, -1.3e-5), (0.0, 0.0), (3.3, 2.1e-8)]),
        iv(IvKind::PowerClamp, &[(-3.3, 2.4), (-0.8, 0.0093), (-0.3, 4e-6), (0.0, -1.1e-9)]),
    ];
    common::typ_model("bent", 0.37e-12, iv, Vec::new())
}

/// Runs the playback circuit of a buffer in a scratch folder and cache.
fn play(project: &Project, buffer: &Buffer, name: &str, analyses: Vec<Analysis>) -> Outcome {
    let folder = scratch(name);
    let mut own = project.clone();
    own.cache = folder.join("cache");
    let task = playback::task(&own, buffer, &Pairs::held(), name, &folder.join("circuit"), analyses).expect("task");
    run_tasks(&executable(), &[task], 1).pop().expect("one result").expect("playback runs")
}

// ---- B-sources against the Rust lookup -------------------------------------

// The pad is held off the grid in each table, in the first and last
// intervals and beyond a table's end, and ngspice's current is a second
// computation of the lookup that the load-line solver uses.
#[test]
fn b_sources_match_the_table_lookup_off_the_grid() {
    let project = project();
    let file = bent_model();
    let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
    let template = project.control("playback_op").expect("playback_op.ctl");
    let mut analyses = Vec::new();
    let mut cases = Vec::new();
    for state in State::ALL {
        for volts in [-0.6, 0.35, 1.3, 4.2] {
            let name = format!("{}_{volts}", state.name());
            analyses.push(playback::operating_point(template, &name, state, Hold::Pad { volts }).expect("analysis"));
            cases.push((name, state));
        }
    }
    let outcome = play(&project, &buffer, "b_sources", analyses);
    for (name, state) in cases {
        let vectors = outcome.vectors(&name).expect(&name);
        let pad = single(vectors, "v(pad)").expect("v(pad)");
        let simulated = -single(vectors, "i(vsweep)").expect("i(vsweep)");
        let looked_up = buffer.current(state, pad).expect("lookup");
        println!("{name}: pad {pad} V, ngspice {simulated} A, lookup {looked_up} A");
        assert!(
            (simulated - looked_up).abs() <= 1e-9 + 1e-6 * looked_up.abs(),
            "{name}: ngspice {simulated} A against the lookup {looked_up} A"
        );
    }
    // The high state at 4.2 V reads [Pullup] at -0.9 V, between its first rows
    let pullup = 0.17 + (-0.9 + 3.3) / 3.3 * (0.0 - 0.17);
    let clamps = 2.1e-8 + (2.4 + (-0.9 + 3.3) / 2.5 * (0.0093 - 2.4));
    let by_hand = buffer.current(State::High, 4.2).expect("lookup");
    assert!((by_hand - (pullup + clamps)).abs() < 1e-12, "{by_hand} against {}", pullup + clamps);
}

#[test]
fn load_line_agrees_with_the_playback_operating_point() {
    let project = project();
    let file = bent_model();
    let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
    let template = project.control("playback_op").expect("playback_op.ctl");
    let loads: Vec<DcLoad> = runway_ibis::playback::dc::loads(&project.spec.dc_playback);
    let analyses = loads
        .iter()
        .map(|load| playback::operating_point(template, &load.name(), load.state, load.hold(3.3)).expect("analysis"))
        .collect();
    let outcome = play(&project, &buffer, "load_line", analyses);
    for load in &loads {
        let simulated = single(outcome.vectors(&load.name()).expect("op"), "v(pad)").expect("v(pad)");
        let solved = playback::dc::solve_level(&buffer, load.state, load.ohms, load.termination(3.3)).expect("load line");
        assert!((simulated - solved).abs() < 1e-6, "{}: ngspice {simulated} V, load line {solved} V", load.name());
    }
}

// ---- Bench inputs ----------------------------------------------------------

#[test]
fn missing_or_garbled_model_fails() {
    let folder = scratch("inputs");
    let missing = flow::build::read_model(&folder.join("absent.ibs")).expect_err("a missing file must fail");
    assert!(missing.message.contains("absent.ibs"), "{missing}");

    let text = ibis::write(&bent_model()).expect("writer");
    let path = folder.join("garbled.ibs");
    let line = text.lines().position(|l| l.starts_with("7.000000e-1")).expect("a pulldown row") + 1;
    let garbled: Vec<String> = text
        .lines()
        .enumerate()
        .map(|(i, l)| if i + 1 == line { l.replacen("3.100000e-2", "3.1x0000e-2", 1) } else { l.to_string() })
        .collect();
    fs::write(&path, garbled.join("\n")).expect("write");
    let error = flow::build::read_model(&path).expect_err("a garbled row must fail");
    assert!(error.message.contains(&format!("line {line}")), "{error}");

    fs::write(&path, &text[..text.len() / 2]).expect("write");
    flow::build::read_model(&path).expect_err("a cut file must fail");
}

#[test]
fn a_level_just_past_the_bound_fails_its_row() {
    let spec = project().spec;
    let load = DcLoad { state: State::High, ohms: 100.0, to_vdd: false };
    let point = |error: f64| DcPoint { load: load.clone(), transistor: 2.0, playback: 2.0 + error, solved: 2.0 + error };
    let (figures, summary) = figures::dc_figures(&spec, &[point(0.0201)]).expect("figures");
    let ratio = figures.iter().find(|f| f.name == "dc_level_error_ratio").expect("ratio").value;
    assert!(ratio > 1.0, "20.1 mV gave ratio {ratio}");
    assert_eq!(summary.misses.len(), 1);
    let (figures, _) = figures::dc_figures(&spec, &[point(-0.0199)]).expect("figures");
    let ratio = figures.iter().find(|f| f.name == "dc_level_error_ratio").expect("ratio").value;
    assert!(ratio < 1.0, "19.9 mV gave ratio {ratio}");
}

/// The bound of the [[spec]] row on a model figure, and whether the row is an
/// accuracy gate.
fn spec_row(figure: &str) -> (f64, bool) {
    let text = fs::read_to_string(common::root().join("signoff/gpio.toml")).expect("signoff/gpio.toml");
    let table: toml::Table = text.parse().expect("signoff/gpio.toml parses");
    let rows = table.get("spec").and_then(|v| v.as_array()).expect("[[spec]] rows");
    let row = rows.iter().find(|r| r.get("figure").and_then(|f| f.as_str()) == Some(figure)).unwrap_or_else(|| panic!("no [[spec]] row on {figure}"));
    let max = row.get("max").and_then(|m| m.as_float().or_else(|| m.as_integer().map(|n| n as f64))).expect("a max");
    let gate = row.get("about").and_then(|a| a.as_str()).is_some_and(|a| a.starts_with("accuracy gate"));
    (max, gate)
}

// A playback level that source stepping moved off the load line, as a probe
// of the landed code found it, must fail a gate of its own: its level
// error alone passes dc_level.
#[test]
fn a_playback_level_off_its_load_line_fails_the_solver_row() {
    let spec = project().spec;
    let load = DcLoad { state: State::Low, ohms: 100.0, to_vdd: true };
    let (bound, gate) = spec_row("model.dc_solver_error_mv");
    assert!(gate, "the solver row is no accuracy gate");
    let probe = DcPoint { load: load.clone(), transistor: 1.074, playback: 1.070, solved: 0.570 };
    let (figures, _) = figures::dc_figures(&spec, &[probe]).expect("figures");
    let value = |name: &str| figures.iter().find(|f| f.name == name).unwrap_or_else(|| panic!("no {name}")).value;
    assert!((value("dc_level_error_ratio") - 0.2).abs() < 1e-9, "level ratio {}", value("dc_level_error_ratio"));
    assert!((value("dc_solver_error_mv") - 500.0).abs() < 1e-9, "solver error {}", value("dc_solver_error_mv"));
    assert!(value("dc_solver_error_mv") > bound, "500 mV passed the solver row's {bound} mV");

    // Just inside and just past the bound, either side of the solve
    for (offset, within) in [(0.99, true), (-0.99, true), (1.01, false), (-1.01, false)] {
        let point = DcPoint { load: load.clone(), transistor: 1.0, playback: 1.0, solved: 1.0 + offset * bound * 1e-3 };
        let (figures, _) = figures::dc_figures(&spec, &[point]).expect("figures");
        let error = figures.iter().find(|f| f.name == "dc_solver_error_mv").expect("solver figure").value;
        assert_eq!(error <= bound, within, "{offset} bounds gave {error} mV");
    }
}

// ---- The pad's own model ---------------------------------------------------

fn three_corner_model(project: &Project, folder: &Path) -> (Vec<CornerRun>, Vec<CornerData>, String) {
    let runs: Vec<CornerRun> = corner_runs(project, folder);
    let data = flow::extract(project, &runs, &executable()).expect("extraction at every corner");
    let built = flow::build_model(project, &runs, &data).expect("model");
    let text = ibis::write(&built.file).expect("writer");
    (runs, data, text)
}

/// The same text with the rows of every I-V table in falling voltage order.
fn descending(text: &str) -> String {
    let keywords: Vec<String> = IvKind::ALL.iter().map(|k| format!("[{}]", k.keyword())).collect();
    let mut out = Vec::new();
    let mut rows: Vec<&str> = Vec::new();
    let mut in_table = false;
    for line in text.lines() {
        let is_row = in_table && !line.starts_with('|') && !line.starts_with('[') && !line.trim().is_empty();
        if is_row {
            rows.push(line);
            continue;
        }
        if !rows.is_empty() {
            out.extend(rows.drain(..).rev().map(str::to_string));
        }
        if line.starts_with('[') {
            in_table = keywords.iter().any(|k| line.trim() == k);
        }
        out.push(line.to_string());
    }
    out.extend(rows.drain(..).rev().map(str::to_string));
    out.join("\n") + "\n"
}

// The brief's invariant: a table written descending and read back plays the
// same. Each file plays in a cache of its own, so both are simulated.
#[test]
fn descending_tables_play_back_bit_identical() {
    let project = project();
    let folder = scratch("descending");
    let (runs, data, text) = three_corner_model(&project, &folder);
    let reversed = descending(&text);
    assert_eq!(figures::tables_not_ascending(&text).expect("order"), 0);
    assert_eq!(figures::tables_not_ascending(&reversed).expect("order"), IvKind::ALL.len());
    let corners: Vec<(&CornerRun, &CornerData)> = runs.iter().zip(&data).collect();
    let mut levels = Vec::new();
    for (name, body) in [("ascending", &text), ("descending", &reversed)] {
        let path = folder.join(format!("{name}.ibs"));
        fs::write(&path, body).expect("write");
        let (_, parsed) = flow::build::read_model(&path).expect("read back");
        let mut own = project.clone();
        own.cache = folder.join(format!("cache_{name}"));
        let moved: Vec<CornerRun> = runs
            .iter()
            .map(|r| CornerRun { folder: folder.join(name).join(&r.corner.name), ..r.clone() })
            .collect();
        let pairs: Vec<(&CornerRun, &CornerData)> = moved.iter().zip(corners.iter().map(|(_, d)| *d)).collect();
        levels.push(flow::dc::play_dc(&own, &parsed, &pairs, &executable()).expect("DC playback"));
    }
    for (ascending, descending) in levels[0].iter().flatten().zip(levels[1].iter().flatten()) {
        assert_eq!(ascending.playback.to_bits(), descending.playback.to_bits(), "{}", ascending.load.name());
        assert_eq!(ascending.solved.to_bits(), descending.solved.to_bits(), "{}", ascending.load.name());
    }
    assert_eq!(levels[0].iter().flatten().count(), 3 * 12);
}

// Design review R1 at DC: driven high into 100 ohm to ground, the model
// sources current out of the pad, as the transistors do, to the same level.
#[test]
fn high_into_100_ohm_to_ground_agrees_in_sign_and_level() {
    let project = project();
    let folder = scratch("sign");
    let (runs, data, text) = three_corner_model(&project, &folder);
    let path = folder.join("gpiov2.ibs");
    fs::write(&path, &text).expect("write");
    let (_, parsed) = flow::build::read_model(&path).expect("read back");
    let corners: Vec<(&CornerRun, &CornerData)> = runs.iter().zip(&data).collect();
    let points = flow::dc::play_dc(&project, &parsed, &corners, &executable()).expect("DC playback");
    for (run, corner_points) in runs.iter().zip(&points) {
        let point = corner_points.iter().find(|p| p.load.name() == "high_100ohm_to_gnd").expect("load");
        let buffer = Buffer::new(&parsed, run.column).expect("buffer");
        let pullup = buffer.table_current(IvKind::Pullup, point.playback).expect("pullup");
        println!("{}: transistor {} V, playback {} V, pullup {pullup} A", run.corner.name, point.transistor, point.playback);
        assert!(point.transistor > 0.5 && point.playback > 0.5, "{}: {point:?}", run.corner.name);
        assert!(pullup < 0.0, "{}: the pullup must source current out of the pad, got {pullup} A", run.corner.name);
        assert!((pullup + point.playback / 100.0).abs() < 1e-4, "{}: pullup {pullup} A into 100 ohm at {} V", run.corner.name, point.playback);
        assert!(point.error() <= project.spec.correlation.level_bound, "{}: {point:?}", run.corner.name);
    }
}
