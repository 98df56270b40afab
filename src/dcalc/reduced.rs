//! Release 1's drivers on a PRIMA-reduced network, stepped by Gear-2 under local error control.

use anyhow::{Context, Result, bail};
use crate::numeric::{PortNewton, newton_at_ports};
use nalgebra::{DMatrix, DVector};

use crate::ccsn::{Caps, Model};
use crate::net::RcNetwork;
use crate::net::measure::{Waveform, last_crossing};

use super::network::{NEWTON_LIMIT, NEWTON_MOST, NEWTON_VOLTS, NetworkRun, Switch, chord, currents, edge_span};

/// Krylov blocks tried in turn, each a column a port, never past the interior's size.
pub const ORDERS: [usize; 4] = [2, 4, 6, 8];
/// Two orders agree where no receiver pin's delay or slew moves by more than this share of the larger.
pub const AGREE: f64 = 0.001;
/// Local error allowed at a step on a port or the internal node, as a share of the supply.
pub const STEP_ERROR: f64 = 2e-5;
/// Attempts allowed over one transition, rejected and landing steps included.
pub const STEP_LIMIT: usize = 6000;
/// The run ends once the input's edge is over and every port lies within this share of the supply of its rail.
pub const SETTLED: f64 = 1e-5;
/// A step ends on a threshold where it lands within this share of the supply of it.
const LANDED: f64 = 1e-6;
const LANDING_TRIES: usize = 8;
/// A Krylov column left with less than this share of its norm after orthogonalisation is dropped.
const DEFLATION: f64 = 1e-9;
/// Input waveforms of at most this many samples have a step landed on each.
const CORNERS_LANDED: usize = 64;

/// How a net's transient was solved.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Solved {
    /// The whole network at the fixed step (`--exact`).
    Exact,
    /// Every node a port: nothing to reduce.
    NoInterior,
    /// `columns` Krylov columns for `interior` nodes, the two orders compared agreeing.
    Reduced { columns: usize, interior: usize },
    /// The basis reached the interior's size at an order that agreed with the one before: the whole network.
    Spanned { interior: usize },
    /// The whole network at once, as the second order's basis would span the interior.
    Small { interior: usize },
    /// The whole network on the controlled step, after the last order still moved a figure.
    Unagreed { interior: usize },
}

impl Solved {
    /// The kind alone, for counts.
    pub fn kind(&self) -> &'static str {
        match self {
            Solved::Exact => "whole network at the fixed step",
            Solved::NoInterior => "ports only, no interior",
            Solved::Reduced { .. } => "reduced, two orders agreeing",
            Solved::Spanned { .. } => "whole network, reached by the orders and agreeing",
            Solved::Small { .. } => "whole network, interior within the second order",
            Solved::Unagreed { .. } => "whole network, orders unagreed",
        }
    }

    pub fn label(&self) -> String {
        match self {
            Solved::Exact => "exact".into(),
            Solved::NoInterior => "no interior".into(),
            Solved::Reduced { columns, interior } => format!("{columns} columns for {interior} interior nodes"),
            Solved::Spanned { interior } => format!("spanning {interior} interior nodes"),
            Solved::Small { interior } => format!("whole, {interior} interior nodes"),
            Solved::Unagreed { interior } => format!("whole, {interior} nodes, orders unagreed"),
        }
    }
}

/// Which transient a stage takes.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Transient {
    /// The reduced network on the controlled step.
    Reduced,
    /// The whole network at the fixed step.
    Whole(super::network::Counts),
}

/// The output edge's levels in volts: the driver's threshold, the receivers' threshold and the slew levels,
/// with the time the input crosses its own threshold.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Levels {
    pub origin: f64,
    pub output: f64,
    pub input: f64,
    pub lower: f64,
    pub upper: f64,
}

/// The ports (the driver node, then each receiver node once) and the interior nodes. A receiver is a port so
/// that its capacitance switch at its threshold stays one diagonal entry of the reduced network.
pub fn ports(network: &RcNetwork) -> (Vec<usize>, Vec<usize>) {
    let mut ports = vec![network.driver()];
    for receiver in network.receivers() {
        if !ports.contains(&receiver.node) {
            ports.push(receiver.node);
        }
    }
    let interior = (0..network.nodes().len()).filter(|node| !ports.contains(node)).collect();
    (ports, interior)
}

/// The net's pencil seen through its ports and an interior basis. States are the port voltages, then the
/// interior's coordinates.
#[derive(Debug, Clone)]
pub struct Projected {
    pub ports: Vec<usize>,
    pub conductance: DMatrix<f64>,
    pub capacitance: DMatrix<f64>,
    /// Charge on the net's capacitances per state, C.
    pub charge: DVector<f64>,
    pub columns: usize,
    pub interior: usize,
}

impl Projected {
    /// The port admittance's moments Y(s) = Y0 + Y1 s + Y2 s² + …, from Y0 to Y(count − 1).
    pub fn moments(&self, count: usize) -> Result<Vec<DMatrix<f64>>> {
        let p = self.ports.len();
        let q = self.columns;
        let g_pp = self.conductance.view((0, 0), (p, p)).into_owned();
        let c_pp = self.capacitance.view((0, 0), (p, p)).into_owned();
        if q == 0 {
            return Ok((0..count).map(|j| match j {
                0 => g_pp.clone(),
                1 => c_pp.clone(),
                _ => DMatrix::zeros(p, p),
            }).collect());
        }
        let g_pz = self.conductance.view((0, p), (p, q)).into_owned();
        let g_zz = self.conductance.view((p, p), (q, q)).into_owned();
        let c_zz = self.capacitance.view((p, p), (q, q)).into_owned();
        let lu = g_zz.lu();
        let mut chain = lu.solve(&g_pz.transpose()).context("a singular interior block")?;
        let mut moments = vec![];
        for j in 0..count {
            let sign = if j % 2 == 0 { -1.0 } else { 1.0 };
            let mut moment = &g_pz * &chain * sign;
            match j {
                0 => moment += &g_pp,
                1 => moment += &c_pp,
                _ => {}
            }
            moments.push(moment);
            chain = lu.solve(&(&c_zz * &chain)).context("a singular interior block")?;
        }
        Ok(moments)
    }
}


