// ---------------------------------------------------------------------------
// sdf.rs: SDF of a mapped netlist from the written NLDM tables
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::data::interp;
use crate::data::model::{Cell, Direction, Table, Timing};
use crate::data::netlist::Netlist;
use crate::liberty::read::Written;

// ---------------------------------------------------------------------------
// environment: port load and input slew from the design's SDC
// ---------------------------------------------------------------------------

/// Input slew of every primary input and load on every primary output, in
/// the library's units, as the SDC gives them to OpenSTA.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Environment {
    pub input_slew: f64,
    pub port_load: f64,
}

impl Environment {
    /// Reads `set_input_transition VALUE [all_inputs]` and
    /// `set_load VALUE [all_outputs]`, each exactly once; any other form of
    /// either command is refused, so that no port takes another figure.
    pub fn from_sdc(text: &str) -> Result<Environment> {
        let mut input_slew = None;
        let mut port_load = None;
        for (number, line) in text.lines().enumerate() {
            let line = line.split('#').next().unwrap_or("").trim();
            let words: Vec<&str> = line.split_whitespace().collect();
            let (slot, target, name) = match words.first() {
                Some(&"set_input_transition") => (&mut input_slew, "[all_inputs]", "set_input_transition"),
                Some(&"set_load") => (&mut port_load, "[all_outputs]", "set_load"),
                _ => continue,
            };
            let [_, value, object] = words.as_slice() else {
                bail!("line {}: {name} is read only as '{name} VALUE {target}'", number + 1);
            };
            if *object != target {
                bail!("line {}: {name} is read only on {target}", number + 1);
            }
            let value: f64 = value.parse().ok().filter(|v: &f64| v.is_finite() && *v >= 0.0).with_context(|| format!("line {}: {name} '{value}' is not a figure", number + 1))?;
            if slot.replace(value).is_some() {
                bail!("line {}: {name} given twice", number + 1);
            }
        }
        Ok(Environment {
            input_slew: input_slew.context("no set_input_transition VALUE [all_inputs]")?,
            port_load: port_load.context("no set_load VALUE [all_outputs]")?,
        })
    }

    pub fn read(path: &Path) -> Result<Environment> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        Environment::from_sdc(&text).with_context(|| path.display().to_string())
    }
}

// ---------------------------------------------------------------------------
// edges and arcs
// ---------------------------------------------------------------------------

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub const BOTH: [Edge; 2] = [Edge::Rise, Edge::Fall];

    pub fn index(self) -> usize {
        match self {
            Edge::Rise => 0,
            Edge::Fall => 1,
        }
    }

    pub fn other(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// Timing types whose output transition OpenSTA passes on to the net. Clear
/// and preset arcs are timed but their transition is not propagated.
const PROPAGATED: [&str; 5] = ["combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge"];
const TIMED: [&str; 7] = ["combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge", "clear", "preset"];

/// The input edges that can move the output on `out` through an arc.
pub fn input_edges(timing: &Timing, out: Edge) -> Result<Vec<Edge>> {
    match timing.timing_type.as_str() {
        "rising_edge" => return Ok(vec![Edge::Rise]),
        "falling_edge" => return Ok(vec![Edge::Fall]),
        _ => {}
    }
    match timing.timing_sense.as_str() {
        "positive_unate" => Ok(vec![out]),
        "negative_unate" => Ok(vec![out.other()]),
        "non_unate" => Ok(vec![Edge::Rise, Edge::Fall]),
        other => bail!("timing_sense {other} is not read"),
    }
}

fn tables(timing: &Timing, out: Edge) -> (Option<&Table>, Option<&Table>) {
    match out {
        Edge::Rise => (timing.cell_rise.as_ref(), timing.rise_transition.as_ref()),
        Edge::Fall => (timing.cell_fall.as_ref(), timing.fall_transition.as_ref()),
    }
}

/// One output edge of one instance arc.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeTiming {
    pub input: Edge,
    pub slew: f64,
    pub load: f64,
    pub delay: f64,
    pub transition: f64,
}

/// One timing group of one instance, at its own slew and load.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcTiming {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub sdf_cond: Option<String>,
    /// output rise and fall; for each, the input edge giving the greatest delay
    pub edges: [Option<EdgeTiming>; 2],
    /// the greatest transition on each output edge over the input edges
    pub transitions: [Option<f64>; 2],
}

