// ---------------------------------------------------------------------------
// power.rs: the mapped design's supply energy in ngspice against report_power
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::data::header::Header;
use crate::data::netlist::Netlist;
use crate::kit::{self, Kit, Subcircuit};
use crate::liberty::read::Written;
use crate::proofs::icarus;
use crate::proofs::paths::{self, Stimulus};
use crate::proofs::sta;
use crate::project::{Settings, Source};
use crate::simulation::deck;
use crate::simulation::design::{self, DeckOptions, DesignDeck, DesignSetup, PortSource, Transient, Waves};
use crate::simulation::measure::{fields, number};
use crate::simulation::ngspice::{self, Session};
use crate::writers::sdf::Environment;

/// Largest error of OpenSTA's total energy: this share of ngspice's.
pub const BOUND_SHARE: f64 = 0.10;

// The window holds this many whole clock cycles, from the start of edge 1's
// ramp to the start of the ramp that edge CYCLES + 1 would have. 20 cycles
// count through a wrap (every bit rises and falls), hold once at the gated
// edge and count on, at a cost of about a minute of one core at the period
// below (56 s to 70 s on 2026-12-21).
pub const CYCLES: usize = 20;

// the enable is low around this edge, as in check paths, so that the clock
// gate's enable moves inside the window and one edge is gated
pub const GATED_EDGE: usize = paths::GATED_EDGE;

// The run's clock period is the SDC's, 10 ns. OpenSTA takes the activity of
// the clock gate's CLK pin from the SDC's clock, not from the VCD, and warns
// where the VCD's clock period differs from the SDC's by more than 10 %, so
// a shorter run would need an SDC of its own; at the SDC's period, leakage
// also keeps its share of the design's energy. The command fails where the
// SDC gives another period.
pub const PERIOD_SECONDS: f64 = 10e-9;

// The step bound. The counter's supply charge over the window moved by
// 0.014 % from 10 ps to 2 ps, and by 0.7 % from 10 ps to 50 ps (2026-12-21,
// the deck of check paths stretched to 10 ns: 69 s, 233 s and 32 s of one
// core). The cell decks cap their bound at 10 ps as well.
pub const TMAX_SECONDS: f64 = 10e-12;

/// The supply port whose energy is measured, one source a cell type.
pub const SUPPLY: &str = "VPWR";

/// The test bench's module; the design is its instance `dut`.
pub const BENCH: &str = "counter_power_tb";
pub const BENCH_TEMPLATE: &str = include_str!("../../templates/power_tb.v");

pub const CSV_HEADER: &str = "design,cell,instances,window_ns,ngspice_fj,sta_fj,sta_internal_fj,sta_switching_fj,sta_leakage_fj,ratio";

// the run folder keeps the hash of its deck and netlist here
const KEY: &str = "key.txt";

/// The measured span, seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub start: f64,
    pub stop: f64,
}

impl Window {
    pub fn length(&self) -> f64 {
        self.stop - self.start
    }
}

/// A figure in whole femtoseconds, for the bench and the VCD.
pub fn femtoseconds(seconds: f64) -> i64 {
    (seconds * 1e15).round() as i64
}

/// Femtoseconds as ns with six decimals.
fn ns_text(fs: i64) -> String {
    format!("{}.{:06}", fs / 1_000_000, fs % 1_000_000)
}

// ---------------------------------------------------------------------------
// ngspice: measures and their log
// ---------------------------------------------------------------------------

/// The control lines that integrate each cell type's supply current over the
/// window and echo it, one `POWER cell=C q=CHARGE` line a type.
pub fn measures(supplies: &BTreeMap<String, String>, window: Window) -> Result<Vec<String>> {
    if !(window.start >= 0.0 && window.stop > window.start) {
        bail!("window {} s to {} s", window.start, window.stop);
    }
    let mut lines = Vec::new();
    for (k, (cell, source)) in supplies.iter().enumerate() {
        lines.push(format!("meas tran q{k} integ i({source}) from={} to={}", deck::seconds(window.start), deck::seconds(window.stop)));
        lines.push(format!("echo \"POWER cell={cell} q=$&q{k}\""));
    }
    if lines.is_empty() {
        bail!("no supply source to measure");
    }
    Ok(lines)
}

/// Energy drawn from each cell type's supply over the window, joules, from
/// the run's log: the charge the source delivered times VDD. A missing,
/// failed or garbled figure, a charge that the supply did not deliver, an
/// ngspice error line or a missing end fails, naming what failed.
pub fn read_energies(log: &str, design: &str, supplies: &BTreeMap<String, String>, vdd: f64) -> Result<BTreeMap<String, f64>> {
    let mut out = BTreeMap::new();
    for (number_of_line, line) in log.lines().enumerate() {
        let Some(rest) = line.trim().strip_prefix("POWER ") else { continue };
        let at = format!("log line {}", number_of_line + 1);
        let f = fields(rest);
        let cell = *f.get("cell").with_context(|| format!("{at}: '{line}' names no cell"))?;
        let source = supplies.get(cell).with_context(|| format!("{at}: cell {cell} has no supply source in the deck"))?;
        let what = format!("{at}: the charge drawn from {source} ({cell})");
        let q = match number(&f, "q", &what) {
            Ok(q) => q,
            Err(_) if f.get("q").is_some_and(|q| q.is_empty()) => bail!("{what}: its measure failed"),
            Err(error) => return Err(error),
        };
        if q.is_nan() || q >= 0.0 {
            bail!("{what}: {q:e} C, where a supply delivers a negative current");
        }
        if out.insert(cell.to_string(), -q * vdd).is_some() {
            bail!("{at}: cell {cell} measured twice");
        }
    }
    for (cell, source) in supplies {
        if !out.contains_key(cell) {
            bail!("no figure of the charge drawn from {source} ({cell})");
        }
    }
    paths::check_log(log, design)?;
    Ok(out)
}

/// The power run's stimulus: the check paths stimulus over CYCLES edges at
/// PERIOD_SECONDS, its ramps at the SDC's input slew.
pub fn stimulus(clock: &str, header: &Header, environment: &Environment) -> Stimulus {
    Stimulus {
        clock: clock.to_string(),
        period: PERIOD_SECONDS,
        ramp_rise: header.ramp_seconds(environment.input_slew, true),
        ramp_fall: header.ramp_seconds(environment.input_slew, false),
        vdd: header.vdd(),
        edges: CYCLES,
        gated_edge: GATED_EDGE,
    }
}

/// Whole cycles after the reset: from the start of edge 1's ramp to the
/// start of the ramp that edge CYCLES + 1 would have.
pub fn window(stimulus: &Stimulus) -> Window {
    Window { start: stimulus.edge_start(1), stop: stimulus.edge_start(stimulus.edges + 1) }
}

/// The design deck with one SUPPLY source a cell type, every net probed, and
/// each source's charge integrated over the window.
pub fn energy_deck(
    setup: &DesignSetup,
    netlist: &Netlist,
    subcircuits: &BTreeMap<String, Subcircuit>,
    sources: &[PortSource],
    port_load: f64,
    transient: Transient,
    window: Window,
) -> Result<DesignDeck> {
    if window.stop > transient.stop {
        bail!("the window ends at {} s, after the run's {} s", window.stop, transient.stop);
    }
    let mut probes: BTreeSet<String> = netlist.inputs.iter().chain(&netlist.outputs).cloned().collect();
    for instance in &netlist.instances {
        probes.extend(instance.pins.values().cloned());
    }
    let probes: Vec<String> = probes.into_iter().collect();
    let split = DeckOptions { split_supply: Some(SUPPLY.to_string()), control: Vec::new() };
    let draft = design::design_deck_with(setup, netlist, subcircuits, sources, port_load, &probes, transient, &split)?;
    let options = DeckOptions { control: measures(&draft.supplies, window)?, ..split };
    design::design_deck_with(setup, netlist, subcircuits, sources, port_load, &probes, transient, &options)
}

