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

/// State of a flip-flop or latch, and its complement.
pub const STATE: &str = "IQ";
pub const STATE_INVERTED: &str = "IQ_N";
/// Internal node of a clock gate, the latched enable.
pub const LATCHED_ENABLE: &str = "M0";

/// What the loops make of the cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum CellKind {
    FlipFlop,
    Latch,
    /// Integrated clock gate whose latch is open while the clock is low and
    /// whose output is the clock ANDed with the latched enable.
    ClockGate,
}

impl CellKind {
    /// Liberty group that holds the state.
    pub fn group(self) -> &'static str {
        match self {
            CellKind::FlipFlop => "ff",
            CellKind::Latch => "latch",
            CellKind::ClockGate => "statetable",
        }
    }

    /// Internal state names that the group declares.
    pub fn states(self) -> &'static [&'static str] {
        match self {
            CellKind::FlipFlop | CellKind::Latch => &[STATE, STATE_INVERTED],
            CellKind::ClockGate => &[LATCHED_ENABLE],
        }
    }

    /// `clock_gating_integrated_cell` of the cell, if any.
    pub fn clock_gating(self) -> Option<&'static str> {
        match self {
            CellKind::ClockGate => Some("latch_posedge"),
            CellKind::FlipFlop | CellKind::Latch => None,
        }
    }

    /// The output follows the data while the clock holds the cell open.
    pub fn transparent(self) -> bool {
        self == CellKind::Latch
    }

    /// The output follows the clock back to its old level at the end of a
    /// clock pulse.
    pub fn returns_with_clock(self) -> bool {
        self == CellKind::ClockGate
    }
}

/// The sequential group of a cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Sequential {
    pub kind: CellKind,
    /// Clock pin, which is the enable pin of a latch.
    pub clock: String,
    /// Clock level at which the master loop is open.
    pub open_level: bool,
    /// Next state over the data pins and `IQ`, the `data_in` of a latch. A
    /// clock gate's latch takes its one enable pin, whose name is held here.
    pub next_state: String,
    pub clear: Option<String>,
    pub preset: Option<String>,
    /// Output that the arcs answer on: the first output, or the gated clock.
    pub output: String,
}

impl Sequential {
    /// Edge of the clock that closes the master: the capture edge of a
    /// flip-flop, the closing edge of a latch or clock gate.
    pub fn closing_edge(&self) -> Edge {
        edge_to(!self.open_level)
    }

    /// Clock as Liberty names it (`CLK`, `!GATE_N`): the level after the
    /// capture edge for `clocked_on`, the open level for a latch's `enable`.
    pub fn clock_condition(&self) -> String {
        let level = match self.kind {
            CellKind::FlipFlop => !self.open_level,
            CellKind::Latch | CellKind::ClockGate => self.open_level,
        };
        if level {
            self.clock.clone()
        } else {
            format!("!{}", self.clock)
        }
    }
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

