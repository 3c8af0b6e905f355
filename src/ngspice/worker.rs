// ---------------------------------------------------------------------------
// worker.rs
// Parent side: start worker processes and collect results
// ---------------------------------------------------------------------------

use std::fs::{self, File};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::Mutex;

use super::{Job, JobResult};
use crate::cache::{Cache, Vectors};
use crate::error::{Error, Result};
use crate::fail;

/// A job with its own run folder.
pub struct Task {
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

fn run_one(executable: &Path, task: &Task) -> Result<Outcome> {
    fs::create_dir_all(&task.folder)?;
    for stale in ["result.toml", "error.txt"] {
        let path = task.folder.join(stale);
        if path.exists() {
            fs::remove_file(path)?;
        }
    }
    let job_text = toml::to_string(&task.job).map_err(|e| Error::new(e.to_string()))?;
    fs::write(task.folder.join("job.toml"), job_text)?;
    let log = File::create(task.folder.join("worker.log"))?;
    let status = Command::new(executable)
        .arg("worker")
        .arg(&task.folder)
        .stdin(Stdio::null())
        .stdout(log.try_clone()?)
        .stderr(log)
        .status()
        .map_err(|e| fail!("cannot start worker {}: {e}", executable.display()))?;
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
/// each task gets its own result, whatever the others do.
pub fn run_tasks(executable: &Path, tasks: &[Task], parallel: usize) -> Vec<Result<Outcome>> {
    let next = AtomicUsize::new(0);
    let slots: Vec<Mutex<Option<Result<Outcome>>>> = tasks.iter().map(|_| Mutex::new(None)).collect();
    std::thread::scope(|scope| {
        for _ in 0..parallel.max(1).min(tasks.len()) {
            scope.spawn(|| {
                loop {
                    let index = next.fetch_add(1, Ordering::SeqCst);
                    let Some(task) = tasks.get(index) else { break };
                    let outcome = run_one(executable, task);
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
