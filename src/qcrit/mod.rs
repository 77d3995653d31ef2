// ---------------------------------------------------------------------------
// qcrit/mod.rs   critical charge of every storage net
// ---------------------------------------------------------------------------

mod report;

use std::collections::BTreeMap;
use std::sync::Arc;

use anyhow::{bail, ensure, Context, Result};

use crate::deck::{self, Bench, Stimulus, PREAMBLE_STEP};
use crate::graph::levels::ComponentLevels;
use crate::graph::Graph;
use crate::logic::{self, Cell, Edge, InputFunction, Machine, PinLevels, PinRole};
use crate::measure::cutcap;
use crate::netlist::{self, DeviceKind, Subckt};
use crate::reduce::{geometry, Drive, Reduced, Reducer};
use crate::sim::{Job, Pool, Values};
use crate::spec::{Corner, Qcrit, Spec};
use crate::twins::Twins;

pub use report::{
    charge_text, check_against, compare, constants_line, error_edges, parse_report, pending_row,
    reduction_svg, report_text, summary, svg_name, twin_errors, twin_line, Committed,
};

pub const SEARCH: &str = include_str!("../../decks/qcrit.sp");
pub const CHECK: &str = include_str!("../../decks/qcrit_check.sp");
pub const LEVELS: &str = include_str!("../../decks/qcrit_levels.sp");

/// Flips are judged this long after the pulse starts.
pub const SAMPLE_DELAY: f64 = 5e-9;
/// The full-netlist check runs just below and just above the found charge.
pub const CHECK_BELOW: f64 = 0.95;
pub const CHECK_ABOVE: f64 = 1.05;
/// Largest relative error of the charge integrated from the source current.
pub const INJECTED_LIMIT: f64 = 0.01;
/// Net that the pulse source returns its current through, a port of the copy.
pub const RETURN: &str = "qcrit_return";

pub(crate) const FEMTO: f64 = 1e-15;
const SETTLE: f64 = 2e-9;
/// The pulse starts this long after the clock reaches the phase under
/// test. Nets that float in a held phase reach their leakage balance only
/// after microseconds: dlxtp_1's a_659_47# is at 1.17 V 2 ns after GATE
/// falls and at 1.39 V when settled, and a_560_47#'s charge at 1 rises 1.1%
/// between the two. Doubling the hold moves no charge of dfrtp_4 or
/// dlxtp_1 by more than 0.1%.
pub const HOLD: f64 = 10e-6;
/// The step is left to ngspice's error control, and the breakpoints over
/// the pulse's rising edge resolve the pulse.
const MAX_STEP: f64 = 500e-9;
const BREAKPOINTS: usize = 40;
const BREAKPOINTS_PER_TAU: f64 = 5.0;
const PRINT_STEP: f64 = 10e-12;
const STOP_MARGIN: f64 = 10e-12;
const FAR: f64 = 1.0;
const LONGEST_SEQUENCE: usize = 4;
const SETTLED: f64 = 0.1;
const CHARGE_MATCH: f64 = 1e-5;
const TEMPERATURE_MATCH: f64 = 1e-3;
const HALF_MATCH: f64 = 1e-12;

// ---------------------------------------------------------------------------
// Pulse
// ---------------------------------------------------------------------------

/// Peak factor I0 of the double-exponential pulse that carries `charge`:
/// I(t) = I0 * (exp(-t/tau_fall) - exp(-t/tau_rise)), whose integral is
/// I0 * (tau_fall - tau_rise).
pub fn amplitude(charge: f64, tau_rise: f64, tau_fall: f64) -> Result<f64> {
    ensure!(
        tau_rise > 0.0 && tau_fall > tau_rise,
        "pulse needs 0 < tau_rise < tau_fall, got {:e} s and {:e} s",
        tau_rise,
        tau_fall
    );
    Ok(charge / (tau_fall - tau_rise))
}

/// The pulse source, written inside the cell's copy. Its charge is the
/// `pulse_charge` parameter in fC. It pulls current out of a net that holds 1 and
/// pushes it into a net that holds 0, always through the return port.
pub fn source_line(net: &str, value: bool) -> String {
    let (from, to) = if value { (net, RETURN) } else { (RETURN, net) };
    format!(
        "Iqcrit {} {} EXP(0 {{pulse_charge*{}/(qcrit_tau_fall-qcrit_tau_rise)}} {{tpulse}} {{qcrit_tau_rise}} {{tpulse}} {{qcrit_tau_fall}})",
        from,
        to,
        deck::number(FEMTO)
    )
}

/// Sign of the return source's integrated current for a pulse at a net
/// that holds `value`.
fn injected_sign(value: bool) -> f64 {
    if value {
        1.0
    } else {
        -1.0
    }
}

fn check_plan(plan: &Qcrit) -> Result<()> {
    amplitude(1.0, plan.tau_rise, plan.tau_fall)?;
    ensure!(
        plan.q_min > 0.0 && plan.q_max > plan.q_min,
        "qcrit needs 0 < q_min < q_max, got {:e} C and {:e} C",
        plan.q_min,
        plan.q_max
    );
    ensure!(plan.steps > 0, "qcrit.steps must be positive");
    ensure!(!plan.temps.is_empty(), "qcrit.temps is empty");
    ensure!(
        plan.tolerance > 0.0 && plan.tolerance < 1.0,
        "qcrit.tolerance {} must lie between 0 and 1",
        plan.tolerance
    );
    Ok(())
}

// ---------------------------------------------------------------------------
// Storage nets and their settings
// ---------------------------------------------------------------------------

/// Storage nets of every loop, in loop order, each once.
pub fn storage_nets(graph: &Graph, levels: &ComponentLevels) -> Vec<String> {
    let mut nets: Vec<String> = Vec::new();
    for cycle in &levels.loops {
        for &net in &cycle.nets {
            let name = graph.name(net).to_string();
            if !nets.contains(&name) {
                nets.push(name);
            }
        }
    }
    nets
}