/// Adds the columns of `block` to `basis` orthonormally, twice orthogonalised, dropping any that the basis
/// already spans. Returns the columns added.
pub(crate) fn extend(basis: &mut Vec<DVector<f64>>, block: &DMatrix<f64>, room: usize) -> Vec<DVector<f64>> {
    let mut added = vec![];
    for column in block.column_iter() {
        if basis.len() >= room {
            break;
        }
        let mut vector = column.into_owned();
        let norm = vector.norm();
        if !(norm > 0.0 && norm.is_finite()) {
            continue;
        }
        for _ in 0..2 {
            for kept in basis.iter() {
                let along = kept.dot(&vector);
                vector.axpy(-along, kept, 1.0);
            }
        }
        let left = vector.norm();
        if left > DEFLATION * norm {
            vector /= left;
            basis.push(vector.clone());
            added.push(vector);
        }
    }
    added
}

/// The network projected with `blocks` Krylov blocks (None: the whole interior, unprojected).
pub fn project(network: &RcNetwork, blocks: Option<usize>) -> Result<Projected> {
    let name = network.name();
    let (ports, interior) = ports(network);
    let n = network.nodes().len();
    let (p, size) = (ports.len(), interior.len());
    let conductance = super::network::nodal(network, network.nodes().len());
    let capacitance = network.capacitance();

    // The interior basis
    let basis: Vec<DVector<f64>> = match blocks {
        _ if size == 0 => vec![],
        None => (0..size).map(|k| DVector::from_fn(size, |i, _| if i == k { 1.0 } else { 0.0 })).collect(),
        Some(blocks) => {
            let g_ii = DMatrix::from_fn(size, size, |i, j| conductance[(interior[i], interior[j])]);
            let factor = g_ii.cholesky().with_context(|| format!("net {name}: the interior conductance block is singular, so a node reaches no port through resistors"))?;
            let b = DMatrix::from_fn(size, p, |i, j| -conductance[(interior[i], ports[j])]);
            let room = (blocks * p).min(size);
            let mut basis = vec![];
            let mut block = extend(&mut basis, &factor.solve(&b), room);
            while basis.len() < room && !block.is_empty() {
                let product = DMatrix::from_fn(size, block.len(), |i, j| capacitance[interior[i]] * block[j][i]);
                block = extend(&mut basis, &factor.solve(&product), room);
            }
            basis
        }
    };
    let q = basis.len();

    // The projection: unit columns at the ports, the basis at the interior's rows
    let mut x = DMatrix::<f64>::zeros(n, p + q);
    for (column, node) in ports.iter().enumerate() {
        x[(*node, column)] = 1.0;
    }
    for (column, vector) in basis.iter().enumerate() {
        for (i, node) in interior.iter().enumerate() {
            x[(*node, p + column)] = vector[i];
        }
    }
    let c_x = DMatrix::from_fn(n, p + q, |i, j| capacitance[i] * x[(i, j)]);
    let projected = Projected {
        conductance: x.transpose() * &conductance * &x,
        capacitance: x.transpose() * &c_x,
        charge: c_x.row_sum().transpose(),
        ports,
        columns: q,
        interior: size,
    };
    if projected.conductance.iter().chain(projected.capacitance.iter()).any(|value| !value.is_finite()) {
        bail!("net {name}: the projected network holds a value that is no number");
    }
    Ok(projected)
}

/// A waveform read at each of `at` (in increasing order), linear between its samples and held past its ends.
pub fn resample(times: &[f64], volts: &[f64], at: &[f64]) -> Vec<f64> {
    let mut k = 0;
    at.iter()
        .map(|t| {
            while k + 1 < times.len() && times[k + 1] <= *t {
                k += 1;
            }
            if *t <= times[0] {
                volts[0]
            } else if k + 1 >= times.len() {
                volts[times.len() - 1]
            } else {
                volts[k] + (volts[k + 1] - volts[k]) * (t - times[k]) / (times[k + 1] - times[k])
            }
        })
        .collect()
}

/// Two figures agree where they lie within `share` of the larger of the two.
pub fn agree(a: f64, b: f64, share: f64) -> bool {
    (a - b).abs() <= share * a.abs().max(b.abs())
}

/// Each receiver pin's last threshold crossing from the input's and its slew between the levels, s.
pub fn receiver_figures(run: &NetworkRun, levels: &Levels, rising: bool) -> Result<Vec<(f64, f64)>> {
    let mut figures = vec![];
    for volts in &run.watched[1..] {
        let at = |level: f64| last_crossing(&run.times, volts, level, rising).context("a receiver pin never crosses a threshold");
        figures.push((at(levels.input)? - levels.origin, (at(levels.upper)? - at(levels.lower)?).abs()));
    }
    Ok(figures)
}

/// Whether every receiver's delay and slew agree between two runs.
pub fn orders_agree(a: &[(f64, f64)], b: &[(f64, f64)], share: f64) -> bool {
    a.len() == b.len() && a.iter().zip(b).all(|(x, y)| agree(x.0, y.0, share) && agree(x.1, y.1, share))
}

/// The stages of `model` driven by `input` into the reduced `network`, the order rising until two agree.
#[allow(clippy::too_many_arguments)]
pub fn drive(model: &Model, caps: Caps, input: &Waveform, network: &RcNetwork, switches: &[Switch], vdd: f64, levels: &Levels, limit: usize, name: &str) -> Result<(NetworkRun, Solved)> {
    drive_agreeing(model, caps, input, network, switches, vdd, levels, limit, AGREE, name)
}

/// As `drive`, two orders agreeing within `share` of the larger figure.
#[allow(clippy::too_many_arguments)]
pub fn drive_agreeing(model: &Model, caps: Caps, input: &Waveform, network: &RcNetwork, switches: &[Switch], vdd: f64, levels: &Levels, limit: usize, share: f64, name: &str) -> Result<(NetworkRun, Solved)> {
    let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
    let rising = model.output_rises(input_rises);
    let driver = Driver::Ccsn { model, caps, input };
    ladder(&driver, network, switches, vdd, levels, limit, share, rising, name)
}

