// ---------------------------------------------------------------------------
// limits.rs: slew and load limits of the written library
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use alcurve::liberty::parse::{Group, numbers, parse_liberty};

const BUF: &str = "sky130_fd_sc_hd__buf_2";
const INV: &str = "sky130_fd_sc_hd__inv_1";

/// Relative step past or inside a limit
const STEP: f64 = 1e-3;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn written() -> (PathBuf, Group) {
    let path = root().join("build/lib/tt/alcurve_tt.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (make lib writes it first)", path.display()));
    let library = parse_liberty(&text).unwrap_or_else(|e| panic!("{}: {e:#}", path.display()));
    (path, library)
}

fn value(group: &Group, name: &str, at: &str) -> f64 {
    let text = group.simple(name).unwrap_or_else(|| panic!("{at}: no {name}"));
    text.parse().unwrap_or_else(|_| panic!("{at}: {name} '{text}' is not a number"))
}

fn pin_limit(library: &Group, cell: &str, pin: &str, name: &str) -> f64 {
    let group = library.cell_pin(cell, pin).unwrap_or_else(|e| panic!("{e}"));
    value(group, name, &format!("{cell} {pin}"))
}

// OpenSTA reports

#[derive(Debug, Clone, PartialEq)]
struct Row {
    check: String,
    pin: String,
    limit: f64,
    value: f64,
    violated: bool,
}

/// The worst pin of each check and every violator, as limits.tcl prints them.
struct Report {
    worst: Vec<Row>,
    violators: Vec<Row>,
    text: String,
}

impl Report {
    fn worst(&self, check: &str) -> &Row {
        let rows: Vec<&Row> = self.worst.iter().filter(|r| r.check == check).collect();
        assert_eq!(rows.len(), 1, "one worst {check} row expected:\n{}", self.text);
        rows[0]
    }
}