/// Input sequence that leaves a storage net at `value` with the clock at
/// either level.
#[derive(Clone, Debug, PartialEq)]
pub struct Setting {
    pub net: String,
    pub value: bool,
    pub clock: String,
    /// Preamble vectors and the start vector. The clock then moves to the
    /// phase under test, where the start vector does not already hold it.
    pub sequence: Vec<PinLevels>,
    pub output: String,
    /// Output level before the pulse, with the clock low and high.
    pub output_levels: [bool; 2],
}

impl Setting {
    fn settled_clock(&self) -> bool {
        self.sequence.last().expect("a sequence is never empty")[&self.clock]
    }

    fn output_level(&self, clock: bool) -> bool {
        self.output_levels[usize::from(clock)]
    }
}

/// Inactive level of a clear or preset pin, from the sequential group.
fn inactive_level(cell: &Cell, pin: &str) -> Result<bool> {
    let sequential = &cell.sequential;
    for name in [&sequential.clear, &sequential.preset]
        .into_iter()
        .flatten()
    {
        if name == pin {
            return Ok(false);
        }
        if name.strip_prefix('!') == Some(pin) {
            return Ok(true);
        }
    }
    bail!(
        "{}: {} is a clear or preset pin that the sequential group does not name",
        cell.name,
        pin
    )
}

/// Finds at switch level the shortest clocking sequence, with every clear
/// and preset inactive and the data held, that leaves `net` at `value`,
/// every storage net and the output known, with the clock at either level.
pub fn setting(
    graph: &Graph,
    levels: &ComponentLevels,
    cell: &Cell,
    net: &str,
    value: bool,
) -> Result<Setting> {
    let storage = storage_nets(graph, levels);
    ensure!(
        storage.iter().any(|name| name == net),
        "{}: {} is not a storage net (storage nets: {})",
        cell.name,
        net,
        storage.join(" ")
    );

    // Pin roles
    let inputs: Vec<&logic::Pin> = cell
        .pins
        .iter()
        .filter(|pin| pin.role == PinRole::Input)
        .collect();
    let clocks: Vec<&str> = inputs
        .iter()
        .filter(|pin| pin.function == Some(InputFunction::Clock))
        .map(|pin| pin.name.as_str())
        .collect();
    ensure!(
        clocks.len() == 1,
        "{}: expected one clock pin, found {:?}",
        cell.name,
        clocks
    );
    let clock = clocks[0].to_string();
    let output = cell
        .pins
        .iter()
        .find(|pin| pin.role == PinRole::Output)
        .with_context(|| format!("{}: no output pin", cell.name))?
        .name
        .clone();
    let mut quiet = PinLevels::new();
    let mut data = Vec::new();
    for pin in &inputs {
        match pin.function {
            Some(InputFunction::Clear) | Some(InputFunction::Preset) => {
                quiet.insert(pin.name.clone(), inactive_level(cell, &pin.name)?);
            }
            Some(InputFunction::Data) => data.push(pin.name.clone()),
            Some(InputFunction::Clock) => {}
            None => bail!("{}: input {} has no function", cell.name, pin.name),
        }
    }
    let vector = |clock_level: bool, row: usize| -> PinLevels {
        let mut levels = quiet.clone();
        levels.insert(clock.clone(), clock_level);
        for (bit, name) in data.iter().enumerate() {
            levels.insert(name.clone(), row >> bit & 1 == 1);
        }
        levels
    };

    let machine = Machine::new(
        graph,
        levels,
        inputs.iter().map(|pin| pin.name.clone()).collect(),
    );
    for length in 1..=LONGEST_SEQUENCE {
        for row in 0..1usize << data.len() {
            for first in [false, true] {
                let sequence: Vec<PinLevels> = (0..length)
                    .map(|index| vector(first ^ (index % 2 == 1), row))
                    .collect();
                let mut output_levels = [false; 2];
                let mut found = true;
                for clock_level in [false, true] {
                    let mut steps: Vec<&PinLevels> = sequence.iter().collect();
                    let phase = vector(clock_level, row);
                    steps.push(&phase);
                    let switch = machine.run(&steps);
                    let known = storage
                        .iter()
                        .all(|name| switch.get(name).known().is_some());
                    match (known, switch.get(net).known(), switch.get(&output).known()) {
                        (true, Some(level), Some(out)) if level == value => {
                            output_levels[usize::from(clock_level)] = out;
                        }
                        _ => found = false,
                    }
                }
                if found {
                    return Ok(Setting {
                        net: net.to_string(),
                        value,
                        clock,
                        sequence,
                        output,
                        output_levels,
                    });
                }
            }
        }
    }
    bail!(
        "{}: no clocking sequence of up to {} vectors leaves {} at {} with {} at both levels",
        cell.name,
        LONGEST_SEQUENCE,
        net,
        u8::from(value),
        clock
    )
}

// ---------------------------------------------------------------------------
// Cell copy with the source inside
// ---------------------------------------------------------------------------

fn terminals(kind: &DeviceKind) -> Vec<&str> {
    match kind {
        DeviceKind::Mos {
            drain,
            gate,
            source,
            bulk,
            ..
        } => vec![drain, gate, source, bulk],
        DeviceKind::Resistor { a, b, .. } | DeviceKind::Capacitor { a, b, .. } => vec![a, b],
    }
}

