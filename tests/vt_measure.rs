// ---------------------------------------------------------------------------
// vt_measure.rs
// V-t crossings, settling, row selection and load lines
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use runway_ibis::extract::iv::{self, State};
use runway_ibis::extract::vt::{self, SettleRule, Trace, Verdict};
use runway_ibis::ibis::{Column, IbisFile, IvKind, IvRow, IvTable, Model, Pin, Triple};
use runway_ibis::ngspice::worker::{run_tasks, Task};
use runway_ibis::ngspice::{Analysis, Job};
use runway_ibis::playback::dc::solve_level;
use runway_ibis::playback::Buffer;

/// The gpiov2 spec's transient rule
const RULE: SettleRule = SettleRule {
    tolerance:      2e-3,
    probe_stop:     45e-9,
    doubling_limit: 3,
    stop_quantum:   10e-9,
    stop_margin:    1.2,
};

/// IBIS limit on the rows of a waveform table
const WAVEFORM_ROWS: usize = 1000;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("vt_measure").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/vt").join(name)
}

/// A trace sampled from a function on a uniform step
fn sampled(end: f64, step: f64, voltage: impl Fn(f64) -> f64) -> Trace {
    let count = (end / step).round() as usize + 1;
    let time: Vec<f64> = (0..count).map(|k| k as f64 * step).collect();
    let volts = time.iter().map(|&t| voltage(t)).collect();
    Trace::new(time, volts).expect("sampled trace")
}

fn trace(points: &[(f64, f64)]) -> Trace {
    Trace::new(points.iter().map(|p| p.0).collect(), points.iter().map(|p| p.1).collect()).expect("hand trace")
}

// ---- RC step in ngspice ----------------------------------------------------

const RC: f64 = 1e-9;
const EDGE: f64 = 1e-12;
const RC_STOP: f64 = 10.0 * RC;

/// Rising and falling RC responses from the worker.
fn rc_traces() -> (Trace, Trace) {
    let root = scratch("rc_step");
    let analysis = Analysis {
        name: "step".into(),
        alters: vec![],
        line: format!("tran 1p {RC_STOP:e} 0 1p"),
        save: vec!["time".into(), "v(rise)".into(), "v(fall)".into()],
        points: None,
        until: None,
        last: Vec::new(),
        restart: None,
    };
    let job = Job {
        deck: case("rc_step.cir"),
        cache: root.join("cache"),
        init: vec![],
        options: String::new(),
        analyses: vec![analysis],
        stepping: false,
    };
    let tasks = [Task { label: "rc step".into(), folder: root.join("run"), job }];
    let executable = PathBuf::from(env!("CARGO_BIN_EXE_runway-ibis"));
    let outcome = run_tasks(&executable, &tasks, 1).pop().expect("one result").expect("the RC step runs");
    let vectors = outcome.vectors("step").expect("step vectors");
    let time = iv::real(vectors, "time").expect("time").to_vec();
    let rise = Trace::new(time.clone(), iv::real(vectors, "v(rise)").expect("v(rise)").to_vec()).expect("rising trace");
    let fall = Trace::new(time, iv::real(vectors, "v(fall)").expect("v(fall)").to_vec()).expect("falling trace");
    (rise, fall)
}

/// Time at a share of the own swing of an RC driven by a 1 ps ramp. Past
/// the ramp the response lags an ideal step by RC ln((RC / edge)(e^(edge / RC) - 1)),
/// about half the edge, and the own swing ends 1 - e^-10 of the way.
fn rc_share_time(share: f64) -> f64 {
    let lag = RC * ((RC / EDGE) * ((EDGE / RC).exp() - 1.0)).ln();
    let end = 1.0 - (-RC_STOP / RC).exp();
    lag + RC * (1.0 / (1.0 - share * end)).ln()
}

