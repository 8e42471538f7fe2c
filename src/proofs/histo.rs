// ---------------------------------------------------------------------------
// histo.rs: error histograms per arc class
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, anyhow, bail};
use serde_json::Value;

use crate::data::classes::{ArcClass, CLASSES, CellKind, class_of, kind};
use crate::liberty::parse::{Group, parse_liberty};

// arc classes

/// The kind of a cell group of a written library.
fn cell_kind(cell: &Group) -> Result<CellKind, String> {
    let other = ["ff_bank", "latch_bank", "statetable"].into_iter().find(|other| cell.groups(other).next().is_some());
    kind(
        cell.groups("ff").next().is_some(),
        cell.groups("latch").next().is_some(),
        cell.simple("clock_gating_integrated_cell").is_some(),
        other,
    )
}

/// One timing group of the written library.
#[derive(Debug, Clone)]
struct Timing {
    timing_type: String,
    class: Result<ArcClass, String>,
}

/// Every timing group of the written library by cell, related pin and pin.
#[derive(Debug, Default)]
pub struct ArcTable {
    origin: String,
    arcs: BTreeMap<(String, String, String), Vec<Timing>>,
}

impl ArcTable {
    pub fn from_text(text: &str, origin: &str) -> Result<ArcTable> {
        let library = parse_liberty(text).with_context(|| origin.to_string())?;
        let mut table = ArcTable { origin: origin.to_string(), arcs: BTreeMap::new() };
        for cell in library.groups("cell") {
            let [cell_name] = cell.args.as_slice() else {
                bail!("{origin} line {}: cell group with {} names", cell.line, cell.args.len());
            };
            let kind = cell_kind(cell);
            for pin in cell.groups("pin") {
                for timing in pin.groups("timing") {
                    let related = timing.simple("related_pin").with_context(|| {
                        format!("{origin} line {}: timing group of {cell_name} pin {:?} has no related_pin", timing.line, pin.args)
                    })?;
                    // Liberty's default timing_type
                    let timing_type = timing.simple("timing_type").unwrap_or("combinational").to_string();
                    let class = match kind {
                        Ok(kind) => class_of(kind, &timing_type).ok_or_else(|| {
                            format!("timing_type {timing_type} in a cell of kind {kind:?} is of no known class (line {})", timing.line)
                        }),
                        Err(ref why) => Err(format!("cell {why}, of no known class (line {})", cell.line)),
                    };
                    for pin_name in &pin.args {
                        for related_pin in related.split_whitespace() {
                            let key = (cell_name.clone(), related_pin.to_string(), pin_name.clone());
                            table.arcs.entry(key).or_default().push(Timing { timing_type: timing_type.clone(), class: class.clone() });
                        }
                    }
                }
            }
        }
        if table.arcs.is_empty() {
            bail!("{origin}: no timing group");
        }
        Ok(table)
    }

    pub fn read(path: &Path) -> Result<ArcTable> {
        ArcTable::from_text(&read_input(path, "alcurve lib")?, &path.display().to_string())
    }

    fn timings(&self, cell: &str, related_pin: &str, pin: &str) -> Result<&[Timing]> {
        let key = (cell.to_string(), related_pin.to_string(), pin.to_string());
        self.arcs
            .get(&key)
            .map(Vec::as_slice)
            .with_context(|| format!("{cell} {related_pin}->{pin}: no such arc in the written library {}", self.origin))
    }

    /// The class of an arc; every timing group of the arc must agree.
    pub fn class(&self, cell: &str, related_pin: &str, pin: &str) -> Result<ArcClass> {
        let timings = self.timings(cell, related_pin, pin)?;
        let mut classes = Vec::new();
        for timing in timings {
            let class = timing.class.as_ref().map_err(|why| anyhow!("{cell} {related_pin}->{pin}: {why} in {}", self.origin))?;
            if !classes.contains(class) {
                classes.push(*class);
            }
        }
        match classes.as_slice() {
            [class] => Ok(*class),
            _ => bail!(
                "{cell} {related_pin}->{pin}: timing groups of classes {} in {}",
                classes.iter().map(|c| c.name()).collect::<Vec<_>>().join(" and "),
                self.origin
            ),
        }
    }

    fn has_timing_type(&self, cell: &str, related_pin: &str, pin: &str, timing_type: &str) -> Result<bool> {
        Ok(self.timings(cell, related_pin, pin)?.iter().any(|t| t.timing_type == timing_type))
    }
}

// sources

/// Where an error comes from.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Source {
    Arcs,
    Reference,
    Ecsm,
    Nldm,
    Playback,
    Paths,
}

pub const SOURCES: [Source; 6] = [Source::Arcs, Source::Reference, Source::Ecsm, Source::Nldm, Source::Playback, Source::Paths];

/// Fixed histogram bins: `count` bins of `width` from `low`, and an
/// underflow and an overflow bin.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Bins {
    pub low: f64,
    pub width: f64,
    pub count: usize,
}

impl Bins {
    pub fn high(&self) -> f64 {
        self.low + self.width * self.count as f64
    }

    /// 0 is the underflow, 1..=count the bins, count + 1 the overflow; the
    /// last bin holds its upper edge.
    pub fn place(&self, value: f64) -> usize {
        if value < self.low {
            0
        } else if value > self.high() {
            self.count + 1
        } else {
            let k = ((value - self.low) / self.width).floor() as usize;
            1 + k.min(self.count - 1)
        }
    }

    fn label(&self, place: usize) -> String {
        if place == 0 {
            format!("< {:.1}", self.low)
        } else if place == self.count + 1 {
            format!("> {:.1}", self.high())
        } else {
            let from = self.low + self.width * (place - 1) as f64;
            let to = from + self.width;
            let close = if place == self.count { ']' } else { ')' };
            format!("[{from:.1}, {to:.1}{close}")
        }
    }
}

