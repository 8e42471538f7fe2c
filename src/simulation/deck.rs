// ---------------------------------------------------------------------------
// deck.rs: ngspice decks from the SPICE deck templates
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::data::cells::{CellDesc, EdgeDesc, PinCapDesc, Sense};
use crate::data::header::{ArcGrid, Header};
use crate::data::ladder;

pub const CELL_TEMPLATE: &str = include_str!("../../templates/cell.sp");
pub const EDGE_TEMPLATE: &str = include_str!("../../templates/edge.sp");
pub const PINCAP_TEMPLATE: &str = include_str!("../../templates/pincap.sp");
pub const INPUT_TEMPLATE: &str = include_str!("../../templates/input_energy.sp");
pub const LEAKAGE_TEMPLATE: &str = include_str!("../../templates/leakage.sp");

// init phases and their fast edges
pub const PHASE_SECONDS: f64 = 0.4e-9;
pub const FAST_RAMP_SECONDS: f64 = 20e-12;

// settling window, from the output's drive estimate
pub const SETTLE_BASE_SECONDS: f64 = 0.3e-9;
pub const SETTLE_TAUS: f64 = 6.0;
pub const RESPONSE_SECONDS: f64 = 0.5e-9;

// time step bound: 1 ps plus a 40th of the output's 10-90 % time, at most
// 10 ps. At 20 ps the first crossing of dfrtp_4 CLK-Q fall at its slowest
// point moved by 2.4 ps at half the step, past a tenth of the bound.
pub const TMAX_MIN_SECONDS: f64 = 1e-12;
pub const TMAX_MAX_SECONDS: f64 = 10e-12;
pub const TMAX_PER_TRANSITION: f64 = 1.0 / 40.0;

// The rule above holds the unseen-point bound (5 % or 2 ps). A proof whose
// bound is k times as wide runs at k times the rule's step bound, under the
// same cap (Setup::step_scale); no proof's bound is wider than twice it.
pub const STEP_SCALE_MAX: f64 = 2.0;

// energy window: an output is settled within this share of VDD of its rail
pub const SETTLED_SHARE: f64 = 0.01;

// The window closes once the cell is quiet: to the end of the run the VPWR
// current stays within QUIET_AMPS of the state's leakage current. Half of it
// is the band around the current at rest (its mean over the run's last
// QUIET_HOLD_SECONDS), half the distance allowed between that mean and the
// leakage run. The flops' internal tails decay in about 0.1 ns, so what a
// window leaves out is near 0.2 uA x 1.8 V x 0.1 ns, 0.04 fJ.
pub const QUIET_AMPS: f64 = 0.2e-6;
pub const QUIET_HOLD_SECONDS: f64 = 0.1e-9;

// A rising output's load still draws 0.2 to 0.4 uA from VPWR where it enters
// its 1 % band at the largest loads, so the window's latest end grows by two
// of the output's estimated time constants beyond the settling window.
pub const QUIET_TAUS: f64 = 2.0;

// an input's no-output events: settling after each ramp, and the step bound
pub const INPUT_SETTLE_SECONDS: f64 = 0.5e-9;
pub const INPUT_TMAX_SECONDS: f64 = 2e-12;

// pin capacitance ramp and charge window
pub const PINCAP_RAMP_SECONDS: f64 = 100e-12;
pub const PINCAP_WINDOW_SECONDS: f64 = 0.6e-9;

// leakage settling, averaging window and step bound after the last phase.
// Nodes between two off transistors of a stack charge through leakage alone
// and take some hundred microseconds to come to rest; until then their
// charging current is part of the supply current.
pub const LEAKAGE_SETTLE_SECONDS: f64 = 1e-3;
pub const LEAKAGE_WINDOW_SECONDS: f64 = 1e-3;
pub const LEAKAGE_TMAX_SECONDS: f64 = 10e-6;

// ngspice puts gmin across every junction. At its default of 1e-12 S a
// reverse-biased junction carries 1.8 pA, about what a whole flop leaks, so
// the leakage runs lower it and give the session its own value back after each.
pub const LEAKAGE_GMIN: f64 = 1e-18;
const NGSPICE_GMIN: &str = "1e-12";

/// What the deck needs from outside the cell description.
pub struct Setup<'a> {
    pub header: &'a Header,
    pub models: String,
    pub section: String,
    pub netlist: String,
    pub scale: String,
    pub options: String,
    /// subcircuit ports in netlist order
    pub ports: Vec<String>,
    /// the rule's step bound, below its cap, times this: 1 but for a proof
    /// with a wider bound
    pub step_scale: f64,
    /// TMAX of every point times this, cap and all; 1 but for the step proof
    pub tmax_scale: f64,
    /// the energy window times this; 1 but for the long-window energy check
    pub window_scale: f64,
}

