// ---------------------------------------------------------------------------
// main.rs: the integration tests, built as one binary
// ---------------------------------------------------------------------------

mod common;

mod clock_gate;
mod counter;
mod counter_sdf;
mod energy;
mod engine;
mod extract;
mod extracted;
mod histo;
mod leakage_window;
mod limits;
mod paths;
mod pdk_root;
mod pending_guard;
mod plot_energy;
mod power;
mod rc;
mod reuse;
mod sdf;
mod sta_top;
mod time_zero;
mod verilog_specify;
mod when_arcs;
mod writer_sta;
mod written_library;
