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
const SHORT_OF_CV2: [(&str, &str); 1] = [(
    "sky130_fd_sc_hd__buf_2 X-A rise",
    "the window closes where X is within 1 % of VDD, and buf_2's internal energy at 316 fF \
     (about 10.1 fJ) is less than the 1 % of C VDD^2 (10.2 fJ) that the load still lacks there",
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
    for cell in CELLS {
        let raw = raw(cell);
        for edge in raw.edges.iter().filter(|e| e.edge == "fall") {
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
                assert!(
                    rest.abs() < 0.1 * full,
                    "{cell} {} fall slew {}: {:.3} C VDD^2 beyond the rising outputs' loads",
                    edge.arc,
                    point.slew,
                    rest / full
                );
            }
        }
    }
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
