// ---------------------------------------------------------------------------
// assemble.rs: the library from raw results and the pending list
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

use crate::data::cells::CellDesc;
use crate::data::header::Header;
use crate::data::model::{Cell, Library};
use crate::data::raw::RawCell;
use crate::library::tables;
use crate::project::{self, PendingRow};

/// Every arc and edge of the cell descriptions, written or left out by name.
/// A pending arc row that names no arc, a cell left with no arc, or an arc
/// that is neither written nor listed is an error.
pub fn library(
    header: &Header,
    corner: &str,
    cells: &[CellDesc],
    pending: &[PendingRow],
    raw: &dyn Fn(&CellDesc) -> Result<RawCell>,
    area: &dyn Fn(&CellDesc) -> Result<f64>,
) -> Result<Library> {
    for row in pending.iter().filter(|r| r.key.starts_with("arc:")) {
        let known = cells.iter().any(|c| {
            c.arcs
                .iter()
                .any(|a| a.edges.iter().any(|e| row.key == project::arc_key(&c.cell, &a.name(), e.out.name())))
        });
        if !known {
            bail!("signoff/pending: '{}' names no arc and edge of cells/*.toml", row.key);
        }
    }
    let listed = |key: &str| pending.iter().any(|r| r.key == key);

    let mut library = Library { name: format!("alcurve_{corner}"), cells: Vec::new() };
    for desc in cells {
        if listed(&project::cell_key(&desc.cell, corner)) {
            eprintln!("{}: left out, listed in signoff/pending", desc.cell);
            continue;
        }
        for arc in &desc.arcs {
            for edge in arc.edges.iter().filter(|e| listed(&project::arc_key(&desc.cell, &arc.name(), e.out.name()))) {
                eprintln!("{} {} {}: left out, listed in signoff/pending", desc.cell, arc.name(), edge.out.name());
            }
        }
        let raw = raw(desc)?;
        let left_out = |arc: &str, edge: &str| listed(&project::arc_key(&desc.cell, arc, edge));
        let leakage = crate::library::power::leakage_lookup(&raw);
        let cell = tables::cell(header, desc, &raw, area(desc)?, &left_out, &leakage)?;
        check_written(desc, &cell, &left_out)?;
        library.cells.push(cell);
    }
    Ok(library)
}