impl Source {
    pub fn name(self) -> &'static str {
        match self {
            Source::Arcs => "arcs",
            Source::Reference => "reference",
            Source::Ecsm => "ecsm",
            Source::Nldm => "nldm",
            Source::Playback => "playback",
            Source::Paths => "paths",
        }
    }

    pub fn bins(self) -> Bins {
        match self {
            Source::Arcs | Source::Ecsm | Source::Nldm => Bins { low: -5.0, width: 0.5, count: 20 },
            Source::Reference => Bins { low: -60.0, width: 5.0, count: 24 },
            Source::Playback => Bins { low: -PLAYBACK_BOUND_PCT, width: 1.0, count: 20 },
            Source::Paths => Bins { low: -PATHS_BOUND_PCT, width: 1.0, count: 20 },
        }
    }

    fn definition(self) -> &'static str {
        match self {
            Source::Arcs => "(table - ngspice) / |ngspice| at signoff's points, worst side state",
            Source::Reference => "(own - kit) / |kit| over the table entries",
            Source::Ecsm => "(ECSM - direct) / |direct| over the unseen points and levels",
            Source::Nldm => "(table - direct) / |direct| delay and transition over the unseen points",
            Source::Playback => "(playback - transistor) / |transistor| path delay over the ECSM grid",
            Source::Paths => "(STA - ngspice) / |ngspice| arrival over the counter's timed paths",
        }
    }

    /// Whether a miss is listed once an edge (its worst) rather than once a
    /// sample. A path is listed once for each calculation.
    fn misses_by_edge(self) -> bool {
        matches!(self, Source::Ecsm | Source::Nldm | Source::Playback | Source::Paths)
    }

    /// Whether the source can give samples of the class.
    fn fills(self, class: ArcClass) -> bool {
        (self == Source::Paths) == (class == ArcClass::Path)
    }

    /// Whether histo lists misses for this source at all.
    fn judges_misses(self) -> bool {
        !matches!(self, Source::Reference)
    }
}

/// Why a sample misses; `weight` orders the misses of one edge.
#[derive(Debug, Clone, PartialEq)]
pub struct Miss {
    pub note: String,
    pub weight: f64,
}

/// One signed error in percent.
#[derive(Debug, Clone, PartialEq)]
pub struct Sample {
    pub class: ArcClass,
    pub source: Source,
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub edge: String,
    pub point: String,
    pub error_pct: f64,
    pub miss: Option<Miss>,
}

impl Sample {
    pub fn arc(&self) -> String {
        format!("{}->{}", self.related_pin, self.pin)
    }

    fn place(&self) -> String {
        format!("{} {} {}, {}", self.cell, self.arc(), self.edge, self.point)
    }
}

/// Signed error in percent of the reference's magnitude.
fn percent(value: f64, reference: f64) -> Option<f64> {
    (reference != 0.0).then(|| (value - reference) / reference.abs() * 100.0)
}

fn edge_name(text: &str) -> Option<&'static str> {
    match text {
        "rise" => Some("rise"),
        "fall" => Some("fall"),
        _ => None,
    }
}

fn read_input(path: &Path, maker: &str) -> Result<String> {
    std::fs::read_to_string(path).with_context(|| format!("{}: cannot read (run {maker})", path.display()))
}

// signoff report

/// The error of a table value against the end of the ngspice range that
/// gives the larger magnitude (the worst side state).
pub fn worst_end_error(table: f64, ngspice: [f64; 2]) -> Option<f64> {
    let low = percent(table, ngspice[0])?;
    let high = percent(table, ngspice[1])?;
    Some(if high.abs() > low.abs() { high } else { low })
}

fn finite(value: &Value) -> Option<f64> {
    value.as_f64().filter(|v| v.is_finite())
}

/// Delay and slew items of signoff's arcs check at the corner.
pub fn read_arcs(text: &str, origin: &str, corner: &str, table: &ArcTable) -> Result<Vec<Sample>> {
    let report: Value = serde_json::from_str(text).map_err(|e| anyhow!("{origin}: garbled JSON: {e}"))?;
    let items = report
        .pointer("/checks/arcs/items")
        .and_then(Value::as_array)
        .with_context(|| format!("{origin}: no checks.arcs.items list"))?;
    let mut samples = Vec::new();
    for (k, item) in items.iter().enumerate() {
        let name = item
            .get("name")
            .and_then(Value::as_str)
            .with_context(|| format!("{origin}: checks.arcs.items[{k}] has no name"))?;
        let at = format!("{origin}: checks.arcs.items[{k}] '{name}'");
        let status = item.get("status").and_then(Value::as_str).with_context(|| format!("{at}: no status"))?;
        let Some(table_value) = item.get("table_ps") else {
            continue;
        };
        let table_ps = finite(table_value).with_context(|| format!("{at}: table_ps is not a number"))?;
        let ngspice = match item.get("ngspice_ps").and_then(Value::as_array).map(Vec::as_slice) {
            Some([low, high]) => match (finite(low), finite(high)) {
                (Some(low), Some(high)) => [low, high],
                _ => bail!("{at}: ngspice_ps holds a value that is not a number"),
            },
            _ => bail!("{at}: ngspice_ps is not a list of two numbers"),
        };
        let parts: Vec<&str> = name.split('/').collect();
        let [cell, item_corner, kind, arc, edge, rest @ ..] = parts.as_slice() else {
            bail!("{at}: name is not CELL/CORNER/KIND/ARC/EDGE");
        };
        if *item_corner != corner {
            continue;
        }
        if !matches!(*kind, "delay" | "slew") {
            bail!("{at}: table_ps on an item of kind '{kind}'");
        }
        let (related_pin, pin) = split_arc(arc).with_context(|| format!("{at}: arc '{arc}' is not RELATED-PIN"))?;
        let edge = edge_name(edge).with_context(|| format!("{at}: edge '{edge}' is not rise or fall"))?;
        if rest.iter().any(|part| part.is_empty()) {
            bail!("{at}: empty part in the name");
        }
        let class = table.class(cell, related_pin, pin).with_context(|| at.clone())?;
        let error_pct = worst_end_error(table_ps, ngspice).with_context(|| format!("{at}: ngspice_ps holds zero"))?;
        let miss = (status != "pass").then(|| Miss { note: format!("signoff status {status}"), weight: error_pct.abs() });
        let point = std::iter::once(*kind).chain(rest.iter().copied()).collect::<Vec<_>>().join("/");
        samples.push(Sample {
            class,
            source: Source::Arcs,
            cell: cell.to_string(),
            related_pin: related_pin.to_string(),
            pin: format!("{pin}{}", arc_condition(arc)),
            edge: edge.to_string(),
            point,
            error_pct,
            miss,
        });
    }
    if samples.is_empty() {
        bail!("{origin}: no arcs item with table_ps at corner {corner}");
    }
    Ok(samples)
}

/// The condition after an arc's second name, marker included, else "".
fn arc_condition(arc: &str) -> &str {
    arc.split_once('-').and_then(|(_, rest)| rest.find(['@', '.']).map(|at| &rest[at..])).unwrap_or("")
}

/// `A-B` into its two names. A condition after the second name, signoff's
/// `@!B` or the project's `.B0`, is dropped: every timing group of the pins
/// is of one class.
fn split_arc(arc: &str) -> Option<(&str, &str)> {
    let (first, rest) = arc.split_once('-')?;
    let second = match rest.find(['@', '.']) {
        Some(at) if at + 1 < rest.len() => &rest[..at],
        Some(_) => return None,
        None => rest,
    };
    (!first.is_empty() && !second.is_empty() && !second.contains('-')).then_some((first, second))
}

