// ---------------------------------------------------------------------------
// liberty/write.rs: Liberty text from the characterised library
// ---------------------------------------------------------------------------

use anyhow::{Context, Result};

use crate::data::header::Header;
use crate::data::logic;
use crate::data::model::{Cell, Direction, EcsmWaveform, Ff, Library, Pin, Table, TestCell, Timing};
use crate::library::limits::Limits;

const INDENT: &str = "    ";

/// The whole Liberty file: header values from the kit's header, templates named
/// for their grids, then every cell. A garbled grid fails.
pub fn write_library(header: &Header, library: &Library) -> Result<String> {
    let templates = Templates::collect(library);
    let limits = Limits::of(library)?;
    let mut out = Out::default();
    out.open(&format!("library ({})", quote(&library.name)));
    write_header(&mut out, header, limits.default_transition);
    for template in &templates.list {
        write_template(&mut out, template);
    }
    for cell in &library.cells {
        write_cell(&mut out, &templates, &limits, cell);
    }
    out.close();
    Ok(out.text)
}

/// Refuses a timing group that its cell's function does not allow: a `when`
/// that is not a conjunction of other inputs or whose sdf_cond differs, and,
/// in a cell without storage, a combinational arc whose sense is not the
/// one the output's function gives under its `when`.
pub fn check_logic(library: &Library) -> Result<()> {
    for cell in &library.cells {
        let inputs: Vec<String> = cell.pins.iter().filter(|p| p.direction == Direction::Input).map(|p| p.name.clone()).collect();
        let stored = cell.ff.is_some() || cell.latch.is_some() || cell.statetable.is_some();
        for pin in cell.pins.iter().filter(|p| p.direction == Direction::Output) {
            for timing in &pin.timing {
                let place = || {
                    let when = timing.when.as_ref().map(|w| format!(" when {w}")).unwrap_or_default();
                    format!("{} {}->{}{when}", cell.name, timing.related_pin, pin.name)
                };
                let fixed = logic::arc_condition(&inputs, &timing.related_pin, timing.when.as_deref(), timing.sdf_cond.as_deref()).with_context(place)?;
                if let Some(function) = pin.function.as_deref().filter(|_| !stored && timing.timing_type == "combinational") {
                    logic::check_sense(function, &inputs, &timing.related_pin, &fixed, &timing.timing_sense).with_context(place)?;
                }
            }
        }
    }
    Ok(())
}

/// Number text: fixed seven decimals, trailing zeros trimmed.
pub fn number(value: f64) -> String {
    // eight significant digits, so that small capacitances keep their grid value
    let magnitude = if value == 0.0 { 0 } else { value.abs().log10().floor() as i32 };
    let decimals = (7 - magnitude).clamp(0, 15) as usize;
    let text = format!("{value:.decimals$}");
    let text = if text.contains('.') {
        text.trim_end_matches('0').trim_end_matches('.')
    } else {
        text.as_str()
    };
    // tiny negatives round to `-0`
    if text == "-0" {
        "0".to_string()
    } else {
        text.to_string()
    }
}

/// Comma-separated numbers in one quoted string.
pub fn number_list(values: &[f64]) -> String {
    let items: Vec<String> = values.iter().map(|v| number(*v)).collect();
    format!("\"{}\"", items.join(", "))
}

fn quote(text: &str) -> String {
    format!("\"{text}\"")
}

// output buffer

#[derive(Default)]
struct Out {
    text: String,
    depth: usize,
}

impl Out {
    fn line(&mut self, text: &str) {
        for _ in 0..self.depth {
            self.text.push_str(INDENT);
        }
        self.text.push_str(text);
        self.text.push('\n');
    }

    fn open(&mut self, head: &str) {
        self.line(&format!("{head} {{"));
        self.depth += 1;
    }

    fn close(&mut self) {
        self.depth -= 1;
        self.line("}");
    }

    fn simple(&mut self, name: &str, value: &str) {
        self.line(&format!("{name} : {value};"));
    }

