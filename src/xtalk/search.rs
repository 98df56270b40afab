//! The alignment search: a grid over τ, widened where its extreme lies at an end, then counted bisection.

use anyhow::{Result, bail};

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Extreme {
    Largest,
    Smallest,
}

impl Extreme {
    /// True where `a` is more extreme than `b` by more than `by`.
    pub fn beats(self, a: f64, b: f64, by: f64) -> bool {
        match self {
            Extreme::Largest => a > b + by,
            Extreme::Smallest => a < b - by,
        }
    }
}

/// The counts of one search.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Plan {
    /// Points of the first grid, at least 3.
    pub grid: usize,
    /// Rounds of refinement and the points each round evaluates: 1 bisects the wider side of the best point,
    /// and an even count splits both sides into equal parts.
    pub rounds: usize,
    pub per_round: usize,
    /// Times the range may grow by its own width where the extreme lies at an end.
    pub widenings: usize,
    /// An end point is the extreme only where it beats every inner point by more than this.
    pub flat: f64,
}

/// What a batch of the search was for.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stage {
    Grid,
    /// The range grown at an end, counted from 1.
    Widening(usize),
    /// A round of refinement, counted from 1.
    Round(usize),
}

impl Stage {
    pub fn name(self) -> String {
        match self {
            Stage::Grid => "grid".into(),
            Stage::Widening(k) => format!("widening {k}"),
            Stage::Round(k) => format!("round {k}"),
        }
    }
}

