// ---------------------------------------------------------------------------
// worker.rs
// Parent side: start worker processes and collect results
// ---------------------------------------------------------------------------

use std::fs::{self, File};
use std::io::{BufRead, BufReader, Read, Write};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use super::progress::{self, Progress, TaskProgress};
use super::{Job, JobResult};
use crate::cache::{Cache, Vectors};
use crate::error::{Error, Result};
use crate::fail;

/// A job with its own run folder.
pub struct Task {
    /// Names the task in progress lines, such as "typ round 0".
    pub label: String,
    pub folder: PathBuf,
    pub job: Job,
}

/// Results of a finished job, with the vectors read back from the cache.
pub struct Outcome {
    pub result: JobResult,
    pub vectors: Vec<(String, Vectors)>,
}

impl Outcome {
    pub fn vectors(&self, analysis: &str) -> Result<&Vectors> {
        self.vectors
            .iter()
            .find(|(name, _)| name == analysis)
            .map(|(_, v)| v)
            .ok_or_else(|| fail!("no analysis {analysis} in the job's results"))
    }
}

// ---- Worker output ---------------------------------------------------------

/// Copies every line of worker output to the log and shows the progress
/// lines among them. Output that is not UTF-8 is copied as it came.
fn relay(output: impl Read, log: &mut impl Write, shown: &TaskProgress) -> std::io::Result<()> {
    let mut output = BufReader::new(output);
    let mut line = Vec::new();
    loop {
        line.clear();
        if output.read_until(b'\n', &mut line)? == 0 {
            return Ok(());
        }
        log.write_all(&line)?;
        match progress::parse(String::from_utf8_lossy(&line).trim_end()) {
            Ok(Some(event)) => shown.event(&event),
            Ok(None)        => {}
            Err(error)      => writeln!(log, "runway-ibis: not shown, {error}")?,
        }
    }
}

// ---- Tasks -----------------------------------------------------------------

fn run_one(executable: &Path, task: &Task, progress: &Progress) -> Result<Outcome> {
    let shown = progress.task(&task.label);
    let outcome = run_worker(executable, task, &shown);
    if let Err(error) = &outcome {
        shown.failed(&error.message);
    }
    outcome
}

fn run_worker(executable: &Path, task: &Task, shown: &TaskProgress) -> Result<Outcome> {
    fs::create_dir_all(&task.folder)?;
    for stale in ["result.toml", "error.txt"] {
        let path = task.folder.join(stale);
        if path.exists() {
            fs::remove_file(path)?;
        }
    }
    let job_text = toml::to_string(&task.job).map_err(|e| Error::new(e.to_string()))?;
    fs::write(task.folder.join("job.toml"), job_text)?;
    let log_path = task.folder.join("worker.log");
    let mut log = File::create(&log_path)?;
    // Both streams share one pipe so that the log keeps their order. The
    // Command, which holds the parent's copies of the write end, is dropped
    // with this statement, or the pipe would never reach its end.
    let (output, input) = std::io::pipe()?;
    let mut child = Command::new(executable)
        .arg("worker")
        .arg(&task.folder)
        .stdin(Stdio::null())
        .stdout(input.try_clone()?)
        .stderr(input)
        .spawn()
        .map_err(|e| fail!("cannot start worker {}: {e}", executable.display()))?;
    let copied = relay(output, &mut log, shown);
    // Stop a worker whose output can no longer be read, since it would
    // block once the pipe is full.
    if copied.is_err() {
        let _ = child.kill();
    }
    let status = child.wait()?;
    copied.map_err(|e| fail!("copying worker output to {}: {e}", log_path.display()))?;
    let result_path = task.folder.join("result.toml");
    if !status.success() || !result_path.is_file() {
        let reason = fs::read_to_string(task.folder.join("error.txt"))
            .unwrap_or_else(|_| format!("worker ended with {status} and left no error; see {}/worker.log", task.folder.display()));
        return Err(Error::new(reason));
    }
    let result: JobResult = toml::from_str(&fs::read_to_string(&result_path)?)?;
    let cache = Cache::new(&task.job.cache);
    let mut vectors = Vec::new();
    for done in &result.analyses {
        vectors.push((done.name.clone(), cache.read(&done.key)?));
    }
    Ok(Outcome { result, vectors })
}

/// Runs every task in a worker process of its own, at most `parallel` at once;
/// each task gets its own result, whatever the others do. Progress goes to
/// the process's stderr.
pub fn run_tasks(executable: &Path, tasks: &[Task], parallel: usize) -> Vec<Result<Outcome>> {
    run_tasks_with_progress(executable, tasks, parallel, progress::stderr())
}

/// Runs the tasks as `run_tasks` does and shows their progress as given.
pub fn run_tasks_with_progress(executable: &Path, tasks: &[Task], parallel: usize, progress: &Progress) -> Vec<Result<Outcome>> {
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Result<Outcome>>>> = tasks.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..parallel.max(1).min(tasks.len()) {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(task) = tasks.get(index) else { break };
                    let outcome = run_one(executable, task, progress);
                    if let Ok(mut slot) = slots[index].lock() {
                        *slot = Some(outcome);
                    }
                }
            });
        }
    });
    slots
        .into_iter()
        .map(|slot| match slot.into_inner() {
            Ok(Some(outcome)) => outcome,
            _ => Err(fail!("a worker thread left no result")),
        })
        .collect()
}

/// Cores to share among workers.
pub fn cores() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

#[cfg(test)]
mod tests {
    use std::sync::Mutex;

    use super::relay;
    use crate::ngspice::progress::Progress;

    #[test]
    fn every_line_reaches_the_log_and_only_progress_is_shown() {
        let output: &[u8] = b"runway-ibis progress started dc\n\
            stdout odd \xff byte\n\
            runway-ibis progress finished dc twelve cached\n\
            runway-ibis progress finished dc 0.500 simulated\n\
            no newline at the end";
        let shown = Mutex::new(Vec::new());
        let sink = |line: &str| shown.lock().expect("sink").push(line.to_string());
        let progress = Progress::lines(&sink);
        let mut log = Vec::new();
        relay(output, &mut log, &progress.task("typ round 0")).expect("a garbled line does not fail the copy");
        assert_eq!(shown.into_inner().expect("sink"), ["typ round 0: dc started", "typ round 0: dc 0.5 s, simulated"]);
        let lines: Vec<&[u8]> = log.split(|byte| *byte == b'\n').collect();
        assert_eq!(lines[1], b"stdout odd \xff byte", "bytes are copied as they came");
        assert_eq!(lines[2], b"runway-ibis progress finished dc twelve cached");
        assert!(lines[3].starts_with(b"runway-ibis: not shown, unreadable progress line"));
        assert_eq!(lines[5], b"no newline at the end");
    }
}
