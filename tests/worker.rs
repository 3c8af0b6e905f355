// ---------------------------------------------------------------------------
// worker.rs
// Worker sessions, their isolation and the cache
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::sync::Mutex;

use runway_ibis::extract::ccomp;
use runway_ibis::ngspice::binding::Values;
use runway_ibis::ngspice::progress::Progress;
use runway_ibis::ngspice::worker::{run_tasks, run_tasks_with_progress, Task};
use runway_ibis::ngspice::{Analysis, Job};

fn executable() -> PathBuf {
    PathBuf::from(env!("CARGO_BIN_EXE_runway-ibis"))
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("worker").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).expect("scratch folder");
    folder
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/worker").join(name)
}

fn dc_sweep() -> Analysis {
    Analysis {
        name: "dc".into(),
        alters: vec![],
        line: "dc vsweep 0 2 0.5".into(),
        save: vec!["v(mid)".into(), "i(vsweep)".into()],
        points: Some(5),
        until: None,
        last: Vec::new(),
        restart: None,
    }
}

fn job(deck: PathBuf, cache: PathBuf, options: &str, analyses: Vec<Analysis>) -> Job {
    Job { deck, cache, init: vec!["set ngbehavior=hsa".into()], options: options.into(), analyses, stepping: false }
}

// ---- Two sessions at once --------------------------------------------------

#[test]
fn two_sessions_at_once_each_get_their_own_result() {
    let root = scratch("two_sessions");
    let cache = root.join("cache");
    let tasks = [
        Task { label: "good".into(), folder: root.join("good"), job: job(case("divider.cir"), cache.clone(), "reltol=1e-3", vec![dc_sweep()]) },
        Task { label: "bad".into(), folder: root.join("bad"), job: job(case("unknown_model.cir"), cache.clone(), "reltol=1e-3", vec![dc_sweep()]) },
    ];
    let mut outcomes = run_tasks(&executable(), &tasks, 2).into_iter();
    let good = outcomes.next().expect("first result").expect("the divider runs");
    let bad = outcomes.next().expect("second result");
    let mid = match good.vectors("dc").expect("dc vectors").get("v(mid)") {
        Some(Values::Real(v)) => v.clone(),
        other => panic!("v(mid) is {other:?}"),
    };
    assert_eq!(mid.len(), 5);
    assert!((mid[4] - 1.5).abs() < 1e-9, "2 V over 1k and 3k gives 1.5 V, got {}", mid[4]);
    let message = bad.err().expect("the unknown model fails").message;
    assert!(message.contains("loading") && message.contains("unknown subckt"), "{message}");
}

#[test]
fn a_failed_analysis_names_itself() {
    let root = scratch("failed_analysis");
    let mut broken = dc_sweep();
    broken.name = "sweep_of_nothing".into();
    broken.line = "dc vnothing 0 1 0.5".into();
    let tasks = [Task { label: "run".into(), folder: root.join("run"), job: job(case("divider.cir"), root.join("cache"), "", vec![broken]) }];
    let outcome = run_tasks(&executable(), &tasks, 1).pop().expect("one result");
    let message = outcome.err().expect("a sweep of a missing source fails").message;
    assert!(message.contains("sweep_of_nothing"), "{message}");
}

// ---- Cache -----------------------------------------------------------------

#[test]
fn warm_cache_hits_and_reltol_alone_misses() {
    let root = scratch("cache");
    let cache = root.join("cache");
    let run = |folder: &str, options: &str| {
        let tasks = [Task { label: folder.into(), folder: root.join(folder), job: job(case("divider.cir"), cache.clone(), options, vec![dc_sweep()]) }];
        let outcome = run_tasks(&executable(), &tasks, 1).pop().expect("one result").expect("the divider runs");
        outcome.result.analyses[0].hit
    };
    assert!(!run("first", "method=gear reltol=1e-3"));
    assert!(run("second", "method=gear reltol=1e-3"));
    assert!(!run("third", "method=gear reltol=1e-4"));
}

// ---- C_comp ----------------------------------------------------------------

