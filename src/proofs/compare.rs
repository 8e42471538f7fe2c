// ---------------------------------------------------------------------------
// compare.rs: largest changes between two written libraries
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::data::axis::same;
use crate::data::cells::Sense;
use crate::data::header::Unit;
use crate::liberty::header::time_unit;
use crate::liberty::parse::{Group, parse_liberty};
use crate::proofs::ecsm::{self, EdgeEcsm};
use crate::proofs::histo;

/// A change up to this size is print rounding, in ps.
pub const ROUNDING_PS: f64 = 0.0005;

// table names of an edge

fn delay_table(edge: Sense) -> &'static str {
    match edge {
        Sense::Rise => "cell_rise",
        Sense::Fall => "cell_fall",
    }
}

fn transition_table(edge: Sense) -> &'static str {
    match edge {
        Sense::Rise => "rise_transition",
        Sense::Fall => "fall_transition",
    }
}

/// One edge of a timing group, the key on which two libraries are matched.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct EdgeKey {
    pub cell: String,
    pub related_pin: String,
    pub pin: String,
    pub timing_type: String,
    pub when: Option<String>,
    pub edge: Sense,
}

impl EdgeKey {
    pub fn label(&self) -> String {
        let when = self.when.as_ref().map(|w| format!(", when \"{w}\"")).unwrap_or_default();
        format!("{} {}->{} {} ({}{when})", self.cell, self.related_pin, self.pin, self.edge.name(), self.timing_type)
    }
}

/// An NLDM table in seconds, [slew][load]; the indices in library units.
#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// The tables of one edge, None where the library writes none.
#[derive(Debug, Clone, Default)]
pub struct EdgeTables {
    pub delay: Option<Table>,
    pub transition: Option<Table>,
    pub ecsm: Option<EdgeEcsm>,
}

/// Every edge of one written library.
#[derive(Debug)]
pub struct Written {
    pub origin: String,
    pub time_unit: Unit,
    pub edges: BTreeMap<EdgeKey, EdgeTables>,
}

fn read_table(group: &Group, time_unit: f64, at: &str) -> Result<Table> {
    let table = crate::liberty::read::table_lists(group, at)?;
    let values = table.values.into_iter().map(|row| row.into_iter().map(|v| v * time_unit).collect()).collect();
    Ok(Table { index_1: table.index_1, index_2: table.index_2, values })
}

/// The one table of a kind in a timing group, if any.
fn single<'g>(timing: &'g Group, kind: &'static str, at: &str) -> Result<Option<&'g Group>> {
    let mut groups = timing.groups(kind);
    let first = groups.next();
    if groups.next().is_some() {
        bail!("{at}: two {kind} tables");
    }
    Ok(first)
}

fn edge_tables(timing: &Group, edge: Sense, time_unit: f64, at: &str) -> Result<EdgeTables> {
    let mut tables = EdgeTables::default();
    if let Some(group) = single(timing, delay_table(edge), at)? {
        tables.delay = Some(read_table(group, time_unit, &format!("{at} {}", delay_table(edge)))?);
    }
    if let Some(group) = single(timing, transition_table(edge), at)? {
        let at = format!("{at} {}", transition_table(edge));
        tables.transition = Some(read_table(group, time_unit, &at)?);
        tables.ecsm = ecsm::from_table(group, time_unit, &at)?;
    }
    Ok(tables)
}

