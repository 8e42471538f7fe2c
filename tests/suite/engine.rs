// ---------------------------------------------------------------------------
// engine.rs: deck generation and ngspice sessions end to end
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alcurve::data::cells::CellDesc;
use alcurve::data::header::{ArcGrid, Header};
use alcurve::simulation::deck::{self, Setup};
use alcurve::kit;
use alcurve::data::ladder;
use alcurve::simulation::measure;
use alcurve::simulation::ngspice::{self, Session};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn header() -> Header {
    Header::from_file(&case("header_kit_like.lib")).unwrap()
}

fn grid(cell: &str, pin: &str, related: &str, index_1: &[f64], index_2: &[f64]) -> ArcGrid {
    ArcGrid {
        cell: cell.into(),
        pin: pin.into(),
        related_pin: related.into(),
        when: None,
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
    }
}

/// A kit cell's description and a deck setup for its ports, for deck text only.
fn kit_cell<'a>(header: &'a Header, cell: &str, ports: &[&str]) -> (CellDesc, Setup<'a>) {
    let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("cells").join(format!("{cell}.toml"));
    let setup = Setup {
        header,
        models: "models.lib".into(),
        section: "tt".into(),
        netlist: "netlist.sp".into(),
        scale: "1.0u".into(),
        options: "reltol=1e-4".into(),
        ports: ports.iter().map(|p| p.to_string()).collect(),
        step_scale: 1.0,
        tmax_scale: 1.0,
        window_scale: 1.0,
    };
    (CellDesc::from_file(&path).unwrap(), setup)
}

fn flop_deck(header: &Header) -> deck::Deck {
    let ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"];
    let (cell, setup) = kit_cell(header, "sky130_fd_sc_hd__dfxbp_2", &ports);
    let grids = [
        grid(&cell.cell, "Q", "CLK", &[0.01, 0.5], &[0.001, 0.1]),
        grid(&cell.cell, "Q_N", "CLK", &[0.01, 0.5], &[0.001, 0.1]),
    ];
    deck::cell_deck(&setup, &cell, &grids).unwrap()
}

#[test]
fn every_measure_is_anchored_at_the_event() {
    let deck = flop_deck(&header());
    let mut edge_measures = 0;
    let mut in_pincap = false;
    let mut in_leakage = false;
    let mut in_input = false;
    let mut leakage_measures = 0;
    let mut input_measures = 0;
    for line in deck.text.lines().map(str::trim) {
        if line.starts_with("* pin capacitance") {
            in_pincap = true;
        } else if line.starts_with("* internal energy of") {
            (in_pincap, in_input) = (false, true);
        } else if line.starts_with("* leakage") {
            (in_pincap, in_input, in_leakage) = (false, false, true);
        } else if line.starts_with("* ") && line.contains(": event ") {
            in_pincap = false;
        }
        if !line.starts_with("meas tran") {
            continue;
        }
        if in_input {
            // each ramp's charge from its start, outputs at the windows' bounds
            let charge = line.ends_with("integ i(vvpwr) from=$&tr0 to=$&tf0") || line.ends_with("integ i(vvpwr) from=$&tf0 to=$&tf2");
            let output = line.contains(" find v(q") && ["at=$&tr0", "at=$&tf0", "at=$&tf2"].iter().any(|t| line.ends_with(t));
            let rest = line.ends_with("avg i(vvpwr) from=$&trr to=$&tf0") || line.ends_with("avg i(vvpwr) from=$&trf to=$&tf2");
            assert!(charge || output || rest, "input energy measure: {line}");
            input_measures += 1;
            continue;
        }
        if in_leakage {
            // supply currents over a literal window, every pin at its end
            let current = line.contains(" avg i(vvpwr) from=") || line.contains(" avg i(vvpb) from=");
            let pin = line.contains(" find v(") && line.contains(" at=");
            assert!((current || pin) && !line.contains('$'), "leakage measure: {line}");
            leakage_measures += 1;
            continue;
        }
        if in_pincap {
            // pin charge over literal ramp windows, outputs at literal times
            let charge = line.contains(" integ i(vclk)") || line.contains(" integ i(vd)");
            let output = line.contains(" find v(q") && !line.contains('$');
            assert!(charge || output, "pin capacitance measure: {line}");
            continue;
        }
        edge_measures += 1;
        let crossing = line.contains(" when ") && line.ends_with("td=$&tpre");
        let after_crossing = (line.contains(" min ") || line.contains(" max ")) && line.contains("from=$&x");
        let at_event = line.contains(" find ") && ["at=$&tpre", "at=$&t1", "at=$&tw"].iter().any(|t| line.ends_with(t));
        let window = line.ends_with(" integ i(vvpwr) from=$&tpre to=$&tw");
        let rest = line.ends_with(" avg i(vvpwr) from=$&trest to=$&tstop");

        // an output's last entry into its rail's band; read only where it
        // switched, and held to settle by t1
        let settled = line.contains(" when v(q") && line.ends_with("=$&level cross=last");
        assert!(crossing || after_crossing || at_event || window || settled || rest, "not anchored: {line}");
    }

    // 4 edges: qpre, the other output, tin, 13 crossings and their extremes,
    // charge, current at rest, end; each output before, at t1, settled and at
    // the window's end
    assert_eq!(edge_measures, 4 * (3 + 2 * 13 + 3 + 2 * 4));

    // D and CLK in two states each: two charges, two currents at rest and
    // three levels of two outputs
    assert_eq!(input_measures, 4 * (2 + 2 + 3 * 2));

    // 8 leakage runs: two currents and four pins
    assert_eq!(leakage_measures, 8 * (2 + 4));

    // the event ramp of CLK starts at tpre, after the last init phase
    let events: Vec<&str> = deck.text.lines().filter(|l| l.contains("alter @vclk[pwl]") && l.contains("$&tpre")).collect();
    assert_eq!(events.len(), 4);
    for line in events {
        assert!(line.trim_end().ends_with("$&tpre 0 $&tend 1.8 ]"), "{line}");
    }
}

