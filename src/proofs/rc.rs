// ---------------------------------------------------------------------------
// rc.rs: ideal RC ramp response through the cell engine
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::Path;

use anyhow::{Context, Result, bail};
use serde::Serialize;

use crate::data::cells::CellDesc;
use crate::data::header::{ArcGrid, Header};
use crate::data::ladder;
use crate::data::raw::Point;
use crate::kit::{self, Corner, Kit};
use crate::project::Settings;
use crate::simulation::deck::{self, Setup};
use crate::simulation::measure;
use crate::simulation::ngspice::{self, Session};

pub const TEMPLATE: &str = include_str!("../../templates/rc.sp");

/// subcircuit name in templates/rc.sp
pub const CELL: &str = "rc";

/// pull-up resistance, ohms
pub const RESISTANCE_OHM: f64 = 10e3;

/// slew indexes (library time units): ramps of 5 and 9 ps under the kit
/// header, the second 0.9 % of RC at 0.1 pF
pub const SLEWS: [f64; 2] = [0.003, 0.0054];

/// loads (capacitive_load_unit, pF in the kit): RC of 1 and 2 ns
pub const LOADS: [f64; 2] = [0.1, 0.2];

// grid bounds
pub const TAU_MIN_SECONDS: f64 = 0.5e-9;
pub const RAMP_SHARE_MAX: f64 = 0.01;

// judge bounds, relative
pub const CROSSING_ERROR_MAX: f64 = 0.01;
pub const HALF_ERROR_MAX: f64 = 0.01;
pub const TEN_NINETY_ERROR_MAX: f64 = 0.01;
pub const ENERGY_ERROR_MAX: f64 = 0.02;

/// The internal energy of the ideal RC may lie this share of C VDD^2 from none.
pub const INTERNAL_SHARE_MAX: f64 = 0.01;

/// The RC as a cell: A ramps up, X rises through RESISTANCE_OHM.
pub fn cell() -> Result<CellDesc> {
    let text = format!(
        r#"
cell = "{CELL}"
inputs = ["A"]
outputs = ["X"]
functions = {{ X = "A" }}
drive_kohm = {{ X = {kohm:?} }}
pincap = []

[[arc]]
pin = "X"
related_pin = "A"
timing_type = "combinational"
timing_sense = "positive_unate"
edges = [{{ out = "rise", init = [{{ A = 0 }}], before = {{ X = 0 }}, event = "A rise" }}]
"#,
        kohm = RESISTANCE_OHM / 1e3
    );
    // not CellDesc::from_text: its check wants a pincap state, and A's ramp always switches X
    toml::from_str::<CellDesc>(&text).context("rc cell description")
}

/// The subcircuit of templates/rc.sp for this VDD.
pub fn subcircuit(vdd: f64) -> Result<kit::Subcircuit> {
    let mut values: BTreeMap<&str, String> = BTreeMap::new();
    values.insert("resistance", format!("{RESISTANCE_OHM:e}"));
    values.insert("vdd", format!("{vdd}"));
    let text = deck::fill(TEMPLATE, &values)?;
    kit::subcircuit(&text, CELL, "templates/rc.sp")
}

pub fn grid() -> ArcGrid {
    ArcGrid {
        cell: CELL.to_string(),
        pin: "X".to_string(),
        related_pin: "A".to_string(),
        when: None,
        index_1: SLEWS.to_vec(),
        index_2: LOADS.to_vec(),
    }
}

/// Refuses a point whose RC is under TAU_MIN_SECONDS or whose ramp exceeds
/// RAMP_SHARE_MAX of RC: the closed form would then rest on the ramp's shape.
pub fn check_grid(header: &Header, grid: &ArcGrid) -> Result<()> {
    for slew in &grid.index_1 {
        for load in &grid.index_2 {
            let ramp = header.ramp_seconds(*slew, true);
            let tau = RESISTANCE_OHM * load * header.capacitive_load_unit.si;
            if tau.is_nan() || tau < TAU_MIN_SECONDS {
                bail!("rc slew {slew} load {load}: RC {tau:e} s is under {TAU_MIN_SECONDS:e} s");
            }
            if ramp.is_nan() || ramp <= 0.0 || ramp > RAMP_SHARE_MAX * tau {
                bail!("rc slew {slew} load {load}: ramp {ramp:e} s is not within {RAMP_SHARE_MAX} of RC {tau:e} s");
            }
        }
    }
    Ok(())
}

// closed form