#[test]
fn rc_step_crossings_meet_rc_ln_terms() {
    let (rise, fall) = rc_traces();
    // 0.1 ps is a tenth of the 1 ps sample step, so a crossing taken at a
    // sample rather than between two fails as well as a wrong factor or sense.
    let slack = 0.1e-12;
    assert!((vt::swing(&rise) - 1.0).abs() < 1e-4, "rising swing {}", vt::swing(&rise));
    assert!((vt::swing(&fall) + 1.0).abs() < 1e-4, "falling swing {}", vt::swing(&fall));
    for (name, run) in [("rising", &rise), ("falling", &fall)] {
        for share in [0.2, 0.5, 0.8] {
            let measured = vt::share_crossing(run, share).expect("crossing");
            let expected = rc_share_time(share);
            eprintln!(
                "{name} {:.0}%: {:.4} ps, analytic {:.4} ps, {:+.2} fs off",
                share * 100.0,
                measured * 1e12,
                expected * 1e12,
                (measured - expected) * 1e15
            );
            assert!(
                (measured - expected).abs() < slack,
                "{name} {}%: {measured:e} s against {expected:e} s",
                share * 100.0
            );
        }
        let slope = vt::ramp(run).expect("ramp");
        let dt = rc_share_time(0.8) - rc_share_time(0.2);
        assert!((slope.dv - 0.6 * vt::swing(run).abs()).abs() < 1e-12, "{name} dv {}", slope.dv);
        assert!((slope.dt - dt).abs() < slack, "{name} dt {:e} s against RC ln 4, {dt:e} s", slope.dt);
    }
    let half = vt::share_crossing(&rise, 0.5).expect("50%");
    assert!((half - (RC * 2f64.ln() + EDGE / 2.0)).abs() < slack, "50% at {half:e} s");
}

// ---- Ramp by hand ----------------------------------------------------------

#[test]
fn ramp_of_a_table_meets_hand_calculation() {
    // 0.2 V to 2.7 V, so 20% is 0.7 V and 80% is 2.2 V
    let rising = trace(&[(0.0, 0.2), (1e-9, 0.4), (2e-9, 1.4), (3e-9, 2.4), (4e-9, 2.7)]);
    // 0.7 V falls between 0.4 V at 1 ns and 1.4 V at 2 ns, so 1.3 ns.
    // 2.2 V falls between 1.4 V at 2 ns and 2.4 V at 3 ns, so 2.8 ns.
    let slope = vt::ramp(&rising).expect("rising ramp");
    assert!((slope.dv - 1.5).abs() < 1e-12, "dv {}", slope.dv);
    assert!((slope.dt - 1.5e-9).abs() < 1e-21, "dt {:e}", slope.dt);

    // 3.0 V to 0.5 V, so 20% is 2.5 V and 80% is 1.0 V
    let falling = trace(&[(0.0, 3.0), (0.5e-9, 2.9), (1.5e-9, 2.1), (2.5e-9, 0.9), (6e-9, 0.5)]);
    // 2.5 V lies halfway from 2.9 V to 2.1 V, so 1.0 ns.
    // 1.0 V lies 1.1 / 1.2 of the way from 2.1 V to 0.9 V, so 2.41667 ns.
    let slope = vt::ramp(&falling).expect("falling ramp");
    assert!((slope.dv - 1.5).abs() < 1e-12, "dv {}", slope.dv);
    assert!((slope.dt - (1.5e-9 + 1.1 / 1.2 * 1e-9 - 1.0e-9)).abs() < 1e-21, "dt {:e}", slope.dt);
}

// ---- Load line -------------------------------------------------------------

fn typ(value: f64) -> Triple {
    Triple { typ: Some(value), min: None, max: None }
}

fn table(kind: IvKind, rows: &[(f64, f64)]) -> IvTable {
    IvTable { kind, rows: rows.iter().map(|&(voltage, current)| IvRow { voltage, current: typ(current) }).collect() }
}

