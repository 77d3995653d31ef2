// ---------------------------------------------------------------------------
// study.rs   reduction depth study report
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fs;
use std::path::{Component, Path};

use anyhow::{bail, ensure, Context, Result};

use crate::histogram::{bin_names, counts, histogram_svg};
use crate::report::{three_decimals as short, TextTable};
use crate::twins;

// ---------------------------------------------------------------------------
// Study data
// ---------------------------------------------------------------------------

/// One reduced value and its full-deck twin, in ns.
#[derive(Clone, Copy, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Twin {
    pub reduced: f64,
    pub full: f64,
}

impl Twin {
    /// Reduced minus full, in ns.
    pub fn difference(&self) -> f64 {
        self.reduced - self.full
    }

    /// Signed error in % of the full-deck value.
    pub fn percent(&self) -> f64 {
        100.0 * self.difference() / self.full
    }

    pub fn passes(&self) -> bool {
        twins::passes(self.reduced, self.full)
    }

    /// Difference over the allowed difference, used only to rank points.
    fn excess(&self) -> f64 {
        self.difference().abs() / twins::allowed(self.full)
    }
}

/// One cell characterised at one depth (None: no reduction).
#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Variant {
    pub cell: String,
    pub depth: Option<usize>,
    /// Devices of the cell's netlist.
    pub transistors_full: usize,
    /// One entry per distinct deck that was run. Without reduction every deck
    /// holds the whole cell, and the list is empty or repeats the full count.
    pub transistors_reduced: Vec<usize>,
    /// ngspice core-seconds of the characterisation, twins not counted.
    pub core_seconds: f64,
    /// Every delay table point of every table, in table order.
    pub delays: Vec<Twin>,
    pub slews: Vec<Twin>,
    /// Constraint label with its reduced and full value, in ns.
    pub constraints: Vec<(String, Twin)>,
    /// Cell, pin and edge with the reduced and full capacitance, in pF.
    pub capacitances: Vec<(String, Twin)>,
}

impl Variant {
    pub fn twins(&self, kind: Kind) -> &[Twin] {
        match kind {
            Kind::Delay => &self.delays,
            Kind::Slew => &self.slews,
        }
    }
}

#[derive(Clone, Debug, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Study {
    /// The command that made the report, e.g. "make reduction-study".
    pub command: String,
    /// The run that made it, e.g. "commit 1234abc, 6 workers".
    pub run: String,
    /// `reduce.depth` of the release specifications.
    pub spec_depth: usize,
    pub variants: Vec<Variant>,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Delay,
    Slew,
}

impl Kind {
    pub const ALL: [Kind; 2] = [Kind::Delay, Kind::Slew];

    pub fn name(self) -> &'static str {
        match self {
            Kind::Delay => "delay",
            Kind::Slew => "slew",
        }
    }
}

/// Bin edges of the error histograms, in %. The end bins are open, and a
/// value on an edge is counted in the bin above it.
pub const BIN_EDGES: [f64; 21] = [
    -5.0, -4.5, -4.0, -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0,
    3.5, 4.0, 4.5, 5.0,
];

/// Points listed for each depth that misses the bound.
const WORST_LISTED: usize = 10;

// ---------------------------------------------------------------------------
// Checks of the study data
// ---------------------------------------------------------------------------

/// Cells in study order, reduced depths ascending, and every variant by cell
/// and depth.
struct Layout<'a> {
    cells: Vec<&'a str>,
    depths: Vec<usize>,
    variants: BTreeMap<(&'a str, Option<usize>), &'a Variant>,
}

impl<'a> Layout<'a> {
    fn new(study: &'a Study) -> Result<Layout<'a>> {
        ensure!(!study.variants.is_empty(), "the study holds no variant");

        let mut cells: Vec<&str> = Vec::new();
        let mut variants = BTreeMap::new();
        for variant in &study.variants {
            check_variant(variant)?;
            if !cells.contains(&variant.cell.as_str()) {
                cells.push(&variant.cell);
            }
            if variants
                .insert((variant.cell.as_str(), variant.depth), variant)
                .is_some()
            {
                bail!("{} appears twice in the study", name(variant));
            }
        }

        let depths: Vec<usize> = variants
            .keys()
            .filter_map(|(_, depth)| *depth)
            .collect::<BTreeSet<_>>()
            .into_iter()
            .collect();
        ensure!(!depths.is_empty(), "the study holds no reduced variant");

        for cell in &cells {
            ensure!(
                variants.contains_key(&(*cell, None)),
                "{} has no run without reduction, so its speed-up has no base",
                cell
            );
            for depth in &depths {
                ensure!(
                    variants.contains_key(&(*cell, Some(*depth))),
                    "{} was not run at depth {}, so depth {} does not cover every cell",
                    cell,
                    depth,
                    depth
                );
            }
        }

        Ok(Layout {
            cells,
            depths,
            variants,
        })
    }

    fn variant(&self, cell: &str, depth: Option<usize>) -> &'a Variant {
        self.variants[&(cell, depth)]
    }

    fn at(&self, depth: Option<usize>) -> Vec<&'a Variant> {
        self.cells
            .iter()
            .map(|cell| self.variant(cell, depth))
            .collect()
    }

    /// Every twin of one kind at one depth, cells in study order.
    fn twins(&self, depth: usize, kind: Kind) -> Vec<Twin> {
        self.at(Some(depth))
            .iter()
            .flat_map(|variant| variant.twins(kind).iter().copied())
            .collect()
    }

    fn core_seconds(&self, depth: Option<usize>) -> f64 {
        self.at(depth)
            .iter()
            .map(|variant| variant.core_seconds)
            .sum()
    }

    fn speed_up(&self, depth: Option<usize>) -> f64 {
        self.core_seconds(None) / self.core_seconds(depth)
    }
}

