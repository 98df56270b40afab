//! SDF whose triples carry the coupled delays of the nets listed.

use anyhow::{Context, Result, bail};

use super::{Triple, Triples, grounded_file, pin_path, write};
use crate::bus::NetsFile;
use crate::dcalc::run::{Inputs, NetResult};
use crate::liberty::model::TimingLibrary;
use crate::spef::Spef;

/// One net's coupled figures at one edge of its line: the driver arc's delay and the wire to each receiver pin
/// (SPEF spelling `inst:pin`). typ is the quiet delay, max the largest delay with the neighbours switching the
/// other way, and min the smallest with them switching the same way.
#[derive(Debug, Clone, PartialEq)]
pub struct CoupledEdge {
    pub net: String,
    pub rising: bool,
    pub cell: Triple,
    pub wires: Vec<(String, Triple)>,
}

/// How far min may pass typ, or typ pass max, before the triple is refused, s. It covers the rounding of
/// figures that come from different runs.
pub const ROUNDING: f64 = 1e-15;

/// The SDF of `of_parts`, with each driver IOPATH and INTERCONNECT that `coupled` lists written as its
/// (min:typ:max). Every figure not listed keeps the grounded value in all three places.
pub fn of_coupled(inputs: &Inputs, library: &TimingLibrary, nets: &NetsFile, parasitics: &Spef, grounded: &[NetResult], coupled: &[CoupledEdge]) -> Result<String> {
    let mut file = grounded_file(inputs, library, nets, parasitics, grounded)?;
    let source = inputs.nets.display();
    for (at, edge) in coupled.iter().enumerate() {
        let name = format!("net {} {}", edge.net, if edge.rising { "rise" } else { "fall" });
        if coupled[..at].iter().any(|other| other.net == edge.net && other.rising == edge.rising) {
            bail!("coupled delays: {name} is listed twice");
        }
        let entry = nets.nets.iter().find(|entry| entry.name == edge.net).with_context(|| format!("coupled delays: {name} is not in the nets file {source}"))?;

        // Driver arc
        let driver = &entry.driver;
        let driver_pin = format!("{}:{}", driver.instance, driver.to);
        checked(&edge.cell, &name, &driver_pin)?;
        let path = file
            .cells
            .iter_mut()
            .filter(|cell| cell.instance == driver.instance)
            .flat_map(|cell| cell.paths.iter_mut())
            .find(|path| path.from == driver.from && path.to == driver.to)
            .with_context(|| format!("coupled delays: {name}, pin {driver_pin}: the SDF has no IOPATH {}->{}", driver.from, driver.to))?;
        *at_edge(&mut path.delay, edge.rising) = edge.cell;

        // Line to each receiver pin
        for (at_wire, (pin, triple)) in edge.wires.iter().enumerate() {
            if edge.wires[..at_wire].iter().any(|(other, _)| other == pin) {
                bail!("coupled delays: {name}, pin {pin} is listed twice");
            }
            let receiver = entry
                .receivers
                .iter()
                .find(|receiver| format!("{}:{}", receiver.instance, receiver.pin) == *pin)
                .with_context(|| format!("coupled delays: {name}, pin {pin} is no receiver of the net in the nets file {source}"))?;
            checked(triple, &name, pin)?;
            let (from, to) = (pin_path(&driver.instance, &driver.to), pin_path(&receiver.instance, &receiver.pin));
            let wire = file
                .interconnects
                .iter_mut()
                .find(|wire| wire.from == from && wire.to == to)
                .with_context(|| format!("coupled delays: {name}, pin {pin}: the SDF has no INTERCONNECT {from} {to}"))?;
            *at_edge(&mut wire.delay, edge.rising) = *triple;
        }
    }
    write(&file)
}

fn at_edge(delay: &mut Triples, rising: bool) -> &mut Triple {
    if rising { &mut delay.rise } else { &mut delay.fall }
}

/// Finite figures in the order min, typ, max, within `ROUNDING`.
fn checked(triple: &Triple, name: &str, pin: &str) -> Result<()> {
    for (label, value) in [("min", triple.min), ("typ", triple.typ), ("max", triple.max)] {
        if !value.is_finite() {
            bail!("coupled delays: {name}, pin {pin}: the {label} delay is {value}");
        }
    }
    let ps = |value: f64| format!("{:.6} ps", value * 1e12);
    if triple.min - triple.typ > ROUNDING {
        bail!("coupled delays: {name}, pin {pin}: min {} is over typ {}", ps(triple.min), ps(triple.typ));
    }
    if triple.typ - triple.max > ROUNDING {
        bail!("coupled delays: {name}, pin {pin}: typ {} is over max {}", ps(triple.typ), ps(triple.max));
    }
    Ok(())
}
