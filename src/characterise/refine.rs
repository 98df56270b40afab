//! The interpolation share of the budget (design review R12, R17): ngspice at a fixed sample of cell middles
//! against bilinear interpolation. A cell whose middle misses gains a point on the axis that bends, for at most
//! ROUNDS rounds; what still misses after them is reported.

use std::collections::BTreeMap;

use anyhow::{Result, bail};

use super::grid::round4;
use crate::liberty::Table;

pub const SEED: u64 = 0x5EED_0012;
/// Middles of grid cells checked for each arc and output edge.
pub const COUNT: usize = 24;
/// Rounds of added points. With slews to 2,560 ps, two rounds left fall delays near their zero crossing at slow
/// inputs up to 0.17 ps off, against 0.05 ps allowed, and three arcs out of the library (review table O10).
pub const ROUNDS: usize = 3;
/// A middle misses where the table is off by more than 1 % of ngspice's value or 0.05 ps, whichever is larger.
pub const SHARE: f64 = 0.01;
pub const FLOOR: f64 = 0.05e-12;

/// The error a value of ngspice allows.
pub fn allowed(measured: f64) -> f64 {
    (SHARE * measured.abs()).max(FLOOR)
}

/// A table's values over its two indices, several outputs at each point (delay and slew).
#[derive(Debug, Clone, PartialEq)]
pub struct Surface {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Per output, row-major as in `Table`.
    pub values: Vec<Vec<f64>>,
}

impl Surface {
    pub fn table(&self, output: usize) -> Result<Table> {
        Table::new(self.index_1.clone(), self.index_2.clone(), self.values[output].clone())
    }

    pub fn at(&self, output: usize, i: usize, j: usize) -> f64 {
        self.values[output][i * self.index_2.len() + j]
    }

    fn interpolate(&self, output: usize, x: f64, y: f64) -> Result<f64> {
        Ok(self.table(output)?.interpolate(x, y))
    }

    /// The cell that holds a point, by the indices of its lower corner.
    pub fn cell_of(&self, x: f64, y: f64) -> (usize, usize) {
        let find = |index: &[f64], v: f64| index.partition_point(|&p| p <= v).saturating_sub(1).min(index.len() - 2);
        (find(&self.index_1, x), find(&self.index_2, y))
    }
}

/// One middle or edge point compared with the table.
#[derive(Debug, Clone, PartialEq)]
pub struct Check {
    pub round: usize,
    pub output: usize,
    pub x: f64,
    pub y: f64,
    pub table: f64,
    pub measured: f64,
}

impl Check {
    pub fn error(&self) -> f64 {
        self.table - self.measured
    }
    /// The error over what it may be: above 1 is a miss.
    pub fn ratio(&self) -> f64 {
        self.error().abs() / allowed(self.measured)
    }
    pub fn missed(&self) -> bool {
        !(self.ratio() <= 1.0)
    }
}

/// The check of largest ratio; the earlier one where two are equal. A non-finite ratio is an error.
pub fn worst<'a>(checks: impl IntoIterator<Item = &'a Check>) -> Result<Option<&'a Check>> {
    let mut found: Option<&Check> = None;
    for check in checks {
        if !check.ratio().is_finite() {
            bail!("the check at ({:e}, {:e}) has table {:e} against {:e}", check.x, check.y, check.table, check.measured);
        }
        if found.is_none_or(|best| check.ratio() > best.ratio()) {
            found = Some(check);
        }
    }
    Ok(found)
}

#[derive(Debug, Clone, Copy, PartialEq)]
struct Cell {
    x: (f64, f64),
    y: (f64, f64),
}

impl Cell {
    fn middle(&self) -> (f64, f64) {
        (round4((self.x.0 + self.x.1) / 2.0), round4((self.y.0 + self.y.1) / 2.0))
    }
    fn holds(&self, other: &Cell) -> bool {
        other.x.0 >= self.x.0 && other.x.1 <= self.x.1 && other.y.0 >= self.y.0 && other.y.1 <= self.y.1
    }
}

#[derive(Debug, Clone)]
enum Stage {
    Middles(Vec<Cell>),
    Attribute(Vec<Cell>),
    Lines(Vec<Cell>),
    Done,
}

