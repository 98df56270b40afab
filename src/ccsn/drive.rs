//! A timing group's CCS noise model as a driver: its stages integrated from their tables.
//!
//! Each stage is a current source I(v_in, v_out) from its `dc_current`, a Miller capacitance from its input to
//! its output, and a capacitance to ground on its output, which on the last stage changes along the edge. A two-stage arc keeps its internal node as a state,
//! coupled to the output through the last stage's Miller capacitance, and both nodes are solved together by
//! the trapezoidal rule with Newton.

use anyhow::{Result, bail};

use super::{Ccsn, CcsnStage, DcCurrent};
use crate::net::measure::{Waveform, last_crossing};

/// Newton iterations allowed at one time step.
pub const NEWTON_LIMIT: usize = 60;
/// Newton has converged when a step moves every node by less than this.
pub const NEWTON_VOLTS: f64 = 1e-9;
/// Time steps allowed in one run, taken or refused. A step moves no node, the input included, by more than
/// the supply over STEPS_PER_SWING; one that moves a node twice that far is refused and taken again shorter.
pub const STEP_LIMIT: usize = 4_000_000;
pub const STEPS_PER_SWING: f64 = 400.0;
/// The step lies between these.
pub const LEAST_STEP: f64 = 0.002e-12;
pub const MOST_STEP: f64 = 2e-12;
/// A run ends this long after the output and any internal node have come within SETTLED of their final rails,
/// past the input's end.
pub const SETTLED: f64 = 0.005;
pub const AFTER_SETTLED: f64 = 20e-12;
/// Where the stage outputs are read, as shares of the supply: the vectors' points.
pub const LEVELS: [f64; 5] = [0.1, 0.3, 0.5, 0.7, 0.9];

/// One stage as the integration uses it.
#[derive(Debug, Clone)]
pub struct Stage<'a> {
    pub dc: DcCurrent<'a>,
    pub miller_rise: f64,
    pub miller_fall: f64,
    pub is_inverting: bool,
}

impl<'a> Stage<'a> {
    pub fn of(stage: &'a CcsnStage, name: String) -> Result<Stage<'a>> {
        for (what, value) in [("miller_cap_rise", stage.miller_cap_rise), ("miller_cap_fall", stage.miller_cap_fall)] {
            if !(value >= 0.0 && value.is_finite()) {
                bail!("{name}: {what} is {value:e} F");
            }
        }
        Ok(Stage { dc: DcCurrent::new(&stage.dc_current, format!("{name} dc_current")), miller_rise: stage.miller_cap_rise, miller_fall: stage.miller_cap_fall, is_inverting: stage.is_inverting })
    }

    pub fn miller(&self, output_rises: bool) -> f64 {
        if output_rises { self.miller_rise } else { self.miller_fall }
    }

    /// The stage's output edge for an edge of its input.
    pub fn output_rises(&self, input_rises: bool) -> bool {
        input_rises != self.is_inverting
    }

    /// The output voltage at which the stage drives no current with its input at `input`: the root of the
    /// current, which falls as the output rises, found by bisection over the table's output voltages.
    pub fn rest(&self, input: f64) -> Result<f64> {
        let index = &self.dc.table.index_2;
        let (mut low, mut high) = (index[0], index[index.len() - 1]);
        let (at_low, at_high) = (self.dc.current(input, low)?, self.dc.current(input, high)?);
        if !(at_low > 0.0 && at_high < 0.0) {
            bail!("{}: with the input at {input:.4} V the current does not change sign over the output voltages ({at_low:e} A to {at_high:e} A)", self.dc.name());
        }
        for _ in 0..80 {
            let middle = 0.5 * (low + high);
            if self.dc.current(input, middle)? > 0.0 {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }
}

/// A timing group's stages from its input pin to its output pin.
#[derive(Debug, Clone)]
pub struct Model<'a> {
    pub first: Stage<'a>,
    pub last: Option<Stage<'a>>,
}

/// The fitted capacitances of one output edge: the last stage's own output beside its Miller capacitance, and
/// for two stages the internal node's capacitance to ground and the pull of the output on it (`feedback`). The
/// last stage's Miller capacitance couples the internal node into the output; the cell's charges are not
/// reciprocal, so the output's pull back on the internal node is a figure of its own.
///
/// The output's own capacitance changes along its edge: `output` half way, and `output + output_change / 2` at
/// the end of the edge, straight in between and held past either rail. A stacked block's internal nodes join
/// the output or leave it as the edge goes, which a constant capacitance cannot follow.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Caps {
    pub internal: f64,
    pub feedback: f64,
    pub output: f64,
    pub output_change: f64,
}

impl Caps {
    /// A one-stage arc's output capacitance, the same along the edge.
    pub fn output(output: f64) -> Caps {
        Caps { internal: 0.0, feedback: 0.0, output, output_change: 0.0 }
    }

