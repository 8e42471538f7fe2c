// ---------------------------------------------------------------------------
// energy.rs: supply energy of the raw results against C VDD^2 by hand
// ---------------------------------------------------------------------------

use std::path::Path;

use alcurve::data::raw::{EdgeResult, Point, RawCell};
use alcurve::liberty::header::energy_unit;
use alcurve::liberty::parse::{numbers, parse_liberty};

const CELLS: [&str; 7] = [
    "sky130_fd_sc_hd__buf_2",
    "sky130_fd_sc_hd__dfrtp_4",
    "sky130_fd_sc_hd__dfxbp_2",
    "sky130_fd_sc_hd__dlclkp_1",
    "sky130_fd_sc_hd__dlxtn_1",
    "sky130_fd_sc_hd__edfxtp_1",
    "sky130_fd_sc_hd__sdfxtp_1",
];

/// pF, the kit header's capacitive_load_unit
const LOAD_UNIT: f64 = 1e-12;

/// Edges whose supply energy at the largest load falls short of C VDD^2,
/// each with its reason. The test fails when one of them no longer misses.
/// buf_2's X rise stood here while the window closed where X entered its 1 %
/// band; the window now runs until the load's current has died away.
const SHORT_OF_CV2: [(&str, &str); 0] = [];

/// Falling edges whose internal energy at the largest load lies past a tenth
/// of C VDD^2, each with its reason: listed misses, not eased bounds. The
/// test fails when one of them no longer misses.
const PAST_A_TENTH: [(&str, &str); 1] = [(
    "sky130_fd_sc_hd__dlclkp_1 GCLK-CLK fall",
    "the clock gate's own CLK fall draws 49 to 50 fJ at every slew on the extracted netlist, 0.099 to 0.102 of C VDD^2 at 152.9 fF (29 fJ on the kit's netlist)",
)];

fn raw(cell: &str) -> RawCell {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/tt/raw").join(format!("{cell}.json"));
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (alcurve sim writes it first)", path.display()));
    serde_json::from_str(&text).unwrap_or_else(|e| panic!("{}: garbled: {e}", path.display()))
}

/// Every point at the edge's largest load.
fn largest_load(edge: &EdgeResult) -> Vec<&Point> {
    let load = *edge.index_2.last().expect("load index");
    let points: Vec<&Point> = edge.points.iter().filter(|p| p.load == load).collect();
    assert_eq!(points.len(), edge.index_1.len(), "{} {}: a point per slew at the largest load", edge.arc, edge.edge);
    points
}

#[test]
fn rising_output_draws_at_least_its_load_energy() {
    let mut short = Vec::new();
    for cell in CELLS {
        let raw = raw(cell);
        for edge in raw.edges.iter().filter(|e| e.edge == "rise") {
            let name = format!("{cell} {} rise", edge.arc);
            for point in largest_load(edge) {
                let full = point.load * LOAD_UNIT * raw.vdd * raw.vdd;
                let supply = raw.vdd * point.supply_charge;

                // the load's charge where the window ends is a hard floor, and
                // a doubled load or charge lies far above 1.3 C VDD^2
                let output = point.outputs.iter().find(|o| o.pin == edge.pin).expect("output levels");
                let delivered = point.load * LOAD_UNIT * raw.vdd * output.window_end;
                assert!(supply >= delivered, "{name} slew {}: {supply:e} J below the load's {delivered:e} J", point.slew);
                assert!(supply <= 1.3 * full, "{name} slew {}: {:.3} C VDD^2", point.slew, supply / full);
                if supply < full && !short.contains(&name) {
                    short.push(name.clone());
                }
            }
        }
    }
    let listed: Vec<String> = SHORT_OF_CV2.iter().map(|(name, _)| name.to_string()).collect();
    assert_eq!(short, listed, "edges short of C VDD^2 at the largest load, against those listed");
}

#[test]
fn falling_output_carries_no_load_term() {
    let mut past = Vec::new();
    for cell in CELLS {
        let raw = raw(cell);
        for edge in raw.edges.iter().filter(|e| e.edge == "fall") {
            let name = format!("{cell} {} fall", edge.arc);
            for point in largest_load(edge) {
                let full = point.load * LOAD_UNIT * raw.vdd * raw.vdd;

                // an output that rose in the same event (Q_N while Q falls) is taken off by hand
                let rising: f64 = point
                    .outputs
                    .iter()
                    .filter(|o| o.end - o.before > 0.5 * raw.vdd)
                    .map(|o| point.load * LOAD_UNIT * raw.vdd * o.window_end)
                    .sum();
                let rest = raw.vdd * point.supply_charge - rising;
                if rest.abs() >= 0.1 * full {
                    println!("{name} slew {}: {:.3} C VDD^2 beyond the rising outputs' loads", point.slew, rest / full);
                    if !past.contains(&name) {
                        past.push(name.clone());
                    }
                }
            }
        }
    }
    let listed: Vec<String> = PAST_A_TENTH.iter().map(|(name, _)| name.to_string()).collect();
    assert_eq!(past, listed, "fall edges past a tenth of C VDD^2 at the largest load, against those listed");
}

