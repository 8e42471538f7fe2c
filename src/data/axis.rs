// ---------------------------------------------------------------------------
// axis.rs: index values compared and rounded
// ---------------------------------------------------------------------------

/// Same index value. Values are written with Rust's round-trip formatting
/// and read back, so only rounding noise is allowed.
pub fn same(a: f64, b: f64) -> bool {
    (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1e-30)
}

/// Position of a value on an axis.
pub fn position(axis: &[f64], x: f64) -> Option<usize> {
    axis.iter().position(|a| same(*a, x))
}

/// Is `x` a value of the axis itself?
pub fn on_axis(axis: &[f64], x: f64) -> bool {
    position(axis, x).is_some()
}

/// `value` to `digits` significant digits; zero and non-finite values as
/// they are.
pub fn round_significant(value: f64, digits: i32) -> f64 {
    if value == 0.0 || !value.is_finite() {
        return value;
    }
    let scale = 10f64.powi(digits - 1 - value.abs().log10().floor() as i32);
    (value * scale).round() / scale
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn rounding_to_significant_digits() {
        assert_eq!(round_significant(0.0230505800, 6), 0.0230506);
        assert_eq!(round_significant(1.23456, 4), 1.235);
        assert_eq!(round_significant(-0.000123449, 3), -0.000123);
        assert_eq!(round_significant(0.0, 4), 0.0);
        assert!(round_significant(f64::NAN, 4).is_nan());
    }

    #[test]
    fn values_on_an_axis() {
        let axis = [0.01, 0.0230506, 1.5];
        assert_eq!(position(&axis, 0.0230506), Some(1));
        assert_eq!(position(&axis, 0.0230506 * (1.0 + 1e-9)), None);
        assert!(on_axis(&axis, 1.5) && !on_axis(&axis, 1.49));
        assert!(same(0.1 + 0.2, 0.3) && !same(0.3, 0.3001));
    }
}
