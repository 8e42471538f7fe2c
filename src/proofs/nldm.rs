// ---------------------------------------------------------------------------
// nldm.rs: NLDM delay and transition tables against direct runs at unseen
// points
// ---------------------------------------------------------------------------
//
// The transition is the difference of two crossings over the derate, so a
// bound on each crossing (the ECSM check) does not bound it: two crossings
// each 2 ps off in opposite senses move a 30 ps transition by 4 ps. Here the
// written cell_rise/cell_fall and rise_transition/fall_transition tables are
// interpolated as the library is read and held against the delay and the
// transition that the direct run gives, under the written library's own
// thresholds and slew_derate_from_library.

use anyhow::{Context, Result, bail};

use crate::data::cells::Sense;
use crate::data::interp;
use crate::data::ladder;
use crate::data::model::{Library, Table};
use crate::data::raw::EdgeResult;
use crate::liberty::header::Reading;
use crate::proofs::ecsm::bound;

/// Columns of the comparisons file that `alcurve check ecsm` writes.
pub const CSV_HEADER: &str = "cell,arc,edge,table,slew,load,direct_ps,table_ps,error_ps,bound_ps,listed\n";

/// The two tables of an edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Delay,
    Transition,
}

pub const KINDS: [Kind; 2] = [Kind::Delay, Kind::Transition];

/// Liberty's name of the table of this kind for an output edge.
pub fn table_name(kind: Kind, edge: Sense) -> &'static str {
    match (kind, edge) {
        (Kind::Delay, Sense::Rise) => "cell_rise",
        (Kind::Delay, Sense::Fall) => "cell_fall",
        (Kind::Transition, Sense::Rise) => "rise_transition",
        (Kind::Transition, Sense::Fall) => "fall_transition",
    }
}

/// The delay and transition tables of one edge, values and slew index in
/// library time units, load index in library capacitance units.
#[derive(Debug, Clone, PartialEq)]
pub struct EdgeNldm {
    pub delay: Table,
    pub transition: Table,
}

impl EdgeNldm {
    pub fn table(&self, kind: Kind) -> &Table {
        match kind {
            Kind::Delay => &self.delay,
            Kind::Transition => &self.transition,
        }
    }
}

/// The tables of an arc's edge as a written library holds them: the timing
/// group of the output pin with this related pin and `when`, or None when
/// the library holds no such cell, pin or timing group, or neither table.
pub fn from_library(library: &Library, cell: &str, pin: &str, related_pin: &str, when: Option<&str>, edge: Sense) -> Result<Option<EdgeNldm>> {
    let Some(cell_model) = library.cells.iter().find(|c| c.name == cell) else {
        return Ok(None);
    };
    let Some(pin_model) = cell_model.pins.iter().find(|p| p.name == pin) else {
        return Ok(None);
    };
    let mut groups = pin_model.timing.iter().filter(|t| t.related_pin == related_pin && t.when.as_deref() == when);
    let Some(timing) = groups.next() else {
        return Ok(None);
    };
    let at = format!("{cell} {related_pin}->{pin}{}", when.map(|w| format!(" when {w}")).unwrap_or_default());
    if groups.next().is_some() {
        bail!("{at}: two timing groups");
    }
    let (delay, transition) = match edge {
        Sense::Rise => (&timing.cell_rise, &timing.rise_transition),
        Sense::Fall => (&timing.cell_fall, &timing.fall_transition),
    };
    match (delay, transition) {
        (None, None) => Ok(None),
        (Some(delay), Some(transition)) => Ok(Some(EdgeNldm { delay: delay.clone(), transition: transition.clone() })),
        (None, Some(_)) => bail!("{at}: {} but no {}", table_name(Kind::Transition, edge), table_name(Kind::Delay, edge)),
        (Some(_), None) => bail!("{at}: {} but no {}", table_name(Kind::Delay, edge), table_name(Kind::Transition, edge)),
    }
}

