// ---------------------------------------------------------------------------
// engine.rs: deck generation and ngspice sessions end to end
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alcurve::cells::CellDesc;
use alcurve::deck::{self, Setup};
use alcurve::kit;
use alcurve::ladder;
use alcurve::liberty::header::{ArcGrid, Header};
use alcurve::measure;
use alcurve::ngspice::{self, Session};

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
        index_1: index_1.to_vec(),
        index_2: index_2.to_vec(),
    }
}

fn flop_deck(header: &Header) -> deck::Deck {
    let cell = CellDesc::from_file(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/cells/sky130_fd_sc_hd__dfxbp_2.toml"))).unwrap();
    let setup = Setup {
        header,
        models: "models.lib".into(),
        section: "tt".into(),
        netlist: "netlist.sp".into(),
        scale: "1.0u".into(),
        options: "reltol=1e-4".into(),
        ports: ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q", "Q_N"].map(String::from).to_vec(),
    };
    let grids = [
        grid(&cell.cell, "Q", "CLK", &[0.01, 0.5], &[0.001, 0.1]),
        grid(&cell.cell, "Q_N", "CLK", &[0.01, 0.5], &[0.001, 0.1]),
    ];
    deck::cell_deck(&setup, &cell, &grids).unwrap()
}

#[test]
fn every_measure_is_anchored_at_the_event() {
    let deck = flop_deck(&header());
    let measures: Vec<&str> = deck.text.lines().map(str::trim).filter(|l| l.starts_with("meas tran")).collect();
    assert!(!measures.is_empty());
    for line in measures.iter().filter(|l| !l.contains(" integ i(v")) {
        let crossing = line.contains(" when ") && line.contains("td=$&tpre");
        let after_crossing = (line.contains(" min ") || line.contains(" max ")) && line.contains("from=$&x");
        let at_event = line.contains(" find ") && (line.contains("at=$&tpre") || line.contains("at=$&t1"));
        let pin_state = line.contains(" find ") && !line.contains('$');
        assert!(crossing || after_crossing || at_event || pin_state, "not anchored: {line}");
    }

    // supply charge over the edge window, pin charge over the pin ramps
    for line in measures.iter().filter(|l| l.contains(" integ i(v")) {
        assert!(line.contains("from=$&tpre to=$&t1") || line.contains("i(vclk)") || line.contains("i(vd)"), "{line}");
    }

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

/// The ideal cell through the whole engine: deck, one ngspice session, log.
#[test]
fn ideal_cell_session() {
    let header = header();
    let cell = CellDesc::from_file(&case("ideal_and.toml")).unwrap();
    let spice = kit::read(&case("ideal_cell.spice")).unwrap();
    let subcircuit = kit::subcircuit(&spice, "ideal_and", "ideal_cell.spice").unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("ideal_and");
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("netlist.sp"), &subcircuit.text).unwrap();
    let setup = Setup {
        header: &header,
        models: case("ideal_models.lib").display().to_string(),
        section: "tt".into(),
        netlist: "netlist.sp".into(),
        scale: "1.0u".into(),
        options: "reltol=1e-4".into(),
        ports: subcircuit.ports.clone(),
    };
    let grids = [grid("ideal_and", "Y", "A", &[0.05, 0.2], &[0.01, 0.05])];
    let deck = deck::cell_deck(&setup, &cell, &grids).unwrap();
    let session = Session { name: "ideal_and".into(), folder, deck: deck.text.clone(), points: 10 };
    let log = ngspice::run_session(&session).expect("ngspice must run");
    let raw = measure::read_log(&log, "ideal_and", "tt", 1.8, &ladder::fractions(&header), &deck.edges, &deck.pincaps)
        .unwrap_or_else(|e| panic!("{e:#}\n{log}"));

    // charge over swing of ideal capacitors, to 1 %
    let cap = |pin: &str| raw.pincaps.iter().find(|c| c.pin == pin).unwrap().clone();
    for (pin, farads) in [("A", 10e-15), ("B", 5e-15)] {
        let measured = cap(pin);
        assert!((measured.rise / farads - 1.0).abs() < 0.01, "{pin} rise {:e}", measured.rise);
        assert!((measured.fall / farads - 1.0).abs() < 0.01, "{pin} fall {:e}", measured.fall);
    }

    // both edges present, rise and fall crossings in their own order
    assert_eq!(raw.edges.len(), 2);
    for edge in &raw.edges {
        assert_eq!(edge.points.len(), 4);
    }
}