/// One arc and edge of the deck, with the grid it runs over.
#[derive(Debug, Clone)]
pub struct EdgeRun {
    pub arc: String,
    pub pin: String,
    pub related_pin: String,
    pub edge: Sense,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// event ramp, 0-100 %, seconds a unit of index_1
    pub ramp_per_index: f64,
    /// where the event crosses the input threshold, as a share of its ramp
    pub threshold_share: f64,
    /// the other outputs just before the event, volts
    pub states: Vec<(String, f64)>,
    /// (slew, load) pairs in deck order: the whole grid, or unseen points
    pub points: Vec<(f64, f64)>,
    /// every output of the cell, each echoed with its levels
    pub outputs: Vec<String>,
    /// every input's level after the event
    pub inputs_after: BTreeMap<String, u8>,
}

fn inputs_after(edge: &EdgeDesc, rise_in: bool) -> BTreeMap<String, u8> {
    let mut levels = BTreeMap::new();
    for phase in &edge.init {
        levels.extend(phase.iter().map(|(pin, level)| (pin.clone(), *level)));
    }
    levels.insert(edge.event_pin().to_string(), u8::from(rise_in));
    levels
}

/// Every (slew, load) of a grid, index_1 major.
pub fn grid_points(index_1: &[f64], index_2: &[f64]) -> Vec<(f64, f64)> {
    index_1.iter().flat_map(|s| index_2.iter().map(move |c| (*s, *c))).collect()
}

/// Where a deck runs each arc: over its grid, or at listed points by arc name.
pub enum Sample<'a> {
    Grid,
    Points(&'a BTreeMap<String, Vec<(f64, f64)>>),
}

/// Name under which a side state's runs are echoed.
pub fn state_label(arc: &str, state: usize) -> String {
    format!("{arc}~{state}")
}

pub struct Deck {
    pub text: String,
    pub edges: Vec<EdgeRun>,
    /// the pin capacitance runs, in deck order
    pub pincaps: Vec<PinCapRun>,
    /// the inputs' no-output events, in deck order
    pub inputs: Vec<InputRun>,
    /// the leakage runs, in deck order
    pub leakages: Vec<LeakageRun>,
}

