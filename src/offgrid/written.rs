// ---------------------------------------------------------------------------
// written.rs   written timing groups and their recognised arcs
// ---------------------------------------------------------------------------

use anyhow::{bail, Context, Result};

use crate::liberty::reader;
use crate::logic;
use crate::netlist;
use crate::spec::Spec;

/// Related pin, pin, timing type and `when` of a written timing group.
pub fn arc_text(pin: &str, timing: &reader::Timing) -> String {
    let mut text = format!(
        "{} to {} {}",
        timing.related_pin,
        pin,
        timing.timing_type.liberty()
    );
    if let Some(when) = &timing.when {
        text.push_str(&format!(" when {}", when));
    }
    text
}

/// The recognised arc that a written timing group belongs to.
pub fn find_arc<'a>(
    cell: &'a logic::Cell,
    pin: &str,
    timing: &reader::Timing,
) -> Result<&'a logic::Arc> {
    let found: Vec<&logic::Arc> = cell
        .arcs
        .iter()
        .filter(|arc| {
            arc.pin == pin
                && arc.related_pin == timing.related_pin
                && arc.timing_type == timing.timing_type
                && arc.when == timing.when
        })
        .collect();
    let arc = match found.as_slice() {
        [arc] => *arc,
        [] => bail!(
            "recognition of {} gives no such arc (timing group of line {})",
            cell.name,
            timing.line
        ),
        _ => bail!(
            "recognition of {} gives {} such arcs",
            cell.name,
            found.len()
        ),
    };
    if arc.sense != timing.timing_sense {
        bail!(
            "recognition gives timing_sense {}, the Liberty {} (line {})",
            arc.sense.map_or("none", |sense| sense.liberty()),
            timing.timing_sense.map_or("none", |sense| sense.liberty()),
            timing.line
        );
    }
    Ok(arc)
}

/// The cell's netlist and its recognised arcs.
pub fn recognise(spec: &Spec, name: &str) -> Result<(netlist::Subckt, logic::Cell)> {
    let subckt = netlist::read_file(&spec.cell_netlist(name)?, name)?;
    let (_, _, cell) =
        logic::read_cell(&subckt, &spec.kit.supply, &spec.kit.ground, &spec.kit.wells)
            .with_context(|| format!("recognising {}", name))?;
    Ok((subckt, cell))
}
