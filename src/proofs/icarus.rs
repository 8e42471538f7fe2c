// ---------------------------------------------------------------------------
// icarus.rs: the mapped counter under Icarus -gspecify with SDF
// ---------------------------------------------------------------------------

use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::Command;

use anyhow::{Context, Result, bail};

use crate::data::netlist::Netlist;
use crate::writers::sdf::{self, Edge, SdfFile, identifier};

/// A measured delay may differ from its SDF value by this much, in ps.
pub const BOUND_PS: f64 = 1.0;
/// The shift given to the flop's IOPATH in the second run, in ps.
pub const SHIFT_PS: f64 = 10.0;

// ---------------------------------------------------------------------------
// probes
// ---------------------------------------------------------------------------

/// The two instances that the probe bench measures.
#[derive(Debug, Clone, PartialEq)]
pub struct Probes {
    pub flop: String,
    pub xor: String,
}

fn plain_name(name: &str) -> Result<()> {
    let mut chars = name.chars();
    let first_fits = chars.next().is_some_and(|c| c.is_ascii_alphabetic() || c == '_');
    if !first_fits || !chars.all(|c| c.is_ascii_alphanumeric() || c == '_') {
        bail!("instance {name}: the probe bench reads plain Verilog names only");
    }
    Ok(())
}

fn has_pins(netlist: &Netlist, instance: &str, pins: &[&str]) -> Result<()> {
    let found = netlist.instances.iter().find(|i| i.name == instance).with_context(|| format!("instance {instance}: not in the netlist"))?;
    for pin in pins {
        if !found.pins.contains_key(*pin) {
            bail!("instance {instance} ({}): the probe bench reads pin {pin}, which it lacks", found.cell);
        }
    }
    Ok(())
}

/// The flop driving the first output port through a clock edge, and the
/// first instance with a COND IOPATH.
pub fn probes(netlist: &Netlist, full: &SdfFile) -> Result<Probes> {
    let flop = netlist
        .outputs
        .iter()
        .find_map(|port| {
            full.paths.iter().find(|path| {
                path.from_edge == Some(Edge::Rise)
                    && netlist.instances.iter().any(|i| i.name == path.instance && i.pins.get(&path.to) == Some(port))
            })
        })
        .map(|path| path.instance.clone())
        .context("no output port is driven by a clock edge (posedge IOPATH)")?;
    let xor = netlist
        .instances
        .iter()
        .find(|i| full.paths.iter().any(|p| p.instance == i.name && p.cond.is_some()))
        .map(|i| i.name.clone())
        .context("no instance has a COND IOPATH")?;
    plain_name(&flop)?;
    plain_name(&xor)?;
    has_pins(netlist, &flop, &["CLK", "RESET_B", "Q"])?;
    has_pins(netlist, &xor, &["A", "B", "X"])?;
    Ok(Probes { flop, xor })
}

// ---------------------------------------------------------------------------
// measures
// ---------------------------------------------------------------------------

/// One delay the bench saw: `flop CLK` or `xor A`, an output edge, in ps.
#[derive(Debug, Clone, PartialEq)]
pub struct Measure {
    pub probe: String,
    pub pin: String,
    pub edge: Edge,
    pub ps: f64,
}

impl Measure {
    pub fn name(&self) -> String {
        format!("{} {} {}", self.probe, self.pin, self.edge.name())
    }
}

/// Lines `counter_sdf: flop CLK rise 285.0 ps`; any other counter_sdf
/// line fails.
pub fn read_measures(log: &str) -> Result<Vec<Measure>> {
    let mut out = Vec::new();
    for (number, line) in log.lines().enumerate() {
        let Some(rest) = line.strip_prefix("counter_sdf: ") else {
            continue;
        };
        let words: Vec<&str> = rest.split_whitespace().collect();
        let [probe @ ("flop" | "xor"), pin, edge, value, "ps"] = words[..] else {
            bail!("line {}: '{line}' is not read", number + 1);
        };
        let edge = match edge {
            "rise" => Edge::Rise,
            "fall" => Edge::Fall,
            other => bail!("line {}: edge '{other}'", number + 1),
        };
        let ps: f64 = value.parse().ok().filter(|v: &f64| v.is_finite()).with_context(|| format!("line {}: delay '{value}'", number + 1))?;
        out.push(Measure { probe: probe.to_string(), pin: pin.to_string(), edge, ps });
    }
    Ok(out)
}

