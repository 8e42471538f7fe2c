// ---------------------------------------------------------------------------
// written_library.rs: the written library against its own runs
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alcurve::liberty::parse::{Group, numbers, parse_liberty};

use crate::common::{dcalc_numbers, run_sta};

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn built_library() -> (PathBuf, String) {
    let path = root().join("build/lib/tt/alcurve_tt.lib");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|e| panic!("{}: {e} (make lib writes it first)", path.display()));
    (path, text)
}

/// The written library with every ecsm_waveform group taken out.
fn without_ecsm(text: &str) -> String {
    let mut out = String::with_capacity(text.len());
    let mut depth = 0usize;
    for line in text.lines() {
        if depth == 0 && line.trim_start().starts_with("ecsm_waveform") {
            depth = 1;
            continue;
        }
        if depth > 0 {
            depth += line.matches('{').count();
            depth -= line.matches('}').count();
            continue;
        }
        out.push_str(line);
        out.push('\n');
    }
    out
}

#[test]
fn written_library_dcalc_unchanged_by_ecsm() {
    let (built, text) = built_library();
    let stripped = without_ecsm(&text);
    assert!(text.contains("ecsm_waveform") && !stripped.contains("ecsm_waveform"));
    let without = Path::new(env!("CARGO_TARGET_TMPDIR")).join("written_nldm.lib");
    std::fs::write(&without, stripped).expect("write Liberty");
    let numbers_with = dcalc_numbers(&run_sta("ecsm_dcalc.tcl", &built));
    let numbers_without = dcalc_numbers(&run_sta("ecsm_dcalc.tcl", &without));
    assert_eq!(numbers_with.len(), 2, "dcalc lines not parsed");
    assert_eq!(numbers_with, numbers_without);
}

/// The timing group of a pin on a related pin in the written library.
fn timing<'a>(library: &'a Group, cell: &str, pin: &str, related_pin: &str) -> &'a Group {
    let cell = library.groups("cell").find(|c| c.args == [cell]).expect("cell");
    let pin = cell.groups("pin").find(|p| p.args == [pin]).expect("pin");
    pin.groups("timing").find(|t| t.simple("related_pin") == Some(related_pin)).expect("timing")
}

/// A table's values[i][j] from the written library.
fn entry(library: &Group, cell: &str, pin: &str, related_pin: &str, table: &str, i: usize, j: usize) -> f64 {
    let timing = timing(library, cell, pin, related_pin);
    let table = timing.groups(table).next().unwrap_or_else(|| panic!("no {table}"));
    let rows = table.complex("values").expect("values");
    numbers(&rows[i]).unwrap()[j]
}

/// Time at which a column of a wrdata file first crosses a level in the
/// given direction after `after`, by linear interpolation between samples.
fn crossing(samples: &[(f64, f64, f64)], column: usize, level: f64, rise: bool, after: f64) -> f64 {
    let value = |s: &(f64, f64, f64)| if column == 1 { s.1 } else { s.2 };
    for pair in samples.windows(2) {
        let (a, b) = (value(&pair[0]), value(&pair[1]));
        let crosses = if rise { a < level && b >= level } else { a > level && b <= level };
        if pair[0].0 >= after && crosses {
            return pair[0].0 + (level - a) / (b - a) * (pair[1].0 - pair[0].0);
        }
    }
    panic!("no crossing of {level} V")
}

/// (time, output, event input) of a plot sample written by the session.
fn waveform(cell: &str, name: &str) -> Vec<(f64, f64, f64)> {
    let path = root().join("build/tt/run").join(cell).join(name);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines()
        .map(|line| {
            let v: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap()).collect();
            (v[0], v[1], v[3])
        })
        .collect()
}

/// Delay and transition of a plot sample read off its waveform at the kit's
/// thresholds (50 % in and out, 20 % and 80 % slew), in seconds.
fn reading(cell: &str, file: &str, event_rise: bool, rise: bool) -> (f64, f64) {
    let vdd = 1.8;
    let samples = waveform(cell, file);
    let before_event = |s: &&(f64, f64, f64)| if event_rise { s.2 < 0.5 * vdd } else { s.2 > 0.5 * vdd };
    let event = samples.iter().rev().find(before_event).expect("event").0;
    let tin = crossing(&samples, 2, 0.5 * vdd, event_rise, event);
    let half = crossing(&samples, 1, 0.5 * vdd, rise, tin - 1e-9);
    let low = crossing(&samples, 1, 0.2 * vdd, rise, tin - 1e-9);
    let high = crossing(&samples, 1, 0.8 * vdd, rise, tin - 1e-9);
    (half - tin, (high - low).abs())
}