fn check_variant(variant: &Variant) -> Result<()> {
    let label = name(variant);
    ensure!(!variant.cell.is_empty(), "a variant has no cell name");
    ensure!(
        variant.transistors_full > 0,
        "{}: the netlist has no transistor",
        label
    );
    ensure!(
        variant.core_seconds.is_finite() && variant.core_seconds > 0.0,
        "{}: core-seconds of {} cannot be compared",
        label,
        variant.core_seconds
    );

    if variant.depth.is_none() {
        ensure!(
            variant.delays.is_empty()
                && variant.slews.is_empty()
                && variant.constraints.is_empty()
                && variant.capacitances.is_empty(),
            "{} holds twins, but a run without reduction has none",
            label
        );
        if let Some(count) = variant
            .transistors_reduced
            .iter()
            .find(|count| **count != variant.transistors_full)
        {
            bail!(
                "{} lists a deck of {} transistors, but the netlist has {}",
                label,
                count,
                variant.transistors_full
            );
        }
        return Ok(());
    }

    ensure!(
        !variant.transistors_reduced.is_empty(),
        "{} lists no deck",
        label
    );
    for kind in Kind::ALL {
        let twins = variant.twins(kind);
        ensure!(!twins.is_empty(), "{} has no {} twin", label, kind.name());
        for (index, twin) in twins.iter().enumerate() {
            ensure!(
                twin.reduced.is_finite() && twin.full.is_finite(),
                "{}: {} point {} is not finite ({} ns reduced, {} ns full)",
                label,
                kind.name(),
                index + 1,
                twin.reduced,
                twin.full
            );
            ensure!(
                twin.full != 0.0,
                "{}: {} point {} is 0 ns on the full deck and has no relative error",
                label,
                kind.name(),
                index + 1
            );
        }
    }
    ensure!(
        !variant.constraints.is_empty(),
        "{} has no constraint twin",
        label
    );
    for (constraint, twin) in &variant.constraints {
        ensure!(
            twin.reduced.is_finite() && twin.full.is_finite(),
            "{}: constraint {} is not finite ({} ns reduced, {} ns full)",
            label,
            constraint,
            twin.reduced,
            twin.full
        );
    }
    ensure!(
        !variant.capacitances.is_empty(),
        "{} has no pin capacitance twin",
        label
    );
    for (pin, twin) in &variant.capacitances {
        ensure!(
            twin.reduced.is_finite() && twin.full.is_finite() && twin.full > 0.0,
            "{}: capacitance of {} cannot be compared ({} pF reduced, {} pF full)",
            label,
            pin,
            twin.reduced,
            twin.full
        );
    }
    Ok(())
}

fn name(variant: &Variant) -> String {
    match variant.depth {
        Some(depth) => format!("{} at depth {}", variant.cell, depth),
        None => format!("{} without reduction", variant.cell),
    }
}

// ---------------------------------------------------------------------------
// Figures
// ---------------------------------------------------------------------------

fn depth_text(depth: Option<usize>) -> String {
    match depth {
        Some(depth) => depth.to_string(),
        None => "none".to_string(),
    }
}

fn median(values: &mut [f64]) -> f64 {
    values.sort_by(f64::total_cmp);
    let middle = values.len() / 2;
    if values.len().is_multiple_of(2) {
        (values[middle - 1] + values[middle]) / 2.0
    } else {
        values[middle]
    }
}

fn within(twins: &[Twin]) -> usize {
    twins.iter().filter(|twin| twin.passes()).count()
}

/// Median and worst absolute error in %, and the worst in ps.
fn error_cells(twins: &[Twin]) -> [String; 3] {
    let mut percents: Vec<f64> = twins.iter().map(|twin| twin.percent().abs()).collect();
    let worst_percent = percents.iter().copied().fold(0.0, f64::max);
    let worst_ps = twins
        .iter()
        .map(|twin| 1e3 * twin.difference().abs())
        .fold(0.0, f64::max);
    [
        format!("{:.2}", median(&mut percents)),
        format!("{:.2}", worst_percent),
        format!("{:.2}", worst_ps),
    ]
}

/// Largest constraint difference in ps with its label.
fn largest_constraint<'a>(constraints: impl Iterator<Item = (String, &'a Twin)>) -> [String; 2] {
    let mut largest: Option<(f64, String)> = None;
    for (label, twin) in constraints {
        let ps = 1e3 * twin.difference().abs();
        if largest.as_ref().is_none_or(|(worst, _)| ps > *worst) {
            largest = Some((ps, label));
        }
    }
    match largest {
        Some((0.0, _)) => ["0.00".to_string(), "all equal".to_string()],
        Some((ps, label)) => [format!("{:.2}", ps), label],
        None => ["-".to_string(), "-".to_string()],
    }
}

fn both(variant: &Variant) -> Vec<Twin> {
    variant
        .delays
        .iter()
        .chain(&variant.slews)
        .copied()
        .collect()
}

fn dashes(count: usize) -> impl Iterator<Item = String> {
    std::iter::repeat_n("-".to_string(), count)
}

const CELL_HEADERS: [&str; 14] = [
    "depth",
    "transistors",
    "range",
    "core-s",
    "speed-up",
    "delay median (%)",
    "delay worst (%)",
    "delay worst (ps)",
    "slew median (%)",
    "slew worst (%)",
    "slew worst (ps)",
    "within bound",
    "constraint (ps)",
    "constraint",
];

fn cell_table(layout: &Layout, cell: &str) -> TextTable {
    let base = layout.variant(cell, None);
    let mut table = TextTable::new(&CELL_HEADERS);
    for depth in std::iter::once(None).chain(layout.depths.iter().map(|depth| Some(*depth))) {
        let variant = layout.variant(cell, depth);
        let mut row = vec![depth_text(depth)];

        // Transistors per deck
        let mut decks: Vec<usize> = match depth {
            None => vec![variant.transistors_full],
            Some(_) => variant.transistors_reduced.clone(),
        };
        decks.sort_unstable();
        let mut counts: Vec<f64> = decks.iter().map(|count| *count as f64).collect();
        row.push(short(median(&mut counts)));
        let (low, high) = (decks[0], decks[decks.len() - 1]);
        row.push(if low == high {
            low.to_string()
        } else {
            format!("{} to {}", low, high)
        });

        row.push(format!("{:.1}", variant.core_seconds));
        row.push(format!("{:.2}", base.core_seconds / variant.core_seconds));

        // Errors against the twins
        if depth.is_none() {
            row.extend(dashes(CELL_HEADERS.len() - row.len()));
        } else {
            row.extend(error_cells(&variant.delays));
            row.extend(error_cells(&variant.slews));
            let twins = both(variant);
            row.push(format!("{} of {}", within(&twins), twins.len()));
            row.extend(largest_constraint(
                variant
                    .constraints
                    .iter()
                    .map(|(label, twin)| (label.clone(), twin)),
            ));
        }
        table.row(row);
    }
    table
}

