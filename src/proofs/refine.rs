// ---------------------------------------------------------------------------
// refine.rs: grid refinement at interval midpoints under a point budget
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::time::Instant;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::data::axis::{on_axis, round_significant, same};
use crate::data::cells::{CellDesc, Sense};
use crate::data::header::{ArcGrid, Header};
use crate::data::interp;
use crate::data::ladder;
use crate::data::raw::RawCell;
use crate::liberty::header::Reading;
use crate::proofs::ecsm::Comparison;
use crate::proofs::nldm;
use crate::simulation::deck::{self, Sample, Setup};
use crate::simulation::measure;
use crate::simulation::ngspice::{self, Session};
use crate::simulation::states;

/// DR-9: an interval whose worst test point passes this share of the ECSM
/// bound is split at its midpoint.
pub const SPLIT_SHARE: f64 = 0.5;

/// DR-11: grid points a table on average over the edges refined, for the
/// whole library.
pub const POINTS_PER_TABLE: usize = 64;

/// Significant digits of an added index value, as the kit writes its indices.
const DIGITS: i32 = 6;

/// Opening words of the ruled line above the chosen grids of a cell file.
pub const MARKER: &str = "# ---- grids from alcurve refine";

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Axis {
    Slew,
    Load,
}

impl Axis {
    pub fn name(self) -> &'static str {
        match self {
            Axis::Slew => "slew",
            Axis::Load => "load",
        }
    }
}

/// Arithmetic midpoint of an interval, to the kit's six digits.
pub fn midpoint(low: f64, high: f64) -> f64 {
    round_significant(0.5 * (low + high), DIGITS)
}

/// A point where interpolation is held against a direct run: the midpoint
/// of one interval of `axis` at a grid value of the other axis.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TestPoint {
    pub axis: Axis,
    pub interval: usize,
    pub slew: f64,
    pub load: f64,
}

/// Each slew interval's midpoint at every grid load, then each load
/// interval's midpoint at every grid slew.
pub fn test_points(index_1: &[f64], index_2: &[f64]) -> Vec<TestPoint> {
    let mut points = Vec::new();
    for (k, pair) in index_1.windows(2).enumerate() {
        let slew = midpoint(pair[0], pair[1]);
        points.extend(index_2.iter().map(|load| TestPoint { axis: Axis::Slew, interval: k, slew, load: *load }));
    }
    for (m, pair) in index_2.windows(2).enumerate() {
        let load = midpoint(pair[0], pair[1]);
        points.extend(index_1.iter().map(|slew| TestPoint { axis: Axis::Load, interval: m, slew: *slew, load }));
    }
    points
}

/// One arc's grid as planned, and its edges.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcPlan {
    pub cell: String,
    pub arc: String,
    pub edges: Vec<String>,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
}

impl ArcPlan {
    /// grid points over every edge: what the arc spends of the budget
    pub fn points(&self) -> usize {
        self.edges.len() * self.index_1.len() * self.index_2.len()
    }

    pub fn axis(&self, axis: Axis) -> &[f64] {
        match axis {
            Axis::Slew => &self.index_1,
            Axis::Load => &self.index_2,
        }
    }

    pub fn interval_text(&self, axis: Axis, interval: usize) -> String {
        let values = self.axis(axis);
        format!("{} interval {}..{}", axis.name(), round_significant(values[interval], 4), round_significant(values[interval + 1], 4))
    }
}

/// The worst error of one interval over its test points, levels and edges,
/// against the ECSM bound.
#[derive(Debug, Clone, PartialEq)]
pub struct IntervalError {
    /// position in the plan's arcs
    pub arc: usize,
    pub axis: Axis,
    pub interval: usize,
    pub ratio: f64,
}

/// The library's budget for these arcs.
pub fn budget(arcs: &[ArcPlan]) -> usize {
    POINTS_PER_TABLE * arcs.iter().map(|a| a.edges.len()).sum::<usize>()
}

pub fn used(arcs: &[ArcPlan]) -> usize {
    arcs.iter().map(ArcPlan::points).sum()
}

/// The split that would pass the budget, and the splits chosen before it.
#[derive(Debug)]
pub struct BudgetReached {
    pub chosen: Vec<IntervalError>,
    pub refused: IntervalError,
    pub message: String,
}

/// The intervals to split this round, worst first across every arc given,
/// or the first one that the budget cannot pay for.
pub fn choose(arcs: &[ArcPlan], errors: &[IntervalError], budget: usize) -> Result<Vec<IntervalError>, BudgetReached> {
    let mut over: Vec<&IntervalError> = errors.iter().filter(|e| e.ratio > SPLIT_SHARE).collect();
    over.sort_by(|a, b| b.ratio.total_cmp(&a.ratio).then((a.arc, a.axis, a.interval).cmp(&(b.arc, b.axis, b.interval))));
    let mut sizes: Vec<(usize, usize)> = arcs.iter().map(|a| (a.index_1.len(), a.index_2.len())).collect();
    let mut spent = used(arcs);
    let mut chosen = Vec::new();
    for error in over {
        let arc = &arcs[error.arc];
        let (rows, columns) = sizes[error.arc];
        let grown = match error.axis {
            Axis::Slew => (rows + 1, columns),
            Axis::Load => (rows, columns + 1),
        };
        let cost = arc.edges.len() * (grown.0 * grown.1 - rows * columns);
        if spent + cost > budget {
            let message = format!(
                "budget of {budget} points reached: {} {} {} at {:.2} of the bound is not split",
                arc.cell,
                arc.arc,
                arc.interval_text(error.axis, error.interval),
                error.ratio
            );
            return Err(BudgetReached { chosen, refused: error.clone(), message });
        }
        spent += cost;
        sizes[error.arc] = grown;
        chosen.push(error.clone());
    }
    Ok(chosen)
}

/// Adds each chosen interval's midpoint to its axis.
pub fn apply(arcs: &mut [ArcPlan], chosen: &[IntervalError]) -> Result<()> {
    let mut added: BTreeMap<(usize, Axis), Vec<f64>> = BTreeMap::new();
    for error in chosen {
        let arc = &arcs[error.arc];
        let values = arc.axis(error.axis);
        let (low, high) = (values[error.interval], values[error.interval + 1]);
        let middle = midpoint(low, high);
        if middle <= low || middle >= high {
            bail!("{} {} {}: too narrow to split", arc.cell, arc.arc, arc.interval_text(error.axis, error.interval));
        }
        added.entry((error.arc, error.axis)).or_default().push(middle);
    }
    for ((arc, axis), values) in added {
        let index = match axis {
            Axis::Slew => &mut arcs[arc].index_1,
            Axis::Load => &mut arcs[arc].index_2,
        };
        index.extend(values);
        index.sort_by(f64::total_cmp);
        index.dedup_by(|a, b| same(*a, *b));
    }
    Ok(())
}

