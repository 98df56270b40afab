//! Index grids on √2 lattices over the range the calculator will meet (design review R16), rounded to four
//! significant digits so that a table's index is exactly what was simulated.

use anyhow::{Result, bail};

use crate::kit::rcx::Rules;

/// Slew index: √2 steps from 5 ps to 2,560 ps. The top covers the ramp that bus8's 200 µm of M3 hands on
/// behind MAJIxp5 (1,281 ps grounded) and the longer ones of its opposite mode. Doubling above 640 ps, as first
/// planned, left fall delays near their zero crossing (light loads, slow inputs) up to 0.2 ps off between the
/// points after two rounds, against 0.05 ps allowed, and six arcs out of the library (review table O10).
pub const SLEW_LEAST: f64 = 5e-12;
pub const SLEW_MOST: f64 = 2560e-12;

/// Loads lie on 0.72 fF × 2^(k/2), so that every point of the kit's own load indices is a grid point.
pub const LOAD_ANCHOR: f64 = 0.72e-15;
/// The lightest load: the lattice point under half the smallest input pin of the six cells (NAND2xp5's A,
/// 0.495 fF in the first six-cell run).
/// `check_floor` holds it there against the pin capacitances of every run.
pub const LOAD_FLOOR: f64 = 0.18e-15;

/// The longest bus line: 200 µm at minimum spacing in odd mode, on the heavier of the bus layers M2 and M3.
pub const LONGEST_LINE_UM: f64 = 200.0;
pub const LINE_PATTERNS: [&str; 2] = ["Metal 2 OVER 1", "Metal 3 OVER 2"];

/// The energy tables take every other point of the delay grid, and its last.
pub const ENERGY_EVERY: usize = 2;

