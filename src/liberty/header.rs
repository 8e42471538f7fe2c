// ---------------------------------------------------------------------------
// liberty/header.rs: units, thresholds, conditions and grids from a Liberty
// ---------------------------------------------------------------------------

use std::collections::HashMap;

use anyhow::{Result, anyhow, bail};
use serde::Serialize;

use crate::data::header::{ArcGrid, Header, OperatingConditions, Thresholds, Unit};
use crate::liberty::parse::{Group, Item, Place, argument_number, parse_liberty};

/// What a reader of the timing tables applies to them: the thresholds, the
/// derate and the time unit.
#[derive(Debug, Clone, PartialEq, Serialize)]
pub struct Reading {
    pub thresholds: Thresholds,
    pub slew_derate_from_library: f64,
    pub time_unit: Unit,
}

impl Reading {
    /// The reading of a parsed `library` group; each attribute is required.
    pub fn from_library(library: &Group) -> Result<Reading> {
        let thresholds = thresholds(library)?;
        check_thresholds(&thresholds)?;
        Ok(Reading { thresholds, slew_derate_from_library: derate(library)?, time_unit: time_unit(library)? })
    }

    pub fn of(header: &Header) -> Reading {
        Reading { thresholds: header.thresholds.clone(), slew_derate_from_library: header.slew_derate_from_library, time_unit: header.time_unit.clone() }
    }
}

fn thresholds(library: &Group) -> Result<Thresholds> {
    Ok(Thresholds {
        input_rise: number_attribute(library, "input_threshold_pct_rise")?,
        input_fall: number_attribute(library, "input_threshold_pct_fall")?,
        output_rise: number_attribute(library, "output_threshold_pct_rise")?,
        output_fall: number_attribute(library, "output_threshold_pct_fall")?,
        slew_lower_rise: number_attribute(library, "slew_lower_threshold_pct_rise")?,
        slew_lower_fall: number_attribute(library, "slew_lower_threshold_pct_fall")?,
        slew_upper_rise: number_attribute(library, "slew_upper_threshold_pct_rise")?,
        slew_upper_fall: number_attribute(library, "slew_upper_threshold_pct_fall")?,
    })
}

fn derate(library: &Group) -> Result<f64> {
    let slew_derate_from_library = number_attribute(library, "slew_derate_from_library")?;
    if slew_derate_from_library <= 0.0 {
        bail!("slew_derate_from_library: must be above 0, found {slew_derate_from_library}");
    }
    Ok(slew_derate_from_library)
}

impl Header {
    /// Reads the header of a Liberty text; every attribute of Header is required.
    pub fn from_text(text: &str) -> Result<Header> {
        let library = parse_liberty(text)?;
        Header::from_library(&library)
    }

    pub fn from_file(path: &std::path::Path) -> Result<Header> {
        let text = std::fs::read_to_string(path)
            .map_err(|error| anyhow!("reading {}: {error}", path.display()))?;
        within(Header::from_text(&text), || path.display().to_string())
    }

    /// Header of a parsed `library` group.
    pub fn from_library(library: &Group) -> Result<Header> {
        let name = match library.args.as_slice() {
            [name] => name.clone(),
            _ => bail!("library at line {}: expected one name, found {:?}", library.line, library.args),
        };
        let thresholds = thresholds(library)?;
        check_thresholds(&thresholds)?;
        let slew_derate_from_library = derate(library)?;
        let default_operating_conditions =
            text_attribute(library, "default_operating_conditions")?.to_string();
        let operating_conditions = operating_conditions(library, &default_operating_conditions)?;
        Ok(Header {
            library: name,
            delay_model: text_attribute(library, "delay_model")?.to_string(),
            time_unit: simple_unit(library, "time_unit", "s")?,
            voltage_unit: simple_unit(library, "voltage_unit", "V")?,
            current_unit: simple_unit(library, "current_unit", "A")?,
            pulling_resistance_unit: simple_unit(library, "pulling_resistance_unit", "ohm")?,
            leakage_power_unit: simple_unit(library, "leakage_power_unit", "W")?,
            capacitive_load_unit: capacitive_load_unit(library)?,
            thresholds,
            slew_derate_from_library,
            default_operating_conditions,
            operating_conditions,
            nom_process: number_attribute(library, "nom_process")?,
            nom_voltage: number_attribute(library, "nom_voltage")?,
            nom_temperature: number_attribute(library, "nom_temperature")?,
            voltage_map: voltage_map(library)?,
            driver_model: text_attribute(library, "driver_model")?.to_string(),
            grids: grids(library)?,
        })
    }
}

