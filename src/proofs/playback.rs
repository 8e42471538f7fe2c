// ---------------------------------------------------------------------------
// playback.rs: ECSM played back through buf_2 into a flop
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::data::cells::{CellDesc, Sense};
use crate::data::interp;
use crate::kit::Subcircuit;
use crate::proofs::ecsm::{self, EdgeEcsm};
use crate::simulation::deck::{self, Setup, fill, net, seconds};
use crate::simulation::measure::{self, STATE_FRACTION, TIN_SECONDS};

pub const DECK_TEMPLATE: &str = include_str!("../../templates/playback.sp");
pub const POINT_TEMPLATE: &str = include_str!("../../templates/playback_point.sp");

/// Played-back path delay against the transistor path: this share of the
/// transistor path's delay at most.
pub const BOUND_SHARE: f64 = 0.10;

// The path holds the cell's own delay and buf_2's, so its bound is at least
// twice the unseen-point bound of the cell's crossing, and the playback
// sessions run at twice the rule's step bound below the cap.
pub const STEP_SCALE: f64 = BOUND_SHARE / ecsm::SHARE_BOUND;

/// Receiver names in the kit.
pub const BUFFER: &str = "sky130_fd_sc_hd__buf_2";
pub const RECEIVER: &str = "sky130_fd_sc_hd__dfxbp_2";

// the window ends this long after the played-back waveform reaches its rail;
// buf_2's X crosses its threshold well before
pub const TAIL_SECONDS: f64 = 0.3e-9;

// ---------------------------------------------------------------------------
// PWL of one waveform
// ---------------------------------------------------------------------------

/// Breakpoints (seconds from the input's threshold crossing, volts) of one
/// ECSM waveform in time order, from the rail it leaves to the rail it
/// reaches. Each rail point lies on the line through the two crossings
/// nearest it.
pub fn pwl(levels: &[f64], times: &[f64], vdd: f64, edge: Sense) -> Result<Vec<(f64, f64)>> {
    if levels.len() < 2 || levels.len() != times.len() {
        bail!("{} levels and {} crossing times: no waveform to play back", levels.len(), times.len());
    }
    if levels.iter().chain(times).any(|v| !v.is_finite()) {
        bail!("a level or crossing time is not a number");
    }
    if levels.windows(2).any(|w| w[1] <= w[0]) || levels[0] <= 0.0 || levels[levels.len() - 1] >= vdd {
        bail!("levels must ascend strictly inside the rails");
    }
    let mut points: Vec<(f64, f64)> = levels.iter().zip(times).map(|(v, t)| (*t, *v)).collect();
    let (from, to) = match edge {
        Sense::Rise => (0.0, vdd),
        Sense::Fall => {
            points.reverse();
            (vdd, 0.0)
        }
    };
    if points.windows(2).any(|w| w[1].0 <= w[0].0) {
        bail!("crossing times of the {} are not monotone in level", edge.name());
    }
    let on_line = |a: (f64, f64), b: (f64, f64), volts: f64| a.0 + (volts - a.1) * (b.0 - a.0) / (b.1 - a.1);
    let n = points.len();
    let start = (on_line(points[0], points[1], from), from);
    let end = (on_line(points[n - 2], points[n - 1], to), to);
    let mut all = Vec::with_capacity(n + 2);
    all.push(start);
    all.extend(points);
    all.push(end);
    Ok(all)
}

/// The crossing times of every level at one (slew, load), interpolated
/// bilinearly; a grid point gives its own waveform.
pub fn waveform_at(ecsm: &EdgeEcsm, slew: f64, load: f64) -> Result<Vec<f64>> {
    (0..ecsm.levels.len())
        .map(|k| {
            let table: Vec<Vec<f64>> = ecsm.times.iter().map(|row| row.iter().map(|t| t[k]).collect()).collect();
            interp::bilinear(&ecsm.index_1, &ecsm.index_2, &table, slew, load)
        })
        .collect()
}