/// ps in one unit of an SDF TIMESCALE.
fn timescale_ps(timescale: &str) -> Result<f64> {
    let text = timescale.trim();
    let split = text.find(|c: char| !c.is_ascii_digit() && c != '.').with_context(|| format!("TIMESCALE {text}: no unit"))?;
    let count: f64 = text[..split].parse().with_context(|| format!("TIMESCALE {text}"))?;
    let unit = match text[split..].trim() {
        "ns" => 1000.0,
        "ps" => 1.0,
        "us" => 1.0e6,
        other => bail!("TIMESCALE unit {other} is not read"),
    };
    Ok(count * unit)
}

/// The SDF delay of an instance's IOPATH from a pin, in ps.
pub fn sdf_ps(file: &SdfFile, instance: &str, from: &str, edge: Edge) -> Result<f64> {
    let scale = timescale_ps(&file.timescale)?;
    let paths: Vec<_> = file.paths.iter().filter(|p| p.instance == instance && p.from == from).collect();
    let [path] = paths[..] else {
        bail!("instance {instance}: {} IOPATHs from {from}, one expected in a copy without COND", paths.len());
    };
    let value = match edge {
        Edge::Rise => path.rise,
        Edge::Fall => path.fall,
    };
    Ok(value.with_context(|| format!("instance {instance}: IOPATH from {from} has no {} delay", edge.name()))? * scale)
}

/// Every measure within BOUND_PS of the SDF, and both edges of both probes
/// seen.
pub fn judge(measures: &[Measure], file: &SdfFile, probes: &Probes) -> Result<Vec<String>> {
    let mut misses = Vec::new();
    for measure in measures {
        let instance = if measure.probe == "flop" { &probes.flop } else { &probes.xor };
        let expected = sdf_ps(file, instance, &measure.pin, measure.edge)?;
        if !((measure.ps - expected).abs() <= BOUND_PS) {
            misses.push(format!("{} of {instance}: {:.1} ps in simulation, {:.3} ps in the SDF", measure.name(), measure.ps, expected));
        }
    }
    for (probe, edge) in [("flop", Edge::Rise), ("flop", Edge::Fall), ("xor", Edge::Rise), ("xor", Edge::Fall)] {
        if !measures.iter().any(|m| m.probe == probe && m.edge == edge) {
            misses.push(format!("no {probe} {} was measured", edge.name()));
        }
    }
    Ok(misses)
}

/// Mean of the measures of one probe and edge.
fn mean(measures: &[Measure], probe: &str, edge: Edge) -> Option<f64> {
    let values: Vec<f64> = measures.iter().filter(|m| m.probe == probe && m.edge == edge).map(|m| m.ps).collect();
    (!values.is_empty()).then(|| values.iter().sum::<f64>() / values.len() as f64)
}

/// The shifted run against the first: the flop's mean delay on each edge
/// moved by SHIFT_PS. Each measure of the shifted run is also judged against
/// the shifted SDF by `judge`.
pub fn judge_shift(first: &[Measure], second: &[Measure]) -> Vec<String> {
    let mut misses = Vec::new();
    for edge in Edge::BOTH {
        match (mean(first, "flop", edge), mean(second, "flop", edge)) {
            (Some(before), Some(after)) => {
                let moved = after - before;
                if !((moved - SHIFT_PS).abs() <= BOUND_PS) {
                    misses.push(format!("flop {}: moved {moved:+.1} ps with its IOPATH shifted by {SHIFT_PS} ps", edge.name()));
                }
            }
            _ => misses.push(format!("flop {}: not measured in both runs", edge.name())),
        }
    }
    misses
}

/// One line for each probe, pin and edge: how often seen and the range.
pub fn summary(measures: &[Measure]) -> Vec<(String, usize, f64, f64)> {
    let mut names: Vec<String> = measures.iter().map(Measure::name).collect();
    names.sort();
    names.dedup();
    names
        .into_iter()
        .map(|name| {
            let values: Vec<f64> = measures.iter().filter(|m| m.name() == name).map(|m| m.ps).collect();
            let low = values.iter().copied().fold(f64::INFINITY, f64::min);
            let high = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
            (name, values.len(), low, high)
        })
        .collect()
}

