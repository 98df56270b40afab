//! SDF 3.0 (IEEE 1497) of the calculator's delays, for OpenSTA's read_sdf.

use std::fmt::Write as _;

use anyhow::{Context, Result, bail};

use crate::bus::NetsFile;
use crate::dcalc::run::{self, Calculated, Edges, Inputs, NetResult, ReceiverArc};
use crate::liberty::model::TimingLibrary;
use crate::spef::Spef;
use crate::verilog::Netlist;

mod coupled;
pub mod opensta;

pub use coupled::{CoupledEdge, of_coupled};

/// The run's date is left out, so that the same inputs always give the same file.
pub const DATE: &str = "not recorded";

/// Three figures of one delay, s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Triple {
    pub min: f64,
    pub typ: f64,
    pub max: f64,
}

impl Triple {
    /// One figure in all three places.
    pub fn flat(value: f64) -> Triple {
        Triple { min: value, typ: value, max: value }
    }
}

/// The triples of the rising and the falling end of an arc.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Triples {
    pub rise: Triple,
    pub fall: Triple,
}

impl From<Edges> for Triples {
    fn from(delay: Edges) -> Triples {
        Triples { rise: Triple::flat(delay.rise), fall: Triple::flat(delay.fall) }
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct IoPath {
    pub from: String,
    pub to: String,
    /// The side state in SDF spelling, such as "A2 & ~B1 & B2"; None where the library's arc has no condition.
    pub cond: Option<String>,
    pub delay: Triples,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellDelays {
    pub cell_type: String,
    pub instance: String,
    pub paths: Vec<IoPath>,
}

/// A wire from a driver pin (or input port) to a load pin (or output port), named with `/` as the divider.
#[derive(Debug, Clone, PartialEq)]
pub struct Interconnect {
    pub from: String,
    pub to: String,
    pub delay: Triples,
}

#[derive(Debug, Clone, PartialEq)]
pub struct DelayFile {
    pub design: String,
    /// Seconds per SDF time unit.
    pub timescale: f64,
    pub interconnects: Vec<Interconnect>,
    pub cells: Vec<CellDelays>,
}

impl DelayFile {
    fn add_path(&mut self, cell_type: &str, instance: &str, path: IoPath) -> Result<()> {
        let at = match self.cells.iter().position(|cell| cell.instance == instance) {
            Some(at) => at,
            None => {
                self.cells.push(CellDelays { cell_type: cell_type.to_string(), instance: instance.to_string(), paths: vec![] });
                self.cells.len() - 1
            }
        };
        let cell = &mut self.cells[at];
        if cell.cell_type != cell_type {
            bail!("the instance {instance} is a {} and a {cell_type}", cell.cell_type);
        }
        if cell.paths.iter().any(|known| known.from == path.from && known.to == path.to && known.cond == path.cond) {
            bail!("the arc {instance} {}->{} is timed twice", path.from, path.to);
        }
        cell.paths.push(path);
        Ok(())
    }
}

/// The SDF text of a calculator run, with each receiver's own arc timed under the netlist's ties.
pub fn of_run(inputs: &Inputs, calculated: &Calculated) -> Result<String> {
    of_parts(inputs, &calculated.library, &calculated.nets, &calculated.parasitics, &calculated.results)
}

/// As `of_run`, from the parts of a run.
pub fn of_parts(inputs: &Inputs, library: &TimingLibrary, nets: &NetsFile, parasitics: &Spef, results: &[NetResult]) -> Result<String> {
    write(&grounded_file(inputs, library, nets, parasitics, results)?)
}

fn grounded_file(inputs: &Inputs, library: &TimingLibrary, nets: &NetsFile, parasitics: &Spef, results: &[NetResult]) -> Result<DelayFile> {
    let netlist = Netlist::read_top(&inputs.verilog, Some(&nets.design))?;
    let receivers = run::receiver_arcs(library, nets, &netlist, results);
    let receivers = receivers.with_context(|| format!("the SDF of {}", inputs.nets.display()))?;
    let timescale = library.libraries[0].time_unit;
    from_results(nets, &netlist, parasitics, timescale, results, &receivers)
}

/// The delay file of a calculator run: each driver's arc with its condition, each receiver's own arc into its
/// output port, the line from driver to every receiver pin, and the port connections.
pub fn from_results(
    nets: &NetsFile,
    netlist: &Netlist,
    parasitics: &Spef,
    timescale: f64,
    results: &[NetResult],
    receivers: &[ReceiverArc],
) -> Result<DelayFile> {
    let mut file = DelayFile { design: nets.design.clone(), timescale, interconnects: vec![], cells: vec![] };
    let ideal = Triples::from(Edges { rise: 0.0, fall: 0.0 });
    for entry in &nets.nets {
        let edge = |rising: bool| {
            results
                .iter()
                .find(|result| result.net == entry.name && result.rising == rising)
                .with_context(|| format!("net {}: no {} result", entry.name, if rising { "rise" } else { "fall" }))
        };
        let (rise, fall) = (edge(true)?, edge(false)?);
        let driver = &entry.driver;

        // Driver arc and input port
        let cond = (!driver.sdf_cond.is_empty() && !rise.stand_in).then(|| driver.sdf_cond.clone());
        let delay = Triples::from(Edges { rise: rise.stage.cell_delay, fall: fall.stage.cell_delay });
        file.add_path(&driver.cell, &driver.instance, IoPath { from: driver.from.clone(), to: driver.to.clone(), cond, delay })?;
        let input = netlist.instance(&driver.instance)?.net(&driver.from).with_context(|| format!("{} {} is open", driver.instance, driver.from))?;
        if let Some(port) = netlist.input_port(input) {
            port_without_parasitics(parasitics, input)?;
            file.interconnects.push(Interconnect { from: port_name(netlist, port), to: pin_path(&driver.instance, &driver.from), delay: ideal });
        }

        // Line to each receiver, the receiver's own arc and its output port
        for receiver in &entry.receivers {
            let name = format!("{}:{}", receiver.instance, receiver.pin);
            let stage_delay = |result: &NetResult| {
                let pin = result.stage.pins.iter().find(|pin| pin.pin == name).with_context(|| format!("net {}: no figures at {name}", entry.name))?;
                Ok::<f64, anyhow::Error>(pin.stage_delay - result.stage.cell_delay)
            };
            let delay = Triples::from(Edges { rise: stage_delay(rise)?, fall: stage_delay(fall)? });
            file.interconnects.push(Interconnect { from: pin_path(&driver.instance, &driver.to), to: pin_path(&receiver.instance, &receiver.pin), delay });

            if !run::times_own_arc(nets, netlist, receiver) {
                continue;
            }
            let arc = receivers
                .iter()
                .find(|arc| arc.instance == receiver.instance && arc.from == receiver.pin)
                .with_context(|| format!("the receiver {name} of net {} is not timed", entry.name))?;
            file.add_path(&arc.cell, &arc.instance, IoPath { from: arc.from.clone(), to: arc.to.clone(), cond: arc.sdf_cond.clone(), delay: arc.delay.into() })?;
            let output = netlist.instance(&arc.instance)?.net(&arc.to).with_context(|| format!("{} {} is open", arc.instance, arc.to))?;
            if let Some(port) = netlist.output_port(output) {
                port_without_parasitics(parasitics, output)?;
                file.interconnects.push(Interconnect { from: pin_path(&arc.instance, &arc.to), to: port_name(netlist, port), delay: ideal });
            }
        }
    }
    Ok(file)
}

/// Port connections are written as ideal wires, which holds only while the SPEF gives them no parasitics.
fn port_without_parasitics(parasitics: &Spef, net: &str) -> Result<()> {
    if parasitics.net(net).is_some() {
        bail!("the port net {net} has parasitics in the SPEF, which the calculator does not time");
    }
    Ok(())
}

fn pin_path(instance: &str, pin: &str) -> String {
    format!("{}/{}", escaped(instance), escaped(pin))
}

/// An SDF identifier: every character but letters, digits and `_` is escaped.
fn escaped(name: &str) -> String {
    let mut text = String::new();
    for character in name.chars() {
        if !(character.is_ascii_alphanumeric() || character == '_') {
            text.push('\\');
        }
        text.push(character);
    }
    text
}

/// A port in SDF. A bit of a bus port keeps its index as a bit select (`req_msg[3]`), because OpenSTA finds no
/// pin `req_msg\[3\]`; any other name is escaped.
fn port_name(netlist: &Netlist, port: &str) -> String {
    match netlist.bus_bit(port) {
        Some((bus, index)) => format!("{}[{index}]", escaped(bus)),
        None => escaped(port),
    }
}

/// The TIMESCALE of a time unit in seconds, such as "1ps".
pub fn timescale_text(seconds: f64) -> Result<String> {
    for (unit, scale) in [("us", 1e-6), ("ns", 1e-9), ("ps", 1e-12), ("fs", 1e-15)] {
        for multiplier in [1.0, 10.0, 100.0] {
            if (seconds / (multiplier * scale) - 1.0).abs() < 1e-9 {
                return Ok(format!("{multiplier}{unit}"));
            }
        }
    }
    bail!("the time unit {seconds:e} s is not 1, 10 or 100 of us, ns, ps or fs, so SDF cannot state it")
}

fn triple(file: &DelayFile, delay: &Triple, what: &str) -> Result<String> {
    let mut values = [0.0; 3];
    for (value, seconds) in values.iter_mut().zip([delay.min, delay.typ, delay.max]) {
        *value = seconds / file.timescale;
        if !value.is_finite() {
            bail!("{what}: the delay is {seconds:e} s");
        }
    }
    let [min, typ, max] = values;
    Ok(format!("({min:.4}:{typ:.4}:{max:.4})"))
}

fn edges(file: &DelayFile, delay: &Triples, what: &str) -> Result<String> {
    Ok(format!("{} {}", triple(file, &delay.rise, what)?, triple(file, &delay.fall, what)?))
}

/// The SDF text. A grounded figure is written three times as min:typ:max.
pub fn write(file: &DelayFile) -> Result<String> {
    let mut text = String::new();
    writeln!(text, "(DELAYFILE")?;
    writeln!(text, "  (SDFVERSION \"3.0\")")?;
    writeln!(text, "  (DESIGN \"{}\")", file.design)?;
    writeln!(text, "  (DATE \"{DATE}\")")?;
    writeln!(text, "  (VENDOR \"rumble-couple\")")?;
    writeln!(text, "  (PROGRAM \"rumble-couple\")")?;
    writeln!(text, "  (VERSION \"{}\")", env!("CARGO_PKG_VERSION"))?;
    writeln!(text, "  (DIVIDER /)")?;
    writeln!(text, "  (TIMESCALE {})", timescale_text(file.timescale)?)?;

    // Interconnect in the top cell
    writeln!(text, "  (CELL")?;
    writeln!(text, "    (CELLTYPE \"{}\")", file.design)?;
    writeln!(text, "    (INSTANCE)")?;
    writeln!(text, "    (DELAY")?;
    writeln!(text, "      (ABSOLUTE")?;
    for wire in &file.interconnects {
        let what = format!("INTERCONNECT {} {}", wire.from, wire.to);
        writeln!(text, "        (INTERCONNECT {} {} {})", wire.from, wire.to, edges(file, &wire.delay, &what)?)?;
    }
    writeln!(text, "      )")?;
    writeln!(text, "    )")?;
    writeln!(text, "  )")?;

    // Cell arcs
    for cell in &file.cells {
        writeln!(text, "  (CELL")?;
        writeln!(text, "    (CELLTYPE \"{}\")", cell.cell_type)?;
        writeln!(text, "    (INSTANCE {})", escaped(&cell.instance))?;
        writeln!(text, "    (DELAY")?;
        writeln!(text, "      (ABSOLUTE")?;
        for path in &cell.paths {
            let what = format!("{} IOPATH {} {}", cell.instance, path.from, path.to);
            let iopath = format!("(IOPATH {} {} {})", escaped(&path.from), escaped(&path.to), edges(file, &path.delay, &what)?);
            match &path.cond {
                Some(cond) => writeln!(text, "        (COND {cond} {iopath})")?,
                None => writeln!(text, "        {iopath}")?,
            }
        }
        writeln!(text, "      )")?;
        writeln!(text, "    )")?;
        writeln!(text, "  )")?;
    }
    writeln!(text, ")")?;
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_bus_port_bit_keeps_its_select_and_an_escaped_scalar_is_escaped() {
        let netlist = Netlist::parse("module t (a, \\in[0] , y);\n input [1:0] a;\n input \\in[0] ;\n output y;\nendmodule\n").unwrap();
        assert_eq!(port_name(&netlist, "a[0]"), "a[0]");
        assert_eq!(port_name(&netlist, "in[0]"), "in\\[0\\]");
        assert_eq!(port_name(&netlist, "y"), "y");
    }
}
