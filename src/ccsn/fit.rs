//! The capacitances of a CCS noise model that Liberty has no attribute for, fitted to its `output_voltage` vectors.
//!
//! The last stage's own output capacitance at the start and the end of its edge, and a first stage's
//! internal-node capacitance with the output's pull back on it (the feedback), are found as the least squares of
//! the vectors' relative delay and slew errors. The characterisation fits the Miller capacitances beside them.

use anyhow::{Context, Result, bail};

use super::drive::{Caps, Model, RampShape};
use super::{Ccsn, CcsnStage, VoltageVector};
use crate::numeric::{self, Scale};

/// A fitted capacitance lies at most at MOST_CAPACITANCE, and at least at 0 or, beside a Miller capacitance, at
/// its negative; the search narrows its range to CAPACITANCE_TOLERANCE.
pub const MOST_CAPACITANCE: f64 = 20e-15;
pub const CAPACITANCE_TOLERANCE: f64 = 1e-19;
pub const SEARCH_STEPS: usize = 60;
/// Rounds of the two-stage fit, internal node then output, and how little the last may move either.
pub const FIT_ROUNDS: usize = 8;
pub const FIT_SETTLED: f64 = 3e-3;
/// The searches' forward difference, and where a two-stage fit's internal node starts.
pub const DIFFERENCE: f64 = 1e-18;
pub const STARTING_INTERNAL: f64 = 1e-15;
/// A vector's delay error is taken over at least this share of its span, where its middle point lies near the
/// input's threshold crossing.
pub const DELAY_FLOOR: f64 = 0.25;
const SCALE: Scale = Scale { tolerance: CAPACITANCE_TOLERANCE, difference: DIFFERENCE };

/// The Miller capacitances and the capacitances of each output edge, fitted together.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MillerFit {
    /// The first stage's Miller capacitance while its own output falls and rises.
    pub first: [f64; 2],
    /// The last stage's, while the output falls and rises.
    pub last: Option<[f64; 2]>,
    pub caps: [Caps; 2],
}

impl<'a> Model<'a> {
    /// The capacitances of each output edge ([fall, rise]) fitted to the vectors, each the least sum of squares of
    /// the vectors' relative delay and slew errors (`residuals`). A one-stage arc's output
    /// capacitance at the start and at the end of the edge is fitted to its output vectors. A two-stage arc's
    /// internal node and feedback are fitted together to the first stage's vectors, and its output capacitance
    /// to the last stage's, in rounds until none moves. A fit at an end of its range is an error, because it is
    /// then no minimum.
    pub fn fit(&self, ccsn: &Ccsn, shape: &RampShape, vdd: f64, name: &str) -> Result<[Caps; 2]> {
        let mut found = [Caps::output(0.0); 2];
        for (slot, output_rises) in [(0, false), (1, true)] {
            found[slot] = self.fit_edge(ccsn, shape, vdd, name, output_rises, false)?.0;
        }
        Ok(found)
    }

    /// As `fit`, with each stage's Miller capacitance of the edge fitted beside the capacitances, from the
    /// model's own as the start.
    pub fn fit_with_miller(&self, ccsn: &Ccsn, shape: &RampShape, vdd: f64, name: &str) -> Result<MillerFit> {
        let mut fitted = MillerFit { first: [self.first.miller_fall, self.first.miller_rise], last: self.last.as_ref().map(|last| [last.miller_fall, last.miller_rise]), caps: [Caps::output(0.0); 2] };
        for (slot, output_rises) in [(0, false), (1, true)] {
            let (caps, first, last) = self.fit_edge(ccsn, shape, vdd, name, output_rises, true)?;
            fitted.caps[slot] = caps;
            match (&self.last, fitted.last.as_mut()) {
                (Some(_), Some(lasts)) => {
                    fitted.first[usize::from(self.first.output_rises(self.input_rises(output_rises)))] = first;
                    lasts[slot] = last;
                }
                _ => fitted.first[slot] = first,
            }
        }
        Ok(fitted)
    }