/// One batch of the search and the extreme after it.
#[derive(Debug, Clone, PartialEq)]
pub struct Batch {
    pub stage: Stage,
    pub points: usize,
    pub tau: f64,
    pub value: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Searched {
    pub tau: f64,
    pub value: f64,
    /// Every point evaluated, in τ order.
    pub points: Vec<(f64, f64)>,
    /// Calls of the evaluator, in order: each a batch that may run in parallel.
    pub batches: Vec<Batch>,
}

fn best(points: &[(f64, f64)], extreme: Extreme) -> usize {
    let mut found = 0;
    for (index, point) in points.iter().enumerate() {
        if extreme.beats(point.1, points[found].1, 0.0) {
            found = index;
        }
    }
    found
}

/// The extreme of `evaluate` over τ. `evaluate` takes a batch of τ and gives a value for each; a value that
/// is no number fails the search.
pub fn extreme(evaluate: &mut dyn FnMut(&[f64]) -> Result<Vec<f64>>, range: (f64, f64), plan: Plan, extreme: Extreme, what: &str) -> Result<Searched> {
    let (low, high) = range;
    if !(plan.grid >= 3 && (plan.per_round == 1 || (plan.per_round >= 2 && plan.per_round.is_multiple_of(2))) && low.is_finite() && high.is_finite() && high > low) {
        bail!("{what}: a search of {} points over {low:e} … {high:e} s", plan.grid);
    }
    let mut batches = vec![];
    let mut points: Vec<(f64, f64)> = vec![];
    let mut run = |stage: Stage, taus: Vec<f64>, points: &mut Vec<(f64, f64)>, batches: &mut Vec<Batch>| -> Result<()> {
        let values = evaluate(&taus)?;
        let count = taus.len();
        if values.len() != taus.len() {
            bail!("{what}: {} values for {} alignments", values.len(), taus.len());
        }
        for (tau, value) in taus.into_iter().zip(values) {
            if !value.is_finite() {
                bail!("{what}: no number at τ = {:.3} ps", tau * 1e12);
            }
            points.push((tau, value));
        }
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        let (tau, value) = points[best(points, extreme)];
        batches.push(Batch { stage, points: count, tau, value });
        Ok(())
    };

    // Grid, widened at an end that holds the extreme
    let step = (high - low) / (plan.grid - 1) as f64;
    run(Stage::Grid, (0..plan.grid).map(|k| low + step * k as f64).collect(), &mut points, &mut batches)?;
    let mut widened = 0;
    loop {
        let last = points.len() - 1;
        let inner = best(&points[1..last], extreme) + 1;
        let end = [0, last].into_iter().find(|end| extreme.beats(points[*end].1, points[inner].1, plan.flat));
        let Some(end) = end else { break };
        if widened == plan.widenings {
            bail!("{what}: the extreme lies at the end of the τ range {:.2} … {:.2} ps after {widened} widenings", points[0].0 * 1e12, points[last].0 * 1e12);
        }
        widened += 1;
        let span = points[last].0 - points[0].0;
        let count = (plan.grid - 1).max(1);
        let taus = (1..=count)
            .map(|k| {
                let along = span * k as f64 / count as f64;
                if end == 0 { points[0].0 - along } else { points[last].0 + along }
            })
            .collect();
        run(Stage::Widening(widened), taus, &mut points, &mut batches)?;
    }

    // Refinement around the best point
    for round in 1..=plan.rounds {
        let at = best(&points, extreme);
        let left = at.checked_sub(1).map(|k| points[k]);
        let right = points.get(at + 1).copied();
        let centre = points[at];
        let mut taus = vec![];
        match plan.per_round {
            even if even >= 2 => {
                let parts = even / 2 + 1;
                for side in [left, right].into_iter().flatten() {
                    taus.extend((1..parts).map(|k| centre.0 + (side.0 - centre.0) * k as f64 / parts as f64));
                }
            }
            _ => {
                let wider = match (left, right) {
                    (Some(l), Some(r)) => {
                        let (wl, wr) = (centre.0 - l.0, r.0 - centre.0);
                        if wl > wr || (wl == wr && extreme.beats(l.1, r.1, 0.0)) { l } else { r }
                    }
                    (Some(l), None) => l,
                    (None, Some(r)) => r,
                    (None, None) => bail!("{what}: one point to bisect"),
                };
                taus.push(0.5 * (wider.0 + centre.0));
            }
        }
        run(Stage::Round(round), taus, &mut points, &mut batches)?;
    }
    let found = points[best(&points, extreme)];
    Ok(Searched { tau: found.0, value: found.1, points, batches })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn plan() -> Plan {
        Plan { grid: 7, rounds: 12, per_round: 1, widenings: 2, flat: 1e-6 }
    }

    fn by_point(f: impl Fn(f64) -> f64) -> impl FnMut(&[f64]) -> Result<Vec<f64>> {
        move |taus: &[f64]| Ok(taus.iter().map(|t| f(*t)).collect())
    }

    #[test]
    fn a_peak_between_grid_points_is_found_by_bisection() {
        let mut f = by_point(|t| 1.0 - (t - 0.37).powi(2));
        let found = extreme(&mut f, (0.0, 1.0), plan(), Extreme::Largest, "peak").unwrap();
        assert!((found.tau - 0.37).abs() < 2e-3, "{}", found.tau);
        assert_eq!(found.points.len(), 7 + 12);
    }

    #[test]
    fn the_largest_before_a_drop_is_found_and_not_the_point_past_it() {
        // A sawtooth: rising to 0.6, then the quiet value
        let mut f = by_point(|t| if t < 0.6 { 1.0 + t } else { 1.0 });
        let found = extreme(&mut f, (0.0, 1.0), plan(), Extreme::Largest, "drop").unwrap();
        assert!(found.tau < 0.6 && found.tau > 0.59, "{}", found.tau);
    }

    #[test]
    fn the_smallest_and_the_largest_of_the_same_points_are_both_picked() {
        let curve = |t: f64| (6.0 * t).sin();
        let most = extreme(&mut by_point(curve), (0.0, 1.0), plan(), Extreme::Largest, "both").unwrap();
        let least = extreme(&mut by_point(curve), (0.0, 1.0), plan(), Extreme::Smallest, "both").unwrap();
        assert!((most.tau - std::f64::consts::PI / 12.0).abs() < 5e-3, "{}", most.tau);
        assert!((least.tau - 3.0 * std::f64::consts::PI / 12.0).abs() < 5e-3, "{}", least.tau);
        // Unequal values in either order
        let mut two = by_point(|t| if t < 0.5 { 2.0 } else { 3.0 });
        assert_eq!(extreme(&mut two, (0.0, 1.0), Plan { rounds: 0, ..plan() }, Extreme::Largest, "order").unwrap().value, 3.0);
        let mut two = by_point(|t| if t < 0.5 { 3.0 } else { 2.0 });
        assert_eq!(extreme(&mut two, (0.0, 1.0), Plan { rounds: 0, ..plan() }, Extreme::Largest, "order").unwrap().value, 3.0);
    }

    #[test]
    fn an_extreme_at_the_end_widens_the_range() {
        // The peak at 1.3 lies past the first range's end
        let mut f = by_point(|t| -(t - 1.3).abs());
        let found = extreme(&mut f, (0.0, 1.0), plan(), Extreme::Largest, "end").unwrap();
        assert!((found.tau - 1.3).abs() < 2e-3, "{}", found.tau);
    }

    #[test]
    fn an_extreme_that_stays_at_the_end_fails_and_is_never_reported() {
        let mut f = by_point(|t| t);
        let error = extreme(&mut f, (0.0, 1.0), plan(), Extreme::Largest, "victim line3").unwrap_err().to_string();
        assert!(error.contains("line3") && error.contains("after 2 widenings"), "{error}");
        let mut f = by_point(|t| t);
        assert!(extreme(&mut f, (0.0, 1.0), plan(), Extreme::Smallest, "start").is_err());
    }

    #[test]
    fn a_flat_end_within_the_tolerance_is_no_extreme() {
        // A plateau at each end, the dip in the middle, a rounding's worth higher at the right end
        let mut f = by_point(|t| if (0.3..0.5).contains(&t) { 0.0 } else { 1.0 + 1e-9 * t });
        let found = extreme(&mut f, (0.0, 1.0), plan(), Extreme::Smallest, "flat").unwrap();
        assert_eq!(found.value, 0.0);
        let mut f = by_point(|t| if (0.3..0.5).contains(&t) { 2.0 } else { 1.0 + 1e-9 * t });
        assert_eq!(extreme(&mut f, (0.0, 1.0), plan(), Extreme::Largest, "flat").unwrap().value, 2.0);
    }

    #[test]
    fn a_value_that_is_no_number_or_a_short_batch_fails() {
        let mut f = by_point(|t| if t > 0.5 { f64::NAN } else { t });
        assert!(extreme(&mut f, (0.0, 1.0), plan(), Extreme::Largest, "nan").unwrap_err().to_string().contains("no number"));
        let mut short = |taus: &[f64]| Ok(vec![0.0; taus.len() - 1]);
        assert!(extreme(&mut short, (0.0, 1.0), plan(), Extreme::Largest, "short").is_err());
        let mut failing = |_: &[f64]| -> Result<Vec<f64>> { bail!("ngspice exited 1") };
        assert!(extreme(&mut failing, (0.0, 1.0), plan(), Extreme::Largest, "fails").unwrap_err().to_string().contains("exited"));
    }

    #[test]
    fn two_points_a_round_halve_the_bracket() {
        let mut f = by_point(|t| 1.0 - (t - 0.4).powi(2));
        let found = extreme(&mut f, (0.0, 1.2), Plan { grid: 7, rounds: 2, per_round: 2, widenings: 0, flat: 0.0 }, Extreme::Largest, "two").unwrap();
        assert_eq!(found.points.len(), 11);
        assert_eq!(found.batches.iter().map(|batch| (batch.stage, batch.points)).collect::<Vec<_>>(), [(Stage::Grid, 7), (Stage::Round(1), 2), (Stage::Round(2), 2)]);
        assert!((found.tau - 0.4).abs() < 0.051, "{}", found.tau);
    }

    #[test]
    fn four_points_a_round_split_each_side_in_thirds() {
        // Grid 0, 0.2 … 1.2 with the best at 0.4; one round adds 0.2667, 0.3333, 0.4667 and 0.5333
        let mut f = by_point(|t| 1.0 - (t - 0.45).powi(2));
        let found = extreme(&mut f, (0.0, 1.2), Plan { grid: 7, rounds: 1, per_round: 4, widenings: 0, flat: 0.0 }, Extreme::Largest, "four").unwrap();
        assert_eq!((found.points.len(), found.batches.len()), (11, 2));
        for tau in [0.8 / 3.0, 1.0 / 3.0, 1.4 / 3.0, 1.6 / 3.0] {
            assert!(found.points.iter().any(|p| (p.0 - tau).abs() < 1e-12), "{tau}");
        }
        assert!((found.tau - 1.4 / 3.0).abs() < 1e-12);
        let three = extreme(&mut f, (0.0, 1.2), Plan { grid: 7, rounds: 1, per_round: 3, widenings: 0, flat: 0.0 }, Extreme::Largest, "three");
        assert!(three.is_err());
    }
}
