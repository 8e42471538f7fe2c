// ---------------------------------------------------------------------------
// proofs/mod.rs: checks of the engine and the models
// ---------------------------------------------------------------------------

pub mod compare;
pub mod direct;
pub mod ecsm;
pub mod energy;
pub mod histo;
pub mod icarus;
pub mod nldm;
pub mod paths;
pub mod playback;
pub mod power;
pub mod rc;
pub mod sta;
pub mod refine;
pub mod step;