    /// The output's own capacitance at the start and at the end of its edge.
    pub fn output_ends(&self) -> (f64, f64) {
        (self.output - 0.5 * self.output_change, self.output + 0.5 * self.output_change)
    }

    /// The charge of the changing part of the output's capacitance at `volts` on an edge, and its
    /// derivative: zero at the edge's start, with the progress along the edge p = (v - v_start) / swing,
    /// change · swing · (p² - p) / 2 inside the edge and straight past its rails.
    pub fn changing_charge(&self, volts: f64, output_rises: bool, vdd: f64) -> (f64, f64) {
        let swing = if output_rises { vdd } else { -vdd };
        let start = if output_rises { 0.0 } else { vdd };
        let p = (volts - start) / swing;
        let (shape, slope) = if p < 0.0 {
            (-0.5 * p, -0.5)
        } else if p > 1.0 {
            (0.5 * (p - 1.0), 0.5)
        } else {
            (0.5 * (p * p - p), p - 0.5)
        };
        (self.output_change * swing * shape, self.output_change * slope)
    }
}

/// Node waveforms of one run, on the run's time steps.
#[derive(Debug, Clone, PartialEq)]
pub struct Run {
    pub times: Vec<f64>,
    pub output: Vec<f64>,
    /// The internal node of a two-stage arc.
    pub internal: Option<Vec<f64>>,
    pub steps: usize,
}

impl Run {
    pub fn output_crossing(&self, level: f64, rising: bool) -> Option<f64> {
        last_crossing(&self.times, &self.output, level, rising)
    }

    pub fn internal_crossing(&self, level: f64, rising: bool) -> Option<f64> {
        last_crossing(&self.times, self.internal.as_ref()?, level, rising)
    }
}

/// When the characterisation's input ramps leave their rail, and so the ramps of the vectors.
pub const RAMP_START: f64 = 10e-12;

/// The input edge of a vector: the shape of the library's ramps.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct RampShape {
    /// The ramp's 0–100 % time per second of table slew.
    pub per_slew: f64,
    /// Where the input's threshold lies, as a share of the swing, rising and falling.
    pub threshold_rise: f64,
    pub threshold_fall: f64,
    /// When the ramp leaves its rail.
    pub start: f64,
}

impl RampShape {
    /// The ramp of a table slew and the time it crosses its threshold.
    pub fn ramp(&self, slew: f64, rising: bool, vdd: f64) -> Result<(Waveform, f64)> {
        let length = slew * self.per_slew;
        let (from, to, share) = if rising { (0.0, vdd, self.threshold_rise) } else { (vdd, 0.0, 1.0 - self.threshold_fall) };
        Ok((Waveform::ramp(self.start, self.start + length, from, to)?, self.start + share * length))
    }
}

impl<'a> Model<'a> {
    /// The model of a timing group; `name` heads every error.
    pub fn of(ccsn: &'a Ccsn, name: &str) -> Result<Model<'a>> {
        let first = Stage::of(&ccsn.first, format!("{name} ccsn_first_stage"))?;
        let last = ccsn.last.as_ref().map(|stage| Stage::of(stage, format!("{name} ccsn_last_stage"))).transpose()?;
        Ok(Model { first, last })
    }

    pub fn output_stage(&self) -> &Stage<'a> {
        self.last.as_ref().unwrap_or(&self.first)
    }

    /// The output edge for an input edge.
    pub fn output_rises(&self, input_rises: bool) -> bool {
        let first = self.first.output_rises(input_rises);
        match &self.last {
            Some(last) => last.output_rises(first),
            None => first,
        }
    }

    /// The input edge that gives an output edge.
    pub fn input_rises(&self, output_rises: bool) -> bool {
        self.output_rises(true) == output_rises
    }

