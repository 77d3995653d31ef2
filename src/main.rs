// ---------------------------------------------------------------------------
// main.rs   sunode command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use sunode::characterise;
use sunode::compare;
use sunode::extract;
use sunode::logic;
use sunode::netlist;
use sunode::offgrid;
use sunode::qcrit;
use sunode::report;
use sunode::sim::Pool;
use sunode::spec::Spec;

#[derive(Parser)]
#[command(
    name = "sunode",
    version,
    about = "Characterises sequential cells from their transistor netlists"
)]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Print a cell's DCCCs, levels, broken edges, loops, pins and arcs. Runs no simulation.
    Arcs {
        /// Run specification (kit paths and supply names)
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// Also print what each kind of deck keeps, ties and cuts, at the
        /// specification's first corner
        #[arg(long)]
        reduce: bool,
        /// Reduction depth, in place of the specification's reduce.depth
        #[arg(long, requires = "reduce")]
        depth: Option<usize>,
        /// Cell names; every cell of the specification when none is given
        cells: Vec<String>,
    },
    /// Characterise every cell of a specification at every corner and write Liberty.
    Characterise {
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// ngspice processes at once, in place of the specification's pool.jobs
        #[arg(long)]
        jobs: Option<usize>,
        /// Where to write the run report, in place of OUT/report.md
        #[arg(long)]
        report: Option<PathBuf>,
        /// Reduction depth, in place of the specification's reduce.depth
        #[arg(long, conflicts_with = "full")]
        depth: Option<usize>,
        /// Run every deck on the full cell, with no reduction and no twins
        #[arg(long)]
        full: bool,
        /// Run the full-deck twin of every delay and slew table point, not
        /// only of the fixed point of each table
        #[arg(long, conflicts_with = "full")]
        every_twin: bool,
    },
    /// Characterise the specification's cells with no reduction and at each
    /// depth, run every table twin and write the depth study.
    Study {
        #[arg(long, default_value = "specs/hd_seq.toml")]
        spec: PathBuf,
        /// Depths to study
        #[arg(long, value_delimiter = ',', default_value = "0,1,2")]
        depths: Vec<usize>,
        /// ngspice processes at once, in place of the specification's pool.jobs
        #[arg(long)]
        jobs: Option<usize>,
        /// Study report; its histograms go to a folder of the same name
        #[arg(long, default_value = "reports/reduction.md")]
        write: PathBuf,
        /// Write the report again from the figures that a study run kept
        /// (OUT/reduction/study.toml), with no simulation
        #[arg(long)]
        render: Option<PathBuf>,
    },
    /// Characterise a specification with the 3-point constraint axis and
    /// with its own, search every constraint gate point in full and write
    /// the worst error and the runs of each table on each.
    GridStudy {
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// The axis to compare with the specification's, in ns
        #[arg(long, value_delimiter = ',', default_value = "0.01,0.5,1.5")]
        old: Vec<f64>,
        /// ngspice processes at once, in place of the specification's pool.jobs
        #[arg(long)]
        jobs: Option<usize>,
        #[arg(long, default_value = "reports/constraint_grid.md")]
        write: PathBuf,
    },
    /// Compare a cell's arc set with the kit's shipped Liberty on arc metadata only.
    Compare {
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// Corner whose kit Liberty is read
        #[arg(long, default_value = "tt_025C_1v80")]
        corner: String,
        /// Read the arcs from this written Liberty instead of recognising them
        #[arg(long)]
        liberty: Option<PathBuf>,
        /// Write the findings report, keeping the reasons of the one already there
        #[arg(long, conflicts_with = "check")]
        write: Option<PathBuf>,
        /// Repeat the comparison of a findings report and fail on any unlisted,
        /// stale or unexplained finding
        #[arg(long, conflicts_with_all = ["spec", "corner", "liberty", "cells"])]
        check: Option<PathBuf>,
        /// Cell names; every cell of the specification when none is given
        cells: Vec<String>,
    },
    /// Check every delay, slew and constraint table of a written Liberty
    /// against direct ngspice runs at points off its grid.
    Offgrid {
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// Written Liberty to check, in place of every corner's under OUT/lib
        #[arg(long)]
        liberty: Option<PathBuf>,
        /// ngspice processes at once, in place of the specification's pool.jobs
        #[arg(long)]
        jobs: Option<usize>,
        /// Search every constraint gate point in full rather than decide it
        /// by three runs, as the constraint grid study does
        #[arg(long)]
        search_every_point: bool,
        /// Write the report here rather than to OUT/offgrid.md
        #[arg(long)]
        report: Option<PathBuf>,
    },
    /// Extract cells from the kit's layout with Magic, capacitance only, into OUT/extract/.
    Extract {
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// Cell names; every cell of the specification when none is given
        cells: Vec<String>,
    },
    /// Measure the critical charge of every storage net, then write the
    /// reports or check a fresh run against the committed ones.
    Qcrit {
        #[arg(long, default_value = "specs/hd_sample.toml")]
        spec: PathBuf,
        /// Cell names; every cell of the specification when none is given
        cells: Vec<String>,
        /// ngspice processes at once, in place of the specification's pool.jobs
        #[arg(long)]
        jobs: Option<usize>,
        /// Write one report a cell, CELL.md, into this folder
        #[arg(long, conflicts_with = "check")]
        write: Option<PathBuf>,
        /// Compare every charge with the reports in this folder
        #[arg(long)]
        check: Option<PathBuf>,
        /// Run every search on the whole cell too, not only the first of
        /// each storage net; --write always does
        #[arg(long)]
        every_twin: bool,
    },
}

