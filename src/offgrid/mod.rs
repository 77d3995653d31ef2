// ---------------------------------------------------------------------------
// mod.rs   off-grid accuracy gate of written timing tables
// ---------------------------------------------------------------------------

use std::fmt;
use std::path::{Path, PathBuf};

use anyhow::{anyhow, bail, Context, Result};

use crate::characterise;
use crate::deck::Bench;
use crate::liberty::header::Header;
use crate::liberty::reader::{self, Library};
use crate::liberty::table::Table;
use crate::logic::{self, Edge, Vector};
use crate::measure::{self, Measured, Point, Sweep, ALLOWED_FRACTION, ALLOWED_NS};
use crate::report::TextTable;
use crate::sim::{Job, Pool, Values};
use crate::spec::{Corner, Spec};
use written::{arc_text, find_arc, recognise};

pub mod constraint;
mod written;

// ---------------------------------------------------------------------------
// Table types
// ---------------------------------------------------------------------------

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum Kind {
    CellRise,
    CellFall,
    RiseTransition,
    FallTransition,
}

impl Kind {
    pub const ALL: [Kind; 4] = [
        Kind::CellRise,
        Kind::CellFall,
        Kind::RiseTransition,
        Kind::FallTransition,
    ];

    pub fn name(self) -> &'static str {
        match self {
            Kind::CellRise => "cell_rise",
            Kind::CellFall => "cell_fall",
            Kind::RiseTransition => "rise_transition",
            Kind::FallTransition => "fall_transition",
        }
    }

    /// Output edge of the table.
    pub fn edge(self) -> Edge {
        match self {
            Kind::CellRise | Kind::RiseTransition => Edge::Rise,
            Kind::CellFall | Kind::FallTransition => Edge::Fall,
        }
    }

    pub fn is_delay(self) -> bool {
        matches!(self, Kind::CellRise | Kind::CellFall)
    }

    pub fn table(self, timing: &reader::Timing) -> Option<&Table> {
        match self {
            Kind::CellRise => timing.cell_rise.as_ref(),
            Kind::CellFall => timing.cell_fall.as_ref(),
            Kind::RiseTransition => timing.rise_transition.as_ref(),
            Kind::FallTransition => timing.fall_transition.as_ref(),
        }
    }

    fn value(self, measured: &Measured) -> f64 {
        if self.is_delay() {
            measured.delay
        } else {
            measured.slew
        }
    }
}

// ---------------------------------------------------------------------------
// Points
// ---------------------------------------------------------------------------

/// Points of `table` that it does not hold, slew on index_1 and load on
/// index_2, as the characterisation checks them (measure::check_points).
pub fn points(table: &Table) -> Result<Vec<Point>> {
    measure::check_points(&table.index_1, &table.index_2)
}

// ---------------------------------------------------------------------------
// Comparison
// ---------------------------------------------------------------------------

/// The table's interpolated value against the direct run at one point, in ns.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Check {
    pub slew: f64,
    pub load: f64,
    pub table: f64,
    pub ngspice: f64,
}

impl Check {
    pub fn error(&self) -> f64 {
        (self.table - self.ngspice).abs()
    }

    /// 5% of the ngspice value or 2 ps, whichever is larger.
    pub fn bound(&self) -> f64 {
        (ALLOWED_FRACTION * self.ngspice.abs()).max(ALLOWED_NS)
    }

    pub fn passes(&self) -> bool {
        self.error() <= self.bound()
    }

    /// Error as a share of its bound, by which the worst is picked.
    pub fn share(&self) -> f64 {
        self.error() / self.bound()
    }

    pub fn percent(&self) -> f64 {
        100.0 * self.error() / self.ngspice.abs()
    }

    pub fn point(&self) -> String {
        format!("{:.4} ns, {:.5} pF", self.slew, self.load)
    }
}

impl fmt::Display for Check {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        write!(
            out,
            "{:.2} ps ({:.2}%) at slew {:.4} ns, load {:.5} pF",
            self.error() * 1e3,
            self.percent(),
            self.slew,
            self.load
        )
    }
}

/// The check with the largest share of its bound; the first of equal ones.
pub fn worst(checks: &[Check]) -> Option<Check> {
    let mut found: Option<Check> = None;
    for check in checks {
        if found.is_none_or(|best| check.share() > best.share()) {
            found = Some(*check);
        }
    }
    found
}

