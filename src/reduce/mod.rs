// ---------------------------------------------------------------------------
// reduce/mod.rs   cone, inactive parts and cut of a deck
// ---------------------------------------------------------------------------

pub mod geometry;

use std::collections::{BTreeMap, BTreeSet, VecDeque};
use std::fmt::Write as _;
use std::sync::{Arc, Mutex};

use anyhow::{bail, Context, Result};

use crate::graph::levels::ComponentLevels;
use crate::graph::{Graph, NetId};
use crate::logic::switch::{Switch, Value};
use crate::logic::PinLevels;
use crate::netlist::{self, DeviceKind, Polarity, Subckt};

use geometry::{Geometry, TerminalCapacitance};

/// Interleavings of more ramps than this are not enumerated.
const MAX_RAMPS: usize = 6;

// ---------------------------------------------------------------------------
// Stimulus at switch level
// ---------------------------------------------------------------------------

/// What the switch-level run of a deck reads of its stimulus.
pub trait Drive {
    /// Held vectors in time order, the last being the start vector.
    fn vectors(&self) -> &[PinLevels];
    /// Pin and final level of each ramp after the start vector.
    fn ramps(&self) -> Vec<(String, bool)>;
    /// Internal nets that a source in the deck can move against their
    /// drivers, before and after the ramps.
    fn upsets(&self) -> Vec<String> {
        Vec::new()
    }
}

// ---------------------------------------------------------------------------
// Plan
// ---------------------------------------------------------------------------

/// What one deck keeps of the cell, ties to a rail and cuts away.
#[derive(Clone, Debug, Default)]
pub struct Plan {
    pub depth: usize,
    pub measured: Vec<String>,
    /// Nets that the deck's own source moves.
    pub upsets: Vec<String>,
    pub devices_full: usize,
    pub devices_kept: usize,
    /// Nets held at one rail through the whole stimulus, with the rail.
    pub tied: Vec<(String, bool)>,
    /// Gate nets of kept devices beyond the cut whose driver is cut away,
    /// held at their level at the end of the stimulus.
    pub parked: Vec<(String, bool)>,
    /// DCCCs of the cone, by index.
    pub cone: Vec<usize>,
    /// DCCCs kept beyond the cut, with their level.
    pub beyond: Vec<(usize, usize)>,
    /// DCCCs with no switching net.
    pub inactive: Vec<usize>,
    /// DCCCs cut away beyond the kept levels.
    pub dropped: Vec<usize>,
    /// Devices of kept DCCCs with no switching terminal.
    pub idle: Vec<String>,
    /// Kept devices whose gate is tied off.
    pub tied_off: Vec<String>,
    /// Devices of inactive DCCCs kept for the load of their moving gate.
    pub gate_loads: Vec<String>,
    /// Gate loads of devices cut away, which become capacitors on the kept
    /// net that drives them, by net: device name and geometry.
    pub loads: BTreeMap<String, Vec<(String, Geometry)>>,
    /// Wiring capacitors to a removed net, moved to ground.
    pub grounded: Vec<String>,
}

/// A plan and the reduced subcircuit that it writes.
#[derive(Clone, Debug)]
pub struct Reduced {
    pub plan: Plan,
    /// Capacitors added at the cut, net and farads.
    pub cut: Vec<(String, f64)>,
    pub text: String,
}

/// Rewritten form of one device line.
#[derive(Clone, Debug)]
struct Line {
    nodes: Vec<String>,
    rest: String,
}

/// Reduces the decks of one cell.
#[derive(Debug)]
pub struct Reducer {
    subckt: Subckt,
    graph: Graph,
    levels: ComponentLevels,
    pub depth: usize,
    supply: String,
    ground: String,
    lines: BTreeMap<String, Line>,
    geometries: BTreeMap<String, Geometry>,
    capacitance: BTreeMap<Geometry, TerminalCapacitance>,
    memo: Mutex<BTreeMap<String, Arc<Reduced>>>,
}

// ---------------------------------------------------------------------------
// Set-up
// ---------------------------------------------------------------------------

