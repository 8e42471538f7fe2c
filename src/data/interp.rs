// ---------------------------------------------------------------------------
// interp.rs: bilinear interpolation in slew and load
// ---------------------------------------------------------------------------

use anyhow::{Result, bail};

/// Interval of `axis` holding `x`, and the share of the way across it. The
/// axis must ascend; a point beyond either end is refused.
fn interval(axis: &[f64], x: f64, name: &str) -> Result<(usize, f64)> {
    if axis.len() < 2 {
        bail!("{name}: {} index values, at least 2 needed", axis.len());
    }
    if axis.windows(2).any(|w| w[1] <= w[0] || !w[0].is_finite() || !w[1].is_finite()) {
        bail!("{name}: index not strictly ascending: {axis:?}");
    }
    let (first, last) = (axis[0], axis[axis.len() - 1]);
    if !x.is_finite() || x < first || x > last {
        bail!("{name} {x} lies outside the table ({first} to {last})");
    }

    // the last interval holds its own upper end
    let k = axis.windows(2).position(|w| x <= w[1]).unwrap_or(axis.len() - 2);
    Ok((k, (x - axis[k]) / (axis[k + 1] - axis[k])))
}

/// Value at (x, y) of a table on index_1 (rows) and index_2 (columns), linear
/// in each axis between its neighbours, as OpenSTA reads NLDM tables.
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("table: values are not {} x {}", index_1.len(), index_2.len());
    }
    let (i, u) = interval(index_1, x, "index_1")?;
    let (j, v) = interval(index_2, y, "index_2")?;
    let corner = |a: usize, b: usize| values[a][b];
    Ok((1.0 - u) * (1.0 - v) * corner(i, j)
        + u * (1.0 - v) * corner(i + 1, j)
        + (1.0 - u) * v * corner(i, j + 1)
        + u * v * corner(i + 1, j + 1))
}

/// Value at (x, y) as OpenSTA reads a table for delay calculation: a point
/// beyond an end takes the line of the first or last interval. The flag says
/// that the point lay outside the grid.
pub fn bilinear_extended(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<(f64, bool)> {
    let outside = |axis: &[f64], value: f64| axis.first().is_some_and(|&first| value < first) || axis.last().is_some_and(|&last| value > last);
    let beyond = outside(index_1, x) || outside(index_2, y);
    let clamp = |axis: &[f64], value: f64| match (axis.first(), axis.last()) {
        (Some(&first), Some(&last)) if value.is_finite() => value.clamp(first, last),
        _ => value,
    };

    // the interval and share of the clamped point, with the share then taken
    // from the point itself so that it runs past 0 or 1
    let share = |axis: &[f64], value: f64, name: &str| -> Result<(usize, f64)> {
        let (k, _) = interval(axis, clamp(axis, value), name)?;
        Ok((k, (value - axis[k]) / (axis[k + 1] - axis[k])))
    };
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        bail!("table: values are not {} x {}", index_1.len(), index_2.len());
    }
    let (i, u) = share(index_1, x, "index_1")?;
    let (j, v) = share(index_2, y, "index_2")?;
    let corner = |a: usize, b: usize| values[a][b];
    let value = (1.0 - u) * (1.0 - v) * corner(i, j)
        + u * (1.0 - v) * corner(i + 1, j)
        + (1.0 - u) * v * corner(i, j + 1)
        + u * v * corner(i + 1, j + 1);
    Ok((value, beyond))
}

#[cfg(test)]
mod tests {
    use super::*;

    // uneven steps, and no two corners of any cell alike
    const SLEWS: [f64; 3] = [0.01, 0.1, 0.5];
    const LOADS: [f64; 3] = [0.001, 0.01, 0.1];

    fn table() -> Vec<Vec<f64>> {
        vec![vec![1.0, 2.0, 7.0], vec![3.0, 5.0, 11.0], vec![4.0, 9.0, 20.0]]
    }

    fn at(x: f64, y: f64) -> f64 {
        bilinear(&SLEWS, &LOADS, &table(), x, y).unwrap()
    }

    #[test]
    fn grid_points_are_the_table() {
        for (i, x) in SLEWS.iter().enumerate() {
            for (j, y) in LOADS.iter().enumerate() {
                assert_eq!(at(*x, *y), table()[i][j]);
            }
        }
    }

