// ---------------------------------------------------------------------------
// step.rs: numerical error by a second run at half TMAX
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::data::axis::same;
use crate::data::header::ArcGrid;
use crate::data::raw::{EdgeResult, Point, RawCell};
use crate::proofs::ecsm::Comparison;
use crate::proofs::playback::{self, Row};

/// TMAX of the second run, as a share of the first's.
pub const TMAX_SCALE: f64 = 0.5;

/// The two runs may differ by this share of the unseen-point bound.
pub const SHARE_OF_BOUND: f64 = 0.1;

/// Largest share passed: TMAX may grow only while its error stays within half of that allowance.
pub const SHARE_LIMIT: f64 = 0.5;

/// Cells run when none is named, every arc of each: together they hold the
/// flop, clear, latch D, latch enable, clock-gate and combinational classes.
pub const SAMPLE: [&str; 4] = ["sky130_fd_sc_hd__dfrtp_4", "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_1", "sky130_fd_sc_hd__xor2_1"];

// ---------------------------------------------------------------------------
// points and levels
// ---------------------------------------------------------------------------

/// The fastest and the slowest point of each arc's grid: first slew and
/// load, last slew and load.
pub fn extreme_points(arcs: &[(String, ArcGrid)]) -> BTreeMap<String, Vec<(f64, f64)>> {
    arcs.iter()
        .map(|(name, grid)| {
            let fastest = (grid.index_1[0], grid.index_2[0]);
            let slowest = (grid.index_1[grid.index_1.len() - 1], grid.index_2[grid.index_2.len() - 1]);
            (name.clone(), vec![fastest, slowest])
        })
        .collect()
}

/// The levels (volts) that both runs of a cell hold, from the grid run's raw
/// results: the whole ladder with ECSM, the header's thresholds without.
pub fn levels(grid: &RawCell, half: &RawCell) -> Result<Vec<f64>> {
    if grid.levels.is_empty() {
        bail!("{}: no levels in the raw results", grid.cell);
    }
    let matched = grid.levels.len() == half.levels.len() && grid.levels.iter().zip(&half.levels).all(|(a, b)| (a - b).abs() < 1e-9);
    if !matched || !same(grid.vdd, half.vdd) {
        bail!("{}: the raw results hold levels {:?} at {} V, the half-step run {:?} at {} V", grid.cell, grid.levels, grid.vdd, half.levels, half.vdd);
    }
    Ok(grid.levels.iter().map(|f| f * grid.vdd).collect())
}

// ---------------------------------------------------------------------------
// comparison
// ---------------------------------------------------------------------------

fn point<'a>(result: &'a EdgeResult, slew: f64, load: f64, run: &str) -> Result<&'a Point> {
    result
        .points
        .iter()
        .find(|p| same(p.slew, slew) && same(p.load, load))
        .with_context(|| format!("{} {} slew {slew} load {load}: not a point of the {run}", result.arc, result.edge))
}

/// Every level at every listed point, the half-step run as the reference and
/// the grid run as the figure judged.
pub fn compare(grid: &EdgeResult, half: &EdgeResult, points: &[(f64, f64)], volts: &[f64]) -> Result<Vec<Comparison>> {
    if points.is_empty() {
        bail!("{} {}: no point to compare", half.arc, half.edge);
    }
    let mut comparisons = Vec::new();
    for (slew, load) in points {
        let run = point(grid, *slew, *load, "grid run")?;
        let fine = point(half, *slew, *load, "half-step run")?;
        if run.crossings.len() != volts.len() || fine.crossings.len() != volts.len() {
            bail!(
                "{} {} slew {slew} load {load}: {} and {} crossings for {} levels",
                grid.arc,
                grid.edge,
                run.crossings.len(),
                fine.crossings.len(),
                volts.len()
            );
        }
        for ((model, reference), level) in run.crossings.iter().zip(&fine.crossings).zip(volts) {
            if !model.is_finite() || !reference.is_finite() {
                bail!("{} {} slew {slew} load {load} level {level:.4} V: no crossing time", grid.arc, grid.edge);
            }
            comparisons.push(Comparison { slew: *slew, load: *load, level: *level, reference: *reference, model: *model });
        }
    }
    Ok(comparisons)
}

