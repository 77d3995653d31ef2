// ---------------------------------------------------------------------------
// logic.rs   switch-level evaluation, roles and timing arcs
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
        matches!(self, TimingType::Combinational | TimingType::RisingEdge | TimingType::FallingEdge | TimingType::Clear | TimingType::Preset)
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
    pub tables: Vec<(Edge, Vector)>,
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
