//! Coupled delay of a victim line over its aggressors' modes, counts and offsets.

use std::sync::atomic::{AtomicUsize, Ordering};

use anyhow::{Context, Result, bail};

use super::network::CoupledNetwork;
use super::search::{self, Extreme, Plan};
use super::transient::{self, Drive, Hold, Holding, LineRun, Limits, OwnEdge, Switch, Switching, WHOLE};
use super::Mode;
use crate::bus::{NetEntry, NetsFile};
use crate::dcalc::Source;
use crate::ccsn::Model;
use crate::net::measure::{Waveform, last_crossing};
use crate::dcalc::run::{NetResult, net_stage};
use crate::liberty::model::{LibraryHeader, TimingArc, TimingLibrary};
use crate::spef::Spef;

/// The calculator's τ search: a grid, then counted bisection around the extreme.
pub const SEARCH: Plan = Plan { grid: 13, rounds: 10, per_round: 1, widenings: 4, flat: 1e-15, jump_rounds: 4 };
/// The τ range reaches this many slews past the victim's last receiver crossing and before the aggressors'.
pub const REACH: f64 = 2.0;
/// Opposite aggressors are first switched this many victim slews past its last grounded crossing, where the
/// victim has settled: a crossing after them there is their glitch alone.
pub const SETTLED_AFTER: f64 = 10.0;

/// One line of the bus, with its release-1 grounded figures at both edges ([fall, rise]).
pub struct LineSetup<'a> {
    pub entry: &'a NetEntry,
    pub arc: &'a TimingArc,
    pub header: &'a LibraryHeader,
    pub model: Option<Model<'a>>,
    pub grounded: [NetResult; 2],
}

impl LineSetup<'_> {
    pub fn vdd(&self) -> f64 {
        self.header.nominal_voltage
    }

    /// The latest receiver pin of the grounded run and its delay and slew, s.
    pub fn latest(&self, rising: bool) -> (&str, f64, f64) {
        let pins = &self.grounded[usize::from(rising)].stage.pins;
        let pin = pins.iter().max_by(|a, b| a.stage_delay.total_cmp(&b.stage_delay)).expect("a net has a receiver");
        (&pin.pin, pin.stage_delay, pin.slew)
    }
}

/// A bus read for coupled delay: its coupled network's parts and every line's grounded figures.
pub struct Bus<'a> {
    pub library: &'a TimingLibrary,
    pub nets: &'a NetsFile,
    pub spef: &'a Spef,
    pub lines: Vec<LineSetup<'a>>,
    /// Coupling between each pair of lines, F.
    pub couplings: Vec<Vec<f64>>,
    /// Each current-driven line's edges on the coupled network ([fall, rise]).
    pub own: Vec<[Option<HeldEdge>; 2]>,
    /// Whether the start curve holds a current-driven line off its own edge.
    pub hold: bool,
    /// Every run on the whole network at the fixed steps, with no reduction.
    pub exact: bool,
    pub solved: SolvedCounts,
}

/// Coupled runs by how they were solved, and the order checks made.
#[derive(Debug, Default)]
pub struct SolvedCounts {
    /// Transients in all, the order checks' second runs included.
    pub runs: AtomicUsize,
    pub reduced: AtomicUsize,
    pub whole: AtomicUsize,
    pub checks: AtomicUsize,
    /// Checks where the next order moved a figure and the order rose.
    pub raised: AtomicUsize,
}

impl SolvedCounts {
    /// Runs in all, reduced, whole, checks and raised.
    pub fn get(&self) -> [usize; 5] {
        [&self.runs, &self.reduced, &self.whole, &self.checks, &self.raised].map(|count| count.load(Ordering::Relaxed))
    }

    /// One line for a report.
    pub fn line(&self) -> String {
        let [runs, reduced, whole, checks, raised] = self.get();
        format!("{runs} coupled transients run in all: {reduced} results on the reduced network and {whole} on the whole, {checks} order checks, {raised} of which raised the order")
    }
}

/// The order a coupled run takes: a given one, or the lowest from a given one that the next agrees with.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Check {
    At(usize),
    From(usize),
}