const DEPTH_HEADERS: [&str; 13] = [
    "depth",
    "cells",
    "core-s",
    "speed-up",
    "delay median (%)",
    "delay worst (%)",
    "delay worst (ps)",
    "slew median (%)",
    "slew worst (%)",
    "slew worst (ps)",
    "within bound",
    "constraint (ps)",
    "constraint",
];

fn depth_table(layout: &Layout) -> TextTable {
    let mut table = TextTable::new(&DEPTH_HEADERS);
    for depth in std::iter::once(None).chain(layout.depths.iter().map(|depth| Some(*depth))) {
        let mut row = vec![
            depth_text(depth),
            layout.cells.len().to_string(),
            format!("{:.1}", layout.core_seconds(depth)),
            format!("{:.2}", layout.speed_up(depth)),
        ];
        match depth {
            None => row.extend(dashes(DEPTH_HEADERS.len() - row.len())),
            Some(depth) => {
                let delays = layout.twins(depth, Kind::Delay);
                let slews = layout.twins(depth, Kind::Slew);
                row.extend(error_cells(&delays));
                row.extend(error_cells(&slews));
                row.push(format!(
                    "{} of {}",
                    within(&delays) + within(&slews),
                    delays.len() + slews.len()
                ));
                row.extend(largest_constraint(layout.at(Some(depth)).iter().flat_map(
                    |variant| {
                        variant
                            .constraints
                            .iter()
                            .map(|(label, twin)| (format!("{} {}", variant.cell, label), twin))
                    },
                )));
            }
        }
        table.row(row);
    }
    table
}

// ---------------------------------------------------------------------------
// Verdict of each depth
// ---------------------------------------------------------------------------

/// One delay or slew point, numbered from 1 in the cell's table order.
#[derive(Clone, Copy)]
struct Point<'a> {
    cell: &'a str,
    kind: Kind,
    number: usize,
    twin: Twin,
}

struct Verdict<'a> {
    depth: usize,
    points: usize,
    /// Points outside the bound, worst first.
    misses: Vec<Point<'a>>,
    /// The point nearest to or furthest past the bound.
    worst: Point<'a>,
    speed_up: f64,
    /// Pin capacitance furthest from its twin: its label and share.
    capacitance: (String, f64),
}

impl Verdict<'_> {
    /// Every delay and slew within the bound, and every pin capacitance
    /// within the bound's share of its twin.
    fn passes(&self) -> bool {
        self.misses.is_empty() && self.capacitance.1.abs() <= twins::SHARE
    }
}

fn verdicts<'a>(layout: &Layout<'a>) -> Vec<Verdict<'a>> {
    let mut out = Vec::new();
    for depth in &layout.depths {
        let mut points: Vec<Point> = Vec::new();
        for variant in layout.at(Some(*depth)) {
            for kind in Kind::ALL {
                for (index, twin) in variant.twins(kind).iter().enumerate() {
                    points.push(Point {
                        cell: &variant.cell,
                        kind,
                        number: index + 1,
                        twin: *twin,
                    });
                }
            }
        }

        // Stable sort, so equal excesses keep the study order
        let total = points.len();
        points.sort_by(|a, b| b.twin.excess().total_cmp(&a.twin.excess()));
        let misses: Vec<Point> = points
            .iter()
            .filter(|point| !point.twin.passes())
            .copied()
            .collect();
        let mut capacitance: (String, f64) = (String::from("-"), 0.0);
        for variant in layout.at(Some(*depth)) {
            for (pin, twin) in &variant.capacitances {
                let share = twin.difference() / twin.full;
                if share.abs() > capacitance.1.abs() {
                    capacitance = (pin.clone(), share);
                }
            }
        }
        out.push(Verdict {
            depth: *depth,
            points: total,
            misses,
            worst: points[0],
            speed_up: layout.speed_up(Some(*depth)),
            capacitance,
        });
    }
    out
}

/// The smallest studied depth at which every delay and slew twin of every
/// cell lies within the bound and every pin capacitance within the bound's
/// share of its twin, or None when no depth does.
pub fn chosen_depth(study: &Study) -> Result<Option<usize>> {
    let layout = Layout::new(study)?;
    Ok(verdicts(&layout)
        .iter()
        .find(|verdict| verdict.passes())
        .map(|verdict| verdict.depth))
}

fn bound_text() -> String {
    format!(
        "{}% or {} ps",
        short(100.0 * twins::SHARE),
        short(1e3 * twins::FLOOR)
    )
}

fn series(items: &[String]) -> String {
    match items {
        [] => String::new(),
        [only] => only.clone(),
        [first @ .., last] => format!("{} and {}", first.join(", "), last),
    }
}

fn point_text(point: &Point) -> String {
    format!(
        "{} point {} of {}",
        point.kind.name(),
        point.number,
        point.cell
    )
}

fn verdict_table(verdicts: &[Verdict]) -> TextTable {
    let mut table = TextTable::new(&[
        "depth",
        "points",
        "misses",
        "worst difference (ps)",
        "allowed there (ps)",
        "capacitance worst (%)",
        "capacitance",
        "speed-up",
        "meets bound",
    ]);
    for verdict in verdicts {
        let twin = verdict.worst.twin;
        table.row(vec![
            verdict.depth.to_string(),
            verdict.points.to_string(),
            verdict.misses.len().to_string(),
            format!("{:.2}", 1e3 * twin.difference().abs()),
            format!("{:.2}", 1e3 * twins::allowed(twin.full)),
            format!("{:+.2}", 100.0 * verdict.capacitance.1),
            verdict.capacitance.0.clone(),
            format!("{:.2}", verdict.speed_up),
            if verdict.passes() { "yes" } else { "no" }.to_string(),
        ]);
    }
    table
}