/// Device lines of a subcircuit by device name: the node words and the rest.
fn device_lines(subckt: &Subckt) -> Result<BTreeMap<String, Line>> {
    let mut lines = BTreeMap::new();
    for (_, text) in netlist::logical_lines(&subckt.text) {
        let words: Vec<String> = text.split_whitespace().map(String::from).collect();
        let Some(first) = words.first() else { continue };
        if first.starts_with('.') || first.starts_with('*') || first.starts_with(';') {
            continue;
        }
        let Some(device) = subckt.devices.iter().find(|device| device.name == *first) else {
            bail!("{}: line of {} names no device read", subckt.name, first);
        };
        let count = match device.kind {
            DeviceKind::Mos { .. } => 4,
            DeviceKind::Resistor { .. } | DeviceKind::Capacitor { .. } => 2,
        };
        if words.len() < count + 1 {
            bail!("{}: {} has fewer than {} nodes", subckt.name, first, count);
        }
        lines.insert(
            first.clone(),
            Line {
                nodes: words[1..=count].to_vec(),
                rest: words[count + 1..].join(" "),
            },
        );
    }
    Ok(lines)
}

impl Reducer {
    /// `capacitance` holds the measured geometries; a plan that needs a
    /// geometry not in it fails when its text is written.
    pub fn new(
        subckt: &Subckt,
        graph: Graph,
        levels: ComponentLevels,
        depth: usize,
        capacitance: BTreeMap<Geometry, TerminalCapacitance>,
    ) -> Result<Reducer> {
        let port_in = |chain: &BTreeSet<NetId>, what: &str| -> Result<String> {
            chain
                .iter()
                .find(|net| graph.is_port(**net))
                .map(|net| graph.name(*net).to_string())
                .with_context(|| format!("{} has no {} port", subckt.name, what))
        };
        let supply = port_in(&graph.supply, "supply")?;
        let ground = port_in(&graph.ground, "ground")?;
        Ok(Reducer {
            lines: device_lines(subckt)?,
            geometries: geometry::geometries(subckt)?,
            subckt: subckt.clone(),
            graph,
            levels,
            depth,
            supply,
            ground,
            capacitance,
            memo: Mutex::new(BTreeMap::new()),
        })
    }

    pub fn graph(&self) -> &Graph {
        &self.graph
    }

    /// The reduced cell of a deck with this stimulus that reads `measured`.
    pub fn reduce(&self, stimulus: &impl Drive, measured: &[String]) -> Result<Arc<Reduced>> {
        let key = format!(
            "{:?} {:?} {:?} {:?}",
            stimulus.vectors(),
            stimulus.ramps(),
            stimulus.upsets(),
            measured
        );
        if let Some(found) = self.memo.lock().expect("memo").get(&key) {
            return Ok(found.clone());
        }
        let plan = self.plan(stimulus, measured)?;
        let reduced = Arc::new(self.write(plan)?);
        self.memo.lock().expect("memo").insert(key, reduced.clone());
        Ok(reduced)
    }
}

// ---------------------------------------------------------------------------
// Switch-level activity
// ---------------------------------------------------------------------------

const SEEN_ZERO: u8 = 1;
const SEEN_ONE: u8 = 2;
const SEEN_X: u8 = 4;

/// Values that every net took over the stimulus, and its last level.
struct Activity {
    seen: Vec<u8>,
    last: Vec<Value>,
}

impl Activity {
    fn record(&mut self, values: &[Value]) {
        for (net, value) in values.iter().enumerate() {
            self.seen[net] |= match value {
                Value::Zero => SEEN_ZERO,
                Value::One => SEEN_ONE,
                Value::X => SEEN_X,
            };
        }
    }

    /// Level of a net that held one known value in every record.
    fn held(&self, net: NetId) -> Option<bool> {
        match self.seen[net] {
            SEEN_ZERO => Some(false),
            SEEN_ONE => Some(true),
            _ => None,
        }
    }
}

