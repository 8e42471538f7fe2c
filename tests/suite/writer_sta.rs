// ---------------------------------------------------------------------------
// writer_sta.rs: OpenSTA delays with and without ECSM groups
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use crate::common::{dcalc_numbers, run_sta};

use alcurve::data::header::{Header, OperatingConditions, Thresholds, Unit};
use alcurve::writers::liberty::write_library;
use alcurve::data::model::{
    Cell, Direction, EcsmWaveform, Ff, Library, Pin, PinCapacitance, Table, Timing,
};

const SLEWS: [f64; 3] = [0.01, 0.12, 1.3];
const LOADS: [f64; 3] = [0.0008, 0.018, 0.17];
const VDD: f64 = 1.8;

fn unit(text: &str, si: f64) -> Unit {
    Unit {
        text: text.to_string(),
        si,
    }
}

fn header() -> Header {
    Header {
        library: "alcurve_test".to_string(),
        delay_model: "table_lookup".to_string(),
        time_unit: unit("1ns", 1e-9),
        voltage_unit: unit("1V", 1.0),
        current_unit: unit("1mA", 1e-3),
        pulling_resistance_unit: unit("1kohm", 1e3),
        leakage_power_unit: unit("1nW", 1e-9),
        capacitive_load_unit: unit("1,pf", 1e-12),
        thresholds: Thresholds {
            input_rise: 50.0,
            input_fall: 50.0,
            output_rise: 50.0,
            output_fall: 50.0,
            slew_lower_rise: 20.0,
            slew_lower_fall: 20.0,
            slew_upper_rise: 80.0,
            slew_upper_fall: 80.0,
        },
        slew_derate_from_library: 1.0,
        default_operating_conditions: "typical_25C".to_string(),
        operating_conditions: OperatingConditions {
            name: "typical_25C".to_string(),
            process: 1.0,
            voltage: VDD,
            temperature: 25.0,
            tree_type: "balanced_tree".to_string(),
        },
        nom_process: 1.0,
        nom_voltage: VDD,
        nom_temperature: 25.0,
        voltage_map: vec![
            ("VPWR".to_string(), VDD),
            ("VGND".to_string(), 0.0),
            ("VPB".to_string(), VDD),
            ("VNB".to_string(), 0.0),
        ],
        driver_model: "ramp".to_string(),
        grids: Vec::new(),
    }
}

/// Entries that all differ: base + slew and load slopes + a cross term.
fn table(base: f64, per_slew: f64, per_load: f64) -> Table {
    let values = SLEWS
        .iter()
        .map(|s| {
            LOADS
                .iter()
                .map(|c| base + per_slew * s + per_load * c + 0.7 * s * c)
                .collect()
        })
        .collect();
    Table {
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
        values,
    }
}

/// 13 levels, 5 % to 95 % of VDD; a falling output crosses high levels first.
fn waveforms(delay: &Table, transition: &Table, rise: bool) -> Vec<EcsmWaveform> {
    let levels: Vec<f64> = (0..13).map(|k| VDD * (0.05 + 0.075 * k as f64)).collect();
    let mut list = Vec::new();
    for (i, slew) in SLEWS.iter().enumerate() {
        for (j, load) in LOADS.iter().enumerate() {
            let middle = delay.values[i][j];
            let width = transition.values[i][j] / 0.6;
            let times = levels
                .iter()
                .map(|v| {
                    let fraction = v / VDD - 0.5;
                    let step = if rise { fraction } else { -fraction };
                    middle + width * step
                })
                .collect();
            list.push(EcsmWaveform {
                slew: *slew,
                load: *load,
                levels: levels.clone(),
                times,
            });
        }
    }
    list
}

