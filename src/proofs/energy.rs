// ---------------------------------------------------------------------------
// energy.rs: internal energy against a long window and the written groups
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::data::axis;
use crate::data::cells::{CellDesc, Sense};
use crate::data::header::ArcGrid;
use crate::data::interp;
use crate::data::raw::{EdgeResult, OutputLevels, Point};
use crate::liberty::parse::Group;
use crate::simulation::deck;

/// The second run's window, as a multiple of the first's.
pub const WINDOW_SCALE: f64 = 3.0;

/// Largest difference allowed, joules.
pub const BOUND_JOULES: f64 = 2e-15;

/// The cell cut to its first arc, both edges, that arc's grid, and the
/// points of the check: the largest load at the fastest and slowest slew,
/// and the smallest load at the fastest slew, where the output settles
/// first and the cell's own tail is the larger share.
pub fn check_part(cell: &CellDesc, grids: &[ArcGrid]) -> Result<(CellDesc, Vec<ArcGrid>, BTreeMap<String, Vec<(f64, f64)>>)> {
    let arc = cell.arcs.first().with_context(|| format!("{}: no arc", cell.cell))?;
    let grid = grids
        .iter()
        .find(|g| g.cell == cell.cell && g.pin == arc.pin && g.related_pin == arc.related_pin && g.when == arc.when)
        .with_context(|| format!("{} {}: no grid", cell.cell, arc.name()))?;
    let load = *grid.index_2.last().context("empty load index")?;
    let smallest = *grid.index_2.first().context("empty load index")?;
    let fastest = *grid.index_1.first().context("empty slew index")?;
    let slowest = *grid.index_1.last().context("empty slew index")?;
    let mut part = cell.clone();
    part.arcs.truncate(1);
    let points = BTreeMap::from([(arc.name(), vec![(fastest, smallest), (fastest, load), (slowest, load)])]);
    Ok((part, vec![grid.clone()], points))
}

/// The long run's result of the side state that the grid run chose at
/// (slew, load), or of the edge where it has none.
pub fn long_point<'a>(long: &'a [EdgeResult], grid: &EdgeResult, slew: f64, load: f64) -> Result<&'a Point> {
    let chosen = crate::simulation::states::chosen_at(grid, slew, load)?;
    let label = match chosen {
        Some(state) => deck::state_label(&grid.arc, state),
        None => grid.arc.clone(),
    };
    let result = long
        .iter()
        .find(|e| e.arc == label && e.edge == grid.edge)
        .with_context(|| format!("{label} {}: no long-window run", grid.edge))?;
    find_point(result, slew, load)
}

pub fn find_point(result: &EdgeResult, slew: f64, load: f64) -> Result<&Point> {
    result
        .points
        .iter()
        .find(|p| axis::same(p.slew, slew) && axis::same(p.load, load))
        .with_context(|| format!("{} {} slew {slew} load {load}: no such point", result.arc, result.edge))
}

/// An internal_power table of a written pin: the input's own group (no
/// related_pin) or the output's group on `related_pin` under `when`.
fn power_table<'a>(library: &'a Group, cell: &str, pin: &str, related_pin: Option<&str>, when: Option<&str>, name: &'a str) -> Result<Option<&'a Group>> {
    let pin_group = library.cell_pin(cell, pin).context("the written library")?;
    let mut groups = pin_group.groups("internal_power").filter(|g| g.simple("related_pin") == related_pin && g.simple("when") == when);
    let Some(group) = groups.next() else {
        return Ok(None);
    };
    if groups.next().is_some() {
        bail!("{cell} {pin}: more than one internal_power group on {related_pin:?} when {when:?}");
    }
    Ok(group.groups(name).next())
}

fn index(table: &Group, name: &str, at: &str) -> Result<Vec<f64>> {
    let list = table.number_list(name).with_context(|| format!("{at}: no {name}"))?;
    list.map_err(|garbled| garbled.named(format!("{at}: {name} garbled")))
}

fn values(table: &Group, at: &str) -> Result<Vec<Vec<f64>>> {
    let rows = table.number_rows("values").with_context(|| format!("{at}: no values"))?;
    rows.map_err(|garbled| garbled.named(format!("{at}: values garbled")))
}