/// Sentences that give the chosen depth and set it against the specifications.
fn decision(verdicts: &[Verdict], spec_depth: usize) -> String {
    let spec = verdicts.iter().find(|verdict| verdict.depth == spec_depth);
    let spec_figures = match spec {
        None => format!(
            "Depth {} was not studied, so these figures do not cover the release characterisation.",
            spec_depth
        ),
        Some(verdict) if verdict.passes() => format!(
            "Depth {} meets the bound on all {} points, at a speed-up of {:.2}.",
            spec_depth, verdict.points, verdict.speed_up
        ),
        Some(verdict) if verdict.misses.is_empty() => format!(
            "Depth {} keeps every delay and slew within the bound, but {} is {:+.2}% from its full deck.",
            spec_depth,
            verdict.capacitance.0,
            100.0 * verdict.capacitance.1
        ),
        Some(verdict) => format!(
            "Depth {} misses the bound on {} of {} points, the worst by {:.2} ps where {:.2} ps is allowed ({}), so the release characterisation is not within the bound on these cells.",
            spec_depth,
            verdict.misses.len(),
            verdict.points,
            1e3 * verdict.worst.twin.difference().abs(),
            1e3 * twins::allowed(verdict.worst.twin.full),
            point_text(&verdict.worst)
        ),
    };

    let chosen = verdicts.iter().find(|verdict| verdict.passes());
    match chosen {
        Some(chosen) if chosen.depth == spec_depth => format!(
            "The release specifications set `reduce.depth` to {}, which is the smallest studied depth at which every delay and slew twin of every cell lies within the bound and every pin capacitance within {}% of its twin. It meets the bound on all {} points, at a speed-up of {:.2} against no reduction.",
            spec_depth, short(100.0 * twins::SHARE), chosen.points, chosen.speed_up
        ),
        Some(chosen) => format!(
            "The release specifications set `reduce.depth` to {}, but the study chooses depth {}, which is the smallest studied depth at which every delay and slew twin of every cell lies within the bound and every pin capacitance within {}% of its twin. Depth {} meets the bound on all {} points, at a speed-up of {:.2} against no reduction. {} The specifications and the study disagree, and one of them must be changed.",
            spec_depth,
            chosen.depth,
            short(100.0 * twins::SHARE),
            chosen.depth,
            chosen.points,
            chosen.speed_up,
            spec_figures
        ),
        None => format!(
            "No studied depth keeps every delay and slew twin of every cell within the bound and every pin capacitance within the bound's share, so the study supports no reduction. The release specifications set `reduce.depth` to {}. {}",
            spec_depth, spec_figures
        ),
    }
}

/// Pin capacitances at `depth` further than the bound's share from their
/// twins, furthest first.
fn capacitance_misses<'a>(layout: &Layout<'a>, depth: usize) -> Vec<(&'a str, Twin)> {
    let share = |twin: &Twin| (twin.difference() / twin.full).abs();
    let mut misses: Vec<(&str, Twin)> = layout
        .at(Some(depth))
        .into_iter()
        .flat_map(|variant| variant.capacitances.iter())
        .filter(|(_, twin)| share(twin) > twins::SHARE)
        .map(|(label, twin)| (label.as_str(), *twin))
        .collect();
    misses.sort_by(|a, b| share(&b.1).total_cmp(&share(&a.1)));
    misses
}

fn capacitance_table(misses: &[(&str, Twin)]) -> TextTable {
    let mut table = TextTable::new(&[
        "pin capacitance",
        "full (fF)",
        "reduced (fF)",
        "difference (%)",
    ]);
    for (label, twin) in misses {
        table.row(vec![
            label.to_string(),
            format!("{:.3}", 1e3 * twin.full),
            format!("{:.3}", 1e3 * twin.reduced),
            format!("{:+.2}", 100.0 * twin.difference() / twin.full),
        ]);
    }
    table
}

/// Section 6: the delay and slew points and pin capacitances of each depth
/// that fails, or nothing when every depth passes.
fn misses_section(layout: &Layout, verdicts: &[Verdict]) -> String {
    let mut out = String::new();
    let missed: Vec<&Verdict> = verdicts
        .iter()
        .filter(|verdict| !verdict.passes())
        .collect();
    if !missed.is_empty() {
        out.push_str("\n## 6. Misses\n\n");
        out.push_str(&format!(
            "Each depth that fails is listed below with the delay and slew points outside {} and the pin capacitances more than {}% from their twins. Points are numbered from 1 in the order of the cell's delay or slew tables.\n",
            bound_text(),
            short(100.0 * twins::SHARE)
        ));
        for verdict in missed {
            let count = verdict.misses.len();
            if count == 0 {
                out.push_str(&format!(
                    "\nAt depth {}, every one of the {} delay and slew points lies within the bound.\n",
                    verdict.depth, verdict.points
                ));
            } else {
                let listed = if count > WORST_LISTED {
                    format!("the {} worst are listed below", WORST_LISTED)
                } else if count == 1 {
                    "it is listed below".to_string()
                } else {
                    "all are listed below, worst first".to_string()
                };
                out.push_str(&format!(
                    "\nAt depth {}, {} of {} delay and slew points miss the bound, and {}.\n\n",
                    verdict.depth, count, verdict.points, listed
                ));
                out.push_str(&miss_table(verdict).markdown());
            }
            let capacitances = capacitance_misses(layout, verdict.depth);
            if !capacitances.is_empty() {
                let count = match capacitances.len() {
                    1 => "1 pin capacitance lies".to_string(),
                    many => format!("{} pin capacitances lie", many),
                };
                let twin = if capacitances.len() == 1 {
                    "its twin"
                } else {
                    "their twins"
                };
                out.push_str(&format!(
                    "\nAt depth {}, {} more than {}% from {}, furthest first.\n\n",
                    verdict.depth,
                    count,
                    short(100.0 * twins::SHARE),
                    twin
                ));
                out.push_str(&capacitance_table(&capacitances).markdown());
            }
        }
    }
    out
}

