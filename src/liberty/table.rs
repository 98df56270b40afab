//! NLDM tables: `index_1` (input_net_transition) by `index_2` (total_output_net_capacitance), and the bilinear
//! interpolation that OpenSTA applies between their points (linear in each index, extrapolated past the ends).

use anyhow::{Result, bail};

#[derive(Debug, Clone, PartialEq)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Row-major: values[i * index_2.len() + j] belongs to (index_1[i], index_2[j]).
    pub values: Vec<f64>,
}

impl Table {
    pub fn new(index_1: Vec<f64>, index_2: Vec<f64>, values: Vec<f64>) -> Result<Table> {
        if index_1.len() < 2 || index_2.len() < 2 {
            bail!("a table needs at least two points on each index");
        }
        for (name, index) in [("index_1", &index_1), ("index_2", &index_2)] {
            if index.windows(2).any(|pair| pair[1] <= pair[0]) || index.iter().any(|value| !value.is_finite()) {
                bail!("{name} does not rise strictly: {index:?}");
            }
        }
        if values.len() != index_1.len() * index_2.len() {
            bail!("{} values for a table of {} by {}", values.len(), index_1.len(), index_2.len());
        }
        if let Some(bad) = values.iter().find(|value| !value.is_finite()) {
            bail!("a table holds the non-finite value {bad}");
        }
        Ok(Table { index_1, index_2, values })
    }

    pub fn at_point(&self, i: usize, j: usize) -> f64 {
        self.values[i * self.index_2.len() + j]
    }

    /// Bilinear interpolation at (x along index_1, y along index_2).
    pub fn interpolate(&self, x: f64, y: f64) -> f64 {
        let (i, u) = interval(&self.index_1, x);
        let (j, v) = interval(&self.index_2, y);
        let corner = |a: usize, b: usize| self.at_point(i + a, j + b);
        (1.0 - u) * (1.0 - v) * corner(0, 0) + u * (1.0 - v) * corner(1, 0) + (1.0 - u) * v * corner(0, 1) + u * v * corner(1, 1)
    }

    /// The value and its derivatives along index_2 and index_1 at (x, y), from the bilinear patch that
    /// `interpolate` uses. On an inner grid line the patch above it counts.
    pub fn patch(&self, x: f64, y: f64) -> (f64, f64, f64) {
        let (i, u) = interval(&self.index_1, x);
        let (j, v) = interval(&self.index_2, y);
        let corner = |a: usize, b: usize| self.at_point(i + a, j + b);
        let (c00, c10, c01, c11) = (corner(0, 0), corner(1, 0), corner(0, 1), corner(1, 1));
        let value = (1.0 - u) * (1.0 - v) * c00 + u * (1.0 - v) * c10 + (1.0 - u) * v * c01 + u * v * c11;
        let along_2 = ((1.0 - u) * (c01 - c00) + u * (c11 - c10)) / (self.index_2[j + 1] - self.index_2[j]);
        let along_1 = ((1.0 - v) * (c10 - c00) + v * (c11 - c01)) / (self.index_1[i + 1] - self.index_1[i]);
        (value, along_2, along_1)
    }
}

/// The interval of index that holds x (the first or last where x lies outside) and x's share of it.
fn interval(index: &[f64], x: f64) -> (usize, f64) {
    let last = index.len() - 2;
    let at = index.partition_point(|&value| value <= x).saturating_sub(1).min(last);
    (at, (x - index[at]) / (index[at + 1] - index[at]))
}

pub fn ends(index: &[f64]) -> (f64, f64) {
    (index[0], index[index.len() - 1])
}

