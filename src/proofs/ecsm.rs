// ---------------------------------------------------------------------------
// ecsm.rs: ECSM waveforms against direct runs at unseen points
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, bail};

use crate::data::axis::position;
use crate::data::cells::Sense;
use crate::data::interp;
use crate::data::model::EcsmWaveform;
use crate::data::raw::EdgeResult;
use crate::liberty::parse::Group;

/// Worst error allowed: this share of the reference's magnitude, or the floor,
/// whichever is larger.
pub const SHARE_BOUND: f64 = 0.05;
pub const FLOOR_SECONDS: f64 = 2e-12;

/// Two levels closer than this are one.
const LEVEL_VOLTS: f64 = 1e-6;

pub fn bound(reference: f64) -> f64 {
    (SHARE_BOUND * reference.abs()).max(FLOOR_SECONDS)
}

/// The ECSM waveforms of one arc and edge on its grid.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeEcsm {
    /// library units, as in the tables
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// volts, ascending
    pub levels: Vec<f64>,
    /// seconds from the input threshold, [slew][load][level]
    pub times: Vec<Vec<Vec<f64>>>,
}

fn one_number(group: &Group, name: &str) -> Result<f64> {
    let list = group.number_list(name).with_context(|| format!("ecsm_waveform {:?}: no {name}", group.args))?;
    match list.map_err(|garbled| garbled.named(format!("ecsm_waveform {:?}: {name}", group.args)))?.as_slice() {
        [value] => Ok(*value),
        other => bail!("ecsm_waveform {:?}: {name} holds {} values, not one", group.args, other.len()),
    }
}

fn number_list(group: &Group, name: &str) -> Result<Vec<f64>> {
    let list = group.number_list(name).with_context(|| format!("{} {:?}: no {name}", group.kind, group.args))?;
    list.map_err(|garbled| garbled.named(format!("{} {:?}: {name}", group.kind, group.args)))
}

/// The ECSM of an arc and edge as written in a library, or None when the
/// library holds no such transition table. `time_unit` is in seconds.
pub fn from_library(library: &Group, time_unit: f64, cell: &str, pin: &str, related_pin: &str, edge: Sense) -> Result<Option<EdgeEcsm>> {
    let Some(cell_group) = library.groups("cell").find(|g| g.args.first().map(String::as_str) == Some(cell)) else {
        return Ok(None);
    };
    let Some(pin_group) = cell_group.groups("pin").find(|g| g.args.first().map(String::as_str) == Some(pin)) else {
        return Ok(None);
    };
    let Some(timing) = pin_group.groups("timing").find(|g| g.simple("related_pin") == Some(related_pin)) else {
        return Ok(None);
    };
    let kind = match edge {
        Sense::Rise => "rise_transition",
        Sense::Fall => "fall_transition",
    };
    let Some(table) = timing.groups(kind).next() else {
        return Ok(None);
    };
    let at = format!("{cell} {related_pin}->{pin} {kind}");
    let ecsm = from_table(table, time_unit, &at)?;
    ecsm.with_context(|| format!("{at}: no ecsm_waveform")).map(Some)
}