    #[test]
    fn off_the_grid_in_slew_only() {
        // 0.055 is halfway from 0.01 to 0.1, load on the grid: (2 + 5) / 2
        assert!((at(0.055, 0.01) - 3.5).abs() < 1e-9);
    }

    #[test]
    fn off_the_grid_in_load_only() {
        // a quarter of the way from 0.001 to 0.01 on the first row: 1 + 0.25
        assert!((at(0.01, 0.00325) - 1.25).abs() < 1e-9);
    }

    #[test]
    fn off_the_grid_in_both() {
        // u = 0.25 of 0.01..0.1, v = 0.5 of 0.001..0.01
        // (0.75 * 0.5) * 1 + (0.25 * 0.5) * 3 + (0.75 * 0.5) * 2 + (0.25 * 0.5) * 5 = 2.125
        assert!((at(0.0325, 0.0055) - 2.125).abs() < 1e-9);
    }

    #[test]
    fn last_interval_of_each_axis() {
        // slew u = 0.75 of 0.1..0.5, load v = 0.2 of 0.01..0.1
        // 0.25 * 0.8 * 5 + 0.75 * 0.8 * 9 + 0.25 * 0.2 * 11 + 0.75 * 0.2 * 20 = 9.95
        assert!((at(0.4, 0.028) - 9.95).abs() < 1e-9);

        // the upper ends themselves
        assert!((at(0.5, 0.1) - 20.0).abs() < 1e-9);
        assert!((at(0.3, 0.1) - 15.5).abs() < 1e-9);
    }

    #[test]
    fn outside_the_grid_is_refused() {
        for (x, y) in [(0.009, 0.01), (0.51, 0.01), (0.1, 0.0009), (0.1, 0.11), (f64::NAN, 0.01)] {
            let error = bilinear(&SLEWS, &LOADS, &table(), x, y).unwrap_err().to_string();
            assert!(error.contains("outside the table"), "{x} {y}: {error}");
        }
    }

    fn extended(x: f64, y: f64) -> (f64, bool) {
        bilinear_extended(&SLEWS, &LOADS, &table(), x, y).unwrap()
    }

    #[test]
    fn extended_inside_the_grid_is_bilinear() {
        for (x, y) in [(0.0325, 0.0055), (0.4, 0.028), (0.5, 0.1), (0.01, 0.001), (0.055, 0.01)] {
            assert_eq!(extended(x, y), (at(x, y), false), "{x} {y}");
        }
    }

    #[test]
    fn extended_beyond_each_end_takes_the_end_interval() {
        // slew 0.7: u = 1.5 of 0.1..0.5, load on the grid (0.01): 5 + 1.5 * 4 = 11
        assert_eq!(extended(0.7, 0.01), (11.0, true));

        // slew 0.0055: u = -0.05 of 0.01..0.1, first load: 1 - 0.05 * 2 = 0.9
        let (value, beyond) = extended(0.0055, 0.001);
        assert!((value - 0.9).abs() < 1e-9 && beyond);

        // load 0.0001: v = -0.1 of 0.001..0.01 on the second row: 3 - 0.1 * 2 = 2.8
        let (value, beyond) = extended(0.1, 0.0001);
        assert!((value - 2.8).abs() < 1e-9 && beyond);

        // beyond both last ends: u = 1.25, v = 1.5 of the last cell
        // (-0.25)(-0.5) 5 + 1.25 (-0.5) 9 + (-0.25)(1.5) 11 + 1.25 (1.5) 20 = 28.375
        let (value, beyond) = extended(0.6, 0.145);
        assert!((value - 28.375).abs() < 1e-9 && beyond);
    }

    #[test]
    fn extended_refuses_a_garbled_table_or_point() {
        assert!(bilinear_extended(&SLEWS, &LOADS, &table()[..2], 0.1, 0.01).is_err());
        assert!(bilinear_extended(&[0.1, 0.01, 0.5], &LOADS, &table(), 0.1, 0.01).is_err());
        assert!(bilinear_extended(&SLEWS, &LOADS, &table(), f64::NAN, 0.01).is_err());
    }

    #[test]
    fn garbled_tables_are_refused() {
        assert!(bilinear(&SLEWS, &LOADS, &table()[..2], 0.1, 0.01).is_err());
        assert!(bilinear(&[0.1, 0.01, 0.5], &LOADS, &table(), 0.1, 0.01).is_err());
        assert!(bilinear(&[0.1], &LOADS, &[vec![1.0, 2.0, 3.0]], 0.1, 0.01).is_err());
    }
}