fn characterise(
    spec_path: &PathBuf,
    jobs: Option<usize>,
    report: Option<&PathBuf>,
    options: impl Fn(&Spec) -> characterise::Options,
) -> Result<()> {
    let mut spec = Spec::read(spec_path)?;
    if let Some(jobs) = jobs {
        anyhow::ensure!(jobs > 0, "--jobs must be positive");
        spec.pool.jobs = jobs;
    }
    let started = std::time::Instant::now();
    let options = options(&spec);
    let outcome = characterise::run(&spec, spec_path, &options)?;
    let text = characterise::report_text(spec_path, &outcome);
    let report = report
        .cloned()
        .unwrap_or_else(|| spec.out.join("report.md"));
    if let Some(parent) = report.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(&report, text).with_context(|| format!("writing {}", report.display()))?;
    eprintln!("sunode: wrote {}", report.display());
    for entry in &outcome.left_out {
        if entry.what.starts_with(&entry.cell) {
            eprintln!(
                "sunode: left out of the Liberty: {}: {}",
                entry.what, entry.why
            );
        } else {
            eprintln!(
                "sunode: left out of the Liberty: {} {}: {}",
                entry.cell, entry.what, entry.why
            );
        }
    }
    eprintln!(
        "sunode: characterised in {:.0} s, {} decks run, {} from cache",
        started.elapsed().as_secs_f64(),
        outcome.decks_run,
        outcome.decks_cached
    );
    anyhow::ensure!(
        outcome.twin_failures.is_empty(),
        "reduced decks miss their full-deck twins:\n{}",
        outcome.twin_failures.join("\n")
    );
    Ok(())
}

fn compare(scope: &compare::Scope) -> Result<()> {
    let comparison = compare::run(scope)?;
    let mut differ = 0;
    let mut failed = Vec::new();
    for cell in &comparison.cells {
        match &cell.outcome {
            compare::Outcome::Compared(findings) => {
                differ += findings.len();
                println!("{}", compare::findings_table(&cell.cell, findings));
            }
            compare::Outcome::Unrecognised(error) => {
                println!("Recognition of {} fails: {}\n", cell.cell, error);
                failed.push(cell.cell.clone());
            }
        }
    }
    eprintln!(
        "sunode: {} cells compared with {}, {} differences",
        comparison.cells.len(),
        comparison.shipped.display(),
        differ
    );
    anyhow::ensure!(
        failed.is_empty(),
        "recognition fails for {}",
        failed.join(", ")
    );
    Ok(())
}