// ---------------------------------------------------------------------------
// points and deck
// ---------------------------------------------------------------------------

/// One grid point of an edge as played back.
#[derive(Debug, Clone)]
pub struct PlaybackPoint {
    pub slew: f64,
    /// library units
    pub load: f64,
    /// farads beside buf_2's input on every output
    pub makeup: f64,
    /// the grid load is below buf_2's input: buf_2 alone, the waveform taken at its capacitance
    pub alone: bool,
    /// seconds from the input threshold crossing, volts
    pub breakpoints: Vec<(f64, f64)>,
    /// side state of the transistor path, the one characterised at this point
    pub state: Option<usize>,
}

/// Every grid point of an edge: the make-up load, and the waveform to play.
/// `buffer_load` is buf_2's input capacitance in library units.
pub fn edge_points(ecsm: &EdgeEcsm, edge: Sense, vdd: f64, cap_unit: f64, buffer_load: f64) -> Result<Vec<PlaybackPoint>> {
    if !(buffer_load > 0.0) {
        bail!("buf_2 input capacitance {buffer_load} is not above zero");
    }
    let mut points = Vec::new();
    for slew in &ecsm.index_1 {
        for load in &ecsm.index_2 {
            let alone = *load < buffer_load;
            let times = waveform_at(ecsm, *slew, if alone { buffer_load } else { *load })
                .with_context(|| format!("slew {slew} load {load}"))?;
            let breakpoints = pwl(&ecsm.levels, &times, vdd, edge).with_context(|| format!("slew {slew} load {load}"))?;
            let makeup = if alone { 0.0 } else { (*load - buffer_load) * cap_unit };
            points.push(PlaybackPoint { slew: *slew, load: *load, makeup, alone, breakpoints, state: None });
        }
    }
    Ok(points)
}

/// One edge of a cell to play back at its grid points.
#[derive(Debug, Clone)]
pub struct PlaybackEdge {
    pub arc: String,
    pub pin: String,
    pub related_pin: String,
    pub edge: Sense,
    /// the edge as the cell file describes it, side states and all
    pub desc: crate::data::cells::EdgeDesc,
    pub points: Vec<PlaybackPoint>,
}

/// Instance line of a kit subcircuit, its ports named through `nets`.
fn instance(name: &str, subcircuit: &Subcircuit, nets: &BTreeMap<&str, String>) -> Result<String> {
    let mut line = format!("x{name}");
    for port in &subcircuit.ports {
        let node = match nets.get(port.as_str()) {
            Some(node) => node.clone(),
            None if ["VGND", "VNB", "VPB", "VPWR"].contains(&port.as_str()) => net(port),
            None => bail!("{}: port {port} has no net", subcircuit.name),
        };
        write!(line, " {node}")?;
    }
    write!(line, " {}", subcircuit.name)?;
    Ok(line)
}

