// ---------------------------------------------------------------------------
// liberty/header.rs: units, thresholds, conditions and grids from a Liberty
// ---------------------------------------------------------------------------

use anyhow::Result;
use serde::Serialize;

/// A unit as written (`1ns`, `1pf`) and its size in SI units (1e-9 s, 1e-12 F).
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Unit {
    pub text: String,
    pub si: f64,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct OperatingConditions {
    pub name: String,
    pub process: f64,
    pub voltage: f64,
    pub temperature: f64,
    pub tree_type: String,
}

/// Thresholds in percent, as Liberty writes them.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Thresholds {
    pub input_rise: f64,
    pub input_fall: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_lower_fall: f64,
    pub slew_upper_rise: f64,
    pub slew_upper_fall: f64,
}

/// index_1 (input_net_transition) and index_2 (total_output_net_capacitance) of one arc,
/// in library units, taken from the arc's cell_rise table.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct ArcGrid {
    pub cell: String,
    pub pin: String,
    pub related_pin: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Header {
    pub library: String,
    pub delay_model: String,
    pub time_unit: Unit,
    pub voltage_unit: Unit,
    pub current_unit: Unit,
    pub pulling_resistance_unit: Unit,
    pub leakage_power_unit: Unit,
    /// capacitive_load_unit (1, pf): text "1,pf" and si 1e-12
    pub capacitive_load_unit: Unit,
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    pub default_operating_conditions: String,
    pub operating_conditions: OperatingConditions,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub voltage_map: Vec<(String, f64)>,
    /// driver_model (the driver waveform kind, "ramp" in the kit)
    pub driver_model: String,
    pub grids: Vec<ArcGrid>,
}

impl Header {
    /// Reads the header of a Liberty text; every attribute above is required.
    pub fn from_text(text: &str) -> Result<Header> {
        todo!("{}", text.len())
    }

    pub fn from_file(path: &std::path::Path) -> Result<Header> {
        todo!("{}", path.display())
    }

    pub fn grid(&self, cell: &str, pin: &str, related_pin: &str) -> Result<&ArcGrid> {
        todo!("{cell} {pin} {related_pin}")
    }

    pub fn vdd(&self) -> f64 {
        self.operating_conditions.voltage
    }

    /// Input ramp 0-100 %, in seconds, for a table slew index (library time units).
    /// The time between the slew thresholds is index x derate (Liberty's definition).
    pub fn ramp_seconds(&self, slew_index: f64, rise: bool) -> f64 {
        todo!("{slew_index} {rise}")
    }

    /// Table transition (library time units) from a measured time between the slew
    /// thresholds, in seconds.
    pub fn transition_index(&self, trip_seconds: f64) -> f64 {
        todo!("{trip_seconds}")
    }
}