/// A current-driven line's edge on the coupled network, times from its input's threshold crossing (s): the
/// final curve switched on from `start` over `ramp`, and the own edge that gives with every other line held.
#[derive(Debug, Clone)]
pub struct HeldEdge {
    pub start: f64,
    pub ramp: f64,
    pub own: OwnEdge,
}

impl<'a> Bus<'a> {
    pub fn new(library: &'a TimingLibrary, nets: &'a NetsFile, spef: &'a Spef) -> Result<Bus<'a>> {
        let mut lines = vec![];
        for entry in &nets.nets {
            let driver = &entry.driver;
            if driver.slew_ps.is_none() {
                bail!("net {}: coupled delay takes each line's input from the nets file's slew_ps, and this net has none", entry.name);
            }
            let when = (!driver.when.is_empty()).then_some(driver.when.as_str());
            let arc = library.arc(&driver.cell, &driver.from, &driver.to, when)?;
            let header = library.header(&driver.cell)?;
            let model = arc.ccsn.as_ref().map(|ccsn| Model::of(ccsn, &format!("{}:{}: {arc}", arc.source.display(), arc.line))).transpose()?;
            let spef_net = spef.net(&entry.name).with_context(|| format!("net {} is missing from the SPEF", entry.name))?;
            let fall = net_stage(library, spef_net, entry, false).with_context(|| format!("net {}", entry.name))?;
            let rise = net_stage(library, spef_net, entry, true).with_context(|| format!("net {}", entry.name))?;
            lines.push(LineSetup { entry, arc, header, model, grounded: [fall, rise] });
        }
        let mut bus = Bus { library, nets, spef, lines, couplings: vec![], own: vec![], hold: true, exact: false, solved: SolvedCounts::default() };
        let network = bus.network(&[], None)?.0;
        let count = bus.lines.len();
        bus.couplings = (0..count).map(|a| (0..count).map(|b| if a == b { 0.0 } else { network.coupling_between(a, b) }).collect()).collect();
        let own = (0..count).map(|index| Ok([bus.own_edge(index, false)?, bus.own_edge(index, true)?])).collect::<Result<Vec<_>>>()?;
        bus.own = own;
        Ok(bus)
    }

    /// The edge of a line driven by the held curves, with every other line held. Release 1 fits its switching
    /// ramp to the table's slew into a lumped load. On a long line that ramp outlasts the input's own ramp, and
    /// the driver pin starts to move tens of ps before the kit cell's does, so there the final curve is switched
    /// on over the input's ramp instead, placed so that the driver pin crosses its threshold when it does on
    /// release 1's fit. It is run while `own` is still empty, so with no hold.
    fn own_edge(&self, index: usize, rises: bool) -> Result<Option<HeldEdge>> {
        let line = &self.lines[index];
        let Source::Current(_, switched) = &line.grounded[usize::from(rises)].stage.source else {
            return Ok(None);
        };
        let name = &line.entry.name;
        let label = format!("own {} edge", if rises { "rise" } else { "fall" });
        let vdd = line.vdd();
        let level = if rises { line.header.output_threshold.rise * vdd } else { line.header.output_threshold.fall * vdd };
        let slew = line.entry.driver.slew_ps.context("a slew")? * 1e-12;
        let ramp = switched.ramp.min(line.header.ramp_shape()?.per_slew * slew);
        let (network, switches) = self.network(&[(index, rises)], Some(!rises))?;
        let alone = |start: f64, ramp: f64| -> Result<(transient::CoupledRun, LineRun)> {
            let mut runs = (0..self.lines.len()).map(|other| self.drive(other, (other == index).then_some(rises), !rises, 0.0)).collect::<Result<Vec<_>>>()?;
            if let Drive::Current { to: Some(to), .. } = &mut runs[index].drive {
                (to.start, to.ramp, to.hold) = (start, ramp, None);
            }
            let begin = runs.iter().filter_map(|run| first_time(&run.drive)).fold(0.0, f64::min) - 1e-12;
            let out = transient::run(&network, &runs, &switches, vdd, begin, Limits::CALCULATOR, name, &label)?;
            Ok((out, runs.swap_remove(index)))
        };
        let crossing = |out: &transient::CoupledRun| last_crossing(&out.times, &out.watched[index][0], level, rises).with_context(|| format!("net {name}, {label}: the driver pin never crosses {level:.4} V"));

        // The edge moves whole with its start, every other line being held
        let start = if ramp < switched.ramp {
            let fitted = crossing(&alone(switched.start, switched.ramp)?.0)?;
            fitted - crossing(&alone(0.0, ramp)?.0)?
        } else {
            switched.start
        };
        let (out, run) = alone(start, ramp)?;
        let own = OwnEdge::of(&out.times, &out.watched[index][0], run.start, run.end, &format!("{name}, {label}"))?;
        Ok(Some(HeldEdge { start, ramp, own }))
    }

    /// One coupled run at the order `check` asks for, or on the whole network where the bus is exact, with the
    /// order it took.
    #[allow(clippy::too_many_arguments)]
    pub(crate) fn transient(&self, network: &CoupledNetwork, runs: &[LineRun], switches: &[Switch], vdd: f64, begin: f64, (name, label): (&str, &str), victim: usize, check: Check) -> Result<(transient::CoupledRun, usize)> {
        let (out, order) = match check {
            _ if self.exact => (transient::run(network, runs, switches, vdd, begin, Limits::CALCULATOR, name, label)?, WHOLE),
            Check::At(order) => (transient::solve(network, runs, switches, vdd, begin, Limits::CALCULATOR, name, label, order, None)?, order),
            Check::From(from) => {
                self.solved.checks.fetch_add(1, Ordering::Relaxed);
                let (out, order) = transient::agreed(network, runs, switches, vdd, begin, Limits::CALCULATOR, name, label, &[victim], from)?;
                if order > from {
                    self.solved.raised.fetch_add(1, Ordering::Relaxed);
                }
                (out, order)
            }
        };
        self.solved.runs.fetch_add(out.runs, Ordering::Relaxed);
        let count = if out.reduced.is_some() { &self.solved.reduced } else { &self.solved.whole };
        count.fetch_add(1, Ordering::Relaxed);
        Ok((out, order))
    }

    /// Whether the coupled network's basis at `order` spans its interior, so that no run is reduced.
    pub fn spans(&self, order: usize) -> Result<bool> {
        Ok(self.exact || transient::spans(&self.network(&[], None)?.0, order))
    }

    pub fn line(&self, net: &str) -> Result<usize> {
        self.lines.iter().position(|line| line.entry.name == net).with_context(|| format!("net {net} is not in the nets file"))
    }

    /// The coupled network with each switching line's receivers at their first capacitance and a switch to the
    /// second past the threshold, and each held line's at the capacitance of the state it rests in.
    /// `switching` holds (line, line rises); None for the edges of a held line.
    pub(crate) fn network(&self, switching: &[(usize, bool)], held_high: Option<bool>) -> Result<(CoupledNetwork, Vec<Switch>)> {
        let mut given = vec![];
        let mut steps = vec![];
        for (index, line) in self.lines.iter().enumerate() {
            let caps = match switching.iter().find(|(switch, _)| *switch == index) {
                Some((_, rises)) => {
                    let pins = &line.grounded[usize::from(*rises)].stage.pins;
                    let level = if *rises { self.receiver_threshold(line.entry, true)? } else { self.receiver_threshold(line.entry, false)? };
                    for pin in pins {
                        steps.push((index, pin.pin.clone(), level, *rises, pin.second - pin.first));
                    }
                    pins.iter().map(|pin| (pin.pin.clone(), pin.first)).collect::<Vec<_>>()
                }
                None => {
                    let high = held_high.unwrap_or(false);
                    line.grounded[usize::from(high)].stage.pins.iter().map(|pin| (pin.pin.clone(), pin.second)).collect()
                }
            };
            let driver = format!("{}:{}", line.entry.driver.instance, line.entry.driver.to);
            given.push((line.entry.name.clone(), driver, caps));
        }
        let network = CoupledNetwork::build(self.spef, &given)?;
        let mut switches = vec![];
        for (index, pin, level, rising, step) in steps {
            let node = network.lines[index].receivers.iter().find(|receiver| receiver.pin == pin).with_context(|| format!("net {}: no receiver {pin}", self.lines[index].entry.name))?.node;
            if step != 0.0 {
                switches.push(Switch { node, level, rising, step });
            }
        }
        Ok((network, switches))
    }

    /// The receivers' input threshold in volts on a line's edge (the first receiver's library).
    pub(crate) fn receiver_threshold(&self, entry: &NetEntry, rising: bool) -> Result<f64> {
        let header = self.library.header(&entry.receivers[0].cell)?;
        let vdd = header.nominal_voltage;
        Ok(if rising { header.input_threshold.rise * vdd } else { header.input_threshold.fall * vdd })
    }

    /// The drive of a line whose edge is `rises`, its input crossing its threshold at `at` (s); or, with `rises`
    /// None, the line held at `high`.
    pub(crate) fn drive(&self, index: usize, rises: Option<bool>, high: bool, at: f64) -> Result<LineRun<'_, 'a>> {
        let line = &self.lines[index];
        let vdd = line.vdd();
        let name = &line.entry.name;
        let edge = rises.unwrap_or(high);
        let grounded = &line.grounded[usize::from(edge)];
        let (start, end) = match rises {
            Some(true) => (0.0, vdd),
            Some(false) => (vdd, 0.0),
            None => (if high { vdd } else { 0.0 }, if high { vdd } else { 0.0 }),
        };
        let drive = match (&grounded.stage.source, &line.model) {
            (Source::Ccsn(_), Some(model)) => {
                let caps = line.arc.ccsn_caps(line.header)?[usize::from(edge)];
                let input = match rises {
                    Some(rises) => {
                        let slew = line.entry.driver.slew_ps.context("a slew")? * 1e-12;
                        let (ramp, threshold) = line.header.ramp_shape()?.ramp(slew, model.input_rises(rises), vdd)?;
                        Waveform::new(ramp.times.iter().map(|t| t - threshold + at).collect(), ramp.volts)?
                    }
                    None => {
                        let level = if model.output_rises(true) == high { vdd } else { 0.0 };
                        Waveform::new(vec![at - 1e-12, at], vec![level, level])?
                    }
                };
                Drive::Ccsn { model, caps, input }
            }
            (Source::Current(_, switched), _) => {
                let curve = |high: bool| {
                    let curve = if high { line.arc.held_high.as_ref() } else { line.arc.held_low.as_ref() };
                    let curve = curve.with_context(|| format!("net {name}: {} has no held_{} curve", line.arc, if high { "high" } else { "low" }))?;
                    Holding::of(curve, &format!("net {name}"))
                };
                match rises {
                    Some(rises) => {
                        let (start, ramp, hold) = match self.own.get(index).and_then(|own| own[usize::from(rises)].as_ref()) {
                            Some(edge) => (edge.start, edge.ramp, self.hold.then_some(Hold { own: &edge.own, offset: at })),
                            None => (switched.start, switched.ramp, None),
                        };
                        let to = Switching { to: curve(rises)?, start: at + start, ramp, hold };
                        Drive::Current { from: curve(!rises)?, to: Some(to) }
                    }
                    None => Drive::Current { from: curve(high)?, to: None },
                }
            }
            (Source::Thevenin(fit), _) => {
                let driver = fit.driver;
                let source = match rises {
                    Some(_) => Waveform::new(vec![at + driver.start - 1e-12, at + driver.start, at + driver.start + driver.ramp.max(1e-15)], vec![start, start, end])?,
                    None => Waveform::new(vec![at - 1e-12, at], vec![start, start])?,
                };
                Drive::Thevenin { source, rd: driver.rd }
            }
            (Source::Ccsn(_), None) => bail!("net {name}: a CCS noise result with no model"),
        };
        Ok(LineRun { drive, start, end })
    }

    /// The coupling of every line to `victim`, F.
    pub fn couplings_to(&self, victim: usize) -> &[f64] {
        &self.couplings[victim]
    }
}

/// The victim's figures at one offset: times from its input's threshold crossing, s.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub tau: f64,
    /// The driver pin's last crossing of the output threshold.
    pub cell: f64,
    /// Each receiver pin's last crossing of its input threshold.
    pub pins: Vec<(String, f64)>,
    /// The latest of them.
    pub delay: f64,
    pub steps: usize,
}

