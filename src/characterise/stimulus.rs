//! The input edge, the largest timestep and the window of each deck (design review R18). The stimulus is a
//! straight ramp: a slew index is its 10–90 % time over the slew derate, so a ramp lasts slew / 0.8 from rail
//! to rail.

use anyhow::{Result, bail};

use crate::liberty::Header;

/// When the input ramp starts: long enough after the operating point for nothing to move.
pub const T_START: f64 = 10e-12;

/// The largest timestep as a share of the deck's faster edge. `.meas` reads a crossing on a straight line
/// between time points, and ngspice's own error control does not see that error, so the step must be tied to
/// the edges: a step as long as the input ramp moved INVx1's delay by -1.5 % at its slow corner.
pub const STEP_SHARE: f64 = 1.0 / 50.0;

/// The window ends this many output transitions (10–90 % times) after the later of the ramp's end and the
/// output's crossing. An exponential tail is within 2 % of its rail 1.5 transitions after its crossing.
pub const SETTLE_EDGES: f64 = 3.0;

/// The window of the first deck of an arc, which has no measured neighbour: this long after the ramp's end.
pub const FIRST_WINDOW: f64 = 300e-12;

/// The reference step against which the tied step is checked, and the agreement it must reach.
pub const REFERENCE_STEP: f64 = 0.05e-12;
pub const REFERENCE_AGREEMENT: f64 = 0.002;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub t_start: f64,
    pub t_end: f64,
    /// When the input crosses its threshold (input_threshold_pct_rise or _fall).
    pub t_mid: f64,
}

impl Ramp {
    pub fn length(&self) -> f64 {
        self.t_end - self.t_start
    }
}

/// The input ramp of a slew index, rising or falling.
pub fn ramp(header: &Header, slew: f64, rising: bool) -> Result<Ramp> {
    let edge = if rising { "rise" } else { "fall" };
    let length = slew * header.ramp_per_slew(edge)?;
    let threshold = header.pct(&format!("input_threshold_pct_{edge}"))?;
    let share = if rising { threshold } else { 1.0 - threshold };
    Ok(Ramp { t_start: T_START, t_end: T_START + length, t_mid: T_START + share * length })
}

/// What a deck's output is expected to do, from measured neighbours: the least output slew the point can have
/// (it sets the step) and the most delay and slew (they set the window). Slews are 10–90 % times.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Expected {
    pub slew_least: f64,
    pub delay_most: f64,
    pub slew_most: f64,
}

impl Expected {
    /// From a neighbour below in slew or load, whose delay and slew grow by `growth` to this point.
    pub fn from_below(delay: f64, slew: f64, growth: (f64, f64)) -> Expected {
        Expected { slew_least: slew, delay_most: growth.0 * delay.max(0.0), slew_most: growth.1 * slew }
    }

    /// Inside a measured cell: the least slew at its lower corner, the most delay and slew at its upper.
    pub fn between(lower: (f64, f64), upper: (f64, f64)) -> Expected {
        Expected { slew_least: lower.1, delay_most: upper.0.max(0.0), slew_most: upper.1 }
    }
}

/// The step and stop time of a deck.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub step: f64,
    /// Every value is read here; ngspice runs a picosecond further.
    pub stop: f64,
}

/// A deck's largest step and window. Without an expectation only the input ramp ties the step, and the window
/// is FIRST_WINDOW after the ramp; `check_step` then holds the step to the output that was measured.
pub fn window(ramp: &Ramp, ramp_per_slew: f64, expected: Option<&Expected>) -> Result<Window> {
    let (faster, stop) = match expected {
        Some(e) => {
            let values = [e.slew_least, e.delay_most, e.slew_most];
            if values.iter().any(|v| !v.is_finite()) || !(e.slew_least > 0.0 && e.slew_most >= e.slew_least) {
                bail!("no output edge to tie the deck to: expected slews {:e} to {:e} s, delay {:e} s", e.slew_least, e.slew_most, e.delay_most);
            }
            let out_least = e.slew_least * ramp_per_slew;
            (ramp.length().min(out_least), ramp.t_end.max(ramp.t_mid + e.delay_most) + SETTLE_EDGES * e.slew_most)
        }
        None => (ramp.length(), ramp.t_end + FIRST_WINDOW),
    };
    if !(faster > 0.0 && faster.is_finite()) {
        bail!("no edge to tie the deck to: the input ramp lasts {:e} s", ramp.length());
    }
    // ngspice 45 stopped with 'timestep too small' at the end of a 1.8304375 ns window with a 0.125 ps step,
    // and ran through at 1.831 ns, so the stop is rounded up to a whole picosecond.
    Ok(Window { step: faster * STEP_SHARE, stop: (stop * 1e12 - 1e-6).ceil() / 1e12 })
}

