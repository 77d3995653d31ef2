// ---------------------------------------------------------------------------
// measure/mod.rs   delay and slew tables, load index, pin capacitance
// ---------------------------------------------------------------------------

pub mod constraint;
pub mod cutcap;
pub mod gate;
pub mod refine;

use std::collections::BTreeMap;
use std::fmt;

use anyhow::{bail, Context, Result};

use crate::deck::{self, Bench, Stimulus};
use crate::liberty::header::Header;
use crate::liberty::table::Table;
use crate::liberty::writer::as_written;
use crate::logic::{Arc, Edge, PinLevels, Vector};
use crate::sim::{Job, Pool, Values};
use crate::spec::Grid;

// ---------------------------------------------------------------------------
// Limits
// ---------------------------------------------------------------------------

/// Band around a rail, as a fraction of the supply, that an arc's output
/// must start in and reach.
pub const PROOF_BAND: f64 = 0.10;

/// Band around a rail within which an output counts as settled.
pub const SETTLE_BAND: f64 = 0.02;

/// Interpolation allowance between table points, the larger of the two.
pub const ALLOWED_FRACTION: f64 = 0.05;
pub const ALLOWED_NS: f64 = 0.002;

/// Loads of the pre-sweep double from `grid.load_min` up to this, in pF.
pub const PRESWEEP_LOAD_LIMIT: f64 = 8.0;

// Transient settings, in seconds. Steps may grow to 100 ps between events.
// With reltol=1e-6 and trtol=1 in the header, dfrtp_4's delays and slews
// then stay within 0.1 ps of a run held to 1 ps steps, in a twentieth of
// the time. With reltol=1e-4 the slews at the smallest loads were up to
// 55 ps off, enough to trip the interpolation check.
const STEP: f64 = 5e-12;
const MAX_STEP: f64 = 100e-12;
const MARGIN: f64 = 0.5e-9;

/// Time after an input ramp over which pin charge is summed, in seconds.
const CHARGE_WINDOW: f64 = 1e-9;

// ---------------------------------------------------------------------------
// Thresholds
// ---------------------------------------------------------------------------

/// Measurement levels of one input and output edge, as fractions of the
/// supply, read from the kit's Liberty header.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Thresholds {
    pub input: f64,
    pub input_lower: f64,
    pub input_upper: f64,
    pub output: f64,
    pub lower: f64,
    pub upper: f64,
    pub derate: f64,
}

impl Thresholds {
    pub fn new(header: &Header, input: Edge, output: Edge) -> Result<Thresholds> {
        let slew_pair = |edge: Edge| match edge {
            Edge::Rise => (header.slew_lower_rise, header.slew_upper_rise),
            Edge::Fall => (header.slew_lower_fall, header.slew_upper_fall),
        };
        let (input_lower, input_upper) = slew_pair(input);
        let (lower, upper) = slew_pair(output);
        let thresholds = Thresholds {
            input: match input {
                Edge::Rise => header.input_threshold_rise,
                Edge::Fall => header.input_threshold_fall,
            },
            input_lower,
            input_upper,
            output: match output {
                Edge::Rise => header.output_threshold_rise,
                Edge::Fall => header.output_threshold_fall,
            },
            lower,
            upper,
            derate: header.slew_derate,
        };

        let inside = |value: f64| value > 0.0 && value < 1.0;
        if !(inside(thresholds.input) && inside(thresholds.output)) {
            bail!(
                "{}: delay thresholds {} and {} must lie between 0 and 1",
                header.library,
                thresholds.input,
                thresholds.output
            );
        }
        for (low, high) in [(input_lower, input_upper), (lower, upper)] {
            if !(inside(low) && inside(high) && low < high) {
                bail!(
                    "{}: slew thresholds {} to {} do not rise inside the swing",
                    header.library,
                    low,
                    high
                );
            }
        }
        if !(thresholds.derate > 0.0 && thresholds.derate.is_finite()) {
            bail!(
                "{}: slew_derate_from_library is {}",
                header.library,
                thresholds.derate
            );
        }
        Ok(thresholds)
    }

    /// Full-swing duration in seconds of an input ramp whose library slew
    /// is `slew` ns. The header's derate scales library slews to measured
    /// ones, so it is applied here as on the output.
    pub fn ramp(&self, slew: f64) -> f64 {
        slew * self.derate * 1e-9 / (self.input_upper - self.input_lower)
    }

    pub fn output_span(&self) -> f64 {
        self.upper - self.lower
    }
}

fn output_edge(vector: &Vector) -> Result<Edge> {
    let edge = vector
        .output_edge
        .with_context(|| format!("the vector of {} gives no output edge", vector.output))?;
    if vector.output_before == edge.to_level() {
        bail!(
            "{} is already {} before its {} edge",
            vector.output,
            u8::from(vector.output_before),
            edge.name()
        );
    }
    Ok(edge)
}

fn rail(level: bool, vdd: f64) -> f64 {
    if level {
        vdd
    } else {
        0.0
    }
}

fn value(values: &Values, name: &str) -> Result<f64> {
    let found = *values
        .get(name)
        .with_context(|| format!("the run printed no {}", name))?;
    if !found.is_finite() {
        bail!("{} = {} is not a number", name, found);
    }
    Ok(found)
}

// ---------------------------------------------------------------------------
// Arc proof
// ---------------------------------------------------------------------------

/// Output levels of one proof run, in V.
#[derive(Clone, Debug, PartialEq)]
pub struct Proof {
    pub proved: bool,
    /// At the related pin's edge.
    pub before: f64,
    /// At the end of the window.
    pub after: f64,
    pub lowest: f64,
    pub highest: f64,
}

impl fmt::Display for Proof {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        write!(
            out,
            "output {:.3} V at the edge, {:.3} V at the end, {:.3} V to {:.3} V in between",
            self.before, self.after, self.lowest, self.highest
        )
    }
}

/// Deck of one proof run at `slew` ns and `load` pF.
pub fn proof_job(
    bench: &Bench,
    header: &Header,
    label: &str,
    vector: &Vector,
    slew: f64,
    load: f64,
) -> Result<Job> {
    let edge = output_edge(vector)?;
    let thresholds = Thresholds::new(header, vector.related_edge, edge)?;
    let stimulus = Stimulus::from_vector(vector, bench.vdd)?;

    let transition = header.default_max_transition * 1e-9;
    let settle = deck::settle_time(transition);
    let edge_at = stimulus.ready(settle);
    let ramp = thresholds.ramp(slew);
    let stop = deck::femtoseconds(edge_at + ramp + 4.0 * transition + 1e-9);

    let cell = bench.cell_header(&stimulus, &[&vector.output])?;
    let (text, twin) = deck::fill_cell(
        deck::PROOF,
        &cell,
        &[
            ("title", label.to_string()),
            (
                "params",
                deck::params(&[
                    ("settle", settle),
                    ("tedge", edge_at),
                    ("tramp", ramp),
                    ("cload", load * 1e-12),
                ]),
            ),
            ("stimulus", stimulus.sources()),
            ("output", vector.output.clone()),
            ("step", deck::number(STEP)),
            ("tmax", deck::number(MAX_STEP)),
            ("before", deck::number(edge_at)),
            ("stop", deck::number(stop)),
            ("end", deck::number(stop + 1e-12)),
        ],
    )?;
    let expect = ["before", "after", "lowest", "highest"]
        .map(String::from)
        .to_vec();
    bench.job(label, &cell, text, twin, expect)
}

pub fn read_proof(values: &Values, vector: &Vector, vdd: f64) -> Result<Proof> {
    let edge = output_edge(vector)?;
    let proof = Proof {
        proved: false,
        before: value(values, "before")?,
        after: value(values, "after")?,
        lowest: value(values, "lowest")?,
        highest: value(values, "highest")?,
    };
    let band = PROOF_BAND * vdd;
    let starts = (proof.before - rail(vector.output_before, vdd)).abs() <= band;
    let ends = (proof.after - rail(edge.to_level(), vdd)).abs() <= band;
    Ok(Proof {
        proved: starts && ends,
        ..proof
    })
}

/// Simulates the vector once; the arc is proved when its output moves from
/// within 10% of one rail to within 10% of the other in the vector's
/// direction before the window ends.
pub fn prove(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    label: &str,
    vector: &Vector,
    slew: f64,
    load: f64,
) -> Result<Proof> {
    let job = proof_job(bench, header, label, vector, slew, load)?;
    let values = pool
        .run(vec![job])
        .pop()
        .context("the pool returned no result")?;
    read_proof(
        &values.with_context(|| format!("proof of {}", label))?,
        vector,
        bench.vdd,
    )
}

/// Middle point of an index, for proofs.
pub fn middle(index: &[f64]) -> Result<f64> {
    index.get(index.len() / 2).copied().context("empty index")
}

// ---------------------------------------------------------------------------
// Sweeps
// ---------------------------------------------------------------------------

/// Input slew in ns and output load in pF of one analysis.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Point {
    pub slew: f64,
    pub load: f64,
}

/// Delay and output slew of one analysis, in ns.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Measured {
    pub delay: f64,
    pub slew: f64,
}

