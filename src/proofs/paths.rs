// ---------------------------------------------------------------------------
// paths.rs: timed paths of a mapped design against ngspice
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::PathBuf;

use anyhow::{Context, Result, bail};

use crate::data::interp;
use crate::data::logic::Expr;
use crate::data::model::{Cell, Direction};
use crate::data::netlist::Netlist;
use crate::kit::Subcircuit;
use crate::liberty::read::Written;
use crate::proofs::sta;
use crate::simulation::deck;
use crate::simulation::design::{self, DesignSetup, PortSource, Transient, Waves};
use crate::simulation::measure::is_error_line;
use crate::simulation::ngspice::{self, Session};
use crate::writers::sdf::{self, Edge, Environment};

/// Largest error of an OpenSTA arrival: this share of the ngspice arrival.
pub const BOUND_SHARE: f64 = 0.10;

pub const CSV_HEADER: &str = "design,endpoint,endpoint_edge,launch,launch_edge,cycle,calculation,ngspice_ps,sta_ps,error_pct";

// a net must lie within this share of VDD of a rail at every clock edge
pub const SETTLED_SHARE: f64 = 0.10;

// a net that leaves its rail by more than this share of VDD and comes back
// within a cycle is a glitch, never an edge
pub const GLITCH_SHARE: f64 = 0.10;

// one flop stage against its written table: the unseen-point bound
pub const STAGE_SHARE: f64 = 0.05;
pub const STAGE_FLOOR_PS: f64 = 2.0;

// The design run keeps one step bound throughout. 2 ps is under a 40th of
// every transition of the counter (the fastest, 15.6 ps of inv_1, excepted).
pub const TMAX_SECONDS: f64 = 2e-12;

// The run's clock period is a quarter of the SDC's. Every net of the counter
// settles within 0.7 ns of its clock edge, and an unconstrained arrival does
// not depend on the period, while the run's cost grows with its length.
pub const PERIOD_SECONDS: f64 = 2.5e-9;

// the counter's stimulus: reset during the first cycle, 16 counting edges
// (every bit rises and falls), edge 17 gated by the enable, edge 18 counting
pub const RESET_PORT: &str = "rst_n";
pub const ENABLE_PORT: &str = "en";
pub const EDGES: usize = 18;
pub const GATED_EDGE: usize = 17;

// the run folder keeps the hash of its deck and netlist here
const KEY: &str = "key.txt";

// ---------------------------------------------------------------------------
// clock and stimulus
// ---------------------------------------------------------------------------

/// The clock of an SDC: its port and period in library time units.
#[derive(Debug, Clone, PartialEq)]
pub struct Clock {
    pub port: String,
    pub period: f64,
}

/// Reads the one `create_clock ... -period P [get_ports NAME]` of an SDC.
pub fn clock_of_sdc(text: &str) -> Result<Clock> {
    let mut clock = None;
    for (number, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        let words: Vec<&str> = line.split_whitespace().collect();
        if words.first() != Some(&"create_clock") {
            continue;
        }
        let at = format!("line {}", number + 1);
        let period = words
            .iter()
            .position(|w| *w == "-period")
            .and_then(|k| words.get(k + 1))
            .with_context(|| format!("{at}: create_clock without -period"))?;
        let period: f64 = period.parse().ok().filter(|p: &f64| p.is_finite() && *p > 0.0).with_context(|| format!("{at}: period '{period}' is not a figure"))?;
        let port = words
            .iter()
            .position(|w| *w == "[get_ports")
            .and_then(|k| words.get(k + 1))
            .map(|w| w.trim_end_matches(']').to_string())
            .filter(|w| !w.is_empty())
            .with_context(|| format!("{at}: create_clock is read only on [get_ports NAME]"))?;
        if clock.replace(Clock { port, period }).is_some() {
            bail!("{at}: a second create_clock");
        }
    }
    clock.context("no create_clock")
}

/// Fixed stimulus of the counter, in seconds and volts: `edges` rising
/// clock edges, the one numbered `gated_edge` with the enable low.
#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub clock: String,
    pub period: f64,
    pub ramp_rise: f64,
    pub ramp_fall: f64,
    pub vdd: f64,
    pub edges: usize,
    pub gated_edge: usize,
}

/// PWL of a level that starts at `initial` and ramps to each new level at
/// its start time.
fn steps(initial: f64, changes: &[(f64, f64, f64)]) -> Vec<(f64, f64)> {
    let mut points = vec![(0.0, initial)];
    let mut level = initial;
    for &(start, to, ramp) in changes {
        points.push((start, level));
        points.push((start + ramp, to));
        level = to;
    }
    points
}

impl Stimulus {
    /// Start of the ramp of rising clock edge k, from 1.
    pub fn edge_start(&self, k: usize) -> f64 {
        k as f64 * self.period
    }

    /// One cycle after the last edge.
    pub fn stop(&self) -> f64 {
        self.edge_start(self.edges + 1)
    }

    /// Clock edges at whole periods, the reset released and the enable
    /// moved in the middle of a low clock phase.
    pub fn sources(&self, netlist: &Netlist) -> Result<Vec<PortSource>> {
        let period = self.period;
        let high = self.vdd;
        let mut clock = Vec::new();
        if self.gated_edge < 1 || self.gated_edge >= self.edges {
            bail!("gated edge {} of {} edges: an edge after it must count", self.gated_edge, self.edges);
        }
        for k in 1..=self.edges {
            clock.push((self.edge_start(k), high, self.ramp_rise));
            clock.push((self.edge_start(k) + period / 2.0, 0.0, self.ramp_fall));
        }
        let low_phase = |k: usize| self.edge_start(k) - period / 4.0;
        let mut sources = Vec::new();
        for port in &netlist.inputs {
            let points = if *port == self.clock {
                steps(0.0, &clock)
            } else if port == RESET_PORT {
                steps(0.0, &[(low_phase(1), high, self.ramp_rise)])
            } else if port == ENABLE_PORT {
                steps(high, &[(low_phase(self.gated_edge), 0.0, self.ramp_fall), (low_phase(self.gated_edge + 1), high, self.ramp_rise)])
            } else {
                bail!("input port {port}: the stimulus drives only {}, {RESET_PORT} and {ENABLE_PORT}", self.clock);
            };
            sources.push(PortSource { port: port.clone(), points });
        }
        for port in [&self.clock, &RESET_PORT.to_string(), &ENABLE_PORT.to_string()] {
            if !netlist.inputs.contains(port) {
                bail!("{} has no input port {port}", netlist.module);
            }
        }
        Ok(sources)
    }
}

// ---------------------------------------------------------------------------
// waveforms
// ---------------------------------------------------------------------------

/// Times at which a waveform crosses a level, linear between time points,
/// each with its direction.
pub fn crossings(time: &[f64], volts: &[f64], level: f64) -> Vec<(f64, Edge)> {
    let mut out = Vec::new();
    for k in 1..time.len().min(volts.len()) {
        let (a, b) = (volts[k - 1] >= level, volts[k] >= level);
        if a == b {
            continue;
        }
        let share = (level - volts[k - 1]) / (volts[k] - volts[k - 1]);
        let at = time[k - 1] + share * (time[k] - time[k - 1]);
        out.push((at, if b { Edge::Rise } else { Edge::Fall }));
    }
    out
}

/// The waveform at time t, linear between time points.
pub fn value_at(time: &[f64], volts: &[f64], t: f64) -> f64 {
    let k = time.partition_point(|x| *x < t);
    if k == 0 {
        return volts[0];
    }
    if k >= time.len() {
        return volts[time.len() - 1];
    }
    let share = (t - time[k - 1]) / (time[k] - time[k - 1]);
    volts[k - 1] + share * (volts[k] - volts[k - 1])
}

/// Levels in volts at which edges are timed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub vdd: f64,
    pub input_rise: f64,
    pub output_rise: f64,
    pub output_fall: f64,
    pub slew_lower_rise: f64,
    pub slew_upper_rise: f64,
}

