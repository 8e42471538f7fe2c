// ---------------------------------------------------------------------------
// lib.rs: Alcurve characteriser modules
// ---------------------------------------------------------------------------

pub mod assemble;
pub mod axis;
pub mod cells;
pub mod deck;
pub mod direct;
pub mod ecsm;
pub mod histo;
pub mod interp;
pub mod kit;
pub mod ladder;
pub mod liberty;
pub mod library;
pub mod measure;
pub mod ngspice;
pub mod playback;
pub mod project;
pub mod rc;
pub mod refine;
pub mod states;
pub mod step;
pub mod tables;
