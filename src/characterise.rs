// ---------------------------------------------------------------------------
// characterise.rs   one specification from netlists to Liberty
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::atomic::Ordering;
use std::sync::Arc as Shared;

use anyhow::{bail, Context, Result};

use crate::deck::{Bench, Stimulus};
use crate::liberty::area;
use crate::liberty::header::Header;
use crate::liberty::writer::{self, Direction, PgPin, PgType, Timing};
use crate::logic::{self, Arc, Cell, CellKind, Edge, PinLevels, PinRole, Sequential, Vector};
use crate::measure::{self, constraint, cutcap, refine, Request, TableRequest};
use crate::netlist;
use crate::reduce::{geometry, Reducer};
use crate::report::{vector_text, TextTable};
use crate::sim::{Job, Pool, Values};
use crate::spec::{Corner, Spec};
use crate::twins::{self, Quantity, Twins};

/// What a cell lost on the way: an arc table whose proof failed, or a cell
/// that could not be characterised, with what was seen.
#[derive(Clone, Debug)]
pub struct LeftOut {
    pub cell: String,
    pub what: String,
    pub why: String,
}

// ---------------------------------------------------------------------------
// Report rows
// ---------------------------------------------------------------------------

/// Figures of one cell for the run report.
#[derive(Clone, Debug, Default)]
pub struct CellReport {
    pub name: String,
    pub proofs: Vec<ProofRow>,
    pub loads: Vec<f64>,
    pub side_states: Vec<SideStateRow>,
    pub refinement: Vec<RefinementRow>,
    pub constraints: Vec<ConstraintRow>,
    pub constraint_grids: Vec<ConstraintGridRow>,
    pub capacitance: Vec<CapacitanceRow>,
    /// Reduced decks by file name: transistors of the cell and kept.
    pub decks: Vec<(String, usize, usize)>,
    pub twins: Vec<twins::Row>,
    /// Each side state's constraint table, label and values in ns.
    pub constraint_tables: Vec<(String, Vec<f64>)>,
    /// ngspice core-seconds of the cell, twins not counted.
    pub core_seconds: f64,
}

#[derive(Clone, Debug, PartialEq)]
pub struct ProofRow {
    pub proof: String,
    pub side_state: String,
    pub proved: bool,
}

#[derive(Clone, Debug, PartialEq)]
pub struct SideStateRow {
    pub table: String,
    pub side_state: String,
}

/// Axis lengths of a finished table and its worst off-grid misses.
#[derive(Clone, Debug, PartialEq)]
pub struct RefinementRow {
    pub table: String,
    pub slews: usize,
    pub loads: usize,
    pub delay_worst: String,
    pub slew_worst: String,
}

/// Constraint values in ps, row by row, of one side state or the worst.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintRow {
    pub constraint: String,
    pub side_state: String,
    pub values: String,
    /// Widest last bracket of the searches, in ps.
    pub widest_bracket: f64,
    /// Transients of the searches.
    pub runs: usize,
}

/// Axes of one constraint table and what its grid refinement did.
#[derive(Clone, Debug, PartialEq)]
pub struct ConstraintGridRow {
    pub constraint: String,
    pub related: usize,
    /// 0 for a pulse width.
    pub constrained: usize,
    /// Slews gained beyond the specification's axis, in ns.
    pub gained: String,
    pub refinement: constraint::Refinement,
}

impl ConstraintGridRow {
    fn cells(&self) -> Vec<String> {
        let refinement = &self.refinement;
        vec![
            self.constraint.clone(),
            if self.constrained == 0 {
                self.related.to_string()
            } else {
                format!("{} by {}", self.related, self.constrained)
            },
            self.gained.clone(),
            refinement.checked.to_string(),
            refinement.missed.to_string(),
            refinement.searched.to_string(),
            refinement.outside.to_string(),
            refinement.gate_runs.to_string(),
        ]
    }
}

/// Input pin capacitance in pF.
#[derive(Clone, Debug, PartialEq)]
pub struct CapacitanceRow {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

impl ProofRow {
    fn cells(&self) -> Vec<String> {
        vec![
            self.proof.clone(),
            self.side_state.clone(),
            if self.proved {
                "yes".into()
            } else {
                "no".into()
            },
        ]
    }
}

impl SideStateRow {
    fn cells(&self) -> Vec<String> {
        vec![self.table.clone(), self.side_state.clone()]
    }
}

impl RefinementRow {
    fn cells(&self) -> Vec<String> {
        vec![
            self.table.clone(),
            self.slews.to_string(),
            self.loads.to_string(),
            self.delay_worst.clone(),
            self.slew_worst.clone(),
        ]
    }
}

impl ConstraintRow {
    fn cells(&self) -> Vec<String> {
        vec![
            self.constraint.clone(),
            self.side_state.clone(),
            self.values.clone(),
            format!("{:.2}", self.widest_bracket),
            self.runs.to_string(),
        ]
    }
}

impl CapacitanceRow {
    fn cells(&self) -> Vec<String> {
        vec![
            self.pin.clone(),
            format!("{:.3}", self.rise * 1e3),
            format!("{:.3}", self.fall * 1e3),
        ]
    }
}

/// Cell reports of one corner.
#[derive(Clone, Debug)]
pub struct CornerReport {
    pub corner: String,
    pub cells: Vec<CellReport>,
}

pub struct Outcome {
    pub liberty: Vec<PathBuf>,
    pub left_out: Vec<LeftOut>,
    pub reports: Vec<CornerReport>,
    /// Reduced values outside the bound of their full-deck twins.
    pub twin_failures: Vec<String>,
    /// ngspice processes started and decks answered from the cache, over
    /// every pool of the run.
    pub decks_run: usize,
    pub decks_cached: usize,
}

/// How a run reduces its decks and which twins it runs.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Options {
    /// Reduction depth; none runs every deck on the full cell.
    pub depth: Option<usize>,
    pub twins: Twins,
    /// Folder of the twin pool of each corner, in place of OUT/sim.
    pub twin_root: Option<PathBuf>,
    /// Write a constraint table that misses the gate with its axes full
    /// instead of leaving its arc out; only the constraint grid study,
    /// which measures such tables, sets it.
    pub keep_unmet: bool,
}

