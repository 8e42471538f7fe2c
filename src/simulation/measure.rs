// ---------------------------------------------------------------------------
// measure.rs: POINT, PINCAP and LEAKAGE lines of a log to raw results
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};
use crate::data::cells::Sense;
use crate::data::raw::{EdgeResult, InputEnergy, InputEvent, OutputLevels, PinCap, Point, RawCell};
use crate::data::raw::LeakageState;
use crate::simulation::deck::{EdgeRun, InputRun, LeakageRun, PinCapRun, QUIET_AMPS, QUIET_HOLD_SECONDS};

/// A waveform that comes back past a level it crossed by more than this
/// share of VDD is a glitch; less is solver noise.
pub const GLITCH_FRACTION: f64 = 0.002;

/// The output just before the event must equal the stored state this closely.
pub const STATE_FRACTION: f64 = 0.01;

/// The measured input threshold crossing must lie this close to the ramp's own.
pub const TIN_SECONDS: f64 = 0.1e-12;

/// The output at the window's end must be this close to its rail.
pub const SETTLED_FRACTION: f64 = 0.01;

/// A switching output at the end of the energy window may lie past its
/// band by this share of VDD: the measure interpolates between steps.
pub const BAND_SLACK_FRACTION: f64 = 1e-4;

/// A leakage run's input or output within this share of VDD of a rail is at that rail.
pub const RAIL_FRACTION: f64 = 0.1;

/// key=value fields of one echoed line; an empty value stays empty
pub fn fields(line: &str) -> BTreeMap<&str, &str> {
    line.split_whitespace()
        .filter_map(|w| w.split_once('='))
        .collect()
}

/// Cell, arc, edge, slew and load of an echoed point, for messages.
pub(crate) fn point_label(cell: &str, f: &BTreeMap<&str, &str>) -> String {
    let get = |key: &str| *f.get(key).unwrap_or(&"?");
    format!("{cell} {} {} slew {} load {}", get("arc"), get("edge"), get("slew"), get("load"))
}

pub fn number(fields: &BTreeMap<&str, &str>, key: &str, at: &str) -> Result<f64> {
    let text = fields.get(key).with_context(|| format!("{at}: no {key}"))?;
    if text.is_empty() {
        bail!("{at}: {key} failed");
    }
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .with_context(|| format!("{at}: {key} is not a number: '{text}'"))
}

pub(crate) fn is_error_line(line: &str) -> bool {
    let lower = line.to_ascii_lowercase();
    ["error", "abort", "timestep too small", "failed", "singular matrix", "no convergence"]
        .iter()
        .any(|w| lower.contains(w))
}

