//! Stage delay and slew of a net: Ceff, the Thevenin driver, and its waveforms through the RC network.

pub mod current;
pub mod check;
pub mod network;
pub mod reduced;
pub mod run;
pub mod thevenin;

use anyhow::{Context, Result, bail};

use crate::net::{self, Pi, RcNetwork, Thevenin};
use thevenin::Driver;

/// Ceff iterations allowed before a net is an error.
pub const CEFF_LIMIT: usize = 50;
/// Ceff has converged when a step moves it by less than this fraction.
pub const CEFF_TOLERANCE: f64 = 1e-6;
/// Steps of the π transient inside the Ceff loop.
pub const PI_STEPS: usize = 1000;
/// Steps of the transient through the whole network.
pub const NETWORK_STEPS: usize = 4000;
/// The transient runs this many of the network's slowest time constants past the ramp.
pub const SETTLE: f64 = 12.0;

/// Where a figure is read, as fractions of the swing along the output's edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Thresholds {
    /// The driver's output threshold (delay).
    pub output: f64,
    /// The receiver's input threshold (delay).
    pub input: f64,
    /// Slew thresholds: the 10 % and 90 % of a rising edge; a falling edge's are taken as progress.
    pub lower: f64,
    pub upper: f64,
    /// Liberty's slew_derate_from_library: the threshold time is the table value times this.
    pub derate: f64,
}

/// The arc's tables at one input slew: delay and threshold slew (table × derate), both in s, at a load in F.
pub trait ArcTables {
    fn at(&self, load: f64) -> Result<(f64, f64)>;
    /// The load range of the tables.
    fn loads(&self) -> (f64, f64);
}

#[derive(Debug, Clone, PartialEq)]
pub struct Ceff {
    pub ceff: f64,
    pub iterations: usize,
    pub driver: Driver,
    pub table_delay: f64,
    pub table_slew: f64,
}

/// Rd from the slope of the table's slew with load: an RC alone gives a slew of Rd·C·ln((1−lower)/(1−upper)).
pub fn drive_resistance(tables: &dyn ArcTables, load: f64, th: &Thresholds) -> Result<f64> {
    let (least, most) = tables.loads();
    let step = 0.01 * load;
    let (low, high) = ((load - step).max(least), (load + step).min(most));
    if !(high > low) {
        bail!("no load range around {:.4} fF in the tables ({:.4} to {:.4} fF)", load * 1e15, least * 1e15, most * 1e15);
    }
    let (_, slew_low) = tables.at(low)?;
    let (_, slew_high) = tables.at(high)?;
    let slope = (slew_high - slew_low) / (high - low);
    let rd = slope / ((1.0 - th.lower) / (1.0 - th.upper)).ln();
    if !(rd.is_finite() && rd > 0.0) {
        bail!("the table's slew does not grow with load at {:.4} fF (slope {slope:e} s/F)", load * 1e15);
    }
    Ok(rd)
}

/// The Thevenin driver fitted to the tables at a load.
pub fn driver_at(tables: &dyn ArcTables, load: f64, th: &Thresholds) -> Result<(Driver, f64, f64)> {
    let (delay, slew) = tables.at(load)?;
    let rd = drive_resistance(tables, load, th)?;
    let driver = thevenin::fit(delay, slew, load, rd, th.output, th.lower, th.upper)?;
    Ok((driver, delay, slew))
}

