// ---------------------------------------------------------------------------
// histo.rs: error histograms on hand-made inputs
// ---------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::Command;

use alcurve::data::classes::ArcClass;
use alcurve::proofs::histo::{self, ArcTable, Inputs, Sample, Source};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/histo").join(name)
}

fn inputs(report: &str, reference: &str, ecsm: &str, nldm: &str, playback: &str, paths: &str) -> Inputs {
    Inputs {
        report: case(report),
        reference: case(reference),
        ecsm: case(ecsm),
        nldm: case(nldm),
        playback: case(playback),
        paths: case(paths),
        library: case("library.lib"),
    }
}

fn all_inputs() -> Inputs {
    inputs("report.json", "reference.tt.csv", "ecsm_tt.csv", "nldm_tt.csv", "playback.csv", "paths.csv")
}

fn table() -> ArcTable {
    ArcTable::read(&case("library.lib")).unwrap()
}

fn text(name: &str) -> String {
    std::fs::read_to_string(case(name)).unwrap()
}

fn of(samples: &[Sample], class: ArcClass, source: Source) -> Vec<&Sample> {
    samples.iter().filter(|s| s.class == class && s.source == source).collect()
}

fn close(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-9
}

fn error_of(message: impl std::fmt::Display) -> String {
    message.to_string()
}

#[test]
fn histo_counts_and_medians_match_hand_values() {
    let samples = histo::gather(&all_inputs(), "tt").unwrap();

    // flop arcs: +1 %, -2 % (98 against the 100 end), +0.4 % (100.4 against the 100 end); the ss item is left out
    let flop = of(&samples, ArcClass::Flop, Source::Arcs);
    let summary = histo::summarise(&flop, Source::Arcs.bins()).unwrap();
    assert_eq!(summary.count, 3);
    assert!(close(summary.median_abs, 1.0), "{}", summary.median_abs);
    assert!(close(summary.median_signed, 0.4), "{}", summary.median_signed);
    assert!(close(summary.worst.error_pct, -2.0));
    assert_eq!(summary.worst.point, "slew");
    // bins: -2 in [-2.0, -1.5), 0.4 in [0.0, 0.5), 1 in [1.0, 1.5)
    assert_eq!((summary.bins[7], summary.bins[11], summary.bins[13]), (1, 1, 1));

    // clear arcs: +3 % (a fail), -0.5 %
    let clear = of(&samples, ArcClass::Clear, Source::Arcs);
    let summary = histo::summarise(&clear, Source::Arcs.bins()).unwrap();
    assert_eq!(summary.count, 2);
    assert!(close(summary.median_abs, 1.75), "{}", summary.median_abs);
    assert!(close(summary.median_signed, 1.25), "{}", summary.median_signed);
    assert_eq!(clear.iter().filter(|s| s.miss.is_some()).count(), 1);

    // one arc each in the other classes
    for (class, error) in [
        (ArcClass::LatchData, 1.0),
        (ArcClass::LatchEnable, -1.0),
        (ArcClass::ClockGate, 0.5),
        (ArcClass::Combinational, 0.0),
    ] {
        let these = of(&samples, class, Source::Arcs);
        assert_eq!(these.len(), 1, "{class:?}");
        assert!(close(these[0].error_pct, error), "{class:?} {}", these[0].error_pct);
    }

    // flop reference: -20 % and +10 %
    let reference = of(&samples, ArcClass::Flop, Source::Reference);
    let summary = histo::summarise(&reference, Source::Reference.bins()).unwrap();
    assert_eq!(summary.count, 2);
    assert!(close(summary.median_abs, 15.0));
    assert!(close(summary.median_signed, -5.0));
    assert!(reference.iter().all(|s| s.miss.is_none()));

    // flop ECSM: one edge misses once, at 2.0001 ps against 2 ps
    let ecsm = of(&samples, ArcClass::Flop, Source::Ecsm);
    assert_eq!(ecsm.len(), 3);
    assert_eq!(of(&samples, ArcClass::Clear, Source::Ecsm).len(), 1);

    // flop NLDM: +1 %, +6.7 % (2.01 ps against 2 ps, a miss), -1 %
    let nldm = of(&samples, ArcClass::Flop, Source::Nldm);
    let summary = histo::summarise(&nldm, Source::Nldm.bins()).unwrap();
    assert_eq!(summary.count, 3);
    assert!(close(summary.median_abs, 1.0), "{}", summary.median_abs);
    assert!(close(summary.median_signed, 1.0), "{}", summary.median_signed);
    assert!(close(summary.worst.error_pct, 6.7), "{}", summary.worst.error_pct);
    assert_eq!(summary.worst.point, "slew 0.2 load 0.01 rise_transition");
    // bins: -1 in [-1.0, -0.5), +1 in [1.0, 1.5), +6.7 over
    assert_eq!((summary.bins[9], summary.bins[13], summary.bins[21]), (1, 1, 1));
    assert_eq!(nldm.iter().filter(|s| s.miss.is_some()).count(), 1);

    // clear NLDM: -1 % and +1 %; one latch-d row within, one listed latch-enable row past its bound
    assert_eq!(of(&samples, ArcClass::Clear, Source::Nldm).len(), 2);
    assert!(of(&samples, ArcClass::LatchData, Source::Nldm).iter().all(|s| s.miss.is_none()));
    let enable = of(&samples, ArcClass::LatchEnable, Source::Nldm);
    assert_eq!(enable.len(), 1);
    assert!(close(enable[0].error_pct, 6.0), "{}", enable[0].error_pct);
    assert!(enable[0].miss.as_ref().unwrap().note.ends_with(", listed in signoff/pending"));

    // latch-d playback: +1 % (written 1.0009, within the agreement), -1 %, +2 %
    let latch_d = of(&samples, ArcClass::LatchData, Source::Playback);
    let summary = histo::summarise(&latch_d, Source::Playback.bins()).unwrap();
    assert_eq!(summary.count, 3);
    assert!(close(summary.median_abs, 1.0), "{}", summary.median_abs);
    assert!(close(summary.median_signed, 1.0), "{}", summary.median_signed);
    assert!(close(summary.worst.error_pct, 2.0));
    assert!(latch_d.iter().all(|s| s.miss.is_none()));

    // latch-enable playback: +12 % and -11 % miss, 0 % and +9 % do not
    let latch_enable = of(&samples, ArcClass::LatchEnable, Source::Playback);
    let summary = histo::summarise(&latch_enable, Source::Playback.bins()).unwrap();
    assert_eq!(summary.count, 4);
    assert!(close(summary.median_abs, 10.0), "{}", summary.median_abs);
    assert!(close(summary.median_signed, 4.5), "{}", summary.median_signed);
    assert!(close(summary.worst.error_pct, 12.0));
    assert_eq!(summary.worst.point, "slew 0.1 load 0.0005");
    // bins: -11 under, 0 in [0, 1), 9 in [9, 10], 12 over
    assert_eq!((summary.bins[0], summary.bins[11], summary.bins[20], summary.bins[21]), (1, 1, 1, 1));
    assert_eq!(summary.bins.iter().sum::<usize>(), 4);
    assert_eq!(latch_enable.iter().filter(|s| s.miss.is_some()).count(), 2);
    assert_eq!(of(&samples, ArcClass::Flop, Source::Playback).len(), 1);

    // paths: +3, -2, +12 (a miss), +1, +1 (written 1.0009), -0.5 %
    let paths = of(&samples, ArcClass::Path, Source::Paths);
    let summary = histo::summarise(&paths, Source::Paths.bins()).unwrap();
    assert_eq!(summary.count, 6);
    assert!(close(summary.median_abs, 1.5), "{}", summary.median_abs);
    assert!(close(summary.median_signed, 1.0), "{}", summary.median_signed);
    assert!(close(summary.worst.error_pct, 12.0));
    assert_eq!((summary.worst.arc(), summary.worst.point.as_str()), ("_16_/Q fall->_17_/D".to_string(), "cycle 4, sdf"));
    // bins: -2 in [-2, -1), -0.5 in [-1, 0), both +1 in [1, 2), +3 in [3, 4), +12 over
    assert_eq!((summary.bins[9], summary.bins[10], summary.bins[12], summary.bins[14], summary.bins[21]), (1, 1, 2, 1, 1));
    assert_eq!(paths.iter().filter(|s| s.miss.is_some()).count(), 1);
    // paths fill their own class alone
    assert!(samples.iter().all(|s| (s.class == ArcClass::Path) == (s.source == Source::Paths)));

    // arcs 1, ECSM 1, NLDM 2 (two edges), playback 1 (one edge), paths 1
    assert_eq!(histo::miss_count(&samples), 6);
}

