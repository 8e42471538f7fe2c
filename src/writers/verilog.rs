// ---------------------------------------------------------------------------
// writers/verilog.rs: Verilog cell models with specify path delays
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::data::logic::{Expr, verilog_name};
use crate::data::model::{Cell, Direction, Ff, Latch, Pin, Statetable, Table, Timing};
use crate::liberty::read::Written;
use crate::writers::datasheet::{self, LOAD_CELL, LOAD_COUNT, LOAD_PIN, REFERENCE_SLEW};

// ---------------------------------------------------------------------------
// reference point
// ---------------------------------------------------------------------------

/// The point at which every path delay is read, in library units.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reference {
    pub slew: f64,
    pub load: f64,
}

impl Reference {
    /// The datasheet's point: REFERENCE_SLEW, and LOAD_COUNT inputs of the
    /// load cell as the written library gives their capacitance.
    pub fn of(written: &Written) -> Result<Reference> {
        Ok(Reference { slew: REFERENCE_SLEW / written.time_unit.si, load: datasheet::reference_load(&written.library)? })
    }
}

/// A delay table at the reference point, in ns.
fn delay(table: Option<&Table>, kind: &str, written: &Written, reference: Reference, at: &str) -> Result<f64> {
    let table = table.with_context(|| format!("{at}: no {kind} table"))?;
    let value = datasheet::lookup(table, reference.slew, reference.load).with_context(|| format!("{at}: {kind} at the reference point"))?;
    let ns = value * written.time_unit.si / 1e-9;
    if !ns.is_finite() || ns < 0.0 {
        bail!("{at}: {kind} is {ns} ns at the reference point, which no path delay can carry");
    }
    Ok(ns)
}

fn ns(value: f64) -> String {
    format!("{value:.6}")
}

// ---------------------------------------------------------------------------
// expressions
// ---------------------------------------------------------------------------

/// A Liberty expression over `known` names, in Verilog.
fn expression(text: &str, known: &BTreeSet<String>, at: &str) -> Result<Expr> {
    let expr = Expr::parse(text).with_context(|| at.to_string())?;
    if let Some(name) = expr.pins().into_iter().find(|name| !known.contains(name)) {
        bail!("{at}: '{text}' names {name}, which is no input, stored value or internal pin of the cell");
    }
    expr.verilog().with_context(|| format!("{at}: '{text}'"))?;
    Ok(expr)
}

fn render(expr: &Expr) -> String {
    expr.verilog().expect("checked by expression()")
}

/// A constant that a clear_preset_var or a statetable entry gives.
fn level(value: &str, at: &str) -> Result<&'static str> {
    match value {
        "L" => Ok("1'b0"),
        "H" => Ok("1'b1"),
        "X" => Ok("1'bx"),
        other => bail!("{at}: value '{other}' is not L, H or X"),
    }
}

// ---------------------------------------------------------------------------
// storage
// ---------------------------------------------------------------------------

/// Asynchronous controls in priority order: both together, clear, preset.
struct Controls {
    clear: Option<Expr>,
    preset: Option<Expr>,
    /// IQ and IQ_N while both are asserted
    both: Option<(&'static str, &'static str)>,
}

impl Controls {
    fn read(clear: Option<&str>, preset: Option<&str>, vars: (Option<&str>, Option<&str>), known: &BTreeSet<String>, at: &str) -> Result<Controls> {
        let clear = clear.map(|t| expression(t, known, &format!("{at} clear"))).transpose()?;
        let preset = preset.map(|t| expression(t, known, &format!("{at} preset"))).transpose()?;
        let both = match (&clear, &preset, vars) {
            (Some(_), Some(_), (Some(var1), Some(var2))) => Some((level(var1, &format!("{at} clear_preset_var1"))?, level(var2, &format!("{at} clear_preset_var2"))?)),
            (Some(_), Some(_), _) => bail!("{at}: clear and preset together without clear_preset_var1 and clear_preset_var2"),
            (_, _, (None, None)) => None,
            _ => bail!("{at}: clear_preset_var1 or clear_preset_var2 without both clear and preset"),
        };
        Ok(Controls { clear, preset, both })
    }

    /// The branches of the asserted controls, conditions and actions;
    /// `iq_n` is set beside IQ where it is a register.
    fn chain(&self, iq: &str, iq_n: Option<&str>) -> Vec<(String, String)> {
        let set = |q: &str, q_n: &str| match iq_n {
            Some(iq_n) => format!("begin {iq} <= {q}; {iq_n} <= {q_n}; end"),
            None => format!("{iq} <= {q};"),
        };
        let mut branches = Vec::new();
        if let (Some(clear), Some(preset), Some((var1, var2))) = (&self.clear, &self.preset, self.both) {
            branches.push((render(&Expr::And(vec![clear.clone(), preset.clone()])), set(var1, var2)));
        }
        if let Some(clear) = &self.clear {
            branches.push((render(clear), set("1'b0", "1'b1")));
        }
        if let Some(preset) = &self.preset {
            branches.push((render(preset), set("1'b1", "1'b0")));
        }
        branches
    }
}

fn write_chain(out: &mut String, branches: &[(String, String)]) {
    for (k, (condition, action)) in branches.iter().enumerate() {
        let keyword = if k == 0 { "if" } else { "else if" };
        let _ = writeln!(out, "        {keyword} ({condition})\n            {action}");
    }
}

fn edge_event(expr: &Expr, edge: &str) -> String {
    match expr {
        Expr::Pin(name) => format!("{edge} {name}"),
        other => format!("{edge} ({})", render(other)),
    }
}

