// ---------------------------------------------------------------------------
// pending_guard.rs: rows that the pending guard lets stand or refuses
// ---------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

fn guard(case: &str) -> (bool, String) {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let output = Command::new("bash")
        .arg(root.join("scripts/pending_guard.sh"))
        .arg(root.join("tests/cases/pending").join(case))
        .output()
        .expect("bash runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).into_owned())
}

#[test]
fn a_rough_item_on_signoff_itself_may_stand() {
    let (passed, text) = guard("rough_tool_row.txt");
    assert!(passed, "{text}");
}

#[test]
fn accuracy_rows_are_refused() {
    for case in ["rough_row_not_tool.txt", "delay_row.txt", "reference_row.txt", "own_check_row.txt", "timed_paths_row.txt"] {
        let (passed, text) = guard(case);
        assert!(!passed && text.contains("an accuracy check stands on the list"), "{case}: {text}");
    }
}

#[test]
fn a_missing_list_fails() {
    let (passed, text) = guard("no_such_list.txt");
    assert!(!passed && text.contains("is missing"), "{text}");
}

#[test]
fn the_project_list_passes() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let output = Command::new("bash").arg(root.join("scripts/pending_guard.sh")).arg(root.join("signoff/pending")).output().expect("bash runs");
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stdout));
}
