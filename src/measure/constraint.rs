// ---------------------------------------------------------------------------
// constraint.rs   setup, hold, recovery, removal and pulse-width searches
// ---------------------------------------------------------------------------

use std::collections::BTreeSet;
use std::fmt::Write;

use anyhow::{bail, ensure, Context, Result};

use crate::deck::{self, Bench, Stimulus};
use crate::liberty::header::Header;
use crate::liberty::table::Table;
use crate::logic::{Arc, CellKind, Edge, Sequential, TimingType, Vector};
use crate::sim::{Job, Pool, Values};
use crate::spec::Spec;

pub const CONSTRAINT: &str = include_str!("../../decks/constraint.sp");
pub const PULSE: &str = include_str!("../../decks/pulse.sp");
pub const EDGE: &str = include_str!("../../decks/criteria/edge.sp");
pub const CLEAN_EDGE: &str = include_str!("../../decks/criteria/clean_edge.sp");
pub const STEADY: &str = include_str!("../../decks/criteria/steady.sp");
pub const FOLLOW: &str = include_str!("../../decks/criteria/follow.sp");
pub const BISECT: &str = include_str!("../../decks/tries/bisect.sp");
pub const CHECK: &str = include_str!("../../decks/tries/check.sp");

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

/// Growth of the delay over the reference that still passes.
pub const PUSH_OUT: f64 = 0.10;
/// Largest excursion of the output, as a share of the swing.
pub const GLITCH: f64 = 0.10;
/// Distance from the rail, as a share of the swing, of a settled output.
pub const SETTLED: f64 = 0.10;
/// The glitch window of an output edge opens once the output is this close
/// to its new rail, so that the edge's own tail is not taken for a glitch.
pub const ARRIVED: f64 = 0.05;

/// Distance of each bracket end beyond both full ramps, in seconds.
pub const REACH: f64 = 0.5e-9;
/// Time left for the output after the later ramp ends, in seconds.
pub const WINDOW: f64 = 2e-9;
/// Transient step and largest internal step, in seconds.
pub const STEP: f64 = 5e-12;
pub const MAX_STEP: f64 = 100e-12;

// ---------------------------------------------------------------------------
// Checks and their pass criteria
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Check {
    Setup,
    Hold,
    Recovery,
    Removal,
    PulseWidth,
}

impl Check {
    pub fn of(timing_type: TimingType) -> Result<Check> {
        Ok(match timing_type {
            TimingType::SetupRising | TimingType::SetupFalling => Check::Setup,
            TimingType::HoldRising | TimingType::HoldFalling => Check::Hold,
            TimingType::RecoveryRising | TimingType::RecoveryFalling => Check::Recovery,
            TimingType::RemovalRising | TimingType::RemovalFalling => Check::Removal,
            TimingType::MinPulseWidth => Check::PulseWidth,
            other => bail!("{} is not a constraint", other.liberty()),
        })
    }
}

/// What a passing run does at the output.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Rule {
    /// The output makes its edge within the push-out. With `clean`, it
    /// also makes no excursion once it has arrived.
    Edge { clean: bool },
    /// The output keeps its old level with no glitch.
    Steady,
    /// The output follows both edges of a pulse: it reaches the far rail
    /// and comes back within the push-out.
    Follow,
}

/// Values that one transient of a search prints.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Run {
    /// Offset or pulse width, in seconds.
    pub quantity: f64,
    /// Output voltage before the first measured ramp.
    pub initial: f64,
    /// Output voltage at the stop time.
    pub last: f64,
    /// Seconds from the reference edge to the output's last crossing, or
    /// to the stop time when it never crossed.
    pub delay: Option<f64>,
    /// Largest distance in volts of the output from its rail.
    pub excursion: Option<f64>,
    /// Largest distance in volts of the output from its old rail.
    pub peak: Option<f64>,
    /// The deck's own decision.
    pub pass: bool,
}

/// What a run's decision compares against: levels in volts and the
/// push-out as a factor of the reference delay.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Limits {
    /// Rail that a passing run ends at.
    pub rail: f64,
    /// Largest distance of the final level from that rail.
    pub band: f64,
    pub push_out: f64,
    pub glitch: f64,
    /// Smallest swing of a pulse away from the old rail.
    pub peak: f64,
}

/// Relative distance of a printed limit from the criterion's own.
const LIMIT_MATCH: f64 = 1e-12;

/// Pass criterion of one check and one vector.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Criterion {
    pub check: Check,
    pub rule: Rule,
    pub vdd: f64,
    /// Output level before the measured ramps.
    pub before: bool,
    /// Output level that a passing run ends at.
    pub after: bool,
}

impl Criterion {
    pub fn new(check: Check, kind: CellKind, vector: &Vector, vdd: f64) -> Result<Criterion> {
        ensure!(vdd > 0.0, "supply {} V is not positive", vdd);
        if let Some(edge) = vector.output_edge {
            ensure!(
                edge.to_level() != vector.output_before,
                "{} is already {} before its {} edge",
                vector.output,
                u8::from(vector.output_before),
                edge.name()
            );
        }

        // A gated clock returns to its old level after a clock pulse, so
        // the vector may name the edge that answers the first clock edge
        // or none at all
        let rule = match (check, kind, vector.output_edge) {
            // A low clock pulse that must let the latch take a new enable
            // answers only at its closing edge, like a capture
            (Check::PulseWidth, kind, Some(edge))
                if kind.returns_with_clock() && edge != vector.related_edge =>
            {
                Rule::Edge { clean: true }
            }
            (Check::PulseWidth, kind, _) if kind.returns_with_clock() => Rule::Follow,
            (Check::PulseWidth, _, None) => bail!(
                "a pulse-width vector needs an output edge on {}",
                vector.output
            ),
            (Check::Removal, _, Some(_)) => bail!(
                "a removal vector keeps the forced level on {}, so it has no output edge",
                vector.output
            ),
            (_, _, None) => Rule::Steady,
            (Check::Setup | Check::Recovery, CellKind::FlipFlop, Some(_)) => {
                Rule::Edge { clean: false }
            }
            (_, _, Some(_)) => Rule::Edge { clean: true },
        };
        let after = match rule {
            Rule::Edge { .. } => vector.output_edge.map(Edge::to_level).unwrap(),
            Rule::Steady | Rule::Follow => vector.output_before,
        };
        Ok(Criterion {
            check,
            rule,
            vdd,
            before: vector.output_before,
            after,
        })
    }

    /// The output makes an edge whose delay counts.
    pub fn timed(&self) -> bool {
        self.rule != Rule::Steady
    }

    pub fn counts_glitch(&self) -> bool {
        matches!(self.rule, Rule::Steady | Rule::Edge { clean: true })
    }

    pub fn counts_peak(&self) -> bool {
        self.rule == Rule::Follow
    }

    /// Edge of the output whose delay counts, or that a glitch would make.
    pub fn output_edge(&self) -> Edge {
        let rising = match self.rule {
            Rule::Edge { .. } => self.after,
            Rule::Steady => !self.before,
            Rule::Follow => self.before,
        };
        if rising {
            Edge::Rise
        } else {
            Edge::Fall
        }
    }

    fn rail(&self, level: bool) -> f64 {
        if level {
            self.vdd
        } else {
            0.0
        }
    }

    /// A run that did not start from the old output level has a broken
    /// preamble, which is an error rather than a failing step.
    pub fn started(&self, run: &Run) -> Result<()> {
        let distance = (run.initial - self.rail(self.before)).abs();
        ensure!(
            distance <= SETTLED * self.vdd,
            "output starts at {:.4} V, {:.4} V from its old rail",
            run.initial,
            distance
        );
        Ok(())
    }

    /// The criterion's own limits.
    pub fn limits(&self) -> Limits {
        Limits {
            rail: self.rail(self.after),
            band: SETTLED * self.vdd,
            push_out: 1.0 + PUSH_OUT,
            glitch: GLITCH * self.vdd,
            peak: (1.0 - SETTLED) * self.vdd,
        }
    }

    /// Limits that the decision reads, by the name that the deck prints
    /// after `limit_`.
    pub fn limit_fields(&self) -> Vec<(&'static str, f64)> {
        let limits = self.limits();
        let mut fields = vec![("rail", limits.rail), ("band", limits.band)];
        if self.timed() {
            fields.push(("push_out", limits.push_out));
        }
        if self.counts_glitch() {
            fields.push(("glitch", limits.glitch));
        }
        if self.counts_peak() {
            fields.push(("peak", limits.peak));
        }
        fields
    }

    pub fn limit_names(&self) -> Vec<String> {
        self.limit_fields()
            .iter()
            .map(|(field, _)| format!("limit_{}", field))
            .collect()
    }

    /// Control lines that make and print the limit vectors once, before the
    /// first run.
    pub fn limit_lines(&self) -> String {
        let fields = self.limit_fields();
        let mut out = String::new();
        for (field, value) in &fields {
            writeln!(out, "let limit_{} = {}", field, deck::number(*value)).unwrap();
        }
        let names: Vec<&str> = fields.iter().map(|(field, _)| *field).collect();
        writeln!(out, "foreach field {}", names.join(" ")).unwrap();
        out.push_str("  echo -n \"value: \"\n  print limit_$field\nend");
        out
    }

    /// Decides a run against the criterion's own limits.
    pub fn passes(&self, run: &Run, reference: Option<f64>) -> Result<bool> {
        self.decides(run, reference, &self.limits())
    }

    /// Decides a run against `limits`, as the deck's pass line does.
    pub fn decides(&self, run: &Run, reference: Option<f64>, limits: &Limits) -> Result<bool> {
        let mut pass = (run.last - limits.rail).abs() <= limits.band;
        if self.timed() {
            let delay = run.delay.context("no delay printed")?;
            let reference = reference.context("no reference delay")?;
            ensure!(
                reference > 0.0,
                "reference delay {:e} s is not positive",
                reference
            );
            pass &= delay <= limits.push_out * reference;
        }
        if self.counts_glitch() {
            let excursion = run.excursion.context("no excursion printed")?;
            pass &= excursion <= limits.glitch;
        }
        if self.counts_peak() {
            let peak = run.peak.context("no peak printed")?;
            pass &= peak >= limits.peak;
        }
        Ok(pass)
    }

    /// Names that each run prints after its point and label.
    pub fn fields(&self, quantity: &str) -> Vec<String> {
        let mut fields = vec![quantity.to_string(), "initial".into(), "final".into()];
        if self.timed() {
            fields.push("delay".into());
        }
        if self.counts_glitch() {
            fields.push("excursion".into());
        }
        if self.counts_peak() {
            fields.push("peak".into());
        }
        fields.push("pass".into());
        fields
    }

    /// Snippet of `decks/criteria/` that measures and decides one run.
    pub fn template(&self) -> &'static str {
        match self.rule {
            Rule::Edge { clean: false } => EDGE,
            Rule::Edge { clean: true } => CLEAN_EDGE,
            Rule::Steady => STEADY,
            Rule::Follow => FOLLOW,
        }
    }

    /// Control lines that measure one run, decide it against the vectors
    /// of `limit_lines` as `decides` does and print it as `Run::read`
    /// expects.
    pub fn measurement(&self, output: &str, threshold: f64, quantity: &str) -> Result<String> {
        let mut values = vec![
            ("output", output.to_string()),
            ("quantity", quantity.to_string()),
        ];

        // Arrival towards the final rail
        if self.timed() {
            let (toward, away, direction) = if self.after {
                ("gt", "lt", "rise")
            } else {
                ("lt", "gt", "fall")
            };
            values.push(("toward", toward.to_string()));
            values.push(("level", deck::number(threshold)));
            values.push(("direction", direction.to_string()));
            if self.counts_peak() {
                values.push(("away", away.to_string()));
            }
        }

        // Glitch window and pulse swing
        if self.counts_glitch() && self.timed() {
            values.push(("arrived", deck::number(ARRIVED * self.vdd)));
        }
        if self.counts_peak() {
            values.push(("old_rail", deck::number(self.rail(self.before))));
        }
        deck::fill(self.template(), &values)
    }
}

impl Run {
    /// Reads the run printed under `prefix` (point and label).
    pub fn read(
        values: &Values,
        prefix: &str,
        quantity: &str,
        criterion: &Criterion,
    ) -> Result<Run> {
        let get = |field: &str| -> Result<f64> {
            let name = format!("{}_{}", prefix, field);
            let value = *values
                .get(&name)
                .with_context(|| format!("{} was not printed", name))?;
            ensure!(value.is_finite(), "{} is {}", name, value);
            Ok(value)
        };
        let optional = |wanted: bool, field: &str| -> Result<Option<f64>> {
            if wanted {
                get(field).map(Some)
            } else {
                Ok(None)
            }
        };
        let pass = get("pass")?;
        ensure!(
            pass == 0.0 || pass == 1.0,
            "{}_pass is {}, neither 0 nor 1",
            prefix,
            pass
        );
        Ok(Run {
            quantity: get(quantity)?,
            initial: get("initial")?,
            last: get("final")?,
            delay: optional(criterion.timed(), "delay")?,
            excursion: optional(criterion.counts_glitch(), "excursion")?,
            peak: optional(criterion.counts_peak(), "peak")?,
            pass: pass == 1.0,
        })
    }
}

impl Limits {
    /// Reads the limits that a search deck printed. ngspice's number reader
    /// is not correctly rounded (1.95e0 reads one unit in the last place
    /// high), so the replay compares against these rather than its own,
    /// which each must lie within LIMIT_MATCH of.
    pub fn read(values: &Values, criterion: &Criterion) -> Result<Limits> {
        let mut limits = criterion.limits();
        for (field, own) in criterion.limit_fields() {
            let name = format!("limit_{}", field);
            let printed = *values
                .get(&name)
                .with_context(|| format!("{} was not printed", name))?;
            ensure!(
                (printed - own).abs() <= LIMIT_MATCH * own.abs().max(1.0),
                "{} is {:e}, the criterion's is {:e}",
                name,
                printed,
                own
            );
            match field {
                "rail" => limits.rail = printed,
                "band" => limits.band = printed,
                "push_out" => limits.push_out = printed,
                "glitch" => limits.glitch = printed,
                "peak" => limits.peak = printed,
                other => bail!("no limit is named {}", other),
            }
        }
        Ok(limits)
    }
}

// ---------------------------------------------------------------------------
// Bisection replay
// ---------------------------------------------------------------------------

/// Passing (long) and failing (short) ends of a search, in seconds.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Bracket {
    pub long: f64,
    pub short: f64,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum BracketEnd {
    Long,
    Short,
}

