//! Trapezoidal transient of a network driven by a ramp behind a resistance.

use anyhow::{Result, bail};
use nalgebra::{DMatrix, DVector};

use super::RcNetwork;

/// A Thevenin driver: a ramp from `v0` to `v1` (V) starting at `t0` and lasting `ramp` (s), behind `rd` (Ω).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thevenin {
    pub v0: f64,
    pub v1: f64,
    pub t0: f64,
    pub ramp: f64,
    pub rd: f64,
}

impl Thevenin {
    /// The open-circuit voltage at a time.
    pub fn volts(&self, time: f64) -> f64 {
        if time <= self.t0 {
            self.v0
        } else if time >= self.t0 + self.ramp {
            self.v1
        } else {
            self.v0 + (self.v1 - self.v0) * (time - self.t0) / self.ramp
        }
    }
}

/// Samples of a transient. Row k of `volts` belongs to `nodes[k]`: the driver first, then each receiver in
/// the network's order, then the nodes watched. `current` is the current the source delivers into the net.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Waveforms {
    pub time: Vec<f64>,
    pub nodes: Vec<usize>,
    pub volts: Vec<Vec<f64>>,
    pub current: Vec<f64>,
}

impl Waveforms {
    pub fn of(&self, node: usize) -> Option<&[f64]> {
        self.nodes.iter().position(|at| *at == node).map(|row| self.volts[row].as_slice())
    }
}

impl Thevenin {
    /// The times `RcNetwork::transient` samples to `stop` in `steps` steps.
    pub fn step_times(&self, stop: f64, steps: usize) -> Vec<f64> {
        let corner = self.t0 + self.ramp;
        let ramp_steps = ((steps as f64 * self.ramp / (stop - self.t0)).round() as usize).clamp(1, steps - 1);
        let mut times = if self.t0 > 0.0 { vec![0.0, self.t0] } else { vec![self.t0] };
        for (start, end, count) in [(self.t0, corner, ramp_steps), (corner, stop, steps - ramp_steps)] {
            for k in 1..=count {
                times.push(if k == count { end } else { start + (end - start) * k as f64 / count as f64 });
            }
        }
        times
    }
}

impl RcNetwork {
    /// Runs from rest at `v0` to `stop` in `steps` trapezoidal steps. The steps are shared between the ramp and
    /// the time after it in proportion to their lengths, at least one each, so that both corners of the ramp
    /// fall on a step. Before `t0` nothing moves, so the run starts there with one sample at 0 ahead of it.
    pub fn transient(&self, source: &Thevenin, stop: f64, steps: usize, watch: &[usize]) -> Result<Waveforms> {
        let name = &self.name;
        let Thevenin { v0, v1, t0, ramp, rd } = *source;
        if ![v0, v1, t0, ramp, rd, stop].iter().all(|value| value.is_finite()) {
            bail!("net {name}: a transient of {source:?} to {stop:e} s has a value that is no number");
        }
        if !(rd > 0.0 && ramp > 0.0 && t0 >= 0.0) {
            bail!("net {name}: the source needs rd > 0, ramp > 0 and t0 ≥ 0, not {source:?}");
        }
        let corner = t0 + ramp;
        if stop <= corner {
            bail!("net {name}: the run stops at {stop:e} s, before the ramp ends at {corner:e} s");
        }
        if steps < 2 {
            bail!("net {name}: a transient takes 2 steps or more, not {steps}");
        }
        if let Some(node) = watch.iter().find(|node| **node >= self.nodes.len()) {
            bail!("net {name} has {} nodes, so node {node} cannot be watched", self.nodes.len());
        }
        self.check_values()?;

        let ramp_steps = ((steps as f64 * ramp / (stop - t0)).round() as usize).clamp(1, steps - 1);
        let segments = [(t0, corner, ramp_steps), (corner, stop, steps - ramp_steps)];
        let nodes: Vec<usize> = std::iter::once(self.driver).chain(self.receivers.iter().map(|receiver| receiver.node)).chain(watch.iter().copied()).collect();
        let samples = steps + 1 + usize::from(t0 > 0.0);
        let mut waves =
            Waveforms { time: Vec::with_capacity(samples), volts: vec![Vec::with_capacity(samples); nodes.len()], current: Vec::with_capacity(samples), nodes };
        let record = |waves: &mut Waveforms, time: f64, volts: &DVector<f64>| {
            waves.time.push(time);
            for (row, node) in waves.volts.iter_mut().zip(&waves.nodes) {
                row.push(volts[*node]);
            }
            waves.current.push((source.volts(time) - volts[self.driver]) / rd);
        };

        let size = self.nodes.len();
        let mut volts = DVector::from_element(size, v0);
        let mut known = DVector::zeros(size);
        let mut next = DVector::zeros(size);
        let mut twice = DVector::zeros(size);
        if t0 > 0.0 {
            record(&mut waves, 0.0, &volts);
        }
        record(&mut waves, t0, &volts);

        // Trapezoidal steps as (C/h + G/2) v' = (2C/h) v + b̄ − (C/h + G/2) v, solved for the sum v' + v
        for (start, end, count) in segments {
            let step = (end - start) / count as f64;
            let inverse = self.inverse(step, rd)?;
            twice.iter_mut().zip(&self.capacitance).for_each(|(slot, c)| *slot = 2.0 * c / step);
            let mut before = source.volts(start);
            for k in 1..=count {
                let time = if k == count { end } else { start + (end - start) * k as f64 / count as f64 };
                let after = source.volts(time);
                known.zip_zip_apply(&twice, &volts, |slot, factor, v| *slot = factor * v);
                known[self.driver] += (before + after) / (2.0 * rd);
                next.gemv(1.0, &inverse, &known, 0.0);
                next -= &volts;
                std::mem::swap(&mut volts, &mut next);
                record(&mut waves, time, &volts);
                before = after;
            }
        }

        if waves.volts.iter().chain([&waves.current]).any(|row| row.iter().any(|value| !value.is_finite())) {
            bail!("net {name}: the transient of {source:?} gives a value that is no number");
        }
        Ok(waves)
    }

