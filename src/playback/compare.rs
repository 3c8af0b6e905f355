// ---------------------------------------------------------------------------
// playback/compare.rs
// A model waveform against its reference waveform
// ---------------------------------------------------------------------------

use crate::config::CorrelationSpec;
use crate::error::Result;
use crate::extract::vt::{self, Trace};
use crate::fail;
use crate::measure;
use crate::pick::worst;

// ---- Comparison ------------------------------------------------------------

/// One crossing of a share of the reference's swing, timed from the
/// stimulus in both waveforms at the reference's absolute level.
#[derive(Clone, Debug, PartialEq)]
pub struct Crossing {
    pub share:     f64,
    pub level:     f64,
    pub reference: f64,
    /// None where the model never passes the level; its error is then
    /// counted to the end of its run, a lower bound.
    pub model:     Option<f64>,
    pub error:     f64,
    pub bound:     f64,
}

impl Crossing {
    pub fn ratio(&self) -> f64 {
        self.error / self.bound
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Comparison {
    pub name:          String,
    /// Worst absolute voltage difference over the run and its time.
    pub worst_time:    f64,
    pub worst_error:   f64,
    /// Last model sample less the last reference sample.
    pub settled_error: f64,
    pub crossings:     Vec<Crossing>,
}

impl Comparison {
    /// Worst crossing error over its bound.
    pub fn timing_ratio(&self) -> Result<f64> {
        worst(&self.crossings, Crossing::ratio)
            .map(|(_, ratio)| ratio)
            .ok_or_else(|| fail!("{}: no crossing to take the worst of", self.name))
    }
}

/// Timing bound of a reference time: a share of it or the floor, whichever
/// is larger.
pub fn timing_bound(spec: &CorrelationSpec, reference: f64) -> f64 {
    (spec.timing_share * reference.abs()).max(spec.timing_floor)
}

/// Compares a model waveform with its reference. Both start at the
/// stimulus. The model's run must last as long as the reference, so that
/// every difference and every crossing is judged within it.
pub fn compare(name: &str, reference: &Trace, model: &Trace, spec: &CorrelationSpec) -> Result<Comparison> {
    if model.end() < reference.end() * (1.0 - 1e-9) {
        return Err(fail!(
            "{name}: the model's run ends at {:.4} ns, before its reference at {:.4} ns",
            model.end() * 1e9,
            reference.end() * 1e9
        ));
    }
    let swing = vt::swing(reference);
    if swing == 0.0 || !swing.is_finite() {
        return Err(fail!("{name}: the reference has no swing, {} V to {} V", reference.first(), reference.last()));
    }
    let rising = swing > 0.0;
    let mut crossings = Vec::new();
    for &share in &spec.crossing_shares {
        let level = reference.first() + share * swing;
        let at = measure::crossing_at(reference, level, rising).map_err(|e| e.context(format!("{name}: reference")))?;
        let bound = timing_bound(spec, at);
        let found = measure::crossing_at(model, level, rising).ok();
        let error = match found {
            Some(t) => (t - at).abs(),
            None if model.end() - at > bound => model.end() - at,
            None => {
                return Err(fail!(
                    "{name}: the model never passes {level:.6} V, and its run ends within the bound of the reference's crossing at {:.4} ns",
                    at * 1e9
                ))
            }
        };
        crossings.push(Crossing { share, level, reference: at, model: found, error, bound });
    }
    // Both are straight between samples, so the worst difference lies at a
    // sample of one or the other
    let mut times: Vec<f64> = reference.time.iter().chain(&model.time).copied().filter(|&t| t <= reference.end()).collect();
    times.sort_by(f64::total_cmp);
    let errors: Vec<f64> = times.iter().map(|&t| (model.at(t) - reference.at(t)).abs()).collect();
    let (index, worst_error) = worst(&errors, |e| *e).ok_or_else(|| fail!("{name}: a voltage difference is not a number"))?;
    Ok(Comparison {
        name: name.to_string(),
        worst_time: times[index],
        worst_error,
        settled_error: model.at(reference.end()) - reference.last(),
        crossings,
    })
}
