// ---------------------------------------------------------------------------
// session.rs
// Worker side: one libngspice session through a job
// ---------------------------------------------------------------------------

use std::fs;
use std::io::Write;
use std::path::Path;
use std::time::Instant;

use super::binding::{Ngspice, Values};
use super::progress::{announce, Event};
use super::{Analysis, Done, Job, JobResult, Until};
use crate::cache::{self, Cache, KeyParts, Vectors};
use crate::deck;
use crate::error::{Error, Result};
use crate::fail;

/// ngspice's output in the worker's run folder.
pub const LOG: &str = "ngspice.log";

/// Start-up lines every worker sets, whatever the option set says.
pub const FIXED_INIT: &[&str] = &["set num_threads=1"];

// ---- Error lines -----------------------------------------------------------

/// Output lines that void the analysis that printed them.
pub fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    const MARKS: &[&str] = &[
        "error",
        "timestep too small",
        "no convergence",
        "singular matrix",
        "simulation(s) aborted",
        "could not find a valid modelname",
        "failed",
        "fatal",
    ];
    MARKS.iter().any(|mark| lower.contains(mark))
}

/// Error lines of one command's output. Where the job accepts stepping, a
/// failed gmin stepping is a fallback once source stepping has completed.
pub fn voiding_lines(output: &[String], stepping: bool) -> Vec<&String> {
    let completed = stepping && output.iter().any(|l| l.to_ascii_lowercase().contains("source stepping completed"));
    output
        .iter()
        .filter(|l| is_error_line(l) && !(completed && l.to_ascii_lowercase().contains("gmin stepping failed")))
        .collect()
}

fn check_output(ngspice: &Ngspice, what: &str) -> Result<Vec<String>> {
    check_analysis_output(ngspice, what, false)
}

/// Output lines go to the run folder's log as they are checked, so that
/// every convergence fallback ngspice took stays readable.
fn check_analysis_output(ngspice: &Ngspice, what: &str, stepping: bool) -> Result<Vec<String>> {
    let output = ngspice.take_output();
    let mut log = fs::OpenOptions::new().create(true).append(true).open(LOG).map_err(|e| fail!("{LOG}: {e}"))?;
    let mut text = format!("* ---- {what}\n");
    for line in &output {
        text.push_str(line);
        text.push('\n');
    }
    log.write_all(text.as_bytes()).map_err(|e| fail!("{LOG}: {e}"))?;
    let errors = voiding_lines(&output, stepping);
    if errors.is_empty() {
        Ok(output)
    } else {
        let shown: Vec<&str> = errors.iter().take(6).map(|l| l.trim_start_matches("stderr ").trim()).collect();
        Err(fail!("{what} failed: {}", shown.join(" | ")))
    }
}

// ---- Session ---------------------------------------------------------------

struct Session {
    ngspice: Ngspice,
    stepping: bool,
    loaded: bool,
    load_seconds: Option<f64>,
}

impl Session {
    fn load(&mut self, deck: &Path) -> Result<()> {
        if self.loaded {
            return Ok(());
        }
        let start = Instant::now();
        self.ngspice.take_output();
        self.ngspice.command(&format!("source {}", deck.display()))?;
        check_output(&self.ngspice, &format!("loading {}", deck.display()))?;
        self.loaded = true;
        self.load_seconds = Some(start.elapsed().as_secs_f64());
        Ok(())
    }