/// Copy of the cell's subcircuit, named NAME_qcrit, with the pulse source
/// at `net` inside it. The net, unless it is a port already, and the return
/// net become ports, so that the deck can probe the one and measure the
/// current of the other.
pub fn injected(subckt: &Subckt, net: &str, value: bool) -> Result<Subckt> {
    ensure!(
        subckt
            .devices
            .iter()
            .any(|device| terminals(&device.kind).contains(&net)),
        "{} has no net {}",
        subckt.name,
        net
    );
    ensure!(
        !subckt.ports.iter().any(|port| port == RETURN),
        "{} already has a port {}",
        subckt.name,
        RETURN
    );

    let lines: Vec<&str> = subckt.text.lines().collect();
    let first = lines
        .first()
        .map(|line| line.split_whitespace().collect::<Vec<_>>());
    let Some(words) = first.filter(|words| {
        words.len() >= 2 + subckt.ports.len() && words[0].eq_ignore_ascii_case(".subckt")
    }) else {
        bail!(
            "{}: the kept text does not open with its .subckt line",
            subckt.name
        );
    };
    let close = lines
        .iter()
        .rposition(|line| {
            line.split_whitespace()
                .next()
                .is_some_and(|word| word.eq_ignore_ascii_case(".ends"))
        })
        .with_context(|| format!("{}: the kept text has no .ends", subckt.name))?;

    let name = format!("{}_qcrit", subckt.name);
    let mut ports = subckt.ports.clone();
    if !ports.iter().any(|port| port == net) {
        ports.push(net.to_string());
    }
    ports.push(RETURN.to_string());
    let mut opening = vec![".subckt".to_string(), name.clone()];
    opening.extend(ports.iter().cloned());
    opening.extend(
        words[2 + subckt.ports.len()..]
            .iter()
            .map(|word| word.to_string()),
    );

    let mut text = opening.join(" ");
    text.push('\n');
    for line in &lines[1..close] {
        text.push_str(line);
        text.push('\n');
    }
    text.push_str(&source_line(net, value));
    text.push('\n');
    for line in &lines[close..] {
        text.push_str(line);
        text.push('\n');
    }

    Ok(Subckt {
        name,
        ports,
        devices: subckt.devices.clone(),
        text,
        file: subckt.file.clone(),
    })
}

// ---------------------------------------------------------------------------
// Deck timing, measurements and printed steps
// ---------------------------------------------------------------------------

struct Timing {
    ready: f64,
    pulse: f64,
    sample: f64,
    stop: f64,
}

fn timing(setting: &Setting) -> Timing {
    let ready = deck::femtoseconds(setting.sequence.len() as f64 * SETTLE);
    let pulse = deck::femtoseconds(ready + HOLD);
    let sample = deck::femtoseconds(pulse + SAMPLE_DELAY);
    Timing {
        ready,
        pulse,
        sample,
        stop: deck::femtoseconds(sample + STOP_MARGIN),
    }
}

/// Time at which the clock leaves the start vector's level for `clock`:
/// never within the run when the start vector holds it already.
fn phase_time(setting: &Setting, timing: &Timing, clock: bool) -> f64 {
    if setting.settled_clock() == clock {
        FAR
    } else {
        timing.ready
    }
}

fn stimulus(setting: &Setting, vdd: f64) -> Result<Stimulus> {
    let (start, preamble) = setting
        .sequence
        .split_last()
        .context("empty setting sequence")?;
    ensure!(
        setting
            .sequence
            .iter()
            .all(|vector| vector.contains_key(&setting.clock)),
        "the setting sequence does not drive the clock {}",
        setting.clock
    );
    let mut stimulus = Stimulus::new(preamble, start, vdd)?;
    let edge = if setting.settled_clock() {
        Edge::Fall
    } else {
        Edge::Rise
    };
    stimulus.ramp(&setting.clock, edge, "tphase", "tramp")?;
    Ok(stimulus)
}

fn params(setting: &Setting, timing: &Timing, plan: &Qcrit, charge: f64) -> String {
    deck::params(&[
        ("settle", SETTLE),
        ("tramp", PREAMBLE_STEP),
        ("tphase", phase_time(setting, timing, false)),
        ("tpulse", timing.pulse),
        ("pulse_charge", charge),
        ("qcrit_tau_rise", plan.tau_rise),
        ("qcrit_tau_fall", plan.tau_fall),
    ])
}

/// Zero source whose corners force time points over the pulse's rising
/// edge. ngspice steps to every corner of a PWL source, so the edge is
/// resolved without a small step limit over the whole run, and the charge
/// that reaches the circuit stays within the check's 1%.
fn breakpoints(plan: &Qcrit) -> String {
    let corners: Vec<String> = (1..=BREAKPOINTS)
        .map(|index| {
            format!(
                "{{tpulse+{}}} 0",
                deck::number(index as f64 * plan.tau_rise / BREAKPOINTS_PER_TAU)
            )
        })
        .collect();
    format!(
        "Vqcrit_grid qcrit_grid 0 PWL(0 0 {{tpulse}} 0 {})",
        corners.join(" ")
    )
}

/// Names that the level snippet prints after each run's prefix.
const FIELDS: [&str; 5] = [
    "net_before",
    "output_before",
    "net_after",
    "output_after",
    "temperature",
];

/// Control lines that read the storage net and the output at the pulse
/// and at the sample time, and print them under `prefix`.
fn levels(setting: &Setting, prefix: &str) -> Result<String> {
    deck::fill(
        LEVELS,
        &[
            ("net", setting.net.clone()),
            ("output", setting.output.clone()),
            ("prefix", prefix.to_string()),
        ],
    )
}

/// One transient as printed: its charge in fC, the storage net's and the
/// output's voltages at the pulse start and at the sample time, and the
/// circuit temperature.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Step {
    pub charge: f64,
    pub net_before: f64,
    pub output_before: f64,
    pub net_after: f64,
    pub output_after: f64,
    pub temperature: f64,
}

fn value(values: &Values, name: &str) -> Result<f64> {
    let value = *values
        .get(name)
        .with_context(|| format!("{} was not printed", name))?;
    ensure!(value.is_finite(), "{} is {}", name, value);
    Ok(value)
}

impl Step {
    pub fn read(values: &Values, prefix: &str) -> Result<Step> {
        let get = |field: &str| value(values, &format!("{}_{}", prefix, field));
        Ok(Step {
            charge: get("charge")?,
            net_before: get("net_before")?,
            output_before: get("output_before")?,
            net_after: get("net_after")?,
            output_after: get("output_after")?,
            temperature: get("temperature")?,
        })
    }

    /// The step ran at `temperature` from a settled state: the net at
    /// `value` and the output at `output`, each within a tenth of the supply
    /// of its rail when the pulse starts.
    pub fn started(&self, value: bool, output: bool, temperature: f64, vdd: f64) -> Result<()> {
        ensure!(
            (self.temperature - temperature).abs() <= TEMPERATURE_MATCH,
            "ran at {} C, not {} C",
            self.temperature,
            temperature
        );
        let rail = |level: bool| if level { vdd } else { 0.0 };
        ensure!(
            (self.net_before - rail(value)).abs() <= SETTLED * vdd,
            "the storage net is at {} V when the pulse starts, not settled at {}",
            self.net_before,
            u8::from(value)
        );
        ensure!(
            (self.output_before - rail(output)).abs() <= SETTLED * vdd,
            "the output is at {} V when the pulse starts, not settled at {}",
            self.output_before,
            u8::from(output)
        );
        Ok(())
    }
}

