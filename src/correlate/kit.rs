// ---------------------------------------------------------------------------
// kit.rs
// Errors of simulated delays against the kit's tables
// ---------------------------------------------------------------------------

use std::fmt;

use crate::error::Result;
use crate::fail;

// ---- Points ----------------------------------------------------------------

/// The four tables of a delay arc, under their Liberty names.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum Figure {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::CellRise, Figure::CellFall, Figure::RiseTransition, Figure::FallTransition];

    pub fn name(self) -> &'static str {
        match self {
            Figure::CellRise       => "cell_rise",
            Figure::CellFall       => "cell_fall",
            Figure::RiseTransition => "rise_transition",
            Figure::FallTransition => "fall_transition",
        }
    }
}

impl fmt::Display for Figure {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.name())
    }
}

/// One grid point of one table beside its simulated value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct KitPoint {
    pub figure:    Figure,
    /// Output load in farads, the table's index 2 value.
    pub load:      f64,
    /// Seconds.
    pub kit:       f64,
    /// Seconds.
    pub simulated: f64,
}

impl KitPoint {
    /// Signed share by which the simulation exceeds the kit.
    pub fn error(&self) -> f64 {
        (self.simulated - self.kit) / self.kit
    }
}

// ---- Statistics ------------------------------------------------------------

/// Median, the mean of the middle two at an even count.
pub fn median(values: &[f64]) -> Result<f64> {
    if values.is_empty() {
        return Err(fail!("no value to take the median of"));
    }
    if let Some(k) = values.iter().position(|v| v.is_nan()) {
        return Err(fail!("value {k} of the median is not a number"));
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    if sorted.len().is_multiple_of(2) { Ok((sorted[middle - 1] + sorted[middle]) / 2.0) } else { Ok(sorted[middle]) }
}

/// Spread of the errors over a point set.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Summary {
    /// Median of the absolute errors.
    pub median: f64,
    /// Index of the point with the largest absolute error, and that error.
    pub worst:  (usize, f64),
}

pub fn summary(points: &[KitPoint]) -> Result<Summary> {
    if points.is_empty() {
        return Err(fail!("no kit point to summarise"));
    }
    let errors: Vec<f64> = points.iter().map(|point| point.error().abs()).collect();
    if let Some(k) = errors.iter().position(|e| !e.is_finite()) {
        let point = &points[k];
        return Err(fail!(
            "{} at {:.4} pF has no error: kit {:e} s, simulated {:e} s",
            point.figure,
            point.load * 1e12,
            point.kit,
            point.simulated
        ));
    }
    let mut worst = (0, errors[0]);
    for (k, &error) in errors.iter().enumerate().skip(1) {
        if error > worst.1 {
            worst = (k, error);
        }
    }
    Ok(Summary { median: median(&errors)?, worst })
}

/// Whether the median error lies within the bound.
pub fn within(summary: &Summary, bound: f64) -> bool {
    summary.median <= bound
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(kit: f64, simulated: f64) -> KitPoint {
        KitPoint { figure: Figure::CellFall, load: 1e-12, kit, simulated }
    }

    #[test]
    fn zero_kit_value_fails() {
        let error = summary(&[point(1e-9, 1.1e-9), point(0.0, 1e-9)]).unwrap_err();
        assert!(error.message.contains("cell_fall"), "{error}");
    }

    #[test]
    fn first_of_equal_errors_is_worst() {
        let found = summary(&[point(1.0, 1.5), point(1.0, 0.5)]).expect("summary");
        assert_eq!(found.worst.0, 0);
    }
}