#[test]
fn levels_scale_with_the_corner_voltage() {
    let header = Header::from_file(&case("header_1v6.lib")).unwrap();
    let volts = ladder::volts(&header);
    let fractions = ladder::fractions(&header);
    assert_eq!(volts.len(), fractions.len());
    assert!((volts[0] - 0.032).abs() < 1e-12, "{volts:?}");
    assert!((volts.last().unwrap() - 1.568).abs() < 1e-12, "{volts:?}");
    let middle = ladder::position(&fractions, 0.5).unwrap();
    assert!((volts[middle] - 0.8).abs() < 1e-12);
}

#[test]
fn derate_half_header_ramp_in_the_deck() {
    // 30/70 thresholds and derate 0.5: a 1 ns index is a 1.25 ns ramp
    let header = Header::from_file(&case("header_derate_half.lib")).unwrap();
    assert!((header.ramp_seconds(1.0, true) - 1.25e-9).abs() < 1e-21);
    let deck = flop_deck(&header);
    assert!(deck.text.contains("let ramp = $s * 1.250000e-9"), "ramp not in the deck");
}

/// The ideal cell, its run folder holding the netlist, and the deck setup.
fn ideal_parts<'a>(header: &'a Header, folder: &str) -> (CellDesc, PathBuf, Setup<'a>) {
    ideal_cell_parts(header, folder, "ideal_and", "ideal_cell.spice")
}

/// An ideal cell of tests/cases by its file names, its run folder holding
/// the netlist, and the deck setup.
fn ideal_cell_parts<'a>(header: &'a Header, folder: &str, name: &str, spice_file: &str) -> (CellDesc, PathBuf, Setup<'a>) {
    let cell = CellDesc::from_file(&case(&format!("{name}.toml"))).unwrap();
    let spice = kit::read(&case(spice_file)).unwrap();
    let subcircuit = kit::subcircuit(&spice, name, spice_file).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join(folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("netlist.sp"), &subcircuit.text).unwrap();
    let setup = Setup {
        header,
        models: case("ideal_models.lib").display().to_string(),
        section: "tt".into(),
        netlist: "netlist.sp".into(),
        scale: "1.0u".into(),
        options: "reltol=1e-4".into(),
        ports: subcircuit.ports.clone(),
        step_scale: 1.0,
        tmax_scale: 1.0,
        window_scale: 1.0,
    };
    (cell, folder, setup)
}

