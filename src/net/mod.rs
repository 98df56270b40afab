//! The RC network of one net with its couplings grounded: moments, π model and transient.

pub mod measure;
mod moments;
mod transient;

use std::collections::HashMap;

use anyhow::{Result, bail};
use nalgebra::{Cholesky, DMatrix, Dyn};

use crate::spef;

pub use measure::{crossing, slew};
pub use moments::Pi;
pub use transient::{Thevenin, Waveforms};

/// A resistor between two nodes of the network, Ω.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Resistor {
    pub a: usize,
    pub b: usize,
    pub value: f64,
}

/// A receiver pin and the node it sits on.
#[derive(Debug, Clone, PartialEq)]
pub struct Receiver {
    pub pin: String,
    pub node: usize,
}

/// One net as nodes, ground capacitances and resistors, checked on construction: every value finite, no
/// capacitance negative, every resistance positive and every node reached from the driver.
#[derive(Debug, Clone)]
pub struct RcNetwork {
    name: String,
    nodes: Vec<String>,
    /// Pin names merged away by 0 Ω, with the node they sit on.
    aliases: Vec<(String, usize)>,
    capacitance: Vec<f64>,
    resistors: Vec<Resistor>,
    driver: usize,
    receivers: Vec<Receiver>,
    shape: Shape,
}

/// How the moments are found: by walking a tree, or from the nodal matrix where resistors close a loop.
#[derive(Debug, Clone)]
enum Shape {
    /// Nodes in breadth-first order from the driver, each with its parent and the resistance to it.
    Tree { order: Vec<usize>, parent: Vec<(usize, f64)> },
    /// The conductance matrix without the driver's row and column, factorised.
    Mesh(Cholesky<f64, Dyn>),
}

impl RcNetwork {
    /// The network of a SPEF net driven from its output pin, with each pin of `pin_caps` loaded by its input
    /// capacitance (F).
    pub fn from_spef(net: &spef::Net, pin_caps: &[(String, f64)]) -> Result<RcNetwork> {
        RcNetwork::build(net, None, pin_caps)
    }

    /// The same, driven from the named pin of the net's `*CONN`.
    pub fn from_spef_driven_at(net: &spef::Net, driver: &str, pin_caps: &[(String, f64)]) -> Result<RcNetwork> {
        RcNetwork::build(net, Some(driver), pin_caps)
    }

    /// A π load as a network: the driver node holds `near` and a resistor leads to `far`. With no resistance
    /// the two are one node.
    pub fn pi_load(pi: &Pi) -> RcNetwork {
        let name = "π load".to_string();
        if pi.resistance == 0.0 {
            let shape = Shape::Tree { order: vec![0], parent: vec![(0, 0.0)] };
            return RcNetwork {
                name,
                nodes: vec!["near".into()],
                aliases: vec![],
                capacitance: vec![pi.near + pi.far],
                resistors: vec![],
                driver: 0,
                receivers: vec![],
                shape,
            };
        }
        let shape = Shape::Tree { order: vec![0, 1], parent: vec![(0, 0.0), (0, pi.resistance)] };
        RcNetwork {
            name,
            nodes: vec!["near".into(), "far".into()],
            aliases: vec![],
            capacitance: vec![pi.near, pi.far],
            resistors: vec![Resistor { a: 0, b: 1, value: pi.resistance }],
            driver: 0,
            receivers: vec![],
            shape,
        }
    }

