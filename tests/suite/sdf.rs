// ---------------------------------------------------------------------------
// sdf.rs: slew rule, loads and IOPATHs of the SDF writer
// ---------------------------------------------------------------------------

use std::path::Path;

use alcurve::data::netlist::Netlist;
use alcurve::liberty::read::Written;
use alcurve::writers::sdf::{self, ArcTiming, Edge, Environment, SdfFile, Timed};

// slews and loads of tests/cases/sdf/chain.lib, ns and pF
const SLEWS: [f64; 2] = [0.01, 0.1];
const LOADS: [f64; 2] = [0.001, 0.011];
const INPUT_SLEW: f64 = 0.05;
const PORT_LOAD: f64 = 0.005;

/// Bilinear by hand on a 2x2 table, rows by slew and columns by load.
fn by_hand(values: [[f64; 2]; 2], slew: f64, load: f64) -> f64 {
    let u = (slew - SLEWS[0]) / (SLEWS[1] - SLEWS[0]);
    let v = (load - LOADS[0]) / (LOADS[1] - LOADS[0]);
    (1.0 - u) * (1.0 - v) * values[0][0] + u * (1.0 - v) * values[1][0] + (1.0 - u) * v * values[0][1] + u * v * values[1][1]
}

fn case(name: &str) -> String {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/sdf").join(name).display().to_string()
}

fn timed_with(port_load: f64) -> Timed {
    let written = Written::read(Path::new(&case("chain.lib"))).unwrap();
    let netlist = Netlist::read(Path::new(&case("chain.v"))).unwrap();
    sdf::time(&netlist, &written, Environment { input_slew: INPUT_SLEW, port_load }).unwrap()
}

fn arc<'t>(timed: &'t Timed, instance: &str, from: &str, cond: Option<&str>) -> &'t ArcTiming {
    timed.arcs.iter().find(|a| a.instance == instance && a.from == from && a.sdf_cond.as_deref() == cond).unwrap()
}

fn delay(timed: &Timed, instance: &str, from: &str, edge: Edge) -> f64 {
    arc(timed, instance, from, None).edges[edge.index()].as_ref().unwrap().delay
}

#[test]
fn flop_output_slew_leaves_the_clear_arc_out() {
    let timed = timed_with(PORT_LOAD);

    // Q falls into the inverter's and the xor's A (fall capacitance 0.0018 and 0.0023 pF)
    let clk_to_q = by_hand([[0.015, 0.06], [0.025, 0.075]], INPUT_SLEW, 0.0041);
    let clear = by_hand([[0.05, 0.12], [0.07, 0.15]], INPUT_SLEW, 0.0041);
    assert!(clear > 2.0 * clk_to_q);
    assert!((timed.slews["q"][Edge::Fall.index()] - clk_to_q).abs() < 1e-12);

    // the inverter's Y rise from A fall, at the port load
    let expected = by_hand([[0.03, 0.09], [0.06, 0.13]], clk_to_q, PORT_LOAD);
    let with_clear = by_hand([[0.03, 0.09], [0.06, 0.13]], clear, PORT_LOAD);
    let written = delay(&timed, "inverter", "A", Edge::Rise);
    assert!((written - expected).abs() < 1e-12, "{written} against {expected}");
    assert!((with_clear - expected).abs() > 0.05 * expected);
}

#[test]
fn gate_output_slew_is_the_greatest_over_its_inputs() {
    let timed = timed_with(PORT_LOAD);

    // Y of the nand2 rises into the nor2's A (rise capacitance 0.0030 pF);
    // the B arc's transition is the greater, though A alone could launch it
    let via_a = by_hand([[0.03, 0.11], [0.05, 0.14]], INPUT_SLEW, 0.0030);
    let via_b = by_hand([[0.04, 0.13], [0.06, 0.17]], INPUT_SLEW, 0.0030);
    assert!(via_b > via_a);
    assert!((timed.slews["m"][Edge::Rise.index()] - via_b).abs() < 1e-12);

    // the nor2's Y fall from A rise
    let expected = by_hand([[0.025, 0.065], [0.055, 0.105]], via_b, PORT_LOAD);
    let launching = by_hand([[0.025, 0.065], [0.055, 0.105]], via_a, PORT_LOAD);
    let written = delay(&timed, "second$gate", "A", Edge::Fall);
    assert!((written - expected).abs() < 1e-12, "{written} against {expected}");
    assert!((launching - expected).abs() > 0.02 * expected);
}

