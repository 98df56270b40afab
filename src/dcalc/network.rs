//! The CCS noise driver on the whole RC network.
//!
//! The arc's last stage is a current source I(v_in, v_out) at the driver node with its Miller capacitance to
//! the stage input and its fitted output capacitance; a two-stage arc keeps its internal node as one more
//! unknown. Every node of the net is integrated together by Gear's second-order method (a node of the net
//! with no capacitance stays stable under it). The linear part is factored once per step size and capacitance
//! set, and Newton runs on the source nodes alone.

use anyhow::{Context, Result, bail};
use crate::numeric::{PortNewton, newton_at_ports};
use nalgebra::{DMatrix, DVector};

use crate::ccsn::{Caps, Model, RampShape};

use crate::net::measure::Waveform;
use super::{PinFigures, Thresholds};
use crate::net::RcNetwork;
use super::reduced::{Levels, Solved, Transient};

/// Steps of one transition: the input's edge and the tail after it share them by length, each at least
/// SEGMENT_LEAST.
pub const NETWORK_STEPS: usize = 8000;
pub const SEGMENT_LEAST: usize = 1000;
/// The tail's steps grow from block to block of this many.
pub const TAIL_BLOCK: usize = 250;
/// The tail runs this many of the slowest time constants past the input's edge.
pub const SETTLE: f64 = 12.0;
/// Where the tail ends short of settled, it runs again as long, at most this many more times.
pub const EXTENSIONS: usize = 8;
/// Newton at one step: iterations allowed, the move that ends it, and the largest move one iteration takes.
pub const NEWTON_LIMIT: usize = 60;
pub const NEWTON_VOLTS: f64 = 1e-9;
pub const NEWTON_MOST: f64 = 0.25;
/// Every watched node ends within this share of the supply from its final rail.
pub const SETTLED: f64 = 0.005;

/// The counts a run keeps to: steps of the first window and Newton iterations at one step.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Counts {
    pub steps: usize,
    pub newton: usize,
}

impl Counts {
    pub const CALCULATOR: Counts = Counts { steps: NETWORK_STEPS, newton: NEWTON_LIMIT };

    /// The calculator's Newton limit over `steps`.
    pub fn steps(steps: usize) -> Counts {
        Counts { steps, ..Counts::CALCULATOR }
    }
}

/// A receiver pin whose capacitance steps by `step` (F) once its node passes `level` (V) on the output's edge:
/// the receiver model's first capacitance before its input threshold and the second after it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Switch {
    pub node: usize,
    pub level: f64,
    pub step: f64,
}

/// Node voltages of one run on its time steps.
#[derive(Debug, Clone, PartialEq)]
pub struct NetworkRun {
    pub times: Vec<f64>,
    /// The driver node first, then each receiver's node in the network's order, V.
    pub watched: Vec<Vec<f64>>,
    pub internal: Option<Vec<f64>>,
    /// Charge the driver has put on the net's capacitances, C.
    pub charge: Vec<f64>,
    pub steps: usize,
    pub newton: usize,
}

/// The first and last times of the input's edge: where it leaves its first level and reaches its last.
pub(super) fn edge_span(input: &Waveform) -> (f64, f64) {
    let (first, last) = (input.volts[0], input.volts[input.volts.len() - 1]);
    let tiny = 1e-12 * (last - first).abs().max(1e-12);
    let leave = input.volts.iter().position(|v| (v - first).abs() > tiny).map_or(0, |k| k.saturating_sub(1));
    let arrive = input.volts.iter().position(|v| (v - last).abs() <= tiny).unwrap_or(input.volts.len() - 1);
    (input.times[leave], input.times[arrive.max(leave + 1).min(input.times.len() - 1)])
}

/// The tail's steps in blocks of TAIL_BLOCK, growing by one factor from block to block: from `first` (the input
/// edge's step) so that the fast start of a driver pin behind a small capacitance is resolved, to long steps
/// at the end where the net settles. Where `first` steps would already span the tail, they are all equal.
fn tail_blocks(first: f64, tail: f64, steps: usize) -> Vec<(f64, usize)> {
    let blocks = steps.div_ceil(TAIL_BLOCK).max(1);
    let count = |b: usize| if b + 1 == blocks { steps - (blocks - 1) * (steps / blocks) } else { steps / blocks };
    let spanned = |growth: f64| (0..blocks).map(|b| first * growth.powi(b as i32) * count(b) as f64).sum::<f64>();
    if blocks == 1 || spanned(1.0) >= tail {
        return vec![(tail / steps as f64, steps)];
    }
    let (mut low, mut high) = (1.0, 2.0);
    while spanned(high) < tail {
        high *= 2.0;
    }
    for _ in 0..100 {
        let middle = 0.5 * (low + high);
        if spanned(middle) < tail { low = middle } else { high = middle }
    }
    let scale = tail / spanned(high);
    (0..blocks).map(|b| (first * high.powi(b as i32) * scale, count(b))).collect()
}