/// The refinement of one surface, driven in batches: `wants` gives the points to simulate next, `give` takes
/// their values in the same order. Many refiners can be driven together, so that one pool batch serves all.
#[derive(Debug, Clone)]
pub struct Refiner {
    pub surface: Surface,
    pub checks: Vec<Check>,
    pub round: usize,
    stage: Stage,
    wants: Vec<(f64, f64)>,
    known: BTreeMap<(u64, u64), Vec<f64>>,
    outputs: usize,
}

impl Refiner {
    /// Starts at `count` cells drawn with `seed` (every cell where there are fewer).
    pub fn new(surface: Surface, count: usize, seed: u64) -> Result<Refiner> {
        let outputs = surface.values.len();
        if outputs == 0 || surface.index_1.len() < 2 || surface.index_2.len() < 2 {
            bail!("a surface to refine needs an output and two points on each index");
        }
        for values in &surface.values {
            if values.len() != surface.index_1.len() * surface.index_2.len() || values.iter().any(|v| !v.is_finite()) {
                bail!("a surface to refine holds a wrong count of values or a non-finite one");
            }
        }
        let columns = surface.index_2.len() - 1;
        let cells = (surface.index_1.len() - 1) * columns;
        let drawn = Draw::new(seed).distinct(count.min(cells), cells)?;
        let cells: Vec<Cell> = drawn
            .into_iter()
            .map(|at| {
                let (i, j) = (at / columns, at % columns);
                Cell { x: (surface.index_1[i], surface.index_1[i + 1]), y: (surface.index_2[j], surface.index_2[j + 1]) }
            })
            .collect();
        let wants = cells.iter().map(Cell::middle).collect();
        Ok(Refiner { surface, checks: vec![], round: 0, stage: Stage::Middles(cells), wants, known: BTreeMap::new(), outputs })
    }

    pub fn wants(&self) -> &[(f64, f64)] {
        &self.wants
    }

    pub fn done(&self) -> bool {
        matches!(self.stage, Stage::Done)
    }

    /// The middles of the last round checked that still miss.
    pub fn missed(&self) -> Vec<&Check> {
        let last = self.checks.iter().map(|c| c.round).max();
        self.checks.iter().filter(|c| Some(c.round) == last && c.missed()).collect()
    }

    pub fn give(&mut self, values: Vec<Vec<f64>>) -> Result<()> {
        if values.len() != self.wants.len() {
            bail!("{} values for {} points", values.len(), self.wants.len());
        }
        for (&(x, y), found) in self.wants.iter().zip(&values) {
            if found.len() != self.outputs || found.iter().any(|v| !v.is_finite()) {
                bail!("the point ({x:e}, {y:e}) gave {found:?}");
            }
            self.known.insert((x.to_bits(), y.to_bits()), found.clone());
        }
        let stage = std::mem::replace(&mut self.stage, Stage::Done);
        self.stage = match stage {
            Stage::Middles(cells) => self.after_middles(cells, &values)?,
            Stage::Attribute(cells) => self.after_attribute(cells)?,
            Stage::Lines(cells) => self.after_lines(cells)?,
            Stage::Done => bail!("the refinement is done and wants nothing"),
        };
        self.wants = match &self.stage {
            Stage::Middles(cells) => cells.iter().map(Cell::middle).collect(),
            Stage::Attribute(cells) => cells.iter().flat_map(|c| edge_middles(c)).collect(),
            Stage::Lines(_) => self.missing_points(),
            Stage::Done => vec![],
        };
        Ok(())
    }

    fn after_middles(&mut self, cells: Vec<Cell>, values: &[Vec<f64>]) -> Result<Stage> {
        let mut missed = vec![];
        for (cell, found) in cells.iter().zip(values) {
            let (x, y) = cell.middle();
            let mut any = false;
            for (output, &measured) in found.iter().enumerate() {
                let check = Check { round: self.round, output, x, y, table: self.surface.interpolate(output, x, y)?, measured };
                any |= check.missed();
                self.checks.push(check);
            }
            if any {
                missed.push(*cell);
            }
        }
        Ok(if missed.is_empty() || self.round >= ROUNDS { Stage::Done } else { Stage::Attribute(missed) })
    }