/// The held value has flipped when, at the sample time, the storage net
/// and the output both lie past the midpoint on the side opposite to their
/// levels before the pulse.
pub fn flipped(step: &Step, value: bool, output: bool, vdd: f64) -> bool {
    flipped_across(step, value, output, vdd / 2.0)
}

/// `flipped` about the midpoint `half` as a deck printed it.
pub fn flipped_across(step: &Step, value: bool, output: bool, half: f64) -> bool {
    let past = |volts: f64, before: bool| {
        if before {
            volts < half
        } else {
            volts > half
        }
    };
    past(step.net_after, value) && past(step.output_after, output)
}

fn matches(printed: f64, wanted: f64) -> bool {
    (printed - wanted).abs() <= CHARGE_MATCH * wanted.abs()
}

pub(crate) fn temperature_name(temp: f64) -> String {
    format!("{}", temp)
}

pub(crate) fn clock_name(clock: bool) -> &'static str {
    if clock {
        "high"
    } else {
        "low"
    }
}

// ---------------------------------------------------------------------------
// Search deck and its replay
// ---------------------------------------------------------------------------

/// The search of one storage net and value: every temperature of `plan`,
/// the clock low and then high, the bracket ends and `plan.steps`
/// bisection steps on a log scale, in one ngspice process.
pub fn search_job(label: &str, bench: &Bench, setting: &Setting, plan: &Qcrit) -> Result<Job> {
    check_plan(plan)?;
    let timing = timing(setting);
    let stimulus = stimulus(setting, bench.vdd)?;
    let sign = |level: bool| if level { -1.0 } else { 1.0 };
    let prefix = "t{$&temperature_index}_p{$&phase}_s{$&run}";

    let text = deck::fill(
        SEARCH,
        &[
            ("title", label.to_string()),
            ("header", bench.header()),
            ("params", params(setting, &timing, plan, plan.q_min / FEMTO)),
            ("stimulus", stimulus.sources()),
            ("breakpoints", breakpoints(plan)),
            ("return", RETURN.to_string()),
            ("net", setting.net.clone()),
            ("output", setting.output.clone()),
            ("temperatures", deck::list(&plan.temps)),
            ("temperature_count", plan.temps.len().to_string()),
            (
                "phase_times",
                deck::list(&[
                    phase_time(setting, &timing, false),
                    phase_time(setting, &timing, true),
                ]),
            ),
            (
                "output_signs",
                deck::list(&[
                    sign(setting.output_level(false)),
                    sign(setting.output_level(true)),
                ]),
            ),
            ("net_sign", deck::number(sign(setting.value))),
            ("half", deck::number(bench.vdd / 2.0)),
            ("q_min", deck::number(plan.q_min / FEMTO)),
            ("q_max", deck::number(plan.q_max / FEMTO)),
            ("steps", plan.steps.to_string()),
            ("tpulse", deck::number(timing.pulse)),
            ("tsample", deck::number(timing.sample)),
            ("step", deck::number(PRINT_STEP)),
            ("tstop", deck::number(timing.stop)),
            ("tmax", deck::number(MAX_STEP)),
            ("measure", levels(setting, prefix)?),
        ],
    )?;

    // Each phase prints its first step and its run count whatever happens
    let mut expect = vec!["half".to_string()];
    for index in 0..plan.temps.len() {
        for phase in 0..2 {
            let head = format!("t{}_p{}", index, phase);
            for field in ["charge", "flip"].into_iter().chain(FIELDS) {
                expect.push(format!("{}_s0_{}", head, field));
            }
            expect.push(format!("{}_runs", head));
        }
    }
    Ok(Job::new(label, text, expect))
}

/// Result of one search: the critical charge in fC, or driven when the net
/// does not flip at q_max.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Verdict {
    Charge(f64),
    Driven,
}

/// One searched case of a net and value.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Found {
    pub temp: f64,
    pub clock: bool,
    pub verdict: Verdict,
}

fn run_count(values: &Values, name: &str) -> Result<usize> {
    let runs = value(values, name)?;
    ensure!(
        runs >= 0.0 && runs.fract() == 0.0,
        "{} is {}, not a count",
        name,
        runs
    );
    Ok(runs as usize)
}