/// Which values a sweep deck prints.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Sweep {
    Table,
    Presweep,
}

impl Sweep {
    fn names(self) -> &'static [&'static str] {
        match self {
            Sweep::Table => &["delay", "slew", "start", "end", "stop"],
            Sweep::Presweep => &["slew", "start", "end", "stop"],
        }
    }
}

/// One ngspice run over `points` in order, each with its own stop time.
pub fn sweep_job(
    bench: &Bench,
    header: &Header,
    label: &str,
    vector: &Vector,
    points: &[Point],
    sweep: Sweep,
) -> Result<Job> {
    if points.is_empty() {
        bail!("{}: no points to simulate", label);
    }
    if let Some(bad) = points
        .iter()
        .find(|point| !(point.slew > 0.0 && point.load > 0.0))
    {
        bail!(
            "{}: slew {} ns and load {} pF must both be positive",
            label,
            bad.slew,
            bad.load
        );
    }
    let edge = output_edge(vector)?;
    let thresholds = Thresholds::new(header, vector.related_edge, edge)?;
    let stimulus = Stimulus::from_vector(vector, bench.vdd)?;

    // The first point's stop time comes from the header's largest transition.
    let guess = header.default_max_transition * 1e-9;
    let settle = deck::settle_time(guess);
    let ramps: Vec<String> = points
        .iter()
        .map(|point| deck::number(thresholds.ramp(point.slew)))
        .collect();
    let loads: Vec<String> = points
        .iter()
        .map(|point| deck::number(point.load * 1e-12))
        .collect();
    let volts = |fraction: f64| deck::number(fraction * bench.vdd);

    let template = match sweep {
        Sweep::Table => deck::TABLE,
        Sweep::Presweep => deck::PRESWEEP,
    };
    let cell = bench.cell_header(&stimulus, &[&vector.output])?;
    let (text, twin) = deck::fill_cell(
        template,
        &cell,
        &[
            ("title", label.to_string()),
            (
                "params",
                deck::params(&[
                    ("settle", settle),
                    ("tedge", stimulus.ready(settle)),
                    ("tramp", thresholds.ramp(points[0].slew)),
                    ("cload", points[0].load * 1e-12),
                ]),
            ),
            ("stimulus", stimulus.sources()),
            ("output", vector.output.clone()),
            ("related", vector.related.clone()),
            ("ramps", ramps.join(" ")),
            ("loads", loads.join(" ")),
            ("delay_guess", deck::number(guess)),
            ("transition_guess", deck::number(guess)),
            ("settle_base", deck::number(deck::settle_time(0.0))),
            (
                "settle_factor",
                deck::number((deck::settle_time(1e-9) - deck::settle_time(0.0)) / 1e-9),
            ),
            ("held", stimulus.held().to_string()),
            ("margin", deck::number(MARGIN)),
            ("step", deck::number(STEP)),
            ("tmax", deck::number(MAX_STEP)),
            ("input_level", volts(thresholds.input)),
            ("input_edge", vector.related_edge.name().to_string()),
            ("output_level", volts(thresholds.output)),
            ("lower_level", volts(thresholds.lower)),
            ("upper_level", volts(thresholds.upper)),
            ("output_edge", edge.name().to_string()),
            ("derate", deck::number(thresholds.derate)),
            ("span", deck::number(thresholds.output_span())),
        ],
    )?;

    let mut expect = Vec::new();
    for index in 0..points.len() {
        for name in sweep.names() {
            expect.push(format!("{}_{}", name, index));
        }
    }
    bench.job(label, &cell, text, twin, expect)
}

/// Checks every point of a sweep run and returns its delays and slews in
/// ns (delays are NaN for a pre-sweep). A point that is missing, whose
/// output had not settled at the edge or by its stop time, whose slew is
/// not positive or whose delay is not finite fails the run.
pub fn read_sweep(
    values: &Values,
    vector: &Vector,
    points: &[Point],
    vdd: f64,
    sweep: Sweep,
) -> Result<Vec<Measured>> {
    let edge = output_edge(vector)?;
    let band = SETTLE_BAND * vdd;
    let mut measured = Vec::with_capacity(points.len());
    for (index, point) in points.iter().enumerate() {
        let place = || {
            format!(
                "point {} (slew {} ns, load {} pF)",
                index, point.slew, point.load
            )
        };
        let get = |name: &str| value(values, &format!("{}_{}", name, index)).with_context(place);

        let start = get("start")?;
        if (start - rail(vector.output_before, vdd)).abs() > band {
            bail!(
                "{}: {} was at {:.4} V when the edge began, outside 2% of its rail",
                place(),
                vector.output,
                start
            );
        }
        let end = get("end")?;
        let stop = get("stop")?;
        if (end - rail(edge.to_level(), vdd)).abs() > band {
            bail!(
                "{}: {} was at {:.4} V at the stop time {:.4} ns, not settled within 2% of its rail",
                place(),
                vector.output,
                end,
                stop * 1e9
            );
        }
        let slew = get("slew")? * 1e9;
        if slew <= 0.0 {
            bail!("{}: slew {} ns is not positive", place(), slew);
        }
        let delay = match sweep {
            Sweep::Table => get("delay")? * 1e9,
            Sweep::Presweep => f64::NAN,
        };
        measured.push(Measured { delay, slew });
    }
    Ok(measured)
}

/// A sweep deck with the side state and points that it is read against.
type SweepRun<'a> = (Job, &'a Vector, &'a [Point], Sweep);