/// Every order of the ramps that keeps each pin's own edges in order.
fn interleavings(ramps: &[(String, bool)]) -> Result<Vec<Vec<(String, bool)>>> {
    if ramps.len() > MAX_RAMPS {
        bail!(
            "{} ramps are more than the {} whose orders are evaluated",
            ramps.len(),
            MAX_RAMPS
        );
    }
    let mut pins: Vec<String> = Vec::new();
    for (pin, _) in ramps {
        if !pins.contains(pin) {
            pins.push(pin.clone());
        }
    }
    let queues: Vec<Vec<(String, bool)>> = pins
        .iter()
        .map(|pin| {
            ramps
                .iter()
                .filter(|(name, _)| name == pin)
                .cloned()
                .collect()
        })
        .collect();
    let mut orders = Vec::new();
    let mut taken = vec![0; queues.len()];
    let mut order = Vec::new();
    merge(&queues, &mut taken, &mut order, &mut orders);
    Ok(orders)
}

fn merge(
    queues: &[Vec<(String, bool)>],
    taken: &mut Vec<usize>,
    order: &mut Vec<(String, bool)>,
    orders: &mut Vec<Vec<(String, bool)>>,
) {
    if queues
        .iter()
        .zip(taken.iter())
        .all(|(queue, &count)| count == queue.len())
    {
        orders.push(order.clone());
        return;
    }
    for index in 0..queues.len() {
        if taken[index] < queues[index].len() {
            order.push(queues[index][taken[index]].clone());
            taken[index] += 1;
            merge(queues, taken, order, orders);
            taken[index] -= 1;
            order.pop();
        }
    }
}

impl Reducer {
    /// Runs the stimulus at switch level. Before every change a copy of the
    /// state is settled with the moving pins at X, so that a net that could
    /// move while an input is between rails counts as moving.
    fn activity(&self, stimulus: &impl Drive) -> Result<Activity> {
        let count = self.graph.nets.len();
        let mut activity = Activity {
            seen: vec![0; count],
            last: vec![Value::X; count],
        };
        let mut state = Switch::new(&self.graph, &self.levels);
        let mut previous: Option<&PinLevels> = None;
        for vector in stimulus.vectors() {
            if let Some(before) = previous {
                let moving: Vec<&String> = vector
                    .iter()
                    .filter(|(pin, level)| before.get(*pin) != Some(level))
                    .map(|(pin, _)| pin)
                    .collect();
                if !moving.is_empty() {
                    let mut probe = state.clone();
                    for pin in moving {
                        probe.set(pin, Value::X);
                    }
                    probe.apply(&PinLevels::new());
                    activity.record(&probe.values);
                }
            }
            state.apply(vector);
            activity.record(&state.values);
            previous = Some(vector);
        }

        let mut upsets = Vec::new();
        for name in stimulus.upsets() {
            let net = self
                .graph
                .net(&name)
                .with_context(|| format!("{} is no net of {}", name, self.graph.cell))?;
            upsets.push(net);
        }
        let upset = |activity: &mut Activity, state: &Switch| {
            if upsets.is_empty() {
                return;
            }
            let mut probe = state.clone();
            probe.upset(&upsets);
            activity.record(&probe.values);
            probe.release();
            activity.record(&probe.values);
        };
        upset(&mut activity, &state);

        let ramps = stimulus.ramps();
        for order in interleavings(&ramps)? {
            let mut moved = state.clone();
            for (pin, level) in order {
                let mut probe = moved.clone();
                probe.set(&pin, Value::X);
                probe.apply(&PinLevels::new());
                activity.record(&probe.values);
                moved.apply(&PinLevels::from([(pin, level)]));
                activity.record(&moved.values);
            }
            upset(&mut activity, &moved);
            activity.last = moved.values.clone();
        }
        if ramps.is_empty() {
            activity.last = state.values.clone();
        }
        Ok(activity)
    }
}

// ---------------------------------------------------------------------------
// Rules
// ---------------------------------------------------------------------------

impl Reducer {
    /// Level of a net over the whole stimulus: rails and held nets.
    fn level(&self, activity: &Activity, switching: &[bool], net: NetId) -> Option<bool> {
        if self.graph.supply.contains(&net) {
            Some(true)
        } else if self.graph.ground.contains(&net) {
            Some(false)
        } else if switching[net] {
            None
        } else {
            activity.held(net)
        }
    }

    fn held_off(&self, activity: &Activity, switching: &[bool], channel: usize) -> bool {
        let channel = &self.graph.channels[channel];
        match self.level(activity, switching, channel.gate) {
            Some(level) => level == (channel.polarity == Polarity::P),
            None => false,
        }
    }

