// ---------------------------------------------------------------------------
// pick.rs
// Worst of a set of figures, refusing NaN
// ---------------------------------------------------------------------------

use crate::error::Result;
use crate::fail;

/// The largest value and its index; the first of equal values wins. None
/// for an empty set or one that holds NaN, which f64::max would drop so
/// that a broken figure passed as the next smaller one.
pub fn worst<T>(items: &[T], value: impl Fn(&T) -> f64) -> Option<(usize, f64)> {
    let mut found: Option<(usize, f64)> = None;
    for (index, item) in items.iter().enumerate() {
        let v = value(item);
        if v.is_nan() {
            return None;
        }
        if found.is_none_or(|(_, best)| v > best) {
            found = Some((index, v));
        }
    }
    found
}

/// The greatest value of a set, failing by `what` on NaN and on an empty set.
pub trait Greatest {
    fn greatest(self, what: &str) -> Result<f64>;
}

impl<I: IntoIterator<Item = f64>> Greatest for I {
    fn greatest(self, what: &str) -> Result<f64> {
        let values: Vec<f64> = self.into_iter().collect();
        match worst(&values, |v| *v) {
            Some((_, greatest)) => Ok(greatest),
            None if values.is_empty() => Err(fail!("no {what} to take the greatest of")),
            None => Err(fail!("{what} is not a number")),
        }
    }
}
