// ---------------------------------------------------------------------------
// datasheet.rs: delay, slew, energy and power-delay product of each arc
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::data::classes::{self, ArcClass};
use crate::data::header::Header;
use crate::data::interp;
use crate::data::model::{Cell, Library, Pin, Table, Timing};

// reference point

/// Input slew of the reference point, in seconds.
pub const REFERENCE_SLEW: f64 = 0.1e-9;
/// The reference load is this many inputs of this cell and pin.
pub const LOAD_CELL: &str = "sky130_fd_sc_hd__buf_2";
pub const LOAD_PIN: &str = "A";
pub const LOAD_COUNT: f64 = 4.0;

/// Fixed sentences written under a cell's table.
pub const NOTES: &[(&str, &str)] = &[(
    "sky130_fd_sc_hd__dlclkp_1",
    "E_fall and E_int,fall follow the GATE state that is slowest at each grid point, and the two states' energies \
     differ widely, so at the reference point they are those of neither state.",
)];

pub const CSV_HEADER: &str = "class,cell,pin,related_pin,timing_type,when,edge,slew_ps,load_ff,supply_fj,internal_fj";

/// Sizes of the library's units in those of the datasheet.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Units {
    /// ps per time_unit
    pub ps: f64,
    /// fF per capacitive_load_unit
    pub ff: f64,
    /// fJ per energy unit (voltage_unit times capacitive_load_unit)
    pub fj: f64,
}

impl Units {
    pub fn of(header: &Header) -> Units {
        Units {
            ps: header.time_unit.si / 1e-12,
            ff: header.capacitive_load_unit.si / 1e-15,
            fj: crate::library::power::energy_unit(header) / 1e-15,
        }
    }
}

/// Input slew and load of the reference point, in library units.
pub fn reference_point(header: &Header, library: &Library) -> Result<(f64, f64)> {
    Ok((REFERENCE_SLEW / header.time_unit.si, reference_load(library)?))
}

/// The reference load in capacitive_load_unit: the mean capacitance of
/// LOAD_COUNT inputs of the load cell.
pub fn reference_load(library: &Library) -> Result<f64> {
    let cell = library
        .cells
        .iter()
        .find(|c| c.name == LOAD_CELL)
        .with_context(|| format!("reference load: {LOAD_CELL} is not in the library"))?;
    let capacitance = cell
        .pins
        .iter()
        .find(|p| p.name == LOAD_PIN)
        .and_then(|p| p.capacitance.as_ref())
        .with_context(|| format!("reference load: {LOAD_CELL} pin {LOAD_PIN} has no capacitance"))?;
    Ok(LOAD_COUNT * capacitance.mean())
}

// figures

/// A table's value at a slew and load, bilinear between grid points.
pub fn lookup(table: &Table, slew: f64, load: f64) -> Result<f64> {
    interp::bilinear(&table.index_1, &table.index_2, &table.values, slew, load)
}

/// The tables of one output edge of an arc, every one present.
#[derive(Debug)]
pub struct EdgeTables<'a> {
    pub delay: &'a Table,
    pub transition: &'a Table,
    pub supply: &'a Table,
    pub internal: &'a Table,
}

/// One edge at one point, in ps and fJ.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EdgeFigures {
    pub delay: f64,
    pub transition: f64,
    pub supply: f64,
    pub internal: f64,
}

impl EdgeTables<'_> {
    pub fn at(&self, units: Units, slew: f64, load: f64) -> Result<EdgeFigures> {
        Ok(EdgeFigures {
            delay: lookup(self.delay, slew, load).context("delay")? * units.ps,
            transition: lookup(self.transition, slew, load).context("transition")? * units.ps,
            supply: lookup(self.supply, slew, load).context("supply energy")? * units.fj,
            internal: lookup(self.internal, slew, load).context("internal_power")? * units.fj,
        })
    }
}

/// The power-delay figures of an arc with both edges, after Digital
/// IC-Design, chapter 5, The CMOS Inverter, section "Power-Delay Product".
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PowerDelay {
    /// ps
    pub t_p: f64,
    /// GHz
    pub f_max: f64,
    /// uW
    pub p_av: f64,
    /// fJ
    pub pdp: f64,
    /// fJ.ns
    pub edp: f64,
}

impl PowerDelay {
    /// From t_pLH and t_pHL in ps and the supply energies of the output's
    /// rise and fall in fJ.
    pub fn new(t_plh: f64, t_phl: f64, e_rise: f64, e_fall: f64) -> PowerDelay {
        let t_p = 0.5 * (t_plh + t_phl) * 1e-12;
        let f_max = 1.0 / (2.0 * t_p);
        let p_av = (e_rise + e_fall) * 1e-15 * f_max;
        let pdp = p_av * t_p;
        let edp = pdp * t_p;
        PowerDelay { t_p: t_p * 1e12, f_max: f_max * 1e-9, p_av: p_av * 1e6, pdp: pdp * 1e15, edp: edp * 1e24 }
    }
}

/// An arc at one point: slew in ps, load in fF, and each edge it has.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ArcFigures {
    pub slew: f64,
    pub load: f64,
    pub rise: Option<EdgeFigures>,
    pub fall: Option<EdgeFigures>,
}

impl ArcFigures {
    /// None for an arc of one edge, which has no t_p.
    pub fn power_delay(&self) -> Option<PowerDelay> {
        let (rise, fall) = (self.rise?, self.fall?);
        Some(PowerDelay::new(rise.delay, fall.delay, rise.supply, fall.supply))
    }
}

