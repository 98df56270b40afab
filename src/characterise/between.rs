//! The interpolation share of the accuracy budget (design review R12): ngspice between the grid points against
//! the bilinear interpolation of the written tables. The points are the middles of grid cells, a fixed count
//! for each arc and edge, drawn with a fixed seed.

use anyhow::{Result, bail};

use super::{CellSetup, delay_and_slew, delay_deck, stimulus};
use crate::kit::catalogue;
use crate::liberty::Arc;
use crate::spice::{Deck, Pool};

pub const SEED: u64 = 0x5EED_0012;
/// Middles of grid cells for each arc and output edge.
pub const COUNT: usize = 24;

#[derive(Debug, Clone, PartialEq)]
pub struct Between {
    pub cell: String,
    pub table: &'static str,
    pub slew: f64,
    pub load: f64,
    pub table_value: f64,
    pub ngspice: f64,
}

impl Between {
    /// The table's error against ngspice, as a share of ngspice's value.
    pub fn error(&self) -> f64 {
        (self.table_value - self.ngspice) / self.ngspice
    }
}

/// SplitMix64: a fixed sequence for a fixed seed.
pub struct Draw(u64);

impl Draw {
    pub fn new(seed: u64) -> Draw {
        Draw(seed)
    }
    pub fn next(&mut self) -> u64 {
        self.0 = self.0.wrapping_add(0x9E37_79B9_7F4A_7C15);
        let mut z = self.0;
        z = (z ^ (z >> 30)).wrapping_mul(0xBF58_476D_1CE4_E5B9);
        z = (z ^ (z >> 27)).wrapping_mul(0x94D0_49BB_1331_11EB);
        z ^ (z >> 31)
    }
    /// `count` distinct numbers below `below`, in the order drawn.
    pub fn distinct(&mut self, count: usize, below: usize) -> Result<Vec<usize>> {
        if count > below {
            bail!("cannot draw {count} distinct values below {below}");
        }
        let mut found = Vec::with_capacity(count);
        while found.len() < count {
            let value = (self.next() % below as u64) as usize;
            if !found.contains(&value) {
                found.push(value);
            }
        }
        Ok(found)
    }
}

/// Runs the middles of grid cells and compares them with the arc's tables.
pub fn check(setup: &CellSetup, arc: &Arc, pool: &Pool, count: usize) -> Result<Vec<Between>> {
    let rows = setup.slews.len() - 1;
    let columns = setup.loads.len() - 1;
    let sense = catalogue::single_input_sense(setup.spec)?;
    let mut draw = Draw::new(SEED ^ hash(setup.spec.name));
    let mut points = vec![];
    let mut decks: Vec<Deck> = vec![];
    for rise in [true, false] {
        let input_rises = match sense {
            catalogue::Sense::Positive => rise,
            catalogue::Sense::Negative => !rise,
        };
        for cell in draw.distinct(count.min(rows * columns), rows * columns)? {
            let (i, j) = (cell / columns, cell % columns);
            let slew = (setup.slews[i] + setup.slews[i + 1]) / 2.0;
            let load = (setup.loads[j] + setup.loads[j + 1]) / 2.0;
            let ramp = stimulus::ramp(setup.header, slew, input_rises)?;
            decks.push(delay_deck(setup, &arc.related, rise, &ramp, slew, load)?);
            points.push((rise, slew, load, ramp));
        }
    }
    let found = pool.run(&decks, &format!("between the points of {}", setup.spec.name))?;
    let mut out = vec![];
    for ((rise, slew, load, ramp), (measures, deck)) in points.into_iter().zip(found.iter().zip(&decks)) {
        let (delay, transition) = delay_and_slew(measures, &ramp, setup.header, setup.vdd, rise, &deck.name)?;
        let (delay_table, slew_table, names) = if rise {
            (&arc.cell_rise, &arc.rise_transition, ("cell_rise", "rise_transition"))
        } else {
            (&arc.cell_fall, &arc.fall_transition, ("cell_fall", "fall_transition"))
        };
        for (table, name, measured) in [(delay_table, names.0, delay), (slew_table, names.1, transition)] {
            out.push(Between {
                cell: setup.spec.name.to_string(),
                table: name,
                slew,
                load,
                table_value: table.interpolate(slew, load),
                ngspice: measured,
            });
        }
    }
    Ok(out)
}

fn hash(text: &str) -> u64 {
    text.bytes().fold(0xcbf2_9ce4_8422_2325u64, |acc, byte| (acc ^ byte as u64).wrapping_mul(0x1000_0000_01b3))
}

/// The point of largest error, by magnitude; the earlier one where two are equal. None for no points.
pub fn worst(points: &[Between]) -> Result<Option<&Between>> {
    let mut found: Option<&Between> = None;
    for point in points {
        let error = point.error();
        if !error.is_finite() {
            bail!("{} {} at slew {:e} load {:e}: the error is {error}", point.cell, point.table, point.slew, point.load);
        }
        if found.is_none_or(|best| error.abs() > best.error().abs()) {
            found = Some(point);
        }
    }
    Ok(found)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(table: &'static str, table_value: f64, ngspice: f64) -> Between {
        Between { cell: "c".into(), table, slew: 1.0, load: 1.0, table_value, ngspice }
    }

    #[test]
    fn worst_is_the_largest_magnitude_in_either_order() {
        let a = point("a", 1.01, 1.0);
        let b = point("b", 0.97, 1.0);
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap().unwrap().table, "b");
        assert_eq!(worst(&[b, a]).unwrap().unwrap().table, "b");
    }

    #[test]
    fn a_non_finite_error_fails_the_worst() {
        let a = point("a", 1.01, 1.0);
        let bad = point("bad", 1.0, 0.0);
        assert!(worst(&[a.clone(), bad.clone()]).is_err());
        assert!(worst(&[bad, a]).is_err());
        assert!(worst(&[]).unwrap().is_none());
    }

    #[test]
    fn draws_are_fixed_and_distinct() {
        let first = Draw::new(7).distinct(10, 144).unwrap();
        assert_eq!(first, Draw::new(7).distinct(10, 144).unwrap());
        let mut sorted = first.clone();
        sorted.sort();
        sorted.dedup();
        assert_eq!(sorted.len(), 10);
        assert!(Draw::new(7).distinct(5, 4).is_err());
    }
}
