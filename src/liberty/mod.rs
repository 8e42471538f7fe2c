// ---------------------------------------------------------------------------
// liberty/mod.rs: Liberty reader and kit header
// ---------------------------------------------------------------------------

pub mod header;
pub mod parse;
pub mod read;
