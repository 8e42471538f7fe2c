// ---------------------------------------------------------------------------
// extract.rs: Magic extraction of kit cells
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::time::SystemTime;

use alcurve::extract;
use alcurve::kit::Kit;

const FLOP: &str = "sky130_fd_sc_hd__dfxbp_2";
const INVERTER: &str = "sky130_fd_sc_hd__inv_1";

fn kit() -> Kit {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit { root: PathBuf::from(pdk).join("sky130A") }
}

fn script() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join(extract::SCRIPT)
}

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/extract").join(name)
}

fn build(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("extract").join(name);
    if folder.exists() {
        std::fs::remove_dir_all(&folder).unwrap();
    }
    folder
}

fn kit_spice(kit: &Kit) -> String {
    alcurve::kit::read(&kit.spice()).unwrap()
}

/// Every file of a folder with its length and modification time.
fn listing(folder: &Path) -> BTreeMap<String, (u64, SystemTime)> {
    std::fs::read_dir(folder)
        .unwrap_or_else(|e| panic!("{}: {e}", folder.display()))
        .map(|entry| {
            let entry = entry.unwrap();
            let meta = entry.metadata().unwrap();
            (entry.file_name().to_string_lossy().into_owned(), (meta.len(), meta.modified().unwrap()))
        })
        .collect()
}

fn failure(result: anyhow::Result<impl std::fmt::Debug>) -> String {
    format!("{:#}", result.expect_err("the extraction must fail"))
}

// ---------------------------------------------------------------------------
// runs of Magic on the kit
// ---------------------------------------------------------------------------

#[test]
fn two_extractions_are_equal_byte_for_byte() {
    let kit = kit();
    let spice = kit_spice(&kit);
    let mut texts = Vec::new();
    for name in ["first", "second"] {
        let build = build(&format!("twice_{name}"));
        let done = extract::extract_cell(&kit, &script(), &build, FLOP, &spice).unwrap_or_else(|e| panic!("{e:#}"));
        assert_eq!((done.ports, done.devices), (8, 32));
        assert!(done.capacitors > 0);
        texts.push(std::fs::read(extract::netlist_path(&build, FLOP)).unwrap());
    }
    assert!(texts[0] == texts[1], "two extractions of {FLOP} differ");
}

#[test]
fn the_kit_is_left_as_it_was() {
    let kit = kit();
    let layouts = kit.layout(INVERTER).parent().unwrap().to_path_buf();
    let technology = kit.magicrc().parent().unwrap().to_path_buf();
    let before = (listing(&layouts), listing(&technology));

    let build = build("kit_unchanged");
    extract::extract_cell(&kit, &script(), &build, INVERTER, &kit_spice(&kit)).unwrap_or_else(|e| panic!("{e:#}"));
    assert!(extract::work_folder(&build).join(format!("{INVERTER}.ext")).is_file());

    let after = (listing(&layouts), listing(&technology));
    assert!(after.0.keys().all(|name| !name.ends_with(".ext")), "an .ext file in {}", layouts.display());
    assert_eq!(before.0, after.0, "{} changed", layouts.display());
    assert_eq!(before.1, after.1, "{} changed", technology.display());
}

#[test]
fn a_cell_the_kit_refuses_leaves_no_netlist() {
    let kit = kit();
    let build = build("refused");
    let target = extract::netlist_path(&build, INVERTER);
    std::fs::create_dir_all(target.parent().unwrap()).unwrap();
    std::fs::write(&target, "* an earlier run\n").unwrap();

    let reordered = kit_spice(&kit).replace(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y", ".subckt sky130_fd_sc_hd__inv_1 Y A VGND VNB VPB VPWR");
    let error = failure(extract::extract_cell(&kit, &script(), &build, INVERTER, &reordered));
    assert!(error.contains(INVERTER) && error.contains("ports"), "{error}");
    assert!(!target.exists(), "{} was left", target.display());
}

#[test]
fn a_missing_layout_fails_naming_its_path() {
    let kit = kit();
    let cell = "sky130_fd_sc_hd__absent_1";
    let build = build("missing_layout");
    let error = failure(extract::extract_cell(&kit, &script(), &build, cell, &format!(".subckt {cell} A Y\nX0 A Y n\n.ends\n")));
    assert!(error.contains(&kit.layout(cell).display().to_string()), "{error}");
    assert!(!extract::netlist_path(&build, cell).exists());
}

// ---------------------------------------------------------------------------
// Magic's own failures
// ---------------------------------------------------------------------------

#[test]
fn a_failing_exit_status_fails() {
    let build = build("exit_status");
    let error = failure(extract::run_magic(&kit(), &case("exit_status.tcl"), INVERTER, &extract::work_folder(&build)));
    assert!(error.contains(INVERTER) && error.contains("exited"), "{error}");
}

#[test]
fn an_error_that_magic_only_prints_fails() {
    let build = build("load_missing");
    let error = failure(extract::run_magic(&kit(), &case("load_missing.tcl"), INVERTER, &extract::work_folder(&build)));
    assert!(error.contains(INVERTER) && error.contains("absent"), "{error}");
}

#[test]
fn a_run_that_writes_no_netlist_fails() {
    let build = build("no_netlist");
    let work = extract::work_folder(&build);
    std::fs::create_dir_all(&work).unwrap();
    std::fs::write(work.join(format!("{INVERTER}.spice")), "* an earlier run\n").unwrap();
    let error = failure(extract::run_magic(&kit(), &case("no_netlist.tcl"), INVERTER, &work));
    assert!(error.contains(INVERTER) && error.contains("no netlist"), "{error}");
}