/// The delay and the transition of one run in seconds: the crossing of the
/// output threshold (crossings count from the input threshold) and the time
/// between the slew thresholds over the derate, or `widest_trip` over the
/// derate where the run's side states recorded it. `levels` are the run's
/// fractions of VDD, one a crossing.
pub fn figures(header: &Reading, levels: &[f64], edge: Sense, crossings: &[f64], widest_trip: Option<f64>) -> Result<[f64; 2]> {
    let t = &header.thresholds;
    let (output, lower, upper) = match edge {
        Sense::Rise => (t.output_rise, t.slew_lower_rise, t.slew_upper_rise),
        Sense::Fall => (t.output_fall, t.slew_lower_fall, t.slew_upper_fall),
    };
    if crossings.len() != levels.len() {
        bail!("{} crossings for {} levels", crossings.len(), levels.len());
    }
    let at = |pct: f64| -> Result<f64> {
        let k = ladder::position(levels, pct / 100.0).with_context(|| format!("no {pct} % level among the crossings"))?;
        let time = crossings[k];
        if !time.is_finite() {
            bail!("the {pct} % crossing is garbled ({time})");
        }
        Ok(time)
    };
    let own = match edge {
        Sense::Rise => at(upper)? - at(lower)?,
        Sense::Fall => at(lower)? - at(upper)?,
    };
    // stored results are read back to within an ulp or so
    let trip = match widest_trip {
        Some(widest) if !widest.is_finite() || widest < own - 1e-9 * own.abs() => {
            bail!("widest transition over the side states {widest} is garbled or below the run's own {own}")
        }
        Some(widest) => widest,
        None => own,
    };
    Ok([at(output)?, trip / header.slew_derate_from_library])
}

/// One table interpolated at an unseen point against its direct run.
#[derive(Debug, Clone, PartialEq)]
pub struct Comparison {
    pub kind: Kind,
    pub slew: f64,
    pub load: f64,
    /// seconds
    pub direct: f64,
    pub table: f64,
}

impl Comparison {
    pub fn error(&self) -> f64 {
        (self.table - self.direct).abs()
    }

    /// error over the ECSM check's bound (5 % or 2 ps, the larger): above 1
    /// is a miss
    pub fn ratio(&self) -> f64 {
        self.error() / bound(self.direct)
    }
}

/// Both tables at every unseen point of the edge. `header` is the reading
/// (thresholds, derate and time unit) that the tables were written under;
/// `levels` are the direct run's fractions of VDD.
pub fn compare(tables: &EdgeNldm, header: &Reading, direct: &EdgeResult, levels: &[f64], edge: Sense) -> Result<Vec<Comparison>> {
    if direct.points.is_empty() {
        bail!("{} {}: no direct point", direct.arc, direct.edge);
    }
    let time_unit = header.time_unit.si;
    let mut comparisons = Vec::with_capacity(2 * direct.points.len());
    for point in &direct.points {
        let at = || format!("slew {} load {}", point.slew, point.load);
        let direct_figures = figures(header, levels, edge, &point.crossings, point.widest_trip).with_context(|| format!("{}: direct run", at()))?;
        for (kind, value) in KINDS.into_iter().zip(direct_figures) {
            let table = tables.table(kind);
            let model = interp::bilinear(&table.index_1, &table.index_2, &table.values, point.slew, point.load)
                .with_context(|| format!("{} {}", table_name(kind, edge), at()))?;
            comparisons.push(Comparison { kind, slew: point.slew, load: point.load, direct: value, table: model * time_unit });
        }
    }
    Ok(comparisons)
}

/// One line of the comparisons file, in the columns of CSV_HEADER.
pub fn csv_row(cell: &str, arc: &str, edge: Sense, c: &Comparison, listed: bool) -> String {
    format!(
        "{cell},{arc},{},{},{},{},{:.4},{:.4},{:.4},{:.4},{listed}\n",
        edge.name(),
        table_name(c.kind, edge),
        c.slew,
        c.load,
        c.direct * 1e12,
        c.table * 1e12,
        c.error() * 1e12,
        bound(c.direct) * 1e12
    )
}

