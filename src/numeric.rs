//! Searches that fits and solvers share: golden section, regula falsi, Levenberg-Marquardt, Newton at ports.

use anyhow::{Result, bail};

/// Regula falsi steps allowed.
const FALSI: usize = 200;
/// Levenberg-Marquardt steps allowed, trials of the damping within one step, and the damping's start, rise and fall.
pub const LM_LIMIT: usize = 60;
pub const LM_TRIES: usize = 30;
pub const LM_DAMPING: f64 = 1e-3;
pub const LM_RAISE: f64 = 4.0;
pub const LM_LOWER: f64 = 3.0;

/// A least-squares search's resolution in its parameters' own unit: the move that ends it and the forward difference.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Scale {
    pub tolerance: f64,
    pub difference: f64,
}

/// Golden-section search of `cost` over [low, high]; the middle of the last bracket and the steps taken.
/// Running out of steps before the bracket is narrower than `tolerance` is an error.
pub fn golden(mut cost: impl FnMut(f64) -> Result<f64>, low: f64, high: f64, tolerance: f64, iterations: usize) -> Result<(f64, usize)> {
    let ratio = 0.5 * (5f64.sqrt() - 1.0);
    let (mut a, mut b) = (low, high);
    let mut x1 = b - ratio * (b - a);
    let mut x2 = a + ratio * (b - a);
    let mut f1 = cost(x1)?;
    let mut f2 = cost(x2)?;
    for step in 1..=iterations {
        if f1 < f2 {
            b = x2;
            (x2, f2) = (x1, f1);
            x1 = b - ratio * (b - a);
            f1 = cost(x1)?;
        } else {
            a = x1;
            (x1, f1) = (x2, f2);
            x2 = a + ratio * (b - a);
            f2 = cost(x2)?;
        }
        if b - a < tolerance {
            return Ok((0.5 * (a + b), step));
        }
    }
    bail!("the golden-section search did not narrow [{low}, {high}] below {tolerance} within {iterations} steps: [{a}, {b}] is left")
}

/// Where `f`, rising from below `target` at 0 to at least `target` at `high`, reaches `target`: regula falsi with
/// the Illinois halving, to 1e-12 of the target, in at most FALSI steps.
pub fn rising_root(f: impl Fn(f64) -> Result<f64>, target: f64, high: f64) -> Result<f64> {
    let (mut low, mut high) = (0.0, high);
    let (mut low_excess, mut high_excess) = (f(low)? - target, f(high)? - target);
    let mut kept = 0i8;
    for _ in 0..FALSI {
        let middle = (low * high_excess - high * low_excess) / (high_excess - low_excess);
        let excess = f(middle)? - target;
        if excess.abs() <= 1e-12 * target || high - low <= 1e-15 * high {
            return Ok(middle);
        }
        if excess < 0.0 {
            (low, low_excess) = (middle, excess);
            if kept == -1 {
                high_excess *= 0.5;
            }
            kept = -1;
        } else {
            (high, high_excess) = (middle, excess);
            if kept == 1 {
                low_excess *= 0.5;
            }
            kept = 1;
        }
    }
    bail!("the regula falsi reached no {target:e} within {FALSI} steps")
}

