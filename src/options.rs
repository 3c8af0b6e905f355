// ---------------------------------------------------------------------------
// options.rs
// Option sets of ngspice
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

use serde::Deserialize;

use crate::config::{check_ranges, check_relations, number, Range};
use crate::error::Result;
use crate::fail;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct OptionSet {
    pub name: String,
    /// Lines of the worker's .spiceinit.
    pub init: Vec<String>,
    /// The .options card, as name and value.
    pub options: BTreeMap<String, toml::Value>,
    /// Largest transient step up to the end of an edge, seconds.
    pub tmax: f64,
    /// Largest step of a V-t run's continuation after its edge, seconds.
    pub tail_tmax: f64,
}

impl OptionSet {
    pub fn card(&self) -> String {
        self.options.iter().map(|(k, v)| format!("{k}={}", plain(v))).collect::<Vec<_>>().join(" ")
    }

    /// The options every analysis passes to ngspice, as they enter the
    /// cache key. The step limits are left out: each enters only through the
    /// analysis lines that use it, so tail_tmax keys only continuations.
    pub fn canonical(&self) -> String {
        let mut text = format!("init {}\n", self.init.join(" ; "));
        text.push_str(&format!("options {}\n", self.card()));
        text
    }
}

fn plain(value: &toml::Value) -> String {
    match value {
        toml::Value::String(s) => s.clone(),
        other => other.to_string(),
    }
}

pub fn read_options(path: &Path) -> Result<OptionSet> {
    let text = fs::read_to_string(path).map_err(|e| fail!("option set {}: {e}", path.display()))?;
    let set: OptionSet = toml::from_str(&text).map_err(|e| fail!("option set {}: {e}", path.display()))?;
    let context = format!("option set {}", path.display());
    if set.options.is_empty() {
        return Err(fail!("{context}: needs an [options] table"));
    }
    let mut values = vec![("tmax".to_string(), set.tmax, Range::Positive), ("tail_tmax".to_string(), set.tail_tmax, Range::Positive)];
    for (name, value) in &set.options {
        if let Some(value) = number(value) {
            values.push((format!("options.{name}"), value, option_range(name)));
        }
    }
    check_ranges(&values).map_err(|e| e.context(&context))?;
    check_relations(&[(set.tail_tmax >= set.tmax, format!("tail_tmax {} is smaller than tmax {}", set.tail_tmax, set.tmax))])
        .map_err(|e| e.context(&context))?;
    Ok(set)
}

/// Range of a number on the .options card. Temperatures may lie below 0,
/// and tolerances and conductances must lie above it. Others, such as step
/// counts, may be 0 to turn their step off.
fn option_range(name: &str) -> Range {
    match name.to_ascii_lowercase().as_str() {
        "temp" | "tnom" => Range::Finite,
        "reltol" | "abstol" | "vntol" | "chgtol" | "trtol" | "pivtol" | "pivrel" | "gmin" | "rshunt" => Range::Positive,
        _ => Range::AtLeast(0.0),
    }
}