/// A 40 ohm pullup and pulldown with clamps that carry nothing, at 3.3 V
fn forty_ohm() -> IbisFile {
    let ohms = 40.0;
    IbisFile {
        file_name: "forty.ibs".into(),
        ibis_ver: String::new(),
        file_rev: "1.0".into(),
        source: String::new(),
        notes: String::new(),
        component: "forty".into(),
        manufacturer: "none".into(),
        package: [typ(0.0), typ(0.0), typ(0.0)],
        pins: vec![Pin { name: "1".into(), signal: "PAD".into(), model: "forty".into() }],
        model: Model {
            name: "forty".into(),
            model_type: "3-state".into(),
            c_comp: typ(1e-12),
            voltage_range: typ(3.3),
            temperature_range: typ(25.0),
            iv: vec![
                table(IvKind::Pulldown, &[(-3.3, -3.3 / ohms), (6.6, 6.6 / ohms)]),
                table(IvKind::Pullup, &[(-3.3, 3.3 / ohms), (6.6, -6.6 / ohms)]),
                table(IvKind::GndClamp, &[(-3.3, 0.0), (3.3, 0.0)]),
                table(IvKind::PowerClamp, &[(-3.3, 0.0), (0.0, 0.0)]),
            ],
            ramp: None,
            waveforms: Vec::new(),
        },
    }
}

#[test]
fn load_line_level_meets_hand_calculation() {
    let file = forty_ohm();
    let buffer = Buffer::new(&file, Column::Typ).expect("buffer");
    // Fixture A, where (3.3 - V) / 40 = V / 50
    let high = solve_level(&buffer, State::High, 50.0, 0.0).expect("high into 50 ohm to ground");
    assert!((high - 3.3 * 50.0 / 90.0).abs() < 1e-12, "{high}");
    // Fixture B, where V / 40 = (3.3 - V) / 50
    let low = solve_level(&buffer, State::Low, 50.0, 3.3).expect("low into 50 ohm to vdd");
    assert!((low - 3.3 * 40.0 / 90.0).abs() < 1e-12, "{low}");
    // Each driver into the fixture at its own rail leaves the rail
    let high_b = solve_level(&buffer, State::High, 50.0, 3.3).expect("high into 50 ohm to vdd");
    assert!((high_b - 3.3).abs() < 1e-12, "{high_b}");
    let low_a = solve_level(&buffer, State::Low, 50.0, 0.0).expect("low into 50 ohm to ground");
    assert!(low_a.abs() < 1e-12, "{low_a}");
}

// ---- Limits ----------------------------------------------------------------

/// Alternating 0 V and 1 V every picosecond, so every sample is a row
/// at a 0.1 V row error.
fn zigzag(samples: usize) -> Trace {
    let time = (0..samples).map(|k| k as f64 * 1e-12).collect();
    let volts = (0..samples).map(|k| (k % 2) as f64).collect();
    Trace::new(time, volts).expect("zigzag")
}

#[test]
fn row_limit_passes_at_1000_and_fails_at_1001() {
    let fits = zigzag(1000);
    let rows = vt::select_rows(&[&fits], &[0.1], WAVEFORM_ROWS).expect("1000 rows fit");
    assert_eq!(rows.len(), 1000);
    let over = zigzag(1001);
    let error = vt::select_rows(&[&over], &[0.1], WAVEFORM_ROWS).expect_err("1001 rows do not");
    assert!(error.message.contains("1001 rows") && error.message.contains("at most 1000"), "{error}");
}

#[test]
fn settle_tolerance_passes_at_1_9_mv_and_fails_at_2_1_mv() {
    let level = 1.2;
    let run = |offset: f64| trace(&[(0.0, 0.0), (45e-9, level + offset)]);
    for offset in [1.9e-3, -1.9e-3] {
        assert_eq!(vt::judge(&run(offset), level, &RULE, 0).expect("judged"), Verdict::Settled, "{offset}");
    }
    for offset in [2.1e-3, -2.1e-3] {
        let verdict = vt::judge(&run(offset), level, &RULE, 1).expect("judged");
        assert_eq!(verdict, Verdict::Rerun(90e-9), "{offset}");
        assert!((vt::settle_error(&run(offset), level) - 2.1e-3).abs() < 1e-12);
    }
}