/// Label and count of the histogram rows under a class and source title.
fn report_rows(report: &str, title: &str) -> Vec<(String, usize)> {
    report
        .lines()
        .skip_while(|line| !line.starts_with(title))
        .skip(1)
        .take_while(|line| !line.starts_with("  misses"))
        .filter_map(|line| line.split_once(" % | "))
        .map(|(label, rest)| (label.trim().to_string(), rest.split_whitespace().next().unwrap().parse().unwrap()))
        .collect()
}

#[test]
fn histo_report_rows_run_from_the_first_to_the_last_sample() {
    let samples = histo::gather(&all_inputs(), "tt").unwrap();
    let report = histo::render(&samples, "tt", &all_inputs());

    // flop arcs: -2, +0.4 and +1 % with empty bins between
    let labels = ["[-2.0, -1.5)", "[-1.5, -1.0)", "[-1.0, -0.5)", "[-0.5, 0.0)", "[0.0, 0.5)", "[0.5, 1.0)", "[1.0, 1.5)"];
    let counts = [1, 0, 0, 0, 1, 0, 1];
    let expected: Vec<(String, usize)> = labels.iter().map(|l| l.to_string()).zip(counts).collect();
    assert_eq!(report_rows(&report, "-- flop / arcs:"), expected, "{report}");

    // latch-enable playback: the underflow and the overflow hold samples, so all 22 rows are shown
    let rows = report_rows(&report, "-- latch-enable / playback:");
    assert_eq!(rows.len(), 22, "{report}");
    assert_eq!(rows[0], ("< -10.0".to_string(), 1));
    assert_eq!(rows[20], ("[9.0, 10.0]".to_string(), 1));
    assert_eq!(rows[21], ("> 10.0".to_string(), 1));

    // flop NLDM: -1 % up to the overflow
    let rows = report_rows(&report, "-- flop / nldm:");
    assert_eq!(rows.len(), 13, "{report}");
    assert_eq!((rows[0].clone(), rows[12].clone()), (("[-1.0, -0.5)".to_string(), 1), ("> 5.0".to_string(), 1)));

    // NLDM follows ECSM in every arc class
    let at = |title: &str| report.find(title).unwrap_or_else(|| panic!("{title}: {report}"));
    assert!(at("-- flop / ecsm:") < at("-- flop / nldm:") && at("-- flop / nldm:") < at("-- flop / playback:"), "{report}");
    assert!(report.contains("-- clock-gate / nldm: no arcs"), "{report}");
    assert!(report.contains("\nnldm       ") && report.contains("nldm_tt.csv (7 errors)"), "{report}");

    // paths: -2 % up to the overflow
    let rows = report_rows(&report, "-- path / paths:");
    assert_eq!(rows.len(), 13, "{report}");
    assert_eq!((rows[0].clone(), rows[12].clone()), (("[-2.0, -1.0)".to_string(), 1), ("> 10.0".to_string(), 1)));

    // a source that cannot fill a class is left out of it
    assert!(report.contains("== path\n-- path / paths: "), "{report}");
    assert!(!report.contains("-- flop / paths") && !report.contains("-- path / arcs"), "{report}");
    assert!(!report.contains("-- path / nldm"), "{report}");

    // the CSV still holds every sample
    assert_eq!(histo::csv(&samples).unwrap().lines().count(), 1 + samples.len());
}