/// One timing group of a written cell and the tables of its edges.
#[derive(Debug)]
pub struct Arc<'a> {
    pub cell: &'a str,
    pub pin: &'a str,
    pub timing: &'a Timing,
    pub class: ArcClass,
    pub rise: Option<EdgeTables<'a>>,
    pub fall: Option<EdgeTables<'a>>,
}

impl Arc<'_> {
    pub fn name(&self) -> String {
        let when = self.timing.when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default();
        format!("{}->{} {}{when}", self.timing.related_pin, self.pin, self.timing.timing_type)
    }

    /// The first and last slew and load of the arc's grid, both edges alike.
    fn grid(&self) -> Result<(&[f64], &[f64])> {
        let tables: Vec<&Table> = self.rise.iter().chain(&self.fall).map(|e| e.delay).collect();
        let first = tables.first().context("no edge")?;
        if tables.iter().any(|t| t.index_1 != first.index_1 || t.index_2 != first.index_2) {
            bail!("cell_rise and cell_fall lie on different grids");
        }
        Ok((&first.index_1, &first.index_2))
    }

    pub fn at(&self, units: Units, slew: f64, load: f64) -> Result<ArcFigures> {
        let edge = |tables: &Option<EdgeTables>, name: &str| {
            tables.as_ref().map(|t| t.at(units, slew, load).with_context(|| format!("{name} at slew {slew} load {load}"))).transpose()
        };
        Ok(ArcFigures { slew: slew * units.ps, load: load * units.ff, rise: edge(&self.rise, "rise")?, fall: edge(&self.fall, "fall")? })
    }

    /// The four corners of the grid: first and last slew by first and last load.
    pub fn corners(&self) -> Result<[(f64, f64); 4]> {
        let (slews, loads) = self.grid()?;
        let ends = |axis: &[f64]| -> Result<(f64, f64)> { Ok((*axis.first().context("empty index")?, *axis.last().context("empty index")?)) };
        let ((slew_low, slew_high), (load_low, load_high)) = (ends(slews)?, ends(loads)?);
        Ok([(slew_low, load_low), (slew_low, load_high), (slew_high, load_low), (slew_high, load_high)])
    }
}

/// The tables of one edge, or an error naming what is missing.
fn edge_tables<'a>(output: &'a Pin, timing: &'a Timing, rise: bool) -> Result<Option<EdgeTables<'a>>> {
    let (edge, delay, transition, supply) = if rise {
        ("rise", &timing.cell_rise, &timing.rise_transition, &timing.rise_energy)
    } else {
        ("fall", &timing.cell_fall, &timing.fall_transition, &timing.fall_energy)
    };
    let Some(delay) = delay else {
        return Ok(None);
    };
    let transition = transition.as_ref().with_context(|| format!("{edge}: cell_{edge} but no {edge}_transition"))?;
    let supply = supply.as_ref().with_context(|| format!("{edge}: missing energy table ({edge}_energy)"))?;
    let groups: Vec<_> = output
        .internal_power
        .iter()
        .filter(|g| g.related_pin.as_deref() == Some(timing.related_pin.as_str()) && g.when == timing.when)
        .collect();
    let internal = match groups.as_slice() {
        [group] => {
            let power = if rise { &group.rise_power } else { &group.fall_power };
            power.as_ref().with_context(|| format!("{edge}: missing energy table (internal_power {edge}_power)"))?
        }
        [] => bail!("{edge}: missing energy table (no internal_power group related to {}{})", timing.related_pin, when_text(&timing.when)),
        _ => bail!("{edge}: {} internal_power groups related to {}{}", groups.len(), timing.related_pin, when_text(&timing.when)),
    };
    Ok(Some(EdgeTables { delay, transition, supply, internal }))
}

fn when_text(when: &Option<String>) -> String {
    when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default()
}

/// Every timing group of every cell, each with its class and the tables of
/// its edges. Every missing table is named in the one error.
pub fn arcs(library: &Library) -> Result<Vec<Arc<'_>>> {
    let mut arcs = Vec::new();
    let mut failures = Vec::new();
    for cell in &library.cells {
        for output in &cell.pins {
            for timing in &output.timing {
                let name = format!("{} {}->{}", cell.name, timing.related_pin, output.name);
                match arc(cell, output, timing) {
                    Ok(arc) => arcs.push(arc),
                    Err(error) => failures.push(format!("{name} {error:#}")),
                }
            }
        }
    }
    if !failures.is_empty() {
        bail!("{} of the library's timing groups cannot be given:\n  {}", failures.len(), failures.join("\n  "));
    }
    if arcs.is_empty() {
        bail!("the library has no timing group");
    }
    Ok(arcs)
}

fn arc<'a>(cell: &'a Cell, output: &'a Pin, timing: &'a Timing) -> Result<Arc<'a>> {
    let class = classes::model_class(cell, &timing.timing_type)?;
    let rise = edge_tables(output, timing, true);
    let fall = edge_tables(output, timing, false);
    let (rise, fall) = match (rise, fall) {
        (Ok(rise), Ok(fall)) => (rise, fall),
        (Err(rise), Err(fall)) => bail!("{rise:#}; {fall:#}"),
        (Err(error), _) | (_, Err(error)) => return Err(error),
    };
    if rise.is_none() && fall.is_none() {
        bail!("{}: neither cell_rise nor cell_fall", timing.timing_type);
    }
    Ok(Arc { cell: &cell.name, pin: &output.name, timing, class, rise, fall })
}