/// Threshold crossings of every probed net in the window, by net.
pub fn ngspice_toggles(waves: &Waves, window: Window, vdd: f64) -> BTreeMap<String, usize> {
    let mut out = BTreeMap::new();
    for (net, volts) in &waves.volts {
        let count = paths::crossings(&waves.time, volts, vdd / 2.0).iter().filter(|(t, _)| *t > window.start && *t <= window.stop).count();
        out.insert(net.clone(), count);
    }
    out
}

// ---------------------------------------------------------------------------
// the bench
// ---------------------------------------------------------------------------

/// Input thresholds, volts.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    pub vdd: f64,
    pub rise: f64,
    pub fall: f64,
}

fn plain(name: &str) -> Result<()> {
    let mut chars = name.chars();
    if !chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_') || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("port {name}: the bench drives plain Verilog names only");
    }
    Ok(())
}

/// The level of a breakpoint, which must be a rail.
fn rail(volts: f64, levels: &Thresholds, port: &str) -> Result<bool> {
    if volts.abs() <= 1e-9 {
        Ok(false)
    } else if (volts - levels.vdd).abs() <= 1e-9 {
        Ok(true)
    } else {
        bail!("port {port}: a breakpoint at {volts} V is neither rail")
    }
}

/// A port's level at time zero and its moves, each a time in fs and the new level.
#[derive(Debug, Clone, PartialEq)]
pub struct PortEvents {
    pub port: String,
    pub initial: bool,
    pub moves: Vec<(i64, bool)>,
}

/// Each port's level at time zero and its moves: the time, in fs, at which
/// each ramp between two rails crosses the input threshold of its edge.
pub fn port_events(sources: &[PortSource], levels: &Thresholds) -> Result<Vec<PortEvents>> {
    let mut out = Vec::new();
    for source in sources {
        plain(&source.port)?;
        let first = source.points.first().with_context(|| format!("port {}: no breakpoint", source.port))?;
        let initial = rail(first.1, levels, &source.port)?;
        let mut moves = Vec::new();
        for pair in source.points.windows(2) {
            let ((t0, v0), (t1, v1)) = (pair[0], pair[1]);
            let (from, to) = (rail(v0, levels, &source.port)?, rail(v1, levels, &source.port)?);
            if from == to {
                continue;
            }
            let level = if to { levels.rise } else { levels.fall };
            let at = t0 + (t1 - t0) * (level - v0) / (v1 - v0);
            moves.push((femtoseconds(at), to));
        }
        out.push(PortEvents { port: source.port.clone(), initial, moves });
    }
    Ok(out)
}

fn bit(level: bool) -> &'static str {
    if level { "1'b1" } else { "1'b0" }
}

/// The bench's text from BENCH_TEMPLATE.
pub fn bench_text(netlist: &Netlist, sources: &[PortSource], levels: &Thresholds, window: Window, sdf: &str, vcd: &str) -> Result<String> {
    if sdf.contains(['"', '\\']) || vcd.contains(['"', '\\']) {
        bail!("the SDF {sdf} or the VCD {vcd}: a path with a quote or a backslash");
    }
    let events = port_events(sources, levels)?;
    let mut values = BTreeMap::new();
    let mut regs = String::new();
    let mut initial = String::new();
    let mut lines = String::new();
    let mut connections = Vec::new();
    for PortEvents { port, initial: level, moves } in &events {
        let _ = writeln!(regs, "    reg {port};");
        let _ = writeln!(initial, "        {port} = {};", bit(*level));
        connections.push(format!(".{port}({port})"));
        for (at, to) in moves {
            let _ = writeln!(lines, "    initial #{} {port} = {};", ns_text(*at), bit(*to));
        }
    }
    let (start, stop) = (femtoseconds(window.start), femtoseconds(window.stop));
    values.insert("bench", BENCH.to_string());
    values.insert("module", netlist.module.clone());
    values.insert("regs", regs.trim_end().to_string());
    values.insert("connections", connections.join(", "));
    values.insert("sdf", sdf.to_string());
    values.insert("levels", initial.trim_end().to_string());
    values.insert("events", lines.trim_end().to_string());
    values.insert("window_start", ns_text(start));
    values.insert("window_length", ns_text(stop - start));
    values.insert("vcd", vcd.to_string());
    deck::fill(BENCH_TEMPLATE, &values)
}

// ---------------------------------------------------------------------------
// the VCD
// ---------------------------------------------------------------------------

/// What the VCD holds for the nets of one scope: its first and last time
/// stamps and each net's 0-1 transitions after the first.
#[derive(Debug, Clone, PartialEq)]
pub struct Vcd {
    pub start_fs: i64,
    pub stop_fs: i64,
    pub transitions: BTreeMap<String, usize>,
}

fn timescale_fs(words: &[&str]) -> Result<i64> {
    let text: String = words.concat();
    let split = text.find(|c: char| !c.is_ascii_digit()).with_context(|| format!("$timescale {text}: no unit"))?;
    let count: i64 = text[..split].parse().with_context(|| format!("$timescale {text}"))?;
    let unit = match &text[split..] {
        "fs" => 1,
        "ps" => 1_000,
        "ns" => 1_000_000,
        "us" => 1_000_000_000,
        other => bail!("$timescale unit {other} is not read"),
    };
    Ok(count * unit)
}

/// The words of a VCD statement up to its $end.
fn statement<'t>(words: &mut impl Iterator<Item = &'t str>, what: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    for word in words.by_ref() {
        if word == "$end" {
            return Ok(out);
        }
        out.push(word.to_string());
    }
    bail!("{what} without $end")
}

