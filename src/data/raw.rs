// ---------------------------------------------------------------------------
// raw.rs: raw results of the ngspice sessions
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use serde::{Deserialize, Serialize};

#[derive(Debug, Clone, Default, Serialize, Deserialize, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    /// seconds, absolute
    pub tpre: f64,
    pub t1: f64,
    pub tin: f64,
    /// seconds from tin, one a ladder level (echoed as such)
    pub crossings: Vec<f64>,
    /// coulombs drawn from VPWR over tpre..window_end (positive when drawn)
    pub supply_charge: f64,
    /// output volts at t1
    pub output_end: f64,
    /// seconds, absolute: the later of the ramp's end and the last entry of
    /// every switching output into 1 % of its rail
    #[serde(default)]
    pub settled: f64,
    /// seconds, absolute: the end of the supply integral, `settled` but in
    /// the long-window energy check
    #[serde(default)]
    pub window_end: f64,
    /// every output of the cell, in the cell's order
    #[serde(default)]
    pub outputs: Vec<OutputLevels>,
    /// seconds, absolute: the last step at which the VPWR current lay outside
    /// its band around the current at rest
    #[serde(default)]
    pub quiet: f64,
    /// amps drawn from VPWR at rest, the mean over the run's last stretch
    #[serde(default)]
    pub rest_current: f64,
    /// seconds between the slew thresholds, the widest over the edge's side
    /// states; set where states were folded, while the crossings stay those
    /// of the slowest state
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub widest_trip: Option<f64>,
}

impl Point {
    /// Seconds between the crossings at ladder positions `lower` and `upper`
    /// in the edge's sense, or the widest over side states where recorded.
    pub fn trip(&self, lower: usize, upper: usize, rise: bool) -> f64 {
        if let Some(widest) = self.widest_trip {
            return widest;
        }
        own_trip(&self.crossings, lower, upper, rise)
    }
}

/// Seconds between two crossings of one run, in the edge's sense; NaN where
/// either is missing.
pub fn own_trip(crossings: &[f64], lower: usize, upper: usize, rise: bool) -> f64 {
    let (Some(low), Some(high)) = (crossings.get(lower), crossings.get(upper)) else {
        return f64::NAN;
    };
    if rise { high - low } else { low - high }
}

/// One output's volts before the event, at t1 and at the window's end.
#[derive(Debug, Clone, Default, Serialize, Deserialize, PartialEq)]
pub struct OutputLevels {
    pub pin: String,
    pub before: f64,
    pub end: f64,
    pub window_end: f64,
}

impl OutputLevels {
    /// moved by more than half of VDD over the event
    pub fn switched(&self, vdd: f64) -> bool {
        (self.end - self.before).abs() > 0.5 * vdd
    }

    pub fn rose(&self, vdd: f64) -> bool {
        self.end - self.before > 0.5 * vdd
    }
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

#[derive(Debug, Clone, Default, Serialize, Deserialize, PartialEq)]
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
    /// each input's no-output events, state by state
    #[serde(default)]
    pub input_energies: Vec<InputEnergy>,
    /// one entry a leakage state, in run order; empty in results made before leakage runs
    #[serde(default)]
    pub leakage: Vec<LeakageState>,
}

impl RawCell {
    /// The key of the results stored at `path`, where they read whole as
    /// `cell`'s at `corner` and carry one.
    pub fn stored_key(path: &Path, cell: &str, corner: &str) -> Option<String> {
        let text = std::fs::read_to_string(path).ok()?;
        let raw: RawCell = serde_json::from_str(&text).ok()?;
        (raw.cell == cell && raw.corner == corner && !raw.key.is_empty()).then_some(raw.key)
    }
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

/// The energy of one input's rise and fall in a state where no output
/// moves, at every slew of the pin's power index.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct InputEnergy {
    pub pin: String,
    /// the run's number among the pin's states, as echoed
    pub state: usize,
    /// the phases run before the first ramp, which set the state
    pub phases: Vec<BTreeMap<String, u8>>,
    /// every output's volts where the first rise starts
    pub outputs: BTreeMap<String, f64>,
    /// one a slew, in index order
    pub events: Vec<InputEvent>,
}

#[derive(Debug, Clone, Default, Serialize, Deserialize, PartialEq)]
pub struct InputEvent {
    /// index_1 value, library time units
    pub slew: f64,
    /// coulombs drawn from VPWR from each ramp's start to the window's end
    pub rise_charge: f64,
    pub fall_charge: f64,
    /// seconds
    pub rise_window: f64,
    pub fall_window: f64,
    /// amps drawn from VPWR at rest at the end of each window
    #[serde(default)]
    pub rise_rest: f64,
    #[serde(default)]
    pub fall_rest: f64,
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_stored_key_is_read_only_from_whole_results_of_the_cell() {
        let folder = std::env::temp_dir().join(format!("alcurve-stored-key-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let raw = RawCell { key: "00ff".into(), cell: "nokit_inv".into(), corner: "tt".into(), vdd: 1.8, ..RawCell::default() };
        let text = serde_json::to_string(&raw).unwrap();
        let write = |name: &str, text: &str| {
            let path = folder.join(name);
            std::fs::write(&path, text).unwrap();
            path
        };

        let good = write("good.json", &text);
        assert_eq!(RawCell::stored_key(&good, "nokit_inv", "tt").as_deref(), Some("00ff"));
        assert_eq!(RawCell::stored_key(&good, "nokit_buf", "tt"), None);
        assert_eq!(RawCell::stored_key(&good, "nokit_inv", "ss"), None);

        let cut = write("cut.json", &text[..text.len() - 1]);
        assert_eq!(RawCell::stored_key(&cut, "nokit_inv", "tt"), None);
        let unkeyed = write("unkeyed.json", &serde_json::to_string(&RawCell { key: String::new(), ..raw.clone() }).unwrap());
        assert_eq!(RawCell::stored_key(&unkeyed, "nokit_inv", "tt"), None);
        assert_eq!(RawCell::stored_key(&folder.join("absent.json"), "nokit_inv", "tt"), None);
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