/// Output over VDD of an RC low-pass driven by a 0-to-1 ramp of length
/// `ramp` (above zero), at `t` from the ramp's start.
pub fn response(t: f64, ramp: f64, tau: f64) -> f64 {
    if t <= 0.0 {
        0.0
    } else if t <= ramp {
        (t - tau * (-(-t / tau).exp_m1())) / ramp
    } else {
        1.0 - tau / ramp * (ramp / tau).exp_m1() * (-t / tau).exp()
    }
}

/// Time from the ramp's start at which the response reaches `level` (0 to 1).
pub fn crossing_from_start(level: f64, ramp: f64, tau: f64) -> f64 {
    if level < response(ramp, ramp, tau) {
        let (mut low, mut high) = (0.0, ramp);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if response(middle, ramp, tau) < level {
                low = middle;
            } else {
                high = middle;
            }
        }
        0.5 * (low + high)
    } else {
        -tau * (1.0 - level).ln() + tau * (tau / ramp * (ramp / tau).exp_m1()).ln()
    }
}

/// Crossing time of `level` from the input's threshold crossing at
/// `threshold` (0 to 1) of the ramp.
pub fn crossing_from_tin(level: f64, ramp: f64, tau: f64, threshold: f64) -> f64 {
    crossing_from_start(level, ramp, tau) - threshold * ramp
}

// report

#[derive(Debug, Clone, Serialize)]
pub struct Figure {
    pub measured: f64,
    pub closed_form: f64,
}

impl Figure {
    /// relative error; NaN when the measured figure is missing
    pub fn error(&self) -> f64 {
        (self.measured - self.closed_form) / self.closed_form
    }
}

/// One grid point, measured and closed form, in SI units.
#[derive(Debug, Clone, Serialize)]
pub struct PointReport {
    /// index_1 value, library time units
    pub slew: f64,
    /// index_2 value, capacitive_load_unit
    pub load: f64,
    /// input ramp 0-100 %
    pub ramp: f64,
    pub resistance: f64,
    pub capacitance: f64,
    pub tau: f64,
    /// seconds from tin, one a level
    pub measured: Vec<f64>,
    pub closed_form: Vec<f64>,
    pub half: Figure,
    pub ten_ninety: Figure,
    pub energy: Figure,
    /// internal energy, joules: none in an ideal RC
    pub internal: f64,
}

#[derive(Debug, Clone, Serialize)]
pub struct Report {
    pub command: String,
    pub vdd: f64,
    /// ladder fractions of VDD, ascending
    pub levels: Vec<f64>,
    pub points: Vec<PointReport>,
}

/// The closed-form figures of one measured point.
pub fn point_report(header: &Header, levels: &[f64], point: &Point) -> PointReport {
    let vdd = header.vdd();
    let ramp = header.ramp_seconds(point.slew, true);
    let threshold = header.thresholds.input_rise / 100.0;
    let capacitance = point.load * header.capacitive_load_unit.si;
    let tau = RESISTANCE_OHM * capacitance;
    let at = |fraction: f64| {
        ladder::position(levels, fraction)
            .and_then(|k| point.crossings.get(k).copied())
            .unwrap_or(f64::NAN)
    };
    PointReport {
        slew: point.slew,
        load: point.load,
        ramp,
        resistance: RESISTANCE_OHM,
        capacitance,
        tau,
        measured: point.crossings.clone(),
        closed_form: levels.iter().map(|l| crossing_from_tin(*l, ramp, tau, threshold)).collect(),
        half: Figure { measured: at(0.5), closed_form: std::f64::consts::LN_2 * tau },
        ten_ninety: Figure { measured: at(0.9) - at(0.1), closed_form: 9.0_f64.ln() * tau },
        energy: Figure { measured: vdd * point.supply_charge, closed_form: capacitance * vdd * vdd },
        internal: crate::library::power::internal_energy(vdd, capacitance, point, 0.0).unwrap_or(f64::NAN),
    }
}

// judge

/// Printed lines and misses of one point.
#[derive(Debug, Default)]
pub struct Verdict {
    pub lines: Vec<String>,
    pub misses: Vec<String>,
}

/// false for NaN as for an error past the bound
fn within(error: f64, bound: f64) -> bool {
    error.abs() <= bound
}

fn ps(seconds: f64) -> f64 {
    seconds / 1e-12
}

