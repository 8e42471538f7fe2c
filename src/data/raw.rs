// ---------------------------------------------------------------------------
// raw.rs: raw results of the ngspice sessions
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    /// seconds, absolute
    pub tpre: f64,
    pub t1: f64,
    pub tin: f64,
    /// seconds from tin, one a ladder level (echoed as such)
    pub crossings: Vec<f64>,
    /// coulombs drawn from VPWR over tpre..t1 (positive when drawn)
    pub supply_charge: f64,
    /// output volts at t1
    pub output_end: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct EdgeResult {
    pub arc: String,
    pub pin: String,
    pub related_pin: String,
    pub edge: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// index_1 major, index_2 minor
    pub points: Vec<Point>,
    /// every side state's delays and the state chosen at each point, where the edge has them
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub side_states: Option<SideStates>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCap {
    pub pin: String,
    /// the run's number among the pin's states, as echoed
    pub state: usize,
    /// farads
    pub rise: f64,
    pub fall: f64,
    /// the phases run before the ramp, which set the state
    pub phases: Vec<BTreeMap<String, u8>>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct RawCell {
    /// hash of netlist, deck and grids; empty in results made before keys
    #[serde(default)]
    pub key: String,
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    /// ladder fractions of VDD, ascending
    pub levels: Vec<f64>,
    pub edges: Vec<EdgeResult>,
    pub pincaps: Vec<PinCap>,
    /// one entry a leakage state, in run order; empty in results made before leakage runs
    #[serde(default)]
    pub leakage: Vec<LeakageState>,
}

/// One leakage state, from the first run whose input vector and measured
/// outputs gave its `when`.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct LeakageState {
    /// inputs then outputs in the cell's order, `!CLK&D&RESET_B&Q`
    pub when: String,
    pub inputs: BTreeMap<String, u8>,
    /// output volts at the window's end
    pub outputs: BTreeMap<String, f64>,
    /// the phases run before settling
    pub phases: Vec<BTreeMap<String, u8>>,
    /// amps drawn from VPWR and VPB, averaged over the window (positive when drawn)
    pub vpwr: f64,
    pub vpb: f64,
    /// how many runs reached this `when`
    pub runs: usize,
}

/// Every side state of an edge run at each of its points, and the slowest
/// at each point, whose figures the point carries.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SideStates {
    /// each state's last phases, as the cell file lists them
    pub states: Vec<Vec<BTreeMap<String, u8>>>,
    /// the state chosen at each point, in point order
    pub chosen: Vec<usize>,
    /// delay at the output threshold, seconds, [state][point]
    pub delays: Vec<Vec<f64>>,
    /// largest difference between states at a point, share of the slowest
    pub spread: f64,
}
