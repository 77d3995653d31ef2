// ---------------------------------------------------------------------------
// qcrit.rs   critical charge of every storage net
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;
use std::sync::Arc;

use anyhow::{bail, ensure, Context, Result};

use crate::deck::{self, Bench, Stimulus, PREAMBLE_STEP};
use crate::graph::levels::ComponentLevels;
use crate::graph::Graph;
use crate::histogram::{bin_names, counts, histogram_svg};
use crate::logic::{self, Cell, Edge, InputFunction, Machine, PinLevels, PinRole};
use crate::measure::cutcap;
use crate::netlist::{self, DeviceKind, Subckt};
use crate::reduce::{geometry, Drive, Reduced, Reducer};
use crate::report::TextTable;
use crate::sim::{Job, Pool, Values};
use crate::spec::{Corner, Qcrit, Spec, Variant};
use crate::twins::Twins;

pub const SEARCH: &str = include_str!("../decks/qcrit.sp");
pub const CHECK: &str = include_str!("../decks/qcrit_check.sp");
pub const LEVELS: &str = include_str!("../decks/qcrit_levels.sp");

/// Flips are judged this long after the pulse starts.
pub const SAMPLE_DELAY: f64 = 5e-9;
/// The full-netlist check runs just below and just above the found charge.
pub const CHECK_BELOW: f64 = 0.95;
pub const CHECK_ABOVE: f64 = 1.05;
/// Largest relative error of the charge integrated from the source current.
pub const INJECTED_LIMIT: f64 = 0.01;
/// Net that the pulse source returns its current through, a port of the copy.
pub const RETURN: &str = "qcrit_return";

const FEMTO: f64 = 1e-15;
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

fn temperature_name(temp: f64) -> String {
    format!("{}", temp)
}

fn clock_name(clock: bool) -> &'static str {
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
fn share_name(verdict: Verdict, charge: f64) -> &'static str {
    match verdict {
        Verdict::Charge(found) if charge < found => "0.95 Q",
        Verdict::Charge(_) => "1.05 Q",
        Verdict::Driven => "q_max",
    }
}

fn outcome_word(flipped: bool) -> &'static str {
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