fn write_findings(scope: &compare::Scope, path: &PathBuf) -> Result<()> {
    // Read the old reasons first, so that a garbled report stops the rewrite.
    let old = match std::fs::read_to_string(path) {
        Ok(text) => Some(
            compare::parse_report(&text)
                .with_context(|| format!("keeping the reasons of {}", path.display()))?,
        ),
        Err(error) if error.kind() == std::io::ErrorKind::NotFound => None,
        Err(error) => return Err(error).with_context(|| format!("reading {}", path.display())),
    };
    let comparison = compare::run(scope)?;
    let text = compare::report_text(scope, path, &comparison, old.as_ref())?;
    if let Some(parent) = path.parent() {
        std::fs::create_dir_all(parent)?;
    }
    std::fs::write(path, &text).with_context(|| format!("writing {}", path.display()))?;

    let report = compare::parse_report(&text)?;
    let listed: Vec<&compare::Listed> = report.cells.iter().flat_map(|cell| &cell.listed).collect();
    let unexplained = listed
        .iter()
        .filter(|row| row.reason == compare::NOT_EXPLAINED)
        .count();
    eprintln!(
        "sunode: wrote {}, {} cells, {} findings, {} {}",
        path.display(),
        report.cells.len(),
        listed.len(),
        unexplained,
        compare::NOT_EXPLAINED
    );
    Ok(())
}

fn check_findings(path: &PathBuf) -> Result<()> {
    let report = compare::read_report(path)?;
    let comparison = compare::run(&report.scope)?;
    let check = compare::check(&report, &comparison.cells);
    for line in check.lines.iter().chain(&check.problems) {
        println!("{line}");
    }
    anyhow::ensure!(
        check.passed(),
        "{} findings of {} fail the check",
        check.problems.len(),
        path.display()
    );
    Ok(())
}

fn offgrid(
    spec_path: &PathBuf,
    liberty: Option<&PathBuf>,
    jobs: Option<usize>,
    depth: offgrid::constraint::Depth,
    report: Option<&PathBuf>,
) -> Result<()> {
    let mut spec = Spec::read(spec_path)?;
    if let Some(jobs) = jobs {
        anyhow::ensure!(jobs > 0, "--jobs must be positive");
        spec.pool.jobs = jobs;
    }
    let started = std::time::Instant::now();
    let gates = offgrid::run(&spec, spec_path, liberty.map(PathBuf::as_path), depth)?;

    let mut command = format!("sunode offgrid --spec {}", spec_path.display());
    if let Some(path) = liberty {
        command.push_str(&format!(" --liberty {}", path.display()));
    }
    if depth == offgrid::constraint::Depth::SearchEvery {
        command.push_str(" --search-every-point");
    }
    if let Some(path) = report {
        command.push_str(&format!(" --report {}", path.display()));
    }
    for gate in &gates {
        println!("{} at {}\n", gate.liberty.display(), gate.corner);
        print!("{}", gate.table().render());
        println!();
        print!("{}", gate.summary().render());
        println!();
        for (table, error) in gate.failed_runs() {
            println!("{} {}: {}", table.label(), table.kind.name(), error);
        }
        print!("{}", gate.constraints.table().render());
        println!();
        print!("{}", gate.constraints.named().render());
        println!();
        for (table, error) in gate.constraints.failed_runs() {
            println!("{}: {}", table.label(), error);
        }
        for name in &gate.constraints.unmatched {
            println!("named point of no table: {}", name);
        }
    }
    let report = report
        .cloned()
        .unwrap_or_else(|| spec.out.join("offgrid.md"));
    if let Some(folder) = report
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(&report, offgrid::markdown(&command, &gates))
        .with_context(|| format!("writing {}", report.display()))?;
    eprintln!(
        "sunode: wrote {}, checked in {:.0} s",
        report.display(),
        started.elapsed().as_secs_f64()
    );

    let tables: Vec<&offgrid::TableCheck> = gates.iter().flat_map(|gate| &gate.tables).collect();
    let missed = tables
        .iter()
        .filter(|table| matches!(&table.outcome, Ok(verdict) if !verdict.passed()))
        .count();
    let failed = tables.iter().filter(|table| table.outcome.is_err()).count();
    let checks: Vec<&offgrid::constraint::TableGate> = gates
        .iter()
        .flat_map(|gate| &gate.constraints.tables)
        .collect();
    let checks_missed = checks
        .iter()
        .filter(|table| table.outcome.is_ok() && !table.passed())
        .count();
    let checks_failed = checks.iter().filter(|table| table.outcome.is_err()).count();
    let unmatched: usize = gates
        .iter()
        .map(|gate| gate.constraints.unmatched.len())
        .sum();
    anyhow::ensure!(
        gates.iter().all(offgrid::Gate::passed),
        "off-grid check fails: {} of {} delay and slew tables miss the bound and {} could not be run; {} of {} constraint tables miss it and {} could not be run; {} named points name no table",
        missed,
        tables.len(),
        failed,
        checks_missed,
        checks.len(),
        checks_failed,
        unmatched
    );
    Ok(())
}