/// Every instance arc of a netlist, with the slews and loads it was taken at.
#[derive(Debug, Clone)]
pub struct Timed {
    pub design: String,
    pub time_unit: String,
    pub arcs: Vec<ArcTiming>,
    /// rise and fall slew of each net
    pub slews: BTreeMap<String, [f64; 2]>,
    /// rise and fall load of each driven net
    pub loads: BTreeMap<String, [f64; 2]>,
    /// each table lookup beyond its grid, by arc, edge and point
    pub extrapolated: Vec<String>,
}

// ---------------------------------------------------------------------------
// delay calculation
// ---------------------------------------------------------------------------

/// The driver of a net: a primary input, or an instance's output pin.
#[derive(Debug, Clone, PartialEq)]
enum Driver {
    Port,
    Pin(String),
}

struct Nets<'n> {
    drivers: BTreeMap<&'n str, Driver>,
    loads: BTreeMap<&'n str, [f64; 2]>,
}

fn library_cells<'w>(netlist: &Netlist, written: &'w Written) -> Result<Vec<&'w Cell>> {
    netlist
        .instances
        .iter()
        .map(|instance| {
            let cell = written.cell(&instance.cell).with_context(|| format!("instance {}", instance.name))?;
            for pin in instance.pins.keys() {
                if !cell.pins.iter().any(|p| &p.name == pin) {
                    bail!("instance {}: {} has no pin {pin}", instance.name, cell.name);
                }
            }
            for pin in cell.pins.iter().filter(|p| p.direction != Direction::Internal) {
                if !instance.pins.contains_key(&pin.name) {
                    bail!("instance {}: pin {} of {} is not connected", instance.name, pin.name, cell.name);
                }
            }
            Ok(cell)
        })
        .collect()
}

fn nets<'n>(netlist: &'n Netlist, cells: &[&'n Cell], environment: Environment) -> Result<Nets<'n>> {
    let mut drivers = BTreeMap::new();
    let mut loads: BTreeMap<&str, [f64; 2]> = BTreeMap::new();
    for port in &netlist.inputs {
        drivers.insert(port.as_str(), Driver::Port);
    }
    for port in &netlist.outputs {
        let load = loads.entry(port.as_str()).or_default();
        load[0] += environment.port_load;
        load[1] += environment.port_load;
    }
    for (instance, cell) in netlist.instances.iter().zip(cells) {
        for pin in cell.pins.iter().filter(|p| p.direction != Direction::Internal) {
            let net = instance.pins[&pin.name].as_str();
            match pin.direction {
                Direction::Output => {
                    let driver = Driver::Pin(format!("{}/{}", instance.name, pin.name));
                    if let Some(earlier) = drivers.insert(net, driver) {
                        bail!("net {net} has two drivers, {earlier:?} and {}/{}", instance.name, pin.name);
                    }
                }
                Direction::Input => {
                    let capacitance = pin.capacitance.as_ref().with_context(|| format!("{} pin {}: no capacitance", cell.name, pin.name))?;
                    let load = loads.entry(net).or_default();
                    load[0] += capacitance.rise;
                    load[1] += capacitance.fall;
                }
                Direction::Internal => unreachable!("internal pins are left out above"),
            }
        }
    }
    for net in loads.keys() {
        if !drivers.contains_key(net) {
            bail!("net {net} has loads and no driver");
        }
    }
    Ok(Nets { drivers, loads })
}

/// The timing groups of a cell, output pin by output pin, each checked to be
/// one that the SDF writer times.
fn arcs_of(cell: &Cell) -> Result<Vec<(&str, &Timing)>> {
    let mut out = Vec::new();
    for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
        for timing in &pin.timing {
            if !TIMED.contains(&timing.timing_type.as_str()) {
                bail!("{} {}->{}: timing_type {} is not timed by the SDF writer", cell.name, timing.related_pin, pin.name, timing.timing_type);
            }
            out.push((pin.name.as_str(), timing));
        }
    }
    Ok(out)
}