fn miss_table(verdict: &Verdict) -> TextTable {
    let mut table = TextTable::new(&[
        "cell",
        "kind",
        "point",
        "full (ps)",
        "reduced (ps)",
        "difference (ps)",
        "allowed (ps)",
    ]);
    for point in verdict.misses.iter().take(WORST_LISTED) {
        let twin = point.twin;
        table.row(vec![
            point.cell.to_string(),
            point.kind.name().to_string(),
            point.number.to_string(),
            format!("{:.2}", 1e3 * twin.full),
            format!("{:.2}", 1e3 * twin.reduced),
            format!("{:.2}", 1e3 * twin.difference()),
            format!("{:.2}", 1e3 * twins::allowed(twin.full)),
        ]);
    }
    table
}

/// File name of one depth's histogram.
pub fn svg_name(depth: usize, kind: Kind) -> String {
    format!("depth_{}_{}.svg", depth, kind.name())
}

fn svg_title(depth: usize, kind: Kind, points: usize) -> String {
    let kind = match kind {
        Kind::Delay => "Delay",
        Kind::Slew => "Slew",
    };
    format!("{} error at depth {} ({} points)", kind, depth, points)
}

fn signed(twins: &[Twin]) -> Vec<f64> {
    twins.iter().map(Twin::percent).collect()
}

// ---------------------------------------------------------------------------
// Report
// ---------------------------------------------------------------------------

/// The Markdown report. `svg_folder` holds the histograms and is written as
/// the links give it, relative to the Markdown.
pub fn markdown(study: &Study, svg_folder: &str) -> Result<String> {
    let layout = Layout::new(study)?;
    let verdicts = verdicts(&layout);
    let depths: Vec<String> = layout.depths.iter().map(usize::to_string).collect();
    let depths = match depths.len() {
        1 => format!("depth {}", depths[0]),
        _ => format!("depths {}", series(&depths)),
    };

    let mut out = String::from("# Reduction depth study\n\n");
    out.push_str(&format!(
        "This report is generated by `{}`. The figures come from {}.\n",
        study.command, study.run
    ));

    out.push_str("\n## 1. Design\n\n");
    out.push_str(&format!(
        "Each SPICE deck is reduced to the cone of DCCCs back from its measured output, with nets that never switch tied to a rail and `depth` levels of DCCCs kept beyond the cut, and on each kept net that drives a device cut away a capacitor of that device's measured gate capacitance. Every cell was characterised without reduction and at {}, and every reduced delay and slew table point was run again on the full deck as its twin. A reduced value passes when it lies within {} of its twin, whichever is larger.\n",
        depths,
        bound_text()
    ));

    out.push_str("\n## 2. Cells\n\n");
    out.push_str("Transistors are counted per deck, as the median and range over the distinct decks that were run. Core-seconds are those of ngspice for the characterisation without its twins, and the speed-up is taken against the same cell without reduction. Errors are absolute and in % of the full deck, and the worst in % and in ps are each taken over all points. Constraints carry no bound, so only their largest difference is given.\n");
    for (index, cell) in layout.cells.iter().enumerate() {
        out.push_str(&format!(
            "\n### 2.{} {}\n\nCell {} has {} transistors in its netlist, and its figures at each depth are below.\n\n",
            index + 1,
            cell,
            cell,
            layout.variant(cell, None).transistors_full
        ));
        out.push_str(&cell_table(&layout, cell).markdown());
    }

    out.push_str("\n## 3. Depths\n\n");
    out.push_str(
        "The table below sums the cells at each depth, and its speed-up is taken over the summed core-seconds.\n\n",
    );
    out.push_str(&depth_table(&layout).markdown());

    out.push_str("\n## 4. Error histograms\n\n");
    out.push_str(&format!(
        "The signed error of a point is the reduced value minus the full one, in % of the full one. The bins end open below {}% and above {}%, and a value on an edge is counted in the bin above it.\n",
        short(BIN_EDGES[0]),
        short(BIN_EDGES[BIN_EDGES.len() - 1])
    ));
    let names = bin_names(&BIN_EDGES);
    for (index, depth) in layout.depths.iter().enumerate() {
        let links: Vec<String> = Kind::ALL
            .iter()
            .map(|kind| {
                let file = svg_name(*depth, *kind);
                let target = if svg_folder.is_empty() {
                    file
                } else {
                    format!("{}/{}", svg_folder.trim_end_matches('/'), file)
                };
                format!("[{}s]({})", kind.name(), target)
            })
            .collect();
        out.push_str(&format!(
            "\n### 4.{} Depth {}\n\nThe errors at depth {} fall in the bins below and are drawn for {}.\n\n",
            index + 1,
            depth,
            depth,
            series(&links)
        ));
        let delays = counts(&signed(&layout.twins(*depth, Kind::Delay)), &BIN_EDGES)?;
        let slews = counts(&signed(&layout.twins(*depth, Kind::Slew)), &BIN_EDGES)?;
        let mut table = TextTable::new(&["error (%)", "delays", "slews"]);
        for ((name, delay), slew) in names.iter().zip(&delays).zip(&slews) {
            table.row(vec![name.clone(), delay.to_string(), slew.to_string()]);
        }
        out.push_str(&table.markdown());
    }

    out.push_str("\n## 5. Depth of the specifications\n\n");
    out.push_str("The bound is met at each depth as below, where the worst point is the one with the largest difference against its allowed difference.\n\n");
    out.push_str(&verdict_table(&verdicts).markdown());
    out.push('\n');
    out.push_str(&decision(&verdicts, study.spec_depth));
    out.push('\n');

    out.push_str(&misses_section(&layout, &verdicts));
    Ok(out)
}

