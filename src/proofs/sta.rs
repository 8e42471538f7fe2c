// ---------------------------------------------------------------------------
// sta.rs: OpenSTA reads the written files and times the SDF
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::data::model::Timing;
use crate::liberty::read::Written;
use crate::writers::sdf::{self, Edge, SdfFile, SdfPath};

/// Largest relative difference between an SDF delay and OpenSTA's own.
pub const DCALC_BOUND: f64 = 0.01;

// ---------------------------------------------------------------------------
// the OpenSTA log
// ---------------------------------------------------------------------------

/// Lines that OpenSTA marks as a warning or an error.
pub fn complaints(log: &str) -> Vec<String> {
    log.lines()
        .filter(|line| {
            let word = line.trim_start().split([' ', ':']).next().unwrap_or("");
            word == "Warning" || word == "Error"
        })
        .map(str::to_string)
        .collect()
}

/// The log of one OpenSTA run, judged: a complaint, a failed exit or a
/// missing end marker fails.
pub fn finished(log: &str, success: bool, what: &str) -> Result<()> {
    let complaints = complaints(log);
    if !complaints.is_empty() {
        bail!("{what}: OpenSTA complained:\n  {}", complaints.join("\n  "));
    }
    if !success {
        bail!("{what}: OpenSTA failed");
    }
    if !log.lines().any(|l| l.trim() == "alcurve end" || l.trim() == "alcurve dcalc: end") {
        bail!("{what}: the script stopped before its end");
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// annotation
// ---------------------------------------------------------------------------

/// One cell arc as report_annotated_delay lists it: `_12_/A`, `_12_/X`
/// and the arc's sdf_cond where it has one.
pub type ListedArc = (String, String, Option<String>);

#[derive(Debug, Clone, PartialEq)]
pub struct Annotation {
    pub total: usize,
    pub annotated: Vec<ListedArc>,
    pub unannotated: Vec<ListedArc>,
}

fn listed_arc(line: &str) -> Result<ListedArc> {
    let rest = line.trim().strip_prefix("delay").with_context(|| format!("'{line}' is not a delay arc"))?.trim();
    let (from, rest) = rest.split_once(" -> ").with_context(|| format!("'{line}' has no '->'"))?;
    let rest = rest.trim();
    let (to, cond) = match rest.split_once(' ') {
        Some((to, cond)) => (to, Some(cond.trim().to_string()).filter(|c| !c.is_empty())),
        None => (rest, None),
    };
    Ok((from.trim().to_string(), to.to_string(), cond))
}

/// The part of the log after `alcurve annotation:`.
pub fn read_annotation(log: &str) -> Result<Annotation> {
    let start = log.lines().position(|l| l.trim() == "alcurve annotation:").context("no annotation report in the log")?;
    let lines: Vec<&str> = log.lines().skip(start + 1).collect();
    let totals = lines.iter().find(|l| l.trim_start().starts_with("cell arcs")).context("no 'cell arcs' row in the annotation report")?;
    let counts: Vec<usize> = totals
        .trim_start()
        .trim_start_matches("cell arcs")
        .split_whitespace()
        .map(|w| w.parse().with_context(|| format!("'{totals}': '{w}' is not a count")))
        .collect::<Result<_>>()?;
    let [total, annotated_count, unannotated_count] = counts[..] else {
        bail!("'{totals}': three counts expected");
    };

    let section = |title: &str| -> Result<Vec<ListedArc>> {
        let at = lines.iter().position(|l| l.trim() == title).with_context(|| format!("no '{title}' list in the annotation report"))?;
        let mut arcs = Vec::new();
        for line in &lines[at + 1..] {
            let line = line.trim();
            if line.is_empty() || line.starts_with("Unannotated") || line.starts_with("alcurve ") {
                break;
            }
            arcs.push(listed_arc(line)?);
        }
        Ok(arcs)
    };
    let annotation = Annotation { total, annotated: section("Annotated Arcs")?, unannotated: section("Unannotated Arcs")? };
    if annotation.annotated.len() != annotated_count || annotation.unannotated.len() != unannotated_count || annotated_count + unannotated_count != total {
        bail!(
            "annotation report: counts {total}, {annotated_count} and {unannotated_count} do not fit lists of {} and {}",
            annotation.annotated.len(),
            annotation.unannotated.len()
        );
    }
    Ok(annotation)
}

fn timings<'w>(written: &'w Written, path: &SdfPath) -> Result<Vec<&'w Timing>> {
    let cell = written.cell(&path.cell)?;
    let pin = cell.pins.iter().find(|p| p.name == path.to).with_context(|| format!("{}: no pin {}", cell.name, path.to))?;
    let found: Vec<&Timing> = pin.timing.iter().filter(|t| t.related_pin == path.from).collect();
    if found.is_empty() {
        bail!("instance {}: {} has no arc {}->{}", path.instance, cell.name, path.from, path.to);
    }
    Ok(found)
}