    /// The model with the Miller capacitances of one output edge replaced: the first stage's on its own edge,
    /// and the last stage's where there are two.
    pub fn with_miller(&self, output_rises: bool, first: f64, last: f64) -> Model<'a> {
        let mut model = self.clone();
        let set = |stage: &mut super::drive::Stage, rises: bool, value: f64| if rises { stage.miller_rise = value } else { stage.miller_fall = value };
        match model.last.as_mut() {
            Some(stage) => {
                let internal_rises = self.first.output_rises(self.input_rises(output_rises));
                set(&mut model.first, internal_rises, first);
                set(stage, output_rises, last);
            }
            None => set(&mut model.first, output_rises, first),
        }
        model
    }

    /// One output edge's capacitances, and with `miller` its Miller capacitances (first stage, last stage)
    /// fitted beside them, from the capacitances fitted without them. With the Miller capacitances fitted, each
    /// capacitance that may go negative beside one is searched as its sum with it, so that every parameter's
    /// least is 0.
    fn fit_edge(&self, ccsn: &Ccsn, shape: &RampShape, vdd: f64, name: &str, output_rises: bool, miller: bool) -> Result<(Caps, f64, f64)> {
        let edge = if output_rises { "rise" } else { "fall" };
        let outputs = vectors(ccsn.output_stage(), output_rises);
        if outputs.is_empty() {
            bail!("{name}: the output stage has no output_voltage_{edge} vector to fit its capacitance to");
        }
        let pins = |values: &[f64], lows: &[f64], what: &str| -> Result<()> {
            for (value, low) in values.iter().zip(lows) {
                pinned((*value, 0), *low, &format!("{name}: {what} ({edge})"))?;
            }
            Ok(())
        };
        let last_miller = self.output_stage().miller(output_rises);
        // The output's own capacitance beside the Miller capacitance may come out negative: the cell's drain
        // charge can grow less with its own voltage than with the input's. Only their sum must stay positive.
        let output_least = -last_miller;
        let ends = |caps: Caps, start: f64, end: f64| Caps { output: 0.5 * (start + end), output_change: end - start, ..caps };
        let Some(last) = &self.last else {
            // A capacitance the same along the edge first, by golden section, as the start
            let starting = numeric::golden(|output| self.cost(outputs, Caps::output(output), shape, vdd, true), output_least, MOST_CAPACITANCE, CAPACITANCE_TOLERANCE, SEARCH_STEPS)?.0;
            let outer = |p: &[f64]| self.residuals(outputs, ends(Caps::output(0.0), p[0], p[1]), shape, vdd, true);
            let found = numeric::least_squares(&outer, &[starting, starting], &[output_least; 2], MOST_CAPACITANCE, SCALE, &format!("{name}: the output capacitance ({edge})"))?;
            if !miller {
                pins(&found, &[output_least; 2], "the output capacitance")?;
                return Ok((ends(Caps::output(0.0), found[0], found[1]), last_miller, 0.0));
            }
            let outer = |p: &[f64]| self.with_miller(output_rises, p[0], 0.0).residuals(outputs, ends(Caps::output(0.0), p[1] - p[0], p[2] - p[0]), shape, vdd, true);
            let start = [last_miller, last_miller + found[0], last_miller + found[1]];
            let found = numeric::least_squares(&outer, &start, &[0.0; 3], MOST_CAPACITANCE, SCALE, &format!("{name}: the Miller and output capacitances ({edge})"))?;
            pins(&found, &[0.0; 3], "the Miller or output capacitance")?;
            return Ok((ends(Caps::output(0.0), found[1] - found[0], found[2] - found[0]), found[0], 0.0));
        };

        let internal_rises = self.first.output_rises(self.input_rises(output_rises));
        let internals = vectors(&ccsn.first, internal_rises);
        if internals.is_empty() {
            bail!("{name}: the first stage has no output_voltage_{} vector to fit its internal node to", if internal_rises { "rise" } else { "fall" });
        }
        // The internal node and the feedback are fitted together by Levenberg-Marquardt on the internal node's
        // errors, then the output on the output's, each from the last round's answer.
        let first_miller = self.first.miller(internal_rises);
        let internal_least = -first_miller;
        let mut caps = Caps { internal: STARTING_INTERNAL, feedback: last.miller(output_rises), output: 0.0, output_change: 0.0 };
        let mut settled = false;
        for round in 0..FIT_ROUNDS {
            let before = caps;
            let inner = |p: &[f64]| self.residuals(internals, Caps { internal: p[0], feedback: p[1], ..caps }, shape, vdd, false);
            let found = numeric::least_squares(&inner, &[caps.internal, caps.feedback], &[internal_least, 0.0], MOST_CAPACITANCE, SCALE, &format!("{name}: the internal node and feedback ({edge})"))?;
            (caps.internal, caps.feedback) = (found[0], found[1]);
            let outer = |p: &[f64]| self.residuals(outputs, ends(caps, p[0], p[1]), shape, vdd, true);
            let (start, end) = caps.output_ends();
            let found = numeric::least_squares(&outer, &[start, end], &[output_least; 2], MOST_CAPACITANCE, SCALE, &format!("{name}: the output capacitance ({edge})"))?;
            caps = ends(caps, found[0], found[1]);
            let still = |a: f64, b: f64| (a - b).abs() <= FIT_SETTLED * b.abs().max(1e-18);
            let ((start, end), (was_start, was_end)) = (caps.output_ends(), before.output_ends());
            if round > 0 && still(caps.internal, before.internal) && still(caps.feedback, before.feedback) && still(start, was_start) && still(end, was_end) {
                settled = true;
                break;
            }
        }
        if !settled {
            bail!("{name}: the internal node, feedback and output capacitances ({edge}) still move after {FIT_ROUNDS} rounds: {caps:?}");
        }
        let (start, end) = caps.output_ends();
        if !miller {
            pins(&[caps.internal, caps.feedback, start, end], &[internal_least, 0.0, output_least, output_least], "the internal node, feedback or output capacitance")?;
            return Ok((caps, first_miller, last_miller));
        }

        // With the Miller capacitances, rounds again from that answer: the first stage's Miller capacitance, the
        // internal node and the feedback on the internal node's errors, then the last stage's and the output on
        // the output's
        let (mut first, mut second) = (first_miller, last_miller);
        let mut settled = false;
        for round in 0..FIT_ROUNDS {
            let before = (caps, first, second);
            let inner = |p: &[f64]| self.with_miller(output_rises, p[0], second).residuals(internals, Caps { internal: p[1] - p[0], feedback: p[2], ..caps }, shape, vdd, false);
            let found = numeric::least_squares(&inner, &[first, caps.internal + first, caps.feedback], &[0.0; 3], MOST_CAPACITANCE, SCALE, &format!("{name}: the first Miller capacitance, the internal node and feedback ({edge})"))?;
            (first, caps.internal, caps.feedback) = (found[0], found[1] - found[0], found[2]);
            let outer = |p: &[f64]| self.with_miller(output_rises, first, p[0]).residuals(outputs, ends(caps, p[1] - p[0], p[2] - p[0]), shape, vdd, true);
            let (start, end) = caps.output_ends();
            let found = numeric::least_squares(&outer, &[second, start + second, end + second], &[0.0; 3], MOST_CAPACITANCE, SCALE, &format!("{name}: the last Miller capacitance and the output capacitance ({edge})"))?;
            second = found[0];
            caps = ends(caps, found[1] - found[0], found[2] - found[0]);
            let still = |a: f64, b: f64| (a - b).abs() <= FIT_SETTLED * b.abs().max(1e-18);
            let (was, was_first, was_second) = before;
            let ((start, end), (was_start, was_end)) = (caps.output_ends(), was.output_ends());
            if round > 0 && [(caps.internal, was.internal), (caps.feedback, was.feedback), (start, was_start), (end, was_end), (first, was_first), (second, was_second)].iter().all(|(a, b)| still(*a, *b)) {
                settled = true;
                break;
            }
        }
        if !settled {
            bail!("{name}: the Miller, internal node, feedback and output capacitances ({edge}) still move after {FIT_ROUNDS} rounds: {caps:?}");
        }
        let (start, end) = caps.output_ends();
        pins(&[first, second, caps.internal + first, caps.feedback, start + second, end + second], &[0.0; 6], "a Miller capacitance, the internal node, feedback or output capacitance")?;
        Ok((caps, first, second))
    }

    /// The sum of squares of the residuals over the vectors of one node.
    fn cost(&self, vectors: &[VoltageVector], caps: Caps, shape: &RampShape, vdd: f64, at_output: bool) -> Result<f64> {
        Ok(self.residuals(vectors, caps, shape, vdd, at_output)?.iter().map(|error| error * error).sum())
    }

    /// Two errors a vector of one node: at its middle point over that point's time from the input's threshold
    /// (the delay, at least DELAY_FLOOR of the span), and between its first and last points over their span
    /// (the slew). These are the figures that the model's proof and the library's tables judge, each relative,
    /// so that a fast edge into a light load counts as much in the fit as a slow one into a heavy load.
    fn residuals(&self, vectors: &[VoltageVector], caps: Caps, shape: &RampShape, vdd: f64, at_output: bool) -> Result<Vec<f64>> {
        let mut errors = vec![];
        for vector in vectors {
            let rising = vector.volts[vector.volts.len() - 1] > vector.volts[0];
            let node_rises_for = |input_rises: bool| if at_output { self.output_rises(input_rises) } else { self.first.output_rises(input_rises) };
            let input_rises = node_rises_for(true) == rising;
            let (input, threshold) = shape.ramp(vector.slew, input_rises, vdd)?;
            let last_level = vector.volts[vector.volts.len() - 1];
            let run = self.drive_until(&input, vector.load, caps, vdd, Some((!at_output, last_level)))?;
            let mut own = vec![];
            for (time, volts) in vector.times.iter().zip(&vector.volts) {
                let found = if at_output { run.output_crossing(*volts, rising) } else { run.internal_crossing(*volts, rising) };
                let found = found.with_context(|| format!("the model never crosses {volts:.4} V at slew {:.4} ps, load {:.4} fF", vector.slew * 1e12, vector.load * 1e15))?;
                own.push(found - threshold - time);
            }
            let (first, middle, last) = (0, own.len() / 2, own.len() - 1);
            let span = vector.times[last] - vector.times[first];
            if !(span > 0.0) {
                bail!("the vector at slew {:.4} ps, load {:.4} fF has no span from its first point to its last", vector.slew * 1e12, vector.load * 1e15);
            }
            errors.push(own[middle] / vector.times[middle].abs().max(DELAY_FLOOR * span));
            errors.push((own[last] - own[first]) / span);
        }
        Ok(errors)
    }
}

