// ---------------------------------------------------------------------------
// pdk_root.rs: the kit's folder with and without PDK_ROOT
// ---------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

fn header(pdk_root: Option<&str>) -> (bool, String) {
    let mut command = Command::new(env!("CARGO_BIN_EXE_alcurve"));
    command.current_dir(env!("CARGO_MANIFEST_DIR")).arg("header");
    match pdk_root {
        Some(value) => command.env("PDK_ROOT", value),
        None => command.env_remove("PDK_ROOT"),
    };
    let output = command.output().expect("alcurve runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    (output.status.success(), text)
}

#[test]
fn an_unset_or_empty_pdk_root_takes_the_default_kit() {
    assert!(Path::new(alcurve::kit::DEFAULT_PDK_ROOT).join("sky130A").is_dir(), "no kit in {}", alcurve::kit::DEFAULT_PDK_ROOT);
    for value in [None, Some("")] {
        let (ok, text) = header(value);
        assert!(ok && text.starts_with("library                  sky130_fd_sc_hd__tt_025C_1v80"), "{value:?}: {text}");
    }
}

#[test]
fn a_pdk_root_without_the_kit_fails_naming_the_path() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("pdk_root").join("nokit");
    std::fs::create_dir_all(&folder).unwrap();
    let (ok, text) = header(Some(folder.to_str().unwrap()));
    assert!(!ok && text.contains(&format!("{}: no sky130A kit there", folder.join("sky130A").display())), "{text}");
}
