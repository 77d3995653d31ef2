// ---------------------------------------------------------------------------
// main.rs   sunode command line
// ---------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use anyhow::{Context, Result};
use clap::{Parser, Subcommand};

use sunode::logic;
use sunode::netlist;
use sunode::report;
use sunode::spec::Spec;

#[derive(Parser)]
#[command(name = "sunode", version, about = "Characterises sequential cells from their transistor netlists")]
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
}

fn arcs(spec: &PathBuf, cells: &[String]) -> Result<()> {
    let spec = Spec::read(spec)?;
    let cells = if cells.is_empty() { spec.cells.clone() } else { cells.to_vec() };
    for name in &cells {
        let subckt = netlist::read_file(&spec.netlist()?, name)?;
        let (graph, levels, cell) = logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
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
    };
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("sunode: error: {:#}", error);
            ExitCode::FAILURE
        }
    }
}