// ---------------------------------------------------------------------------
// the shifted copy
// ---------------------------------------------------------------------------

fn shift_values(line: &str, shift: f64) -> Result<String> {
    let mut out = String::new();
    let mut rest = line;
    let mut shifted = 0;
    while let Some(open) = rest.find('(') {
        out.push_str(&rest[..=open]);
        rest = &rest[open + 1..];
        let close = rest.find(')').context("a '(' without its ')'")?;
        let inner = &rest[..close];
        if inner.contains(':') && !inner.contains(char::is_whitespace) {
            let values: Vec<String> = inner
                .split(':')
                .map(|v| if v.is_empty() { Ok(String::new()) } else { v.parse::<f64>().map(|x| format!("{:.6}", x + shift)) })
                .collect::<Result<_, _>>()
                .with_context(|| format!("'{inner}' is not a delay triple"))?;
            out.push_str(&values.join(":"));
            rest = &rest[close..];
            shifted += 1;
        }
    }
    out.push_str(rest);
    if shifted == 0 {
        bail!("'{line}' holds no delay");
    }
    Ok(out)
}

/// SDF text, as `alcurve sdf` lays it out, with the posedge IOPATH of one
/// instance moved by `shift` in its TIMESCALE.
pub fn shift_iopath(text: &str, instance: &str, shift: f64) -> Result<String> {
    let marker = format!("(INSTANCE {})", identifier(instance));
    let lines: Vec<&str> = text.lines().collect();
    let start = lines.iter().position(|l| l.trim() == marker).with_context(|| format!("no {marker}"))?;
    let end = lines[start..].iter().position(|l| l.trim() == "(CELL").map_or(lines.len(), |n| start + n);
    let targets: Vec<usize> = (start..end).filter(|&n| lines[n].trim_start().starts_with("(IOPATH (posedge ")).collect();
    let [target] = targets[..] else {
        bail!("instance {instance}: {} posedge IOPATHs, one expected", targets.len());
    };
    let mut out = String::new();
    for (n, line) in lines.iter().enumerate() {
        if n == target {
            out.push_str(&shift_values(line, shift)?);
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    Ok(out)
}

// ---------------------------------------------------------------------------
// command
// ---------------------------------------------------------------------------

/// Files that alcurve check icarus reads and writes.
pub struct Inputs {
    pub netlist: PathBuf,
    pub models: PathBuf,
    pub sdf: PathBuf,
    pub rtl: PathBuf,
    pub bench: PathBuf,
    pub probe: PathBuf,
    pub out: PathBuf,
}

/// A tool's run with its output kept in `log_path`; a non-zero exit fails
/// with the log's last lines.
pub(crate) fn run(command: &mut Command, what: &str, log_path: &Path) -> Result<String> {
    let output = command.output().with_context(|| format!("cannot run {what}"))?;
    let mut log = String::from_utf8_lossy(&output.stdout).into_owned();
    log.push_str(&String::from_utf8_lossy(&output.stderr));
    std::fs::write(log_path, &log).with_context(|| format!("{}: cannot write", log_path.display()))?;
    if !output.status.success() {
        let tail: Vec<&str> = log.lines().rev().take(6).collect();
        bail!("{what} failed (log {}):\n  {}", log_path.display(), tail.into_iter().rev().collect::<Vec<_>>().join("\n  "));
    }
    Ok(log)
}

/// The written Verilog model of each cell the netlist uses, once a cell.
pub(crate) fn model_files(folder: &Path, netlist: &Netlist) -> Result<Vec<PathBuf>> {
    let cells: std::collections::BTreeSet<&str> = netlist.instances.iter().map(|i| i.cell.as_str()).collect();
    let mut models = Vec::new();
    for cell in cells {
        let path = folder.join(format!("{cell}.v"));
        if !path.is_file() {
            bail!("{}: no model of {cell} (run alcurve verilog)", path.display());
        }
        models.push(path);
    }
    Ok(models)
}

/// Lines in which Icarus reports an SDF error or warning.
pub fn sdf_complaints(log: &str) -> Vec<String> {
    log.lines().filter(|l| l.contains("SDF ERROR") || l.contains("SDF WARNING")).map(str::to_string).collect()
}

/// One vvp run annotated with `sdf_path`, its measures.
fn simulate(image: &Path, sdf_path: &Path, log_path: &Path) -> Result<Vec<Measure>> {
    let log = run(Command::new("vvp").arg("-n").arg(image).arg(format!("+sdf={}", sdf_path.display())), "vvp", log_path)?;
    let complaints = sdf_complaints(&log);
    if !complaints.is_empty() {
        bail!("{}: Icarus complained about the SDF:\n  {}", sdf_path.display(), complaints.join("\n  "));
    }
    if !log.lines().any(|l| l.trim() == "counter_tb: PASS") {
        bail!("{}: the counter did not match its RTL (log {})", sdf_path.display(), log_path.display());
    }
    read_measures(&log).with_context(|| log_path.display().to_string())
}

pub fn command(inputs: &Inputs) -> Result<()> {
    std::fs::create_dir_all(&inputs.out).with_context(|| format!("{}: cannot make", inputs.out.display()))?;
    let netlist = Netlist::read(&inputs.netlist)?;
    let full = SdfFile::read(&inputs.sdf)?;
    let copy_path = sdf::icarus_path(&inputs.sdf);
    let copy_text = std::fs::read_to_string(&copy_path).with_context(|| format!("{}: cannot read", copy_path.display()))?;
    let copy = SdfFile::from_text(&copy_text).with_context(|| copy_path.display().to_string())?;
    if copy.paths.iter().any(|p| p.cond.is_some()) {
        bail!("{}: a COND in the copy for Icarus", copy_path.display());
    }
    let probes = probes(&netlist, &full)?;

    // the models, one a cell of the netlist
    let models = model_files(&inputs.models, &netlist)?;

    // the RTL under another name beside the netlist's counter
    let rtl_text = std::fs::read_to_string(&inputs.rtl).with_context(|| format!("{}: cannot read", inputs.rtl.display()))?;
    let header = format!("module {}", netlist.module);
    if rtl_text.matches(&format!("{header} ")).count() + rtl_text.matches(&format!("{header}(")).count() != 1 {
        bail!("{}: one module {} expected", inputs.rtl.display(), netlist.module);
    }
    let rtl_path = inputs.out.join(format!("{}_rtl.v", netlist.module));
    let renamed = rtl_text.replacen(&header, &format!("module {}_rtl", netlist.module), 1);
    std::fs::write(&rtl_path, renamed).with_context(|| format!("{}: cannot write", rtl_path.display()))?;

    let image = inputs.out.join("counter_sdf.vvp");
    let mut compile = Command::new("iverilog");
    compile
        .args(["-g2012", "-gspecify", "-s", "counter_tb", "-s", "counter_sdf_probe"])
        .arg(format!("-DFLOP=counter_tb.mapped.{}", probes.flop))
        .arg(format!("-DXOR=counter_tb.mapped.{}", probes.xor))
        .arg("-o")
        .arg(&image)
        .args(&models)
        .arg(&inputs.netlist)
        .arg(&rtl_path)
        .arg(&inputs.bench)
        .arg(&inputs.probe);
    let _ = std::fs::remove_file(&image);
    run(&mut compile, "iverilog -gspecify", &inputs.out.join("counter_sdf_compile.log"))?;

    let mut report = String::new();
    let mut failures = Vec::new();
    let first = simulate(&image, &copy_path, &inputs.out.join("counter_sdf.log"))?;
    for (name, count, low, high) in summary(&first) {
        let probe = first.iter().find(|m| m.name() == name).context("a summary without its measure")?;
        let instance = if probe.probe == "flop" { &probes.flop } else { &probes.xor };
        let expected = sdf_ps(&copy, instance, &probe.pin, probe.edge)?;
        let _ = writeln!(report, "{name} of {instance}: {count} times, {low:.1} to {high:.1} ps in simulation, {expected:.3} ps in the SDF");
    }
    failures.extend(judge(&first, &copy, &probes)?);

    // the flop's IOPATH moved, so that an annotation that did not take is seen
    let shifted_path = inputs.out.join("counter_shifted.sdf");
    let shifted_text = shift_iopath(&copy_text, &probes.flop, SHIFT_PS / timescale_ps(&copy.timescale)?)?;
    std::fs::write(&shifted_path, &shifted_text).with_context(|| format!("{}: cannot write", shifted_path.display()))?;
    let shifted = SdfFile::from_text(&shifted_text).with_context(|| shifted_path.display().to_string())?;
    let second = simulate(&image, &shifted_path, &inputs.out.join("counter_shifted.log"))?;
    let mut shift_misses = judge_shift(&first, &second);
    shift_misses.extend(judge(&second, &shifted, &probes)?.into_iter().map(|m| format!("shifted run: {m}")));
    if shift_misses.is_empty() {
        for edge in Edge::BOTH {
            let (before, after) = (mean(&first, "flop", edge).unwrap_or(f64::NAN), mean(&second, "flop", edge).unwrap_or(f64::NAN));
            let _ = writeln!(report, "flop CLK {} of {} with its IOPATH {SHIFT_PS} ps later: {before:.1} to {after:.1} ps", edge.name(), probes.flop);
        }
    }
    failures.extend(shift_misses);

    print!("{report}");
    if !failures.is_empty() {
        for failure in &failures {
            println!("FAIL {failure}");
        }
        bail!("alcurve check icarus: {} failures", failures.len());
    }
    println!("alcurve check icarus: the counter matches its RTL under SDF, with no SDF error or warning, and {} delays within {BOUND_PS} ps of the SDF", first.len());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const COPY: &str = "(DELAYFILE\n  (SDFVERSION \"3.0\")\n  (DESIGN \"counter\")\n  (TIMESCALE 1ns)\n  (CELL\n    (CELLTYPE \"xor2_1\")\n    (INSTANCE _12_)\n    (DELAY\n      (ABSOLUTE\n        (IOPATH A X (0.085608:0.085608:0.085608) (0.102681:0.102681:0.102681))\n        (IOPATH B X (0.087919:0.087919:0.087919) (0.096101:0.096101:0.096101))\n      )\n    )\n  )\n  (CELL\n    (CELLTYPE \"dfrtp_4\")\n    (INSTANCE _16_)\n    (DELAY\n      (ABSOLUTE\n        (IOPATH (posedge CLK) Q (0.284834:0.284834:0.284834) (0.347564:0.347564:0.347564))\n        (IOPATH (negedge RESET_B) Q () (0.271230:0.271230:0.271230))\n      )\n    )\n  )\n)\n";

    fn probes() -> Probes {
        Probes { flop: "_16_".to_string(), xor: "_12_".to_string() }
    }

    fn measure(probe: &str, pin: &str, edge: Edge, ps: f64) -> Measure {
        Measure { probe: probe.to_string(), pin: pin.to_string(), edge, ps }
    }

    fn all_four(flop_rise: f64) -> Vec<Measure> {
        vec![
            measure("flop", "CLK", Edge::Rise, flop_rise),
            measure("flop", "CLK", Edge::Fall, 347.6),
            measure("xor", "B", Edge::Rise, 87.9),
            measure("xor", "A", Edge::Fall, 102.7),
        ]
    }

    #[test]
    fn measures_read_from_the_log() {
        let log = "VCD info\ncounter_sdf: flop CLK rise 285.0 ps\ncounter_sdf: xor B fall 96.0 ps\ncounter_tb: PASS\n";
        let measures = read_measures(log).unwrap();
        assert_eq!(measures, vec![measure("flop", "CLK", Edge::Rise, 285.0), measure("xor", "B", Edge::Fall, 96.0)]);
    }

    #[test]
    fn a_garbled_measure_fails() {
        for (line, expected) in [
            ("counter_sdf: flop CLK up 285.0 ps", "edge 'up'"),
            ("counter_sdf: flop CLK rise x ps", "delay 'x'"),
            ("counter_sdf: no +sdf= given", "is not read"),
            ("counter_sdf: nand A rise 1.0 ps", "is not read"),
        ] {
            let error = format!("{:#}", read_measures(line).unwrap_err());
            assert!(error.contains(expected), "{expected}: {error}");
        }
    }

    #[test]
    fn one_ps_is_the_bound() {
        let file = SdfFile::from_text(COPY).unwrap();
        assert!(judge(&all_four(284.834 + 0.99), &file, &probes()).unwrap().is_empty());
        assert!(judge(&all_four(284.834 - 0.99), &file, &probes()).unwrap().is_empty());
        let misses = judge(&all_four(284.834 + 1.01), &file, &probes()).unwrap();
        assert_eq!(misses.len(), 1, "{misses:?}");
        assert!(misses[0].starts_with("flop CLK rise of _16_"));

        // a swapped edge: the fall's figure on the rise
        assert_eq!(judge(&all_four(347.6), &file, &probes()).unwrap().len(), 1);
    }

    #[test]
    fn an_edge_never_measured_fails() {
        let file = SdfFile::from_text(COPY).unwrap();
        let mut measures = all_four(284.8);
        measures.retain(|m| !(m.probe == "xor" && m.edge == Edge::Fall));
        let misses = judge(&measures, &file, &probes()).unwrap();
        assert_eq!(misses, vec!["no xor fall was measured".to_string()]);
    }

    #[test]
    fn the_shifted_run_must_move_the_flop() {
        let first = all_four(284.8);
        let mut second = first.clone();
        second[0].ps += 10.99;
        second[1].ps += 9.01;
        assert!(judge_shift(&first, &second).is_empty());

        let mut unmoved = first.clone();
        unmoved[0].ps += 8.99;
        unmoved[1].ps += 11.01;
        assert_eq!(judge_shift(&first, &unmoved).len(), 2);

        // a fall never seen in the shifted run
        let rises: Vec<Measure> = second.iter().filter(|m| m.edge == Edge::Rise).cloned().collect();
        assert_eq!(judge_shift(&first, &rises), vec!["flop fall: not measured in both runs".to_string()]);
    }

    #[test]
    fn mean_and_summary_take_every_event() {
        let mut measures = all_four(284.0);
        measures.push(measure("flop", "CLK", Edge::Rise, 286.0));
        assert_eq!(mean(&measures, "flop", Edge::Rise), Some(285.0));
        let summary = summary(&measures);
        assert_eq!(summary[0], ("flop CLK fall".to_string(), 1, 347.6, 347.6));
        assert_eq!(summary[1], ("flop CLK rise".to_string(), 2, 284.0, 286.0));
    }

    #[test]
    fn the_shift_lands_on_the_flop_posedge_iopath() {
        let shifted = shift_iopath(COPY, "_16_", 0.010).unwrap();
        let file = SdfFile::from_text(&shifted).unwrap();
        assert!((sdf_ps(&file, "_16_", "CLK", Edge::Rise).unwrap() - 294.834).abs() < 1e-6);
        assert!((sdf_ps(&file, "_16_", "CLK", Edge::Fall).unwrap() - 357.564).abs() < 1e-6);
        assert!((sdf_ps(&file, "_16_", "RESET_B", Edge::Fall).unwrap() - 271.230).abs() < 1e-6);
        assert!((sdf_ps(&file, "_12_", "A", Edge::Rise).unwrap() - 85.608).abs() < 1e-6);
        assert!(shift_iopath(COPY, "_12_", 0.010).is_err());
        assert!(shift_iopath(COPY, "_99_", 0.010).is_err());
    }

    #[test]
    fn sdf_complaints_are_found() {
        let log = "SDF INFO: Loading x.sdf\nx.sdf:12: SDF ERROR: Invalid/malformed COND\nSDF WARNING: Unable to find ModPath\n";
        assert_eq!(sdf_complaints(log).len(), 2);
        assert!(sdf_complaints("SDF INFO: Loading x.sdf\n").is_empty());
    }

    #[test]
    fn probes_are_the_port_flop_and_the_first_cond_instance() {
        let netlist = Netlist::from_text(
            "module counter(clk, q);\n input clk;\n output q;\n wire d;\n wire y;\n\
             xor2_1 _12_ (.A(q), .B(clk), .X(d));\n dfrtp_4 _16_ (.CLK(clk), .D(d), .RESET_B(clk), .Q(q));\nendmodule\n",
        )
        .unwrap();
        let full = SdfFile::from_text(&COPY.replace("(IOPATH A X", "(COND B == 1'b0 (IOPATH A X").replace("(0.102681:0.102681:0.102681))\n        (IOPATH B", "(0.102681:0.102681:0.102681)))\n        (IOPATH B")).unwrap();
        assert_eq!(super::probes(&netlist, &full).unwrap(), probes());
        let error = format!("{:#}", super::probes(&netlist, &SdfFile::from_text(COPY).unwrap()).unwrap_err());
        assert!(error.contains("no instance has a COND"), "{error}");
    }
}
