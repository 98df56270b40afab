//! The current-source driver: the held output's DC current, switched on along a ramp, into the RC network.

use anyhow::{Context, Result, bail};

use crate::net::{self, Pi, RcNetwork};

use super::{ArcTables, Ceff, PinFigures, Stage, Thresholds, thevenin};

/// Steps of the Ceff loop's π transient and of the network transient.
pub const PI_STEPS: usize = 800;
pub const NETWORK_STEPS: usize = 3000;
/// Bracketed secant steps for the driver node at each time step.
const NODE_BISECTIONS: usize = 60;

/// The held output's current towards its final rail per volt of swing (A/V), over the progress of the edge
/// (0 at the start rail, 1 at the final one). It must be positive short of the final rail.
#[derive(Debug, Clone, PartialEq)]
pub struct Drive {
    pub progress: Vec<f64>,
    pub per_volt: Vec<f64>,
}

impl Drive {
    /// From a holding curve: `amps` into the output pin at `volts`. A falling output sinks current (held low),
    /// a rising one sources it (held high).
    pub fn from_curve(volts: &[f64], amps: &[f64], vdd: f64, rising: bool) -> Result<Drive> {
        if volts.len() != amps.len() || volts.len() < 3 {
            bail!("a holding curve of {} voltages and {} currents", volts.len(), amps.len());
        }
        let mut points: Vec<(f64, f64)> = volts
            .iter()
            .zip(amps)
            .map(|(v, i)| if rising { (v / vdd, -i / vdd) } else { (1.0 - v / vdd, i / vdd) })
            .collect();
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        let drive = Drive { progress: points.iter().map(|p| p.0).collect(), per_volt: points.iter().map(|p| p.1).collect() };
        if !(drive.progress[0].abs() < 1e-9 && (drive.progress[drive.progress.len() - 1] - 1.0).abs() < 1e-9) {
            bail!("a holding curve must span the swing, from 0 to {vdd} V");
        }
        for (p, i) in drive.progress.iter().zip(&drive.per_volt) {
            if !(i.is_finite() && (*i > 0.0 || *p > 0.999)) {
                bail!("the holding curve drives {i:e} A/V at {:.3} of the edge, short of the final rail", p);
            }
        }
        Ok(drive)
    }

    /// A/V at a progress, linear between the points.
    pub fn at(&self, p: f64) -> f64 {
        let p = p.clamp(0.0, 1.0);
        let k = self.progress.partition_point(|x| *x <= p).clamp(1, self.progress.len() - 1);
        let (p0, p1) = (self.progress[k - 1], self.progress[k]);
        let (i0, i1) = (self.per_volt[k - 1], self.per_volt[k]);
        (i0 + (i1 - i0) * (p - p0) / (p1 - p0)).max(0.0)
    }

    /// G(p) = ∫ dq / I(q) from 0 to p, exact on the piecewise-linear curve; the edge's time at one load is C·G.
    fn integral(&self, p: f64) -> Result<f64> {
        let mut sum = 0.0;
        for k in 1..self.progress.len() {
            let (p0, p1) = (self.progress[k - 1], self.progress[k].min(p));
            if p1 <= p0 {
                break;
            }
            let (i0, i1) = (self.per_volt[k - 1], self.at(p1));
            if !(i0 > 0.0 && i1 > 0.0) {
                bail!("the holding curve gives no current at {:.3} of the edge", p1);
            }
            // ∫ dq / (i0 + slope·(q − p0)) over the piece
            let slope = (i1 - i0) / (p1 - p0);
            sum += if (slope * (p1 - p0)).abs() <= 1e-9 * i0 { (p1 - p0) / i0 } else { (i1 / i0).ln() / slope };
        }
        Ok(sum)
    }
}

/// The driver: the held current, switched on linearly from `start` (after the input's threshold crossing)
/// over `ramp`.
#[derive(Debug, Clone, PartialEq)]
pub struct Switched {
    pub start: f64,
    pub ramp: f64,
    pub drive: Drive,
}

