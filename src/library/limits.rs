// ---------------------------------------------------------------------------
// limits.rs: pin slew and load limits from the table grids
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use crate::data::model::{Cell, Direction, Library, Pin, Table};

/// max_transition of the inputs and outputs and max_capacitance of the
/// outputs, in the library's own units, with the header's
/// default_max_transition.
#[derive(Debug, Clone, PartialEq)]
pub struct Limits {
    pub transition: BTreeMap<(String, String), f64>,
    pub capacitance: BTreeMap<(String, String), f64>,
    pub output_transition: BTreeMap<(String, String), f64>,
    pub default_transition: f64,
}

impl Limits {
    /// A pin with no table gets no limit of its own. The default is the
    /// least input limit, and a library with none fails.
    pub fn of(library: &Library) -> Result<Limits> {
        let mut transition = BTreeMap::new();
        let mut capacitance = BTreeMap::new();
        let mut output_transition = BTreeMap::new();
        for cell in &library.cells {
            for pin in &cell.pins {
                let key = (cell.name.clone(), pin.name.clone());
                match pin.direction {
                    Direction::Input => {
                        if let Some(value) = max_transition(cell, pin)? {
                            transition.insert(key, value);
                        }
                    }
                    Direction::Output => {
                        if let Some(value) = max_capacitance(cell, pin)? {
                            capacitance.insert(key.clone(), value);
                        }
                        if let Some(value) = output_max_transition(cell, pin)? {
                            output_transition.insert(key, value);
                        }
                    }
                    Direction::Internal => {}
                }
            }
        }
        let Some(default_transition) = transition.values().copied().reduce(f64::min) else {
            bail!("library {}: no input has a table to set default_max_transition from", library.name);
        };
        Ok(Limits { transition, capacitance, output_transition, default_transition })
    }

    /// The attributes and values written on one pin.
    pub fn pin(&self, cell: &str, pin: &Pin) -> Vec<(&'static str, f64)> {
        let key = (cell.to_string(), pin.name.clone());
        let found = match pin.direction {
            Direction::Input => vec![("max_transition", self.transition.get(&key))],
            Direction::Output => vec![("max_transition", self.output_transition.get(&key)), ("max_capacitance", self.capacitance.get(&key))],
            Direction::Internal => Vec::new(),
        };
        found.into_iter().filter_map(|(name, value)| value.map(|v| (name, *v))).collect()
    }
}

/// Every table whose index_1 is the input's own transition: the timing and
/// internal_power groups related to it, and its own internal_power.
fn transition_tables<'a>(cell: &'a Cell, input: &'a Pin) -> Vec<(String, &'a Table)> {
    let mut list = Vec::new();
    for pin in &cell.pins {
        for timing in pin.timing.iter().filter(|t| t.related_pin == input.name) {
            for (name, table) in timing.tables() {
                list.push((format!("{} timing {name}", pin.name), table));
            }
        }
        for group in pin.internal_power.iter().filter(|g| g.related_pin.as_deref() == Some(input.name.as_str())) {
            for (name, table) in group.tables() {
                list.push((format!("{} internal_power {name}", pin.name), table));
            }
        }
    }
    for group in &input.internal_power {
        for (name, table) in group.tables() {
            list.push((format!("{} own internal_power {name}", input.name), table));
        }
    }
    list
}

/// The largest value of an axis that ascends; an empty, unordered,
/// non-finite or non-positive axis fails.
fn largest(axis: &[f64], at: &str) -> Result<f64> {
    let Some(&last) = axis.last() else {
        bail!("{at}: empty");
    };
    if axis.iter().any(|v| !v.is_finite()) {
        bail!("{at}: {axis:?} holds a value that is not a number");
    }
    if axis.windows(2).any(|w| w[1] <= w[0]) {
        bail!("{at}: {axis:?} does not ascend");
    }
    if last <= 0.0 {
        bail!("{at}: largest value {last} is not positive");
    }
    Ok(last)
}

// pin limits

