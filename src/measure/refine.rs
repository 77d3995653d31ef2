// ---------------------------------------------------------------------------
// refine.rs   constraint grids that gain points where the gate misses
// ---------------------------------------------------------------------------
//
// Every constraint table starts from the specification's axis on each of its
// slews. Its grid is searched in every side state, and the largest answer at
// each point is the table. The table is then checked as the off-grid gate
// checks it (measure::gate): each gate point by three runs of every side
// state on the full cell. Where a point misses, each axis on which it lies
// between grid points gains that interval's centre, the new rows or columns
// are searched, and the table is checked again. A table whose misses can add
// no slew, because their axes hold `constraint.points_max` points, stops: a
// few of its misses are searched in full, and unless every miss was searched
// and lies within the bound, its arc is left out with the worst error found.
// Slews and values are held as the Liberty writes them, so the gate that
// reads the Liberty back finds the same grid, and the check decks of the last
// round are the gate's own.

use std::collections::BTreeMap;

use anyhow::{bail, ensure, Context, Result};

use crate::deck::Bench;
use crate::liberty::header::Header;
use crate::liberty::table::Table;
use crate::liberty::writer::as_written;
use crate::logic::{Arc, Edge, Sequential};
use crate::measure::constraint::{
    self as search, Answer, Check, ConstraintTable, Point, Refinement, Search, SearchDeck,
    SideState,
};
use crate::measure::gate::{self, allowed, bound, Decisions};
use crate::sim::{Job, Pool, Values};
use crate::spec::Spec;

/// Key of a grid or gate point: the bits of its related and constrained
/// slew (0 for a pulse width's missing second slew).
type Key = (u64, u64);

fn key(related: f64, constrained: Option<f64>) -> Key {
    (related.to_bits(), constrained.map_or(0, f64::to_bits))
}

/// One table while it is refined: its side states' decks and answers.
struct Growing<'a> {
    arc: &'a Arc,
    edge: Edge,
    /// Search decks on the characterisation's bench, one a side state.
    decks: Vec<SearchDeck<'a>>,
    /// The same on the full cell, for the gate's runs.
    gates: Vec<SearchDeck<'a>>,
    pulse: bool,
    related: Vec<f64>,
    /// Empty for a pulse width.
    constrained: Vec<f64>,
    /// Answers of each side state by grid point.
    known: Vec<BTreeMap<Key, Answer>>,
    /// Runs of the searches of each side state.
    runs: Vec<usize>,
    refinement: Refinement,
    done: bool,
    /// Set when an axis is full while a point still misses.
    unmet: Option<String>,
}

impl Growing<'_> {
    fn label(&self) -> String {
        search::table_name(
            self.arc.timing_type,
            &self.arc.related_pin,
            &self.arc.pin,
            self.edge,
        )
    }

    fn grid(&self) -> Vec<(f64, Option<f64>)> {
        if self.pulse {
            return self.related.iter().map(|&x| (x, None)).collect();
        }
        self.related
            .iter()
            .flat_map(|&x| self.constrained.iter().map(move |&y| (x, Some(y))))
            .collect()
    }

    /// The largest answer of the side states at every grid point, in ns as
    /// the Liberty writes it, on the table's axes.
    fn table(&self, unit: f64) -> Result<Table> {
        let mut values = Vec::new();
        for (x, y) in self.grid() {
            let mut worst: Option<f64> = None;
            for known in &self.known {
                let answer = known.get(&key(x, y)).with_context(|| {
                    format!("{}: no answer at {} ns, {:?} ns", self.label(), x, y)
                })?;
                worst = Some(worst.map_or(answer.value, |found: f64| found.max(answer.value)));
            }
            values.push(as_written(worst.unwrap_or(f64::NAN) * 1e9, unit));
        }
        if self.pulse {
            return Table::new_1d(self.related.clone(), values);
        }
        let rows = values
            .chunks(self.constrained.len())
            .map(<[f64]>::to_vec)
            .collect();
        Table::new(self.related.clone(), self.constrained.clone(), rows)
    }

    /// Gains the slews of `at` that are no grid points, each the centre of
    /// the interval it lies in, where its axis has room. Returns whether a
    /// slew was gained and whether one found its axis full.
    fn gain(&mut self, at: (f64, Option<f64>), unit: f64, most: usize) -> (bool, bool) {
        let (mut gained, mut blocked) = (false, false);
        match gain_slew(&mut self.related, at.0, unit, most) {
            Ok(true) => {
                gained = true;
                self.refinement.related_gained.push(as_written(at.0, unit));
                self.refinement.related_gained.sort_by(f64::total_cmp);
            }
            Ok(false) => {}
            Err(_) => blocked = true,
        }
        if let Some(y) = at.1 {
            match gain_slew(&mut self.constrained, y, unit, most) {
                Ok(true) => {
                    gained = true;
                    self.refinement.constrained_gained.push(as_written(y, unit));
                    self.refinement.constrained_gained.sort_by(f64::total_cmp);
                }
                Ok(false) => {}
                Err(_) => blocked = true,
            }
        }
        (gained, blocked)
    }

    /// Side states' tables on the final grid, and their worst.
    fn finish(&self) -> Result<search::Searched> {
        let mut side_states = Vec::new();
        for (state, (deck, known)) in self.decks.iter().zip(&self.known).enumerate() {
            let answers = self
                .grid()
                .iter()
                .map(|(x, y)| known.get(&key(*x, *y)).copied().context("no answer"))
                .collect::<Result<Vec<_>>>()?;
            side_states.push(SideState {
                state: crate::report::vector_text(deck.vector),
                table: ConstraintTable {
                    pin: self.arc.pin.clone(),
                    related_pin: self.arc.related_pin.clone(),
                    timing_type: self.arc.timing_type,
                    edge: self.edge,
                    index_1: self.related.clone(),
                    index_2: if self.pulse {
                        Vec::new()
                    } else {
                        self.constrained.clone()
                    },
                    answers,
                    runs: self.runs[state],
                },
            });
        }
        let worst = search::worst_of(side_states.iter().map(|side| side.table.clone()).collect())?;
        Ok(search::Searched {
            worst,
            side_states,
            refinement: self.refinement.clone(),
            unmet: self.unmet.clone(),
        })
    }
}

