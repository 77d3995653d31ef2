// ---------------------------------------------------------------------------
// geometry.rs   transistor geometries and terminal capacitance
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;

use anyhow::{bail, Result};

use crate::netlist::{self, Polarity, Subckt};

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

// ---------------------------------------------------------------------------
// Geometries of a netlist
// ---------------------------------------------------------------------------

impl Geometry {
    /// Geometry of a MOS device line (`X0 d g s b model w=... l=...`), or
    /// `None` for any other line. Parameters are kept with single spaces,
    /// so that equal devices give equal geometries.
    pub fn from_line(line: &str) -> Option<Geometry> {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words.first()?.chars().next()?.to_ascii_lowercase();
        if first != 'x' && first != 'm' {
            return None;
        }
        let positional = words[1..]
            .iter()
            .take_while(|word| !word.contains('='))
            .count();
        if positional != 5 {
            return None;
        }
        let model = words[positional];
        let polarity = netlist::mos_polarity(model)?;
        Some(Geometry {
            model: model.to_string(),
            polarity,
            params: words[1 + positional..].join(" "),
        })
    }
}

impl fmt::Display for Geometry {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        if self.params.is_empty() {
            write!(formatter, "{}", self.model)
        } else {
            write!(formatter, "{} {}", self.model, self.params)
        }
    }
}

/// Geometry of every MOS device of `subckt`, by device name.
pub fn geometries(subckt: &Subckt) -> Result<BTreeMap<String, Geometry>> {
    let mut found = BTreeMap::new();
    for (_, line) in netlist::logical_lines(&subckt.text).iter().skip(1) {
        if let Some(geometry) = Geometry::from_line(line) {
            let name = line.split_whitespace().next().unwrap_or_default();
            found.insert(name.to_string(), geometry);
        }
    }

    for (device, _, _) in subckt.mos() {
        if !found.contains_key(&device.name) {
            bail!(
                "{}: no geometry read for device {} on line {}",
                subckt.name,
                device.name,
                device.line
            );
        }
    }
    Ok(found)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn nfet() -> Geometry {
        Geometry {
            model: "sky130_fd_pr__nfet_01v8".into(),
            polarity: Polarity::N,
            params: "w=650000u l=150000u".into(),
        }
    }

    #[test]
    fn geometry_of_device_lines() {
        let geometry =
            Geometry::from_line("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u   l=150000u")
                .unwrap();
        assert_eq!(geometry, nfet());
        assert_eq!(
            geometry.to_string(),
            "sky130_fd_pr__nfet_01v8 w=650000u l=150000u"
        );
        let pfet =
            Geometry::from_line("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u")
                .unwrap();
        assert_eq!(pfet.polarity, Polarity::P);
        assert!(Geometry::from_line("R1 a b sky130_fd_pr__nfet_01v8 w=1 l=1").is_none());
        assert!(Geometry::from_line("X2 a b c sky130_fd_pr__nfet_01v8 w=1 l=1").is_none());
        assert!(Geometry::from_line("X3 a b c d sky130_fd_pr__res_generic_po w=1 l=1").is_none());
        assert!(Geometry::from_line("* X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1").is_none());
    }

    #[test]
    fn geometries_of_a_subcircuit() {
        let text = ".subckt two A VGND VNB VPB VPWR Y\n\
                    X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u\n\
                    + l=150000u\n\
                    * X9 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n\
                    X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u\n\
                    .ends\n";
        let subckt = netlist::parse(text, std::path::Path::new("two.spice"), "two").unwrap();
        let found = geometries(&subckt).unwrap();
        assert_eq!(found.len(), 2);
        assert_eq!(found["X0"], nfet());
        assert_eq!(found["X1"].model, "sky130_fd_pr__pfet_01v8_hvt");
    }
}
