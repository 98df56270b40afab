//! `rumble-couple delay`: every net of a nets file, both output edges, into a CSV and a text table.

use std::fmt::Write as _;
use std::path::{Path, PathBuf};

use anyhow::{Context, Result, bail};

use crate::bus::{NetEntry, NetsFile, ReceiverEntry};
use crate::liberty::Sense;
use crate::liberty::function;
use crate::liberty::model::{Direction, LibraryHeader, TimingArc, TimingLibrary};
use crate::net::RcNetwork;
use crate::spef::{self, Spef};
use crate::verilog::Netlist;

use super::network::Counts;
use super::reduced::Transient;
use super::{ArcTables, Source, Stage, Thresholds};

/// The arc's tables at one input slew and output edge.
pub struct ArcAt<'a> {
    pub arc: &'a TimingArc,
    pub header: &'a LibraryHeader,
    pub rising: bool,
    pub slew: f64,
}

impl ArcTables for ArcAt<'_> {
    fn at(&self, load: f64) -> Result<(f64, f64)> {
        let delay = self.arc.delay(self.rising, self.slew, load)?;
        let slew = self.header.threshold_slew(self.arc.transition(self.rising, self.slew, load)?);
        Ok((delay, slew))
    }

    fn loads(&self) -> (f64, f64) {
        self.arc.ranges(self.rising).map(|ranges| ranges.load).unwrap_or((f64::NAN, f64::NAN))
    }
}

/// Thresholds along an output edge as progress of the swing: a falling edge's 90 % is its 10 % of progress.
pub fn thresholds(driver: &LibraryHeader, receiver: &LibraryHeader, rising: bool) -> Thresholds {
    if rising {
        Thresholds {
            output: driver.output_threshold.rise,
            input: receiver.input_threshold.rise,
            lower: driver.slew_lower_threshold.rise,
            upper: driver.slew_upper_threshold.rise,
            derate: driver.slew_derate,
        }
    } else {
        Thresholds {
            output: 1.0 - driver.output_threshold.fall,
            input: 1.0 - receiver.input_threshold.fall,
            lower: 1.0 - driver.slew_upper_threshold.fall,
            upper: 1.0 - driver.slew_lower_threshold.fall,
            derate: driver.slew_derate,
        }
    }
}

/// One net at one output edge.
#[derive(Debug, Clone)]
pub struct NetResult {
    pub net: String,
    pub rising: bool,
    pub driver: String,
    pub arc: String,
    /// The Liberty slew of the input ramp: the nets file's, or a handed pin's equivalent ramp.
    pub input_slew: f64,
    /// What drove the arc's input: a ramp of the nets file's slew, or another net's receiver pin.
    pub input: Taken,
    /// When the driver's input crosses its threshold, from the start of the nets it is handed through (0 at a
    /// ramp of the nets file), s.
    pub arrival: f64,
    pub stage: Stage,
    pub stand_in: bool,
    /// "CCSN" where the arc has a CCS noise model, "current source" where it has holding curves only, else "Thevenin".
    pub driver_model: &'static str,
    /// How the network's transient was solved (the second pass where receivers switch their capacitance).
    pub solved: super::reduced::Solved,
}

/// The input a net's arc took.
#[derive(Debug, Clone, PartialEq)]
pub enum Taken {
    /// The nets file's slew.
    Ramp,
    /// The receiver pin of another net, as its waveform.
    Waveform(String),
    /// The receiver pin of another net, as its equivalent ramp.
    EquivalentRamp(String),
}

impl Taken {
    pub fn label(&self) -> String {
        match self {
            Taken::Ramp => "ramp".into(),
            Taken::Waveform(pin) => format!("waveform at {pin}"),
            Taken::EquivalentRamp(pin) => format!("equivalent ramp at {pin}"),
        }
    }
}

/// How a receiver pin's figures go on to the net its cell drives.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Handoff {
    /// The CCS noise driver takes the pin's waveform itself; the other drivers take its equivalent ramp.
    Waveform,
    /// Every driver takes the pin's equivalent ramp.
    EquivalentRamp,
}