/// The ECSM waveforms inside one transition table, or None when it holds
/// none. `at` names the table in messages.
pub fn from_table(table: &Group, time_unit: f64, at: &str) -> Result<Option<EdgeEcsm>> {
    let at = at.to_string();
    let index_1 = number_list(table, "index_1").with_context(|| at.clone())?;
    let index_2 = number_list(table, "index_2").with_context(|| at.clone())?;

    let mut levels: Option<Vec<f64>> = None;
    let mut times: Vec<Vec<Option<Vec<f64>>>> = vec![vec![None; index_2.len()]; index_1.len()];
    for waveform in table.groups("ecsm_waveform") {
        let slew = one_number(waveform, "index_1").with_context(|| at.clone())?;
        let load = one_number(waveform, "index_2").with_context(|| at.clone())?;
        let these_levels = number_list(waveform, "index_3").with_context(|| at.clone())?;
        let values = number_list(waveform, "values").with_context(|| at.clone())?;
        if values.len() != these_levels.len() {
            bail!("{at} {:?}: {} values for {} levels", waveform.args, values.len(), these_levels.len());
        }
        match &levels {
            None => levels = Some(these_levels),
            Some(first) if first == &these_levels => {}
            Some(_) => bail!("{at} {:?}: index_3 differs from the first waveform's", waveform.args),
        }
        let (Some(i), Some(j)) = (position(&index_1, slew), position(&index_2, load)) else {
            bail!("{at} {:?}: slew {slew} load {load} is not a point of the table", waveform.args);
        };
        if times[i][j].is_some() {
            bail!("{at}: two waveforms at slew {slew} load {load}");
        }
        times[i][j] = Some(values.iter().map(|t| t * time_unit).collect());
    }
    let Some(levels) = levels else {
        return Ok(None);
    };
    if levels.windows(2).any(|w| w[1] <= w[0]) {
        bail!("{at}: index_3 not ascending");
    }
    let mut grid = Vec::with_capacity(index_1.len());
    for (i, row) in times.into_iter().enumerate() {
        let mut filled = Vec::with_capacity(index_2.len());
        for (j, waveform) in row.into_iter().enumerate() {
            filled.push(waveform.with_context(|| format!("{at}: no waveform at slew {} load {}", index_1[i], index_2[j]))?);
        }
        grid.push(filled);
    }
    Ok(Some(EdgeEcsm { index_1, index_2, levels, times: grid }))
}

/// The ECSM of an edge from assembled waveforms, one a grid point.
pub fn from_waveforms(index_1: &[f64], index_2: &[f64], waveforms: &[EcsmWaveform], time_unit: f64) -> Result<EdgeEcsm> {
    if waveforms.len() != index_1.len() * index_2.len() || waveforms.is_empty() {
        bail!("{} waveforms for a {} x {} grid", waveforms.len(), index_1.len(), index_2.len());
    }
    let levels = waveforms[0].levels.clone();
    let mut times = vec![vec![Vec::new(); index_2.len()]; index_1.len()];
    for waveform in waveforms {
        let (Some(i), Some(j)) = (position(index_1, waveform.slew), position(index_2, waveform.load)) else {
            bail!("slew {} load {} is not a grid point", waveform.slew, waveform.load);
        };
        if waveform.levels != levels || waveform.times.len() != levels.len() {
            bail!("slew {} load {}: levels differ from the first waveform's", waveform.slew, waveform.load);
        }
        times[i][j] = waveform.times.iter().map(|t| t * time_unit).collect();
    }
    Ok(EdgeEcsm { index_1: index_1.to_vec(), index_2: index_2.to_vec(), levels, times })
}

/// A rise crosses ascending levels later and later, a fall earlier and earlier.
pub fn monotone(ecsm: &EdgeEcsm, edge: Sense) -> Result<()> {
    for (i, row) in ecsm.times.iter().enumerate() {
        for (j, times) in row.iter().enumerate() {
            for k in 1..times.len() {
                let ordered = match edge {
                    Sense::Rise => times[k] > times[k - 1],
                    Sense::Fall => times[k] < times[k - 1],
                };
                if !ordered {
                    bail!(
                        "written waveform not monotone at slew {} load {} between {:.4} V and {:.4} V",
                        ecsm.index_1[i],
                        ecsm.index_2[j],
                        ecsm.levels[k - 1],
                        ecsm.levels[k]
                    );
                }
            }
        }
    }
    Ok(())
}

/// One interpolated crossing against its direct run.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub slew: f64,
    pub load: f64,
    /// volts
    pub level: f64,
    /// seconds from the input threshold
    pub reference: f64,
    pub model: f64,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        (self.model - self.reference).abs()
    }

    /// error over the bound: above 1 is a miss
    pub fn ratio(&self) -> f64 {
        self.error() / bound(self.reference)
    }
}