fn verdict_text(verdict: Verdict) -> String {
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

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

const CHARGE_HEADERS: [&str; 7] = [
    "Net",
    "Stored",
    "Clock",
    "Temp (C)",
    "Qcrit (fC)",
    "Full-netlist check",
    "Injected error (%)",
];
const CONSTANT_HEADERS: [&str; 2] = ["Constant", "Value"];
const DECK_HEADERS: [&str; 6] = [
    "Net",
    "Stored",
    "Transistors",
    "Kept",
    "Reduced (core-s)",
    "Full (core-s)",
];
const ERROR_HEADERS: [&str; 7] = [
    "Net",
    "Stored",
    "Clock",
    "Temp (C)",
    "Reduced (fC)",
    "Full (fC)",
    "Error (%)",
];
const BIN_HEADERS: [&str; 2] = ["Error (%)", "Cases"];
const MISS_HEADERS: [&str; 7] = [
    "Net",
    "Stored",
    "Clock",
    "Temp (C)",
    "Qcrit (fC)",
    "Full (fC)",
    "Miss",
];
const DRIVEN: &str = "driven";
const MISSED: &str = "missed: ";
const SAME: &str = "same deck";
const TOTAL: &str = "all";
const CHECK_MISS: &str = "full-netlist check ";
const TWIN_MISS: &str = "outside the tolerance of its twin";
const NO_MISS: &str =
    "Every reduced charge passed its full-netlist check and lies within qcrit.tolerance";
/// Bins of the error histogram between minus and plus `qcrit.tolerance`.
const ERROR_BINS: usize = 16;
/// A deck that keeps this share of the transistors or more is named in the
/// report as keeping most of the cell.
const MOST: f64 = 0.75;

/// Number to nine significant digits, without trailing zeros.
fn short(value: f64) -> String {
    let rounded: f64 = format!("{:.8e}", value).parse().unwrap_or(value);
    format!("{}", rounded)
}

fn constants(plan: &Qcrit) -> Vec<(&'static str, String)> {
    vec![
        ("tau_rise", format!("{} ps", short(plan.tau_rise * 1e12))),
        ("tau_fall", format!("{} ps", short(plan.tau_fall * 1e12))),
        ("q_min", format!("{} fC", short(plan.q_min / FEMTO))),
        ("q_max", format!("{} fC", short(plan.q_max / FEMTO))),
        ("steps", plan.steps.to_string()),
    ]
}

/// One line of the pulse constants for the terminal.
pub fn constants_line(plan: &Qcrit) -> String {
    constants(plan)
        .iter()
        .map(|(name, value)| format!("{} {}", name, value))
        .collect::<Vec<_>>()
        .join(", ")
}

fn check_text(row: &Row) -> String {
    if let Some(miss) = &row.miss {
        return format!("{}{}", MISSED, miss);
    }
    let parts: Vec<String> = row
        .checks
        .iter()
        .map(|run| {
            format!(
                "{} at {}",
                outcome_word(run.flipped),
                share_name(row.verdict, run.charge)
            )
        })
        .collect();
    parts.join(", ")
}

fn worst_injected(row: &Row) -> f64 {
    row.checks
        .iter()
        .map(CheckRun::injected_error)
        .fold(0.0, f64::max)
}

pub fn charge_text(verdict: Verdict) -> String {
    match verdict {
        Verdict::Charge(charge) => format!("{:.4}", charge),
        Verdict::Driven => DRIVEN.to_string(),
    }
}

fn key_cells(key: &Key) -> Vec<String> {
    vec![
        key.net.clone(),
        u8::from(key.value).to_string(),
        clock_name(key.clock).to_string(),
        key.temp.clone(),
    ]
}

/// Bin edges of the error histogram in %, from minus to plus the tolerance.
pub fn error_edges(tolerance: f64) -> Vec<f64> {
    let half = ERROR_BINS as i64 / 2;
    (-half..=half)
        .map(|index| index as f64 * 100.0 * tolerance / half as f64)
        .collect()
}

/// Signed errors in % of every reduced charge whose twin found a charge too.
pub fn twin_errors(charges: &Charges) -> Vec<f64> {
    charges
        .rows
        .iter()
        .filter_map(|row| match (row.verdict, row.full) {
            (Verdict::Charge(reduced), Some(Verdict::Charge(full))) => {
                Some(100.0 * twin_error(reduced, full))
            }
            _ => None,
        })
        .collect()
}

/// File of a cell's error histogram, beside its report.
pub fn svg_name(cell: &str) -> String {
    format!("{}_reduction.svg", cell)
}

/// The error histogram of a cell's reduced charges against their twins.
pub fn reduction_svg(charges: &Charges, plan: &Qcrit) -> Result<String> {
    let errors = twin_errors(charges);
    histogram_svg(
        &format!(
            "{}: reduced against full charge ({} cases)",
            charges.cell,
            errors.len()
        ),
        &errors,
        &error_edges(plan.tolerance),
        "cases",
    )
}

fn seconds_text(seconds: Option<f64>, what: &str, deck: &Deck) -> Result<String> {
    let seconds = seconds.with_context(|| {
        format!(
            "the {} search of {} at {} kept no ngspice seconds in its cache entry; run it again in a fresh out folder",
            what,
            deck.net,
            u8::from(deck.value)
        )
    })?;
    Ok(format!("{:.1}", seconds))
}

/// Error cell of a row in the reduction section.
fn error_text(row: &Row, full: Verdict) -> String {
    match (row.verdict, full) {
        _ if row.same => SAME.to_string(),
        (Verdict::Charge(reduced), Verdict::Charge(full)) => {
            format!("{:+.3}", 100.0 * twin_error(reduced, full))
        }
        _ => "-".to_string(),
    }
}

/// The reduction section: every deck, every twin's error and their bins.
/// Every case needs its full-deck twin.
fn reduction_section(out: &mut String, charges: &Charges, plan: &Qcrit) -> Result<()> {
    for row in &charges.rows {
        ensure!(
            row.full.is_some(),
            "{}: the full-deck twin of the search is missing, so the reduction cannot be reported",
            row.key.text()
        );
    }
    ensure!(
        !charges.decks.is_empty(),
        "{} has no search deck",
        charges.cell
    );

    out.push_str("\n## 4. Reduction\n\n");
    writeln!(
        out,
        "Each storage net and value is searched on a copy of the cell reduced at depth {} for the storage net and the output, in which the pulse may move the storage net in either clock phase. Each search whose deck cuts something was run again on the whole cell as its full-deck twin, and a deck that keeps the whole cell is its own twin. The transistors that each deck keeps and the core-seconds of its ngspice run, a single thread timed when it ran, are listed below.\n",
        charges.depth
    )
    .unwrap();
    let mut table = TextTable::new(&DECK_HEADERS);
    let (mut reduced_total, mut full_total) = (0.0, 0.0);
    let (mut most, mut whole) = (0, 0);
    for deck in &charges.decks {
        let reduced = seconds_text(deck.reduced_seconds, "reduced", deck)?;
        reduced_total += deck.reduced_seconds.unwrap_or_default();
        let full = if deck.same {
            whole += 1;
            SAME.to_string()
        } else {
            full_total += deck.full_seconds.unwrap_or_default();
            seconds_text(deck.full_seconds, "full-deck", deck)?
        };
        if deck.kept as f64 >= MOST * deck.transistors as f64 {
            most += 1;
        }
        table.row(vec![
            deck.net.clone(),
            u8::from(deck.value).to_string(),
            deck.transistors.to_string(),
            deck.kept.to_string(),
            reduced,
            full,
        ]);
    }
    table.row(vec![
        TOTAL.to_string(),
        String::new(),
        String::new(),
        String::new(),
        format!("{:.1}", reduced_total),
        format!("{:.1}", full_total),
    ]);
    out.push_str(&table.markdown());
    let count = charges.decks.len();
    let cause = "The clocked preamble that sets the state and the clock's move to the phase under test make every net of the storage loops move at switch level, so the reduction can cut only parts that no input reaches.";
    if whole == count {
        writeln!(
            out,
            "\nEvery deck keeps the whole cell, so no search needs a twin and every error below is zero by construction. {}",
            cause
        )
        .unwrap();
    } else if most > 0 {
        let whole_text = if whole > 0 {
            format!(", {} of them the whole cell", whole)
        } else {
            String::new()
        };
        writeln!(
            out,
            "\n{} of the {} decks keep {}% or more of the transistors{}. {}",
            most,
            count,
            short(100.0 * MOST),
            whole_text,
            cause
        )
        .unwrap();
    }

    out.push_str("\n### 4.1 Error against the whole cell\n\n");
    out.push_str("The error of each reduced charge is taken against the charge that its full-deck twin found, in % of the latter. Driven cases have none, and a deck that keeps the whole cell has none to give.\n\n");
    let mut table = TextTable::new(&ERROR_HEADERS);
    for row in &charges.rows {
        let full = row.full.expect("every twin is present");
        let mut cells = key_cells(&row.key);
        cells.extend([
            charge_text(row.verdict),
            charge_text(full),
            error_text(row, full),
        ]);
        table.row(cells);
    }
    out.push_str(&table.markdown());

    out.push_str("\n### 4.2 Histogram\n\n");
    let edges = error_edges(plan.tolerance);
    let errors = twin_errors(charges);
    let counts = counts(&errors, &edges)?;
    let (low, high) = (edges[0], edges[edges.len() - 1]);
    writeln!(
        out,
        "The errors fall in the bins below, which are drawn in [{}]({}). The bins are {}% wide between {}% and {}%, the end bins are open, and a value on an edge is counted in the bin above it.",
        svg_name(&charges.cell),
        svg_name(&charges.cell),
        short(edges[1] - edges[0]),
        short(low),
        short(high)
    )
    .unwrap();
    if charges.same() > 0 {
        writeln!(
            out,
            "Each case of a deck that keeps the whole cell is counted as an error of zero."
        )
        .unwrap();
    }
    let outside = errors
        .iter()
        .filter(|error| **error < low || **error >= high)
        .count();
    if outside > 0 {
        writeln!(
            out,
            "{} of the {} errors lie at or beyond {}% and are counted in the end bins.",
            outside,
            errors.len(),
            short(high)
        )
        .unwrap();
    }
    out.push('\n');
    let mut table = TextTable::new(&BIN_HEADERS);
    for (name, count) in bin_names(&edges).into_iter().zip(counts) {
        table.row(vec![name, count.to_string()]);
    }
    out.push_str(&table.markdown());
    Ok(())
}

fn twin_missed(row: &Row, plan: &Qcrit) -> bool {
    row.full
        .is_some_and(|full| !twin_agrees(row.verdict, full, plan.tolerance, plan.q_max / FEMTO))
}

fn misses_section(out: &mut String, charges: &Charges, plan: &Qcrit) {
    out.push_str("\n## 5. Misses\n\n");
    let missed: Vec<&Row> = charges
        .rows
        .iter()
        .filter(|row| row.miss.is_some() || twin_missed(row, plan))
        .collect();
    if missed.is_empty() {
        writeln!(
            out,
            "{} ({}%) of its full-deck twin.",
            NO_MISS,
            short(100.0 * plan.tolerance)
        )
        .unwrap();
        return;
    }
    writeln!(
        out,
        "The cases below failed their full-netlist check or lie outside qcrit.tolerance ({}%) of their full-deck twin. Their charges above are those of the reduced deck.\n",
        short(100.0 * plan.tolerance)
    )
    .unwrap();
    let mut table = TextTable::new(&MISS_HEADERS);
    for row in missed {
        let mut reasons = Vec::new();
        if let Some(miss) = &row.miss {
            reasons.push(format!("{}{}", CHECK_MISS, miss));
        }
        if twin_missed(row, plan) {
            reasons.push(TWIN_MISS.to_string());
        }
        let mut cells = key_cells(&row.key);
        cells.extend([
            charge_text(row.verdict),
            row.full.map(charge_text).unwrap_or_default(),
            reasons.join(", "),
        ]);
        table.row(cells);
    }
    out.push_str(&table.markdown());
}

/// Where the cell's netlist is read from, as the specification names it.
fn netlist_text(spec: &Spec, cell: &str) -> Result<String> {
    Ok(match spec.netlist_variant()? {
        Variant::Extracted => format!(
            "{} (sunode's extraction)",
            spec.extracted_netlist(cell).display()
        ),
        Variant::Plain => spec.kit.netlist.display().to_string(),
    })
}

/// How each state is set, pulsed and judged.
fn conditions_text(vdd: f64) -> String {
    format!(
        "Each state is stored by clocking it in, and the clock is then held low or high. The pulse starts {} us after the clock reaches the phase under test, because nets that float in a held phase reach their leakage balance only after microseconds. A case flips when the storage net and the output (left unloaded) both lie past {} V on the far side {} ns after the pulse starts. A net that does not flip at q_max is driven in that phase.",
        short(HOLD * 1e6),
        short(vdd / 2.0),
        short(SAMPLE_DELAY * 1e9)
    )
}

/// The committed report of one cell. Every case needs its full-deck twin.
pub fn report_text(
    command: &str,
    spec: &Spec,
    corner: &Corner,
    charges: &Charges,
) -> Result<String> {
    let plan = &spec.qcrit;
    let mut out = format!("# Critical charge of {}\n\n", charges.cell);
    writeln!(
        out,
        "This report is generated by `{}`. A change that moves a charge must commit the report made by the same command, and `--check` compares a fresh run with it within `qcrit.tolerance` ({}%).",
        command,
        short(100.0 * plan.tolerance)
    )
    .unwrap();

    out.push_str("\n## 1. Pulse\n\n");
    out.push_str(
        "A double-exponential current pulse, I(t) = Q / (tau_fall - tau_rise) * (exp(-t/tau_fall) - exp(-t/tau_rise)), is injected at one storage net. It discharges a net that holds 1 and charges a net that holds 0. The charge is searched by bisection on a log scale between q_min and q_max. The pulse constants are listed below.\n\n",
    );
    let mut table = TextTable::new(&CONSTANT_HEADERS);
    for (name, value) in constants(plan) {
        table.row(vec![name.to_string(), value]);
    }
    out.push_str(&table.markdown());

    out.push_str("\n## 2. Conditions\n\n");
    writeln!(
        out,
        "The cell is read from `{}` and simulated at {} ({} process, {} V). Each search runs on the cell reduced for its storage net (section 4), and each found charge is checked on the whole cell. {}",
        netlist_text(spec, &charges.cell)?,
        corner.name,
        corner.process,
        short(corner.vdd),
        conditions_text(corner.vdd)
    )
    .unwrap();
    for note in plan.note.iter().filter(|note| note.cell == charges.cell) {
        writeln!(out, "\n{}", note.text.trim()).unwrap();
    }

    out.push_str("\n## 3. Critical charge\n\n");
    out.push_str(
        "The table below gives the critical charge of each case found on the reduced deck, with its full-netlist check. Every found charge was run again on the whole cell at 0.95 Q, where the net must hold, and at 1.05 Q, where it must flip, and every driven case again at q_max. The injected error is the largest difference between the charge integrated from the source current and the pulse's charge over those runs.\n\n",
    );
    let mut table = TextTable::new(&CHARGE_HEADERS);
    for row in &charges.rows {
        let mut cells = key_cells(&row.key);
        cells.extend([
            charge_text(row.verdict),
            check_text(row),
            format!("{:.3}", 100.0 * worst_injected(row)),
        ]);
        table.row(cells);
    }
    out.push_str(&table.markdown());

    reduction_section(&mut out, charges, plan)?;
    misses_section(&mut out, charges, plan);
    Ok(out)
}

/// Terminal summary of one cell: charge by case, temperatures across.
pub fn summary(charges: &Charges, temps: &[f64]) -> String {
    let names: Vec<String> = temps
        .iter()
        .map(|temp| format!("{} C", temperature_name(*temp)))
        .collect();
    let mut headers = vec!["net", "stored", "clock"];
    headers.extend(names.iter().map(String::as_str));
    let mut table = TextTable::new(&headers);
    let mut keys: Vec<(String, bool, bool)> = Vec::new();
    for row in &charges.rows {
        let key = (row.key.net.clone(), row.key.value, row.key.clock);
        if !keys.contains(&key) {
            keys.push(key);
        }
    }
    for (net, value, clock) in keys {
        let mut cells = vec![
            net.clone(),
            u8::from(value).to_string(),
            clock_name(clock).to_string(),
        ];
        for temp in temps {
            let text = charges
                .rows
                .iter()
                .find(|row| {
                    row.key.net == net
                        && row.key.value == value
                        && row.key.clock == clock
                        && row.key.temp == temperature_name(*temp)
                })
                .map(|row| charge_text(row.verdict))
                .unwrap_or_default();
            cells.push(text);
        }
        table.row(cells);
    }
    table.render()
}

/// One line on the twins of a cell for the terminal.
pub fn twin_line(charges: &Charges, plan: &Qcrit) -> String {
    let worst = match charges.worst_twin_error() {
        Some((error, _)) if error == 0.0 => ", every charge equal to its twin's".to_string(),
        Some((error, key)) => format!(
            ", largest charge error {:+.3}% ({})",
            100.0 * error,
            key.text()
        ),
        None => String::new(),
    };
    format!(
        "{}: {} cases run on the whole cell too and {} on decks that keep it whole, {} outside the {}% of qcrit.tolerance{}",
        charges.cell,
        charges.twinned(),
        charges.same(),
        charges.twin_misses(plan).len(),
        short(100.0 * plan.tolerance),
        worst
    )
}

/// The row to add to signoff/pending for a case that missed its
/// full-netlist check.
pub fn pending_row(cell: &str, row: &Row) -> String {
    format!(
        "{}:qcrit:{}={}/{}/{}C    not met: the reduced-deck charge {} fC missed its full-netlist check: {}",
        cell,
        row.key.net,
        u8::from(row.key.value),
        clock_name(row.key.clock),
        row.key.temp,
        charge_text(row.verdict),
        row.miss.as_deref().unwrap_or_default()
    )
}

/// A committed report as read back.
#[derive(Clone, Debug, PartialEq)]
pub struct Committed {
    pub cell: String,
    pub constants: BTreeMap<String, String>,
    pub rows: BTreeMap<Key, Verdict>,
    /// Cases that missed their full-netlist check, with the runs that did.
    pub missed: BTreeMap<Key, String>,
    /// Full-deck twin of every case.
    pub full: BTreeMap<Key, Verdict>,
    /// Cases of decks that keep the whole cell.
    pub same: BTreeSet<Key>,
}

fn cells_of(line: &str) -> Option<Vec<String>> {
    let inner = line.trim().strip_prefix('|')?.strip_suffix('|')?;
    Some(
        inner
            .split('|')
            .map(|cell| cell.trim().to_string())
            .collect(),
    )
}

/// Rows of the table whose header is `headers`, each of that width.
fn table_rows(text: &str, headers: &[&str]) -> Result<Vec<(usize, Vec<String>)>> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|line| cells_of(line).is_some_and(|cells| cells == headers))
        .with_context(|| format!("no table headed {}", headers.join(" | ")))?;
    let rule = lines.get(start + 1).copied().unwrap_or_default();
    ensure!(
        cells_of(rule).is_some_and(|cells| cells.len() == headers.len()
            && cells
                .iter()
                .all(|cell| !cell.is_empty() && cell.chars().all(|c| c == '-'))),
        "line {}: the table headed {} has no rule under its header",
        start + 2,
        headers.join(" | ")
    );
    let mut rows = Vec::new();
    for (offset, line) in lines[start + 2..].iter().enumerate() {
        if line.trim().is_empty() {
            break;
        }
        let number = start + 3 + offset;
        let cells = cells_of(line)
            .with_context(|| format!("line {}: '{}' is not a table row", number, line))?;
        ensure!(
            cells.len() == headers.len(),
            "line {}: {} cells where the table has {}",
            number,
            cells.len(),
            headers.len()
        );
        rows.push((number, cells));
    }
    ensure!(
        !rows.is_empty(),
        "the table headed {} is empty",
        headers.join(" | ")
    );
    Ok(rows)
}