/// The input of one net's arc at one edge.
#[derive(Debug, Clone, Copy)]
pub enum Input<'a> {
    /// A ramp of this Liberty slew, s.
    Ramp(f64),
    /// The figures of another net's receiver pin, with the supply its waveform swings to.
    Handed { figures: &'a super::PinFigures, vdd: f64, handoff: Handoff },
}

/// A handed waveform ends where it has come within this share of the swing of its rail.
pub const HANDED_SETTLED: f64 = 1e-3;

/// A pin's progress as volts for the next stage, from time 0, and the time it crosses its threshold. The
/// waveform is cut where it has settled to HANDED_SETTLED and ends on its rail.
pub fn handed_wave(figures: &super::PinFigures, rises: bool, vdd: f64) -> Result<(crate::net::measure::Waveform, f64)> {
    let wave = &figures.wave;
    let last = wave.volts.iter().rposition(|p| (1.0 - p).abs() > HANDED_SETTLED).with_context(|| format!("{}: the waveform never leaves its rail", figures.pin))?;
    if last + 1 >= wave.volts.len() {
        bail!("{}: the waveform has not settled within {} of its swing by its last time step", figures.pin, HANDED_SETTLED);
    }
    let start = wave.times[0];
    let times: Vec<f64> = wave.times[..=last + 1].iter().map(|t| t - start).collect();
    let mut volts: Vec<f64> = wave.volts[..=last + 1].iter().map(|p| if rises { p * vdd } else { (1.0 - p) * vdd }).collect();
    volts[last + 1] = if rises { vdd } else { 0.0 };
    Ok((crate::net::measure::Waveform::new(times, volts)?, figures.stage_delay - start))
}

/// The receivers' pin capacitances for an edge, F.
pub fn pin_caps(library: &TimingLibrary, entry: &NetEntry, rising: bool) -> Result<Vec<(String, f64)>> {
    let mut caps = vec![];
    for receiver in &entry.receivers {
        let cell = library.cell(&receiver.cell)?;
        let pin = cell.pin(&receiver.pin).with_context(|| format!("{} has no pin {}", receiver.cell, receiver.pin))?;
        let edge = if rising { pin.rise_capacitance } else { pin.fall_capacitance };
        let value = edge.or(pin.capacitance).with_context(|| format!("{} {} has no capacitance", receiver.cell, receiver.pin))?;
        caps.push((format!("{}:{}", receiver.instance, receiver.pin), value));
    }
    Ok(caps)
}

/// The stage of one net at one edge, its input the nets file's slew, on the whole network at the fixed step:
/// the coupled calculation's grounded edges take it so.
pub fn net_stage(library: &TimingLibrary, spef_net: &spef::Net, entry: &NetEntry, rising: bool) -> Result<NetResult> {
    net_stage_in(library, spef_net, entry, rising, Transient::Whole(Counts::CALCULATOR))
}

/// As `net_stage`, on the transient given.
pub fn net_stage_in(library: &TimingLibrary, spef_net: &spef::Net, entry: &NetEntry, rising: bool, transient: Transient) -> Result<NetResult> {
    let slew = entry.driver.slew_ps.with_context(|| format!("net {}: no slew_ps", entry.name))?;
    net_stage_from(library, spef_net, entry, rising, Input::Ramp(slew * 1e-12), transient)
}

/// The network loaded with each receiver's first capacitance, and each receiver's node and step past its
/// threshold.
fn loaded(spef_net: &spef::Net, driver_pin: &str, steps_of: &[(String, f64, f64)], name: &str) -> Result<(RcNetwork, Vec<(usize, f64)>)> {
    let firsts: Vec<(String, f64)> = steps_of.iter().map(|(pin, first, _)| (pin.clone(), *first)).collect();
    let network = RcNetwork::from_spef_driven_at(spef_net, driver_pin, &firsts)?;
    let nodes = steps_of
        .iter()
        .map(|(pin_name, first, second)| {
            let node = network.receivers().iter().find(|receiver| &receiver.pin == pin_name).with_context(|| format!("net {name}: no receiver {pin_name}"))?.node;
            Ok((node, second - first))
        })
        .collect::<Result<Vec<_>>>()?;
    Ok((network, nodes))
}