/// Repeats every search from the values that its deck printed. Each step
/// must be present, start settled at its temperature, run at the charge
/// that the decisions before it give and carry the deck's decision, which
/// the replay makes again from the printed voltages. The verdict is the
/// replay's. A flip at q_min is an error.
pub fn replay(values: &Values, setting: &Setting, plan: &Qcrit, vdd: f64) -> Result<Vec<Found>> {
    check_plan(plan)?;
    let (q_min, q_max) = (plan.q_min / FEMTO, plan.q_max / FEMTO);

    // ngspice's number reader is not correctly rounded, so the flip is
    // decided about the midpoint as the deck read it
    let half = value(values, "half")?;
    ensure!(
        (half - vdd / 2.0).abs() <= HALF_MATCH * vdd,
        "half is {:e}, the supply's midpoint {:e}",
        half,
        vdd / 2.0
    );
    let mut found = Vec::new();
    for (index, &temp) in plan.temps.iter().enumerate() {
        for clock in [false, true] {
            let head = format!("t{}_p{}", index, u8::from(clock));
            let output = setting.output_level(clock);
            let verdict = (|| -> Result<Verdict> {
                let runs = run_count(values, &format!("{}_runs", head))?;
                let decide = |run: usize, at: f64| -> Result<bool> {
                    let label = format!("{}_s{}", head, run);
                    let result = (|| -> Result<bool> {
                        ensure!(
                            run < runs,
                            "step {} lies beyond the {} runs printed",
                            run,
                            runs
                        );
                        let step = Step::read(values, &label)?;
                        ensure!(
                            matches(step.charge, at),
                            "ran at {} fC, the search gives {} fC",
                            step.charge,
                            at
                        );
                        step.started(setting.value, output, temp, vdd)?;
                        let flip = flipped_across(&step, setting.value, output, half);
                        let printed = value(values, &format!("{}_flip", label))?;
                        ensure!(
                            printed == 0.0 || printed == 1.0,
                            "its flip is {}, neither 0 nor 1",
                            printed
                        );
                        ensure!(
                            (printed == 1.0) == flip,
                            "the deck decided {} and the replay {}",
                            flip_word(printed == 1.0),
                            flip_word(flip)
                        );
                        Ok(flip)
                    })();
                    result.with_context(|| format!("step {}", run))
                };
                let beyond = |count: usize| -> Result<()> {
                    ensure!(
                        runs == count,
                        "{} runs printed where the search makes {}",
                        runs,
                        count
                    );
                    let extra = format!("{}_s{}_charge", head, count);
                    ensure!(
                        !values.contains_key(&extra),
                        "{} was printed beyond the search",
                        extra
                    );
                    Ok(())
                };

                // Bracket
                if decide(0, q_min)? {
                    bail!(
                        "the net flips at q_min {} fC, so the bracket holds no critical charge",
                        q_min
                    );
                }
                if !decide(1, q_max)? {
                    beyond(2)?;
                    return Ok(Verdict::Driven);
                }

                // Bisection on a log scale
                let (mut low, mut high) = (q_min, q_max);
                for run in 2..plan.steps + 2 {
                    let at = (low * high).sqrt();
                    if decide(run, at)? {
                        high = at;
                    } else {
                        low = at;
                    }
                }
                beyond(plan.steps + 2)?;
                Ok(Verdict::Charge((low * high).sqrt()))
            })()
            .with_context(|| {
                format!(
                    "{} at {}, clock {}, {} C",
                    setting.net,
                    u8::from(setting.value),
                    clock_name(clock),
                    temperature_name(temp)
                )
            })?;
            found.push(Found {
                temp,
                clock,
                verdict,
            });
        }
    }
    Ok(found)
}

fn flip_word(flip: bool) -> &'static str {
    if flip {
        "flip"
    } else {
        "no flip"
    }
}

// ---------------------------------------------------------------------------
// Full-netlist check
// ---------------------------------------------------------------------------

/// One run of the check: the charge in fC, whether it flipped, and the
/// charge integrated from the source current, in fC.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct CheckRun {
    pub charge: f64,
    pub flipped: bool,
    pub injected: f64,
}

impl CheckRun {
    pub fn injected_error(&self) -> f64 {
        (self.injected / self.charge - 1.0).abs()
    }
}

/// Charges of the check runs of one found case, each with the flip it must
/// show: none at 0.95 Q and one at 1.05 Q, or none at q_max where driven.
pub fn check_charges(found: &Found, plan: &Qcrit) -> Vec<(f64, bool)> {
    match found.verdict {
        Verdict::Charge(charge) => {
            vec![(CHECK_BELOW * charge, false), (CHECK_ABOVE * charge, true)]
        }
        Verdict::Driven => vec![(plan.q_max / FEMTO, false)],
    }
}

pub fn check_job(
    label: &str,
    bench: &Bench,
    setting: &Setting,
    plan: &Qcrit,
    found: &[Found],
) -> Result<Job> {
    check_plan(plan)?;
    ensure!(!found.is_empty(), "{}: nothing to check", label);
    let timing = timing(setting);
    let stimulus = stimulus(setting, bench.vdd)?;
    let (mut temperatures, mut phase_times, mut charges) = (Vec::new(), Vec::new(), Vec::new());
    for case in found {
        for (charge, _) in check_charges(case, plan) {
            temperatures.push(case.temp);
            phase_times.push(phase_time(setting, &timing, case.clock));
            charges.push(charge);
        }
    }

    let text = deck::fill(
        CHECK,
        &[
            ("title", label.to_string()),
            ("header", bench.header()),
            ("params", params(setting, &timing, plan, charges[0])),
            ("stimulus", stimulus.sources()),
            ("breakpoints", breakpoints(plan)),
            ("return", RETURN.to_string()),
            ("net", setting.net.clone()),
            ("output", setting.output.clone()),
            ("temperatures", deck::list(&temperatures)),
            ("phase_times", deck::list(&phase_times)),
            ("charges", deck::list(&charges)),
            ("runs", charges.len().to_string()),
            ("tpulse", deck::number(timing.pulse)),
            ("tsample", deck::number(timing.sample)),
            ("step", deck::number(PRINT_STEP)),
            ("tstop", deck::number(timing.stop)),
            ("tmax", deck::number(MAX_STEP)),
            ("measure", levels(setting, "r{$&run}")?),
        ],
    )?;
    let mut expect = Vec::new();
    for run in 0..charges.len() {
        for field in ["charge", "injected"].into_iter().chain(FIELDS) {
            expect.push(format!("r{}_{}", run, field));
        }
    }
    Ok(Job::new(label, text, expect))
}

/// What the whole cell did at the check runs of one found case.
#[derive(Clone, Debug, PartialEq)]
pub struct Checked {
    pub runs: Vec<CheckRun>,
    /// The runs that flipped where the search says the net holds, or held
    /// where it flips, with their charges.
    pub miss: Option<String>,
}

/// Share of the found charge that a check run carries, as the report
/// names it.
pub(crate) fn share_name(verdict: Verdict, charge: f64) -> &'static str {
    match verdict {
        Verdict::Charge(found) if charge < found => "0.95 Q",
        Verdict::Charge(_) => "1.05 Q",
        Verdict::Driven => "q_max",
    }
}

pub(crate) fn outcome_word(flipped: bool) -> &'static str {
    if flipped {
        "flipped"
    } else {
        "held"
    }
}