    fn complex(&mut self, name: &str, args: &str) {
        self.line(&format!("{name} ({args});"));
    }

    /// values ("row", \ ... "row");
    fn values(&mut self, rows: &[Vec<f64>]) {
        let head = "values (";
        let pad = " ".repeat(head.len());
        for (i, row) in rows.iter().enumerate() {
            let first = if i == 0 { head } else { pad.as_str() };
            let tail = if i + 1 == rows.len() { ");" } else { ", \\" };
            self.line(&format!("{first}{}{tail}", number_list(row)));
        }
        if rows.is_empty() {
            self.line("values (\"\");");
        }
    }
}

// library header

fn write_header(out: &mut Out, header: &Header, default_max_transition: f64) {
    out.complex("technology", &quote("cmos"));
    out.simple("delay_model", &header.delay_model);
    out.simple("time_unit", &quote(&header.time_unit.text));
    out.simple("voltage_unit", &quote(&header.voltage_unit.text));
    out.simple("current_unit", &quote(&header.current_unit.text));
    out.simple(
        "pulling_resistance_unit",
        &quote(&header.pulling_resistance_unit.text),
    );
    out.simple(
        "leakage_power_unit",
        &quote(&header.leakage_power_unit.text),
    );
    let load: Vec<&str> = header
        .capacitive_load_unit
        .text
        .split(',')
        .map(str::trim)
        .collect();
    out.complex("capacitive_load_unit", &load.join(", "));

    for (name, value) in header.thresholds.named() {
        out.simple(name, &number(value));
    }
    out.simple(
        "slew_derate_from_library",
        &number(header.slew_derate_from_library),
    );
    out.simple("default_max_transition", &number(default_max_transition));

    out.simple("nom_process", &number(header.nom_process));
    out.simple("nom_voltage", &number(header.nom_voltage));
    out.simple("nom_temperature", &number(header.nom_temperature));
    for (name, voltage) in &header.voltage_map {
        out.complex(
            "voltage_map",
            &format!("{}, {}", quote(name), number(*voltage)),
        );
    }

    let conditions = &header.operating_conditions;
    out.open(&format!(
        "operating_conditions ({})",
        quote(&conditions.name)
    ));
    out.simple("process", &number(conditions.process));
    out.simple("voltage", &number(conditions.voltage));
    out.simple("temperature", &number(conditions.temperature));
    out.simple("tree_type", &quote(&conditions.tree_type));
    out.close();
    out.simple(
        "default_operating_conditions",
        &quote(&header.default_operating_conditions),
    );
}

// table templates

/// Timing tables take lu_table_template, internal_power tables
/// power_lut_template.
#[derive(Clone, Copy, PartialEq)]
enum Kind {
    Delay,
    Power,
}

struct Template {
    kind: Kind,
    name: String,
    index_1: String,
    index_2: String,
    two_axes: bool,
}

/// Templates in first-use order, keyed by the written index text.
struct Templates {
    list: Vec<Template>,
}

impl Templates {
    fn collect(library: &Library) -> Templates {
        let mut templates = Templates { list: Vec::new() };
        for cell in &library.cells {
            for pin in &cell.pins {
                for timing in &pin.timing {
                    for (_, table) in timing.tables() {
                        templates.add(Kind::Delay, table);
                    }
                }
                for group in &pin.internal_power {
                    for (_, table) in group.tables() {
                        templates.add(Kind::Power, table);
                    }
                }
            }
        }
        templates
    }

    fn add(&mut self, kind: Kind, table: &Table) {
        let index_1 = number_list(&table.index_1);
        let index_2 = number_list(&table.index_2);
        if self.find(kind, &index_1, &index_2).is_some() {
            return;
        }
        let size = if table.index_2.is_empty() {
            format!("{}", table.index_1.len())
        } else {
            format!("{}x{}", table.index_1.len(), table.index_2.len())
        };
        let prefix = match kind {
            Kind::Delay => format!("delay_{size}_"),
            Kind::Power => format!("power_{size}_"),
        };
        let count = self
            .list
            .iter()
            .filter(|t| t.name.starts_with(&prefix))
            .count();
        self.list.push(Template {
            kind,
            name: format!("{prefix}{}", count + 1),
            index_1,
            index_2,
            two_axes: !table.index_2.is_empty(),
        });
    }