/// Times every instance arc in an order in which each input slew is known:
/// a driver's nets follow the nets of the arcs whose transition it passes on.
pub fn time(netlist: &Netlist, written: &Written, environment: Environment) -> Result<Timed> {
    let cells = library_cells(netlist, written)?;
    let nets = nets(netlist, &cells, environment)?;
    let mut slews: BTreeMap<String, [f64; 2]> = BTreeMap::new();
    for port in &netlist.inputs {
        slews.insert(port.clone(), [environment.input_slew; 2]);
    }

    let mut done = vec![false; netlist.instances.len()];
    let mut arcs = Vec::new();
    let mut extrapolated = Vec::new();
    loop {
        let mut progress = false;
        for (index, (instance, cell)) in netlist.instances.iter().zip(&cells).enumerate() {
            if done[index] {
                continue;
            }
            let cell_arcs = arcs_of(cell)?;
            let ready = cell_arcs.iter().all(|(_, timing)| {
                !PROPAGATED.contains(&timing.timing_type.as_str()) || slews.contains_key(&instance.pins[&timing.related_pin])
            });
            if !ready {
                continue;
            }

            // propagated arcs first, their greatest transition to each output
            // net, then the clear and preset arcs whose pin is timed already
            let mut outputs: BTreeMap<&str, [Option<f64>; 2]> = BTreeMap::new();
            let mut controls = Vec::new();
            for (pin, timing) in cell_arcs {
                let net = &instance.pins[pin];
                let load = *nets.loads.get(net.as_str()).unwrap_or(&[0.0; 2]);
                if !PROPAGATED.contains(&timing.timing_type.as_str()) {
                    controls.push((pin, timing, load));
                    continue;
                }
                let arc = arc_timing(instance.name.as_str(), &cell.name, pin, timing, &instance.pins[&timing.related_pin], load, &slews, &mut extrapolated)?;
                let entry = outputs.entry(pin).or_default();
                for edge in Edge::BOTH {
                    if let Some(transition) = arc.transitions[edge.index()] {
                        let slot = &mut entry[edge.index()];
                        *slot = Some(slot.map_or(transition, |t: f64| t.max(transition)));
                    }
                }
                arcs.push(arc);
            }
            for (pin, transitions) in &outputs {
                let net = &instance.pins[*pin];
                let [Some(rise), Some(fall)] = transitions else {
                    bail!("{} {}: output {pin} lacks a rise or a fall transition over its arcs", instance.name, cell.name);
                };
                slews.insert(net.clone(), [*rise, *fall]);
            }
            for (pin, timing, load) in controls {
                let related = &instance.pins[&timing.related_pin];
                if !slews.contains_key(related) {
                    // a clear or preset pin driven by a net still untimed
                    continue;
                }
                arcs.push(arc_timing(instance.name.as_str(), &cell.name, pin, timing, related, load, &slews, &mut extrapolated)?);
            }
            done[index] = true;
            progress = true;
        }
        if done.iter().all(|d| *d) {
            break;
        }
        if !progress {
            let stuck: Vec<&str> = netlist.instances.iter().zip(&done).filter(|(_, d)| !**d).map(|(i, _)| i.name.as_str()).collect();
            bail!("no order times instances {}: a combinational loop, or an input net without a driver", stuck.join(", "));
        }
    }

    // clear and preset arcs skipped above because their pin's net came later
    let timed: BTreeSet<(String, String, String, Option<String>)> =
        arcs.iter().map(|a| (a.instance.clone(), a.from.clone(), a.to.clone(), a.sdf_cond.clone())).collect();
    for (instance, cell) in netlist.instances.iter().zip(&cells) {
        for (pin, timing) in arcs_of(cell)? {
            let key = (instance.name.clone(), timing.related_pin.clone(), pin.to_string(), timing.sdf_cond.clone());
            if timed.contains(&key) {
                continue;
            }
            let related = &instance.pins[&timing.related_pin];
            let load = *nets.loads.get(instance.pins[pin].as_str()).unwrap_or(&[0.0; 2]);
            arcs.push(arc_timing(&instance.name, &cell.name, pin, timing, related, load, &slews, &mut extrapolated)?);
        }
    }

    let loads = nets
        .drivers
        .iter()
        .filter(|(_, driver)| matches!(driver, Driver::Pin(_)))
        .map(|(net, _)| (net.to_string(), *nets.loads.get(net).unwrap_or(&[0.0; 2])))
        .collect();
    arcs.sort_by_key(|a| netlist.instances.iter().position(|i| i.name == a.instance));
    Ok(Timed { design: netlist.module.clone(), time_unit: written.time_unit.text.clone(), arcs, slews, loads, extrapolated })
}