fn ff_block(ff: &Ff, known: &BTreeSet<String>, taken: &BTreeSet<String>, at: &str, out: &mut String) -> Result<()> {
    let at = format!("{at} ff");
    let [iq, iq_n] = &ff.names;
    let clocked_on = expression(&ff.clocked_on, known, &format!("{at} clocked_on"))?;
    let next_state = expression(&ff.next_state, known, &format!("{at} next_state"))?;
    let controls = Controls::read(
        ff.clear.as_deref(),
        ff.preset.as_deref(),
        (ff.clear_preset_var1.as_deref(), ff.clear_preset_var2.as_deref()),
        known,
        &at,
    )?;

    // IQ_N is a register of its own only where both controls may set it
    let iq_n_register = controls.both.is_some();
    let _ = writeln!(out, "    reg  {iq};");
    let _ = writeln!(out, "    {} {iq_n};", if iq_n_register { "reg " } else { "wire" });

    // capture, alone where no control acts
    let next = render(&next_state);
    let capture = |q: &str, q_n: &str| match iq_n_register {
        true => format!("begin {q} <= {next}; {q_n} <= {}; end", render(&next_state.negated())),
        false => format!("{q} <= {next};"),
    };
    if controls.clear.is_none() && controls.preset.is_none() {
        let _ = writeln!(out, "\n    always @({})\n        {}", edge_event(&clocked_on, "posedge"), capture(iq, iq_n));
        let _ = writeln!(out, "    assign {iq_n} = ~{iq};");
        return Ok(());
    }

    // Write the flop as master and slave latches in always_latch, because an
    // edge or @* block never runs for a control already asserted at time zero.
    // The controls set both latches, so a release while the clock is high
    // loads no capture from before the control.
    let master = format!("{iq}_master");
    let master_n = format!("{iq_n}_master");
    let masters: &[&String] = if iq_n_register { &[&master, &master_n] } else { &[&master] };
    for name in masters {
        if taken.contains(*name) {
            bail!("{at}: {name}, the master latch of {iq}, is also a pin or stored value");
        }
        let _ = writeln!(out, "    reg  {name};");
    }
    out.push('\n');

    // master open while the clock is low
    let mut branches = controls.chain(&master, iq_n_register.then_some(master_n.as_str()));
    branches.push((render(&clocked_on.negated()), capture(&master, &master_n)));
    let _ = writeln!(out, "    always_latch");
    write_chain(out, &branches);

    // slave open while the clock is high
    let copy = match iq_n_register {
        true => format!("begin {iq} <= {master}; {iq_n} <= {master_n}; end"),
        false => format!("{iq} <= {master};"),
    };
    let mut branches = controls.chain(iq, iq_n_register.then_some(iq_n.as_str()));
    branches.push((render(&clocked_on), copy));
    let _ = writeln!(out, "    always_latch");
    write_chain(out, &branches);
    if !iq_n_register {
        let _ = writeln!(out, "    assign {iq_n} = ~{iq};");
    }
    Ok(())
}

fn latch_block(latch: &Latch, known: &BTreeSet<String>, at: &str, out: &mut String) -> Result<()> {
    let at = format!("{at} latch");
    let [iq, iq_n] = &latch.names;
    let enable = expression(&latch.enable, known, &format!("{at} enable"))?;
    let data_in = expression(&latch.data_in, known, &format!("{at} data_in"))?;

    // the reader keeps no clear_preset_var of a latch, so both together cannot be written
    let controls = Controls::read(latch.clear.as_deref(), latch.preset.as_deref(), (None, None), known, &at)?;
    let _ = writeln!(out, "    reg  {iq};");
    let _ = writeln!(out, "    wire {iq_n};\n");
    let mut branches = controls.chain(iq, None);
    branches.push((render(&enable), format!("{iq} <= {};", render(&data_in))));
    let _ = writeln!(out, "    always_latch");
    write_chain(out, &branches);
    let _ = writeln!(out, "    assign {iq_n} = ~{iq};");
    Ok(())
}

/// One statetable row: input levels, node levels, next node values.
struct Row<'a> {
    inputs: Vec<&'a str>,
    next: Vec<&'a str>,
}

fn statetable_rows<'a>(table: &'a Statetable, at: &str) -> Result<Vec<Row<'a>>> {
    let mut rows = Vec::new();
    for text in &table.table {
        let parts: Vec<Vec<&str>> = text.split(':').map(|p| p.split_whitespace().collect()).collect();
        let [inputs, nodes, next] = parts.as_slice() else {
            bail!("{at}: row '{text}' is not inputs : nodes : next nodes");
        };
        if inputs.len() != table.inputs.len() || nodes.len() != table.nodes.len() || next.len() != table.nodes.len() {
            bail!("{at}: row '{text}' does not hold {} inputs and {} nodes", table.inputs.len(), table.nodes.len());
        }
        if let Some(bad) = inputs.iter().find(|v| !matches!(**v, "L" | "H" | "-")) {
            bail!("{at}: row '{text}': input value '{bad}' is not L, H or -");
        }

        // an always block that reads the node it sets runs again on its own change
        if nodes.iter().any(|v| *v != "-") {
            bail!("{at}: row '{text}' depends on a node's present value");
        }
        if let Some(bad) = next.iter().find(|v| !matches!(**v, "L" | "H" | "X" | "N")) {
            bail!("{at}: row '{text}': next value '{bad}' is not L, H, X or N");
        }
        rows.push(Row { inputs: inputs.clone(), next: next.clone() });
    }
    Ok(rows)
}