impl Levels {
    fn output(&self, edge: Edge) -> f64 {
        match edge {
            Edge::Rise => self.output_rise,
            Edge::Fall => self.output_fall,
        }
    }
}

/// A net that settled at its other level in a cycle.
#[derive(Debug, Clone, PartialEq)]
pub struct Event {
    pub net: String,
    pub cycle: usize,
    pub edge: Edge,
    /// seconds from the clock port's threshold crossing of the cycle
    pub arrival: f64,
    /// threshold crossings in the cycle; more than one means it moved before it settled
    pub crossings: usize,
}

/// A net that left its level and came back within a cycle.
#[derive(Debug, Clone, PartialEq)]
pub struct Glitch {
    pub net: String,
    pub cycle: usize,
    /// the level it held, high or low
    pub high: bool,
    /// the furthest it went, volts
    pub depth: f64,
    /// seconds from the clock edge at which it passed the glitch level and came back
    pub left: f64,
    pub back: f64,
}

/// Rising crossings of the clock port at the input threshold.
pub fn clock_edges(waves: &Waves, clock: &str, levels: &Levels) -> Result<Vec<f64>> {
    let volts = waves.of(clock)?;
    let edges: Vec<f64> = crossings(&waves.time, volts, levels.input_rise).into_iter().filter(|c| c.1 == Edge::Rise).map(|c| c.0).collect();
    if edges.len() != EDGES {
        bail!("clock port {clock} rises {} times at its threshold where the stimulus has {EDGES} edges", edges.len());
    }
    Ok(edges)
}

/// The level of a net at time t; a net more than SETTLED_SHARE of VDD from
/// both rails fails.
fn settled(waves: &Waves, net: &str, t: f64, levels: &Levels, what: &str) -> Result<bool> {
    let v = value_at(&waves.time, waves.of(net)?, t);
    if v > SETTLED_SHARE * levels.vdd && v < (1.0 - SETTLED_SHARE) * levels.vdd {
        bail!("net {net} is at {v:.3} V {what}: not settled");
    }
    Ok(v > levels.vdd / 2.0)
}

/// Every settled edge and glitch of a net, cycle by cycle: cycle k runs
/// from clock edge k to edge k + 1 (the last to `end`).
pub fn events(waves: &Waves, net: &str, edges: &[f64], end: f64, levels: &Levels) -> Result<(Vec<Event>, Vec<Glitch>)> {
    let volts = waves.of(net)?;
    let mut found = Vec::new();
    let mut glitches = Vec::new();
    for (index, &start) in edges.iter().enumerate() {
        let cycle = index + 1;
        let stop = edges.get(index + 1).copied().unwrap_or(end);
        let before = settled(waves, net, start, levels, &format!("at clock edge {cycle}"))?;
        let after = settled(waves, net, stop, levels, &format!("at the end of cycle {cycle}"))?;
        let inside = |t: &f64| *t >= start && *t < stop;
        if before != after {
            let edge = if after { Edge::Rise } else { Edge::Fall };
            let these: Vec<(f64, Edge)> = crossings(&waves.time, volts, levels.output(edge)).into_iter().filter(|c| inside(&c.0)).collect();
            let last = these.iter().rev().find(|c| c.1 == edge).with_context(|| format!("net {net} cycle {cycle}: no crossing of its threshold"))?;
            found.push(Event { net: net.to_string(), cycle, edge, arrival: last.0 - start, crossings: these.len() });
            continue;
        }

        // the same level at both ends: a glitch where it left its rail
        let (rail, sign) = if before { (levels.vdd, -1.0) } else { (0.0, 1.0) };
        let level = rail + sign * GLITCH_SHARE * levels.vdd;
        let these: Vec<f64> = crossings(&waves.time, volts, level).into_iter().filter(|c| inside(&c.0)).map(|c| c.0).collect();
        if these.is_empty() {
            continue;
        }
        let window = waves.time.iter().zip(volts).filter(|(t, _)| inside(t)).map(|(_, v)| *v);
        let depth = if before { window.fold(f64::INFINITY, f64::min) } else { window.fold(f64::NEG_INFINITY, f64::max) };
        glitches.push(Glitch {
            net: net.to_string(),
            cycle,
            high: before,
            depth,
            left: these[0] - start,
            back: these[these.len() - 1] - start,
        });
    }
    Ok((found, glitches))
}

// ---------------------------------------------------------------------------
// logic of the netlist
// ---------------------------------------------------------------------------

fn is_storage(cell: &Cell) -> bool {
    cell.ff.is_some() || cell.latch.is_some() || cell.statetable.is_some() || cell.clock_gating_integrated_cell.is_some()
}

/// The mapped netlist as logic: each combinational net evaluated from the
/// nets that storage cells and input ports drive.
pub struct Logic<'a> {
    netlist: &'a Netlist,
    /// driver of each net driven by an instance: instance index, cell, pin
    drivers: BTreeMap<&'a str, (usize, &'a Cell, &'a str)>,
}

impl<'a> Logic<'a> {
    pub fn new(netlist: &'a Netlist, written: &'a Written) -> Result<Logic<'a>> {
        let mut drivers = BTreeMap::new();
        for (index, instance) in netlist.instances.iter().enumerate() {
            let cell = written.cell(&instance.cell).with_context(|| format!("instance {}", instance.name))?;
            for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
                let net = instance.pins.get(&pin.name).with_context(|| format!("instance {}: output {} is not connected", instance.name, pin.name))?;
                if drivers.insert(net.as_str(), (index, cell, pin.name.as_str())).is_some() {
                    bail!("net {net} has two drivers");
                }
            }
        }
        Ok(Logic { netlist, drivers })
    }

    /// Whether a net is a source: an input port, or driven by a storage cell.
    pub fn is_source(&self, net: &str) -> Result<bool> {
        if self.netlist.inputs.iter().any(|p| p == net) {
            return Ok(true);
        }
        let (_, cell, _) = self.drivers.get(net).with_context(|| format!("net {net} has no driver"))?;
        Ok(is_storage(cell))
    }

    /// The pin that drives a net, as INSTANCE/PIN, or the port itself.
    pub fn driver(&self, net: &str) -> String {
        match self.drivers.get(net) {
            Some((index, _, pin)) => format!("{}/{pin}", self.netlist.instances[*index].name),
            None => net.to_string(),
        }
    }

    fn gate(&self, net: &str) -> Result<(&'a crate::data::netlist::Instance, Expr)> {
        let (index, cell, pin) = self.drivers[net];
        let instance = &self.netlist.instances[index];
        let function = cell
            .pins
            .iter()
            .find(|p| p.name == pin)
            .and_then(|p| p.function.as_deref())
            .with_context(|| format!("{} {pin}: no function", cell.name))?;
        Ok((instance, Expr::parse(function).with_context(|| format!("{} {pin}", cell.name))?))
    }

    /// The sources in a net's fan-in, through combinational cells.
    pub fn sources(&self, net: &str) -> Result<BTreeSet<String>> {
        let mut out = BTreeSet::new();
        let mut stack = vec![(net.to_string(), 0usize)];
        while let Some((net, depth)) = stack.pop() {
            if depth > self.netlist.instances.len() {
                bail!("net {net}: a combinational loop");
            }
            if self.is_source(&net)? {
                out.insert(net);
                continue;
            }
            let (instance, function) = self.gate(&net)?;
            for pin in function.pins() {
                let input = instance.pins.get(&pin).with_context(|| format!("instance {}: pin {pin} is not connected", instance.name))?;
                stack.push((input.clone(), depth + 1));
            }
        }
        Ok(out)
    }

    /// A net's value with its sources at the given levels.
    pub fn evaluate(&self, net: &str, levels: &BTreeMap<String, bool>) -> Result<bool> {
        self.evaluate_within(net, levels, 0)
    }

    fn evaluate_within(&self, net: &str, levels: &BTreeMap<String, bool>, depth: usize) -> Result<bool> {
        if depth > self.netlist.instances.len() {
            bail!("net {net}: a combinational loop");
        }
        if self.is_source(net)? {
            return levels.get(net).copied().with_context(|| format!("source {net} has no level"));
        }
        let (instance, function) = self.gate(net)?;
        let mut inputs = BTreeMap::new();
        for pin in function.pins() {
            let input = instance.pins.get(&pin).with_context(|| format!("instance {}: pin {pin} is not connected", instance.name))?;
            inputs.insert(pin, self.evaluate_within(input, levels, depth + 1)? as u8);
        }
        function.eval(&inputs)
    }
}

