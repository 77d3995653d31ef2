// ---------------------------------------------------------------------------
// logic/mod.rs   cell roles, sequential group and timing arcs
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }

    /// Level after the edge.
    pub fn to_level(self) -> bool {
        self == Edge::Rise
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum PinRole {
    PrimaryPower,
    PrimaryGround,
    Nwell,
    Pwell,
    Input,
    Output,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Pin {
    pub name: String,
    pub role: PinRole,
    /// Clock, enable, clear, preset or data, for inputs.
    pub function: Option<InputFunction>,
    /// Rail name for well pins.
    pub bias: Option<String>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum InputFunction {
    Clock,
    Clear,
    Preset,
    Data,
}

#[derive(Clone, Debug, PartialEq)]
pub enum Sequential {
    Ff {
        clocked_on: String,
        next_state: String,
        clear: Option<String>,
        preset: Option<String>,
    },
    Latch {
        enable: String,
        data_in: String,
        clear: Option<String>,
        preset: Option<String>,
    },
    /// Integrated clock gate whose latch is open while `clock` is low and
    /// whose output is the clock ANDed with the latched enable.
    ClockGate {
        clock: String,
        enable: String,
        output: String,
    },
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum TimingType {
    Combinational,
    RisingEdge,
    FallingEdge,
    Clear,
    Preset,
    SetupRising,
    SetupFalling,
    HoldRising,
    HoldFalling,
    RecoveryRising,
    RecoveryFalling,
    RemovalRising,
    RemovalFalling,
    MinPulseWidth,
}

impl TimingType {
    pub fn liberty(self) -> &'static str {
        match self {
            TimingType::Combinational => "combinational",
            TimingType::RisingEdge => "rising_edge",
            TimingType::FallingEdge => "falling_edge",
            TimingType::Clear => "clear",
            TimingType::Preset => "preset",
            TimingType::SetupRising => "setup_rising",
            TimingType::SetupFalling => "setup_falling",
            TimingType::HoldRising => "hold_rising",
            TimingType::HoldFalling => "hold_falling",
            TimingType::RecoveryRising => "recovery_rising",
            TimingType::RecoveryFalling => "recovery_falling",
            TimingType::RemovalRising => "removal_rising",
            TimingType::RemovalFalling => "removal_falling",
            TimingType::MinPulseWidth => "min_pulse_width",
        }
    }

    pub fn is_delay(self) -> bool {
        matches!(
            self,
            TimingType::Combinational
                | TimingType::RisingEdge
                | TimingType::FallingEdge
                | TimingType::Clear
                | TimingType::Preset
        )
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Sense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl Sense {
    pub fn liberty(self) -> &'static str {
        match self {
            Sense::PositiveUnate => "positive_unate",
            Sense::NegativeUnate => "negative_unate",
            Sense::NonUnate => "non_unate",
        }
    }
}

/// Input levels of every signal input, by pin name.
pub type Levels = BTreeMap<String, bool>;

/// One sensitised transition of an arc, the unit that a deck simulates.
///
/// The deck applies each `preamble` vector in turn, holding each long enough
/// to settle, and ends in `start`. Then `pin` makes `edge`. For a delay arc
/// the `related` pin switches and `output` answers with `output_edge`. For a
/// constraint the `pin` is the constrained pin and `related` the reference.
#[derive(Clone, Debug, PartialEq)]
pub struct Vector {
    pub preamble: Vec<Levels>,
    pub start: Levels,
    pub related: String,
    pub related_edge: Edge,
    /// Constrained pin and its edge, for constraints only.
    pub constrained: Option<(String, Edge)>,
    pub output: String,
    /// Output edge that the vector causes; for constraints, the edge that a
    /// pass produces (none where the pass keeps the old value).
    pub output_edge: Option<Edge>,
    /// Output level before the event.
    pub output_before: bool,
}

/// One Liberty `timing` group with the vectors that prove and measure it.
/// Each table has every side state that its `when` allows; the slowest
/// delay and the largest constraint among them is written.
#[derive(Clone, Debug, PartialEq)]
pub struct Arc {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: TimingType,
    pub sense: Option<Sense>,
    pub when: Option<String>,
    /// Delay arcs: by output edge (cell_rise/rise_transition, cell_fall/fall_transition).
    /// Constraints: by constrained-pin edge (rise_constraint, fall_constraint).
    /// Pulse width: Rise is the high pulse (rise_constraint), Fall the low one.
    pub tables: Vec<(Edge, Vec<Vector>)>,
}

#[derive(Clone, Debug)]
pub struct Cell {
    pub name: String,
    pub pins: Vec<Pin>,
    pub sequential: Sequential,
    /// Output pin to its function in the sequential group's state (`IQ`, `IQ_N`).
    pub functions: BTreeMap<String, String>,
    pub arcs: Vec<Arc>,
}

pub mod boolean;
pub mod switch;

use anyhow::{bail, Context, Result};

use crate::graph::levels::{self, Levels as GraphLevels};
use crate::graph::Graph;
use crate::netlist::{Polarity, Subckt};
use boolean::TruthTable;
use switch::{Switch, Value};

/// Most signal inputs the exhaustive evaluation accepts.
const MAX_INPUTS: usize = 6;

// ---------------------------------------------------------------------------
// Pins
// ---------------------------------------------------------------------------

pub fn classify_pins(
    graph: &Graph,
    subckt: &Subckt,
    wells: &BTreeMap<String, String>,
) -> Result<Vec<Pin>> {
    let mut pins = Vec::new();
    for name in &subckt.ports {
        let net = graph.net(name).context("port without a net")?;
        let gates = graph.channels.iter().any(|channel| channel.gate == net);
        let bulks: Vec<Polarity> = graph
            .channels
            .iter()
            .filter(|channel| channel.bulk == net)
            .map(|channel| channel.polarity)
            .collect();
        let (role, bias) = if graph.ground.contains(&net) {
            (PinRole::PrimaryGround, None)
        } else if graph.supply.contains(&net) {
            (PinRole::PrimaryPower, None)
        } else if graph.owner.contains_key(&net) {
            (PinRole::Output, None)
        } else if gates {
            (PinRole::Input, None)
        } else if !bulks.is_empty() {
            let role = if bulks.iter().all(|&polarity| polarity == Polarity::P) {
                PinRole::Nwell
            } else if bulks.iter().all(|&polarity| polarity == Polarity::N) {
                PinRole::Pwell
            } else {
                bail!(
                    "{}: port {} is the bulk of both n- and p-channel devices",
                    subckt.name,
                    name
                );
            };
            let rail = wells.get(name).with_context(|| {
                format!(
                    "{}: well pin {} has no bias in kit.wells",
                    subckt.name, name
                )
            })?;
            (role, Some(rail.clone()))
        } else {
            bail!("{}: port {} reaches no device", subckt.name, name);
        };
        pins.push(Pin {
            name: name.clone(),
            role,
            function: None,
            bias,
        });
    }
    Ok(pins)
}

// ---------------------------------------------------------------------------
// Behaviour of the loops
// ---------------------------------------------------------------------------

/// The cell with its loops, evaluated at switch level.
pub struct Machine<'g> {
    pub graph: &'g Graph,
    pub levels: &'g GraphLevels,
    pub inputs: Vec<String>,
    /// Net that each loop's broken edge carries, sampled as its state.
    pub probes: Vec<String>,
}

impl<'g> Machine<'g> {
    pub fn new(graph: &'g Graph, levels: &'g GraphLevels, inputs: Vec<String>) -> Machine<'g> {
        let probes = levels
            .broken
            .iter()
            .map(|edge| graph.name(edge.nets[0]).to_string())
            .collect();
        Machine {
            graph,
            levels,
            inputs,
            probes,
        }
    }

    pub fn vector(&self, row: usize) -> Levels {
        self.inputs
            .iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), row >> bit & 1 == 1))
            .collect()
    }

    /// Settles `inputs` from loop states `states` on every broken net.
    pub fn settle_from(&self, inputs: &Levels, states: &[bool]) -> Switch<'g> {
        let mut switch = Switch::new(self.graph, self.levels);
        for (edge, &state) in self.levels.broken.iter().zip(states) {
            for &net in &edge.nets {
                switch.values[net] = Value::from_bool(state);
            }
        }
        switch.apply(inputs);
        switch
    }

    /// Runs a sequence of input vectors from an unknown state.
    pub fn run(&self, sequence: &[&Levels]) -> Switch<'g> {
        let mut switch = Switch::new(self.graph, self.levels);
        for inputs in sequence {
            switch.apply(inputs);
        }
        switch
    }

    fn state_rows(&self) -> usize {
        1usize << self.probes.len()
    }

    fn states(&self, row: usize) -> Vec<bool> {
        (0..self.probes.len())
            .map(|bit| row >> bit & 1 == 1)
            .collect()
    }

    /// Loop `index` keeps its state under `inputs`, whatever the states.
    pub fn holds(&self, index: usize, inputs: &Levels) -> bool {
        (0..self.state_rows()).all(|row| {
            let states = self.states(row);
            self.settle_from(inputs, &states).get(&self.probes[index])
                == Value::from_bool(states[index])
        })
    }

    /// The one value loop `index` takes under `inputs` from every state.
    pub fn forced(&self, index: usize, inputs: &Levels) -> Option<bool> {
        let values: Vec<Value> = (0..self.state_rows())
            .map(|row| {
                self.settle_from(inputs, &self.states(row))
                    .get(&self.probes[index])
            })
            .collect();
        let first = values[0].known()?;
        values
            .iter()
            .all(|&value| value == values[0])
            .then_some(first)
    }

    /// Whether loop `index`, under `inputs`, follows the state of loop `other`.
    pub fn follows(&self, index: usize, other: usize, inputs: &Levels) -> bool {
        (0..self.state_rows()).any(|row| {
            let mut states = self.states(row);
            let first = self.settle_from(inputs, &states).get(&self.probes[index]);
            states[other] = !states[other];
            let second = self.settle_from(inputs, &states).get(&self.probes[index]);
            first.known().is_some() && second.known().is_some() && first != second
        })
    }
}

