// ---------------------------------------------------------------------------
// qcrit/report.rs   committed charge reports, written and read back
// ---------------------------------------------------------------------------

use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write;
use std::path::Path;

use anyhow::{bail, ensure, Context, Result};

use super::{
    clock_name, outcome_word, share_name, short, temperature_name, twin_agrees, twin_error, within,
    Charges, CheckRun, Deck, Key, Row, Verdict, FEMTO, HOLD, SAMPLE_DELAY,
};
use crate::histogram::{bin_names, counts, histogram_svg};
use crate::report::TextTable;
use crate::spec::{Corner, Qcrit, Spec, Variant};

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