/// Reads one cell's log. Any failed measure, solver error, glitch, wrong
/// state before the event, unsettled window or missing point is an error
/// naming the cell, arc, edge, slew and load.
pub fn read_log(
    log: &str,
    cell: &str,
    corner: &str,
    vdd: f64,
    levels: &[f64],
    runs: &[EdgeRun],
    pincaps: &[PinCapRun],
    inputs: &[InputRun],
    leakages: &[LeakageRun],
) -> Result<RawCell> {
    let mut edges: Vec<EdgeResult> = runs
        .iter()
        .map(|r| EdgeResult {
            arc: r.arc.clone(),
            pin: r.pin.clone(),
            related_pin: r.related_pin.clone(),
            edge: r.edge.name().to_string(),
            index_1: r.index_1.clone(),
            index_2: r.index_2.clone(),
            points: Vec::new(),
            side_states: None,
        })
        .collect();
    let mut caps = Vec::new();
    let mut input_energies: Vec<InputEnergy> =
        inputs.iter().map(|r| InputEnergy { pin: r.pin.clone(), state: r.state, phases: r.phases.clone(), outputs: BTreeMap::new(), events: Vec::new() }).collect();
    let mut readings = Vec::new();
    let mut pending_errors: Vec<String> = Vec::new();
    let mut done = false;

    for (number_line, line) in log.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("POINT ") {
            let f = fields(rest);
            let at = point_label(cell, &f);
            if !pending_errors.is_empty() {
                bail!("{at}: ngspice: {}", pending_errors.join(" | "));
            }
            let index = edges
                .iter()
                .position(|e| Some(&e.arc.as_str()) == f.get("arc") && Some(&e.edge.as_str()) == f.get("edge"))
                .with_context(|| format!("{at}: not an arc and edge of the deck"))?;
            let result = &mut edges[index];
            let sense = if result.edge == "rise" { Sense::Rise } else { Sense::Fall };
            let point = read_point(&f, &at, sense, vdd, levels, &runs[index].outputs)?;
            for (pin, volts) in &runs[index].states {
                let state = number(&f, &format!("state_{pin}"), &at)?;
                if (state - volts).abs() > STATE_FRACTION * vdd {
                    bail!("{at}: {pin} at {state:.4} V before the event, not the stored {volts} V");
                }
            }
            let expected = point.tpre + run_share(&runs[index], point.slew);
            if (point.tin - expected).abs() > TIN_SECONDS {
                bail!("{at}: input threshold crossed at {:e} s, the ramp puts it at {expected:e} s", point.tin);
            }
            result.points.push(point);
        } else if let Some(rest) = trimmed.strip_prefix("PINCAP ") {
            let f = fields(rest);
            let at = format!("{cell} pin capacitance {} state {}", f.get("pin").unwrap_or(&"?"), f.get("state").unwrap_or(&"?"));
            if !pending_errors.is_empty() {
                bail!("{at}: ngspice: {}", pending_errors.join(" | "));
            }
            caps.push(read_pincap(&f, &at, vdd)?);
        } else if let Some(rest) = trimmed.strip_prefix("INPUT ") {
            let f = fields(rest);
            let at = format!(
                "{cell} input energy {} state {} slew {}",
                f.get("pin").unwrap_or(&"?"),
                f.get("state").unwrap_or(&"?"),
                f.get("slew").unwrap_or(&"?")
            );
            if !pending_errors.is_empty() {
                bail!("{at}: ngspice: {}", pending_errors.join(" | "));
            }
            let index = input_energies
                .iter()
                .position(|e| Some(&e.pin.as_str()) == f.get("pin") && f.get("state").and_then(|s| s.parse().ok()) == Some(e.state))
                .with_context(|| format!("{at}: not an input run of the deck"))?;
            let energy = &mut input_energies[index];
            energy.events.push(read_input_event(&f, &at, vdd)?);
            if energy.events.len() == 1 {
                for output in &inputs[index].outputs {
                    let levels = f.get(output.as_str()).with_context(|| format!("{at}: no {output}"))?;
                    let first = levels.split(',').next().and_then(|v| v.parse::<f64>().ok());
                    energy.outputs.insert(output.clone(), first.with_context(|| format!("{at}: {output} garbled"))?);
                }
            }
        } else if let Some(rest) = trimmed.strip_prefix("LEAKAGE ") {
            let f = fields(rest);
            let at = leakage_label(cell, &f, leakages);
            if !pending_errors.is_empty() {
                bail!("{at}: ngspice: {}", pending_errors.join(" | "));
            }
            readings.push(read_leakage(&f, &at, vdd, leakages)?);
        } else if trimmed.starts_with("DONE ") {
            done = true;
        } else if is_error_line(trimmed) {
            pending_errors.push(format!("line {}: {trimmed}", number_line + 1));
        }
    }
    if !pending_errors.is_empty() {
        bail!("{cell}: ngspice after the last point: {}", pending_errors.join(" | "));
    }

    // every expected point, in deck order
    for (result, run) in edges.iter().zip(runs) {
        let expected = &run.points;
        let found: Vec<(f64, f64)> = result.points.iter().map(|p| (p.slew, p.load)).collect();
        for (k, (slew, load)) in expected.iter().enumerate() {
            let same = found.get(k).is_some_and(|(s, c)| close(*s, *slew) && close(*c, *load));
            if !same {
                bail!(
                    "{cell} {} {} slew {slew} load {load}: point missing ({} of {} points in the log)",
                    result.arc,
                    result.edge,
                    found.len(),
                    expected.len()
                );
            }
        }
        if found.len() != expected.len() {
            bail!("{cell} {} {}: {} points in the log, {} expected", result.arc, result.edge, found.len(), expected.len());
        }
    }
    // each run with the phases that set its state
    let mut states = Vec::with_capacity(pincaps.len());
    for run in pincaps {
        let (pin, state) = (&run.pin, run.state);
        let found = caps
            .iter()
            .find(|c: &&PinCap| &c.pin == pin && c.state == state)
            .with_context(|| format!("{cell} pin capacitance {pin} state {state}: missing from the log"))?;
        states.push(PinCap { phases: run.phases.clone(), ..found.clone() });
    }
    if caps.len() != pincaps.len() {
        bail!("{cell}: {} pin capacitance lines, {} expected", caps.len(), pincaps.len());
    }
    for (energy, run) in input_energies.iter().zip(inputs) {
        let found: Vec<f64> = energy.events.iter().map(|e| e.slew).collect();
        let same = found.len() == run.slews.len() && found.iter().zip(&run.slews).all(|(a, b)| close(*a, *b));
        if !same {
            bail!("{cell} input energy {} state {}: slews {found:?} in the log, {:?} expected", run.pin, run.state, run.slews);
        }
    }
    let leakage = leakage_states(cell, leakages, &readings)?;
    if !done {
        bail!("{cell}: the session did not reach its end");
    }

    // a session with leakage runs holds every run's end against its state's
    if !leakage.is_empty() {
        for (result, run) in edges.iter().zip(runs) {
            for point in &result.points {
                let mut state: BTreeMap<String, u8> = run.inputs_after.clone();
                state.extend(point.outputs.iter().map(|o| (o.pin.clone(), u8::from(o.end > 0.5 * vdd))));
                let at = || format!("{cell} {} {} slew {} load {}", result.arc, result.edge, point.slew, point.load);
                check_rest(point.rest_current, leakage_of(&leakage, &state, vdd).with_context(at)?).with_context(at)?;
            }
        }
        for (energy, run) in input_energies.iter().zip(inputs) {
            let mut state: BTreeMap<String, u8> = BTreeMap::new();
            for phase in &run.phases {
                state.extend(phase.iter().map(|(pin, level)| (pin.clone(), *level)));
            }
            state.extend(energy.outputs.iter().map(|(pin, volts)| (pin.clone(), u8::from(*volts > 0.5 * vdd))));
            for event in &energy.events {
                for (edge, level, rest) in [("rise", 1, event.rise_rest), ("fall", 0, event.fall_rest)] {
                    state.insert(run.pin.clone(), level);
                    let at = || format!("{cell} input energy {} state {} slew {} {edge}", run.pin, run.state, event.slew);
                    check_rest(rest, leakage_of(&leakage, &state, vdd).with_context(at)?).with_context(at)?;
                }
            }
        }
    }
    Ok(RawCell {
        key: String::new(),
        cell: cell.to_string(),
        corner: corner.to_string(),
        vdd,
        levels: levels.to_vec(),
        edges,
        pincaps: states,
        input_energies,
        leakage,
    })
}

/// A run ends on a quiet cell: its VPWR current at rest lies within half of
/// the quiet margin of the leakage current of the state it ends in, the
/// other half being the band that closed the window.
pub fn check_rest(rest: f64, leakage: f64) -> Result<()> {
    let allowed = QUIET_AMPS / 2.0;
    if (rest - leakage).abs() > allowed {
        bail!(
            "not quiet by the stop time: VPWR draws {:.4} uA at rest against the {:.6} uA leakage of its state, more than {:.2} uA apart",
            rest * 1e6,
            leakage * 1e6,
            allowed * 1e6
        );
    }
    Ok(())
}

/// The VPWR current of the one leakage state with these levels.
fn leakage_of(states: &[LeakageState], levels: &BTreeMap<String, u8>, vdd: f64) -> Result<f64> {
    let found: Vec<&LeakageState> = states
        .iter()
        .filter(|s| {
            s.inputs.iter().all(|(pin, level)| levels.get(pin) == Some(level))
                && s.outputs.iter().all(|(pin, volts)| levels.get(pin) == Some(&u8::from(*volts > 0.5 * vdd)))
        })
        .collect();
    match found.as_slice() {
        [one] => Ok(one.vpwr),
        [] => bail!("no leakage state has {levels:?}"),
        _ => bail!("{} leakage states have {levels:?}", found.len()),
    }
}

/// threshold time of the event ramp after its start
fn run_share(run: &EdgeRun, slew: f64) -> f64 {
    run.ramp_per_index * slew * run.threshold_share
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-30)
}

