// ---------------------------------------------------------------------------
// cells.rs: cell descriptions from cells/CELL.toml
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use crate::data::header::{ArcGrid, Header};
use crate::data::logic::{self, Expr};
use crate::data::model::{Ff, Latch, Statetable};

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Sense {
    Rise,
    Fall,
}

impl Sense {
    pub fn name(self) -> &'static str {
        match self {
            Sense::Rise => "rise",
            Sense::Fall => "fall",
        }
    }
}

/// One output edge of an arc: the initialising phases, the state they must
/// leave, and the event.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct EdgeDesc {
    pub out: Sense,
    /// first phase: every input at t = 0; later phases change the pins they name
    pub init: Vec<BTreeMap<String, u8>>,
    /// outputs just before the event
    pub before: BTreeMap<String, u8>,
    /// "PIN rise" or "PIN fall"
    pub event: String,
    /// side states that all give the edge, each the last phases before the
    /// event; the slowest is characterised
    #[serde(default)]
    pub states: Vec<Vec<BTreeMap<String, u8>>>,
}

impl EdgeDesc {
    /// The edge with side state `state` as its last init phase.
    pub fn in_state(&self, state: Option<usize>) -> Result<EdgeDesc> {
        let mut edge = self.clone();
        edge.states.clear();
        match (state, self.states.is_empty()) {
            (None, true) => {}
            (Some(k), false) => {
                let phases = self.states.get(k).with_context(|| format!("edge {}: no side state {k}", self.out.name()))?;
                edge.init.extend(phases.iter().cloned());
            }
            (None, false) => bail!("edge {}: {} side states and none chosen", self.out.name(), self.states.len()),
            (Some(k), true) => bail!("edge {}: side state {k} chosen, but the edge has none", self.out.name()),
        }
        Ok(edge)
    }

    /// The init phases followed by each side state, or alone where there is none.
    pub fn phase_lists(&self) -> Vec<Vec<BTreeMap<String, u8>>> {
        if self.states.is_empty() {
            return vec![self.init.clone()];
        }
        self.states.iter().map(|state| self.init.iter().chain(state).cloned().collect()).collect()
    }

    pub fn event_pin(&self) -> &str {
        self.event.split_whitespace().next().unwrap_or("")
    }

    pub fn event_sense(&self) -> Result<Sense> {
        match self.event.split_whitespace().nth(1) {
            Some("rise") => Ok(Sense::Rise),
            Some("fall") => Ok(Sense::Fall),
            _ => bail!("event '{}': expected 'PIN rise' or 'PIN fall'", self.event),
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ArcDesc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub timing_sense: String,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    pub edges: Vec<EdgeDesc>,
}

impl ArcDesc {
    /// PIN-RELATED, with the levels of its `when` after a dot (`X-A.B0`)
    pub fn name(&self) -> String {
        let pins = format!("{}-{}", self.pin, self.related_pin);
        match &self.when {
            None => pins,
            Some(when) => match logic::condition(when) {
                Ok(levels) => format!("{pins}.{}", logic::condition_label(&levels)),
                Err(_) => format!("{pins}.when"),
            },
        }
    }
}

/// A state in which a ramp on `pin` switches no output, for its capacitance.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinCapDesc {
    pub pin: String,
    /// the other inputs, and the phases that set the stored state
    pub states: Vec<Vec<BTreeMap<String, u8>>>,
    /// the outputs follow the ramp (a buffer or inverter has no state that
    /// holds them), so they are not required to hold
    #[serde(default)]
    pub outputs_follow: bool,
    /// clock levels at which the pin moves an output by the cell's logic,
    /// left out of the runs
    #[serde(default)]
    pub skip_clock_levels: BTreeMap<String, Vec<u8>>,
    /// one line on why the levels are left out
    pub skip_reason: Option<String>,
    /// states for the pin's no-output events where they are more than the
    /// capacitance states (a select at both levels), run as listed
    #[serde(default)]
    pub energy_states: Vec<Vec<BTreeMap<String, u8>>>,
    /// states in which the other inputs let the pin move an output, run as
    /// listed for the capacitance alone, the output left to follow
    #[serde(default)]
    pub follow_states: Vec<Vec<BTreeMap<String, u8>>>,
}

/// Leakage runs: the phases that set each stored value, then the inputs set
/// to every vector one pin a phase, in `order`.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct LeakageDesc {
    pub store: Vec<Vec<BTreeMap<String, u8>>>,
    pub order: Vec<String>,
}

/// The level at which `phases` leave `pin`, if any phase sets it.
fn final_level(phases: &[BTreeMap<String, u8>], pin: &str) -> Option<u8> {
    phases.iter().rev().find_map(|phase| phase.get(pin).copied())
}

/// The scan flop seen without its scan mux, for the test_cell group.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TestCellDesc {
    /// the functional next state
    pub next_state: String,
    pub scan_in: String,
    pub scan_enable: String,
    pub scan_out: String,
}

/// The pins of an integrated clock gate, for clock_gate_*_pin.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ClockGateDesc {
    pub clock: String,
    pub enable: String,
    pub out: String,
}