/// Rows under the section titles; any other line fails.
fn rows(text: &str) -> Vec<Row> {
    let mut check: Option<&str> = None;
    let mut list = Vec::new();
    for line in text.lines().map(str::trim).filter(|l| !l.is_empty()) {
        if line == "max slew" || line == "max capacitance" {
            check = Some(line);
            continue;
        }
        if line.starts_with("Pin ") || line.chars().all(|c| c == '-') {
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let (Some(check), [pin, limit, value, _slack, status]) = (check, words.as_slice()) else {
            panic!("not a check row: '{line}'");
        };
        let number = |word: &str| word.parse::<f64>().unwrap_or_else(|_| panic!("not a number in '{line}'"));
        let violated = match *status {
            "(VIOLATED)" => true,
            "(MET)" => false,
            _ => panic!("no status in '{line}'"),
        };
        list.push(Row { check: check.to_string(), pin: pin.to_string(), limit: number(limit), value: number(value), violated });
    }
    list
}

fn parse_report(text: &str) -> Report {
    let between = |from: &str, to: &str| {
        let start = text.find(from).unwrap_or_else(|| panic!("no '{from}' in the OpenSTA output:\n{text}")) + from.len();
        let end = text[start..].find(to).unwrap_or_else(|| panic!("no '{to}' in the OpenSTA output:\n{text}")) + start;
        &text[start..end]
    };
    let worst = rows(between("alcurve worst\n", "alcurve violators\n"));
    let violators = rows(between("alcurve violators\n", "alcurve end"));
    Report { worst, violators, text: text.to_string() }
}

/// limits.tcl on the written library at one slew (ns) and load (pF).
fn run(liberty: &Path, slew: f64, load: f64) -> Report {
    let script = root().join("tests/cases/limits/limits.tcl");
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("ALCURVE_LIB", liberty)
        .env("ALCURVE_SLEW", format!("{slew}"))
        .env("ALCURVE_LOAD", format!("{load}"))
        .output()
        .unwrap_or_else(|e| panic!("sta (OpenSTA) is not on PATH or did not start: {e}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "sta failed:\n{text}");
    let noisy: Vec<&str> = text.lines().filter(|l| l.starts_with("Warning") || l.starts_with("Error")).collect();
    assert!(noisy.is_empty(), "OpenSTA warned:\n{text}");
    parse_report(&text)
}

/// buf_2 A's max_transition, inv_1 Y's max_capacitance and the default.
fn limits(library: &Group) -> (f64, f64, f64) {
    let slew = pin_limit(library, BUF, "A", "max_transition");
    let load = pin_limit(library, INV, "Y", "max_capacitance");
    (slew, load, value(library, "default_max_transition", "library"))
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-6 * b.abs()
}

// the written attributes

/// The last value of a table's index_1 or index_2.
fn last(table: &Group, index: &str, at: &str) -> f64 {
    let args = table.complex(index).unwrap_or_else(|| panic!("{at}: no {index}"));
    let list = numbers(&args.join(",")).unwrap_or_else(|e| panic!("{at}: {index}: {e}"));
    *list.last().unwrap_or_else(|| panic!("{at}: empty {index}"))
}

const TABLES: [&str; 6] = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"];

/// Every table of the timing and internal_power groups of a pin, with the
/// related_pin of its group.
fn pin_tables(pin: &Group) -> Vec<(Option<&str>, &Group)> {
    let mut list = Vec::new();
    for group in pin.groups("timing").chain(pin.groups("internal_power")) {
        for kind in TABLES {
            list.extend(group.groups(kind).map(|t| (group.simple("related_pin"), t)));
        }
    }
    list
}

#[test]
fn every_pin_carries_the_least_end_of_its_grids() {
    let (_, library) = written();
    let mut inputs = Vec::new();
    let mut outputs = 0;
    for cell in library.groups("cell") {
        let name = &cell.args[0];
        let pins: Vec<&Group> = cell.groups("pin").collect();
        for pin in &pins {
            let at = format!("{name} {}", pin.args[0]);
            match pin.simple("direction") {
                Some("input") => {
                    // arcs and power groups related to the pin, and its own power
                    let mut ends: Vec<f64> = pin_tables(pin).iter().map(|(_, t)| last(t, "index_1", &at)).collect();
                    for other in &pins {
                        let related = pin_tables(other).into_iter().filter(|(r, _)| *r == Some(pin.args[0].as_str()));
                        ends.extend(related.map(|(_, t)| last(t, "index_1", &at)));
                    }
                    assert!(pin.simple("max_capacitance").is_none(), "{at}");
                    if ends.is_empty() {
                        assert!(pin.simple("max_transition").is_none(), "{at}: no table, but a limit");
                        continue;
                    }
                    let least = ends.iter().copied().fold(f64::INFINITY, f64::min);
                    assert_eq!(value(pin, "max_transition", &at), least, "{at}");
                    inputs.push(least);
                }
                Some("output") => {
                    let ends: Vec<f64> = pin_tables(pin).iter().map(|(_, t)| last(t, "index_2", &at)).collect();

                    // the slowest transition the output's tables hold
                    let mut slowest: Option<f64> = None;
                    for group in pin.groups("timing") {
                        for table in group.groups("rise_transition").chain(group.groups("fall_transition")) {
                            for row in table.complex("values").unwrap_or_else(|| panic!("{at}: no values")) {
                                for entry in numbers(row).unwrap_or_else(|e| panic!("{at}: values: {e}")) {
                                    slowest = Some(slowest.map_or(entry, |s: f64| s.max(entry)));
                                }
                            }
                        }
                    }
                    match slowest {
                        Some(greatest) => assert_eq!(value(pin, "max_transition", &at), greatest, "{at}"),
                        None => assert!(pin.simple("max_transition").is_none(), "{at}"),
                    }
                    if ends.is_empty() {
                        assert!(pin.simple("max_capacitance").is_none(), "{at}: no table, but a limit");
                        continue;
                    }
                    let least = ends.iter().copied().fold(f64::INFINITY, f64::min);
                    assert_eq!(value(pin, "max_capacitance", &at), least, "{at}");
                    outputs += 1;
                }
                _ => {}
            }
        }
    }
    // cells/ holds 24 inputs and 12 outputs
    assert!(inputs.len() >= 20 && outputs >= 10, "{} inputs and {outputs} outputs with a limit", inputs.len());
    let least = inputs.iter().copied().fold(f64::INFINITY, f64::min);
    assert_eq!(value(&library, "default_max_transition", "library"), least);
}

// OpenSTA on limits.v

#[test]
fn a_slew_just_past_max_transition_is_reported() {
    let (path, library) = written();
    let (slew, load, _) = limits(&library);
    let report = run(&path, slew * (1.0 + STEP), 0.25 * load);
    let worst = report.worst("max slew");
    assert!(worst.pin == "drive/A" && worst.violated && close(worst.limit, slew), "{}", report.text);
    assert!(!report.worst("max capacitance").violated, "{}", report.text);
    let pins: Vec<(&str, &str)> = report.violators.iter().map(|r| (r.check.as_str(), r.pin.as_str())).collect();
    assert_eq!(pins, [("max slew", "drive/A")], "{}", report.text);
}

#[test]
fn a_load_just_past_max_capacitance_is_reported() {
    let (path, library) = written();
    let (slew, load, _) = limits(&library);
    let report = run(&path, slew / 30.0, load * (1.0 + STEP));
    // -violators leaves out a capacitance violation under 1 fF (OpenSTA
    // compares the slack in farads with zero at a tolerance of 1e-15), so
    // the worst-pin report is read here
    let worst = report.worst("max capacitance");
    assert!(worst.pin == "load/Y" && worst.violated && close(worst.limit, load) && close(worst.value, load * (1.0 + STEP)), "{}", report.text);
}

#[test]
fn just_inside_both_limits_nothing_is_reported() {
    let (path, library) = written();
    let (slew, load, _) = limits(&library);
    let report = run(&path, slew * (1.0 - STEP), load * (1.0 - STEP));
    let slew_row = report.worst("max slew");
    let load_row = report.worst("max capacitance");
    assert!(load_row.pin == "load/Y" && close(load_row.limit, load) && !load_row.violated, "{}", report.text);
    assert!(!slew_row.violated, "{}", report.text);
    assert!(report.violators.is_empty(), "{}", report.text);
}

/// The case of the issue: a 3 ns slew and a 1 pF load.
#[test]
fn three_ns_and_one_pf_report_three_violations() {
    let (path, library) = written();
    let (slew, load, _) = limits(&library);
    let output_slew = pin_limit(&library, INV, "Y", "max_transition");
    let report = run(&path, 3.0, 1.0);
    let mut found: Vec<(String, String, bool)> = report
        .violators
        .iter()
        .map(|r| {
            let limit = match (r.check.as_str(), r.pin.as_str()) {
                ("max slew", "drive/A") => slew,
                ("max slew", "load/Y") => output_slew,
                _ => load,
            };
            (r.check.clone(), r.pin.clone(), close(r.limit, limit))
        })
        .collect();
    found.sort();
    let expected = [("max capacitance", "load/Y"), ("max slew", "drive/A"), ("max slew", "load/Y")].map(|(c, p)| (c.to_string(), p.to_string(), true));
    assert_eq!(found, expected, "{}", report.text);
}

// the report reader

#[test]
fn a_garbled_report_fails() {
    let good = "alcurve worst\nmax slew\n\nPin  Limit  Slew  Slack\n-----\ndrive/A  1.5  1.6  -0.1 (VIOLATED)\nalcurve violators\nalcurve end\n";
    let report = parse_report(good);
    assert_eq!(report.worst.len(), 1);
    assert!(report.violators.is_empty());
    for bad in [
        good.replace("alcurve end", ""),
        good.replace("alcurve violators\n", ""),
        good.replace("(VIOLATED)", "(LATE)"),
        good.replace("1.6", "x1.6"),
        good.replace("max slew\n", ""),
        good.replace("-0.1 (VIOLATED)", "(VIOLATED)"),
    ] {
        assert!(std::panic::catch_unwind(|| parse_report(&bad)).is_err(), "{bad}");
    }
}
