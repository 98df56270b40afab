//! Every line of a coupled network driven at once, by Gear's second order on steps of powers of two.

use anyhow::{Context, Result, bail};
use crate::numeric::{PortNewton, newton_at_ports};
use nalgebra::{DMatrix, DVector};

use super::network::CoupledNetwork;
use crate::ccsn::{Caps, Model};
use crate::net::measure::{Waveform, last_crossing};
use crate::liberty::Curve;

/// Each input edge is cut into at least this many steps; the shortest into this many of the smallest.
pub const EDGE_STEPS: f64 = 128.0;
/// Steps grow while no node moves more than this share of the supply in one, and shrink past twice it.
pub const STEP_MOVE: f64 = 1.0 / 400.0;
/// Under local error control a step that overlaps an edge is no longer than this share of it.
pub const EDGE_STEPS_CONTROLLED: f64 = 16.0;
/// The longest step is the smallest times 2^LONGEST.
pub const LONGEST: u32 = 16;
/// On the reduced network the step is set by Gear-2's local error, held within this share of the supply, and
/// no step moves a node by more than STEP_MOVE_MOST of it.
pub const STEP_ERROR: f64 = 2e-5;
pub const STEP_MOVE_MOST: f64 = 0.05;
/// Gear-2's local error over the distance of its step from the quadratic through the last three points.
const GEAR_ERROR: f64 = 2.0 / 11.0;
/// Every watched node ends within this share of the supply from its final level.
pub const SETTLED: f64 = 0.005;
/// Newton at one step: iterations allowed, the move that ends it, and the largest move one iteration takes.
pub const NEWTON_VOLTS: f64 = 1e-9;
pub const NEWTON_MOST: f64 = 0.25;

/// The counts a run keeps to: time steps in all and Newton iterations at one step.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Limits {
    pub steps: usize,
    pub newton: usize,
}

impl Limits {
    pub const CALCULATOR: Limits = Limits { steps: 200_000, newton: 60 };
}

/// A holding curve as a source: current into the network at a node voltage, with its slope; the ends go on
/// along their last pieces.
#[derive(Debug, Clone, PartialEq)]
pub struct Holding {
    volts: Vec<f64>,
    amps: Vec<f64>,
}

impl Holding {
    /// From Liberty's curve of current into the output pin.
    pub fn of(curve: &Curve, name: &str) -> Result<Holding> {
        let mut points: Vec<(f64, f64)> = curve.volts.iter().copied().zip(curve.amps.iter().map(|i| -i)).collect();
        points.sort_by(|a, b| a.0.total_cmp(&b.0));
        if points.len() < 2 || points.windows(2).any(|pair| !(pair[1].0 > pair[0].0)) || points.iter().any(|(v, i)| !(v.is_finite() && i.is_finite())) {
            bail!("{name}: a holding curve needs two or more distinct, finite voltages");
        }
        Ok(Holding { volts: points.iter().map(|p| p.0).collect(), amps: points.iter().map(|p| p.1).collect() })
    }

    pub fn at(&self, v: f64) -> (f64, f64) {
        let k = self.volts.partition_point(|x| *x <= v).clamp(1, self.volts.len() - 1);
        let slope = (self.amps[k] - self.amps[k - 1]) / (self.volts[k] - self.volts[k - 1]);
        (self.amps[k - 1] + slope * (v - self.volts[k - 1]), slope)
    }
}

/// What drives one line.
#[derive(Debug, Clone)]
pub enum Drive<'m, 'l> {
    /// The arc's CCS noise model with its input waveform; a held line has a flat input at a rail, and its caps
    /// are those of the edge that ends at that rail.
    Ccsn { model: &'m Model<'l>, caps: Caps, input: Waveform },
    /// The held curves: the start level's, and on an edge the final level's switched on as `to` gives; a held
    /// line has the one curve.
    Current { from: Holding, to: Option<Switching<'m>> },
    /// A source waveform in volts behind `rd` Ω.
    Thevenin { source: Waveform, rd: f64 },
}

/// The final level's curve of a current-driven edge, switched on linearly from `start` over `ramp` (s) as
/// release 1 fitted it, and the start level's curve with it while `hold` lasts. With no hold the start curve
/// drives alone until `start` and lets go there at once.
#[derive(Debug, Clone)]
pub struct Switching<'m> {
    pub to: Holding,
    pub start: f64,
    pub ramp: f64,
    pub hold: Option<Hold<'m>>,
}

/// The start curve holds in full until the line's own edge has moved HOLD_FULL of the swing, and has let go
/// linearly by HOLD_GONE. With the hand-over anywhere from 3-8 % to 8-15 % bus3_rc's NAND2xp5 line meets ngspice
/// on all four same-direction rows, which a blend over the whole fitted ramp misses.
pub const HOLD_FULL: f64 = 0.05;
pub const HOLD_GONE: f64 = 0.10;

/// A current-driven line's own edge with every other line held, its input crossing its threshold at 0: the
/// driver pin's voltage up to just past HOLD_GONE, and the times it passes HOLD_FULL and HOLD_GONE (s).
#[derive(Debug, Clone, PartialEq)]
pub struct OwnEdge {
    pub path: Waveform,
    pub full: f64,
    pub gone: f64,
}

impl OwnEdge {
    /// From the driver pin's `volts` on `times` of a run with no hold, its edge going from `start` to `end`.
    pub fn of(times: &[f64], volts: &[f64], start: f64, end: f64, name: &str) -> Result<OwnEdge> {
        if times.len() != volts.len() || times.len() < 2 {
            bail!("net {name}: an own edge of {} times and {} voltages", times.len(), volts.len());
        }
        let passes = |share: f64| -> Result<f64> {
            let level = start + share * (end - start);
            let past = |v: f64| if end > start { v >= level } else { v <= level };
            let k = volts.iter().position(|v| past(*v)).with_context(|| format!("net {name}: the driver pin's own edge never moves {:.0} % of the swing", share * 100.0))?;
            if k == 0 {
                bail!("net {name}: the driver pin's own edge starts {:.0} % of the swing off its rail", share * 100.0);
            }
            let (v0, v1) = (volts[k - 1], volts[k]);
            Ok(times[k - 1] + (times[k] - times[k - 1]) * (level - v0) / (v1 - v0))
        };
        let (full, gone) = (passes(HOLD_FULL)?, passes(HOLD_GONE)?);
        let kept = (times.partition_point(|t| *t <= gone) + 1).clamp(2, times.len());
        Ok(OwnEdge { path: Waveform::new(times[..kept].to_vec(), volts[..kept].to_vec())?, full, gone })
    }
}

/// The start curve's hold on a current-driven edge: `own` moved `offset` s later.
#[derive(Debug, Clone)]
pub struct Hold<'m> {
    pub own: &'m OwnEdge,
    pub offset: f64,
}

impl Hold<'_> {
    /// The share of the start curve's pull at `time`.
    pub fn share(&self, time: f64) -> f64 {
        let (full, gone) = (self.own.full + self.offset, self.own.gone + self.offset);
        if time <= full {
            1.0
        } else if time >= gone {
            0.0
        } else {
            (gone - time) / (gone - full)
        }
    }
}

impl Switching<'_> {
    /// The final curve's share at `time`.
    pub fn share(&self, time: f64) -> f64 {
        if time <= self.start {
            0.0
        } else if self.ramp <= 0.0 || time >= self.start + self.ramp {
            1.0
        } else {
            (time - self.start) / self.ramp
        }
    }

    /// Current into the driver pin at `volts` and `time` from the start curve `from` and the final one, with
    /// its slope.
    pub fn current(&self, from: &Holding, volts: f64, time: f64) -> (f64, f64) {
        let share = self.share(time);
        let (i_to, slope_to) = self.to.at(volts);
        let (i_from, slope_from) = from.at(volts);
        match &self.hold {
            // The start curve acts only on the pin's move off its own edge. Along that edge the final curve
            // alone gives the tables' delay and slew, so release 1's fit stays exact with no coupling.
            Some(hold) => {
                let held = hold.share(time);
                let (i_own, _) = from.at(hold.own.path.at(time - hold.offset));
                (held * (i_from - i_own) + share * i_to, held * slope_from + share * slope_to)
            }
            None if time <= self.start => (i_from, slope_from),
            None => (share * i_to, share * slope_to),
        }
    }
}