/// The victim line `victim` at its edge `rises` with the lines of `aggressors` switching in `mode` at `tau`
/// after it, and every other line held at the victim's starting level.
pub fn point(bus: &Bus, victim: usize, rises: bool, mode: Mode, aggressors: &[usize], tau: f64) -> Result<Point> {
    Ok(point_at(bus, victim, rises, mode, aggressors, tau, Check::From(0))?.0)
}

/// As `point`, at the order `check` asks for, with the order taken.
#[allow(clippy::too_many_arguments)]
pub fn point_at(bus: &Bus, victim: usize, rises: bool, mode: Mode, aggressors: &[usize], tau: f64, check: Check) -> Result<(Point, usize)> {
    let name = &bus.lines[victim].entry.name;
    let label = format!("{} {}, {} aggressors at {:.3} ps", mode.name(), if rises { "rise" } else { "fall" }, aggressors.len(), tau * 1e12);
    let aggressor_rises = mode.aggressor_rises(rises);
    let mut switching = vec![(victim, rises)];
    if let Some(edge) = aggressor_rises {
        switching.extend(aggressors.iter().map(|line| (*line, edge)));
    }
    let held_high = !rises;
    let (network, switches) = bus.network(&switching, Some(held_high))?;
    let mut runs = vec![];
    for index in 0..bus.lines.len() {
        let run = match switching.iter().find(|(line, _)| *line == index) {
            Some((_, edge)) => bus.drive(index, Some(*edge), held_high, if index == victim { 0.0 } else { tau })?,
            None => bus.drive(index, None, held_high, 0.0)?,
        };
        runs.push(run);
    }
    let begin = runs.iter().filter_map(|run| first_time(&run.drive)).fold(0.0, f64::min) - 1e-12;
    let vdd = bus.lines[victim].vdd();
    let (out, order) = bus.transient(&network, &runs, &switches, vdd, begin, (name, &label), victim, check)?;

    // Last crossings on the victim's edge
    let line = &bus.lines[victim];
    let header = line.header;
    let output_level = if rises { header.output_threshold.rise * vdd } else { header.output_threshold.fall * vdd };
    let input_level = bus.receiver_threshold(line.entry, rises)?;
    let watched = &out.watched[victim];
    let cell = last_crossing(&out.times, &watched[0], output_level, rises).with_context(|| format!("net {name}, {label}: the driver pin never crosses {output_level:.4} V"))?;
    let mut pins = vec![];
    for (receiver, volts) in network.lines[victim].receivers.iter().zip(&watched[1..]) {
        let time = last_crossing(&out.times, volts, input_level, rises).with_context(|| format!("net {name}, {label}: {} never crosses {input_level:.4} V", receiver.pin))?;
        pins.push((receiver.pin.clone(), time));
    }
    let delay = pins.iter().map(|(_, time)| *time).fold(f64::NEG_INFINITY, f64::max);
    Ok((Point { tau, cell, pins, delay, steps: out.steps }, order))
}