#[allow(clippy::too_many_arguments)]
fn arc_timing(
    instance: &str,
    cell: &str,
    pin: &str,
    timing: &Timing,
    related_net: &str,
    load: [f64; 2],
    slews: &BTreeMap<String, [f64; 2]>,
    extrapolated: &mut Vec<String>,
) -> Result<ArcTiming> {
    let name = format!("{instance} ({cell}) {}->{pin}{}", timing.related_pin, timing.when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default());
    let input_slews = slews.get(related_net).with_context(|| format!("{name}: net {related_net} has no slew"))?;
    let mut edges = [None, None];
    let mut transitions = [None, None];
    for out in Edge::BOTH {
        let (delay_table, transition_table) = tables(timing, out);
        let Some(delay_table) = delay_table else {
            continue;
        };
        let transition_table = transition_table.with_context(|| format!("{name}: cell_{} without its transition", out.name()))?;
        let load = load[out.index()];
        for input in input_edges(timing, out).with_context(|| name.clone())? {
            let slew = input_slews[input.index()];
            let mut lookup = |table: &Table, what: &str| -> Result<f64> {
                let (value, beyond) = interp::bilinear_extended(&table.index_1, &table.index_2, &table.values, slew, load).with_context(|| format!("{name} {what}"))?;
                if beyond {
                    extrapolated.push(format!("{name} {what} at slew {slew} and load {load}: beyond the grid, extrapolated"));
                }
                Ok(value)
            };
            let delay = lookup(delay_table, &format!("cell_{}", out.name()))?;
            let transition = lookup(transition_table, &format!("{}_transition", out.name()))?;
            let slot = &mut edges[out.index()];
            if slot.as_ref().is_none_or(|e: &EdgeTiming| delay > e.delay) {
                *slot = Some(EdgeTiming { input, slew, load, delay, transition });
            }
            let worst = &mut transitions[out.index()];
            *worst = Some(worst.map_or(transition, |t: f64| t.max(transition)));
        }
    }
    Ok(ArcTiming {
        instance: instance.to_string(),
        cell: cell.to_string(),
        from: timing.related_pin.clone(),
        to: pin.to_string(),
        timing_type: timing.timing_type.clone(),
        timing_sense: timing.timing_sense.clone(),
        sdf_cond: timing.sdf_cond.clone(),
        edges,
        transitions,
    })
}

// ---------------------------------------------------------------------------
// writing
// ---------------------------------------------------------------------------

/// An SDF identifier: every character other than a letter, digit or
/// underscore is escaped.
pub fn identifier(name: &str) -> String {
    let mut out = String::new();
    for c in name.chars() {
        if !(c.is_ascii_alphanumeric() || c == '_') {
            out.push('\\');
        }
        out.push(c);
    }
    out
}

/// The input port of an IOPATH: with its edge where only one input edge
/// moves the output.
fn input_port(arc: &ArcTiming) -> String {
    let edges: BTreeSet<Edge> = arc.edges.iter().flatten().map(|e| e.input).collect();
    let single = match arc.timing_type.as_str() {
        "rising_edge" => Some(Edge::Rise),
        "falling_edge" => Some(Edge::Fall),
        "clear" | "preset" if edges.len() == 1 => edges.first().copied(),
        _ => None,
    };
    match single {
        Some(Edge::Rise) => format!("(posedge {})", identifier(&arc.from)),
        Some(Edge::Fall) => format!("(negedge {})", identifier(&arc.from)),
        None => identifier(&arc.from),
    }
}

fn value(delay: Option<f64>) -> String {
    match delay {
        Some(d) => format!("({d:.6}:{d:.6}:{d:.6})"),
        None => "()".to_string(),
    }
}

/// SDF IOPATH entries of one instance: (condition, input port, output, rise, fall).
type Entry = (Option<String>, String, String, Option<f64>, Option<f64>);