/// Every ladder crossing, the 50 % and 10-90 % times and the energy of one
/// point against the closed form; a missing or unordered crossing is a miss.
pub fn judge(vdd: f64, levels: &[f64], point: &PointReport) -> Verdict {
    let mut verdict = Verdict::default();
    let at = format!("slew {} load {}", point.slew, point.load);
    verdict.lines.push(format!(
        "{at}: ramp {:.2} ps, R {} ohm, C {:.4e} F, RC {:.2} ps",
        ps(point.ramp),
        point.resistance,
        point.capacitance,
        ps(point.tau)
    ));

    if point.measured.len() != levels.len() {
        verdict.misses.push(format!("{at}: {} crossings for {} levels", point.measured.len(), levels.len()));
    }
    for (k, level) in levels.iter().enumerate() {
        let figure = Figure {
            measured: point.measured.get(k).copied().unwrap_or(f64::NAN),
            closed_form: point.closed_form.get(k).copied().unwrap_or(f64::NAN),
        };
        let error = figure.error();
        verdict.lines.push(format!(
            "  level {:.4} V {:5.1} %  measured {:9.3} ps  closed form {:9.3} ps  error {:6.3} %",
            level * vdd,
            level * 100.0,
            ps(figure.measured),
            ps(figure.closed_form),
            error * 100.0
        ));
        if !figure.measured.is_finite() {
            verdict.misses.push(format!("{at}: level {:.4} V ({:.1} %) has no crossing", level * vdd, level * 100.0));
        } else if !within(error, CROSSING_ERROR_MAX) {
            verdict.misses.push(format!(
                "{at}: level {:.4} V ({:.1} %) {:.3} % off the closed form (bound {} %)",
                level * vdd,
                level * 100.0,
                error * 100.0,
                CROSSING_ERROR_MAX * 100.0
            ));
        }
    }

    // crossing times strictly increasing with level
    for k in 1..point.measured.len() {
        if point.measured[k].partial_cmp(&point.measured[k - 1]) != Some(std::cmp::Ordering::Greater) {
            verdict.misses.push(format!(
                "{at}: waveform not monotone: level {:.1} % at {:.3} ps, level {:.1} % at {:.3} ps",
                levels.get(k - 1).unwrap_or(&f64::NAN) * 100.0,
                ps(point.measured[k - 1]),
                levels.get(k).unwrap_or(&f64::NAN) * 100.0,
                ps(point.measured[k])
            ));
        }
    }

    let figures = [
        ("50 %", "ln2 RC", &point.half, HALF_ERROR_MAX, 1e-12, "ps"),
        ("10-90 %", "ln9 RC", &point.ten_ninety, TEN_NINETY_ERROR_MAX, 1e-12, "ps"),
        ("energy", "C VDD^2", &point.energy, ENERGY_ERROR_MAX, 1e-15, "fJ"),
    ];

    // every coulomb drawn goes into the load, so nothing is left inside
    let full = point.capacitance * vdd * vdd;
    verdict.lines.push(format!("  internal measured {:9.3} fJ  none, bound {:.3} fJ", point.internal / 1e-15, INTERNAL_SHARE_MAX * full / 1e-15));
    if !within(point.internal, INTERNAL_SHARE_MAX * full) {
        verdict.misses.push(format!(
            "{at}: internal energy {:.3} fJ, past {} % of C VDD^2 from none",
            point.internal / 1e-15,
            INTERNAL_SHARE_MAX * 100.0
        ));
    }
    for (name, closed_name, figure, bound, scale, unit) in figures {
        let error = figure.error();
        verdict.lines.push(format!(
            "  {name:<8} measured {:9.3} {unit}  {closed_name} {:9.3} {unit}  error {:6.3} %",
            figure.measured / scale,
            figure.closed_form / scale,
            error * 100.0
        ));
        if !within(error, bound) {
            verdict.misses.push(format!(
                "{at}: {name} {:.3} {unit} is {:.3} % off {closed_name} {:.3} {unit} (bound {} %)",
                figure.measured / scale,
                error * 100.0,
                figure.closed_form / scale,
                bound * 100.0
            ));
        }
    }
    verdict
}

// session

/// Model file and solver settings of the session.
pub struct Solver {
    pub models: String,
    pub section: String,
    pub scale: String,
    pub options: String,
}

