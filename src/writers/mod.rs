// ---------------------------------------------------------------------------
// writers/mod.rs: views written from the library
// ---------------------------------------------------------------------------

pub mod datasheet;
pub mod liberty;
pub mod verilog;