    /// Splits each missed cell on the axis whose edge middles miss, or where none does, on both. Every edge middle is held to the bound of the cell's own middle, so that an axis is not
    /// passed over where its edge middles lie on larger values with looser relative bounds: near a delay's zero
    /// crossing the slew axis can bend by 0.08 ps at edge middles of ±10 ps while the middle itself allows 0.05.
    fn after_attribute(&mut self, cells: Vec<Cell>) -> Result<Stage> {
        let mut xs = vec![];
        let mut ys = vec![];
        for cell in &cells {
            let (mx, my) = cell.middle();
            let bounds: Vec<f64> = self.known[&(mx.to_bits(), my.to_bits())].iter().map(|&value| allowed(value)).collect();
            let points = edge_middles(cell);
            let mut ratios = [0.0f64; 2];
            for (at, &(x, y)) in points.iter().enumerate() {
                let found = &self.known[&(x.to_bits(), y.to_bits())];
                for (output, &measured) in found.iter().enumerate() {
                    let table = self.surface.interpolate(output, x, y)?;
                    ratios[at / 2] = ratios[at / 2].max((table - measured).abs() / bounds[output]);
                }
            }
            // A middle that misses while no edge middle does sums the bends of both axes
            let (split_x, split_y) = match (ratios[0] > 1.0, ratios[1] > 1.0) {
                (false, false) => (true, true),
                both => both,
            };
            let (x, y) = cell.middle();
            if split_x {
                xs.push(x);
            }
            if split_y {
                ys.push(y);
            }
        }
        let merge = |index: &[f64], added: &[f64]| {
            let mut merged: Vec<f64> = index.iter().chain(added).copied().collect();
            merged.sort_by(f64::total_cmp);
            merged.dedup();
            merged
        };
        let index_1 = merge(&self.surface.index_1, &xs);
        let index_2 = merge(&self.surface.index_2, &ys);
        // The new grid's values: the old points, and those simulated so far; `Lines` fills the rest.
        let mut values = vec![vec![f64::NAN; index_1.len() * index_2.len()]; self.outputs];
        for (i, &x) in index_1.iter().enumerate() {
            for (j, &y) in index_2.iter().enumerate() {
                let old = (self.surface.index_1.iter().position(|&v| v == x), self.surface.index_2.iter().position(|&v| v == y));
                for (output, column) in values.iter_mut().enumerate() {
                    column[i * index_2.len() + j] = match old {
                        (Some(a), Some(b)) => self.surface.at(output, a, b),
                        _ => self.known.get(&(x.to_bits(), y.to_bits())).map_or(f64::NAN, |v| v[output]),
                    };
                }
            }
        }
        self.surface = Surface { index_1, index_2, values };
        Ok(Stage::Lines(cells))
    }

    fn missing_points(&self) -> Vec<(f64, f64)> {
        let s = &self.surface;
        let mut points = vec![];
        for (i, &x) in s.index_1.iter().enumerate() {
            for (j, &y) in s.index_2.iter().enumerate() {
                if s.values[0][i * s.index_2.len() + j].is_nan() {
                    points.push((x, y));
                }
            }
        }
        points
    }

    fn after_lines(&mut self, cells: Vec<Cell>) -> Result<Stage> {
        let width = self.surface.index_2.len();
        let (index_1, index_2) = (self.surface.index_1.clone(), self.surface.index_2.clone());
        for (i, &x) in index_1.iter().enumerate() {
            for (j, &y) in index_2.iter().enumerate() {
                if let Some(found) = self.known.get(&(x.to_bits(), y.to_bits())) {
                    for (output, &value) in found.iter().enumerate() {
                        if self.surface.values[output][i * width + j].is_nan() {
                            self.surface.values[output][i * width + j] = value;
                        }
                    }
                }
            }
        }
        if self.surface.values.iter().flatten().any(|v| v.is_nan()) {
            bail!("a point of the refined grid was not simulated");
        }
        self.round += 1;
        // The next middles: every cell of the new grid inside a cell that missed.
        let mut next = vec![];
        for pair_x in index_1.windows(2) {
            for pair_y in index_2.windows(2) {
                let cell = Cell { x: (pair_x[0], pair_x[1]), y: (pair_y[0], pair_y[1]) };
                if cells.iter().any(|missed| missed.holds(&cell)) {
                    next.push(cell);
                }
            }
        }
        Ok(Stage::Middles(next))
    }
}