pub fn net(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

pub fn fill(template: &str, values: &BTreeMap<&str, String>) -> Result<String> {
    let mut out = String::with_capacity(template.len() * 2);
    let mut rest = template;
    while let Some(open) = rest.find('{') {
        out.push_str(&rest[..open]);
        let after = &rest[open + 1..];
        let close = after.find('}').context("template: unclosed '{'")?;
        let key = &after[..close];
        if key.starts_with('$') {
            // ngspice's own {$var}
            out.push('{');
            out.push_str(key);
            out.push('}');
        } else {
            let value = values.get(key).with_context(|| format!("template: no value for {{{key}}}"))?;
            out.push_str(value);
        }
        rest = &after[close + 1..];
    }
    out.push_str(rest);
    Ok(out)
}

pub(crate) fn seconds(value: f64) -> String {
    format!("{value:.6e}")
}

fn list(values: &[f64]) -> String {
    values.iter().map(|v| format!("{v}")).collect::<Vec<_>>().join(" ")
}

/// PWL points of one input through the init phases, as (time, volts) text pairs.
pub(crate) fn phase_points(pin: &str, phases: &[BTreeMap<String, u8>], vdd: f64) -> Result<(Vec<(String, String)>, u8)> {
    let mut value = *phases[0].get(pin).with_context(|| format!("first phase sets no {pin}"))?;
    let mut points = vec![("0".to_string(), format!("{}", value as f64 * vdd))];
    for (k, phase) in phases.iter().enumerate().skip(1) {
        if let Some(&next) = phase.get(pin)
            && next != value
        {
            let start = k as f64 * PHASE_SECONDS;
            points.push((seconds(start), format!("{}", value as f64 * vdd)));
            points.push((seconds(start + FAST_RAMP_SECONDS), format!("{}", next as f64 * vdd)));
            value = next;
        }
    }
    Ok((points, value))
}

pub(crate) fn pwl(points: &[(String, String)]) -> String {
    points.iter().map(|(t, v)| format!("{t} {v}")).collect::<Vec<_>>().join(" ")
}

/// Alter lines for every input source: the init phases, then the event on its pin.
pub(crate) fn edge_alters(cell: &CellDesc, edge: &EdgeDesc, vdd: f64) -> Result<String> {
    let event_pin = edge.event_pin();
    let sense = edge.event_sense()?;
    let mut text = String::new();
    for input in &cell.inputs {
        let (mut points, last) = phase_points(input, &edge.init, vdd)?;
        if input == event_pin {
            let (from, to) = match sense {
                Sense::Rise => (0, 1),
                Sense::Fall => (1, 0),
            };
            if last != from {
                bail!("{} {}: {input} is {last} before the event {}", cell.cell, edge.out.name(), edge.event);
            }
            points.push(("$&tpre".to_string(), format!("{}", from as f64 * vdd)));
            points.push(("$&tend".to_string(), format!("{}", to as f64 * vdd)));
        }
        writeln!(text, "    alter @v{}[pwl] = [ {} ]", net(input), pwl(&points))?;
    }
    Ok(text.trim_start().trim_end().to_string())
}

/// The input threshold for an event of this sense, as a fraction of VDD.
pub(crate) fn input_threshold(header: &Header, rise_in: bool) -> f64 {
    (if rise_in { header.thresholds.input_rise } else { header.thresholds.input_fall }) / 100.0
}

pub(crate) fn zero_loads(cell: &CellDesc) -> String {
    cell.outputs.iter().map(|o| format!("alter cl_{} = 0", net(o))).collect::<Vec<_>>().join("\n    ")
}

/// The event's ramp, the settling time and the step bound of a point, from
/// the slew and load that the deck's loop sets: every deck of an edge takes
/// them from here.
pub(crate) fn window_values(setup: &Setup, cell: &CellDesc, edge: &EdgeDesc, rise_in: bool) -> Result<Vec<(&'static str, String)>> {
    let header = setup.header;
    // every output carries the arc's load, so the slowest output sets the window
    let drive_ohm = cell.drive_kohm.values().fold(0.0_f64, |a, b| a.max(*b)) * 1e3;
    let transition_per_farad = 2.2 * drive_ohm;
    let scale = setup.tmax_scale;
    if !(scale > 0.0 && scale <= 1.0) {
        bail!("{}: TMAX scale {scale} is not in (0, 1]", cell.cell);
    }
    let rule = setup.step_scale;
    if !(1.0..=STEP_SCALE_MAX).contains(&rule) {
        bail!("{}: step scale {rule} is not in [1, {STEP_SCALE_MAX}]", cell.cell);
    }
    if !(1.0..=10.0).contains(&setup.window_scale) {
        bail!("{}: window scale {} is not in [1, 10]", cell.cell, setup.window_scale);
    }
    Ok(vec![
        ("ramp_per_index", seconds(header.ramp_seconds(1.0, rise_in))),
        ("cap_unit", format!("{:e}", header.capacitive_load_unit.si)),
        ("settle_base", seconds(SETTLE_BASE_SECONDS)),
        ("settle_per_farad", format!("{:.6e}", SETTLE_TAUS * drive_ohm)),
        ("phases_end", seconds(edge.init.len() as f64 * PHASE_SECONDS)),
        ("tmax_base", seconds(TMAX_MIN_SECONDS * rule * scale)),
        ("tmax_per_farad", format!("{:.6e}", transition_per_farad * TMAX_PER_TRANSITION * rule * scale)),
        ("tmax_max", seconds(TMAX_MAX_SECONDS * scale)),
        ("window_scale", format!("{}", setup.window_scale)),
        ("quiet_extra", seconds(cell.quiet_ns * 1e-9)),
        ("quiet_per_farad", format!("{:.6e}", QUIET_TAUS * drive_ohm)),
        ("quiet_hold", seconds(QUIET_HOLD_SECONDS)),
        ("quiet_band", format!("{:e}", QUIET_AMPS / 2.0)),
    ])
}

fn edge_block(setup: &Setup, cell: &CellDesc, run: &EdgeRun, edge: &EdgeDesc, levels: &[f64], grid: bool) -> Result<String> {
    let header = setup.header;
    let vdd = header.vdd();
    let sense = edge.event_sense()?;
    let rise_in = sense == Sense::Rise;
    let out = net(&run.pin);
    let threshold = input_threshold(header, rise_in);

    let (direction, extreme) = match run.edge {
        Sense::Rise => ("rise", "min"),
        Sense::Fall => ("fall", "max"),
    };
    let mut crossings = String::new();
    let mut fields = Vec::new();
    for (k, volts) in levels.iter().enumerate() {
        writeln!(crossings, "    meas tran x{k} when v({out})={volts:.6} {direction}=1 td=$&tpre")?;
        writeln!(crossings, "    meas tran m{k} {extreme} v({out}) from=$&x{k} to=$&t1")?;

        // from the input's threshold crossing, so that echo's six digits hold the delay
        writeln!(crossings, "    let r{k} = x{k} - tin")?;
        fields.push(format!("x{k}=$&r{k} m{k}=$&m{k}"));
    }

    let last_slew = run.index_1.len() - 1;
    let last_load = run.index_2.len() - 1;
    let plot = format!(
        "    if ($slew_count = 0 | $slew_count = {last_slew}) & ($load_count = 0 | $load_count = {last_load})\n      \
         wrdata wave_{arc}_{edge}_{{$slew_count}}_{{$load_count}}.dat v({out}) v({event})\n    end",
        arc = run.arc,
        edge = run.edge.name(),
        event = net(edge.event_pin()),
    );

    let mut states = String::new();
    let mut state_fields = Vec::new();
    for (k, (pin, _)) in run.states.iter().enumerate() {
        writeln!(states, "    meas tran s{k} find v({}) at=$&tpre", net(pin))?;
        state_fields.push(format!("state_{pin}=$&s{k}"));
    }

    let (settled, window_levels, output_fields) = energy_window(cell, vdd)?;

    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("settled", settled);
    values.insert("window_levels", window_levels);
    values.insert("output_fields", output_fields);
    values.insert("states", states.trim_end().to_string());
    values.insert("state_fields", state_fields.join(" "));
    values.insert("arc", run.arc.clone());
    values.insert("edge", run.edge.name().to_string());
    values.insert("event", edge.event.clone());
    values.insert("out", out.clone());
    values.insert("slews", list(&run.index_1));
    values.insert("loads", list(&run.index_2));
    values.extend(window_values(setup, cell, edge, rise_in)?);
    values.insert("response", seconds(RESPONSE_SECONDS));
    values.insert("output_loads", cell.outputs.iter().map(|o| format!("alter cl_{} = $&cload", net(o))).collect::<Vec<_>>().join("\n    "));
    values.insert("alters", edge_alters(cell, edge, vdd)?);
    values.insert("event_net", net(edge.event_pin()));
    values.insert("vin", format!("{:.6}", threshold * vdd));
    values.insert("event_dir", sense.name().to_string());
    values.insert("crossings", crossings.trim_end().to_string());
    values.insert("crossing_fields", fields.join(" "));
    values.insert("cell", cell.cell.clone());
    if grid {
        values.insert("plot", plot);
        return fill(EDGE_TEMPLATE, &values);
    }

    // listed points: a loop of one slew and one load each, and no plot
    let mut text = String::new();
    for (slew, load) in &run.points {
        values.insert("slews", format!("{slew}"));
        values.insert("loads", format!("{load}"));
        values.insert("plot", String::new());
        text.push_str(&fill(EDGE_TEMPLATE, &values)?);
    }
    Ok(text)
}

/// The energy window of a point, as deck text: each output's level before
/// the event and at t1; every output that moved by more than half of VDD
/// pushes the window's end `te` out to its last entry into its rail's band;
/// then each output's level at the end of the integration `tw`. Returns the
/// settling text, the level text and the echoed fields (`out_PIN=before,t1,tw`).
fn energy_window(cell: &CellDesc, vdd: f64) -> Result<(String, String, String)> {
    let half = 0.5 * vdd;
    let high = (1.0 - SETTLED_SHARE) * vdd;
    let low = SETTLED_SHARE * vdd;
    let mut settled = String::new();
    let mut levels = String::new();
    let mut fields = Vec::new();
    for output in &cell.outputs {
        let n = net(output);
        writeln!(settled, "    meas tran ob_{n} find v({n}) at=$&tpre")?;
        writeln!(settled, "    meas tran oe_{n} find v({n}) at=$&t1")?;
        writeln!(settled, "    if abs(oe_{n} - ob_{n}) gt {half:.6}")?;
        writeln!(settled, "      let level = (oe_{n} gt {half:.6}) * {high:.6} + (oe_{n} le {half:.6}) * {low:.6}")?;
        writeln!(settled, "      meas tran os_{n} when v({n})=$&level cross=last")?;
        writeln!(settled, "      let te = (os_{n} gt te) * os_{n} + (os_{n} le te) * te")?;
        writeln!(settled, "    end")?;
        writeln!(levels, "    meas tran ow_{n} find v({n}) at=$&tw")?;
        fields.push(format!("out_{output}=$&ob_{n},$&oe_{n},$&ow_{n}"));
    }
    Ok((settled.trim_end().to_string(), levels.trim_end().to_string(), fields.join(" ")))
}

/// One pin capacitance run: the pin, its state's number and phases.
#[derive(Debug, Clone)]
pub struct PinCapRun {
    pub pin: String,
    pub state: usize,
    pub phases: Vec<BTreeMap<String, u8>>,
    /// the outputs are left to follow the pin
    pub follow: bool,
}

/// Phases as text for the deck, `CLK=0 D=0, CLK=1`.
pub(crate) fn phases_text(phases: &[BTreeMap<String, u8>]) -> String {
    let phase = |p: &BTreeMap<String, u8>| p.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ");
    phases.iter().map(phase).collect::<Vec<_>>().join(", ")
}

fn pincap_block(setup: &Setup, cell: &CellDesc, pincap: &PinCapDesc, run: &PinCapRun) -> Result<String> {
    let (state, phases) = (run.state, run.phases.as_slice());
    let pin = pincap.pin.as_str();
    let vdd = setup.header.vdd();
    let start = phases.len() as f64 * PHASE_SECONDS + 0.5e-9;
    let rise_end = start + PINCAP_WINDOW_SECONDS;
    let fall_start = rise_end;
    let fall_end = fall_start + PINCAP_WINDOW_SECONDS;
    let mut alters = String::new();
    for input in &cell.inputs {
        let (mut points, last) = phase_points(input, phases, vdd)?;
        if input == pin {
            if last != 0 {
                bail!("{} pincap {pin}: the pin must be low before its ramp", cell.cell);
            }
            points.push((seconds(start), "0".to_string()));
            points.push((seconds(start + PINCAP_RAMP_SECONDS), format!("{vdd}")));
            points.push((seconds(fall_start), format!("{vdd}")));
            points.push((seconds(fall_start + PINCAP_RAMP_SECONDS), "0".to_string()));
        }
        writeln!(alters, "alter @v{}[pwl] = [ {} ]", net(input), pwl(&points))?;
    }
    let mut outputs = String::new();
    let mut fields = Vec::new();
    let held = if run.follow { &[][..] } else { cell.outputs.as_slice() };
    for (k, output) in held.iter().enumerate() {
        writeln!(outputs, "meas tran oa{k} find v({}) at={}", net(output), seconds(start))?;
        writeln!(outputs, "meas tran ob{k} find v({}) at={}", net(output), seconds(fall_start))?;
        writeln!(outputs, "meas tran oc{k} find v({}) at={}", net(output), seconds(fall_end))?;
        fields.push(format!("{output}=$&oa{k},$&ob{k},$&oc{k}"));
    }
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.cell.clone());
    values.insert("pin", pin.to_string());
    values.insert("net", net(pin));
    values.insert("state", state.to_string());
    values.insert("phases", phases_text(phases));
    values.insert("zero_loads", zero_loads(cell));
    values.insert("alters", alters.trim_end().to_string());
    values.insert("tstop", seconds(fall_end + 20e-12));
    values.insert("rise_from", seconds(start));
    values.insert("rise_to", seconds(rise_end));
    values.insert("fall_from", seconds(fall_start));
    values.insert("fall_to", seconds(fall_end));
    values.insert("outputs", outputs.trim_end().to_string());
    values.insert("output_fields", fields.join(" "));
    fill(PINCAP_TEMPLATE, &values)
}

