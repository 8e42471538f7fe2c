// ---------------------------------------------------------------------------
// clock_gate.rs: Yosys clockgate on the written library
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// Maps tests/cases/enable_register.v through `clockgate -liberty` and asserts
/// one dlclkp_1; Yosys's exit status and log.
fn map_enable_register(liberty: &Path) -> (bool, String) {
    let design = root().join("tests/cases/enable_register.v");
    let script = format!(
        "read_verilog {}; synth -top enable_register; clockgate -liberty {}; select -assert-count 1 t:sky130_fd_sc_hd__dlclkp_1",
        design.display(),
        liberty.display()
    );
    // a short TMPDIR: scripts/counter.sh says why ABC needs one
    let output = Command::new("yosys")
        .args(["-q", "-p", &script])
        .env("TMPDIR", "/tmp")
        .output()
        .unwrap_or_else(|e| panic!("yosys is not on PATH or did not start: {e}"));
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), log)
}

fn built_library() -> (PathBuf, String) {
    let path = root().join("build/lib/tt/alcurve_tt.lib");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|e| panic!("{}: {e} (make lib writes it first)", path.display()));
    (path, text)
}

#[test]
fn one_register_with_enable_gets_one_dlclkp_1() {
    let (built, _) = built_library();
    let (passed, log) = map_enable_register(&built);
    assert!(passed, "clockgate on the written library:\n{log}");
}

/// The same library without its clock_gating_integrated_cell attribute gives
/// no clock gate, so the assert above can fail.
#[test]
fn without_the_clock_gating_attribute_no_gate_is_mapped() {
    let (_, text) = built_library();
    let stripped: String = text
        .lines()
        .filter(|line| !line.trim_start().starts_with("clock_gating_integrated_cell"))
        .map(|line| format!("{line}\n"))
        .collect();
    assert!(stripped.len() < text.len(), "the written library has no clock_gating_integrated_cell");
    let copy = Path::new(env!("CARGO_TARGET_TMPDIR")).join("no_clock_gate.lib");
    std::fs::write(&copy, stripped).expect("write Liberty");
    let (passed, log) = map_enable_register(&copy);
    assert!(!passed && log.contains("selection contains 0 elements"), "{log}");
}