// attributes

/// Prefixes an error with its place, keeping the cause in the one message.
fn within<T>(result: Result<T>, place: impl FnOnce() -> String) -> Result<T> {
    result.map_err(|error| anyhow!("{}: {error:#}", place()))
}

fn text_attribute<'g>(group: &'g Group, name: &str) -> Result<&'g str> {
    group.simple(name).ok_or_else(|| anyhow!("{name}: missing"))
}

fn number(name: &str, text: &str, place: Option<&Place>) -> Result<f64> {
    argument_number(text, place.unwrap_or(&Place::default())).map_err(|garbled| garbled.named(name))
}

fn number_attribute(group: &Group, name: &str) -> Result<f64> {
    group.number(name).ok_or_else(|| anyhow!("{name}: missing"))?.map_err(|garbled| garbled.named(name))
}

/// SI size of a unit prefix.
fn prefix_scale(prefix: &str) -> Option<f64> {
    Some(match prefix {
        "" => 1.0,
        "k" => 1e3,
        "M" => 1e6,
        "m" => 1e-3,
        "u" => 1e-6,
        "n" => 1e-9,
        "p" => 1e-12,
        "f" => 1e-15,
        _ => return None,
    })
}

/// SI size of a prefixed symbol (`ns`, `kohm`, `pf`); the base symbol's case is free.
fn symbol_scale(symbol: &str, base: &str) -> Option<f64> {
    let split = symbol.len().checked_sub(base.len())?;
    let (prefix, tail) = (symbol.get(..split)?, symbol.get(split..)?);
    if !tail.eq_ignore_ascii_case(base) {
        return None;
    }
    prefix_scale(prefix)
}

/// `1ns`, `100ps`, `1kohm`: a count and a prefixed symbol.
fn unit(name: &str, text: &str, base: &str) -> Result<Unit> {
    let trimmed = text.trim();
    let split = trimmed
        .find(|c: char| !(c.is_ascii_digit() || c == '.'))
        .unwrap_or(trimmed.len());
    let (count, symbol) = trimmed.split_at(split);
    let count = match count.parse::<f64>() {
        Ok(count) if count > 0.0 && count.is_finite() => count,
        _ => bail!("{name}: not a unit: '{text}'"),
    };
    let Some(scale) = symbol_scale(symbol, base) else {
        bail!("{name}: unknown unit: '{text}'");
    };
    Ok(Unit { text: trimmed.to_string(), si: count * scale })
}

fn simple_unit(library: &Group, name: &str, base: &str) -> Result<Unit> {
    unit(name, text_attribute(library, name)?, base)
}

/// time_unit of a library group, as written ("1ns").
pub fn time_unit(library: &Group) -> Result<Unit> {
    simple_unit(library, "time_unit", "s")
}

/// Joules in one unit of a library group's internal_power tables:
/// voltage_unit times capacitive_load_unit, as written.
pub fn energy_unit(library: &Group) -> Result<f64> {
    Ok(simple_unit(library, "voltage_unit", "V")?.si * capacitive_load_unit(library)?.si)
}

