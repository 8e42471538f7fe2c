// ---------------------------------------------------------------------------
// verilog_specify.rs: specify delays of alcurve verilog against the tables
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::{Command, Output};

use alcurve::liberty::parse::{Group, numbers, parse_liberty};

// the library that alcurve lib wrote, as the other tests of the written library read it
const FIXTURE: &str = "build/lib/tt/alcurve_tt.lib";
const REFERENCE_SLEW_NS: f64 = 0.1;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn fixture_text() -> String {
    std::fs::read_to_string(root().join(FIXTURE)).unwrap_or_else(|e| panic!("{FIXTURE}: {e} (alcurve lib writes it first)"))
}

/// A build folder of its own holding `library` as the written library,
/// with a stale model and another file in its verilog folder.
fn build_folder(name: &str, library: &str) -> PathBuf {
    let build = Path::new(env!("CARGO_TARGET_TMPDIR")).join("verilog_specify").join(name);
    if build.exists() {
        std::fs::remove_dir_all(&build).unwrap();
    }
    std::fs::create_dir_all(build.join("lib/tt")).unwrap();
    std::fs::create_dir_all(build.join("verilog")).unwrap();
    std::fs::write(build.join("lib/tt/alcurve_tt.lib"), library).unwrap();
    std::fs::write(build.join("verilog/stale.v"), "module stale; endmodule\n").unwrap();
    std::fs::write(build.join("verilog/notes.txt"), "not a model\n").unwrap();
    build
}

fn run_verilog(build: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_alcurve"))
        .arg("--build")
        .arg(build)
        .arg("verilog")
        .current_dir(root())
        .output()
        .expect("alcurve did not start")
}

fn text_of(output: &Output) -> String {
    format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr))
}

fn models(build: &Path) -> Vec<String> {
    let mut names: Vec<String> = std::fs::read_dir(build.join("verilog"))
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().to_string())
        .filter(|n| n.ends_with(".v"))
        .collect();
    names.sort();
    names
}

/// The written library turned into models once for every test that reads them.
fn written_models() -> PathBuf {
    static ONCE: std::sync::OnceLock<PathBuf> = std::sync::OnceLock::new();
    ONCE.get_or_init(|| {
        let build = build_folder("fixture", &fixture_text());
        let output = run_verilog(&build);
        assert!(output.status.success(), "alcurve verilog failed:\n{}", text_of(&output));
        build
    })
    .clone()
}

// ---------------------------------------------------------------------------
// tables, read and interpolated here
// ---------------------------------------------------------------------------

fn library() -> Group {
    parse_liberty(&fixture_text()).unwrap_or_else(|e| panic!("{FIXTURE}: {e:#}"))
}

/// The one timing group of a pin on a related pin, type and when.
fn timing<'a>(library: &'a Group, cell: &str, pin: &str, related: &str, timing_type: &str, when: Option<&str>) -> &'a Group {
    let pin_group = library.cell_pin(cell, pin).unwrap();
    let found: Vec<&Group> = pin_group
        .groups("timing")
        .filter(|t| t.simple("related_pin") == Some(related) && t.simple("timing_type") == Some(timing_type) && t.simple("when") == when)
        .collect();
    assert_eq!(found.len(), 1, "{cell} {pin} from {related} {timing_type} {when:?}");
    found[0]
}

fn list(group: &Group, name: &str) -> Vec<f64> {
    numbers(&group.complex(name).unwrap_or_else(|| panic!("no {name}")).join(",")).unwrap()
}

/// The interval of `axis` holding `x`, and the share of the way across it.
fn interval(axis: &[f64], x: f64) -> (usize, f64) {
    assert!(x >= axis[0] && x <= axis[axis.len() - 1], "{x} outside {axis:?}");
    let k = (0..axis.len() - 1).find(|k| x <= axis[k + 1]).unwrap();
    (k, (x - axis[k]) / (axis[k + 1] - axis[k]))
}

/// One table of a timing group at a slew and load, linear in each axis.
fn at(timing: &Group, kind: &str, slew: f64, load: f64) -> f64 {
    let table = timing.groups(kind).next().unwrap_or_else(|| panic!("no {kind}"));
    let rows: Vec<Vec<f64>> = table.complex("values").unwrap().iter().map(|row| numbers(row).unwrap()).collect();
    let (i, u) = interval(&list(table, "index_1"), slew);
    let (j, v) = interval(&list(table, "index_2"), load);
    (1.0 - u) * (1.0 - v) * rows[i][j] + u * (1.0 - v) * rows[i + 1][j] + (1.0 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1]
}

