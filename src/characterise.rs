// ---------------------------------------------------------------------------
// characterise.rs   one specification from netlists to Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};

use crate::deck::Bench;
use crate::liberty::area;
use crate::liberty::header::Header;
use crate::liberty::writer::{self, Direction, PgPin, PgType, Timing};
use crate::logic::{self, Arc, Cell, CellKind, Edge, PinRole, Sequential, Vector};
use crate::measure::{self, constraint, Request};
use crate::netlist;
use crate::report::{vector_text, TextTable};
use crate::sim::Pool;
use crate::spec::{Corner, Spec};

/// What a cell lost on the way: an arc table whose proof failed, or a cell
/// that could not be characterised, with what was seen.
#[derive(Clone, Debug)]
pub struct LeftOut {
    pub cell: String,
    pub what: String,
    pub why: String,
}

/// Figures of one cell for the run report.
#[derive(Clone, Debug, Default)]
pub struct CellReport {
    pub name: String,
    pub proofs: Vec<(String, String, bool)>,
    pub loads: Vec<f64>,
    pub side_states: Vec<(String, String)>,
    pub refinement: Vec<(String, usize, usize, String, String)>,
    pub constraints: Vec<(String, String, String)>,
    pub capacitance: Vec<(String, f64, f64)>,
}

pub struct Outcome {
    pub liberty: Vec<PathBuf>,
    pub left_out: Vec<LeftOut>,
    pub reports: Vec<(String, Vec<CellReport>)>,
}

fn library_name(spec_path: &Path) -> String {
    let stem = spec_path
        .file_stem()
        .map(|stem| stem.to_string_lossy().to_string())
        .unwrap_or_else(|| "library".into());
    format!("sunode_{}", stem)
}

pub fn liberty_path(spec: &Spec, spec_path: &Path, corner: &Corner) -> PathBuf {
    spec.out
        .join("lib")
        .join(format!("{}__{}.lib", library_name(spec_path), corner.name))
}

fn arc_label(cell: &str, arc: &Arc, edge: Edge) -> String {
    format!(
        "{} {} to {} {} {}",
        cell,
        arc.related_pin,
        arc.pin,
        arc.timing_type.liberty(),
        edge.name()
    )
}

// ---------------------------------------------------------------------------
// Delay arcs
// ---------------------------------------------------------------------------

/// Proves every side state of every delay table. A table keeps the states
/// that proved; a table left with none is left out with what was seen.
fn prove(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    spec: &Spec,
    cell: &mut Cell,
    report: &mut CellReport,
    left_out: &mut Vec<LeftOut>,
) -> Result<()> {
    let slew = measure::middle(&spec.grid.slew)?;
    let load = spec.grid.load_min * 32.0;
    let mut jobs = Vec::new();
    let mut places = Vec::new();
    for (arc_index, arc) in cell.arcs.iter().enumerate() {
        if !arc.timing_type.is_delay() {
            continue;
        }
        for (table_index, (edge, vectors)) in arc.tables.iter().enumerate() {
            for (vector_index, vector) in vectors.iter().enumerate() {
                let label = format!(
                    "{} proof {}",
                    arc_label(&cell.name, arc, *edge),
                    vector_index
                );
                jobs.push(measure::proof_job(
                    bench, header, &label, vector, slew, load,
                )?);
                places.push((arc_index, table_index, vector_index, label));
            }
        }
    }
    let results = pool.run(jobs);
    let mut failed: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
    for ((arc_index, table_index, vector_index, label), result) in places.into_iter().zip(results) {
        let vector = &cell.arcs[arc_index].tables[table_index].1[vector_index];
        let proof =
            measure::read_proof(&result?, vector, bench.vdd).with_context(|| label.clone())?;
        report
            .proofs
            .push((label.clone(), vector_text(vector), proof.proved));
        if !proof.proved {
            left_out.push(LeftOut {
                cell: cell.name.clone(),
                what: format!("{} ({})", label, vector_text(vector)),
                why: format!("not proved: {}", proof),
            });
            failed
                .entry((arc_index, table_index))
                .or_default()
                .push(vector_index);
        }
    }
    for ((arc_index, table_index), vectors) in failed.into_iter().rev() {
        let table = &mut cell.arcs[arc_index].tables[table_index].1;
        for vector_index in vectors.into_iter().rev() {
            table.remove(vector_index);
        }
    }
    for arc in cell.arcs.iter_mut() {
        arc.tables.retain(|(_, vectors)| !vectors.is_empty());
    }
    cell.arcs.retain(|arc| !arc.tables.is_empty());
    Ok(())
}

