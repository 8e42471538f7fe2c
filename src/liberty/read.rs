// ---------------------------------------------------------------------------
// liberty/read.rs: a written library read back as the Verilog and SDF writers
// see it (pins, capacitances, functions, storage and NLDM timing tables)
// ---------------------------------------------------------------------------
//
// The Verilog and SDF writers take their numbers from the Liberty text that
// OpenSTA reads, not from the figures before they were printed, so that a
// specify or IOPATH delay is the written tables' own value. ECSM waveforms,
// energy, internal power, leakage and test_cell are not read.

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};

use crate::data::header::Unit;
use crate::data::model::{Cell, Direction, Ff, Latch, Library, Pin, PinCapacitance, Statetable, Table, Timing};
use crate::liberty::header::{capacitive_load_unit, time_unit};
use crate::liberty::parse::{Group, Item, argument_numbers, parse_liberty};

/// A written library: its units and cells, tables in library units.
#[derive(Debug, Clone)]
pub struct Written {
    pub time_unit: Unit,
    pub capacitive_load_unit: Unit,
    pub library: Library,
}

impl Written {
    pub fn read(path: &Path) -> Result<Written> {
        let text = std::fs::read_to_string(path).with_context(|| format!("{}: cannot read (run alcurve lib)", path.display()))?;
        Written::from_text(&text, &path.display().to_string())
    }

    pub fn from_text(text: &str, origin: &str) -> Result<Written> {
        let group = parse_liberty(text).with_context(|| origin.to_string())?;
        let within = || origin.to_string();
        let library = read_library(&group).with_context(within)?;
        Ok(Written { time_unit: time_unit(&group).with_context(within)?, capacitive_load_unit: capacitive_load_unit(&group).with_context(within)?, library })
    }

    pub fn cell(&self, name: &str) -> Result<&Cell> {
        self.library.cells.iter().find(|c| c.name == name).with_context(|| format!("{name}: not in the written library"))
    }
}

fn first_arg(group: &Group) -> Result<&str> {
    group.args.first().map(String::as_str).with_context(|| format!("line {}: {} group without a name", group.line, group.kind))
}

fn text(group: &Group, name: &str) -> Option<String> {
    group.simple(name).map(str::to_string)
}

fn number(group: &Group, name: &str, at: &str) -> Result<Option<f64>> {
    group.number(name).transpose().map_err(|garbled| garbled.named(format!("{at}: {name}")))
}

/// The two axis variables of each lu_table_template, by name.
fn templates(library: &Group) -> Result<BTreeMap<String, (String, Option<String>)>> {
    let mut out = BTreeMap::new();
    for template in library.groups("lu_table_template") {
        let name = first_arg(template)?;
        let variable_1 = template.simple("variable_1").with_context(|| format!("template {name}: no variable_1"))?;
        out.insert(name.to_string(), (variable_1.to_string(), text(template, "variable_2")));
    }
    Ok(out)
}

fn list(group: &Group, name: &str, at: &str) -> Result<Vec<f64>> {
    let list = group.number_list(name).with_context(|| format!("{at}: no {name}"))?;
    list.map_err(|garbled| garbled.named(format!("{at}: {name}")))
}

/// index_1, index_2 and values of a two-axis table group as written, each
/// row as long as index_2 and one row a value of index_1.
pub fn table_lists(group: &Group, at: &str) -> Result<Table> {
    let index_1 = list(group, "index_1", at)?;
    let index_2 = list(group, "index_2", at)?;
    if index_1.is_empty() || index_2.is_empty() {
        bail!("{at}: empty index_1 or index_2");
    }
    let rows = group.number_rows("values").with_context(|| format!("{at}: no values"))?.map_err(|garbled| garbled.named(format!("{at}: values")))?;
    if rows.len() != index_1.len() {
        bail!("{at}: {} rows of values for {} slews in index_1", rows.len(), index_1.len());
    }
    let mut values = Vec::with_capacity(rows.len());
    for (i, row) in rows.into_iter().enumerate() {
        if row.len() != index_2.len() {
            bail!("{at}: values row {} holds {} values for {} loads in index_2", i + 1, row.len(), index_2.len());
        }
        values.push(row);
    }
    Ok(Table { index_1, index_2, values })
}

