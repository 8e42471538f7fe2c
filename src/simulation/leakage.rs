// ---------------------------------------------------------------------------
// leakage.rs: leakage runs, their deck blocks and LEAKAGE lines
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::data::cells::CellDesc;
use crate::data::raw::LeakageState;
use crate::simulation::deck::{self, PHASE_SECONDS, Setup};
use crate::simulation::measure::number;

pub const LEAKAGE_TEMPLATE: &str = include_str!("../../templates/leakage.sp");

// settling, averaging window and step bound after the last phase.
// Nodes between two off transistors of a stack charge through leakage alone
// and take some hundred microseconds to come to rest; until then their
// charging current is part of the supply current.
pub const SETTLE_SECONDS: f64 = 1e-3;
pub const WINDOW_SECONDS: f64 = 1e-3;
pub const TMAX_SECONDS: f64 = 10e-6;

// ngspice puts gmin across every junction. At its default of 1e-12 S a
// reverse-biased junction carries 1.8 pA, about what a whole flop leaks, so
// the runs lower it and give the session its own value back after each.
pub const GMIN: f64 = 1e-18;
const NGSPICE_GMIN: &str = "1e-12";

/// An input or output within this share of VDD of a rail is at that rail.
pub const RAIL_FRACTION: f64 = 0.1;

/// When the supply currents are averaged, from the last phase.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub settle: f64,
    pub window: f64,
    pub tmax: f64,
}

impl Window {
    pub const STANDARD: Window = Window { settle: SETTLE_SECONDS, window: WINDOW_SECONDS, tmax: TMAX_SECONDS };
}

/// One leakage run: a stored recipe, then every input set to its vector.
#[derive(Debug, Clone, PartialEq)]
pub struct LeakageRun {
    /// the run's number, echoed as `state`
    pub state: usize,
    /// the stored recipe's number in the cell file
    pub store: usize,
    /// every input's level, in the cell's order
    pub vector: Vec<(String, u8)>,
    pub outputs: Vec<String>,
    pub phases: Vec<BTreeMap<String, u8>>,
}

impl LeakageRun {
    fn label(&self, cell: &str) -> String {
        let vector = self.vector.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ");
        format!("{cell} leakage state {} (store {}, {vector})", self.state, self.store)
    }
}

/// What one LEAKAGE line gave.
#[derive(Debug, Clone, PartialEq)]
pub struct Reading {
    pub state: usize,
    pub when: String,
    pub outputs: BTreeMap<String, f64>,
    pub vpwr: f64,
    pub vpb: f64,
}

/// Every stored recipe times every input vector. Vectors count up in
/// binary over the cell's inputs, the first input the most significant.
pub fn runs(cell: &CellDesc) -> Result<Vec<LeakageRun>> {
    let Some(leakage) = &cell.leakage else { return Ok(Vec::new()) };
    let count = cell.inputs.len();
    let mut runs = Vec::new();
    for (store, recipe) in leakage.store.iter().enumerate() {
        for code in 0..1usize << count {
            let vector: Vec<(String, u8)> =
                cell.inputs.iter().enumerate().map(|(k, pin)| (pin.clone(), ((code >> (count - 1 - k)) & 1) as u8)).collect();
            let mut phases = recipe.clone();
            for pin in &leakage.order {
                let level = vector
                    .iter()
                    .find(|(p, _)| p == pin)
                    .map(|(_, l)| *l)
                    .with_context(|| format!("{} leakage: order names {pin}, not an input", cell.cell))?;
                phases.push(BTreeMap::from([(pin.clone(), level)]));
            }
            runs.push(LeakageRun { state: runs.len(), store, vector, outputs: cell.outputs.clone(), phases });
        }
    }
    Ok(runs)
}

/// gmin of the session's own options, else ngspice's default.
fn session_gmin(options: &str) -> String {
    options
        .split_whitespace()
        .find_map(|word| word.to_ascii_lowercase().strip_prefix("gmin=").map(str::to_string))
        .unwrap_or_else(|| NGSPICE_GMIN.to_string())
}

