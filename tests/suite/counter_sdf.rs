// ---------------------------------------------------------------------------
// counter_sdf.rs: OpenSTA and Icarus checks on planted SDF copies
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// An empty folder of its own for each test, since the tests run in parallel.
fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("counter_sdf").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).expect("make a test folder");
    path
}

fn alcurve(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_alcurve")).current_dir(root()).args(args).output().expect("alcurve runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

/// The counter's SDF and its copy, written afresh into a test folder from the
/// built library and mapped netlist (make lib, verilog and counter first).
fn written_sdf(name: &str) -> (PathBuf, String, String) {
    let folder = folder(name);
    let sdf = folder.join("counter.sdf");
    let (ok, text) = alcurve(&["sdf", "--out", sdf.to_str().unwrap()]);
    assert!(ok, "{text}");
    let full = std::fs::read_to_string(&sdf).unwrap();
    let copy = std::fs::read_to_string(folder.join("counter_icarus.sdf")).unwrap();
    (folder, full, copy)
}

fn plant(folder: &Path, full: &str, copy: &str) -> String {
    std::fs::write(folder.join("counter.sdf"), full).unwrap();
    std::fs::write(folder.join("counter_icarus.sdf"), copy).unwrap();
    folder.join("counter.sdf").to_str().unwrap().to_string()
}

fn check_sta(folder: &Path, sdf: &str) -> (bool, String) {
    let out = folder.join("sta");
    alcurve(&["check", "sta", "--sdf", sdf, "--out", out.to_str().unwrap()])
}

fn check_icarus(folder: &Path, sdf: &str) -> (bool, String) {
    let out = folder.join("icarus");
    alcurve(&["check", "icarus", "--sdf", sdf, "--out", out.to_str().unwrap()])
}

/// The first line holding `marker`, with every number in it scaled.
fn scaled(text: &str, marker: &str, factor: f64) -> String {
    let mut done = false;
    text.lines()
        .map(|line| {
            if done || !line.contains(marker) {
                return line.to_string();
            }
            done = true;
            line.split_inclusive(['(', ':', ')'])
                .map(|part| {
                    let (value, end) = part.split_at(part.len() - 1);
                    match value.parse::<f64>() {
                        Ok(v) if value.contains('.') => format!("{:.6}{end}", v * factor),
                        _ => part.to_string(),
                    }
                })
                .collect()
        })
        .collect::<Vec<_>>()
        .join("\n")
}

#[test]
fn the_written_sdf_passes_both_checks() {
    let (folder, full, copy) = written_sdf("good");
    let sdf = plant(&folder, &full, &copy);
    let (ok, text) = check_sta(&folder, &sdf);
    assert!(ok, "{text}");
    assert!(text.contains("27 of 27 cell arcs"), "{text}");
    let (ok, text) = check_icarus(&folder, &sdf);
    assert!(ok, "{text}");
    assert!(text.contains("10 ps later"), "{text}");
}

#[test]
fn a_delay_just_inside_one_percent_passes_and_two_percent_fails() {
    let (folder, full, copy) = written_sdf("dcalc");
    let sdf = plant(&folder, &scaled(&full, "(IOPATH A Y", 1.009), &copy);
    let (ok, text) = check_sta(&folder, &sdf);
    assert!(ok, "{text}");

    let sdf = plant(&folder, &scaled(&full, "(IOPATH A Y", 1.02), &copy);
    let (ok, text) = check_sta(&folder, &sdf);
    assert!(!ok && text.contains("is past 1 %"), "{text}");
}

#[test]
fn an_iopath_left_out_is_not_annotated() {
    let (folder, full, copy) = written_sdf("left_out");
    let cut: String = full.lines().filter(|l| !l.contains("(IOPATH (negedge RESET_B)")).map(|l| format!("{l}\n")).collect();
    let sdf = plant(&folder, &cut, &copy);
    let (ok, text) = check_sta(&folder, &sdf);
    assert!(!ok && text.contains("not annotated: _1"), "{text}");
}

#[test]
fn a_cond_opensta_cannot_match_fails() {
    let (folder, full, copy) = written_sdf("cond");
    let sdf = plant(&folder, &full.replace("COND B == 1'b0", "COND !B"), &copy);
    let (ok, text) = check_sta(&folder, &sdf);
    assert!(!ok && text.contains("OpenSTA complained") && text.contains("not found"), "{text}");
}

#[test]
fn a_missing_sdf_fails() {
    let folder = folder("missing");
    let sdf = folder.join("counter.sdf");
    let (ok, text) = check_sta(&folder, sdf.to_str().unwrap());
    assert!(!ok && text.contains("cannot read"), "{text}");
    let (ok, text) = check_icarus(&folder, sdf.to_str().unwrap());
    assert!(!ok && text.contains("cannot read"), "{text}");
}

#[test]
fn icarus_refuses_a_copy_with_cond() {
    let (folder, full, _) = written_sdf("icarus_cond");
    let sdf = plant(&folder, &full, &full);
    let (ok, text) = check_icarus(&folder, &sdf);
    assert!(!ok && text.contains("a COND in the copy for Icarus"), "{text}");
}

#[test]
fn icarus_fails_on_an_instance_it_cannot_find() {
    let (folder, full, copy) = written_sdf("icarus_name");
    let sdf = plant(&folder, &full, &copy.replacen("(INSTANCE _11_)", "(INSTANCE _11x_)", 1));
    let (ok, text) = check_icarus(&folder, &sdf);
    assert!(!ok && text.contains("Icarus complained about the SDF") && text.contains("Unable to find _11x_"), "{text}");
}

#[test]
fn icarus_fails_when_the_flop_iopath_is_missing() {
    let (folder, full, copy) = written_sdf("icarus_flop");
    let cut: String = copy.lines().filter(|l| !l.contains("(IOPATH (posedge CLK) Q")).map(|l| format!("{l}\n")).collect();
    let sdf = plant(&folder, &full, &cut);
    let (ok, text) = check_icarus(&folder, &sdf);
    assert!(!ok && text.contains("0 IOPATHs from CLK"), "{text}");
}