/// One interval's error and where its worst test point lies.
#[derive(Debug, Clone)]
pub struct Judged {
    pub error: IntervalError,
    pub edge: String,
    /// position of the worst figure among those judged
    pub figure: usize,
    pub worst: Comparison,
}

/// Direct crossings of an edge at a (slew, load) point.
pub type Crossings<'a> = dyn Fn(&str, f64, f64) -> Result<Vec<f64>> + 'a;

/// Every interval of one arc judged at its test points. `crossings` gives
/// the direct crossings of an edge at a point, seconds from the input
/// threshold, one a level of `volts`.
pub fn judge(arc_number: usize, plan: &ArcPlan, volts: &[f64], crossings: &Crossings) -> Result<Vec<Judged>> {
    let points = test_points(&plan.index_1, &plan.index_2);
    let mut judged: Vec<Judged> = Vec::new();
    for edge in &plan.edges {
        // tables[level][slew][load]
        let mut tables = vec![vec![vec![0.0; plan.index_2.len()]; plan.index_1.len()]; volts.len()];
        for (i, slew) in plan.index_1.iter().enumerate() {
            for (j, load) in plan.index_2.iter().enumerate() {
                let times = crossings(edge, *slew, *load)?;
                if times.len() != volts.len() {
                    bail!("{} {} {edge} slew {slew} load {load}: {} crossings for {} levels", plan.cell, plan.arc, times.len(), volts.len());
                }
                for (level, time) in times.iter().enumerate() {
                    tables[level][i][j] = *time;
                }
            }
        }
        for point in &points {
            let times = crossings(edge, point.slew, point.load)?;
            if times.len() != volts.len() {
                bail!("{} {} {edge} slew {} load {}: {} crossings for {} levels", plan.cell, plan.arc, point.slew, point.load, times.len(), volts.len());
            }
            for (level, reference) in times.iter().enumerate() {
                let model = interp::bilinear(&plan.index_1, &plan.index_2, &tables[level], point.slew, point.load)?;
                let comparison = Comparison { slew: point.slew, load: point.load, level: volts[level], reference: *reference, model };
                let ratio = comparison.ratio();
                if !ratio.is_finite() {
                    bail!("{} {} {edge} slew {} load {}: error ratio {ratio}", plan.cell, plan.arc, point.slew, point.load);
                }
                let found = judged.iter_mut().find(|j| j.error.axis == point.axis && j.error.interval == point.interval);
                match found {
                    Some(worst) if worst.error.ratio >= ratio => {}
                    Some(worst) => *worst = Judged { error: IntervalError { ratio, ..worst.error.clone() }, edge: edge.clone(), figure: level, worst: comparison },
                    None => judged.push(Judged {
                        error: IntervalError { arc: arc_number, axis: point.axis, interval: point.interval, ratio },
                        edge: edge.clone(),
                        figure: level,
                        worst: comparison,
                    }),
                }
            }
        }
    }
    judged.sort_by_key(|j| (j.error.axis, j.error.interval));
    Ok(judged)
}

/// An NLDM-only cell's figures from its threshold crossings: the delay and
/// the transition in seconds (the trip between the slew thresholds over the
/// derate), so that refine judges what the library writes of it.
pub fn nldm_figures(header: &Header, levels: &[f64], edge: &str, crossings: &[f64], widest_trip: Option<f64>) -> Result<Vec<f64>> {
    let sense = match edge {
        "rise" => Sense::Rise,
        "fall" => Sense::Fall,
        other => bail!("edge '{other}'"),
    };
    Ok(nldm::figures(&Reading::of(header), levels, sense, crossings, widest_trip)?.to_vec())
}

/// The volts written beside the NLDM figures: the output threshold for the
/// delay and the lower slew threshold for the transition (rise thresholds).
fn nldm_volts(header: &Header) -> Vec<f64> {
    let t = &header.thresholds;
    vec![t.output_rise / 100.0 * header.vdd(), transition_volts(header)]
}

/// The volts written beside a transition: the lower rise slew threshold.
fn transition_volts(header: &Header) -> f64 {
    header.thresholds.slew_lower_rise / 100.0 * header.vdd()
}

/// An ECSM cell's figures: every crossing of the ladder, then the transition
/// that the library writes from two of them, so that an interval is split
/// where the transition between points passes half the bound even when each
/// crossing stays inside it (the delay is the output threshold's crossing,
/// which is among the crossings).
pub fn ecsm_figures(header: &Header, levels: &[f64], edge: &str, crossings: &[f64], widest_trip: Option<f64>) -> Result<Vec<f64>> {
    let transition = nldm_figures(header, levels, edge, crossings, widest_trip)?[1];
    let mut figures = crossings.to_vec();
    figures.push(transition);
    Ok(figures)
}

/// The volts written beside an ECSM cell's figures: each level, then the
/// transition's.
fn ecsm_volts(header: &Header, levels: &[f64]) -> Vec<f64> {
    let mut volts: Vec<f64> = levels.iter().map(|f| f * header.vdd()).collect();
    volts.push(transition_volts(header));
    volts
}

/// What the figure at position `figure` of an interval's worst is.
fn figure_name(nldm_only: bool, figure: usize, levels: usize) -> &'static str {
    match (nldm_only, figure) {
        (true, 0) => "delay",
        (true, _) => "transition",
        (false, f) if f == levels => "transition",
        (false, _) => "crossing",
    }
}

/// A grid table of a cell file.
#[derive(Debug, Clone, PartialEq)]
pub struct ChosenGrid {
    pub arc: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub refine_points: Vec<(f64, f64)>,
}

fn toml_list(values: &[f64]) -> String {
    // Debug keeps a decimal point, so that TOML reads a float
    values.iter().map(|v| format!("{v:?}")).collect::<Vec<_>>().join(", ")
}

