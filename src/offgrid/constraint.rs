// ---------------------------------------------------------------------------
// constraint.rs   off-grid gate of written constraint tables
// ---------------------------------------------------------------------------
//
// Each setup, hold, recovery and removal table is checked at the centre of
// every interval of each axis at every grid point of the other axis and at
// every cell centre; each pulse-width table at the centre of each interval
// of its one axis. A point is decided by three runs of every side state
// with the characterisation's criterion: the long end, which gives the
// reference delay, a run above the interpolated value, which must pass in
// every side state, and a run below it, which must fail in at least one.
// The half width of those runs is 5% of the interpolated value divided by
// 1.05, or 2 ps, whichever is larger, so that a point that passes them lies
// within the specification's bound of 5% of the direct value or 2 ps. A
// point that misses them, and every point that the specification names, is
// searched in full in every side state; its direct value is the largest of
// them, as the characterisation writes it, and decides the point.

use std::fmt::Write;

use anyhow::{anyhow, bail, ensure, Context, Result};

use super::written::{find_arc, recognise};
use crate::deck::Bench;
use crate::liberty::header::Header;
use crate::liberty::reader::{self, CheckTable, CheckVariable, Library};
use crate::logic::{self, Edge, TimingType};
use crate::measure::constraint::{self as search, Check, Point, SearchDeck};
use crate::measure::gate;
pub use crate::measure::gate::{allowed, bound, points, read_decisions, three_runs, Decisions};
use crate::report::TextTable;
use crate::sim::{Job, Pool, Values};
use crate::spec::{Corner, NamedPoint, Spec};

// ---------------------------------------------------------------------------
// Bounds
// ---------------------------------------------------------------------------

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// Related and constrained slew of a point on the table's own axes, by the
/// variables of its template. A pulse width's one slew is its pin's own.
pub fn slews(
    table: &CheckTable,
    pulse: bool,
    at: (f64, Option<f64>),
) -> Result<(f64, Option<f64>)> {
    let coordinate = |variable: CheckVariable| -> Option<f64> {
        let position = table
            .variables
            .iter()
            .position(|found| *found == variable)?;
        if position == 0 {
            Some(at.0)
        } else {
            at.1
        }
    };
    if pulse {
        ensure!(
            table.variables.len() == 1,
            "a pulse-width table has {} axes",
            table.variables.len()
        );
        return Ok((at.0, None));
    }
    let related = coordinate(CheckVariable::RelatedPinTransition)
        .context("the table has no related_pin_transition axis")?;
    let constrained = coordinate(CheckVariable::ConstrainedPinTransition)
        .context("the table has no constrained_pin_transition axis")?;
    Ok((related, Some(constrained)))
}

// ---------------------------------------------------------------------------
// Three-run verdict
// ---------------------------------------------------------------------------

// ---------------------------------------------------------------------------
// Results
// ---------------------------------------------------------------------------

/// Offsets in seconds of a probe's runs above and below its interpolated
/// value, within the point's search window.
pub fn tries(probe: &Probe, point: &Point) -> (f64, f64) {
    gate::tries(probe.table, probe.allowed, point)
}

/// One gate point and what became of it; slews and values in ns.
#[derive(Clone, Debug, PartialEq)]
pub struct Probe {
    pub related: f64,
    pub constrained: Option<f64>,
    /// The table interpolated as OpenSTA does.
    pub table: f64,
    /// Half width of the three runs.
    pub allowed: f64,
    /// Where a named point comes from; None for a gate point.
    pub source: Option<String>,
    /// Verdict of the three runs; None where the point was only searched.
    pub three_runs: Option<bool>,
    /// Largest full-search answer of the side states, where searched.
    pub direct: Option<f64>,
    /// Widest last bracket of those searches.
    pub last_bracket: Option<f64>,
}

impl Probe {
    pub fn error(&self) -> Option<f64> {
        self.direct.map(|direct| (self.table - direct).abs())
    }

    /// A searched point is decided by its error against the bound on its
    /// direct value, any other by its three runs.
    pub fn passes(&self) -> bool {
        match self.direct {
            Some(direct) => (self.table - direct).abs() <= bound(direct),
            None => self.three_runs == Some(true),
        }
    }