fn vectors(stage: &CcsnStage, rising: bool) -> &[VoltageVector] {
    if rising { &stage.output_voltage_rise } else { &stage.output_voltage_fall }
}

/// The search's answer, which must lie clear of both ends of its range.
fn pinned(found: (f64, usize), least: f64, what: &str) -> Result<f64> {
    let (value, _) = found;
    let margin = 2.0 * CAPACITANCE_TOLERANCE;
    if value < least + margin || value > MOST_CAPACITANCE - margin {
        bail!("{what} fits at {:.5} fF, an end of its range [{:.5}, {:.1}] fF, so it is no minimum", value * 1e15, least * 1e15, MOST_CAPACITANCE * 1e15);
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use super::super::drive::linear;
    use super::super::LEVELS;

    fn shape() -> RampShape {
        RampShape { per_slew: 1.25, threshold_rise: 0.5, threshold_fall: 0.5, start: 10e-12 }
    }

    /// The vectors that `maker` with `caps` gives at each (slew, load) for one output edge: of its output, or of
    /// its internal node.
    fn made(maker: &Model, caps: Caps, points: &[(f64, f64)], output_rises: bool, internal: bool) -> Vec<VoltageVector> {
        let rising = if internal { maker.first.output_rises(maker.input_rises(output_rises)) } else { output_rises };
        let volts: Vec<f64> = LEVELS.iter().map(|share| share * 0.7).collect();
        let levels: Vec<f64> = if rising { volts } else { volts.into_iter().rev().collect() };
        points
            .iter()
            .map(|&(slew, load)| {
                let (input, threshold) = shape().ramp(slew, maker.input_rises(output_rises), 0.7).unwrap();
                let run = maker.drive(&input, load, caps, 0.7).unwrap();
                let times = levels.iter().map(|v| if internal { run.internal_crossing(*v, rising) } else { run.output_crossing(*v, rising) }.unwrap() - threshold).collect();
                VoltageVector { slew, load, times, volts: levels.clone() }
            })
            .collect()
    }

    fn set(stage: &mut CcsnStage, rising: bool, vectors: Vec<VoltageVector>) {
        if rising { stage.output_voltage_rise = vectors } else { stage.output_voltage_fall = vectors }
    }

    fn near(found: f64, wanted: f64, within: f64) -> bool {
        (found - wanted).abs() < within
    }

    #[test]
    fn a_fit_finds_the_output_capacitance_that_made_its_vectors() {
        // Vectors made by the linear stage with 3 fF of its own half way, 1 fF less at the end of the edge than at
        // its start, give both back.
        let caps = Caps { output: 3e-15, output_change: -1e-15, ..Caps::output(0.0) };
        let maker_ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        let mut ccsn = maker_ccsn.clone();
        for output_rises in [false, true] {
            set(&mut ccsn.first, output_rises, made(&maker, caps, &[(20e-12, 1e-15), (20e-12, 4e-15), (80e-12, 1e-15)], output_rises, false));
        }
        let model = Model::of(&ccsn, "fitted").unwrap();
        for found in model.fit(&ccsn, &shape(), 0.7, "fitted").unwrap() {
            assert!(near(found.output, 3e-15, 1e-18) && near(found.output_change, -1e-15, 1e-18), "{found:?}");
        }
    }

    #[test]
    fn a_two_stage_fit_finds_the_internal_node_and_the_feedback_that_made_its_vectors() {
        // Two linear stages with 1 fF of Miller capacitance on the last: vectors made with 4 fF on the internal
        // node, 1.5 fF of feedback and 2 fF on the output, 0.8 fF more at the end of the edge than at its start,
        // give those back.
        let mut last = linear(1e-4, 0.7);
        last.miller_cap_rise = 1e-15;
        last.miller_cap_fall = 1e-15;
        let caps = Caps { internal: 4e-15, feedback: 1.5e-15, output: 2e-15, output_change: 0.8e-15 };
        let maker_ccsn = Ccsn { first: linear(1e-4, 0.7), last: Some(last) };
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        let mut ccsn = maker_ccsn.clone();
        for output_rises in [false, true] {
            set(&mut ccsn.first, !output_rises, made(&maker, caps, &[(10e-12, 1e-15), (80e-12, 1e-15), (20e-12, 8e-15)], output_rises, true));
            set(ccsn.last.as_mut().unwrap(), output_rises, made(&maker, caps, &[(10e-12, 1e-15), (20e-12, 8e-15)], output_rises, false));
        }
        let model = Model::of(&ccsn, "fitted").unwrap();
        for found in model.fit(&ccsn, &shape(), 0.7, "fitted").unwrap() {
            for (value, wanted) in [(found.internal, caps.internal), (found.feedback, caps.feedback), (found.output, caps.output), (found.output_change, caps.output_change)] {
                assert!(near(value, wanted, 0.02e-15), "{found:?}");
            }
        }
    }

    #[test]
    fn a_miller_fit_finds_the_miller_capacitances_that_made_its_vectors() {
        // A linear stage with 0.5 fF of Miller capacitance falling and 0.3 fF rising, and 2 fF of its own 0.6 fF
        // less at the end of the edge: fitted from 0.2 fF of Miller capacitance on both edges, all come back.
        let mut stage = linear(1e-4, 0.7);
        (stage.miller_cap_fall, stage.miller_cap_rise) = (0.5e-15, 0.3e-15);
        let caps = Caps { output: 2e-15, output_change: -0.6e-15, ..Caps::output(0.0) };
        let maker_ccsn = Ccsn { first: stage, last: None };
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        let mut ccsn = maker_ccsn.clone();
        (ccsn.first.miller_cap_fall, ccsn.first.miller_cap_rise) = (0.2e-15, 0.2e-15);
        let points = [(5e-12, 0.5e-15), (5e-12, 2e-15), (20e-12, 1e-15), (80e-12, 8e-15)];
        for output_rises in [false, true] {
            set(&mut ccsn.first, output_rises, made(&maker, caps, &points, output_rises, false));
        }
        let model = Model::of(&ccsn, "fitted").unwrap();
        let found = model.fit_with_miller(&ccsn, &shape(), 0.7, "fitted").unwrap();
        assert!(near(found.first[0], 0.5e-15, 1e-18) && near(found.first[1], 0.3e-15, 1e-18) && found.last.is_none(), "{found:?}");
        for fitted in found.caps {
            assert!(near(fitted.output, 2e-15, 1e-18) && near(fitted.output_change, -0.6e-15, 1e-18), "{fitted:?}");
        }
        // The characterisation writes the fitted Miller capacitances, and the fit of the written model then finds
        // the same capacitances
        let mut written = ccsn.clone();
        [written.first.miller_cap_fall, written.first.miller_cap_rise] = found.first;
        let again = Model::of(&written, "written").unwrap().fit(&written, &shape(), 0.7, "written").unwrap();
        for (once, twice) in found.caps.iter().zip(&again) {
            assert!(near(once.output, twice.output, 1e-18) && near(once.output_change, twice.output_change, 1e-18), "{once:?} {twice:?}");
        }
    }

    #[test]
    fn a_two_stage_miller_fit_finds_both_stages_miller_capacitances() {
        // Two linear stages, 0.3 fF of Miller capacitance on the first and 1 fF on the last, fitted from 0.2 and
        // 0.8 fF beside the internal node, feedback and output that made the vectors.
        let (mut first, mut last) = (linear(1e-4, 0.7), linear(1e-4, 0.7));
        (first.miller_cap_fall, first.miller_cap_rise) = (0.3e-15, 0.3e-15);
        (last.miller_cap_fall, last.miller_cap_rise) = (1e-15, 1e-15);
        let caps = Caps { internal: 4e-15, feedback: 1.5e-15, output: 2e-15, output_change: 0.5e-15 };
        let maker_ccsn = Ccsn { first, last: Some(last) };
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        let mut ccsn = maker_ccsn.clone();
        (ccsn.first.miller_cap_fall, ccsn.first.miller_cap_rise) = (0.2e-15, 0.2e-15);
        let stage = ccsn.last.as_mut().unwrap();
        (stage.miller_cap_fall, stage.miller_cap_rise) = (0.8e-15, 0.8e-15);
        let points = [(5e-12, 0.5e-15), (10e-12, 1e-15), (80e-12, 1e-15), (20e-12, 8e-15)];
        for output_rises in [false, true] {
            set(&mut ccsn.first, !output_rises, made(&maker, caps, &points, output_rises, true));
            set(ccsn.last.as_mut().unwrap(), output_rises, made(&maker, caps, &points, output_rises, false));
        }
        let model = Model::of(&ccsn, "fitted").unwrap();
        let found = model.fit_with_miller(&ccsn, &shape(), 0.7, "fitted").unwrap();
        let lasts = found.last.unwrap();
        for (value, wanted) in [(found.first[0], 0.3e-15), (found.first[1], 0.3e-15), (lasts[0], 1e-15), (lasts[1], 1e-15)] {
            assert!(near(value, wanted, 0.01e-15), "{found:?}");
        }
        for fitted in found.caps {
            for (value, wanted) in [(fitted.internal, caps.internal), (fitted.feedback, caps.feedback), (fitted.output, caps.output), (fitted.output_change, caps.output_change)] {
                assert!(near(value, wanted, 0.02e-15), "{fitted:?}");
            }
        }
    }

    #[test]
    fn a_fit_pinned_at_its_least_fails() {
        // Vectors made with no output capacitance and 0.5 fF less load than they state want a negative one.
        let maker_ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        let mut ccsn = maker_ccsn.clone();
        for output_rises in [false, true] {
            let mut vectors = made(&maker, Caps::output(0.0), &[(20e-12, 1.5e-15), (40e-12, 1.5e-15)], output_rises, false);
            for vector in &mut vectors {
                vector.load = 2e-15;
            }
            set(&mut ccsn.first, output_rises, vectors);
        }
        let model = Model::of(&ccsn, "pinned").unwrap();
        let error = model.fit(&ccsn, &shape(), 0.7, "pinned").unwrap_err().to_string();
        assert!(error.contains("an end of its range"), "{error}");
    }

    #[test]
    fn residuals_are_the_delay_over_the_delay_and_the_slew_over_the_span() {
        // The model's own vector with every point 1 ps later: the model is 1 ps early at the middle point and
        // no slower from the first point to the last
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let own = made(&model, Caps::output(2e-15), &[(20e-12, 4e-15)], false, false).remove(0);
        let span = own.times[4] - own.times[0];
        let later = VoltageVector { times: own.times.iter().map(|t| t + 1e-12).collect(), ..own.clone() };
        let errors = model.residuals(&[later.clone()], Caps::output(2e-15), &shape(), 0.7, true).unwrap();
        assert!(near(errors[0], -1e-12 / later.times[2], 1e-9) && near(errors[1], 0.0, 1e-9), "{errors:?}");
        // A middle point nearer the input's threshold than a quarter of the span counts over that quarter, and
        // just past it over its own time
        for (middle, over) in [(0.2 * span, 0.25 * span), (0.26 * span, 0.26 * span), (-0.26 * span, 0.26 * span)] {
            let mut moved = own.clone();
            let shift = middle - own.times[2];
            moved.times.iter_mut().for_each(|t| *t += shift);
            let errors = model.residuals(&[moved], Caps::output(2e-15), &shape(), 0.7, true).unwrap();
            assert!(near(errors[0], -shift / over, 1e-9), "{middle:e}: {errors:?}");
        }
        // A vector whose last point does not follow its first is refused
        let mut reversed = own.clone();
        reversed.times.reverse();
        assert!(model.residuals(&[reversed], Caps::output(2e-15), &shape(), 0.7, true).unwrap_err().to_string().contains("no span"));
    }

    #[test]
    fn a_least_squares_answer_at_the_least_value_is_refused() {
        let below = |p: &[f64]| Ok(vec![(p[0] + 1e-15) * 1e3]);
        let found = numeric::least_squares(&below, &[2e-15], &[0.0], MOST_CAPACITANCE, SCALE, "below").unwrap();
        assert_eq!(found, vec![0.0]);
        assert!(pinned((found[0], 0), 0.0, "below").is_err());
        assert!(pinned((3.0 * CAPACITANCE_TOLERANCE, 0), 0.0, "clear").is_ok());
        assert!(pinned((MOST_CAPACITANCE - CAPACITANCE_TOLERANCE, 0), 0.0, "top").is_err());
    }
}