/// Result of one search point.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Answer {
    /// Offset or width of the last passing run, in seconds.
    pub value: f64,
    /// Delay of the long run, in seconds, where the criterion counts one.
    pub reference: Option<f64>,
    /// Set when every step failed (the answer is the long end) or every
    /// step passed (the answer lies one step from the short end).
    pub edge: Option<BracketEnd>,
    /// Width of the last bracket, between the answer and the last failing
    /// offset or width, in seconds.
    pub last_bracket: f64,
}

/// Bisection steps that a window of `window` seconds needs for a last
/// bracket of at most `resolution` seconds. The count halves the window
/// exactly as the search does, so no rounding of a logarithm enters it.
pub fn step_count(window: f64, resolution: f64) -> Result<usize> {
    ensure!(
        resolution.is_finite() && resolution > 0.0,
        "resolution {:e} s is not a positive number",
        resolution
    );
    ensure!(
        window.is_finite() && window > 0.0,
        "search window {:e} s is not a positive number",
        window
    );
    let mut steps = 0;
    let mut bracket = window;
    while bracket > resolution {
        bracket /= 2.0;
        steps += 1;
    }
    Ok(steps)
}

/// Labels of the three runs of a gate point.
pub const CHECK_LABELS: [&str; 3] = ["long", "above", "below"];

pub fn labels(steps: usize) -> Vec<String> {
    let mut labels = vec!["long".to_string(), "short".to_string()];
    labels.extend((1..=steps).map(|step| format!("step_{}", step)));
    labels
}

/// Every name that one point of a search prints.
pub fn names(point: &str, quantity: &str, steps: usize, criterion: &Criterion) -> Vec<String> {
    let mut names = Vec::new();
    for label in labels(steps) {
        for field in criterion.fields(quantity) {
            names.push(format!("{}_{}_{}", point, label, field));
        }
    }
    names
}

/// Repeats a search from the values that its deck printed. Every run must
/// be present, start from the old output level, sit at the offset that the
/// decisions before it give and carry the decision that the criterion
/// gives. The answer is the replay's, never the deck's. Values are printed
/// with 17 digits after the point, which carries every double exactly, so
/// the replay compares the numbers that the deck compared.
pub fn replay(
    values: &Values,
    point: &str,
    quantity: &str,
    bracket: Bracket,
    steps: usize,
    criterion: &Criterion,
) -> Result<Answer> {
    ensure!(
        bracket.long > bracket.short,
        "{}: long end {:e} s is not above short end {:e} s",
        point,
        bracket.long,
        bracket.short
    );
    let span = bracket.long - bracket.short;
    let tolerance = 1e-5 * span;

    let read = |label: &str, at: f64| -> Result<Run> {
        let run = Run::read(values, &format!("{}_{}", point, label), quantity, criterion)?;
        ensure!(
            (run.quantity - at).abs() <= tolerance,
            "{} {} ran at {:e} s, the search gives {:e} s",
            label,
            quantity,
            run.quantity,
            at
        );
        criterion.started(&run).with_context(|| label.to_string())?;
        Ok(run)
    };
    let decide =
        |label: &str, run: &Run, reference: Option<f64>, limits: &Limits| -> Result<bool> {
            let pass = criterion
                .decides(run, reference, limits)
                .with_context(|| label.to_string())?;
            ensure!(
                pass == run.pass,
                "{}: the deck decided {} and the replay {}",
                label,
                verdict(run.pass),
                verdict(pass)
            );
            Ok(pass)
        };

    let result = (|| -> Result<Answer> {
        let limits = Limits::read(values, criterion)?;

        // Bracket ends
        let long = read("long", bracket.long)?;
        let reference = if criterion.timed() { long.delay } else { None };
        if !decide("long", &long, reference, &limits)? {
            bail!(
                "the bracket does not bracket: the long {} {:e} s fails",
                quantity,
                bracket.long
            );
        }
        let short = read("short", bracket.short)?;
        if decide("short", &short, reference, &limits)? {
            bail!(
                "the bracket does not bracket: the short {} {:e} s passes",
                quantity,
                bracket.short
            );
        }

        // Bisection steps
        let (mut good, mut bad) = (bracket.long, bracket.short);
        for step in 1..=steps {
            let label = format!("step_{}", step);
            let at = (good + bad) / 2.0;
            let run = read(&label, at)?;
            if decide(&label, &run, reference, &limits)? {
                good = at;
            } else {
                bad = at;
            }
        }
        let extra = format!("{}_step_{}_{}", point, steps + 1, quantity);
        ensure!(
            !values.contains_key(&extra),
            "{} was printed, beyond the {} steps",
            extra,
            steps
        );

        let edge = if good == bracket.long {
            Some(BracketEnd::Long)
        } else if bad == bracket.short {
            Some(BracketEnd::Short)
        } else {
            None
        };
        Ok(Answer {
            value: good,
            reference,
            edge,
            last_bracket: good - bad,
        })
    })();
    result.with_context(|| format!("search {}", point))
}

fn verdict(pass: bool) -> &'static str {
    if pass {
        "pass"
    } else {
        "fail"
    }
}

// ---------------------------------------------------------------------------
// Ramps
// ---------------------------------------------------------------------------

/// Full-swing duration in seconds of an input edge whose library slew is
/// `slew` ns.
pub fn ramp(header: &Header, edge: Edge, slew: f64) -> Result<f64> {
    ensure!(slew > 0.0, "slew {} ns is not positive", slew);
    let span = match edge {
        Edge::Rise => header.slew_upper_rise - header.slew_lower_rise,
        Edge::Fall => header.slew_upper_fall - header.slew_lower_fall,
    };
    ensure!(
        span > 0.0 && span <= 1.0,
        "slew thresholds of the {} edge span {}",
        edge.name(),
        span
    );
    ensure!(
        header.slew_derate > 0.0,
        "slew derate {} is not positive",
        header.slew_derate
    );
    Ok(slew * 1e-9 * header.slew_derate / span)
}

/// Share of the full ramp, from its start, at which an input edge crosses
/// its threshold.
pub fn lead(header: &Header, edge: Edge) -> f64 {
    match edge {
        Edge::Rise => header.input_threshold_rise,
        Edge::Fall => 1.0 - header.input_threshold_fall,
    }
}

fn output_threshold(header: &Header, edge: Edge, vdd: f64) -> f64 {
    match edge {
        Edge::Rise => header.output_threshold_rise * vdd,
        Edge::Fall => header.output_threshold_fall * vdd,
    }
}

/// One value of every point, as a `compose` list.
fn column(points: &[Point], value: fn(&Point) -> f64) -> String {
    deck::list(&points.iter().map(value).collect::<Vec<_>>())
}

fn level_before(vector: &Vector, pin: &str) -> Result<bool> {
    vector
        .start
        .get(pin)
        .copied()
        .with_context(|| format!("{} is not driven by the start vector", pin))
}

/// Pins of a latch or clock-gate vector against the sequential group.
fn roles(sequential: &Sequential, check: Check, edge: Edge, vector: &Vector) -> Result<()> {
    let (clock, output) = (&sequential.clock, &sequential.output);
    match sequential.kind {
        CellKind::FlipFlop => {}
        CellKind::Latch => {
            ensure!(
                vector.related == *clock,
                "a latch check runs against its enable {}, the vector against {}",
                clock,
                vector.related
            );
        }
        CellKind::ClockGate => {
            ensure!(
                vector.related == *clock && vector.output == *output,
                "a clock-gate check drives {} and reads {}, the vector drives {} and reads {}",
                clock,
                output,
                vector.related,
                vector.output
            );

            // The gated clock must follow the clock: high pulse from low,
            // low pulse from high. A low pulse that lets the latch take a
            // new enable starts with the gated clock low and ends with it
            // high.
            if check == Check::PulseWidth {
                let taking = edge == Edge::Fall
                    && !vector.output_before
                    && vector.output_edge == Some(Edge::Rise);
                if taking {
                    return Ok(());
                }
                ensure!(
                    vector.output_before == level_before(vector, clock)?
                        && vector.output_edge.is_none_or(|answer| answer == edge),
                    "{} does not follow {} in the {} pulse",
                    output,
                    clock,
                    if edge.to_level() { "high" } else { "low" }
                );
                return Ok(());
            }

            // A runt counts only while the clock is high, so the clock
            // rises and stays high to the end of the run
            ensure!(
                vector.related_edge == Edge::Rise,
                "a clock-gate check runs against the rising edge of {}",
                clock
            );
            ensure!(
                !vector.output_before,
                "{} is high before {} rises",
                output,
                clock
            );
        }
    }
    Ok(())
}

// ---------------------------------------------------------------------------
// Searches
// ---------------------------------------------------------------------------

/// One point of a table: library slews in ns, the bracket in seconds and
/// the deck parameters that the point sets.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub related_slew: f64,
    /// None for a pulse width, whose only slew is its pin's own.
    pub constrained_slew: Option<f64>,
    pub bracket: Bracket,
    /// Full ramps in seconds of the related and the constrained edge, or
    /// of the pulse's first and second edge.
    pub first_ramp: f64,
    pub second_ramp: f64,
    /// Threshold crossing of the related edge, or the pulse's first edge,
    /// in seconds.
    pub edge_time: f64,
    /// Bisection steps that the bracket needs for the resolution.
    pub steps: usize,
}

/// One constraint table and the ngspice job that searches it.
#[derive(Clone, Debug)]
pub struct Search {
    pub kind: CellKind,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: TimingType,
    /// Rise for rise_constraint and Fall for fall_constraint. Of a pulse
    /// width, Rise is the high pulse.
    pub edge: Edge,
    pub criterion: Criterion,
    pub quantity: &'static str,
    pub points: Vec<Point>,
    /// Time in seconds at which the output's old level is read.
    pub base: f64,
    pub job: Job,
    /// Start levels and edges of the searched vector, for reports.
    pub side_state: String,
}

/// A finished table. Indexes are library slews in ns: index_1 the related
/// pin's, index_2 the constrained pin's (empty for a pulse width).
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintTable {
    pub pin: String,
    pub related_pin: String,
    pub timing_type: TimingType,
    pub edge: Edge,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// Row-major over index_1, then index_2.
    pub answers: Vec<Answer>,
    /// Transients of the searches behind the table.
    pub runs: usize,
}

impl ConstraintTable {
    /// Same pin, related pin, timing type and edge.
    pub fn same_table(&self, other: &ConstraintTable) -> bool {
        self.pin == other.pin
            && self.related_pin == other.related_pin
            && self.timing_type == other.timing_type
            && self.edge == other.edge
    }

    /// The table's name, as `table_name` gives it.
    pub fn name(&self) -> String {
        table_name(self.timing_type, &self.related_pin, &self.pin, self.edge)
    }

    /// Widest last bracket of the table's answers, in ns.
    pub fn widest_bracket(&self) -> f64 {
        self.answers
            .iter()
            .map(|answer| answer.last_bracket * 1e9)
            .fold(0.0, f64::max)
    }

    /// Values in ns, in the order of `answers`.
    pub fn values(&self) -> Vec<f64> {
        self.answers
            .iter()
            .map(|answer| answer.value * 1e9)
            .collect()
    }

    /// The Liberty table, in ns.
    pub fn table(&self) -> Result<Table> {
        let values = self.values();
        if self.index_2.is_empty() {
            return Table::new_1d(self.index_1.clone(), values);
        }
        ensure!(
            values.len() == self.index_1.len() * self.index_2.len(),
            "{} values for a {} by {} table",
            values.len(),
            self.index_1.len(),
            self.index_2.len()
        );
        let rows = values
            .chunks(self.index_2.len())
            .map(<[f64]>::to_vec)
            .collect();
        Table::new(self.index_1.clone(), self.index_2.clone(), rows)
    }
}

impl Search {
    /// Builds the search of one table of `arc`: `edge` picks the table and
    /// `vector` is the one that the arc holds for it.
    pub fn new(
        sequential: &Sequential,
        arc: &Arc,
        edge: Edge,
        vector: &Vector,
        bench: &Bench,
        header: &Header,
        spec: &Spec,
    ) -> Result<Search> {
        let deck = SearchDeck::new(sequential, arc, edge, vector, bench, header, spec)?;
        let points = deck.points(&spec.grid.constraint_slew)?;
        Search::over(&deck, arc, points)
    }

    /// The search of `deck` over `points`.
    pub fn over(deck: &SearchDeck, arc: &Arc, points: Vec<Point>) -> Result<Search> {
        Ok(Search {
            side_state: crate::report::vector_text(deck.vector),
            kind: deck.kind,
            pin: arc.pin.clone(),
            related_pin: arc.related_pin.clone(),
            timing_type: arc.timing_type,
            edge: deck.edge,
            criterion: deck.criterion.clone(),
            quantity: deck.quantity(),
            job: deck.job(&points)?,
            points,
            base: deck.base,
        })
    }

    /// Report label of one side state's table.
    pub fn label(&self) -> String {
        side_label(
            self.timing_type,
            &self.related_pin,
            &self.pin,
            self.edge,
            &self.side_state,
        )
    }

    /// Replays every point from the job's values.
    pub fn read(&self, values: &Values) -> Result<ConstraintTable> {
        let expected: BTreeSet<String> = self.job.expect.iter().cloned().collect();
        if let Some(stray) = values.keys().find(|name| !expected.contains(*name)) {
            bail!("{}: {} was printed and not expected", self.job.label, stray);
        }

        let mut answers = Vec::new();
        for (index, point) in self.points.iter().enumerate() {
            let answer = replay(
                values,
                &format!("p{}", index),
                self.quantity,
                point.bracket,
                point.steps,
                &self.criterion,
            )
            .with_context(|| {
                format!(
                    "{}, slews {:?}",
                    self.job.label,
                    (point.related_slew, point.constrained_slew)
                )
            })?;
            answers.push(answer);
        }

        let mut index_1: Vec<f64> = Vec::new();
        let mut index_2: Vec<f64> = Vec::new();
        for point in &self.points {
            if !index_1.contains(&point.related_slew) {
                index_1.push(point.related_slew);
            }
            if let Some(slew) = point.constrained_slew {
                if !index_2.contains(&slew) {
                    index_2.push(slew);
                }
            }
        }
        Ok(ConstraintTable {
            pin: self.pin.clone(),
            related_pin: self.related_pin.clone(),
            timing_type: self.timing_type,
            edge: self.edge,
            index_1,
            index_2,
            answers,
            runs: self.points.iter().map(|point| point.steps + 2).sum(),
        })
    }
}

// ---------------------------------------------------------------------------
// Search decks
// ---------------------------------------------------------------------------