    /// Nets that move, grown through every channel that is not held off:
    /// a node inside a conducting stack carries current when its neighbour
    /// moves, even though its switch-level value never changes.
    fn switching(&self, activity: &Activity) -> Vec<bool> {
        let graph = &self.graph;
        let mut switching: Vec<bool> = (0..graph.nets.len())
            .map(|net| !graph.in_chain(net) && activity.held(net).is_none())
            .collect();
        loop {
            let mut changed = false;
            for (index, channel) in graph.channels.iter().enumerate() {
                if self.held_off(activity, &switching, index) {
                    continue;
                }
                for (from, to) in [
                    (channel.first, channel.second),
                    (channel.second, channel.first),
                ] {
                    if switching[from] && !graph.in_chain(to) && !switching[to] {
                        switching[to] = true;
                        changed = true;
                    }
                }
            }
            if !changed {
                return switching;
            }
        }
    }

    /// DCCCs that hold a measured net and, back to the inputs, every
    /// active DCCC that drives a moving input of one of them.
    fn cone(&self, measured: &[NetId], switching: &[bool], active: &[bool]) -> Vec<bool> {
        let graph = &self.graph;
        let mut needed = vec![false; graph.dcccs.len()];
        let mut queue: VecDeque<usize> = VecDeque::new();
        for net in measured {
            if let Some(&owner) = graph.owner.get(net) {
                if !needed[owner] {
                    needed[owner] = true;
                    queue.push_back(owner);
                }
            }
        }
        while let Some(id) = queue.pop_front() {
            for net in &graph.dcccs[id].inputs {
                if !switching[*net] {
                    continue;
                }
                if let Some(&driver) = graph.owner.get(net) {
                    if active[driver] && !needed[driver] {
                        needed[driver] = true;
                        queue.push_back(driver);
                    }
                }
            }
        }
        needed
    }

    /// Level of every active DCCC outside the cone that kept nets reach,
    /// up to one past the depth.
    fn beyond(
        &self,
        kept_net: &[bool],
        switching: &[bool],
        active: &[bool],
        needed: &[bool],
    ) -> Vec<Option<usize>> {
        let graph = &self.graph;
        let mut level: Vec<Option<usize>> = vec![None; graph.dcccs.len()];
        let mut frontier: Vec<bool> = kept_net.to_vec();
        for step in 1..=self.depth + 1 {
            let reached: Vec<usize> = (0..graph.dcccs.len())
                .filter(|&id| active[id] && !needed[id] && level[id].is_none())
                .filter(|&id| {
                    graph.dcccs[id]
                        .inputs
                        .iter()
                        .any(|&net| switching[net] && frontier[net])
                })
                .collect();
            frontier = vec![false; graph.nets.len()];
            for &id in &reached {
                level[id] = Some(step);
                for &net in &graph.dcccs[id].nets {
                    frontier[net] = true;
                }
            }
        }
        level
    }