fn clock_timing(offset: f64, ecsm: bool) -> Timing {
    let cell_rise = table(0.28 + offset, 0.11, 4.9);
    let cell_fall = table(0.31 + offset, 0.09, 3.7);
    let rise_transition = table(0.035 + offset, 0.02, 6.1);
    let fall_transition = table(0.029 + offset, 0.015, 4.3);
    let (ecsm_rise, ecsm_fall) = if ecsm {
        (
            waveforms(&cell_rise, &rise_transition, true),
            waveforms(&cell_fall, &fall_transition, false),
        )
    } else {
        (Vec::new(), Vec::new())
    };
    Timing {
        related_pin: "CLK".to_string(),
        timing_type: "rising_edge".to_string(),
        timing_sense: "non_unate".to_string(),
        when: None,
        sdf_cond: None,
        cell_rise: Some(cell_rise),
        cell_fall: Some(cell_fall),
        rise_transition: Some(rise_transition),
        fall_transition: Some(fall_transition),
        ecsm_rise,
        ecsm_fall,
        rise_energy: None,
        fall_energy: None,
    }
}

fn input(name: &str, clock: bool, rise: f64, fall: f64) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Input,
        clock,
        function: None,
        state_function: None,
        internal_node: None,
        clock_gate_pin: None,
        capacitance: Some(PinCapacitance { rise, fall }),
        nextstate_type: None,
        timing: Vec::new(),
        internal_power: Vec::new(),
    }
}

fn output(name: &str, function: &str, timing: Timing) -> Pin {
    Pin {
        name: name.to_string(),
        direction: Direction::Output,
        clock: false,
        function: Some(function.to_string()),
        state_function: None,
        internal_node: None,
        clock_gate_pin: None,
        capacitance: None,
        nextstate_type: None,
        timing: vec![timing],
        internal_power: Vec::new(),
    }
}

fn flop_library(ecsm: bool) -> Library {
    let pg_pin =
        |name: &str, pg_type: &str| (name.to_string(), pg_type.to_string(), name.to_string());
    let cell = Cell {
        name: "sky130_fd_sc_hd__dfxbp_2".to_string(),
        area: 26.5,
        ff: Some(Ff {
            names: ["IQ".to_string(), "IQ_N".to_string()],
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: None,
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        }),
        latch: None,
        clock_gating_integrated_cell: None,
        statetable: None,
        test_cell: None,
        pg_pins: vec![
            pg_pin("VGND", "primary_ground"),
            pg_pin("VNB", "pwell"),
            pg_pin("VPB", "nwell"),
            pg_pin("VPWR", "primary_power"),
        ],
        pins: vec![
            input("CLK", true, 0.00183, 0.00171),
            input("D", false, 0.00192, 0.00177),
            output("Q", "IQ", clock_timing(0.0, ecsm)),
            output("Q_N", "IQ_N", clock_timing(0.06, ecsm)),
        ],
        cell_leakage_power: None,
        leakage_power: Vec::new(),
    };
    Library {
        name: "alcurve_test".to_string(),
        cells: vec![cell],
    }
}

fn write(name: &str, library: &Library) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::write(&path, write_library(&header(), library).expect("Liberty text")).expect("write Liberty");
    path
}

#[test]
fn ecsm_groups_leave_dcalc_unchanged() {
    let with = write("writer_dcalc_ecsm.lib", &flop_library(true));
    let without = write("writer_dcalc_nldm.lib", &flop_library(false));
    let text_with = run_sta("ecsm_dcalc.tcl", &with);
    let text_without = run_sta("ecsm_dcalc.tcl", &without);
    let numbers_with = dcalc_numbers(&text_with);
    let numbers_without = dcalc_numbers(&text_without);
    let edges: Vec<&str> = numbers_with.iter().map(|n| n.0.as_str()).collect();
    assert_eq!(
        edges,
        ["rise", "fall"],
        "dcalc lines not parsed:\n{text_with}"
    );
    assert_eq!(numbers_with, numbers_without);
    for (_, delay, slew) in &numbers_with {
        assert!(*delay > 0.0 && *slew > 0.0, "{numbers_with:?}");
    }
}