    /// Error as a share of its bound, for a searched point.
    pub fn share(&self) -> Option<f64> {
        self.direct
            .map(|direct| (self.table - direct).abs() / bound(direct))
    }

    pub fn point(&self) -> String {
        match self.constrained {
            Some(constrained) => format!("{:.4} ns, {:.4} ns", self.related, constrained),
            None => format!("{:.4} ns", self.related),
        }
    }
}

/// The searched point with the largest share of its bound; the first of
/// equal ones.
pub fn worst(probes: &[Probe]) -> Option<&Probe> {
    let mut found: Option<&Probe> = None;
    for probe in probes {
        let Some(share) = probe.share() else {
            continue;
        };
        if found.is_none_or(|best| share > best.share().unwrap_or(f64::NEG_INFINITY)) {
            found = Some(probe);
        }
    }
    found
}

/// One constraint table and its gate.
#[derive(Clone, Debug)]
pub struct TableGate {
    pub cell: String,
    pub timing_type: TimingType,
    pub related_pin: String,
    pub pin: String,
    pub edge: Edge,
    /// Transients that the gate ran for the table.
    pub runs: usize,
    /// Transients that the characterisation's searches of the table's
    /// grid take in all its side states, from their step counts.
    pub search_runs: usize,
    /// Side states that the table covers.
    pub states: usize,
    pub outcome: std::result::Result<Vec<Probe>, String>,
}

impl TableGate {
    /// The table as reports and named points give it.
    pub fn label(&self) -> String {
        table_label(
            &self.cell,
            self.timing_type,
            &self.related_pin,
            &self.pin,
            self.edge,
        )
    }

    pub fn passed(&self) -> bool {
        self.outcome
            .as_ref()
            .is_ok_and(|probes| !probes.is_empty() && probes.iter().all(Probe::passes))
    }
}

pub fn table_label(
    cell: &str,
    timing_type: TimingType,
    related_pin: &str,
    pin: &str,
    edge: Edge,
) -> String {
    format!(
        "{} {}",
        cell,
        search::table_name(timing_type, related_pin, pin, edge)
    )
}

/// The constraint gate of one Liberty file.
#[derive(Clone, Debug, Default)]
pub struct ConstraintGate {
    pub tables: Vec<TableGate>,
    /// Named points of the specification that no table of the Liberty
    /// and no constraint table of a recognised cell holds: misnamed.
    pub unmatched: Vec<String>,
    /// Named points of a recognised table that the Liberty does not hold,
    /// because the characterisation left its arc out.
    pub left_out: Vec<String>,
}

impl ConstraintGate {
    pub fn passed(&self) -> bool {
        self.unmatched.is_empty() && self.tables.iter().all(TableGate::passed)
    }

    pub fn runs(&self) -> usize {
        self.tables.iter().map(|table| table.runs).sum()
    }

    /// Every table's gate: its points, three-run misses, searched points
    /// and worst searched point.
    pub fn table(&self) -> TextTable {
        let mut out = TextTable::new(&[
            "table",
            "points",
            "three-run misses",
            "searched",
            "worst searched point",
            "table (ps)",
            "direct (ps)",
            "error (ps)",
            "bound (ps)",
            "widest last bracket (ps)",
            "runs",
            "search runs",
            "pass",
        ]);
        for table in &self.tables {
            let mut row = vec![table.label()];
            match &table.outcome {
                Ok(probes) => {
                    let gate = probes.iter().filter(|probe| probe.source.is_none());
                    row.push(gate.clone().count().to_string());
                    row.push(
                        gate.filter(|probe| probe.three_runs == Some(false))
                            .count()
                            .to_string(),
                    );
                    row.push(
                        probes
                            .iter()
                            .filter(|probe| probe.direct.is_some())
                            .count()
                            .to_string(),
                    );
                    match worst(probes) {
                        Some(probe) => row.extend(probe_cells(probe)),
                        None => {
                            row.push("none searched".into());
                            row.extend(std::iter::repeat_n(String::new(), 5));
                        }
                    }
                    row.push(table.runs.to_string());
                    row.push(table.search_runs.to_string());
                    row.push(yes_no(table.passed()));
                }
                Err(_) => {
                    row.push("run failed".into());
                    row.extend(std::iter::repeat_n(String::new(), 10));
                    row.push("no".into());
                }
            }
            out.row(row);
        }
        out
    }

