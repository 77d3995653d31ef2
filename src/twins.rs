// ---------------------------------------------------------------------------
// twins.rs   reduced decks against their full-deck twins
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;
use std::fmt;

use anyhow::{bail, Result};

/// Share of the full-deck value that a reduced delay or slew may differ by.
pub const SHARE: f64 = 0.05;

/// Floor of the allowed difference, in ns.
pub const FLOOR: f64 = 0.002;

/// Point of each delay and slew table that CI runs on the full cell too:
/// index into the grid's slews and into the cell's load index. A load lost
/// inside the cell adds a nearly fixed delay, which weighs most at the
/// smallest slew and load.
pub const TABLE_POINT: (usize, usize) = (0, 0);

/// Point of each constraint table that is run on the full cell too: index
/// into `grid.constraint_slew`, for the related and the constrained pin.
pub const CONSTRAINT_SLEW: usize = 1;

/// Allowed difference from a full-deck delay or slew of `full` ns.
pub fn allowed(full: f64) -> f64 {
    (SHARE * full.abs()).max(FLOOR)
}

/// A reduced value passes when both values are finite and lie within the
/// allowed difference of the full one.
pub fn passes(reduced: f64, full: f64) -> bool {
    reduced.is_finite() && full.is_finite() && (reduced - full).abs() <= allowed(full)
}

/// Which twins a characterisation runs.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Twins {
    /// Every proof, one point a delay and slew table, one point of the
    /// first side state of each constraint table and every pin capacitance.
    Fixed,
    /// The same, with every point of every delay and slew table and the
    /// constraint point of every side state.
    Every,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, PartialOrd, Ord)]
pub enum Quantity {
    /// 1 for a proved arc, 0 for one that was not.
    Proof,
    Delay,
    Slew,
    Constraint,
    Capacitance,
}

impl Quantity {
    pub fn name(self) -> &'static str {
        match self {
            Quantity::Proof => "proof",
            Quantity::Delay => "delay",
            Quantity::Slew => "slew",
            Quantity::Constraint => "constraint",
            Quantity::Capacitance => "capacitance",
        }
    }

    /// Proofs, delays and slews gate; the others are reported.
    pub fn gated(self) -> bool {
        matches!(self, Quantity::Proof | Quantity::Delay | Quantity::Slew)
    }
}

/// One reduced value and its twin: ns, pF, or 1 and 0 for a proof.
#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub label: String,
    pub quantity: Quantity,
    pub reduced: f64,
    pub full: f64,
}

impl Row {
    pub fn passes(&self) -> bool {
        match self.quantity {
            Quantity::Proof => self.reduced == self.full,
            Quantity::Delay | Quantity::Slew => passes(self.reduced, self.full),
            Quantity::Constraint | Quantity::Capacitance => true,
        }
    }

    /// Reduced minus full over full, or NaN for a proof or a zero twin.
    pub fn share(&self) -> f64 {
        if self.quantity == Quantity::Proof || self.full == 0.0 {
            f64::NAN
        } else {
            (self.reduced - self.full) / self.full
        }
    }
}

impl fmt::Display for Row {
    fn fmt(&self, out: &mut fmt::Formatter) -> fmt::Result {
        match self.quantity {
            Quantity::Proof => write!(
                out,
                "{}: proof {} reduced, {} full",
                self.label,
                proved(self.reduced),
                proved(self.full)
            ),
            Quantity::Capacitance => write!(
                out,
                "{}: {:.5} pF reduced, {:.5} pF full ({:+.2}%)",
                self.label,
                self.reduced,
                self.full,
                100.0 * self.share()
            ),
            _ => write!(
                out,
                "{}: {} {:.2} ps reduced, {:.2} ps full ({:+.2} ps, {:+.2}%, allowed {:.2} ps)",
                self.label,
                self.quantity.name(),
                self.reduced * 1e3,
                self.full * 1e3,
                (self.reduced - self.full) * 1e3,
                100.0 * self.share(),
                allowed(self.full) * 1e3
            ),
        }
    }
}

fn proved(value: f64) -> &'static str {
    if value == 1.0 {
        "proved"
    } else {
        "not proved"
    }
}