impl Options {
    pub fn of(spec: &Spec) -> Options {
        Options {
            depth: Some(spec.reduce.depth),
            twins: Twins::Fixed,
            twin_root: None,
            keep_unmet: false,
        }
    }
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
    let mut pins = Vec::new();
    for pin in cell
        .pins
        .iter()
        .filter(|pin| matches!(pin.role, PinRole::Input | PinRole::Output))
    {
        pins.push(liberty_pin(cell, pin, measured, max_transition)?);
    }
    Ok(sequential_group(cell, area, pins))
}

fn liberty_pin(
    cell: &Cell,
    pin: &logic::Pin,
    measured: &Measured,
    max_transition: f64,
) -> Result<writer::Pin> {
    let (power, ground) = rail_names(cell);
    let direction = if pin.role == PinRole::Input {
        Direction::Input
    } else {
        Direction::Output
    };
    let mut out = writer::Pin::new(&pin.name, direction);
    out.related_power_pin = power;
    out.related_ground_pin = ground;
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
        if let Some(timing) = arc_timing(arc_index, arc, measured)? {
            out.timing.push(timing);
        }
    }
    Ok(out)
}

/// Timing group of one arc, or none when no table of it was measured.
fn arc_timing(arc_index: usize, arc: &Arc, measured: &Measured) -> Result<Option<Timing>> {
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
    Ok((!empty).then_some(timing))
}

/// The written cell around its pins, with the group of its storage.
fn sequential_group(cell: &Cell, area: f64, pins: Vec<writer::Pin>) -> writer::Cell {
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
    written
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

/// What every stage of one cell at one corner works with.
struct CellAtCorner<'a> {
    spec: &'a Spec,
    corner: &'a Corner,
    header: &'a Header,
    pool: &'a Pool,
    name: &'a str,
    bench: Bench<'a>,
    /// Pool of the full-deck twins, when the decks are reduced.
    twin_pool: Option<&'a Pool>,
    twins: Twins,
    keep_unmet: bool,
}

/// The pools that one corner's cells run on.
struct Pools<'a> {
    main: &'a Pool,
    twins: Option<&'a Pool>,
}