impl Written {
    pub fn read(path: &Path) -> Result<Written> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read", path.display()))?;
        Written::from_text(&text, &path.display().to_string())
    }

    /// Every table of every timing group is read, so that a garbled one
    /// fails even on an edge that only this library holds.
    pub fn from_text(text: &str, origin: &str) -> Result<Written> {
        let library = parse_liberty(text).with_context(|| origin.to_string())?;
        let unit = time_unit(&library).with_context(|| origin.to_string())?;
        let mut edges = BTreeMap::new();
        for cell in library.groups("cell") {
            let [cell_name] = cell.args.as_slice() else {
                bail!("{origin} line {}: cell group with {} names", cell.line, cell.args.len());
            };
            for pin in cell.groups("pin") {
                for timing in pin.groups("timing") {
                    let at = format!("{origin} line {}: {cell_name} pin {}", timing.line, pin.args.join(", "));
                    let related_pin = timing.simple("related_pin").with_context(|| format!("{at}: timing group without related_pin"))?;
                    // Liberty's default timing_type
                    let timing_type = timing.simple("timing_type").unwrap_or("combinational");
                    let when = timing.simple("when");
                    for edge in [Sense::Rise, Sense::Fall] {
                        let tables = edge_tables(timing, edge, unit.si, &at)?;
                        if tables.delay.is_none() && tables.transition.is_none() {
                            continue;
                        }
                        for pin_name in &pin.args {
                            let key = EdgeKey {
                                cell: cell_name.clone(),
                                related_pin: related_pin.to_string(),
                                pin: pin_name.clone(),
                                timing_type: timing_type.to_string(),
                                when: when.map(str::to_string),
                                edge,
                            };
                            let label = key.label();
                            if edges.insert(key, tables.clone()).is_some() {
                                bail!("{at}: a second timing group for {label}");
                            }
                        }
                    }
                }
            }
        }
        if edges.is_empty() {
            bail!("{origin}: no delay or transition table");
        }
        Ok(Written { origin: origin.to_string(), time_unit: unit, edges })
    }
}

// entry by entry

/// One entry of both libraries, in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Entry {
    pub slew: f64,
    pub load: f64,
    /// volts, ECSM only
    pub level: Option<f64>,
    pub old: f64,
    pub new: f64,
}

impl Entry {
    pub fn change(&self) -> f64 {
        self.new - self.old
    }

    /// The change over |old|. ECSM fall crossings can precede the input
    /// threshold, so old can be negative and its magnitude keeps the sign of
    /// the change. None where old is zero.
    pub fn relative(&self) -> Option<f64> {
        (self.old != 0.0).then(|| self.change() / self.old.abs())
    }

    pub fn changed(&self) -> bool {
        self.change().abs() * 1e12 > ROUNDING_PS
    }
}

/// The entry of largest |change|; the first of equals.
pub fn largest(entries: &[Entry]) -> Option<&Entry> {
    entries.iter().fold(None, |largest: Option<&Entry>, e| match largest {
        Some(l) if l.change().abs() >= e.change().abs() => Some(l),
        _ => Some(e),
    })
}

/// Why two axes differ, or None where they are one.
fn axis_difference(name: &str, old: &[f64], new: &[f64]) -> Option<String> {
    if old.len() != new.len() {
        return Some(format!("{name} holds {} values in old and {} in new", old.len(), new.len()));
    }
    let k = old.iter().zip(new).position(|(a, b)| !same(*a, *b))?;
    Some(format!("{name} value {} is {} in old and {} in new", k + 1, old[k], new[k]))
}

fn grid_difference(old: [&[f64]; 2], new: [&[f64]; 2]) -> Option<String> {
    axis_difference("index_1", old[0], new[0]).or_else(|| axis_difference("index_2", old[1], new[1]))
}

/// Entry pairs of two tables, or why their grids differ.
pub fn table_entries(old: &Table, new: &Table) -> Result<Vec<Entry>, String> {
    if let Some(why) = grid_difference([&old.index_1, &old.index_2], [&new.index_1, &new.index_2]) {
        return Err(why);
    }
    let mut entries = Vec::new();
    for (i, slew) in old.index_1.iter().enumerate() {
        for (j, load) in old.index_2.iter().enumerate() {
            entries.push(Entry { slew: *slew, load: *load, level: None, old: old.values[i][j], new: new.values[i][j] });
        }
    }
    Ok(entries)
}

