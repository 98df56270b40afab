//! The input edge, the largest timestep and the window of each deck (design review R18). The stimulus is a
//! straight ramp: a slew index is its 10–90 % time over the slew derate, so a ramp lasts slew / 0.8 from rail
//! to rail.

use anyhow::{Result, bail};

use crate::liberty::Header;

/// When the input ramp starts: long enough after the operating point for nothing to move.
pub const T_START: f64 = crate::ccsn::RAMP_START;

/// The largest timestep as a share of the output's expected edge, or of its delay where that is shorter.
/// `.meas` reads a crossing on a straight line between time points, and ngspice's own error control does not
/// see that error, so the step must be tied to what is measured: a step as long as the input ramp moved INVx1's
/// delay by -1.5 % at its slow corner. The input ramp needs no share of its own, because its corners are
/// breakpoints of the PWL source and ngspice steps finely through a fast ramp by itself.
pub const STEP_SHARE: f64 = 1.0 / 50.0;

/// The delay ties the step down to this share of the output edge. Behind a slow input the output can cross a
/// third of its edge after the input (XOR2xp5 B at 2,560 ps into 92.16 fF: 470 ps against a 1,431 ps edge),
/// and a step of a fiftieth of the edge put that delay 0.29 % off (review table R18). Nearer zero, the delay's
/// bound is absolute (0.05 ps between the points), which a fiftieth of the edge holds.
pub const DELAY_FLOOR: f64 = 0.5;

/// The time a deck's step is a share of: the output edge, or the delay where that is shorter, down to
/// DELAY_FLOOR of the edge.
pub fn tied_time(edge: f64, delay: f64) -> f64 {
    edge.min(delay.max(DELAY_FLOOR * edge))
}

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

/// What a deck's output is expected to do, from measured neighbours: the least output slew and delay the point
/// can have (they set the step) and the most delay and slew (they set the window). Slews are 10–90 % times.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Expected {
    pub slew_least: f64,
    pub delay_least: f64,
    pub delay_most: f64,
    pub slew_most: f64,
}

/// Where the load sets the output slew (heavy loads along the slew axis), a slew can come out a little under
/// its neighbour's, by up to 1.5 % in the six cells (reports/characterisation-budget.md). The least slew to
/// expect is taken this much under the neighbour's, so that such a deck is not run twice.
pub const SLEW_MARGIN: f64 = 0.98;

impl Expected {
    /// From a neighbour below in slew or load, whose delay and slew grow by `growth` to this point.
    pub fn from_below(delay: f64, slew: f64, growth: (f64, f64)) -> Expected {
        Expected { slew_least: SLEW_MARGIN * slew, delay_least: delay, delay_most: growth.0 * delay.max(0.0), slew_most: growth.1 * slew }
    }

    /// Inside a measured cell: the least slew at its lower corner, the lesser delay of its two corners, the
    /// most delay and slew at its upper.
    pub fn between(lower: (f64, f64), upper: (f64, f64)) -> Expected {
        Expected { slew_least: SLEW_MARGIN * lower.1, delay_least: lower.0.min(upper.0), delay_most: upper.0.max(0.0), slew_most: upper.1 }
    }
}

/// The step and stop time of a deck.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Window {
    pub step: f64,
    /// Every value is read here; ngspice runs a picosecond further.
    pub stop: f64,
}

/// A deck's largest step and window. Without an expectation the input ramp stands in for the output, and
/// the window is FIRST_WINDOW after the ramp; `check_step` then holds the step to the output that was measured.
pub fn window(ramp: &Ramp, ramp_per_slew: f64, expected: Option<&Expected>) -> Result<Window> {
    let (edge, stop) = match expected {
        Some(e) => {
            let values = [e.slew_least, e.delay_least, e.delay_most, e.slew_most];
            if values.iter().any(|v| !v.is_finite()) || !(e.slew_least > 0.0 && e.slew_most >= e.slew_least) {
                bail!("no output edge to tie the deck to: expected slews {:e} to {:e} s, delay {:e} s", e.slew_least, e.slew_most, e.delay_most);
            }
            (tied_time(e.slew_least * ramp_per_slew, e.delay_least), ramp.t_end.max(ramp.t_mid + e.delay_most) + SETTLE_EDGES * e.slew_most)
        }
        None => (ramp.length(), ramp.t_end + FIRST_WINDOW),
    };
    if !(edge > 0.0 && edge.is_finite()) {
        bail!("no edge to tie the deck to: the input ramp lasts {:e} s", ramp.length());
    }
    // ngspice 45 stopped with 'timestep too small' at the end of a 1.8304375 ns window with a 0.125 ps step,
    // and ran through at 1.831 ns, so the stop is rounded up to a whole picosecond.
    Ok(Window { step: edge * STEP_SHARE, stop: (stop * 1e12 - 1e-6).ceil() / 1e12 })
}

