// ---------------------------------------------------------------------------
// counter.rs: the counter mapped, checked and simulated
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

const LOGIC_CELLS: [&str; 5] = ["inv_1", "nand2_1", "nor2_1", "xor2_1", "buf_2"];

// patches of good.v and the check's message on each
const PLANTED: [(&str, &str); 8] = [
    ("leftover_and",      "no internal cell"),
    ("foreign_cell",      "is not part of the design"),
    ("wrong_pin",         "does not have a port named 'Z'"),
    ("own_cell",          "the netlist holds the counter alone"),
    ("no_clock_gate",     "contains 0 elements instead of the asserted 1"),
    ("two_clock_gates",   "contains 2 elements instead of the asserted 1"),
    ("three_reset_flops", "contains 3 elements instead of the asserted 4"),
    ("five_reset_flops",  "contains 5 elements instead of the asserted 4"),
];

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn cases() -> PathBuf {
    root().join("tests/cases/counter")
}

/// An empty folder of its own for each test, since the tests run in parallel.
fn folder(name: &str) -> PathBuf {
    let path = Path::new(env!("CARGO_TARGET_TMPDIR")).join("counter").join(name);
    let _ = std::fs::remove_dir_all(&path);
    std::fs::create_dir_all(&path).expect("make a test folder");
    path
}