/// The source edge that launched an endpoint's settled edge: the sources'
/// edges applied one at a time in the order they arrived, the last one
/// after which the endpoint's logic value changed. The logic must give the
/// levels measured before and after.
pub fn launcher(logic: &Logic, endpoint: &str, before: &BTreeMap<String, bool>, moves: &[(String, Edge, f64)], after: bool) -> Result<(String, Edge)> {
    let mut levels = before.clone();
    let mut value = logic.evaluate(endpoint, &levels)?;
    if value == after {
        bail!("net {endpoint}: its logic gives {} before the sources move, where it settled at the other level", value as u8);
    }
    let mut ordered: Vec<&(String, Edge, f64)> = moves.iter().collect();
    ordered.sort_by(|a, b| a.2.total_cmp(&b.2));
    let mut last = None;
    for (net, edge, _) in ordered {
        levels.insert(net.clone(), *edge == Edge::Rise);
        let now = logic.evaluate(endpoint, &levels)?;
        if now != value {
            last = Some((net.clone(), *edge));
            value = now;
        }
    }
    if value != after {
        bail!("net {endpoint}: its logic gives {} after the sources moved, where it settled at {}", value as u8, after as u8);
    }
    last.with_context(|| format!("net {endpoint}: no source edge moves it"))
}

// ---------------------------------------------------------------------------
// paths
// ---------------------------------------------------------------------------

/// A path from the clock port through a launching pin's edge to an endpoint's edge.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct TimedPath {
    pub endpoint: String,
    pub endpoint_edge: Edge,
    pub launch: String,
    pub launch_edge: Edge,
}

impl TimedPath {
    pub fn name(&self) -> String {
        format!("{} {} -> {} {}", self.launch, self.launch_edge.name(), self.endpoint, self.endpoint_edge.name())
    }
}

/// One path as the transistor-level run drove it in one cycle.
#[derive(Debug, Clone, PartialEq)]
pub struct Occurrence {
    pub path: TimedPath,
    pub cycle: usize,
    pub ngspice_ps: f64,
    /// threshold crossings of the endpoint in the cycle
    pub crossings: usize,
}

/// OpenSTA's report of one requested path.
#[derive(Debug, Clone, PartialEq)]
pub struct Reported {
    pub endpoint: String,
    /// pins of the data path with their edges, in order
    pub steps: Vec<(String, Edge)>,
    /// data arrival time, library time units
    pub arrival: f64,
}

/// The reports of `sta/paths.tcl`, each under its `alcurve path: NAME` line.
/// A block with no path, no arrival or an unread line fails.
pub fn read_reports(log: &str) -> Result<BTreeMap<String, Reported>> {
    let mut blocks: Vec<(String, Vec<(usize, &str)>)> = Vec::new();
    for (number, line) in log.lines().enumerate() {
        if let Some(name) = line.trim().strip_prefix("alcurve path:") {
            blocks.push((name.trim().to_string(), Vec::new()));
        } else if line.trim() == "alcurve end" {
            break;
        } else if let Some(block) = blocks.last_mut() {
            block.1.push((number + 1, line));
        }
    }
    let mut out = BTreeMap::new();
    for (name, lines) in blocks {
        let at = format!("path {name}");
        let mut endpoint = None;
        let mut arrival = None;
        let mut steps = Vec::new();
        for (number, line) in lines {
            let text = line.trim();
            if text.starts_with("No paths found") {
                bail!("{at}: OpenSTA found no such path");
            }
            if let Some(rest) = text.strip_prefix("Endpoint:") {
                endpoint = Some(rest.split_whitespace().next().with_context(|| format!("{at} line {number}: an empty endpoint"))?.to_string());
                continue;
            }
            let words: Vec<&str> = text.split_whitespace().collect();
            if text.ends_with("data arrival time") {
                let value = words.first().and_then(|w| w.parse::<f64>().ok()).filter(|v| v.is_finite());
                if arrival.replace(value.with_context(|| format!("{at} line {number}: '{text}' holds no arrival"))?).is_some() {
                    bail!("{at} line {number}: a second data arrival time");
                }
                continue;
            }
            if let [delay, time, mark, pin, ..] = words.as_slice()
                && (*mark == "^" || *mark == "v")
            {
                if delay.parse::<f64>().is_err() || time.parse::<f64>().is_err() {
                    bail!("{at} line {number}: '{text}' is not a path line");
                }
                steps.push((pin.to_string(), if *mark == "^" { Edge::Rise } else { Edge::Fall }));
            }
        }
        let reported = Reported {
            endpoint: endpoint.with_context(|| format!("{at}: no endpoint"))?,
            arrival: arrival.with_context(|| format!("{at}: no data arrival time"))?,
            steps,
        };
        if reported.steps.is_empty() {
            bail!("{at}: no path lines");
        }
        if out.insert(name.clone(), reported).is_some() {
            bail!("{at}: reported twice");
        }
    }
    Ok(out)
}

/// The report of a requested path; a request that OpenSTA left unanswered fails.
pub fn report_of<'r>(reports: &'r BTreeMap<String, Reported>, name: &str, what: &str) -> Result<&'r Reported> {
    reports.get(name).with_context(|| format!("no report of {what} (request {name})"))
}

/// The reported path must run through the launching pin's edge and end at
/// the endpoint's edge.
pub fn check_report(path: &TimedPath, reported: &Reported) -> Result<()> {
    if reported.endpoint != path.endpoint {
        bail!("{}: OpenSTA's endpoint is {}", path.name(), reported.endpoint);
    }
    if !reported.steps.iter().any(|(pin, edge)| *pin == path.launch && *edge == path.launch_edge) {
        bail!("{}: OpenSTA's path does not pass {} {}", path.name(), path.launch, path.launch_edge.name());
    }
    if reported.steps.last() != Some(&(path.endpoint.clone(), path.endpoint_edge)) {
        bail!("{}: OpenSTA's path does not end with {} {}", path.name(), path.endpoint, path.endpoint_edge.name());
    }
    Ok(())
}

/// One occurrence held against one OpenSTA figure.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub path: TimedPath,
    pub cycle: usize,
    pub calculation: &'static str,
    pub ngspice_ps: f64,
    pub sta_ps: f64,
}

impl Row {
    pub fn error_pct(&self) -> f64 {
        100.0 * (self.sta_ps - self.ngspice_ps) / self.ngspice_ps.abs()
    }

    pub fn misses(&self) -> bool {
        self.error_pct().abs() > BOUND_SHARE * 100.0
    }

    pub fn line(&self) -> String {
        format!(
            "{} cycle {} ({}): ngspice {:.1} ps, OpenSTA {:.1} ps, {:+.2} %",
            self.path.name(),
            self.cycle,
            self.calculation,
            self.ngspice_ps,
            self.sta_ps,
            self.error_pct()
        )
    }
}

/// The row with the largest |error|; the first of equals.
pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter().fold(None, |worst: Option<&Row>, row| match worst {
        Some(w) if w.error_pct().abs() >= row.error_pct().abs() => Some(w),
        _ => Some(row),
    })
}

/// Each row past the bound, named.
pub fn misses(rows: &[Row]) -> Vec<String> {
    rows.iter()
        .filter(|r| r.misses())
        .map(|r| format!("{}: {:.1} ps against a bound of {:.1} ps", r.line(), (r.sta_ps - r.ngspice_ps).abs(), BOUND_SHARE * r.ngspice_ps.abs()))
        .collect()
}

