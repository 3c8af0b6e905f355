// ---------------------------------------------------------------------------
// ngspice/mod.rs
// Binding, worker sessions and their jobs
// ---------------------------------------------------------------------------

pub mod binding;
pub mod progress;
pub mod session;
pub mod worker;

use serde::{Deserialize, Serialize};

/// One analysis of a session: the whole alter state, the analysis line and
/// the vectors it keeps.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Analysis {
    pub name: String,
    pub alters: Vec<String>,
    pub line: String,
    pub save: Vec<String>,
    /// Points every saved vector must hold, where the analysis fixes them.
    pub points: Option<usize>,
    /// Ends a transient early, a margin after a vector first passes a level.
    #[serde(default)]
    pub until: Option<Until>,
    /// Nodes whose value at the last point is kept, each under its own name.
    /// The analysis then saves every vector, since ngspice's command line
    /// would misread node names that hold '<' or '#'.
    #[serde(default)]
    pub last: Vec<String>,
    /// Takes the `last` nodes at the accepted point nearest this many seconds
    /// before the end in place of the last point, where a continuation
    /// restarts and overlaps its predecessor.
    #[serde(default)]
    pub restart: Option<f64>,
}

impl Analysis {
    pub fn new(name: &str, alters: Vec<String>, line: String, save: &[&str], points: Option<usize>) -> Analysis {
        Analysis {
            name: name.to_string(),
            alters,
            line,
            save: save.iter().map(|s| s.to_string()).collect(),
            points,
            until: None,
            last: Vec::new(),
            restart: None,
        }
    }
}

/// The accepted point nearest `before` seconds ahead of a transient's end,
/// the earlier of two equally near.
pub fn restart_index(time: &[f64], before: f64) -> Option<usize> {
    let target = time.last()? - before;
    let mut best: Option<(usize, f64)> = None;
    for (index, &t) in time.iter().enumerate() {
        let distance = (t - target).abs();
        if distance.is_nan() {
            return None;
        }
        if best.is_none_or(|(_, nearest)| distance < nearest) {
            best = Some((index, distance));
        }
    }
    best.map(|(index, _)| index)
}

/// A transient halted where `vector` first passes `level` in the given
/// sense, then resumed until `margin` later.
#[derive(Clone, Debug, PartialEq, Serialize, Deserialize)]
pub struct Until {
    pub vector: String,
    pub rising: bool,
    pub level: f64,
    pub margin: f64,
}

impl Until {
    /// The breakpoint as ngspice's stop command takes it.
    pub fn breakpoint(&self) -> String {
        format!("stop when {} {} {:e}", self.vector, if self.rising { ">" } else { "<" }, self.level)
    }
}

/// What a worker is asked to do.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Job {
    pub deck: std::path::PathBuf,
    pub cache: std::path::PathBuf,
    /// Lines of the run folder's .spiceinit.
    pub init: Vec<String>,
    /// The resolved option set, as it enters the cache key.
    pub options: String,
    pub analyses: Vec<Analysis>,
    /// An operating point that ngspice reached by source stepping, after its
    /// direct solve and gmin stepping failed, stands; otherwise it voids.
    #[serde(default)]
    pub stepping: bool,
}

/// What a worker reports back.
#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct JobResult {
    pub version: String,
    /// Seconds to load the circuit; absent when every analysis hit the cache.
    pub load_seconds: Option<f64>,
    pub analyses: Vec<Done>,
}

#[derive(Clone, Debug, Serialize, Deserialize)]
pub struct Done {
    pub name: String,
    pub key: String,
    pub hit: bool,
    pub seconds: f64,
}