fn entries(arcs: &[&ArcTiming], with_cond: bool) -> Vec<Entry> {
    let delay = |arc: &ArcTiming, edge: Edge| arc.edges[edge.index()].as_ref().map(|e| e.delay);
    if with_cond {
        return arcs.iter().map(|a| (a.sdf_cond.clone(), input_port(a), a.to.clone(), delay(a, Edge::Rise), delay(a, Edge::Fall))).collect();
    }

    // without COND, the arcs between one pair of pins fold into one IOPATH
    // carrying the slower state's figure on each edge
    let mut out: Vec<Entry> = Vec::new();
    for arc in arcs {
        let port = input_port(arc);
        let greater = |a: Option<f64>, b: Option<f64>| match (a, b) {
            (Some(a), Some(b)) => Some(a.max(b)),
            (a, b) => a.or(b),
        };
        match out.iter_mut().find(|e| e.1 == port && e.2 == arc.to) {
            Some(entry) => {
                entry.3 = greater(entry.3, delay(arc, Edge::Rise));
                entry.4 = greater(entry.4, delay(arc, Edge::Fall));
            }
            None => out.push((None, port, arc.to.clone(), delay(arc, Edge::Rise), delay(arc, Edge::Fall))),
        }
    }
    out
}

/// SDF 3.0 text; `with_cond` false gives the copy for simulators that do not
/// read COND, one IOPATH a pin pair at the slower state.
pub fn write(timed: &Timed, with_cond: bool) -> String {
    let mut out = String::new();
    out.push_str("(DELAYFILE\n");
    let _ = writeln!(out, "  (SDFVERSION \"3.0\")");
    let _ = writeln!(out, "  (DESIGN \"{}\")", timed.design);
    let _ = writeln!(out, "  (VENDOR \"alcurve\")");
    let _ = writeln!(out, "  (PROGRAM \"alcurve sdf\")");
    let _ = writeln!(out, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION"));
    let _ = writeln!(out, "  (DIVIDER /)");
    let _ = writeln!(out, "  (TIMESCALE {})", timed.time_unit);

    let mut order: Vec<&str> = Vec::new();
    for arc in &timed.arcs {
        if !order.contains(&arc.instance.as_str()) {
            order.push(&arc.instance);
        }
    }
    for instance in order {
        let arcs: Vec<&ArcTiming> = timed.arcs.iter().filter(|a| a.instance == instance).collect();
        let _ = writeln!(out, "  (CELL");
        let _ = writeln!(out, "    (CELLTYPE \"{}\")", arcs[0].cell);
        let _ = writeln!(out, "    (INSTANCE {})", identifier(instance));
        let _ = writeln!(out, "    (DELAY");
        let _ = writeln!(out, "      (ABSOLUTE");
        for (cond, port, output, rise, fall) in entries(&arcs, with_cond) {
            let path = format!("(IOPATH {port} {} {} {})", identifier(&output), value(rise), value(fall));
            match cond {
                Some(cond) => {
                    let _ = writeln!(out, "        (COND {cond} {path})");
                }
                None => {
                    let _ = writeln!(out, "        {path}");
                }
            }
        }
        let _ = writeln!(out, "      )");
        let _ = writeln!(out, "    )");
        let _ = writeln!(out, "  )");
    }
    out.push_str(")\n");
    out
}

/// Every instance arc and edge, one row each, for reports.
pub fn csv(timed: &Timed) -> String {
    let mut out = String::from("instance,cell,from,to,timing_type,sdf_cond,edge,input_edge,slew,load,delay,transition\n");
    for arc in &timed.arcs {
        for edge in Edge::BOTH {
            if let Some(e) = &arc.edges[edge.index()] {
                let _ = writeln!(
                    out,
                    "{},{},{},{},{},{},{},{},{:.6},{:.6},{:.6},{:.6}",
                    arc.instance,
                    arc.cell,
                    arc.from,
                    arc.to,
                    arc.timing_type,
                    arc.sdf_cond.as_deref().unwrap_or(""),
                    edge.name(),
                    e.input.name(),
                    e.slew,
                    e.load,
                    e.delay,
                    e.transition
                );
            }
        }
    }
    out
}

// ---------------------------------------------------------------------------
// reading back
// ---------------------------------------------------------------------------

/// One IOPATH of an SDF file, delays in its TIMESCALE.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfPath {
    pub instance: String,
    pub cell: String,
    pub cond: Option<String>,
    pub from: String,
    pub from_edge: Option<Edge>,
    pub to: String,
    pub rise: Option<f64>,
    pub fall: Option<f64>,
}