pub fn csv(design: &str, rows: &[Row]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for r in rows {
        let _ = writeln!(
            out,
            "{design},{},{},{},{},{},{},{:.3},{:.3},{:.4}",
            r.path.endpoint,
            r.path.endpoint_edge.name(),
            r.path.launch,
            r.path.launch_edge.name(),
            r.cycle,
            r.calculation,
            r.ngspice_ps,
            r.sta_ps,
            100.0 * (round3(r.sta_ps) - round3(r.ngspice_ps)) / round3(r.ngspice_ps).abs()
        );
    }
    out
}

// the CSV's error is that of the written arrivals, so that a reader can
// compute it again from the same figures
fn round3(value: f64) -> f64 {
    (value * 1000.0).round() / 1000.0
}

// ---------------------------------------------------------------------------
// one flop stage against its table
// ---------------------------------------------------------------------------

/// A flop's clock-to-output edge in the run, with the table's figure at the
/// stage's measured clock slew and its load.
#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub instance: String,
    pub cycle: usize,
    pub edge: Edge,
    /// library units
    pub slew: f64,
    pub load: f64,
    pub ngspice_ps: f64,
    pub table_ps: f64,
}

impl Stage {
    pub fn bound_ps(&self) -> f64 {
        (STAGE_SHARE * self.ngspice_ps.abs()).max(STAGE_FLOOR_PS)
    }

    pub fn misses(&self) -> bool {
        (self.table_ps - self.ngspice_ps).abs() > self.bound_ps()
    }

    pub fn line(&self) -> String {
        format!(
            "{} CLK->Q {} cycle {} at slew {:.4} and load {:.5}: ngspice {:.2} ps, table {:.2} ps ({:+.2} ps, bound {:.2} ps)",
            self.instance,
            self.edge.name(),
            self.cycle,
            self.slew,
            self.load,
            self.ngspice_ps,
            self.table_ps,
            self.table_ps - self.ngspice_ps,
            self.bound_ps()
        )
    }
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

/// Files and settings that alcurve check paths reads and writes.
pub struct Inputs<'a> {
    pub library: PathBuf,
    pub netlist: PathBuf,
    pub sdc: PathBuf,
    pub sdf: PathBuf,
    pub scripts: PathBuf,
    /// the ngspice run folder
    pub run: PathBuf,
    /// logs, requests and the CSV
    pub out: PathBuf,
    pub setup: DesignSetup<'a>,
    /// the subcircuits of the netlist that the characterisation used, by cell
    pub subcircuits: BTreeMap<String, Subcircuit>,
}

fn levels_of(header: &crate::data::header::Header) -> Levels {
    let t = &header.thresholds;
    let vdd = header.vdd();
    Levels {
        vdd,
        input_rise: t.input_rise / 100.0 * vdd,
        output_rise: t.output_rise / 100.0 * vdd,
        output_fall: t.output_fall / 100.0 * vdd,
        slew_lower_rise: t.slew_lower_rise / 100.0 * vdd,
        slew_upper_rise: t.slew_upper_rise / 100.0 * vdd,
    }
}

/// A flop of the netlist: its instance, clock net, data pins and outputs,
/// each pin with its net.
struct Flop {
    instance: String,
    clock: String,
    data: Vec<(String, String)>,
    outputs: Vec<(String, String)>,
}

fn flops(netlist: &Netlist, written: &Written) -> Result<Vec<Flop>> {
    let mut out = Vec::new();
    for instance in &netlist.instances {
        let cell = written.cell(&instance.cell)?;
        let Some(ff) = &cell.ff else { continue };
        let net = |pin: &str| -> Result<(String, String)> {
            let net = instance.pins.get(pin).with_context(|| format!("instance {}: pin {pin} is not connected", instance.name))?;
            Ok((pin.to_string(), net.clone()))
        };
        let clock_pins = Expr::parse(&ff.clocked_on).with_context(|| format!("{} clocked_on", cell.name))?.pins();
        let [clock] = clock_pins.iter().collect::<Vec<_>>()[..] else {
            bail!("{}: clocked_on '{}' is not one pin", cell.name, ff.clocked_on);
        };
        let data = Expr::parse(&ff.next_state).with_context(|| format!("{} next_state", cell.name))?.pins().iter().map(|p| net(p)).collect::<Result<Vec<_>>>()?;
        let outputs = cell.pins.iter().filter(|p| p.direction == Direction::Output).map(|p| net(&p.name)).collect::<Result<Vec<_>>>()?;
        out.push(Flop { instance: instance.name.clone(), clock: net(clock)?.1, data, outputs });
    }
    if out.is_empty() {
        bail!("{}: no flop", netlist.module);
    }
    Ok(out)
}

/// The log of the design run: an error line or a missing end fails.
pub fn check_log(log: &str, design: &str) -> Result<()> {
    if let Some(line) = log.lines().find(|l| is_error_line(l)) {
        bail!("ngspice: {line}");
    }
    if !log.lines().any(|l| l.trim() == format!("DONE design={design}")) {
        bail!("ngspice stopped before the end of the deck");
    }
    Ok(())
}

fn ps(seconds: f64) -> f64 {
    seconds * 1e12
}

/// The design's waveforms: the stored run where its key still holds, or a
/// new ngspice session in an emptied run folder.
fn run_design(inputs: &Inputs, deck: &design::DesignDeck, design: &str, what: &str) -> Result<Waves> {
    let subcircuits: String = inputs.subcircuits.values().map(|s| s.text.as_str()).collect();
    let key = deck::hash(&[&deck.text, &subcircuits]);
    let key_path = inputs.run.join(KEY);
    let stored = std::fs::read_to_string(&key_path).ok().filter(|k| k.trim() == key);
    let stored_log = stored.and_then(|_| std::fs::read_to_string(inputs.run.join("deck.log")).ok());
    if stored_log.is_some_and(|log| check_log(&log, design).is_ok()) {
        println!("ngspice: the run in {} has the same deck and netlist (key {key}), and is read again", inputs.run.display());
    } else {
        if inputs.run.exists() {
            std::fs::remove_dir_all(&inputs.run).with_context(|| format!("{}: cannot empty", inputs.run.display()))?;
        }
        std::fs::create_dir_all(&inputs.run).with_context(|| format!("{}: cannot make", inputs.run.display()))?;
        std::fs::write(inputs.run.join(&inputs.setup.netlist), &subcircuits).with_context(|| format!("{}: cannot write the netlist", inputs.run.display()))?;
        println!("ngspice: {what}");
        let session = Session { name: design.to_string(), folder: inputs.run.clone(), deck: deck.text.clone(), points: 0 };
        let log = ngspice::run_session(&session)?;
        check_log(&log, design).with_context(|| inputs.run.display().to_string())?;
        std::fs::write(&key_path, format!("{key}\n")).with_context(|| format!("{}: cannot write", key_path.display()))?;
    }
    let waves_path = inputs.run.join(design::WAVES);
    let text = std::fs::read_to_string(&waves_path).with_context(|| format!("{}: cannot read", waves_path.display()))?;
    design::read_waves(&text, deck).with_context(|| waves_path.display().to_string())
}

/// What the run shows: the clock edges, each probed net's settled edges and
/// every glitch.
struct Run {
    edges: Vec<f64>,
    events: BTreeMap<String, Vec<Event>>,
    glitches: Vec<Glitch>,
}