/// Four inputs of buf_2's A, the mean of its rise and fall capacitance.
fn reference_load(library: &Group) -> f64 {
    let pin = library.cell_pin("sky130_fd_sc_hd__buf_2", "A").unwrap();
    let capacitance = |name: &str| pin.simple(name).unwrap().parse::<f64>().unwrap();
    4.0 * 0.5 * (capacitance("rise_capacitance") + capacitance("fall_capacitance"))
}

fn pair(timing: &Group, load: f64) -> (f64, f64) {
    (at(timing, "cell_rise", REFERENCE_SLEW_NS, load), at(timing, "cell_fall", REFERENCE_SLEW_NS, load))
}

fn model(build: &Path, cell: &str) -> String {
    let path = build.join("verilog").join(format!("sky130_fd_sc_hd__{cell}.v"));
    std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn assert_line(text: &str, line: &str) {
    assert!(text.lines().any(|l| l.trim() == line), "no line '{line}' in:\n{text}");
}

// ---------------------------------------------------------------------------
// tests
// ---------------------------------------------------------------------------

#[test]
fn one_model_for_every_cell_and_no_stale_one() {
    let build = written_models();
    let mut expected: Vec<String> = library().groups("cell").map(|c| format!("{}.v", c.args[0])).collect();
    expected.sort();
    assert_eq!(expected.len(), 11);
    assert_eq!(models(&build), expected);
    assert!(build.join("verilog/notes.txt").exists(), "a file that is no model was removed");
    let first = model(&build, "inv_1").lines().next().unwrap().to_string();
    assert_eq!(first, "// Generated by alcurve verilog from alcurve_tt.lib; do not edit.");
}

#[test]
fn combinational_pair_of_inv_1_and_buf_2() {
    let (library, build) = (library(), written_models());
    let load = reference_load(&library);
    let (rise, fall) = pair(timing(&library, "sky130_fd_sc_hd__inv_1", "Y", "A", "combinational", None), load);
    assert_line(&model(&build, "inv_1"), &format!("(A -=> Y) = ({rise:.6}, {fall:.6});"));
    let (rise, fall) = pair(timing(&library, "sky130_fd_sc_hd__buf_2", "X", "A", "combinational", None), load);
    assert_line(&model(&build, "buf_2"), &format!("(A +=> X) = ({rise:.6}, {fall:.6});"));
}

#[test]
fn xor2_1_when_paths_and_ifnone() {
    let (library, build) = (library(), written_models());
    let load = reference_load(&library);
    let text = model(&build, "xor2_1");
    for (related, other) in [("A", "B"), ("B", "A")] {
        let low = pair(timing(&library, "sky130_fd_sc_hd__xor2_1", "X", related, "combinational", Some(&format!("!{other}"))), load);
        let high = pair(timing(&library, "sky130_fd_sc_hd__xor2_1", "X", related, "combinational", Some(other)), load);
        assert_line(&text, &format!("if (~{other}) ({related} +=> X) = ({:.6}, {:.6});", low.0, low.1));
        assert_line(&text, &format!("if ({other}) ({related} -=> X) = ({:.6}, {:.6});", high.0, high.1));
        assert_line(&text, &format!("ifnone ({related} => X) = ({:.6}, {:.6});", low.0.max(high.0), low.1.max(high.1)));
    }
}

#[test]
fn rising_edge_pairs_of_dfrtp_4_and_dfxbp_2() {
    let (library, build) = (library(), written_models());
    let load = reference_load(&library);
    let (rise, fall) = pair(timing(&library, "sky130_fd_sc_hd__dfrtp_4", "Q", "CLK", "rising_edge", None), load);
    assert_line(&model(&build, "dfrtp_4"), &format!("(posedge CLK => (Q +: D)) = ({rise:.6}, {fall:.6});"));
    let (rise, fall) = pair(timing(&library, "sky130_fd_sc_hd__dfxbp_2", "Q_N", "CLK", "rising_edge", None), load);
    assert_line(&model(&build, "dfxbp_2"), &format!("(posedge CLK => (Q_N -: D)) = ({rise:.6}, {fall:.6});"));
}

#[test]
fn falling_edge_pair_of_dlxtn_1() {
    let (library, build) = (library(), written_models());
    let (rise, fall) = pair(timing(&library, "sky130_fd_sc_hd__dlxtn_1", "Q", "GATE_N", "falling_edge", None), reference_load(&library));
    assert_line(&model(&build, "dlxtn_1"), &format!("(negedge GATE_N => (Q +: D)) = ({rise:.6}, {fall:.6});"));
}

#[test]
fn clear_of_dfrtp_4_carries_its_fall_alone() {
    let (library, build) = (library(), written_models());
    let clear = timing(&library, "sky130_fd_sc_hd__dfrtp_4", "Q", "RESET_B", "clear", None);
    assert!(clear.groups("cell_rise").next().is_none(), "the clear arc holds a cell_rise");
    let fall = at(clear, "cell_fall", REFERENCE_SLEW_NS, reference_load(&library));
    assert_line(&model(&build, "dfrtp_4"), &format!("(negedge RESET_B => (Q +: RESET_B)) = ({fall:.6});"));
}

#[test]
fn models_compile_and_count_in_the_counter_testbench() {
    let build = written_models();
    let folder = build.join("counter");
    std::fs::create_dir_all(&folder).unwrap();

    // the RTL goes in renamed, as scripts/counter.sh does it
    let design = std::fs::read_to_string(root().join("tests/cases/counter.v")).unwrap();
    let renamed = design.replacen("module counter (", "module counter_rtl (", 1);
    assert_ne!(renamed, design, "tests/cases/counter.v: no module counter to rename");
    std::fs::write(folder.join("counter_rtl.v"), renamed).unwrap();

    let image = folder.join("counter_tb.vvp");
    let compile = Command::new("iverilog")
        .args(["-g2012", "-gspecify", "-s", "counter_tb", "-o"])
        .arg(&image)
        .args(models(&build).iter().map(|m| build.join("verilog").join(m)))
        .arg(root().join("tests/cases/counter/good.v"))
        .arg(folder.join("counter_rtl.v"))
        .arg(root().join("tests/cases/counter_tb.v"))
        .output()
        .unwrap_or_else(|e| panic!("iverilog is not on PATH or did not start: {e}"));
    assert!(compile.status.success(), "iverilog failed:\n{}", text_of(&compile));
    let run = Command::new("vvp").arg("-n").arg(&image).output().unwrap_or_else(|e| panic!("vvp did not start: {e}"));
    let log = text_of(&run);
    assert!(run.status.success() && log.lines().any(|l| l == "counter_tb: PASS"), "counter_tb:\n{log}");
}

#[test]
fn a_garbled_library_fails_and_leaves_no_model() {
    // the first table of the file is an internal_power table, which the writer does not read
    let garbled = fixture_text().replacen("values (\"", "values (\"x", 1);
    let build = build_folder("garbled", &garbled);
    let output = run_verilog(&build);
    let text = text_of(&output);
    assert!(!output.status.success(), "a garbled library passed:\n{text}");
    assert!(text.contains("alcurve_tt.lib: line ") && text.contains("values: not a number: 'x"), "{text}");
    assert!(models(&build).is_empty(), "models left: {:?}", models(&build));
}

#[test]
fn a_missing_library_fails() {
    let build = build_folder("missing", "");
    std::fs::remove_file(build.join("lib/tt/alcurve_tt.lib")).unwrap();
    let output = run_verilog(&build);
    let text = text_of(&output);
    assert!(!output.status.success() && text.contains("alcurve_tt.lib: cannot read"), "{text}");
    assert!(models(&build).is_empty());
}

#[test]
fn an_untranslatable_group_fails_naming_its_cell() {
    // a preset beside dfrtp_4's clear, with no clear_preset_var to settle both
    let text = fixture_text();
    let both = text.replacen("            clear : \"!RESET_B\";\n", "            clear : \"!RESET_B\";\n            preset : \"!D\";\n", 1);
    assert_ne!(both, text, "no clear in the fixture");
    let build = build_folder("untranslatable", &both);
    let output = run_verilog(&build);
    let text = text_of(&output);
    assert!(!output.status.success(), "{text}");
    assert!(text.contains("sky130_fd_sc_hd__dfrtp_4 ff: clear and preset together without clear_preset_var1 and clear_preset_var2"), "{text}");
    assert!(text.contains("1 of 11 cells cannot be written"), "{text}");
    assert!(models(&build).is_empty(), "models left: {:?}", models(&build));
}
