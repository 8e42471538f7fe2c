// ---------------------------------------------------------------------------
// states.rs: the slowest side state at every point
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::data::axis::same;
use crate::data::cells::{CellDesc, Sense};
use crate::data::header::Header;
use crate::data::ladder;
use crate::data::raw::{EdgeResult, RawCell, SideStates, own_trip};
use crate::simulation::deck;

/// At each point, the state whose delay is the largest; on a tie the first.
/// `delays` is [state][point].
pub fn slowest(delays: &[Vec<f64>]) -> Result<Vec<usize>> {
    let points = delays.first().map_or(0, |d| d.len());
    if points == 0 || delays.iter().any(|d| d.len() != points || d.iter().any(|t| !t.is_finite())) {
        bail!("side states: delays missing or garbled: {delays:?}");
    }
    let mut chosen = Vec::with_capacity(points);
    for point in 0..points {
        let mut best = 0;
        for (state, d) in delays.iter().enumerate() {
            if d[point] > delays[best][point] {
                best = state;
            }
        }
        chosen.push(best);
    }
    Ok(chosen)
}

/// Largest spread between states at any point, as a share of the slowest.
pub fn spread(delays: &[Vec<f64>]) -> f64 {
    (0..delays.first().map_or(0, |d| d.len()))
        .map(|point| {
            let at: Vec<f64> = delays.iter().map(|d| d[point]).collect();
            let high = at.iter().cloned().fold(f64::MIN, f64::max);
            let low = at.iter().cloned().fold(f64::MAX, f64::min);
            (high - low) / high.abs()
        })
        .fold(0.0, f64::max)
}