/// The cell file with its grid tables after the marker line replaced; the
/// text above the marker is kept byte for byte.
pub fn rewrite_cell_text(text: &str, origin: &str, line: &str, grids: &[ChosenGrid]) -> Result<String> {
    if !line.starts_with(MARKER) || line.contains('\n') {
        bail!("marker line '{line}' does not start with '{MARKER}'");
    }
    let above = match text.find(&format!("\n{MARKER}")) {
        Some(at) => text[..at + 1].to_string(),
        None if text.starts_with(MARKER) => String::new(),
        None if text.ends_with("\n\n") => text.to_string(),
        None if text.ends_with('\n') => format!("{text}\n"),
        None => format!("{text}\n\n"),
    };
    let kept = CellDesc::from_text(&above, origin)?;
    if !kept.grids.is_empty() {
        bail!("{origin}: grid tables above the line '{MARKER}'; refine writes every grid table below it");
    }
    let mut out = above;
    writeln!(out, "{line}")?;
    for grid in grids {
        writeln!(out, "\n[[grid]]")?;
        writeln!(out, "arc = \"{}\"", grid.arc)?;
        writeln!(out, "index_1 = [{}]", toml_list(&grid.index_1))?;
        writeln!(out, "index_2 = [{}]", toml_list(&grid.index_2))?;
        if grid.refine_points.is_empty() {
            writeln!(out, "refine_points = []")?;
        } else {
            writeln!(out, "refine_points = [")?;
            for (slew, load) in &grid.refine_points {
                writeln!(out, "    [{slew:?}, {load:?}],")?;
            }
            writeln!(out, "]")?;
        }
    }

    // the rewritten file must read back with the chosen grids
    let desc = CellDesc::from_text(&out, origin).context("the rewritten cell file")?;
    for grid in grids {
        let read = desc.grids.iter().find(|g| g.arc == grid.arc).with_context(|| format!("{origin}: grid {} not read back", grid.arc))?;
        if read.index_1 != grid.index_1 || read.index_2 != grid.index_2 || desc.refine_points(&grid.arc) != grid.refine_points {
            bail!("{origin}: grid {} reads back differently", grid.arc);
        }
    }
    Ok(out)
}

/// The cell file's text and description; a missing or garbled file fails.
pub fn read_cell_file(path: &Path) -> Result<(String, CellDesc)> {
    let desc = CellDesc::from_file(path)?;
    let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
    Ok((text, desc))
}

/// One direct run of an arc's edge.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct StoredRun {
    pub arc: String,
    pub edge: String,
    pub slew: f64,
    pub load: f64,
    /// seconds from the input threshold, one a ladder level
    pub crossings: Vec<f64>,
    /// the widest transition trip over side states, where the edge has them
    #[serde(default, skip_serializing_if = "Option::is_none")]
    pub widest_trip: Option<f64>,
}

/// Every run refine holds for one cell, and the key of what made them.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Store {
    /// hash of the netlist and the deck settings
    pub key: String,
    pub cell: String,
    pub corner: String,
    /// ladder fractions of VDD
    pub levels: Vec<f64>,
    pub runs: Vec<StoredRun>,
}

impl Store {
    /// The stored runs when the key holds, else none; a garbled file fails.
    pub fn read(path: &Path, key: &str, cell: &str, corner: &str, levels: &[f64]) -> Result<Store> {
        let empty = Store { key: key.to_string(), cell: cell.to_string(), corner: corner.to_string(), levels: levels.to_vec(), runs: Vec::new() };
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
                println!("{cell}: no stored refine runs ({})", path.display());
                return Ok(empty);
            }
            Err(error) => return Err(error).with_context(|| format!("{}: cannot read", path.display())),
        };
        let store: Store = serde_json::from_str(&text).with_context(|| format!("{}: garbled", path.display()))?;
        for run in &store.runs {
            if run.crossings.len() != store.levels.len() || run.crossings.iter().any(|t| !t.is_finite()) {
                bail!("{}: {} {} slew {} load {}: crossings garbled", path.display(), run.arc, run.edge, run.slew, run.load);
            }
        }
        if store.key != key || store.cell != cell || store.corner != corner || store.levels != levels {
            println!("{cell}: stored refine runs were made by another netlist or deck; not used");
            return Ok(empty);
        }
        Ok(store)
    }

    pub fn write(&self, path: &Path) -> Result<()> {
        std::fs::create_dir_all(path.parent().context("store path")?)?;
        std::fs::write(path, serde_json::to_string_pretty(self)?).with_context(|| format!("{}: cannot write", path.display()))
    }

    pub fn find(&self, arc: &str, edge: &str, slew: f64, load: f64) -> Option<&StoredRun> {
        self.runs.iter().find(|r| r.arc == arc && r.edge == edge && same(r.slew, slew) && same(r.load, load))
    }

    /// Adds a run; a point already held is kept as it was.
    pub fn insert(&mut self, run: StoredRun) -> Result<bool> {
        if run.crossings.len() != self.levels.len() || run.crossings.iter().any(|t| !t.is_finite()) {
            bail!("{} {} slew {} load {}: crossings garbled", run.arc, run.edge, run.slew, run.load);
        }
        if self.find(&run.arc, &run.edge, run.slew, run.load).is_some() {
            return Ok(false);
        }
        self.runs.push(run);
        Ok(true)
    }

    pub fn run(&self, arc: &str, edge: &str, slew: f64, load: f64) -> Result<&StoredRun> {
        self.find(arc, edge, slew, load).with_context(|| format!("{} {arc} {edge} slew {slew} load {load}: no run", self.cell))
    }
}

/// What refine needs of one cell from outside.
pub struct CellInput<'a> {
    pub desc: &'a CellDesc,
    /// the cell file that gets the chosen grids
    pub path: PathBuf,
    /// the cell's subcircuit
    pub netlist: String,
    pub setup: Setup<'a>,
    /// build/CORNER/raw/CELL.json
    pub raw: PathBuf,
}

fn arc_grid(desc: &CellDesc, plan: &ArcPlan) -> Result<ArcGrid> {
    let arc = desc.arcs.iter().find(|a| a.name() == plan.arc).with_context(|| format!("{} {}: no arc", desc.cell, plan.arc))?;
    Ok(ArcGrid {
        cell: desc.cell.clone(),
        pin: arc.pin.clone(),
        related_pin: arc.related_pin.clone(),
        when: arc.when.clone(),
        index_1: plan.index_1.clone(),
        index_2: plan.index_2.clone(),
    })
}

/// Key of a cell's runs: the netlist and a deck of one fixed point an arc,
/// which holds the models, options, ladder and edges but no grid.
fn store_key(input: &CellInput, grids: &[ArcGrid]) -> Result<String> {
    let fixed: BTreeMap<String, Vec<(f64, f64)>> = input.desc.arcs.iter().map(|a| (a.name(), vec![(1.0, 1.0)])).collect();
    let deck = deck::deck(&input.setup, input.desc, grids, &Sample::Points(&fixed))?;
    Ok(deck::hash(&[&input.netlist, &deck.text, deck::FOLD_RULE]))
}

