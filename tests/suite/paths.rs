// ---------------------------------------------------------------------------
// paths.rs: alcurve check paths on copies of a built counter
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn alcurve(args: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_alcurve")).current_dir(root()).args(args).output().expect("alcurve runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn copy(from: &Path, to: &Path) {
    std::fs::create_dir_all(to.parent().unwrap()).unwrap();
    std::fs::copy(from, to).unwrap_or_else(|e| panic!("{}: {e} (run make check-paths first)", from.display()));
}

/// A build folder of its own holding the written library, the mapped counter,
/// its SDF and the stored transistor-level run of `make check-paths`, which
/// the check reads again while its deck and netlist are unchanged.
fn build_copy(name: &str) -> PathBuf {
    let build = root().join("build");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("paths").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    copy(&build.join("lib/tt/alcurve_tt.lib"), &folder.join("lib/tt/alcurve_tt.lib"));
    for file in ["counter_mapped.v", "counter.sdf"] {
        copy(&build.join("counter").join(file), &folder.join("counter").join(file));
    }
    for file in ["deck.sp", "deck.log", "netlist.sp", "waves.txt", "key.txt"] {
        copy(&build.join("tt/paths").join(file), &folder.join("tt/paths").join(file));
    }
    folder
}

fn check_paths(build: &Path) -> (bool, String) {
    alcurve(&["--build", build.to_str().unwrap(), "check", "paths"])
}

#[test]
fn a_copy_of_the_run_passes_and_reads_the_stored_run() {
    let build = build_copy("clean");
    let (ok, text) = check_paths(&build);
    assert!(ok, "{text}");
    assert!(text.contains("is read again"), "{text}");
    assert!(build.join("check/paths.csv").exists());
}

#[test]
fn the_deck_loads_each_port_with_the_sdc_load() {
    let deck = std::fs::read_to_string(root().join("build/tt/paths/deck.sp")).expect("run make check-paths first");
    for bit in 0..4 {
        let line = format!("cl_q_{bit}_ n_q_{bit}_ 0 5e-15");
        assert!(deck.contains(&line), "{line} missing");
    }
    assert!(deck.contains("vvpwr vpwr 0 1.8"));
}

#[test]
fn a_flop_delay_thirty_percent_late_in_the_sdf_fails_its_paths() {
    let build = build_copy("late_flop");
    let sdf_path = build.join("counter/counter.sdf");
    let sdf = std::fs::read_to_string(&sdf_path).unwrap();
    let line = "(IOPATH (posedge CLK) Q (0.";
    let at = sdf.find("(INSTANCE _16_)").unwrap();
    let start = at + sdf[at..].find(line).unwrap();
    let end = start + sdf[start..].find('\n').unwrap();
    let late: Vec<String> = sdf[start..end]
        .split(['(', ')', ':', ' '])
        .filter_map(|w| w.parse::<f64>().ok())
        .map(|v| format!("{:.6}", v * 1.3))
        .collect();
    let iopath = format!("(IOPATH (posedge CLK) Q ({0}:{0}:{0}) ({1}:{1}:{1}))", late[0], late[3]);
    std::fs::write(&sdf_path, format!("{}{iopath}{}", &sdf[..start], &sdf[end..])).unwrap();
    let (ok, text) = check_paths(&build);
    assert!(!ok, "{text}");
    assert!(text.contains("FAIL _16_/Q rise -> q[0] rise cycle 1 (sdf)"), "{text}");
    assert!(!text.lines().any(|l| l.starts_with("FAIL") && l.contains("(dcalc)")), "{text}");
}

#[test]
fn a_garbled_or_missing_waveform_file_fails() {
    let build = build_copy("garbled");
    let waves = build.join("tt/paths/waves.txt");
    let text = std::fs::read_to_string(&waves).unwrap();
    let mut lines: Vec<&str> = text.lines().collect();
    lines[100] = " 1.0e-10 x";
    std::fs::write(&waves, lines.join("\n")).unwrap();
    let (ok, output) = check_paths(&build);
    assert!(!ok, "{output}");
    assert!(output.contains("line 101"), "{output}");
    std::fs::remove_file(&waves).unwrap();
    let (ok, output) = check_paths(&build);
    assert!(!ok, "{output}");
    assert!(output.contains("waves.txt: cannot read"), "{output}");
}

#[test]
fn a_missing_sdf_fails() {
    let build = build_copy("no_sdf");
    std::fs::remove_file(build.join("counter/counter.sdf")).unwrap();
    let (ok, output) = check_paths(&build);
    assert!(!ok, "{output}");
    assert!(output.contains("counter.sdf: missing"), "{output}");
}
