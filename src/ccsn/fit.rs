//! The capacitances of a CCS noise model that Liberty has no attribute for, fitted to its `output_voltage` vectors.
//!
//! The last stage's own output capacitance and a first stage's internal-node capacitance with the output's pull
//! back on it (the feedback) are found as the least squared time errors at the vectors' points.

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
/// The two-stage fit's forward difference and where its internal node starts.
pub const DIFFERENCE: f64 = 1e-18;
pub const STARTING_INTERNAL: f64 = 1e-15;
const SCALE: Scale = Scale { tolerance: CAPACITANCE_TOLERANCE, difference: DIFFERENCE };

impl Model<'_> {
    /// The capacitances of each output edge ([fall, rise]) fitted to the vectors, each the least sum of squared
    /// time errors at the vectors' points. A one-stage arc's output capacitance is fitted to its output vectors.
    /// A two-stage arc's internal node and feedback are fitted together to the first stage's vectors, and its
    /// output capacitance to the last stage's, in rounds until none moves. A fit at an end of its range is an
    /// error, because it is then no minimum.
    pub fn fit(&self, ccsn: &Ccsn, shape: &RampShape, vdd: f64, name: &str) -> Result<[Caps; 2]> {
        let mut found = [Caps::output(0.0); 2];
        for (slot, output_rises) in [(0, false), (1, true)] {
            let edge = if output_rises { "rise" } else { "fall" };
            let outputs = vectors(ccsn.output_stage(), output_rises);
            if outputs.is_empty() {
                bail!("{name}: the output stage has no output_voltage_{edge} vector to fit its capacitance to");
            }
            // The output's own capacitance beside the Miller capacitance may come out negative: the cell's drain
            // charge can grow less with its own voltage than with the input's. Only their sum must stay positive.
            let output_least = -self.output_stage().miller(output_rises);
            let pin = |value: f64, low: f64, what: &str| pinned((value, 0), low, &format!("{name}: {what} ({edge})"));
            let fit_output = |caps: Caps| least_point(&|output| self.cost(outputs, Caps { output, ..caps }, shape, vdd, true), output_least);
            let caps = match &self.last {
                None => Caps::output(pin(fit_output(Caps::output(0.0))?, output_least, "the output capacitance")?),
                Some(last) => {
                    let internal_rises = self.first.output_rises(self.input_rises(output_rises));
                    let internals = vectors(&ccsn.first, internal_rises);
                    if internals.is_empty() {
                        bail!("{name}: the first stage has no output_voltage_{} vector to fit its internal node to", if internal_rises { "rise" } else { "fall" });
                    }
                    // The internal node and the feedback are fitted together by Levenberg-Marquardt on the internal
                    // node's time errors, then the output on the output's, each from the last round's answer.
                    let internal_least = -self.first.miller(internal_rises);
                    let mut caps = Caps { internal: STARTING_INTERNAL, feedback: last.miller(output_rises), output: 0.0 };
                    let mut settled = false;
                    for round in 0..FIT_ROUNDS {
                        let before = caps;
                        let inner = |p: &[f64]| self.residuals(internals, Caps { internal: p[0], feedback: p[1], ..before }, shape, vdd, false);
                        let found = numeric::least_squares(&inner, &[before.internal, before.feedback], &[internal_least, 0.0], MOST_CAPACITANCE, SCALE, &format!("{name}: the internal node and feedback ({edge})"))?;
                        caps = Caps { internal: found[0], feedback: found[1], ..before };
                        let outer = |p: &[f64]| self.residuals(outputs, Caps { output: p[0], ..caps }, shape, vdd, true);
                        caps.output = numeric::least_squares(&outer, &[before.output], &[output_least], MOST_CAPACITANCE, SCALE, &format!("{name}: the output capacitance ({edge})"))?[0];
                        let still = |a: f64, b: f64| (a - b).abs() <= FIT_SETTLED * b.abs().max(1e-18);
                        if round > 0 && still(caps.internal, before.internal) && still(caps.feedback, before.feedback) && still(caps.output, before.output) {
                            settled = true;
                            break;
                        }
                    }
                    if !settled {
                        bail!("{name}: the internal node, feedback and output capacitances ({edge}) still move after {FIT_ROUNDS} rounds: {caps:?}");
                    }
                    pin(caps.internal, internal_least, "the internal node")?;
                    pin(caps.feedback, 0.0, "the feedback")?;
                    pin(caps.output, output_least, "the output capacitance")?;
                    caps
                }
            };
            found[slot] = caps;
        }
        Ok(found)
    }

    /// The sum of squared time errors over the vectors of one node.
    fn cost(&self, vectors: &[VoltageVector], caps: Caps, shape: &RampShape, vdd: f64, at_output: bool) -> Result<f64> {
        Ok(self.residuals(vectors, caps, shape, vdd, at_output)?.iter().map(|error| error * error).sum())
    }

    /// The time error at every point of the vectors of one node, s.
    fn residuals(&self, vectors: &[VoltageVector], caps: Caps, shape: &RampShape, vdd: f64, at_output: bool) -> Result<Vec<f64>> {
        let mut errors = vec![];
        for vector in vectors {
            let rising = vector.volts[vector.volts.len() - 1] > vector.volts[0];
            let node_rises_for = |input_rises: bool| if at_output { self.output_rises(input_rises) } else { self.first.output_rises(input_rises) };
            let input_rises = node_rises_for(true) == rising;
            let (input, threshold) = shape.ramp(vector.slew, input_rises, vdd)?;
            let last_level = vector.volts[vector.volts.len() - 1];
            let run = self.drive_until(&input, vector.load, caps, vdd, Some((!at_output, last_level)))?;
            for (time, volts) in vector.times.iter().zip(&vector.volts) {
                let found = if at_output { run.output_crossing(*volts, rising) } else { run.internal_crossing(*volts, rising) };
                let found = found.with_context(|| format!("the model never crosses {volts:.4} V at slew {:.4} ps, load {:.4} fF", vector.slew * 1e12, vector.load * 1e15))?;
                errors.push(found - threshold - time);
            }
        }
        Ok(errors)
    }
}