/// Compares `table` with the direct values at `points`, in order. A point
/// with no direct value, or one that is not a number, fails the table.
pub fn judge(table: &Table, points: &[Point], direct: &[Option<f64>]) -> Result<Vec<Check>> {
    if points.is_empty() {
        bail!("no point to check");
    }
    if points.len() != direct.len() {
        bail!("{} direct values for {} points", direct.len(), points.len());
    }
    let mut checks = Vec::with_capacity(points.len());
    for (point, value) in points.iter().zip(direct) {
        let ngspice = value.with_context(|| {
            format!(
                "no direct run at slew {} ns, load {} pF",
                point.slew, point.load
            )
        })?;
        if !ngspice.is_finite() {
            bail!(
                "the direct run at slew {} ns, load {} pF gave {}",
                point.slew,
                point.load,
                ngspice
            );
        }
        checks.push(Check {
            slew: point.slew,
            load: point.load,
            table: table.lookup(point.slew, point.load),
            ngspice,
        });
    }
    Ok(checks)
}

// ---------------------------------------------------------------------------
// Verdicts
// ---------------------------------------------------------------------------

#[derive(Clone, Debug)]
pub struct Verdict {
    pub checks: Vec<Check>,
    pub worst: Check,
}

impl Verdict {
    pub fn new(checks: Vec<Check>) -> Result<Verdict> {
        let worst = worst(&checks).context("no point was checked")?;
        Ok(Verdict { checks, worst })
    }

    pub fn passed(&self) -> bool {
        self.checks.iter().all(Check::passes)
    }
}

/// One table of the Liberty and what became of its check. A table whose
/// runs failed keeps the error text.
#[derive(Clone, Debug)]
pub struct TableCheck {
    pub cell: String,
    /// Related pin, pin, timing type and `when`.
    pub arc: String,
    pub kind: Kind,
    pub outcome: std::result::Result<Verdict, String>,
}

impl TableCheck {
    pub fn passed(&self) -> bool {
        self.outcome.as_ref().is_ok_and(Verdict::passed)
    }

    pub fn label(&self) -> String {
        format!("{} {}", self.cell, self.arc)
    }
}

pub struct Gate {
    pub liberty: PathBuf,
    pub corner: String,
    pub tables: Vec<TableCheck>,
    pub constraints: constraint::ConstraintGate,
}

impl Gate {
    /// Passes when there is a delay table, every delay table passed and
    /// the constraint gate passed.
    pub fn passed(&self) -> bool {
        !self.tables.is_empty()
            && self.tables.iter().all(TableCheck::passed)
            && self.constraints.passed()
    }

    pub fn failed_runs(&self) -> impl Iterator<Item = (&TableCheck, &String)> {
        self.tables
            .iter()
            .filter_map(|table| table.outcome.as_ref().err().map(|error| (table, error)))
    }

    /// The table of `kind` whose worst check has the largest share of its
    /// bound; the first of equal ones.
    pub fn worst_of(&self, kind: Kind) -> Option<(&TableCheck, Check)> {
        let mut found: Option<(&TableCheck, Check)> = None;
        for table in self.tables.iter().filter(|table| table.kind == kind) {
            let Ok(verdict) = &table.outcome else {
                continue;
            };
            if found.is_none_or(|(_, best)| verdict.worst.share() > best.share()) {
                found = Some((table, verdict.worst));
            }
        }
        found
    }

    /// Worst point of every table.
    pub fn table(&self) -> TextTable {
        let mut out = TextTable::new(&[
            "table",
            "type",
            "worst point",
            "table (ps)",
            "ngspice (ps)",
            "error (ps)",
            "error (%)",
            "bound (ps)",
            "pass",
        ]);
        for table in &self.tables {
            let mut row = vec![table.label(), table.kind.name().to_string()];
            match &table.outcome {
                Ok(verdict) => {
                    row.extend(check_cells(&verdict.worst));
                    row.push(yes_no(verdict.passed()));
                }
                Err(_) => {
                    row.push("run failed".into());
                    row.extend(std::iter::repeat_n(String::new(), 5));
                    row.push("no".into());
                }
            }
            out.row(row);
        }
        out
    }

    /// Worst error of each table type.
    pub fn summary(&self) -> TextTable {
        let mut out = TextTable::new(&[
            "type",
            "table",
            "worst point",
            "error (ps)",
            "error (%)",
            "bound (ps)",
            "pass",
        ]);
        for kind in Kind::ALL {
            let mut row = vec![kind.name().to_string()];
            match self.worst_of(kind) {
                Some((table, check)) => {
                    let cells = check_cells(&check);
                    row.push(table.label());
                    row.push(cells[0].clone());
                    row.extend(cells[3..].iter().cloned());
                    row.push(yes_no(check.passes()));
                }
                None => row.extend(["no table checked".to_string(), String::new()]),
            }
            out.row(row);
        }
        out
    }
}