fn read_point(f: &BTreeMap<&str, &str>, at: &str, sense: Sense, vdd: f64, levels: &[f64], outputs: &[String]) -> Result<Point> {
    let slew = number(f, "slew", at)?;
    let load = number(f, "load", at)?;
    let tpre = number(f, "tpre", at)?;
    let t1 = number(f, "t1", at)?;
    let tin = number(f, "tin", at)?;
    let qpre = number(f, "qpre", at)?;
    let supply = number(f, "qvdd", at)?;
    let settled = number(f, "te", at)?;
    let window_end = number(f, "tw", at)?;
    let quiet = number(f, "tq", at)?;
    let latest = number(f, "tl", at)?;
    let rest_current = -number(f, "irest", at)?;
    let output_end = number(f, "vq1", at)?;
    let outputs = output_levels(f, at, outputs)?;

    let (start, end) = match sense {
        Sense::Rise => (0.0, vdd),
        Sense::Fall => (vdd, 0.0),
    };
    if (qpre - start).abs() > STATE_FRACTION * vdd {
        bail!("{at}: output {qpre:.4} V before the event, not the stored {start} V");
    }
    if (output_end - end).abs() > SETTLED_FRACTION * vdd {
        bail!("{at}: output {output_end:.4} V at the window's end, not settled to {end} V");
    }

    let mut crossings = Vec::with_capacity(levels.len());
    for (k, fraction) in levels.iter().enumerate() {
        let time = number(f, &format!("x{k}"), at)?;
        let extreme = number(f, &format!("m{k}"), at)?;
        let level = fraction * vdd;
        let glitch = match sense {
            Sense::Rise => extreme < level - GLITCH_FRACTION * vdd,
            Sense::Fall => extreme > level + GLITCH_FRACTION * vdd,
        };
        if glitch {
            bail!("{at}: glitch: the output returns to {extreme:.4} V after crossing {level:.4} V");
        }
        crossings.push(time);
    }

    // a rise crosses the ladder upward, a fall downward
    for k in 1..crossings.len() {
        let ordered = match sense {
            Sense::Rise => crossings[k] > crossings[k - 1],
            Sense::Fall => crossings[k] < crossings[k - 1],
        };
        if !ordered {
            bail!("{at}: crossing times not monotone in level at level {k}");
        }
    }

    if quiet > latest {
        bail!("{at}: not quiet by the stop time: the VPWR current is outside its band around the current at rest at {quiet:e} s, after the window's latest end {latest:e} s");
    }
    check_window(at, vdd, tpre, latest, settled, window_end, &outputs)?;

    // i(vvpwr) is negative while the supply delivers charge
    Ok(Point {
        slew,
        load,
        tpre,
        t1,
        tin,
        crossings,
        supply_charge: -supply,
        output_end,
        settled,
        window_end,
        outputs,
        quiet,
        rest_current,
        widest_trip: None,
    })
}

/// `out_PIN=before,t1,window_end` of every output, in the cell's order.
fn output_levels(f: &BTreeMap<&str, &str>, at: &str, outputs: &[String]) -> Result<Vec<OutputLevels>> {
    let mut levels = Vec::with_capacity(outputs.len());
    for pin in outputs {
        let key = format!("out_{pin}");
        let text = f.get(key.as_str()).with_context(|| format!("{at}: no {key}"))?;
        let values: Vec<f64> = text
            .split(',')
            .map(|v| v.parse::<f64>().ok().filter(|v| v.is_finite()))
            .collect::<Option<Vec<f64>>>()
            .with_context(|| format!("{at}: {key} failed or garbled: '{text}'"))?;
        let [before, end, window_end] = values[..] else {
            bail!("{at}: {key} holds {} values, not 3: '{text}'", values.len());
        };
        levels.push(OutputLevels { pin: pin.clone(), before, end, window_end });
    }
    Ok(levels)
}

/// The energy window: it opens before the event and closes by its latest
/// end, every output is at a rail at both ends, and each output that switched
/// is within its rail's band where the window closes, or later.
fn check_window(at: &str, vdd: f64, tpre: f64, latest: f64, settled: f64, window_end: f64, outputs: &[OutputLevels]) -> Result<()> {
    if !(settled > tpre && settled <= latest) {
        bail!("{at}: the outputs settle at {settled:e} s, outside the window {tpre:e} to {latest:e} s");
    }
    if window_end < settled {
        bail!("{at}: the energy window ends at {window_end:e} s, before the outputs settle at {settled:e} s");
    }
    let band = SETTLED_FRACTION * vdd;
    let rail = |v: f64| if v > 0.5 * vdd { vdd } else { 0.0 };
    for output in outputs {
        for (what, volts) in [("before the event", output.before), ("at t1", output.end)] {
            if (volts - rail(volts)).abs() > band {
                bail!("{at}: output {} at {volts:.4} V {what}, not at a rail", output.pin);
            }
        }
        if output.switched(vdd) && (output.window_end - rail(output.end)).abs() > band + BAND_SLACK_FRACTION * vdd {
            bail!(
                "{at}: output {} at {:.4} V where the energy window ends, not yet within {:.0} % of its rail",
                output.pin,
                output.window_end,
                SETTLED_FRACTION * 100.0
            );
        }
    }
    Ok(())
}

/// An input's rise and fall in one state at one slew; every output holds.
fn read_input_event(f: &BTreeMap<&str, &str>, at: &str, vdd: f64) -> Result<InputEvent> {
    let slew = number(f, "slew", at)?;
    let tr0 = number(f, "tr0", at)?;
    let tf0 = number(f, "tf0", at)?;
    let tf2 = number(f, "tf2", at)?;
    let qrise = number(f, "qrise", at)?;
    let qfall = number(f, "qfall", at)?;
    if !(tr0 < tf0 && tf0 < tf2) {
        bail!("{at}: windows out of order ({tr0:e}, {tf0:e}, {tf2:e} s)");
    }

    // the current must rest in its band over each window's last stretch
    for (edge, quiet, end) in [("rise", number(f, "tqr", at)?, tf0), ("fall", number(f, "tqf", at)?, tf2)] {
        let rest_from = end - QUIET_HOLD_SECONDS;
        if quiet > rest_from + 1e-15 {
            bail!("{at}: not quiet by the end of the {edge} window: the VPWR current is outside its band around the current at rest at {quiet:e} s, after {rest_from:e} s");
        }
    }
    outputs_hold(f, at, vdd)?;
    Ok(InputEvent {
        slew,
        rise_charge: -qrise,
        fall_charge: -qfall,
        rise_window: tf0 - tr0,
        fall_window: tf2 - tf0,
        rise_rest: -number(f, "irr", at)?,
        fall_rest: -number(f, "irf", at)?,
    })
}

/// Every `PIN=a,b,c` field: the output at three times, none moving.
fn outputs_hold(f: &BTreeMap<&str, &str>, at: &str, vdd: f64) -> Result<()> {
    for (key, value) in f {
        if let Some((a, rest)) = value.split_once(',') {
            let (b, c) = rest.split_once(',').with_context(|| format!("{at}: {key} garbled"))?;
            let parse = |t: &str| -> Result<f64> {
                t.parse::<f64>().with_context(|| format!("{at}: {key} failed or garbled: '{value}'"))
            };
            let (a, b, c) = (parse(a)?, parse(b)?, parse(c)?);
            if (a - b).abs() > STATE_FRACTION * vdd || (a - c).abs() > STATE_FRACTION * vdd {
                bail!("{at}: output {key} switched ({a:.3}, {b:.3}, {c:.3} V)");
            }
        }
    }
    Ok(())
}

