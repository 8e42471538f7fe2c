// ---------------------------------------------------------------------------
// when_arcs.rs: xor2_1 when arcs against their own states
// ---------------------------------------------------------------------------

use std::path::Path;

use anyhow::{Context, Result, bail, ensure};

use alcurve::liberty::parse::{Group, numbers, parse_liberty};

const XOR: &str = "sky130_fd_sc_hd__xor2_1";

/// xor2_1's related pins, each with the other input
const PAIRS: [(&str, &str); 2] = [("A", "B"), ("B", "A")];

fn read_library(path: &Path) -> Group {
    let text = std::fs::read_to_string(path).unwrap_or_else(|e| panic!("{}: {e} (alcurve lib writes it first)", path.display()));
    parse_liberty(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()))
}

fn written_library() -> Group {
    read_library(&Path::new(env!("CARGO_MANIFEST_DIR")).join("build/lib/tt/alcurve_tt.lib"))
}

fn case_library() -> Group {
    read_library(&Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/when_tables.lib"))
}

/// Every timing group of a pin on one related pin.
fn timings<'a>(library: &'a Group, cell: &str, pin: &str, related_pin: &str) -> Result<Vec<&'a Group>> {
    let pin = library.cell_pin(cell, pin)?;
    Ok(pin.groups("timing").filter(|t| t.simple("related_pin") == Some(related_pin)).collect())
}

/// The one timing group of a pin on a related pin under a when.
fn timing_when<'a>(library: &'a Group, cell: &str, pin: &str, related_pin: &str, when: &str) -> Result<&'a Group> {
    let found: Vec<&Group> = timings(library, cell, pin, related_pin)?.into_iter().filter(|t| t.simple("when") == Some(when)).collect();
    match found.as_slice() {
        [one] => Ok(one),
        _ => bail!("{cell} {pin} from {related_pin} when {when}: {} timing groups", found.len()),
    }
}

/// An NLDM table of a timing group.
struct Table {
    slews: Vec<f64>,
    loads: Vec<f64>,
    values: Vec<Vec<f64>>,
}

impl Table {
    fn read(timing: &Group, name: &str) -> Result<Table> {
        let table = timing.groups(name).next().with_context(|| format!("no {name}"))?;
        let list = |key: &str| -> Result<Vec<f64>> { numbers(&table.complex(key).with_context(|| format!("{name}: no {key}"))?.join(",")) };
        let (slews, loads) = (list("index_1")?, list("index_2")?);
        let rows = table.complex("values").with_context(|| format!("{name}: no values"))?;
        let values = rows.iter().map(|row| numbers(row)).collect::<Result<Vec<_>>>().with_context(|| name.to_string())?;
        ensure!(
            values.len() == slews.len() && values.iter().all(|row| row.len() == loads.len()),
            "{name}: values are not {} x {}",
            slews.len(),
            loads.len()
        );
        Ok(Table { slews, loads, values })
    }

    /// The entry at a slew and a load that are both index values of the
    /// table. Two states on different grids are compared only where the grids
    /// share both values, so nothing is interpolated.
    fn at(&self, slew: f64, load: f64) -> Result<f64> {
        let i = self.slews.iter().position(|s| *s == slew).with_context(|| format!("slew {slew} ns is not in index_1"))?;
        let j = self.loads.iter().position(|c| *c == load).with_context(|| format!("load {load} pF is not in index_2"))?;
        Ok(self.values[i][j])
    }
}

/// The slower state's delay over the faster one's, which must reach `bound`.
fn lead(slower: f64, faster: f64, bound: f64) -> Result<f64> {
    ensure!(slower.is_finite() && faster.is_finite() && slower > 0.0 && faster > 0.0, "delays {slower} and {faster} ns");
    let ratio = slower / faster;
    ensure!(ratio >= bound, "{slower} ns over {faster} ns is {ratio:.3}, below {bound}");
    Ok(ratio)
}

// ---------------------------------------------------------------------------
// xor2_1 in the written library
// ---------------------------------------------------------------------------

#[test]
fn when_arcs_carry_the_xor_senses() {
    // positive with the other input low, negative with it high
    let library = written_library();
    for (related_pin, other) in PAIRS {
        let groups = timings(&library, XOR, "X", related_pin).unwrap();
        assert_eq!(groups.len(), 2, "X from {related_pin}: {} timing groups", groups.len());
        for (when, sense, level) in [(format!("!{other}"), "positive_unate", 0), (other.to_string(), "negative_unate", 1)] {
            let group = timing_when(&library, XOR, "X", related_pin, &when).unwrap();
            assert_eq!(group.simple("timing_sense"), Some(sense), "X from {related_pin} when {when}");
            let condition = format!("{other} == 1'b{level}");
            assert_eq!(group.simple("sdf_cond"), Some(condition.as_str()), "X from {related_pin} when {when}");
        }
    }
}

