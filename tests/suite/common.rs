// ---------------------------------------------------------------------------
// common.rs: OpenSTA runs shared by the tests
// ---------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

/// Runs one script of sta/ with ALCURVE_LIB set; a missing sta fails the test.
pub fn run_sta(script: &str, liberty: &Path) -> String {
    let script = Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("sta")
        .join(script);
    let output = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .env("ALCURVE_LIB", liberty)
        .output()
        .unwrap_or_else(|e| panic!("sta (OpenSTA) is not on PATH or did not start: {e}"));
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&output.stdout),
        String::from_utf8_lossy(&output.stderr)
    );
    assert!(output.status.success(), "sta failed:\n{text}");
    text
}

/// Lines `dcalc <edge> delay <x> slew <y>` printed by ecsm_dcalc.tcl.
pub fn dcalc_numbers(text: &str) -> Vec<(String, f64, f64)> {
    let mut numbers = Vec::new();
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        if let ["dcalc", edge, "delay", delay, "slew", slew] = words.as_slice() {
            let delay = delay.parse().unwrap_or_else(|_| panic!("delay in {line}"));
            let slew = slew.parse().unwrap_or_else(|_| panic!("slew in {line}"));
            numbers.push((edge.to_string(), delay, slew));
        }
    }
    numbers
}