    /// The inverse of C/h + G/2 with the source resistance at the driver, from its LU factors. We step with
    /// the inverse because one product with it runs about 1.4 times as fast as the two triangular solves on a
    /// net of 90 nodes.
    fn inverse(&self, step: f64, rd: f64) -> Result<DMatrix<f64>> {
        let count = self.nodes.len();
        let mut matrix = DMatrix::<f64>::from_diagonal(&DVector::from_iterator(count, self.capacitance.iter().map(|c| c / step)));
        for resistor in &self.resistors {
            let half = 0.5 / resistor.value;
            matrix[(resistor.a, resistor.a)] += half;
            matrix[(resistor.b, resistor.b)] += half;
            matrix[(resistor.a, resistor.b)] -= half;
            matrix[(resistor.b, resistor.a)] -= half;
        }
        matrix[(self.driver, self.driver)] += 0.5 / rd;
        match matrix.lu().try_inverse() {
            Some(inverse) if inverse.iter().all(|value| value.is_finite()) => Ok(inverse),
            _ => bail!("net {}: the matrix of a step of {step:e} s is singular", self.name),
        }
    }

    /// Values checked again here because a π load is built from figures that are not checked.
    fn check_values(&self) -> Result<()> {
        if let Some(c) = self.capacitance.iter().find(|c| !(c.is_finite() && **c >= 0.0)) {
            bail!("net {}: a capacitance of {c} F", self.name);
        }
        if let Some(resistor) = self.resistors.iter().find(|resistor| !(resistor.value.is_finite() && resistor.value > 0.0)) {
            bail!("net {}: a resistance of {} Ω", self.name, resistor.value);
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::net::Pi;

    #[test]
    fn both_corners_of_the_ramp_fall_on_steps() {
        let load = RcNetwork::pi_load(&Pi { near: 1e-15, resistance: 500.0, far: 4e-15 });
        let source = Thevenin { v0: 0.7, v1: 0.0, t0: 3.3e-12, ramp: 17.1e-12, rd: 900.0 };
        let waves = load.transient(&source, 101.7e-12, 300, &[1]).unwrap();
        assert_eq!(waves.time.len(), 302);
        assert_eq!(waves.time[..2], [0.0, 3.3e-12]);
        assert!(waves.time.contains(&(3.3e-12 + 17.1e-12)));
        assert_eq!(waves.time.last(), Some(&101.7e-12));
        assert!(waves.time.windows(2).all(|pair| pair[1] > pair[0]));
        assert_eq!(waves.nodes, [0, 1]);
        assert_eq!(waves.volts[0][..2], [0.7, 0.7]);
        assert_eq!(waves.current[..2], [0.0, 0.0]);
    }
}