/// Each settled endpoint edge with the flop output edge that launched it.
fn occurrences(run: &Run, waves: &Waves, logic: &Logic, flops: &[Flop], netlist: &Netlist, cones: &BTreeMap<String, BTreeSet<String>>, levels: &Levels) -> Result<Vec<Occurrence>> {
    let mut out = Vec::new();
    for (endpoint, sources) in cones {
        let name = if netlist.outputs.contains(endpoint) {
            endpoint.clone()
        } else {
            flops
                .iter()
                .find_map(|f| f.data.iter().find(|(_, net)| net == endpoint).map(|(pin, _)| format!("{}/{pin}", f.instance)))
                .with_context(|| format!("net {endpoint}: neither a port nor a flop input"))?
        };
        let endpoint_events = run.events.get(endpoint).with_context(|| format!("endpoint {endpoint} is a clock net"))?;
        for event in endpoint_events {
            let start = run.edges[event.cycle - 1];
            let mut before = BTreeMap::new();
            let mut moves = Vec::new();
            for source in sources {
                before.insert(source.clone(), settled(waves, source, start, levels, &format!("at clock edge {}", event.cycle))?);
                let source_events = run.events.get(source).with_context(|| format!("source {source} of {endpoint} is a clock net"))?;
                for moved in source_events.iter().filter(|e| e.cycle == event.cycle) {
                    moves.push((source.clone(), moved.edge, moved.arrival));
                }
            }
            let (source, launch_edge) = launcher(logic, endpoint, &before, &moves, event.edge == Edge::Rise)?;
            if !flops.iter().any(|f| f.outputs.iter().any(|(_, net)| *net == source)) {
                bail!("net {endpoint} cycle {}: launched by {source}, which no flop drives; such a path is not judged", event.cycle);
            }
            let path = TimedPath { endpoint: name.clone(), endpoint_edge: event.edge, launch: logic.driver(&source), launch_edge };
            out.push(Occurrence { path, cycle: event.cycle, ngspice_ps: ps(event.arrival), crossings: event.crossings });
        }
    }
    if out.is_empty() {
        bail!("{}: no endpoint settled at a new level", netlist.module);
    }
    Ok(out)
}

/// OpenSTA's arrival of every path, with the SDF and with its own delay
/// calculation, paired with each occurrence; the worst arrival of each
/// endpoint edge goes to the report for information.
fn sta_rows(inputs: &Inputs, design: &str, time_unit: f64, occurrences: &[Occurrence], report: &mut String, failures: &mut Vec<String>) -> Result<Vec<Row>> {
    let paths: BTreeSet<&TimedPath> = occurrences.iter().map(|o| &o.path).collect();
    let worst_of: BTreeSet<(&str, Edge)> = paths.iter().map(|p| (p.endpoint.as_str(), p.endpoint_edge)).collect();
    let mut requests = String::new();
    for (k, path) in paths.iter().enumerate() {
        let _ = writeln!(requests, "p{k} {} {} {} {}", path.launch, path.launch_edge.name(), path.endpoint, path.endpoint_edge.name());
    }
    for (k, (endpoint, edge)) in worst_of.iter().enumerate() {
        let _ = writeln!(requests, "w{k} - - {endpoint} {}", edge.name());
    }
    let requests_path = inputs.out.join("paths_requests.txt");
    std::fs::write(&requests_path, &requests).with_context(|| format!("{}: cannot write", requests_path.display()))?;

    let mut rows = Vec::new();
    for calculation in ["sdf", "dcalc"] {
        let log_path = inputs.out.join(format!("sta_paths_{calculation}.log"));
        let mut env = vec![
            ("ALCURVE_LIBERTY", sta::path_text(&inputs.library)?),
            ("ALCURVE_NETLIST", sta::path_text(&inputs.netlist)?),
            ("ALCURVE_TOP", design.to_string()),
            ("ALCURVE_SDC", sta::path_text(&inputs.sdc)?),
            ("ALCURVE_PATHS", sta::path_text(&requests_path)?),
            ("ALCURVE_CALCULATION", calculation.to_string()),
        ];
        if calculation == "sdf" {
            env.push(("ALCURVE_SDF", sta::path_text(&inputs.sdf)?));
        }
        let (log, success) = sta::run_sta(&inputs.scripts.join("paths.tcl"), &env, &log_path)?;
        sta::finished(&log, success, &format!("paths.tcl ({calculation})"))?;
        let reports = read_reports(&log).with_context(|| log_path.display().to_string())?;
        for (k, path) in paths.iter().enumerate() {
            let reported = report_of(&reports, &format!("p{k}"), &path.name()).with_context(|| log_path.display().to_string())?;
            if let Err(error) = check_report(path, reported) {
                failures.push(format!("{calculation}: {error:#}"));
                continue;
            }
            for occurrence in occurrences.iter().filter(|o| o.path == **path) {
                let sta_ps = reported.arrival * time_unit * 1e12;
                rows.push(Row { path: (*path).clone(), cycle: occurrence.cycle, calculation, ngspice_ps: occurrence.ngspice_ps, sta_ps });
            }
        }
        for (k, (endpoint, edge)) in worst_of.iter().enumerate() {
            let reported = report_of(&reports, &format!("w{k}"), &format!("the worst arrival at {endpoint}")).with_context(|| log_path.display().to_string())?;
            let latest = occurrences
                .iter()
                .filter(|o| o.path.endpoint == *endpoint && o.path.endpoint_edge == *edge)
                .map(|o| o.ngspice_ps)
                .fold(f64::NEG_INFINITY, f64::max);
            let _ = writeln!(
                report,
                "information ({calculation}): OpenSTA's worst arrival at {endpoint} {} is {:.1} ps, through {}; the latest settled edge in ngspice {:.1} ps",
                edge.name(),
                reported.arrival * time_unit * 1e12,
                reported.steps.iter().map(|(pin, e)| format!("{pin} {}", e.name())).collect::<Vec<_>>().join(", "),
                latest
            );
        }
    }
    Ok(rows)
}

/// The flop that drives the first output port, each output edge timed from
/// its CLK pin and held against its table at the pin's measured slew and
/// the load of its fanout as the SDF writer sums it.
fn stages(run: &Run, waves: &Waves, flops: &[Flop], netlist: &Netlist, written: &Written, environment: Environment, header: &crate::data::header::Header) -> Result<Vec<Stage>> {
    let levels = levels_of(header);
    let timed = sdf::time(netlist, written, environment)?;
    let flop = netlist
        .outputs
        .iter()
        .find_map(|port| flops.iter().find(|f| f.outputs.iter().any(|(_, net)| net == port)))
        .context("no flop drives an output port")?;
    let instance = netlist.instances.iter().find(|i| i.name == flop.instance).context("the flop's instance")?;
    let cell = written.cell(&instance.cell)?;
    let clock_volts = waves.of(&flop.clock)?;
    let mut out = Vec::new();
    for (pin, net) in &flop.outputs {
        let timing = cell
            .pins
            .iter()
            .find(|p| p.name == *pin)
            .and_then(|p| p.timing.iter().find(|t| t.timing_type == "rising_edge"))
            .with_context(|| format!("{} {pin}: no rising_edge arc", cell.name))?;
        let loads = timed.loads.get(net).with_context(|| format!("net {net}: no load"))?;
        for event in run.events.get(net).with_context(|| format!("net {net} was not judged"))? {
            let start = run.edges[event.cycle - 1];
            let clock_at = |level: f64| -> Result<f64> {
                crossings(&waves.time, clock_volts, level)
                    .into_iter()
                    .find(|c| c.1 == Edge::Rise && c.0 >= start)
                    .map(|c| c.0)
                    .with_context(|| format!("net {}: no rise after clock edge {}", flop.clock, event.cycle))
            };
            let clock_time = clock_at(levels.input_rise)?;
            let slew = header.transition_index(clock_at(levels.slew_upper_rise)? - clock_at(levels.slew_lower_rise)?);
            let table = match event.edge {
                Edge::Rise => timing.cell_rise.as_ref(),
                Edge::Fall => timing.cell_fall.as_ref(),
            }
            .with_context(|| format!("{} {pin}: no cell_{}", cell.name, event.edge.name()))?;
            let load = loads[event.edge.index()];
            let value = interp::bilinear(&table.index_1, &table.index_2, &table.values, slew, load).with_context(|| format!("{} {pin} cell_{}", cell.name, event.edge.name()))?;
            out.push(Stage {
                instance: instance.name.clone(),
                cycle: event.cycle,
                edge: event.edge,
                slew,
                load,
                ngspice_ps: ps(start + event.arrival - clock_time),
                table_ps: value * written.time_unit.si * 1e12,
            });
        }
    }
    Ok(out)
}