/// Reads a VCD: the nets declared directly in `scope` (a bus as its bits),
/// their transitions counted after the first time stamp. A net that is x or
/// z after that, a garbled line or a missing scope fails.
pub fn read_vcd(text: &str, scope: &[&str]) -> Result<Vcd> {
    let mut words = text.split_whitespace();
    let mut stack: Vec<String> = Vec::new();
    // each id's variables in the scope, each as its bits from the left
    let mut ids: BTreeMap<String, Vec<Vec<String>>> = BTreeMap::new();
    let mut unit = None;
    let mut seen_scope = false;
    // the header
    loop {
        let word = words.next().context("no $enddefinitions")?;
        match word {
            "$date" | "$version" | "$comment" => {
                statement(&mut words, word)?;
            }
            "$timescale" => {
                let body = statement(&mut words, word)?;
                unit = Some(timescale_fs(&body.iter().map(String::as_str).collect::<Vec<_>>())?);
            }
            "$scope" => {
                let body = statement(&mut words, word)?;
                let [_, name] = &body[..] else { bail!("$scope {}: a kind and a name expected", body.join(" ")) };
                stack.push(name.clone());
                seen_scope |= stack.iter().map(String::as_str).eq(scope.iter().copied());
            }
            "$upscope" => {
                statement(&mut words, word)?;
                stack.pop().context("$upscope at the top")?;
            }
            "$var" => {
                let body = statement(&mut words, word)?;
                if body.len() < 4 || body.len() > 5 {
                    bail!("$var {}: a kind, width, id and name expected", body.join(" "));
                }
                if !stack.iter().map(String::as_str).eq(scope.iter().copied()) {
                    continue;
                }
                let width: usize = body[1].parse().with_context(|| format!("$var {}: width", body.join(" ")))?;
                let name = &body[3];
                let bits = if width == 1 && body.len() == 4 {
                    vec![name.clone()]
                } else {
                    let range = body.get(4).with_context(|| format!("$var {}: a bus without its range", body.join(" ")))?;
                    let inner = range.strip_prefix('[').and_then(|r| r.strip_suffix(']')).with_context(|| format!("$var {}: range", body.join(" ")))?;
                    let (high, low) = inner.split_once(':').with_context(|| format!("$var {}: range", body.join(" ")))?;
                    let (high, low): (i64, i64) = (high.parse()?, low.parse()?);
                    if (high - low).unsigned_abs() as usize + 1 != width {
                        bail!("$var {}: width {width} and range {range}", body.join(" "));
                    }
                    let step = if high >= low { -1 } else { 1 };
                    (0..width as i64).map(|k| format!("{name}[{}]", high + step * k)).collect()
                };
                // integers and reals of a bench are not nets
                if body[0] == "wire" || body[0] == "reg" {
                    ids.entry(body[2].clone()).or_default().push(bits);
                }
            }
            "$enddefinitions" => {
                statement(&mut words, word)?;
                break;
            }
            other => bail!("'{other}' in the VCD header is not read"),
        }
    }
    let unit = unit.context("no $timescale")?;
    if !seen_scope {
        bail!("no scope {}", scope.join("."));
    }
    if ids.is_empty() {
        bail!("scope {}: no net", scope.join("."));
    }

    // the changes
    let mut owned: BTreeMap<String, char> = BTreeMap::new();
    let mut transitions: BTreeMap<String, usize> = ids.values().flatten().flatten().map(|n| (n.clone(), 0)).collect();
    let mut start = None;
    let mut now = None;
    while let Some(word) = words.next() {
        if let Some(time) = word.strip_prefix('#') {
            let time: i64 = time.parse().with_context(|| format!("time stamp '{word}'"))?;
            if now.is_some_and(|n| time < n) {
                bail!("time stamp {word} runs back");
            }
            now = Some(time);
            start.get_or_insert(time);
            continue;
        }
        if matches!(word, "$comment" | "$date" | "$version") {
            statement(&mut words, word)?;
            continue;
        }
        if matches!(word, "$dumpvars" | "$dumpall" | "$dumpon" | "$dumpoff" | "$end") {
            continue;
        }
        let at = now.context("a value change before the first time stamp")?;
        let first = Some(at) == start;
        let (value, id) = if let Some(binary) = word.strip_prefix(['b', 'B']) {
            let id = words.next().with_context(|| format!("'{word}' without its id"))?;
            (binary.to_string(), id)
        } else if word.starts_with(['r', 'R']) {
            words.next().with_context(|| format!("'{word}' without its id"))?;
            continue;
        } else {
            let mut chars = word.chars();
            let value = chars.next().context("an empty word")?;
            if !"01xzXZ".contains(value) {
                bail!("'{word}' is not a value change");
            }
            (value.to_string(), chars.as_str())
        };
        let Some(vars) = ids.get(id) else { continue };
        // a bus value is padded on the left with 0, or with its x or z
        let digits: Vec<char> = value.chars().collect();
        let pad = match digits.first() {
            Some('x' | 'X') => 'x',
            Some('z' | 'Z') => 'z',
            _ => '0',
        };
        for nets in vars {
            let width = nets.len();
            if digits.len() > width {
                bail!("'{word} {id}': {} digits for {width} bits", digits.len());
            }
            let padded = std::iter::repeat_n(pad, width - digits.len()).chain(digits.iter().copied());
            for (net, value) in nets.iter().zip(padded) {
                let value = value.to_ascii_lowercase();
                if value != '0' && value != '1' {
                    bail!("net {net} is {value} at {} ns", ns_text(at * unit));
                }
                let previous = owned.insert(net.clone(), value);
                if !first && previous.is_some_and(|p| p != value) {
                    *transitions.get_mut(net).context("an undeclared net")? += 1;
                }
            }
        }
    }
    let start = start.context("no time stamp")?;
    let stop = now.context("no time stamp")?;
    if let Some(net) = transitions.keys().find(|n| !owned.contains_key(*n)) {
        bail!("net {net} has no value");
    }
    Ok(Vcd { start_fs: start * unit, stop_fs: stop * unit, transitions })
}

// ---------------------------------------------------------------------------
// report_power
// ---------------------------------------------------------------------------

/// One row of report_power, watts.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct PowerRow {
    pub internal: f64,
    pub switching: f64,
    pub leakage: f64,
    pub total: f64,
}

impl PowerRow {
    fn add(&mut self, other: &PowerRow) {
        self.internal += other.internal;
        self.switching += other.switching;
        self.leakage += other.leakage;
        self.total += other.total;
    }
}

/// What power.tcl reports.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    /// pins annotated from the VCD
    pub annotated: usize,
    pub total: PowerRow,
    pub instances: BTreeMap<String, PowerRow>,
}

const GROUPS: [&str; 5] = ["Sequential", "Combinational", "Clock", "Macro", "Pad"];

fn figure(word: &str, at: &str) -> Result<f64> {
    word.parse::<f64>().ok().filter(|v| v.is_finite()).with_context(|| format!("{at}: '{word}' is not a figure"))
}

fn row(words: &[&str], at: &str) -> Result<PowerRow> {
    let [internal, switching, leakage, total] = words else { bail!("{at}: four figures expected") };
    let row = PowerRow { internal: figure(internal, at)?, switching: figure(switching, at)?, leakage: figure(leakage, at)?, total: figure(total, at)? };
    // the printed total is the sum of the printed parts, within print rounding
    let sum = row.internal + row.switching + row.leakage;
    if (sum - row.total).abs() > 2e-6 * row.total.abs().max(sum.abs()) + 1e-18 {
        bail!("{at}: the total {total} is not the sum of its parts ({sum:e})");
    }
    Ok(row)
}

fn percent(word: &str, at: &str) -> Result<f64> {
    let value = word.strip_suffix('%').with_context(|| format!("{at}: '{word}' is not a share"))?;
    figure(value, at)
}

/// The sections of power.tcl's log between its marker lines, each line with
/// its number; every line of a section must be read.
pub fn read_report(log: &str) -> Result<Report> {
    let markers = ["alcurve annotation:", "alcurve power:", "alcurve instances:", "alcurve end"];
    let lines: Vec<(usize, &str)> = log.lines().enumerate().map(|(n, l)| (n + 1, l)).collect();
    let mut at = Vec::new();
    for marker in markers {
        let found: Vec<usize> = lines.iter().filter(|(_, l)| l.trim() == marker).map(|(n, _)| *n).collect();
        let [one] = found[..] else { bail!("'{marker}' {} times in the log, once expected", found.len()) };
        at.push(one);
    }
    if at.windows(2).any(|w| w[1] <= w[0]) {
        bail!("the log's sections are out of order");
    }
    let section = |k: usize| lines[at[k]..at[k + 1] - 1].iter().filter(|(_, l)| !l.trim().is_empty()).copied().collect::<Vec<_>>();
    let dashes = |l: &str| !l.trim().is_empty() && l.trim().chars().all(|c| c == '-');

    // read_vcd's count, before the sections
    let counted: Vec<usize> = lines[..at[0] - 1]
        .iter()
        .filter_map(|(_, l)| l.trim().strip_prefix("Annotated ").and_then(|r| r.strip_suffix(" pin activities.")))
        .map(|n| n.parse::<usize>().with_context(|| format!("read_vcd's count '{n}'")))
        .collect::<Result<_>>()?;
    let [counted] = counted[..] else { bail!("read_vcd reported its annotation {} times, once expected", counted.len()) };

    // report_activity_annotation
    let mut vcd = None;
    let mut unannotated = None;
    let mut pins = Vec::new();
    let mut listing = false;
    for (number, line) in section(0) {
        let where_ = format!("log line {number}");
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            ["vcd", n] if !listing => vcd = Some(n.parse::<usize>().with_context(|| format!("{where_}: '{line}'"))?),
            ["unannotated", n] if !listing => unannotated = Some(n.parse::<usize>().with_context(|| format!("{where_}: '{line}'"))?),
            ["Unannotated", "pins:"] if !listing => listing = true,
            [pin] if listing => pins.push(pin.to_string()),
            _ => bail!("{where_}: '{line}' is not read"),
        }
    }
    let vcd = vcd.context("no count of pins annotated from the VCD")?;
    let unannotated = unannotated.context("no count of pins not annotated")?;
    if !listing {
        bail!("no list of pins not annotated");
    }
    if unannotated != 0 || !pins.is_empty() {
        bail!("{unannotated} pins have no activity from the VCD: {}", pins.join(" "));
    }
    if vcd == 0 || vcd != counted {
        bail!("{vcd} pins annotated from the VCD where read_vcd annotated {counted}");
    }

    // the design
    let mut groups = BTreeSet::new();
    let mut total = None;
    let mut shares = false;
    let mut heads = 0;
    for (number, line) in section(1) {
        let where_ = format!("log line {number}");
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            _ if dashes(line) => {}
            ["Group", "Internal", "Switching", "Leakage", "Total"] if heads == 0 && groups.is_empty() => heads += 1,
            ["Power", "Power", "Power", "Power", "(Watts)"] if heads == 1 && groups.is_empty() => heads += 1,
            [name, ref rest @ .., share] if GROUPS.contains(&name) && rest.len() == 4 && heads == 2 && total.is_none() => {
                row(rest, &where_)?;
                percent(share, &where_)?;
                if !groups.insert(name) {
                    bail!("{where_}: group {name} twice");
                }
            }
            ["Total", ref rest @ .., share] if rest.len() == 4 && heads == 2 && total.is_none() => {
                total = Some(row(rest, &where_)?);
                percent(share, &where_)?;
            }
            [a, b, c] if total.is_some() && !shares => {
                for word in [a, b, c] {
                    percent(word, &where_)?;
                }
                shares = true;
            }
            _ => bail!("{where_}: '{line}' is not read"),
        }
    }
    if groups.len() != GROUPS.len() {
        bail!("report_power: {} of its {} groups", groups.len(), GROUPS.len());
    }
    let total = total.context("report_power: no Total row")?;

    // each instance
    let mut instances = BTreeMap::new();
    let mut heads = 0;
    for (number, line) in section(2) {
        let where_ = format!("log line {number}");
        let words: Vec<&str> = line.split_whitespace().collect();
        match words[..] {
            _ if dashes(line) => {}
            ["Internal", "Switching", "Leakage", "Total"] if heads == 0 && instances.is_empty() => heads += 1,
            ["Power", "Power", "Power", "Power", "(Watts)"] if heads == 1 && instances.is_empty() => heads += 1,
            [ref figures @ .., name] if figures.len() == 4 && heads == 2 => {
                if instances.insert(name.to_string(), row(figures, &where_)?).is_some() {
                    bail!("{where_}: instance {name} twice");
                }
            }
            _ => bail!("{where_}: '{line}' is not read"),
        }
    }
    if instances.is_empty() {
        bail!("report_power -instances: no instance");
    }
    Ok(Report { annotated: vcd, total, instances })
}