/// Writes the subcircuit and deck into `folder`, runs ngspice there and reads
/// its log into the report.
pub fn simulate(header: &Header, corner: &str, solver: &Solver, folder: &Path) -> Result<Report> {
    if folder.exists() {
        std::fs::remove_dir_all(folder).with_context(|| format!("{}: cannot empty", folder.display()))?;
    }
    std::fs::create_dir_all(folder).with_context(|| format!("{}: cannot make", folder.display()))?;
    let cell = cell()?;
    let subcircuit = subcircuit(header.vdd())?;
    std::fs::write(folder.join("netlist.sp"), &subcircuit.text)
        .with_context(|| format!("{}: cannot write netlist.sp", folder.display()))?;
    let grid = grid();
    check_grid(header, &grid)?;
    let setup = Setup {
        header,
        models: solver.models.clone(),
        section: solver.section.clone(),
        netlist: "netlist.sp".to_string(),
        scale: solver.scale.clone(),
        options: solver.options.clone(),
        ports: subcircuit.ports.clone(),
        step_scale: 1.0,
        tmax_scale: 1.0,
        window_scale: 1.0,
    };
    let deck = deck::cell_deck(&setup, &cell, std::slice::from_ref(&grid))?;
    let session = Session {
        name: CELL.to_string(),
        folder: folder.to_path_buf(),
        deck: deck.text.clone(),
        points: grid.index_1.len() * grid.index_2.len(),
    };
    let log = ngspice::run_session(&session)?;
    let levels = ladder::fractions(header);
    let raw = measure::read_log(&log, CELL, corner, header.vdd(), &levels, &deck.edges, &deck.pincaps, &deck.inputs, &deck.leakages)?;
    let points = raw.edges.iter().flat_map(|e| &e.points).map(|p| point_report(header, &levels, p)).collect();
    Ok(Report { command: "alcurve rc".to_string(), vdd: header.vdd(), levels, points })
}