/// The deck text of one run.
pub fn block(setup: &Setup, cell: &CellDesc, run: &LeakageRun, window: &Window) -> Result<String> {
    let vdd = setup.header.vdd();
    for supply in ["VPWR", "VPB"] {
        if !setup.ports.iter().any(|p| p == supply) {
            bail!("{}: the subcircuit has no {supply} port", run.label(&cell.cell));
        }
    }
    if !(window.settle > 0.0 && window.window > 0.0 && window.tmax > 0.0) {
        bail!("{}: settle, window and step bound must be above zero", run.label(&cell.cell));
    }
    let from = run.phases.len() as f64 * PHASE_SECONDS + window.settle;
    let to = from + window.window;

    let mut alters = String::new();
    for input in &cell.inputs {
        let (points, _) = deck::phase_points(input, &run.phases, vdd)?;
        writeln!(alters, "alter @v{}[pwl] = [ {} ]", deck::net(input), deck::pwl(&points))?;
    }

    // every pin at the window's end, inputs then outputs
    let mut levels = String::new();
    let mut fields = Vec::new();
    let pins = run.vector.iter().map(|(pin, _)| pin).chain(run.outputs.iter());
    for (k, pin) in pins.enumerate() {
        writeln!(levels, "meas tran v{k} find v({}) at={}", deck::net(pin), deck::seconds(to))?;
        fields.push(format!("{pin}=$&v{k}"));
    }

    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.cell.clone());
    values.insert("state", run.state.to_string());
    values.insert("phases", deck::phases_text(&run.phases));
    values.insert("zero_loads", deck::zero_loads(cell));
    values.insert("alters", alters.trim_end().to_string());
    values.insert("gmin", format!("{GMIN:e}"));
    values.insert("session_gmin", session_gmin(&setup.options));
    values.insert("tstop", deck::seconds(to + 1e-9));
    values.insert("tmax", deck::seconds(window.tmax));
    values.insert("from", deck::seconds(from));
    values.insert("to", deck::seconds(to));
    values.insert("levels", levels.trim_end().to_string());
    values.insert("level_fields", fields.join(" "));
    deck::fill(LEAKAGE_TEMPLATE, &values)
}

/// Every run of the cell and its deck text, in run order.
pub fn blocks(setup: &Setup, cell: &CellDesc, window: &Window) -> Result<(String, Vec<LeakageRun>)> {
    let runs = runs(cell)?;
    let mut text = String::new();
    for run in &runs {
        text.push_str(&block(setup, cell, run, window)?);
    }
    Ok((text, runs))
}

/// A session of the leakage runs alone, for a proof of the window.
pub fn session_deck(setup: &Setup, cell: &CellDesc, window: &Window) -> Result<(String, Vec<LeakageRun>)> {
    let (blocks, runs) = blocks(setup, cell, window)?;
    if runs.is_empty() {
        bail!("{}: the cell file has no [leakage] table", cell.cell);
    }
    let title = format!("alcurve {} leakage {}", cell.cell, setup.header.operating_conditions.name);
    let mut values = deck::head_values(setup, cell, &title)?;
    let loads = cell.outputs.iter().map(|o| format!("cl_{} {} 0 0", deck::net(o), deck::net(o))).collect::<Vec<_>>().join("\n");
    values.insert("loads", loads);
    values.insert("points", blocks.trim_end().to_string());
    Ok((deck::fill(deck::CELL_TEMPLATE, &values)?, runs))
}

/// Name of a LEAKAGE line's run, for messages.
pub fn line_label(cell: &str, f: &BTreeMap<&str, &str>, runs: &[LeakageRun]) -> String {
    match run_of(f, runs) {
        Some(run) => run.label(cell),
        None => format!("{cell} leakage state {}", f.get("state").unwrap_or(&"?")),
    }
}

fn run_of<'a>(f: &BTreeMap<&str, &str>, runs: &'a [LeakageRun]) -> Option<&'a LeakageRun> {
    let state: usize = f.get("state")?.parse().ok()?;
    runs.iter().find(|r| r.state == state)
}