/// Error over a tenth of the unseen-point bound.
pub fn share(comparison: &Comparison) -> f64 {
    comparison.ratio() / SHARE_OF_BOUND
}

pub fn passes(share: f64) -> bool {
    share <= SHARE_LIMIT
}

/// The comparison of largest share, and that share.
pub fn worst(comparisons: &[Comparison]) -> Result<(Comparison, f64)> {
    let mut found: Option<(Comparison, f64)> = None;
    for comparison in comparisons {
        let share = share(comparison);
        if found.as_ref().is_none_or(|(_, most)| share > *most) {
            found = Some((comparison.clone(), share));
        }
    }
    found.context("no comparison")
}

/// Each listed edge of a cell's grid results with its half-step results;
/// an edge missing from either fails.
pub fn pairs<'a>(grid: &'a RawCell, half: &'a RawCell, edges: &[(String, String)]) -> Result<Vec<(&'a EdgeResult, &'a EdgeResult)>> {
    let find = |raw: &'a RawCell, arc: &str, edge: &str, run: &str| {
        raw.edges
            .iter()
            .find(|e| e.arc == arc && e.edge == edge)
            .with_context(|| format!("{} {arc} {edge}: no {run} results", grid.cell))
    };
    edges
        .iter()
        .map(|(arc, edge)| Ok((find(grid, arc, edge, "grid")?, find(half, arc, edge, "half-step")?)))
        .collect()
}

/// One edge's worst comparison: where, both times and the share.
pub fn line(cell: &str, edge: &EdgeResult, comparison: &Comparison, share: f64) -> String {
    format!(
        "{cell} {} {}->{} {}: slew {} load {} level {:.4} V, {:.3} ps at TMAX and {:.3} ps at half TMAX, share {:.3}",
        edge.arc,
        edge.related_pin,
        edge.pin,
        edge.edge,
        comparison.slew,
        comparison.load,
        comparison.level,
        comparison.model * 1e12,
        comparison.reference * 1e12,
        share
    )
}

// ---------------------------------------------------------------------------
// playback
// ---------------------------------------------------------------------------

/// A playback row's move at half its step over a tenth of the playback
/// bound, the larger of the transistor path's and the played-back path's.
pub fn playback_share(run: &Row, half: &Row) -> f64 {
    let allowance = |reference: f64| SHARE_OF_BOUND * playback::BOUND_SHARE * reference.abs();
    let transistor = (run.transistor - half.transistor).abs() / allowance(half.transistor);
    let played = (run.playback - half.playback).abs() / allowance(half.playback);
    transistor.max(played)
}

/// Every half-step row against the playback run's row at its cell, arc,
/// edge and point; the worst of each edge, in the order the edges first
/// appear. A row the run lacks fails.
pub fn playback_worst<'a>(run: &'a [Row], half: &'a [Row]) -> Result<Vec<(&'a Row, &'a Row, f64)>> {
    if half.is_empty() {
        bail!("no half-step playback row");
    }
    let mut worst: Vec<(&Row, &Row, f64)> = Vec::new();
    for fine in half {
        let row = run
            .iter()
            .find(|r| r.edge_name() == fine.edge_name() && same(r.slew, fine.slew) && same(r.load, fine.load))
            .with_context(|| format!("{} slew {} load {}: not a row of the playback run", fine.edge_name(), fine.slew, fine.load))?;
        let share = playback_share(row, fine);
        match worst.iter_mut().find(|(_, w, _)| w.edge_name() == fine.edge_name()) {
            Some(entry) if share > entry.2 => *entry = (row, fine, share),
            Some(_) => {}
            None => worst.push((row, fine, share)),
        }
    }
    Ok(worst)
}