/// One entry of each named table against a reading of the plotted waveform
/// of the same point, to 0.5 ps.
fn check_entries(cell: &str, pin: &str, related_pin: &str, cases: &[(&str, bool, bool, usize, usize)]) {
    let (_, text) = built_library();
    let library = parse_liberty(&text).unwrap();
    for (file, event_rise, rise, i, j) in cases {
        let (delay_read, transition_read) = reading(cell, file, *event_rise, *rise);
        let (delay_table, transition_table) = if *rise { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        let delay = entry(&library, cell, pin, related_pin, delay_table, *i, *j) * 1e-9;
        let transition = entry(&library, cell, pin, related_pin, transition_table, *i, *j) * 1e-9;
        assert!((delay - delay_read).abs() < 0.5e-12, "{cell} {file}: table {delay:e} s, waveform {delay_read:e} s");
        assert!((transition - transition_read).abs() < 0.5e-12, "{cell} {file}: table {transition:e} s, waveform {transition_read:e} s");
    }
}

/// dfxbp_2 CLK to Q: rise and fall differ by 10 ps at the fastest point, so a
/// swapped edge or a factor of 2 cannot pass.
#[test]
fn nldm_entries_match_a_reading_of_their_waveforms() {
    let cases = [("wave_Q-CLK_rise_0_0.dat", true, true, 0, 0), ("wave_Q-CLK_fall_6_6.dat", true, false, 6, 6)];
    check_entries("sky130_fd_sc_hd__dfxbp_2", "Q", "CLK", &cases);
}

/// dfrtp_4 CLK to Q at slew 0.01 ns and load 0.0005 pF: cell_rise and
/// cell_fall each against its own waveform, and far enough apart that a swap
/// of the two would miss by more than the bound.
#[test]
fn dfrtp4_rise_and_fall_each_match_their_own_waveform() {
    let cell = "sky130_fd_sc_hd__dfrtp_4";
    check_entries(cell, "Q", "CLK", &[("wave_Q-CLK_rise_0_0.dat", true, true, 0, 0), ("wave_Q-CLK_fall_0_0.dat", true, false, 0, 0)]);
    let (rise, _) = reading(cell, "wave_Q-CLK_rise_0_0.dat", true, true);
    let (fall, _) = reading(cell, "wave_Q-CLK_fall_0_0.dat", true, false);
    assert!((rise - fall).abs() > 0.05 * rise.max(fall), "rise {rise:e} s and fall {fall:e} s within 5 %");
}

/// dfrtp_4's clear arc as written: timing_type clear, positive_unate, a fall
/// only. At two corners of the grid the cell_fall entry matches a reading of
/// the waveform of the side state chosen there, no other state's waveform
/// crosses 50 % later, and the fall_transition entry is the widest reading
/// over the states.
#[test]
fn dfrtp4_clear_arc_as_written() {
    let cell = "sky130_fd_sc_hd__dfrtp_4";
    let (_, text) = built_library();
    let library = parse_liberty(&text).unwrap();
    let clear = timing(&library, cell, "Q", "RESET_B");
    assert_eq!(clear.simple("timing_type"), Some("clear"));
    assert_eq!(clear.simple("timing_sense"), Some("positive_unate"));
    assert!(clear.groups("cell_rise").next().is_none() && clear.groups("rise_transition").next().is_none());

    let path = root().join("build/tt/raw").join(format!("{cell}.json"));
    let raw: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&path).unwrap()).unwrap();
    let edge = raw["edges"].as_array().unwrap().iter().find(|e| e["arc"] == "Q-RESET_B").expect("clear edge");
    let side = &edge["side_states"];
    let states = side["states"].as_array().unwrap().len();
    let loads = edge["index_2"].as_array().unwrap().len();
    let slews = edge["index_1"].as_array().unwrap().len();
    for (i, j) in [(0, 0), (slews - 1, loads - 1)] {
        let chosen = side["chosen"][i * loads + j].as_u64().unwrap() as usize;
        let file = |state: usize| format!("wave_Q-RESET_B~{state}_fall_{i}_{j}.dat");
        let slowest = reading(cell, &file(chosen), false, false).0;
        let delay = entry(&library, cell, "Q", "RESET_B", "cell_fall", i, j) * 1e-9;
        assert!((delay - slowest).abs() < 0.5e-12, "point {i},{j}: table {delay:e} s, chosen state's waveform {slowest:e} s");
        let mut widest: f64 = 0.0;
        for state in 0..states {
            let (delay, transition) = reading(cell, &file(state), false, false);
            assert!(delay <= slowest + 0.5e-12, "point {i},{j}: state {state} crosses at {delay:e} s, the chosen {chosen} at {slowest:e} s");
            widest = widest.max(transition);
        }
        let transition = entry(&library, cell, "Q", "RESET_B", "fall_transition", i, j) * 1e-9;
        assert!((transition - widest).abs() < 0.5e-12, "point {i},{j}: table {transition:e} s, widest state's waveform {widest:e} s");
    }
}