    /// Every searched point that the specification names.
    pub fn named(&self) -> TextTable {
        let mut out = TextTable::new(&[
            "table",
            "point",
            "source",
            "table (ps)",
            "direct (ps)",
            "error (ps)",
            "bound (ps)",
            "widest last bracket (ps)",
            "pass",
        ]);
        for table in &self.tables {
            let Ok(probes) = &table.outcome else {
                continue;
            };
            for probe in probes.iter().filter(|probe| probe.source.is_some()) {
                let mut row = vec![
                    table.label(),
                    probe.point(),
                    probe.source.clone().unwrap_or_default(),
                ];
                row.extend(probe_cells(probe).into_iter().skip(1));
                row.push(yes_no(probe.passes()));
                out.row(row);
            }
        }
        out
    }

    /// Worst searched point of each check.
    pub fn summary(&self) -> TextTable {
        let mut out = TextTable::new(&[
            "check",
            "tables",
            "passed",
            "worst searched table",
            "point",
            "error (ps)",
            "bound (ps)",
        ]);
        for check in CHECKS {
            let tables: Vec<&TableGate> = self
                .tables
                .iter()
                .filter(|table| check_name(table.timing_type) == check)
                .collect();
            if tables.is_empty() {
                continue;
            }
            let mut row = vec![
                check.to_string(),
                tables.len().to_string(),
                tables
                    .iter()
                    .filter(|table| table.passed())
                    .count()
                    .to_string(),
            ];
            let mut found: Option<(&TableGate, &Probe)> = None;
            for table in &tables {
                let Ok(probes) = &table.outcome else {
                    continue;
                };
                if let Some(probe) = worst(probes) {
                    if found.is_none_or(|(_, best)| probe.share() > best.share()) {
                        found = Some((table, probe));
                    }
                }
            }
            match found {
                Some((table, probe)) => {
                    let cells = probe_cells(probe);
                    row.push(table.label());
                    row.push(probe.point());
                    row.push(cells[3].clone());
                    row.push(cells[4].clone());
                }
                None => row.extend([
                    "none searched".to_string(),
                    String::new(),
                    String::new(),
                    String::new(),
                ]),
            }
            out.row(row);
        }
        out
    }

    pub fn failed_runs(&self) -> impl Iterator<Item = (&TableGate, &String)> {
        self.tables
            .iter()
            .filter_map(|table| table.outcome.as_ref().err().map(|error| (table, error)))
    }

    /// Markdown section of the gate.
    pub fn markdown(&self) -> String {
        let mut out = String::new();
        let passed = self.tables.iter().filter(|table| table.passed()).count();
        writeln!(
            out,
            "The constraint gate {} on {} tables: {} pass, in {} transients.\n",
            if self.passed() { "passes" } else { "fails" },
            self.tables.len(),
            passed,
            self.runs()
        )
        .unwrap();
        out.push_str("The worst searched point of each check is listed below.\n\n");
        out.push_str(&self.summary().markdown());
        out.push_str("\nEach table's points, three-run misses and worst searched point are listed below, with the transients that the gate ran and those that the characterisation's searches of its grid take.\n\n");
        out.push_str(&self.table().markdown());
        let named_points = self.named_count();
        if !self.left_out.is_empty() {
            out.push_str("\nThese named points lie in tables whose arcs the characterisation left out, so the Liberty holds no value to check there; the characterisation's report and signoff/pending give each such arc's measured error.\n\n");
            for name in &self.left_out {
                writeln!(out, "- {}", name).unwrap();
            }
        }
        if named_points == 0 && self.unmatched.is_empty() {
            out.push_str("\nThe specification names no point to search in full.\n");
        } else {
            out.push_str("\nThe points that the specification names are searched in full at every run; they are listed below.\n\n");
            out.push_str(&self.named().markdown());
        }
        if !self.unmatched.is_empty() {
            out.push_str(
                "\nThese named points name no constraint table of a recognised cell, which fails the gate.\n\n",
            );
            for name in &self.unmatched {
                writeln!(out, "- {}", name).unwrap();
            }
        }
        out.push_str(&self.failed_markdown());
        out
    }