    /// Setup and recovery put the constrained edge before the related one,
    /// hold and removal after it.
    pub fn constrained_leads(self) -> bool {
        matches!(
            self,
            TimingType::SetupRising
                | TimingType::SetupFalling
                | TimingType::RecoveryRising
                | TimingType::RecoveryFalling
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
pub type PinLevels = BTreeMap<String, bool>;

/// One sensitised transition of an arc, the unit that a deck simulates.
///
/// The deck applies each `preamble` vector in turn, holding each long enough
/// to settle, and ends in `start`. Then `pin` makes `edge`. For a delay arc
/// the `related` pin switches and `output` answers with `output_edge`. For a
/// constraint the `pin` is the constrained pin and `related` the reference.
#[derive(Clone, Debug, PartialEq)]
pub struct Vector {
    pub preamble: Vec<PinLevels>,
    pub start: PinLevels,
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

use crate::graph::levels::{self, ComponentLevels};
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
    pub levels: &'g ComponentLevels,
    pub inputs: Vec<String>,
    /// Nets that the broken edges carry, one state variable each. Two broken
    /// edges can carry one net (edfxtp_1's slave output feeds both its slave
    /// and the hold mux), so the nets are kept once.
    pub probes: Vec<String>,
}

impl<'g> Machine<'g> {
    pub fn new(graph: &'g Graph, levels: &'g ComponentLevels, inputs: Vec<String>) -> Machine<'g> {
        let mut probes: Vec<String> = Vec::new();
        for edge in &levels.broken {
            let name = graph.name(edge.nets[0]).to_string();
            if !probes.contains(&name) {
                probes.push(name);
            }
        }
        Machine {
            graph,
            levels,
            inputs,
            probes,
        }
    }

    pub fn vector(&self, row: usize) -> PinLevels {
        self.inputs
            .iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), row >> bit & 1 == 1))
            .collect()
    }

    /// Settles `inputs` from `states` on the probe nets.
    pub fn settle_from(&self, inputs: &PinLevels, states: &[bool]) -> Switch<'g> {
        let mut switch = Switch::new(self.graph, self.levels);
        for (name, &state) in self.probes.iter().zip(states) {
            switch.set(name, Value::from_bool(state));
        }
        switch.apply(inputs);
        switch
    }

    /// Runs a sequence of input vectors from an unknown state.
    pub fn run(&self, sequence: &[&PinLevels]) -> Switch<'g> {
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
    pub fn holds(&self, index: usize, inputs: &PinLevels) -> bool {
        (0..self.state_rows()).all(|row| {
            let states = self.states(row);
            self.settle_from(inputs, &states).get(&self.probes[index])
                == Value::from_bool(states[index])
        })
    }

    /// The one value loop `index` takes under `inputs` from every state.
    pub fn forced(&self, index: usize, inputs: &PinLevels) -> Option<bool> {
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
    pub fn follows(&self, index: usize, other: usize, inputs: &PinLevels) -> bool {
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

/// A level of one pin that forces one loop to one value, whatever the other
/// inputs and the stored states.
#[derive(Clone, Debug, PartialEq)]
pub struct Forcing {
    pub pin: String,
    pub level: bool,
    /// Loop by the index of its probe net.
    pub loop_index: usize,
    /// Value that the loop takes.
    pub value: bool,
}

/// A clear or preset pin, with the forcings of its active level.
#[derive(Clone, Debug, PartialEq)]
pub struct Async {
    pub pin: String,
    pub active: bool,
    pub forcings: Vec<Forcing>,
    /// Output value that the asserted pin forces.
    pub output: bool,
}

/// Signal inputs and outputs, in port order.
struct Signals {
    inputs: Vec<String>,
    outputs: Vec<String>,
}

/// Pins that force a loop.
struct AsyncPins {
    /// Every forcing, in port order.
    forcings: Vec<Forcing>,
    /// Asynchronous pins, in port order.
    names: Vec<String>,
    /// Each asynchronous pin at its inactive level.
    inactive: PinLevels,
}

/// The clock and the level at which it opens each loop.
struct Clock {
    pin: String,
    /// Loop index to the clock level that opens the loop.
    open_level: BTreeMap<usize, bool>,
}

/// Signal inputs in operation: the clock, the data pins and every
/// asynchronous pin inactive. Bit `i` of a data row is data pin `i`.
struct Clocking {
    clock: String,
    data: Vec<String>,
    inactive: PinLevels,
}

/// What the loops make of the cell, and the clock level that opens the master.
struct LoopOrder {
    kind: CellKind,
    open_level: bool,
}

/// What capturing data stores.
struct NextState {
    /// Data row that stores each value whatever was stored.
    seeds: BTreeMap<bool, usize>,
    /// First output after capturing a data row over a stored value (`IQ`).
    table: BTreeMap<(usize, bool), bool>,
    /// The table over the data pins, and `IQ` where the old value matters.
    function: TruthTable,
}

impl Clocking {
    fn new(inputs: &[String], clock: &str, async_pins: &AsyncPins) -> Clocking {
        let data = inputs
            .iter()
            .filter(|pin| *pin != clock && !async_pins.names.contains(pin))
            .cloned()
            .collect();
        Clocking {
            clock: clock.to_string(),
            data,
            inactive: async_pins.inactive.clone(),
        }
    }

    fn rows(&self) -> usize {
        1usize << self.data.len()
    }

    fn levels(&self, clock_level: bool, row: usize) -> PinLevels {
        let mut levels = self.inactive.clone();
        levels.insert(self.clock.clone(), clock_level);
        for (bit, name) in self.data.iter().enumerate() {
            levels.insert(name.clone(), row >> bit & 1 == 1);
        }
        levels
    }

    /// Opens and closes the master on data row `row`.
    fn store(&self, open_level: bool, row: usize) -> Vec<PinLevels> {
        vec![
            self.levels(!open_level, row),
            self.levels(open_level, row),
            self.levels(!open_level, row),
        ]
    }

    /// Stores data row `seed`, then captures data row `row`.
    fn capture(&self, open_level: bool, seed: usize, row: usize) -> Vec<PinLevels> {
        let mut sequence = self.store(open_level, seed);
        sequence.push(self.levels(open_level, row));
        sequence.push(self.levels(!open_level, row));
        sequence
    }
}

/// Roles and arcs of a flip-flop, latch or clock gate, found by behaviour
/// at switch level.
pub fn recognise(
    subckt: &Subckt,
    graph: &Graph,
    found: &ComponentLevels,
    wells: &BTreeMap<String, String>,
) -> Result<Cell> {
    let mut pins = classify_pins(graph, subckt, wells)?;
    let signals = signals(subckt, &pins)?;
    if found.loops.is_empty() {
        bail!(
            "{}: no storage loop, so the cell is combinational",
            subckt.name
        );
    }
    let machine = Machine::new(graph, found, signals.inputs.clone());
    let output = &signals.outputs[0];

    let async_pins = asynchronous_pins(subckt, &machine)?;
    let clock = clock(subckt, &machine, &async_pins)?;
    let clocking = Clocking::new(&signals.inputs, &clock.pin, &async_pins);
    let order = loop_order(subckt, &machine, &clock, &clocking, &signals.outputs)?;
    let next = next_state(subckt, &machine, &clocking, &order, output)?;
    let functions = output_functions(subckt, &machine, &clocking, &order, &next, &signals)?;
    let asyncs = forced_outputs(subckt, &machine, &clocking, &order, &async_pins, output)?;
    let sequential = sequential_group(subckt, &clocking, &order, &next, &asyncs, output)?;
    assign_functions(&mut pins, &clock.pin, &asyncs);

    let arcs = Arcs {
        machine: &machine,
        sequential: &sequential,
        clocking: &clocking,
        next: &next,
        asyncs: &asyncs,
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

fn signals(subckt: &Subckt, pins: &[Pin]) -> Result<Signals> {
    let named = |role: PinRole| -> Vec<String> {
        pins.iter()
            .filter(|pin| pin.role == role)
            .map(|pin| pin.name.clone())
            .collect()
    };
    let (inputs, outputs) = (named(PinRole::Input), named(PinRole::Output));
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
    Ok(Signals { inputs, outputs })
}

fn output_value(subckt: &Subckt, switch: &Switch, name: &str) -> Result<bool> {
    switch
        .get(name)
        .known()
        .with_context(|| format!("{}: output {} is X at switch level", subckt.name, name))
}

// ---------------------------------------------------------------------------
// Asynchronous pins and the clock
// ---------------------------------------------------------------------------

/// Asynchronous pins force a loop at either clock level.
fn asynchronous_pins(subckt: &Subckt, machine: &Machine) -> Result<AsyncPins> {
    let forcings = forcings(machine);
    let mut names: Vec<String> = forcings.iter().map(|forcing| forcing.pin.clone()).collect();
    names.dedup();
    for name in &names {
        let levels: Vec<bool> = forcings
            .iter()
            .filter(|forcing| forcing.pin == *name)
            .map(|forcing| forcing.level)
            .collect();
        if levels.contains(&true) && levels.contains(&false) {
            bail!("{}: pin {} forces a loop at both levels", subckt.name, name);
        }
    }
    let inactive = names
        .iter()
        .map(|name| {
            let first = forcings
                .iter()
                .find(|forcing| forcing.pin == *name)
                .expect("listed");
            (name.clone(), !first.level)
        })
        .collect();
    Ok(AsyncPins {
        forcings,
        names,
        inactive,
    })
}

/// Every pin level that forces a loop over all other inputs, in port order.
fn forcings(machine: &Machine) -> Vec<Forcing> {
    let rows = 1usize << machine.inputs.len();
    let mut found = Vec::new();
    for (bit, pin) in machine.inputs.iter().enumerate() {
        for level in [false, true] {
            for loop_index in 0..machine.probes.len() {
                let values: Vec<Option<bool>> = (0..rows)
                    .filter(|row| (row >> bit & 1 == 1) == level)
                    .map(|row| machine.forced(loop_index, &machine.vector(row)))
                    .collect();
                if let Some(Some(value)) = values.first() {
                    if values.iter().all(|v| *v == Some(*value)) {
                        found.push(Forcing {
                            pin: pin.clone(),
                            level,
                            loop_index,
                            value: *value,
                        });
                    }
                }
            }
        }
    }
    found
}

/// Clocks open a loop at one level and close it at the other.
fn clock(subckt: &Subckt, machine: &Machine, async_pins: &AsyncPins) -> Result<Clock> {
    let loops = machine.probes.len();
    let rows = 1usize << machine.inputs.len();
    let quiet = |row: usize| {
        async_pins
            .inactive
            .iter()
            .all(|(name, level)| machine.vector(row)[name] == *level)
    };
    let mut opened: BTreeMap<usize, (String, bool)> = BTreeMap::new();
    for (bit, pin) in machine.inputs.iter().enumerate() {
        if async_pins.names.contains(pin) {
            continue;
        }
        for index in 0..loops {
            for row in (0..rows).filter(|&row| quiet(row) && row >> bit & 1 == 0) {
                let (low, high) = (machine.vector(row), machine.vector(row | 1 << bit));
                let holds_low = machine.holds(index, &low);
                if holds_low == machine.holds(index, &high) {
                    continue;
                }
                if let Some((other, _)) = opened.get(&index) {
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
                opened.insert(index, (pin.clone(), holds_low));
            }
        }
    }

    let mut clocks: Vec<String> = opened.values().map(|(name, _)| name.clone()).collect();
    clocks.sort();
    clocks.dedup();
    if clocks.len() != 1 || opened.len() != loops {
        bail!(
            "{}: expected one clock opening every loop, found clocks {:?} for {} of {} loops",
            subckt.name,
            clocks,
            opened.len(),
            loops
        );
    }
    Ok(Clock {
        pin: clocks[0].clone(),
        open_level: opened
            .into_iter()
            .map(|(index, (_, level))| (index, level))
            .collect(),
    })
}

// ---------------------------------------------------------------------------
// Loop order, next state and outputs
// ---------------------------------------------------------------------------

fn loop_order(
    subckt: &Subckt,
    machine: &Machine,
    clock: &Clock,
    clocking: &Clocking,
    outputs: &[String],
) -> Result<LoopOrder> {
    match machine.probes.len() {
        2 => master_and_slave(subckt, machine, clock, clocking),
        1 => Ok(latch_or_clock_gate(machine, clock, clocking, outputs)),
        count => bail!(
            "{}: {} storage loops, which no rule reads",
            subckt.name,
            count
        ),
    }
}

/// Which loop opens first; the one that captures is the master.
fn master_and_slave(
    subckt: &Subckt,
    machine: &Machine,
    clock: &Clock,
    clocking: &Clocking,
) -> Result<LoopOrder> {
    let follows_always = |index: usize, other: usize| {
        (0..clocking.rows()).all(|row| {
            machine.follows(
                index,
                other,
                &clocking.levels(clock.open_level[&index], row),
            )
        })
    };
    let master = match (follows_always(0, 1), follows_always(1, 0)) {
        (false, true) => 0,
        (true, false) => 1,
        _ => bail!("{}: the two loops are not in series", subckt.name),
    };
    let slave = 1 - master;
    if clock.open_level[&slave] == clock.open_level[&master] {
        bail!(
            "{}: both loops open at the same clock level, which is no edge-triggered flip-flop",
            subckt.name
        );
    }
    Ok(LoopOrder {
        kind: CellKind::FlipFlop,
        open_level: clock.open_level[&master],
    })
}

/// A clock gate's output is low while its latch is open and follows the
/// latch while it is closed.
fn latch_or_clock_gate(
    machine: &Machine,
    clock: &Clock,
    clocking: &Clocking,
    outputs: &[String],
) -> LoopOrder {
    let open = clock.open_level[&0];
    let output = &outputs[0];
    let mut gated = true;
    for row in 0..clocking.rows() {
        let transparent = machine.run(&[&clocking.levels(open, row)]);
        let closed = machine.run(&[&clocking.levels(open, row), &clocking.levels(!open, row)]);
        gated &= transparent.get(output) == Value::Zero && closed.get(output).known().is_some();
    }
    let kind = if gated && outputs.len() == 1 && !open {
        CellKind::ClockGate
    } else {
        CellKind::Latch
    };
    LoopOrder {
        kind,
        open_level: open,
    }
}

/// Next state by `IQ`, the first output's value before the capture.
fn next_state(
    subckt: &Subckt,
    machine: &Machine,
    clocking: &Clocking,
    order: &LoopOrder,
    output: &str,
) -> Result<NextState> {
    let seeds = seeds(machine, clocking, order.open_level, output);
    if seeds.len() != 2 && order.kind != CellKind::ClockGate {
        bail!(
            "{}: some stored values cannot be reached by capturing data",
            subckt.name
        );
    }

    let mut table = BTreeMap::new();
    if order.kind != CellKind::ClockGate {
        for row in 0..clocking.rows() {
            for state in [false, true] {
                let sequence = clocking.capture(order.open_level, seeds[&state], row);
                let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
                table.insert((row, state), output_value(subckt, &switch, output)?);
            }
        }
    }

    let data = &clocking.data;
    let uses_state =
        (0..clocking.rows()).any(|row| table.get(&(row, false)) != table.get(&(row, true)));
    let mut vars = data.clone();
    if uses_state {
        vars.push(STATE.into());
    }
    let function = TruthTable::from_fn(vars, |bits| {
        let row = (0..data.len()).fold(0usize, |row, bit| row | (bits[bit] as usize) << bit);
        *table
            .get(&(row, uses_state && bits[data.len()]))
            .unwrap_or(&false)
    });
    Ok(NextState {
        seeds,
        table,
        function,
    })
}

/// Data that stores each value whatever was stored.
fn seeds(
    machine: &Machine,
    clocking: &Clocking,
    open_level: bool,
    output: &str,
) -> BTreeMap<bool, usize> {
    let mut seeds = BTreeMap::new();
    for seed in 0..clocking.rows() {
        let sequence = clocking.store(open_level, seed);
        if let Some(value) = machine
            .run(&sequence.iter().collect::<Vec<_>>())
            .get(output)
            .known()
        {
            seeds.entry(value).or_insert(seed);
        }
    }
    seeds
}

/// Output functions, relative to the first output.
fn output_functions(
    subckt: &Subckt,
    machine: &Machine,
    clocking: &Clocking,
    order: &LoopOrder,
    next: &NextState,
    signals: &Signals,
) -> Result<BTreeMap<String, String>> {
    let first = &signals.outputs[0];
    let mut functions = BTreeMap::new();
    if order.kind == CellKind::ClockGate {
        functions.insert(
            first.clone(),
            format!("{} & {}", clocking.clock, LATCHED_ENABLE),
        );
        return Ok(functions);
    }
    for name in &signals.outputs {
        let mut same = true;
        let mut opposite = true;
        for state in [false, true] {
            for row in 0..clocking.rows() {
                let sequence = clocking.capture(order.open_level, next.seeds[&state], row);
                let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
                let reference = output_value(subckt, &switch, first)?;
                let this = output_value(subckt, &switch, name)?;
                same &= reference == this;
                opposite &= reference != this;
            }
        }
        let function = match (same, opposite) {
            (true, false) => STATE,
            (false, true) => STATE_INVERTED,
            _ => bail!(
                "{}: output {} is not a function of the stored state",
                subckt.name,
                name
            ),
        };
        functions.insert(name.clone(), function.to_string());
    }
    Ok(functions)
}

// ---------------------------------------------------------------------------
// Clear, preset and the sequential group
// ---------------------------------------------------------------------------

/// Merges the forcings of each asynchronous pin, in port order, and reads
/// the output value that the asserted pin forces.
fn forced_outputs(
    subckt: &Subckt,
    machine: &Machine,
    clocking: &Clocking,
    order: &LoopOrder,
    async_pins: &AsyncPins,
    output: &str,
) -> Result<Vec<Async>> {
    let mut found = Vec::new();
    for name in &async_pins.names {
        let active = !async_pins.inactive[name];
        let mut levels = clocking.levels(!order.open_level, 0);
        levels.insert(name.clone(), active);
        found.push(Async {
            pin: name.clone(),
            active,
            forcings: async_pins
                .forcings
                .iter()
                .filter(|forcing| forcing.pin == *name)
                .cloned()
                .collect(),
            output: output_value(subckt, &machine.run(&[&levels]), output)?,
        });
    }
    Ok(found)
}

/// The first pin that forces the output low is the clear, and the first
/// that forces it high the preset.
fn sequential_group(
    subckt: &Subckt,
    clocking: &Clocking,
    order: &LoopOrder,
    next: &NextState,
    asyncs: &[Async],
    output: &str,
) -> Result<Sequential> {
    let named = |entry: &Async| {
        if entry.active {
            entry.pin.clone()
        } else {
            format!("!{}", entry.pin)
        }
    };
    let clear = asyncs.iter().find(|entry| !entry.output).map(named);
    let preset = asyncs.iter().find(|entry| entry.output).map(named);
    if asyncs.len() > clear.iter().count() + preset.iter().count() {
        bail!("{}: more than one clear or preset pin", subckt.name);
    }

    let next_state = match order.kind {
        CellKind::FlipFlop | CellKind::Latch => next.function.expression(),
        CellKind::ClockGate => {
            if !asyncs.is_empty() {
                bail!(
                    "{}: a clock gate with a clear or preset is not read",
                    subckt.name
                );
            }
            if clocking.data.len() != 1 {
                bail!(
                    "{}: a clock gate with {} enable pins is not read",
                    subckt.name,
                    clocking.data.len()
                );
            }
            clocking.data[0].clone()
        }
    };
    Ok(Sequential {
        kind: order.kind,
        clock: clocking.clock.clone(),
        open_level: order.open_level,
        next_state,
        clear,
        preset,
        output: output.to_string(),
    })
}

fn assign_functions(pins: &mut [Pin], clock: &str, asyncs: &[Async]) {
    for pin in pins.iter_mut().filter(|pin| pin.role == PinRole::Input) {
        pin.function = Some(if pin.name == clock {
            InputFunction::Clock
        } else if let Some(entry) = asyncs.iter().find(|entry| entry.pin == pin.name) {
            if entry.output {
                InputFunction::Preset
            } else {
                InputFunction::Clear
            }
        } else {
            InputFunction::Data
        });
    }
}

// ---------------------------------------------------------------------------
// Arcs and their vectors
// ---------------------------------------------------------------------------

struct Arcs<'a, 'g> {
    machine: &'a Machine<'g>,
    sequential: &'a Sequential,
    clocking: &'a Clocking,
    next: &'a NextState,
    asyncs: &'a [Async],
}

fn edge_to(level: bool) -> Edge {
    if level {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

impl Arcs<'_, '_> {
    fn clock(&self) -> &str {
        &self.sequential.clock
    }

    fn output(&self) -> &str {
        &self.sequential.output
    }

    fn open_level(&self) -> bool {
        self.sequential.open_level
    }

    fn data(&self) -> &[String] {
        &self.clocking.data
    }

    fn data_rows(&self) -> usize {
        self.clocking.rows()
    }

    /// Value that data row `row` captures over the stored value `state`.
    fn captured(&self, row: usize, state: bool) -> bool {
        self.next.table[&(row, state)]
    }

    fn levels(&self, clock: bool, row: usize, extra: &[(&str, bool)]) -> PinLevels {
        let mut levels = self.clocking.levels(clock, row);
        for (name, level) in extra {
            levels.insert(name.to_string(), *level);
        }
        levels
    }

    /// Sequence that leaves `state` stored with the clock closed.
    fn store(&self, state: bool) -> Result<Vec<PinLevels>> {
        let row = *self
            .next
            .seeds
            .get(&state)
            .context("no data stores this value")?;
        Ok(self.clocking.store(self.open_level(), row))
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
        output_after: Option<bool>,
    ) -> Result<Vector> {
        let mut preamble = self.store(state)?;
        preamble.push(self.levels(!self.open_level(), row, &[]));
        Ok(Vector {
            preamble,
            start: self.levels(clock_level, row, &[]),
            related: self.clock().to_string(),
            related_edge,
            constrained,
            output: self.output().to_string(),
            output_edge: output_after.filter(|after| *after != state).map(edge_to),
            output_before: state,
        })
    }

    fn arc(
        &self,
        pin: &str,
        related: &str,
        timing_type: TimingType,
        sense: Option<Sense>,
        when: Option<String>,
        tables: Vec<(Edge, Vec<Vector>)>,
    ) -> Arc {
        Arc {
            pin: pin.to_string(),
            related_pin: related.to_string(),
            timing_type,
            sense,
            when,
            tables,
        }
    }

    fn build(&self) -> Result<Vec<Arc>> {
        let mut arcs = match self.sequential.kind {
            CellKind::FlipFlop => self.flip_flop()?,
            CellKind::Latch => self.latch()?,
            CellKind::ClockGate => self.clock_gate(),
        };
        arcs.extend(self.asynchronous()?);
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

    // -----------------------------------------------------------------------
    // Flip-flops and latches
    // -----------------------------------------------------------------------

    /// Setup and hold vectors of data pin `bit` for a `constrained` edge
    /// against the closing edge. A setup pass stores the new data and a hold
    /// pass the old; where no stored state shows that as an output edge, the
    /// vectors whose pass keeps the output are used instead.
    fn setup_and_hold(&self, bit: usize, edge: Edge) -> Result<(Vec<Vector>, Vec<Vector>)> {
        let pin = &self.data()[bit];
        let old = !edge.to_level();
        let closing = self.sequential.closing_edge();
        let mut setup = (Vec::new(), Vec::new());
        let mut hold = (Vec::new(), Vec::new());
        for row in (0..self.data_rows()).filter(|&row| (row >> bit & 1 == 1) == old) {
            let changed = row ^ (1 << bit);
            for state in [false, true] {
                let (before, after) = (self.captured(row, state), self.captured(changed, state));
                if before == after {
                    continue;
                }
                let state = if self.sequential.kind.transparent() {
                    before
                } else {
                    state
                };
                let constrained = Some((pin.clone(), edge));
                let setup_vector = self.clocked(
                    state,
                    row,
                    self.open_level(),
                    closing,
                    constrained.clone(),
                    Some(after),
                )?;
                let hold_vector = self.clocked(
                    state,
                    row,
                    self.open_level(),
                    closing,
                    constrained,
                    Some(before),
                )?;
                for (vector, into) in [(setup_vector, &mut setup), (hold_vector, &mut hold)] {
                    let list = if vector.output_edge.is_some() {
                        &mut into.0
                    } else {
                        &mut into.1
                    };
                    if !list.contains(&vector) {
                        list.push(vector);
                    }
                }
            }
        }
        let pick =
            |(edged, kept): (Vec<Vector>, Vec<Vector>)| if edged.is_empty() { kept } else { edged };
        Ok((pick(setup), pick(hold)))
    }

    fn constraints(&self, setup_type: TimingType, hold_type: TimingType) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        for (bit, pin) in self.data().iter().enumerate() {
            let when = self.when(&self.next.function.difference(bit));
            let mut setup = Vec::new();
            let mut hold = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                let (setup_vectors, hold_vectors) = self.setup_and_hold(bit, edge)?;
                setup.push((edge, setup_vectors));
                hold.push((edge, hold_vectors));
            }
            arcs.push(self.arc(pin, self.clock(), setup_type, None, when.clone(), setup));
            arcs.push(self.arc(pin, self.clock(), hold_type, None, when, hold));
        }
        Ok(arcs)
    }

    /// The clock-to-output arc: from each stored value, data that changes
    /// the output, the clock at `start_level` and then its `related_edge`.
    fn clock_to_output(&self, start_level: bool, related_edge: Edge) -> Result<Arc> {
        let mut tables = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            let before = !edge.to_level();
            let mut vectors = Vec::new();
            for row in
                (0..self.data_rows()).filter(|&row| self.captured(row, before) == edge.to_level())
            {
                vectors.push(self.clocked(
                    before,
                    row,
                    start_level,
                    related_edge,
                    None,
                    Some(edge.to_level()),
                )?);
            }
            tables.push((edge, vectors));
        }
        let kind = if related_edge == Edge::Rise {
            TimingType::RisingEdge
        } else {
            TimingType::FallingEdge
        };
        Ok(self.arc(
            self.output(),
            self.clock(),
            kind,
            Some(Sense::NonUnate),
            None,
            tables,
        ))
    }

    /// Setup and hold of every data pin against the closing edge.
    fn checks_on_closing_edge(&self) -> Result<Vec<Arc>> {
        if self.sequential.closing_edge() == Edge::Rise {
            self.constraints(TimingType::SetupRising, TimingType::HoldRising)
        } else {
            self.constraints(TimingType::SetupFalling, TimingType::HoldFalling)
        }
    }

    /// Clock pulses that start at the level before `first` and capture
    /// new data from either stored value.
    fn capturing_pulses(&self, first: Edge) -> Result<Vec<Vector>> {
        let start_level = !first.to_level();
        let mut vectors = Vec::new();
        for state in [false, true] {
            for row in (0..self.data_rows()).filter(|&row| self.captured(row, state) != state) {
                vectors.push(self.clocked(state, row, start_level, first, None, Some(!state))?);
            }
        }
        Ok(vectors)
    }

    fn flip_flop(&self) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        arcs.push(self.clock_to_output(self.open_level(), self.sequential.closing_edge())?);
        arcs.extend(self.checks_on_closing_edge()?);

        // Clock pulse widths: a pulse of either level must capture
        let mut tables = Vec::new();
        for first in [Edge::Rise, Edge::Fall] {
            tables.push((first, self.capturing_pulses(first)?));
        }
        arcs.push(self.arc(
            self.clock(),
            self.clock(),
            TimingType::MinPulseWidth,
            None,
            None,
            tables,
        ));
        Ok(arcs)
    }

    fn latch(&self) -> Result<Vec<Arc>> {
        let open = self.open_level();
        let mut arcs = Vec::new();
        for (bit, pin) in self.data().iter().enumerate() {
            arcs.push(self.data_to_output(bit, pin));
        }

        // Enable to output on the opening edge, then the closing-edge checks
        arcs.push(self.clock_to_output(!open, edge_to(open))?);
        arcs.extend(self.checks_on_closing_edge()?);

        // Pulse width of the open level
        arcs.push(self.arc(
            self.clock(),
            self.clock(),
            TimingType::MinPulseWidth,
            None,
            None,
            vec![(edge_to(open), self.capturing_pulses(edge_to(open))?)],
        ));
        Ok(arcs)
    }

    /// Data to output while the latch is transparent.
    fn data_to_output(&self, bit: usize, pin: &str) -> Arc {
        let open = self.open_level();
        let mut rising = true;
        let mut falling = true;
        let mut vectors = Vec::new();
        for edge in [Edge::Rise, Edge::Fall] {
            for row in (0..self.data_rows()).filter(|&row| (row >> bit & 1 == 1) != edge.to_level())
            {
                let changed = row ^ (1 << bit);
                let (before, after) = (self.captured(row, false), self.captured(changed, false));
                if before == after {
                    continue;
                }
                rising &= after == edge.to_level();
                falling &= after != edge.to_level();
                vectors.push(Vector {
                    preamble: vec![self.levels(open, row, &[])],
                    start: self.levels(open, row, &[]),
                    related: pin.to_string(),
                    related_edge: edge,
                    constrained: None,
                    output: self.output().to_string(),
                    output_edge: Some(edge_to(after)),
                    output_before: before,
                });
            }
        }
        let sense = match (rising, falling) {
            (true, false) => Sense::PositiveUnate,
            (false, true) => Sense::NegativeUnate,
            _ => Sense::NonUnate,
        };

        // Tables are keyed by the output edge
        let mut by_output: Vec<(Edge, Vec<Vector>)> =
            vec![(Edge::Rise, Vec::new()), (Edge::Fall, Vec::new())];
        for vector in vectors {
            let index = if vector.output_edge == Some(Edge::Rise) {
                0
            } else {
                1
            };
            by_output[index].1.push(vector);
        }
        self.arc(
            self.output(),
            pin,
            TimingType::Combinational,
            Some(sense),
            None,
            by_output,
        )
    }

    // -----------------------------------------------------------------------
    // Clock gates
    // -----------------------------------------------------------------------

    fn clock_gate(&self) -> Vec<Arc> {
        let mut arcs = vec![self.gated_clock()];
        arcs.extend(self.enable_checks());
        arcs.push(self.gate_pulses());
        arcs
    }

    /// Clock gate levels with the clock and the enable at the given levels.
    fn at(&self, clock: bool, enable: bool) -> PinLevels {
        self.levels(clock, enable as usize, &[])
    }

    /// A clock gate vector: the clock makes `related_edge`, and the enable
    /// makes the `constrained` edge, if any.
    fn gate_vector(
        &self,
        preamble: Vec<PinLevels>,
        start: PinLevels,
        related_edge: Edge,
        constrained: Option<Edge>,
        output_edge: Option<Edge>,
        output_before: bool,
    ) -> Vector {
        Vector {
            preamble,
            start,
            related: self.clock().to_string(),
            related_edge,
            constrained: constrained.map(|edge| (self.data()[0].clone(), edge)),
            output: self.output().to_string(),
            output_edge,
            output_before,
        }
    }

    /// Clock to gated clock, with the enable latched high.
    fn gated_clock(&self) -> Arc {
        let rise = self.gate_vector(
            vec![self.at(false, true)],
            self.at(false, true),
            Edge::Rise,
            None,
            Some(Edge::Rise),
            false,
        );
        let fall: Vec<Vector> = [false, true]
            .iter()
            .map(|&level| {
                self.gate_vector(
                    vec![self.at(false, true), self.at(true, true)],
                    self.at(true, level),
                    Edge::Fall,
                    None,
                    Some(Edge::Fall),
                    true,
                )
            })
            .collect();
        self.arc(
            self.output(),
            self.clock(),
            TimingType::Combinational,
            Some(Sense::PositiveUnate),
            None,
            vec![(Edge::Rise, vec![rise]), (Edge::Fall, fall)],
        )
    }

    /// Enable setup and hold on the rising clock.
    fn enable_checks(&self) -> Vec<Arc> {
        let enable = &self.data()[0];
        let from_low = |output_edge: Option<Edge>| {
            self.gate_vector(
                vec![self.at(false, false)],
                self.at(false, false),
                Edge::Rise,
                Some(Edge::Rise),
                output_edge,
                false,
            )
        };
        let from_high = |output_edge: Option<Edge>| {
            self.gate_vector(
                vec![self.at(false, true)],
                self.at(false, true),
                Edge::Rise,
                Some(Edge::Fall),
                output_edge,
                false,
            )
        };
        let enabling = from_low(Some(Edge::Rise));
        let disabling = from_high(None);
        let late_rise = from_low(None);
        let late_fall = from_high(Some(Edge::Rise));
        vec![
            self.arc(
                enable,
                self.clock(),
                TimingType::SetupRising,
                None,
                None,
                vec![(Edge::Rise, vec![enabling]), (Edge::Fall, vec![disabling])],
            ),
            self.arc(
                enable,
                self.clock(),
                TimingType::HoldRising,
                None,
                None,
                vec![(Edge::Rise, vec![late_rise]), (Edge::Fall, vec![late_fall])],
            ),
        ]
    }

    /// Clock pulse widths with the enable latched high.
    fn gate_pulses(&self) -> Arc {
        let high = self.gate_vector(
            vec![self.at(false, true)],
            self.at(false, true),
            Edge::Rise,
            None,
            Some(Edge::Rise),
            false,
        );
        let low = self.gate_vector(
            vec![self.at(false, true), self.at(true, true)],
            self.at(true, true),
            Edge::Fall,
            None,
            Some(Edge::Fall),
            true,
        );
        // A low pulse must also be long enough for the latch to take a new
        // enable, which shows on the gated clock at the closing edge
        let taking = self.gate_vector(
            vec![self.at(false, false), self.at(true, false)],
            self.at(true, true),
            Edge::Fall,
            None,
            Some(Edge::Rise),
            false,
        );
        self.arc(
            self.clock(),
            self.clock(),
            TimingType::MinPulseWidth,
            None,
            None,
            vec![(Edge::Rise, vec![high]), (Edge::Fall, vec![low, taking])],
        )
    }

    // -----------------------------------------------------------------------
    // Clear and preset
    // -----------------------------------------------------------------------

    /// Clear and preset arcs, with recovery, removal and the active pulse.
    fn asynchronous(&self) -> Result<Vec<Arc>> {
        let (recovery, removal) = if self.sequential.closing_edge() == Edge::Rise {
            (TimingType::RecoveryRising, TimingType::RemovalRising)
        } else {
            (TimingType::RecoveryFalling, TimingType::RemovalFalling)
        };
        let mut arcs = Vec::new();
        for entry in self.asyncs {
            let edge = edge_to(entry.output);
            let assert_edge = edge_to(entry.active);
            let release = edge_to(!entry.active);
            let asserts = self.asserts(entry)?;
            let kind = if entry.output {
                TimingType::Preset
            } else {
                TimingType::Clear
            };
            let sense = if entry.active == entry.output {
                Sense::PositiveUnate
            } else {
                Sense::NegativeUnate
            };
            arcs.push(self.arc(
                self.output(),
                &entry.pin,
                kind,
                Some(sense),
                None,
                vec![(edge, asserts.clone())],
            ));

            let releases = self.releases(entry)?;
            let kept = releases
                .iter()
                .map(|vector| Vector {
                    output_edge: None,
                    ..vector.clone()
                })
                .collect();
            let pin = entry.pin.as_str();
            arcs.push(self.arc(
                pin,
                self.clock(),
                recovery,
                None,
                None,
                vec![(release, releases)],
            ));
            arcs.push(self.arc(
                pin,
                self.clock(),
                removal,
                None,
                None,
                vec![(release, kept)],
            ));
            arcs.push(self.arc(
                pin,
                pin,
                TimingType::MinPulseWidth,
                None,
                None,
                vec![(assert_edge, asserts)],
            ));
        }
        Ok(arcs)
    }

    /// The pin asserted from the other value stored, at either clock level
    /// and every data row.
    fn asserts(&self, entry: &Async) -> Result<Vec<Vector>> {
        let mut vectors = Vec::new();
        for clock_level in [false, true] {
            for row in 0..self.data_rows() {
                vectors.push(Vector {
                    preamble: self.store(!entry.output)?,
                    start: self.levels(clock_level, row, &[]),
                    related: entry.pin.clone(),
                    related_edge: edge_to(entry.active),
                    constrained: None,
                    output: self.output().to_string(),
                    output_edge: Some(edge_to(entry.output)),
                    output_before: !entry.output,
                });
            }
        }
        Ok(vectors)
    }

    /// The pin released before a capture that changes the forced value.
    ///
    /// Three histories of a floating node inside the master: the operating
    /// point, where it keeps its leakage level; a clock pulse under the
    /// forced state, which charges it; and the other value stored, then the
    /// pin asserted in the start vector, whose edge kicks it below ground.
    /// In dfrtp_4 the last needs the longest removal.
    fn releases(&self, entry: &Async) -> Result<Vec<Vector>> {
        let open = self.open_level();
        let asserted = [(entry.pin.as_str(), entry.active)];
        let mut vectors = Vec::new();
        for row in
            (0..self.data_rows()).filter(|&row| self.captured(row, entry.output) != entry.output)
        {
            let mut stored = self.store(!entry.output)?;
            stored.push(self.levels(open, row, &[]));
            for preamble in [Vec::new(), vec![self.levels(!open, row, &asserted)], stored] {
                vectors.push(Vector {
                    preamble,
                    start: self.levels(open, row, &asserted),
                    related: self.clock().to_string(),
                    related_edge: self.sequential.closing_edge(),
                    constrained: Some((entry.pin.clone(), edge_to(!entry.active))),
                    output: self.output().to_string(),
                    output_edge: Some(edge_to(!entry.output)),
                    output_before: entry.output,
                });
            }
        }
        Ok(vectors)
    }

    // -----------------------------------------------------------------------
    // Proof at switch level
    // -----------------------------------------------------------------------

    /// Replays a vector at switch level: the preamble must give the stated
    /// output, and the event the stated answer.
    ///
    /// A constraint vector is also replayed with its two edges swapped, which
    /// must give another output, so that it really sensitises the check.
    fn check(&self, arc: &Arc, vector: &Vector) -> Result<()> {
        let label = format!(
            "{} to {} {}",
            arc.related_pin,
            arc.pin,
            arc.timing_type.liberty()
        );
        let Events { passing, failing } = events(arc, vector);

        // A clock gate's output follows the clock back at the end of a pulse
        let pulse_returns = self.sequential.kind.returns_with_clock()
            && arc.timing_type == TimingType::MinPulseWidth;
        let expected = Value::from_bool(match vector.output_edge {
            Some(edge) if pulse_returns && edge == vector.related_edge => vector.output_before,
            Some(edge) => edge.to_level(),
            None => vector.output_before,
        });
        let seen = self.replay(&label, vector, &passing)?;
        if seen != expected {
            bail!(
                "{}: the event leaves {} at {:?}, not {:?}",
                label,
                vector.output,
                seen,
                expected
            );
        }
        if let Some(failing) = failing {
            if self.replay(&label, vector, &failing)? == expected {
                bail!(
                    "{}: {} ends the same with the edges in either order, so the vector does not sensitise the check",
                    label,
                    vector.output
                );
            }
        }
        Ok(())
    }

    /// Output after the preamble, the start and then each of `events`.
    fn replay(&self, label: &str, vector: &Vector, events: &[(String, bool)]) -> Result<Value> {
        let mut switch = Switch::new(self.machine.graph, self.machine.levels);
        for levels in vector.preamble.iter().chain([&vector.start]) {
            if !switch.apply(levels) {
                bail!(
                    "{}: the cell does not settle at switch level in the preamble",
                    label
                );
            }
        }
        if switch.get(&vector.output).known() != Some(vector.output_before) {
            bail!(
                "{}: the preamble leaves {} at {:?}, not {}",
                label,
                vector.output,
                switch.get(&vector.output),
                vector.output_before as u8
            );
        }
        for (pin, level) in events {
            if !switch.apply(&BTreeMap::from([(pin.clone(), *level)])) {
                bail!(
                    "{}: the cell does not settle at switch level after {} goes to {}",
                    label,
                    pin,
                    *level as u8
                );
            }
        }
        Ok(switch.get(&vector.output))
    }

    /// The `when` of a data pin's constraint: where the pin changes the next
    /// state, over the other data pins, with the state left out.
    fn when(&self, difference: &TruthTable) -> Option<String> {
        let data_vars: Vec<String> = difference
            .vars
            .iter()
            .filter(|name| *name != STATE)
            .cloned()
            .collect();
        let state_bit = difference.vars.iter().position(|name| name == STATE);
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

/// Pin events of a vector in the order that passes, and for a constraint
/// also in the swapped order, which must fail.
struct Events {
    passing: Vec<(String, bool)>,
    failing: Option<Vec<(String, bool)>>,
}

fn events(arc: &Arc, vector: &Vector) -> Events {
    let related = (vector.related.clone(), vector.related_edge.to_level());
    match &vector.constrained {
        Some((pin, edge)) => {
            let constrained = (pin.clone(), edge.to_level());
            let (first, second) = if arc.timing_type.constrained_leads() {
                (constrained, related)
            } else {
                (related, constrained)
            };
            Events {
                passing: vec![first.clone(), second.clone()],
                failing: Some(vec![second, first]),
            }
        }
        None if arc.timing_type == TimingType::MinPulseWidth => Events {
            passing: vec![
                related.clone(),
                (vector.related.clone(), !vector.related_edge.to_level()),
            ],
            failing: None,
        },
        None => Events {
            passing: vec![related],
            failing: None,
        },
    }
}

/// Graph, levels and recognition of one cell.
pub fn read_cell(
    subckt: &Subckt,
    supply: &[String],
    ground: &[String],
    wells: &BTreeMap<String, String>,
) -> Result<(Graph, ComponentLevels, Cell)> {
    let graph = Graph::build(subckt, supply, ground)?;
    let found = levels::analyse(&graph);
    let cell = recognise(subckt, &graph, &found, wells)?;
    Ok((graph, found, cell))
}