fn read_value(cell: &str) -> Result<bool> {
    match cell {
        "0" => Ok(false),
        "1" => Ok(true),
        other => bail!("stored value '{}' is neither 0 nor 1", other),
    }
}

/// Net, stored value, clock and temperature from the first four cells.
fn read_key(cells: &[String]) -> Result<Key> {
    ensure!(!cells[0].is_empty(), "no net");
    let value = read_value(&cells[1])?;
    let clock = match cells[2].as_str() {
        "low" => false,
        "high" => true,
        other => bail!("clock '{}' is neither low nor high", other),
    };
    let temp: f64 = cells[3]
        .parse()
        .ok()
        .filter(|temp: &f64| temp.is_finite())
        .with_context(|| format!("temperature '{}' is not a number", cells[3]))?;
    Ok(Key {
        net: cells[0].clone(),
        value,
        clock,
        temp: temperature_name(temp),
    })
}

fn read_verdict(cell: &str) -> Result<Verdict> {
    if cell == DRIVEN {
        return Ok(Verdict::Driven);
    }
    let charge: f64 = cell
        .parse()
        .ok()
        .filter(|charge: &f64| charge.is_finite() && *charge > 0.0)
        .with_context(|| format!("charge '{}' is neither a positive number nor driven", cell))?;
    Ok(Verdict::Charge(charge))
}