/// `alcurve check paths`: the design at the transistor level, its settled
/// edges paired with OpenSTA's arrivals with and without the SDF.
pub fn command(inputs: &Inputs) -> Result<()> {
    let header = inputs.setup.header;
    let levels = levels_of(header);
    let written = Written::read(&inputs.library)?;
    let netlist = Netlist::read(&inputs.netlist)?;
    let sdc_text = std::fs::read_to_string(&inputs.sdc).with_context(|| format!("{}: cannot read", inputs.sdc.display()))?;
    let clock = clock_of_sdc(&sdc_text).with_context(|| inputs.sdc.display().to_string())?;
    let environment = Environment::from_sdc(&sdc_text).with_context(|| inputs.sdc.display().to_string())?;
    let time_unit = written.time_unit.si;
    let logic = Logic::new(&netlist, &written)?;
    let flops = flops(&netlist, &written)?;

    // endpoints, their fan-in and the probed nets
    let mut cones = BTreeMap::new();
    for flop in &flops {
        for (_, net) in &flop.data {
            cones.insert(net.clone(), logic.sources(net)?);
        }
    }
    for port in &netlist.outputs {
        cones.insert(port.clone(), logic.sources(port)?);
    }
    let mut probes: BTreeSet<String> = BTreeSet::from([clock.port.clone()]);
    for flop in &flops {
        probes.insert(flop.clock.clone());
        probes.extend(flop.outputs.iter().map(|(_, net)| net.clone()));
    }
    for (endpoint, sources) in &cones {
        probes.insert(endpoint.clone());
        probes.extend(sources.iter().cloned());
    }
    let probes: Vec<String> = probes.into_iter().collect();

    // the run
    let stimulus = Stimulus {
        clock: clock.port.clone(),
        period: PERIOD_SECONDS,
        ramp_rise: header.ramp_seconds(environment.input_slew, true),
        ramp_fall: header.ramp_seconds(environment.input_slew, false),
        vdd: levels.vdd,
        edges: EDGES,
        gated_edge: GATED_EDGE,
    };
    let transient = Transient { stop: stimulus.stop(), tmax: TMAX_SECONDS };
    let port_load = environment.port_load * written.capacitive_load_unit.si;
    let deck = design::design_deck(&inputs.setup, &netlist, &inputs.subcircuits, &stimulus.sources(&netlist)?, port_load, &probes, transient)?;
    let what = format!(
        "{} ({} instances, {} cycles of {} ns where the SDC's period is {} ns, step bound {} ps)",
        netlist.module,
        netlist.instances.len(),
        EDGES + 1,
        PERIOD_SECONDS * 1e9,
        clock.period * time_unit * 1e9,
        ps(TMAX_SECONDS)
    );
    let waves = run_design(inputs, &deck, &netlist.module, &what)?;
    let edges = clock_edges(&waves, &clock.port, &levels)?;
    let end = *waves.time.last().context("no time point")?;
    let mut run = Run { edges, events: BTreeMap::new(), glitches: Vec::new() };
    for net in probes.iter().filter(|n| **n != clock.port && !flops.iter().any(|f| f.clock == **n)) {
        let (found, glitched) = events(&waves, net, &run.edges, end, &levels)?;
        run.events.insert(net.clone(), found);
        run.glitches.extend(glitched);
    }
    let occurrences = occurrences(&run, &waves, &logic, &flops, &netlist, &cones, &levels)?;

    // what the run shows
    let mut report = String::new();
    let _ = writeln!(report, "clock {} edges at its {:.3} V threshold: {}, period {} ns", clock.port, levels.input_rise, run.edges.len(), PERIOD_SECONDS * 1e9);
    for flop in &flops {
        for (pin, net) in &flop.outputs {
            for event in &run.events[net] {
                let _ = writeln!(report, "flop {}/{pin} {} in cycle {}: {:.1} ps", flop.instance, event.edge.name(), event.cycle, ps(event.arrival));
            }
        }
    }
    for glitch in &run.glitches {
        let _ = writeln!(
            report,
            "glitch on {} in cycle {}: held {}, reached {:.3} V, left at {:.1} ps and came back at {:.1} ps (not judged)",
            glitch.net,
            glitch.cycle,
            if glitch.high { "high" } else { "low" },
            glitch.depth,
            ps(glitch.left),
            ps(glitch.back)
        );
    }
    for occurrence in occurrences.iter().filter(|o| o.crossings > 1) {
        let _ = writeln!(
            report,
            "note: {} crossed its threshold {} times in cycle {} before it settled; the last crossing is timed",
            occurrence.path.endpoint,
            occurrence.crossings,
            occurrence.cycle
        );
    }

    // OpenSTA, then one flop stage against its table
    std::fs::create_dir_all(&inputs.out).with_context(|| format!("{}: cannot make", inputs.out.display()))?;
    let mut failures = Vec::new();
    let rows = sta_rows(inputs, &netlist.module, time_unit, &occurrences, &mut report, &mut failures)?;
    let stages = stages(&run, &waves, &flops, &netlist, &written, environment, header)?;
    for edge in Edge::BOTH {
        if !stages.iter().any(|s| s.edge == edge) {
            failures.push(format!("stage: no {} of the flop's output in the run", edge.name()));
        }
    }
    for stage in &stages {
        let _ = writeln!(report, "stage {}", stage.line());
        if stage.misses() {
            failures.push(format!("stage {}", stage.line()));
        }
    }

    // every occurrence judged
    let csv_path = inputs.out.join("paths.csv");
    std::fs::write(&csv_path, csv(&netlist.module, &rows)).with_context(|| format!("{}: cannot write", csv_path.display()))?;
    for row in &rows {
        let _ = writeln!(report, "path {}", row.line());
    }
    if let Some(worst) = worst(&rows) {
        let _ = writeln!(report, "worst: {}", worst.line());
    }
    failures.extend(misses(&rows));
    if rows.is_empty() {
        failures.push("no path was paired with OpenSTA".to_string());
    }
    let text_path = inputs.out.join("paths.txt");
    std::fs::write(&text_path, &report).with_context(|| format!("{}: cannot write", text_path.display()))?;
    print!("{report}");
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check paths: {} failures", failures.len());
    }
    let paths: BTreeSet<&TimedPath> = occurrences.iter().map(|o| &o.path).collect();
    println!(
        "alcurve check paths: {} settled edges on {} paths within {:.0} % of ngspice with and without the SDF; {} glitches listed, not judged",
        occurrences.len(),
        paths.len(),
        BOUND_SHARE * 100.0,
        run.glitches.len()
    );
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::netlist::Instance;

    const VDD: f64 = 1.8;

    fn levels() -> Levels {
        Levels { vdd: VDD, input_rise: 0.9, output_rise: 0.9, output_fall: 0.9, slew_lower_rise: 0.36, slew_upper_rise: 1.44 }
    }

    /// A net on a time scale of 1 ns steps from breakpoints (ns, V).
    fn waves(nets: &[(&str, &[(f64, f64)])]) -> Waves {
        let time: Vec<f64> = (0..=400).map(|k| k as f64 * 0.05e-9).collect();
        let mut volts = BTreeMap::new();
        for (net, points) in nets {
            let t_ns: Vec<f64> = points.iter().map(|p| p.0 * 1e-9).collect();
            let v: Vec<f64> = points.iter().map(|p| p.1).collect();
            volts.insert(net.to_string(), time.iter().map(|t| value_at(&t_ns, &v, *t)).collect());
        }
        Waves { time, volts }
    }

    fn path(endpoint: &str) -> TimedPath {
        TimedPath { endpoint: endpoint.into(), endpoint_edge: Edge::Fall, launch: "_16_/Q".into(), launch_edge: Edge::Rise }
    }

    fn row(endpoint: &str, ngspice_ps: f64, sta_ps: f64) -> Row {
        Row { path: path(endpoint), cycle: 1, calculation: "sdf", ngspice_ps, sta_ps }
    }

    #[test]
    fn crossings_are_interpolated_with_their_direction() {
        let c = crossings(&[0.0, 1.0, 2.0, 3.0], &[0.0, 1.8, 1.8, 0.0], 0.9);
        assert_eq!(c, vec![(0.5, Edge::Rise), (2.5, Edge::Fall)]);
        assert_eq!(value_at(&[0.0, 1.0], &[0.0, 1.8], 0.25), 0.45);
        assert_eq!(value_at(&[0.0, 1.0], &[0.0, 1.8], 5.0), 1.8);
    }

    #[test]
    fn ten_percent_of_the_ngspice_arrival_is_the_bound() {
        assert!(!row("a", 100.0, 109.99).misses());
        assert!(row("a", 100.0, 110.01).misses());
        assert!(!row("a", 100.0, 90.01).misses());
        assert!(row("a", 100.0, 89.99).misses());
        assert!(!row("a", 100.0, 110.0).misses());
        let missed = misses(&[row("a", 500.0, 500.0), row("b", 500.0, 550.05)]);
        assert_eq!(missed.len(), 1);
        assert!(missed[0].contains("_16_/Q rise -> b fall cycle 1 (sdf)"), "{}", missed[0]);
        assert!(missed[0].contains("50.0 ps against a bound of 50.0 ps"), "{}", missed[0]);
    }

    #[test]
    fn the_worst_path_is_found_in_either_order() {
        let small = row("a", 400.0, 404.0);
        let large = row("b", 600.0, 570.0);
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().path.endpoint, "b");
        assert_eq!(worst(&[large, small]).unwrap().path.endpoint, "b");
        assert!(worst(&[]).is_none());
    }

    #[test]
    fn the_csv_error_follows_the_written_arrivals() {
        let text = csv("counter", &[row("_17_/D", 441.4, 442.6)]);
        let mut lines = text.lines();
        assert_eq!(lines.next(), Some(CSV_HEADER));
        assert_eq!(lines.next(), Some("counter,_17_/D,fall,_16_/Q,rise,1,sdf,441.400,442.600,0.2719"));
    }

    const REPORT: &str = "\
alcurve path: p0
Startpoint: _16_ (rising edge-triggered flip-flop clocked by clk)
Endpoint: _17_/D (internal pin)
Path Group: unconstrained
Path Type: max

    Delay      Time   Description