/// One playback edge's worst move: where, both path delays and the share.
pub fn playback_line(run: &Row, half: &Row, share: f64) -> String {
    format!(
        "{} playback: slew {} load {}, path {:.3} and {:.3} ps transistor, {:.3} and {:.3} ps played back at the playback step and half of it, share {:.3}",
        half.edge_name(),
        half.slew,
        half.load,
        run.transistor * 1e12,
        half.transistor * 1e12,
        run.playback * 1e12,
        half.playback * 1e12,
        share
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::cells::CellDesc;
    use crate::data::classes::{self, ArcClass};

    const FASTEST: (f64, f64) = (0.01, 0.0005);
    const SLOWEST: (f64, f64) = (1.5, 0.5);

    fn result(points: &[((f64, f64), Vec<f64>)]) -> EdgeResult {
        EdgeResult {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.01, 1.5],
            index_2: vec![0.0005, 0.5],
            points: points
                .iter()
                .map(|((slew, load), crossings)| Point { slew: *slew, load: *load, crossings: crossings.clone(), ..Default::default() })
                .collect(),
            side_states: None,
        }
    }

    fn shares(grid: &EdgeResult, half: &EdgeResult) -> Vec<f64> {
        compare(grid, half, &[FASTEST, SLOWEST], &[0.18, 1.62]).unwrap().iter().map(share).collect()
    }

    #[test]
    fn half_of_a_tenth_of_the_bound_is_the_limit() {
        // 400 ps: a tenth of the bound 2 ps, the limit 1 ps; 30 ps: 0.2 ps and 0.1 ps
        let half = result(&[(FASTEST, vec![30e-12, 400e-12]), (SLOWEST, vec![30e-12, 400e-12])]);
        let under = result(&[(FASTEST, vec![30.099e-12, 400e-12]), (SLOWEST, vec![30e-12, 400.999e-12])]);
        assert!(shares(&under, &half).iter().all(|s| passes(*s)), "{:?}", shares(&under, &half));

        let past = result(&[(FASTEST, vec![30.101e-12, 400e-12]), (SLOWEST, vec![30e-12, 398.999e-12])]);
        let misses: Vec<f64> = shares(&past, &half).into_iter().filter(|s| !passes(*s)).collect();
        assert_eq!(misses.len(), 2, "{misses:?}");
        assert!(misses.iter().all(|s| *s < 0.51), "{misses:?}");
    }

    use crate::proofs::playback::sample_row as playback_row;

    #[test]
    fn half_of_a_tenth_of_the_playback_bound_is_the_limit() {
        // 400 ps: the playback bound 40 ps, a tenth 4 ps, the limit 2 ps
        let half = [playback_row("rise", 0.01, 400.0, 410.0)];
        let under = [playback_row("rise", 0.01, 401.99, 410.0)];
        let past = [playback_row("rise", 0.01, 400.0, 412.06)];
        let found = playback_worst(&under, &half).unwrap();
        assert!(passes(found[0].2), "{}", found[0].2);
        let found = playback_worst(&past, &half).unwrap();
        assert!(!passes(found[0].2) && found[0].2 < 0.51, "{}", found[0].2);
    }

    #[test]
    fn the_worst_playback_row_in_either_order() {
        let run = [playback_row("rise", 0.01, 400.0, 400.0), playback_row("rise", 1.5, 800.0, 800.0), playback_row("fall", 0.01, 300.0, 300.0)];
        let half = vec![playback_row("rise", 0.01, 400.4, 400.0), playback_row("rise", 1.5, 801.0, 800.0), playback_row("fall", 0.01, 300.0, 300.6)];
        for rows in [half.clone(), half.iter().rev().cloned().collect::<Vec<_>>()] {
            let found = playback_worst(&run, &rows).unwrap();
            assert_eq!(found.len(), 2);
            let rise = found.iter().find(|(_, h, _)| h.edge == "rise").unwrap();
            assert_eq!(rise.1.slew, 1.5);
            assert!((rise.2 - 1.0 / 8.01).abs() < 1e-9, "{}", rise.2);
            let fall = found.iter().find(|(_, h, _)| h.edge == "fall").unwrap();
            assert!((fall.2 - 0.6 / 3.006).abs() < 1e-9, "{}", fall.2);
        }
    }

    #[test]
    fn a_playback_row_missing_from_the_run_fails() {
        let run = [playback_row("rise", 0.01, 400.0, 400.0)];
        assert!(playback_worst(&run, &[playback_row("rise", 1.5, 400.0, 400.0)]).is_err());
        assert!(playback_worst(&run, &[playback_row("fall", 0.01, 400.0, 400.0)]).is_err());
        assert!(playback_worst(&run, &[]).is_err());
    }

    #[test]
    fn the_worst_is_found_in_either_order() {
        let grid = result(&[(FASTEST, vec![30e-12]), (SLOWEST, vec![400e-12])]);
        let half = result(&[(SLOWEST, vec![400.5e-12]), (FASTEST, vec![30.06e-12])]);
        let comparisons = compare(&grid, &half, &[FASTEST, SLOWEST], &[0.9]).unwrap();
        let (found, most) = worst(&comparisons).unwrap();
        assert_eq!((found.slew, found.load), FASTEST);
        assert!((most - 0.3).abs() < 1e-6, "{most}");
        let reversed: Vec<Comparison> = comparisons.into_iter().rev().collect();
        assert_eq!((worst(&reversed).unwrap().0.slew, worst(&reversed).unwrap().0.load), FASTEST);
        assert!(worst(&[]).is_err());
    }

    #[test]
    fn missing_points_or_levels_fail() {
        let both = [FASTEST, SLOWEST];
        let volts = [0.18, 1.62];
        let grid = result(&[(FASTEST, vec![30e-12, 400e-12]), (SLOWEST, vec![50e-12, 900e-12])]);
        assert!(compare(&grid, &grid, &both, &volts).is_ok());
        assert!(compare(&grid, &result(&[(SLOWEST, vec![50e-12, 900e-12])]), &both, &volts).is_err());
        assert!(compare(&result(&[(FASTEST, vec![30e-12, 400e-12])]), &grid, &both, &volts).is_err());
        assert!(compare(&grid, &result(&[(FASTEST, vec![30e-12]), (SLOWEST, vec![50e-12])]), &both, &volts).is_err());
        assert!(compare(&grid, &result(&[(FASTEST, vec![30e-12, f64::NAN]), (SLOWEST, vec![50e-12, 900e-12])]), &both, &volts).is_err());
        assert!(compare(&grid, &grid, &both, &volts[..1]).is_err());
        assert!(compare(&grid, &grid, &[], &volts).is_err());

        let raw = RawCell { cell: "c".into(), vdd: 1.8, levels: vec![0.1, 0.9], edges: vec![grid.clone()], ..Default::default() };
        let edges = [("Q-CLK".to_string(), "rise".to_string())];
        assert!(pairs(&raw, &raw, &edges).is_ok());
        assert!(pairs(&raw, &RawCell { edges: Vec::new(), ..raw.clone() }, &edges).is_err());
        assert!(pairs(&raw, &raw, &[("Q-CLK".to_string(), "fall".to_string())]).is_err());
        assert!(levels(&raw, &raw).is_ok());
        assert!(levels(&raw, &RawCell { levels: vec![0.1, 0.5, 0.9], ..raw.clone() }).is_err());
        assert!(levels(&RawCell { levels: Vec::new(), ..raw.clone() }, &RawCell { levels: Vec::new(), ..raw.clone() }).is_err());
    }

    #[test]
    fn the_extremes_are_the_first_and_last_corners() {
        let grid = ArcGrid { cell: "c".into(), pin: "Q".into(), related_pin: "CLK".into(), when: None, index_1: vec![0.01, 0.1, 1.5], index_2: vec![0.0005, 0.5] };
        let points = extreme_points(&[("Q-CLK".into(), grid)]);
        assert_eq!(points["Q-CLK"], [FASTEST, SLOWEST]);
    }

    #[test]
    fn the_sample_holds_each_class() {
        let mut found = Vec::new();
        for name in SAMPLE {
            let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{name}.toml"));
            let cell = CellDesc::from_file(&path).unwrap();
            let other = cell.statetable.as_ref().map(|_| "statetable");
            let kind = classes::kind(cell.ff.is_some(), cell.latch.is_some(), cell.clock_gating_integrated_cell.is_some(), other).unwrap();
            for arc in &cell.arcs {
                found.push(classes::class_of(kind, &arc.timing_type).unwrap_or_else(|| panic!("{name} {}: no class", arc.name())));
            }
        }
        found.sort();
        found.dedup();
        let six: Vec<ArcClass> = classes::CLASSES.into_iter().filter(|c| *c != ArcClass::Path).collect();
        assert_eq!(found, six);
    }
}