fn yes_no(flag: bool) -> String {
    if flag { "yes" } else { "no" }.to_string()
}

fn check_cells(check: &Check) -> Vec<String> {
    vec![
        check.point(),
        format!("{:.2}", check.table * 1e3),
        format!("{:.2}", check.ngspice * 1e3),
        format!("{:.2}", check.error() * 1e3),
        format!("{:.2}", check.percent()),
        format!("{:.2}", check.bound() * 1e3),
    ]
}

/// Markdown record of the gates of one command.
pub fn markdown(command: &str, gates: &[Gate]) -> String {
    let mut out = String::from("# Off-grid check of the written Liberty\n\n");
    out.push_str(&format!("This report is generated by `{command}`.\n\n"));
    out.push_str(&format!(
        "Each delay and slew table is compared with direct ngspice runs on the full cell at points that it does not hold: the centre of every slew interval at the first and last load, the centre of every load interval at the first and last slew, and every cell centre. The table is interpolated as OpenSTA does, and a table passes when every error is at most {}% of the ngspice value or {} ps, whichever is larger. Where a table covers several side states, each was simulated at every point and the largest delay and the largest slew were kept, as the characterisation does.\n",
        ALLOWED_FRACTION * 100.0,
        ALLOWED_NS * 1e3
    ));
    out.push_str(&format!(
        "\nEach setup, hold, recovery and removal table is checked at the centre of every interval of each axis at every grid point of the other and at every cell centre, and each pulse-width table at the centre of each interval of its axis, with the characterisation's side states and criteria on the full cell. The table is interpolated as OpenSTA does, each axis taking the slew that its template variable names. A point is decided by three runs of each side state: the long end, which gives the reference delay, a run above the interpolated value, which must pass in every side state, and a run below it, which must fail in at least one. The runs lie {}% of the interpolated value divided by {}, or {} ps, whichever is larger, from it, so that a point that passes them is within {}% of the direct value or {} ps. A point that misses them, and each point that the specification names, is searched in full in every side state to a last bracket of at most the specification's resolution; the largest answer of the side states is its direct value, and the point passes when the table is within {}% of it or {} ps.\n",
        ALLOWED_FRACTION * 100.0,
        1.0 + ALLOWED_FRACTION,
        ALLOWED_NS * 1e3,
        ALLOWED_FRACTION * 100.0,
        ALLOWED_NS * 1e3,
        ALLOWED_FRACTION * 100.0,
        ALLOWED_NS * 1e3
    ));
    for gate in gates {
        out.push_str(&format!(
            "\n## {} at {}\n\nThe gate {} on {} delay and slew tables and {} constraint tables.\n\n### Delay and slew tables\n\n",
            gate.liberty.display(),
            gate.corner,
            if gate.passed() { "passes" } else { "fails" },
            gate.tables.len(),
            gate.constraints.tables.len()
        ));
        out.push_str("The worst error of each table type is listed below.\n\n");
        out.push_str(&gate.summary().markdown());
        out.push_str("\nThe worst point of every table is listed below.\n\n");
        out.push_str(&gate.table().markdown());
        let failed: Vec<_> = gate.failed_runs().collect();
        if !failed.is_empty() {
            out.push_str("\nThe tables below could not be checked.\n\n");
            let mut list = TextTable::new(&["table", "type", "reason"]);
            for (table, error) in failed {
                list.row(vec![
                    table.label(),
                    table.kind.name().to_string(),
                    error.replace('\n', " ").replace('|', "/"),
                ]);
            }
            out.push_str(&list.markdown());
        }
        out.push_str("\n### Constraint tables\n\n");
        out.push_str(&gate.constraints.markdown());
    }
    out
}

// ---------------------------------------------------------------------------
// Direct runs
// ---------------------------------------------------------------------------

/// Runs of the tables of one timing group and output edge.
struct Group {
    label: String,
    /// Table checks in `Gate::tables`, with their tables and own points.
    slots: Vec<(usize, Table, Vec<Point>)>,
    vectors: Vec<Vector>,
    points: Vec<Point>,
    first_job: usize,
    vdd: f64,
}

