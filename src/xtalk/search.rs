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
    /// Rounds of one point that follow a jump in a delay (`at_jump`), taken after `rounds` while the extreme
    /// still lies at one; with none, no round looks for a jump.
    pub jump_rounds: usize,
}

/// Two points lie on a line of slope 1 within this share of their spacing.
pub const LOCKED_SLOPE: f64 = 0.01;

/// Where the extreme of a delay over τ lies at a jump: the neighbour on the side of `at` given back. The extreme
/// and its neighbour on one side lie on a line of slope 1 (the later neighbour of a smallest delay, the earlier
/// one of a largest), so the victim's last crossing moves with the aggressors there and the extreme lies towards
/// the other neighbour, up to the jump where the crossing stops following them. Once a round has found the jump
/// (`found`), the other side is taken without the slope: close to the jump the crossing falls faster than τ.
pub fn at_jump(points: &[(f64, f64)], at: usize, extreme: Extreme, found: bool) -> Option<(f64, f64)> {
    let centre = points[at];
    let left = at.checked_sub(1).map(|k| points[k]);
    let right = points.get(at + 1).copied();
    let locked = |early: (f64, f64), late: (f64, f64)| ((late.1 - early.1) - (late.0 - early.0)).abs() <= LOCKED_SLOPE * (late.0 - early.0);
    match extreme {
        Extreme::Smallest => left.filter(|_| found || right.is_some_and(|right| locked(centre, right))),
        Extreme::Largest => right.filter(|_| found || left.is_some_and(|left| locked(left, centre))),
    }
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

/// The index of the extreme among some points, the first of equals.
pub fn best(points: &[(f64, f64)], extreme: Extreme) -> usize {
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

    // Refinement around the best point, towards a jump where one bisection a round follows it
    let mut jumped = false;
    for round in 1..=plan.rounds + plan.jump_rounds {
        let at = best(&points, extreme);
        let left = at.checked_sub(1).map(|k| points[k]);
        let right = points.get(at + 1).copied();
        let centre = points[at];
        let jump = if plan.per_round == 1 && plan.jump_rounds > 0 { at_jump(&points, at, extreme, jumped) } else { None };
        if round > plan.rounds && jump.is_none() {
            break;
        }
        jumped = jump.is_some();
        let mut taus = vec![];
        match plan.per_round {
            _ if jump.is_some() => taus.push(0.5 * (jump.expect("a jump").0 + centre.0)),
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
        Plan { grid: 7, rounds: 12, per_round: 1, widenings: 2, flat: 1e-6, jump_rounds: 0 }
    }

    fn by_point(f: impl Fn(f64) -> f64) -> impl FnMut(&[f64]) -> Result<Vec<f64>> {
        move |taus: &[f64]| Ok(taus.iter().map(|t| f(*t)).collect())
    }

    /// A smallest delay at a jump: the victim's own crossing (2.0) before `jump`, the aggressors' (τ + 0.1) after it.
    fn sawtooth(jump: f64) -> impl FnMut(&[f64]) -> Result<Vec<f64>> {
        by_point(move |t| if t < jump { 2.0 } else { t + 0.1 })
    }

    #[test]
    fn every_round_goes_to_a_jump_once_the_slope_shows_it_and_the_jump_rounds_follow_it() {
        let jumping = Plan { grid: 7, rounds: 4, per_round: 1, widenings: 0, flat: 1e-6, jump_rounds: 4 };
        let found = extreme(&mut sawtooth(0.537), (0.0, 1.0), jumping, Extreme::Smallest, "jump").unwrap();
        assert!(found.tau >= 0.537 && found.tau - 0.537 < (1.0 / 6.0) / 256.0, "{}", found.tau);
        assert_eq!(found.points.len(), 7 + 8);
        // Without them the wider side is bisected and the jump is left further off
        let plain = extreme(&mut sawtooth(0.537), (0.0, 1.0), Plan { jump_rounds: 0, ..jumping }, Extreme::Smallest, "jump").unwrap();
        assert!(plain.tau - 0.537 > 4.0 * (found.tau - 0.537), "{} against {}", plain.tau, found.tau);
        assert_eq!(plain.points.len(), 7 + 4);
        // A largest delay whose earlier side follows τ, mirrored
        let mut mirrored = by_point(|t: f64| if t > 0.463 { -2.0 } else { t - 0.1 });
        let found = extreme(&mut mirrored, (0.0, 1.0), jumping, Extreme::Largest, "jump").unwrap();
        assert!(found.tau <= 0.463 && 0.463 - found.tau < (1.0 / 6.0) / 256.0, "{}", found.tau);
    }

    #[test]
    fn a_slope_just_inside_one_percent_of_one_is_a_jump_and_just_past_it_is_not() {
        // The smallest at 0.5 with its later neighbour at 0.6; the earlier one at 0.4 higher
        for (slope, jump) in [(1.0099, true), (1.0101, false), (0.9901, true), (0.9899, false)] {
            let points = [(0.4, 3.0), (0.5, 1.0), (0.6, 1.0 + 0.1 * slope)];
            assert_eq!(at_jump(&points, 1, Extreme::Smallest, false).is_some(), jump, "slope {slope}");
            assert_eq!(at_jump(&points, 1, Extreme::Smallest, false), jump.then_some((0.4, 3.0)));
            // A largest takes the earlier neighbour's slope
            let points = [(0.4, 1.0 - 0.1 * slope), (0.5, 1.0), (0.6, -3.0)];
            assert_eq!(at_jump(&points, 1, Extreme::Largest, false), jump.then_some((0.6, -3.0)), "slope {slope}");
        }
        // Once found, the side is kept without the slope; at the edge of the points there is no side
        let points = [(0.4, 3.0), (0.5, 1.0), (0.6, 5.0)];
        assert_eq!(at_jump(&points, 1, Extreme::Smallest, true), Some((0.4, 3.0)));
        assert_eq!(at_jump(&points, 1, Extreme::Smallest, false), None);
        assert_eq!(at_jump(&points, 0, Extreme::Smallest, true), None);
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
        let found = extreme(&mut f, (0.0, 1.2), Plan { grid: 7, rounds: 2, per_round: 2, widenings: 0, flat: 0.0, jump_rounds: 0 }, Extreme::Largest, "two").unwrap();
        assert_eq!(found.points.len(), 11);
        assert_eq!(found.batches.iter().map(|batch| (batch.stage, batch.points)).collect::<Vec<_>>(), [(Stage::Grid, 7), (Stage::Round(1), 2), (Stage::Round(2), 2)]);
        assert!((found.tau - 0.4).abs() < 0.051, "{}", found.tau);
    }

    #[test]
    fn four_points_a_round_split_each_side_in_thirds() {
        // Grid 0, 0.2 … 1.2 with the best at 0.4; one round adds 0.2667, 0.3333, 0.4667 and 0.5333
        let mut f = by_point(|t| 1.0 - (t - 0.45).powi(2));
        let found = extreme(&mut f, (0.0, 1.2), Plan { grid: 7, rounds: 1, per_round: 4, widenings: 0, flat: 0.0, jump_rounds: 0 }, Extreme::Largest, "four").unwrap();
        assert_eq!((found.points.len(), found.batches.len()), (11, 2));
        for tau in [0.8 / 3.0, 1.0 / 3.0, 1.4 / 3.0, 1.6 / 3.0] {
            assert!(found.points.iter().any(|p| (p.0 - tau).abs() < 1e-12), "{tau}");
        }
        assert!((found.tau - 1.4 / 3.0).abs() < 1e-12);
        let three = extreme(&mut f, (0.0, 1.2), Plan { grid: 7, rounds: 1, per_round: 3, widenings: 0, flat: 0.0, jump_rounds: 0 }, Extreme::Largest, "three");
        assert!(three.is_err());
    }
}