impl Switched {
    fn share(&self, t: f64) -> f64 {
        if t <= self.start {
            0.0
        } else if self.ramp <= 0.0 || t >= self.start + self.ramp {
            1.0
        } else {
            (t - self.start) / self.ramp
        }
    }
}

/// When a lumped `load` reaches progress `p` after the switching starts: C·dp/dt = s(t)·I(p) separates, so
/// on the ramp G(p) = t²/(2·ramp·C) and after it G(p) = (t − ramp/2)/C.
fn time_to(g: f64, ramp: f64, load: f64) -> f64 {
    if ramp > 0.0 && g <= ramp / (2.0 * load) { (2.0 * ramp * load * g).sqrt() } else { load * g + 0.5 * ramp }
}

/// The ramp and start that give the table's delay and slew into `load`.
pub fn fit(drive: &Drive, delay: f64, slew: f64, load: f64, th: &Thresholds) -> Result<Switched> {
    let (g_lower, g_upper, g_mid) = (drive.integral(th.lower)?, drive.integral(th.upper)?, drive.integral(th.output)?);
    let transition = |ramp: f64| time_to(g_upper, ramp, load) - time_to(g_lower, ramp, load);
    let least = transition(0.0);
    if slew <= least {
        bail!("the table's slew {:.4} ps is under the {:.4} ps that the held current gives into {:.4} fF when switched at once", slew * 1e12, least * 1e12, load * 1e15);
    }

    // The slew grows with the ramp: bracket, then a regula falsi
    let mut high = slew;
    let mut doublings = 0;
    while transition(high) < slew {
        high *= 2.0;
        doublings += 1;
        if doublings > 80 {
            bail!("no switching ramp gives the slew {slew:e} s");
        }
    }
    let ramp = crate::numeric::rising_root(|ramp| Ok(transition(ramp)), slew, high)?;
    Ok(Switched { start: delay - time_to(g_mid, ramp, load), ramp, drive: drive.clone() })
}

/// Progress of every node of a network driven by the switched current at its driver node, by Gear's second
/// order method (a node with no capacitance, such as the near end of a lumped-RC π, stays stable under it).
/// The time runs from `begin` to `stop` in `steps`, split so that the switching ramp's corners fall on steps.
pub struct Run {
    pub time: Vec<f64>,
    /// Row per watched node: the driver first, then each receiver.
    pub progress: Vec<Vec<f64>>,
    /// Charge the driver has delivered, per volt of swing.
    pub charge: Vec<f64>,
}

/// A receiver pin whose capacitance steps by `step` (F) when its node's progress passes `threshold`: the
/// receiver model's first capacitance before its input threshold and the second after it.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Switch {
    pub node: usize,
    pub threshold: f64,
    pub step: f64,
}

/// The fixed steps from `begin` to `stop`, in segments with the ramp's corners on their ends.
pub fn step_times(driver: &Switched, begin: f64, stop: f64, steps: usize) -> Vec<f64> {
    let corners = [begin, driver.start.max(begin), (driver.start + driver.ramp).clamp(begin, stop), stop];
    let span = stop - begin;
    let mut times = vec![begin];
    for pair in corners.windows(2) {
        let length = pair[1] - pair[0];
        if length <= 0.0 {
            continue;
        }
        let count = ((steps as f64 * length / span).round() as usize).max(4);
        for k in 1..=count {
            times.push(pair[0] + length * k as f64 / count as f64);
        }
    }
    times
}