/// The middles of a cell's two edges along index_1, then of its two edges along index_2.
fn edge_middles(cell: &Cell) -> [(f64, f64); 4] {
    let (x, y) = cell.middle();
    [(x, cell.y.0), (x, cell.y.1), (cell.x.0, y), (cell.x.1, y)]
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

/// FNV-1a of a name, to give each arc its own draw.
pub fn hash(text: &str) -> u64 {
    text.bytes().fold(0xcbf2_9ce4_8422_2325u64, |acc, byte| (acc ^ byte as u64).wrapping_mul(0x1000_0000_01b3))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A surface of `f` over the indices, one output.
    fn surface(index_1: &[f64], index_2: &[f64], f: &dyn Fn(f64, f64) -> f64) -> Surface {
        let values = index_1.iter().flat_map(|&x| index_2.iter().map(move |&y| f(x, y))).collect();
        Surface { index_1: index_1.to_vec(), index_2: index_2.to_vec(), values: vec![values] }
    }

    /// Drives a refiner to its end and counts the batches.
    fn drive(refiner: &mut Refiner, f: &dyn Fn(f64, f64) -> f64) -> usize {
        let mut batches = 0;
        while !refiner.done() {
            let values = refiner.wants().iter().map(|&(x, y)| vec![f(x, y)]).collect();
            refiner.give(values).unwrap();
            batches += 1;
            assert!(batches < 50, "the refinement does not end");
        }
        batches
    }

    const PS: f64 = 1e-12;

    #[test]
    fn a_bend_gains_points_there_and_nowhere_else() {
        // Corners all differ; a kink along index_1 at x = 3.3, straight along index_2.
        let f = |x: f64, y: f64| (100.0 + 7.0 * x + 3.0 * y + 0.5 * x * y + 40.0 * (x - 3.3).max(0.0)) * PS;
        let xs = [1.0, 2.0, 3.0, 4.0, 5.0, 6.0];
        let ys = [1.0, 2.0, 4.0];
        let mut refiner = Refiner::new(surface(&xs, &ys, &f), 100, 1).unwrap();
        drive(&mut refiner, &f);
        let added: Vec<f64> = refiner.surface.index_1.iter().copied().filter(|x| !xs.contains(x)).collect();
        assert!(!added.is_empty(), "the bend gained no point");
        assert!(added.iter().all(|&x| x > 3.0 && x < 4.0), "{added:?}");
        assert_eq!(refiner.surface.index_2, ys);
        let missed: Vec<&Check> = refiner.checks.iter().filter(|c| c.missed()).collect();
        assert!(missed.iter().all(|c| c.x > 3.0 && c.x < 4.0), "{missed:?}");
    }

    #[test]
    fn near_a_zero_crossing_both_bending_axes_gain_a_point() {
        // 20 (y - 1.5) ps crosses zero at the middle; index_1 bends by 0.08 ps and index_2 by 0.06 ps there. The
        // middle (0.14 ps) allows 0.05 ps. The index_1 edge middles lie at ±10 ps, whose own 1 % would pass their
        // 0.08 ps, but against the middle's bound both axes bend.
        let f = |x: f64, y: f64| (20.0 * (y - 1.5) + 0.32 * (x - 1.0) * (2.0 - x) + 0.24 * (y - 1.0) * (2.0 - y)) * PS;
        let mut refiner = Refiner::new(surface(&[1.0, 2.0], &[1.0, 2.0], &f), 1, 1).unwrap();
        refiner.give(refiner.wants().iter().map(|&(x, y)| vec![f(x, y)]).collect()).unwrap();
        refiner.give(refiner.wants().iter().map(|&(x, y)| vec![f(x, y)]).collect()).unwrap();
        assert_eq!(refiner.surface.index_1, [1.0, 1.5, 2.0]);
        assert_eq!(refiner.surface.index_2, [1.0, 1.5, 2.0]);

        // Bends of 0.035 ps and 0.045 ps pass at the edge middles and sum to 0.08 ps at the middle
        let f = |x: f64, y: f64| (20.0 * (y - 1.5) + 0.14 * (x - 1.0) * (2.0 - x) + 0.18 * (y - 1.0) * (2.0 - y)) * PS;
        let mut refiner = Refiner::new(surface(&[1.0, 2.0], &[1.0, 2.0], &f), 1, 1).unwrap();
        refiner.give(refiner.wants().iter().map(|&(x, y)| vec![f(x, y)]).collect()).unwrap();
        refiner.give(refiner.wants().iter().map(|&(x, y)| vec![f(x, y)]).collect()).unwrap();
        assert_eq!(refiner.surface.index_1, [1.0, 1.5, 2.0]);
        assert_eq!(refiner.surface.index_2, [1.0, 1.5, 2.0]);
    }

    /// f = c (x - 1)^2 ps along index_1 on top of 100 ps: at x = 1.5 the bilinear error is c / 4 ps, and the
    /// bound is 1 % of 100 + c / 4 ps.
    fn parabola(c: f64) -> impl Fn(f64, f64) -> f64 {
        move |x: f64, _y: f64| (100.0 + c * (x - 1.0).powi(2)) * PS
    }

    #[test]
    fn a_middle_just_over_the_bound_gains_a_point_and_one_just_under_does_not() {
        // c / 4 = 1 + c / 400 at c = 400 / 99.
        let edge = 400.0 / 99.0;
        for (c, gains) in [(edge * 1.001, true), (edge * 0.999, false)] {
            let f = parabola(c);
            let mut refiner = Refiner::new(surface(&[1.0, 2.0], &[1.0, 2.0], &f), 1, 1).unwrap();
            drive(&mut refiner, &f);
            assert_eq!(refiner.surface.index_1.len() > 2, gains, "c = {c}");
            assert_eq!(refiner.surface.index_2.len(), 2);
        }
    }

    #[test]
    fn a_value_near_zero_is_held_to_the_floor() {
        // Values about 0.1 ps, bent by 0.16 ps and by 0.24 ps: bilinear errors of 0.04 ps and 0.06 ps, against a
        // floor of 0.05 ps where 1 % of the value would allow 0.001 ps.
        for (bend, gains) in [(0.16, false), (0.24, true)] {
            let f = move |x: f64, _y: f64| (0.1 + bend * (x - 1.0).powi(2)) * PS;
            let mut refiner = Refiner::new(surface(&[1.0, 2.0], &[1.0, 2.0], &f), 1, 1).unwrap();
            drive(&mut refiner, &f);
            assert_eq!(refiner.surface.index_1.len() > 2, gains, "bend {bend} ps");
        }
    }

    #[test]
    fn the_round_limit_is_a_count() {
        // A step never settles: ROUNDS rounds of points, one check more, then the miss is reported.
        let f = |x: f64, _y: f64| if x < 1.37 { 100.0 * PS } else { 200.0 * PS };
        let mut refiner = Refiner::new(surface(&[1.0, 2.0], &[1.0, 2.0], &f), 1, 1).unwrap();
        let batches = drive(&mut refiner, &f);
        assert_eq!(refiner.round, ROUNDS);
        // Per round: middles, edge middles, new lines; then the last middles.
        assert_eq!(batches, 3 * ROUNDS + 1);
        assert_eq!(refiner.surface.index_1.len(), 2 + ROUNDS);
        assert!(!refiner.missed().is_empty());
    }

    #[test]
    fn a_surface_that_holds_stops_after_one_check() {
        let f = |x: f64, y: f64| (10.0 + x + 2.0 * y + 0.3 * x * y) * PS;
        let mut refiner = Refiner::new(surface(&[1.0, 2.0, 3.0], &[1.0, 3.0, 9.0], &f), 2, 5).unwrap();
        assert_eq!(drive(&mut refiner, &f), 1);
        assert_eq!(refiner.checks.len(), 2);
        assert!(refiner.missed().is_empty());
    }

    #[test]
    fn worst_in_either_order() {
        let check = |table: f64| Check { round: 0, output: 0, x: 1.0, y: 1.0, table: table * PS, measured: 100.0 * PS };
        let (a, b) = (check(101.5), check(97.0));
        assert_eq!(worst([&a, &b]).unwrap().unwrap().table, b.table);
        assert_eq!(worst([&b, &a]).unwrap().unwrap().table, b.table);
        assert!(worst([]).unwrap().is_none());
        let bad = Check { measured: f64::NAN, ..a.clone() };
        assert!(worst([&a, &bad]).is_err());
        assert!(worst([&bad, &a]).is_err());
    }

    #[test]
    fn garbled_values_fail() {
        let f = |x: f64, y: f64| (x + y) * PS;
        let mut refiner = Refiner::new(surface(&[1.0, 2.0], &[1.0, 2.0], &f), 1, 1).unwrap();
        assert!(refiner.clone().give(vec![]).is_err());
        assert!(refiner.give(vec![vec![f64::NAN]]).is_err());
        let mut bad = surface(&[1.0, 2.0], &[1.0, 2.0], &f);
        bad.values[0][1] = f64::INFINITY;
        assert!(Refiner::new(bad, 1, 1).is_err());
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