/// An SDF file as the checks read it.
#[derive(Debug, Clone, PartialEq)]
pub struct SdfFile {
    pub design: String,
    pub timescale: String,
    pub paths: Vec<SdfPath>,
}

#[derive(Debug, Clone, PartialEq)]
enum Node {
    Atom(String),
    List(Vec<Node>),
}

fn sdf_tokens(text: &str) -> Result<Vec<String>> {
    let mut out = Vec::new();
    let mut chars = text.chars().peekable();
    while let Some(c) = chars.next() {
        match c {
            c if c.is_whitespace() => {}
            '(' | ')' => out.push(c.to_string()),
            '"' => {
                let mut word = String::from("\"");
                loop {
                    match chars.next() {
                        Some('"') => break,
                        Some(c) => word.push(c),
                        None => bail!("a quoted string without its end"),
                    }
                }
                out.push(word);
            }
            _ => {
                let mut word = String::new();
                let mut c = c;
                loop {
                    if c == '\\' {
                        word.push(chars.next().context("an escape at the end of the file")?);
                    } else {
                        word.push(c);
                    }
                    match chars.peek() {
                        Some(&next) if !next.is_whitespace() && next != '(' && next != ')' => {
                            c = next;
                            chars.next();
                        }
                        _ => break,
                    }
                }
                out.push(word);
            }
        }
    }
    Ok(out)
}

fn tree(tokens: &[String], at: &mut usize) -> Result<Node> {
    let token = tokens.get(*at).context("unexpected end of the SDF")?;
    *at += 1;
    match token.as_str() {
        "(" => {
            let mut items = Vec::new();
            loop {
                match tokens.get(*at).map(String::as_str) {
                    Some(")") => {
                        *at += 1;
                        return Ok(Node::List(items));
                    }
                    Some(_) => items.push(tree(tokens, at)?),
                    None => bail!("a list without its ')'"),
                }
            }
        }
        ")" => bail!("')' without its '('"),
        atom => Ok(Node::Atom(atom.trim_start_matches('"').to_string())),
    }
}

fn head(node: &Node) -> Option<&str> {
    match node {
        Node::List(items) => match items.first() {
            Some(Node::Atom(a)) => Some(a.as_str()),
            _ => None,
        },
        Node::Atom(_) => None,
    }
}

fn items(node: &Node) -> &[Node] {
    match node {
        Node::List(items) => items,
        Node::Atom(_) => &[],
    }
}

fn atom(node: Option<&Node>, what: &str) -> Result<String> {
    match node {
        Some(Node::Atom(a)) => Ok(a.clone()),
        _ => bail!("{what}: a name expected"),
    }
}

fn child<'n>(node: &'n Node, name: &str) -> Option<&'n Node> {
    items(node).iter().find(|n| head(n) == Some(name))
}

/// `(v)`, `(a:v:b)`, `(a::b)` or `()`: the typical value where there is one,
/// else the single one.
fn delay_value(node: &Node, what: &str) -> Result<Option<f64>> {
    let Node::List(list) = node else {
        bail!("{what}: a delay in parentheses expected");
    };
    match list.as_slice() {
        [] => Ok(None),
        [Node::Atom(text)] => {
            let parts: Vec<&str> = text.split(':').collect();
            let chosen = match parts.as_slice() {
                [one] => *one,
                [_, typical, _] if !typical.is_empty() => typical,
                [min, _, max] if min == max => min,
                _ => bail!("{what}: '{text}' has no typical value"),
            };
            chosen.parse::<f64>().ok().filter(|v| v.is_finite()).map(Some).with_context(|| format!("{what}: '{text}' is not a delay"))
        }
        _ => bail!("{what}: one value or triple expected"),
    }
}

fn iopath(node: &Node, instance: &str, cell: &str, cond: Option<String>) -> Result<SdfPath> {
    let list = items(node);
    let what = format!("instance {instance} IOPATH");
    let (from, from_edge) = match list.get(1) {
        Some(Node::Atom(pin)) => (pin.clone(), None),
        Some(edge @ Node::List(parts)) => {
            let edge = match head(edge) {
                Some("posedge") => Edge::Rise,
                Some("negedge") => Edge::Fall,
                other => bail!("{what}: port edge {other:?} is not read"),
            };
            (atom(parts.get(1), &what)?, Some(edge))
        }
        None => bail!("{what}: no input port"),
    };
    let to = atom(list.get(2), &what)?;
    let values = &list[3.min(list.len())..];
    if values.len() != 2 {
        bail!("{what} {from} {to}: {} delay values, a rise and a fall expected", values.len());
    }
    Ok(SdfPath {
        instance: instance.to_string(),
        cell: cell.to_string(),
        cond,
        from,
        from_edge,
        to,
        rise: delay_value(&values[0], &what)?,
        fall: delay_value(&values[1], &what)?,
    })
}