impl Drive<'_, '_> {
    /// Where the drive's own edge starts and ends, s; None for a held line.
    fn edge(&self) -> Option<(f64, f64)> {
        match self {
            Drive::Ccsn { input, .. } | Drive::Thevenin { source: input, .. } => edge_span(input),
            Drive::Current { to, .. } => to.as_ref().map(|to| {
                let end = to.start + to.ramp.max(0.0);
                match &to.hold {
                    Some(hold) => (to.start.min(hold.own.full + hold.offset), end.max(hold.own.gone + hold.offset)),
                    None => (to.start, end),
                }
            }),
        }
    }
}

/// The first and last times a waveform moves, or None where it is flat.
fn edge_span(wave: &Waveform) -> Option<(f64, f64)> {
    let moves = |k: usize| (wave.volts[k + 1] - wave.volts[k]).abs() > 1e-12;
    let first = (0..wave.volts.len() - 1).find(|k| moves(*k))?;
    let last = (0..wave.volts.len() - 1).rev().find(|k| moves(*k))?;
    Some((wave.times[first], wave.times[last + 1]))
}

/// A receiver pin whose capacitance steps by `step` (F) once its node passes `level` (V) going `rising`.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Switch {
    pub node: usize,
    pub level: f64,
    pub rising: bool,
    pub step: f64,
}

/// One line's part in a run: its drive and the level (V) its nodes end at.
#[derive(Debug, Clone)]
pub struct LineRun<'m, 'l> {
    pub drive: Drive<'m, 'l>,
    pub start: f64,
    pub end: f64,
}

/// Node voltages of one run on its time steps.
#[derive(Debug, Clone, PartialEq)]
pub struct CoupledRun {
    pub times: Vec<f64>,
    /// Per line: its driver node, then each of its receivers' nodes, V.
    pub watched: Vec<Vec<Vec<f64>>>,
    pub steps: usize,
    pub newton: usize,
    pub factorisations: usize,
    /// Each step's power of two over the smallest, to take the same steps again.
    pub powers: Vec<u32>,
    /// Krylov columns and interior nodes where the network was reduced; None for the whole network.
    pub reduced: Option<(usize, usize)>,
    /// Transients behind this one: more than one where orders were compared.
    pub runs: usize,
}

/// Krylov blocks a port tried in turn; an order index of WHOLE or past it is the whole network.
pub const ORDERS: [usize; 4] = [2, 4, 6, 8];
pub const WHOLE: usize = ORDERS.len();
/// Two orders agree where a switching line's last middle crossing and slew move by no more than this share of
/// the larger, and a held line's peak by no more than PEAK_AGREE (V).
pub const AGREE: f64 = 0.001;
pub const PEAK_AGREE: f64 = 1e-3;

/// Every line's driver and receiver nodes, then the interior's nodes.
fn ports(network: &CoupledNetwork) -> (Vec<usize>, Vec<usize>) {
    let mut ports: Vec<usize> = vec![];
    for line in &network.lines {
        for node in std::iter::once(line.driver).chain(line.receivers.iter().map(|receiver| receiver.node)) {
            if !ports.contains(&node) {
                ports.push(node);
            }
        }
    }
    let interior = (0..network.nodes.len()).filter(|node| !ports.contains(node)).collect();
    (ports, interior)
}

/// Whether the order's basis would span the interior, so that the network runs whole.
pub fn spans(network: &CoupledNetwork, order: usize) -> bool {
    let (ports, interior) = ports(network);
    order >= WHOLE || interior.is_empty() || ORDERS[order] * ports.len() >= interior.len()
}

/// A network's pencil on its states: every line's driver and receiver nodes and the drivers' internal nodes as
/// themselves, then the interior's Krylov coordinates.
struct Pencil {
    conductance: DMatrix<f64>,
    cell: DMatrix<f64>,
    ground: Vec<f64>,
    initial: DVector<f64>,
    /// Each unknown's state, where it has one of its own.
    state: Vec<Option<usize>>,
    /// States that are node voltages.
    volts: Vec<usize>,
    reduced: Option<(usize, usize)>,
}

impl Pencil {
    /// The pencil of `conductance` and `cell` (the drivers' internal nodes past the network's) with the
    /// network's ground capacitances, reduced to ORDERS[order] blocks a port by congruence.
    fn of(network: &CoupledNetwork, conductance: &DMatrix<f64>, cell: &DMatrix<f64>, initial: &DVector<f64>, order: usize, name: &str) -> Result<Pencil> {
        let (n, m) = (network.nodes.len(), conductance.nrows());
        let whole = || Pencil {
            conductance: conductance.clone(),
            cell: cell.clone(),
            ground: network.ground.clone(),
            initial: initial.clone(),
            state: (0..m).map(Some).collect(),
            volts: (0..n).collect(),
            reduced: None,
        };
        let (ports, interior) = ports(network);
        let size = interior.len();
        if spans(network, order) {
            return Ok(whole());
        }

        // Block Arnoldi on the interior, its conductance factored once
        let g_ii = DMatrix::from_fn(size, size, |i, j| conductance[(interior[i], interior[j])]);
        let c_ii = DMatrix::from_fn(size, size, |i, j| cell[(interior[i], interior[j])] + if i == j { network.ground[interior[i]] } else { 0.0 });
        let factor = g_ii.cholesky().with_context(|| format!("net {name}: the interior conductance block is singular, so a node reaches no port through resistors"))?;
        let b = DMatrix::from_fn(size, ports.len(), |i, j| -conductance[(interior[i], ports[j])]);
        let room = ORDERS[order] * ports.len();
        let mut basis: Vec<DVector<f64>> = vec![];
        let mut block = crate::dcalc::reduced::extend(&mut basis, &factor.solve(&b), room);
        while basis.len() < room && !block.is_empty() {
            let product = &c_ii * DMatrix::from_columns(&block);
            block = crate::dcalc::reduced::extend(&mut basis, &factor.solve(&product), room);
        }

        // Kept unknowns as unit columns, then the basis on the interior's rows
        let kept: Vec<usize> = ports.iter().copied().chain(n..m).collect();
        let states = kept.len() + basis.len();
        let mut x = DMatrix::<f64>::zeros(m, states);
        let mut state = vec![None; m];
        for (column, node) in kept.iter().enumerate() {
            x[(*node, column)] = 1.0;
            state[*node] = Some(column);
        }
        for (k, vector) in basis.iter().enumerate() {
            for (i, node) in interior.iter().enumerate() {
                x[(*node, kept.len() + k)] = vector[i];
            }
        }
        let mut full = cell.clone();
        for node in &interior {
            full[(*node, *node)] += network.ground[*node];
        }
        let mut ground = vec![0.0; states];
        for (column, node) in ports.iter().enumerate() {
            ground[column] = network.ground[*node];
        }
        let xt = x.transpose();
        let pencil = Pencil {
            conductance: &xt * conductance * &x,
            cell: &xt * &full * &x,
            ground,
            // Every line starts flat, which the first block spans exactly
            initial: &xt * initial,
            state,
            volts: (0..ports.len()).collect(),
            reduced: Some((basis.len(), size)),
        };
        if pencil.conductance.iter().chain(pencil.cell.iter()).any(|value| !value.is_finite()) {
            bail!("net {name}: the reduced network holds a value that is no number");
        }
        Ok(pencil)
    }
}

/// A nonlinear source at one or two unknowns of a line.
struct Source {
    line: usize,
    /// The unknowns it drives: the internal node first for a two-stage model.
    nodes: Vec<usize>,
}

fn stamp(matrix: &mut DMatrix<f64>, a: usize, b: usize, value: f64) {
    matrix[(a, a)] += value;
    matrix[(b, b)] += value;
    matrix[(a, b)] -= value;
    matrix[(b, a)] -= value;
}

type Factored = (nalgebra::LU<f64, nalgebra::Dyn, nalgebra::Dyn>, DMatrix<f64>, DMatrix<f64>);

