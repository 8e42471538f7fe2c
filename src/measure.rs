// ---------------------------------------------------------------------------
// measure.rs: POINT and PINCAP lines of an ngspice log to raw results
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};
use serde::{Deserialize, Serialize};

use crate::cells::Sense;
use crate::deck::EdgeRun;

/// A waveform that comes back past a level it crossed by more than this
/// share of VDD is a glitch; less is solver noise.
pub const GLITCH_FRACTION: f64 = 0.002;

/// The output just before the event must equal the stored state this closely.
pub const STATE_FRACTION: f64 = 0.01;

/// The measured input threshold crossing must lie this close to the ramp's own.
pub const TIN_SECONDS: f64 = 0.1e-12;

/// The output at the window's end must be this close to its rail.
pub const SETTLED_FRACTION: f64 = 0.01;

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
    /// seconds, absolute
    pub tpre: f64,
    pub t1: f64,
    pub tin: f64,
    /// seconds from tin, one a ladder level
    pub crossings: Vec<f64>,
    /// coulombs drawn from VPWR over tpre..t1 (positive when drawn)
    pub supply_charge: f64,
    /// output volts at t1
    pub output_end: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct EdgeResult {
    pub arc: String,
    pub pin: String,
    pub related_pin: String,
    pub edge: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// index_1 major, index_2 minor
    pub points: Vec<Point>,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct PinCap {
    pub pin: String,
    pub state: usize,
    /// farads
    pub rise: f64,
    pub fall: f64,
}

#[derive(Debug, Clone, Serialize, Deserialize, PartialEq)]
pub struct RawCell {
    pub cell: String,
    pub corner: String,
    pub vdd: f64,
    /// ladder fractions of VDD, ascending
    pub levels: Vec<f64>,
    pub edges: Vec<EdgeResult>,
    pub pincaps: Vec<PinCap>,
}

/// key=value fields of one echoed line; an empty value stays empty
fn fields(line: &str) -> BTreeMap<&str, &str> {
    line.split_whitespace()
        .filter_map(|w| w.split_once('='))
        .collect()
}

fn number(fields: &BTreeMap<&str, &str>, key: &str, at: &str) -> Result<f64> {
    let text = fields.get(key).with_context(|| format!("{at}: no {key}"))?;
    if text.is_empty() {
        bail!("{at}: {key} failed");
    }
    text.parse::<f64>()
        .ok()
        .filter(|v| v.is_finite())
        .with_context(|| format!("{at}: {key} is not a number: '{text}'"))
}

fn is_error_line(line: &str) -> bool {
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
    pincaps: &[(String, usize)],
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
        })
        .collect();
    let mut caps = Vec::new();
    let mut pending_errors: Vec<String> = Vec::new();
    let mut done = false;

    for (number_line, line) in log.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("POINT ") {
            let f = fields(rest);
            let at = format!(
                "{cell} {} {} slew {} load {}",
                f.get("arc").unwrap_or(&"?"),
                f.get("edge").unwrap_or(&"?"),
                f.get("slew").unwrap_or(&"?"),
                f.get("load").unwrap_or(&"?")
            );
            if !pending_errors.is_empty() {
                bail!("{at}: ngspice: {}", pending_errors.join(" | "));
            }
            let index = edges
                .iter()
                .position(|e| Some(&e.arc.as_str()) == f.get("arc") && Some(&e.edge.as_str()) == f.get("edge"))
                .with_context(|| format!("{at}: not an arc and edge of the deck"))?;
            let result = &mut edges[index];
            let sense = if result.edge == "rise" { Sense::Rise } else { Sense::Fall };
            let point = read_point(&f, &at, sense, vdd, levels)?;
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
    for result in &edges {
        let expected: Vec<(f64, f64)> = result
            .index_1
            .iter()
            .flat_map(|s| result.index_2.iter().map(move |c| (*s, *c)))
            .collect();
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
    for (pin, state) in pincaps {
        if !caps.iter().any(|c: &PinCap| &c.pin == pin && c.state == *state) {
            bail!("{cell} pin capacitance {pin} state {state}: missing from the log");
        }
    }
    if caps.len() != pincaps.len() {
        bail!("{cell}: {} pin capacitance lines, {} expected", caps.len(), pincaps.len());
    }
    if !done {
        bail!("{cell}: the session did not reach its end");
    }
    Ok(RawCell { cell: cell.to_string(), corner: corner.to_string(), vdd, levels: levels.to_vec(), edges, pincaps: caps })
}

/// threshold time of the event ramp after its start
fn run_share(run: &EdgeRun, slew: f64) -> f64 {
    run.ramp_per_index * slew * run.threshold_share
}

fn close(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-9 * a.abs().max(b.abs()).max(1e-30)
}

fn read_point(f: &BTreeMap<&str, &str>, at: &str, sense: Sense, vdd: f64, levels: &[f64]) -> Result<Point> {
    let slew = number(f, "slew", at)?;
    let load = number(f, "load", at)?;
    let tpre = number(f, "tpre", at)?;
    let t1 = number(f, "t1", at)?;
    let tin = number(f, "tin", at)?;
    let qpre = number(f, "qpre", at)?;
    let supply = number(f, "qvdd", at)?;
    let output_end = number(f, "vq1", at)?;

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
        crossings.push(time - tin);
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

    // i(vvpwr) is negative while the supply delivers charge
    Ok(Point { slew, load, tpre, t1, tin, crossings, supply_charge: -supply, output_end })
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
    Ok(PinCap { pin, state, rise, fall })
}