/// A timing table on input_net_transition by total_output_net_capacitance.
fn table(group: &Group, templates: &BTreeMap<String, (String, Option<String>)>, at: &str) -> Result<Table> {
    let name = first_arg(group)?;
    let (variable_1, variable_2) = templates.get(name).with_context(|| format!("{at}: template {name} is not in the library"))?;
    if variable_1 != "input_net_transition" || variable_2.as_deref() != Some("total_output_net_capacitance") {
        bail!("{at}: template {name} is {variable_1} by {variable_2:?}, not input_net_transition by total_output_net_capacitance");
    }
    table_lists(group, at)
}

fn single_table(timing: &Group, kind: &str, templates: &BTreeMap<String, (String, Option<String>)>, at: &str) -> Result<Option<Table>> {
    let mut groups = timing.groups(kind);
    let Some(first) = groups.next() else {
        return Ok(None);
    };
    if groups.next().is_some() {
        bail!("{at}: two {kind} tables");
    }
    table(first, templates, &format!("{at} {kind}")).map(Some)
}

fn timing(group: &Group, templates: &BTreeMap<String, (String, Option<String>)>, at: &str) -> Result<Timing> {
    let related_pin = text(group, "related_pin").with_context(|| format!("{at}: timing without related_pin"))?;
    let at = format!("{at} from {related_pin}");
    let timing_type = text(group, "timing_type").unwrap_or_else(|| "combinational".to_string());
    let timing_sense = text(group, "timing_sense").with_context(|| format!("{at}: no timing_sense"))?;
    let tables = |kind: &str| single_table(group, kind, templates, &at);
    let timing = Timing {
        related_pin,
        timing_type,
        timing_sense,
        when: text(group, "when"),
        sdf_cond: text(group, "sdf_cond"),
        cell_rise: tables("cell_rise")?,
        cell_fall: tables("cell_fall")?,
        rise_transition: tables("rise_transition")?,
        fall_transition: tables("fall_transition")?,
        ecsm_rise: Vec::new(),
        ecsm_fall: Vec::new(),
        rise_energy: None,
        fall_energy: None,
    };
    if timing.cell_rise.is_none() && timing.cell_fall.is_none() {
        bail!("{at}: timing group without cell_rise or cell_fall");
    }
    if timing.cell_rise.is_some() != timing.rise_transition.is_some() || timing.cell_fall.is_some() != timing.fall_transition.is_some() {
        bail!("{at}: a delay table without its transition table, or the reverse");
    }
    Ok(timing)
}

fn direction(value: Option<&str>, at: &str) -> Result<Direction> {
    match value {
        Some("input") => Ok(Direction::Input),
        Some("output") => Ok(Direction::Output),
        Some("internal") => Ok(Direction::Internal),
        other => bail!("{at}: direction {other:?} is not input, output or internal"),
    }
}

fn pin(group: &Group, templates: &BTreeMap<String, (String, Option<String>)>, cell: &str) -> Result<Pin> {
    let name = first_arg(group)?.to_string();
    let at = format!("{cell} pin {name}");
    let direction = direction(group.simple("direction"), &at)?;
    let rise = number(group, "rise_capacitance", &at)?;
    let fall = number(group, "fall_capacitance", &at)?;
    let mean = number(group, "capacitance", &at)?;
    let capacitance = match (rise, fall, mean) {
        (Some(rise), Some(fall), _) => Some(PinCapacitance { rise, fall }),
        (None, None, Some(mean)) => Some(PinCapacitance { rise: mean, fall: mean }),
        (None, None, None) => None,
        _ => bail!("{at}: rise_capacitance without fall_capacitance, or the reverse"),
    };
    if direction == Direction::Input && capacitance.is_none() {
        bail!("{at}: an input without capacitance");
    }
    let timing = group.groups("timing").map(|g| timing(g, templates, &at)).collect::<Result<Vec<_>>>()?;
    Ok(Pin {
        name,
        direction,
        clock: group.simple("clock") == Some("true"),
        function: text(group, "function"),
        state_function: text(group, "state_function"),
        internal_node: text(group, "internal_node"),
        clock_gate_pin: ["clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin"]
            .into_iter()
            .find(|role| group.simple(role) == Some("true"))
            .map(str::to_string),
        capacitance,
        nextstate_type: text(group, "nextstate_type"),
        timing,
        internal_power: Vec::new(),
    })
}