fn cell_at_corner(
    spec: &Spec,
    corner: &Corner,
    header: &Header,
    pools: &Pools,
    options: &Options,
    name: &str,
    left_out: &mut Vec<LeftOut>,
) -> Result<(writer::Cell, CellReport)> {
    let subckt = netlist::read_file(&spec.cell_netlist(name)?, name)?;
    let (graph, levels, mut cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
            .with_context(|| format!("recognising {}", name))?;
    let spent = pools.main.core_seconds();
    let twins_spent = pools.twins.map_or(0.0, Pool::core_seconds);
    let mut bench = Bench::new(spec, corner, &subckt)?;
    if let Some(depth) = options.depth {
        let mut geometries: Vec<geometry::Geometry> =
            geometry::geometries(&subckt)?.into_values().collect();
        geometries.sort();
        geometries.dedup();
        let capacitance = cutcap::measure(pools.main, &bench, &geometries)?;
        let reducer = Reducer::new(&subckt, graph, levels, depth, capacitance)?;
        bench.reducer = Some(Shared::new(reducer));
        bench.decks = Some(spec.out.join("decks").join(&corner.name));
    }
    let stages = CellAtCorner {
        spec,
        corner,
        header,
        pool: pools.main,
        name,
        bench,
        twin_pool: pools.twins,
        twins: options.twins,
        keep_unmet: options.keep_unmet,
    };
    let mut report = CellReport {
        name: name.to_string(),
        ..Default::default()
    };

    stages.proof(&mut cell, &mut report, left_out)?;
    let loads = stages.load_index(&cell)?;
    report.loads = loads.clone();
    let delay = stages.delay_tables(&cell, &loads, &mut report, left_out)?;
    stages.table_twins(&cell, &delay, &loads, &mut report)?;
    let constraints = stages.constraints(&cell, &mut report, left_out)?;
    let capacitance = stages.pin_capacitance(&cell, &mut report)?;
    let written = stages.written_cell(&cell, &loads, delay, constraints, capacitance)?;
    report.core_seconds = pools.main.core_seconds() - spent;
    eprintln!(
        "sunode: {} at {}: {:.0} core-seconds of ngspice, {:.0} more for the full-deck twins",
        name,
        corner.name,
        report.core_seconds,
        pools.twins.map_or(0.0, Pool::core_seconds) - twins_spent
    );
    report.decks = stages
        .bench
        .reductions()
        .into_iter()
        .map(|(deck, (full, kept))| (deck, full, kept))
        .collect();
    Ok((written, report))
}

impl CellAtCorner<'_> {
    fn reduced(&self) -> bool {
        self.bench.reducer.is_some()
    }

    /// Runs the full-deck twin of every reduced job on the twin pool; one
    /// entry a job, none where the job has no twin.
    fn run_twins(&self, jobs: &[Job]) -> Vec<Option<Result<Values>>> {
        let Some(pool) = self.twin_pool else {
            return jobs.iter().map(|_| None).collect();
        };
        let twins: Vec<Job> = jobs.iter().filter_map(Job::twin).collect();
        let mut results = pool.run(twins).into_iter();
        jobs.iter()
            .map(|job| job.twin.as_ref().and_then(|_| results.next()))
            .collect()
    }

    // -----------------------------------------------------------------------
    // Proof
    // -----------------------------------------------------------------------

    fn proof(
        &self,
        cell: &mut Cell,
        report: &mut CellReport,
        left_out: &mut Vec<LeftOut>,
    ) -> Result<()> {
        eprintln!(
            "sunode: {} at {}: proving {} delay tables",
            self.name,
            self.corner.name,
            cell.arcs
                .iter()
                .filter(|arc| arc.timing_type.is_delay())
                .map(|arc| arc.tables.len())
                .sum::<usize>()
        );
        self.prove(cell, report, left_out)?;
        if !cell.arcs.iter().any(|arc| arc.timing_type.is_delay()) {
            bail!("{}: no delay arc was proved", self.name);
        }
        Ok(())
    }

    /// Proves every side state of every delay table. A table keeps the states
    /// that proved; a table left with none is left out with what was seen.
    fn prove(
        &self,
        cell: &mut Cell,
        report: &mut CellReport,
        left_out: &mut Vec<LeftOut>,
    ) -> Result<()> {
        let slew = measure::middle(&self.spec.grid.slew)?;
        let load = self.spec.grid.load_min * 32.0;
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
                        &self.bench,
                        self.header,
                        &label,
                        vector,
                        slew,
                        load,
                    )?);
                    places.push((arc_index, table_index, vector_index, label));
                }
            }
        }
        let twin_results = self.run_twins(&jobs);
        let results = self.pool.run(jobs);
        let mut failed: BTreeMap<(usize, usize), Vec<usize>> = BTreeMap::new();
        let mut proved = Vec::new();
        let mut twin_proved = BTreeMap::new();
        for ((arc_index, table_index, vector_index, label), (result, twin)) in places
            .into_iter()
            .zip(results.into_iter().zip(twin_results))
        {
            let vector = &cell.arcs[arc_index].tables[table_index].1[vector_index];
            let proof = measure::read_proof(&result?, vector, self.bench.vdd)
                .with_context(|| label.clone())?;
            proved.push((label.clone(), f64::from(u8::from(proof.proved))));
            if let Some(twin) = twin {
                let full = measure::read_proof(&twin?, vector, self.bench.vdd)
                    .with_context(|| format!("{} full", label))?;
                twin_proved.insert(label.clone(), f64::from(u8::from(full.proved)));
            }
            report.proofs.push(ProofRow {
                proof: label.clone(),
                side_state: vector_text(vector),
                proved: proof.proved,
            });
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
        if self.reduced() {
            report
                .twins
                .extend(twins::pair(Quantity::Proof, &proved, &twin_proved)?);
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

    // -----------------------------------------------------------------------
    // Load index
    // -----------------------------------------------------------------------

    /// Load index from the proved delay arcs.
    fn load_index(&self, cell: &Cell) -> Result<Vec<f64>> {
        let requests: Vec<Request> = cell
            .arcs
            .iter()
            .filter(|arc| arc.timing_type.is_delay())
            .flat_map(|arc| {
                arc.tables.iter().map(move |(edge, vectors)| Request {
                    label: arc_label(self.name, arc, *edge),
                    vector: vectors[0].clone(),
                })
            })
            .collect();
        eprintln!("sunode: {}: load pre-sweep", self.name);
        measure::load_index(
            self.pool,
            &self.bench,
            self.header,
            &self.spec.grid,
            &requests,
        )
    }

    // -----------------------------------------------------------------------
    // Delay and slew tables
    // -----------------------------------------------------------------------

    /// Delay and slew tables of every delay arc, each over all of its side
    /// states. An arc with a table that still misses its off-grid points
    /// with its axes full is left out whole.
    fn delay_tables(
        &self,
        cell: &Cell,
        loads: &[f64],
        report: &mut CellReport,
        left_out: &mut Vec<LeftOut>,
    ) -> Result<BTreeMap<(usize, Edge), measure::Tables>> {
        let mut places = Vec::new();
        let mut requests = Vec::new();
        for (arc_index, arc) in cell
            .arcs
            .iter()
            .enumerate()
            .filter(|(_, arc)| arc.timing_type.is_delay())
        {
            for (edge, vectors) in &arc.tables {
                places.push((arc_index, *edge));
                requests.push(TableRequest {
                    label: arc_label(self.name, arc, *edge),
                    vectors: vectors.clone(),
                    checks: (0..vectors.len())
                        .map(|state| measure::check_label(self.name, arc, *edge, state))
                        .collect(),
                });
            }
        }
        eprintln!(
            "sunode: {}: {} delay and slew tables",
            self.name,
            requests.len()
        );
        let refined = measure::refined_tables(
            self.pool,
            &self.bench,
            self.header,
            &self.spec.grid,
            &requests,
            &self.spec.grid.slew,
            loads,
        );

        let mut tables = BTreeMap::new();
        let mut dropped = Vec::new();
        for ((arc_index, edge), (request, result)) in
            places.into_iter().zip(requests.iter().zip(refined))
        {
            let found = result.with_context(|| request.label.clone())?;
            report.refinement.push(RefinementRow {
                table: request.label.clone(),
                slews: found.tables.delay.index_1.len(),
                loads: found.tables.delay.index_2.len(),
                delay_worst: found.delay_worst.to_string(),
                slew_worst: found.slew_worst.to_string(),
            });
            if found.states.len() > 1 {
                report.side_states.extend(side_state_rows(
                    &request.label,
                    &request.vectors,
                    &found,
                ));
            }
            if let (Some(why), false) = (&found.unmet, self.keep_unmet) {
                let arc = &cell.arcs[arc_index];
                left_out.push(LeftOut {
                    cell: cell.name.clone(),
                    what: format!(
                        "{} {} to {} (its {} delay and slew tables)",
                        arc.timing_type.liberty(),
                        arc.related_pin,
                        arc.pin,
                        edge.name()
                    ),
                    why: why.clone(),
                });
                eprintln!("sunode: {} is left out: {}", request.label, why);
                dropped.push(arc_index);
            }
            tables.insert((arc_index, edge), found.tables);
        }
        tables.retain(|(arc_index, _), _| !dropped.contains(arc_index));
        Ok(tables)
    }

    // -----------------------------------------------------------------------
    // Full-deck twins of the delay and slew tables
    // -----------------------------------------------------------------------

    /// Runs every side state of each table on the full cell at the twin
    /// point (every point with `Twins::Every`) and compares the worst of
    /// them, as the written table takes it, with the written value.
    fn table_twins(
        &self,
        cell: &Cell,
        delay: &BTreeMap<(usize, Edge), measure::Tables>,
        loads: &[f64],
        report: &mut CellReport,
    ) -> Result<()> {
        let Some(pool) = self.twin_pool else {
            return Ok(());
        };
        let full = self.bench.full();
        let (slew_index, load_index) = twins::TABLE_POINT;
        let fixed = measure::Point {
            slew: *self
                .spec
                .grid
                .slew
                .get(slew_index)
                .context("no twin slew")?,
            load: *loads.get(load_index).context("no twin load")?,
        };
        let mut jobs = Vec::new();
        let mut places = Vec::new();
        for ((arc_index, edge), tables) in delay {
            let arc = &cell.arcs[*arc_index];
            let vectors = &arc
                .tables
                .iter()
                .find(|(found, _)| found == edge)
                .context("table")?
                .1;
            let points = match self.twins {
                Twins::Fixed => vec![fixed],
                Twins::Every => measure::grid_points(&tables.delay.index_1, &tables.delay.index_2),
            };
            let label = arc_label(&cell.name, arc, *edge);
            for (index, vector) in vectors.iter().enumerate() {
                jobs.push(measure::sweep_job(
                    &full,
                    self.header,
                    &format!("{} side state {} full", label, index),
                    vector,
                    &points,
                    measure::Sweep::Table,
                )?);
            }
            places.push((label, vectors.clone(), points, tables));
        }

        let mut results = pool.run(jobs).into_iter();
        for (label, vectors, points, tables) in places {
            let mut states = Vec::new();
            for vector in &vectors {
                let values = results.next().context("too few twin results")??;
                states.push(
                    measure::read_sweep(
                        &values,
                        vector,
                        &points,
                        self.bench.vdd,
                        measure::Sweep::Table,
                    )
                    .with_context(|| format!("{} full", label))?,
                );
            }
            let worst = measure::worst_of_states(&states)?;
            for (point, twin) in points.iter().zip(worst) {
                let at = format!("{} at {:.4} ns, {:.5} pF", label, point.slew, point.load);
                let written = tables.value_at(point.slew, point.load).with_context(|| {
                    format!("{}: the twin point is not on the written grid", at)
                })?;
                for (quantity, reduced, full) in [
                    (Quantity::Delay, written.delay, twin.delay),
                    (Quantity::Slew, written.slew, twin.slew),
                ] {
                    report.twins.push(twins::Row {
                        label: at.clone(),
                        quantity,
                        reduced,
                        full,
                    });
                }
            }
        }
        Ok(())
    }

    // -----------------------------------------------------------------------
    // Constraints and pulse widths
    // -----------------------------------------------------------------------

    fn constraints(
        &self,
        cell: &Cell,
        report: &mut CellReport,
        left_out: &mut Vec<LeftOut>,
    ) -> Result<Vec<constraint::ConstraintTable>> {
        eprintln!("sunode: {}: constraint and pulse-width searches", self.name);
        let constraints = refine::measure(
            &cell.sequential,
            &cell.arcs,
            &self.bench,
            self.pool,
            self.header,
            self.spec,
        )?;
        for searched in &constraints {
            report.constraints.extend(constraint_rows(searched));
            report.constraint_grids.push(grid_row(searched));
            for side in &searched.side_states {
                let table = &side.table;
                report.constraint_tables.push((
                    constraint::side_label(
                        table.timing_type,
                        &table.related_pin,
                        &table.pin,
                        table.edge,
                        &side.state,
                    ),
                    table.values(),
                ));
            }
        }
        if let Some(pool) = self.twin_pool {
            let every_state = self.twins == Twins::Every;
            let reduced = constraint::twin_values(
                &constraints,
                &self.spec.grid.constraint_slew,
                every_state,
            )?;
            let full = constraint::point_values(
                &cell.sequential,
                &cell.arcs,
                &self.bench,
                pool,
                self.header,
                self.spec,
                every_state,
            )?;
            report.twins.extend(twins::pair(
                Quantity::Constraint,
                &reduced,
                &full.into_iter().collect(),
            )?);
        }
        // An arc with a table that misses the gate with its axes full is
        // left out whole
        let mut dropped = Vec::new();
        for searched in constraints.iter().filter(|_| !self.keep_unmet) {
            if let Some(why) = &searched.unmet {
                let found = &searched.worst;
                left_out.push(LeftOut {
                    cell: cell.name.clone(),
                    what: format!(
                        "{} {} to {} (its {} table)",
                        found.timing_type.liberty(),
                        found.related_pin,
                        found.pin,
                        found.edge.name()
                    ),
                    why: why.clone(),
                });
                eprintln!(
                    "sunode: {}: {} {} to {} is left out: {}",
                    cell.name,
                    found.timing_type.liberty(),
                    found.related_pin,
                    found.pin,
                    why
                );
                dropped.push((
                    found.pin.clone(),
                    found.related_pin.clone(),
                    found.timing_type,
                ));
            }
        }
        Ok(constraints
            .into_iter()
            .map(|searched| searched.worst)
            .filter(|found| {
                !dropped.contains(&(
                    found.pin.clone(),
                    found.related_pin.clone(),
                    found.timing_type,
                ))
            })
            .collect())
    }

    // -----------------------------------------------------------------------
    // Pin capacitance
    // -----------------------------------------------------------------------

    /// Capacitance of every input, the other inputs at the clock arc's start.
    fn pin_capacitance(
        &self,
        cell: &Cell,
        report: &mut CellReport,
    ) -> Result<BTreeMap<String, measure::PinCapacitance>> {
        let slew = measure::middle(&self.spec.grid.slew)?;
        let quiet = quiet_levels(cell)?;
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
                    &self.bench,
                    self.header,
                    &format!("{} {} capacitance", self.name, pin),
                    pin,
                    &others,
                    slew,
                )
            })
            .collect::<Result<Vec<_>>>()?;
        let twin_results = self.run_twins(&jobs);
        for ((pin, result), twin) in inputs.iter().zip(self.pool.run(jobs)).zip(twin_results) {
            let found = measure::read_pincap(&result?, self.bench.vdd)
                .with_context(|| format!("{} capacitance", pin))?;
            if let Some(twin) = twin {
                let full = measure::read_pincap(&twin?, self.bench.vdd)
                    .with_context(|| format!("{} capacitance full", pin))?;
                for (edge, reduced, full) in [
                    ("rise", found.rise, full.rise),
                    ("fall", found.fall, full.fall),
                ] {
                    report.twins.push(twins::Row {
                        label: format!("{} {} {}", self.name, pin, edge),
                        quantity: Quantity::Capacitance,
                        reduced,
                        full,
                    });
                }
            }
            report.capacitance.push(CapacitanceRow {
                pin: pin.clone(),
                rise: found.rise,
                fall: found.fall,
            });
            capacitance.insert(pin.clone(), found);
        }
        Ok(capacitance)
    }

    // -----------------------------------------------------------------------
    // Written cell
    // -----------------------------------------------------------------------

    fn written_cell(
        &self,
        cell: &Cell,
        loads: &[f64],
        delay: BTreeMap<(usize, Edge), measure::Tables>,
        constraints: Vec<constraint::ConstraintTable>,
        capacitance: BTreeMap<String, measure::PinCapacitance>,
    ) -> Result<writer::Cell> {
        let area = area::cell_area(&self.spec.layout(self.name)?)?;
        let max_load = *loads.last().context("empty load index")?;
        let measured = Measured {
            delay,
            constraints,
            capacitance,
            max_load,
        };
        liberty_cell(cell, area, &measured, self.header.default_max_transition)
    }
}