    /// The stages driven by `input` into a lumped `load`, from the input's first point until the output has
    /// settled at its final rail. Each step lands on the input's next corner where it would pass it.
    pub fn drive(&self, input: &Waveform, load: f64, caps: Caps, vdd: f64) -> Result<Run> {
        self.drive_until(input, load, caps, vdd, None)
    }

    /// As `drive`, but where `until` names a node (true for the internal one) and a level, the run ends once
    /// that node has crossed the level on its edge, which is all a fit reads.
    pub fn drive_until(&self, input: &Waveform, load: f64, caps: Caps, vdd: f64, until: Option<(bool, f64)>) -> Result<Run> {
        let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
        let output_rises = self.output_rises(input_rises);
        let internal_least = -self.first.miller(self.first.output_rises(input_rises));
        let (output_start, output_end) = caps.output_ends();
        let output_least = -self.output_stage().miller(output_rises);
        if !(load >= 0.0 && output_start >= output_least && output_end >= output_least && caps.internal >= internal_least && caps.feedback >= 0.0) {
            bail!("a run into {load:e} F with caps {caps:?}");
        }
        let target = if output_rises { vdd } else { 0.0 };
        let start = input.times[0];

        // Operating point at the first input level
        let v_in0 = input.volts[0];
        let (mut internal, mut output) = match &self.last {
            Some(last) => {
                let internal = self.first.rest(v_in0)?;
                (internal, last.rest(internal)?)
            }
            None => (0.0, self.first.rest(v_in0)?),
        };

        let mut run = Run { times: vec![start], output: vec![output], internal: self.last.as_ref().map(|_| vec![internal]), steps: 0 };
        let mut time = start;
        let mut v_in = v_in0;
        let mut settled_at: Option<f64> = None;
        let single = self.last.is_none();
        // Miller capacitances for the edges each stage's output takes
        let (miller_first, miller_last) = match &self.last {
            Some(last) => (self.first.miller(self.first.output_rises(input_rises)), last.miller(output_rises)),
            None => (self.first.miller(output_rises), 0.0),
        };
        let mut currents = self.currents(v_in, internal, output)?;
        // The nodes one step back, for the predictor that starts each Newton solve
        let mut before = (internal, output);
        let mut step = LEAST_STEP;
        let mut corner = 1;
        let move_most = vdd / STEPS_PER_SWING;
        let mut tries = 0;
        loop {
            tries += 1;
            if tries >= STEP_LIMIT {
                bail!("{}: no settled output after {STEP_LIMIT} steps (at {:.2} ps the output is {output:.4} V)", self.first.dc.name(), time * 1e12);
            }
            while corner < input.times.len() && input.times[corner] <= time {
                corner += 1;
            }
            let next = match input.times.get(corner) {
                Some(&at) if at < time + step => at,
                _ => time + step,
            };
            let taken = next - time;
            let v_next = input.at(next);
            let dv_in = v_next - v_in;
            let charge_before = caps.changing_charge(output, output_rises, vdd).0;
            let (new_internal, new_output) = if single {
                // (Cm + Co + CL) dVo + dQn = dt/2 (I0 + I1) + Cm dVin, Qn the changing part of Co's charge
                let c = miller_first + caps.output + load;
                let mut x = output + (output - before.1);
                let mut converged = false;
                for _ in 0..NEWTON_LIMIT {
                    let (i1, slope, _) = self.first.dc.evaluate(v_next, x)?;
                    let (charge, change) = caps.changing_charge(x, output_rises, vdd);
                    let g = c * (x - output) + charge - charge_before - 0.5 * taken * (currents.1 + i1) - miller_first * dv_in;
                    let dg = c + change - 0.5 * taken * slope;
                    let move_by = g / dg;
                    x -= move_by;
                    if move_by.abs() < NEWTON_VOLTS {
                        converged = true;
                        break;
                    }
                }
                if !converged {
                    bail!("{}: Newton did not converge within {NEWTON_LIMIT} iterations at {:.3} ps", self.first.dc.name(), next * 1e12);
                }
                (0.0, x)
            } else {
                let last = self.last.as_ref().expect("two stages");
                // [cn + cm1 + cf, -cf; -cm2, co + CL + cm2] dV = dt/2 (I0 + I1) + [cm1 dVin, 0]
                let a11 = caps.internal + miller_first + caps.feedback;
                let a12 = -caps.feedback;
                let a21 = -miller_last;
                let a22 = caps.output + load + miller_last;
                let (mut n, mut o) = (internal + (internal - before.0), output + (output - before.1));
                let mut converged = false;
                for _ in 0..NEWTON_LIMIT {
                    let (i_first, first_slope, _) = self.first.dc.evaluate(v_next, n)?;
                    let (i_last, last_slope, last_input_slope) = last.dc.evaluate(n, o)?;
                    let (charge, change) = caps.changing_charge(o, output_rises, vdd);
                    let g1 = a11 * (n - internal) + a12 * (o - output) - 0.5 * taken * (currents.0 + i_first) - miller_first * dv_in;
                    let g2 = a21 * (n - internal) + a22 * (o - output) + charge - charge_before - 0.5 * taken * (currents.1 + i_last);
                    let j11 = a11 - 0.5 * taken * first_slope;
                    let j12 = a12;
                    let j21 = a21 - 0.5 * taken * last_input_slope;
                    let j22 = a22 + change - 0.5 * taken * last_slope;
                    let det = j11 * j22 - j12 * j21;
                    if !(det.abs() > 0.0 && det.is_finite()) {
                        bail!("{}: a singular Newton step at {:.3} ps", self.first.dc.name(), next * 1e12);
                    }
                    let dn = (g1 * j22 - g2 * j12) / det;
                    let d_o = (j11 * g2 - j21 * g1) / det;
                    n -= dn;
                    o -= d_o;
                    if dn.abs().max(d_o.abs()) < NEWTON_VOLTS {
                        converged = true;
                        break;
                    }
                }
                if !converged {
                    bail!("{}: Newton did not converge within {NEWTON_LIMIT} iterations at {:.3} ps", self.first.dc.name(), next * 1e12);
                }
                (n, o)
            };
            let moved = (new_internal - internal).abs().max((new_output - output).abs()).max((v_next - v_in).abs());
            if moved > 2.0 * move_most && taken > LEAST_STEP {
                step = (taken * move_most / moved).max(LEAST_STEP);
                continue;
            }
            step = (taken * (move_most / moved.max(1e-12)).clamp(0.5, 1.5)).clamp(LEAST_STEP, MOST_STEP);
            before = (internal, output);
            time = next;
            v_in = v_next;
            internal = new_internal;
            output = new_output;
            currents = self.currents(v_in, internal, output)?;
            run.steps += 1;
            run.times.push(time);
            run.output.push(output);
            if let Some(nodes) = run.internal.as_mut() {
                nodes.push(internal);
            }
            if !(output.is_finite() && internal.is_finite()) {
                bail!("{}: the output is {output} V at {:.3} ps", self.first.dc.name(), time * 1e12);
            }
            // Both nodes must have settled: a last stage can reach its rail while the internal node still moves.
            let internal_near = match &self.last {
                Some(_) => {
                    let internal_target = if self.first.output_rises(input_rises) { vdd } else { 0.0 };
                    (internal - internal_target).abs() < SETTLED * vdd
                }
                None => true,
            };
            if let Some((at_internal, level)) = until {
                let (node, rises) = if at_internal { (internal, self.first.output_rises(input_rises)) } else { (output, output_rises) };
                if (rises && node >= level) || (!rises && node <= level) {
                    break;
                }
            }
            let near = (output - target).abs() < SETTLED * vdd && internal_near;
            match (near && time >= input.end(), settled_at) {
                (true, None) => settled_at = Some(time),
                (true, Some(at)) if time >= at + AFTER_SETTLED => break,
                (false, _) => settled_at = None,
                _ => {}
            }
        }
        Ok(run)
    }

