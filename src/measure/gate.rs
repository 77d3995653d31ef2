// ---------------------------------------------------------------------------
// gate.rs   off-grid points and three-run verdicts of constraint tables
// ---------------------------------------------------------------------------
//
// A constraint table is checked at the centre of every interval of each axis
// at every grid point of the other axis and at every cell centre, or at the
// centre of each interval of a one-axis table. A point is decided by three
// runs of every side state with the characterisation's criterion: the long
// end, which gives the reference delay, a run above the interpolated value,
// which must pass in every side state, and a run below it, which must fail
// in at least one. The characterisation's grid refinement and the off-grid
// gate both decide points here.

use anyhow::{ensure, Context, Result};

use crate::deck;
use crate::liberty::table::Table;
use crate::measure::constraint::{Criterion, Limits, Point, Run, CHECK_LABELS};
use crate::measure::{ALLOWED_FRACTION, ALLOWED_NS};
use crate::sim::Values;

// ---------------------------------------------------------------------------
// Bounds
// ---------------------------------------------------------------------------

/// The specification's bound on a direct value of `direct` ns.
pub fn bound(direct: f64) -> f64 {
    (ALLOWED_FRACTION * direct.abs()).max(ALLOWED_NS)
}

/// Half width in ns of the three-run check around an interpolated value of
/// `table` ns. A direct value d within it of `table` has |d| of at least
/// |table| / 1.05, so the distance is also within 5% of |d|, or within
/// 2 ps.
pub fn allowed(table: f64) -> f64 {
    (ALLOWED_FRACTION * table.abs() / (1.0 + ALLOWED_FRACTION)).max(ALLOWED_NS)
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// Centre of interval `interval` of `index`.
pub fn centre(index: &[f64], interval: usize) -> f64 {
    0.5 * (index[interval] + index[interval + 1])
}

/// Gate points of `table` on its own axes (index_1, index_2): for two axes
/// those of `off_grid`, for one axis the centre of each interval. A
/// one-axis table gives None as its second coordinate.
pub fn points(table: &Table) -> Result<Vec<(f64, Option<f64>)>> {
    let first = &table.index_1;
    ensure!(
        first.len() >= 2,
        "index_1 of {} points has no interval",
        first.len()
    );
    if table.is_1d() {
        return Ok(intervals(first).into_iter().map(|x| (x, None)).collect());
    }
    Ok(off_grid(first, &table.index_2)?
        .into_iter()
        .map(|(x, y)| (x, Some(y)))
        .collect())
}

/// Points that a two-axis grid does not hold: the centre of every
/// interval of `first` at every point of `second`, then the centre of every
/// interval of `second` at every point of `first`, then every cell centre.
pub fn off_grid(first: &[f64], second: &[f64]) -> Result<Vec<(f64, f64)>> {
    for (name, index) in [("index_1", first), ("index_2", second)] {
        ensure!(
            index.len() >= 2,
            "{} of {} points has no interval",
            name,
            index.len()
        );
    }
    let mut found = Vec::new();
    for x in intervals(first) {
        for &y in second {
            found.push((x, y));
        }
    }
    for &x in first {
        for y in intervals(second) {
            found.push((x, y));
        }
    }
    for x in intervals(first) {
        for y in intervals(second) {
            found.push((x, y));
        }
    }
    Ok(found)
}

fn intervals(index: &[f64]) -> Vec<f64> {
    (0..index.len() - 1).map(|at| centre(index, at)).collect()
}

// ---------------------------------------------------------------------------
// Three-run verdict
// ---------------------------------------------------------------------------

/// Decisions of one side state at one gate point.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Decisions {
    pub above: bool,
    pub below: bool,
}

/// Reads the three runs of point `point` of a check deck, which ran at
/// `long`, `above` and `below` seconds. Each run must be printed, start
/// from the old output level, sit at its offset and carry the decision
/// that the criterion gives on the printed limits; the long end must pass.
pub fn read_decisions(
    values: &Values,
    point: &str,
    quantity: &str,
    at: [f64; 3],
    criterion: &Criterion,
) -> Result<Decisions> {
    let result = (|| -> Result<Decisions> {
        let limits = Limits::read(values, criterion)?;
        let tolerance = 1e-5 * (at[0] - at[2]).abs().max(1e-12);
        let mut runs: Vec<Run> = Vec::new();
        for (label, offset) in CHECK_LABELS.iter().zip(at) {
            let run = Run::read(values, &format!("{}_{}", point, label), quantity, criterion)?;
            ensure!(
                (run.quantity - offset).abs() <= tolerance,
                "{} {} ran at {:e} s, the gate gives {:e} s",
                label,
                quantity,
                run.quantity,
                offset
            );
            criterion.started(&run).with_context(|| label.to_string())?;
            runs.push(run);
        }
        let reference = if criterion.timed() {
            runs[0].delay
        } else {
            None
        };
        let mut decided = Vec::new();
        for (label, run) in CHECK_LABELS.iter().zip(&runs) {
            let pass = criterion
                .decides(run, reference, &limits)
                .with_context(|| label.to_string())?;
            ensure!(
                pass == run.pass,
                "{}: the deck decided {} and the gate {}",
                label,
                verdict(run.pass),
                verdict(pass)
            );
            decided.push(pass);
        }
        ensure!(decided[0], "the long end {:e} s fails", at[0]);
        Ok(Decisions {
            above: decided[1],
            below: decided[2],
        })
    })();
    result.with_context(|| format!("gate point {}", point))
}

fn verdict(pass: bool) -> &'static str {
    if pass {
        "pass"
    } else {
        "fail"
    }
}

/// A point passes its three runs when every side state passes above the
/// interpolated value and at least one fails below it: the largest
/// requirement of the side states, which the table holds, then lies
/// between the two.
pub fn three_runs(states: &[Decisions]) -> Result<bool> {
    ensure!(!states.is_empty(), "no side state was run");
    Ok(states.iter().all(|state| state.above) && states.iter().any(|state| !state.below))
}

/// Offsets in seconds of the runs above and below an interpolated value
/// of `table` ns, `allowed` ns away, kept within the point's search window:
/// above it the long end passes, and below it the short end fails, as the
/// search's window holds.
pub fn tries(table: f64, allowed: f64, point: &Point) -> (f64, f64) {
    let above = deck::femtoseconds((table + allowed) * 1e-9).min(point.bracket.long);
    let below = deck::femtoseconds((table - allowed) * 1e-9).max(point.bracket.short);
    (above, below)
}