/// One input's no-output events in one state, at every slew of its index.
#[derive(Debug, Clone)]
pub struct InputRun {
    pub pin: String,
    pub state: usize,
    pub phases: Vec<BTreeMap<String, u8>>,
    pub slews: Vec<f64>,
    /// every output of the cell, each echoed with its levels
    pub outputs: Vec<String>,
}

fn input_block(setup: &Setup, cell: &CellDesc, run: &InputRun) -> Result<String> {
    let header = setup.header;
    let vdd = header.vdd();
    let start = run.phases.len() as f64 * PHASE_SECONDS + 0.5e-9;
    let mut alters = String::new();
    for input in &cell.inputs {
        let (mut points, last) = phase_points(input, &run.phases, vdd)?;
        if *input == run.pin {
            if last != 0 {
                bail!("{} input energy {}: the pin must be low before its rise", cell.cell, run.pin);
            }
            points.push(("$&tr0".to_string(), "0".to_string()));
            points.push(("$&tr1".to_string(), format!("{vdd}")));
            points.push(("$&tf0".to_string(), format!("{vdd}")));
            points.push(("$&tf1".to_string(), "0".to_string()));
        }
        writeln!(alters, "    alter @v{}[pwl] = [ {} ]", net(input), pwl(&points))?;
    }
    let mut outputs = String::new();
    let mut fields = Vec::new();
    for (k, output) in cell.outputs.iter().enumerate() {
        writeln!(outputs, "    meas tran oa{k} find v({}) at=$&tr0", net(output))?;
        writeln!(outputs, "    meas tran ob{k} find v({}) at=$&tf0", net(output))?;
        writeln!(outputs, "    meas tran oc{k} find v({}) at=$&tf2", net(output))?;
        fields.push(format!("{output}=$&oa{k},$&ob{k},$&oc{k}"));
    }
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.cell.clone());
    values.insert("pin", run.pin.clone());
    values.insert("state", run.state.to_string());
    values.insert("phases", phases_text(&run.phases));
    values.insert("slews", list(&run.slews));
    values.insert("rise_per_index", seconds(header.ramp_seconds(1.0, true)));
    values.insert("fall_per_index", seconds(header.ramp_seconds(1.0, false)));
    values.insert("start", seconds(start));
    values.insert("settle", seconds(INPUT_SETTLE_SECONDS + cell.quiet_ns * 1e-9));
    values.insert("tmax", seconds(INPUT_TMAX_SECONDS));
    values.insert("quiet_hold", seconds(QUIET_HOLD_SECONDS));
    values.insert("quiet_band", format!("{:e}", QUIET_AMPS / 2.0));
    values.insert("zero_loads", zero_loads(cell));
    values.insert("alters", alters.trim().to_string());
    values.insert("outputs", outputs.trim().to_string());
    values.insert("output_fields", fields.join(" "));
    fill(INPUT_TEMPLATE, &values)
}