/// The held output's current switched on along its ramp into the reduced `network`, in progress of the swing
/// (0 to 1), over the whole network's window: a held curve may stop a hair short of its rail, so no settling
/// is waited for. `rising` names the output's edge in errors.
#[allow(clippy::too_many_arguments)]
pub fn drive_switched(switched: &super::current::Switched, (begin, stop): (f64, f64), network: &RcNetwork, switches: &[Switch], levels: &Levels, limit: usize, rising: bool, name: &str) -> Result<(NetworkRun, Solved)> {
    let driver = Driver::Switched { switched, begin, stop };
    ladder(&driver, network, switches, 1.0, levels, limit, AGREE, rising, name)
}

/// A ramp behind its resistance into the reduced `network`, in progress of the swing (0 to 1), from the ramp's
/// start to `stop`, the whole network's window. `rising` names the output's edge in errors.
pub fn drive_thevenin(source: crate::net::Thevenin, stop: f64, network: &RcNetwork, levels: &Levels, limit: usize, rising: bool, name: &str) -> Result<(NetworkRun, Solved)> {
    if !(source.rd > 0.0 && source.ramp > 0.0 && stop > source.t0 + source.ramp) {
        bail!("net {name}: a Thevenin source {source:?} to {stop:e} s");
    }
    let driver = Driver::Thevenin { source, stop };
    ladder(&driver, network, &[], 1.0, levels, limit, AGREE, rising, name)
}

/// The order ladder: 2, 4, 6 and 8 columns a port until two orders agree, else the whole network.
#[allow(clippy::too_many_arguments)]
fn ladder(driver: &Driver, network: &RcNetwork, switches: &[Switch], vdd: f64, levels: &Levels, limit: usize, share: f64, rising: bool, name: &str) -> Result<(NetworkRun, Solved)> {
    let edge = if rising { "rise" } else { "fall" };
    let progress_rising = match driver {
        Driver::Ccsn { .. } => rising,
        Driver::Switched { .. } | Driver::Thevenin { .. } => true,
    };
    let (ports, interior) = ports(network);
    if interior.is_empty() {
        let system = System::new(driver, &project(network, None)?, network, switches, vdd, edge, name)?;
        return Ok((system.run(None, levels, limit)?, Solved::NoInterior));
    }
    // Where the second order would already span the interior, the ladder could only end on the whole
    // network, so that runs at once
    if ORDERS[1] * ports.len() >= interior.len() {
        let system = System::new(driver, &project(network, None)?, network, switches, vdd, edge, name)?;
        return Ok((system.run(None, levels, limit)?, Solved::Small { interior: interior.len() }));
    }

    // The lowest order sets the grid, and each higher one runs on it
    let mut before: Option<Vec<(f64, f64)>> = None;
    let mut grid: Vec<f64> = vec![];
    for blocks in ORDERS {
        let projected = project(network, Some(blocks))?;
        let system = System::new(driver, &projected, network, switches, vdd, edge, name)?;
        let run = system.run((!grid.is_empty()).then_some(grid.as_slice()), levels, limit)?;
        if grid.is_empty() {
            grid = run.times.clone();
        }
        // A low order whose receiver never crosses a level agrees with nothing, and the order rises
        let figures = receiver_figures(&run, levels, progress_rising).ok();
        let agreed = matches!((&before, &figures), (Some(earlier), Some(now)) if orders_agree(earlier, now, share));
        if projected.columns == projected.interior {
            let solved = if agreed { Solved::Spanned { interior: projected.interior } } else { Solved::Unagreed { interior: projected.interior } };
            return Ok((run, solved));
        }
        if agreed {
            return Ok((run, Solved::Reduced { columns: projected.columns, interior: projected.interior }));
        }
        before = figures;
    }
    let system = System::new(driver, &project(network, None)?, network, switches, vdd, edge, name)?;
    Ok((system.run(None, levels, limit)?, Solved::Unagreed { interior: interior.len() }))
}

/// What drives the driver port.
enum Driver<'a> {
    /// The CCS noise model's stages under their input waveform, in volts.
    Ccsn { model: &'a Model<'a>, caps: Caps, input: &'a Waveform },
    /// The held output's current switched on along a ramp, in progress of the swing, from `begin` to `stop`.
    Switched { switched: &'a super::current::Switched, begin: f64, stop: f64 },
    /// A ramp behind a resistance, in progress of the swing, from the ramp's start to `stop`.
    Thevenin { source: crate::net::Thevenin, stop: f64 },
}

/// Where a run starts and what it settles to, or where it stops.
struct Start {
    stop: Option<f64>,
    output: f64,
    internal: f64,
    leave: f64,
    arrive: f64,
    corners: Vec<f64>,
    target: f64,
    final_internal: f64,
    slowest: f64,
}

/// The switched current's share of its final value at `time`.
fn share(switched: &super::current::Switched, time: f64) -> f64 {
    if time <= switched.start {
        0.0
    } else if switched.ramp <= 0.0 || time >= switched.start + switched.ramp {
        1.0
    } else {
        (time - switched.start) / switched.ramp
    }
}

/// The held current's slope over progress (A/V per unit of progress), of the piece holding `p`.
fn slope(drive: &super::current::Drive, p: f64) -> f64 {
    let p = p.clamp(0.0, 1.0);
    let k = drive.progress.partition_point(|x| *x <= p).clamp(1, drive.progress.len() - 1);
    let (p0, p1) = (drive.progress[k - 1], drive.progress[k]);
    if drive.at(p) <= 0.0 { 0.0 } else { (drive.per_volt[k] - drive.per_volt[k - 1]) / (p1 - p0) }
}

/// One run's dense system: states are the projection's, then the first stage's output where there are two.
struct System<'a> {
    driver: &'a Driver<'a>,
    vdd: f64,
    edge: &'static str,
    name: &'a str,
    conductance: DMatrix<f64>,
    capacitance: DMatrix<f64>,
    coupling: DVector<f64>,
    charge: DVector<f64>,
    /// States of the first stage's output (two stages) and the driver node.
    sources: Vec<usize>,
    /// The driver port, then each receiver's port.
    watch: Vec<usize>,
    internal: Option<usize>,
    switches: Vec<(usize, f64, f64)>,
    ports: usize,
    states: usize,
    total: f64,
    rising: bool,
}