/// Ceff of a π by charge matching at the driver's output threshold: the charge the driver delivers to the π
/// by the time its pin crosses the threshold, over the threshold voltage, fitted again until it settles.
pub fn ceff(pi: &Pi, tables: &dyn ArcTables, th: &Thresholds, limit: usize, net_name: &str) -> Result<Ceff> {
    let total = pi.near + pi.far;
    if pi.resistance == 0.0 || pi.far == 0.0 {
        let (driver, table_delay, table_slew) = driver_at(tables, total, th).with_context(|| format!("net {net_name}"))?;
        return Ok(Ceff { ceff: total, iterations: 0, driver, table_delay, table_slew });
    }
    let load = RcNetwork::pi_load(pi);
    // The first guess is the total, or the table's last load where the total lies past it: only the settled
    // Ceff must be inside the table.
    let (_, most) = tables.loads();
    let mut ceff = if most.is_finite() { total.min(most) } else { total };
    for iteration in 1..=limit {
        let (driver, _, _) = driver_at(tables, ceff, th).with_context(|| format!("net {net_name}, Ceff iteration {iteration}"))?;
        let source = Thevenin { v0: 0.0, v1: 1.0, t0: 0.0, ramp: driver.ramp, rd: driver.rd };
        let stop = driver.ramp + SETTLE * (driver.rd * total + pi.resistance * pi.far);
        let waves = load.transient(&source, stop, PI_STEPS, &[]).with_context(|| format!("net {net_name}: the π transient"))?;
        let at = net::crossing(&waves.time, &waves.volts[0], th.output, true).with_context(|| format!("net {net_name}: the driver pin on the π"))?;
        let charge = charge_until(&waves.time, &waves.current, at);
        let next = charge / th.output;
        if !(next.is_finite() && next > 0.0) {
            bail!("net {net_name}: Ceff iteration {iteration} gave {next:e} F");
        }
        let moved = (next - ceff).abs() / ceff;
        ceff = next;
        if moved < CEFF_TOLERANCE {
            let (driver, table_delay, table_slew) = driver_at(tables, ceff, th).with_context(|| format!("net {net_name}, Ceff {:.4} fF", ceff * 1e15))?;
            return Ok(Ceff { ceff, iterations: iteration, driver, table_delay, table_slew });
        }
    }
    bail!("net {net_name}: Ceff did not settle within {limit} iterations (last {:.6} fF)", ceff * 1e15)
}

/// Trapezoidal charge of a current sampled on `time`, from the start to `until`.
pub fn charge_until(time: &[f64], current: &[f64], until: f64) -> f64 {
    let mut charge = 0.0;
    for k in 1..time.len() {
        if time[k - 1] >= until {
            break;
        }
        let end = time[k].min(until);
        let fraction = (end - time[k - 1]) / (time[k] - time[k - 1]);
        let current_end = current[k - 1] + fraction * (current[k] - current[k - 1]);
        charge += 0.5 * (current[k - 1] + current_end) * (end - time[k - 1]);
    }
    charge
}

/// Figures at one receiver pin, times from the input's threshold crossing.
#[derive(Debug, Clone, PartialEq)]
pub struct PinFigures {
    pub pin: String,
    pub stage_delay: f64,
    /// Liberty slew: the threshold time over the derate.
    pub slew: f64,
    /// The least-squares ramp through the threshold crossing, as a Liberty slew (R14).
    pub ramp_slew: f64,
    /// The pin's capacitance before and after its input threshold, F (equal where the Liberty gives one value).
    pub first: f64,
    pub second: f64,
    /// The pin's progress along its edge (0 to 1), times from the input's threshold crossing: what the next
    /// stage of a path takes.
    pub wave: crate::net::measure::Waveform,
}

/// What drove a stage.
#[derive(Debug, Clone, PartialEq)]
pub enum Source {
    /// The Thevenin driver fitted to the tables at Ceff.
    Thevenin(Ceff),
    /// The held output's DC current, switched on along a ramp fitted to the tables at Ceff.
    Current(Ceff, current::Switched),
    /// The arc's CCS noise model with its fitted capacitances.
    Ccsn(crate::ccsn::Caps),
}