/// When the supply currents of a leakage run are averaged, from the last phase.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct LeakageWindow {
    pub settle: f64,
    pub window: f64,
    pub tmax: f64,
}

impl LeakageWindow {
    pub const STANDARD: LeakageWindow =
        LeakageWindow { settle: LEAKAGE_SETTLE_SECONDS, window: LEAKAGE_WINDOW_SECONDS, tmax: LEAKAGE_TMAX_SECONDS };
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
    pub(crate) fn label(&self, cell: &str) -> String {
        let vector = self.vector.iter().map(|(pin, level)| format!("{pin}={level}")).collect::<Vec<_>>().join(" ");
        format!("{cell} leakage state {} (store {}, {vector})", self.state, self.store)
    }
}

/// Every stored recipe times every input vector. Vectors count up in
/// binary over the cell's inputs, the first input the most significant.
pub fn leakage_runs(cell: &CellDesc) -> Result<Vec<LeakageRun>> {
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

fn leakage_block(setup: &Setup, cell: &CellDesc, run: &LeakageRun, window: &LeakageWindow) -> Result<String> {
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
        let (points, _) = phase_points(input, &run.phases, vdd)?;
        writeln!(alters, "alter @v{}[pwl] = [ {} ]", net(input), pwl(&points))?;
    }

    // every pin at the window's end, inputs then outputs
    let mut levels = String::new();
    let mut fields = Vec::new();
    let pins = run.vector.iter().map(|(pin, _)| pin).chain(run.outputs.iter());
    for (k, pin) in pins.enumerate() {
        writeln!(levels, "meas tran v{k} find v({}) at={}", net(pin), seconds(to))?;
        fields.push(format!("{pin}=$&v{k}"));
    }

    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("cell", cell.cell.clone());
    values.insert("state", run.state.to_string());
    values.insert("phases", phases_text(&run.phases));
    values.insert("zero_loads", zero_loads(cell));
    values.insert("alters", alters.trim_end().to_string());
    values.insert("gmin", format!("{LEAKAGE_GMIN:e}"));
    values.insert("session_gmin", session_gmin(&setup.options));
    values.insert("tstop", seconds(to + 1e-9));
    values.insert("tmax", seconds(window.tmax));
    values.insert("from", seconds(from));
    values.insert("to", seconds(to));
    values.insert("levels", levels.trim_end().to_string());
    values.insert("level_fields", fields.join(" "));
    fill(LEAKAGE_TEMPLATE, &values)
}