/// Runs every line of `network` with `lines` (one a line, in the network's order) from `begin` until every
/// watched node has settled at its line's end level, on the whole network. `name` and `mode` head every error.
#[allow(clippy::too_many_arguments)]
pub fn run(network: &CoupledNetwork, lines: &[LineRun], switches: &[Switch], vdd: f64, begin: f64, limits: Limits, name: &str, mode: &str) -> Result<CoupledRun> {
    solve(network, lines, switches, vdd, begin, limits, name, mode, WHOLE, None)
}

/// As `run`, on the network reduced to ORDERS[order] Krylov blocks a port (WHOLE or past: the whole network).
/// With `grid`, the steps of an earlier run are taken again in turn before the run goes on by its own.
#[allow(clippy::too_many_arguments)]
pub fn solve(network: &CoupledNetwork, lines: &[LineRun], switches: &[Switch], vdd: f64, begin: f64, limits: Limits, name: &str, mode: &str, order: usize, grid: Option<&[u32]>) -> Result<CoupledRun> {
    if lines.len() != network.lines.len() {
        bail!("net {name}, {mode}: {} drives for {} lines", lines.len(), network.lines.len());
    }
    let n = network.nodes.len();

    // Unknowns: the network's nodes, then the internal node of each two-stage model
    let mut internal = vec![None; lines.len()];
    let mut m = n;
    for (index, line) in lines.iter().enumerate() {
        if let Drive::Ccsn { model, .. } = &line.drive
            && model.last.is_some()
        {
            internal[index] = Some(m);
            m += 1;
        }
    }

    // Conductances, the drivers' own capacitances and the Miller terms of each line's input
    let mut conductance = DMatrix::<f64>::zeros(m, m);
    for resistor in &network.resistors {
        stamp(&mut conductance, resistor.a, resistor.b, 1.0 / resistor.value);
    }
    let mut cell = DMatrix::<f64>::zeros(m, m);
    for (a, b, value) in &network.couplings {
        stamp(&mut cell, *a, *b, *value);
    }
    let mut miller_at: Vec<Option<(usize, f64)>> = vec![None; lines.len()];
    let mut changing: Vec<Changing> = vec![];
    let mut sources = vec![];
    let mut initial = DVector::<f64>::zeros(m);
    for (index, line) in lines.iter().enumerate() {
        let d = network.lines[index].driver;
        let first = network.lines[index].first;
        let last = network.lines.get(index + 1).map_or(n, |next| next.first);
        for node in first..last {
            initial[node] = line.start;
        }
        match &line.drive {
            Drive::Ccsn { model, caps, input } => {
                let v_in = input.volts[0];
                let input_rises = input.volts[input.volts.len() - 1] > v_in;
                let output_rises = if edge_span(input).is_some() { model.output_rises(input_rises) } else { line.end > line.start };
                let internal_rises = model.first.output_rises(input_rises);
                if caps.output_change != 0.0 {
                    let rises = if edge_span(input).is_some() { output_rises } else { line.start > 0.5 * vdd };
                    let at = sources.iter().map(|source: &Source| source.nodes.len()).sum::<usize>() + usize::from(model.last.is_some());
                    changing.push(Changing { at, node: d, caps: *caps, rises });
                }
                match (&model.last, internal[index]) {
                    (Some(stage), Some(k)) => {
                        let (miller_first, miller_last) = (model.first.miller(internal_rises), stage.miller(output_rises));
                        cell[(k, k)] += caps.internal + miller_first + caps.feedback;
                        cell[(k, d)] -= caps.feedback;
                        cell[(d, k)] -= miller_last;
                        cell[(d, d)] += miller_last + caps.output;
                        miller_at[index] = Some((k, miller_first));
                        let rest = model.first.rest(v_in).with_context(|| format!("net {name}, {mode}: line {}", network.lines[index].net))?;
                        initial[k] = rest;
                        sources.push(Source { line: index, nodes: vec![k, d] });
                    }
                    _ => {
                        let miller = model.first.miller(output_rises);
                        cell[(d, d)] += miller + caps.output;
                        miller_at[index] = Some((d, miller));
                        sources.push(Source { line: index, nodes: vec![d] });
                    }
                }
            }
            Drive::Current { .. } => sources.push(Source { line: index, nodes: vec![d] }),
            Drive::Thevenin { rd, .. } => {
                if !(*rd > 0.0 && rd.is_finite()) {
                    bail!("net {name}, {mode}: line {} has a Thevenin resistance of {rd} Ω", network.lines[index].net);
                }
                conductance[(d, d)] += 1.0 / rd;
            }
        }
    }

    // The reduced pencil, its states' places and the sources moved onto them
    let pencil = Pencil::of(network, &conductance, &cell, &initial, order, name)?;
    let m = pencil.conductance.nrows();
    let state = |node: usize| pencil.state[node].expect("a port or driver node");
    let conductance = pencil.conductance;
    let cell = pencil.cell;
    let mut ground = pencil.ground;
    let initial = pencil.initial;
    for source in &mut sources {
        for node in &mut source.nodes {
            *node = state(*node);
        }
    }
    for miller in miller_at.iter_mut().flatten() {
        miller.0 = state(miller.0);
    }
    for one in &mut changing {
        one.node = state(one.node);
    }
    let switches: Vec<Switch> = switches.iter().map(|switch| Switch { node: state(switch.node), ..*switch }).collect();
    let capacitance = |ground: &[f64]| {
        let mut c = cell.clone();
        for (i, value) in ground.iter().enumerate() {
            c[(i, i)] += value;
        }
        c
    };
    let source_nodes: Vec<usize> = sources.iter().flat_map(|source| source.nodes.iter().copied()).collect();

    // Steps: the smallest cuts the shortest edge, and each step is the smallest times a power of two
    let edges: Vec<(f64, f64)> = lines.iter().filter_map(|line| line.drive.edge()).collect();
    let shortest = edges.iter().map(|(start, end)| end - start).filter(|length| *length > 0.0).fold(f64::INFINITY, f64::min);
    let smallest = if shortest.is_finite() { shortest / EDGE_STEPS } else { 1e-15 };
    let last_edge = edges.iter().map(|(_, end)| *end).fold(begin, f64::max);
    // A step that overlaps an edge is no longer than that edge's share
    let share = if order < WHOLE { EDGE_STEPS_CONTROLLED } else { EDGE_STEPS };
    let too_long = |time: f64, step: f64| edges.iter().any(|(start, end)| time + step > *start && time < *end && step > (end - start) / share);

    let mut x = initial;
    let mut before = x.clone();
    let mut older = x.clone();
    let controlled = order < WHOLE;
    let mut inputs_before: Vec<(f64, f64)> = lines.iter().map(|line| if let Drive::Ccsn { input, .. } = &line.drive { (input.at(begin), input.at(begin)) } else { (0.0, 0.0) }).collect();
    let mut watch: Vec<Vec<usize>> = vec![];
    for line in &network.lines {
        let mut nodes = vec![state(line.driver)];
        nodes.extend(line.receivers.iter().map(|receiver| state(receiver.node)));
        watch.push(nodes);
    }
    let mut out = CoupledRun {
        times: vec![begin],
        watched: watch.iter().map(|nodes| nodes.iter().map(|node| vec![x[*node]]).collect()).collect(),
        steps: 0,
        newton: 0,
        factorisations: 0,
        powers: vec![],
        reduced: pencil.reduced,
        runs: 1,
    };
    let mut switched = vec![false; switches.len()];
    let mut c_now = capacitance(&ground);
    let mut factors: Vec<((u32, u32), Factored)> = vec![];
    let (mut power, mut power_before) = (0u32, 0u32);
    let mut time = begin;
    loop {
        // The next step: within an edge no longer than its share
        let mut step = smallest * f64::from(1u32 << power);
        match grid.and_then(|grid| grid.get(out.steps)) {
            Some(given) => {
                power = *given;
                step = smallest * f64::from(1u32 << power);
            }
            None => {
                while power > 0 && too_long(time, step) {
                    power -= 1;
                    step = smallest * f64::from(1u32 << power);
                }
            }
        }
        out.powers.push(power);
        let next = time + step;
        let (a0, a1, a2) = if out.steps == 0 {
            (1.0, -1.0, 0.0)
        } else {
            let w = f64::from(1u32 << power) / f64::from(1u32 << power_before);
            ((1.0 + 2.0 * w) / (1.0 + w), -(1.0 + w), w * w / (1.0 + w))
        };
        let key = if out.steps == 0 { (power, u32::MAX) } else { (power, power_before) };
        if !factors.iter().any(|(known, _)| *known == key) {
            let lu = (&c_now * (a0 / step) + &conductance).lu();
            let mut z = DMatrix::<f64>::zeros(m, source_nodes.len());
            for (column, node) in source_nodes.iter().enumerate() {
                let mut unit = DVector::<f64>::zeros(m);
                unit[*node] = 1.0;
                let solved = lu.solve(&unit).with_context(|| format!("net {name}, {mode}: a singular network matrix at {:.3} ps", next * 1e12))?;
                z.set_column(column, &solved);
            }
            let z_sources = DMatrix::from_fn(source_nodes.len(), source_nodes.len(), |i, j| z[(source_nodes[i], j)]);
            factors.push((key, (lu, z, z_sources)));
            out.factorisations += 1;
        }
        let (lu, z, z_sources) = &factors.iter().find(|(known, _)| *known == key).expect("factored").1;

        // History, Miller terms and the Thevenin sources
        let mut history = -(&c_now * (&x * a1 + &before * a2)) / step;
        let mut inputs_now = vec![0.0; lines.len()];
        for (index, line) in lines.iter().enumerate() {
            match &line.drive {
                Drive::Ccsn { input, .. } => {
                    let v_in = input.at(next);
                    inputs_now[index] = v_in;
                    if let Some((node, miller)) = miller_at[index] {
                        let (one, two) = inputs_before[index];
                        history[node] += miller * (a0 * v_in + a1 * one + a2 * two) / step;
                    }
                }
                Drive::Thevenin { source, rd } => history[state(network.lines[index].driver)] += source.at(next) / rd,
                Drive::Current { .. } => {}
            }
        }
        let base = lu.solve(&history).with_context(|| format!("net {name}, {mode}: a singular network matrix at {:.3} ps", next * 1e12))?;

        // Newton on every source node at once: y = base + Z F(y). The changing part of a CCS noise driver's own
        // output capacitance is no part of the matrix: its charge's current joins the stage's at the driver pin.
        let held: Vec<f64> = changing.iter().map(|one| a1 * one.charge(x[one.node], vdd).0 + a2 * one.charge(before[one.node], vdd).0).collect();
        let sources_at = |y: &[f64]| -> Result<(DVector<f64>, DMatrix<f64>)> {
            let (mut f, mut jacobian) = currents(&sources, lines, &inputs_now, next, y, name)?;
            for (one, held) in changing.iter().zip(&held) {
                let (charge, change) = one.charge(y[one.at], vdd);
                f[one.at] -= (a0 * charge + held) / step;
                jacobian[(one.at, one.at)] -= a0 * change / step;
            }
            Ok((f, jacobian))
        };
        let count = source_nodes.len();
        let mut y: Vec<f64> = source_nodes.iter().map(|node| if out.steps == 0 { x[*node] } else { x[*node] + (x[*node] - before[*node]) * step / (smallest * f64::from(1u32 << power_before)) }).collect();
        if count > 0 {
            let at_ports = DVector::from_fn(count, |i, _| base[source_nodes[i]]);
            match newton_at_ports(&mut y, &at_ports, z_sources, limits.newton, NEWTON_MOST * vdd, NEWTON_VOLTS, &mut |y| sources_at(y))? {
                PortNewton::Converged(taken) => out.newton += taken,
                PortNewton::Singular(_) => bail!("net {name}, {mode}: a singular Newton step at {:.3} ps", next * 1e12),
                PortNewton::Unconverged(_) => bail!("net {name}, {mode}: Newton at the drivers did not converge within {} iterations at {:.3} ps", limits.newton, next * 1e12),
            }
        }
        let solved = if count == 0 { base } else { base + z * sources_at(&y)?.0 };
        if solved.iter().any(|value| !value.is_finite()) {
            bail!("net {name}, {mode}: a node voltage is no number at {:.3} ps", next * 1e12);
        }
        let moved = pencil.volts.iter().map(|i| (solved[*i] - x[*i]).abs()).fold(0.0, f64::max);
        // Local error: Gear-2's share of the move off the quadratic through the last three points
        let error = match (controlled, out.times.len()) {
            (true, known) if known >= 3 => {
                let (t0, t1, t2) = (out.times[known - 3], out.times[known - 2], time);
                let weight = |a: f64, b: f64, c: f64| (next - b) * (next - c) / ((a - b) * (a - c));
                let (w0, w1, w2) = (weight(t0, t1, t2), weight(t1, t0, t2), weight(t2, t0, t1));
                pencil.volts.iter().map(|i| (solved[*i] - (w0 * older[*i] + w1 * before[*i] + w2 * x[*i])).abs()).fold(0.0, f64::max) * GEAR_ERROR
            }
            _ => 0.0,
        };
        older = std::mem::replace(&mut before, std::mem::replace(&mut x, solved));
        for (index, value) in inputs_now.iter().enumerate() {
            inputs_before[index] = (*value, inputs_before[index].0);
        }
        time = next;
        out.steps += 1;
        out.times.push(time);
        for (line, nodes) in watch.iter().enumerate() {
            for (row, node) in nodes.iter().enumerate() {
                out.watched[line][row].push(x[*node]);
            }
        }

        // Receivers past their threshold take their second capacitance
        for (index, switch) in switches.iter().enumerate() {
            let past = if switch.rising { x[switch.node] >= switch.level } else { x[switch.node] <= switch.level };
            if !switched[index] && past {
                switched[index] = true;
                ground[switch.node] += switch.step;
                if !(ground[switch.node] >= 0.0) {
                    bail!("net {name}, {mode}: a receiver's capacitance falls below zero at its threshold");
                }
                c_now = capacitance(&ground);
                factors.clear();
            }
        }

        // Done once past every edge with every watched node at its end level
        let settled = time >= last_edge
            && watch.iter().zip(lines).all(|(nodes, line)| nodes.iter().all(|node| (x[*node] - line.end).abs() < SETTLED * vdd))
            && moved < STEP_MOVE * vdd * 0.01;
        if settled {
            break;
        }
        if out.steps >= limits.steps {
            let (line, _) = watch.iter().zip(lines).enumerate().map(|(k, (nodes, line))| (k, nodes.iter().map(|node| (x[*node] - line.end).abs()).fold(0.0, f64::max))).fold((0, -1.0), |a, b| if b.1 > a.1 { b } else { a });
            bail!("net {name}, {mode}: not settled after {} steps, at {:.2} ps, line {} still {:.4} V from its end level", limits.steps, time * 1e12, network.lines[line].net, (x[watch[line][0]] - lines[line].end).abs());
        }

        // The next step's size from this one's largest move
        power_before = power;
        if controlled && out.steps >= 2 {
            if error > STEP_ERROR * vdd && power > 0 {
                power -= 1;
            } else if error < STEP_ERROR * vdd / 8.0 && moved < STEP_MOVE_MOST * vdd && power < LONGEST {
                power += 1;
            }
        } else if moved > 2.0 * STEP_MOVE * vdd && power > 0 {
            power -= 1;
        } else if moved < STEP_MOVE * vdd && power < LONGEST {
            power += 1;
        }
    }
    Ok(out)
}