/// The chord resistance of a stage at half the supply with its input at `input`, Ω.
pub(super) fn chord(stage: &crate::ccsn::Stage, input: f64, vdd: f64) -> Result<f64> {
    let current = stage.dc.current(input, 0.5 * vdd)?.abs();
    if !(current > 0.0 && current.is_finite()) {
        bail!("{}: no current at half the supply with the input at {input:.4} V", stage.dc.name());
    }
    Ok(0.5 * vdd / current)
}

/// A window's start, its segments of equal steps and the steps of a longer tail.
type Window = (f64, Vec<(f64, usize)>, usize);

/// The first window's segments of equal steps: the input's edge, then the tail's growing blocks over SETTLE of
/// the slowest time constants. Returns the start, the segments, and the steps of a longer tail.
fn window(model: &Model, caps: Caps, input: &Waveform, network: &RcNetwork, vdd: f64, steps: usize, name: &str) -> Result<Window> {
    let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
    let output_rises = model.output_rises(input_rises);
    let internal_rises = model.first.output_rises(input_rises);
    let two = model.last.is_some();
    let (miller_first, miller_last) = match &model.last {
        Some(last) => (model.first.miller(internal_rises), last.miller(output_rises)),
        None => (model.first.miller(output_rises), 0.0),
    };
    let v_in1 = input.volts[input.volts.len() - 1];
    let final_internal = if internal_rises { vdd } else { 0.0 };
    let drive_r = chord(model.output_stage(), if two { final_internal } else { v_in1 }, vdd)?;
    let mut slowest = drive_r * (network.total_capacitance() + caps.output + miller_first.max(miller_last))
        + network.receivers().iter().map(|receiver| network.elmore(receiver.node)).fold(0.0, f64::max);
    if two {
        slowest += chord(&model.first, v_in1, vdd)? * (caps.internal + miller_first + caps.feedback);
    }
    let (leave, arrive) = edge_span(input);
    let tail = SETTLE * slowest;
    let span = arrive - leave + tail;
    let edge_steps = ((steps as f64 * (arrive - leave) / span).round() as usize).max(SEGMENT_LEAST);
    let tail_steps = steps.saturating_sub(edge_steps).max(SEGMENT_LEAST);
    let edge_h = (arrive - leave) / edge_steps as f64;
    if !(edge_h > 0.0 && tail > 0.0 && edge_h.is_finite() && tail.is_finite()) {
        bail!("net {name}: a window of {:e} s of input edge and {tail:e} s of tail", arrive - leave);
    }
    let mut plan = vec![(edge_h, edge_steps)];
    plan.extend(tail_blocks(edge_h, tail, tail_steps));
    Ok((leave, plan, tail_steps))
}

/// The nodal conductance matrix of a network's resistors, in a square of `size` (at least its nodes), whose
/// rows past the network's nodes stay empty for the driver's own.
pub(crate) fn nodal(network: &RcNetwork, size: usize) -> DMatrix<f64> {
    let mut conductance = DMatrix::<f64>::zeros(size, size);
    for resistor in network.resistors() {
        let g = 1.0 / resistor.value;
        conductance[(resistor.a, resistor.a)] += g;
        conductance[(resistor.b, resistor.b)] += g;
        conductance[(resistor.a, resistor.b)] -= g;
        conductance[(resistor.b, resistor.a)] -= g;
    }
    conductance
}

/// The times of the fixed step's first window, as `drive` takes them.
pub fn window_times(model: &Model, caps: Caps, input: &Waveform, network: &RcNetwork, vdd: f64, counts: Counts, name: &str) -> Result<Vec<f64>> {
    let (leave, plan, _) = window(model, caps, input, network, vdd, counts.steps, name)?;
    let mut times = vec![leave];
    for (h, count) in plan {
        let from = times[times.len() - 1];
        for j in 1..=count {
            times.push(if j == count { from + h * count as f64 } else { from + h * j as f64 });
        }
    }
    Ok(times)
}