#[test]
fn loads_take_each_edge_capacitance_and_the_port_load() {
    let timed = timed_with(PORT_LOAD);

    // q: the inverter's A and the xor's A; m: the nor2's A
    assert!((timed.loads["q"][0] - (0.0020 + 0.0025)).abs() < 1e-12);
    assert!((timed.loads["q"][1] - (0.0018 + 0.0023)).abs() < 1e-12);
    assert!((timed.loads["m"][0] - 0.0030).abs() < 1e-12);
    assert!((timed.loads["y1"][0] - PORT_LOAD).abs() < 1e-12);
}

#[test]
fn a_heavier_port_load_moves_the_delay_as_the_table_says() {
    let (light, heavy) = (timed_with(PORT_LOAD), timed_with(0.008));
    let slew = light.slews["q"][Edge::Fall.index()];
    let table = [[0.03, 0.09], [0.06, 0.13]];

    // the table's slope in load at this slew, times the 3 fF added
    let expected = by_hand(table, slew, 0.008) - by_hand(table, slew, PORT_LOAD);
    let moved = delay(&heavy, "inverter", "A", Edge::Rise) - delay(&light, "inverter", "A", Edge::Rise);
    assert!(expected > 0.01);
    assert!((moved - expected).abs() < 1e-12, "{moved} against {expected}");

    // the flop's own delay does not see the inverter's port
    assert_eq!(delay(&heavy, "flop", "CLK", Edge::Rise), delay(&light, "flop", "CLK", Edge::Rise));
}

#[test]
fn iopaths_carry_edges_cond_and_escaped_names() {
    let timed = timed_with(PORT_LOAD);
    let text = sdf::write(&timed, true);
    assert!(text.contains("(TIMESCALE 1ns)"));
    assert!(text.contains("(INSTANCE second\\$gate)"));
    assert!(text.contains("(IOPATH (posedge CLK) Q ("));
    assert!(text.contains("(IOPATH (negedge RESET_B) Q () ("));
    assert!(text.contains("(COND B == 1'b0 (IOPATH A X ("));

    let file = SdfFile::from_text(&text).unwrap();
    assert_eq!(file.paths.len(), timed.arcs.len());
    let clear = file.paths.iter().find(|p| p.from == "RESET_B").unwrap();
    assert_eq!((clear.from_edge, clear.rise), (Some(Edge::Fall), None));
    let flop = file.paths.iter().find(|p| p.from == "CLK").unwrap();
    assert!((flop.rise.unwrap() - delay(&timed, "flop", "CLK", Edge::Rise)).abs() < 5e-7);
    assert!((flop.fall.unwrap() - delay(&timed, "flop", "CLK", Edge::Fall)).abs() < 5e-7);
    let gate = file.paths.iter().find(|p| p.instance == "second$gate" && p.from == "A").unwrap();
    assert!((gate.fall.unwrap() - delay(&timed, "second$gate", "A", Edge::Fall)).abs() < 5e-7);
}

