//! The lines of a bus as one RC network, each coupling between its two lines.

use anyhow::{Context, Result, bail};

use crate::net::{RcNetwork, Receiver, Resistor};
use crate::spef::Spef;

/// One line's place in the network.
#[derive(Debug, Clone, PartialEq)]
pub struct Line {
    pub net: String,
    /// The line's first node; its nodes run to the next line's first.
    pub first: usize,
    pub driver: usize,
    pub receivers: Vec<Receiver>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CoupledNetwork {
    /// Each node as net/node.
    pub nodes: Vec<String>,
    /// Capacitance to ground, F, pins included.
    pub ground: Vec<f64>,
    /// Each coupling once, F.
    pub couplings: Vec<(usize, usize, f64)>,
    pub resistors: Vec<Resistor>,
    pub lines: Vec<Line>,
}

/// One net to build: its name, its driver pin and its receiver pins' capacitances (F).
pub type NetGiven = (String, String, Vec<(String, f64)>);

/// Couplings listed on both nets must agree to this share.
const AGREE: f64 = 1e-6;

impl CoupledNetwork {
    /// The nets given as (net, driver pin, pin capacitances), from one SPEF. A coupling to a node of a net
    /// that is not given is an error naming both.
    pub fn build(spef: &Spef, nets: &[NetGiven]) -> Result<CoupledNetwork> {
        let mut parts = vec![];
        for (name, driver, caps) in nets {
            let net = spef.net(name).with_context(|| format!("net {name} is not in the SPEF"))?;
            parts.push((net, RcNetwork::from_spef_driven_at(net, driver, caps)?));
        }
        let mut offsets = vec![];
        let mut network = CoupledNetwork { nodes: vec![], ground: vec![], couplings: vec![], resistors: vec![], lines: vec![] };
        for (net, rc) in &parts {
            let offset = network.nodes.len();
            offsets.push(offset);
            network.nodes.extend(rc.nodes().iter().map(|node| format!("{}/{node}", net.name)));
            network.ground.extend(rc.capacitance());
            network.resistors.extend(rc.resistors().iter().map(|r| Resistor { a: r.a + offset, b: r.b + offset, value: r.value }));
            network.lines.push(Line {
                net: net.name.clone(),
                first: offset,
                driver: rc.driver() + offset,
                receivers: rc.receivers().iter().map(|receiver| Receiver { pin: receiver.pin.clone(), node: receiver.node + offset }).collect(),
            });
        }

        // Each net's own listing of a coupling comes off its ground capacitance
        for (index, (net, rc)) in parts.iter().enumerate() {
            for cap in net.caps.iter() {
                let Some(to) = &cap.to else { continue };
                let here = rc.node(net.node_of(&cap.node)).with_context(|| format!("net {}: no node {}", net.name, cap.node))? + offsets[index];
                let there = parts.iter().enumerate().find_map(|(other, (other_net, other_rc))| {
                    (other != index).then(|| other_rc.node(other_net.node_of(to)).map(|node| node + offsets[other])).flatten()
                });
                let Some(there) = there else {
                    let owner = spef.nets.iter().find(|candidate| candidate.caps.iter().any(|c| &c.node == to) || candidate.conns.iter().any(|c| &c.pin == to));
                    match owner {
                        Some(owner) => bail!("net {}: its coupling to {to} lies on net {}, which the nets file does not list", net.name, owner.name),
                        None => bail!("net {}: its coupling to {to} lies on no net of the SPEF", net.name),
                    }
                };
                network.ground[here] -= cap.value;
                let key = (here.min(there), here.max(there));
                match network.couplings.iter().find(|(a, b, _)| (*a, *b) == key) {
                    Some((_, _, value)) => {
                        if (value - cap.value).abs() > AGREE * value.abs().max(cap.value.abs()) {
                            bail!("nets {} and {}: the coupling {} to {to} is {:e} F on one and {value:e} F on the other", net.name, network.nodes[there], cap.node, cap.value);
                        }
                    }
                    None => network.couplings.push((key.0, key.1, cap.value)),
                }
            }
        }
        for (node, value) in network.ground.iter().enumerate() {
            if !(value.is_finite() && *value > -1e-21) {
                bail!("node {}: {value:e} F to ground once its couplings are taken off", network.nodes[node]);
            }
        }
        for value in &mut network.ground {
            *value = value.max(0.0);
        }
        Ok(network)
    }