/// Every level of every unseen point, interpolated in the ECSM and read from
/// the direct run. `direct_levels` are the direct run's levels in volts.
pub fn compare(ecsm: &EdgeEcsm, direct: &EdgeResult, direct_levels: &[f64]) -> Result<Vec<Comparison>> {
    let mut columns = Vec::with_capacity(ecsm.levels.len());
    for level in &ecsm.levels {
        let k = direct_levels
            .iter()
            .position(|v| (v - level).abs() < LEVEL_VOLTS)
            .with_context(|| format!("level {level:.4} V was not run directly"))?;
        columns.push(k);
    }
    if direct.points.is_empty() {
        bail!("{} {}: no direct point", direct.arc, direct.edge);
    }
    let mut comparisons = Vec::new();
    for point in &direct.points {
        for (level_index, (level, column)) in ecsm.levels.iter().zip(&columns).enumerate() {
            let table: Vec<Vec<f64>> = ecsm.times.iter().map(|row| row.iter().map(|t| t[level_index]).collect()).collect();
            let model = interp::bilinear(&ecsm.index_1, &ecsm.index_2, &table, point.slew, point.load)
                .with_context(|| format!("slew {} load {}", point.slew, point.load))?;
            let reference = *point
                .crossings
                .get(*column)
                .with_context(|| format!("slew {} load {}: direct run has no level {level:.4} V", point.slew, point.load))?;
            if !reference.is_finite() {
                bail!("slew {} load {}: direct crossing at {level:.4} V garbled", point.slew, point.load);
            }
            comparisons.push(Comparison { slew: point.slew, load: point.load, level: *level, reference, model });
        }
    }
    Ok(comparisons)
}