    fn build(net: &spef::Net, driver: Option<&str>, pin_caps: &[(String, f64)]) -> Result<RcNetwork> {
        let name = &net.name;
        let mut nodes: Vec<String> = vec![];
        let mut index: HashMap<String, usize> = HashMap::new();
        let mut slot = |node: &str, nodes: &mut Vec<String>| -> usize {
            *index.entry(node.to_string()).or_insert_with(|| {
                nodes.push(node.to_string());
                nodes.len() - 1
            })
        };

        // Driver and receivers
        let driving = |conn: &spef::Conn| if conn.port { conn.direction == 'I' } else { conn.direction == 'O' };
        let driver_pin = match driver {
            Some(pin) => match net.conns.iter().find(|conn| conn.pin == pin) {
                Some(conn) => conn.pin.as_str(),
                None => bail!("net {name}: the driver {pin} is not a pin of its *CONN"),
            },
            None => {
                // A top-level input port drives the net, so a port's direction is read the other way round.
                let found: Vec<&str> = net.conns.iter().filter(|conn| driving(conn)).map(|conn| conn.pin.as_str()).collect();
                match found.as_slice() {
                    [one] => *one,
                    [] => bail!("net {name} has no driver: no output pin or input port on its *CONN"),
                    many => bail!("net {name} has {} drivers ({}); name the one to drive from", many.len(), many.join(", ")),
                }
            }
        };
        let driver = slot(net.node_of(driver_pin), &mut nodes);
        let mut receivers = vec![];
        for conn in &net.conns {
            let loads = if conn.port { conn.direction == 'O' } else { conn.direction == 'I' };
            if loads && conn.pin != driver_pin {
                receivers.push(Receiver { pin: conn.pin.clone(), node: slot(net.node_of(&conn.pin), &mut nodes) });
            }
        }

        // Capacitances with every coupling to ground
        let mut capacitance = vec![0.0; nodes.len()];
        for cap in &net.caps {
            if !(cap.value.is_finite() && cap.value >= 0.0) {
                bail!("net {name}: a capacitance of {} F on {}", cap.value, cap.node);
            }
            let node = slot(&cap.node, &mut nodes);
            capacitance.resize(nodes.len(), 0.0);
            capacitance[node] += cap.value;
        }
        let mut loaded: Vec<&str> = vec![];
        for (pin, value) in pin_caps {
            if !net.conns.iter().any(|conn| &conn.pin == pin) {
                bail!("net {name}: {pin} of the pin capacitances is not a pin of the net");
            }
            if loaded.contains(&pin.as_str()) {
                bail!("net {name}: the pin capacitance of {pin} is given twice");
            }
            if !(value.is_finite() && *value >= 0.0) {
                bail!("net {name}: a pin capacitance of {value} F on {pin}");
            }
            loaded.push(pin);
            let node = slot(net.node_of(pin), &mut nodes);
            capacitance.resize(nodes.len(), 0.0);
            capacitance[node] += value;
        }

        // Resistors
        let mut resistors = vec![];
        for res in &net.res {
            if !res.value.is_finite() || res.value < 0.0 {
                bail!("net {name}: a resistance of {} Ω between {} and {}", res.value, res.a, res.b);
            }
            if res.value == 0.0 {
                bail!("net {name}: a 0 Ω resistor between {} and {} is left; such nodes must be merged on reading", res.a, res.b);
            }
            if res.a == res.b {
                bail!("net {name}: a resistor of {} Ω from {} to itself", res.value, res.a);
            }
            let (a, b) = (slot(&res.a, &mut nodes), slot(&res.b, &mut nodes));
            resistors.push(Resistor { a, b, value: res.value });
        }
        capacitance.resize(nodes.len(), 0.0);

        let aliases = net.merged.iter().filter_map(|(merged, kept)| nodes.iter().position(|node| node == kept).map(|at| (merged.clone(), at))).collect();
        let mut network =
            RcNetwork { name: name.clone(), nodes, aliases, capacitance, resistors, driver, receivers, shape: Shape::Tree { order: vec![], parent: vec![] } };
        network.shape = network.shape()?;
        Ok(network)
    }

