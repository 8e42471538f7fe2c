// ---------------------------------------------------------------------------
// extract.rs: Magic extraction of each cell's layout
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

use anyhow::{Context, Result, bail};

use crate::kit::{self, Kit, Subcircuit};
use crate::simulation::ngspice::device_count;

pub const SCRIPT: &str = "extract/extract.tcl";

/// Extracted netlists: BUILD/extracted/CELL.spice
pub fn folder(build: &Path) -> PathBuf {
    build.join("extracted")
}

/// Magic's .ext files, raw netlists and logs.
pub fn work_folder(build: &Path) -> PathBuf {
    folder(build).join("ext")
}

pub fn netlist_path(build: &Path, cell: &str) -> PathBuf {
    folder(build).join(format!("{cell}.spice"))
}

/// One cell as written, against the kit's subcircuit.
#[derive(Debug, Clone, PartialEq)]
pub struct Extraction {
    pub cell: String,
    pub seconds: f64,
    pub ports: usize,
    pub devices: usize,
    pub capacitors: usize,
}

// ---------------------------------------------------------------------------
// Magic
// ---------------------------------------------------------------------------

/// Runs the script on one cell's layout in `work` and returns Magic's raw
/// netlist. Its output is kept as work/CELL.log.
pub fn run_magic(kit: &Kit, script: &Path, cell: &str, work: &Path) -> Result<String> {
    let layout = kit.layout(cell);
    if !layout.is_file() {
        bail!("{cell}: no layout {}", layout.display());
    }
    if !script.is_file() {
        bail!("{}: no such Magic script", script.display());
    }
    std::fs::create_dir_all(work).with_context(|| format!("{}: cannot make", work.display()))?;
    let work = std::path::absolute(work).with_context(|| format!("{}: no absolute path", work.display()))?;
    let script = std::path::absolute(script).with_context(|| format!("{}: no absolute path", script.display()))?;

    // a netlist of an earlier run must not stand in for one Magic did not write
    let raw = work.join(format!("{cell}.spice"));
    if raw.exists() {
        std::fs::remove_file(&raw).with_context(|| format!("{}: cannot remove", raw.display()))?;
    }

    let pdk_root = kit.root.parent().unwrap_or(Path::new("/"));
    let output = Command::new("magic")
        .args(["-dnull", "-noconsole", "-rcfile"])
        .arg(kit.magicrc())
        .arg(&script)
        .current_dir(&work)
        .env("PDK_ROOT", pdk_root)
        .env("ALCURVE_CELL", cell)
        .env("ALCURVE_LAYOUT", &layout)
        .env("ALCURVE_EXT", &work)
        .env("ALCURVE_NETLIST", &raw)
        .stdin(Stdio::null())
        .output()
        .context("cannot start magic")?;
    let stdout = String::from_utf8_lossy(&output.stdout);
    let stderr = String::from_utf8_lossy(&output.stderr);
    let log = work.join(format!("{cell}.log"));
    std::fs::write(&log, format!("{stdout}{stderr}")).with_context(|| format!("{}: cannot write", log.display()))?;

    if !output.status.success() {
        bail!("{cell}: magic exited with {}: {}", output.status, stderr.trim());
    }
    let errors = magic_errors(&stdout, &stderr);
    if !errors.is_empty() {
        bail!("{cell}: magic reported {}", errors.join(" | "));
    }
    std::fs::read_to_string(&raw).with_context(|| format!("{cell}: magic wrote no netlist {}", raw.display()))
}

/// Lines of Magic's output that mean a failed extraction. Magic writes its
/// errors and warnings to stderr, and a clean run of the kit's cells writes
/// nothing there, so every stderr line counts.
pub fn magic_errors(stdout: &str, stderr: &str) -> Vec<String> {
    let mut errors: Vec<String> = stderr.lines().map(str::trim).filter(|line| !line.is_empty()).map(str::to_string).collect();
    for line in stdout.lines().map(str::trim) {
        let lower = line.to_ascii_lowercase();
        if lower.starts_with("error") || lower.starts_with("creating new cell") {
            errors.push(line.to_string());
        }
    }
    errors
}