/// The session of a cell: every edge's grid points, each a transient of the
/// transistor path and the played-back path side by side.
pub fn deck(setup: &Setup, cell: &CellDesc, edges: &[PlaybackEdge], buffer: &Subcircuit, receiver: &Subcircuit) -> Result<String> {
    let header = setup.header;
    let vdd = header.vdd();
    let mut blocks = String::new();
    for edge in edges {
        let sense = edge.desc.event_sense()?;
        let rise_in = sense == Sense::Rise;
        let threshold = deck::input_threshold(header, rise_in);
        let out_threshold = match edge.edge {
            Sense::Rise => header.thresholds.output_rise,
            Sense::Fall => header.thresholds.output_fall,
        } / 100.0;
        for point in &edge.points {
            let desc = edge.desc.in_state(point.state).with_context(|| format!("{} {} slew {} load {}", edge.arc, edge.edge.name(), point.slew, point.load))?;
            let alters = deck::edge_alters(cell, &desc, vdd)?;
            let window = deck::window_values(setup, cell, &desc, rise_in)?;
            let mut breakpoints = String::new();
            let mut pwl_text = vec![format!("0 {}", point.breakpoints[0].1)];
            for (k, (time, volts)) in point.breakpoints.iter().enumerate() {
                writeln!(breakpoints, "    let b{k} = torigin + {}", seconds(*time))?;
                pwl_text.push(format!("$&b{k} {volts}"));
            }
            let makeup_loads = cell
                .outputs
                .iter()
                .map(|o| format!("alter cl_{} = {:e}", net(o), point.makeup))
                .collect::<Vec<_>>()
                .join("\n    ");
            let mut values: BTreeMap<&str, String> = BTreeMap::new();
            values.insert("arc", edge.arc.clone());
            values.insert("edge", edge.edge.name().to_string());
            values.insert("slew", format!("{}", point.slew));
            values.insert("load", format!("{}", point.load));
            values.insert("makeup", format!("{:e}", point.makeup));
            values.insert("alone", if point.alone { "; buf_2 alone, the waveform at its capacitance".to_string() } else { String::new() });
            values.extend(window.iter().cloned());
            values.insert("rail_end", seconds(point.breakpoints.last().map_or(0.0, |b| b.0)));
            values.insert("tail", seconds(TAIL_SECONDS));
            values.insert("threshold_share", format!("{}", if rise_in { threshold } else { 1.0 - threshold }));
            values.insert("breakpoints", breakpoints.trim_end().to_string());
            values.insert("makeup_loads", makeup_loads);
            values.insert("alters", alters);
            values.insert("pwl", pwl_text.join(" "));
            values.insert("out", net(&edge.pin));
            values.insert("event_net", net(&edge.related_pin));
            values.insert("vin", format!("{:.6}", threshold * vdd));
            values.insert("event_dir", sense.name().to_string());
            values.insert("vout", format!("{:.6}", out_threshold * vdd));
            values.insert("direction", edge.edge.name().to_string());
            values.insert("cell", cell.cell.clone());
            blocks.push_str(&fill(POINT_TEMPLATE, &values)?);
        }
    }

    // every output: buf_2, the make-up load, and a flop held with CLK low
    let mut receivers = String::new();
    for output in &cell.outputs {
        let out = net(output);
        writeln!(receivers, "cl_{out} {out} 0 0")?;
        let buffer_nets = BTreeMap::from([("A", out.clone()), ("X", format!("tx_{out}"))]);
        writeln!(receivers, "{}", instance(&format!("buf_{out}"), buffer, &buffer_nets)?)?;
        let flop_nets = BTreeMap::from([
            ("CLK", "vgnd".to_string()),
            ("D", format!("tx_{out}")),
            ("Q", format!("rq_{out}")),
            ("Q_N", format!("rqn_{out}")),
        ]);
        writeln!(receivers, "{}", instance(&format!("rcv_{out}"), receiver, &flop_nets)?)?;
    }
    let mut playback = String::new();
    writeln!(playback, "{}", instance("buf_play", buffer, &BTreeMap::from([("A", "play".to_string()), ("X", "px".to_string())]))?)?;
    let flop_nets = BTreeMap::from([
        ("CLK", "vgnd".to_string()),
        ("D", "px".to_string()),
        ("Q", "rq_play".to_string()),
        ("Q_N", "rqn_play".to_string()),
    ]);
    writeln!(playback, "{}", instance("rcv_play", receiver, &flop_nets)?)?;

    let mut values = deck::head_values(setup, cell, &format!("alcurve playback {} {}", cell.cell, header.operating_conditions.name))?;
    values.insert("receivers", receivers.trim_end().to_string());
    values.insert("playback", playback.trim_end().to_string());
    values.insert("points", blocks.trim_end().to_string());
    fill(DECK_TEMPLATE, &values)
}

// ---------------------------------------------------------------------------
// results and judge
// ---------------------------------------------------------------------------