// CSV files

/// Rows of a CSV file with a fixed header, each with its 1-based line.
fn csv_rows<'t>(text: &'t str, origin: &str, header: &str) -> Result<Vec<(usize, Vec<&'t str>)>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, first)) if first.trim_end_matches('\r') == header => {}
        Some((_, first)) => bail!("{origin} line 1: header '{first}', expected '{header}'"),
        None => bail!("{origin}: empty file"),
    }
    let width = header.split(',').count();
    let mut rows = Vec::new();
    for (index, line) in lines {
        let fields: Vec<&str> = line.trim_end_matches('\r').split(',').collect();
        if fields.len() != width {
            bail!("{origin} line {}: {} fields, expected {width}", index + 1, fields.len());
        }
        rows.push((index + 1, fields));
    }
    if rows.is_empty() {
        bail!("{origin}: no rows under the header");
    }
    Ok(rows)
}

fn csv_number(text: &str, what: &str, origin: &str, line: usize) -> Result<f64> {
    match text.trim().parse::<f64>() {
        Ok(value) if value.is_finite() => Ok(value),
        _ => bail!("{origin} line {line}: {what} '{text}' is not a number"),
    }
}

pub const REFERENCE_HEADER: &str = "cell,arc,timing_type,table,index,own_ps,kit_ps";

/// signoff's reference CSV: own tables against the kit's, entry by entry.
pub fn read_reference(text: &str, origin: &str, table: &ArcTable) -> Result<Vec<Sample>> {
    let mut samples = Vec::new();
    for (line, fields) in csv_rows(text, origin, REFERENCE_HEADER)? {
        let [cell, arc, timing_type, table_name, index, own, kit] = fields.as_slice() else {
            unreachable!("csv_rows holds the width");
        };
        let at = format!("{origin} line {line}");
        let (related_pin, pin) = split_arc(arc).with_context(|| format!("{at}: arc '{arc}' is not RELATED-PIN"))?;
        let edge = match *table_name {
            "cell_rise" | "rise_transition" => "rise",
            "cell_fall" | "fall_transition" => "fall",
            other => bail!("{at}: table '{other}' is not a delay or transition table"),
        };
        let own = csv_number(own, "own_ps", origin, line)?;
        let kit = csv_number(kit, "kit_ps", origin, line)?;
        let class = table.class(cell, related_pin, pin).with_context(|| at.clone())?;
        if !table.has_timing_type(cell, related_pin, pin, timing_type)? {
            bail!("{at}: {cell} {related_pin}->{pin} has no timing group of timing_type {timing_type} in the written library");
        }
        let error_pct = percent(own, kit).with_context(|| format!("{at}: kit_ps is zero"))?;
        samples.push(Sample {
            class,
            source: Source::Reference,
            cell: cell.to_string(),
            related_pin: related_pin.to_string(),
            pin: format!("{pin}{}", arc_condition(arc)),
            edge: edge.to_string(),
            point: format!("{table_name} {index}"),
            error_pct,
            miss: None,
        });
    }
    Ok(samples)
}

pub const ECSM_HEADER: &str = "cell,arc,edge,slew,load,level_v,reference_ps,model_ps,error_ps,bound_ps,listed";

/// The ECSM check's CSV: interpolated crossings against direct runs.
pub fn read_ecsm(text: &str, origin: &str, table: &ArcTable) -> Result<Vec<Sample>> {
    let mut samples = Vec::new();
    for (line, fields) in csv_rows(text, origin, ECSM_HEADER)? {
        let [cell, arc, edge, slew, load, level, reference, model, error, bound, listed] = fields.as_slice() else {
            unreachable!("csv_rows holds the width");
        };
        let at = format!("{origin} line {line}");
        // the check names arcs PIN-RELATED
        let (pin, related_pin) = split_arc(arc).with_context(|| format!("{at}: arc '{arc}' is not PIN-RELATED"))?;
        let edge = edge_name(edge).with_context(|| format!("{at}: edge '{edge}' is not rise or fall"))?;
        for (text, what) in [(slew, "slew"), (load, "load"), (level, "level_v")] {
            csv_number(text, what, origin, line)?;
        }
        let reference = csv_number(reference, "reference_ps", origin, line)?;
        let model = csv_number(model, "model_ps", origin, line)?;
        // error_ps is a magnitude; the sign comes from model and reference
        let error_ps = csv_number(error, "error_ps", origin, line)?.abs();
        let bound_ps = csv_number(bound, "bound_ps", origin, line)?;
        let listed = match *listed {
            "true" => true,
            "false" => false,
            other => bail!("{at}: listed '{other}' is not true or false"),
        };
        if bound_ps <= 0.0 {
            bail!("{at}: bound_ps {bound_ps} is not positive");
        }
        let class = table.class(cell, related_pin, pin).with_context(|| at.clone())?;
        let error_pct = percent(model, reference).with_context(|| format!("{at}: reference_ps is zero"))?;
        let miss = (error_ps > bound_ps).then(|| Miss {
            note: format!(
                "{error_ps:.4} ps against a bound of {bound_ps:.4} ps{}",
                if listed { ", listed in signoff/pending" } else { "" }
            ),
            weight: error_ps / bound_ps,
        });
        samples.push(Sample {
            class,
            source: Source::Ecsm,
            cell: cell.to_string(),
            related_pin: related_pin.to_string(),
            pin: format!("{pin}{}", arc_condition(arc)),
            edge: edge.to_string(),
            point: format!("slew {} load {} level {} V", slew.trim(), load.trim(), level.trim()),
            error_pct,
            miss,
        });
    }
    Ok(samples)
}

pub const NLDM_HEADER: &str = crate::proofs::nldm::CSV_HEADER.trim_ascii_end();

/// Largest gap between the written error_ps and |table_ps - direct_ps|,
/// all three printed to 4 decimals.
pub const NLDM_AGREEMENT_PS: f64 = 0.0002;