/// Lattice points `anchor × 2^(k/2)` from the last at or below `least` to the first at or above `most`.
pub fn lattice(anchor: f64, least: f64, most: f64) -> Result<Vec<f64>> {
    if !(anchor > 0.0 && least > 0.0 && most > least && most.is_finite()) {
        bail!("a lattice needs 0 < least < most and a positive anchor (given {anchor:e}, {least:e} to {most:e})");
    }
    // The lattice exponent, with a margin for values that were rounded to four digits.
    let step = |value: f64| 2.0 * (value / anchor).log2();
    let first = (step(least) + 1e-3).floor() as i32;
    let last = (step(most) - 1e-3).ceil() as i32;
    let grid: Vec<f64> = (first..=last).map(|k| round4(anchor * 2f64.powf(k as f64 / 2.0))).collect();
    if grid.windows(2).any(|pair| pair[1] <= pair[0]) {
        bail!("the lattice from {least:e} to {most:e} repeats a value at four digits");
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
    lattice(SLEW_LEAST, SLEW_LEAST, SLEW_MOST)
}

/// The loads of a cell: from the floor to the longest line in odd mode, or to the top of the kit's own index
/// for the cell's drive where that is higher.
pub fn loads(envelope: f64, kit_top: f64) -> Result<Vec<f64>> {
    lattice(LOAD_ANCHOR, LOAD_FLOOR, envelope.max(kit_top))
}

/// The total capacitance of the longest line with both neighbours switching the other way: Cg + 4 Cc per µm
/// at the pattern's least spacing, on the heavier bus layer.
pub fn envelope(rules: &Rules) -> Result<f64> {
    let mut most: f64 = 0.0;
    for name in LINE_PATTERNS {
        let pattern = rules.pattern(name)?;
        let nearest = pattern.rows.iter().min_by(|a, b| a.spacing.total_cmp(&b.spacing)).expect("a pattern has rows");
        let per_um = nearest.ground + 4.0 * nearest.coupling;
        if !(per_um > 0.0) {
            bail!("{}: '{name}' at {} µm gives no capacitance", rules.path.display(), nearest.spacing);
        }
        most = most.max(per_um * LONGEST_LINE_UM);
    }
    Ok(most)
}

/// Fails where the lightest load is above half of a receiver pin: a net of a short wire into one such pin
/// would lie under the table.
pub fn check_floor(loads: &[f64], pins: &[(String, f64)]) -> Result<()> {
    let floor = loads.first().copied().unwrap_or(f64::NAN);
    for (name, farads) in pins {
        if !(floor <= farads / 2.0) {
            bail!("the load grid starts at {:.4} fF, above half the pin {name} ({:.4} fF)", floor * 1e15, farads * 1e15);
        }
    }
    Ok(())
}

/// Every other point, first and last included.
pub fn every_other(grid: &[f64]) -> Vec<f64> {
    let mut kept: Vec<f64> = grid.iter().step_by(ENERGY_EVERY).copied().collect();
    if let Some(&last) = grid.last()
        && kept.last() != Some(&last)
    {
        kept.push(last);
    }
    kept
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::Path;

    #[test]
    fn the_slew_grid() {
        let grid = slews().unwrap();
        assert_eq!(grid.len(), 19);
        assert_eq!(grid[0], 5e-12);
        assert_eq!(grid[1], 7.071e-12);
        assert_eq!(grid[2], 10e-12);
        assert_eq!(grid[13], 452.5e-12);
        assert_eq!(grid[14], 640e-12);
        assert_eq!(grid[15], 905.1e-12);
        assert_eq!(grid[16], 1280e-12);
        assert_eq!(grid[18], 2560e-12);
    }

    #[test]
    fn the_load_grid_holds_the_kit_index() {
        // 200 µm at Cg 0.0189 + 4 × 0.0872 fF/µm is 73.5 fF: the first lattice point above is 92.16 fF.
        let grid = loads(73.5e-15, 46.08e-15).unwrap();
        assert_eq!(grid[0], 0.18e-15);
        assert_eq!(*grid.last().unwrap(), 92.16e-15);
        assert_eq!(grid.len(), 19);
        for kit in [0.72e-15, 1.44e-15, 2.88e-15, 5.76e-15, 11.52e-15, 23.04e-15, 46.08e-15] {
            assert!(grid.contains(&kit), "{kit:e} is not on the grid");
        }
        // An x8 drive keeps the kit's top of 368.64 fF, at four digits.
        let grid = loads(73.5e-15, 368.64e-15).unwrap();
        assert_eq!(*grid.last().unwrap(), 368.6e-15);
        assert_eq!(grid.len(), 23);
    }

    #[test]
    fn lattice_ends_just_past_a_point() {
        // 92.16 fF itself ends there; a little more takes the next point.
        assert_eq!(*lattice(LOAD_ANCHOR, LOAD_FLOOR, 92.16e-15).unwrap().last().unwrap(), 92.16e-15);
        assert_eq!(*lattice(LOAD_ANCHOR, LOAD_FLOOR, 92.3e-15).unwrap().last().unwrap(), 130.3e-15);
        assert_eq!(lattice(LOAD_ANCHOR, 0.26e-15, 1e-15).unwrap()[0], 0.2546e-15);
        assert_eq!(lattice(LOAD_ANCHOR, 0.25e-15, 1e-15).unwrap()[0], 0.18e-15);
    }

    #[test]
    fn envelope_from_the_rules() {
        let m2 = "Metal 2 OVER 1\nDIST count 2 width 0.018\n0.036 4e-05 3e-05 0.01\n0.018 8e-05 2e-05 0.01\nEND DIST\n";
        let m3 = "Metal 3 OVER 2\nDIST count 1 width 0.024\n0.024 9e-05 1e-05 0.01\nEND DIST\n";
        // M2's least spacing: (0.02 + 4 × 0.08) fF/µm × 200 µm = 68 fF. M3's: (0.01 + 4 × 0.09) × 200 = 74 fF.
        for text in [format!("{m2}{m3}"), format!("{m3}{m2}")] {
            let rules = Rules::parse(&text, Path::new("r.rules")).unwrap();
            assert!((envelope(&rules).unwrap() - 74e-15).abs() < 1e-24);
        }
        let lighter = m3.replace("9e-05", "7e-05");
        let rules = Rules::parse(&format!("{lighter}{m2}"), Path::new("r.rules")).unwrap();
        assert!((envelope(&rules).unwrap() - 68e-15).abs() < 1e-24);
        assert!(envelope(&Rules::parse(m2, Path::new("r.rules")).unwrap()).is_err());
        assert!(envelope(&Rules::parse(m3, Path::new("r.rules")).unwrap()).is_err());
    }

    #[test]
    fn floor_against_the_pins() {
        let grid = [0.2546e-15, 0.36e-15];
        assert!(check_floor(&grid, &[("INV/A".into(), 0.6152e-15)]).is_ok());
        // Half of 0.509 fF is 0.2545 fF, just under the floor.
        let error = check_floor(&grid, &[("INV/A".into(), 0.6152e-15), ("NAND/B".into(), 0.509e-15)]).unwrap_err().to_string();
        assert!(error.contains("NAND/B"), "{error}");
        assert!(check_floor(&[], &[("INV/A".into(), 0.6e-15)]).is_err());
    }

    #[test]
    fn every_other_keeps_the_last() {
        assert_eq!(every_other(&[1.0, 2.0, 3.0, 4.0, 5.0]), [1.0, 3.0, 5.0]);
        assert_eq!(every_other(&[1.0, 2.0, 3.0, 4.0]), [1.0, 3.0, 4.0]);
    }

    #[test]
    fn bad_lattices_fail() {
        assert!(lattice(1.0, 1.0, 1.0).is_err());
        assert!(lattice(0.0, 1.0, 2.0).is_err());
        assert!(lattice(1.0, 0.0, 2.0).is_err());
        assert!(lattice(1.0, 1.0, f64::INFINITY).is_err());
    }
}