/// Grid runs of the raw results whose grid is the arc's, into the store. Only
/// results whose key is `sim_key`, that of the deck sim would write today,
/// are taken.
fn import_raw(cell: &str, raw_path: &Path, sim_key: &str, plans: &[&ArcPlan], store: &mut Store) -> Result<usize> {
    let text = match std::fs::read_to_string(raw_path) {
        Ok(text) => text,
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => {
            println!("{cell}: no raw results ({}); grid points are simulated", raw_path.display());
            return Ok(0);
        }
        Err(error) => return Err(error).with_context(|| format!("{}: cannot read", raw_path.display())),
    };
    let raw: RawCell = serde_json::from_str(&text).with_context(|| format!("{}: garbled", raw_path.display()))?;
    if raw.cell != cell || raw.corner != store.corner || raw.levels != store.levels {
        println!("{cell}: {} is of another cell, corner or ladder; not used", raw_path.display());
        return Ok(0);
    }
    if raw.key != sim_key {
        println!("{cell}: {} was made by another netlist, deck or grid (key '{}', today's '{sim_key}'); not used", raw_path.display(), raw.key);
        return Ok(0);
    }
    let mut taken = 0;
    for plan in plans {
        for edge in &plan.edges {
            let Some(result) = raw.edges.iter().find(|e| e.arc == plan.arc && &e.edge == edge) else {
                println!("{cell} {} {edge}: not in {}", plan.arc, raw_path.display());
                continue;
            };
            let same_grid = |a: &[f64], b: &[f64]| a.len() == b.len() && a.iter().zip(b).all(|(x, y)| same(*x, *y));
            if !same_grid(&result.index_1, &plan.index_1) || !same_grid(&result.index_2, &plan.index_2) {
                println!("{cell} {} {edge}: raw results on another grid; not used", plan.arc);
                continue;
            }
            for point in &result.points {
                let run = StoredRun {
                    arc: plan.arc.clone(),
                    edge: edge.clone(),
                    slew: point.slew,
                    load: point.load,
                    crossings: point.crossings.clone(),
                    widest_trip: point.widest_trip,
                };
                if store.insert(run)? {
                    taken += 1;
                }
            }
        }
    }
    println!("{cell}: {taken} grid runs taken from {}", raw_path.display());
    Ok(taken)
}

/// Points of an arc, grid and test, that the store lacks for some edge.
fn missing(plan: &ArcPlan, store: &Store) -> Vec<(f64, f64)> {
    let mut wanted: Vec<(f64, f64)> = deck::grid_points(&plan.index_1, &plan.index_2);
    wanted.extend(test_points(&plan.index_1, &plan.index_2).iter().map(|p| (p.slew, p.load)));
    let mut points: Vec<(f64, f64)> = Vec::new();
    for (slew, load) in wanted {
        let lacking = plan.edges.iter().any(|e| store.find(&plan.arc, e, slew, load).is_none());
        if lacking && !points.iter().any(|p| same(p.0, slew) && same(p.1, load)) {
            points.push((slew, load));
        }
    }
    points
}

/// One ngspice session a cell for every missing point; the runs go into the
/// stores, which are written at once. Returns the number of runs made.
#[allow(clippy::too_many_arguments)]
fn simulate(
    inputs: &[CellInput],
    plans: &[ArcPlan],
    stores: &mut [Store],
    store_paths: &[PathBuf],
    header: &Header,
    build: &Path,
    corner: &str,
    jobs: usize,
) -> Result<usize> {
    let mut sessions = Vec::new();
    let mut runs = Vec::new();
    for (number, input) in inputs.iter().enumerate() {
        let cell = &input.desc.cell;
        let mut points: BTreeMap<String, Vec<(f64, f64)>> = BTreeMap::new();
        for plan in plans.iter().filter(|p| &p.cell == cell) {
            let lacking = missing(plan, &stores[number]);
            if !lacking.is_empty() {
                points.insert(plan.arc.clone(), lacking);
            }
        }
        if points.is_empty() {
            continue;
        }

        // a deck of the arcs that need runs only
        let mut part = input.desc.clone();
        part.arcs.retain(|a| points.contains_key(&a.name()));
        let grids = plans.iter().filter(|p| &p.cell == cell && points.contains_key(&p.arc)).map(|p| arc_grid(input.desc, p)).collect::<Result<Vec<_>>>()?;
        let deck = deck::deck(&input.setup, &part, &grids, &Sample::Points(&points))?;
        let folder = build.join(corner).join("refine").join("run").join(cell);
        if folder.exists() {
            std::fs::remove_dir_all(&folder).with_context(|| format!("{}: cannot empty", folder.display()))?;
        }
        std::fs::create_dir_all(&folder).with_context(|| format!("{}: cannot make", folder.display()))?;
        std::fs::write(folder.join("netlist.sp"), &input.netlist).with_context(|| format!("{}: cannot write the netlist", folder.display()))?;
        let count = deck.edges.iter().map(|e| e.points.len()).sum::<usize>();
        sessions.push(Session { name: cell.clone(), folder, deck: deck.text.clone(), points: count });
        runs.push((number, deck, part));
    }
    if sessions.is_empty() {
        return Ok(0);
    }
    let outcomes = ngspice::run_all(&sessions, jobs);
    let mut made = 0;
    let mut failures = Vec::new();
    for (outcome, (number, deck, part)) in outcomes.iter().zip(&runs) {
        let cell = &inputs[*number].desc.cell;
        let levels = ladder::cell_fractions(header, inputs[*number].desc.ecsm);

        // every side state ran; each point keeps the slowest
        let raw = outcome
            .result
            .as_ref()
            .map_err(|e| anyhow::anyhow!("{e:#}"))
            .and_then(|_| measure::read_log(&outcome.log, cell, corner, header.vdd(), &levels, &deck.edges, &[], &[], &[]))
            .and_then(|raw| states::merge(header, part, raw));
        match raw {
            Ok(raw) => {
                for edge in raw.edges {
                    for point in edge.points {
                        let run = StoredRun {
                            arc: edge.arc.clone(),
                            edge: edge.edge.clone(),
                            slew: point.slew,
                            load: point.load,
                            crossings: point.crossings,
                            widest_trip: point.widest_trip,
                        };
                        if stores[*number].insert(run)? {
                            made += 1;
                        }
                    }
                }
                stores[*number].write(&store_paths[*number])?;
            }
            Err(error) => failures.push(format!("{}: {error:#}", outcome.name)),
        }
    }
    if !failures.is_empty() {
        for failure in &failures {
            eprintln!("FAIL {failure}");
        }
        bail!("alcurve refine: {} of {} sessions failed", failures.len(), sessions.len());
    }
    Ok(made)
}