/// capacitive_load_unit (1, pf)
pub fn capacitive_load_unit(library: &Group) -> Result<Unit> {
    let name = "capacitive_load_unit";
    let Some((args, places)) = library.complex_places(name) else {
        bail!("{name}: missing");
    };
    let [count, symbol] = args else {
        bail!("{name}: expected (count, unit), found {args:?}");
    };
    let count = number(name, count, places.first())?;
    if count <= 0.0 {
        bail!("{name}: must be above 0, found {count}");
    }
    let Some(scale) = symbol_scale(symbol.trim(), "f") else {
        bail!("{name}: unknown unit: '{symbol}'");
    };
    Ok(Unit { text: format!("{count},{}", symbol.trim()), si: count * scale })
}

fn check_thresholds(t: &Thresholds) -> Result<()> {
    for (name, value) in t.named() {
        if !(value > 0.0 && value < 100.0) {
            bail!("{name}: {value} is not between 0 and 100 %");
        }
    }
    for (edge, lower, upper) in [
        ("rise", t.slew_lower_rise, t.slew_upper_rise),
        ("fall", t.slew_lower_fall, t.slew_upper_fall),
    ] {
        if lower >= upper {
            bail!(
                "slew_lower_threshold_pct_{edge} ({lower}) must be below \
                 slew_upper_threshold_pct_{edge} ({upper})"
            );
        }
    }
    Ok(())
}

/// The operating_conditions group named by default_operating_conditions.
fn operating_conditions(library: &Group, name: &str) -> Result<OperatingConditions> {
    let group = library
        .groups("operating_conditions")
        .find(|group| group.args.first().map(String::as_str) == Some(name))
        .ok_or_else(|| anyhow!("operating_conditions (\"{name}\"): missing"))?;
    let read = || -> Result<OperatingConditions> {
        Ok(OperatingConditions {
            name: name.to_string(),
            process: number_attribute(group, "process")?,
            voltage: number_attribute(group, "voltage")?,
            temperature: number_attribute(group, "temperature")?,
            tree_type: text_attribute(group, "tree_type")?.to_string(),
        })
    };
    within(read(), || format!("operating_conditions (\"{name}\") at line {}", group.line))
}

/// Every voltage_map (NAME, value) in file order.
fn voltage_map(library: &Group) -> Result<Vec<(String, f64)>> {
    let mut map = Vec::new();
    for item in &library.items {
        let Item::Complex { name, args, places } = item else { continue };
        if name != "voltage_map" {
            continue;
        }
        let [supply, value] = args.as_slice() else {
            bail!("voltage_map: expected (name, value), found {args:?}");
        };
        map.push((supply.clone(), number(&format!("voltage_map ({supply})"), value, places.get(1))?));
    }
    if map.is_empty() {
        bail!("voltage_map: missing");
    }
    Ok(map)
}

// arc grids

const VARIABLE_1: &str = "input_net_transition";
const VARIABLE_2: &str = "total_output_net_capacitance";

/// One ArcGrid per pin and related pin of each timing group with a cell_rise
/// (else cell_fall) table.
fn grids(library: &Group) -> Result<Vec<ArcGrid>> {
    let templates: HashMap<&str, &Group> = library
        .groups("lu_table_template")
        .filter_map(|group| group.args.first().map(|name| (name.as_str(), group)))
        .collect();
    let mut grids = Vec::new();
    for cell in library.groups("cell") {
        let [cell_name] = cell.args.as_slice() else {
            bail!("cell at line {}: expected one name, found {:?}", cell.line, cell.args);
        };
        for pin in cell.groups("pin") {
            for timing in pin.groups("timing") {
                let Some(table) = timing.groups("cell_rise").chain(timing.groups("cell_fall")).next()
                else {
                    continue;
                };
                let read = || -> Result<(Vec<String>, Vec<f64>, Vec<f64>)> {
                    let related: Vec<String> = text_attribute(timing, "related_pin")?
                        .split_whitespace()
                        .map(str::to_string)
                        .collect();
                    if related.is_empty() {
                        bail!("related_pin: empty");
                    }
                    let (index_1, index_2) = table_indices(table, &templates)?;
                    Ok((related, index_1, index_2))
                };
                let (related, index_1, index_2) = within(read(), || {
                    format!("cell {cell_name}, pin {}, timing at line {}", pin.args.join(" "), timing.line)
                })?;
                for pin_name in &pin.args {
                    for related_pin in &related {
                        grids.push(ArcGrid {
                            cell: cell_name.clone(),
                            pin: pin_name.clone(),
                            related_pin: related_pin.clone(),
                            when: None,
                            index_1: index_1.clone(),
                            index_2: index_2.clone(),
                        });
                    }
                }
            }
        }
    }
    Ok(grids)
}