impl Source {
    pub fn name(&self) -> &'static str {
        match self {
            Source::Thevenin(_) => "Thevenin",
            Source::Current(..) => "current source",
            Source::Ccsn(_) => "CCSN",
        }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stage {
    pub pi: Pi,
    pub y1: f64,
    /// The Thevenin fit's Ceff, or the charge that the CCS noise driver has put on the net by the driver pin's
    /// threshold over the voltage moved, F.
    pub ceff: f64,
    /// Driver pin threshold crossing.
    pub cell_delay: f64,
    pub driver_slew: f64,
    pub pins: Vec<PinFigures>,
    pub source: Source,
    /// Time steps of the network transient, and the Newton iterations at the driver (none for Thevenin's).
    pub steps: usize,
    pub newton: usize,
}

/// The stage: Ceff on the π, then the fitted driver through the whole network.
pub fn stage(network: &RcNetwork, tables: &dyn ArcTables, th: &Thresholds, net_name: &str) -> Result<Stage> {
    Ok(stage_by(network, tables, th, true, None, net_name)?.0)
}

/// The same with the network reduced and stepped under error control where `reduced` gives the run's step
/// limit, else whole at the fixed step. `rising` names the output's edge in errors.
pub fn stage_by(network: &RcNetwork, tables: &dyn ArcTables, th: &Thresholds, rising: bool, reduced: Option<usize>, net_name: &str) -> Result<(Stage, reduced::Solved)> {
    let [y1, _, _] = network.moments().with_context(|| format!("net {net_name}"))?;
    let pi = network.pi().with_context(|| format!("net {net_name}"))?;
    let ceff = ceff(&pi, tables, th, CEFF_LIMIT, net_name)?;
    let driver = ceff.driver;

    let slowest = driver.rd * y1 + network.receivers().iter().map(|receiver| network.elmore(receiver.node)).fold(0.0, f64::max);
    let stop = driver.ramp + SETTLE * slowest;
    let source = Thevenin { v0: 0.0, v1: 1.0, t0: 0.0, ramp: driver.ramp, rd: driver.rd };
    let (waves, solved, sampled) = match reduced {
        None => (network.transient(&source, stop, NETWORK_STEPS, &[]).with_context(|| format!("net {net_name}: the network transient"))?, reduced::Solved::Exact, None),
        Some(limit) => {
            let levels = reduced::Levels { origin: 0.0, output: th.output, input: th.input, lower: th.lower, upper: th.upper };
            let (run, solved) = reduced::drive_thevenin(source, stop, network, &levels, limit, rising, net_name)?;
            let nodes = std::iter::once(network.driver()).chain(network.receivers().iter().map(|receiver| receiver.node)).collect();
            let waves = net::Waveforms { time: run.times, nodes, volts: run.watched, current: vec![] };
            // The equivalent ramp is read at the fixed step's times, as the whole network's run gives it
            (waves, solved, Some(source.step_times(stop, NETWORK_STEPS)))
        }
    };

    let read = |volts: &[f64], level: f64, what: &str| net::crossing(&waves.time, volts, level, true).with_context(|| format!("net {net_name}: {what} never crosses {level}"));
    let cell_delay = driver.start + read(&waves.volts[0], th.output, "the driver pin")?;
    let driver_slew = (read(&waves.volts[0], th.upper, "the driver pin")? - read(&waves.volts[0], th.lower, "the driver pin")?) / th.derate;
    let mut pins = vec![];
    for (k, receiver) in network.receivers().iter().enumerate() {
        let (pin, volts) = (&receiver.pin, &waves.volts[k + 1]);
        let mid = read(volts, th.input, pin)?;
        let (lower, upper) = (read(volts, th.lower, pin)?, read(volts, th.upper, pin)?);
        let ramp = match &sampled {
            None => equivalent_ramp(&waves.time, volts, mid, th.input, lower, upper),
            Some(times) => equivalent_ramp(times, &reduced::resample(&waves.time, volts, times), mid, th.input, lower, upper),
        }
        .with_context(|| format!("net {net_name}: {pin}"))?;
        let wave = crate::net::measure::Waveform::new(waves.time.iter().map(|t| driver.start + t).collect(), volts.clone()).with_context(|| format!("net {net_name}: {pin}"))?;
        pins.push(PinFigures { pin: pin.clone(), stage_delay: driver.start + mid, slew: (upper - lower) / th.derate, ramp_slew: ramp * (th.upper - th.lower) / th.derate, first: f64::NAN, second: f64::NAN, wave });
    }
    Ok((Stage { ceff: ceff.ceff, pi, y1, cell_delay, driver_slew, pins, source: Source::Thevenin(ceff), steps: waves.time.len() - 1, newton: 0 }, solved))
}

/// Full-swing time of the least-squares ramp through (`mid_time`, `level`) over the samples between the slew
/// thresholds.
pub fn equivalent_ramp(time: &[f64], volts: &[f64], mid_time: f64, level: f64, from: f64, to: f64) -> Result<f64> {
    let (mut numerator, mut denominator, mut count) = (0.0, 0.0, 0);
    for (t, v) in time.iter().zip(volts) {
        if *t >= from && *t <= to {
            numerator += (v - level) * (t - mid_time);
            denominator += (t - mid_time) * (t - mid_time);
            count += 1;
        }
    }
    if count < 3 || denominator <= 0.0 || numerator <= 0.0 {
        bail!("{count} samples between the slew thresholds: too few for the equivalent ramp");
    }
    Ok(denominator / numerator)
}
