// ---------------------------------------------------------------------------
// leakage_window.rs: leakage window and step bound against finer runs
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alcurve::data::cells::CellDesc;
use alcurve::data::header::Header;
use alcurve::data::ladder;
use alcurve::data::raw::LeakageState;
use alcurve::kit::{self, Kit};
use alcurve::project::Settings;
use alcurve::simulation::deck::{LeakageWindow, Setup, leakage_deck};
use alcurve::simulation::measure;
use alcurve::simulation::ngspice::{self, Session};

const CELL: &str = "sky130_fd_sc_hd__dfxbp_2";

/// Largest difference allowed against the standard run, as a share of it.
const AGREEMENT: f64 = 0.05;

fn root() -> &'static Path {
    Path::new(env!("CARGO_MANIFEST_DIR"))
}

fn kit() -> Kit {
    let pdk = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    Kit { root: PathBuf::from(pdk).join("sky130A") }
}

/// The leakage runs of the cell alone, in one ngspice session, over `window`.
fn states(header: &Header, label: &str, window: &LeakageWindow) -> Vec<LeakageState> {
    let kit = kit();
    let settings = Settings::read(root(), &kit, None).expect("signoff configuration");
    let subcircuit = settings.subcircuit(CELL).expect("the cell's subcircuit");
    let cell = CellDesc::from_file(&root().join("cells").join(format!("{CELL}.toml"))).expect("cell file");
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
    let (deck, runs) = leakage_deck(&setup, &cell, window).expect("leakage deck");
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("leakage_window").join(label);
    std::fs::create_dir_all(&folder).expect("run folder");
    std::fs::write(folder.join("netlist.sp"), &subcircuit.text).expect("netlist");
    let session = Session { name: format!("{CELL} {label}"), folder, deck, points: runs.len() };
    let log = ngspice::run_session(&session).expect("ngspice session");
    let levels = ladder::fractions(header);
    measure::read_log(&log, CELL, "tt", header.vdd(), &levels, &[], &[], &[], &runs).expect("leakage lines").leakage
}

#[test]
fn leakage_agrees_with_a_doubled_window_and_a_tenth_of_the_step() {
    let header = Header::from_file(&kit().liberty(kit::corner("tt").unwrap())).expect("the kit's tt Liberty");
    let standard = LeakageWindow::STANDARD;
    let doubled = LeakageWindow { window: 2.0 * standard.window, ..standard };
    let finer = LeakageWindow { tmax: standard.tmax / 10.0, ..standard };
    let base = states(&header, "standard", &standard);
    assert_eq!(base.len(), 8, "dfxbp_2 has eight states");

    let mut misses = Vec::new();
    for (label, window) in [("doubled window", &doubled), ("tenth of the step", &finer)] {
        let other = states(&header, &label.replace(' ', "_"), window);
        assert_eq!(other.len(), base.len(), "{label}: states");
        println!("{label}: settle {:e} s, window {:e} s, step bound {:e} s", window.settle, window.window, window.tmax);
        println!("{:<22} {:>12} {:>12} {:>8} {:>12} {:>12} {:>8}", "when", "VPWR A", "other", "diff %", "VPB A", "other", "diff %");
        for (a, b) in base.iter().zip(&other) {
            assert_eq!(a.when, b.when, "{label}: state order");
            let share = |x: f64, y: f64| (y - x).abs() / x.abs();
            let (dpwr, dpb) = (share(a.vpwr, b.vpwr), share(a.vpb, b.vpb));
            println!(
                "{:<22} {:>12.4e} {:>12.4e} {:>8.3} {:>12.4e} {:>12.4e} {:>8.3}",
                a.when,
                a.vpwr,
                b.vpwr,
                100.0 * dpwr,
                a.vpb,
                b.vpb,
                100.0 * dpb
            );
            if dpwr > AGREEMENT || dpb > AGREEMENT {
                misses.push(format!("{label} {}: VPWR {:.2} %, VPB {:.2} %", a.when, 100.0 * dpwr, 100.0 * dpb));
            }
        }
    }
    assert!(misses.is_empty(), "{misses:#?}");
}