/// A grid chosen for one arc in place of the kit's, and the points that
/// chose it (kept clear of by the unseen points).
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct GridDesc {
    /// arc name, PIN-RELATED
    pub arc: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    #[serde(default)]
    pub refine_points: Vec<[f64; 2]>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CellDesc {
    pub cell: String,
    pub inputs: Vec<String>,
    pub outputs: Vec<String>,
    #[serde(default)]
    pub clocks: Vec<String>,
    pub ff: Option<Ff>,
    pub latch: Option<Latch>,
    /// Liberty clock_gating_integrated_cell, with the pins it names
    pub clock_gating_integrated_cell: Option<String>,
    pub clock_gate: Option<ClockGateDesc>,
    /// internal nodes and their table, read by state_function
    pub statetable: Option<Statetable>,
    #[serde(default)]
    pub functions: BTreeMap<String, String>,
    #[serde(default)]
    pub state_functions: BTreeMap<String, String>,
    /// Liberty nextstate_type of inputs (data, scan_in, scan_enable)
    #[serde(default)]
    pub nextstate_type: BTreeMap<String, String>,
    pub test_cell: Option<TestCellDesc>,
    /// output drive resistance estimate, for the settling window only
    pub drive_kohm: BTreeMap<String, f64>,
    /// time added to every energy window's latest end, where the cell draws
    /// current from VPWR after its outputs settle
    #[serde(default)]
    pub quiet_ns: f64,
    /// ECSM waveforms beside the NLDM tables; false for a support cell
    #[serde(default = "ecsm_written")]
    pub ecsm: bool,
    #[serde(rename = "arc")]
    pub arcs: Vec<ArcDesc>,
    #[serde(rename = "pincap")]
    pub pincaps: Vec<PinCapDesc>,
    #[serde(default, rename = "grid")]
    pub grids: Vec<GridDesc>,
    pub leakage: Option<LeakageDesc>,
}

fn ecsm_written() -> bool {
    true
}

impl CellDesc {
    pub fn short_name(&self) -> &str {
        self.cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(&self.cell)
    }

    pub fn from_text(text: &str, origin: &str) -> Result<CellDesc> {
        let desc: CellDesc =
            toml::from_str(text).with_context(|| format!("{origin}: cell description"))?;
        desc.check().with_context(|| origin.to_string())?;
        Ok(desc)
    }

    pub fn from_file(path: &Path) -> Result<CellDesc> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("{}: cannot read", path.display()))?;
        CellDesc::from_text(&text, &path.display().to_string())
    }

    /// Each arc's grid: the committed one where the cell file has it, else
    /// the kit's.
    pub fn arc_grids(&self, header: &Header) -> Result<Vec<ArcGrid>> {
        let mut grids = Vec::new();
        for arc in &self.arcs {
            let grid = match self.grids.iter().find(|g| g.arc == arc.name()) {
                Some(chosen) => ArcGrid {
                    cell: self.cell.clone(),
                    pin: arc.pin.clone(),
                    related_pin: arc.related_pin.clone(),
                    when: arc.when.clone(),
                    index_1: chosen.index_1.clone(),
                    index_2: chosen.index_2.clone(),
                },
                None => ArcGrid { when: arc.when.clone(), ..header.grid(&self.cell, &arc.pin, &arc.related_pin)?.clone() },
            };
            grids.push(grid);
        }
        Ok(grids)
    }

    /// The stored states in which a pin's capacitance is run, skips aside:
    /// each listed state with every other clock at 0 and at 1, a phase
    /// appended where the state leaves the clock at the other level. Equal
    /// states are kept once.
    fn pincap_variants(&self, pincap: &PinCapDesc) -> Vec<Vec<BTreeMap<String, u8>>> {
        let clocks: Vec<&String> = self.clocks.iter().filter(|c| **c != pincap.pin).collect();
        let mut states: Vec<Vec<BTreeMap<String, u8>>> = Vec::new();
        for listed in &pincap.states {
            let mut variants = Vec::new();
            if clocks.is_empty() {
                variants.push(listed.clone());
            }
            for clock in &clocks {
                for level in [0, 1] {
                    let mut phases = listed.clone();
                    if final_level(listed, clock) != Some(level) {
                        phases.push(BTreeMap::from([(clock.to_string(), level)]));
                    }
                    variants.push(phases);
                }
            }
            for variant in variants {
                if !states.contains(&variant) {
                    states.push(variant);
                }
            }
        }
        states
    }

    /// The stored states in which a pin's capacitance is run: the variants
    /// less those that end with a skipped clock at a skipped level.
    pub fn pincap_states(&self, pincap: &PinCapDesc) -> Vec<Vec<BTreeMap<String, u8>>> {
        let skipped = |phases: &Vec<BTreeMap<String, u8>>| {
            pincap
                .skip_clock_levels
                .iter()
                .any(|(clock, levels)| final_level(phases, clock).is_some_and(|level| levels.contains(&level)))
        };
        self.pincap_variants(pincap).into_iter().filter(|phases| !skipped(phases)).collect()
    }

    /// The slews of an input's internal_power table: the index_1 values of
    /// every arc related to the pin, or of every arc of the cell where no arc
    /// is, merged and ascending. `grids` are the arcs' grids in arc order.
    pub fn input_power_index(&self, pin: &str, grids: &[ArcGrid]) -> Vec<f64> {
        let own: Vec<&ArcGrid> = grids.iter().filter(|g| g.cell == self.cell).collect();
        let related: Vec<&ArcGrid> = own.iter().copied().filter(|g| g.related_pin == pin).collect();
        let chosen = if related.is_empty() { own } else { related };
        let mut index: Vec<f64> = Vec::new();
        for value in chosen.iter().flat_map(|g| g.index_1.iter()) {
            if !crate::data::axis::on_axis(&index, *value) {
                index.push(*value);
            }
        }
        index.sort_by(f64::total_cmp);
        index
    }

    /// Every capacitance run of a pin: each state of `pincap_states`, then
    /// each follow state; true where the outputs are left to follow.
    pub fn capacitance_runs(&self, pincap: &PinCapDesc) -> Vec<(Vec<BTreeMap<String, u8>>, bool)> {
        let held = self.pincap_states(pincap).into_iter().map(|phases| (phases, pincap.outputs_follow));
        held.chain(pincap.follow_states.iter().map(|phases| (phases.clone(), true))).collect()
    }

    /// The inputs whose events can move no output, each with its states: every
    /// pin capacitance entry but those whose outputs follow the pin.
    pub fn input_energy_states(&self) -> Vec<(&PinCapDesc, Vec<Vec<BTreeMap<String, u8>>>)> {
        self.pincaps
            .iter()
            .filter(|p| !p.outputs_follow)
            .map(|p| (p, if p.energy_states.is_empty() { self.pincap_states(p) } else { p.energy_states.clone() }))
            .collect()
    }

    /// refine's own points of an arc
    pub fn refine_points(&self, arc: &str) -> Vec<(f64, f64)> {
        self.grids.iter().filter(|g| g.arc == arc).flat_map(|g| g.refine_points.iter().map(|p| (p[0], p[1]))).collect()
    }

    fn check(&self) -> Result<()> {
        let is_input = |p: &str| self.inputs.iter().any(|i| i == p);
        let is_output = |p: &str| self.outputs.iter().any(|o| o == p);
        if self.arcs.is_empty() {
            bail!("{}: no arc", self.cell);
        }
        if !(0.0..=20.0).contains(&self.quiet_ns) {
            bail!("{}: quiet_ns {} is not in [0, 20]", self.cell, self.quiet_ns);
        }
        for output in &self.outputs {
            if !self.drive_kohm.contains_key(output) {
                bail!("{}: drive_kohm has no entry for {output}", self.cell);
            }
            if self.functions.contains_key(output) == self.state_functions.contains_key(output) {
                bail!("{}: {output} needs a function or a state_function, not both", self.cell);
            }
        }
        for pin in self.functions.keys().chain(self.state_functions.keys()) {
            if !is_output(pin) {
                bail!("{}: a function on {pin}, not an output", self.cell);
            }
        }
        self.check_storage()?;
        for (k, arc) in self.arcs.iter().enumerate() {
            let arc_name = format!("{} {}", self.cell, arc.name());
            if self.arcs[..k].iter().any(|a| a.name() == arc.name()) {
                bail!("{arc_name}: a second arc on the same pins and when");
            }
            if !is_output(&arc.pin) || !is_input(&arc.related_pin) {
                bail!("{arc_name}: pin must be an output and related_pin an input");
            }
            if arc.edges.is_empty() {
                bail!("{arc_name}: no edge");
            }
            for edge in &arc.edges {
                let edge_name = format!("{arc_name} {}", edge.out.name());
                if edge.event_pin() != arc.related_pin {
                    bail!("{edge_name}: event '{}' is not on {}", edge.event, arc.related_pin);
                }
                edge.event_sense().with_context(|| edge_name.clone())?;
                self.check_phases(&edge.init, &edge_name)?;
                if edge.states.len() == 1 {
                    bail!("{edge_name}: one side state; put it in init");
                }
                for state in &edge.states {
                    if state.is_empty() {
                        bail!("{edge_name}: a side state with no phase");
                    }
                    let mut phases = edge.init.clone();
                    phases.extend(state.iter().cloned());
                    self.check_phases(&phases, &edge_name)?;
                    if state.iter().any(|phase| phase.contains_key(edge.event_pin())) {
                        bail!("{edge_name}: a side state sets the event pin {}", edge.event_pin());
                    }
                }
                for (pin, value) in &edge.before {
                    if !is_output(pin) || *value > 1 {
                        bail!("{edge_name}: before {pin} = {value}");
                    }
                }
                if !edge.before.contains_key(&arc.pin) {
                    bail!("{edge_name}: before names no state for {}", arc.pin);
                }
                let start = edge.before[&arc.pin];
                let expect = match edge.out {
                    Sense::Rise => 0,
                    Sense::Fall => 1,
                };
                if start != expect {
                    bail!("{edge_name}: before {} = {start} cannot give a {}", arc.pin, edge.out.name());
                }
            }
        }
        self.check_arc_logic()?;
        for pincap in &self.pincaps {
            if !is_input(&pincap.pin) {
                bail!("{}: pincap on {}, not an input", self.cell, pincap.pin);
            }
            let what = format!("{} pincap {}", self.cell, pincap.pin);
            for phases in &pincap.states {
                self.check_phases(phases, &what)?;
            }
            self.check_pincap_skips(pincap, &what)?;
            let states = self.pincap_states(pincap);
            if states.is_empty() {
                bail!("{what}: every state is skipped");
            }
            for phases in &states {
                self.check_phases(phases, &what)?;
            }
            if pincap.outputs_follow && !pincap.energy_states.is_empty() {
                bail!("{what}: energy_states on a pin whose outputs follow it");
            }
            if pincap.outputs_follow && !pincap.follow_states.is_empty() {
                bail!("{what}: follow_states on a pin whose outputs follow it in every state");
            }
            for (k, phases) in pincap.follow_states.iter().enumerate() {
                self.check_phases(phases, &what)?;
                if final_level(phases, &pincap.pin) != Some(0) || pincap.follow_states[..k].contains(phases) || states.contains(phases) {
                    bail!("{what}: follow state {k} must leave the pin low and differ from the other states");
                }
            }
            for (k, phases) in pincap.energy_states.iter().enumerate() {
                self.check_phases(phases, &what)?;
                if final_level(phases, &pincap.pin) != Some(0) || pincap.energy_states[..k].contains(phases) {
                    bail!("{what}: energy state {k} must leave the pin low and differ from the others");
                }
            }
        }
        for input in &self.inputs {
            if !self.pincaps.iter().any(|p| &p.pin == input) {
                bail!("{}: no pincap state for input {input}", self.cell);
            }
        }
        if let Some(leakage) = &self.leakage {
            self.check_leakage(leakage)?;
        }
        for (pin, kind) in &self.nextstate_type {
            if !is_input(pin) || !["data", "scan_in", "scan_enable"].contains(&kind.as_str()) {
                bail!("{}: nextstate_type {pin} = {kind}", self.cell);
            }
        }
        if let Some(test_cell) = &self.test_cell {
            let scan_pins = [&test_cell.scan_in, &test_cell.scan_enable];
            if self.ff.is_none() || !scan_pins.iter().all(|p| is_input(p)) || !is_output(&test_cell.scan_out) {
                bail!("{}: test_cell needs an ff, scan inputs and a scan output of the cell", self.cell);
            }
        }
        for (k, grid) in self.grids.iter().enumerate() {
            let what = format!("{} grid {}", self.cell, grid.arc);
            if !self.arcs.iter().any(|a| a.name() == grid.arc) || self.grids[..k].iter().any(|g| g.arc == grid.arc) {
                bail!("{what}: names no arc, or a second grid for the arc");
            }
            for axis in [&grid.index_1, &grid.index_2] {
                if axis.len() < 2 || axis[0] <= 0.0 || axis.windows(2).any(|w| w[1] <= w[0]) {
                    bail!("{what}: an index must hold two or more values above zero, ascending");
                }
            }
        }
        Ok(())
    }

    /// The `when` of an arc a conjunction of other inputs, its sdf_cond the
    /// same condition, and every edge run in exactly the state it names. On
    /// a cell without storage, the sense is the one the function gives in
    /// that state, and each edge's state and event move the output as the
    /// edge says.
    fn check_arc_logic(&self) -> Result<()> {
        for arc in &self.arcs {
            let arc_name = format!("{} {}", self.cell, arc.name());
            let fixed = logic::arc_condition(&self.inputs, &arc.related_pin, arc.when.as_deref(), arc.sdf_cond.as_deref()).with_context(|| arc_name.clone())?;
            for edge in &arc.edges {
                let variants = edge.phase_lists();
                for phases in &variants {
                    for (pin, level) in &fixed {
                        if final_level(phases, pin) != Some(*level) {
                            bail!("{arc_name} {}: the edge is not run with {pin} = {level}, as when says", edge.out.name());
                        }
                    }
                }
            }
            // a stored output's function names its storage node, which no input vector sets
            let stored = self.ff.is_some() || self.latch.is_some() || self.statetable.is_some();
            let Some(text) = self.functions.get(&arc.pin).filter(|_| !stored) else {
                continue;
            };
            if arc.timing_type == "combinational" {
                logic::check_sense(text, &self.inputs, &arc.related_pin, &fixed, &arc.timing_sense).with_context(|| arc_name.clone())?;
            }
            let function = Expr::parse(text).with_context(|| format!("{} {}", self.cell, arc.pin))?;
            for edge in &arc.edges {
                let variants = edge.phase_lists();
                let rising = edge.event_sense()? == Sense::Rise;
                for phases in &variants {
                    let mut levels: BTreeMap<String, u8> = self.inputs.iter().filter_map(|p| final_level(phases, p).map(|v| (p.clone(), v))).collect();
                    levels.insert(arc.related_pin.clone(), u8::from(!rising));
                    let before = function.eval(&levels)?;
                    levels.insert(arc.related_pin.clone(), u8::from(rising));
                    let after = function.eval(&levels)?;
                    let expected = edge.out == Sense::Rise;
                    if before == after || after != expected {
                        bail!("{arc_name} {}: {text} gives no {} from {} in the edge's state", edge.out.name(), edge.out.name(), edge.event);
                    }
                }
            }
        }
        Ok(())
    }

    /// ff, latch and clock gate groups: one storage kind, on the cell's own pins
    fn check_storage(&self) -> Result<()> {
        let is_input = |p: &str| self.inputs.iter().any(|i| i == p);
        let is_output = |p: &str| self.outputs.iter().any(|o| o == p);
        let kinds = [self.ff.is_some(), self.latch.is_some(), self.clock_gating_integrated_cell.is_some()];
        if kinds.iter().filter(|k| **k).count() > 1 {
            bail!("{}: more than one of ff, latch and clock_gating_integrated_cell", self.cell);
        }
        if self.clock_gating_integrated_cell.is_some() != self.clock_gate.is_some() {
            bail!("{}: clock_gating_integrated_cell and clock_gate go together", self.cell);
        }
        if let Some(gate) = &self.clock_gate
            && !(is_input(&gate.clock) && is_input(&gate.enable) && is_output(&gate.out))
        {
            bail!("{}: clock_gate names {}, {} and {}, not two inputs and an output", self.cell, gate.clock, gate.enable, gate.out);
        }
        match &self.statetable {
            Some(table) => {
                if table.inputs.is_empty() || table.nodes.is_empty() || table.table.is_empty() {
                    bail!("{}: statetable needs inputs, nodes and rows", self.cell);
                }
                if let Some(pin) = table.inputs.iter().find(|p| !is_input(p)) {
                    bail!("{}: statetable input {pin} is not an input", self.cell);
                }
                if let Some(node) = table.nodes.iter().find(|n| is_input(n) || is_output(n)) {
                    bail!("{}: statetable node {node} is a pin of the cell", self.cell);
                }
                let columns = table.inputs.len() + 2 * table.nodes.len();
                for row in &table.table {
                    let words = row.split(':').map(|part| part.split_whitespace().count()).sum::<usize>();
                    if row.split(':').count() != 3 || words != columns {
                        bail!("{}: statetable row '{row}' is not inputs : nodes : next nodes", self.cell);
                    }
                }
            }
            None if !self.state_functions.is_empty() => bail!("{}: a state_function without a statetable", self.cell),
            None => {}
        }
        Ok(())
    }

    /// skip_clock_levels: other clocks of the cell at 0 or 1, each leaving
    /// out a state, and a one-line reason exactly when there is a skip
    fn check_pincap_skips(&self, pincap: &PinCapDesc, what: &str) -> Result<()> {
        let variants = self.pincap_variants(pincap);
        for (clock, levels) in &pincap.skip_clock_levels {
            if !self.clocks.contains(clock) || *clock == pincap.pin {
                bail!("{what}: skip_clock_levels names {clock}, not another clock of the cell");
            }
            if levels.is_empty() {
                bail!("{what}: skip_clock_levels of {clock} lists no level");
            }
            for (k, level) in levels.iter().enumerate() {
                if *level > 1 || levels[..k].contains(level) {
                    bail!("{what}: skip_clock_levels {clock} = {level} is not a single 0 or 1");
                }
                if !variants.iter().any(|phases| final_level(phases, clock) == Some(*level)) {
                    bail!("{what}: skip_clock_levels {clock} = {level} leaves out no state");
                }
            }
        }
        let reason = pincap.skip_reason.as_deref().map(str::trim);
        match (pincap.skip_clock_levels.is_empty(), reason) {
            (true, None) => {}
            (true, Some(_)) => bail!("{what}: skip_reason without skip_clock_levels"),
            (false, None) => bail!("{what}: skip_clock_levels without skip_reason"),
            (false, Some(text)) if text.is_empty() || text.contains('\n') => {
                bail!("{what}: skip_reason must be one line of text")
            }
            (false, Some(_)) => {}
        }
        Ok(())
    }

    /// every stored recipe a full phase list, listed once; every input in
    /// the order exactly once
    fn check_leakage(&self, leakage: &LeakageDesc) -> Result<()> {
        let what = format!("{} leakage", self.cell);
        if leakage.store.is_empty() {
            bail!("{what}: store lists no recipe");
        }
        for (k, recipe) in leakage.store.iter().enumerate() {
            self.check_phases(recipe, &format!("{what} store {k}"))?;
            if leakage.store[..k].contains(recipe) {
                bail!("{what}: store {k} repeats an earlier recipe");
            }
        }
        for (k, pin) in leakage.order.iter().enumerate() {
            if !self.inputs.contains(pin) {
                bail!("{what}: order names {pin}, not an input");
            }
            if leakage.order[..k].contains(pin) {
                bail!("{what}: order names {pin} twice");
            }
        }
        if let Some(missing) = self.inputs.iter().find(|i| !leakage.order.contains(i)) {
            bail!("{what}: order leaves out {missing}");
        }
        Ok(())
    }

    fn check_phases(&self, phases: &[BTreeMap<String, u8>], what: &str) -> Result<()> {
        let first = phases.first().with_context(|| format!("{what}: no init phase"))?;
        for input in &self.inputs {
            if !first.contains_key(input) {
                bail!("{what}: the first phase sets no value for {input}");
            }
        }
        for phase in phases {
            for (pin, value) in phase {
                if !self.inputs.contains(pin) || *value > 1 {
                    bail!("{what}: phase sets {pin} = {value}");
                }
            }
        }
        Ok(())
    }
}