/// What one search deck is filled from, apart from its points.
#[derive(Clone, Debug)]
pub struct SearchDeck<'a> {
    pub title: String,
    pub bench: &'a Bench<'a>,
    pub header: &'a Header,
    pub vector: &'a Vector,
    pub check: Check,
    pub kind: CellKind,
    pub timing_type: TimingType,
    /// The constrained pin's edge, or the first edge of the pulse.
    pub edge: Edge,
    pub criterion: Criterion,
    /// Preamble and start vector, before the measured edges are added.
    pub stimulus: Stimulus,
    pub settle: f64,
    /// Time in seconds at which the output's old level is read.
    pub base: f64,
    /// Output load in farads.
    pub load: f64,
    /// Widest last bracket of a search, in seconds.
    pub resolution: f64,
    /// Edge on which a flip-flop captures, for a pulse on its clock.
    pub capture_edge: Option<Edge>,
}

impl<'a> SearchDeck<'a> {
    /// Checks `vector` against `arc` and its table `edge`, and gathers what
    /// the deck needs.
    pub fn new(
        sequential: &Sequential,
        arc: &Arc,
        edge: Edge,
        vector: &'a Vector,
        bench: &'a Bench<'a>,
        header: &'a Header,
        spec: &Spec,
    ) -> Result<SearchDeck<'a>> {
        let check = Check::of(arc.timing_type)?;
        let kind = sequential.kind;
        let criterion = Criterion::new(check, kind, vector, bench.vdd)?;
        ensure!(
            !spec.grid.constraint_slew.is_empty(),
            "grid.constraint_slew is empty"
        );
        ensure!(
            bench.subckt.ports.contains(&vector.output),
            "{} is no port of {}",
            vector.output,
            bench.subckt.name
        );
        roles(sequential, check, edge, vector)?;
        let title = format!(
            "{} {} {} of {} against {}",
            bench.subckt.name,
            arc.timing_type.liberty(),
            edge.name(),
            arc.pin,
            arc.related_pin
        );
        let stimulus = Stimulus::new(&vector.preamble, &vector.start, bench.vdd)?;
        let settle = deck::settle_time(header.default_max_transition * 1e-9);
        let base = stimulus.ready(settle);

        if check == Check::PulseWidth {
            ensure!(
                vector.constrained.is_none(),
                "a pulse-width vector has no constrained pin"
            );
            ensure!(
                vector.related == arc.pin,
                "the pulse of {} is driven on {}",
                arc.pin,
                vector.related
            );
            ensure!(
                level_before(vector, &vector.related)? != edge.to_level(),
                "{} is already {} before its pulse",
                vector.related,
                u8::from(edge.to_level())
            );
        } else {
            let (pin, constrained_edge) = vector
                .constrained
                .clone()
                .context("a constraint vector needs a constrained pin")?;
            ensure!(
                pin == arc.pin && vector.related == arc.related_pin,
                "vector constrains {} against {}, the arc {} against {}",
                pin,
                vector.related,
                arc.pin,
                arc.related_pin
            );
            ensure!(
                constrained_edge == edge,
                "the {} table needs a {} edge on {}, the vector makes a {} edge",
                edge.name(),
                edge.name(),
                pin,
                constrained_edge.name()
            );
            for (pin, edge) in [(&pin, edge), (&vector.related, vector.related_edge)] {
                ensure!(
                    level_before(vector, pin)? != edge.to_level(),
                    "{} is already {} before its {} edge",
                    pin,
                    u8::from(edge.to_level()),
                    edge.name()
                );
            }
        }

        Ok(SearchDeck {
            title,
            bench,
            header,
            vector,
            check,
            kind,
            timing_type: arc.timing_type,
            edge,
            criterion,
            stimulus,
            settle,
            base,
            load: spec.grid.load_min * 1e-12,
            resolution: spec.constraint.resolution,
            capture_edge: (check == Check::PulseWidth
                && kind == CellKind::FlipFlop
                && vector.related == sequential.clock)
                .then(|| sequential.closing_edge()),
        })
    }

    /// Name of the searched parameter, as the deck prints it.
    pub fn quantity(&self) -> &'static str {
        if self.check == Check::PulseWidth {
            "width"
        } else {
            "offset"
        }
    }

    /// Every name that the search deck prints over `points`.
    pub fn names(&self, points: &[Point]) -> Vec<String> {
        let mut names = self.criterion.limit_names();
        names.extend(points.iter().enumerate().flat_map(|(index, point)| {
            self::names(
                &format!("p{}", index),
                self.quantity(),
                point.steps,
                &self.criterion,
            )
        }));
        names
    }

    /// Every name that the check deck prints over `count` points.
    pub fn check_names(&self, count: usize) -> Vec<String> {
        let mut names = self.criterion.limit_names();
        for index in 0..count {
            for label in CHECK_LABELS {
                for field in self.criterion.fields(self.quantity()) {
                    names.push(format!("p{}_{}_{}", index, label, field));
                }
            }
        }
        names
    }

    /// The table's points over `slews`: every pair of related and
    /// constrained slew, or each slew of the pulse pin.
    pub fn points(&self, slews: &[f64]) -> Result<Vec<Point>> {
        if self.check == Check::PulseWidth {
            return slews.iter().map(|&slew| self.point(slew, None)).collect();
        }
        let mut points = Vec::new();
        for &related_slew in slews {
            for &constrained_slew in slews {
                points.push(self.point(related_slew, Some(constrained_slew))?);
            }
        }
        Ok(points)
    }

    /// One point at `related_slew` and `constrained_slew` ns; a pulse
    /// width has only its pin's slew, given as `related_slew`.
    pub fn point(&self, related_slew: f64, constrained_slew: Option<f64>) -> Result<Point> {
        let header = self.header;
        if self.check == Check::PulseWidth {
            ensure!(
                constrained_slew.is_none(),
                "{}: a pulse width has one slew",
                self.title
            );
            let slew = related_slew;
            let first_ramp = ramp(header, self.edge, slew)?;
            let second_ramp = ramp(header, self.edge.opposite(), slew)?;
            let long = deck::femtoseconds(REACH + first_ramp + second_ramp);
            return Ok(Point {
                related_slew: slew,
                constrained_slew: None,
                bracket: Bracket { long, short: 0.0 },
                first_ramp,
                second_ramp,
                edge_time: deck::femtoseconds(self.base + first_ramp),
                steps: step_count(long, self.resolution)?,
            });
        }

        // Both ends lie REACH beyond both full ramps, and the earliest ramp
        // of either end starts at `base`
        let constrained_slew =
            constrained_slew.with_context(|| format!("{}: no constrained slew", self.title))?;
        let related_ramp = ramp(header, self.vector.related_edge, related_slew)?;
        let constrained_ramp = ramp(header, self.edge, constrained_slew)?;
        let reach = deck::femtoseconds(REACH + related_ramp + constrained_ramp);
        Ok(Point {
            related_slew,
            constrained_slew: Some(constrained_slew),
            bracket: Bracket {
                long: reach,
                short: -reach,
            },
            first_ramp: related_ramp,
            second_ramp: constrained_ramp,
            edge_time: deck::femtoseconds(self.base + reach + constrained_ramp),
            steps: step_count(2.0 * reach, self.resolution)?,
        })
    }

    /// Deck text that searches `points`, as it is run.
    pub fn text(&self, points: &[Point]) -> Result<String> {
        Ok(self.job(points)?.deck)
    }

    /// Search job over `points`, with its full-cell twin when reduced.
    pub fn job(&self, points: &[Point]) -> Result<Job> {
        ensure!(!points.is_empty(), "{}: no point to search", self.title);
        let ends = [
            ("long_ends", column(points, |point| point.bracket.long)),
            ("short_ends", column(points, |point| point.bracket.short)),
        ];
        let last_runs = deck::list(
            &points
                .iter()
                .map(|point| point.steps as f64)
                .collect::<Vec<_>>(),
        );
        self.fill(
            &self.title,
            points,
            &ends,
            last_runs,
            BISECT,
            self.names(points),
        )
    }

    /// Gate job over `points`: at each, the long end, then `tries[i].0`,
    /// which is above the interpolated value, then `tries[i].1` below it.
    /// Labels are long, above and below.
    pub fn check_job(&self, points: &[Point], tries: &[(f64, f64)]) -> Result<Job> {
        ensure!(!points.is_empty(), "{}: no point to check", self.title);
        ensure!(
            points.len() == tries.len(),
            "{}: {} tries for {} points",
            self.title,
            tries.len(),
            points.len()
        );
        for (point, (above, below)) in points.iter().zip(tries) {
            ensure!(
                above.is_finite() && below.is_finite() && above > below,
                "{}: the run above, {:e} s, is not above the run below, {:e} s",
                self.title,
                above,
                below
            );
            ensure!(
                *above <= point.bracket.long,
                "{}: the run above, {:e} s, lies beyond the long end {:e} s",
                self.title,
                above,
                point.bracket.long
            );
        }
        let ends = [
            ("long_ends", column(points, |point| point.bracket.long)),
            (
                "short_ends",
                deck::list(&tries.iter().map(|tries| tries.1).collect::<Vec<_>>()),
            ),
            (
                "above_ends",
                deck::list(&tries.iter().map(|tries| tries.0).collect::<Vec<_>>()),
            ),
        ];
        let last_runs = deck::list(&vec![1.0; points.len()]);
        self.fill(
            &format!("{} check", self.title),
            points,
            &ends,
            last_runs,
            CHECK,
            self.check_names(points.len()),
        )
    }

    /// Deck and job of either kind over `points`.
    fn fill(
        &self,
        title: &str,
        points: &[Point],
        ends: &[(&str, String)],
        last_runs: String,
        tries: &str,
        names: Vec<String>,
    ) -> Result<Job> {
        let ends = ends
            .iter()
            .map(|(name, list)| format!("compose {} values {} 0", name, list))
            .collect::<Vec<_>>()
            .join("\n");
        let threshold = output_threshold(self.header, self.criterion.output_edge(), self.bench.vdd);
        let measure =
            self.criterion
                .measurement(&self.vector.output, threshold, self.quantity())?;
        let mut values = vec![
            ("title", title.to_string()),
            ("output", self.vector.output.clone()),
            ("ends", ends),
            ("last_runs", last_runs),
            ("tries", tries.trim_end().to_string()),
            ("base", deck::number(self.base)),
            ("window", deck::number(WINDOW)),
            ("points", points.len().to_string()),
            ("step", deck::number(STEP)),
            ("tmax", deck::number(MAX_STEP)),
            ("limits", self.criterion.limit_lines()),
            ("measure", measure),
        ];
        let cell = self
            .bench
            .cell_header(&self.edges()?, &[&self.vector.output])?;
        let (text, twin) = if self.check == Check::PulseWidth {
            values.extend(self.pulse_values(points)?);
            deck::fill_cell(PULSE, &cell, &values)?
        } else {
            values.extend(self.constraint_values(points)?);
            deck::fill_cell(CONSTRAINT, &cell, &values)?
        };
        self.bench.job(title, &cell, text, twin, names)
    }

    /// The stimulus with the search's edges in one order, for the
    /// reduction, which tries every order of them.
    pub fn edges(&self) -> Result<Stimulus> {
        let mut stimulus = self.stimulus.clone();
        let related = &self.vector.related;
        if self.check == Check::PulseWidth {
            stimulus.ramp(related, self.edge, "tedge", "first_ramp")?;
            stimulus.ramp(related, self.edge.opposite(), "tedge", "second_ramp")?;
        } else {
            let constrained = &self
                .vector
                .constrained
                .as_ref()
                .context("no constrained pin")?
                .0;
            stimulus.ramp(
                related,
                self.vector.related_edge,
                "related_time",
                "related_ramp",
            )?;
            stimulus.ramp(constrained, self.edge, "related_time", "constrained_ramp")?;
        }
        Ok(stimulus)
    }

    /// `.param` lines of the first point, which `alterparam` then moves.
    fn first_params(&self, points: &[Point], names: [&str; 4]) -> String {
        let first = &points[0];
        deck::params(&[
            ("settle", self.settle),
            ("cload", self.load),
            (names[0], first.first_ramp),
            (names[1], first.second_ramp),
            (names[2], first.edge_time),
            (names[3], first.bracket.long),
        ])
    }

    fn constraint_values(&self, points: &[Point]) -> Result<Vec<(&'static str, String)>> {
        // The constrained edge leads the related one by the offset in a
        // setup or recovery search and trails it in the others
        let sign = if self.timing_type.constrained_leads() {
            "-"
        } else {
            "+"
        };
        let mut stimulus = self.stimulus.clone();
        let related_edge = self.vector.related_edge;
        stimulus.ramp(
            &self.vector.related,
            related_edge,
            &format!(
                "related_time-{}*related_ramp",
                lead(self.header, related_edge)
            ),
            "related_ramp",
        )?;
        stimulus.ramp(
            &self
                .vector
                .constrained
                .as_ref()
                .context("no constrained pin")?
                .0,
            self.edge,
            &format!(
                "related_time{}offset-{}*constrained_ramp",
                sign,
                lead(self.header, self.edge)
            ),
            "constrained_ramp",
        )?;

        // A latch's setup delay runs from the data edge, because the output
        // follows data while the latch is open
        let reference = if self.kind.transparent() && self.check == Check::Setup {
            "constrained_time"
        } else {
            "related_time"
        };
        let names = ["related_ramp", "constrained_ramp", "related_time", "offset"];
        Ok(vec![
            ("params", self.first_params(points, names)),
            ("related_ramps", column(points, |point| point.first_ramp)),
            (
                "constrained_ramps",
                column(points, |point| point.second_ramp),
            ),
            ("related_times", column(points, |point| point.edge_time)),
            ("stimulus", stimulus.sources()),
            ("sign", sign.to_string()),
            ("reference", reference.to_string()),
        ])
    }

    fn pulse_values(&self, points: &[Point]) -> Result<Vec<(&'static str, String)>> {
        let second_tail = 1.0 - lead(self.header, self.edge.opposite());
        let names = ["first_ramp", "second_ramp", "tedge", "width"];
        Ok(vec![
            ("params", self.first_params(points, names)),
            ("first_ramps", column(points, |point| point.first_ramp)),
            ("second_ramps", column(points, |point| point.second_ramp)),
            ("edge_times", column(points, |point| point.edge_time)),
            ("stimulus", self.pulse_sources()?),
            ("first_lead", lead(self.header, self.edge).to_string()),
            ("second_tail", second_tail.to_string()),
            ("reference", self.pulse_reference().to_string()),
        ])
    }

    /// Reference time of a pulse run: the edge at which the output answers.
    /// A gated clock is timed on its return, which answers the second edge,
    /// and so is a capture that answers only at the closing edge. A
    /// flip-flop answers a pulse that starts on its other edge at the
    /// second edge, so timing it from the first would hold the whole pulse
    /// in the reference delay, and the push-out would never bind.
    fn pulse_reference(&self) -> &'static str {
        let gate_answers_late = self
            .vector
            .output_edge
            .is_some_and(|edge| edge != self.edge)
            && self.kind.returns_with_clock();
        let flip_flop_answers_late = self.capture_edge.is_some_and(|edge| edge != self.edge);
        if self.vector.related_edge == self.edge
            && self.criterion.rule != Rule::Follow
            && !gate_answers_late
            && !flip_flop_answers_late
        {
            "tedge"
        } else {
            "tedge + try"
        }
    }

    /// Sources with the pulse pin's preamble points followed by its cut
    /// pulse. The pulse is written here rather than by `Stimulus`, because
    /// a pulse narrower than its ramps must be cut to a triangle that never
    /// reaches the far rail.
    fn pulse_sources(&self) -> Result<String> {
        let pin = &self.vector.related;
        let vdd = deck::number(self.bench.vdd);
        let rest = deck::number(if self.edge.to_level() {
            0.0
        } else {
            self.bench.vdd
        });
        let crest = if self.edge.to_level() {
            format!("{{crest*{}}}", vdd)
        } else {
            format!("{{(1-crest)*{}}}", vdd)
        };
        let pulse = [
            format!("{{pulse_start}} {}", rest),
            format!("{{pulse_start+crest*first_ramp}} {}", crest),
            format!(
                "{{max(pulse_end-crest*second_ramp, pulse_start+crest*first_ramp+1e-15)}} {}",
                crest
            ),
            format!(
                "{{max(pulse_end, pulse_start+crest*first_ramp+2e-15)}} {}",
                rest
            ),
        ]
        .join(" ");
        let opening = format!("V{} {} 0 PWL(", pin, pin);
        let mut sources = String::new();
        let mut found = false;
        for line in self.stimulus.sources().lines() {
            match line
                .strip_prefix(&opening)
                .and_then(|corners| corners.strip_suffix(')'))
            {
                Some(corners) => {
                    writeln!(sources, "{}{} {})", opening, corners, pulse).unwrap();
                    found = true;
                }
                None => writeln!(sources, "{}", line).unwrap(),
            }
        }
        ensure!(found, "no source of {} among the stimulus", pin);
        Ok(sources)
    }
}

