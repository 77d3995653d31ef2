// ---------------------------------------------------------------------------
// graph/mod.rs   MOS graph, supply chains and DCCCs
// ---------------------------------------------------------------------------

pub mod levels;

use std::cmp::Ordering;
use std::collections::{BTreeMap, BTreeSet, VecDeque};

use anyhow::{bail, Result};

use crate::netlist::{DeviceKind, Polarity, Subckt};

pub type NetId = usize;

/// One transistor as an edge between its source and drain. The graph does
/// not tell the two ends apart, so they are kept in net order.
#[derive(Clone, Debug)]
pub struct Channel {
    pub device: String,
    pub polarity: Polarity,
    pub first: NetId,
    pub second: NetId,
    pub gate: NetId,
    pub bulk: NetId,
}

#[derive(Clone, Debug, Default)]
pub struct Dccc {
    /// Channels, by index into `Graph::channels`.
    pub channels: Vec<usize>,
    /// Nets of the component outside both chains.
    pub nets: Vec<NetId>,
    /// Gate nets of the component's channels.
    pub inputs: Vec<NetId>,
    /// Nets that drive a gate or are output ports.
    pub outputs: Vec<NetId>,
}

#[derive(Clone, Debug)]
pub struct Graph {
    pub cell: String,
    pub nets: Vec<String>,
    pub ports: Vec<NetId>,
    pub channels: Vec<Channel>,
    /// E_R: resistor edges, which join logically equivalent nets.
    pub resistors: Vec<(NetId, NetId)>,
    /// Capacitance to ground or between nets stays with the nets as load.
    pub capacitors: Vec<(NetId, NetId, f64)>,
    pub ground: BTreeSet<NetId>,
    pub supply: BTreeSet<NetId>,
    pub dcccs: Vec<Dccc>,
    /// Owning component of every net outside the chains.
    pub owner: BTreeMap<NetId, usize>,
}

/// Device names compared with their digits as numbers, so X2 sorts before X10.
pub fn natural_order(left: &str, right: &str) -> Ordering {
    fn key(text: &str) -> Vec<(String, u64)> {
        let mut parts = Vec::new();
        let mut letters = String::new();
        let mut digits = String::new();
        for c in text.chars() {
            if c.is_ascii_digit() {
                digits.push(c);
            } else {
                if !digits.is_empty() {
                    parts.push((
                        std::mem::take(&mut letters),
                        digits.parse().unwrap_or(u64::MAX),
                    ));
                    digits.clear();
                }
                letters.push(c);
            }
        }
        parts.push((letters, digits.parse().unwrap_or(0)));
        parts
    }
    key(left).cmp(&key(right)).then_with(|| left.cmp(right))
}

impl Graph {
    pub fn net(&self, name: &str) -> Option<NetId> {
        self.nets.iter().position(|net| net == name)
    }

    pub fn name(&self, net: NetId) -> &str {
        &self.nets[net]
    }

    pub fn in_chain(&self, net: NetId) -> bool {
        self.ground.contains(&net) || self.supply.contains(&net)
    }

    pub fn is_port(&self, net: NetId) -> bool {
        self.ports.contains(&net)
    }

    pub fn build(subckt: &Subckt, supply: &[String], ground: &[String]) -> Result<Graph> {
        let mut nets: Vec<String> = Vec::new();
        let mut index: BTreeMap<String, NetId> = BTreeMap::new();
        let mut intern = |name: &str| -> NetId {
            if let Some(&id) = index.get(name) {
                return id;
            }
            nets.push(name.to_string());
            index.insert(name.to_string(), nets.len() - 1);
            nets.len() - 1
        };

        let ports: Vec<NetId> = subckt.ports.iter().map(|port| intern(port)).collect();
        let mut channels = Vec::new();
        let mut resistors = Vec::new();
        let mut capacitors = Vec::new();

        // Devices in natural name order, so the graph does not depend on netlist order
        let mut devices: Vec<_> = subckt.devices.iter().collect();
        devices.sort_by(|left, right| natural_order(&left.name, &right.name));
        for device in devices {
            match &device.kind {
                DeviceKind::Mos {
                    polarity,
                    drain,
                    gate,
                    source,
                    bulk,
                    ..
                } => {
                    let (drain, source) = (intern(drain), intern(source));
                    let (first, second) = if drain <= source {
                        (drain, source)
                    } else {
                        (source, drain)
                    };
                    channels.push(Channel {
                        device: device.name.clone(),
                        polarity: *polarity,
                        first,
                        second,
                        gate: intern(gate),
                        bulk: intern(bulk),
                    });
                }
                DeviceKind::Resistor { a, b, .. } => resistors.push((intern(a), intern(b))),
                DeviceKind::Capacitor { a, b, farads } => {
                    capacitors.push((intern(a), intern(b), *farads))
                }
            }
        }

        let seed = |names: &[String], what: &str| -> Result<Vec<NetId>> {
            let mut found = Vec::new();
            for name in names {
                match index.get(name) {
                    Some(&id) => found.push(id),
                    None => bail!(
                        "{}: {} net {} is not in the subcircuit",
                        subckt.name,
                        what,
                        name
                    ),
                }
            }
            Ok(found)
        };
        let ground = grow_chain(&seed(ground, "ground")?, &resistors);
        let supply = grow_chain(&seed(supply, "supply")?, &resistors);
        if let Some(net) = ground.intersection(&supply).next() {
            bail!(
                "{}: net {} lies in both the supply and the ground chain",
                subckt.name,
                nets[*net]
            );
        }

        let mut graph = Graph {
            cell: subckt.name.clone(),
            nets,
            ports,
            channels,
            resistors,
            capacitors,
            ground,
            supply,
            dcccs: Vec::new(),
            owner: BTreeMap::new(),
        };
        graph.split();
        Ok(graph)
    }