/// index_1 and index_2 of a delay table, the template's where the table has none.
fn table_indices(table: &Group, templates: &HashMap<&str, &Group>) -> Result<(Vec<f64>, Vec<f64>)> {
    let [template_name] = table.args.as_slice() else {
        bail!("{} at line {}: expected one template name, found {:?}", table.kind, table.line, table.args);
    };
    let template = templates
        .get(template_name.as_str())
        .ok_or_else(|| anyhow!("lu_table_template (\"{template_name}\"): missing"))?;
    // index_1 is read as the input transition only when the template says so
    for (variable, expected) in [("variable_1", VARIABLE_1), ("variable_2", VARIABLE_2)] {
        let found = within(text_attribute(template, variable), || {
            format!("lu_table_template (\"{template_name}\")")
        })?;
        if found != expected {
            bail!("lu_table_template (\"{template_name}\"): {variable} is '{found}', expected '{expected}'");
        }
    }
    let index = |name: &str| -> Result<Vec<f64>> {
        let (owner, list) = match table.number_list(name) {
            Some(list) => (table, list),
            None => match template.number_list(name) {
                Some(list) => (*template, list),
                None => bail!("{} (\"{template_name}\"): {name}: missing", table.kind),
            },
        };
        let values = list.map_err(|garbled| garbled.named(format!("{} (\"{template_name}\"): {name}", owner.kind)))?;
        if values.is_empty() || values.windows(2).any(|pair| pair[0] >= pair[1]) {
            bail!(
                "{} (\"{template_name}\") at line {}: {name}: not ascending: {values:?}",
                owner.kind,
                owner.line
            );
        }
        Ok(values)
    };
    Ok((index("index_1")?, index("index_2")?))
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::{Path, PathBuf};

    fn case(name: &str) -> PathBuf {
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
    }

    fn close(found: f64, expected: f64) -> bool {
        (found - expected).abs() <= 1e-12 * expected.abs()
    }

    #[test]
    fn kit_like_header() {
        let header = Header::from_file(&case("header_kit_like.lib")).unwrap();
        assert_eq!(header.library, "demo_hd__tt_025C_1v80");
        assert_eq!(header.delay_model, "table_lookup");
        assert_eq!(header.time_unit, Unit { text: "1ns".into(), si: 1e-9 });
        assert_eq!(header.voltage_unit, Unit { text: "1V".into(), si: 1.0 });
        assert_eq!(header.current_unit, Unit { text: "1mA".into(), si: 1e-3 });
        assert_eq!(header.pulling_resistance_unit, Unit { text: "1kohm".into(), si: 1e3 });
        assert_eq!(header.leakage_power_unit, Unit { text: "1nW".into(), si: 1e-9 });
        assert_eq!(header.capacitive_load_unit, Unit { text: "1,pf".into(), si: 1e-12 });
        let t = &header.thresholds;
        assert_eq!([t.input_rise, t.input_fall, t.output_rise, t.output_fall], [50.0; 4]);
        assert_eq!([t.slew_lower_rise, t.slew_lower_fall], [20.0; 2]);
        assert_eq!([t.slew_upper_rise, t.slew_upper_fall], [80.0; 2]);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.default_operating_conditions, "tt_025C_1v80");
        assert_eq!(
            header.operating_conditions,
            OperatingConditions {
                name: "tt_025C_1v80".into(),
                process: 1.0,
                voltage: 1.8,
                temperature: 25.0,
                tree_type: "balanced_tree".into(),
            }
        );
        assert_eq!([header.nom_process, header.nom_voltage, header.nom_temperature], [1.0, 1.8, 25.0]);
        let supplies: Vec<(&str, f64)> =
            header.voltage_map.iter().map(|(name, volts)| (name.as_str(), *volts)).collect();
        assert_eq!(supplies, [("VGND", 0.0), ("VNB", 0.0), ("VPB", 1.8), ("VPWR", 1.8)]);
        assert_eq!(header.driver_model, "ramp");
        assert_eq!(header.vdd(), 1.8);
        assert_eq!(header.grids.len(), 1, "the setup group has no delay table");
        let grid = header.grid("demo_hd__dlat_1", "Q", "GATE").unwrap();
        assert_eq!(grid.index_1, [0.02, 0.2, 1.2]);
        assert_eq!(grid.index_2, [0.001, 0.004, 0.016, 0.064]);
        let message = header.grid("demo_hd__dlat_1", "Q", "D").unwrap_err().to_string();
        assert!(message.contains("demo_hd__dlat_1") && message.contains("pin Q"), "{message}");
        assert!(message.contains("related_pin D"), "{message}");
    }

    #[test]
    fn derate_half_ramp() {
        let header = Header::from_file(&case("header_derate_half.lib")).unwrap();
        assert_eq!(header.slew_derate_from_library, 0.5);
        assert!(close(header.ramp_seconds(0.1, true), 1.25e-10));
        assert!(close(header.ramp_seconds(0.1, false), 1.25e-10));
        assert!(close(header.transition_index(5e-11), 0.1));
    }

    #[test]
    fn operating_voltage_1v6() {
        let header = Header::from_file(&case("header_1v6.lib")).unwrap();
        assert_eq!(header.operating_conditions.name, "tt_025C_1v60");
        assert_eq!(header.vdd(), 1.6);
    }

    #[test]
    fn missing_derate_fails() {
        let message = Header::from_file(&case("header_no_derate.lib")).unwrap_err().to_string();
        assert!(message.contains("slew_derate_from_library: missing"), "{message}");
    }

    #[test]
    fn bad_threshold_fails() {
        let message = Header::from_file(&case("header_bad_threshold.lib")).unwrap_err().to_string();
        assert!(message.contains("input_threshold_pct_rise: not a number: 'fifty'"), "{message}");
    }

    #[test]
    fn unit_sizes() {
        let cases = [
            ("100ps", "s", 1e-10),
            ("1pf", "f", 1e-12),
            ("1ff", "f", 1e-15),
            ("10uA", "A", 1e-5),
            ("1ohm", "ohm", 1.0),
            ("1mW", "W", 1e-3),
            ("1uW", "W", 1e-6),
            ("1pW", "W", 1e-12),
        ];
        for (text, base, si) in cases {
            assert!(close(unit("u", text, base).unwrap().si, si), "{text}");
        }
        let message = unit("time_unit", "1nx", "s").unwrap_err().to_string();
        assert!(message.contains("time_unit: unknown unit: '1nx'"), "{message}");
    }

    #[test]
    fn kit_library() {
        let path = crate::kit::pdk_root(std::env::var_os("PDK_ROOT"))
            .join("sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib");
        assert!(path.is_file(), "kit Liberty {} is missing; set PDK_ROOT to the PDK", path.display());
        let header = Header::from_file(&path).unwrap();
        assert_eq!(header.time_unit.text, "1ns");
        assert_eq!(header.time_unit.si, 1e-9);
        assert_eq!(header.capacitive_load_unit.text, "1,pf");
        assert_eq!(header.capacitive_load_unit.si, 1e-12);
        assert_eq!(header.slew_derate_from_library, 1.0);
        assert_eq!(header.vdd(), 1.8);
        let grid = header.grid("sky130_fd_sc_hd__dfxbp_2", "Q", "CLK").unwrap();
        assert_eq!(grid.index_1.len(), 7);
        assert_eq!(grid.index_2.len(), 7);
        assert_eq!(grid.index_2[0], 0.0005);
    }
}