/// What two orders compare on one watched node.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Figure {
    /// A switching line's last middle crossing from the run's start and its 10-90 % slew, s.
    Edge { crossing: f64, slew: f64 },
    /// A held line's largest move off its level, V.
    Peak(f64),
    /// A switching node that never crosses a level.
    Missing,
}

/// Every watched node's figure on the lines `own`, the lines whose figures the run gives.
pub fn figures(run: &CoupledRun, lines: &[LineRun], own: &[usize]) -> Vec<Figure> {
    let mut found = vec![];
    for (line, watched) in own.iter().map(|index| (&lines[*index], &run.watched[*index])) {
        for volts in watched {
            let swing = line.end - line.start;
            if swing == 0.0 {
                found.push(Figure::Peak(volts.iter().map(|v| (v - line.start).abs()).fold(0.0, f64::max)));
                continue;
            }
            let rising = swing > 0.0;
            let at = |share: f64| last_crossing(&run.times, volts, line.start + share * swing, rising);
            found.push(match (at(0.5), at(0.1), at(0.9)) {
                (Some(middle), Some(low), Some(high)) => Figure::Edge { crossing: middle - run.times[0], slew: (high - low).abs() },
                _ => Figure::Missing,
            });
        }
    }
    found
}

/// Whether two orders' figures agree.
pub fn orders_agree(a: &[Figure], b: &[Figure]) -> bool {
    let near = |x: f64, y: f64| (x - y).abs() <= AGREE * x.abs().max(y.abs());
    a.len() == b.len()
        && a.iter().zip(b).all(|pair| match pair {
            (Figure::Edge { crossing: c0, slew: s0 }, Figure::Edge { crossing: c1, slew: s1 }) => near(*c0, *c1) && near(*s0, *s1),
            (Figure::Peak(p0), Figure::Peak(p1)) => (p0 - p1).abs() <= PEAK_AGREE,
            _ => false,
        })
}