/// The stages of `model` driven by `input` into `network` at its driver node, from the input's edge until every
/// watched node has settled at its final rail.
#[allow(clippy::too_many_arguments)]
pub fn drive(model: &Model, caps: Caps, input: &Waveform, network: &RcNetwork, switches: &[Switch], vdd: f64, counts: Counts, name: &str) -> Result<NetworkRun> {
    let steps = counts.steps;
    let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
    let output_rises = model.output_rises(input_rises);
    let internal_rises = model.first.output_rises(input_rises);
    let n = network.nodes().len();
    let d = network.driver();
    let two = model.last.is_some();
    let m = n + usize::from(two);
    let k_int = n;
    let (miller_first, miller_last) = match &model.last {
        Some(last) => (model.first.miller(internal_rises), last.miller(output_rises)),
        None => (model.first.miller(output_rises), 0.0),
    };
    let (output_start, output_end) = caps.output_ends();
    let output_least = -model.output_stage().miller(output_rises);
    if !(output_start >= output_least && output_end >= output_least && (!two || caps.internal >= -miller_first)) {
        bail!("net {name}: the driver's capacitances {caps:?} lie below their Miller capacitances");
    }

    // Conductances, and the capacitances that do not switch
    let conductance = nodal(network, m);
    let mut net_caps: Vec<f64> = network.capacitance().to_vec();
    let mut coupling = DVector::<f64>::zeros(m);
    let mut cell = DMatrix::<f64>::zeros(m, m);
    if two {
        cell[(k_int, k_int)] = caps.internal + miller_first + caps.feedback;
        cell[(k_int, d)] = -caps.feedback;
        cell[(d, k_int)] = -miller_last;
        cell[(d, d)] = miller_last + caps.output;
        coupling[k_int] = miller_first;
    } else {
        cell[(d, d)] = miller_first + caps.output;
        coupling[d] = miller_first;
    }
    let capacitance = |net_caps: &[f64]| {
        let mut c = cell.clone();
        for (i, value) in net_caps.iter().enumerate() {
            c[(i, i)] += value;
        }
        c
    };

    // The operating point at the first input level: the whole net at the driver's resting output
    let v_in0 = input.volts[0];
    let (internal0, output0) = match &model.last {
        Some(last) => {
            let internal = model.first.rest(v_in0)?;
            (internal, last.rest(internal)?)
        }
        None => (0.0, model.first.rest(v_in0)?),
    };
    let mut x = DVector::<f64>::from_element(m, output0);
    if two {
        x[k_int] = internal0;
    }

    // The window: the input's edge, then SETTLE of the slowest time constants
    let (leave, mut plan, tail_steps) = window(model, caps, input, network, vdd, steps, name)?;
    let final_internal = if internal_rises { vdd } else { 0.0 };

    let mut watch = vec![d];
    watch.extend(network.receivers().iter().map(|receiver| receiver.node));
    let mut run = NetworkRun {
        times: vec![leave],
        watched: watch.iter().map(|node| vec![x[*node]]).collect(),
        internal: two.then(|| vec![x[k_int]]),
        charge: vec![0.0],
        steps: 0,
        newton: 0,
    };
    let sources: Vec<usize> = if two { vec![k_int, d] } else { vec![d] };
    let target = if output_rises { vdd } else { 0.0 };
    let mut switched = vec![false; switches.len()];
    let mut before = x.clone();
    let mut v_in_before = (v_in0, v_in0);
    let mut h_before = 0.0;
    type Factored = (nalgebra::LU<f64, nalgebra::Dyn, nalgebra::Dyn>, DMatrix<f64>, DMatrix<f64>, f64, f64);
    let mut factor: Option<Factored> = None;
    let mut c_now = capacitance(&net_caps);
    let mut charge = 0.0;
    // Segments of equal steps: the input's edge, the tail's blocks, then longer tails until every watched node
    // has settled
    let mut extensions = 0;
    let mut planned = 0;
    loop {
        let from = run.times[run.times.len() - 1];
        let (h, count) = plan[planned];
        planned += 1;
        for j in 1..=count {
            let next = if j == count { from + h * count as f64 } else { from + h * j as f64 };
            let time = run.times[run.times.len() - 1];
            let step = next - time;
            // Gear's second order on the step before, Euler on the first
            let (a0, a1, a2) = if run.steps == 0 {
                (1.0, -1.0, 0.0)
            } else {
                let w = step / h_before;
                ((1.0 + 2.0 * w) / (1.0 + w), -(1.0 + w), w * w / (1.0 + w))
            };
            if factor.as_ref().is_none_or(|kept| (kept.3 - step).abs() > 1e-9 * step || (kept.4 - a0).abs() > 1e-9) {
                let lu = (&c_now * (a0 / step) + &conductance).lu();
                let mut z = DMatrix::<f64>::zeros(m, sources.len());
                for (column, node) in sources.iter().enumerate() {
                    let mut unit = DVector::<f64>::zeros(m);
                    unit[*node] = 1.0;
                    let solved = lu.solve(&unit).with_context(|| format!("net {name}: a singular network matrix at {:.3} ps", next * 1e12))?;
                    z.set_column(column, &solved);
                }
                let z_sources = DMatrix::from_fn(sources.len(), sources.len(), |i, j| z[(sources[i], j)]);
                factor = Some((lu, z, z_sources, step, a0));
            }
            let (lu, z, z_sources, ..) = factor.as_ref().expect("factored");
            let v_in = input.at(next);
            let dv_in = (a0 * v_in + a1 * v_in_before.0 + a2 * v_in_before.1) / step;
            let history = -(&c_now * (&x * a1 + &before * a2)) / step + &coupling * dv_in;
            let base = lu.solve(&history).with_context(|| format!("net {name}: a singular network matrix at {:.3} ps", next * 1e12))?;

            // Newton on the source nodes: y = base + Z F(y). The changing part of the output's own capacitance
            // is no part of the matrix: its charge's current joins the stage's current at the driver node.
            let held = a1 * caps.changing_charge(x[d], output_rises, vdd).0 + a2 * caps.changing_charge(before[d], output_rises, vdd).0;
            let sources_at = |y: &[f64]| -> Result<(DVector<f64>, DMatrix<f64>)> {
                let (mut f, mut jacobian) = currents(model, v_in, y)?;
                let last = sources.len() - 1;
                let (charge, change) = caps.changing_charge(y[last], output_rises, vdd);
                f[last] -= (a0 * charge + held) / step;
                jacobian[(last, last)] -= a0 * change / step;
                Ok((f, jacobian))
            };
            let mut y: Vec<f64> = sources.iter().map(|node| if run.steps == 0 { x[*node] } else { x[*node] + (x[*node] - before[*node]) * step / h_before }).collect();
            let at_ports = DVector::from_fn(sources.len(), |i, _| base[sources[i]]);
            match newton_at_ports(&mut y, &at_ports, z_sources, counts.newton, NEWTON_MOST * vdd, NEWTON_VOLTS, &mut |y| sources_at(y))? {
                PortNewton::Converged(taken) => run.newton += taken,
                PortNewton::Singular(_) => bail!("net {name}: a singular Newton step at {:.3} ps", next * 1e12),
                PortNewton::Unconverged(_) => bail!("net {name}: Newton at the driver did not converge within {} iterations at {:.3} ps", counts.newton, next * 1e12),
            }
            let solved = base + z * sources_at(&y)?.0;
            if solved.iter().any(|value| !value.is_finite()) {
                bail!("net {name}: a node voltage is no number at {:.3} ps", next * 1e12);
            }
            for i in 0..n {
                charge += net_caps[i] * (solved[i] - x[i]);
            }
            before = std::mem::replace(&mut x, solved);
            v_in_before = (v_in, v_in_before.0);
            h_before = step;
            run.steps += 1;
            run.times.push(next);
            for (row, node) in watch.iter().enumerate() {
                run.watched[row].push(x[*node]);
            }
            if let Some(nodes) = run.internal.as_mut() {
                nodes.push(x[k_int]);
            }
            run.charge.push(charge);

            // Receivers past their threshold take their second capacitance
            for (index, switch) in switches.iter().enumerate() {
                let past = if output_rises { x[switch.node] >= switch.level } else { x[switch.node] <= switch.level };
                if !switched[index] && past {
                    switched[index] = true;
                    net_caps[switch.node] += switch.step;
                    if !(net_caps[switch.node] >= 0.0) {
                        bail!("net {name}: a receiver's capacitance falls below zero at its threshold");
                    }
                    c_now = capacitance(&net_caps);
                    factor = None;
                }
            }
        }
        if planned < plan.len() {
            continue;
        }
        let end = run.times[run.times.len() - 1];
        let settled = watch.iter().all(|node| (x[*node] - target).abs() < SETTLED * vdd) && (!two || (x[k_int] - final_internal).abs() < SETTLED * vdd);
        if settled {
            break;
        }
        extensions += 1;
        if extensions > EXTENSIONS {
            bail!("net {name}: the driver node is at {:.4} V and not settled after {} steps, at {:.2} ps", x[d], run.steps, end * 1e12);
        }
        plan.push((h, tail_steps));
    }
    Ok(run)
}