/// The stage of one net at one edge from the input given.
pub fn net_stage_from(library: &TimingLibrary, spef_net: &spef::Net, entry: &NetEntry, rising: bool, input: Input, transient: Transient) -> Result<NetResult> {
    let driver = &entry.driver;
    let name = &entry.name;
    let when = (!driver.when.is_empty()).then_some(driver.when.as_str());
    let arc = library.arc(&driver.cell, &driver.from, &driver.to, when)?;
    let header = library.header(&driver.cell)?;
    let receiver_header = library.header(&entry.receivers[0].cell)?;
    let th = thresholds(header, receiver_header, rising);
    let caps = pin_caps(library, entry, rising)?;
    let driver_pin = format!("{}:{}", driver.instance, driver.to);
    let network = RcNetwork::from_spef_driven_at(spef_net, &driver_pin, &caps)?;
    let slew = match input {
        Input::Ramp(slew) => slew,
        Input::Handed { figures, .. } => figures.ramp_slew,
    };
    let tables = ArcAt { arc, header, rising, slew };
    let mut taken = match input {
        Input::Ramp(_) => Taken::Ramp,
        Input::Handed { figures, .. } => Taken::EquivalentRamp(figures.pin.clone()),
    };
    // The arc's CCS noise model drives the network where the Liberty has one, the held output's curve where it
    // has that alone, and the Thevenin driver otherwise
    let solved;
    let mut stage = match &arc.ccsn {
        Some(ccsn) => {
            let model = crate::ccsn::Model::of(ccsn, &format!("{}:{}: {arc}", arc.source.display(), arc.line))?;
            let fitted = arc.ccsn_caps(header)?[usize::from(rising)];
            let vdd = header.nominal_voltage;
            let (wave, threshold) = match input {
                Input::Handed { figures, vdd: handed_vdd, handoff: Handoff::Waveform } => {
                    taken = Taken::Waveform(figures.pin.clone());
                    handed_wave(figures, model.input_rises(rising), handed_vdd).with_context(|| format!("net {name}: the input from {}", figures.pin))?
                }
                _ => header.ramp_shape()?.ramp(slew, model.input_rises(rising), vdd)?,
            };
            let [y1, _, _] = network.moments().with_context(|| format!("net {name}"))?;
            let pi = network.pi().with_context(|| format!("net {name}"))?;
            let run = |network: &RcNetwork, switches: &[super::network::Switch]| {
                super::network::stage_by(&model, fitted, &wave, threshold, rising, network, switches, &th, vdd, transient, name)
            };
            let first_pass = run(&network, &[])?;
            let driven = match receiver_steps(library, entry, &caps, rising, &first_pass.pins)? {
                // Each receiver takes its first capacitance at the slew the first pass gave it, and its second
                // past the threshold, then the stage runs again
                Some(steps_of) => {
                    let (loaded, nodes) = loaded(spef_net, &driver_pin, &steps_of, name)?;
                    let level = if rising { th.input * vdd } else { (1.0 - th.input) * vdd };
                    let switches: Vec<_> = nodes.iter().map(|(node, step)| super::network::Switch { node: *node, level, step: *step }).collect();
                    let mut driven = run(&loaded, &switches)?;
                    set_firsts(&mut driven.pins, &steps_of);
                    driven
                }
                None => first_pass,
            };
            solved = driven.solved;
            Stage { pi, y1, ceff: driven.ceff, cell_delay: driven.cell_delay, driver_slew: driven.driver_slew, pins: driven.pins, source: Source::Ccsn(fitted), steps: driven.steps, newton: driven.newton }
        }
        None => match if rising { arc.held_high.as_ref() } else { arc.held_low.as_ref() } {
            // The held output's curve where the Liberty has one, with the receivers' models as for the CCS noise driver
            Some(curve) => {
                let drive = super::current::Drive::from_curve(&curve.volts, &curve.amps, header.nominal_voltage, rising)
                    .with_context(|| format!("{} {}->{}: the holding curve", driver.cell, driver.from, driver.to))?;
                let reduced = match transient {
                    Transient::Reduced => Some(super::reduced::STEP_LIMIT),
                    Transient::Whole(_) => None,
                };
                let (first_pass, first_solved) = super::current::stage_by(&network, &drive, &tables, &th, &[], rising, reduced, name)?;
                match receiver_steps(library, entry, &caps, rising, &first_pass.pins)? {
                    Some(steps_of) => {
                        let (loaded, nodes) = loaded(spef_net, &driver_pin, &steps_of, name)?;
                        let switches: Vec<_> = nodes.iter().map(|(node, step)| super::current::Switch { node: *node, threshold: th.input, step: *step }).collect();
                        let (mut stage, second_solved) = super::current::stage_by(&loaded, &drive, &tables, &th, &switches, rising, reduced, name)?;
                        set_firsts(&mut stage.pins, &steps_of);
                        solved = second_solved;
                        stage
                    }
                    None => {
                        solved = first_solved;
                        first_pass
                    }
                }
            }
            None => {
                let reduced = match transient {
                    Transient::Reduced => Some(super::reduced::STEP_LIMIT),
                    Transient::Whole(_) => None,
                };
                let (stage, thevenin_solved) = super::stage_by(&network, &tables, &th, rising, reduced, name)?;
                solved = thevenin_solved;
                stage
            }
        },
    };
    for pin in &mut stage.pins {
        if pin.first.is_nan() {
            let cap = caps.iter().find(|(pin_name, _)| pin_name == &pin.pin).map(|(_, cap)| *cap).with_context(|| format!("net {name}: no capacitance of {}", pin.pin))?;
            (pin.first, pin.second) = (cap, cap);
        }
    }
    let arc_name = format!("{}->{}{}", driver.from, driver.to, when.map(|w| format!(" when {w}")).unwrap_or_default());
    Ok(NetResult {
        net: entry.name.clone(),
        rising,
        driver: format!("{} {}", driver.instance, driver.cell),
        arc: arc_name,
        input_slew: tables.slew,
        input: taken,
        arrival: 0.0,
        stand_in: arc.stands_in_for(when),
        driver_model: stage.source.name(),
        stage,
        solved,
    })
}

