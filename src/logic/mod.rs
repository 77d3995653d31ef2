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

#[derive(Clone, Debug)]
struct Async {
    pin: String,
    active: bool,
    /// Output value that the asserted pin forces.
    output: bool,
}

/// What the loops make of the cell.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
enum Kind {
    FlipFlop,
    Latch,
    ClockGate,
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
    let loops = machine.probes.len();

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
    let mut async_pins: Vec<String> = asyncs.iter().map(|entry| entry.0.clone()).collect();
    async_pins.dedup();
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
    let inactive: PinLevels = async_pins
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
                    open_level.insert(index, (pin.clone(), holds_low));
                }
            }
        }
    }
    let mut clocks: Vec<String> = open_level.values().map(|(name, _)| name.clone()).collect();
    clocks.sort();
    clocks.dedup();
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
    let data_rows = 1usize << data.len();
    let data_vector = |row: usize| -> PinLevels {
        data.iter()
            .enumerate()
            .map(|(bit, name)| (name.clone(), row >> bit & 1 == 1))
            .collect()
    };
    let with = |clock_level: bool, row: usize| -> PinLevels {
        let mut levels = inactive.clone();
        levels.insert(clock.clone(), clock_level);
        levels.extend(data_vector(row));
        levels
    };
    let output = outputs[0].clone();
    let read = |switch: &Switch, name: &str| -> Result<bool> {
        switch
            .get(name)
            .known()
            .with_context(|| format!("{}: output {} is X at switch level", subckt.name, name))
    };

    // Which loop opens first; the one that captures is the master
    let (kind, open_master) = match loops {
        2 => {
            let follows_always = |index: usize, other: usize| {
                (0..data_rows)
                    .all(|row| machine.follows(index, other, &with(open_level[&index].1, row)))
            };
            let master = match (follows_always(0, 1), follows_always(1, 0)) {
                (false, true) => 0,
                (true, false) => 1,
                _ => bail!("{}: the two loops are not in series", subckt.name),
            };
            let slave = 1 - master;
            if open_level[&slave].1 == open_level[&master].1 {
                bail!("{}: both loops open at the same clock level, which is no edge-triggered flip-flop", subckt.name);
            }
            (Kind::FlipFlop, open_level[&master].1)
        }
        1 => {
            // A clock gate's output is low while its latch is open and
            // follows the latch while it is closed
            let open = open_level[&0].1;
            let mut gated = true;
            for row in 0..data_rows {
                let transparent = machine.run(&[&with(open, row)]);
                let closed = machine.run(&[&with(open, row), &with(!open, row)]);
                gated &= transparent.get(&output) == Value::Zero
                    && closed.get(&output).known().is_some();
            }
            let kind = if gated && outputs.len() == 1 && !open {
                Kind::ClockGate
            } else {
                Kind::Latch
            };
            (kind, open)
        }
        count => bail!(
            "{}: {} storage loops, which no rule reads",
            subckt.name,
            count
        ),
    };
    let closed = !open_master;

    // Data that stores each value whatever was stored
    let capture = |seed: usize, row: usize| -> Vec<PinLevels> {
        vec![
            with(closed, seed),
            with(open_master, seed),
            with(closed, seed),
            with(open_master, row),
            with(closed, row),
        ]
    };
    let mut seeds: BTreeMap<bool, usize> = BTreeMap::new();
    for seed in 0..data_rows {
        let sequence = [
            with(closed, seed),
            with(open_master, seed),
            with(closed, seed),
        ];
        if let Some(value) = machine
            .run(&sequence.iter().collect::<Vec<_>>())
            .get(&output)
            .known()
        {
            seeds.entry(value).or_insert(seed);
        }
    }
    if seeds.len() != 2 && kind != Kind::ClockGate {
        bail!(
            "{}: some stored values cannot be reached by capturing data",
            subckt.name
        );
    }

    // Next state by IQ, the first output's value before the capture
    let mut next: BTreeMap<(usize, bool), bool> = BTreeMap::new();
    if kind != Kind::ClockGate {
        for row in 0..data_rows {
            for state in [false, true] {
                let sequence = capture(seeds[&state], row);
                let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
                next.insert((row, state), read(&switch, &output)?);
            }
        }
    }
    let uses_state = (0..data_rows).any(|row| next.get(&(row, false)) != next.get(&(row, true)));
    let mut vars = data.clone();
    if uses_state {
        vars.push("IQ".into());
    }
    let next_state = TruthTable::from_fn(vars.clone(), |bits| {
        let row = (0..data.len()).fold(0usize, |row, bit| row | (bits[bit] as usize) << bit);
        *next
            .get(&(row, uses_state && bits[data.len()]))
            .unwrap_or(&false)
    });

    // Output functions, relative to the first output
    let mut functions = BTreeMap::new();
    if kind == Kind::ClockGate {
        functions.insert(output.clone(), format!("{} & M0", clock));
    } else {
        for name in &outputs {
            let mut same = true;
            let mut opposite = true;
            for state in [false, true] {
                for row in 0..data_rows {
                    let sequence = capture(seeds[&state], row);
                    let switch = machine.run(&sequence.iter().collect::<Vec<_>>());
                    let (first, this) = (read(&switch, &output)?, read(&switch, name)?);
                    same &= first == this;
                    opposite &= first != this;
                }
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
    }

    // Forced output of each asynchronous pin
    let mut forcing: Vec<Async> = Vec::new();
    for name in &async_pins {
        let active = !inactive[name];
        let mut levels = with(closed, 0);
        levels.insert(name.clone(), active);
        let value = read(&machine.run(&[&levels]), &output)?;
        forcing.push(Async {
            pin: name.clone(),
            active,
            output: value,
        });
    }
    let named = |entry: &Async| {
        if entry.active {
            entry.pin.clone()
        } else {
            format!("!{}", entry.pin)
        }
    };
    let clear = forcing.iter().find(|entry| !entry.output).map(named);
    let preset = forcing.iter().find(|entry| entry.output).map(named);
    if forcing.len() > clear.iter().count() + preset.iter().count() {
        bail!("{}: more than one clear or preset pin", subckt.name);
    }
    if kind == Kind::ClockGate && !forcing.is_empty() {
        bail!(
            "{}: a clock gate with a clear or preset is not read",
            subckt.name
        );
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

    let level_name = |level: bool| {
        if level {
            clock.clone()
        } else {
            format!("!{}", clock)
        }
    };
    let sequential = match kind {
        Kind::FlipFlop => Sequential::Ff {
            clocked_on: level_name(closed),
            next_state: next_state.expression(),
            clear,
            preset,
        },
        Kind::Latch => Sequential::Latch {
            enable: level_name(open_master),
            data_in: next_state.expression(),
            clear,
            preset,
        },
        Kind::ClockGate => {
            if data.len() != 1 {
                bail!(
                    "{}: a clock gate with {} enable pins is not read",
                    subckt.name,
                    data.len()
                );
            }
            Sequential::ClockGate {
                clock: clock.clone(),
                enable: data[0].clone(),
                output: output.clone(),
            }
        }
    };

    let arcs = Arcs {
        machine: &machine,
        kind,
        clock: &clock,
        open_master,
        data: &data,
        inactive: &inactive,
        next: &next,
        next_state: &next_state,
        seeds: &seeds,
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
    kind: Kind,
    clock: &'a str,
    open_master: bool,
    data: &'a [String],
    inactive: &'a PinLevels,
    next: &'a BTreeMap<(usize, bool), bool>,
    next_state: &'a TruthTable,
    seeds: &'a BTreeMap<bool, usize>,
    output: &'a str,
    forcing: &'a [Async],
}

fn edge_to(level: bool) -> Edge {
    if level {
        Edge::Rise
    } else {
        Edge::Fall
    }
}

impl Arcs<'_, '_> {
    fn levels(&self, clock: bool, row: usize, extra: &[(&str, bool)]) -> PinLevels {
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

    /// Edge of the clock that closes the master: the capture edge of a
    /// flip-flop, the closing edge of a latch.
    fn closing_edge(&self) -> Edge {
        edge_to(!self.open_master)
    }

    /// Sequence that leaves `state` stored with the clock closed.
    fn store(&self, state: bool) -> Result<Vec<PinLevels>> {
        let row = *self
            .seeds
            .get(&state)
            .context("no data stores this value")?;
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
        output_after: Option<bool>,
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
            output_edge: output_after.filter(|after| *after != state).map(edge_to),
            output_before: state,
        })
    }

    fn data_rows(&self) -> usize {
        1usize << self.data.len()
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
        let mut arcs = match self.kind {
            Kind::FlipFlop => self.flip_flop()?,
            Kind::Latch => self.latch()?,
            Kind::ClockGate => self.clock_gate(),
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

    /// Setup and hold vectors of data pin `bit` for a `constrained` edge
    /// against the closing edge. A setup pass stores the new data and a hold
    /// pass the old; where no stored state shows that as an output edge, the
    /// vectors whose pass keeps the output are used instead.
    fn setup_and_hold(&self, bit: usize, edge: Edge) -> Result<(Vec<Vector>, Vec<Vector>)> {
        let pin = &self.data[bit];
        let old = !edge.to_level();
        let mut setup = (Vec::new(), Vec::new());
        let mut hold = (Vec::new(), Vec::new());
        for row in (0..self.data_rows()).filter(|&row| (row >> bit & 1 == 1) == old) {
            let changed = row ^ (1 << bit);
            for state in [false, true] {
                let (before, after) = (self.next[&(row, state)], self.next[&(changed, state)]);
                if before == after {
                    continue;
                }
                let state = if self.kind == Kind::Latch {
                    before
                } else {
                    state
                };
                let constrained = Some((pin.clone(), edge));
                let setup_vector = self.clocked(
                    state,
                    row,
                    self.open_master,
                    self.closing_edge(),
                    constrained.clone(),
                    Some(after),
                )?;
                let hold_vector = self.clocked(
                    state,
                    row,
                    self.open_master,
                    self.closing_edge(),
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
        for (bit, pin) in self.data.iter().enumerate() {
            let when = self.when(&self.next_state.difference(bit));
            let mut setup = Vec::new();
            let mut hold = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                let (setup_vectors, hold_vectors) = self.setup_and_hold(bit, edge)?;
                setup.push((edge, setup_vectors));
                hold.push((edge, hold_vectors));
            }
            arcs.push(self.arc(pin, self.clock, setup_type, None, when.clone(), setup));
            arcs.push(self.arc(pin, self.clock, hold_type, None, when, hold));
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
                (0..self.data_rows()).filter(|&row| self.next[&(row, before)] == edge.to_level())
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
            self.output,
            self.clock,
            kind,
            Some(Sense::NonUnate),
            None,
            tables,
        ))
    }

    /// Setup and hold of every data pin against the closing edge.
    fn checks_on_closing_edge(&self) -> Result<Vec<Arc>> {
        if self.closing_edge() == Edge::Rise {
            self.constraints(TimingType::SetupRising, TimingType::HoldRising)
        } else {
            self.constraints(TimingType::SetupFalling, TimingType::HoldFalling)
        }
    }

    fn flip_flop(&self) -> Result<Vec<Arc>> {
        let capture = self.closing_edge();
        let mut arcs = Vec::new();

        arcs.push(self.clock_to_output(self.open_master, capture)?);
        arcs.extend(self.checks_on_closing_edge()?);

        // Clock pulse widths: a pulse of either level must capture
        let mut tables = Vec::new();
        for first in [Edge::Rise, Edge::Fall] {
            let start_level = !first.to_level();
            let mut vectors = Vec::new();
            for state in [false, true] {
                for row in (0..self.data_rows()).filter(|&row| self.next[&(row, state)] != state) {
                    vectors.push(self.clocked(
                        state,
                        row,
                        start_level,
                        first,
                        None,
                        Some(!state),
                    )?);
                }
            }
            tables.push((first, vectors));
        }
        arcs.push(self.arc(
            self.clock,
            self.clock,
            TimingType::MinPulseWidth,
            None,
            None,
            tables,
        ));
        Ok(arcs)
    }

    fn latch(&self) -> Result<Vec<Arc>> {
        let open = self.open_master;
        let mut arcs = Vec::new();

        // Data to output while transparent
        for (bit, pin) in self.data.iter().enumerate() {
            let mut rising = true;
            let mut falling = true;
            let mut tables = Vec::new();
            for edge in [Edge::Rise, Edge::Fall] {
                let mut vectors = Vec::new();
                for row in
                    (0..self.data_rows()).filter(|&row| (row >> bit & 1 == 1) != edge.to_level())
                {
                    let changed = row ^ (1 << bit);
                    let (before, after) = (self.next[&(row, false)], self.next[&(changed, false)]);
                    if before == after {
                        continue;
                    }
                    rising &= after == edge.to_level();
                    falling &= after != edge.to_level();
                    vectors.push(Vector {
                        preamble: vec![self.levels(open, row, &[])],
                        start: self.levels(open, row, &[]),
                        related: pin.clone(),
                        related_edge: edge,
                        constrained: None,
                        output: self.output.to_string(),
                        output_edge: Some(edge_to(after)),
                        output_before: before,
                    });
                }
                tables.push(vectors);
            }
            let sense = match (rising, falling) {
                (true, false) => Sense::PositiveUnate,
                (false, true) => Sense::NegativeUnate,
                _ => Sense::NonUnate,
            };

            // Tables are keyed by the output edge
            let mut by_output: Vec<(Edge, Vec<Vector>)> =
                vec![(Edge::Rise, Vec::new()), (Edge::Fall, Vec::new())];
            for vector in tables.into_iter().flatten() {
                let index = if vector.output_edge == Some(Edge::Rise) {
                    0
                } else {
                    1
                };
                by_output[index].1.push(vector);
            }
            arcs.push(self.arc(
                self.output,
                pin,
                TimingType::Combinational,
                Some(sense),
                None,
                by_output,
            ));
        }

        // Enable to output on the opening edge, then the closing-edge checks
        arcs.push(self.clock_to_output(!open, edge_to(open))?);
        arcs.extend(self.checks_on_closing_edge()?);

        // Pulse width of the open level
        let mut vectors = Vec::new();
        for state in [false, true] {
            for row in (0..self.data_rows()).filter(|&row| self.next[&(row, state)] != state) {
                vectors.push(self.clocked(state, row, !open, edge_to(open), None, Some(!state))?);
            }
        }
        arcs.push(self.arc(
            self.clock,
            self.clock,
            TimingType::MinPulseWidth,
            None,
            None,
            vec![(edge_to(open), vectors)],
        ));
        Ok(arcs)
    }

    fn clock_gate(&self) -> Vec<Arc> {
        let enable = &self.data[0];
        let (clock, output) = (self.clock.to_string(), self.output.to_string());
        let at = |clock: bool, enable_level: bool| self.levels(clock, enable_level as usize, &[]);
        let vector = |preamble: Vec<PinLevels>,
                      start: PinLevels,
                      related_edge: Edge,
                      constrained: Option<Edge>,
                      output_edge: Option<Edge>,
                      output_before: bool| Vector {
            preamble,
            start,
            related: clock.clone(),
            related_edge,
            constrained: constrained.map(|edge| (enable.clone(), edge)),
            output: output.clone(),
            output_edge,
            output_before,
        };
        let mut arcs = Vec::new();

        // Clock to gated clock, with the enable latched high
        let rise = vector(
            vec![at(false, true)],
            at(false, true),
            Edge::Rise,
            None,
            Some(Edge::Rise),
            false,
        );
        let fall: Vec<Vector> = [false, true]
            .iter()
            .map(|&level| {
                vector(
                    vec![at(false, true), at(true, true)],
                    at(true, level),
                    Edge::Fall,
                    None,
                    Some(Edge::Fall),
                    true,
                )
            })
            .collect();
        arcs.push(self.arc(
            &output,
            &clock,
            TimingType::Combinational,
            Some(Sense::PositiveUnate),
            None,
            vec![(Edge::Rise, vec![rise]), (Edge::Fall, fall)],
        ));

        // Enable setup and hold on the rising clock
        let enabling = vector(
            vec![at(false, false)],
            at(false, false),
            Edge::Rise,
            Some(Edge::Rise),
            Some(Edge::Rise),
            false,
        );
        let disabling = vector(
            vec![at(false, true)],
            at(false, true),
            Edge::Rise,
            Some(Edge::Fall),
            None,
            false,
        );
        arcs.push(self.arc(
            enable,
            &clock,
            TimingType::SetupRising,
            None,
            None,
            vec![(Edge::Rise, vec![enabling]), (Edge::Fall, vec![disabling])],
        ));
        let late_rise = vector(
            vec![at(false, false)],
            at(false, false),
            Edge::Rise,
            Some(Edge::Rise),
            None,
            false,
        );
        let late_fall = vector(
            vec![at(false, true)],
            at(false, true),
            Edge::Rise,
            Some(Edge::Fall),
            Some(Edge::Rise),
            false,
        );
        arcs.push(self.arc(
            enable,
            &clock,
            TimingType::HoldRising,
            None,
            None,
            vec![(Edge::Rise, vec![late_rise]), (Edge::Fall, vec![late_fall])],
        ));

        // Clock pulse widths with the enable latched high
        let high = vector(
            vec![at(false, true)],
            at(false, true),
            Edge::Rise,
            None,
            Some(Edge::Rise),
            false,
        );
        let low = vector(
            vec![at(false, true), at(true, true)],
            at(true, true),
            Edge::Fall,
            None,
            Some(Edge::Fall),
            true,
        );
        // A low pulse must also be long enough for the latch to take a new
        // enable, which shows on the gated clock at the closing edge
        let taking = vector(
            vec![at(false, false), at(true, false)],
            at(true, true),
            Edge::Fall,
            None,
            Some(Edge::Rise),
            false,
        );
        arcs.push(self.arc(
            &clock,
            &clock,
            TimingType::MinPulseWidth,
            None,
            None,
            vec![(Edge::Rise, vec![high]), (Edge::Fall, vec![low, taking])],
        ));
        arcs
    }

    /// Clear and preset arcs, with recovery, removal and the active pulse.
    fn asynchronous(&self) -> Result<Vec<Arc>> {
        let mut arcs = Vec::new();
        let capture = self.closing_edge();
        let rising = capture == Edge::Rise;
        for entry in self.forcing {
            let edge = edge_to(entry.output);
            let assert_edge = edge_to(entry.active);
            let release = edge_to(!entry.active);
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
                        output_edge: Some(edge),
                        output_before: !entry.output,
                    });
                }
            }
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
                self.output,
                &entry.pin,
                kind,
                Some(sense),
                None,
                vec![(edge, vectors.clone())],
            ));

            // Two histories: from the operating point, where a floating node
            // inside the master keeps its leakage level, and after a clock
            // pulse under the forced state, which charges it. In dfrtp_4 the
            // first needs the longer removal.
            let mut releases = Vec::new();
            for row in
                (0..self.data_rows()).filter(|&row| self.next[&(row, entry.output)] != entry.output)
            {
                let asserted = [(entry.pin.as_str(), entry.active)];
                for preamble in [
                    Vec::new(),
                    vec![self.levels(!self.open_master, row, &asserted)],
                ] {
                    releases.push(Vector {
                        preamble,
                        start: self.levels(self.open_master, row, &asserted),
                        related: self.clock.to_string(),
                        related_edge: capture,
                        constrained: Some((entry.pin.clone(), release)),
                        output: self.output.to_string(),
                        output_edge: Some(edge_to(!entry.output)),
                        output_before: entry.output,
                    });
                }
            }
            let (recovery, removal) = if rising {
                (TimingType::RecoveryRising, TimingType::RemovalRising)
            } else {
                (TimingType::RecoveryFalling, TimingType::RemovalFalling)
            };
            arcs.push(self.arc(
                &entry.pin,
                self.clock,
                recovery,
                None,
                None,
                vec![(release, releases.clone())],
            ));
            let kept = releases
                .into_iter()
                .map(|vector| Vector {
                    output_edge: None,
                    ..vector
                })
                .collect();
            arcs.push(self.arc(
                &entry.pin,
                self.clock,
                removal,
                None,
                None,
                vec![(release, kept)],
            ));
            arcs.push(self.arc(
                &entry.pin,
                &entry.pin,
                TimingType::MinPulseWidth,
                None,
                None,
                vec![(assert_edge, vectors)],
            ));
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
        let (passing, failing) = match &vector.constrained {
            Some((pin, edge)) => {
                let constrained = (pin.clone(), edge.to_level());
                let (first, second) = if arc.timing_type.constrained_leads() {
                    (constrained, related)
                } else {
                    (related, constrained)
                };
                (
                    vec![first.clone(), second.clone()],
                    Some(vec![second, first]),
                )
            }
            None if arc.timing_type == TimingType::MinPulseWidth => (
                vec![
                    related.clone(),
                    (vector.related.clone(), !vector.related_edge.to_level()),
                ],
                None,
            ),
            None => (vec![related], None),
        };

        // A clock gate's output follows the clock back at the end of a pulse
        let pulse_returns =
            self.kind == Kind::ClockGate && arc.timing_type == TimingType::MinPulseWidth;
        let expected = Value::from_bool(match vector.output_edge {
            Some(edge) if pulse_returns && edge == vector.related_edge => vector.output_before,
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
                bail!(
                    "{}: {} ends the same with the edges in either order, so the vector does not sensitise the check",
                    label(),
                    vector.output
                );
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
) -> Result<(Graph, ComponentLevels, Cell)> {
    let graph = Graph::build(subckt, supply, ground)?;
    let found = levels::analyse(&graph);
    let cell = recognise(subckt, &graph, &found, wells)?;
    Ok((graph, found, cell))
}