/// Input levels at the start of the first delay arc, at which the other
/// inputs are held while one pin's capacitance is measured.
fn quiet_levels(cell: &Cell) -> Result<PinLevels> {
    cell.arcs
        .iter()
        .find(|arc| arc.timing_type.is_delay())
        .and_then(|arc| arc.tables.first())
        .map(|(_, vectors)| vectors[0].start.clone())
        .context("no vector")
}

/// Every kind of deck that a characterisation runs on a cell, by label,
/// with its stimulus and the net it reads, for listing the reductions.
pub fn measurements(
    cell: &Cell,
    bench: &Bench,
    header: &Header,
    spec: &Spec,
) -> Result<Vec<(String, Stimulus, String)>> {
    let mut found = Vec::new();
    for arc in cell.arcs.iter().filter(|arc| arc.timing_type.is_delay()) {
        for (edge, vectors) in &arc.tables {
            for (index, vector) in vectors.iter().enumerate() {
                found.push((
                    format!("{} side state {}", arc_label(&cell.name, arc, *edge), index),
                    Stimulus::from_vector(vector, bench.vdd)?,
                    vector.output.clone(),
                ));
            }
        }
    }
    for search in constraint::search_decks(&cell.sequential, &cell.arcs, bench, header, spec)? {
        found.push((
            format!("{} ({})", search.title, vector_text(search.vector)),
            search.edges()?,
            search.vector.output.clone(),
        ));
    }
    let quiet = quiet_levels(cell)?;
    for pin in cell.pins.iter().filter(|pin| pin.role == PinRole::Input) {
        let mut others = quiet.clone();
        others.remove(&pin.name);
        found.push((
            format!("{} {} capacitance", cell.name, pin.name),
            measure::pincap_stimulus(&pin.name, &others, bench.vdd)?,
            pin.name.clone(),
        ));
    }
    Ok(found)
}