/// The run at the lowest order from `from` that agrees with the next order on the same steps on the figures of
/// the lines `own`, with that order, or the first order whose basis spans the interior. A network whose orders
/// never agree runs whole at the fixed step, and WHOLE is returned for it.
#[allow(clippy::too_many_arguments)]
pub fn agreed(network: &CoupledNetwork, lines: &[LineRun], switches: &[Switch], vdd: f64, begin: f64, limits: Limits, name: &str, mode: &str, own: &[usize], from: usize) -> Result<(CoupledRun, usize)> {
    let mut order = from;
    let mut runs = 0;
    loop {
        let mut low = solve(network, lines, switches, vdd, begin, limits, name, mode, order, None)?;
        runs += 1;
        // The basis spans the interior: the whole network on the controlled step, with nothing to compare
        if low.reduced.is_none() {
            low.runs = runs;
            return Ok((low, order));
        }
        let mut high = solve(network, lines, switches, vdd, begin, limits, name, mode, order + 1, Some(&low.powers))?;
        runs += 1;
        if orders_agree(&figures(&low, lines, own), &figures(&high, lines, own)) {
            low.runs = runs;
            return Ok((low, order));
        }
        if high.reduced.is_none() {
            high.runs = runs;
            return Ok((high, WHOLE));
        }
        order += 1;
    }
}

/// A CCS noise driver whose output capacitance changes along `rises`: its driver pin as a network node and at
/// `at` among the source nodes.
#[derive(Debug, Clone, Copy)]
struct Changing {
    at: usize,
    node: usize,
    caps: Caps,
    rises: bool,
}

impl Changing {
    fn charge(&self, volts: f64, vdd: f64) -> (f64, f64) {
        self.caps.changing_charge(volts, self.rises, vdd)
    }
}