/// Each receiver's first and second capacitance at the slew a first pass gave its pin, where every receiver of
/// the net has a receiver model; None where one has none.
fn receiver_steps(library: &TimingLibrary, entry: &NetEntry, caps: &[(String, f64)], rising: bool, pins: &[super::PinFigures]) -> Result<Option<Vec<(String, f64, f64)>>> {
    let models: Option<Vec<&crate::liberty::model::Pin>> = entry
        .receivers
        .iter()
        .map(|receiver| library.cell(&receiver.cell).ok().and_then(|cell| cell.pin(&receiver.pin)).filter(|pin| pin.receiver.is_some()))
        .collect();
    let Some(models) = models else { return Ok(None) };
    let mut steps = vec![];
    for ((name, _), model) in caps.iter().zip(&models) {
        let slew = pins.iter().find(|pin| &pin.pin == name).with_context(|| format!("net {}: no figures at {name}", entry.name))?.slew;
        let (first, second) = model.first_second(rising, slew).with_context(|| format!("net {}: the receiver {name}", entry.name))?;
        steps.push((name.clone(), first, second));
    }
    Ok(Some(steps))
}

fn set_firsts(pins: &mut [super::PinFigures], steps: &[(String, f64, f64)]) {
    for pin in pins {
        if let Some((_, first, second)) = steps.iter().find(|(name, _, _)| name == &pin.pin) {
            (pin.first, pin.second) = (*first, *second);
        }
    }
}

/// Each instance of the nets file must be in the netlist's top module (the nets file's design) with the same cell.
pub fn check_netlist(verilog: &Path, nets: &NetsFile) -> Result<()> {
    let netlist = Netlist::read_top(verilog, Some(&nets.design))?;
    for entry in &nets.nets {
        let mut instances = vec![(&entry.driver.cell, &entry.driver.instance)];
        instances.extend(entry.receivers.iter().map(|receiver| (&receiver.cell, &receiver.instance)));
        for (cell, instance) in instances {
            let found = netlist.instances.iter().find(|placed| placed.name == *instance);
            match found {
                None => bail!("{}: no instance {instance} of {cell} (net {} of the nets file)", verilog.display(), entry.name),
                Some(placed) if placed.cell != *cell => {
                    bail!("{} line {}: the instance {instance} is a {}, the nets file says {cell} (net {})", verilog.display(), placed.line, placed.cell, entry.name)
                }
                Some(_) => {}
            }
        }
    }
    Ok(())
}