#[test]
fn each_when_arc_holds_its_own_state() {
    let library = written_library();
    for (related_pin, other) in PAIRS {
        let low = timing_when(&library, XOR, "X", related_pin, &format!("!{other}")).unwrap();
        let high = timing_when(&library, XOR, "X", related_pin, other).unwrap();
        let read = |group: &Group, name: &str| Table::read(group, name).unwrap_or_else(|e| panic!("X from {related_pin}: {e}"));
        let (low_rise, high_rise) = (read(low, "cell_rise"), read(high, "cell_rise"));
        let (low_fall, high_fall) = (read(low, "cell_fall"), read(high, "cell_fall"));
        println!("X from {related_pin}: {} slews with {other} low, {} with {other} high", low_rise.slews.len(), high_rise.slews.len());

        // corners of the other-low grid, which the other-high grid must share
        let (fastest, slowest) = (low_fall.slews[0], *low_fall.slews.last().unwrap());
        let (lightest, heaviest) = (low_fall.loads[0], *low_fall.loads.last().unwrap());
        let check = |slower: &Table, faster: &Table, slew: f64, load: f64, bound: f64, what: &str| {
            let at = |table: &Table| table.at(slew, load).unwrap_or_else(|e| panic!("X from {related_pin} {what}: {e}"));
            let ratio = lead(at(slower), at(faster), bound).unwrap_or_else(|e| panic!("X from {related_pin} {what} at slew {slew} ns, load {load} pF: {e}"));
            println!("X from {related_pin} {what} at slew {slew} ns, load {load} pF: {ratio:.3} (bound {bound})");
        };

        // fall, light load: with the other input high X falls at once through the series nfets, with it low only once the NOR node has risen
        check(&low_fall, &high_fall, fastest, lightest, 2.0, &format!("fall, {other} low over {other} high"));

        // fall, heaviest load: the other-low path ends in the single nfet X2, which outdrives the series pair
        check(&high_fall, &low_fall, fastest, heaviest, 1.1, &format!("fall, {other} high over {other} low"));

        // rise, slowest ramp: with the other input high, the falling input's own series nfet holds X down until the ramp nears ground
        check(&high_rise, &low_rise, slowest, lightest, 2.0, &format!("rise, {other} high over {other} low"));

        // printed only: at the fastest ramp the rise order is not the same for A and B, and at the heaviest load both states rise through the same pfets
        for (slew, load) in [(fastest, lightest), (fastest, heaviest)] {
            let (high_delay, low_delay) = (high_rise.at(slew, load).unwrap(), low_rise.at(slew, load).unwrap());
            println!("X from {related_pin} rise, {other} high over {other} low at slew {slew} ns, load {load} pF: {:.4}", high_delay / low_delay);
        }
    }
}

// ---------------------------------------------------------------------------
// the readers on tests/cases/when_tables.lib
// ---------------------------------------------------------------------------

#[test]
fn entries_only_at_index_values() {
    let library = case_library();
    let timing = timing_when(&library, "nokit_xor2", "X", "A", "!B").unwrap();
    let table = Table::read(timing, "cell_rise").unwrap();
    assert_eq!(table.at(0.1, 0.05).unwrap(), 5.0);
    assert_eq!(table.at(1.5, 0.001).unwrap(), 7.0);
    assert_eq!(table.at(1.5, 0.05).unwrap(), 11.0);

    // between index values in either axis, and in the last interval
    for (slew, load) in [(0.05, 0.001), (0.01, 0.01), (1.0, 0.05), (1.5, 0.03), (2.0, 0.001)] {
        assert!(table.at(slew, load).is_err(), "slew {slew} load {load}");
    }
}

#[test]
fn garbled_short_or_missing_tables_fail() {
    let library = case_library();
    let timing = timing_when(&library, "nokit_xor2", "X", "A", "!B").unwrap();
    let garbled = Table::read(timing, "cell_fall").err().expect("garbled cell_fall read").to_string();
    assert!(garbled.contains("cell_fall"), "{garbled}");
    let short = Table::read(timing, "rise_transition").err().expect("short rise_transition read").to_string();
    assert!(short.contains("not 2 x 2"), "{short}");
    assert!(Table::read(timing, "fall_transition").is_err());
}

#[test]
fn when_lookup_takes_exactly_one_group() {
    let library = case_library();
    assert!(timing_when(&library, "nokit_xor2", "X", "A", "!B").is_ok());
    let none = timing_when(&library, "nokit_xor2", "X", "A", "B").err().expect("no group").to_string();
    assert!(none.contains("0 timing groups"), "{none}");
    let two = timing_when(&library, "nokit_xor2", "X", "B", "A").err().expect("two groups").to_string();
    assert!(two.contains("2 timing groups"), "{two}");
    assert!(timing_when(&library, "nokit_xor2", "Y", "A", "!B").is_err());
}

#[test]
fn lead_just_past_its_bound() {
    assert!((lead(2.01, 1.0, 2.0).unwrap() - 2.01).abs() < 1e-12);
    assert!(lead(1.99, 1.0, 2.0).is_err());

    // the same pair in the other order, and delays that are not delays
    assert!(lead(1.0, 2.01, 2.0).is_err());
    for (slower, faster) in [(1.0, 0.0), (-3.0, -1.0), (f64::NAN, 1.0), (f64::INFINITY, 1.0)] {
        assert!(lead(slower, faster, 2.0).is_err(), "{slower} over {faster}");
    }
}