/// The NLDM tables held by `alcurve check ecsm`: written delay and
/// transition tables against direct runs.
pub fn read_nldm(text: &str, origin: &str, table: &ArcTable) -> Result<Vec<Sample>> {
    let mut samples = Vec::new();
    for (line, fields) in csv_rows(text, origin, NLDM_HEADER)? {
        let [cell, arc, edge, table_name, slew, load, direct_text, table_text, error_text, bound_text, listed] = fields.as_slice()
        else {
            unreachable!("csv_rows holds the width");
        };
        let at = format!("{origin} line {line}");

        // arc, edge and table
        let (pin, related_pin) = split_arc(arc).with_context(|| format!("{at}: arc '{arc}' is not PIN-RELATED"))?;
        let edge = edge_name(edge).with_context(|| format!("{at}: edge '{edge}' is not rise or fall"))?;
        let table_edge = match *table_name {
            "cell_rise" | "rise_transition" => "rise",
            "cell_fall" | "fall_transition" => "fall",
            other => bail!("{at}: table '{other}' is not cell_rise, cell_fall, rise_transition or fall_transition"),
        };
        if table_edge != edge {
            bail!("{at}: table {table_name} on a {edge} edge");
        }

        // figures
        for (text, what) in [(slew, "slew"), (load, "load")] {
            csv_number(text, what, origin, line)?;
        }
        let direct_ps = csv_number(direct_text, "direct_ps", origin, line)?;
        let table_ps = csv_number(table_text, "table_ps", origin, line)?;
        let error_ps = csv_number(error_text, "error_ps", origin, line)?;
        let bound_ps = csv_number(bound_text, "bound_ps", origin, line)?;
        let listed = match *listed {
            "true" => true,
            "false" => false,
            other => bail!("{at}: listed '{other}' is not true or false"),
        };
        if bound_ps <= 0.0 {
            bail!("{at}: bound_ps {bound_ps} is not positive");
        }
        let error_pct = settled(percent(table_ps, direct_ps).with_context(|| format!("{at}: direct_ps is zero"))?);

        // The gap is rounded to 1e-9 ps first, so that a gap of exactly the
        // agreement on printed values is not pushed past it by float noise.
        let gap = (((table_ps - direct_ps).abs() - error_ps).abs() * 1e9).round() / 1e9;
        if gap > NLDM_AGREEMENT_PS {
            bail!(
                "{at}: error_ps {} disagrees with {:.4} from table_ps and direct_ps by more than {NLDM_AGREEMENT_PS}",
                error_text.trim(),
                (table_ps - direct_ps).abs()
            );
        }

        let class = table.class(cell, related_pin, pin).with_context(|| at.clone())?;
        let miss = (error_ps > bound_ps).then(|| Miss {
            note: format!(
                "{error_ps:.4} ps against a bound of {bound_ps:.4} ps{}",
                if listed { ", listed in signoff/pending" } else { "" }
            ),
            weight: error_ps / bound_ps,
        });
        samples.push(Sample {
            class,
            source: Source::Nldm,
            cell: cell.to_string(),
            related_pin: related_pin.to_string(),
            pin: format!("{pin}{}", arc_condition(arc)),
            edge: edge.to_string(),
            point: format!("slew {} load {} {table_name}", slew.trim(), load.trim()),
            error_pct,
            miss,
        });
    }
    Ok(samples)
}

pub const PLAYBACK_HEADER: &str = crate::proofs::playback::CSV_HEADER;

/// The playback check's bound: a share of the transistor path delay.
pub const PLAYBACK_BOUND_PCT: f64 = crate::proofs::playback::BOUND_SHARE * 100.0;

/// Largest gap between the written error_pct and the one from the times.
pub const PLAYBACK_AGREEMENT_PCT: f64 = 0.001;

/// An error in percent kept to 1e-9 % against float noise, so that an error
/// of exactly a bound stays within and in the last bin.
fn settled(error_pct: f64) -> f64 {
    (error_pct * 1e9).round() / 1e9
}

/// The error of a value against its reference, held to the error_pct that
/// a check wrote from the same two times.
fn agreed_error(value: f64, reference: f64, written: f64, names: [&str; 2], agreement: f64, at: &str) -> Result<f64> {
    let [value_name, reference_name] = names;
    let error_pct = settled(percent(value, reference).with_context(|| format!("{at}: {reference_name} is zero"))?);
    if (written - error_pct).abs() > agreement {
        bail!("{at}: error_pct {written} disagrees with {error_pct:.4} from {reference_name} and {value_name} by more than {agreement}");
    }
    Ok(error_pct)
}

/// The playback check's CSV: ECSM playback against the transistor path.
pub fn read_playback(text: &str, origin: &str, table: &ArcTable) -> Result<Vec<Sample>> {
    let mut samples = Vec::new();
    for (line, fields) in csv_rows(text, origin, PLAYBACK_HEADER)? {
        let [cell, arc, edge, slew, load, alone, transistor, playback, written, stage_transistor, stage_playback] =
            fields.as_slice()
        else {
            unreachable!("csv_rows holds the width");
        };
        let at = format!("{origin} line {line}");
        // the check names arcs PIN-RELATED
        let (pin, related_pin) = split_arc(arc).with_context(|| format!("{at}: arc '{arc}' is not PIN-RELATED"))?;
        let edge = edge_name(edge).with_context(|| format!("{at}: edge '{edge}' is not rise or fall"))?;
        let numbers = [(slew, "slew"), (load, "load"), (stage_transistor, "stage_transistor_ps"), (stage_playback, "stage_playback_ps")];
        for (text, what) in numbers {
            csv_number(text, what, origin, line)?;
        }
        let alone = match *alone {
            "true" => true,
            "false" => false,
            other => bail!("{at}: buf2_alone '{other}' is not true or false"),
        };
        let transistor = csv_number(transistor, "transistor_ps", origin, line)?;
        let playback = csv_number(playback, "playback_ps", origin, line)?;
        let written = csv_number(written, "error_pct", origin, line)?;
        let class = table.class(cell, related_pin, pin).with_context(|| at.clone())?;
        let error_pct =
            agreed_error(playback, transistor, written, ["playback_ps", "transistor_ps"], PLAYBACK_AGREEMENT_PCT, &at)?;
        let buf2 = if alone { "buf_2 alone" } else { "buf_2 not alone" };
        let miss = (error_pct.abs() > PLAYBACK_BOUND_PCT).then(|| Miss {
            note: format!(
                "{:.3} ps against a bound of {:.3} ps, {buf2}",
                (playback - transistor).abs(),
                transistor.abs() * PLAYBACK_BOUND_PCT / 100.0
            ),
            weight: error_pct.abs() / PLAYBACK_BOUND_PCT,
        });
        samples.push(Sample {
            class,
            source: Source::Playback,
            cell: cell.to_string(),
            related_pin: related_pin.to_string(),
            pin: format!("{pin}{}", arc_condition(arc)),
            edge: edge.to_string(),
            point: format!("slew {} load {}{}", slew.trim(), load.trim(), if alone { " buf_2 alone" } else { "" }),
            error_pct,
            miss,
        });
    }
    Ok(samples)
}

pub const PATHS_HEADER: &str = crate::proofs::paths::CSV_HEADER;

/// The paths check's bound: a share of the ngspice arrival.
pub const PATHS_BOUND_PCT: f64 = crate::proofs::paths::BOUND_SHARE * 100.0;

pub const PATHS_AGREEMENT_PCT: f64 = PLAYBACK_AGREEMENT_PCT;