    fn find(&self, kind: Kind, index_1: &str, index_2: &str) -> Option<&Template> {
        self.list
            .iter()
            .find(|t| t.kind == kind && t.index_1 == index_1 && t.index_2 == index_2)
    }

    fn name(&self, kind: Kind, table: &Table) -> &str {
        let index_1 = number_list(&table.index_1);
        let index_2 = number_list(&table.index_2);
        match self.find(kind, &index_1, &index_2) {
            Some(template) => &template.name,
            None => unreachable!("every table's template is collected first"),
        }
    }
}

fn write_template(out: &mut Out, template: &Template) {
    let (group, variable_1) = match template.kind {
        Kind::Delay => ("lu_table_template", "input_net_transition"),
        Kind::Power => ("power_lut_template", "input_transition_time"),
    };
    out.open(&format!("{group} ({})", quote(&template.name)));
    out.simple("variable_1", variable_1);
    if template.two_axes {
        out.simple("variable_2", "total_output_net_capacitance");
    }
    out.complex("index_1", &template.index_1);
    if template.two_axes {
        out.complex("index_2", &template.index_2);
    }
    out.close();
}

// cells and pins

fn write_cell(out: &mut Out, templates: &Templates, limits: &Limits, cell: &Cell) {
    out.open(&format!("cell ({})", quote(&cell.name)));
    out.simple("area", &number(cell.area));
    write_leakage(out, cell);
    optional(out, "clock_gating_integrated_cell", &cell.clock_gating_integrated_cell);
    if let Some(ff) = &cell.ff {
        write_ff(out, ff);
    }
    if let Some(latch) = &cell.latch {
        out.open(&format!(
            "latch ({}, {})",
            quote(&latch.names[0]),
            quote(&latch.names[1])
        ));
        out.simple("enable", &quote(&latch.enable));
        out.simple("data_in", &quote(&latch.data_in));
        optional(out, "clear", &latch.clear);
        optional(out, "preset", &latch.preset);
        out.close();
    }
    for (name, pg_type, voltage_name) in &cell.pg_pins {
        out.open(&format!("pg_pin ({})", quote(name)));
        out.simple("pg_type", &quote(pg_type));
        out.simple("voltage_name", &quote(voltage_name));
        out.close();
    }
    for pin in &cell.pins {
        write_pin(out, templates, limits.pin(&cell.name, pin), pin);
    }
    if let Some(statetable) = &cell.statetable {
        out.open(&format!(
            "statetable ({}, {})",
            quote(&statetable.inputs.join(" ")),
            quote(&statetable.nodes.join(" "))
        ));
        out.simple("table", &quote(&statetable.table.join(", ")));
        out.close();
    }
    if let Some(test_cell) = &cell.test_cell {
        write_test_cell(out, test_cell);
    }
    out.close();
}

fn write_leakage(out: &mut Out, cell: &Cell) {
    if let Some(mean) = cell.cell_leakage_power {
        out.simple("cell_leakage_power", &number(mean));
    }
    for group in &cell.leakage_power {
        out.open("leakage_power ()");
        out.simple("value", &number(group.value));
        out.simple("when", &quote(&group.when));
        out.close();
    }
}

fn write_ff(out: &mut Out, ff: &Ff) {
    out.open(&format!("ff ({}, {})", quote(&ff.names[0]), quote(&ff.names[1])));
    out.simple("clocked_on", &quote(&ff.clocked_on));
    out.simple("next_state", &quote(&ff.next_state));
    optional(out, "clear", &ff.clear);
    optional(out, "preset", &ff.preset);
    optional(out, "clear_preset_var1", &ff.clear_preset_var1);
    optional(out, "clear_preset_var2", &ff.clear_preset_var2);
    out.close();
}