#[test]
fn last_row_extension_must_reach_its_row_and_stay_settled() {
    let level = 1.2;
    let run = |end: f64, offset: f64| trace(&[(0.0, 0.0), (end, level + offset)]);
    for offset in [1.9e-3, -1.9e-3] {
        vt::judge_last_row(&run(300e-9, offset), level, 300e-9, &RULE).expect("settled at the last row");
    }
    for offset in [2.1e-3, -2.1e-3] {
        let error = vt::judge_last_row(&run(300e-9, offset), level, 300e-9, &RULE).expect_err("off its level at the last row");
        assert!(error.message.contains("2.1000 mV") && error.message.contains("300.0000 ns"), "{error}");
    }
    let error = vt::judge_last_row(&run(299.9e-9, 0.0), level, 300e-9, &RULE).expect_err("short of the last row");
    assert!(error.message.contains("ends at 299.9000 ns"), "{error}");
    assert!(vt::judge_last_row(&run(300e-9, 0.0), f64::NAN, 300e-9, &RULE).is_err(), "a NaN level passed");
}

#[test]
fn doubling_stops_after_the_limit() {
    let level = 0.0;
    let short = trace(&[(0.0, 1.0), (90e-9, 0.010)]);
    for round in 1..=RULE.doubling_limit {
        assert_eq!(vt::judge(&short, level, &RULE, round).expect("rerun"), Verdict::Rerun(180e-9), "round {round}");
    }
    let error = vt::judge(&short, level, &RULE, RULE.doubling_limit + 1).expect_err("out of doublings");
    let message = error.message;
    assert!(message.contains("did not settle"), "{message}");
    assert!(message.contains("10.000 mV") && message.contains("2.000 mV") && message.contains("90.0 ns"), "{message}");
}

// ---- Pickers ---------------------------------------------------------------

#[test]
fn worst_picks_the_larger_magnitude_in_either_order() {
    let a = ("fixture_a".to_string(), 0.004);
    let b = ("fixture_b".to_string(), 0.007);
    for items in [vec![a.clone(), b.clone()], vec![b.clone(), a.clone()]] {
        assert_eq!(vt::worst(&items).expect("worst").0, "fixture_b");
    }
    let negative = ("ramp_falling".to_string(), -0.009);
    for items in [vec![b.clone(), negative.clone()], vec![negative.clone(), b.clone()]] {
        assert_eq!(vt::worst(&items).expect("worst"), &negative);
    }
    assert!(vt::worst(&[]).is_err(), "empty list");
    let error = vt::worst(&[a, ("broken".to_string(), f64::NAN)]).expect_err("NaN");
    assert!(error.message.contains("broken"), "{error}");
}

// ---- Garbled input ---------------------------------------------------------

#[test]
fn garbled_traces_are_refused() {
    let refused = |time: Vec<f64>, volts: Vec<f64>, mark: &str| {
        let error = Trace::new(time, volts).expect_err(mark);
        assert!(error.message.contains(mark), "{error}");
    };
    refused(vec![0.0, 1e-9, 2e-9], vec![0.0, 1.0], "3 times but 2 voltages");
    refused(vec![0.0], vec![0.0], "two samples");
    refused(vec![0.0, 1e-9, 2e-9], vec![0.0, f64::NAN, 1.0], "not a number");
    refused(vec![0.0, 1e-9, f64::INFINITY], vec![0.0, 0.5, 1.0], "not a number");
    refused(vec![0.0, 2e-9, 1e-9], vec![0.0, 0.5, 1.0], "does not follow");
    refused(vec![0.0, 1e-9, 1e-9], vec![0.0, 0.5, 1.0], "does not follow");
    refused(vec![1e-9, 2e-9, 3e-9], vec![0.0, 0.5, 1.0], "not at 0");
    assert!(Trace::new(vec![1e-19, 1e-9], vec![0.0, 1.0]).is_ok(), "within the start slack");

    let flat = trace(&[(0.0, 0.7), (1e-9, 0.9), (2e-9, 0.7)]);
    let error = vt::share_crossing(&flat, 0.5).expect_err("no swing");
    assert!(error.message.contains("no swing"), "{error}");
    assert!(vt::ramp(&flat).is_err());

    let rising = trace(&[(0.0, 0.0), (1e-9, 0.8), (2e-9, 1.0)]);
    let error = vt::share_crossing(&rising, 1.1).expect_err("never past its end");
    assert!(error.message.contains("never reaches 110.0%"), "{error}");
    assert_eq!(vt::crossing(&rising, -0.1), None);

    // -3.0 V plus its 3.1 V swing rounds above 0.1 V
    let whole = trace(&[(0.0, -3.0), (1e-9, 0.1)]);
    assert_eq!(vt::share_crossing(&whole, 1.0).expect("100% at the end"), 1e-9);
}