/// The source currents into the internal node (two stages) and the driver node, with their Jacobian over
/// those nodes' voltages.
pub(super) fn currents(model: &Model, v_in: f64, y: &[f64]) -> Result<(DVector<f64>, DMatrix<f64>)> {
    Ok(match &model.last {
        Some(last) => {
            let (i_first, first_slope, _) = model.first.dc.evaluate(v_in, y[0])?;
            let (i_last, last_slope, last_input_slope) = last.dc.evaluate(y[0], y[1])?;
            (DVector::from_vec(vec![i_first, i_last]), DMatrix::from_row_slice(2, 2, &[first_slope, 0.0, last_input_slope, last_slope]))
        }
        None => {
            let (i, slope, _) = model.first.dc.evaluate(v_in, y[0])?;
            (DVector::from_vec(vec![i]), DMatrix::from_element(1, 1, slope))
        }
    })
}

/// The figures of a stage driven by the arc's CCS noise model, before the receivers' own capacitances.
#[derive(Debug, Clone, PartialEq)]
pub struct Driven {
    pub cell_delay: f64,
    pub driver_slew: f64,
    pub pins: Vec<PinFigures>,
    /// The charge on the net by the driver pin's threshold over the voltage it has moved, F.
    pub ceff: f64,
    pub steps: usize,
    pub newton: usize,
    pub solved: Solved,
}