/// Each cell type's power in the report, with its instance count; every
/// instance of the netlist once, and the instances' sum equal to the total.
pub fn by_cell(report: &Report, netlist: &Netlist) -> Result<BTreeMap<String, (usize, PowerRow)>> {
    let mut out: BTreeMap<String, (usize, PowerRow)> = BTreeMap::new();
    for instance in &netlist.instances {
        let row = report.instances.get(&instance.name).with_context(|| format!("instance {}: not in report_power -instances", instance.name))?;
        let entry = out.entry(instance.cell.clone()).or_default();
        entry.0 += 1;
        entry.1.add(row);
    }
    if let Some(name) = report.instances.keys().find(|n| !netlist.instances.iter().any(|i| i.name == **n)) {
        bail!("report_power -instances lists {name}, which the netlist lacks");
    }
    let sum: f64 = report.instances.values().map(|r| r.total).sum();
    if (sum - report.total.total).abs() > 1e-5 * report.total.total.abs() + 1e-18 {
        bail!("the instances sum to {sum:e} W where report_power's total is {:e} W", report.total.total);
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// judgement
// ---------------------------------------------------------------------------

/// One cell type, or the whole design, in both runs; joules over the window.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub cell: String,
    pub instances: usize,
    pub ngspice: f64,
    pub sta: PowerRow,
}

impl Figure {
    pub fn ratio(&self) -> f64 {
        self.sta.total / self.ngspice
    }

    pub fn error_pct(&self) -> f64 {
        100.0 * (self.sta.total - self.ngspice) / self.ngspice
    }

    /// Past the bound; the bound itself is within.
    pub fn misses(&self) -> bool {
        let error = self.error_pct().abs();
        error.is_nan() || error > BOUND_SHARE * 100.0
    }

    pub fn line(&self) -> String {
        format!(
            "{} ({} instance{}): ngspice {:.1} fJ, OpenSTA {:.1} fJ (internal {:.1}, switching {:.1}, leakage {:.2}), ratio {:.3} ({:+.2} %)",
            self.cell,
            self.instances,
            if self.instances == 1 { "" } else { "s" },
            self.ngspice * 1e15,
            self.sta.total * 1e15,
            self.sta.internal * 1e15,
            self.sta.switching * 1e15,
            self.sta.leakage * 1e15,
            self.ratio(),
            self.error_pct()
        )
    }
}

/// Each cell type's figures and the total; OpenSTA's power times the window.
pub fn figures(energies: &BTreeMap<String, f64>, sta: &BTreeMap<String, (usize, PowerRow)>, window: Window) -> Result<(Vec<Figure>, Figure)> {
    let mut rows = Vec::new();
    let mut total = Figure { cell: "total".into(), instances: 0, ngspice: 0.0, sta: PowerRow::default() };
    for (cell, (instances, power)) in sta {
        let ngspice = *energies.get(cell).with_context(|| format!("{cell}: no ngspice figure"))?;
        let joules = PowerRow {
            internal: power.internal * window.length(),
            switching: power.switching * window.length(),
            leakage: power.leakage * window.length(),
            total: power.total * window.length(),
        };
        total.instances += instances;
        total.ngspice += ngspice;
        total.sta.add(&joules);
        rows.push(Figure { cell: cell.clone(), instances: *instances, ngspice, sta: joules });
    }
    if let Some(cell) = energies.keys().find(|c| !sta.contains_key(*c)) {
        bail!("{cell}: no OpenSTA figure");
    }
    if total.ngspice.is_nan() || total.ngspice <= 0.0 {
        bail!("ngspice: no energy drawn over the window");
    }
    Ok((rows, total))
}

/// The row furthest from its ngspice figure; the first of equals.
pub fn worst(rows: &[Figure]) -> Option<&Figure> {
    rows.iter().fold(None, |worst: Option<&Figure>, row| match worst {
        Some(w) if w.error_pct().abs() >= row.error_pct().abs() => Some(w),
        _ => Some(row),
    })
}

pub fn csv(design: &str, rows: &[Figure], total: &Figure, window: Window) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for r in rows.iter().chain(std::iter::once(total)) {
        let _ = writeln!(
            out,
            "{design},{},{},{:.3},{:.4},{:.4},{:.4},{:.4},{:.4},{:.5}",
            r.cell,
            r.instances,
            window.length() * 1e9,
            r.ngspice * 1e15,
            r.sta.total * 1e15,
            r.sta.internal * 1e15,
            r.sta.switching * 1e15,
            r.sta.leakage * 1e15,
            r.ratio()
        );
    }
    out
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

/// Files and settings that alcurve check power reads and writes.
pub struct Inputs<'a> {
    pub library: PathBuf,
    pub netlist: PathBuf,
    pub sdc: PathBuf,
    /// the SDF copy without COND, as check icarus reads it
    pub sdf: PathBuf,
    /// the Verilog models of alcurve verilog
    pub models: PathBuf,
    pub scripts: PathBuf,
    /// the run folder: deck, log, waveforms, bench, VCD and OpenSTA's log
    pub run: PathBuf,
    /// the CSV's folder
    pub out: PathBuf,
    pub corner: String,
    pub setup: DesignSetup<'a>,
    /// the subcircuits of the netlist that the characterisation used, by cell
    pub subcircuits: BTreeMap<String, Subcircuit>,
}

