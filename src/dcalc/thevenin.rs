//! A ramp behind a resistor into one capacitor, in closed form, and its fit to a table's delay and slew.

use anyhow::{Result, bail};

use crate::numeric::rising_root;

/// Newton steps for a crossing on the ramp.
const NEWTON: usize = 100;
/// Doublings allowed to bracket a crossing or a ramp time.
const DOUBLINGS: usize = 80;

/// The Thevenin driver, normalised to a 0 → 1 swing: a ramp starting `start` after the input's threshold
/// crossing and lasting `ramp`, behind `rd` Ω.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Driver {
    pub start: f64,
    pub ramp: f64,
    pub rd: f64,
}

/// Progress of the ramp's response across τ = Rd·C at `t` after the ramp starts.
pub fn response(t: f64, ramp: f64, tau: f64) -> f64 {
    if t <= 0.0 {
        return 0.0;
    }
    if tau <= 0.0 {
        return if ramp <= 0.0 { 1.0 } else { (t / ramp).min(1.0) };
    }
    if ramp <= 0.0 {
        return -(-t / tau).exp_m1();
    }
    if t <= ramp {
        (t + tau * (-t / tau).exp_m1()) / ramp
    } else {
        // e^(ramp/τ) overflows for a slow ramp into a small load, so it is written without it
        1.0 - tau / ramp * ((ramp - t) / tau).exp() * (-(-ramp / tau).exp_m1())
    }
}

/// When the response first reaches `progress`, 0 < progress < 1. After the ramp's end it has a closed form;
/// on the ramp it is a Newton solve, which falls from the right on a convex curve and so never overshoots.
pub fn crossing(progress: f64, ramp: f64, tau: f64) -> Result<f64> {
    if !(progress > 0.0 && progress < 1.0) {
        bail!("a crossing at {progress} of the swing");
    }
    if tau <= 0.0 {
        return Ok(progress * ramp.max(0.0));
    }
    if ramp <= 0.0 {
        return Ok(-tau * (-progress).ln_1p());
    }
    if progress >= response(ramp, ramp, tau) {
        let t = ramp - tau * ((1.0 - progress) * ramp / (tau * -(-ramp / tau).exp_m1())).ln();
        return Ok(t.max(ramp));
    }
    let target = progress * ramp;
    let mut t = ramp.min(target + tau);
    for _ in 0..NEWTON {
        let slope = -(-t / tau).exp_m1();
        let excess = t + tau * (-t / tau).exp_m1() - target;
        if excess <= 0.0 || slope <= 0.0 {
            return Ok(t);
        }
        let step = excess / slope;
        t -= step;
        if step <= 1e-15 * t {
            return Ok(t);
        }
    }
    bail!("no crossing at {progress} within {NEWTON} Newton steps (ramp {ramp:e} s, τ {tau:e} s)")
}

/// Time between the `lower` and `upper` crossings.
pub fn transition(lower: f64, upper: f64, ramp: f64, tau: f64) -> Result<f64> {
    Ok(crossing(upper, ramp, tau)? - crossing(lower, ramp, tau)?)
}

/// The ramp and start that give `delay` to the `mid` crossing and `slew` between `lower` and `upper` into
/// `load` behind `rd`. The slew must exceed what the resistor alone gives with a step.
pub fn fit(delay: f64, slew: f64, load: f64, rd: f64, mid: f64, lower: f64, upper: f64) -> Result<Driver> {
    if !(delay.is_finite() && slew.is_finite() && slew > 0.0 && load > 0.0 && rd >= 0.0 && rd.is_finite()) {
        bail!("no Thevenin fit to delay {delay:e} s, slew {slew:e} s, load {load:e} F, Rd {rd:e} Ω");
    }
    let tau = rd * load;
    let least = transition(lower, upper, 0.0, tau)?;
    if slew <= least {
        bail!("the table's slew {:.4} ps is under the {:.4} ps that Rd = {rd:.1} Ω gives into {:.4} fF with a step", slew * 1e12, least * 1e12, load * 1e15);
    }

    // The slew grows with the ramp: bracket, then bisect
    let mut high = slew.max(tau);
    let mut doublings = 0;
    while transition(lower, upper, high, tau)? < slew {
        high *= 2.0;
        doublings += 1;
        if doublings > DOUBLINGS {
            bail!("no ramp gives the slew {slew:e} s");
        }
    }
    let ramp = rising_root(|ramp| transition(lower, upper, ramp, tau), slew, high)?;
    Ok(Driver { start: delay - crossing(mid, ramp, tau)?, ramp, rd })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_step_into_rc_crosses_half_at_rc_ln2() {
        let tau = 1e-12 * 37.0;
        assert!((crossing(0.5, 0.0, tau).unwrap() - tau * 2f64.ln()).abs() < 1e-18);
        assert!((transition(0.1, 0.9, 0.0, tau).unwrap() - tau * 9f64.ln()).abs() < 1e-17);
    }

    #[test]
    fn the_response_is_continuous_at_the_ramps_end() {
        let (ramp, tau) = (40e-12, 7e-12);
        let before = response(ramp * (1.0 - 1e-12), ramp, tau);
        let after = response(ramp * (1.0 + 1e-12), ramp, tau);
        assert!((before - after).abs() < 1e-9, "{before} {after}");
        // A ramp far slower than τ lags it by τ
        let (ramp, tau) = (1e-9, 1e-12);
        assert!((crossing(0.5, ramp, tau).unwrap() - (0.5 * ramp + tau)).abs() < 1e-15);
    }

    #[test]
    fn crossings_on_and_after_the_ramp_match_a_bisection_of_the_response() {
        for (ramp, tau) in [(40e-12, 7e-12), (7e-12, 40e-12), (1e-9, 1e-13), (1e-13, 1e-9), (20e-12, 20e-12)] {
            for progress in [0.01, 0.1, 0.3, 0.5, 0.7, 0.9, 0.99] {
                let (mut low, mut high) = (0.0, ramp + 60.0 * tau);
                for _ in 0..200 {
                    let middle = 0.5 * (low + high);
                    if response(middle, ramp, tau) < progress { low = middle } else { high = middle }
                }
                let found = crossing(progress, ramp, tau).unwrap();
                assert!((found - low).abs() <= 1e-9 * low + 1e-21, "ramp {ramp:e} τ {tau:e} at {progress}: {found:e} against {low:e}");
            }
        }
    }

    #[test]
    fn the_fit_reproduces_its_delay_and_slew() {
        let (load, rd) = (5e-15, 3000.0);
        let driver = fit(25e-12, 60e-12, load, rd, 0.5, 0.1, 0.9).unwrap();
        let tau = rd * load;
        assert!((transition(0.1, 0.9, driver.ramp, tau).unwrap() - 60e-12).abs() < 1e-18);
        assert!((driver.start + crossing(0.5, driver.ramp, tau).unwrap() - 25e-12).abs() < 1e-18);

        // A slew the resistor alone exceeds is refused
        let error = fit(25e-12, 30e-12, load, rd, 0.5, 0.1, 0.9).unwrap_err().to_string();
        assert!(error.contains("under the"), "{error}");
    }
}