    /// Grows one DCCC from each channel edge not yet taken. The component
    /// takes every edge at each of its nets, and stops at chain nets.
    fn split(&mut self) {
        let mut edges_at: BTreeMap<NetId, Vec<Edge>> = BTreeMap::new();
        for (index, channel) in self.channels.iter().enumerate() {
            for net in [channel.first, channel.second] {
                edges_at.entry(net).or_default().push(Edge::Channel(index));
            }
        }
        for (index, &(a, b)) in self.resistors.iter().enumerate() {
            if !(self.in_chain(a) && self.in_chain(b)) {
                for net in [a, b] {
                    edges_at.entry(net).or_default().push(Edge::Resistor(index));
                }
            }
        }

        let mut taken = vec![false; self.channels.len()];
        let mut resistor_taken = vec![false; self.resistors.len()];
        for start in 0..self.channels.len() {
            if taken[start] {
                continue;
            }
            let mut dccc = Dccc::default();
            let mut nets = BTreeSet::new();
            let mut queue = VecDeque::from([Edge::Channel(start)]);
            taken[start] = true;
            while let Some(edge) = queue.pop_front() {
                let ends = match edge {
                    Edge::Channel(index) => {
                        dccc.channels.push(index);
                        [self.channels[index].first, self.channels[index].second]
                    }
                    Edge::Resistor(index) => self.resistors[index].into(),
                };
                for net in ends {
                    if self.in_chain(net) || !nets.insert(net) {
                        continue;
                    }
                    for next in edges_at.get(&net).into_iter().flatten() {
                        let seen = match *next {
                            Edge::Channel(index) => std::mem::replace(&mut taken[index], true),
                            Edge::Resistor(index) => {
                                std::mem::replace(&mut resistor_taken[index], true)
                            }
                        };
                        if !seen {
                            queue.push_back(*next);
                        }
                    }
                }
            }
            dccc.channels.sort_unstable();
            dccc.nets = nets.into_iter().collect();
            self.dcccs.push(dccc);
        }

        let gates: BTreeSet<NetId> = self.channels.iter().map(|channel| channel.gate).collect();
        for (id, dccc) in self.dcccs.iter_mut().enumerate() {
            let inputs: BTreeSet<NetId> = dccc
                .channels
                .iter()
                .map(|&index| self.channels[index].gate)
                .collect();
            dccc.inputs = inputs.into_iter().collect();
            dccc.outputs = dccc
                .nets
                .iter()
                .copied()
                .filter(|net| gates.contains(net) || self.ports.contains(net))
                .collect();
            for &net in &dccc.nets {
                self.owner.insert(net, id);
            }
        }
    }
}

#[derive(Clone, Copy, Debug)]
enum Edge {
    Channel(usize),
    Resistor(usize),
}

fn grow_chain(seeds: &[NetId], resistors: &[(NetId, NetId)]) -> BTreeSet<NetId> {
    let mut chain: BTreeSet<NetId> = seeds.iter().copied().collect();
    loop {
        let before = chain.len();
        for &(a, b) in resistors {
            if chain.contains(&a) {
                chain.insert(b);
            }
            if chain.contains(&b) {
                chain.insert(a);
            }
        }
        if chain.len() == before {
            return chain;
        }
    }
}
