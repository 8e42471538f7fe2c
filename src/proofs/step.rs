// ---------------------------------------------------------------------------
// step.rs: numerical error by a second run at half TMAX
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::data::axis::same;
use crate::data::raw::{EdgeResult, RawCell};
use crate::liberty::header::ArcGrid;
use crate::proofs::ecsm::Comparison;

/// TMAX of the second run, as a share of the first's.
pub const TMAX_SCALE: f64 = 0.5;

/// The two runs may differ by this share of the unseen-point bound.
pub const SHARE_OF_BOUND: f64 = 0.1;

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

/// Every level (volts) of every point of the half-step run against the grid
/// run at the same point: the half-step run is the reference.
pub fn compare(grid: &EdgeResult, half: &EdgeResult, volts: &[f64]) -> Result<Vec<Comparison>> {
    if half.points.is_empty() {
        bail!("{} {}: no half-step point", half.arc, half.edge);
    }
    let mut comparisons = Vec::new();
    for point in &half.points {
        let run = grid
            .points
            .iter()
            .find(|p| same(p.slew, point.slew) && same(p.load, point.load))
            .with_context(|| format!("{} {} slew {} load {}: not a point of the grid run", grid.arc, grid.edge, point.slew, point.load))?;
        if run.crossings.len() != point.crossings.len() || point.crossings.len() != volts.len() {
            bail!("{} {} slew {} load {}: level counts differ", grid.arc, grid.edge, point.slew, point.load);
        }
        for ((model, reference), level) in run.crossings.iter().zip(&point.crossings).zip(volts) {
            comparisons.push(Comparison { slew: point.slew, load: point.load, level: *level, reference: *reference, model: *model });
        }
    }
    Ok(comparisons)
}

/// The half-step results of a cell against its grid results, edge by edge.
pub fn pairs<'a>(raw: &'a RawCell, half: &'a RawCell) -> Result<Vec<(&'a EdgeResult, &'a EdgeResult)>> {
    half.edges
        .iter()
        .map(|h| {
            let g = raw
                .edges
                .iter()
                .find(|e| e.arc == h.arc && e.edge == h.edge)
                .with_context(|| format!("{} {} {}: no grid results", raw.cell, h.arc, h.edge))?;
            Ok((g, h))
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::raw::Point;

    fn result(points: &[(f64, f64, Vec<f64>)]) -> EdgeResult {
        EdgeResult {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.01, 1.5],
            index_2: vec![0.0005, 0.5],
            points: points
                .iter()
                .map(|(slew, load, crossings)| Point {
                    slew: *slew,
                    load: *load,
                    tpre: 0.0,
                    t1: 1e-9,
                    tin: 0.0,
                    crossings: crossings.clone(),
                    supply_charge: 0.0,
                    output_end: 1.8,
                    ..Default::default()
                })
                .collect(),
            side_states: None,
        }
    }

    #[test]
    fn a_tenth_of_the_bound_is_the_limit() {
        // 400 ps: bound 20 ps, a tenth 2 ps; 30 ps: bound 2 ps, a tenth 0.2 ps
        let grid = result(&[(0.01, 0.0005, vec![30e-12, 400e-12]), (1.5, 0.5, vec![30e-12, 401.99e-12])]);
        let half = result(&[(0.01, 0.0005, vec![30.199e-12, 400e-12]), (1.5, 0.5, vec![30e-12, 400e-12])]);
        let comparisons = compare(&grid, &half, &[0.18, 1.62]).unwrap();
        assert!(comparisons.iter().all(|c| c.ratio() / SHARE_OF_BOUND < 1.0));

        let past = result(&[(0.01, 0.0005, vec![30.201e-12, 400e-12]), (1.5, 0.5, vec![30e-12, 397.9e-12])]);
        let ratios: Vec<f64> = compare(&grid, &past, &[0.18, 1.62]).unwrap().iter().map(|c| c.ratio() / SHARE_OF_BOUND).collect();
        assert_eq!(ratios.iter().filter(|r| **r > 1.0).count(), 2, "{ratios:?}");
    }

    #[test]
    fn the_worst_is_found_in_either_order() {
        let grid = result(&[(0.01, 0.0005, vec![30e-12]), (1.5, 0.5, vec![400e-12])]);
        let half = result(&[(1.5, 0.5, vec![400.5e-12]), (0.01, 0.0005, vec![30.1e-12])]);
        let comparisons = compare(&grid, &half, &[0.9]).unwrap();
        let worst = crate::proofs::ecsm::worst(&comparisons).unwrap();
        assert_eq!((worst.slew, worst.load), (0.01, 0.0005));
        let reversed: Vec<Comparison> = comparisons.into_iter().rev().collect();
        assert_eq!(crate::proofs::ecsm::worst(&reversed).unwrap().slew, 0.01);
    }

    #[test]
    fn missing_points_or_levels_fail() {
        let grid = result(&[(0.01, 0.0005, vec![30e-12, 400e-12])]);
        let volts = [0.18, 1.62];
        assert!(compare(&grid, &result(&[(1.5, 0.5, vec![30e-12, 400e-12])]), &volts).is_err());
        assert!(compare(&grid, &result(&[(0.01, 0.0005, vec![30e-12])]), &volts).is_err());
        assert!(compare(&grid, &result(&[]), &volts).is_err());
        assert!(compare(&grid, &result(&[(0.01, 0.0005, vec![30e-12, 400e-12])]), &volts[..1]).is_err());
    }

    #[test]
    fn the_extremes_are_the_first_and_last_corners() {
        let grid = ArcGrid { cell: "c".into(), pin: "Q".into(), related_pin: "CLK".into(), when: None, index_1: vec![0.01, 0.1, 1.5], index_2: vec![0.0005, 0.5] };
        let points = extreme_points(&[("Q-CLK".into(), grid)]);
        assert_eq!(points["Q-CLK"], [(0.01, 0.0005), (1.5, 0.5)]);
    }
}