// outputs

/// Where the datasheet and its CSV go.
pub struct Paths {
    pub document: PathBuf,
    pub csv: PathBuf,
}

impl Paths {
    /// The datasheet at `document`, or BUILD/datasheet-CORNER.md, and the CSV
    /// in BUILD/check/.
    pub fn new(build: &Path, corner: &str, document: Option<&Path>) -> Paths {
        Paths {
            document: document.map_or_else(|| build.join(format!("datasheet-{corner}.md")), Path::to_path_buf),
            csv: build.join("check").join(format!("datasheet_{corner}.csv")),
        }
    }

    /// Removes the CSV of an earlier run, so that a failed run leaves none.
    /// The datasheet is kept, since it names its own run, and the committed
    /// copy must never be left deleted.
    pub fn clear(&self) -> Result<()> {
        if self.csv.exists() {
            std::fs::remove_file(&self.csv).with_context(|| format!("{}: cannot remove", self.csv.display()))?;
        }
        Ok(())
    }
}

/// The CSV: every edge of every arc at every point of its grid.
pub fn csv(arcs: &[Arc], units: Units) -> Result<String> {
    let mut out = format!("{CSV_HEADER}\n");
    for arc in arcs {
        for (edge, tables) in [("rise", &arc.rise), ("fall", &arc.fall)] {
            let Some(tables) = tables else {
                continue;
            };
            for &slew in &tables.delay.index_1 {
                for &load in &tables.delay.index_2 {
                    let figures = tables.at(units, slew, load).with_context(|| format!("{} {} {edge}", arc.cell, arc.name()))?;
                    let when = arc.timing.when.as_deref().unwrap_or("");
                    let fields = [arc.class.name(), arc.cell, arc.pin, &arc.timing.related_pin, &arc.timing.timing_type, when, edge];
                    if let Some(field) = fields.iter().find(|f| f.contains([',', '"', '\n'])) {
                        bail!("{} {}: '{field}' holds a comma, quote or line break", arc.cell, arc.name());
                    }
                    let _ = writeln!(
                        out,
                        "{},{:.4},{:.4},{:.5},{:.5}",
                        fields.join(","),
                        slew * units.ps,
                        load * units.ff,
                        figures.supply,
                        figures.internal
                    );
                }
            }
        }
    }
    Ok(out)
}

/// A unit size without the noise of its binary form (1000, not 999.9999999999999).
fn plain(value: f64) -> String {
    let text = format!("{value:.6}");
    text.trim_end_matches('0').trim_end_matches('.').to_string()
}

fn blank_or(value: Option<f64>, digits: usize) -> String {
    value.map(|v| format!("{v:.digits$}")).unwrap_or_default()
}

const COLUMNS: [&str; 16] = [
    "arc",
    "point",
    "slew (ps)",
    "load (fF)",
    "t_pLH (ps)",
    "t_pHL (ps)",
    "t_r (ps)",
    "t_f (ps)",
    "E_rise (fJ)",
    "E_int,rise (fJ)",
    "E_fall (fJ)",
    "E_int,fall (fJ)",
    "t_p (ps)",
    "P_av (uW)",
    "PDP (fJ)",
    "EDP (fJ.ns)",
];

fn row(arc: &Arc, point: &str, figures: &ArcFigures) -> String {
    let rise = figures.rise.as_ref();
    let fall = figures.fall.as_ref();
    let power = figures.power_delay();
    let cells = [
        arc.name(),
        point.to_string(),
        format!("{:.1}", figures.slew),
        format!("{:.2}", figures.load),
        blank_or(rise.map(|e| e.delay), 1),
        blank_or(fall.map(|e| e.delay), 1),
        blank_or(rise.map(|e| e.transition), 1),
        blank_or(fall.map(|e| e.transition), 1),
        blank_or(rise.map(|e| e.supply), 2),
        blank_or(rise.map(|e| e.internal), 2),
        blank_or(fall.map(|e| e.supply), 2),
        blank_or(fall.map(|e| e.internal), 2),
        blank_or(power.map(|p| p.t_p), 1),
        blank_or(power.map(|p| p.p_av), 1),
        blank_or(power.map(|p| p.pdp), 2),
        blank_or(power.map(|p| p.edp), 3),
    ];
    format!("| {} |\n", cells.join(" | "))
}

