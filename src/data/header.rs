// ---------------------------------------------------------------------------
// header.rs: a library header's units, thresholds, conditions and grids
// ---------------------------------------------------------------------------

use anyhow::{Result, anyhow};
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
    /// the arc's when, where the cell splits arcs on the same pins
    pub when: Option<String>,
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
    pub fn grid(&self, cell: &str, pin: &str, related_pin: &str) -> Result<&ArcGrid> {
        self.grids
            .iter()
            .find(|grid| grid.cell == cell && grid.pin == pin && grid.related_pin == related_pin)
            .ok_or_else(|| {
                anyhow!(
                    "no delay table for cell {cell}, pin {pin}, related_pin {related_pin} in {}",
                    self.library
                )
            })
    }

    pub fn vdd(&self) -> f64 {
        self.operating_conditions.voltage
    }

    /// Input ramp 0-100 %, in seconds, for a table slew index (library time units).
    /// The time between the slew thresholds is index x derate (Liberty's definition).
    pub fn ramp_seconds(&self, slew_index: f64, rise: bool) -> f64 {
        let t = &self.thresholds;
        let (lower, upper) = if rise {
            (t.slew_lower_rise, t.slew_upper_rise)
        } else {
            (t.slew_lower_fall, t.slew_upper_fall)
        };
        slew_index * self.time_unit.si * self.slew_derate_from_library / ((upper - lower) / 100.0)
    }

    /// Table transition (library time units) from a measured time between the slew
    /// thresholds, in seconds.
    pub fn transition_index(&self, trip_seconds: f64) -> f64 {
        trip_seconds / self.time_unit.si / self.slew_derate_from_library
    }
}

impl Thresholds {
    /// Each threshold under its Liberty attribute name.
    pub fn named(&self) -> [(&'static str, f64); 8] {
        [
            ("input_threshold_pct_rise", self.input_rise),
            ("input_threshold_pct_fall", self.input_fall),
            ("output_threshold_pct_rise", self.output_rise),
            ("output_threshold_pct_fall", self.output_fall),
            ("slew_lower_threshold_pct_rise", self.slew_lower_rise),
            ("slew_lower_threshold_pct_fall", self.slew_lower_fall),
            ("slew_upper_threshold_pct_rise", self.slew_upper_rise),
            ("slew_upper_threshold_pct_fall", self.slew_upper_fall),
        ]
    }
}