pub struct Inputs {
    pub libraries: Vec<PathBuf>,
    pub verilog: PathBuf,
    pub spef: PathBuf,
    pub nets: PathBuf,
}

/// Every net at both output edges.
pub fn calculate(inputs: &Inputs, progress: bool) -> Result<(TimingLibrary, Vec<NetResult>)> {
    let calculated = calculate_all(inputs, progress)?;
    Ok((calculated.library, calculated.results))
}

/// A calculator run with the inputs it read.
pub struct Calculated {
    pub library: TimingLibrary,
    pub nets: NetsFile,
    pub parasitics: Spef,
    pub results: Vec<NetResult>,
}

pub fn calculate_all(inputs: &Inputs, progress: bool) -> Result<Calculated> {
    calculate_handed(inputs, progress, Handoff::Waveform, Transient::Reduced)
}

/// Every net at both output edges, each net fed by another's receiver pin taking that pin's figures as `handoff` says.
pub fn calculate_handed(inputs: &Inputs, progress: bool, handoff: Handoff, transient: Transient) -> Result<Calculated> {
    let library = TimingLibrary::read(&inputs.libraries)?;
    let nets = NetsFile::read(&inputs.nets)?;
    check_netlist(&inputs.verilog, &nets)?;
    let parasitics = spef::read(&inputs.spef)?;
    let results = time_nets(&library, &nets, &parasitics, handoff, transient, progress).with_context(|| inputs.nets.display().to_string())?;
    Ok(Calculated { library, nets, parasitics, results })
}

/// Both output edges of every net, in the nets file's order, each fed net after the net that feeds it.
pub fn time_nets(library: &TimingLibrary, nets: &NetsFile, parasitics: &Spef, handoff: Handoff, transient: Transient, progress: bool) -> Result<Vec<NetResult>> {
    let fed_by = nets.fed_by();
    let mut timed: Vec<Option<[NetResult; 2]>> = vec![None, None].into_iter().cycle().take(nets.nets.len()).collect();
    let order = nets.order()?;
    for (done, index) in order.into_iter().enumerate() {
        let entry = &nets.nets[index];
        let spef_net = parasitics.net(&entry.name).with_context(|| format!("net {} is missing from the SPEF", entry.name))?;
        let mut edges = vec![];
        for rising in [true, false] {
            let result = match fed_by[index] {
                None => net_stage_in(library, spef_net, entry, rising, transient),
                Some(feeder) => {
                    let input_rises = (entry.driver.timing_sense == "positive_unate") == rising;
                    let fed = timed[feeder].as_ref().context("the feeding net is timed first")?;
                    let before = &fed[usize::from(!input_rises)];
                    let pin = format!("{}:{}", entry.driver.instance, entry.driver.from);
                    let figures = before.stage.pins.iter().find(|figures| figures.pin == pin).with_context(|| format!("net {}: no figures at {pin}", before.net))?;
                    let vdd = library.header(&nets.nets[feeder].driver.cell)?.nominal_voltage;
                    net_stage_from(library, spef_net, entry, rising, Input::Handed { figures, vdd, handoff }, transient).map(|mut result| {
                        result.arrival = before.arrival + figures.stage_delay;
                        result
                    })
                }
            };
            edges.push(result.with_context(|| format!("net {}", entry.name))?);
        }
        let [rise, fall]: [NetResult; 2] = edges.try_into().map_err(|_| anyhow::anyhow!("two edges"))?;
        timed[index] = Some([rise, fall]);
        if progress && nets.nets.len() > 4 {
            eprint!("\rrumble-couple delay: {}/{} nets", done + 1, nets.nets.len());
            if done + 1 == nets.nets.len() {
                eprintln!();
            }
        }
    }
    Ok(timed.into_iter().flat_map(|edges| edges.expect("every net timed")).collect())
}

/// The load on every output port, F, both when a receiver's own arc is timed and in sta/read_sdf.tcl. It is
/// the first load index of the project's Liberty tables, the nearest table point to a port with no wire.
pub const PORT_LOAD: f64 = 0.18e-15;

/// Delays to the rising and falling edge at the arc's end, s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Edges {
    pub rise: f64,
    pub fall: f64,
}