fn statetable_block(table: &Statetable, inputs: &BTreeSet<String>, at: &str, out: &mut String) -> Result<()> {
    let at = format!("{at} statetable");
    for name in table.inputs.iter().chain(&table.nodes) {
        verilog_name(name).with_context(|| at.clone())?;
    }
    if let Some(name) = table.inputs.iter().find(|n| !inputs.contains(*n)) {
        bail!("{at}: {name} is not an input of the cell");
    }
    let rows = statetable_rows(table, &at)?;
    if table.inputs.len() > 16 {
        bail!("{at}: {} inputs, too many to enumerate", table.inputs.len());
    }

    // every input vector must meet a row, and every row it meets must agree
    let matches = |row: &Row, vector: u32| row.inputs.iter().enumerate().all(|(k, v)| *v == "-" || (*v == "H") == ((vector >> k) & 1 == 1));
    for vector in 0..(1u32 << table.inputs.len()) {
        let met: Vec<&Row> = rows.iter().filter(|row| matches(row, vector)).collect();
        let levels = || table.inputs.iter().enumerate().map(|(k, name)| format!("{name}={}", (vector >> k) & 1)).collect::<Vec<_>>().join(" ");
        let Some(first) = met.first() else {
            bail!("{at}: no row for {}", levels());
        };
        if met.iter().any(|row| row.next != first.next) {
            bail!("{at}: rows that disagree for {}", levels());
        }
    }

    for node in &table.nodes {
        let _ = writeln!(out, "    reg  {node};");
    }
    out.push('\n');

    // a hold row (N) sets nothing, which is how the block keeps the node
    let mut branches = Vec::new();
    for row in &rows {
        let literals: Vec<Expr> = row
            .inputs
            .iter()
            .zip(&table.inputs)
            .filter(|(v, _)| **v != "-")
            .map(|(v, name)| match *v {
                "H" => Expr::Pin(name.clone()),
                _ => Expr::Not(Box::new(Expr::Pin(name.clone()))),
            })
            .collect();
        let condition = match literals.len() {
            0 => Expr::Constant(true),
            1 => literals.into_iter().next().unwrap(),
            _ => Expr::And(literals),
        };
        let sets: Vec<String> =
            row.next.iter().zip(&table.nodes).filter(|(v, _)| **v != "N").map(|(v, node)| Ok(format!("{node} <= {};", level(v, &at)?))).collect::<Result<_>>()?;
        match sets.len() {
            0 => {}
            1 => branches.push((render(&condition), sets[0].clone())),
            _ => branches.push((render(&condition), format!("begin {} end", sets.join(" ")))),
        }
    }
    if !branches.is_empty() {
        let _ = writeln!(out, "    always_latch");
        write_chain(out, &branches);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// specify paths
// ---------------------------------------------------------------------------

fn unate_operator(sense: &str, at: &str) -> Result<&'static str> {
    match sense {
        "positive_unate" => Ok("+=>"),
        "negative_unate" => Ok("-=>"),
        "non_unate" => Ok("=>"),
        other => bail!("{at}: timing_sense '{other}' is not positive_unate, negative_unate or non_unate"),
    }
}

/// Whether an output's function is the stored value (false) or its
/// inverse (true).
fn inverted(pin: &Pin, names: &[String; 2], at: &str) -> Result<bool> {
    let text = pin.function.as_deref().or(pin.state_function.as_deref()).with_context(|| format!("{at}: no function"))?;
    let expr = Expr::parse(text).with_context(|| at.to_string())?;
    let stored = |e: &Expr| match e {
        Expr::Pin(name) if *name == names[0] => Some(false),
        Expr::Pin(name) if *name == names[1] => Some(true),
        _ => None,
    };
    let found = match &expr {
        Expr::Not(inner) => stored(inner).map(|i| !i),
        other => stored(other),
    };
    found.with_context(|| format!("{at}: function '{text}' is neither {} nor {}, so the path has no polarity", names[0], names[1]))
}

/// The storage group that an edge, clear or preset arc acts through.
enum Storage<'a> {
    Ff(&'a Ff),
    Latch(&'a Latch),
}

impl Storage<'_> {
    fn of<'a>(cell: &'a Cell, at: &str) -> Result<Storage<'a>> {
        match (&cell.ff, &cell.latch) {
            (Some(ff), None) => Ok(Storage::Ff(ff)),
            (None, Some(latch)) => Ok(Storage::Latch(latch)),
            _ => bail!("{at}: a sequential arc in a cell without exactly one ff or latch group"),
        }
    }

    fn names(&self) -> &[String; 2] {
        match self {
            Storage::Ff(ff) => &ff.names,
            Storage::Latch(latch) => &latch.names,
        }
    }

    /// clocked_on of an ff, enable of a latch
    fn clock(&self) -> (&str, &str) {
        match self {
            Storage::Ff(ff) => ("clocked_on", &ff.clocked_on),
            Storage::Latch(latch) => ("enable", &latch.enable),
        }
    }

    fn data(&self) -> &str {
        match self {
            Storage::Ff(ff) => &ff.next_state,
            Storage::Latch(latch) => &latch.data_in,
        }
    }

    fn control(&self, kind: &str) -> Option<&str> {
        match (self, kind) {
            (Storage::Ff(ff), "clear") => ff.clear.as_deref(),
            (Storage::Ff(ff), _) => ff.preset.as_deref(),
            (Storage::Latch(latch), "clear") => latch.clear.as_deref(),
            (Storage::Latch(latch), _) => latch.preset.as_deref(),
        }
    }
}

/// The edge of `related` on which a literal of it becomes true.
fn asserting_edge(expr: &Expr, related: &str) -> Option<&'static str> {
    match expr {
        Expr::Pin(name) if name == related => Some("posedge"),
        Expr::Not(inner) => match inner.as_ref() {
            Expr::Pin(name) if name == related => Some("negedge"),
            _ => None,
        },
        _ => None,
    }
}

fn edge_path(cell: &Cell, pin: &Pin, timing: &Timing, known: &BTreeSet<String>, written: &Written, reference: Reference, at: &str) -> Result<String> {
    let storage = Storage::of(cell, at)?;
    let related = &timing.related_pin;
    let (clock_name, clock_text) = storage.clock();
    let edge = asserting_edge(&expression(clock_text, known, &format!("{at} {clock_name}"))?, related)
        .with_context(|| format!("{at}: {clock_name} '{clock_text}' is not {related} or its inverse"))?;
    let expected = if edge == "posedge" { "rising_edge" } else { "falling_edge" };
    if timing.timing_type != expected {
        bail!("{at}: timing_type {}, but {clock_name} '{clock_text}' makes it {expected}", timing.timing_type);
    }
    let polarity = if inverted(pin, storage.names(), at)? { "-:" } else { "+:" };
    let data = render(&expression(storage.data(), known, &format!("{at} data"))?);
    let rise = delay(timing.cell_rise.as_ref(), "cell_rise", written, reference, at)?;
    let fall = delay(timing.cell_fall.as_ref(), "cell_fall", written, reference, at)?;
    Ok(format!("({edge} {related} => ({} {polarity} {data})) = ({}, {});", pin.name, ns(rise), ns(fall)))
}

fn control_path(cell: &Cell, pin: &Pin, timing: &Timing, known: &BTreeSet<String>, written: &Written, reference: Reference, at: &str) -> Result<String> {
    let storage = Storage::of(cell, at)?;
    let kind = timing.timing_type.as_str();
    let related = &timing.related_pin;
    let text = storage.control(kind).with_context(|| format!("{at}: a {kind} arc, but the storage group has no {kind}"))?;
    let edge = asserting_edge(&expression(text, known, &format!("{at} {kind}"))?, related)
        .with_context(|| format!("{at}: {kind} '{text}' is not {related} or its inverse"))?;

    // a clear takes the stored value low, a preset high
    let output_rises = (kind == "preset") != inverted(pin, storage.names(), at)?;
    let (table, kind_table, other) = match output_rises {
        true => (timing.cell_rise.as_ref(), "cell_rise", timing.cell_fall.as_ref().map(|_| "cell_fall")),
        false => (timing.cell_fall.as_ref(), "cell_fall", timing.cell_rise.as_ref().map(|_| "cell_rise")),
    };
    if let Some(other) = other {
        bail!("{at}: a {kind} arc with {other}, an edge that the {kind} never gives");
    }
    let sense = if (edge == "posedge") == output_rises { "positive_unate" } else { "negative_unate" };
    if timing.timing_sense != sense {
        bail!("{at}: timing_sense {}, but {kind} '{text}' makes it {sense}", timing.timing_sense);
    }
    let polarity = if sense == "positive_unate" { "+:" } else { "-:" };

    // The arc holds the one table of the edge it forces, so the path carries
    // one delay. The asserting edge can move the output only that way, so
    // Verilog never applies the delay to the other edge.
    let value = delay(table, kind_table, written, reference, at)?;
    Ok(format!("({edge} {related} => ({} {polarity} {related})) = ({});", pin.name, ns(value)))
}