fn read_number(cell: &str, what: &str) -> Result<f64> {
    cell.parse()
        .ok()
        .filter(|number: &f64| number.is_finite() && *number >= 0.0)
        .with_context(|| format!("{} '{}' is not a number", what, cell))
}

fn read_count(cell: &str, what: &str) -> Result<usize> {
    cell.parse()
        .ok()
        .with_context(|| format!("{} '{}' is not a count", what, cell))
}

/// The check cell of a case: the runs that its verdict demands, or a miss
/// whose runs each name an outcome, a share and a charge.
fn read_check(cell: &str, verdict: Verdict) -> Result<Option<String>> {
    if let Some(miss) = cell.strip_prefix(MISSED) {
        for part in miss.split(", ") {
            let (words, charge) = part
                .strip_suffix(" fC)")
                .and_then(|rest| rest.split_once(" ("))
                .with_context(|| format!("missed run '{}' gives no charge in fC", part))?;
            read_verdict(charge).with_context(|| format!("missed run '{}'", part))?;
            ensure!(
                ["held", "flipped"].iter().any(|outcome| {
                    ["0.95 Q", "1.05 Q", "q_max"]
                        .iter()
                        .any(|share| words == format!("{} at {}", outcome, share))
                }),
                "missed run '{}' names no outcome and share",
                part
            );
        }
        return Ok(Some(miss.to_string()));
    }
    let passing = match verdict {
        Verdict::Charge(_) => "held at 0.95 Q, flipped at 1.05 Q",
        Verdict::Driven => "held at q_max",
    };
    ensure!(
        cell == passing,
        "check '{}' is neither '{}' nor a miss",
        cell,
        passing
    );
    Ok(None)
}