/// Picks the slowest side state of each delay table by one run at the
/// middle of the grid.
fn slowest(
    pool: &Pool,
    bench: &Bench,
    header: &Header,
    spec: &Spec,
    loads: &[f64],
    cell: &Cell,
    report: &mut CellReport,
) -> Result<Vec<(usize, Edge, Vector)>> {
    let point = measure::Point {
        slew: measure::middle(&spec.grid.slew)?,
        load: measure::middle(loads)?,
    };
    let mut chosen = Vec::new();
    let mut probes = Vec::new();
    for (arc_index, arc) in cell
        .arcs
        .iter()
        .enumerate()
        .filter(|(_, arc)| arc.timing_type.is_delay())
    {
        for (edge, vectors) in &arc.tables {
            if vectors.len() == 1 {
                chosen.push((arc_index, *edge, vectors[0].clone()));
                continue;
            }
            let label = arc_label(&cell.name, arc, *edge);
            let jobs = vectors
                .iter()
                .enumerate()
                .map(|(index, vector)| {
                    measure::sweep_job(
                        bench,
                        header,
                        &format!("{} side state {}", label, index),
                        vector,
                        &[point],
                        measure::Sweep::Table,
                    )
                })
                .collect::<Result<Vec<_>>>()?;
            probes.push((arc_index, *edge, label, jobs));
        }
    }
    let all: Vec<_> = probes.iter().flat_map(|(.., jobs)| jobs.clone()).collect();
    let mut results = pool.run(all).into_iter();
    for (arc_index, edge, label, jobs) in probes {
        let vectors = &cell.arcs[arc_index]
            .tables
            .iter()
            .find(|(found, _)| *found == edge)
            .expect("table")
            .1;
        let mut delays = Vec::new();
        for (vector, _) in vectors.iter().zip(&jobs) {
            let values = results
                .next()
                .context("the pool returned too few results")??;
            let measured =
                measure::read_sweep(&values, vector, &[point], bench.vdd, measure::Sweep::Table)
                    .with_context(|| label.clone())?;
            delays.push(measured[0].delay);
        }
        let index = slowest_index(&delays).context("no side state")?;
        report.side_states.push((
            label,
            format!(
                "{} of {} ({:.1} ps at {:.3} ns, {:.4} pF)",
                vector_text(&vectors[index]),
                vectors.len(),
                delays[index] * 1e3,
                point.slew,
                point.load
            ),
        ));
        chosen.push((arc_index, edge, vectors[index].clone()));
    }
    Ok(chosen)
}

/// Index of the largest delay; the first of equal ones.
pub fn slowest_index(delays: &[f64]) -> Option<usize> {
    let mut best: Option<usize> = None;
    for (index, delay) in delays.iter().enumerate() {
        if !delay.is_finite() {
            return None;
        }
        if best.is_none_or(|found| *delay > delays[found]) {
            best = Some(index);
        }
    }
    best
}

// ---------------------------------------------------------------------------
// Liberty cell
// ---------------------------------------------------------------------------

fn pg_pins(cell: &Cell) -> Vec<PgPin> {
    cell.pins
        .iter()
        .filter_map(|pin| {
            let pg_type = match pin.role {
                PinRole::PrimaryPower => PgType::PrimaryPower,
                PinRole::PrimaryGround => PgType::PrimaryGround,
                PinRole::Nwell => PgType::Nwell,
                PinRole::Pwell => PgType::Pwell,
                _ => return None,
            };
            Some(PgPin {
                name: pin.name.clone(),
                pg_type,
                voltage_name: pin.name.clone(),
            })
        })
        .collect()
}