/// A receiver's own arc into its output port, timed at the pin's equivalent ramp and `PORT_LOAD`.
#[derive(Debug, Clone, PartialEq)]
pub struct ReceiverArc {
    pub instance: String,
    pub cell: String,
    pub from: String,
    pub to: String,
    /// The tied side state in SDF spelling; None for a cell of one input or an arc the library times without `when`.
    pub sdf_cond: Option<String>,
    /// Delays to the output's rising and falling edge, s.
    pub delay: Edges,
}

/// Each receiver's arc from its pin on the line to its output, under the state its side inputs are tied to,
/// where the receiver drives no net of the file but an output port.
pub fn receiver_arcs(library: &TimingLibrary, nets: &NetsFile, netlist: &Netlist, results: &[NetResult]) -> Result<Vec<ReceiverArc>> {
    let mut arcs = vec![];
    for entry in &nets.nets {
        for receiver in entry.receivers.iter().filter(|receiver| times_own_arc(nets, netlist, receiver)) {
            arcs.push(receiver_arc(library, netlist, &entry.name, receiver, results).with_context(|| format!("net {}", entry.name))?);
        }
    }
    Ok(arcs)
}

/// Whether an instance drives a net of the file, whose own result then times its arc.
pub fn drives_a_net(nets: &NetsFile, instance: &str) -> bool {
    nets.nets.iter().any(|entry| entry.driver.instance == instance)
}

/// Whether a receiver's own arc is timed: it drives no net of the file, and a pin other than the one on the
/// line is on an output port. A receiver inside a design, such as a gate of the flow's gcd, drives a net whose
/// load the nets file does not give, so its arc is left to the tool that reads the SDF.
pub fn times_own_arc(nets: &NetsFile, netlist: &Netlist, receiver: &ReceiverEntry) -> bool {
    if drives_a_net(nets, &receiver.instance) {
        return false;
    }
    let Ok(placed) = netlist.instance(&receiver.instance) else { return true };
    placed.pins.iter().filter(|(pin, _)| *pin != receiver.pin).flat_map(|(_, bits)| bits).any(|bit| netlist.output_port(bit).is_some())
}

fn receiver_arc(library: &TimingLibrary, netlist: &Netlist, net: &str, receiver: &ReceiverEntry, results: &[NetResult]) -> Result<ReceiverArc> {
    let (instance, cell_name, pin) = (receiver.instance.as_str(), receiver.cell.as_str(), receiver.pin.as_str());
    let cell = library.cell(cell_name)?;
    let placed = netlist.instance(instance)?;
    if placed.cell != cell_name {
        bail!("the netlist places {instance} as {}, the nets file as {cell_name}", placed.cell);
    }
    let outputs: Vec<_> = cell.pins.iter().filter(|output| output.direction == Direction::Output).collect();
    let [output] = outputs.as_slice() else {
        bail!("{cell_name} has {} outputs; a receiver needs exactly one", outputs.len());
    };
    let logic = output.function.as_deref().with_context(|| format!("{cell_name} {} has no function", output.name))?;

    // Side state from the netlist's ties
    let inputs: Vec<&str> = cell.inputs().map(|input| input.name.as_str()).collect();
    let mut tied = vec![];
    for side in inputs.iter().filter(|side| **side != pin) {
        let net = placed.net(side).unwrap_or("open");
        let level = netlist.tie(net).with_context(|| format!("{instance} {side} is on {net}, not tied to 1'b0 or 1'b1, so the arc's side state is unknown"))?;
        tied.push((side.to_string(), level));
    }
    let state = function::side_states(logic, &inputs)?
        .into_iter()
        .find(|state| state.pin == pin && state.held == tied)
        .with_context(|| format!("{cell_name} {pin} does not switch {} under the ties of {instance}", output.name))?;
    let when = state.when();
    let arc = library.arc(cell_name, pin, &output.name, when.as_deref())?;

    // Each output edge from the input edge that makes it
    let name = format!("{instance}:{pin}");
    let mut delay = Edges { rise: 0.0, fall: 0.0 };
    for output_rising in [true, false] {
        let input_rising = output_rising == (state.sense == Sense::Positive);
        let result = results.iter().find(|result| result.net == net && result.rising == input_rising).with_context(|| format!("net {net}: no result"))?;
        let figures = result.stage.pins.iter().find(|figures| figures.pin == name).with_context(|| format!("net {net}: no figures at {name}"))?;
        let edge = if input_rising { "rising" } else { "falling" };
        let ramp = figures.ramp_slew;
        let (least, most) = arc.ranges(output_rising)?.slew;
        if !(ramp >= least && ramp <= most) {
            bail!("the {edge} ramp at {name} has a slew of {:.3} ps, outside the {:.3} to {:.3} ps of {arc}", ramp * 1e12, least * 1e12, most * 1e12);
        }
        let value = arc.delay(output_rising, ramp, PORT_LOAD).with_context(|| format!("{name} {edge}"))?;
        if output_rising {
            delay.rise = value;
        } else {
            delay.fall = value;
        }
    }
    let sdf_cond = if arc.stands_in_for(when.as_deref()) { None } else { state.sdf_cond() };
    Ok(ReceiverArc { instance: instance.to_string(), cell: cell_name.to_string(), from: pin.to_string(), to: output.name.clone(), sdf_cond, delay })
}