/// The least of the tables' largest values on one axis.
fn least(tables: &[(String, &Table)], axis: fn(&Table) -> &[f64], at: &str) -> Result<Option<f64>> {
    let mut least: Option<f64> = None;
    for (name, table) in tables {
        let value = largest(axis(table), &format!("{at}: {name}"))?;
        least = Some(least.map_or(value, |l| l.min(value)));
    }
    Ok(least)
}

/// The least, over the tables indexed by the input's transition, of each
/// table's largest index_1 value, so that no table of the pin is read past
/// its grid. None where the pin has no such table.
pub fn max_transition(cell: &Cell, input: &Pin) -> Result<Option<f64>> {
    let tables = transition_tables(cell, input);
    least(&tables, |t| &t.index_1, &format!("{} {} index_1", cell.name, input.name))
}

/// The least, over the output's timing and internal_power tables, of each
/// table's largest index_2 value. None where the pin has no table.
pub fn max_capacitance(cell: &Cell, output: &Pin) -> Result<Option<f64>> {
    let mut tables = Vec::new();
    for group in &output.timing {
        for (name, table) in group.tables() {
            tables.push((format!("timing from {} {name}", group.related_pin), table));
        }
    }
    for group in &output.internal_power {
        let related = group.related_pin.as_deref().unwrap_or("no pin");
        for (name, table) in group.tables() {
            tables.push((format!("internal_power from {related} {name}"), table));
        }
    }
    least(&tables, |t| &t.index_2, &format!("{} {} index_2", cell.name, output.name))
}