fn run_sweeps(pool: &Pool, runs: Vec<SweepRun>, vdd: f64) -> Vec<Result<Vec<Measured>>> {
    let jobs: Vec<Job> = runs.iter().map(|(job, ..)| job.clone()).collect();
    let results = pool.run(jobs);
    runs.iter()
        .zip(results)
        .map(|((job, vector, points, sweep), result)| {
            let values = result?;
            read_sweep(&values, vector, points, vdd, *sweep).with_context(|| job.label.clone())
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Delay and slew tables
// ---------------------------------------------------------------------------

/// Delay and slew tables of one arc and output edge, in ns, indexed by
/// input slew (ns) and load (pF).
#[derive(Clone, Debug, PartialEq)]
pub struct Tables {
    pub delay: Table,
    pub slew: Table,
}

impl Tables {
    /// Delay and slew at every grid point, rows of slew in order.
    pub fn measured(&self) -> Vec<Measured> {
        self.delay
            .values
            .iter()
            .flatten()
            .zip(self.slew.values.iter().flatten())
            .map(|(&delay, &slew)| Measured { delay, slew })
            .collect()
    }

    /// Delay and slew written at a grid point of both tables; none when the
    /// point is not on the grid.
    pub fn value_at(&self, slew: f64, load: f64) -> Option<Measured> {
        let row = self.delay.index_1.iter().position(|&found| found == slew)?;
        let column = self.delay.index_2.iter().position(|&found| found == load)?;
        Some(Measured {
            delay: *self.delay.values.get(row)?.get(column)?,
            slew: *self.slew.values.get(row)?.get(column)?,
        })
    }
}

/// The worst of several side states at each point: the largest delay and,
/// apart from it, the largest slew. Taking each maximum on its own keeps both
/// tables pessimistic and free of the jumps that the slew of the slowest
/// state alone shows where that state changes (dfrtp_4's clear arc on its
/// extracted netlist missed the off-grid bound by 12.6% that way).
pub fn worst_of_states(states: &[Vec<Measured>]) -> Result<Vec<Measured>> {
    let first = states.first().context("no side state was run")?;
    if let Some(other) = states.iter().find(|state| state.len() != first.len()) {
        bail!(
            "side states hold {} and {} points",
            first.len(),
            other.len()
        );
    }
    let mut worst = Vec::with_capacity(first.len());
    for index in 0..first.len() {
        let mut kept = Measured {
            delay: f64::NEG_INFINITY,
            slew: f64::NEG_INFINITY,
        };
        for state in states {
            let point = state[index];
            if !(point.delay.is_finite() && point.slew.is_finite()) {
                bail!("point {} of a side state has no number", index);
            }
            kept.delay = kept.delay.max(point.delay);
            kept.slew = kept.slew.max(point.slew);
        }
        worst.push(kept);
    }
    Ok(worst)
}

/// Every slew by every load, slews outer.
pub fn grid_points(slews: &[f64], loads: &[f64]) -> Vec<Point> {
    slews
        .iter()
        .flat_map(|&slew| loads.iter().map(move |&load| Point { slew, load }))
        .collect()
}

pub fn tables(slews: &[f64], loads: &[f64], measured: &[Measured]) -> Result<Tables> {
    if measured.len() != slews.len() * loads.len() {
        bail!(
            "{} measured points for a {} by {} table",
            measured.len(),
            slews.len(),
            loads.len()
        );
    }
    let rows = |pick: fn(&Measured) -> f64| -> Vec<Vec<f64>> {
        measured
            .chunks(loads.len())
            .map(|row| row.iter().map(pick).collect())
            .collect()
    };
    Ok(Tables {
        delay: Table::new(slews.to_vec(), loads.to_vec(), rows(|point| point.delay))?,
        slew: Table::new(slews.to_vec(), loads.to_vec(), rows(|point| point.slew))?,
    })
}

/// Runs the whole table of one arc and output edge in one ngspice process.
pub fn delay_table(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    label: &str,
    vector: &Vector,
    slews: &[f64],
    loads: &[f64],
) -> Result<Tables> {
    let points = grid_points(slews, loads);
    let job = sweep_job(bench, header, label, vector, &points, Sweep::Table)?;
    let measured = run_sweeps(pool, vec![(job, vector, &points, Sweep::Table)], bench.vdd)
        .pop()
        .unwrap()?;
    tables(slews, loads, &measured)
}

// ---------------------------------------------------------------------------
// Points between points
// ---------------------------------------------------------------------------

/// One off-grid check: the simulated value against the table's bilinear one.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Miss {
    pub slew: f64,
    pub load: f64,
    pub simulated: f64,
    pub interpolated: f64,
}

impl Miss {
    pub fn error(&self) -> f64 {
        (self.interpolated - self.simulated).abs()
    }

    pub fn allowed(&self) -> f64 {
        (ALLOWED_FRACTION * self.simulated.abs()).max(ALLOWED_NS)
    }

    pub fn exceeds(&self) -> bool {
        self.error() > self.allowed()
    }

    /// Error as a share of its allowance, by which the worst is chosen.
    pub fn share(&self) -> f64 {
        self.error() / self.allowed()
    }
}

impl fmt::Display for Miss {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        write!(
            out,
            "{:.2} ps ({:.2}%) at slew {:.4} ns, load {:.5} pF",
            self.error() * 1e3,
            100.0 * self.error() / self.simulated.abs().max(f64::MIN_POSITIVE),
            self.slew,
            self.load
        )
    }
}

/// The miss with the largest share of its allowance; the earlier one on ties.
pub fn worst(misses: &[Miss]) -> Option<Miss> {
    misses
        .iter()
        .copied()
        .fold(None, |worst, miss| match worst {
            Some(found) if found.share() >= miss.share() => Some(found),
            _ => Some(miss),
        })
}

/// Points of a slew by load grid that the off-grid gate checks: the centre
/// of every slew interval at the first and last load, the centre of every
/// load interval at the first and last slew, and every cell centre. An
/// interval inside the grid is flanked by two cells whose centres are run,
/// while one on an outer line has a cell on one side only.
///
/// The points come by slew, then by load. The table deck sizes each
/// transient from the previous point, scaled by the rise in load, so a
/// step from the smallest load to the largest would run for hundreds of
/// nanoseconds.
pub fn check_points(slews: &[f64], loads: &[f64]) -> Result<Vec<Point>> {
    let outer = |index: &[f64], value: f64| value == index[0] || value == index[index.len() - 1];
    let mut points: Vec<Point> = gate::off_grid(slews, loads)?
        .into_iter()
        .filter(|&(slew, load)| {
            let cell_centre = !slews.contains(&slew) && !loads.contains(&load);
            cell_centre || outer(slews, slew) || outer(loads, load)
        })
        .map(|(slew, load)| Point { slew, load })
        .collect();
    points.sort_by(|first, second| {
        first
            .slew
            .total_cmp(&second.slew)
            .then(first.load.total_cmp(&second.load))
    });
    Ok(points)
}

/// Label of one side state's run of a delay table's off-grid points. The
/// characterisation's last check and the off-grid gate give their decks
/// this label, so that the gate finds the same deck text in the cache.
pub fn check_label(cell: &str, arc: &Arc, edge: Edge, state: usize) -> String {
    let mut text = format!(
        "{} {} to {} {}",
        cell,
        arc.related_pin,
        arc.pin,
        arc.timing_type.liberty()
    );
    if let Some(when) = &arc.when {
        text.push_str(&format!(" when {}", when));
    }
    format!("{} {} off-grid side state {}", text, edge.name(), state)
}

/// Tables with points added where interpolation misses, and the worst miss
/// of each at the last check.
#[derive(Clone, Debug, PartialEq)]
pub struct Refined {
    /// The largest delay and slew of the side states at each point.
    pub tables: Tables,
    /// Each side state's own tables on the same grid.
    pub states: Vec<Tables>,
    pub delay_worst: Miss,
    pub slew_worst: Miss,
    /// Rounds of table and check runs.
    pub rounds: usize,
    /// Set when points still miss with no room on the axes they need.
    pub unmet: Option<String>,
}

/// Off-grid misses of both tables at `points`, against the largest delay
/// and slew of the side states there.
pub fn misses(
    tables: &Tables,
    points: &[Point],
    measured: &[Measured],
) -> Result<(Vec<Miss>, Vec<Miss>)> {
    if points.is_empty() || points.len() != measured.len() {
        bail!(
            "{} direct values for {} off-grid points",
            measured.len(),
            points.len()
        );
    }
    let mut delay = Vec::new();
    let mut slew = Vec::new();
    for (point, found) in points.iter().zip(measured) {
        delay.push(Miss {
            slew: point.slew,
            load: point.load,
            simulated: found.delay,
            interpolated: tables.delay.lookup(point.slew, point.load),
        });
        slew.push(Miss {
            slew: point.slew,
            load: point.load,
            simulated: found.slew,
            interpolated: tables.slew.lookup(point.slew, point.load),
        });
    }
    Ok((delay, slew))
}

/// Slews and loads to add for the points that miss, each given with its
/// error as a share of the bound: every coordinate that is no grid point
/// joins its axis. A missed cell centre adds nothing of its own when a
/// missed point on a grid line shares its slew or its load, because that
/// split may serve it and a side-state kink along one axis then costs no
/// row or column on the other. Where an axis has room for fewer than
/// `most` points, the coordinates of the largest shares are kept.
/// `written` rounds a slew and a load as the Liberty writes them.
pub fn additions(
    slews: &[f64],
    loads: &[f64],
    failing: &[(Point, f64)],
    most: usize,
    written: impl Fn(f64, f64) -> (f64, f64),
) -> (Vec<f64>, Vec<f64>) {
    let rounded: Vec<(f64, f64, f64)> = failing
        .iter()
        .map(|(point, share)| {
            let (slew, load) = written(point.slew, point.load);
            (slew, load, *share)
        })
        .collect();
    let on_slews = |slew: f64| slews.contains(&slew);
    let on_loads = |load: f64| loads.contains(&load);

    let mut slew_add: Vec<(f64, f64)> = Vec::new();
    let mut load_add: Vec<(f64, f64)> = Vec::new();
    let keep = |list: &mut Vec<(f64, f64)>, coordinate: f64, share: f64| match list
        .iter_mut()
        .find(|(found, _)| *found == coordinate)
    {
        Some(found) => found.1 = found.1.max(share),
        None => list.push((coordinate, share)),
    };
    for &(slew, load, share) in &rounded {
        if !on_slews(slew) && !on_loads(load) {
            let served = rounded.iter().any(|&(other_slew, other_load, _)| {
                (other_slew == slew && on_loads(other_load))
                    || (other_load == load && on_slews(other_slew))
            });
            if served {
                continue;
            }
        }
        if !on_slews(slew) {
            keep(&mut slew_add, slew, share);
        }
        if !on_loads(load) {
            keep(&mut load_add, load, share);
        }
    }

    let mut picked = Vec::new();
    for (mut add, axis) in [(slew_add, slews), (load_add, loads)] {
        add.sort_by(|first, second| second.1.total_cmp(&first.1));
        add.truncate(most.saturating_sub(axis.len()));
        let mut coordinates: Vec<f64> = add.into_iter().map(|(coordinate, _)| coordinate).collect();
        coordinates.sort_by(f64::total_cmp);
        picked.push(coordinates);
    }
    let load_add = picked.pop().unwrap_or_default();
    let slew_add = picked.pop().unwrap_or_default();
    (slew_add, load_add)
}

fn merged(index: &[f64], extra: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = index.iter().chain(extra).copied().collect();
    all.sort_by(f64::total_cmp);
    all
}

/// One arc and output edge for the load pre-sweep.
#[derive(Clone, Debug)]
pub struct Request {
    pub label: String,
    pub vector: Vector,
}

/// One delay table to tabulate, with every side state that it covers and
/// the label of each state's off-grid check deck.
#[derive(Clone, Debug)]
pub struct TableRequest {
    pub label: String,
    pub vectors: Vec<Vector>,
    pub checks: Vec<String>,
}

/// Key of a grid point: the bits of its slew and load.
type Key = (u64, u64);

fn key(point: &Point) -> Key {
    (point.slew.to_bits(), point.load.to_bits())
}

/// Axes, side-state values and outcome of one table under refinement.
struct Refining {
    slews: Vec<f64>,
    loads: Vec<f64>,
    /// Delay and slew of each side state by grid point.
    known: Vec<BTreeMap<Key, Measured>>,
    rounds: usize,
    result: Option<Result<Refined>>,
}

impl Refining {
    /// Each side state's tables on the current grid.
    fn state_tables(&self) -> Result<Vec<Tables>> {
        let grid = grid_points(&self.slews, &self.loads);
        self.known
            .iter()
            .map(|known| {
                let measured = grid
                    .iter()
                    .map(|point| known.get(&key(point)).copied())
                    .collect::<Option<Vec<Measured>>>()
                    .context("a side state has no value at a grid point")?;
                tables(&self.slews, &self.loads, &measured)
            })
            .collect()
    }
}

/// Runs of one table in one round: each side state's missing grid points
/// and its check of every off-grid point.
struct RoundRuns {
    missing: Vec<Vec<Point>>,
    checks: Vec<Point>,
}

/// Tables of every request. Each round runs, in every side state, the grid
/// points that it has no value at on the characterisation's bench and every
/// off-grid point on the full cell. The largest delay and slew of the side
/// states are judged at the off-grid points; where one misses by more than
/// 5% or 2 ps, each of its coordinates that is no grid point joins its
/// axis, up to `grid.load_points_max` points an axis, and the round
/// repeats. A table whose misses can add no point stops with `unmet` set.
pub fn refined_tables(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    grid: &Grid,
    requests: &[TableRequest],
    slews: &[f64],
    loads: &[f64],
) -> Vec<Result<Refined>> {
    let units = header
        .ns_per_time_unit()
        .and_then(|time| Ok((time, header.pf_per_capacitive_unit()?)));
    let (time, capacitance) = match units {
        Ok(units) => units,
        Err(error) => {
            return requests
                .iter()
                .map(|_| Err(anyhow::anyhow!("{:#}", error)))
                .collect()
        }
    };
    let written = |slew: f64, load: f64| (as_written(slew, time), as_written(load, capacitance));
    let full = bench.full();
    let mut states: Vec<Refining> = requests
        .iter()
        .map(|request| Refining {
            slews: slews.to_vec(),
            loads: loads.to_vec(),
            known: vec![BTreeMap::new(); request.vectors.len()],
            rounds: 0,
            result: None,
        })
        .collect();

    // Every round adds a point to an axis or finishes the table, so the
    // count of rounds is bounded by the room on both axes.
    let most_rounds = 1 + 2 * grid.load_points_max;
    for _ in 0..most_rounds {
        let open: Vec<usize> = (0..states.len())
            .filter(|&index| states[index].result.is_none())
            .collect();
        if open.is_empty() {
            break;
        }

        // Decks of this round
        let mut planned: Vec<(usize, RoundRuns)> = Vec::new();
        for &index in &open {
            let state = &states[index];
            let grid = grid_points(&state.slews, &state.loads);
            let runs = check_points(&state.slews, &state.loads).map(|checks| RoundRuns {
                missing: state
                    .known
                    .iter()
                    .map(|known| {
                        grid.iter()
                            .filter(|point| !known.contains_key(&key(point)))
                            .copied()
                            .collect()
                    })
                    .collect(),
                checks,
            });
            match runs {
                Ok(runs) => planned.push((index, runs)),
                Err(error) => states[index].result = Some(Err(error)),
            }
        }
        let mut runs: Vec<SweepRun> = Vec::new();
        let mut built: Vec<Result<()>> = Vec::new();
        for (index, round) in &planned {
            let request = &requests[*index];
            let rounds = states[*index].rounds;
            let jobs = (|| -> Result<Vec<SweepRun>> {
                let mut jobs = Vec::new();
                for (state, vector) in request.vectors.iter().enumerate() {
                    let missing = &round.missing[state];
                    if !missing.is_empty() {
                        let label = match rounds {
                            0 => format!("{} side state {}", request.label, state),
                            _ => format!("{} side state {} added points", request.label, state),
                        };
                        let job = sweep_job(bench, header, &label, vector, missing, Sweep::Table)?;
                        jobs.push((job, vector, missing.as_slice(), Sweep::Table));
                    }
                    let label = request.checks.get(state).context("no check label")?;
                    let job = sweep_job(&full, header, label, vector, &round.checks, Sweep::Table)?;
                    jobs.push((job, vector, round.checks.as_slice(), Sweep::Table));
                }
                Ok(jobs)
            })();
            match jobs {
                Ok(jobs) => {
                    runs.extend(jobs);
                    built.push(Ok(()));
                }
                Err(error) => built.push(Err(error)),
            }
        }
        let mut results = run_sweeps(pool, runs, bench.vdd).into_iter();

        // Comparison and new points
        for ((index, round), built) in planned.iter().zip(built) {
            let state = &mut states[*index];
            let request = &requests[*index];
            if let Err(error) = built {
                state.result = Some(Err(error.context(request.label.clone())));
                continue;
            }
            let mut checked = Vec::new();
            let mut failed = None;
            for (side, missing) in round.missing.iter().enumerate() {
                if !missing.is_empty() {
                    match results.next().expect("table run") {
                        Ok(measured) => {
                            for (point, value) in missing.iter().zip(measured) {
                                state.known[side].insert(key(point), value);
                            }
                        }
                        Err(error) => failed = failed.or(Some(error)),
                    }
                }
                match results.next().expect("check run") {
                    Ok(measured) => checked.push(measured),
                    Err(error) => failed = failed.or(Some(error)),
                }
            }
            state.rounds += 1;
            let before = (state.slews.clone(), state.loads.clone());
            let outcome = match failed {
                Some(error) => Err(error),
                None => refine_step(
                    state,
                    &checked,
                    &round.checks,
                    grid.load_points_max,
                    written,
                ),
            };
            match outcome {
                Ok(Some(refined)) => state.result = Some(Ok(refined)),
                Ok(None) => {
                    let gained = |now: &[f64], old: &[f64]| {
                        now.iter()
                            .filter(|value| !old.contains(value))
                            .map(|value| format!("{}", value))
                            .collect::<Vec<_>>()
                            .join(" ")
                    };
                    eprintln!(
                        "sunode: {}: round {} missed off-grid points; slews gained [{}] ns, loads gained [{}] pF",
                        request.label,
                        state.rounds,
                        gained(&state.slews, &before.0),
                        gained(&state.loads, &before.1)
                    );
                }
                Err(error) => state.result = Some(Err(error.context(request.label.clone()))),
            }
        }
    }

    states
        .into_iter()
        .zip(requests)
        .map(|(state, request)| {
            state.result.unwrap_or_else(|| {
                Err(anyhow::anyhow!(
                    "{}: table refinement did not finish",
                    request.label
                ))
            })
        })
        .collect()
}

/// Judges one round of a table on its side states' check runs at
/// `points`. Returns the finished table, or none after adding the
/// coordinates of the points that missed to the axes.
fn refine_step(
    state: &mut Refining,
    checked: &[Vec<Measured>],
    points: &[Point],
    most: usize,
    written: impl Fn(f64, f64) -> (f64, f64),
) -> Result<Option<Refined>> {
    let states = state.state_tables()?;
    let per_state: Vec<Vec<Measured>> = states.iter().map(Tables::measured).collect();
    let tables = tables(&state.slews, &state.loads, &worst_of_states(&per_state)?)?;
    let direct = worst_of_states(checked)?;
    let (delay, slew) = misses(&tables, points, &direct)?;
    let (Some(delay_worst), Some(slew_worst)) = (worst(&delay), worst(&slew)) else {
        bail!("the table has no off-grid point");
    };
    let failing: Vec<(Point, f64)> = points
        .iter()
        .zip(delay.iter().zip(&slew))
        .filter(|(_, (delay, slew))| delay.exceeds() || slew.exceeds())
        .map(|(point, (delay, slew))| (*point, delay.share().max(slew.share())))
        .collect();
    let (slew_add, load_add) = additions(&state.slews, &state.loads, &failing, most, written);
    if slew_add.is_empty() && load_add.is_empty() {
        let unmet = (!failing.is_empty()).then(|| {
            let (quantity, found) = if slew_worst.share() > delay_worst.share() {
                ("slew", slew_worst)
            } else {
                ("delay", delay_worst)
            };
            format!(
                "{} of its {} off-grid points miss with the axes that they need at grid.load_points_max {}; the worst, a {} at {:.4} ns and {:.5} pF, reads {:.2} ps in the table against {:.2} ps direct, an error of {:.2} ps against a bound of {:.2} ps",
                failing.len(),
                points.len(),
                most,
                quantity,
                found.slew,
                found.load,
                found.interpolated * 1e3,
                found.simulated * 1e3,
                found.error() * 1e3,
                found.allowed() * 1e3
            )
        });
        return Ok(Some(Refined {
            tables,
            states,
            delay_worst,
            slew_worst,
            rounds: state.rounds,
            unmet,
        }));
    }
    state.slews = merged(&state.slews, &slew_add);
    state.loads = merged(&state.loads, &load_add);
    Ok(None)
}

// ---------------------------------------------------------------------------
// Load index
// ---------------------------------------------------------------------------

/// Loads of the pre-sweep in pF, doubling from `first`.
pub fn presweep_loads(first: f64) -> Result<Vec<f64>> {
    if !(first > 0.0 && first < PRESWEEP_LOAD_LIMIT) {
        bail!(
            "grid.load_min {} pF must lie between 0 and {} pF",
            first,
            PRESWEEP_LOAD_LIMIT
        );
    }
    let mut loads = vec![first];
    while loads.last().unwrap() * 2.0 <= PRESWEEP_LOAD_LIMIT {
        loads.push(loads.last().unwrap() * 2.0);
    }
    Ok(loads)
}

/// Load in pF at which the slew first reaches `limit` ns, linear between
/// the two loads around it.
pub fn crossing_load(loads: &[f64], slews: &[f64], limit: f64) -> Result<f64> {
    if loads.len() != slews.len() || loads.is_empty() {
        bail!("{} loads for {} slews", loads.len(), slews.len());
    }
    if slews[0] >= limit {
        bail!(
            "the output slew is already {:.4} ns at the smallest load {} pF, above the limit {} ns",
            slews[0],
            loads[0],
            limit
        );
    }
    let above = slews
        .iter()
        .position(|&slew| slew >= limit)
        .with_context(|| {
            format!(
                "the output slew reaches only {:.4} ns at {} pF, below the limit {} ns",
                slews[slews.len() - 1],
                loads[loads.len() - 1],
                limit
            )
        })?;
    let (low, high) = (above - 1, above);
    let fraction = (limit - slews[low]) / (slews[high] - slews[low]);
    Ok(loads[low] + fraction * (loads[high] - loads[low]))
}

/// `points` loads from `first` to `last`, evenly spaced in log.
pub fn log_index(first: f64, last: f64, points: usize) -> Result<Vec<f64>> {
    if points < 2 || !(first > 0.0 && last > first) {
        bail!(
            "a load index needs two points or more from {} to a larger {} pF",
            first,
            last
        );
    }
    let ratio = (last / first).ln() / (points - 1) as f64;
    let mut index: Vec<f64> = (0..points)
        .map(|step| first * (ratio * step as f64).exp())
        .collect();
    index[points - 1] = last;
    Ok(index
        .into_iter()
        .map(|load| (load * 1e7).round() / 1e7)
        .collect())
}

/// The cell's load index in pF: from `grid.load_min` to the smallest load
/// at which any of the given arcs' output slew reaches the header's
/// `default_max_transition`, at the smallest input slew.
pub fn load_index(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    grid: &Grid,
    requests: &[Request],
) -> Result<Vec<f64>> {
    if requests.is_empty() {
        bail!("no arc to pre-sweep");
    }
    let slew = *grid.slew.first().context("grid.slew is empty")?;
    let loads = presweep_loads(grid.load_min)?;
    let points: Vec<Point> = loads.iter().map(|&load| Point { slew, load }).collect();

    let mut runs = Vec::new();
    for request in requests {
        let label = format!("{} pre-sweep", request.label);
        let job = sweep_job(
            bench,
            header,
            &label,
            &request.vector,
            &points,
            Sweep::Presweep,
        )?;
        runs.push((job, &request.vector, points.as_slice(), Sweep::Presweep));
    }
    let mut crossings = Vec::new();
    for (result, request) in run_sweeps(pool, runs, bench.vdd).into_iter().zip(requests) {
        let slews: Vec<f64> = result?.iter().map(|point| point.slew).collect();
        crossings.push(
            crossing_load(&loads, &slews, header.default_max_transition)
                .with_context(|| request.label.clone())?,
        );
    }
    log_index(grid.load_min, least(&crossings)?, grid.load_points)
}

/// The least of the arcs' crossing loads, which no table may pass.
pub fn least(loads: &[f64]) -> Result<f64> {
    loads
        .iter()
        .copied()
        .min_by(f64::total_cmp)
        .context("no crossing load")
}

// ---------------------------------------------------------------------------
// Pin capacitance
// ---------------------------------------------------------------------------

/// Input capacitance of one pin for its rising and falling edge, in pF.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct PinCapacitance {
    pub rise: f64,
    pub fall: f64,
}

