// ---------------------------------------------------------------------------
// ladder.rs: output threshold ladder for crossing times
// ---------------------------------------------------------------------------

use crate::data::header::Header;

/// Fixed levels, fractions of VDD, ascending.
pub const LADDER: [f64; 13] = [
    0.02, 0.05, 0.10, 0.20, 0.30, 0.40, 0.50, 0.60, 0.70, 0.80, 0.90, 0.95, 0.98,
];

/// The ladder joined with the header's input, output and slew thresholds,
/// ascending, as fractions of VDD.
pub fn fractions(header: &Header) -> Vec<f64> {
    let mut all: Vec<f64> = LADDER.to_vec();
    all.extend(header.thresholds.named().iter().map(|(_, pct)| pct / 100.0));
    all.sort_by(|a, b| a.total_cmp(b));

    // joined levels closer than 1e-9 of VDD are one level
    all.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    all
}

/// Position of a fraction in the joined ladder.
pub fn position(fractions: &[f64], fraction: f64) -> Option<usize> {
    fractions.iter().position(|f| (f - fraction).abs() < 1e-9)
}

/// Levels in volts for the corner's VDD.
pub fn volts(header: &Header) -> Vec<f64> {
    let vdd = header.vdd();
    fractions(header).iter().map(|f| f * vdd).collect()
}

/// The levels of a cell's runs: the whole ladder where its ECSM is written,
/// else the header's thresholds alone, which is all that NLDM reads.
pub fn cell_fractions(header: &Header, ecsm: bool) -> Vec<f64> {
    if ecsm {
        return fractions(header);
    }
    let mut named: Vec<f64> = header.thresholds.named().iter().map(|(_, pct)| pct / 100.0).collect();
    named.sort_by(|a, b| a.total_cmp(b));
    named.dedup_by(|a, b| (*a - *b).abs() < 1e-9);
    named
}

pub fn cell_volts(header: &Header, ecsm: bool) -> Vec<f64> {
    let vdd = header.vdd();
    cell_fractions(header, ecsm).iter().map(|f| f * vdd).collect()
}
