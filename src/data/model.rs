// ---------------------------------------------------------------------------
// model.rs: the characterised library as the writers see it
// ---------------------------------------------------------------------------

use serde::{Deserialize, Serialize};

/// Table in library units: values[i][j] at index_1[i] (input_net_transition)
/// and index_2[j] (total_output_net_capacitance).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// One ECSM waveform: crossing times (library time units, from the input's
/// threshold crossing) at ascending output levels (volts).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct EcsmWaveform {
    pub slew: f64,
    pub load: f64,
    pub levels: Vec<f64>,
    pub times: Vec<f64>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Timing {
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub cell_rise: Option<Table>,
    pub cell_fall: Option<Table>,
    pub rise_transition: Option<Table>,
    pub fall_transition: Option<Table>,
    /// ecsm_waveform groups written inside rise_transition, one a grid point
    pub ecsm_rise: Vec<EcsmWaveform>,
    /// the same inside fall_transition
    pub ecsm_fall: Vec<EcsmWaveform>,
    /// energy drawn from VPWR per output rise, loads included, in the
    /// library's energy unit; read by the datasheet, not written to Liberty
    pub rise_energy: Option<Table>,
    pub fall_energy: Option<Table>,
}

impl Timing {
    /// The delay and transition tables present, in Liberty order.
    pub fn tables(&self) -> Vec<(&'static str, &Table)> {
        [
            ("cell_rise", &self.cell_rise),
            ("cell_fall", &self.cell_fall),
            ("rise_transition", &self.rise_transition),
            ("fall_transition", &self.fall_transition),
        ]
        .into_iter()
        .filter_map(|(name, table)| table.as_ref().map(|t| (name, t)))
        .collect()
    }
}

/// internal_power group in the library's energy unit (voltage_unit times
/// capacitive_load_unit). On an output, one a related input, on the timing
/// grid; on an input, indexed by input transition alone (index_2 empty, one
/// row of values).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct InternalPower {
    pub related_pin: Option<String>,
    /// the timing arc's own when, where it has one
    #[serde(default)]
    pub when: Option<String>,
    pub rise_power: Option<Table>,
    pub fall_power: Option<Table>,
}

impl InternalPower {
    /// The power tables present, in Liberty order.
    pub fn tables(&self) -> Vec<(&'static str, &Table)> {
        [("rise_power", &self.rise_power), ("fall_power", &self.fall_power)]
            .into_iter()
            .filter_map(|(name, table)| table.as_ref().map(|t| (name, t)))
            .collect()
    }
}

/// leakage_power group, in leakage_power_unit
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct LeakagePower {
    pub when: String,
    pub value: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
pub enum Direction {
    Input,
    Output,
    Internal,
}

/// Pin capacitance in library units.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

impl PinCapacitance {
    pub fn mean(&self) -> f64 {
        0.5 * (self.rise + self.fall)
    }
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    pub clock: bool,
    pub function: Option<String>,
    /// an output of a statetable cell
    pub state_function: Option<String>,
    /// an internal pin's node
    pub internal_node: Option<String>,
    /// clock_gate_clock_pin, clock_gate_enable_pin or clock_gate_out_pin
    pub clock_gate_pin: Option<String>,
    pub capacitance: Option<PinCapacitance>,
    /// data, scan_in or scan_enable, on the inputs of a scan flop
    pub nextstate_type: Option<String>,
    pub timing: Vec<Timing>,
    pub internal_power: Vec<InternalPower>,
}

/// ff ("IQ", "IQ_N") group.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Ff {
    pub names: [String; 2],
    pub clocked_on: String,
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
    pub clear_preset_var1: Option<String>,
    pub clear_preset_var2: Option<String>,
}

/// latch ("IQ", "IQ_N") group.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Latch {
    pub names: [String; 2],
    pub enable: String,
    pub data_in: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
}

/// statetable ("CLK GATE", "M0"): rows of inputs : nodes : next nodes.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Statetable {
    pub inputs: Vec<String>,
    pub nodes: Vec<String>,
    pub table: Vec<String>,
}

/// test_cell group of a scan flop: the flop without its scan mux, and the
/// signal_type of each scan pin.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct TestCell {
    pub ff: Ff,
    /// (pin, direction, function, signal_type) in the cell's pin order
    pub pins: Vec<(String, Direction, Option<String>, Option<String>)>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Cell {
    pub name: String,
    pub area: f64,
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
    pub clock_gating_integrated_cell: Option<String>,
    pub statetable: Option<Statetable>,
    pub test_cell: Option<TestCell>,
    /// pg_pin groups: (name, pg_type, voltage_name), VPWR and VGND primary, VPB and VNB wells
    pub pg_pins: Vec<(String, String, String)>,
    pub pins: Vec<Pin>,
    /// leakage_power_unit; the mean over leakage_power's states
    pub cell_leakage_power: Option<f64>,
    pub leakage_power: Vec<LeakagePower>,
}

#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Library {
    pub name: String,
    pub cells: Vec<Cell>,
}