    /// Named points that were searched in full.
    pub fn named_count(&self) -> usize {
        self.tables
            .iter()
            .filter_map(|table| table.outcome.as_ref().ok())
            .flatten()
            .filter(|probe| probe.source.is_some())
            .count()
    }

    /// The tables that could not be checked, with their reasons, or
    /// nothing when every table ran.
    pub fn failed_markdown(&self) -> String {
        let failed: Vec<_> = self.failed_runs().collect();
        if failed.is_empty() {
            return String::new();
        }
        let mut list = TextTable::new(&["table", "reason"]);
        for (table, error) in failed {
            list.row(vec![
                table.label(),
                error.replace('\n', " ").replace('|', "/"),
            ]);
        }
        format!(
            "\nThe tables below could not be checked.\n\n{}",
            list.markdown()
        )
    }
}

const CHECKS: [&str; 5] = ["setup", "hold", "recovery", "removal", "min_pulse_width"];

fn check_name(timing_type: TimingType) -> &'static str {
    match Check::of(timing_type) {
        Ok(Check::Setup) => "setup",
        Ok(Check::Hold) => "hold",
        Ok(Check::Recovery) => "recovery",
        Ok(Check::Removal) => "removal",
        Ok(Check::PulseWidth) => "min_pulse_width",
        Err(_) => "delay",
    }
}

fn yes_no(flag: bool) -> String {
    if flag { "yes" } else { "no" }.to_string()
}

/// Point, table, direct, error, bound and widest last bracket, in ps.
fn probe_cells(probe: &Probe) -> Vec<String> {
    let ps =
        |value: Option<f64>| value.map_or(String::new(), |value| format!("{:.2}", value * 1e3));
    vec![
        probe.point(),
        format!("{:.2}", probe.table * 1e3),
        ps(probe.direct),
        ps(probe.error()),
        ps(probe.direct.map(bound)),
        ps(probe.last_bracket),
    ]
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Whether the gate searches every point in full, as the grid study does,
/// or only the points that miss their three runs and the named ones.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Depth {
    ThreeRuns,
    SearchEvery,
}

/// One table's side-state decks and points, while its runs are planned.
struct Planned<'a> {
    slot: usize,
    search_runs: usize,
    decks: Vec<SearchDeck<'a>>,
    /// Gate points and named points as each side state's deck runs them:
    /// `points[state][point]`. The brackets agree; the edge times follow
    /// each side state's preamble.
    points: Vec<Vec<Point>>,
    probes: Vec<Probe>,
    /// Index of each side state's check job in the first round, or None
    /// when the table has no gate point to check by three runs.
    check_jobs: Vec<usize>,
    /// Indexes into `points` of the points that the first round searches.
    searched: Vec<usize>,
    search_jobs: Vec<usize>,
}