/// `pin` raised and then lowered, the other inputs held at `others`.
pub fn pincap_stimulus(pin: &str, others: &PinLevels, vdd: f64) -> Result<Stimulus> {
    let mut start = others.clone();
    start.insert(pin.to_string(), false);
    let mut stimulus = Stimulus::new(&[], &start, vdd)?;
    stimulus.ramp(pin, Edge::Rise, "trise", "tup")?;
    stimulus.ramp(pin, Edge::Fall, "tfall", "tdown")?;
    Ok(stimulus)
}

/// Deck that raises and then lowers `pin` with a ramp of library slew
/// `slew` ns, the other inputs held at `others` and the outputs open.
pub fn pincap_job(
    bench: &Bench,
    header: &Header,
    label: &str,
    pin: &str,
    others: &PinLevels,
    slew: f64,
) -> Result<Job> {
    if others.contains_key(pin) {
        bail!(
            "{}: {} is both the measured pin and a held input",
            label,
            pin
        );
    }
    let stimulus = pincap_stimulus(pin, others, bench.vdd)?;

    let up = Thresholds::new(header, Edge::Rise, Edge::Rise)?.ramp(slew);
    let down = Thresholds::new(header, Edge::Fall, Edge::Fall)?.ramp(slew);
    let settle = deck::settle_time(0.0);
    let rise = stimulus.ready(settle);
    let rise_to = deck::femtoseconds(rise + up + CHARGE_WINDOW);
    let fall = rise_to;
    let fall_to = deck::femtoseconds(fall + down + CHARGE_WINDOW);

    let cell = bench.cell_header(&stimulus, &[pin])?;
    let (text, twin) = deck::fill_cell(
        deck::PINCAP,
        &cell,
        &[
            ("title", label.to_string()),
            (
                "params",
                deck::params(&[
                    ("settle", settle),
                    ("trise", rise),
                    ("tup", up),
                    ("tfall", fall),
                    ("tdown", down),
                ]),
            ),
            ("stimulus", stimulus.sources()),
            ("pin", pin.to_string()),
            ("step", deck::number(STEP)),
            ("tmax", deck::number(MAX_STEP)),
            ("end", deck::number(fall_to + 1e-12)),
            ("rise_from", deck::number(rise)),
            ("rise_to", deck::number(rise_to)),
            ("fall_from", deck::number(fall)),
            ("fall_to", deck::number(fall_to)),
        ],
    )?;
    let expect = ["rise_charge", "rise_swing", "fall_charge", "fall_swing"]
        .map(String::from)
        .to_vec();
    bench.job(label, &cell, text, twin, expect)
}

