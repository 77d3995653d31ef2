// ---------------------------------------------------------------------------
// measure/mod.rs   delay and slew tables, load index, pin capacitance
// ---------------------------------------------------------------------------

pub mod constraint;

use std::collections::BTreeSet;
use std::fmt;

use anyhow::{bail, Context, Result};

use crate::deck::{self, Bench, Stimulus};
use crate::liberty::header::Header;
use crate::liberty::table::Table;
use crate::logic::{Edge, Levels, Vector};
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
// then stay within 0.1 ps of a run held to 1 ps steps, at a sixth of its
// cost; reltol=1e-4 gave slews up to 30 ps off at the smallest loads.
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
            bail!("{}: delay thresholds {} and {} must lie between 0 and 1", header.library, thresholds.input, thresholds.output);
        }
        for (low, high) in [(input_lower, input_upper), (lower, upper)] {
            if !(inside(low) && inside(high) && low < high) {
                bail!("{}: slew thresholds {} to {} do not rise inside the swing", header.library, low, high);
            }
        }
        if !(thresholds.derate > 0.0 && thresholds.derate.is_finite()) {
            bail!("{}: slew_derate_from_library is {}", header.library, thresholds.derate);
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
    let edge = vector.output_edge.with_context(|| format!("the vector of {} gives no output edge", vector.output))?;
    if vector.output_before == edge.to_level() {
        bail!("{} is already {} before its {} edge", vector.output, u8::from(vector.output_before), edge.name());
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
    let found = *values.get(name).with_context(|| format!("the run printed no {}", name))?;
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
pub fn proof_job(bench: &Bench, header: &Header, label: &str, vector: &Vector, slew: f64, load: f64) -> Result<Job> {
    let edge = output_edge(vector)?;
    let thresholds = Thresholds::new(header, vector.related_edge, edge)?;
    let stimulus = Stimulus::from_vector(vector, bench.vdd)?;

    let transition = header.default_max_transition * 1e-9;
    let settle = deck::settle_time(transition);
    let edge_at = stimulus.ready(settle);
    let ramp = thresholds.ramp(slew);
    let stop = deck::femtoseconds(edge_at + ramp + 4.0 * transition + 1e-9);

    let text = deck::fill(
        deck::PROOF,
        &[
            ("title", label.to_string()),
            ("header", bench.header()),
            ("params", deck::params(&[("settle", settle), ("tedge", edge_at), ("tramp", ramp), ("cload", load * 1e-12)])),
            ("stimulus", stimulus.sources()),
            ("output", vector.output.clone()),
            ("step", deck::number(STEP)),
            ("tmax", deck::number(MAX_STEP)),
            ("before", deck::number(edge_at)),
            ("stop", deck::number(stop)),
            ("end", deck::number(stop + 1e-12)),
        ],
    )?;
    let expect = ["before", "after", "lowest", "highest"].map(String::from).to_vec();
    Ok(Job { label: label.to_string(), deck: text, expect })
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
    Ok(Proof { proved: starts && ends, ..proof })
}

/// Simulates the vector once; the arc is proved when its output moves from
/// within 10% of one rail to within 10% of the other in the vector's
/// direction before the window ends.
pub fn prove(pool: &Pool, bench: &Bench, header: &Header, label: &str, vector: &Vector, slew: f64, load: f64) -> Result<Proof> {
    let job = proof_job(bench, header, label, vector, slew, load)?;
    let values = pool.run(vec![job]).pop().context("the pool returned no result")?;
    read_proof(&values.with_context(|| format!("proof of {}", label))?, vector, bench.vdd)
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
pub fn sweep_job(bench: &Bench, header: &Header, label: &str, vector: &Vector, points: &[Point], sweep: Sweep) -> Result<Job> {
    if points.is_empty() {
        bail!("{}: no points to simulate", label);
    }
    if let Some(bad) = points.iter().find(|point| !(point.slew > 0.0 && point.load > 0.0)) {
        bail!("{}: slew {} ns and load {} pF must both be positive", label, bad.slew, bad.load);
    }
    let edge = output_edge(vector)?;
    let thresholds = Thresholds::new(header, vector.related_edge, edge)?;
    let stimulus = Stimulus::from_vector(vector, bench.vdd)?;

    // The first point's stop time comes from the header's largest transition.
    let guess = header.default_max_transition * 1e-9;
    let settle = deck::settle_time(guess);
    let ramps: Vec<String> = points.iter().map(|point| deck::number(thresholds.ramp(point.slew))).collect();
    let loads: Vec<String> = points.iter().map(|point| deck::number(point.load * 1e-12)).collect();
    let volts = |fraction: f64| deck::number(fraction * bench.vdd);

    let template = match sweep {
        Sweep::Table => deck::TABLE,
        Sweep::Presweep => deck::PRESWEEP,
    };
    let text = deck::fill(
        template,
        &[
            ("title", label.to_string()),
            ("header", bench.header()),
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
            ("settle_factor", deck::number((deck::settle_time(1e-9) - deck::settle_time(0.0)) / 1e-9)),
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
    Ok(Job { label: label.to_string(), deck: text, expect })
}

/// Checks every point of a sweep run and returns its delays and slews in
/// ns (delays are NaN for a pre-sweep). A point that is missing, whose
/// output had not settled at the edge or by its stop time, whose slew is
/// not positive or whose delay is not finite fails the run.
pub fn read_sweep(values: &Values, vector: &Vector, points: &[Point], vdd: f64, sweep: Sweep) -> Result<Vec<Measured>> {
    let edge = output_edge(vector)?;
    let band = SETTLE_BAND * vdd;
    let mut measured = Vec::with_capacity(points.len());
    for (index, point) in points.iter().enumerate() {
        let place = || format!("point {} (slew {} ns, load {} pF)", index, point.slew, point.load);
        let get = |name: &str| value(values, &format!("{}_{}", name, index)).with_context(place);

        let start = get("start")?;
        if (start - rail(vector.output_before, vdd)).abs() > band {
            bail!("{}: {} was at {:.4} V when the edge began, outside 2% of its rail", place(), vector.output, start);
        }
        let end = get("end")?;
        let stop = get("stop")?;
        if (end - rail(edge.to_level(), vdd)).abs() > band {
            bail!("{}: {} was at {:.4} V at the stop time {:.4} ns, not settled within 2% of its rail", place(), vector.output, end, stop * 1e9);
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

fn run_sweeps(pool: &Pool, runs: Vec<(Job, &Vector, &[Point], Sweep)>, vdd: f64) -> Vec<Result<Vec<Measured>>> {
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

/// Every slew by every load, slews outer.
pub fn grid_points(slews: &[f64], loads: &[f64]) -> Vec<Point> {
    slews.iter().flat_map(|&slew| loads.iter().map(move |&load| Point { slew, load })).collect()
}

pub fn tables(slews: &[f64], loads: &[f64], measured: &[Measured]) -> Result<Tables> {
    if measured.len() != slews.len() * loads.len() {
        bail!("{} measured points for a {} by {} table", measured.len(), slews.len(), loads.len());
    }
    let rows = |pick: fn(&Measured) -> f64| -> Vec<Vec<f64>> {
        measured.chunks(loads.len()).map(|row| row.iter().map(pick).collect()).collect()
    };
    Ok(Tables {
        delay: Table::new(slews.to_vec(), loads.to_vec(), rows(|point| point.delay))?,
        slew: Table::new(slews.to_vec(), loads.to_vec(), rows(|point| point.slew))?,
    })
}

/// Runs the whole table of one arc and output edge in one ngspice process.
pub fn delay_table(pool: &Pool, bench: &Bench, header: &Header, label: &str, vector: &Vector, slews: &[f64], loads: &[f64]) -> Result<Tables> {
    let points = grid_points(slews, loads);
    let job = sweep_job(bench, header, label, vector, &points, Sweep::Table)?;
    let measured = run_sweeps(pool, vec![(job, vector, &points, Sweep::Table)], bench.vdd).pop().unwrap()?;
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
    misses.iter().copied().fold(None, |worst, miss| match worst {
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
pub fn misses(tables: &Tables, cells: &[(usize, usize)], measured: &[Measured]) -> (Vec<Miss>, Vec<Miss>) {
    let mut delay = Vec::new();
    let mut slew = Vec::new();
    for (&(row, column), found) in cells.iter().zip(measured) {
        let x = centre(&tables.delay.index_1, row);
        let y = centre(&tables.delay.index_2, column);
        delay.push(Miss { slew: x, load: y, simulated: found.delay, interpolated: tables.delay.lookup(x, y) });
        slew.push(Miss { slew: x, load: y, simulated: found.slew, interpolated: tables.slew.lookup(x, y) });
    }
    (delay, slew)
}

/// Midpoints to add to each axis for the cells that miss, keeping each
/// axis within `most` points.
pub fn additions(slews: &[f64], loads: &[f64], failing: &[(usize, usize)], most: usize) -> (Vec<f64>, Vec<f64>) {
    let mut rows = BTreeSet::new();
    let mut columns = BTreeSet::new();
    for &(row, column) in failing {
        rows.insert(row);
        columns.insert(column);
    }
    let room = |length: usize| most.saturating_sub(length);
    let slew_add = rows.into_iter().take(room(slews.len())).map(|row| centre(slews, row)).collect();
    let load_add = columns.into_iter().take(room(loads.len())).map(|column| centre(loads, column)).collect();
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

/// Tables of every request. Each round runs every unfinished table with
/// its off-grid check deck; where a check misses by more than 5% or 2 ps,
/// the interval's midpoint joins the axis and the table is run again, up
/// to `grid.load_points_max` points an axis.
pub fn refined_tables(pool: &Pool, bench: &Bench, header: &Header, grid: &Grid, requests: &[Request], slews: &[f64], loads: &[f64]) -> Vec<Result<Refined>> {
    struct State {
        slews: Vec<f64>,
        loads: Vec<f64>,
        rounds: usize,
        result: Option<Result<Refined>>,
    }
    let mut states: Vec<State> = requests
        .iter()
        .map(|_| State { slews: slews.to_vec(), loads: loads.to_vec(), rounds: 0, result: None })
        .collect();

    // Every round adds a point to an axis or finishes the table, so the
    // count of rounds is bounded by the room on both axes.
    let most_rounds = 1 + 2 * grid.load_points_max;
    for _ in 0..most_rounds {
        let open: Vec<usize> = (0..states.len()).filter(|&index| states[index].result.is_none()).collect();
        if open.is_empty() {
            break;
        }

        // Decks of this round
        let mut grids = Vec::new();
        let mut cells = Vec::new();
        let mut centres = Vec::new();
        for &index in &open {
            let state = &states[index];
            grids.push(grid_points(&state.slews, &state.loads));
            let these = check_cells(state.slews.len(), state.loads.len());
            centres.push(
                these
                    .iter()
                    .map(|&(row, column)| Point { slew: centre(&state.slews, row), load: centre(&state.loads, column) })
                    .collect::<Vec<_>>(),
            );
            cells.push(these);
        }
        let mut runs = Vec::new();
        let mut built: Vec<Result<()>> = Vec::new();
        for (slot, &index) in open.iter().enumerate() {
            let request = &requests[index];
            let table = sweep_job(bench, header, &request.label, &request.vector, &grids[slot], Sweep::Table);
            let check = sweep_job(bench, header, &format!("{} check", request.label), &request.vector, &centres[slot], Sweep::Table);
            match (table, check) {
                (Ok(table), Ok(check)) => {
                    runs.push((table, &request.vector, grids[slot].as_slice(), Sweep::Table));
                    runs.push((check, &request.vector, centres[slot].as_slice(), Sweep::Table));
                    built.push(Ok(()));
                }
                (Err(error), _) | (_, Err(error)) => built.push(Err(error)),
            }
        }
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
            let outcome = (|| -> Result<Option<Refined>> {
                let tables = tables(&state.slews, &state.loads, &table_run?)?;
                let checked = check_run?;
                let (delay, slew) = misses(&tables, &cells[slot], &checked);
                let (Some(delay_worst), Some(slew_worst)) = (worst(&delay), worst(&slew)) else {
                    bail!("{}: the table has no interval to check", requests[index].label);
                };
                let failing: Vec<(usize, usize)> = cells[slot]
                    .iter()
                    .zip(delay.iter().zip(&slew))
                    .filter(|(_, (delay, slew))| delay.exceeds() || slew.exceeds())
                    .map(|(cell, _)| *cell)
                    .collect();
                let (slew_add, load_add) = additions(&state.slews, &state.loads, &failing, grid.load_points_max);
                if slew_add.is_empty() && load_add.is_empty() {
                    return Ok(Some(Refined { tables, delay_worst, slew_worst, rounds: state.rounds }));
                }
                state.slews = merged(&state.slews, &slew_add);
                state.loads = merged(&state.loads, &load_add);
                Ok(None)
            })();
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
            state.result.unwrap_or_else(|| Err(anyhow::anyhow!("{}: table refinement did not finish", request.label)))
        })
        .collect()
}

// ---------------------------------------------------------------------------
// Load index
// ---------------------------------------------------------------------------

/// Loads of the pre-sweep in pF, doubling from `first`.
pub fn presweep_loads(first: f64) -> Result<Vec<f64>> {
    if !(first > 0.0 && first < PRESWEEP_LOAD_LIMIT) {
        bail!("grid.load_min {} pF must lie between 0 and {} pF", first, PRESWEEP_LOAD_LIMIT);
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
        bail!("the output slew is already {:.4} ns at the smallest load {} pF, above the limit {} ns", slews[0], loads[0], limit);
    }
    let above = slews.iter().position(|&slew| slew >= limit).with_context(|| {
        format!("the output slew reaches only {:.4} ns at {} pF, below the limit {} ns", slews[slews.len() - 1], loads[loads.len() - 1], limit)
    })?;
    let (low, high) = (above - 1, above);
    let fraction = (limit - slews[low]) / (slews[high] - slews[low]);
    Ok(loads[low] + fraction * (loads[high] - loads[low]))
}

/// `points` loads from `first` to `last`, evenly spaced in log.
pub fn log_index(first: f64, last: f64, points: usize) -> Result<Vec<f64>> {
    if points < 2 || !(first > 0.0 && last > first) {
        bail!("a load index needs two points or more from {} to a larger {} pF", first, last);
    }
    let ratio = (last / first).ln() / (points - 1) as f64;
    let mut index: Vec<f64> = (0..points).map(|step| first * (ratio * step as f64).exp()).collect();
    index[points - 1] = last;
    Ok(index.into_iter().map(|load| (load * 1e7).round() / 1e7).collect())
}

/// The cell's load index in pF: from `grid.load_min` to the smallest load
/// at which any of the given arcs' output slew reaches the header's
/// `default_max_transition`, at the smallest input slew.
pub fn load_index(pool: &Pool, bench: &Bench, header: &Header, grid: &Grid, requests: &[Request]) -> Result<Vec<f64>> {
    if requests.is_empty() {
        bail!("no arc to pre-sweep");
    }
    let slew = *grid.slew.first().context("grid.slew is empty")?;
    let loads = presweep_loads(grid.load_min)?;
    let points: Vec<Point> = loads.iter().map(|&load| Point { slew, load }).collect();

    let mut runs = Vec::new();
    for request in requests {
        let label = format!("{} pre-sweep", request.label);
        let job = sweep_job(bench, header, &label, &request.vector, &points, Sweep::Presweep)?;
        runs.push((job, &request.vector, points.as_slice(), Sweep::Presweep));
    }
    let mut last = f64::INFINITY;
    for (result, request) in run_sweeps(pool, runs, bench.vdd).into_iter().zip(requests) {
        let slews: Vec<f64> = result?.iter().map(|point| point.slew).collect();
        let load = crossing_load(&loads, &slews, header.default_max_transition).with_context(|| request.label.clone())?;
        last = last.min(load);
    }
    log_index(grid.load_min, last, grid.load_points)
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

/// Deck that raises and then lowers `pin` with a ramp of library slew
/// `slew` ns, the other inputs held at `others` and the outputs open.
pub fn pincap_job(bench: &Bench, header: &Header, label: &str, pin: &str, others: &Levels, slew: f64) -> Result<Job> {
    if others.contains_key(pin) {
        bail!("{}: {} is both the measured pin and a held input", label, pin);
    }
    let mut start = others.clone();
    start.insert(pin.to_string(), false);
    let mut stimulus = Stimulus::new(&[], &start, bench.vdd)?;
    stimulus.ramp(pin, Edge::Rise, "trise", "tup")?;
    stimulus.ramp(pin, Edge::Fall, "tfall", "tdown")?;

    let up = Thresholds::new(header, Edge::Rise, Edge::Rise)?.ramp(slew);
    let down = Thresholds::new(header, Edge::Fall, Edge::Fall)?.ramp(slew);
    let settle = deck::settle_time(0.0);
    let rise = stimulus.ready(settle);
    let rise_to = deck::femtoseconds(rise + up + CHARGE_WINDOW);
    let fall = rise_to;
    let fall_to = deck::femtoseconds(fall + down + CHARGE_WINDOW);

    let text = deck::fill(
        deck::PINCAP,
        &[
            ("title", label.to_string()),
            ("header", bench.header()),
            ("params", deck::params(&[("settle", settle), ("trise", rise), ("tup", up), ("tfall", fall), ("tdown", down)])),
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
    let expect = ["rise_charge", "rise_swing", "fall_charge", "fall_swing"].map(String::from).to_vec();
    Ok(Job { label: label.to_string(), deck: text, expect })
}

/// Charge over swing for each edge. Both swings must cover the supply to
/// within 2% and both charges must be positive.
pub fn read_pincap(values: &Values, vdd: f64) -> Result<PinCapacitance> {
    let mut found = [0.0; 2];
    for (slot, edge) in ["rise", "fall"].iter().enumerate() {
        let charge = value(values, &format!("{}_charge", edge))?;
        let swing = value(values, &format!("{}_swing", edge))?;
        if (swing - vdd).abs() > SETTLE_BAND * vdd {
            bail!("the {} edge swung {:.4} V, not the supply {} V", edge, swing, vdd);
        }
        if charge <= 0.0 {
            bail!("the {} edge drew a charge of {:e} C, which is not positive", edge, charge);
        }
        found[slot] = charge / swing * 1e12;
    }
    Ok(PinCapacitance { rise: found[0], fall: found[1] })
}

pub fn pin_capacitance(pool: &Pool, bench: &Bench, header: &Header, label: &str, pin: &str, others: &Levels, slew: f64) -> Result<PinCapacitance> {
    let job = pincap_job(bench, header, label, pin, others, slew)?;
    let values = pool.run(vec![job]).pop().context("the pool returned no result")?;
    read_pincap(&values.with_context(|| format!("capacitance of {}", pin))?, bench.vdd)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::netlist;
    use crate::spec::Spec;
    use std::path::{Path, PathBuf};

    fn levels(pairs: &[(&str, bool)]) -> Levels {
        pairs.iter().map(|(pin, level)| (pin.to_string(), *level)).collect()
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
        let subckt = netlist::read_file(&spec.netlist().unwrap(), "sky130_fd_sc_hd__dfrtp_4").unwrap();
        let header = Header::read(&spec.liberty_header(&spec.corner[0]).unwrap()).unwrap();
        Kit { spec, subckt, header }
    }

    fn pool(kit: &Kit, name: &str) -> Pool {
        let folder = root().join("build/test").join(name);
        let corner = &kit.spec.corner[0];
        Pool::new(&folder, kit.spec.pool.jobs, &kit.spec.models().unwrap(), &corner.process).unwrap()
    }

    #[test]
    #[ignore]
    fn scratch_dfrtp() {
        let kit = kit();
        let bench = Bench::new(&kit.spec, &kit.spec.corner[0], &kit.subckt).unwrap();
        let pool = pool(&kit, "scratch");
        let requests: Vec<Request> = [Edge::Rise, Edge::Fall]
            .iter()
            .map(|&edge| Request { label: format!("dfrtp_4 CLK Q {}", edge.name()), vector: dfrtp_clk(edge) })
            .collect();
        let start = std::time::Instant::now();
        for request in &requests {
            let proof = prove(&pool, &bench, &kit.header, &request.label, &request.vector, 0.1, 0.05).unwrap();
            println!("{} proved {} {}", request.label, proof.proved, proof);
        }
        println!("proofs {:?}", start.elapsed());
        let index = load_index(&pool, &bench, &kit.header, &kit.spec.grid, &requests).unwrap();
        println!("index {:?} {:?}", index, start.elapsed());
        let refined = refined_tables(&pool, &bench, &kit.header, &kit.spec.grid, &requests, &kit.spec.grid.slew, &index);
        for (request, result) in requests.iter().zip(refined) {
            let refined = result.unwrap();
            println!("{} rounds {} delay worst {} slew worst {}", request.label, refined.rounds, refined.delay_worst, refined.slew_worst);
            println!("slews {:?}\nloads {:?}", refined.tables.delay.index_1, refined.tables.delay.index_2);
            for row in &refined.tables.delay.values { println!("d {:?}", row); }
            for row in &refined.tables.slew.values { println!("s {:?}", row); }
        }
        println!("all {:?}", start.elapsed());
    }

    #[test]
    #[ignore]
    fn scratch_write() {
        let kit = kit();
        let bench = Bench::new(&kit.spec, &kit.spec.corner[0], &kit.subckt).unwrap();
        let points: Vec<Point> = [(1.5, 0.0005), (1.28768575, 0.0005), (1.0753715, 0.0005), (0.01, 0.0005), (0.01, 0.0007786500000000001), (0.01, 0.0168), (0.122474, 0.0005), (0.122474, 0.0168), (1.5, 0.5669)]
            .iter().map(|&(slew, load)| Point { slew, load }).collect();
        for edge in [Edge::Rise, Edge::Fall] {
            let job = sweep_job(&bench, &kit.header, "scratch", &dfrtp_clk(edge), &points, Sweep::Table).unwrap();
            std::fs::write(root().join(format!("build/x/table_{}.sp", edge.name())), job.deck).unwrap();
        }
    }
}