fn names(group: &Group, at: &str) -> Result<[String; 2]> {
    match group.args.as_slice() {
        [a, b] => Ok([a.clone(), b.clone()]),
        other => bail!("{at}: {} group with {} names, two needed", group.kind, other.len()),
    }
}

fn ff(group: &Group, at: &str) -> Result<Ff> {
    let at = format!("{at} ff");
    Ok(Ff {
        names: names(group, &at)?,
        clocked_on: text(group, "clocked_on").with_context(|| format!("{at}: no clocked_on"))?,
        next_state: text(group, "next_state").with_context(|| format!("{at}: no next_state"))?,
        clear: text(group, "clear"),
        preset: text(group, "preset"),
        clear_preset_var1: text(group, "clear_preset_var1"),
        clear_preset_var2: text(group, "clear_preset_var2"),
    })
}

fn latch(group: &Group, at: &str) -> Result<Latch> {
    let at = format!("{at} latch");
    Ok(Latch {
        names: names(group, &at)?,
        enable: text(group, "enable").with_context(|| format!("{at}: no enable"))?,
        data_in: text(group, "data_in").with_context(|| format!("{at}: no data_in"))?,
        clear: text(group, "clear"),
        preset: text(group, "preset"),
    })
}

fn statetable(group: &Group, at: &str) -> Result<Statetable> {
    let at = format!("{at} statetable");
    let [inputs, nodes] = names(group, &at)?;
    let table = group.simple("table").with_context(|| format!("{at}: no table"))?;
    let split = |s: &str| s.split_whitespace().map(str::to_string).collect::<Vec<_>>();
    Ok(Statetable {
        inputs: split(&inputs),
        nodes: split(&nodes),
        table: table.split(',').map(|row| row.split_whitespace().collect::<Vec<_>>().join(" ")).filter(|r| !r.is_empty()).collect(),
    })
}

fn at_most_one<'g>(cell: &'g Group, kind: &'g str, at: &str) -> Result<Option<&'g Group>> {
    let mut groups = cell.groups(kind);
    let first = groups.next();
    if groups.next().is_some() {
        bail!("{at}: two {kind} groups");
    }
    Ok(first)
}

fn cell(group: &Group, templates: &BTreeMap<String, (String, Option<String>)>) -> Result<Cell> {
    let name = first_arg(group)?.to_string();
    let at = name.clone();
    Ok(Cell {
        area: number(group, "area", &at)?.with_context(|| format!("{at}: no area"))?,
        ff: at_most_one(group, "ff", &at)?.map(|g| ff(g, &at)).transpose()?,
        latch: at_most_one(group, "latch", &at)?.map(|g| latch(g, &at)).transpose()?,
        clock_gating_integrated_cell: text(group, "clock_gating_integrated_cell"),
        statetable: at_most_one(group, "statetable", &at)?.map(|g| statetable(g, &at)).transpose()?,
        test_cell: None,
        pg_pins: Vec::new(),
        pins: group.groups("pin").map(|g| pin(g, templates, &name)).collect::<Result<Vec<_>>>()?,
        cell_leakage_power: None,
        leakage_power: Vec::new(),
        name,
    })
}

/// Every index and values list of a group and the groups inside it, the
/// tables not read here as well, so that a garbled library fails whole.
fn lists_are_numbers(group: &Group) -> Result<()> {
    for item in &group.items {
        match item {
            Item::Complex { name, args, places } if matches!(name.as_str(), "index_1" | "index_2" | "index_3" | "values") => {
                argument_numbers(args, places).map_err(|garbled| garbled.named(format!("{} group: {name}", group.kind)))?;
            }
            Item::Group(inner) => lists_are_numbers(inner)?,
            _ => {}
        }
    }
    Ok(())
}