/// Charge over swing for each edge. Both swings must cover the supply to
/// within 2% and both charges must be positive.
pub fn read_pincap(values: &Values, vdd: f64) -> Result<PinCapacitance> {
    let mut found = [0.0; 2];
    for (slot, edge) in ["rise", "fall"].iter().enumerate() {
        let charge = value(values, &format!("{}_charge", edge))?;
        let swing = value(values, &format!("{}_swing", edge))?;
        if (swing - vdd).abs() > SETTLE_BAND * vdd {
            bail!(
                "the {} edge swung {:.4} V, not the supply {} V",
                edge,
                swing,
                vdd
            );
        }
        if charge <= 0.0 {
            bail!(
                "the {} edge drew a charge of {:e} C, which is not positive",
                edge,
                charge
            );
        }
        found[slot] = charge / swing * 1e12;
    }
    Ok(PinCapacitance {
        rise: found[0],
        fall: found[1],
    })
}

pub fn pin_capacitance(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    label: &str,
    pin: &str,
    others: &PinLevels,
    slew: f64,
) -> Result<PinCapacitance> {
    let job = pincap_job(bench, header, label, pin, others, slew)?;
    let values = pool
        .run(vec![job])
        .pop()
        .context("the pool returned no result")?;
    read_pincap(
        &values.with_context(|| format!("capacitance of {}", pin))?,
        bench.vdd,
    )
}

#[cfg(test)]
mod tests {
    #[test]
    fn worst_of_states_in_both_orders() {
        let state = |delays: [f64; 3], slews: [f64; 3]| -> Vec<super::Measured> {
            delays
                .into_iter()
                .zip(slews)
                .map(|(delay, slew)| super::Measured { delay, slew })
                .collect()
        };
        let first = state([0.30, 0.41, 0.50], [0.01, 0.08, 0.03]);
        let second = state([0.31, 0.40, 0.52], [0.07, 0.02, 0.02]);
        let expected = state([0.31, 0.41, 0.52], [0.07, 0.08, 0.03]);
        assert_eq!(
            super::worst_of_states(&[first.clone(), second.clone()]).unwrap(),
            expected
        );
        assert_eq!(
            super::worst_of_states(&[second.clone(), first.clone()]).unwrap(),
            expected
        );
        assert!(super::worst_of_states(&[]).is_err());
        assert!(super::worst_of_states(&[first.clone(), second[..2].to_vec()]).is_err());
        let broken = state([0.3, f64::NAN, 0.5], [0.01, 0.02, 0.03]);
        assert!(super::worst_of_states(&[first, broken]).is_err());
    }

    use super::*;
    use crate::netlist;
    use crate::spec::Spec;
    use std::path::PathBuf;