/// Bin edges from the names that `bin_names` gives.
fn read_edges(names: &[String]) -> Result<Vec<f64>> {
    let number = |text: &str| -> Result<f64> {
        text.parse()
            .ok()
            .filter(|value: &f64| value.is_finite())
            .with_context(|| format!("bin edge '{}' is not a number", text))
    };
    let mut edges = Vec::new();
    for (index, name) in names.iter().enumerate() {
        if index == 0 {
            let first = name
                .strip_prefix("below ")
                .with_context(|| format!("first bin '{}' is not 'below X'", name))?;
            edges.push(number(first)?);
        } else if index == names.len() - 1 {
            let last = name
                .strip_suffix(" and above")
                .with_context(|| format!("last bin '{}' is not 'X and above'", name))?;
            ensure!(
                edges.last() == Some(&number(last)?),
                "last bin '{}' does not start where the one before ends",
                name
            );
        } else {
            let (low, high) = name
                .split_once(" to ")
                .with_context(|| format!("bin '{}' is not 'X to Y'", name))?;
            ensure!(
                edges.last() == Some(&number(low)?),
                "bin '{}' does not start where the one before ends",
                name
            );
            edges.push(number(high)?);
        }
    }
    ensure!(names.len() >= 2, "the histogram has fewer than two bins");
    Ok(edges)
}

