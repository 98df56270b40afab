//! Crossings and slews of sampled waveforms.

use anyhow::{Result, bail};

/// A piecewise-linear waveform, held at its ends.
#[derive(Debug, Clone, PartialEq)]
pub struct Waveform {
    pub times: Vec<f64>,
    pub volts: Vec<f64>,
}

impl Waveform {
    pub fn new(times: Vec<f64>, volts: Vec<f64>) -> Result<Waveform> {
        if times.len() < 2 || times.len() != volts.len() {
            bail!("a waveform of {} times and {} voltages", times.len(), volts.len());
        }
        if times.windows(2).any(|pair| !(pair[1] > pair[0])) || volts.iter().chain(&times).any(|value| !value.is_finite()) {
            bail!("a waveform's times must rise strictly and every value be finite");
        }
        Ok(Waveform { times, volts })
    }

    /// A straight ramp from `from` to `to` between `start` and `end`, with a flat lead-in from 0.
    pub fn ramp(start: f64, end: f64, from: f64, to: f64) -> Result<Waveform> {
        if !(start > 0.0 && end > start) {
            bail!("a ramp from {start:e} s to {end:e} s");
        }
        Waveform::new(vec![0.0, start, end], vec![from, from, to])
    }

    pub fn at(&self, time: f64) -> f64 {
        let k = self.times.partition_point(|&t| t <= time);
        if k == 0 {
            return self.volts[0];
        }
        if k == self.times.len() {
            return self.volts[k - 1];
        }
        let (t0, t1) = (self.times[k - 1], self.times[k]);
        self.volts[k - 1] + (self.volts[k] - self.volts[k - 1]) * (time - t0) / (t1 - t0)
    }

    pub fn end(&self) -> f64 {
        self.times[self.times.len() - 1]
    }

    /// The last time the waveform crosses `level` going up (or down).
    pub fn crossing(&self, level: f64, rising: bool) -> Option<f64> {
        last_crossing(&self.times, &self.volts, level, rising)
    }
}

/// The last crossing of `level` in one direction, linear between the points.
pub fn last_crossing(times: &[f64], volts: &[f64], level: f64, rising: bool) -> Option<f64> {
    (1..volts.len()).rev().find_map(|k| {
        let (a, b) = (volts[k - 1], volts[k]);
        let crosses = if rising { a < level && b >= level } else { a > level && b <= level };
        crosses.then(|| times[k - 1] + (level - a) / (b - a) * (times[k] - times[k - 1]))
    })
}

/// The time of the last crossing of `level` in the given direction, interpolated linearly between samples.
/// A waveform pushed back across the level by noise is timed at its final crossing.
pub fn crossing(time: &[f64], volts: &[f64], level: f64, rising: bool) -> Result<f64> {
    check(time, volts, level)?;
    let direction = if rising { "rises" } else { "falls" };
    for k in (1..time.len()).rev() {
        let (before, after) = (volts[k - 1], volts[k]);
        let crosses = if rising { before < level && after >= level } else { before > level && after <= level };
        if crosses {
            return Ok(time[k - 1] + (level - before) / (after - before) * (time[k] - time[k - 1]));
        }
    }
    let low = volts.iter().copied().fold(f64::INFINITY, f64::min);
    let high = volts.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    bail!("the waveform never {direction} through {level} V (it stays within {low} … {high} V)")
}

/// The time from the last crossing of the first level passed to that of the second: `lower` then `upper`
/// for a rising waveform, the other way round for a falling one.
pub fn slew(time: &[f64], volts: &[f64], lower: f64, upper: f64, rising: bool) -> Result<f64> {
    if !(lower.is_finite() && upper.is_finite()) || lower >= upper {
        bail!("slew levels {lower} V and {upper} V are not in order");
    }
    let (first, second) = if rising { (lower, upper) } else { (upper, lower) };
    let slew = crossing(time, volts, second, rising)? - crossing(time, volts, first, rising)?;
    if slew <= 0.0 {
        bail!("the last crossing of {second} V comes {:e} s after that of {first} V, so the waveform has not settled", slew);
    }
    Ok(slew)
}

fn check(time: &[f64], volts: &[f64], level: f64) -> Result<()> {
    if time.len() != volts.len() {
        bail!("a waveform of {} times and {} values", time.len(), volts.len());
    }
    if time.len() < 2 {
        bail!("a waveform of {} samples has no crossing", time.len());
    }
    if !level.is_finite() {
        bail!("a crossing level of {level} V");
    }
    if let Some(k) = (0..time.len()).find(|k| !(time[*k].is_finite() && volts[*k].is_finite())) {
        bail!("sample {k} of the waveform is ({} s, {} V)", time[k], volts[k]);
    }
    if let Some(k) = (1..time.len()).find(|k| time[*k] <= time[k - 1]) {
        bail!("the waveform's time does not increase at sample {k} ({} s after {} s)", time[k], time[k - 1]);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    #[test]
    fn waveforms_cross_at_their_last_crossing() {
        let wave = Waveform::new(vec![0.0, 1.0, 2.0, 3.0], vec![0.0, 1.0, 0.0, 1.0]).unwrap();
        assert_eq!(wave.crossing(0.5, true), Some(2.5));
        assert_eq!(wave.crossing(0.5, false), Some(1.5));
        assert_eq!(wave.crossing(2.0, true), None);
        assert!((wave.at(0.25) - 0.25).abs() < 1e-12 && wave.at(-1.0) == 0.0 && wave.at(9.0) == 1.0);
        assert!(Waveform::new(vec![0.0, 0.0], vec![0.0, 1.0]).is_err());
        assert!(Waveform::new(vec![0.0, 1.0], vec![0.0, f64::NAN]).is_err());
    }
}