/// Report rows of a table over several side states: at how many grid
/// points each gives the largest delay and the largest slew.
fn side_state_rows(
    label: &str,
    vectors: &[Vector],
    refined: &measure::Refined,
) -> Vec<SideStateRow> {
    let worst = refined.tables.measured();
    vectors
        .iter()
        .zip(&refined.states)
        .enumerate()
        .map(|(index, (vector, tables))| {
            let own = tables.measured();
            let delay = own
                .iter()
                .zip(&worst)
                .filter(|(own, worst)| own.delay >= worst.delay)
                .count();
            let slew = own
                .iter()
                .zip(&worst)
                .filter(|(own, worst)| own.slew >= worst.slew)
                .count();
            SideStateRow {
                table: format!("{} side state {}", label, index),
                side_state: format!(
                    "{}: the largest delay at {} and the largest slew at {} of {} points",
                    vector_text(vector),
                    delay,
                    slew,
                    worst.len()
                ),
            }
        })
        .collect()
}

/// Report rows of one searched constraint: the worst table, then each side
/// state where there are several.
fn constraint_rows(searched: &constraint::Searched) -> Vec<ConstraintRow> {
    let found = &searched.worst;
    let label = found.name();
    let mut rows = vec![ConstraintRow {
        constraint: label.clone(),
        side_state: "worst".into(),
        values: constraint_values(found),
        widest_bracket: found.widest_bracket() * 1e3,
        runs: found.runs,
    }];
    if searched.side_states.len() > 1 {
        for side in &searched.side_states {
            rows.push(ConstraintRow {
                constraint: label.clone(),
                side_state: side.state.clone(),
                values: constraint_values(&side.table),
                widest_bracket: side.table.widest_bracket() * 1e3,
                runs: side.table.runs,
            });
        }
    }
    rows
}