pub fn parse_report(text: &str) -> Result<Committed> {
    let cell = text
        .lines()
        .next()
        .and_then(|line| line.strip_prefix("# Critical charge of "))
        .map(str::trim)
        .filter(|name| !name.is_empty() && !name.contains(char::is_whitespace))
        .context("the first line is not '# Critical charge of CELL'")?
        .to_string();

    let mut constants = BTreeMap::new();
    for (number, cells) in table_rows(text, &CONSTANT_HEADERS)? {
        ensure!(
            constants
                .insert(cells[0].clone(), cells[1].clone())
                .is_none(),
            "line {}: constant {} is given twice",
            number,
            cells[0]
        );
    }

    // Charges and their checks
    let mut rows = BTreeMap::new();
    let mut missed = BTreeMap::new();
    for (number, cells) in table_rows(text, &CHARGE_HEADERS)? {
        let result = (|| -> Result<(Key, Verdict)> {
            let key = read_key(&cells)?;
            let verdict = read_verdict(&cells[4])?;
            if let Some(miss) = read_check(&cells[5], verdict)? {
                missed.insert(key.clone(), miss);
            }
            read_number(&cells[6], "injected error")?;
            Ok((key, verdict))
        })();
        let (key, verdict) = result.with_context(|| format!("line {}", number))?;
        let text = key.text();
        ensure!(
            rows.insert(key, verdict).is_none(),
            "line {}: {} is given twice",
            number,
            text
        );
    }

    // Decks
    let decks: BTreeSet<(String, bool)> = rows
        .keys()
        .map(|key| (key.net.clone(), key.value))
        .collect();
    let mut seen = BTreeSet::new();
    let mut whole = BTreeSet::new();
    let (mut reduced_total, mut full_total) = (0.0, 0.0);
    let mut totals = None;
    for (number, cells) in table_rows(text, &DECK_HEADERS)? {
        let result = (|| -> Result<()> {
            if cells[0] == TOTAL {
                ensure!(totals.is_none(), "a second total");
                totals = Some((
                    read_number(&cells[4], "total")?,
                    read_number(&cells[5], "total")?,
                ));
                return Ok(());
            }
            ensure!(totals.is_none(), "a deck after the total");
            let deck = (cells[0].clone(), read_value(&cells[1])?);
            ensure!(
                decks.contains(&deck),
                "{} at {} has no case in the charge table",
                deck.0,
                u8::from(deck.1)
            );
            ensure!(
                seen.insert(deck.clone()),
                "{} at {} is given twice",
                deck.0,
                u8::from(deck.1)
            );
            let transistors = read_count(&cells[2], "transistor count")?;
            let kept = read_count(&cells[3], "kept count")?;
            ensure!(
                kept <= transistors,
                "keeps {} of {} transistors",
                kept,
                transistors
            );
            reduced_total += read_number(&cells[4], "core-seconds")?;
            if cells[5] == SAME {
                ensure!(
                    kept == transistors,
                    "keeps {} of {} transistors, so it is not the same deck",
                    kept,
                    transistors
                );
                whole.insert(deck);
            } else {
                full_total += read_number(&cells[5], "core-seconds")?;
            }
            Ok(())
        })();
        result.with_context(|| format!("line {}", number))?;
    }
    if let Some((net, value)) = decks.difference(&seen).next() {
        bail!(
            "{} at {} has no row in the deck table",
            net,
            u8::from(*value)
        );
    }
    // Each row and the total are rounded to 0.1 s
    let (reduced, full) = totals.context("the deck table has no total")?;
    let slack = 0.05 * (seen.len() + 1) as f64 + 1e-9;
    ensure!(
        (reduced - reduced_total).abs() <= slack && (full - full_total).abs() <= slack,
        "the deck table's totals {:.1} and {:.1} are not the sums of its rows, {:.1} and {:.1}",
        reduced,
        full,
        reduced_total,
        full_total
    );

    // Twins and their errors
    let mut twins = BTreeMap::new();
    let mut same = BTreeSet::new();
    let mut errors = Vec::new();
    for (number, cells) in table_rows(text, &ERROR_HEADERS)? {
        let result = (|| -> Result<(Key, Verdict)> {
            let key = read_key(&cells)?;
            let reduced = read_verdict(&cells[4])?;
            let full = read_verdict(&cells[5])?;
            ensure!(
                rows.get(&key) == Some(&reduced),
                "{} is {} here and not in the charge table",
                key.text(),
                charge_text(reduced)
            );
            let deck = (key.net.clone(), key.value);
            let row = Row {
                key: key.clone(),
                verdict: reduced,
                checks: Vec::new(),
                miss: None,
                full: Some(full),
                same: whole.contains(&deck),
            };
            if row.same {
                ensure!(
                    reduced == full,
                    "a deck that keeps the whole cell differs from itself"
                );
                same.insert(key.clone());
            }
            let expected = error_text(&row, full);
            ensure!(
                cells[6] == expected,
                "error '{}' where the charges give '{}'",
                cells[6],
                expected
            );
            if let (Verdict::Charge(reduced), Verdict::Charge(full)) = (reduced, full) {
                errors.push(100.0 * twin_error(reduced, full));
            }
            Ok((key, full))
        })();
        let (key, full) = result.with_context(|| format!("line {}", number))?;
        let text = key.text();
        ensure!(
            twins.insert(key, full).is_none(),
            "line {}: {} is given twice",
            number,
            text
        );
    }
    for key in rows.keys() {
        ensure!(
            twins.contains_key(key),
            "{} has no full-deck twin in the reduction section",
            key.text()
        );
    }

    // Histogram
    let bins = table_rows(text, &BIN_HEADERS)?;
    let names: Vec<String> = bins.iter().map(|(_, cells)| cells[0].clone()).collect();
    let edges = read_edges(&names).context("the histogram")?;
    let recounted = counts(&errors, &edges).context("the histogram")?;
    for ((number, cells), count) in bins.iter().zip(recounted) {
        let given =
            read_count(&cells[1], "case count").with_context(|| format!("line {}", number))?;
        ensure!(
            given == count,
            "line {}: bin {} counts {} cases where the errors give {}",
            number,
            cells[0],
            given,
            count
        );
    }

    // Misses
    match table_rows(text, &MISS_HEADERS) {
        Ok(listed) => {
            let mut listed_missed = BTreeSet::new();
            for (number, cells) in listed {
                let key = read_key(&cells).with_context(|| format!("line {}", number))?;
                ensure!(
                    rows.contains_key(&key),
                    "line {}: {} has no case in the charge table",
                    number,
                    key.text()
                );
                if cells[6].contains(CHECK_MISS) {
                    listed_missed.insert(key);
                }
            }
            let marked: BTreeSet<Key> = missed.keys().cloned().collect();
            ensure!(
                listed_missed == marked,
                "the misses listed in section 5 are not those of the charge table"
            );
        }
        Err(_) => {
            ensure!(
                text.contains(NO_MISS),
                "section 5 neither lists misses nor says that there are none"
            );
            ensure!(
                missed.is_empty(),
                "section 5 says that there are no misses, and the charge table has {}",
                missed.len()
            );
        }
    }

    Ok(Committed {
        cell,
        constants,
        rows,
        missed,
        full: twins,
        same,
    })
}