/// Adds `slew`, as a Liberty in time units of `unit` ns writes it, to
/// `axis` in order. Returns true when it was added and false when the axis
/// holds it already; an axis of `most` points has no room for it.
pub fn gain_slew(axis: &mut Vec<f64>, slew: f64, unit: f64, most: usize) -> Result<bool> {
    let slew = as_written(slew, unit);
    ensure!(
        slew.is_finite() && slew > 0.0,
        "slew {} ns is not positive",
        slew
    );
    if axis.contains(&slew) {
        return Ok(false);
    }
    ensure!(
        axis.len() < most,
        "the axis holds {} points, the most that constraint.points_max allows",
        axis.len()
    );
    axis.push(slew);
    axis.sort_by(f64::total_cmp);
    Ok(true)
}

/// Searches every constraint table of `arcs` (delay arcs are passed over)
/// and refines its grid until every gate point passes or its misses can
/// gain no slew; such a table comes back with `unmet` set. Any failed run
/// fails the call.
pub fn measure(
    sequential: &Sequential,
    arcs: &[Arc],
    bench: &Bench,
    pool: &Pool,
    header: &Header,
    spec: &Spec,
) -> Result<Vec<search::Searched>> {
    let unit = header.ns_per_time_unit()?;
    let most = spec.constraint.points_max;
    let full = bench.full();
    let start: Vec<f64> = spec
        .grid
        .constraint_slew
        .iter()
        .map(|&slew| as_written(slew, unit))
        .collect();
    ensure!(
        most >= start.len(),
        "constraint.points_max {} is below the {} slews of grid.constraint_slew",
        most,
        start.len()
    );

    // One growing table for each arc and edge, with its side states
    let decks = search::search_decks(sequential, arcs, bench, header, spec)?;
    let gates = search::search_decks(sequential, arcs, &full, header, spec)?;
    let mut tables: Vec<Growing> = Vec::new();
    for (deck, gate) in decks.into_iter().zip(gates) {
        let arc = arcs
            .iter()
            .find(|arc| {
                arc.timing_type == deck.timing_type
                    && arc.tables.iter().any(|(_, vectors)| {
                        vectors
                            .iter()
                            .any(|vector| std::ptr::eq(vector, deck.vector))
                    })
            })
            .context("a search deck belongs to no arc")?;
        let edge = deck.edge;
        match tables
            .iter_mut()
            .find(|table| std::ptr::eq(table.arc, arc) && table.edge == edge)
        {
            Some(table) => {
                table.decks.push(deck);
                table.gates.push(gate);
                table.known.push(BTreeMap::new());
                table.runs.push(0);
            }
            None => {
                let pulse = deck.check == Check::PulseWidth;
                tables.push(Growing {
                    arc,
                    edge,
                    decks: vec![deck],
                    gates: vec![gate],
                    pulse,
                    related: start.clone(),
                    constrained: if pulse { Vec::new() } else { start.clone() },
                    known: vec![BTreeMap::new()],
                    runs: vec![0],
                    refinement: Refinement::default(),
                    done: false,
                    unmet: None,
                });
            }
        }
    }

    let mut round = 0;
    while tables.iter().any(|table| !table.done) {
        let growing = tables.iter().filter(|table| !table.done).count();
        search_grids(&mut tables, pool, round)?;
        let missed = check_gate_points(&mut tables, pool, unit)?;

        // A table whose misses can add no slew stops; a few of its misses
        // are searched in full for the error that the report gives
        let mut stopped: Vec<(usize, usize)> = Vec::new();
        let mut measured: Vec<Pending> = Vec::new();
        for (index, table) in tables.iter_mut().enumerate() {
            if table.done {
                continue;
            }
            let mine: Vec<&Pending> = missed.iter().filter(|found| found.0 == index).collect();
            if mine.is_empty() {
                table.done = true;
                continue;
            }
            let mut gained = false;
            for (_, at, _) in &mine {
                gained |= table.gain(*at, unit, most).0;
            }
            if !gained {
                table.done = true;
                stopped.push((index, mine.len()));
                let last = mine.len() - 1;
                let mut picked: Vec<usize> = (0..MEASURED)
                    .map(|step| step * last / (MEASURED - 1).max(1))
                    .collect();
                picked.dedup();
                measured.extend(picked.into_iter().map(|at| *mine[at]));
            }
        }
        let searched = search_missed(&mut tables, pool, measured)?;
        for (index, misses) in stopped {
            let table = &mut tables[index];
            let mine: Vec<SearchedMiss> = searched
                .iter()
                .filter(|found| found.0 == index)
                .copied()
                .collect();
            let worst = worst_miss(&mine).context("a stopped table has no searched miss")?;
            if misses == mine.len() && miss_share(&worst) <= 1.0 {
                // Every miss was searched and lies within the bound
                continue;
            }
            let (_, at, value, direct) = worst;
            table.unmet = Some(format!(
                "{} of its gate points miss their three runs with the axes that they need at constraint.points_max {}; of {} searched in full the worst, at {}, reads {:.2} ps in the table against {:.2} ps direct, an error of {:.2} ps against a bound of {:.2} ps",
                misses,
                most,
                mine.len(),
                match at.1 {
                    Some(y) => format!("{:.4} ns, {:.4} ns", at.0, y),
                    None => format!("{:.4} ns", at.0),
                },
                value * 1e3,
                direct * 1e3,
                (value - direct).abs() * 1e3,
                bound(direct) * 1e3
            ));
        }
        eprintln!(
            "sunode: constraint grids, round {}: {} tables growing, {} gate points missed their three runs, {} tables stopped with their axes full",
            round + 1,
            growing,
            missed.len(),
            tables.iter().filter(|table| table.unmet.is_some()).count()
        );
        round += 1;
    }
    tables.iter().map(Growing::finish).collect()
}