#[test]
fn lookup_holds_the_ends() {
    let run = trace(&[(0.0, 0.3), (1e-9, 0.5), (3e-9, 1.5)]);
    assert_eq!(run.at(-1e-9), 0.3);
    assert_eq!(run.at(9e-9), 1.5);
    assert!((run.at(2e-9) - 1.0).abs() < 1e-15);
    assert_eq!((run.first(), run.last(), run.end()), (0.3, 1.5, 3e-9));
}

#[test]
fn crossing_follows_the_sense_of_the_swing() {
    // The falling run rings back above 0.5 V, so the rising pass at 4 ns
    // is not a crossing of it.
    let falling = trace(&[(0.0, 1.0), (1e-9, 0.0), (2e-9, 0.2), (4e-9, 0.7), (6e-9, 0.1)]);
    let at = vt::crossing(&falling, 0.5).expect("falling crossing");
    assert!((at - 0.5e-9).abs() < 1e-21, "{at:e}");
    // Going up, 0.15 V is first reached between 1 and 2 ns, not at 0.
    let rising = trace(&[(0.0, 0.1), (1e-9, 0.0), (2e-9, 0.2), (3e-9, 1.0)]);
    let at = vt::crossing(&rising, 0.15).expect("rising crossing");
    assert!((at - 1.75e-9).abs() < 1e-21, "{at:e}");
}

// ---- Design review R3 ------------------------------------------------------

#[test]
fn a_table_short_of_half_vdd_is_measured_on_its_own_swing() {
    // Settles at 36 % of a 3.0 V supply
    let (vdd, top, tau, stop) = (3.0, 1.08, 1e-9, 20e-9);
    let run = sampled(stop, 5e-12, |t| top * (1.0 - (-t / tau).exp()));
    assert_eq!(vt::crossing(&run, 0.5 * vdd), None, "never reaches half of vdd");
    let swing = top * (1.0 - (-stop / tau).exp());
    assert!((vt::swing(&run) - swing).abs() < 1e-12);
    let analytic = |share: f64| tau * (1.0 / (1.0 - share * swing / top)).ln();
    for share in [0.2, 0.5, 0.8] {
        let measured = vt::share_crossing(&run, share).expect("own-swing crossing");
        assert!((measured - analytic(share)).abs() < 1e-14, "{}%: {measured:e} s against {:e} s", share * 100.0, analytic(share));
    }
    let slope = vt::ramp(&run).expect("ramp");
    assert!((slope.dv - 0.6 * swing).abs() < 1e-12, "dv {}", slope.dv);
    assert!((slope.dt - (analytic(0.8) - analytic(0.2))).abs() < 1e-14, "dt {:e}", slope.dt);
}

// ---- Tail estimate ---------------------------------------------------------

/// A probe whose last sample falls `short` under its level, closing with
/// time constant `tau`
fn tail(level: f64, short: f64, tau: f64) -> Trace {
    let end = RULE.probe_stop;
    sampled(end, 0.1e-9, |t| level - short * ((end - t) / tau).exp())
}

#[test]
fn probe_tail_sets_the_next_stop() {
    let (level, short, tau) = (1.8, 0.091, 42e-9);
    let settle = RULE.probe_stop + tau * (short / RULE.tolerance).ln();
    let expected = (settle * RULE.stop_margin / RULE.stop_quantum).ceil() * RULE.stop_quantum;
    let Verdict::Rerun(stop) = vt::judge(&tail(level, short, tau), level, &RULE, 0).expect("judged") else {
        panic!("a probe 91 mV short has not settled");
    };
    assert!((stop / expected - 1.0).abs() < 0.1, "next stop {stop:e} s against {expected:e} s");
    let quanta = stop / RULE.stop_quantum;
    assert!((quanta - quanta.round()).abs() < 1e-9, "{stop:e} s is not a whole quantum");

    // A growing tail doubles the probe
    let growing = sampled(RULE.probe_stop, 0.1e-9, |t| level - 1e-3 * (t / 5e-9).exp());
    assert_eq!(vt::judge(&growing, level, &RULE, 0).expect("judged"), Verdict::Rerun(2.0 * growing.end()));

    // A slow tail stops at the last doubling
    let slow = tail(level, 0.5, 400e-9);
    let ceiling = slow.end() * 2f64.powi(RULE.doubling_limit as i32);
    assert_eq!(vt::judge(&slow, level, &RULE, 0).expect("judged"), Verdict::Rerun(ceiling));

    // Without a margin, a nearly settled tail still runs a quantum longer
    let exact = SettleRule { stop_margin: 1.0, ..RULE };
    let close = tail(level, 2.05e-3, 1e-9);
    let floor = close.end() + RULE.stop_quantum;
    assert_eq!(vt::judge(&close, level, &exact, 0).expect("judged"), Verdict::Rerun(floor));
}