impl SdfFile {
    pub fn read(path: &Path) -> Result<SdfFile> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        SdfFile::from_text(&text).with_context(|| path.display().to_string())
    }

    pub fn from_text(text: &str) -> Result<SdfFile> {
        let tokens = sdf_tokens(text)?;
        let mut at = 0;
        let root = tree(&tokens, &mut at)?;
        if at != tokens.len() {
            bail!("text after the DELAYFILE");
        }
        if head(&root) != Some("DELAYFILE") {
            bail!("no DELAYFILE");
        }
        let field = |name: &str| child(&root, name).map(|n| atom(items(n).get(1), name)).transpose();
        let design = field("DESIGN")?.context("no DESIGN")?;
        let timescale = field("TIMESCALE")?.context("no TIMESCALE")?;
        let mut paths = Vec::new();
        for cell in items(&root).iter().filter(|n| head(n) == Some("CELL")) {
            let celltype = atom(child(cell, "CELLTYPE").and_then(|n| items(n).get(1)), "CELLTYPE")?;
            let instance = atom(child(cell, "INSTANCE").and_then(|n| items(n).get(1)), "INSTANCE")?;
            for part in items(cell).iter().skip(1) {
                match head(part) {
                    Some("CELLTYPE") | Some("INSTANCE") => {}
                    Some("DELAY") => {
                        for kind in items(part).iter().skip(1) {
                            if head(kind) != Some("ABSOLUTE") {
                                bail!("instance {instance}: {:?} delays are not read", head(kind));
                            }
                            for entry in items(kind).iter().skip(1) {
                                match head(entry) {
                                    Some("IOPATH") => paths.push(iopath(entry, &instance, &celltype, None)?),
                                    Some("COND") => {
                                        let parts = items(entry);
                                        let split = parts.iter().position(|n| matches!(n, Node::List(_))).with_context(|| format!("instance {instance}: COND without its IOPATH"))?;
                                        let words: Vec<String> = parts[1..split].iter().map(|n| atom(Some(n), "COND")).collect::<Result<_>>()?;
                                        if words.is_empty() || split + 1 != parts.len() || head(&parts[split]) != Some("IOPATH") {
                                            bail!("instance {instance}: COND is read as COND expression (IOPATH ...)");
                                        }
                                        paths.push(iopath(&parts[split], &instance, &celltype, Some(words.join(" ")))?);
                                    }
                                    other => bail!("instance {instance}: {other:?} is not read"),
                                }
                            }
                        }
                    }
                    other => bail!("instance {instance}: {other:?} is not read"),
                }
            }
        }
        if paths.is_empty() {
            bail!("no IOPATH");
        }
        Ok(SdfFile { design, timescale, paths })
    }
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

/// The copy of an SDF path without COND, for Icarus.
pub fn icarus_path(sdf: &Path) -> std::path::PathBuf {
    let stem = sdf.file_stem().and_then(|s| s.to_str()).unwrap_or("design");
    sdf.with_file_name(format!("{stem}_icarus.sdf"))
}

