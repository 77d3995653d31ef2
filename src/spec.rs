// ---------------------------------------------------------------------------
// spec.rs   run specification
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use anyhow::{bail, Context, Result};
use serde::Deserialize;

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Spec {
    pub kit: Kit,
    pub cells: Vec<String>,
    pub variant: Vec<String>,
    pub corner: Vec<Corner>,
    pub grid: Grid,
    pub qcrit: Qcrit,
    pub constraint: Constraint,
    pub reduce: Reduce,
    pub pool: Pool,
    /// Folder for Liberty and build products, relative to the project root.
    pub out: PathBuf,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Kit {
    pub models: PathBuf,
    pub netlist: PathBuf,
    pub layout: String,
    pub liberty_header: String,
    pub supply: Vec<String>,
    pub ground: Vec<String>,
    /// Well pin to the rail that biases it.
    pub wells: BTreeMap<String, String>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String,
    pub vdd: f64,
    pub temp: f64,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Grid {
    /// Input slew index in ns.
    pub slew: Vec<f64>,
    pub load_points: usize,
    pub load_points_max: usize,
    /// Smallest load of every index, in pF.
    pub load_min: f64,
    /// Slew index of constraint tables, in ns.
    pub constraint_slew: Vec<f64>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Qcrit {
    pub tau_rise: f64,
    pub tau_fall: f64,
    pub temps: Vec<f64>,
    pub q_min: f64,
    pub q_max: f64,
    pub steps: usize,
    pub tolerance: f64,
    /// Findings on one cell's conditions, printed in its report.
    #[serde(default)]
    pub note: Vec<QcritNote>,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct QcritNote {
    pub cell: String,
    pub text: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Constraint {
    /// Widest last bracket of every search, in seconds; each search takes
    /// the step count that its own window needs for it.
    pub resolution: f64,
    /// Most slews that a constraint axis may gain up to, where the gate
    /// misses between its points.
    pub points_max: usize,
    /// Points that the off-grid gate searches in full at every run.
    #[serde(default)]
    pub point: Vec<NamedPoint>,
}

/// A point of one constraint table that the off-grid gate searches in full.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct NamedPoint {
    /// The table as the gate's report names it: cell, timing type, related
    /// pin, `to`, pin and edge.
    pub table: String,
    /// Related and constrained slew in ns, or the one slew of a pulse width.
    pub slews: Vec<f64>,
    /// Where the point comes from.
    pub source: String,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reduce {
    pub depth: usize,
}

#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pool {
    pub jobs: usize,
}

/// Which netlist of each cell the characterisation reads.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Variant {
    /// The kit's SPICE subcircuit.
    Plain,
    /// sunode's own Magic extraction, written to OUT/extract/{cell}.spice.
    Extracted,
}

/// Expands `$PDK_ROOT` and other environment variables in a path.
pub fn expand(path: &Path) -> Result<PathBuf> {
    let text = path.to_string_lossy();
    let mut out = String::new();
    let mut rest = text.as_ref();
    while let Some(start) = rest.find('$') {
        out.push_str(&rest[..start]);
        let tail = &rest[start + 1..];
        let (name, after) = if let Some(inner) = tail.strip_prefix('{') {
            let end = inner.find('}').context("unclosed ${ in path")?;
            (&inner[..end], &inner[end + 1..])
        } else {
            let end = tail
                .find(|c: char| !(c.is_ascii_alphanumeric() || c == '_'))
                .unwrap_or(tail.len());
            (&tail[..end], &tail[end..])
        };
        let value = std::env::var(name)
            .with_context(|| format!("{} names ${}, which is not set", text, name))?;
        out.push_str(&value);
        rest = after;
    }
    out.push_str(rest);
    Ok(PathBuf::from(out))
}

impl Spec {
    pub fn read(path: &Path) -> Result<Spec> {
        let text =
            std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        let spec: Spec = toml::from_str(&text).with_context(|| format!("{}", path.display()))?;
        spec.check()
            .with_context(|| format!("{}", path.display()))?;
        Ok(spec)
    }

    fn check(&self) -> Result<()> {
        if self.cells.is_empty() {
            bail!("no cells");
        }
        if self.corner.is_empty() {
            bail!("no corner");
        }
        if self.grid.slew.len() < 2 || self.grid.slew.windows(2).any(|pair| pair[1] <= pair[0]) {
            bail!("grid.slew must rise and hold two points or more");
        }
        if self.grid.load_points < 2 || self.grid.load_points > self.grid.load_points_max {
            bail!("grid.load_points must lie between 2 and grid.load_points_max");
        }
        if !(self.constraint.resolution.is_finite() && self.constraint.resolution > 0.0) {
            bail!(
                "constraint.resolution must be a positive number of seconds, not {}",
                self.constraint.resolution
            );
        }
        if self.pool.jobs == 0 {
            bail!("pool.jobs must be positive");
        }
        if self.grid.constraint_slew.len() < 2
            || self
                .grid
                .constraint_slew
                .windows(2)
                .any(|pair| pair[1] <= pair[0])
        {
            bail!("grid.constraint_slew must rise and hold two points or more");
        }
        if self.constraint.points_max < self.grid.constraint_slew.len() {
            bail!(
                "constraint.points_max {} is below the {} points of grid.constraint_slew",
                self.constraint.points_max,
                self.grid.constraint_slew.len()
            );
        }
        for point in &self.constraint.point {
            if point.slews.is_empty()
                || point.slews.len() > 2
                || point
                    .slews
                    .iter()
                    .any(|slew| !(slew.is_finite() && *slew > 0.0))
            {
                bail!(
                    "constraint.point of {} needs one or two positive slews, not {:?}",
                    point.table,
                    point.slews
                );
            }
        }
        self.netlist_variant()?;
        Ok(())
    }

    pub fn corner(&self, name: &str) -> Result<&Corner> {
        self.corner
            .iter()
            .find(|corner| corner.name == name)
            .with_context(|| format!("no corner {}", name))
    }

    pub fn models(&self) -> Result<PathBuf> {
        expand(&self.kit.models)
    }

    /// The kit's plain netlist file, whatever the variant.
    pub fn netlist(&self) -> Result<PathBuf> {
        expand(&self.kit.netlist)
    }

    /// One library is written for each specification, so `variant` must hold
    /// exactly one entry.
    pub fn netlist_variant(&self) -> Result<Variant> {
        match self.variant.as_slice() {
            [one] if one == "plain" => Ok(Variant::Plain),
            [one] if one == "extracted" => Ok(Variant::Extracted),
            [one] => bail!("variant '{}' is neither plain nor extracted", one),
            _ => bail!(
                "variant must hold exactly one of \"plain\" and \"extracted\", found {:?}",
                self.variant
            ),
        }
    }

    /// Where `sunode extract` writes a cell's extracted netlist.
    pub fn extracted_netlist(&self, cell: &str) -> PathBuf {
        self.out.join("extract").join(format!("{}.spice", cell))
    }

    /// The netlist file that holds the cell for this specification's variant.
    /// An extracted netlist must have been written by `sunode extract` before.
    pub fn cell_netlist(&self, cell: &str) -> Result<PathBuf> {
        match self.netlist_variant()? {
            Variant::Plain => self.netlist(),
            Variant::Extracted => {
                let path = self.extracted_netlist(cell);
                if !path.is_file() {
                    bail!(
                        "{} has no extracted netlist {}; run `sunode extract --spec SPEC {}` \
                         with this specification first",
                        cell,
                        path.display(),
                        cell
                    );
                }
                Ok(path)
            }
        }
    }

    pub fn liberty_header(&self, corner: &Corner) -> Result<PathBuf> {
        expand(Path::new(
            &self.kit.liberty_header.replace("{corner}", &corner.name),
        ))
    }

    pub fn layout(&self, cell: &str) -> Result<PathBuf> {
        expand(Path::new(&self.kit.layout.replace("{cell}", cell)))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sample(variant: &str) -> Result<Spec> {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("specs/hd_sample.toml");
        let text = std::fs::read_to_string(path)?
            .replace("variant = [\"plain\"]", &format!("variant = {}", variant));
        let spec: Spec = toml::from_str(&text)?;
        spec.check()?;
        Ok(spec)
    }

    #[test]
    fn one_variant_a_specification() {
        assert_eq!(
            sample("[\"plain\"]").unwrap().netlist_variant().unwrap(),
            Variant::Plain
        );
        assert_eq!(
            sample("[\"extracted\"]")
                .unwrap()
                .netlist_variant()
                .unwrap(),
            Variant::Extracted
        );
        for wrong in [
            "[]",
            "[\"plain\", \"extracted\"]",
            "[\"extracted\", \"plain\"]",
        ] {
            let error = sample(wrong).unwrap_err().to_string();
            assert!(error.contains("exactly one"), "{}: {}", wrong, error);
        }
        let error = sample("[\"nokit\"]").unwrap_err().to_string();
        assert!(error.contains("neither plain nor extracted"), "{}", error);
    }

    #[test]
    fn extracted_netlist_lies_in_the_output_folder() {
        let mut spec = sample("[\"extracted\"]").unwrap();
        spec.out = PathBuf::from("build/nowhere");
        let cell = "sky130_fd_sc_hd__dfrtp_4";
        assert_eq!(
            spec.extracted_netlist(cell),
            Path::new("build/nowhere/extract/sky130_fd_sc_hd__dfrtp_4.spice")
        );
        let error = spec.cell_netlist(cell).unwrap_err().to_string();
        assert!(error.contains("run `sunode extract"), "{}", error);
        assert!(error.contains("build/nowhere/extract"), "{}", error);
    }
}
