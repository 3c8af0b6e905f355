// ---------------------------------------------------------------------------
// playback_vt.rs
// Played-back edges of the pad's model in ngspice
// ---------------------------------------------------------------------------

use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::extract::iv::{self, State};
use runway_ibis::extract::vt;
use runway_ibis::flow;
use runway_ibis::ibis::{self, Column, Edge, IbisFile, IvKind};
use runway_ibis::ngspice::worker::run_tasks;
use runway_ibis::playback::dc::solve_level;
use runway_ibis::playback::solve::{self, Coefficients};
use runway_ibis::playback::{self, Buffer, EdgePlayback, Switches};
use runway_ibis::loads::Hold;
use runway_ibis::project::{CornerRun, Project};

mod common;

use common::{corner_runs, executable, project, resistive_model};

fn scratch(name: &str) -> PathBuf {
    common::scratch("playback_vt", name)
}

// ---- PWL sources against the Rust interpolation ----------------------------

// Ku and Kd differ at every point. ngspice's pwl and the solve's own lookup
// are two computations of the same straight lines; the three times lie off
// the points, the last in the last interval.
#[test]
fn pwl_sources_match_the_rust_interpolation_off_the_points() {
    let project = project();
    let file = resistive_model();
    let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
    let coefficients = Coefficients {
        edge:      Edge::Rising,
        column:    Column::Typ,
        time:      vec![0.0, 1e-9, 2e-9, 3e-9],
        pullup:    vec![0.01, 0.3, 0.7, 0.95],
        pulldown:  vec![0.98, 0.8, 0.35, 0.1],
        condition: vec![1.0; 4],
        fine_end:  3e-9,
    };
    let template = project.control("playback_tran").expect("template");
    let mut analysis = playback::transient(template, "pwl", Edge::Rising, &Switches::fixture(50.0, 0.0, 0.0), 10e-12, 7e-12, 4e-9).expect("analysis");
    analysis.save = vec!["time".into(), "v(ku)".into(), "v(kd)".into()];
    let folder = scratch("pwl");
    let mut own = project.clone();
    own.cache = folder.join("cache");
    let task = playback::task(&own, &buffer, &coefficients.pairs().expect("pairs"), "pwl", &folder, vec![analysis]).expect("task");
    let outcome = run_tasks(&executable(), &[task], 1).pop().expect("one result").expect("playback runs");
    let vectors = outcome.vectors("pwl").expect("vectors");
    let time = iv::real(vectors, "time").expect("time");
    let (ku, kd) = (iv::real(vectors, "v(ku)").expect("ku"), iv::real(vectors, "v(kd)").expect("kd"));
    for target in [0.55e-9, 1.37e-9, 2.81e-9] {
        let index = (0..time.len()).min_by(|&a, &b| (time[a] - target).abs().total_cmp(&(time[b] - target).abs())).expect("a sample");
        let t = time[index];
        assert!(coefficients.time.iter().all(|&p| (p - t).abs() > 1e-13), "sample {t} lies on a point");
        let (want_ku, want_kd) = coefficients.at(t);
        println!("{t:e} s: ngspice Ku {} Kd {}, Rust Ku {want_ku} Kd {want_kd}", ku[index], kd[index]);
        assert!((ku[index] - want_ku).abs() < 1e-9 && (kd[index] - want_kd).abs() < 1e-9, "at {t} s");
    }
    assert!(time.iter().any(|&t| t > 2e-9 && t < 3e-9 && (t - 2.81e-9).abs() < 0.1e-9), "no sample in the last interval");
}

// ---- The pad's own model ---------------------------------------------------

fn parsed_model(project: &Project, folder: &Path) -> (Vec<CornerRun>, IbisFile) {
    let runs = corner_runs(project, folder);
    let data = flow::extract(project, &runs, &executable()).expect("extraction at every corner");
    let built = flow::build_model(project, &runs, &data).expect("model");
    let path = folder.join("gpiov2.ibs");
    fs::write(&path, ibis::write(&built.file).expect("writer")).expect("write");
    let (_, parsed) = flow::build::read_model(&path).expect("read back");
    (runs, parsed)
}

fn within(project: &Project, played: &EdgePlayback) -> bool {
    played.comparisons.iter().all(|c| c.worst_error <= project.spec.correlation.level_bound && c.timing_ratio().expect("ratio") <= 1.0)
}