/// Folder of the histograms as a link relative to the Markdown.
fn link_folder(markdown_path: &Path, svg_folder: &Path) -> Result<String> {
    let base = markdown_path.parent().unwrap_or(Path::new(""));
    let inner = svg_folder.strip_prefix(base).with_context(|| {
        format!(
            "{} is not under {}, so it cannot be linked from {}",
            svg_folder.display(),
            base.display(),
            markdown_path.display()
        )
    })?;
    let mut parts = Vec::new();
    for component in inner.components() {
        match component {
            Component::Normal(part) => parts.push(
                part.to_str()
                    .with_context(|| format!("{} is not UTF-8", inner.display()))?,
            ),
            Component::CurDir => {}
            _ => bail!("{} cannot be linked", svg_folder.display()),
        }
    }
    Ok(parts.join("/"))
}

/// Writes the Markdown and one histogram per depth for delays and slews.
/// Nothing is written unless every part can be made.
pub fn write(study: &Study, markdown_path: &Path, svg_folder: &Path) -> Result<()> {
    let text = markdown(study, &link_folder(markdown_path, svg_folder)?)?;

    let layout = Layout::new(study)?;
    let mut drawings = Vec::new();
    for depth in &layout.depths {
        for kind in Kind::ALL {
            let twins = layout.twins(*depth, kind);
            let title = svg_title(*depth, kind, twins.len());
            drawings.push((
                svg_name(*depth, kind),
                histogram_svg(&title, &signed(&twins), &BIN_EDGES, "points")?,
            ));
        }
    }

    fs::create_dir_all(svg_folder)
        .with_context(|| format!("cannot make {}", svg_folder.display()))?;
    for (name, drawing) in drawings {
        let path = svg_folder.join(name);
        fs::write(&path, drawing).with_context(|| format!("cannot write {}", path.display()))?;
    }
    if let Some(parent) = markdown_path.parent() {
        if !parent.as_os_str().is_empty() {
            fs::create_dir_all(parent)
                .with_context(|| format!("cannot make {}", parent.display()))?;
        }
    }
    fs::write(markdown_path, text)
        .with_context(|| format!("cannot write {}", markdown_path.display()))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn twin(reduced: f64, full: f64) -> Twin {
        Twin { reduced, full }
    }

    fn unreduced(cell: &str, core_seconds: f64) -> Variant {
        Variant {
            cell: cell.to_string(),
            depth: None,
            transistors_full: 26,
            transistors_reduced: Vec::new(),
            core_seconds,
            delays: Vec::new(),
            slews: Vec::new(),
            constraints: Vec::new(),
            capacitances: Vec::new(),
        }
    }

    fn reduced(cell: &str, depth: usize, core_seconds: f64, delays: Vec<Twin>) -> Variant {
        Variant {
            cell: cell.to_string(),
            depth: Some(depth),
            transistors_full: 26,
            transistors_reduced: vec![12, 18, 14, 9],
            core_seconds,
            delays,
            slews: vec![twin(0.051, 0.050), twin(0.0995, 0.1)],
            constraints: vec![
                (
                    "setup_rising CLK to D rise".to_string(),
                    twin(0.0412, 0.0396),
                ),
                (
                    "hold_rising CLK to D fall".to_string(),
                    twin(-0.0401, -0.0396),
                ),
            ],
            capacitances: vec![("D rise".to_string(), twin(0.00101, 0.001))],
        }
    }

    fn study(spec_depth: usize, variants: Vec<Variant>) -> Study {
        Study {
            command: "cargo test study (made-up test input)".to_string(),
            run: "a made-up test input, with no ngspice run".to_string(),
            spec_depth,
            variants,
        }
    }

    /// Two made-up cells, where depth 0 misses and depth 1 passes.
    fn two_cells(spec_depth: usize) -> Study {
        let good = vec![twin(0.303, 0.300), twin(0.2185, 0.220), twin(0.450, 0.452)];
        let poor = vec![twin(0.330, 0.300), twin(0.2185, 0.220), twin(0.420, 0.452)];
        study(
            spec_depth,
            vec![
                unreduced("test_cell_a", 120.0),
                reduced("test_cell_a", 0, 30.0, poor.clone()),
                reduced("test_cell_a", 1, 40.0, good.clone()),
                unreduced("test_cell_b", 90.0),
                reduced("test_cell_b", 0, 20.0, good.clone()),
                reduced("test_cell_b", 1, 36.0, good),
            ],
        )
    }

    #[test]
    fn bound_edges_in_both_orders() {
        // Relative part at 1 ns, floor at 10 ps
        let delays = vec![
            twin(1.0499, 1.0),
            twin(1.0501, 1.0),
            twin(0.9501, 1.0),
            twin(0.9499, 1.0),
        ];
        let slews = vec![
            twin(0.0119, 0.01),
            twin(0.0121, 0.01),
            twin(0.0081, 0.01),
            twin(0.0079, 0.01),
        ];
        assert_eq!(within(&delays), 2);
        assert_eq!(within(&slews), 2);
        let passed: Vec<bool> = delays.iter().chain(&slews).map(Twin::passes).collect();
        assert_eq!(passed, [true, false, true, false, true, false, true, false]);

        let mut variant = reduced("test_cell_a", 0, 30.0, delays);
        variant.slews = slews;
        let study = study(0, vec![unreduced("test_cell_a", 60.0), variant]);
        assert_eq!(chosen_depth(&study).unwrap(), None);
        let text = markdown(&study, "reduction").unwrap();
        assert!(text.contains("| 4 of 8 "), "{}", text);
        assert!(text.contains("At depth 0, 4 of 8 delay and slew points miss the bound"));
        assert!(text.contains("so the study supports no reduction"));
    }

    #[test]
    fn chosen_depth_in_both_orders() {
        let study_one = two_cells(0);
        assert_eq!(chosen_depth(&study_one).unwrap(), Some(1));
        let text = markdown(&study_one, "reduction").unwrap();
        assert!(text.contains("set `reduce.depth` to 0, but the study chooses depth 1"));
        assert!(text.contains("Depth 0 misses the bound on 2 of 10 points"));

        // Swap the depths, so depth 0 passes and depth 1 misses
        let mut study_zero = two_cells(0);
        for variant in &mut study_zero.variants {
            variant.depth = variant.depth.map(|depth| 1 - depth);
        }
        assert_eq!(chosen_depth(&study_zero).unwrap(), Some(0));
        let text = markdown(&study_zero, "reduction").unwrap();
        assert!(text.contains("set `reduce.depth` to 0, which is the smallest studied depth"));
        assert!(text.contains("At depth 1, 2 of 10 delay and slew points miss the bound"));
    }

    #[test]
    fn pin_capacitance_past_the_share_rules_a_depth_out_in_both_orders() {
        // Both depths keep every delay and slew; depth 0 reads a pin 5.1% high
        let mut study = two_cells(1);
        for variant in &mut study.variants {
            if variant.depth.is_some() {
                variant.delays = vec![twin(0.300, 0.300)];
            }
            if variant.depth == Some(0) {
                variant.capacitances = vec![("SCE rise".to_string(), twin(0.001051, 0.001))];
            }
        }
        assert_eq!(chosen_depth(&study).unwrap(), Some(1));
        let text = markdown(&study, "reduction").unwrap();
        assert!(text.contains("set `reduce.depth` to 1, which is the smallest studied depth"));
        assert!(text.contains("At depth 0, every one of the"), "{}", text);
        assert!(
            text.contains("At depth 0, 2 pin capacitances lie more than 5%"),
            "{}",
            text
        );
        assert!(
            text.contains("| SCE rise        |     1.000 |        1.051 |          +5.10 |"),
            "{}",
            text
        );
        assert!(!text.contains("| cell | kind | point |"), "{}", text);

        // Just inside the share at depth 0 and just past it at depth 1
        for variant in &mut study.variants {
            variant.capacitances = match variant.depth {
                Some(0) => vec![("SCE rise".to_string(), twin(0.000951, 0.001))],
                Some(_) => vec![("SCE rise".to_string(), twin(0.000949, 0.001))],
                None => Vec::new(),
            };
        }
        assert_eq!(chosen_depth(&study).unwrap(), Some(0));
        let text = markdown(&study, "reduction").unwrap();
        assert!(text.contains("is -5.10% from its full deck"), "{}", text);
    }

    #[test]
    fn capacitance_misses_furthest_first_in_both_orders() {
        let near = ("A rise".to_string(), twin(0.00106, 0.001));
        let far = ("B fall".to_string(), twin(0.00092, 0.001));
        for pins in [
            vec![near.clone(), far.clone()],
            vec![far.clone(), near.clone()],
        ] {
            let mut study = two_cells(1);
            for variant in &mut study.variants {
                if variant.depth == Some(0) {
                    variant.capacitances = pins.clone();
                }
            }
            let layout = Layout::new(&study).unwrap();
            let labels: Vec<&str> = capacitance_misses(&layout, 0)
                .iter()
                .map(|(label, _)| *label)
                .collect();
            assert_eq!(labels, ["B fall", "B fall", "A rise", "A rise"]);
            let depth_0 = &verdicts(&layout)[0];
            assert_eq!(depth_0.capacitance.0, "B fall");
            assert!(!depth_0.passes());
        }
    }

    #[test]
    fn largest_constraint_in_both_orders_and_all_equal() {
        let small = twin(0.100, 0.101);
        let large = twin(0.100, 0.104);
        for pair in [[("a", small), ("b", large)], [("b", large), ("a", small)]] {
            let cells =
                largest_constraint(pair.iter().map(|(label, twin)| (label.to_string(), twin)));
            assert_eq!(cells, ["4.00".to_string(), "b".to_string()]);
        }
        let equal = twin(0.100, 0.100);
        let cells = largest_constraint([("a".to_string(), &equal)].into_iter());
        assert_eq!(cells, ["0.00".to_string(), "all equal".to_string()]);
        assert_eq!(
            largest_constraint(std::iter::empty()),
            ["-".to_string(), "-".to_string()]
        );
    }

    #[test]
    fn kept_figures_read_back_and_garbled_ones_fail() {
        let study = two_cells(1);
        let folder = tempfile::tempdir().unwrap();
        let path = folder.path().join("study.toml");
        write_data(&study, &path).unwrap();
        assert_eq!(read_data(&path).unwrap(), study);

        let text = fs::read_to_string(&path).unwrap();
        fs::write(&path, text.replace("core_seconds = ", "core_seconds = x")).unwrap();
        assert!(read_data(&path).is_err());
        assert!(read_data(&folder.path().join("missing.toml")).is_err());
    }

    #[test]
    fn unusable_studies_fail() {
        assert!(markdown(&study(1, Vec::new()), "").is_err());

        let mut broken = two_cells(1);
        broken.variants[2].delays[1].reduced = f64::NAN;
        assert!(markdown(&broken, "").is_err());

        let mut constraint = two_cells(1);
        constraint.variants[4].constraints[0].1.full = f64::INFINITY;
        assert!(markdown(&constraint, "").is_err());

        let mut baseless = two_cells(1);
        baseless.variants.remove(3);
        let error = markdown(&baseless, "").unwrap_err().to_string();
        assert!(
            error.contains("test_cell_b has no run without reduction"),
            "{}",
            error
        );

        let mut partial = two_cells(1);
        partial.variants.remove(5);
        assert!(markdown(&partial, "").is_err());

        let mut twice = two_cells(1);
        twice.variants.push(twice.variants[1].clone());
        assert!(markdown(&twice, "").is_err());

        let mut unreduced_only = two_cells(1);
        unreduced_only
            .variants
            .retain(|variant| variant.depth.is_none());
        assert!(markdown(&unreduced_only, "").is_err());
    }

    #[test]
    fn write_links_histograms() {
        let folder = tempfile::tempdir().unwrap();
        let report = folder.path().join("reports/reduction.md");
        let drawings = folder.path().join("reports/reduction");
        write(&two_cells(1), &report, &drawings).unwrap();

        let text = fs::read_to_string(&report).unwrap();
        assert!(text.starts_with("# Reduction depth study\n\nThis report is generated by `cargo test study (made-up test input)`."));
        for depth in [0, 1] {
            for kind in Kind::ALL {
                let name = svg_name(depth, kind);
                assert!(text.contains(&format!("(reduction/{})", name)), "{}", name);
                assert!(drawings.join(&name).is_file(), "{}", name);
            }
        }

        // A folder outside the report's own folder cannot be linked
        let outside = folder.path().join("figures");
        assert!(write(&two_cells(1), &report, &outside).is_err());
        assert!(!outside.exists());
    }
}

