// ---------------------------------------------------------------------------
// main.rs   sunode command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use sunode::characterise;
use sunode::compare;
use sunode::logic;
use sunode::netlist;
use sunode::report;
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
        /// Cell names; every cell of the specification when none is given
        cells: Vec<String>,
    },
}

fn characterise(spec_path: &PathBuf, jobs: Option<usize>, report: Option<&PathBuf>) -> Result<()> {
    let mut spec = Spec::read(spec_path)?;
    if let Some(jobs) = jobs {
        anyhow::ensure!(jobs > 0, "--jobs must be positive");
        spec.pool.jobs = jobs;
    }
    let started = std::time::Instant::now();
    let outcome = characterise::run(&spec, spec_path)?;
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
        eprintln!(
            "sunode: left out of the Liberty: {}: {}",
            entry.what, entry.why
        );
    }
    eprintln!(
        "sunode: characterised in {:.0} s",
        started.elapsed().as_secs_f64()
    );
    Ok(())
}

fn compare(
    spec: &PathBuf,
    corner: &str,
    liberty: Option<&PathBuf>,
    cells: &[String],
) -> Result<()> {
    let spec = Spec::read(spec)?;
    let corner = spec.corner(corner)?.clone();
    let shipped_path = spec.liberty_header(&corner)?;
    let cells = if cells.is_empty() {
        spec.cells.clone()
    } else {
        cells.to_vec()
    };
    let mut differ = 0;
    for name in &cells {
        let discovered = match liberty {
            Some(path) => compare::liberty_arcs(path, name)?,
            None => {
                let subckt = netlist::read_file(&spec.netlist()?, name)?;
                let (_, _, cell) =
                    logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
                        .with_context(|| format!("recognising {}", name))?;
                compare::discovered_arcs(&cell)
            }
        };
        let shipped = compare::liberty_arcs(&shipped_path, name)?;
        let findings = compare::differences(&discovered, &shipped);
        differ += findings.len();
        println!("{}", compare::findings_table(name, &findings));
    }
    eprintln!(
        "sunode: {} cells compared with {}, {} differences",
        cells.len(),
        shipped_path.display(),
        differ
    );
    Ok(())
}

fn arcs(spec: &PathBuf, cells: &[String]) -> Result<()> {
    let spec = Spec::read(spec)?;
    let cells = if cells.is_empty() {
        spec.cells.clone()
    } else {
        cells.to_vec()
    };
    for name in &cells {
        let subckt = netlist::read_file(&spec.netlist()?, name)?;
        let (graph, levels, cell) =
            logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
                .with_context(|| format!("recognising {}", name))?;
        print!("{}", report::structure(&graph, &levels, &cell));
        println!();
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let result = match &cli.command {
        Command::Arcs { spec, cells } => arcs(spec, cells),
        Command::Characterise { spec, jobs, report } => characterise(spec, *jobs, report.as_ref()),
        Command::Compare {
            spec,
            corner,
            liberty,
            cells,
        } => compare(spec, corner, liberty.as_ref(), cells),
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("sunode: error: {:#}", error);
            ExitCode::FAILURE
        }
    }
}