// ---------------------------------------------------------------------------
// Recognition
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
struct Async {
    pin: String,
    active: bool,
    /// Output value that the asserted pin forces.
    output: bool,
}

/// Roles and arcs of a flip-flop, found by behaviour at switch level.
pub fn recognise(
    subckt: &Subckt,
    graph: &Graph,
    found: &GraphLevels,
    wells: &BTreeMap<String, String>,
) -> Result<Cell> {
    let mut pins = classify_pins(graph, subckt, wells)?;
    let inputs: Vec<String> = pins
        .iter()
        .filter(|pin| pin.role == PinRole::Input)
        .map(|pin| pin.name.clone())
        .collect();
    let outputs: Vec<String> = pins
        .iter()
        .filter(|pin| pin.role == PinRole::Output)
        .map(|pin| pin.name.clone())
        .collect();
    if inputs.is_empty() || outputs.is_empty() {
        bail!("{}: no signal input or no output", subckt.name);
    }
    if inputs.len() > MAX_INPUTS {
        bail!(
            "{}: {} signal inputs, more than the {} that are evaluated exhaustively",
            subckt.name,
            inputs.len(),
            MAX_INPUTS
        );
    }
    if found.loops.is_empty() {
        bail!(
            "{}: no storage loop, so the cell is combinational",
            subckt.name
        );
    }
    let machine = Machine::new(graph, found, inputs.clone());
    let rows = 1usize << inputs.len();
    let loops = found.loops.len();

    // Asynchronous pins force a loop at either clock level
    let mut asyncs: Vec<(String, bool, usize, bool)> = Vec::new();
    for (bit, pin) in inputs.iter().enumerate() {
        for level in [false, true] {
            for index in 0..loops {
                let values: Vec<Option<bool>> = (0..rows)
                    .filter(|row| (row >> bit & 1 == 1) == level)
                    .map(|row| machine.forced(index, &machine.vector(row)))
                    .collect();
                if let Some(Some(value)) = values.first() {
                    if values.iter().all(|v| *v == Some(*value)) {
                        asyncs.push((pin.clone(), level, index, *value));
                    }
                }
            }
        }
    }
    let async_pins: Vec<String> = {
        let mut names: Vec<String> = asyncs.iter().map(|entry| entry.0.clone()).collect();
        names.dedup();
        names
    };
    for name in &async_pins {
        let levels: Vec<bool> = asyncs
            .iter()
            .filter(|entry| &entry.0 == name)
            .map(|entry| entry.1)
            .collect();
        if levels.contains(&true) && levels.contains(&false) {
            bail!("{}: pin {} forces a loop at both levels", subckt.name, name);
        }
    }
    let inactive: Levels = async_pins
        .iter()
        .map(|name| {
            (
                name.clone(),
                !asyncs
                    .iter()
                    .find(|entry| &entry.0 == name)
                    .expect("listed")
                    .1,
            )
        })
        .collect();
    let quiet = |row: usize| {
        inactive
            .iter()
            .all(|(name, level)| machine.vector(row)[name] == *level)
    };

    // Clocks open a loop at one level and close it at the other
    let mut open_level: BTreeMap<usize, (String, bool)> = BTreeMap::new();
    for (bit, pin) in inputs.iter().enumerate() {
        if async_pins.contains(pin) {
            continue;
        }
        for index in 0..loops {
            for row in (0..rows).filter(|&row| quiet(row) && row >> bit & 1 == 0) {
                let (low, high) = (machine.vector(row), machine.vector(row | 1 << bit));
                let (holds_low, holds_high) =
                    (machine.holds(index, &low), machine.holds(index, &high));
                if holds_low != holds_high {
                    let level = holds_low;
                    if let Some((other, _)) = open_level.get(&index) {
                        if other != pin {
                            bail!(
                                "{}: loop {} is opened by both {} and {}",
                                subckt.name,
                                index,
                                other,
                                pin
                            );
                        }
                    }
                    open_level.insert(index, (pin.clone(), level));
                }
            }
        }
    }
    let clocks: Vec<String> = {
        let mut names: Vec<String> = open_level.values().map(|(name, _)| name.clone()).collect();
        names.sort();
        names.dedup();
        names
    };
    if clocks.len() != 1 || open_level.len() != loops {
        bail!(
            "{}: expected one clock opening every loop, found clocks {:?} for {} of {} loops",
            subckt.name,
            clocks,
            open_level.len(),
            loops
        );
    }
    let clock = clocks[0].clone();
    let data: Vec<String> = inputs
        .iter()
        .filter(|pin| **pin != clock && !async_pins.contains(pin))
        .cloned()
        .collect();

    // Master and slave
    if loops != 2 {
        bail!(
            "{}: {} loops; only the two-loop flip-flop is recognised so far",
            subckt.name,
            loops
        );
    }
    let base = |clock_level: bool| -> Levels {
        let mut levels = inactive.clone();
        levels.insert(clock.clone(), clock_level);
        for pin in &data {
            levels.insert(pin.clone(), false);
        }
        levels
    };
    let (master, slave) = {
        let (a, b) = (0usize, 1usize);
        let a_follows_b = machine.follows(a, b, &base(open_level[&a].1));
        let b_follows_a = machine.follows(b, a, &base(open_level[&b].1));
        match (a_follows_b, b_follows_a) {
            (false, true) => (a, b),
            (true, false) => (b, a),
            _ => bail!("{}: the two loops are not in series", subckt.name),
        }
    };
    let open_master = open_level[&master].1;
    if open_level[&slave].1 == open_master {
        bail!(
            "{}: both loops open at the same clock level, which is no edge-triggered flip-flop",
            subckt.name
        );
    }

    // Capture sequences
    let with = |clock_level: bool, data_levels: &Levels, extra: &[(&str, bool)]| -> Levels {
        let mut levels = inactive.clone();
        levels.insert(clock.clone(), clock_level);
        levels.extend(data_levels.iter().map(|(k, v)| (k.clone(), *v)));
        for (name, level) in extra {
            levels.insert(name.to_string(), *level);
        }
        levels
    };
    let data_rows = 1usize << data.len();
    let data_vector = |row: usize| -> Levels {
        data.iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), row >> bit & 1 == 1))
            .collect()
    };
    let closed = !open_master;
    let output = outputs[0].clone();
    let read = |switch: &Switch, name: &str| -> Result<bool> {
        switch
            .get(name)
            .known()
            .with_context(|| format!("{}: output {} is X at switch level", subckt.name, name))
    };

    // Next state by IQ, the first output's value before the edge
    let mut next: BTreeMap<(usize, bool), bool> = BTreeMap::new();
    for row in 0..data_rows {
        for state in [false, true] {
            let mut seeds = Vec::new();
            for seed in 0..data_rows {
                let sequence = [
                    with(closed, &data_vector(seed), &[]),
                    with(open_master, &data_vector(seed), &[]),
                    with(closed, &data_vector(seed), &[]),
                ];
                let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
                if switch.get(&output).known() == Some(state) {
                    seeds.push(seed);
                }
            }
            let Some(&seed) = seeds.first() else { continue };
            let sequence = [
                with(closed, &data_vector(seed), &[]),
                with(open_master, &data_vector(seed), &[]),
                with(closed, &data_vector(seed), &[]),
                with(open_master, &data_vector(row), &[]),
                with(closed, &data_vector(row), &[]),
            ];
            let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
            next.insert((row, state), read(&switch, &output)?);
        }
    }
    if next.len() != 2 * data_rows {
        bail!(
            "{}: some stored values cannot be reached by capturing data",
            subckt.name
        );
    }
    let uses_state = (0..data_rows).any(|row| next[&(row, false)] != next[&(row, true)]);
    let mut vars = data.clone();
    if uses_state {
        vars.push("IQ".into());
    }
    let next_state = TruthTable::from_fn(vars.clone(), |bits| {
        let row = (0..data.len()).fold(0usize, |row, bit| row | (bits[bit] as usize) << bit);
        next[&(row, uses_state && bits[data.len()])]
    });

    // Output functions, relative to the first output
    let mut functions = BTreeMap::new();
    for name in &outputs {
        let mut same = true;
        let mut opposite = true;
        for (&(row, _), _) in next.iter() {
            let sequence = [
                with(closed, &data_vector(row), &[]),
                with(open_master, &data_vector(row), &[]),
                with(closed, &data_vector(row), &[]),
            ];
            let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
            let (first, this) = (read(&switch, &output)?, read(&switch, name)?);
            same &= first == this;
            opposite &= first != this;
        }
        let function = match (same, opposite) {
            (true, false) => "IQ",
            (false, true) => "IQ_N",
            _ => bail!(
                "{}: output {} is not a function of the stored state",
                subckt.name,
                name
            ),
        };
        functions.insert(name.clone(), function.to_string());
    }

    // Forced output of each asynchronous pin
    let mut forcing: Vec<Async> = Vec::new();
    for name in &async_pins {
        let active = !inactive[name];
        let mut levels = inactive.clone();
        levels.insert(name.clone(), active);
        levels.insert(clock.clone(), closed);
        for pin in &data {
            levels.insert(pin.clone(), false);
        }
        let switch = machine.run(&[&levels]);
        let value = read(&switch, &output)?;
        forcing.push(Async {
            pin: name.clone(),
            active,
            output: value,
        });
    }
    let clear = forcing.iter().find(|entry| !entry.output).map(|entry| {
        if entry.active {
            entry.pin.clone()
        } else {
            format!("!{}", entry.pin)
        }
    });
    let preset = forcing.iter().find(|entry| entry.output).map(|entry| {
        if entry.active {
            entry.pin.clone()
        } else {
            format!("!{}", entry.pin)
        }
    });
    if forcing.len() > clear.iter().count() + preset.iter().count() {
        bail!("{}: more than one clear or preset pin", subckt.name);
    }

    for pin in pins.iter_mut().filter(|pin| pin.role == PinRole::Input) {
        pin.function = Some(if pin.name == clock {
            InputFunction::Clock
        } else if let Some(entry) = forcing.iter().find(|entry| entry.pin == pin.name) {
            if entry.output {
                InputFunction::Preset
            } else {
                InputFunction::Clear
            }
        } else {
            InputFunction::Data
        });
    }

    let sequential = Sequential::Ff {
        clocked_on: if open_master {
            format!("!{}", clock)
        } else {
            clock.clone()
        },
        next_state: next_state.expression(),
        clear,
        preset,
    };

    let arcs = Arcs {
        machine: &machine,
        clock: &clock,
        open_master,
        data: &data,
        inactive: &inactive,
        next: &next,
        next_state: &next_state,
        output: &output,
        forcing: &forcing,
    }
    .build()?;

    Ok(Cell {
        name: subckt.name.clone(),
        pins,
        sequential,
        functions,
        arcs,
    })
}