/// The comparison with the largest error against its bound.
pub fn worst(comparisons: &[Comparison]) -> Option<&Comparison> {
    comparisons.iter().fold(None, |worst: Option<&Comparison>, c| match worst {
        Some(w) if w.ratio() >= c.ratio() => Some(w),
        _ => Some(c),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::raw::Point;
    use crate::liberty::parse::parse_liberty;

    fn comparison(reference_ps: f64, model_ps: f64) -> Comparison {
        Comparison { slew: 0.1, load: 0.01, level: 0.9, reference: reference_ps * 1e-12, model: model_ps * 1e-12 }
    }

    #[test]
    fn five_percent_rules_a_long_crossing() {
        // 400 ps: bound 20 ps
        assert!(comparison(400.0, 419.9).ratio() < 1.0);
        assert!(comparison(400.0, 420.1).ratio() > 1.0);
        assert!(comparison(400.0, 380.1).ratio() < 1.0);
        assert!(comparison(400.0, 379.9).ratio() > 1.0);
    }

    #[test]
    fn two_picoseconds_rule_a_short_crossing() {
        // 30 ps: 5 % would be 1.5 ps, the floor is 2 ps
        assert!(comparison(30.0, 31.99).ratio() < 1.0);
        assert!(comparison(30.0, 32.01).ratio() > 1.0);
    }

    #[test]
    fn a_negative_reference_is_judged_by_its_magnitude() {
        // -100 ps: bound 5 ps
        assert!(comparison(-100.0, -95.1).ratio() < 1.0);
        assert!(comparison(-100.0, -94.9).ratio() > 1.0);
        assert!(comparison(-100.0, -104.9).ratio() < 1.0);
    }

    #[test]
    fn the_worst_is_found_in_either_order() {
        let small = comparison(400.0, 405.0);
        let large = comparison(30.0, 33.0);
        assert_eq!(worst(&[small.clone(), large.clone()]), Some(&large));
        assert_eq!(worst(&[large.clone(), small.clone()]), Some(&large));
        assert_eq!(worst(&[]), None);
    }

    /// A 2 x 2 rise whose corners all differ, three levels.
    fn library_text(values_11: &str) -> String {
        let waveform = |name: &str, slew: f64, load: f64, values: &str| {
            format!(
                "ecsm_waveform (\"{name}\") {{ index_1 (\"{slew}\"); index_2 (\"{load}\"); index_3 (\"0.36, 0.9, 1.44\"); values (\"{values}\"); }}\n"
            )
        };
        format!(
            "library (l) {{ cell (c) {{ pin (Q) {{ timing () {{ related_pin : \"CLK\";\n\
             rise_transition (t) {{ index_1 (\"0.1, 0.5\"); index_2 (\"0.01, 0.1\"); values (\"1, 2\", \"3, 4\");\n{}{}{}{} }} }} }} }} }}",
            waveform("w_1_1", 0.1, 0.01, values_11),
            waveform("w_1_2", 0.1, 0.1, "0.2, 0.3, 0.4"),
            waveform("w_2_1", 0.5, 0.01, "0.3, 0.45, 0.6"),
            waveform("w_2_2", 0.5, 0.1, "0.4, 0.7, 1.0"),
        )
    }

    fn direct(slew: f64, load: f64, crossings: Vec<f64>) -> EdgeResult {
        EdgeResult {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.1, 0.5],
            index_2: vec![0.01, 0.1],
            points: vec![Point { slew, load, tpre: 0.0, t1: 1e-9, tin: 0.0, crossings, supply_charge: 0.0, output_end: 1.8, ..Default::default() }],
            side_states: None,
        }
    }

    #[test]
    fn written_waveforms_interpolate_at_an_unseen_point() {
        let library = parse_liberty(&library_text("0.1, 0.15, 0.2")).unwrap();
        let ecsm = from_library(&library, 1e-9, "c", "Q", "CLK", Sense::Rise).unwrap().unwrap();
        monotone(&ecsm, Sense::Rise).unwrap();
        assert!(from_library(&library, 1e-9, "c", "Q", "CLK", Sense::Fall).unwrap().is_none());

        // slew 0.3 and load 0.055 are halfway: the mean of the four corners
        // 0.9 V: (0.15 + 0.3 + 0.45 + 0.7) / 4 = 0.4 ns
        let levels = [0.36, 0.9, 1.44];
        let run = direct(0.3, 0.055, vec![0.25e-9, 0.401e-9, 0.55e-9]);
        let comparisons = compare(&ecsm, &run, &levels).unwrap();
        assert_eq!(comparisons.len(), 3);
        assert!((comparisons[1].model - 0.4e-9).abs() < 1e-18);
        assert!((worst(&comparisons).unwrap().error() - 1e-12).abs() < 1e-18);
    }

    #[test]
    fn a_reversed_waveform_is_not_monotone() {
        let library = parse_liberty(&library_text("0.2, 0.15, 0.1")).unwrap();
        let ecsm = from_library(&library, 1e-9, "c", "Q", "CLK", Sense::Rise).unwrap().unwrap();
        let error = monotone(&ecsm, Sense::Rise).unwrap_err().to_string();
        assert!(error.contains("slew 0.1 load 0.01"), "{error}");
    }

    #[test]
    fn garbled_or_missing_inputs_fail() {
        // a waveform short of a value
        let library = parse_liberty(&library_text("0.1, 0.15")).unwrap();
        assert!(from_library(&library, 1e-9, "c", "Q", "CLK", Sense::Rise).is_err());

        // a level the direct run lacks, and a point outside the grid
        let library = parse_liberty(&library_text("0.1, 0.15, 0.2")).unwrap();
        let ecsm = from_library(&library, 1e-9, "c", "Q", "CLK", Sense::Rise).unwrap().unwrap();
        assert!(compare(&ecsm, &direct(0.3, 0.055, vec![0.0; 3]), &[0.36, 0.91, 1.44]).is_err());
        assert!(compare(&ecsm, &direct(0.6, 0.055, vec![0.0; 3]), &[0.36, 0.9, 1.44]).is_err());
        assert!(compare(&ecsm, &direct(0.3, 0.055, vec![0.0; 2]), &[0.36, 0.9, 1.44]).is_err());
    }
}