/// Judges the check runs. Each must start settled at its temperature, run
/// at its charge and inject its charge within 1%, or the check fails. A
/// run that flips where its case must hold, or holds where it must flip,
/// makes that case a miss. Returns the cases in `found` order.
pub fn confirm(
    values: &Values,
    setting: &Setting,
    plan: &Qcrit,
    vdd: f64,
    found: &[Found],
) -> Result<Vec<Checked>> {
    let mut problems = Vec::new();
    let mut checked = Vec::new();
    let mut run = 0;
    for case in found {
        let output = setting.output_level(case.clock);
        let mut runs = Vec::new();
        let mut wrong = Vec::new();
        for (charge, flip) in check_charges(case, plan) {
            let label = format!("r{}", run);
            run += 1;
            let result = (|| -> Result<CheckRun> {
                let step = Step::read(values, &label)?;
                ensure!(
                    matches(step.charge, charge),
                    "ran at {} fC, the check asks for {} fC",
                    step.charge,
                    charge
                );
                step.started(setting.value, output, case.temp, vdd)?;
                let raw = value(values, &format!("{}_injected", label))?;
                let checked = CheckRun {
                    charge,
                    flipped: flipped(&step, setting.value, output, vdd),
                    injected: injected_sign(setting.value) * raw / FEMTO,
                };
                ensure!(
                    checked.injected_error() <= INJECTED_LIMIT,
                    "injected charge {:.4} fC from the source current is {:.2}% off the pulse's {:.4} fC, beyond {}%",
                    checked.injected,
                    100.0 * checked.injected_error(),
                    charge,
                    100.0 * INJECTED_LIMIT
                );
                Ok(checked)
            })();
            match result {
                Ok(one) => {
                    if one.flipped != flip {
                        wrong.push(format!(
                            "{} at {} ({:.4} fC)",
                            outcome_word(one.flipped),
                            share_name(case.verdict, charge),
                            charge
                        ));
                    }
                    runs.push(one);
                }
                Err(error) => problems.push(format!(
                    "{} at {}, clock {}, {} C: full-netlist check: {:#}",
                    setting.net,
                    u8::from(setting.value),
                    clock_name(case.clock),
                    temperature_name(case.temp),
                    error
                )),
            }
        }
        checked.push(Checked {
            runs,
            miss: (!wrong.is_empty()).then(|| wrong.join(", ")),
        });
    }
    let extra = format!("r{}_charge", run);
    if values.contains_key(&extra) {
        problems.push(format!("{} was printed beyond the check runs", extra));
    }
    if !problems.is_empty() {
        bail!("{}", problems.join("\n"));
    }
    Ok(checked)
}

// ---------------------------------------------------------------------------
// Cells
// ---------------------------------------------------------------------------

/// One case of a cell: net, stored value, clock level and temperature.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub struct Key {
    pub net: String,
    pub value: bool,
    pub clock: bool,
    pub temp: String,
}

impl Key {
    pub fn text(&self) -> String {
        format!(
            "{} at {}, clock {}, {} C",
            self.net,
            u8::from(self.value),
            clock_name(self.clock),
            self.temp
        )
    }
}

/// One case as found on the reduced deck and checked on the whole cell.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub key: Key,
    pub verdict: Verdict,
    pub checks: Vec<CheckRun>,
    /// Check runs that disagree with the verdict, when any does.
    pub miss: Option<String>,
    /// The same search on the whole cell, where its twin ran.
    pub full: Option<Verdict>,
    /// The reduced deck is the whole cell, so the search is its own twin.
    pub same: bool,
}

/// One search deck, a storage net and value: the transistors of the cell
/// and of its reduced deck, and the ngspice seconds of the reduced search
/// and of its full-deck twin.
#[derive(Clone, Debug, PartialEq)]
pub struct Deck {
    pub net: String,
    pub value: bool,
    pub transistors: usize,
    pub kept: usize,
    /// The reduction keeps the whole cell, so no twin is run.
    pub same: bool,
    pub reduced_seconds: Option<f64>,
    pub full_seconds: Option<f64>,
}

/// Every case of one cell, in net, value, temperature and clock order.
#[derive(Clone, Debug)]
pub struct Charges {
    pub cell: String,
    /// Reduction depth of the search decks.
    pub depth: usize,
    pub rows: Vec<Row>,
    pub decks: Vec<Deck>,
}

/// Signed error of a reduced charge against its full-deck twin, as a share
/// of the full one.
pub fn twin_error(reduced: f64, full: f64) -> f64 {
    (reduced - full) / full
}

/// A reduced verdict agrees with its twin when both are driven, when the
/// reduced charge lies within `tolerance` of the full one, or when one is
/// driven and the other's charge lies within `tolerance` of `q_max`, where
/// the driven one may lie just beyond the bracket.
pub fn twin_agrees(reduced: Verdict, full: Verdict, tolerance: f64, q_max: f64) -> bool {
    let near_top = |charge: f64| charge * (1.0 + tolerance) >= q_max;
    match (reduced, full) {
        (Verdict::Driven, Verdict::Driven) => true,
        (Verdict::Charge(reduced), Verdict::Charge(full)) => within(full, reduced, tolerance),
        (Verdict::Charge(charge), Verdict::Driven) | (Verdict::Driven, Verdict::Charge(charge)) => {
            near_top(charge)
        }
    }
}

impl Charges {
    /// Rows whose reduced charge missed its full-netlist check.
    pub fn misses(&self) -> Vec<&Row> {
        self.rows.iter().filter(|row| row.miss.is_some()).collect()
    }

    /// Cases whose reduced verdict disagrees with its full-deck twin.
    pub fn twin_misses(&self, plan: &Qcrit) -> Vec<String> {
        self.rows
            .iter()
            .filter_map(|row| {
                let full = row.full?;
                if twin_agrees(row.verdict, full, plan.tolerance, plan.q_max / FEMTO) {
                    return None;
                }
                let error = match (row.verdict, full) {
                    (Verdict::Charge(reduced), Verdict::Charge(full)) => format!(
                        ", {:+.2}%, more than the {}% of qcrit.tolerance",
                        100.0 * twin_error(reduced, full),
                        short(100.0 * plan.tolerance)
                    ),
                    _ => String::new(),
                };
                Some(format!(
                    "{}: {} on the reduced deck against {} on the whole cell{}",
                    row.key.text(),
                    verdict_text(row.verdict),
                    verdict_text(full),
                    error
                ))
            })
            .collect()
    }