/// `!PIN` or `PIN`
fn literal(pin: &str, level: u8) -> String {
    if level == 1 { pin.to_string() } else { format!("!{pin}") }
}

/// One LEAKAGE line: the supply currents, every input at its vector's rail
/// and every output at a rail, and the `when` they make.
pub fn read_line(f: &BTreeMap<&str, &str>, at: &str, vdd: f64, runs: &[LeakageRun]) -> Result<Reading> {
    let run = run_of(f, runs).with_context(|| format!("{at}: not a leakage run of the deck"))?;

    // i(v) is negative while the source delivers current
    let vpwr = -number(f, "ivpwr", at)?;
    let vpb = -number(f, "ivpb", at)?;
    if vpwr <= 0.0 {
        bail!("{at}: VPWR current {vpwr:e} A is not drawn from the supply");
    }

    let margin = RAIL_FRACTION * vdd;
    let mut literals = Vec::new();
    for (pin, level) in &run.vector {
        let volts = number(f, pin, at)?;
        if (volts - *level as f64 * vdd).abs() > margin {
            bail!("{at}: input {pin} at {volts:.4} V, not within 10 % of its rail");
        }
        literals.push(literal(pin, *level));
    }
    let mut outputs = BTreeMap::new();
    for pin in &run.outputs {
        let volts = number(f, pin, at)?;
        let level = if volts.abs() <= margin {
            0
        } else if (volts - vdd).abs() <= margin {
            1
        } else {
            bail!("{at}: output {pin} at {volts:.4} V, not within 10 % of a rail");
        };
        literals.push(literal(pin, level));
        outputs.insert(pin.clone(), volts);
    }
    Ok(Reading { state: run.state, when: literals.join("&"), outputs, vpwr, vpb })
}

