// ---------------------------------------------------------------------------
// reuse.rs: alcurve sim keeps stored results of the same key
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

const CELL: &str = "sky130_fd_sc_hd__inv_1";
const GRID: &str = "[[grid]]\narc = \"Y-A\"\nindex_1 = [0.01, 0.5]\nindex_2 = [0.0005, 0.01]\n";
const MARKER: &str = "no ngspice session since this line was written\n";

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

/// A project of its own: the cell's file on a 2 x 2 grid in place of its
/// committed one, and the sign-off configuration that the decks read.
fn project(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("reuse").join(name);
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(folder.join("cells")).unwrap();
    std::fs::create_dir_all(folder.join("signoff")).unwrap();
    let text = std::fs::read_to_string(root().join("cells").join(format!("{CELL}.toml"))).unwrap();
    let own = text.split("\n[[grid]]").next().unwrap();
    std::fs::write(folder.join("cells").join(format!("{CELL}.toml")), format!("{own}\n{GRID}")).unwrap();
    std::fs::copy(root().join("signoff/alcurve.toml"), folder.join("signoff/alcurve.toml")).unwrap();
    folder
}

/// `alcurve sim` of the cell in the project, on the kit's netlist.
fn sim(project: &Path, extra: &[&str]) -> String {
    let build = project.join("build");
    let output = Command::new(env!("CARGO_BIN_EXE_alcurve"))
        .current_dir(project)
        .args(["--netlist", "plain", "--build", build.to_str().unwrap(), "sim", "--cell", "inv_1", "--jobs", "1"])
        .args(extra)
        .output()
        .expect("alcurve runs");
    let text = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    assert!(output.status.success(), "alcurve sim failed:\n{text}");
    text
}

fn deck_log(project: &Path) -> PathBuf {
    project.join("build/tt/run").join(CELL).join("deck.log")
}

fn raw_key(project: &Path) -> String {
    let path = project.join("build/tt/raw").join(format!("{CELL}.json"));
    let raw: alcurve::data::raw::RawCell = serde_json::from_str(&std::fs::read_to_string(path).unwrap()).unwrap();
    raw.key
}

#[test]
fn a_second_sim_starts_no_ngspice_and_a_changed_grid_or_force_does() {
    let project = project("second");
    let reused = format!("{CELL}: raw results up to date");

    // first run
    let text = sim(&project, &[]);
    assert!(!text.contains(&reused), "{text}");
    let first_key = raw_key(&project);
    let raw_path = project.join("build/tt/raw").join(format!("{CELL}.json"));
    let raw = std::fs::read_to_string(&raw_path).unwrap();

    // ngspice rewrites deck.log at the end of every session
    std::fs::write(deck_log(&project), MARKER).unwrap();
    let text = sim(&project, &[]);
    assert_eq!(text.lines().filter(|l| l.starts_with(&reused)).count(), 1, "{text}");
    assert!(!text.contains(" points"), "{text}");
    assert_eq!(std::fs::read_to_string(deck_log(&project)).unwrap(), MARKER);
    assert_eq!(std::fs::read_to_string(&raw_path).unwrap(), raw);

    // --force runs it again under the same key
    let text = sim(&project, &["--force"]);
    assert!(!text.contains(&reused), "{text}");
    assert_ne!(std::fs::read_to_string(deck_log(&project)).unwrap(), MARKER);
    assert_eq!(raw_key(&project), first_key);

    // a load of the grid moved: a new key
    std::fs::write(deck_log(&project), MARKER).unwrap();
    let cell_path = project.join("cells").join(format!("{CELL}.toml"));
    let cell = std::fs::read_to_string(&cell_path).unwrap();
    std::fs::write(&cell_path, cell.replace("index_2 = [0.0005, 0.01]", "index_2 = [0.0005, 0.02]")).unwrap();
    let text = sim(&project, &[]);
    assert!(!text.contains(&reused), "{text}");
    assert_ne!(std::fs::read_to_string(deck_log(&project)).unwrap(), MARKER);
    assert_ne!(raw_key(&project), first_key);
}