    fn levels(pairs: &[(&str, bool)]) -> PinLevels {
        pairs
            .iter()
            .map(|(pin, level)| (pin.to_string(), *level))
            .collect()
    }

    /// dfrtp_4 CLK to Q: store the opposite value, set D, then clock.
    fn dfrtp_clk(edge: Edge) -> Vector {
        let stored = !edge.to_level();
        let before = |clk| levels(&[("CLK", clk), ("D", stored), ("RESET_B", true)]);
        Vector {
            preamble: vec![before(false), before(true), before(false)],
            start: levels(&[("CLK", false), ("D", !stored), ("RESET_B", true)]),
            related: "CLK".into(),
            related_edge: Edge::Rise,
            constrained: None,
            output: "Q".into(),
            output_edge: Some(edge),
            output_before: stored,
        }
    }

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    struct Kit {
        spec: Spec,
        subckt: netlist::Subckt,
        header: Header,
    }

    fn kit() -> Kit {
        let spec = Spec::read(&root().join("specs/hd_sample.toml")).unwrap();
        let subckt =
            netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__dfrtp_4").unwrap();
        let header = Header::read(&spec.liberty_header(&spec.corner[0]).unwrap()).unwrap();
        Kit {
            spec,
            subckt,
            header,
        }
    }

    fn case(name: &str) -> PathBuf {
        root().join("tests/cases/decks").join(name)
    }

    fn header() -> Header {
        Header {
            library: "test".into(),
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1mA".into(),
            leakage_power_unit: "1nW".into(),
            pulling_resistance_unit: "1kohm".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            input_threshold_rise: 0.5,
            input_threshold_fall: 0.5,
            output_threshold_rise: 0.5,
            output_threshold_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_lower_fall: 0.2,
            slew_upper_rise: 0.8,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
            default_max_transition: 1.5,
            nom_process: 1.0,
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            operating_conditions: "test".into(),
            operating_process: 1.0,
            operating_voltage: 1.8,
            operating_temperature: 25.0,
            voltage_map: vec![("VPWR".into(), 1.8), ("VGND".into(), 0.0)],
        }
    }

    fn values(pairs: &[(&str, f64)]) -> Values {
        pairs
            .iter()
            .map(|(name, value)| (name.to_string(), *value))
            .collect()
    }

    // -----------------------------------------------------------------------
    // Thresholds and proof
    // -----------------------------------------------------------------------

    #[test]
    fn ramp_covers_the_full_swing() {
        let thresholds = Thresholds::new(&header(), Edge::Rise, Edge::Fall).unwrap();
        assert!((thresholds.ramp(0.3) - 0.5e-9).abs() < 1e-21);

        let mut skewed = header();
        skewed.slew_lower_fall = 0.1;
        skewed.slew_upper_fall = 0.9;
        let thresholds = Thresholds::new(&skewed, Edge::Fall, Edge::Rise).unwrap();
        assert!((thresholds.ramp(0.4) - 0.5e-9).abs() < 1e-21);
        assert!((thresholds.output_span() - 0.6).abs() < 1e-12);
    }

    #[test]
    fn garbled_thresholds_fail() {
        let mut header = header();
        header.slew_lower_rise = 0.8;
        header.slew_upper_rise = 0.2;
        assert!(Thresholds::new(&header, Edge::Rise, Edge::Fall).is_err());
        let mut header = self::header();
        header.output_threshold_fall = 50.0;
        assert!(Thresholds::new(&header, Edge::Rise, Edge::Fall).is_err());
        let mut header = self::header();
        header.slew_derate = 0.0;
        assert!(Thresholds::new(&header, Edge::Rise, Edge::Rise).is_err());
    }

    #[test]
    fn proof_bands() {
        let rise = dfrtp_clk(Edge::Rise);
        let run = |before: f64, after: f64| {
            read_proof(
                &values(&[
                    ("before", before),
                    ("after", after),
                    ("lowest", 0.0),
                    ("highest", 1.8),
                ]),
                &rise,
                1.8,
            )
            .unwrap()
        };
        assert!(run(0.18, 1.62).proved);
        assert!(!run(0.181, 1.7).proved);
        assert!(!run(0.0, 1.619).proved);
        assert!(!run(1.8, 0.0).proved);

        let fall = dfrtp_clk(Edge::Fall);
        let run = |before: f64, after: f64| {
            read_proof(
                &values(&[
                    ("before", before),
                    ("after", after),
                    ("lowest", 0.0),
                    ("highest", 1.8),
                ]),
                &fall,
                1.8,
            )
            .unwrap()
        };
        assert!(run(1.62, 0.18).proved);
        assert!(!run(1.619, 0.0).proved);
        assert!(!run(1.8, 0.181).proved);
        assert!(!run(0.0, 1.8).proved);
        assert!(run(1.0, 1.0).to_string().contains("1.000 V at the edge"));

        let missing = values(&[("before", 0.0), ("after", 1.8), ("lowest", 0.0)]);
        assert!(read_proof(&missing, &rise, 1.8).is_err());
        let garbled = values(&[
            ("before", f64::NAN),
            ("after", 1.8),
            ("lowest", 0.0),
            ("highest", 1.8),
        ]);
        assert!(read_proof(&garbled, &rise, 1.8).is_err());
    }

    // -----------------------------------------------------------------------
    // Sweep output
    // -----------------------------------------------------------------------

    fn two_points() -> Vec<Point> {
        vec![
            Point {
                slew: 0.1,
                load: 0.001,
            },
            Point {
                slew: 0.1,
                load: 0.01,
            },
        ]
    }

    fn sweep_values() -> Values {
        values(&[
            ("delay_0", 3.0e-10),
            ("slew_0", 4.0e-11),
            ("start_0", 1e-6),
            ("end_0", 1.8),
            ("stop_0", 1.2e-8),
            ("delay_1", 3.5e-10),
            ("slew_1", 9.0e-11),
            ("start_1", -1e-6),
            ("end_1", 1.79),
            ("stop_1", 1.3e-8),
        ])
    }

    #[test]
    fn sweep_values_are_read_in_ns() {
        let found = read_sweep(
            &sweep_values(),
            &dfrtp_clk(Edge::Rise),
            &two_points(),
            1.8,
            Sweep::Table,
        )
        .unwrap();
        assert_eq!(found.len(), 2);
        assert!((found[1].delay - 0.35).abs() < 1e-12 && (found[1].slew - 0.09).abs() < 1e-12);
    }

    #[test]
    fn missing_or_implausible_points_fail() {
        let rise = dfrtp_clk(Edge::Rise);
        for name in ["delay_1", "slew_1", "start_1", "end_1", "stop_1"] {
            let mut values = sweep_values();
            values.remove(name);
            let error = read_sweep(&values, &rise, &two_points(), 1.8, Sweep::Table).unwrap_err();
            assert!(format!("{:#}", error).contains(name), "{:#}", error);
        }
        for (name, bad) in [
            ("slew_0", 0.0),
            ("slew_1", -1e-12),
            ("delay_0", f64::INFINITY),
            ("slew_1", f64::NAN),
        ] {
            let mut values = sweep_values();
            values.insert(name.into(), bad);
            assert!(
                read_sweep(&values, &rise, &two_points(), 1.8, Sweep::Table).is_err(),
                "{} = {}",
                name,
                bad
            );
        }
        let mut negative = sweep_values();
        negative.insert("delay_0".into(), -2e-11);
        assert!(read_sweep(&negative, &rise, &two_points(), 1.8, Sweep::Table).is_ok());
    }

    #[test]
    fn unsettled_points_fail() {
        let rise = dfrtp_clk(Edge::Rise);
        let read = |name: &str, level: f64| {
            let mut values = sweep_values();
            values.insert(name.into(), level);
            read_sweep(&values, &rise, &two_points(), 1.8, Sweep::Table)
        };
        assert!(read("end_1", 1.765).is_ok());
        let late = read("end_1", 1.763).unwrap_err();
        assert!(format!("{:#}", late).contains("not settled"), "{:#}", late);
        assert!(read("start_0", 0.035).is_ok());
        assert!(read("start_0", 0.037).is_err());

        let fall = dfrtp_clk(Edge::Fall);
        let mut values = sweep_values();
        for index in 0..2 {
            values.insert(format!("start_{}", index), 1.8);
            values.insert(format!("end_{}", index), 0.0);
        }
        assert!(read_sweep(&values, &fall, &two_points(), 1.8, Sweep::Table).is_ok());
        values.insert("end_0".into(), 0.037);
        assert!(read_sweep(&values, &fall, &two_points(), 1.8, Sweep::Table).is_err());
    }

    #[test]
    fn presweep_needs_no_delay() {
        let mut values = sweep_values();
        values.remove("delay_0");
        values.remove("delay_1");
        let found = read_sweep(
            &values,
            &dfrtp_clk(Edge::Rise),
            &two_points(),
            1.8,
            Sweep::Presweep,
        )
        .unwrap();
        assert!(found[0].delay.is_nan());
        assert!(read_sweep(
            &values,
            &dfrtp_clk(Edge::Rise),
            &two_points(),
            1.8,
            Sweep::Table
        )
        .is_err());
    }

