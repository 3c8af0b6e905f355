// ---------------------------------------------------------------------------
// extract/mod.rs
// Measurements taken from session vectors
// ---------------------------------------------------------------------------

pub mod ccomp;
pub mod grid;
pub mod iv;
pub mod restart;
pub mod vt;