    /// The signed error, reduced against full, of largest size over the
    /// cases whose twin found a charge too, with its case.
    pub fn worst_twin_error(&self) -> Option<(f64, &Key)> {
        let mut worst: Option<(f64, &Key)> = None;
        for row in &self.rows {
            if let (Verdict::Charge(reduced), Some(Verdict::Charge(full))) = (row.verdict, row.full)
            {
                let error = twin_error(reduced, full);
                if worst.is_none_or(|(largest, _)| error.abs() > largest.abs()) {
                    worst = Some((error, &row.key));
                }
            }
        }
        worst
    }

    /// Rows whose search ran on the whole cell too, in a deck of its own.
    pub fn twinned(&self) -> usize {
        self.rows
            .iter()
            .filter(|row| row.full.is_some() && !row.same)
            .count()
    }

    /// Rows whose reduced deck is the whole cell.
    pub fn same(&self) -> usize {
        self.rows.iter().filter(|row| row.same).count()
    }
}

pub(crate) fn verdict_text(verdict: Verdict) -> String {
    match verdict {
        Verdict::Charge(charge) => format!("{:.4} fC", charge),
        Verdict::Driven => "driven".to_string(),
    }
}

/// The corner of the charge search: the first at the tt process.
pub fn corner(spec: &Spec) -> Result<&Corner> {
    spec.corner
        .iter()
        .find(|corner| corner.process == "tt")
        .context(
            "the critical charge runs at the tt process, and the specification has no tt corner",
        )
}

/// The search deck's stimulus as the reduction reads it: the pulse moves
/// the storage net whatever drives it, in either clock phase.
struct Pulsed<'a> {
    stimulus: &'a Stimulus,
    net: &'a str,
}

impl Drive for Pulsed<'_> {
    fn vectors(&self) -> &[PinLevels] {
        Drive::vectors(self.stimulus)
    }

    fn ramps(&self) -> Vec<(String, bool)> {
        Drive::ramps(self.stimulus)
    }

    fn upsets(&self) -> Vec<String> {
        vec![self.net.to_string()]
    }
}

/// The reduced cell of a net's search, cut for the storage net and the
/// output that the flip reads.
pub fn reduced(reducer: &Reducer, setting: &Setting, vdd: f64) -> Result<Arc<Reduced>> {
    let stimulus = stimulus(setting, vdd)?;
    let pulsed = Pulsed {
        stimulus: &stimulus,
        net: &setting.net,
    };
    reducer.reduce(&pulsed, &[setting.net.clone(), setting.output.clone()])
}

/// Decks of one cell, in net and value order, that run on the whole cell
/// too. A deck that keeps the whole cell is its own twin and never runs
/// again. Every other deck runs where `twins` asks for all; otherwise one
/// deck of each storage net does, stored 0 on the first net, 1 on the
/// second and so on, or the other value where that deck cuts nothing.
/// Each deck is its net, stored value and whether it keeps the whole cell.
pub fn twinned(twins: Twins, decks: &[(&str, bool, bool)]) -> Vec<bool> {
    let mut chosen = vec![false; decks.len()];
    if twins == Twins::Every {
        for (index, (_, _, whole)) in decks.iter().enumerate() {
            chosen[index] = !whole;
        }
        return chosen;
    }
    let mut nets: Vec<&str> = Vec::new();
    for (net, _, _) in decks {
        if !nets.contains(net) {
            nets.push(net);
        }
    }
    for (order, net) in nets.iter().enumerate() {
        let preferred = order % 2 == 1;
        let find = |value: bool| {
            decks
                .iter()
                .position(|(name, stored, whole)| name == net && *stored == value && !whole)
        };
        if let Some(index) = find(preferred).or_else(|| find(!preferred)) {
            chosen[index] = true;
        }
    }
    chosen
}

/// A storage net and value, with the cell copies that its decks run.
struct Case {
    cell: usize,
    setting: Setting,
    full: Subckt,
    reduced: Subckt,
    transistors: usize,
    kept: usize,
    whole: bool,
}