/// Pairs each reduced value with its twin of the same label. A reduced
/// value with no twin, or a twin with no reduced value, fails.
pub fn pair(
    quantity: Quantity,
    reduced: &[(String, f64)],
    full: &BTreeMap<String, f64>,
) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for (label, value) in reduced {
        let Some(twin) = full.get(label) else {
            bail!("{} {} has no full-deck twin", label, quantity.name());
        };
        rows.push(Row {
            label: label.clone(),
            quantity,
            reduced: *value,
            full: *twin,
        });
    }
    if let Some(stray) = full
        .keys()
        .find(|label| !reduced.iter().any(|(name, _)| name == *label))
    {
        bail!("the full-deck twin {} has no reduced value", stray);
    }
    Ok(rows)
}

/// Fails on every gated row outside its bound, listing each.
pub fn gate(rows: &[Row]) -> Result<()> {
    let failed: Vec<String> = rows
        .iter()
        .filter(|row| row.quantity.gated() && !row.passes())
        .map(|row| format!("  {}", row))
        .collect();
    if !failed.is_empty() {
        bail!(
            "{} of {} reduced values lie outside 5% or 2 ps of their full-deck twins:\n{}",
            failed.len(),
            rows.iter().filter(|row| row.quantity.gated()).count(),
            failed.join("\n")
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(quantity: Quantity, reduced: f64, full: f64) -> Row {
        Row {
            label: "dfrtp_4 CLK to Q rise".into(),
            quantity,
            reduced,
            full,
        }
    }

    #[test]
    fn share_bound_just_inside_and_just_past_in_both_orders() {
        // 5% of 0.3 ns is 15 ps, above the floor
        for quantity in [Quantity::Delay, Quantity::Slew] {
            assert!(row(quantity, 0.3149, 0.3).passes());
            assert!(row(quantity, 0.2851, 0.3).passes());
            assert!(!row(quantity, 0.3151, 0.3).passes());
            assert!(!row(quantity, 0.2849, 0.3).passes());
        }
    }

    #[test]
    fn floor_bound_just_inside_and_just_past_in_both_orders() {
        // 5% of 20 ps is 1 ps, so the 2 ps floor rules
        assert!(row(Quantity::Delay, 0.0219, 0.020).passes());
        assert!(row(Quantity::Delay, 0.0181, 0.020).passes());
        assert!(!row(Quantity::Delay, 0.0221, 0.020).passes());
        assert!(!row(Quantity::Delay, 0.0179, 0.020).passes());
    }

    #[test]
    fn bound_is_taken_from_the_full_value() {
        // 0.2 ns against 0.21: 5% of the full value is 10.5 ps, of the reduced 10 ps
        assert!(row(Quantity::Delay, 0.2, 0.2104).passes());
        assert!(!row(Quantity::Delay, 0.2104, 0.2).passes());
    }

    #[test]
    fn unreadable_values_fail() {
        assert!(!row(Quantity::Delay, f64::NAN, 0.3).passes());
        assert!(!row(Quantity::Slew, 0.3, f64::INFINITY).passes());
    }

    #[test]
    fn proofs_must_agree() {
        assert!(row(Quantity::Proof, 1.0, 1.0).passes());
        assert!(!row(Quantity::Proof, 1.0, 0.0).passes());
        assert!(!row(Quantity::Proof, 0.0, 1.0).passes());
    }

    #[test]
    fn constraints_and_capacitances_are_reported_not_gated() {
        let rows = vec![
            row(Quantity::Constraint, 0.2, 0.1),
            row(Quantity::Capacitance, 0.004, 0.002),
        ];
        assert!(gate(&rows).is_ok());
        let mut rows = rows;
        rows.push(row(Quantity::Delay, 0.4, 0.3));
        let error = gate(&rows).unwrap_err().to_string();
        assert!(error.contains("1 of 1"), "{}", error);
    }

    #[test]
    fn missing_or_stray_twin_fails() {
        let reduced = vec![("a".to_string(), 0.1), ("b".to_string(), 0.2)];
        let mut full = BTreeMap::from([("a".to_string(), 0.1)]);
        assert!(pair(Quantity::Delay, &reduced, &full).is_err());
        full.insert("b".into(), 0.2);
        assert_eq!(pair(Quantity::Delay, &reduced, &full).unwrap().len(), 2);
        full.insert("c".into(), 0.3);
        assert!(pair(Quantity::Delay, &reduced, &full).is_err());
    }
}
