// ---------------------------------------------------------------------------
// extracted.rs: one point on each netlist against an independent deck
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use alcurve::data::cells::CellDesc;
use alcurve::data::header::Header;
use alcurve::data::ladder;
use alcurve::kit::{self, Kit};
use alcurve::project::{Settings, Source};
use alcurve::simulation::deck::{self, Setup};
use alcurve::simulation::measure;
use alcurve::simulation::ngspice::{self, Session};
use alcurve::simulation::states;

const CELL: &str = "sky130_fd_sc_hd__dfxbp_2";
const ARC: &str = "Q-CLK";
const SLEW_NS: f64 = 0.122474;
const LOAD_PF: f64 = 0.0120844;

// independent deck at reltol 1e-5, the 50 % delay of CLK->Q rise
const EXTRACTED_PS: f64 = 382.8;
const PLAIN_PS: f64 = 271.8;
const AGREEMENT: f64 = 0.02;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit { root: PathBuf::from(pdk).join("sky130A") }
}

/// CLK->Q rise at the point, in ps, as `alcurve sim` runs it on `source`.
fn delay_ps(header: &Header, source: Source) -> f64 {
    let kit = kit();
    let settings = Settings::read(root(), &kit, Some(source)).expect("signoff configuration");
    let subcircuit = settings.subcircuit(CELL).expect("the cell's subcircuit");
    let mut cell = CellDesc::from_file(&root().join("cells").join(format!("{CELL}.toml"))).expect("cell file");
    cell.arcs.retain(|arc| arc.name() == ARC);
    for arc in &mut cell.arcs {
        arc.edges.retain(|edge| edge.out.name() == "rise");
    }
    let setup = Setup {
        header,
        models: kit.models().display().to_string(),
        section: "tt".to_string(),
        netlist: "netlist.sp".to_string(),
        scale: settings.scale.clone(),
        options: settings.options.clone(),
        ports: subcircuit.ports.clone(),
        step_scale: 1.0,
        tmax_scale: 1.0,
        window_scale: 1.0,
    };
    let grids = cell.arc_grids(header).expect("grids");
    let points = BTreeMap::from([(ARC.to_string(), vec![(SLEW_NS, LOAD_PF)])]);
    let deck = deck::points_deck(&setup, &cell, &grids, &points).expect("deck");

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("extracted").join(source.word());
    std::fs::create_dir_all(&folder).expect("run folder");
    std::fs::write(folder.join("netlist.sp"), &subcircuit.text).expect("netlist");
    let session = Session { name: format!("{CELL} {}", source.word()), folder, deck: deck.text.clone(), points: 1 };
    let log = ngspice::run_session(&session).expect("ngspice session");
    let levels = ladder::cell_fractions(header, cell.ecsm);
    let raw = measure::read_log(&log, CELL, "tt", header.vdd(), &levels, &deck.edges, &[], &[], &[]).expect("the point's line");
    let raw = states::merge(header, &cell, raw).expect("side states");

    let edge = raw.edges.iter().find(|e| e.arc == ARC && e.edge == "rise").expect("CLK->Q rise");
    let middle = ladder::position(&levels, 0.5).expect("the 50 % level");
    assert_eq!(edge.points.len(), 1);
    edge.points[0].crossings[middle] * 1e12
}

#[test]
fn dfxbp_2_on_each_netlist_against_an_independent_deck() {
    let header = Header::from_file(&kit().liberty(kit::corner("tt").unwrap())).expect("the kit's tt Liberty");
    let extracted = delay_ps(&header, Source::Extracted);
    let plain = delay_ps(&header, Source::Plain);
    println!("{CELL} CLK->Q rise at {SLEW_NS} ns, {LOAD_PF} pF: extracted {extracted:.2} ps ({EXTRACTED_PS} ps), plain {plain:.2} ps ({PLAIN_PS} ps)");
    for (label, got, want) in [("extracted", extracted, EXTRACTED_PS), ("plain", plain, PLAIN_PS)] {
        let share = (got - want).abs() / want;
        assert!(share <= AGREEMENT, "{label}: {got:.2} ps against {want} ps, {:.2} % apart", 100.0 * share);
    }
}