/// Checks every constraint table of `library` at `corner` with runs on
/// `pool`. Whatever cannot be run is kept as the table's error.
pub fn check(
    spec: &Spec,
    corner: &Corner,
    library: &Library,
    pool: &Pool,
    depth: Depth,
) -> ConstraintGate {
    let mut gate = ConstraintGate::default();
    let mut matched = vec![false; spec.constraint.point.len()];

    // Recognition and benches of every written cell that holds a constraint
    let mut cells = Vec::new();
    for written in &library.cells {
        let constrained = written.pins.iter().any(|pin| {
            pin.timing
                .iter()
                .any(|timing| !timing.timing_type.is_delay())
        });
        if constrained {
            cells.push((written, recognise(spec, &written.name)));
        }
    }
    let benches: Vec<Result<Bench>> = cells
        .iter()
        .map(|(_, recognised)| match recognised {
            Ok((subckt, _)) => Bench::new(spec, corner, subckt),
            Err(error) => Err(anyhow!("{:#}", error)),
        })
        .collect();

    // Plan each table's runs
    let mut plans: Vec<Planned> = Vec::new();
    let mut first_round: Vec<Job> = Vec::new();
    for ((written, recognised), bench) in cells.iter().zip(&benches) {
        for pin in &written.pins {
            for timing in pin
                .timing
                .iter()
                .filter(|timing| !timing.timing_type.is_delay())
            {
                for (edge, table) in [
                    (Edge::Rise, &timing.rise_constraint),
                    (Edge::Fall, &timing.fall_constraint),
                ] {
                    let Some(table) = table else {
                        continue;
                    };
                    let slot = gate.tables.len();
                    gate.tables.push(TableGate {
                        cell: written.name.clone(),
                        timing_type: timing.timing_type,
                        related_pin: timing.related_pin.clone(),
                        pin: pin.name.clone(),
                        edge,
                        runs: 0,
                        search_runs: 0,
                        states: 0,
                        outcome: Err("not run".into()),
                    });
                    let label = gate.tables[slot].label();
                    let named: Vec<&NamedPoint> = spec
                        .constraint
                        .point
                        .iter()
                        .enumerate()
                        .filter(|(_, point)| point.table == label)
                        .map(|(index, point)| {
                            matched[index] = true;
                            point
                        })
                        .collect();
                    let planned = (|| -> Result<Planned> {
                        let (_, cell) = recognised
                            .as_ref()
                            .map_err(|error| anyhow!("{:#}", error))?;
                        let bench = bench.as_ref().map_err(|error| anyhow!("{:#}", error))?;
                        plan(
                            cell,
                            bench,
                            &library.header,
                            spec,
                            (pin, timing, edge, table),
                            &named,
                            depth,
                            &mut first_round,
                        )
                    })();
                    match planned {
                        Ok(mut planned) => {
                            planned.slot = slot;
                            gate.tables[slot].search_runs = planned.search_runs;
                            gate.tables[slot].states = planned.decks.len();
                            plans.push(planned);
                        }
                        Err(error) => gate.tables[slot].outcome = Err(format!("{:#}", error)),
                    }
                }
            }
        }
    }
    // A named point of no written table must name a table of a recognised
    // cell, whose arc the characterisation left out
    let mut recognised: Vec<String> = Vec::new();
    for name in &spec.cells {
        if let Ok((_, cell)) = recognise(spec, name) {
            for arc in cell.arcs.iter().filter(|arc| !arc.timing_type.is_delay()) {
                for (edge, _) in &arc.tables {
                    recognised.push(table_label(
                        name,
                        arc.timing_type,
                        &arc.related_pin,
                        &arc.pin,
                        *edge,
                    ));
                }
            }
        }
    }
    for (point, _) in spec
        .constraint
        .point
        .iter()
        .zip(&matched)
        .filter(|(_, found)| !**found)
    {
        let text = format!("{} at {:?} ns ({})", point.table, point.slews, point.source);
        if recognised.contains(&point.table) {
            gate.left_out.push(text);
        } else {
            gate.unmatched.push(text);
        }
    }

    // First round: three runs at every gate point and full searches of the
    // named points; second round: full searches of the points that missed
    let mut results: Vec<Option<Result<Values>>> = pool
        .run(first_round.clone())
        .into_iter()
        .map(Some)
        .collect();
    let mut second_round: Vec<Job> = Vec::new();
    let mut misses: Vec<Result<(Vec<usize>, Vec<usize>)>> = Vec::new();
    for planned in &mut plans {
        let outcome = first_verdicts(planned, &mut results, &first_round);
        gate.tables[planned.slot].runs = runs_of(&first_round, planned);
        misses.push(outcome.and_then(|missed| {
            let mut jobs = Vec::new();
            if !missed.is_empty() {
                for (deck, own) in planned.decks.iter().zip(&planned.points) {
                    let points: Vec<Point> = missed.iter().map(|&at| own[at].clone()).collect();
                    let mut deck = deck.clone();
                    deck.title = format!("{} missed gate points", deck.title);
                    jobs.push(second_round.len());
                    second_round.push(deck.job(&points)?);
                }
            }
            Ok((missed, jobs))
        }));
    }
    let mut second: Vec<Option<Result<Values>>> = pool
        .run(second_round.clone())
        .into_iter()
        .map(Some)
        .collect();
    for (planned, missed) in plans.iter_mut().zip(misses) {
        let table = &mut gate.tables[planned.slot];
        let outcome = missed.and_then(|(missed, jobs)| {
            let limits = planned.decks[0].criterion.limit_names().len();
            table.runs += jobs
                .iter()
                .map(|&job| {
                    (second_round[job].expect.len() - limits) / field_count(&planned.decks[0])
                })
                .sum::<usize>();
            search_verdicts(planned, &missed, &jobs, &mut second)?;
            Ok(planned.probes.clone())
        });
        table.outcome = outcome.map_err(|error| format!("{:#}", error));
    }
    gate
}