/// The ideal cell through the whole engine: deck, one ngspice session, log.
fn ideal_session(header: &Header, folder: &str) -> alcurve::data::raw::RawCell {
    let (cell, folder, setup) = ideal_parts(header, folder);
    let grids = [grid("ideal_and", "Y", "A", &[0.05, 0.2], &[0.01, 0.05])];
    let deck = deck::cell_deck(&setup, &cell, &grids).unwrap();
    let session = Session { name: "ideal_and".into(), folder, deck: deck.text.clone(), points: 10 };
    let log = ngspice::run_session(&session).expect("ngspice must run");
    measure::read_log(&log, "ideal_and", "tt", header.vdd(), &ladder::fractions(header), &deck.edges, &deck.pincaps, &deck.inputs, &deck.leakages)
        .unwrap_or_else(|e| panic!("{e:#}\n{log}"))
}

#[test]
fn ideal_cell_pin_capacitance() {
    let raw = ideal_session(&header(), "ideal_and");

    // charge over swing of ideal capacitors, to 1 %
    let cap = |pin: &str| raw.pincaps.iter().find(|c| c.pin == pin).unwrap().clone();
    for (pin, farads) in [("A", 10e-15), ("B", 5e-15)] {
        let measured = cap(pin);
        assert!((measured.rise / farads - 1.0).abs() < 0.01, "{pin} rise {:e}", measured.rise);
        assert!((measured.fall / farads - 1.0).abs() < 0.01, "{pin} fall {:e}", measured.fall);
    }

}

/// Output of an RC low-pass driven by a 0-to-1 ramp of length `ramp`, at `t`
/// from the ramp's start.
fn rc_ramp_response(t: f64, ramp: f64, tau: f64) -> f64 {
    if t <= ramp {
        (t - tau * (1.0 - (-t / tau).exp())) / ramp
    } else {
        1.0 - tau / ramp * ((ramp / tau).exp() - 1.0) * (-t / tau).exp()
    }
}

/// Time at which the rising response reaches `level`, by bisection.
fn rc_crossing(level: f64, ramp: f64, tau: f64) -> f64 {
    let (mut low, mut high) = (0.0, ramp + 40.0 * tau);
    for _ in 0..200 {
        let middle = 0.5 * (low + high);
        if rc_ramp_response(middle, ramp, tau) < level { low = middle } else { high = middle }
    }
    0.5 * (low + high)
}

/// The ideal cell (a buffer through 10 kohm into the load) under a header whose
/// rise and fall thresholds all differ and whose derate is 0.6: every NLDM entry
/// against the closed-form response of an RC to a ramp, to 0.5 %.
#[test]
fn ideal_cell_tables_match_the_closed_form() {
    let header = Header::from_file(&case("header_asym.lib")).unwrap();
    let raw = ideal_session(&header, "ideal_asym");
    let t = &header.thresholds;
    for edge in &raw.edges {
        let tables = alcurve::library::tables::edge_tables(&header, &raw, edge).unwrap();
        let rise = edge.edge == "rise";
        for (i, slew) in edge.index_1.iter().enumerate() {
            for (j, load) in edge.index_2.iter().enumerate() {
                let ramp = header.ramp_seconds(*slew, rise);
                let tau = 10e3 * load * 1e-12;

                // a falling output is one minus the rising response
                let cross = |pct: f64| if rise { rc_crossing(pct / 100.0, ramp, tau) } else { rc_crossing(1.0 - pct / 100.0, ramp, tau) };
                let (input, output, lower, upper) = if rise {
                    (t.input_rise / 100.0, t.output_rise, t.slew_lower_rise, t.slew_upper_rise)
                } else {
                    (1.0 - t.input_fall / 100.0, t.output_fall, t.slew_lower_fall, t.slew_upper_fall)
                };
                let delay = (cross(output) - input * ramp) / 1e-9;
                let transition = (cross(upper) - cross(lower)).abs() / 0.6 / 1e-9;
                let table_delay = tables.delay.values[i][j];
                let table_transition = tables.transition.values[i][j];
                assert!((table_delay / delay - 1.0).abs() < 0.005, "{} {slew} {load}: delay {table_delay} ns, closed form {delay} ns", edge.edge);
                assert!((table_transition / transition - 1.0).abs() < 0.005, "{} {slew} {load}: transition {table_transition} ns, closed form {transition} ns", edge.edge);
            }
        }
    }
}