#[test]
fn inv_1_fastest_fall_returns_charge_to_vpwr() {
    // DR-17: A's fastest rise couples through the pfet's gate into VPWR, and
    // at the least load that outweighs what the fall draws
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lib/tt/alcurve_tt.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (alcurve lib writes it first)", path.display()));
    let library = parse_liberty(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let unit = energy_unit(&library).expect("energy unit of the written library");
    let pin = library.cell_pin("sky130_fd_sc_hd__inv_1", "Y").unwrap();
    let group = pin.groups("internal_power").find(|g| g.simple("related_pin") == Some("A")).expect("Y internal_power from A");
    let table = group.groups("fall_power").next().expect("fall_power");
    let list = |key: &str| numbers(&table.complex(key).unwrap_or_else(|| panic!("no {key}")).join(",")).unwrap();
    let (slews, loads) = (list("index_1"), list("index_2"));
    assert!(slews.windows(2).all(|w| w[0] < w[1]) && loads.windows(2).all(|w| w[0] < w[1]), "indices not ascending");
    let first_row = numbers(&table.complex("values").expect("values")[0]).unwrap();
    assert_eq!(first_row.len(), loads.len(), "first row against index_2");

    let written = first_row[0];
    let femtojoules = written * unit / 1e-15;
    println!("inv_1 Y fall_power from A at slew {} ns, load {} pF: {femtojoules:.4} fJ", slews[0], loads[0]);
    assert!(written < 0.0, "inv_1 Y fall_power {femtojoules} fJ");
}

/// edfxtp_1 at the 0.01 ns slew and 0.5 fF: the written Q rise and fall plus
/// CLK's no-output rise for each of the two captures, against the two captures
/// run in one deck of this test's own, each window closing 2 ns after its
/// edge on a quiet cell. Leakage (under 1 nA, 0.004 fJ a window) is left in.
#[test]
fn edfxtp_1_two_captures_against_the_written_groups() {
    const CELL: &str = "sky130_fd_sc_hd__edfxtp_1";
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let kit = alcurve::kit::Kit { root: std::path::PathBuf::from(std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into())).join("sky130A") };
    let settings = alcurve::project::Settings::read(root, &kit, None).expect("signoff configuration");
    let subcircuit = settings.subcircuit(CELL).expect("the cell's subcircuit");
    let dut = format!("xdut {} {CELL}", subcircuit.ports.iter().map(|p| p.to_ascii_lowercase()).collect::<Vec<_>>().join(" "));
    let template = std::fs::read_to_string(root.join("tests/cases/edfxtp_captures.sp")).expect("capture deck");
    let values = std::collections::BTreeMap::from([
        ("title", "edfxtp_1 two captures".to_string()),
        ("models", kit.models().display().to_string()),
        ("netlist", "netlist.sp".to_string()),
        ("scale", settings.scale.clone()),
        ("options", settings.options.clone()),
        ("dut", dut),
    ]);
    let deck = alcurve::simulation::deck::fill(&template, &values).expect("deck values");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("edfxtp_captures");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("netlist.sp"), &subcircuit.text).unwrap();
    let session = alcurve::simulation::ngspice::Session { name: "edfxtp_captures".into(), folder, deck, points: 1 };
    let log = alcurve::simulation::ngspice::run_session(&session).expect("ngspice must run");
    let line = log.lines().find_map(|l| l.trim().strip_prefix("CAPTURES ")).unwrap_or_else(|| panic!("no CAPTURES line\n{log}"));
    let fields = alcurve::simulation::measure::fields(line);
    let value = |key: &str| alcurve::simulation::measure::number(&fields, key, "captures").unwrap();

    // Q stored 0 before the first capture, both captures moved it, and each ended quiet
    let vdd = 1.8;
    assert!(value("vstart") < 0.01 * vdd, "{line}");
    assert!(value("vrise") > 0.99 * vdd && value("vfall") < 0.01 * vdd, "{line}");
    assert!(value("irise").abs() < 0.1e-6 && value("ifall").abs() < 0.1e-6, "{line}");

    // the rise less the load's 0.5 fF x VDD x V(Q)
    let load = 0.5e-15 * vdd * value("vrise");
    let simulated = vdd * -value("qrise") - load + vdd * -value("qfall");

    let path = root.join("build/lib/tt/alcurve_tt.lib");
    let text = std::fs::read_to_string(&path).unwrap_or_else(|e| panic!("{}: {e} (alcurve lib writes it first)", path.display()));
    let library = parse_liberty(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    let unit = energy_unit(&library).expect("energy unit");
    let output = |rise| alcurve::proofs::energy::output_entry(&library, CELL, "Q", "CLK", None, rise, 0.01, 0.0005).unwrap();
    let clock = alcurve::proofs::energy::input_entry(&library, CELL, "CLK", true, 0.01).unwrap();
    let written = (output(true) + output(false) + 2.0 * clock) * unit;
    println!("edfxtp_1 two captures: written {:.2} fJ, simulated {:.2} fJ", written / 1e-15, simulated / 1e-15);
    assert!((written / simulated - 1.0).abs() < 0.02, "written {written:e} J against {simulated:e} J");
}