fn rail_names(cell: &Cell) -> (Option<String>, Option<String>) {
    let find = |role| {
        cell.pins
            .iter()
            .find(|pin| pin.role == role)
            .map(|pin| pin.name.clone())
    };
    (find(PinRole::PrimaryPower), find(PinRole::PrimaryGround))
}

struct Measured {
    delay: BTreeMap<(usize, Edge), measure::Tables>,
    constraints: Vec<constraint::ConstraintTable>,
    capacitance: BTreeMap<String, measure::PinCapacitance>,
    max_load: f64,
}

fn liberty_cell(
    cell: &Cell,
    area: f64,
    measured: &Measured,
    max_transition: f64,
) -> Result<writer::Cell> {
    let (power, ground) = rail_names(cell);
    let mut pins = Vec::new();
    for pin in cell
        .pins
        .iter()
        .filter(|pin| matches!(pin.role, PinRole::Input | PinRole::Output))
    {
        let direction = if pin.role == PinRole::Input {
            Direction::Input
        } else {
            Direction::Output
        };
        let mut out = writer::Pin::new(&pin.name, direction);
        out.related_power_pin = power.clone();
        out.related_ground_pin = ground.clone();
        if pin.role == PinRole::Input {
            let found = measured
                .capacitance
                .get(&pin.name)
                .with_context(|| format!("no capacitance for {}", pin.name))?;
            out.rise_capacitance = Some(found.rise);
            out.fall_capacitance = Some(found.fall);
            out.capacitance = Some(0.5 * (found.rise + found.fall));
            out.clock = pin.function == Some(logic::InputFunction::Clock);
            out.max_transition = Some(max_transition);
        } else {
            out.function = cell.functions.get(&pin.name).cloned();
            out.max_capacitance = Some(measured.max_load);
            out.max_transition = Some(max_transition);
        }

        // Clock-gate roles, and the gated clock as a function of the latch
        let sequential = &cell.sequential;
        if sequential.kind == CellKind::ClockGate {
            let enable = &sequential.next_state;
            out.clock_gate = if pin.name == sequential.clock {
                Some(writer::ClockGatePin::Clock)
            } else if pin.name == *enable {
                Some(writer::ClockGatePin::Enable)
            } else if pin.name == sequential.output {
                out.state_function = out.function.take();
                Some(writer::ClockGatePin::Out)
            } else {
                None
            };
        }

        for (arc_index, arc) in cell
            .arcs
            .iter()
            .enumerate()
            .filter(|(_, arc)| arc.pin == pin.name)
        {
            let mut timing = Timing::new(&arc.related_pin, arc.timing_type);
            timing.timing_sense = arc.sense;
            timing.when = arc.when.clone();
            if arc.timing_type.is_delay() {
                for (edge, _) in &arc.tables {
                    let Some(tables) = measured.delay.get(&(arc_index, *edge)) else {
                        continue;
                    };
                    match edge {
                        Edge::Rise => {
                            timing.cell_rise = Some(tables.delay.clone());
                            timing.rise_transition = Some(tables.slew.clone());
                        }
                        Edge::Fall => {
                            timing.cell_fall = Some(tables.delay.clone());
                            timing.fall_transition = Some(tables.slew.clone());
                        }
                    }
                }
            } else {
                for found in measured.constraints.iter().filter(|found| {
                    found.pin == arc.pin
                        && found.related_pin == arc.related_pin
                        && found.timing_type == arc.timing_type
                }) {
                    let table = found.table()?;
                    match found.edge {
                        Edge::Rise => timing.rise_constraint = Some(table),
                        Edge::Fall => timing.fall_constraint = Some(table),
                    }
                }
            }
            let empty = timing.cell_rise.is_none()
                && timing.cell_fall.is_none()
                && timing.rise_constraint.is_none()
                && timing.fall_constraint.is_none();
            if !empty {
                out.timing.push(timing);
            }
        }
        pins.push(out);
    }
    let mut written = writer::Cell {
        name: cell.name.clone(),
        area,
        clock_gating_integrated_cell: None,
        pg_pins: pg_pins(cell),
        ff: None,
        latch: None,
        statetable: None,
        pins,
    };
    sequential_groups(&mut written, &cell.sequential);
    Ok(written)
}