    fn plan(&self, stimulus: &impl Drive, measured: &[String]) -> Result<Plan> {
        let graph = &self.graph;
        let activity = self.activity(stimulus)?;
        let mut switching = self.switching(&activity);
        let mut measured_nets = Vec::new();
        for name in measured {
            let net = graph
                .net(name)
                .with_context(|| format!("{} is no net of {}", name, graph.cell))?;
            switching[net] = true;
            measured_nets.push(net);
        }

        let mut plan = Plan {
            depth: self.depth,
            measured: measured.to_vec(),
            upsets: stimulus.upsets(),
            devices_full: graph.channels.len(),
            ..Plan::default()
        };

        // Held nets; a held input port is already a rail through its source
        for net in 0..graph.nets.len() {
            if graph.in_chain(net) || switching[net] || graph.is_port(net) {
                continue;
            }
            if let Some(level) = activity.held(net) {
                plan.tied.push((graph.name(net).to_string(), level));
            }
        }

        // Inactive components and the cone
        let active: Vec<bool> = graph
            .dcccs
            .iter()
            .map(|dccc| dccc.nets.iter().any(|&net| switching[net]))
            .collect();
        plan.inactive = (0..graph.dcccs.len()).filter(|&id| !active[id]).collect();
        let needed = self.cone(&measured_nets, &switching, &active);
        plan.cone = (0..graph.dcccs.len()).filter(|&id| needed[id]).collect();

        // Levels beyond the cut
        let mut kept_net = vec![false; graph.nets.len()];
        for &id in &plan.cone {
            for &net in &graph.dcccs[id].nets {
                kept_net[net] = true;
            }
        }
        for &net in measured_nets.iter().chain(&graph.ports) {
            if !graph.owner.contains_key(&net) {
                kept_net[net] = true;
            }
        }
        let level = self.beyond(&kept_net, &switching, &active, &needed);
        for id in 0..graph.dcccs.len() {
            match level[id] {
                Some(step) if step <= self.depth => {
                    plan.beyond.push((id, step));
                    for &net in &graph.dcccs[id].nets {
                        kept_net[net] = true;
                    }
                }
                _ if active[id] && !needed[id] => plan.dropped.push(id),
                _ => {}
            }
        }
        let kept_dccc: Vec<bool> = (0..graph.dcccs.len())
            .map(|id| needed[id] || level[id].is_some_and(|step| step <= self.depth))
            .collect();

        // Devices
        let mut at_rail: Vec<bool> = (0..graph.nets.len())
            .map(|net| graph.in_chain(net))
            .collect();
        for net in plan.tied.iter().filter_map(|(name, _)| graph.net(name)) {
            at_rail[net] = true;
        }
        let mut kept_devices = BTreeSet::new();
        for (id, dccc) in graph.dcccs.iter().enumerate() {
            for &index in &dccc.channels {
                let channel = &graph.channels[index];
                let moving = [channel.gate, channel.first, channel.second]
                    .iter()
                    .any(|&net| switching[net]);
                if kept_dccc[id] && moving {
                    kept_devices.insert(index);
                    if self.held_off(&activity, &switching, index) {
                        plan.tied_off.push(channel.device.clone());
                    }
                    continue;
                }
                if kept_dccc[id] {
                    plan.idle.push(channel.device.clone());
                }

                // The gate of a device in a component that never moves loads
                // a kept net as the device itself, with its other terminals
                // tied: its drain is static, so a capacitance measured
                // against a swinging drain would overstate it.
                let gate = channel.gate;
                if !active[id] && switching[gate] && kept_net[gate] {
                    kept_devices.insert(index);
                    plan.gate_loads.push(channel.device.clone());
                    continue;
                }

                // A device cut away leaves its gate capacitance on the kept
                // net that drives it, at every depth. An unloaded last level
                // is not enough: in dfrbp_1 the Q_N inverter cut away behind
                // its driver made Q's fall 9% slow through that driver's
                // Miller coupling to the net that drives Q.
                if !kept_dccc[id] && active[id] && kept_net[gate] && !at_rail[gate] {
                    plan.loads
                        .entry(graph.name(gate).to_string())
                        .or_default()
                        .push((
                            channel.device.clone(),
                            self.geometries[&channel.device].clone(),
                        ));
                }
            }
        }
        plan.devices_kept = kept_devices.len();

        // Gates beyond the cut whose driver is gone
        let mut parked = BTreeSet::new();
        for &index in &kept_devices {
            let gate = graph.channels[index].gate;
            if graph.in_chain(gate) || !switching[gate] || kept_net[gate] {
                continue;
            }
            parked.insert(gate);
        }
        for net in parked {
            let level = activity.last[net].known().unwrap_or(false);
            plan.parked.push((graph.name(net).to_string(), level));
        }

        self.check(&plan, &kept_devices, &measured_nets)?;
        Ok(plan)
    }

    fn check(&self, plan: &Plan, kept: &BTreeSet<usize>, measured: &[NetId]) -> Result<()> {
        let graph = &self.graph;
        for &net in measured {
            let touched = kept.iter().any(|&index| {
                let channel = &graph.channels[index];
                channel.first == net || channel.second == net || channel.gate == net
            });
            if !touched && !graph.is_port(net) {
                bail!(
                    "{}: no kept device touches the measured net {}",
                    graph.cell,
                    graph.name(net)
                );
            }
        }
        if plan.devices_kept == 0 && plan.loads.is_empty() {
            bail!("{}: the reduction keeps no device", graph.cell);
        }
        Ok(())
    }
}