/// One played-back point, times in seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub cell: String,
    pub arc: String,
    pub edge: String,
    pub slew: f64,
    pub load: f64,
    pub alone: bool,
    /// input threshold to X at its threshold
    pub transistor: f64,
    pub playback: f64,
    /// the buf_2 stage alone: its input at the threshold to X at the threshold
    pub stage_transistor: f64,
    pub stage_playback: f64,
}

impl Row {
    /// signed, as a share of the transistor path
    pub fn error(&self) -> f64 {
        (self.playback - self.transistor) / self.transistor
    }

    pub fn misses(&self) -> bool {
        self.error().abs() > BOUND_SHARE
    }

    pub fn edge_name(&self) -> String {
        format!("{} {} {}", self.cell, self.arc, self.edge)
    }
}

/// The rows of a session's log, one for each expected point in deck order.
/// A failed measure, a solver error, an output not at the rail its edge
/// leaves, an input crossing away from the played-back origin or a missing
/// point fails.
pub fn read_log(log: &str, cell: &str, vdd: f64, edges: &[PlaybackEdge]) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    let mut errors: Vec<String> = Vec::new();
    for (number_line, line) in log.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix("PLAYBACK ") {
            let f = measure::fields(rest);
            let at = measure::point_label(cell, &f);
            if !errors.is_empty() {
                bail!("{at}: ngspice: {}", errors.join(" | "));
            }
            let index = rows.len();
            let (edge, point) = edges
                .iter()
                .flat_map(|e| e.points.iter().map(move |p| (e, p)))
                .nth(index)
                .with_context(|| format!("{at}: more points in the log than in the deck"))?;
            let same = f.get("arc") == Some(&edge.arc.as_str())
                && f.get("edge") == Some(&edge.edge.name())
                && f.get("slew").and_then(|s| s.parse::<f64>().ok()) == Some(point.slew)
                && f.get("load").and_then(|s| s.parse::<f64>().ok()) == Some(point.load);
            if !same {
                bail!("{at}: expected {} {} slew {} load {} here", edge.arc, edge.edge.name(), point.slew, point.load);
            }
            let number = |key: &str| measure::number(&f, key, &at);
            let stored = match edge.edge {
                Sense::Rise => 0.0,
                Sense::Fall => vdd,
            };
            let qpre = number("qpre")?;
            if (qpre - stored).abs() > STATE_FRACTION * vdd {
                bail!("{at}: {} at {qpre:.4} V before the event, not the stored {stored} V", edge.pin);
            }
            let (tin, tq, tx, tp, tpx) = (number("tin")?, number("tq")?, number("tx")?, number("tp")?, number("tpx")?);

            // both paths must share the time origin
            let origin = number("torigin")?;
            if (tin - origin).abs() > TIN_SECONDS {
                bail!("{at}: input threshold crossed at {tin:e} s, the played-back waveform starts from {origin:e} s");
            }
            let transistor = tx - tin;
            if !(transistor > 0.0) {
                bail!("{at}: transistor path delay {transistor:e} s is not above zero");
            }
            rows.push(Row {
                cell: cell.to_string(),
                arc: edge.arc.clone(),
                edge: edge.edge.name().to_string(),
                slew: point.slew,
                load: point.load,
                alone: point.alone,
                transistor,
                playback: tpx - tin,
                stage_transistor: tx - tq,
                stage_playback: tpx - tp,
            });
        } else if measure::is_error_line(trimmed) {
            errors.push(format!("line {}: {trimmed}", number_line + 1));
        }
    }
    if !errors.is_empty() {
        bail!("{cell}: ngspice after the last point: {}", errors.join(" | "));
    }
    let expected: usize = edges.iter().map(|e| e.points.len()).sum();
    if rows.len() != expected {
        bail!("{cell}: {} of {expected} playback points in the log", rows.len());
    }
    if !log.lines().any(|l| l.trim() == format!("DONE cell={cell}")) {
        bail!("{cell}: the session did not reach its end");
    }
    Ok(rows)
}