/// Checks every delay and slew table of `library` at `corner` with direct
/// runs on `pool`. Whatever cannot be run is kept as the table's error.
pub fn check(spec: &Spec, corner: &Corner, liberty: &Path, library: &Library, pool: &Pool) -> Gate {
    let mut plan = Plan {
        header: &library.header,
        tables: Vec::new(),
        groups: Vec::new(),
        jobs: Vec::new(),
    };
    for written in &library.cells {
        plan.cell(spec, corner, written);
    }

    let Plan {
        mut tables,
        groups,
        jobs,
        ..
    } = plan;
    let mut results: Vec<Option<Result<Values>>> = pool.run(jobs).into_iter().map(Some).collect();
    for group in groups {
        judge_group(&group, &mut results, &mut tables);
    }

    Gate {
        liberty: liberty.to_path_buf(),
        corner: corner.name.clone(),
        tables,
        constraints: constraint::ConstraintGate::default(),
    }
}

/// Table checks, run groups and jobs of a gate, in the order they are planned.
struct Plan<'a> {
    header: &'a Header,
    tables: Vec<TableCheck>,
    groups: Vec<Group>,
    jobs: Vec<Job>,
}

/// Tables of one timing group and output edge, with the slot of the first
/// in `Gate::tables`.
struct EdgeTables<'a> {
    cell: &'a str,
    pin: &'a str,
    timing: &'a reader::Timing,
    edge: Edge,
    kinds: Vec<Kind>,
    first_slot: usize,
    label: String,
}

impl Plan<'_> {
    /// Plans every delay timing group of one written cell.
    fn cell(&mut self, spec: &Spec, corner: &Corner, written: &reader::Cell) {
        let recognised = recognise(spec, &written.name);
        let bench = recognised
            .as_ref()
            .map_err(|error| anyhow!("{:#}", error))
            .and_then(|(subckt, _)| Bench::new(spec, corner, subckt));

        for pin in &written.pins {
            for timing in pin
                .timing
                .iter()
                .filter(|timing| timing.timing_type.is_delay())
            {
                let arc = arc_text(&pin.name, timing);
                for edge in [Edge::Rise, Edge::Fall] {
                    let kinds: Vec<Kind> = Kind::ALL
                        .into_iter()
                        .filter(|kind| kind.edge() == edge && kind.table(timing).is_some())
                        .collect();
                    if kinds.is_empty() {
                        continue;
                    }
                    let first_slot = self.tables.len();
                    for kind in &kinds {
                        self.tables.push(TableCheck {
                            cell: written.name.clone(),
                            arc: arc.clone(),
                            kind: *kind,
                            outcome: Err("not run".into()),
                        });
                    }
                    let target = EdgeTables {
                        cell: &written.name,
                        pin: &pin.name,
                        timing,
                        edge,
                        kinds,
                        first_slot,
                        label: format!("{} {} {} off-grid", written.name, arc, edge.name()),
                    };

                    let planned = (|| -> Result<Group> {
                        let (_, cell) = recognised
                            .as_ref()
                            .map_err(|error| anyhow!("{:#}", error))?;
                        let bench = bench.as_ref().map_err(|error| anyhow!("{:#}", error))?;
                        self.group(cell, bench, &target)
                    })();
                    match planned {
                        Ok(group) => self.groups.push(group),
                        Err(error) => {
                            for table in self.tables.iter_mut().skip(first_slot) {
                                table.outcome = Err(format!("{:#}", error));
                            }
                        }
                    }
                }
            }
        }
    }

    /// Own points of each table, and one run of every side state over
    /// their union.
    fn group(&mut self, cell: &logic::Cell, bench: &Bench, target: &EdgeTables) -> Result<Group> {
        let found = find_arc(cell, target.pin, target.timing)?;
        let vectors = found
            .tables
            .iter()
            .find(|(found, _)| *found == target.edge)
            .map(|(_, vectors)| vectors.clone())
            .filter(|vectors| !vectors.is_empty())
            .with_context(|| {
                format!(
                    "recognition gives the arc no {} side state",
                    target.edge.name()
                )
            })?;

        let mut slots = Vec::new();
        let mut union: Vec<Point> = Vec::new();
        for (offset, kind) in target.kinds.iter().enumerate() {
            let table = kind.table(target.timing).expect("table");
            let own = points(table).with_context(|| format!("{} table", kind.name()))?;
            for point in &own {
                if !union.contains(point) {
                    union.push(*point);
                }
            }
            slots.push((target.first_slot + offset, table.clone(), own));
        }

        let first_job = self.jobs.len();
        for (index, vector) in vectors.iter().enumerate() {
            self.jobs.push(measure::sweep_job(
                bench,
                self.header,
                &measure::check_label(&target.cell, found, target.edge, index),
                vector,
                &union,
                Sweep::Table,
            )?);
        }
        Ok(Group {
            label: target.label.clone(),
            slots,
            vectors,
            points: union,
            first_job,
            vdd: bench.vdd,
        })
    }
}

