// ---------------------------------------------------------------------------
// states.rs: the slowest side state of each edge
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};
use crate::data::cells::{CellDesc, Sense};
use crate::data::ladder;
use crate::data::raw::{RawCell, SideStates};
use crate::liberty::header::Header;
use crate::simulation::deck;

/// The state with the largest sum of corner delays; on a tie the first.
pub fn slowest(delays: &[Vec<f64>]) -> Result<usize> {
    if delays.is_empty() || delays.iter().any(|d| d.is_empty() || d.len() != delays[0].len() || d.iter().any(|t| !t.is_finite())) {
        bail!("side states: corner delays missing or garbled: {delays:?}");
    }
    let sums: Vec<f64> = delays.iter().map(|d| d.iter().sum()).collect();
    let mut best = 0;
    for (k, sum) in sums.iter().enumerate() {
        if *sum > sums[best] {
            best = k;
        }
    }
    Ok(best)
}

/// Largest spread between states at any corner, as a share of the slowest.
pub fn spread(delays: &[Vec<f64>]) -> f64 {
    (0..delays.first().map_or(0, |d| d.len()))
        .map(|corner| {
            let at: Vec<f64> = delays.iter().map(|d| d[corner]).collect();
            let high = at.iter().cloned().fold(f64::MIN, f64::max);
            let low = at.iter().cloned().fold(f64::MAX, f64::min);
            (high - low) / high.abs()
        })
        .fold(0.0, f64::max)
}

/// The chosen state of every edge that has side states, from the corner
/// runs of `probe`, keyed by deck::state_key.
pub fn choose(header: &Header, cell: &CellDesc, probe: &RawCell) -> Result<BTreeMap<String, SideStates>> {
    let mut chosen = BTreeMap::new();
    for arc in &cell.arcs {
        for edge in arc.edges.iter().filter(|e| !e.states.is_empty()) {
            let pct = match edge.out {
                Sense::Rise => header.thresholds.output_rise,
                Sense::Fall => header.thresholds.output_fall,
            };
            let output = ladder::position(&probe.levels, pct / 100.0).context("no output threshold level")?;
            let mut delays = Vec::new();
            for state in 0..edge.states.len() {
                let label = deck::state_label(&arc.name(), state);
                let result = probe
                    .edges
                    .iter()
                    .find(|e| e.arc == label && e.edge == edge.out.name())
                    .with_context(|| format!("{} {label} {}: no corner runs", cell.cell, edge.out.name()))?;
                delays.push(result.points.iter().map(|p| p.crossings[output]).collect::<Vec<f64>>());
            }
            let key = deck::state_key(&arc.name(), edge.out);
            let best = slowest(&delays).with_context(|| format!("{} {key}", cell.cell))?;
            let record = SideStates { chosen: best, phases: edge.states[best].clone(), spread: spread(&delays), delays };
            chosen.insert(key, record);
        }
    }
    Ok(chosen)
}

/// Chosen states by key, from the side-state records of raw results.
pub fn chosen_in(raw: &RawCell) -> BTreeMap<String, usize> {
    raw.edges
        .iter()
        .filter_map(|e| e.side_states.as_ref().map(|s| (format!("{}/{}", e.arc, e.edge), s.chosen)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slowest_state_is_chosen_in_either_order() {
        let fast = vec![100e-12, 200e-12, 300e-12, 400e-12];
        let slow = vec![101e-12, 200e-12, 301e-12, 400e-12];
        assert_eq!(slowest(&[fast.clone(), slow.clone()]).unwrap(), 1);
        assert_eq!(slowest(&[slow.clone(), fast.clone()]).unwrap(), 0);

        // a tie keeps the first
        assert_eq!(slowest(&[fast.clone(), fast.clone()]).unwrap(), 0);
    }

    #[test]
    fn spread_is_the_worst_corner() {
        let a = vec![100e-12, 200e-12];
        let b = vec![90e-12, 198e-12];
        assert!((spread(&[a.clone(), b.clone()]) - 0.1).abs() < 1e-12);
        assert!((spread(&[b, a]) - 0.1).abs() < 1e-12);
    }

    #[test]
    fn missing_or_garbled_corner_delays_fail() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[vec![1.0, 2.0], vec![1.0]]).is_err());
        assert!(slowest(&[vec![1.0, f64::NAN]]).is_err());
    }
}