/// The ideal cell at listed points: one block a point, no plot and no pin
/// capacitance run, and every point back from the log in order.
#[test]
fn listed_points_run_through_the_engine() {
    let header = header();
    let (cell, folder, setup) = ideal_parts(&header, "ideal_points");
    let grids = [grid("ideal_and", "Y", "A", &[0.05, 0.2], &[0.01, 0.05])];
    let points = [("Y-A".to_string(), vec![(0.0731, 0.01), (0.2, 0.0377), (0.1113, 0.0212)])].into_iter().collect();
    let deck = deck::points_deck(&setup, &cell, &grids, &points).unwrap();
    assert!(!deck.text.contains("wrdata") && !deck.text.contains("PINCAP"));
    assert!(deck.pincaps.is_empty());

    let session = Session { name: "ideal_points".into(), folder, deck: deck.text.clone(), points: 6 };
    let log = ngspice::run_session(&session).expect("ngspice must run");
    let raw = measure::read_log(&log, "ideal_and", "tt", header.vdd(), &ladder::fractions(&header), &deck.edges, &deck.pincaps, &deck.inputs, &deck.leakages)
        .unwrap_or_else(|e| panic!("{e:#}\n{log}"));
    for edge in &raw.edges {
        let got: Vec<(f64, f64)> = edge.points.iter().map(|p| (p.slew, p.load)).collect();
        assert_eq!(got, points["Y-A"], "{}", edge.edge);
    }

    // a listed point lost from the log fails
    let cut = log.replacen("slew=0.2 load=0.0377", "slew=0.2 load=0.0378", 1);
    assert!(measure::read_log(&cut, "ideal_and", "tt", header.vdd(), &ladder::fractions(&header), &deck.edges, &deck.pincaps, &deck.inputs, &deck.leakages).is_err());
}

/// dfrtp_4's clear arc: RESET_B falls from a stored 1 in every side state,
/// each under its own name at every grid point, with the output checked
/// before the event.
#[test]
fn clear_arc_deck_events_and_side_states() {
    let header = header();
    let ports = ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"];
    let (cell, setup) = kit_cell(&header, "sky130_fd_sc_hd__dfrtp_4", &ports);
    let grids = [
        grid(&cell.cell, "Q", "CLK", &[0.01, 0.5], &[0.001, 0.1]),
        grid(&cell.cell, "Q", "RESET_B", &[0.01, 0.5], &[0.001, 0.1]),
    ];

    let full = deck::cell_deck(&setup, &cell, &grids).unwrap();
    let names: Vec<&str> = full.edges.iter().map(|e| e.arc.as_str()).collect();
    assert_eq!(names, ["Q-CLK", "Q-CLK", "Q-RESET_B~0", "Q-RESET_B~1", "Q-RESET_B~2", "Q-RESET_B~3"]);
    let every_point = [(0.01, 0.001), (0.01, 0.1), (0.5, 0.001), (0.5, 0.1)];
    assert!(full.edges.iter().all(|e| e.points == every_point));

    let block = full.text.split("* Q-RESET_B~3 fall").nth(1).expect("clear block, state 3");
    let block = block.split("* Q-").next().unwrap().split("* pin capacitance").next().unwrap();
    assert!(block.contains("alter @vreset_b[pwl] = [ 0 1.8 $&tpre 1.8 $&tend 0 ]"), "{block}");
    assert!(block.contains("meas tran qpre find v(q) at=$&tpre"));
    assert!(block.contains("meas tran tin when v(reset_b)=0.900000 fall=1 td=$&tpre"));

    // state 3: CLK rises, then D falls, before the event
    assert!(block.contains("alter @vclk[pwl] = [ 0 0 4.000000e-10 0 4.200000e-10 1.8 8.000000e-10 1.8 8.200000e-10 0 1.200000e-9 0 1.220000e-9 1.8 ]"), "{block}");
    let run = full.edges.iter().find(|e| e.arc == "Q-RESET_B~3").unwrap();
    assert_eq!(run.threshold_share, 0.5);

    // state 0 leaves CLK low and moves D only
    let first = full.text.split("* Q-RESET_B~0 fall").nth(1).expect("clear block, state 0");
    let first = first.split("* Q-").next().unwrap();
    assert!(first.contains("alter @vclk[pwl] = [ 0 0 4.000000e-10 0 4.200000e-10 1.8 8.000000e-10 1.8 8.200000e-10 0 ]"), "{first}");
}