/// Printed values of one run of `deck`'s criterion.
fn field_count(deck: &SearchDeck) -> usize {
    deck.criterion.fields(deck.quantity()).len()
}

/// Transients of the first-round jobs of one table.
fn runs_of(jobs: &[Job], planned: &Planned) -> usize {
    let limits = planned.decks[0].criterion.limit_names().len();
    planned
        .check_jobs
        .iter()
        .chain(&planned.search_jobs)
        .map(|&job| (jobs[job].expect.len() - limits) / field_count(&planned.decks[0]))
        .sum()
}

/// Plans the runs of one table: its side-state decks, its gate points
/// with their three runs and its named points with their searches.
#[allow(clippy::too_many_arguments)]
fn plan<'a>(
    cell: &'a logic::Cell,
    bench: &'a Bench<'a>,
    header: &'a Header,
    spec: &Spec,
    written: (&reader::Pin, &reader::Timing, Edge, &CheckTable),
    named: &[&NamedPoint],
    depth: Depth,
    jobs: &mut Vec<Job>,
) -> Result<Planned<'a>> {
    let (pin, timing, edge, table) = written;
    let arc = find_arc(cell, &pin.name, timing)?;
    let vectors = arc
        .tables
        .iter()
        .find(|(found, _)| *found == edge)
        .map(|(_, vectors)| vectors)
        .filter(|vectors| !vectors.is_empty())
        .with_context(|| format!("recognition gives the arc no {} side state", edge.name()))?;
    let decks = vectors
        .iter()
        .map(|vector| SearchDeck::new(&cell.sequential, arc, edge, vector, bench, header, spec))
        .collect::<Result<Vec<_>>>()?;
    let pulse = decks[0].check == Check::PulseWidth;

    let mut chosen: Vec<((f64, Option<f64>), Option<String>)> = Vec::new();
    for at in points(&table.table)? {
        chosen.push((slews(table, pulse, at)?, None));
    }
    let gate_points = chosen.len();
    for point in named {
        let slews = match (pulse, point.slews.as_slice()) {
            (true, [slew]) => (*slew, None),
            (false, [related, constrained]) => (*related, Some(*constrained)),
            _ => bail!(
                "named point {:?} of {} has the wrong number of slews",
                point.slews,
                point.table
            ),
        };
        chosen.push((slews, Some(point.source.clone())));
    }
    let points = decks
        .iter()
        .map(|deck| {
            chosen
                .iter()
                .map(|(slews, _)| deck.point(slews.0, slews.1))
                .collect::<Result<Vec<_>>>()
        })
        .collect::<Result<Vec<_>>>()?;
    let mut probes = Vec::new();
    for (slews, source) in chosen {
        let value = table.lookup(slews.0, slews.1.unwrap_or(slews.0));
        probes.push(Probe {
            related: slews.0,
            constrained: slews.1,
            table: value,
            allowed: allowed(value),
            source,
            three_runs: None,
            direct: None,
            last_bracket: None,
        });
    }

    // Three runs of every gate point, unless every point is searched
    let mut check_jobs = Vec::new();
    let mut searched: Vec<usize> = (gate_points..probes.len()).collect();
    if depth == Depth::SearchEvery {
        searched = (0..probes.len()).collect();
    } else {
        for (deck, own) in decks.iter().zip(&points) {
            let tries = probes[..gate_points]
                .iter()
                .zip(own)
                .map(|(probe, point)| tries(probe, point))
                .collect::<Vec<_>>();
            check_jobs.push(jobs.len());
            jobs.push(deck.check_job(&own[..gate_points], &tries)?);
        }
    }
    let mut search_jobs = Vec::new();
    if !searched.is_empty() {
        for (deck, own) in decks.iter().zip(&points) {
            let chosen: Vec<Point> = searched.iter().map(|&at| own[at].clone()).collect();
            let mut deck = deck.clone();
            deck.title = format!("{} searched gate points", deck.title);
            search_jobs.push(jobs.len());
            jobs.push(deck.job(&chosen)?);
        }
    }
    // What the characterisation's searches of the grid take
    let mut search_runs = 0;
    for deck in &decks {
        let grid: Vec<(f64, Option<f64>)> = if table.table.is_1d() {
            table.table.index_1.iter().map(|&x| (x, None)).collect()
        } else {
            table
                .table
                .index_1
                .iter()
                .flat_map(|&x| table.table.index_2.iter().map(move |&y| (x, Some(y))))
                .collect()
        };
        for at in grid {
            let (related, constrained) = slews(table, pulse, at)?;
            search_runs += deck.point(related, constrained)?.steps + 2;
        }
    }
    Ok(Planned {
        slot: 0,
        search_runs,
        decks,
        points,
        probes,
        check_jobs,
        searched,
        search_jobs,
    })
}

