// ---------------------------------------------------------------------------
// writers/mod.rs: views written from the library
// ---------------------------------------------------------------------------

pub mod datasheet;
pub mod liberty;
pub mod sdf;
pub mod verilog;