#[test]
fn histo_the_worst_arc_is_found_in_both_orders() {
    let samples = histo::gather(&all_inputs(), "tt").unwrap();
    let mut clear = of(&samples, ArcClass::Clear, Source::Arcs);
    for _ in 0..2 {
        let summary = histo::summarise(&clear, Source::Arcs.bins()).unwrap();
        assert!(close(summary.worst.error_pct, 3.0), "{}", summary.worst.error_pct);
        assert_eq!(summary.worst.point, "delay");
        clear.reverse();
    }
}

#[test]
fn histo_the_worst_side_state_end_is_taken() {
    let samples = histo::read_arcs(&text("report.json"), "report.json", "tt", &table()).unwrap();
    // [100, 99] against 98: the first end; [100.2, 100] against 100.4: the second end
    let slew = samples.iter().find(|s| s.point == "slew" && s.related_pin == "CLK").unwrap();
    assert!(close(slew.error_pct, -2.0), "{}", slew.error_pct);
    let between = samples.iter().find(|s| s.point == "delay/between").unwrap();
    assert!(close(between.error_pct, 0.4), "{}", between.error_pct);
}

#[test]
fn histo_an_ecsm_error_just_past_the_bound_misses() {
    let samples = histo::read_ecsm(&text("ecsm_tt.csv"), "ecsm_tt.csv", &table()).unwrap();
    // 2.0001 ps misses; 1.9999 ps and exactly 2 ps against a bound of 2 ps do not
    let misses: Vec<bool> = samples.iter().map(|s| s.miss.is_some()).collect();
    assert_eq!(misses, [true, false, false, false]);
    assert!(close(samples[0].error_pct, 2.0001 / 40.0 * 100.0));
    assert!(close(samples[3].error_pct, -1.0), "sign of model below reference");
    let lines = histo::miss_lines(&samples.iter().collect::<Vec<_>>(), true);
    assert_eq!(lines.len(), 1);
    assert!(lines[0].contains("CLK->Q rise") && lines[0].contains("1 of 3 points"), "{}", lines[0]);
}

fn nldm(name: &str) -> Vec<Sample> {
    histo::read_nldm(&text(name), name, &table()).unwrap()
}

fn nldm_error(name: &str) -> String {
    error_of(histo::read_nldm(&text(name), name, &table()).unwrap_err())
}

#[test]
fn histo_an_nldm_error_just_past_the_bound_misses() {
    let samples = nldm("nldm_bound.csv");
    // a 30 ps transition (bound 2 ps): 2.01 ps misses, 1.99 ps and exactly
    // 2 ps do not; a 100 ps transition (bound 5 ps): 5.01 % misses, 4.99 %
    // and exactly 5 % do not; 3.33 ps on 66.6 ps is exactly 5 % as well
    let misses: Vec<bool> = samples.iter().map(|s| s.miss.is_some()).collect();
    assert_eq!(misses, [true, false, false, true, false, false, false]);
    assert!(close(samples[0].error_pct, 6.7), "{}", samples[0].error_pct);
    assert!(close(samples[1].error_pct, -1.99 / 30.0 * 100.0), "sign of table below direct");
    assert!(close(samples[3].error_pct, 5.01), "{}", samples[3].error_pct);
    assert!(close(samples[4].error_pct, -4.99), "{}", samples[4].error_pct);
    // exactly 5 % stays in the last bin, also on 66.6 ps where the division leaves float noise
    for sample in &samples[5..] {
        assert_eq!(sample.error_pct, 5.0, "{}", sample.point);
        assert_eq!(Source::Nldm.bins().place(sample.error_pct), 20);
    }

    let sample = &samples[3];
    assert_eq!((sample.class, sample.source, sample.cell.as_str()), (ArcClass::Clear, Source::Nldm, "sky130_fd_sc_hd__dfrtp_4"));
    assert_eq!(
        (sample.arc(), sample.edge.as_str(), sample.point.as_str()),
        ("RESET_B->Q".to_string(), "fall", "slew 0.2 load 0.01 fall_transition")
    );

    let lines = histo::miss_lines(&samples.iter().collect::<Vec<_>>(), true);
    assert_eq!(lines.len(), 2, "{lines:?}");
    assert_eq!(
        lines[0],
        "sky130_fd_sc_hd__dfrtp_4 CLK->Q rise: worst +6.700 % (2.0100 ps against a bound of 2.0000 ps) \
         at slew 0.2 load 0.01 rise_transition; 1 of 3 points miss"
    );
    assert_eq!(
        lines[1],
        "sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall: worst +5.010 % (5.0100 ps against a bound of 5.0000 ps) \
         at slew 0.2 load 0.01 fall_transition; 1 of 4 points miss"
    );
}

