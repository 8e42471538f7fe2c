// ---------------------------------------------------------------------------
// power.rs: alcurve check power's integration in ngspice, and its inputs
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use alcurve::data::header::Header;
use alcurve::data::netlist::Netlist;
use alcurve::kit;
use alcurve::proofs::power;
use alcurve::simulation::design::{DesignSetup, Transient};
use alcurve::simulation::ngspice::{self, Session};
use alcurve::writers::sdf::Environment;

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

/// An ideal cell charges a 100 fF port load from VPWR on every rising clock
/// edge of the power run's stimulus and empties it into VGND on every
/// falling one: the window's 20 rises draw 20 x C x VDD^2 from VPWR.
#[test]
fn a_capacitor_charged_once_a_cycle_draws_c_vdd_squared_a_cycle() {
    let header = Header::from_file(&case("header_kit_like.lib")).unwrap();
    let vdd = header.vdd();
    let netlist = Netlist::read(&case("power/charger.v")).unwrap();
    let text = std::fs::read_to_string(case("power/charger.sp")).unwrap();
    let subcircuits = BTreeMap::from([("charger".to_string(), kit::subcircuit(&text, "charger", "charger.sp").unwrap())]);
    let setup = DesignSetup {
        header: &header,
        models: case("ideal_models.lib").display().to_string(),
        section: "tt".into(),
        netlist: "netlist.sp".into(),
        scale: "1".into(),
        options: ".options method=gear reltol=1e-4".into(),
    };
    let load = 100e-15;
    let stimulus = power::stimulus("clk", &header, &Environment { input_slew: 0.05, port_load: load / 1e-12 });
    let window = power::window(&stimulus);
    let transient = Transient { stop: stimulus.stop(), tmax: power::TMAX_SECONDS };
    let deck = power::energy_deck(&setup, &netlist, &subcircuits, &stimulus.sources(&netlist).unwrap(), load, transient, window).unwrap();
    assert_eq!(deck.supplies, BTreeMap::from([("charger".to_string(), "vvpwr_charger".to_string())]));

    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("power").join("charger");
    let _ = std::fs::remove_dir_all(&folder);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("netlist.sp"), &subcircuits["charger"].text).unwrap();
    let session = Session { name: "charger".into(), folder: folder.clone(), deck: deck.text.clone(), points: 0 };
    let log = ngspice::run_session(&session).unwrap();
    let energies = power::read_energies(&log, "charger", &deck.supplies, vdd).unwrap();

    let per_cycle = energies["charger"] / power::CYCLES as f64;
    let expected = load * vdd * vdd;
    assert!(((per_cycle - expected) / expected).abs() < 0.01, "{:.3} fJ a cycle against C x VDD^2 = {:.3} fJ", per_cycle * 1e15, expected * 1e15);
}

#[test]
fn a_missing_vcd_fails_before_opensta_runs() {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("power").join("no_vcd");
    std::fs::create_dir_all(&folder).unwrap();
    let vcd = folder.join("counter.vcd");
    let _ = std::fs::remove_file(&vcd);
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let error = power::run_opensta(
        &case("sdf/chain.lib"),
        &case("sdf/chain.v"),
        "chain",
        &root.join("sta/counter.sdc"),
        &vcd,
        &root.join("sta"),
        &folder.join("sta_power.log"),
    )
    .unwrap_err();
    let error = format!("{error:#}");
    assert!(error.contains("the VCD") && error.contains("counter.vcd: missing"), "{error}");
    assert!(!folder.join("sta_power.log").exists());
}