// ---------------------------------------------------------------------------
// Arcs and their vectors
// ---------------------------------------------------------------------------

struct Arcs<'a, 'g> {
    machine: &'a Machine<'g>,
    clock: &'a str,
    open_master: bool,
    data: &'a [String],
    inactive: &'a Levels,
    next: &'a BTreeMap<(usize, bool), bool>,
    next_state: &'a TruthTable,
    output: &'a str,
    forcing: &'a [Async],
}

impl Arcs<'_, '_> {
    fn levels(&self, clock: bool, row: usize, extra: &[(&str, bool)]) -> Levels {
        let mut levels = self.inactive.clone();
        levels.insert(self.clock.to_string(), clock);
        for (bit, name) in self.data.iter().enumerate() {
            levels.insert(name.clone(), row >> bit & 1 == 1);
        }
        for (name, level) in extra {
            levels.insert(name.to_string(), *level);
        }
        levels
    }

    fn capture_edge(&self) -> Edge {
        if self.open_master {
            Edge::Fall
        } else {
            Edge::Rise
        }
    }

    /// Data that stores `state` whatever was stored before.
    fn seed(&self, state: bool) -> Option<usize> {
        (0..1usize << self.data.len())
            .find(|&row| self.next[&(row, false)] == state && self.next[&(row, true)] == state)
    }