/// Misses of a stopped table that are searched in full for its error.
const MEASURED: usize = 4;

/// A miss searched in full: its table's index, its slews, and the table's
/// and the direct value in ns.
pub type SearchedMiss = (usize, (f64, Option<f64>), f64, f64);

/// Error of a searched miss as a share of the bound on its direct value.
pub fn miss_share(found: &SearchedMiss) -> f64 {
    (found.2 - found.3).abs() / bound(found.3)
}

/// The searched miss with the largest share of its bound; the first of
/// equal ones.
pub fn worst_miss(found: &[SearchedMiss]) -> Option<SearchedMiss> {
    let mut worst: Option<SearchedMiss> = None;
    for miss in found {
        if worst.is_none_or(|best| miss_share(miss) > miss_share(&best)) {
            worst = Some(*miss);
        }
    }
    worst
}

/// Searches every grid point that a side state has no answer at.
fn search_grids(tables: &mut [Growing], pool: &Pool, round: usize) -> Result<()> {
    let mut planned: Vec<(usize, usize, Search, Vec<Key>)> = Vec::new();
    for (index, table) in tables.iter().enumerate() {
        if table.done {
            continue;
        }
        for (state, deck) in table.decks.iter().enumerate() {
            let missing: Vec<(f64, Option<f64>)> = table
                .grid()
                .into_iter()
                .filter(|(x, y)| !table.known[state].contains_key(&key(*x, *y)))
                .collect();
            if missing.is_empty() {
                continue;
            }
            let points = missing
                .iter()
                .map(|(x, y)| deck.point(*x, *y))
                .collect::<Result<Vec<Point>>>()?;
            let mut deck = deck.clone();
            if round > 0 {
                deck.title = format!("{} added points", deck.title);
            }
            let keys = missing.iter().map(|(x, y)| key(*x, *y)).collect();
            planned.push((index, state, Search::over(&deck, table.arc, points)?, keys));
        }
    }
    let results = pool.run(
        planned
            .iter()
            .map(|(_, _, search, _)| search.job.clone())
            .collect(),
    );
    let mut failures = Vec::new();
    for ((index, state, search, keys), result) in planned.into_iter().zip(results) {
        match result.and_then(|values| search.read(&values)) {
            Ok(found) => {
                let table = &mut tables[index];
                table.runs[state] += found.runs;
                for (key, answer) in keys.into_iter().zip(found.answers) {
                    table.known[state].insert(key, answer);
                }
            }
            Err(error) => failures.push(format!("{}: {:#}", search.job.label, error)),
        }
    }
    if !failures.is_empty() {
        bail!(
            "{} constraint searches failed:\n{}",
            failures.len(),
            failures.join("\n")
        );
    }
    Ok(())
}