    fn run(&mut self, analysis: &Analysis) -> Result<Vectors> {
        let what = format!("analysis {} ({})", analysis.name, analysis.line);
        self.ngspice.take_output();
        for alter in &analysis.alters {
            self.ngspice.command(alter).map_err(|e| e.context(&what))?;
        }
        self.ngspice.command("delete all").map_err(|e| e.context(&what))?;
        let saved = if analysis.last.is_empty() { analysis.save.join(" ") } else { "all".to_string() };
        self.ngspice.command(&format!("save {saved}")).map_err(|e| e.context(&what))?;
        if let Some(until) = &analysis.until {
            self.ngspice.command(&until.breakpoint()).map_err(|e| e.context(&what))?;
        }
        check_output(&self.ngspice, &what)?;
        let before = self.ngspice.current_plot();
        self.ngspice.command(&analysis.line).map_err(|e| e.context(&what))?;
        let output = check_analysis_output(&self.ngspice, &what, self.stepping)?;
        let plot = self.ngspice.current_plot();
        if plot == before {
            return Err(fail!("{what} made no plot"));
        }
        if let Some(until) = &analysis.until {
            self.resume_past(until, &output, &what)?;
        }
        let mut vectors = Vectors::new();
        let index = match analysis.restart {
            Some(before) => match self.ngspice.vector("time").map_err(|e| e.context(&what))? {
                Values::Real(time) => Some(super::restart_index(&time, before).ok_or_else(|| fail!("{what}: no restart point {before:e} s before the end"))?),
                Values::Complex(_) => return Err(fail!("{what}: time is complex")),
            },
            None => None,
        };
        for name in &analysis.last {
            let value = match self.ngspice.vector(name).map_err(|e| e.context(&what))? {
                Values::Real(v) => index.map_or(v.last(), |i| v.get(i)).copied(),
                Values::Complex(_) => None,
            };
            match value {
                Some(v) if v.is_finite() => vectors.insert(name.clone(), Values::Real(vec![v])),
                other => return Err(fail!("{what}: node {name} ends at {other:?}, not a finite voltage")),
            };
        }
        for name in &analysis.save {
            let values = self.ngspice.vector(name).map_err(|e| e.context(&what))?;
            let length = match &values {
                Values::Real(v) => v.len(),
                Values::Complex(v) => v.len(),
            };
            if let Some(points) = analysis.points {
                if length != points {
                    return Err(fail!("{what}: {name} holds {length} points, not {points}"));
                }
            }
            let finite = match &values {
                Values::Real(v) => v.iter().all(|x| x.is_finite()),
                Values::Complex(v) => v.iter().all(|(a, b)| a.is_finite() && b.is_finite()),
            };
            if !finite {
                return Err(fail!("{what}: {name} holds a value that is not finite"));
            }
            vectors.insert(name.clone(), values);
        }
        self.ngspice.command(&format!("destroy {plot}")).map_err(|e| e.context(&what))?;
        check_output(&self.ngspice, &what)?;
        Ok(vectors)
    }

    /// After the breakpoint halted the transient, runs it on to the margin
    /// past the halt. A run that reached its stop first is left as it is.
    fn resume_past(&mut self, until: &Until, output: &[String], what: &str) -> Result<()> {
        if !output.iter().any(|line| line.contains("simulation interrupted")) {
            return Ok(());
        }
        let halted = match self.ngspice.vector("time").map_err(|e| e.context(what))? {
            Values::Real(v) => v.last().copied().unwrap_or(f64::NAN),
            Values::Complex(_) => f64::NAN,
        };
        if !halted.is_finite() {
            return Err(fail!("{what}: the breakpoint halted at no time"));
        }
        for line in ["delete all".to_string(), format!("stop when time > {:e}", halted + until.margin), "resume".to_string()] {
            self.ngspice.command(&line).map_err(|e| e.context(what))?;
        }
        check_analysis_output(&self.ngspice, what, self.stepping)?;
        Ok(())
    }
}

/// The cache key of one analysis of a job.
pub fn analysis_key(version: &str, spinit: &str, spiceinit: &str, job: &Job, deck_hash: &str, analysis: &Analysis) -> String {
    let until = analysis.until.as_ref().map(|u| format!("{} margin {:e}", u.breakpoint(), u.margin));
    cache::key(&KeyParts {
        version,
        spinit,
        spiceinit,
        options: &job.options,
        deck_hash,
        alters: &analysis.alters,
        line: &analysis.line,
        save: &analysis.save,
        until: until.as_deref(),
        last: &analysis.last,
        restart: analysis.restart,
    })
}

// ---- Start-up files --------------------------------------------------------

fn spinit_text(ngspice: &Ngspice) -> Result<String> {
    ngspice.take_output();
    ngspice.command("echo $sourcepath")?;
    let output = ngspice.take_output();
    for line in &output {
        for folder in line.split_whitespace() {
            let candidate = Path::new(folder).join("spinit");
            if candidate.is_file() {
                return Ok(fs::read_to_string(&candidate)?);
            }
        }
    }
    Err(fail!("ngspice's spinit was not found on its sourcepath ({})", output.join(" ")))
}

fn version_text(ngspice: &Ngspice) -> Result<String> {
    ngspice.take_output();
    ngspice.command("version -s")?;
    let lines: Vec<String> = ngspice
        .take_output()
        .into_iter()
        .map(|l| l.trim_start_matches("stdout ").trim().to_string())
        .filter(|l| l.contains("ngspice"))
        .collect();
    match lines.first() {
        Some(line) => Ok(line.clone()),
        None => Err(fail!("ngspice printed no version")),
    }
}

pub fn spiceinit_text(job: &Job) -> String {
    let mut text = String::new();
    for line in job.init.iter().map(String::as_str).chain(FIXED_INIT.iter().copied()) {
        text.push_str(line);
        text.push('\n');
    }
    text
}

// ---- Job -------------------------------------------------------------------