/// The row of each edge with the largest error, in the order edges first
/// appear; the first of equals.
pub fn worst_by_edge(rows: &[Row]) -> Vec<&Row> {
    let mut worst: Vec<&Row> = Vec::new();
    for row in rows {
        match worst.iter_mut().find(|w| w.edge_name() == row.edge_name()) {
            Some(w) if row.error().abs() > w.error().abs() => *w = row,
            Some(_) => {}
            None => worst.push(row),
        }
    }
    worst
}

pub const CSV_HEADER: &str =
    "cell,arc,edge,slew,load,buf2_alone,transistor_ps,playback_ps,error_pct,stage_transistor_ps,stage_playback_ps";

pub fn csv(rows: &[Row]) -> String {
    let mut out = format!("{CSV_HEADER}\n");
    for r in rows {
        let _ = writeln!(
            out,
            "{},{},{},{},{},{},{:.6},{:.6},{:.6},{:.6},{:.6}",
            r.cell,
            r.arc,
            r.edge,
            r.slew,
            r.load,
            r.alone,
            r.transistor * 1e12,
            r.playback * 1e12,
            r.error() * 100.0,
            r.stage_transistor * 1e12,
            r.stage_playback * 1e12
        );
    }
    out
}

/// The rows of a CSV that `csv` wrote; a wrong header, a short row or a
/// field that is not a number fails.
pub fn read_csv(text: &str) -> Result<Vec<Row>> {
    let mut lines = text.lines().enumerate();
    match lines.next() {
        Some((_, header)) if header.trim() == CSV_HEADER => {}
        _ => bail!("not a playback CSV: its first line is not '{CSV_HEADER}'"),
    }
    let mut rows = Vec::new();
    for (index, line) in lines {
        let at = format!("line {}", index + 1);
        let fields: Vec<&str> = line.split(',').collect();
        let [cell, arc, edge, slew, load, alone, transistor, playback, _error, stage_transistor, stage_playback] = fields.as_slice() else {
            bail!("{at}: {} fields, not 11", fields.len());
        };
        let number = |text: &str, what: &str| -> Result<f64> {
            let value: f64 = text.parse().with_context(|| format!("{at}: {what} '{text}' is not a number"))?;
            if !value.is_finite() {
                bail!("{at}: {what} '{text}' is not finite");
            }
            Ok(value)
        };
        let alone = match *alone {
            "true" => true,
            "false" => false,
            other => bail!("{at}: buf2_alone '{other}' is not true or false"),
        };
        rows.push(Row {
            cell: cell.to_string(),
            arc: arc.to_string(),
            edge: edge.to_string(),
            slew: number(slew, "slew")?,
            load: number(load, "load")?,
            alone,
            transistor: number(transistor, "transistor_ps")? * 1e-12,
            playback: number(playback, "playback_ps")? * 1e-12,
            stage_transistor: number(stage_transistor, "stage_transistor_ps")? * 1e-12,
            stage_playback: number(stage_playback, "stage_playback_ps")? * 1e-12,
        });
    }
    if rows.is_empty() {
        bail!("a playback CSV with no row");
    }
    Ok(rows)
}

