// ---------------------------------------------------------------------------
// written_library.rs: the written library against its own runs
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alcurve::liberty::parse::{Group, numbers, parse_liberty};

mod common;
use common::{dcalc_numbers, run_sta};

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

/// A table's values[i][j] from the written library.
fn entry(library: &Group, cell: &str, pin: &str, table: &str, i: usize, j: usize) -> f64 {
    let cell = library.groups("cell").find(|c| c.args == [cell]).expect("cell");
    let pin = cell.groups("pin").find(|p| p.args == [pin]).expect("pin");
    let timing = pin.groups("timing").next().expect("timing");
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
fn waveform(name: &str) -> Vec<(f64, f64, f64)> {
    let path = root().join("build/tt/run/sky130_fd_sc_hd__dfxbp_2").join(name);
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    text.lines()
        .map(|line| {
            let v: Vec<f64> = line.split_whitespace().map(|w| w.parse().unwrap()).collect();
            (v[0], v[1], v[3])
        })
        .collect()
}

/// One delay and one transition of each edge against a reading of the plotted
/// waveform of the same point, to 0.5 ps: rise and fall differ by 10 ps at
/// the fastest point, so a swapped edge or a factor of 2 cannot pass.
#[test]
fn nldm_entries_match_a_reading_of_their_waveforms() {
    let (_, text) = built_library();
    let library = parse_liberty(&text).unwrap();
    let vdd = 1.8;
    for (file, rise, i, j) in [("wave_Q-CLK_rise_0_0.dat", true, 0, 0), ("wave_Q-CLK_fall_6_6.dat", false, 6, 6)] {
        let samples = waveform(file);
        let event = samples.iter().rev().find(|s| s.2 < 0.5 * vdd).expect("event").0;
        let tin = crossing(&samples, 2, 0.5 * vdd, true, event);
        let half = crossing(&samples, 1, 0.5 * vdd, rise, tin - 1e-9);
        let low = crossing(&samples, 1, 0.2 * vdd, rise, tin - 1e-9);
        let high = crossing(&samples, 1, 0.8 * vdd, rise, tin - 1e-9);
        let (delay_table, transition_table) = if rise { ("cell_rise", "rise_transition") } else { ("cell_fall", "fall_transition") };
        let delay = entry(&library, "sky130_fd_sc_hd__dfxbp_2", "Q", delay_table, i, j) * 1e-9;
        let transition = entry(&library, "sky130_fd_sc_hd__dfxbp_2", "Q", transition_table, i, j) * 1e-9;
        assert!((delay - (half - tin)).abs() < 0.5e-12, "{file}: table {delay:e} s, waveform {:e} s", half - tin);
        assert!((transition - (high - low).abs()).abs() < 0.5e-12, "{file}: table {transition:e} s, waveform {:e} s", (high - low).abs());
    }
}