/// The least sum of squares of `residuals` over parameters each at least its `lows` entry and at most `high`,
/// by Levenberg-Marquardt from `start` with forward differences of `scale.difference`. It ends once a step moves
/// no parameter by more than `scale.tolerance`, or once no step lowers the sum; a search still moving after
/// LM_LIMIT steps is an error naming `what`.
pub fn least_squares(residuals: &dyn Fn(&[f64]) -> Result<Vec<f64>>, start: &[f64], lows: &[f64], high: f64, scale: Scale, what: &str) -> Result<Vec<f64>> {
    let n = start.len();
    let inside = |value: f64, low: f64| value.clamp(low, high);
    let mut p: Vec<f64> = start.iter().zip(lows).map(|(value, low)| inside(*value, *low)).collect();
    let sum = |r: &[f64]| r.iter().map(|e| e * e).sum::<f64>();
    let mut r = residuals(&p)?;
    let mut cost = sum(&r);
    let mut damping = LM_DAMPING;
    for _ in 0..LM_LIMIT {
        // Forward differences, stepping away from an end of the range
        let mut jacobian = vec![vec![0.0; r.len()]; n];
        for i in 0..n {
            let mut q = p.clone();
            let step = if p[i] + scale.difference <= high { scale.difference } else { -scale.difference };
            q[i] += step;
            let moved = residuals(&q)?;
            if moved.len() != r.len() {
                bail!("{what}: {} residuals at one point and {} at the next", r.len(), moved.len());
            }
            for (k, value) in moved.iter().enumerate() {
                jacobian[i][k] = (value - r[k]) / step;
            }
        }
        let normal = nalgebra::DMatrix::from_fn(n, n, |i, j| jacobian[i].iter().zip(&jacobian[j]).map(|(a, b)| a * b).sum::<f64>());
        let gradient = nalgebra::DVector::from_fn(n, |i, _| jacobian[i].iter().zip(&r).map(|(a, b)| a * b).sum::<f64>());
        let mut lowered = false;
        let mut last_move = f64::INFINITY;
        for _ in 0..LM_TRIES {
            let mut damped = normal.clone();
            for i in 0..n {
                damped[(i, i)] += damping * normal[(i, i)].max(f64::MIN_POSITIVE);
            }
            let Some(step) = damped.lu().solve(&-&gradient) else {
                damping *= LM_RAISE;
                continue;
            };
            let next: Vec<f64> = (0..n).map(|i| inside(p[i] + step[i], lows[i])).collect();
            last_move = (0..n).map(|i| (next[i] - p[i]).abs()).fold(0.0, f64::max);
            if last_move <= scale.tolerance {
                return Ok(p);
            }
            // A step whose residuals cannot be had (a model driven off its tables) is refused as one that
            // raises the sum would be
            let Ok(trial) = residuals(&next) else {
                damping *= LM_RAISE;
                continue;
            };
            let trial_cost = sum(&trial);
            if trial_cost < cost {
                (p, r, cost) = (next, trial, trial_cost);
                damping = (damping / LM_LOWER).max(1e-12);
                lowered = true;
                break;
            }
            damping *= LM_RAISE;
        }
        if !lowered {
            // No step lowers the sum: the point is the least one to the residuals' own resolution
            if last_move.is_finite() {
                return Ok(p);
            }
            bail!("{what}: no Levenberg-Marquardt step could be solved at {p:?}");
        }
    }
    bail!("{what}: the least squares still move after {LM_LIMIT} steps, at {p:?}")
}


/// How Newton at a network's ports ended, with the iterations it took.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum PortNewton {
    Converged(usize),
    Unconverged(usize),
    Singular(usize),
}

/// Newton on the port voltages `y` of y = at_ports + Z F(y), where `sources_at` gives the sources' currents F
/// and their Jacobian at y. No iteration moves a port by more than `most` (V), and the move under `tolerance`
/// ends it within `limit` iterations.
pub fn newton_at_ports(
    y: &mut [f64],
    at_ports: &nalgebra::DVector<f64>,
    z_ports: &nalgebra::DMatrix<f64>,
    limit: usize,
    most: f64,
    tolerance: f64,
    sources_at: &mut dyn FnMut(&[f64]) -> Result<(nalgebra::DVector<f64>, nalgebra::DMatrix<f64>)>,
) -> Result<PortNewton> {
    let count = y.len();
    for iteration in 1..=limit {
        let (f, jacobian) = sources_at(y)?;
        let residual = nalgebra::DVector::from_column_slice(y) - at_ports - z_ports * &f;
        let newton = nalgebra::DMatrix::<f64>::identity(count, count) - z_ports * &jacobian;
        let Some(mut change) = newton.lu().solve(&residual) else {
            return Ok(PortNewton::Singular(iteration));
        };
        let largest = change.amax();
        if largest > most {
            change *= most / largest;
        }
        for (value, moved) in y.iter_mut().zip(change.iter()) {
            *value -= moved;
        }
        if largest < tolerance {
            return Ok(PortNewton::Converged(iteration));
        }
    }
    Ok(PortNewton::Unconverged(limit))
}

#[cfg(test)]
mod tests {

