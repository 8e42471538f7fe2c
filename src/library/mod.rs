// ---------------------------------------------------------------------------
// library/mod.rs: tables and the assembled library
// ---------------------------------------------------------------------------

pub mod assemble;
pub mod limits;
pub mod power;
pub mod tables;