// ---------------------------------------------------------------------------
// Entry point
// ---------------------------------------------------------------------------

/// Every side state of every constraint table of `arcs`, with its index
/// among the table's side states. Delay arcs are passed over.
fn side_states(arcs: &[Arc]) -> impl Iterator<Item = (&Arc, Edge, usize, &Vector)> {
    arcs.iter()
        .filter(|arc| !arc.timing_type.is_delay())
        .flat_map(|arc| {
            arc.tables.iter().flat_map(move |(edge, vectors)| {
                vectors
                    .iter()
                    .enumerate()
                    .map(move |(index, vector)| (arc, *edge, index, vector))
            })
        })
}

/// One search for each constraint table of `arcs`. Delay arcs are passed
/// over.
pub fn searches(
    sequential: &Sequential,
    arcs: &[Arc],
    bench: &Bench,
    header: &Header,
    spec: &Spec,
) -> Result<Vec<Search>> {
    side_states(arcs)
        .map(|(arc, edge, _, vector)| {
            Search::new(sequential, arc, edge, vector, bench, header, spec)
        })
        .collect()
}

/// Name of one constraint table: timing type, related pin, `to`, pin and
/// edge, as reports, the gate and named points give it.
pub fn table_name(timing_type: TimingType, related_pin: &str, pin: &str, edge: Edge) -> String {
    format!(
        "{} {} to {} {}",
        timing_type.liberty(),
        related_pin,
        pin,
        edge.name()
    )
}

/// Label of one side state's table, as reports and twins give it.
pub fn side_label(
    timing_type: TimingType,
    related_pin: &str,
    pin: &str,
    edge: Edge,
    state: &str,
) -> String {
    format!(
        "{} ({})",
        table_name(timing_type, related_pin, pin, edge),
        state
    )
}

/// Each side state's label and value at its twin point, in ns: of every
/// side state, or of the first of each table. The twin point lies at the
/// slews that `twin_point` picks from `slews`, the specification's axis,
/// which a refined table keeps among its own.
pub fn twin_values(
    searched: &[Searched],
    slews: &[f64],
    every_state: bool,
) -> Result<Vec<(String, f64)>> {
    let slew = *slews
        .get(crate::twins::CONSTRAINT_SLEW.min(slews.len().saturating_sub(1)))
        .context("no constraint slew")?;
    let mut found = Vec::new();
    for group in searched {
        let states = if every_state {
            group.side_states.len()
        } else {
            1
        };
        for side in group.side_states.iter().take(states) {
            let table = &side.table;
            let row = table
                .index_1
                .iter()
                .position(|&at| at == slew)
                .context("the twin slew is no point of index_1")?;
            let index = if table.index_2.is_empty() {
                row
            } else {
                let column = table
                    .index_2
                    .iter()
                    .position(|&at| at == slew)
                    .context("the twin slew is no point of index_2")?;
                row * table.index_2.len() + column
            };
            let answer = table
                .answers
                .get(index)
                .context("no answer at the twin point")?;
            found.push((
                side_label(
                    table.timing_type,
                    &table.related_pin,
                    &table.pin,
                    table.edge,
                    &side.state,
                ),
                answer.value * 1e9,
            ));
        }
    }
    Ok(found)
}

/// Index of the point that twins run in a table over `slews`: the middle
/// slew of each pin.
pub fn twin_point(slews: usize, two_pins: bool) -> usize {
    let middle = crate::twins::CONSTRAINT_SLEW.min(slews.saturating_sub(1));
    if two_pins {
        middle * slews + middle
    } else {
        middle
    }
}

/// Full-cell twin of each search of the reduced `bench` at its twin point:
/// every side state, or the first of each table. Returns each side state's
/// label and value in ns. Where the reduction changes nothing, the twin is
/// the whole table's deck, which is the reduced deck itself and is answered
/// from the shared cache; elsewhere the twin point is searched alone.
pub fn point_values(
    sequential: &Sequential,
    arcs: &[Arc],
    bench: &Bench,
    pool: &Pool,
    header: &Header,
    spec: &Spec,
    every_state: bool,
) -> Result<Vec<(String, f64)>> {
    let slews = spec.grid.constraint_slew.len();
    let full = bench.full();
    let mut searches = Vec::new();
    for (arc, edge, index, vector) in side_states(arcs) {
        if index > 0 && !every_state {
            continue;
        }
        let reduced = SearchDeck::new(sequential, arc, edge, vector, bench, header, spec)?;
        let deck = SearchDeck::new(sequential, arc, edge, vector, &full, header, spec)?;
        let points = deck.points(&spec.grid.constraint_slew)?;
        let at = twin_point(slews, deck.check != Check::PulseWidth);
        let point = points.get(at).context("no twin point")?.clone();
        let whole = reduced.job(&points)?;
        if whole.twin.as_deref() == Some(whole.deck.as_str()) {
            searches.push((Search::over(&deck, arc, points)?, at));
        } else {
            searches.push((Search::over(&deck, arc, vec![point])?, 0));
        }
    }
    let results = pool.run(
        searches
            .iter()
            .map(|(search, _)| search.job.clone())
            .collect(),
    );
    let mut found = Vec::new();
    for ((search, at), result) in searches.iter().zip(results) {
        let table = result
            .and_then(|values| search.read(&values))
            .with_context(|| search.label())?;
        let answer = table
            .answers
            .get(*at)
            .context("no answer at the twin point")?;
        found.push((search.label(), answer.value * 1e9));
    }
    Ok(found)
}

/// The deck of every search that `searches` builds, in the same order.
pub fn search_decks<'a>(
    sequential: &Sequential,
    arcs: &'a [Arc],
    bench: &'a Bench<'a>,
    header: &'a Header,
    spec: &Spec,
) -> Result<Vec<SearchDeck<'a>>> {
    side_states(arcs)
        .map(|(arc, edge, _, vector)| {
            SearchDeck::new(sequential, arc, edge, vector, bench, header, spec)
        })
        .collect()
}

/// Merges the searches of one table's side states: at each point the largest
/// requirement, which is the one a timer must meet whatever the state.
pub fn worst_of(tables: Vec<ConstraintTable>) -> Result<ConstraintTable> {
    let mut tables = tables.into_iter();
    let mut worst = tables.next().context("no side state was searched")?;
    for table in tables {
        ensure!(
            table.same_table(&worst),
            "side states of different tables cannot be merged"
        );
        ensure!(
            table.index_1 == worst.index_1 && table.index_2 == worst.index_2,
            "side states were searched on different grids"
        );
        ensure!(
            table.answers.len() == worst.answers.len(),
            "side states have different point counts"
        );
        worst.runs += table.runs;
        for (kept, answer) in worst.answers.iter_mut().zip(table.answers) {
            ensure!(
                kept.value.is_finite() && answer.value.is_finite(),
                "a side state gave no number"
            );
            if answer.value > kept.value {
                *kept = answer;
            }
        }
    }
    Ok(worst)
}

/// The search of one side state: its vector, as the report gives it, and
/// its table.
#[derive(Clone, Debug)]
pub struct SideState {
    pub state: String,
    pub table: ConstraintTable,
}

/// A table with the search of each side state that it covers, and what
/// its grid refinement did.
#[derive(Clone, Debug)]
pub struct Searched {
    pub worst: ConstraintTable,
    pub side_states: Vec<SideState>,
    pub refinement: Refinement,
    /// Why the table missed the bound with its axes full, with the
    /// measured error; such a table's arc is left out of the Liberty.
    pub unmet: Option<String>,
}