pub fn transient(network: &RcNetwork, driver: &Switched, begin: f64, stop: f64, steps: usize, switches: &[Switch]) -> Result<Run> {
    let name = network.name().to_string();
    let n = network.nodes().len();
    let d = network.driver();
    let conductance = super::network::nodal(network, n);
    let mut capacitance: Vec<f64> = network.capacitance().to_vec();
    let mut switched = vec![false; switches.len()];

    let times = step_times(driver, begin, stop, steps);

    let mut watch = vec![d];
    watch.extend(network.receivers().iter().map(|receiver| receiver.node));
    let mut progress: Vec<Vec<f64>> = watch.iter().map(|_| Vec::with_capacity(times.len())).collect();
    let mut charge = Vec::with_capacity(times.len());
    for row in progress.iter_mut() {
        row.push(0.0);
    }
    charge.push(0.0);

    // The inverse of the step's matrix, kept until the step or the method changes
    let mut inverse = vec![0.0; n * n];
    let mut kept: Option<(f64, bool)> = None;
    let (mut v, mut before, mut history, mut base) = (vec![0.0; n], vec![0.0; n], vec![0.0; n], vec![0.0; n]);
    let mut gear_ready = false;
    let (mut delivered, mut last_current) = (0.0, 0.0);
    for k in 1..times.len() {
        let h = times[k] - times[k - 1];
        // Gear 2 needs the step before of the same length; a new segment starts with backward Euler
        let gear = gear_ready && ((times[k - 1] - times[k - 2]) - h).abs() <= 1e-9 * h;
        if kept.is_none_or(|(step, was_gear)| (step - h).abs() > 1e-12 * h || was_gear != gear) {
            let a = if gear { 1.5 } else { 1.0 };
            let mut matrix = conductance.clone();
            for i in 0..n {
                matrix[(i, i)] += a * capacitance[i] / h;
            }
            let found = matrix.try_inverse().with_context(|| format!("net {name}: a singular network matrix"))?;
            for i in 0..n {
                for j in 0..n {
                    inverse[i * n + j] = found[(i, j)];
                }
            }
            kept = Some((h, gear));
        }
        for i in 0..n {
            history[i] = if gear { (2.0 * v[i] - 0.5 * before[i]) * capacitance[i] / h } else { v[i] * capacitance[i] / h };
        }
        for i in 0..n {
            let row = &inverse[i * n..(i + 1) * n];
            base[i] = row.iter().zip(&history).map(|(a, b)| a * b).sum();
        }

        // The driver node: p = base + z·s·I(p), with the right side falling in p
        let share = driver.share(times[k]);
        let (low_end, z) = (base[d], inverse[d * n + d]);
        let solve = |p: f64| p - low_end - z * share * driver.drive.at(p);
        let (mut low, mut high) = (low_end.min(1.0), 1.0f64.max(low_end));
        if solve(low) > 0.0 || solve(high) < 0.0 {
            bail!("net {name}: the driver node has no solution at {:e} s", times[k]);
        }
        let mut p = 0.5 * (low + high);
        for _ in 0..NODE_BISECTIONS {
            // Secant within the bracket, halving where it stalls
            let (f_low, f_high) = (solve(low), solve(high));
            let guess = if f_high > f_low { low - f_low * (high - low) / (f_high - f_low) } else { 0.5 * (low + high) };
            let next = if guess > low && guess < high { guess } else { 0.5 * (low + high) };
            let f = solve(next);
            if f < 0.0 { low = next } else { high = next }
            p = next;
            if f.abs() <= 1e-13 || high - low <= 1e-14 {
                break;
            }
        }
        let current = share * driver.drive.at(p);
        std::mem::swap(&mut before, &mut v);
        for i in 0..n {
            v[i] = base[i] + inverse[i * n + d] * current;
            if !v[i].is_finite() {
                bail!("net {name}: a node voltage is no number at {:e} s", times[k]);
            }
        }
        gear_ready = true;
        delivered += 0.5 * (current + last_current) * h;
        last_current = current;
        for (row, node) in watch.iter().enumerate() {
            progress[row].push(v[*node]);
        }
        charge.push(delivered);

        // Receivers past their threshold take their second capacitance; the history restarts with Euler
        for (index, switch) in switches.iter().enumerate() {
            if !switched[index] && v[switch.node] >= switch.threshold {
                switched[index] = true;
                capacitance[switch.node] += switch.step;
                if !(capacitance[switch.node] >= 0.0) {
                    bail!("net {name}: a receiver's capacitance falls below zero at its threshold");
                }
                kept = None;
                gear_ready = false;
            }
        }
    }
    Ok(Run { time: times, progress, charge })
}

