// ---------------------------------------------------------------------------
// restart.rs
// Fine parts, .ic restarts and their seams
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

use runway_ibis::deck;
use runway_ibis::extract::restart::{self, Nets};
use runway_ibis::extract::vt::{self, Trace};
use runway_ibis::flow;
use runway_ibis::ngspice::worker::{run_tasks, Outcome, Task};
use runway_ibis::ngspice::{Analysis, Job, Until};

mod common;

use common::{executable, project, scratch};

fn case(name: &str) -> PathBuf {
    common::root().join("tests/cases/restart").join(name)
}

fn read(path: &Path) -> String {
    fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn names(list: &[&str]) -> Vec<String> {
    list.iter().map(|s| s.to_string()).collect()
}

fn ramp(points: usize, step: f64, slope: f64) -> Trace {
    let time: Vec<f64> = (0..points).map(|k| k as f64 * step).collect();
    let voltage = time.iter().map(|t| (t * slope).min(1.0)).collect();
    Trace::new(time, voltage).expect("ramp trace")
}

// ---- Net set (design review T1) --------------------------------------------

#[test]
fn magic_nets_are_held_and_the_driven_net_is_not() {
    let nets = restart::circuit_nets(&read(&case("magic_cell.spice"))).expect("nets");
    let expected: Vec<String> = names(&["in", "out", "vdd", "xdut.a_105_12#", "xdut.a_27_47#"]);
    assert_eq!(nets.nets.iter().cloned().collect::<Vec<_>>(), expected);
    assert_eq!(nets.driven.iter().cloned().collect::<Vec<_>>(), names(&["in", "vdd"]));
    let held = nets.held();
    assert_eq!(held, names(&["out", "xdut.a_105_12#", "xdut.a_27_47#"]));

    let voltages: BTreeMap<String, f64> =
        [("in", 1.8), ("out", 0.25), ("vdd", 1.8), ("xdut.a_105_12#", 0.2), ("xdut.a_27_47#", 1.5)].iter().map(|(n, v)| (n.to_string(), *v)).collect();
    let lines = restart::ic_lines(&nets, &voltages).expect("ic lines");
    for net in &held {
        let count = lines.lines().filter(|l| l.starts_with(&format!(".ic v({net})="))).count();
        assert_eq!(count, 1, "{net} written {count} times in\n{lines}");
    }
    assert_eq!(lines.lines().count(), held.len(), "{lines}");
    assert!(!lines.contains("v(in)") && !lines.contains("v(vdd)"), "a driven net was held:\n{lines}");
    let value: f64 = lines.lines().find(|l| l.contains("a_27_47#")).and_then(|l| l.split('=').nth(1)).expect("value").parse().expect("number");
    assert_eq!(value, 1.5, "the value is written in full");
}

#[test]
fn a_missing_or_non_finite_voltage_fails_by_name() {
    let nets = restart::circuit_nets(&read(&case("magic_cell.spice"))).expect("nets");
    let mut voltages: BTreeMap<String, f64> = nets.held().into_iter().map(|n| (n, 0.5)).collect();
    voltages.remove("xdut.a_27_47#");
    let missing = restart::ic_lines(&nets, &voltages).err().expect("a missing net fails");
    assert!(missing.message.contains("xdut.a_27_47#"), "{}", missing.message);
    voltages.insert("xdut.a_27_47#".into(), 0.5);
    voltages.insert("xdut.a_105_12#".into(), f64::NAN);
    let garbled = restart::ic_lines(&nets, &voltages).err().expect("a NaN fails");
    assert!(garbled.message.contains("xdut.a_105_12#"), "{}", garbled.message);
}

#[test]
fn unreadable_netlists_fail() {
    for (text, says) in [
        ("Q1 c b e npn\n.end\n", "q1"),
        (".subckt open a b\nR1 a b 1k\n", "no .ends"),
        ("X1 a\n.end\n", "x1"),
        (".subckt two a b\nR1 a b 1k\n.ends\nX1 n1 two\n.end\n", "ports"),
        ("E1 a 0 poly(1) b 0 0 1\n.end\n", "polynomial"),
    ] {
        let error = restart::circuit_nets(text).err().unwrap_or_else(|| panic!("{text:?} was read"));
        assert!(error.message.contains(says), "{text:?}: {}", error.message);
    }
}

#[test]
fn comments_and_control_blocks_name_no_net() {
    let text = "* divider\nV1 a 0 1 $ supply\nR1 a b 1k ; top\nR2 b 0 1k // bottom\n+ \n.control\nalter r1 = 2k\ntran 1n 10n\n.endc\n.end\n";
    let nets = restart::circuit_nets(text).expect("nets");
    assert_eq!(nets.nets.iter().cloned().collect::<Vec<_>>(), names(&["a", "b"]));
    assert_eq!(nets.held(), names(&["b"]));
}

// ---- Seam, edge end and stitch ---------------------------------------------

/// A run that settles toward 1 V on 10 ps samples, and a continuation from
/// 4 ns on 100 ps samples that follows it, with `offset` added at its sample
/// number `at`.
fn seam_pair(offset: f64, at: usize) -> (Trace, f64, Trace) {
    let level = |t: f64| 1.0 - (-t / 2e-9).exp();
    let run = Trace::new((0..=500).map(|k| k as f64 * 10e-12).collect(), (0..=500).map(|k| level(k as f64 * 10e-12)).collect()).expect("run");
    let restart = 4e-9;
    let time: Vec<f64> = (0..=60).map(|k| k as f64 * 100e-12).collect();
    let voltage = time.iter().enumerate().map(|(k, &t)| level(restart + t) + if k == at { offset } else { 0.0 }).collect();
    (run, restart, Trace::new(time, voltage).expect("continuation"))
}

#[test]
fn seam_passes_just_inside_its_limit_and_fails_just_past_it() {
    let limit = 0.1e-3;
    for sense in [1.0, -1.0] {
        for at in [1, 10] {
            let (run, restart, piece) = seam_pair(sense * 0.99 * limit, at);
            let seam = vt::seam(&run, restart, &piece, limit).expect("just inside");
            assert!((seam - 0.99 * limit).abs() < 1e-6 * limit, "seam {seam:e}");
            let (run, restart, piece) = seam_pair(sense * 1.01 * limit, at);
            let error = vt::seam(&run, restart, &piece, limit).err().expect("just past the limit");
            assert!(error.message.contains("0.1010 mV") && error.message.contains(&format!("{:.4} ns", 4.0 + at as f64 * 0.1)), "{}", error.message);
        }
    }
    // Past the overlap the run has no samples, so a difference there is no seam
    let (run, restart, piece) = seam_pair(1.0, 11);
    assert!(vt::seam(&run, restart, &piece, limit).is_ok(), "a sample past the overlap was judged");
}

// The seam of the landed code compared only the first sample, which .ic
// holds, so a jump at the second passed.
#[test]
fn a_jump_at_the_second_sample_fails_the_seam() {
    let (run, restart, piece) = seam_pair(0.3, 1);
    let error = vt::seam(&run, restart, &piece, 1e-4).err().expect("a 300 mV jump passed");
    assert!(error.message.contains("300.0000 mV"), "{}", error.message);
}

#[test]
fn a_seam_without_a_judged_sample_fails() {
    let (run, _, piece) = seam_pair(0.0, 0);
    let late = vt::seam(&run, run.end() - 50e-12, &piece, 1e-4).err().expect("an overlap of one sample passed");
    assert!(late.message.contains("no sample"), "{}", late.message);
    assert!(vt::seam(&run, run.end(), &piece, 1e-4).is_err(), "a restart at the end passed");
    let (run, restart, mut piece) = seam_pair(0.0, 0);
    piece.voltage[2] = f64::NAN;
    assert!(vt::seam(&run, restart, &piece, 1e-4).is_err(), "a NaN sample passed");
}

#[test]
fn edge_end_holds_at_a_crossing_just_before_and_fails_just_after() {
    let margin = 2e-9;
    // Pad from 0 toward 1 V: the 80% level is 0.8 V, crossed at 0.8 / slope
    let slope = 0.8 / 3e-9;
    let trace = ramp(501, 10e-12, slope);
    assert_eq!(trace.end(), 5e-9);
    let end = vt::check_edge(&trace, 0.0, 1.0, margin).expect("crossing at 3 ns, end at 5 ns");
    assert!((end - 5e-9).abs() < 1e-18, "edge end {end}");
    let later = ramp(501, 10e-12, 0.8 / 3.01e-9);
    let error = vt::check_edge(&later, 0.0, 1.0, margin).err().expect("crossing at 3.01 ns leaves the edge open");
    assert!(error.message.contains("5.0100"), "{}", error.message);
    let earlier = ramp(501, 10e-12, 0.8 / 2.99e-9);
    assert!(vt::check_edge(&earlier, 0.0, 1.0, margin).is_ok());
    // A falling edge from 1 V toward 0.2 V crosses 0.36 V
    let falling = Trace::new(vec![0.0, 1e-9, 2e-9, 4e-9], vec![1.0, 0.68, 0.36, 0.2]).expect("falling");
    assert!((vt::edge_end(&falling, 1.0, 0.2, margin).expect("falling end") - 4e-9).abs() < 1e-18);
    assert!(vt::edge_end(&ramp(10, 1e-9, 0.01), 0.0, 1.0, margin).is_err(), "a pad short of 80% passed");
}

#[test]
fn stitch_shifts_the_continuation_and_keeps_the_run_over_the_overlap() {
    let fine = Trace::new(vec![0.0, 1e-9, 2e-9, 3e-9], vec![0.0, 0.5, 0.8, 0.85]).expect("fine");
    let tail = Trace::new(vec![0.0, 0.5e-9, 1e-9, 5e-9, 10e-9], vec![0.8, 0.826, 0.851, 0.9, 0.95]).expect("tail");
    let run = vt::stitch(&fine, 2e-9, &tail).expect("stitch");
    assert_eq!(run.time, vec![0.0, 1e-9, 2e-9, 3e-9, 7e-9, 12e-9]);
    assert_eq!(run.voltage, vec![0.0, 0.5, 0.8, 0.85, 0.9, 0.95]);
}

// ---- Refusal ---------------------------------------------------------------

#[test]
fn restart_with_the_line_closed_is_refused() {
    let project = project();
    let typ = project.corners.iter().find(|c| c.name == "typ").expect("typ");
    let transient = runway_ibis::project::Transient::all(&project.spec)[0];
    let analysis = flow::vt::continuation_analysis(&project, typ, transient, 10e-9, &[]).expect("fixture loads restart");
    assert!(restart::refuse_history(&analysis.alters).is_ok());
    let closed: Vec<String> = analysis.alters.iter().map(|a| if a.starts_with("alter rline") { "alter rline = 1e-06".into() } else { a.clone() }).collect();
    assert_ne!(closed, analysis.alters, "the fixture deck alters rline");
    let error = restart::refuse_history(&closed).err().expect("a closed line is refused");
    assert!(error.message.contains("rline") && error.message.contains("line"), "{}", error.message);
    let inductor = vec!["alter lpackage = 2e-09".to_string()];
    assert!(restart::refuse_history(&inductor).is_err(), "an inductor was restarted");
}

#[test]
fn alter_values_in_every_spelling_are_read() {
    for (line, closes) in [
        ("alter rline=1e-06", true),
        ("alter rline = 1k", true),
        ("alter rline =1k", true),
        ("alter rline= 2meg", true),
        ("alter rline r = 10", true),
        ("alter rline = 1e15", false),
        ("alter rline = 1000t", false),
        ("alter lfixture = 2n", true),
        ("alter lfixture=2e-9", true),
        ("alter lfixture = 0", false),
    ] {
        let result = restart::refuse_history(&[line.to_string()]);
        assert_eq!(result.is_err(), closes, "{line}: {result:?}");
    }
    let vector = restart::read_alter("alter @vout[pwl] = [ 0 0 10p 1.8 ]").expect("a vector alter reads");
    assert_eq!(vector, ("vout".to_string(), vec![0.0, 0.0, 10e-12, 1.8]));
    for (token, value) in [("1k", 1e3), ("2n", 2e-9), ("1meg", 1e6), ("10P", 10e-12), ("1e-06", 1e-6), ("-3.3", -3.3), ("2mil", 50.8e-6), ("1.2f", 1.2e-15)] {
        let read = deck::spice_number(token).unwrap_or_else(|| panic!("{token} unread"));
        assert!((read - value).abs() <= 1e-12 * value.abs(), "{token}: {read:e}");
    }
    // Unit letters and unknown suffixes are refused, not read as a number
    for token in ["10pF", "1x", "one", "1.2.3", "nan", ""] {
        assert_eq!(deck::spice_number(token), None, "{token} was read");
    }
}

#[test]
fn alter_lines_that_cannot_be_read_are_refused_by_their_text() {
    for line in ["alter rline = one", "alter rline", "alter = 5", "alter rline = ", "alter rline = 1k 2k", "alter rline = nan", "altered rline = 1", "alter lfixture = 2nH"] {
        let error = restart::refuse_history(&[line.to_string()]).err().unwrap_or_else(|| panic!("{line} passed"));
        assert!(error.message.contains(line), "{line}: {}", error.message);
    }
}

// ---- RC ladder in ngspice --------------------------------------------------

const STOP: f64 = 20e-9;
const MARGIN: f64 = 1e-9;

fn run(folder: &Path, deck: PathBuf, analysis: Analysis) -> Outcome {
    let job = Job { deck, cache: folder.join("cache"), init: vec![], options: String::new(), analyses: vec![analysis], stepping: false };
    let task = Task { label: "ladder".into(), folder: folder.join("run"), job };
    run_tasks(&executable(), &[task], 1).pop().expect("one result").expect("the ladder runs")
}

fn out_trace(outcome: &Outcome) -> Trace {
    flow::vt::read_trace_of(outcome, "step", "v(out)").expect("trace")
}

fn continuation(folder: &Path, nets: &Nets, voltages: &BTreeMap<String, f64>, span: f64, held: &[String]) -> Outcome {
    let text = read(&case("rc_ladder.cir")).replace("pwl(0 0 1p 1)", "1");
    let body = text.trim_end().strip_suffix(".end").expect("deck ends with .end");
    let ic = restart::ic_lines(nets, voltages).expect("ic lines");
    let deck = folder.join("restart.cir");
    fs::create_dir_all(folder).expect("folder");
    fs::write(&deck, format!("{body}{ic}.end\n")).expect("restart deck");
    let mut analysis = Analysis::new("step", vec![], format!("tran 100p {span:e} 0 100p"), &["time", "v(out)"], None);
    analysis.last = held.to_vec();
    analysis.restart = Some(project().spec.transient.seam_overlap);
    run(folder, deck, analysis)
}

// The second simulation of the restart on a circuit whose middle net has a
// magic-style name: a single run at 1 ps against a fine part at 1 ps and a
// continuation at 100 ps from the fine part's restart point, and the same
// continuation without the middle net, which the seam must refuse.
#[test]
fn ladder_restart_follows_the_single_run_and_its_seam_needs_the_magic_net() {
    let folder = scratch("restart", "ladder");
    let spec = project().spec;
    let overlap = spec.transient.seam_overlap;
    let limit = spec.transient.seam_share * spec.transient.settle_tolerance;
    let nets = restart::circuit_nets(&read(&case("rc_ladder.cir"))).expect("nets");
    let held = nets.held();
    assert_eq!(held, names(&["out", "xrc.a_27_47#"]));

    let single = out_trace(&run(&folder.join("single"), case("rc_ladder.cir"), Analysis::new("step", vec![], format!("tran 1p {STOP:e} 0 1p"), &["time", "v(out)"], None)));
    let mut fine = Analysis::new("step", vec![], format!("tran 1p {STOP:e} 0 1p"), &["time", "v(out)"], None);
    fine.until = Some(Until { vector: "v(out)".into(), rising: true, level: 0.8, margin: MARGIN });
    fine.last = held.clone();
    fine.restart = Some(overlap);
    let outcome = run(&folder.join("fine"), case("rc_ladder.cir"), fine);
    let fine_trace = out_trace(&outcome);
    let t80 = vt::crossing(&single, 0.8).expect("single run crosses 0.8 V");
    println!("t80 {:.4} ns, fine part ends {:.4} ns", t80 * 1e9, fine_trace.end() * 1e9);
    assert!(fine_trace.end() >= t80 + MARGIN && fine_trace.end() <= t80 + MARGIN + 3e-12, "fine part ends at {} s", fine_trace.end());
    let restart_time = flow::vt::restart_time(&fine_trace, overlap).expect("restart point");
    assert!((fine_trace.end() - restart_time - overlap).abs() <= 1e-12, "restart at {restart_time:e} s");
    let voltages = flow::vt::read_voltages(&outcome, "step", &held).expect("node set");
    assert!((voltages["out"] - fine_trace.at(restart_time)).abs() < 1e-12, "the node set is not the restart point's");
    assert!(voltages["xrc.a_27_47#"] > voltages["out"], "the middle net leads the output");

    let span = STOP - restart_time;
    let whole = out_trace(&continuation(&folder.join("whole"), &nets, &voltages, span, &held));
    let seam = vt::seam(&fine_trace, restart_time, &whole, limit).expect("seam of the whole net set");
    let stitched = vt::stitch(&fine_trace, restart_time, &whole).expect("stitch");
    let worst = whole.time.iter().map(|&t| (stitched.at(restart_time + t) - single.at(restart_time + t)).abs()).fold(0.0, f64::max);
    println!("whole net set: seam {:.3} uV, worst {:.3} uV", seam * 1e6, worst * 1e6);
    assert!(worst < 0.1e-3, "the restart is {worst} V off the single run");

    // Without the magic net the middle node is solved anew at the restart
    let naive = Nets { nets: nets.nets.iter().filter(|n| !n.contains('#')).cloned().collect(), driven: nets.driven.clone() };
    let short = out_trace(&continuation(&folder.join("naive"), &naive, &voltages, span, &names(&["out"])));
    let naive_worst = short.time.iter().map(|&t| (short.at(t) - single.at(restart_time + t)).abs()).fold(0.0, f64::max);
    println!("without a_27_47#: worst {:.3} mV off the single run", naive_worst * 1e3);
    let error = vt::seam(&fine_trace, restart_time, &short, limit).err().expect("the seam passed a restart without the magic net");
    println!("without a_27_47#: {}", error.message);
}

// ---- Cache keys (design review T5) -----------------------------------------

/// Keys of one corner's analyses that never use the tail step, and of its
/// continuations, as a worker would compute them.
fn corner_keys(project: &runway_ibis::project::Project, run: &runway_ibis::project::CornerRun, folder: &Path) -> (Vec<String>, Vec<String>) {
    use runway_ibis::cache::sha256_hex;
    use runway_ibis::deck;
    use runway_ibis::extract::iv::{self, State, Stretch};
    use runway_ibis::ngspice::session::{analysis_key, spiceinit_text};
    use runway_ibis::project::{self, Transient};

    let key_of = |job: &Job, analysis: &Analysis| {
        let hash = sha256_hex(deck::flatten(&job.deck).expect("flattened deck").as_bytes());
        analysis_key("ngspice-45", "spinit text", &spiceinit_text(job), job, &hash, analysis)
    };
    let levels = project.levels(&run.corner).expect("levels");
    let nets = project.session_nets(run).expect("session nets");
    let held = nets.held();
    let mut fixed = Vec::new();
    for state in [State::Low, State::High, State::Off] {
        let stretch = Stretch { from: -3_600_000, to: 7_200_000, step: 600_000 };
        fixed.push(iv::sweep_analysis(stretch, state, &levels, project.control("iv_sweep").expect("template")).expect("sweep"));
    }
    fixed.extend(flow::iv::ac_analyses(project, &run.corner, &levels).expect("ac"));
    fixed.extend(flow::iv::dc_analyses(project, &run.corner).expect("dc levels"));
    let mut tails = Vec::new();
    for (index, transient) in Transient::all(&project.spec).into_iter().enumerate() {
        fixed.extend(flow::vt::level_analyses(project, &run.corner, transient).expect("levels"));
        fixed.push(flow::vt::fine_analysis(project, &run.corner, transient, 0.0, 1.5, &held).expect("fine part"));
        let analysis = flow::vt::continuation_analysis(project, &run.corner, transient, 40e-9, &held).expect("continuation");
        let voltages: BTreeMap<String, f64> = held.iter().map(|n| (n.clone(), 0.75)).collect();
        let ic = restart::ic_lines(&nets, &voltages).expect("ic lines");
        let task = project::restart_task(project, run, &folder.join(format!("part{index}")), &ic, analysis.clone()).expect("restart task");
        tails.push(key_of(&task.job, &analysis));
    }
    let task = project::corner_task(project, run, 0, fixed.clone()).expect("corner task");
    (fixed.iter().map(|a| key_of(&task.job, a)).collect(), tails)
}

#[test]
fn tail_tmax_alone_keys_only_continuations() {
    let project = project();
    let mut halved = project.clone();
    halved.options.tail_tmax = project.options.tail_tmax / 2.0;
    let mut finer = project.clone();
    finer.options.tmax = project.options.tmax / 2.0;
    let folder = scratch("restart", "keys");
    let runs = common::corner_runs(&project, &folder);
    for run in &runs {
        let (fixed, tails) = corner_keys(&project, run, &folder.join("base"));
        let (fixed_halved, tails_halved) = corner_keys(&halved, run, &folder.join("halved"));
        assert_eq!(fixed, fixed_halved, "{}: a key that never uses tail_tmax moved with it", run.corner.name);
        for (a, b) in tails.iter().zip(&tails_halved) {
            assert_ne!(a, b, "{}: a continuation kept its key at another tail step", run.corner.name);
        }
        // tmax moves the fine parts' keys and no sweep's
        let (fixed_finer, _) = corner_keys(&finer, run, &folder.join("finer"));
        let moved = fixed.iter().zip(&fixed_finer).filter(|(a, b)| a != b).count();
        assert_eq!(moved, 6, "{}: tmax moved {moved} keys, not the six fine parts", run.corner.name);
    }
}

// ---- Session nets under signoff --------------------------------------------

// signoff hands the bench a netlist that only includes the project's. Read
// without its include, the cell would hold none of its own nets.
#[test]
fn session_nets_follow_an_included_netlist_and_refuse_a_missing_cell() {
    let project = project();
    let folder = scratch("restart", "session_nets");
    let runs = common::corner_runs(&project, &folder);
    let typ = runs.iter().find(|r| r.corner.name == "typ").expect("typ").clone();
    let direct = project.session_nets(&typ).expect("nets of the cell netlist");
    assert!(direct.held().iter().filter(|n| n.starts_with("xpad.")).count() > 300, "{} nets held", direct.held().len());

    let wrapper = folder.join("cells.spice");
    fs::write(&wrapper, format!("* The cells of bench model\n.include \"{}\"\n", typ.netlist.display())).expect("wrapper");
    let wrapped = project.session_nets(&runway_ibis::project::CornerRun { netlist: wrapper, ..typ.clone() }).expect("nets through the include");
    assert_eq!(wrapped, direct);

    let empty = folder.join("empty.spice");
    fs::write(&empty, "* no cell here\n.subckt other a b\nR1 a b 1k\n.ends\n").expect("empty netlist");
    let error = project.session_nets(&runway_ibis::project::CornerRun { netlist: empty, ..typ }).err().expect("a netlist without the cell fails");
    assert!(error.message.contains(&project.spec.cell.name), "{}", error.message);
}