    /// A stand-in for ngspice that prints one of the case files, run through
    /// the pool as a real run would be.
    fn replay(name: &str, output: &str) -> Result<Vec<Measured>> {
        use std::os::unix::fs::PermissionsExt;
        let folder = tempfile::tempdir().unwrap();
        let program = folder.path().join("ngspice");
        let script = format!(
            "#!/bin/sh\nif [ \"$1\" = -v ]; then echo '** ngspice-45 : Circuit level simulation program'; exit 0; fi\ncat '{}'\n",
            case(output).display()
        );
        std::fs::write(&program, script).unwrap();
        std::fs::set_permissions(&program, std::fs::Permissions::from_mode(0o755)).unwrap();
        let pool = Pool::with_search_path(
            &folder.path().join(name),
            1,
            &case("empty.lib"),
            "tt",
            folder.path().as_os_str(),
        )
        .unwrap();

        let subckt = netlist::read_file(&case("capacitor.spice"), "captest").unwrap();
        let bench = test_bench(&subckt);
        let vector = dfrtp_clk(Edge::Rise);
        let points = two_points();
        let job = sweep_job(&bench, &header(), name, &vector, &points, Sweep::Table).unwrap();
        run_sweeps(&pool, vec![(job, &vector, &points, Sweep::Table)], 1.8)
            .pop()
            .unwrap()
    }

    #[test]
    fn deck_output_with_a_missing_or_failed_point_fails() {
        let found = replay("whole", "table_whole.out").unwrap();
        assert!((found[1].delay - 0.28897).abs() < 1e-9, "{:?}", found);
        assert!(replay("missing", "table_missing_point.out").is_err());
        let failed = replay("failed", "table_failed_point.out").unwrap_err();
        assert!(format!("{:#}", failed).contains("failed"), "{:#}", failed);
        let late = replay("unsettled", "table_unsettled_point.out").unwrap_err();
        assert!(format!("{:#}", late).contains("not settled"), "{:#}", late);
    }

    // -----------------------------------------------------------------------
    // Tables and points between points
    // -----------------------------------------------------------------------

    #[test]
    fn tables_are_rows_of_slew() {
        let measured: Vec<Measured> = (0..6)
            .map(|index| Measured {
                delay: index as f64,
                slew: 10.0 + index as f64,
            })
            .collect();
        let tables = tables(&[0.1, 0.2], &[0.01, 0.02, 0.04], &measured).unwrap();
        assert_eq!(
            tables.delay.values,
            vec![vec![0.0, 1.0, 2.0], vec![3.0, 4.0, 5.0]]
        );
        assert_eq!(tables.slew.values[1][0], 13.0);
        assert!(super::tables(&[0.1, 0.2], &[0.01, 0.02], &measured).is_err());
        let points = grid_points(&[0.1, 0.2], &[0.01, 0.02, 0.04]);
        assert_eq!(
            points[4],
            Point {
                slew: 0.2,
                load: 0.02
            }
        );
    }

    #[test]
    fn check_points_cover_cells_and_outer_intervals() {
        let slews = [0.1, 0.3, 0.7, 1.5];
        let loads = [0.01, 0.05, 0.15];
        let points = check_points(&slews, &loads).unwrap();
        let near = |slew: f64, load: f64| {
            points
                .iter()
                .any(|point| (point.slew - slew).abs() < 1e-12 && (point.load - load).abs() < 1e-12)
        };
        // Slew centres on the first and last load, load centres on the first
        // and last slew, and every cell centre; none on an inner grid line
        assert_eq!(points.len(), 3 * 2 + 2 * 2 + 3 * 2);
        assert!(near(0.2, 0.01) && near(0.5, 0.15) && near(1.1, 0.01) && near(1.1, 0.15));
        assert!(near(0.1, 0.03) && near(1.5, 0.1) && near(0.2, 0.03) && near(1.1, 0.1));
        assert!(!near(0.5, 0.05) && !near(0.3, 0.03) && !near(0.3, 0.05));
        assert!(points[0].slew == 0.1 && (points[0].load - 0.03).abs() < 1e-12);
        assert!(points
            .windows(2)
            .all(|pair| (pair[0].slew, pair[0].load) < (pair[1].slew, pair[1].load)));

        let index: Vec<f64> = (1..=7).map(|step| 0.01 * step as f64).collect();
        assert_eq!(check_points(&index, &index).unwrap().len(), 6 * 4 + 36);
        assert_eq!(check_points(&[0.1, 0.2], &[0.01, 0.02]).unwrap().len(), 5);
        assert!(check_points(&[0.1], &[0.01, 0.02]).is_err());
        assert!(check_points(&[0.1, 0.2], &[0.01]).is_err());
    }

    #[test]
    fn miss_limits() {
        let miss = |simulated: f64, interpolated: f64| Miss {
            slew: 0.1,
            load: 0.01,
            simulated,
            interpolated,
        };
        assert!(!miss(1.0, 1.0499).exceeds());
        assert!(miss(1.0, 1.0501).exceeds());
        assert!(!miss(0.01, 0.0119).exceeds());
        assert!(miss(0.01, 0.0121).exceeds());
        assert!(miss(0.01, 0.0079).exceeds());
    }

    #[test]
    fn worst_miss_in_either_order() {
        let small = Miss {
            slew: 0.1,
            load: 0.01,
            simulated: 1.0,
            interpolated: 1.01,
        };
        let large = Miss {
            slew: 0.2,
            load: 0.02,
            simulated: 0.1,
            interpolated: 0.104,
        };
        assert_eq!(worst(&[small, large]), Some(large));
        assert_eq!(worst(&[large, small]), Some(large));
        assert_eq!(worst(&[]), None);
    }

    fn at(slew: f64, load: f64) -> Point {
        Point { slew, load }
    }

    #[test]
    fn additions_keep_within_the_limit() {
        let slews = [0.1, 0.2, 0.4];
        let loads = [0.01, 0.02, 0.04, 0.08];
        let same = |slew: f64, load: f64| (slew, load);
        // A slew centre on a load line, a cell centre, a load centre on a slew line
        let failing = [
            (at(0.3, 0.02), 1.5),
            (at(0.15, 0.06), 1.2),
            (at(0.2, 0.015), 1.1),
            (at(0.3, 0.04), 1.3),
        ];
        let (slew_add, load_add) = additions(&slews, &loads, &failing, 12, same);
        assert_eq!(slew_add, vec![0.15, 0.3]);
        assert_eq!(load_add, vec![0.015, 0.06]);

        // Room for one slew keeps the larger share, in either order
        for (first, second) in [(1.2, 1.5), (1.5, 1.2)] {
            let failing = [(at(0.15, 0.02), first), (at(0.3, 0.02), second)];
            let (slew_add, load_add) = additions(&slews, &loads, &failing, 4, same);
            assert_eq!(slew_add, vec![if first > second { 0.15 } else { 0.3 }]);
            assert!(load_add.is_empty());
        }
        let (_, load_add) = additions(&slews, &loads, &failing, 4, same);
        assert!(load_add.is_empty());

        // A cell centre in a slew interval that a grid-line miss splits adds no load
        let failing = [(at(0.3, 0.02), 1.5), (at(0.3, 0.03), 1.4)];
        assert_eq!(
            additions(&slews, &loads, &failing, 12, same),
            (vec![0.3], Vec::new())
        );
        let failing = [(at(0.15, 0.03), 1.4), (at(0.1, 0.03), 1.1)];
        assert_eq!(
            additions(&slews, &loads, &failing, 12, same),
            (Vec::new(), vec![0.03])
        );

        // Coordinates are rounded as written before they are compared
        let written =
            |slew: f64, load: f64| ((slew * 1e6).round() / 1e6, (load * 1e7).round() / 1e7);
        let failing = [(at(0.1 + 0.2, 0.020000000001), 1.1)];
        let (slew_add, load_add) = additions(&slews, &loads, &failing, 12, written);
        assert_eq!(slew_add, vec![0.3]);
        assert!(load_add.is_empty());
        assert_eq!(
            merged(&loads, &[0.06, 0.015]),
            vec![0.01, 0.015, 0.02, 0.04, 0.06, 0.08]
        );
    }

    /// Two side states on a 2 by 2 grid, each linear on its own, and
    /// their direct values at the off-grid points.
    fn two_states(rising: [f64; 4], falling: [f64; 4]) -> (Refining, Vec<Vec<Measured>>) {
        let (slews, loads) = (vec![0.1, 0.3], vec![0.01, 0.03]);
        let grid = grid_points(&slews, &loads);
        let points = check_points(&slews, &loads).unwrap();
        let mut known = Vec::new();
        let mut checked = Vec::new();
        for corners in [rising, falling] {
            let measured: Vec<Measured> = corners
                .iter()
                .map(|&delay| Measured { delay, slew: 0.05 })
                .collect();
            let own = tables(&slews, &loads, &measured).unwrap();
            known.push(
                grid.iter()
                    .zip(&measured)
                    .map(|(point, value)| (key(point), *value))
                    .collect(),
            );
            checked.push(
                points
                    .iter()
                    .map(|point| Measured {
                        delay: own.delay.lookup(point.slew, point.load),
                        slew: 0.05,
                    })
                    .collect(),
            );
        }
        let state = Refining {
            slews,
            loads,
            known,
            rounds: 1,
            result: None,
        };
        (state, checked)
    }