// ---- Shared rows -----------------------------------------------------------

/// Straight lines between rows, held past the last
fn read_rows(rows: &[(f64, Vec<f64>)], column: usize, time: f64) -> f64 {
    let upper = rows.partition_point(|r| r.0 <= time);
    if upper == rows.len() {
        return rows[upper - 1].1[column];
    }
    let (a, b) = (&rows[upper - 1], &rows[upper]);
    a.1[column] + (time - a.0) / (b.0 - a.0) * (b.1[column] - a.1[column])
}

#[test]
fn rows_of_an_exponential_step_hold_every_sample() {
    let run = sampled(10e-9, 10e-12, |t| 3.3 * (1.0 - (-t / 1e-9).exp()));
    let error = 2e-3 * vt::swing(&run).abs();
    let rows = vt::select_rows(&[&run], &[error], WAVEFORM_ROWS).expect("rows");
    assert!(rows.len() < run.time.len() / 4, "{} rows of {} samples", rows.len(), run.time.len());
    assert_eq!(rows[0], (0.0, vec![run.first()]));
    assert_eq!(*rows.last().expect("last row"), (run.end(), vec![run.last()]));
    for (&t, &v) in run.time.iter().zip(&run.voltage) {
        let read = read_rows(&rows, 0, t);
        assert!((read - v).abs() <= error * (1.0 + 1e-9), "{:.6} V off at {t:e} s", read - v);
    }
    assert!(vt::row_error(&[&run], &[error], &rows).expect("row error") <= 1.0 + 1e-9);
}

#[test]
fn traces_of_different_ends_share_one_time_column() {
    let fast = sampled(5e-9, 10e-12, |t| 1.8 * (1.0 - (-t / 0.4e-9).exp()));
    let middle = sampled(8e-9, 7e-12, |t| 3.3 - 3.0 * (-t / 0.9e-9).exp());
    let slow = sampled(10e-9, 13e-12, |t| 2.0 * (1.0 - (-t / 1.6e-9).exp()));
    let traces = [&fast, &middle, &slow];
    let errors: Vec<f64> = traces.iter().map(|t| 2e-3 * vt::swing(t).abs()).collect();
    let rows = vt::select_rows(&traces, &errors, WAVEFORM_ROWS).expect("rows");
    assert_eq!(rows[0].0, 0.0);
    assert_eq!(rows.last().expect("last row").0, slow.end());
    assert!(rows.iter().all(|r| r.1.len() == 3));
    for row in rows.iter().filter(|r| r.0 >= fast.end()) {
        assert_eq!(row.1[0], fast.last(), "fast run held at {:e} s", row.0);
    }
    for row in rows.iter().filter(|r| r.0 >= middle.end()) {
        assert_eq!(row.1[1], middle.last(), "middle run held at {:e} s", row.0);
    }
    for (column, run) in traces.iter().enumerate() {
        for (&t, &v) in run.time.iter().zip(&run.voltage) {
            let read = read_rows(&rows, column, t);
            assert!((read - v).abs() <= errors[column] * (1.0 + 1e-9), "trace {column} {:.6} V off at {t:e} s", read - v);
        }
    }
    assert!(vt::row_error(&traces, &errors, &rows).expect("row error") <= 1.0 + 1e-9);
}