fn qcrit(
    spec_path: &PathBuf,
    cells: &[String],
    jobs: Option<usize>,
    every_twin: bool,
    write: Option<&PathBuf>,
    check: Option<&PathBuf>,
) -> Result<()> {
    let mut spec = Spec::read(spec_path)?;
    if let Some(jobs) = jobs {
        anyhow::ensure!(jobs > 0, "--jobs must be positive");
        spec.pool.jobs = jobs;
    }
    let named = cells;
    let cells = if cells.is_empty() {
        spec.cells.clone()
    } else {
        cells.to_vec()
    };
    // A written report gives every case's error against the whole cell
    let twins = if every_twin || write.is_some() {
        sunode::twins::Twins::Every
    } else {
        sunode::twins::Twins::Fixed
    };
    let corner = qcrit::corner(&spec)?;
    let started = std::time::Instant::now();
    let root = spec.out.join("qcrit").join("sim").join(&corner.name);
    let pool = Pool::new(&root, spec.pool.jobs, &spec.models()?, &corner.process)?;
    println!(
        "critical charge at {} ({} V), reduced at depth {}: {}",
        corner.name,
        corner.vdd,
        spec.reduce.depth,
        qcrit::constants_line(&spec.qcrit)
    );
    let results = qcrit::measure(&spec, corner, &cells, &pool, twins);
    let seconds = started.elapsed().as_secs_f64();

    // Per cell: summary, twins and misses, then the report written or compared
    let mut failed = Vec::new();
    for (cell, result) in &results {
        println!();
        let charges = match result {
            Ok(charges) => charges,
            Err(error) => {
                println!("{}: failed\n{:#}", cell, error);
                failed.push(cell.clone());
                continue;
            }
        };
        let driven = charges
            .rows
            .iter()
            .filter(|row| row.verdict == qcrit::Verdict::Driven)
            .count();
        let misses = charges.misses();
        println!(
            "{}: {} cases, {} held, {} driven, {} missed the full-netlist check",
            cell,
            charges.rows.len(),
            charges.rows.len() - driven,
            driven,
            misses.len()
        );
        print!("{}", qcrit::summary(charges, &spec.qcrit.temps));
        for row in &misses {
            println!(
                "{}: miss: {}: full-netlist check {}",
                cell,
                row.key.text(),
                row.miss.as_deref().unwrap_or_default()
            );
        }
        let twin_misses = charges.twin_misses(&spec.qcrit);
        println!("{}", qcrit::twin_line(charges, &spec.qcrit));
        for miss in &twin_misses {
            println!("{}: twin: {}", cell, miss);
        }

        if let Some(folder) = write {
            let mut command = format!("sunode qcrit --spec {}", spec_path.display());
            for name in named {
                command.push(' ');
                command.push_str(name);
            }
            command.push_str(&format!(" --write {}", folder.display()));
            std::fs::create_dir_all(folder)?;
            let written = qcrit::report_text(&command, &spec, corner, charges).and_then(|text| {
                let path = folder.join(format!("{}.md", cell));
                std::fs::write(&path, text)
                    .with_context(|| format!("writing {}", path.display()))?;
                let drawing = folder.join(qcrit::svg_name(cell));
                std::fs::write(&drawing, qcrit::reduction_svg(charges, &spec.qcrit)?)
                    .with_context(|| format!("writing {}", drawing.display()))?;
                Ok((path, drawing))
            });
            match written {
                Ok((path, drawing)) => {
                    println!("wrote {} and {}", path.display(), drawing.display())
                }
                Err(error) => {
                    println!("{}: no report: {:#}", cell, error);
                    failed.push(cell.clone());
                    continue;
                }
            }
            // A miss is written in the report and stands on the pending list
            for row in &misses {
                println!(
                    "{}: add to signoff/pending: {}",
                    cell,
                    qcrit::pending_row(cell, row)
                );
            }
        }
        if let Some(folder) = check {
            let path = folder.join(format!("{}.md", cell));
            let problems = qcrit::check_against(&path, charges, &spec.qcrit);
            if problems.is_empty() {
                println!(
                    "{}: every case within qcrit.tolerance of {}",
                    cell,
                    path.display()
                );
            } else {
                for problem in &problems {
                    println!("{}: {}", cell, problem);
                }
                failed.push(cell.clone());
                continue;
            }
        }
        if !twin_misses.is_empty() {
            failed.push(cell.clone());
        }
    }
    eprintln!(
        "sunode: critical charge of {} cells in {:.0} s, {} decks run, {} from cache",
        results.len(),
        seconds,
        pool.stats.runs.load(std::sync::atomic::Ordering::Relaxed),
        pool.stats.hits.load(std::sync::atomic::Ordering::Relaxed)
    );
    anyhow::ensure!(
        failed.is_empty(),
        "critical charge fails for {}",
        failed.join(", ")
    );
    Ok(())
}