/// Runs a job in the current folder, which is the worker's run folder.
pub fn run_job(job: &Job) -> Result<JobResult> {
    let spiceinit = spiceinit_text(job);
    fs::write(".spiceinit", &spiceinit)?;
    let ngspice = Ngspice::open()?;
    check_output(&ngspice, "starting ngspice")?;
    let version = version_text(&ngspice)?;
    let spinit = spinit_text(&ngspice)?;
    let flat = deck::flatten(&job.deck).map_err(|e| fail!("flattening {}: {e}", job.deck.display()))?;
    let deck_hash = cache::sha256_hex(flat.as_bytes());
    let store = Cache::new(&job.cache);
    let mut session = Session { ngspice, stepping: job.stepping, loaded: false, load_seconds: None };
    let mut done = Vec::new();
    for analysis in &job.analyses {
        let key = analysis_key(&version, &spinit, &spiceinit, job, &deck_hash, analysis);
        announce(&Event::Started { analysis: analysis.name.clone() });
        let start = Instant::now();
        let hit = store.with_lock(&key, || {
            if store.contains(&key)? {
                return Ok(true);
            }
            session.load(&job.deck)?;
            let vectors = session.run(analysis)?;
            store.write(&key, &vectors)?;
            Ok(false)
        })?;
        let seconds = start.elapsed().as_secs_f64();
        announce(&Event::Finished { analysis: analysis.name.clone(), seconds, hit });
        done.push(Done { name: analysis.name.clone(), key, hit, seconds });
    }
    Ok(JobResult { version, load_seconds: session.load_seconds, analyses: done })
}

/// The library the loader gave and the version it reports, as every worker
/// reads them.
pub fn simulator() -> Result<(String, String)> {
    let ngspice = Ngspice::open()?;
    check_output(&ngspice, "starting ngspice")?;
    let version = version_text(&ngspice)?;
    let maps = fs::read_to_string("/proc/self/maps")?;
    let library = maps
        .lines()
        .filter_map(|line| line.split_whitespace().nth(5))
        .find(|path| path.contains("libngspice"))
        .ok_or_else(|| fail!("libngspice is not among the mapped libraries"))?;
    Ok((library.to_string(), version))
}

/// Entry point of `runway-ibis worker FOLDER`.
pub fn worker_main(folder: &Path) -> Result<()> {
    std::env::set_current_dir(folder).map_err(|e| fail!("run folder {}: {e}", folder.display()))?;
    let job: Job = toml::from_str(&fs::read_to_string("job.toml")?)?;
    match run_job(&job) {
        Ok(result) => {
            let text = toml::to_string(&result).map_err(|e| Error::new(e.to_string()))?;
            fs::write("result.toml.tmp", text)?;
            fs::rename("result.toml.tmp", "result.toml")?;
            Ok(())
        }
        Err(error) => {
            fs::write("error.txt", &error.message)?;
            Err(error)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::{is_error_line, voiding_lines};

    #[test]
    fn error_lines_void_and_warnings_pass() {
        for line in [
            "stderr Error: unknown subckt: xbad",
            "stderr doAnalyses: TRAN:  Timestep too small; time = 1e-09",
            "stderr Warning: singular matrix:  check node pad",
            "stderr dc simulation(s) aborted",
            "stderr Fatal error: DC Transfer Function",
            "stderr could not find a valid modelname",
            "stderr Transient solution failed",
            "stderr gmin stepping failed",
        ] {
            assert!(is_error_line(line), "{line}");
        }
        for line in ["stdout Warning: Model issue on line 1787 :", "stdout No. of Data Rows : 1081", "stdout Note: Compatibility modes selected: hs a"] {
            assert!(!is_error_line(line), "{line}");
        }
    }

    #[test]
    fn stepping_is_a_fallback_only_where_accepted_and_completed() {
        let lines = |text: &[&str]| text.iter().map(|l| l.to_string()).collect::<Vec<String>>();
        let stepped = lines(&[
            "stdout Note: Starting dynamic gmin stepping",
            "stderr Warning: Dynamic gmin stepping failed",
            "stderr Warning: True gmin stepping failed",
            "stdout Note: Source stepping completed",
        ]);
        assert_eq!(voiding_lines(&stepped, false).len(), 2, "a strict job voids any stepping");
        assert!(voiding_lines(&stepped, true).is_empty(), "completed source stepping is a fallback");
        let unfinished = lines(&["stderr Warning: True gmin stepping failed", "stderr Warning: source stepping failed"]);
        assert_eq!(voiding_lines(&unfinished, true).len(), 2, "stepping that never completed voids");
        let other = lines(&["stderr Warning: True gmin stepping failed", "stdout Note: Source stepping completed", "stderr Error: no such vector"]);
        assert_eq!(voiding_lines(&other, true).len(), 1, "other errors still void");
    }
}