fn write_test_cell(out: &mut Out, test_cell: &TestCell) {
    out.open("test_cell ()");
    write_ff(out, &test_cell.ff);
    for (name, direction, function, signal_type) in &test_cell.pins {
        out.open(&format!("pin ({})", quote(name)));
        out.simple("direction", &quote(direction_name(*direction)));
        optional(out, "function", function);
        optional(out, "signal_type", signal_type);
        out.close();
    }
    out.close();
}

fn direction_name(direction: Direction) -> &'static str {
    match direction {
        Direction::Input => "input",
        Direction::Output => "output",
        Direction::Internal => "internal",
    }
}

fn optional(out: &mut Out, name: &str, value: &Option<String>) {
    if let Some(value) = value {
        out.simple(name, &quote(value));
    }
}

fn write_pin(out: &mut Out, templates: &Templates, limits: Vec<(&str, f64)>, pin: &Pin) {
    out.open(&format!("pin ({})", quote(&pin.name)));
    out.simple("direction", &quote(direction_name(pin.direction)));
    if let Some(capacitance) = &pin.capacitance {
        out.simple("capacitance", &number(capacitance.mean()));
        out.simple("rise_capacitance", &number(capacitance.rise));
        out.simple("fall_capacitance", &number(capacitance.fall));
    }
    for (name, value) in limits {
        out.simple(name, &number(value));
    }
    if pin.clock {
        out.simple("clock", &quote("true"));
    }
    if let Some(role) = &pin.clock_gate_pin {
        out.simple(role, &quote("true"));
    }
    optional(out, "function", &pin.function);
    optional(out, "state_function", &pin.state_function);
    optional(out, "internal_node", &pin.internal_node);
    optional(out, "nextstate_type", &pin.nextstate_type);
    out.simple("related_power_pin", &quote("VPWR"));
    out.simple("related_ground_pin", &quote("VGND"));
    for group in &pin.internal_power {
        out.open("internal_power ()");
        optional(out, "related_pin", &group.related_pin);
        optional(out, "when", &group.when);
        for (name, table) in group.tables() {
            write_table(out, templates, Kind::Power, name, table, &[]);
        }
        out.close();
    }
    for timing in &pin.timing {
        write_timing(out, templates, timing);
    }
    out.close();
}

fn write_timing(out: &mut Out, templates: &Templates, timing: &Timing) {
    out.open("timing ()");
    out.simple("related_pin", &quote(&timing.related_pin));
    out.simple("timing_type", &quote(&timing.timing_type));
    out.simple("timing_sense", &quote(&timing.timing_sense));
    optional(out, "when", &timing.when);
    optional(out, "sdf_cond", &timing.sdf_cond);
    for (name, table) in timing.tables() {
        let waveforms: &[EcsmWaveform] = match name {
            "rise_transition" => &timing.ecsm_rise,
            "fall_transition" => &timing.ecsm_fall,
            _ => &[],
        };
        write_table(out, templates, Kind::Delay, name, table, waveforms);
    }
    out.close();
}

fn write_table(
    out: &mut Out,
    templates: &Templates,
    kind: Kind,
    name: &str,
    table: &Table,
    waveforms: &[EcsmWaveform],
) {
    out.open(&format!("{name} ({})", quote(templates.name(kind, table))));
    out.complex("index_1", &number_list(&table.index_1));
    if !table.index_2.is_empty() {
        out.complex("index_2", &number_list(&table.index_2));
    }
    out.values(&table.values);
    for (position, waveform) in waveforms.iter().enumerate() {
        write_ecsm(out, &ecsm_name(table, waveform, position), waveform);
    }
    out.close();
}

/// w_I_J from 1-based grid positions, else w_N from the running number.
fn ecsm_name(table: &Table, waveform: &EcsmWaveform, position: usize) -> String {
    let i = table.index_1.iter().position(|s| *s == waveform.slew);
    let j = table.index_2.iter().position(|c| *c == waveform.load);
    match (i, j) {
        (Some(i), Some(j)) => format!("w_{}_{}", i + 1, j + 1),
        _ => format!("w_{}", position + 1),
    }
}