/// The arcs that an SDF file annotates: an IOPATH with COND the arc whose
/// sdf_cond it is, one without COND every arc between its pins.
pub fn expected_annotation(file: &SdfFile, written: &Written) -> Result<BTreeSet<ListedArc>> {
    let mut out = BTreeSet::new();
    for path in &file.paths {
        let arcs = timings(written, path)?;
        let chosen: Vec<&&Timing> = match &path.cond {
            Some(cond) => arcs.iter().filter(|t| t.sdf_cond.as_deref() == Some(cond.as_str())).collect(),
            None => arcs.iter().collect(),
        };
        if chosen.is_empty() {
            bail!("instance {}: no arc {}->{} has sdf_cond {:?}", path.instance, path.from, path.to, path.cond);
        }
        for timing in chosen {
            let listed = (format!("{}/{}", path.instance, path.from), format!("{}/{}", path.instance, path.to), timing.sdf_cond.clone());
            out.insert(listed);
        }
    }
    Ok(out)
}

/// Every cell arc annotated, and exactly the arcs that the SDF names.
pub fn judge_annotation(annotation: &Annotation, expected: &BTreeSet<ListedArc>) -> Vec<String> {
    let mut misses = Vec::new();
    for arc in &annotation.unannotated {
        misses.push(format!("not annotated: {} -> {} {}", arc.0, arc.1, arc.2.as_deref().unwrap_or("")));
    }
    let annotated: BTreeSet<ListedArc> = annotation.annotated.iter().cloned().collect();
    for arc in expected.difference(&annotated) {
        misses.push(format!("in the SDF but not annotated: {} -> {} {}", arc.0, arc.1, arc.2.as_deref().unwrap_or("")));
    }
    for arc in annotated.difference(expected) {
        misses.push(format!("annotated but not in the SDF: {} -> {} {}", arc.0, arc.1, arc.2.as_deref().unwrap_or("")));
    }
    if annotation.annotated.len() != expected.len() {
        misses.push(format!("{} arcs annotated, {} named by the SDF", annotation.annotated.len(), expected.len()));
    }
    misses
}

// ---------------------------------------------------------------------------
// report_dcalc
// ---------------------------------------------------------------------------

/// One edge of one arc as report_dcalc gives it.
#[derive(Debug, Clone, PartialEq)]
pub struct DcalcDelay {
    pub instance: String,
    pub from: String,
    pub to: String,
    pub sense: String,
    pub input: Edge,
    pub output: Edge,
    pub delay: f64,
}

fn edge_mark(mark: &str) -> Option<Edge> {
    match mark {
        "^" => Some(Edge::Rise),
        "v" => Some(Edge::Fall),
        _ => None,
    }
}

