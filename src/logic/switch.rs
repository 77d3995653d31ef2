// ---------------------------------------------------------------------------
// switch.rs   switch-level evaluation of a cell
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use crate::graph::levels::ComponentLevels;
use crate::graph::{Graph, NetId};
use crate::netlist::Polarity;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Value {
    Zero,
    One,
    X,
}

impl Value {
    pub fn from_bool(level: bool) -> Value {
        if level {
            Value::One
        } else {
            Value::Zero
        }
    }

    pub fn known(self) -> Option<bool> {
        match self {
            Value::Zero => Some(false),
            Value::One => Some(true),
            Value::X => None,
        }
    }
}

/// Passes over the levels before a cell that still moves is called unstable.
const MAX_PASSES: usize = 64;

/// Net values of a cell, evaluated component by component in level order.
/// A net with no conducting path to a rail or input keeps its value, and a
/// net pulled to both is X. Feedback nets carry the previous pass's value.
#[derive(Clone)]
pub struct Switch<'g> {
    graph: &'g Graph,
    order: Vec<usize>,
    pub values: Vec<Value>,
    /// Nets held at their value whatever drives them.
    forced: Vec<bool>,
}

impl<'g> Switch<'g> {
    pub fn new(graph: &'g Graph, levels: &ComponentLevels) -> Switch<'g> {
        let mut order: Vec<usize> = (0..graph.dcccs.len()).collect();
        order.sort_by_key(|&id| (levels.level[id], id));
        let mut values = vec![Value::X; graph.nets.len()];
        for &net in &graph.ground {
            values[net] = Value::Zero;
        }
        for &net in &graph.supply {
            values[net] = Value::One;
        }
        Switch {
            graph,
            order,
            forced: vec![false; values.len()],
            values,
        }
    }

    pub fn get(&self, name: &str) -> Value {
        self.graph
            .net(name)
            .map(|net| self.values[net])
            .unwrap_or(Value::X)
    }

    pub fn set(&mut self, name: &str, value: Value) {
        if let Some(net) = self.graph.net(name) {
            self.values[net] = value;
        }
    }

    /// Applies input levels and settles. Returns false when the cell did not
    /// settle, in which case the nets still moving are left at X.
    pub fn apply(&mut self, inputs: &BTreeMap<String, bool>) -> bool {
        for (name, level) in inputs {
            self.set(name, Value::from_bool(*level));
        }
        self.settle()
    }

    /// Settles with every net of `nets` held at X, as a charge injected
    /// there can hold it whatever drives it. The nets that the upset
    /// reaches are X until `release`. Returns false when the cell did not
    /// settle.
    pub fn upset(&mut self, nets: &[NetId]) -> bool {
        for &net in nets {
            self.values[net] = Value::X;
            self.forced[net] = true;
        }
        self.settle()
    }

    /// Lets every upset net go and settles again.
    pub fn release(&mut self) -> bool {
        self.forced.iter_mut().for_each(|forced| *forced = false);
        self.settle()
    }

    fn settle(&mut self) -> bool {
        for _ in 0..MAX_PASSES {
            let before = self.values.clone();
            for index in 0..self.order.len() {
                self.evaluate(self.order[index]);
            }
            if before == self.values {
                return true;
            }
        }
        let before = self.values.clone();
        for index in 0..self.order.len() {
            self.evaluate(self.order[index]);
        }
        for (net, value) in before.iter().enumerate() {
            if self.values[net] != *value {
                self.values[net] = Value::X;
            }
        }
        false
    }

    fn conducts(&self, polarity: Polarity, gate: NetId) -> Value {
        match (polarity, self.values[gate]) {
            (Polarity::N, Value::One) | (Polarity::P, Value::Zero) => Value::One,
            (Polarity::N, Value::Zero) | (Polarity::P, Value::One) => Value::Zero,
            _ => Value::X,
        }
    }

    /// Sources are nets outside the component (rails and input ports) with a
    /// known value; the component's own nets take their value from them.
    fn evaluate(&mut self, id: usize) {
        let dccc = &self.graph.dcccs[id];
        // A forced net drives its neighbours like a net outside
        let local: BTreeMap<NetId, usize> = dccc
            .nets
            .iter()
            .enumerate()
            .filter(|(_, &net)| !self.forced[net])
            .map(|(index, &net)| (net, index))
            .collect();
        let count = dccc.nets.len();

        // Reach of a one and a zero, through sure and possible channels
        let reach = |sure_only: bool, level: Value| -> Vec<bool> {
            let mut reached = vec![false; count];
            let mut changed = true;
            while changed {
                changed = false;
                for &index in &dccc.channels {
                    let channel = &self.graph.channels[index];
                    let on = self.conducts(channel.polarity, channel.gate);
                    if on == Value::Zero || (sure_only && on == Value::X) {
                        continue;
                    }
                    for (from, to) in [
                        (channel.first, channel.second),
                        (channel.second, channel.first),
                    ] {
                        let Some(&target) = local.get(&to) else {
                            continue;
                        };
                        if reached[target] {
                            continue;
                        }
                        let source = match local.get(&from) {
                            Some(&inner) => reached[inner],
                            None => {
                                self.values[from] == level
                                    || (!sure_only && self.values[from] == Value::X)
                            }
                        };
                        if source {
                            reached[target] = true;
                            changed = true;
                        }
                    }
                }
            }
            reached
        };
        let sure_one = reach(true, Value::One);
        let sure_zero = reach(true, Value::Zero);
        let maybe_one = reach(false, Value::One);
        let maybe_zero = reach(false, Value::Zero);

        // Floating nets share charge with the floating nets they touch
        let mut floating_group: Vec<usize> = (0..count).collect();
        for &index in &dccc.channels {
            let channel = &self.graph.channels[index];
            if self.conducts(channel.polarity, channel.gate) == Value::Zero {
                continue;
            }
            if let (Some(&a), Some(&b)) = (local.get(&channel.first), local.get(&channel.second)) {
                let (ra, rb) = (root(&mut floating_group, a), root(&mut floating_group, b));
                floating_group[ra.max(rb)] = ra.min(rb);
            }
        }
        let mut group_value: BTreeMap<usize, Value> = BTreeMap::new();
        for index in 0..count {
            if !maybe_one[index] && !maybe_zero[index] {
                let group = root(&mut floating_group, index);
                let old = self.values[dccc.nets[index]];
                group_value
                    .entry(group)
                    .and_modify(|value| {
                        if *value != old {
                            *value = Value::X
                        }
                    })
                    .or_insert(old);
            }
        }

        let mut next = Vec::with_capacity(count);
        for index in 0..count {
            let value = if sure_one[index] && !maybe_zero[index] {
                Value::One
            } else if sure_zero[index] && !maybe_one[index] {
                Value::Zero
            } else if !maybe_one[index] && !maybe_zero[index] {
                group_value[&root(&mut floating_group, index)]
            } else {
                Value::X
            };
            next.push(value);
        }
        for (index, value) in next.into_iter().enumerate() {
            let net = dccc.nets[index];
            if !self.forced[net] {
                self.values[net] = value;
            }
        }
    }
}

fn root(parent: &mut [usize], mut node: usize) -> usize {
    while parent[node] != node {
        parent[node] = parent[parent[node]];
        node = parent[node];
    }
    node
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::graph::{levels, Graph};
    use crate::netlist;

    #[test]
    fn ring_of_three_stages_does_not_settle() {
        let mut text = String::from(".subckt ring EN VGND VPWR\n");
        // A NAND with EN closes the ring, so it starts once EN rises
        text.push_str("XP0 n0 EN VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\nXP1 n0 n2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n");
        text.push_str("XN0 n0 EN m0 VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\nXN1 m0 n2 VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n");
        for (index, (input, output)) in [("n0", "n1"), ("n1", "n2")].iter().enumerate() {
            text.push_str(&format!(
                "XPI{} {} {} VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n",
                index, output, input
            ));
            text.push_str(&format!(
                "XNI{} {} {} VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
                index, output, input
            ));
        }
        text.push_str(".ends\n");
        let subckt = netlist::parse(&text, std::path::Path::new("ring.spice"), "ring").unwrap();
        let graph = Graph::build(&subckt, &["VPWR".into()], &["VGND".into()]).unwrap();
        let found = levels::analyse(&graph);
        let mut switch = Switch::new(&graph, &found);
        assert!(switch.apply(&BTreeMap::from([("EN".to_string(), false)])));
        assert_eq!(switch.get("n2"), Value::One);
        assert!(!switch.apply(&BTreeMap::from([("EN".to_string(), true)])));
        assert_eq!(switch.get("n2"), Value::X);
    }
    #[test]
    fn upset_reaches_the_loop_and_its_output_only() {
        // A loop of two inverters closed by a pass gate on ENB, written by a
        // pass gate on EN, an output inverter and an inverter on the input
        let mut text = String::from(".subckt keep D EN ENB VGND VPWR\n");
        let inverters = [("D", "dn"), ("s", "t"), ("t", "u"), ("s", "q")];
        for (index, (input, output)) in inverters.iter().enumerate() {
            text.push_str(&format!(
                "XP{} {} {} VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15\n",
                index, output, input
            ));
            text.push_str(&format!(
                "XN{} {} {} VGND VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n",
                index, output, input
            ));
        }
        text.push_str("XG dn EN s VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n");
        text.push_str("XF u ENB s VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n");
        let subckt = netlist::parse(&text, std::path::Path::new("keep.spice"), "keep").unwrap();
        let graph = Graph::build(&subckt, &["VPWR".into()], &["VGND".into()]).unwrap();
        let found = levels::analyse(&graph);
        let mut switch = Switch::new(&graph, &found);
        let levels = |en: bool| {
            BTreeMap::from([
                ("D".to_string(), true),
                ("EN".to_string(), en),
                ("ENB".to_string(), !en),
            ])
        };
        assert!(switch.apply(&levels(true)));
        assert!(switch.apply(&levels(false)));
        assert_eq!(switch.get("s"), Value::Zero);
        assert_eq!(switch.get("q"), Value::One);

        // Held by the loop, the upset stays
        let storage = graph.net("s").unwrap();
        let mut probe = switch.clone();
        assert!(probe.upset(&[storage]));
        for name in ["s", "t", "u", "q"] {
            assert_eq!(probe.get(name), Value::X, "{}", name);
        }
        assert_eq!(probe.get("dn"), Value::Zero);
        assert!(probe.release());
        assert_eq!(probe.get("s"), Value::X);

        // Written through the pass gate, the input drives the net back
        assert!(switch.apply(&levels(true)));
        assert!(switch.upset(&[storage]));
        assert_eq!(switch.get("t"), Value::X);
        assert!(switch.release());
        assert_eq!(switch.get("s"), Value::Zero);
        assert_eq!(switch.get("q"), Value::One);
    }
}