fn arcs(spec: &PathBuf, cells: &[String], reduce: Option<Option<usize>>) -> Result<()> {
    let spec = Spec::read(spec)?;
    let cells = if cells.is_empty() {
        spec.cells.clone()
    } else {
        cells.to_vec()
    };
    for name in &cells {
        let subckt = netlist::read_file(&spec.cell_netlist(name)?, name)?;
        let (graph, levels, cell) =
            logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
                .with_context(|| format!("recognising {}", name))?;
        print!("{}", report::structure(&graph, &levels, &cell));
        println!();
        if let Some(depth) = reduce {
            let depth = depth.unwrap_or(spec.reduce.depth);
            print!(
                "{}",
                reductions(&spec, &subckt, graph, levels, &cell, depth)?
            );
        }
    }
    Ok(())
}

/// What each kind of deck of a cell keeps, ties and cuts.
fn reductions(
    spec: &Spec,
    subckt: &netlist::Subckt,
    graph: sunode::graph::Graph,
    levels: sunode::graph::levels::ComponentLevels,
    cell: &logic::Cell,
    depth: usize,
) -> Result<String> {
    let corner = spec
        .corner
        .first()
        .context("the specification has no corner")?;
    let header = sunode::liberty::header::Header::read(&spec.liberty_header(corner)?)?;
    let bench = sunode::deck::Bench::new(spec, corner, subckt)?;
    let reducer = sunode::reduce::Reducer::new(subckt, graph, levels, depth, Default::default())?;
    let mut out = format!(
        "reductions at depth {} ({})
\n",
        depth, corner.name
    );
    for (label, stimulus, output) in characterise::measurements(cell, &bench, &header, spec)? {
        let plan = reducer.plan_of(&stimulus, &[output])?;
        out.push_str(&reducer.describe(&label, &plan));
        out.push('\n');
    }
    Ok(out)
}