// ---------------------------------------------------------------------------
// Runs
// ---------------------------------------------------------------------------

/// Characterises `spec` with no reduction and at each of `depths` into
/// folders under `root`, each with an empty simulation cache so that its
/// core-seconds are its own. The twins of every depth run on the folder
/// of the unreduced run, whose decks they are where the points agree.
pub fn run(
    spec: &crate::spec::Spec,
    spec_path: &Path,
    depths: &[usize],
    root: &Path,
) -> Result<Vec<Variant>> {
    use crate::characterise::{self, Options};
    use crate::twins::{Quantity, Twins};

    ensure!(!depths.is_empty(), "no depth to study");
    let mut variants = Vec::new();
    let mut base: BTreeMap<String, Vec<(String, Vec<f64>)>> = BTreeMap::new();
    let unreduced = root.join("none");
    for depth in std::iter::once(None).chain(depths.iter().map(|&depth| Some(depth))) {
        let folder = match depth {
            None => unreduced.clone(),
            Some(depth) => root.join(format!("depth-{}", depth)),
        };
        if folder.exists() {
            fs::remove_dir_all(&folder)
                .with_context(|| format!("clearing {}", folder.display()))?;
        }
        let mut variant_spec = spec.clone();
        variant_spec.out = folder.clone();
        let options = Options {
            depth,
            twins: Twins::Every,
            twin_root: Some(unreduced.join("sim")),
            // The study compares reduced decks with full ones, whatever
            // the constraint gate says of a table
            keep_unmet: true,
        };
        eprintln!(
            "sunode: study of {} at depth {}",
            spec_path.display(),
            depth_text(depth)
        );
        let outcome = characterise::run(&variant_spec, spec_path, &options)?;
        ensure!(
            outcome.left_out.is_empty(),
            "at depth {} parts were left out: {}",
            depth_text(depth),
            outcome
                .left_out
                .iter()
                .map(|entry| format!("{} ({})", entry.what, entry.why))
                .collect::<Vec<_>>()
                .join("; ")
        );
        fs::write(
            folder.join("report.md"),
            characterise::report_text(spec_path, &outcome),
        )?;

        for corner in &outcome.reports {
            for cell in &corner.cells {
                let netlist =
                    crate::netlist::read_file(&spec.cell_netlist(&cell.name)?, &cell.name)?;
                let mut variant = Variant {
                    cell: cell.name.clone(),
                    depth,
                    transistors_full: netlist.mos().count(),
                    transistors_reduced: cell.decks.iter().map(|deck| deck.2).collect(),
                    core_seconds: cell.core_seconds,
                    delays: Vec::new(),
                    slews: Vec::new(),
                    constraints: Vec::new(),
                    capacitances: Vec::new(),
                };
                for row in &cell.twins {
                    let twin = Twin {
                        reduced: row.reduced,
                        full: row.full,
                    };
                    match row.quantity {
                        Quantity::Delay => variant.delays.push(twin),
                        Quantity::Slew => variant.slews.push(twin),
                        Quantity::Capacitance => {
                            variant.capacitances.push((row.label.clone(), twin))
                        }
                        _ => {}
                    }
                }
                match depth {
                    None => {
                        base.insert(cell.name.clone(), cell.constraint_tables.clone());
                    }
                    Some(_) => {
                        let full = base
                            .get(&cell.name)
                            .with_context(|| format!("{} has no unreduced run", cell.name))?;
                        variant.constraints = paired_constraints(&cell.constraint_tables, full)?;
                    }
                }
                variants.push(variant);
            }
        }
    }
    Ok(variants)
}