/// The largest entry of the output's transition tables: within its
/// max_capacitance and its inputs' max_transition the output reaches it, so
/// OpenSTA must not hold the output to the inputs' default. None where the
/// pin has no transition table.
pub fn output_max_transition(cell: &Cell, output: &Pin) -> Result<Option<f64>> {
    let mut greatest: Option<f64> = None;
    for group in &output.timing {
        for table in [&group.rise_transition, &group.fall_transition].into_iter().flatten() {
            for value in table.values.iter().flatten() {
                if !value.is_finite() {
                    bail!("{} {} transition from {}: {value} is not a number", cell.name, output.name, group.related_pin);
                }
                greatest = Some(greatest.map_or(*value, |g| g.max(*value)));
            }
        }
    }
    Ok(greatest)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::model::{Direction, InternalPower, Timing};

    fn grid(index_1: &[f64], index_2: &[f64]) -> Table {
        let width = index_2.len().max(1);
        Table { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: vec![vec![0.25; width]; index_1.len()] }
    }

    fn timing(related_pin: &str, table: Table) -> Timing {
        Timing {
            related_pin: related_pin.to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: "negative_unate".to_string(),
            when: None,
            sdf_cond: None,
            cell_rise: Some(table.clone()),
            cell_fall: Some(table.clone()),
            rise_transition: Some(table.clone()),
            fall_transition: Some(table),
            ecsm_rise: Vec::new(),
            ecsm_fall: Vec::new(),
            rise_energy: None,
            fall_energy: None,
        }
    }

    fn power(related_pin: Option<&str>, table: Table) -> InternalPower {
        InternalPower { related_pin: related_pin.map(str::to_string), when: None, rise_power: Some(table.clone()), fall_power: Some(table) }
    }

    fn pin(name: &str, direction: Direction) -> Pin {
        Pin {
            name: name.to_string(),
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

    fn cell(name: &str, pins: Vec<Pin>) -> Cell {
        Cell {
            name: name.to_string(),
            area: 3.75,
            ff: None,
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

    /// Inputs A and B; Y has one arc from each on the two grids given.
    fn gate(from_a: Table, from_b: Table) -> Cell {
        let mut output = pin("Y", Direction::Output);
        output.timing = vec![timing("A", from_a), timing("B", from_b)];
        cell("gate", vec![pin("A", Direction::Input), pin("B", Direction::Input), output])
    }

    fn named<'a>(cell: &'a Cell, name: &str) -> &'a Pin {
        cell.pins.iter().find(|p| p.name == name).unwrap()
    }

    fn library(cells: Vec<Cell>) -> Library {
        Library { name: "unit".to_string(), cells }
    }

    #[test]
    fn an_input_takes_the_least_last_slew_of_its_tables() {
        // two arcs of one clock pin, ending at 1.5 and 1.2, in both orders
        for (first, second) in [(1.5, 1.2), (1.2, 1.5)] {
            let mut output = pin("Q", Direction::Output);
            output.timing = vec![timing("CLK", grid(&[0.01, first], &[0.001, 0.1])), timing("CLK", grid(&[0.01, second], &[0.001, 0.1]))];
            let mut clock = pin("CLK", Direction::Input);
            clock.clock = true;
            let flop = cell("flop", vec![clock, output]);
            assert_eq!(max_transition(&flop, named(&flop, "CLK")).unwrap(), Some(1.2));
        }

        // each input only from its own arcs
        let both = gate(grid(&[0.01, 0.9], &[0.001, 0.1]), grid(&[0.01, 1.1], &[0.001, 0.2]));
        assert_eq!(max_transition(&both, named(&both, "A")).unwrap(), Some(0.9));
        assert_eq!(max_transition(&both, named(&both, "B")).unwrap(), Some(1.1));

        // an output power group of the arc and the pin's own power count too
        let mut shorter = gate(grid(&[0.01, 1.5], &[0.001, 0.1]), grid(&[0.01, 1.5], &[0.001, 0.1]));
        shorter.pins[2].internal_power.push(power(Some("A"), grid(&[0.01, 1.4], &[0.001, 0.1])));
        shorter.pins[1].internal_power.push(power(None, grid(&[0.01, 1.3], &[])));
        assert_eq!(max_transition(&shorter, named(&shorter, "A")).unwrap(), Some(1.4));
        assert_eq!(max_transition(&shorter, named(&shorter, "B")).unwrap(), Some(1.3));
    }

    #[test]
    fn an_input_with_no_arc_takes_its_own_power_tables() {
        let mut data = pin("D", Direction::Input);
        data.internal_power.push(power(None, grid(&[0.01, 0.65, 1.5], &[])));
        let flop = cell("flop", vec![data, pin("E", Direction::Input)]);
        assert_eq!(max_transition(&flop, named(&flop, "D")).unwrap(), Some(1.5));
        assert_eq!(max_transition(&flop, named(&flop, "E")).unwrap(), None);
        let limits = Limits::of(&library(vec![flop])).unwrap();
        assert_eq!(limits.transition.len(), 1);
        assert_eq!(limits.default_transition, 1.5);
    }

    #[test]
    fn an_output_takes_the_least_last_load_of_its_tables() {
        for (first, second) in [(0.3, 0.2), (0.2, 0.3)] {
            let cell = gate(grid(&[0.01, 1.5], &[0.001, first]), grid(&[0.01, 1.5], &[0.001, second]));
            assert_eq!(max_capacitance(&cell, named(&cell, "Y")).unwrap(), Some(0.2));
        }
        let mut cell = gate(grid(&[0.01, 1.5], &[0.001, 0.3]), grid(&[0.01, 1.5], &[0.001, 0.3]));
        cell.pins[2].internal_power.push(power(Some("B"), grid(&[0.01, 1.5], &[0.001, 0.25])));
        assert_eq!(max_capacitance(&cell, named(&cell, "Y")).unwrap(), Some(0.25));
        let lone = self::cell("lone", vec![pin("Y", Direction::Output)]);
        assert_eq!(max_capacitance(&lone, named(&lone, "Y")).unwrap(), None);
    }

    #[test]
    fn the_default_is_the_least_input_limit() {
        for (first, second) in [(1.5, 0.9), (0.9, 1.5)] {
            let one = gate(grid(&[0.01, first], &[0.001, 0.1]), grid(&[0.01, first], &[0.001, 0.1]));
            let mut two = gate(grid(&[0.01, second], &[0.001, 0.1]), grid(&[0.01, second], &[0.001, 0.1]));
            two.name = "other".to_string();
            let limits = Limits::of(&library(vec![one, two])).unwrap();
            assert_eq!(limits.default_transition, 0.9);
            assert_eq!(limits.transition.len(), 4);
            assert_eq!(limits.capacitance.len(), 2);
        }
    }

    #[test]
    fn a_library_without_input_limits_fails() {
        let error = Limits::of(&library(vec![cell("lone", vec![pin("A", Direction::Input), pin("Y", Direction::Output)])])).unwrap_err();
        assert!(error.to_string().contains("no input has a table"), "{error}");
        assert!(Limits::of(&library(Vec::new())).is_err());
    }

    #[test]
    fn a_garbled_grid_fails() {
        let good = grid(&[0.01, 1.5], &[0.001, 0.1]);
        let cases: [(Table, &str); 7] = [
            (grid(&[], &[0.001, 0.1]), "gate A index_1: Y timing cell_rise: empty"),
            (grid(&[0.01, 1.5], &[]), "gate Y index_2: timing from A cell_rise: empty"),
            (grid(&[1.5, 0.01], &[0.001, 0.1]), "does not ascend"),
            (grid(&[0.01, 0.01], &[0.001, 0.1]), "does not ascend"),
            (grid(&[0.01, f64::NAN], &[0.001, 0.1]), "not a number"),
            (grid(&[-0.2, -0.1], &[0.001, 0.1]), "is not positive"),
            (grid(&[-0.1, 0.0], &[0.001, 0.1]), "is not positive"),
        ];
        let edge = gate(grid(&[0.0, 1e-9], &[0.0, 1e-9]), good.clone());
        assert_eq!(max_transition(&edge, named(&edge, "A")).unwrap(), Some(1e-9));
        assert_eq!(max_capacitance(&edge, named(&edge, "Y")).unwrap(), Some(1e-9));
        for (bad, expected) in cases {
            let error = Limits::of(&library(vec![gate(bad, good.clone())])).unwrap_err();
            assert!(error.to_string().contains(expected), "{error}");
        }
        let mut flat = gate(good.clone(), good.clone());
        flat.pins[2].internal_power.push(power(Some("A"), grid(&[0.01, 1.5], &[])));
        let error = Limits::of(&library(vec![flat])).unwrap_err();
        assert!(error.to_string().contains("gate Y index_2: internal_power from A rise_power: empty"), "{error}");
    }

    #[test]
    fn an_output_takes_the_greatest_entry_of_its_transition_tables() {
        // two arcs whose slowest transitions differ, in both orders
        for (first, second) in [(1.9, 1.4), (1.4, 1.9)] {
            let slow = |value: f64| Table { index_1: vec![0.01, 1.5], index_2: vec![0.001, 0.1], values: vec![vec![0.02, 0.3], vec![0.4, value]] };
            let mut arcs = gate(grid(&[0.01, 1.5], &[0.001, 0.1]), grid(&[0.01, 1.5], &[0.001, 0.1]));
            arcs.pins[2].timing[0].rise_transition = Some(slow(first));
            arcs.pins[2].timing[1].fall_transition = Some(slow(second));
            assert_eq!(output_max_transition(&arcs, named(&arcs, "Y")).unwrap(), Some(1.9));
            let limits = Limits::of(&library(vec![arcs.clone()])).unwrap();
            let written = limits.pin("gate", named(&arcs, "Y"));
            assert_eq!(written[0], ("max_transition", 1.9));
            assert_eq!(written[1].0, "max_capacitance");
        }

        // no arc, no limit; a value that is not a number fails
        let bare = cell("bare", vec![pin("Y", Direction::Output)]);
        assert_eq!(output_max_transition(&bare, named(&bare, "Y")).unwrap(), None);
        let mut garbled = gate(grid(&[0.01, 1.5], &[0.001, 0.1]), grid(&[0.01, 1.5], &[0.001, 0.1]));
        garbled.pins[2].timing[0].rise_transition.as_mut().unwrap().values[1][1] = f64::NAN;
        assert!(output_max_transition(&garbled, named(&garbled, "Y")).is_err());
    }
}