// ---------------------------------------------------------------------------
// Reduced subcircuit
// ---------------------------------------------------------------------------

impl Reducer {
    fn rail(&self, level: bool) -> &str {
        if level {
            &self.supply
        } else {
            &self.ground
        }
    }

    /// Writes the plan as a subcircuit with the cell's name and ports. A
    /// plan that changes nothing writes the cell as read, so that the deck
    /// and its full twin are one deck.
    fn write(&self, plan: Plan) -> Result<Reduced> {
        let graph = &self.graph;
        if plan.devices_kept == plan.devices_full
            && plan.tied.is_empty()
            && plan.parked.is_empty()
            && plan.loads.is_empty()
        {
            return Ok(Reduced {
                plan,
                cut: Vec::new(),
                text: self.subckt.text.clone(),
            });
        }
        let mut renamed: BTreeMap<&str, &str> = BTreeMap::new();
        for (net, level) in plan.tied.iter().chain(&plan.parked) {
            renamed.insert(net.as_str(), self.rail(*level));
        }
        let kept: BTreeSet<usize> = plan
            .cone
            .iter()
            .copied()
            .chain(plan.beyond.iter().map(|(id, _)| *id))
            .collect();
        let removed: BTreeSet<&str> = (0..graph.dcccs.len())
            .filter(|id| !kept.contains(id))
            .flat_map(|id| graph.dcccs[id].channels.iter())
            .map(|&index| graph.channels[index].device.as_str())
            .chain(plan.idle.iter().map(String::as_str))
            .filter(|device| !plan.gate_loads.iter().any(|load| load == device))
            .collect();

        // Nets that a kept transistor touches, and the rails
        let mut live: BTreeSet<String> = BTreeSet::new();
        for (device, _, nodes) in self.subckt.mos() {
            if removed.contains(device.name.as_str()) {
                continue;
            }
            for node in &nodes[..3] {
                live.insert(renamed.get(node).copied().unwrap_or(node).to_string());
            }
        }
        live.insert(self.supply.clone());
        live.insert(self.ground.clone());
        let usable = |net: &str| -> bool {
            let net = renamed.get(net).copied().unwrap_or(net);
            live.contains(net) || graph.net(net).is_some_and(|id| graph.in_chain(id))
        };
        let map = |net: &str| -> String { renamed.get(net).copied().unwrap_or(net).to_string() };

        let mut out = String::new();
        let mut grounded = Vec::new();
        for (_, text) in netlist::logical_lines(&self.subckt.text) {
            let words: Vec<String> = text.split_whitespace().map(String::from).collect();
            let Some(first) = words.first() else { continue };
            let lower = first.to_ascii_lowercase();
            if lower == ".subckt" {
                writeln!(out, "{}", words.join(" ")).unwrap();
                writeln!(
                    out,
                    "* reduced at depth {} for {}: {} of {} transistors kept",
                    plan.depth,
                    plan.measured.join(" "),
                    plan.devices_kept,
                    plan.devices_full
                )
                .unwrap();
                continue;
            }
            if lower == ".ends" || first.starts_with('*') || first.starts_with(';') {
                continue;
            }
            let line = &self.lines[first.as_str()];
            let device = self
                .subckt
                .devices
                .iter()
                .find(|device| device.name == *first)
                .context("device")?;
            match device.kind {
                DeviceKind::Mos { .. } => {
                    if removed.contains(first.as_str()) {
                        continue;
                    }
                    let nodes: Vec<String> = line.nodes.iter().map(|node| map(node)).collect();
                    writeln!(out, "{} {} {}", first, nodes.join(" "), line.rest).unwrap();
                }
                DeviceKind::Resistor { .. } => {
                    let (a, b) = (map(&line.nodes[0]), map(&line.nodes[1]));
                    if usable(&a) && usable(&b) && a != b {
                        writeln!(out, "{} {} {} {}", first, a, b, line.rest).unwrap();
                    }
                }
                DeviceKind::Capacitor { .. } => {
                    let (a, b) = (map(&line.nodes[0]), map(&line.nodes[1]));
                    let ends = match (usable(&a), usable(&b)) {
                        (true, true) if a != b => Some((a, b)),
                        (true, false) => {
                            grounded.push(first.clone());
                            Some((a, self.ground.clone()))
                        }
                        (false, true) => {
                            grounded.push(first.clone());
                            Some((b, self.ground.clone()))
                        }
                        _ => None,
                    };
                    if let Some((a, b)) = ends.filter(|(a, b)| a != b) {
                        writeln!(out, "{} {} {} {}", first, a, b, line.rest).unwrap();
                    }
                }
            }
        }

        // Gate load of the removed devices at the cut
        let mut cut = Vec::new();
        for (index, (net, devices)) in plan.loads.iter().enumerate() {
            let mut farads = 0.0;
            for (device, geometry) in devices {
                let found = self.capacitance.get(geometry).with_context(|| {
                    format!(
                        "{}: no measured capacitance for {} ({} {})",
                        graph.cell, device, geometry.model, geometry.params
                    )
                })?;
                farads += found.gate;
            }
            writeln!(
                out,
                "Ccut{} {} {} {}",
                index,
                net,
                self.ground,
                netlist::number(farads)
            )
            .unwrap();
            cut.push((net.clone(), farads));
        }
        writeln!(out, ".ends").unwrap();

        let mut plan = plan;
        plan.grounded = grounded;
        Ok(Reduced {
            plan,
            cut,
            text: out,
        })
    }
}