/// xor2_1's arcs from A under B low and B high have grids of their own
/// (refine chose 7 and 8 slews); each is run on its own grid.
#[test]
fn when_arcs_run_on_their_own_grids() {
    let header = header();
    let ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"];
    let (cell, setup) = kit_cell(&header, "sky130_fd_sc_hd__xor2_1", &ports);
    let grids = cell.arc_grids(&header).unwrap();
    let deck = deck::cell_deck(&setup, &cell, &grids).unwrap();
    for arc in &cell.arcs {
        let own = cell.grids.iter().find(|g| g.arc == arc.name()).expect("a committed grid for each xor2_1 arc");
        let runs: Vec<_> = deck.edges.iter().filter(|e| e.arc == arc.name()).collect();
        assert_eq!(runs.len(), 2, "{}", arc.name());
        for run in runs {
            assert_eq!((&run.index_1, &run.index_2), (&own.index_1, &own.index_2), "{}", arc.name());
        }
    }
    let slews = |name: &str| cell.grids.iter().find(|g| g.arc == name).unwrap().index_1.len();
    assert_ne!(slews("X-A.B0"), slews("X-A.B1"));
}

/// nand2_1's A runs with B low, where Y must hold, and with B high, where Y
/// follows: only the first echoes Y for the hold check.
#[test]
fn a_follow_state_echoes_no_output_to_hold() {
    let header = header();
    let ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"];
    let (cell, setup) = kit_cell(&header, "sky130_fd_sc_hd__nand2_1", &ports);
    let deck = deck::cell_deck(&setup, &cell, &cell.arc_grids(&header).unwrap()).unwrap();
    let runs: Vec<_> = deck.pincaps.iter().filter(|r| r.pin == "A").collect();
    assert_eq!(runs.iter().map(|r| (r.state, r.follow)).collect::<Vec<_>>(), [(0, false), (1, true)]);
    let echo = |state: usize| {
        let prefix = format!("echo \"PINCAP cell=sky130_fd_sc_hd__nand2_1 pin=A state={state} ");
        deck.text.lines().map(str::trim).find(|l| l.starts_with(&prefix)).unwrap_or_else(|| panic!("no echo of state {state}")).to_string()
    };
    assert!(echo(0).contains(" Y="), "{}", echo(0));
    assert!(!echo(1).contains(" Y="), "{}", echo(1));
}

/// The ideal buffer whose rise charges 20 fF from VPWR through 50 kohm, with
/// the window's latest end grown by `quiet_ns`.
fn tail_session(header: &Header, folder: &str, quiet_ns: f64) -> Result<alcurve::data::raw::RawCell, String> {
    let (mut cell, folder, setup) = ideal_cell_parts(header, folder, "ideal_tail", "ideal_tail.spice");
    cell.quiet_ns = quiet_ns;
    let grids = [grid("ideal_tail", "Y", "A", &[0.05], &[0.01])];
    let deck = deck::cell_deck(&setup, &cell, &grids).unwrap();
    let session = Session { name: "ideal_tail".into(), folder, deck: deck.text.clone(), points: 2 };
    let log = ngspice::run_session(&session).expect("ngspice must run");
    measure::read_log(&log, "ideal_tail", "tt", header.vdd(), &ladder::fractions(header), &deck.edges, &deck.pincaps, &deck.inputs, &deck.leakages)
        .map_err(|e| format!("{e:#}"))
}

