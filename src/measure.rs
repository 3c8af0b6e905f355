// ---------------------------------------------------------------------------
// measure.rs
// Delay and transition of one edge at Liberty thresholds
// ---------------------------------------------------------------------------

use crate::correlate::liberty::Thresholds;
use crate::error::Result;
use crate::extract::vt::Trace;
use crate::fail;

// ---- Crossings -------------------------------------------------------------

fn sense(rising: bool) -> &'static str {
    if rising { "rising" } else { "falling" }
}

/// First time the waveform passes an absolute level in the stated sense,
/// interpolated between the samples either side. A waveform that starts on
/// the level has not passed it.
pub fn crossing_at(trace: &Trace, level: f64, rising: bool) -> Result<f64> {
    if !level.is_finite() {
        return Err(fail!("the crossing level is {level}"));
    }
    let sign = if rising { 1.0 } else { -1.0 };
    let target = sign * level;
    let (times, volts) = (&trace.time, &trace.voltage);
    for k in 1..volts.len() {
        let (before, after) = (sign * volts[k - 1], sign * volts[k]);
        if before < target && after >= target {
            let share = (target - before) / (after - before);
            return Ok(times[k - 1] + share * (times[k] - times[k - 1]));
        }
    }
    Err(fail!(
        "the waveform never passes {level:.6} V {} by {:.4} ns, from {:.6} V to {:.6} V",
        sense(rising),
        trace.end() * 1e9,
        trace.first(),
        trace.last()
    ))
}

/// Output threshold time less the input's threshold time.
pub fn delay(trace: &Trace, input_time: f64, level: f64, rising: bool) -> Result<f64> {
    Ok(crossing_at(trace, level, rising)? - input_time)
}

/// Library transition time of an edge. The time between the slew levels,
/// lower then upper for a rising edge and upper then lower for a falling
/// one, is divided by slew_derate_from_library.
pub fn transition(trace: &Trace, lower: f64, upper: f64, rising: bool, derate: f64) -> Result<f64> {
    if !(lower < upper) {
        return Err(fail!("the lower slew level {lower} V is not below the upper one {upper} V"));
    }
    if !(derate > 0.0 && derate <= 1.0) {
        return Err(fail!("slew derate {derate} lies outside 0 to 1"));
    }
    let (first, second) = if rising { (lower, upper) } else { (upper, lower) };
    let start = crossing_at(trace, first, rising)?;
    let end = crossing_at(trace, second, rising)?;
    if end <= start {
        return Err(fail!(
            "the {} edge passes {second:.6} V at {:.4} ns, not after {first:.6} V at {:.4} ns",
            sense(rising),
            end * 1e9,
            start * 1e9
        ));
    }
    Ok((end - start) / derate)
}

// ---- Input ramp ------------------------------------------------------------

/// Full 0 to 100% time of a straight input ramp with this library
/// transition time.
pub fn input_ramp(transition: f64, thresholds: &Thresholds, rising: bool) -> f64 {
    let (lower, upper) = if rising {
        (thresholds.slew_lower_rise, thresholds.slew_upper_rise)
    } else {
        (thresholds.slew_lower_fall, thresholds.slew_upper_fall)
    };
    transition * thresholds.slew_derate / (upper - lower)
}

/// Time a straight input ramp starting at 0 passes its input threshold. A
/// falling ramp starts at 100%, so it reaches a threshold share s at 1 - s
/// of its duration.
pub fn input_threshold_time(transition: f64, thresholds: &Thresholds, rising: bool) -> f64 {
    let ramp = input_ramp(transition, thresholds, rising);
    if rising { thresholds.input_rise * ramp } else { (1.0 - thresholds.input_fall) * ramp }
}