/// A fresh charge lies within `tolerance` of its committed reference,
/// relative to the reference.
pub fn within(reference: f64, fresh: f64, tolerance: f64) -> bool {
    reference > 0.0 && (fresh - reference).abs() <= tolerance * reference
}

/// Outcomes and shares of the runs of a miss, without their charges.
fn miss_kind(miss: &str) -> Vec<&str> {
    miss.split(", ")
        .map(|part| part.split(" (").next().unwrap_or(part))
        .collect()
}

fn verdict_problem(
    case: &str,
    what: &str,
    committed: Verdict,
    fresh: Verdict,
    plan: &Qcrit,
) -> Option<String> {
    match (committed, fresh) {
        (Verdict::Driven, Verdict::Driven) => None,
        (Verdict::Driven, Verdict::Charge(charge)) => Some(format!(
            "{}: {}flips at {:.4} fC where the committed report has it driven",
            case, what, charge
        )),
        (Verdict::Charge(reference), Verdict::Driven) => Some(format!(
            "{}: {}driven where the committed report has {:.4} fC",
            case, what, reference
        )),
        (Verdict::Charge(reference), Verdict::Charge(charge)) => {
            (!within(reference, charge, plan.tolerance)).then(|| {
                format!(
                    "{}: {}{:.4} fC against {:.4} fC committed, {:.2}% off, beyond qcrit.tolerance of {}%",
                    case,
                    what,
                    charge,
                    reference,
                    100.0 * (charge - reference).abs() / reference,
                    short(100.0 * plan.tolerance)
                )
            })
        }
    }
}