/// The window of a transient: from before the switching starts to well past the slowest time constant.
fn window(driver: &Switched, network: &RcNetwork, total: f64) -> (f64, f64) {
    let weakest = driver.drive.at(0.5).max(1e-12);
    let slowest = total / weakest + network.receivers().iter().map(|receiver| network.elmore(receiver.node)).fold(0.0, f64::max);
    let begin = driver.start.min(0.0) - 1e-12;
    (begin, driver.start.max(0.0) + driver.ramp + super::SETTLE * slowest)
}

/// Ceff by charge matching at the driver's output threshold, with the switched current driver.
pub fn ceff(pi: &Pi, drive: &Drive, tables: &dyn ArcTables, th: &Thresholds, limit: usize, net_name: &str) -> Result<(Ceff, Switched)> {
    let total = pi.near + pi.far;
    let fitted = |load: f64| -> Result<(Switched, f64, f64)> {
        let (delay, slew) = tables.at(load)?;
        Ok((fit(drive, delay, slew, load, th)?, delay, slew))
    };
    let placeholder = |switched: &Switched| thevenin::Driver { start: switched.start, ramp: switched.ramp, rd: 0.0 };
    if pi.resistance == 0.0 || pi.far == 0.0 {
        let (switched, table_delay, table_slew) = fitted(total).with_context(|| format!("net {net_name}"))?;
        return Ok((Ceff { ceff: total, iterations: 0, driver: placeholder(&switched), table_delay, table_slew }, switched));
    }
    let load = RcNetwork::pi_load(pi);
    let (_, most) = tables.loads();
    let mut ceff = if most.is_finite() { total.min(most) } else { total };
    let mut last: Option<(f64, f64)> = None;
    for iteration in 1..=limit {
        let (switched, _, _) = fitted(ceff).with_context(|| format!("net {net_name}, Ceff iteration {iteration}"))?;
        let (begin, stop) = window(&switched, &load, total);
        let run = transient(&load, &switched, begin, stop, PI_STEPS, &[])?;
        let at = net::crossing(&run.time, &run.progress[0], th.output, true).with_context(|| format!("net {net_name}: the driver pin on the π"))?;
        let k = run.time.partition_point(|t| *t < at).clamp(1, run.time.len() - 1);
        let fraction = (at - run.time[k - 1]) / (run.time[k] - run.time[k - 1]);
        let charge = run.charge[k - 1] + fraction * (run.charge[k] - run.charge[k - 1]);
        let matched = charge / th.output;
        if !(matched.is_finite() && matched > 0.0) {
            bail!("net {net_name}: Ceff iteration {iteration} gave {matched:e} F");
        }
        // Secant steps on matched(C) − C, which the plain fixed point approaches only slowly here
        let excess = matched - ceff;
        let next = match last {
            Some((before, before_excess)) if (excess - before_excess).abs() > 0.0 => {
                let step = ceff - excess * (ceff - before) / (excess - before_excess);
                if step > 0.0 && step <= total { step } else { matched }
            }
            _ => matched,
        };
        last = Some((ceff, excess));
        let moved = (next - ceff).abs() / ceff;
        ceff = next;
        if moved < super::CEFF_TOLERANCE {
            let (switched, table_delay, table_slew) = fitted(ceff).with_context(|| format!("net {net_name}, Ceff {:.4} fF", ceff * 1e15))?;
            return Ok((Ceff { ceff, iterations: iteration, driver: placeholder(&switched), table_delay, table_slew }, switched));
        }
    }
    bail!("net {net_name}: Ceff did not settle within {limit} iterations (last {:.6} fF)", ceff * 1e15)
}

/// The stage with the switched current driver: Ceff on the π, then the driver through the whole network.
pub fn stage(network: &RcNetwork, drive: &Drive, tables: &dyn ArcTables, th: &Thresholds, switches: &[Switch], net_name: &str) -> Result<Stage> {
    Ok(stage_by(network, drive, tables, th, switches, true, None, net_name)?.0)
}

