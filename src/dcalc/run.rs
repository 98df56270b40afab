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
use crate::verilog::{Netlist, tie_level};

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
    pub input_slew: f64,
    pub stage: Stage,
    pub stand_in: bool,
    /// "CCSN" where the arc has a CCS noise model, "current source" where it has holding curves only, else "Thevenin".
    pub driver_model: &'static str,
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

/// The stage of one net at one edge.
pub fn net_stage(library: &TimingLibrary, spef_net: &spef::Net, entry: &NetEntry, rising: bool) -> Result<NetResult> {
    net_stage_in(library, spef_net, entry, rising, super::network::NETWORK_STEPS)
}

/// As `net_stage`, with the CCS noise driver's transient on `steps` steps a transition.
pub fn net_stage_in(library: &TimingLibrary, spef_net: &spef::Net, entry: &NetEntry, rising: bool, steps: usize) -> Result<NetResult> {
    let driver = &entry.driver;
    let when = (!driver.when.is_empty()).then_some(driver.when.as_str());
    let arc = library.arc(&driver.cell, &driver.from, &driver.to, when)?;
    let header = library.header(&driver.cell)?;
    let receiver_header = library.header(&entry.receivers[0].cell)?;
    let th = thresholds(header, receiver_header, rising);
    let caps = pin_caps(library, entry, rising)?;
    let driver_pin = format!("{}:{}", driver.instance, driver.to);
    let network = RcNetwork::from_spef_driven_at(spef_net, &driver_pin, &caps)?;
    let slew = driver.slew_ps.with_context(|| format!("net {}: no slew_ps", entry.name))?;
    let tables = ArcAt { arc, header, rising, slew: slew * 1e-12 };
    // The arc's CCS noise model drives the network where the Liberty has one, the held output's curve where it
    // has that alone, and the Thevenin driver otherwise
    let mut stage = match &arc.ccsn {
        Some(ccsn) => {
            let name = &entry.name;
            let model = crate::dcalc::ccsn::Model::of(ccsn, &format!("{}:{}: {arc}", arc.source.display(), arc.line))?;
            let fitted = arc.ccsn_caps(header)?[usize::from(rising)];
            let shape = header.ramp_shape()?;
            let vdd = header.nominal_voltage;
            let [y1, _, _] = network.moments().with_context(|| format!("net {name}"))?;
            let pi = network.pi().with_context(|| format!("net {name}"))?;
            let run = |network: &RcNetwork, switches: &[super::network::Switch]| super::network::stage(&model, fitted, &shape, tables.slew, rising, network, switches, &th, vdd, super::network::Counts::steps(steps), name);
            let first_pass = run(&network, &[])?;
            let driven = match receiver_steps(library, entry, &caps, rising, &first_pass.pins)? {
                // Each receiver takes its first capacitance at the slew the first pass gave it, and its second
                // past the threshold, then the stage runs again
                Some(steps_of) => {
                    let firsts: Vec<(String, f64)> = steps_of.iter().map(|(pin, first, _)| (pin.clone(), *first)).collect();
                    let loaded = RcNetwork::from_spef_driven_at(spef_net, &driver_pin, &firsts)?;
                    let level = if rising { th.input * vdd } else { (1.0 - th.input) * vdd };
                    let switches = steps_of
                        .iter()
                        .map(|(pin_name, first, second)| {
                            let node = loaded.receivers().iter().find(|receiver| &receiver.pin == pin_name).with_context(|| format!("net {name}: no receiver {pin_name}"))?.node;
                            Ok(super::network::Switch { node, level, step: second - first })
                        })
                        .collect::<Result<Vec<_>>>()?;
                    let mut driven = run(&loaded, &switches)?;
                    set_firsts(&mut driven.pins, &steps_of);
                    driven
                }
                None => first_pass,
            };
            Stage { pi, y1, ceff: driven.ceff, cell_delay: driven.cell_delay, driver_slew: driven.driver_slew, pins: driven.pins, source: Source::Ccsn(fitted), steps: driven.steps, newton: driven.newton }
        }
        None => match if rising { arc.held_high.as_ref() } else { arc.held_low.as_ref() } {
            // The held output's curve where the Liberty has one, with the receivers' models as for the CCS noise driver
            Some(curve) => {
                let drive = super::current::Drive::from_curve(&curve.volts, &curve.amps, header.nominal_voltage, rising)
                    .with_context(|| format!("{} {}->{}: the holding curve", driver.cell, driver.from, driver.to))?;
                let first_pass = super::current::stage(&network, &drive, &tables, &th, &[], &entry.name)?;
                match receiver_steps(library, entry, &caps, rising, &first_pass.pins)? {
                    Some(steps_of) => {
                        let firsts: Vec<(String, f64)> = steps_of.iter().map(|(pin, first, _)| (pin.clone(), *first)).collect();
                        let loaded = RcNetwork::from_spef_driven_at(spef_net, &driver_pin, &firsts)?;
                        let switches = steps_of
                            .iter()
                            .map(|(pin_name, first, second)| {
                                let node = loaded.receivers().iter().find(|receiver| &receiver.pin == pin_name).with_context(|| format!("net {}: no receiver {pin_name}", entry.name))?.node;
                                Ok(super::current::Switch { node, threshold: th.input, step: second - first })
                            })
                            .collect::<Result<Vec<_>>>()?;
                        let mut stage = super::current::stage(&loaded, &drive, &tables, &th, &switches, &entry.name)?;
                        set_firsts(&mut stage.pins, &steps_of);
                        stage
                    }
                    None => first_pass,
                }
            }
            None => super::stage(&network, &tables, &th, &entry.name)?,
        },
    };
    for pin in &mut stage.pins {
        if pin.first.is_nan() {
            let cap = caps.iter().find(|(name, _)| name == &pin.pin).map(|(_, cap)| *cap).with_context(|| format!("net {}: no capacitance of {}", entry.name, pin.pin))?;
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
        stand_in: arc.stands_in_for(when),
        driver_model: stage.source.name(),
        stage,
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

/// Each instance of the nets file must be in the netlist with the same cell.
pub fn check_netlist(verilog: &Path, nets: &NetsFile) -> Result<()> {
    let text = std::fs::read_to_string(verilog).with_context(|| format!("cannot read the netlist {}", verilog.display()))?;
    for entry in &nets.nets {
        let mut instances = vec![(&entry.driver.cell, &entry.driver.instance)];
        instances.extend(entry.receivers.iter().map(|receiver| (&receiver.cell, &receiver.instance)));
        for (cell, instance) in instances {
            let found = text.lines().any(|line| {
                let words: Vec<&str> = line.split_whitespace().collect();
                words.len() >= 2 && words[0] == cell && words[1].trim_end_matches('(') == instance
            });
            if !found {
                bail!("{}: no instance {instance} of {cell} (net {} of the nets file)", verilog.display(), entry.name);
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
    let library = TimingLibrary::read(&inputs.libraries)?;
    let nets = NetsFile::read(&inputs.nets)?;
    check_netlist(&inputs.verilog, &nets)?;
    let parasitics = spef::read(&inputs.spef)?;
    let mut results = vec![];
    for (done, entry) in nets.nets.iter().enumerate() {
        let spef_net = parasitics.net(&entry.name).with_context(|| format!("{}: net {} of {} is missing", inputs.spef.display(), entry.name, inputs.nets.display()))?;
        for rising in [true, false] {
            results.push(net_stage(&library, spef_net, entry, rising).with_context(|| format!("{}: net {}", inputs.nets.display(), entry.name))?);
        }
        if progress && nets.nets.len() > 4 {
            eprint!("\rrumble-couple delay: {}/{} nets", done + 1, nets.nets.len());
            if done + 1 == nets.nets.len() {
                eprintln!();
            }
        }
    }
    Ok(Calculated { library, nets, parasitics, results })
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

/// Each receiver's arc from its pin on the line to its output, under the state its side inputs are tied to.
pub fn receiver_arcs(library: &TimingLibrary, nets: &NetsFile, netlist: &Netlist, results: &[NetResult]) -> Result<Vec<ReceiverArc>> {
    let mut arcs = vec![];
    for entry in &nets.nets {
        for receiver in &entry.receivers {
            arcs.push(receiver_arc(library, netlist, &entry.name, receiver, results).with_context(|| format!("net {}", entry.name))?);
        }
    }
    Ok(arcs)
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
        let level = tie_level(net).with_context(|| format!("{instance} {side} is on {net}, not tied to 1'b0 or 1'b1, so the arc's side state is unknown"))?;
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

pub const CSV_HEAD: &str = "net,edge,driver,arc,input_slew_ps,y1_ff,pi_near_ff,pi_r_ohm,pi_far_ff,ceff_ff,ceff_iterations,rd_ohm,cell_delay_ps,driver_slew_ps,receiver,wire_delay_ps,stage_delay_ps,slew_ps,ramp_slew_ps,driver_model,steps,newton_iterations";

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
                "{},{},{},{},{},{},{},{:.2},{},{},{},{},{},{},{},{},{},{},{},{},{},{}",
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
                stage.newton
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