/// Crossing pairs matched by grid point and level index, or why the grids differ.
pub fn ecsm_entries(old: &EdgeEcsm, new: &EdgeEcsm) -> Result<Vec<Entry>, String> {
    let difference = grid_difference([&old.index_1, &old.index_2], [&new.index_1, &new.index_2])
        .or_else(|| axis_difference("index_3", &old.levels, &new.levels));
    if let Some(why) = difference {
        return Err(why);
    }
    let mut entries = Vec::new();
    for (i, slew) in old.index_1.iter().enumerate() {
        for (j, load) in old.index_2.iter().enumerate() {
            for (k, level) in old.levels.iter().enumerate() {
                let (old, new) = (old.times[i][j][k], new.times[i][j][k]);
                entries.push(Entry { slew: *slew, load: *load, level: Some(*level), old, new });
            }
        }
    }
    Ok(entries)
}

/// One figure of an edge in both libraries.
#[derive(Debug, Clone, PartialEq)]
pub enum Figure {
    Compared { largest: Entry, changed: usize, count: usize },
    /// neither library writes it
    Absent,
    /// no entry-by-entry change can be given
    Fault(String),
}

fn figure<T>(name: &str, old: Option<&T>, new: Option<&T>, entries: fn(&T, &T) -> Result<Vec<Entry>, String>) -> Figure {
    let (old, new) = match (old, new) {
        (None, None) => return Figure::Absent,
        (Some(_), None) => return Figure::Fault(format!("{name} only in old")),
        (None, Some(_)) => return Figure::Fault(format!("{name} only in new")),
        (Some(old), Some(new)) => (old, new),
    };
    match entries(old, new) {
        Err(why) => Figure::Fault(format!("{name} grids differ, {why}")),
        Ok(entries) => match largest(&entries) {
            Some(largest) => Figure::Compared {
                largest: largest.clone(),
                changed: entries.iter().filter(|e| e.changed()).count(),
                count: entries.len(),
            },
            None => Figure::Fault(format!("{name} holds no entry")),
        },
    }
}

#[derive(Debug, Clone)]
pub struct EdgeChange {
    pub key: EdgeKey,
    pub delay: Figure,
    pub transition: Figure,
    pub ecsm: Figure,
}

