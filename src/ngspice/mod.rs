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