/// scripts/counter.sh with the arguments; its exit status and output.
fn counter(args: &[&Path]) -> (bool, String) {
    let output = Command::new("bash")
        .arg(root().join("scripts/counter.sh"))
        .args(args)
        .output()
        .expect("bash runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

fn built_library() -> (PathBuf, String) {
    let path = root().join("build/lib/tt/alcurve_tt.lib");
    let text = std::fs::read_to_string(&path)
        .unwrap_or_else(|e| panic!("{}: {e} (make lib writes it first)", path.display()));
    (path, text)
}

/// The library without the named cells, each of which must be found once.
fn without_cells(text: &str, cells: &[&str]) -> String {
    let mut kept = String::new();
    let mut found = Vec::new();
    let mut depth = 0i64;
    for line in text.lines() {
        if depth == 0 {
            let named = cells.iter().find(|cell| {
                line.trim_start().starts_with(&format!("cell (\"sky130_fd_sc_hd__{cell}\")"))
            });
            if let Some(cell) = named {
                found.push(*cell);
            } else {
                kept.push_str(line);
                kept.push('\n');
                continue;
            }
        }
        depth += line.matches('{').count() as i64 - line.matches('}').count() as i64;
    }
    assert_eq!(depth, 0, "unbalanced braces after a stripped cell");
    for cell in cells {
        assert_eq!(found.iter().filter(|name| *name == cell).count(), 1, "{cell} in the written library");
    }
    kept
}

fn write_copy(folder: &Path, name: &str, text: &str) -> PathBuf {
    let path = folder.join(name);
    std::fs::write(&path, text).expect("write a copy");
    path
}

/// The original written to FOLDER/NAME.v with the patch applied, or why it
/// was refused.
fn patched(original: &str, patch: &Path, folder: &Path, name: &str) -> Result<PathBuf, String> {
    let copy = write_copy(folder, &format!("{name}.v"), original);

    // Fuzz is off so that a hunk whose context has changed in good.v is
    // refused. --forward stops --batch from applying a reversed-looking patch
    // in reverse.
    let output = Command::new("patch")
        .args(["--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch", "--reject-file=-"])
        .arg(&copy)
        .arg(patch)
        .output()
        .unwrap_or_else(|e| panic!("patch is not on PATH or did not start: {e}"));
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    if !output.status.success() {
        return Err(format!("{} does not apply to good.v:\n{text}", patch.display()));
    }

    let result = std::fs::read_to_string(&copy).expect("read the patched copy");
    if result == original {
        return Err(format!("{} leaves good.v unchanged", patch.display()));
    }
    Ok(copy)
}

/// good.v with tests/cases/counter/CASE.patch applied, in the folder.
fn planted(case: &str, folder: &Path) -> PathBuf {
    let good = std::fs::read_to_string(cases().join("good.v")).expect("good.v");
    patched(&good, &cases().join(format!("{case}.patch")), folder, case).unwrap_or_else(|e| panic!("{e}"))
}

fn instances(netlist: &str, cell: &str) -> usize {
    netlist.lines().filter(|line| line.trim_start().starts_with(&format!("sky130_fd_sc_hd__{cell} "))).count()
}

/// The mismatch count of the testbench's summary line.
fn mismatches(text: &str) -> usize {
    let line = text
        .lines()
        .find(|line| line.starts_with("counter_tb: ") && line.contains(" mismatches"))
        .unwrap_or_else(|| panic!("no summary line:\n{text}"));
    let words: Vec<&str> = line.split_whitespace().collect();
    let at = words.iter().position(|word| *word == "mismatches,").expect("mismatch count");
    words[at - 1].parse().expect("mismatch count")
}

// ---------------------------------------------------------------------------
// mapping on the written library
// ---------------------------------------------------------------------------

#[test]
fn the_counter_maps_onto_the_written_library_and_matches_its_rtl() {
    let (library, _) = built_library();
    let out = folder("built");
    let (passed, text) = counter(&[Path::new("all"), &library, &out]);
    assert!(passed, "{text}");
    assert!(text.contains("counter_tb: 64 of 64 cycles compared, 0 mismatches"), "{text}");
    let netlist = std::fs::read_to_string(out.join("counter_mapped.v")).expect("mapped netlist");
    assert_eq!(instances(&netlist, "dlclkp_1"), 1, "{netlist}");
    assert_eq!(instances(&netlist, "dfrtp_4"), 4, "{netlist}");
    let logic: usize = LOGIC_CELLS.iter().map(|cell| instances(&netlist, cell)).sum();
    assert!(logic > 0, "no logic cell in the netlist:\n{netlist}");
    assert!(out.join("counter_stat.txt").is_file());
}

/// ABC builds each XOR of the other gates where xor2_1 is missing, so the
/// mapping still passes.
#[test]
fn without_xor2_1_the_xors_are_built_of_other_gates() {
    let (_, text) = built_library();
    let out = folder("no_xor2_1");
    let library = write_copy(&out, "no_xor2_1.lib", &without_cells(&text, &["xor2_1"]));
    let (passed, log) = counter(&[Path::new("all"), &library, &out]);
    assert!(passed, "{log}");
    let netlist = std::fs::read_to_string(out.join("counter_mapped.v")).expect("mapped netlist");
    assert_eq!(instances(&netlist, "xor2_1"), 0, "{netlist}");
}

#[test]
fn buf_2_alone_fails_the_mapping() {
    let (_, text) = built_library();
    let out = folder("buf_2_alone");
    let library = write_copy(&out, "buf_2_alone.lib", &without_cells(&text, &LOGIC_CELLS[..4]));
    let (passed, log) = counter(&[Path::new("map"), &library, &out]);
    assert!(!passed && log.contains("mapping onto") && log.contains("failed"), "{log}");
    assert!(!out.join("counter_mapped.v").exists(), "a failed mapping left a netlist");
}

#[test]
fn no_logic_cell_fails_the_mapping() {
    let (_, text) = built_library();
    let out = folder("no_logic");
    let library = write_copy(&out, "no_logic.lib", &without_cells(&text, &LOGIC_CELLS));
    let (passed, log) = counter(&[Path::new("map"), &library, &out]);
    assert!(!passed && log.contains("mapping onto") && log.contains("failed"), "{log}");
    assert!(!out.join("counter_mapped.v").exists(), "a failed mapping left a netlist");
}

/// buf_2 alone copied over the full library with an mtime an hour older, as
/// cp -p does, must not be mapped from the cache that the first run left.
#[test]
fn an_older_library_in_the_same_place_is_read_afresh() {
    let (_, text) = built_library();
    let out = folder("older_copy");
    let library = write_copy(&out, "library.lib", &text);
    let (passed, log) = counter(&[Path::new("map"), &library, &out]);
    assert!(passed, "{log}");

    write_copy(&out, "library.lib", &without_cells(&text, &LOGIC_CELLS[..4]));
    let hour_ago = std::time::SystemTime::now() - std::time::Duration::from_secs(3600);
    std::fs::File::options()
        .write(true)
        .open(&library)
        .and_then(|file| file.set_modified(hour_ago))
        .expect("set the mtime");
    let (passed, log) = counter(&[Path::new("map"), &library, &out]);
    assert!(!passed && log.contains("mapping onto") && log.contains("failed"), "{log}");
}

/// Without TERM, ABC on a pipe drops the start of an echoed line past about
/// 60 columns and Yosys waits for ever; the script's own short folder under
/// /tmp keeps the echo short whatever TMPDIR and output folder it is given.
/// `timeout` turns a hang into a failure of this test.
#[test]
fn a_long_tmpdir_without_term_still_maps() {
    let (built, _) = built_library();
    let out = folder("a_folder_name_long_enough_to_push_an_echoed_abc_command_past_sixty_columns");
    let output = Command::new("timeout")
        .args(["600", "bash"])
        .arg(root().join("scripts/counter.sh"))
        .args([Path::new("map"), &built, &out])
        .env_remove("TERM")
        .env_remove("COLUMNS")
        .env("TMPDIR", &out)
        .output()
        .expect("timeout runs");
    let log = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "status {:?} (124 is the time-out)\n{log}", output.status.code());
}

/// The netlist of an earlier run must not outlive a failed one.
#[test]
fn a_missing_library_fails() {
    let out = folder("missing_library");
    let earlier = write_copy(&out, "counter_mapped.v", "module counter; endmodule\n");
    let (passed, log) = counter(&[Path::new("all"), &out.join("no_such.lib"), &out]);
    assert!(!passed && log.contains("is missing"), "{log}");
    assert!(!earlier.exists(), "the earlier netlist is still there");
}

#[test]
fn a_cut_library_fails() {
    let (_, text) = built_library();
    let out = folder("cut_library");
    let library = write_copy(&out, "cut.lib", &text[..text.len() / 2]);
    let (passed, log) = counter(&[Path::new("map"), &library, &out]);
    assert!(!passed && log.contains("mapping onto") && log.contains("failed"), "{log}");
}

// ---------------------------------------------------------------------------
// the check on the netlists of tests/cases/counter
// ---------------------------------------------------------------------------

#[test]
fn good_v_passes_the_check_and_the_testbench() {
    let (library, _) = built_library();
    let out = folder("good");
    let netlist = cases().join("good.v");
    let (passed, log) = counter(&[Path::new("check"), &library, &netlist, &out]);
    assert!(passed, "{log}");
    let (passed, log) = counter(&[Path::new("simulate"), &netlist, &out]);
    assert!(passed && log.contains("counter_tb: PASS"), "{log}");
}

#[test]
fn planted_netlists_fail_the_check() {
    let (library, _) = built_library();
    for (case, message) in PLANTED {
        let out = folder(&format!("check_{case}"));
        let netlist = planted(case, &out);
        let (passed, log) = counter(&[Path::new("check"), &library, &netlist, &out]);
        assert!(!passed && log.contains(message), "{case}: {log}");
    }
}

/// Every patch in tests/cases/counter must open with its test-bug note,
/// apply to the good.v of today and be run by the check above.
#[test]
fn every_planted_patch_applies_to_good_v() {
    let good = std::fs::read_to_string(cases().join("good.v")).expect("good.v");
    let out = folder("patches");
    let mut found: Vec<String> = std::fs::read_dir(cases())
        .expect("list tests/cases/counter")
        .map(|entry| entry.expect("list tests/cases/counter").path())
        .filter(|path| path.extension().is_some_and(|ext| ext == "patch"))
        .map(|path| path.file_stem().expect("patch name").to_string_lossy().into_owned())
        .collect();
    found.sort();
    assert!(!found.is_empty(), "no patch in {}", cases().display());

    let mut problems = Vec::new();
    for name in &found {
        let path = cases().join(format!("{name}.patch"));
        let text = std::fs::read_to_string(&path).expect("read a patch");
        let note = text.split("\n--- a/good.v\n").next().unwrap_or("");
        if !text.starts_with("Deliberate test bug: ") || note.len() == text.len() || !note.ends_with('\n') {
            problems.push(format!("{name}.patch does not open with its test-bug note and a blank line"));
        }
        if let Err(reason) = patched(&good, &path, &out, name) {
            problems.push(reason);
        }
        if !PLANTED.iter().any(|(case, _)| case == name) {
            problems.push(format!("{name}.patch is not run by planted_netlists_fail_the_check"));
        }
    }
    for (case, _) in PLANTED {
        if !found.iter().any(|name| name == case) {
            problems.push(format!("{case}.patch is missing"));
        }
    }
    assert!(problems.is_empty(), "{}", problems.join("\n"));
}

/// The last context line of wrong_pin.patch's second hunk is edited for the
/// stale case, which patch would take at its default fuzz.
#[test]
fn a_stale_or_garbled_patch_is_refused() {
    let good = std::fs::read_to_string(cases().join("good.v")).expect("good.v");
    let patch = cases().join("wrong_pin.patch");
    let out = folder("refused_patches");

    let stale_line = "sky130_fd_sc_hd__inv_1   carry1_inv   (";
    assert_eq!(good.matches(stale_line).count(), 1, "good.v has moved on");
    let stale = good.replacen(stale_line, "sky130_fd_sc_hd__inv_1   carry1_inv  (", 1);
    let refused = patched(&stale, &patch, &out, "stale").expect_err("a stale context was applied");
    assert!(refused.contains("wrong_pin.patch does not apply") && refused.contains("FAILED"), "{refused}");

    let once = planted("wrong_pin", &out);
    let applied = std::fs::read_to_string(&once).expect("patched copy");
    let refused = patched(&applied, &patch, &out, "twice").expect_err("a patch was applied twice");
    assert!(refused.contains("does not apply"), "{refused}");

    let text = std::fs::read_to_string(&patch).expect("read a patch");
    let note = write_copy(&out, "note_only.patch", text.split("\n--- a/good.v\n").next().unwrap());
    let refused = patched(&good, &note, &out, "note_only").expect_err("a patch without a diff was applied");
    assert!(refused.contains("does not apply"), "{refused}");

    let refused = patched(&good, &out.join("no_such.patch"), &out, "missing").expect_err("a missing patch was applied");
    assert!(refused.contains("does not apply"), "{refused}");

    let first = good.lines().next().expect("first line of good.v");
    let same = write_copy(&out, "same.patch", &format!("--- a/good.v\n+++ b/good.v\n@@ -1 +1 @@\n-{first}\n+{first}\n"));
    let refused = patched(&good, &same, &out, "same").expect_err("a patch that changes nothing passed");
    assert!(refused.contains("leaves good.v unchanged"), "{refused}");
}

#[test]
fn a_missing_netlist_fails_the_check() {
    let (library, _) = built_library();
    let out = folder("check_missing");
    let (passed, log) = counter(&[Path::new("check"), &library, &out.join("no_such.v"), &out]);
    assert!(!passed && log.contains("is missing"), "{log}");
}

// ---------------------------------------------------------------------------
// the testbench
// ---------------------------------------------------------------------------

/// The first gate whose swap keeps its pins: xor2_1 to or2_1, nand2_1 to
/// nor2_1 or back. The netlist is made by this run, so the swap is a string
/// replace on a copy whose first line marks it as a deliberate test bug.
#[test]
fn the_testbench_fails_on_a_swapped_gate() {
    let (library, _) = built_library();
    let out = folder("swapped");
    let (passed, log) = counter(&[Path::new("map"), &library, &out]);
    assert!(passed, "{log}");
    let netlist = std::fs::read_to_string(out.join("counter_mapped.v")).expect("mapped netlist");
    let swaps = [("xor2_1", "or2_1"), ("nand2_1", "nor2_1"), ("nor2_1", "nand2_1")];
    let (from, to) = swaps
        .iter()
        .find(|(from, _)| instances(&netlist, from) > 0)
        .unwrap_or_else(|| panic!("no xor2_1, nand2_1 or nor2_1 to swap:\n{netlist}"));
    let old = format!("sky130_fd_sc_hd__{from} ");
    let new = format!("sky130_fd_sc_hd__{to} ");
    let patched = format!(
        "// deliberate test bug: the first {from} is swapped for {to}, so the\n// testbench must report a mismatch\n{}",
        netlist.replacen(&old, &new, 1)
    );
    let copy = write_copy(&out, "swapped.v", &patched);
    let (passed, log) = counter(&[Path::new("simulate"), &copy, &out]);
    assert!(!passed && log.contains("counter_tb: FAIL"), "{log}");
    assert!(mismatches(&log) > 0, "{log}");
}

#[test]
fn a_missing_netlist_fails_the_testbench() {
    let out = folder("simulate_missing");
    let (passed, log) = counter(&[Path::new("simulate"), &out.join("no_such.v"), &out]);
    assert!(!passed && log.contains("is missing"), "{log}");
}

/// Runs the testbench on good.v with a plan cut to the given number of cycles.
fn short_plan(cycles: usize) -> (bool, String) {
    let out = folder(&format!("plan_{cycles}"));
    let design = std::fs::read_to_string(root().join("tests/cases/counter.v")).expect("counter.v");
    assert_eq!(design.matches("module counter ").count(), 1);
    let rtl = write_copy(&out, "counter_rtl.v", &design.replacen("module counter ", "module counter_rtl ", 1));
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let kit = Path::new(&pdk).join("sky130A/libs.ref/sky130_fd_sc_hd/verilog");
    let image = out.join("counter_tb.vvp");
    let compiled = Command::new("iverilog")
        .args(["-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "counter_tb"])
        .arg(format!("-Pcounter_tb.CYCLES={cycles}"))
        .arg("-o")
        .arg(&image)
        .arg(kit.join("primitives.v"))
        .arg(kit.join("sky130_fd_sc_hd.v"))
        .arg(cases().join("good.v"))
        .arg(&rtl)
        .arg(root().join("tests/cases/counter_tb.v"))
        .output()
        .unwrap_or_else(|e| panic!("iverilog is not on PATH or did not start: {e}"));
    assert!(compiled.status.success(), "{}", String::from_utf8_lossy(&compiled.stderr));
    let output = Command::new("vvp").arg("-n").arg(&image).output().expect("vvp runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned())
}

/// The first wrap falls in cycle 17, the first hold in cycle 22 and the reset
/// while counting in cycle 44.
#[test]
fn a_plan_cut_short_of_each_event_fails() {
    let cut = [
        (17, "no wrap from 15 to 0 was seen"),
        (22, "no hold was seen"),
        (44, "no reset while counting was seen"),
    ];
    for (cycles, message) in cut {
        let (passed, text) = short_plan(cycles);
        assert!(!passed && text.contains(message) && text.contains("counter_tb: FAIL"), "{cycles}: {text}");
        let (passed, text) = short_plan(cycles + 1);
        assert!(!text.contains(message), "{}: {text}", cycles + 1);
        assert_eq!(passed, cycles == 44, "{}: {text}", cycles + 1);
    }
}