/// What the grid refinement of one table did, for the run report.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Refinement {
    /// Slews that each axis gained beyond the specification's, in ns.
    pub related_gained: Vec<f64>,
    pub constrained_gained: Vec<f64>,
    /// Gate points checked by three runs, over every round.
    pub checked: usize,
    /// Of those, the points that missed their three runs, which made the
    /// grid grow where their axes had room.
    pub missed: usize,
    /// Misses of a table that could grow no further, searched in full for
    /// the error that its left-out entry gives.
    pub searched: usize,
    /// Of those, the points outside the bound.
    pub outside: usize,
    /// Transients of the three-run checks and the searches of missed points.
    pub gate_runs: usize,
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::logic::{PinLevels, Sense};
    use crate::netlist::Subckt;
    use crate::sim::Pool;
    use std::path::Path;

    fn answers(values: &[f64]) -> ConstraintTable {
        ConstraintTable {
            pin: "D".into(),
            related_pin: "CLK".into(),
            timing_type: TimingType::SetupRising,
            edge: Edge::Rise,
            index_1: vec![0.01, 0.5],
            index_2: Vec::new(),
            answers: values
                .iter()
                .map(|&value| Answer {
                    value,
                    reference: None,
                    edge: None,
                    last_bracket: 1e-12,
                })
                .collect(),
            runs: 0,
        }
    }

    #[test]
    fn step_count_follows_the_window() {
        // The window of the fall setup at CLK 1.5 ns and D 0.01 ns
        let window = 6.033e-9;
        let steps = step_count(window, PICO).unwrap();
        assert_eq!(steps, 13);
        assert!(window / 2f64.powi(steps as i32) <= PICO);
        assert!(window / 2f64.powi(steps as i32 - 1) > PICO);

        // A window of the resolution or less takes no step; just over it
        // takes one
        assert_eq!(step_count(PICO, PICO).unwrap(), 0);
        assert_eq!(step_count(0.4 * PICO, PICO).unwrap(), 0);
        assert_eq!(step_count(1.001 * PICO, PICO).unwrap(), 1);

        // A negative, zero or garbled window or resolution fails
        for (window, resolution) in [
            (0.0, PICO),
            (-6.033e-9, PICO),
            (f64::NAN, PICO),
            (f64::INFINITY, PICO),
            (window, 0.0),
            (window, -PICO),
            (window, f64::NAN),
        ] {
            assert!(
                step_count(window, resolution).is_err(),
                "window {:e}, resolution {:e}",
                window,
                resolution
            );
        }
    }

    #[test]
    fn side_states_merge_to_the_largest_in_either_order() {
        let (low, high) = (answers(&[10e-12, -5e-12]), answers(&[12e-12, -7e-12]));
        let merged = worst_of(vec![low.clone(), high.clone()]).unwrap();
        assert_eq!(merged.values(), vec![0.012, -0.005]);
        let merged = worst_of(vec![high, low.clone()]).unwrap();
        assert_eq!(merged.values(), vec![0.012, -0.005]);
        assert!(worst_of(Vec::new()).is_err());
        let mut other = low.clone();
        other.edge = Edge::Fall;
        assert!(worst_of(vec![low.clone(), other]).is_err());
        assert!(worst_of(vec![low, answers(&[f64::NAN, 0.0])]).is_err());
    }

    fn levels(clk: bool, d: bool, reset: bool) -> PinLevels {
        [("CLK", clk), ("D", d), ("RESET_B", reset)]
            .iter()
            .map(|(pin, level)| (pin.to_string(), *level))
            .collect()
    }

    fn header() -> Header {
        let spec = Spec::read(Path::new("specs/hd_sample.toml")).unwrap();
        Header::read(&spec.liberty_header(&spec.corner[0]).unwrap()).unwrap()
    }

    fn constraint_vector(
        preamble: Vec<PinLevels>,
        start: PinLevels,
        pin: &str,
        edge: Edge,
        output_before: bool,
        output_edge: Option<Edge>,
    ) -> Vector {
        Vector {
            preamble,
            start,
            related: "CLK".into(),
            related_edge: Edge::Rise,
            constrained: Some((pin.into(), edge)),
            output: "Q".into(),
            output_edge,
            output_before,
        }
    }

    fn arc(
        pin: &str,
        related_pin: &str,
        timing_type: TimingType,
        tables: Vec<(Edge, Vector)>,
    ) -> Arc {
        let tables = tables
            .into_iter()
            .map(|(edge, vector)| (edge, vec![vector]))
            .collect();
        Arc {
            pin: pin.into(),
            related_pin: related_pin.into(),
            timing_type,
            sense: None::<Sense>,
            when: None,
            tables,
        }
    }

    fn dfrtp() -> Sequential {
        Sequential {
            kind: CellKind::FlipFlop,
            clock: "CLK".into(),
            open_level: false,
            next_state: "D".into(),
            clear: Some("!RESET_B".into()),
            preset: None,
            output: "Q".into(),
        }
    }

    /// dfrtp_4 constraint arcs, written out in the test apart from recognition.
    fn dfrtp_arcs() -> Vec<Arc> {
        let (low, high) = (false, true);
        let capture = |d| {
            vec![
                levels(low, d, high),
                levels(high, d, high),
                levels(low, d, high),
            ]
        };
        let clear = |d| vec![levels(low, d, low), levels(low, d, high)];

        // Setup: the clock takes the new D, so the output follows
        let setup_rise = constraint_vector(
            capture(low),
            levels(low, low, high),
            "D",
            Edge::Rise,
            low,
            Some(Edge::Rise),
        );
        let setup_fall = constraint_vector(
            capture(high),
            levels(low, high, high),
            "D",
            Edge::Fall,
            high,
            Some(Edge::Fall),
        );

        // Hold: the clock takes the old D, which the output had not held
        let hold_rise = constraint_vector(
            capture(high),
            levels(low, low, high),
            "D",
            Edge::Rise,
            high,
            Some(Edge::Fall),
        );
        let hold_fall = constraint_vector(
            clear(low),
            levels(low, high, high),
            "D",
            Edge::Fall,
            low,
            Some(Edge::Rise),
        );

        // Recovery and removal: D is 1 while the clear lets go
        let cleared = vec![levels(low, high, low)];
        let recovery = constraint_vector(
            cleared.clone(),
            levels(low, high, low),
            "RESET_B",
            Edge::Rise,
            low,
            Some(Edge::Rise),
        );
        let removal = constraint_vector(
            cleared,
            levels(low, high, low),
            "RESET_B",
            Edge::Rise,
            low,
            None,
        );

        // Pulses: a high clock pulse takes D on its first edge, a low one on
        // its second; the clear pulse comes with the clock high
        let pulse = |preamble: Vec<PinLevels>,
                     start: PinLevels,
                     related: &str,
                     related_edge: Edge,
                     output_before: bool,
                     output_edge: Edge| Vector {
            preamble,
            start,
            related: related.into(),
            related_edge,
            constrained: None,
            output: "Q".into(),
            output_edge: Some(output_edge),
            output_before,
        };
        let clock_high = pulse(
            vec![levels(low, high, low)],
            levels(low, high, high),
            "CLK",
            Edge::Rise,
            low,
            Edge::Rise,
        );
        let clock_low = pulse(
            vec![levels(low, low, low), levels(high, low, high)],
            levels(high, high, high),
            "CLK",
            Edge::Rise,
            low,
            Edge::Rise,
        );
        let clear_low = pulse(
            capture(high),
            levels(high, high, high),
            "RESET_B",
            Edge::Fall,
            high,
            Edge::Fall,
        );

        vec![
            arc(
                "D",
                "CLK",
                TimingType::SetupRising,
                vec![(Edge::Rise, setup_rise), (Edge::Fall, setup_fall)],
            ),
            arc(
                "D",
                "CLK",
                TimingType::HoldRising,
                vec![(Edge::Rise, hold_rise), (Edge::Fall, hold_fall)],
            ),
            arc(
                "RESET_B",
                "CLK",
                TimingType::RecoveryRising,
                vec![(Edge::Rise, recovery)],
            ),
            arc(
                "RESET_B",
                "CLK",
                TimingType::RemovalRising,
                vec![(Edge::Rise, removal)],
            ),
            arc(
                "CLK",
                "CLK",
                TimingType::MinPulseWidth,
                vec![(Edge::Rise, clock_high), (Edge::Fall, clock_low)],
            ),
            arc(
                "RESET_B",
                "RESET_B",
                TimingType::MinPulseWidth,
                vec![(Edge::Fall, clear_low)],
            ),
        ]
    }

    fn pins(pairs: &[(&str, bool)]) -> PinLevels {
        pairs
            .iter()
            .map(|(pin, level)| (pin.to_string(), *level))
            .collect()
    }

    fn dlxtp() -> Sequential {
        Sequential {
            kind: CellKind::Latch,
            clock: "GATE".into(),
            open_level: true,
            next_state: "D".into(),
            clear: None,
            preset: None,
            output: "Q".into(),
        }
    }

    /// dlxtp_1 constraint arcs as recognition will write them: setup and
    /// hold of D on the falling GATE, then the high GATE pulse.
    fn dlxtp_arcs() -> Vec<Arc> {
        let open = |d: bool| pins(&[("D", d), ("GATE", true)]);
        let closing = |edge: Edge, output_edge: Option<Edge>| {
            let old = !edge.to_level();
            Vector {
                preamble: vec![open(old)],
                start: open(old),
                related: "GATE".into(),
                related_edge: Edge::Fall,
                constrained: Some(("D".into(), edge)),
                output: "Q".into(),
                output_edge,
                output_before: old,
            }
        };
        let pulse = |edge: Edge| {
            let old = !edge.to_level();
            Vector {
                preamble: vec![open(old), pins(&[("D", old), ("GATE", false)])],
                start: pins(&[("D", !old), ("GATE", false)]),
                related: "GATE".into(),
                related_edge: Edge::Rise,
                constrained: None,
                output: "Q".into(),
                output_edge: Some(edge),
                output_before: old,
            }
        };
        vec![
            arc(
                "D",
                "GATE",
                TimingType::SetupFalling,
                vec![
                    (Edge::Rise, closing(Edge::Rise, Some(Edge::Rise))),
                    (Edge::Fall, closing(Edge::Fall, Some(Edge::Fall))),
                ],
            ),
            arc(
                "D",
                "GATE",
                TimingType::HoldFalling,
                vec![
                    (Edge::Rise, closing(Edge::Rise, None)),
                    (Edge::Fall, closing(Edge::Fall, None)),
                ],
            ),
            Arc {
                tables: vec![(Edge::Rise, vec![pulse(Edge::Rise), pulse(Edge::Fall)])],
                ..arc("GATE", "GATE", TimingType::MinPulseWidth, Vec::new())
            },
        ]
    }

    fn dlclkp() -> Sequential {
        Sequential {
            kind: CellKind::ClockGate,
            clock: "CLK".into(),
            open_level: false,
            next_state: "GATE".into(),
            clear: None,
            preset: None,
            output: "GCLK".into(),
        }
    }

    /// dlclkp_1 constraint arcs as recognition will write them: setup and
    /// hold of GATE on the rising CLK, then both CLK pulses with GATE
    /// latched at 1.
    fn dlclkp_arcs() -> Vec<Arc> {
        let levels = |clk: bool, gate: bool| pins(&[("CLK", clk), ("GATE", gate)]);
        let gate = |edge: Edge, output_edge: Option<Edge>| Vector {
            preamble: vec![levels(false, !edge.to_level())],
            start: levels(false, !edge.to_level()),
            related: "CLK".into(),
            related_edge: Edge::Rise,
            constrained: Some(("GATE".into(), edge)),
            output: "GCLK".into(),
            output_edge,
            output_before: false,
        };
        let pulse = |first: Edge| Vector {
            preamble: vec![levels(false, true)],
            start: levels(!first.to_level(), true),
            related: "CLK".into(),
            related_edge: first,
            constrained: None,
            output: "GCLK".into(),
            output_edge: Some(first),
            output_before: !first.to_level(),
        };
        vec![
            arc(
                "GATE",
                "CLK",
                TimingType::SetupRising,
                vec![
                    (Edge::Rise, gate(Edge::Rise, Some(Edge::Rise))),
                    (Edge::Fall, gate(Edge::Fall, None)),
                ],
            ),
            arc(
                "GATE",
                "CLK",
                TimingType::HoldRising,
                vec![
                    (Edge::Rise, gate(Edge::Rise, None)),
                    (Edge::Fall, gate(Edge::Fall, Some(Edge::Rise))),
                ],
            ),
            arc(
                "CLK",
                "CLK",
                TimingType::MinPulseWidth,
                vec![
                    (Edge::Rise, pulse(Edge::Rise)),
                    (Edge::Fall, pulse(Edge::Fall)),
                ],
            ),
        ]
    }

    // -----------------------------------------------------------------------
    // Synthetic deck output
    // -----------------------------------------------------------------------

    const VDD: f64 = 1.8;
    const PICO: f64 = 1e-12;

    fn setup_criterion() -> Criterion {
        Criterion {
            check: Check::Setup,
            rule: Rule::Edge { clean: false },
            vdd: VDD,
            before: false,
            after: true,
        }
    }

    fn hold_criterion() -> Criterion {
        Criterion {
            check: Check::Hold,
            rule: Rule::Edge { clean: true },
            vdd: VDD,
            before: true,
            after: false,
        }
    }

    fn removal_criterion() -> Criterion {
        Criterion {
            check: Check::Removal,
            rule: Rule::Steady,
            vdd: VDD,
            before: false,
            after: false,
        }
    }

    /// A setup-like cell: the output rises 200 ps after the clock when the
    /// offset is at least `edge`, 300 ps after it within 20 ps short of
    /// that, and never below.
    fn cell_model(edge: f64) -> impl Fn(f64) -> Run {
        move |offset| {
            let (last, delay) = if offset >= edge {
                (VDD, 200.0 * PICO)
            } else if offset >= edge - 20.0 * PICO {
                (VDD, 300.0 * PICO)
            } else {
                (0.0, 2000.0 * PICO)
            };
            Run {
                quantity: offset,
                initial: 0.0,
                last,
                delay: Some(delay),
                excursion: Some(0.0),
                peak: None,
                pass: false,
            }
        }
    }

    fn put(values: &mut Values, prefix: &str, criterion: &Criterion, run: &Run, pass: bool) {
        values.insert(format!("{}_offset", prefix), run.quantity);
        values.insert(format!("{}_initial", prefix), run.initial);
        values.insert(format!("{}_final", prefix), run.last);
        if criterion.timed() {
            values.insert(format!("{}_delay", prefix), run.delay.unwrap());
        }
        if criterion.counts_glitch() {
            values.insert(format!("{}_excursion", prefix), run.excursion.unwrap());
        }
        if criterion.counts_peak() {
            values.insert(format!("{}_peak", prefix), run.peak.unwrap());
        }
        values.insert(format!("{}_pass", prefix), if pass { 1.0 } else { 0.0 });
    }

    /// What a correct deck prints for point p0.
    fn synthetic(
        criterion: &Criterion,
        bracket: Bracket,
        steps: usize,
        model: impl Fn(f64) -> Run,
    ) -> Values {
        let mut values = Values::new();
        for (field, value) in criterion.limit_fields() {
            values.insert(format!("limit_{}", field), value);
        }
        let long = model(bracket.long);
        let reference = long.delay;
        put(
            &mut values,
            "p0_long",
            criterion,
            &long,
            criterion.passes(&long, reference).unwrap(),
        );
        let short = model(bracket.short);
        put(
            &mut values,
            "p0_short",
            criterion,
            &short,
            criterion.passes(&short, reference).unwrap(),
        );
        let (mut good, mut bad) = (bracket.long, bracket.short);
        for step in 1..=steps {
            let at = (good + bad) / 2.0;
            let run = model(at);
            let pass = criterion.passes(&run, reference).unwrap();
            put(
                &mut values,
                &format!("p0_step_{}", step),
                criterion,
                &run,
                pass,
            );
            if pass {
                good = at;
            } else {
                bad = at;
            }
        }
        values
    }

    const BRACKET: Bracket = Bracket {
        long: 512.0 * PICO,
        short: -512.0 * PICO,
    };

    fn error_of(values: &Values, steps: usize) -> String {
        format!(
            "{:#}",
            replay(values, "p0", "offset", BRACKET, steps, &setup_criterion()).unwrap_err()
        )
    }

    // -----------------------------------------------------------------------
    // Replay
    // -----------------------------------------------------------------------

    #[test]
    fn replay_finds_the_edge_within_one_step() {
        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        let answer = replay(&values, "p0", "offset", BRACKET, 9, &setup_criterion()).unwrap();
        assert_eq!(answer.edge, None);
        assert_eq!(answer.reference, Some(200.0 * PICO));
        assert!(
            answer.value >= 101.0 * PICO && answer.value < 103.0 * PICO,
            "{:e}",
            answer.value
        );
    }

    #[test]
    fn replay_honours_the_step_count() {
        for steps in [1, 4, 9] {
            let values = synthetic(&setup_criterion(), BRACKET, steps, cell_model(101.0 * PICO));
            let answer =
                replay(&values, "p0", "offset", BRACKET, steps, &setup_criterion()).unwrap();
            let resolution = 1024.0 * PICO / f64::powi(2.0, steps as i32);
            assert!(
                answer.value - 101.0 * PICO < resolution,
                "{} steps: {:e}",
                steps,
                answer.value
            );
        }
        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        assert!(
            error_of(&values, 8).contains("p0_step_9_offset was printed"),
            "{}",
            error_of(&values, 8)
        );
        assert!(
            error_of(&values, 10).contains("p0_step_10_pass was not printed"),
            "{}",
            error_of(&values, 10)
        );
    }

    #[test]
    fn replay_rejects_a_deck_decision_that_differs() {
        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        let flipped = 1.0 - values["p0_step_4_pass"];
        values.insert("p0_step_4_pass".into(), flipped);
        let error = error_of(&values, 9);
        assert!(error.contains("step_4: the deck decided"), "{}", error);

        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.insert("p0_long_pass".into(), 0.0);
        assert!(error_of(&values, 9).contains("long: the deck decided fail and the replay pass"));
    }

    #[test]
    fn replay_rejects_a_missing_step() {
        for field in ["offset", "initial", "final", "delay", "pass"] {
            let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
            values.remove(&format!("p0_step_6_{}", field));
            let error = error_of(&values, 9);
            assert!(
                error.contains(&format!("p0_step_6_{} was not printed", field)),
                "{}",
                error
            );
        }
    }

    #[test]
    fn replay_reads_the_printed_limits() {
        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.remove("limit_band");
        assert!(error_of(&values, 9).contains("limit_band was not printed"));

        // A deck written for another supply
        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.insert("limit_rail".into(), 1.95);
        assert!(
            error_of(&values, 9).contains("limit_rail is 1.95e0, the criterion's is 1.8e0"),
            "{}",
            error_of(&values, 9)
        );

        // A step on the push-out passes, and fails once the printed factor
        // is one unit in the last place lower
        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        let reference = values["p0_long_delay"];
        values.insert("p0_step_2_delay".into(), (1.0 + PUSH_OUT) * reference);
        assert_eq!(values["p0_step_2_pass"], 1.0);
        assert!(replay(&values, "p0", "offset", BRACKET, 9, &setup_criterion()).is_ok());
        values.insert("limit_push_out".into(), (1.0 + PUSH_OUT).next_down());
        assert!(
            error_of(&values, 9).contains("step_2: the deck decided pass and the replay fail"),
            "{}",
            error_of(&values, 9)
        );
    }

    #[test]
    fn replay_rejects_an_offset_that_does_not_follow() {
        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        let moved = values["p0_step_3_offset"] + 1.0 * PICO;
        values.insert("p0_step_3_offset".into(), moved);
        assert!(error_of(&values, 9).contains("step_3 offset ran at"));

        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.insert("p0_short_offset".into(), -500.0 * PICO);
        assert!(error_of(&values, 9).contains("short offset ran at"));
    }

    #[test]
    fn replay_rejects_a_bracket_that_does_not_bracket() {
        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(600.0 * PICO));
        assert!(
            error_of(&values, 9).contains("the long offset 5.12e-10 s fails"),
            "{}",
            error_of(&values, 9)
        );
        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(-600.0 * PICO));
        assert!(
            error_of(&values, 9).contains("the short offset -5.12e-10 s passes"),
            "{}",
            error_of(&values, 9)
        );
    }

    #[test]
    fn replay_reports_an_answer_at_the_bracket_edge() {
        // Every step fails: the answer is the long end itself
        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(511.5 * PICO));
        let answer = replay(&values, "p0", "offset", BRACKET, 9, &setup_criterion()).unwrap();
        assert_eq!(answer.edge, Some(BracketEnd::Long));
        assert_eq!(answer.value, BRACKET.long);

        // Every step passes: the answer is one step above the short end
        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(-511.5 * PICO));
        let answer = replay(&values, "p0", "offset", BRACKET, 9, &setup_criterion()).unwrap();
        assert_eq!(answer.edge, Some(BracketEnd::Short));
        assert!(
            (answer.value - (BRACKET.short + 2.0 * PICO)).abs() < 1e-6 * PICO,
            "{:e}",
            answer.value
        );
    }

    #[test]
    fn replay_rejects_a_broken_preamble_and_garbled_values() {
        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.insert("p0_step_2_initial".into(), 0.19 * VDD);
        assert!(error_of(&values, 9).contains("output starts at"));

        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.insert("p0_step_2_pass".into(), 0.5);
        assert!(error_of(&values, 9).contains("neither 0 nor 1"));

        let mut values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        values.insert("p0_step_5_delay".into(), f64::NAN);
        assert!(error_of(&values, 9).contains("p0_step_5_delay is NaN"));

        let values = synthetic(&setup_criterion(), BRACKET, 9, cell_model(101.0 * PICO));
        let reversed = Bracket {
            long: BRACKET.short,
            short: BRACKET.long,
        };
        assert!(replay(&values, "p0", "offset", reversed, 9, &setup_criterion()).is_err());
        assert!(replay(&values, "p0", "offset", BRACKET, 0, &setup_criterion()).is_err());
    }

    #[test]
    fn replay_of_an_untimed_removal() {
        let criterion = removal_criterion();
        let model = |offset: f64| Run {
            quantity: offset,
            initial: 0.0,
            last: if offset >= 40.0 * PICO { 0.0 } else { VDD },
            delay: None,
            excursion: Some(if offset >= 40.0 * PICO { 0.01 } else { VDD }),
            peak: None,
            pass: false,
        };
        let values = synthetic(&criterion, BRACKET, 9, model);
        assert!(!values.contains_key("p0_long_delay"));
        let answer = replay(&values, "p0", "offset", BRACKET, 9, &criterion).unwrap();
        assert_eq!(answer.reference, None);
        assert!(answer.value >= 40.0 * PICO && answer.value < 42.0 * PICO);
    }

    // -----------------------------------------------------------------------
    // Criteria at their limits
    // -----------------------------------------------------------------------

    fn run(last: f64, delay: Option<f64>, excursion: Option<f64>) -> Run {
        Run {
            quantity: 0.0,
            initial: 0.0,
            last,
            delay,
            excursion,
            peak: None,
            pass: false,
        }
    }

    #[test]
    fn push_out_limit_in_both_orders() {
        let criterion = setup_criterion();
        let reference = Some(200.0 * PICO);
        assert!(criterion
            .passes(&run(VDD, Some(219.9 * PICO), None), reference)
            .unwrap());
        assert!(!criterion
            .passes(&run(VDD, Some(220.1 * PICO), None), reference)
            .unwrap());
        assert!(criterion
            .passes(&run(VDD, Some(180.0 * PICO), None), Some(240.0 * PICO))
            .unwrap());
        assert!(!criterion
            .passes(&run(VDD, Some(240.0 * PICO), None), Some(180.0 * PICO))
            .unwrap());
    }

    #[test]
    fn settled_level_limit_on_both_rails() {
        let rising = setup_criterion();
        let reference = Some(200.0 * PICO);
        assert!(rising
            .passes(&run(0.901 * VDD, Some(200.0 * PICO), None), reference)
            .unwrap());
        assert!(!rising
            .passes(&run(0.899 * VDD, Some(200.0 * PICO), None), reference)
            .unwrap());
        let falling = Criterion {
            before: true,
            after: false,
            ..rising
        };
        assert!(falling
            .passes(&run(0.099 * VDD, Some(200.0 * PICO), None), reference)
            .unwrap());
        assert!(!falling
            .passes(&run(0.101 * VDD, Some(200.0 * PICO), None), reference)
            .unwrap());
    }

    #[test]
    fn hold_limits() {
        let criterion = hold_criterion();
        let reference = Some(200.0 * PICO);
        let inside = run(0.0, Some(219.9 * PICO), Some(0.099 * VDD));
        assert!(criterion.passes(&inside, reference).unwrap());
        assert!(!criterion
            .passes(
                &Run {
                    excursion: Some(0.101 * VDD),
                    ..inside
                },
                reference
            )
            .unwrap());
        assert!(!criterion
            .passes(
                &Run {
                    delay: Some(220.1 * PICO),
                    ..inside
                },
                reference
            )
            .unwrap());
        assert!(!criterion
            .passes(
                &Run {
                    last: 0.101 * VDD,
                    ..inside
                },
                reference
            )
            .unwrap());
        assert!(criterion
            .passes(
                &Run {
                    last: 0.099 * VDD,
                    ..inside
                },
                reference
            )
            .unwrap());
    }

    #[test]
    fn removal_limits() {
        let criterion = removal_criterion();
        assert!(criterion
            .passes(&run(0.0, None, Some(0.099 * VDD)), None)
            .unwrap());
        assert!(!criterion
            .passes(&run(0.0, None, Some(0.101 * VDD)), None)
            .unwrap());
        assert!(!criterion
            .passes(&run(0.101 * VDD, None, Some(0.0)), None)
            .unwrap());
        assert!(criterion
            .passes(&run(0.099 * VDD, None, Some(0.0)), None)
            .unwrap());
    }

    #[test]
    fn pulse_width_limits() {
        let criterion = Criterion {
            check: Check::PulseWidth,
            rule: Rule::Edge { clean: true },
            vdd: VDD,
            before: true,
            after: false,
        };
        let reference = Some(200.0 * PICO);
        let inside = run(0.099 * VDD, Some(219.9 * PICO), Some(0.099 * VDD));
        assert!(criterion.passes(&inside, reference).unwrap());
        assert!(!criterion
            .passes(
                &Run {
                    last: 0.101 * VDD,
                    ..inside
                },
                reference
            )
            .unwrap());
        assert!(!criterion
            .passes(
                &Run {
                    delay: Some(220.1 * PICO),
                    ..inside
                },
                reference
            )
            .unwrap());
        assert!(!criterion
            .passes(
                &Run {
                    excursion: Some(0.101 * VDD),
                    ..inside
                },
                reference
            )
            .unwrap());
    }

    #[test]
    fn criteria_refuse_missing_values() {
        let timed = setup_criterion();
        assert!(timed
            .passes(&run(VDD, None, None), Some(200.0 * PICO))
            .is_err());
        assert!(timed
            .passes(&run(VDD, Some(200.0 * PICO), None), None)
            .is_err());
        assert!(timed
            .passes(&run(VDD, Some(200.0 * PICO), None), Some(0.0))
            .is_err());
        assert!(hold_criterion()
            .passes(&run(0.0, Some(200.0 * PICO), None), Some(200.0 * PICO))
            .is_err());
        assert!(removal_criterion()
            .passes(&run(0.0, None, None), None)
            .is_err());
    }

    #[test]
    fn start_level_limit() {
        let criterion = hold_criterion();
        let at = |initial: f64| Run {
            initial,
            ..run(0.0, None, None)
        };
        assert!(criterion.started(&at(0.901 * VDD)).is_ok());
        assert!(criterion.started(&at(0.899 * VDD)).is_err());
        assert!(removal_criterion().started(&at(0.099 * VDD)).is_ok());
        assert!(removal_criterion().started(&at(0.101 * VDD)).is_err());
    }

    #[test]
    fn criteria_follow_the_vector() {
        let flop = CellKind::FlipFlop;
        let arcs = dfrtp_arcs();
        let setup = &arcs[0].tables[0].1[0];
        let found = Criterion::new(Check::Setup, flop, setup, VDD).unwrap();
        assert_eq!(found.rule, Rule::Edge { clean: false });
        assert!(found.timed() && !found.counts_glitch());
        let hold = &arcs[1].tables[0].1[0];
        let found = Criterion::new(Check::Hold, flop, hold, VDD).unwrap();
        assert_eq!(found.rule, Rule::Edge { clean: true });
        assert!(Criterion::new(Check::Removal, flop, setup, VDD).is_err());

        // No output edge: judged as a removal, whatever the check
        let removal = &arcs[3].tables[0].1[0];
        for check in [Check::Removal, Check::Setup, Check::Hold, Check::Recovery] {
            let found = Criterion::new(check, flop, removal, VDD).unwrap();
            assert_eq!(found.rule, Rule::Steady, "{:?}", check);
            assert!(!found.timed() && found.counts_glitch() && !found.after);
        }
        assert!(Criterion::new(Check::PulseWidth, flop, removal, VDD).is_err());
        assert!(Criterion::new(Check::PulseWidth, CellKind::Latch, removal, VDD).is_err());

        assert!(Criterion::new(Check::Setup, flop, setup, 0.0).is_err());
        let mut wrong = setup.clone();
        wrong.output_before = true;
        assert!(Criterion::new(Check::Setup, flop, &wrong, VDD).is_err());
        assert!(Check::of(TimingType::RisingEdge).is_err());
    }

    // -----------------------------------------------------------------------
    // Latch and clock-gate criteria
    // -----------------------------------------------------------------------

    fn criterion_of(kind: CellKind, arcs: &[Arc], index: usize, edge: Edge) -> Criterion {
        let arc = &arcs[index];
        let vector = &arc
            .tables
            .iter()
            .find(|(table, _)| *table == edge)
            .unwrap()
            .1[0];
        Criterion::new(Check::of(arc.timing_type).unwrap(), kind, vector, VDD).unwrap()
    }

    fn latch(index: usize, edge: Edge) -> Criterion {
        criterion_of(CellKind::Latch, &dlxtp_arcs(), index, edge)
    }

    fn gate(index: usize, edge: Edge) -> Criterion {
        criterion_of(CellKind::ClockGate, &dlclkp_arcs(), index, edge)
    }

    fn full(last: f64, delay: Option<f64>, excursion: Option<f64>, peak: Option<f64>) -> Run {
        Run {
            peak,
            ..run(last, delay, excursion)
        }
    }

    #[test]
    fn kind_and_rule_of_each_vector() {
        let clean = Rule::Edge { clean: true };
        let expected = [
            (latch(0, Edge::Rise), clean, false, true, Edge::Rise),
            (latch(0, Edge::Fall), clean, true, false, Edge::Fall),
            (latch(1, Edge::Rise), Rule::Steady, false, false, Edge::Rise),
            (latch(1, Edge::Fall), Rule::Steady, true, true, Edge::Fall),
            (latch(2, Edge::Rise), clean, false, true, Edge::Rise),
            (gate(0, Edge::Rise), clean, false, true, Edge::Rise),
            (gate(0, Edge::Fall), Rule::Steady, false, false, Edge::Rise),
            (gate(1, Edge::Rise), Rule::Steady, false, false, Edge::Rise),
            (gate(1, Edge::Fall), clean, false, true, Edge::Rise),
            (gate(2, Edge::Rise), Rule::Follow, false, false, Edge::Fall),
            (gate(2, Edge::Fall), Rule::Follow, true, true, Edge::Rise),
        ];
        for (index, (criterion, rule, before, after, edge)) in expected.iter().enumerate() {
            assert_eq!(
                (criterion.rule, criterion.before, criterion.after),
                (*rule, *before, *after),
                "{}",
                index
            );
            assert_eq!(criterion.output_edge(), *edge, "{}", index);
        }

        // A gated-clock pulse may name no output edge; a flop or latch pulse must
        let mut pulse = dlclkp_arcs()[2].tables[0].1[0].clone();
        pulse.output_edge = None;
        let found = Criterion::new(Check::PulseWidth, CellKind::ClockGate, &pulse, VDD).unwrap();
        assert_eq!(found.rule, Rule::Follow);
        assert!(Criterion::new(Check::PulseWidth, CellKind::Latch, &pulse, VDD).is_err());
        assert!(Criterion::new(Check::PulseWidth, CellKind::FlipFlop, &pulse, VDD).is_err());
    }

    #[test]
    fn latch_setup_limits() {
        let criterion = latch(0, Edge::Rise);
        let reference = Some(200.0 * PICO);
        let inside = run(0.901 * VDD, Some(219.9 * PICO), Some(0.099 * VDD));
        assert!(criterion.passes(&inside, reference).unwrap());
        for past in [
            Run {
                last: 0.899 * VDD,
                ..inside
            },
            Run {
                delay: Some(220.1 * PICO),
                ..inside
            },
            Run {
                excursion: Some(0.101 * VDD),
                ..inside
            },
        ] {
            assert!(!criterion.passes(&past, reference).unwrap(), "{:?}", past);
        }
        assert!(criterion.passes(&inside, None).is_err());
        for missing in [
            Run {
                delay: None,
                ..inside
            },
            Run {
                excursion: None,
                ..inside
            },
        ] {
            assert!(criterion.passes(&missing, reference).is_err());
        }

        // Falling data: the same bounds from the other rail
        let falling = latch(0, Edge::Fall);
        let inside = run(0.099 * VDD, Some(219.9 * PICO), Some(0.099 * VDD));
        assert!(falling.passes(&inside, reference).unwrap());
        let past = Run {
            last: 0.101 * VDD,
            ..inside
        };
        assert!(!falling.passes(&past, reference).unwrap());
    }

    /// Latch hold and the clock-gate cases that must keep GCLK low.
    #[test]
    fn steady_limits() {
        for criterion in [
            latch(1, Edge::Rise),
            latch(1, Edge::Fall),
            gate(0, Edge::Fall),
            gate(1, Edge::Rise),
        ] {
            let rail = if criterion.before { VDD } else { 0.0 };
            let inward = if criterion.before { -1.0 } else { 1.0 };
            let inside = run(rail + inward * 0.099 * VDD, None, Some(0.099 * VDD));
            assert!(criterion.passes(&inside, None).unwrap(), "{:?}", criterion);
            let drifted = Run {
                last: rail + inward * 0.101 * VDD,
                ..inside
            };
            assert!(
                !criterion.passes(&drifted, None).unwrap(),
                "{:?}",
                criterion
            );
            let glitched = Run {
                excursion: Some(0.101 * VDD),
                ..inside
            };
            assert!(
                !criterion.passes(&glitched, None).unwrap(),
                "{:?}",
                criterion
            );
            let missing = Run {
                excursion: None,
                ..inside
            };
            assert!(criterion.passes(&missing, None).is_err());
        }
    }

    /// Enabling setup and disabling hold: a full GCLK edge with no dip.
    #[test]
    fn clock_gate_edge_limits() {
        let reference = Some(60.0 * PICO);
        for criterion in [gate(0, Edge::Rise), gate(1, Edge::Fall)] {
            let inside = run(0.901 * VDD, Some(65.9 * PICO), Some(0.099 * VDD));
            assert!(criterion.passes(&inside, reference).unwrap());
            for past in [
                Run {
                    last: 0.899 * VDD,
                    ..inside
                },
                Run {
                    delay: Some(66.1 * PICO),
                    ..inside
                },
                Run {
                    excursion: Some(0.101 * VDD),
                    ..inside
                },
            ] {
                assert!(!criterion.passes(&past, reference).unwrap(), "{:?}", past);
            }
            let missing = Run {
                excursion: None,
                ..inside
            };
            assert!(criterion.passes(&missing, reference).is_err());
            let missing = Run {
                delay: None,
                ..inside
            };
            assert!(criterion.passes(&missing, reference).is_err());
        }
    }

    #[test]
    fn clock_gate_pulse_limits() {
        let reference = Some(60.0 * PICO);
        for criterion in [gate(2, Edge::Rise), gate(2, Edge::Fall)] {
            let rail = if criterion.before { VDD } else { 0.0 };
            let inward = if criterion.before { -1.0 } else { 1.0 };
            let inside = full(
                rail + inward * 0.099 * VDD,
                Some(65.9 * PICO),
                None,
                Some(0.901 * VDD),
            );
            assert!(criterion.passes(&inside, reference).unwrap());
            for past in [
                Run {
                    last: rail + inward * 0.101 * VDD,
                    ..inside
                },
                Run {
                    delay: Some(66.1 * PICO),
                    ..inside
                },
                Run {
                    peak: Some(0.899 * VDD),
                    ..inside
                },
            ] {
                assert!(!criterion.passes(&past, reference).unwrap(), "{:?}", past);
            }
            for missing in [
                Run {
                    peak: None,
                    ..inside
                },
                Run {
                    delay: None,
                    ..inside
                },
            ] {
                assert!(criterion.passes(&missing, reference).is_err());
            }
            assert!(criterion.passes(&inside, None).is_err());
        }
    }

    /// GATE falls so close to the rising CLK that GCLK starts to rise and
    /// falls back to 0. Its final level alone would pass.
    #[test]
    fn runt_fails_the_disabling_criterion() {
        let criterion = gate(0, Edge::Fall);
        let runt = run(0.0, None, Some(0.5 * VDD));
        assert!(runt.last.abs() <= SETTLED * VDD);
        assert!(!criterion.passes(&runt, None).unwrap());

        // Clean from 60 ps, runts from 20 ps, GCLK follows CLK below that
        let model = |offset: f64| {
            let (last, excursion) = if offset >= 60.0 * PICO {
                (0.0, 0.01)
            } else if offset >= 20.0 * PICO {
                (0.0, 0.6 * VDD)
            } else {
                (VDD, VDD)
            };
            Run {
                quantity: offset,
                ..run(last, None, Some(excursion))
            }
        };
        let values = synthetic(&criterion, BRACKET, 9, model);
        let answer = replay(&values, "p0", "offset", BRACKET, 9, &criterion).unwrap();
        assert!(
            answer.value >= 60.0 * PICO && answer.value < 62.0 * PICO,
            "{:e}",
            answer.value
        );
    }

    #[test]
    fn replay_of_a_gated_clock_pulse() {
        let criterion = gate(2, Edge::Rise);
        let bracket = Bracket {
            long: 512.0 * PICO,
            short: 0.0,
        };

        // Full pulse from 50 ps, pushed out from 40 ps, a runt below
        let model = |width: f64| {
            let (delay, peak) = if width >= 50.0 * PICO {
                (60.0 * PICO, VDD)
            } else if width >= 40.0 * PICO {
                (70.0 * PICO, 0.95 * VDD)
            } else {
                (2000.0 * PICO, 0.5 * VDD)
            };
            Run {
                quantity: width,
                ..full(0.0, Some(delay), None, Some(peak))
            }
        };
        let values = synthetic(&criterion, bracket, 9, model);
        assert!(!values.contains_key("p0_long_excursion"));
        let answer = replay(&values, "p0", "offset", bracket, 9, &criterion).unwrap();
        assert_eq!(answer.reference, Some(60.0 * PICO));
        assert!(
            answer.value >= 50.0 * PICO && answer.value < 51.0 * PICO,
            "{:e}",
            answer.value
        );

        let mut missing = values.clone();
        missing.remove("p0_step_3_peak");
        let error = format!(
            "{:#}",
            replay(&missing, "p0", "offset", bracket, 9, &criterion).unwrap_err()
        );
        assert!(
            error.contains("p0_step_3_peak was not printed"),
            "{}",
            error
        );
    }

    // -----------------------------------------------------------------------
    // Decks
    // -----------------------------------------------------------------------

    #[test]
    fn searches_cover_the_grid() {
        let (spec, subckt) = sample();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let found = searches(&dfrtp(), &dfrtp_arcs(), &bench, &header(), &spec).unwrap();
        assert_eq!(found.len(), 9);
        let slews = spec.grid.constraint_slew.len();
        for search in &found {
            let points = if search.timing_type == TimingType::MinPulseWidth {
                slews
            } else {
                slews * slews
            };
            assert_eq!(search.points.len(), points, "{}", search.job.label);
            let runs: usize = search.points.iter().map(|point| point.steps + 2).sum();
            assert_eq!(
                search.job.expect.len(),
                search.criterion.limit_names().len()
                    + runs * search.criterion.fields(search.quantity).len()
            );
            assert!(search.job.deck.starts_with("sunode "));
            assert!(!search.job.deck.contains("{{"));
            for point in &search.points {
                assert!(point.bracket.long > point.bracket.short);
            }
        }
    }

    fn grid_and_counts(search: &Search, spec: &Spec) {
        let slews = spec.grid.constraint_slew.len();
        let points = if search.timing_type == TimingType::MinPulseWidth {
            slews
        } else {
            slews * slews
        };
        assert_eq!(search.points.len(), points, "{}", search.job.label);
        let runs: usize = search.points.iter().map(|point| point.steps + 2).sum();
        assert_eq!(
            search.job.expect.len(),
            search.criterion.limit_names().len()
                + runs * search.criterion.fields(search.quantity).len()
        );
        assert!(!search.job.deck.contains("{{"));
    }

    #[test]
    fn latch_searches_time_setup_from_data() {
        let (spec, subckt) = sample_cell("sky130_fd_sc_hd__dlxtp_1");
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let found = searches(&dlxtp(), &dlxtp_arcs(), &bench, &header(), &spec).unwrap();
        assert_eq!(found.len(), 6);
        for search in &found {
            grid_and_counts(search, &spec);
            let reference = match search.timing_type {
                TimingType::SetupFalling => "let const.tref = constrained_time\n",
                TimingType::HoldFalling => "let const.tref = related_time\n",
                _ => "let const.tref = tedge\n",
            };
            assert!(search.job.deck.contains(reference), "{}", search.job.label);
        }

        // Against the wrong pin, or a flop's vectors on a latch
        let mut arcs = dlxtp_arcs();
        arcs[0].tables[0].1[0].related = "D".into();
        let error = searches(&dlxtp(), &arcs, &bench, &header(), &spec).unwrap_err();
        assert!(
            error.to_string().contains("against its enable GATE"),
            "{}",
            error
        );
        let (spec, subckt) = sample();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        assert!(searches(&dlxtp(), &dfrtp_arcs(), &bench, &header(), &spec).is_err());
    }

    #[test]
    fn clock_gate_searches_keep_the_clock_high() {
        let (spec, subckt) = sample_cell("sky130_fd_sc_hd__dlclkp_1");
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let found = searches(&dlclkp(), &dlclkp_arcs(), &bench, &header(), &spec).unwrap();
        assert_eq!(found.len(), 6);
        for search in &found {
            grid_and_counts(search, &spec);
            let clock = search
                .job
                .deck
                .lines()
                .find(|line| line.starts_with("VCLK CLK 0 PWL("))
                .unwrap();
            if search.timing_type == TimingType::MinPulseWidth {
                assert!(search.job.deck.contains("let const.tref = tedge + try\n"));
                assert!(search.job.deck.contains("let peak = "));
            } else {
                assert!(clock.ends_with(" 1.8e0)"), "{}", clock);
                assert!(search.job.deck.contains("let const.tref = related_time\n"));
            }
        }

        // CLK falling, GCLK not following its pulse, or the wrong output
        let arcs = dlclkp_arcs();
        let mut falling = arcs.clone();
        let vector = &mut falling[0].tables[1].1[0];
        vector.related_edge = Edge::Fall;
        vector.start.insert("CLK".into(), true);
        vector.preamble[0].insert("CLK".into(), true);
        let error = searches(&dlclkp(), &falling, &bench, &header(), &spec).unwrap_err();
        assert!(
            error.to_string().contains("rising edge of CLK"),
            "{}",
            error
        );
        let mut stuck = arcs.clone();
        let vector = &mut stuck[2].tables[0].1[0];
        vector.output_before = true;
        vector.output_edge = Some(Edge::Fall);
        let error = searches(&dlclkp(), &stuck, &bench, &header(), &spec).unwrap_err();
        assert!(error.to_string().contains("does not follow"), "{}", error);
        let mut other = arcs;
        other[1].tables[0].1[0].output = "CLK".into();
        let error = searches(&dlclkp(), &other, &bench, &header(), &spec).unwrap_err();
        assert!(error.to_string().contains("reads GCLK"), "{}", error);
    }

    #[test]
    fn search_refuses_a_vector_for_another_table() {
        let (spec, subckt) = sample();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let arcs = dfrtp_arcs();
        let setup = &arcs[0];
        assert!(Search::new(
            &dfrtp(),
            setup,
            Edge::Fall,
            &setup.tables[0].1[0],
            &bench,
            &header(),
            &spec
        )
        .is_err());
        let mut swapped = setup.tables[0].1[0].clone();
        swapped.start.insert("D".into(), true);
        assert!(Search::new(
            &dfrtp(),
            setup,
            Edge::Rise,
            &swapped,
            &bench,
            &header(),
            &spec
        )
        .is_err());
        let pulse = &arcs[4];
        let mut high = pulse.tables[0].1[0].clone();
        high.start.insert("CLK".into(), true);
        assert!(Search::new(&dfrtp(), pulse, Edge::Rise, &high, &bench, &header(), &spec).is_err());
    }

    #[test]
    fn stray_names_fail_the_table() {
        let (mut spec, subckt) = sample();
        spec.grid.constraint_slew = vec![0.01];
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let arcs = dfrtp_arcs();
        let search = Search::new(
            &dfrtp(),
            &arcs[0],
            Edge::Rise,
            &arcs[0].tables[0].1[0],
            &bench,
            &header(),
            &spec,
        )
        .unwrap();
        let reach = search.points[0].bracket.long;
        let model = cell_model(37.0 * PICO);
        let mut values = synthetic(
            &search.criterion,
            search.points[0].bracket,
            search.points[0].steps,
            model,
        );
        let table = search.read(&values).unwrap();
        assert_eq!(table.values().len(), 1);
        let liberty = table.table().unwrap();
        assert_eq!(
            (liberty.index_1.clone(), liberty.index_2.clone()),
            (vec![0.01], vec![0.01])
        );
        assert!((liberty.values[0][0] - table.answers[0].value * 1e9).abs() < 1e-12);
        assert!(reach > 0.0);
        values.insert("p1_long_offset".into(), reach);
        assert!(search.read(&values).is_err());
    }

    /// A rising-edge flip-flop answers a low clock pulse at its closing
    /// edge, so the push-out of that pulse is timed from the second edge.
    /// The high pulse and the clear pulse answer at their first edge.
    #[test]
    fn flip_flop_pulses_are_timed_from_the_edge_that_answers() {
        let (spec, subckt) = sample();
        let (_, _, cell) =
            crate::logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
                .unwrap();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let header = header();
        let mut checked = 0;
        for arc in cell
            .arcs
            .iter()
            .filter(|arc| arc.timing_type == TimingType::MinPulseWidth)
        {
            for (edge, vectors) in &arc.tables {
                assert!(!vectors.is_empty());
                let expected = match (arc.pin.as_str(), edge) {
                    ("CLK", Edge::Fall) => "tedge + try",
                    ("CLK", Edge::Rise) | ("RESET_B", Edge::Fall) => "tedge",
                    other => panic!("unexpected pulse table {:?}", other),
                };
                for vector in vectors {
                    let deck = SearchDeck::new(
                        &cell.sequential,
                        arc,
                        *edge,
                        vector,
                        &bench,
                        &header,
                        &spec,
                    )
                    .unwrap();
                    assert_eq!(deck.pulse_reference(), expected, "{}", deck.title);
                    checked += 1;
                }
            }
        }
        assert!(checked >= 5, "{} pulse side states", checked);
    }

    /// Values of one constraint table of a Liberty file written by sunode,
    /// in ns: the first `timing_type` group of `pin` in `cell`.
    fn written_constraint(
        path: &Path,
        cell: &str,
        pin: &str,
        timing_type: &str,
        table: &str,
    ) -> Option<(Vec<f64>, Vec<f64>)> {
        let text = std::fs::read_to_string(path).unwrap();
        assert!(text.contains("time_unit : \"1ns\";"), "{}", path.display());
        let start = text
            .find(&format!("cell (\"{}\")", cell))
            .unwrap_or_else(|| panic!("no cell {} in {}", cell, path.display()));
        let body = &text[start..];
        let body = &body[body.find(&format!("pin (\"{}\")", pin)).unwrap()..];
        let end = body[1..]
            .find("\n        pin (")
            .map_or(body.len(), |at| at + 1);
        let body = &body[..end];
        let body = &body[body.find(&format!("timing_type : {};", timing_type))?..];
        let body = &body[body.find(&format!("{} (", table))?..];
        let list = |name: &str| -> Vec<f64> {
            let at = body.find(&format!("{} (\"", name)).unwrap() + name.len() + 3;
            body[at..at + body[at..].find('"').unwrap()]
                .split(',')
                .map(|value| value.trim().parse::<f64>().unwrap())
                .collect()
        };
        Some((list("index_1"), list("values")))
    }

    /// For each flip-flop of the sample, the written low clock pulse passes
    /// in every side state, and one final bisection step shorter fails in
    /// the side state that sets it, at every slew of the table. Every side
    /// state runs in one pool run.
    #[test]
    fn flip_flop_low_pulse_binds_at_the_written_value() {
        let _turn = NGSPICE
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        let library =
            Path::new(env!("CARGO_MANIFEST_DIR")).join("lib/sunode_hd_sample__tt_025C_1v80.lib");
        let (spec, subckt) = sample();
        let (_, _, cell) =
            crate::logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
                .unwrap();
        assert_eq!(cell.sequential.kind, CellKind::FlipFlop);
        let Some((slews, written)) = written_constraint(
            &library,
            &subckt.name,
            &cell.sequential.clock,
            "min_pulse_width",
            "fall_constraint",
        ) else {
            // An arc that the gate left out must be listed with its error
            let report = std::fs::read_to_string(
                Path::new(env!("CARGO_MANIFEST_DIR")).join("reports/hd_sample_tt_025C_1v80.md"),
            )
            .unwrap();
            let left_out = &report[report.find("## Left out").expect("no left-out parts")..];
            let listed = format!("{} min_pulse_width CLK to CLK", subckt.name);
            assert!(
                left_out
                    .lines()
                    .any(|line| line.starts_with(&format!("| {} ", subckt.name))
                        && line.contains("| min_pulse_width CLK to CLK (its ")),
                "{} is neither written nor left out",
                listed
            );
            eprintln!(
                "{} is left out of the committed sample; nothing to run",
                listed
            );
            return;
        };
        assert_eq!(written.len(), slews.len());

        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let header = header();
        let arc = cell
            .arcs
            .iter()
            .find(|arc| {
                arc.timing_type == TimingType::MinPulseWidth && arc.pin == cell.sequential.clock
            })
            .unwrap();
        let vectors = &arc
            .tables
            .iter()
            .find(|(edge, _)| *edge == Edge::Fall)
            .unwrap()
            .1;

        // Each point at the written width, then one final step shorter
        let mut decks = Vec::new();
        let mut jobs = Vec::new();
        let mut steps = Vec::new();
        for vector in vectors {
            let deck = SearchDeck::new(
                &cell.sequential,
                arc,
                Edge::Fall,
                vector,
                &bench,
                &header,
                &spec,
            )
            .unwrap();
            let points = deck.points(&slews).unwrap();
            let mut spots = Vec::new();
            steps.clear();
            for (point, &width) in points.iter().zip(&written) {
                let span = point.bracket.long - point.bracket.short;
                let step = span / 2f64.powi(point.steps as i32);
                steps.push(step);
                for short in [width * 1e-9, width * 1e-9 - step] {
                    spots.push(Point {
                        bracket: Bracket {
                            long: point.bracket.long,
                            short,
                        },
                        steps: 0,
                        ..point.clone()
                    });
                }
            }
            jobs.push(Job::new(
                &format!("written low pulse of {}", deck.title),
                deck.text(&spots).unwrap(),
                deck.names(&spots),
            ));
            decks.push(deck);
        }
        let folder = tempfile::tempdir().unwrap();
        let results = pool(&spec, folder.path()).run(jobs);

        for (index, &width) in written.iter().enumerate() {
            let mut fails_short = false;
            for (deck, result) in decks.iter().zip(&results) {
                let values = result.as_ref().unwrap();
                let limits = Limits::read(values, &deck.criterion).unwrap();
                let run = |spot: usize| -> Run {
                    let long = format!("p{}_long", spot);
                    let long = Run::read(values, &long, "width", &deck.criterion).unwrap();
                    assert!(long.pass, "{}: the long pulse fails", deck.title);
                    let short = format!("p{}_short", spot);
                    let run = Run::read(values, &short, "width", &deck.criterion).unwrap();
                    deck.criterion.started(&run).unwrap();
                    let pass = deck.criterion.decides(&run, long.delay, &limits).unwrap();
                    assert_eq!(pass, run.pass, "{}: deck and criterion differ", deck.title);
                    run
                };
                let (at, short) = (run(2 * index), run(2 * index + 1));
                println!(
                    "{} at {:.4} ns: {:.2} ps passes {}, {:.2} ps passes {}",
                    deck.title,
                    slews[index],
                    at.quantity * 1e12,
                    at.pass,
                    short.quantity * 1e12,
                    short.pass
                );
                assert!(
                    at.pass,
                    "{}: the written {} ns fails at slew {} ns",
                    deck.title, width, slews[index]
                );
                fails_short |= !short.pass;
            }
            assert!(
                fails_short,
                "{} ns less {:.3} ps passes in every side state at slew {} ns",
                width,
                steps[index] * 1e12,
                slews[index]
            );
        }
    }

    fn sample() -> (Spec, Subckt) {
        sample_cell("sky130_fd_sc_hd__dfrtp_4")
    }

    fn sample_cell(cell: &str) -> (Spec, Subckt) {
        let spec = Spec::read(Path::new("specs/hd_sample.toml")).unwrap();
        let subckt = crate::netlist::read_file(&spec.netlist().unwrap(), cell).unwrap();
        (spec, subckt)
    }

    /// The product deck with no bisection steps, over copies of one point
    /// whose short end is each of `tries`. Each copy runs the long end,
    /// which sets its reference, and then its try.
    fn spot_job(deck: &SearchDeck, point: &Point, tries: &[f64]) -> Job {
        let points: Vec<Point> = tries
            .iter()
            .map(|&short| Point {
                bracket: Bracket {
                    long: point.bracket.long,
                    short,
                },
                steps: 0,
                ..point.clone()
            })
            .collect();
        Job::new(
            &format!("spot check of {}", deck.title),
            deck.text(&points).unwrap(),
            deck.names(&points),
        )
    }

    // -----------------------------------------------------------------------
    // dfrtp_4 in ngspice
    // -----------------------------------------------------------------------

    fn pool(spec: &Spec, root: &Path) -> Pool {
        Pool::new(
            root,
            spec.pool.jobs,
            &spec.models().unwrap(),
            &spec.corner[0].process,
        )
        .unwrap()
    }

    /// ngspice tests of this module take turns, so that at most one pool
    /// of `pool.jobs` processes runs at a time.
    static NGSPICE: std::sync::Mutex<()> = std::sync::Mutex::new(());

    /// Runs the bisection of each picked table at the smallest slews, then
    /// a separate deck at each answer and 30% short of it: the first must
    /// pass, the second fail, by the criterion on that deck's own
    /// reference. Then runs `more` offsets of each search in another deck
    /// and returns each search's answer and those runs.
    fn passes_at_each_answer_and_fails_short_of_it(
        cell: &str,
        sequential: &Sequential,
        arcs: &[Arc],
        picked: &[(usize, Edge)],
        more: impl Fn(usize, &Answer) -> Vec<f64>,
    ) -> Vec<(Search, Answer, Vec<Run>)> {
        let _turn = NGSPICE
            .lock()
            .unwrap_or_else(|poisoned| poisoned.into_inner());
        let (mut spec, subckt) = sample_cell(cell);
        spec.grid.constraint_slew.truncate(1);
        let header = header();
        let bench = Bench::new(&spec, &spec.corner[0], &subckt).unwrap();
        let decks: Vec<SearchDeck> = picked
            .iter()
            .map(|(index, edge)| {
                let arc = &arcs[*index];
                let vector = &arc
                    .tables
                    .iter()
                    .find(|(table, _)| table == edge)
                    .unwrap()
                    .1[0];
                SearchDeck::new(sequential, arc, *edge, vector, &bench, &header, &spec).unwrap()
            })
            .collect();
        let searches: Vec<Search> = picked
            .iter()
            .zip(&decks)
            .map(|((index, edge), deck)| {
                Search::new(
                    sequential,
                    &arcs[*index],
                    *edge,
                    deck.vector,
                    &bench,
                    &header,
                    &spec,
                )
                .unwrap()
            })
            .collect();
        let folder = tempfile::tempdir().unwrap();
        let pool = pool(&spec, folder.path());

        let results = pool.run(searches.iter().map(|search| search.job.clone()).collect());
        let answers: Vec<Answer> = searches
            .iter()
            .zip(results)
            .map(|(search, result)| search.read(&result.unwrap()).unwrap().answers[0])
            .collect();

        let spots: Vec<Job> = searches
            .iter()
            .zip(&answers)
            .enumerate()
            .map(|(index, (search, answer))| {
                assert_eq!(answer.edge, None, "{}: {:?}", search.job.label, answer);
                let short = answer.value - 0.3 * answer.value.abs();
                assert!(
                    answer.value - short > 4e-12,
                    "{}: 30% of {:e} s is within two steps",
                    search.job.label,
                    answer.value
                );
                let mut tries = vec![answer.value, short];
                tries.extend(more(index, answer));
                spot_job(&decks[index], &search.points[0], &tries)
            })
            .collect();
        let results = pool.run(spots);
        let mut found = Vec::new();
        for ((search, answer), result) in searches.into_iter().zip(answers).zip(results) {
            let values = result.unwrap();
            let criterion = &search.criterion;
            let mut runs = Vec::new();
            for spot in 0.. {
                let label = format!("p{}_short", spot);
                if !values.contains_key(&format!("{}_pass", label)) {
                    break;
                }
                let long = format!("p{}_long", spot);
                let long = Run::read(&values, &long, search.quantity, criterion).unwrap();
                assert!(
                    long.pass,
                    "{} {}: the long end fails",
                    search.job.label, label
                );
                let run = Run::read(&values, &label, search.quantity, criterion).unwrap();
                criterion.started(&run).unwrap();
                let limits = Limits::read(&values, criterion).unwrap();
                let pass = criterion.decides(&run, long.delay, &limits).unwrap();
                assert_eq!(
                    pass, run.pass,
                    "{} {}: deck and criterion differ",
                    search.job.label, label
                );
                runs.push(run);
            }
            for (run, expected) in runs.iter().zip([true, false]) {
                assert_eq!(
                    run.pass, expected,
                    "{} at {:e} s (answer {:e} s): {:?}",
                    search.job.label, run.quantity, answer.value, run
                );
            }
            eprintln!(
                "{}: {:.1} ps, reference {:?}, 30% short {:?}",
                search.job.label,
                answer.value * 1e12,
                answer.reference,
                runs[1]
            );
            found.push((search, answer, runs));
        }
        found
    }

    fn no_more(_: usize, _: &Answer) -> Vec<f64> {
        Vec::new()
    }

    #[test]
    fn dfrtp_passes_at_each_answer_and_fails_short_of_it() {
        let picked = [
            (0, Edge::Rise),
            (1, Edge::Rise),
            (2, Edge::Rise),
            (3, Edge::Rise),
            (5, Edge::Fall),
        ];
        let found = passes_at_each_answer_and_fails_short_of_it(
            "sky130_fd_sc_hd__dfrtp_4",
            &dfrtp(),
            &dfrtp_arcs(),
            &picked,
            no_more,
        );
        assert_eq!(found.len(), picked.len());
    }

    #[test]
    fn dlxtp_passes_at_each_answer_and_fails_short_of_it() {
        let picked = [(0, Edge::Rise), (1, Edge::Rise), (2, Edge::Rise)];
        let found = passes_at_each_answer_and_fails_short_of_it(
            "sky130_fd_sc_hd__dlxtp_1",
            &dlxtp(),
            &dlxtp_arcs(),
            &picked,
            no_more,
        );

        // Setup delay runs from D: the long run gives the transparent
        // delay, and the short run keeps the old value
        let (search, setup, runs) = &found[0];
        assert_eq!(
            search
                .job
                .deck
                .matches("let const.tref = constrained_time")
                .count(),
            1
        );
        let transparent = setup.reference.unwrap();
        assert!(transparent > 0.0 && transparent < search.points[0].bracket.long);
        assert!(runs[1].last.abs() <= SETTLED * VDD, "{:?}", runs[1]);
    }

    /// Also runs the disabling setup at 1 ps steps below its answer, where
    /// GCLK gives runts that fall back to 0 while CLK is high. A check of
    /// the final level alone would pass them.
    #[test]
    fn dlclkp_passes_at_each_answer_and_fails_short_of_it() {
        let picked = [
            (0, Edge::Rise),
            (0, Edge::Fall),
            (1, Edge::Rise),
            (1, Edge::Fall),
            (2, Edge::Rise),
            (2, Edge::Fall),
        ];
        let found = passes_at_each_answer_and_fails_short_of_it(
            "sky130_fd_sc_hd__dlclkp_1",
            &dlclkp(),
            &dlclkp_arcs(),
            &picked,
            |index, answer| match index {
                1 => (1..=12)
                    .map(|step| answer.value - f64::from(step) * PICO)
                    .collect(),
                _ => Vec::new(),
            },
        );
        assert_eq!(found.len(), picked.len());

        let (search, _, runs) = &found[1];
        assert_eq!(search.criterion.rule, Rule::Steady);
        let runts: Vec<&Run> = runs[2..]
            .iter()
            .filter(|run| run.last.abs() <= SETTLED * VDD && run.excursion.unwrap() > GLITCH * VDD)
            .collect();
        for run in &runts {
            assert!(!run.pass, "{:?}", run);
            eprintln!("runt at {:.1} ps: {:?}", run.quantity * 1e12, run);
        }
        assert!(!runts.is_empty(), "no runt below the answer: {:?}", runs);
    }
}