// Design review R1 in full: the typ rising edge into fixture A rises to the
// fixture's settled level, and Ku settles at 1 and Kd at 0 within the
// solve's error, the condition number times the relative residual of the
// settled state (1, 0) in the last point's system.
#[test]
fn typ_rising_edge_rises_into_fixture_a_and_ku_settles_at_one() {
    let project = project();
    let folder = scratch("r1");
    let (runs, parsed) = parsed_model(&project, &folder);
    let typ: Vec<&CornerRun> = runs.iter().filter(|r| r.column == Column::Typ).collect();
    let played = flow::playback::every_edge(flow::playback::play_fixtures(&project, &parsed, &typ, &executable()).expect("playback")).expect("every edge");
    let rising = played[0].iter().find(|p| p.coefficients.edge == Edge::Rising).expect("rising edge");
    let into_a = rising.comparisons.iter().find(|c| c.name == "vt_rising_gnd").expect("fixture A");
    let buffer = Buffer::new(&parsed, Column::Typ).expect("buffer");
    let waves = solve::edge_tables(&parsed, Edge::Rising, Column::Typ, buffer.vdd).expect("tables");
    let table = waves.iter().find(|w| w.v_fixture == 0.0).expect("table into ground");
    let load_line = solve_level(&buffer, State::High, table.r_fixture, 0.0).expect("load line");
    let settled = table.trace.last() + into_a.settled_error;
    println!("settled {settled} V, table {} V, load line {load_line} V", table.trace.last());
    assert!(settled > 0.4 * buffer.vdd, "the pad did not rise: {settled} V");
    assert!(into_a.settled_error.abs() <= project.spec.transient.settle_tolerance, "{into_a:?}");
    assert!((settled - load_line).abs() <= project.spec.correlation.level_bound, "{settled} V against {load_line} V");

    let solved = &rising.coefficients;
    let last = solved.time.len() - 1;
    let mut matrix = [[0.0; 2]; 2];
    let mut rhs = [0.0; 2];
    for (i, wave) in waves.iter().enumerate() {
        let v = wave.trace.last();
        let clamp = buffer.table_current(IvKind::GndClamp, v).expect("clamp") + buffer.table_current(IvKind::PowerClamp, v).expect("clamp");
        matrix[i] = [buffer.table_current(IvKind::Pullup, v).expect("pullup"), buffer.table_current(IvKind::Pulldown, v).expect("pulldown")];
        rhs[i] = -(v - wave.v_fixture) / wave.r_fixture - clamp;
    }
    let residual = (0..2).map(|i| (matrix[i][0] - rhs[i]).powi(2)).sum::<f64>().sqrt();
    let norm = rhs.iter().map(|r| r * r).sum::<f64>().sqrt();
    let error = solve::condition(matrix) * residual / norm;
    let (ku, kd) = (solved.pullup[last], solved.pulldown[last]);
    println!("Ku {ku}, Kd {kd}, solve error {error}");
    assert!(((ku - 1.0).powi(2) + kd.powi(2)).sqrt() <= error * 1.000001 + 1e-12, "Ku {ku}, Kd {kd} against {error}");
    assert!((ku - 1.0).abs() < 0.05, "Ku {ku}");
    assert!(within(&project, rising), "{:?}", rising.comparisons);
}

// The invariant "playback uses all four V-t tables". Each table in turn is
// replaced by a copy of the other edge's table into the same fixture. The
// edge's two pad voltages then cross, and near the crossing the solve's
// system nears singular. At the spec file's condition limit the solve of
// that edge fails by name; with the limit raised so that the solve goes
// through, the replaced table's playback misses its row by value. The other
// edge plays back within its bounds either way.
#[test]
fn any_one_table_replaced_by_another_fails_its_playback() {
    let project = project();
    let folder = scratch("invariant");
    let (runs, parsed) = parsed_model(&project, &folder);
    let typ: Vec<&CornerRun> = runs.iter().filter(|r| r.column == Column::Typ).collect();
    let mut raised = project.clone();
    raised.spec.playback.condition_limit = 1e9;
    for index in 0..parsed.model.waveforms.len() {
        let mut changed = parsed.clone();
        let target = changed.model.waveforms[index].clone();
        let source = parsed
            .model
            .waveforms
            .iter()
            .find(|t| t.edge != target.edge && t.v_fixture == target.v_fixture)
            .expect("the other edge's table into the same fixture");
        changed.model.waveforms[index].rows = source.rows.clone();
        let name = solve::wave_name(target.edge, target.v_fixture.typ.expect("V_fixture"), 3.3);
        for (limit, own) in [("spec", &project), ("raised", &raised)] {
            let results = flow::playback::play_fixtures(own, &changed, &typ, &executable()).expect("playback");
            for result in results.into_iter().flatten() {
                match result {
                    Ok(played) if played.coefficients.edge == target.edge => {
                        let replaced = played.comparisons.iter().find(|c| c.name == name).expect("replaced table");
                        let ratio = replaced.timing_ratio().expect("ratio");
                        println!("{name}, {limit} limit: worst error {} mV, timing ratio {ratio}", replaced.worst_error * 1e3);
                        assert!(replaced.worst_error > project.spec.correlation.level_bound || ratio > 1.0, "{name} still plays back");
                    }
                    Ok(played) => assert!(within(&project, &played), "{name} replaced: the other edge missed {:?}", played.comparisons),
                    Err(error) => {
                        println!("{name}, {limit} limit: {error}");
                        assert_eq!(limit, "spec", "{name}: the raised limit still stopped the solve: {error}");
                        let edge = format!("{} solve at typ", target.edge.name());
                        assert!(error.message.contains(&edge) && error.message.contains("ill-conditioned"), "{error}");
                    }
                }
            }
        }
    }
}

