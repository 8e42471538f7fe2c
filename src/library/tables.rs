// ---------------------------------------------------------------------------
// tables.rs: NLDM and ECSM tables from the same crossings
// ---------------------------------------------------------------------------

use anyhow::{Context, Result, bail};

use std::collections::BTreeMap;

use crate::data::cells::{CellDesc, EdgeDesc, Sense};
use crate::data::header::Header;
use crate::data::ladder;
use crate::data::model::{Cell, Direction, EcsmWaveform, InternalPower, LeakagePower, Pin, PinCapacitance, Table, TestCell, Timing};
use crate::data::raw::{EdgeResult, LeakageState, PinCap, RawCell};
use crate::library::power::{self, InputGroup, Leakage};

/// The NLDM figures of one edge, in library time units.
pub struct EdgeTables {
    pub delay: Table,
    pub transition: Table,
    pub ecsm: Vec<EcsmWaveform>,
}

pub fn edge_tables(header: &Header, raw: &RawCell, result: &EdgeResult) -> Result<EdgeTables> {
    let t = &header.thresholds;
    let sense = match result.edge.as_str() {
        "rise" => Sense::Rise,
        "fall" => Sense::Fall,
        other => bail!("{} {}: edge '{other}'", raw.cell, result.arc),
    };
    let (output, lower, upper) = match sense {
        Sense::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
        Sense::Fall => (t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
    };
    let find = |pct: f64| {
        ladder::position(&raw.levels, pct / 100.0)
            .with_context(|| format!("{}: the ladder has no {pct} % level", raw.cell))
    };
    let (output, lower, upper) = (find(output)?, find(lower)?, find(upper)?);
    let time_unit = header.time_unit.si;
    let volts: Vec<f64> = raw.levels.iter().map(|f| f * raw.vdd).collect();

    let (rows, columns) = grid_size(raw, result)?;
    let mut delay = vec![vec![0.0; columns]; rows];
    let mut transition = vec![vec![0.0; columns]; rows];
    let mut ecsm = Vec::with_capacity(rows * columns);
    for (i, row) in result.points.chunks(columns).enumerate() {
        for (j, point) in row.iter().enumerate() {
            let x = &point.crossings;
            delay[i][j] = x[output] / time_unit;
            transition[i][j] = header.transition_index(point.trip(lower, upper, sense == Sense::Rise));
            ecsm.push(EcsmWaveform {
                slew: result.index_1[i],
                load: result.index_2[j],
                levels: volts.clone(),
                times: x.iter().map(|t| t / time_unit).collect(),
            });
        }
    }
    let table = |values| Table { index_1: result.index_1.clone(), index_2: result.index_2.clone(), values };
    Ok(EdgeTables { delay: table(delay), transition: table(transition), ecsm })
}

/// Rows and columns of an edge's grid, which its points must fill.
fn grid_size(raw: &RawCell, result: &EdgeResult) -> Result<(usize, usize)> {
    let rows = result.index_1.len();
    let columns = result.index_2.len();
    if result.points.len() != rows * columns {
        bail!("{} {} {}: {} points for a {rows} x {columns} grid", raw.cell, result.arc, result.edge, result.points.len());
    }
    Ok((rows, columns))
}

/// The energy figures of one edge in the library's energy unit: the supply
/// energy of each point, loads included, and the output's internal_power
/// entry (the event's internal energy less its related input's no-output
/// energy at the same slew, shared among the outputs that switched).
pub struct EdgeEnergy {
    pub supply: Table,
    pub internal: Table,
}

pub fn edge_energy(header: &Header, edge: &EdgeDesc, raw: &RawCell, result: &EdgeResult, input: Option<&InputGroup>, leakage: Leakage) -> Result<EdgeEnergy> {
    let vdd = raw.vdd;
    let unit = power::energy_unit(header);
    let cap_unit = header.capacitive_load_unit.si;
    let event_rise = edge.event_sense()? == Sense::Rise;
    let (rows, columns) = grid_size(raw, result)?;
    let mut supply = vec![vec![0.0; columns]; rows];
    let mut internal = vec![vec![0.0; columns]; rows];
    for (k, point) in result.points.iter().enumerate() {
        let (i, j) = (k / columns, k % columns);
        let at = || format!("{} {} {} slew {} load {}", raw.cell, result.arc, result.edge, point.slew, point.load);
        let chosen = result.side_states.as_ref().map(|s| s.chosen.get(k).copied().with_context(|| format!("{}: no side state chosen", at()))).transpose()?;
        let phases = edge.in_state(chosen)?.init;
        let state = power::state_before(&phases, &point.outputs, vdd);
        let after = power::state_after(&phases, edge.event_pin(), event_rise, &point.outputs, vdd);
        power::check_rest(point.rest_current, leakage(&after).with_context(at)?).with_context(at)?;
        let event = power::internal_energy(vdd, point.load * cap_unit, point, leakage(&state).with_context(at)?).with_context(at)?;
        let no_output = match input {
            Some(group) => group.at(point.slew, event_rise).with_context(at)?,
            None => 0.0,
        };
        supply[i][j] = power::supply_energy(vdd, point) / unit;
        internal[i][j] = power::output_share(event, no_output, power::switched(vdd, point)).with_context(at)? / unit;
    }
    let table = |values| Table { index_1: result.index_1.clone(), index_2: result.index_2.clone(), values };
    Ok(EdgeEnergy { supply: table(supply), internal: table(internal) })
}

/// Every input group of the cell, by pin: the pins that have a no-output event.
pub fn input_groups(desc: &CellDesc, raw: &RawCell, leakage: Leakage) -> Result<BTreeMap<String, InputGroup>> {
    let mut groups = BTreeMap::new();
    for (pincap, _) in desc.input_energy_states() {
        let pin = pincap.pin.as_str();
        let runs: Vec<_> = raw.input_energies.iter().filter(|e| e.pin == pin).collect();
        if runs.is_empty() {
            bail!("{} {pin}: no input energy run in the raw results", desc.cell);
        }
        let group = power::input_group(raw.vdd, pin, &runs, leakage).with_context(|| desc.cell.clone())?;
        groups.insert(pin.to_string(), group);
    }
    Ok(groups)
}

/// A one-axis table of an input's group, in the library's energy unit.
fn input_power(header: &Header, group: &InputGroup) -> InternalPower {
    let unit = power::energy_unit(header);
    let table = |values: &[f64]| Table { index_1: group.slews.clone(), index_2: Vec::new(), values: vec![values.iter().map(|e| e / unit).collect()] };
    InternalPower { related_pin: None, when: None, rise_power: Some(table(&group.rise)), fall_power: Some(table(&group.fall)) }
}

/// The cell as written, leaving out every edge that `left_out` names.
pub fn cell(
    header: &Header,
    desc: &CellDesc,
    raw: &RawCell,
    area: f64,
    left_out: &dyn Fn(&str, &str) -> bool,
    leakage: Leakage,
) -> Result<Cell> {
    let cap_unit = header.capacitive_load_unit.si;
    let mut pins = Vec::new();
    for input in &desc.inputs {
        let written = largest_mean(raw.pincaps.iter().filter(|c| &c.pin == input))
            .with_context(|| format!("{} {input}: no pin capacitance run", desc.cell))?;
        let (rise, fall) = (written.rise, written.fall);
        pins.push(Pin {
            name: input.clone(),
            direction: Direction::Input,
            clock: desc.clocks.contains(input),
            function: None,
            state_function: None,
            internal_node: None,
            clock_gate_pin: clock_gate_pin(desc, input),
            capacitance: Some(PinCapacitance { rise: rise / cap_unit, fall: fall / cap_unit }),
            nextstate_type: desc.nextstate_type.get(input).cloned(),
            timing: Vec::new(),
            internal_power: Vec::new(),
        });
    }
    let groups = input_groups(desc, raw, leakage)?;
    for pin in pins.iter_mut() {
        pin.internal_power = groups.get(&pin.name).map(|g| input_power(header, g)).into_iter().collect();
    }
    for output in &desc.outputs {
        let function = desc.functions.get(output).cloned();
        let state_function = desc.state_functions.get(output).cloned();
        if function.is_none() && state_function.is_none() {
            bail!("{} {output}: no function", desc.cell);
        }
        let mut timing = Vec::new();
        let mut internal_power = Vec::new();
        for arc in desc.arcs.iter().filter(|a| &a.pin == output) {
            let mut energy = InternalPower { related_pin: Some(arc.related_pin.clone()), when: arc.when.clone(), rise_power: None, fall_power: None };
            let mut group = Timing {
                related_pin: arc.related_pin.clone(),
                timing_type: arc.timing_type.clone(),
                timing_sense: arc.timing_sense.clone(),
                when: arc.when.clone(),
                sdf_cond: arc.sdf_cond.clone(),
                cell_rise: None,
                cell_fall: None,
                rise_transition: None,
                fall_transition: None,
                ecsm_rise: Vec::new(),
                ecsm_fall: Vec::new(),
                rise_energy: None,
                fall_energy: None,
            };
            for edge in &arc.edges {
                let name = arc.name();
                if left_out(&name, edge.out.name()) {
                    continue;
                }
                let result = raw
                    .edges
                    .iter()
                    .find(|e| e.arc == name && e.edge == edge.out.name())
                    .with_context(|| format!("{} {name} {}: no raw results", desc.cell, edge.out.name()))?;
                let mut tables = edge_tables(header, raw, result)?;
                if !desc.ecsm {
                    tables.ecsm.clear();
                }
                let energies = edge_energy(header, edge, raw, result, groups.get(&arc.related_pin), leakage)?;
                match edge.out {
                    Sense::Rise => {
                        group.cell_rise = Some(tables.delay);
                        group.rise_transition = Some(tables.transition);
                        group.ecsm_rise = tables.ecsm;
                        group.rise_energy = Some(energies.supply);
                        energy.rise_power = Some(energies.internal);
                    }
                    Sense::Fall => {
                        group.cell_fall = Some(tables.delay);
                        group.fall_transition = Some(tables.transition);
                        group.ecsm_fall = tables.ecsm;
                        group.fall_energy = Some(energies.supply);
                        energy.fall_power = Some(energies.internal);
                    }
                }
            }
            if group.cell_rise.is_some() || group.cell_fall.is_some() {
                timing.push(group);
                internal_power.push(energy);
            }
        }
        pins.push(Pin {
            name: output.clone(),
            direction: Direction::Output,
            clock: false,
            function,
            state_function,
            internal_node: None,
            clock_gate_pin: clock_gate_pin(desc, output),
            capacitance: None,
            nextstate_type: None,
            timing,
            internal_power,
        });
    }
    for node in desc.statetable.iter().flat_map(|t| t.nodes.iter()) {
        pins.push(Pin {
            name: node.clone(),
            direction: Direction::Internal,
            clock: false,
            function: None,
            state_function: None,
            internal_node: Some(node.clone()),
            clock_gate_pin: None,
            capacitance: None,
            nextstate_type: None,
            timing: Vec::new(),
            internal_power: Vec::new(),
        });
    }
    let pg_pins = vec![
        ("VGND".to_string(), "primary_ground".to_string(), "VGND".to_string()),
        ("VNB".to_string(), "pwell".to_string(), "VNB".to_string()),
        ("VPB".to_string(), "nwell".to_string(), "VPB".to_string()),
        ("VPWR".to_string(), "primary_power".to_string(), "VPWR".to_string()),
    ];
    let (leakage_power, mean) = leakage_groups(header, &desc.cell, &raw.leakage)?;
    Ok(Cell {
        name: desc.cell.clone(),
        area,
        ff: desc.ff.clone(),
        latch: desc.latch.clone(),
        clock_gating_integrated_cell: desc.clock_gating_integrated_cell.clone(),
        statetable: desc.statetable.clone(),
        test_cell: test_cell(desc),
        pg_pins,
        pins,
        cell_leakage_power: Some(mean),
        leakage_power,
    })
}

/// One leakage_power group a state and their mean, in leakage_power_unit:
/// each state draws its VPWR and VPB currents at the voltage_map's values.
pub fn leakage_groups(header: &Header, cell: &str, states: &[LeakageState]) -> Result<(Vec<LeakagePower>, f64)> {
    if states.is_empty() {
        bail!("{cell}: no leakage state in the raw results");
    }
    let volts = |supply: &str| {
        header
            .voltage_map
            .iter()
            .find(|(name, _)| name == supply)
            .map(|(_, v)| *v)
            .with_context(|| format!("{cell}: voltage_map has no {supply}"))
    };
    let (vpwr, vpb) = (volts("VPWR")?, volts("VPB")?);
    let unit = header.leakage_power_unit.si;
    let mut groups = Vec::with_capacity(states.len());
    for state in states {
        let value = (vpwr * state.vpwr + vpb * state.vpb) / unit;
        if !value.is_finite() {
            bail!("{cell} leakage {}: power is not a number", state.when);
        }
        groups.push(LeakagePower { when: state.when.clone(), value });
    }
    let mean = groups.iter().map(|g| g.value).sum::<f64>() / groups.len() as f64;
    Ok((groups, mean))
}

/// The state with the largest mean of rise and fall, the first of equal
/// means. Its rise and fall are written as a pair, never from two states.
fn largest_mean<'a>(caps: impl Iterator<Item = &'a PinCap>) -> Option<&'a PinCap> {
    caps.fold(None, |best, cap| match best {
        Some(kept) if kept.rise + kept.fall >= cap.rise + cap.fall => Some(kept),
        _ => Some(cap),
    })
}