/// The paths check's CSV: OpenSTA arrivals of the counter's paths against
/// the transistor-level run.
pub fn read_paths(text: &str, origin: &str) -> Result<Vec<Sample>> {
    let mut samples = Vec::new();
    for (line, fields) in csv_rows(text, origin, PATHS_HEADER)? {
        let [design, endpoint, endpoint_edge, launch, launch_edge, cycle, calculation, ngspice, sta, written] =
            fields.as_slice()
        else {
            unreachable!("csv_rows holds the width");
        };
        let at = format!("{origin} line {line}");

        // names and edges
        for (name, what) in [(design, "design"), (endpoint, "endpoint")] {
            if name.trim().is_empty() {
                bail!("{at}: empty {what}");
            }
        }
        if !launch.split_once('/').is_some_and(|(instance, pin)| !instance.trim().is_empty() && !pin.trim().is_empty()) {
            bail!("{at}: launch '{launch}' is not INSTANCE/PIN");
        }
        let endpoint_edge =
            edge_name(endpoint_edge).with_context(|| format!("{at}: endpoint_edge '{endpoint_edge}' is not rise or fall"))?;
        let launch_edge = edge_name(launch_edge).with_context(|| format!("{at}: launch_edge '{launch_edge}' is not rise or fall"))?;
        let cycle = match cycle.trim().parse::<u32>() {
            Ok(cycle) if cycle >= 1 => cycle,
            _ => bail!("{at}: cycle '{cycle}' is not a whole number from 1"),
        };
        if !matches!(*calculation, "sdf" | "dcalc") {
            bail!("{at}: calculation '{calculation}' is not sdf or dcalc");
        }

        // arrivals
        let ngspice = csv_number(ngspice, "ngspice_ps", origin, line)?;
        let sta = csv_number(sta, "sta_ps", origin, line)?;
        let written = csv_number(written, "error_pct", origin, line)?;
        if ngspice <= 0.0 {
            bail!("{at}: ngspice_ps {ngspice} is not a positive arrival");
        }
        let error_pct = agreed_error(sta, ngspice, written, ["sta_ps", "ngspice_ps"], PATHS_AGREEMENT_PCT, &at)?;
        let miss = (error_pct.abs() > PATHS_BOUND_PCT).then(|| Miss {
            note: format!("{:.3} ps against a bound of {:.3} ps", (sta - ngspice).abs(), ngspice * PATHS_BOUND_PCT / 100.0),
            weight: error_pct.abs() / PATHS_BOUND_PCT,
        });

        samples.push(Sample {
            class: ArcClass::Path,
            source: Source::Paths,
            cell: design.to_string(),
            related_pin: format!("{launch} {launch_edge}"),
            pin: endpoint.to_string(),
            edge: endpoint_edge.to_string(),
            point: format!("cycle {cycle}, {calculation}"),
            error_pct,
            miss,
        });
    }
    Ok(samples)
}

// inputs of a build

/// The six error sources and the written library.
#[derive(Debug, Clone)]
pub struct Inputs {
    pub report: PathBuf,
    pub reference: PathBuf,
    pub ecsm: PathBuf,
    pub nldm: PathBuf,
    pub playback: PathBuf,
    pub paths: PathBuf,
    pub library: PathBuf,
}

impl Inputs {
    pub fn in_build(build: &Path, corner: &str) -> Inputs {
        let signoff = build.join("signoff").join("alcurve");
        Inputs {
            report: signoff.join("report.json"),
            reference: signoff.join("models").join(format!("reference.{corner}.csv")),
            ecsm: build.join("check").join(format!("ecsm_{corner}.csv")),
            nldm: build.join("check").join(format!("nldm_{corner}.csv")),
            playback: build.join("check").join("playback.csv"),
            paths: build.join("check").join("paths.csv"),
            library: build.join("lib").join(corner).join(format!("alcurve_{corner}.lib")),
        }
    }
}

/// Every sample of the six sources; any input fault fails.
pub fn gather(inputs: &Inputs, corner: &str) -> Result<Vec<Sample>> {
    let table = ArcTable::read(&inputs.library)?;
    let mut samples = read_arcs(
        &read_input(&inputs.report, "signoff run signoff/alcurve.toml")?,
        &inputs.report.display().to_string(),
        corner,
        &table,
    )?;
    samples.extend(read_reference(
        &read_input(&inputs.reference, "signoff run signoff/alcurve.toml")?,
        &inputs.reference.display().to_string(),
        &table,
    )?);
    samples.extend(read_ecsm(&read_input(&inputs.ecsm, "alcurve check ecsm")?, &inputs.ecsm.display().to_string(), &table)?);
    samples.extend(read_nldm(&read_input(&inputs.nldm, "alcurve check ecsm")?, &inputs.nldm.display().to_string(), &table)?);
    samples.extend(read_playback(
        &read_input(&inputs.playback, "alcurve check playback")?,
        &inputs.playback.display().to_string(),
        &table,
    )?);
    samples.extend(read_paths(&read_input(&inputs.paths, "alcurve check paths")?, &inputs.paths.display().to_string())?);
    Ok(samples)
}

// figures

/// Median of a list; the mean of the two middle values for an even count.
pub fn median(values: &[f64]) -> Option<f64> {
    if values.is_empty() {
        return None;
    }
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    let middle = sorted.len() / 2;
    Some(if sorted.len().is_multiple_of(2) { (sorted[middle - 1] + sorted[middle]) / 2.0 } else { sorted[middle] })
}

/// The sample with the largest |error|; the first of equals.
pub fn worst<'a>(samples: &[&'a Sample]) -> Option<&'a Sample> {
    samples.iter().copied().fold(None, |worst: Option<&Sample>, s| match worst {
        Some(w) if w.error_pct.abs() >= s.error_pct.abs() => Some(w),
        _ => Some(s),
    })
}

/// Count, medians, worst and bin counts of one class and source.
#[derive(Debug)]
pub struct Summary<'a> {
    pub count: usize,
    pub median_abs: f64,
    pub median_signed: f64,
    pub worst: &'a Sample,
    /// underflow, bins, overflow
    pub bins: Vec<usize>,
}

pub fn summarise<'a>(samples: &[&'a Sample], bins: Bins) -> Option<Summary<'a>> {
    let signed: Vec<f64> = samples.iter().map(|s| s.error_pct).collect();
    let magnitudes: Vec<f64> = signed.iter().map(|e| e.abs()).collect();
    let mut counts = vec![0; bins.count + 2];
    for error in &signed {
        counts[bins.place(*error)] += 1;
    }
    Some(Summary {
        count: samples.len(),
        median_abs: median(&magnitudes)?,
        median_signed: median(&signed)?,
        worst: worst(samples)?,
        bins: counts,
    })
}