/// Cells of a parsed library group, with their pins, storage and timing.
pub fn read_library(library: &Group) -> Result<Library> {
    if library.kind != "library" {
        bail!("line {}: a {} group, not a library", library.line, library.kind);
    }
    lists_are_numbers(library)?;
    let templates = templates(library)?;
    let cells = library.groups("cell").map(|g| cell(g, &templates)).collect::<Result<Vec<_>>>()?;
    if cells.is_empty() {
        bail!("the library holds no cell");
    }
    Ok(Library { name: first_arg(library)?.to_string(), cells })
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"library ("small") {
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_derate_from_library : 1;
  lu_table_template ("t2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("inv") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : "combinational";
        timing_sense : "negative_unate";
        cell_rise ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.5");
        }
        rise_transition ("t2") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.05, 0.15", "0.07, 0.25");
        }
      }
    }
  }
}
"#;

    fn read(text: &str) -> Result<Written> {
        Written::from_text(text, "test")
    }

    #[test]
    fn pins_capacitances_and_tables_are_read() {
        let written = read(LIBRARY).unwrap();
        let inv = written.cell("inv").unwrap();
        assert_eq!(inv.area, 3.75);
        let a = &inv.pins[0];
        assert_eq!((a.direction, a.capacitance.as_ref().unwrap().rise, a.capacitance.as_ref().unwrap().fall), (Direction::Input, 0.0021, 0.0019));
        let timing = &inv.pins[1].timing[0];
        assert_eq!(timing.timing_sense, "negative_unate");
        assert_eq!(timing.cell_rise.as_ref().unwrap().values, vec![vec![0.1, 0.2], vec![0.3, 0.5]]);
        assert!(timing.cell_fall.is_none());
        assert!((written.time_unit.si - 1e-9).abs() < 1e-21);
    }

    #[test]
    fn a_garbled_number_is_reported_at_its_own_line() {
        let line_of = |text: &str, marker: &str| text.lines().position(|l| l.contains(marker)).unwrap() + 1;

        // a values row on the line after its attribute, in a table the reader takes
        let text = LIBRARY.replace("values (\"0.1, 0.2\", \"0.3, 0.5\");", "values (\"0.1, 0.2\", \\\n            \"0.3, 0.x5\");");
        let error = format!("{:#}", read(&text).unwrap_err());
        let line = line_of(&text, "0.x5");
        assert_eq!(line, line_of(&text, "values (\"0.1, 0.2\", \\") + 1);
        assert!(error.contains(&format!("line {line}: cell_rise group: values: not a number: '0.x5'")), "{error}");

        // a capacitance, whose group opened lines before
        let text = LIBRARY.replace("      capacitance : 0.002;", "      capacitance : 0.00z;");
        let error = format!("{:#}", read(&text).unwrap_err());
        assert!(error.contains(&format!("line {}: ", line_of(&text, "0.00z"))) && error.contains("capacitance: not a number: '0.00z'"), "{error}");
    }

    #[test]
    fn garbled_or_missing_parts_fail() {
        let cases = [
            (LIBRARY.replace("\"0.1, 0.2\"", "\"0.1, x\""), "not a number"),
            (LIBRARY.replace("\"0.1, 0.2\", \"0.3, 0.5\"", "\"0.1, 0.2\""), "rows of values"),
            (LIBRARY.replace("        rise_transition (\"t2\")", "        other (\"t2\")"), "without its transition"),
            (LIBRARY.replace("      capacitance : 0.002;\n      rise_capacitance : 0.0021;\n      fall_capacitance : 0.0019;\n", ""), "without capacitance"),
            (LIBRARY.replace("variable_1 : \"input_net_transition\"", "variable_1 : \"total_output_net_capacitance\""), "not input_net_transition"),
            (LIBRARY.replace("timing_sense : \"negative_unate\";", ""), "no timing_sense"),
            (LIBRARY.replace("  cell (\"inv\") {", "  cell (\"inv\") {\n  pin (\"B\") {"), "line"),
            (
                LIBRARY.replace("      direction : \"input\";\n", "      direction : \"input\";\n      internal_power () {\n        rise_power (\"p1\") {\n          values (\"0.1, z\");\n        }\n      }\n"),
                "rise_power group: values: not a number: 'z'",
            ),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", read(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }
}