/// clock_gate_clock_pin, _enable_pin or _out_pin where the pin has that role
fn clock_gate_pin(desc: &CellDesc, pin: &str) -> Option<String> {
    let gate = desc.clock_gate.as_ref()?;
    let role = if pin == gate.clock {
        "clock"
    } else if pin == gate.enable {
        "enable"
    } else if pin == gate.out {
        "out"
    } else {
        return None;
    };
    Some(format!("clock_gate_{role}_pin"))
}

/// The test_cell of a scan flop: its ff on the functional next state, and
/// the signal_type of each scan pin.
fn test_cell(desc: &CellDesc) -> Option<TestCell> {
    let scan = desc.test_cell.as_ref()?;
    let mut ff = desc.ff.clone()?;
    ff.next_state = scan.next_state.clone();
    let mut pins = Vec::new();
    for input in &desc.inputs {
        let signal_type = if input == &scan.scan_in {
            Some("test_scan_in".to_string())
        } else if input == &scan.scan_enable {
            Some("test_scan_enable".to_string())
        } else {
            None
        };
        pins.push((input.clone(), Direction::Input, None, signal_type));
    }
    for output in &desc.outputs {
        let signal_type = (output == &scan.scan_out).then(|| "test_scan_out".to_string());
        pins.push((output.clone(), Direction::Output, desc.functions.get(output).cloned(), signal_type));
    }
    Some(TestCell { ff, pins })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cap(state: usize, rise: f64, fall: f64) -> PinCap {
        PinCap { pin: "D".into(), state, rise: rise * 1e-15, fall: fall * 1e-15, phases: Vec::new() }
    }

    #[test]
    fn largest_mean_state_is_written_whole() {
        // means 1.5 and 1.6 fF, in both orders
        let low = cap(0, 1.4, 1.6);
        let high = cap(1, 1.5, 1.7);
        assert_eq!(largest_mean([&low, &high].into_iter()).unwrap().state, 1);
        assert_eq!(largest_mean([&high, &low].into_iter()).unwrap().state, 1);

        // the larger rise in one state, the larger fall and mean in the other
        let rise_heavy = cap(0, 2.0, 1.0);
        let fall_heavy = cap(1, 1.2, 2.0);
        for order in [[&rise_heavy, &fall_heavy], [&fall_heavy, &rise_heavy]] {
            let written = largest_mean(order.into_iter()).unwrap();
            assert_eq!((written.rise, written.fall), (1.2e-15, 2.0e-15));
        }
    }

    #[test]
    fn pin_without_a_run_fails() {
        assert!(largest_mean([].into_iter()).is_none());
        let header = Header::from_file(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/header_kit_like.lib"))).unwrap();
        let desc = CellDesc::from_file(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/ideal_and.toml"))).unwrap();
        let raw = RawCell {
            key: String::new(),
            cell: "ideal_and".into(),
            corner: "tt".into(),
            vdd: 1.8,
            levels: Vec::new(),
            edges: Vec::new(),
            pincaps: vec![PinCap { pin: "A".into(), ..cap(0, 1.0, 1.0) }],
            ..Default::default()
        };
        let error = cell(&header, &desc, &raw, 1.0, &|_, _| true, &|_| Ok(0.0)).unwrap_err().to_string();
        assert!(error.contains("B: no pin capacitance run"), "{error}");
    }

    fn state(when: &str, vpwr: f64, vpb: f64) -> LeakageState {
        LeakageState {
            when: when.into(),
            inputs: Default::default(),
            outputs: Default::default(),
            phases: Vec::new(),
            vpwr,
            vpb,
            runs: 1,
        }
    }

    fn kit_like() -> Header {
        Header::from_file(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/header_kit_like.lib"))).unwrap()
    }

    /// Two points of a rise on the 20, 50 and 80 % levels, the second folded
    /// from side states whose widest trip is 90 ps against its own 60 ps.
    #[test]
    fn a_folded_point_writes_the_widest_transition() {
        use crate::data::raw::Point;
        let header = kit_like();
        let point = |load: f64, widest_trip: Option<f64>| Point {
            slew: 0.1,
            load,
            crossings: vec![20e-12, 50e-12, 80e-12],
            widest_trip,
            ..Default::default()
        };
        let result = EdgeResult {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.1],
            index_2: vec![0.001, 0.01],
            points: vec![point(0.001, None), point(0.01, Some(90e-12))],
            side_states: None,
        };
        let raw = RawCell { cell: "c".into(), corner: "tt".into(), vdd: 1.8, levels: vec![0.2, 0.5, 0.8], ..Default::default() };
        let tables = edge_tables(&header, &raw, &result).unwrap();
        assert!((tables.transition.values[0][0] - 0.060).abs() < 1e-12, "{:?}", tables.transition);
        assert!((tables.transition.values[0][1] - 0.090).abs() < 1e-12, "{:?}", tables.transition);
        assert!((tables.delay.values[0][1] - 0.050).abs() < 1e-12);
        assert!(tables.ecsm[1].times.iter().zip([0.020, 0.050, 0.080]).all(|(t, e)| (t - e).abs() < 1e-12), "{:?}", tables.ecsm[1].times);
    }

    #[test]
    fn leakage_in_the_header_unit() {
        // 10 pA from VPWR at 1.8 V is 0.018 nW; 5 pA more from VPB adds 0.009 nW
        let header = kit_like();
        assert_eq!(header.leakage_power_unit.si, 1e-9);
        let (groups, mean) = leakage_groups(&header, "c", &[state("!A&!X", 10e-12, 0.0), state("A&X", 10e-12, 5e-12)]).unwrap();
        assert_eq!(groups[0].when, "!A&!X");
        assert!((groups[0].value - 0.018).abs() < 1e-12, "{}", groups[0].value);
        assert!((groups[1].value - 0.027).abs() < 1e-12, "{}", groups[1].value);
        assert!((mean - 0.0225).abs() < 1e-12);

        // the supply's own voltage: VPB at 1.6 V and VPWR at 1.8 V
        let mut header = kit_like();
        header.voltage_map.iter_mut().filter(|(name, _)| name == "VPB").for_each(|(_, v)| *v = 1.6);
        let (groups, _) = leakage_groups(&header, "c", &[state("A&X", 10e-12, 5e-12)]).unwrap();
        assert!((groups[0].value - 0.026).abs() < 1e-12, "{}", groups[0].value);
    }

    #[test]
    fn leakage_mean_in_either_order() {
        let header = kit_like();
        let low = state("!A&!X", 2e-12, 1e-12);
        let high = state("A&X", 30e-12, 4e-12);
        let (_, forward) = leakage_groups(&header, "c", &[low.clone(), high.clone()]).unwrap();
        let (groups, backward) = leakage_groups(&header, "c", &[high, low]).unwrap();
        assert!((forward - backward).abs() < 1e-15 && (forward - 0.0333).abs() < 1e-12, "{forward} {backward}");
        assert_eq!(groups[0].when, "A&X");
    }

    #[test]
    fn no_leakage_state_or_supply_fails() {
        let header = kit_like();
        let error = leakage_groups(&header, "c", &[]).unwrap_err().to_string();
        assert!(error.contains("c: no leakage state"), "{error}");

        // the cell does not assemble without one
        let desc = CellDesc::from_file(std::path::Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/ideal_and.toml"))).unwrap();
        let mut raw = RawCell {
            key: String::new(),
            cell: "ideal_and".into(),
            corner: "tt".into(),
            vdd: 1.8,
            levels: Vec::new(),
            edges: Vec::new(),
            pincaps: ["A", "B"].iter().map(|pin| PinCap { pin: pin.to_string(), ..cap(0, 1.0, 1.0) }).collect(),
            input_energies: ["A", "B"]
                .iter()
                .map(|pin| crate::data::raw::InputEnergy {
                    pin: pin.to_string(),
                    state: 0,
                    phases: vec![std::collections::BTreeMap::from([("A".to_string(), 0), ("B".to_string(), 0)])],
                    outputs: std::collections::BTreeMap::from([("Y".to_string(), 0.0)]),
                    events: vec![crate::data::raw::InputEvent { slew: 0.05, rise_charge: 1e-15, fall_charge: 2e-15, rise_window: 1e-9, fall_window: 1e-9, ..Default::default() }],
                })
                .collect(),
            leakage: Vec::new(),
        };
        let error = cell(&header, &desc, &raw, 1.0, &|_, _| true, &|_| Ok(0.0)).unwrap_err().to_string();
        assert!(error.contains("ideal_and: no leakage state"), "{error}");
        raw.leakage.push(state("!A&!B&!Y", 1e-12, 1e-12));
        let written = cell(&header, &desc, &raw, 1.0, &|_, _| true, &|_| Ok(0.0)).unwrap();
        assert_eq!(written.leakage_power.len(), 1);
        assert!((written.cell_leakage_power.unwrap() - 0.0036).abs() < 1e-12);
        let mut no_vpb = kit_like();
        no_vpb.voltage_map.retain(|(name, _)| name != "VPB");
        let error = leakage_groups(&no_vpb, "c", &[state("A&X", 1e-12, 1e-12)]).unwrap_err().to_string();
        assert!(error.contains("voltage_map has no VPB"), "{error}");
    }
}
