// Table interpolation

/// Bilinear interpolation of values[i][j] over index_1 by index_2, as static
/// timing reads a table: the nearest interval is used, and extended past the ends.
pub fn bilinear(index_1: &[f64], index_2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64, String> {
    if index_1.len() < 2 || index_2.len() < 2 {
        return Err(format!("a {}x{} table cannot be interpolated in both axes", index_1.len(), index_2.len()));
    }
    if values.len() != index_1.len() || values.iter().any(|row| row.len() != index_2.len()) {
        return Err("table values do not match its indices".into());
    }
    let (i, u) = locate(index_1, x)?;
    let (j, v) = locate(index_2, y)?;
    let (a, b) = (values[i][j], values[i][j + 1]);
    let (c, d) = (values[i + 1][j], values[i + 1][j + 1]);
    Ok((1.0 - u) * (1.0 - v) * a + (1.0 - u) * v * b + u * (1.0 - v) * c + u * v * d)
}

/// Interval of `at` in a rising index, and the fraction along it.
fn locate(index: &[f64], at: f64) -> Result<(usize, f64), String> {
    if index.windows(2).any(|pair| pair[1] <= pair[0]) {
        return Err("table index does not rise".into());
    }
    let last = index.len() - 2;
    let interval = (0..=last).find(|&k| at <= index[k + 1]).unwrap_or(last);
    let fraction = (at - index[interval]) / (index[interval + 1] - index[interval]);
    Ok((interval, fraction))
}

#[cfg(test)]
mod tests {
    use super::*;

    // A 3x3 table of v = 2x + 30y + 5xy + 1 at uneven breakpoints, so that all four
    // corners of every cell differ and a bilinear surface is exact.
    fn table() -> (Vec<f64>, Vec<f64>, Vec<Vec<f64>>) {
        let index_1 = vec![0.01, 0.5, 1.5];
        let index_2 = vec![0.0005, 0.02, 0.17];
        let values = index_1
            .iter()
            .map(|&x| index_2.iter().map(|&y| 2.0 * x + 30.0 * y + 5.0 * x * y + 1.0).collect())
            .collect();
        (index_1, index_2, values)
    }

    fn exact(x: f64, y: f64) -> f64 {
        2.0 * x + 30.0 * y + 5.0 * x * y + 1.0
    }

    #[test]
    fn off_grid_in_both_axes() {
        println!("interpolate: off the grid in both axes, first interval");
        let (index_1, index_2, values) = table();
        let found = bilinear(&index_1, &index_2, &values, 0.2, 0.007).unwrap();
        assert!((found - exact(0.2, 0.007)).abs() < 1e-12, "{}", found);
    }

    #[test]
    fn last_interval_in_both_axes() {
        println!("interpolate: last interval in both axes");
        let (index_1, index_2, values) = table();
        let found = bilinear(&index_1, &index_2, &values, 1.1, 0.12).unwrap();
        assert!((found - exact(1.1, 0.12)).abs() < 1e-12, "{}", found);
    }

    #[test]
    fn corners_and_grid_points_are_the_table() {
        println!("interpolate: grid points return the table's own values");
        let (index_1, index_2, values) = table();
        for (i, &x) in index_1.iter().enumerate() {
            for (j, &y) in index_2.iter().enumerate() {
                assert!((bilinear(&index_1, &index_2, &values, x, y).unwrap() - values[i][j]).abs() < 1e-12);
            }
        }
    }

    #[test]
    fn a_curved_table_is_not_exact_between_points() {
        println!("interpolate: a bend between points shows as an error");
        let index_1 = vec![0.0, 1.0];
        let index_2 = vec![0.0, 1.0];
        let values = vec![vec![0.0, 1.0], vec![1.0, 4.0]];
        let found = bilinear(&index_1, &index_2, &values, 0.5, 0.5).unwrap();
        assert!((found - 1.5).abs() < 1e-12, "{}", found);
    }

    #[test]
    fn garbled_tables_fail() {
        println!("interpolate: short, ragged and falling tables fail");
        let (index_1, index_2, values) = table();
        assert!(bilinear(&index_1[..1], &index_2, &values[..1], 0.1, 0.1).is_err());
        let mut ragged = values.clone();
        ragged[1].pop();
        assert!(bilinear(&index_1, &index_2, &ragged, 0.1, 0.1).is_err());
        let falling = vec![1.5, 0.5, 0.01];
        assert!(bilinear(&falling, &index_2, &values, 0.1, 0.1).is_err());
    }
}