fn ps(value: f64) -> String {
    format!("{:.3}", value * 1e12)
}

fn ff(value: f64) -> String {
    format!("{:.4}", value * 1e15)
}

pub const CSV_HEAD: &str = "net,edge,driver,arc,input_slew_ps,y1_ff,pi_near_ff,pi_r_ohm,pi_far_ff,ceff_ff,ceff_iterations,rd_ohm,cell_delay_ps,driver_slew_ps,receiver,wire_delay_ps,stage_delay_ps,slew_ps,ramp_slew_ps,driver_model,steps,newton_iterations,input,input_arrival_ps";

/// The Ceff iterations and the Thevenin fit's Rd, empty where the driver has none.
fn thevenin_columns(source: &Source) -> (String, String) {
    match source {
        Source::Thevenin(fit) => (fit.iterations.to_string(), format!("{:.1}", fit.driver.rd)),
        Source::Current(fit, _) => (fit.iterations.to_string(), String::new()),
        Source::Ccsn(_) => (String::new(), String::new()),
    }
}

pub fn csv(results: &[NetResult]) -> String {
    let mut text = format!("{CSV_HEAD}\n");
    for result in results {
        let stage = &result.stage;
        let (iterations, rd) = thevenin_columns(&stage.source);
        for pin in &stage.pins {
            let _ = writeln!(
                text,
                "{},{},{},{},{},{},{},{:.2},{},{},{},{},{},{},{},{},{},{},{},{},{},{},{},{}",
                result.net,
                if result.rising { "rise" } else { "fall" },
                result.driver,
                result.arc,
                ps(result.input_slew),
                ff(stage.y1),
                ff(stage.pi.near),
                stage.pi.resistance,
                ff(stage.pi.far),
                ff(stage.ceff),
                iterations,
                rd,
                ps(stage.cell_delay),
                ps(stage.driver_slew),
                pin.pin,
                ps(pin.stage_delay - stage.cell_delay),
                ps(pin.stage_delay),
                ps(pin.slew),
                ps(pin.ramp_slew),
                result.driver_model,
                stage.steps,
                stage.newton,
                result.input.label(),
                ps(result.arrival)
            );
        }
    }
    text
}

