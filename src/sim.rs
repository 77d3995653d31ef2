// ---------------------------------------------------------------------------
// sim.rs   ngspice worker pool and result cache
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::Result;

/// One ngspice batch run: a complete deck and the names it must print.
#[derive(Clone, Debug)]
pub struct Job {
    /// Short label for progress and error messages (cell, arc, table).
    pub label: String,
    pub deck: String,
    /// Every name that the deck must print as `name = number`.
    pub expect: Vec<String>,
}

/// Parsed `name = number` lines of one successful run.
pub type Values = BTreeMap<String, f64>;

pub struct Pool {}

impl Pool {
    pub fn run(&self, _jobs: Vec<Job>) -> Vec<Result<Values>> {
        unimplemented!("simulation pool")
    }
}