/// The alter line of one input in the deck block of an arc and edge.
fn deck_alter(cell: &str, arc: &str, edge: &str, input: &str) -> String {
    let path = root().join("build/tt/run").join(cell).join("deck.sp");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let block = text.split(&format!("* {arc} {edge}:")).nth(1).unwrap_or_else(|| panic!("no {arc} {edge} block"));
    let prefix = format!("alter @v{input}[pwl]");
    block.lines().map(str::trim).find(|l| l.starts_with(&prefix)).unwrap_or_else(|| panic!("no {prefix}")).to_string()
}

/// dlxtn_1 D to Q: GATE_N stays low through both D edges, Q sits at the
/// stored level before D moves and follows it to the other rail, and one
/// cell_rise and rise_transition entry matches a reading of its waveform.
#[test]
fn latch_output_follows_d_while_gate_n_is_low() {
    let cell = "sky130_fd_sc_hd__dlxtn_1";
    for edge in ["rise", "fall"] {
        assert_eq!(deck_alter(cell, "Q-D", edge, "gate_n"), "alter @vgate_n[pwl] = [ 0 0 ]");
    }
    let vdd = 1.8;
    for (file, rise) in [("wave_Q-D_rise_0_0.dat", true), ("wave_Q-D_fall_0_0.dat", false)] {
        let samples = waveform(cell, file);
        let moved = |v: f64| if rise { v > 0.01 * vdd } else { v < 0.99 * vdd };
        let event = samples.iter().find(|s| moved(s.2)).expect("D moves").0;
        let before = samples.iter().rev().find(|s| s.0 < event).expect("a sample before D moves");
        let last = samples.last().unwrap();
        let (stored, end) = if rise { (0.0, vdd) } else { (vdd, 0.0) };
        assert!((before.1 - stored).abs() < 0.01 * vdd, "{file}: Q {} V before D moves", before.1);
        assert!((last.1 - end).abs() < 0.01 * vdd, "{file}: Q {} V at the end", last.1);
    }
    check_entries(cell, "Q", "D", &[("wave_Q-D_rise_0_0.dat", true, true, 0, 0)]);
}

/// A table group's indices and values from the written library.
fn table_of(library: &Group, cell: &str, pin: &str, related_pin: &str, name: &str) -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
    let timing = timing(library, cell, pin, related_pin);
    let table = timing.groups(name).next().unwrap_or_else(|| panic!("{cell} {name}"));
    let list = |key: &str| numbers(&table.complex(key).expect(key).join(",")).unwrap();
    let values = table.complex("values").expect("values").iter().map(|row| numbers(row).unwrap()).collect();
    (list("index_1"), list("index_2"), values)
}

/// dfrtp_4 CLK to Q at the first slew and third load of its grid: the
/// transistor path of `alcurve check playback` against the cell's written
/// delay plus buf_2's written delay at the cell's written transition into
/// dfxbp_2's D capacitance, to 5 %, and the buf_2 stage alone against that
/// buf_2 delay. Rise and fall sums differ by more than twice that, so a
/// swapped edge or a factor of 2 cannot pass.
#[test]
fn playback_path_against_two_written_delays() {
    let (_, text) = built_library();
    let library = parse_liberty(&text).unwrap();
    let path = root().join("build/check/playback.csv");
    let rows = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (alcurve check playback writes it)", path.display()));
    let cell = "sky130_fd_sc_hd__dfrtp_4";
    let receiver = library.groups("cell").find(|c| c.args == ["sky130_fd_sc_hd__dfxbp_2"]).expect("dfxbp_2");
    let d_pin = receiver.groups("pin").find(|p| p.args == ["D"]).expect("D");
    let d_load: f64 = d_pin.simple("capacitance").expect("capacitance").parse().unwrap();

    let mut sums = Vec::new();
    for (edge, delay_name, transition_name) in [("rise", "cell_rise", "rise_transition"), ("fall", "cell_fall", "fall_transition")] {
        let (slews, loads, delays) = table_of(&library, cell, "Q", "CLK", delay_name);
        let (_, _, transitions) = table_of(&library, cell, "Q", "CLK", transition_name);
        let (slew, load) = (slews[0], loads[2]);
        let (buffer_slews, buffer_loads, buffer_delays) = table_of(&library, "sky130_fd_sc_hd__buf_2", "X", "A", delay_name);
        let buffer = alcurve::data::interp::bilinear(&buffer_slews, &buffer_loads, &buffer_delays, transitions[0][2], d_load).unwrap();
        let sum = delays[0][2] + buffer;

        let row: Vec<f64> = rows
            .lines()
            .map(|l| l.split(',').collect::<Vec<_>>())
            .find(|f| f[0] == cell && f[1] == "Q-CLK" && f[2] == edge && f[3].parse::<f64>().ok() == Some(slew) && f[4].parse::<f64>().ok() == Some(load))
            .unwrap_or_else(|| panic!("{}: no {edge} row at slew {slew} load {load}", path.display()))[6..]
            .iter()
            .map(|v| v.parse().unwrap())
            .collect();
        let (transistor, stage) = (row[0] * 1e-3, row[3] * 1e-3);
        assert!((transistor - sum).abs() < 0.05 * transistor, "{edge}: path {transistor} ns, written delays add to {sum} ns");
        assert!((stage - buffer).abs() < 0.05 * stage, "{edge}: buf_2 stage {stage} ns, its written delay {buffer} ns");
        sums.push((transistor, sum));
    }
    let (rise, fall) = (sums[0], sums[1]);
    assert!((rise.0 - fall.1).abs() > 0.1 * rise.0 && (fall.0 - rise.1).abs() > 0.1 * fall.0, "rise {rise:?} and fall {fall:?} too close to tell apart");
}