/// The first time a drive moves, s.
pub(crate) fn first_time(drive: &Drive) -> Option<f64> {
    match drive {
        Drive::Ccsn { input, .. } | Drive::Thevenin { source: input, .. } => Some(input.times[0]),
        Drive::Current { to, .. } => to.as_ref().map(|to| to.hold.as_ref().map_or(to.start, |hold| to.start.min(hold.own.full + hold.offset))),
    }
}

/// One row of the coupled-delay table.
#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub net: String,
    pub rising: bool,
    pub mode: Mode,
    /// Aggressors switching: none in quiet mode.
    pub aggressors: Vec<String>,
    /// The extreme's τ; none in quiet mode.
    pub tau: Option<f64>,
    /// The extreme; none where the aggressors' glitch alone crosses the threshold.
    pub point: Option<Point>,
    /// Where opposite aggressors switch on the settled victim and one of its pins crosses its threshold
    /// after them: that run.
    pub glitch: Option<Point>,
    /// The release-1 grounded delay to the latest pin, s.
    pub grounded: f64,
    pub driver_model: &'static str,
    /// Transients run for the row.
    pub runs: usize,
}

impl Row {
    pub fn delay(&self) -> Option<f64> {
        self.point.as_ref().map(|point| point.delay)
    }

    pub fn delta(&self) -> Option<f64> {
        self.delay().map(|delay| delay - self.grounded)
    }
}

