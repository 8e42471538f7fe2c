// ---------------------------------------------------------------------------
// sta_top.rs: alcurve check sta on a mapped design of another name
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

const NETLIST: &str = "tests/cases/sta_top/shift_pair.v";
const SDC: &str = "tests/cases/sta_top/shift_pair.sdc";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn alcurve(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_alcurve")).current_dir(root()).args(args).output().expect("alcurve runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

/// The design's SDF and its copy, written from the built library into a
/// folder of the test's own (make lib first).
fn written_sdf(name: &str) -> (PathBuf, String) {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sta_top").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    let sdf = folder.join("shift_pair.sdf").to_str().unwrap().to_string();
    let (ok, text) = alcurve(&["sdf", "--netlist", NETLIST, "--sdc", SDC, "--out", &sdf]);
    assert!(ok, "{text}");
    (folder, sdf)
}

fn check_sta(folder: &Path, sdf: &str, extra: &[&str]) -> (bool, String) {
    let out = folder.join("sta");
    let mut args = vec!["check", "sta", "--sdf", sdf, "--out", out.to_str().unwrap()];
    args.extend_from_slice(extra);
    alcurve(&args)
}

#[test]
fn the_top_module_is_taken_from_the_netlist() {
    let (folder, sdf) = written_sdf("from_netlist");
    let (ok, text) = check_sta(&folder, &sdf, &["--netlist", NETLIST, "--sdc", SDC]);
    assert!(ok, "{text}");
    assert!(text.contains("shift_pair.sdf (5 IOPATHs, 5 of 5 cell arcs)"), "{text}");

    let (ok, text) = check_sta(&folder, &sdf, &["--netlist", NETLIST, "--sdc", SDC, "--top", "shift_pair"]);
    assert!(ok, "{text}");
}

#[test]
fn a_top_the_netlist_lacks_fails() {
    let (folder, sdf) = written_sdf("wrong_top");
    let (ok, text) = check_sta(&folder, &sdf, &["--netlist", NETLIST, "--sdc", SDC, "--top", "counter"]);
    assert!(!ok && text.contains("OpenSTA") && text.contains("counter"), "{text}");
}

#[test]
fn the_sdc_given_is_the_one_read() {
    // the counter's SDC clocks a port clk, which the design lacks
    let (folder, sdf) = written_sdf("counter_sdc");
    let (ok, text) = check_sta(&folder, &sdf, &["--netlist", NETLIST]);
    assert!(!ok && text.contains("port 'clk' not found"), "{text}");
}

#[test]
fn a_netlist_that_cannot_be_read_needs_top() {
    let (folder, sdf) = written_sdf("unread");
    let netlist = folder.join("shift_pair_assign.v");
    let text = std::fs::read_to_string(root().join(NETLIST)).unwrap();
    std::fs::write(&netlist, text.replace("  wire stage;\n", "  wire stage;\n  wire spare;\n  assign spare = d;\n")).unwrap();
    let (ok, text) = check_sta(&folder, &sdf, &["--netlist", netlist.to_str().unwrap(), "--sdc", SDC]);
    assert!(!ok && text.contains("--top names it") && text.contains("'assign' is not read"), "{text}");

    let (ok, text) = check_sta(&folder, &sdf, &["--netlist", "tests/cases/sta_top/absent.v", "--sdc", SDC]);
    assert!(!ok && text.contains("absent.v: cannot read"), "{text}");
}