/// Each edge is written exactly when it is not listed.
fn check_written(desc: &CellDesc, cell: &Cell, left_out: &dyn Fn(&str, &str) -> bool) -> Result<()> {
    let mut written_any = false;
    for arc in &desc.arcs {
        let timing = cell
            .pins
            .iter()
            .filter(|p| p.name == arc.pin)
            .flat_map(|p| p.timing.iter())
            .find(|t| t.related_pin == arc.related_pin && t.when == arc.when);
        for edge in &arc.edges {
            let written = timing.is_some_and(|t| match edge.out.name() {
                "rise" => t.cell_rise.is_some() && t.rise_transition.is_some(),
                _ => t.cell_fall.is_some() && t.fall_transition.is_some(),
            });
            let listed = left_out(&arc.name(), edge.out.name());
            if written && listed {
                bail!("{} {} {}: listed in signoff/pending and written", desc.cell, arc.name(), edge.out.name());
            }
            if !written && !listed {
                bail!("{} {} {}: neither written nor listed in signoff/pending", desc.cell, arc.name(), edge.out.name());
            }
            written_any |= written;
        }
    }
    if !written_any {
        bail!("{}: no arc left to write", desc.cell);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use std::collections::BTreeMap;
    use std::path::Path;

    use super::*;
    use crate::data::ladder;
    use crate::data::raw::{EdgeResult, InputEnergy, InputEvent, LeakageState, OutputLevels, PinCap, Point};

    fn case(name: &str) -> std::path::PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn setup() -> (Header, Vec<CellDesc>) {
        let header = Header::from_file(&case("header_kit_like.lib")).unwrap();
        let cell = CellDesc::from_file(&case("ideal_and.toml")).unwrap();
        (header, vec![cell])
    }

    fn edge(name: &str, count: usize) -> EdgeResult {
        let rise = name == "rise";
        let points = (0..4)
            .map(|k| Point {
                slew: [0.05, 0.05, 0.2, 0.2][k],
                load: [0.01, 0.05, 0.01, 0.05][k],
                tpre: 1e-9,
                t1: 5e-9,
                tin: 1.05e-9,
                crossings: (0..count)
                    .map(|n| if rise { 1e-11 * (n + 1) as f64 } else { 1e-11 * (count - n) as f64 })
                    .collect(),
                supply_charge: 1e-14,
                output_end: if rise { 1.8 } else { 0.0 },
                window_end: 3e-9,
                outputs: vec![OutputLevels {
                    pin: "Y".into(),
                    before: if rise { 0.0 } else { 1.8 },
                    end: if rise { 1.8 } else { 0.0 },
                    window_end: if rise { 1.782 } else { 0.018 },
                }],
                ..Default::default()
            })
            .collect();
        EdgeResult {
            arc: "Y-A".into(),
            pin: "Y".into(),
            related_pin: "A".into(),
            edge: name.into(),
            index_1: vec![0.05, 0.2],
            index_2: vec![0.01, 0.05],
            points,
            side_states: None,
        }
    }

    fn raw(header: &Header, edges: &[&str]) -> RawCell {
        let levels = ladder::fractions(header);
        let count = levels.len();
        RawCell {
            key: String::new(),
            cell: "ideal_and".into(),
            corner: "tt".into(),
            vdd: 1.8,
            levels,
            edges: edges.iter().map(|e| edge(e, count)).collect(),
            pincaps: ["A", "B"]
                .iter()
                .map(|p| PinCap { pin: p.to_string(), state: 0, rise: 1e-15, fall: 1.1e-15, phases: Vec::new() })
                .collect(),
            input_energies: ["A", "B"]
                .iter()
                .map(|p| InputEnergy {
                    pin: p.to_string(),
                    state: 0,
                    phases: vec![BTreeMap::from([("A".to_string(), 0), ("B".to_string(), 0)])],
                    outputs: BTreeMap::from([("Y".to_string(), 0.0)]),
                    events: [0.05, 0.2]
                        .iter()
                        .map(|slew| InputEvent { slew: *slew, rise_charge: 1e-15, fall_charge: 2e-15, rise_window: 1e-9, fall_window: 1e-9, ..Default::default() })
                        .collect(),
                })
                .collect(),
            leakage: vec![LeakageState {
                when: "!A&!B&!Y".into(),
                inputs: Default::default(),
                outputs: Default::default(),
                phases: Vec::new(),
                vpwr: 1e-11,
                vpb: 1e-12,
                runs: 1,
            }],
        }
    }

    fn row(key: &str) -> PendingRow {
        PendingRow { key: key.into(), reason: "misses".into() }
    }

    fn run(pending: &[PendingRow], edges: &[&str]) -> Result<Library> {
        let (header, cells) = setup();
        let raw_cell = raw(&header, edges);
        library(&header, "tt", &cells, pending, &|_| Ok(raw_cell.clone()), &|_| Ok(2.5))
    }

    fn timing(library: &Library) -> &crate::data::model::Timing {
        &library.cells[0].pins.iter().find(|p| p.name == "Y").unwrap().timing[0]
    }

    #[test]
    fn every_edge_written_when_nothing_is_listed() {
        let library = run(&[], &["rise", "fall"]).unwrap();
        let timing = timing(&library);
        assert!(timing.cell_rise.is_some() && timing.cell_fall.is_some());
        assert_eq!(timing.ecsm_rise.len(), 4);
    }

    #[test]
    fn a_listed_edge_is_left_out() {
        let library = run(&[row("arc:ideal_and/Y-A/rise")], &["rise", "fall"]).unwrap();
        let timing = timing(&library);
        assert!(timing.cell_rise.is_none() && timing.rise_transition.is_none() && timing.ecsm_rise.is_empty());
        assert!(timing.cell_fall.is_some());
    }

    #[test]
    fn a_cell_with_every_edge_listed_fails() {
        let pending = [row("arc:ideal_and/Y-A/rise"), row("arc:ideal_and/Y-A/fall")];
        let error = run(&pending, &["rise", "fall"]).unwrap_err().to_string();
        assert!(error.contains("no arc left"), "{error}");
    }

    #[test]
    fn a_row_naming_no_arc_fails() {
        let error = run(&[row("arc:ideal_and/Y-B/rise")], &["rise", "fall"]).unwrap_err().to_string();
        assert!(error.contains("names no arc"), "{error}");
    }

    #[test]
    fn an_edge_neither_written_nor_listed_fails() {
        let error = format!("{:#}", run(&[], &["rise"]).unwrap_err());
        assert!(error.contains("Y-A fall: no raw results"), "{error}");
    }

    #[test]
    fn a_missing_table_is_neither_written_nor_listed() {
        let (header, cells) = setup();
        let raw_cell = raw(&header, &["rise", "fall"]);
        let mut cell = tables::cell(&header, &cells[0], &raw_cell, 2.5, &|_, _| false, &|_| Ok(0.0)).unwrap();
        let output = cell.pins.iter_mut().find(|p| p.name == "Y").unwrap();
        output.timing[0].fall_transition = None;
        let error = check_written(&cells[0], &cell, &|_, _| false).unwrap_err().to_string();
        assert!(error.contains("Y-A fall: neither written nor listed"), "{error}");
    }

    #[test]
    fn a_listed_cell_is_left_out() {
        let library = run(&[row("alcurve:liberty:ideal_and/tt/present")], &[]).unwrap();
        assert!(library.cells.is_empty());
    }

    #[test]
    fn a_listed_edge_that_is_written_fails() {
        let (header, cells) = setup();
        let raw_cell = raw(&header, &["rise", "fall"]);
        let cell = tables::cell(&header, &cells[0], &raw_cell, 2.5, &|_, _| false, &|_| Ok(0.0)).unwrap();
        let error = check_written(&cells[0], &cell, &|_, edge| edge == "rise").unwrap_err().to_string();
        assert!(error.contains("listed in signoff/pending and written"), "{error}");
    }

    #[test]
    fn tables_read_the_threshold_crossings() {
        // crossings 10 ps a level: 50 % and 20-80 % from the ladder positions
        let (header, _) = setup();
        let raw_cell = raw(&header, &["rise", "fall"]);
        let levels = &raw_cell.levels;
        let half = ladder::position(levels, 0.5).unwrap();
        let low = ladder::position(levels, 0.2).unwrap();
        let high = ladder::position(levels, 0.8).unwrap();
        let rise = tables::edge_tables(&header, &raw_cell, &raw_cell.edges[0]).unwrap();
        assert!((rise.delay.values[1][1] - 0.01 * (half + 1) as f64).abs() < 1e-12);
        assert!((rise.transition.values[0][1] - 0.01 * (high - low) as f64).abs() < 1e-12);
        let fall = tables::edge_tables(&header, &raw_cell, &raw_cell.edges[1]).unwrap();
        let count = levels.len();
        assert!((fall.delay.values[0][0] - 0.01 * (count - half) as f64).abs() < 1e-12);
        assert!((fall.transition.values[1][0] - 0.01 * (high - low) as f64).abs() < 1e-12);
    }
}