/// Differences between a fresh run and the committed report: pulse
/// constants, cases on one side only, driven verdicts that differ, charges
/// and full-deck twins beyond `qcrit.tolerance`, and misses of the
/// full-netlist check that are not the committed ones. Empty when the run
/// matches.
pub fn compare(committed: &Committed, fresh: &Charges, plan: &Qcrit) -> Vec<String> {
    let mut problems = Vec::new();
    if committed.cell != fresh.cell {
        problems.push(format!(
            "the committed report is of {}, not {}",
            committed.cell, fresh.cell
        ));
    }
    for (name, value) in constants(plan) {
        match committed.constants.get(name) {
            Some(text) if *text == value => {}
            Some(text) => problems.push(format!(
                "the committed report was made with {} {}, the specification gives {}",
                name, text, value
            )),
            None => problems.push(format!("the committed report gives no {}", name)),
        }
    }

    let mut seen = Vec::new();
    for row in &fresh.rows {
        seen.push(&row.key);
        let case = row.key.text();
        let Some(reference) = committed.rows.get(&row.key) else {
            problems.push(format!("{}: missing from the committed report", case));
            continue;
        };
        problems.extend(verdict_problem(&case, "", *reference, row.verdict, plan));
        if let (Some(full), Some(reference), false) =
            (row.full, committed.full.get(&row.key), row.same)
        {
            problems.extend(verdict_problem(
                &case,
                "the whole cell ",
                *reference,
                full,
                plan,
            ));
        }
        match (&row.miss, committed.missed.get(&row.key)) {
            (Some(miss), None) => problems.push(format!(
                "{}: full-netlist check {}, where the committed report has it passing",
                case, miss
            )),
            (None, Some(_)) => problems.push(format!(
                "{}: passes its full-netlist check, where the committed report lists a miss",
                case
            )),
            (Some(miss), Some(listed)) if miss_kind(miss) != miss_kind(listed) => {
                problems.push(format!(
                    "{}: full-netlist check {}, where the committed report lists {}",
                    case, miss, listed
                ))
            }
            _ => {}
        }
    }
    for key in committed.rows.keys() {
        if !seen.contains(&key) {
            problems.push(format!(
                "{}: in the committed report but not measured",
                key.text()
            ));
        }
    }
    problems
}

/// Reads the committed report at `path` and compares a fresh run with it.
/// A missing or garbled report is one problem.
pub fn check_against(path: &Path, fresh: &Charges, plan: &Qcrit) -> Vec<String> {
    std::fs::read_to_string(path)
        .with_context(|| format!("reading the committed report {}", path.display()))
        .and_then(|text| parse_report(&text).with_context(|| format!("{}", path.display())))
        .map(|committed| compare(&committed, fresh, plan))
        .unwrap_or_else(|error| vec![format!("{:#}", error)])
}