// Design review R6: every line load of architecture section 8, the lossless
// line open and with 5 pF and 30 pF at its far end, plays back at every
// corner and edge to the edge's longest table end without "timestep too
// small", which fails the worker.
#[test]
fn every_line_load_plays_back_to_its_full_stop() {
    let project = project();
    let folder = scratch("r6");
    let (runs, parsed) = parsed_model(&project, &folder);
    let template = project.control("playback_tran").expect("template");
    let mut tasks = Vec::new();
    let mut stops = Vec::new();
    for run in &runs {
        let buffer = Buffer::new(&parsed, run.column).expect("buffer");
        for edge in Edge::ALL {
            let waves = solve::edge_tables(&parsed, edge, run.column, buffer.vdd).expect("tables");
            let solved = solve::solve(&buffer, &waves, &project.spec).expect("solve");
            let stop = waves.iter().map(|w| w.trace.end()).fold(0.0, f64::max);
            let analyses = [1e-21, 5e-12, 30e-12]
                .iter()
                .map(|&far| {
                    playback::transient(template, &format!("line_{:.0}pf", far * 1e12), edge, &Switches::line(far), project.spec.transient.edge_time, project.options.tmax, stop)
                        .expect("analysis")
                })
                .collect();
            let label = format!("{} {}", run.corner.name, edge.name());
            tasks.push(playback::task(&project, &buffer, &solved.pairs().expect("pairs"), &label, &folder.join(&run.corner.name).join(edge.name()), analyses).expect("task"));
            stops.push((label, stop, buffer.vdd));
        }
    }
    let outcomes = run_tasks(&executable(), &tasks, runway_ibis::ngspice::worker::cores());
    for ((label, stop, vdd), outcome) in stops.iter().zip(outcomes) {
        let outcome = outcome.unwrap_or_else(|e| panic!("{label}: {e}"));
        for far in ["line_0pf", "line_5pf", "line_30pf"] {
            let vectors = outcome.vectors(far).unwrap_or_else(|e| panic!("{label} {far}: {e}"));
            let trace = vt::trace_of(vectors, "v(line_far)").unwrap_or_else(|e| panic!("{label} {far}: {e}"));
            println!("{label} {far}: {} points to {:.3} ns, far end {:.4} V to {:.4} V", trace.time.len(), trace.end() * 1e9, trace.first(), trace.last());
            assert!((trace.end() - stop).abs() <= 1e-9 * stop, "{label} {far} ends at {} s, not {stop} s", trace.end());
            assert!((trace.last() - trace.first()).abs() > 0.5 * vdd, "{label} {far}: the far end swings {} V", trace.last() - trace.first());
        }
    }
}

// ---- Driver at rest --------------------------------------------------------

// Played into an open pad, each settled state must sit on its rail. Every
// I-V table holds a row at 0 V of its own axis, so no straight line between
// rows on either side of the rest point leaves a current there.
#[test]
fn parsed_tables_at_rest_into_an_open_pad_sit_on_each_rail() {
    let project = project();
    let folder = scratch("rest_rails");
    let (runs, parsed) = parsed_model(&project, &folder);
    for kind in IvKind::ALL {
        let table = parsed.model.table(kind).expect("table");
        let has_zero = table.rows.iter().any(|row| row.voltage == 0.0);
        println!("[{}]: {} rows, row at 0 V: {has_zero}", kind.keyword(), table.rows.len());
    }
    let template = project.control("playback_op").expect("decks/playback_op.ctl");
    let open = Hold::Resistor { ohms: 1e15, termination: 0.0 };
    let mut tasks = Vec::new();
    for run in &runs {
        let buffer = Buffer::new(&parsed, run.column).expect("buffer");
        let analyses = [State::Low, State::High]
            .iter()
            .map(|state| playback::operating_point(template, &format!("rest_{}", state.name()), *state, open).expect("operating point"))
            .collect();
        let label = format!("rest {}", run.corner.name);
        tasks.push(playback::task(&project, &buffer, &playback::Pairs::held(), &label, &folder.join(&run.corner.name), analyses).expect("task"));
    }
    let outcomes = run_tasks(&executable(), &tasks, tasks.len());
    let mut offsets = Vec::new();
    for (run, outcome) in runs.iter().zip(outcomes) {
        let outcome = outcome.expect("playback at rest");
        let vdd = run.corner.vdd().expect("vdd");
        let low = iv::single(outcome.vectors("rest_low").expect("low"), "v(pad)").expect("v(pad)");
        let high = iv::single(outcome.vectors("rest_high").expect("high"), "v(pad)").expect("v(pad)");
        println!("{}: driven low {:.4} mV above ground, driven high {:.4} mV below vdd", run.corner.name, low * 1e3, (vdd - high) * 1e3);
        offsets.push((run.corner.name.clone(), low, vdd - high));
    }
    for (corner, low, high) in offsets {
        assert!(low.abs() <= 1e-4, "{corner}: driven low at rest {:.4} mV off ground", low * 1e3);
        assert!(high.abs() <= 1e-4, "{corner}: driven high at rest {:.4} mV off vdd", high * 1e3);
    }
}