fn read_pincap(f: &BTreeMap<&str, &str>, at: &str, vdd: f64) -> Result<PinCap> {
    let pin = f.get("pin").with_context(|| format!("{at}: no pin"))?.to_string();
    let state: usize = f
        .get("state")
        .and_then(|s| s.parse().ok())
        .with_context(|| format!("{at}: no state"))?;
    let qrise = number(f, "qrise", at)?;
    let qfall = number(f, "qfall", at)?;

    // the source delivers charge on the rise and takes it back on the fall
    let rise = -qrise / vdd;
    let fall = qfall / vdd;
    if rise <= 0.0 || fall <= 0.0 {
        bail!("{at}: charge of the wrong sign (rise {qrise:e} C, fall {qfall:e} C)");
    }
    outputs_hold(f, at, vdd)?;
    Ok(PinCap { pin, state, rise, fall, phases: Vec::new() })
}

/// What one LEAKAGE line gave.
#[derive(Debug, Clone, PartialEq)]
struct LeakageReading {
    state: usize,
    when: String,
    outputs: BTreeMap<String, f64>,
    vpwr: f64,
    vpb: f64,
}

/// Name of a LEAKAGE line's run, for messages.
fn leakage_label(cell: &str, f: &BTreeMap<&str, &str>, runs: &[LeakageRun]) -> String {
    match leakage_run(f, runs) {
        Some(run) => run.label(cell),
        None => format!("{cell} leakage state {}", f.get("state").unwrap_or(&"?")),
    }
}

fn leakage_run<'a>(f: &BTreeMap<&str, &str>, runs: &'a [LeakageRun]) -> Option<&'a LeakageRun> {
    let state: usize = f.get("state")?.parse().ok()?;
    runs.iter().find(|r| r.state == state)
}

/// `!PIN` or `PIN`
fn literal(pin: &str, level: u8) -> String {
    if level == 1 { pin.to_string() } else { format!("!{pin}") }
}

/// One LEAKAGE line: the supply currents, every input at its vector's rail
/// and every output at a rail, and the `when` they make.
fn read_leakage(f: &BTreeMap<&str, &str>, at: &str, vdd: f64, runs: &[LeakageRun]) -> Result<LeakageReading> {
    let run = leakage_run(f, runs).with_context(|| format!("{at}: not a leakage run of the deck"))?;

    // i(v) is negative while the source delivers current
    let vpwr = -number(f, "ivpwr", at)?;
    let vpb = -number(f, "ivpb", at)?;
    if vpwr <= 0.0 {
        bail!("{at}: VPWR current {vpwr:e} A is not drawn from the supply");
    }

    let margin = RAIL_FRACTION * vdd;
    let mut literals = Vec::new();
    for (pin, level) in &run.vector {
        let volts = number(f, pin, at)?;
        if (volts - *level as f64 * vdd).abs() > margin {
            bail!("{at}: input {pin} at {volts:.4} V, not within 10 % of its rail");
        }
        literals.push(literal(pin, *level));
    }
    let mut outputs = BTreeMap::new();
    for pin in &run.outputs {
        let volts = number(f, pin, at)?;
        let level = if volts.abs() <= margin {
            0
        } else if (volts - vdd).abs() <= margin {
            1
        } else {
            bail!("{at}: output {pin} at {volts:.4} V, not within 10 % of a rail");
        };
        literals.push(literal(pin, level));
        outputs.insert(pin.clone(), volts);
    }
    Ok(LeakageReading { state: run.state, when: literals.join("&"), outputs, vpwr, vpb })
}

