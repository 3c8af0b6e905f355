// ---------------------------------------------------------------------------
// pick.rs
// Greatest of a set of figures, refusing NaN
// ---------------------------------------------------------------------------

use crate::error::Result;
use crate::fail;

/// The greatest value of a set. Folding with f64::max drops NaN, so a
/// broken figure would pass as the next smaller one. Here NaN fails instead,
/// named by `what`, and so does an empty set.
pub trait Greatest {
    fn greatest(self, what: &str) -> Result<f64>;
}

impl<I: IntoIterator<Item = f64>> Greatest for I {
    fn greatest(self, what: &str) -> Result<f64> {
        let mut found: Option<f64> = None;
        for value in self {
            if value.is_nan() {
                return Err(fail!("{what} is not a number"));
            }
            found = Some(found.map_or(value, |greatest| greatest.max(value)));
        }
        found.ok_or_else(|| fail!("no {what} to take the greatest of"))
    }
}
