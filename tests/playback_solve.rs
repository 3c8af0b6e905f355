// ---------------------------------------------------------------------------
// playback_solve.rs
// Switching-coefficient solve and waveform comparison by hand
// ---------------------------------------------------------------------------

use runway_ibis::config::Spec;
use runway_ibis::extract::vt::Trace;
use runway_ibis::ibis::{Column, Edge, IbisFile, WaveformRow};
use runway_ibis::playback::compare::{self, Comparison, Crossing};
use runway_ibis::playback::solve::{self, Coefficients};
use runway_ibis::playback::{render_pwl, Buffer};

mod common;

use common::{project, resistive_model, typ, VDD};

fn spec() -> Spec {
    project().spec
}

fn solve_edge(file: &IbisFile, edge: Edge, spec: &Spec) -> runway_ibis::error::Result<Coefficients> {
    let buffer = Buffer::new(file, Column::Typ)?;
    let waves = solve::edge_tables(file, edge, Column::Typ, VDD)?;
    solve::solve(&buffer, &waves, spec)
}

// At 1.5 ns each pad is halfway, 0.825 V into fixture A and 2.475 V into
// fixture B, and moves at 1.65 V/ns, so C_comp draws 1.65 mA. Rising:
//   -0.0495 Ku + 0.0165 Kd = -0.0165 - 0.00165 = -0.01815
//   -0.0165 Ku + 0.0495 Kd =  0.0165 - 0.00165 =  0.01485
// det = -0.002178, Ku = 0.525, Kd = 0.475. Falling swaps the two.
#[test]
fn resistive_driver_solves_to_the_hand_calculation() {
    let file = resistive_model();
    let spec = spec();
    for (edge, middle, before, after) in [
        (Edge::Rising, (0.525, 0.475), (0.0, 1.0), (1.0, 0.0)),
        (Edge::Falling, (0.475, 0.525), (1.0, 0.0), (0.0, 1.0)),
    ] {
        let solved = solve_edge(&file, edge, &spec).expect("solve");
        for (time, (ku, kd)) in [(1.5e-9, middle), (0.5e-9, before), (4.5e-9, after)] {
            let (got_ku, got_kd) = solved.at(time);
            assert!((got_ku - ku).abs() < 1e-9 && (got_kd - kd).abs() < 1e-9, "{edge:?} at {time}: Ku {got_ku}, Kd {got_kd}");
        }
        // Singular values 0.066 and 0.033 at the middle; 2.618 with one pad at a rail
        let middle_index = solved.time.iter().position(|&t| (t - 1.5e-9).abs() < 1e-15).expect("1.5 ns on the axis");
        assert!((solved.condition[middle_index] - 2.0).abs() < 1e-9, "{}", solved.condition[middle_index]);
        let (_, worst) = solved.worst_condition().expect("worst");
        assert!((worst - (1.5 + 1.25_f64.sqrt())).abs() < 1e-9, "{worst}");
        assert!(solved.fine_end > 3.79e-9 && solved.fine_end < 3.81e-9, "{}", solved.fine_end);
    }
}

#[test]
fn condition_just_past_its_limit_fails_by_time() {
    let file = resistive_model();
    let mut spec = spec();
    let worst = 1.5 + 1.25_f64.sqrt();
    spec.playback.condition_limit = worst * 1.001;
    solve_edge(&file, Edge::Rising, &spec).expect("just inside the limit");
    spec.playback.condition_limit = worst * 0.999;
    let error = solve_edge(&file, Edge::Rising, &spec).expect_err("just past the limit");
    assert!(error.message.contains("ill-conditioned at 0.0000 ns") && error.message.contains("rising solve at typ"), "{error}");
}

