// ---------------------------------------------------------------------------
// design.rs: ngspice deck of a mapped netlist
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::data::header::Header;
use crate::data::netlist::Netlist;
use crate::kit::Subcircuit;
use crate::simulation::deck::{fill, opening_values, seconds};

pub const DESIGN_TEMPLATE: &str = include_str!("../../templates/design.sp");

/// The waveform file that the deck writes in its run folder.
pub const WAVES: &str = "waves.txt";

/// A port's PWL breakpoints, seconds and volts in time order.
#[derive(Debug, Clone, PartialEq)]
pub struct PortSource {
    pub port: String,
    pub points: Vec<(f64, f64)>,
}

/// What the deck needs from outside the netlist.
pub struct DesignSetup<'a> {
    pub header: &'a Header,
    pub models: String,
    pub section: String,
    /// the file of subcircuits, beside the deck
    pub netlist: String,
    pub scale: String,
    pub options: String,
}

/// The run's transient: stop time and step bound, seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transient {
    pub stop: f64,
    pub tmax: f64,
}

/// What a deck may hold beyond the default: one source a cell type on a
/// supply port, and control lines after the waveform file is written.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct DeckOptions {
    /// a supply port (`VPWR`) whose every cell type gets a source of its own,
    /// so that each type's supply current can be measured apart
    pub split_supply: Option<String>,
    /// control lines run after the transient and `wrdata`, before the end marker
    pub control: Vec<String>,
}

#[derive(Debug, Clone)]
pub struct DesignDeck {
    pub text: String,
    /// node of every net
    pub nodes: BTreeMap<String, String>,
    /// nets written to the waveform file, in column order
    pub probes: Vec<String>,
    /// with a split supply: the source of each cell type, by cell
    pub supplies: BTreeMap<String, String>,
}

/// The SPICE node of a net: lower case, every other character than a letter,
/// digit or underscore as an underscore, under a prefix that keeps it clear
/// of the supply nodes.
pub fn node(net: &str) -> String {
    format!("n_{}", spice_name(net))
}

/// A Verilog name as a SPICE name: lower case, other characters than
/// letters, digits and underscores as underscores.
fn spice_name(name: &str) -> String {
    name.chars().map(|c| if c.is_ascii_alphanumeric() || c == '_' { c.to_ascii_lowercase() } else { '_' }).collect()
}

/// Every net of the netlist with its node; two nets on one node fail.
fn nodes(netlist: &Netlist) -> Result<BTreeMap<String, String>> {
    let mut nets: BTreeSet<&str> = BTreeSet::new();
    nets.extend(netlist.inputs.iter().map(String::as_str));
    nets.extend(netlist.outputs.iter().map(String::as_str));
    for instance in &netlist.instances {
        nets.extend(instance.pins.values().map(String::as_str));
    }
    let mut out = BTreeMap::new();
    let mut taken: BTreeMap<String, &str> = BTreeMap::new();
    for net in nets {
        if net.contains('\'') {
            bail!("net {net}: a constant is not driven in the deck");
        }
        let name = node(net);
        if let Some(other) = taken.insert(name.clone(), net) {
            bail!("nets {other} and {net} share the node {name}");
        }
        out.insert(net.to_string(), name);
    }
    Ok(out)
}

fn pwl(points: &[(f64, f64)]) -> Result<String> {
    if points.is_empty() {
        bail!("no breakpoint");
    }
    if points.iter().any(|(t, v)| !t.is_finite() || !v.is_finite()) || points[0].0 < 0.0 {
        bail!("a breakpoint is not a time from 0 and a level");
    }
    if points.windows(2).any(|w| w[1].0 <= w[0].0) {
        bail!("breakpoints are not in time order");
    }
    let body: Vec<String> = points.iter().map(|(t, v)| format!("{} {v:.6}", seconds(*t))).collect();
    Ok(format!("pwl({})", body.join(" ")))
}