/// The datasheet in Markdown. `run` names the run in its first line and
/// beside every table.
pub fn markdown(header: &Header, library: &Library, corner: &str, run: &str, arcs: &[Arc]) -> Result<String> {
    let units = Units::of(header);
    let (slew, load) = reference_point(header, library)?;
    let buffer = load / LOAD_COUNT;
    let mut out = String::new();

    // design
    let _ = writeln!(out, "<!-- generated by alcurve datasheet --corner {corner}; run: {run} -->");
    let _ = writeln!(out, "# {} datasheet\n", library.name);
    let _ = writeln!(out, "## 1. Design\n");
    let _ = writeln!(
        out,
        "The figures below are those of the library `{}` that `alcurve lib` writes at corner {corner}, \
         assembled from the ngspice results in `build/{corner}/raw/` and the arcs left out in `signoff/pending`. \
         They come from run {run}.\n",
        library.name
    );
    let _ = writeln!(
        out,
        "Every arc is given at a reference point and at the four corners of its grid. The reference point is an \
         input slew of {:.1} ps and a load of {:.2} fF, four times the mean capacitance of {LOAD_CELL} pin {LOAD_PIN} \
         in the same library ({:.3} fF). Between grid points each table is interpolated bilinearly in slew and load, \
         as OpenSTA reads it.\n",
        slew * units.ps,
        load * units.ff,
        buffer * units.ff
    );
    let _ = writeln!(
        out,
        "The supply energy of an edge is the energy drawn from VPWR while the output rises or falls, the load's \
         charge included. The internal energy beside it is the output's internal_power for the same related pin. \
         The power-delay product follows Digital IC-Design, chapter 5, The CMOS Inverter, section \"Power-Delay \
         Product\". `build/check/datasheet_{corner}.csv` holds both energies of every edge at every grid point.\n"
    );

    // tables
    let _ = writeln!(out, "## 2. Arcs\n");
    let mut number = 0;
    for cell in &library.cells {
        let of_cell: Vec<&Arc> = arcs.iter().filter(|a| a.cell == cell.name).collect();
        if of_cell.is_empty() {
            continue;
        }
        number += 1;
        let _ = writeln!(out, "### 2.{number} {}\n", cell.name);
        let count = of_cell.len();
        let _ = writeln!(
            out,
            "The {} of {} {} given below at the reference point and the grid corners (run {run}).",
            if count == 1 { "arc".to_string() } else { format!("{count} arcs") },
            cell.name,
            if count == 1 { "is" } else { "are" }
        );
        for arc in of_cell.iter().filter(|a| a.rise.is_none() || a.fall.is_none()) {
            let edge = if arc.rise.is_some() { "rise" } else { "fall" };
            let _ = writeln!(
                out,
                "The {} arc moves the output in one direction only (a {edge}), so it has no t_p in the chapter's \
                 sense, and its t_p, P_av, PDP and EDP are left blank.",
                arc.name()
            );
        }
        let _ = writeln!(out);
        let _ = writeln!(out, "| {} |", COLUMNS.join(" | "));
        let _ = writeln!(out, "|{}", "---|".repeat(COLUMNS.len()));
        for arc in of_cell {
            let name = format!("{} {}", arc.cell, arc.name());
            let reference = arc.at(units, slew, load).with_context(|| format!("{name}: reference point"))?;
            out.push_str(&row(arc, "reference", &reference));
            for (slew, load) in arc.corners().with_context(|| name.clone())? {
                let figures = arc.at(units, slew, load).with_context(|| format!("{name}: grid corner"))?;
                out.push_str(&row(arc, "corner", &figures));
            }
        }
        if let Some((_, note)) = NOTES.iter().find(|(name, _)| *name == cell.name) {
            let _ = writeln!(out, "\n{note}");
        }
        let _ = writeln!(out);
    }

    // definitions
    let _ = writeln!(out, "## 3. Definitions\n");
    let _ = writeln!(
        out,
        "The columns are defined in the table below. Figures are converted from the library's units: time_unit {}, \
         capacitive_load_unit {} and an energy unit of voltage_unit {} times capacitive_load_unit, which is {} fJ.\n",
        header.time_unit.text,
        header.capacitive_load_unit.text,
        header.voltage_unit.text,
        plain(units.fj)
    );
    let definitions = [
        ("t_pLH, t_pHL", "cell_rise and cell_fall of the arc, from the related pin's input threshold to the output threshold"),
        ("t_r, t_f", "rise_transition and fall_transition of the output"),
        ("E_rise, E_fall", "supply energy drawn from VPWR per output rise and fall, load included"),
        ("E_int,rise, E_int,fall", "rise_power and fall_power of the output's internal_power group for the related pin"),
        ("t_p", "(t_pLH + t_pHL) / 2"),
        ("f_max", "1 / (2 t_p), one rise and one fall a period"),
        ("P_av", "(E_rise + E_fall) x f_max"),
        ("PDP", "P_av x t_p, which equals (E_rise + E_fall) / 2"),
        ("EDP", "PDP x t_p"),
    ];
    let _ = writeln!(out, "| symbol | definition |\n|---|---|");
    for (symbol, definition) in definitions {
        let _ = writeln!(out, "| {symbol} | {definition} |");
    }
    let _ = writeln!(
        out,
        "\nAn arc that moves its output in one direction only, such as a clear, has no t_p, so its t_p, P_av, PDP \
         and EDP are left blank. A table missing where an arc has the edge stops the datasheet from being written."
    );
    Ok(out)
}