impl EdgeChange {
    fn figures(&self) -> [(&'static str, &Figure); 3] {
        [("delay", &self.delay), ("transition", &self.transition), ("ECSM", &self.ecsm)]
    }
}

/// Every edge of both libraries, and the edges of one only.
#[derive(Debug)]
pub struct Changes {
    pub edges: Vec<EdgeChange>,
    pub only_old: Vec<EdgeKey>,
    pub only_new: Vec<EdgeKey>,
}

impl Changes {
    pub fn faults(&self) -> usize {
        self.edges.iter().flat_map(|e| e.figures()).filter(|(_, f)| matches!(f, Figure::Fault(_))).count()
    }
}

pub fn compare(old: &Written, new: &Written) -> Result<Changes> {
    if !same(old.time_unit.si, new.time_unit.si) {
        bail!(
            "time_unit {} in {} against {} in {}: the libraries must agree",
            old.time_unit.text,
            old.origin,
            new.time_unit.text,
            new.origin
        );
    }
    let mut edges = Vec::new();
    let mut only_old = Vec::new();
    for (key, old_tables) in &old.edges {
        let Some(new_tables) = new.edges.get(key) else {
            only_old.push(key.clone());
            continue;
        };
        edges.push(EdgeChange {
            key: key.clone(),
            delay: figure(delay_table(key.edge), old_tables.delay.as_ref(), new_tables.delay.as_ref(), table_entries),
            transition: figure(transition_table(key.edge), old_tables.transition.as_ref(), new_tables.transition.as_ref(), table_entries),
            ecsm: figure("ecsm_waveform", old_tables.ecsm.as_ref(), new_tables.ecsm.as_ref(), ecsm_entries),
        });
    }
    let only_new = new.edges.keys().filter(|k| !old.edges.contains_key(*k)).cloned().collect();
    if edges.is_empty() {
        bail!("no edge is in both {} and {}", old.origin, new.origin);
    }
    Ok(Changes { edges, only_old, only_new })
}

// report

fn describe(name: &str, figure: &Figure) -> String {
    match figure {
        Figure::Absent => format!("{name} none"),
        Figure::Fault(why) => format!("{name} FAIL {why}"),
        Figure::Compared { largest, changed, count } => {
            let relative = match largest.relative() {
                Some(share) => format!("{:+.3} %", share * 100.0),
                None => "old 0".to_string(),
            };
            let level = largest.level.map(|v| format!(" level {v:.4} V")).unwrap_or_default();
            format!(
                "{name} {:+.3} ps ({relative}) at slew {} load {}{level}, {changed} of {count} changed",
                largest.change() * 1e12,
                largest.slew,
                largest.load
            )
        }
    }
}

pub fn edge_line(edge: &EdgeChange) -> String {
    let figures: Vec<String> = edge.figures().iter().map(|(name, figure)| describe(name, figure)).collect();
    format!("{}: {}", edge.key.label(), figures.join("; "))
}

pub fn render(changes: &Changes, old: &Written, new: &Written) -> String {
    let mut out = String::new();
    let _ = writeln!(out, "old        {}", old.origin);
    let _ = writeln!(out, "new        {}", new.origin);
    let _ = writeln!(out, "time_unit  {}", old.time_unit.text);
    let _ = writeln!(out, "change     new - old at the entry of largest |new - old|, in ps and in percent of |old|");
    let _ = writeln!(out, "changed    entries with |new - old| > {ROUNDING_PS} ps, beyond print rounding");
    let _ = writeln!(out);
    for edge in &changes.edges {
        let _ = writeln!(out, "{}", edge_line(edge));
    }
    for (side, keys) in [("old", &changes.only_old), ("new", &changes.only_new)] {
        for key in keys {
            let _ = writeln!(out, "only in {side}: {}", key.label());
        }
    }
    let _ = writeln!(out);
    let _ = writeln!(
        out,
        "{} edges in both, {} only in old, {} only in new; {} tables without an entry-by-entry change",
        changes.edges.len(),
        changes.only_old.len(),
        changes.only_new.len(),
        changes.faults()
    );
    out
}

/// `alcurve compare`: prints the change of every edge in both libraries, and
/// fails on a table that cannot be compared entry by entry.
pub fn command(old_path: &Path, new_path: &Path, report: Option<(&Path, &str)>) -> Result<()> {
    // a failed run leaves no report of an earlier one
    if let Some((path, _)) = report.filter(|(path, _)| path.exists()) {
        std::fs::remove_file(path).with_context(|| format!("{}: cannot remove", path.display()))?;
    }
    let old = Written::read(old_path)?;
    let new = Written::read(new_path)?;
    let changes = compare(&old, &new)?;
    let text = render(&changes, &old, &new);
    print!("{text}");
    if let Some((path, run)) = report {
        let command = format!("alcurve compare {} {}", old_path.display(), new_path.display());
        histo::write_report(path, &command, run, &text)?;
        println!("report in {}", path.display());
    }
    let faults = changes.faults();
    if faults > 0 {
        bail!("alcurve compare: {faults} tables whose grids differ or that one library lacks");
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/compare").join(name)
    }

    fn written(name: &str) -> Written {
        Written::read(&case(name)).unwrap()
    }

    /// One slew and two loads, in ps.
    fn table(values_ps: [f64; 2]) -> Table {
        Table { index_1: vec![0.01], index_2: vec![0.0005, 0.3], values: vec![values_ps.iter().map(|v| v * 1e-12).collect()] }
    }

    fn near(a: f64, b: f64) -> bool {
        (a - b).abs() < 1e-9
    }

    fn edge<'c>(changes: &'c Changes, related_pin: &str, edge: Sense) -> &'c EdgeChange {
        changes.edges.iter().find(|e| e.key.related_pin == related_pin && e.key.edge == edge).unwrap()
    }

    #[test]
    fn largest_change_in_either_order() {
        // 200 -> 203 ps and 100 -> 95 ps: -5 ps is the largest
        let last = table_entries(&table([200.0, 100.0]), &table([203.0, 95.0])).unwrap();
        let first = table_entries(&table([100.0, 200.0]), &table([95.0, 203.0])).unwrap();
        for (entries, load) in [(&last, 0.3), (&first, 0.0005)] {
            let largest = largest(entries).unwrap();
            assert!(near(largest.change() * 1e12, -5.0) && largest.load == load, "{largest:?}");
        }
        assert_eq!(largest(&[]), None);
    }

    #[test]
    fn hand_checked_delay_change() {
        // cell_rise at slew 0.01 load 0.0005: 200 ps to 203 ps
        let changes = compare(&written("old.lib"), &written("new.lib")).unwrap();
        let clock = edge(&changes, "CLK", Sense::Rise);
        let Figure::Compared { largest, changed, count } = &clock.delay else { panic!("{:?}", clock.delay) };
        assert!(near(largest.change() * 1e12, 3.0) && near(largest.relative().unwrap() * 100.0, 1.5), "{largest:?}");
        assert_eq!((largest.slew, largest.load, *changed, *count), (0.01, 0.0005, 2, 4));
        let line = edge_line(clock);
        assert!(line.starts_with("sky130_fd_sc_hd__dfrtp_4 CLK->Q rise (rising_edge): delay +3.000 ps (+1.500 %) at slew 0.01 load 0.0005, 2 of 4 changed; "), "{line}");
        assert!(line.contains("transition +0.000 ps (+0.000 %) at slew 0.01 load 0.0005, 0 of 4 changed"), "{line}");
        assert!(line.contains("ECSM +0.000 ps (+0.000 %) at slew 0.01 load 0.0005 level 0.3600 V, 0 of 12 changed"), "{line}");
        assert_eq!(changes.faults(), 0);
    }

    #[test]
    fn negative_crossing_is_taken_against_its_magnitude() {
        // -40 ps to -42 ps is 2 ps earlier: -5 % of |old|, where old itself would give +5 %
        let changes = compare(&written("old.lib"), &written("new.lib")).unwrap();
        let Figure::Compared { largest, changed, count } = &edge(&changes, "CLK", Sense::Fall).ecsm else { panic!() };
        assert!(near(largest.change() * 1e12, -2.0) && near(largest.relative().unwrap() * 100.0, -5.0), "{largest:?}");
        assert_eq!((largest.slew, largest.load, largest.level, *changed, *count), (1.5, 0.3, Some(1.44), 1, 12));
    }

    #[test]
    fn rounding_threshold() {
        let entry = |new_ps: f64| Entry { slew: 0.01, load: 0.0005, level: None, old: 200e-12, new: new_ps * 1e-12 };
        assert!(!entry(200.0004).changed() && !entry(199.9996).changed());
        assert!(entry(200.0006).changed() && entry(199.9994).changed());
        assert_eq!(entry(200.0).relative(), Some(0.0));
        assert_eq!(Entry { old: 0.0, ..entry(1.0) }.relative(), None);
    }

    #[test]
    fn when_keeps_edges_apart() {
        let changes = compare(&written("old.lib"), &written("new.lib")).unwrap();
        assert_eq!(changes.edges.len(), 2);
        let label = |keys: &[EdgeKey]| keys.iter().map(EdgeKey::label).collect::<Vec<_>>();
        assert_eq!(label(&changes.only_old), ["sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall (clear, when \"CLK\")"]);
        assert_eq!(label(&changes.only_new), ["sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall (clear, when \"!CLK\")"]);
    }

    #[test]
    fn grids_that_differ_fail() {
        let changes = compare(&written("old.lib"), &written("grid.lib")).unwrap();
        assert_eq!(changes.faults(), 1);
        let line = edge_line(edge(&changes, "CLK", Sense::Rise));
        assert!(line.contains("delay FAIL cell_rise grids differ, index_2 value 2 is 0.3 in old and 0.31 in new"), "{line}");

        // a third load, and a level of its own
        let mut wider = table([200.0, 100.0]);
        wider.index_2.push(0.5);
        wider.values[0].push(1e-10);
        assert!(table_entries(&table([200.0, 100.0]), &wider).unwrap_err().contains("index_2 holds 2 values in old and 3 in new"));
        let old = written("old.lib");
        let mut ecsm = old.edges.values().next().unwrap().ecsm.clone().unwrap();
        let shifted = EdgeEcsm { levels: vec![0.36, 0.9, 1.45], ..ecsm.clone() };
        assert!(ecsm_entries(&ecsm, &shifted).unwrap_err().contains("index_3 value 3"));

        // rounding noise keeps the grids one, a hundred times more does not
        let written_ecsm = old.edges.values().next().unwrap().ecsm.clone().unwrap();
        let mut noise = written_ecsm.clone();
        noise.index_2[1] *= 1.0 + 1e-13;
        assert!(ecsm_entries(&written_ecsm, &noise).is_ok());
        ecsm.index_2[1] *= 1.0 + 1e-11;
        assert!(ecsm_entries(&written_ecsm, &ecsm).unwrap_err().contains("index_2 value 2"));

        let error = command(&case("old.lib"), &case("grid.lib"), None).unwrap_err().to_string();
        assert!(error.contains("1 tables"), "{error}");
    }

    #[test]
    fn missing_garbled_or_short_inputs_fail() {
        let error = format!("{:#}", Written::read(&case("absent.lib")).unwrap_err());
        assert!(error.contains("absent.lib: cannot read"), "{error}");
        assert!(command(&case("old.lib"), &case("absent.lib"), None).is_err());

        let text = std::fs::read_to_string(case("old.lib")).unwrap();
        let error = format!("{:#}", Written::from_text(&text.replace("time_unit : \"1ns\";", "time_unit \"1ns\";"), "garbled.lib").unwrap_err());
        assert!(error.starts_with("garbled.lib: line 3:"), "{error}");

        let short = text.replacen("values (\"0.2, 0.3\"", "values (\"0.2\"", 1);
        let error = format!("{:#}", Written::from_text(&short, "short.lib").unwrap_err());
        assert!(error.contains("short.lib line 7: sky130_fd_sc_hd__dfrtp_4 pin Q cell_rise: values row 1 holds 1 values for 2 loads"), "{error}");

        let short = text.replacen("values (\"0.15, 0.2, 0.25\")", "values (\"0.15, 0.2\")", 1);
        assert!(Written::from_text(&short, "short.lib").is_err());

        let picoseconds = Written::from_text(&text.replace("\"1ns\"", "\"1ps\""), "ps.lib").unwrap();
        let error = compare(&written("old.lib"), &picoseconds).unwrap_err().to_string();
        assert!(error.contains("time_unit 1ns") && error.contains("1ps in ps.lib"), "{error}");
    }

    #[test]
    fn report_carries_the_run() {
        let folder = std::env::temp_dir().join(format!("alcurve_compare_{}", std::process::id()));
        let path = folder.join("compare.md");
        command(&case("old.lib"), &case("new.lib"), Some((&path, "case 1"))).unwrap();
        let written = std::fs::read_to_string(&path).unwrap();
        let (first, rest) = written.split_once('\n').unwrap();
        assert!(first.contains("alcurve compare") && first.contains("case 1"), "{first}");
        assert!(rest.contains("2 edges in both, 1 only in old, 1 only in new; 0 tables"), "{rest}");

        // a run that fails leaves no report behind
        assert!(command(&case("old.lib"), &case("absent.lib"), Some((&path, "case 2"))).is_err());
        assert!(!path.exists());
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
