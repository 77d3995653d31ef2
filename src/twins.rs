// ---------------------------------------------------------------------------
// twins.rs   reduced decks against their full-deck twins
// ---------------------------------------------------------------------------

/// Share of the full-deck value that a reduced delay or slew may differ by.
pub const SHARE: f64 = 0.05;

/// Floor of the allowed difference, in ns.
pub const FLOOR: f64 = 0.002;

/// Allowed difference from a full-deck delay or slew of `full` ns.
pub fn allowed(full: f64) -> f64 {
    (SHARE * full.abs()).max(FLOOR)
}

/// A reduced value passes when both values are finite and lie within the
/// allowed difference of the full one.
pub fn passes(reduced: f64, full: f64) -> bool {
    reduced.is_finite() && full.is_finite() && (reduced - full).abs() <= allowed(full)
}