/// Lines of report_dcalc that carry nothing the comparison reads.
fn table_line(line: &str) -> bool {
    let line = line.trim_end();
    line.is_empty()
        || ["|", "v ", "------- ", "P = ", "Table value", "PVT scale", "Slew = ", "Driver waveform", "....", "Library: ", "Cell: ", "Arc type: "]
            .iter()
            .any(|start| line.starts_with(start))
        || line.split_once(" | ").is_some_and(|(head, _)| head.trim().parse::<f64>().is_ok())
        || line.trim() == "v"
}

/// The report of sdf_vs_dcalc.tcl: sections that start `alcurve dcalc:
/// INSTANCE FROM TO`, and an end line.
pub fn read_dcalc(log: &str) -> Result<Vec<DcalcDelay>> {
    let mut out = Vec::new();
    let mut section: Option<(String, String, String)> = None;
    let mut sense: Option<String> = None;
    let mut edge: Option<(Edge, Edge)> = None;
    let mut delays_in_section = 0;
    let mut ended = false;
    let close = |section: &Option<(String, String, String)>, count: usize, edge: &Option<(Edge, Edge)>| -> Result<()> {
        if let Some((instance, from, to)) = section {
            if count == 0 {
                bail!("report_dcalc gave no delay for {instance} {from}->{to}");
            }
            if edge.is_some() {
                bail!("report_dcalc of {instance} {from}->{to}: an edge without its delay");
            }
        }
        Ok(())
    };
    for (number, line) in log.lines().enumerate() {
        let at = || format!("line {}", number + 1);
        if let Some(rest) = line.strip_prefix("alcurve dcalc: ") {
            close(&section, delays_in_section, &edge)?;
            if rest.trim() == "end" {
                ended = true;
                section = None;
                continue;
            }
            let words: Vec<&str> = rest.split_whitespace().collect();
            let [instance, from, to] = words[..] else {
                bail!("{}: '{line}' is not 'alcurve dcalc: INSTANCE FROM TO'", at());
            };
            section = Some((instance.to_string(), from.to_string(), to.to_string()));
            (sense, edge, delays_in_section) = (None, None, 0);
            continue;
        }
        let Some((instance, from, to)) = &section else {
            continue;
        };
        if ended {
            bail!("{}: text after the end line", at());
        }
        if let Some(value) = line.strip_prefix("Arc sense: ") {
            if edge.is_some() {
                bail!("{}: an edge of {instance} without its delay", at());
            }
            sense = Some(value.trim().to_string());
            continue;
        }
        if let Some(value) = line.strip_prefix("Delay = ") {
            let (input, output) = edge.take().with_context(|| format!("{}: a delay without its edge line", at()))?;
            let delay: f64 = value.trim().parse().ok().filter(|d: &f64| d.is_finite()).with_context(|| format!("{}: delay '{value}'", at()))?;
            let sense = sense.clone().with_context(|| format!("{}: a delay without its arc sense", at()))?;
            out.push(DcalcDelay { instance: instance.clone(), from: from.clone(), to: to.clone(), sense, input, output, delay });
            delays_in_section += 1;
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        if let [pin_from, mark_from, "->", pin_to, mark_to] = words[..] {
            if let (Some(input), Some(output)) = (edge_mark(mark_from), edge_mark(mark_to)) {
                if pin_from != from || pin_to != to {
                    bail!("{}: edge {pin_from}->{pin_to} in the section of {from}->{to}", at());
                }
                if edge.replace((input, output)).is_some() {
                    bail!("{}: an edge of {instance} without its delay", at());
                }
                continue;
            }
        }
        if !table_line(line) {
            bail!("{}: '{line}' is not read", at());
        }
    }
    if !ended {
        close(&section, delays_in_section, &edge)?;
        bail!("the report has no end line; OpenSTA stopped early");
    }
    if out.is_empty() {
        bail!("the report holds no delay");
    }
    Ok(out)
}

/// One SDF delay against OpenSTA's own.
#[derive(Debug, Clone, PartialEq)]
pub struct DcalcRow {
    pub instance: String,
    pub arc: String,
    pub edge: Edge,
    pub sdf: f64,
    pub dcalc: f64,
}

impl DcalcRow {
    pub fn error(&self) -> f64 {
        (self.sdf - self.dcalc).abs() / self.dcalc.abs()
    }

    pub fn line(&self) -> String {
        format!(
            "{} {} {}: SDF {:.6}, OpenSTA {:.6} ({:+.3} %)",
            self.instance,
            self.arc,
            self.edge.name(),
            self.sdf,
            self.dcalc,
            100.0 * (self.sdf - self.dcalc) / self.dcalc.abs()
        )
    }
}

/// Pairs every IOPATH edge of an SDF written with COND with OpenSTA's
/// delays of the same arc: matched by instance, pins and the arc's sense,
/// the greatest over the input edges that the IOPATH allows. Every delay
/// that OpenSTA gave must be paired.
pub fn pair_dcalc(file: &SdfFile, written: &Written, dcalc: &[DcalcDelay]) -> Result<Vec<DcalcRow>> {
    let mut used = vec![false; dcalc.len()];
    let mut rows = Vec::new();
    for path in &file.paths {
        let arcs = timings(written, path)?;
        let timing = match &path.cond {
            Some(cond) => arcs.iter().find(|t| t.sdf_cond.as_deref() == Some(cond.as_str())),
            None => arcs.iter().find(|t| t.sdf_cond.is_none()),
        };
        let timing = timing.with_context(|| format!("instance {}: no arc {}->{} for COND {:?}", path.instance, path.from, path.to, path.cond))?;
        let alike = arcs.iter().filter(|t| t.timing_sense == timing.timing_sense).count();
        if alike > 1 {
            bail!("instance {}: {} arcs {}->{} of sense {}; report_dcalc cannot tell them apart", path.instance, alike, path.from, path.to, timing.timing_sense);
        }
        let arc = format!("{}->{}{}", path.from, path.to, path.cond.as_ref().map(|c| format!(" COND {c}")).unwrap_or_default());
        for (edge, value) in [(Edge::Rise, path.rise), (Edge::Fall, path.fall)] {
            let Some(value) = value else {
                continue;
            };
            let mut best: Option<f64> = None;
            for (index, delay) in dcalc.iter().enumerate() {
                let fits = delay.instance == path.instance
                    && delay.from == path.from
                    && delay.to == path.to
                    && delay.sense == timing.timing_sense
                    && delay.output == edge
                    && path.from_edge.is_none_or(|e| e == delay.input);
                if fits {
                    used[index] = true;
                    best = Some(best.map_or(delay.delay, |b| b.max(delay.delay)));
                }
            }
            let dcalc = best.with_context(|| format!("instance {} {arc} {}: report_dcalc gave no delay", path.instance, edge.name()))?;
            rows.push(DcalcRow { instance: path.instance.clone(), arc: arc.clone(), edge, sdf: value, dcalc });
        }
    }
    if let Some(index) = used.iter().position(|u| !u) {
        let d = &dcalc[index];
        bail!("report_dcalc gave {} {}->{} {} {} -> {}, which no IOPATH names", d.instance, d.from, d.to, d.sense, d.input.name(), d.output.name());
    }
    Ok(rows)
}

/// The row furthest from OpenSTA.
pub fn worst(rows: &[DcalcRow]) -> Option<&DcalcRow> {
    rows.iter().fold(None, |worst: Option<&DcalcRow>, row| match worst {
        Some(w) if w.error() >= row.error() => Some(w),
        _ => Some(row),
    })
}

pub fn dcalc_misses(rows: &[DcalcRow]) -> Vec<String> {
    rows.iter().filter(|r| !(r.error() <= DCALC_BOUND)).map(|r| format!("{} is past {:.0} %", r.line(), DCALC_BOUND * 100.0)).collect()
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

/// Files that alcurve check sta reads.
pub struct Inputs {
    pub library: PathBuf,
    pub samples: Vec<PathBuf>,
    pub netlist: PathBuf,
    pub top: String,
    pub sdf: PathBuf,
    pub sdc: PathBuf,
    pub scripts: PathBuf,
    pub out: PathBuf,
}

pub fn run_sta(script: &Path, env: &[(&str, String)], log_path: &Path) -> Result<(String, bool)> {
    let mut command = Command::new("sta");
    command.arg("-no_init").arg("-exit").arg(script);
    for (name, value) in env {
        command.env(name, value);
    }
    let output = command.output().with_context(|| format!("cannot run OpenSTA (sta) on {}", script.display()))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(log_path, &log).with_context(|| format!("{}: cannot write", log_path.display()))?;
    Ok((log, output.status.success()))
}

pub fn path_text(path: &Path) -> Result<String> {
    let text = path.to_str().with_context(|| format!("{}: not UTF-8", path.display()))?;
    if text.contains(char::is_whitespace) || !path.exists() {
        bail!("{}: missing, or its path holds a space", path.display());
    }
    Ok(text.to_string())
}

/// Runs every OpenSTA step; returns each failure.
pub fn command(inputs: &Inputs) -> Result<()> {
    std::fs::create_dir_all(&inputs.out).with_context(|| format!("{}: cannot make", inputs.out.display()))?;
    let written = Written::read(&inputs.library)?;
    let library = path_text(&inputs.library)?;
    let netlist = path_text(&inputs.netlist)?;
    let sdc = path_text(&inputs.sdc)?;
    let mut failures = Vec::new();
    let mut report = String::new();

    // each sample alone: a sample and the library share the library's name
    for sample in &inputs.samples {
        let name = sample.file_stem().and_then(|s| s.to_str()).unwrap_or("sample").to_string();
        let log_path = inputs.out.join(format!("sta_{name}.log"));
        let result = path_text(sample)
            .and_then(|text| run_sta(&inputs.scripts.join("read_liberty.tcl"), &[("ALCURVE_LIBERTY", text)], &log_path))
            .and_then(|(log, success)| finished(&log, success, &sample.display().to_string()));
        match result {
            Ok(()) => {
                let _ = writeln!(report, "read with no warning: {}", sample.display());
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }

    // the library, the counter and each SDF
    for sdf_path in [inputs.sdf.clone(), sdf::icarus_path(&inputs.sdf)] {
        let name = sdf_path.file_stem().and_then(|s| s.to_str()).unwrap_or("sdf").to_string();
        let log_path = inputs.out.join(format!("sta_{name}.log"));
        let result = (|| -> Result<String> {
            let file = SdfFile::read(&sdf_path)?;
            let env = [
                ("ALCURVE_LIBERTY", library.clone()),
                ("ALCURVE_NETLIST", netlist.clone()),
                ("ALCURVE_TOP", inputs.top.clone()),
                ("ALCURVE_SDC", sdc.clone()),
                ("ALCURVE_SDF", path_text(&sdf_path)?),
            ];
            let (log, success) = run_sta(&inputs.scripts.join("read_sdf.tcl"), &env, &log_path)?;
            finished(&log, success, &sdf_path.display().to_string())?;
            let annotation = read_annotation(&log).with_context(|| log_path.display().to_string())?;
            let expected = expected_annotation(&file, &written)?;
            let misses = judge_annotation(&annotation, &expected);
            if !misses.is_empty() {
                bail!("{}: {}", sdf_path.display(), misses.join("; "));
            }
            Ok(format!(
                "read with no warning and annotated: {} ({} IOPATHs, {} of {} cell arcs)",
                sdf_path.display(),
                file.paths.len(),
                annotation.annotated.len(),
                annotation.total
            ))
        })();
        match result {
            Ok(line) => {
                let _ = writeln!(report, "{line}");
            }
            Err(error) => failures.push(format!("{error:#}")),
        }
    }

    // OpenSTA's own delays against the SDF with COND
    let log_path = inputs.out.join("sta_dcalc.log");
    let result = (|| -> Result<Vec<DcalcRow>> {
        let file = SdfFile::read(&inputs.sdf)?;
        let env = [
            ("ALCURVE_LIBERTY", library.clone()),
            ("ALCURVE_NETLIST", netlist.clone()),
            ("ALCURVE_TOP", inputs.top.clone()),
            ("ALCURVE_SDC", sdc.clone()),
        ];
        let (log, success) = run_sta(&inputs.scripts.join("sdf_vs_dcalc.tcl"), &env, &log_path)?;
        finished(&log, success, "sdf_vs_dcalc.tcl")?;
        let dcalc = read_dcalc(&log).with_context(|| log_path.display().to_string())?;
        pair_dcalc(&file, &written, &dcalc)
    })();
    match result {
        Ok(rows) => {
            let mut csv = String::from("instance,arc,edge,sdf,dcalc,error_pct\n");
            for row in &rows {
                let _ = writeln!(csv, "{},{},{},{:.6},{:.6},{:.4}", row.instance, row.arc, row.edge.name(), row.sdf, row.dcalc, 100.0 * row.error());
            }
            let csv_path = inputs.out.join("sdf_dcalc.csv");
            std::fs::write(&csv_path, csv).with_context(|| format!("{}: cannot write", csv_path.display()))?;
            let misses = dcalc_misses(&rows);
            if let Some(worst) = worst(&rows) {
                let _ = writeln!(report, "SDF against report_dcalc: {} edges, worst {}", rows.len(), worst.line());
            }
            failures.extend(misses);
        }
        Err(error) => failures.push(format!("{error:#}")),
    }

    print!("{report}");
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check sta: {} failures", failures.len());
    }
    println!("alcurve check sta: every file read with no warning, every arc annotated, SDF within {:.0} % of report_dcalc", DCALC_BOUND * 100.0);
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const LIBRARY: &str = r#"library ("small") {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template ("t2") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
  }
  cell ("xor2_1") {
    area : 1;
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("B") { direction : "input"; capacitance : 0.002; }
    pin ("X") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        sdf_cond : "B == 1'b0";
        cell_rise ("t2") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        rise_transition ("t2") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        sdf_cond : "B == 1'b1";
        cell_rise ("t2") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
        rise_transition ("t2") { index_1 ("0.01, 0.1"); index_2 ("0.001, 0.01"); values ("1, 2", "3, 4"); }
      }
    }
  }
}
"#;

    fn written() -> Written {
        Written::from_text(LIBRARY, "test").unwrap()
    }

    fn sdf_file(low: f64, high: f64) -> SdfFile {
        SdfFile::from_text(&format!(
            "(DELAYFILE (DESIGN \"t\") (TIMESCALE 1ns) (CELL (CELLTYPE \"xor2_1\") (INSTANCE u1) (DELAY (ABSOLUTE \
             (COND B == 1'b0 (IOPATH A X ({low}) ())) (COND B == 1'b1 (IOPATH A X ({high}) ()))))))"
        ))
        .unwrap()
    }

    /// report_dcalc of u1 A->X: the positive arc (rise from rise) and the
    /// negative one (rise from fall)
    fn dcalc(positive: f64, negative: f64) -> String {
        format!(
            "OpenSTA 3.1.0\nalcurve dcalc: u1 A X\nLibrary: small\nCell: xor2_1\nArc sense: positive_unate\nArc type: combinational\n\
             A ^ -> X ^\nP = 1.000000 V = 1.800000 T = 25.000000\n------- input_net_transition = 0.050000\n\
             |       total_output_net_capacitance = 0.001000\n|        0.001000     0.010000\nv      --------------------\n\
             0.010000 | 1.000000     2.000000\n0.100000 | 3.000000     4.000000\nTable value = {positive}\nPVT scale factor = 1.000000\n\
             Delay = {positive}\n\nSlew = 0.5\nDriver waveform slew = 0.5\n\n.............................................\n\n\
             Library: small\nCell: xor2_1\nArc sense: negative_unate\nArc type: combinational\nA v -> X ^\nDelay = {negative}\n\
             alcurve dcalc: end\n"
        )
    }

    fn rows(sdf_low: f64, sdf_high: f64, dcalc_low: f64, dcalc_high: f64) -> Result<Vec<DcalcRow>> {
        let delays = read_dcalc(&dcalc(dcalc_low, dcalc_high))?;
        pair_dcalc(&sdf_file(sdf_low, sdf_high), &written(), &delays)
    }

    #[test]
    fn delays_are_paired_by_sense() {
        let rows = rows(1.0, 2.0, 1.0, 2.0).unwrap();
        assert_eq!(rows.len(), 2);
        assert!(rows.iter().all(|r| r.error() == 0.0));
        assert!(rows[0].arc.contains("B == 1'b0") && rows[0].dcalc == 1.0);
        assert!(rows[1].arc.contains("B == 1'b1") && rows[1].dcalc == 2.0);
    }

    #[test]
    fn one_percent_is_the_bound() {
        assert!(dcalc_misses(&rows(1.0099, 2.0, 1.0, 2.0).unwrap()).is_empty());
        assert!(dcalc_misses(&rows(0.9901, 2.0, 1.0, 2.0).unwrap()).is_empty());
        let misses = dcalc_misses(&rows(1.0101, 2.0, 1.0, 2.0).unwrap());
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].contains("B == 1'b0"));
        assert_eq!(dcalc_misses(&rows(1.0, 1.9798, 1.0, 2.0).unwrap()).len(), 1);
    }

    #[test]
    fn a_swapped_state_is_caught() {
        let misses = dcalc_misses(&rows(2.0, 1.0, 1.0, 2.0).unwrap());
        assert_eq!(misses.len(), 2);
    }

    #[test]
    fn worst_is_found_in_either_order() {
        let first = rows(1.005, 2.018, 1.0, 2.0).unwrap();
        assert!(worst(&first).unwrap().arc.contains("B == 1'b1"));
        let second = rows(1.009, 2.01, 1.0, 2.0).unwrap();
        assert!(worst(&second).unwrap().arc.contains("B == 1'b0"));
    }

    #[test]
    fn a_missing_or_garbled_dcalc_report_fails() {
        let good = dcalc(1.0, 2.0);
        let cases = [
            (good.replace("alcurve dcalc: end\n", ""), "no end line"),
            (good.replace("Delay = 2\n", ""), "an edge without its delay"),
            (good.replace("Delay = 1\n", "Delay = one\n"), "delay 'one'"),
            (good.replace("Table value = 1\n", "Table value = 1\nunexpected words\n"), "is not read"),
            (good.replace("A v -> X ^", "B v -> X ^"), "in the section of"),
            (good.replace("alcurve dcalc: u1 A X", "alcurve dcalc: u1 A"), "is not 'alcurve dcalc"),
            ("alcurve dcalc: end\n".to_string(), "holds no delay"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", read_dcalc(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn an_unpaired_delay_on_either_side_fails() {
        // the SDF without the B high state: OpenSTA's negative arc is left over
        let one_state = SdfFile::from_text(
            "(DELAYFILE (DESIGN \"t\") (TIMESCALE 1ns) (CELL (CELLTYPE \"xor2_1\") (INSTANCE u1) (DELAY (ABSOLUTE \
             (COND B == 1'b0 (IOPATH A X (1) ()))))))",
        )
        .unwrap();
        let delays = read_dcalc(&dcalc(1.0, 2.0)).unwrap();
        let error = format!("{:#}", pair_dcalc(&one_state, &written(), &delays).unwrap_err());
        assert!(error.contains("which no IOPATH names"), "{error}");

        // OpenSTA without the negative arc: the SDF's B high state finds nothing
        let positive_only: Vec<DcalcDelay> = delays.into_iter().filter(|d| d.sense == "positive_unate").collect();
        let error = format!("{:#}", pair_dcalc(&sdf_file(1.0, 2.0), &written(), &positive_only).unwrap_err());
        assert!(error.contains("report_dcalc gave no delay"), "{error}");
    }

    const ANNOTATION: &str = "alcurve annotation:\n                                                          Not   \n\
        Delay type                        Total    Annotated   Annotated\n\
        ----------------------------------------------------------------\n\
        cell arcs                             2           2           0\n\
        ----------------------------------------------------------------\n\
                                              2           2           0\n\n\
        Annotated Arcs\n delay              u1/A -> u1/X B == 1'b1\n delay              u1/A -> u1/X B == 1'b0\n\n\
        Unannotated Arcs\nalcurve checks:\n";

    #[test]
    fn annotation_is_every_arc_the_sdf_names() {
        let annotation = read_annotation(ANNOTATION).unwrap();
        assert_eq!(annotation.total, 2);
        let expected = expected_annotation(&sdf_file(1.0, 2.0), &written()).unwrap();
        assert!(judge_annotation(&annotation, &expected).is_empty());

        // a copy without COND annotates both states from one IOPATH
        let plain = SdfFile::from_text("(DELAYFILE (DESIGN \"t\") (TIMESCALE 1ns) (CELL (CELLTYPE \"xor2_1\") (INSTANCE u1) (DELAY (ABSOLUTE (IOPATH A X (1) ())))))").unwrap();
        assert_eq!(expected_annotation(&plain, &written()).unwrap(), expected);
    }

    #[test]
    fn an_arc_left_unannotated_fails() {
        let text = ANNOTATION
            .replace("2           2           0", "2           1           1")
            .replace(" delay              u1/A -> u1/X B == 1'b0\n\n", "\n")
            .replace("Unannotated Arcs\n", "Unannotated Arcs\n delay              u1/A -> u1/X B == 1'b0\n");
        let annotation = read_annotation(&text).unwrap();
        let expected = expected_annotation(&sdf_file(1.0, 2.0), &written()).unwrap();
        let misses = judge_annotation(&annotation, &expected);
        assert!(misses.iter().any(|m| m.starts_with("not annotated: u1/A -> u1/X B == 1'b0")), "{misses:?}");
        assert!(misses.iter().any(|m| m.starts_with("in the SDF but not annotated")), "{misses:?}");
    }

    #[test]
    fn a_garbled_annotation_report_fails() {
        let cases = [
            (ANNOTATION.replace("alcurve annotation:", "annotation"), "no annotation report"),
            (ANNOTATION.replace("cell arcs                             2", "cell arcs                             x"), "not a count"),
            (ANNOTATION.replace("2           2           0\n---", "3           2           0\n---"), "do not fit"),
            (ANNOTATION.replace("Annotated Arcs\n", "Arcs\n"), "no 'Annotated Arcs'"),
            (ANNOTATION.replace(" delay              u1/A -> u1/X B == 1'b1", " delay              u1/A u1/X"), "has no '->'"),
        ];
        for (text, expected) in cases {
            let error = format!("{:#}", read_annotation(&text).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn a_warning_an_error_or_an_early_stop_fails() {
        assert!(finished("OpenSTA\nalcurve end\n", true, "t").is_ok());
        let cases = [
            ("Warning 1140: x.lib line 2, library small already exists.\nalcurve end\n", true, "complained"),
            ("Error: x.sdf line 3, syntax error\nalcurve end\n", true, "complained"),
            ("alcurve end\n", false, "OpenSTA failed"),
            ("OpenSTA\n", true, "stopped before its end"),
        ];
        for (log, success, expected) in cases {
            let error = format!("{:#}", finished(log, success, "t").unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }
}