/// The command line's defaults under `build`, and the kit's subcircuits.
#[allow(clippy::too_many_arguments)]
pub fn check(kit: &Kit, source: Option<Source>, corner: &kit::Corner, header: &Header, build: &Path, netlist: Option<&Path>, sdf: Option<&Path>, sdc: &Path, out: Option<&Path>) -> Result<()> {
    let settings = Settings::read(Path::new("."), kit, source)?;
    let netlist_path = netlist.map_or_else(|| build.join("counter").join("counter_mapped.v"), Path::to_path_buf);
    let mapped = Netlist::read(&netlist_path)?;
    let mut subcircuits = BTreeMap::new();
    for instance in &mapped.instances {
        if !subcircuits.contains_key(&instance.cell) {
            subcircuits.insert(instance.cell.clone(), settings.subcircuit(&instance.cell)?);
        }
    }
    let name = corner.name;
    let inputs = Inputs {
        library: build.join("lib").join(name).join(format!("alcurve_{name}.lib")),
        netlist: netlist_path,
        sdc: sdc.to_path_buf(),
        sdf: sdf.map_or_else(|| build.join("counter").join("counter_icarus.sdf"), Path::to_path_buf),
        models: build.join("verilog"),
        scripts: PathBuf::from("sta"),
        run: build.join(name).join("power"),
        out: out.map_or_else(|| build.join("check"), Path::to_path_buf),
        corner: name.to_string(),
        setup: DesignSetup {
            header,
            models: kit.models().display().to_string(),
            section: corner.section.to_string(),
            netlist: "netlist.sp".to_string(),
            scale: settings.scale.clone(),
            options: settings.options.clone(),
        },
        subcircuits,
    };
    command(&inputs)
}

/// The run's log: the stored run where its key still holds and its log
/// reads, or a new ngspice session in an emptied run folder.
fn run_ngspice(inputs: &Inputs, deck: &DesignDeck, design: &str, what: &str) -> Result<String> {
    let subcircuits: String = inputs.subcircuits.values().map(|s| s.text.as_str()).collect();
    let key = deck::hash(&[&deck.text, &subcircuits]);
    let key_path = inputs.run.join(KEY);
    let stored = std::fs::read_to_string(&key_path).ok().filter(|k| k.trim() == key);
    let stored_log = stored.and_then(|_| std::fs::read_to_string(inputs.run.join("deck.log")).ok());
    if let Some(log) = stored_log.filter(|log| paths::check_log(log, design).is_ok()) {
        println!("ngspice: the run in {} has the same deck and netlist (key {key}), and is read again", inputs.run.display());
        return Ok(log);
    }
    if inputs.run.exists() {
        std::fs::remove_dir_all(&inputs.run).with_context(|| format!("{}: cannot empty", inputs.run.display()))?;
    }
    std::fs::create_dir_all(&inputs.run).with_context(|| format!("{}: cannot make", inputs.run.display()))?;
    std::fs::write(inputs.run.join(&inputs.setup.netlist), &subcircuits).with_context(|| format!("{}: cannot write the netlist", inputs.run.display()))?;
    println!("ngspice: {what}");
    let session = Session { name: design.to_string(), folder: inputs.run.clone(), deck: deck.text.clone(), points: 0 };
    let log = ngspice::run_session(&session)?;
    paths::check_log(&log, design).with_context(|| inputs.run.display().to_string())?;
    std::fs::write(&key_path, format!("{key}\n")).with_context(|| format!("{}: cannot write", key_path.display()))?;
    Ok(log)
}

/// Icarus runs the bench with the models and the SDF; the VCD's path.
fn run_icarus(inputs: &Inputs, netlist: &Netlist, sources: &[PortSource], levels: &Thresholds, window: Window) -> Result<PathBuf> {
    let models = icarus::model_files(&inputs.models, netlist)?;
    let sdf = std::fs::canonicalize(&inputs.sdf).with_context(|| format!("{}: missing", inputs.sdf.display()))?;
    let sdf_text = sdf.to_str().with_context(|| format!("{}: not UTF-8", sdf.display()))?;
    let vcd_name = format!("{}.vcd", netlist.module);
    let bench_path = inputs.run.join(format!("{BENCH}.v"));
    std::fs::write(&bench_path, bench_text(netlist, sources, levels, window, sdf_text, &vcd_name)?).with_context(|| format!("{}: cannot write", bench_path.display()))?;
    let image = inputs.run.join(format!("{BENCH}.vvp"));
    let vcd = inputs.run.join(&vcd_name);
    let _ = std::fs::remove_file(&image);
    let _ = std::fs::remove_file(&vcd);
    let mut compile = Command::new("iverilog");
    compile.args(["-g2012", "-gspecify", "-s", BENCH, "-o"]).arg(&image).args(&models).arg(&inputs.netlist).arg(&bench_path);
    icarus::run(&mut compile, "iverilog -gspecify", &inputs.run.join("icarus_compile.log"))?;
    let image_name = image.file_name().context("the image's name")?;
    let log = icarus::run(Command::new("vvp").arg("-n").arg(image_name).current_dir(&inputs.run), "vvp", &inputs.run.join("icarus.log"))?;
    let complaints = icarus::sdf_complaints(&log);
    if !complaints.is_empty() {
        bail!("{}: Icarus complained about the SDF:\n  {}", inputs.sdf.display(), complaints.join("\n  "));
    }
    if !log.lines().any(|l| l.starts_with(&format!("{BENCH}: window end at"))) {
        bail!("{}: the bench stopped before the window's end", inputs.run.join("icarus.log").display());
    }
    Ok(vcd)
}

/// OpenSTA's report on the VCD; a missing input, any warning or error, or an
/// unread line fails.
pub fn run_opensta(library: &Path, netlist: &Path, top: &str, sdc: &Path, vcd: &Path, scripts: &Path, log_path: &Path) -> Result<Report> {
    let env = vec![
        ("ALCURVE_LIBERTY", sta::path_text(library)?),
        ("ALCURVE_NETLIST", sta::path_text(netlist)?),
        ("ALCURVE_TOP", top.to_string()),
        ("ALCURVE_SDC", sta::path_text(sdc)?),
        ("ALCURVE_VCD", sta::path_text(vcd).context("the VCD")?),
        ("ALCURVE_SCOPE", format!("{BENCH}/dut")),
    ];
    let (log, success) = sta::run_sta(&scripts.join("power.tcl"), &env, log_path)?;
    sta::finished(&log, success, "power.tcl")?;
    read_report(&log).with_context(|| log_path.display().to_string())
}