    /// Sequence that leaves `state` stored with the clock after its capture edge.
    fn store(&self, state: bool) -> Result<Vec<Levels>> {
        let row = self
            .seed(state)
            .context("no data stores this value unconditionally")?;
        let closed = !self.open_master;
        Ok(vec![
            self.levels(closed, row, &[]),
            self.levels(self.open_master, row, &[]),
            self.levels(closed, row, &[]),
        ])
    }

    /// A clock event from `state` stored, with `row` on the data pins and the
    /// clock at `clock_level` before `related_edge`.
    fn clocked(
        &self,
        state: bool,
        row: usize,
        clock_level: bool,
        related_edge: Edge,
        constrained: Option<(String, Edge)>,
        output_after: bool,
    ) -> Result<Vector> {
        let mut preamble = self.store(state)?;
        preamble.push(self.levels(!self.open_master, row, &[]));
        Ok(Vector {
            preamble,
            start: self.levels(clock_level, row, &[]),
            related: self.clock.to_string(),
            related_edge,
            constrained,
            output: self.output.to_string(),
            output_edge: Some(if output_after { Edge::Rise } else { Edge::Fall }),
            output_before: state,
        })
    }

    fn data_rows(&self) -> usize {
        1usize << self.data.len()
    }

    fn build(&self) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        let closed = !self.open_master;
        let capture = self.capture_edge();
        let timing_suffix = |rising: TimingType, falling: TimingType| {
            if capture == Edge::Rise {
                rising
            } else {
                falling
            }
        };