// The rising edge ends 2 ns past its 80% crossing at 1.8 ns, 1,900 steps of
// 2 ps; a step longer than the edge leaves the rows, time zero and the end
#[test]
fn axis_just_past_its_step_limit_fails_and_a_long_step_keeps_the_rows() {
    let file = resistive_model();
    let mut spec = spec();
    spec.playback.axis_limit = 1900;
    let solved = solve_edge(&file, Edge::Rising, &spec).expect("at the limit");
    assert_eq!(*solved.time.last().expect("axis"), 5e-9);
    spec.playback.axis_limit = 1899;
    let error = solve_edge(&file, Edge::Rising, &spec).expect_err("past the limit");
    assert!(error.message.contains("1900 steps") && error.message.contains("axis limit of 1899"), "{error}");
    spec.playback.solve_step = 1e-3;
    let solved = solve_edge(&file, Edge::Rising, &spec).expect("rows only");
    assert_eq!(solved.time, vec![0.0, 1e-9, 2e-9, solved.fine_end, 5e-9]);
}

#[test]
fn singular_point_fails_and_is_not_divided_through() {
    let error = solve::solve_point([[0.02, 0.01], [0.04, 0.02]], [1.0, 2.0], 3e-9, 100.0).expect_err("singular");
    assert!(error.message.contains("singular at 3.0000 ns"), "{error}");
    assert_eq!(solve::condition([[2.0, 0.0], [0.0, 1.0]]), 2.0);
    assert_eq!(solve::condition([[1.0, 0.0], [0.0, 2.0]]), 2.0);
    assert!(solve::condition([[1.0, 1.0], [1.0, 1.0]]).is_infinite());
}

#[test]
fn worst_condition_is_picked_in_either_order() {
    let mut solved = solve_edge(&resistive_model(), Edge::Rising, &spec()).expect("solve");
    let count = solved.condition.len();
    for (first, second) in [(7.0, 3.0), (3.0, 7.0)] {
        solved.condition = vec![1.0; count];
        solved.condition[10] = first;
        solved.condition[20] = second;
        let (time, value) = solved.worst_condition().expect("worst");
        assert_eq!(value, 7.0);
        assert_eq!(time, if first > second { solved.time[10] } else { solved.time[20] });
    }
    solved.condition[5] = f64::NAN;
    assert!(solved.worst_condition().is_err(), "a NaN condition number was passed over");
}

// ---- Missing, truncated and garbled tables ---------------------------------

#[test]
fn missing_truncated_or_garbled_table_fails_by_name() {
    let spec = spec();
    let mut missing = resistive_model();
    missing.model.waveforms.retain(|t| t.edge == Edge::Rising);
    let error = solve_edge(&missing, Edge::Falling, &spec).expect_err("no falling tables");
    assert!(error.message.contains("0 [Falling Waveform] tables"), "{error}");
    let mut single = resistive_model();
    single.model.waveforms.remove(3);
    let error = solve_edge(&single, Edge::Falling, &spec).expect_err("one falling table");
    assert!(error.message.contains("1 [Falling Waveform] tables"), "{error}");

    // Cut at 3 ns, inside the edge that runs to 3.8 ns
    let mut truncated = resistive_model();
    truncated.model.waveforms[1].rows.pop();
    truncated.model.waveforms[1].rows.push(WaveformRow { time: 3e-9, voltage: typ(VDD) });
    let error = solve_edge(&truncated, Edge::Rising, &spec).expect_err("truncated");
    assert!(error.message.contains("vt_rising_vddio is truncated"), "{error}");

    let mut na = resistive_model();
    na.model.waveforms[2].rows[1].voltage.typ = None;
    let error = solve_edge(&na, Edge::Falling, &spec).expect_err("NA row");
    assert!(error.message.contains("vt_falling_gnd") && error.message.contains("NA at 0.000000001 s"), "{error}");

    let mut disordered = resistive_model();
    disordered.model.waveforms[0].rows.swap(1, 2);
    let error = solve_edge(&disordered, Edge::Rising, &spec).expect_err("rows out of order");
    assert!(error.message.contains("vt_rising_gnd") && error.message.contains("does not follow"), "{error}");

    let mut late = resistive_model();
    late.model.waveforms[3].rows[0].time = 1e-12;
    let error = solve_edge(&late, Edge::Falling, &spec).expect_err("starts late");
    assert!(error.message.contains("vt_falling_vddio") && error.message.contains("not at 0"), "{error}");

    let mut no_capacitor = resistive_model();
    no_capacitor.model.waveforms[0].c_fixture = None;
    let error = solve_edge(&no_capacitor, Edge::Rising, &spec).expect_err("no C_fixture");
    assert!(error.message.contains("vt_rising_gnd: [Rising Waveform] states no C_fixture"), "{error}");

    let mut same_end = resistive_model();
    same_end.model.waveforms[1].v_fixture = typ(0.0);
    let error = solve_edge(&same_end, Edge::Rising, &spec).expect_err("both to ground");
    assert!(error.message.contains("both [Rising Waveform] tables end at 0 V"), "{error}");
}