/// The point, held to the index ends within rounding, or None where it lies off them.
pub fn inside(index: &[f64], x: f64) -> Option<f64> {
    let (low, high) = ends(index);
    // Scaling to SI can move an end by an ulp, so a point within a billionth of the span of an end counts as on it.
    let slack = (high - low) * 1e-9;
    (x.is_finite() && x >= low - slack && x <= high + slack).then(|| x.clamp(low, high))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A 3 by 3 table whose entries are all different and not a plane, so that a swapped axis or a wrong
    /// interval shows.
    fn table() -> Table {
        Table::new(vec![1.0, 2.0, 4.0], vec![10.0, 20.0, 40.0], vec![1.0, 3.0, 4.0, 2.0, 7.0, 11.0, 5.0, 6.0, 20.0]).unwrap()
    }

    #[test]
    fn grid_points_are_the_entries() {
        let t = table();
        assert_eq!(t.interpolate(2.0, 40.0), 11.0);
        assert_eq!(t.interpolate(4.0, 10.0), 5.0);
    }

    #[test]
    fn off_grid_in_both_axes_in_the_first_interval() {
        // x = 1.5 is half of [1, 2]; y = 15 is half of [10, 20]: the mean of 1, 3, 2 and 7.
        assert!((table().interpolate(1.5, 15.0) - 3.25).abs() < 1e-12);
    }

    #[test]
    fn off_grid_in_both_axes_in_the_last_interval() {
        // x = 3 is half of [2, 4]; y = 35 is three quarters of [20, 40]. Corners 7, 11, 6, 20.
        // Along y: at x = 2, 7 + 0.75 * 4 = 10; at x = 4, 6 + 0.75 * 14 = 16.5; half way: 13.25.
        assert!((table().interpolate(3.0, 35.0) - 13.25).abs() < 1e-12);
    }

    #[test]
    fn axes_are_not_swapped() {
        // One step along index_1 only, then along index_2 only, from the same corner.
        let t = table();
        assert!((t.interpolate(1.5, 10.0) - 1.5).abs() < 1e-12);
        assert!((t.interpolate(1.0, 15.0) - 2.0).abs() < 1e-12);
    }

    #[test]
    fn extrapolates_past_the_last_point_along_the_last_interval() {
        // x = 6 is one interval past 4 on [2, 4]: 2 * 5 - 2 at y = 10.
        assert!((table().interpolate(6.0, 10.0) - 8.0).abs() < 1e-12);
    }

    #[test]
    fn one_patch_gives_the_value_and_both_slopes() {
        // x = 3 is half of [2, 4] and y = 35 three quarters of [20, 40]. Corners 7, 11 (x = 2) and 6, 20 (x = 4).
        // Along y the rows rise by 4 and 14 over 20: (0.5 * 4 + 0.5 * 14) / 20 = 0.45. Along x the columns rise
        // by -1 and 9 over 2: (0.25 * -1 + 0.75 * 9) / 2 = 3.25.
        let t = table();
        let (value, along_2, along_1) = t.patch(3.0, 35.0);
        assert_eq!(value, t.interpolate(3.0, 35.0));
        assert!((along_2 - 0.45).abs() < 1e-12 && (along_1 - 3.25).abs() < 1e-12, "{along_2} {along_1}");
        let step = 1e-6;
        let difference_2 = (t.interpolate(3.0, 35.0 + step) - t.interpolate(3.0, 35.0 - step)) / (2.0 * step);
        let difference_1 = (t.interpolate(3.0 + step, 35.0) - t.interpolate(3.0 - step, 35.0)) / (2.0 * step);
        assert!((along_2 - difference_2).abs() < 1e-6 && (along_1 - difference_1).abs() < 1e-6);

        // On the inner line y = 20 the patch above counts: at x = 1, (4 - 3) / 20.
        assert!((t.patch(1.0, 20.0).1 - 0.05).abs() < 1e-12);
    }

    #[test]
    fn bad_tables_fail() {
        assert!(Table::new(vec![1.0, 1.0], vec![1.0, 2.0], vec![0.0; 4]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![0.0; 3]).is_err());
        assert!(Table::new(vec![1.0, 2.0], vec![1.0, 2.0], vec![0.0, f64::NAN, 0.0, 0.0]).is_err());
    }
}