impl<'a> System<'a> {
    #[allow(clippy::too_many_arguments)]
    fn new(driver: &'a Driver<'a>, projected: &Projected, network: &RcNetwork, switches: &[Switch], vdd: f64, edge: &'static str, name: &'a str) -> Result<System<'a>> {
        let states = projected.conductance.nrows();
        let (model, caps, input) = match driver {
            Driver::Ccsn { model, caps, input } => (*model, *caps, *input),
            Driver::Switched { .. } | Driver::Thevenin { .. } => return System::switched(driver, projected, network, switches, edge, name),
        };
        let input_rises = input.volts[input.volts.len() - 1] > input.volts[0];
        let rising = model.output_rises(input_rises);
        let internal_rises = model.first.output_rises(input_rises);
        let two = model.last.is_some();
        let m = states + usize::from(two);
        let (d, k_int) = (0, states);
        let (miller_first, miller_last) = match &model.last {
            Some(last) => (model.first.miller(internal_rises), last.miller(rising)),
            None => (model.first.miller(rising), 0.0),
        };
        let (output_start, output_end) = caps.output_ends();
        let output_least = -model.output_stage().miller(rising);
        if !(output_start >= output_least && output_end >= output_least && (!two || caps.internal >= -miller_first)) {
            bail!("net {name}: the driver's capacitances {caps:?} lie below their Miller capacitances");
        }

        let mut conductance = DMatrix::<f64>::zeros(m, m);
        conductance.view_mut((0, 0), (states, states)).copy_from(&projected.conductance);
        let mut capacitance = DMatrix::<f64>::zeros(m, m);
        capacitance.view_mut((0, 0), (states, states)).copy_from(&projected.capacitance);
        let mut coupling = DVector::<f64>::zeros(m);
        if two {
            capacitance[(k_int, k_int)] += caps.internal + miller_first + caps.feedback;
            capacitance[(k_int, d)] -= caps.feedback;
            capacitance[(d, k_int)] -= miller_last;
            capacitance[(d, d)] += miller_last + caps.output;
            coupling[k_int] = miller_first;
        } else {
            capacitance[(d, d)] += miller_first + caps.output;
            coupling[d] = miller_first;
        }
        let mut charge = DVector::<f64>::zeros(m);
        charge.rows_mut(0, states).copy_from(&projected.charge);