/// Writes the CSV and the datasheet of an assembled library.
pub fn write(header: &Header, library: &Library, corner: &str, run: &str, paths: &Paths) -> Result<()> {
    if run.contains(['\n', '\r']) || run.contains("-->") {
        bail!("--run: the run text may hold no line break and no '-->'");
    }
    let arcs = arcs(library)?;
    let units = Units::of(header);
    let table = csv(&arcs, units)?;
    let document = markdown(header, library, corner, run, &arcs)?;
    for (path, text) in [(&paths.csv, &table), (&paths.document, &document)] {
        if let Some(parent) = path.parent().filter(|p| !p.as_os_str().is_empty()) {
            std::fs::create_dir_all(parent).with_context(|| format!("{}: cannot make", parent.display()))?;
        }
        std::fs::write(path, text).with_context(|| format!("{}: cannot write", path.display()))?;
    }
    eprintln!("{}: {} arcs; {}", paths.document.display(), arcs.len(), paths.csv.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::header::Unit;
    use crate::data::model::{Direction, Ff, InternalPower, PinCapacitance};

    // grids with unequal steps
    const SLEWS: [f64; 3] = [0.01, 0.05, 0.2];
    const LOADS: [f64; 3] = [0.001, 0.004, 0.02];

    fn header() -> Header {
        Header::from_file(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/header_kit_like.lib"))).unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() < 1e-9 * expected.abs().max(1.0)
    }

    fn grid(values: [[f64; 3]; 3]) -> Table {
        Table { index_1: SLEWS.to_vec(), index_2: LOADS.to_vec(), values: values.iter().map(|row| row.to_vec()).collect() }
    }

    /// A 3 x 3 table whose corners all differ, scaled.
    fn ramp(scale: f64) -> Table {
        grid([[10.0, 20.0, 40.0], [30.0, 50.0, 90.0], [60.0, 100.0, 190.0]].map(|row| row.map(|v| v * scale)))
    }

    /// A table of one value everywhere.
    fn flat(value: f64) -> Table {
        grid([[value; 3]; 3])
    }

    fn timing(related_pin: &str, timing_type: &str) -> Timing {
        Timing {
            related_pin: related_pin.into(),
            timing_type: timing_type.into(),
            timing_sense: "non_unate".into(),
            when: None,
            sdf_cond: None,
            cell_rise: Some(flat(0.120)),
            cell_fall: Some(flat(0.080)),
            rise_transition: Some(flat(0.060)),
            fall_transition: Some(flat(0.040)),
            ecsm_rise: Vec::new(),
            ecsm_fall: Vec::new(),
            rise_energy: Some(flat(0.030)),
            fall_energy: Some(flat(0.010)),
        }
    }

    fn power(related_pin: &str, rise: f64, fall: f64) -> InternalPower {
        InternalPower { related_pin: Some(related_pin.into()), when: None, rise_power: Some(flat(rise)), fall_power: Some(flat(fall)) }
    }

    fn pin(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.into(),
            direction,
            clock: false,
            function: None,
            state_function: None,
            internal_node: None,
            clock_gate_pin: None,
            capacitance: None,
            nextstate_type: None,
            timing: Vec::new(),
            internal_power: Vec::new(),
        }
    }

    fn cell(name: &str, ff: Option<Ff>, pins: Vec<Pin>) -> Cell {
        Cell {
            name: name.into(),
            area: 5.0,
            ff,
            latch: None,
            clock_gating_integrated_cell: None,
            statetable: None,
            test_cell: None,
            pg_pins: Vec::new(),
            pins,
            cell_leakage_power: None,
            leakage_power: Vec::new(),
        }
    }

    /// buf_2 with A at 2.4 and 2.6 fF and a delay table whose corners all
    /// differ, and a flop with a clock arc and a clear arc.
    fn library() -> Library {
        let mut input = pin("A", Direction::Input);
        input.capacitance = Some(PinCapacitance { rise: 0.0024, fall: 0.0026 });
        let mut output = pin("X", Direction::Output);
        let mut buffer = timing("A", "combinational");
        buffer.cell_rise = Some(ramp(0.001));
        output.timing.push(buffer);
        output.internal_power.push(power("A", 0.002, 0.001));
        let buf = cell(LOAD_CELL, None, vec![input, output]);

        let mut q = pin("Q", Direction::Output);
        q.timing.push(timing("CLK", "rising_edge"));
        let mut clear = timing("RESET_B", "clear");
        clear.cell_rise = None;
        clear.rise_transition = None;
        clear.rise_energy = None;
        q.timing.push(clear);
        q.internal_power.push(power("CLK", 0.007, 0.003));
        q.internal_power.push(power("RESET_B", 0.005, 0.004));
        let ff = Ff {
            names: ["IQ".into(), "IQ_N".into()],
            clocked_on: "CLK".into(),
            next_state: "D".into(),
            clear: Some("!RESET_B".into()),
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        };
        let flop = cell("nokit_dfrtp", Some(ff), vec![pin("CLK", Direction::Input), pin("RESET_B", Direction::Input), q]);
        Library { name: "alcurve_tt".into(), cells: vec![buf, flop] }
    }

    fn find<'a>(arcs: &'a [Arc<'a>], cell: &str, related_pin: &str) -> &'a Arc<'a> {
        arcs.iter().find(|a| a.cell == cell && a.timing.related_pin == related_pin).unwrap()
    }

    #[test]
    fn hand_calculation_of_one_arc() {
        // t_pLH 120 ps and t_pHL 80 ps: t_p 100 ps, f_max 1 / 200 ps = 5 GHz
        // E_rise 30 fJ and E_fall 10 fJ: P_av 40 fJ x 5 GHz = 200 uW
        // PDP 200 uW x 100 ps = 20 fJ, EDP 20 fJ x 0.1 ns = 2 fJ.ns
        let library = library();
        let arcs = arcs(&library).unwrap();
        let clock = find(&arcs, "nokit_dfrtp", "CLK");
        assert_eq!(clock.class, ArcClass::Flop);
        let figures = clock.at(Units::of(&header()), 0.01, 0.001).unwrap();
        let (rise, fall) = (figures.rise.unwrap(), figures.fall.unwrap());
        assert!(close(rise.delay, 120.0) && close(fall.delay, 80.0), "{figures:?}");
        assert!(close(rise.transition, 60.0) && close(fall.transition, 40.0), "{figures:?}");
        assert!(close(rise.supply, 30.0) && close(fall.supply, 10.0), "{figures:?}");
        assert!(close(rise.internal, 7.0) && close(fall.internal, 3.0), "{figures:?}");
        let power = figures.power_delay().unwrap();
        assert!(close(power.t_p, 100.0), "{power:?}");
        assert!(close(power.f_max, 5.0), "{power:?}");
        assert!(close(power.p_av, 200.0), "{power:?}");
        assert!(close(power.pdp, 20.0), "{power:?}");
        assert!(close(power.edp, 2.0), "{power:?}");

        // the datasheet row, columns in order
        let text = markdown(&header(), &library, "tt", "hand", &arcs).unwrap();
        let expected = "| CLK->Q rising_edge | corner | 10.0 | 1.00 | 120.0 | 80.0 | 60.0 | 40.0 | 30.00 | 7.00 | 10.00 | 3.00 | 100.0 | 200.0 | 20.00 | 2.000 |";
        assert!(text.contains(expected), "{text}");
    }

    #[test]
    fn unequal_edges_in_either_place() {
        // rise and fall swapped: t_p and the sum of energies stay, every edge figure moves
        let forward = PowerDelay::new(120.0, 80.0, 30.0, 10.0);
        let backward = PowerDelay::new(80.0, 120.0, 10.0, 30.0);
        assert_eq!(forward, backward);
        let slower = PowerDelay::new(150.0, 80.0, 30.0, 10.0);
        assert!(close(slower.t_p, 115.0) && close(slower.pdp, 20.0) && close(slower.edp, 20.0 * 0.115), "{slower:?}");
    }

    /// Every table and capacitance of the library in units `scale` times smaller.
    fn rescale(library: &mut Library, scale: f64) {
        let table = |table: &mut Option<Table>| {
            if let Some(table) = table {
                for value in table.index_1.iter_mut().chain(table.index_2.iter_mut()).chain(table.values.iter_mut().flatten()) {
                    *value *= scale;
                }
            }
        };
        for pin in library.cells.iter_mut().flat_map(|c| c.pins.iter_mut()) {
            if let Some(capacitance) = &mut pin.capacitance {
                capacitance.rise *= scale;
                capacitance.fall *= scale;
            }
            for timing in &mut pin.timing {
                for t in [&mut timing.cell_rise, &mut timing.cell_fall, &mut timing.rise_transition, &mut timing.fall_transition] {
                    table(t);
                }
                table(&mut timing.rise_energy);
                table(&mut timing.fall_energy);
            }
            for group in &mut pin.internal_power {
                table(&mut group.rise_power);
                table(&mut group.fall_power);
            }
        }
    }

    #[test]
    fn units_come_from_the_header() {
        // the same library in ps and fF, whose energy unit is 1 V x 1 fF = 1 fJ
        let mut fine = header();
        fine.time_unit = Unit { text: "1ps".into(), si: 1e-12 };
        fine.capacitive_load_unit = Unit { text: "1,ff".into(), si: 1e-15 };
        let units = Units::of(&fine);
        assert!(close(units.ps, 1.0) && close(units.ff, 1.0) && close(units.fj, 1.0), "{units:?}");
        let coarse_library = library();
        let mut fine_library = library();
        rescale(&mut fine_library, 1000.0);

        let (slew, load) = reference_point(&fine, &fine_library).unwrap();
        assert!(close(slew, 100.0) && close(load, 10.0), "{slew} {load}");
        let coarse_arcs = arcs(&coarse_library).unwrap();
        let fine_arcs = arcs(&fine_library).unwrap();
        let figures = find(&fine_arcs, "nokit_dfrtp", "CLK").at(units, 10.0, 1.0).unwrap();
        assert!(close(figures.slew, 10.0) && close(figures.load, 1.0), "{figures:?}");
        assert!(close(figures.rise.unwrap().delay, 120.0) && close(figures.rise.unwrap().supply, 30.0), "{figures:?}");

        // the tables and the CSV read the same in either
        let section = |text: &str| text[text.find("## 2.").unwrap()..text.find("## 3.").unwrap()].to_string();
        let coarse_text = markdown(&header(), &coarse_library, "tt", "hand", &coarse_arcs).unwrap();
        let fine_text = markdown(&fine, &fine_library, "tt", "hand", &fine_arcs).unwrap();
        assert_eq!(section(&coarse_text), section(&fine_text));
        assert!(fine_text.contains("time_unit 1ps, capacitive_load_unit 1,ff and an energy unit of voltage_unit 1V times capacitive_load_unit, which is 1 fJ."), "{fine_text}");
        assert!(coarse_text.contains("which is 1000 fJ."), "{coarse_text}");
        assert_eq!(csv(&coarse_arcs, Units::of(&header())).unwrap(), csv(&fine_arcs, units).unwrap());
    }

    #[test]
    fn reference_point_off_the_grid_in_the_last_interval() {
        // slew 0.1 ns: u = (0.1 - 0.05) / 0.15 = 1/3 of the last slew interval
        // load 4 x 2.5 fF = 0.01 pF: v = (0.01 - 0.004) / 0.016 = 3/8 of the last load interval
        // 2/3 x 5/8 x 50 + 1/3 x 5/8 x 100 + 2/3 x 3/8 x 90 + 1/3 x 3/8 x 190 = 1055/12 ps
        let header = header();
        let library = library();
        let (slew, load) = reference_point(&header, &library).unwrap();
        assert!(close(slew, 0.1) && close(load, 0.01), "{slew} {load}");
        let arcs = arcs(&library).unwrap();
        let buffer = find(&arcs, LOAD_CELL, "A");
        assert_eq!(buffer.class, ArcClass::Combinational);
        let figures = buffer.at(Units::of(&header), slew, load).unwrap();
        assert!(close(figures.rise.unwrap().delay, 1055.0 / 12.0), "{figures:?}");
        assert!(close(figures.fall.unwrap().delay, 80.0), "{figures:?}");
    }

    #[test]
    fn lookup_off_the_grid_in_both_axes() {
        // halfway across the first interval of each axis: (10 + 30 + 20 + 50) / 4
        assert!(close(lookup(&ramp(1.0), 0.03, 0.0025).unwrap(), 27.5));
        // the grid's own corners
        assert!(close(lookup(&ramp(1.0), 0.2, 0.02).unwrap(), 190.0));
        assert!(close(lookup(&ramp(1.0), 0.01, 0.02).unwrap(), 40.0));
        // beyond the grid is refused
        assert!(lookup(&ramp(1.0), 0.21, 0.01).is_err());
        assert!(lookup(&ramp(1.0), 0.1, 0.0009).is_err());
    }

    #[test]
    fn corners_of_the_grid() {
        let library = library();
        let arcs = arcs(&library).unwrap();
        let corners = find(&arcs, LOAD_CELL, "A").corners().unwrap();
        assert_eq!(corners, [(0.01, 0.001), (0.01, 0.02), (0.2, 0.001), (0.2, 0.02)]);
        let text = markdown(&header(), &library, "tt", "hand", &arcs).unwrap();
        for (slew, load, delay) in [("10.0", "1.00", "10.0"), ("10.0", "20.00", "40.0"), ("200.0", "1.00", "60.0"), ("200.0", "20.00", "190.0")] {
            let row = format!("| A->X combinational | corner | {slew} | {load} | {delay} | 80.0 |");
            assert!(text.contains(&row), "{row}\n{text}");
        }
    }

    #[test]
    fn reference_outside_a_grid_fails() {
        let mut library = library();
        let narrow = Table { index_1: vec![0.2, 0.5], index_2: vec![0.001, 0.02], values: vec![vec![0.1, 0.2], vec![0.3, 0.4]] };
        library.cells[0].pins[1].timing[0].cell_fall = Some(narrow);
        let arcs = arcs(&library).unwrap();
        let error = format!("{:#}", markdown(&header(), &library, "tt", "hand", &arcs).unwrap_err());
        assert!(error.contains("reference point") && error.contains("outside the table"), "{error}");
    }

    #[test]
    fn a_missing_energy_table_fails() {
        let mut library = library();
        library.cells[1].pins[2].timing[0].fall_energy = None;
        let error = format!("{:#}", arcs(&library).unwrap_err());
        assert!(error.contains("nokit_dfrtp CLK->Q fall: missing energy table (fall_energy)"), "{error}");

        // so are a missing internal_power table and group
        let mut library = self::library();
        library.cells[1].pins[2].internal_power[0].rise_power = None;
        library.cells[0].pins[1].internal_power.clear();
        let error = format!("{:#}", arcs(&library).unwrap_err());
        assert!(error.contains("CLK->Q rise: missing energy table (internal_power rise_power)"), "{error}");
        assert!(error.contains("A->X rise: missing energy table (no internal_power group related to A)"), "{error}");

        // as when the tables code fills none of them: nothing is written
        let mut library = self::library();
        for timing in library.cells.iter_mut().flat_map(|c| c.pins.iter_mut()).flat_map(|p| p.timing.iter_mut()) {
            timing.rise_energy = None;
            timing.fall_energy = None;
        }
        let folder = std::env::temp_dir().join(format!("alcurve-datasheet-{}", std::process::id()));
        let paths = Paths { document: folder.join("datasheet.md"), csv: folder.join("datasheet.csv") };
        let error = format!("{:#}", write(&header(), &library, "tt", "hand", &paths).unwrap_err());
        assert!(error.contains("3 of the library's timing groups cannot be given"), "{error}");
        assert!(error.contains("missing energy table (rise_energy)"), "{error}");
        assert!(!paths.document.exists() && !paths.csv.exists());
    }

    #[test]
    fn a_missing_transition_fails() {
        let mut library = library();
        library.cells[1].pins[2].timing[0].rise_transition = None;
        let error = format!("{:#}", arcs(&library).unwrap_err());
        assert!(error.contains("CLK->Q rise: cell_rise but no rise_transition"), "{error}");
    }

    #[test]
    fn one_edge_arc_has_blank_power_delay() {
        let library = library();
        let arcs = arcs(&library).unwrap();
        let clear = find(&arcs, "nokit_dfrtp", "RESET_B");
        assert_eq!(clear.class, ArcClass::Clear);
        let figures = clear.at(Units::of(&header()), 0.01, 0.001).unwrap();
        assert!(figures.rise.is_none() && figures.power_delay().is_none());
        assert!(close(figures.fall.unwrap().internal, 4.0), "{figures:?}");

        let text = markdown(&header(), &library, "tt", "hand", &arcs).unwrap();
        let expected = "| RESET_B->Q clear | corner | 10.0 | 1.00 |  | 80.0 |  | 40.0 |  |  | 10.00 | 4.00 |  |  |  |  |";
        assert!(text.contains(expected), "{text}");
        assert!(text.contains("The RESET_B->Q clear arc moves the output in one direction only (a fall)"), "{text}");

        let table = csv(&arcs, Units::of(&header())).unwrap();
        assert!(table.lines().filter(|l| l.contains(",RESET_B,")).all(|l| l.contains(",fall,")));
        assert_eq!(table.lines().filter(|l| l.contains(",RESET_B,")).count(), 9);
    }

    #[test]
    fn a_cell_note_stands_under_its_own_table() {
        let write = |library: &Library| markdown(&header(), library, "tt", "hand", &arcs(library).unwrap()).unwrap();
        let mut library = library();
        let text = write(&library);
        assert!(!text.contains("E_fall and E_int,fall follow"), "{text}");

        library.cells[1].name = "sky130_fd_sc_hd__dlclkp_1".into();
        let text = write(&library);
        let section = text.split("### 2.2 sky130_fd_sc_hd__dlclkp_1").nth(1).unwrap();
        let section = section.split("## 3.").next().unwrap();
        let note = NOTES[0].1;
        assert_eq!(text.matches(note).count(), 1, "{text}");
        let last_row = section.lines().filter(|l| l.starts_with("| RESET_B->Q clear | corner")).last().unwrap();
        assert!(section.contains(&format!("{last_row}\n\n{note}\n\n")), "{section}");
    }

    /// An output split by when on one related pin: each timing group takes
    /// the internal_power group of its own when, and the CSV keeps them apart.
    #[test]
    fn arcs_split_by_when_keep_their_own_energy() {
        let mut library = library();
        let output = &mut library.cells[0].pins[1];
        output.timing.clear();
        output.internal_power.clear();
        for (when, internal) in [("!B", 0.002), ("B", 0.005)] {
            let mut split = timing("A", "combinational");
            split.when = Some(when.into());
            output.timing.push(split);
            output.internal_power.push(InternalPower { when: Some(when.into()), ..power("A", internal, internal / 2.0) });
        }
        let arcs = arcs(&library).unwrap();
        let table = csv(&arcs, Units::of(&header())).unwrap();
        let row = |when: &str| table.lines().find(|l| l.contains(&format!(",A,combinational,{when},rise,10.0000,1.0000,"))).map(str::to_string);
        assert!(row("!B").unwrap().ends_with(",2.00000"), "{table}");
        assert!(row("B").unwrap().ends_with(",5.00000"), "{table}");

        library.cells[0].pins[1].internal_power.pop();
        let error = format!("{:#}", arcs_error(&library));
        assert!(error.contains("no internal_power group related to A when B"), "{error}");
    }

    fn arcs_error(library: &Library) -> anyhow::Error {
        match arcs(library) {
            Ok(_) => panic!("the arcs were read"),
            Err(error) => error,
        }
    }

    #[test]
    fn csv_rows_in_datasheet_units() {
        let library = library();
        let arcs = arcs(&library).unwrap();
        let table = csv(&arcs, Units::of(&header())).unwrap();
        let lines: Vec<&str> = table.lines().collect();
        assert_eq!(lines[0], CSV_HEADER);
        // buf_2 rise and fall, flop rise and fall, clear fall: nine points each
        assert_eq!(lines.len(), 1 + 5 * 9);
        assert!(lines.contains(&"flop,nokit_dfrtp,Q,CLK,rising_edge,,rise,200.0000,4.0000,30.00000,7.00000"), "{table}");
        assert!(lines.contains(&"clear,nokit_dfrtp,Q,RESET_B,clear,,fall,50.0000,20.0000,10.00000,4.00000"), "{table}");

        let mut library = self::library();
        library.cells[1].name = "nokit,dfrtp".into();
        let arcs = self::arcs(&library).unwrap();
        assert!(csv(&arcs, Units::of(&header())).is_err());
    }

    #[test]
    fn the_datasheet_goes_under_build_unless_named() {
        let paths = Paths::new(Path::new("out"), "tt", None);
        assert_eq!(paths.document, Path::new("out/datasheet-tt.md"));
        assert_eq!(paths.csv, Path::new("out/check/datasheet_tt.csv"));
        let paths = Paths::new(Path::new("out"), "tt", Some(Path::new("docs/datasheet-tt.md")));
        assert_eq!(paths.document, Path::new("docs/datasheet-tt.md"));
        assert_eq!(paths.csv, Path::new("out/check/datasheet_tt.csv"));
    }

    #[test]
    fn first_line_names_the_run() {
        let library = library();
        let arcs = arcs(&library).unwrap();
        let text = markdown(&header(), &library, "tt", "nokit 7", &arcs).unwrap();
        assert_eq!(text.lines().next(), Some("<!-- generated by alcurve datasheet --corner tt; run: nokit 7 -->"));
        let folder = std::env::temp_dir().join(format!("alcurve-datasheet-run-{}", std::process::id()));
        let paths = Paths { document: folder.join("datasheet.md"), csv: folder.join("datasheet.csv") };
        assert!(write(&header(), &library, "tt", "two\nlines", &paths).is_err());
        assert!(!paths.document.exists());
    }
}