/// Every cells/*.toml of a folder, sorted by file name.
pub fn load_all(folder: &Path) -> Result<Vec<CellDesc>> {
    let mut paths: Vec<_> = std::fs::read_dir(folder)
        .with_context(|| format!("{}: cannot list", folder.display()))?
        .filter_map(|entry| entry.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "toml"))
        .collect();
    paths.sort();
    paths.iter().map(|p| CellDesc::from_file(p)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn support_cell(name: &str, from: &str, to: &str) -> Result<CellDesc> {
        let path = format!("{}/cells/sky130_fd_sc_hd__{name}.toml", env!("CARGO_MANIFEST_DIR"));
        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(from), "{path} holds no '{from}'");
        CellDesc::from_text(&text.replacen(from, to, 1), &path)
    }

    fn refusal(name: &str, from: &str, to: &str) -> String {
        format!("{:#}", support_cell(name, from, to).unwrap_err())
    }

    #[test]
    fn when_arcs_are_named_and_run_in_their_state() {
        let xor = support_cell("xor2_1", "", "").unwrap();
        let names: Vec<String> = xor.arcs.iter().map(ArcDesc::name).collect();
        assert_eq!(names, ["X-A.B0", "X-A.B1", "X-B.A0", "X-B.A1"]);

        let wrong_state = "{ out = \"rise\", init = [{ A = 0, B = 1 }], before = { X = 0 }, event = \"A rise\" }";
        let error = refusal("xor2_1", "{ out = \"rise\", init = [{ A = 0, B = 0 }], before = { X = 0 }, event = \"A rise\" }", wrong_state);
        assert!(error.contains("X-A.B0 rise: the edge is not run with B = 0, as when says"), "{error}");

        let error = refusal("xor2_1", "when = \"B\"\nsdf_cond = \"B == 1'b1\"", "when = \"!B\"\nsdf_cond = \"B == 1'b0\"");
        assert!(error.contains("a second arc on the same pins and when"), "{error}");
        let error = refusal("xor2_1", "sdf_cond = \"B == 1'b0\"", "sdf_cond = \"B == 1'b1\"");
        assert!(error.contains("is not the condition of when"), "{error}");
    }

    #[test]
    fn follow_states_run_after_the_held_ones() {
        let nand = support_cell("nand2_1", "", "").unwrap();
        let runs = nand.capacitance_runs(&nand.pincaps[0]);
        let level = |phases: &Vec<BTreeMap<String, u8>>| final_level(phases, "B");
        assert_eq!(runs.iter().map(|(p, follow)| (level(p), *follow)).collect::<Vec<_>>(), [(Some(0), false), (Some(1), true)]);

        let same = refusal("nand2_1", "follow_states = [[{ A = 0, B = 1 }]]", "follow_states = [[{ A = 0, B = 0 }]]");
        assert!(same.contains("pincap A: follow state 0 must leave the pin low and differ"), "{same}");
        let high = refusal("nand2_1", "follow_states = [[{ A = 0, B = 1 }]]", "follow_states = [[{ A = 1, B = 1 }]]");
        assert!(high.contains("follow state 0 must leave the pin low"), "{high}");
        let twice = refusal("xor2_1", "outputs_follow = true", "outputs_follow = true\nfollow_states = [[{ A = 0, B = 1 }]]");
        assert!(twice.contains("follow_states on a pin whose outputs follow it in every state"), "{twice}");
        let xor = support_cell("xor2_1", "", "").unwrap();
        assert!(xor.capacitance_runs(&xor.pincaps[0]).iter().all(|(_, follow)| *follow));
    }

    #[test]
    fn senses_and_states_must_fit_the_function() {
        let nand = support_cell("nand2_1", "", "").unwrap();
        assert_eq!(nand.arcs.iter().map(ArcDesc::name).collect::<Vec<_>>(), ["Y-A", "Y-B"]);

        let error = refusal("nand2_1", "timing_sense = \"negative_unate\"", "timing_sense = \"positive_unate\"");
        assert!(error.contains("Y-A: timing_sense positive_unate, but '!(A&B)' makes it negative_unate"), "{error}");
        let error = refusal("nand2_1", "timing_sense = \"negative_unate\"", "timing_sense = \"negative_unate\"\nwhen = \"!B\"\nsdf_cond = \"B == 1'b0\"");
        assert!(error.contains("Y-A.B0 rise: the edge is not run with B = 0"), "{error}");
        let error = refusal("nand2_1", "init = [{ A = 1, B = 1 }], before = { Y = 0 }, event = \"A fall\"", "init = [{ A = 1, B = 0 }], before = { Y = 0 }, event = \"A fall\"");
        assert!(error.contains("Y-A rise: !(A&B) gives no rise from A fall in the edge's state"), "{error}");
        let error = refusal("xor2_1", "functions = { X = \"(A&!B) | (!A&B)\" }", "functions = { X = \"(A&!B) | (!A&C)\" }");
        assert!(error.contains("names C, not an input"), "{error}");
    }

    fn ideal(extra: &str) -> Result<CellDesc> {
        let text = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/ideal_and.toml")).unwrap();
        CellDesc::from_text(&format!("{text}\n{extra}"), "ideal_and.toml")
    }

    #[test]
    fn a_committed_grid_replaces_the_kits() {
        let cell = ideal("[[grid]]\narc = \"Y-A\"\nindex_1 = [0.01, 0.1, 0.5]\nindex_2 = [0.001, 0.01]\nrefine_points = [[0.1, 0.001]]\n").unwrap();
        assert_eq!(cell.refine_points("Y-A"), [(0.1, 0.001)]);
        assert!(cell.refine_points("Y-B").is_empty());
        let header = Header::from_file(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/header_kit_like.lib"))).unwrap();
        let grids = cell.arc_grids(&header).unwrap();
        assert_eq!((grids[0].index_1.as_slice(), grids[0].index_2.as_slice()), (&[0.01, 0.1, 0.5][..], &[0.001, 0.01][..]));

        // no committed grid, and no kit grid for the cell
        assert!(ideal("").unwrap().arc_grids(&header).is_err());
    }

    #[test]
    fn garbled_grids_fail() {
        assert!(ideal("[[grid]]\narc = \"Y-B\"\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\n").is_err());
        assert!(ideal("[[grid]]\narc = \"Y-A\"\nindex_1 = [0.1, 0.01]\nindex_2 = [0.001, 0.01]\n").is_err());
        assert!(ideal("[[grid]]\narc = \"Y-A\"\nindex_1 = [0.0, 0.01]\nindex_2 = [0.001, 0.01]\n").is_err());
        assert!(ideal("[[grid]]\narc = \"Y-A\"\nindex_1 = [0.01]\nindex_2 = [0.001, 0.01]\n").is_err());
        assert!(ideal("[[grid]]\narc = \"Y-A\"\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\n[[grid]]\narc = \"Y-A\"\nindex_1 = [0.01, 0.1]\nindex_2 = [0.001, 0.01]\n").is_err());
    }

    #[test]
    fn quiet_time_just_outside_its_range_is_refused() {
        let text: String = kit_cell("dfrtp_4")
            .lines()
            .map(|line| if line.starts_with("quiet_ns =") { "quiet_ns = QUIET".to_string() } else { line.to_string() } + "\n")
            .collect();
        assert!(text.contains("quiet_ns = QUIET"));
        for (value, good) in [("0.0", true), ("20.0", true), ("-0.01", false), ("20.01", false)] {
            let result = CellDesc::from_text(&text.replace("QUIET", value), "dfrtp_4");
            assert_eq!(result.is_ok(), good, "quiet_ns = {value}");
        }
        let bare = kit_cell("inv_1");
        assert_eq!(CellDesc::from_text(&bare, "inv_1").unwrap().quiet_ns, 0.0);
    }

    fn kit_cell(name: &str) -> String {
        std::fs::read_to_string(format!("{}/cells/sky130_fd_sc_hd__{name}.toml", env!("CARGO_MANIFEST_DIR"))).unwrap()
    }

    fn phases(text: &str) -> Vec<Vec<BTreeMap<String, u8>>> {
        #[derive(Deserialize)]
        struct Wrap {
            s: Vec<Vec<BTreeMap<String, u8>>>,
        }
        toml::from_str::<Wrap>(&format!("s = {text}")).unwrap().s
    }

    fn states(cell: &CellDesc, pin: &str) -> Vec<Vec<BTreeMap<String, u8>>> {
        cell.pincap_states(cell.pincaps.iter().find(|p| p.pin == pin).unwrap())
    }

    #[test]
    fn flop_data_pin_runs_at_both_clock_levels() {
        // the listed state leaves CLK low already; CLK high takes one more phase
        let cell = CellDesc::from_text(&kit_cell("dfxbp_2"), "dfxbp_2").unwrap();
        assert_eq!(states(&cell, "D"), phases("[[{ CLK = 0, D = 0 }], [{ CLK = 0, D = 0 }, { CLK = 1 }]]"));

        // the clock's own level is the ramp
        assert_eq!(states(&cell, "CLK"), cell.pincaps.iter().find(|p| p.pin == "CLK").unwrap().states);
    }

    #[test]
    fn transparent_latch_level_is_skipped() {
        let cell = CellDesc::from_text(&kit_cell("dlxtn_1"), "dlxtn_1").unwrap();
        assert_eq!(states(&cell, "D"), phases("[[{ D = 0, GATE_N = 0 }, { GATE_N = 1 }]]"));
        assert_eq!(states(&cell, "GATE_N").len(), 2);
    }

    #[test]
    fn bad_skips_are_refused() {
        let text = kit_cell("dlxtn_1");
        let skip = "skip_clock_levels = { GATE_N = [0] }";
        assert!(text.contains(skip));
        for bad in [
            "skip_clock_levels = { D = [0] }",
            "skip_clock_levels = { Q = [0] }",
            "skip_clock_levels = { GATE_N = [2] }",
            "skip_clock_levels = { GATE_N = [0, 0] }",
            "skip_clock_levels = { GATE_N = [] }",
            "skip_clock_levels = { GATE_N = [0, 1] }",
        ] {
            assert!(CellDesc::from_text(&text.replace(skip, bad), "dlxtn_1").is_err(), "{bad}");
        }
        let reason = text.lines().find(|l| l.starts_with("skip_reason")).unwrap();
        assert!(CellDesc::from_text(&text.replace(reason, ""), "dlxtn_1").is_err());
        assert!(CellDesc::from_text(&text.replace(reason, "skip_reason = \" \""), "dlxtn_1").is_err());
        assert!(CellDesc::from_text(&text.replace(skip, ""), "dlxtn_1").is_err());

        // GATE_N is the pin's own clock on its own entry
        let own = text.replace("pin = \"GATE_N\"\n", &format!("pin = \"GATE_N\"\n{skip}\n{reason}\n"));
        assert!(CellDesc::from_text(&own, "dlxtn_1").is_err());
    }

    /// dfrtp_4 with one text of its [leakage] table replaced
    fn dfrtp_leakage(from: &str, to: &str) -> Result<CellDesc> {
        let text = kit_cell("dfrtp_4");
        let at = text.find("[leakage]").unwrap();
        let (head, tail) = text.split_at(at);
        assert!(tail.contains(from), "{from}");
        CellDesc::from_text(&format!("{head}{}", tail.replacen(from, to, 1)), "dfrtp_4")
    }

    #[test]
    fn leakage_recipe_reads() {
        let cell = CellDesc::from_text(&kit_cell("dfrtp_4"), "dfrtp_4").unwrap();
        let leakage = cell.leakage.unwrap();
        assert_eq!(leakage.order, ["CLK", "D", "RESET_B"]);
        assert_eq!(leakage.store[1], phases("[[{ CLK = 0, D = 1, RESET_B = 1 }, { CLK = 1 }, { CLK = 0 }]]")[0]);
        for name in ["buf_2", "dfxbp_2", "dlclkp_1", "dlxtn_1", "edfxtp_1", "sdfxtp_1"] {
            let cell = CellDesc::from_text(&kit_cell(name), name).unwrap();
            assert!(cell.leakage.is_some(), "{name}");
        }
    }

    #[test]
    fn garbled_leakage_recipes_fail() {
        let order = "order = [\"CLK\", \"D\", \"RESET_B\"]";
        let first = "[{ CLK = 0, D = 0, RESET_B = 1 }, { CLK = 1 }, { CLK = 0 }],";
        let second = "[{ CLK = 0, D = 1, RESET_B = 1 }, { CLK = 1 }, { CLK = 0 }],";
        for (from, to) in [
            // order: a pin left out, named twice, not an input, none
            (order, "order = [\"CLK\", \"D\"]"),
            (order, "order = [\"CLK\", \"D\", \"RESET_B\", \"D\"]"),
            (order, "order = [\"CLK\", \"D\", \"RESET_B\", \"Q\"]"),
            (order, "order = []"),
            (order, ""),
            (order, "order = \"CLK D RESET_B\""),
            // an unknown key
            (order, &format!("{order}\nsettle = 1e-3")),
            // store: a first phase without RESET_B, a level of 2, an output,
            // an empty recipe, no recipe, a repeated recipe
            (first, "[{ CLK = 0, D = 0 }, { CLK = 1 }, { CLK = 0 }],"),
            (first, "[{ CLK = 0, D = 0, RESET_B = 1 }, { CLK = 2 }, { CLK = 0 }],"),
            (first, "[{ CLK = 0, D = 0, RESET_B = 1 }, { Q = 1 }, { CLK = 0 }],"),
            (first, "[],"),
            (first, second),
            (&format!("    {first}\n    {second}\n"), ""),
        ] {
            assert!(dfrtp_leakage(from, to).is_err(), "{from} -> {to}");
        }
        dfrtp_leakage(order, "order = [\"D\", \"RESET_B\", \"CLK\"]").unwrap();
    }

    #[test]
    fn input_power_index_merges_related_arcs() {
        let grid = |pin: &str, related: &str, index_1: &[f64]| ArcGrid {
            cell: "sky130_fd_sc_hd__dfxbp_2".into(),
            pin: pin.into(),
            related_pin: related.into(),
            when: None,
            index_1: index_1.to_vec(),
            index_2: vec![0.001, 0.01],
        };
        let cell = CellDesc::from_text(&kit_cell("dfxbp_2"), "dfxbp_2").unwrap();
        let grids = [grid("Q", "CLK", &[0.01, 0.5, 1.5]), grid("Q_N", "CLK", &[0.01, 0.2, 1.5])];
        assert_eq!(cell.input_power_index("CLK", &grids), [0.01, 0.2, 0.5, 1.5]);

        // D is related to no arc: every arc's slews
        let grids = [grid("Q", "CLK", &[0.01, 0.5]), grid("Q_N", "CLK", &[0.02, 0.5])];
        assert_eq!(cell.input_power_index("D", &grids), [0.01, 0.02, 0.5]);
    }

    #[test]
    fn buffer_input_has_no_energy_state() {
        let cell = CellDesc::from_text(&kit_cell("buf_2"), "buf_2").unwrap();
        assert!(cell.input_energy_states().is_empty());
        let cell = CellDesc::from_text(&kit_cell("dfrtp_4"), "dfrtp_4").unwrap();
        let pins: Vec<&str> = cell.input_energy_states().iter().map(|(p, _)| p.pin.as_str()).collect();
        assert_eq!(pins, ["D", "CLK", "RESET_B"]);
    }

    #[test]
    fn energy_states_replace_the_capacitance_states() {
        let cell = CellDesc::from_text(&kit_cell("sdfxtp_1"), "sdfxtp_1").unwrap();
        let states = cell.input_energy_states();
        let scd = &states.iter().find(|(p, _)| p.pin == "SCD").unwrap().1;
        assert_eq!(scd.len(), 4);
        assert!(scd.iter().any(|phases| final_level(phases, "SCE") == Some(0)));

        // a state that leaves the pin high, or one listed twice
        let text = kit_cell("sdfxtp_1");
        let first = "    [{ CLK = 0, D = 0, SCD = 0, SCE = 0 }],\n";
        assert!(text.contains(&format!("energy_states = [\n{first}")));
        let high = text.replacen(&format!("energy_states = [\n{first}"), "energy_states = [\n    [{ CLK = 0, D = 1, SCD = 0, SCE = 0 }],\n", 1);
        assert!(CellDesc::from_text(&high, "sdfxtp_1").is_err());
        let twice = text.replacen(&format!("energy_states = [\n{first}"), &format!("energy_states = [\n{first}{first}"), 1);
        assert!(CellDesc::from_text(&twice, "sdfxtp_1").is_err());
    }

    #[test]
    fn missing_or_garbled_cell_files_fail() {
        assert!(CellDesc::from_file(Path::new("/nonexistent/cell.toml")).is_err());
        assert!(CellDesc::from_text("cell = \"c\"\ninputs = [", "garbled.toml").is_err());
    }
}
