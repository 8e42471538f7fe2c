// ---------------------------------------------------------------------------
// simulation/mod.rs: decks, ngspice sessions and their logs
// ---------------------------------------------------------------------------

pub mod deck;
pub mod design;
pub mod measure;
pub mod ngspice;
pub mod states;