/// Every run's reading, one each, folded by `when`: the first run of a
/// `when` is kept and the others counted.
fn leakage_states(cell: &str, runs: &[LeakageRun], readings: &[LeakageReading]) -> Result<Vec<LeakageState>> {
    let mut states: Vec<LeakageState> = Vec::new();
    for run in runs {
        let mut found = readings.iter().filter(|r| r.state == run.state);
        let reading = found.next().with_context(|| format!("{}: missing from the log", run.label(cell)))?;
        if found.next().is_some() {
            bail!("{}: more than one line in the log", run.label(cell));
        }
        if let Some(kept) = states.iter_mut().find(|s| s.when == reading.when) {
            kept.runs += 1;
            continue;
        }
        states.push(LeakageState {
            when: reading.when.clone(),
            inputs: run.vector.iter().cloned().collect(),
            outputs: reading.outputs.clone(),
            phases: run.phases.clone(),
            vpwr: reading.vpwr,
            vpb: reading.vpb,
            runs: 1,
        });
    }
    if readings.len() != runs.len() {
        bail!("{cell}: {} leakage lines, {} expected", readings.len(), runs.len());
    }
    Ok(states)
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;
    const LEVELS: [f64; 3] = [0.2, 0.5, 0.8];
    const SLEWS: [f64; 2] = [0.01, 0.5];
    const LOADS: [f64; 2] = [0.001, 0.1];

    fn run() -> EdgeRun {
        EdgeRun {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: Sense::Rise,
            index_1: SLEWS.to_vec(),
            index_2: LOADS.to_vec(),
            ramp_per_index: 1e-9 / 0.6,
            threshold_share: 0.5,
            states: vec![("Q_N".into(), 1.8)],
            points: crate::simulation::deck::grid_points(&SLEWS, &LOADS),
            outputs: vec!["Q".into(), "Q_N".into()],
            inputs_after: BTreeMap::from([("CLK".to_string(), 1), ("D".to_string(), 1)]),
        }
    }

    /// One POINT line of a clean rise: crossings 100, 150, 200 ps after tin.
    fn point(slew: f64, load: f64) -> String {
        let tpre = 2e-9;
        let tin = tpre + slew * 1e-9 / 0.6 * 0.5;
        format!(
            "POINT cell=c arc=Q-CLK edge=rise slew={slew} load={load} tpre={tpre:e} t1=9e-9 qpre=1e-6 state_Q_N=1.8 tin={tin:e} \
             x0=1e-10 m0=0.36 x1=1.5e-10 m1=0.9 x2=2e-10 m2=1.44 qvdd=-3e-14 te=4e-9 tw=4e-9 tq=3.5e-9 tl=9.5e-9 \
             irest=-2e-12 vq1=1.799 out_Q=1e-6,1.799,1.782 out_Q_N=1.8,1e-4,0.018"
        )
    }

    fn log_lines() -> Vec<String> {
        let mut lines = vec!["Circuit: alcurve c tt".to_string()];
        for slew in SLEWS {
            for load in LOADS {
                lines.push(point(slew, load));
            }
        }
        lines.push("PINCAP cell=c pin=CLK state=0 qrise=-2.4e-15 qfall=2.4e-15 Q=1.8,1.8,1.8".into());
        for slew in SLEWS {
            lines.push(format!(
                "INPUT cell=c pin=D state=0 slew={slew} tr0=2.1e-9 tf0=3e-9 tf2=4e-9 qrise=-3e-15 qfall=-1e-15 \
                 tqr=2.5e-9 irr=-3e-12 tqf=3.5e-9 irf=-1e-12 Q=1.8,1.8,1.8"
            ));
        }
        lines.push("DONE cell=c".into());
        lines
    }

    fn read(lines: &[String]) -> Result<RawCell> {
        let pincap = PinCapRun { pin: "CLK".into(), state: 0, phases: vec![BTreeMap::from([("CLK".to_string(), 0)])], follow: false };
        let input = InputRun {
            pin: "D".into(),
            state: 0,
            phases: vec![BTreeMap::from([("D".to_string(), 0)])],
            slews: vec![0.01, 0.5],
            outputs: vec!["Q".into()],
        };
        read_log(&lines.join("\n"), "c", "tt", VDD, &LEVELS, &[run()], &[pincap], &[input], &[])
    }

    fn error(lines: &[String]) -> String {
        format!("{:#}", read(lines).expect_err("the log must be refused"))
    }

    fn replace(lines: &mut [String], index: usize, from: &str, to: &str) {
        assert!(lines[index].contains(from), "{from} not in {}", lines[index]);
        lines[index] = lines[index].replace(from, to);
    }

    #[test]
    fn clean_log_reads() {
        let raw = read(&log_lines()).unwrap();
        let points = &raw.edges[0].points;
        assert_eq!(points.len(), 4);
        assert_eq!(points[3].crossings, [1e-10, 1.5e-10, 2e-10]);
        assert!((points[3].supply_charge - 3e-14).abs() < 1e-20);
        assert!((raw.pincaps[0].rise - 2.4e-15 / VDD).abs() < 1e-22);
        assert_eq!(raw.pincaps[0].phases[0]["CLK"], 0);
    }

    #[test]
    fn one_point_short_fails() {
        let mut lines = log_lines();
        lines.remove(4);
        let text = error(&lines);
        assert!(text.contains("slew 0.5 load 0.1: point missing"), "{text}");
    }

    #[test]
    fn failed_value_fails_naming_point() {
        let mut lines = log_lines();
        replace(&mut lines, 2, "x1=1.5e-10", "x1=");
        let text = error(&lines);
        assert!(text.contains("c Q-CLK rise slew 0.01 load 0.1: x1 failed"), "{text}");
    }

    #[test]
    fn garbled_value_fails() {
        let mut lines = log_lines();
        replace(&mut lines, 2, "x1=1.5e-10", "x1=1.5e-1O");
        assert!(error(&lines).contains("x1 is not a number"));
    }

    #[test]
    fn solver_error_names_the_next_point() {
        let mut lines = log_lines();
        lines.insert(3, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09".into());
        let text = error(&lines);
        assert!(text.contains("slew 0.5 load 0.001: ngspice: line 4"), "{text}");
    }

    #[test]
    fn glitch_just_past_the_limit_fails() {
        // level 0.9 V; the limit is 0.002 x 1.8 V = 3.6 mV below it
        let mut lines = log_lines();
        replace(&mut lines, 1, "m1=0.9", "m1=0.8962");
        let text = error(&lines);
        assert!(text.contains("slew 0.01 load 0.001: glitch"), "{text}");
        let mut lines = log_lines();
        replace(&mut lines, 1, "m1=0.9", "m1=0.8966");
        read(&lines).unwrap();
    }

    #[test]
    fn fall_glitch_is_a_rise_above() {
        let mut fall = run();
        fall.edge = Sense::Fall;
        let line = "POINT cell=c arc=Q-CLK edge=fall slew=0.01 load=0.001 tpre=2e-9 t1=9e-9 qpre=1.8 \
                    tin=2.008333e-9 x0=2e-10 m0=0.3637 x1=1.5e-10 m1=0.9 x2=1e-10 m2=1.44 qvdd=-1e-15 \
                    te=3e-9 tw=3e-9 tq=2.9e-9 tl=9e-9 irest=-1e-12 vq1=0.001 out_Q=1.8,0.001,0.018";
        let outputs = ["Q".to_string()];
        let f = fields(line.strip_prefix("POINT ").unwrap());
        let error = read_point(&f, "p", Sense::Fall, VDD, &LEVELS, &outputs).unwrap_err().to_string();
        assert!(error.contains("glitch"), "{error}");
        let fixed = line.replace("m0=0.3637", "m0=0.3633");
        let f = fields(fixed.strip_prefix("POINT ").unwrap());
        read_point(&f, "p", Sense::Fall, VDD, &LEVELS, &outputs).unwrap();
    }

    #[test]
    fn state_before_event_within_one_percent() {
        let mut lines = log_lines();
        replace(&mut lines, 1, "qpre=1e-6", "qpre=0.0181");
        assert!(error(&lines).contains("before the event"));
        let mut lines = log_lines();
        replace(&mut lines, 1, "qpre=1e-6", "qpre=0.0179");
        read(&lines).unwrap();
    }

    #[test]
    fn other_output_in_the_wrong_state_fails() {
        let mut lines = log_lines();
        replace(&mut lines, 3, "state_Q_N=1.8", "state_Q_N=1.7819");
        let text = error(&lines);
        assert!(text.contains("slew 0.5 load 0.001: Q_N at 1.7819 V before the event"), "{text}");
        let mut lines = log_lines();
        replace(&mut lines, 3, "state_Q_N=1.8", "state_Q_N=");
        assert!(error(&lines).contains("state_Q_N failed"));
    }

    #[test]
    fn unsettled_window_fails() {
        let mut lines = log_lines();
        replace(&mut lines, 1, "vq1=1.799", "vq1=1.781");
        assert!(error(&lines).contains("not settled"));
    }

    #[test]
    fn energy_fields_read() {
        let raw = read(&log_lines()).unwrap();
        let point = &raw.edges[0].points[0];
        assert_eq!((point.settled, point.window_end), (4e-9, 4e-9));
        assert_eq!(point.outputs.len(), 2);
        assert!(point.outputs[0].rose(VDD) && !point.outputs[1].rose(VDD) && point.outputs[1].switched(VDD));
    }

    #[test]
    fn window_closing_before_an_output_settles_fails() {
        // Q's band ends at 1.782 V, and the slack takes it to 1.78182 V
        let mut lines = log_lines();
        replace(&mut lines, 1, "out_Q=1e-6,1.799,1.782", "out_Q=1e-6,1.799,1.7819");
        read(&lines).unwrap();
        let mut lines = log_lines();
        replace(&mut lines, 1, "out_Q=1e-6,1.799,1.782", "out_Q=1e-6,1.799,1.7817");
        let text = error(&lines);
        assert!(text.contains("slew 0.01 load 0.001: output Q at 1.7817 V where the energy window ends"), "{text}");

        // the other output, falling, past its band
        let mut lines = log_lines();
        replace(&mut lines, 2, "out_Q_N=1.8,1e-4,0.018", "out_Q_N=1.8,1e-4,0.0185");
        assert!(error(&lines).contains("output Q_N at 0.0185 V where the energy window ends"));

        // settling after the latest end, or a window that closes before the settling
        let mut lines = log_lines();
        replace(&mut lines, 1, "te=4e-9 tw=4e-9", "te=9.6e-9 tw=9.6e-9");
        assert!(error(&lines).contains("outside the window"));
        let mut lines = log_lines();
        replace(&mut lines, 1, "te=4e-9 tw=4e-9", "te=4e-9 tw=3.9e-9");
        assert!(error(&lines).contains("before the outputs settle"));
    }

    #[test]
    fn missing_or_garbled_supply_measure_fails() {
        let mut lines = log_lines();
        replace(&mut lines, 3, "qvdd=-3e-14", "qvdd=");
        assert!(error(&lines).contains("slew 0.5 load 0.001: qvdd failed"));
        let mut lines = log_lines();
        replace(&mut lines, 3, "qvdd=-3e-14", "qvdd=-3e-1x");
        assert!(error(&lines).contains("qvdd is not a number"));
        let mut lines = log_lines();
        replace(&mut lines, 3, " qvdd=-3e-14", "");
        assert!(error(&lines).contains("no qvdd"));
    }

    #[test]
    fn garbled_output_levels_fail() {
        let mut lines = log_lines();
        replace(&mut lines, 1, "out_Q_N=1.8,1e-4,0.018", "out_Q_N=1.8,,0.018");
        assert!(error(&lines).contains("out_Q_N failed or garbled"));
        let mut lines = log_lines();
        replace(&mut lines, 1, "out_Q_N=1.8,1e-4,0.018", "out_Q_N=1.8,1e-4");
        assert!(error(&lines).contains("out_Q_N holds 2 values"));
        let mut lines = log_lines();
        replace(&mut lines, 1, " out_Q_N=1.8,1e-4,0.018", "");
        assert!(error(&lines).contains("no out_Q_N"));
        let mut lines = log_lines();
        replace(&mut lines, 1, "out_Q_N=1.8,1e-4,0.018", "out_Q_N=1.8,0.9,0.018");
        assert!(error(&lines).contains("output Q_N at 0.9000 V at t1, not at a rail"));
    }

    #[test]
    fn tin_off_the_ramp_fails() {
        // the ramp of slew 0.01 crosses 50 % at 2.008333 ns
        let mut lines = log_lines();
        let good = format!("tin={:e}", 2e-9 + 0.01e-9 / 0.6 * 0.5);
        let moved = format!("tin={:e}", 2e-9 + 0.01e-9 / 0.6 * 0.5 + 0.2e-12);
        replace(&mut lines, 1, &good, &moved);
        assert!(error(&lines).contains("input threshold crossed"));
    }

    #[test]
    fn crossings_out_of_order_fail() {
        let mut lines = log_lines();
        replace(&mut lines, 1, "x2=2e-10", "x2=1.4e-10");
        assert!(error(&lines).contains("not monotone"));
    }

    #[test]
    fn pincap_wrong_sign_or_switching_output_fails() {
        let mut lines = log_lines();
        replace(&mut lines, 5, "qrise=-2.4e-15", "qrise=2.4e-15");
        assert!(error(&lines).contains("wrong sign"));
        let mut lines = log_lines();
        replace(&mut lines, 5, "Q=1.8,1.8,1.8", "Q=1.8,0.2,1.8");
        assert!(error(&lines).contains("switched"));
        let mut lines = log_lines();
        lines.remove(5);
        assert!(error(&lines).contains("missing from the log"));
    }

    #[test]
    fn input_events_read_and_fail_when_short_or_moving() {
        let raw = read(&log_lines()).unwrap();
        let events = &raw.input_energies[0].events;
        assert_eq!(events.len(), 2);
        assert!((events[1].rise_charge - 3e-15).abs() < 1e-24 && (events[1].fall_charge - 1e-15).abs() < 1e-24);
        assert!((events[0].rise_window - 0.9e-9).abs() < 1e-18 && (events[0].fall_window - 1e-9).abs() < 1e-18);

        let mut lines = log_lines();
        lines.remove(7);
        assert!(error(&lines).contains("input energy D state 0: slews [0.01] in the log"));
        let mut lines = log_lines();
        replace(&mut lines, 6, "Q=1.8,1.8,1.8", "Q=1.8,1.8,1.78");
        assert!(error(&lines).contains("input energy D state 0 slew 0.01: output Q switched"));
        let mut lines = log_lines();
        replace(&mut lines, 7, "qfall=-1e-15", "qfall=");
        assert!(error(&lines).contains("slew 0.5: qfall failed"));
        let mut lines = log_lines();
        replace(&mut lines, 7, "state=0", "state=1");
        assert!(error(&lines).contains("not an input run of the deck"));
    }

    #[test]
    fn quiet_fields_read() {
        let raw = read(&log_lines()).unwrap();
        let point = &raw.edges[0].points[0];
        assert_eq!((point.quiet, point.rest_current), (3.5e-9, 2e-12));
        let event = &raw.input_energies[0].events[0];
        assert_eq!((event.rise_rest, event.fall_rest), (3e-12, 1e-12));
    }

    #[test]
    fn supply_busy_past_the_latest_end_fails_naming_the_point() {
        let mut lines = log_lines();
        replace(&mut lines, 4, "tq=3.5e-9", "tq=9.5e-9");
        read(&lines).unwrap();
        replace(&mut lines, 4, "tq=9.5e-9", "tq=9.50001e-9");
        let text = error(&lines);
        assert!(text.contains("c Q-CLK rise slew 0.5 load 0.1: not quiet by the stop time"), "{text}");

        // the window itself may reach the latest end, never pass it
        let mut lines = log_lines();
        replace(&mut lines, 1, "te=4e-9 tw=4e-9", "te=9.5e-9 tw=9.5e-9");
        read(&lines).unwrap();
        replace(&mut lines, 1, "te=9.5e-9 tw=9.5e-9", "te=9.50001e-9 tw=9.50001e-9");
        assert!(error(&lines).contains("outside the window"));
    }

    #[test]
    fn input_window_busy_into_its_rest_stretch_fails() {
        // each window's last 0.1 ns is the stretch the current must rest in
        let mut lines = log_lines();
        replace(&mut lines, 6, "tqr=2.5e-9", "tqr=2.9e-9");
        replace(&mut lines, 6, "tqf=3.5e-9", "tqf=3.9e-9");
        read(&lines).unwrap();
        let mut rise = lines.clone();
        replace(&mut rise, 6, "tqr=2.9e-9", "tqr=2.90001e-9");
        let text = error(&rise);
        assert!(text.contains("input energy D state 0 slew 0.01: not quiet by the end of the rise window"), "{text}");
        replace(&mut lines, 6, "tqf=3.9e-9", "tqf=3.90001e-9");
        assert!(error(&lines).contains("not quiet by the end of the fall window"));
    }

    /// The log with two leakage runs, D low and D high with Q high, at 2 and
    /// 3 pA, which every state of the log's runs ends in.
    fn read_with_leakage(lines: &[String]) -> Result<RawCell> {
        let runs: Vec<LeakageRun> = (0..2)
            .map(|state| LeakageRun {
                state,
                store: 0,
                vector: vec![("D".to_string(), state as u8)],
                outputs: vec!["Q".into()],
                phases: vec![BTreeMap::from([("D".to_string(), state as u8)])],
            })
            .collect();
        let mut lines = lines.to_vec();
        let done = lines.pop().unwrap();
        lines.push("LEAKAGE cell=c state=0 ivpwr=-2e-12 ivpb=-1e-12 D=0 Q=1.8".into());
        lines.push("LEAKAGE cell=c state=1 ivpwr=-3e-12 ivpb=-1e-12 D=1.8 Q=1.8".into());
        lines.push(done);
        let input = InputRun {
            pin: "D".into(),
            state: 0,
            phases: vec![BTreeMap::from([("D".to_string(), 0)])],
            slews: vec![0.01, 0.5],
            outputs: vec!["Q".into()],
        };
        let pincap = PinCapRun { pin: "CLK".into(), state: 0, phases: vec![BTreeMap::from([("CLK".to_string(), 0)])], follow: false };
        read_log(&lines.join("\n"), "c", "tt", VDD, &LEVELS, &[run()], &[pincap], &[input], &runs)
    }

    #[test]
    fn current_at_rest_is_held_to_the_leakage_of_the_end_state() {
        // the edge ends with D high (3 pA), its rise with D high, its fall with D low (2 pA)
        let mut lines = log_lines();
        read_with_leakage(&lines).unwrap();
        for (sign, rest) in [(1.0, 0.0999e-6), (-1.0, 0.0999e-6)] {
            let mut near = lines.clone();
            replace(&mut near, 2, "irest=-2e-12", &format!("irest={:e}", -(3e-12 + sign * rest)));
            read_with_leakage(&near).unwrap();
        }
        for sign in [1.0, -1.0] {
            let mut far = lines.clone();
            replace(&mut far, 2, "irest=-2e-12", &format!("irest={:e}", -(3e-12 + sign * 0.1001e-6)));
            let text = format!("{:#}", read_with_leakage(&far).unwrap_err());
            assert!(text.contains("c Q-CLK rise slew 0.01 load 0.1: not quiet by the stop time"), "{text}");
        }
        replace(&mut lines, 7, "irf=-1e-12", "irf=-1.0012e-7");
        let text = format!("{:#}", read_with_leakage(&lines).unwrap_err());
        assert!(text.contains("c input energy D state 0 slew 0.5 fall: not quiet by the stop time"), "{text}");
    }

    #[test]
    fn missing_or_failed_quiet_measures_fail() {
        for (line, field) in [(1, "tq=3.5e-9"), (2, "irest=-2e-12"), (3, "tl=9.5e-9"), (6, "irr=-3e-12"), (7, "tqf=3.5e-9")] {
            let key = field.split('=').next().unwrap();
            let mut lines = log_lines();
            replace(&mut lines, line, field, &format!("{key}="));
            assert!(error(&lines).contains(&format!("{key} failed")), "{key}");
            let mut lines = log_lines();
            replace(&mut lines, line, &format!(" {field}"), "");
            assert!(error(&lines).contains(&format!("no {key}")), "{key}");
        }
    }

    #[test]
    fn session_cut_short_fails() {
        let mut lines = log_lines();
        lines.pop();
        assert!(error(&lines).contains("did not reach its end"));
    }

    mod leakage {
        use super::*;
        use crate::data::cells::CellDesc;
        use crate::simulation::deck::leakage_runs;

        fn kit_cell(name: &str) -> CellDesc {
            let path = format!("{}/cells/sky130_fd_sc_hd__{name}.toml", env!("CARGO_MANIFEST_DIR"));
            CellDesc::from_file(std::path::Path::new(&path)).unwrap()
        }

        /// dfrtp_4 through the flop's logic: the stored value is captured again
        /// by a rising CLK, and a low RESET_B clears it
        fn dfrtp_line(run: &LeakageRun) -> String {
            let level = |pin: &str| run.vector.iter().find(|(p, _)| p == pin).unwrap().1;
            let q = if level("RESET_B") == 0 { 0 } else { run.store };
            format!(
                "LEAKAGE cell=c state={} ivpwr=-{}e-12 ivpb=-2e-12 CLK={} D={} RESET_B={} Q={}",
                run.state,
                10 + run.state,
                level("CLK") as f64 * VDD,
                level("D") as f64 * VDD,
                level("RESET_B") as f64 * VDD,
                q as f64 * VDD,
            )
        }

        fn read(lines: &[String], runs: &[LeakageRun]) -> Result<Vec<LeakageState>> {
            let mut readings = Vec::new();
            for line in lines {
                let f = fields(line.strip_prefix("LEAKAGE ").unwrap());
                readings.push(read_leakage(&f, &leakage_label("c", &f, runs), VDD, runs)?);
            }
            leakage_states("c", runs, &readings)
        }

        fn error(lines: &[String], runs: &[LeakageRun]) -> String {
            format!("{:#}", read(lines, runs).expect_err("the lines must be refused"))
        }

        #[test]
        fn dfrtp_runs_and_states() {
            let runs = leakage_runs(&kit_cell("dfrtp_4")).unwrap();
            assert_eq!(runs.len(), 16);

            // run 13: stored 1, then CLK = 1, D = 0, RESET_B = 1, one pin a phase
            let run = &runs[13];
            assert_eq!(run.vector, [("CLK".to_string(), 1), ("D".to_string(), 0), ("RESET_B".to_string(), 1)]);
            assert_eq!(run.phases.len(), 6);
            assert_eq!(run.phases[3], BTreeMap::from([("CLK".to_string(), 1)]));
            assert_eq!(run.phases[5], BTreeMap::from([("RESET_B".to_string(), 1)]));

            // the clears of both stored values fall together: 12 states
            let lines: Vec<String> = runs.iter().map(dfrtp_line).collect();
            let states = read(&lines, &runs).unwrap();
            assert_eq!(states.len(), 12);
            let cleared = states.iter().find(|s| s.when == "!CLK&D&!RESET_B&!Q").unwrap();
            assert_eq!(cleared.runs, 2);
            assert_eq!(cleared.phases, runs[2].phases);
            assert!((cleared.vpwr - 12e-12).abs() < 1e-20);
            let held = states.iter().find(|s| s.when == "CLK&!D&RESET_B&Q").unwrap();
            assert_eq!((held.runs, held.inputs["CLK"], held.outputs["Q"]), (1, 1, VDD));
            assert_eq!(states.iter().map(|s| s.runs).sum::<usize>(), 16);
        }

        fn dfrtp_lines() -> (Vec<LeakageRun>, Vec<String>) {
            let runs = leakage_runs(&kit_cell("dfrtp_4")).unwrap();
            let lines = runs.iter().map(dfrtp_line).collect();
            (runs, lines)
        }

        #[test]
        fn output_at_ten_percent_of_a_rail() {
            // run 5: stored 0, CLK = 1, D = 0, RESET_B = 1, so Q is low
            let (runs, mut lines) = dfrtp_lines();
            replace(&mut lines, 5, "Q=0", "Q=0.18");
            read(&lines, &runs).unwrap();
            replace(&mut lines, 5, "Q=0.18", "Q=0.1801");
            let text = error(&lines, &runs);
            assert!(text.contains("c leakage state 5 (store 0, CLK=1 D=0 RESET_B=1): output Q at 0.1801 V"), "{text}");

            // run 13 holds Q high
            let (runs, mut lines) = dfrtp_lines();
            replace(&mut lines, 13, "Q=1.8", "Q=1.62");
            read(&lines, &runs).unwrap();
            replace(&mut lines, 13, "Q=1.62", "Q=1.6199");
            assert!(error(&lines, &runs).contains("output Q at 1.6199 V"));
        }

        #[test]
        fn input_off_its_rail_fails() {
            let (runs, mut lines) = dfrtp_lines();
            replace(&mut lines, 13, "CLK=1.8", "CLK=1.62");
            read(&lines, &runs).unwrap();
            replace(&mut lines, 13, "CLK=1.62", "CLK=1.6199");
            assert!(error(&lines, &runs).contains("input CLK at 1.6199 V"));
        }

        #[test]
        fn vpwr_current_of_the_wrong_sign_fails() {
            let (runs, mut lines) = dfrtp_lines();
            replace(&mut lines, 3, "ivpwr=-13e-12", "ivpwr=1e-15");
            assert!(error(&lines, &runs).contains("state 3 (store 0, CLK=0 D=1 RESET_B=1): VPWR current"));
            replace(&mut lines, 3, "ivpwr=1e-15", "ivpwr=0");
            assert!(error(&lines, &runs).contains("not drawn"));
            replace(&mut lines, 3, "ivpwr=0", "ivpwr=-1e-15");
            read(&lines, &runs).unwrap();
        }

        #[test]
        fn missing_garbled_or_failed_lines_fail() {
            let (runs, lines) = dfrtp_lines();
            let mut short = lines.clone();
            short.remove(7);
            assert!(error(&short, &runs).contains("c leakage state 7 (store 0, CLK=1 D=1 RESET_B=1): missing from the log"));

            let mut doubled = lines.clone();
            doubled.push(lines[7].clone());
            assert!(error(&doubled, &runs).contains("state 7 (store 0, CLK=1 D=1 RESET_B=1): more than one line"));

            let mut failed = lines.clone();
            replace(&mut failed, 9, "ivpb=-2e-12", "ivpb=");
            assert!(error(&failed, &runs).contains("state 9 (store 1, CLK=0 D=0 RESET_B=1): ivpb failed"));

            let mut garbled = lines.clone();
            replace(&mut garbled, 9, "ivpwr=-19e-12", "ivpwr=-1.9e-1l");
            assert!(error(&garbled, &runs).contains("ivpwr is not a number"));

            let mut no_pin = lines.clone();
            replace(&mut no_pin, 9, " RESET_B=1.8", "");
            assert!(error(&no_pin, &runs).contains("state 9 (store 1, CLK=0 D=0 RESET_B=1): no RESET_B"));

            let mut stranger = lines.clone();
            replace(&mut stranger, 9, "state=9", "state=16");
            assert!(error(&stranger, &runs).contains("c leakage state 16: not a leakage run"));

            let mut unnumbered = lines;
            replace(&mut unnumbered, 9, "state=9", "state=nine");
            assert!(error(&unnumbered, &runs).contains("c leakage state nine: not a leakage run"));
        }

        #[test]
        fn log_with_leakage_lines() {
            let (runs, lines) = dfrtp_lines();
            let log = |lines: &[String]| format!("Circuit: alcurve c tt\n{}\nDONE cell=c\n", lines.join("\n"));
            let read = |text: &str| read_log(text, "c", "tt", VDD, &[0.5], &[], &[], &[], &runs);
            let raw = read(&log(&lines)).unwrap();
            assert_eq!(raw.leakage.len(), 12);

            // a solver error names the run whose line follows it
            let mut failed = lines.clone();
            failed.insert(4, "doAnalyses: TRAN:  Timestep too small; time = 2.1e-09".into());
            let text = format!("{:#}", read(&log(&failed)).unwrap_err());
            assert!(text.contains("c leakage state 4 (store 0, CLK=1 D=0 RESET_B=0): ngspice: line 6"), "{text}");

            let mut short = lines;
            short.pop();
            let text = format!("{:#}", read(&log(&short)).unwrap_err());
            assert!(text.contains("state 15 (store 1, CLK=1 D=1 RESET_B=1): missing from the log"), "{text}");
        }
    }
}