fn write_ecsm(out: &mut Out, name: &str, waveform: &EcsmWaveform) {
    out.open(&format!("ecsm_waveform ({})", quote(name)));
    out.complex("index_1", &number_list(&[waveform.slew]));
    out.complex("index_2", &number_list(&[waveform.load]));
    out.complex("index_3", &number_list(&waveform.levels));
    out.complex("values", &number_list(&waveform.times));
    out.close();
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::header::{OperatingConditions, Thresholds, Unit};
    use crate::data::model::{Ff, InternalPower, LeakagePower, Latch, Statetable};

    fn unit(text: &str) -> Unit {
        Unit {
            text: text.to_string(),
            si: 1.0,
        }
    }

    fn header() -> Header {
        Header {
            library: "unit".to_string(),
            delay_model: "table_lookup".to_string(),
            time_unit: unit("1ns"),
            voltage_unit: unit("1V"),
            current_unit: unit("1mA"),
            pulling_resistance_unit: unit("1kohm"),
            leakage_power_unit: unit("1nW"),
            capacitive_load_unit: unit("1,pf"),
            thresholds: Thresholds {
                input_rise: 50.0,
                input_fall: 50.0,
                output_rise: 50.0,
                output_fall: 50.0,
                slew_lower_rise: 10.0,
                slew_lower_fall: 10.0,
                slew_upper_rise: 90.0,
                slew_upper_fall: 90.0,
            },
            slew_derate_from_library: 0.8,
            default_operating_conditions: "corner".to_string(),
            operating_conditions: OperatingConditions {
                name: "corner".to_string(),
                process: 1.0,
                voltage: 1.6,
                temperature: 40.0,
                tree_type: "balanced_tree".to_string(),
            },
            nom_process: 1.0,
            nom_voltage: 1.6,
            nom_temperature: 40.0,
            voltage_map: vec![("VPWR".to_string(), 1.6), ("VGND".to_string(), 0.0)],
            driver_model: "ramp".to_string(),
            grids: Vec::new(),
        }
    }

    /// values[i][j] = 10 i + j + 0.125, all different
    fn table(index_1: &[f64], index_2: &[f64]) -> Table {
        let values = (0..index_1.len())
            .map(|i| {
                (0..index_2.len())
                    .map(|j| (10 * i + j) as f64 + 0.125)
                    .collect()
            })
            .collect();
        Table {
            index_1: index_1.to_vec(),
            index_2: index_2.to_vec(),
            values,
        }
    }

    fn waveform(slew: f64, load: f64) -> EcsmWaveform {
        EcsmWaveform {
            slew,
            load,
            levels: vec![0.4, 0.8, 1.2],
            times: vec![0.03, 0.05, 0.09],
        }
    }

    fn timing(delay: Table, ecsm_rise: Vec<EcsmWaveform>) -> Timing {
        Timing {
            related_pin: "A".to_string(),
            timing_type: "combinational".to_string(),
            timing_sense: "negative_unate".to_string(),
            when: None,
            sdf_cond: None,
            cell_rise: Some(delay.clone()),
            cell_fall: None,
            rise_transition: Some(delay),
            fall_transition: None,
            ecsm_rise,
            ecsm_fall: Vec::new(),
            rise_energy: None,
            fall_energy: None,
        }
    }

    fn library(cells: Vec<Cell>) -> Library {
        Library {
            name: "unit".to_string(),
            cells,
        }
    }

    fn cell(name: &str, timings: Vec<Timing>) -> Cell {
        Cell {
            name: name.to_string(),
            area: 3.75,
            ff: None,
            latch: None,
            clock_gating_integrated_cell: None,
            statetable: None,
            test_cell: None,
            pg_pins: Vec::new(),
            pins: vec![Pin {
                name: "Y".to_string(),
                direction: Direction::Output,
                clock: false,
                function: Some("!A".to_string()),
                state_function: None,
                internal_node: None,
                clock_gate_pin: None,
                capacitance: None,
                nextstate_type: None,
                timing: timings,
                internal_power: Vec::new(),
            }, input("A")],
            cell_leakage_power: None,
            leakage_power: Vec::new(),
        }
    }

    /// An input with its own one-axis internal_power on slews 0.01 and 0.2.
    fn input(name: &str) -> Pin {
        let own = Table { index_1: vec![0.01, 0.2], index_2: Vec::new(), values: vec![vec![0.5, 0.75]] };
        Pin {
            name: name.to_string(),
            direction: Direction::Input,
            clock: false,
            function: None,
            state_function: None,
            internal_node: None,
            clock_gate_pin: None,
            capacitance: None,
            nextstate_type: None,
            timing: Vec::new(),
            internal_power: vec![InternalPower { related_pin: None, when: None, rise_power: Some(own.clone()), fall_power: Some(own) }],
        }
    }

    /// A two-input cell of `function` with one timing group from A.
    fn two_input(function: &str, sense: &str, when: Option<&str>) -> Library {
        let mut timing = timing(table(&[0.01, 0.2], &[0.001, 0.01]), vec![]);
        timing.timing_sense = sense.to_string();
        timing.when = when.map(str::to_string);
        timing.sdf_cond = when.map(|w| logic::sdf_condition(&logic::condition(w).unwrap()));
        let mut gate = cell("gate", vec![timing]);
        gate.pins[0].function = Some(function.to_string());
        gate.pins.push(input("B"));
        library(vec![gate])
    }

    #[test]
    fn arcs_that_the_function_refuses_are_not_written() {
        let xor = "(A&!B) | (!A&B)";
        assert!(check_logic(&two_input(xor, "negative_unate", Some("B"))).is_ok());
        assert!(check_logic(&two_input(xor, "positive_unate", Some("!B"))).is_ok());
        assert!(check_logic(&two_input(xor, "non_unate", None)).is_ok());
        assert!(check_logic(&two_input("!(A&B)", "negative_unate", Some("B"))).is_ok());
        let swapped = check_logic(&two_input(xor, "positive_unate", Some("B"))).unwrap_err();
        assert!(format!("{swapped:#}").contains("gate A->Y when B: timing_sense positive_unate, but"), "{swapped:#}");
        let blocked = check_logic(&two_input("!(A&B)", "negative_unate", Some("!B"))).unwrap_err();
        assert!(format!("{blocked:#}").contains("allows no arc from A when B0"), "{blocked:#}");
        let mut library = two_input(xor, "negative_unate", Some("B"));
        library.cells[0].pins[0].timing[0].sdf_cond = Some("B == 1'b0".to_string());
        assert!(format!("{:#}", check_logic(&library).unwrap_err()).contains("is not the condition"));
    }

    #[test]
    fn table_rows_in_order() {
        let delay = table(&[0.01, 0.2], &[0.001, 0.01, 0.1]);
        let text = write_library(&header(), &library(vec![cell("inv", vec![timing(delay, vec![])])])).unwrap();
        let expected = "values (\"0.125, 1.125, 2.125\", \\\n";
        let second = "\"10.125, 11.125, 12.125\");\n";
        let at = text.find(expected).expect("first row");
        assert!(
            text[at + expected.len()..].trim_start().starts_with(second),
            "{text}"
        );
        assert!(text.contains("index_1 (\"0.01, 0.2\");"));
        assert!(text.contains("index_2 (\"0.001, 0.01, 0.1\");"));
    }

    #[test]
    fn ecsm_names_from_grid() {
        let delay = table(&[0.01, 0.2], &[0.001, 0.01, 0.1]);
        let waveforms = vec![
            waveform(0.2, 0.01),
            waveform(0.01, 0.1),
            waveform(0.05, 0.01),
        ];
        let text = write_library(&header(), &library(vec![cell("inv", vec![timing(delay, waveforms)])])).unwrap();
        let names: Vec<&str> = text
            .lines()
            .filter_map(|l| l.trim().strip_prefix("ecsm_waveform (\""))
            .collect();
        assert_eq!(names, ["w_2_2\") {", "w_1_3\") {", "w_3\") {"]);
        // ECSM only inside rise_transition, after its values
        let rise = text.find("rise_transition (").unwrap();
        assert!(text.find("ecsm_waveform").unwrap() > rise);
        assert!(text.contains("index_3 (\"0.4, 0.8, 1.2\");"));
        assert!(text.contains("values (\"0.03, 0.05, 0.09\");"));
    }

    #[test]
    fn templates_per_grid() {
        let first = table(&[0.01, 0.2], &[0.001, 0.01]);
        let second = table(&[0.02, 0.3], &[0.001, 0.01]);
        let cells = vec![
            cell("one", vec![timing(first.clone(), vec![])]),
            cell("two", vec![timing(second, vec![]), timing(first, vec![])]),
        ];
        let text = write_library(&header(), &library(cells.clone())).unwrap();
        assert_eq!(text.matches("lu_table_template (").count(), 2);
        assert!(text.contains("lu_table_template (\"delay_2x2_1\")"));
        assert!(text.contains("lu_table_template (\"delay_2x2_2\")"));
        assert_eq!(text.matches("cell_rise (\"delay_2x2_1\")").count(), 2);
        assert_eq!(text.matches("cell_rise (\"delay_2x2_2\")").count(), 1);
        assert!(text.contains("capacitive_load_unit (1, pf);"));
        assert!(text.find("cell (\"one\")").unwrap() < text.find("cell (\"two\")").unwrap());
        assert_eq!(text, write_library(&header(), &library(cells)).unwrap());
    }

    #[test]
    fn clear_only_when_some() {
        let mut flop = cell("flop", Vec::new());
        flop.ff = Some(Ff {
            names: ["IQ".to_string(), "IQ_N".to_string()],
            clocked_on: "CLK".to_string(),
            next_state: "D".to_string(),
            clear: Some("!RESET_B".to_string()),
            preset: None,
            clear_preset_var1: None,
            clear_preset_var2: None,
        });
        let mut latch = cell("latch", Vec::new());
        latch.latch = Some(Latch {
            names: ["IQ".to_string(), "IQ_N".to_string()],
            enable: "GATE".to_string(),
            data_in: "D".to_string(),
            clear: None,
            preset: None,
        });
        let text = write_library(&header(), &library(vec![flop, latch])).unwrap();
        assert_eq!(text.matches("clear : \"!RESET_B\";").count(), 1);
        assert_eq!(text.matches("clear :").count(), 1);
        assert!(!text.contains("preset"));
        assert!(text.contains("enable : \"GATE\";"));
    }

    #[test]
    fn clock_gate_groups() {
        let mut gate = cell("gate", Vec::new());
        gate.clock_gating_integrated_cell = Some("latch_posedge".to_string());
        gate.statetable = Some(Statetable {
            inputs: vec!["CLK".to_string(), "GATE".to_string()],
            nodes: vec!["M0".to_string()],
            table: vec!["L L : - : L".to_string(), "H - : - : N".to_string()],
        });
        gate.pins[0].function = None;
        gate.pins[0].state_function = Some("CLK & M0".to_string());
        gate.pins[0].clock_gate_pin = Some("clock_gate_out_pin".to_string());
        let mut node = gate.pins[0].clone();
        node.name = "M0".to_string();
        node.direction = Direction::Internal;
        node.state_function = None;
        node.clock_gate_pin = None;
        node.internal_node = Some("M0".to_string());
        gate.pins.push(node);
        let text = write_library(&header(), &library(vec![gate])).unwrap();
        assert!(text.contains("clock_gating_integrated_cell : \"latch_posedge\";"));
        assert!(text.contains("statetable (\"CLK GATE\", \"M0\") {"));
        assert!(text.contains("table : \"L L : - : L, H - : - : N\";"));
        assert!(text.contains("clock_gate_out_pin : \"true\";"));
        assert!(text.contains("state_function : \"CLK & M0\";"));
        assert!(text.contains("direction : \"internal\";"));
        assert!(text.contains("internal_node : \"M0\";"));
        assert!(!text.contains("function : \"!A\""));
    }

    #[test]
    fn limits_on_pins_and_header() {
        // nand A is read only up to 0.05 by its arc, B up to 0.2 by its own power
        let delay = table(&[0.01, 0.2], &[0.001, 0.01, 0.1]);
        let mut second = cell("nand", vec![timing(table(&[0.01, 0.05], &[0.001, 0.02]), vec![])]);
        second.pins.push(input("B"));
        let text = write_library(&header(), &library(vec![cell("inv", vec![timing(delay, vec![])]), second])).unwrap();
        assert!(text.contains("slew_derate_from_library : 0.8;\n    default_max_transition : 0.05;\n"), "{text}");
        assert_eq!(text.matches(" max_transition : 0.2;").count(), 2, "{text}");
        assert_eq!(text.matches(" max_transition : 0.05;").count(), 1, "{text}");
        assert!(text.contains("max_capacitance : 0.1;") && text.contains("max_capacitance : 0.02;"), "{text}");
        let pin_a = text.find("cell (\"nand\")").and_then(|at| text[at..].find("pin (\"A\")").map(|p| at + p)).unwrap();
        assert!(text[pin_a..].starts_with("pin (\"A\") {\n            direction : \"input\";\n            max_transition : 0.05;"), "{text}");

        // an output with no table gets no limit, and a garbled grid fails
        let text = write_library(&header(), &library(vec![cell("inv", Vec::new())])).unwrap();
        assert!(!text.contains("max_capacitance") && text.contains("max_transition : 0.2;"), "{text}");
        let error = write_library(&header(), &library(vec![cell("inv", vec![timing(table(&[0.2, 0.01], &[0.001]), vec![])])])).unwrap_err();
        assert!(error.to_string().contains("does not ascend"), "{error}");
    }

    #[test]
    fn numbers_round_trip() {
        for value in [
            0.0, 1.0, -0.25, 0.00174, 0.1224740, 1.23456789, -3.0e-8, 26.2752, 1234.5,
        ] {
            let text = number(value);
            let back: f64 = text.parse().unwrap();
            assert!((back - value).abs() <= 0.5e-7 * value.abs() + 1e-15, "{value} {text}");
            assert!(!text.ends_with('0') || text == "0", "{text}");
        }

        // eight significant digits, also on small capacitances
        assert_eq!(number(0.00144562), "0.00144562");
        assert_eq!(number(-3.0e-8), "-0.00000003");
        assert_eq!(number_list(&[0.5, 2.0]), "\"0.5, 2\"");
    }

    #[test]
    fn leakage_groups_after_area() {
        let mut flop = cell("flop", Vec::new());
        flop.cell_leakage_power = Some(0.0225);
        flop.leakage_power = vec![
            LeakagePower { when: "!CLK&D&Q".to_string(), value: 0.018 },
            LeakagePower { when: "CLK&D&Q".to_string(), value: 0.027 },
        ];
        let text = write_library(&header(), &library(vec![flop])).unwrap();
        let expected = [
            "    cell (\"flop\") {",
            "        area : 3.75;",
            "        cell_leakage_power : 0.0225;",
            "        leakage_power () {",
            "            value : 0.018;",
            "            when : \"!CLK&D&Q\";",
            "        }",
            "        leakage_power () {",
            "            value : 0.027;",
            "            when : \"CLK&D&Q\";",
            "        }",
            "        pin (\"Y\") {",
        ]
        .join("\n");
        assert!(text.contains(&expected), "{text}");

        // none where the cell has none
        let text = write_library(&header(), &library(vec![cell("inv", Vec::new())])).unwrap();
        assert!(!text.contains("leakage_power ("), "{text}");
        assert!(!text.contains("cell_leakage_power"), "{text}");
    }
}