/// Civil date of the system clock, YYYY-MM-DD.
fn today() -> String {
    let seconds = std::time::SystemTime::now().duration_since(std::time::UNIX_EPOCH).map(|d| d.as_secs()).unwrap_or(0);
    let days = (seconds / 86_400) as i64;

    // days since 1970-01-01 to a Gregorian date (era of 400 years)
    let z = days + 719_468;
    let era = z.div_euclid(146_097);
    let day_of_era = z.rem_euclid(146_097);
    let year_of_era = (day_of_era - day_of_era / 1460 + day_of_era / 36_524 - day_of_era / 146_096) / 365;
    let day_of_year = day_of_era - (365 * year_of_era + year_of_era / 4 - year_of_era / 100);
    let month_shifted = (5 * day_of_year + 2) / 153;
    let day = day_of_year - (153 * month_shifted + 2) / 5 + 1;
    let month = if month_shifted < 10 { month_shifted + 3 } else { month_shifted - 9 };
    let year = year_of_era + era * 400 + if month <= 2 { 1 } else { 0 };
    format!("{year:04}-{month:02}-{day:02}")
}

fn short_cell(cell: &str) -> &str {
    cell.strip_prefix("sky130_fd_sc_hd__").unwrap_or(cell)
}

/// `alcurve refine`: rounds of test runs and splits until no interval passes
/// half the bound or the budget is spent, then the chosen grids into the
/// cell files.
pub fn command(header: &Header, corner: &str, build: &Path, inputs: &[CellInput], jobs: usize, command_line: &str) -> Result<()> {
    let started = Instant::now();

    let mut plans: Vec<ArcPlan> = Vec::new();
    let mut stores = Vec::new();
    let mut store_paths = Vec::new();
    let mut texts = Vec::new();
    for input in inputs {
        let desc = input.desc;
        let (text, on_disk) = read_cell_file(&input.path)?;
        if on_disk.cell != desc.cell {
            bail!("{}: describes {}, not {}", input.path.display(), on_disk.cell, desc.cell);
        }
        texts.push(text);
        let grids = desc.arc_grids(header)?;
        let first = plans.len();
        for (arc, grid) in desc.arcs.iter().zip(&grids) {
            plans.push(ArcPlan {
                cell: desc.cell.clone(),
                arc: arc.name(),
                edges: arc.edges.iter().map(|e| e.out.name().to_string()).collect(),
                index_1: grid.index_1.clone(),
                index_2: grid.index_2.clone(),
            });
        }
        let key = store_key(input, &grids)?;
        let path = build.join(corner).join("refine").join(format!("{}.json", desc.cell));
        let levels = ladder::cell_fractions(header, desc.ecsm);
        let mut store = Store::read(&path, &key, &desc.cell, corner, &levels)?;
        let own: Vec<&ArcPlan> = plans[first..].iter().collect();
        let (_, sim_key) = deck::grid_deck(&input.setup, desc, &grids, &input.netlist)?;
        import_raw(&desc.cell, &input.raw, &sim_key, &own, &mut store)?;
        store.write(&path)?;
        stores.push(store);
        store_paths.push(path);
    }
    let before: Vec<(usize, usize)> = plans.iter().map(|p| (p.index_1.len(), p.index_2.len())).collect();
    let budget = budget(&plans);
    let edges: usize = plans.iter().map(|p| p.edges.len()).sum();
    println!("budget: {budget} points ({POINTS_PER_TABLE} a table over {edges} edges); the starting grids use {}", used(&plans));

    let mut tested: Vec<Vec<(f64, f64)>> = vec![Vec::new(); plans.len()];
    let nldm = |cell: &str| inputs.iter().any(|i| i.desc.cell == cell && !i.desc.ecsm);
    let level_counts: Vec<usize> = stores.iter().map(|s| s.levels.len()).collect();
    let levels_of = |cell: &str| inputs.iter().position(|i| i.desc.cell == cell).map_or(0, |k| level_counts[k]);
    let mut csv = String::from("round,cell,arc,axis,low,high,ratio,edge,slew,load,figure,level_v,reference_ps,model_ps,split\n");
    let csv_path = build.join(corner).join("refine").join("intervals.csv");
    let mut stop: Option<String> = None;
    let mut last: Vec<Judged>;
    let mut round = 0;
    loop {
        round += 1;
        let round_start = Instant::now();
        let made = simulate(inputs, &plans, &mut stores, &store_paths, header, build, corner, jobs)?;

        last = Vec::new();
        for (number, plan) in plans.iter().enumerate() {
            let store = &stores[inputs.iter().position(|i| i.desc.cell == plan.cell).expect("every plan has its cell")];
            if nldm(&plan.cell) {
                let lookup = |edge: &str, slew: f64, load: f64| {
                    let run = store.run(&plan.arc, edge, slew, load)?;
                    nldm_figures(header, &store.levels, edge, &run.crossings, run.widest_trip)
                };
                last.extend(judge(number, plan, &nldm_volts(header), &lookup)?);
            } else {
                let lookup = |edge: &str, slew: f64, load: f64| {
                    let run = store.run(&plan.arc, edge, slew, load)?;
                    ecsm_figures(header, &store.levels, edge, &run.crossings, run.widest_trip)
                };
                last.extend(judge(number, plan, &ecsm_volts(header, &store.levels), &lookup)?);
            }
            for point in test_points(&plan.index_1, &plan.index_2) {
                if !tested[number].iter().any(|p| same(p.0, point.slew) && same(p.1, point.load)) {
                    tested[number].push((point.slew, point.load));
                }
            }
        }
        let errors: Vec<IntervalError> = last.iter().map(|j| j.error.clone()).collect();
        let over = errors.iter().filter(|e| e.ratio > SPLIT_SHARE).count();
        let worst = last.iter().max_by(|a, b| a.error.ratio.total_cmp(&b.error.ratio)).context("no interval to judge")?;
        let worst_text = {
            let plan = &plans[worst.error.arc];
            format!("{:.2} at {} {} {}", worst.error.ratio, short_cell(&plan.cell), plan.arc, plan.interval_text(worst.error.axis, worst.error.interval))
        };

        let chosen: Vec<IntervalError> = if stop.is_some() {
            Vec::new()
        } else {
            match choose(&plans, &errors, budget) {
                Ok(chosen) => chosen,
                Err(reached) => {
                    stop = Some(reached.message);
                    reached.chosen
                }
            }
        };
        for judged in &last {
            let plan = &plans[judged.error.arc];
            let values = plan.axis(judged.error.axis);
            let c = &judged.worst;
            writeln!(
                csv,
                "{round},{},{},{},{},{},{:.4},{},{},{},{},{:.4},{:.4},{:.4},{}",
                plan.cell,
                plan.arc,
                judged.error.axis.name(),
                values[judged.error.interval],
                values[judged.error.interval + 1],
                judged.error.ratio,
                judged.edge,
                c.slew,
                c.load,
                figure_name(nldm(&plan.cell), judged.figure, levels_of(&plan.cell)),
                c.level,
                c.reference * 1e12,
                c.model * 1e12,
                chosen.contains(&judged.error)
            )?;
        }
        let splits: Vec<String> = chosen
            .iter()
            .map(|e| format!("{} {} {} ({:.2})", short_cell(&plans[e.arc].cell), plans[e.arc].arc, plans[e.arc].interval_text(e.axis, e.interval), e.ratio))
            .collect();
        std::fs::write(&csv_path, &csv).with_context(|| format!("{}: cannot write", csv_path.display()))?;
        apply(&mut plans, &chosen)?;
        println!(
            "round {round}: {made} runs in {:.0} s; {over} of {} intervals over half the bound, worst {worst_text}; split {}; {} of {budget} points",
            round_start.elapsed().as_secs_f64(),
            errors.len(),
            match (splits.is_empty(), stop.is_some()) {
                (true, true) => "none (budget reached)".to_string(),
                (true, false) => "none".to_string(),
                (false, _) => splits.join(", "),
            },
            used(&plans)
        );
        if chosen.is_empty() {
            break;
        }
    }

    // the chosen grids, with every test point run, into the cell files
    let worst_of = |cell: &str| last.iter().filter(|j| plans[j.error.arc].cell == cell).map(|j| j.error.ratio).fold(0.0, f64::max);
    for (number, input) in inputs.iter().enumerate() {
        let cell = &input.desc.cell;
        let mut grids = Vec::new();
        for (arc_number, plan) in plans.iter().enumerate().filter(|(_, p)| &p.cell == cell) {
            let mut points: Vec<(f64, f64)> = input.desc.refine_points(&plan.arc);
            for point in &tested[arc_number] {
                if !points.iter().any(|p| same(p.0, point.0) && same(p.1, point.1)) {
                    points.push(*point);
                }
            }

            // a point of the chosen grid is a grid point, not a refine point
            points.retain(|p| !(on_axis(&plan.index_1, p.0) && on_axis(&plan.index_2, p.1)));
            points.sort_by(|a, b| a.0.total_cmp(&b.0).then(a.1.total_cmp(&b.1)));
            grids.push(ChosenGrid { arc: plan.arc.clone(), index_1: plan.index_1.clone(), index_2: plan.index_2.clone(), refine_points: points });
        }
        let line = format!(
            "{MARKER}, {}: `{command_line}`; worst remaining {:.2} of the bound; {} of {budget} points ----",
            today(),
            worst_of(cell),
            used(&plans)
        );
        let text = rewrite_cell_text(&texts[number], &input.path.display().to_string(), &line, &grids)?;
        std::fs::write(&input.path, text).with_context(|| format!("{}: cannot write", input.path.display()))?;
        println!("{}: grids written", input.path.display());
    }

    println!("{:<26} {:<8} {:>6} {:>6} {:>6} {:>7}", "cell", "arc", "before", "after", "worst", "points");
    for (number, plan) in plans.iter().enumerate() {
        let worst = last.iter().filter(|j| j.error.arc == number).map(|j| j.error.ratio).fold(0.0, f64::max);
        println!(
            "{:<26} {:<8} {:>6} {:>6} {:>6.2} {:>7}",
            plan.cell,
            plan.arc,
            format!("{}x{}", before[number].0, before[number].1),
            format!("{}x{}", plan.index_1.len(), plan.index_2.len()),
            worst,
            plan.points()
        );
    }
    println!("intervals in {}; {} of {budget} points; {:.0} s", csv_path.display(), used(&plans), started.elapsed().as_secs_f64());
    if let Some(message) = stop {
        bail!("{message}");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn header_case(name: &str) -> Header {
        Header::from_file(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    /// Crossings at 20, 50 and 80 % of 10, 30 and 70 ps on a rise give a
    /// 30 ps delay and a 60 ps trip; a fall reads the trip the other way, and
    /// a derate of one half doubles the transition.
    #[test]
    fn nldm_figures_by_hand() {
        let header = header_case("header_kit_like.lib");
        let levels = ladder::cell_fractions(&header, false);
        assert_eq!(levels, [0.2, 0.5, 0.8]);
        let rise = nldm_figures(&header, &levels, "rise", &[10e-12, 30e-12, 70e-12], None).unwrap();
        assert!((rise[0] - 30e-12).abs() < 1e-18 && (rise[1] - 60e-12).abs() < 1e-18, "{rise:?}");
        let fall = nldm_figures(&header, &levels, "fall", &[70e-12, 30e-12, 10e-12], None).unwrap();
        assert!((fall[0] - 30e-12).abs() < 1e-18 && (fall[1] - 60e-12).abs() < 1e-18, "{fall:?}");
        let half = header_case("header_derate_half.lib");
        let doubled = nldm_figures(&half, &ladder::cell_fractions(&half, false), "rise", &[10e-12, 30e-12, 70e-12], None).unwrap();
        assert!((doubled[1] - 120e-12).abs() < 1e-18, "{doubled:?}");

        assert!(nldm_figures(&header, &levels, "rise", &[10e-12, 30e-12], None).is_err());
        assert!(nldm_figures(&header, &[0.2, 0.4, 0.8], "rise", &[10e-12, 30e-12, 70e-12], None).is_err());
        assert!(nldm_figures(&header, &levels, "up", &[10e-12, 30e-12, 70e-12], None).is_err());
        assert_eq!(ladder::cell_fractions(&header, true), ladder::fractions(&header));
    }

    fn plan(arc: &str, slews: &[f64], loads: &[f64]) -> ArcPlan {
        ArcPlan {
            cell: "sky130_fd_sc_hd__dfxbp_2".into(),
            arc: arc.into(),
            edges: vec!["rise".into(), "fall".into()],
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
        }
    }

    const SLEWS: [f64; 3] = [0.01, 0.2823, 0.6507];
    const LOADS: [f64; 3] = [0.0005, 0.01, 0.1];

    fn error(arc: usize, axis: Axis, interval: usize, ratio: f64) -> IntervalError {
        IntervalError { arc, axis, interval, ratio }
    }

    #[test]
    fn an_interval_over_half_the_bound_is_split_and_one_under_is_not() {
        let arcs = [plan("Q-CLK", &SLEWS, &LOADS)];
        let errors = [error(0, Axis::Slew, 0, 0.4), error(0, Axis::Slew, 1, 0.6)];
        let chosen = choose(&arcs, &errors, 1000).unwrap();
        assert_eq!(chosen, [errors[1].clone()]);

        let mut grown = arcs.clone();
        apply(&mut grown, &chosen).unwrap();
        assert_eq!(grown[0].index_1, [0.01, 0.2823, 0.4665, 0.6507]);
        assert_eq!(grown[0].index_2, LOADS);
    }

    #[test]
    fn the_worse_interval_is_split_first_in_either_order() {
        // 3 x 3 with 2 edges is 18 points; a split costs 6
        let arcs = [plan("Q-CLK", &SLEWS, &LOADS), plan("Q_N-CLK", &SLEWS, &LOADS)];
        let milder = error(0, Axis::Load, 1, 0.7);
        let worse = error(1, Axis::Slew, 0, 0.9);
        for errors in [[milder.clone(), worse.clone()], [worse.clone(), milder.clone()]] {
            let reached = choose(&arcs, &errors, 42).unwrap_err();
            assert_eq!(reached.chosen, std::slice::from_ref(&worse));
            assert_eq!(reached.refused, milder);
        }
    }

    #[test]
    fn the_budget_reached_names_the_interval() {
        let arcs = [plan("Q-CLK", &SLEWS, &LOADS)];
        let reached = choose(&arcs, &[error(0, Axis::Slew, 1, 0.71)], 23).unwrap_err();
        assert!(reached.chosen.is_empty());
        assert_eq!(
            reached.message,
            "budget of 23 points reached: sky130_fd_sc_hd__dfxbp_2 Q-CLK slew interval 0.2823..0.6507 at 0.71 of the bound is not split"
        );

        // the same split within a budget of 24
        assert_eq!(choose(&arcs, &[error(0, Axis::Slew, 1, 0.71)], 24).unwrap().len(), 1);
    }

    #[test]
    fn a_three_by_three_grid_has_six_slew_and_six_load_test_points() {
        let points = test_points(&[0.01, 0.1, 0.5], &[0.001, 0.01, 0.1]);
        let pairs: Vec<(Axis, usize, f64, f64)> = points.iter().map(|p| (p.axis, p.interval, p.slew, p.load)).collect();
        assert_eq!(
            pairs,
            [
                (Axis::Slew, 0, 0.055, 0.001),
                (Axis::Slew, 0, 0.055, 0.01),
                (Axis::Slew, 0, 0.055, 0.1),
                (Axis::Slew, 1, 0.3, 0.001),
                (Axis::Slew, 1, 0.3, 0.01),
                (Axis::Slew, 1, 0.3, 0.1),
                (Axis::Load, 0, 0.01, 0.0055),
                (Axis::Load, 0, 0.1, 0.0055),
                (Axis::Load, 0, 0.5, 0.0055),
                (Axis::Load, 1, 0.01, 0.055),
                (Axis::Load, 1, 0.1, 0.055),
                (Axis::Load, 1, 0.5, 0.055),
            ]
        );
    }

    #[test]
    fn judged_intervals_carry_the_worst_edge_and_level() {
        // crossings linear in slew and load, but for one test point of the fall edge
        let arcs = plan("Q-CLK", &SLEWS, &LOADS);
        let bent = midpoint(SLEWS[1], SLEWS[2]);
        let crossings = |edge: &str, slew: f64, load: f64| -> Result<Vec<f64>> {
            let linear = 100e-12 + 200e-12 * slew + 1e-9 * load;
            let off = if edge == "fall" && slew == bent && load == LOADS[0] { 6e-12 } else { 0.0 };
            Ok(vec![linear, linear + off])
        };
        let judged = judge(0, &arcs, &[0.9, 1.44], &crossings).unwrap();
        assert_eq!(judged.len(), 4);
        let split = judged.iter().find(|j| j.error.ratio > SPLIT_SHARE).unwrap();
        assert_eq!((split.error.axis, split.error.interval, split.edge.as_str(), split.worst.level), (Axis::Slew, 1, "fall", 1.44));
        assert!(judged.iter().filter(|j| j.error != split.error).all(|j| j.error.ratio < 1e-6));
    }

    /// A rise whose 20 % and 80 % crossings part by 30 ps (bound 2 ps): at
    /// one test point the two move apart by half the transition's error each,
    /// a small share of their own bounds.
    #[test]
    fn a_transition_over_half_the_bound_splits_though_every_crossing_is_inside() {
        let header = header_case("header_kit_like.lib");
        let levels = ladder::cell_fractions(&header, false);
        let arcs = [plan("Q-CLK", &SLEWS, &LOADS)];
        let bent = midpoint(SLEWS[1], SLEWS[2]);
        for (share, split) in [(0.6, true), (0.4, false)] {
            let moved = share * 2e-12 / 2.0;
            let crossings = |edge: &str, slew: f64, load: f64| -> Result<Vec<f64>> {
                let first = 100e-12 + 200e-12 * slew + 1e-9 * load;
                let off = if edge == "rise" && slew == bent && load == LOADS[0] { moved } else { 0.0 };
                let rise = vec![first - off, first + 15e-12, first + 30e-12 + off];
                Ok(if edge == "rise" { rise } else { rise.into_iter().rev().collect() })
            };

            // the crossings alone split nothing
            let volts: Vec<f64> = levels.iter().map(|f| f * header.vdd()).collect();
            let plain = judge(0, &arcs[0], &volts, &crossings).unwrap();
            assert!(plain.iter().all(|j| j.error.ratio < 0.2), "{plain:?}");

            let figures = |edge: &str, slew: f64, load: f64| ecsm_figures(&header, &levels, edge, &crossings(edge, slew, load)?, None);
            let judged = judge(0, &arcs[0], &ecsm_volts(&header, &levels), &figures).unwrap();
            let worst = judged.iter().max_by(|a, b| a.error.ratio.total_cmp(&b.error.ratio)).unwrap();
            assert!((worst.error.ratio - share).abs() < 1e-6, "{worst:?}");
            assert_eq!((worst.error.axis, worst.error.interval, worst.edge.as_str()), (Axis::Slew, 1, "rise"));
            assert_eq!(figure_name(false, worst.figure, levels.len()), "transition");
            let errors: Vec<IntervalError> = judged.iter().map(|j| j.error.clone()).collect();
            assert_eq!(!choose(&arcs, &errors, 1000).unwrap().is_empty(), split, "share {share}");
        }
        let folded = ecsm_figures(&header, &levels, "rise", &[10e-12, 25e-12, 40e-12], Some(45e-12)).unwrap();
        assert_eq!(folded.len(), 4);
        assert!((folded[3] - 45e-12).abs() < 1e-18, "{folded:?}");
        assert_eq!(figure_name(false, 1, 3), "crossing");
        assert_eq!((figure_name(true, 0, 3), figure_name(true, 1, 3)), ("delay", "transition"));
    }

    fn dfxbp_text() -> String {
        std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__dfxbp_2.toml")).unwrap()
    }

    #[test]
    fn the_rewritten_cell_file_keeps_the_text_above_and_reads_back() {
        let original = dfxbp_text();
        let above = original.split(&format!("\n{MARKER}")).next().unwrap().to_string();
        let chosen = vec![
            ChosenGrid { arc: "Q-CLK".into(), index_1: vec![0.01, 0.1, 1.0], index_2: vec![0.0005, 0.3], refine_points: vec![(0.055, 0.0005), (0.1, 0.15025)] },
            ChosenGrid { arc: "Q_N-CLK".into(), index_1: vec![0.01, 1.5], index_2: vec![0.0005, 0.3], refine_points: Vec::new() },
        ];
        let line = format!("{MARKER}, 2026-12-20: `alcurve refine --cell dfxbp_2`; worst remaining 0.42 of the bound; 20 of 256 points ----");
        let first = rewrite_cell_text(&original, "dfxbp_2.toml", &line, &chosen).unwrap();
        assert!(first.starts_with(&above), "the text above the marker changed");
        assert_eq!(first.lines().filter(|l| *l == line).count(), 1);
        assert_eq!(rewrite_cell_text(&first, "dfxbp_2.toml", &line, &chosen).unwrap(), first);
        let desc = CellDesc::from_text(&first, "dfxbp_2.toml").unwrap();
        assert_eq!(desc.grids[0].index_1, [0.01, 0.1, 1.0]);
        assert_eq!(desc.refine_points("Q-CLK"), [(0.055, 0.0005), (0.1, 0.15025)]);

        // a second rewrite replaces the grids below the marker only
        let fewer = vec![ChosenGrid { refine_points: Vec::new(), ..chosen[0].clone() }];
        let second = rewrite_cell_text(&first, "dfxbp_2.toml", &line, &fewer).unwrap();
        assert!(second.starts_with(&above));
        let desc = CellDesc::from_text(&second, "dfxbp_2.toml").unwrap();
        assert_eq!((desc.grids.len(), desc.refine_points("Q-CLK").len()), (1, 0));

        // a grid table above the marker is refused
        let hand = format!("{above}\n[[grid]]\narc = \"Q-CLK\"\nindex_1 = [0.01, 1.5]\nindex_2 = [0.0005, 0.3]\n");
        assert!(rewrite_cell_text(&hand, "dfxbp_2.toml", &line, &fewer).is_err());
    }

    #[test]
    fn missing_or_garbled_cell_files_fail() {
        let folder = std::env::temp_dir().join(format!("alcurve-refine-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(read_cell_file(&folder.join("none.toml")).is_err());
        let garbled = folder.join("garbled.toml");
        std::fs::write(&garbled, dfxbp_text().replace("[[pincap]]", "[[pincap")).unwrap();
        assert!(read_cell_file(&garbled).is_err());
        let whole = folder.join("whole.toml");
        std::fs::write(&whole, dfxbp_text()).unwrap();
        assert!(read_cell_file(&whole).is_ok());
    }

    #[test]
    fn raw_results_under_another_key_are_not_imported() {
        use crate::data::raw::{EdgeResult, Point, RawCell};

        let folder = std::env::temp_dir().join(format!("alcurve-import-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("c.json");
        let point = |slew: f64, load: f64| Point { slew, load, tpre: 1e-9, t1: 2e-9, tin: 1.1e-9, crossings: vec![1e-10], supply_charge: 0.0, output_end: 1.8, ..Default::default() };
        let edge = EdgeResult {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.01, 1.5],
            index_2: vec![0.001, 0.1],
            points: deck::grid_points(&[0.01, 1.5], &[0.001, 0.1]).iter().map(|(s, c)| point(*s, *c)).collect(),
            side_states: None,
        };
        let raw = RawCell { key: "sim-1".into(), cell: "c".into(), corner: "tt".into(), vdd: 1.8, levels: vec![0.5], edges: vec![edge], pincaps: Vec::new(), ..Default::default() };
        std::fs::write(&path, serde_json::to_string(&raw).unwrap()).unwrap();
        let plan = plan("Q-CLK", &[0.01, 1.5], &[0.001, 0.1]);
        let fresh = || Store::read(&folder.join("store.json"), "k", "c", "tt", &[0.5]).unwrap();

        // today's deck has another key: nothing is taken
        let mut store = fresh();
        assert_eq!(import_raw("c", &path, "sim-2", &[&plan], &mut store).unwrap(), 0);
        assert!(store.runs.is_empty());

        // a file from before keys has none, and is not taken either
        let mut keyless = serde_json::to_value(&raw).unwrap();
        keyless.as_object_mut().unwrap().remove("key");
        std::fs::write(&path, keyless.to_string()).unwrap();
        assert_eq!(import_raw("c", &path, "sim-1", &[&plan], &mut fresh()).unwrap(), 0);

        // the same key: every grid point of the edge
        std::fs::write(&path, serde_json::to_string(&raw).unwrap()).unwrap();
        let mut store = fresh();
        assert_eq!(import_raw("c", &path, "sim-1", &[&plan], &mut store).unwrap(), 4);
        assert_eq!(store.runs.len(), 4);

        // a garbled file fails
        std::fs::write(&path, "{ \"key\": \"sim-1\", \"edges\": [").unwrap();
        assert!(import_raw("c", &path, "sim-1", &[&plan], &mut fresh()).is_err());
        std::fs::remove_dir_all(&folder).unwrap();
    }

    #[test]
    fn a_garbled_store_fails_and_another_key_starts_afresh() {
        let folder = std::env::temp_dir().join(format!("alcurve-store-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        let path = folder.join("c.json");
        let mut store = Store::read(&path, "k1", "c", "tt", &[0.5]).unwrap();
        assert!(store.insert(StoredRun { arc: "Q-CLK".into(), edge: "rise".into(), slew: 0.1, load: 0.01, crossings: vec![1e-10], widest_trip: None }).unwrap());
        assert!(!store.insert(StoredRun { arc: "Q-CLK".into(), edge: "rise".into(), slew: 0.1, load: 0.01, crossings: vec![2e-10], widest_trip: None }).unwrap());
        store.write(&path).unwrap();
        assert_eq!(Store::read(&path, "k1", "c", "tt", &[0.5]).unwrap().runs.len(), 1);
        assert!(Store::read(&path, "k2", "c", "tt", &[0.5]).unwrap().runs.is_empty());
        std::fs::write(&path, "{ \"key\": \"k1\", \"runs\": [").unwrap();
        assert!(Store::read(&path, "k1", "c", "tt", &[0.5]).is_err());
    }
}