    #[test]
    fn newton_at_one_port_meets_the_hand_solution_and_says_when_it_stops_short_or_is_singular() {
        use nalgebra::{DMatrix, DVector};
        // y = 0.5 + 2 kΩ · (1 mA − y / 1 kΩ): y = 2.5 / 3 V, a linear source taken in one iteration
        let mut linear = |y: &[f64]| -> Result<(DVector<f64>, DMatrix<f64>)> { Ok((DVector::from_element(1, 1e-3 - y[0] / 1e3), DMatrix::from_element(1, 1, -1e-3))) };
        let (base, z) = (DVector::from_element(1, 0.5), DMatrix::from_element(1, 1, 2e3));
        let mut y = vec![0.0];
        assert_eq!(newton_at_ports(&mut y, &base, &z, 5, 10.0, 1e-9, &mut linear).unwrap(), PortNewton::Converged(2));
        assert!((y[0] - 2.5 / 3.0).abs() < 1e-12, "{}", y[0]);
        // The largest move is cut to `most`, so one iteration is short of a move of 0.83 V
        let mut y = vec![0.0];
        assert_eq!(newton_at_ports(&mut y, &base, &z, 1, 0.25, 1e-9, &mut linear).unwrap(), PortNewton::Unconverged(1));
        assert!((y[0] - 0.25).abs() < 1e-12, "{}", y[0]);
        // Z J = 1 leaves nothing to solve
        let mut flat = |_: &[f64]| -> Result<(DVector<f64>, DMatrix<f64>)> { Ok((DVector::from_element(1, 0.0), DMatrix::from_element(1, 1, 1.0 / 2e3))) };
        assert_eq!(newton_at_ports(&mut [0.0], &base, &z, 5, 10.0, 1e-9, &mut flat).unwrap(), PortNewton::Singular(1));
    }

    use super::*;

    const FEMTO: Scale = Scale { tolerance: 1e-19, difference: 1e-18 };

    #[test]
    fn golden_finds_a_parabola_minimum_and_fails_when_short() {
        let (found, steps) = golden(|x| Ok((x - 0.3).powi(2)), 0.0, 1.0, 1e-6, 60).unwrap();
        assert!((found - 0.3).abs() < 1e-6 && steps < 40, "{found} after {steps}");
        let error = golden(|x| Ok((x - 0.3).powi(2)), 0.0, 1.0, 1e-6, 5).unwrap_err().to_string();
        assert!(error.contains("within 5 steps"), "{error}");
    }

    #[test]
    fn regula_falsi_finds_a_rising_root() {
        let root = rising_root(|x| Ok(x * x), 2.0, 4.0).unwrap();
        assert!((root - 2f64.sqrt()).abs() < 1e-9, "{root}");
    }

    #[test]
    fn least_squares_finds_a_minimum_inside_its_range_and_stops_at_an_end() {
        let residuals = |p: &[f64]| Ok(vec![(p[0] - 3e-15) * 1e3, 2e3 * (p[1] - 1e-15), (p[0] + p[1] - 4e-15) * 1e3]);
        let found = least_squares(&residuals, &[0.0, 0.0], &[-1e-15, 0.0], 20e-15, FEMTO, "quadratic").unwrap();
        assert!((found[0] - 3e-15).abs() < 1e-19 && (found[1] - 1e-15).abs() < 1e-19, "{found:?}");
        // A minimum below the least value ends on it
        let below = |p: &[f64]| Ok(vec![(p[0] + 1e-15) * 1e3]);
        assert_eq!(least_squares(&below, &[2e-15], &[0.0], 20e-15, FEMTO, "below").unwrap(), vec![0.0]);
        // Residuals that change in count are an error
        let uneven = |p: &[f64]| Ok(if p[0] > 1e-15 { vec![1.0] } else { vec![1.0, 2.0] });
        assert!(least_squares(&uneven, &[1e-15], &[0.0], 20e-15, FEMTO, "uneven").unwrap_err().to_string().contains("uneven"));
    }

    #[test]
    fn a_step_whose_residuals_fail_is_refused_and_the_search_goes_on() {
        // e^(p - 3) - 1 from p = 0: the first Gauss-Newton step jumps to 19, where the residuals fail past 6
        let refused = std::cell::Cell::new(0);
        let residuals = |p: &[f64]| {
            if p[0] > 6.0 {
                refused.set(refused.get() + 1);
                bail!("off the table at {}", p[0]);
            }
            Ok(vec![(p[0] - 3.0).exp() - 1.0])
        };
        let unit = Scale { tolerance: 1e-10, difference: 1e-7 };
        let found = least_squares(&residuals, &[0.0], &[-10.0], 100.0, unit, "exponential").unwrap();
        assert!((found[0] - 3.0).abs() < 1e-6 && refused.get() > 0, "{found:?} after {} refused", refused.get());
        // A start whose residuals fail is an error
        assert!(least_squares(&residuals, &[7.0], &[-10.0], 100.0, unit, "exponential").is_err());
    }
}