/// An internal_power table's values[i][j] of a written pin: the input's own
/// group where `related_pin` is None.
fn power_entry(library: &Group, cell: &str, pin: &str, related_pin: Option<&str>, table: &str, i: usize, j: usize) -> f64 {
    let cell = library.groups("cell").find(|c| c.args == [cell]).expect("cell");
    let pin = cell.groups("pin").find(|p| p.args == [pin]).expect("pin");
    let group = pin.groups("internal_power").find(|g| g.simple("related_pin") == related_pin).expect("internal_power");
    let table = group.groups(table).next().unwrap_or_else(|| panic!("no {table}"));
    let rows = table.complex("values").expect("values");
    numbers(&rows[i]).unwrap()[j]
}

fn raw_cell(cell: &str) -> alcurve::data::raw::RawCell {
    let path = root().join("build/tt/raw").join(format!("{cell}.json"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (alcurve sim writes it first)", path.display()));
    serde_json::from_str(&text).expect("raw results")
}

#[test]
fn dfxbp2_capture_is_shared_by_q_and_q_n() {
    // the capture that raises Q at the fastest slew and least load, by hand
    // from the raw record: supply energy less Q's load charge
    let (_, text) = built_library();
    let library = parse_liberty(&text).expect("written library");
    let cell = "sky130_fd_sc_hd__dfxbp_2";
    let raw = raw_cell(cell);
    let rise = raw.edges.iter().find(|e| e.arc == "Q-CLK" && e.edge == "rise").expect("Q rise");
    let point = &rise.points[0];
    let q = point.outputs.iter().find(|o| o.pin == "Q").expect("Q levels");
    let event = raw.vdd * point.supply_charge - point.load * 1e-12 * raw.vdd * q.window_end;

    // CLK's group, Q's rise and Q_N's fall hold it once; Q and Q_N hold half each
    let clk = power_entry(&library, cell, "CLK", None, "rise_power", 0, 0);
    let q_rise = power_entry(&library, cell, "Q", Some("CLK"), "rise_power", 0, 0);
    let q_n_fall = power_entry(&library, cell, "Q_N", Some("CLK"), "fall_power", 0, 0);
    let written = (clk + q_rise + q_n_fall) * 1e-12;
    assert!((written - event).abs() < 0.01e-15, "written {written:e} J, one capture {event:e} J");
    assert!((q_rise - q_n_fall).abs() < 1e-6, "Q {q_rise} and Q_N {q_n_fall} pJ");
}

#[test]
fn negative_energy_is_written_as_it_is() {
    // RESET_B rising while the flop is cleared pushes charge back into VPWR
    let (_, text) = built_library();
    let library = parse_liberty(&text).expect("written library");
    let cell = "sky130_fd_sc_hd__dfrtp_4";
    let written = power_entry(&library, cell, "RESET_B", None, "rise_power", 0, 0);
    let raw = raw_cell(cell);
    let runs: Vec<_> = raw.input_energies.iter().filter(|e| e.pin == "RESET_B").collect();
    let mean = runs.iter().map(|r| raw.vdd * r.events[0].rise_charge).sum::<f64>() / runs.len() as f64;
    assert!(written < 0.0, "RESET_B rise_power {written} pJ");

    // leakage over the window is some attojoules, far under the written digits' step
    assert!((written * 1e-12 - mean).abs() < 0.01e-15, "written {written} pJ, runs {mean:e} J");
}