/// The stage of a ramp of Liberty slew `slew` at the arc's input, for the output edge `output_rises`. Times
/// are from the input's threshold crossing; `th` holds the levels as progress along the output's edge.
#[allow(clippy::too_many_arguments)]
pub fn stage(model: &Model, caps: Caps, shape: &RampShape, slew: f64, output_rises: bool, network: &RcNetwork, switches: &[Switch], th: &Thresholds, vdd: f64, counts: Counts, name: &str) -> Result<Driven> {
    let input_rises = model.input_rises(output_rises);
    let (input, threshold) = shape.ramp(slew, input_rises, vdd)?;
    stage_on(model, caps, &input, threshold, output_rises, network, switches, th, vdd, counts, name)
}

/// The stage of any input waveform in volts that crosses the arc's input threshold at `threshold` (s), on the
/// whole network at the fixed step.
#[allow(clippy::too_many_arguments)]
pub fn stage_on(model: &Model, caps: Caps, input: &Waveform, threshold: f64, output_rises: bool, network: &RcNetwork, switches: &[Switch], th: &Thresholds, vdd: f64, counts: Counts, name: &str) -> Result<Driven> {
    stage_by(model, caps, input, threshold, output_rises, network, switches, th, vdd, Transient::Whole(counts), name)
}