        // Clock to output
        let mut tables = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let before = !edge.to_level();
            let mut vectors = Vec::new();
            for row in
                (0..self.data_rows()).filter(|&row| self.next[&(row, before)] == edge.to_level())
            {
                vectors.push(self.clocked(
                    before,
                    row,
                    self.open_master,
                    capture,
                    None,
                    edge.to_level(),
                )?);
            }
            tables.push((edge, vectors));
        }
        arcs.push(Arc {
            pin: self.output.to_string(),
            related_pin: self.clock.to_string(),
            timing_type: timing_suffix(TimingType::RisingEdge, TimingType::FallingEdge),
            sense: Some(Sense::NonUnate),
            when: None,
            tables,
        });

        // Clear and preset to output
        for entry in self.forcing {
            let edge = if entry.output { Edge::Rise } else { Edge::Fall };
            let assert_edge = if entry.active { Edge::Rise } else { Edge::Fall };
            let mut vectors = Vec::new();
            for clock_level in [false, true] {
                for row in 0..self.data_rows() {
                    let preamble = self.store(!entry.output)?;
                    vectors.push(Vector {
                        preamble,
                        start: self.levels(clock_level, row, &[]),
                        related: entry.pin.clone(),
                        related_edge: assert_edge,
                        constrained: None,
                        output: self.output.to_string(),
                        output_edge: Some(edge),
                        output_before: !entry.output,
                    });
                }
            }
            arcs.push(Arc {
                pin: self.output.to_string(),
                related_pin: entry.pin.clone(),
                timing_type: if entry.output {
                    TimingType::Preset
                } else {
                    TimingType::Clear
                },
                sense: Some(if entry.active == entry.output {
                    Sense::PositiveUnate
                } else {
                    Sense::NegativeUnate
                }),
                when: None,
                tables: vec![(edge, vectors)],
            });
        }

        // Setup and hold of each data pin
        for (bit, pin) in self.data.iter().enumerate() {
            let difference = self.next_state.difference(bit);
            let when = self.when(&difference);
            let mut setup = Vec::new();
            let mut hold = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                let old = !edge.to_level();
                let mut setup_vectors = Vec::new();
                let mut hold_vectors = Vec::new();
                for row in (0..self.data_rows()).filter(|&row| (row >> bit & 1 == 1) == old) {
                    let changed = row ^ (1 << bit);
                    for state in [false, true] {
                        let (before, after) =
                            (self.next[&(row, state)], self.next[&(changed, state)]);
                        if before == after {
                            continue;
                        }
                        // Setup: a pass stores the new data, a miss keeps the old state
                        let constrained = Some((pin.clone(), edge));
                        if before == state {
                            setup_vectors.push(self.clocked(
                                state,
                                row,
                                self.open_master,
                                capture,
                                constrained.clone(),
                                after,
                            )?);
                        }
                        // Hold: a pass stores the old data over the opposite state
                        if before != state {
                            hold_vectors.push(self.clocked(
                                state,
                                row,
                                self.open_master,
                                capture,
                                constrained,
                                before,
                            )?);
                        }
                    }
                }
                setup.push((edge, setup_vectors));
                hold.push((edge, hold_vectors));
            }
            arcs.push(Arc {
                pin: pin.clone(),
                related_pin: self.clock.to_string(),
                timing_type: timing_suffix(TimingType::SetupRising, TimingType::SetupFalling),
                sense: None,
                when: when.clone(),
                tables: setup,
            });
            arcs.push(Arc {
                pin: pin.clone(),
                related_pin: self.clock.to_string(),
                timing_type: timing_suffix(TimingType::HoldRising, TimingType::HoldFalling),
                sense: None,
                when,
                tables: hold,
            });
        }

        // Recovery and removal of each asynchronous pin
        for entry in self.forcing {
            let release = if entry.active { Edge::Fall } else { Edge::Rise };
            let mut vectors = Vec::new();
            // Two histories: from the operating point, where a floating node
            // inside the master keeps its leakage level, and after a clock
            // pulse under the forced state, which charges it. In dfrtp_4 the
            // first needs the longer removal.
            for row in
                (0..self.data_rows()).filter(|&row| self.next[&(row, entry.output)] != entry.output)
            {
                let asserted = [(entry.pin.as_str(), entry.active)];
                for preamble in [Vec::new(), vec![self.levels(closed, row, &asserted)]] {
                    vectors.push(Vector {
                        preamble,
                        start: self.levels(self.open_master, row, &asserted),
                        related: self.clock.to_string(),
                        related_edge: capture,
                        constrained: Some((entry.pin.clone(), release)),
                        output: self.output.to_string(),
                        output_edge: Some(if entry.output { Edge::Fall } else { Edge::Rise }),
                        output_before: entry.output,
                    });
                }
            }
            for (timing_type, output_edge) in [
                (
                    timing_suffix(TimingType::RecoveryRising, TimingType::RecoveryFalling),
                    true,
                ),
                (
                    timing_suffix(TimingType::RemovalRising, TimingType::RemovalFalling),
                    false,
                ),
            ] {
                let vectors = vectors
                    .iter()
                    .cloned()
                    .map(|vector| Vector {
                        output_edge: if output_edge {
                            vector.output_edge
                        } else {
                            None
                        },
                        ..vector
                    })
                    .collect();
                arcs.push(Arc {
                    pin: entry.pin.clone(),
                    related_pin: self.clock.to_string(),
                    timing_type,
                    sense: None,
                    when: None,
                    tables: vec![(release, vectors)],
                });
            }
        }

        // Pulse widths: the clock's two levels, then each asynchronous pin's active level
        let mut tables = Vec::new();
        for first in [Edge::Rise, Edge::Fall] {
            let start_level = !first.to_level();
            let mut vectors = Vec::new();
            for state in [false, true] {
                for row in (0..self.data_rows()).filter(|&row| self.next[&(row, state)] != state) {
                    vectors.push(self.clocked(state, row, start_level, first, None, !state)?);
                }
            }
            tables.push((first, vectors));
        }
        arcs.push(Arc {
            pin: self.clock.to_string(),
            related_pin: self.clock.to_string(),
            timing_type: TimingType::MinPulseWidth,
            sense: None,
            when: None,
            tables,
        });
        for entry in self.forcing {
            let assert_edge = if entry.active { Edge::Rise } else { Edge::Fall };
            let mut vectors = Vec::new();
            for clock_level in [false, true] {
                for row in 0..self.data_rows() {
                    vectors.push(Vector {
                        preamble: self.store(!entry.output)?,
                        start: self.levels(clock_level, row, &[]),
                        related: entry.pin.clone(),
                        related_edge: assert_edge,
                        constrained: None,
                        output: self.output.to_string(),
                        output_edge: Some(if entry.output { Edge::Rise } else { Edge::Fall }),
                        output_before: !entry.output,
                    });
                }
            }
            arcs.push(Arc {
                pin: entry.pin.clone(),
                related_pin: entry.pin.clone(),
                timing_type: TimingType::MinPulseWidth,
                sense: None,
                when: None,
                tables: vec![(assert_edge, vectors)],
            });
        }

        for arc in &arcs {
            for (_, vectors) in &arc.tables {
                if vectors.is_empty() {
                    bail!(
                        "{} to {} {}: no side state sensitises it",
                        arc.related_pin,
                        arc.pin,
                        arc.timing_type.liberty()
                    );
                }
                for vector in vectors {
                    self.check(arc, vector)?;
                }
            }
        }
        Ok(arcs)
    }

    /// Replays a vector at switch level: the preamble must give the stated
    /// output, and the event the stated answer.
    ///
    /// A constraint vector is also replayed with its two edges swapped, which
    /// must give another output, so that it really sensitises the check.
    fn check(&self, arc: &Arc, vector: &Vector) -> Result<()> {
        let label = || {
            format!(
                "{} to {} {}",
                arc.related_pin,
                arc.pin,
                arc.timing_type.liberty()
            )
        };
        let replay = |events: &[(String, bool)]| -> Result<Value> {
            let mut switch = Switch::new(self.machine.graph, self.machine.levels);
            for levels in vector.preamble.iter().chain([&vector.start]) {
                if !switch.apply(levels) {
                    bail!(
                        "{}: the cell does not settle at switch level in the preamble",
                        label()
                    );
                }
            }
            if switch.get(&vector.output).known() != Some(vector.output_before) {
                bail!(
                    "{}: the preamble leaves {} at {:?}, not {}",
                    label(),
                    vector.output,
                    switch.get(&vector.output),
                    vector.output_before as u8
                );
            }
            for (pin, level) in events {
                if !switch.apply(&BTreeMap::from([(pin.clone(), *level)])) {
                    bail!(
                        "{}: the cell does not settle at switch level after {} goes to {}",
                        label(),
                        pin,
                        *level as u8
                    );
                }
            }
            Ok(switch.get(&vector.output))
        };

        let related = (vector.related.clone(), vector.related_edge.to_level());
        let (passing, failing) = match (&vector.constrained, arc.timing_type) {
            (
                Some((pin, edge)),
                TimingType::SetupRising
                | TimingType::SetupFalling
                | TimingType::RecoveryRising
                | TimingType::RecoveryFalling,
            ) => {
                let constrained = (pin.clone(), edge.to_level());
                (
                    vec![constrained.clone(), related.clone()],
                    Some(vec![related, constrained]),
                )
            }
            (Some((pin, edge)), _) => {
                let constrained = (pin.clone(), edge.to_level());
                (
                    vec![related.clone(), constrained.clone()],
                    Some(vec![constrained, related]),
                )
            }
            (None, TimingType::MinPulseWidth) => (
                vec![
                    related.clone(),
                    (vector.related.clone(), !vector.related_edge.to_level()),
                ],
                None,
            ),
            (None, _) => (vec![related], None),
        };

        let expected = Value::from_bool(match vector.output_edge {
            Some(edge) => edge.to_level(),
            None => vector.output_before,
        });
        let seen = replay(&passing)?;
        if seen != expected {
            bail!(
                "{}: the event leaves {} at {:?}, not {:?}",
                label(),
                vector.output,
                seen,
                expected
            );
        }
        if let Some(failing) = failing {
            if replay(&failing)? == expected {
                bail!("{}: {} ends the same with the edges in either order, so the vector does not sensitise the check", label(), vector.output);
            }
        }
        Ok(())
    }

    /// The `when` of a data pin's constraint: where the pin changes the next
    /// state, over the other data pins, with the state left out.
    fn when(&self, difference: &TruthTable) -> Option<String> {
        let data_vars: Vec<String> = difference
            .vars
            .iter()
            .filter(|name| *name != "IQ")
            .cloned()
            .collect();
        let state_bit = difference.vars.iter().position(|name| name == "IQ");
        let reduced = TruthTable::from_fn(data_vars, |bits| match state_bit {
            None => difference.eval(bits),
            Some(at) => [false, true].iter().any(|&state| {
                let mut full = bits.to_vec();
                full.insert(at, state);
                difference.eval(&full)
            }),
        });
        match reduced.is_const() {
            Some(true) => None,
            _ => Some(reduced.expression()),
        }
    }
}

/// Graph, levels and recognition of one cell.
pub fn read_cell(
    subckt: &Subckt,
    supply: &[String],
    ground: &[String],
    wells: &BTreeMap<String, String>,
) -> Result<(Graph, GraphLevels, Cell)> {
    let graph = Graph::build(subckt, supply, ground)?;
    let found = levels::analyse(&graph);
    let cell = recognise(subckt, &graph, &found, wells)?;
    Ok((graph, found, cell))
}