// ---------------------------------------------------------------------------
// Listing
// ---------------------------------------------------------------------------

impl Reducer {
    /// The plan of a deck without its capacitances, for listing.
    pub fn plan_of(&self, stimulus: &impl Drive, measured: &[String]) -> Result<Plan> {
        self.plan(stimulus, measured)
    }

    /// What a plan keeps, ties and cuts, one line a rule.
    pub fn describe(&self, label: &str, plan: &Plan) -> String {
        let components = |ids: &[usize]| -> String {
            if ids.is_empty() {
                "-".into()
            } else {
                ids.iter()
                    .map(|id| format!("D{}", id))
                    .collect::<Vec<_>>()
                    .join(" ")
            }
        };
        let names = |items: Vec<String>| -> String {
            if items.is_empty() {
                "-".into()
            } else {
                items.join(" ")
            }
        };
        let mut out = String::new();
        write!(out, "{} (reads {}", label, plan.measured.join(" ")).unwrap();
        if !plan.upsets.is_empty() {
            write!(out, ", upsets {}", plan.upsets.join(" ")).unwrap();
        }
        writeln!(out, ")").unwrap();
        let rows = [
            (
                "transistors",
                format!(
                    "{} of {} kept at depth {}",
                    plan.devices_kept, plan.devices_full, plan.depth
                ),
            ),
            ("cone", components(&plan.cone)),
            (
                "beyond cut",
                names(
                    plan.beyond
                        .iter()
                        .map(|(id, level)| format!("D{}@{}", id, level))
                        .collect(),
                ),
            ),
            ("cut away", components(&plan.dropped)),
            ("inactive", components(&plan.inactive)),
            (
                "tied",
                names(
                    plan.tied
                        .iter()
                        .map(|(net, level)| format!("{}={}", net, u8::from(*level)))
                        .collect(),
                ),
            ),
            (
                "parked",
                names(
                    plan.parked
                        .iter()
                        .map(|(net, level)| format!("{}={}", net, u8::from(*level)))
                        .collect(),
                ),
            ),
            ("gate off", names(plan.tied_off.clone())),
            ("gate load", names(plan.gate_loads.clone())),
            ("idle", names(plan.idle.clone())),
            (
                "cut load",
                names(
                    plan.loads
                        .iter()
                        .map(|(net, devices)| {
                            let list: Vec<&str> =
                                devices.iter().map(|(name, _)| name.as_str()).collect();
                            format!("{}({})", net, list.join(","))
                        })
                        .collect(),
                ),
            ),
        ];
        for (name, value) in rows {
            writeln!(out, "  {:<12} {}", name, value).unwrap();
        }
        out
    }
}
