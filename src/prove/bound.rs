//! The bound that the stage proof and OpenSTA's side-by-side hold each figure to.

/// A figure may miss ngspice by the larger of 5 % and 2 ps.
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_PS: f64 = 2.0;

/// |error| over max(5 % of ngspice, 2 ps).
pub fn ratio(found: f64, reference: f64) -> f64 {
    (found - reference).abs() / bound(reference)
}

/// max(5 % of ngspice, 2 ps), s.
pub fn bound(reference: f64) -> f64 {
    (BOUND_PCT / 100.0 * reference.abs()).max(BOUND_PS * 1e-12)
}