/// The calculation of a path sample, from its point; "" for other sources.
fn calculation(sample: &Sample) -> &str {
    match sample.source {
        Source::Paths => sample.point.rsplit_once(", ").map_or("", |(_, calculation)| calculation),
        _ => "",
    }
}

/// Lines naming the misses of one class and source: every sample, or each
/// edge once at its worst. A path edge is listed once for each calculation.
pub fn miss_lines(samples: &[&Sample], by_edge: bool) -> Vec<String> {
    let missing: Vec<&Sample> = samples.iter().copied().filter(|s| s.miss.is_some()).collect();
    if !by_edge {
        return missing
            .iter()
            .map(|s| format!("{}: {:+.3} % ({})", s.place(), s.error_pct, s.miss.as_ref().map_or("", |m| &m.note)))
            .collect();
    }
    let mut edges: BTreeMap<(&str, String, &str, &str), (usize, &Sample)> = BTreeMap::new();
    for sample in missing {
        let key = (sample.cell.as_str(), sample.arc(), sample.edge.as_str(), calculation(sample));
        let weight = |s: &Sample| s.miss.as_ref().map_or(0.0, |m| m.weight);
        edges
            .entry(key)
            .and_modify(|(count, worst)| {
                *count += 1;
                if weight(sample) > weight(worst) {
                    *worst = sample;
                }
            })
            .or_insert((1, sample));
    }
    edges
        .into_iter()
        .map(|((cell, arc, edge, timed_by), (count, worst))| {
            let total = samples
                .iter()
                .filter(|s| s.cell == cell && s.arc() == arc && s.edge == edge && calculation(s) == timed_by)
                .count();
            let unit = if worst.source == Source::Paths { "cycles" } else { "points" };
            format!(
                "{cell} {arc} {edge}: worst {:+.3} % ({}) at {}; {count} of {total} {unit} miss",
                worst.error_pct,
                worst.miss.as_ref().map_or("", |m| &m.note),
                worst.point
            )
        })
        .collect()
}

const BAR_WIDTH: usize = 50;

/// Rows from the first to the last non-empty bin, the empty bins between
/// them included.
fn histogram(out: &mut String, summary: &Summary, bins: Bins) {
    let largest = summary.bins.iter().copied().max().unwrap_or(0).max(1);
    let labels: Vec<String> = (0..summary.bins.len()).map(|k| bins.label(k)).collect();

    // Width is taken over every label, shown or not, so that the rows of a
    // source line up in every class.
    let label_width = labels.iter().map(String::len).max().unwrap_or(0);

    // occupied span
    let Some(first) = summary.bins.iter().position(|&count| count > 0) else {
        return;
    };
    let last = summary.bins.iter().rposition(|&count| count > 0).unwrap_or(first);

    for (label, count) in labels[first..=last].iter().zip(&summary.bins[first..=last]) {
        let bar = (count * BAR_WIDTH).div_ceil(largest);
        let bar = if bar == 0 { String::new() } else { format!(" {}", "#".repeat(bar)) };
        let _ = writeln!(out, "  {label:>label_width$} % | {count:>6}{bar}");
    }
}

/// The text report of every class and source.
pub fn render(samples: &[Sample], corner: &str, inputs: &Inputs) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "error histograms per arc class, corner {corner}");
    let _ = writeln!(out, "library    {}", inputs.library.display());
    for (source, path) in [
        (Source::Arcs, &inputs.report),
        (Source::Reference, &inputs.reference),
        (Source::Ecsm, &inputs.ecsm),
        (Source::Nldm, &inputs.nldm),
        (Source::Playback, &inputs.playback),
        (Source::Paths, &inputs.paths),
    ] {
        let count = samples.iter().filter(|s| s.source == source).count();
        let _ = writeln!(out, "{:<10} {} ({count} errors)", source.name(), path.display());
    }
    let mut misses = 0;
    for class in CLASSES {
        let _ = writeln!(out);
        let of_class: Vec<&Sample> = samples.iter().filter(|s| s.class == class).collect();
        let none = if class == ArcClass::Path { "no paths" } else { "no arcs" };
        if of_class.is_empty() {
            let _ = writeln!(out, "== {}: {none}", class.name());
            continue;
        }
        let _ = writeln!(out, "== {}", class.name());
        for source in SOURCES {
            let these: Vec<&Sample> = of_class.iter().copied().filter(|s| s.source == source).collect();
            if these.is_empty() && !source.fills(class) {
                continue;
            }
            let Some(summary) = summarise(&these, source.bins()) else {
                let _ = writeln!(out, "-- {} / {}: {none}", class.name(), source.name());
                continue;
            };
            let _ = writeln!(out, "-- {} / {}: {}", class.name(), source.name(), source.definition());
            let _ = writeln!(
                out,
                "  count {}, median |error| {:.3} %, signed median {:+.3} %",
                summary.count, summary.median_abs, summary.median_signed
            );
            let _ = writeln!(out, "  worst {:+.3} % at {}", summary.worst.error_pct, summary.worst.place());
            histogram(&mut out, &summary, source.bins());
            if !source.judges_misses() {
                let _ = writeln!(out, "  misses: none listed for this source");
                continue;
            }
            let lines = miss_lines(&these, source.misses_by_edge());
            misses += lines.len();
            if lines.is_empty() {
                let _ = writeln!(out, "  misses: none");
            } else {
                let _ = writeln!(out, "  misses: {}", lines.len());
                for line in lines {
                    let _ = writeln!(out, "    MISS {line}");
                }
            }
        }
    }
    let _ = writeln!(out);
    let _ = writeln!(out, "misses: {}", if misses == 0 { "none".to_string() } else { misses.to_string() });
    out
}

pub const CSV_HEADER: &str = "class,source,cell,arc,edge,point,error_pct,miss";

/// A CSV field, quoted where it holds a comma or a quote (RFC 4180).
fn csv_field(text: &str) -> String {
    if text.contains([',', '"']) { format!("\"{}\"", text.replace('"', "\"\"")) } else { text.to_string() }
}

/// One row a sample, for scripts/plot_histograms.py.
pub fn csv(samples: &[Sample]) -> Result<String> {
    let mut out = format!("{CSV_HEADER}\n");
    for s in samples {
        let fields = [s.class.name().to_string(), s.source.name().to_string(), s.cell.clone(), s.arc(), s.edge.clone(), s.point.clone()];
        if let Some(field) = fields.iter().find(|f| f.contains(['\n', '\r'])) {
            bail!("'{field}': a line end cannot go into the histogram CSV");
        }
        let fields: Vec<String> = fields.iter().map(|field| csv_field(field)).collect();
        let _ = writeln!(out, "{},{:.6},{}", fields.join(","), s.error_pct, s.miss.is_some());
    }
    Ok(out)
}