        let port_of = |node: usize| projected.ports.iter().position(|port| *port == node).with_context(|| format!("net {name}: node {node} is no port"));
        let mut watch = vec![d];
        for receiver in network.receivers() {
            watch.push(port_of(receiver.node)?);
        }
        let switches = switches.iter().map(|switch| Ok((port_of(switch.node)?, switch.level, switch.step))).collect::<Result<Vec<_>>>()?;
        Ok(System {
            driver,
            vdd,
            edge,
            name,
            conductance,
            capacitance,
            coupling,
            charge,
            sources: if two { vec![k_int, d] } else { vec![d] },
            watch,
            internal: two.then_some(k_int),
            switches,
            ports: projected.ports.len(),
            states,
            total: network.total_capacitance(),
            rising,
        })
    }

    /// The switched current's or Thevenin source's system: the projection alone, in progress of the swing.
    fn switched(driver: &'a Driver<'a>, projected: &Projected, network: &RcNetwork, switches: &[Switch], edge: &'static str, name: &'a str) -> Result<System<'a>> {
        let port_of = |node: usize| projected.ports.iter().position(|port| *port == node).with_context(|| format!("net {name}: node {node} is no port"));
        let mut watch = vec![0];
        for receiver in network.receivers() {
            watch.push(port_of(receiver.node)?);
        }
        let states = projected.conductance.nrows();
        Ok(System {
            driver,
            vdd: 1.0,
            edge,
            name,
            conductance: projected.conductance.clone(),
            capacitance: projected.capacitance.clone(),
            coupling: DVector::zeros(states),
            charge: projected.charge.clone(),
            sources: vec![0],
            watch,
            internal: None,
            switches: switches.iter().map(|switch| Ok((port_of(switch.node)?, switch.level, switch.step))).collect::<Result<Vec<_>>>()?,
            ports: projected.ports.len(),
            states,
            total: network.total_capacitance(),
            rising: true,
        })
    }

    /// The resting state before the edge and after it, the edge's span and corners, and a time constant.
    fn start(&self) -> Result<Start> {
        match self.driver {
            Driver::Ccsn { model, input, .. } => {
                // The operating points at the first and last input levels, a CCS noise model holding its
                // output a little off the rail
                let rest = |v_in: f64| -> Result<(f64, f64)> {
                    Ok(match &model.last {
                        Some(last) => {
                            let internal = model.first.rest(v_in)?;
                            (internal, last.rest(internal)?)
                        }
                        None => (0.0, model.first.rest(v_in)?),
                    })
                };
                let (v_in0, v_in1) = (input.volts[0], input.volts[input.volts.len() - 1]);
                let ((internal, output), (final_internal, target)) = (rest(v_in0)?, rest(v_in1)?);
                let (leave, arrive) = edge_span(input);
                let mut corners: Vec<f64> = if input.times.len() <= CORNERS_LANDED { input.times.clone() } else { vec![] };
                corners.push(arrive);
                corners.retain(|t| *t > leave);
                corners.sort_by(f64::total_cmp);
                corners.dedup();
                let drive_r = chord(model.output_stage(), if model.last.is_some() { final_internal } else { v_in1 }, self.vdd)?;
                Ok(Start { stop: None, output, internal, leave, arrive, corners, target, final_internal, slowest: drive_r * self.total })
            }
            Driver::Switched { switched, begin, stop } => {
                let arrive = (switched.start + switched.ramp).max(*begin);
                let mut corners = vec![switched.start, arrive, *stop];
                corners.retain(|t| *t > *begin);
                corners.dedup();
                let weakest = switched.drive.at(0.5).max(1e-12);
                Ok(Start { stop: Some(*stop), output: 0.0, internal: 0.0, leave: *begin, arrive, corners, target: 1.0, final_internal: 0.0, slowest: self.total / weakest })
            }
            Driver::Thevenin { source, stop } => {
                let arrive = source.t0 + source.ramp;
                Ok(Start { stop: Some(*stop), output: 0.0, internal: 0.0, leave: source.t0, arrive, corners: vec![arrive, *stop], target: 1.0, final_internal: 0.0, slowest: source.rd * self.total })
            }
        }
    }

    /// The transient from the input's edge until settled, on the controlled step, or on `grid` where given.
    fn run(&self, grid: Option<&[f64]>, levels: &Levels, limit: usize) -> Result<NetworkRun> {
        let (vdd, name, edge) = (self.vdd, self.name, self.edge);
        let m = self.conductance.nrows();
        let Start { stop, output: output0, internal: internal0, leave, arrive, corners, target, final_internal, slowest } = self.start()?;
        let mut x = DVector::<f64>::zeros(m);
        for state in 0..self.ports {
            x[state] = output0;
        }
        self.rest_interior(&mut x)?;
        if let Some(k_int) = self.internal {
            x[k_int] = internal0;
        }

        let mut thresholds = vec![levels.output, levels.input, levels.lower, levels.upper];
        thresholds.sort_by(f64::total_cmp);
        thresholds.dedup();
        let least_step = 1e-9 * (arrive - leave).max(slowest);

        let mut run = NetworkRun {
            times: vec![leave],
            watched: self.watch.iter().map(|state| vec![x[*state]]).collect(),
            internal: self.internal.map(|state| vec![x[state]]),
            charge: vec![0.0],
            steps: 0,
            newton: 0,
        };
        let mut capacitance = self.capacitance.clone();
        let mut charge_row = self.charge.clone();
        let mut switched = vec![false; self.switches.len()];
        let (mut before, mut older) = (x.clone(), x.clone());
        let (mut h_before, mut h_older) = (0.0, 0.0);
        let v_in0 = match self.driver {
            Driver::Ccsn { input, .. } => input.volts[0],
            Driver::Switched { .. } | Driver::Thevenin { .. } => 0.0,
        };
        let mut v_in_before = (v_in0, v_in0);
        // The first steps, Euler's and one unchecked, start small and grow under the error control
        let mut h = (1e-3 * (arrive - leave).min(slowest)).max(least_step);
        let mut attempts = 0;
        let mut landing = 0;
        let mut charge = 0.0;
        let mut planned = 1;
        let watched_states: Vec<usize> = self.watch.iter().copied().chain(self.internal).collect();
        type Factored = (nalgebra::LU<f64, nalgebra::Dyn, nalgebra::Dyn>, DMatrix<f64>, DMatrix<f64>, f64, f64);
        let mut factor: Option<Factored> = None;
        loop {
            let time = run.times[run.times.len() - 1];
            attempts += 1;
            if attempts > limit {
                bail!("net {name}, {edge} edge: the step limit of {limit} steps is reached at {:.3} ps", time * 1e12);
            }
            let next = match grid {
                Some(grid) => {
                    if planned >= grid.len() {
                        break;
                    }
                    planned += 1;
                    grid[planned - 1]
                }
                None => {
                    let mut next = time + h;
                    if let Some(corner) = corners.iter().find(|corner| **corner > time * (1.0 + 1e-12) + least_step * 1e-3)
                        && next >= *corner - 1e-3 * h
                    {
                        next = *corner;
                    }
                    next
                }
            };
            let step = next - time;
            let (a0, a1, a2) = if run.steps == 0 {
                (1.0, -1.0, 0.0)
            } else {
                let w = step / h_before;
                ((1.0 + 2.0 * w) / (1.0 + w), -(1.0 + w), w * w / (1.0 + w))
            };
            // The step's matrix, factored again only where the step, the method's weight or the capacitances change
            if factor.as_ref().is_none_or(|kept| (kept.3 - step).abs() > 1e-12 * step || (kept.4 - a0).abs() > 1e-12) {
                let lu = (&capacitance * (a0 / step) + &self.conductance).lu();
                let mut z = DMatrix::<f64>::zeros(m, self.sources.len());
                for (column, state) in self.sources.iter().enumerate() {
                    let mut unit = DVector::<f64>::zeros(m);
                    unit[*state] = 1.0;
                    let solved = lu.solve(&unit).with_context(|| format!("net {name}: a singular reduced matrix at {:.3} ps", next * 1e12))?;
                    z.set_column(column, &solved);
                }
                let z_sources = DMatrix::from_fn(self.sources.len(), self.sources.len(), |i, j| z[(self.sources[i], j)]);
                factor = Some((lu, z, z_sources, step, a0));
            }
            let (lu, z, z_sources, ..) = factor.as_ref().expect("factored");
            let v_in = match self.driver {
                Driver::Ccsn { input, .. } => input.at(next),
                Driver::Switched { .. } | Driver::Thevenin { .. } => 0.0,
            };
            let dv_in = (a0 * v_in + a1 * v_in_before.0 + a2 * v_in_before.1) / step;
            let history = -(&capacitance * (&x * a1 + &before * a2)) / step + &self.coupling * dv_in;
            let base = lu.solve(&history).with_context(|| format!("net {name}: a singular reduced matrix at {:.3} ps", next * 1e12))?;

            // Newton on the source states, the output's changing capacitance joining the stage's current
            let last = self.sources.len() - 1;
            let driver = self.sources[last];
            let sources_at = |y: &[f64]| -> Result<(DVector<f64>, DMatrix<f64>)> {
                match self.driver {
                    Driver::Ccsn { model, caps, .. } => {
                        let held = a1 * caps.changing_charge(x[driver], self.rising, vdd).0 + a2 * caps.changing_charge(before[driver], self.rising, vdd).0;
                        let (mut f, mut jacobian) = currents(model, v_in, y)?;
                        let (charge, change) = caps.changing_charge(y[last], self.rising, vdd);
                        f[last] -= (a0 * charge + held) / step;
                        jacobian[(last, last)] -= a0 * change / step;
                        Ok((f, jacobian))
                    }
                    Driver::Switched { switched, .. } => {
                        let on = share(switched, next);
                        Ok((DVector::from_element(1, on * switched.drive.at(y[0])), DMatrix::from_element(1, 1, on * slope(&switched.drive, y[0]))))
                    }
                    Driver::Thevenin { source, .. } => Ok((DVector::from_element(1, (source.volts(next) - y[0]) / source.rd), DMatrix::from_element(1, 1, -1.0 / source.rd))),
                }
            };
            let mut y: Vec<f64> = self.sources.iter().map(|state| if run.steps == 0 { x[*state] } else { x[*state] + (x[*state] - before[*state]) * step / h_before }).collect();
            let at_ports = DVector::from_fn(self.sources.len(), |i, _| base[self.sources[i]]);
            match newton_at_ports(&mut y, &at_ports, z_sources, NEWTON_LIMIT, NEWTON_MOST * vdd, NEWTON_VOLTS, &mut |y| sources_at(y))? {
                PortNewton::Converged(taken) => run.newton += taken,
                PortNewton::Singular(_) => bail!("net {name}: a singular Newton step at {:.3} ps", next * 1e12),
                PortNewton::Unconverged(_) => bail!("net {name}: Newton at the driver did not converge within {NEWTON_LIMIT} iterations at {:.3} ps", next * 1e12),
            }
            let solved = base + z * sources_at(&y)?.0;
            if solved.iter().any(|value| !value.is_finite()) {
                bail!("net {name}: a state of the reduced network is no number at {:.3} ps", next * 1e12);
            }

            if grid.is_none() {
                // Local error: Gear-2's against the quadratic through the last three points, and the chord's
                // departure from the curve, which is what a reader interpolating between steps sees
                let mut error: f64 = 0.0;
                for state in &watched_states {
                    let (now, new) = (x[*state], solved[*state]);
                    if run.steps >= 2 {
                        let (t0, t1, t2) = (time - h_before - h_older, time - h_before, time);
                        let lagrange = |t: f64| {
                            older[*state] * (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2)) + before[*state] * (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2)) + now * (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1))
                        };
                        error = error.max(0.2 * (new - lagrange(next)).abs());
                    }
                    if run.steps >= 1 {
                        let curvature = 2.0 * ((new - now) / step - (now - before[*state]) / h_before) / (step + h_before);
                        error = error.max(step * step * curvature.abs() / 8.0);
                    }
                }
                let allowed = STEP_ERROR * vdd;
                if error > allowed && step > least_step {
                    h = (step * (0.9 * (allowed / error).cbrt()).clamp(0.2, 0.9)).max(least_step);
                    continue;
                }

                // A step that passes a threshold ends on it
                let mut earliest: Option<f64> = None;
                for state in &self.watch {
                    let (now, new) = (x[*state], solved[*state]);
                    for level in &thresholds {
                        let passes = if self.rising { now < *level && new > *level } else { now > *level && new < *level };
                        if passes && (new - level).abs() > LANDED * vdd {
                            let at = time + step * (level - now) / (new - now);
                            earliest = Some(earliest.map_or(at, |earlier: f64| earlier.min(at)));
                        }
                    }
                }
                if let Some(at) = earliest
                    && landing < LANDING_TRIES
                    && at - time > least_step
                {
                    landing += 1;
                    h = at - time;
                    continue;
                }
                landing = 0;
                // A step that may grow by less than half is kept as it is, so that its factors serve again
                let growth = (0.9 * (allowed / error.max(1e-6 * allowed)).cbrt()).clamp(0.2, 2.0);
                h = (step * if (1.0..1.5).contains(&growth) { 1.0 } else { growth }).min(10.0 * slowest);
            }

            // The step is taken
            charge += charge_row.dot(&(&solved - &x));
            older = std::mem::replace(&mut before, std::mem::replace(&mut x, solved));
            v_in_before = (v_in, v_in_before.0);
            (h_older, h_before) = (h_before, step);
            run.steps += 1;
            run.times.push(next);
            for (row, state) in self.watch.iter().enumerate() {
                run.watched[row].push(x[*state]);
            }
            if let (Some(nodes), Some(state)) = (run.internal.as_mut(), self.internal) {
                nodes.push(x[state]);
            }
            run.charge.push(charge);

            // Receivers past their threshold take their second capacitance
            for (index, (state, level, add)) in self.switches.iter().enumerate() {
                let past = if self.rising { x[*state] >= *level } else { x[*state] <= *level };
                if !switched[index] && past {
                    switched[index] = true;
                    capacitance[(*state, *state)] += add;
                    factor = None;
                    charge_row[*state] += add;
                    if !(capacitance[(*state, *state)] >= 0.0) {
                        bail!("net {name}: a receiver's capacitance falls below zero at its threshold");
                    }
                }
            }

            if grid.is_none() && stop.is_some_and(|stop| next >= stop) {
                break;
            }
            if grid.is_none() && stop.is_none() && next >= arrive {
                let settled = self.watch.iter().all(|state| (x[*state] - target).abs() < SETTLED * vdd)
                    && self.internal.is_none_or(|state| (x[state] - final_internal).abs() < SETTLED * vdd);
                if settled {
                    break;
                }
            }
        }
        Ok(run)
    }

    /// The interior's coordinates at rest, the ports held at their first voltages: Ĝ_zz z = −Ĝ_zp v_p.
    fn rest_interior(&self, x: &mut DVector<f64>) -> Result<()> {
        let (p, q) = (self.ports, self.states - self.ports);
        if q == 0 {
            return Ok(());
        }
        let g_zz = self.conductance.view((p, p), (q, q)).into_owned();
        let g_zp = self.conductance.view((p, 0), (q, p)).into_owned();
        let held = x.rows(0, p).into_owned();
        let rest = g_zz.lu().solve(&(-(g_zp * held))).with_context(|| format!("net {}: a singular interior block", self.name))?;
        x.rows_mut(p, q).copy_from(&rest);
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::ccsn::{Ccsn, linear};
    use crate::dcalc::network::{self, Counts};
    use crate::spef::{Cap, Conn, Net, Res};

    /// A net from the driver pin `d:Y` through `sections` equal sections of `resistance` and `capacitance` (a
    /// tenth of a section's capacitance at the driver pin), into `r:A` at the far end, or at the driver pin
    /// where `sections` is 0.
    fn ladder(sections: usize, resistance: f64, capacitance: f64) -> RcNetwork {
        let node = |k: usize| if k == 0 { "d:Y".to_string() } else if k == sections { "r:A".to_string() } else { format!("n:{k}") };
        let mut caps = vec![Cap { node: "d:Y".into(), to: None, value: 0.1 * capacitance }];
        let mut res = vec![];
        for k in 1..=sections {
            caps.push(Cap { node: node(k), to: None, value: capacitance });
            res.push(Res { a: node(k - 1), b: node(k), value: resistance });
        }
        let merged = if sections == 0 { vec![("r:A".to_string(), "d:Y".to_string())] } else { vec![] };
        let net = Net {
            name: "line3".into(),
            total: caps.iter().map(|cap| cap.value).sum(),
            conns: vec![Conn { port: false, pin: "d:Y".into(), direction: 'O' }, Conn { port: false, pin: "r:A".into(), direction: 'I' }],
            caps,
            res,
            merged,
        };
        RcNetwork::from_spef(&net, &[]).unwrap()
    }

    fn step_input() -> Waveform {
        Waveform::ramp(10e-12, 20e-12, 0.0, 0.7).unwrap()
    }

    /// A falling output's levels in volts, timed from the input's half-way point.
    fn levels() -> Levels {
        Levels { origin: 15e-12, output: 0.35, input: 0.35, lower: 0.63, upper: 0.07 }
    }

    fn crossing(run: &NetworkRun, row: usize, level: f64) -> f64 {
        last_crossing(&run.times, &run.watched[row], level, false).unwrap()
    }

    #[test]
    fn each_order_meets_the_closed_form_moments_of_a_small_tree() {
        // The driver, then a (1 fF) through 1 kΩ, then b (2 fF) through 2 kΩ and c (3 fF) through 3 kΩ from a;
        // the receiver sits on the driver, so the driver is the one port. y1 = ΣC, y2 = −Σ C_k T_k with T_k
        // the Elmore delay to k, and y3 from the tree walk. q columns match y1 to y(2q − 1), and no further.
        let caps = [("d:Y", 0.0), ("a", 1e-15), ("b", 2e-15), ("c", 3e-15)];
        let net = Net {
            name: "tree".into(),
            total: 6e-15,
            conns: vec![Conn { port: false, pin: "d:Y".into(), direction: 'O' }, Conn { port: false, pin: "r:A".into(), direction: 'I' }],
            caps: caps.iter().map(|(node, value)| Cap { node: node.to_string(), to: None, value: *value }).collect(),
            res: vec![Res { a: "d:Y".into(), b: "a".into(), value: 1e3 }, Res { a: "a".into(), b: "b".into(), value: 2e3 }, Res { a: "a".into(), b: "c".into(), value: 3e3 }],
            merged: vec![("r:A".into(), "d:Y".into())],
        };
        let network = RcNetwork::from_spef(&net, &[]).unwrap();
        let elmore = [1e3 * 6e-15, 1e3 * 6e-15 + 2e3 * 2e-15, 1e3 * 6e-15 + 3e3 * 3e-15];
        let y2 = -(1e-15 * elmore[0] + 2e-15 * elmore[1] + 3e-15 * elmore[2]);
        let [y1, walked, y3] = network.moments().unwrap();
        assert!((y1 - 6e-15).abs() < 1e-30 && (walked - y2).abs() < 1e-9 * y2.abs());
        for (blocks, columns, matched) in [(1, 1, 1), (2, 2, 3), (8, 3, 3)] {
            let projected = project(&network, Some(blocks)).unwrap();
            assert_eq!((projected.ports.len(), projected.columns, projected.interior), (1, columns, 3));
            let moments: Vec<f64> = projected.moments(4).unwrap().iter().map(|moment| moment[(0, 0)]).collect();
            assert!(moments[0].abs() < 1e-12 * 1e-3, "order {columns}: Y0 = {:e}", moments[0]);
            for (k, exact) in [y1, y2, y3].iter().enumerate().take(matched) {
                assert!((moments[k + 1] - exact).abs() < 1e-9 * exact.abs(), "order {columns}: y{} = {:e} against {exact:e}", k + 1, moments[k + 1]);
            }
            if matched < 3 {
                let exact = [y1, y2, y3][matched];
                assert!((moments[matched + 1] - exact).abs() > 1e-3 * exact.abs(), "order {columns} should miss y{}", matched + 1);
            }
        }
    }

    #[test]
    fn a_lumped_line_is_timed_without_reduction_and_meets_the_whole_network() {
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = ladder(0, 0.0, 10e-15);
        assert!(ports(&network).1.is_empty());
        let (run, solved) = drive(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, &levels(), STEP_LIMIT, "line3").unwrap();
        assert_eq!(solved, Solved::NoInterior);
        let whole = network::drive(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, Counts::CALCULATOR, "line3").unwrap();
        for level in [0.63, 0.35, 0.07] {
            assert!((crossing(&run, 0, level) - crossing(&whole, 0, level)).abs() < 0.02e-12, "{level}: {} against {} ps", crossing(&run, 0, level) * 1e12, crossing(&whole, 0, level) * 1e12);
        }
        assert!(run.steps < whole.steps / 10, "{} steps", run.steps);
    }

    #[test]
    fn a_long_line_reduces_below_its_interior_and_meets_the_whole_network_with_its_receiver_switching() {
        let ccsn = Ccsn { first: linear(1e-3, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = ladder(40, 50.0, 0.5e-15);
        let switch = Switch { node: network.receivers()[0].node, level: 0.35, step: 0.6e-15 };
        let (run, solved) = drive(&model, Caps::output(0.0), &step_input(), &network, &[switch], 0.7, &levels(), STEP_LIMIT, "line3").unwrap();
        let Solved::Reduced { columns, interior } = solved else { panic!("{solved:?}") };
        assert!(columns < interior && interior == 39, "{solved:?}");
        let whole = network::drive(&model, Caps::output(0.0), &step_input(), &network, &[switch], 0.7, Counts::CALCULATOR, "line3").unwrap();
        for row in [0, 1] {
            for level in [0.63, 0.35, 0.07] {
                let (ours, theirs) = (crossing(&run, row, level), crossing(&whole, row, level));
                assert!((ours - theirs).abs() < (0.002 * (theirs - 10e-12)).max(0.005e-12), "row {row} at {level} V: {} against {} ps", ours * 1e12, theirs * 1e12);
            }
        }
        // Without the switch the far end's tail is faster
        let (plain, _) = drive(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, &levels(), STEP_LIMIT, "line3").unwrap();
        assert!(crossing(&plain, 1, 0.07) < crossing(&run, 1, 0.07) - 0.1e-12);
    }

    #[test]
    fn a_network_whose_orders_never_agree_runs_whole_and_says_so() {
        let ccsn = Ccsn { first: linear(1e-3, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = ladder(40, 50.0, 0.5e-15);
        let (run, solved) = drive_agreeing(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, &levels(), STEP_LIMIT, 0.0, "line3").unwrap();
        assert_eq!(solved, Solved::Unagreed { interior: 39 });
        assert!(solved.label().contains("orders unagreed"));
        let whole = network::drive(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, Counts::CALCULATOR, "line3").unwrap();
        let (ours, theirs) = (crossing(&run, 1, 0.35), crossing(&whole, 1, 0.35));
        assert!((ours - theirs).abs() < 0.002 * (theirs - 10e-12), "{} against {} ps", ours * 1e12, theirs * 1e12);
    }

    #[test]
    fn the_step_limit_reached_is_an_error_naming_the_net_edge_and_time() {
        let ccsn = Ccsn { first: linear(1e-4, 0.7), last: None };
        let model = Model::of(&ccsn, "linear").unwrap();
        let network = ladder(4, 1e3, 2e-15);
        let error = drive(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, &levels(), 12, "line3").unwrap_err().to_string();
        assert!(error.contains("net line3, fall edge") && error.contains("limit of 12 steps") && error.contains(" ps"), "{error}");
        let (run, _) = drive(&model, Caps::output(0.0), &step_input(), &network, &[], 0.7, &levels(), STEP_LIMIT, "line3").unwrap();
        assert!(run.steps > 12);
    }

    #[test]
    fn a_held_current_switched_on_meets_the_whole_network_at_a_fine_step() {
        // A resistor of 2 kΩ to the final rail, switched on over 20 ps, into 20 sections of 100 Ω and 1 fF with
        // the receiver's capacitance stepping by 0.5 fF at half swing
        use crate::dcalc::current::{self, Drive, Switched};
        let progress: Vec<f64> = (0..=10).map(|k| k as f64 / 10.0).collect();
        let drive = Drive { per_volt: progress.iter().map(|p| (1.0 - p) / 2000.0).collect(), progress };
        let switched = Switched { start: 5e-12, ramp: 20e-12, drive };
        let network = ladder(20, 100.0, 1e-15);
        let receiver = network.receivers()[0].node;
        let levels = Levels { origin: 0.0, output: 0.5, input: 0.5, lower: 0.1, upper: 0.9 };
        let step = Switch { node: receiver, level: 0.5, step: 0.5e-15 };
        let (run, solved) = drive_switched(&switched, (-1e-12, 800e-12), &network, &[step], &levels, STEP_LIMIT, true, "line3").unwrap();
        assert!(matches!(solved, Solved::Reduced { .. } | Solved::Spanned { .. }), "{solved:?}");
        let fine = current::transient(&network, &switched, -1e-12, 800e-12, 40000, &[current::Switch { node: receiver, threshold: 0.5, step: 0.5e-15 }]).unwrap();
        for row in [0, 1] {
            for level in [0.1, 0.5, 0.9] {
                let ours = last_crossing(&run.times, &run.watched[row], level, true).unwrap();
                let theirs = last_crossing(&fine.time, &fine.progress[row], level, true).unwrap();
                assert!((ours - theirs).abs() < 0.001 * theirs, "row {row} at {level}: {} against {} ps", ours * 1e12, theirs * 1e12);
            }
        }
    }

    #[test]
    fn a_thevenin_ramp_meets_the_whole_network_at_a_fine_step_and_its_sample_times_are_the_whole_runs() {
        let network = ladder(20, 100.0, 1e-15);
        let source = crate::net::Thevenin { v0: 0.0, v1: 1.0, t0: 0.0, ramp: 30e-12, rd: 2000.0 };
        let levels = Levels { origin: 0.0, output: 0.5, input: 0.5, lower: 0.1, upper: 0.9 };
        let (run, _) = drive_thevenin(source, 900e-12, &network, &levels, STEP_LIMIT, false, "line3").unwrap();
        let fine = network.transient(&source, 900e-12, 40000, &[]).unwrap();
        for row in [0, 1] {
            for level in [0.1, 0.5, 0.9] {
                let ours = last_crossing(&run.times, &run.watched[row], level, true).unwrap();
                let theirs = last_crossing(&fine.time, &fine.volts[row], level, true).unwrap();
                assert!((ours - theirs).abs() < 0.001 * theirs, "row {row} at {level}: {} against {} ps", ours * 1e12, theirs * 1e12);
            }
        }
        assert_eq!(network.transient(&source, 900e-12, 400, &[]).unwrap().time, source.step_times(900e-12, 400));
        let late = crate::net::Thevenin { t0: 5e-12, ..source };
        assert_eq!(network.transient(&late, 900e-12, 400, &[]).unwrap().time, late.step_times(900e-12, 400));
        // A source whose window ends before its ramp does is refused, naming the net
        assert!(drive_thevenin(source, 20e-12, &network, &levels, STEP_LIMIT, false, "line3").unwrap_err().to_string().contains("net line3"));
    }

    #[test]
    fn the_agreement_check_takes_either_order_and_fails_just_past_its_limit() {
        let (low, high) = (100.0, 100.0 / (1.0 - AGREE) * (1.0 - 1e-9));
        assert!(agree(low, high, AGREE) && agree(high, low, AGREE));
        let past = high * (1.0 + 2e-9);
        assert!(!agree(low, past, AGREE) && !agree(past, low, AGREE));
        // On runs: a delay or a slew alone past the limit fails, whichever run comes first
        let base = [(50e-12, 20e-12), (60e-12, 22e-12)];
        let slew_past = [(50e-12, 20e-12), (60e-12, 22e-12 * (1.0 + 1.01 * AGREE))];
        let delay_at = [(50e-12 * (1.0 + 0.99 * AGREE), 20e-12), (60e-12, 22e-12)];
        for (other, agrees) in [(slew_past, false), (delay_at, true)] {
            assert_eq!(orders_agree(&base, &other, AGREE), agrees);
            assert_eq!(orders_agree(&other, &base, AGREE), agrees);
        }
        assert!(!orders_agree(&base, &base[..1], AGREE));
    }
}