/// Every leakage run of the cell and its deck text, in run order.
fn leakage_blocks(setup: &Setup, cell: &CellDesc, window: &LeakageWindow) -> Result<(String, Vec<LeakageRun>)> {
    let runs = leakage_runs(cell)?;
    let mut text = String::new();
    for run in &runs {
        text.push_str(&leakage_block(setup, cell, run, window)?);
    }
    Ok((text, runs))
}

/// A session of the leakage runs alone, for a proof of the window.
pub fn leakage_deck(setup: &Setup, cell: &CellDesc, window: &LeakageWindow) -> Result<(String, Vec<LeakageRun>)> {
    let (blocks, runs) = leakage_blocks(setup, cell, window)?;
    if runs.is_empty() {
        bail!("{}: the cell file has no [leakage] table", cell.cell);
    }
    let title = format!("alcurve {} leakage {}", cell.cell, setup.header.operating_conditions.name);
    let mut values = head_values(setup, cell, &title)?;
    let loads = cell.outputs.iter().map(|o| format!("cl_{} {} 0 0", net(o), net(o))).collect::<Vec<_>>().join("\n");
    values.insert("loads", loads);
    values.insert("points", blocks.trim_end().to_string());
    Ok((fill(CELL_TEMPLATE, &values)?, runs))
}

/// The whole deck of a cell: every arc and edge over its grid, then the pin
/// capacitance runs, the inputs' no-output events and the leakage runs.
pub fn cell_deck(setup: &Setup, cell: &CellDesc, grids: &[ArcGrid]) -> Result<Deck> {
    deck(setup, cell, grids, &Sample::Grid)
}

/// The grid deck of a cell and the key of its raw results: a hash of the
/// netlist, the deck and the grids.
pub fn grid_deck(setup: &Setup, cell: &CellDesc, grids: &[ArcGrid], netlist: &str) -> Result<(Deck, String)> {
    let deck = cell_deck(setup, cell, grids)?;
    let key = run_key(netlist, &deck, grids);
    Ok((deck, key))
}

/// How side states are folded into a point; part of every run key, so that
/// results folded by an earlier rule are made again.
pub const FOLD_RULE: &str = "delay and waveform of the slowest state, widest trip over states";