/// A gate point to decide: table index, slews, interpolated value in ns.
type Pending = (usize, (f64, Option<f64>), f64);

/// Checks by three runs every gate point of every growing table, in one
/// job a side state on the full cell: the same job that the off-grid gate
/// runs on the finished table, so that the gate finds the last round's in
/// the cache. Returns the points that missed.
fn check_gate_points(tables: &mut [Growing], pool: &Pool, unit: f64) -> Result<Vec<Pending>> {
    let mut pending: Vec<Vec<Pending>> = Vec::new();
    let mut jobs: Vec<Job> = Vec::new();
    let mut owners: Vec<(usize, usize)> = Vec::new();
    for (index, table) in tables.iter().enumerate() {
        let mut mine = Vec::new();
        if !table.done {
            let written = table.table(unit)?;
            for (x, y) in gate::points(&written)? {
                let value = written.lookup(x, y.unwrap_or(x));
                mine.push((index, (x, y), value));
            }
            for (state, deck) in table.gates.iter().enumerate() {
                let points = mine
                    .iter()
                    .map(|(_, (x, y), _)| deck.point(*x, *y))
                    .collect::<Result<Vec<Point>>>()?;
                let tries: Vec<(f64, f64)> = mine
                    .iter()
                    .zip(&points)
                    .map(|((_, _, value), point)| gate::tries(*value, allowed(*value), point))
                    .collect();
                jobs.push(deck.check_job(&points, &tries)?);
                owners.push((index, state));
            }
        }
        pending.push(mine);
    }
    let results = pool.run(jobs.clone());

    // Decisions of every side state at every pending point
    let mut decisions: Vec<Vec<Vec<Decisions>>> = pending
        .iter()
        .map(|mine| vec![Vec::new(); mine.len()])
        .collect();
    for (((index, state), job), result) in owners.iter().zip(&jobs).zip(results) {
        let values: Values = result.with_context(|| job.label.clone())?;
        let table = &mut tables[*index];
        let deck = &table.gates[*state];
        for (position, (_, (x, y), value)) in pending[*index].iter().enumerate() {
            let point = deck.point(*x, *y)?;
            let (above, below) = gate::tries(*value, allowed(*value), &point);
            decisions[*index][position].push(
                gate::read_decisions(
                    &values,
                    &format!("p{}", position),
                    deck.quantity(),
                    [point.bracket.long, above, below],
                    &deck.criterion,
                )
                .with_context(|| job.label.clone())?,
            );
        }
        table.refinement.gate_runs += 3 * pending[*index].len();
    }

    let mut missed = Vec::new();
    for (index, mine) in pending.into_iter().enumerate() {
        let table = &mut tables[index];
        table.refinement.checked += mine.len();
        for (pending, states) in mine.into_iter().zip(&decisions[index]) {
            if !gate::three_runs(states)? {
                table.refinement.missed += 1;
                missed.push(pending);
            }
        }
    }
    Ok(missed)
}

