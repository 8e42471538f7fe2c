// ---------------------------------------------------------------------------
// lib.rs: Alcurve characteriser modules
// ---------------------------------------------------------------------------

pub mod data;
pub mod extract;
pub mod kit;
pub mod liberty;
pub mod library;
pub mod project;
pub mod proofs;
pub mod simulation;
pub mod writers;