/// Counted misses: every arcs miss, each ECSM, NLDM and playback edge once,
/// each path once for each calculation.
pub fn miss_count(samples: &[Sample]) -> usize {
    let mut count = 0;
    for class in CLASSES {
        for source in SOURCES.into_iter().filter(|s| s.judges_misses()) {
            let these: Vec<&Sample> = samples.iter().filter(|s| s.class == class && s.source == source).collect();
            count += miss_lines(&these, source.misses_by_edge()).len();
        }
    }
    count
}

fn write(path: &Path, text: &str) -> Result<()> {
    if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
        std::fs::create_dir_all(parent).with_context(|| format!("{}: cannot make", parent.display()))?;
    }
    std::fs::write(path, text).with_context(|| format!("{}: cannot write", path.display()))
}

/// A report file: the text under a first line naming the command and the run.
pub fn write_report(path: &Path, command: &str, run: &str, text: &str) -> Result<()> {
    write(path, &format!("Generated by `{command}` on run {run}.\n\n{text}"))
}

/// `alcurve histo`: prints and writes the histograms, fails on a miss or an
/// input fault. `report` is a further copy and the run it names.
pub fn command(build: &Path, corner: &str, report: Option<(&Path, &str)>) -> Result<()> {
    let check = build.join("check");
    let text_path = check.join(format!("histo_{corner}.txt"));
    let csv_path = check.join(format!("histo_{corner}.csv"));
    // a failed run leaves no output of an earlier one
    for path in [&text_path, &csv_path] {
        if path.exists() {
            std::fs::remove_file(path).with_context(|| format!("{}: cannot remove", path.display()))?;
        }
    }
    let inputs = Inputs::in_build(build, corner);
    let samples = gather(&inputs, corner)?;
    let text = render(&samples, corner, &inputs);
    let table = csv(&samples)?;
    print!("{text}");
    write(&text_path, &text)?;
    write(&csv_path, &table)?;
    println!("histograms in {} and {}", text_path.display(), csv_path.display());
    if let Some((path, run)) = report {
        write_report(path, &format!("alcurve histo --corner {corner}"), run, &text)?;
        println!("report in {}", path.display());
    }
    let misses = miss_count(&samples);
    if misses > 0 {
        bail!("alcurve histo: {misses} misses");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(error_pct: f64) -> Sample {
        Sample {
            class: ArcClass::Flop,
            source: Source::Arcs,
            cell: "c".into(),
            related_pin: "CLK".into(),
            pin: "Q".into(),
            edge: "rise".into(),
            point: format!("delay {error_pct}"),
            error_pct,
            miss: None,
        }
    }

    #[test]
    fn arc_names_with_a_condition_split_to_their_pins() {
        assert_eq!(split_arc("A-X@!B"), Some(("A", "X")));
        assert_eq!(split_arc("X-A.B0"), Some(("X", "A")));
        assert_eq!(split_arc("CLK-Q"), Some(("CLK", "Q")));
        assert_eq!((arc_condition("A-X@!B"), arc_condition("X-A.B0"), arc_condition("CLK-Q")), ("@!B", ".B0", ""));
        for garbled in ["A-X@", "A-", "-X", "A-X-Y", "AX", "A-@B"] {
            assert_eq!(split_arc(garbled), None, "{garbled}");
        }
    }

    #[test]
    fn no_library_arc_is_of_the_path_class() {
        let kinds = [CellKind::Flop, CellKind::Latch, CellKind::ClockGate, CellKind::Plain];
        let timing_types = ["combinational", "rising_edge", "falling_edge", "clear", "preset", "setup_rising", "path"];
        for kind in kinds {
            for timing_type in timing_types {
                assert_ne!(class_of(kind, timing_type), Some(ArcClass::Path), "{kind:?} {timing_type}");
            }
        }
        assert!(CLASSES.contains(&ArcClass::Path) && SOURCES.contains(&Source::Paths));
        assert!(Source::Paths.fills(ArcClass::Path) && Source::Playback.fills(ArcClass::LatchData));
        assert!(!Source::Paths.fills(ArcClass::Flop) && !Source::Arcs.fills(ArcClass::Path));
    }

    #[test]
    fn bins_hold_their_limits() {
        let bins = Source::Arcs.bins();
        assert_eq!(bins.place(-5.0), 1);
        assert_eq!(bins.place(-5.000001), 0);
        assert_eq!(bins.place(5.0), 20);
        assert_eq!(bins.place(5.000001), 21);
        assert_eq!(bins.place(0.0), 11);
        assert_eq!(bins.place(-0.000001), 10);
        assert_eq!(Source::Nldm.bins(), Source::Ecsm.bins());
        let bins = Source::Reference.bins();
        assert_eq!(bins.place(-60.0), 1);
        assert_eq!(bins.place(-60.000001), 0);
        assert_eq!(bins.place(60.0), 24);
        assert_eq!(bins.place(60.000001), 25);
        assert_eq!(bins.label(0), "< -60.0");
        assert_eq!(bins.label(24), "[55.0, 60.0]");
        assert_eq!(bins.label(25), "> 60.0");
        let bins = Source::Playback.bins();
        assert_eq!(bins.place(-10.0), 1);
        assert_eq!(bins.place(-10.000001), 0);
        assert_eq!(bins.place(10.0), 20);
        assert_eq!(bins.place(10.000001), 21);
        assert_eq!(bins.place(0.0), 11);
        assert_eq!(bins.label(0), "< -10.0");
        assert_eq!(bins.label(20), "[9.0, 10.0]");
        assert_eq!(bins.label(21), "> 10.0");
        let bins = Source::Paths.bins();
        assert_eq!(bins.place(-10.0), 1);
        assert_eq!(bins.place(-10.000001), 0);
        assert_eq!(bins.place(10.0), 20);
        assert_eq!(bins.place(10.000001), 21);
        assert_eq!(bins.label(0), "< -10.0");
        assert_eq!(bins.label(20), "[9.0, 10.0]");
    }

    #[test]
    fn nldm_follows_ecsm_and_lists_its_misses_by_edge() {
        let at = |source: Source| SOURCES.iter().position(|&s| s == source).unwrap();
        assert_eq!(at(Source::Nldm), at(Source::Ecsm) + 1);
        assert!(Source::Nldm.misses_by_edge() && Source::Nldm.judges_misses());
        assert!(!Source::Nldm.fills(ArcClass::Path) && Source::Nldm.fills(ArcClass::Flop));
        assert_eq!(NLDM_HEADER.split(',').count(), 11);
        assert!(!NLDM_HEADER.ends_with('\n') && crate::proofs::nldm::CSV_HEADER.starts_with(NLDM_HEADER));
    }

    #[test]
    fn medians_odd_and_even() {
        assert_eq!(median(&[3.0, -1.0, 2.0]), Some(2.0));
        assert_eq!(median(&[4.0, -1.0, 2.0, 1.0]), Some(1.5));
        assert_eq!(median(&[]), None);
    }

    #[test]
    fn worst_in_either_order() {
        let small = sample(1.0);
        let large = sample(-2.0);
        assert_eq!(worst(&[&small, &large]), Some(&large));
        assert_eq!(worst(&[&large, &small]), Some(&large));
        assert_eq!(worst(&[]), None);
    }

    #[test]
    fn worst_end_in_either_order() {
        // 98 against 100 is -2 %, against 99 about -1.01 %
        let error = worst_end_error(98.0, [100.0, 99.0]).unwrap();
        assert!((error + 2.0).abs() < 1e-9, "{error}");
        let error = worst_end_error(98.0, [99.0, 100.0]).unwrap();
        assert!((error + 2.0).abs() < 1e-9, "{error}");
        // table between the ends: +1 % against 99, -1.96 % against 102
        let error = worst_end_error(100.0, [102.0, 99.0]).unwrap();
        assert!((error + 200.0 / 102.0).abs() < 1e-9, "{error}");
        assert_eq!(worst_end_error(1.0, [0.0, 1.0]), None);
    }

    #[test]
    fn worst_miss_of_an_edge_in_either_order() {
        let miss = |error_pct: f64, weight: f64| Sample {
            source: Source::Ecsm,
            miss: Some(Miss { note: format!("{weight}"), weight }),
            ..sample(error_pct)
        };
        let lower = miss(3.0, 1.2);
        let higher = miss(2.0, 1.5);
        for pair in [[&lower, &higher], [&higher, &lower]] {
            let lines = miss_lines(&pair, true);
            assert_eq!(lines.len(), 1);
            assert!(lines[0].contains("+2.000 %") && lines[0].contains("2 of 2 points"), "{}", lines[0]);
        }
    }

    #[test]
    fn path_misses_are_listed_once_for_each_calculation() {
        let path = |cycle: u32, calculation: &str, error_pct: f64| Sample {
            class: ArcClass::Path,
            source: Source::Paths,
            cell: "counter".into(),
            related_pin: "_16_/Q rise".into(),
            pin: "_17_/D".into(),
            edge: "fall".into(),
            point: format!("cycle {cycle}, {calculation}"),
            error_pct,
            miss: Some(Miss { note: String::new(), weight: error_pct.abs() / PATHS_BOUND_PCT }),
        };
        let first = path(2, "sdf", 11.0);
        let second = path(3, "sdf", -12.0);
        let dcalc = path(2, "dcalc", 10.5);
        for samples in [[&first, &second, &dcalc], [&dcalc, &second, &first]] {
            let lines = miss_lines(&samples, true);
            assert_eq!(lines.len(), 2, "{lines:?}");
            assert!(lines[0].contains("at cycle 2, dcalc; 1 of 1 cycles miss"), "{}", lines[0]);
            assert!(lines[1].starts_with("counter _16_/Q rise->_17_/D fall: worst -12.000 %"), "{}", lines[1]);
            assert!(lines[1].contains("at cycle 3, sdf; 2 of 2 cycles miss"), "{}", lines[1]);
        }
    }

    /// Label and count of every histogram row of some arcs errors.
    fn rows(errors: &[f64]) -> Vec<(String, usize)> {
        let samples: Vec<Sample> = errors.iter().map(|&error| sample(error)).collect();
        let refs: Vec<&Sample> = samples.iter().collect();
        let summary = summarise(&refs, Source::Arcs.bins()).unwrap();
        let mut out = String::new();
        histogram(&mut out, &summary, Source::Arcs.bins());
        out.lines()
            .map(|line| {
                let (label, rest) = line.split_once(" % | ").unwrap();
                let count = rest.split_whitespace().next().unwrap().parse().unwrap();
                (label.trim().to_string(), count)
            })
            .collect()
    }

    fn row(label: &str, count: usize) -> (String, usize) {
        (label.to_string(), count)
    }

    #[test]
    fn histogram_rows_span_the_samples() {
        // two occupied bins with five empty ones between
        let expected = vec![
            row("[-2.0, -1.5)", 1),
            row("[-1.5, -1.0)", 0),
            row("[-1.0, -0.5)", 0),
            row("[-0.5, 0.0)", 0),
            row("[0.0, 0.5)", 0),
            row("[0.5, 1.0)", 0),
            row("[1.0, 1.5)", 2),
        ];
        assert_eq!(rows(&[-2.0, 1.0, 1.2]), expected);
        assert_eq!(rows(&[1.2, -2.0, 1.0]), expected);

        // one occupied bin
        assert_eq!(rows(&[-0.2, -0.4]), vec![row("[-0.5, 0.0)", 2)]);

        // underflow or overflow alone
        assert_eq!(rows(&[-7.0, -5.5]), vec![row("< -5.0", 2)]);
        assert_eq!(rows(&[9.0]), vec![row("> 5.0", 1)]);

        // both ends hold samples, so every row is shown
        let all = rows(&[-6.0, 6.0]);
        assert_eq!(all.len(), 22);
        assert_eq!((all[0].clone(), all[21].clone()), (row("< -5.0", 1), row("> 5.0", 1)));
        assert!(all[1..21].iter().all(|(_, count)| *count == 0));
    }

    #[test]
    fn histogram_rows_keep_the_bin_edges() {
        assert_eq!(rows(&[5.0]), vec![row("[4.5, 5.0]", 1)]);
        assert_eq!(rows(&[5.000001]), vec![row("> 5.0", 1)]);
        assert_eq!(rows(&[-5.0]), vec![row("[-5.0, -4.5)", 1)]);
        assert_eq!(rows(&[-5.000001]), vec![row("< -5.0", 1)]);
        assert_eq!(rows(&[0.5]), vec![row("[0.5, 1.0)", 1)]);
        assert_eq!(rows(&[0.499999]), vec![row("[0.0, 0.5)", 1)]);
    }

    #[test]
    fn csv_quotes_a_comma_and_refuses_a_line_end() {
        let mut bad = sample(1.0);
        bad.cell = "a\nb".into();
        assert!(csv(&[bad]).is_err());
        assert!(csv(&[sample(1.0)]).unwrap().ends_with("flop,arcs,c,CLK->Q,rise,delay 1,1.000000,false\n"));
        let mut quoted = sample(1.0);
        quoted.point = "cycle 3, \"sdf\"".into();
        assert!(csv(&[quoted]).unwrap().ends_with(",rise,\"cycle 3, \"\"sdf\"\"\",1.000000,false\n"));
    }
}