#[test]
fn histo_the_worst_nldm_miss_of_an_edge_is_found_in_both_orders() {
    let forward = nldm("nldm_worst.csv");
    let backward = histo::read_nldm(&reversed("nldm_worst.csv"), "reversed", &table()).unwrap();
    for samples in [&forward, &backward] {
        // CLK->Q fall: cell_fall 12 ps against 10 ps (+6 %, 1.2 bounds),
        // fall_transition 2.2 ps against 2 ps (+7.33 %, 1.1 bounds)
        let flop: Vec<&Sample> = samples.iter().filter(|s| s.class == ArcClass::Flop).collect();
        let summary = histo::summarise(&flop, Source::Nldm.bins()).unwrap();
        assert!(close(summary.worst.error_pct, 2.2 / 30.0 * 100.0), "{}", summary.worst.error_pct);
        assert_eq!(summary.worst.point, "slew 0.3 load 0.02 fall_transition");
        let lines = histo::miss_lines(&flop, true);
        assert_eq!(
            lines,
            ["sky130_fd_sc_hd__dfrtp_4 CLK->Q fall: worst +6.000 % (12.0000 ps against a bound of 10.0000 ps) \
              at slew 0.2 load 0.01 cell_fall; 2 of 2 points miss"]
        );

        let clear: Vec<&Sample> = samples.iter().filter(|s| s.class == ArcClass::Clear).collect();
        assert_eq!(
            histo::miss_lines(&clear, true),
            ["sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall: worst -6.000 % (6.0000 ps against a bound of 5.0000 ps, \
              listed in signoff/pending) at slew 0.2 load 0.01 cell_fall; 1 of 1 points miss"]
        );
    }
}

#[test]
fn histo_bad_nldm_inputs_fail() {
    let error = nldm_error("nldm_bad_header.csv");
    assert!(error.contains("nldm_bad_header.csv line 1") && error.contains("header"), "{error}");

    let error = nldm_error("nldm_short_row.csv");
    assert!(error.contains("nldm_short_row.csv line 3") && error.contains("10 fields, expected 11"), "{error}");

    let error = nldm_error("nldm_garbled.csv");
    assert!(error.contains("nldm_garbled.csv line 3") && error.contains("table_ps '3o.5000'"), "{error}");

    let error = nldm_error("nldm_bad_edge.csv");
    assert!(error.contains("nldm_bad_edge.csv line 3") && error.contains("edge 'up'"), "{error}");

    let error = nldm_error("nldm_unknown_table.csv");
    assert!(error.contains("nldm_unknown_table.csv line 3") && error.contains("table 'rise_constraint'"), "{error}");

    let error = nldm_error("nldm_other_edge.csv");
    assert!(error.contains("nldm_other_edge.csv line 3") && error.contains("table cell_fall on a rise edge"), "{error}");

    // 0.0002 ps off |table - direct| is within the agreement, 0.0003 ps is not
    let error = nldm_error("nldm_disagrees.csv");
    assert!(error.contains("nldm_disagrees.csv line 3") && error.contains("error_ps 1.0003 disagrees"), "{error}");

    let error = nldm_error("nldm_header_only.csv");
    assert!(error.contains("nldm_header_only.csv") && error.contains("no rows under the header"), "{error}");

    let error = error_of(histo::read_nldm("", "empty.csv", &table()).unwrap_err());
    assert!(error.contains("empty.csv") && error.contains("empty file"), "{error}");

    // edits of a good row, each on line 2
    let good = text("nldm_pass.csv");
    for (from, to, expected) in [
        (",100.0000,101.0000,1.0000,", ",0.0000,101.0000,101.0000,", "direct_ps is zero"),
        (",1.0000,5.0000,false", ",1.0000,0.0000,false", "bound_ps 0 is not positive"),
        (",1.0000,5.0000,false", ",1.0000,-5.0000,false", "bound_ps -5 is not positive"),
        (",5.0000,false", ",5.0000,yes", "listed 'yes'"),
        (",101.0000,1.0000,", ",101.0000,-1.0000,", "error_ps -1.0000 disagrees"),
        (",100.0000,101.0000,", ",inf,101.0000,", "direct_ps 'inf'"),
        (",1.0000,5.0000,", ",NaN,5.0000,", "error_ps 'NaN'"),
        (",0.2,0.01,", ",0.2,0..01,", "load '0..01'"),
        (",Q-CLK,rise,cell_rise", ",QCLK,rise,cell_rise", "arc 'QCLK'"),
    ] {
        let edited = good.replacen(from, to, 1);
        assert_ne!(edited, good, "{from}");
        let error = error_of(histo::read_nldm(&edited, "edited.csv", &table()).unwrap_err());
        assert!(error.contains("edited.csv line 2") && error.contains(expected), "{expected}: {error}");
    }

    let missing = inputs("report.json", "reference.tt.csv", "ecsm_tt.csv", "absent.csv", "playback.csv", "paths.csv");
    let error = error_of(histo::gather(&missing, "tt").unwrap_err());
    assert!(error.contains("absent.csv") && error.contains("cannot read") && error.contains("alcurve check ecsm"), "{error}");
}

fn playback(name: &str) -> Vec<Sample> {
    histo::read_playback(&text(name), name, &table()).unwrap()
}

/// The body lines of a CSV file in reverse order, under its header.
fn reversed(name: &str) -> String {
    let text = text(name);
    let mut lines: Vec<&str> = text.lines().collect();
    lines[1..].reverse();
    lines.join("\n") + "\n"
}