/// `alcurve check power`: the design's supply energy over whole cycles in
/// ngspice, against report_power on the VCD of the same stimulus.
pub fn command(inputs: &Inputs) -> Result<()> {
    let header = inputs.setup.header;
    let vdd = header.vdd();
    let written = Written::read(&inputs.library)?;
    let netlist = Netlist::read(&inputs.netlist)?;
    let sdc_text = std::fs::read_to_string(&inputs.sdc).with_context(|| format!("{}: cannot read", inputs.sdc.display()))?;
    let clock = paths::clock_of_sdc(&sdc_text).with_context(|| inputs.sdc.display().to_string())?;
    let environment = Environment::from_sdc(&sdc_text).with_context(|| inputs.sdc.display().to_string())?;
    let time_unit = written.time_unit.si;
    let sdc_period = clock.period * time_unit;
    if (sdc_period - PERIOD_SECONDS).abs() > 1e-6 * PERIOD_SECONDS {
        bail!("{}: the clock period is {} ns where the power run's is {} ns", inputs.sdc.display(), sdc_period * 1e9, PERIOD_SECONDS * 1e9);
    }

    // the run, every net probed
    let stimulus = stimulus(&clock.port, header, &environment);
    let window = window(&stimulus);
    let sources = stimulus.sources(&netlist)?;
    let transient = Transient { stop: stimulus.stop(), tmax: TMAX_SECONDS };
    let port_load = environment.port_load * written.capacitive_load_unit.si;
    let deck = energy_deck(&inputs.setup, &netlist, &inputs.subcircuits, &sources, port_load, transient, window)?;
    let what = format!(
        "{} ({} instances, {} cycles of {} ns, the window from edge 1 to edge {}, step bound {} ps)",
        netlist.module,
        netlist.instances.len(),
        CYCLES + 1,
        PERIOD_SECONDS * 1e9,
        CYCLES + 1,
        TMAX_SECONDS * 1e12
    );
    let log = run_ngspice(inputs, &deck, &netlist.module, &what)?;
    let log_path = inputs.run.join("deck.log");
    let energies = read_energies(&log, &netlist.module, &deck.supplies, vdd).with_context(|| log_path.display().to_string())?;
    let waves_path = inputs.run.join(design::WAVES);
    let waves_text = std::fs::read_to_string(&waves_path).with_context(|| format!("{}: cannot read", waves_path.display()))?;
    let waves = design::read_waves(&waves_text, &deck).with_context(|| waves_path.display().to_string())?;
    let spice_toggles = ngspice_toggles(&waves, window, vdd);

    // Icarus, the same stimulus under the SDF
    let t = &header.thresholds;
    let levels = Thresholds { vdd, rise: t.input_rise / 100.0 * vdd, fall: t.input_fall / 100.0 * vdd };
    let vcd_path = run_icarus(inputs, &netlist, &sources, &levels, window)?;
    let vcd_text = std::fs::read_to_string(&vcd_path).with_context(|| format!("{}: cannot read", vcd_path.display()))?;
    let vcd = read_vcd(&vcd_text, &[BENCH, "dut"]).with_context(|| vcd_path.display().to_string())?;
    if vcd.start_fs != femtoseconds(window.start) || vcd.stop_fs != femtoseconds(window.stop) {
        bail!(
            "{}: spans {} ns to {} ns where the window is {} ns to {} ns",
            vcd_path.display(),
            ns_text(vcd.start_fs),
            ns_text(vcd.stop_fs),
            ns_text(femtoseconds(window.start)),
            ns_text(femtoseconds(window.stop))
        );
    }

    // OpenSTA on the VCD
    let sta_log = inputs.run.join("sta_power.log");
    let report = run_opensta(&inputs.library, &inputs.netlist, &netlist.module, &inputs.sdc, &vcd_path, &inputs.scripts, &sta_log)?;
    let sta_by_cell = by_cell(&report, &netlist).with_context(|| sta_log.display().to_string())?;
    let (rows, total) = figures(&energies, &sta_by_cell, window)?;

    // the report
    let mut text = String::new();
    let _ = writeln!(
        text,
        "window: {CYCLES} cycles of {} ns from {} ns to {} ns, clock {} at the SDC's period, step bound {} ps",
        PERIOD_SECONDS * 1e9,
        window.start * 1e9,
        window.stop * 1e9,
        clock.port,
        TMAX_SECONDS * 1e12
    );
    let _ = writeln!(text, "OpenSTA annotated {} pins from the VCD, every pin of the design", report.annotated);
    let mut same = 0;
    for (net, count) in &spice_toggles {
        match vcd.transitions.get(net) {
            Some(v) if v == count => same += 1,
            Some(v) => {
                let _ = writeln!(text, "toggles of {net} in the window: ngspice {count} threshold crossings, VCD {v} (information)");
            }
            None => {
                let _ = writeln!(text, "toggles of {net} in the window: ngspice {count} threshold crossings, not in the VCD (information)");
            }
        }
    }
    let _ = writeln!(text, "toggles: {same} of {} nets cross their threshold as often in ngspice as they toggle in the VCD", spice_toggles.len());
    for row in &rows {
        let _ = writeln!(text, "type {}", row.line());
    }
    let logic: Vec<&Figure> = rows
        .iter()
        .filter(|r| written.cell(&r.cell).is_ok_and(|c| c.ff.is_none() && c.latch.is_none() && c.statetable.is_none() && c.clock_gating_integrated_cell.is_none()))
        .collect();
    if !logic.is_empty() {
        let mut sum = Figure { cell: format!("logic cells of {} types", logic.len()), instances: 0, ngspice: 0.0, sta: PowerRow::default() };
        for row in &logic {
            sum.instances += row.instances;
            sum.ngspice += row.ngspice;
            sum.sta.add(&row.sta);
        }
        let _ = writeln!(text, "group {} (information)", sum.line());
    }
    if let Some(w) = worst(&rows) {
        let _ = writeln!(text, "worst type (information): {} at {:+.2} %", w.cell, w.error_pct());
    }
    let _ = writeln!(text, "{}, bound {:.0} %", total.line(), BOUND_SHARE * 100.0);

    std::fs::create_dir_all(&inputs.out).with_context(|| format!("{}: cannot make", inputs.out.display()))?;
    let csv_path = inputs.out.join(format!("power_{}.csv", inputs.corner));
    std::fs::write(&csv_path, csv(&netlist.module, &rows, &total, window)).with_context(|| format!("{}: cannot write", csv_path.display()))?;
    let _ = writeln!(
        text,
        "files: {} (deck.sp, netlist.sp, deck.log, waves.txt, key.txt, {BENCH}.v, icarus.log, {}, sta_power.log), {}",
        inputs.run.display(),
        vcd_path.file_name().and_then(|n| n.to_str()).unwrap_or("VCD"),
        csv_path.display()
    );
    print!("{text}");
    if total.misses() {
        println!("FAIL total: OpenSTA {:.1} fJ against ngspice {:.1} fJ, {:+.2} % past the bound of {:.0} %", total.sta.total * 1e15, total.ngspice * 1e15, total.error_pct(), BOUND_SHARE * 100.0);
        bail!("alcurve check power: the total misses");
    }
    println!("alcurve check power: OpenSTA's total within {:.0} % of ngspice ({:+.2} %)", BOUND_SHARE * 100.0, total.error_pct());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::netlist::Instance;

    const LOG: &str = include_str!("../../tests/cases/power/sta_power_log.txt");
    const VCD: &str = include_str!("../../tests/cases/power/counter.vcd");

    fn supplies() -> BTreeMap<String, String> {
        BTreeMap::from([("inv_1".to_string(), "vvpwr_inv_1".to_string()), ("dfrtp_4".to_string(), "vvpwr_dfrtp_4".to_string())])
    }

    const RUN_LOG: &str = "\
Circuit: * alcurve design counter tt_025c_1v80
q0                  =  -1.75279e-12 from=  1.00000e-08 to=  2.10000e-07
POWER cell=dfrtp_4 q=-1.75279E-12
q1                  =  -5.34325e-14 from=  1.00000e-08 to=  2.10000e-07
POWER cell=inv_1 q=-5.34325E-14
DONE design=counter
";

    #[test]
    fn the_log_gives_each_type_vdd_times_its_charge() {
        let energies = read_energies(RUN_LOG, "counter", &supplies(), 1.8).unwrap();
        assert!((energies["dfrtp_4"] - 1.8 * 1.75279e-12).abs() < 1e-24);
        assert!((energies["inv_1"] - 1.8 * 5.34325e-14).abs() < 1e-24);
    }

    #[test]
    fn a_failed_missing_or_garbled_measure_fails_naming_it() {
        let failed = RUN_LOG
            .replace("q1                  =  -5.34325e-14 from=  1.00000e-08 to=  2.10000e-07\n", " meas tran q1 integ i(vvpwr_inv_1) from=1.000000e-8 to=2.100000e-7 failed!\nError: &q1: no such variable.\n")
            .replace("q=-5.34325E-14", "q=");
        let error = format!("{:#}", read_energies(&failed, "counter", &supplies(), 1.8).unwrap_err());
        assert!(error.contains("the charge drawn from vvpwr_inv_1 (inv_1): its measure failed"), "{error}");
        let garbled = RUN_LOG.replace("q=-5.34325E-14", "q=-5.3x325E-14");
        let error = format!("{:#}", read_energies(&garbled, "counter", &supplies(), 1.8).unwrap_err());
        assert!(error.contains("vvpwr_inv_1 (inv_1): q is not a number"), "{error}");
        let missing = RUN_LOG.replace("POWER cell=inv_1 q=-5.34325E-14\n", "");
        let error = format!("{:#}", read_energies(&missing, "counter", &supplies(), 1.8).unwrap_err());
        assert!(error.contains("no figure of the charge drawn from vvpwr_inv_1 (inv_1)"), "{error}");
        let drawn_back = RUN_LOG.replace("q=-5.34325E-14", "q=0");
        let error = format!("{:#}", read_energies(&drawn_back, "counter", &supplies(), 1.8).unwrap_err());
        assert!(error.contains("a supply delivers a negative current"), "{error}");
        let unknown = RUN_LOG.replace("cell=inv_1", "cell=buf_2");
        assert!(format!("{:#}", read_energies(&unknown, "counter", &supplies(), 1.8).unwrap_err()).contains("cell buf_2 has no supply source"));
        let twice = RUN_LOG.replace("DONE", "POWER cell=inv_1 q=-1e-15\nDONE");
        assert!(format!("{:#}", read_energies(&twice, "counter", &supplies(), 1.8).unwrap_err()).contains("cell inv_1 measured twice"));
    }

    const COUNTER_LOG: &str = include_str!("../../tests/cases/power/counter_deck_log.txt");

    fn counter_supplies() -> BTreeMap<String, String> {
        ["dfrtp_4", "dlclkp_1", "inv_1", "nand2_1", "nor2_1", "xor2_1"]
            .iter()
            .map(|c| (format!("sky130_fd_sc_hd__{c}"), format!("vvpwr_sky130_fd_sc_hd__{c}")))
            .collect()
    }

    #[test]
    fn the_counter_run_log_is_read_and_a_failed_measure_in_it_fails() {
        let energies = read_energies(COUNTER_LOG, "counter", &counter_supplies(), 1.8).unwrap();
        assert!((energies["sky130_fd_sc_hd__dfrtp_4"] - 1.8 * 1.75279e-12).abs() < 1e-24);
        let total: f64 = energies.values().sum();
        assert!((total * 1e15 - 4538.08).abs() < 0.01, "{}", total * 1e15);
        let line = "q3                  =  -6.54279e-14 from=  1.00000e-08 to=  2.10000e-07";
        assert!(COUNTER_LOG.contains(line));
        let failed = COUNTER_LOG
            .replace(line, " meas tran q3 integ i(vvpwr_sky130_fd_sc_hd__nand2_1) from=1.000000e-8 to=2.100000e-7 failed!\nError: &q3: no such variable.")
            .replace("q=-6.54279E-14", "q=");
        let error = format!("{:#}", read_energies(&failed, "counter", &counter_supplies(), 1.8).unwrap_err());
        assert!(error.contains("the charge drawn from vvpwr_sky130_fd_sc_hd__nand2_1 (sky130_fd_sc_hd__nand2_1): its measure failed"), "{error}");
        // an error line alone, where the figure was still echoed
        let error_line = COUNTER_LOG.replace(line, &format!("{line}\nError: measure q3 integ: out of interval"));
        let error = format!("{:#}", read_energies(&error_line, "counter", &counter_supplies(), 1.8).unwrap_err());
        assert!(error.contains("ngspice: Error: measure q3 integ: out of interval"), "{error}");
    }

    #[test]
    fn an_ngspice_error_or_a_missing_end_fails() {
        let error_line = RUN_LOG.replace("DONE", "doAnalyses: TRAN:  Timestep too small\nDONE");
        assert!(format!("{:#}", read_energies(&error_line, "counter", &supplies(), 1.8).unwrap_err()).contains("Timestep too small"));
        let short = RUN_LOG.replace("DONE design=counter\n", "");
        assert!(format!("{:#}", read_energies(&short, "counter", &supplies(), 1.8).unwrap_err()).contains("before the end of the deck"));
    }

    #[test]
    fn each_supply_is_integrated_over_the_window() {
        let lines = measures(&supplies(), Window { start: 10e-9, stop: 210e-9 }).unwrap();
        assert_eq!(lines[0], "meas tran q0 integ i(vvpwr_dfrtp_4) from=1.000000e-8 to=2.100000e-7");
        assert_eq!(lines[1], "echo \"POWER cell=dfrtp_4 q=$&q0\"");
        assert_eq!(lines.len(), 4);
        assert!(measures(&supplies(), Window { start: 10e-9, stop: 10e-9 }).is_err());
        assert!(measures(&BTreeMap::new(), Window { start: 0.0, stop: 1e-9 }).is_err());
    }

    fn levels() -> Thresholds {
        Thresholds { vdd: 1.8, rise: 0.9, fall: 0.9 }
    }

    #[test]
    fn each_port_moves_where_its_ramp_crosses_the_threshold() {
        let sources = vec![
            PortSource { port: "clk".into(), points: vec![(0.0, 0.0), (10e-9, 0.0), (10.1e-9, 1.8), (15e-9, 1.8), (15.1e-9, 0.0)] },
            PortSource { port: "en".into(), points: vec![(0.0, 1.8)] },
        ];
        let events = port_events(&sources, &levels()).unwrap();
        assert_eq!(events[0], PortEvents { port: "clk".into(), initial: false, moves: vec![(10_050_000, true), (15_050_000, false)] });
        assert_eq!(events[1], PortEvents { port: "en".into(), initial: true, moves: vec![] });
        let skewed = Thresholds { vdd: 1.8, rise: 0.36, fall: 1.44 };
        let events = port_events(&sources, &skewed).unwrap();
        assert_eq!(events[0].moves, vec![(10_020_000, true), (15_020_000, false)]);
        let off_rail = vec![PortSource { port: "clk".into(), points: vec![(0.0, 0.0), (1e-9, 0.9)] }];
        assert!(format!("{:#}", port_events(&off_rail, &levels()).unwrap_err()).contains("neither rail"));
        let escaped = vec![PortSource { port: "a[0]".into(), points: vec![(0.0, 0.0)] }];
        assert!(port_events(&escaped, &levels()).is_err());
    }

    #[test]
    fn the_bench_drives_each_crossing_and_dumps_the_window() {
        let netlist = Netlist { module: "counter".into(), inputs: vec!["clk".into()], outputs: vec![], instances: vec![] };
        let sources = vec![PortSource { port: "clk".into(), points: vec![(0.0, 0.0), (10e-9, 0.0), (10.1e-9, 1.8)] }];
        let text = bench_text(&netlist, &sources, &levels(), Window { start: 10e-9, stop: 210e-9 }, "/b/c.sdf", "counter.vcd").unwrap();
        assert!(text.contains("module counter_power_tb;"));
        assert!(text.contains("    reg clk;\n"));
        assert!(text.contains("counter dut (.clk(clk));"));
        assert!(text.contains("initial #10.050000 clk = 1'b1;"), "{text}");
        assert!(text.contains("        clk = 1'b0;\n"));
        assert!(text.contains("#10.000000;\n        $dumpfile(\"counter.vcd\");"), "{text}");
        assert!(text.contains("#200.000000 window_end = 1'b1;"));
        assert!(text.contains("$sdf_annotate(\"/b/c.sdf\", counter_power_tb.dut);"));
        assert!(bench_text(&netlist, &sources, &levels(), Window { start: 0.0, stop: 1e-9 }, "a\"b", "c").is_err());
    }

    #[test]
    fn the_vcd_counts_each_net_of_the_design_scope() {
        let vcd = read_vcd(VCD, &[BENCH, "dut"]).unwrap();
        assert_eq!((vcd.start_fs, vcd.stop_fs), (10_000_000, 210_000_000));
        assert_eq!(vcd.transitions["clk"], 40);
        // the clock gate holds edge 17 back
        assert_eq!(vcd.transitions["_07_"], 38);
        assert_eq!(vcd.transitions["q[0]"], 19);
        assert_eq!(vcd.transitions["en"], 2);
        assert_eq!(vcd.transitions["rst_n"], 0);
        assert_eq!(vcd.transitions.len(), 15);
        assert!(format!("{:#}", read_vcd(VCD, &[BENCH, "top"]).unwrap_err()).contains("no scope counter_power_tb.top"));
    }

    #[test]
    fn an_unknown_value_or_a_garbled_vcd_fails() {
        let x_late = VCD.replacen("#20041667\n1!", "#20041667\nx!", 1);
        assert!(x_late != VCD, "no clock edge at 20.041667 ns in the case");
        assert!(format!("{:#}", read_vcd(&x_late, &[BENCH, "dut"]).unwrap_err()).contains("net clk is x at 20.041667 ns"));
        let garbled = VCD.replacen("#20041667\n1!", "#20041667\n7!", 1);
        assert!(format!("{:#}", read_vcd(&garbled, &[BENCH, "dut"]).unwrap_err()).contains("'7!' is not a value change"));
        let back = VCD.replacen("#20041667", "#041667", 1);
        assert!(format!("{:#}", read_vcd(&back, &[BENCH, "dut"]).unwrap_err()).contains("runs back"));
        // a bus in bits, two names on one id, a net of another scope left out
        let small = "$timescale 1ps $end\n$scope module t $end\n$var wire 2 ! b [1:0] $end\n$var wire 1 \" a $end\n$var wire 1 \" c $end\n\
                     $scope module u $end\n$var wire 1 # d $end\n$upscope $end\n$upscope $end\n$enddefinitions $end\n#0\nb10 !\n0\"\n0#\n#5\nb1 !\n1\"\n1#\n#9\n";
        let vcd = read_vcd(small, &["t"]).unwrap();
        assert_eq!(vcd.transitions, BTreeMap::from([("a".to_string(), 1), ("b[0]".to_string(), 1), ("b[1]".to_string(), 1), ("c".to_string(), 1)]));
        assert_eq!((vcd.start_fs, vcd.stop_fs), (0, 9_000));
        assert!(read_vcd("$timescale 1ps $end\n", &["t"]).is_err());
        assert!(read_vcd("", &["t"]).is_err());
    }

    fn counter() -> Netlist {
        let cells = [
            ("_08_", "inv_1"),
            ("_09_", "inv_1"),
            ("_10_", "nand2_1"),
            ("_11_", "nor2_1"),
            ("_12_", "xor2_1"),
            ("_13_", "xor2_1"),
            ("_14_", "xor2_1"),
            ("_15_", "dlclkp_1"),
            ("_16_", "dfrtp_4"),
            ("_17_", "dfrtp_4"),
            ("_18_", "dfrtp_4"),
            ("_19_", "dfrtp_4"),
        ];
        Netlist {
            module: "counter".into(),
            inputs: vec!["clk".into(), "rst_n".into(), "en".into()],
            outputs: vec![],
            instances: cells.iter().map(|(name, cell)| Instance { name: name.to_string(), cell: cell.to_string(), pins: BTreeMap::new() }).collect(),
        }
    }

    #[test]
    fn the_report_is_read_line_by_line() {
        let report = read_report(LOG).unwrap();
        assert_eq!(report.annotated, 45);
        assert_eq!(report.total.total, 2.160159e-05);
        assert_eq!(report.instances.len(), 12);
        assert_eq!(report.instances["_15_"].switching, 1.638652e-06);
        let cells = by_cell(&report, &counter()).unwrap();
        assert_eq!(cells["dfrtp_4"].0, 4);
        assert!((cells["dfrtp_4"].1.total - (6.084354e-06 + 3.535051e-06 + 2.607661e-06 + 2.099437e-06)).abs() < 1e-15);
    }

    #[test]
    fn a_garbled_or_unread_report_line_fails() {
        for (from, to, says) in [
            ("Total                1.515964e-05", "Total                1.51x964e-05", "is not a figure"),
            (" 2.598889e-06 1.638652e-06 1.014473e-11 4.237550e-06 _15_", " 2.598889e-06 1.638652e-06 4.237550e-06 _15_", "is not read"),
            ("Clock                2.598889e-06", "Clock gating         2.598889e-06", "is not read"),
            (" 4.089751e-06 1.994581e-06 2.255075e-11 6.084354e-06 _16_", " 4.089751e-06 1.994581e-06 2.255075e-11 7.084354e-06 _16_", "is not the sum of its parts"),
            ("Pad                  0.000000e+00", "Pads                 0.000000e+00", "is not read"),
            ("unannotated     0\n", "unannotated     1\n", "1 pins have no activity from the VCD"),
            ("Unannotated pins:\n", "Unannotated pins:\n _16_/D\n", "_16_/D"),
            ("vcd            45", "vcd            44", "where read_vcd annotated 45"),
            ("alcurve end\n", "", "'alcurve end' 0 times"),
            ("alcurve instances:\n", "alcurve instances:\nnote: something\n", "'note: something' is not read"),
            ("Annotated 45 pin activities.\n", "", "annotation 0 times"),
        ] {
            let garbled = LOG.replacen(from, to, 1);
            assert!(garbled != LOG, "{from}: not in the case");
            let error = format!("{:#}", read_report(&garbled).unwrap_err());
            assert!(error.contains(says), "{from}: {error}");
        }
        let missing_group = LOG.replacen("Macro                0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%\n", "", 1);
        assert!(format!("{:#}", read_report(&missing_group).unwrap_err()).contains("4 of its 5 groups"));
    }

    #[test]
    fn every_instance_once_and_their_sum_the_total() {
        let report = read_report(LOG).unwrap();
        let mut short = counter();
        short.instances.retain(|i| i.name != "_13_");
        assert!(format!("{:#}", by_cell(&report, &short).unwrap_err()).contains("lists _13_, which the netlist lacks"));
        let mut long = counter();
        long.instances.push(Instance { name: "_20_".into(), cell: "inv_1".into(), pins: BTreeMap::new() });
        assert!(format!("{:#}", by_cell(&report, &long).unwrap_err()).contains("instance _20_: not in report_power"));
        let off = read_report(&LOG.replacen("Total                1.515964e-05 6.441844e-06 1.141017e-10 2.160159e-05", "Total                1.615964e-05 6.441844e-06 1.141017e-10 2.260159e-05", 1)).unwrap();
        assert!(format!("{:#}", by_cell(&off, &counter()).unwrap_err()).contains("the instances sum to"));
    }

    fn figure(cell: &str, ngspice_fj: f64, sta_fj: f64) -> Figure {
        Figure { cell: cell.into(), instances: 1, ngspice: ngspice_fj * 1e-15, sta: PowerRow { internal: sta_fj * 1e-15, switching: 0.0, leakage: 0.0, total: sta_fj * 1e-15 } }
    }

    #[test]
    fn ten_percent_of_the_ngspice_total_is_the_bound_on_either_side() {
        assert!(!figure("total", 1000.0, 1099.9).misses());
        assert!(figure("total", 1000.0, 1100.1).misses());
        assert!(!figure("total", 1000.0, 900.1).misses());
        assert!(figure("total", 1000.0, 899.9).misses());
        assert!(!figure("total", 1000.0, 1000.0).misses());
        assert!((figure("total", 4000.0, 3600.0).ratio() - 0.9).abs() < 1e-12);
        assert!((figure("total", 4000.0, 3600.0).error_pct() + 10.0).abs() < 1e-9);
    }

    #[test]
    fn power_over_the_window_is_energy_and_the_total_sums_the_types() {
        let energies = BTreeMap::from([("a".to_string(), 300e-15), ("b".to_string(), 100e-15)]);
        let power = |w: f64| PowerRow { internal: w, switching: 0.0, leakage: 0.0, total: w };
        let sta = BTreeMap::from([("a".to_string(), (2, power(1.5e-6))), ("b".to_string(), (1, power(0.4e-6)))]);
        let window = Window { start: 10e-9, stop: 210e-9 };
        let (rows, total) = figures(&energies, &sta, window).unwrap();
        assert!((rows[0].sta.total - 300e-15).abs() < 1e-21);
        assert!((rows[1].sta.total - 80e-15).abs() < 1e-21);
        assert_eq!(total.instances, 3);
        assert!((total.ratio() - 380.0 / 400.0).abs() < 1e-12);
        let text = csv("counter", &rows, &total, window);
        let lines: Vec<&str> = text.lines().collect();
        assert_eq!(lines[0], CSV_HEADER);
        assert_eq!(lines[2], "counter,b,1,200.000,100.0000,80.0000,80.0000,0.0000,0.0000,0.80000");
        assert_eq!(lines[3], "counter,total,3,200.000,400.0000,380.0000,380.0000,0.0000,0.0000,0.95000");
        let lacking = BTreeMap::from([("a".to_string(), (2, power(1.5e-6)))]);
        assert!(format!("{:#}", figures(&energies, &lacking, window).unwrap_err()).contains("b: no OpenSTA figure"));
    }

    #[test]
    fn the_worst_type_is_found_in_either_order() {
        let small = figure("a", 1000.0, 1050.0);
        let large = figure("b", 100.0, 70.0);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().cell, "b");
        assert_eq!(worst(&[large, small]).unwrap().cell, "b");
        assert!(worst(&[]).is_none());
    }
}