/// The comparison of this kind with the largest error against its bound.
pub fn worst(comparisons: &[Comparison], kind: Kind) -> Option<&Comparison> {
    comparisons.iter().filter(|c| c.kind == kind).fold(None, |worst: Option<&Comparison>, c| match worst {
        Some(w) if w.ratio() >= c.ratio() => Some(w),
        _ => Some(c),
    })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::raw::Point;
    use crate::liberty::parse::parse_liberty;
    use crate::liberty::read::read_library;

    fn case(name: &str) -> String {
        std::fs::read_to_string(std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)).unwrap()
    }

    /// The header case, with its slew_derate_from_library set to one half
    /// when the name ends in " derate 0.5"; time unit 1 ns, capacitance 1 pF.
    fn header_text(header: &str) -> String {
        match header.strip_suffix(" derate 0.5") {
            Some(name) => {
                let text = case(name);
                assert!(text.contains("slew_derate_from_library : 1.0000000000;"));
                text.replace("slew_derate_from_library : 1.0000000000;", "slew_derate_from_library : 0.5;")
            }
            None => case(header),
        }
    }

    /// One cell whose Q-CLK rise tables are 2 x 2 and every corner differs.
    fn library_text(transition_values: &str) -> String {
        format!(
            "library (l) {{ lu_table_template (t2) {{ variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; \
             index_1 (\"0.1, 0.5\"); index_2 (\"0.01, 0.1\"); }}\n\
             cell (c) {{ area : 1.0; pin (CLK) {{ direction : input; clock : true; capacitance : 0.002; }}\n\
             pin (Q) {{ direction : output; function : \"CLK\"; timing () {{ related_pin : \"CLK\"; timing_type : rising_edge; timing_sense : non_unate;\n\
             cell_rise (t2) {{ index_1 (\"0.1, 0.5\"); index_2 (\"0.01, 0.1\"); values (\"0.20, 0.30\", \"0.24, 0.38\"); }}\n\
             rise_transition (t2) {{ index_1 (\"0.1, 0.5\"); index_2 (\"0.01, 0.1\"); values ({transition_values}); }} }} }} }} }}\n"
        )
    }

    /// The reading of the header case, and the library: the reading is taken
    /// as the check takes it, from the library group's own attributes.
    fn read(header: &str, transition_values: &str) -> (Reading, Library) {
        let header = Reading::from_library(&parse_liberty(&header_text(header)).unwrap()).unwrap();
        (header, read_library(&parse_liberty(&library_text(transition_values)).unwrap()).unwrap())
    }

    fn direct(slew: f64, load: f64, crossings: Vec<f64>) -> EdgeResult {
        EdgeResult {
            arc: "Q-CLK".into(),
            pin: "Q".into(),
            related_pin: "CLK".into(),
            edge: "rise".into(),
            index_1: vec![0.1, 0.5],
            index_2: vec![0.01, 0.1],
            points: vec![Point { slew, load, tpre: 0.0, t1: 1e-9, tin: 0.0, crossings, supply_charge: 0.0, output_end: 1.8, ..Default::default() }],
            side_states: None,
        }
    }

    fn comparison(kind: Kind, direct_ps: f64, table_ps: f64) -> Comparison {
        Comparison { kind, slew: 0.1, load: 0.01, direct: direct_ps * 1e-12, table: table_ps * 1e-12 }
    }

    #[test]
    fn two_picoseconds_rule_a_short_transition() {
        // 30 ps: 5 % would be 1.5 ps, the floor is 2 ps
        assert!(comparison(Kind::Transition, 30.0, 31.99).ratio() < 1.0);
        assert!(comparison(Kind::Transition, 30.0, 32.01).ratio() > 1.0);
        assert!(comparison(Kind::Transition, 30.0, 28.01).ratio() < 1.0);
        assert!(comparison(Kind::Transition, 30.0, 27.99).ratio() > 1.0);
    }

    #[test]
    fn five_percent_rules_a_long_transition() {
        // 100 ps: bound 5 ps
        assert!(comparison(Kind::Transition, 100.0, 104.99).ratio() < 1.0);
        assert!(comparison(Kind::Transition, 100.0, 105.01).ratio() > 1.0);
        assert!(comparison(Kind::Delay, 100.0, 95.01).ratio() < 1.0);
        assert!(comparison(Kind::Delay, 100.0, 94.99).ratio() > 1.0);
    }

    #[test]
    fn a_row_holds_the_columns_of_the_header() {
        let row = csv_row("c", "Q-CLK", Sense::Fall, &comparison(Kind::Transition, 30.0, 33.0), false);
        assert_eq!(row, "c,Q-CLK,fall,fall_transition,0.1,0.01,30.0000,33.0000,3.0000,2.0000,false\n");
        assert_eq!(row.split(',').count(), CSV_HEADER.split(',').count());
    }

    #[test]
    fn the_worst_of_each_kind_is_found_in_either_order() {
        let small = comparison(Kind::Transition, 400.0, 405.0);
        let large = comparison(Kind::Transition, 30.0, 33.0);
        let delay = comparison(Kind::Delay, 30.0, 40.0);
        for list in [vec![small.clone(), large.clone(), delay.clone()], vec![delay.clone(), large.clone(), small.clone()]] {
            assert_eq!(worst(&list, Kind::Transition), Some(&large));
            assert_eq!(worst(&list, Kind::Delay), Some(&delay));
        }
        assert_eq!(worst(&[small], Kind::Delay), None);
    }

    /// Crossings at 20, 50 and 80 % of 0.1, 0.25 and 0.34 ns: a 250 ps delay
    /// and a 240 ps transition by hand. The same run under the same header
    /// but for `slew_derate_from_library : 0.5` has twice the transition.
    #[test]
    fn a_direct_point_by_hand() {
        let (header, library) = read("header_kit_like.lib", "\"0.10, 0.20\", \"0.30, 0.40\"");
        let levels = [0.2, 0.5, 0.8];
        let tables = from_library(&library, "c", "Q", "CLK", None, Sense::Rise).unwrap().unwrap();

        // halfway in both axes: the mean of the corners, 0.25 ns each
        let run = direct(0.3, 0.055, vec![0.10e-9, 0.25e-9, 0.34e-9]);
        let comparisons = compare(&tables, &header, &run, &levels, Sense::Rise).unwrap();
        let delay = worst(&comparisons, Kind::Delay).unwrap();
        let transition = worst(&comparisons, Kind::Transition).unwrap();
        assert!((delay.direct - 250e-12).abs() < 1e-18 && (delay.table - 280e-12).abs() < 1e-18, "{delay:?}");
        assert!((transition.direct - 240e-12).abs() < 1e-18 && (transition.table - 250e-12).abs() < 1e-18, "{transition:?}");

        // off the grid in both axes in the last interval of neither: slew a
        // quarter, load three quarters of the way
        let run = direct(0.2, 0.0775, vec![0.10e-9, 0.25e-9, 0.34e-9]);
        let comparisons = compare(&tables, &header, &run, &levels, Sense::Rise).unwrap();
        // 0.10 (1-u)(1-v) + 0.30 u(1-v) + 0.20 (1-u)v + 0.40 uv, u = 0.25, v = 0.75
        let by_hand = 0.10 * 0.75 * 0.25 + 0.30 * 0.25 * 0.25 + 0.20 * 0.75 * 0.75 + 0.40 * 0.25 * 0.75;
        assert!((worst(&comparisons, Kind::Transition).unwrap().table - by_hand * 1e-9).abs() < 1e-18);

        let (half, library) = read("header_kit_like.lib derate 0.5", "\"0.10, 0.20\", \"0.30, 0.40\"");
        assert_eq!(half.slew_derate_from_library, 0.5);
        let tables = from_library(&library, "c", "Q", "CLK", None, Sense::Rise).unwrap().unwrap();
        let comparisons = compare(&tables, &half, &run, &levels, Sense::Rise).unwrap();
        let transition = worst(&comparisons, Kind::Transition).unwrap();
        assert!((transition.direct - 480e-12).abs() < 1e-18, "{transition:?}");
        assert!((worst(&comparisons, Kind::Delay).unwrap().direct - 250e-12).abs() < 1e-18);
    }

    /// A point folded from side states is held to the widest transition
    /// over them, which can never be below its own state's.
    #[test]
    fn a_folded_direct_point_is_held_to_its_widest_trip() {
        let (header, library) = read("header_kit_like.lib", "\"0.10, 0.20\", \"0.30, 0.40\"");
        let tables = from_library(&library, "c", "Q", "CLK", None, Sense::Rise).unwrap().unwrap();
        let mut run = direct(0.3, 0.055, vec![0.10e-9, 0.25e-9, 0.34e-9]);
        run.points[0].widest_trip = Some(0.30e-9);
        let comparisons = compare(&tables, &header, &run, &[0.2, 0.5, 0.8], Sense::Rise).unwrap();
        assert!((worst(&comparisons, Kind::Transition).unwrap().direct - 300e-12).abs() < 1e-18);
        assert!((worst(&comparisons, Kind::Delay).unwrap().direct - 250e-12).abs() < 1e-18);

        run.points[0].widest_trip = Some(0.20e-9);
        let error = format!("{:#}", compare(&tables, &header, &run, &[0.2, 0.5, 0.8], Sense::Rise).unwrap_err());
        assert!(error.contains("below the run's own"), "{error}");
    }

    #[test]
    fn a_fall_reads_its_trip_the_other_way() {
        let (header, _) = read("header_kit_like.lib", "\"0.1, 0.2\", \"0.3, 0.4\"");
        let fall = figures(&header, &[0.2, 0.5, 0.8], Sense::Fall, &[0.34e-9, 0.25e-9, 0.10e-9], None).unwrap();
        assert!((fall[0] - 250e-12).abs() < 1e-18 && (fall[1] - 240e-12).abs() < 1e-18, "{fall:?}");
        let swapped = figures(&header, &[0.2, 0.5, 0.8], Sense::Rise, &[0.34e-9, 0.25e-9, 0.10e-9], None).unwrap();
        assert!(swapped[1] < 0.0);
    }

    #[test]
    fn missing_or_garbled_inputs_fail_naming_what_is_missing() {
        let (header, library) = read("header_kit_like.lib", "\"0.1, 0.2\", \"0.3, 0.4\"");
        let tables = from_library(&library, "c", "Q", "CLK", None, Sense::Rise).unwrap().unwrap();
        assert!(from_library(&library, "c", "Q", "CLK", None, Sense::Fall).unwrap().is_none());
        assert!(from_library(&library, "c", "Q", "CLK", Some("D"), Sense::Rise).unwrap().is_none());

        // no direct point
        let mut empty = direct(0.3, 0.055, vec![0.1e-9, 0.2e-9, 0.3e-9]);
        empty.points.clear();
        let error = compare(&tables, &header, &empty, &[0.2, 0.5, 0.8], Sense::Rise).unwrap_err().to_string();
        assert!(error.contains("no direct point"), "{error}");

        // a direct run short of its 80 % crossing
        let error = format!("{:#}", compare(&tables, &header, &direct(0.3, 0.055, vec![0.1e-9, 0.2e-9]), &[0.2, 0.5], Sense::Rise).unwrap_err());
        assert!(error.contains("no 80 % level") && error.contains("slew 0.3 load 0.055"), "{error}");
        let error = format!("{:#}", compare(&tables, &header, &direct(0.3, 0.055, vec![0.1e-9, f64::NAN, 0.3e-9]), &[0.2, 0.5, 0.8], Sense::Rise).unwrap_err());
        assert!(error.contains("50 % crossing is garbled"), "{error}");

        // a point outside the table
        let error = format!("{:#}", compare(&tables, &header, &direct(0.6, 0.055, vec![0.1e-9, 0.2e-9, 0.3e-9]), &[0.2, 0.5, 0.8], Sense::Rise).unwrap_err());
        assert!(error.contains("cell_rise slew 0.6"), "{error}");

        // a garbled table: a row short of a value
        let group = parse_liberty(&library_text("\"0.1, 0.2\", \"0.3\"")).unwrap();
        let error = format!("{:#}", read_library(&group).unwrap_err());
        assert!(error.contains("rise_transition") && error.contains("values row 2"), "{error}");
    }
}
