//! The input edge and the time window of each deck. The stimulus is a straight ramp (signoff's default driver
//! waveform): a slew index is the time between the library's lower and upper slew thresholds, divided by the
//! slew derate, so with 10 %, 90 % and a derate of 1 the ramp lasts slew / 0.8 from rail to rail.

use anyhow::Result;

use crate::kit::Header;

/// When the input ramp starts: long enough after the operating point for nothing to move.
pub const T_START: f64 = 10e-12;

/// The largest timestep: ngspice's `.meas` reads a crossing on a straight line between time points, so the
/// step bounds its error. A fiftieth of the input ramp, within 0.05 ps and 0.5 ps. (With a 20 ps step an
/// INVx1 fall at 193 ps slew came out 1.2 ps early of a 188 ps crossing; at 0.5 ps and below it moved by less
/// than 0.01 ps.)
pub const STEP_SHARE: f64 = 0.02;
pub const STEP_LEAST: f64 = 0.05e-12;
pub const STEP_MOST: f64 = 0.5e-12;

/// After the ramp ends, the output is given this long to settle at the lightest load, plus SETTLE_HEAVY at the
/// heaviest (linear in between). A deck whose output has not settled within 2 % of its rail fails.
pub const SETTLE_LIGHT: f64 = 0.4e-9;
pub const SETTLE_HEAVY: f64 = 2.0e-9;

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Ramp {
    pub t_start: f64,
    pub t_end: f64,
    /// When the input crosses its threshold (input_threshold_pct_rise or _fall).
    pub t_mid: f64,
}

/// The input ramp of a slew index, rising or falling.
pub fn ramp(header: &Header, slew: f64, rising: bool) -> Result<Ramp> {
    let edge = if rising { "rise" } else { "fall" };
    let length = slew * header.ramp_per_slew(edge)?;
    let threshold = header.pct(&format!("input_threshold_pct_{edge}"))?;
    let share = if rising { threshold } else { 1.0 - threshold };
    Ok(Ramp { t_start: T_START, t_end: T_START + length, t_mid: T_START + share * length })
}

/// The largest timestep of a deck: a fiftieth of its input ramp, within 0.05 ps and 0.5 ps.
pub fn step(ramp: &Ramp) -> f64 {
    ((ramp.t_end - ramp.t_start) * STEP_SHARE).clamp(STEP_LEAST, STEP_MOST)
}

/// The end of the window: the ramp's end and the settling time of the load.
/// It is rounded up to a whole picosecond: ngspice 45 stopped with 'timestep too small' at the end of a
/// 1.8304375 ns window with a 0.125 ps step, and ran through at 1.831 ns.
pub fn stop(ramp: &Ramp, load: f64, max_load: f64) -> f64 {
    let end = ramp.t_end + SETTLE_LIGHT + SETTLE_HEAVY * (load / max_load).clamp(0.0, 1.0);
    (end * 1e12).ceil() / 1e12
}

/// A SPICE number with enough digits for a femtosecond in a nanosecond.
pub fn spice(value: f64) -> String {
    format!("{value:.9e}")
}