/// The step that the measured output allows; an error where the step used was longer.
pub fn check_step(ramp: &Ramp, ramp_per_slew: f64, step: f64, measured_slew: f64) -> Result<(), f64> {
    let allowed = ramp.length().min(measured_slew * ramp_per_slew) * STEP_SHARE;
    if step > allowed * (1.0 + 1e-9) { Err(allowed) } else { Ok(()) }
}

/// The tied step's delay and slew against a run at REFERENCE_STEP: each within REFERENCE_AGREEMENT.
pub fn check_reference(what: &str, tied: (f64, f64), reference: (f64, f64)) -> Result<(f64, f64)> {
    let error = |a: f64, b: f64| (a - b) / b;
    let errors = (error(tied.0, reference.0), error(tied.1, reference.1));
    for (name, value) in [("delay", errors.0), ("slew", errors.1)] {
        if !(value.abs() <= REFERENCE_AGREEMENT) {
            bail!(
                "{what}: the {name} at the tied step is {:+.3} % off the run at {} ps (limit {} %)",
                value * 100.0,
                REFERENCE_STEP * 1e12,
                REFERENCE_AGREEMENT * 100.0
            );
        }
    }
    Ok(errors)
}

/// A SPICE number with enough digits for a femtosecond in a nanosecond.
pub fn spice(value: f64) -> String {
    format!("{value:.9e}")
}

#[cfg(test)]
mod tests {
    use super::*;

    const RAMP: Ramp = Ramp { t_start: 10e-12, t_end: 60e-12, t_mid: 35e-12 };

    #[test]
    fn the_step_is_a_fiftieth_of_the_faster_edge() {
        // A 40 ps output slew is a 50 ps edge, as long as the ramp: 1 ps. A 20 ps output: 25 ps, 0.5 ps.
        let w = window(&RAMP, 1.25, Some(&Expected::from_below(30e-12, 40e-12, (1.0, 1.0)))).unwrap();
        assert!((w.step - 1e-12).abs() < 1e-24, "{}", w.step);
        let w = window(&RAMP, 1.25, Some(&Expected::from_below(30e-12, 20e-12, (1.0, 1.0)))).unwrap();
        assert!((w.step - 0.5e-12).abs() < 1e-24, "{}", w.step);
        // Stop: the crossing at 35 + 30 = 65 ps is after the ramp's end, then three transitions of 20 ps: 125 ps.
        assert!((w.stop - 125e-12).abs() < 1e-24, "{}", w.stop);
    }

    #[test]
    fn the_window_grows_with_the_ratio_and_ends_on_a_picosecond() {
        let w = window(&RAMP, 1.25, Some(&Expected::from_below(30e-12, 20.1e-12, (1.5, 1.4)))).unwrap();
        // 35 + 45 = 80 ps, then 3 × 28.14 ps: 164.42 ps, rounded up to 165 ps. The step keeps the lower slew.
        assert!((w.stop - 165e-12).abs() < 1e-24, "{}", w.stop);
        assert!((w.step - 0.5025e-12).abs() < 1e-24, "{}", w.step);
    }

    #[test]
    fn a_deck_with_no_edge_to_tie_to_fails() {
        let flat = Ramp { t_start: 10e-12, t_end: 10e-12, t_mid: 10e-12 };
        assert!(window(&flat, 1.25, None).is_err());
        assert!(window(&RAMP, 1.25, Some(&Expected::from_below(30e-12, 0.0, (1.0, 1.0)))).is_err());
        assert!(window(&RAMP, 1.25, Some(&Expected::from_below(30e-12, f64::NAN, (1.0, 1.0)))).is_err());
        let first = window(&RAMP, 1.25, None).unwrap();
        assert!((first.step - 1e-12).abs() < 1e-24 && (first.stop - 360e-12).abs() < 1e-24, "{first:?}");
    }

    #[test]
    fn a_step_longer_than_the_measured_output_allows_is_caught() {
        // 16 ps measured: a 20 ps edge allows 0.4 ps.
        assert_eq!(check_step(&RAMP, 1.25, 0.4e-12, 16e-12), Ok(()));
        let allowed = check_step(&RAMP, 1.25, 0.41e-12, 16e-12).unwrap_err();
        assert!((allowed - 0.4e-12).abs() < 1e-24);
    }

    #[test]
    fn the_reference_agreement_is_two_per_mille() {
        assert!(check_reference("x", (100.199e-12, 50e-12), (100e-12, 50e-12)).is_ok());
        assert!(check_reference("x", (100.201e-12, 50e-12), (100e-12, 50e-12)).is_err());
        assert!(check_reference("x", (100e-12, 49.89e-12), (100e-12, 50e-12)).is_err());
        assert!(check_reference("x", (100e-12, 50e-12), (100e-12, f64::NAN)).is_err());
    }
}