#[test]
fn pwl_rendering_refuses_what_ngspice_would_misread() {
    assert!(render_pwl(&[0.0, 1e-9], &[0.0]).is_err());
    assert!(render_pwl(&[0.0], &[0.0]).is_err());
    assert!(render_pwl(&[0.0, 1e-9, 1e-9], &[0.0, 1.0, 1.0]).expect_err("repeated time").message.contains("does not follow"));
    assert!(render_pwl(&[0.0, 1e-9], &[0.0, f64::NAN]).expect_err("NaN").message.contains("is NaN"));
    let text = render_pwl(&[0.0, 1e-9, 2e-9], &[0.0, 1.0 / 3.0, 1.0]).expect("pwl");
    assert!(text.starts_with("dc 0e0 pwl("), "{text}");
    assert!(text.contains(&format!("1e-9 {:e}", 1.0 / 3.0)), "{text}");
}

// ---- Comparison ------------------------------------------------------------

/// A straight edge from `from` to `to` between 1 ns and 2 ns, shifted by
/// `shift`, held to 5 ns.
fn ramp(from: f64, to: f64, shift: f64) -> Trace {
    Trace::new(vec![0.0, 1e-9 + shift, 2e-9 + shift, 5e-9], vec![from, from, to, to]).expect("trace")
}

// 20%, 50% and 80% fall at 1.2, 1.5 and 1.8 ns, bounded at 60, 75 and 90 ps,
// so a model 40 ps late gives 0.667, 0.533 and 0.444, and 40 mV at 1 V/ns.
#[test]
fn crossings_and_levels_match_the_hand_calculation_on_both_edges() {
    let spec = spec().correlation;
    for (from, to, shift) in [(0.0, 1.0, 40e-12), (1.0, 0.0, -40e-12)] {
        let result = compare::compare("edge", &ramp(from, to, 0.0), &ramp(from, to, shift), &spec).expect("compare");
        let expected = [(1.2e-9, 60e-12), (1.5e-9, 75e-12), (1.8e-9, 90e-12)];
        for (crossing, (time, bound)) in result.crossings.iter().zip(expected) {
            assert!((crossing.reference - time).abs() < 1e-15, "{crossing:?}");
            assert!((crossing.bound - bound).abs() < 1e-15, "{crossing:?}");
            assert!((crossing.error - 40e-12).abs() < 1e-15, "{crossing:?}");
        }
        assert!((result.timing_ratio().expect("ratio") - 40.0 / 60.0).abs() < 1e-9);
        assert!((result.worst_error - 0.04).abs() < 1e-9, "{}", result.worst_error);
        assert_eq!(result.settled_error, 0.0);
    }
    // A rising model against a falling reference never passes its levels
    let crossed = compare::compare("swapped", &ramp(1.0, 0.0, 0.0), &ramp(0.0, 1.0, 0.0), &spec).expect("compare");
    assert!(crossed.crossings.iter().all(|c| c.model.is_none() && c.ratio() > 30.0), "{crossed:?}");
}

#[test]
fn crossing_just_past_its_bound_fails_and_the_floor_holds() {
    let spec = spec().correlation;
    for (share, within) in [(0.0499, true), (0.0501, false)] {
        let result = compare::compare("edge", &ramp(0.0, 1.0, 0.0), &ramp(0.0, 1.0, share * 1.2e-9), &spec).expect("compare");
        assert_eq!(result.timing_ratio().expect("ratio") <= 1.0, within, "{share}: {:?}", result.crossings[0]);
    }
    assert_eq!(compare::timing_bound(&spec, 20e-12), 2e-12);
    assert!((compare::timing_bound(&spec, -1e-9) - 50e-12).abs() < 1e-24);
}