pub fn table(library: &TimingLibrary, nets: &NetsFile, inputs: &Inputs, results: &[NetResult]) -> Result<String> {
    let mut text = String::new();
    let own = inputs.libraries.iter().all(|path| path.file_name().and_then(|name| name.to_str()).is_some_and(|name| name.starts_with("rumble_couple_")));
    let commit = crate::git::COMMIT;
    let _ = writeln!(text, "rumble-couple delay at commit {commit}: {} from {} and {}, couplings grounded", match results.len() / 2 { 1 => "1 net".to_string(), count => format!("{count} nets") }, inputs.spef.display(), inputs.nets.display());
    let _ = writeln!(text, "Liberty ({}), in the order read: {}", if own { "the project's own" } else { "not only the project's own" }, library.libraries.iter().map(|header| header.source.display().to_string()).collect::<Vec<_>>().join(", "));
    // Each cell from the first file that defines it
    let mut cells: Vec<&str> = vec![];
    for entry in &nets.nets {
        for cell in std::iter::once(&entry.driver.cell).chain(entry.receivers.iter().map(|receiver| &receiver.cell)) {
            if !cells.contains(&cell.as_str()) {
                cells.push(cell);
            }
        }
    }
    let mut served = vec![];
    for cell in cells {
        served.push(format!("{cell} from {}", library.source(cell)?.display()));
    }
    let _ = writeln!(text, "cells served (the first file read that defines each): {}", served.join(", "));
    let ccsn = results.iter().filter(|result| matches!(result.stage.source, Source::Ccsn(_))).count();
    let steps: usize = results.iter().map(|result| result.stage.steps).sum();
    let newton: usize = results.iter().map(|result| result.stage.newton).sum();
    let current = results.iter().filter(|result| matches!(result.stage.source, Source::Current(..))).count();
    let _ = writeln!(
        text,
        "driver (column 'driver'): the arc's CCS noise model at {ccsn} of {} net edges, the held output's current source at {current}, where the arc has holding curves but no CCS noise model, and the Thevenin driver fitted to the tables at the rest",
        results.len()
    );
    let _ = writeln!(text, "transient: {steps} time steps and {newton} Newton iterations at the drivers over all net edges");
    let mut kinds: Vec<(&str, usize)> = vec![];
    for result in results {
        match kinds.iter_mut().find(|(kind, _)| *kind == result.solved.kind()) {
            Some((_, count)) => *count += 1,
            None => kinds.push((result.solved.kind(), 1)),
        }
    }
    let _ = writeln!(text, "network (net edges): {}", kinds.iter().map(|(kind, count)| format!("{kind} {count}")).collect::<Vec<_>>().join(", "));
    let waveforms = results.iter().filter(|result| matches!(result.input, Taken::Waveform(_))).count();
    let ramps = results.iter().filter(|result| matches!(result.input, Taken::EquivalentRamp(_))).count();
    if waveforms + ramps > 0 {
        let _ = writeln!(
            text,
            "inputs handed on (column 'input' of delay.csv): {waveforms} net edges take the receiver pin's waveform that feeds them, {ramps} its equivalent ramp, and the rest the nets file's ramp"
        );
    }
    let stand_ins: Vec<String> = results.iter().filter(|result| result.stand_in).map(|result| format!("{} {}", result.net, result.arc)).collect();
    if !stand_ins.is_empty() {
        let _ = writeln!(text, "arcs timed on the library's one group without `when`: {}", stand_ins.join("; "));
    }
    let _ = writeln!(text, "\n{:<8} {:<4} {:<8} {:>9} {:>9} {:>9} {:>5} {:>9} {:<10} {:>9} {:>9} {:>9}", "net", "edge", "driver", "y1 fF", "Ceff fF", "Rd Ω", "iter", "cell ps", "pin", "wire ps", "stage ps", "slew ps");
    for result in results {
        let stage = &result.stage;
        let (iterations, rd) = thevenin_columns(&stage.source);
        let (iterations, rd) = (if iterations.is_empty() { "-".to_string() } else { iterations }, if rd.is_empty() { "-".to_string() } else { rd });
        for pin in &stage.pins {
            let _ = writeln!(
                text,
                "{:<8} {:<4} {:<8} {:>9} {:>9} {:>9} {:>5} {:>9} {:<10} {:>9} {:>9} {:>9}",
                result.net,
                if result.rising { "rise" } else { "fall" },
                result.driver_model,
                ff(stage.y1),
                ff(stage.ceff),
                rd,
                iterations,
                ps(stage.cell_delay),
                pin.pin,
                ps(pin.stage_delay - stage.cell_delay),
                ps(pin.stage_delay),
                ps(pin.slew)
            );
        }
    }
    Ok(text)
}

/// Writes OUT/delay.csv and OUT/delay.txt of a finished run.
pub fn write_tables(out: &Path, results: &[NetResult], text: &str) -> Result<()> {
    std::fs::create_dir_all(out).with_context(|| format!("cannot make {}", out.display()))?;
    crate::spice::cache::write_atomic(&out.join("delay.csv"), csv(results).as_bytes(), 0)?;
    crate::spice::cache::write_atomic(&out.join("delay.txt"), text.as_bytes(), 0)
}