    /// The same lines with every coupling put to ground on both sides: release 1's network.
    pub fn grounded(&self) -> CoupledNetwork {
        let mut network = self.clone();
        for (a, b, value) in network.couplings.drain(..) {
            network.ground[a] += value;
            network.ground[b] += value;
        }
        network
    }

    /// The line of a net.
    pub fn line(&self, net: &str) -> Result<usize> {
        self.lines.iter().position(|line| line.net == net).with_context(|| format!("net {net} is not a line of the coupled network"))
    }

    /// The line a node lies on.
    pub fn owner(&self, node: usize) -> usize {
        self.lines.iter().rposition(|line| line.first <= node).unwrap_or(0)
    }

    /// The total coupling between two lines, F.
    pub fn coupling_between(&self, a: usize, b: usize) -> f64 {
        let owner = |node: usize| self.owner(node);
        self.couplings.iter().filter(|(x, y, _)| (owner(*x), owner(*y)) == (a, b) || (owner(*x), owner(*y)) == (b, a)).map(|(_, _, value)| value).sum()
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::spef::{Cap, Conn, Net, Res};

    /// Two nets of a driver pin and a far node 100 Ω away, 1 fF to ground on each node, and `cc` between
    /// the far nodes, listed on both nets or on the first alone.
    pub fn pair(cc: f64, both: bool) -> Spef {
        let net = |k: usize, other: usize, listed: bool| {
            let mut caps = vec![Cap { node: format!("d{k}:Y"), to: None, value: 1e-15 }, Cap { node: format!("n{k}:1"), to: None, value: 1e-15 }];
            if listed {
                caps.push(Cap { node: format!("n{k}:1"), to: Some(format!("n{other}:1")), value: cc });
            }
            Net {
                name: format!("n{k}"),
                total: 0.0,
                conns: vec![Conn { port: false, pin: format!("d{k}:Y"), direction: 'O' }, Conn { port: false, pin: format!("r{k}:A"), direction: 'I' }],
                caps,
                res: vec![Res { a: format!("d{k}:Y"), b: format!("n{k}:1"), value: 100.0 }],
                merged: vec![(format!("r{k}:A"), format!("n{k}:1"))],
            }
        };
        Spef { design: "pair".into(), nets: vec![net(0, 1, true), net(1, 0, both)] }
    }

    fn nets(count: usize) -> Vec<NetGiven> {
        (0..count).map(|k| (format!("n{k}"), format!("d{k}:Y"), vec![(format!("r{k}:A"), 0.5e-15)])).collect()
    }

    #[test]
    fn a_coupling_listed_on_both_nets_is_taken_once_and_off_both_grounds() {
        for both in [true, false] {
            let network = CoupledNetwork::build(&pair(2e-15, both), &nets(2)).unwrap();
            assert_eq!(network.couplings.len(), 1);
            assert_eq!(network.couplings[0].2, 2e-15);
            let far = |k: usize| network.nodes.iter().position(|node| node == &format!("n{k}/n{k}:1")).unwrap();
            assert!((network.ground[far(0)] - 1.5e-15).abs() < 1e-24 && (network.ground[far(1)] - 1.5e-15).abs() < 1e-24, "{:?}", network.ground);
            assert_eq!(network.lines[1].receivers[0].node, far(1));
            let grounded = network.grounded();
            assert!((grounded.ground[far(0)] - 3.5e-15).abs() < 1e-24 && grounded.couplings.is_empty());
            assert!((network.coupling_between(0, 1) - 2e-15).abs() < 1e-24 && (network.coupling_between(1, 0) - 2e-15).abs() < 1e-24);
        }
    }

    #[test]
    fn an_aggressor_line_absent_from_the_nets_file_fails_naming_it() {
        let error = CoupledNetwork::build(&pair(2e-15, true), &nets(1)).unwrap_err().to_string();
        assert!(error.contains("net n0") && error.contains("on net n1") && error.contains("does not list"), "{error}");
    }

    #[test]
    fn couplings_that_disagree_between_the_two_nets_fail() {
        let mut spef = pair(2e-15, true);
        spef.nets[1].caps[2].value = 3e-15;
        assert!(CoupledNetwork::build(&spef, &nets(2)).unwrap_err().to_string().contains("on one and"));
        assert!(CoupledNetwork::build(&spef, &[("n7".into(), "d7:Y".into(), vec![])]).unwrap_err().to_string().contains("n7 is not in the SPEF"));
    }
}