/// Puts the recognised sequential group into `cell` as Liberty holds it:
/// the `ff`, `latch` or `statetable` group, and for a clock gate its
/// `clock_gating_integrated_cell` and the internal pin of the latch, last.
pub fn sequential_groups(cell: &mut writer::Cell, sequential: &Sequential) {
    let kind = sequential.kind;
    cell.clock_gating_integrated_cell = kind.clock_gating().map(String::from);
    match kind {
        CellKind::FlipFlop => {
            cell.ff = Some(writer::Ff {
                state: logic::STATE.into(),
                state_inverted: logic::STATE_INVERTED.into(),
                clocked_on: sequential.clock_condition(),
                next_state: sequential.next_state.clone(),
                clear: sequential.clear.clone(),
                preset: sequential.preset.clone(),
            });
        }
        CellKind::Latch => {
            cell.latch = Some(writer::Latch {
                state: logic::STATE.into(),
                state_inverted: logic::STATE_INVERTED.into(),
                enable: sequential.clock_condition(),
                data_in: sequential.next_state.clone(),
                clear: sequential.clear.clone(),
                preset: sequential.preset.clone(),
            });
        }
        CellKind::ClockGate => {
            let enable = &sequential.next_state;
            cell.statetable = Some(writer::Statetable {
                inputs: vec![sequential.clock.clone(), enable.clone()],
                internal: kind.states().iter().map(|name| name.to_string()).collect(),
                rows: vec![
                    "L L : - : L".into(),
                    "L H : - : H".into(),
                    "H - : - : N".into(),
                ],
            });
            let mut node = writer::Pin::new(logic::LATCHED_ENABLE, Direction::Internal);
            node.internal_node = Some(logic::LATCHED_ENABLE.into());
            cell.pins.push(node);
        }
    }
}

// ---------------------------------------------------------------------------
// One cell at one corner
// ---------------------------------------------------------------------------