-------------------------------------------------------------
   0.0000    0.1135 ^ _16_/CLK (sky130_fd_sc_hd__dfrtp_4)
   0.2848    0.3983 ^ _16_/Q (sky130_fd_sc_hd__dfrtp_4)
   0.0443    0.4426 v _14_/X (sky130_fd_sc_hd__xor2_1)
   0.0000    0.4426 v _17_/D (sky130_fd_sc_hd__dfrtp_4)
             0.4426   data arrival time
-------------------------------------------------------------
(Path is unconstrained)

alcurve end
";

    #[test]
    fn a_report_is_read_and_checked_against_its_request() {
        let reports = read_reports(REPORT).unwrap();
        let reported = &reports["p0"];
        assert_eq!(reported.endpoint, "_17_/D");
        assert_eq!(reported.arrival, 0.4426);
        assert_eq!(reported.steps.len(), 4);
        check_report(&path("_17_/D"), reported).unwrap();
        let mut other = path("_17_/D");
        other.launch_edge = Edge::Fall;
        assert!(format!("{:#}", check_report(&other, reported).unwrap_err()).contains("does not pass _16_/Q fall"));
        let mut other = path("_17_/D");
        other.endpoint_edge = Edge::Rise;
        assert!(format!("{:#}", check_report(&other, reported).unwrap_err()).contains("does not end with _17_/D rise"));
        assert!(format!("{:#}", check_report(&path("_18_/D"), reported).unwrap_err()).contains("endpoint is _17_/D"));
    }

    #[test]
    fn a_missing_or_garbled_report_fails() {
        let none = "alcurve path: p0\nNo paths found.\nalcurve end\n";
        assert!(format!("{:#}", read_reports(none).unwrap_err()).contains("path p0: OpenSTA found no such path"));
        let no_arrival = REPORT.replace("             0.4426   data arrival time\n", "");
        assert!(format!("{:#}", read_reports(&no_arrival).unwrap_err()).contains("no data arrival time"));
        let garbled = REPORT.replace("   0.0443    0.4426 v _14_/X", "   0.04x3    0.4426 v _14_/X");
        assert!(format!("{:#}", read_reports(&garbled).unwrap_err()).contains("is not a path line"));
        let bad_arrival = REPORT.replace("0.4426   data arrival", "nan   data arrival");
        assert!(format!("{:#}", read_reports(&bad_arrival).unwrap_err()).contains("holds no arrival"));
        let twice = format!("{}{REPORT}", REPORT.replace("alcurve end\n", ""));
        assert!(format!("{:#}", read_reports(&twice).unwrap_err()).contains("reported twice"));
        // a request with no block at all
        let empty = read_reports("alcurve end\n").unwrap();
        let error = report_of(&empty, "p0", "_16_/Q rise -> _17_/D fall").unwrap_err();
        assert!(format!("{error:#}").contains("no report of _16_/Q rise -> _17_/D fall (request p0)"), "{error:#}");
    }

    #[test]
    fn an_ngspice_failure_fails() {
        check_log("Circuit: x\nDONE design=counter\n", "counter").unwrap();
        assert!(format!("{:#}", check_log("doAnalyses: TRAN:  Timestep too small\nDONE design=counter\n", "counter").unwrap_err()).contains("Timestep too small"));
        assert!(format!("{:#}", check_log("Circuit: x\n", "counter").unwrap_err()).contains("before the end of the deck"));
    }

    #[test]
    fn settled_edges_and_glitches_are_told_apart() {
        // cycle 1 from 1 ns, cycle 2 from 10 ns, run to 20 ns
        let w = waves(&[
            ("d", &[(0.0, 0.0), (1.4, 0.0), (1.6, 1.8), (10.5, 1.8), (10.6, 0.3), (10.8, 1.8)]),
            ("q", &[(0.0, 0.0), (1.4, 0.0), (1.6, 1.8), (1.7, 1.8), (1.8, 0.0), (2.0, 1.8)]),
        ]);
        let (found, glitches) = events(&w, "d", &[1e-9, 10e-9], 20e-9, &levels()).unwrap();
        assert_eq!(found.len(), 1);
        assert_eq!(found[0].edge, Edge::Rise);
        assert_eq!(found[0].crossings, 1);
        assert!((found[0].arrival - 0.5e-9).abs() < 1e-15, "{}", found[0].arrival);
        assert_eq!(glitches.len(), 1);
        assert_eq!((glitches[0].cycle, glitches[0].high), (2, true));
        assert!((glitches[0].depth - 0.3).abs() < 1e-9);
        // moved before it settled: the last crossing is timed
        let (found, _) = events(&w, "q", &[1e-9, 10e-9], 20e-9, &levels()).unwrap();
        assert_eq!(found[0].crossings, 3);
        assert!((found[0].arrival - 0.9e-9).abs() < 1e-15, "{}", found[0].arrival);
    }

    #[test]
    fn a_small_dip_is_no_glitch_and_an_unsettled_net_fails() {
        let w = waves(&[("d", &[(0.0, 1.8), (5.0, 1.8), (5.1, 1.63), (5.2, 1.8)]), ("x", &[(0.0, 0.0), (9.0, 0.0), (11.0, 0.9), (20.0, 0.9)])]);
        let (found, glitches) = events(&w, "d", &[1e-9, 10e-9], 20e-9, &levels()).unwrap();
        assert!(found.is_empty() && glitches.is_empty());
        let w = waves(&[("d", &[(0.0, 1.8), (5.0, 1.8), (5.1, 1.61), (5.2, 1.8)])]);
        assert_eq!(events(&w, "d", &[1e-9, 10e-9], 20e-9, &levels()).unwrap().1.len(), 1);
        let w = waves(&[("x", &[(0.0, 0.0), (9.0, 0.0), (11.0, 0.9), (20.0, 0.9)])]);
        let error = events(&w, "x", &[1e-9, 10e-9], 20e-9, &levels()).unwrap_err();
        assert!(format!("{error:#}").contains("net x is at 0.450 V at the end of cycle 1: not settled"), "{error:#}");
        assert!(format!("{:#}", events(&w, "y", &[1e-9], 20e-9, &levels()).unwrap_err()).contains("net y was not probed"));
    }

    #[test]
    fn a_net_within_a_tenth_of_vdd_of_its_rail_is_settled() {
        for (volts, ok) in [(0.179, true), (0.181, false), (1.621, true), (1.619, false)] {
            let w = waves(&[("d", &[(0.0, volts), (20.0, volts)])]);
            assert_eq!(events(&w, "d", &[1e-9, 10e-9], 20e-9, &levels()).is_ok(), ok, "{volts} V");
        }
    }

    fn xor_design() -> (Netlist, Written) {
        let written = Written::from_text(include_str!("../../tests/cases/sdf/chain.lib"), "chain.lib").unwrap();
        let pins = |pairs: &[(&str, &str)]| pairs.iter().map(|(p, n)| (p.to_string(), n.to_string())).collect();
        let netlist = Netlist {
            module: "pair".into(),
            inputs: vec!["a".into(), "b".into()],
            outputs: vec!["x".into()],
            instances: vec![Instance { name: "_1_".into(), cell: "xor2_1".into(), pins: pins(&[("A", "a"), ("B", "b"), ("X", "x")]) }],
        };
        (netlist, written)
    }

    #[test]
    fn the_last_source_edge_that_moves_the_endpoint_launches_it() {
        let (netlist, written) = xor_design();
        let logic = Logic::new(&netlist, &written).unwrap();
        assert_eq!(logic.sources("x").unwrap(), BTreeSet::from(["a".to_string(), "b".to_string()]));
        let before = BTreeMap::from([("a".to_string(), false), ("b".to_string(), false)]);
        // a alone rises: it launches x's rise
        let moves = vec![("a".to_string(), Edge::Rise, 1.0)];
        assert_eq!(launcher(&logic, "x", &before, &moves, true).unwrap(), ("a".to_string(), Edge::Rise));
        // both rise: x rises with the first and falls with the second, so no
        // settled edge can follow; the logic refuses a rise
        let both = vec![("a".to_string(), Edge::Rise, 1.0), ("b".to_string(), Edge::Rise, 2.0)];
        assert!(format!("{:#}", launcher(&logic, "x", &before, &both, true).unwrap_err()).contains("after the sources moved"));
        // measured levels the logic does not give fail
        let before = BTreeMap::from([("a".to_string(), true), ("b".to_string(), false)]);
        assert!(format!("{:#}", launcher(&logic, "x", &before, &moves, true).unwrap_err()).contains("before the sources move"));
    }

    #[test]
    fn the_later_of_two_source_edges_launches_a_nand_in_either_order() {
        let (mut netlist, written) = xor_design();
        netlist.instances[0].cell = "nand2_1".into();
        netlist.instances[0].pins = BTreeMap::from([("A".into(), "a".into()), ("B".into(), "b".into()), ("Y".into(), "x".into())]);
        let logic = Logic::new(&netlist, &written).unwrap();
        let before = BTreeMap::from([("a".to_string(), false), ("b".to_string(), false)]);
        let b_later = vec![("a".to_string(), Edge::Rise, 1.0), ("b".to_string(), Edge::Rise, 2.0)];
        assert_eq!(launcher(&logic, "x", &before, &b_later, false).unwrap(), ("b".to_string(), Edge::Rise));
        let listed_the_other_way: Vec<_> = b_later.iter().rev().cloned().collect();
        assert_eq!(launcher(&logic, "x", &before, &listed_the_other_way, false).unwrap(), ("b".to_string(), Edge::Rise));
        let a_later = vec![("a".to_string(), Edge::Rise, 2.0), ("b".to_string(), Edge::Rise, 1.0)];
        assert_eq!(launcher(&logic, "x", &before, &a_later, false).unwrap(), ("a".to_string(), Edge::Rise));
    }

    #[test]
    fn the_stage_bound_is_five_percent_or_two_picoseconds() {
        let stage = |ngspice_ps: f64, table_ps: f64| Stage { instance: "_16_".into(), cycle: 1, edge: Edge::Rise, slew: 0.06, load: 0.013, ngspice_ps, table_ps };
        assert!(!stage(300.0, 314.99).misses());
        assert!(stage(300.0, 315.01).misses());
        assert!(!stage(20.0, 21.99).misses());
        assert!(stage(20.0, 22.01).misses());
        assert!(stage(20.0, 17.99).misses());
    }

    #[test]
    fn the_clock_is_read_from_the_sdc() {
        let clock = clock_of_sdc(include_str!("../../sta/counter.sdc")).unwrap();
        assert_eq!(clock, Clock { port: "clk".into(), period: 10.0 });
        assert!(format!("{:#}", clock_of_sdc("set_load 0.005 [all_outputs]\n").unwrap_err()).contains("no create_clock"));
        assert!(format!("{:#}", clock_of_sdc("create_clock -name c [get_ports clk]\n").unwrap_err()).contains("without -period"));
        assert!(format!("{:#}", clock_of_sdc("create_clock -period x [get_ports clk]\n").unwrap_err()).contains("'x' is not a figure"));
        assert!(format!("{:#}", clock_of_sdc("create_clock -period 5 clk\n").unwrap_err()).contains("get_ports"));
        let twice = "create_clock -period 5 [get_ports a]\ncreate_clock -period 5 [get_ports b]\n";
        assert!(format!("{:#}", clock_of_sdc(twice).unwrap_err()).contains("line 2: a second create_clock"));
    }

    #[test]
    fn the_stimulus_counts_gates_one_edge_and_counts_again() {
        let stimulus = Stimulus { clock: "clk".into(), period: 2.5e-9, ramp_rise: 83e-12, ramp_fall: 83e-12, vdd: VDD, edges: EDGES, gated_edge: GATED_EDGE };
        let netlist = Netlist {
            module: "counter".into(),
            inputs: vec!["clk".into(), "rst_n".into(), "en".into()],
            outputs: vec![],
            instances: vec![],
        };
        let sources = stimulus.sources(&netlist).unwrap();
        let clock = &sources[0].points;
        let rises: Vec<f64> = crossings(&clock.iter().map(|p| p.0).collect::<Vec<_>>(), &clock.iter().map(|p| p.1).collect::<Vec<_>>(), 0.9)
            .into_iter()
            .filter(|c| c.1 == Edge::Rise)
            .map(|c| c.0)
            .collect();
        assert_eq!(rises.len(), EDGES);
        assert!((rises[0] - (2.5e-9 + 41.5e-12)).abs() < 1e-15);
        let level_at = |points: &[(f64, f64)], t: f64| value_at(&points.iter().map(|p| p.0).collect::<Vec<_>>(), &points.iter().map(|p| p.1).collect::<Vec<_>>(), t);
        let enable = &sources[2].points;
        assert_eq!(level_at(enable, stimulus.edge_start(GATED_EDGE - 1)), VDD);
        assert_eq!(level_at(enable, stimulus.edge_start(GATED_EDGE)), 0.0);
        assert_eq!(level_at(enable, stimulus.edge_start(GATED_EDGE + 1)), VDD);
        let reset = &sources[1].points;
        assert_eq!(level_at(reset, 0.0), 0.0);
        assert_eq!(level_at(reset, stimulus.edge_start(1)), VDD);
        assert_eq!(stimulus.stop(), 2.5e-9 * (EDGES + 1) as f64);
        let mut other = netlist.clone();
        other.inputs.push("load".into());
        assert!(format!("{:#}", stimulus.sources(&other).unwrap_err()).contains("input port load"));
        let mut other = netlist;
        other.inputs.retain(|p| p != "en");
        assert!(format!("{:#}", stimulus.sources(&other).unwrap_err()).contains("has no input port en"));
    }
}