/// Short commit of the working tree, marked when it holds uncommitted
/// changes to tracked files.
fn grid_study(
    spec_path: &PathBuf,
    old: &[f64],
    jobs: Option<usize>,
    write: &PathBuf,
) -> Result<()> {
    let mut spec = Spec::read(spec_path)?;
    if let Some(jobs) = jobs {
        anyhow::ensure!(jobs > 0, "--jobs must be positive");
        spec.pool.jobs = jobs;
    }
    // The run line is taken before the runs, so that it names the code that ran
    let run = format!("{}, {} workers", commit_text()?, spec.pool.jobs);
    let command = format!(
        "sunode grid-study --spec {} --old {}",
        spec_path.display(),
        old.iter()
            .map(|slew| slew.to_string())
            .collect::<Vec<_>>()
            .join(",")
    );
    let axes = vec![
        (format!("{}-point", old.len()), old.to_vec()),
        ("chosen".to_string(), spec.grid.constraint_slew.clone()),
    ];
    let started = std::time::Instant::now();
    let variants = sunode::gridstudy::run(&spec, spec_path, &axes)?;
    if let Some(folder) = write
        .parent()
        .filter(|folder| !folder.as_os_str().is_empty())
    {
        std::fs::create_dir_all(folder)?;
    }
    std::fs::write(
        write,
        sunode::gridstudy::markdown(&command, &run, &variants),
    )
    .with_context(|| format!("writing {}", write.display()))?;
    eprintln!(
        "sunode: wrote {} in {:.0} s",
        write.display(),
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

fn commit_text() -> Result<String> {
    let run = |args: &[&str]| -> Option<String> {
        std::process::Command::new("git")
            .args(args)
            .output()
            .ok()
            .filter(|output| output.status.success())
            .map(|output| String::from_utf8_lossy(&output.stdout).trim().to_string())
    };
    let commit = run(&["rev-parse", "--short", "HEAD"])
        .context("git rev-parse gave no commit for the study's run line")?;
    let changed = run(&["status", "--porcelain", "--untracked-files=no"])
        .context("git status did not run")?;
    Ok(if changed.is_empty() {
        format!("commit {}", commit)
    } else {
        format!("commit {} with uncommitted changes", commit)
    })
}

fn study(
    spec_path: &PathBuf,
    depths: &[usize],
    jobs: Option<usize>,
    write: &PathBuf,
    render: Option<&PathBuf>,
) -> Result<()> {
    let folder = write.with_extension("");
    if let Some(data) = render {
        let study = sunode::study::read_data(data)?;
        sunode::study::write(&study, write, &folder)?;
        eprintln!(
            "sunode: wrote {} and {} from {}",
            write.display(),
            folder.display(),
            data.display()
        );
        return Ok(());
    }

    // The run line is taken before the runs, so that it names the code that ran
    let mut spec = Spec::read(spec_path)?;
    if let Some(jobs) = jobs {
        anyhow::ensure!(jobs > 0, "--jobs must be positive");
        spec.pool.jobs = jobs;
    }
    let run = format!("{}, {} workers", commit_text()?, spec.pool.jobs);
    let root = spec.out.join("reduction");
    let variants = sunode::study::run(&spec, spec_path, depths, &root)?;
    let study = sunode::study::Study {
        command: format!(
            "sunode study --spec {} --depths {}",
            spec_path.display(),
            depths
                .iter()
                .map(|depth| depth.to_string())
                .collect::<Vec<_>>()
                .join(",")
        ),
        run,
        spec_depth: spec.reduce.depth,
        variants,
    };
    let data = root.join("study.toml");
    sunode::study::write_data(&study, &data)?;
    sunode::study::write(&study, write, &folder)?;
    eprintln!(
        "sunode: wrote {}, {} and the study's figures to {}",
        write.display(),
        folder.display(),
        data.display()
    );
    Ok(())
}

fn extract(spec: &PathBuf, cells: &[String]) -> Result<()> {
    let spec = Spec::read(spec)?;
    let cells = if cells.is_empty() {
        spec.cells.clone()
    } else {
        cells.to_vec()
    };
    for done in extract::run(&spec, &cells)? {
        eprintln!(
            "sunode: wrote {}, {} transistors, {} capacitors, Magic {:.2} s",
            done.netlist.display(),
            done.transistors,
            done.capacitors,
            done.seconds
        );
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Arcs {
            spec,
            reduce,
            depth,
            cells,
        } => arcs(spec, cells, reduce.then_some(*depth)),
        Command::Extract { spec, cells } => extract(spec, cells),
        Command::Characterise {
            spec,
            jobs,
            report,
            depth,
            full,
            every_twin,
        } => characterise(spec, *jobs, report.as_ref(), |read| {
            let mut options = characterise::Options::of(read);
            if *full {
                options.depth = None;
            } else if let Some(depth) = depth {
                options.depth = Some(*depth);
            }
            if *every_twin {
                options.twins = sunode::twins::Twins::Every;
            }
            options
        }),
        Command::Study {
            spec,
            depths,
            jobs,
            write,
            render,
        } => study(spec, depths, *jobs, write, render.as_ref()),
        Command::GridStudy {
            spec,
            old,
            jobs,
            write,
        } => grid_study(spec, old, *jobs, write),
        Command::Offgrid {
            spec,
            liberty,
            jobs,
            search_every_point,
            report,
        } => offgrid(
            spec,
            liberty.as_ref(),
            *jobs,
            if *search_every_point {
                offgrid::constraint::Depth::SearchEvery
            } else {
                offgrid::constraint::Depth::ThreeRuns
            },
            report.as_ref(),
        ),
        Command::Qcrit {
            spec,
            cells,
            jobs,
            write,
            check,
            every_twin,
        } => qcrit(
            spec,
            cells,
            *jobs,
            *every_twin,
            write.as_ref(),
            check.as_ref(),
        ),
        Command::Compare {
            spec,
            corner,
            liberty,
            write,
            check,
            cells,
        } => {
            let scope = compare::Scope {
                spec: spec.clone(),
                corner: corner.clone(),
                liberty: liberty.clone(),
                cells: cells.clone(),
            };
            match (write, check) {
                (_, Some(report)) => check_findings(report),
                (Some(report), None) => write_findings(&scope, report),
                (None, None) => compare(&scope),
            }
        }
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("sunode: error: {:#}", error);
            ExitCode::FAILURE
        }
    }
}
