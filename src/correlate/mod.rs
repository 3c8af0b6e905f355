// ---------------------------------------------------------------------------
// correlate/mod.rs
// Transistor runs against the kit's Liberty timing
// ---------------------------------------------------------------------------

pub mod kit;
pub mod liberty;