/// Key of the runs of a deck, raw or direct: netlist, deck text, grids and
/// the fold rule.
pub fn run_key(netlist: &str, deck: &Deck, grids: &[ArcGrid]) -> String {
    hash(&[netlist, &deck.text, &format!("{grids:?}"), FOLD_RULE])
}

/// FNV-1a, 64 bits, as hex.
pub fn hash(parts: &[&str]) -> String {
    let mut h: u64 = 0xcbf2_9ce4_8422_2325;
    for part in parts {
        for byte in part.bytes().chain(std::iter::once(0u8)) {
            h ^= byte as u64;
            h = h.wrapping_mul(0x0100_0000_01b3);
        }
    }
    format!("{h:016x}")
}

/// Every arc and edge at the points listed for its arc, and no pin
/// capacitance or leakage run.
pub fn points_deck(setup: &Setup, cell: &CellDesc, grids: &[ArcGrid], points: &BTreeMap<String, Vec<(f64, f64)>>) -> Result<Deck> {
    deck(setup, cell, grids, &Sample::Points(points))
}

/// A deck over `sample`. An edge with side states runs every state at every
/// point, each under its own label, for states::merge to fold.
pub fn deck(setup: &Setup, cell: &CellDesc, grids: &[ArcGrid], sample: &Sample) -> Result<Deck> {
    let header = setup.header;
    let levels = ladder::cell_volts(header, cell.ecsm);

    let mut blocks = String::new();
    let mut edges = Vec::new();
    for arc in &cell.arcs {
        let grid = grids
            .iter()
            .find(|g| g.cell == cell.cell && g.pin == arc.pin && g.related_pin == arc.related_pin && g.when == arc.when)
            .with_context(|| format!("{} {}: no grid", cell.cell, arc.name()))?;
        if grid.index_1.iter().any(|s| *s <= 0.0) || grid.index_2.iter().any(|c| *c < 0.0) {
            bail!("{} {}: a slew index of zero or less, or a negative load, in the grid", cell.cell, arc.name());
        }
        for edge in &arc.edges {
            let rise_in = edge.event_sense()? == Sense::Rise;
            let threshold = input_threshold(header, rise_in);
            let points = match sample {
                Sample::Grid => grid_points(&grid.index_1, &grid.index_2),
                Sample::Points(listed) => listed
                    .get(&arc.name())
                    .with_context(|| format!("{} {}: no points listed", cell.cell, arc.name()))?
                    .clone(),
            };
            if points.is_empty() {
                bail!("{} {}: no point to run", cell.cell, arc.name());
            }

            // (name echoed, the edge as run)
            let variants: Vec<(String, EdgeDesc)> = if edge.states.is_empty() {
                vec![(arc.name(), edge.in_state(None)?)]
            } else {
                (0..edge.states.len())
                    .map(|k| Ok((state_label(&arc.name(), k), edge.in_state(Some(k))?)))
                    .collect::<Result<_>>()?
            };
            for (name, edge) in &variants {
                let run = EdgeRun {
                    arc: name.clone(),
                    pin: arc.pin.clone(),
                    related_pin: arc.related_pin.clone(),
                    edge: edge.out,
                    index_1: grid.index_1.clone(),
                    index_2: grid.index_2.clone(),
                    ramp_per_index: header.ramp_seconds(1.0, rise_in),
                    threshold_share: if rise_in { threshold } else { 1.0 - threshold },
                    states: edge
                        .before
                        .iter()
                        .filter(|(pin, _)| **pin != arc.pin)
                        .map(|(pin, value)| (pin.clone(), *value as f64 * header.vdd()))
                        .collect(),
                    points: points.clone(),
                    outputs: cell.outputs.clone(),
                    inputs_after: inputs_after(edge, rise_in),
                };
                let grid = matches!(sample, Sample::Grid);
                blocks.push_str(&edge_block(setup, cell, &run, edge, &levels, grid)?);
                edges.push(run);
            }
        }
    }
    let mut pincaps = Vec::new();
    let pincap_runs = if matches!(sample, Sample::Grid) { cell.pincaps.as_slice() } else { &[] };
    for pincap in pincap_runs {
        for (state, (phases, follow)) in cell.capacitance_runs(pincap).into_iter().enumerate() {
            let run = PinCapRun { pin: pincap.pin.clone(), state, phases, follow };
            blocks.push_str(&pincap_block(setup, cell, pincap, &run)?);
            pincaps.push(run);
        }
    }
    let mut inputs = Vec::new();
    if matches!(sample, Sample::Grid) {
        for (pincap, states) in cell.input_energy_states() {
            let slews = cell.input_power_index(&pincap.pin, grids);
            for (state, phases) in states.into_iter().enumerate() {
                let run = InputRun { pin: pincap.pin.clone(), state, phases, slews: slews.clone(), outputs: cell.outputs.clone() };
                blocks.push_str(&input_block(setup, cell, &run)?);
                inputs.push(run);
            }
        }
    }
    let mut leakages = Vec::new();
    if matches!(sample, Sample::Grid) {
        let (text, runs) = leakage_blocks(setup, cell, &LeakageWindow::STANDARD)?;
        blocks.push_str(&text);
        leakages = runs;
    }

    let mut values = head_values(setup, cell, &format!("alcurve {} {}", cell.cell, header.operating_conditions.name))?;
    let loads = cell.outputs.iter().map(|o| format!("cl_{} {} 0 0", net(o), net(o))).collect::<Vec<_>>().join("\n");
    values.insert("loads", loads);
    values.insert("points", blocks.trim_end().to_string());
    Ok(Deck { text: fill(CELL_TEMPLATE, &values)?, edges, pincaps, inputs, leakages })
}