/// The raw results with each edge's side states folded into one edge: every
/// point takes its delay and waveform from the state that is slowest there,
/// and its transition from the state whose transition is widest. The
/// states' own results (ARC~k) leave the record; their delays stay in the
/// edge's SideStates.
pub fn merge(header: &Header, cell: &CellDesc, mut raw: RawCell) -> Result<RawCell> {
    let mut merged = Vec::new();
    for arc in &cell.arcs {
        for edge in arc.edges.iter().filter(|e| !e.states.is_empty()) {
            let t = &header.thresholds;
            let (output, lower, upper) = match edge.out {
                Sense::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
                Sense::Fall => (t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
            };
            let find = |pct: f64, what: &str| ladder::position(&raw.levels, pct / 100.0).with_context(|| format!("no {what} level"));
            let levels = Levels {
                output: find(output, "output threshold")?,
                lower: find(lower, "lower slew threshold")?,
                upper: find(upper, "upper slew threshold")?,
                rise: edge.out == Sense::Rise,
            };
            let mut runs: Vec<EdgeResult> = Vec::new();
            for state in 0..edge.states.len() {
                let label = deck::state_label(&arc.name(), state);
                let position = raw.edges.iter().position(|e| e.arc == label && e.edge == edge.out.name());
                let k = position.with_context(|| format!("{} {label} {}: no results for this side state", cell.cell, edge.out.name()))?;
                runs.push(raw.edges.remove(k));
            }
            let name = format!("{} {} {}", cell.cell, arc.name(), edge.out.name());
            merged.push(fold(&name, &arc.name(), edge.states.clone(), runs, levels)?);
        }
    }
    if let Some(left) = raw.edges.iter().find(|e| e.arc.contains('~')) {
        bail!("{} {} {}: side state results of no edge with side states", raw.cell, left.arc, left.edge);
    }
    raw.edges.extend(merged);
    Ok(raw)
}

/// Ladder positions of an edge's output and slew thresholds.
#[derive(Debug, Clone, Copy)]
struct Levels {
    output: usize,
    lower: usize,
    upper: usize,
    rise: bool,
}

/// One edge from its states' runs, point by point. The slowest state gives
/// the delay and the waveform; the transition is the widest over the
/// states, because states whose delays nearly tie can differ by a third in
/// transition (dfrtp_4's clear with CLK high or D low), and a transition
/// taken with the delay's state would jump where the slowest state changes.
fn fold(name: &str, arc: &str, states: Vec<Vec<BTreeMap<String, u8>>>, runs: Vec<EdgeResult>, levels: Levels) -> Result<EdgeResult> {
    let output = levels.output;
    let first = &runs[0];
    for run in &runs {
        let same_points = run.points.len() == first.points.len()
            && run.points.iter().zip(&first.points).all(|(a, b)| same(a.slew, b.slew) && same(a.load, b.load));
        if !same_points {
            bail!("{name}: the side states were run at different points");
        }
    }
    let delays: Vec<Vec<f64>> = runs
        .iter()
        .map(|r| r.points.iter().map(|p| p.crossings.get(output).copied().unwrap_or(f64::NAN)).collect())
        .collect();
    let chosen = slowest(&delays).with_context(|| name.to_string())?;
    let mut points = Vec::with_capacity(chosen.len());
    for (k, state) in chosen.iter().enumerate() {
        let trips: Vec<f64> = runs.iter().map(|r| own_trip(&r.points[k].crossings, levels.lower, levels.upper, levels.rise)).collect();
        if trips.iter().any(|t| !t.is_finite() || *t <= 0.0) {
            bail!("{name} slew {} load {}: transitions over the side states missing or garbled: {trips:?}", runs[0].points[k].slew, runs[0].points[k].load);
        }
        let mut point = runs[*state].points[k].clone();
        point.widest_trip = Some(trips.iter().cloned().fold(f64::MIN, f64::max));
        points.push(point);
    }
    let spread = spread(&delays);
    Ok(EdgeResult {
        arc: arc.to_string(),
        pin: first.pin.clone(),
        related_pin: first.related_pin.clone(),
        edge: first.edge.clone(),
        index_1: first.index_1.clone(),
        index_2: first.index_2.clone(),
        points,
        side_states: Some(SideStates { states, chosen, delays, spread }),
    })
}

/// The side state chosen at (slew, load) of an edge, where it has them.
pub fn chosen_at(result: &EdgeResult, slew: f64, load: f64) -> Result<Option<usize>> {
    let Some(record) = &result.side_states else {
        return Ok(None);
    };
    let k = result
        .points
        .iter()
        .position(|p| same(p.slew, slew) && same(p.load, load))
        .with_context(|| format!("{} {} slew {slew} load {load}: not a point of the raw results", result.arc, result.edge))?;
    let state = record.chosen.get(k).with_context(|| format!("{} {}: side state record shorter than its points", result.arc, result.edge))?;
    Ok(Some(*state))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::raw::Point;

    #[test]
    fn the_slowest_state_is_chosen_at_each_point_in_either_order() {
        // the two states cross between the second and third point
        let early = vec![100e-12, 200e-12, 301e-12, 400e-12];
        let late = vec![101e-12, 201e-12, 300e-12, 399e-12];
        assert_eq!(slowest(&[early.clone(), late.clone()]).unwrap(), [1, 1, 0, 0]);
        assert_eq!(slowest(&[late.clone(), early.clone()]).unwrap(), [0, 0, 1, 1]);

        // a tie keeps the first
        assert_eq!(slowest(&[early.clone(), early.clone()]).unwrap(), [0, 0, 0, 0]);
    }

    #[test]
    fn spread_is_the_worst_point() {
        let a = vec![100e-12, 200e-12];
        let b = vec![90e-12, 198e-12];
        assert!((spread(&[a.clone(), b.clone()]) - 0.1).abs() < 1e-12);
        assert!((spread(&[b, a]) - 0.1).abs() < 1e-12);
    }

    #[test]
    fn missing_or_garbled_delays_fail() {
        assert!(slowest(&[]).is_err());
        assert!(slowest(&[vec![]]).is_err());
        assert!(slowest(&[vec![1.0, 2.0], vec![1.0]]).is_err());
        assert!(slowest(&[vec![1.0, f64::NAN]]).is_err());
    }

    /// A point whose 20 % and 80 % crossings lie `half_trip` either side of
    /// its delay.
    fn point(slew: f64, load: f64, delay: f64, half_trip: f64) -> Point {
        Point {
            slew,
            load,
            tpre: 1e-9,
            t1: 3e-9,
            tin: 1.1e-9,
            crossings: vec![delay - half_trip, delay, delay + half_trip],
            supply_charge: delay * 1e-3,
            output_end: 1.8,
            ..Default::default()
        }
    }

    fn run(label: &str, delays: &[f64], half_trips: &[f64]) -> EdgeResult {
        let grid = [(0.01, 0.001), (0.01, 0.1), (1.5, 0.001), (1.5, 0.1)];
        EdgeResult {
            arc: label.into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.01, 1.5],
            index_2: vec![0.001, 0.1],
            points: grid.iter().zip(delays).zip(half_trips).map(|(((s, c), d), h)| point(*s, *c, *d, *h)).collect(),
            side_states: None,
        }
    }

    fn phases(pin: &str) -> Vec<BTreeMap<String, u8>> {
        vec![BTreeMap::from([(pin.to_string(), 1)])]
    }

    const LEVELS: Levels = Levels { output: 1, lower: 0, upper: 2, rise: true };

    /// The states cross in delay between the second and third point; the
    /// faster state has the wider transition at the first and last point.
    #[test]
    fn each_point_takes_its_delay_from_the_slowest_state_and_its_transition_from_the_widest() {
        let fast_then_slow = run("Q-CLK~0", &[200e-12, 300e-12, 410e-12, 520e-12], &[25e-12, 20e-12, 20e-12, 20e-12]);
        let slow_then_fast = run("Q-CLK~1", &[210e-12, 305e-12, 400e-12, 500e-12], &[20e-12, 20e-12, 20e-12, 30e-12]);
        for (order, expected) in [([0, 1], [1, 1, 0, 0]), ([1, 0], [0, 0, 1, 1])] {
            let runs: Vec<EdgeResult> = order.iter().map(|k| [&fast_then_slow, &slow_then_fast][*k].clone()).collect();
            let states = order.iter().map(|k| phases(["D", "SCD"][*k])).collect();
            let edge = fold("c Q-CLK rise", "Q-CLK", states, runs.clone(), LEVELS).unwrap();
            let record = edge.side_states.as_ref().unwrap();
            assert_eq!(record.chosen, expected);
            for (k, state) in expected.iter().enumerate() {
                assert_eq!(edge.points[k].crossings, runs[*state].points[k].crossings, "point {k}");
                assert_eq!(edge.points[k].supply_charge, runs[*state].points[k].supply_charge, "point {k}");
            }
            let trips: Vec<f64> = edge.points.iter().map(|p| p.trip(0, 2, true)).collect();
            for (trip, widest) in trips.iter().zip([50e-12, 40e-12, 40e-12, 60e-12]) {
                assert!((trip - widest).abs() < 1e-18, "{trips:?}");
            }
            assert_eq!(edge.arc, "Q-CLK");
            assert_eq!(edge.points[2].crossings[1], 410e-12);
            assert!((record.spread - 10e-12 / 210e-12).abs() < 1e-12);
            assert_eq!(chosen_at(&edge, 1.5, 0.001).unwrap(), Some(expected[2]));
            assert!(chosen_at(&edge, 0.7, 0.001).is_err());
        }
    }

    #[test]
    fn a_fall_takes_the_widest_trip_read_downward() {
        let mut a = run("Q-CLK~0", &[200e-12; 4], &[20e-12; 4]);
        let mut b = run("Q-CLK~1", &[190e-12; 4], &[30e-12; 4]);
        for r in [&mut a, &mut b] {
            r.edge = "fall".into();
            for p in r.points.iter_mut() {
                p.crossings.reverse();
            }
        }
        let edge = fold("c Q-CLK fall", "Q-CLK", vec![phases("D"), phases("SCD")], vec![a, b], Levels { rise: false, ..LEVELS }).unwrap();
        assert!(edge.points.iter().all(|p| (p.trip(0, 2, false) - 60e-12).abs() < 1e-18));
        assert_eq!(edge.side_states.unwrap().chosen, [0, 0, 0, 0]);
    }

    #[test]
    fn a_garbled_transition_of_any_state_fails() {
        let a = run("Q-CLK~0", &[200e-12; 4], &[20e-12; 4]);
        let mut b = run("Q-CLK~1", &[190e-12; 4], &[20e-12; 4]);
        b.points[1].crossings[2] = f64::NAN;
        let error = fold("c Q-CLK rise", "Q-CLK", vec![phases("D"), phases("SCD")], vec![a.clone(), b], LEVELS).unwrap_err();
        assert!(format!("{error:#}").contains("slew 0.01 load 0.1: transitions over the side states"), "{error:#}");
        let mut reversed = a.clone();
        reversed.points[0].crossings.reverse();
        assert!(fold("c Q-CLK rise", "Q-CLK", vec![phases("D"), phases("SCD")], vec![a, reversed], LEVELS).is_err());
    }

    #[test]
    fn states_run_at_other_points_fail() {
        let a = run("Q-CLK~0", &[200e-12, 300e-12, 410e-12, 520e-12], &[20e-12; 4]);
        let mut b = run("Q-CLK~1", &[210e-12, 305e-12, 400e-12, 500e-12], &[20e-12; 4]);
        b.points[3].load = 0.2;
        let error = fold("c Q-CLK rise", "Q-CLK", vec![phases("D"), phases("SCD")], vec![a.clone(), b], LEVELS).unwrap_err();
        assert!(format!("{error:#}").contains("different points"));
        let mut short = a.clone();
        short.points.pop();
        assert!(fold("c Q-CLK rise", "Q-CLK", vec![phases("D"), phases("SCD")], vec![a, short], LEVELS).is_err());
    }
}