/// An input's written no-output energy at a slew of its index, library units;
/// zero where the pin has no group (every toggle of it moves an output).
pub fn input_entry(library: &Group, cell: &str, pin: &str, rise: bool, slew: f64) -> Result<f64> {
    let name = if rise { "rise_power" } else { "fall_power" };
    let at = format!("{cell} {pin} {name}");
    let group = power_table(library, cell, pin, None, None, name)?;
    let Some(table) = group else {
        let other = power_table(library, cell, pin, None, None, if rise { "fall_power" } else { "rise_power" })?;
        if other.is_some() {
            bail!("{at}: missing beside its other edge");
        }
        return Ok(0.0);
    };
    let slews = index(table, "index_1", &at)?;
    let rows = values(table, &at)?;
    let row = match rows.as_slice() {
        [row] if row.len() == slews.len() => row,
        _ => bail!("{at}: values are not one row of {}", slews.len()),
    };
    let k = axis::position(&slews, slew).with_context(|| format!("{at}: slew {slew} is not on its index {slews:?}"))?;
    Ok(row[k])
}

/// An output's written internal_power entry on `related_pin` under `when` at
/// (slew, load), bilinear between grid points, library units.
#[allow(clippy::too_many_arguments)]
pub fn output_entry(library: &Group, cell: &str, pin: &str, related_pin: &str, when: Option<&str>, rise: bool, slew: f64, load: f64) -> Result<f64> {
    let name = if rise { "rise_power" } else { "fall_power" };
    let at = format!("{cell} {pin} {name} on {related_pin}{}", when.map(|w| format!(" when {w}")).unwrap_or_default());
    let table = power_table(library, cell, pin, Some(related_pin), when, name)?.with_context(|| format!("{at}: not in the written library"))?;
    let index_1 = index(table, "index_1", &at)?;
    let index_2 = index(table, "index_2", &at)?;
    interp::bilinear(&index_1, &index_2, &values(table, &at)?, slew, load).with_context(|| at.clone())
}

/// The written groups of one event, joules: the event input's group at its
/// edge, plus each switching output's group on the event pin at its edge.
/// Returns the sum and a line naming each term.
#[allow(clippy::too_many_arguments)]
pub fn written_sum(
    library: &Group,
    energy_unit: f64,
    cell: &str,
    event_pin: &str,
    when: Option<&str>,
    event: Sense,
    slew: f64,
    load: f64,
    outputs: &[OutputLevels],
    vdd: f64,
) -> Result<(f64, String)> {
    let event_rise = event == Sense::Rise;
    let input = input_entry(library, cell, event_pin, event_rise, slew)? * energy_unit;
    let mut sum = input;
    let mut terms = vec![format!("{event_pin} {} {:.3} fJ", event.name(), input * 1e15)];
    let switched: Vec<&OutputLevels> = outputs.iter().filter(|o| o.switched(vdd)).collect();
    if switched.is_empty() {
        bail!("{cell} {event_pin} {}: no output switched in the event", event.name());
    }
    for output in switched {
        let rise = output.rose(vdd);
        let entry = output_entry(library, cell, &output.pin, event_pin, when, rise, slew, load)? * energy_unit;
        sum += entry;
        terms.push(format!("{} {} {:.3} fJ", output.pin, if rise { "rise" } else { "fall" }, entry * 1e15));
    }
    Ok((sum, terms.join(" + ")))
}

/// One point of the check, joules.
#[derive(Debug, Clone)]
pub struct Row {
    pub name: String,
    pub slew: f64,
    pub load: f64,
    /// internal energy of the grid run and of the long-window run
    pub grid: f64,
    pub long: f64,
    /// the written groups of the event
    pub written: f64,
    pub terms: String,
}

impl Row {
    /// A line a miss: the long window, then the written groups, each against
    /// the long-window run; a difference at the bound is within.
    pub fn misses(&self) -> Vec<String> {
        let mut misses = Vec::new();
        let long = (self.grid - self.long).abs();
        if !(long <= BOUND_JOULES) {
            misses.push(format!("{}: the window three times as long moves the internal energy by {:.3} fJ, past {:.0} fJ", self.at(), long * 1e15, BOUND_JOULES * 1e15));
        }
        let written = (self.written - self.long).abs();
        if !(written <= BOUND_JOULES) {
            misses.push(format!("{}: the written groups sum to {:.3} fJ ({}), {:.3} fJ from the event", self.at(), self.written * 1e15, self.terms, written * 1e15));
        }
        misses
    }

    fn at(&self) -> String {
        format!("{} slew {} load {}", self.name, self.slew, self.load)
    }