fn vectors(stage: &CcsnStage, rising: bool) -> &[VoltageVector] {
    if rising { &stage.output_voltage_rise } else { &stage.output_voltage_fall }
}

/// The least point of `cost` over [low, MOST_CAPACITANCE].
fn least_point(cost: &dyn Fn(f64) -> Result<f64>, low: f64) -> Result<f64> {
    Ok(numeric::golden(cost, low, MOST_CAPACITANCE, CAPACITANCE_TOLERANCE, SEARCH_STEPS)?.0)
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

    #[test]
    fn a_fit_finds_the_output_capacitance_that_made_its_vectors() {
        // Vectors made by the linear stage with 3 fF of its own into 1 fF and 4 fF give back 3 fF.
        let mut stage = linear(1e-4, 0.7);
        let shape = RampShape { per_slew: 1.25, threshold_rise: 0.5, threshold_fall: 0.5, start: 10e-12 };
        let made = Ccsn { first: stage.clone(), last: None };
        let maker = Model::of(&made, "maker").unwrap();
        for output_rises in [false, true] {
            for load in [1e-15, 4e-15] {
                let (input, threshold) = shape.ramp(20e-12, !output_rises, 0.7).unwrap();
                let run = maker.drive(&input, load, Caps::output(3e-15), 0.7).unwrap();
                let volts: Vec<f64> = LEVELS.iter().map(|share| share * 0.7).collect();
                let volts: Vec<f64> = if output_rises { volts } else { volts.into_iter().rev().collect() };
                let times = volts.iter().map(|v| run.output_crossing(*v, output_rises).unwrap() - threshold).collect();
                let vector = VoltageVector { slew: 20e-12, load, times, volts };
                if output_rises { stage.output_voltage_rise.push(vector) } else { stage.output_voltage_fall.push(vector) }
            }
        }
        let ccsn = Ccsn { first: stage, last: None };
        let model = Model::of(&ccsn, "fitted").unwrap();
        let caps = model.fit(&ccsn, &shape, 0.7, "fitted").unwrap();
        for caps in caps {
            assert!((caps.output - 3e-15).abs() < 1e-18, "{:e}", caps.output);
        }
    }

    #[test]
    fn a_two_stage_fit_finds_the_internal_node_and_the_feedback_that_made_its_vectors() {
        // Two linear stages with 1 fF of Miller capacitance on the last: vectors made with 4 fF on the internal
        // node, 1.5 fF of feedback and 2 fF on the output give those three back.
        let shape = RampShape { per_slew: 1.25, threshold_rise: 0.5, threshold_fall: 0.5, start: 10e-12 };
        let mut last = linear(1e-4, 0.7);
        last.miller_cap_rise = 1e-15;
        last.miller_cap_fall = 1e-15;
        let made = Caps { internal: 4e-15, feedback: 1.5e-15, output: 2e-15 };
        let mut ccsn = Ccsn { first: linear(1e-4, 0.7), last: Some(last) };
        let maker_ccsn = ccsn.clone();
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        let volts: Vec<f64> = LEVELS.iter().map(|share| share * 0.7).collect();
        for output_rises in [false, true] {
            let internal_rises = !output_rises;
            for (slew, load) in [(10e-12, 1e-15), (80e-12, 1e-15), (20e-12, 8e-15)] {
                let (input, threshold) = shape.ramp(slew, output_rises, 0.7).unwrap();
                let run = maker.drive(&input, load, made, 0.7).unwrap();
                let points = |rising: bool, internal: bool| {
                    let levels: Vec<f64> = if rising { volts.clone() } else { volts.iter().rev().cloned().collect() };
                    let times = levels.iter().map(|v| if internal { run.internal_crossing(*v, rising) } else { run.output_crossing(*v, rising) }.unwrap() - threshold).collect();
                    VoltageVector { slew, load, times, volts: levels }
                };
                push(&mut ccsn.first, internal_rises, points(internal_rises, true));
                if slew != 80e-12 {
                    push(ccsn.last.as_mut().unwrap(), output_rises, points(output_rises, false));
                }
            }
        }
        let model = Model::of(&ccsn, "fitted").unwrap();
        for caps in model.fit(&ccsn, &shape, 0.7, "fitted").unwrap() {
            for (found, wanted) in [(caps.internal, made.internal), (caps.feedback, made.feedback), (caps.output, made.output)] {
                assert!((found - wanted).abs() < 0.02e-15, "{caps:?}");
            }
        }
    }

    fn push(stage: &mut CcsnStage, rising: bool, vector: VoltageVector) {
        if rising { stage.output_voltage_rise.push(vector) } else { stage.output_voltage_fall.push(vector) }
    }

    #[test]
    fn a_fit_pinned_at_zero_fails() {
        // Vectors made with no output capacitance and 0.5 fF less load than they state want a negative one.
        let mut stage = linear(1e-4, 0.7);
        let shape = RampShape { per_slew: 1.25, threshold_rise: 0.5, threshold_fall: 0.5, start: 10e-12 };
        let maker_ccsn = Ccsn { first: stage.clone(), last: None };
        let maker = Model::of(&maker_ccsn, "maker").unwrap();
        for output_rises in [false, true] {
            let (input, threshold) = shape.ramp(20e-12, !output_rises, 0.7).unwrap();
            let run = maker.drive(&input, 1.5e-15, Caps::output(0.0), 0.7).unwrap();
            let volts: Vec<f64> = if output_rises { vec![0.07, 0.35, 0.63] } else { vec![0.63, 0.35, 0.07] };
            let times = volts.iter().map(|v| run.output_crossing(*v, output_rises).unwrap() - threshold).collect();
            let vector = VoltageVector { slew: 20e-12, load: 2e-15, times, volts };
            if output_rises { stage.output_voltage_rise.push(vector) } else { stage.output_voltage_fall.push(vector) }
        }
        let ccsn = Ccsn { first: stage, last: None };
        let model = Model::of(&ccsn, "pinned").unwrap();
        let error = model.fit(&ccsn, &shape, 0.7, "pinned").unwrap_err().to_string();
        assert!(error.contains("an end of its range"), "{error}");
    }

    #[test]
    fn a_least_squares_answer_at_the_least_value_is_refused() {
        let below = |p: &[f64]| Ok(vec![(p[0] + 1e-15) * 1e3]);
        let found = numeric::least_squares(&below, &[2e-15], &[0.0], MOST_CAPACITANCE, SCALE, "below").unwrap();
        assert_eq!(found, vec![0.0]);
        assert!(pinned((found[0], 0), 0.0, "below").is_err());
    }
}