/// The deck of a mapped netlist: each instance as the subcircuit of its cell,
/// supplies from the header's voltage map, a PWL source on every input port,
/// `port_load` farads on every output port, and the probed nets written to
/// WAVES at every time point.
pub fn design_deck(
    setup: &DesignSetup,
    netlist: &Netlist,
    subcircuits: &BTreeMap<String, Subcircuit>,
    sources: &[PortSource],
    port_load: f64,
    probes: &[String],
    transient: Transient,
) -> Result<DesignDeck> {
    design_deck_with(setup, netlist, subcircuits, sources, port_load, probes, transient, &DeckOptions::default())
}

/// `design_deck` with options; the default options give the same text.
#[allow(clippy::too_many_arguments)]
pub fn design_deck_with(
    setup: &DesignSetup,
    netlist: &Netlist,
    subcircuits: &BTreeMap<String, Subcircuit>,
    sources: &[PortSource],
    port_load: f64,
    probes: &[String],
    transient: Transient,
    options: &DeckOptions,
) -> Result<DesignDeck> {
    let header = setup.header;
    let nodes = nodes(netlist)?;
    let supply = |name: &str| header.voltage_map.iter().find(|(n, _)| n == name).map(|(_, v)| *v);
    if let Some(port) = &options.split_supply
        && supply(port).is_none()
    {
        bail!("split supply {port}: not in the voltage map");
    }

    // instances, their supply ports gathered; a split supply's node is the
    // port's name and the cell's, one a cell type
    let mut supplies: BTreeMap<String, f64> = BTreeMap::new();
    let mut split: BTreeMap<String, String> = BTreeMap::new();
    let mut split_nodes: BTreeMap<String, String> = BTreeMap::new();
    let mut instances = String::new();
    let mut names = BTreeSet::new();
    for instance in &netlist.instances {
        if !names.insert(spice_name(&instance.name)) {
            bail!("instance {}: another instance has the SPICE name x{}", instance.name, spice_name(&instance.name));
        }
        let subcircuit = subcircuits.get(&instance.cell).with_context(|| format!("instance {}: no subcircuit {}", instance.name, instance.cell))?;
        let mut line = format!("x{}", spice_name(&instance.name));
        for port in &subcircuit.ports {
            if let Some(net) = instance.pins.get(port) {
                write!(line, " {}", nodes[net])?;
            } else if let Some(volts) = supply(port) {
                let name = if options.split_supply.as_deref() == Some(port.as_str()) {
                    let name = format!("{}_{}", port.to_ascii_lowercase(), spice_name(&instance.cell));
                    if let Some(other) = split_nodes.insert(name.clone(), instance.cell.clone())
                        && other != instance.cell
                    {
                        bail!("cells {other} and {} share the supply node {name}", instance.cell);
                    }
                    split.insert(instance.cell.clone(), format!("v{name}"));
                    name
                } else {
                    port.to_ascii_lowercase()
                };
                supplies.insert(name.clone(), volts);
                write!(line, " {name}")?;
            } else {
                bail!("instance {}: port {port} of {} is neither connected nor a supply of the voltage map", instance.name, instance.cell);
            }
        }
        for pin in instance.pins.keys() {
            if !subcircuit.ports.contains(pin) {
                bail!("instance {}: {} has no port {pin}", instance.name, instance.cell);
            }
        }
        writeln!(instances, "{line} {}", instance.cell)?;
    }
    if !supplies.contains_key("vpwr") && !supplies.keys().any(|name| name.starts_with("vpwr_")) {
        bail!("no instance has a VPWR port");
    }
    if let Some(port) = &options.split_supply
        && split.is_empty()
    {
        bail!("split supply {port}: no instance has the port");
    }
    let supplies: Vec<String> = supplies.iter().map(|(name, volts)| format!("v{name} {name} 0 {volts}")).collect();

    // one source on every input port, and nothing else
    let mut driven = BTreeSet::new();
    let mut source_lines = Vec::new();
    for source in sources {
        if !netlist.inputs.contains(&source.port) {
            bail!("source on {}, which is not an input port", source.port);
        }
        if !driven.insert(source.port.as_str()) {
            bail!("input port {} has two sources", source.port);
        }
        let node = &nodes[&source.port];
        source_lines.push(format!("v{} {node} 0 {}", spice_name(&source.port), pwl(&source.points).with_context(|| format!("input port {}", source.port))?));
    }
    if let Some(port) = netlist.inputs.iter().find(|p| !driven.contains(p.as_str())) {
        bail!("input port {port} has no source");
    }
    if !port_load.is_finite() || port_load < 0.0 {
        bail!("port load {port_load} F is not a capacitance");
    }
    let loads: Vec<String> = netlist.outputs.iter().map(|p| format!("cl_{} {} 0 {port_load:e}", spice_name(p), nodes[p])).collect();

    // probes
    let mut vectors = Vec::new();
    for probe in probes {
        let node = nodes.get(probe).with_context(|| format!("probe {probe}: no such net"))?;
        vectors.push(format!("v({node})"));
    }
    if vectors.is_empty() {
        bail!("no net probed");
    }
    if !(transient.stop > 0.0 && transient.tmax > 0.0 && transient.tmax < transient.stop) {
        bail!("transient stop {} s and step bound {} s", transient.stop, transient.tmax);
    }

    let title = format!("alcurve design {} {}", netlist.module, header.operating_conditions.name);
    let mut values = opening_values(header, [&setup.models, &setup.section, &setup.netlist, &setup.scale, &setup.options], &title);
    values.insert("supplies", supplies.join("\n"));
    values.insert("sources", source_lines.join("\n"));
    values.insert("loads", loads.join("\n"));
    values.insert("instances", instances.trim_end().to_string());
    values.insert("tstep", seconds(transient.tmax));
    values.insert("tstop", seconds(transient.stop));
    values.insert("tmax", seconds(transient.tmax));
    values.insert("waves", WAVES.to_string());
    values.insert("vectors", vectors.join(" "));
    values.insert("design", netlist.module.clone());
    values.insert("control", options.control.iter().map(|line| format!("{line}\n")).collect());
    Ok(DesignDeck { text: fill(DESIGN_TEMPLATE, &values)?, nodes, probes: probes.to_vec(), supplies: split })
}

