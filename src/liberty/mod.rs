// ---------------------------------------------------------------------------
// liberty/mod.rs: Liberty reader, header and writer
// ---------------------------------------------------------------------------

pub mod header;
pub mod parse;
pub mod write;