fn grid_row(searched: &constraint::Searched) -> ConstraintGridRow {
    let found = &searched.worst;
    let refinement = &searched.refinement;
    let list = |slews: &[f64]| {
        slews
            .iter()
            .map(|slew| format!("{}", slew))
            .collect::<Vec<_>>()
            .join(", ")
    };
    let gained = match (
        refinement.related_gained.is_empty(),
        refinement.constrained_gained.is_empty(),
    ) {
        (true, true) => "none".to_string(),
        (false, true) => format!("{} {}", found.related_pin, list(&refinement.related_gained)),
        (true, false) => format!("{} {}", found.pin, list(&refinement.constrained_gained)),
        (false, false) => format!(
            "{} {}; {} {}",
            found.related_pin,
            list(&refinement.related_gained),
            found.pin,
            list(&refinement.constrained_gained)
        ),
    };
    ConstraintGridRow {
        constraint: found.name(),
        related: found.index_1.len(),
        constrained: found.index_2.len(),
        gained,
        refinement: refinement.clone(),
    }
}

fn constraint_values(table: &constraint::ConstraintTable) -> String {
    table
        .values()
        .iter()
        .map(|ns| format!("{:.1}", ns * 1e3))
        .collect::<Vec<_>>()
        .join(" ")
}

pub fn run(spec: &Spec, spec_path: &Path, options: &Options) -> Result<Outcome> {
    let mut outcome = Outcome {
        liberty: Vec::new(),
        left_out: Vec::new(),
        reports: Vec::new(),
        twin_failures: Vec::new(),
        decks_run: 0,
        decks_cached: 0,
    };
    for corner in &spec.corner {
        let header = Header::read(&spec.liberty_header(corner)?)?;
        let root = spec.out.join("sim").join(&corner.name);
        let models = spec.models()?;
        let pool = Pool::new(&root, spec.pool.jobs, &models, &corner.process)?;
        // A reduced deck that changes nothing is its own twin, and the
        // shared cache answers it without a second run
        let twin_pool = match (options.depth, &options.twin_root) {
            (None, _) => None,
            (Some(_), Some(folder)) => Some(Pool::new(
                &folder.join(&corner.name),
                spec.pool.jobs,
                &models,
                &corner.process,
            )?),
            (Some(_), None) => {
                let mut twins = Pool::new(
                    &spec.out.join("sim").join(format!("{}-full", corner.name)),
                    spec.pool.jobs,
                    &models,
                    &corner.process,
                )?;
                twins.share_cache(&pool);
                Some(twins)
            }
        };
        let pools = Pools {
            main: &pool,
            twins: twin_pool.as_ref(),
        };
        let mut cells = Vec::new();
        let mut reports = Vec::new();
        for name in &spec.cells {
            let done = cell_at_corner(
                spec,
                corner,
                &header,
                &pools,
                options,
                name,
                &mut outcome.left_out,
            );
            match done {
                Ok((cell, report)) => {
                    if let Err(error) = twins::gate(&report.twins) {
                        eprintln!("sunode: {} at {}: {:#}", name, corner.name, error);
                        outcome
                            .twin_failures
                            .push(format!("{} at {}: {:#}", name, corner.name, error));
                    }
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
        for pool in std::iter::once(&pool).chain(twin_pool.as_ref()) {
            outcome.decks_run += pool.stats.runs.load(Ordering::Relaxed);
            outcome.decks_cached += pool.stats.hits.load(Ordering::Relaxed);
        }
        outcome.liberty.push(path);
        outcome.reports.push(CornerReport {
            corner: corner.name.clone(),
            cells: reports,
        });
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
    for report in &outcome.reports {
        for cell in &report.cells {
            out.push_str(&cell_section(&report.corner, cell));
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

fn cell_section(corner: &str, cell: &CellReport) -> String {
    let mut out = format!("\n## {} at {}\n\n", cell.name, corner);
    out.push_str("Every side state of every delay table was proved in ngspice at the middle slew and a load of 32 times the smallest.\n\n");
    let mut table = TextTable::new(&["proof", "side state", "proved"]);
    for row in &cell.proofs {
        table.row(row.cells());
    }
    out.push_str(&table.markdown());
    out.push_str(&format!(
        "\nThe load index runs over {} points from {:.4} pF to {:.4} pF.\n",
        cell.loads.len(),
        cell.loads.first().unwrap_or(&0.0),
        cell.loads.last().unwrap_or(&0.0)
    ));
    if !cell.side_states.is_empty() {
        out.push_str("\nA delay table with several side states was simulated in each of them, and each point keeps the largest delay and the largest slew of all side states. The grid points at which each side state gives the largest values are counted below.\n\n");
        let mut table = TextTable::new(&["table", "side state"]);
        for row in &cell.side_states {
            table.row(row.cells());
        }
        out.push_str(&table.markdown());
    }
    out.push_str("\nEach delay and slew table was checked as the off-grid gate checks it, against direct runs of every side state on the full cell at every cell centre and at the centre of every interval on the table's first and last slew and load. Where a point missed by more than 5% or 2 ps, each of its coordinates that is no grid point joined its axis, up to grid.load_points_max points, and the table was run and checked again. A table whose misses could gain no point leaves its arc out (see the left-out parts). The axes and the worst misses of the last check are below.\n\n");
    let mut table = TextTable::new(&[
        "table",
        "slews",
        "loads",
        "worst delay miss",
        "worst slew miss",
    ]);
    for row in &cell.refinement {
        table.row(row.cells());
    }
    out.push_str(&table.markdown());
    out.push_str("\nThe constraint tables, in ps, row by row, are below, with the widest last bracket of their searches and the transients that the searches ran. A table that covers several side states was searched in each, and the worst at each point was written; its row counts the runs of all of them.\n\n");
    let mut table = TextTable::new(&[
        "constraint",
        "side state",
        "values (ps)",
        "widest last bracket (ps)",
        "runs",
    ]);
    for row in &cell.constraints {
        table.row(row.cells());
    }
    out.push_str(&table.markdown());
    out.push_str("\nEach constraint table started from the specification's axis on each slew and was checked as the off-grid gate checks it: every gate point by three runs of each side state on the full cell. Where a point missed them, each axis on which it lies between grid points gained that interval's centre, and the table was searched and checked again. A table whose misses could gain no slew, its axes at constraint.points_max, stopped, and up to four of its misses were searched in full; unless every miss was searched and lay within the bound, its arc is left out (see the left-out parts). The axes, the slews gained in ns, the gate points checked and missed over every round, the misses searched in full and found outside the bound, and the transients of those runs are below.\n\n");
    let mut table = TextTable::new(&[
        "constraint",
        "points",
        "gained slews (ns)",
        "checked",
        "missed",
        "searched",
        "outside",
        "gate runs",
    ]);
    for row in &cell.constraint_grids {
        table.row(row.cells());
    }
    out.push_str(&table.markdown());
    out.push_str(
        "\nPin capacitance is the charge drawn from the driving source over the swing.\n\n",
    );
    let mut table = TextTable::new(&["pin", "rise (fF)", "fall (fF)"]);
    for row in &cell.capacitance {
        table.row(row.cells());
    }
    out.push_str(&table.markdown());
    if !cell.decks.is_empty() {
        out.push_str(&reduction_section(cell));
    }
    out
}

/// Transistor counts of the reduced decks and their full-deck twins.
fn reduction_section(cell: &CellReport) -> String {
    let mut out = String::from("\nEach deck was reduced to the part of the cell that it measures. The decks below are named as written under OUT/decks/, each beside its full twin (`.full.sp`).\n\n");
    let mut table = TextTable::new(&["deck", "transistors", "kept"]);
    for (deck, full, kept) in &cell.decks {
        table.row(vec![deck.clone(), full.to_string(), kept.to_string()]);
    }
    out.push_str(&table.markdown());
    out.push_str(&format!(
        "\nThe values below were run again on the full cell. Proofs, delays and slews must agree within {}% or {} ps, whichever is larger; constraints and pin capacitances are reported.\n\n",
        twins::SHARE * 100.0,
        twins::FLOOR * 1e3
    ));
    let mut table = TextTable::new(&[
        "value",
        "quantity",
        "reduced",
        "full",
        "difference",
        "verdict",
    ]);
    for row in &cell.twins {
        let (reduced, full, difference) = match row.quantity {
            Quantity::Proof => (
                twin_proof(row.reduced),
                twin_proof(row.full),
                "-".to_string(),
            ),
            Quantity::Capacitance => (
                format!("{:.3} fF", row.reduced * 1e3),
                format!("{:.3} fF", row.full * 1e3),
                format!("{:+.2}%", 100.0 * row.share()),
            ),
            _ => (
                format!("{:.2} ps", row.reduced * 1e3),
                format!("{:.2} ps", row.full * 1e3),
                format!(
                    "{:+.2} ps ({:+.2}%)",
                    (row.reduced - row.full) * 1e3,
                    100.0 * row.share()
                ),
            ),
        };
        let verdict = match (row.quantity.gated(), row.passes()) {
            (false, _) => "reported",
            (true, true) => "pass",
            (true, false) => "FAIL",
        };
        table.row(vec![
            row.label.clone(),
            row.quantity.name().to_string(),
            reduced,
            full,
            difference,
            verdict.to_string(),
        ]);
    }
    out.push_str(&table.markdown());
    out
}

fn twin_proof(value: f64) -> String {
    if value == 1.0 { "proved" } else { "not proved" }.to_string()
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::liberty::table::Table;

    #[test]
    fn side_states_are_counted_where_they_are_largest() {
        let table = |values: [f64; 2]| measure::Tables {
            delay: Table::new(vec![0.1], vec![0.01, 0.02], vec![values.to_vec()]).unwrap(),
            slew: Table::new(vec![0.1], vec![0.01, 0.02], vec![vec![0.05, 0.07]]).unwrap(),
        };
        let miss = measure::Miss {
            slew: 0.1,
            load: 0.015,
            simulated: 0.3,
            interpolated: 0.3,
        };
        let vector = Vector {
            preamble: Vec::new(),
            start: [("A".to_string(), false)].into_iter().collect(),
            related: "A".into(),
            related_edge: Edge::Rise,
            constrained: None,
            output: "Y".into(),
            output_edge: Some(Edge::Rise),
            output_before: false,
        };
        // The slower state holds both points, in either order; equal ones both count
        let (fast, slow) = (table([0.30, 0.41]), table([0.32, 0.42]));
        for (states, counts) in [
            (vec![fast.clone(), slow.clone()], ["0", "2"]),
            (vec![slow.clone(), fast.clone()], ["2", "0"]),
            (vec![fast.clone(), fast], ["2", "2"]),
        ] {
            let worst = measure::worst_of_states(
                &states
                    .iter()
                    .map(measure::Tables::measured)
                    .collect::<Vec<_>>(),
            )
            .unwrap();
            let refined = measure::Refined {
                tables: measure::tables(&[0.1], &[0.01, 0.02], &worst).unwrap(),
                states,
                delay_worst: miss,
                slew_worst: miss,
                rounds: 1,
                unmet: None,
            };
            let rows = side_state_rows("A to Y rise", &[vector.clone(), vector.clone()], &refined);
            assert_eq!(rows.len(), 2);
            for (row, count) in rows.iter().zip(counts) {
                assert!(
                    row.side_state.contains(&format!(
                        "the largest delay at {} and the largest slew at 2 of 2",
                        count
                    )),
                    "{}",
                    row.side_state
                );
            }
        }
    }

    #[test]
    fn report_rows_format_their_cells() {
        let proof = ProofRow {
            proof: "CLK to Q rise proof 0".into(),
            side_state: "CLK=0 D=1".into(),
            proved: false,
        };
        assert_eq!(proof.cells(), ["CLK to Q rise proof 0", "CLK=0 D=1", "no"]);
        let refinement = RefinementRow {
            table: "CLK to Q rise".into(),
            slews: 7,
            loads: 9,
            delay_worst: "1.00 ps".into(),
            slew_worst: "0.50 ps".into(),
        };
        assert_eq!(
            refinement.cells(),
            ["CLK to Q rise", "7", "9", "1.00 ps", "0.50 ps"]
        );
        let capacitance = CapacitanceRow {
            pin: "CLK".into(),
            rise: 0.0026594,
            fall: 0.002615,
        };
        assert_eq!(capacitance.cells(), ["CLK", "2.659", "2.615"]);
    }
}