fn prepare(
    spec: &Spec,
    corner: &Corner,
    pool: &Pool,
    index: usize,
    name: &str,
) -> Result<Vec<Case>> {
    let subckt = netlist::read_file(&spec.cell_netlist(name)?, name)?;
    let (graph, levels, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
            .with_context(|| format!("recognising {}", name))?;
    let nets = storage_nets(&graph, &levels);
    ensure!(!nets.is_empty(), "{} has no storage net", name);
    let mut settings = Vec::new();
    for net in &nets {
        for value in [false, true] {
            settings.push(setting(&graph, &levels, &cell, net, value)?);
        }
    }

    // Reduction, with the cut loads of the cell's own devices
    let bench = Bench::new(spec, corner, &subckt)?;
    let geometries: Vec<geometry::Geometry> =
        geometry::geometries(&subckt)?.into_values().collect();
    let capacitance = cutcap::measure(pool, &bench, &geometries)?;
    let reducer = Reducer::new(&subckt, graph, levels, spec.reduce.depth, capacitance)?;

    let mut cases = Vec::new();
    for setting in settings {
        let cut = reduced(&reducer, &setting, corner.vdd)?;
        let text = netlist::parse(&cut.text, &subckt.file, name)
            .with_context(|| format!("{}: the reduced cell of {}", name, setting.net))?;
        cases.push(Case {
            cell: index,
            full: injected(&subckt, &setting.net, setting.value)?,
            reduced: injected(&text, &setting.net, setting.value)?,
            transistors: cut.plan.devices_full,
            kept: cut.plan.devices_kept,
            whole: cut.text == subckt.text,
            setting,
        });
    }
    Ok(cases)
}

fn label(cell: &str, setting: &Setting, what: &str) -> String {
    format!(
        "{} {} {}={}",
        what,
        cell,
        setting.net,
        u8::from(setting.value)
    )
}

/// Searches every storage net of `cells` at `corner` on its reduced deck,
/// runs the twins that `twins` asks for on the whole cell, and checks
/// every found charge on the whole cell. Each cell's result is an error
/// when any of its runs, replays or checks fails; a check that disagrees
/// with its search is a miss in its row.
pub fn measure(
    spec: &Spec,
    corner: &Corner,
    cells: &[String],
    pool: &Pool,
    twins: Twins,
) -> Vec<(String, Result<Charges>)> {
    let plan = &spec.qcrit;
    let mut failed: Vec<Vec<String>> = vec![Vec::new(); cells.len()];
    if let Err(error) = check_plan(plan) {
        return cells
            .iter()
            .map(|cell| (cell.clone(), Err(anyhow::anyhow!("{:#}", error))))
            .collect();
    }

    // Settings and reduced copies
    let mut cases = Vec::new();
    for (index, name) in cells.iter().enumerate() {
        match prepare(spec, corner, pool, index, name) {
            Ok(found) => cases.extend(found),
            Err(error) => failed[index].push(format!("{:#}", error)),
        }
    }

    // Searches on the reduced decks and their twins
    let mut chosen = vec![false; cases.len()];
    for index in 0..cells.len() {
        let positions: Vec<usize> = (0..cases.len())
            .filter(|&position| cases[position].cell == index)
            .collect();
        let decks: Vec<(&str, bool, bool)> = positions
            .iter()
            .map(|&position| {
                let case = &cases[position];
                (case.setting.net.as_str(), case.setting.value, case.whole)
            })
            .collect();
        for (position, twin) in positions.into_iter().zip(twinned(twins, &decks)) {
            chosen[position] = twin;
        }
    }
    let mut searches = Vec::new();
    let mut slots = Vec::new();
    for (position, case) in cases.iter().enumerate() {
        let reduced = label(&cells[case.cell], &case.setting, "qcrit");
        let mut copies = vec![(false, &case.reduced, reduced.clone())];
        if chosen[position] {
            copies.push((true, &case.full, format!("{} full", reduced)));
        }
        for (full, copy, label) in copies {
            match Bench::new(spec, corner, copy)
                .and_then(|bench| search_job(&label, &bench, &case.setting, plan))
            {
                Ok(job) => {
                    searches.push(job);
                    slots.push((position, full));
                }
                Err(error) => failed[case.cell].push(format!("{}: {:#}", label, error)),
            }
        }
    }
    let results = pool.run_timed(searches);

    let mut found: BTreeMap<(usize, bool), Vec<Found>> = BTreeMap::new();
    let mut seconds: BTreeMap<(usize, bool), Option<f64>> = BTreeMap::new();
    for ((position, full), result) in slots.into_iter().zip(results) {
        let case = &cases[position];
        let what = if full {
            "full-deck twin of the search"
        } else {
            "search"
        };
        let replayed = result
            .and_then(|(values, time)| {
                seconds.insert((position, full), time);
                replay(&values, &case.setting, plan, corner.vdd)
            })
            .with_context(|| label(&cells[case.cell], &case.setting, what));
        match replayed {
            Ok(one) => {
                found.insert((position, full), one);
            }
            Err(error) => failed[case.cell].push(format!("{:#}", error)),
        }
    }

    // Full-netlist checks of the reduced decks' charges
    let mut checks = Vec::new();
    let mut checked = Vec::new();
    for (&(position, full), one) in &found {
        if full {
            continue;
        }
        let case = &cases[position];
        let label = label(&cells[case.cell], &case.setting, "qcrit check");
        match Bench::new(spec, corner, &case.full)
            .and_then(|bench| check_job(&label, &bench, &case.setting, plan, one))
        {
            Ok(job) => {
                checks.push(job);
                checked.push(position);
            }
            Err(error) => failed[case.cell].push(format!("{}: {:#}", label, error)),
        }
    }
    let results = pool.run(checks);

    let mut rows: Vec<Vec<Row>> = vec![Vec::new(); cells.len()];
    for (position, result) in checked.into_iter().zip(results) {
        let case = &cases[position];
        let one = &found[&(position, false)];
        let twin = found.get(&(position, true));
        let confirmed = result
            .and_then(|values| confirm(&values, &case.setting, plan, corner.vdd, one))
            .with_context(|| label(&cells[case.cell], &case.setting, "check"));
        let checks = match confirmed {
            Ok(checks) => checks,
            Err(error) => {
                failed[case.cell].push(format!("{:#}", error));
                continue;
            }
        };
        for (reduced, check) in one.iter().zip(checks) {
            let full = if case.whole {
                Some(reduced.verdict)
            } else {
                twin.and_then(|twin| {
                    twin.iter()
                        .find(|full| full.temp == reduced.temp && full.clock == reduced.clock)
                        .map(|full| full.verdict)
                })
            };
            rows[case.cell].push(Row {
                key: Key {
                    net: case.setting.net.clone(),
                    value: case.setting.value,
                    clock: reduced.clock,
                    temp: temperature_name(reduced.temp),
                },
                verdict: reduced.verdict,
                checks: check.runs,
                miss: check.miss,
                full,
                same: case.whole,
            });
        }
    }

    let mut decks: Vec<Vec<Deck>> = vec![Vec::new(); cells.len()];
    for (position, case) in cases.iter().enumerate() {
        decks[case.cell].push(Deck {
            net: case.setting.net.clone(),
            value: case.setting.value,
            transistors: case.transistors,
            kept: case.kept,
            same: case.whole,
            reduced_seconds: seconds.get(&(position, false)).copied().flatten(),
            full_seconds: seconds.get(&(position, true)).copied().flatten(),
        });
    }

    cells
        .iter()
        .enumerate()
        .map(|(index, name)| {
            let result = if failed[index].is_empty() {
                Ok(Charges {
                    cell: name.clone(),
                    depth: spec.reduce.depth,
                    rows: std::mem::take(&mut rows[index]),
                    decks: std::mem::take(&mut decks[index]),
                })
            } else {
                Err(anyhow::anyhow!("{}", failed[index].join("\n")))
            };
            (name.clone(), result)
        })
        .collect()
}

/// A fresh charge lies within `tolerance` of its committed reference,
/// relative to the reference.
pub fn within(reference: f64, fresh: f64, tolerance: f64) -> bool {
    reference > 0.0 && (fresh - reference).abs() <= tolerance * reference
}

/// Number to nine significant digits, without trailing zeros.
pub(crate) fn short(value: f64) -> String {
    let rounded: f64 = format!("{:.8e}", value).parse().unwrap_or(value);
    format!("{}", rounded)
}