#[test]
fn histo_a_playback_error_just_past_the_bound_misses() {
    let samples = playback("playback_bound.csv");
    // 400 ps against 440.04 (+10.01 %) and 359.96 (-10.01 %) miss; 439.96,
    // 360.04 (9.99 %) and 100.1 against 110.11 (exactly 10 %) do not
    let misses: Vec<bool> = samples.iter().map(|s| s.miss.is_some()).collect();
    assert_eq!(misses, [true, false, false, true, false]);
    assert!(close(samples[0].error_pct, 10.01), "{}", samples[0].error_pct);
    assert!(close(samples[1].error_pct, 9.99), "{}", samples[1].error_pct);
    assert_eq!(samples[2].error_pct, 10.0);
    assert!(close(samples[3].error_pct, -10.01), "sign of playback below transistor");
    // exactly 10 % stays in the last bin
    assert_eq!(Source::Playback.bins().place(samples[2].error_pct), 20);
    assert_eq!(samples[2].point, "slew 0.3 load 0.01 buf_2 alone");
    let lines = histo::miss_lines(&samples.iter().collect::<Vec<_>>(), true);
    assert_eq!(lines.len(), 2, "{lines:?}");
    assert!(lines[0].contains("CLK->Q fall") && lines[0].contains("1 of 2 points"), "{}", lines[0]);
    assert!(lines[1].contains("CLK->Q rise") && lines[1].contains("1 of 3 points"), "{}", lines[1]);
    assert!(lines[1].contains("40.040 ps against a bound of 40.000 ps, buf_2 not alone"), "{}", lines[1]);
}

#[test]
fn histo_the_worst_playback_miss_of_an_edge_is_found_in_both_orders() {
    let forward = playback("playback.csv");
    let backward = histo::read_playback(&reversed("playback.csv"), "reversed", &table()).unwrap();
    for samples in [&forward, &backward] {
        let enable: Vec<&Sample> = samples.iter().filter(|s| s.class == ArcClass::LatchEnable).collect();
        let lines = histo::miss_lines(&enable, true);
        assert_eq!(lines.len(), 1, "{lines:?}");
        assert!(lines[0].starts_with("sky130_fd_sc_hd__dlxtn_1 GATE_N->Q fall: worst +12.000 %"), "{}", lines[0]);
        assert!(lines[0].contains("2 of 3 points miss"), "{}", lines[0]);
    }
    // the error comes from the times, not from error_pct
    assert!(close(forward[0].error_pct, 1.0), "{}", forward[0].error_pct);
}

#[test]
fn histo_bad_playback_inputs_fail() {
    let error = error_of(histo::read_playback(&text("playback_garbled.csv"), "playback_garbled.csv", &table()).unwrap_err());
    assert!(error.contains("playback_garbled.csv line 3") && error.contains("27o.500"), "{error}");

    let error = error_of(histo::read_playback(&text("playback_short_row.csv"), "playback_short_row.csv", &table()).unwrap_err());
    assert!(error.contains("playback_short_row.csv line 3") && error.contains("10 fields"), "{error}");

    let error = error_of(histo::read_playback(&text("playback_bad_header.csv"), "playback_bad_header.csv", &table()).unwrap_err());
    assert!(error.contains("playback_bad_header.csv line 1") && error.contains("header"), "{error}");

    // 1.0009 against 1 % is within the agreement, 1.0011 is not
    let error = error_of(histo::read_playback(&text("playback_disagrees.csv"), "playback_disagrees.csv", &table()).unwrap_err());
    assert!(error.contains("playback_disagrees.csv line 3") && error.contains("error_pct 1.0011 disagrees"), "{error}");

    let error = error_of(histo::read_playback(&text("playback_bad_buf2.csv"), "playback_bad_buf2.csv", &table()).unwrap_err());
    assert!(error.contains("playback_bad_buf2.csv line 2") && error.contains("buf2_alone 'yes'"), "{error}");

    let error = error_of(histo::read_playback(&text("playback_empty.csv"), "playback_empty.csv", &table()).unwrap_err());
    assert!(error.contains("playback_empty.csv") && error.contains("empty file"), "{error}");

    let error = error_of(
        histo::gather(&inputs("report.json", "reference.tt.csv", "ecsm_tt.csv", "nldm_tt.csv", "absent.csv", "paths.csv"), "tt")
            .unwrap_err(),
    );
    assert!(error.contains("absent.csv") && error.contains("cannot read") && error.contains("alcurve check playback"), "{error}");
}

fn paths(name: &str) -> Vec<Sample> {
    histo::read_paths(&text(name), name).unwrap()
}

fn paths_error(name: &str) -> String {
    error_of(histo::read_paths(&text(name), name).unwrap_err())
}