#[test]
fn ccomp_of_a_known_capacitor() {
    let root = scratch("ccomp");
    let frequency = 10e6;
    let analysis = Analysis {
        name: "ac".into(),
        alters: vec!["alter vsweep dc = 1.65".into()],
        line: format!("ac lin 1 {frequency} {frequency}"),
        save: vec!["v(pad)".into(), "i(vsweep)".into()],
        points: Some(1),
        until: None,
        last: Vec::new(),
        restart: None,
    };
    let tasks = [Task { label: "run".into(), folder: root.join("run"), job: job(case("one_picofarad.cir"), root.join("cache"), "", vec![analysis]) }];
    let outcome = run_tasks(&executable(), &tasks, 1).pop().expect("one result").expect("the AC run");
    let farads = ccomp::capacitance(outcome.vectors("ac").expect("ac vectors"), frequency).expect("capacitance");
    // By hand: Y = 1/1meg + j 2 pi 10MHz 1pF, so Im(Y) / 2 pi f = 1 pF.
    assert!((farads - 1e-12).abs() < 1e-15, "C_comp of 1 pF read as {farads}");
}

#[test]
fn a_copy_in_another_folder_hits_the_cache() {
    let root = scratch("copies");
    let cache = root.join("cache");
    let mut results = Vec::new();
    for copy in ["first", "second/deeper"] {
        let folder = root.join(copy);
        std::fs::create_dir_all(&folder).expect("copy folder");
        let deck = folder.join("divider.cir");
        std::fs::copy(case("divider.cir"), &deck).expect("deck copied");
        let tasks = [Task { label: copy.into(), folder: folder.join("run"), job: job(deck, cache.clone(), "", vec![dc_sweep()]) }];
        let outcome = run_tasks(&executable(), &tasks, 1).pop().expect("one result").expect("the divider runs");
        results.push(outcome.result.analyses[0].hit);
    }
    assert_eq!(results, [false, true]);
}

#[test]
fn two_workers_on_one_key_simulate_it_once() {
    let root = scratch("one_key");
    let cache = root.join("cache");
    let tasks: Vec<Task> = ["a", "b"]
        .iter()
        .map(|name| Task { label: name.to_string(), folder: root.join(name), job: job(case("divider.cir"), cache.clone(), "", vec![dc_sweep()]) })
        .collect();
    let hits: Vec<bool> = run_tasks(&executable(), &tasks, 2)
        .into_iter()
        .map(|outcome| outcome.expect("the divider runs").result.analyses[0].hit)
        .collect();
    assert_eq!(hits.iter().filter(|hit| !**hit).count(), 1, "hits {hits:?}");
}

// ---- Progress --------------------------------------------------------------

#[test]
fn progress_reaches_the_sink_and_the_log_keeps_the_output() {
    let root = scratch("progress");
    let cache = root.join("cache");
    let shown = Mutex::new(Vec::new());
    let sink = |line: &str| shown.lock().expect("sink").push(line.to_string());
    let progress = Progress::lines(&sink);
    let task = |label: &str, deck: &str| Task { label: label.into(), folder: root.join(label), job: job(case(deck), cache.clone(), "", vec![dc_sweep()]) };
    let first = [task("fresh", "divider.cir"), task("bad", "unknown_model.cir")];
    let outcomes = run_tasks_with_progress(&executable(), &first, 2, &progress);
    assert!(outcomes[0].is_ok() && outcomes[1].is_err());
    let again = run_tasks_with_progress(&executable(), &[task("again", "divider.cir")], 1, &progress);
    assert!(again[0].is_ok());

    let lines = shown.into_inner().expect("sink");
    let of = |label: &str| lines.iter().filter(|line| line.starts_with(&format!("{label}: "))).cloned().collect::<Vec<String>>();
    assert_eq!(lines.len(), 6, "{lines:?}");
    let (fresh, bad, again) = (of("fresh"), of("bad"), of("again"));
    assert!(fresh[0] == "fresh: dc started" && fresh[1].ends_with(" s, simulated"), "{fresh:?}");
    assert!(again[0] == "again: dc started" && again[1].ends_with(" s, cached"), "{again:?}");
    assert!(bad[0] == "bad: dc started" && bad[1].starts_with("bad: worker failed, loading") && bad[1].contains("unknown subckt"), "{bad:?}");

    let fresh = std::fs::read_to_string(root.join("fresh/worker.log")).expect("fresh log");
    assert!(fresh.contains("runway-ibis progress started dc\n"), "{fresh}");
    assert!(fresh.contains("runway-ibis progress finished dc "), "{fresh}");
    let bad = std::fs::read_to_string(root.join("bad/worker.log")).expect("bad log");
    assert!(bad.contains("runway-ibis: loading") && bad.contains("unknown subckt"), "{bad}");
}
