// ---------------------------------------------------------------------------
// time_zero.rs: written models with controls already set at time zero
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

const LIBRARY: &str = "build/lib/tt/alcurve_tt.lib";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn text_of(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

/// The models that alcurve verilog writes from the built library, once for
/// every test here.
fn written_models() -> PathBuf {
    static ONCE: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    ONCE.get_or_init(|| {
        let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("time_zero");
        let _ = std::fs::remove_dir_all(&build);
        std::fs::create_dir_all(build.join("lib/tt")).unwrap();
        std::fs::copy(root().join(LIBRARY), build.join("lib/tt/alcurve_tt.lib")).unwrap_or_else(|e| panic!("{LIBRARY}: {e} (alcurve lib writes it first)"));
        let output = Command::new(env!("CARGO_BIN_EXE_alcurve")).arg("--build").arg(&build).arg("verilog").current_dir(root()).output().expect("alcurve did not start");
        assert!(output.status.success(), "alcurve verilog failed:\n{}", text_of(&output));
        build.join("verilog")
    })
    .clone()
}

/// tests/cases/time_zero/CELL_tb.v against the written model of CELL, with
/// and without its specify block; each run must print PASS and no FAIL.
fn run_bench(cell: &str) {
    let models = written_models();
    let bench = format!("{cell}_tb");
    for (label, flags) in [("specify", &["-g2012", "-gspecify"][..]), ("plain", &["-g2012"][..])] {
        let image = models.join(format!("{bench}_{label}.vvp"));
        let _ = std::fs::remove_file(&image);
        let compile = Command::new("iverilog")
            .args(flags)
            .args(["-s", &bench, "-o"])
            .arg(&image)
            .arg(root().join("tests/cases/time_zero").join(format!("{bench}.v")))
            .arg(models.join(format!("sky130_fd_sc_hd__{cell}.v")))
            .output()
            .unwrap_or_else(|e| panic!("iverilog is not on PATH or did not start: {e}"));
        assert!(compile.status.success(), "{bench} {label}: iverilog failed:\n{}", text_of(&compile));
        let run = Command::new("vvp").arg("-n").arg(&image).output().unwrap_or_else(|e| panic!("vvp did not start: {e}"));
        let log = text_of(&run);
        assert!(run.status.success(), "{bench} {label}: vvp failed:\n{log}");
        assert!(log.lines().any(|l| l == format!("{bench}: PASS")) && !log.contains("FAIL"), "{bench} {label}:\n{log}");
    }
}

#[test]
fn dfrtp_4_cleared_from_time_zero_holds_q_low_until_its_first_edge() {
    run_bench("dfrtp_4");
}

#[test]
fn dlxtn_1_open_from_time_zero_follows_d() {
    run_bench("dlxtn_1");
}

#[test]
fn dlclkp_1_latches_gate_while_its_clock_is_low_from_time_zero() {
    run_bench("dlclkp_1");
}