#[test]
fn histo_a_path_error_just_past_the_bound_misses() {
    let samples = paths("paths_bound.csv");
    // 400 ps against 440.04 (+10.01 %) and 359.96 (-10.01 %) miss; 439.96,
    // 360.04 (9.99 %) and 100.1 against 110.11 (exactly 10 %) do not
    let misses: Vec<bool> = samples.iter().map(|s| s.miss.is_some()).collect();
    assert_eq!(misses, [true, false, false, true, false]);
    assert!(close(samples[0].error_pct, 10.01), "{}", samples[0].error_pct);
    assert!(close(samples[1].error_pct, 9.99), "{}", samples[1].error_pct);
    assert_eq!(samples[2].error_pct, 10.0);
    assert!(close(samples[3].error_pct, -10.01), "sign of STA below ngspice");
    assert!(close(samples[4].error_pct, -9.99), "{}", samples[4].error_pct);
    // exactly 10 % stays in the last bin
    assert_eq!(Source::Paths.bins().place(samples[2].error_pct), 20);

    let sample = &samples[0];
    assert_eq!((sample.class, sample.source, sample.cell.as_str()), (ArcClass::Path, Source::Paths, "counter"));
    assert_eq!((sample.arc(), sample.edge.as_str(), sample.point.as_str()), ("_16_/Q rise->_17_/D".to_string(), "fall", "cycle 2, sdf"));

    let lines = histo::miss_lines(&samples.iter().collect::<Vec<_>>(), true);
    assert_eq!(lines.len(), 2, "{lines:?}");
    assert!(lines[0].starts_with("counter _16_/Q fall->_17_/D rise: worst -10.010 %"), "{}", lines[0]);
    assert!(lines[0].contains("at cycle 3, dcalc; 1 of 2 cycles miss"), "{}", lines[0]);
    assert!(lines[1].starts_with("counter _16_/Q rise->_17_/D fall: worst +10.010 %"), "{}", lines[1]);
    assert!(lines[1].contains("(40.040 ps against a bound of 40.000 ps) at cycle 2, sdf; 1 of 2 cycles miss"), "{}", lines[1]);
}

#[test]
fn histo_the_worst_path_is_found_in_both_orders() {
    let forward = paths("paths_worst.csv");
    let backward = histo::read_paths(&reversed("paths_worst.csv"), "reversed").unwrap();
    for samples in [&forward, &backward] {
        let all: Vec<&Sample> = samples.iter().collect();
        let summary = histo::summarise(&all, Source::Paths.bins()).unwrap();
        assert!(close(summary.worst.error_pct, -14.0), "{}", summary.worst.error_pct);
        assert_eq!(summary.worst.point, "cycle 3, sdf");

        // _16_/Q rise->_17_/D misses in cycles 2 and 3 with sdf, the worse
        // named; dcalc and the second path are listed apart
        let lines = histo::miss_lines(&all, true);
        assert_eq!(lines.len(), 3, "{lines:?}");
        assert!(lines[0].contains("_16_/Q rise->_17_/D fall: worst +11.000 %") && lines[0].contains("cycle 3, dcalc"), "{}", lines[0]);
        assert!(lines[1].contains("_16_/Q rise->_17_/D fall: worst -14.000 %"), "{}", lines[1]);
        assert!(lines[1].contains("at cycle 3, sdf; 2 of 2 cycles miss"), "{}", lines[1]);
        assert!(lines[2].contains("_17_/Q rise->_18_/D rise: worst +11.000 %"), "{}", lines[2]);
    }
}

#[test]
fn histo_bad_paths_inputs_fail() {
    let error = paths_error("paths_bad_header.csv");
    assert!(error.contains("paths_bad_header.csv line 1") && error.contains("header"), "{error}");

    let error = paths_error("paths_short_row.csv");
    assert!(error.contains("paths_short_row.csv line 3") && error.contains("9 fields, expected 10"), "{error}");

    let error = paths_error("paths_garbled.csv");
    assert!(error.contains("paths_garbled.csv line 3") && error.contains("sta_ps '49o.000'"), "{error}");

    let error = paths_error("paths_bad_edge.csv");
    assert!(error.contains("paths_bad_edge.csv line 3") && error.contains("endpoint_edge 'up'"), "{error}");

    let error = paths_error("paths_bad_calculation.csv");
    assert!(error.contains("paths_bad_calculation.csv line 3") && error.contains("calculation 'spef'"), "{error}");

    let error = paths_error("paths_bad_cycle.csv");
    assert!(error.contains("paths_bad_cycle.csv line 3") && error.contains("cycle '0'"), "{error}");

    // 1.0009 against 1 % is within the agreement, 1.0011 is not
    let error = paths_error("paths_disagrees.csv");
    assert!(error.contains("paths_disagrees.csv line 3") && error.contains("error_pct 1.0011 disagrees"), "{error}");

    let error = paths_error("paths_not_positive.csv");
    assert!(error.contains("paths_not_positive.csv line 3") && error.contains("ngspice_ps -500 is not a positive"), "{error}");

    let error = paths_error("paths_header_only.csv");
    assert!(error.contains("paths_header_only.csv") && error.contains("no rows under the header"), "{error}");

    let error = error_of(histo::read_paths("", "empty.csv").unwrap_err());
    assert!(error.contains("empty.csv") && error.contains("empty file"), "{error}");

    // edits of a good row, each on line 2
    let good = text("paths_pass.csv");
    for (from, to, expected) in [
        (",3,sdf,", ",2.5,sdf,", "cycle '2.5'"),
        (",3,sdf,", ",-1,sdf,", "cycle '-1'"),
        (",500.000,515.000,", ",0.000,515.000,", "ngspice_ps 0 is not a positive"),
        (",515.000,", ",inf,", "sta_ps 'inf'"),
        (",3.0000\n", ",NaN\n", "error_pct 'NaN'"),
        (",rise,3,sdf", ",high,3,sdf", "launch_edge 'high'"),
        (",_16_/Q,", ",_16_,", "launch '_16_'"),
        ("\ncounter,_17_/D,fall", "\n,_17_/D,fall", "empty design"),
    ] {
        let edited = good.replacen(from, to, 1);
        assert_ne!(edited, good, "{from}");
        let error = error_of(histo::read_paths(&edited, "edited.csv").unwrap_err());
        assert!(error.contains("edited.csv line 2") && error.contains(expected), "{expected}: {error}");
    }

    let missing = inputs("report.json", "reference.tt.csv", "ecsm_tt.csv", "nldm_tt.csv", "playback.csv", "absent.csv");
    let error = error_of(histo::gather(&missing, "tt").unwrap_err());
    assert!(error.contains("absent.csv") && error.contains("cannot read") && error.contains("alcurve check paths"), "{error}");
}