/// The rise's window runs until the tail has died away, so it holds the
/// tail's C VDD^2 (64.8 fJ) to 1 %; a window closing where Y enters its band
/// would hold under half of it.
#[test]
fn energy_window_waits_for_a_supply_tail() {
    let header = header();
    let vdd = header.vdd();
    let raw = tail_session(&header, "ideal_tail", 8.0).unwrap_or_else(|e| panic!("{e}"));
    let rise = raw.edges.iter().find(|e| e.edge == "rise").unwrap();
    let point = &rise.points[0];
    let tail = 20e-15 * vdd * vdd;
    let energy = vdd * point.supply_charge;
    assert!((energy / tail - 1.0).abs() < 0.01, "{energy:e} J in the window against C VDD^2 {tail:e} J");

    // Y's last ladder crossing, where the output rule alone would close the window
    let tau = 1e-9;
    let output_settled = point.tin + point.crossings.last().unwrap();
    let share = 1.0 - (-(output_settled - point.tpre) / tau).exp();
    assert!(share < 0.5, "the tail has {share:.2} of its charge where Y settles");
    assert!(point.settled > output_settled + 4.0 * tau, "window closed at {:e} s", point.settled);
}

/// The same cell with too short a run fails at its point, by name.
#[test]
fn a_cell_not_quiet_by_the_stop_time_fails_by_name() {
    let error = tail_session(&header(), "ideal_tail_short", 2.0).expect_err("a busy supply at the stop time must fail");
    assert!(error.contains("ideal_tail Y-A rise slew 0.05 load 0.01: not quiet by the stop time"), "{error}");
}

/// The step bound's three numbers as the deck's loop states them.
fn step_bound(text: &str) -> (String, String) {
    let rule = text.lines().map(str::trim).find(|l| l.starts_with("let tmax = ") && !l.contains(" lt ")).unwrap().to_string();
    let cap = text.lines().map(str::trim).find(|l| l.starts_with("let tmax = (tmax lt")).unwrap().to_string();
    (rule, cap)
}

#[test]
fn a_wider_proof_doubles_the_rule_under_the_same_cap() {
    let header = header();
    let ports = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"];
    let (cell, mut setup) = kit_cell(&header, "sky130_fd_sc_hd__dfxbp_2", &ports);
    let grids = [grid(&cell.cell, "Q", "CLK", &[0.01], &[0.001]), grid(&cell.cell, "Q_N", "CLK", &[0.01], &[0.001])];
    let deck_at = |setup: &Setup| deck::cell_deck(setup, &cell, &grids).map(|d| step_bound(&d.text));

    // dfxbp_2: 1 ps plus 2.2 x 3 kohm / 40 a farad, at most 10 ps
    let (rule, cap) = deck_at(&setup).unwrap();
    assert!(rule.contains("1.000000e-12 + 1.650000e2 "), "{rule}");
    assert!(cap.contains("* 1.000000e-11"), "{cap}");

    setup.step_scale = 2.0;
    let (rule, cap) = deck_at(&setup).unwrap();
    assert!(rule.contains("2.000000e-12 + 3.300000e2 "), "{rule}");
    assert!(cap.contains("* 1.000000e-11"), "{cap}");

    // the step proof halves everything, the cap too
    setup.tmax_scale = 0.5;
    let (rule, cap) = deck_at(&setup).unwrap();
    assert!(rule.contains("1.000000e-12 + 1.650000e2 "), "{rule}");
    assert!(cap.contains("* 5.000000e-12"), "{cap}");

    for (step, tmax) in [(2.01, 1.0), (0.99, 1.0), (1.0, 1.01), (1.0, 0.0)] {
        setup.step_scale = step;
        setup.tmax_scale = tmax;
        assert!(deck_at(&setup).is_err(), "step scale {step}, TMAX scale {tmax}");
    }
}