/// Judges every table of one group on the worst of its side states.
fn judge_group(group: &Group, results: &mut [Option<Result<Values>>], tables: &mut [TableCheck]) {
    let measured = (|| -> Result<Vec<Measured>> {
        let mut states = Vec::new();
        for (index, vector) in group.vectors.iter().enumerate() {
            let values = results
                .get_mut(group.first_job + index)
                .and_then(Option::take)
                .with_context(|| format!("{}: the pool returned no result", group.label))??;
            states.push(
                measure::read_sweep(&values, vector, &group.points, group.vdd, Sweep::Table)
                    .with_context(|| format!("{} side state {}", group.label, index))?,
            );
        }
        crate::measure::worst_of_states(&states)
    })();

    for (slot, table, own) in &group.slots {
        let table_check = &mut tables[*slot];
        let outcome = measured
            .as_ref()
            .map_err(|error| anyhow!("{:#}", error))
            .and_then(|measured| {
                let direct: Vec<Option<f64>> = own
                    .iter()
                    .map(|point| {
                        group
                            .points
                            .iter()
                            .position(|found| found == point)
                            .map(|index| table_check.kind.value(&measured[index]))
                    })
                    .collect();
                Verdict::new(judge(table, own, &direct)?)
            });
        table_check.outcome = outcome.map_err(|error| format!("{:#}", error));
    }
}

// ---------------------------------------------------------------------------
// Command
// ---------------------------------------------------------------------------

/// The corner of the spec whose name ends the library name (`..__CORNER`).
pub fn corner_of<'a>(spec: &'a Spec, library: &Library) -> Result<&'a Corner> {
    let corner = spec
        .corner
        .iter()
        .find(|corner| library.name.ends_with(&format!("__{}", corner.name)))
        .with_context(|| {
            format!(
                "library {} names none of the corners {}",
                library.name,
                spec.corner
                    .iter()
                    .map(|corner| corner.name.as_str())
                    .collect::<Vec<_>>()
                    .join(", ")
            )
        })?;
    let header = &library.header;
    if (header.nom_voltage - corner.vdd).abs() > 1e-9
        || (header.nom_temperature - corner.temp).abs() > 1e-9
    {
        bail!(
            "library {} is written for {} V and {} C, corner {} is {} V and {} C",
            library.name,
            header.nom_voltage,
            header.nom_temperature,
            corner.name,
            corner.vdd,
            corner.temp
        );
    }
    Ok(corner)
}

/// Gates `liberty`, or else the written Liberty of every corner of the spec.
/// Each corner's runs go to the characterisation's cache under
/// OUT/sim/CORNER/cache, so that a deck that the characterisation ran is
/// not run again; the workers' folders are under OUT/offgrid/sim/CORNER.
pub fn run(
    spec: &Spec,
    spec_path: &Path,
    liberty: Option<&Path>,
    depth: constraint::Depth,
) -> Result<Vec<Gate>> {
    let paths: Vec<PathBuf> = match liberty {
        Some(path) => vec![path.to_path_buf()],
        None => spec
            .corner
            .iter()
            .map(|corner| characterise::liberty_path(spec, spec_path, corner))
            .collect(),
    };
    let mut gates = Vec::new();
    for path in paths {
        let library = reader::read_file(&path)?;
        let corner = corner_of(spec, &library)
            .with_context(|| format!("Liberty file {}", path.display()))?;
        let root = spec.out.join("offgrid").join("sim").join(&corner.name);
        let mut pool = Pool::new(&root, spec.pool.jobs, &spec.models()?, &corner.process)?;
        // Decks that the characterisation ran already, such as the three
        // runs of the last round of its constraint grids, come from its cache
        let characterised = Pool::new(
            &spec.out.join("sim").join(&corner.name),
            1,
            &spec.models()?,
            &corner.process,
        )?;
        pool.share_cache(&characterised);
        let mut gate = check(spec, corner, &path, &library, &pool);
        gate.constraints = constraint::check(spec, corner, &library, &pool, depth);
        gates.push(gate);
    }
    Ok(gates)
}