#[test]
fn histo_missing_or_garbled_inputs_fail() {
    let error = error_of(
        histo::gather(&inputs("absent.json", "reference.tt.csv", "ecsm_tt.csv", "nldm_tt.csv", "playback.csv", "paths.csv"), "tt")
            .unwrap_err(),
    );
    assert!(error.contains("absent.json") && error.contains("cannot read"), "{error}");

    let garbled = inputs("report_garbled.json", "reference.tt.csv", "ecsm_tt.csv", "nldm_tt.csv", "playback.csv", "paths.csv");
    let error = format!("{:#}", histo::gather(&garbled, "tt").unwrap_err());
    assert!(error.contains("report_garbled.json") && error.contains("garbled JSON") && error.contains("line"), "{error}");

    let error = error_of(histo::read_arcs(&text("report_bad_range.json"), "report_bad_range.json", "tt", &table()).unwrap_err());
    assert!(error.contains("ngspice_ps") && error.contains("CLK-Q/rise"), "{error}");

    let error = error_of(histo::read_reference(&text("reference_garbled.csv"), "reference_garbled.csv", &table()).unwrap_err());
    assert!(error.contains("reference_garbled.csv line 3") && error.contains("11o.0"), "{error}");

    let error = error_of(histo::read_ecsm(&text("ecsm_short_row.csv"), "ecsm_short_row.csv", &table()).unwrap_err());
    assert!(error.contains("ecsm_short_row.csv line 3"), "{error}");

    let error = error_of(histo::read_ecsm(&text("ecsm_bad_header.csv"), "ecsm_bad_header.csv", &table()).unwrap_err());
    assert!(error.contains("ecsm_bad_header.csv line 1"), "{error}");

    let error = format!("{:#}", ArcTable::from_text("library (l) {\n  cell (c) {\n", "broken.lib").unwrap_err());
    assert!(error.contains("broken.lib") && error.contains("line 2"), "{error}");
}

#[test]
fn histo_an_arc_of_no_known_class_fails() {
    let error = format!("{:#}", histo::read_reference(&text("reference_unknown_class.csv"), "unknown.csv", &table()).unwrap_err());
    assert!(error.contains("unknown.csv line 3") && error.contains("odd_edge_1 A->Y"), "{error}");

    let error = format!("{:#}", histo::read_reference(&text("reference_two_kinds.csv"), "two.csv", &table()).unwrap_err());
    assert!(error.contains("odd_ff_latch_1") && error.contains("an ff group and a latch group"), "{error}");

    let error = format!("{:#}", histo::read_ecsm(&text("ecsm_not_in_library.csv"), "absent.csv", &table()).unwrap_err());
    assert!(error.contains("sky130_fd_sc_hd__nand2_1 A->Y") && error.contains("no such arc"), "{error}");
}

/// A scratch build folder holding the given inputs at their build paths.
fn build(name: &str, report: Option<&str>, ecsm: &str, nldm: &str, playback: &str, paths: &str) -> PathBuf {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join(name);
    if root.exists() {
        std::fs::remove_dir_all(&root).unwrap();
    }
    let targets = Inputs::in_build(&root, "tt");
    let mut files = vec![
        (Some("library.lib"), targets.library),
        (Some("reference.tt.csv"), targets.reference),
        (Some(ecsm), targets.ecsm),
        (Some(nldm), targets.nldm),
        (Some(playback), targets.playback),
        (Some(paths), targets.paths),
    ];
    files.push((report, targets.report));
    for (source, target) in files {
        std::fs::create_dir_all(target.parent().unwrap()).unwrap();
        if let Some(source) = source {
            std::fs::copy(case(source), &target).unwrap();
        }
    }
    root
}

fn alcurve(build: &Path, extra: &[&str]) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_alcurve"))
        .args(["histo", "--corner", "tt", "--build"])
        .arg(build)
        .args(extra)
        .output()
        .unwrap();
    (output.status.success(), format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr)))
}