/// Title, models (file and section), netlist, scale, options and
/// temperature, as every deck opens.
pub(crate) fn opening_values(header: &Header, [models, section, netlist, scale, options]: [&str; 5], title: &str) -> BTreeMap<&'static str, String> {
    let mut values: BTreeMap<&'static str, String> = BTreeMap::new();
    values.insert("title", title.to_string());
    values.insert("models", models.to_string());
    values.insert("section", section.to_string());
    values.insert("netlist", netlist.to_string());
    values.insert("scale", scale.to_string());
    let options = if options.trim().is_empty() { String::new() } else { format!(".options {}", options.trim()) };
    values.insert("options", options);
    values.insert("temp", format!("{}", header.operating_conditions.temperature));
    values
}

/// What every deck of a cell opens with: title, models, netlist, options,
/// supplies from the header's voltage map, one PWL source an input, and the
/// cell as xdut.
pub(crate) fn head_values(setup: &Setup, cell: &CellDesc, title: &str) -> Result<BTreeMap<&'static str, String>> {
    let header = setup.header;
    let supply_volts = |name: &str| -> Result<f64> {
        header
            .voltage_map
            .iter()
            .find(|(n, _)| n == name)
            .map(|(_, v)| *v)
            .with_context(|| format!("voltage_map has no {name}"))
    };
    let mut supplies = String::new();
    let mut dut = String::from("xdut");
    for port in &setup.ports {
        let is_input = cell.inputs.contains(port);
        let is_output = cell.outputs.contains(port);
        if !is_input && !is_output {
            writeln!(supplies, "v{} {} 0 {}", net(port), net(port), supply_volts(port)?)?;
        }
        write!(dut, " {}", net(port))?;
    }
    write!(dut, " {}", cell.cell)?;
    for pin in cell.inputs.iter().chain(cell.outputs.iter()) {
        if !setup.ports.contains(pin) {
            bail!("{}: pin {pin} is not a port of the subcircuit", cell.cell);
        }
    }
    if !setup.ports.iter().any(|p| p == "VPWR") {
        bail!("{}: the subcircuit has no VPWR port", cell.cell);
    }
    let sources = cell
        .inputs
        .iter()
        .map(|i| format!("v{} {} 0 pwl(0 0 1e-9 0)", net(i), net(i)))
        .collect::<Vec<_>>()
        .join("\n");

    let mut values = opening_values(header, [&setup.models, &setup.section, &setup.netlist, &setup.scale, &setup.options], title);
    values.insert("supplies", supplies.trim_end().to_string());
    values.insert("sources", sources);
    values.insert("dut", dut);
    values.insert("cell", cell.cell.clone());
    Ok(values)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit_cell(name: &str) -> CellDesc {
        let path = format!("{}/cells/sky130_fd_sc_hd__{name}.toml", env!("CARGO_MANIFEST_DIR"));
        CellDesc::from_file(std::path::Path::new(&path)).unwrap()
    }

    #[test]
    fn buffer_and_latch_runs() {
        assert_eq!(leakage_runs(&kit_cell("buf_2")).unwrap().len(), 2);
        assert_eq!(leakage_runs(&kit_cell("dlxtn_1")).unwrap().len(), 8);
        assert_eq!(leakage_runs(&kit_cell("sdfxtp_1")).unwrap().len(), 32);

        // the latch opens before D moves
        let run = &leakage_runs(&kit_cell("dlxtn_1")).unwrap()[5];
        assert_eq!(run.vector, [("D".to_string(), 0), ("GATE_N".to_string(), 1)]);
        assert_eq!(run.phases[2..], [BTreeMap::from([("GATE_N".to_string(), 1)]), BTreeMap::from([("D".to_string(), 0)])]);
    }

    #[test]
    fn gmin_of_the_session() {
        assert_eq!(session_gmin("method=gear reltol=1e-4"), "1e-12");
        assert_eq!(session_gmin("method=gear GMIN=1e-13 reltol=1e-4"), "1e-13");
    }
}