/// The source currents into their nodes, with their Jacobian over those nodes' voltages.
fn currents(sources: &[Source], lines: &[LineRun], inputs: &[f64], time: f64, y: &[f64], name: &str) -> Result<(DVector<f64>, DMatrix<f64>)> {
    let count = y.len();
    let mut f = DVector::<f64>::zeros(count);
    let mut jacobian = DMatrix::<f64>::zeros(count, count);
    let mut at = 0;
    for source in sources {
        let v_in = inputs[source.line];
        match &lines[source.line].drive {
            Drive::Ccsn { model, .. } => match &model.last {
                Some(last) => {
                    let (i_first, first_slope, _) = model.first.dc.evaluate(v_in, y[at]).with_context(|| format!("net {name}"))?;
                    let (i_last, last_slope, last_input) = last.dc.evaluate(y[at], y[at + 1]).with_context(|| format!("net {name}"))?;
                    f[at] = i_first;
                    f[at + 1] = i_last;
                    jacobian[(at, at)] = first_slope;
                    jacobian[(at + 1, at)] = last_input;
                    jacobian[(at + 1, at + 1)] = last_slope;
                }
                None => {
                    let (i, slope, _) = model.first.dc.evaluate(v_in, y[at]).with_context(|| format!("net {name}"))?;
                    f[at] = i;
                    jacobian[(at, at)] = slope;
                }
            },
            Drive::Current { from, to } => {
                let (i, slope) = match to {
                    Some(to) => to.current(from, y[at], time),
                    None => from.at(y[at]),
                };
                f[at] = i;
                jacobian[(at, at)] = slope;
            }
            Drive::Thevenin { .. } => unreachable!("a Thevenin line is linear"),
        }
        at += source.nodes.len();
    }
    Ok((f, jacobian))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ccsn::linear;
    use crate::ccsn::Ccsn;
    use crate::spef::{Cap, Conn, Net, Res, Spef};
    use crate::xtalk::Mode;

    /// Two lines, each a driver pin `dK:Y` with `near` F, `r` Ω to a far node with `far` F, and `cc` F between
    /// the far nodes.
    fn pair(near: f64, r: f64, far: f64, cc: f64) -> CoupledNetwork {
        let net = |k: usize| Net {
            name: format!("n{k}"),
            total: 0.0,
            conns: vec![Conn { port: false, pin: format!("d{k}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{k}:A"), direction: 'I' }],
            caps: vec![
                Cap { node: format!("d{k}:Y"), to: None, value: near },
                Cap { node: format!("n{k}:1"), to: None, value: far },
                Cap { node: format!("n{k}:1"), to: Some(format!("n{}:1", 1 - k)), value: cc },
            ],
            res: vec![Res { a: format!("d{k}:Y"), b: format!("n{k}:1"), value: r }],
            merged: vec![(format!("r{k}:A"), format!("n{k}:1"))],
        };
        let spef = Spef { design: "pair".into(), nets: vec![net(0), net(1)] };
        let nets: Vec<_> = (0..2).map(|k| (format!("n{k}"), format!("d{k}:Y"), vec![(format!("r{k}:A"), 0.0)])).collect();
        CoupledNetwork::build(&spef, &nets).unwrap()
    }

    fn step(at: f64, from: f64, to: f64) -> Waveform {
        Waveform::new(vec![0.0, at, at + 0.1e-12], vec![from, from, to]).unwrap()
    }

    fn far_crossing(run: &CoupledRun, line: usize, level: f64, rising: bool) -> f64 {
        last_crossing(&run.times, &run.watched[line][1], level, rising).unwrap()
    }

    // Two equal lumped lines behind R from ideal steps: the even mode is R·C, the odd R·(C + 2Cc)
    const R: f64 = 1000.0;
    const C: f64 = 20e-15;
    const CC: f64 = 10e-15;

    fn thevenin(source: Waveform, start: f64, end: f64) -> LineRun<'static, 'static> {
        LineRun { drive: Drive::Thevenin { source, rd: R }, start, end }
    }

    #[test]
    fn two_equal_lines_give_the_even_odd_and_quiet_delays_of_the_hand_calculation() {
        let network = pair(0.0, 1e-3, C, CC);
        let t0 = 10e-12;
        let rises = |run: &CoupledRun| far_crossing(run, 0, 0.35, true) - (t0 + 0.05e-12);
        let victim = || thevenin(step(t0, 0.0, 0.7), 0.0, 0.7);
        let limits = Limits::CALCULATOR;

        // Aggressor edges from the mode table; a held aggressor stays at the victim's start
        let aggressor = |mode: Mode| {
            let (from, to) = match mode.aggressor_rises(true) {
                Some(true) => (0.0, 0.7),
                Some(false) => (0.7, 0.0),
                None => (0.0, 0.0),
            };
            thevenin(step(t0, from, to), from, to)
        };
        let same = run(&network, &[victim(), aggressor(Mode::Same)], &[], 0.7, 0.0, limits, "n0", "same").unwrap();
        let opposite = run(&network, &[victim(), aggressor(Mode::Opposite)], &[], 0.7, 0.0, limits, "n0", "opposite").unwrap();
        let quiet = run(&network, &[victim(), aggressor(Mode::Quiet)], &[], 0.7, 0.0, limits, "n0", "quiet").unwrap();

        let even = R * C * 2f64.ln();
        let odd = R * (C + 2.0 * CC) * 2f64.ln();
        // Quiet: half the even response and half the odd, solved for half the supply
        let share = |t: f64| 1.0 - 0.5 * (-t / (R * C)).exp() - 0.5 * (-t / (R * (C + 2.0 * CC))).exp();
        let (mut low, mut high) = (0.0, 1e-9);
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if share(middle) < 0.5 { low = middle } else { high = middle }
        }
        for (found, hand, what) in [(rises(&same), even, "same"), (rises(&opposite), odd, "opposite"), (rises(&quiet), low, "quiet")] {
            assert!((found - hand).abs() < 0.01 * hand, "{what}: {} ps against {} ps by hand", found * 1e12, hand * 1e12);
        }
        assert!(rises(&same) < rises(&quiet) && rises(&quiet) < rises(&opposite));
    }

    #[test]
    fn one_line_with_no_coupling_meets_the_release_one_network_drive() {
        // A linear CCS noise stage through 5 kΩ into 8 fF beside a held line with no coupling, its own output
        // capacitance fixed and then changing by 1.2 fF along the edge
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = pair(2e-15, 5000.0, 8e-15, 0.0);
        let input = Waveform::ramp(10e-12, 30e-12, 0.0, 0.7).unwrap();
        let alone = crate::net::RcNetwork::from_spef_driven_at(
            &Net {
                name: "n".into(),
                total: 0.0,
                conns: vec![Conn { port: false, pin: "d:Y".into(), direction: 'O' }, Conn { port: false, pin: "r:A".into(), direction: 'I' }],
                caps: vec![Cap { node: "d:Y".into(), to: None, value: 2e-15 }, Cap { node: "r:A".into(), to: None, value: 8e-15 }],
                res: vec![Res { a: "d:Y".into(), b: "r:A".into(), value: 5000.0 }],
                merged: vec![],
            },
            "d:Y",
            &[],
        )
        .unwrap();
        let mut middles = vec![];
        for caps in [Caps::output(0.0), Caps { output: 1e-15, output_change: 1.2e-15, ..Caps::output(0.0) }] {
            let lines = [
                LineRun { drive: Drive::Ccsn { model: &model, caps, input: input.clone() }, start: 0.7, end: 0.0 },
                LineRun { drive: Drive::Ccsn { model: &model, caps, input: Waveform::new(vec![0.0, 1e-12], vec![0.0, 0.0]).unwrap() }, start: 0.7, end: 0.7 },
            ];
            let coupled = run(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "quiet").unwrap();
            let release_one = crate::dcalc::network::drive(&model, caps, &input, &alone, &[], 0.7, crate::dcalc::network::Counts::CALCULATOR, "n").unwrap();
            for level in [0.63, 0.35, 0.07] {
                let ours = far_crossing(&coupled, 0, level, false);
                let theirs = last_crossing(&release_one.times, &release_one.watched[1], level, false).unwrap();
                assert!((ours - theirs).abs() < 0.05e-12, "{caps:?}, {level} V: {} ps against {} ps", ours * 1e12, theirs * 1e12);
            }
            assert!(coupled.steps < 5000, "{} steps", coupled.steps);
            middles.push(far_crossing(&coupled, 0, 0.35, false));
        }
        // The changing part's charge moves the edge, so a run that dropped it would not meet release 1
        assert!((middles[1] - middles[0]).abs() > 1e-12, "{:?} ps", middles.iter().map(|t| t * 1e12).collect::<Vec<_>>());
    }

    #[test]
    fn a_held_ccsn_line_takes_the_capacitance_at_the_end_of_the_edge_that_ends_at_its_rail() {
        // A bump above VDD on a line held high: its caps are the rising edge's, whose end is output + change / 2
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = pair(0.5e-15, 1000.0, 1e-15, 2e-15);
        let flat = Waveform::new(vec![0.0, 1e-12], vec![0.0, 0.0]).unwrap();
        let peak = |caps: Caps| {
            let lines = [
                LineRun { drive: Drive::Ccsn { model: &model, caps, input: flat.clone() }, start: 0.7, end: 0.7 },
                thevenin(step(10e-12, 0.0, 0.7), 0.0, 0.7),
            ];
            let out = run(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "quiet").unwrap();
            out.watched[0][0].iter().copied().fold(0.0, f64::max) - 0.7
        };
        let changing = peak(Caps { output: 2e-15, output_change: 3e-15, ..Caps::output(0.0) });
        let at_end = peak(Caps::output(3.5e-15));
        let at_start = peak(Caps::output(0.5e-15));
        assert!(changing > 0.01, "{changing} V");
        assert!((changing - at_end).abs() < 1e-4 * changing, "{changing} V against {at_end} V");
        assert!(at_start > 1.2 * at_end, "{at_start} V against {at_end} V");
    }

    #[test]
    fn a_held_current_line_is_kicked_and_pulled_back_by_its_curve() {
        // 1 mA/V about 0 V holds the quiet line low; the aggressor rises and the kick decays to under 1 %
        let holding = Holding::of(&Curve { volts: vec![-0.7, 0.0, 1.4], amps: vec![-0.7e-3, 0.0, 1.4e-3] }, "held").unwrap();
        let network = pair(0.0, 1e-3, C, CC);
        let lines = [
            LineRun { drive: Drive::Current { from: holding, to: None }, start: 0.0, end: 0.0 },
            thevenin(step(10e-12, 0.0, 0.7), 0.0, 0.7),
        ];
        let out = run(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "quiet").unwrap();
        let peak = out.watched[0][1].iter().copied().fold(0.0, f64::max);
        assert!(peak > 0.05 && peak < 0.35, "{peak}");
        assert!(out.watched[0][1].last().unwrap().abs() < SETTLED * 0.7);
    }

    /// 1 mA/V about each rail: the start curve holds the line low, the final one pulls it high.
    fn held_low() -> Holding {
        Holding::of(&Curve { volts: vec![-0.7, 0.0, 1.4], amps: vec![-0.7e-3, 0.0, 1.4e-3] }, "low").unwrap()
    }

    fn held_high() -> Holding {
        Holding::of(&Curve { volts: vec![-0.7, 0.7, 1.4], amps: vec![-1.4e-3, 0.0, 0.7e-3] }, "high").unwrap()
    }

    fn rising<'m>(to: Holding, start: f64, ramp: f64, hold: Option<Hold<'m>>) -> LineRun<'m, 'static> {
        LineRun { drive: Drive::Current { from: held_low(), to: Some(Switching { to, start, ramp, hold }) }, start: 0.0, end: 0.7 }
    }

    /// A near-ideal source through 1 Ω: flat at 0 V, or a ramp to 0.7 V from `at` over `length`.
    fn forced(at: Option<(f64, f64)>) -> LineRun<'static, 'static> {
        match at {
            Some((at, length)) => LineRun { drive: Drive::Thevenin { source: Waveform::new(vec![0.0, at, at + length], vec![0.0, 0.0, 0.7]).unwrap(), rd: 1.0 }, start: 0.0, end: 0.7 },
            None => LineRun { drive: Drive::Thevenin { source: Waveform::new(vec![0.0, 1e-12], vec![0.0, 0.0]).unwrap(), rd: 1.0 }, start: 0.0, end: 0.0 },
        }
    }

    /// The victim's driver pin off its edge in `alone`: the largest move from `from` to `to` (s).
    fn largest_kick(run: &CoupledRun, alone: &CoupledRun, from: f64, to: f64) -> f64 {
        let path = Waveform::new(alone.times.clone(), alone.watched[0][0].clone()).unwrap();
        run.times.iter().zip(&run.watched[0][0]).filter(|(t, _)| **t >= from && **t <= to).map(|(t, v)| v - path.at(*t)).fold(f64::NEG_INFINITY, f64::max)
    }

    #[test]
    fn a_kick_before_the_own_edge_leaves_the_rail_is_pulled_back_by_the_start_curve() {
        // The final curve's share grows by 1 % in 10 ps, so the own edge passes 5 % of the swing 55 ps after it
        // starts; a neighbour forced up over 20 ps before then kicks the victim's 30 fF through 10 fF
        let network = pair(0.0, 1e-3, C, CC);
        let (start, ramp, length) = (10e-12, 1000e-12, 20e-12);
        let alone = run(&network, &[rising(held_high(), start, ramp, None), forced(None)], &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "own").unwrap();
        let own = OwnEdge::of(&alone.times, &alone.watched[0][0], 0.0, 0.7, "n0").unwrap();
        assert!(own.full > start + 50e-12 && own.gone > own.full, "{} {} ps", own.full * 1e12, own.gone * 1e12);
        let kicked = |hold: bool, at: f64| {
            let hold = hold.then_some(Hold { own: &own, offset: 0.0 });
            let out = run(&network, &[rising(held_high(), start, ramp, hold), forced(Some((at, length)))], &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "same").unwrap();
            largest_kick(&out, &alone, at, at + 2.0 * length)
        };

        // Held: g·v against Cc·dV/dt, a peak of (Cc·0.7/T/g)·(1 − e^(−T/τ)) with τ = (C + Cc)/g; let go, the
        // charge share 0.7·Cc/(C + Cc) stays on
        let (g, tau) = (1e-3, (C + CC) / 1e-3);
        let held_hand = CC * 0.7 / length / g * (1.0 - (-length / tau).exp());
        let free_hand = 0.7 * CC / (C + CC);
        let (held, free) = (kicked(true, 20e-12), kicked(false, 20e-12));
        assert!((held - held_hand).abs() < 0.03 * held_hand, "held {held:.4} V against {held_hand:.4} V by hand");
        assert!((free - free_hand).abs() < 0.02 * free_hand, "let go {free:.4} V against {free_hand:.4} V by hand");

        // Just short of the hand-over the pull is whole; just past it there is none
        let short = kicked(true, own.full - length - 1e-12);
        assert!((short - held_hand).abs() < 0.05 * held_hand, "just short: {short:.4} V against {held_hand:.4} V");
        let (past, past_free) = (kicked(true, own.gone + 1e-12), kicked(false, own.gone + 1e-12));
        assert!((past - past_free).abs() < 1e-3 && past > 0.9 * free_hand, "just past: {past:.4} V held against {past_free:.4} V let go");
    }

    #[test]
    fn with_no_coupling_the_held_edge_meets_release_one_and_its_own_run() {
        // A held-high curve of 60 µA at 0 V through 5 kΩ into 8 fF, switched on over 30 ps from 10 ps
        let curve = Curve { volts: vec![0.0, 0.35, 0.7], amps: vec![-60e-6, -45e-6, 0.0] };
        let to = || Holding::of(&curve, "high").unwrap();
        let (start, ramp) = (10e-12, 30e-12);
        let network = pair(2e-15, 5000.0, 8e-15, 0.0);
        let alone = run(&network, &[rising(to(), start, ramp, None), forced(None)], &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "own").unwrap();
        let own = OwnEdge::of(&alone.times, &alone.watched[0][0], 0.0, 0.7, "n0").unwrap();
        let held = run(&network, &[rising(to(), start, ramp, Some(Hold { own: &own, offset: 0.0 })), forced(None)], &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "quiet").unwrap();

        let single = Net {
            name: "n".into(),
            total: 0.0,
            conns: vec![Conn { port: false, pin: "d:Y".into(), direction: 'O' }, Conn { port: false, pin: "r:A".into(), direction: 'I' }],
            caps: vec![Cap { node: "d:Y".into(), to: None, value: 2e-15 }, Cap { node: "r:A".into(), to: None, value: 8e-15 }],
            res: vec![Res { a: "d:Y".into(), b: "r:A".into(), value: 5000.0 }],
            merged: vec![],
        };
        let alone_net = crate::net::RcNetwork::from_spef_driven_at(&single, "d:Y", &[]).unwrap();
        let drive = crate::dcalc::current::Drive::from_curve(&curve.volts, &curve.amps, 0.7, true).unwrap();
        let switched = crate::dcalc::current::Switched { start, ramp, drive };
        let release_one = crate::dcalc::current::transient(&alone_net, &switched, 0.0, 400e-12, crate::dcalc::current::NETWORK_STEPS, &[]).unwrap();
        for share in [0.1, 0.5, 0.9] {
            let ours = far_crossing(&held, 0, share * 0.7, true);
            let free = far_crossing(&alone, 0, share * 0.7, true);
            let theirs = last_crossing(&release_one.time, &release_one.progress[1], share, true).unwrap();
            assert!((ours - free).abs() < 1e-15, "{share}: {} ps held against {} ps with no hold", ours * 1e12, free * 1e12);
            assert!((ours - theirs).abs() < 0.05e-12, "{share}: {} ps against release 1's {} ps", ours * 1e12, theirs * 1e12);
        }
    }

    #[test]
    fn the_hold_is_whole_just_short_of_its_first_level_and_gone_just_past_its_second() {
        // A falling edge moving 7 mV/ps from 10 ps: 5 % at 15 ps and 10 % at 20 ps
        let times: Vec<f64> = (0..=30).map(|k| f64::from(k) * 1e-12).collect();
        let volts: Vec<f64> = times.iter().map(|t| if *t <= 10e-12 { 0.7 } else { 0.7 - 7e9 * (t - 10e-12) }).collect();
        let own = OwnEdge::of(&times, &volts, 0.7, 0.0, "n0").unwrap();
        assert!((own.full - 15e-12).abs() < 1e-18 && (own.gone - 20e-12).abs() < 1e-18, "{} {} ps", own.full * 1e12, own.gone * 1e12);
        assert!(own.path.end() > own.gone && own.path.end() < 22e-12);
        let hold = Hold { own: &own, offset: 100e-12 };
        let eps = 1e-15;
        assert_eq!(hold.share(115e-12 - eps), 1.0);
        assert!(hold.share(115e-12 + eps) < 1.0);
        assert!((hold.share(117.5e-12) - 0.5).abs() < 1e-9);
        assert!(hold.share(120e-12 - eps) > 0.0);
        assert_eq!(hold.share(120e-12 + eps), 0.0);
    }

    #[test]
    fn an_own_edge_that_never_leaves_its_rail_or_starts_off_it_fails_naming_the_net() {
        let times = vec![0.0, 10e-12, 20e-12];
        let flat = OwnEdge::of(&times, &[0.0, 0.02, 0.03], 0.0, 0.7, "line1, own rise edge").unwrap_err().to_string();
        assert!(flat.contains("net line1, own rise edge") && flat.contains("never moves 5 %"), "{flat}");
        let short = OwnEdge::of(&times, &[0.0, 0.05, 0.06], 0.0, 0.7, "line1, own rise edge").unwrap_err().to_string();
        assert!(short.contains("never moves 10 %"), "{short}");
        let off = OwnEdge::of(&times, &[0.1, 0.3, 0.7], 0.0, 0.7, "line1, own rise edge").unwrap_err().to_string();
        assert!(off.contains("starts 5 % of the swing off its rail"), "{off}");
        assert!(OwnEdge::of(&times[..1], &[0.0], 0.0, 0.7, "line1").is_err());
    }

    /// Two lines of `sections` sections of `r` Ω and `c` F each, the driver pin with `c` F too, every section's
    /// node coupled to the other line's by `cc` F.
    fn ladder_pair(sections: usize, r: f64, c: f64, cc: f64) -> CoupledNetwork {
        let net = |k: usize| {
            let node = |i: usize| if i == 0 { format!("d{k}:Y") } else { format!("n{k}:{i}") };
            let mut caps = vec![Cap { node: node(0), to: None, value: c }];
            let mut res = vec![];
            for i in 1..=sections {
                caps.push(Cap { node: node(i), to: None, value: c });
                caps.push(Cap { node: node(i), to: Some(format!("n{}:{i}", 1 - k)), value: cc });
                res.push(Res { a: node(i - 1), b: node(i), value: r });
            }
            Net {
                name: format!("n{k}"),
                total: 0.0,
                conns: vec![Conn { port: false, pin: format!("d{k}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{k}:A"), direction: 'I' }],
                caps,
                res,
                merged: vec![(format!("r{k}:A"), node(sections))],
            }
        };
        let spef = Spef { design: "ladder".into(), nets: vec![net(0), net(1)] };
        let nets: Vec<_> = (0..2).map(|k| (format!("n{k}"), format!("d{k}:Y"), vec![(format!("r{k}:A"), 0.0)])).collect();
        CoupledNetwork::build(&spef, &nets).unwrap()
    }

    #[test]
    fn a_reduced_two_line_network_gains_no_energy_over_a_long_held_transient() {
        // Both lines start at opposite rails and are shorted through 1 Ω at their drivers; the stored energy
        // under backward Euler must fall at every step, and it can only do so for every step size where the
        // reduced pencil is passive
        let network = ladder_pair(20, 50.0, 1e-15, 0.5e-15);
        let n = network.nodes.len();
        let mut conductance = DMatrix::<f64>::zeros(n, n);
        for resistor in &network.resistors {
            stamp(&mut conductance, resistor.a, resistor.b, 1.0 / resistor.value);
        }
        for line in &network.lines {
            conductance[(line.driver, line.driver)] += 1.0;
        }
        let mut cell = DMatrix::<f64>::zeros(n, n);
        for (a, b, value) in &network.couplings {
            stamp(&mut cell, *a, *b, *value);
        }
        let initial = DVector::from_fn(n, |i, _| if network.owner(i) == 0 { 0.7 } else { 0.0 });
        let pencil = Pencil::of(&network, &conductance, &cell, &initial, 0, "n0").unwrap();
        let (columns, interior) = pencil.reduced.unwrap();
        assert!(columns < interior, "{columns} columns for {interior} nodes");
        let mut capacitance = pencil.cell.clone();
        for (i, value) in pencil.ground.iter().enumerate() {
            capacitance[(i, i)] += value;
        }
        assert!((&pencil.conductance - pencil.conductance.transpose()).amax() < 1e-12 * pencil.conductance.amax());
        assert!((&capacitance - capacitance.transpose()).amax() < 1e-12 * capacitance.amax());
        assert!(capacitance.clone().cholesky().is_some(), "the reduced capacitance is not positive definite");

        let energy = |x: &DVector<f64>| 0.5 * x.dot(&(&capacitance * x));
        let mut x = pencil.initial.clone();
        let start = energy(&x);
        for step in [1e-15, 1e-13, 1e-11] {
            let lu = (&capacitance / step + &pencil.conductance).lu();
            for _ in 0..2000 {
                let next = lu.solve(&(&capacitance * &x / step)).unwrap();
                assert!(energy(&next) <= energy(&x) * (1.0 + 1e-12), "{} J after {} J at a step of {step} s", energy(&next), energy(&x));
                x = next;
            }
        }
        assert!(energy(&x) < 1e-6 * start, "{} J left of {start} J", energy(&x));
    }

    #[test]
    fn a_held_peak_agrees_between_orders_within_a_millivolt_in_either_order() {
        let (low, high) = (Figure::Peak(0.1200), Figure::Peak(0.1209));
        assert!(orders_agree(&[low], &[high]) && orders_agree(&[high], &[low]));
        let past = Figure::Peak(0.1200 + PEAK_AGREE + 1e-6);
        assert!(!orders_agree(&[low], &[past]) && !orders_agree(&[past], &[low]));
        assert!(!orders_agree(&[low], &[Figure::Missing]) && !orders_agree(&[Figure::Missing], &[low]));
        assert!(!orders_agree(&[low], &[low, low]));
    }

    #[test]
    fn a_crossing_or_slew_just_past_its_share_moves_the_order_in_either_order() {
        let edge = |crossing: f64, slew: f64| Figure::Edge { crossing, slew };
        let base = edge(100e-12, 20e-12);
        for other in [edge(100e-12 * (1.0 + 0.99 * AGREE), 20e-12), edge(100e-12, 20e-12 * (1.0 - 0.99 * AGREE))] {
            assert!(orders_agree(&[base], &[other]) && orders_agree(&[other], &[base]), "{other:?}");
        }
        for other in [edge(100e-12 * (1.0 + 1.01 * AGREE), 20e-12), edge(100e-12, 20e-12 * (1.0 - 1.01 * AGREE))] {
            assert!(!orders_agree(&[base], &[other]) && !orders_agree(&[other], &[base]), "{other:?}");
        }
        assert!(!orders_agree(&[base], &[Figure::Peak(0.0)]));
    }

    #[test]
    fn a_reduced_coupled_pair_meets_its_whole_network_and_a_held_line_its_peak() {
        // A 20-section pair, one line rising through 500 Ω and the other held low through 500 Ω
        let network = ladder_pair(20, 50.0, 1e-15, 0.5e-15);
        let lines = [
            LineRun { drive: Drive::Thevenin { source: Waveform::ramp(10e-12, 20e-12, 0.0, 0.7).unwrap(), rd: 500.0 }, start: 0.0, end: 0.7 },
            LineRun { drive: Drive::Thevenin { source: Waveform::new(vec![0.0, 1e-12], vec![0.0, 0.0]).unwrap(), rd: 500.0 }, start: 0.0, end: 0.0 },
        ];
        let (reduced, order) = agreed(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "quiet", &[0, 1], 0).unwrap();
        assert!(order < WHOLE && reduced.reduced.is_some(), "order {order}");
        let whole = solve(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "quiet", WHOLE, Some(&reduced.powers)).unwrap();
        let (ours, theirs) = (figures(&reduced, &lines, &[0, 1]), figures(&whole, &lines, &[0, 1]));
        assert!(orders_agree(&ours, &theirs), "{ours:?} against {theirs:?}");
        let Figure::Peak(peak) = ours[3] else { panic!("{:?}", ours[3]) };
        assert!(peak > 0.01, "{peak} V");
    }

    #[test]
    fn a_step_limit_one_short_on_the_reduced_network_fails_naming_the_net_mode_and_time() {
        let network = ladder_pair(20, 50.0, 1e-15, 0.5e-15);
        let lines = [
            LineRun { drive: Drive::Thevenin { source: Waveform::ramp(10e-12, 20e-12, 0.0, 0.7).unwrap(), rd: 500.0 }, start: 0.0, end: 0.7 },
            LineRun { drive: Drive::Thevenin { source: Waveform::ramp(10e-12, 20e-12, 0.7, 0.0).unwrap(), rd: 500.0 }, start: 0.7, end: 0.0 },
        ];
        let done = solve(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "opposite rise", 0, None).unwrap();
        assert!(done.reduced.is_some());
        let short = Limits { steps: done.steps - 1, ..Limits::CALCULATOR };
        let error = solve(&network, &lines, &[], 0.7, 0.0, short, "n0", "opposite rise", 0, None).unwrap_err().to_string();
        assert!(error.contains("net n0, opposite rise") && error.contains("not settled") && error.contains(" ps"), "{error}");
        let exact = Limits { steps: done.steps, ..Limits::CALCULATOR };
        assert!(solve(&network, &lines, &[], 0.7, 0.0, exact, "n0", "opposite rise", 0, None).is_ok());
    }

    #[test]
    fn a_step_limit_one_short_fails_naming_the_net_mode_and_time() {
        let network = pair(0.0, 1e-3, C, CC);
        let lines = [thevenin(step(10e-12, 0.0, 0.7), 0.0, 0.7), thevenin(step(10e-12, 0.7, 0.0), 0.7, 0.0)];
        let done = run(&network, &lines, &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "opposite").unwrap();
        let short = Limits { steps: done.steps - 1, ..Limits::CALCULATOR };
        let error = run(&network, &lines, &[], 0.7, 0.0, short, "n0", "opposite").unwrap_err().to_string();
        assert!(error.contains("net n0, opposite") && error.contains("not settled") && error.contains(" ps"), "{error}");
        assert!(run(&network, &lines, &[], 0.7, 0.0, Limits { steps: done.steps, ..Limits::CALCULATOR }, "n0", "opposite").is_ok());
        assert!(run(&network, &lines[..1], &[], 0.7, 0.0, Limits::CALCULATOR, "n0", "opposite").is_err());
    }

    #[test]
    fn newton_one_iteration_short_fails_naming_the_net() {
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = pair(2e-15, 5000.0, 8e-15, 2e-15);
        let input = Waveform::ramp(10e-12, 30e-12, 0.0, 0.7).unwrap();
        let lines = [
            LineRun { drive: Drive::Ccsn { model: &model, caps: Caps::output(0.0), input: input.clone() }, start: 0.7, end: 0.0 },
            LineRun { drive: Drive::Ccsn { model: &model, caps: Caps::output(0.0), input }, start: 0.7, end: 0.0 },
        ];
        let error = run(&network, &lines, &[], 0.7, 0.0, Limits { newton: 1, ..Limits::CALCULATOR }, "line4", "same").unwrap_err().to_string();
        assert!(error.contains("net line4, same") && error.contains("within 1 iterations"), "{error}");
    }
}