/// Searches each of `missed` in full on the full cell and returns it with
/// its direct value in ns, the largest of the side states.
fn search_missed(
    tables: &mut [Growing],
    pool: &Pool,
    missed: Vec<Pending>,
) -> Result<Vec<SearchedMiss>> {
    let mut jobs: Vec<(usize, Search, Vec<usize>)> = Vec::new();
    for (index, table) in tables.iter().enumerate() {
        let mine: Vec<usize> = (0..missed.len())
            .filter(|&at| missed[at].0 == index)
            .collect();
        if mine.is_empty() {
            continue;
        }
        for deck in &table.gates {
            let points = mine
                .iter()
                .map(|&at| deck.point(missed[at].1 .0, missed[at].1 .1))
                .collect::<Result<Vec<Point>>>()?;
            let mut deck = deck.clone();
            deck.title = format!("{} missed gate points", deck.title);
            jobs.push((index, Search::over(&deck, table.arc, points)?, mine.clone()));
        }
    }
    let results = pool.run(
        jobs.iter()
            .map(|(_, search, _)| search.job.clone())
            .collect(),
    );
    let mut direct: BTreeMap<usize, f64> = BTreeMap::new();
    for ((index, search, mine), result) in jobs.iter().zip(results) {
        let found = result
            .and_then(|values| search.read(&values))
            .with_context(|| search.job.label.clone())?;
        tables[*index].refinement.gate_runs += found.runs;
        for (&at, answer) in mine.iter().zip(&found.answers) {
            let value = answer.value * 1e9;
            let entry = direct.entry(at).or_insert(value);
            *entry = entry.max(value);
        }
    }
    let mut searched = Vec::new();
    for (at, (index, slews, value)) in missed.into_iter().enumerate() {
        let found = *direct.get(&at).context("a missed point was not searched")?;
        let table = &mut tables[index];
        table.refinement.searched += 1;
        if (value - found).abs() > bound(found) {
            table.refinement.outside += 1;
        }
        searched.push((index, slews, value, found));
    }
    Ok(searched)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn an_axis_gains_a_centre_in_order_as_the_liberty_writes_it() {
        let mut axis = vec![0.01, 0.0349964, 0.122474, 0.428627, 1.5];
        assert!(gain_slew(&mut axis, 0.5 * (0.428627 + 1.5), 1.0, 12).unwrap());
        assert_eq!(
            axis,
            vec![0.01, 0.0349964, 0.122474, 0.428627, 0.9643135, 1.5]
        );
        // Ten digits, as the writer prints them
        assert!(gain_slew(&mut axis, 0.123456789012345, 1.0, 12).unwrap());
        assert!(axis.contains(&0.123456789));
        // A slew that the axis holds is not added twice
        assert!(!gain_slew(&mut axis, 0.9643135000000001, 1.0, 12).unwrap());
        assert_eq!(axis.len(), 7);
        // A time unit of 1 ps writes 964.3135 and reads it back in ns
        let mut ps = vec![0.01, 1.5];
        assert!(gain_slew(&mut ps, 0.7550000000004, 1e-3, 12).unwrap());
        assert_eq!(ps[1], 0.755);
    }

    #[test]
    fn worst_searched_miss_by_its_share_in_both_orders() {
        // 4 ps over 20 ps (bound 2 ps) is the larger share; 10 ps over
        // 400 ps (bound 20 ps) the larger error
        let small = (0, (0.2756, Some(0.01)), 0.024, 0.020);
        let large = (0, (0.9643, Some(0.9643)), 0.410, 0.400);
        assert_eq!(worst_miss(&[small, large]), Some(small));
        assert_eq!(worst_miss(&[large, small]), Some(small));
        // The first of equal shares
        let twin = (1, (0.0787, None), -0.024, -0.020);
        assert_eq!(worst_miss(&[small, twin]), Some(small));
        assert_eq!(worst_miss(&[twin, small]), Some(twin));
        assert_eq!(worst_miss(&[]), None);
        // Just inside and just past the bound
        assert!(miss_share(&(0, (0.5, None), 0.1049, 0.1)) <= 1.0);
        assert!(miss_share(&(0, (0.5, None), 0.1051, 0.1)) > 1.0);
    }

    #[test]
    fn a_full_axis_or_a_garbled_slew_fails() {
        let mut axis = vec![0.01, 0.5, 1.5];
        assert!(gain_slew(&mut axis, 1.0, 1.0, 3).is_err());
        assert_eq!(axis.len(), 3);
        // Just below the limit it is added
        assert!(gain_slew(&mut axis, 1.0, 1.0, 4).unwrap());
        for bad in [f64::NAN, 0.0, -0.5] {
            assert!(gain_slew(&mut axis, bad, 1.0, 12).is_err(), "{bad}");
        }
    }
}
