// ---------------------------------------------------------------------------
// direct.rs: unseen points and their direct runs
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::data::axis::{on_axis, round_significant};
use crate::data::cells::CellDesc;
use crate::data::header::ArcGrid;
use crate::data::raw::EdgeResult;
use crate::simulation::deck::hash;

/// An off-grid coordinate keeps this share of its interval from every grid
/// and refine value of its axis.
pub const MARGIN_SHARE: f64 = 0.01;

/// Points drawn for each arc, by kind.
pub const SLEW_ONLY: usize = 6;
pub const LOAD_ONLY: usize = 6;
pub const BOTH_AXES: usize = 8;
pub const LAST_SLEW_INTERVAL: usize = 2;
pub const LAST_LOAD_INTERVAL: usize = 2;

pub const SEED: u64 = 0x5eed_a1c0_77e5_0001;

/// Significant digits of a drawn coordinate, so that the deck's text is the
/// point itself.
const DIGITS: i32 = 4;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    SlewOnly,
    LoadOnly,
    Both,
}

/// splitmix64: fixed sequence for a fixed seed.
pub struct Draw {
    state: u64,
}

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw { state: seed }
    }

    fn next(&mut self) -> u64 {
        self.state = self.state.wrapping_add(0x9e37_79b9_7f4a_7c15);
        let mut z = self.state;
        z = (z ^ (z >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
        z ^ (z >> 31)
    }

    /// uniform in [0, 1)
    fn unit(&mut self) -> f64 {
        (self.next() >> 11) as f64 / (1u64 << 53) as f64
    }

    fn below(&mut self, n: usize) -> usize {
        (self.next() % n as u64) as usize
    }
}

/// Interval of an ascending axis that holds x (the last holds its upper end).
fn interval_of(axis: &[f64], x: f64) -> Option<usize> {
    if axis.len() < 2 || x < axis[0] || x > axis[axis.len() - 1] {
        return None;
    }
    axis.windows(2).position(|w| x <= w[1])
}

/// An off-grid coordinate must keep MARGIN_SHARE of its interval from every
/// grid and refine value of the axis.
fn clear_of(axis: &[f64], refine: &[f64], x: f64, name: &str) -> Result<()> {
    let k = interval_of(axis, x).with_context(|| format!("{name} {x} lies outside the grid"))?;
    let margin = MARGIN_SHARE * (axis[k + 1] - axis[k]);
    for known in axis.iter().chain(refine) {
        if (x - known).abs() < margin {
            bail!("{name} {x} lies within {MARGIN_SHARE} of an axis step ({margin:e}) of {known}");
        }
    }
    Ok(())
}

/// The kind of an unseen point, or why it is not one: each coordinate is a
/// grid value or clear of every grid and refine value, and at least one is off
/// the grid.
pub fn classify(index_1: &[f64], index_2: &[f64], refine: &[(f64, f64)], point: (f64, f64)) -> Result<Kind> {
    let (slew, load) = point;
    let refine_1: Vec<f64> = refine.iter().map(|p| p.0).collect();
    let refine_2: Vec<f64> = refine.iter().map(|p| p.1).collect();
    let slew_on = on_axis(index_1, slew);
    let load_on = on_axis(index_2, load);
    if !slew_on {
        clear_of(index_1, &refine_1, slew, "slew")?;
    }
    if !load_on {
        clear_of(index_2, &refine_2, load, "load")?;
    }
    match (slew_on, load_on) {
        (true, true) => bail!("slew {slew} load {load} is a grid point"),
        (false, true) => Ok(Kind::SlewOnly),
        (true, false) => Ok(Kind::LoadOnly),
        (false, false) => Ok(Kind::Both),
    }
}

/// A coordinate inside interval k of the axis, clear of its ends and of
/// every refine value; a few tries, then an error.
fn inside(draw: &mut Draw, axis: &[f64], refine: &[f64], k: usize, name: &str) -> Result<f64> {
    let (low, high) = (axis[k], axis[k + 1]);
    for _ in 0..100 {
        let share = MARGIN_SHARE + (1.0 - 2.0 * MARGIN_SHARE) * draw.unit();
        let x = round_significant(low + share * (high - low), DIGITS);
        if clear_of(axis, refine, x, name).is_ok() {
            return Ok(x);
        }
    }
    bail!("{name}: no clear point found in {low}..{high}");
}

/// Unseen points of one arc: slew-only, load-only and both-axis off-grid,
/// and the last interval of each axis, every one checked by `classify`.
pub fn draw_points(index_1: &[f64], index_2: &[f64], refine: &[(f64, f64)], seed: u64) -> Result<Vec<(f64, f64)>> {
    if index_1.len() < 2 || index_2.len() < 2 {
        bail!("a grid of {} x {} has no interval to draw in", index_1.len(), index_2.len());
    }
    let refine_1: Vec<f64> = refine.iter().map(|p| p.0).collect();
    let refine_2: Vec<f64> = refine.iter().map(|p| p.1).collect();
    let (last_1, last_2) = (index_1.len() - 2, index_2.len() - 2);
    let mut draw = Draw::new(seed);
    let mut points = Vec::new();
    for _ in 0..SLEW_ONLY {
        let k = draw.below(last_1 + 1);
        let load = index_2[draw.below(index_2.len())];
        points.push((inside(&mut draw, index_1, &refine_1, k, "slew")?, load));
    }
    for _ in 0..LOAD_ONLY {
        let k = draw.below(last_2 + 1);
        let slew = index_1[draw.below(index_1.len())];
        points.push((slew, inside(&mut draw, index_2, &refine_2, k, "load")?));
    }
    for _ in 0..BOTH_AXES {
        let (k, m) = (draw.below(last_1 + 1), draw.below(last_2 + 1));
        points.push((inside(&mut draw, index_1, &refine_1, k, "slew")?, inside(&mut draw, index_2, &refine_2, m, "load")?));
    }
    for _ in 0..LAST_SLEW_INTERVAL {
        let m = draw.below(last_2 + 1);
        points.push((inside(&mut draw, index_1, &refine_1, last_1, "slew")?, inside(&mut draw, index_2, &refine_2, m, "load")?));
    }
    for _ in 0..LAST_LOAD_INTERVAL {
        let k = draw.below(last_1 + 1);
        points.push((inside(&mut draw, index_1, &refine_1, k, "slew")?, inside(&mut draw, index_2, &refine_2, last_2, "load")?));
    }
    for point in &points {
        classify(index_1, index_2, refine, *point)?;
    }
    Ok(points)
}

/// Seed of one arc: the fixed seed and the arc's names.
pub fn arc_seed(cell: &str, arc: &str) -> u64 {
    u64::from_str_radix(&hash(&[&SEED.to_string(), cell, arc]), 16).expect("hash is hex")
}

/// Direct runs of one cell at its unseen points, and the key of what made them.
#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct DirectCell {
    /// hash of netlist, deck and grid
    pub key: String,
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    pub levels: Vec<f64>,
    /// index_1 and index_2 are the grid the points were drawn against
    pub edges: Vec<EdgeResult>,
}