/// The same with the network reduced and stepped under error control where `reduced` gives the run's step
/// limit, else whole at the fixed step. `rising` names the output's edge in errors.
#[allow(clippy::too_many_arguments)]
pub fn stage_by(network: &RcNetwork, drive: &Drive, tables: &dyn ArcTables, th: &Thresholds, switches: &[Switch], rising: bool, reduced: Option<usize>, net_name: &str) -> Result<(Stage, super::reduced::Solved)> {
    let [y1, _, _] = network.moments().with_context(|| format!("net {net_name}"))?;
    let pi = network.pi().with_context(|| format!("net {net_name}"))?;
    let (ceff, switched) = ceff(&pi, drive, tables, th, super::CEFF_LIMIT, net_name)?;
    let (begin, stop) = window(&switched, network, y1);
    let (run, solved, sampled) = match reduced {
        None => (transient(network, &switched, begin, stop, NETWORK_STEPS, switches)?, super::reduced::Solved::Exact, None),
        Some(limit) => {
            let levels = super::reduced::Levels { origin: 0.0, output: th.output, input: th.input, lower: th.lower, upper: th.upper };
            let at_threshold: Vec<super::network::Switch> = switches.iter().map(|switch| super::network::Switch { node: switch.node, level: switch.threshold, step: switch.step }).collect();
            let (run, solved) = super::reduced::drive_switched(&switched, (begin, stop), network, &at_threshold, &levels, limit, rising, net_name)?;
            // The equivalent ramp is read at the fixed step's times, as the whole network's run gives it
            (Run { time: run.times, progress: run.watched, charge: run.charge }, solved, Some(step_times(&switched, begin, stop, NETWORK_STEPS)))
        }
    };
    let read = |volts: &[f64], level: f64, what: &str| net::crossing(&run.time, volts, level, true).with_context(|| format!("net {net_name}: {what} never crosses {level}"));
    let cell_delay = read(&run.progress[0], th.output, "the driver pin")?;
    let driver_slew = (read(&run.progress[0], th.upper, "the driver pin")? - read(&run.progress[0], th.lower, "the driver pin")?) / th.derate;
    let mut pins = vec![];
    for (k, receiver) in network.receivers().iter().enumerate() {
        let (pin, volts) = (&receiver.pin, &run.progress[k + 1]);
        let mid = read(volts, th.input, pin)?;
        let (lower, upper) = (read(volts, th.lower, pin)?, read(volts, th.upper, pin)?);
        let ramp = match &sampled {
            None => super::equivalent_ramp(&run.time, volts, mid, th.input, lower, upper),
            Some(times) => super::equivalent_ramp(times, &super::reduced::resample(&run.time, volts, times), mid, th.input, lower, upper),
        }
        .with_context(|| format!("net {net_name}: {pin}"))?;
        let wave = crate::net::measure::Waveform::new(run.time.clone(), volts.clone()).with_context(|| format!("net {net_name}: {pin}"))?;
        pins.push(PinFigures { pin: pin.clone(), stage_delay: mid, slew: (upper - lower) / th.derate, ramp_slew: ramp * (th.upper - th.lower) / th.derate, first: f64::NAN, second: f64::NAN, wave });
    }
    let steps = run.time.len() - 1;
    Ok((Stage { ceff: ceff.ceff, pi, y1, cell_delay, driver_slew, pins, source: super::Source::Current(ceff, switched), steps, newton: 0 }, solved))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A resistor to the final rail: I(p) = (1 − p)/R per volt, on 11 points.
    fn resistor(r: f64) -> Drive {
        let progress: Vec<f64> = (0..=10).map(|k| k as f64 / 10.0).collect();
        Drive { per_volt: progress.iter().map(|p| (1.0 - p) / r).collect(), progress }
    }

    #[test]
    fn the_curve_reads_off_its_points_and_in_its_last_piece() {
        let drive = Drive { progress: vec![0.0, 0.4, 1.0], per_volt: vec![3.0, 2.0, 0.5] };
        assert!((drive.at(0.1) - 2.75).abs() < 1e-12);
        assert!((drive.at(0.7) - 1.25).abs() < 1e-12);
        assert!((drive.at(0.4) - 2.0).abs() < 1e-12);
    }

    #[test]
    fn the_integral_of_a_resistor_is_a_logarithm() {
        // G(p) = ∫ R/(1 − q) dq = −R ln(1 − p)
        let drive = resistor(2000.0);
        for p in [0.05, 0.5, 0.9] {
            let hand = -2000.0 * (1.0f64 - p).ln();
            assert!((drive.integral(p).unwrap() - hand).abs() < 1e-9 * hand, "{p}");
        }
    }

    #[test]
    fn a_curve_falls_or_rises_with_the_edge_and_a_reversed_current_fails() {
        let volts = [0.0, 0.35, 0.7];
        // Held low: current into the pin grows with the voltage; the falling edge starts at 0.7 V
        let low = Drive::from_curve(&volts, &[0.0, 1e-5, 2e-5], 0.7, false).unwrap();
        assert!((low.at(0.0) - 2e-5 / 0.7).abs() < 1e-15 && low.at(1.0) == 0.0);
        // Held high: current out of the pin shrinks towards 0.7 V; the rising edge starts at 0 V
        let high = Drive::from_curve(&volts, &[-2e-5, -1e-5, 0.0], 0.7, true).unwrap();
        assert!((high.at(0.0) - 2e-5 / 0.7).abs() < 1e-15 && high.at(1.0) == 0.0);
        assert!(Drive::from_curve(&volts, &[0.0, -1e-5, 2e-5], 0.7, false).is_err());
        assert!(Drive::from_curve(&volts, &[0.0, 1e-5], 0.7, false).is_err());
    }

    #[test]
    fn the_fit_gives_back_the_tables_delay_and_slew_into_its_load() {
        let drive = resistor(3000.0);
        let th = Thresholds { output: 0.5, input: 0.5, lower: 0.1, upper: 0.9, derate: 1.0 };
        let load = 5e-15;
        let switched = fit(&drive, 30e-12, 50e-12, load, &th).unwrap();
        let at = |p: f64| switched.start + time_to(drive.integral(p).unwrap(), switched.ramp, load);
        assert!((at(0.5) - 30e-12).abs() < 1e-18);
        assert!((at(0.9) - at(0.1) - 50e-12).abs() < 1e-18);
        // A slew under what the current gives at once (R·C·ln 9 = 33 ps) is refused
        assert!(fit(&drive, 30e-12, 30e-12, load, &th).is_err());
    }

    #[test]
    fn a_resistor_to_the_rail_into_one_capacitor_crosses_half_at_rc_ln2() {
        // A net of one node: the driver pin with 5 fF, switched at once through 3 kΩ
        let spef = crate::spef::Net {
            name: "one".into(),
            total: 5e-15,
            conns: vec![crate::spef::Conn { port: false, pin: "d:Y".into(), direction: 'O' }, crate::spef::Conn { port: false, pin: "r:A".into(), direction: 'I' }],
            caps: vec![crate::spef::Cap { node: "d:Y".into(), to: None, value: 5e-15 }],
            res: vec![],
            merged: vec![("r:A".into(), "d:Y".into())],
        };
        let network = RcNetwork::from_spef(&spef, &[]).unwrap();
        let switched = Switched { start: 0.0, ramp: 0.0, drive: resistor(3000.0) };
        let run = transient(&network, &switched, -1e-12, 200e-12, 4000, &[]).unwrap();
        let half = net::crossing(&run.time, &run.progress[0], 0.5, true).unwrap();
        let hand = 3000.0 * 5e-15 * 2f64.ln();
        assert!((half - hand).abs() < 1e-3 * hand, "{half:e} against {hand:e}");
    }
}