/// A row of cell c's Q-CLK arc at 0.01 pF, for tests.
#[cfg(test)]
pub(crate) fn sample_row(edge: &str, slew: f64, transistor_ps: f64, playback_ps: f64) -> Row {
    Row {
        cell: "c".into(),
        arc: "Q-CLK".into(),
        edge: edge.into(),
        slew,
        load: 0.01,
        alone: false,
        transistor: transistor_ps * 1e-12,
        playback: playback_ps * 1e-12,
        stage_transistor: 0.0,
        stage_playback: 0.0,
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const VDD: f64 = 1.8;

    #[test]
    fn the_step_scale_is_the_ratio_of_the_bounds() {
        assert!((STEP_SCALE - 2.0).abs() < 1e-12);
        assert!(STEP_SCALE <= crate::simulation::deck::STEP_SCALE_MAX);
    }

    #[test]
    fn a_csv_reads_back_its_rows() {
        let rows = vec![row("rise", 412.5, 415.25), row("fall", 300.0, 297.125)];
        let back = read_csv(&csv(&rows)).unwrap();
        assert_eq!(back.len(), 2);
        for (a, b) in rows.iter().zip(&back) {
            assert_eq!((a.edge.as_str(), a.slew, a.load, a.alone), (b.edge.as_str(), b.slew, b.load, b.alone));
            assert!((a.transistor - b.transistor).abs() < 1e-20 && (a.playback - b.playback).abs() < 1e-20);
        }
    }

    #[test]
    fn a_garbled_or_empty_csv_fails() {
        let good = csv(&[row("rise", 412.5, 415.25)]);
        assert!(read_csv("").is_err());
        assert!(read_csv(&format!("{CSV_HEADER}\n")).is_err());
        assert!(read_csv(&good.replace("cell,arc", "cell,arcs")).is_err());
        assert!(read_csv(&good.replace("412.500000", "fast")).is_err());
        assert!(read_csv(&good.replace("412.500000", "inf")).is_err());
        assert!(read_csv(&good.replace(",false,", ",maybe,")).is_err());
        assert!(read_csv(&good.replace(",false,", ",")).is_err());
    }

    #[test]
    fn rise_breakpoints_from_a_hand_made_waveform() {
        // 0.18 V at 10 ps, 0.9 V at 30 ps, 1.62 V at 70 ps
        let points = pwl(&[0.18, 0.9, 1.62], &[10e-12, 30e-12, 70e-12], VDD, Sense::Rise).unwrap();
        let expected = [(5e-12, 0.0), (10e-12, 0.18), (30e-12, 0.9), (70e-12, 1.62), (80e-12, 1.8)];
        assert_eq!(points.len(), expected.len());
        for ((t, v), (te, ve)) in points.iter().zip(expected) {
            assert!((t - te).abs() < 1e-18 && (v - ve).abs() < 1e-12, "{t:e} {v} against {te:e} {ve}");
        }
    }

    #[test]
    fn a_fall_gives_falling_breakpoints() {
        // levels ascend, so a fall's times descend: 1.62 V first
        let points = pwl(&[0.18, 0.9, 1.62], &[70e-12, 30e-12, 10e-12], VDD, Sense::Fall).unwrap();
        assert_eq!(points.first().unwrap().1, VDD);
        assert_eq!(points.last().unwrap().1, 0.0);
        assert!(points.windows(2).all(|w| w[1].0 > w[0].0 && w[1].1 < w[0].1), "{points:?}");
        assert!((points[0].0 - 5e-12).abs() < 1e-18 && (points[4].0 - 80e-12).abs() < 1e-18);

        // the same times given as a rise, or a rise's as a fall, are refused
        assert!(pwl(&[0.18, 0.9, 1.62], &[70e-12, 30e-12, 10e-12], VDD, Sense::Rise).is_err());
        assert!(pwl(&[0.18, 0.9, 1.62], &[10e-12, 30e-12, 70e-12], VDD, Sense::Fall).is_err());
    }

    #[test]
    fn a_non_monotone_or_missing_waveform_is_refused() {
        assert!(pwl(&[0.18, 0.9, 1.62], &[10e-12, 40e-12, 30e-12], VDD, Sense::Rise).is_err());
        assert!(pwl(&[], &[], VDD, Sense::Rise).is_err());
        assert!(pwl(&[0.9], &[10e-12], VDD, Sense::Rise).is_err());
        assert!(pwl(&[0.18, 0.9], &[10e-12], VDD, Sense::Rise).is_err());
        assert!(pwl(&[0.18, 0.9], &[10e-12, f64::NAN], VDD, Sense::Rise).is_err());
        assert!(pwl(&[0.9, 0.18], &[10e-12, 30e-12], VDD, Sense::Rise).is_err());
    }

    fn row(edge: &str, transistor_ps: f64, playback_ps: f64) -> Row {
        sample_row(edge, 0.1, transistor_ps, playback_ps)
    }

    #[test]
    fn ten_percent_of_the_transistor_path() {
        assert!(!row("rise", 400.0, 439.96).misses());
        assert!(row("rise", 400.0, 440.04).misses());
        assert!(!row("rise", 400.0, 360.04).misses());
        assert!(row("rise", 400.0, 359.96).misses());
    }

    fn one_point_edge() -> Vec<PlaybackEdge> {
        let desc: crate::data::cells::EdgeDesc = toml::from_str(
            "out = \"rise\"\ninit = [{ A = 0 }]\nbefore = { Y = 0 }\nevent = \"A rise\"\n",
        )
        .unwrap();
        let point = PlaybackPoint { slew: 0.1, load: 0.01, makeup: 8e-15, alone: false, breakpoints: Vec::new(), state: None };
        vec![PlaybackEdge { arc: "Y-A".into(), pin: "Y".into(), related_pin: "A".into(), edge: Sense::Rise, desc, points: vec![point] }]
    }

    const GOOD: &str = "PLAYBACK cell=c arc=Y-A edge=rise slew=0.1 load=0.01 tpre=1e-09 qpre=0.001 torigin=1.05e-09 \
                        tin=1.05e-09 tq=1.25e-09 tx=1.3e-09 tp=1.252e-09 tpx=1.303e-09\nDONE cell=c\n";

    #[test]
    fn a_log_gives_path_and_stage_delays() {
        let rows = read_log(GOOD, "c", VDD, &one_point_edge()).unwrap();
        assert_eq!(rows.len(), 1);
        let r = &rows[0];
        assert!((r.transistor - 250e-12).abs() < 1e-18 && (r.playback - 253e-12).abs() < 1e-18);
        assert!((r.stage_transistor - 50e-12).abs() < 1e-18 && (r.stage_playback - 51e-12).abs() < 1e-18);
        assert!((r.error() - 0.012).abs() < 1e-9);
    }

    #[test]
    fn a_missing_or_garbled_playback_result_fails() {
        let edges = one_point_edge();
        assert!(read_log("DONE cell=c\n", "c", VDD, &edges).is_err());
        assert!(read_log(&GOOD.replace("tpx=1.303e-09", "tpx=failed"), "c", VDD, &edges).is_err());
        assert!(read_log(&GOOD.replace(" tx=1.3e-09", ""), "c", VDD, &edges).is_err());
        assert!(read_log(&GOOD.replace("DONE cell=c\n", ""), "c", VDD, &edges).is_err());
        assert!(read_log(&GOOD.replace("slew=0.1", "slew=0.2"), "c", VDD, &edges).is_err());
        assert!(read_log(&format!("Error: timestep too small\n{GOOD}"), "c", VDD, &edges).is_err());
        // the output not at its stored level before the event
        assert!(read_log(&GOOD.replace("qpre=0.001", "qpre=0.9"), "c", VDD, &edges).is_err());
        // the input crossing 0.2 ps away from the played-back origin, and 0.05 ps
        assert!(read_log(&GOOD.replace("tin=1.05e-09", "tin=1.0502e-09"), "c", VDD, &edges).is_err());
        assert!(read_log(&GOOD.replace("tin=1.05e-09", "tin=1.05005e-09"), "c", VDD, &edges).is_ok());
    }

    #[test]
    fn the_worst_of_an_edge_in_either_order() {
        let small = row("rise", 400.0, 404.0);
        let large = row("rise", 400.0, 380.0);
        let other = row("fall", 300.0, 301.0);
        for rows in [vec![small.clone(), large.clone(), other.clone()], vec![large.clone(), other.clone(), small.clone()]] {
            let worst = worst_by_edge(&rows);
            assert_eq!(worst.len(), 2);
            let rise = worst.iter().find(|r| r.edge == "rise").unwrap();
            assert_eq!(**rise, large);
        }
    }
}