/// Verdicts of the first round; returns the gate points that missed their
/// three runs and have not been searched.
fn first_verdicts(
    planned: &mut Planned,
    results: &mut [Option<Result<Values>>],
    jobs: &[Job],
) -> Result<Vec<usize>> {
    let take = |results: &mut [Option<Result<Values>>], job: usize| -> Result<Values> {
        let values = results
            .get_mut(job)
            .and_then(Option::take)
            .with_context(|| format!("{}: the pool returned no result", jobs[job].label))?;
        values.with_context(|| jobs[job].label.clone())
    };

    let mut missed = Vec::new();
    if !planned.check_jobs.is_empty() {
        let gate_points = planned
            .probes
            .iter()
            .filter(|probe| probe.source.is_none())
            .count();
        let mut states: Vec<Vec<Decisions>> = vec![Vec::new(); gate_points];
        for ((deck, own), &job) in planned
            .decks
            .iter()
            .zip(&planned.points)
            .zip(&planned.check_jobs)
        {
            let values = take(results, job)?;
            for (index, decisions) in states.iter_mut().enumerate() {
                let (above, below) = tries(&planned.probes[index], &own[index]);
                decisions.push(
                    read_decisions(
                        &values,
                        &format!("p{}", index),
                        deck.quantity(),
                        [own[index].bracket.long, above, below],
                        &deck.criterion,
                    )
                    .with_context(|| jobs[job].label.clone())?,
                );
            }
        }
        for (index, decisions) in states.iter().enumerate() {
            let pass = three_runs(decisions)?;
            planned.probes[index].three_runs = Some(pass);
            if !pass {
                missed.push(index);
            }
        }
    }
    let searched = planned.searched.clone();
    let search_jobs = planned.search_jobs.clone();
    let mut values = Vec::new();
    for &job in &search_jobs {
        values.push(take(results, job)?);
    }
    record_searches(planned, &searched, &values)?;
    Ok(missed)
}

/// Verdicts of the second round's searches of `missed`.
fn search_verdicts(
    planned: &mut Planned,
    missed: &[usize],
    jobs: &[usize],
    results: &mut [Option<Result<Values>>],
) -> Result<()> {
    let mut values = Vec::new();
    for &job in jobs {
        values.push(
            results
                .get_mut(job)
                .and_then(Option::take)
                .context("the pool returned no result")??,
        );
    }
    record_searches(planned, missed, &values)
}

/// Replays each side state's search of the points `chosen` and keeps, at
/// each, the largest answer and the widest last bracket.
fn record_searches(planned: &mut Planned, chosen: &[usize], values: &[Values]) -> Result<()> {
    if chosen.is_empty() {
        return Ok(());
    }
    ensure!(
        values.len() == planned.decks.len(),
        "{} searches for {} side states",
        values.len(),
        planned.decks.len()
    );
    for (position, &at) in chosen.iter().enumerate() {
        let mut direct: Option<f64> = None;
        let mut widest: f64 = 0.0;
        for ((deck, own), values) in planned.decks.iter().zip(&planned.points).zip(values) {
            let point = &own[at];
            let answer = search::replay(
                values,
                &format!("p{}", position),
                deck.quantity(),
                point.bracket,
                point.steps,
                &deck.criterion,
            )
            .with_context(|| format!("{} at {}", deck.title, planned.probes[at].point()))?;
            let value = answer.value * 1e9;
            direct = Some(direct.map_or(value, |found: f64| found.max(value)));
            widest = widest.max(answer.last_bracket * 1e9);
        }
        planned.probes[at].direct = direct;
        planned.probes[at].last_bracket = Some(widest);
    }
    Ok(())
}