// ---------------------------------------------------------------------------
// capacitor order
// ---------------------------------------------------------------------------

fn is_capacitor(line: &str) -> bool {
    matches!(line.trim_start().chars().next(), Some('C' | 'c'))
}

fn capacitance(value: &str) -> Option<f64> {
    let digits = value.strip_suffix(['f', 'p', 'n', 'u', 'm', 'a']).unwrap_or(value);
    digits.parse::<f64>().ok().filter(|v| v.is_finite() && *v >= 0.0)
}

/// The netlist with its capacitors sorted by their two nets, each pair taken
/// in sorted order, then by the value's text, and renumbered C0, C1, ... in
/// one block where the first stood. Magic numbers and orders them anew on
/// every run, and the netlist's hash keys the results taken on it.
pub fn canonical(text: &str, origin: &str) -> Result<String> {
    let mut lines: Vec<String> = Vec::new();
    let mut block = None;
    let mut capacitors = Vec::new();
    for line in text.lines() {
        if !is_capacitor(line) {
            lines.push(line.to_string());
            continue;
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        let [_, first, second, value] = words.as_slice() else {
            bail!("{origin}: capacitor line '{line}' is not NAME NET NET VALUE");
        };
        if capacitance(value).is_none() {
            bail!("{origin}: capacitor line '{line}' has no capacitance");
        }
        let pair = if first <= second { (*first, *second) } else { (*second, *first) };
        capacitors.push((pair.0, pair.1, *value));
        block.get_or_insert(lines.len());
    }

    capacitors.sort();
    let sorted = capacitors.iter().enumerate().map(|(k, (low, high, value))| format!("C{k} {low} {high} {value}"));
    if let Some(at) = block {
        lines.splice(at..at, sorted);
    }
    Ok(lines.join("\n") + "\n")
}

// ---------------------------------------------------------------------------
// check against the kit
// ---------------------------------------------------------------------------

/// Device and capacitor counts of an extracted netlist whose subcircuit has
/// the kit's ports in the kit's order and as many devices, with at least one
/// capacitor; anything else refuses it, naming the cell.
pub fn check(cell: &str, netlist: &str, kit: &Subcircuit) -> Result<(usize, usize)> {
    let extracted = kit::subcircuit(netlist, cell, &format!("{cell}: extracted netlist"))?;
    if extracted.ports != kit.ports {
        bail!("{cell}: extracted ports {} differ from the kit's {}", extracted.ports.join(" "), kit.ports.join(" "));
    }

    let devices = device_count(&extracted.text);
    let expected = device_count(&kit.text);
    if devices != expected {
        bail!("{cell}: {devices} extracted devices, the kit's subcircuit has {expected}");
    }

    let capacitors = extracted.text.lines().filter(|line| is_capacitor(line)).count();
    if capacitors == 0 {
        bail!("{cell}: the extracted netlist holds no capacitor");
    }
    Ok((devices, capacitors))
}

// ---------------------------------------------------------------------------
// the command
// ---------------------------------------------------------------------------

/// Extracts, orders and checks one cell, and writes BUILD/extracted/CELL.spice
/// only when it passes.
pub fn extract_cell(kit: &Kit, script: &Path, build: &Path, cell: &str, kit_spice: &str) -> Result<Extraction> {
    let target = netlist_path(build, cell);
    if target.exists() {
        std::fs::remove_file(&target).with_context(|| format!("{}: cannot remove", target.display()))?;
    }

    let start = Instant::now();
    let reference = kit::subcircuit(kit_spice, cell, &kit.spice().display().to_string())?;
    let raw = run_magic(kit, script, cell, &work_folder(build))?;
    let text = canonical(&raw, cell)?;
    let (devices, capacitors) = check(cell, &text, &reference)?;
    let seconds = start.elapsed().as_secs_f64();

    std::fs::write(&target, &text).with_context(|| format!("{}: cannot write", target.display()))?;
    Ok(Extraction { cell: cell.to_string(), seconds, ports: reference.ports.len(), devices, capacitors })
}

pub fn command(kit: &Kit, script: &Path, build: &Path, cells: &[&str]) -> Result<()> {
    let kit_spice = kit::read(&kit.spice())?;
    let mut refused = Vec::new();
    println!("{:<28} {:>7}  {:>5}  {:>7}  {:>10}", "cell", "time s", "ports", "devices", "capacitors");
    for cell in cells {
        match extract_cell(kit, script, build, cell, &kit_spice) {
            Ok(done) => println!(
                "{:<28} {:>7.2}  {:>5}  {:>7}  {:>10}",
                done.cell, done.seconds, done.ports, done.devices, done.capacitors
            ),
            Err(error) => {
                println!("{cell}: refused, {error:#}");
                refused.push(cell.to_string());
            }
        }
    }
    if !refused.is_empty() {
        bail!("alcurve extract: {} of {} cells refused: {}", refused.len(), cells.len(), refused.join(", "));
    }
    println!("alcurve extract: {} cells into {}, ports and devices as the kit's", cells.len(), folder(build).display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__inv_1";
    const MAGIC: &str = include_str!("../tests/cases/extract/inv_1_magic.spice");
    const KIT: &str = include_str!("../tests/cases/extract/inv_1_kit.spice");

    fn reference() -> Subcircuit {
        kit::subcircuit(KIT, CELL, "kit").unwrap()
    }

    fn message(result: Result<(usize, usize)>) -> String {
        format!("{:#}", result.expect_err("the netlist must be refused"))
    }

    #[test]
    fn capacitors_sorted_by_net_pair_and_renumbered() {
        let text = canonical(MAGIC, CELL).unwrap();
        let capacitors: Vec<&str> = text.lines().filter(|line| line.starts_with('C')).collect();
        assert_eq!(capacitors.len(), 15);
        assert_eq!(capacitors[0], "C0 A VGND 0.04768f");
        assert_eq!(capacitors[1], "C1 A VNB 0.13301f");
        assert_eq!(capacitors[14], "C14 VPWR Y 0.12759f");
        assert!(text.starts_with("* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext"));
        assert!(text.ends_with("C14 VPWR Y 0.12759f\n.ends\n\n"));
        let devices = text.find("\nX1 ").unwrap();
        assert!(devices < text.find("\nC0 ").unwrap());
    }

    #[test]
    fn order_and_numbering_of_magic_do_not_matter() {
        let mut lines: Vec<&str> = MAGIC.lines().collect();
        let first = lines.iter().position(|line| line.starts_with('C')).unwrap();
        let last = lines.iter().rposition(|line| line.starts_with('C')).unwrap();
        lines[first..=last].reverse();
        let reversed = lines.join("\n") + "\n";
        let swapped = MAGIC.replace("C5 Y A 0.0476f", "C9 A Y 0.0476f").replace("C9 VGND A 0.04768f", "C5 A VGND 0.04768f");
        let expected = canonical(MAGIC, CELL).unwrap();
        assert_eq!(canonical(&reversed, CELL).unwrap(), expected);
        assert_eq!(canonical(&swapped, CELL).unwrap(), expected);
        assert_eq!(canonical(&expected, CELL).unwrap(), expected);
    }

    #[test]
    fn a_shared_net_pair_is_ordered_by_value_text_either_way() {
        let ahead = ".subckt c A Y\nX0 Y A n\nC0 Y A 0.2f\nC1 A Y 0.1f\n.ends\n";
        let behind = ".subckt c A Y\nX0 Y A n\nC0 A Y 0.1f\nC1 Y A 0.2f\n.ends\n";
        let expected = ".subckt c A Y\nX0 Y A n\nC0 A Y 0.1f\nC1 A Y 0.2f\n.ends\n";
        assert_eq!(canonical(ahead, "c").unwrap(), expected);
        assert_eq!(canonical(behind, "c").unwrap(), expected);
    }

    #[test]
    fn values_are_kept_as_magic_wrote_them() {
        let text = ".subckt c A Y\nC0 Y A 0\nC1 A Y 1.50000f\n.ends\n";
        assert_eq!(canonical(text, "c").unwrap(), ".subckt c A Y\nC0 A Y 0\nC1 A Y 1.50000f\n.ends\n");
    }

    #[test]
    fn garbled_capacitor_lines_fail() {
        for line in ["C0 A Y", "C0 A Y 0.1f extra", "C0 A Y x", "C0 A Y -0.1f", "C0 A Y 0.1fF"] {
            let text = format!(".subckt c A Y\n{line}\n.ends\n");
            let error = canonical(&text, "c").expect_err(line);
            assert!(format!("{error:#}").contains(line), "{error:#}");
        }
    }

    #[test]
    fn the_extraction_of_the_kit_cell_passes() {
        let text = canonical(MAGIC, CELL).unwrap();
        assert_eq!(check(CELL, &text, &reference()).unwrap(), (2, 15));
    }

    #[test]
    fn ports_in_another_order_are_refused() {
        let text = MAGIC.replace(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y", ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB Y VPWR");
        let error = message(check(CELL, &text, &reference()));
        assert!(error.contains(CELL) && error.contains("ports"), "{error}");
    }

    #[test]
    fn a_port_fewer_is_refused() {
        let text = MAGIC.replace(" VPWR Y\n", " VPWR\n");
        let error = message(check(CELL, &text, &reference()));
        assert!(error.contains(CELL) && error.contains("ports"), "{error}");
    }

    #[test]
    fn a_device_fewer_or_more_is_refused() {
        let fewer: String = MAGIC.lines().filter(|line| !line.starts_with("X1 ")).map(|line| format!("{line}\n")).collect();
        let error = message(check(CELL, &fewer, &reference()));
        assert!(error.contains(CELL) && error.contains("1 extracted devices") && error.contains("has 2"), "{error}");

        let more = MAGIC.replace("C0 ", "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 ");
        let error = message(check(CELL, &more, &reference()));
        assert!(error.contains(CELL) && error.contains("3 extracted devices"), "{error}");
    }

    #[test]
    fn a_netlist_without_capacitors_is_refused() {
        let text: String = MAGIC.lines().filter(|line| !line.starts_with('C')).map(|line| format!("{line}\n")).collect();
        let error = message(check(CELL, &text, &reference()));
        assert!(error.contains(CELL) && error.contains("no capacitor"), "{error}");
    }

    #[test]
    fn a_netlist_of_another_cell_or_none_is_refused() {
        let other = MAGIC.replace("sky130_fd_sc_hd__inv_1 A", "sky130_fd_sc_hd__inv_2 A");
        assert!(message(check(CELL, &other, &reference())).contains(CELL));
        assert!(message(check(CELL, "", &reference())).contains(CELL));
    }

    #[test]
    fn magic_errors_from_either_stream() {
        let clean = "Loading \"extract.tcl\" from command line.\nExtracting c into /x/c.ext:\nexttospice finished.\n";
        assert!(magic_errors(clean, "").is_empty());
        assert!(magic_errors(clean, "\n  \n").is_empty());
        assert_eq!(magic_errors(clean, "File /x/c couldn't be read\n"), ["File /x/c couldn't be read"]);
        assert_eq!(magic_errors("Creating new cell\n", ""), ["Creating new cell"]);
        assert_eq!(magic_errors("Error parsing \"x.tcl\"\n", ""), ["Error parsing \"x.tcl\""]);
    }

    #[test]
    fn a_missing_layout_fails_before_magic_naming_its_path() {
        let root = std::env::temp_dir().join(format!("alcurve-extract-{}", std::process::id())).join("sky130A");
        let kit = Kit { root: root.clone() };
        let work = root.parent().unwrap().join("work");
        let error = run_magic(&kit, Path::new(SCRIPT), CELL, &work).expect_err("no layout");
        assert!(format!("{error:#}").contains(&kit.layout(CELL).display().to_string()), "{error:#}");
        assert!(!work.exists());
    }
}