/// The same on the transient chosen.
#[allow(clippy::too_many_arguments)]
pub fn stage_by(model: &Model, caps: Caps, input: &Waveform, threshold: f64, output_rises: bool, network: &RcNetwork, switches: &[Switch], th: &Thresholds, vdd: f64, transient: Transient, name: &str) -> Result<Driven> {
    let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
    if model.output_rises(input_rises) != output_rises {
        bail!("net {name}: an input that {} cannot make the {} output edge", if input_rises { "rises" } else { "falls" }, if output_rises { "rising" } else { "falling" });
    }
    let volts = |progress: f64| if output_rises { progress * vdd } else { (1.0 - progress) * vdd };
    let (run, solved) = match transient {
        Transient::Whole(counts) => (drive(model, caps, input, network, switches, vdd, counts, name)?, Solved::Exact),
        Transient::Reduced => {
            let levels = Levels { origin: threshold, output: volts(th.output), input: volts(th.input), lower: volts(th.lower), upper: volts(th.upper) };
            super::reduced::drive(model, caps, input, network, switches, vdd, &levels, super::reduced::STEP_LIMIT, name)?
        }
    };
    let progress = |volts: &[f64]| -> Vec<f64> { volts.iter().map(|v| if output_rises { v / vdd } else { 1.0 - v / vdd }).collect() };
    let read = |volts: &[f64], level: f64, what: &str| crate::net::crossing(&run.times, volts, level, true).with_context(|| format!("net {name}: {what} never crosses {level}"));
    let driver = progress(&run.watched[0]);
    let at_threshold = read(&driver, th.output, "the driver pin")?;
    let driver_slew = (read(&driver, th.upper, "the driver pin")? - read(&driver, th.lower, "the driver pin")?) / th.derate;

    // Ceff: the charge at the driver's threshold crossing over the voltage moved by then
    let k = run.times.partition_point(|t| *t < at_threshold).clamp(1, run.times.len() - 1);
    let share = (at_threshold - run.times[k - 1]) / (run.times[k] - run.times[k - 1]);
    let charge = run.charge[k - 1] + share * (run.charge[k] - run.charge[k - 1]);
    let moved = (driver[k - 1] + share * (driver[k] - driver[k - 1]) - driver[0]) * vdd;
    let ceff = (charge / moved).abs();

    // The equivalent ramp is a least-squares fit over the samples, so that it depends on their spacing: the
    // reduced run's waveform is read at the fixed step's times to give what `--exact` gives
    let sampled = match transient {
        Transient::Whole(_) => None,
        Transient::Reduced => Some(window_times(model, caps, input, network, vdd, Counts::CALCULATOR, name)?),
    };
    let mut pins = vec![];
    for (index, receiver) in network.receivers().iter().enumerate() {
        let (pin, volts) = (&receiver.pin, progress(&run.watched[index + 1]));
        let mid = read(&volts, th.input, pin)?;
        let (lower, upper) = (read(&volts, th.lower, pin)?, read(&volts, th.upper, pin)?);
        let ramp = match &sampled {
            None => super::equivalent_ramp(&run.times, &volts, mid, th.input, lower, upper),
            Some(times) => super::equivalent_ramp(times, &super::reduced::resample(&run.times, &volts, times), mid, th.input, lower, upper),
        }
        .with_context(|| format!("net {name}: {pin}"))?;
        let wave = Waveform::new(run.times.iter().map(|t| t - threshold).collect(), volts.clone()).with_context(|| format!("net {name}: {pin}"))?;
        pins.push(PinFigures { pin: pin.clone(), stage_delay: mid - threshold, slew: (upper - lower) / th.derate, ramp_slew: ramp * (th.upper - th.lower) / th.derate, first: f64::NAN, second: f64::NAN, wave });
    }
    Ok(Driven { cell_delay: at_threshold - threshold, driver_slew, pins, ceff, steps: run.steps, newton: run.newton, solved })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ccsn::linear;
    use crate::ccsn::Ccsn;
    use crate::spef::{Cap, Conn, Net, Res};

    /// A driver pin `d:Y` with `near` F, and where `far` is given, a resistor to `r:A` with the rest.
    fn net(near: f64, far: Option<(f64, f64)>) -> RcNetwork {
        let mut caps = vec![Cap { node: "d:Y".into(), to: None, value: near }];
        let mut res = vec![];
        let mut merged = vec![];
        match far {
            Some((resistance, capacitance)) => {
                caps.push(Cap { node: "r:A".into(), to: None, value: capacitance });
                res.push(Res { a: "d:Y".into(), b: "r:A".into(), value: resistance });
            }
            None => merged.push(("r:A".into(), "d:Y".into())),
        }
        let net = Net {
            name: "n".into(),
            total: caps.iter().map(|cap| cap.value).sum(),
            conns: vec![Conn { port: false, pin: "d:Y".into(), direction: 'O' }, Conn { port: false, pin: "r:A".into(), direction: 'I' }],
            caps,
            res,
            merged,
        };
        RcNetwork::from_spef(&net, &[]).unwrap()
    }

    fn step_input() -> Waveform {
        Waveform::ramp(10e-12, 10.1e-12, 0.0, 0.7).unwrap()
    }

    #[test]
    fn a_linear_stage_into_one_capacitor_crosses_half_at_rc_ln2_as_the_lumped_drive_does() {
        // 10 kΩ into 10 fF: the output falls from VDD and crosses half way at 69.31 ps after the step
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let run = drive(&model, Caps::output(0.0), &step_input(), &net(10e-15, None), &[], 0.7, Counts::CALCULATOR, "n").unwrap();
        let half = crate::net::measure::last_crossing(&run.times, &run.watched[0], 0.35, false).unwrap() - 10.05e-12;
        assert!((half - 100e-12 * 2f64.ln()).abs() < 0.01e-12, "{}", half * 1e12);
        let lumped = model.drive(&step_input(), 10e-15, Caps::output(0.0), 0.7).unwrap().output_crossing(0.35, false).unwrap() - 10.05e-12;
        assert!((half - lumped).abs() < 0.01e-12);
        assert!(run.steps >= NETWORK_STEPS && run.newton >= run.steps);
    }

    #[test]
    fn a_linear_stage_through_a_resistor_meets_the_two_pole_response() {
        // The stage's 10 kΩ to the rail, 2 fF at the pin, 5 kΩ to 8 fF. After the step the far node follows
        // 1 − Σ k e^(−λt), with λ the eigenvalues of C⁻¹G.
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let (g1, g2, c1, c2) = (1e-4, 2e-4, 2e-15, 8e-15);
        let run = drive(&model, Caps::output(0.0), &step_input(), &net(c1, Some((1.0 / g2, c2))), &[], 0.7, Counts::CALCULATOR, "n").unwrap();
        let found = crate::net::measure::last_crossing(&run.times, &run.watched[1], 0.35, false).unwrap() - 10.05e-12;

        let a = nalgebra::Matrix2::new((g1 + g2) / c1, -g2 / c1, -g2 / c2, g2 / c2);
        let eigen = a.complex_eigenvalues().map(|value| value.re);
        let (l1, l2) = (eigen[0], eigen[1]);
        // Far node from 0: x2(t) = 1 − (l2 e^(−l1 t) − l1 e^(−l2 t)) / (l2 − l1), since x2 and x2' start at 0
        let share = |t: f64| 1.0 - (l2 * (-l1 * t).exp() - l1 * (-l2 * t).exp()) / (l2 - l1);
        let (mut low, mut high) = (0.0, 1e-9);
        for _ in 0..100 {
            let middle = 0.5 * (low + high);
            if share(middle) < 0.5 { low = middle } else { high = middle }
        }
        assert!((found - low).abs() < 0.02e-12, "{} ps against {} ps", found * 1e12, low * 1e12);
    }

    #[test]
    fn two_linear_stages_into_one_capacitor_follow_the_lumped_drive() {
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: Some(linear(1e-4, 0.7)) };
        let model = Model::of(&ccsn, "buffer").unwrap();
        let caps = Caps { internal: 5e-15, feedback: 0.5e-15, output: 1e-15, output_change: 0.0 };
        let run = drive(&model, caps, &step_input(), &net(9e-15, None), &[], 0.7, Counts::CALCULATOR, "n").unwrap();
        let lumped = model.drive(&step_input(), 9e-15, caps, 0.7).unwrap();
        for level in [0.07, 0.35, 0.63] {
            let ours = crate::net::measure::last_crossing(&run.times, &run.watched[0], level, true).unwrap();
            let theirs = lumped.output_crossing(level, true).unwrap();
            assert!((ours - theirs).abs() < 0.02e-12, "{level}: {} against {}", ours * 1e12, theirs * 1e12);
        }
    }

    #[test]
    fn an_output_capacitance_that_changes_along_the_edge_meets_the_lumped_drive_and_the_hand_figure() {
        // One stage with 3 fF of its own at the edge's start and 1 fF at its end, and two stages with the output's
        // own falling from 1.5 fF to 0.5 fF: on one capacitor, the network meets the lumped drive. One stage
        // crosses half way at (7 ln 2 + 1) fF / 0.1 mS with 6 fF of load (ccsn::drive's test of the same).
        let single = Ccsn { first: linear(1e-4, 0.7), last: None };
        let buffer = Ccsn { first: linear(1e-4, 0.7), last: Some(linear(1e-4, 0.7)) };
        let cases = [
            (&single, Caps { output: 2e-15, output_change: -2e-15, ..Caps::output(0.0) }, false),
            (&buffer, Caps { internal: 5e-15, feedback: 0.5e-15, output: 1e-15, output_change: -1e-15 }, true),
        ];
        for (ccsn, caps, rising) in cases {
            let model = Model::of(ccsn, "changing").unwrap();
            let run = drive(&model, caps, &step_input(), &net(6e-15, None), &[], 0.7, Counts::CALCULATOR, "n").unwrap();
            let lumped = model.drive(&step_input(), 6e-15, caps, 0.7).unwrap();
            for level in [0.07, 0.35, 0.63] {
                let ours = crate::net::measure::last_crossing(&run.times, &run.watched[0], level, rising).unwrap();
                let theirs = lumped.output_crossing(level, rising).unwrap();
                assert!((ours - theirs).abs() < 0.02e-12, "{level}: {} against {}", ours * 1e12, theirs * 1e12);
            }
        }
        let model = Model::of(&single, "changing").unwrap();
        let run = drive(&model, cases[0].1, &step_input(), &net(6e-15, None), &[], 0.7, Counts::CALCULATOR, "n").unwrap();
        let half = crate::net::measure::last_crossing(&run.times, &run.watched[0], 0.35, false).unwrap() - 10.05e-12;
        assert!((half - (7e-15 * 2f64.ln() + 1e-15) / 1e-4).abs() < 0.02e-12, "{}", half * 1e12);
        // An end of the output's own capacitance below its Miller capacitance's negative is refused
        let below = Caps { output: -0.5e-15, output_change: 1.001e-15, ..Caps::output(0.0) };
        assert!(drive(&model, below, &step_input(), &net(6e-15, None), &[], 0.7, Counts::CALCULATOR, "line5").unwrap_err().to_string().contains("line5"));
    }

    #[test]
    fn a_receiver_that_steps_its_capacitance_at_half_swing_slows_the_rest_of_the_edge() {
        // 10 kΩ into 10 fF to half swing, then 16 fF: the upper crossing (0.07 V on the falling edge) comes
        // 10 kΩ · 16 fF · ln 5 after the half crossing, less at most the step on which the switch was seen
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = net(10e-15, None);
        let switch = Switch { node: network.driver(), level: 0.35, step: 6e-15 };
        let run = drive(&model, Caps::output(0.0), &step_input(), &network, &[switch], 0.7, Counts::CALCULATOR, "n").unwrap();
        let cross = |level: f64| crate::net::measure::last_crossing(&run.times, &run.watched[0], level, false).unwrap();
        let tail = cross(0.07) - cross(0.35);
        let longest = run.times.windows(2).map(|pair| pair[1] - pair[0]).fold(0.0, f64::max);
        let hand = 1e4 * 16e-15 * 5f64.ln();
        assert!(tail <= hand + 0.01e-12 && tail >= hand - longest, "{} ps against {} ps", tail * 1e12, hand * 1e12);
    }

    #[test]
    fn the_charge_on_a_lumped_load_gives_back_its_capacitance() {
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let shape = RampShape { per_slew: 1.25, threshold_rise: 0.5, threshold_fall: 0.5, start: 10e-12 };
        let th = Thresholds { output: 0.5, input: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
        let driven = stage(&model, Caps::output(0.0), &shape, 20e-12, false, &net(7e-15, None), &[], &th, 0.7, Counts::CALCULATOR, "n").unwrap();
        assert!((driven.ceff - 7e-15).abs() < 1e-6 * 7e-15, "{:e}", driven.ceff);
    }

    #[test]
    fn the_tail_blocks_grow_and_span_the_tail_in_the_steps_given() {
        let blocks = tail_blocks(0.01e-12, 3e-9, 7001);
        assert_eq!(blocks.iter().map(|(_, count)| count).sum::<usize>(), 7001);
        let spanned: f64 = blocks.iter().map(|(h, count)| h * *count as f64).sum();
        assert!((spanned - 3e-9).abs() < 1e-9 * 3e-9);
        assert!(blocks.windows(2).all(|pair| pair[1].0 > pair[0].0) && blocks[0].0 < 0.011e-12);
        // Steps of the first size that already span the tail stay equal, as do the steps of one block
        assert_eq!(tail_blocks(1e-12, 100e-12, 500), vec![(0.2e-12, 500)]);
        assert_eq!(tail_blocks(1e-12, 100e-12, 50), vec![(2e-12, 50)]);
    }

    #[test]
    fn newton_one_iteration_short_fails_naming_the_net_and_time() {
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let error = drive(&model, Caps::output(0.0), &step_input(), &net(10e-15, None), &[], 0.7, Counts { steps: NETWORK_STEPS, newton: 1 }, "line3").unwrap_err().to_string();
        assert!(error.contains("net line3") && error.contains("within 1 iterations at") && error.contains(" ps"), "{error}");
        assert!(drive(&model, Caps::output(0.0), &step_input(), &net(10e-15, None), &[], 0.7, Counts { steps: NETWORK_STEPS, newton: 2 }, "line3").is_ok());
    }

    #[test]
    fn an_output_that_stops_short_of_its_rail_fails() {
        // No current once the output has fallen below 0.3 V: the net never settles at 0 V
        let mut stage = linear(1e-4, 0.7);
        let outputs = stage.dc_current.index_2.clone();
        for (k, value) in stage.dc_current.values.iter_mut().enumerate() {
            if outputs[k % outputs.len()] < 0.3 {
                *value = value.max(0.0);
            }
        }
        let ccsn = Ccsn { first: stage, last: None };
        let model = Model::of(&ccsn, "stuck").unwrap();
        let error = drive(&model, Caps::output(0.0), &step_input(), &net(10e-15, None), &[], 0.7, Counts::CALCULATOR, "line4").unwrap_err().to_string();
        assert!(error.contains("net line4") && error.contains("not settled"), "{error}");
    }
}
