// ---------------------------------------------------------------------------
// plot_energy.rs: energy plots on hand-made CSV files
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A scratch build folder holding `case` as its datasheet CSV, or none.
fn build(name: &str, case: Option<&str>) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    std::fs::create_dir_all(folder.join("check")).unwrap();
    if let Some(case) = case {
        std::fs::copy(root().join("tests/cases/datasheet").join(case), folder.join("check/datasheet_tt.csv")).unwrap();
    }
    folder
}

/// Runs the script with the clone's .venv; a missing interpreter fails the test.
fn plot(build: &Path) -> (bool, String) {
    let python = root().join(".venv/bin/python");
    let output = Command::new(&python)
        .arg(root().join("scripts/plot_energy.py"))
        .args(["--corner", "tt", "--build"])
        .arg(build)
        .output()
        .unwrap_or_else(|e| panic!("{}: did not start ({e}); scripts/setup.sh makes it", python.display()));
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

#[test]
fn one_png_an_arc_class() {
    let folder = build("energy_plots", Some("energy_tt.csv"));
    let (passed, output) = plot(&folder);
    assert!(passed, "{output}");
    for class in ["flop", "clear", "latch-d", "latch-enable", "clock-gate", "combinational"] {
        let png = folder.join(format!("plots/energy_{class}.png"));
        assert!(png.metadata().map(|m| m.len() > 0).unwrap_or(false), "{}: not drawn\n{output}", png.display());
    }
    assert!(output.contains("plot_energy: 6 PNG files"), "{output}");
}

#[test]
fn a_missing_or_garbled_csv_fails() {
    let cases = [
        (None, "cannot read"),
        (Some("energy_bad_header.csv"), "line 1: header is not"),
        (Some("energy_short_row.csv"), "line 4: 10 fields, expected 11"),
        (Some("energy_bad_edge.csv"), "line 6: edge 'up' is not rise or fall"),
        (Some("energy_not_finite.csv"), "line 8: supply_fj 'nan' is not finite"),
        (Some("energy_unknown_class.csv"), "line 5: unknown class 'flip'"),
        (Some("energy_repeated_point.csv"), "line 4: a second row for the same edge and point"),
        (Some("energy_empty.csv"), "no rows under the header"),
    ];
    for (k, (case, expected)) in cases.into_iter().enumerate() {
        let folder = build(&format!("energy_garbled_{k}"), case);
        let (passed, output) = plot(&folder);
        assert!(!passed, "{case:?}: passed\n{output}");
        assert!(output.contains(expected), "{case:?}: expected '{expected}'\n{output}");
        assert!(!folder.join("plots/energy_flop.png").exists(), "{case:?}: drew a plot");
    }
}