impl DirectCell {
    pub fn read(path: &Path) -> Result<DirectCell> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("{}: no direct runs (run alcurve direct)", path.display()))?;
        let direct: DirectCell = serde_json::from_str(&text).with_context(|| format!("{}: garbled", path.display()))?;
        for edge in &direct.edges {
            if edge.points.is_empty() {
                bail!("{}: {} {} has no point", path.display(), edge.arc, edge.edge);
            }
            for point in &edge.points {
                if point.crossings.len() != direct.levels.len() || point.crossings.iter().any(|t| !t.is_finite()) {
                    bail!("{}: {} {} slew {} load {}: crossings garbled", path.display(), edge.arc, edge.edge, point.slew, point.load);
                }
            }
        }
        Ok(direct)
    }

    /// The arc and edge's results.
    pub fn edge(&self, arc: &str, edge: &str) -> Result<&EdgeResult> {
        self.edges
            .iter()
            .find(|e| e.arc == arc && e.edge == edge)
            .with_context(|| format!("{} {arc} {edge}: no direct runs", self.cell))
    }
}

/// Points of every arc of a cell by arc name, drawn on each arc's grid and
/// clear of refine's points.
pub fn cell_points(cell: &CellDesc, grids: &[ArcGrid]) -> Result<BTreeMap<String, Vec<(f64, f64)>>> {
    let mut points = BTreeMap::new();
    for (arc, grid) in cell.arcs.iter().zip(grids) {
        let name = arc.name();
        let refine = cell.refine_points(&name);
        let drawn = draw_points(&grid.index_1, &grid.index_2, &refine, arc_seed(&cell.cell, &name))
            .with_context(|| format!("{} {name}", cell.cell))?;
        points.insert(name, drawn);
    }
    Ok(points)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [0.01, 0.1, 0.5, 1.5];
    const LOADS: [f64; 3] = [0.001, 0.01, 0.1];

    #[test]
    fn a_point_within_the_margin_of_a_grid_value_is_refused() {
        // slew step 0.1..0.5 is 0.4: 1 % of it is 0.004
        assert!(classify(&SLEWS, &LOADS, &[], (0.1039, 0.01)).is_err());
        assert_eq!(classify(&SLEWS, &LOADS, &[], (0.1041, 0.01)).unwrap(), Kind::SlewOnly);
        assert!(classify(&SLEWS, &LOADS, &[], (0.4961, 0.01)).is_err());

        // load step 0.01..0.1 is 0.09: 1 % is 0.0009
        assert!(classify(&SLEWS, &LOADS, &[], (0.5, 0.0108)).is_err());
        assert_eq!(classify(&SLEWS, &LOADS, &[], (0.5, 0.0110)).unwrap(), Kind::LoadOnly);
    }

    #[test]
    fn a_refine_point_is_refused() {
        let refine = [(0.3, 0.055)];
        assert!(classify(&SLEWS, &LOADS, &refine, (0.3, 0.02)).is_err());
        assert!(classify(&SLEWS, &LOADS, &refine, (0.2, 0.055)).is_err());
        assert_eq!(classify(&SLEWS, &LOADS, &refine, (0.31, 0.02)).unwrap(), Kind::Both);
    }

    #[test]
    fn grid_points_and_outside_points_are_refused() {
        assert!(classify(&SLEWS, &LOADS, &[], (0.1, 0.01)).is_err());
        assert!(classify(&SLEWS, &LOADS, &[], (1.6, 0.01)).is_err());
        assert!(classify(&SLEWS, &LOADS, &[], (0.3, 0.2)).is_err());
    }

    #[test]
    fn the_draw_covers_every_kind_and_both_last_intervals() {
        let points = draw_points(&SLEWS, &LOADS, &[], 7).unwrap();
        assert_eq!(points.len(), SLEW_ONLY + LOAD_ONLY + BOTH_AXES + LAST_SLEW_INTERVAL + LAST_LOAD_INTERVAL);
        let kinds: Vec<Kind> = points.iter().map(|p| classify(&SLEWS, &LOADS, &[], *p).unwrap()).collect();
        for kind in [Kind::SlewOnly, Kind::LoadOnly, Kind::Both] {
            assert!(kinds.contains(&kind), "{kind:?} missing");
        }
        assert!(points.iter().any(|p| p.0 > 0.5 && p.0 < 1.5 && !on_axis(&LOADS, p.1)));
        assert!(points.iter().any(|p| p.1 > 0.01 && p.1 < 0.1 && !on_axis(&SLEWS, p.0)));

        // fixed seed, fixed points
        assert_eq!(points, draw_points(&SLEWS, &LOADS, &[], 7).unwrap());
        assert_ne!(points, draw_points(&SLEWS, &LOADS, &[], 8).unwrap());
    }

    #[test]
    fn the_draw_keeps_clear_of_refine_points() {
        let refine: Vec<(f64, f64)> = [0.055, 0.3, 1.0].iter().zip([0.0055, 0.055, 0.03]).map(|(s, c)| (*s, c)).collect();
        let points = draw_points(&SLEWS, &LOADS, &refine, 11).unwrap();
        for point in points {
            classify(&SLEWS, &LOADS, &refine, point).unwrap();
        }
    }

    #[test]
    fn the_key_follows_every_part() {
        let key = hash(&["netlist", "deck", "grid"]);
        assert_eq!(key, hash(&["netlist", "deck", "grid"]));
        assert_ne!(key, hash(&["netlist", "deck", "grid 2"]));
        assert_ne!(key, hash(&["netlistdeck", "", "grid"]));
    }

    #[test]
    fn missing_or_garbled_direct_files_fail() {
        let folder = std::env::temp_dir().join(format!("alcurve-direct-{}", std::process::id()));
        std::fs::create_dir_all(&folder).unwrap();
        assert!(DirectCell::read(&folder.join("none.json")).is_err());
        let garbled = folder.join("garbled.json");
        std::fs::write(&garbled, "{ \"key\": \"0\", \"cell\": ").unwrap();
        assert!(DirectCell::read(&garbled).is_err());

        // a point short of a level
        let short = folder.join("short.json");
        let point = "{\"slew\": 0.1, \"load\": 0.01, \"tpre\": 0, \"t1\": 1, \"tin\": 0, \"crossings\": [1e-10], \"supply_charge\": 0, \"output_end\": 1.8}";
        let edge = format!("{{\"arc\": \"Q-CLK\", \"pin\": \"Q\", \"related_pin\": \"CLK\", \"edge\": \"rise\", \"index_1\": [0.01, 0.5], \"index_2\": [0.001, 0.1], \"points\": [{point}]}}");
        let text = format!("{{\"key\": \"0\", \"cell\": \"c\", \"corner\": \"tt\", \"vdd\": 1.8, \"levels\": [0.1, 0.5], \"edges\": [{edge}]}}");
        std::fs::write(&short, &text).unwrap();
        assert!(DirectCell::read(&short).unwrap_err().to_string().contains("crossings garbled"));
        std::fs::write(&short, text.replace("[1e-10]", "[1e-10, 2e-10]")).unwrap();
        assert!(DirectCell::read(&short).is_ok());
    }
}