/// `alcurve rc`: the RC through the kit's models and solver settings into
/// BUILD/CORNER/rc/, judged against the closed form.
pub fn command(kit: &Kit, corner: &Corner, header: &Header, build: &Path) -> Result<()> {
    let settings = Settings::read(Path::new("."), kit, None)?;
    let solver = Solver {
        models: kit.models().display().to_string(),
        section: corner.section.to_string(),
        scale: settings.scale,
        options: settings.options,
    };
    let folder = build.join(corner.name).join("rc");
    let report = simulate(header, corner.name, &solver, &folder)?;
    let path = folder.join("rc.json");
    std::fs::write(&path, serde_json::to_string_pretty(&report)?)
        .with_context(|| format!("{}: cannot write", path.display()))?;

    let mut misses = Vec::new();
    for point in &report.points {
        let verdict = judge(report.vdd, &report.levels, point);
        for line in &verdict.lines {
            println!("{line}");
        }
        misses.extend(verdict.misses);
    }
    println!("{}: {} points, {} misses", path.display(), report.points.len(), misses.len());
    if !misses.is_empty() {
        bail!("alcurve rc: {} misses\n  {}", misses.len(), misses.join("\n  "));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::raw::OutputLevels;

    fn header() -> Header {
        Header::from_file(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/tests/cases/header_kit_like.lib"))).unwrap()
    }

    /// A point at slew 0.006 and load 0.1 measured exactly on the closed form.
    fn exact_point(header: &Header) -> Point {
        let ramp = header.ramp_seconds(0.006, true);
        let tau = RESISTANCE_OHM * 0.1e-12;
        let threshold = header.thresholds.input_rise / 100.0;
        let crossings =
            ladder::fractions(header).iter().map(|l| crossing_from_tin(*l, ramp, tau, threshold)).collect();
        Point {
            slew: 0.006,
            load: 0.1,
            tpre: 1e-9,
            t1: 9e-9,
            tin: 1e-9 + 0.5 * ramp,
            crossings,
            supply_charge: 0.1e-12 * header.vdd(),
            output_end: header.vdd(),
            window_end: 8e-9,
            outputs: vec![OutputLevels { pin: "X".into(), before: 0.0, end: header.vdd(), window_end: header.vdd() }],
            ..Default::default()
        }
    }

    fn misses(header: &Header, point: &Point) -> Vec<String> {
        let levels = ladder::fractions(header);
        judge(header.vdd(), &levels, &point_report(header, &levels, point)).misses
    }

    #[test]
    fn exact_point_passes() {
        let header = header();
        assert_eq!(misses(&header, &exact_point(&header)), Vec::<String>::new());
    }

    #[test]
    fn crossing_bound_is_one_percent() {
        let header = header();
        let mut point = exact_point(&header);
        point.crossings[0] *= 1.0099;
        assert!(misses(&header, &point).is_empty());
        point.crossings[0] *= 1.0101 / 1.0099;
        let found = misses(&header, &point);
        assert_eq!(found.len(), 1, "{found:?}");
        assert!(found[0].contains("level 0.0360 V (2.0 %) 1.010 % off"), "{found:?}");
    }

    #[test]
    fn energy_bound_is_two_percent() {
        let header = header();
        // the output level moves with the charge, so the internal energy stays none
        let mut point = exact_point(&header);
        point.supply_charge *= 1.0199;
        point.outputs[0].window_end *= 1.0199;
        assert!(misses(&header, &point).is_empty());
        point.supply_charge *= 1.0201 / 1.0199;
        point.outputs[0].window_end *= 1.0201 / 1.0199;
        let found = misses(&header, &point);
        assert!(found.len() == 1 && found[0].contains("energy"), "{found:?}");
    }

    #[test]
    fn internal_energy_bound_is_one_percent() {
        // 100 fF at 1.8 V: C VDD^2 = 324 fJ, so 3.24 fJ from none
        let header = header();
        let mut point = exact_point(&header);
        point.supply_charge *= 1.0099;
        assert!(misses(&header, &point).is_empty());
        point.supply_charge *= 1.0101 / 1.0099;
        let found = misses(&header, &point);
        assert!(found.len() == 1 && found[0].contains("internal energy 3.272 fJ"), "{found:?}");

        // no output levels: no internal energy, a miss
        let mut bare = exact_point(&header);
        bare.outputs.clear();
        assert!(misses(&header, &bare).iter().any(|m| m.contains("internal energy NaN")));
    }

    #[test]
    fn non_monotone_waveform_fails() {
        let header = header();
        let mut point = exact_point(&header);
        point.crossings.swap(4, 5);
        assert!(misses(&header, &point).iter().any(|m| m.contains("not monotone")));
    }

    #[test]
    fn missing_level_fails() {
        let header = header();
        let mut point = exact_point(&header);
        point.crossings.pop();
        let found = misses(&header, &point);
        assert!(found.iter().any(|m| m.contains("12 crossings for 13 levels")), "{found:?}");
        assert!(found.iter().any(|m| m.contains("(98.0 %) has no crossing")), "{found:?}");

        let mut point = exact_point(&header);
        point.crossings[6] = f64::NAN;
        let found = misses(&header, &point);
        assert!(found.iter().any(|m| m.contains("(50.0 %) has no crossing")), "{found:?}");
        assert!(found.iter().any(|m| m.contains(": 50 % NaN ps")), "{found:?}");
    }

    #[test]
    fn half_crossing_by_hand() {
        // RC 1 ns, ramp 10 ps: ln2 RC + RC ln((e^0.01 - 1) / 0.01) - 5 ps
        //   = 693.147181 ps + 5.004167 ps - 5 ps = 693.151347 ps
        let half = crossing_from_tin(0.5, 10e-12, 1e-9, 0.5);
        assert!((half - 693.151347e-12).abs() < 1e-18, "{half:e}");
    }

    #[test]
    fn closed_form_matches_integration() {
        // RK4 on dv/dt = (u(t) - v) / RC, ramps shorter and longer than RC
        for (ramp, tau) in [(10e-12, 1e-9), (3e-9, 1e-9)] {
            let input = |t: f64| (t / ramp).min(1.0);
            let slope = |t: f64, v: f64| (input(t) - v) / tau;
            let step = ramp.min(tau) / 1000.0;
            let mut v = 0.0;
            // t from the step count, so that the ramp's corner falls on a step
            for n in 0..((ramp + 5.0 * tau) / step) as usize {
                let t = n as f64 * step;
                let k1 = slope(t, v);
                let k2 = slope(t + step / 2.0, v + step / 2.0 * k1);
                let k3 = slope(t + step / 2.0, v + step / 2.0 * k2);
                let k4 = slope(t + step, v + step * k3);
                v += step / 6.0 * (k1 + 2.0 * k2 + 2.0 * k3 + k4);
                assert!((response(t + step, ramp, tau) - v).abs() < 1e-9, "ramp {ramp:e} at {t:e}");
            }
            // each crossing lands on its level, inside the ramp or after it
            for level in [0.02, 0.3, 0.5, 0.98] {
                let crossing = crossing_from_start(level, ramp, tau);
                assert!((response(crossing, ramp, tau) - level).abs() < 1e-12, "ramp {ramp:e} level {level}");
            }
        }
    }

    #[test]
    fn grid_bounds_refuse() {
        let header = header();
        check_grid(&header, &grid()).unwrap();
        let mut short = grid();
        short.index_1 = vec![0.001];
        short.index_2 = vec![0.049];
        assert!(format!("{:#}", check_grid(&header, &short).unwrap_err()).contains("is under"));
        let mut slow = grid();
        slow.index_1 = vec![0.0061];
        assert!(format!("{:#}", check_grid(&header, &slow).unwrap_err()).contains("ramp"));
    }

    #[test]
    fn template_ports() {
        let subcircuit = subcircuit(1.8).unwrap();
        assert_eq!(subcircuit.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "X"]);
        assert!(subcircuit.text.contains("(1 - v(A) / 1.8) * v(X) / 1e4"), "{}", subcircuit.text);
    }
}
