// ---------------------------------------------------------------------------
// cutcap.rs   terminal capacitance of cut-away devices
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::Result;

use crate::deck::Bench;
use crate::netlist::Polarity;
use crate::sim::Pool;

/// One transistor geometry: its model and the parameters after it, as the
/// netlist writes them.
#[derive(Clone, Debug, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct Geometry {
    pub model: String,
    pub polarity: Polarity,
    pub params: String,
}

/// Capacitance that one device puts on a net at its gate and at one
/// diffusion terminal, in F.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct TerminalCapacitance {
    pub gate: f64,
    pub diffusion: f64,
}

/// Measures every geometry once at the bench's corner.
pub fn measure(
    pool: &Pool,
    bench: &Bench,
    geometries: &[Geometry],
) -> Result<BTreeMap<Geometry, TerminalCapacitance>> {
    let _ = (pool, bench, geometries);
    anyhow::bail!("cut capacitance is not measured yet")
}
