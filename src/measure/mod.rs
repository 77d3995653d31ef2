// ---------------------------------------------------------------------------
// measure/mod.rs   delay and slew tables, load index, pin capacitance
// ---------------------------------------------------------------------------

pub mod constraint;
pub mod cutcap;
pub mod gate;
pub mod refine;

use std::collections::BTreeSet;
use std::fmt;

use anyhow::{bail, Context, Result};

use crate::deck::{self, Bench, Stimulus};
use crate::liberty::header::Header;
use crate::liberty::table::Table;
use crate::logic::{Edge, PinLevels, Vector};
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

/// The worst of several side states at each point: the largest delay and,
/// apart from it, the largest slew. Taking each maximum on its own keeps both
/// tables pessimistic and free of the jumps that the slew of the slowest
/// state alone shows where that state changes (dfrtp_4's clear arc on its
/// extracted netlist missed the off-grid bound by 12.6% that way).
impl Tables {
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

/// Grid intervals to check, as (slew interval, load interval): the
/// diagonal and every interval of the last slew row and last load column.
pub fn check_cells(slews: usize, loads: usize) -> Vec<(usize, usize)> {
    if slews < 2 || loads < 2 {
        return Vec::new();
    }
    let mut cells = BTreeSet::new();
    for step in 0..(slews - 1).min(loads - 1) {
        cells.insert((step, step));
    }
    for load in 0..loads - 1 {
        cells.insert((slews - 2, load));
    }
    for slew in 0..slews - 1 {
        cells.insert((slew, loads - 2));
    }
    cells.into_iter().collect()
}

fn centre(index: &[f64], interval: usize) -> f64 {
    0.5 * (index[interval] + index[interval + 1])
}

/// Tables with points added where interpolation misses, and the worst miss
/// of each at the last check.
#[derive(Clone, Debug, PartialEq)]
pub struct Refined {
    pub tables: Tables,
    pub delay_worst: Miss,
    pub slew_worst: Miss,
    /// Table runs made, the first included.
    pub rounds: usize,
}

/// Off-grid misses of both tables at the centres of `cells`.
pub fn misses(
    tables: &Tables,
    cells: &[(usize, usize)],
    measured: &[Measured],
) -> (Vec<Miss>, Vec<Miss>) {
    let mut delay = Vec::new();
    let mut slew = Vec::new();
    for (&(row, column), found) in cells.iter().zip(measured) {
        let x = centre(&tables.delay.index_1, row);
        let y = centre(&tables.delay.index_2, column);
        delay.push(Miss {
            slew: x,
            load: y,
            simulated: found.delay,
            interpolated: tables.delay.lookup(x, y),
        });
        slew.push(Miss {
            slew: x,
            load: y,
            simulated: found.slew,
            interpolated: tables.slew.lookup(x, y),
        });
    }
    (delay, slew)
}

/// Midpoints to add to each axis for the cells that miss, keeping each
/// axis within `most` points.
pub fn additions(
    slews: &[f64],
    loads: &[f64],
    failing: &[(usize, usize)],
    most: usize,
) -> (Vec<f64>, Vec<f64>) {
    let mut rows = BTreeSet::new();
    let mut columns = BTreeSet::new();
    for &(row, column) in failing {
        rows.insert(row);
        columns.insert(column);
    }
    let room = |length: usize| most.saturating_sub(length);
    let slew_add = rows
        .into_iter()
        .take(room(slews.len()))
        .map(|row| centre(slews, row))
        .collect();
    let load_add = columns
        .into_iter()
        .take(room(loads.len()))
        .map(|column| centre(loads, column))
        .collect();
    (slew_add, load_add)
}

fn merged(index: &[f64], extra: &[f64]) -> Vec<f64> {
    let mut all: Vec<f64> = index.iter().chain(extra).copied().collect();
    all.sort_by(f64::total_cmp);
    all
}

/// One arc and output edge to tabulate.
#[derive(Clone, Debug)]
pub struct Request {
    pub label: String,
    pub vector: Vector,
}

/// Axes and outcome of one table under refinement.
struct Refining {
    slews: Vec<f64>,
    loads: Vec<f64>,
    rounds: usize,
    result: Option<Result<Refined>>,
}

/// Points of one table's run and of its off-grid check in one round.
struct RoundPoints {
    grid: Vec<Point>,
    cells: Vec<(usize, usize)>,
    centres: Vec<Point>,
}

/// Tables of every request. Each round runs every unfinished table with
/// its off-grid check deck; where a check misses by more than 5% or 2 ps,
/// the interval's midpoint joins the axis and the table is run again, up
/// to `grid.load_points_max` points an axis.
pub fn refined_tables(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    grid: &Grid,
    requests: &[Request],
    slews: &[f64],
    loads: &[f64],
) -> Vec<Result<Refined>> {
    let mut states: Vec<Refining> = requests
        .iter()
        .map(|_| Refining {
            slews: slews.to_vec(),
            loads: loads.to_vec(),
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
        let points: Vec<RoundPoints> = open
            .iter()
            .map(|&index| round_points(&states[index]))
            .collect();
        let (runs, built) = round_runs(bench, header, requests, &open, &points);
        let mut results = run_sweeps(pool, runs, bench.vdd).into_iter();

        // Comparison and new points
        for (slot, &index) in open.iter().enumerate() {
            let state = &mut states[index];
            if let Err(error) = &built[slot] {
                state.result = Some(Err(anyhow::anyhow!("{:#}", error)));
                continue;
            }
            let (table_run, check_run) = (results.next().unwrap(), results.next().unwrap());
            state.rounds += 1;
            let outcome = refine_step(
                state,
                table_run,
                check_run,
                &points[slot].cells,
                &requests[index].label,
                grid.load_points_max,
            );
            match outcome {
                Ok(Some(refined)) => state.result = Some(Ok(refined)),
                Ok(None) => {}
                Err(error) => state.result = Some(Err(error)),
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

fn round_points(state: &Refining) -> RoundPoints {
    let grid = grid_points(&state.slews, &state.loads);
    let cells = check_cells(state.slews.len(), state.loads.len());
    let centres = cells
        .iter()
        .map(|&(row, column)| Point {
            slew: centre(&state.slews, row),
            load: centre(&state.loads, column),
        })
        .collect();
    RoundPoints {
        grid,
        cells,
        centres,
    }
}

/// Table and check decks of every open request, in request order, and
/// whether each pair could be built.
fn round_runs<'a>(
    bench: &Bench,
    header: &Header,
    requests: &'a [Request],
    open: &[usize],
    points: &'a [RoundPoints],
) -> (Vec<SweepRun<'a>>, Vec<Result<()>>) {
    let mut runs = Vec::new();
    let mut built: Vec<Result<()>> = Vec::new();
    for (slot, &index) in open.iter().enumerate() {
        let request = &requests[index];
        let table = sweep_job(
            bench,
            header,
            &request.label,
            &request.vector,
            &points[slot].grid,
            Sweep::Table,
        );
        let check = sweep_job(
            bench,
            header,
            &format!("{} check", request.label),
            &request.vector,
            &points[slot].centres,
            Sweep::Table,
        );
        match (table, check) {
            (Ok(table), Ok(check)) => {
                runs.push((
                    table,
                    &request.vector,
                    points[slot].grid.as_slice(),
                    Sweep::Table,
                ));
                runs.push((
                    check,
                    &request.vector,
                    points[slot].centres.as_slice(),
                    Sweep::Table,
                ));
                built.push(Ok(()));
            }
            (Err(error), _) | (_, Err(error)) => built.push(Err(error)),
        }
    }
    (runs, built)
}

/// Judges one round of a table. Returns the finished table, or none after
/// adding the midpoints of the cells that missed to its axes.
fn refine_step(
    state: &mut Refining,
    table_run: Result<Vec<Measured>>,
    check_run: Result<Vec<Measured>>,
    cells: &[(usize, usize)],
    label: &str,
    most: usize,
) -> Result<Option<Refined>> {
    let tables = tables(&state.slews, &state.loads, &table_run?)?;
    let checked = check_run?;
    let (delay, slew) = misses(&tables, cells, &checked);
    let (Some(delay_worst), Some(slew_worst)) = (worst(&delay), worst(&slew)) else {
        bail!("{}: the table has no interval to check", label);
    };
    let failing: Vec<(usize, usize)> = cells
        .iter()
        .zip(delay.iter().zip(&slew))
        .filter(|(_, (delay, slew))| delay.exceeds() || slew.exceeds())
        .map(|(cell, _)| *cell)
        .collect();
    let (slew_add, load_add) = additions(&state.slews, &state.loads, &failing, most);
    if slew_add.is_empty() && load_add.is_empty() {
        return Ok(Some(Refined {
            tables,
            delay_worst,
            slew_worst,
            rounds: state.rounds,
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
    fn check_cells_cover_diagonal_and_last_intervals() {
        let cells = check_cells(7, 7);
        assert_eq!(cells.len(), 16);
        assert!(
            cells.contains(&(2, 2))
                && cells.contains(&(5, 0))
                && cells.contains(&(0, 5))
                && cells.contains(&(5, 5))
        );
        assert!(!cells.contains(&(1, 2)));
        assert_eq!(check_cells(2, 2), vec![(0, 0)]);
        assert_eq!(check_cells(3, 2), vec![(0, 0), (1, 0)]);
        assert!(check_cells(1, 5).is_empty());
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

    #[test]
    fn additions_keep_within_the_limit() {
        let slews = [0.1, 0.2, 0.4];
        let loads = [0.01, 0.02, 0.04, 0.08];
        let (slew_add, load_add) = additions(&slews, &loads, &[(1, 2), (0, 0)], 12);
        assert_eq!(slew_add, vec![0.15000000000000002, 0.30000000000000004]);
        assert_eq!(load_add, vec![0.015, 0.06]);
        let (slew_add, load_add) = additions(&slews, &loads, &[(1, 2), (0, 0)], 4);
        assert_eq!(slew_add.len(), 1);
        assert!(load_add.is_empty());
        assert_eq!(
            merged(&loads, &[0.06, 0.015]),
            vec![0.01, 0.015, 0.02, 0.04, 0.06, 0.08]
        );
    }

    #[test]
    fn refine_step_finishes_or_splits_the_missed_interval() {
        let start = || Refining {
            slews: vec![0.1, 0.3],
            loads: vec![0.01, 0.03],
            rounds: 1,
            result: None,
        };
        let corners = || {
            Ok([0.11, 0.13, 0.31, 0.33]
                .iter()
                .map(|&delay| Measured { delay, slew: delay })
                .collect())
        };
        let centre = |delay: f64| Ok(vec![Measured { delay, slew: 0.22 }]);

        let mut state = start();
        let refined = refine_step(&mut state, corners(), centre(0.22), &[(0, 0)], "arc", 12)
            .unwrap()
            .expect("finished");
        assert_eq!(refined.rounds, 1);
        assert_eq!(state.slews, vec![0.1, 0.3]);

        let mut state = start();
        let refined =
            refine_step(&mut state, corners(), centre(0.30), &[(0, 0)], "arc", 12).unwrap();
        assert!(refined.is_none());
        assert_eq!(state.slews, vec![0.1, 0.2, 0.3]);
        assert_eq!(state.loads, vec![0.01, 0.02, 0.03]);

        let mut state = start();
        assert!(refine_step(&mut state, corners(), centre(0.22), &[], "arc", 12).is_err());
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
