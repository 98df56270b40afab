//! Index grids: log-spaced, denser than the kit's 7 × 7 so that bilinear interpolation between points stays
//! within its 1 % share (design review R12). Values are rounded to four significant digits, and the decks
//! simulate the rounded values, so a table's index is exactly what was run.

use anyhow::{Result, bail};

/// The points of every slew index: 5 ps to 320 ps.
pub const SLEW_LEAST: f64 = 5e-12;
pub const SLEW_MOST: f64 = 320e-12;
/// Points on each axis of the delay tables.
pub const POINTS: usize = 13;
/// The energy tables take every other point of the delay grid.
pub const ENERGY_EVERY: usize = 2;
/// The lightest load is the heaviest over this ratio.
pub const LOAD_RATIO: f64 = 64.0;

/// `count` log-spaced values from `least` to `most`, each rounded to four significant digits.
pub fn log_grid(least: f64, most: f64, count: usize) -> Result<Vec<f64>> {
    if count < 2 || !(least > 0.0 && most > least && most.is_finite()) {
        bail!("a grid needs two or more points and 0 < least < most (given {count} points, {least} to {most})");
    }
    let ratio = (most / least).ln() / (count - 1) as f64;
    let grid: Vec<f64> = (0..count).map(|at| round4(least * (ratio * at as f64).exp())).collect();
    if grid.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("a grid of {count} points from {least} to {most} repeats a value at four digits");
    }
    Ok(grid)
}

/// Rounds to four significant digits.
pub fn round4(value: f64) -> f64 {
    if value == 0.0 {
        return 0.0;
    }
    let scale = 10f64.powi(3 - value.abs().log10().floor() as i32);
    let rounded = (value * scale).round() / scale;
    // Printed and read again, so that the index is the decimal that the Liberty holds.
    format!("{rounded:.6e}").parse().unwrap_or(rounded)
}

pub fn slews() -> Result<Vec<f64>> {
    log_grid(SLEW_LEAST, SLEW_MOST, POINTS)
}

pub fn loads(max_load: f64) -> Result<Vec<f64>> {
    log_grid(max_load / LOAD_RATIO, max_load, POINTS)
}

/// Every other point, first and last included.
pub fn every_other(grid: &[f64]) -> Vec<f64> {
    grid.iter().step_by(ENERGY_EVERY).copied().collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn the_slew_grid() {
        let grid = slews().unwrap();
        assert_eq!(grid.len(), 13);
        assert!((grid[0] - 5e-12).abs() < 1e-24 && (grid[12] - 320e-12).abs() < 1e-22);
        // Each step is the root of 2.
        assert!((grid[1] - 7.071e-12).abs() < 1e-24, "{}", grid[1]);
        assert!((grid[2] - 10e-12).abs() < 1e-24);
    }

    #[test]
    fn the_load_grid_of_a_x1_drive() {
        let grid = loads(46.08e-15).unwrap();
        assert!((grid[0] - 0.72e-15).abs() < 1e-27, "{}", grid[0]);
        assert!((grid[12] - 46.08e-15).abs() < 1e-27);
        assert_eq!(every_other(&grid).len(), 7);
        assert_eq!(every_other(&grid)[6], grid[12]);
    }

    #[test]
    fn bad_grids_fail() {
        assert!(log_grid(1.0, 1.0, 3).is_err());
        assert!(log_grid(1.0, 2.0, 1).is_err());
        assert!(log_grid(0.0, 2.0, 3).is_err());
        // 1.0001 to 1.0002 cannot hold 5 distinct points at four digits.
        assert!(log_grid(1.0001, 1.0002, 5).is_err());
    }
}
