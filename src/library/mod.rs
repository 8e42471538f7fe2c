// ---------------------------------------------------------------------------
// library/mod.rs: tables and the assembled library
// ---------------------------------------------------------------------------

pub mod assemble;
pub mod power;
pub mod tables;