    pub fn line(&self) -> String {
        format!(
            "{}: internal energy {:.3} fJ, {:.3} fJ over a window three times as long; written groups {:.3} fJ ({})",
            self.at(),
            self.grid * 1e15,
            self.long * 1e15,
            self.written * 1e15,
            self.terms
        )
    }
}

/// The rows as CSV, fJ.
pub fn csv(rows: &[Row]) -> String {
    let mut text = String::from("edge,slew,load,grid_fj,long_fj,written_fj\n");
    for row in rows {
        text.push_str(&format!("{},{},{},{:.4},{:.4},{:.4}\n", row.name, row.slew, row.load, row.grid * 1e15, row.long * 1e15, row.written * 1e15));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::parse::parse_liberty;

    fn row(grid: f64, long: f64, written: f64) -> Row {
        Row { name: "c Q-CLK rise".into(), slew: 0.01, load: 0.5, grid: grid * 1e-15, long: long * 1e-15, written: written * 1e-15, terms: String::new() }
    }

    #[test]
    fn check_points_take_both_ends_of_the_load_axis() {
        let text = std::fs::read_to_string(format!("{}/cells/sky130_fd_sc_hd__dfrtp_4.toml", env!("CARGO_MANIFEST_DIR"))).unwrap();
        let cell = CellDesc::from_text(&text, "dfrtp_4").unwrap();
        let grid = |related: &str, index_1: Vec<f64>| ArcGrid {
            cell: cell.cell.clone(),
            pin: "Q".into(),
            related_pin: related.into(),
            when: None,
            index_1,
            index_2: vec![0.0005, 0.01, 0.3],
        };
        let grids = [grid("RESET_B", vec![0.02, 1.0]), grid("CLK", vec![0.01, 0.1, 1.5])];
        let (part, chosen, points) = check_part(&cell, &grids).unwrap();
        assert_eq!(part.arcs.len(), 1);
        assert_eq!(chosen[0].related_pin, "CLK");
        assert_eq!(points["Q-CLK"], [(0.01, 0.0005), (0.01, 0.3), (1.5, 0.3)]);
        assert!(check_part(&cell, &grids[..1]).is_err());
    }

    #[test]
    fn bound_is_two_femtojoules_either_way() {
        assert!(row(30.0, 32.0, 32.0).misses().is_empty());
        assert!(row(32.0, 30.0, 30.0).misses().is_empty());
        assert_eq!(row(30.0, 32.01, 32.01).misses().len(), 1);
        assert_eq!(row(32.01, 30.0, 30.0).misses().len(), 1);
        assert_eq!(row(30.0, 30.0, 27.99).misses().len(), 1);
        assert_eq!(row(30.0, 30.0, 32.01).misses().len(), 1);
        assert_eq!(row(f64::NAN, 30.0, 30.0).misses().len(), 1);
    }

    // a flop with two outputs whose groups hold half of an event each; the
    // corners of every table differ
    const LIBRARY: &str = r#"library (t) {
        voltage_unit : "1V";
        capacitive_load_unit (1, pf);
        cell (f) {
            pin (CLK) {
                internal_power () {
                    rise_power (p7) { index_1 ("0.01, 1.5"); values ("0.006, 0.007"); }
                    fall_power (p7) { index_1 ("0.01, 1.5"); values ("0.010, 0.011"); }
                }
            }
            pin (Q) {
                internal_power () {
                    related_pin : "CLK";
                    rise_power (p77) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.3"); values ("0.012, 0.014", "0.013, 0.016"); }
                    fall_power (p77) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.3"); values ("0.025, 0.027", "0.028, 0.031"); }
                }
            }
            pin (Q_N) {
                internal_power () {
                    related_pin : "CLK";
                    rise_power (p77) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.32"); values ("0.0125, 0.0145", "0.0135, 0.0165"); }
                    fall_power (p77) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.32"); values ("0.0155, 0.0175", "0.0185, 0.0215"); }
                }
            }
            pin (D) { }
        }
    }"#;

    fn levels(pin: &str, rise: bool) -> OutputLevels {
        let (before, end) = if rise { (0.0, 1.8) } else { (1.8, 0.0) };
        OutputLevels { pin: pin.into(), before, end, window_end: end }
    }

    #[test]
    fn capture_sums_the_input_and_both_outputs() {
        let library = parse_liberty(LIBRARY).unwrap();
        let unit = crate::liberty::header::energy_unit(&library).unwrap();
        assert_eq!(unit, 1e-12);

        // CLK rise 6 fJ, Q rise 14 fJ at the largest load, Q_N fall at 0.3 pF
        // of its 0.32 pF axis: 15.5 + (17.5 - 15.5) x 0.299 / 0.319 fJ
        let outputs = [levels("Q", true), levels("Q_N", false)];
        let (sum, terms) = written_sum(&library, unit, "f", "CLK", None, Sense::Rise, 0.01, 0.3, &outputs, 1.8).unwrap();
        let q_n = 15.5 + 2.0 * 0.299 / 0.319;
        assert!((sum * 1e15 - (6.0 + 14.0 + q_n)).abs() < 1e-9, "{sum:e} {terms}");

        // the swapped edges give another sum: Q fall and Q_N rise
        let swapped = [levels("Q", false), levels("Q_N", true)];
        let (other, _) = written_sum(&library, unit, "f", "CLK", None, Sense::Rise, 0.01, 0.3, &swapped, 1.8).unwrap();
        assert!((other - sum).abs() > 2e-15);

        // off the grid in both axes and in the last interval
        let q = output_entry(&library, "f", "Q", "CLK", None, true, 1.0, 0.2).unwrap();
        let (u, v) = ((1.0 - 0.01) / 1.49, (0.2 - 0.001) / 0.299);
        let by_hand = (1.0 - u) * (1.0 - v) * 0.012 + u * (1.0 - v) * 0.013 + (1.0 - u) * v * 0.014 + u * v * 0.016;
        assert!((q - by_hand).abs() < 1e-15);
    }

    /// Groups split by when on one related pin: each is read under its own
    /// when, and none without one.
    #[test]
    fn groups_split_by_when_are_read_apart() {
        let split = r#"library (t) {
            voltage_unit : "1V";
            capacitive_load_unit (1, pf);
            cell (f) {
                pin (Q) {
                    internal_power () {
                        related_pin : "CLK";
                        when : "D";
                        rise_power (p77) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.3"); values ("0.012, 0.014", "0.013, 0.016"); }
                    }
                    internal_power () {
                        related_pin : "CLK";
                        when : "!D";
                        rise_power (p77) { index_1 ("0.01, 1.5"); index_2 ("0.001, 0.3"); values ("0.002, 0.004", "0.003, 0.005"); }
                    }
                }
            }
        }"#;
        let library = parse_liberty(&split).unwrap();
        assert_eq!(output_entry(&library, "f", "Q", "CLK", Some("D"), true, 0.01, 0.001).unwrap(), 0.012);
        assert_eq!(output_entry(&library, "f", "Q", "CLK", Some("!D"), true, 0.01, 0.001).unwrap(), 0.002);
        assert!(output_entry(&library, "f", "Q", "CLK", None, true, 0.01, 0.001).is_err());
        assert!(output_entry(&library, "f", "Q", "CLK", Some("!D"), false, 0.01, 0.001).is_err());
    }

    #[test]
    fn missing_or_garbled_groups_fail() {
        let library = parse_liberty(LIBRARY).unwrap();
        let outputs = [levels("Q", true)];

        // D has no group: its toggles count nothing of their own
        assert_eq!(input_entry(&library, "f", "D", true, 0.01).unwrap(), 0.0);

        // the input's slew off its index, an output with no group, no switching output
        assert!(input_entry(&library, "f", "CLK", true, 0.1).is_err());
        assert!(written_sum(&library, 1e-12, "f", "D", None, Sense::Rise, 0.01, 0.3, &outputs, 1.8).is_err());
        assert!(written_sum(&library, 1e-12, "f", "CLK", None, Sense::Rise, 0.01, 0.3, &[], 1.8).is_err());
        assert!(written_sum(&library, 1e-12, "g", "CLK", None, Sense::Rise, 0.01, 0.3, &outputs, 1.8).is_err());

        let garbled = LIBRARY.replace("values (\"0.006, 0.007\")", "values (\"0.006, 0.0x7\")");
        let library = parse_liberty(&garbled).unwrap();
        assert!(input_entry(&library, "f", "CLK", true, 0.01).is_err());
        let short = LIBRARY.replace("values (\"0.006, 0.007\")", "values (\"0.006\")");
        let library = parse_liberty(&short).unwrap();
        assert!(input_entry(&library, "f", "CLK", true, 0.01).is_err());
        let one_edge = LIBRARY.replace("rise_power (p7) { index_1 (\"0.01, 1.5\"); values (\"0.006, 0.007\"); }", "");
        let library = parse_liberty(&one_edge).unwrap();
        assert!(input_entry(&library, "f", "CLK", true, 0.01).is_err());
    }
}
