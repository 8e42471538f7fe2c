// ---------------------------------------------------------------------------
// data/mod.rs: cell descriptions, raw results, library model
// ---------------------------------------------------------------------------

pub mod axis;
pub mod cells;
pub mod classes;
pub mod header;
pub mod interp;
pub mod ladder;
pub mod logic;
pub mod model;
pub mod netlist;
pub mod raw;