/// Every run's reading, one each, folded by `when`: the first run of a
/// `when` is kept and the others counted.
pub fn states(cell: &str, runs: &[LeakageRun], readings: &[Reading]) -> Result<Vec<LeakageState>> {
    let mut states: Vec<LeakageState> = Vec::new();
    for run in runs {
        let mut found = readings.iter().filter(|r| r.state == run.state);
        let reading = found.next().with_context(|| format!("{}: missing from the log", run.label(cell)))?;
        if found.next().is_some() {
            bail!("{}: more than one line in the log", run.label(cell));
        }
        if let Some(kept) = states.iter_mut().find(|s| s.when == reading.when) {
            kept.runs += 1;
            continue;
        }
        states.push(LeakageState {
            when: reading.when.clone(),
            inputs: run.vector.iter().cloned().collect(),
            outputs: reading.outputs.clone(),
            phases: run.phases.clone(),
            vpwr: reading.vpwr,
            vpb: reading.vpb,
            runs: 1,
        });
    }
    if readings.len() != runs.len() {
        bail!("{cell}: {} leakage lines, {} expected", readings.len(), runs.len());
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::simulation::measure::fields;

    const VDD: f64 = 1.8;

    fn kit_cell(name: &str) -> CellDesc {
        let path = format!("{}/cells/sky130_fd_sc_hd__{name}.toml", env!("CARGO_MANIFEST_DIR"));
        CellDesc::from_file(std::path::Path::new(&path)).unwrap()
    }

    /// dfrtp_4 through the flop's logic: the stored value is captured again
    /// by a rising CLK, and a low RESET_B clears it
    fn dfrtp_line(run: &LeakageRun) -> String {
        let level = |pin: &str| run.vector.iter().find(|(p, _)| p == pin).unwrap().1;
        let q = if level("RESET_B") == 0 { 0 } else { run.store };
        format!(
            "LEAKAGE cell=c state={} ivpwr=-{}e-12 ivpb=-2e-12 CLK={} D={} RESET_B={} Q={}",
            run.state,
            10 + run.state,
            level("CLK") as f64 * VDD,
            level("D") as f64 * VDD,
            level("RESET_B") as f64 * VDD,
            q as f64 * VDD,
        )
    }

    fn read(lines: &[String], runs: &[LeakageRun]) -> Result<Vec<LeakageState>> {
        let mut readings = Vec::new();
        for line in lines {
            let f = fields(line.strip_prefix("LEAKAGE ").unwrap());
            readings.push(read_line(&f, &line_label("c", &f, runs), VDD, runs)?);
        }
        states("c", runs, &readings)
    }

    fn error(lines: &[String], runs: &[LeakageRun]) -> String {
        format!("{:#}", read(lines, runs).expect_err("the lines must be refused"))
    }

    #[test]
    fn dfrtp_runs_and_states() {
        let runs = runs(&kit_cell("dfrtp_4")).unwrap();
        assert_eq!(runs.len(), 16);

        // run 13: stored 1, then CLK = 1, D = 0, RESET_B = 1, one pin a phase
        let run = &runs[13];
        assert_eq!(run.vector, [("CLK".to_string(), 1), ("D".to_string(), 0), ("RESET_B".to_string(), 1)]);
        assert_eq!(run.phases.len(), 6);
        assert_eq!(run.phases[3], BTreeMap::from([("CLK".to_string(), 1)]));
        assert_eq!(run.phases[5], BTreeMap::from([("RESET_B".to_string(), 1)]));

        // the clears of both stored values fall together: 12 states
        let lines: Vec<String> = runs.iter().map(dfrtp_line).collect();
        let states = read(&lines, &runs).unwrap();
        assert_eq!(states.len(), 12);
        let cleared = states.iter().find(|s| s.when == "!CLK&D&!RESET_B&!Q").unwrap();
        assert_eq!(cleared.runs, 2);
        assert_eq!(cleared.phases, runs[2].phases);
        assert!((cleared.vpwr - 12e-12).abs() < 1e-20);
        let held = states.iter().find(|s| s.when == "CLK&!D&RESET_B&Q").unwrap();
        assert_eq!((held.runs, held.inputs["CLK"], held.outputs["Q"]), (1, 1, VDD));
        assert_eq!(states.iter().map(|s| s.runs).sum::<usize>(), 16);
    }

    #[test]
    fn buffer_and_latch_runs() {
        assert_eq!(runs(&kit_cell("buf_2")).unwrap().len(), 2);
        assert_eq!(runs(&kit_cell("dlxtn_1")).unwrap().len(), 8);
        assert_eq!(runs(&kit_cell("sdfxtp_1")).unwrap().len(), 32);

        // the latch opens before D moves
        let run = &runs(&kit_cell("dlxtn_1")).unwrap()[5];
        assert_eq!(run.vector, [("D".to_string(), 0), ("GATE_N".to_string(), 1)]);
        assert_eq!(run.phases[2..], [BTreeMap::from([("GATE_N".to_string(), 1)]), BTreeMap::from([("D".to_string(), 0)])]);
    }

    fn dfrtp_lines() -> (Vec<LeakageRun>, Vec<String>) {
        let runs = runs(&kit_cell("dfrtp_4")).unwrap();
        let lines = runs.iter().map(dfrtp_line).collect();
        (runs, lines)
    }

    fn replace(lines: &mut [String], index: usize, from: &str, to: &str) {
        assert!(lines[index].contains(from), "{from} not in {}", lines[index]);
        lines[index] = lines[index].replace(from, to);
    }

    #[test]
    fn output_at_ten_percent_of_a_rail() {
        // run 5: stored 0, CLK = 1, D = 0, RESET_B = 1, so Q is low
        let (runs, mut lines) = dfrtp_lines();
        replace(&mut lines, 5, "Q=0", "Q=0.18");
        read(&lines, &runs).unwrap();
        replace(&mut lines, 5, "Q=0.18", "Q=0.1801");
        let text = error(&lines, &runs);
        assert!(text.contains("c leakage state 5 (store 0, CLK=1 D=0 RESET_B=1): output Q at 0.1801 V"), "{text}");

        // run 13 holds Q high
        let (runs, mut lines) = dfrtp_lines();
        replace(&mut lines, 13, "Q=1.8", "Q=1.62");
        read(&lines, &runs).unwrap();
        replace(&mut lines, 13, "Q=1.62", "Q=1.6199");
        assert!(error(&lines, &runs).contains("output Q at 1.6199 V"));
    }

    #[test]
    fn input_off_its_rail_fails() {
        let (runs, mut lines) = dfrtp_lines();
        replace(&mut lines, 13, "CLK=1.8", "CLK=1.62");
        read(&lines, &runs).unwrap();
        replace(&mut lines, 13, "CLK=1.62", "CLK=1.6199");
        assert!(error(&lines, &runs).contains("input CLK at 1.6199 V"));
    }

    #[test]
    fn vpwr_current_of_the_wrong_sign_fails() {
        let (runs, mut lines) = dfrtp_lines();
        replace(&mut lines, 3, "ivpwr=-13e-12", "ivpwr=1e-15");
        assert!(error(&lines, &runs).contains("state 3 (store 0, CLK=0 D=1 RESET_B=1): VPWR current"));
        replace(&mut lines, 3, "ivpwr=1e-15", "ivpwr=0");
        assert!(error(&lines, &runs).contains("not drawn"));
        replace(&mut lines, 3, "ivpwr=0", "ivpwr=-1e-15");
        read(&lines, &runs).unwrap();
    }

    #[test]
    fn missing_garbled_or_failed_lines_fail() {
        let (runs, lines) = dfrtp_lines();
        let mut short = lines.clone();
        short.remove(7);
        assert!(error(&short, &runs).contains("c leakage state 7 (store 0, CLK=1 D=1 RESET_B=1): missing from the log"));

        let mut doubled = lines.clone();
        doubled.push(lines[7].clone());
        assert!(error(&doubled, &runs).contains("state 7 (store 0, CLK=1 D=1 RESET_B=1): more than one line"));

        let mut failed = lines.clone();
        replace(&mut failed, 9, "ivpb=-2e-12", "ivpb=");
        assert!(error(&failed, &runs).contains("state 9 (store 1, CLK=0 D=0 RESET_B=1): ivpb failed"));

        let mut garbled = lines.clone();
        replace(&mut garbled, 9, "ivpwr=-19e-12", "ivpwr=-1.9e-1l");
        assert!(error(&garbled, &runs).contains("ivpwr is not a number"));

        let mut no_pin = lines.clone();
        replace(&mut no_pin, 9, " RESET_B=1.8", "");
        assert!(error(&no_pin, &runs).contains("state 9 (store 1, CLK=0 D=0 RESET_B=1): no RESET_B"));

        let mut stranger = lines.clone();
        replace(&mut stranger, 9, "state=9", "state=16");
        assert!(error(&stranger, &runs).contains("c leakage state 16: not a leakage run"));

        let mut unnumbered = lines;
        replace(&mut unnumbered, 9, "state=9", "state=nine");
        assert!(error(&unnumbered, &runs).contains("c leakage state nine: not a leakage run"));
    }

    #[test]
    fn log_with_leakage_lines() {
        let (runs, lines) = dfrtp_lines();
        let log = |lines: &[String]| format!("Circuit: alcurve c tt\n{}\nDONE cell=c\n", lines.join("\n"));
        let read = |text: &str| crate::simulation::measure::read_log(text, "c", "tt", VDD, &[0.5], &[], &[], &[], &runs);
        let raw = read(&log(&lines)).unwrap();
        assert_eq!(raw.leakage.len(), 12);

        // a solver error names the run whose line follows it
        let mut failed = lines.clone();
        failed.insert(4, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09".into());
        let text = format!("{:#}", read(&log(&failed)).unwrap_err());
        assert!(text.contains("c leakage state 4 (store 0, CLK=1 D=0 RESET_B=0): ngspice: line 6"), "{text}");

        let mut short = lines;
        short.pop();
        let text = format!("{:#}", read(&log(&short)).unwrap_err());
        assert!(text.contains("state 15 (store 1, CLK=1 D=1 RESET_B=1): missing from the log"), "{text}");
    }

    #[test]
    fn gmin_of_the_session() {
        assert_eq!(session_gmin("method=gear reltol=1e-4"), "1e-12");
        assert_eq!(session_gmin("method=gear GMIN=1e-13 reltol=1e-4"), "1e-13");
    }
}