    /// Walks out from the driver, so that a node it never reaches is caught here.
    fn shape(&self) -> Result<Shape> {
        let count = self.nodes.len();
        let mut neighbours: Vec<Vec<(usize, f64)>> = vec![vec![]; count];
        for resistor in &self.resistors {
            neighbours[resistor.a].push((resistor.b, resistor.value));
            neighbours[resistor.b].push((resistor.a, resistor.value));
        }
        let mut parent = vec![(usize::MAX, 0.0); count];
        parent[self.driver] = (self.driver, 0.0);
        let mut order = vec![self.driver];
        let mut next = 0;
        while next < order.len() {
            let node = order[next];
            next += 1;
            for &(other, value) in &neighbours[node] {
                if parent[other].0 == usize::MAX {
                    parent[other] = (node, value);
                    order.push(other);
                }
            }
        }
        if let Some(lost) = (0..count).find(|node| parent[*node].0 == usize::MAX) {
            let pins = self.names_of(lost).join(", ");
            bail!("net {}: node {pins} is not connected to the driver {}", self.name, self.nodes[self.driver]);
        }
        if self.resistors.len() == count - 1 {
            return Ok(Shape::Tree { order, parent });
        }

        let reduced = |node: usize| if node < self.driver { node } else { node - 1 };
        let mut conductance = DMatrix::<f64>::zeros(count - 1, count - 1);
        for resistor in &self.resistors {
            let g = 1.0 / resistor.value;
            for (from, to) in [(resistor.a, resistor.b), (resistor.b, resistor.a)] {
                if from != self.driver {
                    conductance[(reduced(from), reduced(from))] += g;
                    if to != self.driver {
                        conductance[(reduced(from), reduced(to))] -= g;
                    }
                }
            }
        }
        match conductance.cholesky() {
            Some(factor) => Ok(Shape::Mesh(factor)),
            None => bail!("net {}: the conductance matrix of its resistor loops is singular", self.name),
        }
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn nodes(&self) -> &[String] {
        &self.nodes
    }

    /// Ground capacitance of each node, F, couplings included.
    pub fn capacitance(&self) -> &[f64] {
        &self.capacitance
    }

    pub fn resistors(&self) -> &[Resistor] {
        &self.resistors
    }

    pub fn driver(&self) -> usize {
        self.driver
    }

    pub fn receivers(&self) -> &[Receiver] {
        &self.receivers
    }

    /// The node of a node or pin name, pins merged by 0 Ω included.
    pub fn node(&self, name: &str) -> Option<usize> {
        self.nodes.iter().position(|node| node == name).or_else(|| self.aliases.iter().find(|(alias, _)| alias == name).map(|(_, at)| *at))
    }

    /// A node's own name and the pin names merged into it.
    pub fn names_of(&self, node: usize) -> Vec<&str> {
        std::iter::once(self.nodes[node].as_str()).chain(self.aliases.iter().filter(|(_, at)| *at == node).map(|(alias, _)| alias.as_str())).collect()
    }

    /// False where resistors close a loop, so that the moments come from a solve of the nodal equations.
    pub fn is_tree(&self) -> bool {
        matches!(self.shape, Shape::Tree { .. })
    }

    pub fn total_capacitance(&self) -> f64 {
        self.capacitance.iter().sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::{Cap, Conn, Net, Res};

    #[test]
    fn an_input_port_drives_its_net() {
        let net = Net {
            name: "in0".into(),
            conns: vec![Conn { port: false, pin: "rcv:A".into(), direction: 'I' }, Conn { port: true, pin: "in0".into(), direction: 'I' }],
            caps: vec![Cap { node: "rcv:A".into(), to: Some("in1".into()), value: 1e-15 }],
            res: vec![Res { a: "in0".into(), b: "rcv:A".into(), value: 50.0 }],
            ..Net::default()
        };
        let network = RcNetwork::from_spef(&net, &[]).unwrap();
        assert_eq!(network.nodes()[network.driver()], "in0");
        assert_eq!(network.receivers(), [Receiver { pin: "rcv:A".into(), node: network.node("rcv:A").unwrap() }]);
        assert_eq!(network.capacitance()[network.node("rcv:A").unwrap()], 1e-15);
    }
}