/// Every constraint value of a reduced run against the same point of the
/// unreduced run, by table label.
fn paired_constraints(
    reduced: &[(String, Vec<f64>)],
    full: &[(String, Vec<f64>)],
) -> Result<Vec<(String, Twin)>> {
    let mut pairs = Vec::new();
    for (label, values) in reduced {
        let (_, twins) = full
            .iter()
            .find(|(name, _)| name == label)
            .with_context(|| format!("{} has no unreduced table", label))?;
        ensure!(
            twins.len() == values.len(),
            "{}: {} values reduced, {} unreduced",
            label,
            values.len(),
            twins.len()
        );
        for (index, (&reduced, &full)) in values.iter().zip(twins).enumerate() {
            pairs.push((format!("{} point {}", label, index), Twin { reduced, full }));
        }
    }
    ensure!(
        reduced.len() == full.len(),
        "{} constraint tables reduced, {} unreduced",
        reduced.len(),
        full.len()
    );
    Ok(pairs)
}

// ---------------------------------------------------------------------------
// Kept figures
// ---------------------------------------------------------------------------

/// Keeps a study's figures, so that its report can be written again.
pub fn write_data(study: &Study, path: &Path) -> Result<()> {
    let text = toml::to_string(study).context("writing the study's figures as TOML")?;
    if let Some(parent) = path.parent() {
        fs::create_dir_all(parent)?;
    }
    fs::write(path, text).with_context(|| format!("writing {}", path.display()))
}

pub fn read_data(path: &Path) -> Result<Study> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    toml::from_str(&text)
        .with_context(|| format!("reading the study figures of {}", path.display()))
}