#[test]
fn copy_without_cond_carries_the_slower_state_on_each_edge() {
    let timed = timed_with(PORT_LOAD);
    let low = arc(&timed, "parity", "A", Some("B == 1'b0"));
    let high = arc(&timed, "parity", "A", Some("B == 1'b1"));
    let edge = |a: &ArcTiming, e: Edge| a.edges[e.index()].as_ref().unwrap().delay;

    // the two states differ, and the slower one differs by edge here
    assert!(edge(low, Edge::Rise) > edge(high, Edge::Rise));
    assert!(edge(low, Edge::Fall) > edge(high, Edge::Fall));

    let copy = SdfFile::from_text(&sdf::write(&timed, false)).unwrap();
    assert!(copy.paths.iter().all(|p| p.cond.is_none()));
    let paths: Vec<_> = copy.paths.iter().filter(|p| p.instance == "parity" && p.from == "A").collect();
    assert_eq!(paths.len(), 1);
    assert!((paths[0].rise.unwrap() - edge(low, Edge::Rise).max(edge(high, Edge::Rise))).abs() < 5e-7);
    assert!((paths[0].fall.unwrap() - edge(low, Edge::Fall).max(edge(high, Edge::Fall))).abs() < 5e-7);
    let from_b: Vec<_> = copy.paths.iter().filter(|p| p.instance == "parity" && p.from == "B").collect();
    let b_low = arc(&timed, "parity", "B", Some("A == 1'b0"));
    let b_high = arc(&timed, "parity", "B", Some("A == 1'b1"));

    // from B the rise is slower with A high and the fall with A low
    assert!(edge(b_high, Edge::Rise) > edge(b_low, Edge::Rise));
    assert!(edge(b_low, Edge::Fall) > edge(b_high, Edge::Fall));
    assert!((from_b[0].rise.unwrap() - edge(b_high, Edge::Rise)).abs() < 5e-7);
    assert!((from_b[0].fall.unwrap() - edge(b_low, Edge::Fall)).abs() < 5e-7);
}

#[test]
fn xor_states_take_their_own_input_edge() {
    let timed = timed_with(PORT_LOAD);

    // with B low X follows A (rise from rise); with B high X rises as A falls
    let q = timed.slews["q"];
    let low = arc(&timed, "parity", "A", Some("B == 1'b0")).edges[Edge::Rise.index()].clone().unwrap();
    let high = arc(&timed, "parity", "A", Some("B == 1'b1")).edges[Edge::Rise.index()].clone().unwrap();
    assert_eq!((low.input, high.input), (Edge::Rise, Edge::Fall));
    assert!((low.delay - by_hand([[0.07, 0.15], [0.09, 0.19]], q[0], 0.005)).abs() < 1e-12);
    assert!((high.delay - by_hand([[0.075, 0.14], [0.095, 0.2]], q[1], 0.005)).abs() < 1e-12);
}

#[test]
fn a_netlist_the_library_cannot_time_fails() {
    let written = Written::read(Path::new(&case("chain.lib"))).unwrap();
    let text = std::fs::read_to_string(case("chain.v")).unwrap();
    let environment = Environment { input_slew: INPUT_SLEW, port_load: PORT_LOAD };
    let cases = [
        (text.replace("  inv_1 inverter", "  inv_9 inverter"), "inv_9: not in the written library"),
        (text.replace("    .Y(y1)", "    .Z(y1)"), "has no pin Z"),
        (text.replace("    .Y(y1)\n", "    .Y(q)\n"), "two drivers"),
        (text.replace("    .A(m),", "    .A(n),"), "has loads and no driver"),
        (text.replace("    .B(b),\n    .Y(m)", "    .B(m),\n    .Y(m)"), "combinational loop"),
        (text.replace("    .A(q),\n    .Y(y1)", "    .Y(y1)"), "is not connected"),
    ];
    for (netlist, expected) in cases {
        let netlist = Netlist::from_text(&netlist).unwrap();
        let error = format!("{:#}", sdf::time(&netlist, &written, environment).unwrap_err());
        assert!(error.contains(expected), "{expected}: {error}");
    }
}

#[test]
fn a_point_beyond_the_grid_is_extrapolated_and_named() {
    let written = Written::read(Path::new(&case("chain.lib"))).unwrap();
    let netlist = Netlist::read(Path::new(&case("chain.v"))).unwrap();

    // 20 fF on each port lies beyond the 11 fF column
    let timed = sdf::time(&netlist, &written, Environment { input_slew: INPUT_SLEW, port_load: 0.02 }).unwrap();
    assert!(timed.extrapolated.iter().any(|n| n.contains("inverter") && n.contains("beyond the grid")));
    let slew = timed.slews["q"][Edge::Fall.index()];
    let expected = by_hand([[0.03, 0.09], [0.06, 0.13]], slew, 0.02);
    assert!((delay(&timed, "inverter", "A", Edge::Rise) - expected).abs() < 1e-12);
}