#[test]
fn histo_command_writes_histograms_and_fails_on_misses() {
    let root = build("histo_misses", Some("report.json"), "ecsm_tt.csv", "nldm_tt.csv", "playback.csv", "paths.csv");
    let report = root.join("report.md");
    let report_text = report.display().to_string();
    let (passed, output) = alcurve(&root, &["--report", &report_text, "--run", "case 1"]);
    assert!(!passed, "{output}");
    assert!(output.contains("MISS sky130_fd_sc_hd__dfrtp_4 RESET_B->Q fall, delay"), "{output}");
    assert!(output.contains("== latch-d\n"), "{output}");
    assert!(
        output.contains(
            "MISS sky130_fd_sc_hd__dlxtn_1 GATE_N->Q fall: worst +12.000 % (12.000 ps against a bound of 10.000 ps, \
             buf_2 not alone) at slew 0.1 load 0.0005; 2 of 3 points miss"
        ),
        "{output}"
    );
    assert!(output.contains("-- latch-d / playback: "), "{output}");
    assert!(
        output.contains(
            "MISS counter _16_/Q fall->_17_/D rise: worst +12.000 % (48.000 ps against a bound of 40.000 ps) \
             at cycle 4, sdf; 1 of 1 cycles miss"
        ),
        "{output}"
    );
    assert!(
        output.contains(
            "MISS sky130_fd_sc_hd__dlxtn_1 GATE_N->Q fall: worst +6.000 % (3.6000 ps against a bound of 3.0000 ps, \
             listed in signoff/pending) at slew 0.2 load 0.01 fall_transition; 1 of 1 points miss"
        ),
        "{output}"
    );
    assert!(output.contains("-- flop / nldm: "), "{output}");
    assert!(output.contains("nldm       ") && output.contains("check/nldm_tt.csv (7 errors)"), "{output}");
    assert!(output.contains("paths      ") && output.contains("check/paths.csv (6 errors)"), "{output}");
    assert!(output.contains("alcurve histo: 6 misses"), "{output}");
    let text = std::fs::read_to_string(root.join("check/histo_tt.txt")).unwrap();
    let csv = std::fs::read_to_string(root.join("check/histo_tt.csv")).unwrap();
    assert!(csv.starts_with("class,source,cell,arc,edge,point,error_pct,miss\n"));
    assert_eq!(csv.lines().count(), 1 + 9 + 4 + 4 + 7 + 8 + 6);
    let row = "flop,nldm,sky130_fd_sc_hd__dfrtp_4,CLK->Q,rise,slew 0.2 load 0.01 rise_transition,6.700000,true";
    assert!(csv.contains(&format!("\n{row}\n")), "{csv}");
    let row = "latch-enable,playback,sky130_fd_sc_hd__dlxtn_1,GATE_N->Q,fall,slew 0.1 load 0.0013 buf_2 alone,-11.000000,true";
    assert!(csv.contains(&format!("\n{row}\n")), "{csv}");
    // the point of a path holds a comma, so it is quoted
    let row = "path,paths,counter,_16_/Q fall->_17_/D,rise,\"cycle 4, sdf\",12.000000,true";
    assert!(csv.contains(&format!("\n{row}\n")), "{csv}");
    let written = std::fs::read_to_string(&report).unwrap();
    let (first, rest) = written.split_once('\n').unwrap();
    assert!(first.contains("alcurve histo") && first.contains("case 1"), "{first}");
    assert_eq!(rest.trim_start(), text);
}

#[test]
fn histo_command_passes_without_misses_and_prints_empty_classes() {
    let root =
        build("histo_pass", Some("report_pass.json"), "ecsm_pass.csv", "nldm_pass.csv", "playback_pass.csv", "paths_pass.csv");
    let (passed, output) = alcurve(&root, &[]);
    assert!(passed, "{output}");
    assert!(output.contains("== clock-gate: no arcs"), "{output}");
    assert!(output.contains("-- clear / arcs: no arcs"), "{output}");
    assert!(output.contains("== path\n-- path / paths: "), "{output}");
    assert!(output.contains("-- flop / nldm: "), "{output}");
    assert!(output.contains("misses: none\n"), "{output}");
}

#[test]
fn histo_command_fails_on_a_missing_report_and_leaves_no_output() {
    let root = build("histo_absent", Some("report.json"), "ecsm_tt.csv", "nldm_tt.csv", "playback.csv", "paths.csv");
    assert!(!alcurve(&root, &[]).0);
    assert!(root.join("check/histo_tt.txt").is_file());
    std::fs::remove_file(Inputs::in_build(&root, "tt").report).unwrap();
    let (passed, output) = alcurve(&root, &[]);
    assert!(!passed);
    assert!(output.contains("report.json: cannot read"), "{output}");
    assert!(!root.join("check/histo_tt.txt").exists() && !root.join("check/histo_tt.csv").exists());
}

#[test]
fn histo_command_fails_on_a_missing_playback_csv() {
    let root =
        build("histo_no_playback", Some("report_pass.json"), "ecsm_pass.csv", "nldm_pass.csv", "playback_pass.csv", "paths_pass.csv");
    assert!(alcurve(&root, &[]).0);
    std::fs::remove_file(Inputs::in_build(&root, "tt").playback).unwrap();
    let (passed, output) = alcurve(&root, &[]);
    assert!(!passed);
    assert!(output.contains("check/playback.csv: cannot read (run alcurve check playback)"), "{output}");
    assert!(!root.join("check/histo_tt.txt").exists() && !root.join("check/histo_tt.csv").exists());
}

#[test]
fn histo_command_fails_on_a_missing_paths_csv() {
    let root =
        build("histo_no_paths", Some("report_pass.json"), "ecsm_pass.csv", "nldm_pass.csv", "playback_pass.csv", "paths_pass.csv");
    assert!(alcurve(&root, &[]).0);
    std::fs::remove_file(Inputs::in_build(&root, "tt").paths).unwrap();
    let (passed, output) = alcurve(&root, &[]);
    assert!(!passed);
    assert!(output.contains("check/paths.csv: cannot read (run alcurve check paths)"), "{output}");
    assert!(!root.join("check/histo_tt.txt").exists() && !root.join("check/histo_tt.csv").exists());
}

#[test]
fn histo_command_fails_on_a_missing_nldm_csv() {
    let root =
        build("histo_no_nldm", Some("report_pass.json"), "ecsm_pass.csv", "nldm_pass.csv", "playback_pass.csv", "paths_pass.csv");
    assert!(alcurve(&root, &[]).0);
    std::fs::remove_file(Inputs::in_build(&root, "tt").nldm).unwrap();
    let (passed, output) = alcurve(&root, &[]);
    assert!(!passed);
    assert!(output.contains("check/nldm_tt.csv: cannot read (run alcurve check ecsm)"), "{output}");
    assert!(!root.join("check/histo_tt.txt").exists() && !root.join("check/histo_tt.csv").exists());
}