fn cell_at_corner(
    spec: &Spec,
    corner: &Corner,
    header: &Header,
    pool: &Pool,
    name: &str,
    left_out: &mut Vec<LeftOut>,
) -> Result<(writer::Cell, CellReport)> {
    let subckt = netlist::read_file(&spec.cell_netlist(name)?, name)?;
    let (_, _, mut cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
            .with_context(|| format!("recognising {}", name))?;
    let bench = Bench::new(spec, corner, &subckt)?;
    let mut report = CellReport {
        name: name.to_string(),
        ..Default::default()
    };

    eprintln!(
        "sunode: {} at {}: proving {} delay tables",
        name,
        corner.name,
        cell.arcs
            .iter()
            .filter(|arc| arc.timing_type.is_delay())
            .map(|arc| arc.tables.len())
            .sum::<usize>()
    );
    prove(pool, &bench, header, spec, &mut cell, &mut report, left_out)?;
    if !cell.arcs.iter().any(|arc| arc.timing_type.is_delay()) {
        bail!("{}: no delay arc was proved", name);
    }

    // Load index from the proved delay arcs
    let requests: Vec<Request> = cell
        .arcs
        .iter()
        .filter(|arc| arc.timing_type.is_delay())
        .flat_map(|arc| {
            arc.tables.iter().map(move |(edge, vectors)| Request {
                label: arc_label(name, arc, *edge),
                vector: vectors[0].clone(),
            })
        })
        .collect();
    eprintln!("sunode: {}: load pre-sweep", name);
    let loads = measure::load_index(pool, &bench, header, &spec.grid, &requests)?;
    report.loads = loads.clone();

    // Tables on the slowest side state
    let chosen = slowest(pool, &bench, header, spec, &loads, &cell, &mut report)?;
    let requests: Vec<Request> = chosen
        .iter()
        .map(|(arc_index, edge, vector)| Request {
            label: arc_label(name, &cell.arcs[*arc_index], *edge),
            vector: vector.clone(),
        })
        .collect();
    eprintln!("sunode: {}: {} delay and slew tables", name, requests.len());
    let refined = measure::refined_tables(
        pool,
        &bench,
        header,
        &spec.grid,
        &requests,
        &spec.grid.slew,
        &loads,
    );
    let mut delay = BTreeMap::new();
    for ((arc_index, edge, _), (request, result)) in chosen.iter().zip(requests.iter().zip(refined))
    {
        let found = result.with_context(|| request.label.clone())?;
        report.refinement.push((
            request.label.clone(),
            found.tables.delay.index_1.len(),
            found.tables.delay.index_2.len(),
            found.delay_worst.to_string(),
            found.slew_worst.to_string(),
        ));
        delay.insert((*arc_index, *edge), found.tables);
    }

    // Other side states on the final grids; each point keeps the largest
    // delay and the largest slew
    let mut others = Vec::new();
    for ((arc_index, edge, chosen_vector), request) in chosen.iter().zip(&requests) {
        let vectors = &cell.arcs[*arc_index]
            .tables
            .iter()
            .find(|(found, _)| found == edge)
            .expect("table")
            .1;
        let tables = &delay[&(*arc_index, *edge)];
        let points = measure::grid_points(&tables.delay.index_1, &tables.delay.index_2);
        for (index, vector) in vectors
            .iter()
            .enumerate()
            .filter(|(_, vector)| *vector != chosen_vector)
        {
            let label = format!("{} side state {}", request.label, index);
            let job = measure::sweep_job(
                &bench,
                header,
                &label,
                vector,
                &points,
                measure::Sweep::Table,
            )?;
            others.push((*arc_index, *edge, vector.clone(), points.clone(), job));
        }
    }
    let results = pool.run(others.iter().map(|other| other.4.clone()).collect());
    let mut states: BTreeMap<(usize, Edge), Vec<Vec<measure::Measured>>> = BTreeMap::new();
    for ((arc_index, edge, vector, points, job), result) in others.into_iter().zip(results) {
        let measured =
            measure::read_sweep(&result?, &vector, &points, bench.vdd, measure::Sweep::Table)
                .with_context(|| job.label.clone())?;
        let tables = &delay[&(arc_index, edge)];
        let slower = measured
            .iter()
            .zip(tables.delay.values.iter().flatten())
            .filter(|(point, chosen)| point.delay > **chosen)
            .count();
        report.side_states.push((
            job.label.clone(),
            format!(
                "{}: slower than the probed state at {} of {} points",
                vector_text(&vector),
                slower,
                points.len()
            ),
        ));
        states.entry((arc_index, edge)).or_default().push(measured);
    }
    for ((arc_index, edge), mut measured) in states {
        let tables = delay.get_mut(&(arc_index, edge)).expect("chosen table");
        let chosen: Vec<measure::Measured> = tables
            .delay
            .values
            .iter()
            .flatten()
            .zip(tables.slew.values.iter().flatten())
            .map(|(&delay, &slew)| measure::Measured { delay, slew })
            .collect();
        measured.push(chosen);
        let worst = measure::worst_of_states(&measured)?;
        let (slews, loads) = (tables.delay.index_1.clone(), tables.delay.index_2.clone());
        *tables = measure::tables(&slews, &loads, &worst)?;
    }

    // Constraints and pulse widths
    eprintln!("sunode: {}: constraint and pulse-width searches", name);
    let constraints = constraint::measure(
        &cell.sequential,
        &cell.arcs,
        &subckt,
        pool,
        header,
        spec,
        corner,
    )?;
    let text = |table: &constraint::ConstraintTable| {
        table
            .values()
            .iter()
            .map(|ns| format!("{:.1}", ns * 1e3))
            .collect::<Vec<_>>()
            .join(" ")
    };
    for searched in &constraints {
        let found = &searched.worst;
        let label = format!(
            "{} {} to {} {}",
            found.timing_type.liberty(),
            found.related_pin,
            found.pin,
            found.edge.name()
        );
        report
            .constraints
            .push((label.clone(), "worst".into(), text(found)));
        if searched.side_states.len() > 1 {
            for (state, table) in &searched.side_states {
                report
                    .constraints
                    .push((label.clone(), state.clone(), text(table)));
            }
        }
    }
    let constraints: Vec<constraint::ConstraintTable> = constraints
        .into_iter()
        .map(|searched| searched.worst)
        .collect();

    // Pin capacitance, other inputs at the clock arc's start
    let slew = measure::middle(&spec.grid.slew)?;
    let quiet = cell
        .arcs
        .iter()
        .find(|arc| arc.timing_type.is_delay())
        .and_then(|arc| arc.tables.first())
        .map(|(_, vectors)| vectors[0].start.clone())
        .context("no vector")?;
    let mut capacitance = BTreeMap::new();
    let inputs: Vec<String> = cell
        .pins
        .iter()
        .filter(|pin| pin.role == PinRole::Input)
        .map(|pin| pin.name.clone())
        .collect();
    let jobs = inputs
        .iter()
        .map(|pin| {
            let mut others = quiet.clone();
            others.remove(pin);
            measure::pincap_job(
                &bench,
                header,
                &format!("{} {} capacitance", name, pin),
                pin,
                &others,
                slew,
            )
        })
        .collect::<Result<Vec<_>>>()?;
    for (pin, result) in inputs.iter().zip(pool.run(jobs)) {
        let found = measure::read_pincap(&result?, bench.vdd)
            .with_context(|| format!("{} capacitance", pin))?;
        report
            .capacitance
            .push((pin.clone(), found.rise, found.fall));
        capacitance.insert(pin.clone(), found);
    }

    let area = area::cell_area(&spec.layout(name)?)?;
    let max_load = *loads.last().context("empty load index")?;
    let measured = Measured {
        delay,
        constraints,
        capacitance,
        max_load,
    };
    let written = liberty_cell(&cell, area, &measured, header.default_max_transition)?;
    Ok((written, report))
}

pub fn run(spec: &Spec, spec_path: &Path) -> Result<Outcome> {
    let mut outcome = Outcome {
        liberty: Vec::new(),
        left_out: Vec::new(),
        reports: Vec::new(),
    };
    for corner in &spec.corner {
        let header = Header::read(&spec.liberty_header(corner)?)?;
        let root = spec.out.join("sim").join(&corner.name);
        let pool = Pool::new(&root, spec.pool.jobs, &spec.models()?, &corner.process)?;
        let mut cells = Vec::new();
        let mut reports = Vec::new();
        for name in &spec.cells {
            match cell_at_corner(spec, corner, &header, &pool, name, &mut outcome.left_out) {
                Ok((cell, report)) => {
                    cells.push(cell);
                    reports.push(report);
                }
                Err(error) => {
                    eprintln!(
                        "sunode: {} at {} is left out: {:#}",
                        name, corner.name, error
                    );
                    outcome.left_out.push(LeftOut {
                        cell: name.clone(),
                        what: format!("{} at {}", name, corner.name),
                        why: format!("{:#}", error),
                    });
                }
            }
        }
        if cells.is_empty() {
            bail!("no cell was characterised at {}", corner.name);
        }
        let library = writer::Library {
            name: format!("{}__{}", library_name(spec_path), corner.name),
            header: header.clone(),
            specification: spec_path.display().to_string(),
            cells,
        };
        let path = liberty_path(spec, spec_path, corner);
        std::fs::create_dir_all(path.parent().expect("lib folder"))?;
        writer::write_file(&library, &path)?;
        eprintln!("sunode: wrote {}", path.display());
        outcome.liberty.push(path);
        outcome.reports.push((corner.name.clone(), reports));
    }
    Ok(outcome)
}

// ---------------------------------------------------------------------------
// Run report
// ---------------------------------------------------------------------------

pub fn report_text(spec_path: &Path, outcome: &Outcome) -> String {
    let mut out = format!("# Characterisation of {}\n\n", spec_path.display());
    out.push_str(&format!(
        "This report is generated by `sunode characterise --spec {}`.\n",
        spec_path.display()
    ));
    for (corner, cells) in &outcome.reports {
        for cell in cells {
            out.push_str(&format!("\n## {} at {}\n\n", cell.name, corner));
            out.push_str("Every side state of every delay table was proved in ngspice at the middle slew and a load of 32 times the smallest.\n\n");
            let mut table = TextTable::new(&["proof", "side state", "proved"]);
            for (label, state, proved) in &cell.proofs {
                table.row(vec![
                    label.clone(),
                    state.clone(),
                    if *proved { "yes".into() } else { "no".into() },
                ]);
            }
            out.push_str(&table.markdown());
            out.push_str(&format!(
                "\nThe load index runs over {} points from {:.4} pF to {:.4} pF.\n",
                cell.loads.len(),
                cell.loads.first().unwrap_or(&0.0),
                cell.loads.last().unwrap_or(&0.0)
            ));
            if !cell.side_states.is_empty() {
                out.push_str("\nA delay table with several side states was first probed at the middle of its grid, and the slowest there set the grid. Every other side state was then simulated on that grid, and each point keeps the largest delay and the largest slew of all side states.\n\n");
                let mut table = TextTable::new(&["table", "side state"]);
                for (label, state) in &cell.side_states {
                    table.row(vec![label.clone(), state.clone()]);
                }
                out.push_str(&table.markdown());
            }
            out.push_str("\nEach delay and slew table was checked against direct runs at interval centres; the worst misses are below.\n\n");
            let mut table = TextTable::new(&[
                "table",
                "slews",
                "loads",
                "worst delay miss",
                "worst slew miss",
            ]);
            for (label, slews, loads, delay, slew) in &cell.refinement {
                table.row(vec![
                    label.clone(),
                    slews.to_string(),
                    loads.to_string(),
                    delay.clone(),
                    slew.clone(),
                ]);
            }
            out.push_str(&table.markdown());
            out.push_str("\nThe constraint tables, in ps, row by row, are below. A table that covers several side states was searched in each, and the worst at each point was written.\n\n");
            let mut table = TextTable::new(&["constraint", "side state", "values (ps)"]);
            for (label, state, values) in &cell.constraints {
                table.row(vec![label.clone(), state.clone(), values.clone()]);
            }
            out.push_str(&table.markdown());
            out.push_str(
                "\nPin capacitance is the charge drawn from the driving source over the swing.\n\n",
            );
            let mut table = TextTable::new(&["pin", "rise (fF)", "fall (fF)"]);
            for (pin, rise, fall) in &cell.capacitance {
                table.row(vec![
                    pin.clone(),
                    format!("{:.3}", rise * 1e3),
                    format!("{:.3}", fall * 1e3),
                ]);
            }
            out.push_str(&table.markdown());
        }
    }
    if !outcome.left_out.is_empty() {
        out.push_str("\n## Left out\n\nThe parts below are not in the written Liberty.\n\n");
        let mut table = TextTable::new(&["cell", "part", "reason"]);
        for entry in &outcome.left_out {
            table.row(vec![
                entry.cell.clone(),
                entry.what.clone(),
                entry.why.clone(),
            ]);
        }
        out.push_str(&table.markdown());
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn slowest_picks_the_largest_in_either_order() {
        assert_eq!(slowest_index(&[0.10, 0.12]), Some(1));
        assert_eq!(slowest_index(&[0.12, 0.10]), Some(0));
        assert_eq!(slowest_index(&[0.11, 0.11]), Some(0));
        assert_eq!(slowest_index(&[]), None);
        assert_eq!(slowest_index(&[0.1, f64::NAN]), None);
    }
}