/// The step that the measured delay and slew allow; an error where the step used was longer.
pub fn check_step(ramp_per_slew: f64, step: f64, measured: (f64, f64)) -> Result<(), f64> {
    let (delay, slew) = measured;
    let allowed = tied_time(slew * ramp_per_slew, delay) * STEP_SHARE;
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

    /// An expectation with one delay and one slew.
    fn flat(delay: f64, slew: f64) -> Expected {
        Expected { slew_least: slew, delay_least: delay, delay_most: delay, slew_most: slew }
    }

    #[test]
    fn the_step_is_a_fiftieth_of_the_output_edge() {
        // A 40 ps output slew is a 50 ps edge: 1 ps. A 20 ps output: 25 ps, 0.5 ps. Both delays are longer.
        let w = window(&RAMP, 1.25, Some(&flat(60e-12, 40e-12))).unwrap();
        assert!((w.step - 1e-12).abs() < 1e-24, "{}", w.step);
        let w = window(&RAMP, 1.25, Some(&flat(30e-12, 20e-12))).unwrap();
        assert!((w.step - 0.5e-12).abs() < 1e-24, "{}", w.step);
        // Stop: the crossing at 35 + 30 = 65 ps is after the ramp's end, then three transitions of 20 ps: 125 ps.
        assert!((w.stop - 125e-12).abs() < 1e-24, "{}", w.stop);
        // A 160 ps output behind the 50 ps ramp: 4 ps, four times what the ramp alone would allow.
        let w = window(&RAMP, 1.25, Some(&flat(300e-12, 160e-12))).unwrap();
        assert!((w.step - 4e-12).abs() < 1e-24, "{}", w.step);
    }

    #[test]
    fn a_neighbour_slew_is_expected_two_percent_lower() {
        let below = Expected::from_below(30e-12, 20e-12, (1.5, 1.4));
        assert!((below.slew_least - 19.6e-12).abs() < 1e-24 && (below.slew_most - 28e-12).abs() < 1e-24, "{below:?}");
        let inside = Expected::between((30e-12, 20e-12), (40e-12, 30e-12));
        assert!((inside.slew_least - 19.6e-12).abs() < 1e-24 && inside.slew_most == 30e-12, "{inside:?}");
    }

    #[test]
    fn a_delay_shorter_than_the_edge_ties_the_step() {
        // A 200 ps edge: a 120 ps delay ties the step, a 250 ps delay leaves the edge.
        assert!((tied_time(200e-12, 120e-12) - 120e-12).abs() < 1e-24);
        assert!((tied_time(200e-12, 250e-12) - 200e-12).abs() < 1e-24);
        // Down to half the edge: 99 ps and a negative delay both give 100 ps.
        assert!((tied_time(200e-12, 99e-12) - 100e-12).abs() < 1e-24);
        assert!((tied_time(200e-12, -3e-12) - 100e-12).abs() < 1e-24);
        let w = window(&RAMP, 1.25, Some(&flat(150e-12, 160e-12))).unwrap();
        assert!((w.step - 3e-12).abs() < 1e-24, "{}", w.step);
        // Inside a cell the lesser corner delay counts
        let inside = Expected::between((120e-12, 160e-12), (100e-12, 200e-12));
        assert_eq!(inside.delay_least, 100e-12);
        let inside = Expected::between((100e-12, 160e-12), (120e-12, 200e-12));
        assert_eq!(inside.delay_least, 100e-12);
    }

    #[test]
    fn the_window_grows_with_the_ratio_and_ends_on_a_picosecond() {
        let w = window(&RAMP, 1.25, Some(&Expected::from_below(30e-12, 20.1e-12, (1.5, 1.4)))).unwrap();
        // 35 + 45 = 80 ps, then 3 × 28.14 ps: 164.42 ps, rounded up to 165 ps. The step keeps the lower slew,
        // 2 % under the neighbour's: 0.98 × 20.1 × 1.25 / 50 = 0.49245 ps.
        assert!((w.stop - 165e-12).abs() < 1e-24, "{}", w.stop);
        assert!((w.step - 0.49245e-12).abs() < 1e-24, "{}", w.step);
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
        // 16 ps measured with a longer delay: a 20 ps edge allows 0.4 ps.
        assert_eq!(check_step(1.25, 0.4e-12, (30e-12, 16e-12)), Ok(()));
        let allowed = check_step(1.25, 0.41e-12, (30e-12, 16e-12)).unwrap_err();
        assert!((allowed - 0.4e-12).abs() < 1e-24);
        // 200 ps measured behind a 50 ps ramp: the output alone sets the 5 ps allowed.
        assert_eq!(check_step(1.25, 5e-12, (300e-12, 200e-12)), Ok(()));
        assert!(check_step(1.25, 5.01e-12, (300e-12, 200e-12)).is_err());
        // The same edge with a 150 ps delay allows 3 ps
        assert_eq!(check_step(1.25, 3e-12, (150e-12, 200e-12)), Ok(()));
        assert!(check_step(1.25, 3.01e-12, (150e-12, 200e-12)).is_err());
    }

    #[test]
    fn the_reference_agreement_is_two_per_mille() {
        assert!(check_reference("x", (100.199e-12, 50e-12), (100e-12, 50e-12)).is_ok());
        assert!(check_reference("x", (100.201e-12, 50e-12), (100e-12, 50e-12)).is_err());
        assert!(check_reference("x", (100e-12, 49.89e-12), (100e-12, 50e-12)).is_err());
        assert!(check_reference("x", (100e-12, 50e-12), (100e-12, f64::NAN)).is_err());
    }
}