    fn currents(&self, v_in: f64, internal: f64, output: f64) -> Result<(f64, f64)> {
        Ok(match &self.last {
            Some(last) => (self.first.dc.current(v_in, internal)?, last.dc.current(internal, output)?),
            None => (0.0, self.first.dc.current(v_in, output)?),
        })
    }
}

#[cfg(test)]
use super::StageType;
#[cfg(test)]
use crate::liberty::Table;

/// A linear inverter: I = G (VDD - V_in - V_out) on the whole table, so that it holds its output at
/// VDD - V_in, and with the input at a rail the output relaxes through 1/G.
#[cfg(test)]
pub(crate) fn linear(conductance: f64, vdd: f64) -> CcsnStage {
    let index: Vec<f64> = (0..=40).map(|k| -0.5 * vdd + k as f64 * vdd / 20.0).collect();
    let mut values = vec![];
    for vi in &index {
        for vo in &index {
            values.push(conductance * (vdd - vi - vo));
        }
    }
    CcsnStage {
        is_inverting: true,
        stage_type: StageType::Both,
        dc_current: Table::new(index.clone(), index, values).unwrap(),
        miller_cap_rise: 0.0,
        miller_cap_fall: 0.0,
        output_voltage_rise: vec![],
        output_voltage_fall: vec![],
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_step_into_a_linear_stage_is_rc() {
        // 10 kΩ into 10 fF: τ = 100 ps. The input steps from 0 to VDD in 0.1 ps, so the output falls from
        // VDD as e^(-t/τ) and crosses half way at τ ln 2 = 69.31 ps after the step.
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let input = Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap();
        let run = model.drive(&input, 10e-15, Caps::output(0.0), 0.7).unwrap();
        let half = run.output_crossing(0.35, false).unwrap() - 10.05e-12;
        assert!((half - 100e-12 * 2f64.ln()).abs() < 0.01e-12, "{}", half * 1e12);
        // The output capacitance adds to the load
        let run = model.drive(&input, 6e-15, Caps::output(4e-15), 0.7).unwrap();
        let half = run.output_crossing(0.35, false).unwrap() - 10.05e-12;
        assert!((half - 100e-12 * 2f64.ln()).abs() < 0.01e-12, "{}", half * 1e12);
    }

    #[test]
    fn miller_charge_kicks_the_output_the_way_of_the_input() {
        // With the input stepping up by VDD through Cm = 2 fF into Cm + CL = 12 fF, the output first jumps by
        // VDD Cm / (Cm + CL) = 0.1167 V above VDD, then relaxes through R (Cm + CL) = 120 ps.
        let mut stage = linear(1e-4, 0.7);
        stage.miller_cap_fall = 2e-15;
        let ccsn = Ccsn { first: stage, last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let input = Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap();
        let run = model.drive(&input, 10e-15, Caps::output(0.0), 0.7).unwrap();
        let peak = run.output.iter().cloned().fold(f64::MIN, f64::max);
        assert!((peak - (0.7 + 0.7 * 2.0 / 12.0)).abs() < 2e-3, "{peak}");
        // From 0.8167 V to 0.35 V along e^(-t/120 ps): 120 ps ln(0.8167 / 0.35) = 101.7 ps
        let half = run.output_crossing(0.35, false).unwrap() - 10.05e-12;
        let expected = 120e-12 * ((0.7 + 0.7 / 6.0) / 0.35_f64).ln();
        assert!((half - expected).abs() < 0.2e-12, "{} against {}", half * 1e12, expected * 1e12);
    }

    #[test]
    fn two_linear_stages_in_series() {
        // Two 10 kΩ stages, 5 fF on the internal node and 10 fF on the output, no Miller: the output of a
        // buffer after an input step is 1 - (τ2 e^(-t/τ2) - τ1 e^(-t/τ1)) / (τ2 - τ1) with τ1 = 50 ps, τ2 = 100 ps.
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: Some(linear(1e-4, 0.7)) };
        let model = Model::of(&ccsn, "buffer").unwrap();
        assert!(model.output_rises(true));
        let input = Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap();
        let run = model.drive(&input, 10e-15, Caps { internal: 5e-15, feedback: 0.0, output: 0.0, output_change: 0.0 }, 0.7).unwrap();
        let t = run.output_crossing(0.35, true).unwrap() - 10.05e-12;
        let (t1, t2) = (50e-12, 100e-12);
        let share = 1.0 - (t2 * (-t / t2).exp() - t1 * (-t / t1).exp()) / (t2 - t1);
        assert!((share - 0.5).abs() < 2e-4, "{share} at {} ps", t * 1e12);
        let internal_half = run.internal_crossing(0.35, false).unwrap() - 10.05e-12;
        assert!((internal_half - t1 * 2f64.ln()).abs() < 0.02e-12, "{}", internal_half * 1e12);
    }

    #[test]
    fn an_output_capacitance_that_falls_along_the_edge_is_integrated_as_charge() {
        // 10 kΩ into 6 fF of load, the stage's own 3 fF at the edge's start and 1 fF at its end. Falling after a
        // step, C(v) = 7 fF + 2 fF · v / VDD and C dv = -G v dt, so the output crosses half way at
        // (7 ln 2 + 1) fF / 0.1 mS = 58.52 ps. Rising, C(v) = 9 fF - 2 fF · v / VDD and C dv = G (VDD - v) dt give
        // (9 ln 2 - 2 (ln 2 - 1/2)) fF / 0.1 mS, the same.
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let caps = Caps { output: 2e-15, output_change: -2e-15, ..Caps::output(0.0) };
        let (start, end) = caps.output_ends();
        assert!((start - 3e-15).abs() < 1e-30 && (end - 1e-15).abs() < 1e-30);
        let expected = (7e-15 * 2f64.ln() + 1e-15) / 1e-4;
        let falling = model.drive(&Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap(), 6e-15, caps, 0.7).unwrap();
        let half = falling.output_crossing(0.35, false).unwrap() - 10.05e-12;
        assert!((half - expected).abs() < 0.02e-12, "{} against {}", half * 1e12, expected * 1e12);
        let rising = model.drive(&Waveform::ramp(10e-12, 10.1e-12, 0.7, 0.0).unwrap(), 6e-15, caps, 0.7).unwrap();
        let half = rising.output_crossing(0.35, true).unwrap() - 10.05e-12;
        let expected_rise = (9e-15 * 2f64.ln() - 2e-15 * (2f64.ln() - 0.5)) / 1e-4;
        assert!((half - expected_rise).abs() < 0.02e-12 && (expected_rise - expected).abs() < 1e-15, "{} against {}", half * 1e12, expected_rise * 1e12);
        // 2 fF along the whole edge crosses at 8 fF ln 2 / 0.1 mS = 55.45 ps, 3 ps sooner
        let constant = model.drive(&Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap(), 6e-15, Caps::output(2e-15), 0.7).unwrap();
        assert!(((constant.output_crossing(0.35, false).unwrap() - 10.05e-12) - 8e-15 * 2f64.ln() / 1e-4).abs() < 0.02e-12);
    }

    #[test]
    fn the_changing_charge_is_continuous_and_its_slope_is_its_capacitance() {
        let caps = Caps { output: 1e-15, output_change: 0.6e-15, ..Caps::output(0.0) };
        for rises in [true, false] {
            let start = if rises { 0.0 } else { 0.7 };
            assert_eq!(caps.changing_charge(start, rises, 0.7).0, 0.0);
            for volts in [-0.2, -1e-9, 0.0, 0.1, 0.35, 0.6, 0.7, 0.7 + 1e-9, 0.9] {
                let step = 1e-7;
                let slope = (caps.changing_charge(volts + step, rises, 0.7).0 - caps.changing_charge(volts - step, rises, 0.7).0) / (2.0 * step);
                let (_, change) = caps.changing_charge(volts, rises, 0.7);
                assert!((slope - change).abs() < 1e-21, "{rises} at {volts}: {slope:e} against {change:e}");
            }
            // Half of the change above the middle at the edge's end, half below at its start, held past them
            let end = if rises { 0.7 } else { 0.0 };
            assert!((caps.changing_charge(end, rises, 0.7).1 - 0.3e-15).abs() < 1e-24);
            assert!((caps.changing_charge(start, rises, 0.7).1 + 0.3e-15).abs() < 1e-24);
            let beyond = if rises { 1.0 } else { -0.3 };
            assert!((caps.changing_charge(beyond, rises, 0.7).1 - 0.3e-15).abs() < 1e-24);
        }
    }

    #[test]
    fn an_output_capacitance_whose_end_lies_just_below_the_miller_capacitance_is_refused() {
        let mut stage = linear(1e-4, 0.7);
        stage.miller_cap_fall = 1e-15;
        let ccsn = Ccsn { first: stage, last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let input = Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap();
        // Ends at -1 fF (start) and 0 (end): their sum with the 1 fF Miller capacitance is 0 at the start
        let at_limit = Caps { output: -0.5e-15, output_change: 1e-15, ..Caps::output(0.0) };
        assert!(model.drive(&input, 5e-15, at_limit, 0.7).is_ok());
        for caps in [Caps { output_change: 1.001e-15, ..at_limit }, Caps { output: 0.0, output_change: -2.002e-15, ..at_limit }] {
            assert!(model.drive(&input, 5e-15, caps, 0.7).unwrap_err().to_string().contains("caps"), "{caps:?}");
        }
    }
}