/// The τ range of a victim and its aggressors: from before the aggressors' own latest crossings to past the
/// victim's, each by REACH slews.
pub fn range(bus: &Bus, victim: usize, rises: bool, mode: Mode, aggressors: &[usize]) -> Result<(f64, f64)> {
    let (_, delay, slew) = bus.lines[victim].latest(rises);
    let edge = mode.aggressor_rises(rises).context("a held mode has no range")?;
    let before = aggressors.iter().map(|line| {
        let (_, delay, slew) = bus.lines[*line].latest(edge);
        delay + REACH * slew
    });
    let low = -before.fold(0.0, f64::max);
    Ok((low, delay + REACH * slew))
}

/// Where opposite aggressors switch on the settled victim.
pub fn settled_tau(bus: &Bus, victim: usize, rises: bool) -> f64 {
    let (_, delay, slew) = bus.lines[victim].latest(rises);
    delay + SETTLED_AFTER * slew
}

/// The quiet row, or the extreme over τ of `mode` with the `count` nearest aggressors: the largest delay
/// opposite, the smallest the same way.
pub fn row(bus: &Bus, victim: usize, rises: bool, mode: Mode, count: usize) -> Result<Row> {
    let line = &bus.lines[victim];
    let grounded_result = &line.grounded[usize::from(rises)];
    let (_, grounded, _) = line.latest(rises);
    let mut row = Row {
        net: line.entry.name.clone(),
        rising: rises,
        mode,
        aggressors: vec![],
        tau: None,
        point: None,
        glitch: None,
        grounded,
        driver_model: grounded_result.driver_model,
        runs: 0,
    };
    if mode == Mode::Quiet {
        row.point = Some(point(bus, victim, rises, mode, &[], 0.0)?);
        row.runs = 1;
        return Ok(row);
    }
    let mut order = 0;
    let aggressors = super::nearest(victim, bus.couplings_to(victim), count)?;
    row.aggressors = aggressors.iter().map(|index| bus.lines[*index].entry.name.clone()).collect();
    if mode == Mode::Opposite {
        let tau = settled_tau(bus, victim, rises);
        let (late, agreed) = point_at(bus, victim, rises, mode, &aggressors, tau, Check::From(order))?;
        order = agreed;
        row.runs += 1;
        if late.delay > tau {
            row.glitch = Some(late);
            return Ok(row);
        }
    }
    let extreme = if mode == Mode::Opposite { Extreme::Largest } else { Extreme::Smallest };
    let what = format!("net {} {} {} with {count} aggressors", line.entry.name, if rises { "rise" } else { "fall" }, mode.name());

    // The search at one order, checked against the next at its extreme; where that moves a figure, the order
    // rises and the search runs again
    loop {
        let mut points: Vec<Point> = vec![];
        let mut evaluate = |taus: &[f64]| -> Result<Vec<f64>> {
            let mut delays = vec![];
            for tau in taus {
                let found = point_at(bus, victim, rises, mode, &aggressors, *tau, Check::At(order))?.0;
                delays.push(found.delay);
                points.push(found);
            }
            Ok(delays)
        };
        let searched = search::extreme(&mut evaluate, range(bus, victim, rises, mode, &aggressors)?, SEARCH, extreme, &what)?;
        row.runs += points.len();
        let agreed = if bus.spans(order)? {
            order
        } else {
            row.runs += 1;
            point_at(bus, victim, rises, mode, &aggressors, searched.tau, Check::From(order))?.1
        };
        if agreed == order {
            row.tau = Some(searched.tau);
            row.point = Some(points.iter().find(|found| found.tau == searched.tau).cloned().context("the extreme's point")?);
            return Ok(row);
        }
        order = agreed;
    }
}