// ---------------------------------------------------------------------------
// the waveform file
// ---------------------------------------------------------------------------

/// Probed nets against one time scale, as `wrdata` writes them.
#[derive(Debug, Clone, PartialEq)]
pub struct Waves {
    pub time: Vec<f64>,
    /// volts of each probed net, by net
    pub volts: BTreeMap<String, Vec<f64>>,
}

impl Waves {
    pub fn of(&self, net: &str) -> Result<&[f64]> {
        self.volts.get(net).map(Vec::as_slice).with_context(|| format!("net {net} was not probed"))
    }
}

/// Reads a WAVES file whose columns must be time and the probes' nodes in
/// order; a garbled or short file fails naming its line.
pub fn read_waves(text: &str, deck: &DesignDeck) -> Result<Waves> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let (_, names) = lines.next().context("the waveform file is empty")?;
    let names: Vec<&str> = names.split_whitespace().collect();
    let mut expected = vec!["time".to_string()];
    expected.extend(deck.probes.iter().map(|p| format!("v({})", deck.nodes[p])));
    if names != expected {
        bail!("line 1: columns {} where {} were written", names.join(" "), expected.join(" "));
    }
    let mut time = Vec::new();
    let mut columns: Vec<Vec<f64>> = vec![Vec::new(); deck.probes.len()];
    for (index, line) in lines {
        let fields: Vec<&str> = line.split_whitespace().collect();
        if fields.len() != expected.len() {
            bail!("line {}: {} fields where {} were written", index + 1, fields.len(), expected.len());
        }
        let mut numbers = Vec::with_capacity(fields.len());
        for field in fields {
            let value: f64 = field.parse().ok().filter(|v: &f64| v.is_finite()).with_context(|| format!("line {}: '{field}' is not a number", index + 1))?;
            numbers.push(value);
        }
        if time.last().is_some_and(|t| numbers[0] < *t) {
            bail!("line {}: time {} runs back", index + 1, numbers[0]);
        }
        time.push(numbers[0]);
        for (column, value) in columns.iter_mut().zip(&numbers[1..]) {
            column.push(*value);
        }
    }
    if time.len() < 2 {
        bail!("the waveform file holds {} time points", time.len());
    }
    let volts = deck.probes.iter().cloned().zip(columns).collect();
    Ok(Waves { time, volts })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::netlist::Instance;

    fn header() -> Header {
        Header::from_text(include_str!("../../tests/cases/header_kit_like.lib")).unwrap()
    }

    fn inverter_chain() -> (Netlist, BTreeMap<String, Subcircuit>) {
        let pins = |a: &str, y: &str| BTreeMap::from([("A".to_string(), a.to_string()), ("Y".to_string(), y.to_string())]);
        let netlist = Netlist {
            module: "chain".to_string(),
            inputs: vec!["a".to_string()],
            outputs: vec!["y[0]".to_string()],
            instances: vec![
                Instance { name: "_1_".to_string(), cell: "inv".to_string(), pins: pins("a", "mid") },
                Instance { name: "_2_".to_string(), cell: "inv".to_string(), pins: pins("mid", "y[0]") },
            ],
        };
        let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"].iter().map(|s| s.to_string()).collect();
        let text = ".subckt inv A VGND VNB VPB VPWR Y\n.ends\n".to_string();
        (netlist, BTreeMap::from([("inv".to_string(), Subcircuit { name: "inv".to_string(), ports, text })]))
    }

    fn setup(header: &Header) -> DesignSetup<'_> {
        DesignSetup { header, models: "models.lib".into(), section: "tt".into(), netlist: "netlist.sp".into(), scale: "1.0u".into(), options: "reltol=1e-4".into() }
    }

    const RUN: Transient = Transient { stop: 2e-9, tmax: 2e-12 };

    fn ramp() -> Vec<PortSource> {
        vec![PortSource { port: "a".into(), points: vec![(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 1.8)] }]
    }

    #[test]
    fn instances_follow_the_subcircuit_port_order() {
        let header = header();
        let (netlist, subcircuits) = inverter_chain();
        let deck = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN).unwrap();
        assert!(deck.text.contains("x_1_ n_a vgnd vnb vpb vpwr n_mid inv"), "{}", deck.text);
        assert!(deck.text.contains("x_2_ n_mid vgnd vnb vpb vpwr n_y_0_ inv"));
        assert!(deck.text.contains("vvpwr vpwr 0 1.8"));
        assert!(deck.text.contains("cl_y_0_ n_y_0_ 0 5e-15"));
        assert!(deck.text.contains("wrdata waves.txt v(n_mid)"));
        assert!(deck.text.contains("tran 2.000000e-12 2.000000e-9 0 2.000000e-12"), "{}", deck.text);
    }

    #[test]
    fn the_default_options_write_the_deck_of_design_deck() {
        let header = header();
        let (netlist, subcircuits) = inverter_chain();
        let plain = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN).unwrap();
        let with = design_deck_with(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN, &DeckOptions::default()).unwrap();
        assert_eq!(plain.text, with.text);
        assert!(plain.supplies.is_empty());
        assert!(plain.text.contains("wrdata waves.txt v(n_mid)\necho \"DONE design=chain\""), "{}", plain.text);
    }

    #[test]
    fn a_split_supply_gives_each_cell_type_its_own_source() {
        let header = header();
        let (mut netlist, mut subcircuits) = inverter_chain();
        let mut buffer = subcircuits["inv"].clone();
        buffer.name = "buf".into();
        subcircuits.insert("buf".into(), buffer);
        netlist.instances[1].cell = "buf".into();
        let options = DeckOptions { split_supply: Some("VPWR".into()), control: vec!["meas tran q0 integ i(vvpwr_inv) from=0 to=1e-9".into()] };
        let deck = design_deck_with(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN, &options).unwrap();
        assert!(deck.text.contains("x_1_ n_a vgnd vnb vpb vpwr_inv n_mid inv"), "{}", deck.text);
        assert!(deck.text.contains("x_2_ n_mid vgnd vnb vpb vpwr_buf n_y_0_ buf"));
        assert!(deck.text.contains("vvpwr_inv vpwr_inv 0 1.8"));
        assert!(deck.text.contains("vvpwr_buf vpwr_buf 0 1.8"));
        assert!(!deck.text.contains("vvpwr vpwr "));
        assert!(deck.text.contains("vvpb vpb 0 1.8"));
        assert!(deck.text.contains("wrdata waves.txt v(n_mid)\nmeas tran q0 integ i(vvpwr_inv) from=0 to=1e-9\necho \"DONE"), "{}", deck.text);
        assert_eq!(deck.supplies, BTreeMap::from([("buf".to_string(), "vvpwr_buf".to_string()), ("inv".to_string(), "vvpwr_inv".to_string())]));
        let options = DeckOptions { split_supply: Some("VDDX".into()), control: vec![] };
        let error = design_deck_with(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN, &options).unwrap_err();
        assert!(format!("{error:#}").contains("split supply VDDX: not in the voltage map"), "{error:#}");
    }

    #[test]
    fn a_port_without_a_source_or_a_source_off_the_ports_fails() {
        let header = header();
        let (netlist, subcircuits) = inverter_chain();
        let error = design_deck(&setup(&header), &netlist, &subcircuits, &[], 5e-15, &["mid".to_string()], RUN).unwrap_err();
        assert!(format!("{error:#}").contains("input port a has no source"));
        let mut sources = ramp();
        sources.push(PortSource { port: "mid".into(), points: vec![(0.0, 0.0)] });
        let error = design_deck(&setup(&header), &netlist, &subcircuits, &sources, 5e-15, &["mid".to_string()], RUN).unwrap_err();
        assert!(format!("{error:#}").contains("not an input port"));
    }

    #[test]
    fn a_missing_subcircuit_port_or_cell_fails() {
        let header = header();
        let (mut netlist, subcircuits) = inverter_chain();
        netlist.instances[1].pins.insert("B".into(), "a".into());
        let error = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN).unwrap_err();
        assert!(format!("{error:#}").contains("has no port B"));
        let (mut netlist, subcircuits) = inverter_chain();
        netlist.instances[0].cell = "nand".into();
        let error = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN).unwrap_err();
        assert!(format!("{error:#}").contains("no subcircuit nand"));
    }

    #[test]
    fn nets_on_one_node_fail() {
        let header = header();
        let (mut netlist, subcircuits) = inverter_chain();
        netlist.instances[1].pins.insert("A".into(), "a.x".into());
        netlist.instances[0].pins.insert("Y".into(), "a_x".into());
        let error = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["a_x".to_string()], RUN).unwrap_err();
        assert!(format!("{error:#}").contains("share the node n_a_x"));
    }

    #[test]
    fn instances_on_one_spice_name_fail() {
        let header = header();
        let (mut netlist, subcircuits) = inverter_chain();
        netlist.instances[1].name = ".1.".into();
        let error = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string()], RUN).unwrap_err();
        assert!(format!("{error:#}").contains("instance .1.: another instance has the SPICE name x_1_"), "{error:#}");
    }

    #[test]
    fn waves_are_read_by_column_and_a_garbled_file_fails() {
        let header = header();
        let (netlist, subcircuits) = inverter_chain();
        let deck = design_deck(&setup(&header), &netlist, &subcircuits, &ramp(), 5e-15, &["mid".to_string(), "y[0]".to_string()], RUN).unwrap();
        let text = " time v(n_mid) v(n_y_0_)\n 0 1.8 0\n 1e-9 0.9 0.1\n 2e-9 0 1.8\n";
        let waves = read_waves(text, &deck).unwrap();
        assert_eq!(waves.time, vec![0.0, 1e-9, 2e-9]);
        assert_eq!(waves.of("y[0]").unwrap(), &[0.0, 0.1, 1.8]);
        assert!(waves.of("a").is_err());
        for (bad, says) in [
            (" time v(n_y_0_) v(n_mid)\n 0 1 2\n 1 1 2\n", "columns"),
            (" time v(n_mid) v(n_y_0_)\n 0 1.8 0\n 1e-9 0.9\n", "line 3: 2 fields"),
            (" time v(n_mid) v(n_y_0_)\n 0 1.8 0\n 1e-9 nan 0\n", "line 3: 'nan'"),
            (" time v(n_mid) v(n_y_0_)\n 1 1.8 0\n 0 0.9 0\n", "runs back"),
            (" time v(n_mid) v(n_y_0_)\n 0 1.8 0\n", "1 time points"),
            ("", "empty"),
        ] {
            let error = read_waves(bad, &deck).unwrap_err();
            assert!(format!("{error:#}").contains(says), "{bad}: {error:#}");
        }
    }
}