/// Writes SDF, its copy without COND and a CSV of every arc beside it.
pub fn command(library: &Path, netlist: &Path, sdc: &Path, sdf: &Path) -> Result<()> {
    let written = Written::read(library)?;
    let netlist = Netlist::read(netlist)?;
    let environment = Environment::read(sdc)?;
    let mut timed = time(&netlist, &written, environment)?;
    timed.extrapolated.sort();
    timed.extrapolated.dedup();

    if let Some(folder) = sdf.parent() {
        std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make", folder.display()))?;
    }
    let copy = icarus_path(sdf);
    let table = sdf.with_extension("csv");
    std::fs::write(sdf, write(&timed, true)).with_context(|| format!("{}: cannot write", sdf.display()))?;
    std::fs::write(&copy, write(&timed, false)).with_context(|| format!("{}: cannot write", copy.display()))?;
    std::fs::write(&table, csv(&timed)).with_context(|| format!("{}: cannot write", table.display()))?;

    let instances: BTreeSet<&str> = timed.arcs.iter().map(|a| a.instance.as_str()).collect();
    for note in &timed.extrapolated {
        println!("note: {note}");
    }
    println!(
        "{}: {} instances, {} arcs, input slew {} and port load {} in library units, {} lookups beyond a grid",
        sdf.display(),
        instances.len(),
        timed.arcs.len(),
        environment.input_slew,
        environment.port_load,
        timed.extrapolated.len()
    );
    println!("{}: one IOPATH a pin pair, the slower state's figure", copy.display());
    println!("{}: every arc and edge", table.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const SDC: &str = "create_clock -name clk -period 10 [get_ports clk]\nset_input_transition 0.05 [all_inputs]  # ns\nset_load 0.005 [all_outputs]\n";

    #[test]
    fn sdc_gives_slew_and_load() {
        assert_eq!(Environment::from_sdc(SDC).unwrap(), Environment { input_slew: 0.05, port_load: 0.005 });
    }

    #[test]
    fn sdc_in_another_form_fails() {
        let cases = [
            (SDC.replace("set_load 0.005 [all_outputs]\n", ""), "no set_load"),
            (SDC.replace("set_input_transition 0.05 [all_inputs]", ""), "no set_input_transition"),
            (format!("{SDC}set_load 0.006 [all_outputs]\n"), "given twice"),
            (SDC.replace("0.005 [all_outputs]", "0.005 [all_inputs]"), "only on [all_outputs]"),
            (SDC.replace("0.005", "five"), "not a figure"),
            (SDC.replace("0.005", "-0.005"), "not a figure"),
            (SDC.replace("set_load 0.005", "set_load -pin_load 0.005"), "read only as"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", Environment::from_sdc(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    const FILE: &str = "(DELAYFILE\n (SDFVERSION \"3.0\")\n (DESIGN \"top\")\n (TIMESCALE 1ns)\n (CELL\n  (CELLTYPE \"xor2_1\")\n  (INSTANCE u\\$1)\n  (DELAY\n   (ABSOLUTE\n    (COND B == 1'b0 (IOPATH A X (0.1:0.2:0.3) (0.4::0.4)))\n    (IOPATH (posedge CLK) Q () (0.5))\n   )\n  )\n )\n)\n";

    #[test]
    fn sdf_paths_read_back() {
        let file = SdfFile::from_text(FILE).unwrap();
        assert_eq!((file.design.as_str(), file.timescale.as_str()), ("top", "1ns"));
        assert_eq!(file.paths.len(), 2);
        let first = &file.paths[0];
        assert_eq!((first.instance.as_str(), first.cond.as_deref(), first.rise, first.fall), ("u$1", Some("B == 1'b0"), Some(0.2), Some(0.4)));
        assert_eq!((file.paths[1].from_edge, file.paths[1].rise, file.paths[1].fall), (Some(Edge::Rise), None, Some(0.5)));
    }

    #[test]
    fn garbled_sdf_fails() {
        let cases = [
            (FILE.replace("(0.4::0.4)", "(0.4:x:0.5)"), "not a delay"),
            (FILE.replace("(0.4::0.4)", "(0.3::0.4)"), "no typical value"),
            (FILE.replace(" (0.4::0.4)", ""), "a rise and a fall"),
            (FILE.replace("(TIMESCALE 1ns)", ""), "no TIMESCALE"),
            (FILE.replace("(posedge CLK)", "(edge CLK)"), "port edge"),
            (FILE.replace("(ABSOLUTE", "(INCREMENT"), "not read"),
            (FILE.replace("COND B == 1'b0 (IOPATH", "COND (IOPATH"), "COND is read as"),
            (FILE.trim_end().trim_end_matches(')').to_string(), "without its ')'"),
            (FILE.replace("(IOPATH (posedge CLK)", "(INTERCONNECT (posedge CLK)"), "\"INTERCONNECT\") is not read"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", SdfFile::from_text(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn identifiers_escape_what_is_not_a_word() {
        assert_eq!(identifier("_12_"), "_12_");
        assert_eq!(identifier("u$1[0]"), "u\\$1\\[0\\]");
    }
}
