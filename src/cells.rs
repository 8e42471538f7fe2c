// ---------------------------------------------------------------------------
// cells.rs: cell descriptions from cells/CELL.toml
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Deserialize;

use crate::library::Ff;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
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
}

impl EdgeDesc {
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
    pub fn name(&self) -> String {
        format!("{}-{}", self.pin, self.related_pin)
    }
}

/// A state in which a ramp on `pin` switches no output, for its capacitance.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct PinCapDesc {
    pub pin: String,
    /// the other inputs, and the phases that set the stored state
    pub states: Vec<Vec<BTreeMap<String, u8>>>,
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
    pub functions: BTreeMap<String, String>,
    /// output drive resistance estimate, for the settling window only
    pub drive_kohm: BTreeMap<String, f64>,
    #[serde(rename = "arc")]
    pub arcs: Vec<ArcDesc>,
    #[serde(rename = "pincap")]
    pub pincaps: Vec<PinCapDesc>,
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

    fn check(&self) -> Result<()> {
        let is_input = |p: &str| self.inputs.iter().any(|i| i == p);
        let is_output = |p: &str| self.outputs.iter().any(|o| o == p);
        if self.arcs.is_empty() {
            bail!("{}: no arc", self.cell);
        }
        for output in &self.outputs {
            if !self.drive_kohm.contains_key(output) {
                bail!("{}: drive_kohm has no entry for {output}", self.cell);
            }
        }
        for (k, arc) in self.arcs.iter().enumerate() {
            let arc_name = format!("{} {}", self.cell, arc.name());
            if self.arcs[..k].iter().any(|a| a.name() == arc.name()) {
                bail!("{arc_name}: a second arc on the same pins (arcs split by when are not supported yet)");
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
        for pincap in &self.pincaps {
            if !is_input(&pincap.pin) {
                bail!("{}: pincap on {}, not an input", self.cell, pincap.pin);
            }
            for phases in &pincap.states {
                self.check_phases(phases, &format!("{} pincap {}", self.cell, pincap.pin))?;
            }
        }
        for input in &self.inputs {
            if !self.pincaps.iter().any(|p| &p.pin == input) {
                bail!("{}: no pincap state for input {input}", self.cell);
            }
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
