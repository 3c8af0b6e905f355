// ---------------------------------------------------------------------------
// lib.rs
// IBIS regression bench for sky130_fd_io output pads
// ---------------------------------------------------------------------------

pub mod cache;
pub mod deck;
pub mod config;
pub mod correlate;
pub mod error;
pub mod extract;
pub mod figures;
pub mod flow;
pub mod gate_guard;
pub mod ibis;
pub mod kit_files;
pub mod left_out;
pub mod loads;
pub mod measure;
pub mod netlist;
pub mod options;
pub mod ngspice;
pub mod pick;
pub mod plot;
pub mod playback;
pub mod project;
pub mod report;