/// The paths of one output from one related pin.
fn pair_paths(cell: &Cell, pin: &Pin, related: &str, known: &BTreeSet<String>, written: &Written, reference: Reference, paths: &mut Vec<String>) -> Result<()> {
    let at = format!("{} pin {} from {related}", cell.name, pin.name);
    let timings: Vec<&Timing> = pin.timing.iter().filter(|t| t.related_pin == related).collect();
    let mut types = BTreeSet::new();
    for timing in &timings {
        if timing.when.is_some() && timing.timing_type != "combinational" {
            bail!("{at}: a when on a {} arc is not written", timing.timing_type);
        }
        if timing.when.is_none() && !types.insert(timing.timing_type.as_str()) {
            bail!("{at}: two {} timing groups without when", timing.timing_type);
        }
    }

    // when-split combinational arcs, then one ifnone path over them
    let split: Vec<&Timing> = timings.iter().copied().filter(|t| t.timing_type == "combinational" && t.when.is_some()).collect();
    if !split.is_empty() && types.contains("combinational") {
        bail!("{at}: a combinational timing group without when beside those with one");
    }
    let mut slowest: Option<(f64, f64)> = None;
    let mut senses = BTreeSet::new();
    for timing in &split {
        let when = timing.when.as_deref().unwrap_or_default();
        let at = format!("{at} when {when}");
        let condition = render(&expression(when, known, &at)?);
        let operator = unate_operator(&timing.timing_sense, &at)?;
        let rise = delay(timing.cell_rise.as_ref(), "cell_rise", written, reference, &at)?;
        let fall = delay(timing.cell_fall.as_ref(), "cell_fall", written, reference, &at)?;
        paths.push(format!("if ({condition}) ({related} {operator} {}) = ({}, {});", pin.name, ns(rise), ns(fall)));
        slowest = Some(slowest.map_or((rise, fall), |(r, f)| (r.max(rise), f.max(fall))));
        senses.insert(timing.timing_sense.as_str());
    }
    if let Some((rise, fall)) = slowest {
        let operator = match senses.len() {
            1 => unate_operator(senses.first().unwrap(), &at)?,
            _ => "=>",
        };
        paths.push(format!("ifnone ({related} {operator} {}) = ({}, {});", pin.name, ns(rise), ns(fall)));
    }

    for timing in timings.iter().filter(|t| !(t.timing_type == "combinational" && t.when.is_some())) {
        let at = format!("{at} {}", timing.timing_type);
        let path = match timing.timing_type.as_str() {
            "combinational" => {
                let operator = unate_operator(&timing.timing_sense, &at)?;
                let rise = delay(timing.cell_rise.as_ref(), "cell_rise", written, reference, &at)?;
                let fall = delay(timing.cell_fall.as_ref(), "cell_fall", written, reference, &at)?;
                format!("({related} {operator} {}) = ({}, {});", pin.name, ns(rise), ns(fall))
            }
            "rising_edge" | "falling_edge" => edge_path(cell, pin, timing, known, written, reference, &at)?,
            "clear" | "preset" => control_path(cell, pin, timing, known, written, reference, &at)?,
            other => bail!("{at}: timing_type {other} is not written as a path"),
        };
        paths.push(path);
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// module
// ---------------------------------------------------------------------------

/// The Verilog model of one cell; `source` names the library in its first line.
pub fn module(written: &Written, cell: &Cell, source: &str, reference: Reference) -> Result<String> {
    let at = cell.name.as_str();
    verilog_name(&cell.name)?;
    let ports: Vec<&Pin> = cell.pins.iter().filter(|p| p.direction != Direction::Internal).collect();
    if !ports.iter().any(|p| p.direction == Direction::Output) {
        bail!("{at}: no output pin");
    }
    let inputs: BTreeSet<String> = ports.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect();

    // every net name once
    let mut names = BTreeSet::new();
    let storage_names: Vec<&String> = [cell.ff.as_ref().map(|f| &f.names), cell.latch.as_ref().map(|l| &l.names)].into_iter().flatten().flatten().collect();
    let nodes: Vec<&String> = cell.statetable.iter().flat_map(|t| &t.nodes).collect();
    let internal: Vec<&Pin> = cell.pins.iter().filter(|p| p.direction == Direction::Internal).collect();
    for name in cell.pins.iter().map(|p| &p.name).chain(storage_names.iter().copied()) {
        verilog_name(name).with_context(|| at.to_string())?;
        if !names.insert(name.clone()) {
            bail!("{at}: {name} names two pins or stored values");
        }
    }
    for pin in &internal {
        let node = pin.internal_node.as_deref().with_context(|| format!("{at} pin {}: an internal pin without internal_node", pin.name))?;
        if !nodes.iter().any(|n| *n == node) {
            bail!("{at} pin {}: internal_node {node} is no node of a statetable", pin.name);
        }
    }
    for node in &nodes {
        if !internal.iter().any(|p| p.name == **node) && !names.insert((*node).clone()) {
            bail!("{at}: statetable node {node} is also a pin or stored value");
        }
    }
    let known: BTreeSet<String> = inputs.iter().cloned().chain(storage_names.iter().map(|n| (*n).clone())).chain(internal.iter().map(|p| p.name.clone())).collect();
    let storage_groups = [cell.ff.is_some(), cell.latch.is_some(), cell.statetable.is_some()].iter().filter(|x| **x).count();
    if storage_groups > 1 {
        bail!("{at}: more than one of ff, latch and statetable");
    }

    // header and ports
    let mut out = String::new();
    let load_ff = reference.load * written.capacitive_load_unit.si / 1e-15;
    let _ = writeln!(out, "// Generated by alcurve verilog from {source}; do not edit.");
    let _ = writeln!(
        out,
        "// Path delays in ns at an input slew of {:.3} ns and a load of {load_ff:.4} fF ({LOAD_COUNT} x the mean capacitance of {LOAD_CELL} pin {LOAD_PIN}).",
        REFERENCE_SLEW / 1e-9
    );
    out.push_str("`timescale 1ns/1ps\n`celldefine\n");
    let _ = writeln!(out, "module {} ({});", cell.name, ports.iter().map(|p| p.name.as_str()).collect::<Vec<_>>().join(", "));
    for pin in &ports {
        let direction = if pin.direction == Direction::Input { "input " } else { "output" };
        let _ = writeln!(out, "    {direction} {};", pin.name);
    }
    out.push('\n');

    // storage
    let mut body = String::new();
    if let Some(ff) = &cell.ff {
        ff_block(ff, &known, &names, at, &mut body)?;
    }
    if let Some(latch) = &cell.latch {
        latch_block(latch, &known, at, &mut body)?;
    }
    if let Some(table) = &cell.statetable {
        statetable_block(table, &inputs, at, &mut body)?;
    }
    for pin in &internal {
        let node = pin.internal_node.as_deref().unwrap_or_default();
        if pin.name != node {
            let _ = writeln!(body, "    wire {};\n    assign {} = {node};", pin.name, pin.name);
        }
    }
    if !body.is_empty() {
        out.push_str(&body);
        out.push('\n');
    }

    // outputs through buffers, so that the path delays apply to them
    for pin in ports.iter().filter(|p| p.direction == Direction::Output) {
        let at = format!("{at} pin {}", pin.name);
        let text = match (&pin.function, &pin.state_function) {
            (Some(text), None) | (None, Some(text)) => text,
            (Some(_), Some(_)) => bail!("{at}: both function and state_function"),
            (None, None) => bail!("{at}: an output without function or state_function"),
        };
        let expr = expression(text, &known, &at)?;
        let _ = writeln!(out, "    buf ({}, {});", pin.name, render(&expr));
    }

    // one path an arc, outputs and related pins in pin order
    let mut paths = Vec::new();
    for pin in ports.iter().filter(|p| p.direction == Direction::Output) {
        let mut related: Vec<&str> = Vec::new();
        for timing in &pin.timing {
            if !inputs.contains(&timing.related_pin) {
                bail!("{at} pin {}: related_pin {} is not an input of the cell", pin.name, timing.related_pin);
            }
            if !related.contains(&timing.related_pin.as_str()) {
                related.push(&timing.related_pin);
            }
        }
        for related in related {
            pair_paths(cell, pin, related, &known, written, reference, &mut paths)?;
        }
    }
    if let Some(pin) = cell.pins.iter().find(|p| p.direction != Direction::Output && !p.timing.is_empty()) {
        bail!("{at} pin {}: timing groups on a pin that is no output", pin.name);
    }
    if !paths.is_empty() {
        out.push_str("\n    specify\n");
        for path in &paths {
            let _ = writeln!(out, "        {path}");
        }
        out.push_str("    endspecify\n");
    }
    out.push_str("endmodule\n`endcelldefine\n");
    Ok(out)
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

/// BUILD/verilog/CELL.v for every cell of BUILD/lib/CORNER/alcurve_CORNER.lib.
pub fn command(build: &Path, corner: &str) -> Result<()> {
    let library = build.join("lib").join(corner).join(format!("alcurve_{corner}.lib"));
    let folder = build.join("verilog");

    // stale models go first, so that a failed run leaves none behind
    if folder.exists() {
        for entry in std::fs::read_dir(&folder).with_context(|| format!("{}: cannot list", folder.display()))? {
            let path = entry?.path();
            if path.extension().is_some_and(|e| e == "v") {
                std::fs::remove_file(&path).with_context(|| format!("{}: cannot remove", path.display()))?;
            }
        }
    }

    let written = Written::read(&library)?;
    let reference = Reference::of(&written).with_context(|| library.display().to_string())?;
    let source = library.file_name().map(|n| n.to_string_lossy().to_string()).unwrap_or_default();
    let mut models = Vec::new();
    let mut failures = Vec::new();
    for cell in &written.library.cells {
        match module(&written, cell, &source, reference) {
            Ok(text) => models.push((cell.name.as_str(), text)),
            Err(error) => failures.push(format!("{error:#}")),
        }
    }
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve verilog: {} of {} cells cannot be written from {}", failures.len(), written.library.cells.len(), library.display());
    }

    std::fs::create_dir_all(&folder).with_context(|| format!("{}: cannot make", folder.display()))?;
    for (name, text) in &models {
        let path = folder.join(format!("{name}.v"));
        std::fs::write(&path, text).with_context(|| format!("{}: cannot write", path.display()))?;
    }
    println!("alcurve verilog: {} models in {} from {}", models.len(), folder.display(), library.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    // the reference point falls in the last interval of both axes, off the
    // grid: slew u = (0.1 - 0.05) / 0.15 = 1/3, load 4 x 0.002 pF, v = 0.2
    const SLEWS: &str = "0.01, 0.05, 0.2";
    const LOADS: &str = "0.001, 0.005, 0.02";
    const ROWS: [[f64; 3]; 3] = [[0.03, 0.05, 0.09], [0.07, 0.12, 0.27], [0.11, 0.30, 0.54]];

    // 2/3 x 0.8 x 0.12 + 1/3 x 0.8 x 0.30 + 2/3 x 0.2 x 0.27 + 1/3 x 0.2 x 0.54
    const AT_REFERENCE: f64 = 0.216;

    fn table(kind: &str, scale: f64) -> String {
        let rows: Vec<String> = ROWS.iter().map(|row| format!("\"{}\"", row.map(|v| format!("{}", v * scale)).join(", "))).collect();
        format!("          {kind} (\"t3\") {{\n            index_1 (\"{SLEWS}\");\n            index_2 (\"{LOADS}\");\n            values ({});\n          }}\n", rows.join(", "))
    }

    /// A timing group; a scale of zero leaves that edge's tables out.
    fn timing(related: &str, timing_type: &str, sense: &str, when: Option<&str>, rise: f64, fall: f64) -> String {
        let mut text = format!("        timing () {{\n          related_pin : \"{related}\";\n          timing_type : \"{timing_type}\";\n          timing_sense : \"{sense}\";\n");
        if let Some(when) = when {
            let levels = crate::data::logic::condition(when).unwrap();
            text += &format!("          when : \"{when}\";\n          sdf_cond : \"{}\";\n", crate::data::logic::sdf_condition(&levels));
        }
        if rise > 0.0 {
            text += &table("cell_rise", rise);
            text += &table("rise_transition", rise);
        }
        if fall > 0.0 {
            text += &table("cell_fall", fall);
            text += &table("fall_transition", fall);
        }
        text + "        }\n"
    }

    fn input(name: &str) -> String {
        format!("      pin (\"{name}\") {{\n        direction : \"input\";\n        capacitance : 0.002;\n        rise_capacitance : 0.0021;\n        fall_capacitance : 0.0019;\n      }}\n")
    }

    fn output(name: &str, function: &str, timings: &[String]) -> String {
        format!("      pin (\"{name}\") {{\n        direction : \"output\";\n        {function};\n{}      }}\n", timings.concat())
    }

    fn cell(name: &str, groups: &str, pins: &[String]) -> String {
        format!("    cell (\"{name}\") {{\n      area : 5;\n{groups}{}    }}\n", pins.concat())
    }

    fn library(time_unit: &str, cells: &[String]) -> String {
        format!(
            "library (\"nokit_small\") {{\n  time_unit : \"{time_unit}\";\n  voltage_unit : \"1V\";\n  capacitive_load_unit (1, pf);\n  \
             lu_table_template (\"t3\") {{\n    variable_1 : \"input_net_transition\";\n    variable_2 : \"total_output_net_capacitance\";\n    \
             index_1 (\"1, 2, 3\");\n    index_2 (\"1, 2, 3\");\n  }}\n{}}}\n",
            cells.concat()
        )
    }

    fn buffer() -> String {
        cell(LOAD_CELL, "", &[input("A"), output("X", "function : \"A\"", &[timing("A", "combinational", "positive_unate", None, 1.0, 0.5)])])
    }

    fn xor(first: &str, second: &str) -> String {
        cell("nokit_xor", "", &[input("A"), input("B"), output("X", "function : \"(A&!B) | (!A&B)\"", &[first.to_string(), second.to_string()])])
    }

    fn flop(groups: &str, extra: &[String]) -> String {
        let mut pins = vec![input("CLK"), input("D"), input("RESET_B"), input("SET_B")];
        let timings = [vec![timing("CLK", "rising_edge", "non_unate", None, 1.5, 1.25)], extra.to_vec()].concat();
        pins.push(output("Q", "function : \"IQ\"", &timings));
        pins.push(output("Q_N", "function : \"IQ_N\"", &[timing("CLK", "rising_edge", "non_unate", None, 2.0, 1.75)]));
        cell("nokit_dff", groups, &pins)
    }

    const CLEAR_FF: &str = "      ff (\"IQ\", \"IQ_N\") {\n        clocked_on : \"CLK\";\n        next_state : \"D\";\n        clear : \"!RESET_B\";\n      }\n";

    fn written(text: &str) -> Written {
        Written::from_text(text, "test").unwrap()
    }

    fn model(text: &str, name: &str) -> Result<String> {
        let written = written(text);
        let reference = Reference::of(&written)?;
        module(&written, written.cell(name)?, "nokit_small.lib", reference)
    }

    fn pair(rise: f64, fall: f64) -> String {
        format!("({}, {})", ns(AT_REFERENCE * rise), ns(AT_REFERENCE * fall))
    }

    fn has_line(text: &str, line: &str) -> bool {
        text.lines().any(|l| l.trim() == line)
    }

    #[test]
    fn reference_is_four_buffer_inputs_at_a_tenth_of_a_nanosecond() {
        let reference = Reference::of(&written(&library("1ns", &[buffer()]))).unwrap();
        assert!((reference.slew - 0.1).abs() < 1e-12, "{reference:?}");
        assert!((reference.load - 0.008).abs() < 1e-12, "{reference:?}");
        let error = format!("{:#}", Reference::of(&written(&library("1ns", &[xor("", "")]))).unwrap_err());
        assert!(error.contains(&format!("{LOAD_CELL} is not in the library")), "{error}");
    }

    #[test]
    fn combinational_path_at_the_reference_point() {
        let text = model(&library("1ns", &[buffer()]), LOAD_CELL).unwrap();
        assert_eq!(pair(1.0, 0.5), "(0.216000, 0.108000)");
        assert!(has_line(&text, &format!("(A +=> X) = {};", pair(1.0, 0.5))), "{text}");
        assert!(has_line(&text, "buf (X, A);"), "{text}");
        assert!(text.starts_with("// Generated by alcurve verilog from nokit_small.lib; do not edit.\n"), "{text}");
        assert!(text.contains("a load of 8.0000 fF (4 x the mean capacitance of sky130_fd_sc_hd__buf_2 pin A)"), "{text}");
        assert!(text.contains("module sky130_fd_sc_hd__buf_2 (A, X);"), "{text}");
    }

    #[test]
    fn picoseconds_are_written_in_nanoseconds() {
        let scaled = cell(LOAD_CELL, "", &[input("A"), output("X", "function : \"A\"", &[timing("A", "combinational", "positive_unate", None, 1000.0, 500.0)])])
            .replace(SLEWS, "10, 50, 200");
        let text = model(&library("1ps", &[scaled]), LOAD_CELL).unwrap();
        assert!(has_line(&text, &format!("(A +=> X) = {};", pair(1.0, 0.5))), "{text}");
    }

    #[test]
    fn when_arcs_get_an_ifnone_of_the_slower_state_in_either_order() {
        // B low is slower to rise, B high slower to fall
        let low = timing("A", "combinational", "positive_unate", Some("!B"), 1.0, 0.5);
        let high = timing("A", "combinational", "negative_unate", Some("B"), 0.75, 1.25);
        for (first, second) in [(&low, &high), (&high, &low)] {
            let text = model(&library("1ns", &[buffer(), xor(first, second)]), "nokit_xor").unwrap();
            assert!(has_line(&text, &format!("if (~B) (A +=> X) = {};", pair(1.0, 0.5))), "{text}");
            assert!(has_line(&text, &format!("if (B) (A -=> X) = {};", pair(0.75, 1.25))), "{text}");
            assert!(has_line(&text, &format!("ifnone (A => X) = {};", pair(1.0, 1.25))), "{text}");
            assert!(has_line(&text, "buf (X, (A & ~B) | (~A & B));"), "{text}");
        }

        // one sense over every state keeps its operator
        let also_low = timing("A", "combinational", "positive_unate", Some("B"), 0.75, 1.25);
        let text = model(&library("1ns", &[buffer(), xor(&low, &also_low)]), "nokit_xor").unwrap();
        assert!(has_line(&text, &format!("ifnone (A +=> X) = {};", pair(1.0, 1.25))), "{text}");
    }

    #[test]
    fn flop_with_a_clear() {
        let clear = timing("RESET_B", "clear", "positive_unate", None, 0.0, 0.8);
        let text = model(&library("1ns", &[buffer(), flop(CLEAR_FF, &[clear])]), "nokit_dff").unwrap();
        assert!(has_line(&text, &format!("(posedge CLK => (Q +: D)) = {};", pair(1.5, 1.25))), "{text}");
        assert!(has_line(&text, &format!("(posedge CLK => (Q_N -: D)) = {};", pair(2.0, 1.75))), "{text}");
        assert!(has_line(&text, &format!("(negedge RESET_B => (Q +: RESET_B)) = ({});", ns(AT_REFERENCE * 0.8))), "{text}");
        let storage = "    reg  IQ;\n    wire IQ_N;\n    reg  IQ_master;\n\n    \
                       always_latch\n        if (~RESET_B)\n            IQ_master <= 1'b0;\n        else if (~CLK)\n            IQ_master <= D;\n    \
                       always_latch\n        if (~RESET_B)\n            IQ <= 1'b0;\n        else if (CLK)\n            IQ <= IQ_master;\n    \
                       assign IQ_N = ~IQ;\n";
        assert!(text.contains(storage), "{text}");
        assert!(!text.contains("always @"), "{text}");
        assert!(text.contains("module nokit_dff (CLK, D, RESET_B, SET_B, Q, Q_N);"), "{text}");
    }

    #[test]
    fn flop_without_controls_keeps_its_edge_block() {
        let plain = CLEAR_FF.replace("        clear : \"!RESET_B\";\n", "");
        let text = model(&library("1ns", &[buffer(), flop(&plain, &[])]), "nokit_dff").unwrap();
        let storage = "    reg  IQ;\n    wire IQ_N;\n\n    always @(posedge CLK)\n        IQ <= D;\n    assign IQ_N = ~IQ;\n";
        assert!(text.contains(storage), "{text}");
        assert!(!text.contains("always_latch") && !text.contains("IQ_master"), "{text}");
    }

    #[test]
    fn clear_and_preset_need_their_variables() {
        let both = CLEAR_FF.replace("      }\n", "        preset : \"!SET_B\";\n      }\n");
        let error = format!("{:#}", model(&library("1ns", &[buffer(), flop(&both, &[])]), "nokit_dff").unwrap_err());
        assert!(error.contains("nokit_dff ff: clear and preset together without clear_preset_var1 and clear_preset_var2"), "{error}");

        let vars = both.replace("      }\n", "        clear_preset_var1 : \"L\";\n        clear_preset_var2 : \"L\";\n      }\n");
        let text = model(&library("1ns", &[buffer(), flop(&vars, &[])]), "nokit_dff").unwrap();
        let storage = "    reg  IQ;\n    reg  IQ_N;\n    reg  IQ_master;\n    reg  IQ_N_master;\n\n    \
                       always_latch\n        if (~RESET_B & ~SET_B)\n            begin IQ_master <= 1'b0; IQ_N_master <= 1'b0; end\n        \
                       else if (~RESET_B)\n            begin IQ_master <= 1'b0; IQ_N_master <= 1'b1; end\n        \
                       else if (~SET_B)\n            begin IQ_master <= 1'b1; IQ_N_master <= 1'b0; end\n        \
                       else if (~CLK)\n            begin IQ_master <= D; IQ_N_master <= ~D; end\n    \
                       always_latch\n        if (~RESET_B & ~SET_B)\n            begin IQ <= 1'b0; IQ_N <= 1'b0; end\n        \
                       else if (~RESET_B)\n            begin IQ <= 1'b0; IQ_N <= 1'b1; end\n        else if (~SET_B)\n            begin IQ <= 1'b1; IQ_N <= 1'b0; end\n        \
                       else if (CLK)\n            begin IQ <= IQ_master; IQ_N <= IQ_N_master; end\n\n    buf (Q, IQ);\n";
        assert!(text.contains(storage), "{text}");

        let toggle = vars.replace("clear_preset_var1 : \"L\"", "clear_preset_var1 : \"T\"");
        let error = format!("{:#}", model(&library("1ns", &[buffer(), flop(&toggle, &[])]), "nokit_dff").unwrap_err());
        assert!(error.contains("clear_preset_var1: value 'T' is not L, H or X"), "{error}");
    }

    const GATE_PINS: &str = "      pin (\"M0\") {\n        direction : \"internal\";\n        internal_node : \"M0\";\n      }\n";

    fn clock_gate(table: &str) -> String {
        let statetable = format!("      statetable (\"CLK GATE\", \"M0\") {{\n        table : \"{table}\";\n      }}\n");
        let gclk = output("GCLK", "state_function : \"CLK & M0\"", &[timing("CLK", "combinational", "positive_unate", None, 1.0, 1.0)]);
        cell("nokit_gate", &statetable, &[input("CLK"), input("GATE"), gclk, GATE_PINS.to_string()])
    }

    #[test]
    fn statetable_of_a_clock_gate() {
        let text = model(&library("1ns", &[buffer(), clock_gate("L L : - : L, L H : - : H, H - : - : N")]), "nokit_gate").unwrap();
        let storage = "    reg  M0;\n\n    always_latch\n        if (~CLK & ~GATE)\n            M0 <= 1'b0;\n        else if (~CLK & GATE)\n            M0 <= 1'b1;\n";
        assert!(text.contains(storage), "{text}");
        assert!(has_line(&text, "buf (GCLK, CLK & M0);"), "{text}");
        assert!(text.contains("module nokit_gate (CLK, GATE, GCLK);"), "{text}");
    }

    #[test]
    fn untranslatable_statetables_fail_naming_the_row() {
        for (table, expected) in [
            ("L L : - : L, L H : - : H", "no row for CLK=1 GATE=0"),
            ("L L : - : L, L H : - : H, H - : - : N, - H : - : L", "rows that disagree for CLK=0 GATE=1"),
            ("L L : - : L, L H : - : H, H - : L : N", "row 'H - : L : N' depends on a node's present value"),
            ("L R : - : L, L H : - : H, H - : - : N", "input value 'R' is not L, H or -"),
            ("L L : - : -, L H : - : H, H - : - : N", "next value '-' is not L, H, X or N"),
            ("L L : L, L H : - : H, H - : - : N", "row 'L L : L' is not inputs : nodes : next nodes"),
        ] {
            let error = format!("{:#}", model(&library("1ns", &[buffer(), clock_gate(table)]), "nokit_gate").unwrap_err());
            assert!(error.contains("nokit_gate statetable") && error.contains(expected), "{table}: {error}");
        }
    }

    #[test]
    fn a_missing_table_fails_naming_it() {
        let rise_only = timing("A", "combinational", "positive_unate", None, 1.0, 0.0);
        let broken = cell(LOAD_CELL, "", &[input("A"), output("X", "function : \"A\"", &[rise_only])]);
        let error = format!("{:#}", model(&library("1ns", &[broken]), LOAD_CELL).unwrap_err());
        assert!(error.contains("sky130_fd_sc_hd__buf_2 pin X from A combinational: no cell_fall table"), "{error}");

        // a clear needs the table of the edge it forces, and only that one
        let wrong_edge = timing("RESET_B", "clear", "positive_unate", None, 0.8, 0.0);
        let error = format!("{:#}", model(&library("1ns", &[buffer(), flop(CLEAR_FF, &[wrong_edge])]), "nokit_dff").unwrap_err());
        assert!(error.contains("a clear arc with cell_rise"), "{error}");
        let both_edges = timing("RESET_B", "clear", "positive_unate", None, 0.8, 0.8);
        let error = format!("{:#}", model(&library("1ns", &[buffer(), flop(CLEAR_FF, &[both_edges])]), "nokit_dff").unwrap_err());
        assert!(error.contains("a clear arc with cell_rise"), "{error}");
    }

    #[test]
    fn untranslatable_groups_fail_naming_them() {
        let xor_arcs = || (timing("A", "combinational", "positive_unate", Some("!B"), 1.0, 0.5), timing("A", "combinational", "negative_unate", Some("B"), 1.0, 0.5));
        let (low, high) = xor_arcs();
        let cases: Vec<(String, &str, &str)> = vec![
            (library("1ns", &[buffer(), flop(CLEAR_FF, &[timing("CLK", "setup_rising", "non_unate", None, 1.0, 1.0)])]), "nokit_dff", "timing_type setup_rising is not written as a path"),
            (library("1ns", &[buffer(), flop(&CLEAR_FF.replace("next_state : \"D\"", "next_state : \"D & Z\""), &[])]), "nokit_dff", "'D & Z' names Z"),
            (library("1ns", &[buffer(), flop(&CLEAR_FF.replace("clocked_on : \"CLK\"", "clocked_on : \"!CLK\""), &[])]), "nokit_dff", "timing_type rising_edge, but clocked_on '!CLK' makes it falling_edge"),
            (library("1ns", &[buffer(), flop(&CLEAR_FF.replace("clocked_on : \"CLK\"", "clocked_on : \"CLK & D\""), &[])]), "nokit_dff", "clocked_on 'CLK & D' is not CLK or its inverse"),
            (library("1ns", &[buffer(), flop(CLEAR_FF, &[timing("RESET_B", "clear", "negative_unate", None, 0.0, 0.8)])]), "nokit_dff", "timing_sense negative_unate, but clear '!RESET_B' makes it positive_unate"),
            (library("1ns", &[buffer(), flop(CLEAR_FF, &[timing("SET_B", "preset", "negative_unate", None, 0.8, 0.0)])]), "nokit_dff", "a preset arc, but the storage group has no preset"),
            (library("1ns", &[buffer(), flop("", &[])]), "nokit_dff", "'IQ' names IQ, which is no input, stored value or internal pin"),
            (library("1ns", &[buffer(), flop(CLEAR_FF, &[]).replace("pin (\"SET_B\")", "pin (\"IQ_master\")")]), "nokit_dff", "IQ_master, the master latch of IQ, is also a pin or stored value"),
            (library("1ns", &[buffer(), cell("nokit_dff", "", &[input("CLK"), input("D"), output("Q", "function : \"D\"", &[timing("CLK", "rising_edge", "non_unate", None, 1.0, 1.0)])])]), "nokit_dff", "a sequential arc in a cell without exactly one ff or latch group"),
            (library("1ns", &[buffer(), flop(CLEAR_FF, &[]).replace("function : \"IQ_N\"", "function : \"IQ & D\"")]), "nokit_dff", "function 'IQ & D' is neither IQ nor IQ_N"),
            (library("1ns", &[buffer(), xor(&low, &timing("A", "combinational", "non_unate", None, 1.0, 1.0))]), "nokit_xor", "a combinational timing group without when beside those with one"),
            (library("1ns", &[buffer(), flop(CLEAR_FF, &[]).replace("timing_type : \"rising_edge\";", "timing_type : \"rising_edge\";\n          when : \"D\";\n          sdf_cond : \"D == 1'b1\";")]), "nokit_dff", "a when on a rising_edge arc is not written"),
            (library("1ns", &[buffer(), xor(&timing("A", "combinational", "positive_unate", None, 1.0, 1.0), &timing("A", "combinational", "positive_unate", None, 1.0, 1.0))]), "nokit_xor", "two combinational timing groups without when"),
            (library("1ns", &[buffer(), xor(&low, &high).replace("(A&!B) | (!A&B)", "(A&!B) # (!A&B)")]), "nokit_xor", "not a Liberty boolean expression"),
            (library("1ns", &[buffer(), xor(&low, &high).replace("pin (\"B\")", "pin (\"wire\")").replace("!B", "!wire").replace("\"B\"", "\"wire\"")]), "nokit_xor", "'wire' is not a plain Verilog identifier"),
        ];
        for (text, name, expected) in cases {
            let error = format!("{:#}", model(&text, name).unwrap_err());
            assert!(error.contains(name) && error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn a_negative_delay_at_the_reference_point_fails() {
        let early = buffer().replacen("\"0.07, 0.12, 0.27\"", "\"0.07, -0.9, -0.9\"", 1);
        assert_ne!(early, buffer());
        let error = format!("{:#}", model(&library("1ns", &[early]), LOAD_CELL).unwrap_err());
        assert!(error.contains("combinational: cell_rise is -0.484") && error.contains("which no path delay can carry"), "{error}");
    }

    #[test]
    fn a_reference_point_just_past_a_table_fails() {
        let short = buffer().replace(SLEWS, "0.01, 0.05, 0.0999");
        let error = format!("{:#}", model(&library("1ns", &[short]), LOAD_CELL).unwrap_err());
        assert!(error.contains("cell_rise at the reference point") && error.contains("outside the table"), "{error}");
        let short = buffer().replace(LOADS, "0.001, 0.005, 0.00799");
        let error = format!("{:#}", model(&library("1ns", &[short]), LOAD_CELL).unwrap_err());
        assert!(error.contains("outside the table"), "{error}");
    }
}