#[test]
fn worst_crossing_is_picked_in_either_order() {
    let crossing = |error: f64| Crossing { share: 0.5, level: 0.5, reference: 1e-9, model: Some(1e-9 + error), error, bound: 1e-12 };
    for errors in [[0.3e-12, 0.9e-12], [0.9e-12, 0.3e-12]] {
        let comparison = Comparison {
            name: "pair".into(),
            worst_time: 0.0,
            worst_error: 0.0,
            settled_error: 0.0,
            crossings: errors.iter().map(|&e| crossing(e)).collect(),
        };
        assert!((comparison.timing_ratio().expect("ratio") - 0.9).abs() < 1e-12);
    }
}

#[test]
fn short_run_or_flat_reference_fails() {
    let spec = spec().correlation;
    let short = Trace::new(vec![0.0, 1e-9, 2e-9, 4e-9], vec![0.0, 0.0, 1.0, 1.0]).expect("trace");
    let error = compare::compare("short", &ramp(0.0, 1.0, 0.0), &short, &spec).expect_err("short run");
    assert!(error.message.contains("short: the model's run ends at 4.0000 ns"), "{error}");
    let flat = Trace::new(vec![0.0, 5e-9], vec![0.4, 0.4]).expect("trace");
    let error = compare::compare("flat", &flat, &ramp(0.0, 1.0, 0.0), &spec).expect_err("flat reference");
    assert!(error.message.contains("flat: the reference has no swing"), "{error}");
}

// ---- Plot ------------------------------------------------------------------

#[test]
fn edge_plot_draws_every_curve_and_fails_without_its_folder() {
    let file = resistive_model();
    let coefficients = solve_edge(&file, Edge::Rising, &spec()).expect("solve");
    let table = ramp(0.0, 1.65, 0.0);
    let played = runway_ibis::playback::EdgePlayback {
        corner:       "typ".into(),
        coefficients,
        comparisons:  vec![compare::compare("vt_rising_gnd", &table, &ramp(0.0, 1.65, 1e-12), &spec().correlation).expect("compare")],
        tables:       vec![table.clone()],
        played:       vec![ramp(0.0, 1.65, 1e-12)],
    };
    let folder = common::scratch("playback_solve", "plot");
    let path = folder.join("edge.svg");
    runway_ibis::plot::edge_plot(&path, &played).expect("plot");
    let text = std::fs::read_to_string(&path).expect("svg");
    for label in ["vt_rising_gnd table", "vt_rising_gnd playback", "Ku", "Kd", "typ rising edge into its fixtures"] {
        assert!(text.contains(label), "{label} missing");
    }
    assert!(runway_ibis::plot::edge_plot(&folder.join("no_such_folder").join("edge.svg"), &played).is_err(), "a plot into a missing folder passed");
}

// ---- Report ----------------------------------------------------------------

#[test]
fn fixture_report_without_a_played_table_fails() {
    let file = resistive_model();
    let coefficients = solve_edge(&file, Edge::Rising, &spec()).expect("solve");
    let table = ramp(0.0, 1.65, 0.0);
    let mut played = runway_ibis::playback::EdgePlayback {
        corner:       "typ".into(),
        coefficients,
        comparisons:  vec![compare::compare("vt_rising_gnd", &table, &ramp(0.0, 1.65, 1e-12), &spec().correlation).expect("compare")],
        tables:       vec![table.clone()],
        played:       vec![ramp(0.0, 1.65, 1e-12)],
    };
    let text = runway_ibis::report::fixture_report(&spec(), &[vec![played.clone()]]).expect("one table");
    assert!(text.contains("| typ | vt_rising_gnd |") && text.contains("Every table plays back within its bounds."), "{text}");
    assert!(runway_ibis::report::fixture_report(&spec(), &[]).is_err(), "a report of no corner passed");
    assert!(runway_ibis::report::fixture_report(&spec(), &[Vec::new()]).is_err(), "a report of no edge passed");
    played.comparisons.clear();
    assert!(runway_ibis::report::fixture_report(&spec(), &[vec![played]]).is_err(), "a report of no table passed");
}