    #[test]
    fn refine_step_splits_where_the_largest_state_bends() {
        let same = |slew: f64, load: f64| (slew, load);
        let rising = [0.11, 0.13, 0.31, 0.33];
        let falling = [0.31, 0.33, 0.11, 0.13];

        // Each state is exact alone; their largest reads 0.31 ns at slew
        // 0.2 ns against 0.21 ns direct, so that slew joins the axis, and
        // the missed cell centre beside it adds no load
        for order in [[rising, falling], [falling, rising]] {
            let (mut state, checked) = two_states(order[0], order[1]);
            let points = check_points(&state.slews, &state.loads).unwrap();
            let refined = refine_step(&mut state, &checked, &points, 12, same).unwrap();
            assert!(refined.is_none());
            assert_eq!(state.slews, vec![0.1, 0.2, 0.3]);
            assert_eq!(state.loads, vec![0.01, 0.03]);
        }

        // Two equal states pass
        let (mut state, checked) = two_states(rising, rising);
        let points = check_points(&state.slews, &state.loads).unwrap();
        let refined = refine_step(&mut state, &checked, &points, 12, same)
            .unwrap()
            .expect("finished");
        assert!(refined.unmet.is_none());
        assert_eq!(refined.states.len(), 2);
        assert_eq!(
            refined.tables.delay.values,
            vec![vec![0.11, 0.13], vec![0.31, 0.33]]
        );

        // With the axes full the table stops and names its worst miss
        let (mut state, checked) = two_states(rising, falling);
        let refined = refine_step(&mut state, &checked, &points, 2, same)
            .unwrap()
            .expect("finished");
        let unmet = refined.unmet.expect("unmet");
        assert!(
            unmet.contains("3 of its 5 off-grid points miss")
                && unmet.contains("a delay at 0.2000 ns and 0.01000 pF")
                && unmet.contains("310.00 ps in the table against 210.00 ps direct"),
            "{unmet}"
        );
    }

    #[test]
    fn refine_step_with_missing_or_garbled_runs_fails() {
        let same = |slew: f64, load: f64| (slew, load);
        let corners = [0.11, 0.13, 0.31, 0.33];
        let (mut state, mut checked) = two_states(corners, corners);
        let points = check_points(&state.slews, &state.loads).unwrap();
        checked[1].pop();
        assert!(refine_step(&mut state, &checked, &points, 12, same).is_err());

        let (mut state, checked) = two_states(corners, corners);
        assert!(refine_step(&mut state, &checked, &points[..4], 12, same).is_err());
        assert!(refine_step(&mut state, &[], &points, 12, same).is_err());

        let (mut state, checked) = two_states(corners, corners);
        state.known[0].clear();
        assert!(refine_step(&mut state, &checked, &points, 12, same).is_err());
    }

    // -----------------------------------------------------------------------
    // Load index
    // -----------------------------------------------------------------------

    #[test]
    fn presweep_loads_double() {
        let loads = presweep_loads(0.0005).unwrap();
        assert_eq!(loads.len(), 14);
        assert!((loads[13] - 4.096).abs() < 1e-12);
        assert!(presweep_loads(0.0).is_err());
        assert!(presweep_loads(9.0).is_err());
    }

    #[test]
    fn crossing_between_loads() {
        let loads = [0.1, 0.2, 0.4, 0.8];
        assert!((crossing_load(&loads, &[0.2, 0.4, 1.0, 2.0], 1.5).unwrap() - 0.6).abs() < 1e-12);
        assert!((crossing_load(&loads, &[0.2, 0.4, 1.5, 2.0], 1.5).unwrap() - 0.4).abs() < 1e-12);
        assert!(crossing_load(&loads, &[0.2, 0.4, 1.0, 1.49], 1.5).is_err());
        assert!(crossing_load(&loads, &[1.5, 1.6, 1.7, 1.8], 1.5).is_err());
        assert!(crossing_load(&loads, &[0.2, 0.4], 1.5).is_err());
    }

    #[test]
    fn index_ends_at_the_least_crossing() {
        assert_eq!(least(&[0.5, 0.3]).unwrap(), 0.3);
        assert_eq!(least(&[0.3, 0.5]).unwrap(), 0.3);
        assert!(least(&[]).is_err());
    }

    #[test]
    fn log_index_spacing() {
        let index = log_index(0.0005, 0.5, 4).unwrap();
        assert_eq!(index, vec![0.0005, 0.005, 0.05, 0.5]);
        assert!(log_index(0.5, 0.5, 4).is_err());
        assert!(log_index(0.0005, 0.5, 1).is_err());
    }

    // -----------------------------------------------------------------------
    // Pin capacitance
    // -----------------------------------------------------------------------

    fn test_bench(subckt: &netlist::Subckt) -> Bench<'_> {
        Bench {
            subckt,
            models: case("empty.lib"),
            section: "tt".into(),
            vdd: 1.8,
            temp: 25.0,
            rails: vec![("VGND".into(), 0.0), ("VPWR".into(), 1.8)],
            reducer: None,
            record: Default::default(),
            decks: None,
        }
    }

    #[test]
    fn pin_capacitance_of_plain_capacitors() {
        let subckt = netlist::read_file(&case("capacitor.spice"), "captest").unwrap();
        let bench = test_bench(&subckt);
        let folder = tempfile::tempdir().unwrap();
        let pool = Pool::new(folder.path(), 1, &case("empty.lib"), "tt").unwrap();
        let others = levels(&[("B", true)]);

        // 3 fF to ground and 2 fF to the held input B
        let found =
            pin_capacitance(&pool, &bench, &header(), "captest A", "A", &others, 0.1).unwrap();
        assert!((found.rise - 0.005).abs() < 0.005 * 0.01, "{:?}", found);
        assert!((found.fall - 0.005).abs() < 0.005 * 0.01, "{:?}", found);
        assert!(pin_capacitance(
            &pool,
            &bench,
            &header(),
            "captest B",
            "B",
            &levels(&[("B", true)]),
            0.1
        )
        .is_err());
    }

    #[test]
    fn pin_charge_limits() {
        let read = |charge: f64, swing: f64| {
            read_pincap(
                &values(&[
                    ("rise_charge", 9e-15),
                    ("rise_swing", 1.8),
                    ("fall_charge", charge),
                    ("fall_swing", swing),
                ]),
                1.8,
            )
        };
        let found = read(9e-15, 1.8).unwrap();
        assert!((found.rise - 0.005).abs() < 1e-12 && (found.fall - 0.005).abs() < 1e-12);
        assert!(read(9e-15, 1.765).is_ok());
        assert!(read(9e-15, 1.763).is_err());
        assert!(read(-9e-15, 1.8).is_err());
        assert!(read(0.0, 1.8).is_err());
        assert!(read_pincap(
            &values(&[
                ("rise_charge", 9e-15),
                ("rise_swing", 1.8),
                ("fall_charge", 9e-15)
            ]),
            1.8
        )
        .is_err());
    }

    // -----------------------------------------------------------------------
    // dfrtp_4 in ngspice
    // -----------------------------------------------------------------------

    #[test]
    fn dfrtp_clk_to_q_rise() {
        let kit = kit();
        let bench = Bench::new(&kit.spec, &kit.spec.corner[0], &kit.subckt).unwrap();
        let folder = tempfile::tempdir().unwrap();
        let pool = Pool::new(
            folder.path(),
            2,
            &kit.spec.models().unwrap(),
            &kit.spec.corner[0].process,
        )
        .unwrap();
        let vector = dfrtp_clk(Edge::Rise);
        let slews = [0.0230506, 0.282311];
        let loads = [0.0016146, 0.0543723];
        let points = grid_points(&slews, &loads);

        // Proof and table run side by side.
        let proof = proof_job(
            &bench,
            &kit.header,
            "dfrtp_4 CLK Q rise proof",
            &vector,
            0.122474,
            0.0168,
        )
        .unwrap();
        let table = sweep_job(
            &bench,
            &kit.header,
            "dfrtp_4 CLK Q rise",
            &vector,
            &points,
            Sweep::Table,
        )
        .unwrap();
        let mut results = pool.run(vec![proof, table]).into_iter();
        let proof = read_proof(&results.next().unwrap().unwrap(), &vector, bench.vdd).unwrap();
        assert!(proof.proved, "{}", proof);
        let measured = read_sweep(
            &results.next().unwrap().unwrap(),
            &vector,
            &points,
            bench.vdd,
            Sweep::Table,
        )
        .unwrap();
        let tables = tables(&slews, &loads, &measured).unwrap();

        for row in 0..2 {
            let delay = &tables.delay.values[row];
            let slew = &tables.slew.values[row];
            assert!(delay[0] > 0.0 && delay[1] > delay[0], "{:?}", tables.delay);
            assert!(slew[0] > 0.0 && slew[1] > slew[0], "{:?}", tables.slew);
        }
    }
}
