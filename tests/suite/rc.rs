// ---------------------------------------------------------------------------
// rc.rs: ideal RC through ngspice against its closed form
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};

use alcurve::data::header::Header;
use alcurve::proofs::rc::{self, Solver};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

#[test]
fn rc_deck_meets_the_closed_form() {
    let header = Header::from_file(&case("header_kit_like.lib")).unwrap();
    let solver = Solver {
        models: case("ideal_models.lib").display().to_string(),
        section: "tt".into(),
        scale: "1.0u".into(),
        options: "method=gear reltol=1e-4".into(),
    };
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("rc");
    let report = rc::simulate(&header, "tt", &solver, &folder).unwrap_or_else(|e| panic!("{e:#}"));
    assert_eq!(report.points.len(), rc::SLEWS.len() * rc::LOADS.len());
    for point in &report.points {
        let verdict = rc::judge(report.vdd, &report.levels, point);
        assert!(verdict.misses.is_empty(), "{}\n{}", verdict.lines.join("\n"), verdict.misses.join("\n"));
    }
    for (slew, load) in [(0, 0), (0, 1), (1, 0), (1, 1)] {
        let wave = folder.join(format!("wave_X-A_rise_{slew}_{load}.dat"));
        assert!(wave.is_file(), "{}: no waveform", wave.display());
    }
}
